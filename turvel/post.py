# ----------------------------------------------------------------------------
# post.py    Signoff post script of the driver bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from .analysis import CYCLES, LENGTH, measure
from .figures import gain_error_pct
from .record import RecordError, read_record

GAINS = (2, 8)


def driver_figures(folder, cycles, length, gain):
    held = measure(read_record(folder / "held.txt"), cycles, length)
    source = measure(read_record(folder / "input.txt"), cycles, length)
    measured = held.amplitude_v / source.amplitude_v
    return {
        "gain_error_pct": gain_error_pct(measured, gain),
        "gain":           measured,
        "amplitude_v":    held.amplitude_v,
        "offset_v":       held.offset_v,
        "thd_dbc":        held.thd_dbc,
        "sfdr_db":        held.sfdr_db,
    }


def signoff_folder(parser):
    # An empty SIGNOFF_DIR is refused rather than read as the current folder,
    # because it points to a broken signoff environment.
    if "SIGNOFF_DIR" not in os.environ:
        return Path.cwd()
    folder = os.environ["SIGNOFF_DIR"]
    if not folder:
        parser.error("SIGNOFF_DIR is set but empty")
    return Path(folder)


def signoff_gain(parser):
    text = os.environ.get("SIGNOFF_GAIN", "")
    try:
        gain = float(text)
    except ValueError:
        gain = None
    if gain not in GAINS:
        parser.error(f"SIGNOFF_GAIN must be 2 or 8 for the driver bench, not {text!r}")
    return gain


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m turvel.post",
        description="Print the driver bench's figures from its held and input samples.",
    )
    parser.add_argument("--cycles", type=int, default=CYCLES, help="J, cycles per record")
    parser.add_argument("--length", type=int, default=LENGTH, help="M, samples per record")
    args = parser.parse_args(argv)

    folder = signoff_folder(parser)
    gain = signoff_gain(parser)
    try:
        figures = driver_figures(folder, args.cycles, args.length, gain)
    except RecordError as error:
        print(f"turvel.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
