import numpy as np
import pytest

from ulumap import mapcompare
from tests import synthetic


def test_same_map_on_another_orbit_shows_no_change():
    reference = synthetic.orbit(300, noise=0.3e-3, seed=1, start=1.1)
    other = synthetic.orbit(300, noise=0.3e-3, seed=2, start=1.9)
    for slope, rms, own in mapcompare.branch_difference(reference, other):
        assert abs(slope) < 0.001
        assert rms == pytest.approx(own, rel=0.5)


@pytest.mark.parametrize("change", [0.01, -0.02])
def test_a_steeper_low_branch_shows_its_change(change):
    vdd = 3.3
    reference = synthetic.orbit(300, seed=1)
    x, bits = [1.2], []
    for _ in range(300):
        bits.append(x[-1] > 0.5 * vdd)
        slope = 1.5 if bits[-1] else 1.5 + change
        x.append(slope * (x[-1] - 0.25 * vdd) + 0.25 * 1.5 * vdd if not bits[-1] else 1.5 * x[-1] - 0.5 * vdd)
    bits.append(x[-1] > 0.5 * vdd)
    low, high = mapcompare.branch_difference(reference, (np.array(x), np.array(bits)))
    assert low[0] == pytest.approx(change, abs=1e-6)
    assert high[0] == pytest.approx(0.0, abs=1e-6)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(mapcompare.CompareError):
        mapcompare.load(tmp_path / "absent.txt")
    garbled = tmp_path / "samples.txt"
    garbled.write_text("# vg_v h\n1.0 0 7\n")
    with pytest.raises(mapcompare.CompareError):
        mapcompare.load(garbled)
    assert mapcompare.main([str(tmp_path / "absent.txt"), str(garbled)]) == 2
