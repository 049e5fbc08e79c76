#!/usr/bin/env python3
"""Types out potis_bias.sch, the constant-gm bias with its start-up leg, mirrors and CM reference dividers."""

from pathlib import Path

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("ib_buf", "iopin"), ("ib_ota", "iopin"), ("ib_buf_q", "iopin"),
         ("ib_ota_q", "iopin"), ("ib_rep", "iopin"), ("vcmo", "opin"), ("vcmb", "opin")]

# CORE
# M1 and M2 are one device type, so gm1 Rs holds near 1.18 over process and temperature
# (moderate inversion puts it between the square-law 1 and the weak-inversion ln 4).
PUNIT_W, PUNIT_L = 16, 2                 # pfet_01v8_lvt unit, 10 uA at tt
NUNIT_W, NUNIT_L = 8, 2                  # nfet_01v8 unit, 10 uA at tt
RATIO = 4                                # M2 units against M1
RS_UNITS = 34                            # filter resistor units in series, 13.8 kohm at tt
RES_W, RES_L = 1.41, 0.55                # the filter's res_high_po unit

# START-UP
PULLUP_W, PULLUP_L = 0.42, 20            # always-on pfet_01v8, 0.3 to 1 uA
SENSE_W, SENSE_L = 4, 2                  # half an NMOS unit
INJECT_W, INJECT_L = 1, 1

# DIVIDERS
# Each divider is a string of equal units, so its ratio holds over corners and temperature.
CMB_UNITS, CMB_TAP = 5, 3                # vcmb = 3/5 vdd
CMO_UNITS, CMO_TAP = 13, 4               # vcmo = 4/13 vdd = 0.554 V at 1.8 V
CMB_L, CMO_L = 52, 28                    # W 0.35 units of 52.8 and 28.9 kohm
DIV_W = 0.35
REF_CAP = 15                             # MIM side in um, about 0.5 pF

