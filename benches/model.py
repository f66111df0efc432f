#!/usr/bin/env python3
# ==============================================================================
# model.py : model parameters from block runs, model against transistors
# ==============================================================================
"""Command bench of signoff/wurx.toml: python3 benches/model.py, in the root.

Every block run is an ngspice deck of its own under SIGNOFF_DIR, built from
the corner's header and cells and the templates in benches/model/. The decks
write waveforms and the measurements below turn them into the parameters of
model/wurx.va. The whole receiver and the compiled model then take the same
30 mV carrier step, and their steps at the comparator input are compared.
"""

import bisect
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CARRIER_HZ = 13.56e6
PERIOD = 1.0 / CARRIER_HZ
EDGE = 20e-9

# carrier bursts, amplitudes at the source in V
LAW_AMPLITUDES = (0.015, 0.060)
STEP_AMPLITUDE = 0.030
T_ON = 4e-6
SETTLE = 9e-6
WINDOW_PERIODS = 14
BASE_PERIODS = 28
T_STOP = T_ON + SETTLE + WINDOW_PERIODS * PERIOD + 0.1e-6
TAU_LEVEL = 1.0 - math.exp(-1.0)

# 30 mV gives about 3 mV at det_out; less means the cal-low run lost its carrier
LEAST_OPEN_STEP = 0.1e-3

# I0 series terms, as in the model
BESSEL_TERMS = 100

# comparator ramps: name, hysteresis, cal, trim code, from and to in V, ramp in s
RAMPS = (
    ("off",    0, 0, 16, -0.015, 0.015, 60e-6),
    ("on",     1, 0, 16, -0.015, 0.015, 60e-6),
    ("cal",    0, 1, 16, -0.015, 0.015, 60e-6),
    ("code0",  0, 0,  0, -0.075, 0.015, 60e-6),
    ("code31", 0, 0, 31, -0.015, 0.075, 60e-6),
)
RAMP_HOLD = 8e-6
RAMP_GAP = 2e-6
OVERDRIVE = 0.010
DELAY_STEPS = (10e-6, 30e-6, 50e-6)



class ModelError(ValueError):
    """A run failed, or its output is missing or garbled."""


# ------------------------------------------------------------------ waveforms
class Wave:
    """One signal against time, with its running integral for window means."""

    def __init__(self, times, values):
        if len(times) != len(values) or len(times) < 2:
            raise ModelError("a waveform needs at least two points of time and value")
        for earlier, later in zip(times, times[1:]):
            if later < earlier:
                raise ModelError("the time scale runs backwards")
        self.times = list(times)
        self.values = list(values)
        self.integral = [0.0]
        for index in range(1, len(times)):
            width = times[index] - times[index - 1]
            self.integral.append(self.integral[-1] + 0.5 * width * (values[index] + values[index - 1]))

    def check_span(self, start, stop):
        if not self.times[0] <= start < stop <= self.times[-1]:
            raise ModelError(f"window {start:.4g} s to {stop:.4g} s lies outside the run "
                             f"({self.times[0]:.4g} s to {self.times[-1]:.4g} s)")

    def at(self, time):
        if not self.times[0] <= time <= self.times[-1]:
            raise ModelError(f"time {time:.4g} s lies outside the run")
        index = bisect.bisect_right(self.times, time)
        if index >= len(self.times):
            return self.values[-1]
        left, right = self.times[index - 1], self.times[index]
        if right == left:
            return self.values[index]
        share = (time - left) / (right - left)
        return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])

    def area(self, time):
        index = bisect.bisect_right(self.times, time)
        if index >= len(self.times):
            return self.integral[-1]
        left = self.times[index - 1]
        return self.integral[index - 1] + 0.5 * (time - left) * (self.values[index - 1] + self.at(time))

    def mean(self, start, stop):
        self.check_span(start, stop)
        return (self.area(stop) - self.area(start)) / (stop - start)

    def crossing(self, level, rising, start, stop):
        """First time in the window at which the signal passes level."""
        self.check_span(start, stop)
        first = bisect.bisect_left(self.times, start)
        previous_time, previous_value = start, self.at(start)
        for index in range(first, len(self.times)):
            time, value = self.times[index], self.values[index]
            if time <= start:
                continue
            if time > stop:
                time, value = stop, self.at(stop)
            passed = (previous_value < level <= value) if rising else (previous_value > level >= value)
            if passed:
                return previous_time + (level - previous_value) / (value - previous_value) * (time - previous_time)
            if time >= stop:
                break
            previous_time, previous_value = time, value
        edge = "rising" if rising else "falling"
        raise ModelError(f"no {edge} crossing of {level:.4g} between {start:.4g} s and {stop:.4g} s")


