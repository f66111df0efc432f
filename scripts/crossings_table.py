#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py : block benches at the corner crossings
# ==============================================================================
"""Write doc/results/crossings.rst from the signoff sim runs of make crossings."""

import dataclasses
import math
import re
import sys
from pathlib import Path

from results_table import (ResultError, bench_rows, check_corners, document, list_table, load_config,
                           netlist_kind, netlist_words, number, paragraph, provenance, publish, read_run,
                           record_parser, row_value, run_folder, run_label, title)

TITLE_LINE = re.compile(r"^\*\s*\w+\s*:\s*(.*?)\s*$")


@dataclasses.dataclass
class Entry:
    bench: str
    corner: str
    row: str
    limit: str
    value: str
    status: str

    @property
    def settled(self):
        return self.status in ("met", "met (stretch)", "reported") or self.status.startswith("not run")


# ==============================================================================
# Configuration
# ==============================================================================
def has_limit(row):
    return "min" in row or "max" in row


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bars = [f"{word} {number(row[key])}{unit}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
    return " and ".join(bars) if bars else "reported"


def deck_title(config, bench, root):
    entry = next((one for one in config["bench"] if one.get("name") == bench), None)
    if entry is None:
        raise ResultError(f"the configuration has no bench {bench}")
    if "deck" not in entry:
        return "command bench"
    path = Path(root) / entry["deck"]
    try:
        first = path.read_text().split("\n", 1)[0]
    except OSError as error:
        raise ResultError(f"cannot read the deck of {bench}: {error}") from error
    match = TITLE_LINE.match(first)
    return match.group(1) if match else first.lstrip("* ").strip()


# ==============================================================================
# Judging
# ==============================================================================
def margin(row, value):
    gaps = [value - row["min"]] if "min" in row else []
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps, default=0.0)


def worst(row, values):
    """The value with the least margin, or with no limit the widest from zero."""
    if has_limit(row):
        return min(values, key=lambda value: margin(row, value))
    return max(values, key=abs)


def status(row, value):
    if not has_limit(row):
        return "reported"
    word = "met" if margin(row, value) >= 0 else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def judge_run(rows, bench, corner, values, log_text):
    entries = []
    for row in rows:
        entry = Entry(bench, corner, row["name"], limit_text(row), "", "")
        if row.get("samples"):
            entry.status = "not run: a mismatch row, left out by --samples 0"
            entries.append(entry)
            continue
        chosen, reason = row_value(values, [row["name"]], log_text, lambda numbers: worst(row, numbers))
        if chosen is None:
            entry.status = f"failed: {reason}"
        else:
            entry.value = number(chosen) + (f" {row['unit']}" if row.get("unit") else "")
            entry.status = status(row, chosen)
        entries.append(entry)
    return entries


def collect(config, runs, benches, corners):
    """Entries for every row of every bench at every corner, and the netlists used."""
    runs = run_folder(runs)
    check_corners(config, corners)

    entries, netlists = [], set()
    for bench in benches:
        rows = bench_rows(config, bench)
        if not rows:
            raise ResultError(f"no row of the configuration reads bench {bench}")
        for corner in corners:
            record = read_run(runs, f"{bench}.{corner}", bench, corner, [row["name"] for row in rows],
                              lambda where, corner=corner: where.split()[0] == corner)
            if kind := netlist_kind(record.folder):
                netlists.add((kind, bench))
            entries += judge_run(rows, bench, corner, record.values, record.log)
    return entries, netlists


# ==============================================================================
# Document
# ==============================================================================
def corner_lines(config, corners):
    by_name = {corner["name"]: corner for corner in config["corner"]}
    lines = []
    for name in corners:
        corner = by_name[name]
        passives = corner.get("res", "typ") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
        lines.append([name, corner.get("process", ""), number(corner.get("vdd", math.nan)),
                      number(corner.get("temp", math.nan)), passives])
    return lines


def against(corner):
    passives = {corner.get("res"), corner.get("cap")}
    return corner.get("process") == "ss" and passives == {"low"} or corner.get("process") == "ff" and passives == {"high"}


def passive_words(config, corners):
    chosen = [corner for corner in config["corner"] if corner["name"] in corners and against(corner)]
    if not chosen:
        return []
    named = " and ".join(f"{corner['name']} ({number(corner['vdd'])} V, {number(corner['temp'])} C)" for corner in chosen)
    return paragraph(
        f"The passives are set against the transistors in {named}. Slow transistors at low supply and "
        "0 C have the least headroom, and fast transistors at high supply and 70 C leak most on the "
        "nodes that pseudo-resistors hold, so those ends of supply and temperature are taken as the "
        "hardest. In the other corners the passives go with the transistors as in ss_cold and ff_hot, "
        "or are typical.")


def render(config, entries, netlists, benches, corners, command, label, root):
    columns = ["Bench", "Corner", "Row", "Limit", "Value", "Status"]
    widths = [12, 12, 20, 14, 12, 30]

    doc = title("Block benches at the corner crossings", "=", over=True)
    doc += provenance(
        command, label, "``signoff sim design/crossings.toml BENCH --corner CORNER --samples 0`` for every "
        "bench and corner", "scripts/crossings_table.py", "the values.csv of each run", netlist_words(netlists),
        lead="Each block's shortest testbench is run once, outside CI, at the corners where the ranges of "
             "process, supply and temperature of the specification cross.")

    doc += title("1 Corners", "=")
    doc += list_table("The crossing corners are listed below. Resistors and capacitors are typical "
                      "where the corner sets neither.",
                      ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                      corner_lines(config, corners), [18, 12, 14, 18, 38])
    doc += passive_words(config, corners)

    doc += title("2 Benches", "=")
    doc += list_table("The table names the testbench that stands for each block.", ["Bench", "Testbench"],
                      [[bench, deck_title(config, bench, root)] for bench in benches], [20, 80])

    open_entries = [entry for entry in entries if not entry.settled]
    doc += title("3 Rows missed or without a figure", "=")
    if open_entries:
        doc += list_table("These rows were missed or gave no figure at a crossing. A binding row missed "
                          "here must be mended, or kept as a listed case.", columns,
                          [[entry.bench, entry.corner, entry.row, entry.limit, entry.value, entry.status]
                           for entry in open_entries], widths)
    else:
        doc += paragraph("Every row with a limit was met at every crossing, and every reported figure "
                         "was produced.")

    doc += title("4 Results", "=")
    doc += list_table("The table gives every row of each bench at each crossing corner, with the worst "
                      "value of the run. Rows that the sign-off configuration holds at fewer corners are "
                      "judged here at every crossing too. A reported row has no limit.", columns,
                      [[entry.bench, entry.corner, entry.row, entry.limit, entry.value, entry.status]
                       for entry in entries], widths)
    return document(doc)


# ==============================================================================
# Command line
# ==============================================================================
def main(argv):
    parser = record_parser("crossings_table.py", __doc__, "folder of the runs BENCH.CORNER and their logs")
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    args = parser.parse_args(argv)
    benches, corners = args.benches.split(), args.corners.split()

    def build():
        config = load_config(args.config, args.root)
        entries, netlists = collect(config, args.runs, benches, corners)
        text = render(config, entries, netlists, benches, corners, args.command, run_label(args.root), args.root)
        missed = [entry for entry in entries if not entry.settled]
        return text, [f"{len(entries)} rows, {len(missed)} missed or without a figure",
                      *(f"{entry.bench} at {entry.corner}: {entry.row} {entry.value} {entry.status}"
                        for entry in missed)]

    return publish("crossings_table", args.out, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
