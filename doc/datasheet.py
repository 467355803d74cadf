import argparse
import csv
import fnmatch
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
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from simmer import MeasurementError, bias_reference, model, noise, raw, wake  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
PLOT_SPAN = (1e9, 4e9)
BAND = (2.400e9, 2.4835e9)
SPAN_TOLERANCE = 1e6
PLOT_INCHES = (8, 5)
PLOT_DPI = 100
WAKE_PLOT_SPAN_US = 1.6
CLOCK_FREQUENCY = 32e6
WAKE_COMPARE_CORNERS = ("tt", "ss_cold")
WAKE_COUNT_CORNERS = ("tt", "ss_cold")
# the bench of each kind of make wake-counts run
WAKE_COUNT_BENCHES = {"count": "wake_count", "enable": "wake_phase"}
# make reference-limits: the lowest-trip crossing and the lowest-trip corner
REFERENCE_LIMIT_CORNERS = ("sf_hot", "ff_hot")
# each shape of rise, its words and its case in the bias_reference bench
RISE_SHAPES = {"linear": "linear, ramp time", "first_order": "first order, time constant"}
REFERENCE_CASES = [case for case in bias_reference.CASES if case != "settled"]
# a reference that reaches its value within this is a step
STEP_EDGE = 10e-9
LISTEN_OPTIONS = ["--interval", "1e-3", "--window", "16e-6", "--count", "10000", "--seed", "1"]
SEQUENCER_COUNTS = ("FAST_CHARGE_MINIMUM", "SETTLE_CYCLES", "RESISTOR_WAIT_CYCLES", "RAMP_MULTIPLE",
                    "RAMP_TIMEOUT_CYCLES")
PHASE_STEPS = 64
# ready's own path through d_cosim's bridges and the kit's buffers, beyond the counts and the detector's delay
READY_PATH_TOLERANCE = 5e-9
HEADROOM_ITEM = "crossing_headroom"
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}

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


def checkout_of(path):
    """The checkout of the project that holds a path, or None."""
    for parent in path.parents:
        if (parent / "Makefile").is_file() and (parent / "signoff").is_dir():
            return parent
    return None


def shown_path(path):
    """A path relative to the checkout that holds it, so that no machine's own folders are printed."""
    path = Path(path).resolve()
    for base in (ROOT, checkout_of(path)):
        if base is not None and path.is_relative_to(base):
            return str(path.relative_to(base))
    if "build" in path.parts:
        last = len(path.parts) - 1 - path.parts[::-1].index("build")
        return str(Path(*path.parts[last:]))
    raise DatasheetError(f"{path} lies in no checkout of the project and in no build folder")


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


def short_time(seconds):
    """A time set in a deck, in ns below 0.1 us and in us above."""
    if seconds < 0.1e-6:
        return f"{round(seconds * 1e9, 3):g} ns"
    return f"{round(seconds * 1e6, 6):g} us"


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def spice_number(text):
    """A SPICE value such as 0.5u or 108.375n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SPICE_SCALES[match.group(2)]


def deck_parameter(path, name):
    """A .param of a deck that a run wrote, set exactly once."""
    path = require_file(path)
    found = []
    for line in path.read_text().splitlines():
        if re.match(r"\s*\.param\s", line, re.I):
            found += re.findall(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", line.split(None, 1)[1])
    if len(found) != 1:
        raise DatasheetError(f"{path} sets {name} {len(found)} times, not once")
    return spice_number(found[0])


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
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} = {text} is not finite")
        if name in printed and printed[name] != value:
            raise DatasheetError(f"{path} prints {name} twice, as {printed[name]:g} and {value:g}")
        printed[name] = value
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return printed


def read_pending(path):
    """The open items of a pending list by key; a key without a reason fails."""
    path = require_file(path)
    items = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{path}, line {line_number}: {words[0]} gives no reason")
        if words[0] in items:
            raise DatasheetError(f"{path}, line {line_number}: {words[0]} stands twice")
        items[words[0]] = words[1].strip()
    return items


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


def bench_entry(run, bench):
    found = [entry for entry in run.configuration["bench"] if entry["name"] == bench]
    if len(found) != 1:
        raise DatasheetError(f"the configuration of run {run.name} has {len(found)} benches named {bench}")
    return found[0]


def bench_log(run, bench, where):
    """What one run of a bench printed: command.log for a command, run.log for a deck and its post."""
    filename = "command.log" if "command" in bench_entry(run, bench) else "run.log"
    return bench_folder(run, bench, where) / filename


def bench_figures(run, bench, where, names):
    return read_printed(bench_log(run, bench, where), names)


def corner_figures(run, bench, names):
    return {corner: bench_figures(run, bench, corner, names) for corner in corners(run)}


def figure_bench(spec):
    return spec["figure"].split(".")[0]


def bench_wheres(run, bench):
    """The runs of a bench that the run's rows read, in the order of the corners, mismatch samples left out."""
    rows = {spec["name"] for spec in run.configuration["spec"] if figure_bench(spec) == bench}
    wheres = {value.where for value in run.values if value.row in rows and "sample" not in value.where}
    if not wheres:
        raise DatasheetError(f"{run.folder}/spec/values.csv holds no run of bench {bench}")
    order = list(corners(run))
    for where in wheres:
        if where.split()[0] not in order:
            raise DatasheetError(f"{run.folder}/spec/values.csv names a run of {bench} at {where}, no corner of its "
                                 f"configuration")
    return sorted(wheres, key=lambda where: (order.index(where.split()[0]), where))


def conditions(run, where):
    """The corner, vdd and temperature of a run such as 'ss_cold temp=85'."""
    words = where.split()
    corner = corners(run)[words[0]]
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], float(settings.get("vdd", corner["vdd"])), float(settings.get("temp", corner["temp"]))


