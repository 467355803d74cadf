import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from simmer import MeasurementError, deck, model, raw, report, simulation_cpu_minutes, wake_bench
from simmer.wake import first_crossing

LAW_POINTS = 18
BAND_VECTORS = ["frequency", "gain", "reflection"]
BIAS_VECTORS = ["time", "v(bias_en)", "v(fc)", "v(ref_ok)", "v(ref_high)", "v(xdut.gate)", "v(xdut.casc)",
                "i(v.xboard.vsupply)"]
RTL = Path(__file__).resolve().parents[1] / "rtl" / "wake_seq.sv"
SEQUENCE_PARAMETERS = {
    "settle_cycles": "SETTLE_CYCLES",
    "fast_charge_minimum": "FAST_CHARGE_MINIMUM",
    "resistor_wait_cycles": "RESISTOR_WAIT_CYCLES",
}

# wake deck clock
CLOCK_LINE = "pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)"
CLOCK_PERIOD = 31.25e-9
CLOCK_FIRST_EDGE = 16.125e-9
# transistor run length
TRANSISTOR_STOP = "0.75u"
TRANSISTOR_RUN_AFTER_ENABLE = 0.6e-6

# settling fit error floor
FIT_FLOOR = 1e-3
TIME_CONSTANTS = np.geomspace(0.2e-9, 10e-6, 240)
# two time constants closer than this make a near-degenerate pair whose amplitudes
# grow to cancel, so the grid keeps them apart
TIME_CONSTANT_RATIO = 1.5


def sequencer_counts(path=RTL):
    """The sequencer's counts, read from the defaults of its RTL parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"the sequencer's RTL can't be read: {error}") from None
    counts = {}
    for key, name in SEQUENCE_PARAMETERS.items():
        found = re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise MeasurementError(f"{path} sets {name} {len(found)} times, not once")
        counts[key] = int(found[0])
    return counts


def run_blocks(root, folder, header, netlist, fast_charge_cycles):
    """Band, noise, gain-law and bias transient block runs at the corner."""
    for name in ("model_blocks", "model_bias"):
        text = deck.compose(os.path.join(root, "benches", f"{name}.sp"), header, netlist, folder, root)
        if name == "model_bias":
            text = deck.set_parameter(text, "fc_cycles", str(fast_charge_cycles))
        deck.run(text, folder, name, minutes=20)


def crossing(time, signal, level, rising, after=None):
    found = first_crossing(time, signal, level, rising, time[0] if after is None else after)
    if found is None:
        raise MeasurementError(f"the signal never {'rises' if rising else 'falls'} through {level:.3g} V")
    return found


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"the run holds too few points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fit_exponentials(since, error):
    """Two exponentials fitted to an error against time from zero, relative down to FIT_FLOOR."""
    span = since[-1]
    if span <= 0:
        raise MeasurementError("the node moves only at the end of its fit span")
    grid = np.concatenate([[0.0], np.geomspace(0.05e-9, span, 400)])
    target = np.interp(grid, since, error)
    weight = 1 / (np.abs(target) + FIT_FLOOR)

    basis = np.exp(-grid[None, :] / TIME_CONSTANTS[:, None]) * weight
    wanted = target * weight
    gram = basis @ basis.T
    projection = basis @ wanted
    first, second = np.triu_indices(len(TIME_CONSTANTS), 1)
    apart = TIME_CONSTANTS[second] >= TIME_CONSTANT_RATIO * TIME_CONSTANTS[first]
    first, second = first[apart], second[apart]
    determinant = gram[first, first] * gram[second, second] - gram[first, second] ** 2
    usable = determinant > 1e-12 * gram[first, first] * gram[second, second]
    first, second, determinant = first[usable], second[usable], determinant[usable]
    amplitude_first = (gram[second, second] * projection[first] - gram[first, second] * projection[second]) / determinant
    amplitude_second = (gram[first, first] * projection[second] - gram[first, second] * projection[first]) / determinant
    residual = wanted @ wanted - amplitude_first * projection[first] - amplitude_second * projection[second]
    best = int(np.argmin(residual))
    return ([float(amplitude_first[best]), float(amplitude_second[best])],
            [float(TIME_CONSTANTS[first[best]]), float(TIME_CONSTANTS[second[best]])])


def fit_settling(time, node, final, bias_time, end_time):
    """A dead time and two exponentials fitted to a node's error after bias_en."""
    before = float(np.interp(bias_time, time, node)) - final
    select = (time >= bias_time) & (time <= end_time)
    since = time[select] - bias_time
    error = node[select] - final
    moved = np.flatnonzero(np.abs(error) < 0.9 * abs(before))
    if abs(before) < FIT_FLOOR or not len(moved):
        raise MeasurementError("the node starts settled or never moves, so it gives no settling fit")
    dead_time = float(since[moved[0]])
    amplitudes, time_constants = fit_exponentials(since[moved[0]:] - dead_time, error[moved[0]:])
    return {"final_v": final, "start_error_v": before, "dead_time_s": dead_time,
            "amplitudes_v": amplitudes, "time_constants_s": time_constants}


