"""The buffer-fit bench: the buffer's transfer over +/-200 uA at the corner, fitted as the model takes it."""

import numpy as np

from potis import model
from potis.model_bench import FULL_SCALE_A, buffer_blocks, im3_of_fit
from potis.spice import Corner, print_figures, run_bench


def main():
    corner = Corner()
    buffer, (current_in, current_out, main_branch), main_ua, _ = buffer_blocks(corner)
    coefficients, order, worst = model.fit_transfer(current_in, current_out, FULL_SCALE_A)
    negative, positive = model.clip_current(current_in, current_out)
    clipped = negative > current_in[0] or positive < current_in[-1]

    # The sweep itself, interpolated, beside the fit: where the fit misses a clip the two part.
    sweep = model.im3_dbc(lambda current: np.interp(current, current_in, current_out),
                          lambda hz: buffer.input_share(hz) / buffer.input_share(0.0), buffer.pole)
    figures = {"main_ua": main_ua, "main_least_ua": 1e6 * np.min(main_branch), "fit_order": order,
               "fit_worst_pct": 100 * worst, "im3_dbc": im3_of_fit(coefficients, buffer, buffer.pole),
               "im3_sweep_dbc": sweep, "clipped": int(clipped), "clip_low_ua": 1e6 * negative, "clip_high_ua": 1e6 * positive}
    for power, value in enumerate(coefficients):
        figures[f"b{power}_ua"] = 1e6 * value
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "buffer-fit bench")
