# ==============================================================================
# test_sizing.py : hand values against the budget script
# ==============================================================================
import copy
import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import sizing  # noqa: E402


@pytest.fixture
def budget():
    return sizing.load_budget(ROOT / "design" / "budget.toml")


# ------------------------------------------------------------------ worked example
# Operational Amplifiers 2 (Manolov), section "Design of a Miller OTA":
# GBW 1 MHz, CL 10 pF, Cc 2.5 pF, gm2 18 uA/V, ID7 3.6 uA, which the
# section "Comparison of calculated and simulated results" gives as
# 1.15 MHz and 1.44 V/us.
def test_miller_example_gbw_and_slew():
    ota = sizing.miller_ota(18e-6, 180e-6, 2.5e-12, 10e-12, 3.6e-6)
    assert ota["gbw_hz"] == pytest.approx(1.15e6, rel=0.005)
    assert ota["slew_v_s"] == pytest.approx(1.44e6, rel=0.001)


def test_miller_example_rules():
    ota = sizing.miller_ota(18e-6, 180e-6, 2.5e-12, 10e-12, 3.6e-6)
    rules = sizing.ota_rules(ota, 2.5e-12, 10e-12)
    assert rules["zero_above_10_gbw"]
    assert rules["cc_at_least_0p22_cl"]


def test_rule_catches_small_cc():
    ota = sizing.miller_ota(18e-6, 180e-6, 1.0e-12, 10e-12, 3.6e-6)
    assert not sizing.ota_rules(ota, 1.0e-12, 10e-12)["cc_at_least_0p22_cl"]


def test_rule_catches_weak_second_stage():
    ota = sizing.miller_ota(18e-6, 90e-6, 2.5e-12, 10e-12, 3.6e-6)
    assert not sizing.ota_rules(ota, 2.5e-12, 10e-12)["zero_above_10_gbw"]


# ------------------------------------------------------------------ own OTA
# Hand values: I1 = 0.50 uA split in two at gm/Id 16.2 /V, I2 = 3.60 uA at
# gm/Id 12.6 /V, Cc = 0.138 pF, CL = 0.25 pF:
# gm1 = 16.2 x 0.25 uA = 4.050 uS, gm2 = 12.6 x 3.60 uA = 45.36 uS,
# GBW = 4.050 uS / (2 pi 0.138 pF) = 4.671 MHz, zero = 52.31 MHz,
# p2 = 45.36 uS / (2 pi 0.25 pF) = 28.88 MHz, slew = 0.50 uA / 0.138 pF.
def test_own_ota_gm(budget):
    report = sizing.budget_report(budget)
    assert report["gm1_us"] == pytest.approx(4.050, rel=0.001)
    assert report["gm2_us"] == pytest.approx(45.36, rel=0.001)
    assert report["gm_ratio"] >= 10.0


def test_own_ota_gbw_slew(budget):
    report = sizing.budget_report(budget)
    assert report["gbw_mhz"] == pytest.approx(4.671, rel=0.001)
    assert report["slew_v_us"] == pytest.approx(3.623, rel=0.001)
    assert report["zero_mhz"] == pytest.approx(52.31, rel=0.001)
    assert report["pole2_mhz"] == pytest.approx(28.88, rel=0.001)
    assert all(report["rules"].values())


def test_own_ota_gain(budget):
    report = sizing.budget_report(budget)
    assert report["closed_loop_gain"] == pytest.approx(40.0, rel=0.01)


def test_thermal_voltage():
    assert sizing.thermal_voltage(27.0) == pytest.approx(25.87e-3, rel=1e-3)


# ------------------------------------------------------------------ signal path
def test_detector_law_small_signal():
    # kappa Vp^2 / (4 UT) for a small carrier, 1 mV at kappa 0.75
    ut = sizing.thermal_voltage(27.0)
    expected = 0.75 * 1e-3 ** 2 / (4 * ut)
    assert sizing.detector_step(1e-3, 0.75, 27.0) == pytest.approx(expected, rel=1e-3)


