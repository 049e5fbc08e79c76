import re
from types import SimpleNamespace

import pytest

from potis import filter_bench, loops_bench, power_bench, recal_bench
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


def test_reset_source_holds_rst_n_low_from_zero_and_over_each_later_low():
    text = filter_bench.reset_source(1.8, [(0, 6e-6), (15e-6, 15.1e-6)])
    points = [float(value) for value in text.split("\n")[0].split("pwl ")[1].split()]
    times, levels = points[0::2], points[1::2]
    assert times == sorted(times)
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8]
    assert times[2] == 6e-6 + 1e-9 and times[4] == 15e-6 + 1e-9 and times[5] == 15.1e-6
    assert text.split("\n")[1] == "rrst rsts rst_n 50"


def test_low_time_is_one_clock_period_unless_set_and_fails_on_a_garbled_value():
    assert recal_bench.low_time({}) == pytest.approx(100e-9)
    assert recal_bench.low_time({"SIGNOFF_RST_LOW_US": "2"}) == pytest.approx(2e-6)
    for garbled in ("two", "0", "-1", "500"):
        with pytest.raises(SimulationError):
            recal_bench.low_time({"SIGNOFF_RST_LOW_US": garbled})
