# ----------------------------------------------------------------------------
# rules.py    Latch-up tie distance and wide-line spacing on a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from canvas import (ACTIV, CONT, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK,
                    TEXT_DATATYPE, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, db)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "opamp.gds"
CELL = "opamp"
TIE_NET = "vss"

# Conductors from the first contact up, with their label datatypes (text and
# pin) where the layer is a metal.
PIN_DATATYPE = 2
LABELS = (TEXT_DATATYPE, PIN_DATATYPE)
STACK = [
    ("cont",      CONT,      ()),
    ("metal1",    METAL1,    LABELS),
    ("via1",      VIA1,      ()),
    ("metal2",    METAL2,    LABELS),
    ("via2",      VIA2,      ()),
    ("metal3",    METAL3,    LABELS),
    ("via3",      VIA3,      ()),
    ("metal4",    METAL4,    LABELS),
    ("via4",      VIA4,      ()),
    ("metal5",    METAL5,    LABELS),
    ("topvia1",   TOPVIA1,   ()),
    ("topmetal1", TOPMETAL1, LABELS),
    ("topvia2",   TOPVIA2,   ()),
    ("topmetal2", TOPMETAL2, LABELS),
]

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

# The specification's LU.b limit, from SG13G2 Layout Rules, section 7.2.2
LU_B_UM = 20.0

# Each entry is (rule, space, width, run), from SG13G2 Layout Rules, sections
# 5.16 (Metal1), 5.17 (Metal2 to Metal5) and 5.25 (TopMetal2). A line counts
# as wide when it is wider than the width, and a place fails when its space
# is below the space over a parallel run above the run.
WIDE_SPACE = {
    "metal1":    (METAL1,    [("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0)]),
    "metal2":    (METAL2,    [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.60, 10.0, 10.0)]),
    "metal3":    (METAL3,    [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.60, 10.0, 10.0)]),
    "metal4":    (METAL4,    [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.60, 10.0, 10.0)]),
    "metal5":    (METAL5,    [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.60, 10.0, 10.0)]),
    "topmetal2": (TOPMETAL2, [("TM2.bR", 5.0, 5.0, 50.0)]),
}

# The run limit is raised by 1 nm, as in the kit's deck, because a projection
# equal to the limit still passes.
RUN_MARGIN_UM = 0.001

# Bisection step and circles of the LU.b search. Each circle is an inscribed
# polygon, so a distance never reads low. The 128-gon of the fine search
# reads high by at most 0.03 % on top of the step, which is within 0.02 um
# up to 50 um.
STEP_UM       = 0.005
COARSE_POINTS = 32
FINE_POINTS   = 128


class RulesError(Exception):
    """A layout or netlist that cannot be measured."""


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise RulesError(f"{path} has no cell {cell_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def dbu_of(layout, um):
    return round(um / layout.dbu)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# N+ active is Activ outside pSD and nSD:block, a substrate tie is Activ under
# pSD, and both must lie in PWell, which is everything outside NWell and
# PWell:block (the deck's nact_fet and ptap).

def latchup_layers(layout, top):
    activ = region(layout, top, ACTIV)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    n_active = activ - psd - region(layout, top, NSD_BLOCK) - outside
    ties = (activ & psd) - outside
    return n_active, ties


def circle(radius, points):
    corners = [
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ]
    return db.Polygon(corners)


def bisect(layout, n_active, ties, low, high, points):
    """Narrow [low, high] until N+ is left beyond low and none beyond high."""
    worst = None
    while high - low > STEP_UM:
        middle = (low + high) / 2
        left = n_active - ties.minkowski_sum(circle(dbu_of(layout, middle), points))
        if left.is_empty():
            high = middle
        else:
            low, worst = middle, left.bbox().center().to_dtype(layout.dbu)
    return low, high, worst


def worst_tie_distance(layout, n_active, ties):
    """Largest distance in um from a point of N+ active to the nearest tie.

    The kit's deck (LU.b) keeps an N+ area when any part of it lies within
    20 um of a tie. Here the ties are grown by a distance, and the distance
    at which no N+ is left over is searched for.
    """
    if n_active.is_empty():
        return 0.0, None
    if ties.is_empty():
        raise RulesError("N+ active outside NWell but no substrate tie (LU.b)")

    # ---- coarse search over the whole extent
    span = (n_active.bbox() + ties.bbox()).to_dtype(layout.dbu)
    reach = math.hypot(span.width(), span.height()) / math.cos(math.pi / COARSE_POINTS) + 1.0
    low, high, worst = bisect(layout, n_active, ties, 0.0, reach, COARSE_POINTS)
    if high == reach:
        raise RulesError(f"LU.b search found N+ beyond {reach:.1f} um, past the layout's extent")

    # ---- fine search inside the coarse polygon's error
    low = low * math.cos(math.pi / COARSE_POINTS)
    _, high, fine_worst = bisect(layout, n_active, ties, low, high, FINE_POINTS)
    return high, fine_worst or worst


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_space_places(layout, metal, rules, without=None):
    """Merged markers of every place where a rule of the list fails."""
    markers = db.Region()
    for _, space, width, run in rules:
        wide = metal if without is None else metal - without
        half = dbu_of(layout, width / 2)
        wide = wide.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off, because a wide line's own edge shields it. With
        # shielding on, as in the kit's deck, two wide lines that face each
        # other are never flagged.
        pairs = metal.separation_check(
            wide, dbu_of(layout, space),
            min_projection=dbu_of(layout, run + RUN_MARGIN_UM), shielded=False)
        markers += pairs.polygons(1)
    return markers.merged()


def wide_space_counts(layout, top):
    counts, places = {}, {}
    inductor = region(layout, top, IND)
    for name, (layer, rules) in WIDE_SPACE.items():
        # TM2.bR leaves out the inductor areas, as the kit's deck does.
        without = inductor if name == "topmetal2" else None
        markers = wide_space_places(layout, region(layout, top, layer), rules, without)
        counts[name] = markers.count()
        places[name] = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in markers.each()]
    return counts, places


