# ==============================================================================
# test_range.py : input range table from known run records
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import range_table  # noqa: E402
from range_table import Run  # noqa: E402

CONFIG = """\
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = 0

[[bench]]
name = "chain"
deck = "chain.sp"

[[spec]]
name   = "decode_30mv"
figure = "chain.bit_errors"
max    = 0
at     = {rf_peak = 0.030}

[[spec]]
name    = "decode_15mv"
figure  = "chain.bit_errors"
max     = 0
at      = {rf_peak = 0.015}
corners = ["tt"]

[[spec]]
name   = "margin_30mv"
figure = "chain.margin_sigma"
min    = 6

[[spec]]
name   = "supply_current"
figure = "chain.idd_ua"
max    = 10
"""
HEADER = "row,where,value,unit,netlist\n"
EXTRACTED = "* core, extracted by Magic\n.subckt core vdd vss\n.ends core\n* bias\n.subckt bias vdd vss\n.ends bias\n"
DECK_LOG = "bit_errors = 0\ntrip_slopes_mv_per_us = 6.25087 -10.9556\n"
RUN_LOG = "row decode_30mv, met on the schematic: 0 bits\n"
SWEEP = "0.03 0.1 0.3"
CORNERS = ["tt", "ss_cold"]


def values(corner, amplitude, errors=0, margin=9.5):
    where = f"{corner} rf_peak={amplitude}"
    lines = [f"decode_30mv,{where},{errors},bits,schematic", f"decode_15mv,{where},{errors},bits,schematic",
             f"supply_current,{where},5.46,uA,schematic"]
    if margin is not None:
        lines += [f"margin_30mv,{where},{margin},sigma,schematic"]
    return HEADER + "\n".join(lines) + "\n"


def write_run(runs, corner, amplitude, table, log):
    (runs / f"{corner}.{amplitude}.log").write_text(log)
    if table is None:
        return
    point = runs / f"{corner}.{amplitude}" / "spec" / "chain" / f"{corner}_rf_peak_{amplitude}"
    point.mkdir(parents=True)
    (point / "cells.spice").write_text(EXTRACTED)
    (point / "run.log").write_text(DECK_LOG)
    (point.parents[1] / "values.csv").write_text(table)


def project(tmp_path, changes=None):
    """A sweep of 30, 100 and 300 mV at tt and ss_cold, with the given runs replaced."""
    (tmp_path / "wurx.toml").write_text(CONFIG)
    runs = tmp_path / "runs"
    runs.mkdir()
    plan = {(corner, amplitude): (values(corner, amplitude), None) for corner in CORNERS
            for amplitude in SWEEP.split()}
    plan.update(changes or {})
    for (corner, amplitude), (table, log) in plan.items():
        write_run(runs, corner, amplitude, table, log or RUN_LOG)
    return range_table.load_config(tmp_path / "wurx.toml", tmp_path), runs


def known_project(tmp_path):
    return project(tmp_path, {
        ("tt", "0.1"): (values("tt", "0.1", margin=None),
                        "row margin_30mv, not measured: 1 of 1 runs gave no value: rxnoise found no trip\n"),
        ("tt", "0.3"): (values("tt", "0.3", errors=2, margin=-1.25), None),
        ("ss_cold", "0.1"): (None, "chain ss_cold rf_peak=0.1: void\nSIGNOFF ERROR: ngspice: timestep too small\n"),
    })


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
    return rows


def by_point(runs):
    return {(run.corner, run.amplitude): (run.errors, run.margin) for run in runs}


# ------------------------------------------------------------------ known table
def test_known_runs_give_known_table_and_rating(tmp_path):
    config, runs = known_project(tmp_path)
    found = range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)
    assert by_point(found) == {
        ("tt", 0.03): (0, 9.5), ("ss_cold", 0.03): (0, 9.5),
        ("tt", 0.1): (0, None), ("ss_cold", 0.1): (None, None),
        ("tt", 0.3): (2, -1.25), ("ss_cold", 0.3): (0, 9.5),
    }
    ratings = range_table.corner_ratings(found, CORNERS)
    assert ratings == {"tt": 0.1, "ss_cold": 0.03}
    assert range_table.rated_range(ratings) == 0.03

    text = range_table.render("signoff/wurx.toml", found, range_table.amplitudes(SWEEP), CORNERS, "make range",
                              ("abc1234+changes", "2000-01-01"))
    flat = " ".join(text.split())
    assert "``make range`` on commit abc1234+changes, 2000-01-01" in flat
    assert "the cell core is extracted from the layout that signoff/wurx.toml gives" in flat
    assert "The rated input range is 30 mV to 30 mV peak, the least over the corners (set by ss_cold)." in flat
    assert "failed: SIGNOFF ERROR: ngspice: timestep too small" in flat
    assert "margin failed: not measured: 1 of 1 runs gave no value: rxnoise found no trip" in flat
    assert "300 mV, 2 bit errors" in flat

    rows = table_rows(text.split("2 Bit errors and margin")[1])
    assert [cells[:5] for cells in rows] == [
        ["Amplitude (mV peak)", "Corner", "Bit errors", "Margin (sigma)", "Trip slopes (mV/us)"],
        ["30", "tt", "0", "9.5", "6.251, -10.96"], ["30", "ss_cold", "0", "9.5", "6.251, -10.96"],
        ["100", "tt", "0", "failed", "6.251, -10.96"], ["100", "ss_cold", "failed", "failed", ""],
        ["300", "tt", "2", "-1.25", "6.251, -10.96"], ["300", "ss_cold", "0", "9.5", "6.251, -10.96"],
    ]


