import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, deck, raw, report

CLOCK_PERIOD = 31.25e-9
# the clock's period may differ from CLOCK_PERIOD by this share
PERIOD_TOLERANCE = 1e-3

# windows of whole clock periods in benches/supply.sp, each a quarter period after a falling clock edge
OFF_WINDOW = (70.3125e-9, 132.8125e-9)
REFERENCE_WINDOW = (195.3125e-9, 257.8125e-9)
SETTLED_WINDOW = (601.5625e-9, 726.5625e-9)
# ready must rise this long before the settled window
READY_LEAD = 100e-9
# the reference is off below this share of its value, and on within it
REFERENCE_OFF_SHARE = 0.01
REFERENCE_ON_SHARE = 0.01

BAND = (2.400e9, 2.4835e9)
HARMONICS = tuple(range(74, 79))
LINE_PERIODS = 4
SOURCE_RESISTANCE = 50.0
# a harmonic's frequency and the sweep's closest point may differ by this share
FREQUENCY_TOLERANCE = 1e-6

SUPPLY = "i(v.xboard.vsupply)"
REFERENCE_LEG = "i(vreference_leg)"
REFERENCE_PORT = "i(vreference_port)"
SEQUENCER_SUPPLY = "i(vsequencer_vdd)"
SEQUENCER_GROUND = "i(vsequencer_vss)"
CLOCK = "v(clk)"
ENABLE = "v(en)"
BIAS_ENABLE = "v(bias_en)"
READY = "v(ready)"
OUTPUT = "v(rfout)"
GROUND = "v(vss)"
SEQUENCER = "xsequencer"
MAIN_VECTORS = [SUPPLY, REFERENCE_LEG, REFERENCE_PORT, SEQUENCER_SUPPLY, SEQUENCER_GROUND,
                CLOCK, ENABLE, BIAS_ENABLE, READY]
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
    """Complex amplitudes of the harmonics of the period over the record's last whole periods.

    Each is 2/T of the integral of the piecewise-linear record against exp(-j w t),
    taken exactly on every segment, so a value x(t) holds the term
    Re(X exp(j w t)). A slow drift leaks into the harmonics through the
    difference of the window's ends, so the straight line between them is
    taken out first.
    """
    time, (values,) = _record(time, values)
    stop = float(time[-1])
    start = stop - periods * period
    if start < time[0]:
        raise MeasurementError(
            f"the record holds {(stop - time[0]) / period:.3g} clock periods, fewer than the {periods} needed"
        )
    times, samples = _span(time, values, start, stop)
    samples = samples - (samples[-1] - samples[0]) * (times - start) / (stop - start)

    width = np.diff(times)
    keep = width > 0
    left, right = samples[:-1][keep], samples[1:][keep]
    begin, width = times[:-1][keep], width[keep]
    slope = (right - left) / width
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
    """Input-referred lines, dBm, at each harmonic of the clock, from the sequencer's currents.

    supply_current is drawn from vdd and ground_current returned into vss.
    transfers maps "source", "supply_injection" and "ground_injection" to a
    (frequency, response) pair: the output for a 1 V source behind 50 ohm,
    for 1 A drawn from vdd and for 1 A returned into vss.
    """
    supply = phasors(time, supply_current, period, orders, periods)
    ground = phasors(time, ground_current, period, orders, periods)
    result = {}
    for order, drawn, returned in zip(orders, supply, ground):
        frequency = order / period
        gain, from_supply, from_ground = (transfer_at(frequency, *transfers[name], name) for name in TRANSFERS)
        if gain == 0:
            raise MeasurementError(f"the gain from the source is zero at {frequency / 1e9:.6g} GHz")
        output = from_supply * drawn + from_ground * returned
        result[order] = available_dbm(abs(output) / abs(gain))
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
    """The net on each flip-flop's CLK pin in the routed netlist, by instance.

    A flip-flop is a cell with both a CLK and a Q pin, which leaves out the clock gate.
    """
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
    """Rising edges through the level after the given time, summed over the flip-flops' clock pins.

    pins maps each flip-flop to its clock pin's record, so flip-flops sharing a net count once each.
    """
    return sum(int(np.sum(rising_crossings(time, values, level) > after)) for values in pins.values())


def add_saved(text, names):
    """The deck with the names added to the one save line of its control block."""
    found = re.findall(r"(?im)^\s*save\s.*$", text)
    if len(found) != 1:
        raise MeasurementError(f"the deck has {len(found)} save lines, not one")
    return re.sub(r"(?im)^(\s*save\s.*)$", lambda match: match[1] + " " + " ".join(names), text, count=1)


