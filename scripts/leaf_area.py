#!/usr/bin/env python3
# ==============================================================================
# leaf_area.py : area estimate of the undrawn leaves
# ==============================================================================
"""python3 scripts/leaf_area.py [CELL.spice ...]   (default: bias, detector, baseband, levels)

An estimate from the devices alone, until the leaves are drawn.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["bias", "detector", "baseband", "levels"]

# A transistor covers W x (L + 2 x 0.29 um) of diffusion. Wells, taps, gate
# contacts and wiring multiply that by MOS_PACKING, the figure of the drawn
# core (8734 um2 for 1532 um2 of diffusion and 470 um2 of capacitors, signoff
# run of signoff/core.toml). A MIM keeps MIM_MARGIN of bottom plate and
# clearance on every side, and a poly resistor a contact head at each end and
# RES_PITCH of spacing beside it.
MOS_PACKING = 5.4
MOS_EXTENSION = 0.58
MIM_MARGIN = 1.5
RES_HEAD = 2.0
RES_PITCH = 0.8

KINDS = {"sky130_fd_pr__nfet_01v8": "mos", "sky130_fd_pr__pfet_01v8": "mos",
         "sky130_fd_pr__cap_mim_m3_1": "mim", "sky130_fd_pr__res_high_po": "res"}


class AreaError(Exception):
    pass


def cards(text):
    """Logical lines, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(text):
    """(name, kind, w, l) for each instance of the first subcircuit; wire estimates take no area."""
    found, inside = [], False
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if inside:
                raise AreaError("nested .subckt")
            inside = True
        elif words[0].lower() == ".ends":
            if not inside:
                raise AreaError(".ends without .subckt")
            if not found:
                raise AreaError("the subcircuit holds no device")
            return found
        elif inside and words[0][0] in "xX":
            model = next((word for word in words if word in KINDS), None)
            if model is None:
                raise AreaError(f"{words[0]} is no kit device that this estimate knows")
            sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
            if set(sizes) != {"w", "l"}:
                raise AreaError(f"{words[0]} lacks w or l")
            found.append((words[0], KINDS[model], float(sizes["w"]), float(sizes["l"])))
        elif inside and words[0][0] not in ".cC":
            raise AreaError(f"{words[0]} is no instance of a kit device")
    raise AreaError("no complete .subckt")


def footprint(kind, width, length):
    if kind == "mos":
        return MOS_PACKING * width * (length + MOS_EXTENSION)
    if kind == "mim":
        return (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)
    return (width + RES_PITCH) * (length + 2 * RES_HEAD)


def estimate(text):
    """{kind: um2} and the device count."""
    totals = {"mos": 0.0, "mim": 0.0, "res": 0.0}
    found = devices(text)
    for _, kind, width, length in found:
        totals[kind] += footprint(kind, width, length)
    return totals, len(found)


def main(argv):
    paths = [Path(arg) for arg in argv[1:]] or [ROOT / "cells" / f"{leaf}.spice" for leaf in LEAVES]
    status = 0
    for path in paths:
        try:
            totals, count = estimate(path.read_text())
        except (OSError, AreaError) as error:
            print(f"{path.stem:<9} error: {error}")
            status = 1
            continue
        print(f"{path.stem:<9} {count:4d} devices  mos {totals['mos']:7.0f}  mim {totals['mim']:7.0f}  "
              f"res {totals['res']:6.0f}  estimate {sum(totals.values()):7.0f} um2")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
