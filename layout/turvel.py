# ----------------------------------------------------------------------------
# turvel.py    Turvel macro from the drawn leaves, with its LEF
# ----------------------------------------------------------------------------

import math
import sys

from canvas import METAL2, METAL3, METAL4, METAL5, METALS, ROOT, TEXT_DATATYPE, TOPMETAL1, Canvas, GDS_DIR, db

LEF_PATH = ROOT / "build" / "lef" / "turvel.lef"


# ----------------------------------------------------------------------------
# Grid and ring (um)
# ----------------------------------------------------------------------------
# Pin centres and the macro's size are multiples of 3.36 um, which is on both
# the 0.42 um and the 0.48 um routing pitches of Metal2 and Metal3, so a pin
# stays on a track in either orientation.

GRID       = 3.36
RING_W     = 3.0     # each ring, on Metal4 and Metal5 alike
RING_SPACE = 1.0     # vss ring outside, vdd ring inside
RING_GAP   = 2.0     # inner ring to the nearest cell
RINGS      = 2 * RING_W + RING_SPACE
PIN_DEPTH  = 2.0     # pin shape from the edge inwards
STITCH     = 10.0    # Via4 arrays along each ring
TAB_W      = 6.0     # vdd on TopMetal1 across the vss ring to the edge


# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The core stands on the right. The feedback string, bias_ref and the
# reservoir stack on the left, feedback and bias_ref turned so that their
# ports face the core across a channel, and the reservoir mirrored so that
# Riso faces it. The string's inn port sits level with the core's inn trunk.

LEFT_MARGIN  = 5.0     # room for the res via stack left of the reservoir
INN_HEIGHT   = 36.8    # inn above the core's origin, on its trunk
BIAS_GAP     = 4.0     # feedback to bias_ref, at least
CHANNEL_GAP  = 1.0     # column edge to the vref riser
TRACK_W      = 0.7
VSS_W        = 2.0     # channel vss, which carries the core's return
SPINE_W      = 4.0     # amp on Metal5
SPINE_GAP    = 2.0     # last track to the spine, spine to the core
CORE_RIGHT   = 2.0     # core edge to the inner ring
CC_BAR       = (252.0, 300.0)   # amp bar onto the Cc bottom plate, core y

# Core heights (its own y) of the links that do not follow a cell's port.
VSS_HOPS = [96.0, 130.0, 170.0, 204.0, 240.0]
AMP_HOPS = [218.0, 230.0]
VDD_HOPS = [8.0, 100.0, 160.0, 206.0]
VIN_Y    = 60.0

# Reservoir tie rows (its own y) that join the channel vss, clear of the
# Riso heads.
RESERVOIR_TIES = [4.7, 14.7, 44.7, 84.7, 94.7, 104.7, 114.7]

# Metal2 sheet resistance at the kit's worst extraction corner, for the
# estimate of the vref route.
METAL2_OHM_SQ = 0.103


def snap_up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

class Leaf:
    """A drawn leaf copied into the macro, with its ports by label."""

    def __init__(self, canvas, name):
        path = GDS_DIR / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"turvel.py: no {path}, draw the leaves first")
        source = db.Layout()
        source.read(str(path))
        top = source.cell(name)
        if top is None:
            sys.exit(f"turvel.py: {path} has no cell {name}")
        self.canvas = canvas
        self.name = name
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(top)
        self.box = self.cell.dbbox()
        self.trans = db.DTrans()

    def label(self, net):
        """Metal and text of the port label, in the leaf's own um."""
        for name, (layer, _) in METALS.items():
            for shape in self.cell.shapes(self.canvas.layout.layer(layer, TEXT_DATATYPE)).each():
                if shape.is_text() and shape.text_string == net:
                    return name, shape.dtext
        sys.exit(f"turvel.py: {self.name} has no port {net} on metal")

    def port(self, net):
        """Box of the merged metal under the port label, in the leaf's own um."""
        layout = self.canvas.layout
        metal, text = self.label(net)
        point = db.DPoint(text.x, text.y).to_itype(layout.dbu)
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*METALS[metal]))).merged()
        for polygon in region.each():
            if polygon.inside(point):
                return polygon.bbox().to_dtype(layout.dbu)
        sys.exit(f"turvel.py: the {net} label of {self.name} lies on no {metal}")

    def place(self, trans):
        self.trans = trans
        self.canvas.place(self.cell, trans)

    def placed(self, box):
        return self.trans * box

    def outline(self):
        return self.trans * self.box


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Macro:
    def __init__(self):
        self.canvas = Canvas("turvel")
        self.pins = []      # (net, metal, box, use, direction)

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1, x2, y2)

    def dbox(self, layer, box):
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)

    def via(self, bottom, top, x, y, columns=2, rows=1, **more):
        self.canvas.via(bottom, top, x, y, columns=columns, rows=rows, **more)

    def vertical(self, layer, x, y1, y2, width=TRACK_W):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def horizontal(self, layer, y, x1, x2, width=TRACK_W):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def pin(self, net, metal, box, use, direction):
        self.pins.append((net, metal, box, use, direction))
        self.canvas.label(net, box.center().x, box.center().y, metal=metal)