def fit_release(time, node, final, release_time):
    """Two exponentials fitted to a node's error from the fall of fc."""
    # the error is often below a millivolt here, where the fit only has to stay small
    select = time >= release_time
    since = time[select] - release_time
    amplitudes, time_constants = fit_exponentials(since, node[select] - final)
    return {"final_v": final, "start_error_v": float(np.interp(release_time, time, node)) - final,
            "dead_time_s": 0.0, "amplitudes_v": amplitudes, "time_constants_s": time_constants}


def gain_law(folder, law):
    """Gain change against one bias node, from the sweep where that node alone is moved."""
    gate, cascode, gain = [], [], []
    for index in range(LAW_POINTS):
        bias = raw.load(os.path.join(folder, f"model_{law}_bias_{index}.raw"), ["v(xdut.gate)", "v(xdut.casc)"])
        points = raw.load(os.path.join(folder, f"model_{law}_gain_{index}.raw"), ["gain"])["gain"]
        if points.size != 1 or bias["v(xdut.gate)"].size != 1:
            raise MeasurementError(f"the {law} sweep's point {index} holds more than one value")
        gate.append(float(bias["v(xdut.gate)"][0]))
        cascode.append(float(bias["v(xdut.casc)"][0]))
        gain.append(float(20 * np.log10(abs(points[0]))))
    return np.array(gate), np.array(cascode), np.array(gain)


