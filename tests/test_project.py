# ==============================================================================
# test_project.py : consistency of logic, decks, budget and plot
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "design"))

import plot_chain  # noqa: E402
import pytest  # noqa: E402
import sizing  # noqa: E402


RTL = ROOT / "rtl" / "trim_sar.sv"
DECKS = ["benches/chain.inc", "benches/trim.sp"]

# deck parameter and the RTL parameter it must equal
DECK_PARAMETERS = [
    ("samples", "SAMPLES"),
    ("settle_clocks", "SETTLE"),
    ("bias_clocks", "BIAS_CLOCKS"),
    ("release_clocks", "RELEASE_CLOCKS"),
    ("cc_clocks", "CC_CLOCKS"),
]


def rtl_parameter(name):
    match = re.search(rf"\b(?:parameter|localparam) int {name}\s*=\s*(\d+)", RTL.read_text())
    assert match, f"{name} not found in trim_sar.sv"
    return int(match.group(1))


def budget():
    return sizing.load_budget(ROOT / "design" / "budget.toml")


# ------------------------------------------------------------------ logic and decks
@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("deck_name, rtl_name", DECK_PARAMETERS)
def test_decks_use_the_logic_parameters(deck, deck_name, rtl_name):
    match = re.search(rf"^\.param {deck_name}\s*=\s*(\d+)\s*$", (ROOT / deck).read_text(), re.M)
    assert match, f"{deck} has no {deck_name} parameter"
    assert int(match.group(1)) == rtl_parameter(rtl_name)


def test_sample_count_is_odd():
    assert rtl_parameter("SAMPLES") % 2 == 1


def test_budget_uses_the_logic_parameters():
    sequence = budget()["sequence"]
    assert sequence["samples"] == rtl_parameter("SAMPLES")
    assert sequence["settle_clocks"] == rtl_parameter("SETTLE")
    assert sequence["bias_clocks"] == rtl_parameter("BIAS_CLOCKS")
    assert sequence["release_clocks"] == rtl_parameter("RELEASE_CLOCKS")
    assert sequence["cc_clocks"] == rtl_parameter("CC_CLOCKS")
    assert sequence["latency_clocks"] == rtl_parameter("LATENCY")


def test_sarbench_noise_follows_the_budget():
    data = budget()
    report = sizing.budget_report(data)
    makefile = (ROOT / "Makefile").read_text()
    expected = {
        "SAR_SIGMA_UV": report["sarbench_sigma_uv"],
        "SAR_FLICKER_UV": report["sarbench_flicker_uv"],
        "SAR_TAU_CLK": report["sarbench_tau_clk"],
        "SAR_LSB_UV": round(data["trim"]["widest_step_mv"] * 1000),
    }
    for name, value in expected.items():
        match = re.search(rf"^{name}\s*\?=\s*(\d+)\s*$", makefile, re.M)
        assert match, f"{name} not set in the Makefile"
        assert int(match.group(1)) == value, name


def test_port_order_matches_the_cosimulation():
    # d_cosim connects by order, vectors most significant bit first
    header = re.search(r"module trim_sar\s*#\(.*?\)\s*\((.*?)\);", RTL.read_text(), re.S)
    assert header, "trim_sar port list not found"
    ports = []
    for line in header.group(1).splitlines():
        match = re.match(r"\s*(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", line)
        if match:
            width = int(match.group(3)) + 1 if match.group(2) else 1
            names = [f"{match.group(4)}{bit}" for bit in range(width - 1, -1, -1)] if width > 1 \
                else [match.group(4)]
            ports.extend((match.group(1), name) for name in names)
    host = (ROOT / "benches" / "host.inc").read_text().replace("\n+", " ")
    instance = re.search(r"^asar\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s+trim_sar", host, re.M)
    assert instance, "no trim_sar instance in host.inc"
    inputs = [name.removeprefix("d_") for name in instance.group(1).split()]
    outputs = [name.removeprefix("d_") for name in instance.group(2).split()]
    assert [name for kind, name in ports if kind == "input"] == inputs
    assert [name for kind, name in ports if kind == "output"] == outputs


def test_budget_cf_switch_matches_the_cell():
    data = budget()
    text = (ROOT / "cells" / "baseband.spice").read_text()
    for instance, width in (("Xcfn", data["overlap"]["cf_w_n_um"]), ("Xcfp", data["overlap"]["cf_w_p_um"])):
        match = re.search(rf"^{instance}\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.M)
        assert match, f"{instance} not found in baseband.spice"
        assert float(match.group(1)) == pytest.approx(width)
        assert float(match.group(2)) == pytest.approx(data["switch"]["l_um"])


# ------------------------------------------------------------------ plot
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
