# ----------------------------------------------------------------------------
# test_histogram.py    Sine-wave histogram of the behavioural SAR
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from turvel import RecordError
from turvel.histogram import (
    ACCURACY_LSB, SAMPLES, StaticMap, accuracy_lsb, code_histogram, end_code_estimate,
    histogram_test, labels, linearity, sine_histogram, sine_phases, transition_levels,
)
from turvel.sar import CODES, SAR

ROOT = Path(__file__).resolve().parents[1]

SHORT   = 2**18
NARROW  = 1000
BOW_LSB = 2.0
DRIVE   = StaticMap(vin_offset=1.2, vin_amplitude=0.1, coefficients=(1.2, 0.8))

# Synthetic driver record
CYCLES    = 7
LENGTH    = 128
PHASE     = 0.3
DELAY     = 0.05
CUBIC     = (1.2, 8.0, 0.3, -4.0)
LINE      = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")


def terminal(transitions):
    return linearity(transitions, transitions[0], transitions[-1])


def worst_errors(inl_dnl, sar):
    inl, dnl = inl_dnl
    true_inl, true_dnl = terminal(sar.transitions)
    return np.max(np.abs(inl - true_inl)), np.max(np.abs(dnl - true_dnl))


def bound(samples, drive=DRIVE, sar=SAR.ideal()):
    return accuracy_lsb(samples, drive.amplitude_v / sar.lsb)


def planted_sar():
    """Parabolic bow of 2 LSB at mid-scale, and code NARROW 0.5 LSB wide."""
    ideal = SAR.ideal()
    level = np.arange(1, CODES)
    bow = BOW_LSB * (1 - ((level - CODES / 2) / (CODES / 2 - 1)) ** 2)
    transitions = ideal.ideal_transitions + bow * ideal.lsb
    transitions[NARROW] -= 0.5 * ideal.lsb
    return SAR.from_transitions(transitions), bow


def counts_of(sar, drive, samples=SHORT):
    return code_histogram(sar.convert(drive.of_phase(sine_phases(samples))))


def cubic(vin):
    return np.polynomial.polynomial.polyval(vin - 1.2, CUBIC)


def driver_records(quadrature=0.0):
    """Input tone and its held samples through the cubic, delayed."""
    theta = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + PHASE
    source = 1.2 + 0.1 * np.cos(theta)
    held = cubic(1.2 + 0.1 * np.cos(theta - DELAY)) + quadrature * np.sin(3 * (theta - DELAY))
    return held, source


def write_pair(folder, held, source):
    folder.mkdir()
    for name, record in (("held.txt", held), ("input.txt", source)):
        lines = [line if isinstance(line, str) else f" {line:.8e}  {line:.8e} " for line in record]
        (folder / name).write_text("".join(line + "\n" for line in lines))
    return folder


def run_histogram(*arguments):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "turvel.histogram", *map(str, arguments)],
        cwd=ROOT, env=env, capture_output=True, text=True, check=False,
    )


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


# ---- SAR -------------------------------------------------------------------

@pytest.mark.parametrize("sar", [SAR.ideal(), SAR.seeded(3), SAR.seeded(3, mismatch=0.2)])
def test_successive_approximation_matches_transitions(sar):
    vin = np.random.default_rng(5).uniform(0.4, 2.0, 100_000)
    vin = np.concatenate([vin, sar.levels])

    expected = np.searchsorted(sar.transitions, vin, side="right")

    assert np.array_equal(sar.convert(vin), expected)


def test_large_mismatch_misses_codes():
    sar = SAR.seeded(3, mismatch=0.2)
    codes = sar.convert(np.linspace(0.4, 2.0, 1_000_000))

    assert np.unique(codes).size < CODES
    assert np.all(np.diff(codes) >= 0)


# ---- known transfer --------------------------------------------------------

