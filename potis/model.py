"""The filter model: transimpedance, noise, distortion and calibration residual from block figures."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from potis import measure

BOLTZMANN = 1.380649e-23
CODE_BITS = 5
CODES = 2 ** CODE_BITS
CLOCK_HZ = 10e6
WINDOW_S = 4 / CLOCK_HZ
MIXER_OHM = 2e3
MIXER_FARAD = 2e-12
BAND_HZ = 100e3
STOP_HZ = 50e6
NOISE_BAND_HZ = (10e3, 10e6)


class ModelError(measure.MeasureError):
    """A block figure that is missing, not finite or out of its range."""


def _finite(name, *values):
    for value in values:
        array = np.asarray(value, dtype=complex)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name} is missing or not finite")


def _positive(name, *values):
    _finite(name, *values)
    for value in values:
        if np.any(np.asarray(value, dtype=float) <= 0):
            raise ModelError(f"{name} is not positive")


# OTA
@dataclass(frozen=True)
class Ota:
    """Differential voltage gain of the OTA as loaded in Zx, with two poles."""

    dc_gain: float
    gbw_hz: float
    second_pole_hz: float = np.inf

    def __post_init__(self):
        _positive("the OTA's gain, GBW or second pole", self.dc_gain, self.gbw_hz)
        if not self.second_pole_hz > 0:
            raise ModelError("the OTA's second pole is not positive")

    @property
    def first_pole_hz(self):
        return self.gbw_hz / self.dc_gain

    def gain(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.dc_gain / ((1 + s / (2 * np.pi * self.first_pole_hz)) * (1 + s / (2 * np.pi * self.second_pole_hz)))


def fit_ota(freq, gain, low_hz=1e6, high_hz=100e6):
    """Two-pole fit of a measured complex gain, on log magnitude and phase from low_hz to high_hz."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 8:
        raise ModelError("the OTA's gain is not a sweep")
    _finite("the OTA's gain", freq, gain)
    if np.any(gain == 0) or np.any(np.diff(freq) <= 0):
        raise ModelError("the OTA's gain sweep is garbled")
    inside = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(inside) < 8:
        raise ModelError("the OTA's gain sweep does not cover the fit band")
    freq, gain = freq[inside], gain[inside]
    measured = np.log(gain)

    def residual(logs):
        ota = Ota(*np.exp(logs))
        error = np.log(ota.gain(freq)) - measured
        error.imag = np.angle(np.exp(1j * error.imag))
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(gain[0]), abs(gain[-1]) * freq[-1], 10 * freq[-1]])
    found = optimize.least_squares(residual, start, x_scale=1.0, max_nfev=400)
    if not found.success:
        raise ModelError(f"the OTA's two-pole fit failed: {found.message}")
    return Ota(*np.exp(found.x))


# BUFFER
@dataclass(frozen=True)
class Buffer:
    """The current buffer between the mixer's Norton source and X, per side."""

    zin_ohm: float              # input impedance at low frequency
    zin_henry: float            # its rise with frequency, as a series inductance
    current_gain: float         # output over input current at low frequency
    gain_pole_hz: float
    out_siemens: float          # output admittance into X
    out_farad: float

    def __post_init__(self):
        _finite("a buffer figure", self.zin_ohm, self.zin_henry, self.out_siemens, self.out_farad)
        _positive("the buffer's input impedance, current gain or pole", self.zin_ohm, self.current_gain, self.gain_pole_hz)

    def input_impedance(self, freq):
        return self.zin_ohm + 2j * np.pi * np.asarray(freq, dtype=float) * self.zin_henry

    def input_share(self, freq):
        """Share of the Norton current that enters the buffer rather than the mixer's own 2 kohm || 2 pF."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        mixer = 1 / (1 / MIXER_OHM + s * MIXER_FARAD)
        return mixer / (mixer + 2 * self.input_impedance(freq))

    def pole(self, freq):
        return 1 / (1 + 2j * np.pi * np.asarray(freq, dtype=float) / (2 * np.pi * self.gain_pole_hz))

    def transfer(self, freq):
        """Output current into X over the Norton source's current."""
        return self.input_share(freq) * self.current_gain * self.pole(freq)

    def output_admittance(self, freq):
        return self.out_siemens + 2j * np.pi * np.asarray(freq, dtype=float) * self.out_farad


