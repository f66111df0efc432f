#!/usr/bin/env python3
# ==============================================================================
# mismatch_table.py : offset trim over mismatch samples
# ==============================================================================
"""Write doc/results/mismatch.rst from the trim and trimrange runs of make mismatch."""

import dataclasses
import math
import re
import statistics
import sys
from pathlib import Path

from results_table import (ResultError, document, list_table, load_config, logged_rows, netlist_kind,
                           netlist_words, number, paragraph, printed_values, provenance, publish, read_run,
                           record_parser, run_label, title)

FIGURES = ("offset_before_mv", "offset_after_mv", "offset_before_signed_mv", "offset_after_signed_mv")
TRIMMED_ROW = "offset_trimmed"
RANGE_ROWS = ("trim_range_down", "trim_range_up")


@dataclasses.dataclass
class Sample:
    seed: int
    before: float = math.nan
    after: float = math.nan
    code: str = ""
    void: str = ""


# ==============================================================================
# Samples
# ==============================================================================
def sample_seeds(count, seed):
    """Seeds that signoff sim --samples COUNT --seed SEED gives its samples."""
    if count < 2:
        raise ResultError(f"a mismatch run needs 2 samples or more, not {count}")
    return [abs(seed) % 100_000 * 10_000 + index + 1 for index in range(count)]


