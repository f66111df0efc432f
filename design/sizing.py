#!/usr/bin/env python3
# ==============================================================================
# sizing.py : error, current and OTA budgets with device sizes
# ==============================================================================
"""Budgets of the receiver front end, from design/budget.toml.

Usage: python3 design/sizing.py [budget.toml]
"""

import math
import sys
import tomllib
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DEFAULT_BUDGET = Path(__file__).with_name("budget.toml")

REQUIRED = {
    "operating": ["temp_c", "vdd_v", "slope_n", "kappa_follower", "mu_cox_n_ua", "mu_cox_p_ua",
                  "gm_over_id_pair", "gm_over_id_second", "preamp_slope_n"],
    "current": ["reference", "mirror_refs", "ladder", "vgb", "dac", "follower",
                "ota_tail", "ota_second", "comparator", "limit", "target"],
    "signal": ["rf_peak_mv", "rf_low_mv", "coupling_loss", "hold_loss", "c_in_pf", "c_f_pf",
               "c_inm_pf", "threshold_mv", "threshold_spread", "hysteresis_mv", "noise_mv",
               "comparator_delay_us", "bit_us", "c_hold_pf", "c_det_other_pf"],
    "ota": ["c_comp_pf", "c_load_pf", "slew_needed_v_us"],
    "dac": ["unit_na", "preamp_tail_ua", "codes", "unit_area_um2", "avt_mv_um"],
    "trim": ["limit_mv", "widest_step_mv", "noise_cal_mv", "flicker_factor", "samples_built"],
}


class BudgetError(ValueError):
    """A budget input is missing, not a number or out of its range."""


