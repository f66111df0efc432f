# ==============================================================================
# test_leaf_area.py : area estimate of the undrawn leaves
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import leaf_area  # noqa: E402

KNOWN = """* known
.subckt known a b
X1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
X3 a b b sky130_fd_pr__res_high_po w=0.35 l=10
Cw1 a b 1f
.ends known
"""


def test_known_netlist():
    totals, count = leaf_area.estimate(KNOWN)
    assert count == 3
    assert totals["mos"] == pytest.approx(5.4 * 1 * 2.58)
    assert totals["mim"] == pytest.approx(13 * 13)
    assert totals["res"] == pytest.approx(1.15 * 14)


@pytest.mark.parametrize("change", [("l=2 ", ""), ("sky130_fd_pr__nfet_01v8", "nokit_nfet"),
                                    (".ends known\n", ""), ("Cw1 a b 1f", "V1 a b 1")])
def test_garbled_netlist_fails(change):
    with pytest.raises(leaf_area.AreaError):
        leaf_area.estimate(KNOWN.replace(*change))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    assert leaf_area.main(["leaf_area.py", str(path)]) == 1


def test_leaves_are_estimated(capsys):
    assert leaf_area.main(["leaf_area.py"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == leaf_area.LEAVES
