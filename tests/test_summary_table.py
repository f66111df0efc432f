# ==============================================================================
# test_summary_table.py : the datasheet's table of results from run values
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import summary_table  # noqa: E402

CONFIG = """
[[spec]]
name = "margin"
figure = "chain.margin_sigma"
min = 6
unit = "sigma"
about = "Worst margin"

[[spec]]
name = "offset"
figure = "trim.offset_after_mv"
max = 1.5
unit = "mV"
about = "Offset after trim"
"""


def write_run(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return summary_table.load_rows([path])


def test_least_typical_and_greatest_over_the_corners(tmp_path, config):
    run = write_run(tmp_path / "a", ["margin,tt rf_peak=0.02,8.3,sigma,extracted",
                                     "margin,ss_cold rf_peak=0.02,9.2,sigma,extracted",
                                     "margin,ff_hot rf_peak=0.02,6.33,sigma,extracted"])
    table = summary_table.lines([("A", summary_table.read_values(run))], config)
    assert table == [("Worst margin (rf_peak=0.02)", "6.33 (ff_hot)", "8.3", "9.2 (ss_cold)", "sigma",
                      "6 min", "met", "extracted", "A")]


def test_the_worst_in_the_other_order_and_samples(tmp_path, config):
    run = write_run(tmp_path / "a", ["offset,tt sample 1,0.9,mV,extracted",
                                     "offset,tt sample 2,0.2,mV,extracted"])
    (words, least, typical, most, *_), = summary_table.lines([("E", summary_table.read_values(run))], config)
    assert (least, typical, most) == ("0.2 (sample 2)", "", "0.9 (sample 1)")


def test_points_are_separate_lines(tmp_path, config):
    run = write_run(tmp_path / "a", ["margin,tt rf_peak=0.02,8,sigma,extracted",
                                     "margin,tt rf_peak=0.5,9,sigma,extracted"])
    table = summary_table.lines([("A", summary_table.read_values(run))], config)
    assert [line[0] for line in table] == ["Worst margin (rf_peak=0.02)", "Worst margin (rf_peak=0.5)"]


def test_an_unknown_row_or_a_garbled_file_fails(tmp_path, config):
    run = write_run(tmp_path / "a", ["other,tt,1,mV,extracted"])
    with pytest.raises(ValueError):
        summary_table.lines([("A", summary_table.read_values(run))], config)
    bad = tmp_path / "b" / "spec"
    bad.mkdir(parents=True)
    (bad / "values.csv").write_text("nothing\n")
    with pytest.raises(ValueError):
        summary_table.read_values(tmp_path / "b")
    run = write_run(tmp_path / "c", ["margin,tt,nan,sigma,extracted"])
    with pytest.raises(ValueError):
        summary_table.lines([("A", summary_table.read_values(run))], config)


def test_markdown_has_one_line_a_row(tmp_path, config):
    run = write_run(tmp_path / "a", ["margin,tt,8,sigma,extracted", "margin,ff_hot,6.5,sigma,extracted"])
    text = summary_table.markdown(summary_table.lines([("A", summary_table.read_values(run))], config), "Runs.")
    rows = [line for line in text.splitlines() if line.startswith("| Worst")]
    assert rows == ["| Worst margin | 6.5 (ff_hot) | 8 | 8 (tt) | sigma | 6 min | met | extracted | A |"]


def test_a_row_under_its_bar_is_missed(tmp_path, config):
    run = write_run(tmp_path / "a", ["margin,tt,8,sigma,extracted", "margin,ff_hot,5.9,sigma,extracted"])
    (line,) = summary_table.lines([("A", summary_table.read_values(run))], config)
    assert line[6] == "missed"
    run = write_run(tmp_path / "b", ["offset,tt sample 1,1.6,mV,extracted", "offset,tt sample 2,0.2,mV,extracted"])
    (line,) = summary_table.lines([("A", summary_table.read_values(run))], config)
    assert line[6] == "missed"
