# ==============================================================================
# test_layout.py : layout script and its plot
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_layout  # noqa: E402


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(path)], check=True, capture_output=True)
    return path


def test_layout_has_one_top_cell_named_core(gds):
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["core"]
    assert not layout.top_cell().bbox().empty()


def test_plot_is_small(gds, tmp_path):
    png = tmp_path / "core.png"
    assert plot_layout.main(["plot_layout.py", str(gds), str(png), "400"]) == 0
    assert 5_000 < png.stat().st_size < 150_000


@pytest.mark.parametrize("content", [b"", b"not a layout"])
def test_plot_refuses_garbled_input(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    with pytest.raises(plot_layout.PlotError):
        plot_layout.plot(path, tmp_path / "bad.png")


def test_plot_refuses_missing_file(tmp_path):
    assert plot_layout.main(["plot_layout.py", str(tmp_path / "none.gds"), str(tmp_path / "x.png")]) == 1
