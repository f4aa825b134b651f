import math

import pytest

from ulumap import healthgen


def write_log(folder, corner, text):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "command.log").write_text(text)


def binomial_tail(count, window, p):
    """P(X >= count) for X ~ Binomial(window, p), in exact integer arithmetic over a rational p."""
    numerator, denominator = p
    total = sum(math.comb(window, k) * numerator ** k * (denominator - numerator) ** (window - k)
                for k in range(count, window + 1))
    return total / denominator ** window


def test_repetition_cutoff_examples():
    # SP 800-90B 4.4.1 gives C = 1 + ceil(-log2(alpha) / H)
    assert healthgen.repetition_cutoff(1.0) == 21
    assert healthgen.repetition_cutoff(0.5) == 41
    assert healthgen.repetition_cutoff(0.374654) == 55


def test_proportion_cutoff_fair_bit():
    # for a fair bit the cutoff is the first count whose upper tail is at most 2^-20
    cutoff = healthgen.proportion_cutoff(1.0)
    assert binomial_tail(cutoff, 1024, (1, 2)) <= 2 ** -20
    assert binomial_tail(cutoff - 1, 1024, (1, 2)) > 2 ** -20
    assert 580 < cutoff < 600


def test_proportion_cutoff_falls_with_entropy():
    low = healthgen.proportion_cutoff(0.37)
    high = healthgen.proportion_cutoff(0.47)
    assert low > high
    assert 845 < low < 860
    assert 800 < high < 830


@pytest.mark.parametrize("value", [0, -0.2, 1.5, float("nan"), "0.4"])
def test_entropy_out_of_range_fails(value):
    with pytest.raises(healthgen.GeneratorError):
        healthgen.repetition_cutoff(value)


def test_lowest_corner_in_either_order(tmp_path):
    for order in (("tt", "ss_cold"), ("ss_cold", "tt")):
        folder = tmp_path / "_".join(order)
        write_log(folder, order[0], "b_error = 0.01\nmin_entropy = 0.40\n")
        write_log(folder, order[1], "min_entropy = 0.38\n")
        entropies = healthgen.corner_entropies(folder)
        assert min(entropies, key=entropies.get) == order[1]
        text = healthgen.package_text(entropies, "a test run")
        assert "RepetitionCutoff = 54;" in text
        assert "a test run" in text


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(healthgen.GeneratorError):
        healthgen.corner_entropies(tmp_path)

    write_log(tmp_path / "garbled", "tt", "min_entropy = nan-ish\n")
    with pytest.raises(healthgen.GeneratorError):
        healthgen.corner_entropies(tmp_path / "garbled")

    write_log(tmp_path / "missing", "tt", "b_error = 0.01\n")
    with pytest.raises(healthgen.GeneratorError):
        healthgen.corner_entropies(tmp_path / "missing")

    write_log(tmp_path / "twice", "tt", "min_entropy = 0.4\nmin_entropy = 0.4\n")
    with pytest.raises(healthgen.GeneratorError):
        healthgen.corner_entropies(tmp_path / "twice")


def test_stream_length_and_header():
    from ulumap import model

    text = healthgen.stream_text(model.ideal(3.3), "ideal", "a test run", windows=2)
    lines = text.splitlines()
    assert all(line.startswith("//") for line in lines[:3])
    bits = " ".join(lines[3:]).split()
    assert len(bits) == 2 * 1024
    assert set(bits) == {"0", "1"}
    assert "111" not in "".join(bits) and "000" not in "".join(bits)
