import numpy as np
import pytest

from simmer import MeasurementError, wake
from simmer.wake import VectorNames
from support import assert_no_figure, parse_figures, run_module, write_raw

FREQUENCY = 2.44e9
VDD = 1.2
SAMPLES_PER_PERIOD = 40
REFERENCE_AMPLITUDE = 0.25
INCIDENT_AMPLITUDE = 3.162e-3
GATE = 0.55
CASCODE = 0.75
RIPPLE = 0.01
NS = 1e-9
US = 1e-6

ENABLE_START = 100 * NS
ENABLE_RISE = 20 * NS
ENABLE_CROSSING = ENABLE_START + ENABLE_RISE / 2
GAIN_DB = 20 * np.log10(REFERENCE_AMPLITUDE / INCIDENT_AMPLITUDE)


def edge(time, start, rise=1 * NS):
    return VDD * np.clip((time - start) / rise, 0, 1)


def settling(profile_db):
    """Envelope law in dB against time, piecewise linear through (time, dB) knots."""
    knots = np.array(profile_db)
    return lambda time: np.interp(time, knots[:, 0], knots[:, 1])


def make_run(
    duration,
    envelope_db,
    enable_start=ENABLE_START,
    ready_start=700 * NS,
    fast_charge=(150 * NS, 400 * NS),
    gate_error=3e-3,
    cascode_error=-2e-3,
    samples=SAMPLES_PER_PERIOD,
):
    """Vectors of one transient run; enable_start None holds en high from the start."""
    time = np.arange(int(duration * FREQUENCY * samples) + 1) / (FREQUENCY * samples)
    tone = np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    amplitude = REFERENCE_AMPLITUDE * 10 ** (envelope_db(time) / 20)
    run = {"time": time, "v(rfout)": 0.6 + amplitude * tone}

    if enable_start is None:
        run["v(en)"] = np.full_like(time, VDD)
        run["v(ready)"] = edge(time, 300 * NS)
        run["v(fc)"] = edge(time, 10 * NS) - edge(time, 260 * NS)
        release = np.full_like(time, -np.inf)
    else:
        run["v(en)"] = edge(time, enable_start, ENABLE_RISE)
        run["v(ready)"] = edge(time, ready_start)
        run["v(fc)"] = edge(time, fast_charge[0]) - edge(time, fast_charge[1])
        release = fast_charge[1] + 0.5 * NS

    # the bias error holds until fast charge ends, then decays
    decay = np.exp(-np.clip(time - release, 0, None) / (50 * NS))
    run["v(gate)"] = GATE + gate_error * decay + RIPPLE * tone
    run["v(casc)"] = CASCODE + cascode_error * decay + 0.1 * RIPPLE * tone
    return run


def reference_run(duration=2.0 * US, envelope_db=settling([(0, -60), (20 * NS, -60), (200 * NS, 0)])):
    return make_run(duration, envelope_db, enable_start=None, gate_error=0, cascode_error=0)


def measure(measured, reference=None, names=wake.VectorNames()):
    if reference is None:
        reference = reference_run()
    return wake.measure(measured, reference, VDD, INCIDENT_AMPLITUDE, names=names)


def crossing(start, start_db, end, end_db, level_db):
    return start + (end - start) * (level_db - start_db) / (end_db - start_db)


BEFORE_ENABLE = [(0, -60), (ENABLE_START, -60)]

DIP = BEFORE_ENABLE + [
    (200 * NS, -3),
    (260 * NS, 0),
    (400 * NS, 0),
    (450 * NS, -2.5),
    (500 * NS, -2.5),
    (600 * NS, 0),
]
DIP_ENTRY = crossing(500 * NS, -2.5, 600 * NS, 0, -1)
DIP_WAKE_US = (DIP_ENTRY - ENABLE_CROSSING) / US

