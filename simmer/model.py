import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simmer import MeasurementError, report
from simmer.wake import FREQUENCY, RUN_AFTER_ENABLE, Envelope, last_entry

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
REFERENCE_IMPEDANCE = 50.0
TONE_DBM = -40.0
SLOW_MODEL_STOP = 6e-6
# wake deck's en crossing
WAKE_ENABLE_TIME = 100.5e-9
# en to the chip's latch
REQUEST_DELAY = 2e-9
LATE_REFERENCE = 0.5e-6


@dataclass(frozen=True)
class Settling:
    """A bias node's error against time, held for a dead time and then two exponentials."""

    final: float
    start_error: float
    dead_time: float
    amplitudes: tuple
    time_constants: tuple

    def error(self, since):
        since = np.asarray(since, dtype=float)
        running = np.maximum(since - self.dead_time, 0.0)
        curve = sum(a * np.exp(-running / tau) for a, tau in zip(self.amplitudes, self.time_constants))
        return np.where(since < self.dead_time, self.start_error, curve)


@dataclass(frozen=True)
class Node:
    """One bias node after bias_en, with fast charge and its release or without."""

    fast: Settling
    release: Settling
    slow: Settling

    @property
    def final(self):
        return self.slow.final

    def voltage(self, since_bias, fast_charge_length):
        since_bias = np.asarray(since_bias, dtype=float)
        if fast_charge_length <= 0:
            return self.final + self.slow.error(since_bias)
        after = self.release.error(since_bias - fast_charge_length)
        return self.final + np.where(since_bias < fast_charge_length, self.fast.error(since_bias), after)


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    band_frequency: np.ndarray
    band_gain: np.ndarray
    band_reflection: np.ndarray
    noise_figure_db: float
    gate_law_volts: np.ndarray
    gate_law_db: np.ndarray
    cascode_law_volts: np.ndarray
    cascode_law_db: np.ndarray
    gate: Node
    cascode: Node
    fast_charge_cycles: int
    fast_charge_start: float
    settle_cycles: int
    fast_charge_minimum: int
    resistor_wait_cycles: int
    detector_delay: float
    clock_period: float
    clock_first_edge: float
    off_current: float
    on_current: float
    fast_wake_charge: float
    slow_wake_charge: float


# gain, match and noise

def band_gain(parameters, frequency):
    """Complex gain from the incident wave at the input to the mixer node, inside the band."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = parameters.band_frequency[0], parameters.band_frequency[-1]
    if np.any((frequency < low) | (frequency > high)):
        raise MeasurementError(f"the model holds the gain from {low / 1e9:.4f} to {high / 1e9:.4f} GHz only")
    real = np.interp(frequency, parameters.band_frequency, parameters.band_gain.real)
    imaginary = np.interp(frequency, parameters.band_frequency, parameters.band_gain.imag)
    return real + 1j * imaginary


def band_reflection(parameters, frequency):
    frequency = np.asarray(frequency, dtype=float)
    real = np.interp(frequency, parameters.band_frequency, parameters.band_reflection.real)
    imaginary = np.interp(frequency, parameters.band_frequency, parameters.band_reflection.imag)
    return real + 1j * imaginary


def reflected_wave(incident, reflection):
    return reflection * incident


def mismatch_loss_db(reflection):
    """Share of the available power that the input turns back, in dB."""
    magnitude = np.abs(reflection)
    if np.any(magnitude >= 1):
        raise MeasurementError("an input reflection of 1 or more leaves no power to amplify")
    return -10 * np.log10(1 - magnitude**2)


def incident_amplitude(power_dbm, impedance=REFERENCE_IMPEDANCE):
    """Peak amplitude of the incident wave that carries power_dbm into the reference impedance."""
    return math.sqrt(2 * impedance * 1e-3 * 10 ** (power_dbm / 10))


def input_noise(count, bandwidth, noise_figure_db, seed):
    """Input-referred noise as complex incident-wave samples of (F - 1) k T0 B each on average."""
    factor = 10 ** (noise_figure_db / 10)
    if factor < 1:
        raise MeasurementError(f"a noise figure of {noise_figure_db} dB is below 0 dB")
    power = (factor - 1) * BOLTZMANN * REFERENCE_TEMPERATURE * bandwidth
    # a complex envelope of peak amplitude |n| carries |n|^2 / (2 R0)
    deviation = math.sqrt(power * REFERENCE_IMPEDANCE)
    generator = np.random.default_rng(seed)
    return deviation * (generator.standard_normal(count) + 1j * generator.standard_normal(count))


def noise_power(samples):
    return float(np.mean(np.abs(samples) ** 2) / (2 * REFERENCE_IMPEDANCE))


# wake-up model

def next_clock_edge(instant, clock_period, clock_first_edge):
    """The first rising clock edge after an instant."""
    return clock_first_edge + (math.floor((instant - clock_first_edge) / clock_period) + 1) * clock_period


def first_gated_edge(enable_time, clock_period, clock_first_edge):
    """The first clock edge that the chip's gate passes after en."""
    return next_clock_edge(enable_time + REQUEST_DELAY, clock_period, clock_first_edge)


