"""The reference bench: calibrate with the reference pair's common mode and span moved."""

import sys

from potis.filter_bench import calibrate
from potis.spice import Corner, SimulationError, run_bench

MIDDLES = (0.50, 0.55, 0.60)
SPANS = (0.2, 0.4)


def main():
    corner = Corner()
    codes = {}
    failures = []
    for middle in MIDDLES:
        for span in SPANS:
            name = f"cm{round(middle * 1000)}_vref{round(span * 1000)}"

            # A calibration that fails is a result here too, so the sweep goes on and reports it.
            try:
                codes[name], cycles = calibrate(corner, span, middle, name=f"calibrate_{name}")
            except SimulationError as error:
                failures.append(f"{name}: {error}")
                continue
            print(f"code_{name} = {codes[name]}")
            print(f"cycles_{name} = {cycles}")

    if codes:
        print(f"code_moves = {max(codes.values()) - min(codes.values())}")
    for failure in failures:
        print(f"* failed {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "reference bench")
