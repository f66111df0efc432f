#!/usr/bin/env python3
# ==============================================================================
# model_records.py : long records on the compiled receiver model
# ==============================================================================
"""Bit error rate, amplitude sweep, carrier through the trim search and the
model's step, each from the cards and sigmas of one make invocation."""

import argparse
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from results_table import ResultError, list_table, paragraph, run_label, title

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model as bench  # noqa: E402

# ------------------------------------------------------------------ timing
BIT = 10e-6
EDGE = 20e-9
T_RST = 20e-6
T_START = 30e-6
# clocks from start to done as chain.inc counts them: sync, bias, settle, five bits, release, cc
SEARCH_CLOCKS = 4 + 25 + 200 + 5 * (19 + 2) + 20 + 2
MAX_STEP = 0.25e-6
SAMPLE_TOLERANCE = 1e-9

# ------------------------------------------------------------------ stimulus
NOISE_STEP = 0.25e-6
NOISE_BAND = (10.0, 300e3)
NOISE_LEAD = 2 * BIT
PRBS_STATE = 0x1FF
PRBS_PERIOD = 511
WAKE_FRAME = (0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0)

# ------------------------------------------------------------------ records
# pin-set cases of the chain rows, then the adaptive mode over the rated range
BER_CASES = (("tt", 0.030, 0), ("ss_cold", 0.030, 0), ("ff_hot", 0.030, 0), ("tt", 0.015, 0),
             ("tt", 0.020, 1), ("ss_cold", 0.020, 1), ("ff_hot", 0.020, 1),
             ("tt", 0.030, 1), ("ss_cold", 0.030, 1), ("ff_hot", 0.030, 1),
             ("tt", 0.500, 1), ("ss_cold", 0.500, 1), ("ff_hot", 0.500, 1))
ADAPTIVE_CODE = 0
LARGEST_PEAK = 1.0
SEARCH_AMPLITUDE = 0.030
SEARCH_CORNERS = ("tt", "ss_cold", "ff_hot")
SEARCH_PHASE_CORNER = "tt"
STEP_AMPLITUDES = tuple(round(0.005 + 0.0025 * index, 4) for index in range(23))

# window of cmp about each rising clock edge in the adaptive mode, as model.inc
WINDOW_BEFORE = 0.3e-6
WINDOW_AFTER = 0.2e-6
DRIFT_BITS = 1000
TRANSISTOR_CONFIG = "design/records.toml"
TRANSISTOR_BENCH = "carrierseq"


# ==============================================================================
# Bits and noise
# ==============================================================================
def prbs9(count, state=PRBS_STATE):
    """PRBS-9, x^9 + x^5 + 1, from a nonzero 9-bit state."""
    if not 0 < state < 512:
        raise ResultError(f"PRBS-9 state {state} is not a nonzero 9-bit value")
    if count < 0:
        raise ResultError(f"cannot make {count} bits")
    bits = []
    for _ in range(count):
        new = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | new) & 0x1FF
        bits.append(new)
    return bits


def frames(count, phase=0, frame=WAKE_FRAME):
    """The wake frame repeated, starting at bit phase of the frame."""
    return [frame[(index + phase) % len(frame)] for index in range(count)]


def pwl_rms(samples):
    """rms of the straight lines between samples at equal steps."""
    first, second = samples[:-1], samples[1:]
    return math.sqrt(float(np.mean((first * first + first * second + second * second) / 3.0)))


def band_noise(seed, count, step, sigma, band=NOISE_BAND):
    """Gaussian samples band-limited by FFT and scaled to rms sigma between them."""
    if count < 64:
        raise ResultError(f"{count} noise samples are too few")
    if not (sigma > 0 and step > 0 and 0 <= band[0] < band[1] <= 0.5 / step):
        raise ResultError(f"noise of {sigma} V rms in {band} Hz at steps of {step} s cannot be made")
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    spectrum[(frequency < band[0]) | (frequency > band[1])] = 0.0
    shaped = np.fft.irfft(spectrum, count)
    return shaped * (sigma / pwl_rms(shaped))


# ==============================================================================
# Timing of a run
# ==============================================================================
def pattern_start(t_start=T_START):
    """tp of chain.inc: the first bit boundary after the search, plus two bits."""
    clocks = (t_start + SEARCH_CLOCKS * BIT) / BIT
    return BIT * (math.ceil(clocks - 1e-6) + 2)


def bit_centres(start, count):
    return [start + (index + 0.5) * BIT for index in range(count)]


def keyed_envelope(levels, start, amplitude, before=0):
    """pwl points of the carrier peak keyed bit by bit from start, 20 ns edges."""
    if before not in (0, 1) or any(level not in (0, 1) for level in levels):
        raise ResultError("a keyed level is neither 0 nor 1")
    points = [(0.0, before * amplitude)]
    previous = before
    for index, level in enumerate(levels):
        if level == previous:
            continue
        edge = start + index * BIT
        if edge <= 0.0:
            points = [(0.0, level * amplitude)]
        else:
            points += [(edge, previous * amplitude), (edge + EDGE, level * amplitude)]
        previous = level
    return points


def pwl_lines(name, node, points, per_line=6):
    body = [" ".join(f"{moment:.9g} {value:.9g}" for moment, value in points[index:index + per_line])
            for index in range(0, len(points), per_line)]
    lines = [f"{name} {node} 0 pwl({body[0]}"] + [f"+ {line}" for line in body[1:]]
    lines[-1] += ")"
    return lines


def write_noise(path, start, samples, step):
    """filesource table: zero until one step before start, then the samples."""
    lines = ["0 0", f"{start - step:.9g} 0"] if start > step else []
    lines += [f"{start + index * step:.9g} {value:.6g}" for index, value in enumerate(samples)]
    Path(path).write_text("\n".join(lines) + "\n")


# ==============================================================================
# Decoding
# ==============================================================================
def decode(levels, vdd):
    return [1 if level > 0.5 * vdd else 0 for level in levels]


def count_errors(sent, decoded):
    """(errors, ones read as zeros, zeros read as ones)."""
    if not sent or len(sent) != len(decoded):
        raise ResultError(f"{len(decoded)} bits decoded against {len(sent)} sent")
    ones = sum(1 for bit, read in zip(sent, decoded) if bit == 1 and read != 1)
    zeros = sum(1 for bit, read in zip(sent, decoded) if bit == 0 and read != 0)
    return ones + zeros, ones, zeros


def error_rate(errors, bits):
    """(rate, bound): errors over bits, or for no error the 95 % upper bound 3 / bits."""
    if bits <= 0 or not 0 <= errors <= bits or errors != int(errors):
        raise ResultError(f"{errors} errors in {bits} bits is no count")
    if errors == 0:
        return 3.0 / bits, True
    return errors / bits, False


