"""The model bench: block simulations at the corner, the filter model built from them, and the transistors beside it."""

import os
import re

import numpy as np

from potis import measure, model
from potis.filter_bench import CODE_BITS, response
from potis.loops_bench import add_lines, flat_circuit, rewire
from potis.spice import ROOT, Corner, SimulationError, print_figures, read_columns, run, run_bench

# Ri, R and Rrep in filter resistor units, as potis_units.spice and potis_replica.spice build them
RI_UNITS = 2.5
T_UNITS = 4
REPLICA_UNITS = 109

FULL_SCALE_A = 200e-6
SPOT_HZ = 10e6
CHECK_CODE = 16  # mid scale, where each bank's fixed part and steps are checked against a direct reading
DRAWS = 1000
SEED = 1

# SKY130 combined device models, subcircuit sky130_fd_pr__cap_mim_m3_1: the area term carries
# mismatch sw_mm_cmim / sqrt(Wc Lc) with sw_mm_cmim = 4.7e-3 ("MIM capacitor Ca CBCM data", global
# model parameters) and Wc = W + sw_cap_mim_dw (0.15 um). The ngspice library's own model of the
# same capacitor gives 2.8% um (its czero term), six times more; the bench prints both residuals.
MIM_PELGROM = 4.7e-3
MIM_PELGROM_LIBRARY = 2.8e-2
MIM_TRIM_UM = 0.15

# Bias for the block decks: the bias cell, and each current it gives that the block does not take
# ends in a diode as the Q channel's do.
BIAS = """vdd vdd 0 {vdd}
xbias vdd 0 ibb ibo ibb_q ibo_q ibr vcmo vcmb potis_bias
xq vdd 0 ibb_q ibo_q potis_q_loads
"""

BANKS = {
    # bank: (its cell, top plate level, bottom plate level) as the filter and replica hold them
    "c1": ("potis_capbank_c1", "vcmb", "vcmo"),
    "c2": ("potis_capbank_c2", "vcmo", "0"),
    "cf": ("potis_capbank_cf", "vcmb", "vcmo"),
    "rep": ("potis_capbank_rep", "vcmo", "vcmo"),
}


