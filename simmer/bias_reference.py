import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import MeasurementError, deck, phase, raw, report, simulation_cpu_minutes
from .wake_bench import card, override

# datasheet rise limits
# from make reference-limits at the sf_hot crossing, whose trips are the lowest
LINEAR_LIMIT = "0.15u"
FIRST_ORDER_LIMIT = "40n"
# en placing run
PROBE_ENABLE = 100e-9
PROBE_SPAN = 80e-9

# reference cases
# the reference at en gives the settled values, and each run lasts past its ready
CASES = {
    "settled": {},
    "late": {"reference_delay": "0.5u", "stop_time": "1.5u", "settled_from": "1.45u"},
    "linear": {"reference_ramp": LINEAR_LIMIT},
    "first_order": {"reference_tau": FIRST_ORDER_LIMIT, "linear_share": "0"},
    "long": {"reference_ramp": "1u", "stop_time": "4u", "settled_from": "3.95u"},
    "low": {"reference_level": "0.8", "stop_time": "1.5u", "settled_from": "1.45u"},
}
# the low reference settles elsewhere, so it is held against its own run's end
OWN_SETTLING = ("low",)
NAMES = ["ready_ns", "gate_at_ready", "casc_at_ready", "gate_final", "casc_final"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log_text, names):
    """The last value printed under each name."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log_text)
        if not found:
            raise MeasurementError(f"the run prints no {name}")
        if not re.fullmatch(NUMBER, found[-1]):
            raise MeasurementError(f"the run prints {name} = {found[-1]!r}, not a number")
        values[name] = float(found[-1])
    return values


def errors(runs):
    """Ready and the gate and casc errors at ready of each case."""
    settled = runs["settled"]
    figures = {}
    for case, run in runs.items():
        if case == "settled":
            continue
        final = run if case in OWN_SETTLING else settled
        figures |= {
            f"{case}_ready_ns": run["ready_ns"],
            f"{case}_gate_mv": (run["gate_at_ready"] - final["gate_final"]) * 1e3,
            f"{case}_casc_mv": (run["casc_at_ready"] - final["casc_final"]) * 1e3,
        }
    return figures


def placed(text, folder, name, vdd, catch=True):
    """The log of a bias run with en placed by a short run first, and the trip's offset from its edge, s."""
    for needed in ("reference_delay", "reference_ramp", "reference_tau", "stop_time", "placing"):
        if not card(text, needed):
            raise MeasurementError(f"the bias deck sets no {needed}")
    span = sum(deck.number(value) for value in (_setting(text, "reference_delay"), _setting(text, "reference_ramp")))
    span += 4 * deck.number(_setting(text, "reference_tau"))
    probe = override({name: text}, {"placing": "1", "enable_time": f"{PROBE_ENABLE:.6g}",
                                    "stop_time": f"{PROBE_ENABLE + span + PROBE_SPAN:.6g}"})[name]
    deck.run(probe, folder, f"{name}_phase", 20)
    found = phase.trip(raw.load(os.path.join(folder, "bias.raw"), phase.VECTORS), vdd)
    text = override({name: text}, {"enable_time": f"{phase.enable_time(found, catch):.6g}"})[name]
    log = deck.run(text, folder, name, 20)
    offset = phase.check(raw.load(os.path.join(folder, "bias.raw"), phase.VECTORS), vdd, found.output, catch)
    return log.read_text(errors="replace"), offset


def _setting(text, name):
    found = re.search(rf"(?im)^\s*\.(?:cs)?param\b[^\n]*\s{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError(f"the bias deck sets no {name}")
    return found[1]


def simulate(root, folder, header, netlist, vdd, cases, workers=2):
    """Runs of each case, two side by side."""
    # a folder each, since the deck's raw file has one name
    def one(case):
        where = os.path.join(folder, case)
        os.makedirs(where, exist_ok=True)
        text = deck.compose(os.path.join(root, "benches", "bias.sp"), header, netlist, where, root)
        text = override({case: text}, cases[case])[case]
        log, offset = placed(text, where, f"bias_{case}", vdd)
        return printed(log, NAMES), offset

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = {case: pool.submit(one, case) for case in cases}
        results = {case: job.result() for case, job in done.items()}
    return {case: result[0] for case, result in results.items()}, {case: result[1] for case, result in results.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.bias_reference",
                                     description="The bias bench with en placed against the clock, at a signoff "
                                                 "corner: alone, or with the reference late, slow or low.")
    parser.add_argument("action", choices=["bias", "cases", "sweep"],
                        help="bias: the bias bench alone; cases: the reference late, slow or low; sweep: the "
                             "reference rising in one shape over each of --lengths")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--shape", choices=["linear", "first_order"], default="linear")
    parser.add_argument("--lengths", default="0.3u", help="ramp times or time constants, comma-separated")
    arguments = parser.parse_args(argv)

    def figures():
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not arguments.folder or not header or not netlist:
            raise MeasurementError("the bench needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasurementError("the bench needs SIGNOFF_VDD")
        root = os.getcwd()

        # bias bench alone
        if arguments.action == "bias":
            text = deck.compose(os.path.join(root, "benches", "bias.sp"), header, netlist, arguments.folder, root)
            log, offset = placed(text, arguments.folder, "bias", vdd)
            names = ["gate_settle_ns", "casc_settle_ns", "m1_ratio", "supply_ma", "ready_ns", "gate_ready_mv",
                     "casc_ready_mv"]
            return printed(log, names) | {"trip_to_edge_ns": offset * 1e9}

        # reference sweep
        if arguments.action == "sweep":
            cases = {"settled": CASES["settled"]}
            for length in arguments.lengths.split(","):
                # a run lasts past the longest wait that this rise can give, and six time constants
                span = deck.number(length) * (7 if arguments.shape == "first_order" else 3) + 1e-6
                rise = ({"reference_tau": length, "linear_share": "0"} if arguments.shape == "first_order"
                        else {"reference_ramp": length})
                cases[f"{arguments.shape}_{length.replace('.', 'p')}"] = rise | {
                    "stop_time": f"{span:.4g}", "settled_from": f"{span - 50e-9:.4g}"}
            runs, _ = simulate(root, arguments.folder, header, netlist, vdd, cases)
            return errors(runs)

        # reference cases
        runs, offsets = simulate(root, arguments.folder, header, netlist, vdd, CASES)
        return errors(runs) | {f"{case}_trip_to_edge_ns": offset * 1e9 for case, offset in offsets.items()}

    return report("simmer.bias_reference", lambda: figures() | {"simulation_cpu_minutes": simulation_cpu_minutes()})


if __name__ == "__main__":
    sys.exit(main())
