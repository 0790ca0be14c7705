# ----------------------------------------------------------------------------
# feedback.py    Feedback string, lead capacitor and range switches
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from canvas import METALS, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, POLY, THICK, TOPMETAL1, Canvas, db, um


# ----------------------------------------------------------------------------
# String
# ----------------------------------------------------------------------------
# One row of 18 bars: a dummy at each end and the two halves of every unit,
# mirrored about the row's centre so that each unit's centroid is the row's
# centre. Unit 8 takes the outer pair and unit 1 the inner pair, and units
# run left to right and right to left in turn, so that every tap joins two
# neighbouring bars at the top. The mid links between halves run along the
# bottom, the inner units on the outer tracks, so all eight are 82 um long.
#
# The dummies keep the etch of the end halves equal to that of the inner ones.
# Both ends of a dummy are on vss, so LVS drops them as shorted dummies.
#
# Link resistance, from the kit's typical 88 mohm/sq (Metal2, Metal3) and 9 ohm
# a Via1 or Via2 cut. Every half has an 8-cut head via (1.1 ohm) at each end
# and every unit has a mid link of 41 squares and two 16-cut corners (4.7 ohm),
# all alike, which moves no ratio. Seven tap links of 2.5 squares (0.22 ohm)
# lie between amp and the gain-8 sense point, which sits over the head of
# unit 1, and so does the amp riser (12 squares, 1.04 ohm). The vref riser is
# 6 um wide (4 squares, 0.35 ohm) and lies below that point. The gain-8 ratio
# then moves by (7 x 0.22 + 1.04 - 7 x 0.35) / 64 kohm, under 0.001 %, and the
# gain-2 ratio by (1.04 - 0.35) / 64 kohm, near 0.001 %.

HALF_W      = 4.0
HALF_L      = 61.64
SLOTS       = 18
PITCH       = 5.0     # bar to bar, and mid-link track to track
LINK_W      = 2.0
HEAD_CUTS   = 8
FIRST_TRACK = 3.5     # bottom head to the first mid-link track
VREF_W      = 6.0
RAIL_DROP   = 4.5     # last track to the vss rail


def tap_net(level):
    return {0: "vref", 8: "amp"}.get(level, f"tap{level}")


def arrangement():
    """Nets at the top heads and mid nets at the bottom heads, by slot."""
    top, bottom, track = {}, {}, {}
    for unit in range(1, 9):
        left = 9 - unit
        right = SLOTS - 1 - left
        entry, exit = (left, right) if unit % 2 == 0 else (right, left)
        top[entry], top[exit] = tap_net(unit), tap_net(unit - 1)
        bottom[left] = bottom[right] = f"mid{unit}"
        track[f"mid{unit}"] = left - 1
    return top, bottom, track


def centre(slot):
    return slot * PITCH + HALF_W / 2


# ----------------------------------------------------------------------------
# Switch block
# ----------------------------------------------------------------------------
# Block coordinates in um from its lower left. NMOS below with their gates
# up, PMOS above with their gates down, and the select lines in the channel
# between. inn runs up on Metal4 between the two transmission gates, clear of
# the select and range wiring.

BLOCK_X = 47.0
BLOCK_Y = 67.5

TIE_H    = 1.0
TIE_GAP  = 1.0
N_EDGE   = TIE_H + TIE_GAP + 2.0     # top of the NMOS Activ
P_EDGE   = N_EDGE + 4.6              # bottom of the PMOS Activ
NTAP_Y   = P_EDGE + 4.5 + 1.0
STRAP_W  = 0.6
SELECT_W = 0.8
TRUNK_W  = 0.8

SELECT = {"select_gain2": N_EDGE + 1.6, "select_gain8": N_EDGE + 2.8}
N_STRAP = {"tap": N_EDGE - 1.5, "inn": N_EDGE - 0.5}
P_STRAP = {"inn": P_EDGE + 1.2, "tap": P_EDGE + 3.3}

# columns
TAP4_X    = 0.0
GAIN2_X   = 1.2
INN_X     = 4.03
GAIN8_X   = 4.9
TAP1_X    = 7.9
BUFFER2_X = 9.0
RANGE_X   = 11.2
BUFFER1_X = 12.0
VDD_X     = 15.0
VSS_X     = 17.0


