"""The loops bench: loop gains by voltage and current injection at one break each.

Each loop is broken in a copy of the SPICE levels or of a leaf cell's netlist, at the
pins of one instance, and two AC runs give the loop gain and its phase margin.
"""

import re
from dataclasses import dataclass

import numpy as np

from potis import measure
from potis.filter_bench import CORE, MIXER, VREF, held_logic, references, supplies
from potis.spice import ROOT, Corner, SimulationError, read_columns, run, run_bench

LEVELS = ["potis_units", "potis_zx", "potis_channel", "potis_replica", "potis"]


@dataclass
class Loop:
    name: str
    cell: str            # subcircuit that holds the break
    path: str            # its instance path from the deck's top
    instances: tuple     # the instances whose pins are moved off the nets
    nets: tuple          # the nets broken, one or two (two for a differential pair)
    signs: tuple         # injection sign on each net: +-1 differential, ++1 common mode
    code: int = 16
    integrating: bool = False
    instance_drives: bool = True  # the moved pins drive the loop; else they are its load


DRIVERS = ("every transistor with a drain or source on the net",)

LOOPS = [
    Loop("ota_dm_pm_deg", "potis_zx", "xcore.xch.xzx", ("xamp",), ("aop", "aon"), (1, -1)),
    # The OTA's output common mode closes two loops, one through its own CMFB and one through
    # the T-network and the input pair, so the CM loop is broken at the output devices' drains,
    # which both pass through. The devices are found by type, so the break holds on the
    # extracted cell too.
    Loop("ota_cm_pm_deg", "potis_ota", "xcore.xch.xzx.xamp", DRIVERS, ("outp", "outn"), (1, 1)),
    # The replica's outputs are its ports, so its loop is broken at the OTA inputs.
    Loop("rep_pm_deg", "potis_replica", "xcore.xrep", ("xamp",), ("aip", "ain"), (1, -1), integrating=True, instance_drives=False),
    Loop("boost_pm_deg", "potis_cgbuf", "xcore.xch.xbuf", ("XM1p",), ("g1p",), (1,), instance_drives=False),
    Loop("buf_cm_pm_deg", "potis_cgbuf", "xcore.xch.xbuf", ("XM8p", "XM8n"), ("cmc",), (1,), instance_drives=False),
]


def subcircuit_span(text, cell):
    match = re.search(rf"(?ims)^\**\.subckt\s+{re.escape(cell)}\s.*?^\**\.ends\b", text)
    if not match:
        raise SimulationError(f"no subcircuit {cell} to break a loop in")
    return match.span()


def rewire(text, cell, instance, net, new):
    """Move the pins of instance in subcircuit cell from net to new. Instance lines are single lines."""
    start, stop = subcircuit_span(text, cell)
    body = text[start:stop]
    line = re.search(rf"(?im)^{re.escape(instance)}\s.*$", body)
    if not line:
        raise SimulationError(f"{cell} has no instance {instance}")
    words = line[0].split()
    nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word][:-1]
    moved = [index for index in nodes if words[index].lower() == net.lower()]
    if not moved:
        raise SimulationError(f"{instance} in {cell} has no pin on {net}")
    for index in moved:
        words[index] = new
    body = body[:line.start()] + " ".join(words) + body[line.end():]
    return text[:start] + body + text[stop:]


def rewire_drivers(text, cell, net, new):
    """Move every drain or source pin on net of the transistors in subcircuit cell to new."""
    start, stop = subcircuit_span(text, cell)
    lines = text[start:stop].split("\n")
    moved = 0
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith(("x", "m")) or "fet" not in words[5].lower():
            continue
        for index in (1, 3):
            if words[index].lower() == net.lower():
                words[index] = new
                moved += 1
        lines[number] = " ".join(words)
    if not moved:
        raise SimulationError(f"no transistor in {cell} has a drain or source on {net}")
    return text[:start] + "\n".join(lines) + text[stop:]


def add_lines(text, cell, lines):
    start, stop = subcircuit_span(text, cell)
    end = text.rindex("\n", start, stop) + 1
    return text[:end] + "\n".join(lines) + "\n" + text[end:]