def fit(folder, corner, vdd, fast_charge_cycles):
    """The model's parameters from the block runs in folder."""
    folder = str(folder)
    band = raw.load(os.path.join(folder, "model_band.raw"), BAND_VECTORS)
    frequency = band["frequency"].real
    inoise = raw.load(os.path.join(folder, "model_noise.raw"), ["inoise_spectrum"])["inoise_spectrum"]
    factor = float(inoise[0] ** 2 / (4 * model.BOLTZMANN * model.REFERENCE_TEMPERATURE * model.REFERENCE_IMPEDANCE))
    if factor < 1:
        raise MeasurementError(f"the noise run gives a noise factor of {factor:.3g}, below 1")

    # gain laws about the nominal point
    # the sweeps' scale of 1 is their fourteenth point, which must give the band's gain at 2.44 GHz
    nominal = 13
    gate_volts, _, gate_gain = gain_law(folder, "gate")
    band_db = 20 * np.log10(abs(np.interp(model.FREQUENCY, frequency, band["gain"].real)
                                + 1j * np.interp(model.FREQUENCY, frequency, band["gain"].imag)))
    if abs(gate_gain[nominal] - band_db) > 0.05:
        raise MeasurementError(f"the sweeps' nominal point gives {gate_gain[nominal]:.3f} dB against the band's "
                               f"{band_db:.3f} dB at 2.44 GHz, so the sweep and its nominal index disagree")
    gate_shift = gate_gain - gate_gain[nominal]
    moved_gate, cascode_volts, cascode_gain = gain_law(folder, "cascode")
    # casc also moves the diode node through the replica's cascode, so the
    # gate's share is taken out of the casc sweep
    cascode_shift = cascode_gain - cascode_gain[nominal] - np.interp(moved_gate, gate_volts, gate_shift)
    for name, volts in (("gate", gate_volts), ("casc", cascode_volts)):
        if np.any(np.diff(volts) <= 0):
            raise MeasurementError(f"the {name} voltage does not rise along its sweep")

    # bias transients
    fast = raw.load(os.path.join(folder, "model_fast.raw"), BIAS_VECTORS)
    slow = raw.load(os.path.join(folder, "model_slow.raw"), BIAS_VECTORS)
    half = vdd / 2
    fast_bias = crossing(fast["time"], fast["v(bias_en)"], half, True)
    # fc rises with bias_en, through a buffer of its own, so it may cross a little before it
    fast_start = crossing(fast["time"], fast["v(fc)"], half, True, fast_bias - 5e-9)
    release = crossing(fast["time"], fast["v(fc)"], half, False, fast_start)
    # detector delay, later trip
    detector_delay = max(crossing(fast["time"], fast[name], half, True, fast_bias)
                         for name in ("v(ref_ok)", "v(ref_high)")) - fast_bias
    slow_bias = crossing(slow["time"], slow["v(bias_en)"], half, True)
    if np.any(slow["v(fc)"] > half):
        raise MeasurementError("fc rises in the run with fast charge off")
    fast_end, slow_end = fast["time"][-1], slow["time"][-1]

    # settling fits
    nodes = {}
    for key, vector in (("gate", "v(xdut.gate)"), ("cascode", "v(xdut.casc)")):
        final = mean_over(slow["time"], slow[vector], slow_end - 50e-9, slow_end)
        drift = abs(mean_over(fast["time"], fast[vector], fast_end - 50e-9, fast_end) - final)
        if drift > 2e-3:
            raise MeasurementError(f"{key} ends {drift * 1e3:.2f} mV apart in the two bias runs, so it has not settled")
        nodes[key] = {
            "fast": fit_settling(fast["time"], fast[vector], final, fast_bias, release),
            "release": fit_release(fast["time"], fast[vector], final, release),
            "slow": fit_settling(slow["time"], slow[vector], final, slow_bias, slow_end),
        }

    # wake-up charge over settled current
    current_fast = -fast["i(v.xboard.vsupply)"]
    current_slow = -slow["i(v.xboard.vsupply)"]
    on_current = mean_over(slow["time"], current_slow, slow_end - 100e-9, slow_end)
    off_current = mean_over(fast["time"], current_fast, fast_bias - 50e-9, fast_bias - 2e-9)

    def excess(run, current, start):
        inside = run["time"] >= start
        return float(np.trapezoid(current[inside] - on_current, run["time"][inside]))

    return {
        "corner": corner,
        "vdd_v": vdd,
        "fast_charge_cycles": fast_charge_cycles,
        "band": {
            "frequency_hz": frequency.tolist(),
            "gain_real": band["gain"].real.tolist(),
            "gain_imag": band["gain"].imag.tolist(),
            "reflection_real": band["reflection"].real.tolist(),
            "reflection_imag": band["reflection"].imag.tolist(),
        },
        "noise_figure_db": 10 * np.log10(factor),
        "gate_law": {"volts": gate_volts.tolist(), "gain_shift_db": gate_shift.tolist()},
        "cascode_law": {"volts": cascode_volts.tolist(), "gain_shift_db": cascode_shift.tolist()},
        "gate": nodes["gate"],
        "cascode": nodes["cascode"],
        "clock": {"period_s": CLOCK_PERIOD, "first_edge_s": CLOCK_FIRST_EDGE},
        "sequence": sequencer_counts() | {"fast_charge_start_s": max(fast_start - fast_bias, 0.0),
                                          "detector_delay_s": detector_delay},
        "supply": {
            "off_current_a": off_current,
            "on_current_a": on_current,
            "fast_wake_charge_c": excess(fast, current_fast, fast_bias),
            "slow_wake_charge_c": excess(slow, current_slow, slow_bias),
        },
    }


