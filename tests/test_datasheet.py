import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"
COUNTS = {"FAST_CHARGE_MINIMUM": 2, "SETTLE_CYCLES": 1, "RESISTOR_WAIT_CYCLES": 256, "RAMP_MULTIPLE": 16,
          "RAMP_TIMEOUT_CYCLES": 16}
PERIOD = 31.25e-9
CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 85},
]
BIAS_DECK = """simmer_wake bias chain
.param enable_time=6.5238e-08
.param fc_cycles=2
.csparam stop_time=1.6u settled_from=1.55u
.param reference_delay={delay} reference_ramp={ramp} reference_tau={tau} linear_share={share} reference_level={level}
"""
RISE_ROWS = [{"name": f"{node}_at_ready_{shape}", "figure": f"bias_reference.{shape}_{node}_mv", "min": -bound,
              "max": bound, "unit": "mV"}
             for shape in datasheet.RISE_SHAPES for node, bound in (("gate", 10), ("casc", 20))]
EXTRACTED = "* lna_core, extracted by Magic\n* lna_cascbias\n"
WAKE_DECK = """simmer_wake wake-up
.param enable_time={enable}
.param fc_cycles={count}
vclock clock_source 0 pulse(0 {{vdd}} 15.625n 1n 1n 14.625n 31.25n)
venable enable_source 0 pwl(0 0 {{enable_time}} 0 {{enable_time+1n}} {{vdd}})
"""


def write_run(folder, values_text):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "simmer_wake", "verdict": "PASS"}\n')
    (folder / "spec" / "values.csv").write_text(values_text)
    return folder


def values(*numbers):
    return [datasheet.Value("row", f"corner_{index}", number, "dB", "schematic")
            for index, number in enumerate(numbers)]


def signoff_run(folder, benches, specs, run_values, items=(), figures=None):
    configuration = {"corner": CORNERS, "bench": benches,
                     "spec": [dict(spec, origin=spec.get("origin", "simmer_wake.toml")) for spec in specs]}
    report = {"name": "simmer_wake", "verdict": "OPEN", "figures": figures or {},
              "checks": {"spec": {"items": list(items)}}}
    return datasheet.SignoffRun("simmer_wake sign-off", folder, "signoff run", "0000000", configuration, report,
                                run_values)


def write_bench(run, bench, where, filename, text, cells=EXTRACTED):
    folder = datasheet.bench_folder(run, bench, where)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / filename).write_text(text)
    (folder / "cells.spice").write_text(cells)
    return folder


def write_count_run(folder, count, enable, figures, corners=datasheet.WAKE_COUNT_CORNERS, bench="wake_count"):
    for corner in corners:
        bench_folder = folder / "spec" / bench / corner
        bench_folder.mkdir(parents=True)
        (bench_folder / "wake.sp").write_text(WAKE_DECK.format(enable=enable, count=count))
        (bench_folder / "cells.spice").write_text(EXTRACTED)
        (bench_folder / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures[corner].items()))
    return datasheet.Run(folder.name, folder, "make wake-counts", "0000000")


# run files

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_signoff_run(tmp_path / "absent", "simmer_wake sign-off", "0000000")


def test_missing_values_fail(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "simmer_wake"}\n')
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.load_signoff_run(folder, "simmer_wake sign-off", "0000000")


