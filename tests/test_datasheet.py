import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"
COUNTS = {"REFERENCE_HOLD_CYCLES": 1, "FAST_CHARGE_MINIMUM": 3, "SETTLE_CYCLES": 1, "RESISTOR_WAIT_CYCLES": 256}
CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 85},
]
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


def write_count_run(folder, count, enable, figures, corners=datasheet.WAKE_COUNT_CORNERS):
    for corner in corners:
        bench = folder / "spec" / "wake_count" / corner
        bench.mkdir(parents=True)
        (bench / "wake.sp").write_text(WAKE_DECK.format(enable=enable, count=count))
        (bench / "cells.spice").write_text(EXTRACTED)
        (bench / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures[corner].items()))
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

@pytest.mark.parametrize("fc_cycles, expected", [
    (3, (4, (6, 7))),
    (15, (16, (18, 19))),
    (0, (256, (258, 259))),
    (2, (256, (258, 259))),
])
def test_ready_cycles_from_the_model(fc_cycles, expected):
    assert datasheet.ready_cycles(COUNTS, fc_cycles) == expected


def test_reference_hold_delays_the_start():
    assert datasheet.ready_cycles(dict(COUNTS, REFERENCE_HOLD_CYCLES=2), 3) == (4, (7, 8))


def test_modes_table():
    text = datasheet.modes_table(COUNTS, "4.5 to 5.2 ns")
    lines = text.splitlines()
    assert lines[0] == ("| fc_cycles | Fast charge | Start edge to ready | "
                        "Ready after en, or after a later reference |")
    assert lines[2] == "| 0 | off | 256 cycles | 258 to 259 cycles, 8.062 to 8.094 us |"
    assert lines[3] == "| 1 to 2 | 1 to 2 cycles, then through Rb | 256 cycles | 258 to 259 cycles, 8.062 to 8.094 us |"
    assert lines[4] == "| 3 | 3 cycles, 93.8 ns | 4 cycles | 6 to 7 cycles, 0.1875 to 0.2188 us |"
    assert lines[16] == "| 15 | 15 cycles, 469 ns | 16 cycles | 18 to 19 cycles, 0.5625 to 0.5938 us |"
    assert len([line for line in lines if line.startswith("| ")]) == 16


@pytest.mark.parametrize("ready_us", [0.180, 0.232])
def test_ready_outside_the_span_fails(ready_us):
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.check_ready("run", ready_us, (6, 7), 5e-9 + datasheet.READY_PATH_TOLERANCE)


def test_ready_at_the_worst_phase_is_inside_the_span():
    datasheet.check_ready("run", 0.22224, (6, 7), 5.18e-9 + datasheet.READY_PATH_TOLERANCE)


# make wake-counts