def fit_buffer(freq, zin, gain, admittance, low_hz=100e3, high_hz=10e6):
    """Buffer figures from its AC sweep: Zin, current gain and output admittance per side."""
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(part, dtype=complex) for part in (zin, gain, admittance)]
    if freq.ndim != 1 or any(part.shape != freq.shape for part in arrays) or freq.size < 2:
        raise ModelError("the buffer's sweep is not three curves on one frequency axis")
    _finite("the buffer's sweep", freq, *arrays)
    if not freq[0] <= low_hz < high_hz <= freq[-1]:
        raise ModelError("the buffer's sweep does not cover 100 kHz to 10 MHz")
    zin, gain, admittance = (np.interp(np.log([low_hz, high_hz]), np.log(freq), part.real)
                             + 1j * np.interp(np.log([low_hz, high_hz]), np.log(freq), part.imag) for part in arrays)
    omega = 2 * np.pi * high_hz
    if gain[0].real <= 0:
        raise ModelError("the buffer's current gain is not positive at low frequency")
    lag = -np.angle(gain[1])
    if not 0 < lag < np.pi / 2:
        raise ModelError(f"the buffer's current gain has {np.degrees(lag):.2f} degrees of lag at 10 MHz, not a pole")
    return Buffer(zin_ohm=zin[0].real, zin_henry=zin[1].imag / omega, current_gain=abs(gain[0]),
                  gain_pole_hz=high_hz / np.tan(lag), out_siemens=admittance[1].real, out_farad=admittance[1].imag / omega)


# BANKS
@dataclass(frozen=True)
class Bank:
    """A capacitor bank, C = Cfix + the steps of the bits that are set; plate parasitics to ground."""

    fixed: float
    steps: tuple
    top: float = 0.0
    bottom: float = 0.0

    def __post_init__(self):
        if len(self.steps) != CODE_BITS:
            raise ModelError(f"a bank has {len(self.steps)} steps, not {CODE_BITS}")
        _positive("a bank's fixed part or step", self.fixed, *self.steps)
        _finite("a bank's plate parasitic", self.top, self.bottom)

    def capacitance(self, code):
        code = np.asarray(code)
        if np.any((code < 0) | (code >= CODES)):
            raise ModelError(f"code {code} is outside the bank")
        return self.fixed + sum(step * ((code >> bit) & 1) for bit, step in enumerate(self.steps))


def bank_from_codes(capacitances, top=0.0, bottom=0.0):
    """A bank from its capacitance at code 0 and at each single bit (1, 2, 4, 8, 16)."""
    values = np.asarray(capacitances, dtype=float)
    if values.shape != (CODE_BITS + 1,):
        raise ModelError(f"a bank needs {CODE_BITS + 1} capacitances, code 0 and one per bit")
    _positive("a bank capacitance", values)
    return Bank(fixed=values[0], steps=tuple(values[1:] - values[0]), top=top, bottom=bottom)