def test_whole_command_fails_on_a_missing_folder(tmp_path, capsys):
    status = datasheet.main(["--whole", str(tmp_path / "absent"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "absent is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("line", [
    "s21,tt,12.4,dB\n",
    "s21,tt,twelve,dB,schematic\n",
    "s21,tt,nan,dB,schematic\n",
    "s21,,12.4,dB,schematic\n",
    "\n",
    "s21,tt,12.4,dB,schematic,extra\n",
])
def test_unparsed_line_fails(tmp_path, line):
    folder = write_run(tmp_path / "run", HEADER + "s21,ss_cold,12.6,dB,schematic\n" + line)
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.read_values(folder / "spec" / "values.csv")


def test_wrong_header_fails(tmp_path):
    folder = write_run(tmp_path / "run", "row,where,value\ns21,tt,12.4\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(folder / "spec" / "values.csv")


def test_parsed_values(tmp_path):
    folder = write_run(tmp_path / "run", HEADER + "s21,tt,12.374,dB,schematic\nidd_off,ff_hot temp=85,0.99,uA,schematic\n")
    parsed = datasheet.read_values(folder / "spec" / "values.csv")
    assert parsed == [datasheet.Value("s21", "tt", 12.374, "dB", "schematic"),
                      datasheet.Value("idd_off", "ff_hot temp=85", 0.99, "uA", "schematic")]


@pytest.mark.parametrize("text", ["wake_us = 0.1x\n", "wake_us = nan\n", "wake_us = 0.1\nwake_us = 0.2\n"])
def test_garbled_figure_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="wake_us"):
        datasheet.read_printed(tmp_path / "command.log", ["wake_us"])


def test_figure_not_printed_fails(tmp_path):
    (tmp_path / "command.log").write_text("gain_db = 31.8\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no wake_us"):
        datasheet.read_printed(tmp_path / "command.log", ["wake_us"])


@pytest.mark.parametrize("text, expected", [("0.5u", 5e-7), ("108.375n", 108.375e-9), ("1", 1.0), ("2meg", 2e6)])
def test_spice_numbers(text, expected):
    assert datasheet.spice_number(text) == pytest.approx(expected, rel=1e-12)


def test_deck_parameter_set_twice_fails(tmp_path):
    deck = tmp_path / "bias.sp"
    deck.write_text("title\n.param reference_delay=0 reference_ramp=1n\n.param reference_delay=0.5u\n")
    assert datasheet.deck_parameter(deck, "reference_ramp") == pytest.approx(1e-9)
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.deck_parameter(deck, "reference_delay")


# paths

def test_path_of_another_checkout_is_shown_from_its_root(tmp_path):
    checkout = tmp_path / "ci" / "main"
    (checkout / "signoff").mkdir(parents=True)
    (checkout / "Makefile").write_text("all:\n")
    run = checkout / "build" / "signoff" / "simmer_wake"
    run.mkdir(parents=True)
    assert datasheet.shown_path(run) == "build/signoff/simmer_wake"


def test_path_outside_any_checkout_is_shown_from_build(tmp_path):
    assert datasheet.shown_path(tmp_path / "build" / "runs" / "wake_counts") == "build/runs/wake_counts"
    with pytest.raises(datasheet.DatasheetError, match="no checkout"):
        datasheet.shown_path(tmp_path / "elsewhere")


# worst values

@pytest.mark.parametrize("numbers", [(11.8, 12.9), (12.9, 11.8)])
def test_worst_of_a_min_row_is_the_least(numbers):
    assert datasheet.worst(values(*numbers), minimum=10).value == 11.8


@pytest.mark.parametrize("numbers", [(-12.0, -13.9), (-13.9, -12.0)])
def test_worst_of_a_max_row_is_the_greatest(numbers):
    assert datasheet.worst(values(*numbers), maximum=-8).value == -12.0


@pytest.mark.parametrize("numbers", [(0.89, 1.04), (1.04, 0.89), (1.13, 0.95), (0.95, 1.13)])
def test_worst_of_a_range_is_nearest_either_limit(numbers):
    expected = 0.89 if 0.89 in numbers else 1.13
    assert datasheet.worst(values(*numbers), minimum=0.85, maximum=1.15).value == expected


def test_worst_names_its_corner():
    picked = datasheet.worst(values(12.5, 11.7, 12.1), minimum=10)
    assert (picked.where, picked.value) == ("corner_1", 11.7)


# pending list

def test_pending_key_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crossing_headroom   out of reach; M1 at 42.9 mV\nsimmer_wake:spec:long_gate\n")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_pending(path)


def test_headroom_note_quotes_the_pending_row():
    pending = {"crossing_headroom": "out of reach (the note); at ff, 1.08 V M1 is 42.9 mV; every device saturates"}
    assert datasheet.headroom_note(pending) == (
        "- Out of reach (the note).\n- At ff, 1.08 V M1 is 42.9 mV.\n- Every device saturates.")
    with pytest.raises(datasheet.DatasheetError, match="crossing_headroom"):
        datasheet.headroom_note({})


def test_rows_with_flow_corners_and_an_open_row(tmp_path):
    benches = [{"name": "flow", "command": "python3 flow/run.py", "no_corners": "its own corners"},
               {"name": "envelope", "command": "python3 -m simmer.model_bench envelope"}]
    specs = [
        {"name": "flow_hold", "figure": "flow.hold_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"],
         "about": "sequencer worst hold slack", "origin": "simmer_wake.limits.toml"},
        {"name": "headroom_m1", "figure": "envelope.margin_m1_mv", "min": 50, "unit": "mV", "about": "M1 headroom"},
        {"name": "long_gate", "figure": "envelope.long_gate_mv", "min": -10, "max": 10, "unit": "mV",
         "about": "gate at ready, 1 us ramp", "out_of_reach": ["a", "b", "c"]},
    ]
    run_values = [
        datasheet.Value("flow_hold", "tt", 0.128256, "ns", "routed"),
        datasheet.Value("headroom_m1", "tt", 78.5, "mV", "extracted"),
        datasheet.Value("headroom_m1", "ff_hot", 66.3, "mV", "extracted"),
        datasheet.Value("long_gate", "tt", -9.0, "mV", "extracted"),
        datasheet.Value("long_gate", "ff_hot", -34.0, "mV", "extracted"),
    ]
    items = [{"name": "flow_hold", "status": "pass"}, {"name": "headroom_m1", "status": "pass"},
             {"name": "long_gate", "status": "fail", "pending": "out of reach", "may_stand": True}]
    figures = {"spec.flow_hold": 0.128256, "spec.headroom_m1": 66.3, "spec.long_gate": -34.0}
    run = signoff_run(tmp_path / "run", benches, specs, run_values, items, figures)
    write_bench(run, "flow", "tt", "command.log",
                "hold_slack_ns = 0.128256\nhold_slack_slow_ns = 0.307532\nhold_slack_fast_ns = 0.128256\n")
    pending = {"simmer_wake:spec:long_gate": "the ramp outlasts the count", "crossing_headroom": "two crossings"}

    specification_table, project_table, headroom_table = datasheet.row_tables([run], pending)

    assert ("| Sequencer worst hold slack | at least 0 ns |  | 0.1283 ns | fast corner | routed layout | "
            "simmer_wake sign-off | met |") in specification_table
    assert "| M1 headroom | at least 50 mV | 78.50 mV | 66.30 mV | ff_hot | model |" in headroom_table
    assert ("| Gate at ready, 1 us ramp | -10 to 10 mV | -9.000 mV | -34.00 mV | ff_hot | model | "
            "simmer_wake sign-off | unmet, out of reach |") in project_table
    assert ("| Gate at ready, 1 us ramp | -34.00 mV at ff_hot | simmer_wake sign-off | "
            "the ramp outlasts the count |") in project_table
    assert datasheet.unmatched_pending(pending, [run]) == []
    with pytest.raises(datasheet.DatasheetError, match="neither run"):
        datasheet.unmatched_pending({"simmer_wake:spec:absent_row": "why"}, [run])


