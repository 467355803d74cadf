import argparse
import csv
import functools
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from simmer import MeasurementError, bias_reference, deck, model, noise, raw, wake  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["label", "limit", "worst", "unit", "where", "least", "greatest", "status"]
PLOT_SPAN = (1e9, 4e9)
BAND = (2.400e9, 2.4835e9)
PLOT_INCHES = (8, 5)
PLOT_DPI = 100
WAKE_PLOT_SPAN_US = 1.6
CLOCK_FREQUENCY = 32e6
WAKE_COMPARE_CORNERS = ("tt", "ss_cold")
WAKE_COUNT_CORNERS = ("tt", "ss_cold")
# make reference-limits: the lowest-trip crossing and the lowest-trip corner
REFERENCE_LIMIT_CORNERS = ("sf_hot", "ff_hot")
RISE_SHAPES = {"linear": "linear, ramp time", "first_order": "first order, time constant"}
# a reference that reaches its value within this is a step
STEP_EDGE = 10e-9
LISTEN_OPTIONS = ["--interval", "1e-3", "--window", "16e-6", "--count", "10000", "--seed", "1"]
SEQUENCER_COUNTS = ("FAST_CHARGE_MINIMUM", "SETTLE_CYCLES", "RESISTOR_WAIT_CYCLES", "RAMP_MULTIPLE",
                    "RAMP_TIMEOUT_CYCLES")
PHASE_STEPS = 64
NUMBER = r"(?i)[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?"

# the wake bench's phase of en, in the datasheet and the README
WAKE_PHASE = ("These wake-up figures are taken with en placed for the latest ready. At other phases of en the release "
              "of fast charge can take the envelope briefly outside 1 dB (at ff_cold with the later trip just caught by a "
              "clock edge), and the wake-up then ends just after fc falls.")

# benches whose figures are no ngspice run of the cells that signoff gives them
NOT_SIMULATED = {"envelope": "model", "rules": "drawn layout", "logic": "RTL and gate netlist",
                 "flow": "routed layout"}

# the tables by corner: a header, a row of values.csv or BENCH.NAME as the bench printed it, and a unit
READY_COLUMNS = [("Later trip after its clock edge", "wake.trip_to_edge_ns", "ns"),
                 ("Wake-up", "wake_worst_phase", "us"), ("Ready after en", "ready_after", "us"),
                 ("Ready after the envelope's last entry", "ready_honest", "us"),
                 ("Gate at fc's fall", "wake.gate_error_mv", "mV"), ("Casc at fc's fall", "wake.casc_error_mv", "mV")]
DETECTOR_COLUMNS = [("ref_ok rises at", "reference_detector.trip_rise_percent", "%"),
                    ("ref_ok falls at", "reference_detector.trip_fall_percent", "%"),
                    ("ref_high rises at", "reference_detector_high_trip", "%"),
                    ("Trip ratio", "reference_detector_trip_ratio", ""),
                    ("Hysteresis", "reference_detector_hysteresis", "mV"),
                    ("Delay to ref_ok", "reference_detector.ok_delay_ns", "ns"),
                    ("Delay to ref_high", "reference_detector.high_delay_ns", "ns"),
                    ("Current, en high", "reference_detector.current_on_ua", "uA"),
                    ("Current, en low and the reference on, 85 C", "reference_detector_off_current temp=85", "nA")]
LATE_COLUMNS = [("Wake-up from the reference", "late_reference_wake", "us"),
                ("Wake-up from the reference, model", "envelope.wake_late_us", "us"),
                ("Ready after en", "wake_late.ready_after_us", "us"), ("Wake-up from en", "wake_late.wake_us", "us"),
                ("Ready after the envelope's last entry", "late_reference_ready", "us")]
QUIET_CLOCK_COLUMNS = [("Flip-flop clock edges after ready", "supply.clock_edges_after_ready", ""),
                       ("Clock pulses at clk after clock_request falls", "supply.clock_pulses_after_request", ""),
                       ("Largest in-band line, input-referred", "supply.inband_line_dbm", "dBm")]
REFERENCE_ON_COLUMNS = [("Supply, reference off", "idd_off", "uA"), ("Current at iref", "supply.iref_port_ua", "uA"),
                        ("Supply, reference on", "supply.idd_reference_on_ua", "uA"),
                        ("Supply over the iref current", "idd_reference_excess", "uA")]
CLOCK_COLUMNS = [("In-band line, chip's gate closed", "inband_line", "dBm"),
                 ("In-band line, chip's gate open", "supply.inband_line_running_dbm", "dBm"),
                 ("Settled power, flip-flops stopped", "power", "mW"),
                 ("Settled power, flip-flops clocked", "supply.power_clock_running_mw", "mW")]
BRANCH_COLUMNS = [("NF as drawn", "branch_noise.nf_drawn_db", "dB"),
                  ("NF without the branch", "branch_noise.nf_without_branch_db", "dB"),
                  ("Cost of the branch", "fast_charge_branch_noise", "dB")]
MODEL_COLUMNS = [("Gain at 2.44 GHz", "envelope_gain", "dB"), ("NF", "envelope_nf", "dB"),
                 ("S11, greatest in the band", "envelope.s11_max_db", "dB"),
                 ("Wake-up, model", "model.model_wake_us", "us"), ("Difference", "model_agreement", "us"),
                 ("Wake-up, transistors", "model.transistor_wake_us", "us"),
                 ("Speed over transistors", "model.speed_ratio", "")]
