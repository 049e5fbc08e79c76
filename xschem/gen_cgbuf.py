#!/usr/bin/env python3
"""Types out potis_cgbuf.sch, the gm-boosted common-gate current buffer."""

import math
from pathlib import Path

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "iopin"), ("inn", "iopin"),
         ("outp", "iopin"), ("outn", "iopin"), ("cms", "ipin"), ("vcmb", "ipin"), ("ibn", "ipin")]

# RESISTORS
# res_high_po at W = 1 um is close to 380 ohm of heads plus 325 ohm per um of body,
# so a ratio is set by length as L2 = k L1 + (k - 1) 380 / 325.
HEAD_UM = 380 / 325
UNIT_W = 1.0


def ratio_length(base, k):
    return k * base + (k - 1) * HEAD_UM


TAIL_L = 1.6                            # 0.9 kohm, 0.27 V at 0.3 mA
REF_L = ratio_length(TAIL_L, 15)        # 13.5 kohm, 0.27 V at 20 uA
CMFB_TAIL_L = ratio_length(5.0, 2)      # 4 kohm, 0.08 V at 20 uA
LOAD_L = 1.6                            # 0.9 kohm, 0.23 V at 0.26 mA
DAMP_W, DAMP_L = 6, 0.8                 # about 105 ohm

# CAPACITORS
MIM_AREA_FF = 2.0
MIM_EDGE_FF = 0.19
CIN_PF = 5.0
CIN_SIDE = 30.0

