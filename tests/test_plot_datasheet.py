# ==============================================================================
# test_plot_datasheet.py : readers of the datasheet plots, known answers
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotDataError  # noqa: E402


def garble(tmp_path, case, old, new):
    path = tmp_path / case
    text = (CASES / case).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------ run log
def test_last_figure_of_a_log():
    assert plot_datasheet.read_figure(CASES / "plot_figures.log", "phase_margin_deg") == 111.403
    assert plot_datasheet.read_figure(CASES / "plot_figures.log", "ugf_khz") == 145.0


def test_figure_not_printed_fails():
    with pytest.raises(PlotDataError):
        plot_datasheet.read_figure(CASES / "plot_figures.log", "ugf_hz")


def test_trips_table():
    trips = plot_datasheet.read_trips(CASES / "plot_trips.log", codes=4)
    assert list(trips) == [-30.0, -10.0, 5.0, 22.5]


def test_trips_short_of_the_codes_fail():
    with pytest.raises(PlotDataError, match="4 trip points, expected 32"):
        plot_datasheet.read_trips(CASES / "plot_trips.log")


@pytest.mark.parametrize("old, new", [
    ("5.0000000000e+00", "5.0e+00x"),
    ("2\t4.0000000000e-09", "7\t4.0000000000e-09"),
    ("Index   time            trips", "Index   time            steps"),
])
def test_garbled_trips_fail(tmp_path, old, new):
    with pytest.raises(PlotDataError):
        plot_datasheet.read_trips(garble(tmp_path, "plot_trips.log", old, new), codes=4)


# ------------------------------------------------------------------ loop gain
def test_loop_gain_columns():
    frequency, gain, phase = plot_datasheet.read_loop(CASES / "plot_loop.txt")
    assert list(frequency) == [10.0, 100.0, 1e3, 1e4, 1e5]
    assert gain[3] == 0.0
    assert phase[3] == -70.0
    assert gain[0] == 40.0 and phase[0] == -5.0


@pytest.mark.parametrize("old, new", [
    (" 1.0000000000e+03  2.0000000000e+01  1.0000000000e+03",
     " 1.0000000000e+03  2.0000000000e+01  2.0000000000e+03"),
    ("-4.5000000000e+01 ", ""),
    ("3.0000000000e+01", "nan?"),
])
def test_garbled_loop_gain_fails(tmp_path, old, new):
    with pytest.raises(PlotDataError):
        plot_datasheet.read_loop(garble(tmp_path, "plot_loop.txt", old, new))


def test_missing_loop_gain_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plot_datasheet.read_loop(tmp_path / "loop_gain.txt")


# ------------------------------------------------------------------ power-up wave
def test_powerup_columns_by_name():
    wave = plot_datasheet.read_columns(CASES / "plot_powerup.txt", ("vgb", "vthr", "done"))
    assert len(wave["time"]) == 11
    assert wave["time"][-1] == pytest.approx(20e-6)
    assert wave["vgb"][5] == pytest.approx(0.25)
    assert wave["vthr"][-1] - wave["vref"][-1] == pytest.approx(0.044)
    assert wave["done"][-1] == pytest.approx(1.8)


def test_powerup_column_missing_fails():
    with pytest.raises(PlotDataError, match="no column mirror_gate"):
        plot_datasheet.read_columns(CASES / "plot_powerup.txt", ("vgb", "mirror_gate"))


def test_powerup_short_row_fails(tmp_path):
    path = garble(tmp_path, "plot_powerup.txt", "   1.80000000e+00  \n", "\n")
    with pytest.raises(PlotDataError):
        plot_datasheet.read_columns(path, ("vgb",))


# ------------------------------------------------------------------ detector steps
def test_pairs_sorted_by_amplitude():
    amplitude, step = plot_datasheet.read_pairs(CASES / "plot_steps.txt")
    assert list(amplitude) == [0.005, 0.015, 0.03]
    assert list(step) == [0.0034, 0.0295, 0.116]


@pytest.mark.parametrize("old, new", [
    ("0.03   0.116", "0.03   0.116  1"),
    ("0.03   0.116", "0.03   -0.116"),
    ("0.005  0.0034", "0.015  0.0034"),
])
def test_garbled_pairs_fail(tmp_path, old, new):
    with pytest.raises(PlotDataError):
        plot_datasheet.read_pairs(garble(tmp_path, "plot_steps.txt", old, new))


def test_held_step_of_a_known_wave():
    times, comparator, _ = plot_datasheet.read_wave(CASES / "plot_chain_wave.txt")
    assert plot_datasheet.held_step(times, comparator) == pytest.approx(0.111)


def test_a_held_one_below_the_idle_level_fails():
    times, comparator, _ = plot_datasheet.read_wave(CASES / "plot_chain_wave.txt")
    with pytest.raises(PlotDataError):
        plot_datasheet.held_step(times, [-value for value in comparator])


def chain_runs(tmp_path, amplitudes):
    for amplitude in amplitudes:
        folder = tmp_path / "spec" / "chain" / f"tt_rf_peak_{amplitude}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plot_chain_wave.txt", folder / "chain_wave.txt")
    return tmp_path


def test_detector_file_from_chain_runs(tmp_path):
    run = chain_runs(tmp_path, ("0.03", "0.015"))
    out = tmp_path / "detector_tt.txt"
    plot_datasheet.write_detector(run, out)
    amplitude, step = plot_datasheet.read_pairs(out)
    assert list(amplitude) == [0.015, 0.03]
    assert step == pytest.approx([0.111, 0.111])


def test_detector_file_needs_two_runs(tmp_path):
    run = chain_runs(tmp_path, ("0.03",))
    with pytest.raises(PlotDataError):
        plot_datasheet.write_detector(run, tmp_path / "detector_tt.txt")


def test_garbled_chain_wave_fails(tmp_path):
    run = chain_runs(tmp_path, ("0.03", "0.015"))
    wave = run / "spec" / "chain" / "tt_rf_peak_0.015" / "chain_wave.txt"
    wave.write_text(wave.read_text().replace("1.60e-04 1.8 1.60e-04 1", "1.60e-04 1.8"))
    with pytest.raises(PlotDataError):
        plot_datasheet.write_detector(run, tmp_path / "detector_tt.txt")


# ------------------------------------------------------------------ drawing
def test_missing_run_draws_nothing(tmp_path, capsys):
    out = tmp_path / "plots"
    out.mkdir()
    failures = plot_datasheet.draw_all(tmp_path / "no_run", "label", out,
                                       tmp_path / "none.txt", None)
    assert failures == 5
    assert list(out.iterdir()) == []
    assert "powerup_wave.txt" in capsys.readouterr().err


def test_detector_plot_with_model(tmp_path):
    png = tmp_path / "detector_step.png"
    plot_datasheet.plot_detector(CASES / "plot_steps.txt", png, "label",
                                 model=CASES / "plot_steps.txt")
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert png.stat().st_size < 80_000


def test_garbled_model_draws_nothing(tmp_path):
    model = garble(tmp_path, "plot_steps.txt", "0.03   0.116", "0.03 x")
    png = tmp_path / "detector_step.png"
    with pytest.raises(PlotDataError):
        plot_datasheet.plot_detector(CASES / "plot_steps.txt", png, "label", model=model)
    assert not png.exists()
