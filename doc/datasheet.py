import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from simmer import MeasurementError, noise, raw, wake  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
PLOT_SPAN = (1e9, 4e9)
BAND = (2.400e9, 2.4835e9)
SPAN_TOLERANCE = 1e6
PLOT_INCHES = (8, 5)
PLOT_DPI = 100
WAKE_PLOT_SPAN_US = 1.6
CLOCK_FREQUENCY = 32e6
WAKE_COMPARE_CORNERS = ("tt", "ss_cold")
LISTEN_OPTIONS = ["--interval", "1e-3", "--window", "16e-6", "--count", "10000", "--seed", "1"]

# benches whose figures are not a simulation of the cells that signoff gives them
BENCH_SOURCES = {
    "envelope": "model",
    "model": "model against extracted layout",
    "rules": "drawn layout",
    "logic": "RTL and gate netlist",
    "flow": "routed layout",
}

LISTEN_FIGURES = {
    "energy_per_window_nj": ("Energy a window", "nJ"),
    "mean_current_ua": ("Mean supply current", "uA"),
    "waking_share": ("Share of the on-time spent waking", ""),
    "wake_mean_us": ("Mean wake-up", "us"),
    "wake_longest_us": ("Longest wake-up", "us"),
}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    name: str
    folder: Path | None
    command: str
    commit: str

    def shown_folder(self):
        return shown_path(self.folder) if self.folder else "none, printed to doc/datasheet.py"


@dataclass
class SignoffRun(Run):
    configuration: dict
    report: dict
    values: list


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def require_file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def number(value, digits=4):
    """A value to the given significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{value:.{places}f}"


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# run files

def read_values(path):
    path = require_file(path)
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: '{text}' is not a number") from None
            if not math.isfinite(value) or not row or not where or not netlist:
                raise DatasheetError(f"{path}, line {line}: a field is empty or the value is not finite")
            values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_json(path):
    path = require_file(path)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_printed(path, names=()):
    """The name = value lines that a bench printed, with each of names required."""
    path = require_file(path)
    printed = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = '{text}' is not a number") from None
        if name in printed and printed[name] != value:
            raise DatasheetError(f"{path} prints {name} twice, as {printed[name]:g} and {value:g}")
        printed[name] = value
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return printed


def load_configuration(path):
    """Corners, benches and rows of a signoff configuration and the files it includes."""
    path = require_file(path)
    try:
        with path.open("rb") as handle:
            content = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "bench": [], "spec": []}
    includes = content.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_configuration(ROOT / include)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += [dict(entry, origin=path.name) for entry in content.get(key, [])]
    return merged


def load_signoff_run(folder, name, commit):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the run folder {folder} is missing")
    report = read_json(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    if "name" not in report:
        raise DatasheetError(f"{folder / 'report.json'} names no configuration")
    configuration = load_configuration(ROOT / "signoff" / f"{report['name']}.toml")
    rows = {spec["name"] for spec in configuration["spec"]}
    unknown = sorted({value.row for value in values} - rows)
    if unknown:
        raise DatasheetError(f"rows {', '.join(unknown)} of {folder}/spec/values.csv are not in "
                             f"signoff/{report['name']}.toml")
    command = f"signoff run signoff/{report['name']}.toml"
    return SignoffRun(name, folder, command, commit, configuration, report, values)


def corners(run):
    return {corner["name"]: corner for corner in run.configuration["corner"]}


def bench_folder(run, bench, where):
    """The folder of one bench run; 'tt sample 3' is tt_sample_3 and 'tt temp=85' is tt_temp_85."""
    return run.folder / "spec" / bench / re.sub(r"[ =]+", "_", where)


def only_folder(run, bench):
    """The folder of a bench that runs once, whatever its corner is called."""
    parent = run.folder / "spec" / bench
    if not parent.is_dir():
        raise DatasheetError(f"{parent} is missing")
    folders = sorted(path for path in parent.glob("*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{parent} holds {len(folders)} run folders, not one")
    return folders[0]


def corner_figures(run, bench, names, filename="command.log"):
    return {corner: read_printed(bench_folder(run, bench, corner) / filename, names) for corner in corners(run)}


# sources

def cells_source(path):
    text = require_file(path).read_text()
    return "extracted layout" if re.search(r"^\* \S+, extracted by Magic$", text, re.M) else "schematic"


def source(run, bench, wheres):
    return BENCH_SOURCES[bench] if bench in BENCH_SOURCES else simulated_source(run, bench, wheres)


def simulated_source(run, bench, wheres):
    sources = {cells_source(bench_folder(run, bench, where) / "cells.spice") for where in wheres}
    if len(sources) != 1:
        raise DatasheetError(f"the runs of bench {bench} in {run.folder} mix {' and '.join(sorted(sources))}")
    return sources.pop()


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cells_note(runs):
    sentences = []
    for run in runs:
        extracted, schematic = set(), set()
        for path in (run.folder / "spec").glob("*/*/cells.spice"):
            for name, how in re.findall(r"^\* (\S+)(, extracted by Magic)?$", path.read_text(), re.M):
                (extracted if how else schematic).add(name)
        if not extracted:
            raise DatasheetError(f"no bench of {run.folder} holds an extracted cell")
        own = sorted(name for name in schematic - extracted if not name.startswith("sg13g2_"))
        kit = sorted(name for name in schematic - extracted if name.startswith("sg13g2_"))
        parts = [f"{listing(sorted(extracted))} {'is' if len(extracted) == 1 else 'are'} extracted"]
        if own:
            parts.append(f"{listing(own)} {'is a schematic' if len(own) == 1 else 'are schematics'}")
        if kit:
            parts.append(f"the {len(kit)} kinds of the kit's standard cells that it uses are the kit's schematics")
        sentences.append(f"In the benches of run {run.name}, {listing(parts)}.")
    return " ".join(sentences)


# rows

def margin(value, minimum, maximum):
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    if not margins:
        raise DatasheetError("a row with neither min nor max has no worst value")
    return min(margins)


def worst(values, minimum=None, maximum=None):
    """The value of least margin to the row's limits; the first of equal ones."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    return min(values, key=lambda value: margin(value.value, minimum, maximum))