def read_waves(path, names):
    """Waveforms of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise ModelError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise ModelError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())
    scale, values = [], {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ModelError(f"{path} line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path} line {number} is not finite")
        scale.append(row[0])
        for name, column in columns.items():
            values[name].append(row[column])
    return {name: Wave(scale, series) for name, series in values.items()}


def figures(text):
    """The last value printed for each 'name = number' line."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            found[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found


def need(found, names, run):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError(f"the {run} run printed no " + ", ".join(missing))
    return [found[name] for name in names]


# ------------------------------------------------------------------ detector
def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def kappa_of(delta_vsg, ut):
    """Gate coupling from the Vsg step of a replica at currents 2:1."""
    if not delta_vsg > 0:
        raise ModelError(f"replica Vsg step {delta_vsg:.4g} V is not positive")
    return ut * math.log(2.0) / delta_vsg


def law(gate_amplitude, kappa, ut):
    """Follower step (UT / kappa) ln I0(kappa Vg / UT)."""
    x = kappa * gate_amplitude / ut
    term, bessel = 1.0, 1.0
    for k in range(1, BESSEL_TERMS + 1):
        term *= 0.25 * x * x / (k * k)
        bessel += term
    return ut / kappa * math.log(bessel)


def windows(t_on):
    """Baseline window before the carrier edge and measuring window after it."""
    base = (t_on - BASE_PERIODS * PERIOD, t_on)
    start = t_on + SETTLE
    return base, (start, start + WINDOW_PERIODS * PERIOD)


def envelope_step(wave, t_on):
    """Mean in the measuring window against the baseline, in V."""
    base, window = windows(t_on)
    return wave.mean(*window) - wave.mean(*base)


def cal_leak_of(det_cal, det_open, t_on):
    """det_out step with cal high over the step with cal low at the same carrier, and the former (a fall > 0)."""
    step_open = envelope_step(det_open, t_on)
    if not step_open < -LEAST_OPEN_STEP:
        raise ModelError(f"det_out did not fall with the carrier and cal low ({1e3 * step_open:.4g} mV)")
    step_cal = envelope_step(det_cal, t_on)
    return step_cal / step_open, -step_cal


def gate_amplitude(gate, t_on):
    """Peak of the carrier at the follower gate over the measuring window."""
    _, window = windows(t_on)
    mean = gate.mean(*window)
    variance = Wave(gate.times, [value * value for value in gate.values]).mean(*window) - mean * mean
    return math.sqrt(max(variance, 0.0) * 2.0)


def detector_figures(det, gate, t_on):
    """Step (positive for a fall), gate amplitude and time constant of det_out."""
    base, window = windows(t_on)
    level_before = det.mean(*base)
    step = level_before - det.mean(*window)
    if not step > 0:
        raise ModelError(f"det_out did not fall with the carrier ({1e3 * step:.4g} mV)")
    gate_mean = gate.mean(*window)
    gate_square = Wave(gate.times, [value * value for value in gate.values]).mean(*window)
    variance = gate_square - gate_mean * gate_mean
    if not variance > 0:
        raise ModelError("the follower gate carries no carrier")
    target = level_before - TAU_LEVEL * step
    time = t_on + PERIOD
    grid = PERIOD / 16
    previous = None
    while time <= window[0]:
        running = det.mean(time - PERIOD, time)
        if running <= target:
            if previous is None:
                reached = time
            else:
                reached = time - grid + (previous - target) / (previous - running) * grid
            tau = reached - 0.5 * PERIOD - (t_on + 0.5 * EDGE)
            if not tau > 0:
                raise ModelError("det_out settled within one carrier period, so it has no time constant")
            return {"step": step, "gate": math.sqrt(2.0 * variance), "tau": tau}
        previous = running
        time += grid
    raise ModelError("det_out did not reach 63 % of its step before the measuring window")


