import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, deck, raw, report, simulation_cpu_minutes

CLOCK_PERIOD = 31.25e-9
# clock period tolerance
PERIOD_TOLERANCE = 1e-3

# windows in benches/supply.sp
# each spans whole clock periods from a quarter period after a falling edge, and the clock runs at
# the IP's pin in the first two, since the chip's gate is held open until en
OFF_WINDOW = (70.3125e-9, 132.8125e-9)
REFERENCE_WINDOW = (195.3125e-9, 257.8125e-9)
SETTLED_WINDOW = (539.0625e-9, 664.0625e-9)
# ready lead before settling
READY_LEAD = 100e-9
# running clock window
# the chip's gate is held open again at the settled window's end, and the line is read a period later
RUNNING_WINDOW = (695.3125e-9, 820.3125e-9)
# reference off and on shares
REFERENCE_OFF_SHARE = 0.01
REFERENCE_ON_SHARE = 0.01

BAND = (2.400e9, 2.4835e9)
HARMONICS = tuple(range(74, 79))
LINE_PERIODS = 4
SOURCE_RESISTANCE = 50.0
# sweep point tolerance
FREQUENCY_TOLERANCE = 1e-6
# ngspice default tolerances
DEFAULT_TOLERANCES = {"reltol": 1e-3, "abstol": 1e-12}

# chip gate latency grids
LATENCY_EDGE = 15.625e-9
LATENCY_COARSE = np.arange(-0.9e-9, 1.55e-9, 0.15e-9)
LATENCY_FINE_POINTS = 11
LATENCY_STOP = 67e-9
# full pulse width share
FULL_PULSE_SHARE = 0.9

SUPPLY = "i(v.xboard.vsupply)"
REFERENCE_LEG = "i(vreference_leg)"
REFERENCE_PORT = "i(vreference_port)"
SEQUENCER_SUPPLY = "i(vsequencer_vdd)"
SEQUENCER_GROUND = "i(vsequencer_vss)"
CLOCK = "v(clk)"
ENABLE = "v(en)"
BIAS_ENABLE = "v(bias_en)"
READY = "v(ready)"
CLOCK_REQUEST = "v(clock_request)"
OUTPUT = "v(rfout)"
GROUND = "v(vss)"
SEQUENCER = "xsequencer"
MAIN_VECTORS = [SUPPLY, REFERENCE_LEG, REFERENCE_PORT, SEQUENCER_SUPPLY, SEQUENCER_GROUND,
                CLOCK, ENABLE, BIAS_ENABLE, READY, CLOCK_REQUEST]
TRANSFERS = ("source", "supply_injection", "ground_injection")
GATES = Path("build/logic/wake_seq_gates.sp")
CLOCK_PINS = "clock_pins.txt"


def _record(time, *vectors):
    time = np.asarray(time, dtype=float)
    vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    if time.ndim != 1 or any(vector.shape != time.shape for vector in vectors):
        raise MeasurementError("the record's vectors differ in length")
    if len(time) < 2:
        raise MeasurementError(f"the record holds {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time falls in the record")
    return time, vectors


