# ==============================================================================
# test_range.py : adaptive input range table from known run records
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
name = "adaptive"
deck = "adaptive.sp"
"""
RECORDS = """\
include = "wurx.toml"

[[bench]]
name = "adaptshift"
deck = "adaptshift.sp"
"""
HEADER    = "row,where,value,unit,netlist\n"
EXTRACTED = "* The cells of bench adaptive\n* core, extracted by Magic\n.subckt core vdd vss\n.ends core\n"
SENT      = "001011001100"
SWEEP     = "0.02 0.1 0.5"
CORNERS   = ["tt", "ss_cold"]
LABEL     = ("abc1234+changes", "2000-01-01")


def deck_log(errors=0, decoded=SENT, rise=1.25, fall=2.5, stray=0, extra=""):
    return (f"Circuit: * adaptive : wake pattern in the adaptive threshold mode\n"
            f"t_done               =  3.545000e-03 targ=  3.545000e-03 trig=  0.000000e+00\n"
            f"bit_errors = {errors}\nidd_ua = 5.46\ncal_step_mv = 0.21\nlowest_one_mv = 21.5\n"
            f"highest_zero_mv = -18.25\nidle_zero_mv = -20\nfirst_one_mv = 22\n"
            f"latency_rise_us = {rise}\nlatency_fall_us = {fall}\nlatency_us = {max(rise, fall)}\n"
            f"stray_edges = {stray}\nthr_code = 0\nupper_trip_mv = 1.5\nlower_trip_mv = 1.5\n"
            f"trip_slopes_mv_per_us = 6.25 -10.9\ndecoded bits {decoded}, sent {SENT}\n{extra}")


def post_log(one=9.5, zero=8.25, idle=11.0, first=10.5):
    return (f"state_bb_mv = 400.2\nstate_inm_mv = 401.1\nnoise_sigma_mv = 0.5\nmargin_one_sigma = {one}\n"
            f"margin_zero_sigma = {zero}\nmargin_sigma = {min(one, zero)}\nmargin_idle_sigma = {idle}\n"
            f"margin_first_sigma = {first}\n")


def signoff_log(bench, corner, amplitude, status=0):
    return (f"{bench} {corner} rf_peak={amplitude}: bit_errors=0 idd_ua=5.46\n"
            f"Not a sign-off. Extracted netlists; runs in build/range\nsignoff sim exit status {status}\n")


def clean(bench, corner, amplitude):
    return {"log": signoff_log(bench, corner, amplitude), "deck": deck_log(), "post": post_log()}


def write_run(runs, name, bench, corner, amplitude, run):
    (runs / f"{name}.log").write_text(run["log"])
    if run.get("deck") is None:
        return
    (runs / name / "spec").mkdir(parents=True)
    (runs / name / "spec" / "values.csv").write_text(run.get("values", HEADER))
    point = runs / name / "spec" / bench / run.get("point", f"{corner}_rf_peak_{amplitude}")
    point.mkdir(parents=True)
    (point / "cells.spice").write_text(EXTRACTED)
    (point / "run.log").write_text(run["deck"])
    if run.get("post") is not None:
        (point / "post.log").write_text(run["post"])


def plan(changes):
    """Clean runs at 20, 100 and 500 mV at tt and ss_cold and with the early clock, then the changes."""
    runs = {}
    for amplitude in SWEEP.split():
        for corner in CORNERS:
            runs[f"{corner}.{amplitude}"] = ("adaptive", corner, amplitude, clean("adaptive", corner, amplitude))
        runs[f"shift.tt.{amplitude}"] = ("adaptshift", "tt", amplitude, clean("adaptshift", "tt", amplitude))
    for name, change in changes.items():
        bench, corner, amplitude, run = runs[name]
        runs[name] = (bench, corner, amplitude, None if change is None else run | change)
    return runs


def project(tmp_path, changes=None):
    (tmp_path / "wurx.toml").write_text(CONFIG)
    (tmp_path / "records.toml").write_text(RECORDS)
    runs = tmp_path / "runs"
    runs.mkdir()
    for name, (bench, corner, amplitude, run) in plan(changes or {}).items():
        if run is not None:
            write_run(runs, name, bench, corner, amplitude, run)
    configs = ((range_table.load_config(tmp_path / "wurx.toml", tmp_path), "signoff/wurx.toml"),
               (range_table.load_config(tmp_path / "records.toml", tmp_path), "design/records.toml"))
    return configs, runs


def collect(configs, runs, sweep=SWEEP, corners=CORNERS):
    return range_table.collect(configs, runs, range_table.amplitudes(sweep), corners)


KNOWN = {
    "tt.0.5": {"deck": deck_log(errors=1, decoded="001011001110")},
    "ss_cold.0.02": {"post": post_log(one=4.25, zero=7.5)},
    "ss_cold.0.5": {"log": "SIGNOFF ERROR: ngspice: timestep too small\nsignoff sim exit status 1\n", "deck": None},
    "shift.tt.0.1": {"deck": deck_log(fall=3.875, stray=2)},
}


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
    return rows


def by_point(runs):
    return {(run.label, run.amplitude): (run.errors, run.margin, run.latency, run.stray) for run in runs}


# ------------------------------------------------------------------ known table
def test_known_runs_give_known_table_and_rating(tmp_path):
    configs, runs = project(tmp_path, KNOWN)
    found = collect(configs, runs)
    early = range_table.EARLY_LABEL
    assert by_point(found) == {
        ("tt", 0.02): (0, 8.25, 2.5, 0), ("ss_cold", 0.02): (0, 4.25, 2.5, 0), (early, 0.02): (0, 8.25, 2.5, 0),
        ("tt", 0.1): (0, 8.25, 2.5, 0), ("ss_cold", 0.1): (0, 8.25, 2.5, 0), (early, 0.1): (0, 8.25, 3.875, 2),
        ("tt", 0.5): (1, 8.25, 2.5, 0), ("ss_cold", 0.5): (None, None, None, None), (early, 0.5): (0, 8.25, 2.5, 0),
    }

    text = range_table.render(("signoff/wurx.toml", "design/records.toml"), found, range_table.amplitudes(SWEEP),
                              CORNERS, "make range", LABEL)
    flat = " ".join(text.split())
    assert "``make range`` on commit abc1234+changes, 2000-01-01" in flat
    assert "``signoff sim signoff/wurx.toml adaptive --corner CORNER --at rf_peak=AMPLITUDE -j 1``" in flat
    assert "``signoff sim design/records.toml adaptshift --corner tt --at rf_peak=AMPLITUDE -j 1``" in flat
    assert "generated by scripts/range_table.py" in flat and "not edited by hand" in flat
    assert "core extracted from its layout, the rest schematic for adaptive, adaptshift" in flat

    assert "Over the corners tt and ss_cold the rated input range is 100 mV peak only." in flat
    assert ("At tt the rated range is 20 to 100 mV peak. The bars are missed at 500 mV (1 bit error).") in flat
    assert ("At ss_cold the rated range is 100 mV peak only. The bars are missed at 20 mV (margin 4.25 sigma) "
            "and 500 mV (failed: SIGNOFF ERROR: ngspice: timestep too small).") in flat
    assert ("At tt with the clock 2.5 us early the rated range is 20 mV peak only. The bars are missed at "
            "100 mV (latency 3.875 us; 2 stray edges).") in flat

    rows = table_rows(text.split("2 Runs")[1].split("3 Rated range")[0])
    assert rows[0][:8] == ["Amplitude (mV peak)", "Corner", "Bit errors", "Decoded bits", "Least margin (sigma)",
                           "One, zero, idle (sigma)", "Latency rise, fall (us)", "Stray edges"]
    assert [cells[:8] for cells in rows[1:10]] == [
        ["20", "tt", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
        ["20", "ss_cold", "0", SENT, "4.25", "4.25, 7.5, 11", "1.25, 2.5", "0"],
        ["20", "tt, clock 2.5 us early", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
        ["100", "tt", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
        ["100", "ss_cold", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
        ["100", "tt, clock 2.5 us early", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 3.875", "2"],
        ["500", "tt", "1", "001011001110", "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
        ["500", "ss_cold", "failed", "", "", "", "", ""],
        ["500", "tt, clock 2.5 us early", "0", SENT, "8.25", "9.5, 8.25, 11", "1.25, 2.5", "0"],
    ]
    assert rows[8][8] == "SIGNOFF ERROR: ngspice: timestep too small"
    assert len(rows) == 10 + 9


def test_clean_sweep_is_rated_over_its_span(tmp_path):
    configs, runs = project(tmp_path)
    found = collect(configs, runs)
    text = range_table.render(("a.toml", "b.toml"), found, range_table.amplitudes(SWEEP), CORNERS, "x", LABEL)
    flat = " ".join(text.split())
    assert "Over the corners tt and ss_cold the rated input range is 20 to 500 mV peak." in flat
    assert flat.count("Every run meets every bar.") == 3


def test_run_that_decoded_nothing_is_written_as_failed(tmp_path):
    reason = "decode: the search had not ended two bits before the pattern"
    configs, runs = project(tmp_path, {"tt.0.1": {"deck": f"Circuit: * adaptive\nidd_ua = 5\n{reason}\n",
                                                  "post": None}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("tt", 0.1))
    assert run.misses() == [f"failed: {reason}"]
    assert range_table.run_line(run)[2] == "failed" and range_table.run_line(run)[-1] == reason


def test_run_without_margin_keeps_the_reason(tmp_path):
    reason = "rxnoise: no margin, the run printed no upper_trip_mv, lower_trip_mv"
    configs, runs = project(tmp_path, {"ss_cold.0.1": {"post": f"noise_sigma_mv = 0.5\n{reason}\n"}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("ss_cold", 0.1))
    assert run.margin is None and run.errors == 0
    assert run.misses() == [f"no margin, {reason}"]


def test_failed_run_with_a_folder_is_still_failed(tmp_path):
    log = "adaptive tt rf_peak=0.1: ngspice: timestep too small; see run.log\nsignoff sim exit status 1\n"
    configs, runs = project(tmp_path, {"tt.0.1": {"log": log}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("tt", 0.1))
    assert run.failure == "adaptive tt rf_peak=0.1: ngspice: timestep too small; see run.log"


# ------------------------------------------------------------------ worst of unequal values
@pytest.mark.parametrize("one, zero", [(4.5, 9.0), (9.0, 4.5)])
def test_least_margin_is_order_free(tmp_path, one, zero):
    configs, runs = project(tmp_path, {"tt.0.1": {"post": post_log(one=one, zero=zero)}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("tt", 0.1))
    assert run.margin == 4.5
    assert run.misses() == ["margin 4.5 sigma"]


@pytest.mark.parametrize("rise, fall", [(2.0, 3.75), (3.75, 2.0)])
def test_longest_latency_is_order_free(tmp_path, rise, fall):
    configs, runs = project(tmp_path, {"tt.0.1": {"deck": deck_log(rise=rise, fall=fall)}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("tt", 0.1))
    assert run.latency == 3.75
    assert run.misses() == ["latency 3.75 us"]


@pytest.mark.parametrize("first, last", [(3, 0), (0, 3)])
def test_last_printed_value_wins(tmp_path, first, last):
    deck = deck_log().replace("stray_edges = 0\n", f"stray_edges = {first}\nstray_edges = {last}\n")
    configs, runs = project(tmp_path, {"tt.0.1": {"deck": deck}})
    run = next(run for run in collect(configs, runs) if (run.label, run.amplitude) == ("tt", 0.1))
    assert run.stray == last


@pytest.mark.parametrize("reverse", [False, True])
def test_rated_span_is_order_free(reverse):
    sweep = [0.02, 0.03, 0.045, 0.06, 0.1]
    assert range_table.rated_span(sweep[::-1] if reverse else sweep, {0.02, 0.045, 0.06, 0.1}) == (0.045, 0.1)
    assert range_table.rated_span(sweep[::-1] if reverse else sweep, {0.03, 0.06}) == (0.03, 0.03)
    assert range_table.rated_span(sweep, set()) is None


def test_sweep_order_does_not_change_the_table(tmp_path):
    configs, runs = project(tmp_path, KNOWN)
    forward = collect(configs, runs)
    backward = collect(configs, runs, "0.5 0.1 0.02")
    assert by_point(forward) == by_point(backward)
    first = range_table.render(("a", "b"), forward, range_table.amplitudes(SWEEP), CORNERS, "x", LABEL)
    second = range_table.render(("a", "b"), backward, range_table.amplitudes("0.5 0.1 0.02"), CORNERS, "x", LABEL)
    assert first == second


def test_bars_are_inclusive():
    figures = {"bit_errors": 0, "stray_edges": 0, "latency_rise_us": 3.5, "latency_fall_us": 1.0,
               "margin_one_sigma": 6.0, "margin_zero_sigma": 8.0}
    assert Run("tt", 0.1, figures=figures).misses() == []
    assert Run("tt", 0.1, figures=figures | {"margin_idle_sigma": 5.9}).misses() == ["margin 5.9 sigma"]


# ------------------------------------------------------------------ bad records
GARBLED = [
    {"log": "adaptive tt rf_peak=0.1: bit_errors=0\n"},
    {"deck": deck_log().replace("bit_errors = 0", "bit_errors = fast")},
    {"deck": deck_log(errors=1.5)},
    {"deck": deck_log(errors=1)},
    {"deck": deck_log(decoded="00101100110")},
    {"deck": deck_log(decoded="0010110011x0")},
    {"deck": deck_log().replace(f"sent {SENT}", "sent 001011001101")},
    {"deck": deck_log().replace(f"decoded bits {SENT}, sent {SENT}\n", "")},
    {"deck": deck_log().replace("stray_edges = 0\n", "")},
    {"deck": deck_log(stray=-1)},
    {"deck": deck_log(rise=-0.5)},
    {"deck": deck_log().replace("latency_us = 2.5", "latency_us = 9")},
    {"deck": deck_log().replace("idd_ua = 5.46", "idd_ua = nan")},
    {"post": post_log().replace("margin_zero_sigma = 8.25\n", "")},
    {"post": post_log().replace("margin_sigma = 8.25", "margin_sigma = 9.5")},
    {"point": "tt_rf_peak_0.5"},
    {"point": "ss_cold_rf_peak_0.1"},
    {"values": HEADER + "decode,tt rf_peak=0.1,0,bits,layout\n"},
    {"values": "row;where;value\n"},
]


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_records_fail(tmp_path, change):
    configs, runs = project(tmp_path, {"tt.0.1": change})
    with pytest.raises(range_table.ResultError):
        collect(configs, runs)


def test_stray_point_folder_fails(tmp_path):
    configs, runs = project(tmp_path)
    (runs / "tt.0.1" / "spec" / "adaptive" / "tt_rf_peak_0.5").mkdir()
    with pytest.raises(range_table.ResultError):
        collect(configs, runs)


@pytest.mark.parametrize("text", ["", "0.03 fast", "0.03 0", "0.03 -0.1", "0.03 inf", "0.1 0.10"])
def test_garbled_sweep_fails(text):
    with pytest.raises(range_table.ResultError):
        range_table.amplitudes(text)


def test_missing_records_fail(tmp_path):
    configs, runs = project(tmp_path, {"ss_cold.0.5": None})
    with pytest.raises(range_table.ResultError):
        collect(configs, runs)
    with pytest.raises(range_table.ResultError):
        collect(configs, runs, "0.02", ["nocorner"])
    with pytest.raises(range_table.ResultError):
        collect(configs, runs, "0.02", [])
    with pytest.raises(range_table.ResultError):
        collect(configs, tmp_path / "none", "0.02")
    with pytest.raises(range_table.ResultError):
        range_table.load_config(tmp_path / "none.toml", tmp_path)

    (runs / "shift.tt.0.02.log").unlink()
    with pytest.raises(range_table.ResultError):
        collect(configs, runs, "0.02")

    bare = ((configs[0][0], "a.toml"), (configs[0][0], "b.toml"))
    with pytest.raises(range_table.ResultError):
        collect(bare, runs, "0.1")

    out = tmp_path / "out.rst"
    assert range_table.main(["--config", str(tmp_path / "wurx.toml"), "--early-config",
                             str(tmp_path / "records.toml"), "--runs", str(runs), "--amplitudes", SWEEP,
                             "--corners", " ".join(CORNERS), "--command", "x", "--out", str(out),
                             "--root", str(tmp_path)]) == 1
    assert not out.exists()
