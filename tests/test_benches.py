import re
from types import SimpleNamespace

import pytest

from potis import loops_bench, power_bench
from potis.spice import SimulationError


def _subcircuit(text, cell):
    start, stop = loops_bench.subcircuit_span(text, cell)
    return text[start:stop]


def test_power_meters_sit_in_each_blocks_supply_pin(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    text = power_bench.metered_circuit(SimpleNamespace(netlist=cells))
    channel = _subcircuit(text, "potis_channel")
    assert re.search(r"(?m)^xbuf vdd_buffer vss ", channel)
    assert "vmeter_buffer vdd vdd_buffer 0" in channel
    core = _subcircuit(text, "potis_core")
    assert re.search(r"(?m)^xbias vdd_bias vss ", core)
    assert "vmeter_bias vdd vdd_bias 0" in core
    assert "vmeter_buffer" not in core


def test_rewire_fails_on_a_missing_instance_or_pin():
    text = ".subckt top a b\nx1 a b leaf\n.ends\n"
    assert "x1 c b leaf" in loops_bench.rewire(text, "top", "x1", "a", "c")
    with pytest.raises(SimulationError):
        loops_bench.rewire(text, "top", "x2", "a", "c")
    with pytest.raises(SimulationError):
        loops_bench.rewire(text, "top", "x1", "d", "c")


def test_drivers_of_a_net_are_moved_by_drain_or_source_but_not_by_gate():
    text = """.subckt amp out a vss vdd
XM1 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
X2 vdd b out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM3 c out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XR1 out d vss sky130_fd_pr__res_high_po W=1.41 L=0.5
.ends
"""
    body = _subcircuit(loops_bench.rewire_drivers(text, "amp", "out", "moved"), "amp")
    assert "XM1 moved a vss vss" in body
    assert "X2 vdd b moved vdd" in body
    assert "XM3 c out vss vss" in body
    assert "XR1 out d vss" in body
    with pytest.raises(SimulationError):
        loops_bench.rewire_drivers(text, "amp", "nowhere", "moved")
