# ----------------------------------------------------------------------------
# plot.py    PNGs of the drawn op-amp core, leaf cells and macro
# ----------------------------------------------------------------------------

import os
import struct
import sys
import tempfile
import zlib
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"plot.py: {error}, run it with $PYTHON_EXE")

ROOT = Path(__file__).parent.parent
GDS_DIR = ROOT / "build" / "gds"
DOC = ROOT / "doc"
LEAVES = ["bias_ref", "feedback", "reservoir", "sampler"]
LEAF_GAP_UM = 20.0
CORE_HEIGHT = 1400
LEAVES_WIDTH = 1200
MACRO_HEIGHT = 1000


def tagged(path, text):
    """Insert a tEXt comment after the PNG header chunk."""
    data = path.read_bytes()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end] + chunk + data[end:])


def gds(cell):
    path = GDS_DIR / f"{cell}.gds"
    if not path.is_file():
        sys.exit(f"plot.py: no {path}, run make layout first")
    return path


def render(path, png, width=None, height=None):
    view = lay.LayoutView()
    view.load_layout(str(path))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if width is None:
        width = max(1, round(height * box.width() / box.height()))
    else:
        height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return width, height


# ----------------------------------------------------------------------------
# Leaves side by side
# ----------------------------------------------------------------------------
# Each leaf's GDS is read into one layout and placed left to right, bottoms
# aligned, in a top cell that exists only for the picture.

def leaves_side_by_side(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = 0.0
    for cell in LEAVES:
        part = db.Layout()
        part.read(str(gds(cell)))
        source = part.cell(cell)
        if source is None:
            sys.exit(f"plot.py: {gds(cell)} has no cell {cell}")
        target = layout.create_cell(cell)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + LEAF_GAP_UM
    layout.write(str(path))


def main():
    core = DOC / "opamp_layout.png"
    width, height = render(gds("opamp"), core, height=CORE_HEIGHT)
    tagged(core, "Drawn by layout/plot.py from build/gds/opamp.gds, which layout/opamp.py writes.")
    print(f"{core}: {width} x {height} px, {core.stat().st_size // 1024} kB")

    leaves = DOC / "leaves_layout.png"
    with tempfile.TemporaryDirectory() as folder:
        joined = Path(folder) / "leaves.gds"
        leaves_side_by_side(joined)
        width, height = render(joined, leaves, width=LEAVES_WIDTH)
    tagged(leaves, "Drawn by layout/plot.py from the GDS that layout/bias_ref.py, feedback.py, "
                   "reservoir.py and sampler.py write, placed side by side.")
    print(f"{leaves}: {width} x {height} px, {leaves.stat().st_size // 1024} kB")

    macro = DOC / "turvel_layout.png"
    width, height = render(gds("turvel"), macro, height=MACRO_HEIGHT)
    tagged(macro, "Drawn by layout/plot.py from build/gds/turvel.gds, which layout/turvel.py writes.")
    print(f"{macro}: {width} x {height} px, {macro.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
