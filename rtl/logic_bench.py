import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_seq.sv"
MINUTES = 5

BENCHES = {
    "bench": ("wake_seq_bench", "failures", "FAIL "),
    "reset": ("wake_seq_reset_bench", "unknown_outputs", "UNKNOWN "),
}


class BenchError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"the kit's cell model {model} is missing")
    return models


def compile_image(folder, bench, design, label, models):
    top = BENCHES[bench][0]
    image = folder / f"{bench}_{label}.vvp"
    log = folder / f"{bench}_{label}.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(ROOT / "rtl" / f"{top}.sv"), str(design)]
    for model in models:
        command += ["-l", str(model)]
    image.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took over {MINUTES} minutes on {top} with {design}")

    # the kit's cell models draw one "sorry" per ifnone edge path, which Icarus
    # ignores, so those lines are left out of the log.
    text = "".join(line for line in result.stderr.splitlines(keepends=True) if "sorry: ifnone" not in line)
    log.write_text(result.stdout + text)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top} with {design} (log in {log}):\n{text}")
    return image


def run_image(image, bench, label):
    top, figure, marker = BENCHES[bench]
    log = image.with_suffix(".log")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} on the {label} took over {MINUTES} minutes")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} on the {label} exited with {result.returncode} (log in {log})")

    # printed counts
    lines = result.stdout.splitlines()
    values = {}
    for name in ("checks", figure):
        found = [line for line in lines if re.match(rf"{name}\s*=", line)]
        if len(found) != 1:
            raise BenchError(f"{top} on the {label} printed {len(found)} lines of {name}, not one (log in {log})")
        match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
        if not match:
            raise BenchError(f"{top} on the {label} printed an unreadable line: {found[0]!r}")
        values[name] = int(match.group(1))

    reported = [line for line in lines if line.startswith(marker)]
    if values["checks"] == 0:
        raise BenchError(f"{top} on the {label} made no check")
    if len(reported) != values[figure]:
        raise BenchError(
            f"{top} on the {label} counts {values[figure]} {figure} but reports {len(reported)} (log in {log})"
        )
    return values["checks"], values[figure], reported


def main():
    parser = argparse.ArgumentParser(description="Sequencer bench and reset test in Icarus, on the RTL and a gate netlist.")
    parser.add_argument("--netlist", required=True, help="gate netlist of wake_seq on the kit's cells")
    parser.add_argument("--out", help="working folder (default: $SIGNOFF_DIR, else build/logic/bench)")
    arguments = parser.parse_args()

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    netlist = Path(arguments.netlist).resolve()
    try:
        if not netlist.is_file():
            raise BenchError(f"the gate netlist {netlist} is missing")
        models = cell_models()
        folder.mkdir(parents=True, exist_ok=True)

        totals = {figure: 0 for _, figure, _ in BENCHES.values()}
        for bench, (top, figure, _) in BENCHES.items():
            for label, design in (("rtl", RTL), ("netlist", netlist)):
                image = compile_image(folder, bench, design, label, models)
                checks, count, reported = run_image(image, bench, label)
                print(f"{top} on the {label}: {checks} checks, {count} {figure}", file=sys.stderr)
                for line in reported[:20]:
                    print(f"  {line}", file=sys.stderr)
                if len(reported) > 20:
                    print(f"  and {len(reported) - 20} more in {image.with_suffix('.log')}", file=sys.stderr)
                totals[figure] += count
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
