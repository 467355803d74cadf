import argparse
import os
import re
import sys
from pathlib import Path

from . import MeasurementError, deck, noise, report, simulation_cpu_minutes

CORE = "lna_core"
GATE = "gate"
# the net between S1 and xrcharge, named by its label in layout/lna_core.py
CHARGE = "xfastcharge_charge"
# the branch's nets beyond the charge node end at the core's ports
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
# the gate couples to fc and fc_b only through the branch's own wiring
BRANCH_COUPLED = {"fc", "fc_b"}


def core_lines(text):
    """The extracted core's subcircuit, as the span of its lines in text and its ports."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{CORE}\s", line)]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist defines {CORE} {len(starts)} times, not once")
    start = starts[0]
    ends = [k for k in range(start, len(lines)) if lines[k].strip().lower().startswith(".ends")]
    if not ends:
        raise MeasurementError(f"{CORE} has no .ends")
    ports = lines[start].split()[2:]
    return lines, start, ends[0], ports


def element(line):
    """An element line's kind (mos, resistor or capacitor) and the nets of its terminals, or None."""
    words = line.split()
    if not words or words[0][0] not in "cCrRxX":
        return None
    if words[0][0] in "cC":
        return "capacitor", words[1:3]
    if words[0][0] in "rR":
        return "resistor", words[1:3]
    named = [k for k, word in enumerate(words) if "=" in word]
    model = words[(named[0] if named else len(words)) - 1].lower()
    if model.startswith("sg13_") and model.endswith("mos"):
        return "mos", words[1:5]
    if model in RESISTOR_MODELS:
        return "resistor", words[1:3]
    if model.startswith("cap_"):
        return "capacitor", words[1:3]
    raise MeasurementError(f"unknown element in {CORE}: {line.strip()}")


def cut_branch(text):
    """The netlist with the fast-charge branch removed from the extracted core, and what was removed.

    The branch is every element on the charge node or on the inner nets of the resistor chain behind it,
    up to the core's ports, and the wiring capacitance from the gate to fc and fc_b.
    """
    lines, start, end, ports = core_lines(text)
    if GATE not in ports:
        raise MeasurementError(f"{CORE} has no port {GATE}")
    elements = {k: element(lines[k]) for k in range(start + 1, end)}
    elements = {k: found for k, found in elements.items() if found}
    if not any(CHARGE in nets for _, nets in elements.values()):
        raise MeasurementError(f"{CORE} has no net {CHARGE}; the branch can't be found")

    # the charge node and the resistor chain's inner nets
    branch_nets, frontier = {CHARGE}, [CHARGE]
    while frontier:
        net = frontier.pop()
        for kind, nets in elements.values():
            if kind == "resistor" and net in nets:
                for other in nets:
                    if other not in branch_nets and other not in ports:
                        branch_nets.add(other)
                        frontier.append(other)

    coupled = [{GATE, net} for net in BRANCH_COUPLED]
    removed = [k for k, (kind, nets) in elements.items()
               if branch_nets & set(nets) or (kind == "capacitor" and set(nets) in coupled)]
    if not any(elements[k][0] == "mos" for k in removed):
        raise MeasurementError(f"no transistor of {CORE} lies on {CHARGE}")
    cut = set(removed)
    kept = [line for k, line in enumerate(lines) if k not in cut]
    return "\n".join(kept) + "\n", [lines[k].split()[0] for k in removed]


def noise_run(root, folder, header, netlist):
    folder.mkdir(exist_ok=True)
    text = deck.compose(root / "benches" / "noise.sp", header, netlist, folder, root)
    deck.run(text, folder, "noise")
    return noise.measure(folder)["nf_db"]


def measure(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("the branch noise bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    root, folder = Path.cwd(), Path(folder)
    cut, removed = cut_branch(Path(netlist).read_text())
    cut_netlist = folder / "cells_without_branch.spice"
    cut_netlist.write_text(cut)
    (folder / "branch_elements.txt").write_text("\n".join(removed) + "\n")

    drawn = noise_run(root, folder / "drawn", header, netlist)
    without = noise_run(root, folder / "without_branch", header, cut_netlist)
    return {"nf_drawn_db": drawn, "nf_without_branch_db": without, "branch_cost_db": drawn - without,
            "branch_elements": len(removed), "simulation_cpu_minutes": simulation_cpu_minutes()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simmer.branch_noise",
                                     description="NF of the extracted core as drawn and with its fast-charge branch cut.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.folder:
            raise MeasurementError("give a run folder or set SIGNOFF_DIR")
        return measure(arguments.folder)

    return report("simmer.branch_noise", compute)


if __name__ == "__main__":
    sys.exit(main())
