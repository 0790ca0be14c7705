# ----------------------------------------------------------------------------
# shares.py    Device-group shares of input noise and offset
# ----------------------------------------------------------------------------
# Runs outside sign-off, on the schematic at tt. The noise shares come from the
# per-device contributions of the noise deck, the offset shares from the
# sensitivity of the offset to one side's threshold times the kit's Pelgrom
# sigma for both sides.

import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "shares"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
DENSITY_HZ = 1000.0

# ---- device groups ------------------------------------------------------------
GROUPS = [
    ("xmna", "pair"), ("xmpa", "pair"), ("xmsk", "sinks"), ("xmnc", "NMOS cascodes"),
    ("xmpm", "PMOS mirror"), ("xmpc", "PMOS cascodes"), ("xmtail", "tail"),
    ("xstage2", "stage 2"), ("xbias", "bias"), ("xfeedback", "string and switch"),
    ("rsource", "source"), ("xadc", "sampler"), ("xreservoir", "reservoir"),
]

# One side of each matched group: device, gate net, type.
SIDES = {
    "sinks":         ("xmsk2", "vbn",    "nmos"),
    "NMOS cascodes": ("xmnc2", "vbnc",   "nmos"),
    "PMOS mirror":   ("xmpm2", "mirror", "pmos"),
    "PMOS cascodes": ("xmpc2", "vbpc",   "pmos"),
}

# Kit mismatch library: threshold (mV um) and current factor (% um).
PELGROM = {"nmos": (7.0, 0.5), "pmos": (4.5, 0.4)}


def group_of(name):
    for key, group in GROUPS:
        if key in name:
            return group
    return "other"


def run_ngspice(folder, deck):
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {folder}; see run.log")
    return result.stdout


# ---- noise ------------------------------------------------------------------
def read_raw(path):
    lines = path.read_text().splitlines()
    start = lines.index("Variables:") + 1
    stop = lines.index("Values:")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start:stop]]
    values = [float(line.split()[-1]) for line in lines[stop + 1:] if line.strip()]
    count = len(names)
    return names, [dict(zip(names, values[k:k + count])) for k in range(0, len(values), count)]


def device_totals(names, row, prefix):
    present = set(names)
    totals = {}
    for name in names:
        if not name.startswith(prefix + "_"):
            continue
        if any(name + suffix in present for suffix in ("_thermal", "_flicker", "_1overf", "_idid", "_body")):
            totals[name[len(prefix) + 1:]] = row[name]
    if not totals:
        sys.exit(f"no per-device noise under {prefix}")
    return totals


def grouped(totals, scale=1.0):
    shares = defaultdict(float)
    for name, value in totals.items():
        shares[group_of(name)] += (value / scale) ** 2
    return {group: math.sqrt(power) for group, power in shares.items()}


def simulate(bench, corner="tt"):
    out = WORK / bench
    command = ["signoff", "sim", "signoff/turvel.toml", bench, "--corner", corner, "--schematic",
               "--at", "gain=2,8", "--out", str(out)] if bench == "held_noise" else \
              ["signoff", "sim", "signoff/turvel.toml", bench, "--corner", corner, "--schematic", "--out", str(out)]
    if subprocess.run(command, cwd=ROOT, capture_output=True).returncode != 0:
        sys.exit(f"signoff sim {bench} failed")
    runs = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if not runs:
        sys.exit(f"signoff sim {bench} left no run folder")
    return runs


def rerun(run, writes):
    folder = WORK / run.parent.name / run.name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "cells.spice", folder)
    deck, found = re.subn(r"\n(\.endc)", "\nset filetype=ascii\n" + writes + r"\1", (run / "run.sp").read_text(), count=1)
    if found != 1:
        sys.exit(f"no control section in {run}/run.sp")
    (folder / "run.sp").write_text(deck)
    run_ngspice(folder, "run.sp")
    return folder


def print_table(title, columns, rows):
    print(f"\n{title}")
    print(f"{'group':20s}" + "".join(f" {name:>9s}" for name in columns))
    for group, values in rows:
        print(f"{group:20s}" + "".join(f" {value:9.2f}" for value in values))


def noise_shares():
    for run in simulate("noise"):
        folder = rerun(run, "setplot noise1\nwrite density.raw all\nsetplot noise2\nwrite integral.raw all\n")
        names, rows = read_raw(folder / "integral.raw")
        total = rows[0]["inoise_total"]
        integral = grouped(device_totals(names, rows[0], "inoise_total"))
        names, rows = read_raw(folder / "density.raw")
        row = min(rows, key=lambda r: abs(r["frequency"] - DENSITY_HZ))
        gain = row["onoise_spectrum"] / row["inoise_spectrum"]
        density = grouped(device_totals(names, row, "onoise"), gain)

        temp = run.name.split("temp_")[-1] if "temp_" in run.name else "27"
        title = (f"Input noise at tt, {temp} C: {total * 1e6:.2f} uVrms over 1 Hz to 10 kHz, "
                 f"{row['inoise_spectrum'] * 1e9:.1f} nV/rtHz at {row['frequency']:.0f} Hz")
        print_table(title, ["uVrms", "share %", "nV/rtHz", "share %"],
                    [(group, (integral[group] * 1e6, 100 * (integral[group] / total) ** 2,
                              density.get(group, 0) * 1e9, 100 * (density.get(group, 0) / row["inoise_spectrum"]) ** 2))
                     for group in sorted(integral, key=lambda g: -integral[g])])