def test_failed_row_that_is_not_pending_fails_open(tmp_path):
    run = signoff_run(tmp_path / "run", [], [], [], [{"name": "wake", "status": "pass", "pending": "why"}])
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.status(run, {"name": "wake"}, None)


# sequencer

def test_sequencer_counts_given_twice_fail(tmp_path):
    path = tmp_path / "wake_seq.sv"
    text = "".join(f"    parameter int unsigned {name} = {value},\n" for name, value in COUNTS.items())
    path.write_text(text)
    assert datasheet.sequencer_counts(path) == COUNTS
    path.write_text(text + "    parameter int unsigned SETTLE_CYCLES = 2\n")
    with pytest.raises(datasheet.DatasheetError, match="SETTLE_CYCLES 2 times"):
        datasheet.sequencer_counts(path)


@pytest.mark.parametrize("fc_cycles, edges, span_cycles", [
    (2, (4, 5), (4, 5)),
    (15, (17, 18), (17, 18)),
    (0, (2, 258), (257, 258)),
    (1, (3, 258), (257, 258)),
])
def test_ready_edges_from_the_model(fc_cycles, edges, span_cycles):
    found, (low, high) = datasheet.ready_edges(COUNTS, fc_cycles)
    assert found == edges
    assert low == pytest.approx(span_cycles[0] * PERIOD, rel=1e-9)
    assert high == pytest.approx(span_cycles[1] * PERIOD + datasheet.model.REQUEST_DELAY, rel=1e-9)


