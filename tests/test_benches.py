import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError, ngspice, wrdata
from measure import netlist as spice


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ac = load("ac")
logic = load("logic")
loop = load("loop")
post = load("post")
twotone = load("twotone")


def write_table(path, scale, vectors):
    names, columns = [scale[0]], [scale[1]]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_back(tmp_path, scale, vectors):
    return wrdata.read(write_table(tmp_path / "table.dat", scale, vectors))


# ac

def ac_table(tmp_path, boost_db, freq):
    pole = 1 / (1 + 1j * freq / 1.5e9)
    rfin = np.full(freq.size, 0.5 + 0j)
    # outp 1 dB above outn and 5 degrees ahead of antiphase
    outn = -4.0 * pole
    outp = 4.0 * 10 ** (1 / 20) * np.exp(1j * math.radians(5)) * pole
    cut = 10 ** (-boost_db / 20)
    vectors = {"v(src)": np.ones(freq.size, complex), "v(in)": np.full(freq.size, 0.6 + 0j), "v(rfin)": rfin,
               "v(outp)": outp, "v(outn)": outn, "v(rfin_cut)": rfin, "v(outp_cut)": cut * outp, "v(outn_cut)": cut * outn}
    return read_back(tmp_path, ("frequency", freq), vectors)


def ac_tables(tmp_path, boost_db):
    return ac_table(tmp_path, boost_db, np.logspace(8, 10, 201)), ac_table(tmp_path, boost_db, np.linspace(4e8, 9e8, 51))


def test_ac_figures_of_a_known_response(tmp_path):
    figures = ac.figures(*ac_tables(tmp_path, 2.0))
    pole = abs(1 / (1 + 1j * 0.6))
    diff = abs(4 * 10 ** (1 / 20) * np.exp(1j * math.radians(5)) + 4) * pole
    assert figures["gain_db"] == pytest.approx(20 * math.log10(diff / 0.5), abs=1e-6)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(diff), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert figures["bw_ghz"] == pytest.approx(1.5, rel=0.01)
    flatness = 10 * math.log10((1 + 0.6**2) / (1 + (0.4 / 1.5) ** 2))
    assert figures["gain_flatness_emf_db"] == pytest.approx(flatness, abs=1e-6)
    assert figures["dfb_boost_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["imbalance_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(5.0, abs=1e-6)


def test_ac_boost_sign(tmp_path):
    assert ac.figures(*ac_tables(tmp_path, -1.5))["dfb_boost_db"] == pytest.approx(-1.5, abs=1e-6)


def test_ac_variants_of_both_netlists(cases):
    top = (ROOT / "circuits" / "lna_top.spice").read_text()
    for path in (ROOT / "circuits" / "dfb_core.spice", cases / "dfb_core_flat.spice"):
        text = ac.analog_variants(path.read_text(), top)
        cut = spice.subcircuit(text, "dfb_core_cut")
        assert spice.instance(spice.subcircuit(text, "lna_analog_cut"), "dfb_core_cut") == "xcore"
        assert spice.subcircuit(text, "lna_analog").ports == spice.subcircuit(text, "lna_analog_cut").ports
        for gate, source in (("g3", "outn"), ("g4", "outp")):
            assert not [item for item in cut.elements if spice.touches(item, {gate}) and spice.touches(item, {source})
                        and item.kind != "mos"]


def test_ac_refuses_a_missing_core():
    with pytest.raises(MeasureError, match="no .subckt dfb_core"):
        ac.analog_variants("* empty\n", (ROOT / "circuits" / "lna_top.spice").read_text())


# loop

def loop_table(tmp_path, peaks, dips):
    freq = np.logspace(6, 10, 81)
    gain = np.full(freq.size, 0.05 + 0j)
    for index, value in peaks:
        gain[index] = value
    admittance = np.full(freq.size, 0.02 + 0.001j)
    for index, value in dips:
        admittance[index] = value
    return read_back(tmp_path, ("frequency", freq), {"v(outp)": gain * 2, "v(loop_test)": np.full(freq.size, 2 + 0j),
                                                      "v(rfin_y)": 1 / admittance})


@pytest.mark.parametrize("first, second", [(0.4, -0.7j), (-0.7j, 0.4)])
def test_loop_takes_the_largest_magnitude(tmp_path, first, second):
    figures = loop.figures(loop_table(tmp_path, [(20, first), (60, second)], []))
    assert figures["peak_gain"] == pytest.approx(0.7, rel=1e-9)
    where = 20 if abs(first) > abs(second) else 60
    assert figures["peak_gain_freq_mhz"] == pytest.approx(10 ** (6 + where / 20) / 1e6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.004 + 0.01j, -0.003 + 0.002j), (-0.003 + 0.002j, 0.004 + 0.01j)])