# ------------------------------------------------------------------ baseband
def log_interpolate(frequencies, values, index, level):
    """Frequency between points index - 1 and index where values reach level."""
    low, high = frequencies[index - 1], frequencies[index]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return low * (high / low) ** share


def magnitude_at(frequencies, magnitudes, frequency):
    index = bisect.bisect_left(frequencies, frequency)
    if index == 0 or index >= len(frequencies):
        raise ModelError(f"{frequency:.4g} Hz lies outside the AC sweep")
    low, high = frequencies[index - 1], frequencies[index]
    share = math.log(frequency / low) / math.log(high / low)
    return magnitudes[index - 1] + share * (magnitudes[index] - magnitudes[index - 1])


def corners(frequencies, magnitudes, level, middle):
    """The -3 dB crossings below and above the index middle."""
    low = high = None
    for index in range(middle, 0, -1):
        if magnitudes[index - 1] < level <= magnitudes[index]:
            low = log_interpolate(frequencies, magnitudes, index, level)
            break
    for index in range(middle + 1, len(frequencies)):
        if magnitudes[index - 1] >= level > magnitudes[index]:
            high = log_interpolate(frequencies, magnitudes, index, level)
            break
    if low is None or high is None:
        raise ModelError("the AC sweep does not reach 3 dB below the gain on both sides")
    return low, high


def two_poles(f3, lag_deg):
    """Two real poles with -3 dB at f3 and the given phase lag there; 0 is no pole."""
    lag = math.radians(lag_deg)
    if lag <= math.radians(45.0):
        return f3, 0.0
    spread_cos = math.sqrt(2.0) - math.cos(lag)
    if spread_cos <= 0.0 or spread_cos >= 1.0 or lag >= math.pi:
        equal = f3 / math.sqrt(math.sqrt(2.0) - 1.0)
        return equal, equal
    spread = math.acos(spread_cos)
    first, second = 0.5 * (lag + spread), 0.5 * (lag - spread)
    return f3 / math.tan(first), f3 / math.tan(second)


