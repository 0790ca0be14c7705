# ----------------------------------------------------------------------------
# opamp.py    Op-amp core drawn from the SG13G2 PCells
# ----------------------------------------------------------------------------

import sys
from collections import defaultdict
from dataclasses import dataclass

from canvas import METAL1, METAL2, METAL3, METAL5, NWELL, POLY, THICK, TOPMETAL1, Canvas, db, um


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# Unit W and L in um, fingers to a unit and units to a side, as the stage
# schematics give them. Each row end holds one dummy unit. Fingers are few and
# wide, because every finger is a device of its own in the extracted netlist,
# and 142 of them made the sine benches six times slower than the schematic.

@dataclass(frozen=True)
class Group:
    w: float
    l: float
    fingers: int
    units: int


PAIR     = Group(w=72.0,  l=0.5,  fingers=3,  units=6)
TAIL     = Group(w=76.0,  l=2.0,  fingers=4,  units=1)
SINK     = Group(w=37.5,  l=4.0,  fingers=2,  units=2)
NCASCODE = Group(w=20.0,  l=1.0,  fingers=2,  units=2)
MIRROR   = Group(w=31.0,  l=4.0,  fingers=2,  units=2)
PCASCODE = Group(w=15.5,  l=1.0,  fingers=1,  units=2)
SOURCE   = Group(w=240.0, l=2.0,  fingers=8,  units=1)
DRIVER   = Group(w=96.0,  l=1.5,  fingers=4,  units=1)
CLAMP    = Group(w=1.0,   l=0.45, fingers=1,  units=1)

RZ_W = 2.0
RZ_L = 7.5
CC_W = 62.0
CC_L = 62.0


# ----------------------------------------------------------------------------
# Spacings (um)
# ----------------------------------------------------------------------------

UNIT_GAP    = 1.0    # Activ to Activ between units
STRAP_W     = 0.8    # Metal2 straps
GATE_FIRST  = 1.3    # first gate strap below the Activ
GATE_PITCH  = 1.4
TIE_GAP     = 1.0    # device Activ to tie Activ
TIE_H       = 1.0
WELL_MARGIN = 1.0
TRUNK_W     = 0.7
TRUNK_PITCH = 1.2

# Metal3 trunk tracks, outward from the rows. Nets that share a track never
# overlap in height, and the A and B nets of the matched groups take the same
# track on either side.
LEFT  = [["fold1"], ["inn", "mirror"], ["vbn", "vbnc", "top1", "amp"], ["vss"]]
RIGHT = [["fold2", "sleep"], ["inp", "out1"], ["vbpc", "top2", "zero"], ["vbp"], ["vdd"]]
PORTS = ["vdd", "vss", "inp", "inn", "amp", "vbp", "vbpc", "vbnc", "vbn", "sleep"]


# Straps and row edges are snapped to the kit's 5 nm drawing grid, which a
# quarter of an odd finger width or half a row misses.
def on_grid(value, grid=0.005):
    return round(value / grid) * grid


# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

class Router:
    """Metal2 straps and Metal1 tie rails, joined by vertical Metal3 trunks."""

    def __init__(self, canvas, trunks):
        self.canvas = canvas
        self.trunks = trunks
        self.ends = defaultdict(list)

    def strap(self, net, y, x1, x2, width=STRAP_W):
        x = self.trunks[net]
        self.canvas.box(METAL2, min(x1, x - TRUNK_W), y - width / 2, max(x2, x + TRUNK_W), y + width / 2)
        self.canvas.via("Metal2", "Metal3", x, y, columns=2, rows=2)
        self.ends[net].append(y)

    def rail(self, net, y, x1, x2):
        x = self.trunks[net]
        self.canvas.box(METAL1, min(x1, x - TRUNK_W), y - 0.47, max(x2, x + TRUNK_W), y + 0.47)
        self.canvas.via("Metal1", "Metal3", x, y, columns=2, rows=2)
        self.ends[net].append(y)

    def finish(self, reach):
        spans = []
        for net, ends in self.ends.items():
            x, low, high = self.trunks[net], min(ends + reach.get(net, [])), max(ends + reach.get(net, []))
            for other, other_x, other_low, other_high in spans:
                if other_x == x and low < other_high + 2.0 and other_low < high + 2.0:
                    sys.exit(f"opamp.py: the trunks of {net} and {other} overlap, give them separate tracks")
            spans.append((net, x, low, high))
            self.canvas.box(METAL3, x - TRUNK_W / 2, low - 0.5, x + TRUNK_W / 2, high + 0.5)


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# A row is drawn in its own frame, Activ from y = 0 to the finger width and
# gates joined below it, and is mirrored when it lies on top of a stack.
# Strips on the body net run to the tie above the Activ, and dummy gates to
# the tie below the gate straps.

