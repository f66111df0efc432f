#!/usr/bin/env python3
# ==============================================================================
# core.py : drawn core, OTA, comparator and trim DAC
# ==============================================================================
"""python3 layout/core.py [GDS]   (default build/gds/core.gds)"""
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds" / "core.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5)}

# ------------------------------------------------------------------------------
# Dimensions in nm
# ------------------------------------------------------------------------------
CUT         = 170   # licon and mcon
CUT_PITCH   = 340
SD          = 290   # diffusion beyond the gate, as the schematic's ad and pd assume
ENDCAP      = 130
GATE_GAP    = 55    # diffusion contact to gate
DIFF_ENC    = 60
LI_ENC      = 80
ISLAND_GAP  = 270
PAD_START   = 250   # gate pad poly, from the last island's edge
PAD_CUT     = 330   # gate pad licon, from the last island's edge
PAD_END     = 580
POLY_GAP    = 210
STUB_EVERY  = 12    # diffusion contacts between stubs on a wide island
STUB        = 260   # met1 stub width
VIA         = 150
VIA_ENC     = 85
VIA2_SIZE   = 200
VIA3_SIZE   = 200
TRACK       = 300
TRACK_PITCH = 460
TRACK_END   = 200   # track beyond its outermost via
TRACK_SPAN  = 600   # least distance between the outermost vias of two tracks on one line
HALF_GAP    = 600   # between the two halves of a channel
EDGE        = 350   # row edge to the first track centre
LINK        = 330
LINK_PITCH  = 700
TAP_HEIGHT  = 410
TAP_GAP     = 300
TAP_PITCH   = 510
MIN_CHANNEL = 1400
WELL_ENC    = 400
IMPLANT_ENC = 125
ROW_START   = 700   # first group's poly, after the tap's stub


