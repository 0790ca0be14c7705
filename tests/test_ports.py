# ----------------------------------------------------------------------------
# test_ports.py    Op-amp port lists for the model bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class Card:
    def card(self, name):
        return f".model {name} opamp_va"


MODULE = "module opamp_va(vdd, vss, inp, inn, amp, vbp, vbpc, vbnc, vbn, sleep);\n"


# ---- netlist side ----------------------------------------------------------------

def test_ports_with_continuation():
    netlist = ".subckt opamp vdd vss inp inn\n+ amp vbp vbpc\n+ vbnc vbn SLEEP\nm1 a b c d n\n.ends opamp\n"
    assert bench.subckt_ports(netlist) == ["vdd", "vss", "inp", "inn", "amp", "vbp", "vbpc", "vbnc", "vbn", "sleep"]


def test_no_or_two_subcircuits():
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(".subckt stage1 a b\n.ends stage1\n")
    twice = ".subckt opamp a\n.ends opamp\n" * 2
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(twice)


# ---- model side --------------------------------------------------------------------

def test_module_order_kept():
    assert bench.module_ports(MODULE)[-1] == "sleep"


def test_macro_follows_both_orders():
    netlist = ".subckt opamp sleep vdd vss inp inn amp vbp vbpc vbnc vbn\nm1 a b c d n\n.ends opamp\n"
    cells = bench.model_cells(netlist, Card(), MODULE)
    assert ".subckt opamp sleep vdd vss inp inn amp vbp vbpc vbnc vbn\n" in cells
    assert "nmacro vdd vss inp inn amp vbp vbpc vbnc vbn sleep opamp_fit\n" in cells
    assert "m1 a b c d n" not in cells


def test_missing_port_refused():
    netlist = ".subckt opamp vdd vss inp inn amp vbp vbpc vbnc vbn\n.ends opamp\n"
    with pytest.raises(bench.BenchError, match="differ"):
        bench.model_cells(netlist, Card(), MODULE)