def test_clean_sweep_says_where_it_ends(tmp_path):
    config, runs = project(tmp_path)
    found = range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)
    text = range_table.render("signoff/wurx.toml", found, range_table.amplitudes(SWEEP), CORNERS, "make range",
                              ("abc1234", "2000-01-01"))
    assert "The sweep ends there" in " ".join(text.split())


def test_no_rating_when_the_least_amplitude_fails(tmp_path):
    config, runs = project(tmp_path, {("ss_cold", "0.03"): (values("ss_cold", "0.03", errors=1), None)})
    found = range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)
    ratings = range_table.corner_ratings(found, CORNERS)
    assert ratings == {"tt": 0.3, "ss_cold": None}
    assert range_table.rated_range(ratings) is None
    assert "No input range can be rated" in range_table.range_words(ratings, [0.03, 0.1, 0.3])


# ------------------------------------------------------------------ largest and least
@pytest.mark.parametrize("reverse", [False, True])
def test_rating_is_order_free(reverse):
    runs = [Run("tt", 0.03, 0), Run("tt", 0.1, 0), Run("tt", 0.3, 3), Run("tt", 0.5, 0)]
    assert range_table.rated_amplitude(runs[::-1] if reverse else runs) == 0.1
    assert range_table.first_failure(runs[::-1] if reverse else runs).amplitude == 0.3


@pytest.mark.parametrize("ratings", [{"tt": 0.1, "ff_hot": 0.3}, {"ff_hot": 0.3, "tt": 0.1}])
def test_range_is_the_least_corner(ratings):
    assert range_table.rated_range(ratings) == 0.1


@pytest.mark.parametrize("numbers", [(0.0, 2.0), (2.0, 0.0)])
def test_repeated_figures_give_the_worst(numbers):
    table = {"decode_30mv": [(numbers[0], "tt rf_peak=0.1", "schematic")],
             "decode_15mv": [(numbers[1], "tt rf_peak=0.1", "schematic")]}
    assert range_table.figure_value(table, ["decode_30mv", "decode_15mv"], "", max) == (2.0, "")
    assert range_table.figure_value(table, ["decode_30mv", "decode_15mv"], "", min) == (0.0, "")


def test_sweep_order_does_not_change_the_table(tmp_path):
    config, runs = known_project(tmp_path)
    forward = range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)
    backward = range_table.collect(config, runs, range_table.amplitudes("0.3 0.1 0.03"), CORNERS[::-1])
    label = ("abc1234", "2000-01-01")
    assert by_point(forward) == by_point(backward)
    assert range_table.corner_ratings(forward, CORNERS) == range_table.corner_ratings(backward, CORNERS)
    first = range_table.render("c.toml", forward, range_table.amplitudes(SWEEP), CORNERS, "x", label)
    second = range_table.render("c.toml", backward, range_table.amplitudes(SWEEP), CORNERS, "x", label)
    assert first == second


# ------------------------------------------------------------------ bad records
@pytest.mark.parametrize("table", [
    "row;where;value\n",
    HEADER + "decode_30mv,tt rf_peak=0.1,none,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=0.1,nan,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=0.1,0,bits\n",
    HEADER + "decode_30mv,ss_cold rf_peak=0.1,0,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=0.3,0,bits,schematic\n",
    HEADER + "decode_30mv,tt,0,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=fast,0,bits,schematic\n",
    HEADER + "other,tt rf_peak=0.1,0,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=0.1,1.5,bits,schematic\n",
    HEADER + "decode_30mv,tt rf_peak=0.1,-1,bits,schematic\n",
])
def test_garbled_values_fail(tmp_path, table):
    config, runs = project(tmp_path, {("tt", "0.1"): (table, None)})
    with pytest.raises(range_table.ResultError):
        range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)


@pytest.mark.parametrize("text", ["", "0.03 fast", "0.03 0", "0.03 -0.1", "0.03 inf", "0.1 0.10"])
def test_garbled_sweep_fails(text):
    with pytest.raises(range_table.ResultError):
        range_table.amplitudes(text)


@pytest.mark.parametrize("line", ["trip_slopes_mv_per_us = 6.25\n", "trip_slopes_mv_per_us = 6.25 fast\n",
                                  "trip_slopes_mv_per_us = nan 1\n"])
def test_garbled_trip_slopes_fail(tmp_path, line):
    config, runs = project(tmp_path)
    deck_log = next(runs.glob("tt.0.1/spec/chain/*/run.log"))
    deck_log.write_text("bit_errors = 0\n" + line)
    with pytest.raises(range_table.ResultError):
        range_table.collect(config, runs, range_table.amplitudes(SWEEP), CORNERS)


def test_missing_records_fail(tmp_path):
    config, runs = project(tmp_path)
    sweep = range_table.amplitudes(SWEEP)
    (runs / "ss_cold.0.3.log").unlink()
    with pytest.raises(range_table.ResultError):
        range_table.collect(config, runs, sweep, CORNERS)
    with pytest.raises(range_table.ResultError):
        range_table.collect(config, runs, range_table.amplitudes("0.03"), ["nocorner"])
    with pytest.raises(range_table.ResultError):
        range_table.collect(config, tmp_path / "none", sweep, CORNERS)
    with pytest.raises(range_table.ResultError):
        range_table.load_config(tmp_path / "none.toml", tmp_path)

    bare = {**config, "spec": [row for row in config["spec"] if row["figure"] != "chain.margin_sigma"]}
    with pytest.raises(range_table.ResultError):
        range_table.collect(bare, runs, range_table.amplitudes("0.03"), ["tt"])

    out = tmp_path / "out.rst"
    assert range_table.main(["--config", str(tmp_path / "wurx.toml"), "--runs", str(runs), "--amplitudes", SWEEP,
                             "--corners", " ".join(CORNERS), "--command", "x", "--out", str(out),
                             "--root", str(tmp_path)]) == 1
    assert not out.exists()