OVERSHOOT = BEFORE_ENABLE + [
    (200 * NS, -3),
    (260 * NS, 0),
    (400 * NS, 0),
    (450 * NS, 2),
    (500 * NS, 2),
    (600 * NS, 0),
]
OVERSHOOT_ENTRY = crossing(500 * NS, 2, 600 * NS, 0, 1)


# envelope

def test_envelope_of_a_steady_tone():
    run = reference_run(0.2 * US, settling([(0, 0), (1, 0)]))
    trace = wake.envelope(run["time"], run["v(rfout)"])
    assert len(trace.amplitude) == int(0.2 * US * FREQUENCY)
    np.testing.assert_allclose(trace.amplitude, REFERENCE_AMPLITUDE, rtol=2e-3)
    assert trace.time[1] - trace.time[0] == pytest.approx(1 / FREQUENCY)


def test_envelope_follows_a_step():
    doubled = 20 * np.log10(2)
    run = reference_run(0.2 * US, settling([(0, 0), (100 * NS, 0), (100.001 * NS, doubled), (1, doubled)]))
    trace = wake.envelope(run["time"], run["v(rfout)"])
    early = trace.amplitude[trace.time < 95 * NS]
    late = trace.amplitude[trace.time > 105 * NS]
    np.testing.assert_allclose(early, REFERENCE_AMPLITUDE, rtol=2e-3)
    np.testing.assert_allclose(late, 2 * REFERENCE_AMPLITUDE, rtol=2e-3)


# known settling

@pytest.mark.parametrize("profile, entry", [(DIP, DIP_ENTRY), (OVERSHOOT, OVERSHOOT_ENTRY)])
def test_last_entry_into_the_window(profile, entry):
    result = measure(make_run(1.8 * US, settling(profile)))
    assert result.wake_us == pytest.approx((entry - ENABLE_CROSSING) / US, abs=2e-3)
    assert result.wake_us > 0.4


def test_figures_of_a_known_run():
    result = measure(make_run(1.8 * US, settling(DIP)))
    assert result.gain_db == pytest.approx(GAIN_DB, abs=0.05)
    assert result.gate_error_mv == pytest.approx(3.0, abs=0.05)
    assert result.casc_error_mv == pytest.approx(-2.0, abs=0.05)
    assert result.ready_after_us == pytest.approx((700.5 * NS - ENABLE_CROSSING) / US, abs=1e-4)
    assert result.reference_drift_db < 0.02


def test_bias_errors_in_both_signs():
    result = measure(make_run(1.8 * US, settling(DIP), gate_error=-4e-3, cascode_error=1.5e-3))
    assert result.gate_error_mv == pytest.approx(-4.0, abs=0.05)
    assert result.casc_error_mv == pytest.approx(1.5, abs=0.05)


# slow tail common to both runs

def tail(start, time_constant, depth=0.6):
    def law(time):
        fraction = 1 - depth * np.exp(-np.clip(time - start, 0, None) / time_constant)
        return np.where(time < start, -60.0, 20 * np.log10(fraction))

    return law


def test_common_slow_tail_fails_on_the_reference_drift():
    reference = reference_run(2.0 * US, tail(0, 1.0 * US))
    measured = make_run(1.8 * US, tail(ENABLE_CROSSING, 1.0 * US), ready_start=1.75 * US)
    with pytest.raises(MeasurementError, match="drifts"):
        measure(measured, reference)


def test_common_slow_tail_fails_at_the_end_of_the_run():
    # the reference has settled, so the measured run is still outside at its end
    reference = reference_run(6.0 * US, tail(0, 1.2 * US))
    measured = make_run(1.8 * US, tail(ENABLE_CROSSING, 1.2 * US), ready_start=1.75 * US)
    with pytest.raises(MeasurementError, match="within the last 100 ns"):
        measure(measured, reference)


