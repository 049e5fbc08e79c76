"""The re-calibration bench: calibrate from power-up, pull rst_n low after done, and calibrate again."""

import os

from potis.filter_bench import CLOCK_HZ, RELEASE_S, searches
from potis.spice import Corner, SimulationError, print_figures, run_bench

# rst_n falls again about 3 us after done, when the powered-down replica's slow nodes have
# discharged.
AGAIN_S = 15e-6


def low_time(environ=os.environ):
    """How long rst_n stays low before the second search: one clock period unless rst_low_us is set."""
    text = environ.get("SIGNOFF_RST_LOW_US")
    if text is None:
        return 1 / CLOCK_HZ
    try:
        low = float(text) * 1e-6
    except ValueError:
        raise SimulationError(f"rst_low_us is {text!r}, not a number") from None
    if not 0 < low < 100e-6:
        raise SimulationError(f"rst_low_us is {text}, outside 0 to 100 us")
    return low


def main():
    corner = Corner()
    low = low_time()
    (first, cycles_first), (again, cycles_again) = searches(
        corner, [(0, RELEASE_S), (AGAIN_S, AGAIN_S + low)], name="recalibrate")
    print_figures({
        "rst_low_us": low * 1e6,
        "code_first": first,
        "cycles_first": cycles_first,
        "code_again": again,
        "cycles_again": cycles_again,
        "code_shift": abs(again - first),
    })


if __name__ == "__main__":
    run_bench(main, "re-calibration bench")