def read_centres(path, start, count):
    """data and bb_out at the bit centres from start, as the deck wrote them."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}") from error
    if not lines or [name.lower() for name in lines[0]] != ["centre", "data", "bb"]:
        raise ResultError(f"{path}: the header must be centre data bb")
    rows = lines[1:]
    if len(rows) != count:
        raise ResultError(f"{path}: {len(rows)} bit centres, not {count}")
    data, bb = [], []
    for index, (fields, expected) in enumerate(zip(rows, bit_centres(start, count))):
        try:
            centre, level, value = (float(field) for field in fields)
        except ValueError:
            raise ResultError(f"{path}: line {index + 2} is not three numbers") from None
        if not all(map(math.isfinite, (centre, level, value))):
            raise ResultError(f"{path}: line {index + 2} is not finite")
        if abs(centre - expected) > SAMPLE_TOLERANCE:
            raise ResultError(f"{path}: bit {index} sampled at {centre:.9g} s, not at its centre {expected:.9g} s")
        data.append(level)
        bb.append(value)
    return data, bb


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


def stepped_back(log):
    """Times at which d_cosim reported ngspice behind Icarus."""
    return [float(match) for match in re.findall(r"XSPICE time is behind vtime:\s*XSPICE\s+(\S+)", log)]


def boundary_distance(time_s):
    """Time from the nearest bit boundary (a falling clock edge)."""
    phase = time_s % BIT
    return min(phase, BIT - phase)


REVERSAL = re.compile(r"time reversal \(\S+->\S+\) in Icarus Shim VPI")


def in_window(time_s):
    """True within the cmp window about a rising clock edge (the bit centres)."""
    phase = (time_s - 0.5 * BIT) % BIT
    return phase <= WINDOW_AFTER or phase >= BIT - WINDOW_BEFORE


def need(found, names, where):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ResultError(f"{where} printed no " + ", ".join(missing))
    return [found[name] for name in names]


# ==============================================================================
# Corner runs
# ==============================================================================
@dataclasses.dataclass
class Corner:
    name: str
    folder: Path
    vdd: float
    ut: float
    card: dict
    sigmas: dict

    def sigma(self, code):
        if code not in self.sigmas:
            raise ResultError(f"no receive-state noise run at {self.name} for threshold code {code}")
        return self.sigmas[code]


def read_card(path):
    parameters = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultError(f"cannot read the card {path}: {error}") from error
    for line in text.splitlines():
        match = re.match(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                parameters[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ResultError(f"{path}: {line.strip()!r} is not a number") from None
    if ".model receiver wurx" not in text or "gain" not in parameters:
        raise ResultError(f"{path} is no card of model receiver")
    return parameters


def read_sigmas(folder, corner):
    """{threshold code: (sigma in V, run folder)} of the rxsigma runs at a corner."""
    sigmas = {}
    for run in sorted(Path(folder).glob(f"spec/rxsigma/{corner}_*")):
        try:
            code, = need(figures((run / "run.log").read_text()), ["thr_code"], f"{run}/run.log")
            sigma, = need(figures((run / "post.log").read_text()), ["noise_sigma_mv"], f"{run}/post.log")
        except OSError as error:
            raise ResultError(f"cannot read the noise run {run}: {error}") from error
        if not sigma > 0:
            raise ResultError(f"{run}: noise sigma {sigma} mV is not positive")
        sigmas[int(round(code))] = (1e-3 * sigma, run)
    return sigmas


def read_corner(runs, name):
    folder = Path(runs) / "model" / "spec" / "model" / name
    for part in ("wurx.model", "wurx.osdi", "header.spice"):
        if not (folder / part).is_file():
            raise ResultError(f"the model bench left no {part} at {name} (looked in {folder})")
    header = (folder / "header.spice").read_text()
    supply = re.search(r"^\.param vdd\s*=\s*(\S+)", header, re.M)
    celsius = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not supply or not celsius:
        raise ResultError(f"{folder}/header.spice sets no vdd or no temperature")
    return Corner(name, folder, float(supply.group(1)), bench.thermal_voltage(float(celsius.group(1))),
                  read_card(folder / "wurx.model"), read_sigmas(Path(runs) / "rxsigma", name))


def read_corners(runs, names):
    return {name: read_corner(runs, name) for name in names}


def card_trip(card, code, hyst):
    """Trips of the comparator against bb_out's baseline, trimmed to the cal state."""
    tap = card[f"thr_tap{code}"]
    half = 0.5 * card["hyst"] * hyst
    return tap + half, tap - half


# ==============================================================================
# Model runs
# ==============================================================================
@dataclasses.dataclass
class Trial:
    name: str
    corner: str
    amplitude: float
    code: int
    hyst: int
    stream: list
    stream_start: float
    decode_count: int
    before: int = 0
    seed: int | None = None
    note: str = ""
    result: dict = dataclasses.field(default_factory=dict)
    failure: str = ""
    adapt: int = 0

    @property
    def setting(self):
        return "adaptive" if self.adapt else f"code {self.code}"

    @property
    def tp(self):
        return pattern_start()

    @property
    def sent(self):
        offset = int(round((self.tp - self.stream_start) / BIT))
        bits = self.stream[offset:offset + self.decode_count]
        if offset < 0 or len(bits) != self.decode_count:
            raise ResultError(f"{self.name}: the stream does not cover the decoded bits")
        return bits

    @property
    def t_stop(self):
        return self.tp + self.decode_count * BIT + BIT