def draw():
    macro = Macro()
    canvas = macro.canvas
    core = Leaf(canvas, "opamp")
    feedback = Leaf(canvas, "feedback")
    bias = Leaf(canvas, "bias_ref")
    reservoir = Leaf(canvas, "reservoir")

    # ---- feedback, turned so that its ports face right ----------------------
    # R270 takes a leaf's (x, y) to (y, -x): its top edge becomes its right
    # edge, and a port at x lies at -x.
    inset = RINGS + RING_GAP
    column_left = inset + LEFT_MARGIN
    column_right = column_left + reservoir.box.width()
    inn_local = feedback.port("inn")
    core_y = max(inset - core.box.bottom, inset + feedback.box.right - inn_local.center().x - INN_HEIGHT)
    feedback_dy = core_y + INN_HEIGHT + inn_local.center().x
    feedback.place(db.DTrans(3, False, column_right - feedback.box.top, feedback_dy))

    # ---- bias_ref above it, turned the same way -------------------------------
    # The gap is chosen so that enable, which leaves on the left, is on a track.
    enable_local = bias.port("enable")
    bias_bottom = feedback.outline().top + BIAS_GAP
    bias_dy = bias_bottom + bias.box.right
    enable_y = bias_dy - enable_local.center().x
    bias_dy += snap_up(enable_y) - enable_y
    bias.place(db.DTrans(3, False, column_right - bias.box.top, bias_dy))

    # ---- reservoir, mirrored, its top level with the core's ------------------
    res_label = reservoir.label("res")[1]
    top = core_y + core.box.top
    reservoir_dy = top - reservoir.box.top
    reservoir_dy -= (reservoir_dy + res_label.y) - math.floor((reservoir_dy + res_label.y) / GRID) * GRID
    reservoir.place(db.DTrans(2, True, column_right + reservoir.box.left, reservoir_dy))

    # ---- channel ---------------------------------------------------------------
    # vref comes down on a wide Metal2 riser. Five Metal3 tracks carry vbn,
    # vss, vbnc, vbpc and sleep, so that vss lies between vbn and the other
    # bias lines. Below the inn shields the same tracks carry the string's vss
    # and vdd down to the ring and range down to its pin. amp runs on Metal5
    # beside the core.
    vref_x = snap_up(column_right + CHANNEL_GAP + 3.0)
    t3 = snap_up(vref_x + 3.0 + 1.0 + TRACK_W / 2 + 2 * (TRACK_W / 2 + 0.6 + VSS_W / 2))
    t2 = t3 - (TRACK_W / 2 + 0.6 + VSS_W / 2)
    t1 = t2 - (TRACK_W / 2 + 0.6 + VSS_W / 2)
    t4 = t3 + TRACK_W + 0.6
    t5 = t4 + TRACK_W + 0.6
    spine_left = t5 + TRACK_W / 2 + SPINE_GAP
    spine_x = spine_left + SPINE_W / 2
    core_left = spine_left + SPINE_W + SPINE_GAP
    core_dx = core_left - core.box.left
    core.place(db.DTrans(core_dx, core_y))

    # ---- size ------------------------------------------------------------------
    width = snap_up(core_dx + core.box.right + CORE_RIGHT + RINGS)
    height = snap_up(max(core_y + core.box.top, reservoir.outline().top) + RING_GAP + RINGS)

    # ---- supply rings ------------------------------------------------------------
    # vss runs outside and vdd inside, each on Metal4 and Metal5 joined by Via4
    # arrays, so that both can be reached from above. vdd reaches the edge on
    # TopMetal1 tabs across the vss ring.
    def ring(offset, net, use):
        outer = db.DBox(offset, offset, width - offset, height - offset)
        inner = outer.enlarged(-RING_W, -RING_W)
        band = db.Region(outer.to_itype(0.001)) - db.Region(inner.to_itype(0.001))
        for metal in (METAL4, METAL5):
            for polygon in band.each():
                canvas.top.shapes(canvas.layout.layer(*metal)).insert(polygon)
        middle = offset + RING_W / 2
        sides = [db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + RING_W),
                 db.DBox(outer.left, outer.top - RING_W, outer.right, outer.top),
                 db.DBox(outer.left, outer.bottom + RING_W, outer.left + RING_W, outer.top - RING_W),
                 db.DBox(outer.right - RING_W, outer.bottom + RING_W, outer.right, outer.top - RING_W)]
        for metal in ("Metal4", "Metal5"):
            for side in sides:
                macro.pins.append((net, metal, side, use, "INOUT"))
        for y in (middle, height - middle):
            for index in range(int((width - 2 * middle) // STITCH)):
                macro.via("Metal4", "Metal5", middle + STITCH * (index + 0.5), y, columns=6, rows=5)
        for x in (middle, width - middle):
            for index in range(int((height - 2 * middle) // STITCH)):
                macro.via("Metal4", "Metal5", x, middle + STITCH * (index + 0.5), columns=5, rows=6)
        return middle

    vss_ring = ring(0.0, "vss", "GROUND")
    vdd_ring = ring(RING_W + RING_SPACE, "vdd", "POWER")
    canvas.label("vss", width / 2, vss_ring, metal="Metal4")
    tab_x = snap(core_dx)
    for y in (0.0, height - RINGS):
        tab = db.DBox(tab_x - TAB_W / 2, y, tab_x + TAB_W / 2, y + RINGS)
        macro.dbox(TOPMETAL1, tab)
        macro.via("Metal5", "TopMetal1", tab_x, vdd_ring if y == 0 else height - vdd_ring, columns=1, rows=1,
                  vt1_columns=4, vt1_rows=2)
        macro.pins.append(("vdd", "TopMetal1", tab, "POWER", "INOUT"))
    canvas.label("vdd", tab_x, RING_W / 2, metal="TopMetal1")

    # ---- feedback ports --------------------------------------------------------
    amp_band, vref_band, inn_band, range_band, vdd_band, vss_band = (
        feedback.placed(feedback.port(net)) for net in ["amp", "vref", "inn", "range", "vdd", "vss"])

    # vref: the riser widens into a Metal2 column down to the pin
    macro.box(METAL2, column_right - 0.1, vref_band.bottom, vref_x + 3.0, vref_band.top)
    macro.box(METAL2, vref_x - 3.0, 0, vref_x + 3.0, vref_band.top)
    macro.pin("vref", "Metal2", db.DBox(vref_x - 3.0, 0, vref_x + 3.0, PIN_DEPTH), "ANALOG", "INPUT")
    vref_squares = (vref_band.top - 0) / 6.0 + (vref_x + 3.0 - column_right) / vref_band.height()

    # range: track 3 down to its pin
    macro.box(METAL3, column_right - 0.1, range_band.bottom, t3 + TRACK_W / 2, range_band.top)
    macro.box(METAL3, t3 - TRACK_W / 2, 0, t3 + TRACK_W / 2, range_band.top)
    macro.pin("range", "Metal3", db.DBox(t3 - TRACK_W / 2, 0, t3 + TRACK_W / 2, PIN_DEPTH), "SIGNAL", "INPUT")

    # string vss: track 1 down under the vdd ring into the vss ring
    macro.box(METAL3, column_right - 0.1, vss_band.bottom, t1 + TRACK_W / 2, vss_band.top)
    macro.box(METAL3, t1 - TRACK_W / 2, vss_ring - 1.0, t1 + TRACK_W / 2, vss_band.top)
    macro.via("Metal3", "Metal4", t1, vss_ring, columns=1, rows=3)

    # string vdd: track 2 down into the vdd ring
    macro.box(METAL3, column_right - 0.1, vdd_band.bottom, t2 + TRACK_W / 2, vdd_band.top)
    macro.box(METAL3, t2 - TRACK_W / 2, vdd_ring - 1.0, t2 + TRACK_W / 2, vdd_band.top)
    macro.via("Metal3", "Metal4", t2, vdd_ring, columns=1, rows=3)

    # inn: straight on Metal4 to the core's inn trunk, vss lines either side
    inn_y = inn_band.center().y
    inn_trunk = core.placed(core.port("inn"))
    if not inn_trunk.bottom + 0.5 < inn_y < inn_trunk.top - 0.5:
        sys.exit(f"turvel.py: inn at {inn_y:.2f} um misses the core's inn trunk")
    macro.box(METAL4, column_right - 0.1, inn_band.bottom, inn_trunk.right, inn_band.top)
    macro.via("Metal3", "Metal4", inn_trunk.center().x, inn_y, columns=1, rows=2)
    shield_top = inn_band.top + 0.5 + TRACK_W / 2
    shield_bottom = inn_band.bottom - 0.5 - TRACK_W / 2
    for y in (shield_bottom, shield_top):
        macro.horizontal(METAL4, y, column_right + 0.5, core_left - 1.0)
        macro.via("Metal3", "Metal4", t2, y, columns=2, rows=1)

    # amp: a Metal2 stub across to the spine
    amp_y = amp_band.center().y
    macro.box(METAL2, column_right - 0.1, amp_band.bottom, spine_x + 1.0, amp_band.top)
    macro.via("Metal2", "Metal5", spine_x, amp_y, columns=3, rows=3)

    # ---- bias_ref ports ---------------------------------------------------------
    # The trunks leave the cell's right edge on Metal3 and rise to Metal4. vbp
    # runs straight across the core to its trunk.
    core_port = {net: core.placed(core.port(net)) for net in ["vbn", "vbnc", "vbpc", "vbp", "sleep", "vss", "amp",
                                                                  "vdd", "inp"]}
    via_x = column_right + 0.8
    for net, track in [("vbn", t1), ("vbnc", t3), ("vbpc", t4), ("sleep", t5), ("vbp", None)]:
        band = bias.placed(bias.port(net))
        y = band.center().y
        macro.box(METAL3, band.right - 0.1, band.bottom, via_x + 0.45, band.top)
        macro.via("Metal3", "Metal4", via_x, y, columns=2, rows=1)
        if track is None:
            target = core_port[net]
            if not target.bottom + 0.5 < y < target.top - 0.5:
                sys.exit(f"turvel.py: {net} at {y:.2f} um misses the core's trunk")
            macro.horizontal(METAL4, y, via_x, target.center().x)
            macro.via("Metal3", "Metal4", target.center().x, y, columns=1, rows=2)
            continue
        macro.horizontal(METAL4, y, via_x, track)
        macro.via("Metal3", "Metal4", track, y, columns=1, rows=2)
        target = core_port[net]
        target_y = target.center().y
        macro.vertical(METAL3, track, y, target_y)
        macro.via("Metal3", "Metal4", track, target_y, columns=1, rows=2)
        macro.horizontal(METAL4, target_y, track, target.center().x)
        macro.via("Metal3", "Metal4", target.center().x, target_y, columns=1, rows=2)

    # enable leaves to the left through bias_ref, between its supply lines
    enable_band = bias.placed(db.DBox(enable_local.left, bias.box.bottom - 0.1, enable_local.right,
                                      enable_local.top))
    macro.dbox(METAL3, enable_band)
    macro.box(METAL3, 0, enable_band.bottom, enable_band.left + 0.1, enable_band.top)
    macro.pin("enable", "Metal3", db.DBox(0, enable_band.bottom, PIN_DEPTH, enable_band.top), "SIGNAL", "INPUT")

    # bias_ref supplies leave to the left, vdd on Metal4 into its ring and vss
    # dropping to Metal3 under the vdd ring
    for net in ["vss", "vdd"]:
        local = bias.port(net)
        band = bias.placed(db.DBox(local.left, bias.box.bottom - 0.1, local.right, local.bottom + 0.1))
        y = band.center().y
        if net == "vdd":
            macro.box(METAL4, vdd_ring, band.bottom, band.right, band.top)
            continue
        stack_x = RINGS + 1.0
        macro.box(METAL4, stack_x - 0.35, band.bottom, band.right, band.top)
        macro.via("Metal3", "Metal4", stack_x, y, columns=1, rows=2)
        macro.horizontal(METAL3, y, vss_ring, stack_x)
        macro.via("Metal3", "Metal4", vss_ring, y, columns=2, rows=1)

    # ---- channel vss --------------------------------------------------------------
    vss_bottom = shield_bottom - TRACK_W
    macro.box(METAL3, t2 - VSS_W / 2, vss_bottom, t2 + VSS_W / 2, height - vss_ring + 1.0)
    for x in (t2 - 0.5, t2 + 0.5):
        macro.via("Metal3", "Metal4", x, height - vss_ring, columns=1, rows=3)
    vss_trunk = core_port["vss"]
    for y in VSS_HOPS:
        y += core_y
        if not vss_trunk.bottom + 0.5 < y < vss_trunk.top - 0.5:
            sys.exit(f"turvel.py: vss hop at {y:.2f} um misses the core's vss trunk")
        macro.horizontal(METAL4, y, t2, vss_trunk.center().x)
        macro.via("Metal3", "Metal4", t2, y, columns=2, rows=1)
        macro.via("Metal3", "Metal4", vss_trunk.center().x, y, columns=1, rows=2)

    # reservoir ties to the channel vss on Metal4, across Riso
    tie_label = reservoir.label("vss")[1]
    tie_x = reservoir.trans * db.DPoint(tie_label.x, tie_label.y)
    for local_y in RESERVOIR_TIES:
        y = reservoir_dy + local_y
        macro.box(METAL4, tie_x.x - 0.35, y - 0.35, t2, y + 0.35)
        macro.via("Metal3", "Metal4", t2, y, columns=2, rows=1)

    # ---- amp spine ------------------------------------------------------------------
    cc_bottom, cc_top = (core_y + y for y in CC_BAR)
    macro.box(METAL5, spine_left, amp_y - 1.0, spine_left + SPINE_W, cc_top)
    plate_left = core_dx - 26.2
    macro.box(METAL5, spine_left, cc_bottom, plate_left, cc_top)

    # reservoir's Riso head up to Metal5 and across to the spine
    head = reservoir.placed(reservoir.port("amp"))
    head_y = head.center().y
    macro.via("Metal3", "Metal5", head.center().x, head_y, columns=6, rows=2)
    macro.box(METAL5, head.left + 0.4, head_y - 1.0, spine_left + 0.1, head_y + 1.0)

    # spine down to the core's amp trunk
    amp_trunk = core_port["amp"]
    for y in AMP_HOPS:
        y += core_y
        macro.via("Metal4", "Metal5", spine_x, y, columns=2, rows=2)
        macro.horizontal(METAL4, y, spine_x, amp_trunk.center().x)
        macro.via("Metal3", "Metal4", amp_trunk.center().x, y, columns=1, rows=2)

    # ---- res: the reservoir's tab down to a Metal3 pin ---------------------------
    res_y = reservoir_dy + res_label.y
    res_tab = reservoir.trans * db.DPoint(res_label.x + 1.5, res_label.y)
    stack_x = res_tab.x - 3.0
    macro.box(TOPMETAL1, stack_x - 1.0, res_y - 2.5, res_tab.x + 1.0, res_y + 2.5)
    macro.via("Metal3", "TopMetal1", stack_x, res_y, columns=2, rows=4, vt1_columns=1, vt1_rows=2)
    macro.box(METAL3, 0, res_y - 1.5, stack_x + 0.35, res_y + 1.5)
    macro.pin("res", "Metal3", db.DBox(0, res_y - 1.5, PIN_DEPTH, res_y + 1.5), "ANALOG", "OUTPUT")

    # ---- core supply on the right ring ----------------------------------------------
    vdd_trunk = core_port["vdd"]
    for y in VDD_HOPS:
        y += core_y
        macro.horizontal(METAL3, y, vdd_trunk.center().x, width - vdd_ring)
        macro.via("Metal3", "Metal4", width - vdd_ring, y, columns=2, rows=1)

    # ---- vin on the right -------------------------------------------------------------
    inp = core_port["inp"]
    vin_y = snap(core_y + VIN_Y)
    stack_x = vdd_trunk.right + 1.0
    macro.box(METAL3, stack_x - 0.35, vin_y - TRACK_W / 2, width, vin_y + TRACK_W / 2)
    macro.via("Metal3", "Metal4", stack_x, vin_y, columns=2, rows=1)
    macro.horizontal(METAL4, vin_y, inp.center().x, stack_x)
    macro.via("Metal3", "Metal4", inp.center().x, vin_y, columns=1, rows=2)
    macro.pin("vin", "Metal3", db.DBox(width - PIN_DEPTH, vin_y - TRACK_W / 2, width, vin_y + TRACK_W / 2),
              "ANALOG", "INPUT")

    macro.size = (width, height)
    macro.vref_squares = vref_squares
    return macro


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
# Every metal but a pin lies under an obstruction. On the signal pins' own
# layers the obstruction leaves a notch one spacing wider than the pin on
# either side. On the ring layers and TopMetal1 it stops at the inner ring,
# so that a chip's grid can drop vias onto both rings.

OBS_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
NOTCH      = 0.3
MIN_WIRE   = {"Metal2": 0.2, "Metal3": 0.2}


def check_access(macro, metal, obstruction):
    """A router must reach every signal pin from outside, on a track."""
    width, height = macro.size
    dbu = 0.001
    for net, pin_metal, box, use, _ in macro.pins:
        if use in ("POWER", "GROUND"):
            if min(box.width(), box.height()) < RING_W:
                sys.exit(f"turvel.py: supply pin {net} is narrower than the ring")
            continue
        if pin_metal not in ("Metal2", "Metal3"):
            sys.exit(f"turvel.py: pin {net} is on {pin_metal}, not Metal2 or Metal3")
        if pin_metal != metal:
            continue
        on_side = box.left <= 0 or box.right >= width
        on_end = box.bottom <= 0 or box.top >= height
        if not (on_side or on_end):
            sys.exit(f"turvel.py: pin {net} is not at the macro's edge")
        across = box.height() if on_side else box.width()
        centre = box.center().y if on_side else box.center().x
        if across < MIN_WIRE[pin_metal]:
            sys.exit(f"turvel.py: pin {net} is narrower than a {pin_metal} wire")
        if abs(centre / GRID - round(centre / GRID)) > 1e-6:
            sys.exit(f"turvel.py: pin {net} at {centre:.3f} um is off the routing pitch")
        if not (obstruction & db.Region(box.to_itype(dbu))).is_empty():
            sys.exit(f"turvel.py: the {metal} obstruction covers pin {net}")


def lef_rect(box):
    return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


def write_lef(macro):
    width, height = macro.size
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO turvel",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN turvel 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;"]
    nets = []
    for net, *_ in macro.pins:
        if net not in nets:
            nets.append(net)
    for net in nets:
        shapes = [(metal, box, use, direction) for name, metal, box, use, direction in macro.pins if name == net]
        lines += [f"  PIN {net}", f"    DIRECTION {shapes[0][3]} ;", f"    USE {shapes[0][2]} ;"]
        if shapes[0][2] in ("POWER", "GROUND"):
            lines.append("    SHAPE RING ;")
        lines.append("    PORT")
        for metal, box, *_ in shapes:
            lines += [f"      LAYER {metal} ;", f"        {lef_rect(box)}"]
        lines += ["    END", f"  END {net}"]

    dbu = 0.001
    whole = db.Region(db.DBox(0, 0, width, height).to_itype(dbu))
    inner = db.Region(db.DBox(RINGS, RINGS, width - RINGS, height - RINGS).to_itype(dbu))
    lines.append("  OBS")
    for metal in OBS_LAYERS:
        region = whole.dup()
        if metal in ("Metal4", "Metal5", "TopMetal1"):
            region = inner.dup()
        for net, pin_metal, box, use, _ in macro.pins:
            if pin_metal == metal and use not in ("POWER", "GROUND"):
                if box.left <= 0 or box.right >= width:
                    notch = db.DBox(box.left, box.bottom - NOTCH, box.right, box.top + NOTCH)
                else:
                    notch = db.DBox(box.left - NOTCH, box.bottom, box.right + NOTCH, box.top)
                region -= db.Region(notch.to_itype(dbu))
        lines.append(f"    LAYER {metal} ;")
        for polygon in region.merged().decompose_trapezoids_to_region().each():
            lines.append(f"      {lef_rect(polygon.bbox().to_dtype(dbu))}")
        check_access(macro, metal, region)
    lines += ["  END", "END turvel", "", "END LIBRARY", ""]
    LEF_PATH.parent.mkdir(parents=True, exist_ok=True)
    LEF_PATH.write_text("\n".join(lines))
    print(f"{LEF_PATH}: {len(nets)} pins")


def main():
    macro = draw()
    macro.canvas.write()
    write_lef(macro)
    width, height = macro.size
    ohms = macro.vref_squares * METAL2_OHM_SQ
    print(f"turvel: {width:.2f} x {height:.2f} um, {width * height:.0f} um2; "
          f"vref route {macro.vref_squares:.1f} squares of Metal2, {ohms:.2f} ohm")


if __name__ == "__main__":
    main()
