#!/usr/bin/env python3
# ==============================================================================
# rxnoise.py : receive-state noise and decode margins of a chain run
# ==============================================================================
"""Run after a chain deck: python3 benches/rxnoise.py (in the project root).

The logic's co-simulation cannot be restarted after the transient, so the
.noise run of the receive state is a second ngspice run on the same models
and cells, taken from the head of the run's own deck.
"""

import os
import subprocess
import sys
from pathlib import Path

TRIP_FIGURES = ("lowest_one_mv", "highest_zero_mv", "upper_trip_mv", "lower_trip_mv", "thr_code")


class MarginError(ValueError):
    """A figure or a part of the run is missing or garbled."""


def figures(text):
    """The last value printed for each 'name = number' line."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            found[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found


def run_header(deck_text):
    """Models, options and cells of the run: its deck up to the cells' include."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index + 1]) + "\n"
    raise MarginError("the run's deck has no '.include cells.spice' line")


def margins(trips, sigma_mv):
    """Worst one above the upper trip and worst zero below the lower, in sigma."""
    missing = [name for name in TRIP_FIGURES[:4] if name not in trips]
    if missing:
        raise MarginError("the run printed no " + ", ".join(missing))
    if not sigma_mv > 0:
        raise MarginError(f"noise sigma {sigma_mv} mV is not positive")
    one = (trips["lowest_one_mv"] - trips["upper_trip_mv"]) / sigma_mv
    zero = (trips["lower_trip_mv"] - trips["highest_zero_mv"]) / sigma_mv
    return {"margin_one_sigma": one, "margin_zero_sigma": zero, "margin_sigma": min(one, zero)}


def noise_deck(header, root, thr_code):
    return (header
            + f".param thr_code = {int(thr_code)}\n"
            + f".include {root / 'cells' / 'rx_analog.spice'}\n"
            + f".include {root / 'benches' / 'rxnoise.inc'}\n"
            + ".end\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    root = Path.cwd()
    try:
        trips = figures((folder / "run.log").read_text())
        if "thr_code" not in trips:
            raise MarginError("the run printed no thr_code")
        deck = folder / "rxnoise.sp"
        deck.write_text("* rxnoise : receive-state noise of a chain run\n"
                        + noise_deck(run_header((folder / "run.sp").read_text()).split("\n", 1)[1],
                                     root, trips["thr_code"]))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
        (folder / "rxnoise.log").write_text(result.stdout + result.stderr)
        noise = figures(result.stdout)
        if result.returncode != 0 or "noise_sigma_mv" not in noise:
            raise MarginError("the .noise run gave no noise_sigma_mv (see rxnoise.log)")
    except (OSError, MarginError, subprocess.TimeoutExpired) as error:
        print(f"rxnoise: {error}", file=sys.stderr)
        return 1
    print(f"noise_sigma_mv = {noise['noise_sigma_mv']:.4g}")

    # A pattern too weak to trip on the ramp has no margin, and a row that
    # needs one then finds no figure.
    try:
        found = margins(trips, noise["noise_sigma_mv"])
    except MarginError as error:
        print(f"rxnoise: no margin, {error}", file=sys.stderr)
        return 0
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