def test_common_slow_tail_gives_its_true_time_when_the_run_is_long():
    time_constant = 1.2 * US
    reference = reference_run(6.0 * US, tail(0, time_constant))
    measured = make_run(2.6 * US, tail(ENABLE_CROSSING, time_constant), ready_start=2.5 * US)
    result = measure(measured, reference)

    settled = 1 - 0.6 * np.exp(-6.0 * US / time_constant)
    expected = -time_constant * np.log((1 - settled * 10 ** (-1 / 20)) / 0.6)
    assert expected == pytest.approx(2.0 * US, rel=0.02)
    assert result.wake_us == pytest.approx(expected / US, abs=5e-3)


@pytest.mark.parametrize("drift_db, passes", [(0.15, False), (-0.15, False), (0.05, True), (-0.05, True)])
def test_reference_drift_in_both_signs(drift_db, passes):
    law = settling([(0, -60), (20 * NS, -60), (200 * NS, 0), (1.8 * US, 0), (2.0 * US, drift_db)])
    reference = reference_run(2.0 * US, law)
    measured = make_run(1.8 * US, settling(DIP))
    if passes:
        assert measure(measured, reference).reference_drift_db == pytest.approx(abs(drift_db), abs=0.02)
    else:
        with pytest.raises(MeasurementError, match="drifts"):
            measure(measured, reference)


# runs that give no figure

def test_envelope_leaving_the_window_at_the_end_fails():
    profile = DIP + [(1.74 * US, 0), (1.76 * US, -3)]
    with pytest.raises(MeasurementError, match="outside"):
        measure(make_run(1.8 * US, settling(profile)))


def test_envelope_entering_inside_the_last_100_ns_fails():
    profile = BEFORE_ENABLE + [(1.70 * US, -3), (1.74 * US, 0)]
    with pytest.raises(MeasurementError, match="within the last 100 ns"):
        measure(make_run(1.8 * US, settling(profile), ready_start=1.79 * US))


def test_ready_before_the_last_entry_gives_a_negative_margin():
    for ready_start in (450 * NS, 700 * NS):
        result = measure(make_run(1.8 * US, settling(DIP), ready_start=ready_start))
        expected = (ready_start + 0.5 * NS - DIP_ENTRY) / US
        assert result.ready_margin_us == pytest.approx(expected, abs=2e-3)
    assert result.ready_margin_us > 0


def test_wake_counted_from_a_late_reference():
    names = VectorNames(reference="i(reference)")
    for arrival in (250 * NS, 300 * NS):
        run = make_run(2.2 * US, settling(DIP))
        run["i(reference)"] = -125e-6 * edge(run["time"], arrival)
        result = measure(run, names=names)
        assert result.wake_from_reference_us == pytest.approx((DIP_ENTRY - arrival - 0.5 * NS) / US, abs=2e-3)
        assert result.wake_us == pytest.approx(DIP_WAKE_US, abs=2e-3)


def test_reference_that_is_on_from_the_start_or_never_fails():
    names = VectorNames(reference="i(reference)")
    run = make_run(2.2 * US, settling(DIP))
    for current in (np.full_like(run["time"], 125e-6), np.zeros_like(run["time"])):
        with pytest.raises(MeasurementError, match="reference current"):
            measure(dict(run, **{"i(reference)": current}), names=names)


def test_run_shorter_than_1_1_us_after_a_late_reference_fails():
    names = VectorNames(reference="i(reference)")
    run = make_run(1.45 * US, settling(DIP))
    run["i(reference)"] = 125e-6 * edge(run["time"], 400 * NS)
    with pytest.raises(MeasurementError, match="short of 1.1 us"):
        measure(run, names=names)


def test_ready_that_never_rises_fails():
    with pytest.raises(MeasurementError, match="ready never rises"):
        measure(make_run(1.8 * US, settling(DIP), ready_start=3 * US))


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="short of 1.1 us"):
        measure(make_run(1.15 * US, settling(DIP)))


def test_swapped_runs_fail():
    with pytest.raises(MeasurementError, match="en is high at the start"):
        measure(reference_run(), make_run(1.8 * US, settling(DIP)))


