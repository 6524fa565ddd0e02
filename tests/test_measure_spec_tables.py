import pytest

from measure import MeasureError, spec_tables

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential voltage gain at 900 MHz | at least 16 | 18.07 | dB | ss_hot | 18.07 | 19.68 | met on the schematic |
| 20 log \\|v(outp)\\| / \\|v(outn)\\| at 900 MHz | at least -1, at most 1 | -0.279 | dB | ss_cold | -0.279 | 0.2654 | met on the schematic |
| Offset at mid code | no limit | 1.513 | mV | tt | 1.198 | 2.282 | measured on the schematic (stretch) |
| IIP3 at 900 MHz, model | at least -14 |  | dBm |  |  |  | not measured (stretch) |
| Setup slack | at least 0 | -0.2 | ns | tt | -0.2 | -0.2 | missed |
"""

VALUES = """\
row,where,value,unit,netlist\r
gain,tt,18.26,dB,schematic\r
gain,ss_hot,18.07,dB,schematic\r
offset,tt sample 1,1.816,mV,schematic\r
offset,tt sample 2,0.7234,mV,schematic\r
comparator_offset,"tt, sigma of 30 samples",1.503467,mV,schematic\r
slack,tt,-0.2,ns,layout\r
"""


def write(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return path


# a known small table

def test_table_rows_and_figures(tmp_path):
    rows = spec_tables.read_table(write(tmp_path, TABLE, "table.md"))
    assert [row.about for row in rows][1] == "20 log |v(outp)| / |v(outn)| at 900 MHz"
    gain = rows[0]
    assert (gain.worst, gain.where, gain.least, gain.greatest) == (18.07, "ss_hot", 18.07, 19.68)
    assert (gain.status, gain.on_schematic, gain.stretch) == ("met", True, False)
    assert (rows[2].status, rows[2].stretch) == ("measured", True)
    iip3 = rows[3]
    assert (iip3.status, iip3.worst, iip3.where, iip3.stretch) == ("not measured", None, "", True)
    assert (rows[4].status, rows[4].on_schematic) == ("missed", False)


def test_values_in_file_order(tmp_path):
    values = spec_tables.read_values(write(tmp_path, VALUES, "values.csv"))
    assert [(one.row, one.where, one.value) for one in values[:2]] == [("gain", "tt", 18.26), ("gain", "ss_hot", 18.07)]
    assert values[4].where == "tt, sigma of 30 samples" and values[4].value == pytest.approx(1.503467)
    assert values[5].netlist == "layout"


def test_values_at_a_corner(tmp_path):
    values = spec_tables.read_values(write(tmp_path, VALUES, "values.csv"))
    assert [one.value for one in spec_tables.at_corner(values, "tt") if one.row == "offset"] == [1.816, 0.7234]
    assert [one.row for one in spec_tables.at_corner(values, "tt")].count("comparator_offset") == 1
    assert spec_tables.at_corner(values, "t") == []
    assert [one.value for one in spec_tables.at_corner(values, "ss_hot")] == [18.07]


def test_limits():
    assert spec_tables.parse_limit("at least 16") == (16, None)
    assert spec_tables.parse_limit("at most -8") == (None, -8)
    assert spec_tables.parse_limit("at least -15, at most 15") == (-15, 15)
    assert spec_tables.parse_limit("no limit") == (None, None)


# a worst pick must not depend on the order of the values

@pytest.mark.parametrize("numbers", [[18.26, 18.07], [18.07, 18.26]])
def test_worst_of_a_lower_bound(numbers):
    assert spec_tables.worst(numbers, 16, None) == 18.07


@pytest.mark.parametrize("numbers", [[3.426, 3.684], [3.684, 3.426]])
def test_worst_of_an_upper_bound(numbers):
    assert spec_tables.worst(numbers, None, 4.5) == 3.684


@pytest.mark.parametrize("numbers", [[-0.279, 0.2654], [0.2654, -0.279]])
def test_worst_of_a_window(numbers):
    assert spec_tables.worst(numbers, -1, 1) == -0.279


@pytest.mark.parametrize("numbers", [[-0.5, 13.0], [13.0, -0.5]])
def test_worst_past_the_limit(numbers):
    assert spec_tables.worst(numbers, 0, 12) == 13.0


def test_worst_needs_a_limit_and_values():
    with pytest.raises(MeasureError, match="no limit"):
        spec_tables.worst([1.0, 2.0], None, None)
    with pytest.raises(MeasureError, match="no values"):
        spec_tables.worst([], 0, None)


# missing and garbled files

def test_missing_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        spec_tables.read_table(tmp_path / "table.md")
    with pytest.raises(MeasureError, match="no such file"):
        spec_tables.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("garbled, message", [
    (TABLE.replace("| Row | Limit |", "| Row | Bound |"), "header"),
    (TABLE.replace("|---|---|---|---|---|---|---|---|\n", ""), "rule line"),
    (TABLE.replace("| 18.07 | dB |", "| 18,07 | dB |"), "not a number"),
    (TABLE.replace("| 18.07 | dB |", "| nan | dB |"), "not finite"),
    (TABLE.replace("| ss_hot | 18.07 | 19.68 |", "| ss_hot | 18.07 |"), "cells"),
    (TABLE.replace("met on the schematic |\n| 20", "passed |\n| 20"), "status"),
    (TABLE.replace("at least 16", "above 16"), "limit"),
    (TABLE.replace("| dBm |  |  |  |", "| dBm | tt | 1 |  |"), "not measured holds"),
    (TABLE.splitlines(keepends=True)[0], "header"),
    (TABLE + "stray text\n", "not a table row"),
])
def test_garbled_table_raises(tmp_path, garbled, message):
    with pytest.raises(MeasureError, match=message):
        spec_tables.read_table(write(tmp_path, garbled, "table.md"))


@pytest.mark.parametrize("garbled, message", [
    (VALUES.replace("row,where", "name,where"), "header"),
    ("", "header"),
    (VALUES.replace("18.26,dB", "18.26 dB"), "fields"),
    (VALUES.replace("18.26", "high"), "not a number"),
    (VALUES.replace("gain,tt", ",tt"), "empty"),
    (VALUES.replace("dB,schematic", "dB,guess"), "netlist"),
])
def test_garbled_values_raise(tmp_path, garbled, message):
    with pytest.raises(MeasureError, match=message):
        spec_tables.read_values(write(tmp_path, garbled, "values.csv"))
