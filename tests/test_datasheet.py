import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, values_text):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "simmer_wake", "verdict": "PASS"}\n')
    (folder / "spec" / "values.csv").write_text(values_text)
    return folder


def values(*numbers):
    return [datasheet.Value("row", f"corner_{index}", number, "dB", "schematic")
            for index, number in enumerate(numbers)]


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


def test_ready_counts_follow_the_sequencer():
    counts = {"FAST_CHARGE_MINIMUM": 8, "SETTLE_CYCLES": 4, "RESISTOR_WAIT_CYCLES": 256}
    assert datasheet.ready_cycles(0, counts) == 256
    assert datasheet.ready_cycles(7, counts) == 256
    assert datasheet.ready_cycles(8, counts) == 12
    assert datasheet.ready_cycles(15, counts) == 19
    early, late = datasheet.ready_after_enable(8, counts)
    assert early == pytest.approx(13 * 31.25e-9)
    assert late == pytest.approx(14 * 31.25e-9)


def test_template_with_an_unfilled_field_fails():
    with pytest.raises(datasheet.DatasheetError, match="absent"):
        datasheet.fill("{{present}} and {{absent}}", {"present": "x"})