def code_sources(code, vdd):
    """The code lines d0 to d4 held by the bench."""
    return [f"vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(CODE_BITS)]


def figure(text, name):
    """A value that a deck printed as `name = number`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"the deck printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def complex_columns(path, count):
    """Frequency and count complex vectors from a wrdata file of real and imaginary parts in turn."""
    freq, *parts = read_columns(path, 2 * count)
    values = [parts[2 * n] + 1j * parts[2 * n + 1] for n in range(count)]
    for value in values:
        if not np.all(np.isfinite(value)):
            raise SimulationError(f"{path} holds a value that is not finite")
    return freq, values


def complex_saves(file, names):
    """Control lines that write the real and imaginary parts of each expression in names to file."""
    lines, columns = [], []
    for number, name in enumerate(names):
        lines += [f"let re{number} = real({name})", f"let im{number} = imag({name})"]
        columns += [f"re{number}", f"im{number}"]
    return lines + [f"wrdata {file} " + " ".join(columns)]


# PASSIVES
def passives(corner, code):
    """The resistor unit in ohms, and each bank from its capacitance at code 0 and at each bit."""
    lines = [BIAS.format(vdd=corner.vdd), "vunit unit 0 dc 0.1", "xunit unit 0 0 potis_unit_res", *code_sources(0, corner.vdd)]
    for name, (cell, top, bottom) in BANKS.items():
        # One copy driven at its top plate, one at its bottom plate, the other plate held.
        for driven in ("t", "b"):
            lines += [f"e{name}{driven}t {name}{driven}tl 0 {top} 0 1", f"e{name}{driven}b {name}{driven}bl 0 {bottom} 0 1",
                      f"v{name}{driven}t {name}{driven}top {name}{driven}tl dc 0 ac {1 if driven == 't' else 0}",
                      f"v{name}{driven}b {name}{driven}bot {name}{driven}bl dc 0 ac {1 if driven == 'b' else 0}",
                      f"x{name}{driven} {name}{driven}top {name}{driven}bot d0 d1 d2 d3 d4 0 {cell}"]
    currents = [f"i(v{name}{driven}{plate})" for name in BANKS for driven in "tb" for plate in "tb"]
    lines += [".control", "set num_threads=1", "op", "let unit_ohm = 0.1 / -i(vunit)", "print unit_ohm"]
    codes = [0] + [1 << bit for bit in range(CODE_BITS)] + [code]
    for number, setting in enumerate(codes):
        lines += [f"alter vd{bit} dc={corner.vdd if setting >> bit & 1 else 0}" for bit in range(CODE_BITS)]
        lines += [f"ac lin 3 {SPOT_HZ / 2} {SPOT_HZ}", *complex_saves(f"bank{number}.txt", currents)]
    lines.append(".endc")
    log = run(corner, "passives", "\n".join(lines))
    unit_ohm = figure(log, "unit_ohm")

    readings = []
    for number in range(len(codes)):
        freq, values = complex_columns(corner.folder / f"bank{number}.txt", len(currents))
        omega = 2 * np.pi * freq[-1]
        readings.append({name: [-values[4 * index + plate][-1].imag / omega for plate in range(4)]
                         for index, name in enumerate(BANKS)})
    banks = {}
    for name in BANKS:
        # Driven at the top: the top source's current is series plus top parasitic, the bottom
        # source takes the series current. Driven at the bottom, the roles swap.
        series = [-reading[name][1] for reading in readings]
        top = readings[-1][name][0] - series[-1]
        bottom = readings[-1][name][3] - series[-1]
        banks[name] = model.bank_from_codes(series[:-1], top=top, bottom=bottom)
        linear = banks[name].capacitance(code)
        if abs(linear - series[-1]) > 0.01 * series[-1]:
            raise SimulationError(f"bank {name} reads {series[-1]:.4g} F at code {code}, "
                                  f"where its fixed part and steps add to {linear:.4g} F")
    return unit_ohm, banks


def unit_capacitors(netlist_text):
    """The MIM units of each bank cell, from the cells' netlist: (W, L, count) of Cfix and each bit."""
    units = {}
    for name, (cell, _, _) in BANKS.items():
        match = re.search(rf"(?ims)^\**\.subckt\s+{cell}\s.*?^\**\.ends", netlist_text)
        if not match:
            raise SimulationError(f"the netlist has no {cell}")
        parts = {}
        for line in match[0].splitlines():
            words = line.split()
            if len(words) < 4 or "cap_mim_m3_1" not in words[3].lower():
                continue
            values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            try:
                parts[words[0].lower()] = (float(values["w"]), float(values["l"]), int(values.get("mf", values.get("m", 1))))
            except (KeyError, ValueError):
                raise SimulationError(f"{cell}: unreadable capacitor {line.strip()!r}") from None
        try:
            units[name] = model.Units(fixed=parts["xcfix"], bits=tuple(parts[f"xcu{bit}"] for bit in range(CODE_BITS)))
        except KeyError as missing:
            raise SimulationError(f"{cell} has no capacitor {missing}") from None
    return units


def wire_loads():
    """The estimated wire loads that the SPICE levels put on X, the OTA input and the T-network midpoint."""
    loads = {"x": ("potis_channel", "cwxp"), "a": ("potis_zx", "cwaip"), "m": ("potis_zx", "cwmp")}
    found = {}
    for node, (level, name) in loads.items():
        text = (ROOT / "spice" / f"{level}.spice").read_text()
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([0-9.e+-]+)([fp])\s*$", text)
        if not match:
            raise SimulationError(f"{level}.spice has no wire load {name}")
        found[node] = float(match[1]) * {"f": 1e-15, "p": 1e-12}[match[2].lower()]
    return found


# BUFFER
BUFFER = """xq2 vdd 0 0 ibo potis_q_loads
xq3 vdd 0 0 ibr potis_q_loads
xbuf vdd 0 inp inn outp outn cms vcmb ibb potis_cgbuf
rcmp outp cms {ri} noisy=0
rcmn outn cms {ri} noisy=0
iin inn inp dc 0 ac 1
rmix inp inn 2k noisy=0
cmix inp inn 2p
vsh outp outn dc 0 ac 0
hsense sense 0 vsh 1
"""
MAIN_DEVICE = "@m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[id]"


def buffer_blocks(corner, ri_ohm=1e3):
    """The buffer with X shorted differentially: its figures, its DC transfer, its quiescent main
    branch current and its output noise current density.

    The Ri pair stands as noiseless resistors, so that the common-mode loop works and the noise
    is the buffer's own.
    """
    step = FULL_SCALE_A / 100
    body = [BIAS.format(vdd=corner.vdd), BUFFER.format(ri=ri_ohm), ".control", "set num_threads=1",
            f"save v(inp) v(inn) i(vsh) {MAIN_DEVICE}",
            "op", f"let main_ua = 1e6 * {MAIN_DEVICE}", "print main_ua",
            "ac dec 20 10k 1g", *complex_saves("buffer_drive.txt", ["v(inp) - v(inn)", "i(vsh)"]),
            "alter @iin[acmag] = 0", "alter @vsh[acmag] = 1",
            "ac dec 20 10k 1g", *complex_saves("buffer_output.txt", ["i(vsh)"]),
            "alter @iin[acmag] = 1", "alter @vsh[acmag] = 0",
            f"dc iin {-FULL_SCALE_A} {FULL_SCALE_A} {step}",
            f"wrdata buffer_transfer.txt i(vsh) {MAIN_DEVICE}", ".endc"]
    log = run(corner, "buffer", "\n".join(body))
    main_ua = figure(log, "main_ua")
    # ngspice numbers its plots unevenly after several analyses, so the noise run has a deck of its own.
    body = [BIAS.format(vdd=corner.vdd), BUFFER.format(ri=ri_ohm), ".control", "set num_threads=1",
            "noise v(sense) iin dec 20 10k 10meg", "setplot noise1", "wrdata buffer_noise.txt onoise_spectrum", ".endc"]
    run(corner, "buffer_noise", "\n".join(body))

    freq, (drive, out) = complex_columns(corner.folder / "buffer_drive.txt", 2)
    mixer = 1 / (1 / 2e3 + 2j * np.pi * freq * 2e-12)
    entering = 1 - drive / mixer
    other, (output,) = complex_columns(corner.folder / "buffer_output.txt", 1)
    if other.shape != freq.shape:
        raise SimulationError("the buffer's two AC sweeps differ in length")
    # The noiseless Ri pair lies across the short too, as 2 Ri in series.
    admittance = 2 * (-output - 1 / (2 * ri_ohm))
    buffer = model.fit_buffer(freq, drive / 2 / entering, out / entering, admittance)

    # The transfer is taken from the Norton current, mixer resistor included: where the buffer
    # clips, the rest of the current flows into that resistor.
    current_in, current_out, main = read_columns(corner.folder / "buffer_transfer.txt", 2)
    noise_freq, noise = read_columns(corner.folder / "buffer_noise.txt", 1)
    return buffer, (current_in, current_out, main), main_ua, (noise_freq, noise)


# OTA
ZX = """xq2 vdd 0 ibb ibr potis_q_loads
xzx vdd 0 xp xn vcmo ibo 0 d0 d1 d2 d3 d4 potis_zx
xrip xp vcmb 0 potis_ri_res
xrin xn vcmb 0 potis_ri_res
iin xn xp dc 0 ac 1
"""


def ota_in_zx(corner, code):
    """The OTA's gain as loaded in Zx at code, and its input capacitance per side.

    Zx alone, with X held by the Ri pair at the buffer's level and driven by a current, and
    ammeters in the OTA's input pins.
    """
    text = flat_circuit(corner)
    for pin in ("aip", "ain"):
        text = rewire(text, "potis_zx", "xamp", pin, f"{pin}_pin")
    text = add_lines(text, "potis_zx", ["vsense_aip aip aip_pin 0", "vsense_ain ain ain_pin 0"])
    circuit = corner.folder / "zx_sensed.spice"
    circuit.write_text(text)
    names = ["v(xzx.aop) - v(xzx.aon)", "v(xzx.aip) - v(xzx.ain)", "i(v.xzx.vsense_aip) - i(v.xzx.vsense_ain)"]
    body = [BIAS.format(vdd=corner.vdd), ZX, *code_sources(code, corner.vdd), ".control", "set num_threads=1",
            "ac dec 40 10k 1g", *complex_saves("ota_zx.txt", names), ".endc"]
    run(corner, "ota_zx", "\n".join(body), circuit=circuit)
    freq, (output, differential, current) = complex_columns(corner.folder / "ota_zx.txt", 3)
    ota = model.fit_ota(freq, output / differential)
    # Per side, each input carries half the differential current for half the voltage.
    admittance = current / differential
    spot = np.argmin(np.abs(freq - SPOT_HZ))
    input_farad = admittance[spot].imag / (2 * np.pi * freq[spot])
    return ota, input_farad, (freq, output / differential)


OTA_NOISE = """xq2 vdd 0 ibb ibr potis_q_loads
xamp vdd 0 aip ain aop aon vcmo ibo 0 potis_ota
rfp aon aip 1g noisy=0
rfn aop ain 1g noisy=0
vdrive drive 0 dc 0 ac 1
cdp drive aip 1
cdn ain 0 1
efar far 0 vcmo 0 1
rlp aop far {load} noisy=0
rln aon far {load} noisy=0
"""


def ota_noise(corner, load_ohm):
    """The OTA's differential input noise density, open loop into the T-network's resistance."""
    body = [BIAS.format(vdd=corner.vdd), OTA_NOISE.format(load=load_ohm), ".control", "set num_threads=1",
            "noise v(aop, aon) vdrive dec 20 10k 10meg", "setplot noise1", "wrdata ota_noise.txt inoise_spectrum", ".endc"]
    run(corner, "ota_noise", "\n".join(body))
    return read_columns(corner.folder / "ota_noise.txt", 1)


# MODEL
def build(corner, unit_ohm, banks, code):
    """The model at code from this corner's block runs, and what went into it."""
    buffer, transfer, main_ua, buffer_noise = buffer_blocks(corner)
    ota, input_farad, _ = ota_in_zx(corner, code)
    wires = wire_loads()
    filter_model = model.Filter(ri=RI_UNITS * unit_ohm, r=T_UNITS * unit_ohm, c1=banks["c1"], c2=banks["c2"], cf=banks["cf"],
                                ota=ota, buffer=buffer, x_farad=wires["x"], a_farad=wires["a"] + input_farad, m_farad=wires["m"])
    return filter_model, {"transfer": transfer, "main_ua": main_ua, "buffer_noise": buffer_noise, "input_farad": input_farad}


def worst_error(errors):
    """The largest error of the model's corner over the codes compared, with its code."""
    if not errors:
        raise SimulationError("no code was compared")
    code = max(errors, key=errors.get)
    return errors[code], code


def im3_of_fit(coefficients, buffer, after):
    """IM3 of the fitted transfer, which holds the input share at DC; only its change with frequency goes before it."""
    share = buffer.input_share(0.0)
    return model.im3_dbc(lambda current: np.polynomial.polynomial.polyval(current / FULL_SCALE_A, coefficients),
                         lambda hz: buffer.input_share(hz) / share, after)


def on_grid(freq, values, grid):
    """values resampled on grid, log-log."""
    freq, values = np.asarray(freq, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0) or grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise SimulationError("a noise density is not positive or does not cover 10 kHz to 10 MHz")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(values)))


