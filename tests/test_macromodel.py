# ----------------------------------------------------------------------------
# test_macromodel.py    Macromodel parameters from known sweeps
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from turvel.macromodel import (
    Parameters, SweepError, fit_response, fit_transfer, read_columns,
    rising_everywhere, slew_rate, transfer_departure,
)

ROOT = Path(__file__).resolve().parents[1]

A0     = 3.8e5
VOS    = 124e-6
K2     = -0.058
K3     = 0.083
RAILS  = (0.009, 3.28)


# ---- synthetic sweeps ----------------------------------------------------------

def sweep(a0=A0, vos=VOS, k2=K2, k3=K3, points=2001):
    amp = np.linspace(0.3, 2.1, points)
    u = amp - 1.2
    vid = vos + (u + k2 * u**2 + k3 * u**3) / a0
    return np.array([vid, amp])


def rails():
    return np.array([[-5e-3, 0.0, 5e-3], [RAILS[0], 1.2, RAILS[1]]])


# ---- static transfer -------------------------------------------------------------

def test_transfer_terms_are_recovered():
    transfer = fit_transfer(rails(), sweep())
    assert transfer.gain == pytest.approx(A0, rel=1e-9)
    assert transfer.offset_v == pytest.approx(VOS, abs=1e-12)
    assert transfer.quadratic_per_v == pytest.approx(K2, rel=1e-6)
    assert transfer.cubic_per_v2 == pytest.approx(K3, rel=1e-6)
    assert (transfer.low_v, transfer.high_v) == RAILS
    assert transfer.fit_error_v < 1e-12


def test_doubled_gain_and_flipped_terms_are_told_apart():
    doubled = fit_transfer(rails(), sweep(a0=2 * A0))
    flipped = fit_transfer(rails(), sweep(k2=-K2, k3=-K3))
    assert doubled.gain == pytest.approx(2 * A0, rel=1e-9)
    assert flipped.quadratic_per_v == pytest.approx(-K2, rel=1e-6)
    assert flipped.cubic_per_v2 == pytest.approx(-K3, rel=1e-6)


def test_sweep_short_of_the_range_is_refused():
    vid, amp = sweep()
    inside = amp < 1.9
    with pytest.raises(SweepError, match="not the range"):
        fit_transfer(rails(), np.array([vid[inside], amp[inside]]))


def test_falling_sweep_is_refused():
    vid, amp = sweep()
    with pytest.raises(SweepError, match="monotonically"):
        fit_transfer(rails(), np.array([vid, amp[::-1]]))


def test_departure_reads_an_input_shift():
    assert transfer_departure(sweep(), sweep()) == 0
    assert transfer_departure(sweep(vos=VOS + 1e-6), sweep()) == pytest.approx(1e-6, rel=1e-6)


def test_polynomial_that_turns_back_is_flagged():
    good = fit_transfer(rails(), sweep())
    bad = fit_transfer(rails(), sweep(k3=-0.3))
    assert rising_everywhere(good)
    assert not rising_everywhere(bad)


# ---- ac response -----------------------------------------------------------------

def test_single_pole_response_is_recovered():
    frequency = np.logspace(-1, 9, 501)
    pole = 36.0
    response = A0 / (1 + 1j * frequency / pole)
    figures = fit_response(frequency, response.real, response.imag)
    assert figures.gain == pytest.approx(A0, rel=1e-5)
    assert figures.pole_hz == pytest.approx(pole, rel=1e-3)
    assert figures.gbw_hz == pytest.approx(A0 * pole, rel=1e-3)
    assert figures.unity_hz == pytest.approx(A0 * pole, rel=1e-3)


def test_response_short_of_the_gbw_frequency_is_refused():
    frequency = np.logspace(-1, 4, 101)
    response = A0 / (1 + 1j * frequency / 36.0)
    with pytest.raises(SweepError, match="does not reach"):
        fit_response(frequency, response.real, response.imag)


# ---- slew ------------------------------------------------------------------------

def ramps(rise, fall):
    time = np.linspace(0, 25e-6, 25001)
    amp = np.full_like(time, 0.01)
    up = (time >= 5e-6) & (time < 15e-6)
    amp[up] = np.minimum(0.01 + rise * (time[up] - 5e-6), 3.2)
    down = time >= 15e-6
    amp[down] = np.maximum(3.2 - fall * (time[down] - 15e-6), 0.01)
    return time, amp


def test_rising_and_falling_slew_are_recovered():
    time, amp = ramps(5e6, 12e6)
    assert slew_rate(time, amp, 5e-6, 15e-6) == pytest.approx(5e6, rel=1e-3)
    assert slew_rate(time, amp, 15e-6, 25e-6) == pytest.approx(12e6, rel=1e-3)


def test_edge_that_starts_inside_the_levels_is_refused():
    time, amp = ramps(5e6, 12e6)
    with pytest.raises(SweepError, match="inside the levels"):
        slew_rate(time, amp, 5.2e-6, 15e-6)


# ---- files -----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "not at least"),
    ("1 2\n3 x\n", "not a number"),
    ("1 2\n3 nan\n4 5\n6 7\n", "finite"),
    ("1 2 3\n4 5 6\n7 8 9\n1 2 3\n", "expected 2"),
])
def test_garbled_sweeps_are_refused(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        read_columns(path, 2)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        read_columns(tmp_path / "none.txt", 2)


def test_card_names_every_model_parameter():
    source = (ROOT / "model" / "opamp.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    card = Parameters(1, 2, 3, 4, 5, 6, 7, 8, 9, 10).card("fit")
    given = set(re.findall(r"(\w+)=", card))
    assert given <= declared
    assert len(given) == len(Parameters.__dataclass_fields__)
