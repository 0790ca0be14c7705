#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off run folders
# ----------------------------------------------------------------------------
"""Writes doc/thd_spectrum.png and doc/loop_gain.png.

Run `make plots`, which first runs the thd and loop benches at tt with
`signoff sim`, then this script on their run folders.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from turvel import measure, read_record  # noqa: E402

RUNS = ROOT / "build" / "signoff"
THD_RUN = RUNS / "turvel.sim.thd" / "spec" / "thd" / "tt"
LOOP_RUNS = {gain: RUNS / "turvel.sim.loop" / "spec" / "loop" / f"tt_gain_{gain}" for gain in (2, 8)}
CYCLES, LENGTH = 7, 128


def spectrum_plot(path):
    record = read_record(THD_RUN / "held.txt")
    result = measure(record, CYCLES, LENGTH)
    spectrum = np.abs(np.fft.rfft(record - np.mean(record))) * 2 / LENGTH
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[CYCLES])
    frequency = np.arange(level.size) * 100.0 / LENGTH

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency, -160, level, linewidth=1.2)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 50)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Held samples at gain 8, 1.6 Vpp, tt: THD {result.thd_dbc:.1f} dBc", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def loop_plot(path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for gain, folder in LOOP_RUNS.items():
        table = np.loadtxt(folder / "loop.txt")
        frequency, loop_db, loop_deg = table[:, 0], table[:, 1], table[:, 3]
        magnitude.semilogx(frequency, loop_db, label=f"gain {gain}")
        phase.semilogx(frequency, loop_deg, label=f"gain {gain}")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 90)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 0)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    magnitude.set_title("Loop gain at tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main():
    spectrum_plot(ROOT / "doc" / "thd_spectrum.png")
    loop_plot(ROOT / "doc" / "loop_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