def deck_text(root, corner, trial, noisy, logic):
    root = Path(root).resolve()
    folder = corner.folder.resolve()
    lines = [f"* {trial.name} : model with trim_sar, {trial.note or 'record'}",
             ".control", f"pre_osdi {folder / 'wurx.osdi'}", ".endc",
             f".include {folder / 'header.spice'}",
             f".include {folder / 'wurx.model'}",
             f".param t_rst = {T_RST:.9g}", f".param t_start = {T_START:.9g}",
             f".param thr_code = {trial.code}", f".param hyst = {trial.hyst}",
             f".param adapt = {trial.adapt}",
             f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{Path(logic).resolve()}"] delay=1n',
             f".include {root / 'benches' / 'records' / 'model.inc'}"]
    lines += pwl_lines("Venv", "env", keyed_envelope(trial.stream, trial.stream_start, trial.amplitude,
                                                      trial.before))
    if noisy:
        lines += ["anoise %v([noise]) noise_table",
                  '.model noise_table filesource (file="noise.txt" amploffset=[0] amplscale=[1] '
                  "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    else:
        lines.append("Vnoise noise 0 0")
    tp, stop = trial.tp, trial.t_stop
    first, last = tp + 0.5 * BIT, tp + (trial.decode_count - 0.5) * BIT
    # interp puts the saved vectors on the 1 us grid, which interpolate() needs strictly rising
    lines += [".options interp", f".tran 1u {stop:.9g} 0 {MAX_STEP:.9g}",
              ".control",
              "set num_threads=1",
              "save v(vdd) v(data) v(bb_out) v(noise) v(done) v(cal) v(settle_cf) v(trim4) v(trim3) v(trim2) v(trim1)"
              " v(trim0)",
              "run",
              "let half = v(vdd)[0]/2",
              "meas tran t_done when v(done)=$&half rise=1",
              "meas tran t_rel when v(settle_cf)=$&half fall=1",
              "meas tran t_cal when v(cal)=$&half fall=1",
              "let t_code = t_done + 10u",
              "let t_released = t_rel + 10u",
              "meas tran bb_released find v(bb_out) at=$&t_released",
              f"meas tran bb_start find v(bb_out) at={T_START - 1e-6:.9g}"]
    lines += [f"meas tran trim{bit} find v(trim{bit}) at=$&t_code" for bit in range(5)]
    lines += ["let trim_code = 16*(trim4 gt half) + 8*(trim3 gt half) + 4*(trim2 gt half) + 2*(trim1 gt half)"
              " + (trim0 gt half)",
              'echo "trim_code = $&trim_code"']
    if noisy:
        lines.append(f"meas tran noise_rms rms v(noise) from={tp - NOISE_LEAD:.9g} to={stop - BIT:.9g}")
    lines += ["set run = $curplot", "setplot new",
              f"compose centre start={first:.9g} stop={last:.9g} step={BIT:.9g}",
              "setscale centre",
              "let data = interpolate({$run}.v(data))",
              "let bb = interpolate({$run}.v(bb_out))",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata centres.txt data bb",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_trial(root, runs, corner, trial, logic=None):
    logic = Path(logic or Path(root) / "build" / "rtl" / "trim_sar.vvp")
    if not logic.is_file():
        raise ResultError(f"{logic} is missing (make rtl)")
    folder = Path(runs) / trial.name
    folder.mkdir(parents=True, exist_ok=True)
    noisy = trial.seed is not None
    if noisy:
        sigma, _ = corner.sigma(trial.code)
        start = trial.tp - NOISE_LEAD
        count = int(math.ceil((trial.t_stop - start) / NOISE_STEP)) + 1
        write_noise(folder / "noise.txt", start, band_noise(trial.seed, count, NOISE_STEP, sigma), NOISE_STEP)
    (folder / "deck.sp").write_text(deck_text(root, corner, trial, noisy, logic))
    (folder / "sent.txt").write_text("".join(map(str, trial.sent)) + "\n")
    began = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ResultError(f"{trial.name}: {error}") from error
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise ResultError(f"{trial.name}: ngspice ended with code {result.returncode} (see {folder}/deck.log)")
    # The shim reports every call that ngspice makes behind Icarus as an
    # error. Those calls are counted below with stepped_back, so they are no
    # failure of the run here.
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.I) and not REVERSAL.search(line)]
    if errors:
        raise ResultError(f"{trial.name}: {errors[0]} (see {folder}/deck.log)")

    found = figures(result.stdout)
    t_done, t_rel, t_cal, code, released, begun = need(
        found, ["t_done", "t_rel", "t_cal", "trim_code", "bb_released", "bb_start"], f"{trial.name}/deck.log")
    if not t_done < trial.tp:
        raise ResultError(f"{trial.name}: done rose at {t_done:.6g} s, after the first bit at {trial.tp:.6g} s")
    behind = stepped_back(log)
    early = [when for when in behind if when <= t_done]
    if early:
        raise ResultError(f"{trial.name}: ngspice stepped back behind Icarus at {early[0]:.6g} s, before done")
    late = [when for when in behind if when > t_done]
    data, bb = read_centres(folder / "centres.txt", trial.tp, trial.decode_count)
    decoded = decode(data, corner.vdd)
    trial.result = {"t_done": t_done, "t_rel": t_rel, "t_cal": t_cal, "trim_code": int(round(code)),
                    "decoded": decoded,
                    "bb": [value - corner.card["vref"] for value in bb], "seconds": time.monotonic() - began,
                    "bb_released": released - corner.card["vref"], "bb_start": begun - corner.card["vref"],
                    "behind": len(late), "behind_in_window": sum(1 for when in late if in_window(when)),
                    "behind_from_boundary": max((boundary_distance(when) for when in late), default=0.0)}
    if noisy:
        trial.result["noise_rms"], = need(found, ["noise_rms"], f"{trial.name}/deck.log")
    trial.result["errors"] = count_errors(trial.sent, decoded)
    return trial


def run_all(root, runs, corners, trials, jobs):
    """Every trial, at most jobs at a time; a failed trial keeps its reason."""
    def one(trial):
        try:
            return run_trial(root, runs, corners[trial.corner], trial)
        except ResultError as error:
            trial.failure = str(error)
            return trial

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, trials))


# ==============================================================================
# Records
# ==============================================================================
def code_for(amplitude):
    """Threshold code and hysteresis of the chain rows: code 3 with it above 20 mV, else code 1."""
    return (3, 1) if amplitude > 0.02 else (1, 0)


def trial_name(corner, amplitude, code, adapt):
    return f"{corner}_{round(amplitude * 1e4):03d}_" + ("adaptive" if adapt else f"code{code}")


def ber_trials(bits, seed):
    trials = []
    for index, (corner, amplitude, adapt) in enumerate(BER_CASES):
        code, hyst = (ADAPTIVE_CODE, 0) if adapt else code_for(amplitude)
        trials.append(Trial(trial_name(corner, amplitude, code, adapt), corner, amplitude, code, hyst,
                            prbs9(bits), pattern_start(), bits, seed=seed + index, note="PRBS-9 with noise",
                            adapt=adapt))
    return trials


def sweep_codes(amplitude):
    """Code 1 without hysteresis everywhere; code 3 with it from 20 mV, where its 44 mV can be crossed."""
    return [(1, 0)] + ([(3, 1)] if amplitude >= 0.02 else [])


def sweep_trials(amplitudes, corners, bits, seed, adaptive=()):
    """Pin-set runs at the amplitudes, then adaptive runs at their own, corner by corner."""
    trials = []
    for corner in corners:
        cases = [(amplitude, code, hyst, 0) for amplitude in amplitudes for code, hyst in sweep_codes(amplitude)]
        cases += [(amplitude, ADAPTIVE_CODE, 0, 1) for amplitude in adaptive]
        for amplitude, code, hyst, adapt in cases:
            trials.append(Trial(trial_name(corner, amplitude, code, adapt), corner, amplitude, code, hyst,
                                prbs9(bits), pattern_start(), bits, seed=seed + len(trials),
                                note="PRBS-9 with noise", adapt=adapt))
    return trials


def search_trials(frame_count):
    count = frame_count * len(WAKE_FRAME)
    tp = pattern_start()
    lead = int(round(tp / BIT))
    trials = []
    for corner in SEARCH_CORNERS:
        trials.append(Trial(f"{corner}_quiet", corner, SEARCH_AMPLITUDE, 3, 1, frames(count), tp, count,
                            note="no carrier before the frames"))
        trials.append(Trial(f"{corner}_steady", corner, SEARCH_AMPLITUDE, 3, 1, frames(count), tp, count,
                            before=1, note="carrier on until tp"))
    for phase in range(len(WAKE_FRAME)):
        trials.append(Trial(f"{SEARCH_PHASE_CORNER}_keyed{phase:02d}", SEARCH_PHASE_CORNER, SEARCH_AMPLITUDE, 3, 1,
                            frames(lead + count, phase), 0.0, count, before=frames(1, phase)[0],
                            note=f"frames from time zero at phase {phase}"))
    return trials


# ==============================================================================
# Figures of a trial
# ==============================================================================
def levels_of(trial, bits, level):
    values = [value for bit, value in zip(trial.sent[:bits], trial.result["bb"][:bits]) if bit == level]
    return sum(values) / len(values) if values else math.nan