def test_planted_transfer_recovered():
    sar, bow = planted_sar()
    first, last = sar.ideal_transitions[[0, -1]]
    result = sine_histogram(counts_of(sar, DRIVE), first, last)
    accuracy = bound(SHORT)

    inl_error, dnl_error = worst_errors((result.inl_lsb, result.dnl_lsb), sar)
    assert inl_error <= accuracy
    assert dnl_error <= accuracy
    assert result.dnl_lsb[NARROW - 1] == pytest.approx(
        -0.5 + bow[NARROW] - bow[NARROW - 1], abs=accuracy)
    assert result.inl_lsb[CODES // 2 - 1] == pytest.approx(BOW_LSB, abs=accuracy)


def test_doubled_overdrive_followed_by_estimate():
    sar, _ = planted_sar()
    first, last = sar.ideal_transitions[[0, -1]]
    half_range = (sar.high - sar.low) / 2
    overdrive = DRIVE.amplitude_v - half_range
    doubled = replace(DRIVE, coefficients=(1.2, half_range + 2 * overdrive))
    counts = counts_of(sar, doubled)
    accuracy = bound(SHORT, doubled)

    offset, amplitude = end_code_estimate(counts, first, last)
    estimated = linearity(transition_levels(counts, offset, amplitude), first, last)
    assumed = linearity(transition_levels(counts, offset, DRIVE.amplitude_v), first, last)

    assert amplitude == pytest.approx(doubled.amplitude_v, rel=1e-4)
    assert max(worst_errors(estimated, sar)) <= accuracy

    # The amplitude of the drive before doubling, used in place of the estimate
    assert worst_errors(assumed, sar)[0] > 100 * accuracy


def test_doubled_amplitude_estimate_caught():
    sar, _ = planted_sar()
    first, last = sar.ideal_transitions[[0, -1]]
    counts = counts_of(sar, DRIVE)
    offset, amplitude = end_code_estimate(counts, first, last)

    doubled = linearity(transition_levels(counts, offset, 2 * amplitude), first, last)

    assert min(worst_errors(doubled, sar)) > 10 * bound(SHORT)


def test_swapped_codes_caught():
    sar, _ = planted_sar()
    first, last = sar.ideal_transitions[[0, -1]]
    counts = counts_of(sar, DRIVE)
    counts[[NARROW, NARROW + 1]] = counts[[NARROW + 1, NARROW]]

    result = sine_histogram(counts, first, last)

    _, true_dnl = terminal(sar.transitions)
    assert abs(result.dnl_lsb[NARROW - 1] - true_dnl[NARROW - 1]) > 10 * bound(SHORT)
    assert max(worst_errors((result.inl_lsb, result.dnl_lsb), sar)) > 10 * bound(SHORT)


# ---- accuracy --------------------------------------------------------------

def test_stated_accuracy_at_default_length():
    sar = SAR.seeded(1)
    result = histogram_test(sar, DRIVE)

    assert result.samples == SAMPLES
    assert bound(SAMPLES) <= ACCURACY_LSB
    assert result.accuracy_lsb <= ACCURACY_LSB
    assert max(worst_errors((result.inl_lsb, result.dnl_lsb), sar)) <= ACCURACY_LSB


def test_shorter_record_misses_stated_accuracy():
    sar = SAR.seeded(1)
    result = histogram_test(sar, DRIVE, samples=SAMPLES // 64)

    assert max(worst_errors((result.inl_lsb, result.dnl_lsb), sar)) > ACCURACY_LSB


def test_noise_is_seeded():
    sar = SAR.seeded(1)
    first = histogram_test(sar, DRIVE, samples=SHORT, noise_v=100e-6, seed=4)
    second = histogram_test(sar, DRIVE, samples=SHORT, noise_v=100e-6, seed=4)
    other = histogram_test(sar, DRIVE, samples=SHORT, noise_v=100e-6, seed=5)

    assert np.array_equal(first.transitions_v, second.transitions_v)
    assert not np.array_equal(first.transitions_v, other.transitions_v)


# ---- static map ------------------------------------------------------------

@pytest.mark.parametrize("quadrature", [0.0, 1e-3])
def test_map_reproduces_cubic(quadrature):
    drive = StaticMap.from_records(*driver_records(quadrature), CYCLES, LENGTH)
    vin = np.array([1.1, 1.13, 1.17, 1.2, 1.24, 1.28, 1.3])

    assert drive.vin_offset == pytest.approx(1.2, abs=1e-12)
    assert drive.vin_amplitude == pytest.approx(0.1, rel=1e-12)
    assert np.max(np.abs(drive(vin) - cubic(vin))) < 1e-9


def test_map_from_folder(tmp_path):
    folder = write_pair(tmp_path / "cubic", *driver_records())

    drive = StaticMap.from_folder(folder, CYCLES, LENGTH)

    # The files keep nine significant digits
    assert drive(1.25) == pytest.approx(cubic(1.25), abs=1e-7)


def test_driver_inl_from_inverse_map():
    drive = StaticMap.from_records(*driver_records(), CYCLES, LENGTH)
    sar = SAR.ideal()
    chain = histogram_test(sar, drive, samples=SHORT)
    alone = histogram_test(sar, drive.linear(), samples=SHORT)

    # The chain's levels are where the map reaches the SAR's levels
    phase = np.linspace(-1, 1, 2_000_001)
    expected, _ = terminal(np.interp(sar.transitions, drive.of_phase(phase), phase))

    assert alone.worst_inl_lsb <= alone.accuracy_lsb
    assert np.max(np.abs(chain.inl_lsb - expected)) <= chain.accuracy_lsb
    assert chain.worst_inl_lsb > 10 * chain.accuracy_lsb


# ---- refusals --------------------------------------------------------------

def test_empty_record_refused(tmp_path):
    _, source = driver_records()
    folder = write_pair(tmp_path / "empty", [], source)

    with pytest.raises(RecordError, match="empty"):
        StaticMap.from_folder(folder, CYCLES, LENGTH)
    with pytest.raises(RecordError, match="empty"):
        code_histogram(np.array([], dtype=int))
    with pytest.raises(RecordError, match="empty"):
        sine_histogram(np.zeros(CODES, dtype=int), 0.45, 1.95)


@pytest.mark.parametrize("which, line, message", [
    (0, "no such vector held", "held.txt, line 41"),
    (1, " 1.20000000e+00  nan ", "input.txt, line 41: sample is not finite"),
])
def test_bad_line_refused(tmp_path, which, line, message):
    records = [list(record) for record in driver_records()]
    records[which][40] = line
    folder = write_pair(tmp_path / "bad", *records)

    with pytest.raises(RecordError, match=message):
        StaticMap.from_folder(folder, CYCLES, LENGTH)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample_refused(bad):
    held, source = driver_records()
    held[5] = bad

    with pytest.raises(RecordError, match="sample 5 is not finite"):
        StaticMap.from_records(held, source, CYCLES, LENGTH)
    with pytest.raises(RecordError, match="not finite"):
        SAR.ideal().convert([1.0, bad])
    with pytest.raises(RecordError, match="not finite"):
        DRIVE.of_phase([0.0, bad])


def test_non_coprime_refused():
    with pytest.raises(RecordError, match="share the factor 1024"):
        sine_phases(SHORT, 1024)
    with pytest.raises(RecordError, match="share the factor 2"):
        histogram_test(SAR.ideal(), DRIVE, samples=SHORT, cycles=1022)


@pytest.mark.parametrize("offset, amplitude, code", [
    (1.2, 0.7, 0),
    (1.3, 0.8, 0),
    (1.1, 0.8, 4095),
])
def test_sine_without_overdrive_refused(offset, amplitude, code):
    drive = StaticMap(vin_offset=1.2, vin_amplitude=0.1, coefficients=(offset, amplitude))

    with pytest.raises(RecordError, match=f"no sample in code {code}, so the sine does not"):
        histogram_test(SAR.ideal(), drive, samples=SHORT)


def test_map_outside_its_swing_refused():
    with pytest.raises(RecordError, match="outside the swing"):
        DRIVE(1.31)


# ---- command line ----------------------------------------------------------

def test_command_line_prints_labelled_figures(cases, tmp_path):
    synthetic = write_pair(tmp_path / "Cubic-tt", *driver_records())

    run = run_histogram(cases / "driver_gain8", synthetic, "--samples", 2**16)

    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    names = ["samples", "inl_lsb", "dnl_lsb", "sar_inl_lsb", "sar_dnl_lsb",
             "driver_inl_lsb", "accuracy_lsb"]
    assert list(printed) == [f"{prefix}_{name}" for prefix in ("driver_gain8", "cubic_tt")
                             for name in names]
    assert printed["driver_gain8_samples"] == 2**16
    assert printed["cubic_tt_driver_inl_lsb"] > printed["driver_gain8_driver_inl_lsb"]


def test_command_line_refuses_small_sine(cases):
    run = run_histogram(cases / "driver_gain2", "--samples", 2**16)

    assert run.returncode == 1
    assert run.stdout == ""
    assert "driver_gain2: no sample in code 0" in run.stderr


def test_labels_reach_back_to_tell_folders_apart(tmp_path):
    folders = [tmp_path / corner / kind for corner in ("tt", "slow") for kind in ("model", "transistor")]
    assert labels(folders) == ["tt_model", "tt_transistor", "slow_model", "slow_transistor"]
    with pytest.raises(RecordError):
        labels([tmp_path / "tt", tmp_path / "tt"])
