#!/usr/bin/env python3
# ==============================================================================
# range_table.py : adaptive threshold mode over the input range
# ==============================================================================
"""Write doc/results/range.rst from the adaptive and adaptshift runs of make range."""

import dataclasses
import math
import re
import sys

from results_table import (ResultError, bench_rows, check_corners, document, list_table, load_config,
                           netlist_kind, netlist_words, number, one_line, paragraph, printed_values,
                           provenance, publish, read_log, read_run, record_parser, run_failure, run_folder,
                           run_label, title)

BENCH        = "adaptive"
EARLY_BENCH  = "adaptshift"
EARLY_CORNER = "tt"
EARLY_FOLDER = "shift"
EARLY_LABEL  = "tt, clock 2.5 us early"
AMPLITUDE    = "rf_peak"
SENT         = "001011001100"
MARGIN_BAR   = 6.0
LATENCY_BAR  = 3.5

DECK_FIGURES   = ("bit_errors", "latency_rise_us", "latency_fall_us", "stray_edges", "lowest_one_mv",
                  "highest_zero_mv", "idd_ua")
MARGIN_FIGURES = ("margin_one_sigma", "margin_zero_sigma")
OTHER_FIGURES  = ("latency_us", "margin_sigma", "margin_idle_sigma", "margin_first_sigma", "noise_sigma_mv")
DECODED_LINE   = re.compile(r"^decoded bits (\S*), sent (\S*)\s*$", re.M)
STATUS_LINE    = re.compile(r"^signoff sim exit status (\d+)\s*$", re.M)


@dataclasses.dataclass
class Run:
    corner: str
    amplitude: float
    early: bool = False
    figures: dict = dataclasses.field(default_factory=dict)
    decoded: str = ""
    failure: str = ""
    margin_failure: str = ""
    kind: str | None = None

    @property
    def label(self):
        return EARLY_LABEL if self.early else self.corner

    @property
    def errors(self):
        return None if self.failure else round(self.figures["bit_errors"])

    @property
    def stray(self):
        return None if self.failure else round(self.figures["stray_edges"])

    @property
    def margin(self):
        """Least of the one, zero and idle margins in sigma, or None."""
        found = [self.figures[name] for name in (*MARGIN_FIGURES, "margin_idle_sigma") if name in self.figures]
        return min(found) if found and not self.failure else None

    @property
    def latency(self):
        """Longer of the rise and fall latency in us, or None."""
        if self.failure:
            return None
        return max(self.figures["latency_rise_us"], self.figures["latency_fall_us"])

    def misses(self):
        """Every bar that the run misses, each with its figure."""
        if self.failure:
            return [f"failed: {self.failure}"]
        found = []
        if self.errors:
            found.append(f"{self.errors} bit error{'s' * (self.errors != 1)}")
        if self.margin is None:
            found.append(f"no margin, {self.margin_failure}")
        elif self.margin < MARGIN_BAR:
            found.append(f"margin {number(self.margin)} sigma")
        if self.latency > LATENCY_BAR:
            found.append(f"latency {number(self.latency)} us")
        if self.stray:
            found.append(f"{self.stray} stray edge{'s' * (self.stray != 1)}")
        return found


# ==============================================================================
# Sweep
# ==============================================================================
def amplitudes(text):
    """(text, volts) of every amplitude, as the run folders spell them."""
    found = []
    for word in text.split():
        try:
            volts = float(word)
        except ValueError:
            raise ResultError(f"{word!r} is not an amplitude in volts") from None
        if not math.isfinite(volts) or volts <= 0:
            raise ResultError(f"{word!r} is not an amplitude in volts")
        found.append((word, volts))
    if not found:
        raise ResultError("the sweep has no amplitude")
    if len({volts for _, volts in found}) != len(found):
        raise ResultError(f"an amplitude is given twice in {text!r}")
    return found


def run_point(where):
    """(corner, amplitude) of a where field such as 'tt rf_peak=0.1', or None."""
    corner, *settings = where.split() or [""]
    for setting in settings:
        name, _, value = setting.partition("=")
        if name == AMPLITUDE:
            try:
                return corner, float(value)
            except ValueError:
                return None
    return None


def check_bench(config, bench, path):
    if not any(entry.get("name") == bench for entry in config["bench"]):
        raise ResultError(f"the configuration {path} has no bench {bench}")


# ==============================================================================
# Run records
# ==============================================================================
def exit_status(log, about):
    found = STATUS_LINE.findall(log)
    if not found:
        raise ResultError(f"the log of {about} does not end with the exit status of signoff sim")
    return int(found[-1])


