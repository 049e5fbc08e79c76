from dataclasses import replace

import numpy as np
import pytest

from potis import model, model_bench
from potis.measure import MeasureError
from potis.spice import SimulationError

RI = 1e3
A1 = 0.62


def ideal():
    return model.butterworth(RI, 10e6, A1)


# TRANSIMPEDANCE
def test_ideal_model_is_the_third_order_butterworth():
    filter_model = ideal()
    assert filter_model.f3db(16) == pytest.approx(10e6, rel=1e-6)
    assert filter_model.rejection_db(16) == pytest.approx(10 * np.log10(1 + 5 ** 6), abs=0.01)
    assert filter_model.rejection_db(16) == pytest.approx(41.94, abs=0.01)
    assert filter_model.zt_band_ohm(16) == pytest.approx(2 * RI, rel=1e-4)


def test_design_equations_hold():
    filter_model = ideal()
    a2 = A1 / (2 * A1 - 1)
    c1, c2, cf = filter_model.capacitances(16)
    assert filter_model.r == pytest.approx(A1 * a2 * RI)
    assert 1 / (2 * np.pi * filter_model.r * c2) == pytest.approx(10e6)
    assert c1 / c2 == pytest.approx(A1) and cf / c2 == pytest.approx(a2)


def test_the_corner_follows_the_bank():
    filter_model = ideal()
    low, high = filter_model.f3db(15), filter_model.f3db(17)
    assert low > 10e6 > high
    # One unit of 0.025 on 1.02 moves the corner by about 2.4%.
    assert high / 10e6 == pytest.approx((0.62 + 0.4) / (0.62 + 0.425), rel=2e-3)


def test_finite_ota_and_x_parasitic_pull_the_corner_down():
    filter_model = ideal()
    slow = replace(filter_model, ota=model.Ota(dc_gain=60, gbw_hz=1e9, second_pole_hz=300e6))
    loaded = replace(filter_model, x_farad=1.5e-12)
    assert slow.f3db(16) < 0.99 * 10e6
    assert loaded.f3db(16) < 0.99 * 10e6
    assert replace(filter_model, x_farad=3e-12).f3db(16) < loaded.f3db(16)


def test_buffer_share_against_the_mixer():
    buffer = model.Buffer(zin_ohm=10, zin_henry=0, current_gain=0.98, gain_pole_hz=1e12, out_siemens=0, out_farad=0)
    assert abs(buffer.transfer(1e3)) == pytest.approx(0.98 * 2000 / 2020, rel=1e-4)
    filter_model = replace(ideal(), buffer=buffer)
    assert filter_model.zt_band_ohm(16) == pytest.approx(2 * RI * 0.98 * 2000 / 2020, rel=1e-3)


def test_error_is_taken_either_way_round():
    assert model.error_pct(10.3e6, 10e6) == pytest.approx(3.0)
    assert model.error_pct(9.7e6, 10e6) == pytest.approx(3.0)
    assert model.error_pct(10e6, 10.3e6) == pytest.approx(100 * 0.3 / 10.3)
    with pytest.raises(model.ModelError):
        model.error_pct(10e6, 0)


# OTA AND BUFFER FITS
def test_two_pole_fit_returns_a_known_ota():
    known = model.Ota(dc_gain=80, gbw_hz=1.2e9, second_pole_hz=150e6)
    freq = np.geomspace(10e3, 1e9, 161)
    found = model.fit_ota(freq, known.gain(freq))
    assert found.dc_gain == pytest.approx(80, rel=1e-3)
    assert found.gbw_hz == pytest.approx(1.2e9, rel=1e-3)
    assert found.second_pole_hz == pytest.approx(150e6, rel=1e-3)


def test_ota_fit_fails_on_garbled_sweeps():
    freq = np.geomspace(10e3, 1e9, 161)
    gain = model.Ota(80, 1.2e9, 150e6).gain(freq)
    with pytest.raises(model.ModelError):
        model.fit_ota(freq[:-1], gain)
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_ota(freq, broken)
    with pytest.raises(model.ModelError):
        model.fit_ota(freq[::-1], gain)


