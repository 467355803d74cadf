import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CORE_TABLE = TABLE_HEADER + (
    "| S21 across 2.400 to 2.4835 GHz with the drawn core extracted | at least 10 | 11.489 | dB | ss_hot | 11.489 | "
    "12.691 | met |\n"
    "| N+ areas outside NWell farther than 20 um from a substrate tie (LU.b), the project's own script | at most 0 | 0 "
    "|  | tt | 0 | 0 | met |\n")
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


def write_run(folder, values_text, table_text=CORE_TABLE, name="lna_core"):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(f'{{"name": "{name}", "verdict": "PASS"}}\n')
    (folder / "spec" / "values.csv").write_text(values_text)
    (folder / "spec" / "table.md").write_text(table_text)
    return folder


def table_row(label, spec, worst="1", where="tt", status="met", unit="dB", limit="at least 0"):
    return {"label": label, "limit": limit, "worst": worst, "unit": unit, "where": where, "least": worst,
            "greatest": worst, "status": status, "spec": spec}


def signoff_run(folder, benches, specs, run_values, rows=()):
    configuration = {"corner": CORNERS, "bench": benches,
                     "spec": [dict(spec, origin=spec.get("origin", "simmer_wake.toml")) for spec in specs]}
    return datasheet.Run("simmer_wake sign-off", folder, "signoff run", "0000000", configuration,
                         {"name": "simmer_wake", "verdict": "OPEN"}, run_values, list(rows))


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
    status = datasheet.main(["--whole", str(tmp_path / "absent"), "--out", str(tmp_path / "out"),
                             "--readme", str(tmp_path / "README.md")])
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


def test_table_rows_keep_signoff_words_and_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE_HEADER + "| \\|delta\\|, greatest | at most 1 | 0.90678 |  | ss_cold | 0.88395 | 0.90678 | "
                    "met on the schematic |\n")
    assert datasheet.read_table(path) == [{"label": "|delta|, greatest", "limit": "at most 1", "worst": "0.90678",
                                           "unit": "", "where": "ss_cold", "least": "0.88395",
                                           "greatest": "0.90678", "status": "met on the schematic"}]
    path.write_text(TABLE_HEADER + "| S21 | at least 10 | 11.489 | dB | ss_hot |\n")
    with pytest.raises(datasheet.DatasheetError, match="5 cells, not 8"):
        datasheet.read_table(path)


def test_table_rows_are_named_by_their_about(tmp_path):
    folder = write_run(tmp_path / "run", HEADER + "core_s21,ss_hot,11.4889,dB,layout\nlu_b,tt,0.0,,layout\n")
    run = datasheet.load_signoff_run(folder, "lna_core sign-off", "0000000")
    assert [row["spec"]["name"] for row in run.rows] == ["core_s21", "lu_b"]
    assert run.command == "signoff run signoff/lna_core.toml"
    (folder / "spec" / "table.md").write_text(CORE_TABLE + "| a row of no configuration | at most 1 | 0 |  | tt | 0 | 0 "
                                              "| met |\n")
    with pytest.raises(datasheet.DatasheetError, match="a row of no configuration"):
        datasheet.load_signoff_run(folder, "lna_core sign-off", "0000000")


@pytest.mark.parametrize("text", ["wake_us = 0.1x\n", "wake_us = nan\n", "wake_us = 0.1\nwake_us = 0.2\n"])
def test_garbled_figure_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="wake_us"):
        datasheet.read_printed(tmp_path / "command.log", ["wake_us"])


def test_figure_not_printed_fails(tmp_path):
    (tmp_path / "command.log").write_text("gain_db = 31.8\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no wake_us"):
        datasheet.read_printed(tmp_path / "command.log", ["wake_us"])


def test_deck_parameter_set_twice_fails(tmp_path):
    deck = tmp_path / "bias.sp"
    deck.write_text("title\n.param reference_delay=0 reference_ramp=1n\n.param reference_delay=0.5u\n")
    assert datasheet.deck_parameter(deck, "reference_ramp") == pytest.approx(1e-9)
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.deck_parameter(deck, "reference_delay")


