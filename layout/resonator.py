# =============================================================================
# resonator.py  drawn layout of the resonator core
# =============================================================================

import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Device sizes, as in spice/*.spice
# -----------------------------------------------------------------------------
UNIT_W      = 0.35      # res_high_po unit of every network resistor
UNIT_L      = 94.0
R2_L        = 73.94
R3_L        = 134.3
R3_PIECES   = 2         # R3 drawn as two series strips to fit the row

MIM_PARTS   = [         # (part, cells, cell side in um), bottom plate node
    ("C0", 1, 44.26),
    ("C3", 1, 26.53),
    ("C2", 1, 18.72),
    ("C1", 1, 13.19),
]
MIM_ROWS    = 1         # rows of cells in each part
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
            self.box(above, x - half - upper, y - half - upper, x + half + upper, y + half + upper)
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
            d.contacts(x - 0.085, 0.06, x + 0.085, w - 0.06)
            if k % 2 == 0:
                d.box(LI, x - 0.085, -0.8, x + 0.085, w - 0.06 + 0.08 * (w > 0.5))
                d.box(MCON, x - 0.085, -0.735, x + 0.085, -0.565)
            else:
                d.box(LI, x - 0.085, 0.06 - 0.08 * (w > 0.5), x + 0.085, w + 0.9)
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
def mim(d, x, y, side):
    """cap_mim_m3_1 with its corner at (x, y): capm, met3 bottom, met4 top."""
    d.box(CAPM, x, y, x + side, y + side)
    d.box(MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    pitch = 2.0
    count = int((side - 0.28 - 0.2) / pitch) + 1
    start = (side - (count - 1) * pitch) / 2
    for i in range(count):
        for j in range(count):
            vx, vy = x + start + i * pitch, y + start + j * pitch
            d.box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    d.box(MET4, x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------
def ring(d, x1, y1, x2, y2, n_type):
    """Tap ring of 0.34 um with li and met1 over it; an ntap ring sits in its own nwell."""
    t = 0.34
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        d.box(TAP, sx1, sy1, sx2, sy2)
        d.box(LI, sx1, sy1, sx2, sy2)
        d.box(MET1, sx1, sy1, sx2, sy2)
        d.box(NSDM if n_type else PSDM, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)

    # cuts, kept off the corners where the sides cross
    inner = [(x1 + 0.2, y1, x2 - 0.2, y1 + t), (x1 + 0.2, y2 - t, x2 - 0.2, y2),
             (x1, y1 + t + 0.2, x1 + t, y2 - t - 0.2), (x2 - t, y1 + t + 0.2, x2, y2 - t - 0.2)]
    for sx1, sy1, sx2, sy2 in inner:
        d.contacts(sx1, sy1, sx2, sy2)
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


class Block:
    """Rows of transistors stacked downward from y_top, each with its tap ring
    and a channel of met3 tracks below it. Pins drop to their net's track in
    met2, and nets that leave a channel run down met2 spines on the left.
    """

    def __init__(self, d, x_left, y_top, rows, outside):
        self.d, self.terminals = d, {}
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
            d.wire(MET2, [(x, max(ys)), (x, self.bottom)], 0.3)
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
