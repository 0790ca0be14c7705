# ----------------------------------------------------------------------------
# bias_ref.py    Beta-multiplier reference drawn from PCells
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass

from canvas import METAL1, METAL2, METAL3, METAL4, NWELL, POLY, THICK, Canvas, db, um


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# W and L in um as the schematic gives them, with the source and drain nets of
# the strips from left to right. The K = 4 pair stands as five 10 um units,
# B B A B B between two dummies, and the 1 : 1 mirror as A B B A of 4 um
# halves. LVS joins the parallel units into xmnb, xmpa and xmpb.

@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float
    fingers: int
    gate: str
    strips: tuple


CORE = [
    Device("dummy",   10.0, 2.0,  1, "vss",   ("vss", "vss")),
    Device("xmnb",    10.0, 2.0,  1, "ngate", ("pgate", "nsrc")),
    Device("xmnb",    10.0, 2.0,  1, "ngate", ("pgate", "nsrc")),
    Device("xmna",    10.0, 2.0,  1, "ngate", ("ngate", "vss")),
    Device("xmnb",    10.0, 2.0,  1, "ngate", ("nsrc", "pgate")),
    Device("xmnb",    10.0, 2.0,  1, "ngate", ("nsrc", "pgate")),
    Device("dummy",   10.0, 2.0,  1, "vss",   ("vss", "vss")),
    Device("xmsns",   16.0, 1.0,  2, "ngate", ("vss", "sense", "vss")),
    Device("xlbp",    5.0,  2.0,  1, "ngate", ("vss", "vbp")),
    Device("xlbpc",   5.0,  2.0,  1, "ngate", ("vss", "vbpc")),
    Device("xrbn",    3.0,  4.0,  1, "vbn",   ("vss", "vbn")),
    Device("xrbnc",   2.0,  1.0,  1, "vbnc",  ("nlift", "vbnc")),
    Device("xmskk",   1.0,  2.0,  1, "sense", ("vss", "pgate")),
    Device("xmshold", 1.0,  0.45, 1, "sleep", ("vss", "sense")),
]

MIRROR = [
    Device("dummy",   4.0,  2.0,  1, "vdd",   ("vdd", "vdd")),
    Device("xmpa",    4.0,  2.0,  1, "pgate", ("ngate", "vdd")),
    Device("xmpb",    4.0,  2.0,  1, "pgate", ("pgate", "vdd")),
    Device("xmpb",    4.0,  2.0,  1, "pgate", ("vdd", "pgate")),
    Device("xmpa",    4.0,  2.0,  1, "pgate", ("vdd", "ngate")),
    Device("dummy",   4.0,  2.0,  1, "vdd",   ("vdd", "vdd")),
    Device("xrbp",    4.0,  2.0,  1, "vbp",   ("vdd", "vbp")),
    Device("xlbn",    4.0,  2.0,  1, "pgate", ("vdd", "vbn")),
    Device("xlbnc",   4.0,  2.0,  1, "pgate", ("vdd", "vbnc")),
    Device("xrbpc",   2.0,  1.0,  1, "vbpc",  ("plift", "vbpc")),
]

STARTUP = [
    Device("xmscut",  1.0,  0.4,  1, "sleep", ("vdd", "spsw")),
    Device("xmspu",   0.5,  40.0, 1, "vss",   ("spsw", "sense")),
    Device("xmrdp",   0.5,  5.0,  1, "trip",  ("vdd", "ready")),
    Device("xmslp",   2.0,  0.4,  1, "ready", ("vdd", "sleep")),
]

ENABLE_P = [
    Device("xmstp1",  1.0,  20.0, 1, "enable", ("vdd", "stp")),
    Device("xmstp2",  2.0,  2.0,  1, "enable", ("stp", "trip")),
    Device("xmstp3",  0.3,  20.0, 1, "sleep",  ("stp", "vss")),
    Device("xmawp",   2.0,  0.4,  1, "sleep",  ("vdd", "awake")),
    Device("xmoffpg", 2.0,  0.4,  1, "awake",  ("vdd", "pgate")),
    Device("xmoffbp", 4.0,  0.4,  1, "awake",  ("vdd", "vbp")),
    Device("xmoffpc", 2.0,  0.4,  1, "awake",  ("vdd", "vbpc")),
]

ENABLE_N = [
    Device("xmstn1",  0.5,  20.0, 1, "enable", ("vss", "stn")),
    Device("xmstn2",  1.0,  2.0,  1, "enable", ("stn", "trip")),
    Device("xmstn3",  0.3,  20.0, 1, "sleep",  ("stn", "vdd")),
    Device("xmawn",   1.0,  0.45, 1, "sleep",  ("vss", "awake")),
    Device("xmoffng", 1.0,  0.45, 1, "sleep",  ("vss", "ngate")),
    Device("xmoffbn", 2.0,  0.45, 1, "sleep",  ("vss", "vbn")),
    Device("xmoffnc", 1.0,  0.45, 1, "sleep",  ("vss", "vbnc")),
]

