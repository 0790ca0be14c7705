# ----------------------------------------------------------------------------
# plot.py    PNG of the drawn op-amp core
# ----------------------------------------------------------------------------

import os
import struct
import sys
import zlib
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"plot.py: {error}, run it with $PYTHON_EXE")

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "opamp.gds"
PNG = ROOT / "doc" / "opamp_layout.png"
HEIGHT = 1400
NOTE = "Drawn by layout/plot.py from build/gds/opamp.gds, which layout/opamp.py writes."


def tagged(path, text):
    """Insert a tEXt comment after the PNG header chunk."""
    data = path.read_bytes()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end] + chunk + data[end:])


def main():
    if not GDS.is_file():
        sys.exit(f"plot.py: no {GDS}, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(1, round(HEIGHT * box.width() / box.height()))
    view.resize(width, HEIGHT)
    view.zoom_fit()
    view.save_image(str(PNG), width, HEIGHT)
    tagged(PNG, NOTE)
    print(f"{PNG}: {width} x {HEIGHT} px, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
