import argparse
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from simmer import MeasurementError, raw, report

FREQUENCY = 2.44e9
POINTS_PER_PERIOD = 64
WINDOW_DB = 1.0
REFERENCE_PERIODS = 50
# held copy drift
DRIFT_SPAN = 0.2e-6
DRIFT_LIMIT_DB = 0.1
# 1 us plus final span
RUN_AFTER_ENABLE = 1.1e-6
FINAL_SPAN = 100e-9


@dataclass(frozen=True)
class VectorNames:
    time: str = "time"
    output: str = "v(rfout)"
    enable: str = "v(en)"
    ready: str = "v(ready)"
    fast_charge: str = "v(fc)"
    gate: str = "v(gate)"
    cascode: str = "v(casc)"
    reference: str | None = None

    def all(self):
        names = [self.time, self.output, self.enable, self.ready, self.fast_charge, self.gate, self.cascode]
        return names + ([self.reference] if self.reference else [])


class Envelope(NamedTuple):
    time: np.ndarray
    amplitude: np.ndarray


@dataclass
class WakeResult:
    wake_us: float
    gain_db: float
    gate_error_mv: float | None
    casc_error_mv: float | None
    ready_after_us: float
    ready_margin_us: float
    reference_amplitude: float
    reference_drift_db: float
    wake_from_reference_us: float | None = None

    def figures(self):
        figures = {"wake_us": self.wake_us, "gain_db": self.gain_db}
        # a run with fast charge off has no release, so no bias errors at it
        if self.gate_error_mv is not None:
            figures |= {"gate_error_mv": self.gate_error_mv, "casc_error_mv": self.casc_error_mv}
        figures |= {"ready_after_us": self.ready_after_us, "ready_margin_us": self.ready_margin_us}
        if self.wake_from_reference_us is not None:
            figures |= {"wake_from_reference_us": self.wake_from_reference_us}
        return figures


def check_time(time):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasurementError("the run holds no time span")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time


def resample(time, signal, start, period, points, count):
    grid = start + np.arange(count * points) * (period / points)
    return np.interp(grid, time, signal).reshape(count, points)


def envelope(time, signal, frequency=FREQUENCY, points=POINTS_PER_PERIOD):
    """Amplitude of the tone in each whole period from the start of the run."""
    time = check_time(time)
    period = 1 / frequency
    count = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 1:
        raise MeasurementError("the run is shorter than one period")
    samples = resample(time, np.asarray(signal, dtype=float), time[0], period, points, count)
    amplitude = (samples.max(axis=1) - samples.min(axis=1)) / 2
    centres = time[0] + (np.arange(count) + 0.5) * period
    return Envelope(centres, amplitude)


def period_mean(time, signal, instant, frequency=FREQUENCY, points=POINTS_PER_PERIOD):
    """Mean of a signal over the one period centred on an instant, which removes the tone."""
    period = 1 / frequency
    start = instant - period / 2
    slack = 1e-6 * period
    if start < time[0] - slack or start + period > time[-1] + slack:
        raise MeasurementError(f"one period around {instant * 1e6:.6g} us is not inside the run")
    return float(resample(time, signal, start, period, points, 1).mean())


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if rising:
        indices = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        indices = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    before, after = signal[indices - 1], signal[indices]
    fraction = (level - before) / (after - before)
    return time[indices - 1] + fraction * (time[indices] - time[indices - 1])


def first_crossing(time, signal, level, rising, after):
    times = crossings(time, signal, level, rising)
    times = times[times >= after]
    return float(times[0]) if len(times) else None


def arrival(time, current):
    """When a current first reaches half its final value, the mean of the run's last 1%."""
    current = np.abs(np.asarray(current, dtype=float))
    final = float(current[time >= time[0] + 0.99 * (time[-1] - time[0])].mean())
    if not final > 0:
        raise MeasurementError("the reference current is zero at the end of the run")
    if current[0] >= final / 2:
        raise MeasurementError("the reference current is already on at the start of the run")
    found = first_crossing(time, current, final / 2, True, time[0])
    if found is None:
        raise MeasurementError("the reference current never reaches half its final value")
    return found


