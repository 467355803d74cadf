import pytest

from simmer import MeasurementError, bias_reference

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gate_at_ready       =  6.24757e-01 at=  3.31420e-07
ready_ns = 2.222400e+02
gate_at_ready = 6.247570e-01
casc_at_ready = 8.900100e-01
gate_final = 6.579900e-01
casc_final = 8.878500e-01
"""
NAMES = ["ready_ns", "gate_at_ready", "casc_at_ready", "gate_final", "casc_final"]


def run(gate_at_ready, casc_at_ready, gate_final=0.66, casc_final=0.89, ready_ns=222.0):
    return {"ready_ns": ready_ns, "gate_at_ready": gate_at_ready, "casc_at_ready": casc_at_ready,
            "gate_final": gate_final, "casc_final": casc_final}


def test_printed_takes_the_last_value_of_each_name():
    values = bias_reference.printed(LOG, NAMES)
    assert values["gate_at_ready"] == pytest.approx(0.624757)
    assert values["ready_ns"] == pytest.approx(222.24)
    assert values["casc_final"] == pytest.approx(0.88785)


def test_missing_or_garbled_value_fails():
    with pytest.raises(MeasurementError, match="prints no casc_final"):
        bias_reference.printed(LOG.replace("casc_final", "casc_end"), NAMES)
    with pytest.raises(MeasurementError, match="not a number"):
        bias_reference.printed(LOG.replace("6.579900e-01", "nan"), NAMES)


def test_errors_are_held_against_the_settled_run_in_both_directions():
    runs = {
        "settled": run(0.659, 0.888, gate_final=0.66, casc_final=0.89),
        "late": run(0.654, 0.892, gate_final=0.0, casc_final=0.0, ready_ns=722.0),
        "linear": run(0.668, 0.870),
        "long": run(0.60, 0.80, ready_ns=816.0),
        "low": run(0.61, 0.86, gate_final=0.62, casc_final=0.85, ready_ns=230.0),
    }
    figures = bias_reference.errors(runs)
    # each case against the settled run's final values, never its own
    assert figures["late_gate_mv"] == pytest.approx(-6.0)
    assert figures["late_casc_mv"] == pytest.approx(2.0)
    assert figures["linear_gate_mv"] == pytest.approx(8.0)
    assert figures["linear_casc_mv"] == pytest.approx(-20.0)
    # the low reference against its own run's end
    assert figures["low_gate_mv"] == pytest.approx(-10.0)
    assert figures["low_casc_mv"] == pytest.approx(10.0)
    assert "settled_gate_mv" not in figures
    assert figures["long_gate_mv"] == pytest.approx(-60.0)
    assert figures["late_ready_ns"] == pytest.approx(722.0)
    assert figures["long_ready_ns"] == pytest.approx(816.0)


def test_command_without_a_signoff_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bias_reference.main(["cases", str(tmp_path)]) == 1
    assert bias_reference.main(["bias", str(tmp_path)]) == 1
