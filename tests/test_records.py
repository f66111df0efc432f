# ==============================================================================
# test_records.py : known answers of the model records
# ==============================================================================
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records as records  # noqa: E402
import plot_datasheet  # noqa: E402
from results_table import ResultError  # noqa: E402

SIGMA = 2.624e-3
FRAME = [0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0]


# ------------------------------------------------------------------ bits
def longest_run(bits, level):
    longest = current = 0
    for bit in bits + bits:
        current = current + 1 if bit == level else 0
        longest = max(longest, current)
    return longest


def test_prbs9_is_a_maximal_sequence():
    bits = records.prbs9(3 * records.PRBS_PERIOD)
    period = bits[:records.PRBS_PERIOD]
    assert bits[records.PRBS_PERIOD:2 * records.PRBS_PERIOD] == period
    assert all(bits[:shift] != bits[shift:2 * shift] for shift in (7, 31, 73, 255))
    assert sum(period) == 256
    assert longest_run(period, 1) == 9
    assert longest_run(period, 0) == 8


def test_prbs9_fails_on_a_dead_state():
    for state in (0, 512, -1):
        with pytest.raises(ResultError):
            records.prbs9(10, state)


def test_frames_follow_the_phase():
    assert records.frames(24) == FRAME + FRAME
    assert records.frames(12, 2) == FRAME[2:] + FRAME[:2]


# ------------------------------------------------------------------ noise
def test_noise_rms_and_band():
    step = records.NOISE_STEP
    samples = records.band_noise(7, 200000, step, SIGMA)
    assert records.pwl_rms(samples) == pytest.approx(SIGMA, rel=1e-9)
    assert float(np.std(samples)) == pytest.approx(SIGMA, rel=0.02)
    power = np.abs(np.fft.rfft(samples)) ** 2
    frequency = np.fft.rfftfreq(len(samples), step)
    assert power[frequency > 310e3].sum() < 1e-20 * power.sum()
    # white in the band: the upper half holds half of the power
    upper = power[(frequency > 150e3) & (frequency <= 300e3)].sum() / power.sum()
    assert upper == pytest.approx(0.5, abs=0.02)


def test_noise_seed_repeats_and_differs():
    first = records.band_noise(3, 4096, records.NOISE_STEP, SIGMA)
    again = records.band_noise(3, 4096, records.NOISE_STEP, SIGMA)
    other = records.band_noise(4, 4096, records.NOISE_STEP, SIGMA)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("count, step, sigma, band", [
    (10, 0.25e-6, SIGMA, (10.0, 300e3)),
    (4096, 0.25e-6, 0.0, (10.0, 300e3)),
    (4096, 0.25e-6, -SIGMA, (10.0, 300e3)),
    (4096, 2e-6, SIGMA, (10.0, 300e3)),
    (4096, 0.25e-6, SIGMA, (300e3, 10.0)),
])
def test_noise_that_cannot_be_made_fails(count, step, sigma, band):
    with pytest.raises(ResultError):
        records.band_noise(1, count, step, sigma, band)


def test_noise_table_starts_at_zero(tmp_path):
    path = tmp_path / "noise.txt"
    records.write_noise(path, 1e-3, np.array([1e-3, -2e-3, 3e-3]), 0.25e-6)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert rows[0] == ["0", "0"]
    assert float(rows[1][0]) == pytest.approx(1e-3 - 0.25e-6)
    assert [float(value) for _, value in rows[2:]] == [1e-3, -2e-3, 3e-3]
    assert float(rows[3][0]) == pytest.approx(1e-3 + 0.25e-6)


# ------------------------------------------------------------------ timing and carrier
def test_pattern_starts_where_chain_puts_tp():
    # chain.inc: tp = 10 us ceil((t_go + t_search) / 10 us) + 20 us, t_search = 356 clocks
    assert records.pattern_start(30e-6) == pytest.approx(3610e-6)
    assert records.pattern_start(510e-6) == pytest.approx(4090e-6)
    assert records.pattern_start(33e-6) == pytest.approx(3620e-6)