def main():
    corner = Corner()
    try:
        kelvin = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_TEMP is not set") from None

    # PASSIVES AND THE MODEL'S OWN SEARCH
    unit_ohm, banks = passives(corner, CHECK_CODE)
    replica_ohm = REPLICA_UNITS * unit_ohm
    replica = banks["rep"]
    code = model.search(replica.capacitance, replica_ohm)

    # BLOCKS AND MODEL
    filter_model, parts = build(corner, unit_ohm, banks, code)

    # TRANSISTORS
    # The transistor filter is swept at the model's code and the codes beside it, so that the
    # comparison does not hang on which side of a boundary either search lands.
    codes = [other for other in (code - 1, code, code + 1) if 0 <= other < 2 ** CODE_BITS]
    curves = response(corner, codes)
    errors = {other: model.error_pct(filter_model.f3db(other), measure.f3db(*curves[other])) for other in codes}
    freq, zt = curves[code]
    f3db_model, f3db_transistors = filter_model.f3db(code), measure.f3db(freq, zt)
    figures = {"code": code, "f3db_mhz": f3db_model / 1e6, "f3db_transistors_mhz": f3db_transistors / 1e6,
               "zt_dbohm": 20 * np.log10(filter_model.zt_band_ohm(code)),
               "zt_transistors_dbohm": 20 * np.log10(measure.at(freq, zt, model.BAND_HZ)),
               "rej50_db": filter_model.rejection_db(code), "rej50_transistors_db": measure.rejection(freq, zt)}
    figures["f3db_err_pct"], figures["f3db_err_code"] = worst_error(errors)

    # NOISE
    grid = np.geomspace(*model.NOISE_BAND_HZ, 121)
    ota_freq, ota_density = ota_noise(corner, 2 * filter_model.r)
    buffer_freq, buffer_density = parts["buffer_noise"]
    figures["in_rms_na"] = 1e9 * filter_model.noise_rms(code, kelvin, grid, on_grid(ota_freq, ota_density, grid),
                                                        on_grid(buffer_freq, buffer_density, grid))

    # DISTORTION
    current_in, current_out, _ = parts["transfer"]
    coefficients, order, worst = model.fit_transfer(current_in, current_out, FULL_SCALE_A)
    figures["im3_dbc"] = im3_of_fit(coefficients, filter_model.buffer, lambda hz: filter_model.after_buffer(hz, code))

    # CALIBRATION RESIDUAL
    units = unit_capacitors(corner.netlist.read_text())
    corners, codes = model.residual(filter_model, replica, replica_ohm, units, draws=DRAWS, seed=SEED,
                                    pelgrom=MIM_PELGROM, trim_um=MIM_TRIM_UM)
    figures["residual_pct"], figures["residual_worst_pct"] = model.spread_pct(corners)
    figures["residual_codes"] = len(set(codes.tolist()))
    corners, _ = model.residual(filter_model, replica, replica_ohm, units, draws=DRAWS, seed=SEED,
                                pelgrom=MIM_PELGROM_LIBRARY, trim_um=MIM_TRIM_UM)
    figures["residual_library_pct"] = model.spread_pct(corners)[0]

    # WHAT WENT IN
    ota, buffer = filter_model.ota, filter_model.buffer
    figures |= {"ota_gain_db": 20 * np.log10(ota.dc_gain), "ota_gbw_mhz": ota.gbw_hz / 1e6,
                "ota_pole2_mhz": ota.second_pole_hz / 1e6, "ota_cin_ff": 1e15 * parts["input_farad"],
                "unit_ohm": unit_ohm, "buffer_zin_ohm": buffer.zin_ohm, "buffer_zin_nh": 1e9 * buffer.zin_henry,
                "buffer_gain": buffer.current_gain, "buffer_pole_mhz": buffer.gain_pole_hz / 1e6,
                "buffer_out_us": 1e6 * buffer.out_siemens, "buffer_out_ff": 1e15 * buffer.out_farad,
                "buffer_main_ua": parts["main_ua"], "buffer_fit_order": order, "buffer_fit_worst_pct": 100 * worst}
    for power, value in enumerate(coefficients):
        figures[f"buffer_b{power}_ua"] = 1e6 * value
    for name, bank in banks.items():
        figures[f"{name}_fixed_pf"] = 1e12 * bank.fixed
        figures[f"{name}_step_ff"] = 1e15 * bank.steps[0]
        figures[f"{name}_msb_ff"] = 1e15 * bank.steps[-1]
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "model bench")
