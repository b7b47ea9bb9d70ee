# =============================================================================
# resonator.py  drawn layout of the resonator core
# =============================================================================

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

MIM_SIDE    = 13.62     # cap_mim_m3_1 unit cell of every bank
BANK_CELLS  = {"B": 10, "N1": 1, "N2": 2, "N3": 4}   # fixed part, then binary parts
MIM_ROWS    = 2         # rows of cells in each part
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
# Capacitor bank
# -----------------------------------------------------------------------------
PART_GAP     = 1.3      # between bottom plates of two parts, capm.2b with a margin

SWITCH_N = [Mos("nfet_01v8_lvt", 1, 0.15), Mos("nfet_01v8_lvt", 2, 0.15), Mos("nfet_01v8_lvt", 2, 0.15, 2)]
SWITCH_P = [Mos("pfet_01v8_lvt", 4, 0.35), Mos("pfet_01v8_lvt", 4, 0.35, 2), Mos("pfet_01v8_lvt", 4, 0.35, 4)]
INVERTER_N = Mos("nfet_01v8", 0.42, 0.15)
INVERTER_P = Mos("pfet_01v8", 0.84, 0.15)


def switch_rows():
    n_row = [Unit(SWITCH_N[k], "N%d" % (k + 1), "T%d" % k, "B") for k in range(3)]
    n_row += [Unit(INVERTER_N, "T%dB" % k, "T%d" % k, "VSS") for k in range(3)]
    p_row = [Unit(SWITCH_P[k], "N%d" % (k + 1), "T%dB" % k, "B") for k in range(3)]
    p_row += [Unit(INVERTER_P, "T%dB" % k, "T%d" % k, "VDD") for k in range(3)]
    return [("p", p_row), ("n", n_row)]


