import math
import os
import re
import resource
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from simmer import MeasurementError, deck, noise, sparam

from . import cost, position, swarm

ROOT = Path(__file__).resolve().parents[1]
BENCH_TABLE = Path(__file__).resolve().parent / "benches.toml"
LIMITS = ROOT / "signoff" / "simmer_wake.limits.toml"
CONFIGURATION = ROOT / "signoff" / "simmer_wake.toml"
COPIED = ("blocks", "benches")
REDUCTIONS = ("sparam", "noise", "log")

# a guard against a hung run, far above the few seconds that each deck takes
RUN_MINUTES = 3

FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    corners: tuple
    reduce: str
    figures: tuple
    supply_current: str = ""
    pending: str = ""

    def produces(self):
        names = [*self.figures, *(["power_mw"] if self.supply_current else [])]
        return [f"{name}@{corner}" for corner in self.corners for name in names]


@dataclass
class Outcome:
    cost: float
    point: dict
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    failure: str = ""
    cpu_seconds: float = 0.0


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    fields = Corner.__dataclass_fields__
    return {entry["name"]: Corner(**{key: value for key, value in entry.items() if key in fields})
            for entry in table["corner"]}


def benches(path=BENCH_TABLE):
    found = []
    for entry in tomllib.loads(Path(path).read_text())["bench"]:
        bench = Bench(**{**entry, "corners": tuple(entry["corners"]), "figures": tuple(entry["figures"])})
        if bench.reduce not in REDUCTIONS:
            raise ValueError(f"bench {bench.name}: reduce is one of {', '.join(REDUCTIONS)}")
        found.append(bench)
    return found


def header(corner, options):
    """The corner's kit lines, as the sign-off runs write them."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}
    lines = [f"* {corner.name}, {corner.vdd} V, {corner.temp} C"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed=1 {options}",
              f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def start_up():
    """ngspice's start-up file, the same lines as the sign-off runs' one."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def cells():
    # the benches' include of the kit's cells is a kit line, which compose leaves out
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f'* kit cells of the top\n.include "{library}"\n'


def printed(log, names):
    """Figures that a deck printed as name = value lines in its log."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    for name in names:
        values = [value for found, value in FIGURE_LINE.findall(text) if found.lower() == name.lower()]
        if len(values) != 1:
            raise MeasurementError(f"{log.name} prints {name} {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise MeasurementError(f"{log.name} prints {name} = {values[0]}, not a number") from None
    return figures


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


class Evaluator:
    """Cost of one position vector, from the benches at their corners in a worker's own folder."""

    def __init__(self, folder, source=ROOT, bench_table=BENCH_TABLE, rows=cost.ROWS, minutes=RUN_MINUTES):
        self.folder = Path(folder).resolve()
        self.source = Path(source).resolve()
        self.benches = benches(bench_table)
        self.rows = tuple(rows)
        self.minutes = minutes
        self.corners = corners()
        self.options = tomllib.loads(CONFIGURATION.read_text()).get("spice", {}).get("options", "")

        produced = {figure for bench in self.benches for figure in bench.produces()}
        self.pending = {figure for bench in self.benches if bench.pending for figure in bench.produces()}
        for row in self.rows:
            if row.figure not in produced:
                raise ValueError(f"row {row.name} needs {row.figure}, which no bench gives")
        for bench in self.benches:
            for corner in bench.corners:
                if corner not in self.corners:
                    raise ValueError(f"bench {bench.name}: no corner {corner} in {LIMITS.name}")

    @property
    def snapshot(self):
        return self.folder / "snapshot"

    def prepare(self):
        """Take one copy of blocks/ and benches/ for the whole run, and write today's point into a trial copy."""
        shutil.rmtree(self.folder, ignore_errors=True)
        for name in COPIED:
            shutil.copytree(self.source / name, self.snapshot / name)
        trial = self.folder / "trial"
        for name in COPIED:
            shutil.copytree(self.snapshot / name, trial / name)
        position.write(trial, position.as_point(position.TODAY))
        for bench in self.active():
            if not (self.snapshot / bench.deck).is_file():
                raise MeasurementError(f"{bench.deck} is missing")

    def active(self):
        return [bench for bench in self.benches if not bench.pending]

    def simulate(self, point, folder, figures):
        shutil.rmtree(folder, ignore_errors=True)
        for name in COPIED:
            shutil.copytree(self.snapshot / name, folder / name)
        position.write(folder, point)
        netlist = folder / "cells.spice"
        netlist.write_text(cells())

        for bench in self.active():
            for name in bench.corners:
                corner = self.corners[name]
                run = folder / f"{bench.name}_{name}"
                run.mkdir()
                (run / ".spiceinit").write_text(start_up())
                (run / "header.sp").write_text(header(corner, self.options))
                text = deck.compose(folder / bench.deck, run / "header.sp", netlist, run, ROOT)
                log = deck.run(text, run, bench.name, minutes=self.minutes)

                if bench.reduce == "sparam":
                    found = sparam.measure(run)
                elif bench.reduce == "noise":
                    found = noise.measure(run)
                else:
                    found = printed(log, bench.figures)
                missing = set(bench.figures) - set(found)
                if missing:
                    raise MeasurementError(f"{bench.name} at {name} gave no {', '.join(sorted(missing))}")
                if bench.supply_current:
                    found["power_mw"] = found[bench.supply_current] * corner.vdd
                for figure, value in found.items():
                    if not math.isfinite(value):
                        raise MeasurementError(f"{bench.name} at {name} gave {figure} = {value}")
                    figures[f"{figure}@{name}"] = float(value)

    def __call__(self, vector):
        point = position.as_point(vector)
        before = cpu_seconds()
        outcome = Outcome(cost=cost.FAILURE_COST, point=point)
        try:
            self.simulate(point, self.folder / f"worker{swarm.worker_index()}", outcome.figures)
            outcome.cost, outcome.terms = cost.total(outcome.figures, self.rows, self.pending)
        except (MeasurementError, OSError) as error:
            outcome.failure = str(error)
        outcome.cpu_seconds = cpu_seconds() - before
        return outcome
