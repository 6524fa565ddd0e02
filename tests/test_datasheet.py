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