def test_detector_law_exact():
    # (UT / kappa) ln I0(kappa Vp / UT) at 30 mV, kappa 0.75, 27 C: x = 0.8699,
    # I0(x) = 1 + 0.18918 + 0.00895 + 0.00019 = 1.19832, so 34.49 mV x 0.18092
    assert sizing.detector_step(30e-3, 0.75, 27.0) == pytest.approx(6.239e-3, rel=0.002)


def test_closed_loop_tau():
    loop = sizing.closed_loop(3e-12, 0.1e-12, 0.0, 3.1e6)
    assert loop["gain"] == pytest.approx(30.0)
    assert loop["tau_s"] == pytest.approx(31 / (2 * math.pi * 3.1e6), rel=1e-6)


def test_two_pole_tail_known_answers():
    assert sizing.two_pole_tail(0.0, 1.0, 0.5) == pytest.approx(1.0)
    assert sizing.two_pole_tail(1.0, 1.0, 1e-9) == pytest.approx(math.exp(-1.0), rel=1e-6)
    # order of the two lags does not matter
    assert sizing.two_pole_tail(2.0, 1.0, 0.3) == pytest.approx(sizing.two_pole_tail(2.0, 0.3, 1.0))


def test_zero_after_one_margin():
    result = sizing.zero_after_one(0.144, 1.8e-6, 1e-12, 10e-6, 0.0, 0.016)
    assert result["residue_v"] == pytest.approx(0.144 * math.exp(-5.0 / 1.8), rel=1e-3)
    assert result["margin_v"] == pytest.approx(0.016 - result["residue_v"])


def test_worst_both_orders():
    assert sizing.worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert sizing.worst({"b": 3.0, "a": 1.0}, "max") == ("b", 3.0)
    assert sizing.worst({"a": 1.0, "b": 3.0}, "min") == ("a", 1.0)
    assert sizing.worst({"b": 3.0, "a": 1.0}, "min") == ("a", 1.0)
    with pytest.raises(sizing.BudgetError):
        sizing.worst({}, "max")


# ------------------------------------------------------------------ DAC and trim
def test_dac_lsb():
    # 4.5 nA across a 0.3 uA preamp: 2 Iu / gm, gm = 0.15 uA / (1.3 UT)
    ut = sizing.thermal_voltage(27.0)
    expected = 2 * 4.5e-9 / (0.15e-6 / (1.3 * ut))
    assert sizing.dac_lsb(4.5e-9, 0.3e-6, 1.3, 27.0) == pytest.approx(expected)
    assert expected == pytest.approx(2.0e-3, rel=0.02)


# 0.127 mV in all, 0.107 mV white, over 10 Hz to 300 kHz:
# (0.016129 - 0.011449) mV^2 / ln(30000) = 0.004680 / 10.309 = 4.540e-4 mV^2
def test_flicker_coefficient():
    a = sizing.flicker_coefficient(0.127e-3, 0.107e-3, 10.0, 300e3)
    assert a == pytest.approx(4.540e-10, rel=1e-3)
    with pytest.raises(sizing.BudgetError):
        sizing.flicker_coefficient(0.107e-3, 0.127e-3, 10.0, 300e3)


# a = 1e-9 V^2, white 0.1 mV, 8 samples and 2 clocks of latency at 100 kHz:
# bit rate 10 kHz, search rate 2 kHz, within = sqrt(1e-8 + 1e-9 ln 10)
# = 0.11092 mV, between = sqrt(1e-9 ln 5) = 40.12 uV, corner at
# sqrt(10 kHz x 2 kHz) = 4.472 kHz, so tau = 35.59 us
def test_search_noise_split():
    noise = sizing.search_noise(1e-9, 1e-4, 100e3, 100e3, 8, 2)
    assert noise["bit_hz"] == pytest.approx(10e3)
    assert noise["search_hz"] == pytest.approx(2e3)
    assert noise["within_v"] == pytest.approx(1.1092e-4, rel=1e-3)
    assert noise["between_v"] == pytest.approx(4.012e-5, rel=1e-3)
    assert noise["tau_s"] == pytest.approx(35.59e-6, rel=1e-3)


