# ----------------------------------------------------------------------------
# model.py    Fit the op-amp macromodel and compare it with transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from turvel.analysis import measure                         # noqa: E402
from turvel.figures import thd_difference_db                # noqa: E402
from turvel.macromodel import (                             # noqa: E402
    Parameters, SweepError, fit_response, fit_transfer, read_columns,
    rising_everywhere, slew_rate, transfer_departure,
)
from turvel.record import RecordError, read_record          # noqa: E402

DECKS    = ROOT / "bench" / "model"
OSDI     = ROOT / "build" / "model" / "opamp.osdi"
SUBCKT   = re.compile(r"^\.subckt\s+opamp\s.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
MODULE   = re.compile(r"^\s*module\s+opamp_va\s*\(([^)]*)\)", re.M)
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed or left no result."""


# ---- run folders ---------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return Path(value)


def spiceinit(extra=""):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    return kit.read_text() + extra


def prepare(folder, header, cells, init):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(init)
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)
    shutil.copy(DECKS / "openloop.inc", folder / "openloop.inc")


def subckt_ports(netlist):
    """Ports of the opamp subcircuit, from its .subckt line and continuations."""
    found = SUBCKT.findall(netlist)
    if len(found) != 1:
        raise BenchError("the netlist must hold exactly one opamp subcircuit")
    lines = found[0].splitlines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    ports = [word.lower() for word in words if "=" not in word]
    if not ports:
        raise BenchError("the opamp subcircuit has no ports")
    return ports


def module_ports(source):
    """Ports of the Verilog-A module, in its own order."""
    match = MODULE.search(source)
    if not match:
        raise BenchError("model/opamp.va has no opamp_va module")
    return [port.strip().lower() for port in match.group(1).split(",")]


def model_cells(netlist, parameters, source=None):
    ports = subckt_ports(netlist)
    module = module_ports(source if source is not None else (ROOT / "model" / "opamp.va").read_text())
    if sorted(ports) != sorted(module):
        raise BenchError(f"opamp ports {' '.join(ports)} differ from the model's {' '.join(module)}")
    macro = (
        "* opamp, Verilog-A macromodel fitted to the transistors\n"
        f".subckt opamp {' '.join(ports)}\n"
        f"nmacro {' '.join(module)} opamp_fit\n"
        ".ends opamp\n"
        f"{parameters.card('opamp_fit')}\n"
    )
    return SUBCKT.sub(lambda match: macro, netlist)


# ---- ngspice -----------------------------------------------------------------

def start(folder, deck):
    log = open(folder / (Path(deck).stem + ".log"), "w")
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    process = subprocess.Popen(
        ["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env
    )
    return process, log


def finish(folder, deck, process, log):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = (folder / (Path(deck).stem + ".log")).read_text()
    failure = FAILURES.search(text)
    if process.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {process.returncode}"
        raise BenchError(f"{folder.name}/{deck} failed ({reason}); see its log")
    return usage.ru_utime + usage.ru_stime


def simulate(folder, deck):
    return finish(folder, deck, *start(folder, deck))


# ---- characterisation --------------------------------------------------------

def characterise(folder):
    simulate(folder, "transfer.sp")
    # Each sweep's first row is its operating point, which may be unsettled
    # (transfer.sp), and lies one step before the span.
    coarse = read_columns(folder / "coarse.txt", 2)[:, 1:]
    fine = read_columns(folder / "fine.txt", 2)[:, 1:]
    transfer = fit_transfer(coarse, fine)

    (folder / "centre.inc").write_text(f".param centre = {transfer.offset_v:.12g}\n")
    simulate(folder, "gain.sp")
    response = fit_response(*read_columns(folder / "gain.txt", 3))
    _, real, imaginary = read_columns(folder / "impedance.txt", 3, least=1)
    impedance = float(abs(complex(real[0], imaginary[0])))

    simulate(folder, "slew.sp")
    time, amp = read_columns(folder / "slew.txt", 2)
    rising = slew_rate(time, amp, 5e-6, 15e-6)
    falling = slew_rate(time, amp, 15e-6, 25e-6)
    return {
        "transfer": transfer, "fine": fine, "response": response,
        "impedance": impedance, "rising": rising, "falling": falling,
    }


def parameters_of(figures):
    transfer = figures["transfer"]
    return Parameters(
        a0=transfer.gain,
        gbw=figures["response"].gbw_hz,
        srise=figures["rising"],
        sfall=figures["falling"],
        vos=transfer.offset_v,
        k2=transfer.quadratic_per_v,
        k3=transfer.cubic_per_v2,
        vlow=transfer.low_v,
        vhigh=transfer.high_v,
        rout=figures["impedance"],
    )


def record_figures(folder):
    held = measure(read_record(folder / "held.txt"))
    res = measure(read_record(folder / "res.txt"))
    return held, res


# ---- bench -------------------------------------------------------------------

def fit_figures(figures):
    """The figures of the transistors' characterisation alone."""
    transfer, response = figures["transfer"], figures["response"]
    return {
        "a0_db":              20 * math.log10(response.gain),
        "pole_hz":            response.pole_hz,
        "gbw_mhz":            response.gbw_hz / 1e6,
        "unity_mhz":          response.unity_hz / 1e6,
        "slew_rise_v_per_us": figures["rising"] / 1e6,
        "slew_fall_v_per_us": figures["falling"] / 1e6,
        "swing_low_v":        transfer.low_v,
        "swing_high_v":       transfer.high_v,
        "offset_uv":          transfer.offset_v * 1e6,
        "fit_a0_db":          20 * math.log10(transfer.gain),
        "quadratic_per_v":    transfer.quadratic_per_v,
        "cubic_per_v2":       transfer.cubic_per_v2,
        "fit_error_uv":       transfer.fit_error_v * 1e6,
        "rout_ohm":           figures["impedance"],
    }


def fit_only(folder, header, netlist):
    """Characterise the transistors and print their figures, with no record.

    The open-loop gain row reads this, so that a fault in the op-amp's bias
    is judged without the two THD records of the comparison.
    """
    transistors = folder / "transistor"
    prepare(transistors, header, netlist, spiceinit())
    figures = characterise(transistors)
    for name, value in fit_figures(figures).items():
        print(f"{name} = {value:.6g}")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST").read_text()
    if sys.argv[1:] == ["--fit"]:
        fit_only(folder, header, netlist)
        return
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; the only option is --fit")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; build it with make model")

    transistors = folder / "transistor"
    macro = folder / "model"
    prepare(transistors, header, netlist, spiceinit())

    # The transistor record runs beside the characterisation.
    record = start(transistors, "record.sp")
    try:
        figures = characterise(transistors)
        if not rising_everywhere(figures["transfer"]):
            raise BenchError("the fitted polynomial does not rise over the whole swing")
        parameters = parameters_of(figures)
        prepare(macro, header, model_cells(netlist, parameters), spiceinit(f"osdi '{OSDI}'\n"))
        fitted = characterise(macro)

        # The tanh input stage and the output resistance shift the model's own
        # gain-bandwidth and edge slope a little, so both are scaled once.
        parameters = replace(
            parameters,
            gbw=parameters.gbw * figures["response"].gbw_hz / fitted["response"].gbw_hz,
            srise=parameters.srise * figures["rising"] / fitted["rising"],
            sfall=parameters.sfall * figures["falling"] / fitted["falling"],
        )
        (macro / "cells.spice").write_text(model_cells(netlist, parameters))
        (folder / "opamp_fit.model").write_text(parameters.card("opamp_fit") + "\n")
        fitted = characterise(macro)
        model_cpu = simulate(macro, "record.sp")
    except BaseException:
        record[0].kill()
        raise
    transistor_cpu = finish(transistors, "record.sp", *record)

    transistor_held, transistor_res = record_figures(transistors)
    model_held, model_res = record_figures(macro)

    results = fit_figures(figures)
    results.update({
        "model_gbw_mhz":          fitted["response"].gbw_hz / 1e6,
        "model_slew_rise_v_per_us": fitted["rising"] / 1e6,
        "model_slew_fall_v_per_us": fitted["falling"] / 1e6,
        "transfer_departure_uv":  transfer_departure(fitted["fine"], figures["fine"]) * 1e6,
        "thd_dbc":                model_held.thd_dbc,
        "transistor_thd_dbc":     transistor_held.thd_dbc,
        "thd_error_db":           thd_difference_db(model_held.thd_dbc, transistor_held.thd_dbc),
        "res_thd_dbc":            model_res.thd_dbc,
        "transistor_res_thd_dbc": transistor_res.thd_dbc,
        "res_thd_error_db":       thd_difference_db(model_res.thd_dbc, transistor_res.thd_dbc),
        "model_cpu_s":            model_cpu,
        "transistor_cpu_s":       transistor_cpu,
        "cpu_ratio":              transistor_cpu / model_cpu,
    })
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RecordError, SweepError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