def limit_text(spec, unit):
    minimum, maximum = spec.get("min"), spec.get("max")
    if minimum is not None and maximum is not None:
        text = f"{minimum:g} to {maximum:g}"
    elif minimum is not None:
        text = f"at least {minimum:g}"
    else:
        text = f"at most {maximum:g}"
    return f"{text} {unit}".strip()


def typical_text(values, unit):
    typical = [value for value in values if value.where == "tt" or
               (value.where.startswith("tt ") and "sample" not in value.where)]
    if len(typical) == 1:
        return quantity(typical[0].value, unit)
    samples = [value.value for value in values if "sample" in value.where]
    if samples:
        return f"{len(samples)} samples, {number(min(samples))} to {quantity(max(samples), unit)}"
    return "not run at tt"


def status(run, name, stretch):
    items = {item["name"]: item for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    if name in items:
        item = items[name]
        word = {"pass": "met", "fail": "missed"}.get(item.get("status"))
        if word is None:
            raise DatasheetError(f"report.json of {run.folder} gives row {name} the status {item.get('status')}")
        return word + (", pending" if item.get("pending") else "")
    if stretch:
        for note in run.report.get("checks", {}).get("spec", {}).get("notes", []):
            match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if match:
                return f"{match.group(1)} (stretch)"
    raise DatasheetError(f"report.json of {run.folder} gives no status for row {name}")


def row_tables(runs):
    specification, project = [], []
    for run in runs:
        for spec in run.configuration["spec"]:
            name = spec["name"]
            values = [value for value in run.values if value.row == name]
            if not values:
                items = run.report.get("checks", {}).get("spec", {}).get("items", [])
                reason = next((item.get("text") for item in items if item["name"] == name), "")
                raise DatasheetError(f"{run.folder}/spec/values.csv holds no value for row {name}"
                                     + (f" (report.json: {reason})" if reason else ""))
            unit = spec.get("unit", values[0].unit)
            bench = spec["figure"].split(".")[0]
            if bench in {entry["name"] for entry in run.configuration["bench"]}:
                row_source = source(run, bench, [value.where for value in values])
            else:
                # a cell figure such as lna_core.area_um2
                row_source = "drawn layout"
            chosen = worst(values, spec.get("min"), spec.get("max"))
            judged = run.report.get("figures", {}).get(f"spec.{name}")
            if judged is None:
                raise DatasheetError(f"report.json of {run.folder} gives no figure spec.{name}")
            if not math.isclose(judged, chosen.value, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"row {name}: the worst of values.csv is {chosen.value:g} at {chosen.where}, "
                                     f"but report.json of {run.folder} gives {judged:g}")
            label = spec.get("about", name)
            cells = [
                label[0].upper() + label[1:],
                limit_text(spec, unit),
                typical_text(values, unit),
                quantity(chosen.value, unit),
                chosen.where,
                row_source,
                run.name,
                status(run, name, spec.get("stretch", False)),
            ]
            (specification if spec["origin"].endswith(".limits.toml") else project).append(cells)
    header = ["Row", "Limit", "Typical", "Worst", "Worst at", "Source", "Run", "Status"]
    return table(header, specification), table(header, project)


def corners_table(run):
    rows = []
    for name, corner in corners(run).items():
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        rows.append([name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Process", "vdd", "Temperature", "res, cap, hbt"], rows)


def runs_table(runs):
    rows = []
    for run in runs:
        verdict = f"SIGNOFF {run.report['verdict']}" if isinstance(run, SignoffRun) else "no verdict"
        rows.append([run.name, f"`{run.command}`", run.shown_folder(), run.commit, verdict])
    return table(["Run", "Command", "Folder", "Commit", "Verdict"], rows)


# area

def area_table(whole, core):
    core_area = core.report.get("figures", {}).get("lna_core.area_um2")
    if core_area is None:
        raise DatasheetError(f"{core.folder / 'report.json'} gives no lna_core.area_um2")
    flow_folder = only_folder(whole, "flow")
    flow = read_printed(flow_folder / "command.log", ["cells", "cell_area_um2", "core_area_um2", "die_area_um2"])
    flow_source = BENCH_SOURCES["flow"]
    rows = [
        ["lna_core, drawn", quantity(core_area, "um2"), "drawn layout", core.name],
        [f"wake_seq, {flow['cells']:.0f} standard cells", quantity(flow["cell_area_um2"], "um2"), flow_source,
         whole.name],
        ["wake_seq, core of the flow's floorplan", quantity(flow["core_area_um2"], "um2"), flow_source, whole.name],
        ["wake_seq, die of the flow's floorplan", quantity(flow["die_area_um2"], "um2"), flow_source, whole.name],
    ]
    return table(["Block", "Area", "Source", "Run"], rows)


# wake-up

def wake_compare_folders(run, bench):
    parent = run.folder / "spec" / bench
    found = {path.name: path for path in sorted(parent.glob("*")) if path.is_dir()} if parent.is_dir() else {}
    missing = [corner for corner in WAKE_COMPARE_CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"{parent} holds no run at {', '.join(missing)}")
    order = list(WAKE_COMPARE_CORNERS) + sorted(set(found) - set(WAKE_COMPARE_CORNERS))
    return {corner: found[corner] for corner in order}


def fast_charge_cycles(folder):
    path = require_file(folder / "wake.sp")
    found = re.findall(r"^\.param fc_cycles=(\d+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path} sets fc_cycles {len(found)} times, not once")
    return int(found[0])


def single(settings, what):
    settings = set(settings)
    if len(settings) != 1:
        raise DatasheetError(f"{what} differ: {', '.join(str(setting) for setting in sorted(settings))}")
    return settings.pop()


def compare_cycles(compare, bench):
    return single([fast_charge_cycles(folder) for folder in wake_compare_folders(compare, bench).values()],
                  f"the fc_cycles of the {bench} bench in {compare.folder}")


def compare_source(compare):
    return single([source(compare, bench, WAKE_COMPARE_CORNERS) for bench in ("wake", "wake_off")],
                  f"the sources of the wake and wake_off benches in {compare.folder}")


def model_cycles(whole):
    cycles = []
    for corner in corners(whole):
        path = bench_folder(whole, "envelope", corner) / "model_parameters.json"
        parameters = read_json(path)
        if not isinstance(parameters.get("fast_charge_cycles"), int):
            raise DatasheetError(f"{path} gives no fast_charge_cycles")
        cycles.append(parameters["fast_charge_cycles"])
    return single(cycles, f"the fast_charge_cycles of the envelope bench's parameters in {whole.folder}")


def wake_table(whole, compare):
    signoff = corner_figures(whole, "wake", ["wake_us"])
    model = corner_figures(whole, "envelope", ["wake_us", "wake_off_us"])
    on_folders, off_folders = wake_compare_folders(compare, "wake"), wake_compare_folders(compare, "wake_off")
    on = {corner: read_printed(folder / "command.log", ["wake_us"]) for corner, folder in on_folders.items()}
    off = {corner: read_printed(folder / "command.log", ["wake_us"]) for corner, folder in off_folders.items()}

    # fast-charge settings of every run
    signoff_cycles = single([fast_charge_cycles(bench_folder(whole, "wake", corner)) for corner in corners(whole)],
                            f"the fc_cycles of the wake bench in {whole.folder}")
    on_cycles, off_cycles = compare_cycles(compare, "wake"), compare_cycles(compare, "wake_off")
    if off_cycles != 0:
        raise DatasheetError(f"the wake_off bench in {compare.folder} sets fc_cycles to {off_cycles}, not 0")

    def transistor(figures, corner):
        return quantity(figures[corner]["wake_us"], "us") if corner in figures else "not run"

    rows = []
    for corner in corners(whole):
        rows.append([corner, quantity(signoff[corner]["wake_us"], "us"), transistor(on, corner),
                     transistor(off, corner), quantity(model[corner]["wake_us"], "us"),
                     quantity(model[corner]["wake_off_us"], "us")])
    wake_source = source(whole, "wake", list(corners(whole)))
    header = [
        "Corner",
        f"On, {wake_source} ({whole.name})",
        f"On, {compare_source(compare)} ({compare.name})",
        f"Off, {compare_source(compare)} ({compare.name})",
        f"On, model ({whole.name})",
        f"Off, model ({whole.name})",
    ]
    note = (f"The wake bench of run {whole.name} sets fc_cycles to {signoff_cycles}. Run {compare.name} holds the "
            f"wake bench with fc_cycles of {on_cycles} and the wake_off bench with fc_cycles of 0, at "
            f"{listing(list(off))} only. The model's columns come from the envelope bench at each corner, with "
            f"fc_cycles of {model_cycles(whole)} and with fast charge off.")
    return table(header, rows) + "\n\n" + note


def wake_plot(compare):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    colours = {"tt": "tab:blue", "ss_cold": "tab:red"}
    for bench, style, label in (("wake", "-", "fast charge on"), ("wake_off", "--", "fast charge off")):
        folders = wake_compare_folders(compare, bench)
        for corner in WAKE_COMPARE_CORNERS:
            path = require_file(folders[corner] / "wake.raw")
            # Runs made before the held copy had a deck of its own hold both copies in wake.raw.
            held_path = folders[corner] / "wake_held.raw"
            if not held_path.exists():
                held_path = path
            try:
                vectors = raw.load(path, ["time", "v(rfout)", "v(en)"])
                held_vectors = raw.load(held_path, ["time", "v(rfout_held)"])
                measured = wake.envelope(vectors["time"], vectors["v(rfout)"])
                held = wake.envelope(held_vectors["time"], held_vectors["v(rfout_held)"])
            except MeasurementError as error:
                raise DatasheetError(f"{path}: {error}") from None
            enable = vectors["v(en)"]
            rising = np.flatnonzero((enable[:-1] < enable.max() / 2) & (enable[1:] >= enable.max() / 2))
            if len(rising) != 1:
                raise DatasheetError(f"{path}: en rises {len(rising)} times, not once")
            enable_time = vectors["time"][rising[0] + 1]
            level = np.mean(held.amplitude[-wake.REFERENCE_PERIODS:])
            relative = 20 * np.log10(np.maximum(measured.amplitude, 1e-12) / level)
            shown = (measured.time >= enable_time - 0.1e-6) & \
                (measured.time <= enable_time + WAKE_PLOT_SPAN_US * 1e-6)
            axes.plot((measured.time[shown] - enable_time) * 1e6, relative[shown], style,
                      color=colours.get(corner), linewidth=1.2, label=f"{corner}, {label}")
    axes.axhspan(-wake.WINDOW_DB, wake.WINDOW_DB, color="0.85", label="within 1 dB")
    axes.set_xlim(-0.1, WAKE_PLOT_SPAN_US)
    axes.set_ylim(-20, 4)
    axes.set_xlabel("time after en, us")
    axes.set_ylabel("output envelope over settled value, dB")
    axes.set_title(f"Wake-up envelope, run {compare.name}, commit {compare.commit}, {compare_source(compare)}",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    return finish(figure)


# supply

def supply_table(whole):
    rows, wheres, missing = [], [], []
    for name, corner in corners(whole).items():
        temperature = f"{corner['temp']:g}"
        where = next((where for where in (name, f"{name} temp={temperature}")
                      if bench_folder(whole, "supply", where).is_dir()), None)
        if where is None:
            missing.append(f"{name} at {temperature} C")
            continue
        folder = bench_folder(whole, "supply", where)
        wheres.append(where)
        printed = read_printed(folder / "run.log", ["peak_supply_ma", "power_mw"])
        settled = printed["power_mw"] / corner["vdd"]
        rows.append([name, f"{corner['vdd']:.2f} V", f"{temperature} C", quantity(printed["peak_supply_ma"], "mA"),
                     quantity(settled, "mA"), number(printed["peak_supply_ma"] / settled, 3)])
    if "tt" not in {row[0] for row in rows}:
        raise DatasheetError(f"{whole.folder}/spec/supply holds no run at tt")
    text = table(["Corner", "vdd", "Temperature", "Peak", "Settled", "Peak over settled"], rows)
    text += (f"\n\nFrom the supply bench of run {whole.name}, {source(whole, 'supply', wheres)}, with the sequencer "
             f"as the kit's standard cells. The settled current is the power over vdd.")
    if missing:
        text += (f" Run {whole.name} holds no supply run at {' or '.join(missing)}, so no peak is given there. "
                 f"Its rows need the supply bench at 85 C and, for power, at tt.")
    return text


# sequencer

def sequencer_counts():
    path = require_file(ROOT / "rtl" / "wake_seq.sv")
    text = path.read_text()
    counts = {}
    for name in ("FAST_CHARGE_MINIMUM", "SETTLE_CYCLES", "RESISTOR_WAIT_CYCLES"):
        found = re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise DatasheetError(f"{path} gives {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    return counts


def ready_cycles(fc_cycles, counts):
    """Cycles from bias_en to ready, as rtl/wake_seq.sv counts them."""
    if fc_cycles < counts["FAST_CHARGE_MINIMUM"]:
        return counts["RESISTOR_WAIT_CYCLES"]
    return fc_cycles + counts["SETTLE_CYCLES"]


def ready_after_enable(fc_cycles, counts):
    """Earliest and latest time from en to ready, s.

    bias_en rises on the second gated clock edge after en, and the first edge comes
    within one period of en, so each time spans one period.
    """
    period = 1 / CLOCK_FREQUENCY
    cycles = ready_cycles(fc_cycles, counts)
    return (cycles + 1) * period, (cycles + 2) * period


def modes_table(counts):
    period = 1 / CLOCK_FREQUENCY
    minimum = counts["FAST_CHARGE_MINIMUM"]
    rows = [["0", "off"]]
    if minimum > 1:
        rows.append([f"1 to {minimum - 1}", f"1 to {minimum - 1} cycles, {number(period * 1e9, 3)} to "
                     f"{number((minimum - 1) * period * 1e9, 3)} ns"])
    rows += [[str(cycles), f"{cycles} cycles, {number(cycles * period * 1e9, 3)} ns"] for cycles in range(minimum, 16)]
    for row in rows:
        fc_cycles = int(row[0].split()[0])
        cycles = ready_cycles(fc_cycles, counts)
        early, late = ready_after_enable(fc_cycles, counts)
        row += [f"{cycles} cycles, {number(cycles * period * 1e6, 3)} us",
                f"{number(early * 1e6, 4)} to {number(late * 1e6, 4)} us"]
    text = table(["fc_cycles", "Fast charge", "Ready after bias_en", "Ready after en"], rows)
    return text + (f"\n\nThis table is computed by doc/datasheet.py from the counts of rtl/wake_seq.sv "
                   f"(FAST_CHARGE_MINIMUM {minimum}, SETTLE_CYCLES {counts['SETTLE_CYCLES']}, "
                   f"RESISTOR_WAIT_CYCLES {counts['RESISTOR_WAIT_CYCLES']}) and a clock of "
                   f"{CLOCK_FREQUENCY / 1e6:g} MHz, not from a simulation.")


def ready_check(whole, compare, counts):
    sentences = []
    for run, bench, corner_names in ((whole, "wake", list(corners(whole))),
                                     (compare, "wake_off", list(wake_compare_folders(compare, "wake_off")))):
        measured, settings = {}, set()
        for corner in corner_names:
            folder = bench_folder(run, bench, corner)
            fc_cycles = fast_charge_cycles(folder)
            ready = read_printed(folder / "command.log", ["ready_after_us"])["ready_after_us"]
            early, late = ready_after_enable(fc_cycles, counts)
            if not early * 1e6 <= ready <= late * 1e6:
                raise DatasheetError(f"{folder}: ready rises {ready:g} us after en with fc_cycles of {fc_cycles}, "
                                     f"outside the {early * 1e6:g} to {late * 1e6:g} us that the counts give")
            measured[corner] = ready
            settings.add(fc_cycles)
        if len(settings) != 1:
            raise DatasheetError(f"the {bench} runs of {run.name} differ in fc_cycles")
        shown = {number(value) for value in measured.values()}
        if len(shown) == 1 and len(measured) > 1:
            listed = f"{shown.pop()} us at each of {listing(list(measured))}"
        else:
            listed = listing([f"{number(value)} us at {corner}" for corner, value in measured.items()])
        sentences.append(f"with fc_cycles of {settings.pop()}, {listed} ({bench} bench of run {run.name}, "
                         f"{source(run, bench, corner_names)})")
    return ("In the transistor runs ready rose inside the computed span after en: " + "; ".join(sentences) + ".")


# model

def model_table(whole):
    own = corner_figures(whole, "envelope", ["gain_db", "nf_db", "s11_max_db"])
    compared = corner_figures(whole, "model", ["wake_error_us", "model_wake_us", "transistor_wake_us",
                                               "speed_ratio"])
    rows = []
    for corner in corners(whole):
        rows.append([corner, quantity(own[corner]["gain_db"], "dB"), quantity(own[corner]["nf_db"], "dB"),
                     quantity(own[corner]["s11_max_db"], "dB"), quantity(compared[corner]["model_wake_us"], "us"),
                     quantity(compared[corner]["transistor_wake_us"], "us"),
                     quantity(compared[corner]["wake_error_us"], "us"),
                     number(compared[corner]["speed_ratio"], 3)])
    header = ["Corner", "Gain at 2.44 GHz", "NF", "S11, greatest in the band", "Wake-up, model",
              "Wake-up, transistors", "Difference", "Speed over transistors"]
    transistor_source = simulated_source(whole, "model", list(corners(whole)))
    return table(header, rows) + (
        f"\n\nGain, NF and S11 come from the envelope bench, the wake-up times from the model bench, both of run "
        f"{whole.name} with fc_cycles of {model_cycles(whole)}. The model bench runs the model and the transistors ({transistor_source}) "
        f"at the same corner, and its speed is the ratio of their CPU times.")


def listen_run(whole, commit):
    parameters = require_file(bench_folder(whole, "envelope", "tt") / "model_parameters.json")
    command = [sys.executable, "-m", "simmer.model", "listen", str(parameters)] + LISTEN_OPTIONS
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"the listen run on {parameters} failed: {result.stderr.strip()}")
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise DatasheetError(f"the listen run printed '{line}', which is not a figure")
        printed[match.group(1)] = float(match.group(2))
    shown = " ".join(["python3 -m simmer.model listen", shown_path(parameters)] + LISTEN_OPTIONS)
    return Run("listen", None, shown, commit), printed


def listen_table(listen, printed, whole):
    names = []
    for name in printed:
        stem = re.sub(r"_fast_charge_(on|off)$", "", name)
        if stem == name:
            raise DatasheetError(f"the listen run printed {name}, for neither fast charge on nor off")
        if stem not in names:
            names.append(stem)
    rows = []
    for stem in names:
        label, unit = LISTEN_FIGURES.get(stem, (stem, ""))
        cells = [label]
        for state in ("on", "off"):
            key = f"{stem}_fast_charge_{state}"
            if key not in printed:
                raise DatasheetError(f"the listen run printed no {key}")
            cells.append(quantity(printed[key], unit))
        rows.append(cells)
    interval, window, count, seed = LISTEN_OPTIONS[1::2]
    return table(["Figure", "Fast charge on", "Fast charge off"], rows) + (
        f"\n\n{count} windows of {float(window) * 1e6:g} us every {float(interval) * 1e3:g} ms at tt, seed {seed}, "
        f"from run {listen.name} on the model's parameters from the envelope bench of run {whole.name} (model).")


# plots

def finish(figure):
    import matplotlib.pyplot as pyplot

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    pyplot.close(figure)
    return buffer.getvalue()


def span_mask(frequency, path):
    low, high = PLOT_SPAN
    if frequency.size < 2 or frequency.min() > low + SPAN_TOLERANCE or frequency.max() < high - SPAN_TOLERANCE:
        where = (f"a single point at {frequency[0] / 1e9:g} GHz" if frequency.size == 1 else
                 f"{frequency.size} points from {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz")
        raise DatasheetError(f"{path} holds {where}, so no curve from {low / 1e9:g} to {high / 1e9:g} GHz "
                             f"can be drawn")
    return (frequency >= low - SPAN_TOLERANCE) & (frequency <= high + SPAN_TOLERANCE)


def corner_colours(names):
    palette = ["tab:green", "tab:blue", "tab:red", "tab:orange", "tab:purple", "tab:brown", "tab:grey"]
    return {name: palette[index % len(palette)] for index, name in enumerate(names)}


def limit_of(run, row, key):
    for spec in run.configuration["spec"]:
        if spec["name"] == row and key in spec:
            return spec[key]
    raise DatasheetError(f"the configuration of run {run.name} has no {key} for row {row}")


def sparameters_plot(whole):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import skrf

    figure, (gain_axes, match_axes) = pyplot.subplots(1, 2, figsize=PLOT_INCHES, dpi=PLOT_DPI)
    colours = corner_colours(list(corners(whole)))
    for corner in corners(whole):
        path = require_file(bench_folder(whole, "sparam", corner) / "simmer_wake.s2p")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            # scikit-rf raises many kinds of error on a bad file
            raise DatasheetError(f"{path}: {error}") from None
        mask = span_mask(network.f, path)
        gigahertz = network.f[mask] / 1e9
        gain_axes.plot(gigahertz, network.s_db[mask, 1, 0], color=colours[corner], linewidth=1.2, label=corner)
        match_axes.plot(gigahertz, network.s_db[mask, 0, 0], color=colours[corner], linewidth=1.2, label=corner)
    for axes, name, limit in ((gain_axes, "S21", limit_of(whole, "s21", "min")),
                              (match_axes, "S11", limit_of(whole, "s11", "max"))):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
        axes.axhline(limit, color="black", linestyle=":", linewidth=1, label="limit in the band")
        axes.set_xlim(PLOT_SPAN[0] / 1e9, PLOT_SPAN[1] / 1e9)
        axes.set_xlabel("frequency, GHz")
        axes.set_ylabel(f"{name}, dB")
        axes.grid(True, linewidth=0.3)
    gain_axes.legend(fontsize=8)
    figure.suptitle(f"S-parameters, run {whole.name}, commit {whole.commit}, "
                    f"{source(whole, 'sparam', list(corners(whole)))}", fontsize=10)
    return finish(figure)


def noise_plot(whole):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    colours = corner_colours(list(corners(whole)))
    reported = {value.where: value.value for value in whole.values if value.row == "nf"}
    for corner in corners(whole):
        path = require_file(bench_folder(whole, "noise", corner) / "noise.raw")
        try:
            vectors = raw.load(path, ["frequency", "inoise_spectrum"])
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
        frequency = np.real(vectors["frequency"])
        mask = span_mask(frequency, path)
        factor = np.abs(vectors["inoise_spectrum"]) ** 2 / (
            4 * noise.BOLTZMANN * noise.REFERENCE_TEMPERATURE * noise.SOURCE_RESISTANCE)
        figure_db = 10 * np.log10(factor)

        # the curve must agree with the row that the run judged
        at_centre = float(np.interp(noise.FREQUENCY, frequency, figure_db))
        if corner not in reported or abs(at_centre - reported[corner]) > 0.01:
            raise DatasheetError(f"{path} gives {at_centre:.4f} dB at 2.44 GHz, against the row nf's "
                                 f"{reported.get(corner, float('nan')):.4f} dB at {corner}")
        axes.plot(frequency[mask] / 1e9, figure_db[mask], color=colours[corner], linewidth=1.2, label=corner)
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
    axes.plot([noise.FREQUENCY / 1e9], [limit_of(whole, "nf", "max")], "kv", label="limit at 2.44 GHz")
    axes.set_xlim(PLOT_SPAN[0] / 1e9, PLOT_SPAN[1] / 1e9)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("noise figure, dB")
    axes.set_title(f"Noise figure, run {whole.name}, commit {whole.commit}, "
                   f"{source(whole, 'noise', list(corners(whole)))}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return finish(figure)


def plot_text(filename, caption):
    return f"![{caption}]({filename})\n\n{caption}."


# document

def fill(template, fields):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    unknown = sorted(used - set(fields))
    unused = sorted(set(fields) - used)
    if unknown or unused:
        raise DatasheetError(f"the template names {', '.join(unknown) or 'nothing'} that the script does not "
                             f"fill, and leaves out {', '.join(unused) or 'nothing'}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: fields[match.group(1)], template)


def checkout_commit():
    """The checkout's short commit, marked when its tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not recorded"
    return f"{commit} with uncommitted changes" if changes else commit


def run_commit(folder, given, default):
    """The commit given for a run, else the checkout's for a run inside it; a run elsewhere has none."""
    if given:
        return given
    inside = Path(folder).resolve().is_relative_to(ROOT)
    return default if inside else "not recorded"


def build(arguments):
    checkout = checkout_commit()
    whole = load_signoff_run(arguments.whole, "simmer_wake sign-off",
                             run_commit(arguments.whole, arguments.whole_commit or arguments.commit, checkout))
    core = load_signoff_run(arguments.core, "lna_core sign-off",
                            run_commit(arguments.core, arguments.core_commit or arguments.commit, checkout))
    compare_folder = Path(arguments.wake_compare)
    if not compare_folder.is_dir():
        raise DatasheetError(f"the run folder {compare_folder} is missing")
    compare = Run("wake-compare", compare_folder, "make wake-compare",
                  run_commit(compare_folder, arguments.wake_compare_commit or arguments.commit, checkout))
    template_path = require_file(arguments.template)
    layout = require_file(ROOT / "doc" / "lna_core_layout.png")
    out = Path(arguments.out)

    # tables
    specification, project = row_tables([whole, core])
    counts = sequencer_counts()
    fields = {
        "corners_table": corners_table(whole),
        "cells_note": cells_note([whole, core]),
        "specification_table": specification,
        "project_table": project,
        "area_table": area_table(whole, core),
        "wake_table": wake_table(whole, compare),
        "supply_table": supply_table(whole),
        "modes_table": modes_table(counts),
        "ready_check": ready_check(whole, compare, counts),
        "model_table": model_table(whole),
    }
    listen, printed = listen_run(whole, checkout)
    fields["listen_table"] = listen_table(listen, printed, whole)
    fields["runs_table"] = runs_table([whole, core, compare, listen])

    # plots
    images = {
        "sparameters.png": sparameters_plot(whole),
        "noise_figure.png": noise_plot(whole),
        "wake_envelope.png": wake_plot(compare),
    }
    fields["sparameters_plot"] = plot_text(
        "sparameters.png", f"S21 and S11 from 1 to 4 GHz at the corners, from the sparam bench of run {whole.name} "
        f"({source(whole, 'sparam', list(corners(whole)))}); the band is shaded")
    fields["noise_plot"] = plot_text(
        "noise_figure.png", f"Noise figure from 1 to 4 GHz at the corners, from the noise bench of run {whole.name} "
        f"({source(whole, 'noise', list(corners(whole)))})")
    fields["wake_plot"] = plot_text(
        "wake_envelope.png", f"Output envelope after en with fast charge on (fc_cycles of "
        f"{compare_cycles(compare, 'wake')}) and off (0), from the wake and wake_off benches of run {compare.name} "
        f"({compare_source(compare)})")
    fields["layout_plot"] = plot_text(
        os.path.relpath(layout, out.resolve()), "The drawn core lna_core, whose area is given above")

    # write
    folders = listing([run.shown_folder() for run in (whole, core, compare)])
    header = (f"<!-- Generated by doc/datasheet.py from doc/datasheet_template.md and the runs in {folders}; "
              f"edit the template or the script and run make datasheet, never this file. -->\n\n")
    document = header + fill(template_path.read_text(), fields)
    out.mkdir(parents=True, exist_ok=True)
    for filename, content in images.items():
        (out / filename).write_bytes(content)
    (out / "datasheet.md").write_text(document)
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Writes the datasheet and its plots from the runs that sign-off "
                                                 "and make wake-compare leave.")
    parser.add_argument("--whole", default=ROOT / "build/signoff/simmer_wake",
                        help="signoff run of signoff/simmer_wake.toml")
    parser.add_argument("--core", default=ROOT / "build/signoff/lna_core", help="signoff run of signoff/lna_core.toml")
    parser.add_argument("--wake-compare", default=ROOT / "build/runs/wake_compare", help="run of make wake-compare")
    parser.add_argument("--commit", help="commit that made the runs (default: this checkout's, for runs inside it)")
    parser.add_argument("--whole-commit", help="commit of the simmer_wake run, if it differs")
    parser.add_argument("--core-commit", help="commit of the lna_core run, if it differs")
    parser.add_argument("--wake-compare-commit", help="commit of the wake-compare run, if it differs")
    parser.add_argument("--template", default=ROOT / "doc/datasheet_template.md")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for datasheet.md and the plots")
    arguments = parser.parse_args(argv)
    try:
        path = build(arguments)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