def test_loop_takes_the_least_conductance(tmp_path, first, second):
    figures = loop.figures(loop_table(tmp_path, [], [(10, first), (70, second)]))
    assert figures["min_input_conductance_ms"] == pytest.approx(-3.0, rel=1e-6)
    where = 10 if first.real < second.real else 70
    assert figures["min_input_conductance_freq_mhz"] == pytest.approx(10 ** (6 + where / 20) / 1e6, rel=1e-6)


def test_loop_opens_at_the_outn_load(cases):
    top = (ROOT / "circuits" / "lna_top.spice").read_text()
    text = loop.analog_variants((cases / "dfb_core_flat.spice").read_text(), top)
    opened = spice.subcircuit(text, "dfb_core_open")
    assert sorted(item.name for item in opened.elements if "loop_test" in item.nodes) == ["cw5", "x16"]
    assert spice.subcircuit(text, "lna_analog_open").ports[-1] == "loop_test"


# noise post

def noise_files(folder, gain, devices):
    freq = np.array([8e8, 9e8, 1e9])
    write_table(folder / "noise_gain.dat", ("frequency", freq), {
        "v(src)": np.ones(3, complex), "v(outp)": np.full(3, gain / 2 + 0j), "v(outn)": np.full(3, -gain / 2 + 0j)})
    total = math.sqrt(sum(value ** 2 for name, value in devices.items() if not name.endswith("_idid")))
    write_table(folder / "noise.dat", ("frequency", freq), {"onoise_spectrum": np.full(3, total)})
    lines = ["frequency = 9.0000000000e+08"] + [f"onoise_{name} = {value:.10e}" for name, value in devices.items()]
    (folder / "noise_shares.txt").write_text("\n".join(lines + [f"onoise_spectrum = {total:.10e}"]) + "\n")