# ----------------------------------------------------------------------------
# Ties against the extracted netlist
# ----------------------------------------------------------------------------

def subcircuit_ports(path, cell_name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RulesError(f"cannot read netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            return ports
    raise RulesError(f"netlist {path} has no subcircuit {cell_name}")


def ties_off_net(layout, top, ties, net_name):
    """Tie area that the contacts and metal do not join to the named label.

    The substrate is left out of the connectivity, so a tie with no wiring
    of its own is reported too.
    """
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    tie_layer = ties.dup()
    extractor.register(tie_layer, "ties")
    extractor.connect(tie_layer)

    previous = tie_layer
    for name, layer, label_datatypes in STACK:
        conductor = region(layout, top, layer)
        extractor.register(conductor, name)
        extractor.connect(conductor)
        extractor.connect(previous, conductor)
        for datatype in label_datatypes:
            labels = texts(layout, top, (layer[0], datatype))
            extractor.register(labels, f"{name}_{datatype}")
            extractor.connect(conductor, labels)
        previous = conductor
    extractor.extract_netlist()

    joined = db.Region()
    circuit = extractor.netlist().circuit_by_name(top.name)
    for net in circuit.each_net() if circuit else []:
        names = {part.strip().lower() for part in net.name.split(",")}
        if net_name in names:
            joined += extractor.shapes_of_net(net, tie_layer, True)
    return ties - joined


def check_ties(layout, top, ties, netlist, cell_name):
    ports = subcircuit_ports(netlist, cell_name)
    if TIE_NET not in ports:
        raise RulesError(f"{TIE_NET} is no port of {cell_name} in {netlist}")
    stray = ties_off_net(layout, top, ties, TIE_NET)
    if not stray.is_empty():
        centre = stray.bbox().center().to_dtype(layout.dbu)
        raise RulesError(
            f"{stray.count()} substrate tie area(s) not wired to {TIE_NET}, "
            f"the first near ({centre.x:.3f}, {centre.y:.3f}) um")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def netlist_path(parser, given):
    if given is not None:
        return given
    # A SIGNOFF_NETLIST that is set but empty points to a broken signoff
    # environment, so it is refused rather than skipped.
    if "SIGNOFF_NETLIST" not in os.environ:
        return None
    if not os.environ["SIGNOFF_NETLIST"]:
        parser.error("SIGNOFF_NETLIST is set but empty")
    return os.environ["SIGNOFF_NETLIST"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("cell", nargs="?", default=CELL)
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    netlist = netlist_path(parser, arguments.netlist)

    try:
        layout, top = read_layout(arguments.gds, arguments.cell)
        n_active, ties = latchup_layers(layout, top)
        if netlist is None:
            print("note: no netlist given, so the ties' net is not checked", file=sys.stderr)
        else:
            check_ties(layout, top, ties, netlist, arguments.cell)
        distance, worst = worst_tie_distance(layout, n_active, ties)
        counts, places = wide_space_counts(layout, top)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    # ---- notes ----------------------------------------------------------
    if worst is not None and distance > LU_B_UM:
        print(f"note: LU.b worst N+ point near ({worst.x:.3f}, {worst.y:.3f}) um", file=sys.stderr)
    for name, centres in places.items():
        for centre in centres:
            print(f"note: {name} wide-line space near ({centre.x:.3f}, {centre.y:.3f}) um",
                  file=sys.stderr)

    # ---- figures --------------------------------------------------------
    print(f"lu_b_um = {distance:.2f}")
    for name, count in counts.items():
        print(f"{name}_wide_space_count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