@dataclass
class Device:
    strips: list
    gates: list
    contact_y: float


def transistor(canvas, pmos, w, l, fingers, x, edge, above):
    """A MOS whose Activ starts at x and has edge on its gate side."""
    cell = canvas.variant("pmosHV" if pmos else "nmosHV", w=um(w), l=um(l), ng=fingers)
    if above:
        canvas.place(cell, db.DTrans(db.DTrans.M0, db.DVector(x, edge)))
        sign = 1
    else:
        canvas.place(cell, db.DTrans(x, edge))
        sign = -1
    strips = [x + box.center().x for box in canvas.dboxes(cell, METAL1)]
    fingers = [(x + box.left, x + box.right) for box in canvas.dboxes(cell, POLY)]
    gates = [(left + right) / 2 for left, right in fingers]

    # gate bar 0.15 um off the Activ
    canvas.box(POLY, fingers[0][0], edge + sign * 0.15, fingers[-1][1], edge + sign * 0.62)
    contact_y = edge + sign * 0.40
    for gate in gates:
        canvas.via("GatPoly", "Metal1", gate, contact_y, rows=1)
    canvas.box(METAL1, gates[0] - 0.13, contact_y - 0.13, gates[-1] + 0.13, contact_y + 0.13)
    return Device(strips, gates, contact_y)


def drop(canvas, device, gate, y):
    """Gate contact row down or up to a Metal2 line at y."""
    x = device.gates[gate]
    canvas.box(METAL1, x - 0.13, device.contact_y, x + 0.13, y + (0.35 if y > device.contact_y else -0.35))
    canvas.via("Metal1", "Metal2", x, y)


def stack(canvas, bottom, top, x, y, columns=1, rows=2):
    """A via_stack with a patch on each metal it passes through, for the minimum area."""
    canvas.via(bottom, top, x, y, columns=columns, rows=rows)
    names = list(METALS)
    for name in names[names.index(bottom) + 1:names.index(top)]:
        canvas.box(METALS[name], x - 0.3, y - 0.35, x + 0.3, y + 0.35)


def hline(canvas, layer, x1, x2, y, width):
    canvas.box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(canvas, layer, x, y1, y2, width):
    canvas.box(layer, x - width / 2, y1, x + width / 2, y2)


