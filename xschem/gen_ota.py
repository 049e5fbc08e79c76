#!/usr/bin/env python3
"""Types out potis_ota.sch, the fully differential two-stage Miller OTA with CMFB, and its replica copy potis_ota_rep.sch."""
from pathlib import Path

PDK = "sky130_fd_pr"
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
         ("outp", "opin"), ("outn", "opin"), ("vcm", "ipin"), ("ibp", "iopin"), ("pd", "ipin")]

# pin offsets of each symbol, from its .sym
PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "pfet_01v8_lvt": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


def mos(model, name, d, g, s, b, w, l, nf, why):
    return dict(sym=model, name=name, pins=dict(D=d, G=g, S=s, B=b), attrs=dict(W=w, L=l, nf=nf), why=why)


def res(name, p, m, w, l, why):
    return dict(sym="res_high_po", name=name, pins=dict(P=p, M=m, B="vss"), attrs=dict(W=w, L=l), why=why)


def mim(name, top, bottom, w, l, why):
    return dict(sym="cap_mim_m3_1", name=name, pins=dict(c0=top, c1=bottom), attrs=dict(W=w, L=l, MF=1), why=why)


def wire(name, net, ff):
    return dict(sym="capa", name=name, pins=dict(p=net, m="vss"), attrs=dict(value=f"{ff}f"), why=None)


# SIZES
W_IN, L_IN, NF_IN = 240, 0.35, 24          # input pair, pfet_01v8_lvt
W_LD, L_LD = 8, 1                          # NMOS mirror unit, 20 uA
W_PU, L_PU = 16, 1                         # PMOS mirror unit, 20 uA, pfet_01v8_lvt
W_NO, NF_NO = 160, 16                      # output NMOS, nfet_01v8_lvt L 0.15
W_PO, NF_PO = 144, 32                      # output PMOS, L 0.15, 4.5 um fingers like MB10
N_PO = 32                                  # output PMOS to replica width ratio
CC = (9, 9)                                # Miller capacitor W, L
CC_REPLICA = (50, 50)                      # the replica's copy, near unity feedback
RZ = (1.41, 1.5)                           # nulling resistor W, L, about 620 ohm
RDG = (1.41, 1.7)                          # degeneration strip, about 660 ohm
RSL = (0.35, 400)                          # slow path resistor
CSL = (31, 31)                             # slow path capacitor
CB = (31, 31)                              # PMOS gate coupling capacitor
RB = (0.35, 200)                           # PMOS gate bias resistor
RCM = (0.35, 20)                           # CM sense resistor
CCM = (8.7, 8.7)                           # CM sense bypass capacitor

devices = []
add = devices.append

# BIAS
add(mos("pfet_01v8_lvt", "MB1", "pb", "pb", "vdd", "vdd", W_PU, L_PU, 1, "mirror unit, 20 uA from ibp, lvt for tail headroom at ss_cold"))
add(mos("pfet_01v8", "MB2", "ibp", "pd", "pb", "vdd", 4, 0.15, 1, "power-down pass switch, PMOS half"))
add(mos("nfet_01v8", "MB18", "pb", "pdb", "ibp", "vss", 4, 0.15, 1, "NMOS half: at ss_cold the PMOS alone has 0.8 V of VSG and starves the bias"))
add(mos("pfet_01v8", "MB3", "pb", "pdb", "vdd", "vdd", 1, 0.15, 1, "power-down pull-up"))
add(mos("pfet_01v8_lvt", "MB4", "nb", "pb", "vdd", "vdd", W_PU, L_PU, 1, "20 uA to NMOS bias"))
add(mos("nfet_01v8", "MB5", "nb", "nb", "vss", "vss", W_LD, L_LD, 1, "NMOS mirror unit, 20 uA"))
add(mos("nfet_01v8", "MB9", "vbd", "nb", "vss", "vss", W_LD * 1.575, L_LD, 2, "31.5 uA, less the 10 uA of R8 leaves 21.5 uA in MB10"))
add(mos("pfet_01v8", "MB10", "vbr", "vbo", "vdd", "vdd", W_PO / N_PO, 0.15, 1, f"replica of M14 at 1/{N_PO:g}, drain held near the output level"))
add(mos("pfet_01v8_lvt", "MB17", "vbd", "vss", "vbr", "vbr", 40, 0.5, 4, "holds vbr at least one VSG above vss when cold"))
add(res("R8", "vbo", "vbd", 0.35, 38, "0.4 V shift at 10 uA, so MB10 sees about the output VSD"))
add(mos("pfet_01v8_lvt", "MB16", "vbo", "pb", "vdd", "vdd", W_PU / 2, L_PU, 1, "10 uA through the shift resistor"))
add(mim("C7", "vbd", "vdd", 10, 10, "dominant pole of the replica loop"))
add(mos("pfet_01v8", "MB11", "vbo", "pdb", "vdd", "vdd", 1, 0.15, 1, "power-down pull-up"))
add(mos("pfet_01v8", "MB12", "pdb", "pd", "vdd", "vdd", 1, 0.15, 1, "pd inverter"))
add(mos("nfet_01v8", "MB13", "pdb", "pd", "vss", "vss", 0.42, 0.15, 1, "pd inverter"))
add(mos("nfet_01v8", "MB14", "nb", "pd", "vss", "vss", 0.42, 0.15, 1, "power-down pull-down"))

