# ==============================================================================
# test_model.py : known answers of the model bench and the Verilog-A model
# ==============================================================================
import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from spicerun import figures_of

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

UT = model.thermal_voltage(27.0)
VDD = 1.8


def sampled(function, start, stop, step):
    count = int(round((stop - start) / step))
    times = [start + index * step for index in range(count + 1)]
    return times, [function(time) for time in times]


# ------------------------------------------------------------------ waveforms
def test_window_mean_of_a_ramp_and_a_carrier():
    times, values = sampled(lambda t: 0.5 + 0.01 * math.sin(2 * math.pi * model.CARRIER_HZ * t) + 1e3 * t,
                            0.0, 4e-6, 1e-9)
    wave = model.Wave(times, values)
    start, stop = 1e-6, 1e-6 + 10 * model.PERIOD
    assert wave.mean(start, stop) == pytest.approx(0.5 + 1e3 * 0.5 * (start + stop), abs=2e-6)


def test_window_outside_the_run_fails():
    wave = model.Wave([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(model.ModelError):
        wave.mean(0.5, 1.5)


def test_crossings_in_both_directions():
    wave = model.Wave([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0])
    assert wave.crossing(0.25, True, 0.0, 3.0) == pytest.approx(0.25)
    assert wave.crossing(0.25, False, 0.0, 3.0) == pytest.approx(1.75)
    assert wave.crossing(0.25, True, 1.5, 3.0) == pytest.approx(2.25)
    with pytest.raises(model.ModelError):
        wave.crossing(2.0, True, 0.0, 3.0)


def test_time_running_backwards_fails():
    with pytest.raises(model.ModelError):
        model.Wave([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def write_table(path, text):
    path.write_text(text)
    return path


def test_wrdata_table_is_read_by_name(tmp_path):
    path = write_table(tmp_path / "wave.txt", " time  a  b\n 0 1 2\n 1 3 4\n 2 5 6\n")
    waves = model.read_waves(path, ["b"])
    assert waves["b"].times == [0.0, 1.0, 2.0]
    assert waves["b"].values == [2.0, 4.0, 6.0]


@pytest.mark.parametrize("text", [
    "",
    " time a\n 0 1\n",
    " time a\n 0 1\n 1 x\n 2 3\n",
    " time a\n 0 1\n 1 2 3\n 2 3\n",
    " time a\n 0 1\n 1 nan\n 2 3\n",
    " time c\n 0 1\n 1 2\n 2 3\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.read_waves(write_table(tmp_path / "wave.txt", text), ["a"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_waves(tmp_path / "none.txt", ["a"])


def test_missing_figure_fails():
    found = model.figures("a = 1\nb = x\n")
    assert model.need(found, ["a"], "test") == [1.0]
    with pytest.raises(model.ModelError):
        model.need(found, ["a", "b"], "test")


# ------------------------------------------------------------------ detector
def test_kappa_from_the_replica_step():
    assert model.kappa_of(UT * math.log(2) / 0.45, UT) == pytest.approx(0.45)
    for step in (0.0, -0.01):
        with pytest.raises(model.ModelError):
            model.kappa_of(step, UT)


def test_law_known_values():
    # ln I0(1) = ln 1.2660658777520082, and kappa Vg^2 / (4 UT) for a small carrier
    assert model.law(UT / 0.5, 0.5, UT) == pytest.approx(UT / 0.5 * math.log(1.2660658777520082), rel=1e-12)
    assert model.law(1e-4, 0.45, UT) == pytest.approx(0.45 * 1e-8 / (4 * UT), rel=1e-4)
    # large x: ln I0(x) = x - ln(2 pi x) / 2 + 1 / (8 x)
    x = 30.0
    assert model.law(x * UT / 0.5, 0.5, UT) == pytest.approx(
        UT / 0.5 * (x - 0.5 * math.log(2 * math.pi * x) + 1 / (8 * x)), rel=1e-4)


def detector_waves(step, tau, gate_amplitude, t_on=model.T_ON, ripple_v=0.4e-3):
    def det(t):
        ripple = ripple_v * math.sin(2 * math.pi * model.CARRIER_HZ * t)
        if t <= t_on:
            return 1.2
        return 1.2 - step * (1 - math.exp(-(t - t_on) / tau)) + ripple

    def gate(t):
        carrier = gate_amplitude * math.sin(2 * math.pi * model.CARRIER_HZ * t) if t > t_on else 0.0
        return 0.25 + carrier

    times, det_values = sampled(det, 0.0, model.T_STOP, 1e-9)
    return model.Wave(times, det_values), model.Wave(times, [gate(t) for t in times])


@pytest.mark.parametrize("tau", [0.4e-6, 0.8e-6])
def test_detector_step_amplitude_and_time_constant(tau):
    det, gate = detector_waves(3e-3, tau, 0.0287)
    found = model.detector_figures(det, gate, model.T_ON)
    assert found["step"] == pytest.approx(3e-3, rel=1e-3)
    assert found["gate"] == pytest.approx(0.0287, rel=1e-3)
    assert found["tau"] == pytest.approx(tau, rel=0.03)


def test_cal_leak_is_the_ratio_of_the_steps():
    open_det, _ = detector_waves(3e-3, 0.4e-6, 0.0287)
    cal_det, _ = detector_waves(4e-6, 0.4e-6, 0.001, ripple_v=0.0)
    leak, step = model.cal_leak_of(cal_det, open_det, model.T_ON)
    assert leak == pytest.approx(4e-6 / 3e-3, rel=0.02)
    assert step == pytest.approx(4e-6, rel=0.02)
    with pytest.raises(model.ModelError):
        model.cal_leak_of(open_det, cal_det, model.T_ON)


def test_cal_leak_without_an_open_step_fails():
    flat, _ = detector_waves(0.0, 0.4e-6, 0.0287)
    cal_det, _ = detector_waves(4e-6, 0.4e-6, 0.001, ripple_v=0.0)
    with pytest.raises(model.ModelError):
        model.cal_leak_of(cal_det, flat, model.T_ON)


def test_gate_amplitude_of_a_known_carrier():
    _, gate = detector_waves(3e-3, 0.4e-6, 0.0011)
    assert model.gate_amplitude(gate, model.T_ON) == pytest.approx(0.0011, rel=1e-3)


def test_detector_that_rises_fails():
    det, gate = detector_waves(-3e-3, 0.4e-6, 0.0287)
    with pytest.raises(model.ModelError):
        model.detector_figures(det, gate, model.T_ON)


def test_detector_without_carrier_at_the_gate_fails():
    det, gate = detector_waves(3e-3, 0.4e-6, 0.0)
    with pytest.raises(model.ModelError):
        model.detector_figures(det, gate, model.T_ON)


# ------------------------------------------------------------------ baseband
def response(gain, f_hp, f_lp1, f_lp2, sign=-1.0):
    frequencies = [10 ** (-6 + index / 20) for index in range(281)]
    magnitudes, phases = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        value = sign * gain * (s / (2 * math.pi * f_hp)) / (1 + s / (2 * math.pi * f_hp)) / (1 + s / (2 * math.pi * f_lp1))
        if f_lp2:
            value /= 1 + s / (2 * math.pi * f_lp2)
        magnitudes.append(abs(value))
        phases.append(math.degrees(cmath.phase(value)))
    # unwrap as ngspice's cph does
    for index in range(1, len(phases)):
        while phases[index] - phases[index - 1] > 180:
            phases[index] -= 360
        while phases[index] - phases[index - 1] < -180:
            phases[index] += 360
    return frequencies, magnitudes, phases


@pytest.mark.parametrize("gain, f_hp, f_lp1, f_lp2", [
    (34.6, 0.04, 146e3, 1.9e6),
    (69.2, 0.04, 146e3, 1.9e6),
    (34.6, 300.0, 73e3, 0.0),
    (20.0, 0.001, 150e3, 600e3),
])
def test_fit_of_a_known_response(gain, f_hp, f_lp1, f_lp2):
    found = model.fit_response(*response(gain, f_hp, f_lp1, f_lp2))
    assert found["gain"] == pytest.approx(gain, rel=0.01)
    assert found["f_hp"] == pytest.approx(f_hp, rel=0.02)
    assert found["f_lp1"] == pytest.approx(f_lp1, rel=0.03)
    if f_lp2:
        assert found["f_lp2"] == pytest.approx(f_lp2, rel=0.1)
    else:
        assert found["f_lp2"] == 0.0 or found["f_lp2"] > 20 * f_lp1


def test_non_inverting_stage_fails():
    with pytest.raises(model.ModelError):
        model.fit_response(*response(34.6, 0.04, 146e3, 1.9e6, sign=1.0))


def test_sweep_that_misses_a_corner_fails():
    frequencies, magnitudes, phases = response(34.6, 1e-7, 146e3, 1.9e6)
    with pytest.raises(model.ModelError):
        model.fit_response(frequencies, magnitudes, phases)


@pytest.mark.parametrize("lag", [50.0, 60.0])
def test_two_poles_meet_minus_3_db_and_the_lag(lag):
    first, second = model.two_poles(1e5, lag)
    assert (1 + (1e5 / first) ** 2) * (1 + (1e5 / second) ** 2) == pytest.approx(2.0)
    assert math.degrees(math.atan(1e5 / first) + math.atan(1e5 / second)) == pytest.approx(lag)
    assert first < second


def test_lag_of_one_pole_gives_one_pole():
    assert model.two_poles(1e5, 45.0) == (1e5, 0.0)


# ------------------------------------------------------------------ comparator
TRIPS = {"off": (0.0057, 0.0024), "on": (0.0083, -0.0001), "cal": (0.0046, 0.0013),
         "code0": (-0.0272, -0.0351), "code31": (0.0415, 0.0342)}


def test_comparator_parameters_of_known_trips():
    found = model.comparator_parameters(TRIPS)
    assert found["offset"] == pytest.approx(0.00405)
    assert found["hyst"] == pytest.approx(0.0084 - 0.0033)
    assert found["cal_shift"] == pytest.approx(0.00295 - 0.00405)
    assert found["lsb"] == pytest.approx((0.03785 + 0.03115) / 31)


@pytest.mark.parametrize("change", [
    {"off": (0.0024, 0.0057)},
    {"code0": (0.0415, 0.0342), "code31": (-0.0272, -0.0351)},
    {"on": (0.0057, 0.0024)},
])
def test_swapped_trips_fail(change):
    with pytest.raises(model.ModelError):
        model.comparator_parameters(dict(TRIPS, **change))


def vin_of(schedule, time):
    for ramp in schedule:
        if ramp["begin"] <= time < ramp["end"] + model.RAMP_GAP:
            if time < ramp["start"] or time >= ramp["end"]:
                return ramp["bottom"]
            if time < ramp["peak"]:
                share = (time - ramp["start"]) / (ramp["peak"] - ramp["start"])
                return ramp["bottom"] + share * (ramp["top"] - ramp["bottom"])
            share = (time - ramp["peak"]) / (ramp["end"] - ramp["peak"])
            return ramp["top"] + share * (ramp["bottom"] - ramp["top"])
    return schedule[-1]["bottom"]


def test_trip_points_of_a_known_comparator():
    schedule = model.ramp_schedule()
    times, differences = sampled(lambda t: vin_of(schedule, t), 0.0, schedule[-1]["end"], 0.05e-6)
    data, state = [], 0
    for time, difference in zip(times, differences):
        ramp = next(item for item in schedule if time < item["end"] + model.RAMP_GAP)
        up, down = TRIPS[ramp["name"]]
        if difference >= up:
            state = 1
        elif difference <= down:
            state = 0
        data.append(VDD * state)
    trips = model.trip_points(model.Wave(times, differences), model.Wave(times, data), schedule, VDD)
    for name, (up, down) in TRIPS.items():
        assert trips[name][0] == pytest.approx(up, abs=5e-5)
        assert trips[name][1] == pytest.approx(down, abs=5e-5)


def test_ramp_sources_set_the_codes():
    schedule = model.ramp_schedule()
    lines = model.ramp_stimulus(schedule, VDD)
    trim4 = next(line for line in lines if line.startswith("Vt4 "))
    trim0 = next(line for line in lines if line.startswith("Vt0 "))
    code0, code31 = schedule[3]["begin"], schedule[4]["begin"]
    assert f"{code0 - model.EDGE:.9g} 1.8 {code0:.9g} 0" in trim4
    assert f"{code31 - model.EDGE:.9g} 0 {code31:.9g} 1.8" in trim0


def test_delays_from_known_edges():
    rise, fall, stop = model.DELAY_STEPS
    edges = [(0.0, 0.0), (rise + 1.2e-6, 0.0), (rise + 1.22e-6, VDD), (fall + 0.7e-6, VDD),
             (fall + 0.72e-6, 0.0), (stop, 0.0)]
    rising, falling = model.delays(model.Wave(*zip(*edges)), VDD)
    assert rising == pytest.approx(1.2e-6, abs=1e-9)
    assert falling == pytest.approx(0.7e-6, abs=1e-9)


# ------------------------------------------------------------------ comparison
def test_step_at_the_comparator_input():
    def bb(t):
        return 0.76 + (0.117 * (1 - math.exp(-(t - model.T_ON) / 0.5e-6)) if t > model.T_ON else 0.0)

    wave = model.Wave(*sampled(bb, 0.0, model.T_STOP, 2e-9))
    assert model.envelope_step(wave, model.T_ON) == pytest.approx(0.117, rel=1e-3)


def test_step_error_catches_a_factor_of_two():
    assert model.step_error_pct(0.115, 0.117) == pytest.approx(1.7094, rel=1e-3)
    assert model.step_error_pct(0.234, 0.117) == pytest.approx(100.0)
    assert model.step_error_pct(0.0585, 0.117) == pytest.approx(50.0)
    for transistors in (0.0, -0.1):
        with pytest.raises(model.ModelError):
            model.step_error_pct(0.115, transistors)


def test_bench_without_its_corner_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main() == 1
    assert "step_error_pct" not in capsys.readouterr().out


# ------------------------------------------------------------------ Verilog-A model
CARD = {"vref": 0.76, "coupling": 0.96, "kappa": 0.45, "hold": 0.95, "tau_det": 0.4e-6, "gain": 35.0,
        "f_hp": 1e-3, "f_lp1": 150e3, "f_lp2": 2e6, "baseline": -1e-3, "thr_tap0": 0.0, "thr_tap1": 0.0135,
        "thr_tap2": 0.022, "thr_tap3": 0.044, "offset": 0.004, "hyst": 0.005, "delay": 1.1e-6,
        "lsb": 0.0022, "cal_shift": -0.0011, "cal_leak": 0.0014}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is missing")
    target = tmp_path_factory.mktemp("model") / "wurx.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "wurx.va"), "-o", str(target)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


LEVEL_PINS = ("adapt", "track_a", "track_b", "share_a_one", "share_a_zero", "share_b_one", "share_b_zero",
              "copy_one", "clear_levels")


def model_deck(osdi, sources, analysis, measures, card=CARD):
    # level pins that the case leaves out stay low, the pin-set mode
    given = {line.split()[1] for line in sources.splitlines() if len(line.split()) > 1}
    sources += "".join(f"\nVl_{pin} {pin} 0 0" for pin in LEVEL_PINS if pin not in given)
    return f"""* known-answer case of wurx.va
.control
pre_osdi {osdi}
.endc
.temp 27
{model.model_card(card)}
Vdd  vdd  0 {VDD}
Vhi  high 0 {VDD}
Vlo  low  0 0
{sources}
Nrx  vdd 0 env data bb_out trim4 trim3 trim2 trim1 trim0 cal settle_cf hyst_en thr1 thr0 noise
+    {" ".join(LEVEL_PINS)} receiver
Cd   data 0 5f
.control
{analysis}
{measures}
.endc
.end
"""


def test_model_step_follows_gain_hold_and_law(osdi, tmp_path):
    sources = ("Venv env 0 pwl(0 0 4u 0 4.02u 0.03)\nVt4 trim4 0 1.8\nVt3 trim3 0 0\nVt2 trim2 0 0\n"
               "Vt1 trim1 0 0\nVt0 trim0 0 0\nVc cal 0 0\nVs settle_cf 0 0\nVh hyst_en 0 1.8\nVr1 thr1 0 1.8\n"
               "Vr0 thr0 0 0\nVn noise 0 0")
    deck = model_deck(osdi, sources, "tran 10n 40u",
                      "meas tran base find v(bb_out) at=3.9u\nmeas tran late find v(bb_out) at=39u\n"
                      "let step_mv = 1000 * (late - base)\necho \"step_mv = $&step_mv\"\n"
                      "let base_mv = 1000 * base\necho \"base_mv = $&base_mv\"")
    found, log = figures_of(deck, tmp_path / "step.sp", {"step_mv", "base_mv"})
    expected = CARD["gain"] * CARD["hold"] * model.law(CARD["coupling"] * 0.03, CARD["kappa"], UT)
    assert found["step_mv"] == pytest.approx(1e3 * expected, rel=0.005), log
    assert found["base_mv"] == pytest.approx(1e3 * (CARD["vref"] + CARD["baseline"]), abs=1e-3), log


@pytest.mark.parametrize("cal, code, thr", [(0, 16, 2), (0, 23, 2), (1, 16, 2), (0, 16, 0)])
def test_model_trips_from_the_noise_pin(osdi, tmp_path, cal, code, thr):
    tap = 0.0 if cal else CARD[f"thr_tap{thr}"]
    centre = tap + CARD["offset"] + (code - 16) * CARD["lsb"] + cal * CARD["cal_shift"] - CARD["baseline"]
    half = 0.0 if cal else 0.5 * CARD["hyst"]

    # 0.1 mV/us about the trip, so the lag over the 1.1 us delay stays near 0.1 mV
    low, high = centre - 0.02, centre + 0.02
    levels = {bit: VDD * ((code >> bit) & 1) for bit in range(5)}
    sources = "\n".join([
        "Venv env 0 0",
        *[f"Vt{bit} trim{bit} 0 {level}" for bit, level in levels.items()],
        f"Vc cal 0 {VDD * cal}", "Vs settle_cf 0 0", "Vh hyst_en 0 1.8",
        f"Vr1 thr1 0 {VDD * (thr >> 1)}", f"Vr0 thr0 0 {VDD * (thr & 1)}",
        f"Vn noise 0 pwl(0 {low} 10u {low} 410u {high} 810u {low})"])
    deck = model_deck(osdi, sources, "tran 50n 810u",
                      "meas tran t_up when v(data)=0.9 rise=1\nmeas tran t_down when v(data)=0.9 fall=1\n"
                      "meas tran up find v(noise) at=t_up\nmeas tran down find v(noise) at=t_down\n"
                      "let up_mv = 1000 * up\nlet down_mv = 1000 * down\n"
                      "echo \"up_mv = $&up_mv\"\necho \"down_mv = $&down_mv\"")
    found, log = figures_of(deck, tmp_path / "trip.sp", {"up_mv", "down_mv"})
    assert found["up_mv"] == pytest.approx(1e3 * (centre + half), abs=0.15), log
    assert found["down_mv"] == pytest.approx(1e3 * (centre - half), abs=0.15), log


FIXED_PINS = ("Vt4 trim4 0 1.8\nVt3 trim3 0 0\nVt2 trim2 0 0\nVt1 trim1 0 0\nVt0 trim0 0 0\n"
              "Vh hyst_en 0 1.8\nVr1 thr1 0 1.8\nVr0 thr0 0 0\nVn noise 0 0")
STEP_30MV = CARD["gain"] * CARD["hold"] * model.law(CARD["coupling"] * 0.03, CARD["kappa"], UT)


def stored_reference_case(osdi, tmp_path, carrier_off):
    """Carrier on at 10 us with Cf shorted, Cf released at 20 us, carrier off at carrier_off."""
    sources = "\n".join([f"Venv env 0 pwl(0 0 10u 0 10.02u 0.03 {carrier_off} 0.03 {carrier_off + 20e-9:.9g} 0)",
                         "Vc cal 0 0", "Vs settle_cf 0 pwl(0 1.8 20u 1.8 20.02u 0)", FIXED_PINS])
    deck = model_deck(osdi, sources, "tran 10n 60u",
                      "meas tran shorted find v(bb_out) at=19u\nmeas tran released find v(bb_out) at=29u\n"
                      "meas tran late find v(bb_out) at=59u\n"
                      "let shorted_mv = 1000 * shorted\nlet released_mv = 1000 * released\n"
                      "let late_mv = 1000 * late\necho \"shorted_mv = $&shorted_mv\"\n"
                      "echo \"released_mv = $&released_mv\"\necho \"late_mv = $&late_mv\"")
    return figures_of(deck, tmp_path / "stored.sp", {"shorted_mv", "released_mv", "late_mv"})


def test_carrier_stored_at_the_cf_release(osdi, tmp_path):
    found, log = stored_reference_case(osdi, tmp_path, 40e-6)
    rest = 1e3 * (CARD["vref"] + CARD["baseline"])
    assert found["shorted_mv"] == pytest.approx(rest, abs=1e-3), log
    assert found["released_mv"] == pytest.approx(rest, abs=1e-3), log
    assert found["late_mv"] == pytest.approx(rest - 1e3 * STEP_30MV, rel=0.005), log


def test_carrier_after_the_cf_release_is_amplified(osdi, tmp_path):
    found, log = stored_reference_case(osdi, tmp_path, 60e-6)
    sources = "\n".join(["Venv env 0 pwl(0 0 25u 0 25.02u 0.03)", "Vc cal 0 0",
                         "Vs settle_cf 0 pwl(0 1.8 20u 1.8 20.02u 0)", FIXED_PINS])
    deck = model_deck(osdi, sources, "tran 10n 60u",
                      "meas tran step find v(bb_out) at=59u\nlet step_mv = 1000 * step\necho \"step_mv = $&step_mv\"")
    later, log = figures_of(deck, tmp_path / "after.sp", {"step_mv"})
    rest = 1e3 * (CARD["vref"] + CARD["baseline"])
    assert later["step_mv"] == pytest.approx(rest + 1e3 * STEP_30MV, rel=0.005), log


def test_cal_passes_only_its_leak(osdi, tmp_path):
    sources = "\n".join(["Venv env 0 pwl(0 0 4u 0 4.02u 0.03)", "Vc cal 0 1.8", "Vs settle_cf 0 0", FIXED_PINS])
    deck = model_deck(osdi, sources, "tran 10n 40u",
                      "meas tran base find v(bb_out) at=3.9u\nmeas tran late find v(bb_out) at=39u\n"
                      "let step_uv = 1e6 * (late - base)\necho \"step_uv = $&step_uv\"")
    found, log = figures_of(deck, tmp_path / "leak.sp", {"step_uv"})
    assert found["step_uv"] == pytest.approx(1e6 * CARD["cal_leak"] * STEP_30MV, rel=0.01), log


# ------------------------------------------------------------------ adaptive mode
LEVEL_CARD = dict(CARD, divider_k=0.48, ratio_one=8.0, ratio_zero=24.0, vfloor=0.019, vfloor2=0.038)
ADAPT_PINS = ("Venv env 0 0\nVt4 trim4 0 1.8\nVt3 trim3 0 0\nVt2 trim2 0 0\nVt1 trim1 0 0\nVt0 trim0 0 0\n"
              "Vs settle_cf 0 0\nVh hyst_en 0 0\nVr1 thr1 0 0\nVr0 thr0 0 0\nVad adapt 0 1.8")


def noise_trip(osdi, tmp_path, sources, centre, start, name):
    """Rising trip of the noise pin on a 0.1 mV/us ramp about centre from start."""
    low, high = centre - 0.02, centre + 0.02
    ramp = f"{start:.9g} {low} {start + 10e-6:.9g} {low} {start + 410e-6:.9g} {high}"
    deck = model_deck(osdi, sources.replace("RAMP", ramp), f"tran 50n {start + 410e-6:.9g}",
                      f"meas tran t_up when v(data)=0.9 rise=1 from={start + 10e-6:.9g}\n"
                      "meas tran up find v(noise) at=t_up\nlet up_mv = 1000 * up\necho \"up_mv = $&up_mv\"",
                      LEVEL_CARD)
    found, log = figures_of(deck, tmp_path / f"{name}.sp", {"up_mv"})
    return found["up_mv"], log


def test_cleared_levels_trip_at_the_floor(osdi, tmp_path):
    sources = ADAPT_PINS + "\nVc cal 0 0\nVcl clear_levels 0 1.8\nVn noise 0 pwl(0 0 RAMP)"
    centre = LEVEL_CARD["vfloor"] + LEVEL_CARD["offset"] - LEVEL_CARD["baseline"]
    up_mv, log = noise_trip(osdi, tmp_path, sources, centre, 1e-6, "floor")
    assert up_mv == pytest.approx(1e3 * centre, abs=0.15), log


def test_cal_compares_bb_out_with_itself(osdi, tmp_path):
    # with adapt and cal high the noise reaches both inputs, so only the trim moves the trip
    code_high = "Vc cal 0 1.8\nVcl clear_levels 0 1.8\nVn noise 0 pwl(0 -0.1 100u 0.1)"
    sources = ADAPT_PINS + "\n" + code_high
    deck = model_deck(osdi, sources, "tran 50n 100u",
                      "meas tran m_level avg v(data) from=5u to=100u\necho \"level = $&m_level\"", LEVEL_CARD)
    found, log = figures_of(deck, tmp_path / "cal.sp", {"level"})
    # offset 4 mV and cal shift -1.1 mV hold the trip above bb_out at code 16: data stays low
    assert found["level"] < 0.01, log


@pytest.mark.parametrize("route", ["copy", "share"])
def test_first_level_sets_the_reference(osdi, tmp_path, route):
    level = 0.2
    if route == "copy":
        switches = "Vcp copy_one 0 pwl(0 0 15u 0 15.02u 1.8 20u 1.8 20.02u 0)"
        v1 = LEVEL_CARD["baseline"] + level
    else:
        switches = ("Vta track_a 0 pwl(0 0 15u 0 15.02u 1.8 20u 1.8 20.02u 0)\n"
                    "Vso share_a_one 0 pwl(0 0 25u 0 25.02u 1.8 30u 1.8 30.02u 0)")
        ratio = LEVEL_CARD["ratio_one"]
        v1 = (LEVEL_CARD["baseline"] + level + ratio * LEVEL_CARD["vfloor2"]) / (1.0 + ratio)
    sources = "\n".join([ADAPT_PINS, "Vc cal 0 0", "Vcl clear_levels 0 pwl(0 1.8 10u 1.8 10.02u 0)", switches,
                          f"Vn noise 0 pwl(0 0 12u 0 12.02u {level} 22u {level} 22.02u 0 RAMP)"])
    k = LEVEL_CARD["divider_k"]
    reference = LEVEL_CARD["vfloor"] + k * (v1 - LEVEL_CARD["vfloor2"])
    centre = reference + LEVEL_CARD["offset"] - LEVEL_CARD["baseline"]
    up_mv, log = noise_trip(osdi, tmp_path, sources, centre, 40e-6, route)
    assert up_mv == pytest.approx(1e3 * centre, abs=0.15), log


# ------------------------------------------------------------------ levels run
def level_run(ratio_one=8.0, ratio_zero=24.0, k=0.48):
    vref, sample = 0.76, 1.06
    one_before, zero_before = 0.798, 0.76
    found = {"vref_v": vref, "vfloor_v": 0.779, "vfloor2_v": 0.798, "one_sample_v": sample,
             "one_before_v": one_before, "one_after_v": (sample + ratio_one * one_before) / (1 + ratio_one),
             "copy_v1_before_v": 0.827, "copy_v1_after_v": 1.06, "copy_r_before_v": 0.793,
             "copy_r_after_v": 0.793 + k * (1.06 - 0.827), "zero_sample_v": sample,
             "zero_before_v": zero_before, "zero_after_v": (sample + ratio_zero * zero_before) / (1 + ratio_zero)}
    return found


def test_level_parameters_of_known_voltages():
    found = model.level_parameters(level_run())
    assert found["ratio_one"] == pytest.approx(8.0)
    assert found["ratio_zero"] == pytest.approx(24.0)
    assert found["divider_k"] == pytest.approx(0.48)
    assert found["vfloor"] == pytest.approx(0.019)
    assert found["vfloor2"] == pytest.approx(0.038)


@pytest.mark.parametrize("change", [
    {"one_after_v": 0.799},
    {"zero_after_v": 0.70},
    {"copy_v1_after_v": 0.828},
    {"copy_r_after_v": 0.70},
    {"vfloor_v": None},
])
def test_garbled_levels_run_fails(change):
    found = level_run()
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(model.ModelError):
        model.level_parameters(found)


def test_card_carries_the_level_parameters():
    card = model.model_card({name: 1.0 for name in model.UNITS})
    for name in ("divider_k", "ratio_one", "ratio_zero", "vfloor", "vfloor2"):
        assert f"+ {name:<10s} = 1" in card
