# ==============================================================================
# summary_table.py : results of sign-off runs as one datasheet table
# ==============================================================================
"""Write the datasheet's table of results from the values of sign-off runs.

Each run is given as LABEL=FOLDER=CONFIG, where FOLDER holds spec/values.csv
of a `signoff run` or `signoff sim` of the configuration CONFIG, whose rows,
with its included limits, give the words and bars. For every row and
point of a run the table gives the least and the greatest value over the
corners, with the corner, and the value at tt.
"""

import argparse
import csv
import math
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

HEADER = ("Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status", "Netlist", "Run")


def load_rows(configs):
    """{row name: spec table} of the configurations and their includes."""
    rows = {}
    for config in configs:
        pending = [Path(config)]
        while pending:
            path = pending.pop()
            try:
                data = tomllib.loads(path.read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise ValueError(f"cannot read {path}: {error}") from error
            if "include" in data:
                pending.append(Path(data["include"]))
            for spec in data.get("spec", []):
                rows.setdefault(spec["name"], spec)
    return rows


def read_values(folder):
    """Rows of one run's values.csv, in their order."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path} has no rows of row, where, value, unit and netlist")
    return records


def split_where(where):
    """(corner, point) of a values.csv 'where', such as 'tt rf_peak=0.02'.

    A mismatch sample ('tt sample 3') is its own corner of the row's one
    point.
    """
    parts = where.split()
    if not parts:
        raise ValueError("an empty 'where'")
    if len(parts) == 3 and parts[1] == "sample":
        return f"sample {parts[2]}", ""
    return parts[0], " ".join(parts[1:])


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite figure")
    return value


def shown(value):
    return f"{value:.4g}"


def limit_words(spec):
    if spec.get("stretch"):
        return "reported" if "min" not in spec and "max" not in spec else "stretch"
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} min")
    if "max" in spec:
        parts.append(f"{spec['max']:g} max")
    return ", ".join(parts)


def status(spec, least, most):
    """met or missed against the row's bars, over every corner."""
    if "min" not in spec and "max" not in spec:
        return "reported"
    held = ("min" not in spec or least >= spec["min"]) and ("max" not in spec or most <= spec["max"])
    words = "met" if held else "missed"
    return words + " (stretch)" if spec.get("stretch") else words


def lines(runs, rows):
    """Table lines: one for each row and point of each run."""
    table = []
    for label, records in runs:
        groups = OrderedDict()
        for record in records:
            corner, point = split_where(record["where"])
            key = (record["row"], point)
            groups.setdefault(key, []).append((corner, number(record["value"]), record))
        for (name, point), values in groups.items():
            if name not in rows:
                raise ValueError(f"row {name} of run {label} is in no configuration")
            spec = rows[name]
            least = min(values, key=lambda item: item[1])
            most = max(values, key=lambda item: item[1])
            typical = [value for corner, value, _ in values if corner == "tt"]
            words = spec.get("about", name) + (f" ({point})" if point else "")
            many = len(values) > 1 and least[1] != most[1]
            table.append((words,
                          shown(least[1]) + (f" ({least[0]})" if many else ""),
                          shown(typical[0]) if len(typical) == 1 else "",
                          shown(most[1]) + (f" ({most[0]})" if many else ""),
                          values[0][2]["unit"], limit_words(spec), status(spec, least[1], most[1]),
                          values[0][2]["netlist"], label))
    return table


def rst(table, note):
    out = [note, "", ".. list-table::", "   :header-rows: 1", ""]
    for entry in [HEADER] + table:
        for index, cell in enumerate(entry):
            out.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(out) + "\n"


def markdown(table, note):
    out = [note, "", "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for entry in table:
        out.append("| " + " | ".join(cell.replace("|", "/") for cell in entry) + " |")
    return "\n".join(out) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER=CONFIG: a run's output folder and its configuration")
    parser.add_argument("--note", required=True, help="the sentence that names the runs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--markdown", action="store_true", help="a Markdown table in place of reStructuredText")
    args = parser.parse_args(argv)
    try:
        table = []
        for item in args.runs:
            parts = item.split("=")
            if len(parts) != 3 or not all(parts):
                raise ValueError(f"{item} is not LABEL=FOLDER=CONFIG")
            label, folder, config = parts
            table += lines([(label, read_values(folder))], load_rows([config]))
        text = markdown(table, args.note) if args.markdown else rst(table, args.note)
    except (ValueError, KeyError) as error:
        print(f"summary_table: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    mark = ("<!-- generated by scripts/summary_table.py from the runs named below; not edited by hand -->"
            if args.markdown else
            ".. generated by scripts/summary_table.py from the runs named below; not edited by hand")
    args.out.write_text(mark + "\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
