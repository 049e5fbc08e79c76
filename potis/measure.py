"""Measurements on simulated responses: corner, rejection, noise, tone, cycles and power."""

import numpy as np


class MeasureError(ValueError):
    """A measurement that finds nothing or reads a garbled input."""


def _checked(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("the data are not two equal vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the data hold a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep does not rise")
    return x, y


def at(freq, value, where):
    """value at the frequency where, interpolated on a log axis."""
    freq, value = _checked(freq, value)
    if not freq[0] <= where <= freq[-1]:
        raise MeasureError(f"{where:g} lies outside the sweep")
    return float(np.interp(np.log(where), np.log(freq), value))


def f3db(freq, magnitude, reference_hz=100e3):
    """First frequency above reference_hz where the magnitude falls 3.01 dB below its value there."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude is not positive")
    db = 20 * np.log10(magnitude)
    level = at(freq, db, reference_hz) - 10 * np.log10(2)
    above = freq >= reference_hz
    index = np.nonzero(above & (db < level))[0]
    if index.size == 0:
        raise MeasureError("the response never falls 3 dB")
    high = index[0]
    low = high - 1
    if freq[low] < reference_hz:
        raise MeasureError("the response is already 3 dB down at the reference")
    share = (level - db[low]) / (db[high] - db[low])
    return float(np.exp(np.log(freq[low]) + share * (np.log(freq[high]) - np.log(freq[low]))))


def rejection(freq, magnitude, band_hz=100e3, stop_hz=50e6):
    """In-band magnitude over the magnitude at stop_hz, in dB."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude is not positive")
    db = 20 * np.log10(magnitude)
    return at(freq, db, band_hz) - at(freq, db, stop_hz)


def least_rejection(freq, magnitude, band_hz=100e3, start_hz=50e6, stop_hz=1e9):
    """Least rejection below the in-band magnitude from start_hz to stop_hz, in dB."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude is not positive")
    db = 20 * np.log10(magnitude)
    return at(freq, db, band_hz) - _band_peak(freq, db, start_hz, stop_hz)[0]


def _band_peak(freq, value, start_hz, stop_hz):
    """Largest value from start_hz to stop_hz, the ends interpolated, and its frequency."""
    if not start_hz < stop_hz or start_hz < freq[0] or stop_hz > freq[-1]:
        raise MeasureError("the band lies outside the sweep")
    inside = (freq > start_hz) & (freq < stop_hz)
    grid = np.concatenate(([start_hz], freq[inside], [stop_hz]))
    band = np.concatenate(([at(freq, value, start_hz)], value[inside], [at(freq, value, stop_hz)]))
    index = int(np.argmax(band))
    return float(band[index]), float(grid[index])


def peak(freq, magnitude, start_hz=50e6, stop_hz=1e9):
    """Largest magnitude from start_hz to stop_hz and the frequency of the sweep point that holds it."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(magnitude < 0):
        raise MeasureError("a magnitude is negative")
    return _band_peak(freq, magnitude, start_hz, stop_hz)


