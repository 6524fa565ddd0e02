import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import plot_trim


def test_missing_run_fails_plainly(tmp_path):
    output = tmp_path / "datasheet.md"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run", str(tmp_path / "none"),
                             "--output", str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet: ") and "report.json is missing" in result.stderr
    assert not output.exists()


def test_trim_curve_reads_32_codes(tmp_path):
    path = tmp_path / "trim_curve.csv"
    path.write_text("code,circuit_mv,model_mv\n" + "".join(f"{code},{code - 16.0},{code - 15.5}\n" for code in range(32)))
    codes, circuit, model = plot_trim.read_curve(path)
    assert codes == list(range(32)) and circuit[0] == -16.0 and model[31] == 15.5


@pytest.mark.parametrize("text", [
    "",
    "code,circuit,model\n0,1,2\n",
    "code,circuit_mv,model_mv\n" + "".join(f"{code},1,2\n" for code in range(31)),
    "code,circuit_mv,model_mv\n0,1,two\n",
    "code,circuit_mv,model_mv\n0,1,2,3\n",
])
def test_garbled_trim_curve_raises(tmp_path, text):
    path = tmp_path / "trim_curve.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_trim.read_curve(path)


def test_missing_trim_curve_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        plot_trim.read_curve(tmp_path / "trim_curve.csv")


def test_wiring_section_needs_make_rc(tmp_path):
    import datasheet
    with pytest.raises(datasheet.DatasheetError, match="run make rc first"):
        datasheet.wiring_section(tmp_path, datasheet.load_config()[1])


def test_wiring_section_names_its_run(tmp_path):
    import datasheet
    from test_rc_table import run_folder
    run_folder(tmp_path / "capacitance")
    run_folder(tmp_path / "resistance", {("noise_figure", "ss_hot"): 0.3})
    (tmp_path / "commit").write_text("abc1234\n")
    lines = datasheet.wiring_section(tmp_path, datasheet.load_config()[1])
    assert any(line.startswith("Run: `make rc` at commit abc1234") for line in lines)
    assert any(line.startswith("- noise_figure at ss_hot moves +0.300") for line in lines)


def test_wiring_section_takes_the_end_of_the_later_run(tmp_path):
    import datasheet
    from test_rc_table import run_folder
    for name, stamp in (("resistance", 1_800_000_000), ("capacitance", 1_800_000_600)):
        folder = run_folder(tmp_path / name)
        os.utime(folder / "spec" / "values.csv", (stamp, stamp))
    (tmp_path / "commit").write_text("abc1234\n")
    lines = datasheet.wiring_section(tmp_path, datasheet.load_config()[1])
    assert "Run: `make rc` at commit abc1234, finished 2027-01-15 08:10 UTC." in lines


def test_wiring_section_has_eight_corners_and_the_emf_rows(tmp_path):
    import datasheet
    from test_rc_table import run_folder
    run_folder(tmp_path / "capacitance")
    run_folder(tmp_path / "resistance")
    (tmp_path / "commit").write_text("abc1234\n")
    lines = datasheet.wiring_section(tmp_path, datasheet.load_config()[1])
    header = next(line for line in lines if line.startswith("| Row |"))
    corners = [cell.split()[0] for cell in header.strip("|").split("|")[1:]]
    assert corners == ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs"]
    rows = [line.split(" | ")[0] for line in lines if line.startswith("| ") and not line.startswith("| Row")]
    bandwidth = rows.index("| Upper -3 dB frequency, GHz")
    assert "source EMF" in rows[bandwidth + 1] and "flatness" in rows[bandwidth + 2]
    assert "extracted core" in lines[0] and "capacitance only (C)" in lines[0] and "wire resistance" in lines[0]
    assert lines[-1] == "Every figure is within its budget at every corner."


@pytest.mark.parametrize("row, corner, value, miss", [
    ("bandwidth", "ss_cold_high", 1.25, "- bandwidth at ss_cold_high is 1.25 with wire resistance, floor 1.26"),
    ("dfb_boost", "ss_hot_bcs", 1.4, "- dfb_boost at ss_hot_bcs is 1.4 with wire resistance, floor 1.5"),
])
def test_wiring_section_lists_floor_misses(tmp_path, row, corner, value, miss):
    import datasheet
    from test_rc_table import run_folder
    run_folder(tmp_path / "capacitance")
    run_folder(tmp_path / "resistance", exact={(row, corner): value})
    (tmp_path / "commit").write_text("abc1234\n")
    lines = datasheet.wiring_section(tmp_path, datasheet.load_config()[1])
    assert "Misses:" in lines and any(line.startswith(miss) for line in lines)