def test_decision_sigma():
    # 1.2533 x 2 mV / sqrt(15) = 0.647 mV with nothing between bits
    assert sizing.decision_sigma(2.0, 0.0, 15) == pytest.approx(0.647, rel=0.002)
    # sqrt(pi/2 x 0.01 / 19 + 0.0009) = 0.04155: the between-bit part is not averaged
    assert sizing.decision_sigma(0.1, 0.03, 19) == pytest.approx(0.04155, rel=1e-3)


def test_fraction_above_known_answers():
    # no room: (2 / 2) x 0.1 x phi(0) = 0.03989
    assert sizing.fraction_above(1.0, 2.0, 0.1) == pytest.approx(0.03989, rel=1e-3)
    # one sigma of room: 0.1 x (phi(1) - Q(1)) = 0.1 x (0.24197 - 0.15866)
    assert sizing.fraction_above(1.1, 2.0, 0.1) == pytest.approx(0.008332, rel=1e-3)
    assert sizing.fraction_above(1.1, 2.0, 0.0) == 0.0
    with pytest.raises(sizing.BudgetError):
        sizing.fraction_above(1.0, 2.2, 0.1)


def test_samples_needed_white_only():
    # No room and no 1/f: (2 / w) sigma / sqrt(2 pi) <= t with
    # sigma^2 = (pi / 2) white^2 / N gives N >= (white / (t w))^2 = 20.25
    assert sizing.samples_needed(1e-3, [2e-3], 0.01, 0.0, 0.9e-4, 100e3, 100e3, 2) == 21


def test_samples_needed_takes_the_widest_step():
    narrow = sizing.samples_needed(1.5e-3, [2.52e-3], 0.01, 0.0, 0.9e-4, 100e3, 100e3, 2)
    both = sizing.samples_needed(1.5e-3, [2.52e-3, 2.99e-3], 0.01, 0.0, 0.9e-4, 100e3, 100e3, 2)
    swapped = sizing.samples_needed(1.5e-3, [2.99e-3, 2.52e-3], 0.01, 0.0, 0.9e-4, 100e3, 100e3, 2)
    assert narrow < both == swapped


def test_samples_needed_refuses_what_no_count_reaches():
    # 60 uV between bits alone leaves 1.4 % above the limit at the widest step
    with pytest.raises(sizing.BudgetError):
        sizing.samples_needed(1.5e-3, [2.99e-3], 0.01, 3.6e-9 / math.log(5), 1e-4, 300e3, 100e3, 2)


# With the budget's noise, 17 samples leave 1.02 % of searches above 1.5 mV
# at the 2.99 mV step (decision sigma 44.25 uV) and 19 leave 0.98 %
# (42.81 uV): 0.34325 x 42.81 uV x 2 / 2.99 mV.
def test_budget_samples(budget):
    report = sizing.budget_report(budget)
    assert report["majority_samples_needed"] == 19
    assert report["decision_sigma_mv"] == pytest.approx(0.04281, rel=1e-3)
    assert report["searches_above_limit_ff_hot_pct"] == pytest.approx(0.983, rel=2e-3)
    assert report["sarbench_sigma_uv"] == 115
    assert report["sarbench_flicker_uv"] == 27
    assert report["sarbench_tau_clk"] == 7


def test_sequence_clocks():
    # 1 + 2 + 25 + 4 + 5 x 21 + 20 + 2, as sarbench counts from start to done
    assert sizing.sequence_clocks(19, 2, 25, 4, 20, 2) == 159
    assert sizing.sequence_clocks(15, 2, 25, 4, 20, 2) == 139


# ------------------------------------------------------------------ settle phase
def test_settle_time_slew_then_linear():
    # 1 V at 1 V/us down to 0.1 V, then 0.1 us x ln(0.1 V / 1 mV)
    result = sizing.settle_time(1.0, 1e-3, 1e6, 0.1e-6)
    assert result["slew_s"] == pytest.approx(0.9e-6)
    assert result["linear_s"] == pytest.approx(0.1e-6 * math.log(100.0))
    assert result["total_s"] == pytest.approx(0.9e-6 + 0.4605e-6, rel=1e-3)