class Sequence(NamedTuple):
    bias: float
    reference_seen: float
    start: float
    release: float
    ready: float


def sequence(parameters, enable_time, reference_time, fast_charge=True, fast_charge_cycles=None):
    """The sequencer's edges for en and the reference's arrival, as the RTL times them."""
    period, first_edge = parameters.clock_period, parameters.clock_first_edge
    first = first_gated_edge(enable_time, period, first_edge)
    tripped = max(reference_time, enable_time) + parameters.detector_delay
    reference_seen = first if tripped <= first else next_clock_edge(tripped, period, first_edge)

    # step qualification, no ramp wait
    start = max(first, reference_seen) + period
    cycles = parameters.fast_charge_cycles if fast_charge_cycles is None else fast_charge_cycles
    cycles = cycles if fast_charge else 0
    release = start + cycles * period
    if cycles == 0 or cycles < parameters.fast_charge_minimum:
        ready = start + parameters.resistor_wait_cycles * period
    else:
        ready = release + parameters.settle_cycles * period
    return Sequence(enable_time, reference_seen, start, release, ready)


def gain_shift_db(parameters, gate, cascode):
    """Gain change from the settled gain for given gate and casc voltages."""
    gate_share = np.interp(gate, parameters.gate_law_volts, parameters.gate_law_db)
    cascode_share = np.interp(cascode, parameters.cascode_law_volts, parameters.cascode_law_db)
    return gate_share + cascode_share


def settled_amplitude(parameters, incident, frequency=FREQUENCY):
    shift = gain_shift_db(parameters, parameters.gate.final, parameters.cascode.final)
    return float(abs(band_gain(parameters, frequency)) * incident * 10 ** (shift / 20))


def wake_envelope(parameters, incident, enable_time, fast_charge, stop_time, frequency=FREQUENCY,
                  reference_time=None):
    """Output envelope at the tone, one value a period from time zero."""
    period = 1 / frequency
    count = int(np.floor(stop_time / period + 1e-9))
    time = (np.arange(count) + 0.5) * period
    reference_time = enable_time if reference_time is None else reference_time
    timing = sequence(parameters, enable_time, reference_time, fast_charge)

    # fc rises with en, so each path starts once both en and the reference are there
    anchor = max(timing.bias, reference_time) + (parameters.fast_charge_start if fast_charge else 0.0)
    fast_charge_length = timing.release - anchor if fast_charge else 0.0
    since_bias = time - anchor
    gate = parameters.gate.voltage(since_bias, fast_charge_length)
    cascode = parameters.cascode.voltage(since_bias, fast_charge_length)

    # power-down levels first
    off = since_bias < 0
    gate = np.where(off, parameters.gate.final + parameters.gate.fast.start_error, gate)
    cascode = np.where(off, parameters.cascode.final + parameters.cascode.fast.start_error, cascode)
    shift = gain_shift_db(parameters, gate, cascode)
    amplitude = abs(band_gain(parameters, frequency)) * incident * 10 ** (shift / 20)
    return Envelope(time, amplitude)


def wake_time(parameters, incident, fast_charge, enable_time=WAKE_ENABLE_TIME, stop_time=None, frequency=FREQUENCY,
              reference_time=None):
    """Wake-up from en to the envelope's last entry into 1 dB of its settled value, s."""
    start = enable_time if reference_time is None else max(enable_time, reference_time)
    if stop_time is None:
        stop_time = start + (RUN_AFTER_ENABLE + 0.15e-6 if fast_charge else SLOW_MODEL_STOP)
    trace = wake_envelope(parameters, incident, enable_time, fast_charge, stop_time, frequency, reference_time)
    entry = last_entry(trace, settled_amplitude(parameters, incident, frequency), stop_time, 1 / frequency)
    if entry < enable_time:
        raise MeasurementError("the model's envelope is last outside the window before en rises")
    return entry - enable_time