def test_settle_count_moves_ready_alone():
    assert datasheet.ready_edges(dict(COUNTS, SETTLE_CYCLES=2), 2)[0] == (4, 6)


def test_modes_table():
    text = datasheet.modes_table(COUNTS, "4.5 to 5.2 ns")
    lines = text.splitlines()
    assert lines[0] == "| fc_cycles | fc falls on | ready rises on | Ready after en, or after a later reference |"
    assert lines[2] == "| 0 | stays low | E258 | 8.03125 to 8.0645 us |"
    assert lines[3] == "| 1 | E3, then the gate settles through Rb | E258 | 8.03125 to 8.0645 us |"
    assert lines[4] == "| 2 | E4 | E5 | 0.125 to 0.15825 us |"
    assert lines[17] == "| 15 | E17 | E18 | 0.53125 to 0.5645 us |"
    assert len([line for line in lines if line.startswith("| ")]) == 17
    assert "(4.5 to 5.2 ns)" in text


@pytest.mark.parametrize("ready_us", [0.120, 0.172])
def test_ready_outside_the_span_fails(ready_us):
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.check_ready("run", ready_us, (125e-9, 158.25e-9), 6.5e-9 + datasheet.READY_PATH_TOLERANCE)


def test_ready_at_the_latest_phase_is_inside_the_span():
    datasheet.check_ready("run", 0.162885, (125e-9, 158.25e-9), 6.5e-9 + datasheet.READY_PATH_TOLERANCE)


@pytest.mark.parametrize("offset, catch", [(0.502, False), (-0.501, True)])
def test_trip_on_its_side(offset, catch):
    assert datasheet.trip_side("run", offset, catch) == datasheet.quantity(offset, "ns")


@pytest.mark.parametrize("offset, catch, word", [(-0.5, False, "catches"), (0.5, True, "misses")])
def test_trip_on_the_wrong_side_fails(offset, catch, word):
    with pytest.raises(datasheet.DatasheetError, match=word):
        datasheet.trip_side("run", offset, catch)


# make wake-counts

