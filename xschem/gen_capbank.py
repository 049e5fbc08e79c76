#!/usr/bin/env python3
"""Types out the capacitor bank schematics potis_capbank_*.sch, one per filter capacitor."""

import math
from pathlib import Path

MIM_AREA_FF = 2.0    # fF/um2 of cap_mim_m3_1
MIM_EDGE_FF = 0.19   # fF/um of its perimeter
BOTTOM_PLATE = 0.016  # metal3 bottom plate to substrate, as a share of the MIM value
WIRE_FF_PER_PF = 3.0  # estimated routing load on top and bot
MAX_SIDE = 30.0
MAX_FINGER = 8.0     # um, longest switch finger

# Each gate is fed from its code line through about 50 kohm of res_high_po. Above a few
# MHz the gate then follows the channel, so the gate capacitance of the wide switches
# stops loading the OTA's input and output. Driven straight from the line, it took
# 4 degrees from the OTA's differential phase margin.
GATE_RES_W, GATE_RES_L = 0.35, 49.0

FIXED = 0.62
UNIT = 0.025

# SWITCHES
# Sized for Ron C of at most 0.18 ns per bit at every corner, worst at ss_hot. The gate
# only reaches vdd, so every switch is lvt and the widths double with the unit count.
# name: (nominal pF, switch model, switch width per unit in um, extra units on the fixed part, why)
BANKS = {
    "potis_capbank_c1": (6.10, "nfet_01v8_lvt", 2.5, 0.0,
                         "source at vcmo on the OTA input, 0.16 ns at ss_hot"),
    "potis_capbank_c2": (9.84, "nfet_01v8_lvt", 4.0, 0.0,
                         "source at vss, same switch as the replica bank so that the two track"),
    "potis_capbank_cf": (25.4, "nfet_01v8_lvt", 16.0, 0.0,
                         "source on the OTA output, 0.18 ns at ss_hot with vcmo + 0.2 V"),
    # The replica carries half a unit less than the filter's C2 bank, so that the
    # search, which keeps a bit while the replica is still too small, rounds to the
    # nearest code instead of truncating.
    "potis_capbank_rep": (9.84, "nfet_01v8_lvt", 4.0, -0.5,
                          "source at vcmo on the replica OTA input, 0.15 ns at ss_hot"),
}

FET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def side_for(pf):
    """Square MIM side giving pf."""
    ff = pf * 1e3
    return (-4 * MIM_EDGE_FF + math.sqrt((4 * MIM_EDGE_FF) ** 2 + 4 * MIM_AREA_FF * ff)) / (2 * MIM_AREA_FF)


def mim_count(pf):
    """Number of equal squares, each at most MAX_SIDE, that make pf."""
    count = 1
    while side_for(pf / count) > MAX_SIDE:
        count += 1
    return count


def fingers_for(width):
    """Even finger count, so the shared inner drains land on bot."""
    return max(2, 2 * math.ceil(width / (2 * MAX_FINGER)))


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def mim(self, x, y, name, side, count):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={side:.2f} L={side:.2f} MF={count} spiceprefix=X}}")

    def load(self, x, y, name, farads):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={farads} footprint=1206 device=\"wire load\"}}")

    def resistor(self, x, y, name, width, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:g} "
                          f"model=res_high_po spiceprefix=X mult=1}}")

    def switch(self, x, y, name, model, width):
        # Mirrored top to bottom: source up to the unit, drain down to bot.
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 2 1 {{name={name} L=0.15 W={width:g} "
                          f"nf={fingers_for(width)} mult=1 {FET_AREAS} model={model} spiceprefix=X}}")


def bank(nominal, model, switch_width, extra, why):
    sheet = Sheet()
    unit = UNIT * nominal
    fixed = FIXED * nominal + extra * unit
    sheet.text(-400, -300, f"C = {fixed:.3f} pF + code x {unit:.4f} pF", 0.3)
    for n, port in enumerate(["top", "bot", "d0", "d1", "d2", "d3", "d4", "vss"]):
        kind = "iopin" if port in ("top", "bot", "vss") else "ipin"
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {-200 + 20 * n} 0 0 {{name=p{n + 1} lab={port}}}")

    # FIXED PART
    count = mim_count(fixed)
    sheet.mim(0, 0, "Cfix", side_for(fixed / count), count)
    sheet.text(20, 20, f"{FIXED:g} of nominal{' less half a unit' if extra else ''}, {count} squares")
    sheet.wire(0, -30, 0, -80, "top")
    sheet.wire(0, 30, 0, 200, "bot")

    # UNITS AND SWITCHES
    unit_side = side_for(unit)
    last = 0
    for bit in range(5):
        x, node = 200 + 200 * bit, f"b{bit}"
        sheet.mim(x, 0, f"Cu{bit}", unit_side, 2 ** bit)
        sheet.text(x + 20, 20, f"{2 ** bit} units")
        sheet.wire(x, -30, x, -80, "top")
        sheet.wire(last, -80, x, -80, "top")
        sheet.wire(x, 30, x, 50, node)
        sheet.wire(x, 50, x, 70, node)
        sheet.wire(x, 50, x + 60, 50, node)
        sheet.name(x + 30, 50, node)
        sheet.load(x + 60, 80, f"Cw{bit + 2}", f"{BOTTOM_PLATE * unit * 2 ** bit * 1e3 + 2:.3g}f")
        sheet.label(x + 60, 110, "vss", 1)

        sheet.switch(x - 20, 100, f"M{bit}", model, switch_width * 2 ** bit)
        sheet.resistor(x - 80, 130, f"Rg{bit}", GATE_RES_W, GATE_RES_L)
        if bit == 0:
            sheet.text(x - 180, 170, "50 kohm, gate isolation")
        sheet.wire(x - 80, 100, x - 40, 100, f"g{bit}")
        sheet.name(x - 60, 100, f"g{bit}")
        sheet.label(x - 80, 160, f"d{bit}")
        sheet.label(x - 100, 130, "vss")
        sheet.label(x, 100, "vss", 1)
        sheet.text(x + 20, 140, why if bit == 0 else f"{2 ** bit} x M0")
        sheet.wire(x, 130, x, 200, "bot")
        sheet.wire(last, 200, x, 200, "bot")
        last = x

    # WIRE LOADS
    sheet.load(-100, 230, "Cw1", f"{BOTTOM_PLATE * fixed:.3g}p")
    sheet.wire(-100, 200, 0, 200, "bot")
    sheet.label(-100, 260, "vss", 1)
    sheet.load(-100, -50, "Cw7", f"{WIRE_FF_PER_PF * nominal:.3g}f")
    sheet.wire(-100, -80, 0, -80, "top")
    sheet.label(-100, -20, "vss", 1)

    sheet.label(last, -80, "top", 1)
    sheet.label(last, 200, "bot", 1)
    return "\n".join(sheet.lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    for name, spec in BANKS.items():
        (here / f"{name}.sch").write_text(bank(*spec))


if __name__ == "__main__":
    main()
