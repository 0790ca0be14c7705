# ----------------------------------------------------------------------------
# sar.py    Behavioural 12-bit SAR converter
# ----------------------------------------------------------------------------

import numpy as np

from .record import RecordError

BITS  = 12
CODES = 2**BITS

# The range is centred on the 1.2 V reference and lies 50 mV inside the held
# swing at gain 8 and 1.6 Vpp (0.4 V to 2.0 V). A sine of that swing then
# overdrives both ends by 50 mV, about 6 % of its amplitude, as the sine-wave
# histogram needs. The margin is three times the held offset that the
# specification's 2 mV input offset sigma gives at gain 8 (16 mV), so a
# driver with such an offset still overdrives both ends.
LOW_V  = 0.45
HIGH_V = 1.95

# Relative sigma of one unit capacitor, an assumed value for a unit of about
# 1 fF (4 pF over 4096 units)
UNIT_MISMATCH = 0.01


class SAR:
    """12-bit successive-approximation converter over [low, high].

    `levels[k - 1]` is the DAC level that the comparator sees when it tries
    code k, and the comparator keeps the trial bit when the input is at or
    above it. The ideal converter has level low + k * Q with
    Q = (high - low) / 4096. A DAC whose levels do not rise with the code
    misses codes, and `transitions` then gives the levels at which the output
    code really changes.
    """

    def __init__(self, levels, low=LOW_V, high=HIGH_V):
        levels = np.array(levels, dtype=float)
        if levels.shape != (CODES - 1,):
            raise ValueError(f"a {BITS}-bit SAR needs {CODES - 1} levels, not {levels.size}")
        if not np.all(np.isfinite(levels)):
            raise ValueError("SAR levels must be finite")
        if not low < high:
            raise ValueError(f"SAR range must rise, not {low} V to {high} V")
        self.levels = levels
        self.low = float(low)
        self.high = float(high)

    # ---- constructors ------------------------------------------------------

    @classmethod
    def ideal(cls, low=LOW_V, high=HIGH_V):
        return cls(ideal_levels(low, high), low, high)

    @classmethod
    def seeded(cls, seed, mismatch=UNIT_MISMATCH, low=LOW_V, high=HIGH_V):
        """Binary-weighted capacitor DAC with seeded unit mismatch.

        Bit i has 2**i units and a relative error of mismatch / sqrt(2**i).
        The dummy unit that completes the 4096 units takes its own draw, and
        every level is scaled by the drawn total, as charge sharing does.
        """
        draws = np.random.default_rng(seed).standard_normal(BITS + 1)
        units = 2.0 ** np.arange(BITS)
        weights = units * (1 + mismatch * draws[:BITS] / np.sqrt(units))
        total = weights.sum() + 1 + mismatch * draws[BITS]

        codes = np.arange(1, CODES)
        bits = (codes[:, None] >> np.arange(BITS)) & 1
        return cls(low + (high - low) * (bits @ weights) / total, low, high)

    @classmethod
    def from_transitions(cls, transitions, low=LOW_V, high=HIGH_V):
        """Converter whose code changes exactly at the given levels."""
        transitions = np.array(transitions, dtype=float)
        if np.any(np.diff(transitions) < 0):
            raise ValueError("transition levels must not fall")
        return cls(transitions, low, high)

    # ---- transfer ----------------------------------------------------------

    @property
    def lsb(self):
        return (self.high - self.low) / CODES

    @property
    def ideal_transitions(self):
        return ideal_levels(self.low, self.high)

    @property
    def transitions(self):
        """Input level at which the output first reaches each code 1 to 4095."""
        codes = np.arange(CODES)
        padded = np.concatenate([[np.nan], self.levels])

        # Lowest and highest input of each code along its own search
        floor = np.full(CODES, -np.inf)
        ceiling = np.full(CODES, np.inf)
        for bit in range(BITS):
            mask = 1 << bit
            trial = (codes >> (bit + 1) << (bit + 1)) | mask
            kept = (codes & mask) != 0
            floor = np.where(kept, np.maximum(floor, padded[trial]), floor)
            ceiling = np.where(kept, ceiling, np.minimum(ceiling, padded[trial]))

        # A missing code starts where the next present code starts
        floor[floor >= ceiling] = np.inf
        starts = np.minimum.accumulate(floor[::-1])[::-1]
        return starts[1:]

    def convert(self, vin):
        """Codes of an array of inputs, one comparison per bit from the MSB."""
        vin = np.asarray(vin, dtype=float)
        if not np.all(np.isfinite(vin)):
            raise RecordError("SAR input holds a sample that is not finite")

        padded = np.concatenate([[np.nan], self.levels])
        code = np.zeros(vin.shape, dtype=np.int32)
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            code = np.where(vin >= padded[trial], trial, code)
        return code


def ideal_levels(low=LOW_V, high=HIGH_V):
    return low + (high - low) * np.arange(1, CODES) / CODES
