import pytest

from ulumap import datasheet


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("order", [(1.46, 1.52), (1.52, 1.46)])
def test_worst_of_a_window_in_either_order(order):
    row = {"min": 1.4, "max": 1.6}
    assert datasheet.worst(row, list(order)) == 1.46


@pytest.mark.parametrize("order", [(3.2, 1.7), (1.7, 3.2)])
def test_worst_of_upper_and_lower_limits(order):
    assert datasheet.worst({"max": 10}, list(order)) == 3.2
    assert datasheet.worst({"min": 0}, list(order)) == 1.7


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["map_b,tt sample 1,1.47,,schematic", "map_b,tt sample 2,1.45,,schematic",
                        "follower_gain,ss_cold temp=-40 vdd=3.0,1.05,,schematic",
                        "follower_offset,\"tt, sigma of 30 samples\",2.06,mV,schematic"])
    table = datasheet.values(path)
    assert table["map_b"]["tt"] == [1.47, 1.45]
    assert table["follower_gain"]["ss_cold"] == [1.05]
    assert table["follower_offset"]["tt"] == [2.06]


def test_table_marks_a_miss_and_a_missing_row(tmp_path):
    rows = [{"name": "map_residual", "max": 10, "unit": "mV", "about": "rms residual"},
            {"name": "health_bench", "max": 0, "about": "mismatches"}]
    text = datasheet.spec_table(rows, {"map_residual": {"tt": [1.7], "ss_cold": [12.5]}})
    assert "| 1.7 | 12.5 (missed) |" in text
    assert "not measured" in text.splitlines()[-1]


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["map_b,tt,not a number,,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path)
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "other.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "absent.csv")


def test_unknown_row_has_no_source():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("something_else")


def test_cutoffs_from_the_package(tmp_path):
    path = tmp_path / "cutoffs.sv"
    path.write_text("package p;\n  parameter int Window = 1024;\n  parameter int RepetitionCutoff = 55;\n"
                    "  parameter int ProportionCutoff = 853;\nendpackage\n")
    assert datasheet.cutoffs(path) == {"Window": 1024, "RepetitionCutoff": 55, "ProportionCutoff": 853}
    path.write_text("package p;\n  parameter int Window = 1024;\nendpackage\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cutoffs(path)


def test_cutoff_text_says_whether_the_run_agrees():
    limits = {"Window": 1024, "RepetitionCutoff": 55, "ProportionCutoff": 853}
    assert "the same cutoffs" in datasheet.cutoff_text(limits, 0.3744, "run A")
    assert "differ" in datasheet.cutoff_text(limits, 0.45, "run A")
