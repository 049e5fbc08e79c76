"""The filter bench: calibrate on transistors, then AC and noise of the channel at the found code."""

import numpy as np

from potis import measure
from potis.spice import Corner, SimulationError, cosim_model, print_figures, read_columns, run, run_bench

CLOCK_HZ = 10e6
VREF = 0.4
RAMP_S = 1e-6
RELEASE_S = 6e-6  # rst_n is held 5 us past the supply reaching 90%
SEARCH_S = 63 / CLOCK_HZ  # done rises 59 cycles after rst_n
CODE_BITS = 5


def supplies(vdd, ramp=None):
    """Both supply pins, as a ramp from zero or as DC."""
    shape = f"pwl 0 0 {ramp} {vdd}" if ramp else f"dc {vdd}"
    return f"vdd vdd 0 {shape}\nvddch vddch 0 {shape}"


# The mixer: a Norton source of 2 kohm and 2 pF across the inputs.
MIXER = """
iin inn inp dc 0 ac {drive}
rmix inp inn 2k noisy={noisy}
cmix inp inn 2p
"""

REFERENCES = """
vrefp vrefps 0 {refp}
vrefn vrefns 0 {refn}
rrefp vrefps vrefp 50
rrefn vrefns vrefn 50
"""


def references(vdd, span=VREF, middle=None):
    """The reference pair around middle, by default the level that vcmo takes from the supply."""
    middle = 0.306 * vdd if middle is None else middle
    return REFERENCES.format(refp=middle + span / 2, refn=middle - span / 2)


def reset_source(vdd, lows):
    """rst_n through 50 ohm with 1 ns edges, low from zero and then over each (fall, rise) of lows."""
    points = ["0 0"]
    for fall, rise in lows:
        if fall > 0:
            points += [f"{fall} {vdd}", f"{fall + 1e-9} 0"]
        points += [f"{rise} 0", f"{rise + 1e-9} {vdd}"]
    return f"vrst rsts 0 pwl {' '.join(points)}\nrrst rsts rst_n 50"


def searches(corner, lows, span=VREF, middle=None, name="calibrate"):
    """Power up and run the search once after each low of rst_n; return each search's code and cycles to done.

    lows holds the (fall, rise) times of rst_n, the first falling at zero. Each code is read
    where rst_n falls again, or at the end of the record.
    """
    stop = lows[-1][1] + SEARCH_S
    body = "\n".join([
        cosim_model(corner.folder),
        supplies(corner.vdd, RAMP_S),
        MIXER.format(noisy=0, drive=1),
        references(corner.vdd, span, middle),
        f"vclk clks 0 pulse 0 {corner.vdd} {0.5 / CLOCK_HZ} 1n 1n {0.5 / CLOCK_HZ - 1e-9} {1 / CLOCK_HZ}",
        "rclk clks clk 50",
        reset_source(corner.vdd, lows),
        "xdut vdd vddch 0 inp inn outp outn vrefp vrefn clk rst_n done code4 code3 code2 code1 code0 potis",
        ".control",
        "set num_threads=1",
        "save v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.lstrobe)",
        f"tran 0.5n {stop} 0 0.5n",
        f"wrdata {name}.txt v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.lstrobe)",
        ".endc",
    ])
    run(corner, name, body)
    time, clock, reset, done, *lines, strobe = read_columns(corner.folder / f"{name}.txt", 9)
    half = corner.vdd / 2
    releases = measure.rising_edges(time, reset, half)
    finishes = measure.rising_edges(time, done, half)
    if releases.size != len(lows) or finishes.size != len(lows):
        raise SimulationError(f"rst_n rose {releases.size} times and done {finishes.size} times, "
                              f"for {len(lows)} searches")
    clocks = measure.rising_edges(time, clock, half)
    strobes = measure.rising_edges(time, strobe, half)
    ends = [fall for fall, _ in lows[1:]] + [time[-1]]
    found = []
    for release, finish, end in zip(releases, finishes, ends):
        mine = strobes[(strobes > release) & (strobes < end)]
        if mine.size != CODE_BITS or np.any(np.abs(np.diff(mine) - 8 / CLOCK_HZ) > 2e-9):
            raise SimulationError(f"the search strobed at {np.round(mine * 1e6, 3)} us, "
                                  "not once every 8 clock periods")
        if not release < finish < end:
            raise SimulationError(f"done rose at {finish * 1e6:.3f} us, outside its search")
        code = measure.code_at(time, lines, end - 1e-9, corner.vdd)
        found.append((code, measure.cycles_between(clocks, release, finish)))
    return found


def calibrate(corner, span=VREF, middle=None, name="calibrate"):
    """Power up, release rst_n, let the search run; return the code and the cycles to done."""
    return searches(corner, [(0, RELEASE_S)], span, middle, name)[0]