def main_figures(record, vdd, clock_pins):
    """Figures of the supply run.

    record holds the run's vectors by name, clock_pins each flip-flop's clock
    pin vector name by instance.
    """
    time = np.asarray(record["time"], dtype=float)
    half = vdd / 2
    _record(time, *(record[name] for name in MAIN_VECTORS), *(record[name] for name in clock_pins.values()))
    if time[-1] < SETTLED_WINDOW[1] * (1 - 1e-9):
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.6g} ns, before the settled window ends")
    supply = -np.asarray(record[SUPPLY], dtype=float)
    leg = np.asarray(record[REFERENCE_LEG], dtype=float)
    port = np.asarray(record[REFERENCE_PORT], dtype=float)

    # the schedule that the windows assume
    clock_period(time, record[CLOCK], half, 0, SETTLED_WINDOW[1])
    enable_at = one_rise(time, record[ENABLE], half, "en")
    if not REFERENCE_WINDOW[1] <= enable_at <= SETTLED_WINDOW[0]:
        raise MeasurementError(f"en rises at {enable_at * 1e9:.6g} ns, not between the reference window "
                               f"and the settled window")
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

    # greatest one-period average from the reference window's end to the settled window
    starts = np.arange(REFERENCE_WINDOW[1], SETTLED_WINDOW[0] - CLOCK_PERIOD / 2, CLOCK_PERIOD)
    peak = max(average(time, supply, start, start + CLOCK_PERIOD) for start in starts)

    # the settled power had the clock run on: the sequencer's current while clocked, in the whole
    # periods from a period after en to ready, in place of its current in the settled window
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
    }


def load_transfers(folder):
    """Each transfer run's sweep and its output, rfout against the IP's vss."""
    transfers = {}
    for name in TRANSFERS:
        vectors = raw.load(Path(folder) / f"{name}.raw", ["frequency", OUTPUT, GROUND])
        transfers[name] = (np.real(vectors["frequency"]), vectors[OUTPUT] - vectors[GROUND])
    return transfers


def line_figures(time, supply_current, ground_current, transfers, after):
    """The line figures, from the sequencer's currents in the record's last periods, all after ready."""
    if time[-1] - LINE_PERIODS * CLOCK_PERIOD < after:
        raise MeasurementError(f"ready rises at {after * 1e9:.6g} ns, inside the last {LINE_PERIODS} clock periods")
    line_dbm = lines(time, supply_current, ground_current, transfers)
    return {"inband_line_dbm": inband(line_dbm)} | {f"line_{order}_dbm": power for order, power in line_dbm.items()}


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


def measure(folder, vdd):
    """Every figure of a supply run folder: supply.raw, its clock pins and the three transfer runs."""
    folder = Path(folder)
    clock_pins = read_clock_pins(folder / CLOCK_PINS)
    record = raw.load(folder / "supply.raw", ["time", *MAIN_VECTORS, *sorted(set(clock_pins.values()))])
    figures = main_figures(record, vdd, clock_pins)
    time = np.asarray(record["time"], dtype=float)
    ready_at = one_rise(time, record[READY], vdd / 2, "ready")
    return figures | line_figures(time, record[SEQUENCER_SUPPLY], record[SEQUENCER_GROUND], load_transfers(folder),
                                  ready_at)


def simulate(root, folder, header, netlist):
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
    deck.run_together({"supply": add_saved(composed("supply"), clock_pin_vectors(nets)),
                       "supply_transfer": composed("supply_transfer")}, folder, 60)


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
    figures = line_figures(time, record[SEQUENCER_SUPPLY], record[SEQUENCER_GROUND], transfers, time[0])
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.supply",
                                     description="Runs the supply bench at a signoff corner, or measures a run folder.")
    parser.add_argument("action", choices=["run", "measure", "line", "measure-line"],
                        help="run or measure the bench, or run or measure the full transient of the line")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None, help="supply voltage, V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    def figures():
        if not arguments.folder:
            raise MeasurementError("give a run folder or set SIGNOFF_DIR")
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasurementError("give --vdd or set SIGNOFF_VDD")
        if arguments.action in ("run", "line"):
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise MeasurementError(f"{arguments.action} needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
            simulation = simulate if arguments.action == "run" else simulate_line
            simulation(os.getcwd(), arguments.folder, header, netlist)
        if arguments.action in ("line", "measure-line"):
            return measure_line(arguments.folder, vdd)
        return measure(arguments.folder, vdd)

    return report("simmer.supply", figures)


if __name__ == "__main__":
    sys.exit(main())
