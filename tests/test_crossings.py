# ==============================================================================
# test_crossings.py : crossing table from known run records
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossings_table  # noqa: E402

CONFIG = """\
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_passlow"
process = "ss"
vdd     = 1.62
temp    = 0
res     = "low"
cap     = "low"

[[bench]]
name = "amp"
deck = "amp.sp"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 40
unit   = "dB"

[[spec]]
name   = "leak"
figure = "amp.leak_pa"
max    = 10
unit   = "pA"

[[spec]]
name    = "gbw"
figure  = "amp.gbw_mhz"
stretch = true
unit    = "MHz"

[[spec]]
name    = "spread"
figure  = "amp.step_mv"
samples = 20
stretch = true
unit    = "mV"
"""
HEADER = "row,where,value,unit,netlist\n"


def project(tmp_path, values, log="row gain, met on the schematic: 45 dB\n",
            cells="* The cells of bench amp\n* amp\n.subckt amp a b\n.ends amp\n"):
    (tmp_path / "amp.sp").write_text("* amp : open-loop gain of a test amplifier\n.end\n")
    (tmp_path / "limits.toml").write_text(CONFIG)
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n')
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "amp.ss_passlow.log").write_text(log)
    if values is not None:
        table = runs / "amp.ss_passlow" / "spec"
        table.mkdir(parents=True)
        (table / "values.csv").write_text(values)
        (table / "amp" / "ss_passlow").mkdir(parents=True)
        (table / "amp" / "ss_passlow" / "cells.spice").write_text(cells)
    return crossings_table.load_config(tmp_path / "top.toml", tmp_path), runs


def statuses(entries):
    return {entry.row: (entry.value, entry.status) for entry in entries}


def test_extracted_cell_is_named(tmp_path):
    config, runs = project(tmp_path, HEADER + "gain,ss_passlow,45,dB,schematic\n",
                           cells="* The cells of bench amp\n* core, extracted by Magic\n")
    _, netlists = crossings_table.collect(config, runs, ["amp"], ["ss_passlow"])
    assert netlists == {("core extracted from its layout, the rest schematic", "amp")}
    assert "core extracted from its layout" in crossings_table.netlist_words(netlists)


def test_known_values_give_known_table(tmp_path):
    config, runs = project(tmp_path, HEADER + "gain,ss_passlow,45,dB,schematic\n"
                                               "leak,ss_passlow,12.5,pA,schematic\n"
                                               "gbw,ss_passlow,-4.2,MHz,schematic\n")
    entries, netlists = crossings_table.collect(config, runs, ["amp"], ["ss_passlow"])
    assert statuses(entries) == {
        "gain": ("45 dB", "met"),
        "leak": ("12.5 pA", "missed"),
        "gbw": ("-4.2 MHz", "reported"),
        "spread": ("", "not run: a mismatch row, left out by --samples 0"),
    }
    assert netlists == {("schematic", "amp")}

    text = crossings_table.render(config, entries, netlists, ["amp"], ["ss_passlow"], "make crossings",
                                  ("abc1234+changes", "2000-01-01"), tmp_path)
    text = " ".join(text.split())
    assert "``make crossings`` on commit abc1234+changes, 2000-01-01" in text
    assert "Every figure is a schematic simulation" in text
    assert "open-loop gain of a test amplifier" in text
    assert "ss_passlow (1.62 V, 0 C)" in text
    missed = text.split("3 Rows missed")[1].split("4 Results")[0]
    assert "leak" in missed and "gain" not in missed


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_is_order_free(values):
    assert crossings_table.worst({"max": 4}, values) == 5.0
    assert crossings_table.worst({"min": 4}, values) == 3.0
    assert crossings_table.worst({}, [-value for value in values]) == -5.0


def test_limits_are_inclusive():
    assert crossings_table.status({"max": 10}, 10.0) == "met"
    assert crossings_table.status({"min": 55}, 54.99) == "missed"
    assert crossings_table.status({"min": 55, "stretch": True}, 54.0) == "missed (stretch)"


def test_failed_run_is_written_with_its_reason(tmp_path):
    config, runs = project(tmp_path, None, log="SIGNOFF ERROR: ngspice: timestep too small\n")
    entries, _ = crossings_table.collect(config, runs, ["amp"], ["ss_passlow"])
    assert statuses(entries)["gain"] == ("", "failed: SIGNOFF ERROR: ngspice: timestep too small")


def test_row_without_value_keeps_the_logged_reason(tmp_path):
    log = "row leak, not measured: 1 of 1 runs gave no value: the measure i_p200 found nothing\n"
    config, runs = project(tmp_path, HEADER + "gain,ss_passlow,45,dB,schematic\n", log=log)
    entries, _ = crossings_table.collect(config, runs, ["amp"], ["ss_passlow"])
    assert statuses(entries)["leak"][1] == "failed: not measured: 1 of 1 runs gave no value: the measure i_p200 found nothing"


@pytest.mark.parametrize("values", [
    "row;where;value\n",
    HEADER + "gain,ss_passlow,fast,dB,schematic\n",
    HEADER + "gain,ss_passlow,nan,dB,schematic\n",
    HEADER + "gain,ss_passlow,45,dB\n",
    HEADER + "gain,tt,45,dB,schematic\n",
    HEADER + "other,ss_passlow,45,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    config, runs = project(tmp_path, values)
    with pytest.raises(crossings_table.ResultError):
        crossings_table.collect(config, runs, ["amp"], ["ss_passlow"])


def test_missing_records_fail(tmp_path):
    config, runs = project(tmp_path, HEADER)
    with pytest.raises(crossings_table.ResultError):
        crossings_table.collect(config, runs, ["amp"], ["tt"])
    with pytest.raises(crossings_table.ResultError):
        crossings_table.collect(config, tmp_path / "none", ["amp"], ["ss_passlow"])
    with pytest.raises(crossings_table.ResultError):
        crossings_table.load_config(tmp_path / "none.toml", tmp_path)
    out = tmp_path / "out.rst"
    assert crossings_table.main(["--config", str(tmp_path / "top.toml"), "--runs", str(runs), "--benches", "amp",
                                 "--corners", "nocorner", "--command", "x", "--out", str(out),
                                 "--root", str(tmp_path)]) == 1
    assert not out.exists()
