#!/usr/bin/env python3
# ==============================================================================
# range_table.py : wake pattern decoding over the input range
# ==============================================================================
"""Write doc/results/range.rst from the chain runs of make range."""

import dataclasses
import math
import re
import sys
from pathlib import Path

from run_records import (ResultError, list_table, load_config, logged_rows, number, one_line,
                         paragraph, read_values, record_parser, run_failure, run_label, title)

BENCH = "chain"
ERRORS_FIGURE = "chain.bit_errors"
MARGIN_FIGURE = "chain.margin_sigma"
AMPLITUDE_PARAMETER = "rf_peak"
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by ", re.M)
SLOPES_LINE = re.compile(r"^trip_slopes_mv_per_us = (.*)$", re.M)


@dataclasses.dataclass
class Run:
    corner: str
    amplitude: float
    errors: float | None = None
    margin: float | None = None
    errors_reason: str = ""
    margin_reason: str = ""
    extracted: frozenset | None = None
    slopes: tuple = ()

    @property
    def decoded(self):
        return self.errors == 0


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


def figure_rows(config, figure):
    names = [row["name"] for row in config["spec"] if row.get("figure") == figure]
    if not names:
        raise ResultError(f"no row of the configuration reads {figure}")
    return names


def run_point(where):
    """(corner, amplitude) of a where field such as 'tt rf_peak=0.1', or None."""
    corner, *settings = where.split() or [""]
    for setting in settings:
        name, _, value = setting.partition("=")
        if name == AMPLITUDE_PARAMETER:
            try:
                return corner, float(value)
            except ValueError:
                return None
    return None


# ==============================================================================
# Run records
# ==============================================================================
def figure_value(values, rows, log_text, pick):
    """(value, reason): the value of the rows that read one figure, or why there is none."""
    numbers = [value for name in rows for value, _, _ in values.get(name, [])] if values is not None else []
    if numbers:
        return pick(numbers), ""
    if values is None:
        return None, one_line(run_failure(log_text))
    logged = logged_rows(log_text)
    reasons = [logged[name] for name in rows if name in logged]
    return None, one_line(reasons[0] if reasons else "no value in values.csv")


def extracted_cells(folder):
    """Cells that the run simulated from their extracted layout, or None if it left no netlist."""
    # values.csv marks a run "schematic" as soon as one cell has no layout, so the
    # netlist that signoff sim wrote for the run is read instead.
    netlists = sorted(folder.glob(f"spec/{BENCH}/*/cells.spice"))
    if not netlists:
        return None
    try:
        return frozenset(name for path in netlists for name in EXTRACTED_LINE.findall(path.read_text()))
    except (OSError, UnicodeDecodeError) as error:
        raise ResultError(f"cannot read the netlist of {folder}: {error}") from error


def trip_slopes(folder):
    """(up, down) slope of the comparator input at the trip points, from the deck's own log."""
    found = []
    for path in sorted(folder.glob(f"spec/{BENCH}/*/run.log")):
        try:
            found += SLOPES_LINE.findall(path.read_text(errors="replace"))
        except OSError as error:
            raise ResultError(f"cannot read {path}: {error}") from error
    if not found:
        return ()
    try:
        slopes = tuple(float(word) for word in found[-1].split())
    except ValueError:
        slopes = ()
    if len(slopes) != 2 or not all(map(math.isfinite, slopes)):
        raise ResultError(f"{folder}: trip slopes {found[-1]!r} are not two numbers")
    return slopes


def read_run(runs, config, corner, text, volts):
    name = f"{corner}.{text}"
    log = runs / f"{name}.log"
    try:
        log_text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResultError(f"no record of {BENCH} at {corner}, {text} V: {error}") from error

    table = runs / name / "spec" / "values.csv"
    values = read_values(table) if table.exists() else None
    chain_rows = {row["name"] for row in config["spec"] if row.get("figure", "").rpartition(".")[0] == BENCH}
    for row, found in (values or {}).items():
        if row not in chain_rows:
            raise ResultError(f"{table}: row {row} is no row of bench {BENCH}")
        for _, where, _ in found:
            if run_point(where) != (corner, volts):
                raise ResultError(f"{table}: row {row} was run at {where!r}, not at {corner} "
                                  f"{AMPLITUDE_PARAMETER}={text}")

    run = Run(corner, volts, extracted=extracted_cells(runs / name), slopes=trip_slopes(runs / name))
    run.errors, run.errors_reason = figure_value(values, figure_rows(config, ERRORS_FIGURE), log_text, max)
    run.margin, run.margin_reason = figure_value(values, figure_rows(config, MARGIN_FIGURE), log_text, min)
    if run.errors is not None and (run.errors < 0 or run.errors != int(run.errors)):
        raise ResultError(f"{table}: {run.errors} is not a count of bit errors")
    return run


