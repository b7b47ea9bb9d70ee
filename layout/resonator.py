# =============================================================================
# resonator.py  drawn layout of the resonator core
# =============================================================================

import math
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Device sizes, as in spice/*.spice
# -----------------------------------------------------------------------------
UNIT_W      = 0.69      # res_high_po unit of every network resistor
UNIT_L      = 199.5
R2_L        = 157.13
R3_L        = 300.0
R2_PIECES   = 2         # R2 and R3 drawn as two series strips, so both ends
R3_PIECES   = 2         # reach the channel above the row

MIM_SIDE    = 9.48      # cap_mim_m3_1 cell of every bank, 3 % under half the area of a 13.62 um cell
MIM_GAP     = 0.84      # capm to capm inside a part

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
NWELL, DIFF, TAP      = (64, 20), (65, 20), (65, 44)
POLY, LICON, POLYRES  = (66, 20), (66, 44), (66, 13)
LI, MCON              = (67, 20), (67, 44)
MET1, VIA1            = (68, 20), (68, 44)
MET2, VIA2            = (69, 20), (69, 44)
MET3, VIA3            = (70, 20), (70, 44)
MET4                  = (71, 20)
NSDM, PSDM, NPC       = (93, 44), (94, 20), (95, 20)
LVTN, RPM, CAPM       = (125, 44), (86, 20), (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

METALS = [LI, MET1, MET2, MET3, MET4]
CUTS   = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}
# cut side, lower enclosure, upper enclosure (on the long side), upper width
CUT_RULES = {
    MCON: (0.17, 0.0, 0.06),
    VIA1: (0.15, 0.085, 0.085),
    VIA2: (0.20, 0.085, 0.085),
    VIA3: (0.20, 0.09, 0.065),
}
WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}


def um(value):
    return int(round(value * 1000))


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, um(x), um(y)))

    def wire(self, layer, points, width=None):
        """Manhattan path, square ends grown by half the width."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, low, high, x, y):
        """Cut stack from metal low up to metal high at one point."""
        start, stop = METALS.index(low), METALS.index(high)
        for metal in METALS[start:stop]:
            cut = CUTS[metal]
            side, lower, upper = CUT_RULES[cut]
            half = side / 2
            self.box(cut, x - half, y - half, x + half, y + half)
            self.box(metal, x - half - lower, y - half - lower, x + half + lower, y + half + lower)
            above = METALS[METALS.index(metal) + 1]
            pad = max(half + upper, 0.25 if above == MET3 else 0)
            self.box(above, x - pad, y - pad, x + pad, y + pad)
        if low == LI:
            self.box(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def contacts(self, x1, y1, x2, y2, pitch=0.34):
        """licon squares spread over a box, with li over them."""
        columns = max(1, int((x2 - x1 - 0.17) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 0.17) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        return x0, y0, columns, rows


# -----------------------------------------------------------------------------
# Transistor
# -----------------------------------------------------------------------------
SD     = 0.29     # source or drain strip between gates
GATE_Y = 0.30     # gate bar centre above the diffusion


class Mos:
    """Fingers side by side on one diffusion, gates joined by a poly bar.

    Columns alternate source and drain. Sources join on a met1 bus below the
    diffusion, drains on one above the gate bar, and the gate is contacted
    at the bar's left end. The diffusion's lower left corner is the origin.
    """

    def __init__(self, kind, width, length, fingers=1):
        self.kind, self.width, self.length, self.fingers = kind, width, length, fingers
        self.size = fingers * length + (fingers + 1) * SD

    def columns(self):
        return [k * (SD + self.length) + SD / 2 for k in range(self.fingers + 1)]

    def pins(self):
        w, columns = self.width, self.columns()
        return {"g": (-0.45, w + GATE_Y), "s": (columns[0], -0.65), "d": (columns[1], w + 0.75)}

    def extent(self):
        return (-0.8, -1.0, self.size + 0.2, self.width + 1.1)

    def draw(self, d):
        w, l, size = self.width, self.length, self.size
        p_type = self.kind.startswith("pfet")
        d.box(DIFF, 0, 0, size, w)
        d.box(PSDM if p_type else NSDM, -0.125, -0.125, size + 0.125, w + 0.125)
        if p_type:
            d.box(NWELL, -0.2, -0.2, size + 0.2, w + 0.2)
        if self.kind.endswith("lvt"):
            d.box(LVTN, -0.18, -0.18, size + 0.18, w + 0.18)

        # gates, bar and contact
        bar = w + GATE_Y
        for k in range(self.fingers):
            x = SD + k * (SD + self.length)
            d.box(POLY, x, -0.13, x + l, bar + 0.17)
        d.box(POLY, -0.62, bar - 0.17, size - SD, bar + 0.17)
        d.box(LICON, -0.535, bar - 0.085, -0.365, bar + 0.085)
        d.box(NPC, -0.635, bar - 0.185, -0.265, bar + 0.185)
        d.box(LI, -0.62, bar - 0.085, -0.28, bar + 0.085)
        d.box(MCON, -0.535, bar - 0.085, -0.365, bar + 0.085)
        d.box(MET1, -0.61, bar - 0.16, -0.29, bar + 0.16)

        # source and drain columns with their buses
        columns = self.columns()
        for k, x in enumerate(columns):
            _, first, _, rows = d.contacts(x - 0.085, 0.06, x + 0.085, w - 0.06)
            low, high = first - 0.165, first + (rows - 1) * 0.34 + 0.165
            if k % 2 == 0:
                d.box(LI, x - 0.085, -0.8, x + 0.085, high)
                d.box(MCON, x - 0.085, -0.735, x + 0.085, -0.565)
            else:
                d.box(LI, x - 0.085, low, x + 0.085, w + 0.9)
                d.box(MCON, x - 0.085, w + 0.665, x + 0.085, w + 0.835)
        sources, drains = columns[0::2], columns[1::2]
        d.box(MET1, sources[0] - 0.2, -0.8, sources[-1] + 0.2, -0.5)
        d.box(MET1, drains[0] - 0.2, w + 0.6, drains[-1] + 0.2, w + 0.9)


# -----------------------------------------------------------------------------
# Resistor unit
# -----------------------------------------------------------------------------
HEAD = 2.08       # poly beyond the body, holding the 2.0 um slot contact


def resistor(d, x, y, length, width=UNIT_W):
    """res_high_po strip upward from (x, y), body from y to y + length.

    Returns the centres of its bottom and top contacts.
    """
    d.box(POLY, x, y - HEAD, x + width, y + length + HEAD)
    d.box(POLYRES, x, y, x + width, y + length)
    cx = x + width / 2
    for y1 in (y - 2.0, y + length):
        d.box(LICON, cx - 0.095, y1, cx + 0.095, y1 + 2.0)
        d.box(LI, cx - 0.085 - 0.0, y1 - 0.0, cx + 0.085, y1 + 2.0)
    return (cx, y - 1.0), (cx, y + length + 1.0)


def resistor_implants(d, x1, y1, x2, y2):
    """RPM, PSDM and NPC over a block of strips whose poly spans the box."""
    d.box(RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    d.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    d.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# -----------------------------------------------------------------------------
# MIM cell
# -----------------------------------------------------------------------------
VIA3_PITCH = 1.0


def mim(d, x, y, side, edge="top"):
    """cap_mim_m3_1 with its corner at (x, y): capm, a via3 row along one edge
    and the met4 bar over that row.

    The top plate is contacted along one edge only, because Magic counts all
    met4 over the met3 bottom plate as extra capacitance across the cell.
    The bottom met3 is drawn by the caller, over all cells of a part.
    """
    d.box(CAPM, x, y, x + side, y + side)
    row = y + side - 0.34 if edge == "top" else y + 0.34
    count = int((side - 0.68 - 0.2) / VIA3_PITCH) + 1
    start = x + (side - (count - 1) * VIA3_PITCH) / 2
    for i in range(count):
        vx = start + i * VIA3_PITCH
        d.box(VIA3, vx - 0.1, row - 0.1, vx + 0.1, row + 0.1)
    d.box(MET4, start - 0.2, row - 0.25, start + (count - 1) * VIA3_PITCH + 0.2, row + 0.25)


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------
def ring(d, x1, y1, x2, y2, n_type, strapped="bottom top left right"):
    """Tap ring of 0.34 um with li over it, and met1 on the strapped sides.
    An ntap ring sits in its own nwell."""
    t = 0.34
    names = ["bottom", "top", "left", "right"]
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for name, (sx1, sy1, sx2, sy2) in zip(names, sides):
        d.box(TAP, sx1, sy1, sx2, sy2)
        d.box(LI, sx1, sy1, sx2, sy2)
        if name in strapped:
            d.box(MET1, sx1, sy1, sx2, sy2)
        d.box(NSDM if n_type else PSDM, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)

    # cuts, kept off the corners where the sides cross
    inner = [(x1 + 0.2, y1, x2 - 0.2, y1 + t), (x1 + 0.2, y2 - t, x2 - 0.2, y2),
             (x1, y1 + t + 0.2, x1 + t, y2 - t - 0.2), (x2 - t, y1 + t + 0.2, x2, y2 - t - 0.2)]
    for name, (sx1, sy1, sx2, sy2) in zip(names, inner):
        d.contacts(sx1, sy1, sx2, sy2)
        if name not in strapped:
            continue
        long_x = sx2 - sx1 > sy2 - sy1
        span = (sx2 - sx1) if long_x else (sy2 - sy1)
        count = max(1, int((span - 0.17) / 0.5) + 1)
        for i in range(count):
            offset = -(count - 1) * 0.25 + i * 0.5
            mx = (sx1 + sx2) / 2 + (offset if long_x else 0)
            my = (sy1 + sy2) / 2 + (0 if long_x else offset)
            d.box(MCON, mx - 0.085, my - 0.085, mx + 0.085, my + 0.085)
    if n_type:
        d.box(NWELL, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


# -----------------------------------------------------------------------------
# Device rows with their channels
# -----------------------------------------------------------------------------
UNIT_GAP     = 1.0     # between the extents of two transistors in a row
RING_MARGIN  = 0.8
TRACK_PITCH  = 0.8
TRACK_WIDTH  = 0.4
SPINE_PITCH  = 1.0


class Unit:
    def __init__(self, mos, d, g, s, mirror=False):
        self.mos, self.nets, self.mirror = mos, {"d": d, "g": g, "s": s}, mirror


def mos_cell(layout, mos, cache={}):
    key = (mos.kind, mos.width, mos.length, mos.fingers)
    if key not in cache:
        name = "%s_w%g_l%g_f%d" % key
        cell = layout.create_cell(name.replace(".", "p"))
        mos.draw(Drawing(layout, cell))
        cache[key] = cell
    return cache[key]


def placed_block(d, x_left, y_bottom, rows, outside):
    """A Block whose spines start at x_left and whose last channel ends at y_bottom."""
    scratch = d.layout.create_cell("scratch")
    trial = Block(Drawing(d.layout, scratch), 0, 0, rows, outside)
    d.layout.delete_cell(scratch.cell_index())
    return Block(d, x_left - trial.left, y_bottom - trial.bottom, rows, outside)


class Block:
    """Rows of transistors stacked downward from y_top, each with its tap ring
    and a channel of met3 tracks below it. Pins drop to their net's track in
    met2, and nets that leave a channel run down met2 spines on the left.
    """

    def __init__(self, d, x_left, y_top, rows, outside):
        self.d, self.terminals, self.top = d, {}, y_top
        tracks, y = {}, y_top
        x_right = x_left
        placed = []
        for n_type, units in rows:
            height = max(unit.mos.width for unit in units)
            ring_top = y
            base = ring_top - 0.34 - 0.5 - (height + 1.1)
            ring_bottom = base - 1.0 - 0.5 - 0.34
            cursor = x_left + 0.34 + RING_MARGIN
            pins = []
            for unit in units:
                x1, _, x2, _ = unit.mos.extent()
                cell = mos_cell(d.layout, unit.mos)
                if unit.mirror:
                    origin = cursor + x2
                    trans = db.Trans(db.Trans.M90, um(origin), um(base))
                else:
                    origin = cursor - x1
                    trans = db.Trans(db.Trans.R0, um(origin), um(base))
                d.cell.insert(db.CellInstArray(cell.cell_index(), trans))
                for key, (px, py) in unit.mos.pins().items():
                    pins.append((unit.nets[key], origin - px if unit.mirror else origin + px, base + py))
                cursor += x2 - x1 + UNIT_GAP
            ring_right = cursor - UNIT_GAP + RING_MARGIN + 0.34
            x_right = max(x_right, ring_right)
            supply = "VDD" if n_type == "p" else "VSS"
            ring(d, x_left, ring_bottom, ring_right, ring_top, n_type == "p")
            pins.append((supply, x_left + 0.17, ring_bottom + 0.17))

            # channel below the ring
            nets = []
            for net, _, _ in sorted(pins, key=lambda pin: pin[1]):
                if net not in nets:
                    nets.append(net)
            track_y = {net: ring_bottom - TRACK_PITCH * (k + 1) for k, net in enumerate(nets)}
            for net, x, py in pins:
                d.via(MET1, MET2, x, py)
                d.wire(MET2, [(x, py), (x, track_y[net])], 0.2)
                d.via(MET2, MET3, x, track_y[net])
                tracks.setdefault(net, []).append((track_y[net], x))
            placed.append(track_y)
            y = ring_bottom - TRACK_PITCH * (len(nets) + 1)
        self.bottom = y

        # spines: every net outside or in more than one channel
        spined = [net for net in sorted(tracks) if net in outside or sum(net in row for row in placed) > 1]
        self.spine_x = {}
        for k, net in enumerate(spined):
            x = x_left - SPINE_PITCH * (k + 1)
            self.spine_x[net] = x
            ys = [track_y[net] for track_y in placed if net in track_y]
            for ty in ys:
                d.via(MET2, MET3, x, ty)
            low = self.bottom if net in outside else min(ys)
            high = max(ys)
            d.wire(MET2, [(x, high), (x, low)], 0.3)
            if net in outside:
                self.terminals[net] = (x, self.bottom)
        self.left = x_left - SPINE_PITCH * (len(spined) + 1)
        self.right = x_right

        # tracks from the spine (or the first pin) to the last pin
        for net, points in tracks.items():
            for ty in {ty for ty, _ in points}:
                xs = [x for y2, x in points if y2 == ty]
                start = self.spine_x.get(net, min(xs))
                d.wire(MET3, [(min(start, min(xs)), ty), (max(xs), ty)], TRACK_WIDTH)


# -----------------------------------------------------------------------------
# Op-amp and CMFB
# -----------------------------------------------------------------------------
# Input pair as 2-finger units of w=5, four per device in ABBA rows; loads and
# cross-coupled pair as single fingers, interdigitated and mirrored.
PAIR      = Mos("nfet_01v8_lvt", 5, 2, 2)
FORWARD   = Mos("nfet_01v8_lvt", 8, 1, 2)
SINK      = Mos("nfet_01v8", 7, 1, 1)
TAIL      = Mos("nfet_01v8", 4, 2, 4)
TAIL_FF   = Mos("nfet_01v8", 5, 2, 2)
DIODE     = Mos("nfet_01v8", 2, 2, 1)
LOAD      = Mos("pfet_01v8_lvt", 5, 4, 1)
CROSS     = Mos("pfet_01v8_lvt", 4.75, 4, 1)
OUTPUT    = Mos("pfet_01v8_lvt", 10, 4, 4)
COMP      = Mos("pfet_01v8_lvt", 20, 12, 2)
CM_TAIL   = Mos("nfet_01v8", 2, 2, 1)
CM_SENSE  = Mos("nfet_01v8_lvt", 1, 2, 1)
CM_SINK   = Mos("nfet_01v8", 2, 1, 1)
CM_DIODE  = Mos("pfet_01v8_lvt", 2, 1, 1)
CM_OUT    = Mos("pfet_01v8_lvt", 4, 1, 1)


def amplifier_rows():
    a = lambda mirror=False: Unit(PAIR, "X1P", "AINP", "TAIL1", mirror)
    b = lambda mirror=False: Unit(PAIR, "X1N", "AINN", "TAIL1", mirror)
    return [
        ("p", [Unit(OUTPUT, "OUTP", "X1N", "VDD"),
               Unit(LOAD, "X1P", "X1P", "VDD"), Unit(CROSS, "X1N", "X1P", "VDD"),
               Unit(LOAD, "X1N", "X1N", "VDD"), Unit(CROSS, "X1P", "X1N", "VDD"),
               Unit(CROSS, "X1P", "X1N", "VDD", True), Unit(LOAD, "X1N", "X1N", "VDD", True),
               Unit(CROSS, "X1N", "X1P", "VDD", True), Unit(LOAD, "X1P", "X1P", "VDD", True),
               Unit(OUTPUT, "OUTN", "X1P", "VDD", True)]),
        ("p", [Unit(COMP, "VDD", "X1P", "VDD"),
               Unit(CM_DIODE, "SO", "SO", "VDD"), Unit(CM_OUT, "CTL", "SO", "VDD"),
               Unit(CM_DIODE, "SR", "SR", "VDD", True),
               Unit(COMP, "VDD", "X1N", "VDD", True)]),
        ("n", [Unit(FORWARD, "OUTP", "AINP", "TAILF"), a(), b(), b(True), a(True),
               Unit(FORWARD, "OUTN", "AINN", "TAILF", True)]),
        ("n", [Unit(SINK, "OUTP", "CTL", "VSS"), b(), a(), a(True), b(True),
               Unit(SINK, "OUTN", "CTL", "VSS", True)]),
        ("n", [Unit(CM_TAIL, "TA", "IB", "VSS"), Unit(CM_SENSE, "SO", "OUTP", "TA"),
               Unit(CM_SENSE, "SR", "VCM", "TA"), Unit(TAIL, "TAIL1", "IB", "VSS"),
               Unit(DIODE, "IB", "IB", "VSS"), Unit(TAIL_FF, "TAILF", "IB", "VSS"),
               Unit(CM_SINK, "CTL", "CTL", "VSS"),
               Unit(CM_SENSE, "SR", "VCM", "TB", True), Unit(CM_SENSE, "SO", "OUTN", "TB", True),
               Unit(CM_TAIL, "TB", "IB", "VSS", True)]),
    ]


# -----------------------------------------------------------------------------
# Resistor row
# -----------------------------------------------------------------------------
# Every resistor is a string of runs. A run is a serpentine of an even number
# of adjacent strips, entered and left at the top where the channel is, and
# runs of one string are linked through the channel.
RES_PITCH  = 1.2
BLOCK      = 6         # strips in one run of the R4/R5 array

STRINGS = {            # (first end, last end), P half; the N half swaps P and N
    "R6": ("INN", "VX"),
    "R7": ("INP", "VY"),
    "R1": ("INP", "SUM"),
    "R2": ("VX", "VCM"),
    "R3": ("VY", "VCM"),
    "R4": ("OUT", "VX"),
    "R5": ("OUTN", "VY"),
}


def other_half(net, half):
    """Net name in half 'P' or 'N' for a P-half name."""
    if net == "VCM":
        return net
    if net in ("INN", "OUTN"):
        return net[:-1] + ("N" if half == "P" else "P")
    if net in ("INP",):
        return net[:-1] + half
    return net + half


def array_pattern():
    """R4 and R5 of both halves in one row of runs, point-symmetric about the axis."""
    a, b, c, e = ("R4", "P", BLOCK), ("R5", "P", BLOCK), ("R4", "N", BLOCK), ("R5", "N", BLOCK)
    left = [a, c, a, b, e, c, a, c]
    pattern = left + left[::-1]
    return pattern


def row_order():
    side = [("R6", 36, UNIT_L), ("R7", 12, UNIT_L), ("R1", 6, UNIT_L),
            ("R2", R2_PIECES, R2_L / R2_PIECES), ("R3", R3_PIECES, R3_L / R3_PIECES)]
    order = [None]
    order += [(name, "P", count, length) for name, count, length in side]
    order += [None]
    order += [(name, half, count, UNIT_L) for name, half, count in array_pattern()]
    order += [None]
    order += [(name, "N", count, length) for name, count, length in side[::-1]]
    order += [None]
    return order


class ResistorRow:
    """One row of strips with its tap ring. Terminals are (net, x, y) points on
    met1 above the strips, for the channel to pick up."""

    def __init__(self, d, x_left, y_bottom):
        self.d, self.terminals = d, []
        self.bottom_ring = y_bottom + 0.17
        top_body = y_bottom + 0.34 + 1.5 + HEAD + UNIT_L
        x = x_left + 0.34 + 1.5
        links = {}
        first_x = x
        for item in row_order():
            if item is None:
                self.dummy(x, top_body)
                x += RES_PITCH
                continue
            name, half, strips, length = item
            start, end = (other_half(net, half) for net in STRINGS[name])
            string = name + half
            index = links.get(string, 0)
            links[string] = index + 1
            runs = sum(1 for other in row_order() if other and other[0] == name and other[1] == half)
            entry = start if index == 0 else "%s_link%d" % (string, index)
            leave = end if index == runs - 1 else "%s_link%d" % (string, index + 1)
            self.run(x, top_body, strips, length, entry, leave)
            x += strips * RES_PITCH
        last_x = x - RES_PITCH + UNIT_W
        resistor_implants(d, first_x, top_body - UNIT_L - HEAD, last_x, top_body + HEAD)
        self.left, self.right = x_left, last_x + 1.5 + 0.34
        self.top = top_body + HEAD + 1.5 + 0.34
        # Only the top side of this ring carries met1, because the bank
        # tracks over the row cross its other sides in met1.
        ring(d, self.left, y_bottom, self.right, self.top, False, "top")
        self.terminals.append(("VSS", self.left + 0.17, self.top - 0.17))

    def dummy(self, x, top_body):
        bottom, top = resistor(self.d, x, top_body - UNIT_L, UNIT_L)
        self.d.box(LI, bottom[0] - 0.085, self.bottom_ring, bottom[0] + 0.085, bottom[1])
        self.d.via(LI, MET1, *top)
        self.terminals.append(("VSS", top[0], top[1]))

    def run(self, x, top_body, strips, length, entry, leave):
        assert strips % 2 == 0, "a run must have an even strip count to end at the top"
        ends = [resistor(self.d, x + k * RES_PITCH, top_body - length, length) for k in range(strips)]
        for k in range(strips - 1):
            side = 0 if k % 2 == 0 else 1
            (xa, ya), (xb, _) = ends[k][side], ends[k + 1][side]
            self.d.box(LI, xa - 0.085, ya - 1.0, xb + 0.085, ya + 1.0)
        for net, (x_end, y_end) in ((entry, ends[0][1]), (leave, ends[-1][1])):
            self.d.via(LI, MET1, x_end, y_end)
            self.terminals.append((net, x_end, y_end))


# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
def channel(d, y_bottom, below, above, globals_first=()):
    """met3 tracks stacked upward from y_bottom.

    below: (net, x, y) on met1 under the channel, reached in met2.
    above: (net, x, y, layer) over it, met2 or met4 ends, reached in that layer.
    Nets with one end only get no track. Returns ({net: track y}, top y).
    """
    ends = {}
    for net, x, _ in below:
        ends.setdefault(net, []).append(x)
    for net, x, _, _ in above:
        ends.setdefault(net, []).append(x)
    wired = [net for net in ends if len(ends[net]) > 1]
    ordered = [net for net in globals_first if net in wired] + sorted(net for net in wired if net not in globals_first)

    # links share tracks where their spans do not overlap
    lanes, track = [], {}
    for net in ordered:
        low, high = min(ends[net]), max(ends[net])
        for k, lane in enumerate(lanes):
            if net not in globals_first and all(shared and (high + 1.5 < a or low - 1.5 > b) for a, b, shared in lane):
                lane.append((low, high, True))
                track[net] = k
                break
        else:
            lanes.append([(low, high, net not in globals_first)])
            track[net] = len(lanes) - 1
    track_y = {net: y_bottom + TRACK_PITCH * (k + 1) for net, k in track.items()}

    for net in wired:
        d.wire(MET3, [(min(ends[net]), track_y[net]), (max(ends[net]), track_y[net])], TRACK_WIDTH)
    for net, x, y in below:
        if net in track_y:
            d.via(MET1, MET2, x, y)
            d.wire(MET2, [(x, y), (x, track_y[net])], 0.2)
            d.via(MET2, MET3, x, track_y[net])
    for net, x, y, layer in above:
        if net in track_y:
            if layer is None:
                continue
            if layer in (MET4, "lift"):
                if layer == "lift":
                    d.via(MET2, MET4, x, y)
                d.wire(MET4, [(x, y), (x, track_y[net])], 1.0 if layer == MET4 else 0.3)
                d.via(MET3, MET4, x, track_y[net])
            else:
                d.wire(MET2, [(x, y), (x, track_y[net])], 0.3)
                d.via(MET2, MET3, x, track_y[net])
    spans = {net: (min(ends[net]), max(ends[net])) for net in wired}
    return track_y, y_bottom + TRACK_PITCH * (len(lanes) + 1), spans


# -----------------------------------------------------------------------------
# Switch slices
# -----------------------------------------------------------------------------
# A slice is one bank switch, a PMOS whose gate line comes decoded from the
# core, drawn like a standard cell between a VSS rail at the bottom and a
# VDD rail at the top. The switch's plate and B buses run on met1 above the
# diffusion, so the slice uses li and met1 only and every pin is a met1
# point that a met2 drop from the channel above can reach.
SLICE_H       = 10.85
TAP_Y         = (0.0, 0.41)       # substrate tap under the VSS rail, shared with a row that abuts
TAP_CUT_Y     = 0.24
RAIL_W        = 0.48
N_TOP         = 3.9               # top of the empty NMOS band, bottom of the well
P_BOTTOM      = 5.2               # bottom of every PMOS diffusion
P_BUS_PLATE   = 9.55
P_BUS_B       = 10.0
SD_STRIP      = 0.29              # switch source/drain strip
BUS_W         = 0.29
VERTICAL_B    = 0.25              # x where the buses start
VERTICAL_PLATE = 0.70
SWITCH_X      = 1.05              # left edge of the switch diffusion

# switch sizes: (finger width, fingers); sub-banks 3 and 4 share twice the
# size. Fingers are few and wide, because the extraction gives every finger
# its own device and the whole-circuit run pays for each one.
SWITCH_SIZES = {"lsb": (0.63, 1), "mid": (1.26, 1), "msb": (2.52, 1), "fixed": (3.15, 2),
                "lsb2": (1.26, 1), "mid2": (2.52, 1), "msb2": (2.52, 2), "fixed2": (3.15, 4)}
SWITCH_L = 0.35


def contact_column(d, x, y1, y2):
    """licons up a source/drain column of diffusion y1..y2, li over them.
    Returns the li span (bottom, top)."""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    for k in range(count):
        cy = first + k * 0.34
        d.box(LICON, x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
    low, high = first - 0.085 - 0.08, first + (count - 1) * 0.34 + 0.085 + 0.08
    return low, high


def poly_contact(d, x, y):
    """licon on a poly pad with its npc and li, centred at (x, y)."""
    d.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    d.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcon(d, x, y):
    d.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def met1_pad(d, x, y):
    d.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def switch_device(d, size):
    """The switch PMOS with its buses. Returns the right edge of the
    diffusion and the x of the gate contact."""
    wp, fp = SWITCH_SIZES[size]
    width = (fp + 1) * SD_STRIP + fp * SWITCH_L
    right = SWITCH_X + width
    contact_x = right + 0.35

    d.box(DIFF, SWITCH_X, P_BOTTOM, right, P_BOTTOM + wp)
    d.box(LVTN, SWITCH_X - 0.18, P_BOTTOM - 0.18, right + 0.18, P_BOTTOM + wp + 0.18)
    d.box(PSDM, SWITCH_X - 0.125, P_BOTTOM - 0.125, right + 0.125, P_BOTTOM + wp + 0.125)

    # gates and bar
    for k in range(fp):
        x = SWITCH_X + SD_STRIP + k * (SD_STRIP + SWITCH_L)
        d.box(POLY, x, P_BOTTOM - 0.47, x + SWITCH_L, P_BOTTOM + wp + 0.13)
    d.box(POLY, SWITCH_X + SD_STRIP, P_BOTTOM - 0.47, contact_x + 0.165, P_BOTTOM - 0.13)
    poly_contact(d, contact_x, P_BOTTOM - 0.33)

    # source/drain columns up to their buses
    ends = {"PLATE": [], "B": []}
    for k in range(fp + 1):
        x = SWITCH_X + SD_STRIP / 2 + k * (SD_STRIP + SWITCH_L)
        net = "B" if k % 2 == 0 else "PLATE"
        bus = P_BUS_B if net == "B" else P_BUS_PLATE
        low, _ = contact_column(d, x, P_BOTTOM, P_BOTTOM + wp)
        d.box(LI, x - 0.085, low, x + 0.085, bus + 0.085)
        mcon(d, x, bus)
        ends[net].append(x)

    half = BUS_W / 2
    for net, start, bus in (("B", VERTICAL_B, P_BUS_B), ("PLATE", VERTICAL_PLATE, P_BUS_PLATE)):
        d.box(MET1, start - 0.115, bus - half, max(ends[net]) + half, bus + half)
    return right, contact_x


def rails(d, width):
    """VSS rail with its substrate tap, VDD rail with its well tap, full width."""
    top = SLICE_H
    d.box(TAP, 0, TAP_Y[0], width, TAP_Y[1])
    d.box(PSDM, -0.125, TAP_Y[0] - 0.125, width + 0.125, TAP_Y[1] + 0.125)
    d.box(TAP, 0, top - TAP_Y[1], width, top - TAP_Y[0])
    d.box(NSDM, -0.125, top - TAP_Y[1] - 0.125, width + 0.125, top - TAP_Y[0] + 0.125)
    for y1, y2, cut in ((TAP_Y[0], TAP_Y[1], TAP_CUT_Y), (top - TAP_Y[1], top - TAP_Y[0], top - TAP_CUT_Y)):
        d.box(LI, 0, y1, width, y2)
        count = int((width - 0.4) / 0.34) + 1
        start = (width - (count - 1) * 0.34) / 2
        for k in range(count):
            d.box(LICON, start + k * 0.34 - 0.085, cut - 0.085, start + k * 0.34 + 0.085, cut + 0.085)
        count = int((width - 0.4) / 0.5) + 1
        start = (width - (count - 1) * 0.5) / 2
        for k in range(count):
            mcon(d, start + k * 0.5, cut)
    d.box(MET1, 0, 0, width, RAIL_W)
    d.box(MET1, 0, top - RAIL_W, width, top)
    d.box(NWELL, -0.18, N_TOP + 0.40, width + 0.18, top + 0.18)


def slice_cell(layout, size, cache={}):
    """One switch slice. Returns the cell, its width and its pins {net: (x, y)}."""
    if size in cache:
        return cache[size]
    cell = layout.create_cell("slice_%s" % size)
    d = Drawing(layout, cell)
    right, contact_x = switch_device(d, size)
    gate_y = P_BOTTOM - 0.33
    mcon(d, contact_x, gate_y)
    met1_pad(d, contact_x, gate_y)
    pins = {"PLATE": (VERTICAL_PLATE, P_BUS_PLATE), "B": (SWITCH_X + SD_STRIP / 2, P_BUS_B),
            "X": (contact_x, gate_y)}
    total = math.ceil(round((contact_x + 0.165 + 0.4) * 50, 6)) / 50     # on a 20 nm grid, so the rail taps centre on grid
    d.box(MET1, 0, P_BUS_B - BUS_W / 2, total, P_BUS_B + BUS_W / 2)
    rails(d, total)
    cache[size] = (cell, total, pins)
    return cache[size]


# -----------------------------------------------------------------------------
# Capacitor bank
# -----------------------------------------------------------------------------
# One bank is a cell with its switch block on the left and its plate field on
# the right. The field holds two strips of two rows of cells, sub-banks 3 and
# 4 below and 1 and 2 above, each strip with its A bus in the gap between its
# rows. The small parts sit nearest the block, because a disabled sub-bank
# leaves its floating plates' wiring capacitance on A through its MIM, and
# the plate tracks are most of it. The block holds the slices of sub-banks 3 and 4 in its lower row and
# those of 1 and 2 in its upper row, which is mirrored, so both rows face one
# channel of met3 lanes. A plate lane leaves the channel on met2 and runs
# under the field to a via into its part, so each strip's lanes lie at the
# height of the strip row next to the channel.
PART_GAP    = 1.82      # capm to capm between parts, room for a plate's via beside its cells
CELL_PITCH  = MIM_SIDE + MIM_GAP
ROW_Y       = [PART_GAP / 2]
ROW_Y      += [ROW_Y[0] + CELL_PITCH]
ROW_Y      += [ROW_Y[1] + MIM_SIDE + PART_GAP]
ROW_Y      += [ROW_Y[2] + CELL_PITCH]
BANK_H      = ROW_Y[3] + MIM_SIDE + PART_GAP / 2
PARTS       = [("B0", 1), ("B1", 2), ("B2", 4), ("F", 10)]   # columns of two cells
STRIPS      = [((3, 4), (0, 1), 1), ((1, 2), (2, 3), 2)]     # sub-banks, rows, row of a lone cell
ROW_START   = 1.5       # first slice, after the rails' way out to the trunks
B_DROP_X    = 0.8       # where the upper row's B line meets its lane
LANE_GAP    = 1.6       # lane end to the field's met2, clear of the plates
DROP_SPACE  = 0.6       # least x between two drops of different nets
# lanes from the bottom: the lower row's own, the shared code bits, the
# upper row's own, each strip's plate lanes at the height of its inner row
LANES = (["F34", "N30", "N31", "N32", "EN2B", "G20B", "G21B", "G22B", "T0B", "T1B", "T2B", "EN4B"],
         ["B", "N10", "N11", "N12", "F2", "N20", "N21", "N22", "G40B", "G41B", "G42B"])
LANE_Y = (ROW_Y[1] + 0.39, ROW_Y[2] + 0.38)


TAP_OFFSET  = 0.30      # via2 centre left of its part's cells


def plate_via(d, x, y):
    """via2 from a met2 track into the bottom plate whose cells start at
    x + TAP_OFFSET. Magic grows the cut by 0.09 um a side and keeps that
    0.1 um from the MIM, and the via's met3 stays 1.34 um from the MIM of
    the part before, which the part gap allows."""
    d.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.box(MET3, x - 0.165, y - 0.165, x + TAP_OFFSET, y + 0.165)


def plate_net(sub_bank, part):
    """Sub-banks 3 and 4 are always enabled together and share their nets."""
    group = {1: "1", 2: "2", 3: "3", 4: "3"}[sub_bank]
    if part == "F":
        return {"1": "B", "2": "F2", "3": "F34"}[group]
    return "N%s%s" % (group, part[1])


def sub_bank_slices(sub_bank):
    """(size, {pin: net}) for the switches of one sub-bank; sub-bank 3 carries
    those of sub-bank 4 too."""
    if sub_bank == 4:
        return []
    plate = {1: "N1", 2: "N2", 3: "N3"}[sub_bank]
    gates = {1: ["T0B", "T1B", "T2B"], 2: ["G40B", "G41B", "G42B"], 3: ["G20B", "G21B", "G22B"]}[sub_bank]
    suffix = "2" if sub_bank == 3 else ""
    slices = []
    if sub_bank > 1:
        slices.append(("fixed" + suffix, {"X": "EN4B" if sub_bank == 2 else "EN2B",
                                          "PLATE": plate_net(sub_bank, "F")}))
    for bit, size in enumerate(("lsb", "mid", "msb")):
        slices.append((size + suffix, {"X": gates[bit], "PLATE": "%s%d" % (plate, bit)}))
    return slices


class Bank:
    """Ends for the trunks are (net, x, y, layer) on the cell's left edge."""

    def __init__(self, layout):
        self.cell = layout.create_cell("capbank")
        d = Drawing(layout, self.cell)
        lane_y = {}
        for names, start in zip(LANES, LANE_Y):
            lane_y.update({net: start + TRACK_PITCH * k for k, net in enumerate(names)})

        # slices, lower row upright, upper row mirrored under the bank top
        drops = []
        self.block_right = 0
        for row, sub_banks in ((0, (3, 4)), (1, (1, 2))):
            x = ROW_START
            for sub_bank in sub_banks:
                for size, nets in sub_bank_slices(sub_bank):
                    cell, width, pins = slice_cell(layout, size)
                    if row == 0:
                        trans, place = db.Trans(um(x), 0), lambda px, py, x=x: (x + px, py)
                    else:
                        trans = db.Trans(db.Trans.M0, um(x), um(BANK_H))
                        place = lambda px, py, x=x: (x + px, BANK_H - py)
                    self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
                    for pin, net in nets.items():
                        drops.append((net, *place(*pins[pin])))
                    x += width
            self.block_right = max(self.block_right, x)

        # rails and B lines out to the cell's left edge
        self.ends = []
        for row in (0, 1):
            for net, y in (("VSS", RAIL_W / 2), ("VDD", SLICE_H - RAIL_W / 2), ("B", P_BUS_B)):
                y = y if row == 0 else BANK_H - y
                height = RAIL_W if net != "B" else BUS_W
                d.box(MET1, 0, y - height / 2, ROW_START, y + height / 2)
                self.ends.append((net, 0, y, MET1))
        drops.append(("B", B_DROP_X, BANK_H - P_BUS_B))

        # field, its left edge clear of the lane ends by the bottom plate rule
        field_x = self.block_right + LANE_GAP + 0.25 + 1.2 + 0.14 + 1.5
        lane_end = self.block_right + LANE_GAP
        taps = self.field(d, field_x, lane_y)

        # drops to the lanes, checked against each other
        for k, (net, x, y) in enumerate(drops):
            for other, x2, y2 in drops[k + 1:]:
                low, high = sorted((y, lane_y[net]))
                low2, high2 = sorted((y2, lane_y[other]))
                assert net == other or abs(x - x2) >= DROP_SPACE or high < low2 or high2 < low, \
                    "drops of %s and %s collide" % (net, other)
        for net, x, y in drops:
            d.via(MET1, MET2, x, y)
            d.wire(MET2, [(x, y), (x, lane_y[net])], 0.2)
            d.via(MET2, MET3, x, lane_y[net])

        # lanes: globals start at the left edge, plates run on into the field
        for net, y in lane_y.items():
            xs = [x for name, x, _ in drops if name == net]
            if net in taps:
                d.wire(MET3, [(min(xs), y), (lane_end, y)], TRACK_WIDTH)
                d.via(MET2, MET3, lane_end, y)
                d.wire(MET2, [(lane_end, y), (max(taps[net]), y)], 0.3)
                for tap_x in taps[net]:
                    plate_via(d, tap_x, y)
            else:
                d.wire(MET3, [(0, y), (max(xs), y)], TRACK_WIDTH)
                self.ends.append((net, 0, y, MET3))

    def field(self, d, x0, lane_y):
        """Cells, bottom plates and A buses. Returns the x of each plate's via."""
        taps, buses = {}, []
        for sub_banks, rows, lone_row in STRIPS:
            x = x0
            for part, cells in PARTS:
                for sub_bank in sub_banks:
                    columns = -(-cells // 2)
                    used = [rows[0], rows[1]] if cells > 1 else [lone_row]
                    for column in range(columns):
                        for row in used:
                            edge = "top" if row == rows[0] else "bottom"
                            mim(d, x + column * CELL_PITCH, ROW_Y[row], MIM_SIDE, edge)
                    width = columns * CELL_PITCH - MIM_GAP
                    low, high = min(ROW_Y[row] for row in used), max(ROW_Y[row] for row in used) + MIM_SIDE
                    d.box(MET3, x - 0.14, low - 0.14, x + width + 0.14, high + 0.14)
                    taps.setdefault(plate_net(sub_bank, part), []).append(x - TAP_OFFSET)
                    x += width + PART_GAP
            right = x - PART_GAP
            buses.append(ROW_Y[rows[0]] + MIM_SIDE + MIM_GAP / 2)
            d.wire(MET4, [(x0, buses[-1]), (right, buses[-1])], MIM_GAP + 2 * 0.59)

        # the two A buses join at the field's left edge and leave on met4
        spine = x0 - 1.5
        d.wire(MET4, [(spine, buses[0]), (spine, buses[1])], 1.0)
        d.wire(MET4, [(0, buses[0]), (x0, buses[0])], 1.0)
        self.ends.append(("A", 0, buses[0], MET4))
        self.right = right + PART_GAP / 2
        for names, row in zip(LANES, (1, 2)):
            for net in names:
                assert net not in taps or ROW_Y[row] + 0.2 < lane_y[net] < ROW_Y[row] + MIM_SIDE - 0.2, \
                    "lane %s misses its strip" % net
        return taps


# -----------------------------------------------------------------------------
# Reset switches
# -----------------------------------------------------------------------------
RESET_N    = Mos("nfet_01v8_lvt", 1, 0.15)
RESET_P    = Mos("pfet_01v8_lvt", 2, 0.35)
INVERTER_N = Mos("nfet_01v8", 0.42, 0.15)
INVERTER_P = Mos("pfet_01v8", 0.84, 0.15)
RESET_NETS = [("SUM", "VX"), ("VX", "VY"), ("VY", "OUT")]


DECODE_INV_N  = Mos("nfet_01v8", 0.84, 0.15)
DECODE_INV_P  = Mos("pfet_01v8", 1.68, 0.15)
DECODE_NAND_N = Mos("nfet_01v8", 1.68, 0.15)
DECODE_NAND_P = Mos("pfet_01v8", 1.68, 0.15)
DECODE_INPUTS = ["T0", "T1", "T2", "EN4", "EN2"]
GATE_LINES    = ["T0B", "T1B", "T2B", "G40B", "G41B", "G42B", "EN4B", "G20B", "G21B", "G22B", "EN2B"]
DECODE_PORTS  = DECODE_INPUTS + GATE_LINES + ["VDD", "VSS"]


def decode_rows():
    """Complements of the code and enables, then the NAND of each code bit
    with each enable, one set for the ten banks."""
    p_row, n_row = [], []
    for net in DECODE_INPUTS:
        p_row.append(Unit(DECODE_INV_P, net + "B", net, "VDD"))
        n_row.append(Unit(DECODE_INV_N, net + "B", net, "VSS"))
    for enable in ("4", "2"):
        for bit in range(3):
            out, middle = "G%s%dB" % (enable, bit), "M%s%d" % (enable, bit)
            p_row += [Unit(DECODE_NAND_P, out, "EN" + enable, "VDD"), Unit(DECODE_NAND_P, out, "T%d" % bit, "VDD")]
            n_row += [Unit(DECODE_NAND_N, out, "EN" + enable, middle), Unit(DECODE_NAND_N, middle, "T%d" % bit, "VSS")]
    return [("p", p_row), ("n", n_row)]


def reset_rows():
    pairs = [(d + "P", s + "P") for d, s in RESET_NETS] + [(d + "N", s + "N") for d, s in RESET_NETS[::-1]]
    n_row = [Unit(RESET_N, d, "RST", s) for d, s in pairs]
    p_row = [Unit(RESET_P, d, "RSTB", s) for d, s in pairs]
    n_row.insert(3, Unit(INVERTER_N, "RSTB", "RST", "VSS"))
    p_row.insert(3, Unit(INVERTER_P, "RSTB", "RST", "VDD"))
    return [("p", p_row), ("n", n_row)]


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------
# Banks from the bottom up. C1 is placed nearest the main channel, so the
# summing node, the input of the op-amp, has the shortest trunk.
BANK_ORDER  = ["C3", "C3", "C2", "C1", "C1"]
BANK_NETS   = {"C1": ("SUM", "VX"), "C2": ("VX", "VY"), "C3": ("OUT", "VY")}
BANK_SPACE  = 2.0       # between the P and N fields on the axis
STACK_DROP  = 4.0       # top bank below the resistor row's top contacts
MAIN_CHANNEL = 28     # from the resistor row to the op-amp
BLOCK_GAP    = 3.0      # between the op-amp blocks
# P nets rise on the left and N nets on the right, so their coupling does
# not load the differential loop and both halves see the same wiring. The
# bank controls and supplies rise on both sides and meet in the main channel.
GLOBALS   = ["VDD"] + GATE_LINES + ["VSS"]
TRUNK_P   = ["SUMP", "VXP", "VYP", "OUTP"] + GLOBALS
TRUNK_N   = ["SUMN", "VXN", "VYN", "OUTN"] + GLOBALS
MAIN      = (["INP", "SUMP", "VXP", "VYP", "OUTP", "VDD", "RST"] + DECODE_INPUTS + GATE_LINES
             + ["VCM", "VSS", "OUTN", "VYN", "VXN", "SUMN", "INN"])
AMP_NETS  = ["AINP", "AINN", "OUTP", "OUTN", "VCM", "IB", "VDD", "VSS",
             "X1P", "X1N", "SO", "SR", "CTL", "TAIL1", "TAILF"]
RESET_PORTS = ["SUMP", "SUMN", "VXP", "VXN", "VYP", "VYN", "OUTP", "OUTN", "RST", "VDD", "VSS"]


def scratch_of(layout, build):
    """Build once in a scratch cell, to learn a part's extent before placing it."""
    cell = layout.create_cell("scratch")
    part = build(Drawing(layout, cell))
    layout.delete_cell(cell.cell_index())
    return part


def core(layout):
    top = layout.create_cell("resonator")
    d = Drawing(layout, top)

    # resistors at the bottom, centred on the axis
    probe = scratch_of(layout, lambda s: ResistorRow(s, 0, 0))
    row = ResistorRow(d, -(probe.right - probe.left) / 2, 0)

    # Op-amp rows side by side: the input pair on the axis, the output and
    # load row and the reset switches to its left, the bias and CMFB row and
    # the compensation row to its right. Nets shared between blocks meet in
    # the main channel.
    base = row.top + MAIN_CHANNEL
    rows = amplifier_rows()

    def width(block_rows, outside):
        probe = scratch_of(layout, lambda s: Block(s, 0, 0, block_rows, outside))
        return probe.right - probe.left

    amp = placed_block(d, -width(rows[2:4], AMP_NETS) / 2, base, rows[2:4], AMP_NETS)
    x = amp.left
    x -= BLOCK_GAP + width(rows[:1], AMP_NETS)
    loads = placed_block(d, x, base, rows[:1], AMP_NETS)
    x -= BLOCK_GAP + width(reset_rows(), RESET_PORTS)
    reset = placed_block(d, x, base, reset_rows(), RESET_PORTS)
    x -= BLOCK_GAP + width(decode_rows(), DECODE_PORTS)
    decode = placed_block(d, x, base, decode_rows(), DECODE_PORTS)
    bias = placed_block(d, amp.right + BLOCK_GAP, base, rows[4:], AMP_NETS)
    compensation = placed_block(d, bias.right + BLOCK_GAP, base, rows[1:2], AMP_NETS)
    blocks = [decode, reset, loads, amp, bias, compensation]

    # Bank fields lie over the resistor row, because the two footprints would
    # otherwise sit side by side. The strip bodies hold only poly, so the
    # switch blocks, whose diffusion must stay off it, sit outside the row's
    # ring. The P bank is left of the axis and the N bank is its mirror image.
    bank = Bank(layout)
    x_bank = -BANK_SPACE / 2 - bank.right
    assert x_bank + bank.block_right < row.left - 1.5, "switch block over the resistor row"
    left = min(row.left, decode.left, x_bank) - 3.0
    right = max(row.right, compensation.right, -x_bank) + 3.0
    trunks = {"P": {net: left - SPINE_PITCH * k for k, net in enumerate(TRUNK_P)},
              "N": {net: right + SPINE_PITCH * k for k, net in enumerate(TRUNK_N)}}
    reach = {(half, net): [] for half in trunks for net in trunks[half]}

    y = row.top - STACK_DROP - len(BANK_ORDER) * BANK_H
    for name in BANK_ORDER:
        a_net, b_net = BANK_NETS[name]
        for half, sign in (("P", 1), ("N", -1)):
            turn = db.Trans.R0 if sign == 1 else db.Trans.M90
            top.insert(db.CellInstArray(bank.cell.cell_index(), db.Trans(turn, um(sign * x_bank), um(y))))
            names = {"A": a_net + half, "B": b_net + half}
            for net, x, end_y, layer in bank.ends:
                net = names.get(net, net)
                trunk_x = trunks[half][net]
                d.wire(layer, [(trunk_x, y + end_y), (sign * (x_bank + x), y + end_y)],
                       {MET1: RAIL_W if net in ("VDD", "VSS") else BUS_W, MET3: TRACK_WIDTH, MET4: 1.0}[layer])
                d.via(MET2, layer, trunk_x, y + end_y) if layer != MET1 else d.via(MET1, MET2, trunk_x, y + end_y)
                reach[half, net].append(y + end_y)
        y += BANK_H

    # main channel between the resistors and the op-amp
    above = [(net, x, y0, "lift") for block in blocks for net, (x, y0) in block.terminals.items()]
    above += [(net, x, base, None) for half in trunks for net, x in trunks[half].items()]
    tracks, main_top, spans = channel(d, row.top, row.terminals, above, MAIN)
    assert main_top <= base, "main channel overflows"

    # trunks
    for (half, net), ys in reach.items():
        x = trunks[half][net]
        if net in tracks:
            d.via(MET2, MET3, x, tracks[net])
            ys = ys + [tracks[net]]
        if ys:
            d.wire(MET2, [(x, min(ys)), (x, max(ys))], 0.3)

    # ports
    for net in MAIN:
        if net in tracks:
            d.label(MET3, net, spans[net][0], tracks[net])
    d.label(MET2, "RST", *reset.terminals["RST"])
    for net in DECODE_INPUTS:
        d.label(MET2, net, *decode.terminals[net])
    for net in ("AINP", "AINN"):
        d.label(MET2, net, *amp.terminals[net])
    d.label(MET2, "IB", *bias.terminals["IB"])
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
