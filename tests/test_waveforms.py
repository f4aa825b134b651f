import numpy as np
import pytest

from ulumap import clockstop, mapfit, waveforms
from tests import synthetic


def test_crossings_find_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert waveforms.crossings(time, signal, 1.0, rising=True) == pytest.approx([0.5])
    assert waveforms.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


@pytest.mark.parametrize("bits, length", [([0, 1, 0, 1], 1), ([0, 0, 1, 1, 1, 0], 3), ([1, 1, 0, 0, 0, 0], 4), ([1], 1)])
def test_longest_run(bits, length):
    assert waveforms.longest_run(bits) == length


def test_longest_run_of_nothing_fails():
    with pytest.raises(waveforms.WaveformError):
        waveforms.longest_run([])


@pytest.mark.parametrize("order", [1, -1])
def test_edge_margins_take_the_least_either_way(order):
    strobes = np.array([100.0, 300.0, 500.0])[::order]
    transitions = np.array([20.0, 106.0, 210.0, 303.0, 420.0, 530.0])[::order]
    setup, hold = waveforms.edge_margins(strobes, transitions)
    assert setup == pytest.approx(80.0)
    assert hold == pytest.approx(3.0)


def test_edge_margins_need_transitions():
    with pytest.raises(waveforms.WaveformError):
        waveforms.edge_margins(np.array([1.0, 2.0]), np.array([]))


def stopped_clock(x, bits, first=5, last=20, cleared=True):
    """Chip-like waveforms whose clock is held high from cycle first to cycle last."""
    vectors = synthetic.transient(x, bits)
    time, clock, run = vectors["time"], vectors["v(xchip.ph1)"].copy(), vectors["v(xchip.run)"].copy()
    held = (time > first * 200e-9 + 45e-9) & (time < last * 200e-9 + 45e-9)
    clock[held] = 3.3
    if cleared:
        run[held] = 0.0
    vectors["v(clk)"], vectors["v(xchip.run)"] = clock, run
    return vectors


def test_clock_stop_counts_bits_after_the_restart(tmp_path):
    x, bits = synthetic.orbit(260, noise=0.2e-3)
    path = tmp_path / "clock_stop.raw"
    synthetic.write_raw(path, stopped_clock(x, bits))
    figures = clockstop.measure(path)
    assert figures["longest_run"] == waveforms.longest_run(bits[50:221])
    assert figures["longest_run"] <= 2
    assert figures["run_cleared"] == 1
    assert figures["stop_us"] == pytest.approx(3.09, abs=0.01)


def test_clock_stop_sees_run_kept_high(tmp_path):
    x, bits = synthetic.orbit(260)
    path = tmp_path / "clock_stop.raw"
    synthetic.write_raw(path, stopped_clock(x, bits, cleared=False))
    assert clockstop.measure(path)["run_cleared"] == 0


def test_clock_stop_stuck_bits_show_a_long_run(tmp_path):
    x, bits = synthetic.orbit(260)
    bits[100:140] = False
    path = tmp_path / "clock_stop.raw"
    synthetic.write_raw(path, stopped_clock(x, bits))
    assert clockstop.measure(path)["longest_run"] >= 40


def test_clock_stop_short_run_or_short_stop_fails(tmp_path):
    x, bits = synthetic.orbit(100)
    path = tmp_path / "clock_stop.raw"
    synthetic.write_raw(path, stopped_clock(x, bits))
    with pytest.raises(waveforms.WaveformError, match="bits after"):
        clockstop.measure(path)
    x, bits = synthetic.orbit(260)
    synthetic.write_raw(path, stopped_clock(x, bits, first=5, last=12))
    with pytest.raises(waveforms.WaveformError, match="never stops"):
        clockstop.measure(path)
    assert clockstop.main([str(tmp_path / "absent.raw")]) == 2


def test_strobe_margins_known_answer():
    vddd, period = 1.2, 200e-9
    time = np.arange(0, 20 * period, 0.5e-9)
    stb = np.where((time % period) >= 100e-9, vddd, 0.0)
    hd_edges = 107e-9 + period * np.arange(20)
    hd = np.where(np.searchsorted(hd_edges, time) % 2 == 1, vddd, 0.0)
    setup, hold = mapfit.strobe_margins(time, vddd, stb, hd, np.full(len(time), vddd))
    assert hold * 1e9 == pytest.approx(7.0, abs=0.6)
    assert setup * 1e9 == pytest.approx(193.0, abs=0.6)


def test_strobe_margins_skip_strobes_while_rund_is_low():
    vddd, period = 1.2, 200e-9
    time = np.arange(0, 20 * period, 0.5e-9)
    stb = np.where((time % period) >= 100e-9, vddd, 0.0)
    hd = np.where((time > 2 * period + 101e-9) & (time < 3 * period) | (time > 6 * period), vddd, 0.0)
    rund = np.where(time > 1.6 * period, vddd, 0.0)
    setup, hold = mapfit.strobe_margins(time, vddd, stb, hd, rund)
    assert hold * 1e9 == pytest.approx(1.0, abs=0.6)
    rund = np.where(time > 3.1 * period, vddd, 0.0)
    setup, hold = mapfit.strobe_margins(time, vddd, stb, hd, rund)
    assert hold * 1e9 == pytest.approx(100.0, abs=0.6)