class Row:
    def __init__(self, canvas, group, pmos, pattern, roles, body):
        self.canvas = canvas
        self.pmos = pmos
        self.pattern = pattern
        self.roles = dict(roles, D=(body, body, body))
        self.body = body
        self.finger = group.w / group.fingers
        self.cell = canvas.variant("pmosHV" if pmos else "nmosHV", w=um(group.w), l=um(group.l), ng=group.fingers)
        self.unit_w = canvas.shapes(self.cell, (1, 0))[0].width() * canvas.layout.dbu
        self.width = len(pattern) * self.unit_w + (len(pattern) - 1) * UNIT_GAP
        nets = [self.roles[letter] for letter in pattern if letter != "D"]
        self.gates = list(dict.fromkeys(gate for gate, _, _ in nets))
        self.straps = list(dict.fromkeys(net for _, drain, source in nets for net in (source, drain) if net != body))
        self.gate_tie = -(GATE_FIRST + GATE_PITCH * (len(self.gates) - 1) + 1.0)
        self.body_tie = self.finger + TIE_GAP

    def strap_y(self, net):
        return on_grid(self.finger * (self.straps.index(net) + 0.5) / len(self.straps))

    def gate_y(self, net):
        return -(GATE_FIRST + GATE_PITCH * self.gates.index(net))

    def draw(self, router, x0, y0, flip):
        canvas, dbu = self.canvas, self.canvas.layout.dbu
        sign = -1 if flip else 1
        frame = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x0, y0))

        def box(layer, x1, y1, x2, y2):
            canvas.box(layer, x0 + x1, y0 + sign * y1, x0 + x2, y0 + sign * y2)

        def via(bottom, top, x, y, **more):
            canvas.via(bottom, top, x0 + x, y0 + sign * y, **more)

        strips = [box.center().x * dbu for box in canvas.shapes(self.cell, METAL1)]
        fingers = [(box.left * dbu, box.right * dbu) for box in canvas.shapes(self.cell, POLY)]
        left = on_grid(-self.width / 2)

        for index, letter in enumerate(self.pattern):
            gate, drain, source = self.roles[letter]
            x = left + index * (self.unit_w + UNIT_GAP)
            canvas.place(self.cell, frame * db.DTrans(x, 0))

            # source and drain strips
            for number, strip in enumerate(strips):
                net = drain if number % 2 else source
                if net == self.body:
                    box(METAL1, x + strip - 0.08, self.finger - 0.2, x + strip + 0.08, self.body_tie + TIE_H / 2)
                else:
                    via("Metal1", "Metal2", x + strip, self.strap_y(net))

            # gate bar, 0.15 um below the Activ
            box(POLY, x + fingers[0][0], -0.62, x + fingers[-1][1], -0.15)
            for first, last in fingers:
                via("GatPoly", "Metal1", x + (first + last) / 2, -0.40, rows=1)
            middle = x + (fingers[0][0] + fingers[-1][1]) / 2
            box(METAL1, x + (fingers[0][0] + fingers[0][1]) / 2 - 0.13, -0.53,
                x + (fingers[-1][0] + fingers[-1][1]) / 2 + 0.13, -0.27)
            if gate == self.body:
                box(METAL1, middle - 0.13, self.gate_tie - TIE_H / 2, middle + 0.13, -0.27)
            else:
                box(METAL1, middle - 0.13, self.gate_y(gate) - 0.35, middle + 0.13, -0.27)
                via("Metal1", "Metal2", middle, self.gate_y(gate))

        # thick gate oxide over the row, clear of the ties
        box(THICK, left - 0.62, -0.96, -left + 0.62, self.finger + 0.62)

        # straps
        for net in self.straps:
            router.strap(net, y0 + sign * self.strap_y(net), x0 + left, x0 - left)
        for net in self.gates:
            router.strap(net, y0 + sign * self.gate_y(net), x0 + left, x0 - left)


