#!/usr/bin/env python3
"""Plots the calibrated transimpedance at each corner from a finished signoff run, for the README."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from results_table import ROOT, read_config


def main():
    run_folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/potis"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/response.png"
    corners, _ = read_config(ROOT / "signoff/potis.toml")
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in corners:
        folder = run_folder / "spec/filter" / corner
        code = int(re.search(r"(?m)^code = (\d+)$", (folder / "command.log").read_text())[1])
        data = np.loadtxt(folder / f"zt{code}.txt")
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=f"{corner}, code {code}")
    axis.axvline(10e6, color="0.6", linewidth=0.8)
    axis.axvline(50e6, color="0.6", linewidth=0.8, linestyle="--")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(10, 75)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dBohm)")
    axis.set_title(sys.argv[3] if len(sys.argv) > 3 else "Calibrated transimpedance")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