def flat_circuit(corner):
    """The cells and the SPICE levels as one text, without their own includes, for a copy to change."""
    text = "\n".join([corner.netlist.read_text()] + [(ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS])
    return re.sub(r"(?im)^\.include .*$", "", text)


def broken_circuit(corner, loop):
    """The cells and the SPICE levels with the loop's break and its two injection sources."""
    text = flat_circuit(corner)
    probes = []
    for number, (net, sign) in enumerate(zip(loop.nets, loop.signs)):
        moved = f"{net}_moved"
        if loop.instances == DRIVERS:
            text = rewire_drivers(text, loop.cell, net, moved)
        else:
            for instance in loop.instances:
                text = rewire(text, loop.cell, instance, net, moved)
        driven, forward = (moved, net) if loop.instance_drives else (net, moved)
        probes += [f"vtian{number} {forward} {driven} dc 0 ac {{{sign}*vinj}}", f"itian{number} 0 {driven} dc 0 ac {{{sign}*iinj}}"]
        # A port of the cell has no node of its own name inside it, so both sides are read
        # through zero-volt taps on inner nodes.
        probes += [f"vtapd{number} {driven} tapd{number} 0", f"vtapf{number} {forward} tapf{number} 0"]
    if loop.integrating:
        # Only the bench closes the integrator at DC, through 1 Mohm, far below the loop's crossing,
        # so that the operating point exists.
        probes += ["rdca coa cia 1meg", "rdcb cob cib 1meg"]
    return add_lines(text, loop.cell, probes)


def body(corner, loop):
    control = [".control", "set num_threads=1", "ac dec 20 1 10g"]
    for number in range(len(loop.nets)):
        control += [f"let vd{number} = v({loop.path}.tapd{number})", f"let vf{number} = v({loop.path}.tapf{number})"]
    control += ["alterparam vinj=0", "alterparam iinj=1", "reset", "ac dec 20 1 10g"]
    for number in range(len(loop.nets)):
        # ngspice gives the current into the source's positive node, the forward side.
        control += [f"let if{number} = -i(v.{loop.path}.vtian{number})"]
    for part in ("real", "imag"):
        for number in range(len(loop.nets)):
            control += [f"let {part}_vd{number} = {part}(ac1.vd{number})", f"let {part}_vf{number} = {part}(ac1.vf{number})",
                        f"let {part}_if{number} = {part}(if{number})"]
    columns = [f"{part}_{kind}{number}" for part in ("real", "imag") for number in range(len(loop.nets)) for kind in ("vd", "vf", "if")]
    control += [f"wrdata {loop.name}.txt " + " ".join(columns), ".endc"]
    logic = held_logic(loop.code, corner.vdd)
    if loop.integrating:
        logic = [line.replace(f"vlrst lrst 0 {corner.vdd}", "vlrst lrst 0 0").replace(f"vlpd lpd 0 {corner.vdd}", "vlpd lpd 0 0")
                 for line in logic]
    # The integrating replica sees no reference difference, which would only saturate it.
    span = 0 if loop.integrating else VREF
    deck = [".param vinj=1 iinj=0", supplies(corner.vdd), MIXER.format(noisy=0, drive=0), references(corner.vdd, span), *logic,
            CORE, *control]
    return "\n".join(deck), columns


def read_gain(folder, loop):
    """Frequency and loop gain from the two AC runs that a loop's deck wrote into folder."""
    count = len(loop.nets)
    columns = [f"{part}_{kind}{number}" for part in ("real", "imag") for number in range(count) for kind in ("vd", "vf", "if")]
    scale, *data = read_columns(folder / f"{loop.name}.txt", len(columns))
    values = dict(zip(columns, data))

    def combined(kind):
        parts = [values[f"real_{kind}{n}"] + 1j * values[f"imag_{kind}{n}"] for n in range(count)]
        return sum(sign * part for sign, part in zip(loop.signs, parts)) / count

    return scale, measure.loop_gain(combined("vd"), combined("vf"), combined("if"))


def margin(corner, loop):
    text, _ = body(corner, loop)
    circuit = corner.folder / f"{loop.name}.spice"
    circuit.write_text(broken_circuit(corner, loop))
    run(corner, loop.name, text, circuit=circuit)
    scale, gain = read_gain(corner.folder, loop)
    return measure.phase_margin(scale, gain), 20 * np.log10(abs(gain[0]))


def main():
    corner = Corner()
    failed = []
    for loop in LOOPS:
        try:
            phase, dc = margin(corner, loop)
        except (SimulationError, measure.MeasureError) as error:
            failed.append(f"{loop.name}: {error}")
            continue
        print(f"{loop.name} = {phase:.4g}")
        print(f"{loop.name.replace('_pm_deg', '_dc_db')} = {dc:.4g}")
    if failed:
        raise SimulationError("; ".join(failed))


if __name__ == "__main__":
    run_bench(main, "loops bench")
