#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the tables and reports of one whole signoff run."""

import argparse
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, spec_tables, wrdata

sys.path.insert(0, str(ROOT / "tools"))
import rc_table

CONFIG = "signoff/lna.toml"
PENDING = "signoff/pending"
LAYOUT = "build/layout"
RUNS = ("trim_dac", "dfb_core", "lna")
DRAWN = ("dfb_core", "trim_dac")
GENERATOR = "tools/datasheet.py"
COMMAND = "make datasheet"
PLOTS = ("ac_corners.png", "nf_corners.png", "startup_tt.png", "trim_curve_tt.png", "layout_core.png")

CORE_BENCHES = {"ac", "noise", "loop", "op", "bias_loop", "overload", "startup", "sim", "model", "twotone"}
FIXED_LABELS = {"comparator": "schematic", "logic": "RTL", "flow": "routed logic"}
EXTRACTED_MARK = r"^\* {cell}, extracted by "

# flow figures by check and Liberty corner
LOGIC_TIMING = (("Setup slack", {"slow": "flow.setup_slack_ns", "fast": "flow.setup_slack_fast_ns"}),
                ("Hold slack", {"slow": "flow.hold_slack_slow_ns", "fast": "flow.hold_slack_ns"}))
LIBERTY_CORNERS = (("slow", "slow, 1.08 V, 125 C"), ("fast", "fast, 1.32 V, -40 C"))

DESIGN = """\
sensorpatch_lna is a self-calibrating, inductorless balun low-noise amplifier for 400 to 900 MHz on IHP SG13G2, \
from one 1.08 to 1.32 V supply. A common-gate stage and a cascoded common-source stage share the 50 ohm input, \
and their triode PMOS loads are cross-coupled through capacitors, so the double feedback raises the gain while the \
noise of the common-gate device cancels in the differential output. At power-up a 5-bit successive-approximation \
search trims the common-source stage current until a StrongARM comparator sees the two outputs balanced."""

PORTS = [
    ("vdd, vss", "supply", "1.08 to 1.32 V, ground"),
    ("rfin", "input", "single-ended RF input from a 50 ohm source through an off-chip DC block"),
    ("outp", "output", "common-gate drain, in phase with rfin, for a 200 fF load"),
    ("outn", "output", "common-source drain, inverted, for a 200 fF load"),
    ("iref", "input", "50 uA reference current, sourced from vdd into the pin"),
    ("clk", "input", "20 MHz calibration clock"),
    ("rst_n", "input", "low holds code 10000 and the double feedback off, and calibration starts at its release, "
                       "which must come no earlier than vdd reaching 1.08 V"),
    ("cal_done", "output", "high once the code is final"),
    ("trim[4:0]", "output", "the calibrated code"),
]


class DatasheetError(Exception):
    pass


# configuration

def load_config():
    try:
        *parts, config = spec_tables.read_config(ROOT / CONFIG, ROOT)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    specified = {row["name"] for part in parts for row in part.get("spec", [])}
    rows = [row for part in parts + [config] for row in part.get("spec", [])]
    corners = [corner["name"] for part in parts + [config] for corner in part.get("corner", [])]
    if not corners or not rows:
        raise DatasheetError(f"{CONFIG} and its includes give no corners or no rows")
    for row in rows:
        if "." not in row.get("figure", ""):
            raise DatasheetError(f"row {row['name']} has no figure of the form BENCH.NAME")
        row["specified"] = row["name"] in specified
    benches = {bench["name"] for part in parts + [config] for bench in part.get("bench", [])}
    return corners, rows, benches


# run

def load_report(run, name):
    path = run / name / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run the whole sign-off first") from None
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    report["path"] = path
    return report