def test_keyed_envelope_edges_at_bit_boundaries():
    points = records.keyed_envelope([0, 1, 1, 0], 1e-3, 0.03)
    assert points == [(0.0, 0.0), (1.01e-3, 0.0), (pytest.approx(1.01002e-3), 0.03),
                      (pytest.approx(1.03e-3), 0.03), (pytest.approx(1.03002e-3), 0.0)]
    steady = records.keyed_envelope([0, 0], 1e-3, 0.03, before=1)
    assert steady == [(0.0, 0.03), (1e-3, 0.03), (pytest.approx(1.00002e-3), 0.0)]
    assert records.keyed_envelope([1, 0], 0.0, 0.03, before=1)[0] == (0.0, 0.03)
    with pytest.raises(ResultError):
        records.keyed_envelope([0, 2], 0.0, 0.03)


def test_pwl_lines_close_the_source():
    lines = records.pwl_lines("Venv", "env", [(index * 1e-6, 0.0) for index in range(13)])
    assert lines[0].startswith("Venv env 0 pwl(0 0 ")
    assert lines[-1].endswith(")") and all(line.startswith("+ ") for line in lines[1:])
    numbers = " ".join(lines).replace("Venv env 0 pwl(", "").replace(")", "").replace("+", "").split()
    assert [float(word) for word in numbers[::2]] == pytest.approx([index * 1e-6 for index in range(13)])


# ------------------------------------------------------------------ decoding
def test_errors_of_a_known_pattern():
    read = list(FRAME)
    read[2], read[6] = 0, 1
    assert records.count_errors(FRAME, read) == (2, 1, 1)
    assert records.count_errors(FRAME, FRAME) == (0, 0, 0)


def test_swapped_bit_order_is_caught():
    assert records.count_errors(FRAME, FRAME[::-1])[0] > 0
    bits = records.prbs9(1000)
    assert records.count_errors(bits, bits[::-1])[0] > 300


@pytest.mark.parametrize("sent, read", [([], []), ([0, 1], [0]), ([0, 1, 1], [0, 1])])
def test_unequal_counts_fail(sent, read):
    with pytest.raises(ResultError):
        records.count_errors(sent, read)


def test_error_rate_and_bound():
    assert records.error_rate(0, 10000) == (pytest.approx(3e-4), True)
    assert records.error_rate(5, 10000) == (pytest.approx(5e-4), False)
    assert records.error_rate(0, 20000)[0] == pytest.approx(1.5e-4)
    for errors, bits in ((-1, 100), (101, 100), (1, 0), (0.5, 100)):
        with pytest.raises(ResultError):
            records.error_rate(errors, bits)


def test_steps_back_behind_icarus_are_found():
    log = ("t_done = 3.575e-03\nInstance: asar   Message: XSPICE time is behind vtime:\nXSPICE 0.00123\n"
           "Cosim  0.00123\nInstance: asar   Message: XSPICE time is behind vtime:\nXSPICE 0.0615\n")
    assert records.stepped_back(log) == [0.00123, 0.0615]
    assert records.stepped_back("t_done = 3.575e-03\n") == []


def test_decode_at_half_the_supply():
    assert records.decode([0.0, 0.89, 0.91, 1.8], 1.8) == [0, 0, 1, 1]


def centres_file(path, start, values, spacing=records.BIT, header="centre data bb"):
    lines = [header] + [f"{start + (index + 0.5) * spacing:.9e} {level} {bb}"
                        for index, (level, bb) in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_centres_read_back(tmp_path):
    path = centres_file(tmp_path / "centres.txt", 3.61e-3, [(0.0, 0.76), (1.8, 0.88), (0.0, 0.76)])
    data, bb = records.read_centres(path, 3.61e-3, 3)
    assert data == [0.0, 1.8, 0.0]
    assert bb == [0.76, 0.88, 0.76]


@pytest.mark.parametrize("change", [
    {"header": "centre data"},
    {"spacing": 2 * records.BIT},
    {"start": 3.62e-3},
    {"count": 4},
    {"values": [(0.0, 0.76), (1.8, float("nan")), (0.0, 0.76)]},
])
def test_garbled_centres_fail(tmp_path, change):
    values = change.get("values", [(0.0, 0.76), (1.8, 0.88), (0.0, 0.76)])
    path = centres_file(tmp_path / "centres.txt", change.get("start", 3.61e-3), values,
                        change.get("spacing", records.BIT), change.get("header", "centre data bb"))
    with pytest.raises(ResultError):
        records.read_centres(path, 3.61e-3, change.get("count", 3))


def test_missing_centres_fail(tmp_path):
    with pytest.raises(ResultError):
        records.read_centres(tmp_path / "none.txt", 3.61e-3, 3)


# ------------------------------------------------------------------ corner runs
CARD = {"vref": 0.76, "coupling": 0.96, "kappa": 0.45, "hold": 0.95, "tau_det": 0.4e-6, "gain": 35.0,
        "f_hp": 0.04, "f_lp1": 150e3, "f_lp2": 2e6, "baseline": -1e-3, "thr_tap0": 0.0, "thr_tap1": 0.0135,
        "thr_tap2": 0.022, "thr_tap3": 0.044, "offset": 0.004, "hyst": 0.005, "delay": 1.1e-6,
        "lsb": 0.0022, "cal_shift": -0.0011, "cal_leak": 0.0014}


def corner_runs(tmp_path, sigmas={1: 2.627, 3: 2.624}, card=CARD):
    model = tmp_path / "model" / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "wurx.model").write_text(records.bench.model_card(card))
    (model / "wurx.osdi").write_text("")
    (model / "header.spice").write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
    for code, sigma in sigmas.items():
        run = tmp_path / "rxsigma" / "spec" / "rxsigma" / f"tt_code_{code}.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"thr_code = {code}\n")
        (run / "post.log").write_text(f"state_bb_mv = -1.15\nnoise_sigma_mv = {sigma}\n")
    return tmp_path