def _span(time, values, start, stop):
    """The record's points inside (start, stop), with values interpolated at both ends."""
    if not stop > start:
        raise MeasurementError(f"the span {start * 1e9:.6g} to {stop * 1e9:.6g} ns is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"the record runs {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, which does not hold "
            f"{start * 1e9:.6g} to {stop * 1e9:.6g} ns"
        )
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    ends = np.interp([start, stop], time, values)
    return times, np.concatenate([[ends[0]], values[inside], [ends[1]]])


def average(time, values, start, stop):
    """Mean of the piecewise-linear record from start to stop."""
    time, (values,) = _record(time, values)
    times, samples = _span(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def rising_crossings(time, values, level):
    """Times at which the record rises through the level, interpolated between points."""
    time, (values,) = _record(time, values)
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def one_rise(time, values, level, name):
    """The time of the record's one rise through the level; it must start below and end above."""
    time, (values,) = _record(time, values)
    rises = rising_crossings(time, values, level)
    falls = rising_crossings(time, -values, -level)
    if len(rises) != 1 or len(falls) or values[0] >= level:
        raise MeasurementError(
            f"{name} rises {len(rises)} times and falls {len(falls)} times through {level:.6g} V, "
            f"starting at {values[0]:.6g} V, where it must rise once from low"
        )
    return float(rises[0])


def one_pulse(time, values, level, name):
    """The times of the record's one rise and its one later fall through the level; it must start below."""
    time, (values,) = _record(time, values)
    rises = rising_crossings(time, values, level)
    falls = rising_crossings(time, -values, -level)
    if len(rises) != 1 or len(falls) != 1 or values[0] >= level or falls[0] < rises[0]:
        raise MeasurementError(
            f"{name} rises {len(rises)} times and falls {len(falls)} times through {level:.6g} V, "
            f"starting at {values[0]:.6g} V, where it must rise once from low and then fall once"
        )
    return float(rises[0]), float(falls[0])


def clock_period(time, clock, level, start, stop):
    """Mean spacing of the clock's rising edges from start to stop; it must lie near CLOCK_PERIOD."""
    edges = rising_crossings(time, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasurementError(
            f"the clock rises {len(edges)} times from {start * 1e9:.6g} to {stop * 1e9:.6g} ns, too few for its period"
        )
    spacing = np.diff(edges)
    if np.any(abs(spacing - CLOCK_PERIOD) > PERIOD_TOLERANCE * CLOCK_PERIOD):
        raise MeasurementError(
            f"the clock's edges are {spacing.min() * 1e9:.6g} to {spacing.max() * 1e9:.6g} ns apart, "
            f"not {CLOCK_PERIOD * 1e9:.6g} ns"
        )
    return float(np.mean(spacing))


def phasors(time, values, period, orders, periods=LINE_PERIODS):
    """Harmonic amplitudes X over the record's last whole periods, x(t) holding Re(X exp(j w t))."""
    time, (values,) = _record(time, values)
    stop = float(time[-1])
    start = stop - periods * period
    if start < time[0]:
        raise MeasurementError(
            f"the record holds {(stop - time[0]) / period:.3g} clock periods, fewer than the {periods} needed"
        )
    times, samples = _span(time, values, start, stop)

    # a slow drift leaks into the harmonics through the difference of the window's ends, so the
    # straight line between them is taken out first
    samples = samples - (samples[-1] - samples[0]) * (times - start) / (stop - start)

    width = np.diff(times)
    keep = width > 0
    left, right = samples[:-1][keep], samples[1:][keep]
    begin, width = times[:-1][keep], width[keep]
    slope = (right - left) / width

    # exact segment integrals
    result = []
    for order in orders:
        omega = 2 * np.pi * order / period
        turn = np.exp(-1j * omega * begin)
        # exp(-j w (t + h)) - exp(-j w t), without the loss of digits when w h is small
        step = turn * -2j * np.sin(omega * width / 2) * np.exp(-0.5j * omega * width)
        segments = 1j / omega * (right * (turn + step) - left * turn) + slope * step / omega**2
        result.append(2 * np.sum(segments) / (stop - start))
    return np.array(result)


def available_dbm(emf_amplitude, resistance=SOURCE_RESISTANCE):
    """Available power in dBm of a source of this open-circuit peak amplitude behind the resistance."""
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(emf_amplitude**2 / (8 * resistance) / 1e-3))


def transfer_at(frequency, sweep, response, name):
    """The response at the sweep's point for this frequency, which the sweep must hold."""
    index = int(np.argmin(abs(sweep - frequency)))
    if abs(sweep[index] - frequency) > FREQUENCY_TOLERANCE * frequency:
        raise MeasurementError(f"the {name} sweep has no point at {frequency / 1e9:.6g} GHz")
    return complex(response[index])


def lines(time, supply_current, ground_current, transfers, period=CLOCK_PERIOD, orders=HARMONICS,
          periods=LINE_PERIODS):
    """Input-referred lines, dBm, at each clock harmonic, from the sequencer's pin currents."""
    supply = phasors(time, supply_current, period, orders, periods)
    ground = phasors(time, ground_current, period, orders, periods)
    result = {}
    for order, drawn, returned in zip(orders, supply, ground):
        frequency = order / period
        # outputs for 1 V behind 50 ohm, for 1 A drawn from vdd and for 1 A returned into vss
        gain, from_supply, from_ground = (transfer_at(frequency, *transfers[name], name) for name in TRANSFERS)
        if gain == 0:
            raise MeasurementError(f"the gain from the source is zero at {frequency / 1e9:.6g} GHz")
        output = from_supply * drawn + from_ground * returned
        if output == 0:
            raise MeasurementError(f"the pin currents give exactly nothing at {frequency / 1e9:.6g} GHz, "
                                   f"which no simulated record does")
        result[order] = available_dbm(abs(output) / abs(gain))
    return result


def resolution(time, supply_current, ground_current, transfers, tolerances, period=CLOCK_PERIOD,
               orders=HARMONICS, periods=LINE_PERIODS):
    """Lines, dBm, that pin-current harmonics as large as the simulator's tolerance would make."""
    time, (supply_current, ground_current) = _record(time, supply_current, ground_current)
    start = time[-1] - periods * period
    if start < time[0]:
        raise MeasurementError(
            f"the record holds {(time[-1] - time[0]) / period:.3g} clock periods, fewer than the {periods} needed"
        )
    errors = [tolerances["reltol"] * np.max(abs(_span(time, current, start, time[-1])[1])) + tolerances["abstol"]
              for current in (supply_current, ground_current)]
    result = {}
    for order in orders:
        frequency = order / period
        gain, from_supply, from_ground = (transfer_at(frequency, *transfers[name], name) for name in TRANSFERS)
        if gain == 0:
            raise MeasurementError(f"the gain from the source is zero at {frequency / 1e9:.6g} GHz")
        result[order] = available_dbm((abs(from_supply) * errors[0] + abs(from_ground) * errors[1]) / abs(gain))
    return result


def option_lines(path, seen=None):
    """The .option lines of a deck in order, its included files read in where they stand."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        include = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            found += option_lines(path.parent / include[1], seen)
        elif re.match(r"(?i)^\s*\.options?\s", line):
            found.append(line)
    return found


def tolerances(lines):
    """reltol and abstol as the .option lines leave them, the last setting winning."""
    result = dict(DEFAULT_TOLERANCES)
    for line in lines:
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name.lower() in result:
                result[name.lower()] = deck.number(value)
    return result


def inband(line_dbm, period=CLOCK_PERIOD, band=BAND):
    """The largest line within the band."""
    within = [power for order, power in line_dbm.items() if band[0] <= order / period <= band[1]]
    if not within:
        raise MeasurementError(f"no harmonic of {1 / period / 1e6:.6g} MHz lies within the band")
    return max(within)


def subcircuit_ports(text):
    """Ports of every .subckt in the text, by lower-case name, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)", joined):
        ports[match[1].lower()] = [port.lower() for port in match[2].split() if "=" not in port]
    return ports


def flip_flop_clock_nets(gates, cells, subcircuit="wake_seq_gates"):
    """The net on each flip-flop's CLK pin in the routed netlist, by instance."""
    definitions = subcircuit_ports(cells) | subcircuit_ports(gates)
    joined = re.sub(r"\n\+", " ", gates)
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(subcircuit)}\b[^\n]*\n(.*?)^\s*\.ends\b", joined)
    if not body:
        raise MeasurementError(f"the routed netlist has no subcircuit {subcircuit}")
    own_ports = set(definitions[subcircuit.lower()])
    nets = {}
    for line in body[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x"):
            continue
        instance, connections, cell = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
        if cell not in definitions:
            raise MeasurementError(f"the cell {cell} of {instance} is not among the simulated cells")
        ports = definitions[cell]
        if len(ports) != len(connections):
            raise MeasurementError(f"{instance} has {len(connections)} connections, and {cell} has {len(ports)} pins")
        # a flip-flop has both CLK and Q, which leaves out the clock gate
        if "clk" in ports and "q" in ports:
            net = connections[ports.index("clk")]
            if net in own_ports:
                raise MeasurementError(f"{instance} is clocked straight from the port {net}")
            nets[instance] = net
    if not nets:
        raise MeasurementError("the routed netlist holds no flip-flop")
    return nets


def clock_pin_vectors(nets, sequencer=SEQUENCER):
    return sorted({f"v({sequencer}.{net})" for net in nets.values()})


def clock_edges_after(time, pins, level, after):
    """Rising edges through the level after the given time, summed over every flip-flop's clock pin."""
    return sum(int(np.sum(rising_crossings(time, values, level) > after)) for values in pins.values())


def pulses_after(time, clock, level, after):
    """Rising edges of the clock through the level after the given time."""
    return int(np.sum(rising_crossings(time, clock, level) > after))


def add_saved(text, names):
    """The deck with the names added to the one save line of its control block."""
    found = re.findall(r"(?im)^\s*save\s.*$", text)
    if len(found) != 1:
        raise MeasurementError(f"the deck has {len(found)} save lines, not one")
    return re.sub(r"(?im)^(\s*save\s.*)$", lambda match: match[1] + " " + " ".join(names), text, count=1)


def main_figures(record, vdd, clock_pins):
    """Figures of the supply run."""
    time = np.asarray(record["time"], dtype=float)
    half = vdd / 2
    _record(time, *(record[name] for name in MAIN_VECTORS), *(record[name] for name in clock_pins.values()))
    if time[-1] < SETTLED_WINDOW[1] * (1 - 1e-9):
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.6g} ns, before the settled window ends")
    supply = -np.asarray(record[SUPPLY], dtype=float)
    leg = np.asarray(record[REFERENCE_LEG], dtype=float)
    port = np.asarray(record[REFERENCE_PORT], dtype=float)

    # window schedule check
    enable_at = one_rise(time, record[ENABLE], half, "en")
    if not REFERENCE_WINDOW[1] <= enable_at <= SETTLED_WINDOW[0]:
        raise MeasurementError(f"en rises at {enable_at * 1e9:.6g} ns, not between the reference window "
                               f"and the settled window")
    clock_period(time, record[CLOCK], half, 0, enable_at)
    edges = rising_crossings(time, record[CLOCK], half)
    for window in (OFF_WINDOW, REFERENCE_WINDOW):
        count = int(np.sum((edges > window[0]) & (edges < window[1])))
        if count != round((window[1] - window[0]) / CLOCK_PERIOD):
            raise MeasurementError(f"the clock at the IP's pin rises {count} times in the power-down window from "
                                   f"{window[0] * 1e9:.6g} ns, where the chip's gate is held open")
    reference = leg[-1]
    off_times, off_leg = _span(time, leg, *OFF_WINDOW)
    on_times, on_leg = _span(time, leg, *REFERENCE_WINDOW)
    if not reference > 0 or np.max(abs(off_leg)) > REFERENCE_OFF_SHARE * reference:
        raise MeasurementError("the reference is not off in the power-down window")
    if np.max(abs(on_leg - reference)) > REFERENCE_ON_SHARE * reference:
        raise MeasurementError("the reference is not settled on in the reference window")
    for window in (OFF_WINDOW, REFERENCE_WINDOW):
        if np.max(_span(time, np.asarray(record[BIAS_ENABLE], dtype=float), *window)[1]) >= half:
            raise MeasurementError(f"bias_en is high in power-down, from {window[0] * 1e9:.6g} ns")
    ready_at = one_rise(time, record[READY], half, "ready")
    if ready_at > SETTLED_WINDOW[0] - READY_LEAD:
        raise MeasurementError(f"ready rises at {ready_at * 1e9:.6g} ns, less than "
                               f"{READY_LEAD * 1e9:.6g} ns before the settled window")
    request_at, request_ends = one_pulse(time, record[CLOCK_REQUEST], half, "clock_request")
    if not enable_at <= request_at <= ready_at or abs(request_ends - ready_at) > CLOCK_PERIOD / 2:
        raise MeasurementError(f"clock_request is high from {request_at * 1e9:.6g} to {request_ends * 1e9:.6g} ns, "
                               f"not from en at {enable_at * 1e9:.6g} ns to ready at {ready_at * 1e9:.6g} ns")

    # peak one-period supply current
    starts = np.arange(REFERENCE_WINDOW[1], SETTLED_WINDOW[0] - CLOCK_PERIOD / 2, CLOCK_PERIOD)
    peak = max(average(time, supply, start, start + CLOCK_PERIOD) for start in starts)

    # power with the clock running
    # the sequencer's clocked current between en and ready replaces its current in the settled window
    sequencer = np.asarray(record[SEQUENCER_SUPPLY], dtype=float)
    clocked = [start for start in starts if start >= enable_at + CLOCK_PERIOD and start + CLOCK_PERIOD <= ready_at]
    if not clocked:
        raise MeasurementError("no whole clock period lies between en and ready")
    clocked_current = np.mean([average(time, sequencer, start, start + CLOCK_PERIOD) for start in clocked])
    stopped_current = average(time, sequencer, *SETTLED_WINDOW)

    reference_on = average(time, supply - leg, *REFERENCE_WINDOW)
    port_current = average(time, port, *REFERENCE_WINDOW)
    pins = {instance: np.asarray(record[name], dtype=float) for instance, name in clock_pins.items()}
    return {
        "idd_off_ua": average(time, supply, *OFF_WINDOW) * 1e6,
        "idd_reference_on_ua": reference_on * 1e6,
        "iref_port_ua": port_current * 1e6,
        "idd_reference_excess_ua": (reference_on - port_current) * 1e6,
        "power_mw": average(time, supply, *SETTLED_WINDOW) * vdd * 1e3,
        "power_clock_running_mw": (average(time, supply, *SETTLED_WINDOW) + clocked_current - stopped_current)
        * vdd * 1e3,
        "peak_supply_ma": peak * 1e3,
        "ready_after_en_us": (ready_at - enable_at) * 1e6,
        "clock_edges_after_ready": clock_edges_after(time, pins, half, ready_at),
        "clock_pulses_after_request": pulses_after(*until(time, record[CLOCK], SETTLED_WINDOW[1]), half, request_ends),
    }