def integrated_rms(freq, density, start_hz, stop_hz):
    """RMS of a spectral density (unit per root hertz) from start_hz to stop_hz, trapezoids on the power."""
    freq, density = _checked(freq, density)
    if start_hz >= stop_hz or start_hz < freq[0] or stop_hz > freq[-1]:
        raise MeasureError("the band lies outside the sweep")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    inside = (freq > start_hz) & (freq < stop_hz)
    grid = np.concatenate(([start_hz], freq[inside], [stop_hz]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def input_referred(output_density, transimpedance):
    """Output noise density over the magnitude of the transimpedance, point by point."""
    output_density = np.asarray(output_density, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=float)
    if output_density.shape != transimpedance.shape or np.any(transimpedance <= 0):
        raise MeasureError("the transimpedance does not fit the noise")
    return output_density / transimpedance


def tone(time, value, hz, start, periods):
    """Amplitude of the component at hz over whole periods from start, by correlation."""
    time, value = _checked(time, value)
    stop = start + periods / hz
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("the window lies outside the record")
    grid = np.linspace(start, stop, 64 * int(periods) * 8 + 1)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * hz * grid
    cosine = 2 * np.trapezoid(sample * np.cos(phase), grid) / (stop - start)
    sine = 2 * np.trapezoid(sample * np.sin(phase), grid) / (stop - start)
    return float(np.hypot(cosine, sine))


def rising_edges(time, value, threshold):
    """Times where value rises through threshold, interpolated."""
    time, value = _checked(time, value)
    high = value >= threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycles_between(clock_edges, start, stop):
    """Clock rising edges after start up to and including stop."""
    edges = np.asarray(clock_edges, dtype=float)
    if not start < stop:
        raise MeasureError("the stop does not follow the start")
    if edges.size == 0 or edges[-1] < stop:
        raise MeasureError("the clock record ends before the stop")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def power_iq_mw(vdd, channel_amps, shared_amps):
    """Supply power of the I and Q channels with the shared blocks, in mW.

    The channel pin feeds one channel, so it counts twice; the shared pin counts once.
    """
    values = np.array([vdd, channel_amps, shared_amps], dtype=float)
    if not np.all(np.isfinite(values)) or vdd <= 0:
        raise MeasureError("a supply figure is missing")
    if channel_amps < 0 or shared_amps < 0:
        raise MeasureError("a supply current flows backwards")
    return float(1e3 * vdd * (2 * channel_amps + shared_amps))


def average(time, value, start, stop):
    """Time average of value from start to stop."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def loop_gain(driven_v, forward_v, forward_i, injected_i=1.0):
    """Loop gain from a voltage and a current injection at one break (Middlebrook, Tian).

    driven_v and forward_v are the voltages either side of the series source in the
    voltage run; forward_i is the current from the driven side into the load side in
    the current run, where injected_i enters the driven side.
    """
    driven_v, forward_v, forward_i = (np.asarray(part, dtype=complex) for part in (driven_v, forward_v, forward_i))
    if not driven_v.shape == forward_v.shape == forward_i.shape or np.any(forward_v == 0):
        raise MeasureError("the injection runs do not fit together")
    if np.any(forward_i == injected_i):
        raise MeasureError("the current run drove nothing into the loop")
    voltage_ratio = -driven_v / forward_v
    # The inverse of the current ratio, which is zero where the load draws nothing, as a gate does.
    inverse_current_ratio = -forward_i / (forward_i - injected_i)
    return (voltage_ratio - inverse_current_ratio) / (1 + (voltage_ratio + 2) * inverse_current_ratio)


def phase_margin(freq, gain):
    """180 degrees plus the loop's phase where its magnitude first falls through one."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    _checked(freq, np.abs(gain))
    db = 20 * np.log10(np.abs(gain))
    below = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if db[0] < 0 or below.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    index = below[0]
    share = db[index] / (db[index] - db[index + 1])
    phase = np.unwrap(np.angle(gain))
    # The loop's low-frequency phase is taken as zero, whatever its wrap.
    phase = phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    # A magnitude that falls while the phase rises above its low-frequency value is no
    # minimum-phase loop: the return ratio has a right-half-plane pole, and its margin is
    # not defined at this break.
    if not -2 * np.pi < crossing <= 0:
        raise MeasureError(f"the phase at the unity crossing is {np.degrees(crossing):.1f} degrees, "
                           "outside a stable return ratio's range")
    return float(180 + np.degrees(crossing))


def code_at(time, lines, when, vdd):
    """The bank code that the lines (most significant first) hold at time when, as a number.

    A line between 10% and 90% of the supply at that time is neither level and fails.
    """
    code = 0
    for line in lines:
        level = float(np.interp(when, *_checked(time, line)))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"a code line sits at {level:.3g} V, between the levels")
        code = 2 * code + int(level > vdd / 2)
    return code


# NOISE SHARES
# ngspice names each device's integrated noise inoise_total.<device> (MOSFETs) or
# inoise_total_<device> (the kit's resistor bodies and heads), and each part of it with a
# further suffix. Only whole devices are summed.
NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
NOISE_GROUPS = [
    ("buffer", "xcore.xch.xbuf."),
    ("ota", "xcore.xch.xzx.xamp."),
    ("t_network", "xcore.xch.xzx.xrt"),
    ("banks", "xcore.xch.xzx.xc"),
    ("ri", "xcore.xch.xri"),
    ("bias", "xcore.xbias."),
    ("replica", "xcore.xrep."),
]


def noise_powers(lines):
    """Total and per-device integrated input noise power (A^2) from ngspice's `print all` of noise2."""
    total, devices = None, {}
    for line in lines:
        line = line.strip()
        if not line.startswith("inoise_total"):
            continue
        name, equals, value = line.partition(" = ")
        try:
            power = float(value)
        except ValueError:
            raise MeasureError(f"unreadable noise line: {line!r}") from None
        if not equals or power < 0:
            raise MeasureError(f"unreadable noise line: {line!r}")
        if name == "inoise_total":
            total = power
            continue
        device = name[len("inoise_total") + 1:]
        last = device.rsplit(".", 1)[-1]
        if last in NOISE_PARTS or last.endswith(("_1overf", "_thermal")):
            continue
        devices[device] = power
    if total is None or total <= 0 or not devices:
        raise MeasureError("no total or no device in the noise listing")
    summed = sum(devices.values())
    if abs(summed - total) > 0.02 * total:
        raise MeasureError(f"the devices add up to {summed:.4g} A^2 where the total is {total:.4g} A^2")
    return total, devices


def noise_group(device):
    """The block that a device of potis_core belongs to, from its instance path."""
    path = device.split(".", 1)[1] if "." in device else device
    for group, prefix in NOISE_GROUPS:
        if path.startswith(prefix):
            return group
    return "other"


def noise_shares(total, devices):
    """Share of the total noise power in percent, by block."""
    shares = {group: 0.0 for group, _ in NOISE_GROUPS} | {"other": 0.0}
    for device, power in devices.items():
        shares[noise_group(device)] += 100 * power / total
    return shares