def check_stimulus(root):
    """Fail where the wake deck's clock is no longer the one the model repeats."""
    text = Path(root, "benches", "sequencer_stimulus.inc").read_text()
    if CLOCK_LINE not in text:
        raise MeasurementError(f"the wake deck no longer holds '{CLOCK_LINE}', which the model repeats")


def parameters_at_corner(folder, fast_charge_cycles):
    """Block runs at the signoff corner, fitted and written to folder/model_parameters.json."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("the model bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("the model bench needs SIGNOFF_VDD")
    root = os.getcwd()
    check_stimulus(root)
    run_blocks(root, folder, header, netlist, fast_charge_cycles)
    table = fit(folder, os.environ.get("SIGNOFF_CORNER", "unnamed"), vdd, fast_charge_cycles)
    path = Path(folder, "model_parameters.json")
    path.write_text(json.dumps(table, indent=1) + "\n")
    return model.load_parameters(path)


def compare(folder, fast_charge_cycles, incident):
    """The model's wake-up against the transistors' at the same corner, and their speeds."""
    parameters = parameters_at_corner(folder, fast_charge_cycles)

    # 0.6 us after en rather than the wake bench's 1.1 us, since the comparison needs only
    # the last entry into the window, well inside 0.6 us at every corner
    before = simulation_cpu_minutes()
    wake_bench.simulate(os.getcwd(), folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        parameters.vdd, {"fc_cycles": str(fast_charge_cycles), "stop_time": TRANSISTOR_STOP})
    transistor_seconds = (simulation_cpu_minutes() - before) * 60
    transistor = wake_bench.evaluate(folder, parameters.vdd, incident, run_after=TRANSISTOR_RUN_AFTER_ENABLE)

    # model at the transistors' en
    woken = raw.load(os.path.join(folder, "wake.raw"), ["time", "v(en)"])
    enable_time = first_crossing(woken["time"], woken["v(en)"], parameters.vdd / 2, True, woken["time"][0])
    if enable_time is None:
        raise MeasurementError("en never rises in the transistors' run")
    started = time.process_time()
    model_wake = model.wake_time(parameters, incident, True, enable_time=enable_time)
    model_seconds = time.process_time() - started

    return {
        "wake_error_us": abs(model_wake * 1e6 - transistor["wake_us"]),
        "model_wake_us": model_wake * 1e6,
        "transistor_wake_us": transistor["wake_us"],
        "model_cpu_s": model_seconds,
        "transistor_cpu_s": transistor_seconds,
        "speed_ratio": transistor_seconds / max(model_seconds, 1e-6),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.model_bench",
                                     description="Fits the envelope model at a signoff corner and runs it.")
    parser.add_argument("action", choices=["envelope", "compare"],
                        help="envelope: the model's own figures; compare: against the transistors' wake-up")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fc-cycles", type=int, default=2)
    parser.add_argument("--incident-amplitude", type=float, default=model.incident_amplitude(model.TONE_DBM))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.folder:
            raise MeasurementError("give a run folder or set SIGNOFF_DIR")
        if arguments.action == "compare":
            figures = compare(arguments.folder, arguments.fc_cycles, arguments.incident_amplitude)
        else:
            figures = model.figures(parameters_at_corner(arguments.folder, arguments.fc_cycles))
        return figures | {"simulation_cpu_minutes": simulation_cpu_minutes()}

    return report("simmer.model_bench", compute)


if __name__ == "__main__":
    sys.exit(main())