def point_folder(folder, bench, corner, volts):
    """The one point folder of a run, or None when signoff sim left none."""
    points = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not points:
        return None
    if len(points) > 1:
        raise ResultError(f"{folder} holds runs of other points: {', '.join(path.name for path in points)}")
    match = re.fullmatch(rf"{re.escape(corner)}_{AMPLITUDE}_(.+)", points[0].name)
    try:
        placed = match is not None and float(match.group(1)) == volts
    except ValueError:
        placed = False
    if not placed:
        raise ResultError(f"{points[0]} is no run at {corner} {AMPLITUDE}={volts:g}")
    return points[0]


def last_line(text, prefix):
    found = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    return one_line(found[-1]) if found else None


def read_decoded(run, text, source):
    found = DECODED_LINE.findall(text)
    if not found:
        raise ResultError(f"{source}: bit_errors is printed but not the decoded bits")
    decoded, sent = found[-1]
    if sent != SENT or not re.fullmatch(rf"[01]{{{len(SENT)}}}", decoded):
        raise ResultError(f"{source}: 'decoded bits {decoded}, sent {sent}' is no decode of {SENT}")
    if sum(bit != sent_bit for bit, sent_bit in zip(decoded, SENT)) != run.errors:
        raise ResultError(f"{source}: {run.errors} bit errors, but {decoded} was decoded for {SENT}")
    run.decoded = decoded


def check_figures(run, source):
    figures = run.figures
    if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise ResultError(f"{source}: {', '.join(bad)} is not a number")
    if missing := [name for name in DECK_FIGURES if name not in figures]:
        raise ResultError(f"{source}: bit_errors is printed but not {', '.join(missing)}")
    for name in ("bit_errors", "stray_edges"):
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise ResultError(f"{source}: {name} = {figures[name]:g} is not a count")
    if min(figures["latency_rise_us"], figures["latency_fall_us"]) < 0:
        raise ResultError(f"{source}: a latency is negative")
    if "latency_us" in figures and not math.isclose(figures["latency_us"], run.latency, rel_tol=1e-3):
        raise ResultError(f"{source}: latency_us is {figures['latency_us']:g}, not the longer of rise and fall")

    printed = [name for name in MARGIN_FIGURES if name in figures]
    if printed and len(printed) < len(MARGIN_FIGURES):
        raise ResultError(f"{source}: {printed[0]} is printed without the other margin")
    if printed and "margin_sigma" in figures:
        least = min(figures[name] for name in MARGIN_FIGURES)
        if not math.isclose(figures["margin_sigma"], least, rel_tol=1e-3, abs_tol=1e-3):
            raise ResultError(f"{source}: margin_sigma is {figures['margin_sigma']:g}, not the least of one and zero")


def read_point(runs, config, name, bench, corner, text, volts, early=False):
    """One run of the sweep. A run that signoff sim failed, or that decoded nothing, keeps the reason."""
    at = f"{corner} {AMPLITUDE}={text}"
    about = f"{bench} at {at}"
    record = read_run(runs, name, bench, at, {row["name"] for row in bench_rows(config, bench)},
                      lambda where: run_point(where) == (corner, volts))
    run = Run(corner, volts, early, kind=netlist_kind(record.folder))
    if exit_status(record.log, about):
        run.failure = one_line(run_failure(STATUS_LINE.sub("", record.log)))
        return run
    folder = point_folder(record.folder, bench, corner, volts)
    if folder is None:
        run.failure = "signoff sim left no run folder"
        return run

    # figures of the deck and of its post script
    deck = read_log(folder / "run.log", about, errors="replace")
    post = read_log(folder / "post.log", about, errors="replace") if (folder / "post.log").exists() else ""
    printed = printed_values(deck + "\n" + post)
    run.figures = {name: printed[name] for name in (*DECK_FIGURES, *MARGIN_FIGURES, *OTHER_FIGURES)
                   if name in printed}
    if "bit_errors" not in run.figures:
        run.failure = last_line(deck, "decode:") or "the deck printed no bit_errors"
        return run

    source = folder / "run.log"
    check_figures(run, source)
    read_decoded(run, deck, source)
    if run.margin is None:
        run.margin_failure = last_line(post, "rxnoise:") or "the post script printed none"
    return run


