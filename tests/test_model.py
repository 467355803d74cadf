import json
import math

import numpy as np
import pytest

from simmer import MeasurementError, model, model_bench

PERIOD = 31.25e-9
FIRST_EDGE = 16.125e-9
ENABLE = 100.5e-9
# with en at 100.5 ns clock_request reaches the chip's latch before the edge at 109.875 ns, the first gated edge,
# and the synchronisers are through at 141.125 ns
FIRST_GATED = 109.875e-9
QUALIFIED = 141.125e-9


def settling(final, start_error, time_constant, dead_time=0.0, second=None):
    amplitudes = [start_error, 0.0]
    time_constants = [time_constant, second or 10 * time_constant]
    return {"final_v": final, "start_error_v": start_error, "dead_time_s": dead_time,
            "amplitudes_v": amplitudes, "time_constants_s": time_constants}


def table(gate_fast=20e-9, gate_slow=300e-9, slope_db_per_volt=40.0, reflection=0.2, cycles=8, gate_release=None):
    """A parameter table whose gain is linear in dB with the gate voltage and flat with casc."""
    frequency = np.linspace(2.4e9, 2.4835e9, 5)
    gate_volts = np.array([0.0, 0.6, 1.2])
    return {
        "corner": "tt",
        "vdd_v": 1.2,
        "band": {
            "frequency_hz": frequency.tolist(),
            "gain_real": [40.0] * 5,
            "gain_imag": [0.0] * 5,
            "reflection_real": [reflection] * 5,
            "reflection_imag": [0.0] * 5,
        },
        "noise_figure_db": 3.0,
        "gate_law": {"volts": gate_volts.tolist(), "gain_shift_db": (slope_db_per_volt * (gate_volts - 0.6)).tolist()},
        "cascode_law": {"volts": [0.0, 1.2], "gain_shift_db": [0.0, 0.0]},
        "fast_charge_cycles": cycles,
        "gate": {"fast": settling(0.6, -0.6, gate_fast),
                 "release": gate_release or settling(0.6, 0.0, gate_slow, second=gate_slow),
                 "slow": settling(0.6, -0.6, gate_slow, second=gate_slow)},
        "cascode": {"fast": settling(0.8, -0.8, 5e-9), "release": settling(0.8, 0.0, 30e-9),
                    "slow": settling(0.8, -0.8, 30e-9, second=30e-9)},
        "clock": {"period_s": PERIOD, "first_edge_s": FIRST_EDGE},
        "sequence": {"settle_cycles": 1, "fast_charge_minimum": 3, "resistor_wait_cycles": 256,
                     "fast_charge_start_s": 0.0, "detector_delay_s": 5e-9},
        "supply": {"off_current_a": 1e-6, "on_current_a": 3e-3, "fast_wake_charge_c": 1e-10,
                   "slow_wake_charge_c": -2e-9},
    }


def write(tmp_path, content):
    path = tmp_path / "model_parameters.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def load(tmp_path, **changes):
    return model.load_parameters(write(tmp_path, table(**changes)))


def test_first_order_settling_gives_its_one_decibel_time(tmp_path):
    # gain is 40 dB/V times the gate error, so the envelope enters -1 dB when the
    # error is 25 mV: 0.6 exp(-t/tau) = 0.025, counted from en since fc rises with it
    for time_constant in (10e-9, 20e-9):
        parameters = load(tmp_path, gate_fast=time_constant)
        wake = model.wake_time(parameters, 3.1623e-3, True, enable_time=ENABLE)
        assert wake == pytest.approx(time_constant * math.log(0.6 / 0.025), abs=0.5e-9)


def test_fast_charge_off_follows_the_slow_path(tmp_path):
    parameters = load(tmp_path, gate_slow=300e-9)
    wake = model.wake_time(parameters, 3.1623e-3, False, enable_time=ENABLE)
    assert wake == pytest.approx(300e-9 * math.log(0.6 / 0.025), abs=0.5e-9)


def test_release_hands_the_gate_to_its_release_path(tmp_path):
    # fc of one cycle after the qualification ends at 172.375 ns, and the release leaves 100 mV, which decays with
    # 200 ns
    release = settling(0.6, -0.1, 200e-9, second=200e-9)
    parameters = load(tmp_path, gate_fast=25e-9, cycles=1, gate_release=release)
    wake = model.wake_time(parameters, 3.1623e-3, True, enable_time=ENABLE)
    expected = QUALIFIED + PERIOD - ENABLE + 200e-9 * math.log(0.1 / 0.025)
    assert wake == pytest.approx(expected, abs=0.5e-9)


