"""Datasheet of the Olesig modulator: doc/datasheet.rst and its plots, written from sign-off results."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from olesig import loop  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "olesig/datasheet.py (make datasheet)"

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
MODEL_FILES = {
    "sndr_levels.csv": ("tone_hz", "level_dbfs", "sndr_db"),
    "spectrum_worst.csv": ("freq_hz", "dbfs"),
    "alias_spectrum.csv": ("freq_hz", "dbfs"),
}
PLOT_SIZE = (6.0, 3.0)
PLOT_DPI = 80

# A tone at fs - 300 kHz folds to 300 kHz
ALIAS_OFFSET = 300e3


class DatasheetError(RuntimeError):
    pass


# Inputs

def read_report(path):
    """Verdict and spec items of a signoff run's report.json."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    try:
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict or no spec items") from None
    if not isinstance(verdict, str) or not isinstance(items, list) or not items:
        raise DatasheetError(f"{path}: empty verdict or spec items")
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                or not isinstance(item.get("status"), str):
            raise DatasheetError(f"{path}: a spec item without a name or a status")
    return {"verdict": verdict, "items": items}


def read_values(path):
    """Rows of a spec/values.csv: (row, where, value, unit, netlist), value as a float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: incomplete row")
        values.append((row, where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_configuration(path, root=ROOT):
    """[[corner]] and [[spec]] tables of a configuration and every file that it includes."""
    corners, rows = [], {}
    pending = [pathlib.Path(path)]
    while pending:
        current = pending.pop(0)
        if not current.is_file():
            raise DatasheetError(f"{current}: no such configuration")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(pathlib.Path(root) / name)
        corners += data.get("corner", [])
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows")
    return corners, rows


def read_pending(path):
    """(key, reason) of every row of the pending list."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such pending list")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key without a reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def read_table(path, columns):
    """Columns of a CSV file with a one-line header, as float arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.strip() for name in lines[0].split(",")) != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(columns)}


def read_model(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such model run folder")
    return {name: read_table(folder / name, columns) for name, columns in MODEL_FILES.items()}


# Results

def merge_results(runs):
    """Values of every row, each from the last run that holds it.

    runs is a list of (run name, values), and values under the same name are taken together, as for one bench run
    at each corner in its own folder. A later run replaces all values of a row that it holds, so a row that a new
    bench version reran is never mixed with the old one.
    """
    grouped = {}
    for name, values in runs:
        grouped.setdefault(name, []).extend(values)
    results = {}
    for name, values in grouped.items():
        rows = {}
        for row, where, value, unit, netlist in values:
            rows.setdefault(row, {"run": name, "unit": unit, "levels": set(), "values": []})
            rows[row]["values"].append((where, value))
            rows[row]["levels"].add(netlist)
        results.update(rows)
    return results


def corner_of(where, corners):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in corners:
        raise DatasheetError(f"{where!r} names no corner of {', '.join(corners)}")
    return corner


def number(value):
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def corner_cell(entries):
    """Text of one corner's values: a range, with the sample count and any condition that is not the input."""
    values = [value for _, value in entries]
    notes, samples = [], 0
    for where, _ in entries:
        sigma = re.search(r"sigma of (\d+) samples", where)
        if sigma:
            notes.append(f"sigma, {sigma.group(1)} samples")
        elif re.search(r"sample \d+", where):
            samples += 1
        for condition in re.findall(r"\b([a-z]+)=(\S+)", where):
            if condition[0] != "vin":
                notes.append(f"{condition[0]} {condition[1]}")
    if samples:
        notes.append(f"{samples} samples")
    low, high = min(values), max(values)
    text = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    notes = list(dict.fromkeys(notes))
    return text + (f" ({', '.join(notes)})" if notes else "")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return ""


# Level of a row's figure by its bench. signoff labels every transistor row "schematic" while any cell of its
# bench is one, and the logic rows "configured".
BENCH_LEVELS = {
    "model": "model",
    "agreement": "model and transistors",
    "sequencer": "logic",
    "flow": "logic",
}
SIGNOFF_LEVELS = {"schematic": "schematic, CT core extracted"}


def row_level(spec, netlists):
    bench = spec.get("figure", "").split(".")[0]
    if bench in BENCH_LEVELS:
        return BENCH_LEVELS[bench]
    return ", ".join(sorted(SIGNOFF_LEVELS.get(netlist, netlist) for netlist in netlists))


def performance_rows(results, specs, corners):
    rows = []
    for name, result in results.items():
        if name not in specs:
            raise DatasheetError(f"row {name} has no [[spec]] in the configuration")
        spec = specs[name]
        by_corner = {corner: [] for corner in corners}
        for where, value in result["values"]:
            by_corner[corner_of(where, corners)].append((where, value))
        about = spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
        rows.append({
            "name": name,
            "about": about,
            "limit": limit_text(spec),
            "unit": spec.get("unit", result["unit"]),
            "cells": [corner_cell(by_corner[corner]) if by_corner[corner] else "" for corner in corners],
            "level": row_level(spec, result["levels"]),
            "run": result["run"],
        })
    return rows


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR}"})
    plt.close(figure)