def run_post(monkeypatch, capsys, folder, bench, netlist=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if netlist:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    post.BENCHES[bench]()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed


def test_noise_shares_of_the_flat_core(tmp_path, monkeypatch, capsys, cases):
    gain = 4.0
    port = math.sqrt(4 * 1.380649e-23 * 290 * 50) * gain
    devices = {"n.xlna.xcore.x9.nsg13_lv_pmos": port * math.sqrt(0.2), "n.xlna.xcore.x10.nsg13_lv_pmos": port * math.sqrt(0.1),
               "n.xlna.xcore.x9.nsg13_lv_pmos_idid": port * math.sqrt(0.19), "n.xlna.xcore.x2.nr1": port * math.sqrt(0.15),
               "n.xlna.xbias.xmp1.nsg13_lv_pmos": port * math.sqrt(0.04), "n.xlna.xcmp.xinp.nsg13_lv_nmos": port * 0.1,
               "n.xlna.xcore.x99.nsg13_lv_nmos": port * 0.1, "r.xlna.xcore.rw0": port * 0.1, "rclk": port * 0.1}
    noise_files(tmp_path, gain, devices)
    printed = run_post(monkeypatch, capsys, tmp_path, "noise", cases / "dfb_core_flat.spice")
    assert printed["noise_share_m3"] == pytest.approx(0.3, rel=1e-6)
    assert printed["noise_share_r5"] == pytest.approx(0.15, rel=1e-6)
    assert printed["noise_share_bias"] == pytest.approx(0.04, rel=1e-6)
    assert printed["noise_share_comparator"] == pytest.approx(0.01, rel=1e-6)
    assert printed["noise_share_other"] == pytest.approx(0.03, rel=1e-6)
    assert printed["noise_share_m1"] == 0.0
    assert printed["noise_factor_minus_one"] == pytest.approx(0.53, rel=1e-6)
    assert printed["nf_db"] == pytest.approx(10 * math.log10(1.53), abs=1e-3)


def test_noise_post_refuses_a_noisy_port(tmp_path, monkeypatch, capsys, cases):
    noise_files(tmp_path, 4.0, {"n.xlna.xcore.x9.nsg13_lv_pmos": 1e-9, "rs": 4e-9})
    with pytest.raises(MeasureError, match="port resistor rs makes noise"):
        run_post(monkeypatch, capsys, tmp_path, "noise", cases / "dfb_core_flat.spice")


def test_noise_post_fails_without_its_tables(tmp_path, monkeypatch, capsys, cases):
    noise_files(tmp_path, 4.0, {"n.xlna.xcore.x9.nsg13_lv_pmos": 1e-9})
    (tmp_path / "noise_shares.txt").unlink()
    with pytest.raises(MeasureError, match="noise_shares.txt: no such file"):
        run_post(monkeypatch, capsys, tmp_path, "noise", cases / "dfb_core_flat.spice")
    (tmp_path / "noise.dat").unlink()
    with pytest.raises(MeasureError, match="noise.dat: no such file"):
        run_post(monkeypatch, capsys, tmp_path, "noise", cases / "dfb_core_flat.spice")


# overload post

STEP = 0.5e-9


def overload_record(recoveries, cycle=False):
    """Eight bursts then two supply steps; after each event the outputs decay back with the given time constant."""
    time = np.arange(0, 5.6e-6 + STEP / 2, STEP)
    vdd = np.clip(time / 100e-9, 0, 1) * 1.2
    source = np.zeros_like(time)
    outp = np.full_like(time, 0.80)
    outn = np.full_like(time, 0.82)
    events = [(1.0e-6 + 0.4e-6 * index, 1.02e-6 + 0.4e-6 * index) for index in range(8)]
    events += [(4.2e-6, 4.502e-6), (4.9e-6, 5.202e-6)]
    for index, ((start, stop), tau) in enumerate(zip(events, recoveries)):
        inside = (time >= start) & (time <= stop)
        if index < 8:
            source[inside] = 0.2 * np.sin(2 * math.pi * 4e8 * (time[inside] - start))
        else:
            vdd[inside] = 1.26
        after = time > stop
        outp[after] += 0.05 * np.exp(-(time[after] - stop) / tau)
        outn[after] -= 0.03 * np.exp(-(time[after] - stop) / tau)
    if cycle:
        late = time > 5.4e-6
        outp[late] += 0.015 * np.sin(2 * math.pi * 15e6 * time[late])
    return time, {"v(vdd)": vdd, "v(src)": source, "v(rfin)": source / 2, "v(outp)": outp, "v(outn)": outn}


def run_overload(tmp_path, monkeypatch, capsys, record):
    time, vectors = record
    write_table(tmp_path / "overload.dat", ("time", time), vectors)
    return run_post(monkeypatch, capsys, tmp_path, "overload")


@pytest.mark.parametrize("slow", [0, 5, 9])
def test_overload_reports_the_slowest_event(tmp_path, monkeypatch, capsys, slow):
    recoveries = [10e-9] * 10
    recoveries[slow] = 40e-9
    printed = run_overload(tmp_path, monkeypatch, capsys, overload_record(recoveries))
    # the difference leaves 80 mV and must come within 1 mV, which takes longer than either output
    assert printed["recovery_ns"] == pytest.approx(40 * math.log(80), abs=0.6)
    assert printed["unsettled_events"] == 0
    assert printed["limit_cycle"] == 0
    assert printed["offset_shift_mv"] < 0.05


def test_overload_sees_a_limit_cycle(tmp_path, monkeypatch, capsys):
    printed = run_overload(tmp_path, monkeypatch, capsys, overload_record([10e-9] * 10, cycle=True))
    assert printed["limit_cycle"] == 1
    assert printed["end_swing_mv"] == pytest.approx(30, abs=0.5)
    assert printed["unsettled_events"] == 1
    assert printed["recovery_ns"] > 200


def test_overload_sees_an_offset_shift(tmp_path, monkeypatch, capsys):
    time, vectors = overload_record([10e-9] * 10)
    vectors["v(outn)"] = vectors["v(outn)"] - np.where(time > 2.5e-6, 1.5e-3, 0.0)
    printed = run_overload(tmp_path, monkeypatch, capsys, (time, vectors))
    assert printed["offset_shift_mv"] == pytest.approx(1.5, abs=0.01)


def test_overload_refuses_a_wrong_record(tmp_path, monkeypatch, capsys):
    time, vectors = overload_record([10e-9] * 10)
    vectors["v(src)"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="found 0 bursts and 2 supply steps, expected 8 and 2"):
        run_overload(tmp_path, monkeypatch, capsys, (time, vectors))
    (tmp_path / "overload.dat").unlink()
    with pytest.raises(MeasureError, match="overload.dat: no such file"):
        run_post(monkeypatch, capsys, tmp_path, "overload")


# logic

LOGIC_LOG = """error: offset 9.10 LSB, lag model: final code 8, expected 9
error: offset 9.10 LSB, lag model: residual 1.100 LSB after the half unit left
logic: 3069 passed, 2 failed
failures = 2
tests/cases/sar_tb.sv:167: $finish called at 926826000 (1ps)
"""

RESET_LOG = """error: unknown output xxxxx 0 0 1 at 26000, power-up reset
reset: 8013 samples, 1 unknown
unknown_outputs = 1
"""


def test_logic_counts_of_known_logs():
    assert logic.summary(LOGIC_LOG, "failures") == 2
    assert logic.summary(RESET_LOG, "unknown_outputs") == 1
    assert logic.summary("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("log", ["", "logic: 3071 passed, 0 failed\n", RESET_LOG])
def test_logic_refuses_a_missing_summary(log):
    with pytest.raises(MeasureError, match="no 'failures = N' line"):
        logic.summary(log, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2 3", "failures: 0", "failures = 1e3"])
def test_logic_refuses_a_garbled_summary(line):
    with pytest.raises(MeasureError, match="garbled summary line"):
        logic.summary(f"logic: 3071 passed, 0 failed\n{line}\n", "failures")


def test_logic_refuses_a_repeated_summary():
    with pytest.raises(MeasureError, match="2 'failures' lines"):
        logic.summary(LOGIC_LOG + "failures = 0\n", "failures")


def test_logic_tool_failures_raise(tmp_path):
    with pytest.raises(MeasureError, match="no_such_simulator is not on the PATH"):
        logic.tool(["no_such_simulator"], tmp_path, tmp_path / "missing.log")
    with pytest.raises(MeasureError, match="exit code 3"):
        logic.tool([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"], tmp_path, tmp_path / "exit.log")
    assert (tmp_path / "exit.log").read_text() == "failures = 0\n"


# twotone

def twotone_record(tmp_path, name, pin, gain, products):
    t = np.arange(0, twotone.SETTLE + twotone.WINDOW + 1e-12, twotone.MAX_STEP)
    rfin = 0.6 + sum(pin * np.sin(2 * math.pi * freq * t + 0.2 * index) for index, freq in enumerate(twotone.TONES))
    output = sum(gain * pin * np.sin(2 * math.pi * freq * t + 0.5 * index) for index, freq in enumerate(twotone.TONES))
    output = output + sum(amplitude * np.sin(2 * math.pi * freq * t) for amplitude, freq in zip(products, twotone.PRODUCTS))
    # a settling tail that the window must leave out
    output = output + 0.05 * np.exp(-t / 10e-9)
    vectors = {"v(rfin)": rfin, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}
    return write_table(tmp_path / name, ("time", t), vectors)


def test_twotone_figures_of_known_records(tmp_path):
    # products 40 dB down at the low level put the intercept 20 dB above it; 6 dB higher, one side rises
    # 18 dB and the other 12 dB
    low_dbm, high_dbm = twotone.LEVELS_DBM
    assert high_dbm - low_dbm == pytest.approx(6, abs=0.01)
    low = twotone_record(tmp_path, "low.dat", 0.01, 8.0, [0.8e-3, 0.8e-3])
    high = twotone_record(tmp_path, "high.dat", 0.02, 8.0, [6.4e-3, 3.2e-3])
    figures = twotone.figures([twotone.tones(low), twotone.tones(high)])
    assert figures["iip3_low_dbm"] == pytest.approx(low_dbm + 20, abs=0.01)
    assert figures["iip3_dbm"] == figures["iip3_low_dbm"]
    assert figures["iip3_high_dbm"] == pytest.approx(high_dbm + 10 * math.log10(0.16 / 6.4e-3), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(2, abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(8), abs=0.01)


def test_twotone_refuses_a_record_without_rfin(tmp_path):
    t = np.arange(0, twotone.SETTLE + twotone.WINDOW, twotone.MAX_STEP)
    path = write_table(tmp_path / "short.dat", ("time", t), {"v(outp)": np.sin(t), "v(outn)": np.cos(t)})
    with pytest.raises(MeasureError, match="v\\(rfin\\)"):
        twotone.tones(path)


def test_twotone_fails_when_its_runs_fail(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "twotone.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "twotone: ngspice failed" in done.stderr


# ngspice runs

def test_a_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        ngspice.run(tmp_path, "broken", "broken deck\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n")
    assert (tmp_path / "broken.log").exists()


def test_a_good_ngspice_run_passes(tmp_path):
    text = ngspice.run(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.000000e-01" in text


def test_failure_lines_are_found():
    assert ngspice.failures("ok\nError: unknown subckt: x1 a b missing_cell\n") == ["Error: unknown subckt: x1 a b missing_cell"]
    assert ngspice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert ngspice.failures("all fine\nv(b) = 0.5\n") == []