def test_corner_reads_card_and_sigmas(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path), "tt")
    assert corner.vdd == 1.8
    assert corner.card["gain"] == 35.0
    assert corner.sigma(1)[0] == pytest.approx(2.627e-3)
    assert corner.sigma(3)[0] == pytest.approx(2.624e-3)
    assert corner.ut == pytest.approx(0.025865, rel=1e-4)
    with pytest.raises(ResultError):
        corner.sigma(2)


def test_corner_without_a_card_fails(tmp_path):
    runs = corner_runs(tmp_path)
    (runs / "model" / "spec" / "model" / "tt" / "wurx.model").unlink()
    with pytest.raises(ResultError):
        records.read_corner(runs, "tt")
    with pytest.raises(ResultError):
        records.read_corner(runs, "ss_cold")


def test_garbled_noise_run_fails(tmp_path):
    runs = corner_runs(tmp_path, {3: 0.0})
    with pytest.raises(ResultError):
        records.read_corner(runs, "tt")
    post = next((tmp_path / "rxsigma").rglob("post.log"))
    post.write_text("noise_sigma_mv = x\n")
    with pytest.raises(ResultError):
        records.read_corner(runs, "tt")


def test_garbled_card_fails(tmp_path):
    runs = corner_runs(tmp_path)
    (runs / "model" / "spec" / "model" / "tt" / "wurx.model").write_text(".model receiver wurx\n+ gain = x\n")
    with pytest.raises(ResultError):
        records.read_corner(runs, "tt")


def test_deaf_time_follows_the_high_pass(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path), "tt")
    step = records.step_of(corner, 0.03)
    assert step == pytest.approx(35.0 * 0.95 * records.bench.law(0.96 * 0.03, 0.45, corner.ut))
    duty = 5 / 12
    expected = -math.log(1 - 0.0465 / (step * (1 - duty))) / (2 * math.pi * 0.04)
    assert records.deaf_estimate(corner, 3, 1, duty) == pytest.approx(expected)
    corner.card["f_hp"] = 0.08
    assert records.deaf_estimate(corner, 3, 1, duty) == pytest.approx(expected / 2)
    corner.card["thr_tap3"] = step
    assert math.isinf(records.deaf_estimate(corner, 3, 1, duty))


# ------------------------------------------------------------------ figures of a run
def finished(trial, decoded, bb, t_done=3.575e-3, t_rel=3.555e-3, t_cal=3.355e-3):
    trial.result = {"t_done": t_done, "t_rel": t_rel, "t_cal": t_cal, "trim_code": 14, "decoded": decoded,
                    "bb": bb, "noise_rms": 2.63e-3, "seconds": 1.0}
    trial.result["errors"] = records.count_errors(trial.sent, decoded)
    return trial


def frame_trial(count=36, before=0):
    return records.Trial("tt_steady", "tt", 0.03, 3, 1, records.frames(count), records.pattern_start(), count,
                         before=before)