def plot_spectrum(table, path, title, marks=()):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    positive = table["freq_hz"] > 0
    axis.semilogx(table["freq_hz"][positive], table["dbfs"][positive], linewidth=0.6)
    axis.axvline(loop.BAND, color="grey", linestyle="--", linewidth=0.8, label="band edge, 625 kHz")
    for frequency, label in marks:
        axis.axvline(frequency, color="tab:red", linestyle=":", linewidth=0.8, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_levels(table, path, title):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for tone in np.unique(table["tone_hz"]):
        chosen = table["tone_hz"] == tone
        order = np.argsort(table["level_dbfs"][chosen])
        axis.plot(table["level_dbfs"][chosen][order], table["sndr_db"][chosen][order], marker=".",
                  label=f"{tone / 1e3:.0f} kHz")
    axis.axhline(55.0, color="grey", linestyle="--", linewidth=0.8, label="55 dB")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 625 kHz (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


def plot_trim(tau, path):
    """b against RC before and after trim, from the loop design script."""
    rc = np.linspace(loop.RC_MIN, loop.RC_MAX, 135)
    ladder = loop.trim_ladder(tau)
    nominal = int(np.argmin([abs(loop.loop_b(a2_dac, 1.0, tau) / loop.B_TARGET - 1.0) for a2_dac in ladder]))
    untrimmed = [100 * (loop.loop_b(ladder[nominal], value, tau) / loop.B_TARGET - 1.0) for value in rc]
    trimmed = [100 * (loop.trimmed_b(value, tau, tau) / loop.B_TARGET - 1.0) for value in rc]
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.plot(rc, untrimmed, label=f"TRIM = {nominal} at every RC")
    axis.plot(rc, trimmed, label="TRIM from the summed count")
    for bound in (-100 * loop.B_TOLERANCE, 100 * loop.B_TOLERANCE):
        axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("RC against nominal")
    axis.set_ylabel("b against 0.4 (%)")
    axis.set_title("Loop coefficient b before and after trim (loop design script)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


def write_plots(model, out, model_run):
    out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(model["spectrum_worst.csv"], out / "datasheet_spectrum.png",
                  f"Output spectrum at the worst corner (model, {model_run})")
    plot_levels(model["sndr_levels.csv"], out / "datasheet_sndr.png",
                f"SNDR against input level (model, {model_run})")
    plot_spectrum(model["alias_spectrum.csv"], out / "datasheet_alias.png",
                  f"Tone at fs - 300 kHz, output spectrum (model, {model_run})",
                  marks=((ALIAS_OFFSET, "alias at 300 kHz"),))
    return ["datasheet_spectrum.png", "datasheet_sndr.png", "datasheet_alias.png"]


# Document

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for column, cell in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(lines) + "\n"


PORTS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V, -40 to 125 C"),
    ("INP, INN", "input", "signal, ±1 V differential full scale around VCM"),
    ("VREFP, VREFN", "input", "reference from the bench, 1.4 V and 0.4 V in run mode, V_RT apart in the test modes"),
    ("VCM", "input", "common mode from the bench, 0.9 V"),
    ("VTP, VTN", "input", "test voltage V_TEST of the RC test, tied to VCM otherwise"),
    ("IBIAS", "input", "10 uA from the chip's bias generator, sunk into an NMOS diode"),
    ("CLK", "input", "40 MHz clock, 50 % duty cycle"),
    ("RST_N", "input", "reset, active low"),
    ("MODE1, MODE0", "input", "mode, see below"),
    ("TRIM2 to TRIM0", "input", "C-DAC trim code, set from the RC-test count"),
    ("DOUT", "output", "bit stream, changes at CLK rise + t_d (about 3 ns), read on the falling edge"),
    ("COUNT7 to COUNT0, DONE", "output", "summed RC-test count and its flag"),
]

MODES = [
    ("00", "run", "Both integrators are held at zero for 32 cycles after reset, then the loop closes and DOUT "
                  "carries the conversion. The first loop bit is read in cycle 33."),
    ("01", "RC test", "The loop is opened, y1 is precharged to V_TEST for 64 cycles, and a forced DAC bit at the "
                      "reduced reference ramps it back until the comparator trips. The test repeats with the other "
                      "polarity, and COUNT holds the sum when DONE rises."),
    ("10", "impulse test", "After the same hold the sequencer forces one cycle of bit 1 on both DACs, so that x2 "
                           "shows the loop filter's pulse response."),
    ("11", "reset", "Both integrators are held at zero."),
]


def trim_rows(tau):
    table = loop.trim_table(tau)
    ladder = loop.trim_ladder(tau)
    rows, start = [], 0
    counts = sorted(table)
    for index, count in enumerate(counts):
        last = index == len(counts) - 1
        if last or table[counts[index + 1]] != table[count]:
            code = table[count]
            span = f"{start} to {count}" if count != start else f"{start}"
            rows.append((span, code, f"{ladder[code]:.4f}", f"{ladder[code] * loop.CF2 * 1e15:.1f}"))
            start = count + 1
    return rows


PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow NMOS and fast PMOS",
                 "fs": "fast NMOS and slow PMOS"}


def corner_sentence(tables):
    words = []
    for corner in tables:
        process = PROCESS_WORDS.get(corner.get("process"), corner.get("process"))
        text = f"{corner['name']} ({process} transistors, {number(corner['vdd'])} V, {number(corner['temp'])} C"
        if corner.get("res"):
            text += f", {corner['res']} R and C" if corner.get("res") == corner.get("cap") else \
                f", {corner['res']} R, {corner.get('cap')} C"
        words.append(text + ")")
    return spoken_list(words)


def spoken_list(words):
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def paragraphs(lines, width=112):
    """Wraps each plain paragraph, leaving tables, directives and list items as they are."""
    out = []
    for line in lines:
        if len(line) > width and not line.startswith((" ", ".. ", "*")) and "\n" not in line:
            out.append(textwrap.fill(line, width))
        else:
            out.append(line)
    return out


def render(context):
    tau = 0.5 + loop.T_D / loop.PERIOD
    nominal = 2 * loop.ramp_count(1.0, tau)
    lowest, highest = (2 * loop.ramp_count(rc, tau) for rc in (loop.RC_MIN, loop.RC_MAX))
    table = loop.trim_table(tau)
    corners = context["corners"]
    runs = context["runs"]
    run_label = {name: str(index + 1) for index, name in enumerate(runs)}
    items = context["report"]["items"]
    met = sum(1 for item in items if item["status"] == "pass")

    text = [
        f".. Generated by {GENERATOR} from the runs named below. Edit the generator, not this file.",
        "",
        "Olesig datasheet",
        "================",
        "",
        "Olesig is a second-order, 1-bit delta-sigma modulator for current sensing, in SKY130. It converts a "
        "625 kHz band at a 40 MHz clock (OSR 32) from a ±1 V differential input, and works from 1.62 to 1.98 V and "
        "-40 to 125 C. The first integrator is active-RC, so the input is a 125 kOhm resistor and the sampling "
        "happens inside the loop, where its errors are shaped. This also filters the input before it is sampled. "
        "The second integrator is switched-capacitor, and a 3-bit trim of its DAC capacitor corrects the spread "
        "of the RC product. The reference, the common mode and the clock come from the bench.",
        "",
        "Ports",
        "-----",
        "",
        list_table(("Port", "Direction", "Function"), PORTS, (22, 12, 66)),
        "Modes",
        "-----",
        "",
        "MODE is read at reset and whenever it changes, and each change restarts the hold.",
        "",
        list_table(("MODE", "Name", "Operation"), MODES, (10, 16, 74)),
        "RC test and trim",
        "----------------",
        "",
        "The RC test measures the product of R_pre (with its switch) and C_int. y1 is precharged to V_TEST "
        f"({loop.V_TEST} V) and then ramped back by the R-DAC at the reduced reference V_RT ({loop.V_RT * 1e3:.0f} mV), "
        "so each ramp lasts V_TEST R C / (V_RT T) cycles. The comparator offset speeds one ramp and slows the other, "
        f"so it cancels in the sum. A part at nominal RC reads a sum of {nominal}, and the sum runs from {lowest} at "
        f"RC {loop.RC_MIN} of nominal to {highest} at RC {loop.RC_MAX}. The count stops at 255 as a time-out.",
        "",
        "Production sets TRIM from the summed count with the table below. Each code scales the C-DAC so that the "
        f"loop's b = a1 c1 / a2 stays within {100 * loop.B_TOLERANCE:.0f} % of {loop.B_TARGET:.1f} over RC {loop.RC_MIN} to "
        f"{loop.RC_MAX}. For example, a count of {nominal} gives code {table[nominal]}.",
        "",
        list_table(("Summed count", "TRIM", "a2'", "C-DAC (fF)"), trim_rows(tau), (30, 15, 25, 30)),
        "The plot shows b over the RC range with one code for every part and with the code that each part's count "
        "selects, from the loop design script at the design's loop delay. The steps come from the count's rounding.",
        "",
        ".. image:: datasheet_trim.png",
        "",
        "Performance",
        "-----------",
        "",
        f"The corners are {corner_sentence(context['corner_tables'])}. Mismatch samples use fixed seeds. The "
        "Level column says where each figure comes from. Transistor rows simulate the extracted CT integrator "
        "(capacitance only) with the schematics of the other cells, which signoff labels schematic. Rows of level "
        "model come from the real-number model with parameters from short characterisations of the same netlists "
        "at the corner, the agreement rows set a transistor conversion beside the model, and logic rows come from "
        "the sequencer's RTL and its routed netlist.",
        "",
        f"The {runs[0]} ended SIGNOFF {context['report']['verdict']}, with {met} of its {len(items)} rows met. "
        "What is not met is listed at the end.",
        "",
        list_table(("Row", "What it measures", "Limit", "Unit", *corners, "Level", "Run"),
                   [(row["name"], row["about"], row["limit"], row["unit"], *row["cells"], row["level"],
                     run_label[row["run"]]) for row in context["rows"]],
                   (12, 26, 8, 6, *([10] * len(corners)), 8, 4)),
        "The runs:",
        "",
        *[f"{run_label[name]}. {name}" for name in runs],
        "",
    ]

    power = context["power"]
    text += [
        "Power",
        "-----",
        "",
        power_sentence(power),
        "",
        "Spectra",
        "-------",
        "",
    ]
    if context["plots"]:
        text += [
            f"These plots come from the real-number model ({context['model_run']}). The worst corner is the one "
            "with the lowest peak SNDR.",
            "",
            *[f".. image:: {plot}\n" for plot in context["plots"]],
        ]
    else:
        text += ["The real-number model, which carries the spectra and the alias rejection, is not built yet.", ""]

    text += [
        "Layout",
        "------",
        "",
        "The CT integrator is drawn: OTA, resistors, capacitors and DAC switches, 271.7 um by 497.8 um.",
        "",
        ".. image:: ct_integrator_layout.png",
        "   :width: 40%",
        "",
        "Not met",
        "-------",
        "",
        "Every row below is on the sign-off's pending list, with its best figure and its reason.",
        "",
        list_table(("Item", "Reason"), context["pending"], (25, 75)),
    ]
    return "\n".join(paragraphs(text)) + "\n"


def power_sentence(power):
    """Power at each input level of the power row, from (where, value) pairs."""
    if not power:
        return "No run has measured the power yet."
    values = [value for _, value in power]
    levels = [re.search(r"vin=(\S+)", where) for where, _ in power]
    text = (f"The modulator takes at most {max(values):.2f} mW at 1.8 V and tt, reference and bias currents included, "
            f"over the 200-cycle conversion window ({spoken_list([f'{value:.3f}' for value in values])} mW")
    if all(levels):
        inputs = [float(level.group(1)) for level in levels]
        text += f" at {spoken_list(['0' if vin == 0 else f'{vin:+g}' for vin in inputs])} of full scale"
    return text + "). The limit is 7 mW."


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=pathlib.Path, required=True,
                        help="report.json of a signoff run, with its spec/values.csv beside it")
    parser.add_argument("--report-run", required=True, help="name of that run, as the datasheet gives it")
    parser.add_argument("--values", nargs=2, action="append", default=[], metavar=("RUN", "CSV"),
                        help="spec/values.csv of a later signoff sim run and the run's name; its rows replace the report's")
    parser.add_argument("--model", type=pathlib.Path, help="run folder of the model bench")
    parser.add_argument("--model-run", help="name of the model run")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "olesig.toml")
    parser.add_argument("--pending", type=pathlib.Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder of datasheet.rst and its plots")
    args = parser.parse_args(argv)
    if args.model and not args.model_run:
        parser.error("--model needs --model-run")
    return args


def build(args):
    report = read_report(args.report)
    runs = [(args.report_run, read_values(args.report.parent / "spec" / "values.csv"))]
    runs += [(name, read_values(path)) for name, path in args.values]
    corner_tables, specs = read_configuration(args.config)
    corners = [corner["name"] for corner in corner_tables]
    results = merge_results(runs)
    power = results["power"]["values"] if "power" in results else []
    model = read_model(args.model) if args.model else None
    context = {
        "report": report,
        "runs": list(dict.fromkeys(name for name, _ in runs)),
        "corners": corners,
        "corner_tables": corner_tables,
        "rows": performance_rows(results, specs, corners),
        "power": power,
        "pending": read_pending(args.pending),
        "model_run": args.model_run,
        "plots": write_plots(model, args.out, args.model_run) if model else [],
    }
    args.out.mkdir(parents=True, exist_ok=True)
    plot_trim(0.5 + loop.T_D / loop.PERIOD, args.out / "datasheet_trim.png")
    (args.out / "datasheet.rst").write_text(render(context))
    return context


def main(argv=None):
    args = parse_arguments(argv)
    try:
        build(args)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet = {args.out / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
