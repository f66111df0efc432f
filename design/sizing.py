#!/usr/bin/env python3
# ==============================================================================
# sizing.py : budgets, settle sequence and device sizes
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
    "trim": ["limit_mv", "residual_budget_mv", "widest_step_mv", "widest_step_hot_mv",
             "noise_cal_mv", "noise_cal_white_mv", "band_low_hz", "band_high_hz",
             "fraction_limit_pct"],
    "sequence": ["clock_khz", "samples", "latency_clocks", "bias_clocks", "settle_clocks",
                 "release_clocks", "cc_clocks"],
    "settle": ["bb_error_mv", "vgb_to_bb", "mirror_to_bb", "vref_mv", "vgb_mv", "vgb_cap_pf",
               "vgb_other_pf", "vgb_sink_na", "mirror_cap_pf", "mirror_gate_area_um2",
               "cox_p_ff_um2", "mirror_sink_na", "diode_w_um", "diode_l_um",
               "mirror_switch_overdrive_v", "follower_ugf_khz", "c_comp_settle_pf"],
    "switch": ["w_um", "l_um", "vtn_v", "driver_na", "edge_cap_pf", "edge_other_ff"],
    "overlap": ["cgdo_n", "cgdl_n", "cf_n", "cgdo_p", "cgdl_p", "cf_p", "cf_w_n_um", "cf_w_p_um",
                "cf_vtp_v"],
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
            if section == "sequence" and not (isinstance(value, int) and value >= 1):
                raise BudgetError(f"{section}.{key} is not a count of clocks: {value!r}")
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


def flicker_coefficient(total, white, band_low, band_high):
    """a of S(f) = a / f, V^2, from the total and white parts over one band.

    This is the split that bbnoise makes, so its white figure comes back.
    """
    if white > total:
        raise BudgetError("white noise above the total")
    return (total ** 2 - white ** 2) / math.log(band_high / band_low)


def search_noise(flicker_a, white, band_high, clock_hz, samples, latency, bits=5):
    """Noise as the majority vote sees it, V rms, and the rates that split it.

    The white part and the 1/f power above the bit rate change from sample to
    sample and are averaged within a bit. The 1/f power from the search rate
    to the bit rate changes only between bits. What lies below the search
    rate is an offset to the search and is trimmed in.
    """
    bit_hz = clock_hz / (samples + latency)
    search_hz = bit_hz / bits
    within = white ** 2
    if bit_hz < band_high:
        within += flicker_a * math.log(band_high / bit_hz)
    return {
        "bit_hz": bit_hz,
        "search_hz": search_hz,
        "within_v": math.sqrt(within),
        "between_v": math.sqrt(flicker_a * math.log(bit_hz / search_hz)),
        # first-order stand-in for the between-bit part, corner at the
        # geometric mean of the two rates
        "tau_s": 1.0 / (2.0 * math.pi * math.sqrt(bit_hz * search_hz)),
    }


def decision_sigma(within, between, samples):
    """Input-referred noise of one majority decision, V rms.

    A majority of N samples of sign(x + noise) decides like one sample with
    noise sigma * sqrt(pi / 2) / sqrt(N), for the part that changes between
    samples.
    """
    return math.sqrt(math.pi / 2.0 * within ** 2 / samples + between ** 2)


def normal_pdf(x):
    return math.exp(-x * x / 2.0) / math.sqrt(2.0 * math.pi)


