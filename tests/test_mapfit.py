import numpy as np
import pytest

from ulumap import mapfit, rawfile
from tests import synthetic


def test_ideal_map_fits_b_within_5_millis():
    x, bits = synthetic.orbit(200, noise=0.5e-3)
    result = mapfit.fit(x, bits, 3.3)
    assert abs(result.low.slope - 1.5) < 0.005
    assert abs(result.high.slope - 1.5) < 0.005
    assert abs(result.b_fit - 1.5) < 0.005
    assert abs(result.a_fit - 0.5) < 0.005
    assert result.residual_rms < 1e-3


def test_known_answer_catches_factor_and_sign():
    x, bits = synthetic.orbit(300, b=1.3, a=0.4, vdd=3.0, start=1.1)
    result = mapfit.fit(x, bits, 3.0)
    assert result.b_fit == pytest.approx(1.3, abs=0.002)
    assert result.a_fit == pytest.approx(0.4, abs=0.002)
    assert result.residual_rms == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("slopes", [(1.45, 1.52), (1.52, 1.45)])
def test_b_fit_takes_the_slope_farther_from_nominal(slopes):
    generator = np.random.default_rng(3)
    vdd = 3.3
    now = generator.uniform(0.9, 2.4, 400)
    branch = now > 0.5 * vdd
    following = np.where(branch, slopes[1] * now - 0.5 * vdd, slopes[0] * now)
    result = mapfit.fit_pairs(now, following, branch, vdd)
    assert result.b_fit == pytest.approx(1.45, abs=1e-9)
    assert sorted((result.low.slope, result.high.slope)) == pytest.approx([1.45, 1.52])


def test_swapped_branches_are_flagged():
    x, bits = synthetic.orbit(200)
    with pytest.raises(mapfit.FitError, match="swapped"):
        mapfit.fit(x, ~bits, 3.3)


def test_swapped_branch_offsets_are_flagged():
    generator = np.random.default_rng(5)
    now = generator.uniform(0.9, 2.4, 300)
    branch = now > 1.65
    following = np.where(branch, 1.5 * now, 1.5 * now - 1.65)
    with pytest.raises(mapfit.FitError, match="swapped"):
        mapfit.fit_pairs(now, following, branch, 3.3)


def test_a_branch_with_too_few_points_fails():
    now = np.linspace(1.0, 2.0, 20)
    with pytest.raises(mapfit.FitError, match="too few"):
        mapfit.fit_pairs(now, 1.5 * now, now > 1.95, 3.3)


@pytest.mark.parametrize("binary", [True, False])
def test_measure_reads_the_end_of_phase_1(tmp_path, binary):
    x, bits = synthetic.orbit(210, noise=0.2e-3)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits), binary)
    figures, sampled, _ = mapfit.measure(path, iterations=200, skip=3)
    assert figures["b_fit"] == pytest.approx(1.5, abs=0.005)
    assert figures["residual_rms_mv"] < 1.0
    assert figures["idd_ua"] == pytest.approx(300, rel=1e-6)
    assert figures["vc_excursion_mv"] == 0
    assert 500 < figures["vc_margin_mv"] < 1000
    assert figures["vg_min_v"] == pytest.approx(x[4:205].min(), abs=1e-6)
    assert np.allclose(sampled, x[4:205], atol=1e-6)


def test_truncated_raw_file_fails(tmp_path):
    x, bits = synthetic.orbit(210)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(rawfile.RawError, match="cut short"):
        rawfile.read(path)
    assert mapfit.main([str(path)]) != 0


def test_truncated_ascii_raw_file_fails(tmp_path):
    x, bits = synthetic.orbit(20)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits), binary=False)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "map.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 5\nFlags: real\nVariables:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    path.write_bytes(b"\x00\x01garbage without a header")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")
    assert mapfit.main([str(tmp_path / "absent.raw")]) == 2


def test_short_run_fails(tmp_path):
    x, bits = synthetic.orbit(50)
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, synthetic.transient(x, bits))
    with pytest.raises(mapfit.FitError, match="samples"):
        mapfit.measure(path, iterations=200)


def test_node_c_beyond_a_rail_is_an_excursion(tmp_path):
    x, bits = synthetic.orbit(210, noise=0.2e-3)
    vectors = synthetic.transient(x, bits)
    node_c = vectors["v(xchip.xcore.xswitch.c)"]
    node_c[len(node_c) // 2] = 3.3 + 0.25
    node_c[len(node_c) // 3] = -0.1
    path = tmp_path / "map.raw"
    synthetic.write_raw(path, vectors)
    figures, _, _ = mapfit.measure(path)
    assert figures["vc_excursion_mv"] == pytest.approx(250, abs=1e-6)
    assert figures["vc_margin_mv"] == pytest.approx(-250, abs=1e-6)
