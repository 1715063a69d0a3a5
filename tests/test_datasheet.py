# =====================================================================
#  test_datasheet.py -- characteristics table from sign-off values
# =====================================================================

from pathlib import Path

import pytest

from sahra.datasheet import TableError, main, read_rows, read_values, table

CASES = Path(__file__).parent / "cases" / "datasheet"


def lines_of(markdown=False):
    rows = read_rows(CASES / "config.toml")
    return table(rows, read_values(CASES / "values.csv"), markdown).splitlines()


def row_line(name):
    return next(line for line in lines_of() if line.startswith(name + " "))


def test_included_rows_come_first():
    names = [row["name"] for row in read_rows(CASES / "config.toml")]
    assert names == ["settling", "gain_error", "speedup_worst", "model_agreement"]


def test_worst_of_a_corner_and_a_miss():
    line = row_line("settling").split()
    assert line[4:6] == ["0.00400", "0.120"]
    assert line[-1] == "missed"


def test_two_sided_row_takes_the_largest_deviation():
    line = row_line("gain_error").split()
    assert "0.250" in line and "-0.200" in line and "-0.100" not in line


def test_stretch_and_unmeasured_rows():
    assert row_line("speedup_worst").endswith("met (stretch)")
    assert row_line("model_agreement").endswith("not measured")
    assert "model" in row_line("model_agreement")


def test_markdown_has_a_rule_under_the_header():
    lines = lines_of(markdown=True)
    assert lines[0].startswith("| Row") and set(lines[1]) <= {"|", "-"}


def test_missing_values_file_fails(tmp_path, capsys):
    assert main([str(tmp_path), "--config", str(CASES / "config.toml"), "--name", "x",
                 "--out", str(tmp_path / "out.rst")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nsettling,tt,zero,%,schematic\n")
    with pytest.raises(TableError):
        read_values(bad)