def normal_tail(x):
    """P(z > x) for a standard normal z."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def fraction_above(limit, step, sigma):
    """Share of searches that end above limit, offsets uniform over the range.

    Every step is taken as wide as step. The noiseless search ends within
    step / 2. A wrong decision at a trip point delta away ends at delta +
    step / 2, and every offset passes the two trip points around it, so the
    distance to a tested trip point has density 2 / step.
    """
    room = limit - step / 2.0
    if room < 0:
        raise BudgetError("half the step already exceeds the limit")
    if sigma <= 0:
        return 0.0
    x = room / sigma
    return 2.0 / step * sigma * (normal_pdf(x) - x * normal_tail(x))


def samples_needed(limit, steps, fraction_limit, flicker_a, white, band_high, clock_hz,
                   latency, largest=1023):
    """Smallest odd count that keeps fraction_above within limit at every step."""
    for samples in range(1, largest + 1, 2):
        noise = search_noise(flicker_a, white, band_high, clock_hz, samples, latency)
        sigma = decision_sigma(noise["within_v"], noise["between_v"], samples)
        if all(fraction_above(limit, step, sigma) <= fraction_limit for step in steps):
            return samples
    raise BudgetError(f"no odd count up to {largest} keeps the searches within the limit")


def sequence_clocks(samples, latency, bias, settle, release, cc, bits=5):
    """Clock edges from the first edge that samples start to done.

    The two-flop synchroniser hands start on two edges later.
    """
    return 1 + 2 + bias + settle + bits * (samples + latency) + release + cc


# ------------------------------------------------------------------ settle phase
def settle_time(swing, tolerance, slew_rate, tau):
    """Time for a node to come within tolerance of its end value, s.

    The node slews until its error falls to slew_rate * tau, where the
    linear response takes over.
    """
    for name, value in (("swing", swing), ("tolerance", tolerance),
                        ("slew rate", slew_rate), ("time constant", tau)):
        if value <= 0:
            raise BudgetError(f"settle time needs a positive {name}")
    handover = slew_rate * tau
    slewing = max(0.0, swing - handover) / slew_rate
    start = min(swing, handover)
    linear = tau * math.log(start / tolerance) if start > tolerance else 0.0
    return {"slew_s": slewing, "linear_s": linear, "total_s": slewing + linear}


def gm_inversion(current, aspect, mu_cox, slope_n, temp_c):
    """Gate transconductance from weak to strong inversion (EKV interpolation), A/V."""
    inversion = current / (aspect * specific_current(mu_cox, slope_n, temp_c))
    return gm_weak(current, slope_n, temp_c) * 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * inversion))


def switch_resistance(mu_cox, aspect, overdrive):
    """On-resistance of a switch in the linear region, Ohm."""
    if overdrive <= 0:
        raise BudgetError(f"switch overdrive {overdrive:.3f} V leaves it off")
    return 1.0 / (mu_cox * aspect * overdrive)


def ramp_time(capacitance, current, swing):
    """Full edge of a current-starved driver, s."""
    return capacitance * swing / current


# ------------------------------------------------------------------ Cf release
def overlap_capacitance(width, cgdo, cgdl, cf, ldd_share=1.0):
    """Gate to one diffusion of an off device, F.

    cgdl, the bias-dependent overlap of the lightly doped drain, is counted
    by ldd_share, from 0 to 1.
    """
    return width * (cgdo + ldd_share * cgdl + cf)


def release_step(c_nfet, c_pfet, c_f, vdd, vin, vtn, vtp):
    """Steps on bb_out from the overlap charge left on inm, V.

    Both gates ramp at one rate in opposite directions. The pair is off once
    the later device is off, and from there each gate still moves by the
    same swing. The nfet gate falls, which raises bb_out through Cf, and the
    pfet gate rises, which lowers it.
    """
    swing = min(vin + vtn, vdd - vin + vtp)
    if swing <= 0:
        raise BudgetError("the Cf switch never conducts")
    nfet = c_nfet * swing / c_f
    pfet = -c_pfet * swing / c_f
    return {"swing_v": swing, "nfet_v": nfet, "pfet_v": pfet, "net_v": nfet + pfet}


# ------------------------------------------------------------------ report
def settle_report(data):
    """Settle times of the held nodes, switch edges and the Cf release step."""
    op = data["operating"]
    cur = data["current"]
    sig = data["signal"]
    seq = data["sequence"]
    st = data["settle"]
    sw = data["switch"]
    ov = data["overlap"]
    trim = data["trim"]
    micro, pico, milli, femto = 1e-6, 1e-12, 1e-3, 1e-15
    temp = op["temp_c"]
    vdd = op["vdd_v"]
    period = 1.0 / (seq["clock_khz"] * 1e3)
    bb_error = st["bb_error_mv"] * milli
    mu_n = op["mu_cox_n_ua"] * micro
    aspect_switch = sw["w_um"] / sw["l_um"]

    # vgb: follower source against its sink, through the switch
    c_vgb = (st["vgb_cap_pf"] + st["vgb_other_pf"]) * pico
    sink_vgb = st["vgb_sink_na"] * 1e-9
    vref = st["vref_mv"] * milli
    vgb = st["vgb_mv"] * milli
    r_vgb = switch_resistance(mu_n, aspect_switch, vdd - vgb - sw["vtn_v"])
    g_vgb = sink_vgb / thermal_voltage(temp)
    vgb_settle = settle_time(vref - vgb, bb_error / st["vgb_to_bb"], sink_vgb / c_vgb,
                             c_vgb * (1.0 / g_vgb + r_vgb))

    # mirror gate: pfet diode against the ib_det sink, through the switch.
    # The gate rises with vdd through its capacitor, so the supply bounds
    # the swing.
    c_mirror = st["mirror_cap_pf"] * pico + st["mirror_gate_area_um2"] * st["cox_p_ff_um2"] * femto
    sink_mirror = st["mirror_sink_na"] * 1e-9
    g_diode = gm_inversion(sink_mirror, st["diode_w_um"] / st["diode_l_um"],
                           op["mu_cox_p_ua"] * micro, op["slope_n"], temp)
    r_mirror = switch_resistance(mu_n, aspect_switch, st["mirror_switch_overdrive_v"])
    mirror_settle = settle_time(vdd, bb_error / st["mirror_to_bb"], sink_mirror / c_mirror,
                                c_mirror * (1.0 / g_diode + r_mirror))

    # bb_out and inm: OTA follower into Cin in series with C_hold, from
    # either rail
    c_comp = (data["ota"]["c_comp_pf"] + st["c_comp_settle_pf"]) * pico
    c_det = (sig["c_hold_pf"] + sig["c_det_other_pf"]) * pico
    c_follower_load = 1.0 / (1.0 / (sig["c_in_pf"] * pico) + 1.0 / c_det)
    slew_bb = min(cur["ota_tail"] * micro / c_comp, cur["ota_second"] * micro / c_follower_load)
    tau_bb = 1.0 / (2.0 * math.pi * st["follower_ugf_khz"] * 1e3)
    bb_settle = settle_time(vdd, bb_error, slew_bb, tau_bb)

    # windows: the bias switches close at reset and open bias_clocks after
    # the synchronised start
    bias_window = (3 + seq["bias_clocks"]) * period
    slowest_bias = max(vgb_settle["total_s"], mirror_settle["total_s"])
    edge = ramp_time(sw["edge_cap_pf"] * pico + sw["edge_other_ff"] * femto,
                     sw["driver_na"] * 1e-9, vdd)

    # Cf release, with the ldd overlap counted in full and left out
    overlaps = {
        share: (overlap_capacitance(ov["cf_w_n_um"] * micro, ov["cgdo_n"], ov["cgdl_n"], ov["cf_n"],
                                    share),
                overlap_capacitance(ov["cf_w_p_um"] * micro, ov["cgdo_p"], ov["cgdl_p"], ov["cf_p"],
                                    share))
        for share in (1.0, 0.0)
    }
    releases = {share: release_step(c_nfet, c_pfet, sig["c_f_pf"] * pico, vdd, vref, sw["vtn_v"],
                                    ov["cf_vtp_v"])
                for share, (c_nfet, c_pfet) in overlaps.items()}
    c_nfet, c_pfet = overlaps[1.0]
    release = releases[1.0]
    allowance = (trim["limit_mv"] - trim["residual_budget_mv"]) * milli
    balanced_w_p = c_nfet / (c_pfet / ov["cf_w_p_um"])

    return {
        "settle_vgb_slew_us": vgb_settle["slew_s"] / micro,
        "settle_vgb_linear_us": vgb_settle["linear_s"] / micro,
        "settle_vgb_us": vgb_settle["total_s"] / micro,
        "settle_vgb_switch_ohm": r_vgb,
        "settle_mirror_slew_us": mirror_settle["slew_s"] / micro,
        "settle_mirror_linear_us": mirror_settle["linear_s"] / micro,
        "settle_mirror_us": mirror_settle["total_s"] / micro,
        "settle_mirror_diode_gm_us": g_diode / micro,
        "settle_bb_slew_us": bb_settle["slew_s"] / micro,
        "settle_bb_linear_us": bb_settle["linear_s"] / micro,
        "settle_bb_us": bb_settle["total_s"] / micro,
        "settle_follower_load_pf": c_follower_load / pico,
        "bias_window_us": bias_window / micro,
        "reset_hold_needed_us": max(0.0, slowest_bias - bias_window) / micro,
        "settle_window_us": seq["settle_clocks"] * period / micro,
        "cc_window_us": seq["cc_clocks"] * period / micro,
        "switch_edge_us": edge / micro,
        "cf_overlap_nfet_af": c_nfet / 1e-18,
        "cf_overlap_pfet_af": c_pfet / 1e-18,
        "cf_release_swing_v": release["swing_v"],
        "cf_release_nfet_mv": release["nfet_v"] / milli,
        "cf_release_pfet_mv": release["pfet_v"] / milli,
        "cf_release_net_mv": release["net_v"] / milli,
        "cf_release_net_no_ldd_mv": releases[0.0]["net_v"] / milli,
        "cf_release_allowance_mv": allowance / milli,
        "cf_release_balanced_pfet_w_um": balanced_w_p,
        "checks": {
            "bb_settled_before_search": bb_settle["total_s"] <= seq["settle_clocks"] * period,
            "bias_edge_within_settle": edge <= seq["settle_clocks"] * period,
            "cf_edge_within_cc": edge <= seq["cc_clocks"] * period,
            "cf_release_within_allowance": all(abs(result["net_v"]) <= allowance
                                               for result in releases.values()),
        },
    }


def trim_report(data):
    """Majority count, decision noise and the length of the sequence."""
    trim = data["trim"]
    seq = data["sequence"]
    milli = 1e-3
    clock = seq["clock_khz"] * 1e3
    limit = trim["limit_mv"] * milli
    steps = {"tt": trim["widest_step_mv"] * milli, "ff_hot": trim["widest_step_hot_mv"] * milli}
    flicker_a = flicker_coefficient(trim["noise_cal_mv"] * milli, trim["noise_cal_white_mv"] * milli,
                                    trim["band_low_hz"], trim["band_high_hz"])
    white = trim["noise_cal_white_mv"] * milli
    needed = samples_needed(limit, steps.values(), trim["fraction_limit_pct"] / 100.0, flicker_a,
                            white, trim["band_high_hz"], clock, seq["latency_clocks"])
    built = int(seq["samples"])
    noise = search_noise(flicker_a, white, trim["band_high_hz"], clock, built, seq["latency_clocks"])
    sigma = decision_sigma(noise["within_v"], noise["between_v"], built)
    above = {corner: 100.0 * fraction_above(limit, step, sigma) for corner, step in steps.items()}
    clocks = sequence_clocks(built, seq["latency_clocks"], seq["bias_clocks"], seq["settle_clocks"],
                             seq["release_clocks"], seq["cc_clocks"])
    return {
        "majority_samples_needed": needed,
        "majority_samples_built": built,
        "decision_sigma_mv": sigma / milli,
        "searches_above_limit_tt_pct": above["tt"],
        "searches_above_limit_ff_hot_pct": above["ff_hot"],
        "sarbench_sigma_uv": round(noise["within_v"] / 1e-6),
        "sarbench_flicker_uv": round(noise["between_v"] / 1e-6),
        "sarbench_tau_clk": round(noise["tau_s"] * clock),
        "sequence_clocks": clocks,
        "sequence_ms": clocks / clock / milli,
        "checks": {
            "samples_odd": built % 2 == 1,
            "samples_enough": built >= needed,
        },
    }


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

    search = trim_report(data)
    settle = settle_report(data)
    checks = {**search.pop("checks"), **settle.pop("checks")}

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
        **search,
        **settle,
        "checks": checks,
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


def misses(report):
    """Names of the OTA rules and budget checks that do not hold."""
    return [name for group in ("rules", "checks") for name, held in report[group].items()
            if not held]


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_BUDGET
    try:
        report = budget_report(load_budget(path))
    except BudgetError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print_report(report)
    failed = misses(report)
    if failed:
        print(f"sizing: budget missed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