def collect(config, runs, sweep, corners):
    """Every run of the sweep at every corner."""
    runs = Path(runs)
    if not runs.is_dir():
        raise ResultError(f"there is no run folder {runs}")
    known = {corner.get("name") for corner in config["corner"]}
    if missing := [corner for corner in corners if corner not in known]:
        raise ResultError(f"the configuration has no corner {', '.join(missing)}")
    if not corners:
        raise ResultError("the sweep has no corner")

    return [read_run(runs, config, corner, text, volts) for text, volts in sweep for corner in corners]


# ==============================================================================
# Rating
# ==============================================================================
def rated_amplitude(runs):
    """Largest amplitude up to which every run decoded with zero errors, or None."""
    rated = None
    for run in sorted(runs, key=lambda run: run.amplitude):
        if not run.decoded:
            break
        rated = run.amplitude
    return rated


def corner_ratings(runs, corners):
    return {corner: rated_amplitude([run for run in runs if run.corner == corner]) for corner in corners}


def rated_range(ratings):
    """Least rating over the corners, or None when a corner has none."""
    if not ratings or None in ratings.values():
        return None
    return min(ratings.values())


def first_failure(runs):
    return next((run for run in sorted(runs, key=lambda run: run.amplitude) if not run.decoded), None)


# ==============================================================================
# Document
# ==============================================================================
def millivolts(volts):
    return number(volts * 1000)


def errors_text(run):
    return "failed" if run.errors is None else str(int(run.errors))


def margin_text(run):
    return "failed" if run.margin is None else number(run.margin)


def note_text(run):
    if run.errors is None and run.errors_reason == run.margin_reason:
        return f"failed: {run.errors_reason}"
    notes = [f"{label} failed: {reason}" for label, value, reason in
             (("bit errors", run.errors, run.errors_reason), ("margin", run.margin, run.margin_reason))
             if value is None]
    return ". ".join(notes)


def failure_text(run):
    if run is None:
        return "none in the sweep"
    if run.errors is None:
        return f"{millivolts(run.amplitude)} mV, failed: {run.errors_reason}"
    return f"{millivolts(run.amplitude)} mV, {int(run.errors)} bit errors"


def slopes_text(run):
    return ", ".join(map(number, run.slopes))


def cell_list(cells):
    if not cells:
        return "no cell"
    return f"the cell {next(iter(cells))}" if len(cells) == 1 else f"the cells {' and '.join(sorted(cells))}"


def netlist_words(runs, config_path):
    kinds = {}
    for run in runs:
        if run.extracted is not None:
            kinds.setdefault(run.extracted, []).append(run)
    if not kinds:
        return "No run left its netlist, so whether a cell was extracted cannot be told."
    if len(kinds) > 1:
        counts = ", ".join(f"{cell_list(cells)} in {len(found)} runs" for cells, found in sorted(
            kinds.items(), key=lambda item: sorted(item[0])))
        return f"The runs differ in the cells simulated from their extracted layout: {counts}."
    (cells,) = kinds
    if not cells:
        return ("Every figure is a schematic simulation (transistors with junction areas and estimated wire "
                "loads, no extracted layout).")
    return (f"Every figure is a transistor simulation in which {cell_list(cells)} is extracted from the layout "
            f"that {config_path} gives, and every other cell is simulated from its schematic.")


def range_words(ratings, sweep_volts):
    rated = rated_range(ratings)
    lowest, highest = min(sweep_volts), max(sweep_volts)
    if rated is None:
        failing = ", ".join(corner for corner, value in ratings.items() if value is None)
        return (f"No input range can be rated, because at {failing} the run at {millivolts(lowest)} mV "
                "did not decode the pattern with zero bit errors.")
    worst = ", ".join(corner for corner, value in ratings.items() if value == rated)
    text = (f"The rated input range is {millivolts(lowest)} mV to {millivolts(rated)} mV peak, the least "
            f"over the corners (set by {worst}).")
    if rated == highest:
        text += " The sweep ends there, so a larger input was not tried."
    return text


