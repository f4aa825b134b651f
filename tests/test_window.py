import numpy as np
import pytest

from ulumap import mapfit, rawfile, window
from tests import synthetic


def test_edges_of_the_ideal_map():
    lower, upper = window.edges(1.5, 0.0, 1.5, -0.5)
    assert lower == pytest.approx(0.5 * 1.5**2 / (1.5**3 - 1))
    assert upper == pytest.approx(0.5 * 2.5 / (1.5**3 - 1))


def test_edges_at_the_first_cut_network():
    lower, upper = window.edges(1.5, 0.0, 1.5, -0.469)
    assert lower == pytest.approx(0.444, abs=0.001)
    assert upper == pytest.approx(0.494, abs=0.001)


@pytest.mark.parametrize("slopes, expected", [((1.47, 1.53), (0.43945, 0.48608)), ((1.53, 1.47), (0.44975, 0.50231))])
def test_edges_follow_each_branch(slopes, expected):
    assert window.edges(slopes[0], 0.0, slopes[1], -0.469) == pytest.approx(expected, abs=2e-4)


def test_edges_move_with_the_intercepts():
    assert window.edges(1.5, 0.01, 1.5, -0.49) == pytest.approx((0.453684, 0.506316), abs=1e-6)


def test_a_map_that_does_not_expand_has_no_window():
    with pytest.raises(window.WindowError):
        window.edges(0.9, 0.0, 0.9, -0.5)


@pytest.mark.parametrize("v1, nearer", [(0.450, 0.450 - 0.444), (0.490, 0.494 - 0.490)])
def test_margin_takes_the_nearer_edge(v1, nearer):
    assert window.margin(v1, 0.444, 0.494) == pytest.approx(nearer)


def test_margin_is_negative_outside():
    assert window.margin(0.50, 0.444, 0.494) == pytest.approx(-0.006)


def test_threshold_lies_between_the_two_sets():
    v1, below, above = window.threshold([1.0, 1.7, 1.2, 2.0, 1.6], [False, True, False, True, False])
    assert (below, above) == (1.6, 1.7)
    assert v1 == pytest.approx(1.65)


def test_threshold_needs_both_bits():
    with pytest.raises(window.WindowError):
        window.threshold([1.0, 2.0], [True, True])


def test_measure_prints_the_window_and_the_strobe_margins(tmp_path):
    vdd = 3.3
    x, bits = synthetic.orbit(210, threshold=0.47 * vdd, noise=0.2e-3)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits, strobe_delay=2e-9, hd_delay=7e-9))
    figures, _, _ = mapfit.measure(path)
    # the synthetic run has no preset sample, so its second sample holds x[2]
    assert figures["first_state_v"] == pytest.approx(x[2], abs=1e-6)
    assert figures["v1_ratio"] == pytest.approx(0.47, abs=0.01)
    assert figures["window_low_ratio"] == pytest.approx(0.4737, abs=0.003)
    assert figures["window_high_ratio"] == pytest.approx(0.5263, abs=0.003)
    assert figures["v1_margin_mv"] < 0
    assert figures["hd_hold_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["hd_setup_ns"] == pytest.approx(195.0, abs=0.01)
    assert figures["longest_run"] >= 3


def test_measure_of_a_centred_threshold(tmp_path):
    x, bits = synthetic.orbit(210, noise=0.2e-3)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits))
    figures, _, _ = mapfit.measure(path)
    assert figures["v1_margin_mv"] == pytest.approx(1e3 * 3.3 * (0.5 - 0.4737), abs=15)
    assert figures["longest_run"] == 2
    assert figures["hd_hold_ns"] == pytest.approx(4.0, abs=0.01)


def test_measure_without_the_strobe_fails(tmp_path):
    x, bits = synthetic.orbit(210)
    vectors = synthetic.transient(x, bits)
    del vectors["v(stb)"]
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, vectors)
    with pytest.raises(rawfile.RawError, match="stb"):
        mapfit.measure(path)


def test_measure_of_a_stuck_bit_fails(tmp_path):
    x, bits = synthetic.orbit(210)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, np.zeros_like(bits)))
    with pytest.raises(ValueError):
        mapfit.measure(path)