# FIRST STAGE
add(mos("pfet_01v8_lvt", "M1", "tail", "pb", "vdd", "vdd", W_PU * 30, L_PU, 30, "tail 0.6 mA, 30 units"))
add(mos("pfet_01v8_lvt", "M2", "ap", "inp", "tail", "vdd", W_IN, L_IN, NF_IN, "gm/Id 12, no cascode: its source pole cost more margin than its gain was worth"))
add(mos("pfet_01v8_lvt", "M3", "an", "inn", "tail", "vdd", W_IN, L_IN, NF_IN, "matched to M2"))
add(mos("nfet_01v8", "M8", "an", "nl", "sn", "vss", W_LD * 15, L_LD, 30, "load 0.3 mA, degenerated"))
add(mos("nfet_01v8", "M9", "ap", "nl", "sp", "vss", W_LD * 15, L_LD, 30, "load 0.3 mA, degenerated"))
add(res("R9", "sn", "vss", *RDG, "0.2 V at 0.3 mA cuts the load noise to a third"))
add(res("R10", "sp", "vss", *RDG, "load degeneration"))

# LOAD REFERENCE
# The loads mirror one degenerated unit whose whole current comes from the CMFB, through
# an RC low-pass and a PMOS mirror. This slow path gives the CM loop its DC gain and the
# whole load current as its range; the fast path at ap/an sets the crossing.
add(mos("nfet_01v8", "MB21", "nl", "nl", "sr1", "vss", W_LD / 2, L_LD, 1, "half load unit, 10 uA at balance"))
for k in range(1, 31):
    add(res(f"RD{k}", f"sr{k}", "vss" if k == 30 else f"sr{k + 1}", *RDG, "30 load strips in series" if k == 1 else "strip"))
add(res("R11", "ncm", "ncs", *RSL, "slow path pole near 0.2 MHz with C8"))
add(mim("C8", "ncs", "vss", *CSL, "slow path"))
add(mos("nfet_01v8_lvt", "M6", "cs", "ncs", "vss", "vss", 4, 0.5, 1, "quarter of M20, 10 uA at balance"))
add(mos("nfet_01v8_lvt", "M7", "pm", "ct", "cs", "vss", 4, 0.5, 1, "cascode from ct holds M6's drain near ncm, so the ratio holds"))
add(mos("pfet_01v8_lvt", "MB23", "pm", "pm", "vdd", "vdd", W_PU / 2, L_PU, 1, "PMOS diode, half unit"))
add(mos("pfet_01v8_lvt", "MB24", "nl", "pm", "vdd", "vdd", W_PU / 2, L_PU, 1, "sources the load unit's current"))
add(mos("nfet_01v8", "MB22", "nl", "pd", "vss", "vss", 0.42, 0.15, 1, "power-down pull-down"))

# OUTPUT STAGE
add(mos("nfet_01v8_lvt", "M12", "outp", "ap", "vss", "vss", W_NO, 0.15, NF_NO, "lvt keeps the gain node near 0.63 V, gm/Id 17 at 0.8 mA; wider loads the gain node more than it adds"))
add(mos("nfet_01v8_lvt", "M13", "outn", "an", "vss", "vss", W_NO, 0.15, NF_NO, "push side"))
add(mos("pfet_01v8", "M14", "outp", "hp", "vdd", "vdd", W_PO, 0.15, NF_PO, "pull side, 32 fingers of MB10, 0.8 mA at tt"))
add(mos("pfet_01v8", "M15", "outn", "hn", "vdd", "vdd", W_PO, 0.15, NF_PO, "pull side"))
add(mim("C1", "hp", "ap", *CB, "couples ap to the PMOS gate, corner 0.4 MHz with R1"))
add(mim("C2", "hn", "an", *CB, "couples an to the PMOS gate"))
add(res("R1", "vbo", "hp", *RB, "200 k sets the PMOS gate DC"))
add(res("R2", "vbo", "hn", *RB, "200 k"))

# COMPENSATION
add(res("R3", "ap", "zp", *RZ, "about 620 ohm, best DM phase margin in the filter with the crossings"))
add(res("R4", "an", "zn", *RZ, "nulling resistor"))
add(mim("C3", "zp", "outp", *CC, "0.17 pF; at 0.13 pF the filter loop falls under 45 degrees"))
add(mim("C4", "zn", "outn", *CC, "Miller capacitor"))