def level_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def decibels(ratio):
    # a zero amplitude is floored to keep the dB finite
    return 20 * np.log10(np.maximum(ratio, 1e-30))


def reference_level(time, output, frequency=FREQUENCY, points=POINTS_PER_PERIOD):
    """Mean envelope of the last 50 periods, and its running mean's largest dB departure over 0.2 us."""
    trace = envelope(time, output, frequency, points)
    drift_periods = int(round(DRIFT_SPAN * frequency))
    if len(trace.amplitude) < drift_periods + REFERENCE_PERIODS:
        raise MeasurementError(
            f"the reference run is shorter than {(DRIFT_SPAN + REFERENCE_PERIODS / frequency) * 1e6:.4g} us"
        )

    level = float(trace.amplitude[-REFERENCE_PERIODS:].mean())
    if not level > 0:
        raise MeasurementError("the reference run has no output tone")
    running = np.convolve(trace.amplitude, np.ones(REFERENCE_PERIODS) / REFERENCE_PERIODS, mode="valid")
    drift = float(np.abs(decibels(running[-(drift_periods + 1) :] / level)).max())
    return level, drift


def last_entry(trace, level, end_time, period):
    """Time of the envelope's last entry into +-1 dB of level, interpolated between periods."""
    offset = decibels(trace.amplitude / level)
    outside = np.abs(offset) > WINDOW_DB
    final = trace.time + period / 2 > end_time - FINAL_SPAN
    if not np.any(final):
        raise MeasurementError("the envelope holds no period within the last 100 ns")
    if np.any(outside[final]):
        last = trace.time[final][outside[final]][-1]
        raise MeasurementError(
            f"the envelope is outside +-{WINDOW_DB:g} dB at {last * 1e6:.4f} us, "
            f"within the last {FINAL_SPAN * 1e9:g} ns of the run"
        )
    if not np.any(outside):
        raise MeasurementError("the envelope is never outside the window, so the wake-up is not seen")

    index = int(np.flatnonzero(outside)[-1])
    boundary = WINDOW_DB if offset[index] > 0 else -WINDOW_DB
    fraction = (boundary - offset[index]) / (offset[index + 1] - offset[index])
    return float(trace.time[index] + fraction * period)