def void_reason(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for test in (lambda line: line.startswith("trim:"),
                 lambda line: line.lower().startswith("error"),
                 lambda line: "failed" in line.lower()):
        if found := [line for line in lines if test(line)]:
            return " ".join(found[0].split())
    return "the offsets were not printed"


def read_sample(folder, seed):
    """One sample from the run.log of its run folder."""
    sample = Sample(seed)
    log = Path(folder) / f"tt_sample_{seed}" / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        sample.void = "not run, it has no run.log"
        return sample

    printed = {name: value for name, value in printed_values(text).items() if name in (*FIGURES, "final_code")}
    if math.isfinite(printed.get("final_code", math.nan)):
        sample.code = str(round(printed["final_code"]))
    if not all(math.isfinite(printed.get(name, math.nan)) for name in FIGURES):
        sample.void = void_reason(text)
        return sample

    sample.before = printed["offset_before_signed_mv"]
    sample.after = printed["offset_after_signed_mv"]
    for signed, magnitude in (("offset_before_signed_mv", "offset_before_mv"), ("offset_after_signed_mv", "offset_after_mv")):
        if not math.isclose(abs(printed[signed]), printed[magnitude], rel_tol=1e-3, abs_tol=1e-3):
            raise ResultError(f"{log}: {magnitude} is {printed[magnitude]:g} but {signed} is {printed[signed]:g}")
    return sample


def check_against_table(samples, values):
    """The rows that signoff kept must hold the same magnitudes as the sample logs."""
    for row, figure in (("offset_untrimmed", "before"), ("offset_trimmed", "after")):
        for value, where, _ in values.get(row, []):
            match = re.search(r"sample (\d+)$", where)
            sample = next((one for one in samples if match and one.seed == int(match.group(1))), None)
            if sample is None:
                raise ResultError(f"values.csv of trim holds {row} at {where}, which is no sample of this run")
            if sample.void or not math.isclose(abs(getattr(sample, figure)), value, rel_tol=1e-3, abs_tol=1e-3):
                raise ResultError(f"values.csv of trim gives {row} = {value:g} at {where}, unlike its run.log")


# ==============================================================================
# Statistics
# ==============================================================================
def spread(numbers):
    """(worst, mean, sigma): worst is the signed value farthest from zero."""
    if not numbers:
        return math.nan, math.nan, math.nan
    worst = max(numbers, key=abs)
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else math.nan
    return worst, statistics.fmean(numbers), sigma


def range_reach(values, corners):
    """{row: (least value, corner)} over the corners, or the reason it is missing."""
    reach = {}
    for row in RANGE_ROWS:
        found = {where.split()[0]: value for value, where, _ in values.get(row, [])}
        if missing := [corner for corner in corners if corner not in found]:
            reach[row] = f"no value at {', '.join(missing)}"
        else:
            corner = min(corners, key=lambda name: found[name])
            reach[row] = (found[corner], corner)
    return reach


def coverage(offsets, mean, sigma, down, up):
    """Margins in mV of the trim range over the untrimmed offset, as (down, up) pairs.

    A positive offset puts the trip above its nominal point, so the downward range
    removes it, and a negative one needs the upward range.
    """
    worst = (down - max(offsets), up + min(offsets))
    three_sigma = (down - (mean + 3 * sigma), up + (mean - 3 * sigma)) if math.isfinite(sigma) else None
    return worst, three_sigma


# ==============================================================================
# Document
# ==============================================================================
def figure(value, unit=" mV"):
    return "n/a" if not math.isfinite(value) else number(value) + unit


def seed_words(seeds):
    return f"{seeds[0]} to {seeds[-1]}" if seeds == list(range(seeds[0], seeds[-1] + 1)) else ", ".join(map(str, seeds))


def margin_words(label, margins):
    down, up = margins
    verdict = "lies inside" if min(down, up) >= 0 else "does not lie inside"
    return f"{label} {verdict} the trim range, with margins of {number(down)} mV downward and {number(up)} mV upward."


def run_netlists(runs):
    netlists = set()
    for bench in ("trim", "trimrange"):
        kind = netlist_kind(runs / bench)
        if kind:
            netlists.add((kind, bench))
    return netlists


def render(samples, limit, reach, rows, netlists, command, label, seed):
    seeds = [sample.seed for sample in samples]
    valid = [sample for sample in samples if not sample.void]
    void = [sample for sample in samples if sample.void]
    before = spread([sample.before for sample in valid])
    after = spread([sample.after for sample in valid])
    above = [sample for sample in valid if abs(sample.after) > limit]

    doc = title("Offset trim over mismatch samples", "=", over=True)
    doc += provenance(
        command, label,
        f"the trim testbench for {len(samples)} mismatch samples at tt (``signoff sim signoff/wurx.toml trim "
        f"--corner tt --samples {len(samples)} --seed {seed}``) and trimrange without mismatch at every corner "
        "of the specification (``--samples 0``)", "scripts/mismatch_table.py",
        "the run.log of every sample and the values.csv of trimrange",
        netlist_words(netlists) if netlists else "No run produced a figure.",
        lead="The comparator's offset is removed by the 5-bit trim DAC, whose code the "
             "successive-approximation search sets with rf_in shorted and hysteresis off.")

    doc += title("1 Samples", "=")
    doc += paragraph(
        f"The run holds {len(samples)} samples with the seeds {seed_words(seeds)}. signoff sim gives "
        f"sample k (counted from 1) of ``--seed {seed}`` the ngspice seed "
        + (f"{abs(seed) % 100_000 * 10_000} + k" if abs(seed) % 100_000 else "k")
        + f", so the same command draws the same samples. Of these, {len(valid)} gave both offsets "
        f"and {len(void)} {'is' if len(void) == 1 else 'are'} void.")
    if void:
        doc += list_table("The void samples are listed with the reason. Each counts as a miss.",
                          ["Seed", "Reason"], [[str(sample.seed), sample.void] for sample in void], [12, 88])
    else:
        doc += paragraph("No sample is void.")

    doc += title("2 Offset before and after trim", "=")
    doc += list_table("The table gives the signed offset at the comparator input over the valid samples. "
                      "The worst value is the one farthest from zero, and sigma is the sample standard "
                      "deviation.",
                      ["Offset", "Worst", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma"],
                      [[name, figure(worst), figure(mean), figure(sigma), figure(mean - 3 * sigma),
                        figure(mean + 3 * sigma)]
                       for name, (worst, mean, sigma) in (("before trim (code 16)", before), ("after trim", after))],
                      [22, 13, 13, 13, 18, 18])
    misses = len(above) + len(void)
    doc += paragraph(
        f"{len(above)} of the {len(valid)} trimmed samples exceed the limit of {number(limit)} mV of the "
        f"specification (row {TRIMMED_ROW})"
        + (f", and with the {len(void)} void samples {misses} of {len(samples)} samples miss." if void
           else f", so {misses} of {len(samples)} samples miss."))

    doc += title("3 Trim range against the untrimmed offset", "=")
    doc += trim_range_words(reach, [sample.before for sample in valid], before)

    doc += title("4 Rows as judged by signoff sim", "=")
    doc += list_table("signoff sim printed these results for the rows of the two testbenches.",
                      ["Row", "Result"], [[name, text] for name, text in rows.items()] or [["none", "no row was printed"]],
                      [22, 78])

    doc += title("5 Sample list", "=")
    doc += list_table("Every sample is listed with its signed offsets and the code that the search chose.",
                      ["Seed", "Before trim", "After trim", "Code", "Status"],
                      [[str(sample.seed), figure(sample.before), figure(sample.after), sample.code,
                        "void" if sample.void else "above the limit" if abs(sample.after) > limit else "within the limit"]
                       for sample in samples], [12, 18, 18, 10, 42])
    return document(doc)


def trim_range_words(reach, offsets, before):
    ranges = [reach[row] for row in RANGE_ROWS]
    if any(isinstance(one, str) for one in ranges):
        reasons = [f"{row} has {one}" for row, one in zip(RANGE_ROWS, ranges) if isinstance(one, str)]
        return paragraph(f"The trim range could not be compared with the offset, because {' and '.join(reasons)}.")

    (down, down_corner), (up, up_corner) = ranges
    text = (f"The least trim range over the corners is {number(down)} mV downward ({RANGE_ROWS[0]}, at "
            f"{down_corner}) and {number(up)} mV upward ({RANGE_ROWS[1]}, at {up_corner}), from trimrange "
            "without mismatch. A positive offset puts the trip above its nominal point and is removed by "
            "the downward range, and a negative offset by the upward range. A margin is the distance "
            "from the offset to the end of the range, negative where the offset lies outside it. ")
    if not offsets:
        return paragraph(text + "No valid sample gave an offset to compare with it.")
    worst, three_sigma = coverage(offsets, before[1], before[2], down, up)
    text += margin_words(f"The untrimmed offset of every sample ({number(min(offsets))} to "
                         f"{number(max(offsets))} mV)", worst)
    if three_sigma:
        text += " " + margin_words(f"The band of the mean plus or minus 3 sigma ({number(before[1] - 3 * before[2])} "
                                   f"to {number(before[1] + 3 * before[2])} mV)", three_sigma)
    return paragraph(text)


# ==============================================================================
# Command line
# ==============================================================================
def collect(config, runs, count, seed):
    runs = Path(runs)
    trim = read_run(runs, "trim", "trim", "tt", errors="replace")
    trimrange = read_run(runs, "trimrange", "trimrange", "every corner", errors="replace")

    limit = next((row.get("max") for row in config["spec"] if row.get("name") == TRIMMED_ROW), None)
    if limit is None:
        raise ResultError(f"the configuration has no row {TRIMMED_ROW} with a max")
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise ResultError("the configuration has no corner")

    folder = runs / "trim" / "spec" / "trim"
    seeds = sample_seeds(count, seed)
    if folder.is_dir():
        strays = [path.name for path in folder.iterdir() if path.name not in {f"tt_sample_{one}" for one in seeds}]
        if strays:
            raise ResultError(f"{folder} holds runs of other samples or corners: {', '.join(sorted(strays))}")
    samples = [read_sample(folder, one) for one in seeds]

    if trim.values is not None:
        check_against_table(samples, trim.values)
    reach = range_reach(trimrange.values or {}, corners)
    rows = logged_rows(trim.log) | logged_rows(trimrange.log)
    return samples, limit, reach, rows, run_netlists(runs)


def main(argv):
    parser = record_parser("mismatch_table.py", __doc__, "folder holding trim/, trimrange/ and their logs")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, default=0)
    args = parser.parse_args(argv)

    def build():
        config = load_config(args.config, args.root)
        found = collect(config, args.runs, args.samples, args.seed)
        text = render(*found, args.command, run_label(args.root), args.seed)
        samples, limit = found[0], found[1]
        void = sum(bool(sample.void) for sample in samples)
        above = sum(not sample.void and abs(sample.after) > limit for sample in samples)
        return text, [f"{len(samples)} samples, {void} void, {above} above {limit:g} mV"]

    return publish("mismatch_table", args.out, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
