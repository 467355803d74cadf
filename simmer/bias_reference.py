import argparse
import os
import re
import sys

from . import MeasurementError, deck, report
from .wake_bench import card

# the reference at en gives the settled values, then three late or slow references
# each run lasts past its ready, which comes latest with the 1 us ramp
CASES = {
    "settled": {},
    "late": {"reference_delay": "0.5u", "stop_time": "1.1u", "settled_from": "1.05u"},
    "short": {"reference_ramp": "0.3u"},
    "long": {"reference_ramp": "1u", "stop_time": "1.3u", "settled_from": "1.25u"},
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log_text, names):
    """The last value printed under each name; a name never printed, or printed garbled, fails."""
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
    """Ready and the gate and casc errors at ready of each case, against the reference-at-en run's settled values."""
    settled = runs["settled"]
    figures = {}
    for case in ("late", "short", "long"):
        run = runs[case]
        figures |= {
            f"{case}_ready_ns": run["ready_ns"],
            f"{case}_gate_mv": (run["gate_at_ready"] - settled["gate_final"]) * 1e3,
            f"{case}_casc_mv": (run["casc_at_ready"] - settled["casc_final"]) * 1e3,
        }
    return figures


def simulate(root, folder, header, netlist):
    names = ["ready_ns", "gate_at_ready", "casc_at_ready", "gate_final", "casc_final"]

    def composed(case):
        text = deck.compose(os.path.join(root, "benches", "bias.sp"), header, netlist, folder, root)
        for name, value in CASES[case].items():
            found = card(text, name)
            if not found:
                raise MeasurementError(f"benches/bias.sp sets no {name}")
            text = deck.set_parameter(text, name, value, found)
        return text

    # d_cosim takes one image in each ngspice, so each case is a run of its own
    logs = deck.run_together({f"bias_{case}": composed(case) for case in CASES}, folder, 20)
    return {case: printed(logs[f"bias_{case}"].read_text(errors="replace"), names) for case in CASES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.bias_reference",
                                     description="The bias bench with the reference late or ramped, at a signoff corner.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    def figures():
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not arguments.folder or not header or not netlist:
            raise MeasurementError("the bench needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return errors(simulate(os.getcwd(), arguments.folder, header, netlist))

    return report("simmer.bias_reference", figures)


if __name__ == "__main__":
    sys.exit(main())