def held_logic(code, vdd):
    """Logic lines as the search leaves them after done, from the bench."""
    lines = [f"vlc{bit} lc{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(CODE_BITS)]
    lines += [f"vlrst lrst 0 {vdd}", f"vlpd lpd 0 {vdd}", "vlstrobe lstrobe 0 0", "vlwake lwake 0 0"]
    return lines


CORE = ("xcore vdd vddch 0 inp inn outp outn vrefp vrefn lc4 lc3 lc2 lc1 lc0 lrst lpd lstrobe lwake "
        "d4 d3 d2 d1 d0 cmp potis_core")


def response(corner, codes):
    """Transimpedance magnitude against frequency at each code."""
    body = [supplies(corner.vdd), MIXER.format(noisy=0, drive=1),
            references(corner.vdd), *held_logic(codes[0], corner.vdd), CORE, ".control", "set num_threads=1"]
    for code in codes:
        for bit in range(CODE_BITS):
            body.append(f"alter vlc{bit} dc={corner.vdd if code >> bit & 1 else 0}")
        body += ["ac dec 40 10k 1g", "let zt = mag(v(outp) - v(outn))", f"wrdata zt{code}.txt zt"]
    body.append(".endc")
    run(corner, "response", "\n".join(body))
    return {code: read_columns(corner.folder / f"zt{code}.txt", 1) for code in codes}


def noise(corner, code, noisy):
    """Input-referred current noise density of the IP at code; the mixer resistor noisy or not."""
    name = "noise_mixer" if noisy else "noise"
    body = [supplies(corner.vdd), MIXER.format(noisy=noisy, drive=1),
            references(corner.vdd), *held_logic(code, corner.vdd), CORE, ".control", "set num_threads=1",
            "noise v(outp,outn) iin dec 20 10k 10meg", "setplot noise1", f"wrdata {name}.txt inoise_spectrum", ".endc"]
    run(corner, name, "\n".join(body))
    return read_columns(corner.folder / f"{name}.txt", 1)


def output_impedance(corner, code):
    """The OTA's closed-loop output impedance in Zx and the buffer's current gain into X, at code.

    The impedance is half the differential one, so it is the per-side figure that sits in
    series with Cf. It comes from an AC current between aon and aop with the mixer's drive at
    zero. The gain is the buffer's output current into X over the mixer's Norton current,
    read through zero-volt taps between the buffer and X. Both come from one copy of the
    cells and the SPICE levels.
    """
    # The loops bench imports this module, so its netlist tools are taken at run time.
    from potis.loops_bench import add_lines, flat_circuit, rewire

    text = flat_circuit(corner)
    for side in ("p", "n"):
        text = rewire(text, "potis_channel", "xbuf", f"out{side}", f"buf{side}")
    text = add_lines(text, "potis_channel", ["vtapp bufp outp 0", "vtapn bufn outn 0"])
    text = add_lines(text, "potis_zx", ["izout aon aop dc 0 ac {iinj}"])
    circuit = corner.folder / "zout.spice"
    circuit.write_text(text)

    sweep = "ac dec 80 10meg 1g"
    body = [".param mix=1 iinj=0", supplies(corner.vdd), MIXER.format(noisy=0, drive="{mix}"),
            references(corner.vdd), *held_logic(code, corner.vdd), CORE, ".control", "set num_threads=1",
            "save v(xcore.xch.xzx.aop) v(xcore.xch.xzx.aon) v.xcore.xch.vtapp#branch v.xcore.xch.vtapn#branch",
            sweep, "let gain = mag(i(v.xcore.xch.vtapp) - i(v.xcore.xch.vtapn)) / 2", "wrdata buffer_gain.txt gain",
            "alterparam mix=0", "alterparam iinj=1", "reset", sweep,
            "let zout = mag(v(xcore.xch.xzx.aop) - v(xcore.xch.xzx.aon)) / 2", "wrdata ota_zout.txt zout", ".endc"]
    run(corner, "zout", "\n".join(body), circuit=circuit)
    freq, zout = read_columns(corner.folder / "ota_zout.txt", 1)
    gain_freq, gain = read_columns(corner.folder / "buffer_gain.txt", 1)
    if not np.array_equal(freq, gain_freq):
        raise SimulationError("the two AC runs of the zout deck swept different points")
    zout_peak, zout_hz = measure.peak(freq, zout)
    gain_peak, gain_hz = measure.peak(freq, gain)
    return {
        "ota_zout50_ohm": measure.at(freq, zout, 50e6),
        "ota_zout_peak_ohm": zout_peak,
        "ota_zout_peak_mhz": zout_hz / 1e6,
        "buffer_gain_peak": gain_peak,
        "buffer_gain_peak_mhz": gain_hz / 1e6,
    }


def main():
    corner = Corner()
    code, cycles = calibrate(corner)
    nearby = [code] + [other for other in range(code - 2, code + 3) if other != code and 0 <= other < 2 ** CODE_BITS]
    curves = response(corner, nearby)

    freq, zt = curves[code]
    figures = {
        "code": code,
        "cal_cycles": cycles,
        "f3db_mhz": measure.f3db(freq, zt) / 1e6,
        "zt_dbohm": 20 * np.log10(measure.at(freq, zt, 100e3)),
        "rej50_db": measure.rejection(freq, zt),
        "rej_stop_db": measure.least_rejection(freq, zt),
    }
    corners = {other: measure.f3db(*curves[other]) / 1e6 for other in nearby}
    best = min(corners, key=lambda other: abs(corners[other] - 10.0))
    figures["best_code"] = best
    figures["f3db_best_mhz"] = corners[best]

    # A calibration that lands one code high puts the corner near the top of its band,
    # where rejection is least. The top code has no neighbour above and is judged as found.
    above = code + 1 if code + 1 in curves else code
    figures["rej50_up_db"] = measure.rejection(*curves[above])

    for noisy, name in ((0, "in_rms_na"), (1, "in_rms_mixer_na")):
        freq, density = noise(corner, code, noisy)
        figures[name] = measure.integrated_rms(freq, density, 10e3, 10e6) * 1e9

    figures |= output_impedance(corner, code)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "filter bench")
