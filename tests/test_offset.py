# ==============================================================================
# test_offset.py : known answers of the trim bench's offset measurement
# ==============================================================================
from pathlib import Path

import pytest
from spicerun import figures_of, pwl

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
VREF = 0.76
TAP = 0.044
T_B0, T_BRAMP = 30e-6, 50e-6
T_START = 150e-6
T_DONE = 400e-6
T_A0, T_ARAMP = 450e-6, 40e-6
DELAY = 0.4e-6


def triangle(t0, ramp, low, high):
    return [(t0, low), (t0 + ramp, high), (t0 + 2 * ramp, low)]


def crossings(t0, ramp, low, high, level):
    """Times at which a triangle from low to high and back crosses level."""
    share = (level - low) / (high - low)
    return t0 + share * ramp, t0 + (2 - share) * ramp


def run_deck(tmp_path, offset_before, offset_after, code=19, done_rises=True):
    base_b, base_a = VREF + 0.0005, VREF - 0.0003
    bb = [(0.0, base_b), (T_B0, base_b)]
    bb += triangle(T_B0, T_BRAMP, base_b, base_b + 0.080)
    bb += [(T_START, base_b), (T_A0 - 5e-6, base_a), (T_A0, base_a)]
    bb += triangle(T_A0, T_ARAMP, base_a, base_a + 0.070)
    bb.append((T_A0 + 2 * T_ARAMP + 20e-6, base_a))

    # data toggles a comparator delay after each crossing of the trip
    up_b, down_b = crossings(T_B0, T_BRAMP, base_b, base_b + 0.080, base_b + TAP + offset_before)
    up_a, down_a = crossings(T_A0, T_ARAMP, base_a, base_a + 0.070, base_a + TAP + offset_after)
    data = [(0.0, 0.0)]
    for rise, fall in ((up_b, down_b), (up_a, down_a)):
        data += [(rise + DELAY, 0.0), (rise + DELAY + 20e-9, VDD),
                 (fall + DELAY, VDD), (fall + DELAY + 20e-9, 0.0)]
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    trim_sources = "\n".join(
        f"Vtrim{4 - k} trim{4 - k} 0 pwl(0 0 {T_DONE - 50e-6} 0 {T_DONE - 50e-6 + 20e-9} {VDD * bit})"
        for k, bit in enumerate(bits))
    done = f"pwl(0 0 {T_DONE} 0 {T_DONE + 20e-9} {VDD})" if done_rises else "0"
    deck = f"""* known-answer case of offset.inc
.subckt fake_rx bb_src
Rb bb_src bb_out 1
Cb bb_out 0 1f
Vref vref 0 {VREF}
Vthr vthr vref {TAP}
.ends fake_rx
Vbb bb_src 0 pwl({pwl(bb)})
Xrx bb_src fake_rx
Vdata data 0 pwl({pwl(data)})
Vdone done 0 {done}
{trim_sources}
Vdd vdd 0 {VDD}
Vp_b0 p_b0 0 {T_B0}
Vp_bramp p_bramp 0 {T_BRAMP}
Vp_start p_start 0 {T_START}
Vp_a0 p_a0 0 {T_A0}
Vp_aramp p_aramp 0 {T_ARAMP}
.tran 50n {T_A0 + 2 * T_ARAMP + 10e-6}
.include {ROOT / 'benches' / 'offset.inc'}
.end
"""
    figures, _ = figures_of(deck, tmp_path / "offset_known.sp",
                            ("offset_before_mv", "offset_after_mv", "offset_before_signed_mv",
                             "offset_after_signed_mv", "final_code"))
    return figures


def test_positive_before_negative_after(tmp_path):
    figures = run_deck(tmp_path, 0.0125, -0.0012)
    assert figures["offset_before_signed_mv"] == pytest.approx(12.5, abs=0.05)
    assert figures["offset_after_signed_mv"] == pytest.approx(-1.2, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(12.5, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(1.2, abs=0.05)
    assert figures["final_code"] == 19


def test_negative_before_positive_after(tmp_path):
    figures = run_deck(tmp_path, -0.020, 0.0007, code=6)
    assert figures["offset_before_signed_mv"] == pytest.approx(-20.0, abs=0.05)
    assert figures["offset_after_signed_mv"] == pytest.approx(0.7, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["final_code"] == 6


def test_search_that_never_ends_gives_no_offset(tmp_path):
    figures = run_deck(tmp_path, 0.003, 0.001, done_rises=False)
    assert "offset_after_mv" not in figures
