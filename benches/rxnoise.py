#!/usr/bin/env python3
# ==============================================================================
# rxnoise.py : receive-state noise and decode margins of a chain run
# ==============================================================================
"""Run after a chain deck: python3 benches/rxnoise.py (in the project root).

The logic's co-simulation cannot be restarted after the transient, so the
.noise run of the receive state is a separate ngspice run on the same models
and cells, taken from the head of the run's own deck. A first run finds the
operating point of the follower state (settle pins high), whose bb_out and
inm become the .nodeset of the receive-state run, and that run fails unless
its operating point holds bb_out at inm.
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
    found = {"margin_one_sigma": one, "margin_zero_sigma": zero, "margin_sigma": min(one, zero)}

    # the pattern's leading idle zeros and its first one, which meet the
    # floor of the adaptive mode
    if "idle_zero_mv" in trips:
        found["margin_idle_sigma"] = (trips["lower_trip_mv"] - trips["idle_zero_mv"]) / sigma_mv
    if "first_one_mv" in trips:
        found["margin_first_sigma"] = (trips["first_one_mv"] - trips["upper_trip_mv"]) / sigma_mv
    return found


# In the receive state the pseudo-resistor holds bb_out at inm within the
# OTA's offset and a few millivolts of leakage drop. An operating point
# farther apart than this is another state, and its noise is no figure.
STATE_TOLERANCE_MV = 10.0
STATE_FIGURES = ("state_bb_mv", "state_inm_mv", "state_bb_v", "state_inm_v")


def noise_deck(header, root, thr_code, hold, nodeset=None):
    """The .noise deck: hold = 1 for the follower state, 0 for reception."""
    lines = [f".param thr_code = {int(thr_code)}", f".param hold = {int(hold)}"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in nodeset.items()))
    return (header + "\n".join(lines) + "\n"
            + f".include {root / 'cells' / 'rx_analog.spice'}\n"
            + f".include {root / 'benches' / 'rxnoise.inc'}\n"
            + ".end\n")


def check_state(found):
    """The figures of a receive-state run, if its operating point is that state."""
    missing = [name for name in STATE_FIGURES + ("noise_sigma_mv",) if name not in found]
    if missing:
        raise MarginError("the .noise run printed no " + ", ".join(missing))
    apart = found["state_bb_mv"] - found["state_inm_mv"]
    if not abs(apart) <= STATE_TOLERANCE_MV:
        raise MarginError(f"the operating point has bb_out {apart:.4g} mV from inm, "
                          f"not the receive state (at most {STATE_TOLERANCE_MV:g} mV)")
    return found


def run_deck(folder, name, text):
    """One ngspice run of a deck written into the run's folder, its figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} : receive-state noise of a chain run\n" + text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MarginError(f"ngspice ended with code {result.returncode} (see {name}.log)")
    return figures(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    root = Path.cwd()
    try:
        trips = figures((folder / "run.log").read_text())
        if "thr_code" not in trips:
            raise MarginError("the run printed no thr_code")
        header = run_header((folder / "run.sp").read_text()).split("\n", 1)[1]
        follower = run_deck(folder, "rxhold", noise_deck(header, root, trips["thr_code"], 1))
        if "state_bb_v" not in follower or "state_inm_v" not in follower:
            raise MarginError("the follower-state run printed no operating point (see rxhold.log)")
        nodeset = {"xrx.bb_out": follower["state_bb_v"], "xrx.inm": follower["state_inm_v"]}
        noise = check_state(run_deck(folder, "rxnoise",
                                     noise_deck(header, root, trips["thr_code"], 0, nodeset)))
    except (OSError, MarginError) as error:
        print(f"rxnoise: {error}", file=sys.stderr)
        return 1
    print(f"state_bb_mv = {noise['state_bb_mv']:.4g}")
    print(f"state_inm_mv = {noise['state_inm_mv']:.4g}")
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
