"""The X-parasitic bench: the calibrated filter with the X nodes' own capacitance cancelled."""

import re

import numpy as np

from potis import measure
from potis.filter_bench import CODE_BITS, CORE, MIXER, calibrate, held_logic, references, supplies
from potis.loops_bench import flat_circuit, subcircuit_span
from potis.model_bench import REPLICA_UNITS
from potis.spice import Corner, SimulationError, print_figures, read_columns, run, run_bench

PROBE_HZ = (1e6, 10e6)

# Rrep is REPLICA_UNITS filter resistor units where 25.1 R asks for 100.5.
PREDISTORTION_PCT = 100 * (REPLICA_UNITS / 100.5 - 1)


def without_zx(corner):
    """The cells and levels with the Zx network taken out of the channel, leaving the buffer, Ri and the wiring."""
    text = flat_circuit(corner)
    start, stop = subcircuit_span(text, "potis_channel")
    body, count = re.subn(r"(?im)^xzx\s.*\n", "", text[start:stop])
    if count != 1:
        raise SimulationError(f"potis_channel holds {count} Zx instances, not one")
    return text[:start] + body + text[stop:]


def x_capacitance(corner, code):
    """Capacitance of each X node to AC ground, from a differential current driven into X without Zx."""
    circuit = corner.folder / "without_zx.spice"
    circuit.write_text(without_zx(corner))
    body = [supplies(corner.vdd), MIXER.format(noisy=0, drive=0), references(corner.vdd),
            *held_logic(code, corner.vdd), CORE,
            "ix outn outp dc 0 ac 1",
            ".control", "set num_threads=1", "ac dec 40 100k 100meg",
            # Each side carries the drive, so its admittance is twice the differential one.
            "let yside = 2 / (v(outp) - v(outn))", "let cside = imag(yside) / (2 * pi * real(frequency))",
            "wrdata x_capacitance.txt cside", ".endc"]
    run(corner, "x_capacitance", "\n".join(body), circuit=circuit)
    freq, capacitance = read_columns(corner.folder / "x_capacitance.txt", 1)
    values = [measure.at(freq, capacitance, hz) for hz in PROBE_HZ]
    if not all(value > 0 for value in values):
        raise SimulationError(f"the X node reads {values} F, not a capacitance")
    return values


def transimpedance(corner, code, cancel_f):
    """|Zt| at code, with a capacitor of -cancel_f on each X node."""
    name = "zt_cancelled" if cancel_f else "zt_as_drawn"
    logic = held_logic(code, corner.vdd)
    body = [supplies(corner.vdd), MIXER.format(noisy=0, drive=1), references(corner.vdd), *logic, CORE]
    if cancel_f:
        body += [f"cnegp outp 0 {-cancel_f:.6g}", f"cnegn outn 0 {-cancel_f:.6g}"]
    body += [".control", "set num_threads=1", "ac dec 40 10k 1g", "let zt = mag(v(outp) - v(outn))",
             f"wrdata {name}.txt zt", ".endc"]
    run(corner, name, "\n".join(body))
    return read_columns(corner.folder / f"{name}.txt", 1)


def main():
    corner = Corner()
    code, _ = calibrate(corner)
    if not 0 <= code < 2 ** CODE_BITS:
        raise SimulationError(f"code {code} is out of range")
    low, high = x_capacitance(corner, code)

    # The capacitance read at 10 MHz is the one that sets the corner.
    drawn = transimpedance(corner, code, 0)
    cancelled = transimpedance(corner, code, high)
    f_drawn = measure.f3db(*drawn)
    f_cancelled = measure.f3db(*cancelled)
    figures = {
        "code": code,
        "cx_1mhz_pf": low * 1e12,
        "cx_10mhz_pf": high * 1e12,
        "f3db_mhz": f_drawn / 1e6,
        "f3db_no_x_mhz": f_cancelled / 1e6,
        "x_pull_pct": 100 * (f_drawn / f_cancelled - 1),
        "predistortion_pct": PREDISTORTION_PCT,
        "rej50_db": measure.rejection(*drawn),
        "rej50_no_x_db": measure.rejection(*cancelled),
        "zt_dbohm": 20 * np.log10(measure.at(*drawn, 100e3)),
        "zt_no_x_dbohm": 20 * np.log10(measure.at(*cancelled, 100e3)),
    }
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "X-parasitic bench")
