"""The power-split bench: supply current of each block after calibration, and the I/Q power it adds up to."""

from potis import measure
from potis.filter_bench import CORE, MIXER, held_logic, references, supplies
from potis.loops_bench import add_lines, flat_circuit, rewire
from potis.spice import Corner, read_columns, run, run_bench

CODE = 16
SETTLE_S = 3e-6
WINDOW_S = 1e-6

# block: (subcircuit, its instance path from the deck's top, the block's instance, its supply net)
BLOCKS = {
    "buffer": ("potis_channel", "xcore.xch", "xbuf", "vdd"),
    "ota": ("potis_zx", "xcore.xch.xzx", "xamp", "vdd"),
    "bias": ("potis_core", "xcore", "xbias", "vdd"),
    "q_bias_loads": ("potis_core", "xcore", "xq", "vdd"),
    "replica": ("potis_core", "xcore", "xrep", "vdd"),
    "comparator": ("potis_core", "xcore", "xcomp", "vdd"),
}


def metered_circuit(corner):
    """The cells and the SPICE levels with an ammeter in the supply pin of every block."""
    text = flat_circuit(corner)
    for block, (cell, _, instance, net) in BLOCKS.items():
        text = rewire(text, cell, instance, net, f"{net}_{block}")
        text = add_lines(text, cell, [f"vmeter_{block} {net} {net}_{block} 0"])
    return text


def main():
    corner = Corner()
    circuit = corner.folder / "metered.spice"
    circuit.write_text(metered_circuit(corner))
    meters = [f"i(v.{path}.vmeter_{block})" for block, (_, path, _, _) in BLOCKS.items()]
    body = [supplies(corner.vdd), MIXER.format(noisy=0, drive=0), references(corner.vdd),
            *held_logic(CODE, corner.vdd), CORE,
            # The operating point leaves the comparator's latch balanced and drawing current,
            # so it starts from the state it holds after calibration.
            ".ic v(cmp)=0", ".control", "set num_threads=1",
            f"tran 1n {SETTLE_S} 0 10n", "let channel = -i(vddch)", "let shared = -i(vdd)",
            "wrdata power.txt channel shared " + " ".join(meters), ".endc"]
    run(corner, "power", "\n".join(body), circuit=circuit)
    time, channel, shared, *blocks = read_columns(corner.folder / "power.txt", 2 + len(BLOCKS))

    start = SETTLE_S - WINDOW_S
    currents = {"vddch": measure.average(time, channel, start, SETTLE_S), "vdd": measure.average(time, shared, start, SETTLE_S)}
    currents |= {block: measure.average(time, values, start, SETTLE_S) for block, values in zip(BLOCKS, blocks)}
    for name, current in currents.items():
        print(f"i_{name}_ma = {1e3 * current:.5g}")
    print(f"p_iq_mw = {measure.power_iq_mw(corner.vdd, currents['vddch'], currents['vdd']):.5g}")


if __name__ == "__main__":
    run_bench(main, "power-split bench")
