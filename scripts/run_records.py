# ==============================================================================
# run_records.py : signoff sim records and result documents
# ==============================================================================
"""Reading the records that signoff sim leaves, and writing them as reStructuredText."""

import csv
import datetime
import math
import argparse
import re
import subprocess
import textwrap
import tomllib
from pathlib import Path

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([^:]*?): (.*)$")


class ResultError(ValueError):
    """A run record or the configuration is missing or cannot be read."""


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


# ==============================================================================
# Run records
# ==============================================================================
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


def logged_rows(text):
    """{row: what signoff sim printed about it}."""
    return {match.group(1): f"{match.group(2)}: {match.group(3)}"
            for match in map(ROW_LINE.match, text.splitlines()) if match}


def run_failure(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("SIGNOFF ERROR") or "failed" in line]
    return (errors or lines or ["the run printed nothing"])[0]


def one_line(text):
    return " ".join(text.split())


def number(value):
    return f"{value:.4g}"


# ==============================================================================
# Document
# ==============================================================================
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


def netlist_kind(folder):
    """How a signoff sim run simulated its cells, read from the netlists it wrote.

    values.csv says "schematic" as soon as one cell has no layout, so the
    header lines of each run's cells.spice are read instead.
    """
    extracted = set()
    paths = sorted(Path(folder).glob("spec/*/*/cells.spice"))
    if not paths:
        return None
    for path in paths:
        try:
            extracted |= set(re.findall(r"^\* (\S+), extracted by ", path.read_text(), re.M))
        except (OSError, UnicodeDecodeError) as error:
            raise ResultError(f"cannot read {path}: {error}") from error
    if not extracted:
        return "schematic"
    return f"{', '.join(sorted(extracted))} extracted from its layout, the rest schematic"


def record_parser(prog, description, runs_help):
    """Command line shared by the table scripts; each adds its own options."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help=runs_help)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=".")
    return parser