def test_frame_errors_and_the_last_error():
    trial = frame_trial()
    decoded = list(trial.sent)
    decoded[2] = 0
    decoded[14] = 0
    finished(trial, decoded, [0.0] * 36)
    assert records.frame_errors(trial) == [1, 1, 0]
    expected = 1e3 * (trial.tp + 14.5 * records.BIT - 3.575e-3)
    assert records.last_error_ms(trial) == pytest.approx(expected)
    finished(trial, list(trial.sent), [0.0] * 36)
    assert records.last_error_ms(trial) is None


def test_levels_and_drift():
    trial = records.Trial("tt_030_code3", "tt", 0.03, 3, 1, records.prbs9(4000), records.pattern_start(), 4000)
    bb = [0.115 * bit + (-0.001 if index < 2000 else -0.011) for index, bit in enumerate(trial.sent)]
    finished(trial, list(trial.sent), bb)
    first, last = records.drift(trial)
    assert first == pytest.approx(-0.001)
    assert last == pytest.approx(-0.011)
    assert records.levels_of(trial, 100, 1) == pytest.approx(0.114)


def test_carrier_at_the_release():
    steady = frame_trial(before=1)
    assert records.carrier_at(steady, 3.555e-3) == 1
    assert records.carrier_at(steady, steady.tp + 25e-6) == 1
    assert records.carrier_at(steady, steady.tp + 5e-6) == 0
    keyed = records.Trial("tt_keyed02", "tt", 0.03, 3, 1, records.frames(400, 2), 0.0, 12)
    assert records.carrier_at(keyed, 5e-6) == FRAME[2]
    assert records.carrier_at(keyed, 15e-6) == FRAME[3]


def test_stream_must_cover_the_decoded_bits():
    trial = records.Trial("short", "tt", 0.03, 3, 1, records.frames(12), 0.0, 12)
    with pytest.raises(ResultError):
        trial.sent


# ------------------------------------------------------------------ tables
def test_ber_table_of_known_runs(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path), "tt")
    clean = records.Trial("tt_030_code3", "tt", 0.03, 3, 1, records.prbs9(10220), records.pattern_start(), 10220,
                          seed=1)
    finished(clean, list(clean.sent), [0.1 * bit for bit in clean.sent])
    noisy = records.Trial("tt_150_code1", "tt", 0.015, 1, 0, records.prbs9(10220), records.pattern_start(), 10220,
                          seed=4)
    decoded = list(noisy.sent)
    for index in (10, 20, 30):
        decoded[index] = 1 - decoded[index]
    finished(noisy, decoded, [0.03 * bit for bit in noisy.sent])
    broken = records.Trial("tt_300_code3", "tt", 0.03, 3, 1, records.prbs9(10220), records.pattern_start(), 10220,
                           seed=2, failure="ngspice ended with code 1")
    text = " ".join(records.render_ber([clean, noisy, broken], {"tt": corner}, "make ber",
                                       ("abc1234", "2027-01-01"), 90.0, 4).split())
    assert "``make ber`` on commit abc1234" in text
    assert "< 0.00029 (95 %)" in text
    assert "0.000294" in text
    assert "3 (2, 1)" in text
    assert "ngspice ended with code 1" in text
    assert "2.624 / 2.63" in text
    assert "generated by scripts/model_records.py" in text


def test_step_file_reads_as_plot_data(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path), "tt")
    rows = [(0.005, 0.004), (0.03, 0.115), (0.06, 0.45)]
    path = tmp_path / "model_step_tt.txt"
    path.write_text(records.step_text(rows, corner, ("abc1234", "2027-01-01")))
    amplitude, step = plot_datasheet.read_pairs(path)
    assert list(amplitude) == [0.005, 0.03, 0.06]
    assert list(step) == [0.004, 0.115, 0.45]


def test_amplitudes_of_the_sweep():
    assert records.amplitudes("0.005 0.0075 0.03") == [0.005, 0.0075, 0.03]
    for text in ("", "0.005 0.005", "5mV", "-0.01", "30"):
        with pytest.raises(ResultError):
            records.amplitudes(text)


def test_codes_as_the_chain_rows():
    assert records.code_for(0.030) == (3, 1)
    assert records.code_for(0.015) == (1, 0)
    assert records.code_for(0.020) == (1, 0)
    assert records.sweep_codes(0.015) == [(1, 0)]
    assert records.sweep_codes(0.020) == [(1, 0), (3, 1)]