# CMFB
add(res("R5", "outp", "cms", *RCM, "CM sense, light against the T-network"))
add(res("R6", "outn", "cms", *RCM, "CM sense"))
add(mim("C5", "outp", "cms", *CCM, "zero at 50 MHz in the CM loop"))
add(mim("C6", "outn", "cms", *CCM, "CM sense bypass"))
add(mos("pfet_01v8_lvt", "M16", "ct", "pb", "vdd", "vdd", W_PU * 4, L_PU, 4, "CMFB tail 80 uA"))
add(res("R7", "cms", "cmg", 1.41, 0.55, "one filter resistor unit; L 0.5 leaves too little body between the heads for Magic's poly rule"))
add(mos("pfet_01v8_lvt", "M17", "ncm", "cmg", "ct", "ct", 40, 0.5, 4, "sense side, gm/Id 12"))
add(mos("nfet_01v8_lvt", "M20", "cd", "ncm", "vss", "vss", 16, 0.5, 4, "low-VGS diode"))
add(mos("nfet_01v8_lvt", "M5", "ncm", "ct", "cd", "vss", 16, 0.5, 4, "cascode from ct gives M20 the drain voltage of M6"))
add(mos("nfet_01v8_lvt", "M10", "an", "ncm", "vss", "vss", 8, 0.5, 2, "half of M20, sinks from the gain node"))
add(mos("nfet_01v8_lvt", "M11", "ap", "ncm", "vss", "vss", 8, 0.5, 2, "half of M20"))
add(mos("nfet_01v8", "M21", "ncm", "pd", "vss", "vss", 0.42, 0.15, 1, "power-down pull-down"))
add(mos("pfet_01v8_lvt", "M18", "ap", "vcm", "ct", "ct", 20, 0.5, 2, "reference side, half into each gain node"))
add(mos("pfet_01v8_lvt", "M19", "an", "vcm", "ct", "ct", 20, 0.5, 2, "reference side"))

# POWER-DOWN CLAMPS
add(mos("nfet_01v8", "M22", "outp", "pd", "vss", "vss", 1, 0.15, 1, "holds outp at vss when off"))
add(mos("nfet_01v8", "M23", "outn", "pd", "vss", "vss", 1, 0.15, 1, "holds outn at vss when off"))
add(mos("nfet_01v8", "M24", "ap", "pd", "vss", "vss", 0.42, 0.15, 1, "keeps M12 off"))
add(mos("nfet_01v8", "M25", "an", "pd", "vss", "vss", 0.42, 0.15, 1, "keeps M13 off"))

def fmt(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def schematic():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {Generated by gen_ota.py in this folder; edit the script, not this file.} -40 -300 0 0 0.4 0.4 {}")
    for k, (net, kind) in enumerate(PORTS):
        out.append(f"C {{devices/{kind}.sym}} {k * 120} -200 0 0 {{name=p{k + 1} lab={net}}}")
    label = 0
    columns = 8
    for k, dev in enumerate(devices):
        x, y = 200 + (k % columns) * 260, (k // columns) * 220
        sym = dev["sym"]
        path = "devices/capa.sym" if sym == "capa" else f"{PDK}/{sym}.sym"
        attrs = " ".join(f"{key}={fmt(val)}" for key, val in dev["attrs"].items())
        extra = f" model={sym} spiceprefix=X" if sym != "capa" else " m=1"
        out.append(f"C {{{path}}} {x} {y} 0 0 {{name={dev['name']} {attrs}{extra}}}")
        for pin, net in dev["pins"].items():
            dx, dy = PINS[sym][pin]
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if dev["why"]:
            out.append(f"T {{{dev['why']}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


Path(__file__).with_name("potis_ota.sch").write_text(schematic())

# REPLICA COPY
# The replica integrator runs the OTA near unity feedback, where the filter's Miller
# capacitor leaves it ringing. Its copy differs only in a larger Miller capacitor.
for dev in devices:
    if dev["name"] in ("C3", "C4"):
        dev["attrs"].update(W=CC_REPLICA[0], L=CC_REPLICA[1])
        dev["why"] = "replica copy: 5 pF, stable near unity feedback"

# The replica copy is not drawn, so it keeps estimated wire loads, taken from the drawn
# OTA's extraction on the nets that it reports and from the earlier estimates elsewhere.
for k, (net, ff) in enumerate([("ap", 190), ("an", 220), ("outp", 175), ("outn", 185), ("hp", 150), ("hn", 150),
                               ("zp", 26), ("zn", 26), ("sp", 3), ("sn", 3), ("nl", 5), ("pm", 3), ("ncs", 2),
                               ("cs", 2), ("cd", 2), ("tail", 10), ("cms", 5), ("cmg", 2), ("ncm", 3), ("pb", 10),
                               ("nb", 10), ("vbo", 10), ("vbr", 5), ("vbd", 5), ("ct", 3)], 1):
    add(wire(f"Cw{k}", net, ff))
Path(__file__).with_name("potis_ota_rep.sch").write_text(schematic())