def collect(configs, runs, sweep, corners):
    """Every run of the sweep at every corner, and each amplitude once with the early clock."""
    (config, config_path), (early_config, early_path) = configs
    runs = run_folder(runs)
    if not corners:
        raise ResultError("the sweep has no corner")
    check_corners(config, corners)
    check_corners(early_config, [EARLY_CORNER])
    check_bench(config, BENCH, config_path)
    check_bench(early_config, EARLY_BENCH, early_path)

    found = []
    for text, volts in sweep:
        found += [read_point(runs, config, f"{corner}.{text}", BENCH, corner, text, volts) for corner in corners]
        found.append(read_point(runs, early_config, f"{EARLY_FOLDER}.{EARLY_CORNER}.{text}", EARLY_BENCH,
                                EARLY_CORNER, text, volts, early=True))
    return found


# ==============================================================================
# Rating
# ==============================================================================
def rated_span(sweep_volts, passing):
    """(lowest, highest) of the longest run of consecutive sweep amplitudes in passing, or None.

    Of two equally long runs the lower is taken.
    """
    best, current = [], []
    for volts in sorted(sweep_volts):
        current = current + [volts] if volts in passing else []
        if len(current) > len(best):
            best = current
    return (best[0], best[-1]) if best else None


def passing(runs):
    return {run.amplitude for run in runs if not run.misses()}


def common_span(runs, corners, sweep_volts):
    """Rated span over the corners, the early clock left out."""
    met = set(sweep_volts)
    for corner in corners:
        met &= passing([run for run in runs if run.corner == corner and not run.early])
    return rated_span(sweep_volts, met)


# ==============================================================================
# Document
# ==============================================================================
def millivolts(volts):
    return number(volts * 1000)


def span_text(span):
    low, high = span
    return f"{millivolts(low)} mV peak only" if low == high else f"{millivolts(low)} to {millivolts(high)} mV peak"