def test_settle_time_small_step_is_linear():
    result = sizing.settle_time(0.05, 1e-3, 1e6, 0.1e-6)
    assert result["slew_s"] == 0.0
    assert result["linear_s"] == pytest.approx(0.1e-6 * math.log(50.0))


@pytest.mark.parametrize("args", [(0.0, 1e-3, 1e6, 1e-7), (1.0, 0.0, 1e6, 1e-7),
                                  (1.0, 1e-3, -1e6, 1e-7), (1.0, 1e-3, 1e6, 0.0)])
def test_settle_time_refuses_bad_input(args):
    with pytest.raises(sizing.BudgetError):
        sizing.settle_time(*args)


def test_gm_inversion():
    # 50 nA in a W/L = 1/32 pfet: Ispec = 2 x 1.3 x 60 uA/V2 x UT^2 / 32 =
    # 3.258 nA, IC = 15.35, gm = 1.4878 uS x 2 / (1 + sqrt(62.38)) = 0.3344 uS
    assert sizing.gm_inversion(50e-9, 1 / 32, 60e-6, 1.3, 27.0) == pytest.approx(0.3344e-6, rel=2e-3)
    # deep weak inversion gives I / (n UT)
    weak = sizing.gm_inversion(1e-12, 10.0, 270e-6, 1.3, 27.0)
    assert weak == pytest.approx(sizing.gm_weak(1e-12, 1.3, 27.0), rel=1e-3)
    # strong inversion gives sqrt(2 beta I / n)
    strong = sizing.gm_inversion(100e-6, 1.0, 60e-6, 1.3, 27.0)
    assert strong == pytest.approx(math.sqrt(2 * 60e-6 * 100e-6 / 1.3), rel=0.1)


def test_switch_resistance():
    # 270 uA/V2 x 2.8 x 0.77 V = 582 uS
    assert sizing.switch_resistance(270e-6, 0.42 / 0.15, 0.77) == pytest.approx(1718.0, rel=1e-3)
    with pytest.raises(sizing.BudgetError):
        sizing.switch_resistance(270e-6, 2.8, -0.05)


def test_ramp_time():
    # 50 nA into 0.257 pF over 1.8 V
    assert sizing.ramp_time(0.257e-12, 50e-9, 1.8) == pytest.approx(9.252e-6, rel=1e-3)


# vgb at tt: 22.4 pF slews on 50 nA from 0.5075 V down to UT (25.85 mV),
# 215.8 us, then settles with 22.4 pF x (517 kOhm + 1.71 kOhm) = 11.62 us
# over ln(25.85 mV / 2.70 uV) = 9.166, 106.5 us.
# Mirror gate: 5 pF + 88 um2 x 8.16 fF/um2 = 5.718 pF slews on 50 nA from
# 1.8 V down to 50 nA / 0.3344 uS = 0.1495 V, 188.7 us, then settles with
# 5.718 pF x (2.990 MOhm + 7.78 kOhm) = 17.14 us over ln(0.1495 V / 7.69 uV)
# = 9.875, 169.3 us. Both must fit in reset plus 28 clocks (280 us).
def test_budget_bias_settle(budget):
    report = sizing.budget_report(budget)
    assert report["settle_vgb_slew_us"] == pytest.approx(215.8, rel=2e-3)
    assert report["settle_vgb_linear_us"] == pytest.approx(106.5, rel=2e-3)
    assert report["settle_mirror_slew_us"] == pytest.approx(188.7, rel=2e-3)
    assert report["settle_mirror_linear_us"] == pytest.approx(169.3, rel=2e-3)
    assert report["bias_window_us"] == pytest.approx(280.0)
    assert report["reset_hold_needed_us"] == pytest.approx(188.7 + 169.3 - 280.0, rel=0.01)


def test_budget_bb_settle(budget):
    # 0.50 uA into 0.638 pF gives 0.7837 V/us, the follower loop 0.1668 us
    report = sizing.budget_report(budget)
    assert report["settle_follower_load_pf"] == pytest.approx(1.520, rel=2e-3)
    handover = 0.7837 * 0.1668
    assert report["settle_bb_slew_us"] == pytest.approx((1.8 - handover) / 0.7837, rel=2e-3)
    assert report["settle_bb_linear_us"] == pytest.approx(0.1668 * math.log(handover / 1e-4), rel=2e-3)


