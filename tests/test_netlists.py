# ==============================================================================
# test_netlists.py : device rules of the hand-written cells
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"}
OWN = {"bias", "detector", "baseband", "levels", "core", "ota", "comparator", "trim_dac", "rx_analog"}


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


# ------------------------------------------------------------------------------
# Generated unit blocks
# ------------------------------------------------------------------------------
GENERATED = ["ota.spice", "trim_dac.spice"]


def units(*args):
    return subprocess.run([sys.executable, str(ROOT / "cells" / "units.py"), *map(str, args)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", GENERATED)
def test_generated_units_match_their_generator(name):
    result = units("--check", ROOT / "cells" / name)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name, prefix, count", [("ota.spice", "Xtail", 10), ("ota.spice", "Xsink", 72),
                                                 ("trim_dac.spice", "Xref", 8), ("trim_dac.spice", "Xc", 31)])
def test_generated_unit_counts(name, prefix, count):
    names = [line.split()[0] for line in instances(ROOT / "cells" / name)]
    found = [name for name in names if name.startswith(prefix) and re.fullmatch(r"X(tail|sink|ref)\d+|Xc(0|1|2|u1|u2|u3)u\d+", name)]
    assert len(found) == count


def test_generator_finds_a_stale_block(tmp_path):
    copy = tmp_path / "ota.spice"
    copy.write_text((ROOT / "cells" / "ota.spice").read_text().replace("Xsink71 ", "Xsink99 "))
    assert units("--check", copy).returncode == 1
    assert units(copy).returncode == 0
    assert "Xsink71 " in copy.read_text() and "Xsink99" not in copy.read_text()


def test_generator_refuses_an_open_block(tmp_path):
    copy = tmp_path / "trim_dac.spice"
    text = (ROOT / "cells" / "trim_dac.spice").read_text()
    copy.write_text(text.replace("* end of generated units\n", "", 1))
    result = units("--check", copy)
    assert result.returncode != 0 and "no end line" in result.stderr
