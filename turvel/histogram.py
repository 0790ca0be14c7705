# ----------------------------------------------------------------------------
# histogram.py    Sine-wave histogram INL and DNL through the driver
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from numpy.polynomial import chebyshev

from .analysis import CYCLES, LENGTH, measure
from .record import RecordError, check_coherence, read_record
from .sar import BITS, CODES, SAR

SAMPLES      = 2**22
SINE_CYCLES  = 1021
SEED         = 1
ROUNDING     = 1e-9

# 1021 is prime, so with every power-of-two M the record holds M distinct
# phases spread evenly over the cycle.

# Bound on every INL and DNL figure at SAMPLES, from accuracy_lsb() for a
# noise-free drive of 0.8 V amplitude into the 1.5 V range (about 2185 LSB)
ACCURACY_LSB = 0.005


# ---- static map of the driver ----------------------------------------------

@dataclass(frozen=True)
class StaticMap:
    """Held sample as a function of the input, vin -> held.

    held = sum of coefficients[k] * T_k(u), u = (vin - vin_offset) / vin_amplitude,
    with T_k the Chebyshev polynomials. A static nonlinearity driven by
    amplitude * cos(theta) puts each harmonic k in phase with cos(k theta),
    and T_k(cos(theta)) = cos(k theta), so the offset, the fundamental and
    the signed in-phase amplitudes of harmonics 2 to 10 of the held record
    are the series. The quadrature parts of the harmonics and the delay
    between input and held samples come from memory in the driver, not from
    a static map, and are dropped. The map holds for |u| <= 1 only, the
    swing of the record it was taken from.
    """

    vin_offset: float
    vin_amplitude: float
    coefficients: tuple

    @classmethod
    def from_records(cls, held, source, cycles=CYCLES, length=LENGTH):
        output = measure(held, cycles, length)
        drive = measure(source, cycles, length)
        series = [output.offset_v, output.amplitude_v] + [0.0] * (max(output.harmonics) - 1)
        for order, harmonic in output.harmonics.items():
            series[order] = harmonic.inphase_v
        return cls(
            vin_offset=drive.offset_v,
            vin_amplitude=drive.amplitude_v,
            coefficients=tuple(series),
        )

    @classmethod
    def from_folder(cls, folder, cycles=CYCLES, length=LENGTH):
        folder = Path(folder)
        held = read_record(folder / "held.txt")
        source = read_record(folder / "input.txt")
        return cls.from_records(held, source, cycles, length)

    @property
    def offset_v(self):
        return self.coefficients[0]

    @property
    def amplitude_v(self):
        return self.coefficients[1]

    def linear(self):
        """The same offset and gain without distortion, an ideal driver."""
        return replace(self, coefficients=self.coefficients[:2])

    def of_phase(self, u):
        u = np.asarray(u, dtype=float)
        if not np.all(np.isfinite(u)):
            raise RecordError("map input holds a sample that is not finite")
        if np.any(np.abs(u) > 1 + ROUNDING):
            raise RecordError("map input lies outside the swing of its record")
        return chebyshev.chebval(np.clip(u, -1, 1), self.coefficients)

    def __call__(self, vin):
        return self.of_phase((np.asarray(vin, dtype=float) - self.vin_offset) / self.vin_amplitude)


# ---- histogram -------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Linearity:
    """Transfer of a converter found by the sine-wave histogram.

    `transitions_v[k - 1]` and `inl_lsb[k - 1]` belong to transition level k
    (1 to 4095) and `dnl_lsb[k - 1]` to code k (1 to 4094). The end codes
    hold the overdrive and have no width.
    """

    transitions_v: np.ndarray
    inl_lsb: np.ndarray
    dnl_lsb: np.ndarray
    offset_v: float
    amplitude_v: float
    lsb_v: float
    samples: int

    @property
    def worst_inl_lsb(self):
        return float(np.max(np.abs(self.inl_lsb)))

    @property
    def worst_dnl_lsb(self):
        return float(np.max(np.abs(self.dnl_lsb)))

    @property
    def accuracy_lsb(self):
        """Bound of accuracy_lsb(), which holds for a noise-free drive only."""
        return accuracy_lsb(self.samples, self.amplitude_v / self.lsb_v)


