#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py    Writes the test records and tone table here
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

CYCLES  = 7
LENGTH  = 128
VREF    = 1.2
FULL    = 0.8
PHASE   = 0.3
NOISE_V = 10e-6
SEED    = 1241

# The third harmonic (in-phase, quadrature) lies exactly -70 dBc below FULL.
HD3 = (-2.4e-4, 8e-5)

# Gain-2 record whose largest spur (HD2) is not its whole distortion, so SFDR
# and THD differ by a known amount
SPURS_SOURCE_V = 0.3
SPURS_HD2_DBC  = -66.0
SPURS_HD3_DBC  = -72.0

TONES = [
    # name        amplitude  order  level   tolerance
    ("hd2_60",    0.8,       2,     -60.0,  0.2),
    ("hd3_66",    0.8,       3,     -66.0,  0.2),
    ("hd3_70",    0.8,       3,     -70.0,  0.2),
    ("hd10_66",   0.8,       10,    -66.0,  0.2),
    ("hd5_76",    0.6,       5,     -76.0,  0.2),
    ("hd7_80",    0.6,       7,     -80.0,  0.5),
    ("hd9_90",    0.8,       9,     -90.0,  1.0),
    ("hd3_small", 0.1,       3,     -60.0,  0.2),
]


def tone(amplitude, cycles=CYCLES, harmonics=None, phase=PHASE, offset=VREF,
         noise=0.0, seed=0):
    """Offset plus amplitude * cos(theta), harmonics given as (inphase, quadrature)."""
    theta = 2 * np.pi * cycles * np.arange(LENGTH) / LENGTH + phase
    record = offset + amplitude * np.cos(theta)
    for order, (inphase, quadrature) in (harmonics or {}).items():
        record += inphase * np.cos(order * theta) + quadrature * np.sin(order * theta)
    if noise:
        record += np.random.default_rng([SEED, seed]).normal(0.0, noise, LENGTH)
    return record


def wrdata_lines(record):
    # ngspice wrdata writes each held value twice on its line
    return [f" {value:.8e}  {value:.8e} " for value in record]


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def records():
    """Every record file, as relative path and lines."""
    clean = tone(FULL, harmonics={3: HD3})
    flipped = tone(FULL, harmonics={3: (-HD3[0], -HD3[1])})
    noisy = tone(FULL, harmonics={3: HD3}, noise=NOISE_V, seed=1)

    # Driver records
    source = tone(0.1)
    gain2 = tone(2 * 0.999 * 0.1, phase=PHASE - 0.05, harmonics={3: (-2e-5, 0.0)},
                 noise=NOISE_V, seed=2)
    gain8 = tone(8 * 0.998 * 0.1, phase=PHASE - 0.05, harmonics={3: (-2e-4, 0.0)},
                 noise=NOISE_V, seed=3)
    doubled = tone(2 * 2 * 0.1, phase=PHASE - 0.05, noise=NOISE_V, seed=4)
    spurs_source = tone(SPURS_SOURCE_V)
    spurs_amplitude = 2 * SPURS_SOURCE_V
    spurs = tone(spurs_amplitude, phase=PHASE - 0.05,
                 harmonics={2: (spurs_amplitude * 10 ** (SPURS_HD2_DBC / 20), 0.0),
                            3: (0.0, spurs_amplitude * 10 ** (SPURS_HD3_DBC / 20))},
                 noise=NOISE_V, seed=5)
    spurs_about = [
        "# Written by make_cases.py",
        f"Gain-2 driver record of a {SPURS_SOURCE_V} V source, no gain error, "
        f"HD2 at {SPURS_HD2_DBC} dBc and HD3 at {SPURS_HD3_DBC} dBc, "
        f"{NOISE_V * 1e6:.0f} uVrms of noise",
    ]

    garbled = wrdata_lines(clean)
    garbled[40] = "no such vector held"
    not_finite = wrdata_lines(clean)
    not_finite[40] = " 1.20000000e+00  nan "

    files = {
        "hd3_clean/held.txt":       wrdata_lines(clean),
        "hd3_flipped/held.txt":     wrdata_lines(flipped),
        "hd3_noisy/held.txt":       wrdata_lines(noisy),
        "driver_gain2/input.txt":   wrdata_lines(source),
        "driver_gain2/held.txt":    wrdata_lines(gain2),
        "driver_gain8/input.txt":   wrdata_lines(source),
        "driver_gain8/held.txt":    wrdata_lines(gain8),
        "driver_doubled/input.txt": wrdata_lines(source),
        "driver_doubled/held.txt":  wrdata_lines(doubled),
        "driver_spurs/input.txt":   wrdata_lines(spurs_source),
        "driver_spurs/held.txt":    wrdata_lines(spurs),
        "driver_spurs/about.txt":   spurs_about,
        "noncoprime/held.txt":      wrdata_lines(tone(FULL, cycles=8)),
        "offbin/held.txt":          wrdata_lines(tone(FULL, cycles=7.05)),
        "empty/held.txt":           [],
        "short/held.txt":           wrdata_lines(clean[:-1]),
        "garbled/held.txt":         garbled,
        "nan/held.txt":             not_finite,
    }

    # Tone table
    table = ["# Written by make_cases.py",
             "name,amplitude_v,harmonic,level_dbc,expected_thd_dbc,tolerance_db"]
    for index, (name, amplitude, order, level, tolerance) in enumerate(TONES):
        magnitude = amplitude * 10 ** (level / 20)
        record = tone(amplitude, harmonics={order: (magnitude, 0.0)},
                      noise=NOISE_V, seed=100 + index)
        files[f"tones/{name}.txt"] = wrdata_lines(record)
        table.append(f"{name},{amplitude},{order},{level},{level},{tolerance}")
    files["tones.csv"] = table
    return files


def write_cases(folder=HERE):
    for relative, lines in records().items():
        write_lines(Path(folder) / relative, lines)


if __name__ == "__main__":
    write_cases()
