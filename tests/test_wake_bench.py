import numpy as np
import pytest

from simmer import MeasurementError, deck, wake_bench
from support import ROOT, write_raw
from test_wake import DIP, DIP_WAKE_US, NS, edge, GAIN_DB, INCIDENT_AMPLITUDE, US, VDD, make_run, reference_run, settling


def write_folder(folder, small_signal_db, with_small_signal=True, held_duration=1.0 * US):
    measured = make_run(1.8 * US, settling(DIP))
    # the reference current steps on with en
    measured["i(reference)"] = -125e-6 * edge(measured["time"], 101 * NS)
    held = reference_run(duration=held_duration)
    signals = {"output": "v(rfout)", "enable": "v(en)", "ready": "v(ready)", "fast_charge": "v(fc)",
               "gate": "v(gate)", "cascode": "v(casc)", "reference": "i(reference)"}
    for run, names, source in (("wake", wake_bench.MEASURED, measured), ("wake_held", wake_bench.HELD, held)):
        vectors = {"time": source["time"]}
        vectors |= {name: source[signals[field]] for field, name in names.items() if field != "time"}
        write_raw(folder / f"{run}.raw", [("Transient Analysis", vectors)])
    if with_small_signal:
        gain = 10 ** (small_signal_db / 20) * np.exp(0.7j)
        write_raw(folder / "small_signal.raw", [("AC Analysis", {"frequency": np.array([2.44e9 + 0j]),
                                                                  "small_signal_gain": np.array([gain])})])


def test_gain_within_a_decibel_of_the_small_signal_gain(tmp_path):
    write_folder(tmp_path, GAIN_DB + 0.6)
    figures = wake_bench.evaluate(tmp_path, VDD, INCIDENT_AMPLITUDE)
    assert figures["wake_us"] == pytest.approx(DIP_WAKE_US, abs=2e-3)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert figures["small_signal_gain_db"] == pytest.approx(GAIN_DB + 0.6, abs=1e-6)


@pytest.mark.parametrize("offset_db", [1.5, -1.5])
def test_gain_far_from_the_small_signal_gain_fails(tmp_path, offset_db):
    write_folder(tmp_path, GAIN_DB + offset_db)
    with pytest.raises(MeasurementError, match="small-signal gain"):
        wake_bench.evaluate(tmp_path, VDD, INCIDENT_AMPLITUDE)


def test_missing_small_signal_run_fails(tmp_path):
    write_folder(tmp_path, GAIN_DB, with_small_signal=False)
    with pytest.raises((MeasurementError, OSError)):
        wake_bench.evaluate(tmp_path, VDD, INCIDENT_AMPLITUDE)


def test_command_line_without_a_signoff_header_fails(tmp_path):
    write_folder(tmp_path, GAIN_DB)
    assert wake_bench.main(["run", str(tmp_path), "--vdd", "1.2", "--incident-amplitude", "3.162e-3"]) == 1


def test_composed_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = tmp_path / "bench.sp"
    (tmp_path / "part.inc").write_text('.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/Image.vvp"]\n')
    bench.write_text("bench title\n.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                     ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
                     ".include part.inc\n.param vdd=1.2\nr1 a 0 1k\n.end\n")
    (tmp_path / "Image.vvp").write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = deck.compose(bench, header, netlist, folder, tmp_path).splitlines()
    assert lines[:3] == ["bench title", f'.include "{header}"', f'.include "{(folder / deck.MERGED_NAME).resolve()}"']
    assert (folder / deck.MERGED_NAME).read_text() == "* cells\n"

    # a mismatch sample reads the cells as they are
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n")
    lines = deck.compose(bench, header, netlist, folder, tmp_path).splitlines()
    assert lines[2] == f'.include "{netlist}"'
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert not any(line.startswith(".lib") or "PDK_ROOT" in line or "vdd=1.2" in line for line in lines)
    assert 'sim_args=["./image.vvp"]' in "\n".join(lines)
    assert (folder / "image.vvp").resolve() == (tmp_path / "Image.vvp").resolve()


@pytest.mark.parametrize("text, expected", [("0.5u", 5e-7), ("108.375n", 108.375e-9), ("1", 1.0), ("2meg", 2e6),
                                            ("2.5MEG", 2.5e6), ("3m", 3e-3), ("1e-4", 1e-4), ("20ps", 20e-12)])
def test_spice_numbers(text, expected):
    assert deck.number(text) == pytest.approx(expected, rel=1e-12)


def test_merged_fingers_keep_the_circuit():
    netlist = ("* core\n.subckt core a b vss\n"
               "X0 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u\n"
               "X1 vss b a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u\n"
               "X2 a b vss vss sg13_lv_nmos w=4u ps=4.38u as=0.76p pd=4.38u ad=0.76p l=0.13u\n"
               "X3 a b vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u\n"
               "X4 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u m=2\n"
               "X5 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u\n"
               "C0 a vss 1f\n.ends core\n")
    merged = deck.merge_fingers(netlist).splitlines()
    assert merged[:2] == ["* core", ".subckt core a b vss"]
    assert "C0 a vss 1f" in merged and merged[-1] == ".ends core"
    # same nets and parameters in any order merge, swapped drain and source or other areas do not
    assert "X0 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u m=3" in merged
    assert any(line.startswith("X1 ") and "m=" not in line for line in merged)
    assert any(line.startswith("X3 ") and "m=" not in line for line in merged)
    assert any(line.endswith(" m=2") and line.startswith("X4 ") for line in merged)
    assert len(merged) == 8


def test_composed_deck_needs_its_header(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        deck.compose(ROOT / "benches" / "wake.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ROOT)


@pytest.mark.ngspice
def test_run_passes_a_good_deck_and_fails_a_broken_one(tmp_path):
    deck.run("good deck\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", tmp_path, "good")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        deck.run("broken deck\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end\n", tmp_path, "broken")


def test_override_sets_each_name_in_every_deck_that_holds_it():
    common = ".param enable_time=100n\n.param fc_cycles=8\n"
    texts = {"wake": common + ".csparam stop_time=1.75u\ntran 20p $&stop_time\n",
             "wake_held": common + ".csparam held_stop_time=1u\ntran 20p $&held_stop_time\n"}
    changed = wake_bench.override(texts, {"fc_cycles": "0", "stop_time": "9u", "held_stop_time": "9u"})
    assert changed == {"wake": ".param enable_time=100n\n.param fc_cycles=0\n.csparam stop_time=9u\ntran 20p $&stop_time\n",
                       "wake_held": ".param enable_time=100n\n.param fc_cycles=0\n.csparam held_stop_time=9u\n"
                                    "tran 20p $&held_stop_time\n"}
    with pytest.raises(MeasurementError, match="no wake deck sets fc_default"):
        wake_bench.override(texts, {"fc_default": "0"})
    with pytest.raises(MeasurementError, match="fc_cycles is set 2 times"):
        wake_bench.override(texts | {"wake": texts["wake"] + ".param fc_cycles=4\n"}, {"fc_cycles": "0"})


def test_held_run_too_short_for_its_drift_window_fails(tmp_path):
    write_folder(tmp_path, GAIN_DB, held_duration=0.2 * US)
    with pytest.raises(MeasurementError, match="reference run is shorter"):
        wake_bench.evaluate(tmp_path, VDD, INCIDENT_AMPLITUDE)


def test_missing_held_run_fails(tmp_path):
    write_folder(tmp_path, GAIN_DB)
    (tmp_path / "wake_held.raw").unlink()
    with pytest.raises((MeasurementError, OSError)):
        wake_bench.evaluate(tmp_path, VDD, INCIDENT_AMPLITUDE)