def test_record_without_its_corner_runs_fails(tmp_path, capsys):
    status = records.main(["ber", "--corner-runs", str(tmp_path / "none"), "--runs", str(tmp_path / "runs"),
                           "--out", str(tmp_path / "ber.rst"), "--root", str(ROOT), "--command", "make ber",
                           "--bits", "10220", "--seed", "1", "-j", "1"])
    assert status == 1
    assert "no wurx.model" in capsys.readouterr().err
    assert not (tmp_path / "ber.rst").exists()


def test_short_record_fails(tmp_path):
    status = records.main(["ber", "--corner-runs", str(corner_runs(tmp_path)), "--runs", str(tmp_path / "runs"),
                           "--out", str(tmp_path / "ber.rst"), "--root", str(ROOT), "--command", "make ber",
                           "--bits", "500", "--seed", "1", "-j", "1"])
    assert status == 1
    assert not (tmp_path / "ber.rst").exists()


# ------------------------------------------------------------------ model with trim_sar
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    folder = tmp_path_factory.mktemp("records")
    model = folder / "model" / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    result = subprocess.run(["openvaf", str(ROOT / "model" / "wurx.va"), "-o", str(model / "wurx.osdi")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    logic = folder / "trim_sar.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(logic), str(ROOT / "rtl" / "trim_sar.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (model / "wurx.model").write_text(records.bench.model_card(CARD))
    (model / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    for code in (1, 3):
        run = folder / "rxsigma" / "spec" / "rxsigma" / f"tt_code_{code}.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"thr_code = {code}\n")
        (run / "post.log").write_text("noise_sigma_mv = 2.624\n")
    return folder, logic


def test_model_runs_the_search_and_decodes(compiled, tmp_path):
    folder, logic = compiled
    corner = records.read_corner(folder, "tt")
    quiet = records.Trial("quiet", "tt", 0.03, 3, 1, records.frames(24), records.pattern_start(), 24, seed=5)
    stored = records.Trial("stored", "tt", 0.03, 3, 1, records.frames(24), records.pattern_start(), 24, before=1)
    for trial in (quiet, stored):
        records.run_trial(ROOT, tmp_path, corner, trial, logic)

    # offset 4 mV, cal shift -1.1 mV and baseline -1 mV leave the trip 1.9 LSB of 2.2 mV above bb_out
    assert quiet.result["trim_code"] == 14
    assert quiet.result["errors"] == (0, 0, 0)
    assert quiet.result["t_done"] == pytest.approx(records.T_START + 3.545e-3, abs=1e-6)
    assert quiet.result["noise_rms"] == pytest.approx(2.624e-3, rel=0.03)

    # Where cal falls before the Cf release, the carrier is stored: every one reads zero, and zeros sit a
    # step low. Where Cf is released first, only cal_leak of the step is stored.
    step = records.step_of(corner, 0.03)
    assert stored.result["trim_code"] == 14
    assert records.levels_of(quiet, 12, 1) == pytest.approx(CARD["baseline"] + step, abs=0.01 * step)
    if stored.result["t_cal"] < stored.result["t_rel"]:
        assert records.stored_at_release(stored)
        assert stored.result["errors"] == (10, 10, 0)
        assert records.levels_of(stored, 12, 0) == pytest.approx(CARD["baseline"] - step, abs=0.01 * step)
    else:
        assert not records.stored_at_release(stored)
        assert stored.result["errors"] == (0, 0, 0)
        leak = CARD["cal_leak"] * step
        assert records.levels_of(stored, 12, 0) == pytest.approx(CARD["baseline"] - leak, abs=0.01 * step)


# ------------------------------------------------------------------ logic
def rtl_parameter(name):
    text = (ROOT / "rtl" / "trim_sar.sv").read_text()
    match = re.search(rf"\b(?:parameter|localparam) int {name}\s*=\s*(\d+)", text)
    assert match, f"{name} not found in trim_sar.sv"
    return int(match.group(1))


def test_search_length_follows_the_logic():
    # as chain.inc: four clocks of start synchronisation and state changes, then every phase
    expected = (4 + rtl_parameter("BIAS_CLOCKS") + rtl_parameter("SETTLE")
                + 5 * (rtl_parameter("SAMPLES") + rtl_parameter("LATENCY"))
                + rtl_parameter("RELEASE_CLOCKS") + rtl_parameter("CC_CLOCKS"))
    assert records.SEARCH_CLOCKS == expected


def test_model_host_connects_the_logic_in_port_order():
    host = (ROOT / "benches" / "records" / "model.inc").read_text().replace("\n+", " ")
    reference = (ROOT / "benches" / "host.inc").read_text().replace("\n+", " ")
    pattern = r"^asar\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s+trim_sar"
    ours, theirs = re.search(pattern, host, re.M), re.search(pattern, reference, re.M)
    assert ours and theirs
    assert ours.groups() == theirs.groups()


@pytest.mark.parametrize("deck", ["benches/records/model.inc", "benches/model/envelope.inc"])
def test_model_instances_name_every_pin_in_order(deck):
    source = (ROOT / "model" / "wurx.va").read_text()
    pins = re.search(r"module wurx\((.*?)\);", source, re.S).group(1).replace(",", " ").split()
    text = (ROOT / deck).read_text()
    header = re.search(r"^\*\s+(vdd vss env .*)$", text, re.M)
    assert header, f"{deck} has no pin comment above its instance"
    assert header.group(1).split() == pins
    instance = re.search(r"^Nrx\s+(.*?)\s+receiver", text.replace("\n+", " "), re.M | re.S)
    assert instance and len(instance.group(1).split()) == len(pins)


# ------------------------------------------------------------------ search table
def search_runs(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path), "tt")
    count = 24
    quiet = records.Trial("tt_quiet", "tt", 0.03, 3, 1, records.frames(count), records.pattern_start(), count)
    finished(quiet, list(quiet.sent), [0.113 * bit for bit in quiet.sent])
    steady = records.Trial("tt_steady", "tt", 0.03, 3, 1, records.frames(count), records.pattern_start(), count,
                           before=1)
    finished(steady, [0] * count, [-0.115 + 0.113 * bit for bit in steady.sent])
    for trial in (quiet, steady):
        trial.result.update(bb_released=-0.0014, bb_start=-0.0011)
    return corner, quiet, steady


def transistor_log(folder, errors=5, off=-115.7):
    run = folder / "spec" / "carrierseq" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(
        f"bit_errors = {errors}\nsearch_ms = 3.54501\ndecoded bits 000000000000, sent 001011001100\n"
        f"bb_start_mv = -1.11579\nbb_carrier_on_mv = -1.38549\nbb_carrier_off_mv = {off}\ntrim_code = 14\n")
    return folder


def verdict_log(folder, line="carrierseq tt: bit_errors=5, idd_ua=5.49, trim_code=14"):
    """signoff sim's own log of the transistor run, beside its folder."""
    log = folder.parent / f"{folder.name}.log"
    log.write_text(f"signoff sim design/records.toml carrierseq --corner tt\n{line}\nNot a sign-off.\n")
    return log


def test_search_table_of_known_runs(tmp_path):
    corner, quiet, steady = search_runs(tmp_path)
    transistors = records.read_transistors(transistor_log(tmp_path / "carrierseq"), verdict_log(tmp_path / "carrierseq"))
    assert not transistors.failure
    text = " ".join(records.render_search([quiet, steady], {"tt": corner}, transistors, "make search-record",
                                          ("abc1234", "2027-01-01"), 600.0, 3, tmp_path).split())
    assert "carrierseq/spec/carrierseq/tt" in text and str(tmp_path) not in text
    assert "same number of bit errors (5 and 5)" in text
    assert "-115.7" in text
    assert "1 had the carrier on det_out at the Cf release and 1 of them lost" in text
    assert "cal falls 20 clocks before Cf is released" in text
    assert "Releasing Cf while cal is still high" in text
    assert "tt lost every frame up to the end of the record" in text
    other = records.read_transistors(transistor_log(tmp_path / "fewer", errors=3), verdict_log(tmp_path / "fewer"))
    text = " ".join(records.render_search([quiet, steady], {"tt": corner}, other, "make search-record",
                                          ("abc1234", "2027-01-01"), 600.0, 3, tmp_path).split())
    assert "different numbers of bit errors (3 and 5)" in text


def test_search_without_deafness_proposes_nothing(tmp_path):
    corner, quiet, steady = search_runs(tmp_path)
    finished(steady, list(steady.sent), [0.113 * bit for bit in steady.sent])
    steady.result.update(bb_released=-0.0014, bb_start=-0.0011)
    transistors = records.read_transistors(transistor_log(tmp_path / "carrierseq", errors=0, off=-1.2),
                                           verdict_log(tmp_path / "carrierseq"))
    text = " ".join(records.render_search([quiet, steady], {"tt": corner}, transistors, "make search-record",
                                          ("abc1234", "2027-01-01"), 600.0, 3, tmp_path).split())
    assert "0 of them lost" in text
    assert "Releasing Cf while cal is still high" not in text


def test_transistor_run_without_figures_fails(tmp_path):
    assert records.read_transistors(tmp_path, tmp_path / "none.log").failure
    folder = transistor_log(tmp_path / "carrierseq")
    log_file = verdict_log(folder)
    log = folder / "spec" / "carrierseq" / "tt" / "run.log"
    log.write_text(log.read_text().replace("bb_carrier_off_mv = -115.7\n", ""))
    assert "bb_carrier_off_mv" in records.read_transistors(folder, log_file).failure
    corner, quiet, steady = search_runs(tmp_path / "other")
    text = records.render_search([quiet, steady], {"tt": corner}, records.read_transistors(folder, log_file),
                                 "make search-record", ("abc1234", "2027-01-01"), 600.0, 3, tmp_path)
    assert "No comparison can be made" in text


def test_sweep_words_name_the_clean_amplitudes():
    runs = []
    for amplitude, code, errors in ((0.010, 1, 40), (0.015, 1, 0), (0.020, 3, 2), (0.030, 3, 1)):
        trial = records.Trial(f"tt_{amplitude}_{code}", "tt", amplitude, code, code == 3, records.prbs9(100),
                              records.pattern_start(), 100, seed=1)
        decoded = list(trial.sent)
        for index in range(errors):
            decoded[index] = 1 - decoded[index]
        runs.append(finished(trial, decoded, [0.0] * 100))
    assert records.clean_words(runs) == "Code 1 read every bit at 15 mV. Code 3 lost bits at every amplitude."


def test_order_of_cal_and_the_release():
    trial = frame_trial(before=1)
    finished(trial, list(trial.sent), [0.0] * 36)
    assert records.release_order([trial]) == 20
    assert records.stored_at_release(trial)
    finished(trial, list(trial.sent), [0.0] * 36, t_cal=3.575e-3)
    assert records.release_order([trial]) == -2
    assert not records.stored_at_release(trial)
    other = frame_trial(before=1)
    finished(other, list(other.sent), [0.0] * 36)
    assert records.release_order([trial, other]) is None


def test_durations_in_their_unit():
    assert records.duration(5.02) == "5.02 s"
    assert records.duration(0.0638) == "63.8 ms"
    assert records.duration(math.inf) == "never"


def test_a_voided_transistor_run_is_no_result(tmp_path):
    folder = transistor_log(tmp_path / "carrierseq")
    assert not records.read_transistors(folder, verdict_log(folder)).failure
    voided = verdict_log(folder, "carrierseq tt: ngspice: Error: time reversal (0.0035->0.0034) in Icarus Shim VPI!")
    assert "time reversal" in records.read_transistors(folder, voided).failure
    silent = verdict_log(folder, "")
    assert "printed no line" in records.read_transistors(folder, silent).failure
    assert "cannot read" in records.read_transistors(folder, tmp_path / "missing.log").failure


# ------------------------------------------------------------------ adaptive mode
def test_cmp_windows_about_the_rising_clock_edges():
    centre = records.pattern_start() + 0.5 * records.BIT
    assert records.in_window(centre)
    assert records.in_window(centre - 0.29e-6)
    assert records.in_window(centre + 0.19e-6)
    assert not records.in_window(centre - 0.31e-6)
    assert not records.in_window(centre + 0.21e-6)
    assert not records.in_window(centre + 0.5 * records.BIT + 10e-9)


def test_shim_reversals_are_counted_not_failed():
    line = "Error: time reversal (0.003710011169->0.003710010216) in Icarus Shim VPI!"
    assert records.REVERSAL.search(line)
    assert not records.REVERSAL.search("Error: no such vector data")
    log = ("Instance: asar   Message: XSPICE time is behind vtime:\nXSPICE 0.003710010216186484\n"
           "Cosim  0.003710011169115404\n")
    assert records.stepped_back(log) == [pytest.approx(0.003710010216186484)]


def test_ber_cases_cover_the_adaptive_range():
    trials = records.ber_trials(10220, 1)
    adaptive = [trial for trial in trials if trial.adapt]
    assert {(trial.corner, trial.amplitude) for trial in adaptive} == {
        (corner, amplitude) for corner in ("tt", "ss_cold", "ff_hot") for amplitude in (0.02, 0.03, 0.5)}
    assert all(trial.code == 0 and trial.hyst == 0 for trial in adaptive)
    assert [trial.name for trial in trials[:4]] == ["tt_300_code3", "ss_cold_300_code3", "ff_hot_300_code3",
                                                   "tt_150_code1"]
    assert "tt_5000_adaptive" in [trial.name for trial in adaptive]
    assert len({trial.seed for trial in trials}) == len(trials)


def test_sweep_adds_the_adaptive_amplitudes():
    trials = records.sweep_trials([0.015, 0.02], ["tt"], 10220, 101, [0.02, 0.5])
    assert [(trial.name, trial.setting) for trial in trials] == [
        ("tt_150_code1", "code 1"), ("tt_200_code1", "code 1"), ("tt_200_code3", "code 3"),
        ("tt_200_adaptive", "adaptive"), ("tt_5000_adaptive", "adaptive")]
    assert [trial.seed for trial in trials] == [101, 102, 103, 104, 105]
    assert records.amplitudes("0.02 0.5") == [0.02, 0.5]


def adaptive_trial(amplitude, errors, behind=(12, 0)):
    trial = records.Trial(f"tt_{amplitude}_adaptive", "tt", amplitude, 0, 0, records.prbs9(100),
                          records.pattern_start(), 100, seed=7, adapt=1)
    decoded = list(trial.sent)
    for index in range(errors):
        decoded[index] = 1 - decoded[index]
    finished(trial, decoded, [0.0] * 100)
    trial.result.update(behind=behind[0], behind_in_window=behind[1], behind_from_boundary=0.02e-6)
    return trial


def test_sweep_words_of_the_adaptive_mode():
    runs = [adaptive_trial(0.015, 3), adaptive_trial(0.02, 0), adaptive_trial(0.5, 0)]
    assert records.clean_words(runs) == "Adaptive read every bit at 20, 500 mV."
    assert records.clean_words(runs[1:]) == "Adaptive read every bit at every amplitude (20, 500 mV)."


def test_ber_table_of_adaptive_runs(tmp_path):
    card = dict(CARD, divider_k=0.4812, ratio_one=8.05, ratio_zero=24.1, vfloor=0.0191, vfloor2=0.0383)
    corner = records.read_corner(corner_runs(tmp_path, {0: 2.61, 1: 2.627, 3: 2.624}, card), "tt")
    trial = adaptive_trial(0.5, 0, (4301, 2))
    row = records.ber_row(trial, corner)
    assert row[2] == "adaptive" and row[3] == "off"
    assert row[7] == "2.61 / 2.63"
    assert row[11] == "4301 (2)"
    text = " ".join(records.render_ber([trial], {"tt": corner}, "make ber", ("abc1234", "2027-01-01"), 90.0,
                                       3).split())
    assert "0.4812" in text and "8.05" in text and "24.1" in text and "19.1" in text and "38.3" in text
    assert "ahead of the level samplers and the comparator" in text
    assert "code 0: 2.61" in text


def test_card_words_name_the_noise_codes(tmp_path):
    corner = records.read_corner(corner_runs(tmp_path, {0: 2.61, 1: 2.627, 3: 2.624}), "tt")
    text = " ".join(" ".join(records.corner_words({"tt": corner}, [0, 1, 3])).split())
    assert "rxsigma --at code=0,1,3``" in text
    assert "code 0: 2.61, code 1: 2.627, code 3: 2.624" in text


def test_window_words_count_the_step_backs():
    quiet = [adaptive_trial(0.02, 0, (4300, 0)), adaptive_trial(0.5, 0, (4200, 0))]
    text = " ".join(" ".join(records.window_words(quiet)).split())
    assert "8500 times after done, each within 0.02 us of a bit boundary" in text
    assert "None fell within a cmp window" in text
    text = " ".join(" ".join(records.window_words(quiet + [adaptive_trial(0.03, 0, (10, 2))])).split())
    assert "2 of them fell within a cmp window" in text
    assert records.window_words([frame_trial()]) == []
    assert records.boundary_distance(records.pattern_start() + 3 * records.BIT + 0.01e-6) == pytest.approx(0.01e-6)