class Stack:
    """One row, or two rows back to back on a shared tie, between two more ties."""

    def __init__(self, rows, x0=0.0, extra=0.0):
        self.rows = rows
        self.x0 = x0
        self.half = max(row.width for row in rows) / 2 + 0.5 + extra
        first = rows[0]
        self.bottom = first.gate_tie - TIE_H
        if len(rows) == 1:
            self.height = first.body_tie + TIE_H - self.bottom
        else:
            self.height = first.finger + rows[1].finger + 2 * TIE_GAP + 2 * TIE_H - rows[1].gate_tie - self.bottom

    def draw(self, canvas, router, y):
        first, body = self.rows[0], self.rows[0].body
        origin = y - self.bottom
        first.draw(router, self.x0, origin, False)
        ties = [origin + first.gate_tie - TIE_H / 2, origin + first.body_tie + TIE_H / 2]
        if len(self.rows) == 2:
            second = self.rows[1]
            top_origin = origin + first.finger + second.finger + 2 * TIE_GAP + TIE_H
            second.draw(router, self.x0, top_origin, True)
            ties.append(top_origin - second.gate_tie + TIE_H / 2)
        tap = "ntap1" if first.pmos else "ptap1"
        for middle in ties:
            canvas.tie(tap, self.x0 - self.half, middle - TIE_H / 2, self.x0 + self.half, middle + TIE_H / 2)
            router.rail(body, middle, self.x0 - self.half, self.x0 + self.half)
        if first.pmos:
            canvas.box(NWELL, self.x0 - self.half - WELL_MARGIN, y - WELL_MARGIN,
                       self.x0 + self.half + WELL_MARGIN, y + self.height + WELL_MARGIN)
        return y + self.height


def pattern(units):
    """A B B A ... for units a side, with a dummy at each end."""
    return "D" + ("ABBA" * units)[:2 * units] + "D"