def where_at(run, bench, corner, temperature):
    """The run of a bench at a corner moved to a temperature, or the corner itself where it is already there."""
    candidates = [f"{corner} temp={temperature:g}"]
    if corners(run)[corner]["temp"] == temperature:
        candidates.append(corner)
    for where in candidates:
        if bench_folder(run, bench, where).is_dir():
            return where
    raise DatasheetError(f"{run.folder}/spec/{bench} holds no run at {corner} at {temperature:g} C")


def spec_of(run, name):
    for spec in run.configuration["spec"]:
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"the configuration of run {run.name} has no row {name}")


def limit_of(run, row, key):
    spec = spec_of(run, row)
    if key not in spec:
        raise DatasheetError(f"the configuration of run {run.name} has no {key} for row {row}")
    return spec[key]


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
            kinds = "kind" if len(kit) == 1 else "kinds"
            parts.append(f"the {len(kit)} {kinds} of the kit's standard cells that it uses are the kit's schematics")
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


def flow_corner(run, bench, spec, value):
    """The flow's own corner whose figure is the row's worst, as the flow prints one for each; else no corner."""
    figure = spec["figure"].split(".", 1)[1]
    stem, _, unit = figure.rpartition("_")
    if not stem:
        return "no corner"
    printed = read_printed(bench_log(run, bench, value.where))
    found = [match.group(1) for name, number_printed in printed.items()
             if (match := re.fullmatch(rf"{re.escape(stem)}_([a-z]+)_{re.escape(unit)}", name))
             and math.isclose(number_printed, value.value, rel_tol=1e-9, abs_tol=1e-12)]
    if not found:
        return "no corner"
    return f"{listing(found)} corner" + ("s" if len(found) > 1 else "")


def pending_reason(pending, run, row):
    """The reason that the pending list gives for a row of a run, or None."""
    reasons = []
    for key, reason in pending.items():
        parts = key.split(":")
        if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(run.report["name"], parts[0])
                and fnmatch.fnmatchcase(row, parts[2])):
            reasons.append(reason)
    if len(reasons) > 1:
        raise DatasheetError(f"row {row} of run {run.name} stands in the pending list {len(reasons)} times")
    return reasons[0] if reasons else None


