# ==============================================================================
# test_sizing.py : hand values against the budget script
# ==============================================================================
import copy
import math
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
# Hand values: I1 = 0.45 uA split in two at gm/Id 16.3 /V, I2 = 3.25 uA at
# gm/Id 12.4 /V, Cc = 0.122 pF, CL = 0.25 pF:
# gm1 = 16.3 x 0.225 uA = 3.668 uS, gm2 = 12.4 x 3.25 uA = 40.30 uS,
# GBW = 3.668 uS / (2 pi 0.122 pF) = 4.785 MHz, zero = 52.57 MHz,
# p2 = 40.30 uS / (2 pi 0.25 pF) = 25.66 MHz, slew = 0.45 uA / 0.122 pF.
def test_own_ota_gm(budget):
    report = sizing.budget_report(budget)
    assert report["gm1_us"] == pytest.approx(3.668, rel=0.001)
    assert report["gm2_us"] == pytest.approx(40.30, rel=0.001)
    assert report["gm_ratio"] >= 10.0


def test_own_ota_gbw_slew(budget):
    report = sizing.budget_report(budget)
    assert report["gbw_mhz"] == pytest.approx(4.785, rel=0.001)
    assert report["slew_v_us"] == pytest.approx(3.689, rel=0.001)
    assert report["zero_mhz"] == pytest.approx(52.57, rel=0.001)
    assert report["pole2_mhz"] == pytest.approx(25.66, rel=0.001)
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


def test_majority_samples_known_answer():
    # (3 x 2 mV x 1.2533 / 0.35 mV)^2 = 461.6, so 463 (odd)
    assert sizing.majority_samples(1.5, 2.3, 2.0, 1.0) == 463
    # one sample is enough when the noise is tiny
    assert sizing.majority_samples(1.5, 2.0, 1e-6, 1.0) == 1


def test_majority_samples_grows_with_noise():
    assert sizing.majority_samples(1.5, 2.3, 2.0, 1.0) > sizing.majority_samples(1.5, 2.3, 1.0, 1.0)


def test_majority_samples_refuses_wide_step():
    with pytest.raises(sizing.BudgetError):
        sizing.majority_samples(1.5, 3.2, 1.0, 1.0)


def test_decision_sigma():
    # 1.25 x 2 mV / sqrt(15) = 0.65 mV
    assert sizing.decision_sigma(2.0, 15) == pytest.approx(0.647, rel=0.01)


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


def test_main_exit_codes(tmp_path, capsys):
    assert sizing.main(["sizing.py", str(ROOT / "design" / "budget.toml")]) == 0
    assert "gbw_mhz" in capsys.readouterr().out
    path = tmp_path / "budget.toml"
    path.write_text("[operating]\ntemp_c = 27.0\n")
    assert sizing.main(["sizing.py", str(path)]) == 1
