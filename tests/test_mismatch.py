# ==============================================================================
# test_mismatch.py : mismatch table from known sample records
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import mismatch_table  # noqa: E402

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

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 70

[[spec]]
name    = "offset_trimmed"
figure  = "trim.offset_after_mv"
max     = 1.5
samples = 20
unit    = "mV"
"""
RANGES = """\
row,where,value,unit,netlist
trim_range_down,tt,30,mV,schematic
trim_range_down,ss_cold,26,mV,schematic
trim_range_down,ff_hot,32,mV,schematic
trim_range_up,tt,31,mV,schematic
trim_range_up,ss_cold,29,mV,schematic
trim_range_up,ff_hot,28,mV,schematic
"""
LINES = RANGES.strip().split("\n")
REVERSED = "\n".join([LINES[0], *reversed(LINES[1:])]) + "\n"
SIGNOFF_END = "Not a sign-off. Schematic of bias, core; runs in build/mismatch/trim/spec\n"


def sample_log(before, after, code=16):
    return (f"offset_before_mv = {abs(before)}\noffset_after_mv = {abs(after)}\n"
            f"offset_before_signed_mv = {before}\noffset_after_signed_mv = {after}\nfinal_code = {code}\n")


def project(tmp_path, logs, ranges=RANGES):
    (tmp_path / "wurx.toml").write_text(CONFIG)
    runs = tmp_path / "runs"
    for seed, text in logs.items():
        folder = runs / "trim" / "spec" / "trim" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        (folder / "cells.spice").write_text("* The cells of bench trim\n* core, extracted by Magic\n")
    (runs / "trim.log").write_text("row offset_trimmed, not measured: 1 of 4 runs gave no value\n" + SIGNOFF_END)
    (runs / "trimrange.log").write_text("row trim_range_down, met on the schematic: 26 mV\n" + SIGNOFF_END)
    if ranges is not None:
        (runs / "trimrange" / "spec").mkdir(parents=True)
        (runs / "trimrange" / "spec" / "values.csv").write_text(ranges)
    return mismatch_table.load_config(tmp_path / "wurx.toml", tmp_path), runs


KNOWN = {
    1: sample_log(4.0, 0.5, 12),
    2: sample_log(-2.0, -1.8, 19),
    3: sample_log(1.0, 1.0, 15),
    4: "trim: the search had not ended before the second ramp\n",
}


def test_known_samples_give_known_figures(tmp_path):
    config, runs = project(tmp_path, KNOWN)
    samples, limit, reach, rows, netlists = mismatch_table.collect(config, runs, 4, 0)
    assert [sample.seed for sample in samples] == [1, 2, 3, 4]
    assert samples[3].void == "trim: the search had not ended before the second ramp"
    assert samples[0].code == "12" and limit == 1.5
    assert netlists == {("core extracted from its layout, the rest schematic", "trim")}

    worst, mean, sigma = mismatch_table.spread([sample.before for sample in samples if not sample.void])
    assert (worst, mean, sigma) == (4.0, 1.0, pytest.approx(3.0))
    assert reach == {"trim_range_down": (26.0, "ss_cold"), "trim_range_up": (28.0, "ff_hot")}

    text = mismatch_table.render(samples, limit, reach, rows, netlists, "make mismatch", ("abc1234", "2000-01-01"), 0)
    text = " ".join(text.split())
    assert "``make mismatch`` on commit abc1234, 2000-01-01" in text
    assert "seeds 1 to 4" in text
    assert "1 of the 3 trimmed samples exceed the limit of 1.5 mV" in text
    assert "2 of 4 samples miss" in text
    assert "every sample (-2 to 4 mV) lies inside the trim range, with margins of 22 mV downward and 26 mV upward" in text
    assert "(-8 to 10 mV) lies inside the trim range, with margins of 16 mV downward and 20 mV upward" in text


def test_offset_sign_picks_the_range():
    assert mismatch_table.coverage([5.0, 6.0], 5.5, math.nan, 30.0, 20.0) == ((24.0, 25.0), None)
    assert mismatch_table.coverage([-5.0, -6.0], -5.5, math.nan, 30.0, 20.0) == ((35.0, 14.0), None)


@pytest.mark.parametrize("numbers", [[3.0, -5.0], [-5.0, 3.0]])
def test_worst_is_order_free(numbers):
    assert mismatch_table.spread(numbers)[0] == -5.0


@pytest.mark.parametrize("ranges", [
    RANGES.replace("ss_cold,26", "ss_cold,35"),
    REVERSED,
])
def test_least_range_is_order_free(tmp_path, ranges):
    config, runs = project(tmp_path, KNOWN, ranges)
    reach = mismatch_table.collect(config, runs, 4, 0)[2]
    assert reach["trim_range_up"] == (28.0, "ff_hot")
    assert reach["trim_range_down"][0] == (30.0 if "ss_cold,35" in ranges else 26.0)


def test_seeds_follow_signoff():
    assert mismatch_table.sample_seeds(3, 0) == [1, 2, 3]
    assert mismatch_table.sample_seeds(2, 7) == [70001, 70002]
    with pytest.raises(mismatch_table.ResultError):
        mismatch_table.sample_seeds(1, 0)


def test_missing_sample_is_a_void_miss(tmp_path):
    config, runs = project(tmp_path, {1: KNOWN[1], 2: KNOWN[2]})
    samples = mismatch_table.collect(config, runs, 3, 0)[0]
    assert samples[2].void == "not run, it has no run.log"


def test_missing_range_is_written(tmp_path):
    config, runs = project(tmp_path, KNOWN, ranges=None)
    found = mismatch_table.collect(config, runs, 4, 0)
    text = " ".join(mismatch_table.render(*found, "make mismatch", ("abc1234", "2000-01-01"), 0).split())
    assert "could not be compared" in text and "no value at tt, ss_cold, ff_hot" in text


@pytest.mark.parametrize("logs, ranges", [
    ({1: KNOWN[1], 2: sample_log(3.0, 0.2).replace("offset_before_mv = 3.0", "offset_before_mv = 6.0")}, RANGES),
    ({1: KNOWN[1], 2: KNOWN[2], 9: KNOWN[3]}, RANGES),
    ({1: KNOWN[1], 2: KNOWN[2]}, "row,where\ntrim_range_down,tt\n"),
    ({1: KNOWN[1], 2: KNOWN[2]}, RANGES.replace("tt,30", "tt,wide")),
])
def test_garbled_records_fail(tmp_path, logs, ranges):
    config, runs = project(tmp_path, logs, ranges)
    with pytest.raises(mismatch_table.ResultError):
        mismatch_table.collect(config, runs, 2, 0)


def test_missing_log_fails(tmp_path):
    config, runs = project(tmp_path, KNOWN)
    (runs / "trim.log").unlink()
    with pytest.raises(mismatch_table.ResultError):
        mismatch_table.collect(config, runs, 4, 0)
    out = tmp_path / "out.rst"
    assert mismatch_table.main(["--config", str(tmp_path / "wurx.toml"), "--runs", str(runs), "--samples", "4",
                                "--command", "x", "--out", str(out), "--root", str(tmp_path)]) == 1
    assert not out.exists()


def test_table_that_disagrees_with_the_logs_fails(tmp_path):
    config, runs = project(tmp_path, KNOWN)
    (runs / "trim" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\noffset_trimmed,tt sample 1,0.7,mV,schematic\n")
    with pytest.raises(mismatch_table.ResultError):
        mismatch_table.collect(config, runs, 4, 0)