BUFFER_N = [
    Device("xmrdn",   0.5,  10.0, 1, "trip",   ("vss", "ready")),
    Device("xmsln",   1.0,  0.45, 1, "ready",  ("vss", "sleep")),
]

# Rows from the bottom up, with the side their gates face. The start-up row
# shares the mirror row's well tie and the buffer row the top row's substrate
# tie. The Schmitt trigger, its buffer and the pull switches sit at the top,
# away from the core, with the buffer's PMOS half in the start-up row.
ROWS = [
    ("core",     False, CORE,     "up"),
    ("mirror",   True,  MIRROR,   "down"),
    ("startup",  True,  STARTUP,  "up"),
    ("enable_p", True,  ENABLE_P, "down"),
    ("enable_n", False, ENABLE_N, "down"),
    ("buffer_n", False, BUFFER_N, "up"),
]
SHARED_TIES = {"startup": "mirror", "buffer_n": "enable_n"}


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Straight rppd bars in series, joined at alternate ends by Metal1, so that
# each bar is a plain rppd of the schematic's length. Both ends of each
# resistor come out at the left, and the core resistor lies next to the core
# row. Nets from the top bar down.

RESISTORS = [
    ("xrcore", 1.0, 30.5, ["nsrc", "nsrc1", "vss"]),
    ("xrnc",   0.5, 50.0, ["nlift", "nlift1", "nlift2", "nlift3", "nlift4", "nlift5", "vss"]),
    ("xrpc",   0.5, 47.5, ["vdd", "plift1", "plift2", "plift3", "plift4", "plift5", "plift6", "plift7", "plift"]),
]


# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

EDGE        = 1.0     # tie end to the first Activ
UNIT_GAP    = 1.0     # Activ to Activ in a row
PITCH       = 1.0     # Metal2 track pitch
TRACK_W     = 0.7     # as tall as the via pads, which leaves no notch between them
TRACK_END   = 0.45    # track beyond its outer via centres
TRACK_SPACE = 0.3     # track end to track end on one level
BAND_GAP    = 0.9     # Activ edge to the first strip track
GATE_GAP    = 1.35    # Activ edge to the first gate track, past the gate bar
RAIL_GAP    = 1.2     # last strip track to the tie centre
TIE_H       = 1.0
CHANNEL_GAP = 1.0     # between the last gate tracks of facing rows
WELL_GAP    = 1.3     # well tie edge to the next row's first gate track
BAR_GAP     = 0.9     # rppd body to body, SalBlock 0.5 apart
BANK_GAP    = 1.2     # top bar to the core row's tie, EXTBlock 1.0 away
SLOT_PITCH  = 1.2     # Metal3 trunk slots
SLOT_FIRST  = 1.6
TRUNK_W     = 0.6
SUPPLY_W    = 1.2     # Metal4 vdd and vss trunks
SUPPLIES    = ("vdd", "vss")

PORTS = ["vdd", "vss", "enable", "vbp", "vbpc", "vbnc", "vbn", "sleep"]

# Inner nets that the benches probe, labelled so that they keep their names
# in a faulted layout too.
PROBED = ["ngate", "pgate", "nsrc", "sense", "nlift", "plift", "awake"]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row's Activs line up on the gate side. Strips run away from the gates to
# their band's tracks, or to the row's tie when they carry its body net, and
# each gate rises from its bar to a track of the gate band.