def load_transfers(folder):
    """Each transfer run's sweep and its output, rfout against the IP's vss."""
    transfers = {}
    for name in TRANSFERS:
        vectors = raw.load(Path(folder) / f"{name}.raw", ["frequency", OUTPUT, GROUND])
        transfers[name] = (np.real(vectors["frequency"]), vectors[OUTPUT] - vectors[GROUND])
    return transfers


def line_figures(time, supply_current, ground_current, transfers, after, simulator):
    """Lines from the sequencer's currents in the last periods after ready, and what tolerance could hide."""
    if time[-1] - LINE_PERIODS * CLOCK_PERIOD < after:
        raise MeasurementError(f"ready rises at {after * 1e9:.6g} ns, inside the last {LINE_PERIODS} clock periods")
    line_dbm = lines(time, supply_current, ground_current, transfers)
    hidden = resolution(time, supply_current, ground_current, transfers, simulator)
    return {"inband_line_dbm": inband(line_dbm), "inband_line_resolution_dbm": inband(hidden)} | {
        f"line_{order}_dbm": power for order, power in line_dbm.items()}


def until(time, values, stop):
    """The record's points up to stop, with the value there interpolated."""
    time, (values,) = _record(time, values)
    return _span(time, values, time[0], stop)


def running_figures(record, vdd, transfers):
    """The in-band line with the chip's clock gate held open again after the settled window."""
    time = np.asarray(record["time"], dtype=float)
    if time[-1] < RUNNING_WINDOW[1] * (1 - 1e-9):
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.6g} ns, inside the running clock's window")

    # clock running through the line
    clock_period(time, record[CLOCK], vdd / 2, RUNNING_WINDOW[0] - CLOCK_PERIOD, RUNNING_WINDOW[1])
    supply_time, supply_current = until(time, record[SEQUENCER_SUPPLY], RUNNING_WINDOW[1])
    ground_current = until(time, record[SEQUENCER_GROUND], RUNNING_WINDOW[1])[1]
    return {"inband_line_running_dbm": inband(lines(supply_time, supply_current, ground_current, transfers))}


