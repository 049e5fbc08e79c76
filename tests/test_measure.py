import numpy as np
import pytest

from potis import measure

FREQ = np.logspace(4, 9, 801)


def butterworth(freq, corner, order=3, gain=2000.0):
    return gain / np.sqrt(1 + (freq / corner) ** (2 * order))


# CORNER
def test_f3db_of_a_known_butterworth():
    assert measure.f3db(FREQ, butterworth(FREQ, 10e6)) == pytest.approx(10e6, rel=2e-3)


def test_f3db_tells_two_corners_apart():
    low, high = measure.f3db(FREQ, butterworth(FREQ, 5e6)), measure.f3db(FREQ, butterworth(FREQ, 10e6))
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_f3db_fails_when_the_response_never_falls():
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQ, np.full(FREQ.size, 2000.0))


@pytest.mark.parametrize("garbled", [np.array([1.0, np.nan, 3.0]), np.array([1.0, 2.0])])
def test_f3db_fails_on_garbled_input(garbled):
    with pytest.raises(measure.MeasureError):
        measure.f3db(np.array([1e4, 1e5, 1e6]), garbled)


def test_sweep_must_rise():
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQ[::-1], butterworth(FREQ, 10e6)[::-1])


# REJECTION
def test_rejection_of_a_third_order_butterworth():
    expected = 10 * np.log10(1 + 5.0 ** 6)
    assert measure.rejection(FREQ, butterworth(FREQ, 10e6)) == pytest.approx(expected, abs=0.02)


def test_rejection_sign_is_in_band_over_stop_band():
    rising = 1 / butterworth(FREQ, 10e6)
    assert measure.rejection(FREQ, rising) < 0


def test_rejection_fails_outside_the_sweep():
    with pytest.raises(measure.MeasureError):
        measure.rejection(FREQ[FREQ < 40e6], butterworth(FREQ[FREQ < 40e6], 10e6))


def test_least_rejection_of_a_butterworth_is_at_the_band_start():
    expected = 10 * np.log10(1 + 5.0 ** 6)
    assert measure.least_rejection(FREQ, butterworth(FREQ, 10e6)) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("hz, height", [(200e6, 0.1), (600e6, 0.05)])
def test_least_rejection_finds_a_peak_inside_the_stop_band(hz, height):
    peak = 2000.0 * height * np.exp(-np.log(FREQ / hz) ** 2 / 0.01)
    response = butterworth(FREQ, 10e6) + peak
    assert measure.least_rejection(FREQ, response) == pytest.approx(-20 * np.log10(height), abs=0.1)


@pytest.mark.parametrize("first, second", [(0.1, 0.03), (0.03, 0.1)])
def test_least_rejection_takes_the_higher_of_two_peaks(first, second):
    peaks = sum(2000.0 * height * np.exp(-np.log(FREQ / hz) ** 2 / 0.01)
                for hz, height in ((150e6, first), (700e6, second)))
    response = butterworth(FREQ, 10e6) + peaks
    assert measure.least_rejection(FREQ, response) == pytest.approx(20.0, abs=0.1)


def test_least_rejection_fails_when_the_sweep_stops_short():
    with pytest.raises(measure.MeasureError):
        measure.least_rejection(FREQ[FREQ < 5e8], butterworth(FREQ[FREQ < 5e8], 10e6))


# PEAK
def resonance(freq, hz, quality):
    """A second-order low pass, whose peak is quality / sqrt(1 - 1 / (4 quality^2))."""
    ratio = freq / hz
    return 1 / np.abs(1 - ratio ** 2 + 1j * ratio / quality)


def test_peak_of_a_known_resonance():
    value, hz = measure.peak(FREQ, resonance(FREQ, 500e6, 2.0))
    assert value == pytest.approx(2.0 / np.sqrt(1 - 1 / 16), rel=1e-3)
    assert hz == pytest.approx(500e6 * np.sqrt(1 - 1 / 8), rel=0.015)


