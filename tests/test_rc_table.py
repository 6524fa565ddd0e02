import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import rc_table

from measure import MeasureError

ROWS = {"gain": 18.0, "noise_figure": 3.4, "s11": -10.0, "bandwidth": 1.6, "bandwidth_emf": 0.95,
        "gain_flatness_emf": 1.8, "dfb_boost": 1.7}


def run_folder(path, shift=None, exact=None):
    shift = shift or {}
    exact = exact or {}
    lines = ["row,where,value,unit,netlist"]
    for name, value in ROWS.items():
        for corner in rc_table.CORNERS:
            figure = exact.get((name, corner), value + shift.get((name, corner), 0.0))
            lines.append(f"{name},{corner},{figure},dB,schematic")
    (path / "spec").mkdir(parents=True)
    (path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return path


def compare(tmp_path, shift, exact=None):
    capacitance = rc_table.figures(run_folder(tmp_path / "c"))
    resistance = rc_table.figures(run_folder(tmp_path / "rc", shift, exact))
    return rc_table.compare(capacitance, resistance, rc_table.limits(ROOT / "signoff" / "lna.toml"))


def test_equal_runs_have_no_miss(tmp_path):
    lines, misses = compare(tmp_path, {})
    assert misses == [] and len(lines) == 2 + len(rc_table.ROWS)


def test_table_holds_eight_corners_in_order(tmp_path):
    lines, _ = compare(tmp_path, {})
    assert rc_table.CORNERS == ("tt", "ss_cold", "ss_hot", "ff_cold",
                                "ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs")
    assert lines[0] == "| Row | " + " | ".join(f"{corner} C / RC" for corner in rc_table.CORNERS) + " |"
    assert all(line.count("|") == 2 + len(rc_table.CORNERS) for line in lines)


def test_emf_rows_sit_below_the_bandwidth(tmp_path):
    lines, _ = compare(tmp_path, {("gain_flatness_emf", "ff_cold_wcs"): 1.1})
    names = [line.split(" | ")[0] for line in lines[2:]]
    bandwidth = names.index("| Upper -3 dB frequency, GHz")
    assert names[bandwidth + 1] == "| Upper -3 dB frequency from the source EMF, GHz"
    assert names[bandwidth + 2] == "| Gain flatness from the source EMF, 0.4 to 0.9 GHz, dB"
    assert lines[2 + bandwidth + 2].endswith("| 1.8 / 2.9 |")


@pytest.mark.parametrize("shift, word", [
    ({("noise_figure", "ss_hot"): 0.25}, "noise_figure at ss_hot moves +0.250"),
    ({("gain", "tt"): -0.6}, "gain at tt moves -0.600"),
    ({("noise_figure", "tt"): 1.2}, "noise_figure at tt is 4.6"),
    ({("bandwidth", "ss_cold"): -0.5}, "bandwidth at ss_cold is 1.1"),
    ({("gain", "ff_hot_low"): -0.6}, "gain at ff_hot_low moves -0.600"),
    ({("s11", "ss_hot_bcs"): 2.5}, "s11 at ss_hot_bcs is -7.5"),
])
def test_budget_and_limits(tmp_path, shift, word):
    _, misses = compare(tmp_path, shift)
    assert any(miss.startswith(word) for miss in misses), misses


def test_bandwidth_under_its_floor(tmp_path):
    _, misses = compare(tmp_path, {}, {("bandwidth", "ss_cold_high"): 1.25})
    assert misses == ["bandwidth at ss_cold_high is 1.25 with wire resistance, floor 1.26 over the whole range"]


def test_bandwidth_on_its_floor_passes(tmp_path):
    _, misses = compare(tmp_path, {}, {("bandwidth", "ff_cold_wcs"): 1.26})
    assert misses == []


def test_boost_under_its_floor(tmp_path):
    _, misses = compare(tmp_path, {}, {("dfb_boost", "ss_hot_bcs"): 1.4})
    assert misses == ["dfb_boost at ss_hot_bcs is 1.4 with wire resistance, floor 1.5 over the whole range"]


def test_boost_floor_holds_without_wire_resistance(tmp_path):
    capacitance = rc_table.figures(run_folder(tmp_path / "c", exact={("dfb_boost", "ff_hot_low"): 1.4}))
    resistance = rc_table.figures(run_folder(tmp_path / "rc"))
    _, misses = rc_table.compare(capacitance, resistance, rc_table.limits(ROOT / "signoff" / "lna.toml"))
    assert misses == ["dfb_boost at ff_hot_low is 1.4 with capacitance only, floor 1.5 over the whole range"]


def test_emf_rows_gate_nothing(tmp_path):
    _, misses = compare(tmp_path, {("bandwidth_emf", "ss_cold_high"): -0.2, ("gain_flatness_emf", "tt"): 3.0})
    assert misses == []


def test_small_moves_pass(tmp_path):
    _, misses = compare(tmp_path, {("noise_figure", "tt"): 0.19, ("gain", "ff_cold"): -0.49,
                                   ("noise_figure", "ff_cold_wcs"): -0.19})
    assert misses == []


def test_missing_corner_fails(tmp_path):
    folder = run_folder(tmp_path / "c")
    text = (folder / "spec" / "values.csv").read_text().replace("gain,ss_hot", "gain,other")
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match="gain has no value at ss_hot"):
        rc_table.figures(folder)


@pytest.mark.parametrize("crossing", rc_table.CROSSINGS)
def test_missing_crossing_fails(tmp_path, crossing):
    folder = run_folder(tmp_path / "rc")
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if f",{crossing}," not in line]
    (folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match=f"row gain has no value at {crossing}$"):
        rc_table.figures(folder)


def test_missing_flatness_row_fails(tmp_path):
    folder = run_folder(tmp_path / "rc")
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("gain_flatness_emf,")]
    (folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no values of row gain_flatness_emf"):
        rc_table.figures(folder)


def test_missing_run_fails_plainly(tmp_path):
    run_folder(tmp_path / "c")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rc_table.py"), str(tmp_path / "c"),
                             str(tmp_path / "none"), "--output", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stderr.startswith("rc_table: ")
    assert not (tmp_path / "table.md").exists()


def test_run_without_crossings_exits_with_an_error(tmp_path):
    for name in ("c", "rc"):
        folder = run_folder(tmp_path / name)
        lines = (folder / "spec" / "values.csv").read_text().splitlines()
        kept = [line for line in lines if line.split(",")[1] not in rc_table.CROSSINGS]
        (folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rc_table.py"), str(tmp_path / "c"),
                             str(tmp_path / "rc"), "--output", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "ss_cold_high, ff_hot_low, ss_hot_bcs, ff_cold_wcs" in result.stderr
    assert not (tmp_path / "table.md").exists()


def test_miss_gives_status_one(tmp_path):
    run_folder(tmp_path / "c")
    run_folder(tmp_path / "rc", exact={("dfb_boost", "ss_hot_bcs"): 1.4})
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rc_table.py"), str(tmp_path / "c"),
                             str(tmp_path / "rc"), "--output", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "rc: 1 misses" in result.stdout
    assert (tmp_path / "table.md").read_text().count("\n") == 2 + len(rc_table.ROWS)
