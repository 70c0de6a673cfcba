import pytest

from hebrailamp import datasheet, plots

LIMITS = """
kind = "models"
[[spec]]
name = "ugb_fast"
figure = "ac_fast.ugb_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "settle_fast"
figure = "settle.t_ns"
max = 150
unit = "ns"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def rows(tmp_path):
    return datasheet.read_rows(write(tmp_path, "limits.toml", LIMITS))


def test_table_known_answer(tmp_path, rows):
    values = datasheet.read_values(write(tmp_path, "values.csv",
        "row,where,value,unit,netlist\n"
        "ugb_fast,typ,30.5,MHz,schematic\nugb_fast,slow,22.8,MHz,schematic\n"
        "settle_fast,typ,62.1,ns,schematic\nsettle_fast,slow_cold,82.2,ns,schematic\n"))
    lines = datasheet.table(rows, values).splitlines()
    assert lines[2] == "| ugb_fast | >= 20 MHz | 30.5 | 22.8 | slow | transistors, extracted core |"
    assert lines[3] == "| settle_fast | <= 150 ns | 62.1 | 82.2 | slow_cold | transistors, extracted core |"
    assert "not measured" in lines[4] and "RTL in Icarus" in lines[4]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_both_orders(order):
    points = [("a", float(order[0])), ("b", float(order[1]))]
    assert datasheet.worst({"min": 0}, points)[1] == 1.0
    assert datasheet.worst({"max": 0}, points)[1] == 2.0


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value\nugb_fast,typ,fast\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = write(tmp_path, "values.csv", "name,value\nugb_fast,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_row_without_limit_fails(tmp_path):
    path = write(tmp_path, "limits.toml", '[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_rows(path)


def test_wrdata_columns(tmp_path):
    path = write(tmp_path, "wave.txt", " time v(out)\n 0 1.5\n 1e-9 1.6\n")
    assert plots.read_columns(path) == {"time": [0.0, 1e-9], "v(out)": [1.5, 1.6]}


def test_garbled_wrdata_fails(tmp_path):
    path = write(tmp_path, "wave.txt", " time v(out)\n 0 1.5\n 1e-9\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.txt")


def test_curve_without_lines_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_curves(write(tmp_path, "run.log", "points = 0\n"), ("ugb",))


def test_curve_missing_a_mode_fails(tmp_path):
    log = write(tmp_path, "run.log", "curve ugb fast 0.2 30.1\ncurve ugb fast 0.25 30.4\n")
    with pytest.raises(plots.PlotError):
        plots.read_curves(log, ("ugb",))


def test_curves_by_quantity_and_mode(tmp_path):
    log = write(tmp_path, "run.log", "curve ugb fast 0.2 30.1\ncurve ugb slow 0.2 9.5\n"
                "curve pm fast 0.2 88.0\ncurve pm slow 0.2 93.1\n")
    curves = plots.read_curves(log, ("ugb", "pm"))
    assert curves[("ugb", "slow")] == [(0.2, 9.5)]
    assert curves[("pm", "fast")] == [(0.2, 88.0)]