def finished(report):
    if report.get("date"):
        return str(report["date"])
    stamp = datetime.datetime.fromtimestamp(report["path"].stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    # the generator's own outputs do not count as local changes
    outputs = [f":(exclude)doc/{name}" for name in ("datasheet.md", *PLOTS)]
    dirty = git("status", "--porcelain", "--", ".", *outputs)
    return git("rev-parse", "--short", "HEAD") + (" + local changes" if dirty else "")


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def input_check(report):
    """The run's recorded input files that differ from this checkout, and those that are not here."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report['path']} records no inputs")
    changed, absent = [], []
    for name, digest in sorted(inputs.items()):
        path = (ROOT / name).resolve()
        if not path.is_file():
            absent.append(name)
        elif sha256(path) != digest:
            changed.append(name)
    return len(inputs), changed, absent


def extracted_benches(spec):
    """Whether every run of a bench simulated dfb_core and trim_dac from their extracted layouts, by bench."""
    marks = [re.compile(EXTRACTED_MARK.format(cell=cell), re.M) for cell in DRAWN]
    found = {}
    for bench in sorted(CORE_BENCHES):
        folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        netlists = [folder / "cells.spice" for folder in folders]
        if not folders:
            continue
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise DatasheetError(f"{missing[0]} is missing, so the netlist of the {bench} bench is unknown")
        found[bench] = all(mark.search(path.read_text(errors="replace")) for path in netlists for mark in marks)
    return found


def label(row, extracted):
    bench, figure = row["figure"].split(".", 1)
    if bench in ("model", "twotone") and "error" in figure:
        return "model against extracted core"
    if bench == "model" and "circuit" not in figure or bench == "twotone" and figure.startswith("model_"):
        return "model"
    if bench in FIXED_LABELS:
        return FIXED_LABELS[bench]
    if bench in CORE_BENCHES:
        return "extracted core" if extracted.get(bench, True) else "schematic"
    raise DatasheetError(f"row {row['name']}: no label is known for the {bench} bench")


def reasons(report):
    """Why each unmeasured row was not measured, by row name, from the lna report."""
    spec = report["checks"].get("spec")
    if not spec:
        raise DatasheetError(f"{report['path']} has no spec check")
    found = {item["name"]: item.get("text", "") for item in spec.get("items", []) if item.get("status") != "pass"}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), not measured: (.*)", note)
        if match:
            found[match[1]] = match[2]
    return found


# tables

def number(value):
    return f"{value:.4g}"


def limits_of(entry):
    try:
        return spec_tables.parse_limit(entry.limit)
    except MeasureError as error:
        raise DatasheetError(f"row {entry.about!r}: {error}") from None


def corner_cell(row, entry, values, corner):
    if entry is None or entry.status == "not measured":
        return "not measured" if corner in row.get("corners", [corner]) else "n/a"
    found = spec_tables.at_corner(values, corner)
    if not found:
        return "n/a"
    if len(found) == 1:
        extra = found[0].where[len(corner):].lstrip(" ,")
        return number(found[0].value) + (f" ({extra})" if extra else "")
    numbers = [one.value for one in found]
    minimum, maximum = limits_of(entry)
    if minimum is None and maximum is None:
        return f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} values)"
    return f"{number(spec_tables.worst(numbers, minimum, maximum))} (worst of {len(numbers)})"


def status_cell(entry, row, why, benches):
    if entry is None:
        return "not measured because the row is not in this run's table"
    text = entry.status + " (stretch)" * entry.stretch
    if entry.status == "not measured":
        reason = why.get(row["name"]) or "the report gives no reason"
        if row["figure"].split(".")[0] in benches:
            reason += ", and the configuration has named the bench since this run"
        text += f" because {reason}"
    return text


def worst_cell(entry, values):
    """The worst value as values.csv holds it, so that it reads the same as its corner column."""
    if entry is None or entry.worst is None:
        return ""
    same = [one.value for one in values if one.where == entry.where]
    return number(same[0] if len(same) == 1 else entry.worst)


def row_table(rows, corners, entries, values, labels, why, benches):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Worst | Where | Label | Status |",
             "|---" * (len(corners) + 7) + "|"]
    for row in rows:
        entry = entries.get(row["name"])
        own = [one for one in values if one.row == row["name"]]
        cells = [row.get("about", row["name"]).replace("|", r"\|"),
                 entry.limit if entry else "", row.get("unit", "")]
        cells += [corner_cell(row, entry, own, corner) for corner in corners]
        cells += [worst_cell(entry, own), entry.where if entry else "",
                  labels[row["name"]], status_cell(entry, row, why, benches)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def timing_cell(figure, rows, entries, values, why, benches):
    found = [row for row in rows if row["figure"] == figure]
    if len(found) > 1:
        raise DatasheetError(f"rows {', '.join(row['name'] for row in found)} share the figure {figure}")
    if not found:
        return "", f"not measured because {CONFIG} has no row on {figure}"
    row = found[0]
    entry = entries.get(row["name"])
    status = status_cell(entry, row, why, benches)
    if entry is None:
        return "", status
    if entry.worst is None:
        return entry.limit, status
    return entry.limit, f"{worst_cell(entry, [one for one in values if one.row == row['name']])} ({status})"


def timing_table(rows, entries, values, why, benches):
    """Setup and hold slack of the routed search at both Liberty corners of the flow, from the flow rows."""
    lines = ["| Check | Limit | Unit | " + " | ".join(name for _, name in LIBERTY_CORNERS) + " |",
             "|---" * (len(LIBERTY_CORNERS) + 3) + "|"]
    for check, figures in LOGIC_TIMING:
        cells = [timing_cell(figures[corner], rows, entries, values, why, benches) for corner, _ in LIBERTY_CORNERS]
        limits = {corner: limit for (corner, _), (limit, _) in zip(LIBERTY_CORNERS, cells) if limit}
        if len(set(limits.values())) > 1:
            limit = " and ".join(f"{limit} ({corner})" for corner, limit in limits.items())
        else:
            limit = next(iter(limits.values()), "")
        lines.append(f"| {check} | {limit} | ns | " + " | ".join(text for _, text in cells) + " |")
    return lines


def corner_notes(rows, corners):
    notes = []
    for row in rows:
        if row.get("samples"):
            notes.append(f"{row.get('about', row['name'])}: {row['samples']} mismatch samples at the typical corner")
        elif row.get("corners") and set(row["corners"]) != set(corners):
            notes.append(f"{row.get('about', row['name'])}: {row.get('reason', 'no reason given')}")
    return notes


# plots

def run_tool(arguments, env=None):
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=env)
    if result.returncode:
        message = (result.stderr or result.stdout).strip().splitlines()
        tool = arguments[1] if arguments[0] == sys.executable else arguments[0]
        raise DatasheetError(f"{tool} failed: {message[-1] if message else 'no message'}")


def plot_layout(output, report):
    folder = ROOT / LAYOUT
    for cell in DRAWN:
        if not (folder / f"{cell}.gds").is_file():
            raise DatasheetError(f"{LAYOUT}/{cell}.gds is missing; run make layout")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not shutil.which("klayout"):
        raise DatasheetError("the layout plot needs klayout and PDK_ROOT")

    # the kit's PCell library writes files of fixed names into the temporary folder, so use a private one
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout", TMPDIR=scratch)
        run_tool(["klayout", "-zz", "-rd", f"folder={folder}", "-rd", f"png={output}", "-rd", "pixels=1200",
                  "-r", str(ROOT / "tools" / "plot_layout.py")], env)
    inputs = report.get("inputs", {})
    return all(inputs.get(f"{LAYOUT}/{cell}.gds") == sha256(folder / f"{cell}.gds") for cell in DRAWN)


def make_plots(spec, doc, report, labels):
    python = sys.executable
    run_tool([python, "tools/plot_ac.py", "--runs", str(spec / "ac"), "--output", str(doc / "ac_corners.png")])
    run_tool([python, "tools/plot_noise.py", "--runs", str(spec / "noise"), "--output", str(doc / "nf_corners.png")])
    try:
        (sweep,) = wrdata.require(wrdata.read(spec / "noise" / "tt" / "noise.dat"), ["frequency"])
    except MeasureError as error:
        raise DatasheetError(f"noise sweep at tt: {error}") from None
    sweep = sweep.real
    startup = spec / "startup" / "tt" / "startup.png"
    if not startup.is_file():
        raise DatasheetError(f"{startup} is missing")
    shutil.copyfile(startup, doc / "startup_tt.png")

    trim = spec / "model" / "tt" / "trim_curve.csv"
    if trim.is_file():
        run_tool([python, "tools/plot_trim.py", "--table", str(trim), "--output", str(doc / "trim_curve_tt.png")])
    else:
        (doc / "trim_curve_tt.png").unlink(missing_ok=True)
    same_layout = plot_layout(doc / "layout_core.png", report)

    text = [
        "![gain and S11 against frequency](ac_corners.png)", "",
        f"Gain (v(outp) - v(outn)) / v(rfin) and S11 against frequency at the four corners, from the ac bench "
        f"({labels['ac']}). The band is shaded and the limits are dotted.", "",
        "![noise figure against frequency](nf_corners.png)", "",
        f"Noise figure against frequency at the four corners, from the noise bench ({labels['noise']}), computed "
        f"as the bench computes its 900 MHz figure, at the {sweep.size} points of its sweep from {sweep[0] / 1e9:g} "
        f"to {sweep[-1] / 1e9:g} GHz. The dotted line is the limit and the dashed line the stretch goal.", "",
        "![start-up record at tt](startup_tt.png)", "",
        f"Start-up record at tt from the startup bench ({labels['startup']}), drawn by the bench's post script: "
        f"outputs, comparator clock, cmp, cal_done and trim code.", "",
    ]
    if trim.is_file():
        text += ["![offset against trim code at tt](trim_curve_tt.png)", "",
                 "Offset against trim code at tt from the model bench, circuit (extracted core) beside model.", ""]
    else:
        text += ["Trim curve at tt: not measured, because the model bench has not run "
                 "(spec/model/tt/trim_curve.csv is missing).", ""]
    text += ["![drawn dfb_core and trim_dac](layout_core.png)", "",
             "Drawn layout of dfb_core (left) and trim_dac (right), drawn by tools/plot_layout.py from build/layout. "
             + ("These are the files that the run extracted." if same_layout else
                "These files were drawn again after the run, so their hashes differ from the ones that the run "
                "recorded, which the time stamps in a GDS file alone can cause.")]
    return text


# pending list

def read_pending(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing") from None
    groups, heading = [], None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            heading = line.lstrip("# ").strip()
            continue
        match = re.fullmatch(r"(\S+)\s{2,}(\S.*)", line)
        if not match:
            raise DatasheetError(f"{path.relative_to(ROOT)}:{number}: not a key and a reason: {line}")
        if not groups or groups[-1][0] != heading:
            groups.append((heading, []))
        groups[-1][1].append((match[1], match[2]))
    return groups


# wire resistance

def wiring_section(folder, rows):
    """The ac and noise rows with dfb_core extracted with wire resistance, beside capacitance only (make rc)."""
    try:
        revision = (folder / "commit").read_text().strip()
        capacitance = rc_table.figures(folder / "capacitance")
        resistance = rc_table.figures(folder / "resistance")
        bounds = rc_table.limits_of(rows, CONFIG)
    except FileNotFoundError as error:
        raise DatasheetError(f"{error.filename} is missing; run make rc first") from None
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    table, misses = rc_table.compare(capacitance, resistance, bounds)
    # make rc runs the two extractions one after the other, so the later table is the end of the run
    latest = max((folder / run / "spec" / "values.csv").stat().st_mtime for run in ("capacitance", "resistance"))
    stamp = datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["The figures come from the extracted core, with dfb_core extracted with capacitance only (C) against "
             "wire resistance as well (RC), from the ac and noise benches of `make rc` at the four sign-off corners and "
             f"the four crossings. The wiring may cost at most {rc_table.BUDGET['noise_figure']} dB of noise figure and "
             f"{rc_table.BUDGET['gain']} dB of gain, and every binding row must be met with wire resistance. Over the "
             f"whole range the bandwidth must be at least {rc_table.FLOOR['bandwidth']} GHz with wire resistance and the "
             f"boost at least {rc_table.FLOOR['dfb_boost']} dB. The two rows from the source EMF gate nothing.", "",
             f"Run: `make rc` at commit {revision}, finished {stamp}.", ""]
    lines += table
    lines += ["", "Misses:" if misses else "Every figure is within its budget at every corner."]
    lines += [f"- {miss}" for miss in misses]
    return lines


# datasheet

def write(run, output, rc_run):
    corners, rows, benches = load_config()
    reports = {name: load_report(run, name) for name in RUNS}
    spec = run / "lna" / "spec"
    try:
        table = spec_tables.read_table(spec / "table.md")
        values = spec_tables.read_values(spec / "values.csv")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None

    names = {row.get("about", row["name"]): row["name"] for row in rows}
    entries = {}
    for entry in table:
        if entry.about not in names:
            raise DatasheetError(f"row {entry.about!r} of table.md is not in {CONFIG}; the run is older than it")
        entries[names[entry.about]] = entry
    known = {row["name"] for row in rows}
    stray = sorted({one.row for one in values} - known)
    if stray:
        raise DatasheetError(f"values.csv holds rows that {CONFIG} does not name: {', '.join(stray)}")
    order = {name: index for index, name in enumerate(entries)}
    rows.sort(key=lambda row: order.get(row["name"], len(order)))

    extracted = extracted_benches(spec)
    labels = {row["name"]: label(row, extracted) for row in rows}
    bench_labels = {bench: label({"name": bench, "figure": f"{bench}.figure"}, extracted)
                    for bench in ("ac", "noise", "startup")}
    why = reasons(reports["lna"])
    count, changed, absent = input_check(reports["lna"])
    revision = commit()
    doc = output.parent
    plots = make_plots(spec, doc, reports["lna"], bench_labels)

    lines = [f"<!-- Generated by {GENERATOR} ({COMMAND}) from {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}; "
             f"edit the generator, not this file. -->", "", "# sensorpatch_lna datasheet", "", DESIGN, ""]
    lines += ["## Ports", "", "| Port | Direction | Meaning |", "|---|---|---|"]
    lines += [f"| {port} | {direction} | {meaning} |" for port, direction, meaning in PORTS]

    lines += ["", "## Run", "",
              f"The datasheet was generated at commit {revision}. Its figures come from the whole sign-off run below. "
              f"The reports hold no date, so the time given is that of each report.json.", "",
              "| Command | Verdict | Finished |", "|---|---|---|"]
    lines += [f"| `signoff run signoff/{name}.toml` | {reports[name]['verdict']} | {finished(reports[name])} |"
              for name in RUNS]
    inputs = f"The lna run recorded the hashes of {count} input files (decks, circuits, drawn layouts, logic build)."
    if changed:
        inputs += f" These differ from this checkout: {', '.join(changed)}."
    else:
        inputs += " Every one of them that is in this checkout matches it."
    if absent:
        inputs += f" These are not present here: {', '.join(absent)}."
    lines += ["", inputs]

    lines += ["", "## Labels", "",
              "| Label | Meaning |", "|---|---|",
              "| extracted core | whole analog chain, with dfb_core and trim_dac simulated from the netlists that signoff "
              "extracts from their drawn layouts (capacitance only), and bias_gen, balance_comparator and the kit logic "
              "cells as schematic |",
              "| schematic | SPICE netlists only (the comparator bench simulates balance_comparator alone) |",
              "| model | the Verilog-A model |",
              "| model against extracted core | the difference of a model figure from the same figure of the extracted "
              "core at the same corner |",
              "| RTL | the search in Icarus |",
              "| routed logic | the OpenROAD flow of the search |",
              "| drawn layout | LVS of the drawn cell |", "",
              "The status column is signoff's own, without the words \"on the schematic\" that signoff adds to every row, "
              "because it calls a run schematic as soon as one block (here bias_gen, the comparator and the logic cells) "
              "has no layout, even when dfb_core and trim_dac are extracted."]

    specified = [row for row in rows if row["specified"]]
    own = [row for row in rows if not row["specified"]]
    topics = ["operating-point margins", "the bias loops", "the trim reach", "the balance of the outputs"]
    if any(row["figure"].startswith("flow.") for row in own):
        topics.append("the slack of the logic at the second corner of each check")
    topics = ", ".join(topics[:-1]) + " and " + topics[-1]
    sections = (("Specification", "Each corner column gives the figure at that corner, and Worst and Where give the "
                 "worst over the run as signoff reports it. A stretch row is printed and gates nothing.", specified),
                ("Project rows", f"These rows are the project's own, on {topics}.", own))
    for title, intro, chosen in sections:
        lines += ["", f"## {title}", "", intro, ""]
        lines += row_table(chosen, corners, entries, values, labels, why, benches)
        notes = corner_notes(chosen, corners)
        if notes:
            lines += ["", "Rows marked n/a at a corner are run at fewer corners:", ""] + [f"- {note}" for note in notes]

    lines += ["", "## Logic timing", "",
              "The flow bench times the routed search at the slow and fast Liberty corners of the kit's cells, with "
              "the 5 % derate, after extraction of the final layout. Each cell gives the worst slack over the path "
              "groups at that corner and the status of its row, which signoff judges at tt.", ""]
    lines += timing_table(rows, entries, values, why, benches)

    lines += ["", "## Mismatch", "", "| Row | Samples at tt | Figure | Value | Limit | Label | Status |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        if not row.get("samples"):
            continue
        entry = entries.get(row["name"])
        unit = row.get("unit", "")
        if entry is None or entry.worst is None:
            figure, shown = row.get("statistic", "every sample"), "not measured"
        elif row.get("statistic"):
            figure = row["statistic"]
            shown = f"{worst_cell(entry, [one for one in values if one.row == row['name']])} {unit}"
        else:
            figure = f"worst sample ({entry.where}), least {number(entry.least)} {unit}"
            shown = f"{worst_cell(entry, [one for one in values if one.row == row['name']])} {unit}"
        lines.append(f"| {row.get('about', row['name'])} | {row['samples']} | {figure} | {shown} | "
                     f"{entry.limit if entry else ''} | {labels[row['name']]} | {status_cell(entry, row, why, benches)} |")

    lines += ["", "## Wiring resistance", ""] + wiring_section(rc_run, rows)

    lines += ["", "## Area", "", "| Cell | Area (um2) | From |", "|---|---|---|"]
    total = 0.0
    for cell in DRAWN:
        key = f"{cell}.area_um2"
        if key not in reports[cell]["figures"]:
            raise DatasheetError(f"{reports[cell]['path']} has no figure {key}")
        area = float(reports[cell]["figures"][key])
        total += area
        lines.append(f"| {cell} | {area:.0f} | LVS of the drawn layout, `signoff run signoff/{cell}.toml` |")
    lines += [f"| both | {total:.0f} | sum |", "",
              "bias_gen, balance_comparator and the logic are not drawn yet, so they have no area."]

    lines += ["", "## Plots", ""] + plots

    lines += ["", "## Open items", "", f"These are the rows of {PENDING}, which the sign-off reads as open."]
    for heading, items in read_pending(ROOT / PENDING):
        lines += [""]
        if heading:
            lines += [heading[0].upper() + heading[1:] + ":", ""]
        lines += ["| Item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason.replace('|', chr(92) + '|')} |" for key, reason in items]

    output.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder that holds the trim_dac, dfb_core and lna runs")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--rc", default="build/rc", help="folder of make rc")
    options = parser.parse_args()
    try:
        write((ROOT / options.run).resolve(), (ROOT / options.output).resolve(), (ROOT / options.rc).resolve())
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
