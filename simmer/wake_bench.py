import argparse
import os
import re
import sys

import numpy as np

from . import MeasurementError, deck, phase, raw, report, simulation_cpu_minutes
from .wake import FREQUENCY, RUN_AFTER_ENABLE, VectorNames, measure

AGREEMENT_DB = 1.0
# the 9 us runs with fast charge off take about 45 CPU minutes, and far longer beside other runs
RUN_MINUTES = 150
# en placing run
PROBE_ENABLE = 100e-9
PROBE_SPAN = 80e-9

MEASURED = {
    "time": "time",
    "output": "v(rfout)",
    "enable": "v(en)",
    "ready": "v(ready)",
    "fast_charge": "v(fc)",
    "gate": "v(xmeasured.gate)",
    "cascode": "v(xmeasured.casc)",
    "reference": "i(vreference_sense)",
}
HELD = {
    "time": "time",
    "output": "v(rfout_held)",
    "enable": "v(held_enable)",
    "gate": "v(xheld.gate)",
    "cascode": "v(xheld.casc)",
}


def small_signal_gain_db(path):
    gain = raw.load(path, ["small_signal_gain"])["small_signal_gain"]
    if gain.size != 1:
        raise MeasurementError(f"{path} holds {gain.size} points of small_signal_gain, not one")
    return float(20 * np.log10(abs(gain[0])))


def evaluate(folder, vdd, incident_amplitude, frequency=FREQUENCY, fast_charge=True, run_after=RUN_AFTER_ENABLE):
    """Wake-up figures of the woken copy against the held copy, and the small-signal gain."""
    names = VectorNames(reference="reference")
    runs = {}
    for run, vectors in (("wake", MEASURED), ("wake_held", HELD)):
        loaded = raw.load(os.path.join(folder, f"{run}.raw"), list(vectors.values()))
        runs[run] = {getattr(names, field): loaded[name] for field, name in vectors.items()}
    measured, held = runs["wake"], runs["wake_held"]
    result = measure(measured, held, vdd, incident_amplitude, frequency, names, fast_charge=fast_charge,
                     run_after=run_after)

    # a nearly unbiased amplifier settles to a steady envelope too, so the settled
    # gain must match the small-signal gain of the S-parameter bench's bias
    expected = small_signal_gain_db(os.path.join(folder, "small_signal.raw"))
    if abs(result.gain_db - expected) > AGREEMENT_DB:
        raise MeasurementError(
            f"the settled gain {result.gain_db:.2f} dB lies {result.gain_db - expected:+.2f} dB from the "
            f"small-signal gain {expected:.2f} dB, beyond {AGREEMENT_DB:g} dB"
        )
    return result.figures() | {"small_signal_gain_db": expected}


def card(text, name):
    """.param or .csparam, whichever line of the deck sets the name, or None."""
    found = re.search(rf"(?im)^\s*(\.param|\.csparam)\b[^\n]*\s{re.escape(name)}\s*=", text)
    return found[1].lower() if found else None


def override(texts, settings):
    """The decks with each named .param or .csparam set anew in every deck that holds it."""
    texts = dict(texts)
    for name, value in settings.items():
        holding = [run for run, text in texts.items() if card(text, name)]
        if not holding:
            raise MeasurementError(f"no wake deck sets {name}")
        for run in holding:
            texts[run] = deck.set_parameter(texts[run], name, value, card(texts[run], name))
    return texts


def simulate(root, folder, header, netlist, vdd, settings=None, catch=False):
    """The small-signal run, then the woken and held copies side by side, and the trip's offset from its edge, s."""
    def composed(name):
        return deck.compose(os.path.join(root, "benches", f"{name}.sp"), header, netlist, folder, root)

    # d_cosim can't restart its Icarus image for a second analysis, so each run is an ngspice of its own
    deck.run(composed("wake_small_signal"), folder, "wake_small_signal", minutes=60)
    texts = override({run: composed(run) for run in ("wake", "wake_held")}, settings or {})

    # en set by hand
    if "enable_time" in (settings or {}):
        deck.run_together(texts, folder, RUN_MINUTES)
        woken = raw.load(os.path.join(folder, "wake.raw"), phase.VECTORS)
        return phase.trip_to_edge(woken, vdd, phase.trip(woken, vdd).output)

    # placing en
    delay = deck.number((settings or {}).get("reference_delay", "0"))
    probe = override({"wake": texts["wake"]}, {"stop_time": f"{PROBE_ENABLE + delay + PROBE_SPAN:.6g}",
                                               "enable_time": f"{PROBE_ENABLE:.6g}", "max_step": "100p"})["wake"]
    deck.run(probe, folder, "wake_phase", minutes=20)
    found = phase.trip(raw.load(os.path.join(folder, "wake.raw"), phase.VECTORS), vdd)
    texts = override(texts, {"enable_time": f"{phase.enable_time(found, catch):.6g}"})

    deck.run_together(texts, folder, RUN_MINUTES)
    return phase.check(raw.load(os.path.join(folder, "wake.raw"), phase.VECTORS), vdd, found.output, catch)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.wake_bench",
                                     description="Runs the wake bench at a signoff corner, or measures a run folder.")
    parser.add_argument("action", choices=["run", "measure"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None, help="supply voltage, V (default $SIGNOFF_VDD)")
    parser.add_argument("--incident-amplitude", type=float, required=True, help="incident wave amplitude, V")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param or .csparam of the wake decks, such as fc_cycles=0, stop_time=9u "
                             "or held_stop_time=9u")
    parser.add_argument("--catch", action="store_true",
                        help="place en so that the later detector trip just catches a clock edge (the earliest ready), "
                             "not just misses one (the latest)")
    parser.add_argument("--fast-charge-off", action="store_true",
                        help="fc must stay low after en; no bias errors at its fall are given")
    arguments = parser.parse_args(argv)

    def figures():
        if not arguments.folder:
            raise MeasurementError("give a run folder or set SIGNOFF_DIR")
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasurementError("give --vdd or set SIGNOFF_VDD")
        if arguments.action == "run":
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise MeasurementError("run needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
            if any("=" not in setting for setting in arguments.set):
                raise MeasurementError("each --set takes NAME=VALUE")
            settings = dict(setting.split("=", 1) for setting in arguments.set)
            offset = simulate(os.getcwd(), arguments.folder, header, netlist, vdd, settings, arguments.catch)
            figures = evaluate(arguments.folder, vdd, arguments.incident_amplitude,
                               fast_charge=not arguments.fast_charge_off)
            return figures | {"trip_to_edge_ns": offset * 1e9, "simulation_cpu_minutes": simulation_cpu_minutes()}
        return evaluate(arguments.folder, vdd, arguments.incident_amplitude, fast_charge=not arguments.fast_charge_off)

    return report("simmer.wake_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