# FILTER
@dataclass(frozen=True)
class Filter:
    """One side of the filter in differential mode, with Zx as built.

    X: the buffer's current, Ri to the virtual ground, C1 to the OTA input a, Cf to the OTA
    output o, and the node's parasitics. a: C1, R to the T-network midpoint m, and the OTA's
    input capacitance. m: R to o, R to a and C2 to ground. o = -A(s) a.
    """

    ri: float
    r: float
    c1: Bank
    c2: Bank
    cf: Bank
    ota: Ota
    buffer: Buffer
    x_farad: float = 0.0        # wires and Ri at X, beside the buffer's and banks' own
    a_farad: float = 0.0        # OTA input capacitance and wires at a
    m_farad: float = 0.0        # wires at m

    def __post_init__(self):
        _positive("Ri or R", self.ri, self.r)
        _finite("a node parasitic", self.x_farad, self.a_farad, self.m_farad)

    def capacitances(self, code):
        return self.c1.capacitance(code), self.c2.capacitance(code), self.cf.capacitance(code)

    def _solve(self, freq, c1, c2, cf, sources):
        """Node voltages (X, a, m) for each right-hand side in sources (shape 3 or (freq, 3))."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        s = 2j * np.pi * freq
        gain = self.ota.gain(freq)
        yx = 1 / self.ri + s * (self.x_farad + self.c1.top + self.cf.top) + self.buffer.output_admittance(freq)
        ya = s * (self.a_farad + self.c1.bottom)
        ym = s * (self.m_farad + self.c2.top)
        matrix = np.zeros((freq.size, 3, 3), dtype=complex)
        matrix[:, 0, 0] = yx + s * (c1 + cf)
        matrix[:, 0, 1] = -s * c1 + s * cf * gain
        matrix[:, 1, 0] = -s * c1
        matrix[:, 1, 1] = s * c1 + 1 / self.r + ya
        matrix[:, 1, 2] = -1 / self.r
        matrix[:, 2, 1] = (gain - 1) / self.r
        matrix[:, 2, 2] = 2 / self.r + s * c2 + ym
        rhs = np.broadcast_to(np.asarray(sources, dtype=complex), (freq.size, 3))
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def half_impedance(self, freq, c1, c2, cf):
        return self._solve(freq, c1, c2, cf, [1, 0, 0])[:, 0]

    def zt(self, freq, code=None, capacitances=None):
        """(v(outp) - v(outn)) / i of the mixer's Norton source."""
        c1, c2, cf = self.capacitances(code) if capacitances is None else capacitances
        return 2 * self.half_impedance(freq, c1, c2, cf) * self.buffer.transfer(freq)

    def after_buffer(self, freq, code):
        """Output voltage over the buffer's static output current: the buffer's pole, then X."""
        return 2 * self.half_impedance(freq, *self.capacitances(code)) * self.buffer.pole(freq)

    def f3db(self, code=None, capacitances=None):
        """First frequency above 100 kHz where |Zt| falls 3.01 dB below its value there."""
        def zt(freq):
            return np.abs(self.zt(freq, code, capacitances))

        level = zt(BAND_HZ)[0] / np.sqrt(2)
        grid = np.geomspace(BAND_HZ, 1e9, 801)
        below = np.nonzero(zt(grid) < level)[0]
        if below.size == 0:
            raise ModelError("the model's response never falls 3 dB")
        low, high = np.log(grid[below[0] - 1]), np.log(grid[below[0]])
        return float(np.exp(optimize.brentq(lambda x: zt(np.exp(x))[0] - level, low, high, xtol=1e-9)))

    def zt_band_ohm(self, code):
        return float(np.abs(self.zt(BAND_HZ, code))[0])

    def rejection_db(self, code):
        return float(20 * np.log10(self.zt_band_ohm(code) / np.abs(self.zt(STOP_HZ, code))[0]))

    # NOISE
    def noise_density(self, freq, code, kelvin, ota_volts, buffer_amps):
        """Input-referred current noise density (A/rtHz) of Ri, the T-network, the OTA and the buffer.

        ota_volts is the OTA's differential input noise and buffer_amps the buffer's
        differential output noise current, both on freq.
        """
        freq = np.asarray(freq, dtype=float)
        _positive("a noise density", ota_volts, buffer_amps)
        _positive("the temperature", kelvin)
        if np.shape(ota_volts) != freq.shape or np.shape(buffer_amps) != freq.shape:
            raise ModelError("a noise density does not fit the frequency axis")
        c1, c2, cf = self.capacitances(code)
        s = 2j * np.pi * freq
        gain = self.ota.gain(freq)
        half = self._solve(freq, c1, c2, cf, [1, 0, 0])[:, 0]
        # A current across the T-network's R from o to m, and from m to a.
        outer = self._solve(freq, c1, c2, cf, [0, 0, 1])[:, 0]
        inner = self._solve(freq, c1, c2, cf, [0, 1, -1])[:, 0]
        # A voltage in series with the OTA input, o = -A (a + e).
        series = np.stack([-s * cf * gain, np.zeros_like(s), -gain / self.r], axis=-1)
        ota = self._solve(freq, c1, c2, cf, series)[:, 0]

        # Differential output noise power: each side's source gives H times itself at the output.
        output = (2 * np.abs(half) ** 2 * 4 * BOLTZMANN * kelvin / self.ri
                  + 2 * (np.abs(outer) ** 2 + np.abs(inner) ** 2) * 4 * BOLTZMANN * kelvin / self.r
                  + np.abs(ota * ota_volts) ** 2
                  + np.abs(2 * half * buffer_amps) ** 2)
        return np.sqrt(output) / np.abs(self.zt(freq, code))

    def noise_rms(self, code, kelvin, freq, ota_volts, buffer_amps):
        density = self.noise_density(freq, code, kelvin, ota_volts, buffer_amps)
        return measure.integrated_rms(freq, density, *NOISE_BAND_HZ)


def error_pct(model_hz, transistors_hz):
    """|model - transistors| / transistors in percent."""
    _positive("a corner frequency", model_hz, transistors_hz)
    return 100 * abs(model_hz - transistors_hz) / transistors_hz


