# ----------------------------------------------------------------------------
# macromodel.py    Op-amp macromodel parameters from transistor sweeps
# ----------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass

import numpy as np

from .record import RecordError

CENTRE_V     = 1.2
RANGE_V      = (0.4, 2.0)
DEGREE       = 3
GBW_FREQ_HZ  = 100e3
SLEW_LEVELS_V = (0.8, 1.6)


class SweepError(RecordError):
    """A sweep or waveform that no parameter can be taken from."""


@dataclass(frozen=True)
class Transfer:
    """Static open-loop transfer, vid = vos + (u + k2 u^2 + k3 u^3) / a0."""

    offset_v: float
    gain: float
    quadratic_per_v: float
    cubic_per_v2: float
    low_v: float
    high_v: float
    fit_error_v: float


@dataclass(frozen=True)
class Response:
    """Open-loop ac figures of the op-amp with its load."""

    gain: float
    pole_hz: float
    gbw_hz: float
    unity_hz: float


@dataclass(frozen=True)
class Parameters:
    """Parameters of model/opamp.va, by their names there."""

    a0: float
    gbw: float
    srise: float
    sfall: float
    vos: float
    k2: float
    k3: float
    vlow: float
    vhigh: float
    rout: float

    def card(self, name):
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} opamp_va {values}"


def read_columns(path, columns, least=4):
    """Columns of an ngspice wrdata file, refused unless every line parses."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: expected {columns} finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise SweepError(f"{path} holds {len(rows)} points, not at least {least}")
    return np.array(rows).T


def crossing(x, y, level):
    """x at which y first crosses level, by linear interpolation."""
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise SweepError(f"the sweep never crosses {level:g}")
    index = changes[0]
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index])


def fit_transfer(coarse, fine, centre=CENTRE_V, span=RANGE_V, degree=DEGREE):
    """Offset, swing and polynomial terms from two open-loop dc sweeps.

    Each sweep is (vid, amp). The coarse one reaches both rails, and the fine
    one must cover the output range `span` with amp rising through it. The
    input voltage is fitted as a polynomial of u = amp - centre, which is the
    error that the op-amp needs at its input to hold amp there, and the terms
    are scaled to the model's form vid = vos + (u + k2 u^2 + k3 u^3) / a0.
    """
    vid, amp = fine
    if np.any(np.diff(vid) <= 0):
        raise SweepError("the fine sweep does not rise in vid")
    if amp.min() > span[0] or amp.max() < span[1]:
        raise SweepError(
            f"the fine sweep covers {amp.min():.3f} V to {amp.max():.3f} V, "
            f"not the range {span[0]} V to {span[1]} V"
        )
    inside = (amp >= span[0]) & (amp <= span[1])
    if np.any(np.diff(amp[inside]) <= 0):
        raise SweepError("amp does not rise monotonically over the range")

    u = amp[inside] - centre
    terms = np.polynomial.polynomial.polyfit(u, vid[inside], degree)
    terms = np.concatenate([terms, np.zeros(max(0, 4 - terms.size))])
    if terms[1] <= 0:
        raise SweepError("the fitted gain is not positive")
    residual = vid[inside] - np.polynomial.polynomial.polyval(u, terms)

    rails = coarse[1]
    return Transfer(
        offset_v=float(terms[0]),
        gain=float(1 / terms[1]),
        quadratic_per_v=float(terms[2] / terms[1]),
        cubic_per_v2=float(terms[3] / terms[1]),
        low_v=float(rails.min()),
        high_v=float(rails.max()),
        fit_error_v=float(np.max(np.abs(residual))),
    )


def rising_everywhere(transfer, centre=CENTRE_V, margin=0.1):
    """True when u + k2 u^2 + k3 u^3 rises over the whole swing and a margin."""
    u = np.linspace(transfer.low_v - margin, transfer.high_v + margin, 401) - centre
    slope = 1 + 2 * transfer.quadratic_per_v * u + 3 * transfer.cubic_per_v2 * u**2
    return bool(np.all(slope > 0))


def input_error(fine, span=RANGE_V, points=161):
    """Input voltage that holds amp at each of `points` levels over `span`."""
    vid, amp = fine
    levels = np.linspace(span[0], span[1], points)
    if amp.min() > span[0] or amp.max() < span[1] or np.any(np.diff(amp) < 0):
        raise SweepError("the sweep does not rise through the whole range")
    return levels, np.interp(levels, amp, vid)


def transfer_departure(first, second, span=RANGE_V):
    """Largest difference in input voltage between two transfers at equal amp."""
    _, first_vid = input_error(first, span)
    _, second_vid = input_error(second, span)
    return float(np.max(np.abs(first_vid - second_vid)))


def fit_response(frequency, real, imaginary, gbw_frequency=GBW_FREQ_HZ):
    """Low-frequency gain, dominant pole, gain-bandwidth and unity-gain frequency."""
    if np.any(np.diff(frequency) <= 0):
        raise SweepError("the ac sweep does not rise in frequency")
    magnitude = np.hypot(real, imaginary)
    gain = magnitude[0]
    if not frequency[0] < gbw_frequency < frequency[-1]:
        raise SweepError(f"the ac sweep does not reach {gbw_frequency:g} Hz")
    logf = np.log10(frequency)
    pole = 10 ** crossing(logf, -magnitude, -gain / math.sqrt(2))
    unity = 10 ** crossing(logf, -magnitude, -1.0)
    gbw = 10 ** np.interp(math.log10(gbw_frequency), logf, np.log10(magnitude)) * gbw_frequency
    return Response(gain=float(gain), pole_hz=float(pole), gbw_hz=float(gbw), unity_hz=float(unity))


def slew_rate(time, amp, start, stop, levels=SLEW_LEVELS_V):
    """Magnitude of the mean slope of amp between two levels on one edge.

    The edge starts at `start` and must have crossed both levels by `stop`.
    """
    window = (time >= start) & (time <= stop)
    first = np.interp(start, time, amp)
    rising = first < min(levels)
    if not rising and first < max(levels):
        raise SweepError(f"amp starts the edge at {start:g} s inside the levels, at {first:.3f} V")
    sign = 1 if rising else -1
    order = sorted(levels, reverse=not rising)
    times = [crossing(time[window], sign * amp[window], sign * level) for level in order]
    if times[1] <= times[0]:
        raise SweepError(f"the edge at {start:g} s crosses its levels out of order")
    return abs(order[1] - order[0]) / (times[1] - times[0])