class Row:
    def __init__(self, canvas, name, pmos, devices, facing):
        self.canvas = canvas
        self.name = name
        self.pmos = pmos
        self.body = "vdd" if pmos else "vss"
        self.devices = devices
        self.side = 1 if facing == "up" else -1
        self.cells = [canvas.variant("pmosHV" if pmos else "nmosHV", w=um(device.w), l=um(device.l),
                                     ng=device.fingers) for device in devices]
        self.height = max(device.w / device.fingers for device in devices)
        self.taps = {"strip": defaultdict(list), "gate": defaultdict(list)}
        self.placed = []

        dbu = canvas.layout.dbu
        x = EDGE
        for device, cell in zip(devices, self.cells):
            activ = canvas.dboxes(cell, (1, 0))[0]
            strips = [x + box.center().x * dbu for box in canvas.shapes(cell, METAL1)]
            fingers = [(x + box.left * dbu, x + box.right * dbu) for box in canvas.shapes(cell, POLY)]
            centres = [(left + right) / 2 for left, right in fingers]
            riser = (centres[0] + centres[-1]) / 2
            self.placed.append((device, cell, x, strips, centres, riser))
            for strip, net in zip(strips, device.strips):
                if net != self.body:
                    self.taps["strip"][net].append(strip)
            self.taps["gate"][device.gate].append(riser)
            x += activ.width() + UNIT_GAP
        self.right = x - UNIT_GAP

    def levels(self, band):
        return self.tracks[band].count

    def place(self, gate_y, tie_y):
        """Fix the row's heights from its gate edge and tie centre."""
        self.gate_y = gate_y
        self.tie_y = tie_y
        far = gate_y - self.side * self.height
        self.strip_y = lambda level: far - self.side * (BAND_GAP + PITCH * level)
        self.gate_track_y = lambda level: gate_y + self.side * (GATE_GAP + PITCH * level)

    def draw(self):
        canvas, side = self.canvas, self.side
        for device, cell, x, strips, centres, riser in self.placed:
            finger = device.w / device.fingers
            bottom = self.gate_y if side < 0 else self.gate_y - finger
            canvas.place(cell, db.DTrans(x, bottom))

            # source and drain strips
            edge = self.gate_y - side * finger
            for strip, net in zip(strips, device.strips):
                end = self.tie_y if net == self.body else self.strip_y(self.tracks["strip"].level[net])
                canvas.box(METAL1, strip - 0.08, edge + side * 0.2, strip + 0.08, end)
                if net != self.body:
                    canvas.via("Metal1", "Metal2", strip, end)

            # gate bar, 0.15 um off the Activ, and its riser
            gate = self.gate_y
            canvas.box(POLY, centres[0] - device.l / 2, gate + side * 0.15,
                       centres[-1] + device.l / 2, gate + side * 0.62)
            for centre in centres:
                canvas.via("GatPoly", "Metal1", centre, gate + side * 0.40, rows=1)
            canvas.box(METAL1, centres[0] - 0.13, gate + side * 0.27, centres[-1] + 0.13, gate + side * 0.53)
            end = self.gate_track_y(self.tracks["gate"].level[device.gate])
            canvas.box(METAL1, riser - 0.13, gate + side * 0.27, riser + 0.13, end + side * 0.35)
            canvas.via("Metal1", "Metal2", riser, end)

        # thick gate oxide, clear of the tie
        canvas.box(THICK, EDGE - 0.62, self.gate_y - side * (self.height + 0.62),
                   self.right + 0.62, self.gate_y + side * 0.96)


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

class Tracks:
    """Metal2 levels of one band, each net on the lowest level free along its span."""

    def __init__(self, spans):
        self.level = {}
        self.spans = spans
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            level = next((index for index, end in enumerate(ends) if end + TRACK_SPACE < low), len(ends))
            if level == len(ends):
                ends.append(None)
            ends[level] = high
            self.level[net] = level
        self.count = len(ends)