def test_wiring_section_refuses_a_run_without_a_crossing(tmp_path):
    import datasheet
    from test_rc_table import run_folder
    run_folder(tmp_path / "capacitance")
    folder = run_folder(tmp_path / "resistance")
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    (folder / "spec" / "values.csv").write_text("\n".join(line for line in lines if ",ff_hot_low," not in line) + "\n")
    (tmp_path / "commit").write_text("abc1234\n")
    with pytest.raises(datasheet.DatasheetError, match="no value at ff_hot_low"):
        datasheet.wiring_section(tmp_path, datasheet.load_config()[1])


# logic timing

FLOW_ROWS = {"setup_slack": "flow.setup_slack_ns", "hold_slack": "flow.hold_slack_ns",
             "setup_slack_fast": "flow.setup_slack_fast_ns", "hold_slack_slow": "flow.hold_slack_slow_ns"}


def flow_run(slacks):
    from measure import spec_tables
    rows = [{"name": name, "figure": figure} for name, figure in FLOW_ROWS.items()]
    entries = {name: spec_tables.TableRow(name, "at least 0", value, "ns", "tt", value, value,
                                          "met" if value >= 0 else "missed", False, False)
               for name, value in slacks.items()}
    values = [spec_tables.Value(name, "tt", value, "ns", "layout") for name, value in slacks.items()]
    return rows, entries, values


def timing_lines(rows, entries, values):
    import datasheet
    lines = datasheet.timing_table(rows, entries, values, {}, set())
    assert lines[0] == "| Check | Limit | Unit | slow, 1.08 V, 125 C | fast, 1.32 V, -40 C |"
    return {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}


def test_timing_table_gives_both_corners():
    lines = timing_lines(*flow_run({"setup_slack": 9.626, "setup_slack_fast": 23.41,
                                    "hold_slack": 0.117, "hold_slack_slow": 0.482}))
    assert lines["Setup slack"] == "| Setup slack | at least 0 | ns | 9.626 (met) | 23.41 (met) |"
    assert lines["Hold slack"] == "| Hold slack | at least 0 | ns | 0.482 (met) | 0.117 (met) |"


def test_timing_table_shows_a_miss():
    lines = timing_lines(*flow_run({"setup_slack": 9.626, "setup_slack_fast": 23.41,
                                    "hold_slack": -0.042, "hold_slack_slow": 0.482}))
    assert lines["Hold slack"].endswith("| 0.482 (met) | -0.042 (missed) |")


def test_timing_row_missing_from_the_run():
    rows, entries, values = flow_run({"setup_slack": 9.626, "hold_slack": 0.117, "hold_slack_slow": 0.482})
    lines = timing_lines(rows, entries, values)
    assert lines["Setup slack"].endswith("| 9.626 (met) | not measured because the row is not in this run's table |")


def test_timing_table_reads_the_configured_rows():
    import datasheet
    rows = datasheet.load_config()[1]
    figures = {row["figure"] for row in rows}
    assert {"flow.setup_slack_ns", "flow.hold_slack_ns"} <= figures
    lines = timing_lines(rows, *flow_run({"setup_slack": 9.626, "hold_slack": 0.117})[1:])
    assert "| ns | 9.626 (met) |" in lines["Setup slack"] and lines["Hold slack"].endswith("| 0.117 (met) |")
    for check, figure in (("Setup slack", "flow.setup_slack_fast_ns"), ("Hold slack", "flow.hold_slack_slow_ns")):
        if figure not in figures:
            assert f"signoff/lna.toml has no row on {figure}" in lines[check]


def test_timing_figure_on_two_rows():
    import datasheet
    rows, entries, values = flow_run({"setup_slack": 9.626})
    rows.append({"name": "setup_again", "figure": "flow.setup_slack_ns"})
    with pytest.raises(datasheet.DatasheetError, match="share the figure flow.setup_slack_ns"):
        datasheet.timing_table(rows, entries, values, {}, set())


@pytest.mark.parametrize("figure, expected", [
    ("model.iip3_dbm", "model"),
    ("model.gain_circuit_db", "extracted core"),
    ("model.circuit_code", "extracted core"),
    ("model.code_error", "model against extracted core"),
    ("twotone.iip3_dbm", "extracted core"),
    ("twotone.model_iip3_low_dbm", "model"),
    ("twotone.model_iip3_error_db", "model against extracted core"),
    ("flow.hold_slack_ns", "routed logic"),
])
def test_labels_name_where_a_figure_comes_from(figure, expected):
    import datasheet
    assert datasheet.label({"name": "row", "figure": figure}, {}) == expected


def test_a_figure_of_an_unknown_bench_has_no_label():
    import datasheet
    with pytest.raises(datasheet.DatasheetError):
        datasheet.label({"name": "row", "figure": "spectrum.gain_db"}, {})