def status(run, spec, reason):
    name = spec["name"]
    items = {item["name"]: item for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    if name in items:
        item = items[name]
        word = {"pass": "met", "fail": "missed", "error": "not measured"}.get(item.get("status"))
        if word is None:
            raise DatasheetError(f"report.json of {run.folder} gives row {name} the status {item.get('status')}")
        if item.get("pending") and reason is None:
            raise DatasheetError(f"report.json of {run.folder} holds row {name} open, but signoff/pending "
                                 f"gives no reason for it")
        if reason is None:
            return word
        if word == "missed":
            return "unmet, out of reach" if item.get("may_stand") or spec.get("out_of_reach") else "unmet, pending"
        return f"{word}, pending"
    if spec.get("stretch", False):
        for note in run.report.get("checks", {}).get("spec", {}).get("notes", []):
            match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if match:
                return f"{match.group(1)} (stretch)"
    raise DatasheetError(f"report.json of {run.folder} gives no status for row {name}")


def row_tables(runs, pending):
    """The tables of the specification's rows, the project's rows and the headroom rows, each with its open rows."""
    groups = {"specification": [], "project": [], "headroom": []}
    open_rows = {"specification": [], "project": []}
    for run in runs:
        for spec in run.configuration["spec"]:
            name = spec["name"]
            values = [value for value in run.values if value.row == name]
            reason = pending_reason(pending, run, name)
            label = spec.get("about", name)
            label = label[0].upper() + label[1:]
            group = ("specification" if spec["origin"].endswith(".limits.toml") else
                     "headroom" if name.startswith("headroom_") else "project")
            bench = figure_bench(spec)
            if not values:
                if reason is None:
                    items = run.report.get("checks", {}).get("spec", {}).get("items", [])
                    text = next((item.get("text") for item in items if item["name"] == name), "")
                    raise DatasheetError(f"{run.folder}/spec/values.csv holds no value for row {name}"
                                         + (f" (report.json: {text})" if text else ""))
                groups[group].append([label, limit_text(spec, spec.get("unit", "")), "", "not measured", "", "",
                                      run.name, "not measured, pending"])
                open_rows["specification" if group == "specification" else "project"].append(
                    [label, "not measured", run.name, reason])
                continue
            unit = spec.get("unit", values[0].unit)
            benches = {entry["name"] for entry in run.configuration["bench"]}
            if bench in benches:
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
            unmeasured = bench in benches and "no_corners" in bench_entry(run, bench)
            where = flow_corner(run, bench, spec, chosen) if unmeasured else chosen.where
            groups[group].append([
                label,
                limit_text(spec, unit),
                "" if unmeasured else typical_text(values, unit),
                quantity(chosen.value, unit),
                where,
                row_source,
                run.name,
                status(run, spec, reason),
            ])
            if reason is not None:
                open_rows["specification" if group == "specification" else "project"].append(
                    [label, f"{quantity(chosen.value, unit)} at {where}", run.name, reason])
    header = ["Row", "Limit", "Typical", "Worst", "Worst at", "Source", "Run", "Status"]
    tables = {group: table(header, rows) for group, rows in groups.items()}
    for group in ("specification", "project"):
        if open_rows[group]:
            tables[group] += ("\n\nThe rows above that stand open, with the figure of their run and the reason "
                              "that signoff/pending gives:\n\n"
                              + table(["Row", "Figure", "Run", "Reason"], open_rows[group]))
    return tables["specification"], tables["project"], tables["headroom"]


def unmatched_pending(pending, runs):
    """Pending rows that name a row of neither run."""
    names = {run.report["name"]: {spec["name"] for spec in run.configuration["spec"]} for run in runs}
    left = []
    for key in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            if not any(fnmatch.fnmatchcase(run, parts[0]) and any(fnmatch.fnmatchcase(row, parts[2]) for row in rows)
                       for run, rows in names.items()):
                raise DatasheetError(f"signoff/pending holds {key}, which names a row of neither run")
        elif key != HEADROOM_ITEM:
            left.append(key)
    return left


def other_pending(pending, runs):
    left = unmatched_pending(pending, runs)
    if not left:
        return "No other item stands open in signoff/pending."
    rows = [[key, pending[key]] for key in left]
    return "These items stand open in signoff/pending as well:\n\n" + table(["Item", "Reason"], rows)


def headroom_note(pending):
    if HEADROOM_ITEM not in pending:
        raise DatasheetError(f"signoff/pending holds no {HEADROOM_ITEM}, which the headroom note quotes")
    clauses = [clause.strip() for clause in pending[HEADROOM_ITEM].split(";") if clause.strip()]
    return "\n".join(f"- {clause[0].upper()}{clause[1:]}." for clause in clauses)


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


# sequencer

def sequencer_counts(path=ROOT / "rtl" / "wake_seq.sv"):
    path = require_file(path)
    text = path.read_text()
    counts = {}
    for name in SEQUENCER_COUNTS:
        found = re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise DatasheetError(f"{path} gives {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    return counts


def sequencer_timing(counts, fc_cycles):
    """The envelope model's sequencer parameters for the RTL's counts, with the detector tripping as the reference
    arrives."""
    return SimpleNamespace(
        clock_period=1 / CLOCK_FREQUENCY,
        clock_first_edge=0.0,
        detector_delay=0.0,
        fast_charge_cycles=fc_cycles,
        fast_charge_minimum=counts["FAST_CHARGE_MINIMUM"],
        settle_cycles=counts["SETTLE_CYCLES"],
        resistor_wait_cycles=counts["RESISTOR_WAIT_CYCLES"],
    )


def ready_edges(counts, fc_cycles):
    """The gated edges on which released and ready are set for a reference there at the first gated edge, E1, and
    the span of ready after en or a later reference, s.

    model.sequence times the edges at PHASE_STEPS phases of en across one period, with the reference at en and
    late. The span is bounded by whole cycles, with the request's delay at its upper end.
    """
    timing = sequencer_timing(counts, fc_cycles)
    period = timing.clock_period
    edges, delays = set(), []
    for step in range(PHASE_STEPS):
        enable = 10 * period + (step + 0.5) * period / PHASE_STEPS
        first = model.first_gated_edge(enable, period, timing.clock_first_edge)
        for reference in (enable, enable + model.LATE_REFERENCE):
            timed = model.sequence(timing, enable, reference)
            delays.append(timed.ready - max(enable, reference))
            if reference == enable:
                edges.add((round((timed.release - first) / period) + 1, round((timed.ready - first) / period) + 1))
    if len(edges) != 1:
        raise DatasheetError(f"the model gives fc_cycles {fc_cycles} more than one edge for ready")
    low = math.floor(min(delays) / period + 1e-6) * period
    high = math.ceil((max(delays) - model.REQUEST_DELAY) / period - 1e-6) * period + model.REQUEST_DELAY
    return edges.pop(), (low, high)


def span_text(span):
    return f"{round(span[0] * 1e6, 6):g} to {round(span[1] * 1e6, 6):g} us"


def modes_table(counts, delays):
    minimum = counts["FAST_CHARGE_MINIMUM"]
    rows = []
    for fc_cycles in range(16):
        (release, ready), span = ready_edges(counts, fc_cycles)
        if fc_cycles == 0:
            falls = "stays low"
        elif fc_cycles < minimum:
            falls = f"E{release}, then the gate settles through Rb"
        else:
            falls = f"E{release}"
        rows.append([str(fc_cycles), falls, f"E{ready}", span_text(span)])
    text = table(["fc_cycles", "fc falls on", "ready rises on", "Ready after en, or after a later reference"], rows)
    return text + (
        f"\n\nComputed by doc/datasheet.py with the envelope model's own sequencer timing (model), from the counts "
        f"of rtl/wake_seq.sv (FAST_CHARGE_MINIMUM {minimum}, SETTLE_CYCLES {counts['SETTLE_CYCLES']}, "
        f"RESISTOR_WAIT_CYCLES {counts['RESISTOR_WAIT_CYCLES']}) and a clock of {CLOCK_FREQUENCY / 1e6:g} MHz, for "
        f"a reference that arrives as a step, over {PHASE_STEPS} phases of en across one clock period, with the "
        f"reference at en and {short_time(model.LATE_REFERENCE)} after it. The edges count from E1 for a reference "
        f"there at E1, and the model takes E1 as the first rising clock edge {short_time(model.REQUEST_DELAY)} or "
        f"more after en. The detector trips as the reference arrives, and its delay adds at most its own length to "
        f"the upper end ({delays}).")


def check_ready(folder, ready_us, span, allowance):
    """ready after en, or after the reference, of a transistor run inside the computed span."""
    low, high = span[0], span[1] + allowance
    if not low * 1e6 <= ready_us <= high * 1e6:
        raise DatasheetError(f"{folder}: ready rises {ready_us:g} us after en or the reference, outside the "
                             f"{low * 1e6:g} to {high * 1e6:g} us that the counts and the detector's delay allow")


def trip_side(where, offset_ns, catch):
    """The later trip against its clock edge, on the side that the bench's placing of en must give."""
    if (offset_ns < 0) != catch:
        raise DatasheetError(f"{where}: the later detector trip lands {offset_ns:+.3g} ns from its clock edge, so "
                             f"it {'misses' if catch else 'catches'} the edge")
    return quantity(offset_ns, "ns")


def detector_delays(whole):
    return {corner: bench_figures(whole, "reference_detector", corner, ["delay_ns"])["delay_ns"] * 1e-9
            for corner in bench_corners(whole, "reference_detector")}


def bench_corners(run, bench):
    """The corners at their own temperature and supply that a bench ran at."""
    return [where for where in bench_wheres(run, bench) if where in corners(run)]


def delay_text(whole, delays):
    low, high = min(delays.values()), max(delays.values())
    return (f"{number(low * 1e9, 3)} to {number(high * 1e9, 3)} ns to the later trip over the corners in the "
            f"reference_detector bench of run {whole.name}, {source(whole, 'reference_detector', list(delays))}")


def ready_table(whole, counts, delays):
    names = ["trip_to_edge_ns", "wake_us", "ready_after_us", "ready_margin_us", "gate_error_mv", "casc_error_mv"]
    figures = corner_figures(whole, "wake", names)
    cycles = single([fast_charge_cycles(bench_folder(whole, "wake", corner)) for corner in corners(whole)],
                    f"the fc_cycles of the wake bench in {whole.folder}")
    _, span = ready_edges(counts, cycles)
    rows = []
    for corner, printed in figures.items():
        folder = bench_folder(whole, "wake", corner)
        check_ready(folder, printed["ready_after_us"], span, delays[corner] + READY_PATH_TOLERANCE)
        rows.append([corner, trip_side(folder, printed["trip_to_edge_ns"], catch=False),
                     quantity(printed["wake_us"], "us"), quantity(printed["ready_after_us"], "us"),
                     quantity(printed["ready_margin_us"], "us"), quantity(printed["gate_error_mv"], "mV"),
                     quantity(printed["casc_error_mv"], "mV")])
    header = ["Corner", "Later trip after its clock edge", "Wake-up", "Ready after en",
              "Ready after the envelope's last entry", "Gate at fc's fall", "Casc at fc's fall"]
    return table(header, rows) + (
        f"\n\nFrom the wake bench of run {whole.name} ({source(whole, 'wake', list(corners(whole)))}), with "
        f"fc_cycles of {cycles} and the reference at en. The gate and casc errors are taken at fc's fall against "
        f"the held copy's settled values.")


# make wake-counts

def makefile_list(name, path=ROOT / "Makefile"):
    path = require_file(path)
    found = re.findall(rf"^{name}\s*:=\s*(.*)$", path.read_text(), re.M)
    if len(found) != 1 or not found[0].split():
        raise DatasheetError(f"{path} sets {name} {len(found)} times, not once with a list")
    return found[0].split()


def load_wake_counts(folder, commit):
    """The runs that make wake-counts leaves, one for each count and each en time in the Makefile."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the run folder {folder} is missing")
    runs = {}
    for kind, names in (("count", makefile_list("WAKE_COUNTS")), ("enable", makefile_list("WAKE_PHASES"))):
        for name in names:
            part = folder / f"{kind}_{name}"
            for corner in WAKE_COUNT_CORNERS:
                require_file(part / "spec" / WAKE_COUNT_BENCHES[kind] / corner / "command.log")
            runs[(kind, name)] = Run(f"{kind}_{name}", part, "make wake-counts", commit)
    return Run("wake-counts", folder, "make wake-counts", commit), runs


def count_figures(run, bench):
    names = ["wake_us", "ready_after_us", "ready_margin_us"]
    return {corner: read_printed(bench_folder(run, bench, corner) / "command.log", names)
            for corner in WAKE_COUNT_CORNERS}


def counts_source(runs):
    return single([simulated_source(run, WAKE_COUNT_BENCHES[kind], WAKE_COUNT_CORNERS)
                   for (kind, _), run in runs.items()], "the sources of the wake-counts runs")


def counts_table(counts_run, runs, counts, delays):
    rows = []
    for (kind, name), run in runs.items():
        if kind != "count":
            continue
        folders = [bench_folder(run, "wake_count", corner) for corner in WAKE_COUNT_CORNERS]
        cycles = single([fast_charge_cycles(folder) for folder in folders], f"the fc_cycles of {run.folder}")
        if str(cycles) != name:
            raise DatasheetError(f"{run.folder} runs fc_cycles {cycles}, not {name}")
        _, span = ready_edges(counts, cycles)
        figures = count_figures(run, "wake_count")
        cells = [name]
        for corner, folder in zip(WAKE_COUNT_CORNERS, folders):
            printed = figures[corner]
            check_ready(folder, printed["ready_after_us"], span, delays[corner] + READY_PATH_TOLERANCE)
            cells += [quantity(printed["wake_us"], "us"), quantity(printed["ready_after_us"], "us"),
                      quantity(printed["ready_margin_us"], "us")]
        rows.append(cells + [span_text(span), run.name])
    header = ["fc_cycles"]
    for corner in WAKE_COUNT_CORNERS:
        header += [f"Wake-up, {corner}", f"Ready, {corner}", f"Ready after the last entry, {corner}"]
    header += ["Ready, computed", "Run"]
    return table(header, rows) + (
        f"\n\nFrom the wake bench of run {counts_run.name} ({counts_source(runs)}) with en placed as in the wake "
        f"bench and the reference at en. Each row's run is a folder of {counts_run.shown_folder()}. The computed span "
        f"is that of the table above (model), before the detector's delay.")


def clock_edges(path):
    """Delay, rise, width and fall of the pulse on vclock, and its period, s."""
    text = require_file(path).read_text()
    found = re.findall(r"(?im)^vclock\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)",
                       text)
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} clock pulses, not one")
    return [spice_number(value) for value in found[0]]


def enable_edge(path):
    """en's rise time after enable_time, s."""
    text = require_file(path).read_text()
    found = re.findall(r"(?im)^venable\s.*\{enable_time\+([^}]+)\}", text)
    if len(found) != 1:
        raise DatasheetError(f"{path} gives en's edge {len(found)} times, not once")
    return spice_number(found[0])


def clock_phase(path):
    """en's midpoint against the nearest rising clock edge's, s, and whether the clock is high at en."""
    delay, rise, fall, width, period = clock_edges(path)
    enable = deck_parameter(path, "enable_time") + enable_edge(path) / 2
    since = (enable - delay - rise / 2) % period
    offset = since if since <= period / 2 else since - period
    return offset, since < rise / 2 + width + fall / 2


def phases_table(counts_run, runs):
    rows = []
    for (kind, name), run in runs.items():
        if kind != "enable":
            continue
        folders = [bench_folder(run, "wake_phase", corner) for corner in WAKE_COUNT_CORNERS]
        for folder in folders:
            enable = deck_parameter(folder / "wake.sp", "enable_time")
            if not math.isclose(enable, spice_number(name), rel_tol=1e-9):
                raise DatasheetError(f"{folder} starts en at {enable:g} s, not {name}")
        offset, high = single([clock_phase(folder / "wake.sp") for folder in folders],
                              f"the clock phases of {run.folder}")
        side = "before" if offset < 0 else "after"
        figures = count_figures(run, "wake_phase")
        cells = [f"{round(spice_number(name) * 1e9, 3):g} ns", f"{number(round(abs(offset) * 1e9, 3), 3)} ns {side}",
                 "high" if high else "low"]
        for corner in WAKE_COUNT_CORNERS:
            cells += [quantity(figures[corner]["wake_us"], "us"), quantity(figures[corner]["ready_after_us"], "us")]
        rows.append(cells + [run.name])
    header = ["en starts at", "en against the nearest rising clock edge", "Clock at en"]
    for corner in WAKE_COUNT_CORNERS:
        header += [f"Wake-up, {corner}", f"Ready, {corner}"]
    header.append("Run")
    cycles = single([fast_charge_cycles(bench_folder(run, "wake_phase", corner))
                     for (kind, _), run in runs.items() if kind == "enable" for corner in WAKE_COUNT_CORNERS],
                    "the fc_cycles of the en-time runs")
    return table(header, rows) + (
        f"\n\nFrom the wake bench of run {counts_run.name} ({counts_source(runs)}) with fc_cycles of {cycles} and the "
        f"reference at en. en and the clock are compared at the middle of their 1 ns edges.")


# reference

def reference_shape(path):
    """The reference's arrival in one bias deck, in words, and the length of its rise, s."""
    delay, ramp, tau, share, level = (deck_parameter(path, name) for name in
                                      ("reference_delay", "reference_ramp", "reference_tau", "linear_share",
                                       "reference_level"))
    if share == 1 and ramp <= STEP_EDGE:
        text, rise = "a step", 0.0
    elif share == 1:
        text, rise = f"a linear rise over {short_time(ramp)}", ramp
    elif share == 0:
        text, rise = f"a first-order rise of time constant {short_time(tau)}", tau
    else:
        raise DatasheetError(f"{path} rises {share:g} linearly and the rest as a first order")
    text += f" {short_time(delay)} after en" if delay > 0 else " at en" if rise == 0 else " from en"
    if level != 1:
        text += f" to {level * 100:g}% of its value"
    return text, rise


def reference_cases(whole):
    """Each reference case of the bias benches, the same at every corner."""
    cases = {"settled": single([reference_shape(bench_folder(whole, "bias", corner) / "bias.sp")
                                for corner in bench_corners(whole, "bias")], "the reference of the bias bench")}
    for case in REFERENCE_CASES:
        cases[case] = single([reference_shape(bench_folder(whole, "bias_reference", corner) / case /
                                              f"bias_{case}.sp")
                              for corner in bench_corners(whole, "bias_reference")],
                             f"the reference of the bias_reference bench's {case} case")
    return cases


def load_reference_limits(folder, commit):
    """The runs that make reference-limits leaves, one for each shape of rise."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the run folder {folder} is missing")
    runs = {}
    for shape in RISE_SHAPES:
        part = folder / shape
        require_file(part / "spec" / "values.csv")
        for corner in REFERENCE_LIMIT_CORNERS:
            require_file(part / "spec" / "reference_sweep" / corner / "command.log")
        runs[shape] = Run(f"reference-limits {shape}", part, "make reference-limits", commit)
    return runs


def rise_sweep(run, shape):
    """The errors at ready of each rise of one shape, by length and corner; a rise missing at a corner fails."""
    found = {}
    for corner in REFERENCE_LIMIT_CORNERS:
        path = bench_folder(run, "reference_sweep", corner) / "command.log"
        for name, value in read_printed(path).items():
            match = re.fullmatch(rf"{shape}_(\w+?)_(ready_ns|gate_mv|casc_mv)", name)
            if match:
                length = spice_number(re.sub(r"(?<=\d)p(?=\d)", ".", match[1]))
                found.setdefault(length, {}).setdefault(corner, {})[match[2]] = value
    if not found:
        raise DatasheetError(f"{run.folder} holds no {shape} rise")
    for length, figures in found.items():
        for corner in REFERENCE_LIMIT_CORNERS:
            if set(figures.get(corner, {})) != {"ready_ns", "gate_mv", "casc_mv"}:
                raise DatasheetError(f"{run.folder}: the {shape} rise of {short_time(length)} has no full set of "
                                     f"figures at {corner}")
    return dict(sorted(found.items()))


def rise_limits(whole, limit_runs, cases):
    """The longest rise of each shape that holds, the band above it that misses, and the slower rises that hold
    again, each against the rows of the bias_reference case at the limit."""
    rows, limits, every_bound = [], {}, []
    for shape, label in RISE_SHAPES.items():
        run = limit_runs[shape]
        sweep = rise_sweep(run, shape)
        bounds = {node: (limit_of(whole, f"{node}_at_ready_{shape}", "min"),
                         limit_of(whole, f"{node}_at_ready_{shape}", "max")) for node in ("gate", "casc")}
        every_bound.append(tuple(bounds.items()))

        def least(lengths):
            """The figure nearest its bounds, as a share of their span, over lengths, both nodes and the corners."""
            return min((margin(figures[f"{node}_mv"], *bounds[node]) / (bounds[node][1] - bounds[node][0]), node,
                        figures[f"{node}_mv"], length, corner)
                       for length in lengths for corner, figures in sweep[length].items() for node in bounds)

        def cell(lengths):
            _, node, value, length, corner = least(lengths)
            span = short_time(lengths[0]) + ("" if len(lengths) == 1 else f" to {short_time(lengths[-1])}")
            at = "" if len(lengths) == 1 else f" at {short_time(length)}"
            return f"{span} ({node} {quantity(value, 'mV')}{at}, {corner})"

        lengths = list(sweep)
        misses = [length for length in lengths if least([length])[0] < 0]
        holding = [length for length in lengths if not misses or length < misses[0]]
        if not holding:
            raise DatasheetError(f"{run.folder}: no {shape} rise holds, down to {short_time(lengths[0])}")
        band = [length for length in lengths if misses and misses[0] <= length <= misses[-1]]
        if band != misses:
            raise DatasheetError(f"{run.folder}: {shape} rises hold between those that miss, from "
                                 f"{short_time(misses[0])} to {short_time(misses[-1])}")
        again = [length for length in lengths if misses and length > misses[-1]]
        limits[shape] = holding[-1]
        if not math.isclose(cases[shape][1], holding[-1], rel_tol=1e-9):
            raise DatasheetError(f"the bias_reference bench of run {whole.name} runs its {shape} case at "
                                 f"{short_time(cases[shape][1])}, but the longest {shape} rise that holds in "
                                 f"{run.folder} is {short_time(holding[-1])}")
        rows.append([label, cell([holding[-1]]), cell(band) if band else f"none up to {short_time(lengths[-1])}",
                     cell(again) if again else "none", run.name])
    wheres = listing(REFERENCE_LIMIT_CORNERS)
    bounds = dict(single(every_bound, "the bounds of the rows on the rise limits"))
    sources = dict.fromkeys(simulated_source(run, "reference_sweep", REFERENCE_LIMIT_CORNERS)
                            for run in limit_runs.values())
    text = table(["Rise", "Holds up to", "Misses", "Holds again", "Run"], rows) + (
        f"\n\nFrom the bias_reference bench over rises from en, in runs "
        f"{listing([run.name for run in limit_runs.values()])} at {wheres} ({listing(sources)}), with en placed so "
        f"that the later trip just catches a clock edge. A rise holds where the gate and casc at ready, against the "
        f"settled values of the run with the reference at en, lie within the bounds of the rows on the cases at the "
        f"limits, the gate within {bounds['gate'][1]:g} mV and casc within {bounds['casc'][1]:g} mV, at both. Each "
        f"cell gives its rises and, among them, the figure nearest its bound for the span of the bounds.")
    return text, limits


def bias_table(whole, cases):
    # the figures of each case, the bias bench's under its own names
    keys = {"settled": ["ready_ns", "gate_ready_mv", "casc_ready_mv", "trip_to_edge_ns"]}
    keys |= {case: [f"{case}_{name}" for name in ("ready_ns", "gate_mv", "casc_mv", "trip_to_edge_ns")]
             for case in REFERENCE_CASES}
    settled = {corner: bench_figures(whole, "bias", corner, keys["settled"]) for corner in bench_corners(whole, "bias")}
    others = {corner: bench_figures(whole, "bias_reference", corner, [key for case in REFERENCE_CASES
                                                                       for key in keys[case]])
              for corner in bench_corners(whole, "bias_reference")}
    rows = []
    for case, (description, _) in cases.items():
        bench, figures = ("bias", settled) if case == "settled" else ("bias_reference", others)
        for corner, printed in figures.items():
            ready, gate, casc, offset = (printed[key] for key in keys[case])
            rows.append([description, corner, quantity(ready / 1e3, "us"), quantity(gate, "mV"),
                         quantity(casc, "mV"), trip_side(f"{bench_folder(whole, bench, corner)}, {case}", offset,
                                                         catch=True)])
    header = ["Reference", "Corner", "Ready after en", "Gate at ready", "Casc at ready",
              "Later trip before its clock edge"]
    gate, casc = limit_of(whole, "gate_at_ready", "max"), limit_of(whole, "casc_at_ready", "max")
    own = listing([cases[case][0] for case in bias_reference.OWN_SETTLING])
    sources = dict.fromkeys([source(whole, "bias", list(settled)), source(whole, "bias_reference", list(others))])
    return table(header, rows) + (
        f"\n\nThe reference at en comes from the bias bench, whose errors are against its own settled values, and "
        f"the other cases from the bias_reference bench, against the settled values of its run with the "
        f"reference at en, except {own}, which is held against its own. Both are of run {whole.name} "
        f"({listing(sources)}). The project's rows hold the gate within {gate:g} mV and casc within {casc:g} mV at "
        f"ready.")


def detector_table(whole):
    bench = "reference_detector"
    names = ["trip_rise_percent", "trip_fall_percent", "high_rise_percent", "trip_ratio", "hysteresis_mv",
             "ok_delay_ns", "high_delay_ns", "current_on_ua"]
    hot = float(spec_of(whole, "reference_detector_off_current").get("at", {}).get("temp", "nan"))
    if not math.isfinite(hot):
        raise DatasheetError("the row reference_detector_off_current gives no temperature")
    rows, spread = [], {name: [] for name in names[:4]}
    for corner in bench_corners(whole, bench):
        printed = bench_figures(whole, bench, corner, names)
        off = bench_figures(whole, bench, where_at(whole, bench, corner, hot), ["current_off_na"])["current_off_na"]
        for name in spread:
            spread[name].append(printed[name])
        rows.append([corner, f"{number(printed['trip_rise_percent'], 3)}%",
                     f"{number(printed['trip_fall_percent'], 3)}%", f"{number(printed['high_rise_percent'], 3)}%",
                     number(printed["trip_ratio"], 3), quantity(printed["hysteresis_mv"], "mV"),
                     quantity(printed["ok_delay_ns"], "ns"), quantity(printed["high_delay_ns"], "ns"),
                     quantity(printed["current_on_ua"], "uA"), quantity(off, "nA")])
    header = ["Corner", "ref_ok rises at", "ref_ok falls at", "ref_high rises at", "Trip ratio", "Hysteresis",
              "Delay to ref_ok", "Delay to ref_high", "Current, en high",
              f"Current, en low and the reference on, {hot:g} C"]
    wheres = bench_wheres(whole, bench)

    def extent(name, unit=""):
        return f"{number(min(spread[name]), 3)}{unit} to {number(max(spread[name]), 3)}{unit}"

    return table(header, rows) + (
        f"\n\nFrom the reference_detector bench of run {whole.name} ({source(whole, bench, wheres)}). Over the "
        f"corners ref_ok rises at {extent('trip_rise_percent', '%')} of the nominal Iref and falls at "
        f"{extent('trip_fall_percent', '%')}, and ref_high rises at {extent('high_rise_percent', '%')}, "
        f"{extent('trip_ratio')} times the current of the first trip. The trip levels come from 10 us ramps of the "
        f"current into the iref port, the hysteresis is the step of the detector's node at its trip, and each delay "
        f"runs from the middle of a 1 ns step of the full reference to its output at vdd/2.")


def late_table(whole):
    bench = "wake_late"
    names = ["wake_from_reference_us", "ready_margin_us", "wake_us", "ready_after_us"]
    wheres = bench_corners(whole, bench)
    delay = single([deck_parameter(bench_folder(whole, bench, corner) / "wake.sp", "reference_delay")
                    for corner in wheres], f"the reference delays of the {bench} bench in {whole.folder}")
    rows = []
    for corner in wheres:
        printed = bench_figures(whole, bench, corner, names)
        modelled = bench_figures(whole, "envelope", corner, ["wake_late_us"])["wake_late_us"]
        rows.append([corner, quantity(printed["wake_from_reference_us"], "us"), quantity(modelled, "us"),
                     quantity(printed["ready_after_us"] - delay * 1e6, "us"),
                     quantity(printed["ready_margin_us"], "us"),
                     quantity(printed["wake_us"], "us")])
    header = ["Corner", "Wake-up from the reference", "Wake-up from the reference, model",
              "Ready after the reference", "Ready after the envelope's last entry", "Wake-up from en"]
    return table(header, rows) + (
        f"\n\nThe reference arrives {short_time(delay)} after en, in the {bench} bench of run {whole.name} "
        f"({source(whole, bench, wheres)}), at {listing(wheres)} only, against the same held copy as the wake "
        f"bench. The model's column comes from the envelope bench of the same run.")


# supply

def supply_rows(whole, names):
    """The supply bench's runs, one for each corner, supply and temperature."""
    rows, seen = [], set()
    for where in bench_wheres(whole, "supply"):
        corner, vdd, temperature = conditions(whole, where)
        if (corner, vdd, temperature) in seen:
            continue
        seen.add((corner, vdd, temperature))
        rows.append((where, corner, vdd, temperature, bench_figures(whole, "supply", where, names)))
    return rows


def supply_table(whole):
    rows = []
    for where, corner, vdd, temperature, printed in supply_rows(whole, ["peak_supply_ma", "power_mw"]):
        settled = printed["power_mw"] / vdd
        rows.append([corner, f"{vdd:.2f} V", f"{temperature:g} C", quantity(printed["peak_supply_ma"], "mA"),
                     quantity(settled, "mA"), number(printed["peak_supply_ma"] / settled, 3)])
    text = table(["Corner", "vdd", "Temperature", "Peak", "Settled", "Peak over settled"], rows)
    return text + (f"\n\nFrom the supply bench of run {whole.name}, "
                   f"{source(whole, 'supply', bench_wheres(whole, 'supply'))}, with the sequencer as its routed "
                   f"netlist of the kit's standard cells. The settled current is the power over vdd.")


def quiet_clock_table(whole):
    rows = []
    names = ["clock_edges_after_ready", "clock_pulses_after_request", "inband_line_dbm"]
    for where, corner, vdd, temperature, printed in supply_rows(whole, names):
        rows.append([corner, f"{vdd:.2f} V", f"{temperature:g} C", f"{printed['clock_edges_after_ready']:.0f}",
                     f"{printed['clock_pulses_after_request']:.0f}", quantity(printed["inband_line_dbm"], "dBm")])
    header = ["Corner", "vdd", "Temperature", "Flip-flop clock edges after ready",
              "Clock pulses at clk after clock_request falls", "Largest in-band line, input-referred"]
    where = where_at(whole, "supply", "tt", corners(whole)["tt"]["temp"])
    line = bench_figures(whole, "supply", where, ["inband_line_dbm", "inband_line_running_dbm"])
    lines = [["stopped at its source by clock_request", quantity(line["inband_line_dbm"], "dBm")],
             ["running, the chip's gate held open", quantity(line["inband_line_running_dbm"], "dBm")]]
    return table(header, rows) + (
        f"\n\nFrom the supply bench of run {whole.name}, {source(whole, 'supply', bench_wheres(whole, 'supply'))}, "
        f"with the chip's gate following clock_request from en on. The edges are counted at every flip-flop's clock "
        f"pin of the routed sequencer, and the pulses at the IP's clk pin once the chip's gate has closed. The line "
        f"is the sequencer's supply current at each clock harmonic in the band after ready, carried to rfout by the "
        f".ac transfer from the supply and referred to the input by the gain.\n\n"
        + table(["The chip's clock after ready", "Largest in-band line at tt, input-referred"], lines)
        + f"\n\nFrom the supply bench of the same run at tt, with the chip's gate held open after ready.")


def clock_power(whole):
    where = where_at(whole, "supply", "tt", corners(whole)["tt"]["temp"])
    printed = bench_figures(whole, "supply", where, ["power_mw", "power_clock_running_mw"])
    rows = [["stopped after ready (clock gate)", quantity(printed["power_mw"], "mW")],
            ["running after ready", quantity(printed["power_clock_running_mw"], "mW")]]
    return table(["Sequencer clock", "Settled power at tt"], rows) + (
        f"\n\nFrom the supply bench of run {whole.name} at tt, {source(whole, 'supply', [where])}. The power with "
        f"the clock running is an estimate from the same run, in which the sequencer's supply current in its "
        f"clocked periods between en and ready takes the place of its current in the settled window.")


def reference_on_table(whole):
    names = ["idd_off_ua", "idd_reference_on_ua", "iref_port_ua", "idd_reference_excess_ua"]
    hot = float(spec_of(whole, "idd_off").get("at", {}).get("temp", "nan"))
    rows = []
    for where, corner, vdd, temperature, printed in supply_rows(whole, names):
        if temperature != hot:
            continue
        rows.append([corner, f"{vdd:.2f} V", f"{temperature:g} C", quantity(printed["idd_off_ua"], "uA"),
                     quantity(printed["idd_reference_on_ua"], "uA"), quantity(printed["iref_port_ua"], "uA"),
                     quantity(printed["idd_reference_excess_ua"], "uA")])
    if not rows:
        raise DatasheetError(f"{whole.folder}/spec/supply holds no run at {hot:g} C")
    header = ["Corner", "vdd", "Temperature", "Supply, reference off", "Supply, reference on", "Current at iref",
              "Supply over the iref current"]
    return table(header, rows) + (
        f"\n\nFrom the supply bench of run {whole.name}, {source(whole, 'supply', bench_wheres(whole, 'supply'))}, "
        f"with en low and the clock running. The reference's own current is measured at the iref port, since the "
        f"bench's mirror copies it with an error of 1 to 2.5 uA.")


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
    counts_run, count_runs = load_wake_counts(
        arguments.wake_counts,
        run_commit(arguments.wake_counts, arguments.wake_counts_commit or arguments.commit, checkout))
    limit_runs = load_reference_limits(
        arguments.reference_limits,
        run_commit(arguments.reference_limits, arguments.reference_limits_commit or arguments.commit, checkout))
    pending = read_pending(ROOT / "signoff" / "pending")
    template_path = require_file(arguments.template)
    layout = require_file(ROOT / "doc" / "lna_core_layout.png")
    out = Path(arguments.out)

    # tables
    specification, project, headroom = row_tables([whole, core], pending)
    counts = sequencer_counts()
    delays = detector_delays(whole)
    default_cycles = single([fast_charge_cycles(bench_folder(whole, "wake", corner)) for corner in corners(whole)],
                            f"the fc_cycles of the wake bench in {whole.folder}")
    cases = reference_cases(whole)
    limits_table, limits = rise_limits(whole, limit_runs, cases)
    fields = {
        "corners_table": corners_table(whole),
        "cells_note": cells_note([whole, core]),
        "specification_table": specification,
        "project_table": project,
        "headroom_table": headroom,
        "headroom_note": headroom_note(pending),
        "other_pending": other_pending(pending, [whole, core]),
        "area_table": area_table(whole, core),
        "default_fc_cycles": str(default_cycles),
        "wake_table": wake_table(whole, compare),
        "ready_table": ready_table(whole, counts, delays),
        "modes_table": modes_table(counts, delay_text(whole, delays)),
        "limits_table": limits_table,
        "linear_limit": short_time(limits["linear"]),
        "first_order_limit": short_time(limits["first_order"]),
        "counts_table": counts_table(counts_run, count_runs, counts, delays),
        "phases_table": phases_table(counts_run, count_runs),
        "detector_table": detector_table(whole),
        "late_table": late_table(whole),
        "bias_table": bias_table(whole, cases),
        "supply_table": supply_table(whole),
        "quiet_clock_table": quiet_clock_table(whole),
        "clock_power": clock_power(whole),
        "reference_on_table": reference_on_table(whole),
        "model_table": model_table(whole),
    }
    fields |= {name.lower(): str(value) for name, value in counts.items()}
    listen, printed = listen_run(whole, checkout)
    fields["listen_table"] = listen_table(listen, printed, whole)
    fields["runs_table"] = runs_table([whole, core, compare, counts_run, *limit_runs.values(), listen])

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
    runs = listing([f"{run.shown_folder()} (commit {run.commit})"
                    for run in (whole, core, compare, counts_run, *limit_runs.values())])
    header = (f"<!-- Generated by doc/datasheet.py from doc/datasheet_template.md and the runs in {runs}; "
              f"edit the template or the script and run make datasheet, never this file. -->\n\n")
    document = header + fill(template_path.read_text(), fields)
    out.mkdir(parents=True, exist_ok=True)
    for filename, content in images.items():
        (out / filename).write_bytes(content)
    (out / "datasheet.md").write_text(document)
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Writes the datasheet and its plots from the runs that sign-off, "
                                                 "make wake-compare, make wake-counts and make reference-limits "
                                                 "leave.")
    parser.add_argument("--whole", default=ROOT / "build/signoff/simmer_wake",
                        help="signoff run of signoff/simmer_wake.toml")
    parser.add_argument("--core", default=ROOT / "build/signoff/lna_core", help="signoff run of signoff/lna_core.toml")
    parser.add_argument("--wake-compare", default=ROOT / "build/runs/wake_compare", help="run of make wake-compare")
    parser.add_argument("--wake-counts", default=ROOT / "build/runs/wake_counts", help="runs of make wake-counts")
    parser.add_argument("--reference-limits", default=ROOT / "build/runs/reference_limits",
                        help="runs of make reference-limits")
    parser.add_argument("--commit", help="commit that made the runs (default: this checkout's, for runs inside it)")
    parser.add_argument("--whole-commit", help="commit of the simmer_wake run, if it differs")
    parser.add_argument("--core-commit", help="commit of the lna_core run, if it differs")
    parser.add_argument("--wake-compare-commit", help="commit of the wake-compare run, if it differs")
    parser.add_argument("--wake-counts-commit", help="commit of the wake-counts runs, if it differs")
    parser.add_argument("--reference-limits-commit", help="commit of the reference-limits runs, if it differs")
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
