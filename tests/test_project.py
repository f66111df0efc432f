# ==============================================================================
# test_project.py : consistency of logic, decks and plot
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_chain  # noqa: E402
import pytest  # noqa: E402


def rtl_samples():
    match = re.search(r"parameter int SAMPLES\s*=\s*(\d+)", (ROOT / "rtl" / "trim_sar.sv").read_text())
    assert match, "SAMPLES not found in trim_sar.sv"
    return int(match.group(1))


@pytest.mark.parametrize("deck", ["benches/chain.inc", "benches/trim.sp"])
def test_decks_use_the_logic_sample_count(deck):
    match = re.search(r"^\.param samples\s*=\s*(\d+)", (ROOT / deck).read_text(), re.M)
    assert match, f"{deck} has no samples parameter"
    assert int(match.group(1)) == rtl_samples()


def test_sample_count_is_odd():
    assert rtl_samples() % 2 == 1


def test_plot_reads_a_window(tmp_path):
    wave = tmp_path / "wave.txt"
    rows = [f"{k*1e-6} {0.01*k} {k*1e-6} {1.8*(k % 2)} {k*1e-6} {1 if k >= 5 else 0}" for k in range(40)]
    wave.write_text("\n".join(rows) + "\n")
    times, comparator, data = plot_chain.read_wave(wave)
    assert times[0] == 0.0 and len(times) == 35
    assert comparator[0] == pytest.approx(50.0)
    png = tmp_path / "out.png"
    assert plot_chain.main(["plot_chain.py", str(wave), str(png)]) == 0
    assert png.stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "1 2 3\n", "a b c d e f\n"])
def test_plot_refuses_garbled_input(tmp_path, text):
    wave = tmp_path / "wave.txt"
    wave.write_text(text)
    with pytest.raises(plot_chain.WaveError):
        plot_chain.read_wave(wave)


def test_plot_refuses_missing_file(tmp_path):
    assert plot_chain.main(["plot_chain.py", str(tmp_path / "none.txt"), str(tmp_path / "x.png")]) == 1


def test_rtl_synthesises():
    result = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/trim_sar.sv; synth -top trim_sar; stat"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={"TMPDIR": "/tmp", "PATH": __import__("os").environ["PATH"]})
    assert result.returncode == 0, result.stderr