def render(config_path, runs, sweep, corners, command, label):
    commit, date = label
    sweep_volts = [volts for _, volts in sweep]
    ratings = corner_ratings(runs, corners)
    order = {corner: index for index, corner in enumerate(corners)}

    doc = title("Input range of the receiver", "=", over=True)
    doc += paragraph(
        "The receiver decodes the 8-bit wake pattern from a 1 kOhm source at carrier amplitudes from the "
        "30 mV peak of the specification upward. Its input range is rated by the largest amplitude up to "
        "which the pattern is decoded with zero bit errors at every corner. The chain testbench runs the "
        "trim search and then sends the pattern at a carrier peak rf_peak. Its post script divides the "
        "distance of the worst one and the worst zero from the trip points that they must cross by the "
        ".noise sigma of the receive state, and the smaller of the two is the margin given here. Note "
        "that the transient itself is noiseless, so a run with zero errors and a margin of a few sigma is "
        "not a reliable decode. The testbench sets threshold code 3 (44 mV) for every carrier above 20 mV "
        "peak.")
    doc += paragraph(
        f"The figures below come from ``{command}`` on commit {commit}, {date}, which runs ``signoff sim "
        f"{config_path} {BENCH} --corner CORNER --at {AMPLITUDE_PARAMETER}=AMPLITUDE -j 1`` at "
        f"{len(sweep)} amplitudes from {millivolts(min(sweep_volts))} to {millivolts(max(sweep_volts))} mV "
        f"and the corners {', '.join(corners)}. {netlist_words(runs, config_path)} This file is generated by "
        "scripts/range_table.py from the values.csv and the log of each run and is not edited by hand.")

    doc += title("1 Rated input range", "=")
    lines = []
    for corner in corners:
        at_corner = [run for run in runs if run.corner == corner]
        rated = ratings[corner]
        lines.append([corner, "none" if rated is None else millivolts(rated), failure_text(first_failure(at_corner))])
    doc += list_table("The table gives, for each corner, the largest amplitude of the sweep up to which every "
                      "run decoded the pattern with zero bit errors, and the first run that did not.",
                      ["Corner", "Decoded up to (mV peak)", "First run not decoded"], lines, [16, 24, 60])
    doc += paragraph(range_words(ratings, sweep_volts))

    doc += title("2 Bit errors and margin", "=")
    ordered = sorted(runs, key=lambda run: (run.amplitude, order[run.corner]))
    doc += paragraph(
        "Each trip point is read at the data edge on the carrier ramp, so it is off by the slope of the "
        "comparator input there times the comparator delay. The slopes at the upward and the downward trip "
        "are given for that reason. The ramp starts at 0.4 of the peak, and where that start already lies "
        "above the upper trip point the upward edge follows a step, its slope is hundreds of mV/us, and "
        "the upper trip is read far too high. The margin of such a run is understated and does not bound "
        "its decoding.")
    doc += list_table("The table gives every run of the sweep. A run that gave no value is written as failed, "
                      "with the reason that signoff sim printed.",
                      ["Amplitude (mV peak)", "Corner", "Bit errors", "Margin (sigma)", "Trip slopes (mV/us)",
                       "Note"],
                      [[millivolts(run.amplitude), run.corner, errors_text(run), margin_text(run), slopes_text(run),
                        note_text(run)] for run in ordered], [14, 10, 10, 12, 16, 38])
    return "\n".join(doc).rstrip() + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def main(argv):
    parser = record_parser("range_table.py", __doc__, "folder of the runs CORNER.AMPLITUDE and their logs")
    parser.add_argument("--amplitudes", required=True, help="carrier peaks in volts, separated by spaces")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config, args.root)
        sweep = amplitudes(args.amplitudes)
        corners = args.corners.split()
        runs = collect(config, args.runs, sweep, corners)
        text = render(args.config, runs, sweep, corners, args.command, run_label(args.root))
    except ResultError as error:
        print(f"range_table: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    rated = rated_range(corner_ratings(runs, corners))
    failed = [run for run in runs if run.errors is None or run.margin is None]
    print(f"range_table: {len(runs)} runs, {len(failed)} without a value; rated to "
          f"{'none' if rated is None else millivolts(rated) + ' mV'}; wrote {args.out}")
    for run in failed:
        print(f"  {run.corner} at {millivolts(run.amplitude)} mV: {note_text(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
