# ==============================================================================
# test_bench_time.py : core-minutes by bench from run folders
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_time  # noqa: E402


def run(spec, bench, name, seconds):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_known_minutes_by_bench(tmp_path):
    run(tmp_path, "trim", "tt_sample_1", 240)
    run(tmp_path, "trim", "tt_sample_2", 120)
    run(tmp_path, "loop", "ss_cold", 30)
    minutes, runs = bench_time.bench_minutes(tmp_path)
    assert minutes == pytest.approx({"trim": 6.0, "loop": 0.5})
    assert runs == {"trim": 2, "loop": 1}
    text = bench_time.table(minutes, runs)
    assert text.index("trim") < text.index("loop")
    assert text.splitlines()[-1].split() == ["total", "3", "6.5"]


def test_the_larger_bench_comes_first_in_either_order(tmp_path):
    run(tmp_path, "loop", "tt", 600)
    run(tmp_path, "trim", "tt_sample_1", 60)
    text = bench_time.table(*bench_time.bench_minutes(tmp_path))
    assert text.index("loop") < text.index("trim")


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path, "trim", "tt_sample_1", 60)
    (tmp_path / "trim" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_time.bench_minutes(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_time.bench_minutes(tmp_path)
    assert bench_time.main([str(tmp_path)]) == 1