def test_fast_charge_that_never_falls_fails():
    with pytest.raises(MeasurementError, match="fc never falls"):
        measure(make_run(1.8 * US, settling(DIP), fast_charge=(150 * NS, 3 * US)))


def test_fast_charge_off_gives_no_bias_errors():
    # fc would rise only after the run ends, so it stays low
    run = make_run(1.8 * US, settling(DIP), fast_charge=(3 * US, 4 * US))
    result = wake.measure(run, reference_run(), VDD, INCIDENT_AMPLITUDE, fast_charge=False)
    assert result.wake_us == pytest.approx(DIP_WAKE_US, abs=0.002)
    assert list(result.figures()) == ["wake_us", "gain_db", "ready_after_us", "ready_margin_us"]
    with pytest.raises(MeasurementError, match="fc never rises"):
        measure(run)


def test_fast_charge_rising_in_a_run_with_it_off_fails():
    with pytest.raises(MeasurementError, match="fc is high after en in a run with fast charge off"):
        wake.measure(make_run(1.8 * US, settling(DIP)), reference_run(), VDD, INCIDENT_AMPLITUDE, fast_charge=False)


# command line

def write_runs(folder, measured, reference, rename=None):
    rename = rename or {}
    paths = []
    for name, run in (("measured.raw", measured), ("reference.raw", reference)):
        vectors = {rename.get(key, key): value for key, value in run.items()}
        paths.append(write_raw(folder / name, [("Transient Analysis", vectors)]))
    return paths


ARGUMENTS = ["--vdd", VDD, "--incident-amplitude", INCIDENT_AMPLITUDE]


def test_command_line(tmp_path):
    paths = write_runs(tmp_path, make_run(1.8 * US, settling(DIP)), reference_run())
    result = run_module("simmer.wake", *paths, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "wake_us",
        "gain_db",
        "gate_error_mv",
        "casc_error_mv",
        "ready_after_us",
        "ready_margin_us",
    ]
    figures = parse_figures(result.stdout)
    assert figures["wake_us"] == pytest.approx(DIP_WAKE_US, abs=2e-3)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert figures["gate_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["casc_error_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["ready_after_us"] == pytest.approx((700.5 * NS - ENABLE_CROSSING) / US, abs=1e-4)


def test_command_line_with_other_vector_names(tmp_path):
    rename = {"v(rfout)": "v(xdut.out)", "v(en)": "v(enable)"}
    paths = write_runs(tmp_path, make_run(1.8 * US, settling(DIP)), reference_run(), rename)
    result = run_module("simmer.wake", *paths, *ARGUMENTS)
    assert_no_figure(result, "v(rfout)")

    names = ["--output-vector", "v(xdut.out)", "--enable-vector", "v(enable)"]
    result = run_module("simmer.wake", *paths, *ARGUMENTS, *names)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["wake_us"] == pytest.approx(DIP_WAKE_US, abs=2e-3)


def test_command_line_prints_the_reason(tmp_path):
    paths = write_runs(tmp_path, make_run(1.8 * US, settling(DIP), ready_start=3 * US), reference_run())
    assert_no_figure(run_module("simmer.wake", *paths, *ARGUMENTS), "ready never rises")


def test_command_line_with_truncated_file_fails(tmp_path):
    measured, reference = write_runs(tmp_path, make_run(1.8 * US, settling(DIP)), reference_run())
    measured.write_bytes(measured.read_bytes()[:-1000])
    assert_no_figure(run_module("simmer.wake", measured, reference, *ARGUMENTS), "measured.raw")


def test_command_line_with_garbled_file_fails(tmp_path):
    measured, reference = write_runs(tmp_path, make_run(1.8 * US, settling(DIP)), reference_run())
    reference.write_bytes(reference.read_bytes().replace(b"No. Points:", b"No. Pointz:"))
    assert_no_figure(run_module("simmer.wake", measured, reference, *ARGUMENTS), "reference.raw")