def test_missing_wake_counts_run_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    figures = {corner: {"wake_us": 0.12, "ready_after_us": 0.22, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    for count in datasheet.makefile_list("WAKE_COUNTS"):
        if count != "7":
            write_count_run(folder / f"count_{count}", count, "108.375n", figures)
    for enable in datasheet.makefile_list("WAKE_PHASES"):
        write_count_run(folder / f"enable_{enable}", 3, enable, figures)
    with pytest.raises(datasheet.DatasheetError, match="count_7"):
        datasheet.load_wake_counts(folder, "0000000")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_wake_counts(tmp_path / "absent", "0000000")


def test_wake_counts_run_of_one_corner_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    figures = {"tt": {"wake_us": 0.12, "ready_after_us": 0.22, "ready_margin_us": 0.1}}
    for count in datasheet.makefile_list("WAKE_COUNTS"):
        write_count_run(folder / f"count_{count}", count, "108.375n", figures, corners=["tt"])
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.load_wake_counts(folder, "0000000")


def test_counts_table(tmp_path):
    counts_run = datasheet.Run("wake-counts", tmp_path / "build" / "runs" / "wake_counts", "make wake-counts", "0")
    runs = {
        ("count", "2"): write_count_run(counts_run.folder / "count_2", 2, "108.375n", {
            "tt": {"wake_us": 0.9, "ready_after_us": 8.0948, "ready_margin_us": 7.19},
            "ss_cold": {"wake_us": 1.2, "ready_after_us": 8.0949, "ready_margin_us": 6.89}}),
        ("count", "3"): write_count_run(counts_run.folder / "count_3", 3, "108.375n", {
            "tt": {"wake_us": 0.101, "ready_after_us": 0.2222, "ready_margin_us": 0.121},
            "ss_cold": {"wake_us": 0.122, "ready_after_us": 0.2223, "ready_margin_us": 0.1}}),
    }
    text = datasheet.counts_table(counts_run, runs, COUNTS, {"tt": 4.72e-9, "ss_cold": 5.18e-9})
    lines = text.splitlines()
    assert lines[0] == ("| fc_cycles | Wake-up, tt | Ready, tt | Ready after the last entry, tt | Wake-up, ss_cold | "
                        "Ready, ss_cold | Ready after the last entry, ss_cold | Ready, computed | Run |")
    assert lines[2] == ("| 2 | 0.9000 us | 8.095 us | 7.190 us | 1.200 us | 8.095 us | 6.890 us | "
                        "258 to 259 cycles, 8.062 to 8.094 us | count_2 |")
    assert lines[3] == ("| 3 | 0.1010 us | 0.2222 us | 0.1210 us | 0.1220 us | 0.2223 us | 0.1000 us | "
                        "6 to 7 cycles, 0.1875 to 0.2188 us | count_3 |")
    assert "folder of build/runs/wake_counts" in text
    assert "(extracted layout)" in text


def test_counts_run_of_another_count_fails(tmp_path):
    counts_run = datasheet.Run("wake-counts", tmp_path / "build" / "wake_counts", "make wake-counts", "0")
    figures = {corner: {"wake_us": 0.1, "ready_after_us": 0.22, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    runs = {("count", "4"): write_count_run(counts_run.folder / "count_4", 3, "108.375n", figures)}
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
    runs = {("enable", enable): write_count_run(counts_run.folder / f"enable_{enable}", 3, enable, figures)}
    row = datasheet.phases_table(counts_run, runs).splitlines()[2]
    start = enable.removesuffix("n")
    assert row == (f"| {start} ns | {offset} | {clock} | 0.1000 us | 0.2000 us | 0.1000 us | 0.2000 us | "
                   f"enable_{enable} |")


# reference detector

def test_detector_table(tmp_path):
    benches = [{"name": "reference_detector", "deck": "benches/reference_detector.sp"}]
    specs = [{"name": "reference_detector_delay", "figure": "reference_detector.delay_ns", "max": 10},
             {"name": "reference_detector_off_current", "figure": "reference_detector.current_off_na", "max": 100,
              "at": {"temp": 85}}]
    run_values = [datasheet.Value("reference_detector_delay", "tt", 4.72, "ns", "schematic"),
                  datasheet.Value("reference_detector_delay", "ff_hot", 4.51, "ns", "schematic"),
                  datasheet.Value("reference_detector_off_current", "tt temp=85", 2.73, "nA", "schematic"),
                  datasheet.Value("reference_detector_off_current", "ff_hot temp=85", 15.98, "nA", "schematic")]
    run = signoff_run(tmp_path / "run", benches, specs, run_values)
    printed = {"tt": (0.754, 9.569, 49.93, 43.26, 57.62, 4.72), "tt temp=85": (2.734, 9.557, 43.95, 38.02, 53.62, 4.76),
               "ff_hot temp=85": (15.98, 11.21, 43.44, 37.49, 53.33, 4.51),
               "ff_hot": (15.98, 11.21, 43.44, 37.49, 53.33, 4.51)}
    names = ["current_off_na", "current_on_ua", "trip_rise_percent", "trip_fall_percent", "hysteresis_mv", "delay_ns"]
    for where, numbers in printed.items():
        write_bench(run, "reference_detector", where, "run.log",
                    "current_off  =  -7.5e-10 from=  1e-06 to=  1.5e-06\n"
                    + "".join(f"{name} = {value}\n" for name, value in zip(names, numbers)))
    lines = datasheet.detector_table(run).splitlines()
    assert lines[2] == "| tt | 49.9% | 43.3% | 57.62 mV | 4.720 ns | 9.569 uA | 2.734 nA |"
    assert lines[3] == "| ff_hot | 43.4% | 37.5% | 53.33 mV | 4.510 ns | 11.21 uA | 15.98 nA |"
    assert "rises at 43.4 to 49.9% of Iref and falls at 37.5 to 43.3%" in lines[-1]


def test_template_with_an_unfilled_field_fails():
    with pytest.raises(datasheet.DatasheetError, match="absent"):
        datasheet.fill("{{present}} and {{absent}}", {"present": "x"})