LISTEN_FIGURES = {"energy_per_window_nj": ("Energy a window", "nJ"), "mean_current_ua": ("Mean supply current", "uA"),
                  "waking_share": ("Share of the on-time spent waking", ""), "wake_mean_us": ("Mean wake-up", "us"),
                  "wake_longest_us": ("Longest wake-up", "us")}

Value = namedtuple("Value", COLUMNS)


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    name: str
    folder: Path | None
    command: str
    commit: str
    configuration: dict = field(default_factory=dict)
    report: dict = field(default_factory=dict)
    values: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    def shown_folder(self):
        return shown_path(self.folder) if self.folder else "none, printed to doc/datasheet.py"

    def text(self):
        folders = [path for pattern in ("spec/*", "*/spec/*") for path in Path(self.folder).glob(pattern)
                   if path.is_dir() and path.name not in NOT_SIMULATED and path.name != "model"]
        if not folders:
            raise DatasheetError(f"{self.folder} holds no bench runs")
        return f"run {self.name} at commit {self.commit} ({single(map(cells_source, folders), 'the sources')})"


def shown_path(path):
    """A path relative to the checkout that holds it, so that no machine's own folders are printed."""
    path = Path(path).resolve()
    checkouts = [parent for parent in path.parents if (parent / "Makefile").is_file() and (parent / "signoff").is_dir()]
    for base in [ROOT] + checkouts[:1]:
        if path.is_relative_to(base):
            return str(path.relative_to(base))
    if "build" not in path.parts:
        raise DatasheetError(f"{path} lies in no checkout of the project and in no build folder")
    return str(Path(*path.parts[len(path.parts) - 1 - path.parts[::-1].index("build"):]))


def require_file(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    return Path(path)


def number(value, digits=5, strip=True):
    text = f"{value:.{max(digits - 1 - math.floor(math.log10(abs(value))), 0) if value else 0}f}"
    return text.rstrip("0").rstrip(".") if strip and "." in text else text


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows])


def short_time(seconds):
    return f"{round(seconds * 1e9, 3):g} ns" if seconds < 0.1e-6 else f"{round(seconds * 1e6, 6):g} us"


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def single(settings, what):
    if len(settings := set(settings)) != 1:
        raise DatasheetError(f"{what} differ: {', '.join(str(setting) for setting in sorted(settings))}")
    return settings.pop()


