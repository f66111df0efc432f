#!/usr/bin/env python3
# ==============================================================================
# plot_chain.py : comparator input and data of a chain run
# ==============================================================================
"""Plot the wake pattern window of a chain run.

Usage: python3 scripts/plot_chain.py WAVE_FILE PNG_FILE [TITLE]

WAVE_FILE is what chain.sp writes with wrdata: pairs of columns (time,
value) for the comparator input, the data level and the window flag.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class WaveError(ValueError):
    """The wave file is missing, empty or not in the expected columns."""


def read_wave(path):
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise WaveError(f"{path}:{number}: expected 6 columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from error
            rows.append(values)
    window = [(row[0], row[1], row[3]) for row in rows if row[5] > 0.5]
    if len(window) < 10:
        raise WaveError(f"{path}: fewer than 10 points in the pattern window")
    start = window[0][0]
    times = [(time - start) * 1e6 for time, _, _ in window]
    comparator = [value * 1e3 for _, value, _ in window]
    data = [level for _, _, level in window]
    return times, comparator, data


def plot(times, comparator, data, png, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(times, comparator, linewidth=0.8)
    upper.axhline(0.0, color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylabel("bb_out - vthr (mV)")
    upper.set_title(title, fontsize=9)
    lower.plot(times, data, linewidth=0.8, color="tab:red")
    lower.set_ylabel("data (V)")
    lower.set_xlabel("time from pattern window (us)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    title = argv[3] if len(argv) > 3 else "chain"
    try:
        times, comparator, data = read_wave(argv[1])
    except WaveError as error:
        print(f"plot_chain: {error}", file=sys.stderr)
        return 1
    plot(times, comparator, data, argv[2], title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