def test_gain_falls_with_the_gate_below_its_final_value(tmp_path):
    parameters = load(tmp_path)
    assert model.gain_shift_db(parameters, 0.55, 0.8) == pytest.approx(-2.0)
    assert model.gain_shift_db(parameters, 0.65, 0.8) == pytest.approx(2.0)


def test_first_gated_edge_follows_clock_request():
    # en while the clock is low or high: the chip's latch passes the next rising edge
    assert model.first_gated_edge(ENABLE, PERIOD, FIRST_EDGE) == pytest.approx(FIRST_GATED)
    assert model.first_gated_edge(112e-9, PERIOD, FIRST_EDGE) == pytest.approx(141.125e-9)
    # clock_request 2 ns behind en misses an edge 1 ns after en
    assert model.first_gated_edge(108.875e-9, PERIOD, FIRST_EDGE) == pytest.approx(141.125e-9)


def test_sequence_with_the_reference_at_en(tmp_path):
    # both synchronisers take the edges at 109.875 and 141.125 ns, then three fc cycles and one settle cycle
    parameters = load(tmp_path, cycles=3)
    timing = model.sequence(parameters, ENABLE, ENABLE)
    assert timing.bias == pytest.approx(ENABLE)
    assert timing.start == pytest.approx(QUALIFIED)
    assert timing.release == pytest.approx(QUALIFIED + 3 * PERIOD)
    assert timing.ready == pytest.approx(QUALIFIED + 4 * PERIOD)


def test_sequence_waits_for_a_late_reference(tmp_path):
    # the trip at 605.5 ns is first seen at 609.875 ns and through the synchroniser at the next edge
    parameters = load(tmp_path, cycles=3)
    timing = model.sequence(parameters, ENABLE, ENABLE + 0.5e-6)
    assert timing.bias == pytest.approx(ENABLE)
    assert timing.reference_seen == pytest.approx(FIRST_EDGE + 19 * PERIOD)
    assert timing.start == pytest.approx(FIRST_EDGE + 20 * PERIOD)
    # a reference arriving later by one period moves every edge after it by one period
    later = model.sequence(parameters, ENABLE, ENABLE + 0.5e-6 + PERIOD)
    assert later.ready - timing.ready == pytest.approx(PERIOD)


def test_reference_within_the_detector_delay_of_an_edge_misses_it(tmp_path):
    # en 3 ns before the edge at 109.875 ns: the chip passes that edge, which the trip 5 ns after en misses
    parameters = load(tmp_path, cycles=3)
    timing = model.sequence(parameters, 106.875e-9, 106.875e-9)
    assert timing.reference_seen == pytest.approx(109.875e-9 + PERIOD)
    assert timing.start == pytest.approx(109.875e-9 + 2 * PERIOD)
    # with en 10 ns before the edge, both take it
    early = model.sequence(parameters, 99.875e-9, 99.875e-9)
    assert early.start == pytest.approx(109.875e-9 + PERIOD)


def test_counts_below_the_minimum_wait_for_the_resistor(tmp_path):
    parameters = load(tmp_path, cycles=3)
    for cycles, fast_charge in ((2, True), (0, True), (3, False)):
        timing = model.sequence(parameters, ENABLE, ENABLE, fast_charge, cycles)
        assert timing.ready == pytest.approx(timing.start + 256 * PERIOD)
    timing = model.sequence(parameters, ENABLE, ENABLE, True, 15)
    assert timing.ready == pytest.approx(timing.start + 16 * PERIOD)


def test_late_reference_delays_the_wake_up_by_its_own_delay(tmp_path):
    parameters = load(tmp_path)
    at_enable = model.wake_time(parameters, 3.1623e-3, True, enable_time=ENABLE)
    late = model.wake_time(parameters, 3.1623e-3, True, enable_time=ENABLE, reference_time=ENABLE + 20 * PERIOD)
    assert late - at_enable == pytest.approx(20 * PERIOD, abs=0.5e-9)


def test_known_noise_figure_gives_its_noise_power():
    bandwidth = 2e6
    for noise_figure_db in (3.0, 6.0):
        samples = model.input_noise(200000, bandwidth, noise_figure_db, seed=7)
        expected = (10 ** (noise_figure_db / 10) - 1) * 1.380649e-23 * 290 * bandwidth
        assert model.noise_power(samples) == pytest.approx(expected, rel=0.02)


