# ----------------------------------------------------------------------------
# converter.py    SINAD and ENOB of the held samples with their noise
# ----------------------------------------------------------------------------
# The transient record is noiseless, because ngspice's devices are silent in
# transient, so its SINAD is distortion alone. The held noise comes from the
# .noise estimate of the same corner and adds as power.

import argparse
import math
import re
import sys
from pathlib import Path

from .analysis import CYCLES, LENGTH, measure
from .record import RecordError, read_record

# 12-bit SAR over 0.45 V to 1.95 V
CONVERTER_BITS = 12
CONVERTER_SPAN_V = 1.5


def quantisation_vrms(bits=CONVERTER_BITS, span_v=CONVERTER_SPAN_V):
    return span_v / 2 ** bits / math.sqrt(12)


def enob(sinad_db):
    return (sinad_db - 1.76) / 6.02


def with_noise(sinad_db, amplitude_v, noise_vrms):
    """SINAD of a record whose distortion is sinad_db, with white noise added."""
    if amplitude_v <= 0 or noise_vrms < 0 or not math.isfinite(sinad_db):
        raise ValueError("amplitude must be positive, noise non-negative and SINAD finite")
    signal = amplitude_v ** 2 / 2
    distortion = signal * 10 ** (-sinad_db / 10)
    return 10 * math.log10(signal / (distortion + noise_vrms ** 2))


def read_figure(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise RecordError(f"{path} prints no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise RecordError(f"{path}: {name} = {values[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is not finite")
    return value


def figures(record_folder, noise_folder, cycles=CYCLES, length=LENGTH):
    held = measure(read_record(Path(record_folder) / "held.txt"), cycles, length)
    noise_vrms = read_figure(Path(noise_folder) / "run.log", "held_uvrms") * 1e-6
    driver = with_noise(held.sinad_db, held.amplitude_v, noise_vrms)
    converted = with_noise(held.sinad_db, held.amplitude_v, math.hypot(noise_vrms, quantisation_vrms()))
    return {
        "sinad_distortion_db": held.sinad_db,
        "enob_distortion":     enob(held.sinad_db),
        "held_noise_uvrms":    noise_vrms * 1e6,
        "sinad_db":            driver,
        "enob":                enob(driver),
        "converted_sinad_db":  converted,
        "converted_enob":      enob(converted),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m turvel.converter",
        description="SINAD and ENOB of a gain-8 driver run with the held noise of a held_noise run added.",
    )
    parser.add_argument("record_folder", help="run folder of the driver bench at gain 8, with held.txt")
    parser.add_argument("noise_folder", help="run folder of the held_noise bench at the same corner and gain")
    args = parser.parse_args(argv)
    try:
        values = figures(args.record_folder, args.noise_folder)
    except RecordError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    print("Distortion alone, from the noiseless transient record:")
    print(f"  sinad_distortion_db = {values['sinad_distortion_db']:.2f}")
    print(f"  enob_distortion     = {values['enob_distortion']:.2f}")
    print("With the held noise of the same corner (.noise estimate):")
    print(f"  held_noise_uvrms    = {values['held_noise_uvrms']:.1f}")
    print(f"  sinad_db            = {values['sinad_db']:.2f}")
    print(f"  enob                = {values['enob']:.2f}")
    print(f"With the quantisation noise of a {CONVERTER_BITS}-bit converter over {CONVERTER_SPAN_V} V as well:")
    print(f"  converted_sinad_db  = {values['converted_sinad_db']:.2f}")
    print(f"  converted_enob      = {values['converted_enob']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