def read_clock_pins(path):
    """The flip-flops' clock pin vectors by instance, one "instance vector" pair a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    pins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"v\([^()\s]+\)", words[1]):
            raise MeasurementError(f"{path}, line {number}: not an instance and a vector")
        pins[words[0]] = words[1]
    if not pins:
        raise MeasurementError(f"{path} names no flip-flop")
    return pins


def measure(folder, vdd, running=None):
    """Every figure of a supply run folder."""
    folder = Path(folder)
    clock_pins = read_clock_pins(folder / CLOCK_PINS)
    record = raw.load(folder / "supply.raw", ["time", *MAIN_VECTORS, *sorted(set(clock_pins.values()))])
    figures = main_figures(record, vdd, clock_pins)
    time = np.asarray(record["time"], dtype=float)
    ready_at = one_rise(time, record[READY], vdd / 2, "ready")
    transfers = load_transfers(folder)
    settled_time, supply_current = until(time, record[SEQUENCER_SUPPLY], SETTLED_WINDOW[1])
    ground_current = until(time, record[SEQUENCER_GROUND], SETTLED_WINDOW[1])[1]
    figures |= line_figures(settled_time, supply_current, ground_current, transfers, ready_at,
                            tolerances(option_lines(folder / "supply.sp")))
    if running is None:
        running = time[-1] > SETTLED_WINDOW[1] + CLOCK_PERIOD / 2
    if running:
        figures |= running_figures(record, vdd, transfers)
    return figures


def set_stop(text, stop):
    """The deck with the stop time of its one tran line set anew."""
    text, count = re.subn(r"(?im)^(\s*tran\s+\S+\s+)\S+", lambda match: match[1] + f"{stop:.10g}", text)
    if count != 1:
        raise MeasurementError(f"the deck has {count} tran lines, not one")
    return text


def running_deck(text):
    """The supply deck with the chip's gate open again from the settled window to the running window's end."""
    text = deck.set_parameter(text, "reopen_time", f"{SETTLED_WINDOW[1]:.10g}")
    return set_stop(text, RUNNING_WINDOW[1])


def simulate(root, folder, header, netlist, running=False):
    """The supply run and the transfer runs side by side, each a deck of its own."""
    root, folder = Path(root), Path(folder)

    def composed(name):
        return deck.compose(root / "benches" / f"{name}.sp", header, netlist, folder, root)

    gates = root / GATES
    if not gates.is_file():
        raise MeasurementError(f"{gates} is missing; build it first")
    nets = flip_flop_clock_nets(gates.read_text(), Path(netlist).read_text())
    (folder / CLOCK_PINS).write_text(
        "".join(f"{instance} v({SEQUENCER}.{net})\n" for instance, net in sorted(nets.items())))
    supply = add_saved(composed("supply"), clock_pin_vectors(nets))
    deck.run_together({"supply": running_deck(supply) if running else supply,
                       "supply_transfer": composed("supply_transfer")}, folder, 90)


def measure_line(folder, vdd):
    """Lines read from rfout in the full transient, beside those found from its sequencer currents."""
    folder = Path(folder)
    record = raw.load(folder / "supply_line.raw", ["time", OUTPUT, GROUND, CLOCK, READY, SEQUENCER_SUPPLY,
                                                    SEQUENCER_GROUND])
    time, (ready,) = _record(record["time"], record[READY])
    if np.min(ready) < vdd / 2:
        raise MeasurementError("ready is not high over the whole saved record")
    clock_period(time, record[CLOCK], vdd / 2, time[0], time[-1])
    transfers = load_transfers(folder)
    figures = line_figures(time, record[SEQUENCER_SUPPLY], record[SEQUENCER_GROUND], transfers, time[0],
                           tolerances(option_lines(folder / "supply_line.sp")))
    output = phasors(time, record[OUTPUT] - record[GROUND], CLOCK_PERIOD, HARMONICS)
    direct = {}
    for order, line in zip(HARMONICS, output):
        gain = transfer_at(order / CLOCK_PERIOD, *transfers["source"], "source")
        direct[order] = available_dbm(abs(line) / abs(gain))
    return figures | {"direct_inband_line_dbm": inband(direct)} | {
        f"direct_line_{order}_dbm": power for order, power in direct.items()}


def simulate_line(root, folder, header, netlist):
    """The full transient and the transfer runs side by side."""
    root, folder = Path(root), Path(folder)
    deck.run_together({name: deck.compose(root / "benches" / f"{name}.sp", header, netlist, folder, root)
                       for name in ("supply_line", "supply_transfer")}, folder, 120)


def first_full_pulses(time, clock, level, after, width):
    """Rises of the first pulse of at least width after each time, and the count of narrower pulses."""
    time, (clock,) = _record(time, clock)
    rises = rising_crossings(time, clock, level)
    falls = rising_crossings(time, -clock, -level)
    widths = np.array([falls[falls > rise][0] - rise if np.any(falls > rise) else 0.0 for rise in rises])
    firsts = []
    for start in np.atleast_1d(after):
        full = rises[(rises > start) & (widths >= width)]
        if not len(full):
            raise MeasurementError(f"no full clock pulse follows {start * 1e9:.6g} ns")
        firsts.append(float(full[0]))
    runts = int(np.sum((rises > np.min(after)) & (widths < width)))
    return np.array(firsts), runts


def latency_deck(header, netlist, gate, requests):
    """A deck of one chip_clock gate for each request, each rising through a kit buffer at its own time."""
    # the supply bench's tolerances and a 1 Ohm feed, since with an ideal supply the run stopped
    # on a clock edge at ss_cold
    text = ["chip clock gate latency from clock_request to the first full pulse", f'.include "{header}"',
            f'.include "{netlist}"', f".include {gate}", ".option vntol=1e-6 abstol=1e-12",
            "vbench bench_source 0 {vdd}", "rbench bench_source bench_supply 1", "vlow low 0 0",
            f"vclock clock_source 0 pulse(0 {{vdd}} {LATENCY_EDGE * 1e9:.10g}n 1n 1n 14.625n 31.25n)"]
    for index, at in enumerate(requests):
        text += [f"vrequest{index} request_source{index} 0 pwl(0 0 {at * 1e9:.10g}n 0 {at * 1e9 + 1:.10g}n {{vdd}})",
                 f"xrequest{index} clock_request{index} request_source{index} bench_supply 0 sg13g2_buf_1",
                 f"xgate{index} clock_source clock_request{index} low clk{index} bench_supply chip_clock"]
    names = " ".join(f"v(clock_request{index}) v(clk{index})" for index in range(len(requests)))
    text += [".control", f"save {names}", f"tran 10p {LATENCY_STOP * 1e9:.10g}n 0 10p", "write latency.raw",
             ".endc", ".end"]
    return "\n".join(text) + "\n"


def latencies(record, count, vdd):
    """Each gate's latency from its clock_request to its first full pulse, and the narrow pulses among them."""
    time = np.asarray(record["time"], dtype=float)
    result, runts = [], 0
    for index in range(count):
        request = one_rise(time, record[f"v(clock_request{index})"], vdd / 2, f"clock_request{index}")
        first, narrow = first_full_pulses(time, record[f"v(clk{index})"], vdd / 2, [request],
                                          FULL_PULSE_SHARE * CLOCK_PERIOD / 2)
        result.append(first[0] - request)
        runts += narrow
    return np.array(result), runts


