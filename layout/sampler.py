# ----------------------------------------------------------------------------
# sampler.py    Sampling switch and hold capacitor drawn from PCells
# ----------------------------------------------------------------------------

import sys
from collections import defaultdict
from dataclasses import dataclass

from canvas import METAL1, METAL2, METAL3, METAL5, NWELL, POLY, THICK, TOPMETAL1, Canvas, db, um


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# W and L in um as the schematic gives them, with the source and drain nets of
# the strips from left to right. NMOS devices sit in the lower row and PMOS in
# the upper row. The dummies stand between the clock buffer and the switch,
# with the held trunk between them and the switch and res leaving on the far
# side. Every femtofarad from res to held moves the held sample by 0.25 mV for
# each volt that res moves during the hold.

@dataclass(frozen=True)
class Device:
    name: str
    pmos: bool
    w: float
    l: float
    fingers: int
    gate: str
    strips: tuple
    column: int


DEVICES = [
    Device("xm1",  False, 2.0,  0.45, 1, "sample",  ("vss", "track_b"),     0),
    Device("xm2",  True,  4.0,  0.40, 1, "sample",  ("vdd", "track_b"),     0),
    Device("xm3",  False, 1.0,  0.45, 1, "track_b", ("vss", "gate_n"),      1),
    Device("xm4",  True,  2.0,  0.40, 1, "track_b", ("vdd", "gate_n"),      1),
    Device("xm5",  False, 0.5,  0.45, 1, "vdd",     ("track_b", "gate_p"),  2),
    Device("xm6",  True,  1.0,  0.40, 1, "vss",     ("track_b", "gate_p"),  2),
    Device("xm9",  False, 2.0,  0.45, 1, "gate_p",  ("held", "held"),       3),
    Device("xm10", True,  6.0,  0.40, 1, "gate_n",  ("held", "held"),       3),
    Device("xm7",  False, 4.0,  0.45, 2, "gate_n",  ("res", "held", "res"), 4),
    Device("xm8",  True,  12.0, 0.40, 2, "gate_p",  ("res", "held", "res"), 4),
]

# N-wells by the columns that they hold, with the net of each well's tie. The
# switch xm8 and its dummy xm10 have wells of their own.
WELLS = [
    ("clock",  (0, 1, 2), "vdd"),
    ("dummy",  (3,),      "vdd"),
    ("switch", (4,),      "vdd"),
]

CAP_W = 51.6
CAP_L = 51.6


# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Columns and trunks from left to right. The well gaps hold the trunks and
# are 4 um or more, so that wells on different nets would still keep their
# nBuLay 3.2 um apart (NBL.c).

COLUMNS = [4.8, 7.4, 10.0, 18.9, 27.2]
TRUNKS = {
    "vss":     0.7,
    "sample":  2.0,
    "track_b": 13.6,
    "gate_n":  14.9,
    "gate_p":  16.2,
    "held":    23.05,
    "res":     31.2,
    "vdd":     32.5,
}

# Metal2 track levels in the three bands. Nets on one level never overlap
# along it.
NMOS_BAND = {"track_b": 0, "held": 0, "gate_n": 1, "gate_p": 2, "res": 2}
CHANNEL   = {"vdd": 0, "track_b": 1, "gate_p": 2, "gate_n": 3, "sample": 3, "vss": 4}
PMOS_BAND = {"track_b": 0, "held": 0, "gate_n": 1, "gate_p": 2, "res": 2}

PITCH       = 1.0    # Metal2 track pitch, two-cut vias on adjacent levels
TRACK_W     = 0.36
TRUNK_W     = 0.6
GATE_W      = 0.26   # Metal1 gate riser
BAND_GAP    = 0.9    # Activ edge to the first track of its band
CHANNEL_GAP = 1.35   # Activ edge to the first channel track, past the gate bar
RAIL_GAP    = 1.7    # substrate tie centre to the last NMOS track
TIE_GAP     = 1.1    # last PMOS track to the well tie centre
TIE_H       = 1.0
WELL_LEFT   = 1.2    # well beyond the PMOS Activ
WELL_RIGHT  = 1.6    # room for the tie riser on the right
WELL_BOTTOM = 1.12   # below the PMOS Activ, gate bar included
TIE_RISER   = 0.75   # tie riser beyond the PMOS Activ

NMOS_FINGER = max(device.w / device.fingers for device in DEVICES if not device.pmos)
PMOS_FINGER = max(device.w / device.fingers for device in DEVICES if device.pmos)

RAIL_Y    = 0.5
NMOS_TOP  = RAIL_Y + RAIL_GAP + PITCH * max(NMOS_BAND.values()) + BAND_GAP + NMOS_FINGER
PMOS_BASE = NMOS_TOP + 2 * CHANNEL_GAP + PITCH * max(CHANNEL.values())
TIE_Y     = PMOS_BASE + PMOS_FINGER + BAND_GAP + PITCH * max(PMOS_BAND.values()) + TIE_GAP
HELD_Y    = TIE_Y + 2.8    # held via up to TopMetal1
CAP_X     = 2.6
CAP_Y     = HELD_Y + 2.2