# ------------------------------------------------------------------ Cf release
def test_overlap_capacitance():
    # W x (cgdo + cgdl + cf) of the two model cards at W = 0.42 um
    assert sizing.overlap_capacitance(0.42e-6, 2.449068e-10, 0.0, 1.4067e-12) == \
        pytest.approx(103.45e-18, rel=1e-3)
    assert sizing.overlap_capacitance(0.42e-6, 5.248925e-11, 9.548e-12, 1.2e-11) == \
        pytest.approx(31.10e-18, rel=1e-3)


def test_release_step_signs_and_swing():
    # nfet limits: swing min(0.75 + 0.75, 1.8 - 0.75 + 0.7) = 1.5 V
    result = sizing.release_step(100e-18, 30e-18, 100e-15, 1.8, 0.75, 0.75, 0.7)
    assert result["swing_v"] == pytest.approx(1.5)
    assert result["nfet_v"] == pytest.approx(1.5e-3)
    assert result["pfet_v"] == pytest.approx(-0.45e-3)
    assert result["net_v"] == pytest.approx(1.05e-3)
    # pfet limits: min(0.75 + 1.2, 1.75) = 1.75 V
    result = sizing.release_step(100e-18, 30e-18, 100e-15, 1.8, 0.75, 1.2, 0.7)
    assert result["swing_v"] == pytest.approx(1.75)


def test_release_step_balanced_pair():
    result = sizing.release_step(50e-18, 50e-18, 100e-15, 1.8, 0.75, 0.75, 0.7)
    assert result["net_v"] == pytest.approx(0.0, abs=1e-12)


# The budget's pair, nfet W=0.42 and pfet W=1.4: 103.45 aF and 103.65 aF
# (74.04 aF/um) over 1.535 V and 95.2 fF give +1.668 and -1.671 mV. Without
# the pfet's ldd overlap it is 90.29 aF, -1.456 mV, so the net is +0.212 mV.
def test_budget_release_step(budget):
    report = sizing.budget_report(budget)
    assert report["cf_release_swing_v"] == pytest.approx(1.535, rel=1e-3)
    assert report["cf_release_nfet_mv"] == pytest.approx(1.668, rel=2e-3)
    assert report["cf_release_pfet_mv"] == pytest.approx(-1.671, rel=2e-3)
    assert report["cf_release_net_mv"] == pytest.approx(-0.0033, abs=2e-4)
    assert report["cf_release_net_no_ldd_mv"] == pytest.approx(0.2123, rel=5e-3)
    assert report["cf_release_allowance_mv"] == pytest.approx(0.3)
    assert report["cf_release_balanced_pfet_w_um"] == pytest.approx(1.397, rel=2e-3)


def test_release_check_takes_both_ldd_bounds(budget):
    # at W=1.2 the pfet cancels the nfet only with its ldd overlap counted:
    # net +0.24 mV with it and +0.42 mV without
    narrow = copy.deepcopy(budget)
    narrow["overlap"]["cf_w_p_um"] = 1.2
    report = sizing.budget_report(narrow)
    assert abs(report["cf_release_net_mv"]) <= 0.3
    assert report["cf_release_net_no_ldd_mv"] > 0.3
    assert sizing.misses(report) == ["cf_release_within_allowance"]