@pytest.mark.parametrize("value", [11.4889, 0.0514019, -230.555, 0.0, 0.1, 1.2793, 25.13013])
def test_numbers_as_signoff_prints_them(value):
    assert datasheet.number(value) == f"{value:.5g}"


def test_large_numbers_in_no_exponent_form():
    assert datasheet.number(231141.4) == "231141"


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


# sources

@pytest.mark.parametrize("cells, expected", [
    (EXTRACTED, "lna_core extracted"),
    ("* lna_core, extracted by Magic\n* sg13g2_buf_1, extracted by Magic\n", "extracted layout"),
    ("* lna_core\n* lna_cascbias\n", "schematic"),
])
def test_source_names_the_extracted_cells(tmp_path, cells, expected):
    run = signoff_run(tmp_path / "run", [{"name": "sparam", "deck": "benches/sparam.sp"}], [], [])
    write_bench(run, "sparam", "tt", "run.log", "", cells=cells)
    assert datasheet.source(run, "sparam") == expected
    assert run.text() == f"run simmer_wake sign-off at commit 0000000 ({expected})"


def test_runs_of_two_sources_fail(tmp_path):
    run = signoff_run(tmp_path / "run", [], [], [])
    write_bench(run, "sparam", "tt", "run.log", "")
    write_bench(run, "noise", "tt", "run.log", "", cells="* lna_core\n")
    with pytest.raises(datasheet.DatasheetError, match="differ"):
        run.text()


# rows

def test_rows_in_the_words_of_signoff(tmp_path):
    benches = [{"name": "flow", "command": "python3 flow/run.py", "no_corners": "its own corners"},
               {"name": "sparam", "deck": "benches/sparam.sp"}]
    specs = [
        {"name": "flow_hold", "figure": "flow.hold_slack_ns", "origin": "simmer_wake.limits.toml"},
        {"name": "headroom_m1", "figure": "sparam.margin_m1_mv"},
        {"name": "long_gate", "figure": "sparam.long_gate_mv"},
    ]
    rows = [table_row("sequencer worst hold slack", specs[0], "0.11951", "tt", "met", "ns", "at least 0"),
            table_row("M1 headroom", specs[1], "61.829", "ff_hot", "met on the schematic", "mV", "at least 50"),
            table_row("gate at ready, 1 us ramp", specs[2], "-34", "ff_hot", "missed on the schematic, pending", "mV",
                      "at least -10, at most 10")]
    run = signoff_run(tmp_path / "run", benches, specs, [], [dict(row, spec=dict(row["spec"], origin=origin))
                                                             for row, origin in zip(rows, ["simmer_wake.limits.toml",
                                                                                           "simmer_wake.toml",
                                                                                           "simmer_wake.toml"])])
    write_bench(run, "sparam", "tt", "run.log", "")
    tables = datasheet.row_tables([run])
    assert ("| Sequencer worst hold slack | at least 0 ns | 0.11951 ns | no corner | 0.11951 to 0.11951 ns | "
            "routed layout | simmer_wake sign-off | met |") in tables["specification_table"]
    assert ("| M1 headroom | at least 50 mV | 61.829 mV | ff_hot | 61.829 to 61.829 mV | lna_core extracted | "
            "simmer_wake sign-off | met |") in tables["headroom_table"]
    assert ("| Gate at ready, 1 us ramp | at least -10, at most 10 mV | -34 mV | ff_hot | -34 to -34 mV | "
            "lna_core extracted | simmer_wake sign-off | missed, pending |") in tables["project_table"]


