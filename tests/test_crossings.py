import pytest

from ulumap import crossings


LOG = """follower_dc sf_hot_3v6 temp=125.0 vdd=3.6: gain_min=1.05, gain_max=1.051
row follower_gain, met on the schematic: 1.049988 (at least 0.995) at sf_hot_3v6 temp=125.0 vdd=3.6
map sf_hot_3v6 fclk=5000000.0 temp=125.0 vdd=3.6: b_fit=1.4921, b_low=1.4921, longest_run=3
follower_ac sf_hot_3v6 temp=125.0 vdd=3.6: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log
"""


def test_read_log_takes_figures_and_failures(tmp_path):
    path = tmp_path / "sf_hot_3v6.log"
    path.write_text(LOG)
    figures, failures = crossings.read_log(path)
    assert figures["follower_dc.gain_min"] == pytest.approx(1.05)
    assert figures["map.b_low"] == pytest.approx(1.4921)
    assert "follower_ac.phase_margin_deg" not in figures
    assert any("Timestep too small" in line for line in failures)


def test_table_marks_misses_and_missing_figures(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "sf_hot_3v6"\nprocess = "sf"\nvdd = 3.6\ntemp = 125\n')
    (tmp_path / "sf_hot_3v6.log").write_text(LOG)
    rows, misses = crossings.table(config, tmp_path)
    cells = dict(zip([figure for figure, _, _ in crossings.CHECKS], rows[0][1]))
    assert cells["map.longest_run"] == "3 (missed)"
    assert cells["follower_ac.phase_margin_deg"] == "no figure"
    assert any("longest_run = 3" in miss for miss in misses)


def test_table_without_a_log_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "fs_cold_3v0"\nprocess = "fs"\nvdd = 3.0\ntemp = -40\n')
    with pytest.raises(SystemExit):
        crossings.table(config, tmp_path)


def test_sweep_lists_each_sample(tmp_path):
    figures = {"b_fit": 1.51, "b_low": 1.51, "b_high": 1.50, "residual_rms_mv": 2.5, "vg_min_v": 0.7,
               "vg_headroom_v": 0.9, "longest_run": 2, "v1_margin_mv": 20}
    for sample, changes in ((1, {}), (2, {"b_fit": 1.39, "v1_margin_mv": -3})):
        run = tmp_path / "tt" / "spec" / "map" / f"tt_fclk_10000000.0_sample_{sample}"
        run.mkdir(parents=True)
        values = dict(figures, **changes)
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    failed = tmp_path / "ss_hot" / "spec" / "map" / "ss_hot_fclk_10000000.0"
    failed.mkdir(parents=True)
    (failed / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n")
    output = tmp_path / "sweep.rst"
    (tmp_path / "ulumap.toml").write_text('include = "signoff/ulumap.limits.toml"\n')
    misses = crossings.write_sweep(tmp_path / "ulumap.toml", tmp_path, output, "abc", "today")
    text = output.read_text()
    assert "tt_fclk_10000000.0_sample_2" in text
    assert any("b_fit = 1.39" in miss for miss in misses)
    assert any("v1_margin_mv = -3" in miss for miss in misses)
    assert any("ss_hot_fclk_10000000.0: no figures" in miss and "too small" in miss for miss in misses)
    assert any("ss_cold: no map run printed figures" in miss for miss in misses)
