# ==============================================================================
# results_table.py : run records and result tables
# ==============================================================================
"""Reading the records that signoff sim leaves, and writing them as reStructuredText."""

import argparse
import csv
import dataclasses
import datetime
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([^:]*?): (.*)$")
PRINTED_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by ", re.M)


class ResultError(ValueError):
    """A run record or the configuration is missing or cannot be read."""


@dataclasses.dataclass
class RunRecord:
    folder: Path
    log: str
    values: dict | None


# ==============================================================================
# Configuration
# ==============================================================================
def load_config(path, root):
    """Corners, benches and rows of a configuration and of every file it includes."""
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResultError(f"cannot read the configuration {path}: {error}") from error

    merged = {"corner": [], "bench": [], "spec": []}
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(Path(root) / name, root)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += settings.get(key, [])
    return merged


def check_corners(config, corners):
    known = {corner.get("name") for corner in config["corner"]}
    if missing := [corner for corner in corners if corner not in known]:
        raise ResultError(f"the configuration has no corner {', '.join(missing)}")


def bench_rows(config, bench):
    return [row for row in config["spec"] if row.get("figure", "").rpartition(".")[0] == bench]


# ==============================================================================
# Run records
# ==============================================================================
def run_folder(runs):
    runs = Path(runs)
    if not runs.is_dir():
        raise ResultError(f"there is no run folder {runs}")
    return runs


def read_log(path, about, errors="strict"):
    try:
        return Path(path).read_text(errors=errors)
    except (OSError, UnicodeDecodeError) as error:
        raise ResultError(f"no record of {about}: {error}") from error


def read_values(path):
    """{row: [(value, where, netlist)]} from the values.csv that signoff sim leaves."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ResultError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUE_COLUMNS:
        raise ResultError(f"{path}: the first line must be {','.join(VALUE_COLUMNS)}")

    found = {}
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise ResultError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        name, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ResultError(f"{path}:{line_number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name:
            raise ResultError(f"{path}:{line_number}: no finite value for row {name!r}")
        found.setdefault(name, []).append((value, where, netlist))
    return found


def read_run(runs, name, bench, at, rows=None, placed=None, errors="strict"):
    """The log of run NAME in runs and its values.csv (None when it left none).

    Every row of values.csv must be one of rows, and placed(where) must hold
    for every point it was run at, when those are given.
    """
    runs = Path(runs)
    log = read_log(runs / f"{name}.log", f"{bench} at {at}", errors)
    table = runs / name / "spec" / "values.csv"
    values = read_values(table) if table.exists() else None
    for row, found in (values or {}).items():
        if rows is not None and row not in rows:
            raise ResultError(f"{table}: row {row} is no row of bench {bench}")
        for _, where, _ in found:
            if placed is not None and not placed(where):
                raise ResultError(f"{table}: row {row} was run at {where!r}, not at {at}")
    return RunRecord(runs / name, log, values)


def logged_rows(text):
    """{row: what signoff sim printed about it}."""
    return {match.group(1): f"{match.group(2)}: {match.group(3)}"
            for match in map(ROW_LINE.match, text.splitlines()) if match}


def run_failure(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("SIGNOFF ERROR") or "failed" in line]
    return (errors or lines or ["the run printed nothing"])[0]


def row_value(values, names, log, pick):
    """(value, reason): pick over the values of the named rows, or the reason there is none.

    A run without values.csv failed as a whole, and the first error that
    signoff sim printed is its reason. A row without a value keeps what
    signoff sim printed about that row.
    """
    numbers = [value for name in names for value, _, _ in (values or {}).get(name, [])]
    if numbers:
        return pick(numbers), ""
    if values is None:
        return None, one_line(run_failure(log))
    logged = logged_rows(log)
    reasons = [logged[name] for name in names if name in logged]
    return None, one_line(reasons[0] if reasons else "no value in values.csv")


def printed_values(text):
    """{name: value} of the 'name = number' lines of a log, the last line winning.

    Names are lowered, and a value that is no number reads as nan.
    """
    found = {}
    for match in map(PRINTED_LINE.match, text.splitlines()):
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                found[match.group(1).lower()] = math.nan
    return found


def extracted_cells(folder, pattern="spec/*/*/cells.spice"):
    """Cells that a run simulated from their extracted layout, or None if it left no netlist.

    values.csv marks a run "schematic" as soon as one cell has no layout, so
    the header lines of the cells.spice that signoff sim wrote are read instead.
    """
    paths = sorted(Path(folder).glob(pattern))
    if not paths:
        return None
    cells = set()
    for path in paths:
        try:
            cells |= set(EXTRACTED_LINE.findall(path.read_text()))
        except (OSError, UnicodeDecodeError) as error:
            raise ResultError(f"cannot read {path}: {error}") from error
    return frozenset(cells)


def netlist_kind(folder):
    """How a run simulated its cells, or None if it left no netlist."""
    cells = extracted_cells(folder)
    if cells is None:
        return None
    if not cells:
        return "schematic"
    return f"{', '.join(sorted(cells))} extracted from its layout, the rest schematic"


# ==============================================================================
# Document
# ==============================================================================
def one_line(text):
    return " ".join(text.split())


def number(value):
    return f"{value:.4g}"


def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 88, break_on_hyphens=False) + [""]


def list_table(intro, header, lines, widths):
    out = [*paragraph(intro), ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        out.append(f"   * - {rst_text(cells[0]) or ' '}")
        out += [f"     - {rst_text(cell) or ' '}" for cell in cells[1:]]
    return out + [""]


def title(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def run_label(root):
    """(commit, date) of the tree in root, the commit marked +changes when the tree is dirty."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultError(f"cannot name the commit: {error}") from error
    return commit + "+changes" * bool(dirty), datetime.date.today().isoformat()


def netlist_words(netlists):
    """A sentence on the netlists, from (kind, bench) pairs of netlist_kind."""
    kinds = {}
    for kind, bench in sorted(netlists):
        kinds.setdefault(kind, []).append(bench)
    if set(kinds) <= {"schematic"}:
        return ("Every figure is a schematic simulation (transistors with junction areas and "
                "estimated wire loads, no extracted layout).")
    parts = [f"{kind} for {', '.join(benches)}" for kind, benches in kinds.items()]
    return "The figures come from these netlists, read from the netlist of each run: " + "; ".join(parts) + "."


def provenance(command, label, runs, script, sources, netlists="", lead=""):
    """The paragraph that names the command, commit and date behind a table file."""
    commit, date = label
    return paragraph(
        f"{lead} The figures below come from ``{command}`` on commit {commit}, {date}, which runs {runs}. "
        f"{netlists} This file is generated by {script} from {sources} and is not edited by hand.")


def document(lines):
    return "\n".join(lines).rstrip() + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def record_parser(prog, description, runs_help):
    """Command line shared by the table scripts; each adds its own options."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help=runs_help)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=".")
    return parser


def publish(prog, out, build):
    """Write the text that build() returns with its summary lines, or say why there is none.

    Nothing is written when a record is missing or garbled, and the exit
    status is then 1.
    """
    try:
        text, summary = build()
    except ResultError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"{prog}: {summary[0]}; wrote {out}")
    for line in summary[1:]:
        print(f"  {line}")
    return 0