PORTS = ["vdd", "vss", "res", "sample", "held"]


def nmos_level(net):
    return NMOS_TOP - NMOS_FINGER - BAND_GAP - PITCH * NMOS_BAND[net]


def channel_level(net):
    return NMOS_TOP + CHANNEL_GAP + PITCH * CHANNEL[net]


def pmos_level(net):
    return PMOS_BASE + PMOS_FINGER + BAND_GAP + PITCH * PMOS_BAND[net]


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

class Wires:
    """Metal2 tracks on fixed levels, joined by vertical Metal3 trunks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = defaultdict(list)
        self.ends = defaultdict(list)

    def tap(self, net, x, y):
        self.points[(net, y)].append(x)

    def reach(self, net, y):
        self.ends[net].append(y)

    def finish(self):
        segments = []
        for (net, y), xs in self.points.items():
            xs = xs + ([TRUNKS[net]] if net in TRUNKS else [])
            low, high = min(xs) - 0.35, max(xs) + 0.35
            for other, other_y, other_low, other_high in segments:
                if other_y == y and low < other_high + 0.6 and other_low < high + 0.6:
                    sys.exit(f"sampler.py: the tracks of {net} and {other} overlap at y = {y:.2f}")
            segments.append((net, y, low, high))
            self.canvas.box(METAL2, low, y - TRACK_W / 2, high, y + TRACK_W / 2)
            if net in TRUNKS:
                self.canvas.via("Metal2", "Metal3", TRUNKS[net], y, columns=2, rows=2)
                self.ends[net].append(y)
        for net, ends in self.ends.items():
            x = TRUNKS[net]
            self.canvas.box(METAL3, x - TRUNK_W / 2, min(ends) - 0.4, x + TRUNK_W / 2, max(ends) + 0.4)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The gate bar faces the channel between the rows. Strips run the other way,
# to their band's tracks, or to the row's tie when they carry its rail.

def draw_device(canvas, wires, device):
    cell = canvas.variant("pmosHV" if device.pmos else "nmosHV", w=um(device.w), l=um(device.l), ng=device.fingers)
    dbu = canvas.layout.dbu
    finger = device.w / device.fingers
    fingers = [(box.left * dbu, box.right * dbu) for box in canvas.shapes(cell, POLY)]
    strips = [box.center().x * dbu for box in canvas.shapes(cell, METAL1)]
    activ = canvas.dboxes(cell, (1, 0))[0]
    x0 = COLUMNS[device.column] - (fingers[0][0] + fingers[-1][1]) / 2
    y0 = PMOS_BASE if device.pmos else NMOS_TOP - finger
    canvas.place(cell, db.DTrans(x0, y0))

    # source and drain strips
    rail, edge, level = ("vdd", y0 + finger, pmos_level) if device.pmos else ("vss", y0, nmos_level)
    outward = 1 if device.pmos else -1
    for x, net in zip(strips, device.strips):
        x += x0
        end = (TIE_Y if device.pmos else RAIL_Y) if net == rail else level(net)
        canvas.box(METAL1, x - 0.08, edge - 0.2 * outward, x + 0.08, end)
        if net != rail:
            canvas.via("Metal1", "Metal2", x, end)
            wires.tap(net, x, end)

    # gate bar, 0.15 um from the Activ
    side = -outward
    gate_edge = y0 if device.pmos else y0 + finger
    canvas.box(POLY, x0 + fingers[0][0], gate_edge + 0.15 * side, x0 + fingers[-1][1], gate_edge + 0.62 * side)
    for first, last in fingers:
        canvas.via("GatPoly", "Metal1", x0 + (first + last) / 2, gate_edge + 0.40 * side, rows=1)
    first, last = x0 + (fingers[0][0] + fingers[0][1]) / 2, x0 + (fingers[-1][0] + fingers[-1][1]) / 2
    canvas.box(METAL1, first - 0.13, gate_edge + 0.27 * side, last + 0.13, gate_edge + 0.53 * side)
    return (x0 + activ.left, x0 + activ.right), (first, last)


def draw_gates(canvas, wires, risers):
    """Gate risers across the channel, with one via to the net's track."""
    by_column = defaultdict(dict)
    for device in DEVICES:
        by_column[device.column]["p" if device.pmos else "n"] = device
    low, high = NMOS_TOP + 0.27, PMOS_BASE - 0.27
    for column, pair in by_column.items():
        nmos, pmos = pair["n"], pair["p"]
        x = COLUMNS[column]
        if nmos.gate == pmos.gate:
            canvas.box(METAL1, x - GATE_W / 2, low, x + GATE_W / 2, high)
            y = channel_level(nmos.gate)
            canvas.via("Metal1", "Metal2", x, y)
            wires.tap(nmos.gate, x, y)
            continue

        # Gates on two nets rise at the outer fingers. Where both devices
        # have one finger, the NMOS net's track must lie lower.
        (first, _), (_, last) = risers[nmos.name], risers[pmos.name]
        bottom, top = channel_level(nmos.gate), channel_level(pmos.gate)
        if last - first < 0.7 and bottom >= top:
            sys.exit(f"sampler.py: the gate risers of column {column} cross")
        canvas.box(METAL1, first - GATE_W / 2, low, first + GATE_W / 2, bottom + 0.35)
        canvas.box(METAL1, last - GATE_W / 2, top - 0.35, last + GATE_W / 2, high)
        for net, riser, y in ((nmos.gate, first, bottom), (pmos.gate, last, top)):
            canvas.via("Metal1", "Metal2", riser, y)
            wires.tap(net, riser, y)


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------

