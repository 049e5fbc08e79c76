#!/usr/bin/env python3
"""Loop gains of cgbuf by Tian's method, on copies of the cell cut open at each probe."""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "potis_cgbuf"

# loop: (devices whose gate moves to the load side, net on the driver side, figure prefix)
LOOPS = {
    "boost": (["XM1p"], "g1p", "boost"),
    "cm": (["XM8p", "XM8n"], "cmc", "buf_cm"),
}

DECK = """cgbuf {name} loop by Tian's method
.include {header}
.include {netlist}
{cut}
.param vdd={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
rtop vdd vcmb 400k
rbot vcmb 0 600k
ibias 0 ibn dc 20u

* MIXER AS A NORTON SOURCE
iin inn inp dc 0 ac 0
rsrc inp inn 2k
csrc inp inn 2p

xdut vdd 0 inp inn outp outn cms vcmb ibn drive load {cell}_cut

* LOAD: RI PAIR TO CMS AND X PARASITIC
xrip outp cms 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xrin outn cms 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
cxp outp 0 1p
cxn outn 0 1p

* PROBE: VOLTAGE IN SERIES, CURRENT INTO THE DRIVER SIDE
vprobe load drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
save load vprobe#branch
ac dec 40 1k 10g
let vload = v(load)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let tv = 1/ac1.vload - 1
let ti = -1/i(vprobe) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
meas ac {prefix}_fc when loopmag=1 fall=1
meas ac {prefix}_phase find loopdeg at={prefix}_fc
meas ac {prefix}_t0 find loopmag at=10k
let {prefix}_pm_deg = 180 + {prefix}_phase
let {prefix}_dc_db = db({prefix}_t0)
let {prefix}_fc_mhz = {prefix}_fc/1e6
print {prefix}_pm_deg {prefix}_dc_db {prefix}_fc_mhz
.endc
.end
"""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def cut_cell(netlist, devices, drive):
    """Copy the cell with the gates of devices moved to a new port, the loop's load side."""
    body, inside = [], False
    for line in logical_lines(netlist):
        words = line.split()
        if not inside and re.match(rf"\**\.subckt\s+{CELL}\s", line, re.I):
            inside = True
            words[0] = ".subckt"
            words[1] = f"{CELL}_cut"
            body.append(" ".join(words + [drive, "cut_load"]))
            continue
        if inside:
            if re.match(r"\**\.ends", line, re.I):
                body.append(".ends")
                break
            if words and words[0] in devices:
                if words[2] != drive:
                    sys.exit(f"{words[0]} gate is {words[2]}, expected {drive}")
                words[2] = "cut_load"
                line = " ".join(words)
            body.append(line)
    if not inside or body[-1] != ".ends":
        sys.exit(f"no .subckt {CELL} in the netlist")
    moved = sum(1 for line in body if "cut_load" in line.split()[2:3])
    if moved != len(devices):
        sys.exit(f"moved {moved} gates, expected {len(devices)}")
    return "\n".join(body)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    text = Path(netlist).read_text()
    failed = False
    for name, (devices, drive, prefix) in LOOPS.items():
        deck = work / f"loop_{name}.sp"
        deck.write_text(DECK.format(name=name, header=header, netlist=netlist, vdd=vdd, cell=CELL,
                                    cut=cut_cell(text, devices, drive), prefix=prefix))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
        (work / f"loop_{name}.log").write_text(run.stdout + run.stderr)
        figures = dict(re.findall(rf"^({prefix}_\w+) = (\S+)", run.stdout, re.M))
        for figure in (f"{prefix}_pm_deg", f"{prefix}_dc_db", f"{prefix}_fc_mhz"):
            if figure not in figures or run.returncode != 0 or re.search(r"^Error", run.stdout, re.M):
                print(f"{name} loop: no {figure}, see loop_{name}.log", file=sys.stderr)
                failed = True
            else:
                print(f"{figure} = {float(figures[figure]):.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