class Bank:
    """One bank in its own cell, drawn at the origin with the switch block on
    the left, met1 tracks under block and plates joining each plate to its
    switches, and the A bus over the plates coming down on the right. Ends
    for the row channel are (net, x, y, layer) on the cell's bottom edge."""

    def __init__(self, layout):
        self.cell = layout.create_cell("capbank")
        d = Drawing(layout, self.cell)
        plate_nets = list(BANK_CELLS)
        track = {net: TRACK_PITCH * (k + 1) for k, net in enumerate(plate_nets)}
        base = TRACK_PITCH * (len(plate_nets) + 1) + 1.0

        # switches, every spine down to the tracks and on to the row channel
        outside = plate_nets + ["T0", "T1", "T2", "VDD", "VSS"]
        block = placed_block(d, 0, base, switch_rows(), outside)
        self.block_right = block.right
        self.ends = []
        for net, (sx, sy) in block.terminals.items():
            if net in plate_nets:
                d.via(MET1, MET2, sx, track[net])
            if net in plate_nets[1:]:
                d.wire(MET2, [(sx, sy), (sx, track[net])], 0.3)
            else:
                d.wire(MET2, [(sx, sy), (sx, 0)], 0.3)
                self.ends.append((net, sx, 0, MET2))

        # plates, bottoms aligned, each with a met3 tab down to its track
        cursor = block.right + 2.0
        pitch = MIM_SIDE + MIM_GAP
        for net, cells in BANK_CELLS.items():
            columns, rows = -(-cells // MIM_ROWS), min(cells, MIM_ROWS)
            width = columns * pitch - MIM_GAP
            d.box(MET3, cursor - 0.14, base - 0.14, cursor + width + 0.14, base + rows * pitch - MIM_GAP + 0.14)
            for k in range(cells):
                row = k % MIM_ROWS
                mim(d, cursor + (k // MIM_ROWS) * pitch, base + row * pitch, MIM_SIDE, "top" if row == 0 else "bottom")
            tab, spine = cursor + width / 2, block.terminals[net][0]
            d.wire(MET3, [(tab, base), (tab, track[net])], 0.4)
            d.via(MET1, MET3, tab, track[net])
            d.wire(MET1, [(spine, track[net]), (tab, track[net])], 0.3)
            cursor += width + PART_GAP + 0.28

        # The A bus runs in the gap between the two rows of cells and covers
        # the facing via bars, so no met4 crosses a cell.
        bus = base + MIM_SIDE + MIM_GAP / 2
        right = cursor - PART_GAP - 0.28 + 1.5
        d.wire(MET4, [(block.right + 2.0, bus), (right, bus)], MIM_GAP + 2 * 0.59)
        d.wire(MET4, [(right, bus), (right, 0)], 1.0)
        self.ends.append(("A", right, 0, MET4))
        self.top = max(base + MIM_ROWS * pitch - MIM_GAP, block.top)
        self.right = right + 0.5


# -----------------------------------------------------------------------------
# Reset switches
# -----------------------------------------------------------------------------
RESET_N    = Mos("nfet_01v8_lvt", 1, 0.15)
RESET_P    = Mos("pfet_01v8_lvt", 2, 0.35)
RESET_NETS = [("SUM", "VX"), ("VX", "VY"), ("VY", "OUT")]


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
# Bank rows from the bottom up, in groups that share one channel, the lower
# bank of a pair flipped to face it. C1 is placed nearest the main channel,
# so the summing node, the input of the op-amp, has the shortest trunk.
BANK_GROUPS = [("C3", "C3"), ("C2",), ("C1", "C1")]
BANK_NETS   = {"C1": ("SUM", "VX"), "C2": ("VX", "VY"), "C3": ("OUT", "VY")}
BANK_SPACE  = 2.0       # between the P and N plates on the axis
MAIN_CHANNEL = 20.0     # from the resistor row to the op-amp
BLOCK_GAP    = 3.0      # between the op-amp blocks
# P nets rise on the left and N nets on the right, so their coupling does
# not load the differential loop and both halves see the same wiring.
TRUNK_P   = ["SUMP", "VXP", "VYP", "OUTP", "VDD", "T0", "T1", "T2", "VSS"]
TRUNK_N   = ["SUMN", "VXN", "VYN", "OUTN"]
MAIN      = ["INP", "SUMP", "VXP", "VYP", "OUTP", "VDD", "RST", "T0", "T1", "T2", "VCM", "VSS",
             "OUTN", "VYN", "VXN", "SUMN", "INN"]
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
    bias = placed_block(d, amp.right + BLOCK_GAP, base, rows[4:], AMP_NETS)
    compensation = placed_block(d, bias.right + BLOCK_GAP, base, rows[1:2], AMP_NETS)
    blocks = [reset, loads, amp, bias, compensation]

    # Bank rows lie over the resistor row and end below its top contacts,
    # because the two footprints are alike and side by side the core would
    # need about 0.14 mm2. The strip bodies hold only poly, so the switch
    # blocks, whose diffusion must stay off it, sit outside the row's ring.
    # The P bank is left of the axis and the N bank is its mirror image.
    bank = Bank(layout)
    x_bank = min(-BANK_SPACE / 2 - bank.right, row.left - 1.5 - bank.block_right)
    left = min(row.left, reset.left, x_bank) - 3.0
    right = max(row.right, compensation.right, -x_bank) + 3.0
    trunk_x = {net: left - SPINE_PITCH * k for k, net in enumerate(TRUNK_P)}
    trunk_x.update({net: right + SPINE_PITCH * k for k, net in enumerate(TRUNK_N)})
    channel_height = TRACK_PITCH * 10
    heights = [channel_height + len(group) * bank.top + 2.0 for group in BANK_GROUPS]
    y = row.top - sum(heights) + 1.0
    all_tracks = []
    for group, height in zip(BANK_GROUPS, heights):
        a_net, b_net = BANK_NETS[group[0]]
        ends = []
        channel_y = y + bank.top if len(group) == 2 else y
        placements = [(y + bank.top, -1)] if len(group) == 2 else []
        placements.append((channel_y + channel_height, 1))
        for bank_y, flip in placements:
            for half, sign in (("P", 1), ("N", -1)):
                turn = {(1, 1): db.Trans.R0, (-1, 1): db.Trans.M90, (1, -1): db.Trans.M0, (-1, -1): db.Trans.R180}
                trans = db.Trans(turn[sign, flip], um(sign * x_bank), um(bank_y))
                top.insert(db.CellInstArray(bank.cell.cell_index(), trans))
                names = {"A": a_net + half, "B": b_net + half}
                ends += [(names.get(net, net), sign * (x + x_bank), bank_y, layer) for net, x, _, layer in bank.ends]
        ends += [(net, x, channel_y, None) for net, x in trunk_x.items() if any(end[0] == net for end in ends)]
        tracks, channel_top, _ = channel(d, channel_y, [], ends, TRUNK_P + TRUNK_N)
        assert channel_top <= channel_y + channel_height, "bank row channel overflows"
        all_tracks.append(tracks)
        y += height

    # main channel between the resistors and the op-amp
    above = [(net, x, y0, "lift") for block in blocks for net, (x, y0) in block.terminals.items()]
    above += [(net, x, base, None) for net, x in trunk_x.items()]
    tracks, main_top, spans = channel(d, row.top, row.terminals, above, MAIN)
    assert main_top <= base, "main channel overflows"
    all_tracks.append(tracks)

    # trunk
    for net, x in trunk_x.items():
        ys = [row_tracks[net] for row_tracks in all_tracks if net in row_tracks]
        for ty in ys:
            d.via(MET2, MET3, x, ty)
        d.wire(MET2, [(x, min(ys)), (x, max(ys))], 0.3)

    # ports
    for net in MAIN:
        if net in tracks:
            d.label(MET3, net, spans[net][0], tracks[net])
    d.label(MET2, "RST", *reset.terminals["RST"])
    for net in ("T0", "T1", "T2"):
        d.label(MET2, net, trunk_x[net], min(row_tracks[net] for row_tracks in all_tracks if net in row_tracks))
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