def drift(trial):
    """Mean bb_out of the zeros in the first and the last DRIFT_BITS, against vref."""
    count = min(DRIFT_BITS, trial.decode_count // 2)
    sent, bb = trial.sent, trial.result["bb"]
    first = [value for bit, value in zip(sent[:count], bb[:count]) if bit == 0]
    last = [value for bit, value in zip(sent[-count:], bb[-count:]) if bit == 0]
    return sum(first) / len(first), sum(last) / len(last)


def frame_errors(trial):
    """Errors in each frame of twelve bits after tp."""
    sent, decoded, size = trial.sent, trial.result["decoded"], len(WAKE_FRAME)
    return [sum(1 for bit, read in zip(sent[start:start + size], decoded[start:start + size]) if bit != read)
            for start in range(0, len(sent), size)]


def last_error_ms(trial):
    """Time of the last wrong bit after done, or None."""
    wrong = [index for index, (bit, read) in enumerate(zip(trial.sent, trial.result["decoded"])) if bit != read]
    if not wrong:
        return None
    return 1e3 * (trial.tp + (wrong[-1] + 0.5) * BIT - trial.result["t_done"])


def stored_at_release(trial):
    """True where the carrier reached det_out when Cf was released: on, with cal already low."""
    return bool(carrier_at(trial, trial.result["t_rel"])) and trial.result["t_cal"] < trial.result["t_rel"]


def release_order(trials):
    """Clocks from cal falling to the Cf release in the runs, or None if the runs differ."""
    clocks = {round((trial.result["t_rel"] - trial.result["t_cal"]) / BIT) for trial in trials if not trial.failure}
    return clocks.pop() if len(clocks) == 1 else None


def carrier_at(trial, time_s):
    index = int(math.floor((time_s - trial.stream_start) / BIT))
    if index < 0:
        return trial.before
    return trial.stream[index] if index < len(trial.stream) else trial.stream[-1]


def step_of(corner, amplitude):
    """Step at the comparator input from the card: gain, hold and the follower's law."""
    card = corner.card
    return card["gain"] * card["hold"] * bench.law(card["coupling"] * amplitude, card["kappa"], corner.ut)


def deaf_estimate(corner, code, hyst, duty):
    """Seconds from the release until a one crosses the upper trip, carrier stored, from the card."""
    upper, _ = card_trip(corner.card, code, hyst)
    share = upper / (step_of(corner, SEARCH_AMPLITUDE) * (1.0 - duty))
    if share >= 1.0:
        return math.inf
    return -math.log(1.0 - share) / (2.0 * math.pi * corner.card["f_hp"])


# ==============================================================================
# Document parts
# ==============================================================================
def mv(volts, digits=4):
    return f"{1e3 * volts:.{digits}g}"


def rate_text(trial):
    errors = trial.result["errors"][0]
    rate, bound = error_rate(errors, trial.decode_count)
    return f"< {rate:.2g} (95 %)" if bound else f"{rate:.3g}"


def header_words(command, label, what, runs_words):
    commit, date = label
    return paragraph(
        f"The figures below come from ``{command}`` on commit {commit}, {date}. {what} {runs_words} This file is "
        "generated by scripts/model_records.py from the cards, the noise runs and the model runs of that "
        "invocation and is not edited by hand.")


def corner_words(corners, codes):
    rows = []
    for name, corner in corners.items():
        sigmas = ", ".join(f"code {code}: {mv(corner.sigma(code)[0])}" for code in codes if code in corner.sigmas)
        rows.append([name, f"{corner.card['gain']:.4g}", f"{corner.card['f_hp']:.3g}",
                     mv(corner.card["thr_tap1"]), mv(corner.card["thr_tap3"]), mv(corner.card["hyst"]), sigmas])
    measured = ",".join(str(code) for code in sorted({code for corner in corners.values() for code in corner.sigmas}))
    return list_table(
        "The cards and sigmas of the invocation are given below. The Makefile's record-corners runs the "
        "model bench (``signoff sim signoff/wurx.toml model``, core extracted, bias, detector, baseband and "
        f"levels schematic) and ``signoff sim design/records.toml rxsigma --at code={measured}`` once at each "
        "corner for the whole make command. rxsigma runs the receive-state .noise of benches/rxnoise.py, whose "
        "figure is the sigma of the chain's margins, from 10 Hz to 300 kHz at the comparator input. Code 0 is "
        "the setting of the thr pins in the adaptive mode.",
        ["Corner", "Gain (V/V)", "f_hp (Hz)", "Tap 1 (mV)", "Tap 3 (mV)", "Hysteresis (mV)", "Sigma (mV rms)"],
        rows, [10, 10, 10, 10, 10, 14, 36])


def noise_words():
    return (f"The noise is white Gaussian samples every {1e6 * NOISE_STEP:g} us from numpy's default_rng(seed), "
            f"cut by FFT to {NOISE_BAND[0]:g} Hz to {1e-3 * NOISE_BAND[1]:g} kHz and scaled so that the straight lines "
            "between the samples have the corner's sigma as rms. An XSPICE filesource drives the model's noise "
            "pin, which adds it to bb_out ahead of the level samplers and the comparator, from two bits before "
            "the first bit to the end, and the rms of that pin over the same time, measured in the run, is given "
            "as injected. The search runs without noise.")


def mode_words():
    return ("In the pin-set runs the threshold code and the hysteresis are those of the chain rows: code 3 with "
            "hysteresis above 20 mV peak, code 1 without it below. In the adaptive runs adapt is high, the thr "
            "pins are low (code 0) and the hysteresis is off, and trim_sar drives the level sampler of the model "
            "from done on. The logic reads cmp only within 0.3 us before to 0.2 us after each rising clock edge "
            "(benches/records/model.inc), and the runs count the times at which ngspice stepped back behind "
            "Icarus after done, and how many of them fell within those windows.")


def window_words(trials):
    adaptive = [trial for trial in trials if trial.adapt and not trial.failure]
    if not adaptive:
        return []
    behind = sum(trial.result["behind"] for trial in adaptive)
    inside = sum(trial.result["behind_in_window"] for trial in adaptive)
    farthest = max(trial.result["behind_from_boundary"] for trial in adaptive)
    words = (f"In the adaptive runs ngspice stepped back behind Icarus {behind} times after done, each within "
             f"{1e6 * farthest:.2g} us of a bit boundary, where the falling clock edge moves the track and share "
             "switches and the shim reports a time reversal. ")
    if inside:
        words += (f"{inside} of them fell within a cmp window, where a decision of the level sampler may have "
                  "missed an edge of data.")
    else:
        words += ("None fell within a cmp window, so every decision of the level sampler saw data as ngspice "
                  "accepted it.")
    return paragraph(words)


def failed_lines(trials):
    return [[trial.name, trial.failure] for trial in trials if trial.failure]


def failure_part(trials):
    lines = failed_lines(trials)
    if not lines:
        return []
    return list_table("These runs gave no figure, and their rows below read failed.", ["Run", "Reason"],
                      lines, [20, 80])


def behind_text(trial):
    behind, inside = trial.result.get("behind", 0), trial.result.get("behind_in_window", 0)
    return f"{behind} ({inside})" if trial.adapt else str(behind)


def ber_row(trial, corner):
    if trial.failure:
        return [trial.corner, mv(trial.amplitude, 3), trial.setting, "on" if trial.hyst else "off",
                str(trial.decode_count), "failed", "", "", "", str(trial.seed), "", "", ""]
    errors, ones, zeros = trial.result["errors"]
    first, last = drift(trial)
    return [trial.corner, mv(trial.amplitude, 3), trial.setting, "on" if trial.hyst else "off",
            str(trial.decode_count), f"{errors} ({ones}, {zeros})", rate_text(trial),
            f"{mv(corner.sigma(trial.code)[0])} / {mv(trial.result['noise_rms'])}",
            f"{mv(first, 3)} / {mv(last, 3)}", str(trial.seed), str(trial.result["trim_code"]),
            behind_text(trial), f"{trial.result['seconds'] / 60:.1f}"]


BER_COLUMNS = ["Corner", "Peak (mV)", "Threshold", "Hysteresis", "Bits", "Errors (ones, zeros)", "BER",
               "Sigma asked / injected (mV)", "Zeros, first / last 1000 bits (mV)", "Seed", "Trim code",
               "Steps behind Icarus after done (in windows)", "Run (min)"]
BER_WIDTHS = [8, 7, 8, 8, 7, 10, 11, 12, 14, 6, 6, 10, 6]


def late_errors(trial):
    """Bit errors in the second half of the record."""
    half = trial.decode_count // 2
    return sum(1 for bit, read in zip(trial.sent[half:], trial.result["decoded"][half:]) if bit != read)


def drift_words(trials, corners):
    done = [trial for trial in trials if not trial.failure]
    if not done:
        return []
    # runs at one amplitude share bb_out, so the one with more errors stands for them
    moved = max(done, key=lambda trial: (round(abs(drift(trial)[1] - drift(trial)[0]), 5),
                                         trial.result["errors"][0]))
    first, last = drift(moved)
    words = ("bb_out is noiseless in the model, so its level at the zeros shows the baseline. The PRBS keeps the "
             "carrier on half of the time and is sent without a pause, and the high-pass of the pseudo-resistor "
             "(f_hp of the card, a small-signal figure) moves the baseline down toward minus half the step where "
             f"f_hp is high. The largest move is at {moved.corner}, {mv(moved.amplitude, 3)} mV, from "
             f"{mv(first, 3)} mV to {mv(last, 3)} mV against vref over the record, with f_hp = "
             f"{corners[moved.corner].card['f_hp']:.3g} Hz.")
    errors = moved.result["errors"][0]
    if errors == 1:
        where = "second" if late_errors(moved) else "first"
        words += f" That run's one bit error falls in the {where} half of the record."
    elif errors:
        words += f" Of that run's {errors} bit errors, {late_errors(moved)} fall in the second half of the record."
    words += " The wake pattern of the specification is a single frame after idle."
    return paragraph(words)


# ==============================================================================
# BER and sweep documents
# ==============================================================================
def render_ber(trials, corners, command, label, seconds, jobs):
    doc = title("Bit error rate of the model", "=", over=True)
    doc += paragraph(
        "The compiled model of model/wurx.va, with the parameters of its corner, runs the trim search with "
        "trim_sar in Icarus from reset, as in the chain testbench, and then takes a PRBS-9 (x^9 + x^5 + 1, "
        f"state {PRBS_STATE:#x}) at 100 kb/s from tp, the first bit of the chain's pattern. The data output is "
        "read at every bit centre and compared with vdd/2, as the chain's decoder does. " + mode_words() + " "
        + noise_words() + " For zero errors the BER column gives the 95 % upper bound 3/N.")
    doc += header_words(command, label, f"It ran {len(trials)} model runs, at most {jobs} at a time, in "
                        f"{seconds / 60:.1f} minutes of wall time.",
                        "Every figure comes from the model, with cards from the transistor block runs of the "
                        "same invocation.")
    doc += title("1 Bit errors", "=")
    doc += list_table("The table gives each run. The sigma asked is the corner's receive-state .noise sigma "
                      "at the run's threshold code, and the injected rms is measured at the noise pin.",
                      BER_COLUMNS, [ber_row(trial, corners[trial.corner]) for trial in trials], BER_WIDTHS)
    doc += failure_part(trials)
    doc += window_words(trials)
    doc += drift_words(trials, corners)
    doc += title("2 Cards and noise", "=")
    doc += corner_words(corners, sorted({trial.code for trial in trials}))
    if any(trial.adapt for trial in trials):
        doc += level_words(corners)
    return "\n".join(doc).rstrip() + "\n"


def render_sweep(trials, corners, command, label, seconds, jobs):
    doc = title("Bit errors against carrier amplitude, model", "=", over=True)
    pin_set = sorted({mv(trial.amplitude, 3) for trial in trials if not trial.adapt}, key=float)
    adaptive = sorted({mv(trial.amplitude, 3) for trial in trials if trial.adapt}, key=float)
    words = "The model runs of the bit error record are repeated at each peak amplitude."
    if pin_set:
        words += (f" In the pin-set mode ({pin_set[0]} to {pin_set[-1]} mV) code 1 (13.5 mV at tt) without "
                  "hysteresis runs at every amplitude, and code 3 (44 mV) with hysteresis from 20 mV up, where "
                  "its trip can be crossed.")
    if adaptive:
        words += (f" The adaptive mode runs at {', '.join(adaptive)} mV with one setting of the pins (adapt high, "
                  "thr pins low, hysteresis off).")
    doc += paragraph(words + " " + mode_words() + " " + noise_words())
    doc += header_words(command, label, f"It ran {len(trials)} model runs, at most {jobs} at a time, in "
                        f"{seconds / 60:.1f} minutes of wall time.",
                        "Every figure comes from the model, with cards from the transistor block runs of the "
                        "same invocation.")
    for number_index, corner in enumerate(dict.fromkeys(trial.corner for trial in trials), 1):
        at_corner = [trial for trial in trials if trial.corner == corner]
        doc += title(f"{number_index} {corner}", "=")
        doc += list_table(f"The table gives each run at {corner}.", BER_COLUMNS,
                          [ber_row(trial, corners[corner]) for trial in at_corner], BER_WIDTHS)
        doc += paragraph(clean_words(at_corner))
    doc += failure_part(trials)
    doc += window_words(trials)
    doc += drift_words(trials, corners)
    doc += title(f"{len(dict.fromkeys(trial.corner for trial in trials)) + 1} Cards and noise", "=")
    doc += corner_words(corners, sorted({trial.code for trial in trials}))
    if any(trial.adapt for trial in trials):
        doc += level_words(corners)
    return "\n".join(doc).rstrip() + "\n"


def clean_words(trials):
    """The amplitudes without a bit error, setting by setting."""
    words = []
    for setting in dict.fromkeys(trial.setting for trial in sorted(trials, key=lambda trial: trial.adapt)):
        runs = sorted((trial for trial in trials if trial.setting == setting), key=lambda trial: trial.amplitude)
        clean = [mv(trial.amplitude, 3) for trial in runs if not trial.failure and trial.result["errors"][0] == 0]
        name = setting[0].upper() + setting[1:]
        if len(clean) == len(runs):
            words.append(f"{name} read every bit at every amplitude ({', '.join(clean)} mV).")
        elif clean:
            words.append(f"{name} read every bit at {', '.join(clean)} mV.")
        else:
            words.append(f"{name} lost bits at every amplitude.")
    return " ".join(words)


def level_words(corners):
    rows = []
    for name, corner in corners.items():
        card = corner.card
        if "divider_k" not in card:
            rows.append([name, "not in the card", "", "", "", ""])
            continue
        rows.append([name, f"{card['divider_k']:.4f}", f"{card['ratio_one']:.3g}", f"{card['ratio_zero']:.3g}",
                     mv(card["vfloor"]), mv(card["vfloor2"])])
    return list_table(
        "The level parameters of the cards are given below, from the levels run of the model bench (the levels "
        "leaf with its controls driven directly, one share into each level and one copy).",
        ["Corner", "Divider k", "C1 / C_sample", "C0 / C_sample", "vfloor - vref (mV)", "vfloor2 - vref (mV)"],
        rows, [12, 14, 16, 16, 20, 20])


# ==============================================================================
# Search document
# ==============================================================================
@dataclasses.dataclass
class TransistorRun:
    folder: Path
    found: dict
    decoded: str
    failure: str = ""


def signoff_verdict(log_text):
    """What signoff sim said of the tt run: None for figures, else its message."""
    for line in log_text.splitlines():
        if line.startswith(f"{TRANSISTOR_BENCH} tt"):
            said = line.split(":", 1)[1].strip() if ":" in line else line
            return None if re.match(r"^\w+=", said) else said
    return "signoff sim printed no line for the run"


def read_transistors(folder, log):
    runs = sorted(Path(folder).glob(f"spec/{TRANSISTOR_BENCH}/tt*/run.log"))
    if not runs:
        return TransistorRun(Path(folder), {}, "", f"no run log of {TRANSISTOR_BENCH} in {folder}")
    text = runs[-1].read_text(errors="replace")
    found = figures(text)
    match = re.search(r"^decoded bits (\d+), sent (\d+)$", text, re.M)
    names = ["bit_errors", "bb_carrier_on_mv", "bb_carrier_off_mv", "bb_start_mv", "trim_code", "search_ms"]
    missing = [name for name in names if name not in found]
    if missing or not match:
        return TransistorRun(runs[-1].parent, found, "", "the run printed no " + ", ".join(missing or ["decoded bits"]))

    # A run that signoff sim voided (an ngspice error, a time-out) is no
    # result, whatever figures its log holds.
    try:
        verdict = signoff_verdict(Path(log).read_text(errors="replace"))
    except OSError as error:
        verdict = f"cannot read {log}: {error}"
    if verdict:
        return TransistorRun(runs[-1].parent, found, match.group(1), f"signoff sim: {verdict}")
    return TransistorRun(runs[-1].parent, found, match.group(1))


def search_row(trial, quiet):
    if trial.failure:
        return [trial.name, trial.note, "failed", "", "", "", "", "", ""]
    errors = trial.result["errors"][0]
    wrong_frames = sum(1 for count in frame_errors(trial) if count)
    last = last_error_ms(trial)
    first = "".join(map(str, trial.result["decoded"][:len(WAKE_FRAME)]))
    release = "yes" if stored_at_release(trial) else "no"
    zero = levels_of(trial, len(WAKE_FRAME), 0)
    code = str(trial.result["trim_code"])
    if quiet is not None and not quiet.failure:
        code += " (same)" if trial.result["trim_code"] == quiet.result["trim_code"] else \
            f" (quiet: {quiet.result['trim_code']})"
    return [trial.name, release, code, first, f"{errors} of {trial.decode_count}",
            f"{wrong_frames} of {len(frame_errors(trial))}", "none" if last is None else f"{last:.4g}",
            mv(zero, 4), mv(levels_of(trial, len(WAKE_FRAME), 1), 4)]


SEARCH_COLUMNS = ["Run", "Carrier on det_out at the Cf release", "Trim code", "First frame read", "Bit errors",
                  "Frames with errors", "Last error after done (ms)", "Zeros of the first frame (mV)",
                  "Ones of the first frame (mV)"]
SEARCH_WIDTHS = [12, 9, 10, 14, 10, 10, 10, 12, 12]


def agreement_lines(model_trial, transistors):
    found = transistors.found
    model_first = "".join(map(str, model_trial.result["decoded"][:len(WAKE_FRAME)]))
    return [
        ["Wake frame read (sent 001011001100)", transistors.decoded, model_first],
        ["Bit errors in the frame", f"{found['bit_errors']:.0f}", str(first_frame_errors(model_trial))],
        ["bb_out - vref 1 us before start, carrier on, cal high (mV)", f"{found['bb_start_mv']:.4g}",
         mv(model_trial.result["bb_start"], 4)],
        ["bb_out - vref 10 us after the Cf release, carrier on (mV)", f"{found['bb_carrier_on_mv']:.4g}",
         mv(model_trial.result["bb_released"], 4)],
        ["bb_out - vref at tp + 15 us, carrier off (mV)", f"{found['bb_carrier_off_mv']:.4g}",
         mv(model_trial.result["bb"][1], 4)],
        ["Trim code", f"{found['trim_code']:.0f}", str(model_trial.result["trim_code"])],
        ["Search, start to done (ms)", f"{found['search_ms']:.4g}",
         f"{1e3 * (model_trial.result['t_done'] - T_START):.4g}"],
    ]


def first_frame_errors(trial):
    return frame_errors(trial)[0]


def agreement_words(model_trial, transistors, corner):
    found = transistors.found
    model_errors = first_frame_errors(model_trial)
    same = model_errors == int(round(found["bit_errors"]))
    step = step_of(corner, SEARCH_AMPLITUDE)
    apart = abs(1e-3 * found["bb_carrier_off_mv"] - model_trial.result["bb"][1])
    return paragraph(
        ("Transistors and model read the frame with the same number of bit errors" if same else
         "Transistors and model read the frame with different numbers of bit errors")
        + f" ({found['bit_errors']:.0f} and {model_errors}). With the carrier off after the release, bb_out sits "
        f"at {found['bb_carrier_off_mv']:.4g} mV against vref in the transistors and at "
        f"{mv(model_trial.result['bb'][1], 4)} mV in the model, which differ by {100 * apart / step:.2g} % of the "
        f"model's step ({mv(step, 4)} mV at 30 mV).")


def deaf_text(trial):
    last = last_error_ms(trial)
    length = 1e3 * (trial.tp + trial.decode_count * BIT - trial.result["t_done"])
    if last is None:
        return f"{trial.corner} read every frame"
    if frame_errors(trial)[-1]:
        return f"{trial.corner} lost every frame up to the end of the record, {length:.4g} ms after done"
    return f"{trial.corner} lost frames until {last:.3g} ms after done"


def duration(seconds):
    if math.isinf(seconds):
        return "never"
    return f"{seconds:.3g} s" if seconds >= 1.0 else f"{1e3 * seconds:.3g} ms"


def deaf_words(trials, corners):
    words = []
    for name, corner in corners.items():
        estimate = deaf_estimate(corner, 3, 1, sum(WAKE_FRAME) / len(WAKE_FRAME))
        words.append(f"{name} {duration(estimate)}")
    steady = [trial for trial in trials if trial.name.endswith("_steady") and not trial.failure]
    seen = ""
    if steady:
        seen = " In the steady runs " + ", ".join(deaf_text(trial) for trial in steady) + "."
    return paragraph(
        "Where the carrier is stored, a one reads as a one again once the reference has moved up by the upper "
        "trip of code 3. With the card's gain, law and f_hp, and the frame's share of ones (5 of 12) as the "
        "level that the reference moves to, that takes about " + ", ".join(words) + " after the release. This is "
        "an estimate from the card with the small-signal f_hp, and the pseudo-resistor, which carries about "
        "the step here, is not linear." + seen)


def outcome_words(trials, transistors, corners):
    stored = [trial for trial in trials if not trial.failure and stored_at_release(trial)]
    clear = [trial for trial in trials if not trial.failure and not stored_at_release(trial)]
    deaf = [trial for trial in stored if trial.result["errors"][0]]
    lost = [trial for trial in clear if trial.result["errors"][0]]
    quiet = {trial.corner: trial.result["trim_code"] for trial in trials
             if not trial.failure and trial.name.endswith("_quiet")}
    moved = [trial.name for trial in trials
             if not trial.failure and quiet.get(trial.corner, trial.result["trim_code"]) != trial.result["trim_code"]]
    doc = paragraph(
        f"Of the model runs, {len(stored)} had the carrier on det_out at the Cf release and {len(deaf)} of them lost "
        f"bits after done; {len(clear)} had it off and {len(lost)} of them lost bits. The trim code "
        + ("was that of the quiet run at the same corner in every run, so the carrier through the search leaves "
           "the search alone (cal passes cal_leak of its step)." if not moved else
           f"moved from that of the quiet run in {', '.join(moved)}.")
        + (" The transistor run at tt lost the frame in the same way." if not transistors.failure
           and transistors.found.get("bit_errors", 0) > 0 and deaf else ""))
    if not deaf:
        return doc
    doc += paragraph(
        "A carrier present when Cf is released therefore leaves the receiver deaf to the wake pattern for as "
        "long as the high-pass takes to recover, as estimated in section 1. The host cannot see this from "
        "done. The RTL and the circuits are left as they are here.")
    typical = corners[SEARCH_PHASE_CORNER]
    leak = typical.card["cal_leak"] * step_of(typical, SEARCH_AMPLITUDE)
    doc += paragraph(
        "Releasing Cf while cal is still high would store det_out with the carrier shorted, which leaves "
        f"cal_leak of the step whatever the carrier does ({mv(leak, 2)} mV at bb_out at {typical.name}). In "
        "trim_sar that is the two edges after the search swapped: settle_cf falls where cal falls now, cal "
        "falls RELEASE_CLOCKS later, and settle_cc and done follow as now, so the sequence keeps its length "
        "and the search is unchanged. The cost is that cal's edge then reaches a baseband at full gain instead of the follower: "
        "the charge that the cal switch on rf_in (W = 20 um) injects as it opens couples through C_ac into "
        "the follower gate, and the part of it that reaches det_out appears at bb_out multiplied by the gain "
        "and decays only with f_hp. The row cal_step (bb_out 10 us after done against before start, 0.5 mV) "
        "would hold that kick. Neither the change nor its cost was simulated for this record.")
    return doc


def order_words(trials):
    clocks = release_order(trials)
    if clocks is None:
        return "The runs do not agree on the order of cal and the Cf release, which is a fault of the runs."
    if clocks > 0:
        return (f"In the logic simulated here cal falls {clocks} clocks before Cf is released, so a carrier present "
                "in those clocks is stored.")
    if clocks < 0:
        return (f"In the logic simulated here Cf is released {-clocks} clocks before cal falls, so det_out is "
                "stored with the carrier shorted.")
    return "In the logic simulated here cal falls on the clock that releases Cf."


def render_search(trials, corners, transistors, command, label, seconds, jobs, root):
    by_name = {trial.name: trial for trial in trials}
    doc = title("Carrier through the trim search, model and transistors", "=", over=True)
    doc += paragraph(
        "While settle_cf is high, Cf is shorted, the baseband follows vref and Cin holds det_out. When "
        "settle_cf falls, the det_out of that moment becomes the reference of the high-pass. A carrier that "
        "reaches det_out while Cf is still shorted is therefore stored. After the release bb_out then sits "
        "below its baseline by the step whenever the carrier is off, and a one only brings it back to the "
        "baseline, below the trip of code 3, until the high-pass of the pseudo-resistor has moved the "
        "reference back. While cal is high, the cal short on rf_in lets only cal_leak of the step through. The "
        "model carries this through its settle_cf and cal pins. " + order_words(trials))
    doc += paragraph(
        f"Each model run starts from reset with trim_sar in Icarus, the carrier at {mv(SEARCH_AMPLITUDE, 3)} mV "
        "peak, code 3 with hysteresis and no noise, and the wake frame 001011001100 repeats from tp, the first "
        "bit of the chain's pattern. In the quiet runs there is no carrier before tp. In the steady runs the "
        "carrier is on from time zero to tp. In the keyed runs the frame repeats from time zero, through the "
        "whole sequence, at each of its twelve phases, which puts the carrier on or off at the release.")
    doc += header_words(command, label, f"It ran {len(trials)} model runs, at most {jobs} at a time, beside "
                        f"the transistor run, in {seconds / 60:.1f} minutes of wall time.",
                        "The model figures come from the model with the cards of the same invocation, and the "
                        "transistor figures from the run named in section 2.")

    doc += title("1 Model", "=")
    rows = []
    for trial in trials:
        quiet = by_name.get(f"{trial.corner}_quiet")
        rows.append(search_row(trial, None if trial is quiet else quiet))
    doc += list_table("The table gives each model run, its trim code against that of the quiet run at the "
                      "same corner, the first frame after tp as read, the bit errors over all frames after "
                      "tp, and bb_out against vref at the zeros and ones of the first frame.",
                      SEARCH_COLUMNS, rows, SEARCH_WIDTHS)
    doc += failure_part(trials)
    doc += deaf_words(trials, corners)

    doc += title("2 Transistors against the model at tt", "=")
    steady = by_name.get(f"{SEARCH_PHASE_CORNER}_steady")
    doc += paragraph(
        f"The transistor run is ``signoff sim {TRANSISTOR_CONFIG} {TRANSISTOR_BENCH} --corner tt -j 1`` "
        f"(benches/records/{TRANSISTOR_BENCH}.sp, core extracted, bias, detector and baseband schematic) in "
        f"{shown_path(transistors.folder, root)}. As chainon, it starts from the operating point, and its 30 mV "
        "carrier stays on from time zero through reset, the sequence, the search, the Cf release and done, "
        "and stops at tp. The chain's frame 001011001100 follows, read at its bit centres by decode.inc. The "
        f"model's {SEARCH_PHASE_CORNER}_steady run has the same carrier and the same first frame.")
    if transistors.failure or steady is None or steady.failure:
        reason = transistors.failure or (steady.failure if steady else "there is no steady run at tt")
        doc += paragraph(f"No comparison can be made: {reason}.")
    else:
        doc += list_table("The table gives the figures of both runs.", ["Figure", "Transistors", "Model"],
                          agreement_lines(steady, transistors), [44, 28, 28])
        doc += agreement_words(steady, transistors, corners[SEARCH_PHASE_CORNER])

    doc += title("3 Outcome", "=")
    doc += outcome_words(trials, transistors, corners)
    return "\n".join(doc).rstrip() + "\n"


def shown_path(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


# ==============================================================================
# Model step for the datasheet plot
# ==============================================================================
def step_table(root, corner, runs, jobs):
    folder = Path(runs)
    folder.mkdir(parents=True, exist_ok=True)
    osdi, header, card = (corner.folder.resolve() / part for part in ("wurx.osdi", "header.spice", "wurx.model"))

    def one(amplitude):
        name = f"step_{round(amplitude * 1e4):03d}"
        run = folder / name
        run.mkdir(exist_ok=True)
        deck = [f"* {name} : model, envelope step", ".control", f"pre_osdi {osdi}", ".endc",
                f".include {header}", f".param amplitude = {amplitude:.9g}", f".param t_on = {bench.T_ON:.9g}",
                f".param t_stop = {bench.T_STOP:.9g}", f".include {card}",
                f".include {Path(root).resolve() / 'benches' / 'model' / 'envelope.inc'}", ".end"]
        (run / "deck.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
        (run / "deck.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResultError(f"{name}: ngspice ended with code {result.returncode} (see {run}/deck.log)")
        try:
            wave = bench.read_waves(run / "wave.txt", ["bb_out"])["bb_out"]
            return amplitude, bench.envelope_step(wave, bench.T_ON)
        except bench.ModelError as error:
            raise ResultError(f"{name}: {error}") from error

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(one, STEP_AMPLITUDES))
    for amplitude, step in rows:
        if not step > 0:
            raise ResultError(f"the model gave no step at {mv(amplitude, 3)} mV ({mv(step)} mV)")
    return rows


def step_text(rows, corner, label):
    commit, date = label
    lines = [f"# generated by scripts/model_records.py on commit {commit}, {date}",
             f"# model step at the comparator input (bb_out against its baseline), card at {corner.name}",
             f"# from {corner.folder}, 9 us after the carrier edge over 14 carrier periods, as the model bench",
             "# carrier peak (V)  step (V)"]
    lines += [f"{amplitude:.6g} {step:.9g}" for amplitude, step in rows]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def parser():
    top = argparse.ArgumentParser(prog="model_records.py", description=__doc__)
    records = top.add_subparsers(dest="record", required=True)
    for name in ("ber", "sweep", "search", "step"):
        one = records.add_parser(name)
        one.add_argument("--corner-runs", required=True, help="folder of the model and rxsigma runs")
        one.add_argument("--out", required=True)
        one.add_argument("--root", default=".")
        one.add_argument("-j", "--jobs", type=int, default=4)
        one.add_argument("--runs", required=True, help="folder for this record's runs")
        if name != "step":
            one.add_argument("--command", required=True, help="the command that made the record")
        if name in ("ber", "sweep"):
            one.add_argument("--bits", type=int, required=True)
            one.add_argument("--seed", type=int, required=True)
        if name == "sweep":
            one.add_argument("--amplitudes", required=True, help="carrier peaks in volts, separated by spaces")
            one.add_argument("--corners", required=True, help="corner names, separated by spaces")
            one.add_argument("--adaptive-amplitudes", default="",
                             help="carrier peaks of the adaptive mode in volts, separated by spaces")
        if name == "search":
            one.add_argument("--frames", type=int, required=True, help="wake frames after tp")
    return top


def amplitudes(text):
    found = []
    for word in text.split():
        try:
            volts = float(word)
        except ValueError:
            raise ResultError(f"{word!r} is not an amplitude in volts") from None
        if not (math.isfinite(volts) and 0 < volts <= LARGEST_PEAK):
            raise ResultError(f"{word!r} is not a carrier peak in volts")
        found.append(volts)
    if not found or len(set(found)) != len(found):
        raise ResultError(f"the amplitudes {text!r} are empty or repeat one")
    return found


def transistor_log_path(runs):
    return Path(runs) / f"{TRANSISTOR_BENCH}.log"


def start_transistors(root, runs):
    folder = Path(runs).resolve() / TRANSISTOR_BENCH
    log = open(transistor_log_path(runs), "w")
    command = ["nice", "-n", "5", "signoff", "sim", TRANSISTOR_CONFIG, TRANSISTOR_BENCH, "--corner", "tt", "-j", "1",
               "--out", str(folder)]
    log.write(" ".join(command) + "\n")
    log.flush()
    try:
        return subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT), folder, log
    except OSError as error:
        log.close()
        raise ResultError(f"cannot start the transistor run: {error}") from error


def main(argv):
    args = parser().parse_args(argv)
    began = time.monotonic()
    try:
        if args.jobs < 1 or args.jobs > 4:
            raise ResultError(f"-j {args.jobs}: the records use 1 to 4 processes")
        label = run_label(args.root)
        if args.record == "step":
            corner = read_corner(args.corner_runs, "tt")
            text = step_text(step_table(args.root, corner, args.runs, args.jobs), corner, label)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(f"model_records: {len(STEP_AMPLITUDES)} steps from the tt card; wrote {args.out}")
            return 0

        Path(args.runs).mkdir(parents=True, exist_ok=True)
        if args.record == "ber":
            if args.bits < 10000:
                raise ResultError(f"{args.bits} bits are fewer than the record's 10000")
            trials = ber_trials(args.bits, args.seed)
        elif args.record == "sweep":
            if args.bits < 10000:
                raise ResultError(f"{args.bits} bits are fewer than the record's 10000")
            adaptive = amplitudes(args.adaptive_amplitudes) if args.adaptive_amplitudes.strip() else []
            trials = sweep_trials(amplitudes(args.amplitudes), args.corners.split(), args.bits, args.seed, adaptive)
        else:
            if args.frames < 1:
                raise ResultError("the search record needs at least one frame after tp")
            trials = search_trials(args.frames)
        corners = read_corners(args.corner_runs, list(dict.fromkeys(trial.corner for trial in trials)))
        for trial in trials:
            if trial.seed is not None:
                corners[trial.corner].sigma(trial.code)

        if args.record == "search":
            process, folder, log = start_transistors(args.root, args.runs)
            try:
                trials = run_all(args.root, args.runs, corners, trials, max(1, args.jobs - 1))
            finally:
                process.wait()
                log.close()
            transistors = read_transistors(folder, transistor_log_path(args.runs))
            text = render_search(trials, corners, transistors, args.command, label, time.monotonic() - began,
                                 max(1, args.jobs - 1), args.root)
        else:
            trials = run_all(args.root, args.runs, corners, trials, args.jobs)
            render = render_ber if args.record == "ber" else render_sweep
            text = render(trials, corners, args.command, label, time.monotonic() - began, args.jobs)
    except ResultError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    failed = [trial for trial in trials if trial.failure]
    print(f"model_records: {len(trials)} runs, {len(failed)} failed, {(time.monotonic() - began) / 60:.1f} min; "
          f"wrote {args.out}")
    for trial in failed:
        print(f"  {trial.name}: {trial.failure}")
    if args.record == "search" and transistors.failure:
        print(f"  transistors: {transistors.failure}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