def test_readme_rows_agree_with_the_datasheet_to_the_digit(tmp_path):
    folder = write_run(tmp_path / "build" / "signoff" / "lna_core",
                       HEADER + "core_s21,ss_hot,11.4889,dB,layout\nlu_b,tt,0.0,,layout\n")
    run = datasheet.load_signoff_run(folder, "lna_core sign-off", "0314e68")
    write_bench(run, "core", "ss_hot", "run.log", "", cells="* lna_core, extracted by Magic\n")
    readme = datasheet.readme_results([run])
    assert "build/signoff/lna_core (SIGNOFF PASS) at commit 0314e68" in readme
    assert ("| S21 across 2.400 to 2.4835 GHz with the drawn core extracted | at least 10 dB | 11.489 dB | ss_hot | "
            "extracted layout | met |") in readme
    assert "N+ areas" not in readme
    assert ("| S21 across 2.400 to 2.4835 GHz with the drawn core extracted | at least 10 dB | 11.489 dB | ss_hot | "
            "11.489 to 12.691 dB | extracted layout | lna_core sign-off | met |") in datasheet.row_tables([run])[
        "specification_table"]


def test_pending_key_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ncrossing_headroom   out of reach; M1 at 42.9 mV\nsimmer_wake:spec:long_gate\n")
    with pytest.raises(datasheet.DatasheetError, match="simmer_wake:spec:long_gate give no reason"):
        datasheet.read_pending(path)
    path.write_text("# open items\ncrossing_headroom   out of reach; M1 at 42.9 mV\n")
    assert datasheet.read_pending(path) == [["crossing_headroom", "out of reach; M1 at 42.9 mV"]]


def test_cpu_minutes_of_command_benches_alone(tmp_path):
    benches = [{"name": "wake", "command": "python3 -m simmer.wake_bench run"},
               {"name": "sparam", "deck": "benches/sparam.sp"}]
    run = signoff_run(tmp_path / "run", benches, [], [])
    write_bench(run, "wake", "tt", "command.log", "wake_us = 0.04\nsimulation_cpu_minutes = 8.25\n")
    write_bench(run, "wake", "ff_hot", "command.log", "simulation_cpu_minutes = 10.5\n")
    write_bench(run, "sparam", "tt", "run.log", "s21_db = 12\n")
    lines = datasheet.cpu_table([run]).splitlines()
    assert lines[2:] == ["| wake | simmer_wake sign-off | 2 | 18.8 |", "| sparam | simmer_wake sign-off | 1 | none printed |"]


def test_figures_from_values_and_from_logs(tmp_path):
    benches = [{"name": "reference_detector", "deck": "benches/reference_detector.sp"}]
    run_values = [datasheet.Value("reference_detector_off_current", "tt temp=85", 2.734, "nA", "schematic"),
                  datasheet.Value("reference_detector_off_current", "ff_hot temp=85", 15.98, "nA", "schematic")]
    run = signoff_run(tmp_path / "run", benches, [], run_values)
    write_bench(run, "reference_detector", "tt", "run.log", "current_off  =  -7.5e-10 from=  1e-06\nok_delay_ns = 4.72\n")
    write_bench(run, "reference_detector", "ff_hot", "run.log", "ok_delay_ns = 4.51\n")
    columns = [("Delay to ref_ok", "reference_detector.ok_delay_ns", "ns"),
               ("Current at 85 C", "reference_detector_off_current temp=85", "nA")]
    assert datasheet.figure_table(run, ["tt", "ff_hot"], columns).splitlines()[2:] == [
        "| tt | 4.72 ns | 2.734 nA |", "| ff_hot | 4.51 ns | 15.98 nA |"]
    with pytest.raises(datasheet.DatasheetError, match="0 values of reference_detector_off_current at tt"):
        datasheet.value_at(run, "reference_detector_off_current", "tt")


