import argparse
import hashlib
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from simmer import MeasurementError

from . import cost, evaluate, position, swarm

DEFAULT_FOLDER = evaluate.ROOT / "build" / "sizing"


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=evaluate.ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def fingerprint(folder):
    digest = hashlib.sha256()
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(folder)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def written_lines(point, folder):
    """The lines of the copies that carry a point, as the evaluator writes them."""
    lines = {}
    for name, target, _ in position.edits(point):
        text = (folder / name).read_text()
        if target in (".param", ".csparam"):
            found = [line for line in text.split("\n") if line.lower().lstrip().startswith(target + " ")]
        else:
            found = [position.instance_line(text, target)]
        lines.setdefault(name, [])
        lines[name] += [line for line in found if line not in lines[name]]
    return lines


def show(point):
    shown = position.in_units(point)
    return ", ".join(f"{element.name} {shown[element.name]} {element.unit}" for element in position.VECTOR)


def command_line(arguments):
    words = ["python3 -m sizing run", f"--particles {arguments.particles}", f"--iterations {arguments.iterations}",
             f"--seed {arguments.seed}", f"--workers {arguments.workers}", f"--record {arguments.record}"]
    if Path(arguments.folder).resolve() != DEFAULT_FOLDER:
        words.append(f"--folder {arguments.folder}")
    if Path(arguments.benches).resolve() != evaluate.BENCH_TABLE:
        words.append(f"--benches {arguments.benches}")
    return " ".join(words)


def run(arguments):
    evaluator = evaluate.Evaluator(arguments.folder, bench_table=arguments.benches)
    evaluator.prepare()
    command = command_line(arguments)
    print(command)
    for bench in evaluator.benches:
        if bench.pending:
            print(f"pending: {bench.name} ({bench.pending})")

    def progress(iteration, best, outcomes):
        failed = sum(1 for outcome in outcomes if outcome.failure)
        print(f"iteration {iteration + 1} of {arguments.iterations}: best cost {best.cost:.4g}, "
              f"{len(outcomes)} evaluations, {failed} failed", flush=True)

    started = time.monotonic()
    result = swarm.minimize(evaluator, position.LOWER, position.UPPER, integer=position.INTEGER,
                            particles=arguments.particles, iterations=arguments.iterations, seed=arguments.seed,
                            workers=arguments.workers, start=position.TODAY, progress=progress)
    wall = time.monotonic() - started

    # the chosen point, written once more for its lines
    best = result.outcome
    check = evaluator.folder / "chosen"
    for name in evaluate.COPIED:
        shutil.copytree(evaluator.snapshot / name, check / name)
    position.write(check, best.point)

    cpu = [entry["outcome"].cpu_seconds for entry in result.history]
    record = {
        "command": command,
        "seed": arguments.seed,
        "particles": arguments.particles,
        "iterations": arguments.iterations,
        "workers": arguments.workers,
        "swarm": {"inertia": swarm.INERTIA, "cognitive": swarm.COGNITIVE, "social": swarm.SOCIAL,
                  "velocity_fraction": swarm.VELOCITY_FRACTION, "first_particle": "today's point"},
        "circuit": {"commit": git("rev-parse", "HEAD"),
                    "changed_since_commit": git("status", "--porcelain", "--", *evaluate.COPIED).split("\n"),
                    "snapshot_sha256": fingerprint(evaluator.snapshot)},
        "vector": [{"name": element.name, "unit": element.unit, "low": element.low / element.scale,
                    "high": element.high / element.scale, "today": element.today / element.scale,
                    "integer": element.integer} for element in position.VECTOR],
        "benches": [{"name": bench.name, "deck": bench.deck, "corners": list(bench.corners),
                     **({"pending": bench.pending} if bench.pending else {})} for bench in evaluator.benches],
        "failure_cost": cost.FAILURE_COST,
        "rows": [{"name": row.name, "figure": row.figure, "sense": row.sense, "limit": row.limit,
                  "margin": row.margin, "target": row.target, "weight": row.weight,
                  "status": "pending" if row.figure in evaluator.pending else "in cost"} for row in evaluator.rows],
        "best_cost_by_iteration": result.best_by_iteration,
        "chosen": {"cost": best.cost, "point": position.in_units(best.point), "terms": best.terms, "figures": best.figures,
                   "failure": best.failure, "lines": written_lines(best.point, check)},
        "evaluations": [{"iteration": entry["iteration"] + 1, "particle": entry["particle"],
                         "point": position.in_units(entry["outcome"].point), "cost": entry["cost"], "failure": entry["outcome"].failure,
                         "cpu_seconds": round(entry["outcome"].cpu_seconds, 3)} for entry in result.history],
        "failed_evaluations": sum(1 for entry in result.history if entry["outcome"].failure),
        "wall_seconds": round(wall, 1),
        "cpu_seconds_per_evaluation": {"mean": round(float(np.mean(cpu)), 3), "max": round(float(np.max(cpu)), 3)},
    }
    Path(arguments.record).write_text(json.dumps(record, indent=1) + "\n")

    print(f"chosen: {show(best.point)}")
    print(f"cost {best.cost:.4g}" + (f", failed: {best.failure}" if best.failure else ""))
    for name, value in best.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{len(result.history)} evaluations in {wall:.1f} s of wall time, "
          f"{np.mean(cpu):.2f} s of CPU each on average; record in {arguments.record}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="Particle swarm sizing of simmer-wake.")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("run", help="run the swarm and write its record")
    sizing.add_argument("--particles", type=int, default=16)
    sizing.add_argument("--iterations", type=int, default=12)
    sizing.add_argument("--seed", type=int, default=1)
    sizing.add_argument("--workers", type=int, default=6, help="ngspice runs at once, one thread each")
    sizing.add_argument("--record", default="sizing/record.json")
    sizing.add_argument("--folder", default=str(DEFAULT_FOLDER), help="run folders, emptied first")
    sizing.add_argument("--benches", default=str(evaluate.BENCH_TABLE), help="table of benches, corners and figures")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except MeasurementError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
