#!/usr/bin/env python3
"""Plots the datasheet's curves from a finished signoff run of signoff/potis.toml."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from results_table import ROOT, read_config

sys.path.insert(0, str(ROOT))
from potis.loops_bench import LOOPS, read_gain  # noqa: E402
from potis.spice import read_columns  # noqa: E402

SIZE = (6.4, 3.8)
DPI = 100


def figure_of(value, folder):
    """One printed figure of a command bench's log."""
    found = re.search(rf"(?m)^{value} = (\S+)$", (folder / "command.log").read_text())
    if not found:
        raise SystemExit(f"{folder}/command.log prints no {value}")
    return float(found[1])


def finish(figure, axis, title, output):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def response(run, corners, caption, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners:
        folder = run / "spec/filter" / corner
        code = int(figure_of("code", folder))
        freq, zt = read_columns(folder / f"zt{code}.txt", 1)
        axis.semilogx(freq, 20 * np.log10(zt), label=f"{corner}, code {code}")
    axis.axvline(10e6, color="0.6", linewidth=0.8)
    axis.axvline(50e6, color="0.6", linewidth=0.8, linestyle="--")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(10, 75)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dBohm)")
    axis.legend(fontsize=8)
    finish(figure, axis, f"Calibrated transimpedance, {caption}", output)


def input_impedance(run, corners, caption, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners:
        freq, zin = read_columns(run / "spec/zin" / corner / "zin.txt", 1)
        line, = axis.loglog(freq, zin, label=f"{corner}, one side")
        axis.loglog(freq, 2 * zin, color=line.get_color(), linestyle="--", linewidth=0.8)
    axis.axhline(20, color="0.4", linewidth=0.8, linestyle=":")
    axis.axhline(60, color="0.4", linewidth=0.8, linestyle=":")
    axis.set_xlim(1e5, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| (ohm)")
    axis.legend(fontsize=8, title="dashed: differential", title_fontsize=8)
    finish(figure, axis, f"Input impedance at code 16, {caption}", output)


def noise_density(run, corners, caption, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners:
        folder = run / "spec/filter" / corner
        freq, density = read_columns(folder / "noise.txt", 1)
        total = figure_of("in_rms_na", folder)
        axis.loglog(freq, density * 1e12, label=f"{corner}, {total:.1f} nA rms")
    axis.set_xlim(1e4, 1e7)
    ticks = [3, 4, 5, 6, 8, 10, 15, 20, 30]
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks(ticks, [str(tick) for tick in ticks])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.legend(fontsize=8)
    finish(figure, axis, f"Input-referred current noise, mixer noiseless, {caption}", output)


def calibrated_codes(run, corners, caption, output):
    samples = sorted((run / "spec/filter").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    folders = [run / "spec/filter" / corner for corner in corners] + samples
    names = corners + [folder.name.replace("tt_sample_", "s") for folder in samples]
    codes = [figure_of("code", folder) for folder in folders]
    corners_mhz = [figure_of("f3db_mhz", folder) for folder in folders]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=DPI, sharex=True)
    places = np.arange(len(folders))
    top.bar(places, codes, color=["C0"] * len(corners) + ["C1"] * len(samples))
    top.set_ylabel("code")
    top.set_ylim(0, 31)
    top.grid(True, linewidth=0.3)
    bottom.plot(places, corners_mhz, "o")
    bottom.axhspan(9.4, 10.6, color="0.9")
    bottom.set_ylabel("f3db (MHz)")
    bottom.set_xticks(places, names, rotation=90, fontsize=7)
    top.set_title(f"Calibrated code and corner, corners then mismatch samples at tt, {caption}", fontsize=9)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def loop_gains(run, corner, caption, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=DPI, sharex=True)
    for loop in LOOPS:
        freq, gain = read_gain(run / "spec/loops" / corner, loop)
        label = loop.name.replace("_pm_deg", "")
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="0.4", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-40, 100)
    top.legend(fontsize=7, ncol=2)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e3, 1e10)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.set_title(f"Loop gains at {corner}, {caption}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def bias_startup(run, corners, caption, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axis, ramp in zip(axes, ("1u", "100u")):
        for corner in corners:
            time, _, _, _, ota, _, _ = read_columns(run / "spec/startup" / f"{corner}_ramp_{ramp}" / "startup.txt", 6)
            axis.plot(time * 1e6, np.abs(ota) * 1e6, label=corner)
        axis.set_xlabel("time (us)")
        axis.set_title(f"supply ramp {ramp.replace('u', ' us')}", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("OTA bias current (uA)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Bias start-up, {caption}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py RUN_FOLDER CAPTION")
    run, caption = Path(sys.argv[1]), sys.argv[2]
    corners, _ = read_config(ROOT / "signoff/potis.toml")
    doc = ROOT / "doc"
    response(run, corners, caption, doc / "response.png")
    input_impedance(run, corners, caption, doc / "zin.png")
    noise_density(run, corners, caption, doc / "noise_density.png")
    calibrated_codes(run, corners, caption, doc / "codes.png")
    loop_gains(run, "ss_hot", caption, doc / "loops.png")
    bias_startup(run, corners, caption, doc / "startup.png")


if __name__ == "__main__":
    main()