def test_peak_is_the_largest_not_the_least():
    rising = 10.0 + 2 * np.pi * FREQ * 14e-9
    value, hz = measure.peak(FREQ, rising)
    assert value == pytest.approx(10.0 + 2 * np.pi * 1e9 * 14e-9, rel=1e-6)
    assert hz == 1e9


def test_peak_interpolates_the_band_start():
    falling = 1e9 / FREQ
    value, hz = measure.peak(FREQ, falling)
    assert value == pytest.approx(20.0, rel=1e-3)
    assert hz == 50e6


@pytest.mark.parametrize("first, second", [(1.6, 1.2), (1.2, 1.6)])
def test_peak_takes_the_higher_of_two_bumps(first, second):
    response = sum(height * np.exp(-np.log(FREQ / hz) ** 2 / 0.01) for hz, height in ((150e6, first), (700e6, second)))
    value, hz = measure.peak(FREQ, response)
    assert value == pytest.approx(1.6, rel=1e-2)
    assert hz == pytest.approx(150e6 if first > second else 700e6, rel=0.015)


@pytest.mark.parametrize("freq, magnitude", [
    (np.array([]), np.array([])),
    (FREQ, FREQ[:-1]),
    (FREQ, np.where(FREQ > 2e8, np.nan, 1.0)),
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ, -np.ones(FREQ.size)),
])
def test_peak_fails_on_missing_or_garbled_input(freq, magnitude):
    with pytest.raises(measure.MeasureError):
        measure.peak(freq, magnitude)


def test_peak_fails_when_the_sweep_stops_short():
    short = FREQ[FREQ < 5e8]
    with pytest.raises(measure.MeasureError):
        measure.peak(short, np.ones(short.size))


# NOISE
def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full(FREQ.size, 1e-12)
    rms = measure.integrated_rms(FREQ, density, 10e3, 10e6)
    assert rms == pytest.approx(1e-12 * np.sqrt(10e6 - 10e3), rel=1e-6)


def test_noise_band_counts_only_inside():
    density = np.where(FREQ < 20e6, 1e-12, 1e-9)
    rms = measure.integrated_rms(FREQ, density, 10e3, 10e6)
    assert rms == pytest.approx(1e-12 * np.sqrt(10e6 - 10e3), rel=1e-6)


def test_noise_fails_on_negative_density_and_bad_band():
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms(FREQ, np.full(FREQ.size, -1.0), 10e3, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms(FREQ, np.ones(FREQ.size), 10e6, 10e3)


def test_input_referred_divides_by_transimpedance():
    assert measure.input_referred(np.array([2e-6, 4e-6]), np.array([2000.0, 1000.0])) == pytest.approx([1e-9, 4e-9])


# TONE
def test_tone_amplitude_beside_a_blocker():
    time = np.linspace(0, 4e-6, 40001)
    value = 0.02 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 0.5 * np.sin(2 * np.pi * 50e6 * time) + 0.7
    assert measure.tone(time, value, 1e6, 1e-6, 2) == pytest.approx(0.02, rel=1e-3)


def test_tone_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 0.5e-6, 2)


# CYCLES
def test_rising_edges_not_falling():
    time = np.linspace(0, 1e-6, 10001)
    clock = np.where((time * 10e6) % 1 < 0.5, 0.0, 1.8)
    edges = measure.rising_edges(time, clock, 0.9)
    assert edges[0] == pytest.approx(50e-9, abs=1e-10)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 100e-9), abs=1e-10)


def test_cycles_between_release_and_done():
    edges = 50e-9 + 100e-9 * np.arange(100)
    assert measure.cycles_between(edges, 1.02e-6, 5.16e-6) == 42


def test_cycles_fail_when_record_ends_early_or_order_is_swapped():
    edges = 50e-9 + 100e-9 * np.arange(10)
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 0.1e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 0.8e-6, 0.2e-6)


# POWER
def test_power_counts_the_channel_twice():
    assert measure.power_iq_mw(1.8, 3e-3, 0.5e-3) == pytest.approx(11.7)
    assert measure.power_iq_mw(1.8, 0.5e-3, 3e-3) == pytest.approx(7.2)


