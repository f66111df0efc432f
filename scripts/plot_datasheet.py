#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py : datasheet plots from the folders of a run
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_chain import WaveError, read_wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE    = (6.0, 3.5)
DPI     = 100

# Chain window: it opens one bit before tp, the idle bits 0 and 1 come first
# and bit 5 is the second one of the first pair (pattern 0010 1100 1100).
IDLE_CENTRES_US = (15.0, 25.0)
HELD_CENTRE_US  = 65.0
PATTERN_END_US  = 140.0
DATA_HALF_V     = 0.9


class PlotDataError(ValueError):
    """A result file is missing, garbled or too short to plot."""


# ------------------------------------------------------------------ readers
def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}") from error


def _number(text, path, number):
    try:
        return float(text)
    except ValueError:
        raise PlotDataError(f"{path}:{number}: not a number: {text!r}") from None


def read_figure(path, name):
    """The last value printed as 'name = number' in a run log."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    value = None
    for number, line in enumerate(_lines(path), 1):
        match = pattern.match(line)
        if match:
            value = _number(match.group(1), path, number)
    if value is None:
        raise PlotDataError(f"{path}: no line '{name} = ...'")
    return value


def read_trips(path, codes=32):
    """Trip point in mV at each trim code, from ngspice's 'print trips'."""
    lines = _lines(path)
    header = re.compile(r"^Index\s+\S+\s+trips\s*$")
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if not starts:
        raise PlotDataError(f"{path}: no table of trips")

    trips = []
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if line.startswith("---"):
            continue
        fields = line.split("\t")
        if len(fields) < 3 or not fields[0].strip().isdigit():
            raise PlotDataError(f"{path}:{number}: row of the trips table garbled")
        if int(fields[0]) != len(trips):
            raise PlotDataError(f"{path}:{number}: index {fields[0]}, expected {len(trips)}")
        if not fields[2].strip():
            break
        trips.append(_number(fields[2].strip(), path, number))
        if len(trips) == codes:
            break
    if len(trips) != codes:
        raise PlotDataError(f"{path}: {len(trips)} trip points, expected {codes}")
    return np.array(trips)


def read_loop(path, least=5):
    """Frequency (Hz), loop gain (dB) and phase (deg) as loop.sp writes them."""
    rows = []
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise PlotDataError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
        values = [_number(field, path, number) for field in fields]
        if values[0] != values[2]:
            raise PlotDataError(f"{path}:{number}: gain and phase at different frequencies")
        rows.append(values)
    if len(rows) < least:
        raise PlotDataError(f"{path}: {len(rows)} frequencies, at least {least} needed")
    table = np.array(rows)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotDataError(f"{path}: frequencies not positive and rising")
    return table[:, 0], table[:, 1], table[:, 3]


def read_columns(path, names, least=10):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in _lines(path) if line.strip()]
    if not lines:
        raise PlotDataError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotDataError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotDataError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < least:
        raise PlotDataError(f"{path}: {len(rows)} rows, at least {least} needed")
    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    columns["time"] = table[:, 0]
    return columns