# supply current

def listen(parameters, interval, window, count, fast_charge, seed=1, incident=None):
    """Energy, mean current and waking share of listen windows, each on for its wake-up and the window."""
    if not window > 0 or count < 1:
        raise MeasurementError("give a positive window and at least one window")
    incident = incident_amplitude(TONE_DBM) if incident is None else incident
    generator = np.random.default_rng(seed)

    # random clock phases
    phases = generator.uniform(0, parameters.clock_period, count)
    enable_times = parameters.clock_first_edge + 100e-9 + phases
    wake_times = np.array([wake_time(parameters, incident, fast_charge, enable_time=enable_time)
                           for enable_time in enable_times])
    on_times = wake_times + window
    if np.any(on_times >= interval):
        raise MeasurementError("the amplifier is still on when the next interval starts")

    excess = parameters.fast_wake_charge if fast_charge else parameters.slow_wake_charge
    charge = parameters.on_current * on_times + excess + parameters.off_current * (interval - on_times)
    return {
        "energy_per_window_nj": float(np.mean(parameters.vdd * charge)) * 1e9,
        "mean_current_ua": float(np.mean(charge)) / interval * 1e6,
        "waking_share": float(np.mean(wake_times / on_times)),
        "wake_mean_us": float(np.mean(wake_times)) * 1e6,
        "wake_longest_us": float(np.max(wake_times)) * 1e6,
    }


# parameter file