def accuracy_lsb(samples, amplitude_lsb):
    """Bound on the error of every INL and DNL figure of a noise-free record.

    The M phases of a coherent record with J and M coprime are spread evenly
    around the cycle, and sine_phases() offsets them by a quarter step, so no
    two samples share a value. The samples below a level then lie on one arc
    of the cycle, and their count is within one sample of M times the arc's
    share. Through T = C - A cos(pi * CH / M) that moves a transition level by
    less than pi * A / M. An INL figure depends on its own level and on the
    two end levels, and a DNL figure on two levels and a small share of the
    end levels, so every figure is within 3 * pi * A / M, in LSB when A is.
    At M = 2**22 and A = 2185 LSB that is 0.0049 LSB. With input noise the
    counts spread by the noise instead, and this bound no longer holds.
    """
    return 3 * math.pi * amplitude_lsb / samples


def sine_phases(samples=SAMPLES, cycles=SINE_CYCLES):
    """cos(theta) of a coherent record, J cycles in M samples."""
    check_coherence(cycles, samples)
    steps = np.arange(samples, dtype=np.int64) * cycles % samples
    return np.cos(2 * np.pi * (steps + 0.25) / samples)


def code_histogram(codes):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise RecordError("histogram is empty")
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise RecordError("codes must be a single column of integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise RecordError(f"codes must lie between 0 and {CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def check_histogram(counts):
    counts = np.asarray(counts)
    if counts.shape != (CODES,):
        raise RecordError(f"histogram must hold {CODES} codes, not {counts.size}")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
        raise RecordError("histogram counts must be whole numbers")
    if counts.sum() == 0:
        raise RecordError("histogram is empty")
    for code in (0, CODES - 1):
        if counts[code] == 0:
            raise RecordError(
                f"no sample in code {code}, so the sine does not overdrive "
                f"that end of the range"
            )
    return counts


def cosine_levels(counts):
    """-cos(pi * CH[k - 1] / M) of each transition level k, in units of A."""
    counts = check_histogram(counts)
    cumulative = np.cumsum(counts)[:-1]
    return -np.cos(np.pi * cumulative / counts.sum())


def end_code_estimate(counts, first_v, last_v):
    """Offset C and amplitude A from the counts of the two end codes.

    The end codes' counts fix where the first and last transition levels lie
    on the sine, and putting those levels at their nominal values fixes C and
    A, as IEEE Std 1241 does.
    """
    levels = cosine_levels(counts)
    span = levels[-1] - levels[0]
    if not span > 0:
        raise RecordError("the end codes hold every sample of the histogram")
    amplitude = (last_v - first_v) / span
    return first_v - amplitude * levels[0], amplitude


def transition_levels(counts, offset_v, amplitude_v):
    """T[k] = C - A cos(pi * CH[k - 1] / M) for k = 1 to 4095."""
    return offset_v + amplitude_v * cosine_levels(counts)


def linearity(transitions, first_v, last_v):
    """INL of each level and DNL of each code 1 to 4094 against a line.

    The line runs from first_v at level 1 to last_v at level 4095. With
    transitions[0] and transitions[-1] as its ends it gives the terminal-based
    INL of IEEE Std 1241.
    """
    transitions = np.asarray(transitions, dtype=float)
    lsb = (last_v - first_v) / (CODES - 2)
    line = first_v + lsb * np.arange(CODES - 1)
    return (transitions - line) / lsb, np.diff(transitions) / lsb - 1


def sine_histogram(counts, first_v, last_v):
    """Transfer of a converter from its histogram of a coherent sine.

    This is the sine-wave histogram test of IEEE Std 1241, IEEE Standard for
    Terminology and Test Methods for Analog-to-Digital Converters (section on
    the sine-wave histogram test), as also presented in Introduction to ADC
    testing II: Basic standardized test methods (histogram test with a sine
    wave). first_v and last_v are the nominal first and last transition
    levels. C and A come from the end codes, so the first and last measured
    levels equal them, and the INL against the nominal line is terminal-based.
    """
    counts = check_histogram(counts)
    offset, amplitude = end_code_estimate(counts, first_v, last_v)
    transitions = transition_levels(counts, offset, amplitude)
    inl, dnl = linearity(transitions, first_v, last_v)
    return Linearity(
        transitions_v=transitions,
        inl_lsb=inl,
        dnl_lsb=dnl,
        offset_v=float(offset),
        amplitude_v=float(amplitude),
        lsb_v=(last_v - first_v) / (CODES - 2),
        samples=int(counts.sum()),
    )


def histogram_test(sar, drive, samples=SAMPLES, cycles=SINE_CYCLES, noise_v=0.0, seed=SEED):
    """Histogram of `sar` driven through the map `drive` over its full swing.

    The optional input noise is a seeded Gaussian draw added at the SAR.
    """
    vin = drive.of_phase(sine_phases(samples, cycles))
    if noise_v:
        vin = vin + np.random.default_rng([seed, samples]).normal(0.0, noise_v, samples)
    counts = code_histogram(sar.convert(vin))
    nominal = sar.ideal_transitions
    return sine_histogram(counts, nominal[0], nominal[-1])


# ---- command line ----------------------------------------------------------

def label(folder, depth=1):
    parts = Path(folder).resolve().parts[-depth:]
    name = "_".join(parts).lower()
    return re.sub(r"[^a-z0-9]+", "_", name).strip("_") or "root"


def labels(folders):
    """Shortest labels, from the folders' last path parts, that tell them apart."""
    for depth in range(1, max(len(Path(folder).resolve().parts) for folder in folders) + 1):
        names = [label(folder, depth) for folder in folders]
        if len(set(names)) == len(names):
            return names
    raise RecordError("two folders are the same")


def folder_figures(folder, cycles=CYCLES, length=LENGTH, samples=SAMPLES,
                   sine_cycles=SINE_CYCLES, seed=SEED):
    drive = StaticMap.from_folder(folder, cycles, length)
    sar = SAR.seeded(seed)
    chain = histogram_test(sar, drive, samples, sine_cycles)
    alone = histogram_test(sar, drive.linear(), samples, sine_cycles)
    return {
        "samples":        samples,
        "inl_lsb":        chain.worst_inl_lsb,
        "dnl_lsb":        chain.worst_dnl_lsb,
        "sar_inl_lsb":    alone.worst_inl_lsb,
        "sar_dnl_lsb":    alone.worst_dnl_lsb,
        "driver_inl_lsb": float(np.max(np.abs(chain.inl_lsb - alone.inl_lsb))),
        "accuracy_lsb":   chain.accuracy_lsb,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m turvel.histogram",
        description=f"INL and DNL of a seeded {BITS}-bit SAR driven through the "
                    f"static map of each folder's held.txt and input.txt.",
    )
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="J of the recorded pair")
    parser.add_argument("--length", type=int, default=LENGTH, help="M of the recorded pair")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="M of the histogram")
    parser.add_argument("--sine-cycles", type=int, default=SINE_CYCLES, help="J of the histogram")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the SAR mismatch")
    args = parser.parse_args(argv)

    try:
        prefixes = labels(args.folders)
    except RecordError as error:
        parser.error(str(error))

    status = 0
    for folder, prefix in zip(args.folders, prefixes):
        try:
            figures = folder_figures(folder, args.cycles, args.length, args.samples,
                                     args.sine_cycles, args.seed)
        except RecordError as error:
            print(f"turvel.histogram {folder}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{prefix}_{name} = {value:.8g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