def measure(
    measured,
    reference,
    vdd,
    incident_amplitude,
    frequency=FREQUENCY,
    names=VectorNames(),
    points=POINTS_PER_PERIOD,
    fast_charge=True,
    run_after=RUN_AFTER_ENABLE,
):
    """Wake-up figures from the measured run (en rising) and the reference run (en held high)."""
    if not vdd > 0:
        raise MeasurementError(f"vdd {vdd} is not positive")
    if not incident_amplitude > 0:
        raise MeasurementError(f"incident amplitude {incident_amplitude} is not positive")
    threshold = vdd / 2
    period = 1 / frequency

    # reference run
    reference_time = check_time(reference[names.time])
    reference_enable = np.asarray(reference[names.enable], dtype=float)
    held = reference_time >= reference_time[-1] - DRIFT_SPAN - REFERENCE_PERIODS * period
    if np.any(reference_enable[held] < threshold):
        raise MeasurementError("en is not held high in the reference run")
    level, drift = reference_level(reference_time, reference[names.output], frequency, points)
    if not drift < DRIFT_LIMIT_DB:
        raise MeasurementError(
            f"the reference run drifts by {drift:.3f} dB over its last {DRIFT_SPAN * 1e6:g} us "
            f"(limit {DRIFT_LIMIT_DB} dB), so it has not settled"
        )

    # enable edge
    time = check_time(measured[names.time])
    enable = np.asarray(measured[names.enable], dtype=float)
    if enable[0] >= threshold:
        raise MeasurementError("en is high at the start of the measured run")
    enable_time = first_crossing(time, enable, threshold, True, time[0])
    if enable_time is None:
        raise MeasurementError("en never rises in the measured run")
    if first_crossing(time, enable, threshold, False, enable_time) is not None:
        raise MeasurementError("en falls again in the measured run")

    # reference arrival, if recorded
    arrival_time = None
    if names.reference:
        arrival_time = arrival(time, measured[names.reference])
    start = enable_time if arrival_time is None else max(enable_time, arrival_time)
    if time[-1] - start < run_after:
        raise MeasurementError(
            f"the measured run ends {(time[-1] - start) * 1e6:.4g} us after en rises or the reference "
            f"arrives, short of {run_after * 1e6:g} us"
        )

    # output envelope window
    trace = envelope(time, measured[names.output], frequency, points)
    entry_time = last_entry(trace, level, time[-1], period)
    if entry_time < enable_time:
        raise MeasurementError("the envelope is last outside the window before en rises")

    # ready flag
    if level_at(time, measured[names.ready], enable_time) >= threshold:
        raise MeasurementError("ready is already high when en rises")
    ready_time = first_crossing(time, measured[names.ready], threshold, True, enable_time)
    if ready_time is None:
        raise MeasurementError("ready never rises after en")
    if first_crossing(time, measured[names.ready], threshold, False, ready_time) is not None:
        raise MeasurementError("ready falls again after rising")

    # bias errors at fc's fall
    fast_charge_signal = np.asarray(measured[names.fast_charge], dtype=float)
    rise = first_crossing(time, fast_charge_signal, threshold, True, enable_time)
    errors = [None, None]
    if not fast_charge:
        if rise is not None or level_at(time, fast_charge_signal, enable_time) >= threshold:
            raise MeasurementError("fc is high after en in a run with fast charge off")
    elif rise is None:
        raise MeasurementError("fc never rises after en")
    else:
        fall = first_crossing(time, fast_charge_signal, threshold, False, rise)
        if fall is None:
            raise MeasurementError("fc never falls")
        for index, name in enumerate((names.gate, names.cascode)):
            at_release = period_mean(time, np.asarray(measured[name], dtype=float), fall, frequency, points)
            reference_signal = np.asarray(reference[name], dtype=float)
            end = reference_time[-1] - period / 2
            settled = period_mean(reference_time, reference_signal, end, frequency, points)
            errors[index] = (at_release - settled) * 1e3

    return WakeResult(
        wake_us=(entry_time - enable_time) * 1e6,
        gain_db=float(20 * np.log10(level / incident_amplitude)),
        gate_error_mv=errors[0],
        casc_error_mv=errors[1],
        ready_after_us=(ready_time - enable_time) * 1e6,
        ready_margin_us=(ready_time - entry_time) * 1e6,
        reference_amplitude=level,
        reference_drift_db=drift,
        wake_from_reference_us=None if arrival_time is None else (entry_time - arrival_time) * 1e6,
    )


def measure_files(
    measured_path,
    reference_path,
    vdd,
    incident_amplitude,
    frequency=FREQUENCY,
    names=VectorNames(),
):
    measured = raw.load(measured_path, names.all())
    reference = raw.load(reference_path, [names.time, names.output, names.enable, names.gate, names.cascode])
    return measure(measured, reference, vdd, incident_amplitude, frequency, names)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simmer.wake",
        description="Wake-up time and settled gain from two ngspice transient runs.",
    )
    parser.add_argument("measured", help="raw file of the run with en rising")
    parser.add_argument("reference", help="raw file of the run with en held high")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    parser.add_argument(
        "--incident-amplitude", type=float, required=True, help="incident wave amplitude at the input, V"
    )
    parser.add_argument(
        "--frequency", type=float, default=FREQUENCY, help="tone frequency, Hz (default 2.44e9)"
    )
    defaults = VectorNames()
    options = {
        "time": "--time-vector",
        "output": "--output-vector",
        "enable": "--enable-vector",
        "ready": "--ready-vector",
        "fast_charge": "--fast-charge-vector",
        "gate": "--gate-vector",
        "cascode": "--cascode-vector",
    }
    for field, option in options.items():
        default = getattr(defaults, field)
        parser.add_argument(option, dest=field, default=default, metavar="NAME", help=f"default {default}")
    arguments = parser.parse_args(argv)
    names = VectorNames(**{field: getattr(arguments, field) for field in options})

    return report("simmer.wake", lambda: measure_files(
        arguments.measured, arguments.reference, arguments.vdd, arguments.incident_amplitude, arguments.frequency, names
    ).figures())


if __name__ == "__main__":
    sys.exit(main())