def test_detector_table(tmp_path):
    benches = [{"name": "reference_detector", "deck": "benches/reference_detector.sp"}]
    rows = {"reference_detector_high_trip": 58.0, "reference_detector_trip_ratio": 1.30,
            "reference_detector_hysteresis": 57.62}
    run_values = [datasheet.Value(row, where, value + (where == "ff_hot"), "", "schematic")
                  for row, value in rows.items() for where in ("tt", "ff_hot")]
    run_values += [datasheet.Value("reference_detector_off_current", f"{where} temp=85", value, "nA", "schematic")
                   for where, value in (("tt", 2.734), ("ff_hot", 15.98))]
    run = signoff_run(tmp_path / "run", benches, [], run_values)
    names = ["current_on_ua", "trip_rise_percent", "trip_fall_percent", "ok_delay_ns", "high_delay_ns"]
    for where, numbers in {"tt": (9.569, 44.6, 38.6, 4.72, 5.1), "ff_hot": (11.21, 39.4, 34.1, 4.51, 4.9)}.items():
        write_bench(run, "reference_detector", where, "run.log",
                    "".join(f"{name} = {value}\n" for name, value in zip(names, numbers)))
    lines = datasheet.figure_table(run, datasheet.corners(run), datasheet.DETECTOR_COLUMNS).splitlines()
    assert lines[2] == "| tt | 44.6 % | 38.6 % | 58 % | 1.3 | 57.62 mV | 4.72 ns | 5.1 ns | 9.569 uA | 2.734 nA |"
    assert lines[3] == "| ff_hot | 39.4 % | 34.1 % | 59 % | 2.3 | 58.62 mV | 4.51 ns | 4.9 ns | 11.21 uA | 15.98 nA |"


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
    lines = datasheet.modes_table(COUNTS).splitlines()
    assert lines[0] == "| fc_cycles | fc falls on | ready rises on | Ready after en, or after a later reference |"
    assert lines[2] == "| 0 | stays low | E258 | 8.03125 to 8.0645 us |"
    assert lines[3] == "| 1 | E3, then the gate settles through Rb | E258 | 8.03125 to 8.0645 us |"
    assert lines[4] == "| 2 | E4 | E5 | 0.125 to 0.15825 us |"
    assert lines[17] == "| 15 | E17 | E18 | 0.53125 to 0.5645 us |"
    assert len([line for line in lines if line.startswith("| ")]) == 17


# make wake-counts

def count_figures(corners=datasheet.WAKE_COUNT_CORNERS):
    return {corner: {"wake_us": 0.04, "ready_after_us": 0.16, "ready_margin_us": 0.1} for corner in corners}


def test_missing_wake_counts_run_fails(tmp_path):
    folder = tmp_path / "wake_counts"
    runs = datasheet.wake_count_runs(folder, "0000000")
    assert [name for kind, name in runs if kind == "count"] == [str(count) for count in range(1, 16)]
    for (kind, name), run in runs.items():
        if name != "7":
            write_count_run(run.folder, name if kind == "count" else 2, "60n" if kind == "count" else name,
                            count_figures(), bench={"count": "wake_count", "enable": "wake_phase"}[kind])
    with pytest.raises(datasheet.DatasheetError, match="count_7"):
        datasheet.counts_table(runs, COUNTS)
    with pytest.raises(datasheet.DatasheetError, match="holds no bench runs"):
        datasheet.Run("wake-counts", tmp_path / "absent", "make wake-counts", "0000000").text()


def test_en_time_run_under_the_count_bench_fails(tmp_path):
    runs = datasheet.wake_count_runs(tmp_path / "wake_counts", "0000000")
    for (kind, name), run in runs.items():
        write_count_run(run.folder, name if kind == "count" else 2, "60n" if kind == "count" else name,
                        count_figures())
    with pytest.raises(datasheet.DatasheetError, match="wake_phase"):
        datasheet.phases_table(runs)


def test_wake_counts_run_of_one_corner_fails(tmp_path):
    runs = datasheet.wake_count_runs(tmp_path / "wake_counts", "0000000")
    for (kind, name), run in runs.items():
        if kind == "count":
            write_count_run(run.folder, name, "60n", count_figures(["tt"]), corners=["tt"])
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.counts_table(runs, COUNTS)