def read_pairs(path):
    """Amplitude (V) and step (V), two columns, '#' starts a comment."""
    rows = []
    for number, line in enumerate(_lines(path), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise PlotDataError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise PlotDataError(f"{path}: {len(rows)} points, at least 2 needed")
    table = np.array(sorted(rows))
    if np.any(table <= 0):
        raise PlotDataError(f"{path}: amplitudes and steps must be positive")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotDataError(f"{path}: an amplitude appears twice")
    return table[:, 0], table[:, 1]


def chain_wave(run, corner, amplitude):
    path = Path(run) / "spec" / "chain" / f"{corner}_rf_peak_{amplitude}" / "chain_wave.txt"
    try:
        return read_wave(path)
    except WaveError as error:
        raise PlotDataError(str(error)) from error


def held_step(times, comparator):
    """Step at the comparator input in V, held one against the idle bits."""
    times = np.asarray(times)
    comparator = np.asarray(comparator)
    if times[-1] < HELD_CENTRE_US:
        raise PlotDataError(f"pattern window ends at {times[-1]:.1f} us, before bit 5")
    baseline = np.interp(IDLE_CENTRES_US, times, comparator).mean()
    held = np.interp(HELD_CENTRE_US, times, comparator)
    step = (held - baseline) * 1e-3
    if step <= 0:
        raise PlotDataError(f"held one {held:.3f} mV not above the idle level {baseline:.3f} mV")
    return step


def detector_steps(run, corner="tt"):
    """Step at the comparator input against carrier peak from the chain runs."""
    folder = Path(run) / "spec" / "chain"
    prefix = f"{corner}_rf_peak_"
    amplitudes = sorted(path.name[len(prefix):] for path in folder.glob(prefix + "*"))
    if len(amplitudes) < 2:
        raise PlotDataError(f"{folder}: {len(amplitudes)} chain runs at {corner}, at least 2 needed")
    points = []
    for amplitude in amplitudes:
        times, comparator, _ = chain_wave(run, corner, amplitude)
        points.append((float(amplitude), held_step(times, comparator)))
    return sorted(points)


# ------------------------------------------------------------------ figures
def _finish(figure, png, label):
    figure.text(0.01, 0.01, label, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def plot_pattern(run, png, label):
    waves = [(amplitude, chain_wave(run, "tt", amplitude)) for amplitude in ("0.03", "0.015")]
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for axis, (amplitude, (times, comparator, data)) in zip(axes, waves):
        times = np.asarray(times)
        keep = times <= PATTERN_END_US
        high = np.asarray(data)[keep] > DATA_HALF_V
        axis.fill_between(times[keep], 0, 1, where=high, step="post", color="tab:red",
                          alpha=0.15, linewidth=0, transform=axis.get_xaxis_transform())
        axis.plot(times[keep], np.asarray(comparator)[keep], linewidth=0.8)
        axis.axhline(0.0, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel("bb_out - vthr (mV)", fontsize=8)
        axis.set_title(f"{float(amplitude) * 1e3:g} mV peak, data high shaded", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time from one bit before the pattern (us)", fontsize=8)
    figure.suptitle("Wake pattern 0010 1100 1100 at tt", fontsize=9)
    _finish(figure, png, label)


def plot_trips(run, png, label):
    trips = {corner: read_trips(Path(run) / "spec" / "trimrange" / corner / "run.log")
             for corner in CORNERS}
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, values in trips.items():
        axis.plot(range(len(values)), values, marker=".", markersize=4, linewidth=0.8, label=corner)
    axis.axvline(16, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("trip point, bb_out - vthr (mV)", fontsize=8)
    axis.set_title("Comparator trip point against trim code, hysteresis off", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    _finish(figure, png, label)


def plot_loop(run, png, label):
    loops = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "loop" / corner
        margin = read_figure(folder / "run.log", "phase_margin_deg")
        loops[corner] = (margin, read_loop(folder / "loop_gain.txt"))
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (margin, (frequency, gain, phase)) in loops.items():
        gain_axis.semilogx(frequency, gain, linewidth=0.8, label=f"{corner}, {margin:.1f} deg")
        phase_axis.semilogx(frequency, phase, linewidth=0.8)
    gain_axis.axhline(0.0, color="grey", linewidth=0.6, linestyle="--")
    phase_axis.axhline(-180.0, color="grey", linewidth=0.6, linestyle="--")
    gain_axis.set_ylabel("|T| (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axis.set_title("Baseband loop gain T, phase margin in the legend", fontsize=9)
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    _finish(figure, png, label)


def plot_powerup(run, png, label):
    path = Path(run) / "spec" / "powerup" / "tt" / "powerup_wave.txt"
    wave = read_columns(path, ("vdd", "vgb", "bb_out", "vref", "vthr", "data", "done"))
    time_ms = wave["time"] * 1e3
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].plot(time_ms, wave["vdd"], linewidth=0.8, label="vdd")
    axes[0].plot(time_ms, wave["vgb"], linewidth=0.8, label="vgb")
    axes[0].plot(time_ms, wave["vref"], linewidth=0.8, label="vref")
    axes[0].set_ylabel("V", fontsize=8)
    axes[1].plot(time_ms, (wave["bb_out"] - wave["vref"]) * 1e3, linewidth=0.8,
                 label="bb_out - vref")
    axes[1].plot(time_ms, (wave["bb_out"] - wave["vthr"]) * 1e3, linewidth=0.8,
                 label="bb_out - vthr")
    axes[1].set_ylabel("mV", fontsize=8)

    # The ramp throws bb_out far off before the settle switches catch it, so
    # the axis is scaled from the first millisecond on and that part clipped.
    later = time_ms > 1.0
    if np.any(later):
        span = np.concatenate([line.get_ydata()[later] for line in axes[1].get_lines()])
        low, high = span.min(), span.max()
        pad = 0.2 * (high - low) + 1.0
        axes[1].set_ylim(low - pad, high + pad)
        early = np.concatenate([line.get_ydata()[~later] for line in axes[1].get_lines()])
        if early.min() < low - pad or early.max() > high + pad:
            axes[1].text(0.99, 0.05, f"before 1 ms clipped, {early.min():.0f} to {early.max():.0f} mV",
                         transform=axes[1].transAxes, ha="right", fontsize=6)
    axes[2].plot(time_ms, wave["done"], linewidth=0.8, label="done")
    axes[2].plot(time_ms, wave["data"], linewidth=0.6, label="data")
    axes[2].set_ylabel("V", fontsize=8)
    axes[2].set_xlabel("time from the start of the supply ramp (ms)", fontsize=8)
    axes[0].set_title("Power-up at tt, settle sequence, search and pattern at 30 mV", fontsize=9)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper left")
        axis.grid(linewidth=0.3)
    _finish(figure, png, label)


def plot_detector(transistors, png, label, model=None):
    amplitude, step = read_pairs(transistors)
    if model is not None:
        model_amplitude, model_step = read_pairs(model)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(amplitude * 1e3, step * 1e3, marker="o", markersize=4, linewidth=0.8,
                label="transistors, chain at tt")
    if model is not None:
        axis.loglog(model_amplitude * 1e3, model_step * 1e3, linewidth=0.8, linestyle="--",
                    label="model")
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(ticker.FormatStrFormatter("%g"))
        scale.set_minor_formatter(ticker.NullFormatter())
    axis.set_xticks(amplitude * 1e3)
    axis.set_xlabel("carrier peak (mV)", fontsize=8)
    axis.set_ylabel("step at the comparator input (mV)", fontsize=8)
    axis.set_title("Envelope step at the comparator input, tt", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    axis.grid(which="both", linewidth=0.3)
    _finish(figure, png, label)


# ------------------------------------------------------------------ commands
def write_detector(run, out):
    points = detector_steps(run)
    lines = [f"# generated by scripts/plot_datasheet.py from the chain runs at tt in {run}",
             "# carrier peak (V), step at the comparator input (V)"]
    lines += [f"{amplitude:.6g} {step:.6g}" for amplitude, step in points]
    Path(out).write_text("\n".join(lines) + "\n")


def draw_all(run, label, out, detector, model):
    out = Path(out)
    jobs = [
        ("pattern_tt.png", lambda png: plot_pattern(run, png, label)),
        ("trim_trips.png", lambda png: plot_trips(run, png, label)),
        ("loop_gain.png",  lambda png: plot_loop(run, png, label)),
        ("powerup_tt.png", lambda png: plot_powerup(run, png, label)),
        ("detector_step.png", lambda png: plot_detector(detector, png, label, model)),
    ]
    failures = 0
    for name, draw in jobs:
        try:
            draw(out / name)
        except PlotDataError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failures += 1
        else:
            print(f"plot_datasheet: wrote {out / name}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plots", help="draw every datasheet plot")
    plots.add_argument("run", help="run folder holding spec/BENCH/CORNER")
    plots.add_argument("label", help="run label, printed under each plot")
    plots.add_argument("out", help="folder for the PNG files")
    plots.add_argument("--detector", required=True, help="transistor steps, two columns")
    plots.add_argument("--model", help="model steps, two columns")
    detector = commands.add_parser("detector", help="write the transistor steps")
    detector.add_argument("run", help="run folder holding spec/chain")
    detector.add_argument("out", help="two-column file to write")
    arguments = parser.parse_args(argv)

    if arguments.command == "detector":
        try:
            write_detector(arguments.run, arguments.out)
        except PlotDataError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    return 1 if draw_all(arguments.run, arguments.label, arguments.out,
                         arguments.detector, arguments.model) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