def test_noise_sequence_is_fixed_by_its_seed():
    first = model.input_noise(100, 2e6, 3.0, seed=3)
    assert np.array_equal(first, model.input_noise(100, 2e6, 3.0, seed=3))
    assert not np.array_equal(first, model.input_noise(100, 2e6, 3.0, seed=4))


def test_noise_figure_below_zero_decibels_fails():
    with pytest.raises(MeasurementError):
        model.input_noise(10, 2e6, -0.5, seed=1)


def test_known_reflection_gives_its_mismatch_loss():
    # |S11| = 0.5 turns back a quarter of the power: 1.249 dB
    assert model.mismatch_loss_db(0.5) == pytest.approx(1.2494, abs=1e-4)
    assert model.mismatch_loss_db(0.5j) == pytest.approx(1.2494, abs=1e-4)
    assert model.mismatch_loss_db(0.1) == pytest.approx(0.0436, abs=1e-4)
    assert model.reflected_wave(2.0, -0.5) == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        model.mismatch_loss_db(1.0)


def test_incident_amplitude_of_minus_forty_dbm():
    assert model.incident_amplitude(-40) == pytest.approx(3.1623e-3, rel=1e-4)


def test_listen_charge_from_known_currents(tmp_path):
    parameters = load(tmp_path)
    result = model.listen(parameters, 1e-3, 16e-6, 20, True)
    on_time = result["wake_mean_us"] * 1e-6 + 16e-6
    charge = 3e-3 * on_time + 1e-10 + 1e-6 * (1e-3 - on_time)
    assert result["mean_current_ua"] == pytest.approx(charge / 1e-3 * 1e6)
    assert result["energy_per_window_nj"] == pytest.approx(1.2 * charge * 1e9)
    slow = model.listen(parameters, 1e-3, 16e-6, 20, False)
    assert slow["waking_share"] > 5 * result["waking_share"]
    # 63.6 ns of settling from en, since fc rises with en at any phase of the clock
    assert result["wake_mean_us"] == pytest.approx(0.0636, abs=0.001)
    assert result["wake_longest_us"] == pytest.approx(0.0636, abs=0.001)


def test_listen_refuses_windows_that_overlap(tmp_path):
    parameters = load(tmp_path)
    with pytest.raises(MeasurementError):
        model.listen(parameters, 10e-6, 10e-6, 5, True)


def test_settling_fit_recovers_two_time_constants():
    time = np.linspace(0, 3e-6, 6001)
    bias_time = 100e-9
    since = np.maximum(time - bias_time - 5e-9, 0)
    node = 0.6 - np.where(time < bias_time + 5e-9, 0.6, 0.4 * np.exp(-since / 10e-9) + 0.2 * np.exp(-since / 300e-9))
    fitted = model_bench.fit_settling(time, node, 0.6, bias_time, time[-1])
    assert sorted(fitted["time_constants_s"]) == pytest.approx([10e-9, 300e-9], rel=0.06)
    # the error falls to 90% 1.6 ns into the fall, taken at the next 0.5 ns sample
    assert fitted["dead_time_s"] == pytest.approx(6.8e-9, abs=0.5e-9)


@pytest.mark.parametrize("change", [
    lambda content: content.pop("noise_figure_db"),
    lambda content: content["gate"]["fast"].update(time_constants_s=[1e-9]),
    lambda content: content["gate"]["slow"].update(time_constants_s=[1e-9, -1e-9]),
    lambda content: content["band"].update(gain_imag=[0.0] * 4),
    lambda content: content["cascode_law"].update(volts=[1.2, 0.0]),
    lambda content: content["supply"].update(on_current_a="3m"),
    lambda content: content["clock"].pop("period_s"),
    lambda content: content["sequence"].pop("detector_delay_s"),
    lambda content: content["sequence"].update(settle_cycles=1.5),
    lambda content: content["sequence"].update(settle_cycles=0),
    lambda content: content.update(fast_charge_cycles=2.5),
    lambda content: content["gate"].pop("release"),
    lambda content: content["gate"]["release"].update(final_v=0.61),
    lambda content: content.update(vdd_v=float("nan")),
])
def test_garbled_parameters_fail(tmp_path, change):
    content = table()
    change(content)
    with pytest.raises(MeasurementError):
        model.load_parameters(write(tmp_path, content))


def test_missing_or_truncated_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.load_parameters(tmp_path / "absent.json")
    text = json.dumps(table())
    with pytest.raises(MeasurementError):
        model.load_parameters(write(tmp_path, text[: len(text) // 2]))