def test_counts_table(tmp_path):
    folder = tmp_path / "build" / "runs" / "wake_counts"
    runs = {
        ("count", "1"): write_count_run(folder / "count_1", 1, "65n", {
            "tt": {"wake_us": 0.9, "ready_after_us": 8.0700, "ready_margin_us": 7.17},
            "ss_cold": {"wake_us": 1.2, "ready_after_us": 8.0702, "ready_margin_us": 6.87}}),
        ("count", "2"): write_count_run(folder / "count_2", 2, "65n", {
            "tt": {"wake_us": 0.0412, "ready_after_us": 0.1629, "ready_margin_us": 0.1217},
            "ss_cold": {"wake_us": 0.0551, "ready_after_us": 0.1641, "ready_margin_us": 0.109}}),
    }
    lines = datasheet.counts_table(runs, COUNTS).splitlines()
    assert lines[0] == ("| fc_cycles | Wake-up, tt | Ready, tt | Ready after the last entry, tt | Wake-up, ss_cold | "
                        "Ready, ss_cold | Ready after the last entry, ss_cold | Ready, computed | Run |")
    assert lines[2] == "| 1 | 0.9 us | 8.07 us | 7.17 us | 1.2 us | 8.0702 us | 6.87 us | 8.03125 to 8.0645 us | count_1 |"
    assert lines[3] == ("| 2 | 0.0412 us | 0.1629 us | 0.1217 us | 0.0551 us | 0.1641 us | 0.109 us | "
                        "0.125 to 0.15825 us | count_2 |")
    counts_run = datasheet.Run("wake-counts", folder, "make wake-counts", "0314e68")
    assert counts_run.text() == "run wake-counts at commit 0314e68 (lna_core extracted)"


def test_counts_run_of_another_count_fails(tmp_path):
    runs = {("count", "4"): write_count_run(tmp_path / "count_4", 2, "65n", count_figures())}
    with pytest.raises(datasheet.DatasheetError, match="not 4"):
        datasheet.counts_table(runs, COUNTS)


@pytest.mark.parametrize("enable, offset, clock", [
    ("108.375n", "1.00 ns before", "low"),
    ("110.375n", "1.00 ns after", "high"),
    ("101.375n", "8.00 ns before", "low"),
    ("126n", "14.6 ns before", "low"),
])
def test_phases_table(tmp_path, enable, offset, clock):
    figures = {corner: {"wake_us": 0.1, "ready_after_us": 0.2, "ready_margin_us": 0.1}
               for corner in datasheet.WAKE_COUNT_CORNERS}
    runs = {("enable", enable): write_count_run(tmp_path / f"enable_{enable}", 2, enable, figures, bench="wake_phase")}
    row = datasheet.phases_table(runs).splitlines()[2]
    start = enable.removesuffix("n")
    assert row == f"| {start} ns | {offset} | {clock} | 0.1 us | 0.2 us | 0.1 us | 0.2 us | enable_{enable} |"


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
    assert lines[2] == ("| linear, ramp time | 0.15 us (casc 12.5 mV, ff_hot) | 0.2 us to 0.5 us (casc -118.8 mV "
                        "at 0.5 us, sf_hot) | 0.7 us to 2 us (casc 3.47 mV at 0.7 us, sf_hot) | "
                        "reference-limits linear at commit 0 |")
    assert lines[3] == ("| first order, time constant | 40 ns (casc -12.9 mV, sf_hot) | 50 ns to 0.3 us (casc "
                        "-131.8 mV at 0.3 us, sf_hot) | 0.5 us (casc -19.5 mV, ff_hot) | "
                        "reference-limits first_order at commit 0 |")


def test_limit_unlike_the_bench_case_fails(tmp_path):
    whole, runs, cases = limits_setting(tmp_path)
    cases["linear"] = ("a linear rise over 0.3 us from en", 0.3e-6)
    with pytest.raises(datasheet.DatasheetError, match="longest linear rise that holds .* is 0.15 us"):
        datasheet.rise_limits(whole, runs, cases)