def boundary(requests, delays):
    """The two neighbouring requests between which the first full pulse moves to the next period."""
    jumps = np.flatnonzero(np.diff(delays) > CLOCK_PERIOD / 2)
    if len(jumps) != 1:
        raise MeasurementError(f"the latency jumps by a period {len(jumps)} times over the requests from "
                               f"{requests[0] * 1e9:.6g} to {requests[-1] * 1e9:.6g} ns, not once")
    return requests[jumps[0]], requests[jumps[0] + 1]


def simulate_latency(root, folder, header, netlist, vdd):
    """Latency of the chip's gate over a coarse grid of requests around a clock edge, then a fine one."""
    root, folder = Path(root), Path(folder)
    gate = root / "benches" / "chip_clock.inc"
    worst, runts = [], 0
    grid = LATENCY_EDGE + LATENCY_COARSE
    for name in ("coarse", "fine"):
        deck.run(latency_deck(header, netlist, gate, grid), folder, f"latency_{name}")
        (folder / "latency.raw").replace(folder / f"latency_{name}.raw")
        names = [f"v({net}{index})" for index in range(len(grid)) for net in ("clock_request", "clk")]
        delays, narrow = latencies(raw.load(folder / f"latency_{name}.raw", ["time", *names]), len(grid), vdd)
        worst.append(np.max(delays))
        runts += narrow
        low, high = boundary(grid, delays)
        if name == "coarse":
            grid = np.linspace(low, high, LATENCY_FINE_POINTS)
    return {"clock_latency_ns": max(worst) * 1e9, "clock_latency_step_ns": (grid[1] - grid[0]) * 1e9,
            "clock_runt_pulses": runts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.supply",
                                     description="Runs the supply bench at a signoff corner, or measures a run folder.")
    parser.add_argument("action", choices=["run", "measure", "line", "measure-line", "latency"],
                        help="run or measure the bench, run or measure the full transient of the line, "
                             "or run the chip's clock gate alone for its latency")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None, help="supply voltage, V (default $SIGNOFF_VDD)")
    parser.add_argument("--running-clock-corner", default=None,
                        help="with run, the corner at which the run goes on with the chip's clock gate held open")
    parser.add_argument("--running-clock-temp", type=float, default=None,
                        help="with run, the temperature, C, at which it does")
    arguments = parser.parse_args(argv)
    if (arguments.running_clock_corner is None) != (arguments.running_clock_temp is None):
        parser.error("give --running-clock-corner and --running-clock-temp together")

    def running():
        if arguments.running_clock_corner is None:
            return False
        corner, temperature = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
        if not corner or not temperature:
            raise MeasurementError("the running clock's corner needs SIGNOFF_CORNER and SIGNOFF_TEMP")
        return corner == arguments.running_clock_corner and float(temperature) == arguments.running_clock_temp

    def figures():
        if not arguments.folder:
            raise MeasurementError("give a run folder or set SIGNOFF_DIR")
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasurementError("give --vdd or set SIGNOFF_VDD")
        if arguments.action in ("measure", "measure-line"):
            return (measure if arguments.action == "measure" else measure_line)(arguments.folder, vdd)

        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MeasurementError(f"{arguments.action} needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
        before = simulation_cpu_minutes()
        if arguments.action == "latency":
            result = simulate_latency(os.getcwd(), arguments.folder, header, netlist, vdd)
        elif arguments.action == "line":
            simulate_line(os.getcwd(), arguments.folder, header, netlist)
            result = measure_line(arguments.folder, vdd)
        else:
            added = running()
            simulate(os.getcwd(), arguments.folder, header, netlist, added)
            result = measure(arguments.folder, vdd, added)
        return result | {"simulation_cpu_minutes": simulation_cpu_minutes() - before}

    return report("simmer.supply", figures)


if __name__ == "__main__":
    sys.exit(main())
