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
T_RELEASE = 80e-6
TP = 200e-6
UPPER_MV = 3.0
LOWER_MV = -2.0


def levels_to_pwl(levels, before, edge=20e-9, rise_delay=0.0, fall_delay=0.0):
    """Piecewise levels, one a bit from TP, held at `before` until then.

    A rising step comes rise_delay after its bit boundary, a falling one
    fall_delay after it.
    """
    points = [(0.0, before), (TP, before)]
    previous = before
    for k, level in enumerate(levels):
        start = TP + k * 10e-6
        delay = rise_delay if level > previous else fall_delay if level < previous else 0.0
        points += [(start + delay, previous), (start + delay + edge, level), (start + 10e-6, level)]
        previous = level
    points.append((TP + 130e-6, levels[-1]))
    return points


def ramp_crossings(low_mv, high_mv):
    """Times at which the trip ramp after the pattern crosses each trip."""
    rise = (UPPER_MV - low_mv) / (high_mv - low_mv)
    fall = (high_mv - LOWER_MV) / (high_mv - low_mv)
    return TP + 130e-6 + rise * 120e-6, TP + 250e-6 + fall * 120e-6


def run_deck(tmp_path, data_bits, margins_mv, done_rises=True, cal_step_mv=0.2,
             idd_ua=4.0, hyst=1, rise_delay=0.0, fall_delay=0.0, glitch=None):
    low_mv, high_mv = -10.0, 20.0
    t_up, t_down = ramp_crossings(low_mv, high_mv)
    data = levels_to_pwl([VDD * bit for bit in data_bits], 0.0, rise_delay=rise_delay,
                         fall_delay=fall_delay)
    if glitch is not None:
        data = [point for point in data if not glitch - 1e-6 < point[0] < glitch + 1e-6]
        data += [(glitch, 0.0), (glitch + 20e-9, VDD), (glitch + 200e-9, VDD), (glitch + 220e-9, 0.0)]
        data.sort()
    data += [(TP + 131e-6, 0.0), (t_up, 0.0), (t_up + 20e-9, VDD), (t_down, VDD),
             (t_down + 20e-9, 0.0)]
    bb_levels = [VTHR + margin * 1e-3 for margin in margins_mv]
    base = VTHR - 22e-3
    bb_points = [(0.0, base), (T_DONE + 1e-6, base), (T_DONE + 2e-6, base + cal_step_mv * 1e-3),
                 (TP, base + cal_step_mv * 1e-3)]
    for k, level in enumerate(bb_levels):
        start = TP + k * 10e-6
        bb_points += [(start + 20e-9, level), (start + 10e-6, level)]
    bb_points += [(TP + 130e-6, VTHR + low_mv * 1e-3), (TP + 250e-6, VTHR + high_mv * 1e-3),
                  (TP + 370e-6, VTHR + low_mv * 1e-3)]
    done = f"pwl(0 0 {T_DONE} 0 {T_DONE + 20e-9} {VDD})" if done_rises else "0"
    deck = f"""* known-answer case of decode.inc
.subckt fake_bias tie
Rn vgb_raw tie 1meg
.ends fake_bias
.subckt fake_det tie
Rn mirror_gate tie 1meg
.ends fake_det
.subckt fake_rx bb_src thr_src
Rb bb_src bb_out 1
Cb bb_out 0 1f
Rt thr_src vcmp 1
Ct vcmp 0 1f
Vr vref 0 {VTHR - 22e-3}
Rg vgb 0 1meg
Rd ib_det 0 1meg
Xbias 0 fake_bias
Xdet 0 fake_det
.ends fake_rx
Vbb bb_src 0 pwl({pwl(bb_points)})
Vthr thr_src 0 {VTHR}
Xrx bb_src thr_src fake_rx
Vdata data 0 pwl({pwl(data)})
Vdone done 0 {done}
Vrel sar_settle_cf 0 pwl(0 {VDD} {T_RELEASE} {VDD} {T_RELEASE + 20e-9} 0)
Vdd vdd 0 {VDD}
Rload vdd 0 {VDD / (idd_ua * 1e-6):.9g}
Vp_tp p_tp 0 {TP}
Vp_start p_start 0 {T_START}
Vp_thr p_thr 0 3
Vp_rise p_rise 0 1
Vp_hyst p_hyst 0 {hyst}
Vp_shift p_shift 0 0
Vp_ramp p_ramp 0 0
.tran 100n {TP + 375e-6}
.include {ROOT / 'benches' / 'decode.inc'}
.end
"""
    return figures_of(deck, tmp_path / "decode_known.sp",
                      ("bit_errors", "idd_ua", "cal_step_mv", "lowest_one_mv", "highest_zero_mv",
                       "droop_mv", "release_step_mv", "upper_trip_mv", "lower_trip_mv",
                       "thr_code", "idle_zero_mv", "first_one_mv", "latency_rise_us",
                       "latency_fall_us", "latency_us", "stray_edges"))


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
    assert figures["release_step_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["thr_code"] == 3


def test_trip_points_on_the_ramp(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS)
    assert figures["upper_trip_mv"] == pytest.approx(UPPER_MV, abs=0.05)
    assert figures["lower_trip_mv"] == pytest.approx(LOWER_MV, abs=0.05)


def test_one_trip_point_without_hysteresis(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS, hyst=0)
    middle = (UPPER_MV + LOWER_MV) / 2
    assert figures["upper_trip_mv"] == pytest.approx(middle, abs=0.05)
    assert figures["lower_trip_mv"] == pytest.approx(middle, abs=0.05)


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


def test_idle_zeros_and_first_one(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS)
    assert figures["idle_zero_mv"] == pytest.approx(-20.0, abs=0.05)
    assert figures["first_one_mv"] == pytest.approx(40.0, abs=0.05)
    margins = [-25, -12] + MARGINS[2:]
    (tmp_path / "other").mkdir()
    figures, _ = run_deck(tmp_path / "other", SENT, margins)
    assert figures["idle_zero_mv"] == pytest.approx(-12.0, abs=0.05)


def test_latency_of_known_data_edges(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS, rise_delay=2e-6, fall_delay=3e-6)
    assert figures["latency_rise_us"] == pytest.approx(2.0, abs=0.05)
    assert figures["latency_fall_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["latency_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["stray_edges"] == 0
    (tmp_path / "other").mkdir()
    figures, _ = run_deck(tmp_path / "other", SENT, MARGINS, rise_delay=3.2e-6, fall_delay=1e-6)
    assert figures["latency_us"] == pytest.approx(3.2, abs=0.05)


def test_a_missed_data_edge_counts_a_whole_bit(tmp_path):
    received = list(SENT)
    received[2] = 0
    figures, _ = run_deck(tmp_path, received, MARGINS)
    assert figures["latency_rise_us"] == pytest.approx(10.0, abs=0.01)


def test_a_glitch_is_a_stray_edge(tmp_path):
    figures, _ = run_deck(tmp_path, SENT, MARGINS, glitch=TP + 115e-6)
    assert figures["stray_edges"] >= 1
    assert figures["bit_errors"] == 0
