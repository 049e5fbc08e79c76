import numpy as np
import pytest

from potis import chain_post
from potis.spice import Corner, SimulationError, read_columns, run_bench


def test_columns_are_read_in_order(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    scale, first, second = read_columns(path, 2)
    assert list(scale) == [0, 1, 2] and list(first) == [1, 2, 3] and list(second) == [5, 6, 7]


def test_missing_garbled_or_short_files_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(SimulationError):
        read_columns(garbled, 1)
    with pytest.raises(SimulationError):
        read_columns(_write(tmp_path, "0 1 0 2\n1 1 1 2\n"), 1)


def _write(folder, text):
    path = folder / "wrong_width.txt"
    path.write_text(text)
    return path


def test_corner_needs_signoff_environment():
    with pytest.raises(SimulationError):
        Corner({})


def test_chain_figures_from_a_known_record(tmp_path):
    time = np.linspace(0, 15e-6, 150001)
    differential = 0.02 * np.sin(2 * np.pi * 1e6 * time) + 0.002 * np.sin(2 * np.pi * 50e6 * time)
    channel = np.full(time.size, 3e-3)
    shared = np.full(time.size, 0.4e-3)
    done = np.where(time > 11.8e-6, 1.8, 0.0)
    high, low = np.full(time.size, 1.8), np.zeros(time.size)
    lines = [low, high, high, low, high]
    columns = [time, differential, time, channel, time, shared, time, done]
    for line in lines:
        columns += [time, line]
    np.savetxt(tmp_path / "chain.txt", np.column_stack(columns))
    found = chain_post.figures(tmp_path, 1.8)
    assert found["code"] == 13
    assert found["zt_tone_dbohm"] == pytest.approx(20 * np.log10(2000), abs=0.01)
    assert found["p_iq_mw"] == pytest.approx(1.8 * (2 * 3e-3 + 0.4e-3) * 1e3, rel=1e-6)


def test_chain_fails_when_calibration_never_finishes(tmp_path):
    time = np.linspace(0, 13e-6, 1301)
    zeros = np.zeros(time.size)
    np.savetxt(tmp_path / "chain.txt", np.column_stack([time, zeros] * 9))
    with pytest.raises(SimulationError):
        chain_post.figures(tmp_path, 1.8)


def test_a_bench_that_fails_exits_non_zero(capsys):
    def broken():
        raise SimulationError("no result")

    with pytest.raises(SystemExit) as stop:
        run_bench(broken, "some bench")
    assert stop.value.code == 1
    assert "some bench failed: no result" in capsys.readouterr().err
