"""Figures of the chain bench from the record that its deck leaves: tone transimpedance and I/Q power."""

import os
import sys
from pathlib import Path

import numpy as np

from potis import measure
from potis.spice import SimulationError, read_columns

TONE_HZ = 1e6
TONE_AMPS = 10e-6
WINDOW_START = 12.8e-6
PERIODS = 2


def figures(folder, vdd):
    time, differential, channel, shared, done, *lines = read_columns(Path(folder) / "chain.txt", 9)
    finished = measure.rising_edges(time, done, vdd / 2)
    if finished.size != 1 or finished[0] > WINDOW_START - 0.3e-6:
        raise SimulationError("calibration had not finished before the tone window")
    stop = WINDOW_START + PERIODS / TONE_HZ
    amplitude = measure.tone(time, differential, TONE_HZ, WINDOW_START, PERIODS)
    return {
        "code": measure.code_at(time, lines, WINDOW_START, vdd),
        "zt_tone_dbohm": 20 * np.log10(amplitude / TONE_AMPS),
        "i_vddch_ma": 1e3 * measure.average(time, channel, WINDOW_START, stop),
        "i_vdd_ma": 1e3 * measure.average(time, shared, WINDOW_START, stop),
        "p_iq_mw": measure.power_iq_mw(vdd, measure.average(time, channel, WINDOW_START, stop),
                                       measure.average(time, shared, WINDOW_START, stop)),
    }


def main():
    try:
        found = figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, SimulationError, measure.MeasureError) as error:
        print(f"chain figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