def test_rise_holding_inside_the_band_fails(tmp_path):
    linear = {corner: dict(lengths) for corner, lengths in LINEAR_SWEEP.items()}
    linear["sf_hot"]["0.3u"], linear["ff_hot"]["0.3u"] = (-5.0, -15.0), (0.5, 0.6)
    with pytest.raises(datasheet.DatasheetError, match="holds between those that miss"):
        datasheet.rise_limits(*limits_setting(tmp_path, linear=linear))


def test_no_rise_holding_fails(tmp_path):
    first_order = {corner: dict(lengths) for corner, lengths in FIRST_ORDER_SWEEP.items()}
    first_order["ff_hot"]["0.03u"] = (-0.8, -24.5)
    with pytest.raises(datasheet.DatasheetError, match="no first_order rise holds"):
        datasheet.rise_limits(*limits_setting(tmp_path, first_order=first_order))


def test_rise_missing_at_a_corner_fails(tmp_path):
    linear = {corner: dict(lengths) for corner, lengths in LINEAR_SWEEP.items()}
    del linear["ff_hot"]["0.7u"]
    with pytest.raises(datasheet.DatasheetError, match="rise of 0.7 us lacks figures at a corner"):
        datasheet.rise_limits(*limits_setting(tmp_path, linear=linear))


def test_reference_limits_run_of_one_corner_fails(tmp_path):
    run = write_sweep(tmp_path / "limits" / "first_order", "first_order", {"sf_hot": FIRST_ORDER_SWEEP["sf_hot"]})
    with pytest.raises(datasheet.DatasheetError, match="first_order/spec/reference_sweep/ff_hot/command.log is missing"):
        datasheet.rise_sweep(run, "first_order")


# supply

def test_supply_wheres_and_a_missing_figure(tmp_path):
    benches = [{"name": "supply", "command": "python3 -m simmer.supply run"}]
    specs = [{"name": "clock_edges_after_ready", "figure": "supply.clock_edges_after_ready", "max": 0,
              "at": {"temp": 85}},
             {"name": "inband_line", "figure": "supply.inband_line_dbm", "max": -130, "corners": ["tt"]}]
    run_values = [datasheet.Value("clock_edges_after_ready", "tt temp=85", 0, "", "schematic"),
                  datasheet.Value("clock_edges_after_ready", "ff_hot", 0, "", "schematic"),
                  datasheet.Value("clock_edges_after_ready", "tt sample 1", 0, "", "schematic")]
    run = signoff_run(tmp_path / "run", benches, specs, run_values)
    common = "clock_edges_after_ready = 0\nclock_pulses_after_request = {pulses}\ninband_line_dbm = {line}\n"
    write_bench(run, "supply", "tt temp=85", "command.log", common.format(pulses=0, line=-131.2))
    write_bench(run, "supply", "ff_hot", "command.log", common.format(pulses=1, line=-133.0))
    wheres = datasheet.bench_wheres(run, "supply")
    assert wheres == ["tt temp=85", "ff_hot"]
    lines = datasheet.figure_table(run, wheres, datasheet.QUIET_CLOCK_COLUMNS).splitlines()
    assert lines[2:] == ["| tt temp=85 | 0 | 0 | -131.2 dBm |", "| ff_hot | 0 | 1 | -133 dBm |"]
    with pytest.raises(datasheet.DatasheetError, match="0 values of inband_line at tt"):
        datasheet.figure_table(run, ["tt"], datasheet.CLOCK_COLUMNS)


def test_template_with_an_unfilled_field_fails():
    with pytest.raises(datasheet.DatasheetError, match="absent"):
        datasheet.fill("{{present}} and {{absent}}", {"present": "x"})
    with pytest.raises(datasheet.DatasheetError, match="leaves out unused"):
        datasheet.fill("{{present}}", {"present": "x", "unused": "y"})