def test_buffer_fit_reads_its_figures():
    freq = np.geomspace(10e3, 1e9, 101)
    s = 2j * np.pi * freq
    zin = 8 + s * 10e-9
    gain = 0.99 / (1 + s / (2 * np.pi * 2e9))
    admittance = 20e-6 + s * 300e-15
    buffer = model.fit_buffer(freq, zin, gain, admittance)
    assert buffer.zin_ohm == pytest.approx(8, rel=1e-3)
    assert buffer.zin_henry == pytest.approx(10e-9, rel=1e-3)
    assert buffer.current_gain == pytest.approx(0.99, rel=1e-4)
    assert buffer.gain_pole_hz == pytest.approx(2e9, rel=1e-2)
    assert buffer.out_farad == pytest.approx(300e-15, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_buffer(freq, zin, gain[:-1], admittance)
    zin[3] = np.inf
    with pytest.raises(model.ModelError):
        model.fit_buffer(freq, zin, gain, admittance)


def test_bank_adds_its_steps_by_code():
    bank = model.bank_from_codes([6e-12, 6.25e-12, 6.5e-12, 7e-12, 8e-12, 10e-12])
    assert bank.capacitance(0) == pytest.approx(6e-12)
    assert bank.capacitance(13) == pytest.approx(6e-12 + 13 * 0.25e-12)
    with pytest.raises(model.ModelError):
        bank.capacitance(32)
    with pytest.raises(model.ModelError):
        model.bank_from_codes([6e-12, 6.25e-12, 6.5e-12, 7e-12, 8e-12])
    with pytest.raises(model.ModelError):
        model.bank_from_codes([6e-12, 5.75e-12, 6.5e-12, 7e-12, 8e-12, 10e-12])


# DISTORTION
A3 = 1e-3 / (0.75 * 100e-6 ** 2)  # 3/4 a3 A^2 = 1e-3, a product near -60 dBc


def flat(freq):
    return np.ones_like(np.asarray(freq, dtype=float), dtype=complex)


def expected_im3_db(a3, amplitude=100e-6):
    return 20 * np.log10(abs(0.75 * a3 * amplitude ** 3 / (amplitude + 0.75 * a3 * amplitude ** 3)))


def test_record_is_coherent():
    record = model.Record()
    assert record.seconds == pytest.approx(64e-6)
    assert [record.bin(hz) for hz in (9e6, 30e6, 51e6)] == [576, 1920, 3264]
    with pytest.raises(model.ModelError):
        record.bin(9.01e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_im3_of_a_known_cubic(sign):
    found = model.im3_dbc(lambda current: current + sign * A3 * current ** 3, flat, flat)
    assert found == pytest.approx(expected_im3_db(sign * A3), abs=0.01)
    assert found == pytest.approx(-60, abs=0.1)


def test_im3_tracks_the_cubic_by_its_square_law():
    once = model.im3_dbc(lambda current: current + A3 * current ** 3, flat, flat)
    twice = model.im3_dbc(lambda current: current + 2 * A3 * current ** 3, flat, flat)
    assert twice - once == pytest.approx(20 * np.log10(2), abs=0.02)
    louder = model.im3_dbc(lambda current: current + A3 * current ** 3, flat, flat, amplitude=200e-6)
    assert louder - once == pytest.approx(20 * np.log10(4), abs=0.05)


def test_im3_filter_between_tone_and_product_counts_once():
    def tilted(freq):
        return np.where(np.asarray(freq) > 20e6, 0.5, 1.0).astype(complex)

    # Halving the tones before the cubic lowers the product by 2^3 and the reference not at all.
    found = model.im3_dbc(lambda current: current + A3 * current ** 3, tilted, flat)
    assert found == pytest.approx(expected_im3_db(A3) - 20 * np.log10(8), abs=0.05)


def test_im3_needs_the_right_product():
    with pytest.raises(model.ModelError):
        model.im3_dbc(lambda current: current, flat, flat, tones_hz=(51e6, 30e6))
    with pytest.raises(model.ModelError):
        model.im3_dbc(lambda current: current, flat, flat, tones_hz=(30.01e6, 51.02e6), product_hz=9e6)


def test_transfer_fit_recovers_a_cubic():
    current = np.linspace(-200e-6, 200e-6, 201)
    out = 0.98 * current + A3 * current ** 3
    coefficients, order, worst = model.fit_transfer(current, out, 200e-6)
    assert order == 3
    assert coefficients[1] == pytest.approx(0.98 * 200e-6, rel=1e-6)
    assert coefficients[3] == pytest.approx(A3 * 200e-6 ** 3, rel=1e-6)
    assert worst < 1e-9


@pytest.mark.parametrize("where", [0, -1])
def test_transfer_fit_reports_its_worst_point_at_either_end(where):
    current = np.linspace(-200e-6, 200e-6, 201)
    out = current.copy()
    out[where] += 1e-6
    _, order, worst = model.fit_transfer(current, out, 200e-6, orders=[3])
    assert order == 3
    assert 0.5e-6 / 200e-6 < worst < 1e-6 / 200e-6


def test_transfer_fit_rises_in_order_for_a_clip():
    current = np.linspace(-200e-6, 200e-6, 201)
    _, order, worst = model.fit_transfer(current, np.clip(current, -150e-6, 150e-6), 200e-6)
    assert order == 11 and worst > 1e-4


def test_transfer_fit_fails_on_garbled_sweeps():
    current = np.linspace(-200e-6, 200e-6, 201)
    with pytest.raises(model.ModelError):
        model.fit_transfer(current, current[:-1], 200e-6)
    with pytest.raises(model.ModelError):
        model.fit_transfer(current[::-1], current, 200e-6)
    with pytest.raises(model.ModelError):
        model.fit_transfer(current / 2, current, 200e-6)
    broken = current.copy()
    broken[7] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_transfer(current, broken, 200e-6)


@pytest.mark.parametrize("low, high", [(-120e-6, 170e-6), (-170e-6, 120e-6)])
def test_clip_is_found_on_each_side(low, high):
    current = np.linspace(-200e-6, 200e-6, 401)
    negative, positive = model.clip_current(current, np.clip(current, low, high))
    assert negative == pytest.approx(low, abs=2e-6)
    assert positive == pytest.approx(high, abs=2e-6)


def test_no_clip_gives_the_sweep_ends():
    current = np.linspace(-200e-6, 200e-6, 401)
    assert model.clip_current(current, 0.9 * current) == (pytest.approx(-200e-6), pytest.approx(200e-6))


# CALIBRATION
def test_search_returns_the_nearest_code():
    def filter_bank(code):
        return 0.62 + 0.025 * code

    # The replica carries half a unit less, so the search rounds.
    for code in range(1, 31):
        for offset in (-0.1, 0.1):
            target = filter_bank(code) + (0.5 + offset) * 0.025
            found = model.search(lambda trial: filter_bank(trial) - 0.0125, resistance=1.0, window_s=target)
            assert found == (code + 1 if offset > 0 else code)


def test_search_ends_at_either_end():
    assert model.search(lambda code: 1.0 + code, resistance=1.0, window_s=0.5) == 0
    assert model.search(lambda code: 1.0 + code, resistance=1.0, window_s=100.0) == 31


def test_mismatch_draws_follow_the_pelgrom_law():
    bank = model.Bank(fixed=6e-12, steps=tuple(0.25e-12 * 2 ** bit for bit in range(5)))
    units = model.Units(fixed=(10.0, 10.0, 4), bits=tuple((10.0, 10.0, 2 ** bit) for bit in range(5)))
    rng = np.random.default_rng(3)
    fixed = np.array([model.draw_bank(bank, units, rng, 0.02, 0.0).fixed for _ in range(4000)])
    # 2% um over 10 um x 10 um is 0.2% a unit, 0.1% for four.
    assert np.std(fixed) / 6e-12 == pytest.approx(0.001, rel=0.05)
    assert model.draw_bank(bank, units, rng, 0.0, 0.0) == bank


def test_residual_is_repeatable_and_spreads_with_mismatch():
    filter_model = ideal()
    units = {name: model.Units(fixed=(10.0, 10.0, 4), bits=tuple((5.0, 5.0, 2 ** bit) for bit in range(5)))
             for name in ("c1", "c2", "cf", "rep")}
    replica = filter_model.c2
    ohm = 0.99 * model.WINDOW_S / replica.capacitance(16)
    first, codes = model.residual(filter_model, replica, ohm, units, draws=50, seed=5, pelgrom=0.02)
    again, _ = model.residual(filter_model, replica, ohm, units, draws=50, seed=5, pelgrom=0.02)
    assert np.array_equal(first, again)
    assert set(codes) <= {15, 16, 17}
    tight, _ = model.residual(filter_model, replica, ohm, units, draws=50, seed=5, pelgrom=0.002)
    assert np.std(tight) < np.std(first)


@pytest.mark.parametrize("corners", [[9.9e6, 10.0e6, 10.3e6], [10.3e6, 10.0e6, 9.9e6]])
def test_spread_takes_the_worst_draw_either_way(corners):
    three_sigma, worst = model.spread_pct(corners)
    assert three_sigma == pytest.approx(300 * np.std(corners) / 10e6)
    assert worst == pytest.approx(100 * (10.3e6 - np.mean(corners)) / 10e6)


# NOISE
def test_ri_noise_alone_at_low_frequency():
    filter_model = ideal()
    freq = np.geomspace(10e3, 10e6, 61)
    quiet = np.full(freq.size, 1e-30)
    density = filter_model.noise_density(freq, 16, 300.0, quiet, quiet)
    # Each Ri gives 4kT/Ri into its own side; referred to the one floating input, half of it.
    assert density[0] == pytest.approx(np.sqrt(4 * model.BOLTZMANN * 300 / RI / 2), rel=0.01)


def test_ota_and_buffer_noise_add_in_power():
    filter_model = ideal()
    freq = np.geomspace(10e3, 10e6, 61)
    quiet = np.full(freq.size, 1e-30)
    buffer = np.full(freq.size, 3e-12)
    alone = filter_model.noise_density(freq, 16, 300.0, quiet, quiet)
    both = filter_model.noise_density(freq, 16, 300.0, quiet, buffer)
    # The buffer's output current lands where the signal does, so it is referred one to one.
    assert np.sqrt(both[0] ** 2 - alone[0] ** 2) == pytest.approx(3e-12, rel=1e-3)
    louder = filter_model.noise_density(freq, 16, 300.0, np.full(freq.size, 10e-9), quiet)
    assert np.all(louder > alone)


def test_ota_noise_at_low_frequency_reaches_x_through_c1_and_cf():
    filter_model = ideal()
    freq = np.geomspace(10e3, 10e6, 61)
    quiet = np.full(freq.size, 1e-30)
    ota = np.full(freq.size, 10e-9)
    alone = filter_model.noise_density(freq, 16, 300.0, quiet, quiet)
    both = filter_model.noise_density(freq, 16, 300.0, ota, quiet)
    # The OTA follows its own noise at a and o, so X sees it through C1 + Cf into Ri.
    c1, _, cf = filter_model.capacitances(16)
    expected = 2 * np.pi * 10e3 * (c1 + cf) * 10e-9 / 2
    assert np.sqrt(both[0] ** 2 - alone[0] ** 2) == pytest.approx(expected, rel=0.01)


def test_noise_fails_on_a_missing_density():
    filter_model = ideal()
    freq = np.geomspace(10e3, 10e6, 61)
    quiet = np.full(freq.size, 1e-30)
    with pytest.raises(model.ModelError):
        filter_model.noise_density(freq, 16, 300.0, quiet[:-1], quiet)
    broken = quiet.copy()
    broken[5] = np.nan
    with pytest.raises(model.ModelError):
        filter_model.noise_density(freq, 16, 300.0, quiet, broken)


# BLOCK RESULTS
def test_model_errors_stop_the_bench():
    assert issubclass(model.ModelError, MeasureError)


def test_printed_figure_is_read_once_and_must_be_a_number():
    assert model_bench.figure("x\nunit_ohm = 4.05e+02\n", "unit_ohm") == pytest.approx(405)
    with pytest.raises(SimulationError):
        model_bench.figure("nothing here\n", "unit_ohm")
    with pytest.raises(SimulationError):
        model_bench.figure("unit_ohm = nan\n", "unit_ohm")
    with pytest.raises(SimulationError):
        model_bench.figure("unit_ohm = 1\nunit_ohm = 2\n", "unit_ohm")


def test_complex_columns_fail_on_missing_nan_or_wrong_shape(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([[1, 2], [3, 4], [1, 2], [5, 6]]))
    freq, (value,) = model_bench.complex_columns(good, 1)
    assert list(value) == [3 + 5j, 4 + 6j]
    with pytest.raises(SimulationError):
        model_bench.complex_columns(tmp_path / "absent.txt", 1)
    with pytest.raises(SimulationError):
        model_bench.complex_columns(good, 2)
    nan = tmp_path / "nan.txt"
    np.savetxt(nan, np.column_stack([[1, 2], [3, np.nan], [1, 2], [5, 6]]))
    with pytest.raises(SimulationError):
        model_bench.complex_columns(nan, 1)


CELL = """.subckt potis_capbank_{name} top bot d0 d1 d2 d3 d4 vss
XCfix top bot sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92 mf=3 m=3
""" + "".join(f"XCu{bit} top b{bit} sky130_fd_pr__cap_mim_m3_1 w=8.54 l=8.54 mf={2 ** bit} m={2 ** bit}\n" for bit in range(5)) + """.ends
"""


def test_unit_capacitors_are_read_from_the_netlist():
    text = "".join(CELL.format(name=name) for name in ("c1", "c2", "cf", "rep"))
    units = model_bench.unit_capacitors(text)
    assert units["c1"].fixed == (24.92, 24.92, 3)
    assert units["rep"].bits[4] == (8.54, 8.54, 16)
    with pytest.raises(SimulationError):
        model_bench.unit_capacitors(text.replace("XCu3", "XCx3"))
    with pytest.raises(SimulationError):
        model_bench.unit_capacitors(text.replace(".subckt potis_capbank_cf", ".subckt potis_capbank_cx"))


def test_wire_loads_come_from_the_levels():
    loads = model_bench.wire_loads()
    assert set(loads) == {"x", "a", "m"}
    assert all(0 < value < 1e-12 for value in loads.values())


def test_noise_grid_must_be_covered():
    freq = np.geomspace(10e3, 10e6, 61)
    grid = np.geomspace(10e3, 10e6, 11)
    assert model_bench.on_grid(freq, np.full(61, 2.0), grid) == pytest.approx(np.full(11, 2.0))
    with pytest.raises(SimulationError):
        model_bench.on_grid(freq[5:], np.full(56, 2.0), grid)
    with pytest.raises(SimulationError):
        model_bench.on_grid(freq, np.zeros(61), grid)


@pytest.mark.parametrize("errors, expected", [({12: 0.4, 13: 1.9, 14: 0.7}, (1.9, 13)), ({12: 2.5, 13: 0.1, 14: 0.3}, (2.5, 12)),
                                              ({12: 0.3, 13: 0.1, 14: 2.5}, (2.5, 14))])
def test_worst_error_takes_the_largest_over_the_codes(errors, expected):
    assert model_bench.worst_error(errors) == expected


def test_worst_error_fails_with_no_code():
    with pytest.raises(model_bench.SimulationError):
        model_bench.worst_error({})
