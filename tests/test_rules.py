# ----------------------------------------------------------------------------
# test_rules.py    Known answers of the layout rule script
# ----------------------------------------------------------------------------

import os
import re
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases" / "rules"

# The script needs klayout.db, which the EDA interpreter carries.
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"

RESOLUTION_UM = 0.02

ACTIV, PSD, NWELL, CONT, IND = (1, 0), (14, 0), (31, 0), (6, 0), (27, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
METAL1_TEXT = (8, 25)
LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")


# ----------------------------------------------------------------------------
# GDS writer
# ----------------------------------------------------------------------------
# The cases are written in plain Python, so that the tests share no code
# with the script that they measure.

# record types with their data types
HEADER,   BGNLIB,  LIBNAME, UNITS    = 0x0002, 0x0102, 0x0206, 0x0305
BGNSTR,   STRNAME, ENDSTR,  ENDLIB   = 0x0502, 0x0606, 0x0700, 0x0400
BOUNDARY, TEXT,    LAYER,   DATATYPE = 0x0800, 0x0C00, 0x0D02, 0x0E02
TEXTTYPE, XY,      STRING,  ENDEL    = 0x1602, 0x1003, 0x1906, 0x1100


def record(kind, data=b""):
    return struct.pack(">HH", 4 + len(data), kind) + data


def ascii_data(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2**56).to_bytes(7, "big")


def nm(um):
    return round(um * 1000)


def write_gds(name, boxes, labels=(), cell="opamp"):
    """Boxes as (layer, x1, y1, x2, y2) and labels as (layer, x, y, text), in um."""
    no_time = bytes(24)
    stream = [
        record(HEADER, struct.pack(">h", 600)),
        record(BGNLIB, no_time),
        record(LIBNAME, ascii_data("cases")),
        record(UNITS, real8(1e-3) + real8(1e-9)),
        record(BGNSTR, no_time),
        record(STRNAME, ascii_data(cell)),
    ]
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        stream += [
            record(BOUNDARY),
            record(LAYER, struct.pack(">h", layer)),
            record(DATATYPE, struct.pack(">h", datatype)),
            record(XY, b"".join(struct.pack(">ii", nm(x), nm(y)) for x, y in corners)),
            record(ENDEL),
        ]
    for (layer, texttype), x, y, text in labels:
        stream += [
            record(TEXT),
            record(LAYER, struct.pack(">h", layer)),
            record(TEXTTYPE, struct.pack(">h", texttype)),
            record(XY, struct.pack(">ii", nm(x), nm(y))),
            record(STRING, ascii_data(text)),
            record(ENDEL),
        ]
    stream += [record(ENDSTR), record(ENDLIB)]

    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.gds"
    path.write_bytes(b"".join(stream))
    return path


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run_rules(*arguments, netlist=None):
    if shutil.which(PYTHON) is None:
        pytest.fail(f"no interpreter {PYTHON} to run {SCRIPT.name}")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=environment, timeout=120)


def figures(*arguments, netlist=None):
    result = run_rules(*arguments, netlist=netlist)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"lu_b_um"} | {f"{name}_wide_space_count" for name in LAYERS}
    return {name: float(value) for name, value in found.items()}


def counts(*arguments):
    found = figures(*arguments)
    return {name: found[f"{name}_wide_space_count"] for name in LAYERS}


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def lines(layer, width, space, run):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, 2 * width + space)]


def no_figures(result):
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_n_active_25um_from_tie_fails():
    gds = write_gds("lu_far", tie(0, 0, 1, 10) + [(ACTIV, 25.5, 0, 26, 10)])
    distance = figures(gds)["lu_b_um"]

    assert distance == pytest.approx(25, abs=RESOLUTION_UM)
    assert distance > 20


def test_row_with_end_ties_reads_its_middle():
    # The kit's deck passes this 45 um row, because its ends lie near the
    # ties, but its middle is 23 um from both.
    row = tie(0, 0, 1, 10) + tie(47, 0, 48, 10) + [(ACTIV, 1.5, 0, 46.5, 10)]
    gds = write_gds("lu_row", row)

    assert figures(gds)["lu_b_um"] == pytest.approx(23, abs=RESOLUTION_UM)


def test_row_with_side_tie_reads_its_far_edge():
    row = tie(0, 0, 1, 10) + tie(47, 0, 48, 10) + [(ACTIV, 1.5, 0, 46.5, 10)]
    gds = write_gds("lu_side", row + tie(1.5, 11, 46.5, 12))

    assert figures(gds)["lu_b_um"] == pytest.approx(11, abs=RESOLUTION_UM)


def test_ring_tie_reads_centre_of_its_hole():
    ring = tie(0, 0, 32, 1) + tie(0, 31, 32, 32) + tie(0, 1, 1, 31) + tie(31, 1, 32, 31)
    gds = write_gds("lu_ring", ring + [(ACTIV, 11, 11, 21, 21)])

    assert figures(gds)["lu_b_um"] == pytest.approx(15, abs=RESOLUTION_UM)