def model_card(device, width_um, length_um):
    """Overlap parameters of the bin that holds a size, from the kit's continuous models."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = path.read_text()
    start = text.index(f".subckt  {device} ")
    block = text[start:text.index(".ends", start)]
    found = []
    for match in re.finditer(r"^\.model (\S+) [np]mos\n((?:\+.*\n)+)", block, re.M):
        body = match.group(2).replace("\n+", " ")
        values = {}
        for name in ("lmin", "lmax", "wmin", "wmax", "cgdo", "cgdl", "cf"):
            number = re.search(rf"\b{name}\s*=\s*\{{?([0-9.eE+-]+)", body)
            assert number, f"{name} not found in {match.group(1)}"
            values[name] = float(number.group(1))
        # bin limits in um, rounded so that 0.42e-6 / 1e-6 compares as 0.42
        limits = {name: round(values[name] * 1e6, 6) for name in ("lmin", "lmax", "wmin", "wmax")}
        if limits["lmin"] <= length_um < limits["lmax"] and limits["wmin"] <= width_um < limits["wmax"]:
            found.append((match.group(1), values))
    assert len(found) == 1, f"{len(found)} bins of {device} hold W={width_um} L={length_um}"
    return found[0]


@pytest.mark.parametrize("device, model, suffix", [
    ("sky130_fd_pr__nfet_01v8", "nshort_model.48", "n"),
    ("sky130_fd_pr__pfet_01v8", "pshort_model.32", "p"),
])
def test_overlap_inputs_match_the_kit(budget, device, model, suffix):
    name, card = model_card(device, budget["overlap"][f"cf_w_{suffix}_um"], budget["switch"]["l_um"])
    assert name == model
    for parameter in ("cgdo", "cgdl", "cf"):
        assert budget["overlap"][f"{parameter}_{suffix}"] == pytest.approx(card[parameter], rel=1e-6)


# ------------------------------------------------------------------ inputs
def test_missing_input_fails(budget):
    broken = copy.deepcopy(budget)
    del broken["ota"]["c_comp_pf"]
    with pytest.raises(sizing.BudgetError, match="c_comp_pf"):
        sizing.check_budget(broken)


def test_missing_section_fails(budget):
    broken = copy.deepcopy(budget)
    del broken["trim"]
    with pytest.raises(sizing.BudgetError, match="trim"):
        sizing.check_budget(broken)


@pytest.mark.parametrize("value", ["0.18", True, float("nan"), -0.18])
def test_garbled_input_fails(budget, value):
    broken = copy.deepcopy(budget)
    broken["ota"]["c_comp_pf"] = value
    with pytest.raises(sizing.BudgetError):
        sizing.check_budget(broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text("[ota\nc_comp_pf = 0.18\n")
    with pytest.raises(sizing.BudgetError):
        sizing.load_budget(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.BudgetError):
        sizing.load_budget(tmp_path / "absent.toml")


@pytest.mark.parametrize("section, key", [("sequence", "bias_clocks"), ("settle", "vgb_mv"),
                                          ("switch", "vtn_v"), ("overlap", "cgdo_p"),
                                          ("trim", "noise_cal_white_mv")])
def test_missing_settle_input_fails(budget, section, key):
    broken = copy.deepcopy(budget)
    del broken[section][key]
    with pytest.raises(sizing.BudgetError, match=key):
        sizing.check_budget(broken)


@pytest.mark.parametrize("value", [19.0, 0, "19"])
def test_garbled_clock_count_fails(budget, value):
    broken = copy.deepcopy(budget)
    broken["sequence"]["samples"] = value
    with pytest.raises(sizing.BudgetError):
        sizing.check_budget(broken)


def test_noise_out_of_order_fails(budget):
    broken = copy.deepcopy(budget)
    broken["trim"]["noise_cal_white_mv"] = 0.2
    with pytest.raises(sizing.BudgetError):
        sizing.budget_report(broken)


def write_budget(path, data):
    lines = []
    for section, values in data.items():
        lines.append(f"[{section}]")
        lines.extend(f"{key} = {value!r}" for key, value in values.items())
    path.write_text("\n".join(lines) + "\n")


def test_main_exit_codes(tmp_path, capsys):
    assert sizing.main(["sizing.py", str(ROOT / "design" / "budget.toml")]) == 0
    assert "gbw_mhz" in capsys.readouterr().out

    # 1 pF on each switch gate line stretches the edge to 37 us, past the 20 us
    # between the Cf release and done
    missed = sizing.load_budget(ROOT / "design" / "budget.toml")
    missed["switch"]["edge_cap_pf"] = 1.0
    path = tmp_path / "budget.toml"
    write_budget(path, missed)
    assert sizing.main(["sizing.py", str(path)]) == 1
    assert "cf_edge_within_cc" in capsys.readouterr().err

    path.write_text("[operating]\ntemp_c = 27.0\n")
    assert sizing.main(["sizing.py", str(path)]) == 1
