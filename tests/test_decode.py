# ==============================================================================
# test_decode.py : known answers of the chain's bit-centre measurement
# ==============================================================================
from pathlib import Path

import pytest
from spicerun import figures_of, pwl

ROOT = Path(__file__).resolve().parents[1]
SENT = [0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0]
VDD = 1.8
VTHR = 0.782
T_START = 30e-6
T_DONE = 100e-6
TP = 200e-6


def levels_to_pwl(levels, before, edge=20e-9):
    """Piecewise levels, one a bit from TP, held at `before` until then."""
    points = [(0.0, before), (TP, before)]
    for k, level in enumerate(levels):
        start = TP + k * 10e-6
        points += [(start + edge, level), (start + 10e-6, level)]
    points.append((TP + 130e-6, levels[-1]))
    return pwl(points)


def run_deck(tmp_path, data_bits, margins_mv, done_rises=True, cal_step_mv=0.2,
             idd_ua=4.0):
    data = levels_to_pwl([VDD * bit for bit in data_bits], 0.0)
    bb_levels = [VTHR + margin * 1e-3 for margin in margins_mv]
    base = VTHR - 22e-3
    bb_points = [(0.0, base), (T_DONE + 1e-6, base), (T_DONE + 2e-6, base + cal_step_mv * 1e-3),
                 (TP, base + cal_step_mv * 1e-3)]
    for k, level in enumerate(bb_levels):
        start = TP + k * 10e-6
        bb_points += [(start + 20e-9, level), (start + 10e-6, level)]
    done = f"pwl(0 0 {T_DONE} 0 {T_DONE + 20e-9} {VDD})" if done_rises else "0"
    deck = f"""* known-answer case of decode.inc
.subckt fake_rx bb_src thr_src
Rb bb_src bb_out 1
Cb bb_out 0 1f
Rt thr_src vthr 1
Ct vthr 0 1f
.ends fake_rx
Vbb bb_src 0 pwl({pwl(bb_points)})
Vthr thr_src 0 {VTHR}
Xrx bb_src thr_src fake_rx
Vdata data 0 pwl({data})
Vdone done 0 {done}
Vdd vdd 0 {VDD}
Rload vdd 0 {VDD / (idd_ua * 1e-6):.9g}
Vp_tp p_tp 0 {TP}
Vp_start p_start 0 {T_START}
.tran 100n {TP + 125e-6}
.include {ROOT / 'benches' / 'decode.inc'}
.end
"""
    return figures_of(deck, tmp_path / "decode_known.sp",
                      ("bit_errors", "idd_ua", "cal_step_mv", "lowest_one_mv", "highest_zero_mv",
                       "droop_mv"))


MARGINS = [-22, -20, 40, -10, 50, 45, -15, -18, 35, 42, -21, -22]


def test_clean_pattern(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS)
    assert figures["bit_errors"] == 0
    assert figures["lowest_one_mv"] == pytest.approx(35.0, abs=0.05)
    assert figures["highest_zero_mv"] == pytest.approx(-10.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cal_step_mv"] == pytest.approx(0.2, abs=0.01)
    # first one (bit 2) at +40 mV, last one (bit 9) at +42 mV
    assert figures["droop_mv"] == pytest.approx(-2.0, abs=0.05)


def test_worst_one_and_zero_in_the_other_order(tmp_path):
    margins = [-5, -20, 30, -21, 50, 45, -15, -18, 35, 42, -21, -22]
    figures, _ = run_deck(tmp_path, SENT, margins)
    assert figures["lowest_one_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["highest_zero_mv"] == pytest.approx(-5.0, abs=0.05)


def test_errors_are_counted(tmp_path):
    received = list(SENT)
    received[3] = 1
    received[9] = 0
    figures, _ = run_deck(tmp_path, received, MARGINS)
    assert figures["bit_errors"] == 2


def test_supply_current_scales(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS, idd_ua=9.0)
    assert figures["idd_ua"] == pytest.approx(9.0, rel=1e-3)


def test_search_that_never_ends_gives_no_figure(tmp_path):
    figures, output = run_deck(tmp_path, SENT, MARGINS, done_rises=False)
    assert "bit_errors" not in figures