def test_n_active_in_nwell_and_p_active_do_not_count():
    layout = tie(0, 0, 1, 10) + [
        (ACTIV, 100, 0, 110, 10), (NWELL, 99, -1, 111, 11),
        (ACTIV, 200, 0, 210, 10), (PSD, 200, 0, 210, 10),
    ]
    gds = write_gds("lu_nwell", layout)

    assert figures(gds)["lu_b_um"] == 0


def test_n_active_without_tie_fails():
    no_figures(run_rules(write_gds("lu_no_tie", [(ACTIV, 0, 0, 10, 10)])))


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

# A space of 0.23 um meets M2.b but not M2.e.
@pytest.mark.parametrize("space, expected", [(0.2, 1), (0.23, 1), (0.3, 0)])
def test_wide_metal2_pair(space, expected):
    gds = write_gds(f"metal2_{nm(space)}", lines(METAL2, 0.5, space, 2))

    assert counts(gds) == {name: expected if name == "metal2" else 0 for name in LAYERS}


def test_run_of_exactly_1um_passes():
    gds = write_gds("metal2_run_1um", lines(METAL2, 0.5, 0.2, 1))

    assert counts(gds)["metal2"] == 0


def test_layer_with_no_wide_line_reads_0():
    gds = write_gds("metal2_narrow", lines(METAL2, 0.3, 0.22, 5))

    assert counts(gds)["metal2"] == 0


@pytest.mark.parametrize("layer, name, expected", [(METAL1, "metal1", 1), (METAL2, "metal2", 0)])
def test_width_limit_of_each_layer(layer, name, expected):
    gds = write_gds(f"{name}_035", lines(layer, 0.35, 0.2, 2))

    assert counts(gds)[name] == expected


@pytest.mark.parametrize("run, expected", [(12, 1), (8, 0)])
def test_10um_lines_need_06um(run, expected):
    gds = write_gds(f"metal3_run_{run}", lines(METAL3, 12, 0.4, run))

    assert counts(gds)["metal3"] == expected


@pytest.mark.parametrize("run, expected", [(60, 1), (40, 0)])
def test_topmetal2_5um_rule(run, expected):
    gds = write_gds(f"topmetal2_run_{run}", lines(TOPMETAL2, 6, 4, run))

    assert counts(gds)["topmetal2"] == expected


def test_topmetal2_inductor_left_out():
    layout = lines(TOPMETAL2, 6, 4, 60) + [(IND, -1, -1, 61, 17)]
    gds = write_gds("topmetal2_inductor", layout)

    assert counts(gds)["topmetal2"] == 0


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------

def test_missing_gds_fails():
    no_figures(run_rules(CASES / "missing.gds"))


def test_garbled_gds_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    garbled = CASES / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")

    no_figures(run_rules(garbled))


def test_missing_top_cell_fails():
    gds = write_gds("other_cell", tie(0, 0, 1, 1), cell="other")

    no_figures(run_rules(gds, "opamp"))


# ----------------------------------------------------------------------------
# Ties against the netlist
# ----------------------------------------------------------------------------

def wired_tie(name, label):
    layout = tie(0, 0, 2, 2) + [(CONT, 0.9, 0.9, 1.06, 1.06), (METAL1, 0.5, 0.5, 1.5, 1.5)]
    return write_gds(name, layout + [(ACTIV, 5, 0, 6, 2)], [(METAL1_TEXT, 1, 1, label)])


def write_netlist(name, ports):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.spice"
    path.write_text(f".subckt opamp {ports}\n+ amp\n.ends opamp\n")
    return path


def test_tie_on_vss_passes():
    netlist = write_netlist("ports_vss", "vdd vss inp inn")

    assert figures(wired_tie("tie_vss", "vss"), netlist=netlist)["lu_b_um"] == pytest.approx(
        4, abs=RESOLUTION_UM)


def test_tie_on_other_net_fails():
    result = run_rules(wired_tie("tie_gnd", "gnd"), netlist=write_netlist("ports_vss", "vdd vss"))

    no_figures(result)
    assert "not wired to vss" in result.stderr


def test_unwired_tie_fails():
    gds = write_gds("tie_bare", tie(0, 0, 2, 2) + [(ACTIV, 5, 0, 6, 2)])

    no_figures(run_rules(gds, netlist=write_netlist("ports_vss", "vdd vss")))


def test_netlist_without_vss_port_fails():
    netlist = write_netlist("ports_gnd", "vdd gnd inp inn")

    no_figures(run_rules(wired_tie("tie_vss", "vss"), "--netlist", netlist))


def test_missing_netlist_fails():
    no_figures(run_rules(wired_tie("tie_vss", "vss"), netlist=CASES / "missing.spice"))