def butterworth(ri, f0_hz, a1, code=16, ota=None, buffer=None):
    """The filter of the design equations: R = a1 a2 Ri, C2 = 1/(w0 R), C1 = a1 C2, Cf = a2 C2, at code."""
    a2 = a1 / (2 * a1 - 1)
    r = a1 * a2 * ri
    c2 = 1 / (2 * np.pi * f0_hz * r)

    def bank(value):
        # The nominal bank puts exactly value at code.
        unit = value / (0.62 / 0.025 + code)
        return Bank(fixed=0.62 / 0.025 * unit, steps=tuple(unit * 2 ** bit for bit in range(CODE_BITS)))

    ota = ota or Ota(dc_gain=1e12, gbw_hz=1e21)
    buffer = buffer or Buffer(zin_ohm=1e-9, zin_henry=0.0, current_gain=1.0, gain_pole_hz=1e21,
                              out_siemens=0.0, out_farad=0.0)
    return Filter(ri=ri, r=r, c1=bank(a1 * c2), c2=bank(c2), cf=bank(a2 * c2), ota=ota, buffer=buffer)


# DISTORTION
def fit_transfer(current_in, current_out, full_scale, tolerance=1e-4, orders=range(3, 12)):
    """Lowest-order polynomial i_out(i_in) whose worst error is under tolerance x full_scale.

    The order starts at 3, so that a cubic term is always fitted; the default tolerance of
    1e-4 of full scale lies near a product of -80 dBc, well below the -60 dBc that IM3 aims at.

    Returns the coefficients in the normalised input x = i_in / full_scale (lowest power
    first, in amperes), the order, and the worst error as a share of full_scale. Where no
    order meets the tolerance the highest is returned.
    """
    current_in = np.asarray(current_in, dtype=float)
    current_out = np.asarray(current_out, dtype=float)
    if current_in.ndim != 1 or current_in.shape != current_out.shape or current_in.size < 2 * max(orders):
        raise ModelError("the buffer's transfer is not a sweep of enough points")
    _finite("the buffer's transfer", current_in, current_out)
    if np.any(np.diff(current_in) <= 0):
        raise ModelError("the buffer's transfer does not rise in its input")
    if current_in[0] > -0.9 * full_scale or current_in[-1] < 0.9 * full_scale:
        raise ModelError("the buffer's transfer does not span its full scale")
    x = current_in / full_scale
    for order in orders:
        coefficients = np.polynomial.polynomial.polyfit(x, current_out, order)
        worst = np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - current_out)) / full_scale
        if worst < tolerance:
            break
    return coefficients, order, worst


def clip_current(current_in, current_out, share=0.5):
    """Smallest |i_in| either side of zero where the incremental gain falls below share of its value at zero.

    Returns (negative side, positive side); a side that never falls gives its sweep end.
    """
    current_in = np.asarray(current_in, dtype=float)
    current_out = np.asarray(current_out, dtype=float)
    _finite("the buffer's transfer", current_in, current_out)
    if current_in.ndim != 1 or current_in.shape != current_out.shape or current_in.size < 5:
        raise ModelError("the buffer's transfer is not a sweep")
    slope = np.gradient(current_out, current_in)
    middle = np.argmin(np.abs(current_in))
    weak = np.abs(slope) < share * abs(slope[middle])
    above = np.nonzero(weak[middle:])[0]
    below = np.nonzero(weak[:middle + 1][::-1])[0]
    positive = current_in[middle + above[0]] if above.size else current_in[-1]
    negative = current_in[middle - below[0]] if below.size else current_in[0]
    return float(negative), float(positive)


@dataclass(frozen=True)
class Record:
    """A coherent record: every tone falls on a bin."""

    # 64 us at 2.048 GHz: 15.625 kHz bins put 9, 30 and 51 MHz on bins 576, 1920 and 3264,
    # and products up to the eleventh order of 51 MHz stay below half the sample rate.
    sample_hz: float = 2.048e9
    points: int = 2 ** 17

    @property
    def bin_hz(self):
        return self.sample_hz / self.points

    @property
    def seconds(self):
        return self.points / self.sample_hz

    def bin(self, hz):
        index = hz / self.bin_hz
        if abs(index - round(index)) > 1e-9 or not 0 < index < self.points / 2:
            raise ModelError(f"{hz / 1e6:g} MHz is not a bin of the record")
        return int(round(index))