def split(units):
    """The pair's two rows of units a side each, A B B A over B A A B."""
    top = ("ABBA" * units)[:units]
    return "D" + top.translate(str.maketrans("AB", "BA")) + "D", "D" + top + "D"


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def draw():
    canvas = Canvas("opamp")

    # ---- rows ---------------------------------------------------------------
    lower, upper = split(PAIR.units)
    pair = [Row(canvas, PAIR, True, lower, {"A": ("inn", "fold1", "tail"), "B": ("inp", "fold2", "tail")}, "tail"),
            Row(canvas, PAIR, True, upper, {"A": ("inn", "fold1", "tail"), "B": ("inp", "fold2", "tail")}, "tail")]
    tail = [Row(canvas, TAIL, True, "T" * TAIL.units, {"T": ("vbp", "tail", "vdd")}, "vdd")]
    nmos = [Row(canvas, SINK, False, pattern(SINK.units), {"A": ("vbn", "fold1", "vss"), "B": ("vbn", "fold2", "vss")}, "vss"),
            Row(canvas, NCASCODE, False, pattern(NCASCODE.units),
                {"A": ("vbnc", "mirror", "fold1"), "B": ("vbnc", "out1", "fold2")}, "vss")]
    pmos = [Row(canvas, PCASCODE, True, pattern(PCASCODE.units),
                {"A": ("vbpc", "mirror", "top1"), "B": ("vbpc", "out1", "top2")}, "vdd"),
            Row(canvas, MIRROR, True, pattern(MIRROR.units), {"A": ("mirror", "top1", "vdd"), "B": ("mirror", "top2", "vdd")}, "vdd")]
    source = [Row(canvas, SOURCE, True, "S" * SOURCE.units, {"S": ("vbp", "amp", "vdd")}, "vdd")]
    driver = Row(canvas, DRIVER, False, "R" * DRIVER.units, {"R": ("out1", "amp", "vss")}, "vss")
    clamp = Row(canvas, CLAMP, False, "C", {"C": ("sleep", "out1", "vss")}, "vss")

    # ---- compensation parts -------------------------------------------------
    resistor = canvas.variant("rppd", w=um(RZ_W), l=um(RZ_L))
    capacitor = canvas.variant("cmim", w=um(CC_W), l=um(CC_L))
    rz_box = resistor.dbbox()
    rz_space = 2.0
    beside = rz_box.width() + rz_space + clamp.width + rz_space
    driver_x = -beside / 2
    # Wells on different nets keep their nBuLay ties 3.2 um apart (NBL.c), so
    # the tail and the pair stand 4 um apart. The PMOS stack and the source
    # share one well.
    stacks = [(Stack(tail), 4.0), (Stack(pair), 3.0), (Stack(nmos), 3.0), (Stack(pmos), 2.0), (Stack(source), 3.0),
              (Stack([driver], x0=driver_x, extra=beside), 2.0)]

    # ---- trunks ---------------------------------------------------------------
    edge = max(stack.half + abs(stack.x0) for stack, _ in stacks) + WELL_MARGIN + TRUNK_PITCH
    edge = max(edge, CC_W / 2 + 2.0)
    trunks = {"tail": 0.0}
    trunks |= {net: -(edge + TRUNK_PITCH * index) for index, track in enumerate(LEFT) for net in track}
    trunks |= {net: edge + TRUNK_PITCH * index for index, track in enumerate(RIGHT) for net in track}
    router = Router(canvas, trunks)

    # ---- stacks, bottom up ------------------------------------------------------
    y = 0.0
    for stack, gap in stacks:
        start = y
        y = stack.draw(canvas, router, y) + gap

    # ---- Rz beside the driver ---------------------------------------------------
    # The bottom end (out1) drops to the driver's gate strap, the top end (zero)
    # runs out to its trunk.
    row_origin = start - stacks[-1][0].bottom
    rz_x = driver_x + driver.width / 2 + rz_space - rz_box.left
    rz_y = row_origin + (driver.finger - RZ_L) / 2
    canvas.place(resistor, db.DTrans(rz_x, rz_y))
    pads = canvas.shapes(resistor, METAL1)
    pads = sorted(pads, key=lambda box: box.bottom)
    dbu = canvas.layout.dbu
    low = rz_y + pads[0].center().y * dbu
    high = rz_y + pads[-1].center().y * dbu
    middle = rz_x + pads[0].center().x * dbu
    columns = max(1, int((RZ_W - 0.4) / 0.41))
    canvas.via("Metal1", "Metal2", middle, low, columns=columns, rows=1)
    canvas.via("Metal1", "Metal2", middle, high, columns=columns, rows=1)
    gate = row_origin + driver.gate_y("out1")
    canvas.box(METAL2, middle - 0.4, gate, middle + 0.4, low + 0.15)
    router.strap("zero", high, middle, middle, width=0.6)

    # ---- clamp beside Rz --------------------------------------------------------
    # Its Activ is level with the top of the driver's, so that its source reaches
    # the driver's body tie and its gate strap clears the driver's out1 strap.
    clamp_x = rz_x + rz_box.right + rz_space + clamp.width / 2
    clamp.draw(router, clamp_x, row_origin + driver.finger - clamp.finger, False)

    # ---- Cc on top --------------------------------------------------------------
    # The top plate (TopMetal1) is zero, the bottom plate (Metal5) is amp. The
    # PCell's top plate stops short of the MIM edge, so the zero bar reaches
    # 1 um over it.
    cc_y = y
    cc_x = -CC_W / 2
    canvas.place(capacitor, db.DTrans(cc_x, cc_y))
    tap_y = cc_y + 3.0
    bottom_x, top_x = trunks["amp"], trunks["zero"]
    canvas.box(METAL5, min(bottom_x - 1.0, cc_x), tap_y - 1.0, max(bottom_x + 1.0, cc_x), tap_y + 1.0)
    canvas.via("Metal3", "Metal5", bottom_x, tap_y, columns=3, rows=3)
    canvas.box(TOPMETAL1, min(top_x - 1.05, cc_x + CC_W - 1.0), tap_y - 1.1, max(top_x + 1.05, cc_x + CC_W), tap_y + 1.1)
    canvas.via("Metal3", "TopMetal1", top_x, tap_y, columns=3, rows=3, vt1_columns=2, vt1_rows=2)

    router.finish(reach={"amp": [tap_y], "zero": [tap_y]})

    # ---- port labels -----------------------------------------------------------
    for net in PORTS:
        ends = router.ends[net]
        canvas.label(net, trunks[net], (min(ends) + max(ends)) / 2)
    return canvas


def main():
    draw().write()


if __name__ == "__main__":
    main()
