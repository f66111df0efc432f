# ==============================================================================
# test_sarflow.py : report parsers of the trim logic's flow
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import sarflow  # noqa: E402


def case(name):
    return (CASES / f"sarflow_{name}").read_text()


# ------------------------------------------------------------------ routing
def test_route_violations_take_the_last_pass_and_the_antennas():
    assert sarflow.route_violations(case("route.log"), case("route_drc.rpt")) == 3


def test_route_violations_in_the_other_order():
    log = case("route.log").replace("= 3.", "= X.").replace("= 2.", "= 3.").replace("= X.", "= 2.")
    drc = case("route_drc.rpt") + "violation type: Short\n\tsrcs: net1 net2\n"
    assert sarflow.route_violations(log, drc) == 4


def test_clean_route():
    log = case("route.log").replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert sarflow.route_violations(log, "") == 0


@pytest.mark.parametrize("cut", ["[INFO DRT-0199]", "[INFO ANT-0002]", "[INFO DRT-0198]"])
def test_route_without_a_section_fails(cut):
    log = "\n".join(line for line in case("route.log").splitlines() if cut not in line)
    with pytest.raises(sarflow.ReportError):
        sarflow.route_violations(log, case("route_drc.rpt"))


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(sarflow.ReportError):
        sarflow.route_violations(case("route.log"), "")


# ------------------------------------------------------------------ cells and area
def test_cells_leave_out_fill_and_tap():
    cells, area = sarflow.cell_usage(case("cells.log"))
    assert cells == 257
    assert area == pytest.approx(2780.17, abs=0.01)


@pytest.mark.parametrize("old, new", [
    ("  Total                                  1144", "  Total                                  1145"),
    ("  Inverter                                 12      45.04", "  Inverter                                 12      90.08"),
    ("  Total ", "  Sum "),
    ("Cell type report:", "Cell usage:"),
])
def test_garbled_cell_report_fails(old, new):
    text = case("cells.log")
    assert old in text
    with pytest.raises(sarflow.ReportError):
        sarflow.cell_usage(text.replace(old, new))


# ------------------------------------------------------------------ slack
def test_setup_and_hold_slack():
    setup, hold = sarflow.worst_slacks(case("timing.rpt"))
    assert setup == pytest.approx(7997.3491)
    assert hold == pytest.approx(0.6471)


def test_slack_lines_in_the_other_order():
    text = case("timing.rpt").replace("worst slack max", "worst slack TMP")
    text = text.replace("worst slack min", "worst slack max").replace("worst slack TMP", "worst slack min")
    setup, hold = sarflow.worst_slacks(text)
    assert setup == pytest.approx(0.6471)
    assert hold == pytest.approx(7997.3491)


def test_negative_slack_in_picoseconds():
    text = case("timing.rpt").replace("time 1ns", "time 1ps").replace("min 0.6471", "min -25.0")
    setup, hold = sarflow.worst_slacks(text)
    assert setup == pytest.approx(7.9973491)
    assert hold == pytest.approx(-0.025)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.6471", ""),
    ("worst slack max 7997.3491", "worst slack max INF"),
    ("worst slack min 0.6471", "worst slack min 1e+30"),
    ("worst slack max 7997.3491", "worst slack max 7997.3491\nworst slack max 1.0"),
    (" time 1ns", " time 1s"),
    ("# check_setup -verbose\n", ""),
    ("# check_setup -verbose\n", "# check_setup -verbose\nWarning: There is 1 unclocked register/latch pin.\n"),
])
def test_garbled_slack_report_fails(old, new):
    with pytest.raises(sarflow.ReportError):
        sarflow.worst_slacks(case("timing.rpt").replace(old, new))


# ------------------------------------------------------------------ power
def test_total_power_and_supply():
    assert sarflow.total_power_w(case("power.rpt")) == pytest.approx(3.3981e-07)
    assert sarflow.nominal_voltage(case("liberty.lib")) == pytest.approx(1.8)


@pytest.mark.parametrize("old, new", [
    ("Total                2.6645e-07", "Sum                  2.6645e-07"),
    ("(Watts)", "(mW)"),
    ("7.2095e-08 1.2689e-09 3.3981e-07", "7.2095e-08 1.2689e-09 6.7962e-07"),
    ("# report_power", "# report_checks"),
])
def test_garbled_power_report_fails(old, new):
    with pytest.raises(sarflow.ReportError):
        sarflow.total_power_w(case("power.rpt").replace(old, new))


def test_liberty_without_voltage_fails():
    with pytest.raises(sarflow.ReportError):
        sarflow.nominal_voltage(case("liberty.lib").replace("nom_voltage", "nom_supply"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(sarflow.ReportError):
        sarflow.read(tmp_path / "6_report.log")
