# ----------------------------------------------------------------------------
# canvas.py    SG13G2 layer table and drawing primitives
# ----------------------------------------------------------------------------

import atexit
import os
import sys
import tempfile
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"{Path(sys.argv[0]).name}: {error}, run it with $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"


# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
IND         = (27, 0)
VIA2        = (29, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
THICK       = (44, 0)
PWELL_BLOCK = (46, 21)
VIA3        = (49, 0)
METAL4      = (50, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
TOPVIA2     = (133, 0)
TOPMETAL2   = (134, 0)
POLY        = GATPOLY

# Metals by the names that via_stack takes, with their text layers.
METALS = {
    "Metal1":    METAL1,
    "Metal2":    METAL2,
    "Metal3":    METAL3,
    "Metal4":    METAL4,
    "Metal5":    METAL5,
    "TopMetal1": TOPMETAL1,
    "TopMetal2": TOPMETAL2,
}
TEXT_DATATYPE = 25


def um(value):
    return f"{value:g}u"


def load_pcells():
    """Put the kit's PCell library SG13_dev into this process."""
    if "PDK_ROOT" not in os.environ:
        sys.exit(f"{Path(sys.argv[0]).name}: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]

    # The library writes each preprocessed module to one fixed name in the
    # temporary folder and deletes it after loading, so two scripts that load
    # it at once can delete each other's file. Each process gets a folder of
    # its own.
    folder = tempfile.TemporaryDirectory(prefix="pcells_")
    atexit.register(folder.cleanup)
    tempfile.tempdir = folder.name
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}, run it with $PYTHON_EXE")
    finally:
        tempfile.tempdir = None


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """One top cell, the kit's PCells placed in it, and plain boxes."""

    def __init__(self, name):
        load_pcells()
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def variant(self, name, **params):
        """One PCell variant, made once however often it is placed."""
        key = (name, *sorted(params.items()))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"{self.name}: the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top, x, y, columns=1, rows=2, **more):
        """A via_stack centred on (x, y)."""
        cell = self.variant("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows, **more)
        self.place(cell, db.DTrans(x, y))

    def tie(self, kind, x1, y1, x2, y2):
        """A substrate (ptap1) or well (ntap1) tie filling the box."""
        cell = self.variant(kind, w=um(x2 - x1), l=um(y2 - y1))
        self.place(cell, db.DTrans(x1, y1))

    def shapes(self, cell, layer):
        """Merged boxes of one layer of a cell, left to right."""
        index = self.layout.layer(*layer)
        return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                      key=lambda box: box.left)

    def dboxes(self, cell, layer):
        """The same boxes in um."""
        return [box.to_dtype(self.layout.dbu) for box in self.shapes(cell, layer)]

    def label(self, text, x, y, metal="Metal3"):
        layer, _ = METALS[metal]
        self.top.shapes(self.layout.layer(layer, TEXT_DATATYPE)).insert(db.DText(text, x, y))

    def write(self, path=None):
        path = Path(path) if path else GDS_DIR / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(self.top.cell_index())
        self.layout.write(str(path), options)
        box = self.top.dbbox()
        print(f"{path}: {self.name} {box.width():.2f} x {box.height():.2f} um")
        return path