def listed(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def group_words(label, runs, sweep_volts):
    where = f"At {label}" if label != EARLY_LABEL else f"At {EARLY_CORNER} with the clock 2.5 us early"
    span = rated_span(sweep_volts, passing(runs))
    text = (f"{where} the rated range is {span_text(span)}." if span else
            f"{where} no amplitude of the sweep meets every bar.")
    missed = [run for run in sorted(runs, key=lambda run: run.amplitude) if run.misses()]
    if not missed:
        return text + " Every run meets every bar."
    return text + " The bars are missed at " + listed(
        [f"{millivolts(run.amplitude)} mV ({'; '.join(run.misses())})" for run in missed]) + "."


def common_words(runs, corners, sweep_volts):
    span = common_span(runs, corners, sweep_volts)
    named = listed(list(corners))
    if span is None:
        return f"No amplitude of the sweep meets every bar at every one of the corners {named}."
    return f"Over the corners {named} the rated input range is {span_text(span)}."


def figure_text(value):
    return "n/a" if value is None else number(value)


def run_line(run):
    if run.failure:
        return [millivolts(run.amplitude), run.label, "failed", "", "", "", "", "", run.failure]
    figures = run.figures
    parts = ", ".join(figure_text(figures.get(name)) for name in (*MARGIN_FIGURES, "margin_idle_sigma"))
    return [millivolts(run.amplitude), run.label, str(run.errors), run.decoded,
            "none" if run.margin is None else number(run.margin), "" if run.margin is None else parts,
            f"{number(figures['latency_rise_us'])}, {number(figures['latency_fall_us'])}", str(run.stray),
            run.margin_failure]


def level_line(run):
    figures = run.figures
    return [millivolts(run.amplitude), run.label, number(figures["lowest_one_mv"]),
            number(figures["highest_zero_mv"]), figure_text(figures.get("margin_first_sigma")),
            figure_text(figures.get("noise_sigma_mv")), number(figures["idd_ua"])]


def render(paths, runs, sweep, corners, command, label):
    config_path, early_path = paths
    sweep_volts = [volts for _, volts in sweep]
    order = {corner: index for index, corner in enumerate(corners)}
    ordered = sorted(runs, key=lambda run: (run.amplitude, run.early, order.get(run.corner, 0)))
    netlists = {(run.kind, EARLY_BENCH if run.early else BENCH) for run in runs if run.kind}

    doc = title("Input range in the adaptive threshold mode", "=", over=True)
    doc += paragraph(
        "In the adaptive threshold mode (adapt high) the comparator's reference is taken from the level "
        "samplers, which hold the received one and zero levels, so one pin setting (thr pins low, "
        "hysteresis off) serves every carrier amplitude. The adaptive testbench steps the supply up, runs "
        "the settle sequence and the trim search, and then sends the wake pattern 001011001100, whose first "
        "two bits are idle, at a carrier peak rf_peak from a 1 kOhm source. The host reads data at its clock edges on the bit "
        "centres. The adaptshift testbench is the same with the host clock 2.5 us before the bit centres, "
        "where a bit that follows an edge has not settled.")
    doc += provenance(
        command, label,
        f"``signoff sim {config_path} {BENCH} --corner CORNER --at {AMPLITUDE}=AMPLITUDE -j 1`` at "
        f"{len(sweep)} amplitudes from {millivolts(min(sweep_volts))} to {millivolts(max(sweep_volts))} mV "
        f"and the corners {listed(corners)}, and ``signoff sim {early_path} {EARLY_BENCH} --corner "
        f"{EARLY_CORNER} --at {AMPLITUDE}=AMPLITUDE -j 1`` at each amplitude",
        "scripts/range_table.py", "the run.log and post.log of each run and the log of signoff sim",
        netlist_words(netlists) if netlists else "No run left its netlist.")

    doc += title("1 Rating", "=")
    doc += list_table("A run meets the rating when each of its figures meets the bar below.",
                      ["Figure", "Bar"],
                      [["Bit errors in the 12 bits of the pattern", "0"],
                       ["Least margin of the ones, the zeros and the idle bits", f"{number(MARGIN_BAR)} sigma at least"],
                       ["Longest latency from a carrier edge to the data edge", f"{number(LATENCY_BAR)} us at most"],
                       ["Stray data edges within the pattern", "0"]], [60, 40])
    doc += paragraph(
        "A margin is the distance of a bit's level at the comparator from the trip point that it must "
        "cross, divided by the .noise sigma of the receive state. The transient itself is noiseless, so a "
        "run with zero errors and a small margin is not a reliable decode. A missing data edge counts as "
        "a latency of one whole bit (10 us). The rated range of a corner is the longest span of "
        "consecutive amplitudes of the sweep whose runs all meet the rating. A range that ends at the "
        "first or last amplitude of the sweep may reach further.")

    doc += title("2 Runs", "=")
    doc += list_table("The table gives every run of the sweep. A run that signoff sim failed, or that decoded "
                      "nothing, is written as failed with its reason.",
                      ["Amplitude (mV peak)", "Corner", "Bit errors", "Decoded bits", "Least margin (sigma)",
                       "One, zero, idle (sigma)", "Latency rise, fall (us)", "Stray edges", "Note"],
                      [run_line(run) for run in ordered], [9, 12, 7, 14, 9, 13, 11, 7, 18])
    decoded = [run for run in ordered if not run.failure]
    if decoded:
        doc += list_table("The levels at the comparator input (bb_out against its reference) at the bit "
                          "centres, the margin of the first one, the noise and the supply current during "
                          "reception are given below for every run that decoded.",
                          ["Amplitude (mV peak)", "Corner", "Lowest one (mV)", "Highest zero (mV)",
                           "First one (sigma)", "Noise (mV rms)", "Supply (uA)"],
                          [level_line(run) for run in decoded], [12, 16, 14, 14, 14, 14, 16])

    doc += title("3 Rated range", "=")
    doc += paragraph(common_words(runs, corners, sweep_volts))
    for group in [*corners, EARLY_LABEL]:
        doc += paragraph(group_words(group, [run for run in runs if run.label == group], sweep_volts))
    return document(doc)


# ==============================================================================
# Command line
# ==============================================================================
def main(argv):
    parser = record_parser("range_table.py", __doc__,
                           "folder of the runs CORNER.AMPLITUDE and shift.tt.AMPLITUDE and their logs")
    parser.add_argument("--early-config", required=True, help="configuration that holds the adaptshift bench")
    parser.add_argument("--amplitudes", required=True, help="carrier peaks in volts, separated by spaces")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    args = parser.parse_args(argv)

    def build():
        configs = ((load_config(args.config, args.root), args.config),
                   (load_config(args.early_config, args.root), args.early_config))
        sweep = amplitudes(args.amplitudes)
        corners = args.corners.split()
        runs = collect(configs, args.runs, sweep, corners)
        text = render((args.config, args.early_config), runs, sweep, corners, args.command, run_label(args.root))
        span = common_span(runs, corners, [volts for _, volts in sweep])
        missed = [run for run in runs if run.misses()]
        return text, [f"{len(runs)} runs, {len(missed)} missing a bar; rated "
                      f"{'nowhere' if span is None else span_text(span)}",
                      *(f"{run.label} at {millivolts(run.amplitude)} mV: {'; '.join(run.misses())}"
                        for run in missed)]

    return publish("range_table", args.out, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
