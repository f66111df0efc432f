# ==============================================================================
# test_rxnoise.py : known answers of the decode margins in sigma
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rxnoise  # noqa: E402

TRIPS = {"lowest_one_mv": 30.0, "highest_zero_mv": -12.0, "upper_trip_mv": 3.0,
         "lower_trip_mv": -3.0}


def test_margins_of_a_known_eye():
    found = rxnoise.margins(TRIPS, 3.0)
    assert found["margin_one_sigma"] == pytest.approx(9.0)
    assert found["margin_zero_sigma"] == pytest.approx(3.0)
    assert found["margin_sigma"] == pytest.approx(3.0)


def test_idle_zeros_and_first_one_of_a_known_eye():
    trips = dict(TRIPS, idle_zero_mv=-9.0, first_one_mv=12.0)
    found = rxnoise.margins(trips, 3.0)
    assert found["margin_idle_sigma"] == pytest.approx(2.0)
    assert found["margin_first_sigma"] == pytest.approx(3.0)
    assert found["margin_sigma"] == pytest.approx(3.0)
    assert "margin_idle_sigma" not in rxnoise.margins(TRIPS, 3.0)


def test_least_margin_in_the_other_order():
    trips = dict(TRIPS, lowest_one_mv=9.0, highest_zero_mv=-30.0)
    found = rxnoise.margins(trips, 3.0)
    assert found["margin_one_sigma"] == pytest.approx(2.0)
    assert found["margin_sigma"] == pytest.approx(2.0)


def test_a_one_below_its_trip_gives_a_negative_margin():
    found = rxnoise.margins(dict(TRIPS, lowest_one_mv=1.0), 2.0)
    assert found["margin_one_sigma"] == pytest.approx(-1.0)


@pytest.mark.parametrize("missing", ["lowest_one_mv", "upper_trip_mv", "lower_trip_mv"])
def test_missing_figure_fails(missing):
    trips = {name: value for name, value in TRIPS.items() if name != missing}
    with pytest.raises(rxnoise.MarginError):
        rxnoise.margins(trips, 3.0)


@pytest.mark.parametrize("sigma", [0.0, -1.0, float("nan")])
def test_bad_sigma_fails(sigma):
    with pytest.raises(rxnoise.MarginError):
        rxnoise.margins(TRIPS, sigma)


def test_figures_keep_the_last_value_and_skip_garbage():
    text = "a = 1\nb = x\nc = 2 3\na = 4\nnot a figure\n"
    assert rxnoise.figures(text) == {"a": 4.0, "c": 2.0}


def test_header_ends_at_the_cells():
    deck = "* title\n.param vdd=1.8\n.include cells.spice\nXrx a b rx\n"
    assert rxnoise.run_header(deck) == "* title\n.param vdd=1.8\n.include cells.spice\n"


def test_deck_without_cells_fails():
    with pytest.raises(rxnoise.MarginError):
        rxnoise.run_header("* title\nXrx a b rx\n")


def test_run_without_logs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rxnoise.main() == 1


STATE = {"state_bb_mv": -1.2, "state_inm_mv": -1.3, "state_bb_v": 0.76, "state_inm_v": 0.76,
         "noise_sigma_mv": 2.6}


def test_receive_state_passes():
    assert rxnoise.check_state(dict(STATE))["noise_sigma_mv"] == pytest.approx(2.6)


def test_operating_point_at_a_rail_fails():
    # as seen once at ss_cold: a transient operating point with bb_out at 0.13 V
    with pytest.raises(rxnoise.MarginError):
        rxnoise.check_state(dict(STATE, state_bb_mv=-647.0))


def test_state_without_operating_point_fails():
    found = {name: value for name, value in STATE.items() if name != "state_inm_mv"}
    with pytest.raises(rxnoise.MarginError):
        rxnoise.check_state(found)


def test_receive_deck_sets_the_follower_point():
    deck = rxnoise.noise_deck("* h\n", Path("/r"), 3, 0, {"xrx.bb_out": 0.79, "xrx.inm": 0.7905})
    assert ".param hold = 0\n" in deck
    assert ".nodeset v(xrx.bb_out)=0.79 v(xrx.inm)=0.7905\n" in deck
    assert deck.endswith(".include /r/benches/rxnoise.inc\n.end\n")


def test_follower_deck_has_no_nodeset():
    deck = rxnoise.noise_deck("* h\n", Path("/r"), 1, 1)
    assert ".param hold = 1\n" in deck and ".nodeset" not in deck