def deck_parameter(path, name):
    found = [value for line in require_file(path).read_text().splitlines() if re.match(r"\s*\.param\s", line, re.I)
             for value in re.findall(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", line.split(None, 1)[1])]
    if len(found) != 1:
        raise DatasheetError(f"{path} sets {name} {len(found)} times, not once")
    return deck.number(found[0])


def read_values(path):
    lines = list(csv.reader(require_file(path).read_text().splitlines()))
    if lines[:1] != [COLUMNS]:
        raise DatasheetError(f"{path}: the header is {lines[:1]}, not {','.join(COLUMNS)}")
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS) or not all(fields[:2]) or not re.fullmatch(NUMBER, fields[2]):
            raise DatasheetError(f"{path}, line {line_number}: {fields} is no row, where, value, unit and netlist")
    return [Value(row, where, float(value), unit, netlist) for row, where, value, unit, netlist in lines[1:]]


def read_table(path):
    rows = []
    for line in require_file(path).read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: '{line}' has {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_printed(path, names=()):
    printed = {}
    for name, text in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", require_file(path).read_text(), re.M):
        if not re.fullmatch(NUMBER, text) or printed.setdefault(name, float(text)) != float(text):
            raise DatasheetError(f"{path}: {name} = {text} is not a finite number, or is printed twice unlike")
    if missing := [name for name in names if name not in printed]:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return printed


def read_pending(path):
    items = [line.split(None, 1) for line in require_file(path).read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if missing := [item[0] for item in items if len(item) != 2]:
        raise DatasheetError(f"{path}: {', '.join(missing)} give no reason")
    return [[key, reason.strip()] for key, reason in items]


def load_configuration(path):
    content, merged = tomllib.loads(require_file(path).read_text()), {"corner": [], "bench": [], "spec": []}
    includes = content.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_configuration(ROOT / include).items():
            merged[key] += entries
    for key in merged:
        merged[key] += [dict(entry, origin=Path(path).name) for entry in content.get(key, [])]
    return merged


def load_signoff_run(folder, name, commit):
    if not Path(folder).is_dir():
        raise DatasheetError(f"the run folder {folder} is missing")
    report = json.loads(require_file(Path(folder) / "report.json").read_text())
    values = read_values(Path(folder) / "spec" / "values.csv")
    configuration = load_configuration(ROOT / "signoff" / f"{report.get('name')}.toml")

    # table.md names a row by its about, or by its name where it has none
    specs = {spec.get("about", spec["name"]): spec for spec in configuration["spec"]}
    rows = [dict(row, spec=specs.get(row["label"])) for row in read_table(Path(folder) / "spec" / "table.md")]
    if unknown := [row["label"] for row in rows if row["spec"] is None]:
        raise DatasheetError(f"{folder}/spec/table.md holds {unknown}, no rows of signoff/{report['name']}.toml")
    return Run(name, Path(folder), f"signoff run signoff/{report['name']}.toml", commit, configuration, report, values,
               rows)


def corners(run):
    return {corner["name"]: corner for corner in run.configuration["corner"]}


def benches(run):
    return {bench["name"]: bench for bench in run.configuration.get("bench", [])}


def bench_folder(run, bench, where):
    """The folder of one bench run; 'tt sample 3' is tt_sample_3 and 'tt temp=85' is tt_temp_85."""
    return run.folder / "spec" / bench / re.sub(r"[ =]+", "_", where)


def bench_log(run, bench, where):
    return bench_folder(run, bench, where) / ("command.log" if "command" in benches(run).get(bench, {}) else "run.log")


def value_at(run, source, where):
    """A row of values.csv, or BENCH.NAME as printed, at a where that a ' temp=85' after either moves."""
    source, _, at = source.partition(" ")
    where = f"{where} {at}".strip()
    if "." in source:
        bench, name = source.split(".")
        return read_printed(bench_log(run, bench, where), [name])[name]
    if len(found := [value.value for value in run.values if (value.row, value.where) == (source, where)]) != 1:
        raise DatasheetError(f"{run.folder}/spec/values.csv holds {len(found)} values of {source} at {where}")
    return found[0]


def figure_cells(run, where, columns):
    return [quantity(value_at(run, source, where), unit) for _, source, unit in columns]


def figure_table(run, wheres, columns):
    return table(["Corner"] + [header for header, _, _ in columns],
                 [[where, *figure_cells(run, where, columns)] for where in wheres])


def bench_wheres(run, bench):
    """The wheres of a bench's rows in values.csv, in the order of the corners, mismatch samples left out."""
    rows = {spec["name"] for spec in run.configuration["spec"] if spec["figure"].startswith(f"{bench}.")}
    wheres = {value.where for value in run.values if value.row in rows and "sample" not in value.where}
    return sorted(wheres, key=lambda where: (list(corners(run)).index(where.split()[0]), where))


def spec_of(run, name):
    if not (found := [spec for spec in run.configuration["spec"] if spec["name"] == name]):
        raise DatasheetError(f"the configuration of run {run.name} has no row {name}")
    return found[0]


@functools.cache
def cells_source(folder):
    """The cells that a bench extracts, or its words for none or all of them."""
    extracted, schematic = set(), set()
    for path in Path(folder).glob("*/cells.spice"):
        for name, how in re.findall(r"^\* (\S+)(, extracted by Magic)?$", path.read_text(), re.M):
            (extracted if how else schematic).add(name)
    if not extracted and not schematic:
        raise DatasheetError(f"{folder} holds no cells.spice")
    if not extracted:
        return "schematic"
    return f"{listing(sorted(extracted))} extracted" if schematic - extracted else "extracted layout"


def source(run, bench):
    if bench in NOT_SIMULATED:
        return NOT_SIMULATED[bench]
    if bench not in benches(run):
        # a cell figure such as lna_core.area_um2
        return "drawn layout"
    simulated = cells_source(run.folder / "spec" / bench)
    return f"model against {simulated}" if bench == "model" else simulated


def row_group(row):
    if row["spec"]["origin"].endswith(".limits.toml"):
        return "specification"
    return "headroom" if row["spec"]["name"].startswith("headroom_") else "project"


def row_cells(run, row):
    unit, bench = row["unit"], row["spec"]["figure"].split(".")[0]
    where = "no corner" if "no_corners" in benches(run).get(bench, {}) else row["where"]
    spread = f"{row['least']} to {row['greatest']} {unit}".strip() if row["least"] else ""
    worst = f"{row['worst']} {unit}".strip() if row["worst"] else "not measured"
    return [row["label"][0].upper() + row["label"][1:], f"{row['limit']} {unit}".strip(), worst, where, spread,
            source(run, bench), row["status"].replace(" on the schematic", "")]


def row_tables(runs):
    header = ["Row", "Limit", "Worst", "Worst at", "Least to greatest", "Source", "Run", "Status"]
    groups = {"specification": [], "project": [], "headroom": []}
    for run in runs:
        for row in run.rows:
            cells = row_cells(run, row)
            groups[row_group(row)].append(cells[:-1] + [run.name, cells[-1]])
    return {f"{group}_table": table(header, rows) for group, rows in groups.items()}


def readme_results(runs):
    rows = [row_cells(run, row) for run in runs for row in run.rows if row_group(row) == "specification"]
    folders = listing(f"{run.shown_folder()} (SIGNOFF {run.report.get('verdict')})" for run in runs)
    return (f"The generator doc/datasheet.py writes this table of the specification's rows, each with its worst figure "
            f"and where it was taken, from spec/table.md of the sign-off runs {folders} at commit "
            f"{listing(dict.fromkeys(run.commit for run in runs))}, and doc/datasheet.md holds the project's rows and "
            f"the rest.\n\n" + table(["Row", "Limit", "Worst", "Worst at", "Source", "Status"],
                                 [cells[:4] + cells[5:] for cells in rows]) + "\n\n" + WAKE_PHASE + "\n")


def cpu_table(runs):
    rows = []
    for run in runs:
        for bench, entry in benches(run).items():
            folders = [path.name for path in sorted((run.folder / "spec" / bench).glob("*")) if path.is_dir()]
            minutes = [read_printed(bench_log(run, bench, folder)).get("simulation_cpu_minutes")
                       for folder in folders if "command" in entry]
            total = sum(minutes) if minutes and None not in minutes else None
            rows.append((-(total or 0), bench, run.name, str(len(folders)),
                         "none printed" if total is None else f"{total:.1f}"))
    return table(["Bench", "Run", "Runs", "CPU minutes"], [list(row[1:]) for row in sorted(rows)])


def area_table(whole, core):
    if (core_area := core.report.get("figures", {}).get("lna_core.area_um2")) is None:
        raise DatasheetError(f"{core.folder / 'report.json'} gives no lna_core.area_um2")
    flow = read_printed(bench_log(whole, "flow", "tt"), ["cells", "cell_area_um2", "core_area_um2", "die_area_um2"])
    rows = [[f"wake_seq, {flow['cells']:.0f} standard cells", "cell_area_um2"],
            ["wake_seq, core of the flow's floorplan", "core_area_um2"],
            ["wake_seq, die of the flow's floorplan", "die_area_um2"]]
    return table(["Block", "Area", "Source", "Run"], [["lna_core, drawn", quantity(core_area, "um2"), "drawn layout",
                                                      core.name]] +
                 [[label, quantity(flow[name], "um2"), source(whole, "flow"), whole.name] for label, name in rows])


def fast_charge_cycles(folders):
    if not (folders := list(folders)):
        raise DatasheetError("a run of the wake benches is missing")
    return single([int(deck_parameter(folder / "wake.sp", "fc_cycles")) for folder in folders],
                  f"the fc_cycles of {listing(sorted({str(folder.parent) for folder in folders}))}")


def wake_table(whole, compare):
    def compared(bench, corner):
        path = bench_folder(compare, bench, corner) / "command.log"
        return quantity(read_printed(path, ["wake_us"])["wake_us"], "us") if path.parent.is_dir() else "not run"

    rows = [[corner, *figure_cells(whole, corner, [("", "wake", "us")]), compared("wake", corner),
             compared("wake_off", corner), *figure_cells(whole, corner, [("", "envelope_wake", "us"),
                                                                         ("", "envelope.wake_off_us", "us")])]
            for corner in corners(whole)]
    return table(["Corner", f"On ({whole.name})", f"On ({compare.name})", f"Off ({compare.name})",
                  f"On, model ({whole.name})", f"Off, model ({whole.name})"], rows)


def wake_plot(compare):
    figure, axes = pyplot.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    for bench, style, label in (("wake", "-", "fast charge on"), ("wake_off", "--", "fast charge off")):
        for corner, colour in zip(WAKE_COMPARE_CORNERS, ("tab:blue", "tab:red")):
            folder = bench_folder(compare, bench, corner)
            try:
                vectors = raw.load(require_file(folder / "wake.raw"), ["time", "v(rfout)", "v(en)"])
                held_vectors = raw.load(require_file(folder / "wake_held.raw"), ["time", "v(rfout_held)"])
                measured = wake.envelope(vectors["time"], vectors["v(rfout)"])
                held = wake.envelope(held_vectors["time"], held_vectors["v(rfout_held)"])
            except MeasurementError as error:
                raise DatasheetError(f"{folder}: {error}") from None
            enable_time = vectors["time"][np.argmax(vectors["v(en)"] >= vectors["v(en)"].max() / 2)]
            relative = 20 * np.log10(np.maximum(measured.amplitude, 1e-12) /
                                     np.mean(held.amplitude[-wake.REFERENCE_PERIODS:]))
            shown = (measured.time >= enable_time - 0.1e-6) & (measured.time <= enable_time + WAKE_PLOT_SPAN_US * 1e-6)
            axes.plot((measured.time[shown] - enable_time) * 1e6, relative[shown], style, color=colour, linewidth=1.2,
                      label=f"{corner}, {label}")
    axes.axhspan(-wake.WINDOW_DB, wake.WINDOW_DB, color="0.85", label="within 1 dB")
    axes.set(xlim=(-0.1, WAKE_PLOT_SPAN_US), ylim=(-20, 4), xlabel="time after en, us",
             ylabel="output envelope over settled value, dB")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    return finish(figure, f"Wake-up envelope, {compare.text()}")


def sequencer_counts(path=ROOT / "rtl" / "wake_seq.sv"):
    text, counts = require_file(path).read_text(), {}
    for name in SEQUENCER_COUNTS:
        if len(found := re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)) != 1:
            raise DatasheetError(f"{path} gives {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    return counts


def ready_edges(counts, fc_cycles):
    """The gated edges on which released and ready are set for a reference there at E1, and the span of ready
    after en or a later reference, s, over PHASE_STEPS phases of en with the reference at en and late."""
    period = 1 / CLOCK_FREQUENCY
    timing = SimpleNamespace(clock_period=period, clock_first_edge=0.0, detector_delay=0.0,
                             fast_charge_cycles=fc_cycles, fast_charge_minimum=counts["FAST_CHARGE_MINIMUM"],
                             settle_cycles=counts["SETTLE_CYCLES"], resistor_wait_cycles=counts["RESISTOR_WAIT_CYCLES"])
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

    # the span is bounded by whole cycles, with the request's delay at its upper end
    low = math.floor(min(delays) / period + 1e-6) * period
    high = math.ceil((max(delays) - model.REQUEST_DELAY) / period - 1e-6) * period + model.REQUEST_DELAY
    return edges.pop(), (low, high)


def span_text(span):
    return f"{round(span[0] * 1e6, 6):g} to {round(span[1] * 1e6, 6):g} us"


def modes_table(counts):
    rows = []
    for fc_cycles in range(16):
        (release, ready), span = ready_edges(counts, fc_cycles)
        falls = ("stays low" if fc_cycles == 0 else f"E{release}, then the gate settles through Rb"
                 if fc_cycles < counts["FAST_CHARGE_MINIMUM"] else f"E{release}")
        rows.append([str(fc_cycles), falls, f"E{ready}", span_text(span)])
    return table(["fc_cycles", "fc falls on", "ready rises on", "Ready after en, or after a later reference"], rows)


def wake_count_runs(folder, commit):
    """One run of make wake-counts for each count and each en time that the Makefile lists."""
    makefile = require_file(ROOT / "Makefile").read_text()
    return {(kind, name): Run(f"{kind}_{name}", Path(folder) / f"{kind}_{name}", "make wake-counts", commit)
            for kind, listed in (("count", "WAKE_COUNTS"), ("enable", "WAKE_PHASES"))
            for name in re.search(rf"^{listed}\s*:=(.*)$", makefile, re.M)[1].split()}


def count_cells(run, bench, names):
    return [quantity(read_printed(bench_folder(run, bench, corner) / "command.log", [name])[name], "us")
            for corner in WAKE_COUNT_CORNERS for name in names]


def counts_table(runs, counts):
    rows = []
    for (kind, name), run in runs.items():
        if kind == "count":
            cycles = fast_charge_cycles(bench_folder(run, "wake_count", corner) for corner in WAKE_COUNT_CORNERS)
            if str(cycles) != name:
                raise DatasheetError(f"{run.folder} runs fc_cycles {cycles}, not {name}")
            cells = count_cells(run, "wake_count", ["wake_us", "ready_after_us", "ready_margin_us"])
            rows.append([name, *cells, span_text(ready_edges(counts, cycles)[1]), run.name])
    return table(["fc_cycles", *[f"{what}, {corner}" for corner in WAKE_COUNT_CORNERS
                                 for what in ("Wake-up", "Ready", "Ready after the last entry")],
                  "Ready, computed", "Run"], rows)


def clock_phase(path):
    """en's midpoint against the nearest rising clock edge's, s, and whether the clock is high at en."""
    text = require_file(path).read_text()
    pulses = re.findall(r"(?im)^vclock\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)",
                        text)
    edges = re.findall(r"(?im)^venable\s.*\{enable_time\+([^}]+)\}", text)
    if len(pulses) != 1 or len(edges) != 1:
        raise DatasheetError(f"{path} holds {len(pulses)} clock pulses and {len(edges)} edges of en, not one each")
    delay, rise, fall, width, period = (deck.number(value) for value in pulses[0])
    since = (deck_parameter(path, "enable_time") + deck.number(edges[0]) / 2 - delay - rise / 2) % period
    return since if since <= period / 2 else since - period, since < rise / 2 + width + fall / 2


def phases_table(runs):
    rows = []
    for (kind, name), run in runs.items():
        if kind == "enable":
            offset, high = single([clock_phase(bench_folder(run, "wake_phase", corner) / "wake.sp")
                                   for corner in WAKE_COUNT_CORNERS], f"the phases of {run.folder}")
            side = "before" if offset < 0 else "after"
            rows.append([f"{round(deck.number(name) * 1e9, 3):g} ns",
                         f"{number(round(abs(offset) * 1e9, 3), 3, strip=False)} ns {side}", "high" if high else "low",
                         *count_cells(run, "wake_phase", ["wake_us", "ready_after_us"]), run.name])
    return table(["en starts at", "en against the nearest rising clock edge", "Clock at en",
                  *[f"{what}, {corner}" for corner in WAKE_COUNT_CORNERS for what in ("Wake-up", "Ready")], "Run"],
                 rows)


def reference_shape(path):
    """The reference's arrival in one bias deck, in words, and the length of its rise, s."""
    delay, ramp, tau, share, level = (deck_parameter(path, name) for name in (
        "reference_delay", "reference_ramp", "reference_tau", "linear_share", "reference_level"))
    if share not in (0, 1):
        raise DatasheetError(f"{path} rises {share:g} linearly and the rest as a first order")
    text, rise = (("a step", 0.0) if share == 1 and ramp <= STEP_EDGE else
                  (f"a linear rise over {short_time(ramp)}", ramp) if share == 1 else
                  (f"a first-order rise of time constant {short_time(tau)}", tau))
    text += f" {short_time(delay)} after en" if delay > 0 else " at en" if rise == 0 else " from en"
    return text + (f" to {level * 100:g}% of its value" if level != 1 else ""), rise


def reference_cases(whole):
    decks = {case: ("bias", "bias.sp") if case == "settled" else ("bias_reference", f"{case}/bias_{case}.sp")
             for case in bias_reference.CASES}
    return {case: single([reference_shape(bench_folder(whole, bench, corner) / deck) for corner in corners(whole)],
                         f"the reference of case {case}") for case, (bench, deck) in decks.items()}


def rise_sweep(run, shape):
    found = {}
    for corner in REFERENCE_LIMIT_CORNERS:
        for name, value in read_printed(bench_folder(run, "reference_sweep", corner) / "command.log").items():
            if match := re.fullmatch(rf"{shape}_(\w+?)_(ready_ns|gate_mv|casc_mv)", name):
                length = deck.number(re.sub(r"(?<=\d)p(?=\d)", ".", match[1]))
                found.setdefault(length, {}).setdefault(corner, {})[match[2]] = value
    if not found:
        raise DatasheetError(f"{run.folder} holds no {shape} rise")
    for length, figures in found.items():
        if any(len(figures.get(corner, {})) != 3 for corner in REFERENCE_LIMIT_CORNERS):
            raise DatasheetError(f"{run.folder}: the {shape} rise of {short_time(length)} lacks figures at a corner")
    return dict(sorted(found.items()))


def rise_limits(whole, limit_runs, cases):
    """The longest rise of each shape that holds within the bounds of the rows on its case, the band above it that
    misses, and the slower rises that hold again."""
    rows, limits = [], {}
    for shape, label in RISE_SHAPES.items():
        run, sweep = limit_runs[shape], rise_sweep(limit_runs[shape], shape)
        bounds = {node: spec_of(whole, f"{node}_at_ready_{shape}") for node in ("gate", "casc")}

        # the figure nearest its bounds, as a share of their span, over lengths, both nodes and the corners
        def least(lengths):
            return min((min(value - row["min"], row["max"] - value) / (row["max"] - row["min"]), node, value, length,
                        corner) for length in lengths for corner, figures in sweep[length].items()
                       for node, row in bounds.items() for value in [figures[f"{node}_mv"]])

        def cell(lengths):
            _, node, value, length, corner = least(lengths)
            if len(lengths) == 1:
                return f"{short_time(length)} ({node} {quantity(value, 'mV')}, {corner})"
            return (f"{short_time(lengths[0])} to {short_time(lengths[-1])} ({node} {quantity(value, 'mV')} at "
                    f"{short_time(length)}, {corner})")

        lengths = list(sweep)
        misses = [length for length in lengths if least([length])[0] < 0]
        holding = [length for length in lengths if not misses or length < misses[0]]
        band = [length for length in lengths if misses and misses[0] <= length <= misses[-1]]
        again = [length for length in lengths if misses and length > misses[-1]]
        if not holding or band != misses:
            raise DatasheetError(f"{run.folder}: no {shape} rise holds, or one holds between those that miss")
        if not math.isclose(cases[shape][1], holding[-1], rel_tol=1e-9):
            raise DatasheetError(f"the bias_reference bench of run {whole.name} runs its {shape} case at "
                                 f"{short_time(cases[shape][1])}, but the longest {shape} rise that holds in "
                                 f"{run.folder} is {short_time(holding[-1])}")
        limits[shape] = holding[-1]
        rows.append([label, cell([holding[-1]]), cell(band) if band else f"none up to {short_time(lengths[-1])}",
                     cell(again) if again else "none", f"{run.name} at commit {run.commit}"])
    return table(["Rise", "Holds up to", "Misses", "Holds again", "Run"], rows), limits


def bias_table(whole, cases):
    rows = []
    for case, (description, _) in cases.items():
        names = ["bias." + name for name in ("ready_ns", "gate_ready_mv", "casc_ready_mv", "trip_to_edge_ns")] \
            if case == "settled" else [f"bias_reference.{case}_{name}" for name in ("ready_ns", "gate_mv", "casc_mv",
                                                                                     "trip_to_edge_ns")]
        columns = list(zip(names, names, ["ns", "mV", "mV", "ns"]))
        rows += [[description, corner, *figure_cells(whole, corner, columns)] for corner in corners(whole)]
    return table(["Reference", "Corner", "Ready after en", "Gate at ready", "Casc at ready",
                  "Later trip before its clock edge"], rows)


def supply_table(whole, wheres):
    rows = []
    for where in wheres:
        peak, power = (value_at(whole, f"supply.{name}", where) for name in ("peak_supply_ma", "power_mw"))
        settled = power / corners(whole)[where.split()[0]]["vdd"]
        rows.append([where, quantity(peak, "mA"), quantity(settled, "mA"), number(peak / settled, 3)])
    return table(["Corner", "Peak", "Settled", "Peak over settled"], rows)


def listen_table(parameters, commit):
    result = subprocess.run([sys.executable, "-m", "simmer.model", "listen", str(parameters)] + LISTEN_OPTIONS,
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"the listen run on {parameters} failed: {result.stderr.strip()}")
    printed = {}
    for stem, state, value in re.findall(r"^(\w+)_fast_charge_(on|off) = (\S+)$", result.stdout, re.M):
        printed.setdefault(stem, {})[state] = float(value)
    rows = [[label, quantity(states["on"], unit), quantity(states["off"], unit)]
            for stem, states in printed.items() for label, unit in [LISTEN_FIGURES.get(stem, (stem, ""))]]
    shown = " ".join(["python3 -m simmer.model listen", shown_path(parameters)] + LISTEN_OPTIONS)
    return Run("listen", None, shown, commit), table(["Figure", "Fast charge on", "Fast charge off"], rows)


def band_axes(axes, name):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
    axes.set(xlim=(PLOT_SPAN[0] / 1e9, PLOT_SPAN[1] / 1e9), xlabel="frequency, GHz", ylabel=name)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)


def finish(figure, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    pyplot.close(figure)
    return buffer.getvalue()


def sparameters_plot(whole):
    figure, (gain_axes, match_axes) = pyplot.subplots(1, 2, figsize=PLOT_INCHES, dpi=PLOT_DPI)
    for corner in corners(whole):
        path = require_file(bench_folder(whole, "sparam", corner) / "simmer_wake.s2p")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            # scikit-rf raises many kinds of error on a bad file
            raise DatasheetError(f"{path}: {error}") from None
        mask = (network.f >= PLOT_SPAN[0]) & (network.f <= PLOT_SPAN[1])
        for axes, port in ((gain_axes, 1), (match_axes, 0)):
            axes.plot(network.f[mask] / 1e9, network.s_db[mask, port, 0], linewidth=1.2, label=corner)
    for axes, name, limit in ((gain_axes, "S21", spec_of(whole, "s21")["min"]),
                              (match_axes, "S11", spec_of(whole, "s11")["max"])):
        axes.axhline(limit, color="black", linestyle=":", linewidth=1, label="limit in the band")
        band_axes(axes, f"{name}, dB")
    return finish(figure, f"S-parameters, {whole.text()}")


def noise_plot(whole):
    figure, axes = pyplot.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    for corner in corners(whole):
        path = require_file(bench_folder(whole, "noise", corner) / "noise.raw")
        try:
            vectors = raw.load(path, ["frequency", "inoise_spectrum"])
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
        frequency = np.real(vectors["frequency"])
        mask = (frequency >= PLOT_SPAN[0]) & (frequency <= PLOT_SPAN[1])
        figure_db = 10 * np.log10(np.abs(vectors["inoise_spectrum"]) ** 2 / (
            4 * noise.BOLTZMANN * noise.REFERENCE_TEMPERATURE * noise.SOURCE_RESISTANCE))
        axes.plot(frequency[mask] / 1e9, figure_db[mask], linewidth=1.2, label=corner)
    axes.plot([noise.FREQUENCY / 1e9], [spec_of(whole, "nf")["max"]], "kv", label="limit at 2.44 GHz")
    band_axes(axes, "noise figure, dB")
    return finish(figure, f"Noise figure, {whole.text()}")


def fill(template, fields):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if used != set(fields):
        raise DatasheetError(f"the template names {', '.join(sorted(used - set(fields))) or 'nothing'} that the script "
                             f"does not fill, and leaves out {', '.join(sorted(set(fields) - used)) or 'nothing'}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: fields[match.group(1)], template)


def build(arguments):
    git = subprocess.run(["git", "describe", "--always", "--abbrev=7", "--dirty= with uncommitted changes"], cwd=ROOT,
                         capture_output=True, text=True)
    checkout = git.stdout.strip() if git.returncode == 0 else "not recorded"
    folders = {"whole": Path(arguments.whole), "core": Path(arguments.core)} | {
        name: Path(arguments.runs) / name for name in ("wake_compare", "wake_counts", "reference_limits")}

    # the commit given for a run, else the checkout's for a run inside it; a run elsewhere has none
    commits = {name: getattr(arguments, f"{name}_commit") or arguments.commit or
               (checkout if folder.resolve().is_relative_to(ROOT) else "not recorded")
               for name, folder in folders.items()}
    whole = load_signoff_run(folders["whole"], "simmer_wake sign-off", commits["whole"])
    core = load_signoff_run(folders["core"], "lna_core sign-off", commits["core"])
    compare = Run("wake-compare", folders["wake_compare"], "make wake-compare", commits["wake_compare"])
    counts_run = Run("wake-counts", folders["wake_counts"], "make wake-counts", commits["wake_counts"])
    count_runs = wake_count_runs(folders["wake_counts"], commits["wake_counts"])
    limit_runs = {shape: Run(f"reference-limits {shape}", folders["reference_limits"] / shape, "make reference-limits",
                             commits["reference_limits"]) for shape in RISE_SHAPES}

    # every wake run with fast charge on, and the model, take the one count that the template states
    parameters = require_file(bench_folder(whole, "envelope", "tt") / "model_parameters.json")
    decks = [*whole.folder.glob("spec/wake/*"), *compare.folder.glob("spec/wake/*"),
             *counts_run.folder.glob("enable_*/spec/wake_phase/*")]
    cycles = single([fast_charge_cycles(decks), json.loads(parameters.read_text())["fast_charge_cycles"]],
                    "the fc_cycles of the wake runs and the model")
    if fast_charge_cycles(compare.folder.glob("spec/wake_off/*")) != 0:
        raise DatasheetError(f"the wake_off bench of {compare.folder} runs with fast charge on")

    # tables
    counts, cases = sequencer_counts(), reference_cases(whole)
    limits_table, limits = rise_limits(whole, limit_runs, cases)
    listen, listen_text = listen_table(parameters, checkout)
    delay = next(row for row in whole.rows if row["spec"]["name"] == "reference_detector_delay")
    late, supply = bench_wheres(whole, "wake_late"), bench_wheres(whole, "supply")
    runs = [whole, core, compare, counts_run, *limit_runs.values(), listen]
    fields = row_tables([whole, core]) | {name.lower(): str(value) for name, value in counts.items()} | {
        "whole_run": whole.text(), "compare_run": compare.text(), "counts_run": counts_run.text(),
        "limits_runs": listing(run.text() for run in limit_runs.values()), "listen_commit": checkout,
        "default_fc_cycles": str(cycles), "phase_steps": str(PHASE_STEPS), "wake_phase": WAKE_PHASE,
        "late_reference": short_time(model.LATE_REFERENCE),
        "request_delay": short_time(model.REQUEST_DELAY), "linear_limit": short_time(limits["linear"]),
        "first_order_limit": short_time(limits["first_order"]),
        "detector_delays": f"{delay['least']} to {delay['greatest']} {delay['unit']}",
        "late_delay": short_time(single([deck_parameter(bench_folder(whole, "wake_late", where) / "wake.sp",
                                                        "reference_delay") for where in late], "the late delays")),
        "corners_table": table(["Corner", "Process", "vdd", "Temperature", "res, cap, hbt"], [
            [name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
             ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))]
            for name, corner in corners(whole).items()]),
        "runs_table": table(["Run", "Command", "Folder", "Commit", "Verdict"], [
            [run.name, f"`{run.command}`", run.shown_folder(), run.commit,
             f"SIGNOFF {run.report['verdict']}" if run.report else "no verdict"] for run in runs]),
        "pending_table": table(["Item", "Reason"], read_pending(ROOT / "signoff" / "pending")),
        "area_table": area_table(whole, core),
        "wake_table": wake_table(whole, compare),
        "modes_table": modes_table(counts),
        "limits_table": limits_table,
        "ready_table": figure_table(whole, corners(whole), READY_COLUMNS),
        "counts_table": counts_table(count_runs, counts),
        "phases_table": phases_table(count_runs),
        "detector_table": figure_table(whole, corners(whole), DETECTOR_COLUMNS),
        "late_table": figure_table(whole, late, LATE_COLUMNS),
        "bias_table": bias_table(whole, cases),
        "supply_table": supply_table(whole, supply),
        "quiet_clock_table": figure_table(whole, supply, QUIET_CLOCK_COLUMNS),
        "clock_tt_table": figure_table(whole, ["tt"], CLOCK_COLUMNS),
        "reference_on_table": figure_table(whole, [where for where in supply if "=" in where], REFERENCE_ON_COLUMNS),
        "model_table": figure_table(whole, corners(whole), MODEL_COLUMNS),
        "branch_table": figure_table(whole, corners(whole), BRANCH_COLUMNS),
        "listen_table": listen_text,
        "cpu_table": cpu_table([whole, core]),
    }
    document = fill(require_file(arguments.template).read_text(), fields)
    images = {"sparameters.png": sparameters_plot(whole), "noise_figure.png": noise_plot(whole),
              "wake_envelope.png": wake_plot(compare)}

    # write
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for filename, content in images.items():
        (out / filename).write_bytes(content)
    (out / "datasheet.md").write_text("<!-- Generated by doc/datasheet.py from doc/datasheet_template.md and the runs "
                                      "that it names; edit the template or the script and run make datasheet, never "
                                      "this file. -->\n\n" + document)
    if arguments.readme:
        text = require_file(arguments.readme).read_text()
        if not (match := re.search(r"^## Results\n(.*?)(?=^## )", text, re.M | re.S)):
            raise DatasheetError(f"{arguments.readme} has no section Results followed by another")
        results = readme_results([whole, core])
        Path(arguments.readme).write_text(f"{text[:match.start(1)]}\n{results}\n{text[match.end(1):]}")
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Writes the datasheet and the README's results from the runs.")
    parser.add_argument("--whole", default=ROOT / "build/signoff/simmer_wake", help="run of signoff/simmer_wake.toml")
    parser.add_argument("--core", default=ROOT / "build/signoff/lna_core", help="run of signoff/lna_core.toml")
    parser.add_argument("--runs", default=ROOT / "build/runs", help="folder that holds wake_compare, wake_counts and "
                        "reference_limits, the runs of make wake-compare, wake-counts and reference-limits")
    parser.add_argument("--commit", help="commit that made the runs (default: this checkout's, for runs inside it)")
    for name in ("whole", "core", "wake-compare", "wake-counts", "reference-limits"):
        parser.add_argument(f"--{name}-commit", help=f"commit of the {name} run, if it differs")
    parser.add_argument("--template", default=ROOT / "doc/datasheet_template.md")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for datasheet.md and the plots")
    parser.add_argument("--readme", default=ROOT / "README.md", help="README whose section Results takes the "
                        "specification's rows, or '' for none")
    try:
        print(f"wrote {build(parser.parse_args(argv))}")
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
