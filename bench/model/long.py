# ----------------------------------------------------------------------------
# long.py    Long records on the fitted model at each corner
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from turvel.analysis import measure                         # noqa: E402
from turvel.record import RecordError, read_record          # noqa: E402

CORNERS = ("tt", "slow", "fast")
GAINS   = (8, 2)
CYCLES  = 127
LENGTH  = 4096
COPIED  = ("header.spice", "cells.spice", ".spiceinit")


def prepare(fits, out, corner, gain):
    fitted = fits / corner / "spec" / "model" / corner / "model"
    if not (fitted / "cells.spice").is_file():
        raise RecordError(f"{fitted} holds no fitted model; run make fits")
    folder = out / corner / f"gain{gain}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copy(fitted / name, folder / name)
    shutil.copy(ROOT / "bench" / "model" / "long.sp", folder / "long.sp")
    (folder / "gain.inc").write_text(f".param gain = {gain}\n")
    return folder


def start(folder):
    log = open(folder / "long.log", "w")
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    return subprocess.Popen(["ngspice", "-b", "long.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=env), log


def finish(folder, process, log):
    _, status, usage = os.wait4(process.pid, 0)
    log.close()
    cpu = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        return {"failure": f"ngspice exit status {code}", "cpu_s": cpu}
    try:
        held = measure(read_record(folder / "held.txt"), CYCLES, LENGTH)
        res = measure(read_record(folder / "res.txt"), CYCLES, LENGTH)
    except RecordError as error:
        return {"failure": str(error), "cpu_s": cpu}
    return {
        "thd_dbc":     held.thd_dbc,
        "sinad_db":    held.sinad_db,
        "sfdr_db":     held.sfdr_db,
        "enob":        held.enob,
        "res_thd_dbc": res.thd_dbc,
        "cpu_s":       cpu,
    }


def main():
    parser = argparse.ArgumentParser(description="Long records on the fitted model.")
    parser.add_argument("fits", type=Path, help="folder of the model bench runs, one a corner")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    try:
        folders = {(corner, gain): prepare(args.fits, args.out, corner, gain)
                   for corner in CORNERS for gain in GAINS}
    except RecordError as error:
        print(f"long records: {error}", file=sys.stderr)
        return 1
    runs = {key: start(folder) for key, folder in folders.items()}
    results = {key: finish(folders[key], *run) for key, run in runs.items()}

    print("corner gain   THD dBc  SINAD dB  SFDR dB   ENOB  res THD dBc  CPU s")
    status = 0
    for (corner, gain), result in results.items():
        if "failure" in result:
            status = 1
            print(f"{corner:6} {gain:4}   failed: {result['failure']} ({result['cpu_s']:.0f} s)")
            continue
        print(f"{corner:6} {gain:4} {result['thd_dbc']:9.1f} {result['sinad_db']:9.1f} "
              f"{result['sfdr_db']:8.1f} {result['enob']:6.2f} {result['res_thd_dbc']:12.1f} "
              f"{result['cpu_s']:6.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