def switches(canvas, top_y, tap1_y, tap4_y):
    """Transmission gates and range buffer, with trunks from tap1_y, tap4_y and to top_y."""
    x0, y0 = BLOCK_X, BLOCK_Y

    def X(x):
        return x0 + x

    def Y(y):
        return y0 + y

    # ---- devices --------------------------------------------------------------
    gain2n = transistor(canvas, False, 4.0, 0.45, 2, X(GAIN2_X), Y(N_EDGE), True)
    gain8n = transistor(canvas, False, 4.0, 0.45, 2, X(GAIN8_X), Y(N_EDGE), True)
    buffer2n = transistor(canvas, False, 1.0, 0.45, 1, X(BUFFER2_X), Y(N_EDGE), True)
    buffer1n = transistor(canvas, False, 1.0, 0.45, 1, X(BUFFER1_X), Y(N_EDGE), True)
    gain2p = transistor(canvas, True, 9.0, 0.4, 2, X(GAIN2_X), Y(P_EDGE), False)
    gain8p = transistor(canvas, True, 9.0, 0.4, 2, X(GAIN8_X), Y(P_EDGE), False)
    buffer2p = transistor(canvas, True, 2.0, 0.4, 1, X(BUFFER2_X), Y(P_EDGE), False)
    buffer1p = transistor(canvas, True, 2.0, 0.4, 1, X(BUFFER1_X), Y(P_EDGE), False)

    # ---- ties, well and thick oxide -----------------------------------------------
    canvas.tie("ptap1", X(-0.6), Y(0.0), SLOTS * PITCH - 0.8, Y(TIE_H))
    canvas.tie("ntap1", X(-0.6), Y(NTAP_Y), X(VDD_X + 0.8), Y(NTAP_Y + TIE_H))
    canvas.box(NWELL, X(-1.6), Y(P_EDGE - 1.2), X(VDD_X + 1.8), Y(NTAP_Y + TIE_H + 1.0))
    canvas.box(THICK, X(GAIN2_X - 0.62), Y(N_EDGE - 2.0 - 0.62), X(BUFFER1_X + 1.13 + 0.62), Y(P_EDGE + 4.5 + 0.62))

    # ---- transmission gates ---------------------------------------------------------
    for device, tap, strap_y in ((gain2n, TAP4_X, N_STRAP), (gain8n, TAP1_X, N_STRAP),
                                 (gain2p, TAP4_X, P_STRAP), (gain8p, TAP1_X, P_STRAP)):
        outer, middle = device.strips[0::2], device.strips[1]
        for strip in outer:
            canvas.via("Metal1", "Metal2", strip, Y(strap_y["tap"]))
        canvas.via("Metal1", "Metal2", middle, Y(strap_y["inn"]))
        hline(canvas, METAL2, min(outer[0], X(tap)) - 0.4, max(outer[-1], X(tap)) + 0.4, Y(strap_y["tap"]), STRAP_W)
    for strap_y in (N_STRAP, P_STRAP):
        left, right = (gain2n, gain8n) if strap_y is N_STRAP else (gain2p, gain8p)
        hline(canvas, METAL2, left.strips[1] - 0.3, right.strips[1] + 0.3, Y(strap_y["inn"]), STRAP_W)
        stack(canvas, "Metal2", "Metal4", X(INN_X), Y(strap_y["inn"]), columns=2, rows=1)
        for tap in (TAP4_X, TAP1_X):
            canvas.via("Metal2", "Metal3", X(tap), Y(strap_y["tap"]), columns=2, rows=1)

    # gate drops, n at the left finger and p at the right one
    drop(canvas, gain2n, 0, Y(SELECT["select_gain2"]))
    drop(canvas, gain8n, 0, Y(SELECT["select_gain8"]))
    drop(canvas, gain2p, 1, Y(SELECT["select_gain8"]))
    drop(canvas, gain8p, 1, Y(SELECT["select_gain2"]))

    # ---- range buffer -----------------------------------------------------------------
    # Sources drop to their ties, drains join on Metal3, gates on Metal1.
    for device, tie_y in ((buffer2n, TIE_H / 2), (buffer1n, TIE_H / 2)):
        vline(canvas, METAL1, device.strips[0], Y(tie_y), Y(N_EDGE - 1.0), 0.16)
    for device in (buffer2p, buffer1p):
        vline(canvas, METAL1, device.strips[0], Y(P_EDGE + 2.0), Y(NTAP_Y + TIE_H / 2), 0.16)
    drains = {}
    for lower, upper, net in ((buffer2n, buffer2p, "select_gain8"), (buffer1n, buffer1p, "select_gain2")):
        x = (lower.strips[1] + upper.strips[1]) / 2
        stack(canvas, "Metal1", "Metal3", lower.strips[1], Y(N_EDGE - 0.5))
        stack(canvas, "Metal1", "Metal3", upper.strips[1], Y(P_EDGE + 1.0))
        vline(canvas, METAL3, x, Y(N_EDGE - 0.85), Y(P_EDGE + 1.35), 0.5)
        canvas.via("Metal2", "Metal3", x, Y(SELECT[net]), columns=1, rows=2)
        drains[net] = x
    for lower, upper in ((buffer2n, buffer2p), (buffer1n, buffer1p)):
        canvas.box(METAL1, lower.gates[0] - 0.13, lower.contact_y, lower.gates[0] + 0.13, upper.contact_y)
    buffer2_gate = buffer2n.gates[0]
    canvas.via("Metal1", "Metal2", buffer2_gate, Y(SELECT["select_gain2"]))
    buffer1_gate = buffer1n.gates[0]
    hline(canvas, METAL1, X(RANGE_X), buffer1_gate, Y(SELECT["select_gain8"]), 0.26)
    stack(canvas, "Metal1", "Metal3", X(RANGE_X), Y(SELECT["select_gain8"]))

    # ---- select lines -----------------------------------------------------------------
    hline(canvas, METAL2, gain2n.gates[0] - 0.4, drains["select_gain2"] + 0.4, Y(SELECT["select_gain2"]), SELECT_W)
    hline(canvas, METAL2, gain2p.gates[1] - 0.4, drains["select_gain8"] + 0.4, Y(SELECT["select_gain8"]), SELECT_W)

    # ---- trunks -----------------------------------------------------------------------
    vline(canvas, METAL3, X(TAP4_X), tap4_y - 1.0, Y(P_STRAP["tap"]) + 0.4, TRUNK_W)
    vline(canvas, METAL3, X(TAP1_X), tap1_y - 1.0, Y(P_STRAP["tap"]) + 0.4, TRUNK_W)
    vline(canvas, METAL4, X(INN_X), Y(N_STRAP["inn"]) - 0.4, top_y, TRUNK_W)
    vline(canvas, METAL3, X(RANGE_X), Y(SELECT["select_gain8"]) - 0.4, top_y, TRUNK_W)
    stack(canvas, "Metal1", "Metal3", X(VDD_X), Y(NTAP_Y + TIE_H / 2), columns=2, rows=1)
    vline(canvas, METAL3, X(VDD_X), Y(NTAP_Y), top_y, TRUNK_W)
    stack(canvas, "Metal1", "Metal3", X(VSS_X), Y(TIE_H / 2), columns=2, rows=1)
    vline(canvas, METAL3, X(VSS_X), Y(0.0), top_y, TRUNK_W)
    return {"inn": (X(INN_X), "Metal4"), "range": (X(RANGE_X), "Metal3"),
            "vdd": (X(VDD_X), "Metal3"), "vss": (X(VSS_X), "Metal3")}


