#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off run folders
# ----------------------------------------------------------------------------
"""Writes the typical performance plots of the datasheet into doc/.

`make plots` first runs the driver bench at gain 8 and the loop, step and
noise benches at tt with `signoff sim ... --out build/plots_BENCH`, then this
script.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from turvel import measure, read_record  # noqa: E402

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

BUILD      = ROOT / "build"
THD_RUN    = BUILD / "plots_driver" / "spec" / "driver" / "tt_gain_8.0"
LOOP_RUNS  = {gain: BUILD / "plots_loop" / "spec" / "loop" / f"tt_gain_{gain}" for gain in (2, 8)}
STEP_RUN   = BUILD / "plots_step" / "spec" / "step" / "tt"
NOISE_RUNS = {temp: BUILD / "plots_noise" / "spec" / "noise" / f"tt_temp_{temp}" for temp in (27, 85)}
RERUNS     = BUILD / "plots_reruns"

CYCLES, LENGTH  = 7, 128
RERUN_TIMEOUT   = 600
FIGURE_LINE     = re.compile(r"^([a-z_0-9]+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
SIMULATOR_FAULT = re.compile(r"^(error|fatal)|simulation\(s\) aborted|no such vector|is not available",
                             re.IGNORECASE | re.MULTILINE)
NOTE            = "Made by doc/plots.py from signoff sim run folders at tt, every cell extracted."


class PlotError(Exception):
    """A run folder that is missing or cannot be read or repeated."""


# ----------------------------------------------------------------------------
# Run folder access
# ----------------------------------------------------------------------------

def required(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing, run `make plots`")
    return path


def printed_figures(text):
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def rerun(folder, name, lines):
    """Repeat a run folder's deck in a copy with lines added before .endc.

    The committed benches write only what sign-off judges, so the waveform and
    the noise density are taken from a copy of the deck. The copy must print
    the figures of the original run, which shows that it simulated the same
    circuit.
    """
    deck = required(folder / "run.sp").read_text()
    if deck.count("\n.endc") != 1:
        raise PlotError(f"{folder / 'run.sp'} does not hold exactly one .endc line")
    expected = printed_figures(required(folder / "run.log").read_text())
    if not expected:
        raise PlotError(f"{folder / 'run.log'} holds no figure")

    target = RERUNS / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(required(folder / "cells.spice"), target)
    if "PDK_ROOT" not in os.environ:
        raise PlotError("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(required(init), target)
    added = "\n".join(lines)
    (target / "run.sp").write_text(deck.replace("\n.endc", f"\n{added}\n.endc"))

    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=target, env=environment,
            capture_output=True, text=True, timeout=RERUN_TIMEOUT,
        )
    except FileNotFoundError:
        raise PlotError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise PlotError(f"{target / 'run.sp'} ran past {RERUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (target / "run.log").write_text(log)
    if result.returncode != 0 or SIMULATOR_FAULT.search(log):
        raise PlotError(f"ngspice failed on {target / 'run.sp'}, see run.log there")

    # Same figures as the original run
    repeated = printed_figures(log)
    for figure, value in expected.items():
        if figure not in repeated:
            raise PlotError(f"the copy in {target} did not print {figure}")
        if not np.isclose(repeated[figure], value, rtol=1e-4, atol=1e-12):
            raise PlotError(f"the copy in {target} printed {figure} = {repeated[figure]:.6g}, the run {value:.6g}")
    return target, repeated


def columns(path, count):
    """Scale and value columns of a wrdata file with `count` vectors."""
    table = np.loadtxt(required(path), ndmin=2)
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise PlotError(f"{path} does not hold {count} finite wrdata vectors")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def saved(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": NOTE})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Spectrum of the held samples
# ----------------------------------------------------------------------------

def spectrum_plot(path):
    record = read_record(required(THD_RUN / "held.txt"))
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
    axes.set_title(f"Held samples at gain 8, 1.6 Vpp, tt, extracted: THD {result.thd_dbc:.1f} dBc", fontsize=10)
    axes.grid(alpha=0.3)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_plot(path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for gain, folder in LOOP_RUNS.items():
        frequency, (loop_db, loop_deg) = columns(folder / "loop.txt", 2)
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
    magnitude.set_title("Loop gain at tt, extracted cells", fontsize=10)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Step at res
# ----------------------------------------------------------------------------
# The bench steps the input at 20 us (rising) and 40 us (falling), each on a
# rising edge of sample, and judges the 2.5 us track window that follows.

STEP_STARTS = {"rising": 20e-6, "falling": 40e-6}
STEP_FINALS = {"rising": "risefinal", "falling": "fallfinal"}
STEP_TIMES  = {"rising": "rise_us", "falling": "fall_us"}
TRACK_TIME  = 2.5e-6
TOLERANCE   = 1.6e-3


def step_plot(path):
    folder, figures = rerun(STEP_RUN, "step", ["wrdata step.txt v(res) v(sample)"])
    time, (res, sample) = columns(folder / "step.txt", 2)
    for name in STEP_FINALS.values():
        if name not in figures:
            raise PlotError(f"{folder / 'run.log'} holds no {name}")

    figure, (wave, error) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100)
    shown = (time >= 15e-6) & (time <= 50e-6)
    wave.plot(time[shown] * 1e6, res[shown], linewidth=1.0, label="res")
    tracking = sample[shown] > sample.max() / 2
    wave.fill_between(time[shown] * 1e6, 0, 2.4, where=tracking, color="tab:green", alpha=0.12, linewidth=0,
                      label="sample high (track)")
    wave.set_xlim(15, 50)
    wave.set_ylim(0, 2.4)
    wave.set_xlabel("time (us)")
    wave.set_ylabel("res (V)")
    wave.legend(fontsize=8, loc="center right")
    wave.set_title(f"1.6 V step at res, gain 8, tt, extracted: settles in {figures['settle_us']:.2f} us",
                   fontsize=10)

    for edge, start in STEP_STARTS.items():
        window = (time >= start) & (time <= start + TRACK_TIME)
        offset_mv = (res[window] - figures[STEP_FINALS[edge]]) * 1e3
        error.plot((time[window] - start) * 1e6, offset_mv, linewidth=1.0,
                   label=f"{edge} step, settled in {figures[STEP_TIMES[edge]]:.2f} us")
    for bound in (-TOLERANCE, TOLERANCE):
        error.axhline(bound * 1e3, color="grey", linestyle="--", linewidth=0.8)
    error.plot([], [], color="grey", linestyle="--", linewidth=0.8, label="0.1 % of 1.6 V")
    error.set_xlim(0, TRACK_TIME * 1e6)
    error.set_ylim(-10, 10)
    error.set_xlabel("time after the input step (us)")
    error.set_ylabel("res - final (mV)")
    error.legend(fontsize=8)
    for axes in (wave, error):
        axes.grid(alpha=0.3)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Input noise density
# ----------------------------------------------------------------------------

def noise_plot(path):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for temp, run in NOISE_RUNS.items():
        folder, figures = rerun(run, f"noise_{temp}", ["setplot noise1", "wrdata density.txt inoise_spectrum"])
        frequency, (density,) = columns(folder / "density.txt", 1)
        axes.loglog(frequency, density * 1e9,
                    label=f"{temp} C, {figures['input_uvrms']:.1f} uVrms from 1 Hz to 10 kHz")
    axes.set_xlim(1, 1e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise at gain 8, tt, extracted cells (.noise)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    saved(figure, path)


def main():
    plots = {
        "thd_spectrum.png":  spectrum_plot,
        "loop_gain.png":     loop_plot,
        "step_response.png": step_plot,
        "noise_density.png": noise_plot,
    }
    try:
        for name, plot in plots.items():
            plot(ROOT / "doc" / name)
            print(f"doc/{name}")
    except (PlotError, OSError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
