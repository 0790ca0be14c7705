# ----------------------------------------------------------------------------
# test_converter.py    SINAD and ENOB with the held noise added
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from turvel.analysis import CYCLES, LENGTH
from turvel.converter import enob, figures, quantisation_vrms, read_figure, with_noise
from turvel.record import RecordError

AMPLITUDE_V = 0.8


# ---- known answers ------------------------------------------------------------

def test_no_noise_leaves_sinad():
    assert with_noise(84.0, AMPLITUDE_V, 0.0) == pytest.approx(84.0)


def test_noise_alone_sets_snr():
    noise = AMPLITUDE_V / math.sqrt(2) * 10 ** (-70 / 20)
    assert with_noise(200.0, AMPLITUDE_V, noise) == pytest.approx(70.0, abs=1e-6)


def test_equal_noise_and_distortion_lose_3db():
    noise = AMPLITUDE_V / math.sqrt(2) * 10 ** (-70 / 20)
    assert with_noise(70.0, AMPLITUDE_V, noise) == pytest.approx(70.0 - 10 * math.log10(2), abs=1e-6)


def test_doubled_noise_costs_6db():
    noise = AMPLITUDE_V / math.sqrt(2) * 10 ** (-70 / 20)
    assert with_noise(200.0, AMPLITUDE_V, 2 * noise) == pytest.approx(70.0 - 20 * math.log10(2), abs=1e-6)


def test_quantisation_of_12_bits_over_1v5():
    assert quantisation_vrms() * 1e6 == pytest.approx(105.7, abs=0.1)


def test_enob_of_74db():
    assert enob(74.0) == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("amplitude, noise", [(0.0, 1e-4), (-0.8, 1e-4), (0.8, -1e-4)])
def test_bad_amplitude_or_noise_fails(amplitude, noise):
    with pytest.raises(ValueError):
        with_noise(80.0, amplitude, noise)


# ---- run folders --------------------------------------------------------------

def write_runs(tmp_path, noise_line="held_uvrms = 2.0320e+02\n"):
    record = tmp_path / "driver"
    noise = tmp_path / "noise"
    record.mkdir()
    noise.mkdir()
    theta = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH
    samples = 1.2 + AMPLITUDE_V * np.cos(theta) + AMPLITUDE_V * 10 ** (-80 / 20) * np.cos(3 * theta)
    (record / "held.txt").write_text("".join(f"{value:.12e}\n" for value in samples))
    (noise / "run.log").write_text("Circuit: held noise\n" + noise_line + "snr_db = 6.889e+01\n")
    return record, noise


def test_figures_from_run_folders(tmp_path):
    values = figures(*write_runs(tmp_path))
    assert values["sinad_distortion_db"] == pytest.approx(80.0, abs=0.05)
    assert values["held_noise_uvrms"] == pytest.approx(203.2)
    expected = with_noise(80.0, AMPLITUDE_V, 203.2e-6)
    assert values["sinad_db"] == pytest.approx(expected, abs=0.05)
    assert values["converted_sinad_db"] < values["sinad_db"] < values["sinad_distortion_db"]


def test_missing_noise_figure_fails(tmp_path):
    with pytest.raises(RecordError):
        figures(*write_runs(tmp_path, noise_line="snr only\n"))


def test_garbled_noise_figure_fails(tmp_path):
    with pytest.raises(RecordError):
        figures(*write_runs(tmp_path, noise_line="held_uvrms = abc\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        read_figure(tmp_path / "run.log", "held_uvrms")