def spans(taps, trunks):
    result = {}
    for net, xs in taps.items():
        xs = xs + ([trunks[net]] if net in trunks else [])
        result[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
    return result


def assign_trunks(nets, width):
    """A Metal3 slot for each net, the free one nearest the middle of its taps."""
    free = [SLOT_FIRST + SLOT_PITCH * index for index in range(int((width - 2 * SLOT_FIRST) / SLOT_PITCH) + 1)]
    trunks = {}
    for net, xs in sorted(nets.items(), key=lambda item: (-len(item[1]), item[0])):
        xs = sorted(xs)
        middle = xs[len(xs) // 2]
        slot = min(free, key=lambda x: (abs(x - middle), x))
        free.remove(slot)
        trunks[net] = slot
    return trunks


# ----------------------------------------------------------------------------
# Resistor bank
# ----------------------------------------------------------------------------

def draw_bank(canvas, top):
    """Bars from the top down, with their terminal heads as (net, x, y)."""
    terminals = []
    y = top
    for _, w, l, nets in RESISTORS:
        bar = canvas.variant("rppd", w=um(w), l=um(l))
        heads = canvas.dboxes(bar, METAL1)
        ends = []
        for _ in nets[1:]:
            y -= w / 2
            trans = db.DTrans(db.DTrans.R90, db.DVector(EDGE + l, y - w / 2))
            canvas.place(bar, trans)
            ends.append(sorted((trans * box for box in heads), key=lambda box: box.left))
            y -= w / 2 + BAR_GAP

        # joins at alternate ends, right first
        for index in range(len(ends) - 1):
            side = 1 if index % 2 == 0 else 0
            upper, lower = ends[index][side], ends[index + 1][side]
            canvas.box(METAL1, upper.left, lower.center().y, upper.right, upper.center().y)
        first, last = ends[0][0], ends[-1][0]
        terminals.append((nets[0], first.center().x, first.center().y))
        terminals.append((nets[-1], last.center().x, last.center().y))
    return terminals


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw():
    canvas = Canvas("bias_ref")
    rows = [Row(canvas, name, pmos, devices, facing) for name, pmos, devices, facing in ROWS]
    named = {row.name: row for row in rows}
    width = max(row.right for row in rows) + EDGE

    # ---- trunks -------------------------------------------------------------
    bank_nets = {net for _, _, _, nets in RESISTORS for net in (nets[0], nets[-1])}
    places = defaultdict(set)
    xs = defaultdict(list)
    for row in rows:
        for band, taps in row.taps.items():
            for net, points in taps.items():
                places[net].add((row.name, band))
                xs[net] += points
    for net in bank_nets:
        places[net].add(("bank", net))
        xs[net].append(EDGE)
    for net in SUPPLIES:
        places[net].add(("ties", net))
        xs[net].append(width / 2)
    wanted = {net: points for net, points in xs.items()
              if len(places[net]) > 1 or net in PORTS or net in PROBED or net in SUPPLIES}
    trunks = assign_trunks(wanted, width)

    for row in rows:
        row.tracks = {band: Tracks(spans(taps, trunks)) for band, taps in row.taps.items()}

    # ---- heights, bottom up ---------------------------------------------------
    bank_top = 0.0
    y = bank_top + BANK_GAP + TIE_H / 2
    ties = []
    previous = None
    for row in rows:
        strips = max(row.levels("strip") - 1, 0) * PITCH
        gates = max(row.levels("gate") - 1, 0) * PITCH
        if row.side > 0:
            tie_y = named[SHARED_TIES[row.name]].tie_y if row.name in SHARED_TIES else y
            gate_y = tie_y + RAIL_GAP + strips + BAND_GAP + row.height
            row.place(gate_y, tie_y)
            y = gate_y + GATE_GAP + gates
        else:
            first = y + (CHANNEL_GAP if previous is not None and previous.side > 0 else WELL_GAP)
            gate_y = first + gates + GATE_GAP
            tie_y = gate_y + row.height + BAND_GAP + strips + RAIL_GAP
            row.place(gate_y, tie_y)
            y = tie_y + TIE_H / 2
        if row.name not in SHARED_TIES:
            ties.append(row)
        previous = row

    # ---- rows and ties ----------------------------------------------------------
    for row in rows:
        row.draw()
    for row in ties:
        kind = "ntap1" if row.pmos else "ptap1"
        canvas.tie(kind, 0.0, row.tie_y - TIE_H / 2, width, row.tie_y + TIE_H / 2)
        canvas.box(METAL1, 0.0, row.tie_y - 0.47, width, row.tie_y + 0.47)

    # one well over the PMOS rows
    wells = [row for row in rows if row.pmos]
    canvas.box(NWELL, -0.5, wells[0].gate_y - 1.0, width + 0.5, wells[-1].tie_y + TIE_H / 2 + 0.5)

    # ---- resistor bank -----------------------------------------------------------
    terminals = draw_bank(canvas, bank_top)

    # ---- wiring -------------------------------------------------------------------
    ends = defaultdict(list)

    def drop(net, y):
        """A via from Metal2 at y up to the net's trunk."""
        top = "Metal4" if net in SUPPLIES else "Metal3"
        canvas.via("Metal2", top, trunks[net], y, columns=2, rows=2)
        ends[net].append(y)

    for row in rows:
        for band, tracks in row.tracks.items():
            level_y = row.strip_y if band == "strip" else row.gate_track_y
            for net, (low, high) in tracks.spans.items():
                y = level_y(tracks.level[net])
                canvas.box(METAL2, low, y - TRACK_W / 2, high, y + TRACK_W / 2)
                if net in trunks:
                    drop(net, y)
    for row in ties:
        canvas.via("Metal1", "Metal4", trunks[row.body], row.tie_y, columns=2, rows=2)
        ends[row.body].append(row.tie_y)
    for net, x, y in terminals:
        canvas.via("Metal1", "Metal2", x, y, columns=1, rows=2)
        canvas.box(METAL2, min(x, trunks[net]) - 0.35, y - TRACK_W / 2, max(x, trunks[net]) + 0.35, y + TRACK_W / 2)
        drop(net, y)

    for net, x in trunks.items():
        low, high = min(ends[net]) - 0.4, max(ends[net]) + 0.4
        if net in SUPPLIES:
            canvas.box(METAL4, x - SUPPLY_W / 2, low, x + SUPPLY_W / 2, high)
        else:
            canvas.box(METAL3, x - TRUNK_W / 2, low, x + TRUNK_W / 2, high)

    # ---- labels -------------------------------------------------------------------
    for net in PORTS + PROBED:
        canvas.label(net, trunks[net], (min(ends[net]) + max(ends[net])) / 2,
                     metal="Metal4" if net in SUPPLIES else "Metal3")
    return canvas


def main():
    draw().write()


if __name__ == "__main__":
    main()