FET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=1):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def fet(self, x, y, name, model, drain, gate, source, body, width, length, fingers, reason):
        symbol = model.replace("sky130_fd_pr__", "")
        self.lines.append(
            f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} nf={fingers} mult=1 "
            f"{FET_AREAS} model={symbol} spiceprefix=X}}")
        top, bottom = (drain, source) if symbol.startswith("nfet") else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)
        self.text(x + 60, y + 20, reason, 0.15)

    def resistor(self, x, y, name, plus, minus, body, width, length, reason):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:.2f} "
            f"model=res_high_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body, 0)
        self.text(x + 30, y + 20, reason, 0.15)

    def mim(self, x, y, name, top, bottom, side, count, reason):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side:.2f} L={side:.2f} MF={count} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x + 30, y + 20, reason, 0.15)

    def wire(self, x, y, name, net, femto):
        self.lines.append(
            f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={femto:g}f footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


def mim_plan(pf):
    square = MIM_AREA_FF * CIN_SIDE ** 2 + 4 * MIM_EDGE_FF * CIN_SIDE
    count = math.ceil(pf * 1e3 / square)
    ff = pf * 1e3 / count
    side = (-4 * MIM_EDGE_FF + math.sqrt((4 * MIM_EDGE_FF) ** 2 + 4 * MIM_AREA_FF * ff)) / (2 * MIM_AREA_FF)
    return side, count


def half(sheet, x0, side):
    """One common-gate half, side is p or n."""
    inp, out, gate = f"in{side}", f"out{side}", f"g1{side}"
    tail, load, damp = f"ts{side}", f"ls{side}", f"cd{side}"
    s = sheet
    s.text(x0, -620, f"HALF {side.upper()}", 0.3)
    s.fet(x0, -400, f"M1{side}", "nfet_01v8_lvt", out, gate, inp, inp, 120, 0.15, 24,
          "common gate 0.3 mA, weak inversion, lvt in a deep n-well p-well tied to source: no body effect, g1 near 1.3 V")
    s.fet(x0 + 300, -400, f"M3{side}", "nfet_01v8_lvt", gate, inp, "vss", "vss", 160, 0.2, 32,
          "booster 0.12 mA, wide for gm/Id near weak inversion, L 0.2 with M6 sets gain 20")
    s.fet(x0 + 300, -550, f"M6{side}", "pfet_01v8_lvt", gate, "pc", "vdd", "vdd", 48, 0.5, 12,
          "booster load 0.12 mA, 12 times Mpc, L 0.5 with M3 sets gain 20, saturated down to 0.3 V")
    s.fet(x0, -250, f"M2{side}", "nfet_01v8_lvt", inp, "ibn", tail, "vss", 60, 1, 15,
          "tail 0.3 mA, 15 fingers of the reference")
    s.resistor(x0, -130, f"R2{side}", tail, "vss", "vss", UNIT_W, TAIL_L,
               "tail degeneration 0.27 V cuts thermal and flicker noise")
    s.fet(x0, -800, f"M5{side}", "pfet_01v8_lvt", out, "pb", load, "vdd", 520, 2, 52,
          "fixed load 0.26 mA, 26 times Mpr, L 2 and wide for ro near 0.35 V")
    s.resistor(x0, -920, f"R5{side}", "vdd", load, "vss", UNIT_W, LOAD_L,
               "load degeneration 0.23 V, noise against headroom at X")
    s.fet(x0 + 300, -800, f"M8{side}", "pfet_01v8_lvt", out, "cmc", "vdd", "vdd", 12, 1.5, 4,
          "CM-controlled load 40 uA, four times Mdb, narrow for low gm and a small gate")
    cin_side, cin_count = mim_plan(CIN_PF)
    s.resistor(x0 + 600, -400, f"Rd{side}", inp, damp, "vss", DAMP_W, DAMP_L,
               "damping for boost-loop phase margin, zero near 300 MHz")
    s.mim(x0 + 600, -250, f"Cin{side}", damp, "vss", cin_side, cin_count, "5 pF input capacitor, small because the booster noise flows through it")
    s.wire(x0 + 800, -400, f"Cw{1 if side == 'p' else 5}", inp, 20)
    s.wire(x0 + 900, -400, f"Cw{2 if side == 'p' else 6}", gate, 5)
    s.wire(x0 + 1000, -400, f"Cw{3 if side == 'p' else 7}", out, 20)
    s.wire(x0 + 800, -250, f"Cw{4 if side == 'p' else 8}", damp, 60)


def bias(sheet, x0):
    s = sheet
    s.text(x0, -620, "BIAS AND CMFB", 0.3)
    s.fet(x0, -250, "Mb", "nfet_01v8_lvt", "ibn", "ibn", "rb", "vss", 4, 1, 1, "reference diode, 20 uA from the bias cell")
    s.resistor(x0, -130, "Rb", "rb", "vss", "vss", UNIT_W, REF_L, "15 tails of degeneration")
    s.fet(x0 + 250, -250, "Mr1", "nfet_01v8_lvt", "pb", "ibn", "r1", "vss", 2, 1, 1, "10 uA for the load reference")
    s.resistor(x0 + 250, -130, "Rr1", "r1", "vss", "vss", UNIT_W, ratio_length(REF_L, 2), "half the width of Mb, twice Rb")
    s.fet(x0 + 250, -800, "Mpr", "pfet_01v8_lvt", "pb", "pb", "pr", "vdd", 20, 2, 2, "load reference diode, 10 um fingers as M5")
    s.resistor(x0 + 250, -920, "Rpr", "vdd", "pr", "vss", UNIT_W, ratio_length(LOAD_L, 26), "26 loads of degeneration")
    s.fet(x0 + 500, -250, "Mr2", "nfet_01v8_lvt", "pc", "ibn", "r2", "vss", 2, 1, 1, "10 uA for the booster reference")
    s.resistor(x0 + 500, -130, "Rr2", "r2", "vss", "vss", UNIT_W, ratio_length(REF_L, 2), "as Rr1")
    s.fet(x0 + 500, -800, "Mpc", "pfet_01v8_lvt", "pc", "pc", "vdd", "vdd", 4, 0.5, 1, "booster reference diode, no degeneration for headroom")
    s.fet(x0 + 750, -250, "M9", "nfet_01v8_lvt", "ct", "ibn", "r9", "vss", 1.2, 1, 1,
          "CMFB tail 20 uA, light degeneration for headroom, width set by simulation")
    s.resistor(x0 + 750, -130, "R9", "r9", "vss", "vss", UNIT_W, CMFB_TAIL_L, "0.08 V, no room for more at ss_cold")
    s.fet(x0 + 700, -400, "M7a", "nfet_01v8_lvt", "cmd", "cms", "ct", "vss", 40, 0.5, 8, "CMFB pair, weak inversion for headroom")
    s.fet(x0 + 950, -400, "M7b", "nfet_01v8_lvt", "cmc", "vcmb", "ct", "vss", 40, 0.5, 8, "CMFB pair, reference side")
    s.fet(x0 + 700, -800, "Mda", "pfet_01v8_lvt", "cmd", "cmd", "vdd", "vdd", 3, 1.5, 1, "dummy diode for balance")
    s.fet(x0 + 950, -800, "Mdb", "pfet_01v8_lvt", "cmc", "cmc", "vdd", "vdd", 3, 1.5, 1, "master of the controlled loads")
    s.wire(x0 + 1200, -400, "Cw9", "ibn", 20)
    s.wire(x0 + 1300, -400, "Cw10", "pb", 15)
    s.wire(x0 + 1400, -400, "Cw11", "pc", 10)
    s.wire(x0 + 1500, -400, "Cw12", "cmc", 10)
    s.wire(x0 + 1600, -400, "Cw13", "cms", 10)


def main():
    sheet = Sheet()
    sheet.text(-1400, -1100, "Generated by gen_cgbuf.py")
    for n, (port, kind) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -1400 {-1000 + 20 * n} 0 0 {{name=p{n + 1} lab={port}}}")
    half(sheet, -1000, "p")
    half(sheet, 300, "n")
    bias(sheet, 1600)
    here = Path(__file__).resolve().parent
    (here / "potis_cgbuf.sch").write_text("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
