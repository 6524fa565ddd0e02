import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import rc_table

from measure import MeasureError

ROWS = {"gain": 18.0, "noise_figure": 3.4, "s11": -10.0, "bandwidth": 1.6, "dfb_boost": 1.7}


def run_folder(path, shift=None):
    shift = shift or {}
    lines = ["row,where,value,unit,netlist"]
    for name, value in ROWS.items():
        for corner in rc_table.CORNERS:
            lines.append(f"{name},{corner},{value + shift.get((name, corner), 0.0)},dB,schematic")
    (path / "spec").mkdir(parents=True)
    (path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return path


def compare(tmp_path, shift):
    capacitance = rc_table.figures(run_folder(tmp_path / "c"))
    resistance = rc_table.figures(run_folder(tmp_path / "rc", shift))
    return rc_table.compare(capacitance, resistance, rc_table.limits(ROOT / "signoff" / "lna.toml"))


def test_equal_runs_have_no_miss(tmp_path):
    lines, misses = compare(tmp_path, {})
    assert misses == [] and len(lines) == 2 + len(rc_table.ROWS)


@pytest.mark.parametrize("shift, word", [
    ({("noise_figure", "ss_hot"): 0.25}, "noise_figure at ss_hot moves +0.250"),
    ({("gain", "tt"): -0.6}, "gain at tt moves -0.600"),
    ({("noise_figure", "tt"): 1.2}, "noise_figure at tt is 4.6"),
    ({("bandwidth", "ss_cold"): -0.5}, "bandwidth at ss_cold is 1.1"),
])
def test_budget_and_limits(tmp_path, shift, word):
    _, misses = compare(tmp_path, shift)
    assert any(miss.startswith(word) for miss in misses), misses


def test_small_moves_pass(tmp_path):
    _, misses = compare(tmp_path, {("noise_figure", "tt"): 0.19, ("gain", "ff_cold"): -0.49})
    assert misses == []


def test_missing_corner_fails(tmp_path):
    folder = run_folder(tmp_path / "c")
    text = (folder / "spec" / "values.csv").read_text().replace("gain,ss_hot", "gain,other")
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match="gain has no value at ss_hot"):
        rc_table.figures(folder)


def test_missing_run_fails_plainly(tmp_path):
    run_folder(tmp_path / "c")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rc_table.py"), str(tmp_path / "c"),
                             str(tmp_path / "none"), "--output", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stderr.startswith("rc_table: ")
    assert not (tmp_path / "table.md").exists()