def fit_response(frequencies, magnitudes, phases):
    """Closed-loop gain, high-pass corner and low-pass poles of an inverting stage."""
    if len(frequencies) < 10 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError("the AC sweep needs ten or more rising frequencies")
    if not all(value > 0 and math.isfinite(value) for value in magnitudes):
        raise ModelError("the AC magnitude is not positive and finite")
    peak = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    low, high = corners(frequencies, magnitudes, magnitudes[peak] / math.sqrt(2.0), peak)
    for _ in range(3):
        middle_frequency = math.sqrt(low * high)
        gain = magnitude_at(frequencies, magnitudes, middle_frequency)
        middle = bisect.bisect_left(frequencies, middle_frequency)
        low, high = corners(frequencies, magnitudes, gain / math.sqrt(2.0), middle)

    # phase against the inversion, -180 deg in the band
    middle_phase = phases[middle]
    turns = round((middle_phase + 180.0) / 360.0)
    if abs(middle_phase - 360.0 * turns + 180.0) > 20.0:
        raise ModelError(f"the stage is not inverting in its band (phase {middle_phase:.4g} deg)")
    index = bisect.bisect_left(frequencies, high)
    share = math.log(high / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
    phase_high = phases[index - 1] + share * (phases[index] - phases[index - 1]) - 360.0 * turns
    lag = -180.0 - phase_high + math.degrees(math.atan(low / high))
    first, second = two_poles(high, lag)
    return {"gain": gain, "f_hp": low, "f_lp1": first, "f_lp2": second, "f_3db": high, "lag_deg": lag}


# ------------------------------------------------------------------ comparator
def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def ramp_schedule(ramps=RAMPS):
    """Start, top and end of each ramp, and the pin levels (0 or 1) over time."""
    schedule, time = [], 0.0
    for name, hysteresis, cal, code, bottom, top, ramp in ramps:
        start = time + RAMP_HOLD
        schedule.append({"name": name, "hyst": hysteresis, "cal": cal, "code": code, "bottom": bottom,
                         "top": top, "begin": time, "start": start, "peak": start + ramp,
                         "end": start + 2 * ramp})
        time = start + 2 * ramp + RAMP_GAP
    return schedule


def pin_wave(schedule, level_of, vdd):
    """pwl points of a logic pin that changes with 20 ns edges between ramps."""
    points = [(0.0, vdd * level_of(schedule[0]))]
    for previous, current in zip(schedule, schedule[1:]):
        before, after = vdd * level_of(previous), vdd * level_of(current)
        if before != after:
            points += [(current["begin"] - EDGE, before), (current["begin"], after)]
    return points


def ramp_stimulus(schedule, vdd):
    """Source lines of vin (against vref) and of the pins for the ramps."""
    vin = []
    for ramp in schedule:
        vin += [(ramp["begin"], ramp["bottom"]), (ramp["start"], ramp["bottom"]),
                (ramp["peak"], ramp["top"]), (ramp["end"], ramp["bottom"])]
    lines = [f"Vin     vin     vref    {pwl(vin)}",
             f"Vhyst   hyst_s  0       {pwl(pin_wave(schedule, lambda ramp: ramp['hyst'], vdd))}",
             f"Vcal    cal_s   0       {pwl(pin_wave(schedule, lambda ramp: ramp['cal'], vdd))}",
             "Vthr1   thr1_s  0       0",
             "Vthr0   thr0_s  0       0"]
    for bit in range(4, -1, -1):
        wave = pin_wave(schedule, lambda ramp, bit=bit: (ramp["code"] >> bit) & 1, vdd)
        lines.append(f"Vt{bit}     trim{bit}_s 0       {pwl(wave)}")
    return lines


def trip_points(difference, data, schedule, vdd):
    """bb_out - vthr at the rising and falling output edge of each ramp."""
    trips = {}
    for ramp in schedule:
        up = data.crossing(0.5 * vdd, True, ramp["start"], ramp["peak"])
        down = data.crossing(0.5 * vdd, False, ramp["peak"], ramp["end"])
        trips[ramp["name"]] = (difference.at(up), difference.at(down))
    return trips


def comparator_parameters(trips):
    """Offset, hysteresis, cal shift and DAC step from the ramp trip points."""
    for name, (up, down) in trips.items():
        if not up > down:
            raise ModelError(f"ramp {name}: the rising trip {1e3 * up:.4g} mV is not above "
                             f"the falling trip {1e3 * down:.4g} mV")
    centre = {name: 0.5 * (up + down) for name, (up, down) in trips.items()}
    width = {name: up - down for name, (up, down) in trips.items()}
    lsb = (centre["code31"] - centre["code0"]) / 31.0
    if not lsb > 0:
        raise ModelError(f"the trip falls with the trim code ({1e3 * lsb:.4g} mV a code)")
    hysteresis = width["on"] - width["off"]
    if not hysteresis > 0:
        raise ModelError(f"hysteresis on does not widen the trip ({1e3 * hysteresis:.4g} mV)")
    return {"offset": centre["off"], "hyst": hysteresis, "cal_shift": centre["cal"] - centre["off"],
            "lsb": lsb, "range_down": centre["off"] - centre["code0"],
            "range_up": centre["code31"] - centre["off"], "centre_on": centre["on"],
            "lag_width": width["off"]}


def delay_stimulus(trip_up, trip_down, offset_v):
    """Steps 10 mV beyond the trips with hysteresis on, code 16."""
    rise, fall, _ = DELAY_STEPS
    low, high = trip_down - OVERDRIVE + offset_v, trip_up + OVERDRIVE + offset_v
    vin = [(0.0, low), (rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return [f"Vin     vin     vref    {pwl(vin)}",
            "Vhyst   hyst_s  0       {vdd}",
            "Vcal    cal_s   0       0",
            "Vthr1   thr1_s  0       0",
            "Vthr0   thr0_s  0       0",
            "Vt4     trim4_s 0       {vdd}",
            "Vt3     trim3_s 0       0",
            "Vt2     trim2_s 0       0",
            "Vt1     trim1_s 0       0",
            "Vt0     trim0_s 0       0"]


def delays(data, vdd):
    """Rising and falling output delay after the steps, from the middle of each edge."""
    rise, fall, stop = DELAY_STEPS
    rising = data.crossing(0.5 * vdd, True, rise, fall) - (rise + 0.5 * EDGE)
    falling = data.crossing(0.5 * vdd, False, fall, stop) - (fall + 0.5 * EDGE)
    return rising, falling


# ------------------------------------------------------------------ levels
LEVEL_FIGURES = ("vref_v", "vfloor_v", "vfloor2_v", "one_sample_v", "one_before_v", "one_after_v",
                 "copy_v1_before_v", "copy_v1_after_v", "copy_r_before_v", "copy_r_after_v",
                 "zero_sample_v", "zero_before_v", "zero_after_v")

# a share moves its level by 10 mV or more in the block run
LEAST_SHARE_STEP = 0.010


def share_ratio(sample, before, after, level):
    """C_level / C_sample from one share: the charge of both ends in the final level."""
    moved = after - before
    if not abs(moved) >= LEAST_SHARE_STEP or (sample - after) * moved <= 0:
        raise ModelError(f"the share into {level} moved it by {1e3 * moved:.4g} mV from "
                         f"{1e3 * (before - sample):.4g} mV off the sample")
    return (sample - after) / moved


def level_parameters(found):
    """Divider weight, averaging ratios and floor taps of the levels run."""
    values = dict(zip(LEVEL_FIGURES, need(found, LEVEL_FIGURES, "levels")))
    copied = values["copy_v1_after_v"] - values["copy_v1_before_v"]
    if not abs(copied) >= LEAST_SHARE_STEP:
        raise ModelError(f"the copy moved V1 by {1e3 * copied:.4g} mV only")
    k = (values["copy_r_after_v"] - values["copy_r_before_v"]) / copied
    if not 0.0 < k < 1.0:
        raise ModelError(f"the divider weight {k:.4g} lies outside 0 to 1")
    return {"divider_k": k,
            "ratio_one": share_ratio(values["one_sample_v"], values["one_before_v"], values["one_after_v"], "V1"),
            "ratio_zero": share_ratio(values["zero_sample_v"], values["zero_before_v"], values["zero_after_v"],
                                      "V0"),
            "vfloor": values["vfloor_v"] - values["vref_v"],
            "vfloor2": values["vfloor2_v"] - values["vref_v"]}


# ------------------------------------------------------------------ comparison
def step_error_pct(model_step, transistor_step):
    if not transistor_step > 0:
        raise ModelError(f"the transistors gave no step at the comparator input ({1e3 * transistor_step:.4g} mV)")
    if not math.isfinite(model_step):
        raise ModelError("the model gave no step")
    return 100.0 * abs(model_step - transistor_step) / transistor_step


# ------------------------------------------------------------------ runs
class Bench:
    """The corner's settings and the folder of its runs."""

    def __init__(self, environ):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise ModelError("not set: " + ", ".join(missing))
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.corner = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.celsius = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise ModelError(f"corner supply or temperature is not a number: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.root = Path.cwd()
        self.ut = thermal_voltage(self.celsius)

    def run(self, name, title, parts, params=None, lines=(), preamble=(), cells=True):
        """One ngspice deck in its own folder; its log's figures."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = [f"* {name} : {title}", *preamble, f".include {self.header}"]
        if cells:
            deck.append(f".include {self.netlist}")
            deck.append(f".include {self.root / 'cells' / 'rx_analog.spice'}")
        for key, value in (params or {}).items():
            deck.append(f".param {key} = {value:.9g}")
        deck += list(lines)
        deck += [f".include {self.root / 'benches' / 'model' / part}" for part in parts]
        deck.append(".end")
        (folder / "deck.sp").write_text("\n".join(deck) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True)
        except OSError as error:
            raise ModelError(f"run {name}: {error}") from error
        log = result.stdout + result.stderr
        (folder / "deck.log").write_text(log)
        if result.returncode != 0:
            raise ModelError(f"run {name}: ngspice ended with code {result.returncode} (see {name}/deck.log)")
        errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
        if errors:
            raise ModelError(f"run {name}: {errors[0]} (see {name}/deck.log)")
        return figures(log), folder


def compile_model(bench):
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is missing")
    source = bench.root / "model" / "wurx.va"
    target = bench.folder / "wurx.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True,
                                text=True)
    except OSError as error:
        raise ModelError(f"openvaf: {error}") from error
    (bench.folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError("openvaf failed on model/wurx.va (see openvaf.log)")
    return target


def model_card(parameters):
    body = "\n".join(f"+ {name:<10s} = {value:.9g}" for name, value in parameters.items())
    return "* generated by benches/model.py\n.model receiver wurx\n" + body + "\n"


# ------------------------------------------------------------------ table
UNITS = {"vref": "V", "coupling": "1", "kappa": "1", "hold": "1", "tau_det": "s", "gain": "V/V",
         "f_hp": "Hz", "f_lp1": "Hz", "f_lp2": "Hz", "baseline": "V", "thr_tap0": "V", "thr_tap1": "V",
         "thr_tap2": "V", "thr_tap3": "V", "offset": "V", "hyst": "V", "delay": "s", "lsb": "V",
         "cal_shift": "V", "cal_leak": "1", "divider_k": "1", "ratio_one": "1", "ratio_zero": "1",
         "vfloor": "V", "vfloor2": "V"}


def table(parameters, sources, corner):
    rows = [f"model parameters at {corner}", f"  {'parameter':<10s}  {'value':>12s}  {'unit':<4s}  run"]
    for name, value in parameters.items():
        rows.append(f"  {name:<10s}  {value:>12.5g}  {UNITS[name]:<4s}  {sources[name]}")
    return rows


def main():
    try:
        bench = Bench(os.environ)
        osdi = compile_model(bench)
        parameters, sources = {}, {}

        def keep(name, value, run):
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            parameters[name] = value
            sources[name] = run

        # receive-state operating point and kappa
        operating_params = {"amplitude": 0.0, "t_on": T_ON, "carrier_hz": CARRIER_HZ, "cal_on": 0}
        found, _ = bench.run("operating", "receive-state operating point and follower kappa",
                             ["receiver.inc", "operating.inc"], operating_params)
        det_dc, bb_dc, inm_dc, delta_vsg = need(found, ["det_dc_v", "bb_dc_v", "inm_dc_v", "delta_vsg_v"],
                                                "operating")
        if abs(bb_dc - inm_dc) > 0.010:
            raise ModelError(f"the receiver's operating point has bb_out {1e3 * (bb_dc - inm_dc):.4g} mV "
                             "from inm, not the receive state")
        kappa = kappa_of(delta_vsg, bench.ut)
        keep("kappa", kappa, "operating: replica at I/sqrt(2) and sqrt(2) I")

        # detector law at two amplitudes
        law_rows = []
        for amplitude in LAW_AMPLITUDES:
            name = f"law_{round(1e3 * amplitude)}mv"
            _, folder = bench.run(name, "detector law, carrier burst", ["receiver.inc", "burst.inc"],
                                  {"amplitude": amplitude, "t_on": T_ON, "carrier_hz": CARRIER_HZ,
                                   "t_stop": T_STOP, "cal_on": 0})
            waves = read_waves(folder / "wave.txt", ["xrx.det_out", "xrx.xdet.gate"])
            measured = detector_figures(waves["xrx.det_out"], waves["xrx.xdet.gate"], T_ON)
            measured["amplitude"] = amplitude
            measured["hold"] = measured["step"] / law(measured["gate"], kappa, bench.ut)
            measured["coupling"] = measured["gate"] / amplitude
            law_rows.append(measured)
        law_runs = " and ".join(f"law_{round(1e3 * row['amplitude'])}mv" for row in law_rows)
        keep("coupling", sum(row["coupling"] for row in law_rows) / len(law_rows), f"{law_runs}: gate amplitude")
        keep("hold", sum(row["hold"] for row in law_rows) / len(law_rows), f"{law_runs}: det_out step / law")
        keep("tau_det", sum(row["tau"] for row in law_rows) / len(law_rows), f"{law_runs}: 63 % of the det_out step")

        # baseband closed loop
        found, folder = bench.run("baseband", "baseband closed loop from det_out", ["baseband.inc"],
                                  {"det_dc": det_dc})
        bb_dc, inm_dc, vref = need(found, ["bb_dc_v", "inm_dc_v", "vref_v"], "baseband")
        if abs(bb_dc - inm_dc) > 0.010:
            raise ModelError(f"the baseband's operating point has bb_out {1e3 * (bb_dc - inm_dc):.4g} mV "
                             "from inm, not the receive state")
        waves = read_waves(folder / "response.txt", ["magnitude", "phase_deg"])
        response = fit_response(waves["magnitude"].times, waves["magnitude"].values, waves["phase_deg"].values)
        keep("vref", vref, "baseband: op")
        keep("baseline", bb_dc - vref, "baseband: op, bb_out - vref")
        keep("gain", response["gain"], "baseband: AC, mid-band")
        keep("f_hp", response["f_hp"], "baseband: AC, lower -3 dB")
        keep("f_lp1", response["f_lp1"], "baseband: AC, upper -3 dB and its phase")
        keep("f_lp2", response["f_lp2"], "baseband: AC, upper -3 dB and its phase")

        # comparator trips, threshold taps and DAC
        schedule = ramp_schedule()
        found, folder = bench.run("comparator", "comparator and DAC trips on slow ramps", ["comparator.inc"],
                                  {"t_step": 0.1e-6, "t_stop": schedule[-1]["end"] + RAMP_GAP},
                                  ramp_stimulus(schedule, bench.vdd))
        taps = need(found, ["tap0_v", "tap1_v", "tap2_v", "tap3_v"], "comparator")
        for code, tap in enumerate(taps):
            keep(f"thr_tap{code}", tap, f"comparator: op at threshold code {code}")
        waves = read_waves(folder / "wave.txt", ["difference", "data"])
        trips = trip_points(waves["difference"], waves["data"], schedule, bench.vdd)
        comparator = comparator_parameters(trips)
        keep("offset", comparator["offset"], "comparator: ramp off, code 16")
        keep("hyst", comparator["hyst"], "comparator: ramp on less ramp off")
        keep("lsb", comparator["lsb"], "comparator: ramps code0 and code31")
        keep("cal_shift", comparator["cal_shift"], "comparator: ramp cal less ramp off")

        _, folder = bench.run("delay", "comparator delay at 10 mV overdrive", ["comparator.inc"],
                              {"t_step": 0.02e-6, "t_stop": DELAY_STEPS[-1]},
                              delay_stimulus(*trips["on"], taps[0]))
        waves = read_waves(folder / "wave.txt", ["data"])
        rising, falling = delays(waves["data"], bench.vdd)
        keep("delay", 0.5 * (rising + falling), "delay: steps 10 mV beyond the trips")

        # the 30 mV step with cal low, and the part of it that passes the cal short
        step_params = {"amplitude": STEP_AMPLITUDE, "t_on": T_ON, "carrier_hz": CARRIER_HZ, "t_stop": T_STOP,
                       "cal_on": 0}
        _, folder = bench.run("step_transistors", "whole receiver, 30 mV carrier step",
                              ["receiver.inc", "burst.inc"], step_params)
        transistor = read_waves(folder / "wave.txt", ["xrx.bb_out", "xrx.det_out", "data"])
        _, folder = bench.run("cal_leak", "whole receiver, 30 mV carrier step with cal high",
                              ["receiver.inc", "burst.inc"], dict(step_params, cal_on=1))
        leak_waves = read_waves(folder / "wave.txt", ["xrx.det_out", "xrx.xdet.gate"])
        leak, leak_step = cal_leak_of(leak_waves["xrx.det_out"], transistor["xrx.det_out"], T_ON)
        leak_gate = gate_amplitude(leak_waves["xrx.xdet.gate"], T_ON)
        leak_law = parameters["hold"] * law(leak_gate, kappa, bench.ut)
        keep("cal_leak", leak, "cal_leak and step_transistors: det_out steps, cal high over cal low")

        # level samplers, divider and floor taps of the adaptive mode
        found, _ = bench.run("levels", "level samplers, divider weight and floor taps", ["levels.inc"])
        levels = level_parameters(found)
        keep("divider_k", levels["divider_k"], "levels: R step over V1 step at the copy")
        keep("ratio_one", levels["ratio_one"], "levels: V1 step at a share")
        keep("ratio_zero", levels["ratio_zero"], "levels: V0 step at a share")
        keep("vfloor", levels["vfloor"], "levels: vfloor - vref while cleared")
        keep("vfloor2", levels["vfloor2"], "levels: vfloor2 - vref while cleared")

        ordered = {name: parameters[name] for name in UNITS}
        card = model_card(ordered)
        (bench.folder / "wurx.model").write_text(card)

        # the same carrier step on transistors and model
        _, folder = bench.run("step_model", "model, 30 mV envelope step", ["envelope.inc"], step_params,
                              [f".include {bench.folder / 'wurx.model'}"],
                              [".control", f"pre_osdi {osdi}", ".endc"], cells=False)
        model = read_waves(folder / "wave.txt", ["bb_out", "data"])
        transistor_step = envelope_step(transistor["xrx.bb_out"], T_ON)
        model_step = envelope_step(model["bb_out"], T_ON)
        error = step_error_pct(model_step, transistor_step)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # ------------------------------------------------------------------ log
    for row in table(ordered, sources, bench.corner):
        print(row)
    print("detector runs")
    print(f"  {'amplitude':>9s}  {'gate':>8s}  {'step':>8s}  {'law':>8s}  {'hold':>7s}  {'tau':>8s}")
    for row in law_rows:
        print(f"  {1e3 * row['amplitude']:7.1f}mV  {1e3 * row['gate']:6.3f}mV  {1e3 * row['step']:6.3f}mV  "
              f"{1e3 * row['step'] / row['hold']:6.3f}mV  {row['hold']:7.4f}  {1e6 * row['tau']:6.3f}us")
    print("comparator ramps, bb_out - vthr at the output edges")
    for name, (up, down) in trips.items():
        print(f"  {name:<7s} up {1e3 * up:8.3f} mV  down {1e3 * down:8.3f} mV")
    print(f"  delay rising {1e6 * rising:.4g} us, falling {1e6 * falling:.4g} us")
    print(f"  DAC range from code 16: {1e3 * comparator['range_down']:.4g} mV down, "
          f"{1e3 * comparator['range_up']:.4g} mV up")
    print(f"baseband AC: -3 dB at {response['f_3db']:.4g} Hz with {response['lag_deg']:.4g} deg of lag")
    print(f"cal high, 30 mV carrier: det_out step {1e6 * leak_step:.4g} uV, gate {1e3 * leak_gate:.4g} mV peak, "
          f"law at that gate {1e6 * leak_law:.4g} uV")
    print("step at the comparator input, 30 mV carrier, "
          f"{1e6 * SETTLE:.3g} us after the edge over {WINDOW_PERIODS} carrier periods")
    print(f"step_transistor_mv = {1e3 * transistor_step:.5g}")
    print(f"step_model_mv = {1e3 * model_step:.5g}")
    print(f"step_error_pct = {error:.4g}")
    print(f"closed_loop_gain = {parameters['gain']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