def um(value):
    """Microns to nm, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        target = LABEL[layer]
        if target not in self.layers:
            self.layers[target] = self.layout.layer(*target)
        self.cell.shapes(self.layers[target]).insert(db.Text(text, x, y))

    def write(self, path):
        for layer, index in self.layers.items():
            if layer in LABEL.values():
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4"]


def contact_stack(canvas, x, y, bottom, top):
    """Cuts from one conductor up to another at (x, y), each with the least pads its rules need."""
    for lower in CONDUCTORS[CONDUCTORS.index(bottom):CONDUCTORS.index(top)]:
        if lower == "poly":
            canvas.square(LICON, x, y, CUT)
            canvas.square(NPC, x, y, CUT + 200)
            canvas.square(LI, x, y, CUT + 2 * LI_ENC)
        elif lower == "li":
            canvas.square(MCON, x, y, CUT)
            canvas.box(MET1, x - STUB // 2, y - 145, x + STUB // 2, y + 145)
        elif lower == "met1":
            canvas.square(VIA1, x, y, VIA)
            canvas.box(MET1, x - STUB // 2, y - 160, x + STUB // 2, y + 160)
            canvas.box(MET2, x - 160, y - TRACK // 2, x + 160, y + TRACK // 2)
        elif lower == "met2":
            canvas.square(VIA2, x, y, VIA2_SIZE)
            canvas.box(MET2, x - 185, y - TRACK // 2, x + 185, y + TRACK // 2)
            canvas.square(MET3, x, y, LINK)
        elif lower == "met3":
            canvas.square(VIA3, x, y, VIA3_SIZE)
            canvas.box(MET3, x - LINK // 2, y - 190, x + LINK // 2, y + 190)
            canvas.square(MET4, x, y, LINK)


def wire(canvas, layer, points, width):
    """A Manhattan wire through the points, flush with its two ends."""
    half = width // 2
    last = len(points) - 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        grow0 = half if index > 0 else 0
        grow1 = half if index < last else 0
        if x0 == x1:
            low, high = (y0 - grow0, y1 + grow1) if y1 >= y0 else (y1 - grow1, y0 + grow0)
            canvas.box(layer, x0 - half, low, x0 + half, high)
        else:
            low, high = (x0 - grow0, x1 + grow1) if x1 >= x0 else (x1 - grow1, x0 + grow0)
            canvas.box(layer, low, y0 - half, high, y0 + half)


def cut_row(start, stop, pitch=CUT_PITCH, enclosure=DIFF_ENC):
    """Centres of cuts along [start, stop] with the given enclosure, centred."""
    room = stop - start - 2 * enclosure - CUT
    count = max(1, room // pitch + 1)
    span = (count - 1) * pitch + CUT
    first = snap(start + (stop - start - span) / 2) + CUT // 2
    return [first + k * pitch for k in range(count)]


@dataclass
class Island:
    width: int
    drain: str
    source: str
    x: int = 0


@dataclass
class Group:
    """Islands under one poly gate, contacted by a pad at one end."""
    length: int
    gate: str
    islands: list
    gate_up: bool = True
    pad_left: bool = False

    def span(self):
        """(first diffusion from the group's left poly edge, width from that edge to the right poly edge)."""
        body = sum(island.width for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)
        return (PAD_END, PAD_END + body + ENDCAP) if self.pad_left else (ENDCAP, ENDCAP + body + PAD_END)


@dataclass
class Pin:
    x: int
    y: int      # where the stub leaves the device
    net: str


@dataclass
class Row:
    kind: str               # "n" or "p"
    groups: list
    taps: tuple = ("below",)
    name: str = ""
    up: list = field(default_factory=list)
    down: list = field(default_factory=list)
    left: int = 0
    y: int = 0
    bottom: int = 0
    top: int = 0
    right: int = 0


def mos(canvas, row, group, left, y):
    """nfets or pfets, as the row is, from the group's left poly edge with the gate centre at y.

    Each island's drain leaves upwards and its source downwards on met1 stubs,
    and the gate pad's stub goes the way the group asks. Implants and wells
    are the row's. Returns the group's right poly edge.
    """
    half = group.length // 2
    reach = half + SD
    x = left + group.span()[0]
    for island in group.islands:
        island.x = x
        canvas.box(DIFF, x, y - reach, x + island.width, y + reach)
        cuts = cut_row(x, x + island.width)
        for sign, net, pins in ((1, island.drain, row.up), (-1, island.source, row.down)):
            inner = half + GATE_GAP
            for cx in cuts:
                canvas.box(LICON, cx - CUT // 2, y + sign * inner, cx + CUT // 2, y + sign * (inner + CUT))
            canvas.box(LI, cuts[0] - CUT // 2 - LI_ENC, y + sign * inner,
                       cuts[-1] + CUT // 2 + LI_ENC, y + sign * (inner + CUT + 50))
            # a stub every 4 um or so along a wide island
            for cx in cuts[::STUB_EVERY]:
                contact_stack(canvas, cx, y + sign * (inner + CUT // 2), "li", "met1")
                pins.append(Pin(cx, y + sign * (inner - DIFF_ENC), net))
        x += island.width + ISLAND_GAP
    last = x - ISLAND_GAP

    # gate and its pad
    first = group.islands[0].x
    right = left + group.span()[1]
    canvas.box(POLY, left, y - half, right, y + half)
    pad = max(half, 165)
    if group.pad_left:
        canvas.box(POLY, left, y - pad, first - PAD_START, y + pad)
        centre = first - PAD_CUT - CUT // 2
    else:
        canvas.box(POLY, last + PAD_START, y - pad, right, y + pad)
        centre = last + PAD_CUT + CUT // 2
    contact_stack(canvas, centre, y, "poly", "met1")
    sign = 1 if group.gate_up else -1
    (row.up if group.gate_up else row.down).append(Pin(centre, y - sign * (CUT // 2 + DIFF_ENC), group.gate))
    return right


def tap_strip(canvas, row, x0, x1, y0, upward):
    """A contacted substrate or well tap from x0 to x1, bottom edge at y0."""
    canvas.box(TAP, x0, y0, x1, y0 + TAP_HEIGHT)
    cuts = list(range(x0 + 120 + CUT // 2, x1 - 120 - CUT // 2 + 1, TAP_PITCH))
    low, high = y0 + 120, y0 + 120 + CUT
    for cx in cuts:
        canvas.box(LICON, cx - CUT // 2, low, cx + CUT // 2, high)
    canvas.box(LI, cuts[0] - CUT // 2 - LI_ENC, low, cuts[-1] + CUT // 2 + LI_ENC, high)
    contact_stack(canvas, cuts[0], low + CUT // 2, "li", "met1")
    implant = PSDM if row.kind == "n" else NSDM
    canvas.box(implant, x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, x1 + IMPLANT_ENC, y0 + TAP_HEIGHT + IMPLANT_ENC)
    net = "vss" if row.kind == "n" else "vdd"
    if upward:
        row.up.append(Pin(cuts[0], low - DIFF_ENC, net))
    else:
        row.down.append(Pin(cuts[0], high + DIFF_ENC, net))


def mim(canvas, x0, y0, side, edge):
    """A square MIM capacitor, capm from (x0, y0), bottom plate 0.14 um wider all round.

    The top plate is contacted by one column of via3 along the given edge
    ("left" or "top"). Magic counts met4 over the bottom plate as wiring even
    where capm lies between them, so met4 covers no more of the plate than
    that column needs.
    """
    canvas.box(CAPM, x0, y0, x0 + side, y0 + side)
    canvas.box(MET3, x0 - 140, y0 - 140, x0 + side + 140, y0 + side + 140)
    if edge == "left":
        canvas.box(MET4, x0 + 200, y0 + 200, x0 + 700, y0 + side - 200)
        cuts = [(x0 + 450, y) for y in range(y0 + 450, y0 + side - 349, 800)]
    else:
        canvas.box(MET4, x0 + 200, y0 + side - 700, x0 + side - 200, y0 + side - 200)
        cuts = [(x, y0 + side - 450) for x in range(x0 + 450, x0 + side - 349, 800)]
    for cx, cy in cuts:
        contact_stack(canvas, cx, cy, "met3", "met4")


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
def reach(row):
    return max(group.length // 2 + SD for group in row.groups)


def gaps(row):
    """Poly spacing between neighbouring groups, wider where two pads face each other for npc spacing."""
    return [POLY_GAP + 100 * (not left.pad_left and right.pad_left) for left, right in zip(row.groups, row.groups[1:])]


def measure(row):
    """Vertical extent about the gate centre line, and the right end."""
    row.right = row.left + ROW_START + sum(group.span()[1] for group in row.groups) + sum(gaps(row)) + 300
    strip = TAP_GAP + TAP_HEIGHT
    row.bottom = -reach(row) - strip * ("below" in row.taps)
    row.top = reach(row) + strip * ("above" in row.taps)


def draw_row(canvas, row):
    row.up, row.down = [], []
    x = row.left + ROW_START
    for group, gap in zip(row.groups, gaps(row) + [0]):
        x = mos(canvas, row, group, x, row.y) + gap
    extent = reach(row)
    implant = NSDM if row.kind == "n" else PSDM
    canvas.box(implant, row.left + ROW_START, row.y - extent - IMPLANT_ENC, x, row.y + extent + IMPLANT_ENC)
    if "below" in row.taps:
        tap_strip(canvas, row, row.left + 100, row.right, row.y - extent - TAP_GAP - TAP_HEIGHT, upward=False)
    if "above" in row.taps:
        tap_strip(canvas, row, row.left + 100, row.right, row.y + extent + TAP_GAP, upward=True)


def draw_wells(canvas, rows):
    """One n-well over each run of adjacent p rows."""
    runs, current = [], []
    for row in rows + [None]:
        if row is not None and row.kind == "p":
            current.append(row)
        elif current:
            runs.append(current)
            current = []
    for run in runs:
        canvas.box(NWELL, min(row.left for row in run) + 100 - WELL_ENC, run[0].y + run[0].bottom - WELL_ENC,
                   max(row.right for row in run) + WELL_ENC, run[-1].y + run[-1].top + WELL_ENC)


# ------------------------------------------------------------------------------
# Channel halves
# ------------------------------------------------------------------------------
# The main column's channel c lies below its row c. Its lower half, ("m", 2c),
# takes the pins of row c-1 that go up, and its upper half, ("m", 2c+1), those
# of row c that go down. The side column beside the DAC array numbers its own
# halves ("s", k) in the same way. It hangs from the main channel over the
# array, into which its top row sends its pins up, and stands clear of the
# capacitors under it. Its links reach the rest through that channel or, past
# the capacitors, through the main channel under the array.
class Plan:
    def __init__(self, rows, side, band):
        self.rows, self.side, self.band = rows, side, band
        self.under = ("m", 2 * band[0] + 1)
        self.over = ("m", 2 * band[1] + 2)

    def keys(self):
        """(row, half of its up pins, half of its down pins) for every row."""
        for index, row in enumerate(self.rows):
            yield row, ("m", 2 * index + 2), ("m", 2 * index + 1)
        last = len(self.side) - 1
        for index, row in enumerate(self.side):
            yield row, self.over if index == last else ("s", 2 * index + 2), ("s", 2 * index + 1)

    def order(self, half):
        """Position of a half in the side column, the two main channels at its ends."""
        return 0 if half == self.under else 2 * len(self.side) if half == self.over else half[1]


def halves(plan):
    """{half: {net: [x of each pin]}}"""
    found = defaultdict(lambda: defaultdict(list))
    for row, up, down in plan.keys():
        for pin in row.up:
            found[up][pin.net].append(pin.x)
        for pin in row.down:
            found[down][pin.net].append(pin.x)
    return found


# Track lines of a half, from the row outwards: o1 first, the OTA output and
# the floating settle node last but for the supplies, which lie along the gap
# between the two halves and screen one from the other.
def rank(net):
    if net in ("vss", "vdd"):
        return 3
    return 0 if net == "ota_o1" else 2 if net in ("bb_out", "ota_cx") else 1


def pack(nets):
    """Lines of nets for one half, by rank, each rank packed from the left."""
    lines = []
    for level in range(4):
        mine = []
        for net in sorted((net for net in nets if rank(net) == level), key=lambda net: (min(nets[net]), net)):
            line = next((line for line in mine if max(nets[line[-1]]) + TRACK_SPAN < min(nets[net])), None)
            if line is None:
                mine.append([net])
            else:
                line.append(net)
        lines += mine
    return lines


def channel(lower, upper):
    counts = [len(part) for part in (lower, upper) if part]
    return max(2 * EDGE + TRACK_PITCH * sum(count - 1 for count in counts) + HALF_GAP * (len(counts) - 1), MIN_CHANNEL)


def lay_channel(where, column, index, lines, y, height):
    for number, line in enumerate(lines.get((column, 2 * index), [])):
        where.update({((column, 2 * index), net): y + EDGE + number * TRACK_PITCH for net in line})
    for number, line in enumerate(lines.get((column, 2 * index + 1), [])):
        where.update({((column, 2 * index + 1), net): y + height - EDGE - number * TRACK_PITCH for net in line})


def stack(plan, lines, below):
    """Place both columns: ({(half, net): track centre}, height). below is the room under the side column."""
    stretch = 0
    while True:
        where, y = {}, 0
        for index in range(len(plan.rows) + 1):
            height = channel(lines.get(("m", 2 * index), []), lines.get(("m", 2 * index + 1), []))
            height += stretch if index == plan.band[1] else 0
            lay_channel(where, "m", index, lines, y, height)
            y += height
            if index < len(plan.rows):
                row = plan.rows[index]
                row.y = y - row.bottom
                y = row.y + row.top
        top = y
        first, last = plan.rows[plan.band[0]], plan.rows[plan.band[1]]
        plan.floor = first.y + first.bottom

        # the side column from its top row down
        y = last.y + last.top
        for index in reversed(range(len(plan.side))):
            row = plan.side[index]
            row.y = y - row.top
            y = row.y + row.bottom
            height = channel(lines.get(("s", 2 * index), []), lines.get(("s", 2 * index + 1), []))
            lay_channel(where, "s", index, lines, y - height, height)
            y -= height
        short = plan.floor + below - y
        if short <= 0:
            return where, top
        stretch += short


def draw_stubs(canvas, plan, where):
    """Met1 from each pin to its net's track, with the via onto met2."""
    for row, up, down in plan.keys():
        for pins, half, sign in ((row.up, up, 1), (row.down, down, -1)):
            for pin in pins:
                track = where[half, pin.net]
                wire(canvas, MET1, [(pin.x, pin.y), (pin.x, track + sign * (VIA // 2 + VIA_ENC))], STUB)
                contact_stack(canvas, pin.x, track, "met1", "met2")


def draw_tracks(canvas, found, where):
    for half, nets in found.items():
        for net, xs in nets.items():
            y = where[half, net]
            wire(canvas, MET2, [(min(xs) - TRACK_END, y), (max(xs) + TRACK_END, y)], TRACK)


# ------------------------------------------------------------------------------
# Links between channels
# ------------------------------------------------------------------------------
@dataclass
class Link:
    net: str
    x: int
    halves: list
    riser: bool = False


def free_slot(slots, middle, clash):
    return min((slot for slot in slots if not clash(slot)), key=lambda slot: abs(slot - middle))


def middle_of(found, net, held):
    spans = [(min(found[half][net]), max(found[half][net])) for half in held if found[half][net]]
    start, stop = max(span[0] for span in spans), min(span[1] for span in spans)
    return (start + stop) // 2 if start <= stop else (min(s[0] for s in spans) + max(s[1] for s in spans)) // 2


def place_links(plan, found, risers, keepout, split, right):
    """A met3 column for every net with tracks in more than one half of a column.

    A column goes on the 0.7 um grid as near the middle of its net's tracks as
    the columns already placed and the keep-out allow, and its net's tracks
    are drawn out to it. A riser from a capacitor drops to the nearest track
    of its net below the DAC array and keeps its given place. The side
    column's links come next, and stand in the way of the main column's for
    the whole height of the array, where the main column's keep to the DAC
    array's own width.
    """
    band = (2 * plan.band[0] + 1, 2 * plan.band[1] + 2)
    links, main_taken, side_taken = [], [], []
    for net, x in risers.items():
        half = max((half for half in found if half[0] == "m" and net in found[half] and half[1] < band[0]),
                   key=lambda half: half[1])
        links.append(Link(net, x, [half], riser=True))
        main_taken.append((x, half[1], band[0] + 1))
        side_taken.append((x, 0, 0))

    held = defaultdict(list)
    for half, nets in found.items():
        for net in nets:
            held[net].append(half)

    def overlapping(taken, x, low, high):
        return any(abs(x - other) < LINK_PITCH and low <= top + 1 and bottom <= high + 1 for other, bottom, top in taken)

    def kept_out(x, low, high):
        return any(x0 - LINK < x < x1 + LINK and low <= top and bottom <= high for x0, x1, bottom, top in keepout)

    # side column, joined to the main column over the array where the net is
    # found in or above the array, else under it
    for net in sorted(held):
        side = [half for half in held[net] if half[0] == "s" or half == plan.over]
        mains = [half for half in held[net] if half[0] == "m" and half != plan.over]
        if not any(half[0] == "s" for half in side):
            continue
        if mains:
            gate = plan.over if plan.over in side or any(half[1] >= band[0] + 1 for half in mains) else plan.under
            side = sorted(set(side) | {gate})
            found[gate].setdefault(net, [])
            held[net] = sorted(set(held[net]) | {gate})
        if len(side) < 2:
            continue
        orders = [plan.order(half) for half in side]
        low, high = min(orders), max(orders)
        x = free_slot(range(split + 500, right - 300, LINK_PITCH), middle_of(found, net, side),
                      lambda x: overlapping(side_taken, x, low, high) or kept_out(x, low, high))
        links.append(Link(net, x, side))
        side_taken.append((x, low, high))
        main_taken.append((x, band[0] if low == 0 else band[0] + 1, band[1]))
        for half in side:
            found[half][net].append(x)

    # main column, longest first
    spans = {net: sorted(half[1] for half in halves if half[0] == "m") for net, halves in held.items()}
    for net in sorted((net for net in spans if len(spans[net]) > 1), key=lambda net: (spans[net][0] - spans[net][-1], net)):
        mains = [half for half in held[net] if half[0] == "m"]
        low, high = spans[net][0], spans[net][-1]
        within = high > band[0]
        x = free_slot(range(500, (split if within else right) - 300, LINK_PITCH), middle_of(found, net, mains),
                      lambda x: overlapping(main_taken, x, low, high))
        links.append(Link(net, x, mains))
        main_taken.append((x, low, high))
        for half in mains:
            found[half][net].append(x)
    for link in links:
        if link.riser:
            found[link.halves[0]][link.net].append(link.x)
    return links


def draw_links(canvas, links, where, tops):
    for link in links:
        ys = [where[half, link.net] for half in link.halves]
        high = tops[link.net] if link.riser else max(ys) + 165
        wire(canvas, MET3, [(link.x, min(ys) - LINK // 2), (link.x, high)], LINK)
        for y in ys:
            contact_stack(canvas, link.x, y, "met2", "met3")


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
def dummy(kind, length, width, pad_left=False):
    """A dummy island with gate, drain and source on the rail."""
    rail = "vss" if kind == "n" else "vdd"
    return Group(length, rail, [Island(width, rail, rail)], pad_left=pad_left)


def single(length, width, drain, gate, source, gate_up=True):
    return Group(length, gate, [Island(width, drain, source)], gate_up)


def centroid(kind, length, width, order, devices, gate_up=True):
    """Islands in the order given, e.g. "ABBA", between two dummies.

    devices maps a letter to (drain, gate, source). Neighbours that share a
    gate share its poly.
    """
    groups = [dummy(kind, length, width, pad_left=True)]
    for letter in order:
        drain, gate, source = devices[letter]
        if groups[-1].gate == gate and len(groups) > 1:
            groups[-1].islands.append(Island(width, drain, source))
        else:
            groups.append(Group(length, gate, [Island(width, drain, source)], gate_up))
    return groups + [dummy(kind, length, width)]


def mirror(length, width, gate, slots):
    """Units under one gate; slots are (drain, source) pairs, ends included."""
    return Group(length, gate, [Island(width, drain, source) for drain, source in slots])


# OTA tail and sink units: 42 and 41 units, tails spread evenly, the diode
# in the middle
OTA_TAILS = ([4, 12, 21, 29, 37], [4, 12, 21, 28, 36])


def ota_mirror(row):
    units = []
    for slot in range(42 - row):
        if slot in OTA_TAILS[row]:
            units.append(("ota_tail", "vss"))
        elif row == 1 and slot == 20:
            units.append(("ib_ota", "vss"))
        else:
            units.append(("bb_out", "vss"))
    groups = [dummy("n", um(2), um(1), pad_left=True),
              Group(um(2), "ib_ota", [Island(um(1), *unit) for unit in units], gate_up=False),
              dummy("n", um(2), um(1))]
    return Row("n", groups, name=f"ota mirror {row}")


# DAC array, three rows of 15 about the rounding and bit-0 units, point-symmetric
# about the centre slot, with a ring of dummies
DAC_ROW0 = "R U1 U2 U3 C2 U1 U2 X1 U3 U1 D U2 U3 R R".split()
DAC_ROW1 = "D R U1 U2 U3 C2 C1 A C1 C2 U3 U2 U1 R D".split()
DAC_ROW2 = [("X2" if slot == "X1" else slot) for slot in reversed(DAC_ROW0)]
DAC_UNIT = {"R": ("ib_dac", "vss"), "A": ("dac_c0", "vss"), "C1": ("dac_c1", "vss"), "C2": ("dac_c2", "vss"),
            "U1": ("dac_cu1", "vss"), "U2": ("dac_cu2", "vss"), "U3": ("dac_cu3", "vss"),
            "X1": ("dac_crm", "vss"), "X2": ("dac_cr", "dac_crm"), "D": ("ib_dac", "ib_dac")}


def dac_row(slots):
    units = [DAC_UNIT[slot] for slot in ["D"] + slots + ["D"]]
    return Row("n", [mirror(um(20), um(1.2), "ib_dac", units)], ("below", "above"), "dac")


def dac_ring_row():
    return Row("n", [mirror(um(20), um(1.2), "vss", [("vss", "vss")] * 17)], ("below", "above"), "dac ring")


def logic():
    """DAC switches, DAC decode and the comparator's gates, one row each by kind."""
    switch = [("pre_p", "trim0", "dac_c0"), ("pre_n", "dac_trim0b", "dac_c0"),
              ("pre_p", "trim1", "dac_c1"), ("pre_n", "dac_trim1b", "dac_c1"),
              ("pre_p", "trim2", "dac_c2"), ("pre_n", "dac_trim2b", "dac_c2"),
              ("pre_p", "dac_u1", "dac_cu1"), ("pre_n", "dac_u1b", "dac_cu1"),
              ("pre_p", "trim4", "dac_cu2"), ("pre_n", "dac_trim4b", "dac_cu2"),
              ("pre_p", "dac_u3", "dac_cu3"), ("pre_n", "dac_u3b", "dac_cu3"),
              ("pre_p", "dac_cal_b", "dac_cr"), ("pre_n", "cal", "dac_cr")]
    decode_n = [("dac_trim0b", "trim0", "vss"), ("dac_trim1b", "trim1", "vss"), ("dac_trim2b", "trim2", "vss"),
                ("dac_trim4b", "trim4", "vss"), ("dac_cal_b", "cal", "vss"),
                ("dac_u1b", "trim4", "vss"), ("dac_u1b", "trim3", "vss"), ("dac_u1", "dac_u1b", "vss"),
                ("dac_u3b", "trim4", "dac_a3m"), ("dac_a3m", "trim3", "vss"), ("dac_u3", "dac_u3b", "vss")]
    decode_p = [("dac_trim0b", "trim0", "vdd"), ("dac_trim1b", "trim1", "vdd"), ("dac_trim2b", "trim2", "vdd"),
                ("dac_trim4b", "trim4", "vdd"), ("dac_cal_b", "cal", "vdd"),
                ("dac_o1m", "trim4", "vdd"), ("dac_u1b", "trim3", "dac_o1m"), ("dac_u1", "dac_u1b", "vdd"),
                ("dac_u3b", "trim4", "vdd"), ("dac_u3b", "trim3", "vdd"), ("dac_u3", "dac_u3b", "vdd")]
    gates_p = [(0.5, 0.42, "cmp_o1", "cmp_s2", "vdd"), (0.15, 0.84, "data", "cmp_o1", "vdd"),
               (0.5, 0.84, "cmp_cal_b", "cal", "vdd"), (0.5, 0.84, "cmp_hyst_b", "hyst_en", "vdd"),
               (0.5, 0.84, "cmp_hyst_b", "cmp_cal_b", "vdd"),
               (0.15, 0.84, "cmp_g0m", "cmp_hyst_b", "vdd"), (0.15, 0.84, "cmp_hold0", "data", "cmp_g0m"),
               (0.15, 0.84, "cmp_g1m", "cmp_hyst_b", "vdd"), (0.15, 0.84, "cmp_hold1", "cmp_o1", "cmp_g1m")]
    gates_n = [(0.5, "cmp_o1", "cmp_s2", "cmp_o1s"), (0.15, "data", "cmp_o1", "vss"),
               (0.5, "pre_p", "cmp_hold0", "cmp_hc"), (0.5, "pre_n", "cmp_hold1", "cmp_hc"),
               (0.5, "cmp_cal_b", "cal", "vss"), (0.5, "cmp_hyst_b", "hyst_en", "cmp_hn"),
               (0.5, "cmp_hn", "cmp_cal_b", "vss"),
               (0.15, "cmp_hold0", "cmp_hyst_b", "vss"), (0.15, "cmp_hold0", "data", "vss"),
               (0.15, "cmp_hold1", "cmp_hyst_b", "vss"), (0.15, "cmp_hold1", "cmp_o1", "vss")]
    return [Row("n", [single(um(length), um(0.42), *device) for length, *device in gates_n], name="comparator gates n"),
            Row("p", [single(um(length), um(width), *device) for length, width, *device in gates_p], ("above",),
                "comparator gates p"),
            Row("p", [single(um(0.5), um(0.84), *device) for device in decode_p], ("above",), "dac decode p"),
            Row("n", [single(um(0.5), um(0.42), *device) for device in decode_n], name="dac decode n"),
            Row("n", [single(um(0.5), um(0.42), *device) for device in switch], name="dac switches")]


def comparator():
    """Rows of the side column beside the DAC array, from the bottom up."""
    # bias units over two rows, tails about the diode, and the second-stage mirror
    tail, starve, end = ("cmp_tail", "vss"), ("cmp_o1s", "vss"), ("ib_cmp", "ib_cmp")
    first = [end, ("cmp_hc", "cmp_hs1"), ("cmp_hs1", "cmp_hs2"), tail, tail, ("ib_cmp", "vss"), tail, starve,
             ("cmp_hs2", "cmp_hs3"), end]
    second = [end, ("cmp_hs3", "cmp_hs4"), tail, tail, starve, tail, tail, ("cmp_hs4", "vss"), end]
    mirror_n8 = mirror(um(4), um(0.5), "cmp_n8", [("cmp_n8", "vss"), ("cmp_s2", "vss"), ("cmp_s2", "vss"), ("cmp_n8", "vss")])
    rows = [Row("n", [mirror(um(4), um(2), "ib_cmp", first)], ("above",), "comparator bias"),
            Row("n", [mirror(um(4), um(2), "ib_cmp", second), mirror_n8], ("above",), "comparator bias")]

    # preamp pair, a common centroid over two rows
    pair = {"A": ("pre_n", "bb_out", "cmp_tail"), "B": ("pre_p", "vthr", "cmp_tail")}
    rows += [Row("n", centroid("n", um(1), um(3), order, pair), name="preamp") for order in ("ABBA", "BAAB")]

    # loads and second stage
    loads = centroid("p", um(1), um(2), "ABBA", {"A": ("pre_n", "pre_n", "vdd"), "B": ("pre_p", "pre_p", "vdd")})
    second = centroid("p", um(2), um(3), "ABBA", {"A": ("cmp_n8", "pre_p", "vdd"), "B": ("cmp_s2", "pre_n", "vdd")})
    rows += [Row("p", loads, ("above",), "comparator loads"), Row("p", second, ("above",), "comparator second")]

    # gates and DAC decode, with the switches on top beside the DAC array's last channel
    return rows + logic()


def floor_plan():
    """Main rows from the bottom up, the side rows, and the first and last row of the DAC array."""
    rows = [ota_mirror(0), ota_mirror(1)]

    # OTA input pair and the settle inverter's nfet
    pair = centroid("n", um(3), um(1.5), "ABBA", {"A": ("ota_o1", "vref", "ota_tail"),
                                                  "B": ("ota_d2", "inm", "ota_tail")}, gate_up=False)
    rows.append(Row("n", pair + [single(um(0.15), um(0.42), "ota_settle_b", "settle_cc", "vss")], name="ota pair"))

    # OTA loads, settle switch and inverter, then the second stage
    # The load mirror is drawn as two whole 4 um devices under one gate. Split
    # into halves for a centroid, the L=0.18 pfets of the models lose 3.3 dB
    # of open-loop gain at ff_hot against the schematic (measured at 5 um).
    loads = centroid("p", um(0.18), um(4), "AB", {"A": ("ota_d2", "ota_d2", "vdd"),
                                                 "B": ("ota_o1", "ota_d2", "vdd")})
    settle = [single(um(0.15), um(2), "ota_cx", "ota_settle_b", "ota_o1"),
              single(um(0.15), um(0.84), "ota_settle_b", "settle_cc", "vdd")]
    rows.append(Row("p", loads + settle, ("below",), "ota loads"))
    drive = Group(um(0.18), "ota_o1", [Island(um(16), "bb_out", "vdd") for _ in range(3)], gate_up=False)
    rows.append(Row("p", [drive], ("above",), "ota drive"))

    # DAC unit array with its ring
    band = (len(rows), len(rows) + 4)
    rows += [dac_ring_row(), dac_row(DAC_ROW0), dac_row(DAC_ROW1), dac_row(DAC_ROW2), dac_ring_row()]
    return rows, comparator(), band


PORTS = "vdd vss vref inm bb_out vthr trim4 trim3 trim2 trim1 trim0 cal hyst_en settle_cc data ib_ota ib_cmp ib_dac".split()


# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------
SMALL, LARGE = um(8.3), um(15.8)
RISERS = ("ota_o1", "bb_out", "ota_cx")
CAPACITOR_ROOM = 1500 + SMALL + 2600 + LARGE + 2200


def capacitor_columns(right):
    """x of Cc, of Cc2 and of the three risers, right-aligned beside the DAC array."""
    cc2 = right - 500 - LARGE
    return {"cc": right - 500 - SMALL, "cc2": cc2,
            "ota_o1": right - 500 - SMALL - 140 + LINK // 2,
            "bb_out": cc2 - 140 + LINK // 2,
            "ota_cx": cc2 - 1700}


def capacitors(canvas, columns, floor):
    """Cc below Cc2; returns where each riser ends.

    Cc's top plate (bb_out) lands by via3 on a margin of Cc2's bottom plate,
    which is bb_out too. Cc2's top plate (ota_cx) leaves on met4 to the left
    and drops to met3 clear of both capacitors.
    """
    cc = (columns["cc"], floor)
    cc2 = (columns["cc2"], floor + SMALL + 2600)
    mim(canvas, *cc, SMALL, "top")
    mim(canvas, *cc2, LARGE, "left")

    # bb_out landing below Cc2
    middle = cc[0] + SMALL // 2
    canvas.box(MET3, cc2[0] - 140, cc2[1] - 1000, cc2[0] + LARGE + 140, cc2[1])
    wire(canvas, MET4, [(middle, cc[1] + SMALL - 700), (middle, cc2[1] - 300)], 2000)
    for x in (middle - 600, middle, middle + 600):
        contact_stack(canvas, x, cc2[1] - 500, "met3", "met4")

    # ota_cx to the left
    riser = columns["ota_cx"]
    wire(canvas, MET4, [(riser - 200, cc2[1] + 1300), (cc2[0] + 700, cc2[1] + 1300)], 600)
    contact_stack(canvas, riser, cc2[1] + 1300, "met3", "met4")
    wire(canvas, MET3, [(riser, cc2[1] + 1000), (riser, cc2[1] + 1600)], LINK)
    return {"ota_o1": cc[1], "bb_out": cc2[1] - 800, "ota_cx": cc2[1] + 1600}


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build(path=OUTPUT):
    rows, side, band = floor_plan()
    for row in rows:
        measure(row)
    split = max(row.right for row in rows[band[0]:band[1] + 1]) + 1000
    for row in side:
        row.left = split
        measure(row)
    right = max(row.right for row in rows + side)
    plan = Plan(rows, side, band)

    # pins first, from a trial drawing; their x does not depend on the stack
    trial = Canvas("trial")
    for row in rows + side:
        draw_row(trial, row)
    found = halves(plan)
    columns = capacitor_columns(right)
    keepout = [(columns["cc2"] - 1640, right + 1640, 0, 0)]
    links = place_links(plan, found, {net: columns[net] for net in RISERS}, keepout, split, right)

    # channels, then everything at its place
    where, height = stack(plan, {half: pack(nets) for half, nets in found.items()}, CAPACITOR_ROOM)
    canvas = Canvas("core")
    for row in rows + side:
        draw_row(canvas, row)
    draw_wells(canvas, rows)
    draw_wells(canvas, side)
    draw_stubs(canvas, plan, where)
    draw_tracks(canvas, found, where)
    tops = capacitors(canvas, columns, plan.floor + 1500)
    draw_links(canvas, links, where, tops)

    # port labels on met2
    for port in PORTS:
        half = min((half for half, nets in found.items() if port in nets), key=lambda half: (half[0], half[1]))
        xs = found[half][port]
        canvas.label(MET2, port, (min(xs) + max(xs)) // 2, where[half, port])
    canvas.write(path)
    return canvas, rows + side, height, right


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    _, rows, height, right = build(target)
    print(f"wrote {target}: {right / 1000:.2f} x {height / 1000:.2f} um, {len(rows)} rows")