def tone_through(record, tones_hz, amplitude, transfer, before, after):
    """Complex amplitudes (per bin) of after(f) x transfer(before(f) x the tones' current)."""
    for hz in tones_hz:
        record.bin(hz)
    time = np.arange(record.points) / record.sample_hz
    current = sum(amplitude * np.cos(2 * np.pi * hz * time) for hz in tones_hz)
    freq = np.fft.rfftfreq(record.points, 1 / record.sample_hz)
    entering = np.fft.irfft(np.fft.rfft(current) * before(freq), record.points)
    return np.fft.rfft(transfer(entering)) * after(freq) * 2 / record.points


def im3_dbc(transfer, before, after, record=Record(), amplitude=100e-6, tones_hz=(30e6, 51e6), product_hz=9e6):
    """The product at 2 f1 - f2 from two tones against one in-band tone of equal amplitude at that frequency.

    Each record passes the linear part before, the static transfer, then the linear part after.
    """
    if abs(2 * tones_hz[0] - tones_hz[1] - product_hz) > 1:
        raise ModelError("the product is not 2 f1 - f2")
    two = tone_through(record, tones_hz, amplitude, transfer, before, after)[record.bin(product_hz)]
    one = tone_through(record, [product_hz], amplitude, transfer, before, after)[record.bin(product_hz)]
    if abs(one) == 0:
        raise ModelError("the in-band tone does not pass the chain")
    return float(20 * np.log10(abs(two) / abs(one)))


# CALIBRATION
def search(replica_capacitance, resistance, window_s=WINDOW_S):
    """The successive-approximation search: a bit stays when the ramp crossed zero before the strobe."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        if resistance * replica_capacitance(trial) < window_s:
            code = trial
    return code


@dataclass(frozen=True)
class Units:
    """The unit capacitors of one bank: (width um, length um, count) of the fixed part and of each bit."""

    fixed: tuple
    bits: tuple

    def __post_init__(self):
        if len(self.bits) != CODE_BITS:
            raise ModelError(f"a bank's units list {len(self.bits)} bits, not {CODE_BITS}")
        for width, length, count in (self.fixed, *self.bits):
            if not (width > 0 and length > 0 and count >= 1):
                raise ModelError("a unit capacitor has no size")


def draw_bank(bank, units, rng, pelgrom, trim_um):
    """The bank with each unit capacitor drawn on its own: sigma = pelgrom / sqrt(W L), sizes trimmed by trim_um."""
    def scale(width, length, count):
        sigma = pelgrom / np.sqrt((width + trim_um) * (length + trim_um))
        return 1 + sigma * rng.standard_normal(int(count)).mean()

    return Bank(fixed=bank.fixed * scale(*units.fixed),
                steps=tuple(step * scale(*unit) for step, unit in zip(bank.steps, units.bits)),
                top=bank.top, bottom=bank.bottom)


def residual(filter_model, replica_bank, replica_ohm, units, draws=1000, seed=1, pelgrom=4.7e-3, trim_um=0.15):
    """f3db after the search under bank mismatch, one per draw, and the codes found.

    units maps "c1", "c2", "cf" and "rep" to the bank's Units. Each draw takes both halves of
    every bank; to first order the differential corner and ramp follow the mean of the halves.
    """
    if draws < 2:
        raise ModelError("a spread needs two draws or more")
    rng = np.random.default_rng(seed)
    corners, codes = np.empty(draws), np.empty(draws, dtype=int)
    for draw in range(draws):
        halves = {name: [draw_bank(getattr(filter_model, name), units[name], rng, pelgrom, trim_um) for _ in range(2)]
                  for name in ("c1", "c2", "cf")}
        replica = [draw_bank(replica_bank, units["rep"], rng, pelgrom, trim_um) for _ in range(2)]
        code = search(lambda trial: np.mean([half.capacitance(trial) for half in replica]), replica_ohm)
        capacitances = tuple(np.mean([half.capacitance(code) for half in halves[name]]) for name in ("c1", "c2", "cf"))
        corners[draw] = filter_model.f3db(capacitances=capacitances)
        codes[draw] = code
    return corners, codes


def spread_pct(corners, nominal_hz=10e6):
    """Three sigma of the corners, and the draw furthest from their mean, in % of nominal_hz."""
    corners = np.asarray(corners, dtype=float)
    _positive("a corner frequency", corners)
    return 300 * np.std(corners) / nominal_hz, 100 * np.max(np.abs(corners - np.mean(corners))) / nominal_hz