def test_power_fails_on_missing_or_backwards_current():
    with pytest.raises(measure.MeasureError):
        measure.power_iq_mw(1.8, float("nan"), 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.power_iq_mw(1.8, -3e-3, 1e-3)


def test_average_of_a_ramp():
    time = np.linspace(0, 1.0, 101)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


# LOOPS
def two_pole_loop(freq, dc=1000.0, first=1e3, second=1.6e6):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def test_loop_gain_recovers_a_loaded_loop():
    # An ideal source of gain -A with 100 ohm output resistance into a 200 ohm load.
    gain, source, load = 1000.0, 100.0, 200.0
    forward_v = np.array([1.0])
    driven_v = -gain * forward_v - source * forward_v / load
    # Current run: 1 A into the driven node, which the source, driven by the load voltage, pushes back on.
    node = 1.0 / (1 / source + 1 / load + gain / source)
    forward_i = np.array([node / load])
    assert measure.loop_gain(driven_v, forward_v, forward_i)[0].real == pytest.approx(gain * load / (source + load), rel=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 9, 2001)
    gain = two_pole_loop(freq)
    crossing = 1e6 * 0.87
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 1.6e6))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=1.0)


def test_phase_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(0, 9, 2001)
    assert measure.phase_margin(freq, two_pole_loop(freq, second=0.5e6)) < measure.phase_margin(freq, two_pole_loop(freq))


def test_phase_margin_fails_without_a_crossing():
    freq = np.logspace(0, 9, 201)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(freq.size, 0.5 + 0j))


def test_phase_margin_fails_on_a_right_half_plane_pole():
    # 1000 / (1 - s/p) falls in magnitude while its phase rises towards +90 degrees.
    freq = np.logspace(0, 9, 2001)
    gain = 1000 / (1 - 1j * freq / 1e3)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain)


def test_code_reads_most_significant_line_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert measure.code_at(time, [high, low, low, low, low], 0.5, 1.8) == 16
    assert measure.code_at(time, [low, low, low, low, high], 0.5, 1.8) == 1


def test_code_fails_on_a_line_between_levels():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.code_at(time, [np.full(2, 0.9)], 0.5, 1.8)


NOISE_LISTING = """inoise_total = 1.000000e-15
inoise_total.m.xcore.xch.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-16
inoise_total.m.xcore.xch.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt.id = 2.500000e-16
inoise_total.m.xcore.xch.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt.1overf = 0.500000e-16
inoise_total.m.xcore.xch.xzx.xamp.xm8.msky130_fd_pr__nfet_01v8 = 1.000000e-16
inoise_total_r.xcore.xch.xzx.xrtp1.xu1.xr.rbody = 4.000000e-16
inoise_total_r.xcore.xch.xzx.xrtp1.xu1.xr.rbody_thermal = 4.000000e-16
inoise_total_r.xcore.xch.xrip.xu1.xr.rhead = 2.000000e-16
onoise_total = 3.0e-10
"""


def test_noise_shares_of_a_known_listing():
    total, devices = measure.noise_powers(NOISE_LISTING.splitlines())
    shares = measure.noise_shares(total, devices)
    assert total == pytest.approx(1e-15)
    assert len(devices) == 4
    assert shares["buffer"] == pytest.approx(30)
    assert shares["ota"] == pytest.approx(10)
    assert shares["t_network"] == pytest.approx(40)
    assert shares["ri"] == pytest.approx(20)
    assert shares["other"] == 0


def test_noise_shares_fail_when_devices_do_not_add_up_or_lines_are_garbled():
    short = [line for line in NOISE_LISTING.splitlines() if "xrip" not in line]
    with pytest.raises(measure.MeasureError):
        measure.noise_powers(short)
    with pytest.raises(measure.MeasureError):
        measure.noise_powers(NOISE_LISTING.replace("2.000000e-16", "two").splitlines())
    with pytest.raises(measure.MeasureError):
        measure.noise_powers([])