def _number(table, key, where):
    if key not in table:
        raise MeasurementError(f"the parameter file has no {where}{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"the parameter {where}{key} is not a finite number")
    return float(value)


def _numbers(table, key, where, length=None):
    if key not in table or not isinstance(table[key], list) or not table[key]:
        raise MeasurementError(f"the parameter file has no list {where}{key}")
    values = np.array([_number({"value": value}, "value", f"{where}{key}[] ") for value in table[key]])
    if length is not None and len(values) != length:
        raise MeasurementError(f"the list {where}{key} holds {len(values)} values, not {length}")
    return values


def _table(table, key, where=""):
    if not isinstance(table.get(key), dict):
        raise MeasurementError(f"the parameter file has no table {where}{key}")
    return table[key]


def _settling(table, where):
    amplitudes = _numbers(table, "amplitudes_v", where, 2)
    time_constants = _numbers(table, "time_constants_s", where, 2)
    if np.any(time_constants <= 0):
        raise MeasurementError(f"a time constant of {where} is not positive")
    dead_time = _number(table, "dead_time_s", where)
    if dead_time < 0:
        raise MeasurementError(f"the dead time of {where} is negative")
    return Settling(_number(table, "final_v", where), _number(table, "start_error_v", where), dead_time,
                    tuple(amplitudes), tuple(time_constants))


def _node(table, key):
    node = _table(table, key)
    paths = [_settling(_table(node, path, f"{key}."), f"{key}.{path}.") for path in ("fast", "release", "slow")]
    if len({path.final for path in paths}) != 1:
        raise MeasurementError(f"the paths of {key} settle to different values")
    return Node(*paths)


def _law(table, key):
    law = _table(table, key)
    volts = _numbers(law, "volts", f"{key}.")
    shift = _numbers(law, "gain_shift_db", f"{key}.", len(volts))
    if np.any(np.diff(volts) <= 0):
        raise MeasurementError(f"the voltages of {key} do not rise")
    return volts, shift


def load_parameters(path):
    """The model's parameters from a model bench run's file."""
    try:
        table = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasurementError(f"the parameter file can't be read: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"the parameter file {path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise MeasurementError(f"the parameter file {path} holds no table")

    band = _table(table, "band")
    frequency = _numbers(band, "frequency_hz", "band.")
    count = len(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the band's frequencies do not rise")
    gain = _numbers(band, "gain_real", "band.", count) + 1j * _numbers(band, "gain_imag", "band.", count)
    reflection = (_numbers(band, "reflection_real", "band.", count)
                  + 1j * _numbers(band, "reflection_imag", "band.", count))
    gate_volts, gate_db = _law(table, "gate_law")
    cascode_volts, cascode_db = _law(table, "cascode_law")
    clock = _table(table, "clock")
    supply = _table(table, "supply")
    timing = _table(table, "sequence")
    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise MeasurementError("the parameter file names no corner")
    parameters = Parameters(
        corner=corner,
        vdd=_number(table, "vdd_v", ""),
        band_frequency=frequency,
        band_gain=gain,
        band_reflection=reflection,
        noise_figure_db=_number(table, "noise_figure_db", ""),
        gate_law_volts=gate_volts,
        gate_law_db=gate_db,
        cascode_law_volts=cascode_volts,
        cascode_law_db=cascode_db,
        gate=_node(table, "gate"),
        fast_charge_cycles=int(_number(table, "fast_charge_cycles", "")),
        fast_charge_start=_number(timing, "fast_charge_start_s", "sequence."),
        settle_cycles=int(_number(timing, "settle_cycles", "sequence.")),
        fast_charge_minimum=int(_number(timing, "fast_charge_minimum", "sequence.")),
        resistor_wait_cycles=int(_number(timing, "resistor_wait_cycles", "sequence.")),
        detector_delay=_number(timing, "detector_delay_s", "sequence."),
        cascode=_node(table, "cascode"),
        clock_period=_number(clock, "period_s", "clock."),
        clock_first_edge=_number(clock, "first_edge_s", "clock."),
        off_current=_number(supply, "off_current_a", "supply."),
        on_current=_number(supply, "on_current_a", "supply."),
        fast_wake_charge=_number(supply, "fast_wake_charge_c", "supply."),
        slow_wake_charge=_number(supply, "slow_wake_charge_c", "supply."),
    )
    if parameters.fast_charge_cycles < 1 or parameters.fast_charge_cycles != table["fast_charge_cycles"]:
        raise MeasurementError("the parameter file's fast_charge_cycles is not a whole count of at least 1")
    for key in ("settle_cycles", "fast_charge_minimum", "resistor_wait_cycles"):
        if timing[key] != getattr(parameters, key) or getattr(parameters, key) < 1:
            raise MeasurementError(f"the parameter file's sequence.{key} is not a whole count")
    if not 0 <= parameters.fast_charge_start < parameters.clock_period * 2 or parameters.detector_delay < 0:
        raise MeasurementError("the parameter file's fc start or detector delay is out of range")
    if not parameters.vdd > 0 or not parameters.clock_period > 0:
        raise MeasurementError("the parameter file's supply or clock period is not positive")
    return parameters


def figures(parameters, frequency=FREQUENCY):
    """Wake-up with fast charge on and off, settled gain, NF and match."""
    incident = incident_amplitude(TONE_DBM)
    reflection = band_reflection(parameters, parameters.band_frequency)
    enable = WAKE_ENABLE_TIME
    late = enable + LATE_REFERENCE
    return {
        "wake_us": wake_time(parameters, incident, True) * 1e6,
        "ready_us": (sequence(parameters, enable, enable).ready - enable) * 1e6,
        "wake_late_us": (wake_time(parameters, incident, True, reference_time=late) - LATE_REFERENCE) * 1e6,
        "wake_off_us": wake_time(parameters, incident, False) * 1e6,
        "gain_db": 20 * math.log10(settled_amplitude(parameters, incident, frequency) / incident),
        "gain_min_db": float(20 * np.log10(np.abs(parameters.band_gain)).min()),
        "nf_db": parameters.noise_figure_db,
        "s11_max_db": float(20 * np.log10(np.abs(reflection)).max()),
        "mismatch_loss_max_db": float(mismatch_loss_db(reflection).max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.model",
                                     description="Runs the envelope model from a parameter file.")
    commands = parser.add_subparsers(dest="action", required=True)
    show = commands.add_parser("figures", help="the model's wake-up, gain, NF and match")
    show.add_argument("parameters")
    sequence = commands.add_parser("listen", help="a duty-cycled listen sequence, fast charge on and off")
    sequence.add_argument("parameters")
    sequence.add_argument("--interval", type=float, required=True, help="listen interval, s")
    sequence.add_argument("--window", type=float, required=True, help="time listened with the gain settled, s")
    sequence.add_argument("--count", type=int, default=10000, help="windows (default 10000)")
    sequence.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    def compute():
        parameters = load_parameters(arguments.parameters)
        if arguments.action == "figures":
            return figures(parameters)
        result = {}
        for label, fast_charge in (("on", True), ("off", False)):
            run = listen(parameters, arguments.interval, arguments.window, arguments.count, fast_charge,
                         arguments.seed)
            result |= {f"{name}_fast_charge_{label}": value for name, value in run.items()}
        return result

    return report("simmer.model", compute)


if __name__ == "__main__":
    sys.exit(main())