# ----------------------------------------------------------------------------
# Lead capacitor
# ----------------------------------------------------------------------------
# Above units 8 to 5 on the left, clear of the bars. The bottom plate
# (Metal5) is amp, the top plate (TopMetal1) is tap4.

LEAD_W = 22.8
LEAD_X = 10.0
LEAD_Y = 65.2
LEAD_TAB = 3.0       # tab height above the plate's lower edge
TAP4_VIA_X = 35.4


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw():
    canvas = Canvas("feedback")
    top_nets, bottom_nets, tracks = arrangement()

    # ---- bars -----------------------------------------------------------------
    half = canvas.variant("rppd", w=um(HALF_W), l=um(HALF_L))
    heads = sorted(canvas.dboxes(half, METAL1), key=lambda box: box.bottom)
    low, high = heads[0].center().y, heads[-1].center().y
    for slot in range(SLOTS):
        canvas.place(half, db.DTrans(slot * PITCH, 0.0))
        for y in (low, high):
            canvas.via("Metal1", "Metal3" if slot in (0, SLOTS - 1) else "Metal2", centre(slot), y,
                       columns=HEAD_CUTS, rows=1)
    pad = heads[0].width() / 2 - 0.4
    link_low = high - 0.1
    link_high = link_low + LINK_W

    # ---- mid links ---------------------------------------------------------------
    for net, track in tracks.items():
        y = low - FIRST_TRACK - track * PITCH
        ends = [centre(slot) for slot, name in bottom_nets.items() if name == net]
        for x in ends:
            vline(canvas, METAL2, x, y - LINK_W / 2, low - 0.1, LINK_W)
            canvas.via("Metal2", "Metal3", x, y, columns=4, rows=4)
        hline(canvas, METAL3, min(ends) - LINK_W / 2, max(ends) + LINK_W / 2, y, LINK_W)
    last_track = low - FIRST_TRACK - (len(tracks) - 1) * PITCH

    # ---- tap links --------------------------------------------------------------
    sense = {}
    for level in range(1, 8):
        net = tap_net(level)
        slots = sorted(slot for slot, name in top_nets.items() if name == net)
        if slots[1] - slots[0] != 1:
            raise SystemExit(f"feedback.py: {net} joins bars {slots}, which are not neighbours")
        canvas.box(METAL2, centre(slots[0]) - pad, link_low, centre(slots[1]) + pad, link_high)
        sense[net] = slots
    link_y = (link_low + link_high) / 2

    # tap1 is sensed over the head of unit 1, tap4 at the middle of its link
    tap1_slot = next(slot for slot in sense["tap1"] if bottom_nets[slot] == "mid1")
    tap1_x = centre(tap1_slot)
    canvas.via("Metal2", "Metal3", tap1_x, link_y, columns=4, rows=4)
    canvas.box(METAL3, tap1_x - LINK_W / 2, link_low, BLOCK_X + TAP1_X + TRUNK_W / 2, link_high)
    tap4_x = sum(centre(slot) for slot in sense["tap4"]) / 2
    canvas.via("Metal2", "Metal3", tap4_x, link_y, columns=4, rows=4)
    tap4_y = LEAD_Y + 0.8
    vline(canvas, METAL3, tap4_x, link_low, tap4_y + LINK_W / 2, LINK_W)
    hline(canvas, METAL3, tap4_x - LINK_W / 2, BLOCK_X + TAP4_X + TRUNK_W / 2, tap4_y, LINK_W)

    # ---- lead capacitor ---------------------------------------------------------
    lead = canvas.variant("cmim", w=um(LEAD_W), l=um(LEAD_W))
    canvas.place(lead, db.DTrans(LEAD_X, LEAD_Y))
    tab_y = LEAD_Y + LEAD_TAB
    top_y = LEAD_Y + LEAD_W + 0.6
    amp_x = centre(next(slot for slot, name in top_nets.items() if name == "amp"))
    canvas.box(METAL5, amp_x - 0.8, tab_y - 1.0, LEAD_X + 1.0, tab_y + 1.0)
    canvas.via("Metal2", "Metal5", amp_x, tab_y, columns=3, rows=3)
    canvas.box(TOPMETAL1, LEAD_X + LEAD_W - 1.5, tab_y - 1.1, TAP4_VIA_X + 1.05, tab_y + 1.1)
    canvas.via("Metal3", "TopMetal1", TAP4_VIA_X, tab_y, columns=3, rows=3, vt1_columns=2, vt1_rows=2)
    vline(canvas, METAL3, TAP4_VIA_X, tap4_y - LINK_W / 2, tab_y + 0.5, LINK_W)

    # ---- amp and vref risers ------------------------------------------------------
    # The labels sit at the top ends, where the driver connects, so the risers
    # are part of the ratio.
    vline(canvas, METAL2, amp_x, link_low, top_y, LINK_W)
    vref_x = centre(next(slot for slot, name in top_nets.items() if name == "vref"))
    vline(canvas, METAL2, vref_x, link_low, top_y, VREF_W)

    # ---- dummies and vss ----------------------------------------------------------
    # Each dummy's heads join on Metal3 along the bar. The left one reaches vss
    # through the rail under the tracks, the right one through the switch
    # block's substrate tie as well.
    rail_y = last_track - RAIL_DROP
    for slot in (0, SLOTS - 1):
        x = centre(slot)
        vline(canvas, METAL3, x, low - 0.1, high + 0.1, LINK_W)
        vline(canvas, METAL2, x, rail_y, low + 0.1, LINK_W)
    right = centre(SLOTS - 1)
    vline(canvas, METAL2, right, high - 0.1, BLOCK_Y + TIE_H / 2, LINK_W)
    canvas.via("Metal1", "Metal2", right, BLOCK_Y + TIE_H / 2, columns=HEAD_CUTS, rows=1)
    canvas.tie("ptap1", -0.2, rail_y - TIE_H / 2, SLOTS * PITCH - 0.8, rail_y + TIE_H / 2)
    hline(canvas, METAL2, -0.2, SLOTS * PITCH - 0.8, rail_y, LINK_W)
    for slot in range(1, SLOTS - 1, 2):
        canvas.via("Metal1", "Metal2", centre(slot) + PITCH / 2, rail_y, columns=HEAD_CUTS, rows=1)

    # ---- switch block -------------------------------------------------------------
    ports = switches(canvas, top_y, link_y, tap4_y)

    # ---- port labels --------------------------------------------------------------
    ports |= {"amp": (amp_x, "Metal2"), "vref": (vref_x, "Metal2")}
    for net, (x, metal) in ports.items():
        canvas.label(net, x, top_y - 1.0, metal)
    return canvas


def main():
    draw().write()


if __name__ == "__main__":
    main()
