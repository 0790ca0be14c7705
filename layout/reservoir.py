# ----------------------------------------------------------------------------
# reservoir.py    Riso and the four Cres MIMs drawn from PCells
# ----------------------------------------------------------------------------

from canvas import METAL1, METAL3, METAL5, TOPMETAL1, Canvas, db, um


# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------

RISO_W = 1.23
RISO_L = 19.8
CRES_W = 57.7
CRES_L = 57.7


# ----------------------------------------------------------------------------
# Spacings (um)
# ----------------------------------------------------------------------------

CRES_GAP     = 4.0     # MIM to MIM, filled on Metal5 and TopMetal1
PLATE_MARGIN = 0.6     # Metal5 around each MIM, as the PCell draws it
TIE_W        = 2.0     # substrate tie strip left of the array
TIE_GAP      = 1.6     # tie Activ to the array's Metal5 edge
TIE_PITCH    = 10.0    # tie vias up to Metal5
BAND_MARGIN  = 0.6     # Metal5 beyond the tie strip
RISO_GAP     = 1.4     # Riso's via stack to the Metal5 band
HEAD_REACH   = 1.6     # Metal1 from a Riso head out to its via stack
STRAP_W      = 5.0     # res on TopMetal1, Riso to the array and out to the port
PORT_REACH   = 4.0     # res tab beyond the array's Metal5


# ----------------------------------------------------------------------------
# Riso heads
# ----------------------------------------------------------------------------
# At the 0.25 mA peak of a full-scale step at amp, Riso carries 0.2 mA/um
# against the kit's 1.2 mA/um. Each head has a 1.1 um contact bar (about
# three contacts, 0.9 mA), 16 cuts on every level from Via1 to Via4 (6.4 mA)
# and 4 TopVia1 cuts at the res end (5.6 mA). The via stacks overhang the
# narrow head on Metal1, which the rules allow.

HEAD_COLUMNS   = 8
HEAD_ROWS      = 2
TOPVIA_COLUMNS = 4


# ----------------------------------------------------------------------------
# Reservoir
# ----------------------------------------------------------------------------

def draw():
    canvas = Canvas("reservoir")
    capacitor = canvas.variant("cmim", w=um(CRES_W), l=um(CRES_L))
    resistor = canvas.variant("rppd", w=um(RISO_W), l=um(RISO_L))
    pitch = CRES_W + CRES_GAP
    span = 2 * CRES_W + CRES_GAP
    middle = span / 2

    # ---- Cres, 2 x 2 -------------------------------------------------------
    for column in range(2):
        for row in range(2):
            canvas.place(capacitor, db.DTrans(column * pitch, row * pitch))

    # ---- vss bottom plates and tie band ------------------------------------
    # One Metal5 sheet joins the four bottom plates across the gaps and runs on
    # over the tie strip on the left.
    tie_right = -PLATE_MARGIN - TIE_GAP
    tie_left = tie_right - TIE_W
    band_left = tie_left - BAND_MARGIN
    canvas.box(METAL5, band_left, -PLATE_MARGIN, span + PLATE_MARGIN, span + PLATE_MARGIN)
    canvas.tie("ptap1", tie_left, -PLATE_MARGIN, tie_right, span + PLATE_MARGIN)
    tie_x = (tie_left + tie_right) / 2
    count = int((span + 2 * PLATE_MARGIN - 2.0) // TIE_PITCH) + 1
    first = middle - TIE_PITCH * (count - 1) / 2
    for index in range(count):
        canvas.via("Metal1", "Metal5", tie_x, first + index * TIE_PITCH, columns=2, rows=2)

    # ---- res top plates ----------------------------------------------------
    # The top plates sit 0.5 um inside each MIM. TopMetal1 fills the gaps
    # between them, so res is one plate over the whole array.
    inset = 0.5
    canvas.box(TOPMETAL1, inset, inset, span - inset, span - inset)

    # ---- Riso beside the array ---------------------------------------------
    # Riso stands left of the tie band with its res head level with the
    # array's middle gap, and its amp head at the bottom.
    head = canvas.variant("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=HEAD_COLUMNS,
                          vn_rows=HEAD_ROWS, vt1_columns=TOPVIA_COLUMNS, vt1_rows=1)
    head_box = head.dbbox()
    pads = sorted(canvas.dboxes(resistor, METAL1), key=lambda box: box.bottom)
    riso_x = band_left - RISO_GAP - head_box.right - RISO_W / 2
    res_y = middle
    riso_y = res_y - HEAD_REACH - pads[-1].top
    canvas.place(resistor, db.DTrans(riso_x, riso_y))
    centre = riso_x + RISO_W / 2
    top_pad = pads[-1].moved(db.DVector(riso_x, riso_y))
    bottom_pad = pads[0].moved(db.DVector(riso_x, riso_y))

    # res head up to TopMetal1 and across to the plate
    canvas.box(METAL1, top_pad.left, top_pad.bottom, top_pad.right, res_y + 0.5)
    canvas.place(head, db.DTrans(centre, res_y))
    canvas.box(TOPMETAL1, centre - head_box.width() / 2, res_y - STRAP_W / 2, inset + 1.0, res_y + STRAP_W / 2)

    # amp head down to Metal3
    amp_y = bottom_pad.bottom - HEAD_REACH
    canvas.box(METAL1, bottom_pad.left, amp_y - 0.5, bottom_pad.right, bottom_pad.top)
    canvas.via("Metal1", "Metal3", centre, amp_y, columns=HEAD_COLUMNS, rows=HEAD_ROWS)
    canvas.box(METAL3, bottom_pad.left, amp_y - 1.0, bottom_pad.right, amp_y + 0.5)

    # ---- res port tab ------------------------------------------------------
    tab_x = span + PLATE_MARGIN + PORT_REACH
    canvas.box(TOPMETAL1, span - inset - 1.0, res_y - STRAP_W / 2, tab_x, res_y + STRAP_W / 2)

    # ---- port labels -------------------------------------------------------
    canvas.label("amp", centre, amp_y - 0.25, metal="Metal3")
    canvas.label("res", tab_x - 1.5, res_y, metal="TopMetal1")
    canvas.label("vss", tie_x, first + TIE_PITCH / 2, metal="Metal5")
    return canvas


def main():
    draw().write()


if __name__ == "__main__":
    main()
