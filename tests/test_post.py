# ----------------------------------------------------------------------------
# test_post.py    Signoff post script on good and refused records
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

DRIVER_FIGURES = ["gain_error_pct", "gain", "amplitude_v", "offset_v", "thd_dbc", "sfdr_db"]
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")


def run_post(folder=None, gain=None, cwd=ROOT, options=()):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_GAIN")}
    env["PYTHONPATH"] = str(ROOT)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if gain is not None:
        env["SIGNOFF_GAIN"] = str(gain)
    return subprocess.run(
        [sys.executable, "-m", "turvel.post", *options],
        cwd=cwd, env=env, capture_output=True, text=True, check=False,
    )


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


@pytest.mark.parametrize("case, gain, error_pct", [
    ("driver_gain2", 2, 0.1),
    ("driver_gain8", 8, 0.2),
    ("driver_doubled", 2, 100.0),
    ("driver_spurs", 2, 0.0),
])
def test_driver_bench_prints_gain_error(cases, case, gain, error_pct):
    run = run_post(cases / case, gain)

    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert list(printed) == DRIVER_FIGURES
    assert printed["gain_error_pct"] == pytest.approx(error_pct, abs=0.02)
    assert printed["offset_v"] == pytest.approx(1.2, abs=1e-3)


# Levels as the cases are written. The gain-2 record's 20 uV harmonic lies
# close to its noise, so it is held more loosely. In driver_spurs the largest
# spur (HD2) carries only part of the distortion, so SFDR and THD must differ.
@pytest.mark.parametrize("case, gain, thd_dbc, sfdr_db, tolerance_db", [
    ("driver_gain8", 8, 20 * math.log10(2e-4 / 0.7984), -20 * math.log10(2e-4 / 0.7984), 0.2),
    ("driver_gain2", 2, 20 * math.log10(2e-5 / 0.1998), -20 * math.log10(2e-5 / 0.1998), 0.5),
    ("driver_spurs", 2, 10 * math.log10(10 ** -6.6 + 10 ** -7.2), 66.0, 0.2),
])
def test_driver_bench_prints_distortion(cases, case, gain, thd_dbc, sfdr_db, tolerance_db):
    run = run_post(cases / case, gain)

    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["thd_dbc"] == pytest.approx(thd_dbc, abs=tolerance_db)
    assert printed["sfdr_db"] == pytest.approx(sfdr_db, abs=tolerance_db)


def test_folder_falls_back_to_current(cases):
    run = run_post(gain=8, cwd=cases / "driver_gain8")

    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["gain_error_pct"] == pytest.approx(0.2, abs=0.02)


@pytest.mark.parametrize("case", ["garbled", "nan", "empty", "short", "offbin"])
def test_refused_record_exits_non_zero(cases, case):
    run = run_post(cases / case, 8)

    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()


def test_cycles_option_reaches_coherence_check(cases):
    run = run_post(cases / "noncoprime", 2, options=["--cycles", "8"])

    assert run.returncode != 0
    assert "share the factor 8" in run.stderr


def test_driver_needs_a_gain(cases):
    run = run_post(cases / "driver_gain2")

    assert run.returncode != 0
    assert "SIGNOFF_GAIN" in run.stderr


def test_driver_needs_its_input_record(cases):
    run = run_post(cases / "hd3_clean", 8)

    assert run.returncode != 0
    assert "input.txt" in run.stderr