def draw():
    canvas = Canvas("sampler")
    wires = Wires(canvas)

    # ---- transistors ----------------------------------------------------------
    extents, risers = {}, {}
    for device in DEVICES:
        activ, risers[device.name] = draw_device(canvas, wires, device)
        extents[device.name] = (device, *activ)
    draw_gates(canvas, wires, risers)

    # thick gate oxide over each row, clear of the ties
    for pmos in (False, True):
        row = [(device, left, right) for device, left, right in extents.values() if device.pmos == pmos]
        tallest = max(device.w / device.fingers for device, _, _ in row)
        left, right = min(left for _, left, _ in row) - 0.62, max(right for _, _, right in row) + 0.62
        if pmos:
            canvas.box(THICK, left, PMOS_BASE - 0.96, right, PMOS_BASE + tallest + 0.62)
        else:
            canvas.box(THICK, left, NMOS_TOP - tallest - 0.62, right, NMOS_TOP + 0.96)

    # ---- wells and their ties -------------------------------------------------
    # Each tie is joined to its net's Metal2 line by a riser right of the
    # well's last PMOS. The vdd line runs over the ties themselves.
    lines = {"vdd": TIE_Y} | {net: pmos_level(net) for net in PMOS_BAND}
    for _, columns, net in WELLS:
        inside = [extents[device.name] for device in DEVICES if device.pmos and device.column in columns]
        left = min(left for _, left, _ in inside) - WELL_LEFT
        right = max(right for _, _, right in inside) + WELL_RIGHT
        canvas.box(NWELL, left, PMOS_BASE - WELL_BOTTOM, right, TIE_Y + TIE_H / 2 + 0.5)
        canvas.tie("ntap1", left + 0.5, TIE_Y - TIE_H / 2, right - 0.5, TIE_Y + TIE_H / 2)
        canvas.box(METAL1, left + 0.5, TIE_Y - 0.47, right - 0.5, TIE_Y + 0.47)
        x = max(right for _, _, right in inside) + TIE_RISER
        y = lines[net]
        if y != TIE_Y:
            canvas.box(METAL1, x - GATE_W / 2, min(y, TIE_Y) - 0.35, x + GATE_W / 2, max(y, TIE_Y))
        canvas.via("Metal1", "Metal2", x, y)
        wires.tap(net, x, y)

    # ---- substrate tie rail ---------------------------------------------------
    width = TRUNKS["vdd"] + 1.0
    canvas.tie("ptap1", 0.0, RAIL_Y - TIE_H / 2, width, RAIL_Y + TIE_H / 2)
    canvas.box(METAL1, 0.0, RAIL_Y - 0.47, width, RAIL_Y + 0.47)
    canvas.via("Metal1", "Metal3", TRUNKS["vss"], RAIL_Y, columns=2, rows=2)
    wires.reach("vss", RAIL_Y)

    # ---- hold capacitor -------------------------------------------------------
    # The top plate (TopMetal1) is held, reached from the held trunk just below
    # the capacitor. The bottom plate (Metal5) is vss, from the vss trunk left
    # of it.
    capacitor = canvas.variant("cmim", w=um(CAP_W), l=um(CAP_L))
    canvas.place(capacitor, db.DTrans(CAP_X, CAP_Y))
    held_x = TRUNKS["held"]
    canvas.via("Metal3", "TopMetal1", held_x, HELD_Y, columns=3, rows=3, vt1_columns=2, vt1_rows=2)
    canvas.box(TOPMETAL1, held_x - 1.05, HELD_Y - 1.05, held_x + 1.05, CAP_Y + 2.0)
    wires.reach("held", HELD_Y)

    bottom_y = CAP_Y + 3.0
    vss_x = TRUNKS["vss"]
    canvas.via("Metal3", "Metal5", vss_x, bottom_y, columns=3, rows=3)
    canvas.box(METAL5, vss_x - 0.6, bottom_y - 1.0, CAP_X, bottom_y + 1.0)
    wires.reach("vss", bottom_y)

    wires.finish()

    # ---- port labels ----------------------------------------------------------
    for net in PORTS:
        ends = wires.ends[net]
        canvas.label(net, TRUNKS[net], (min(ends) + max(ends)) / 2)
    return canvas


def main():
    draw().write()


if __name__ == "__main__":
    main()
