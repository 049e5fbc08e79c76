"""Running ngspice on decks that a command bench writes, and reading what they leave."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from potis.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    """ngspice failed or left no result."""


class Corner:
    """The corner that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"the bench runs under signoff, which sets SIGNOFF_*: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def cosim_model(folder):
    """The d_cosim model line, with the compiled search linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the link keeps it short and plain.
    """
    compiled = ROOT / "build/rtl/cal_sar.vvp"
    if not compiled.is_file():
        raise SimulationError(f"{compiled} is missing: run make rtl")
    link = folder / "cal_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    return '.model potis_sar d_cosim simulation="ivlng" sim_args=["./cal_sar.vvp"]'


def run(corner, name, body, circuit=None):
    """Run a deck of the header, the cells, the SPICE levels and body in the corner's folder; return its log.

    circuit, where given, is one file that stands for both the cells and the levels.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    parts = [corner.netlist, ROOT / "spice/potis.spice"] if circuit is None else [circuit]
    deck.write_text("\n".join([f"* {name} at {corner.name}", f'.include "{corner.header}"',
                               *(f'.include "{part}"' for part in parts), body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{deck} failed: {found[0] if found else f'exit code {done.returncode}'}; see {log}")
    return text


def read_columns(path, count):
    """The columns of an ngspice wrdata file as arrays: the scale, then one per vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns where {2 * count} were written")
    return [data[:, 0]] + [data[:, 2 * n + 1] for n in range(count)]


def print_figures(figures):
    """Print each figure as `name = value`, floats to six significant digits."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_bench(main, name):
    """Run a command bench's main, and exit non-zero with one line when a simulation or a measure fails."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