# ------------------------------------------------------------------ inputs
def load_budget(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not TOML: {error}") from error
    return check_budget(data)


def check_budget(data):
    for section, keys in REQUIRED.items():
        if section not in data or not isinstance(data[section], dict):
            raise BudgetError(f"section [{section}] missing")
        for key in keys:
            if key not in data[section]:
                raise BudgetError(f"{section}.{key} missing")
            value = data[section][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BudgetError(f"{section}.{key} is not a number: {value!r}")
            if not math.isfinite(value):
                raise BudgetError(f"{section}.{key} is not finite")
            if key != "temp_c" and value < 0:
                raise BudgetError(f"{section}.{key} is negative: {value}")
    return data


# ------------------------------------------------------------------ device laws
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gm_weak(current, slope_n, temp_c):
    """Transconductance of a device in weak inversion, A/V."""
    return current / (slope_n * thermal_voltage(temp_c))


def specific_current(mu_cox, slope_n, temp_c):
    """Current of a square device at inversion coefficient 1, A."""
    return 2.0 * slope_n * mu_cox * thermal_voltage(temp_c) ** 2


def aspect_for(current, inversion, mu_cox, slope_n, temp_c):
    """W/L that puts a device at the given inversion coefficient."""
    return current / (inversion * specific_current(mu_cox, slope_n, temp_c))


def bessel_i0(x):
    return sum((x / 2.0) ** (2 * k) / math.factorial(k) ** 2 for k in range(12))


def detector_step(peak, kappa, temp_c):
    """Fall of the follower source for a carrier of this peak at the gate, V."""
    ut = thermal_voltage(temp_c)
    return ut / kappa * math.log(bessel_i0(kappa * peak / ut))


# ------------------------------------------------------------------ OTA
def miller_ota(gm1, gm2, c_comp, c_load, tail):
    """GBW, right-half-plane zero and second pole in Hz, slew in V/s."""
    return {
        "gbw_hz": gm1 / (2.0 * math.pi * c_comp),
        "zero_hz": gm2 / (2.0 * math.pi * c_comp),
        "pole2_hz": gm2 / (2.0 * math.pi * c_load),
        "slew_v_s": tail / c_comp,
    }


def ota_rules(ota, c_comp, c_load):
    """Rules of the specification, each True when it holds."""
    return {
        "zero_above_10_gbw": ota["zero_hz"] >= 10.0 * ota["gbw_hz"],
        "pole2_above_2p2_gbw": ota["pole2_hz"] >= 2.2 * ota["gbw_hz"],
        "cc_at_least_0p22_cl": c_comp >= 0.22 * c_load,
    }


# ------------------------------------------------------------------ signal path
def closed_loop(c_in, c_f, c_inm, gbw):
    beta = c_f / (c_f + c_in + c_inm)
    bandwidth = beta * gbw
    return {"gain": c_in / c_f, "beta": beta, "bandwidth_hz": bandwidth,
            "tau_s": 1.0 / (2.0 * math.pi * bandwidth)}


def two_pole_tail(t, tau1, tau2):
    """Share of a step still left at time t after two cascaded lags."""
    if abs(tau1 - tau2) < 1e-15:
        return (1.0 + t / tau1) * math.exp(-t / tau1)
    return (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)


def zero_after_one(step, tau_loop, tau_det, bit, delay, lower_trip):
    """Residue at the centre of a zero that follows a settled one, and its margin."""
    residue = step * two_pole_tail(bit / 2.0 - delay, tau_loop, tau_det)
    return {"residue_v": residue, "margin_v": lower_trip - residue}


def worst(values, pick):
    """Worst of named figures: pick is 'min' or 'max'. Returns (name, value)."""
    if not values:
        raise BudgetError("no figures to pick a worst from")
    chooser = {"min": min, "max": max}[pick]
    name = chooser(values, key=values.get)
    return name, values[name]


# ------------------------------------------------------------------ DAC and trim
def dac_lsb(unit, preamp_tail, slope_n, temp_c):
    """Trip-point step of one unit steered across the preamp, V."""
    gm_side = gm_weak(preamp_tail / 2.0, slope_n, temp_c)
    return 2.0 * unit / gm_side


def majority_samples(limit, widest_step, sigma, flicker_factor):
    """Odd sample count that keeps half the widest step plus 3 sigma within limit.

    A majority of N samples of sign(x + noise) decides like one sample with
    noise sigma * sqrt(pi / 2) / sqrt(N).
    """
    allowance = limit - widest_step / 2.0
    if allowance <= 0:
        raise BudgetError("half the widest step already exceeds the limit")
    needed = (3.0 * flicker_factor * sigma * math.sqrt(math.pi / 2.0) / allowance) ** 2
    count = max(1, math.ceil(needed))
    return count if count % 2 else count + 1


def decision_sigma(sigma, samples):
    return sigma * math.sqrt(math.pi / 2.0 / samples)


# ------------------------------------------------------------------ report
def budget_report(data):
    op = data["operating"]
    cur = data["current"]
    sig = data["signal"]
    ota_in = data["ota"]
    dac = data["dac"]
    trim = data["trim"]
    temp = op["temp_c"]
    n = op["slope_n"]
    micro, pico, milli = 1e-6, 1e-12, 1e-3

    gm1 = op["gm_over_id_pair"] * cur["ota_tail"] * micro / 2.0
    gm2 = op["gm_over_id_second"] * cur["ota_second"] * micro
    c_comp = ota_in["c_comp_pf"] * pico
    c_load = ota_in["c_load_pf"] * pico
    ota = miller_ota(gm1, gm2, c_comp, c_load, cur["ota_tail"] * micro)
    rules = ota_rules(ota, c_comp, c_load)
    loop = closed_loop(sig["c_in_pf"] * pico, sig["c_f_pf"] * pico, sig["c_inm_pf"] * pico,
                       ota["gbw_hz"])

    gm_follower = gm_weak(cur["follower"] * micro, 1.0 / op["kappa_follower"], temp)
    c_det = (sig["c_hold_pf"] + sig["c_in_pf"] + sig["c_det_other_pf"]) * pico
    tau_det = c_det / gm_follower
    reactance_ratio = (1.0 / (2 * math.pi * 13.56e6 * sig["c_hold_pf"] * pico)) * gm_follower

    gain_path = (1.0 - sig["hold_loss"]) * loop["gain"]
    steps = {}
    for label, peak_mv in (("30mv", sig["rf_peak_mv"]), ("15mv", sig["rf_low_mv"])):
        at_gate = peak_mv * milli * (1.0 - sig["coupling_loss"])
        steps[label] = detector_step(at_gate, op["kappa_follower"], temp) * gain_path

    lsb = dac_lsb(dac["unit_na"] * 1e-9, dac["preamp_tail_ua"] * micro, op["preamp_slope_n"], temp)
    half_range = (dac["codes"] / 2.0 - 0.5) * lsb
    unit_sigma = dac["avt_mv_um"] * milli / math.sqrt(dac["unit_area_um2"])
    gm_unit_ratio = 1.0 / (n * thermal_voltage(temp))
    carry_error_lsb = 3.0 * math.sqrt(15.0) * unit_sigma * gm_unit_ratio

    upper = sig["threshold_mv"] * (1.0 + sig["threshold_spread"]) + sig["hysteresis_mv"]
    lower = sig["threshold_mv"] * (1.0 - sig["threshold_spread"]) - sig["hysteresis_mv"]
    residual = trim["widest_step_mv"] / 2.0
    hot_step = steps["30mv"] * (27.0 + 273.15) / (70.0 + 273.15)
    zero = zero_after_one(hot_step, loop["tau_s"], tau_det, sig["bit_us"] * micro,
                          sig["comparator_delay_us"] * micro, (lower - residual) * milli)

    samples_needed = majority_samples(trim["limit_mv"], trim["widest_step_mv"], trim["noise_cal_mv"],
                               trim["flicker_factor"])
    total = sum(cur[key] for key in ("reference", "mirror_refs", "ladder", "vgb", "dac",
                                     "follower", "ota_tail", "ota_second", "comparator"))

    sizes = {
        "ota input pair (each)": aspect_for(cur["ota_tail"] * micro / 2.0, 0.1,
                                            op["mu_cox_n_ua"] * micro, n, temp),
        "ota second stage pfet": aspect_for(cur["ota_second"] * micro, 0.1,
                                            op["mu_cox_p_ua"] * micro, n, temp),
        "follower pfet": aspect_for(cur["follower"] * micro, 0.1,
                                    op["mu_cox_p_ua"] * micro, n, temp),
        "preamp pair (each)": aspect_for(dac["preamp_tail_ua"] * micro / 2.0, 0.1,
                                         op["mu_cox_n_ua"] * micro, n, temp),
    }

    return {
        "gm1_us": gm1 / micro, "gm2_us": gm2 / micro, "gm_ratio": gm2 / gm1,
        "gbw_mhz": ota["gbw_hz"] / 1e6, "zero_mhz": ota["zero_hz"] / 1e6,
        "pole2_mhz": ota["pole2_hz"] / 1e6, "slew_v_us": ota["slew_v_s"] / 1e6,
        "slew_margin": ota["slew_v_s"] / 1e6 / ota_in["slew_needed_v_us"],
        "rules": rules,
        "closed_loop_gain": loop["gain"], "closed_loop_tau_us": loop["tau_s"] / micro,
        "detector_tau_us": tau_det / micro, "hold_reactance_ratio": reactance_ratio,
        "step_30mv_mv": steps["30mv"] / milli, "step_15mv_mv": steps["15mv"] / milli,
        "step_30mv_hot_mv": hot_step / milli,
        "upper_trip_mv": upper, "lower_trip_mv": lower,
        "one_margin_30mv_mv": steps["30mv"] / milli - upper - residual,
        "one_margin_15mv_mv": steps["15mv"] / milli - upper - residual,
        "one_margin_15mv_sigma": (steps["15mv"] / milli - upper - residual) / sig["noise_mv"],
        "zero_residue_mv": zero["residue_v"] / milli, "zero_margin_mv": zero["margin_v"] / milli,
        "zero_margin_sigma": zero["margin_v"] / milli / sig["noise_mv"],
        "lsb_mv": lsb / milli, "trim_half_range_mv": half_range / milli,
        "carry_error_3sigma_lsb": carry_error_lsb,
        "majority_samples_needed": samples_needed,
        "majority_samples_built": trim["samples_built"],
        "decision_sigma_mv": decision_sigma(trim["noise_cal_mv"], trim["samples_built"]),
        "half_step_plus_3_sigma_mv": trim["widest_step_mv"] / 2.0
        + 3.0 * trim["flicker_factor"] * decision_sigma(trim["noise_cal_mv"], trim["samples_built"]),
        "current_total_ua": total, "current_limit_ua": cur["limit"],
        "current_target_ua": cur["target"],
        "sizes_w_over_l": sizes,
    }


def print_report(report):
    for key, value in report.items():
        if isinstance(value, dict):
            for name, entry in value.items():
                shown = f"{entry:.3g}" if isinstance(entry, float) else str(entry)
                print(f"{key}.{name.replace(' ', '_')} = {shown}")
        elif isinstance(value, float):
            print(f"{key} = {value:.4g}")
        else:
            print(f"{key} = {value}")


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_BUDGET
    try:
        report = budget_report(load_budget(path))
    except BudgetError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print_report(report)
    failed = [name for name, held in report["rules"].items() if not held]
    if failed:
        print(f"sizing: OTA rules broken: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