# ---- held noise ---------------------------------------------------------------
# The held node's noise over the whole band and above fs/2, where sampling
# folds it, by device group. ngspice's own per-device integrals are wrong over
# wide bands (hundreds of millivolts for a sampler switch), so each device's
# density is integrated here, as a power law between points.
HELD_HZ = 1e6
FOLD_HZ = 50e3


def band_power(frequencies, density, low=0.0):
    power = 0.0
    for (f1, d1), (f2, d2) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        if f1 < low:
            continue
        p1, p2 = d1 * d1, d2 * d2
        if p1 <= 0 or p2 <= 0:
            power += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1) + 1
        power += p1 * f1 * (math.log(f2 / f1) if abs(slope) < 1e-9 else ((f2 / f1) ** slope - 1) / slope)
    return power


def held_shares(corner="tt"):
    for run in simulate("held_noise", corner):
        folder = rerun(run, "setplot noise5\nwrite density.raw all\n")
        names, rows = read_raw(folder / "density.raw")
        frequencies = [row["frequency"] for row in rows]
        devices = device_totals(names, rows[0], "onoise")
        whole, above = defaultdict(float), defaultdict(float)
        for device in devices:
            density = [row["onoise_" + device] for row in rows]
            whole[group_of(device)] += band_power(frequencies, density)
            above[group_of(device)] += band_power(frequencies, density, FOLD_HZ)
        total = band_power(frequencies, [row["onoise_spectrum"] for row in rows])
        row = min(rows, key=lambda r: abs(r["frequency"] - HELD_HZ))
        density = grouped({device: row["onoise_" + device] for device in devices})

        title = (f"Held noise at {run.name}: {math.sqrt(total) * 1e6:.1f} uVrms to 1 GHz, "
                 f"{row['onoise_spectrum'] * 1e9:.1f} nV/rtHz at {row['frequency'] / 1e6:.2f} MHz")
        print_table(title, ["uVrms", "share %", ">50k uV", "nV/rtHz"],
                    [(group, (math.sqrt(whole[group]) * 1e6, 100 * whole[group] / total,
                              math.sqrt(above[group]) * 1e6, density.get(group, 0) * 1e9))
                     for group in sorted(whole, key=lambda g: -whole[g])])


# ---- offset -----------------------------------------------------------------
def offset_deck(stage1):
    return f"""* Offset sensitivity of the op-amp in a unity-gain follower
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.include {ROOT}/circuit/bias_ref.spice
.include stage1.spice
.include {ROOT}/circuit/stage2.spice
.include {ROOT}/circuit/opamp.spice
vsupply vdd 0 3.3
vinput  inp 0 1.2
xbias   vdd 0 vdd vbp vbpc vbnc vbn sleep bias_ref
xcore   vdd 0 inp amp amp vbp vbpc vbnc vbn sleep opamp
rstring amp 0 64k
.control
op
let offset_uv = (v(amp) - v(inp)) * 1e6
print offset_uv
""" + "".join(
        f"let ratio_{device} = abs(@n.xcore.xstage1.{device}.nsg13_hv_{kind}[ids] / @n.xcore.xstage1.{device}.nsg13_hv_{kind}[gm])\n"
        f"print ratio_{device}\n" for device, _, kind in SIDES.values()) + ".endc\n.end\n"


def offset_run(stage1, shifted=None):
    folder = WORK / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    if shifted:
        device, gate, _ = SIDES[shifted]
        stage1, found = re.subn(rf"^({device}\s+\S+\s+){gate}\b", rf"\g<1>{gate}_shifted", stage1, flags=re.M)
        if found != 1:
            sys.exit(f"no gate {gate} on {device}")
        stage1 = stage1.replace(".ends stage1", f"vshift {gate}_shifted {gate} 1m\n.ends stage1")
    (folder / "stage1.spice").write_text(stage1)
    (folder / "offset.sp").write_text(offset_deck(stage1))
    output = run_ngspice(folder, "offset.sp")
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", output, re.M)}
    if "offset_uv" not in values:
        sys.exit("offset deck printed no offset")
    return values


def offset_shares():
    stage1 = (ROOT / "circuit" / "stage1.spice").read_text()
    sizes = {m.group(1): (float(m.group(2)), float(m.group(3)))
             for m in re.finditer(r"^(x\w+)\s.*?w=([0-9.]+)u\s+l=([0-9.]+)u", stage1, re.M)}
    base = offset_run(stage1)
    print(f"\nOffset at tt: systematic {base['offset_uv'] / 1e3:.3f} mV")
    print(f"{'group':20s} {'dVos/dVt':>9s} {'sigma mV':>9s}")

    width, length = sizes["xmpa1"]
    side = PELGROM["pmos"][0] / math.sqrt(4 * width * length)
    power = 2 * side ** 2
    print(f"{'pair':20s} {1.0:9.3f} {math.sqrt(2) * side:9.3f}")
    for group, (device, _, kind) in SIDES.items():
        slope = (offset_run(stage1, group)["offset_uv"] - base["offset_uv"]) / 1e3
        width, length = sizes[device]
        threshold = PELGROM[kind][0] / math.sqrt(width * length)
        factor = PELGROM[kind][1] / 100 / math.sqrt(width * length) * base[f"ratio_{device}"] * 1e3
        sigma = math.sqrt(2) * abs(slope) * math.hypot(threshold, factor)
        power += sigma ** 2
        print(f"{group:20s} {abs(slope):9.3f} {sigma:9.3f}")
    print(f"{'total':20s} {'':9s} {math.sqrt(power):9.3f}")


if __name__ == "__main__":
    WORK.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:2] == ["held"]:
        held_shares(sys.argv[2] if len(sys.argv) > 2 else "tt")
    else:
        noise_shares()
        offset_shares()