def test_missing_wake_counts_run_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    figures = {corner: {"wake_us": 0.04, "ready_after_us": 0.16, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    for count in datasheet.makefile_list("WAKE_COUNTS"):
        if count != "7":
            write_count_run(folder / f"count_{count}", count, "60n", figures)
    for enable in datasheet.makefile_list("WAKE_PHASES"):
        write_count_run(folder / f"enable_{enable}", 2, enable, figures, bench="wake_phase")
    with pytest.raises(datasheet.DatasheetError, match="count_7"):
        datasheet.load_wake_counts(folder, "0000000")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_wake_counts(tmp_path / "absent", "0000000")


def test_en_time_run_under_the_count_bench_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    figures = {corner: {"wake_us": 0.04, "ready_after_us": 0.16, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    for count in datasheet.makefile_list("WAKE_COUNTS"):
        write_count_run(folder / f"count_{count}", count, "60n", figures)
    for enable in datasheet.makefile_list("WAKE_PHASES"):
        write_count_run(folder / f"enable_{enable}", 2, enable, figures)
    with pytest.raises(datasheet.DatasheetError, match="wake_phase"):
        datasheet.load_wake_counts(folder, "0000000")


def test_wake_counts_run_of_one_corner_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    figures = {"tt": {"wake_us": 0.04, "ready_after_us": 0.16, "ready_margin_us": 0.1}}
    for count in datasheet.makefile_list("WAKE_COUNTS"):
        write_count_run(folder / f"count_{count}", count, "60n", figures, corners=["tt"])
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.load_wake_counts(folder, "0000000")


def test_counts_table(tmp_path):
    counts_run = datasheet.Run("wake-counts", tmp_path / "build" / "runs" / "wake_counts", "make wake-counts", "0")
    runs = {
        ("count", "1"): write_count_run(counts_run.folder / "count_1", 1, "65n", {
            "tt": {"wake_us": 0.9, "ready_after_us": 8.0700, "ready_margin_us": 7.17},
            "ss_cold": {"wake_us": 1.2, "ready_after_us": 8.0702, "ready_margin_us": 6.87}}),
        ("count", "2"): write_count_run(counts_run.folder / "count_2", 2, "65n", {
            "tt": {"wake_us": 0.0412, "ready_after_us": 0.1629, "ready_margin_us": 0.1217},
            "ss_cold": {"wake_us": 0.0551, "ready_after_us": 0.1641, "ready_margin_us": 0.109}}),
    }
    text = datasheet.counts_table(counts_run, runs, COUNTS, {"tt": 6.5e-9, "ss_cold": 7.7e-9})
    lines = text.splitlines()
    assert lines[0] == ("| fc_cycles | Wake-up, tt | Ready, tt | Ready after the last entry, tt | Wake-up, ss_cold | "
                        "Ready, ss_cold | Ready after the last entry, ss_cold | Ready, computed | Run |")
    assert lines[2] == ("| 1 | 0.9000 us | 8.070 us | 7.170 us | 1.200 us | 8.070 us | 6.870 us | "
                        "8.03125 to 8.0645 us | count_1 |")
    assert lines[3] == ("| 2 | 0.04120 us | 0.1629 us | 0.1217 us | 0.05510 us | 0.1641 us | 0.1090 us | "
                        "0.125 to 0.15825 us | count_2 |")
    assert "folder of build/runs/wake_counts" in text
    assert "(extracted layout)" in text


def test_counts_run_of_another_count_fails(tmp_path):
    counts_run = datasheet.Run("wake-counts", tmp_path / "build" / "wake_counts", "make wake-counts", "0")
    figures = {corner: {"wake_us": 0.04, "ready_after_us": 0.16, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    runs = {("count", "4"): write_count_run(counts_run.folder / "count_4", 2, "65n", figures)}
    with pytest.raises(datasheet.DatasheetError, match="not 4"):
        datasheet.counts_table(counts_run, runs, COUNTS, {"tt": 5e-9, "ss_cold": 5e-9})


@pytest.mark.parametrize("enable, offset, clock", [
    ("108.375n", "1.00 ns before", "low"),
    ("110.375n", "1.00 ns after", "high"),
    ("101.375n", "8.00 ns before", "low"),
    ("126n", "14.6 ns before", "low"),
])
def test_phases_table(tmp_path, enable, offset, clock):
    counts_run = datasheet.Run("wake-counts", tmp_path / "build" / "wake_counts", "make wake-counts", "0")
    figures = {corner: {"wake_us": 0.1, "ready_after_us": 0.2, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    runs = {("enable", enable): write_count_run(counts_run.folder / f"enable_{enable}", 2, enable, figures,
                                                bench="wake_phase")}
    row = datasheet.phases_table(counts_run, runs).splitlines()[2]
    start = enable.removesuffix("n")
    assert row == (f"| {start} ns | {offset} | {clock} | 0.1000 us | 0.2000 us | 0.1000 us | 0.2000 us | "
                   f"enable_{enable} |")


# reference

@pytest.mark.parametrize("settings, expected", [
    ({"delay": "0", "ramp": "1n", "tau": "1n", "share": "1", "level": "1"}, ("a step at en", 0.0)),
    ({"delay": "0.5u", "ramp": "1n", "tau": "1n", "share": "1", "level": "1"}, ("a step 0.5 us after en", 0.0)),
    ({"delay": "0", "ramp": "0.15u", "tau": "1n", "share": "1", "level": "1"},
     ("a linear rise over 0.15 us from en", 0.15e-6)),
    ({"delay": "0", "ramp": "1n", "tau": "40n", "share": "0", "level": "1"},
     ("a first-order rise of time constant 40 ns from en", 40e-9)),
    ({"delay": "0", "ramp": "1n", "tau": "1n", "share": "1", "level": "0.8"}, ("a step at en to 80% of its value",
                                                                               0.0)),
])
def test_reference_shape(tmp_path, settings, expected):
    path = tmp_path / "bias_case.sp"
    path.write_text(BIAS_DECK.format(**settings))
    text, rise = datasheet.reference_shape(path)
    assert text == expected[0]
    assert rise == pytest.approx(expected[1], abs=1e-15)


def test_reference_of_two_shapes_fails(tmp_path):
    path = tmp_path / "bias_case.sp"
    path.write_text(BIAS_DECK.format(delay="0", ramp="0.1u", tau="40n", share="0.5", level="1"))
    with pytest.raises(datasheet.DatasheetError, match="first order"):
        datasheet.reference_shape(path)


def write_sweep(folder, shape, figures, cells=EXTRACTED):
    """A make reference-limits run of one shape; figures gives (gate, casc) by corner and length."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER)
    for corner, lengths in figures.items():
        bench = folder / "spec" / "reference_sweep" / corner
        bench.mkdir(parents=True)
        (bench / "cells.spice").write_text(cells)
        (bench / "command.log").write_text("".join(
            f"{shape}_{length.replace('.', 'p')}_ready_ns = 200\n{shape}_{length.replace('.', 'p')}_gate_mv = {gate}\n"
            f"{shape}_{length.replace('.', 'p')}_casc_mv = {casc}\n" for length, (gate, casc) in lengths.items()))
    return datasheet.Run(f"reference-limits {shape}", folder, "make reference-limits", "0")


LINEAR_SWEEP = {
    "sf_hot": {"0.1u": (0.42, 2.77), "0.15u": (-0.73, -0.89), "0.2u": (-7.1, -24.3), "0.5u": (-30.6, -118.8),
               "0.7u": (0.83, 3.47), "2u": (0.83, 3.46)},
    "ff_hot": {"0.1u": (0.53, 0.61), "0.15u": (0.52, 12.5), "0.2u": (0.17, -0.93), "0.5u": (0.53, 0.63),
               "0.7u": (0.53, 0.62), "2u": (0.53, 0.63)},
}
FIRST_ORDER_SWEEP = {
    "sf_hot": {"0.03u": (-1.4, -4.4), "0.04u": (-3.6, -12.9), "0.05u": (-6.0, -22.5), "0.3u": (-34.0, -131.8),
               "0.5u": (-3.7, -15.1)},
    "ff_hot": {"0.03u": (-0.8, -4.5), "0.04u": (-2.0, -9.0), "0.05u": (-4.2, -17.6), "0.3u": (-6.1, -19.9),
               "0.5u": (-5.3, -19.5)},
}


def limits_setting(tmp_path, linear=LINEAR_SWEEP, first_order=FIRST_ORDER_SWEEP):
    whole = signoff_run(tmp_path / "run", [], RISE_ROWS, [])
    runs = {"linear": write_sweep(tmp_path / "limits" / "linear", "linear", linear),
            "first_order": write_sweep(tmp_path / "limits" / "first_order", "first_order", first_order)}
    cases = {"linear": ("a linear rise over 0.15 us from en", 0.15e-6),
             "first_order": ("a first-order rise of time constant 40 ns from en", 40e-9)}
    return whole, runs, cases


def test_rise_limits(tmp_path):
    text, limits = datasheet.rise_limits(*limits_setting(tmp_path))
    assert limits == {"linear": pytest.approx(0.15e-6), "first_order": pytest.approx(40e-9)}
    lines = text.splitlines()
    assert lines[0] == "| Rise | Holds up to | Misses | Holds again | Run |"
    assert lines[2] == ("| linear, ramp time | 0.15 us (casc 12.50 mV, ff_hot) | 0.2 us to 0.5 us (casc -118.8 mV "
                        "at 0.5 us, sf_hot) | 0.7 us to 2 us (casc 3.470 mV at 0.7 us, sf_hot) | "
                        "reference-limits linear |")
    assert lines[3] == ("| first order, time constant | 40 ns (casc -12.90 mV, sf_hot) | 50 ns to 0.3 us (casc "
                        "-131.8 mV at 0.3 us, sf_hot) | 0.5 us (casc -19.50 mV, ff_hot) | "
                        "reference-limits first_order |")
    assert "sf_hot and ff_hot (extracted layout)" in text
    assert "the gate within 10 mV and casc within 20 mV" in text


def test_limit_unlike_the_bench_case_fails(tmp_path):
    whole, runs, cases = limits_setting(tmp_path)
    cases["linear"] = ("a linear rise over 0.3 us from en", 0.3e-6)
    with pytest.raises(datasheet.DatasheetError, match="longest linear rise that holds .* is 0.15 us"):
        datasheet.rise_limits(whole, runs, cases)


def test_rise_holding_inside_the_band_fails(tmp_path):
    linear = {corner: dict(lengths) for corner, lengths in LINEAR_SWEEP.items()}
    linear["sf_hot"]["0.3u"], linear["ff_hot"]["0.3u"] = (-5.0, -15.0), (0.5, 0.6)
    with pytest.raises(datasheet.DatasheetError, match="hold between those that miss"):
        datasheet.rise_limits(*limits_setting(tmp_path, linear=linear))


def test_no_rise_holding_fails(tmp_path):
    first_order = {corner: dict(lengths) for corner, lengths in FIRST_ORDER_SWEEP.items()}
    first_order["ff_hot"]["0.03u"] = (-0.8, -24.5)
    with pytest.raises(datasheet.DatasheetError, match="no first_order rise holds"):
        datasheet.rise_limits(*limits_setting(tmp_path, first_order=first_order))


def test_rise_missing_at_a_corner_fails(tmp_path):
    linear = {corner: dict(lengths) for corner, lengths in LINEAR_SWEEP.items()}
    del linear["ff_hot"]["0.7u"]
    with pytest.raises(datasheet.DatasheetError, match="0.7 us has no full set of figures at ff_hot"):
        datasheet.rise_limits(*limits_setting(tmp_path, linear=linear))


def test_reference_limits_runs_of_both_shapes_and_corners(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_reference_limits(tmp_path / "limits", "0000000")
    write_sweep(tmp_path / "limits" / "linear", "linear", LINEAR_SWEEP)
    write_sweep(tmp_path / "limits" / "first_order", "first_order", {"sf_hot": FIRST_ORDER_SWEEP["sf_hot"]})
    with pytest.raises(datasheet.DatasheetError, match="first_order/spec/reference_sweep/ff_hot"):
        datasheet.load_reference_limits(tmp_path / "limits", "0000000")
    write_sweep(tmp_path / "limits" / "first_order", "first_order", {"ff_hot": FIRST_ORDER_SWEEP["ff_hot"]})
    runs = datasheet.load_reference_limits(tmp_path / "limits", "0000000")
    assert {shape: run.name for shape, run in runs.items()} == {"linear": "reference-limits linear",
                                                                "first_order": "reference-limits first_order"}


# reference detector

def test_detector_table(tmp_path):
    benches = [{"name": "reference_detector", "deck": "benches/reference_detector.sp"}]
    specs = [{"name": "reference_detector_delay", "figure": "reference_detector.delay_ns", "max": 10},
             {"name": "reference_detector_off_current", "figure": "reference_detector.current_off_na", "max": 100,
              "at": {"temp": 85}}]
    run_values = [datasheet.Value("reference_detector_delay", "tt", 5.1, "ns", "schematic"),
                  datasheet.Value("reference_detector_delay", "ff_hot", 4.9, "ns", "schematic"),
                  datasheet.Value("reference_detector_off_current", "tt temp=85", 2.73, "nA", "schematic"),
                  datasheet.Value("reference_detector_off_current", "ff_hot temp=85", 15.98, "nA", "schematic")]
    run = signoff_run(tmp_path / "run", benches, specs, run_values)
    names = ["current_off_na", "current_on_ua", "trip_rise_percent", "trip_fall_percent", "hysteresis_mv",
             "high_rise_percent", "trip_ratio", "ok_delay_ns", "high_delay_ns", "delay_ns"]
    printed = {"tt": (0.754, 9.569, 44.6, 38.6, 57.62, 58.0, 1.30, 4.72, 5.1, 5.1),
               "tt temp=85": (2.734, 9.557, 40.1, 34.6, 53.62, 51.7, 1.29, 4.76, 5.2, 5.2),
               "ff_hot temp=85": (15.98, 11.21, 39.4, 34.1, 53.33, 52.4, 1.33, 4.51, 4.9, 4.9),
               "ff_hot": (15.98, 11.21, 39.4, 34.1, 53.33, 52.4, 1.33, 4.51, 4.9, 4.9)}
    for where, numbers in printed.items():
        write_bench(run, "reference_detector", where, "run.log",
                    "current_off  =  -7.5e-10 from=  1e-06 to=  1.5e-06\n"
                    + "".join(f"{name} = {value}\n" for name, value in zip(names, numbers)))
    lines = datasheet.detector_table(run).splitlines()
    assert lines[2] == ("| tt | 44.6% | 38.6% | 58.0% | 1.30 | 57.62 mV | 4.720 ns | 5.100 ns | 9.569 uA | "
                        "2.734 nA |")
    assert lines[3] == ("| ff_hot | 39.4% | 34.1% | 52.4% | 1.33 | 53.33 mV | 4.510 ns | 4.900 ns | 11.21 uA | "
                        "15.98 nA |")
    assert ("ref_ok rises at 39.4% to 44.6% of the nominal Iref and falls at 34.1% to 38.6%, and ref_high rises at "
            "52.4% to 58.0%, 1.30 to 1.33 times") in lines[-1]


# supply

def test_quiet_clock_table(tmp_path):
    benches = [{"name": "supply", "command": "python3 -m simmer.supply run"}]
    specs = [{"name": "clock_edges_after_ready", "figure": "supply.clock_edges_after_ready", "max": 0,
              "at": {"temp": 85}}]
    run_values = [datasheet.Value("clock_edges_after_ready", "tt temp=85", 0, "", "schematic"),
                  datasheet.Value("clock_edges_after_ready", "ff_hot", 0, "", "schematic")]
    run = signoff_run(tmp_path / "run", benches, specs, run_values)
    common = "clock_edges_after_ready = 0\nclock_pulses_after_request = {pulses}\ninband_line_dbm = {line}\n"
    write_bench(run, "supply", "tt temp=85", "command.log", common.format(pulses=0, line=-131.2))
    write_bench(run, "supply", "ff_hot", "command.log", common.format(pulses=1, line=-133.0))
    with pytest.raises(datasheet.DatasheetError, match="tt at 27 C"):
        datasheet.quiet_clock_table(run)
    write_bench(run, "supply", "tt", "command.log",
                common.format(pulses=0, line=-131.5) + "inband_line_running_dbm = -110.1\n")
    lines = datasheet.quiet_clock_table(run).splitlines()
    assert lines[2] == "| tt | 1.20 V | 85 C | 0 | 0 | -131.2 dBm |"
    assert lines[3] == "| ff_hot | 1.32 V | 85 C | 0 | 1 | -133.0 dBm |"
    assert "| stopped at its source by clock_request | -131.5 dBm |" in lines
    assert "| running, the chip's gate held open | -110.1 dBm |" in lines


def test_template_with_an_unfilled_field_fails():
    with pytest.raises(datasheet.DatasheetError, match="absent"):
        datasheet.fill("{{present}} and {{absent}}", {"present": "x"})