FET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# SYMBOL PINS
# Pin offsets of the kit's symbols at rotation 0; flip mirrors x.
FET_PINS = {"nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}}
TWO_PINS = {"top": (0, -30), "bottom": (0, 30), "body": (-20, 0)}


class Sheet:
    def __init__(self, note):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.segments = []
        self.pins = []
        self.labels = 0
        self.text(-700, -760, note)

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, x, y, words):
        self.text(x, y, words, 0.3)

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def ports(self, ports):
        for row, (name, kind) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind}.sym}} -700 {-680 + 30 * row} 0 0 {{name=p{row + 1} lab={name}}}")

    def path(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.segments.append((x1, y1, x2, y2))

    def fet(self, x, y, name, model, width, length, why, flip=0):
        """Places a MOSFET and returns its pin points."""
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {flip} {{name={name} L={length:g} W={width:g} nf=1 "
                          f"mult=1 {FET_AREAS} model={model} spiceprefix=X}}")
        side = -1 if flip else 1
        pins = {pin: (x + side * dx, y + dy) for pin, (dx, dy) in FET_PINS[model[:4]].items()}
        self.pins.extend(pins.values())
        self.text(x + side * 25 - (130 if flip else 0), y + 35, why, 0.15)
        return pins

    def resistor(self, x, y, name, width, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:g} "
                          f"model=res_high_po spiceprefix=X mult=1}}")
        pins = {pin: (x + dx, y + dy) for pin, (dx, dy) in TWO_PINS.items()}
        self.pins.extend(pins.values())
        return pins

    def mim(self, x, y, name, side, why):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={side:g} L={side:g} MF=1 spiceprefix=X}}")
        self.text(x + 30, y - 10, why, 0.15)
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in TWO_PINS.items()}

    def wire_load(self, x, y, name, net, femto):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={femto}f footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)

    def string(self, x, top, prefix, width, length, count, rows, vss, column=100):
        """A serpentine of equal resistors from the top end; returns the point of every node."""
        nodes = []
        leave = None
        for n in range(count):
            col, k = divmod(n, rows)
            down = col % 2 == 0
            height = min(rows, count - col * rows)
            cx = x + column * col
            cy = top + 80 * (k if down else height - 1 - k)
            pins = self.resistor(cx, cy, f"{prefix}{n + 1}", width, length)
            enter, leave_next = (pins["top"], pins["bottom"]) if down else (pins["bottom"], pins["top"])
            if leave is None:
                nodes.append(enter)
            elif k == 0:
                turn = leave[1] + (15 if leave[1] > top else -15)
                self.path(leave, (leave[0], turn), (enter[0], turn), enter)
                nodes.append((leave[0], turn))
            else:
                self.path(leave, enter)
                nodes.append((cx, (leave[1] + enter[1]) // 2))
            if cy == top:
                self.path(pins["body"], (cx - 20, vss))
            leave = leave_next
        nodes.append(leave)
        return nodes

    def write(self, path):
        # Split every wire where another wire ends or a pin sits on it, so each junction
        # is an end point.
        stops = set(self.pins)
        for x1, y1, x2, y2 in self.segments:
            stops.update(((x1, y1), (x2, y2)))
        for x1, y1, x2, y2 in self.segments:
            inner = [p for p in stops if p not in ((x1, y1), (x2, y2)) and on_segment(p, x1, y1, x2, y2)]
            points = sorted([(x1, y1), *inner, (x2, y2)], key=lambda p: (p[0] - x1) ** 2 + (p[1] - y1) ** 2)
            for (ax, ay), (bx, by) in zip(points, points[1:]):
                self.lines.append(f"N {ax} {ay} {bx} {by} {{}}")
        path.write_text("\n".join(self.lines) + "\n")


def on_segment(point, x1, y1, x2, y2):
    px, py = point
    if x1 == x2 == px:
        return min(y1, y2) < py < max(y1, y2)
    if y1 == y2 == py:
        return min(x1, x2) < px < max(x1, x2)
    return False


def build():
    s = Sheet("Generated by gen_bias.py; edit the script, not this file.")
    s.ports(PORTS)

    # CONSTANT-GM CORE
    # PMOS pair on top with Rs to vdd, NMOS mirror below. M2 sits in its own well tied to
    # its source, so body effect does not move gm1 Rs.
    vdd, vss = -560, -80
    s.title(-60, -660, "CONSTANT-GM CORE")
    s.path((-80, vdd), (1900, vdd))
    s.path((-80, vss), (1900, vss))
    s.label(-80, vdd, "vdd")
    s.label(-80, vss, "vss")

    m1 = s.fet(0, -440, "M1", "pfet_01v8_lvt", PUNIT_W, PUNIT_L, "reference unit, lvt as the OTA pair")
    s.path(m1["s"], (20, vdd))
    s.path(m1["b"], (50, -440), (50, vdd))
    s.path(m1["d"], (20, -380), (20, -210))
    s.path((20, -380), (-50, -380), (-50, -440), m1["g"])
    s.label(-50, -380, "pg")

    m4 = s.fet(40, -180, "M4", "nfet_01v8", NUNIT_W, NUNIT_L, "copies the M2 current", flip=1)
    s.path(m4["s"], (20, vss))
    s.path(m4["b"], (-10, -180), (-10, vss))

    m3 = s.fet(200, -180, "M3", "nfet_01v8", NUNIT_W, NUNIT_L, "NMOS reference, L 2 for ro")
    s.path(m3["s"], (220, vss))
    s.path(m3["b"], (250, -180), (250, vss))
    s.path(m4["g"], (150, -180))
    s.path(m3["g"], (150, -180), (150, -230), (220, -230))
    s.path(m3["d"], (220, -250))
    s.label(150, -230, "ng")

    gates = []
    for i in range(RATIO):
        x = 200 + 140 * i
        why = "ratio 4, well on source" if i == 0 else ""
        m2 = s.fet(x, -300, f"M2{'abcd'[i]}", "pfet_01v8_lvt", PUNIT_W, PUNIT_L, why)
        s.path(m2["s"], (x + 20, -350))
        s.path(m2["b"], (x + 50, -300), (x + 50, -350))
        s.path(m2["d"], (x + 20, -250))
        s.path(m2["g"], (x - 20, -380))
        gates.append(x - 20)
    s.path((20, -380), (gates[-1], -380))
    s.path((220, -250), (200 + 140 * (RATIO - 1) + 20, -250))

    # RS FROM FILTER UNITS
    s.title(880, -660, f"RS, {RS_UNITS} FILTER RESISTOR UNITS")
    s.text(880, -630, "the filter unit, so gm tracks 1/R of the filter", 0.15)
    nodes = s.string(900, -500, "Rs", RES_W, RES_L, RS_UNITS, 5, vss)
    s.path(nodes[0], (900, vdd))
    s.path(nodes[-1], (nodes[-1][0], -110), (780, -110), (780, -350), (220, -350))
    s.label(780, -350, "ns")

    # START-UP
    # The pull-up keeps su high until the core itself draws current through Msense, so
    # there is no state with the core off and the injector off. Once the core runs, su
    # sits near vss and Minj is held off with a negative VGS at every corner and supply.
    s.title(1620, -660, "START-UP")
    pull = s.fet(1660, -440, "Mpull", "pfet_01v8", PULLUP_W, PULLUP_L, "long, under 1 uA")
    s.path(pull["s"], (1680, vdd))
    s.path(pull["b"], (1710, -440), (1710, vdd))
    s.path(pull["g"], (1610, -440), (1610, vss))
    s.path(pull["d"], (1680, -300), (1680, -210))
    sense = s.fet(1660, -180, "Msense", "nfet_01v8", SENSE_W, SENSE_L, "pulls su down once M3 carries 2 uA")
    s.path(sense["s"], (1680, vss))
    s.path(sense["b"], (1710, -180), (1710, vss))
    s.label(1640, -180, "ng")
    inject = s.fet(1820, -400, "Minj", "nfet_01v8", INJECT_W, INJECT_L, "into M3")
    s.path(inject["d"], (1840, vdd))
    s.path(inject["b"], (1870, -400), (1870, vss))
    s.path(inject["g"], (1760, -400), (1760, -300), (1680, -300))
    s.label(1760, -300, "su")
    s.path(inject["s"], (1840, -330))
    s.label(1840, -330, "ng", 1)

    # SOURCED OUTPUTS
    rail = 40
    s.title(-60, -20, "SOURCED OUTPUTS")
    s.path((-80, rail), (800, rail))
    s.label(-80, rail, "vdd")
    for number, out in enumerate(("ib_buf", "ib_buf_q")):
        for i in range(2):
            x = 400 * number + 200 * i
            why = "two M1 units, 20 uA" if i == 0 else ""
            m = s.fet(x, 140, f"Mp_{out}_{i}", "pfet_01v8_lvt", PUNIT_W, PUNIT_L, why)
            s.path(m["s"], (x + 20, rail))
            s.path(m["b"], (x + 50, 140), (x + 50, rail))
            s.path(m["g"], (x - 20, 210))
            s.path(m["d"], (x + 20, 250))
        s.path((x - 180, 250), (x + 20, 250))
        s.label(x + 20, 250, out, 1)
    s.path((-60, 210), (x - 20, 210))
    s.label(-60, 210, "pg")

    # SUNK OUTPUTS
    rail = 560
    s.title(-60, 320, "SUNK OUTPUTS")
    s.path((-80, rail), (1200, rail))
    s.label(-80, rail, "vss")
    for number, out in enumerate(("ib_ota", "ib_ota_q", "ib_rep")):
        for i in range(2):
            x = 400 * number + 200 * i
            why = "two M3 units, 20 uA" if i == 0 else ""
            m = s.fet(x, 480, f"Mn_{out}_{i}", "nfet_01v8", NUNIT_W, NUNIT_L, why)
            s.path(m["s"], (x + 20, rail))
            s.path(m["b"], (x + 50, 480), (x + 50, rail))
            s.path(m["g"], (x - 20, 420))
            s.path(m["d"], (x + 20, 380))
        s.path((x - 180, 380), (x + 20, 380))
        s.label(x + 20, 380, out, 1)
    s.path((-60, 420), (x - 20, 420))
    s.label(-60, 420, "ng")

    # CM REFERENCE DIVIDERS
    vdd, vss = 700, 1320
    s.title(-60, 620, "CM REFERENCE DIVIDERS")
    s.path((-80, vdd), (760, vdd))
    s.path((-80, vss), (760, vss))
    s.label(-80, vdd, "vdd")
    s.label(-80, vss, "vss")

    s.text(40, 740, "equal units, 6.8 uA at 1.8 V", 0.15)
    nodes = s.string(0, 760, "Rb", DIV_W, CMB_L, CMB_UNITS, CMB_UNITS, vss)
    s.path(nodes[0], (0, vdd))
    s.path(nodes[-1], (0, vss))
    tap = nodes[CMB_UNITS - CMB_TAP]
    cb = s.mim(140, 1000, "Cb", REF_CAP, "0.5 pF, filters the 63 kohm tap")
    s.path(tap, (140, tap[1]), cb["top"])
    s.path(cb["bottom"], (140, vss))
    s.label(140, tap[1], "vcmb", 1)

    s.text(360, 640, "equal units, 4.8 uA at 1.8 V", 0.15)
    nodes = s.string(320, 760, "Ro", DIV_W, CMO_L, CMO_UNITS, 7, vss)
    s.path(nodes[0], (320, vdd))
    s.path(nodes[-1], (nodes[-1][0], 715), (700, 715), (700, vss))
    tap = nodes[CMO_UNITS - CMO_TAP]
    co = s.mim(560, 1100, "Co", REF_CAP, "0.5 pF, filters the 80 kohm tap")
    s.path(tap, (560, tap[1]), co["top"])
    s.path(co["bottom"], (560, vss))
    s.label(560, tap[1], "vcmo", 1)

    # WIRE LOADS
    s.title(-60, 1400, "WIRE LOADS")
    loads = [("pg", 10), ("ng", 10), ("ns", 10), ("su", 2), ("ib_buf", 20), ("ib_buf_q", 20), ("ib_ota", 20),
             ("ib_ota_q", 20), ("ib_rep", 20), ("vcmo", 20), ("vcmb", 20)]
    for i, (net, femto) in enumerate(loads):
        s.wire_load(120 * i, 1500, f"Cw{i + 1}", net, femto)

    return s


if __name__ == "__main__":
    build().write(Path(__file__).with_name("potis_bias.sch"))
