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
