# ==============================================================================
# test_netlists.py : device rules of the hand-written cells
# ==============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"}
OWN = {"bias", "detector", "baseband", "core", "ota", "comparator", "trim_dac", "rx_analog"}


def cards(path):
    """Logical lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instances(path):
    return [line for line in cards(path) if line[0] in "xX"]


def test_every_cell_file_is_there():
    names = {path.stem for path in CELLS}
    assert OWN <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_banner(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* =====") and lines[2].startswith("* =====")
    assert lines[1].startswith(f"* {path.name} : ")


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_devices_are_the_four_kit_devices(path):
    for line in instances(path):
        fields = line.split()
        model = next((field for field in fields[1:] if "=" not in field and
                      (field in ALLOWED or field in OWN)), None)
        assert model is not None, f"{path.name}: {fields[0]} uses no allowed device or own cell"
    for line in cards(path):
        assert line[0] not in "vViIeEgGfFhHbBsSwWaA", f"{path.name}: ideal element {line.split()[0]}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_mos_carry_junction_areas(path):
    for line in instances(path):
        if "_fet_01v8" not in line and "fet_01v8" not in line:
            continue
        for key in ("ad", "as", "pd", "ps", "w", "l"):
            assert re.search(rf"\b{key}=\S+", line), f"{path.name}: {line.split()[0]} lacks {key}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_no_multiplier(path):
    for line in instances(path):
        assert not re.search(r"\bm=", line), f"{path.name}: {line.split()[0]} has m="


def test_rule_catches_a_missing_area(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("* =====\n* bad.spice : test\n* =====\n"
                   "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 pd=2.58 ps=2.58\n")
    line = instances(bad)[0]
    assert not re.search(r"\bad=\S+", line)


def test_generated_dac_matches_its_generator():
    result = __import__("subprocess").run(
        ["python3", str(ROOT / "cells" / "trim_dac.py")], capture_output=True, text=True, check=True)
    assert result.stdout == (ROOT / "cells" / "trim_dac.spice").read_text()
