import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError

KIT_LINE = re.compile(r"(?i)^\s*(\.lib\s|\.include\s+\S*\$PDK_ROOT)")
VDD_LINE = re.compile(r"(?i)^\s*\.param\s+vdd\s*=")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""")
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
FAILURE = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|mismatched|"
                     r"can not be reused|could not find|unable to open|undefined parameter).*$")


def _lines(path, root, folder, seen):
    """The project's lines of a deck, its own includes read in and the kit's models left out."""
    if path in seen:
        return
    seen.add(path)
    for line in path.read_text().splitlines():
        if KIT_LINE.match(line) or VDD_LINE.match(line):
            continue
        match = INCLUDE.match(line)
        if match:
            yield from _lines((path.parent / match[1]).resolve(), root, folder, seen)
            continue
        yield SIM_ARGS.sub(lambda found: found[1] + _link(root / found[2], folder) + found[3], line)


def _link(target, folder):
    # ngspice lowers the case of sim_args, so the image is reached through a lower-case link here.
    if not target.exists():
        raise MeasurementError(f"{target} is missing; build it first")
    place = folder / target.name.lower()
    place.unlink(missing_ok=True)
    place.symlink_to(target)
    return f"./{place.name}"


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    """A SPICE number such as 0.5u or 108.375n; anything else fails."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", str(word).strip().lower())
    if not found:
        raise MeasurementError(f"{word!r} is not a SPICE number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def set_parameter(text, name, value, card=".param"):
    """The deck text with one parameter of a .param or .csparam line set anew; it must be set exactly once."""
    pattern = rf"(?im)(^\s*{re.escape(card)}\b[^\n]*?\s{re.escape(name)}\s*=\s*)[^\s]+"
    text, count = re.subn(pattern, lambda match: match[1] + value, text)
    if count != 1:
        raise MeasurementError(f"{card} {name} is set {count} times, not once")
    return text


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MERGED_NAME = "cells_merged.spice"
MISMATCH_LIB = re.compile(r"(?im)^\s*\.lib\s+\S+\s+\w+_mismatch\s*$")


def merge_fingers(text):
    """The netlist with each subcircuit's identical MOS instances in parallel as one instance with m.

    Two instances merge only where their nets, model and every parameter are the same, so the
    merged netlist is the same circuit. The extracted core lists each finger as its own device,
    and merging its fingers cuts a transient's device evaluations by about a third.
    """
    lines, groups = [], None
    for line in text.splitlines():
        words = line.split()
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            groups = {}
        elif lowered.startswith(".ends") and groups is not None:
            lines.extend(first + (f" m={count}" if count > 1 else "") for first, count in groups.values())
            groups = None
        elif (groups is not None and len(words) > 5 and words[0][:1] in "xX" and words[5].lower() in MOS_MODELS
              and not any(word.lower().startswith("m=") for word in words[6:])):
            key = (tuple(words[1:6]), tuple(sorted(words[6:])))
            first, count = groups.get(key, (line, 0))
            groups[key] = (first, count + 1)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, folder, root):
    """One deck for a signoff command bench: the corner's header, then the cells, then the bench.

    The cells come before the bench's own copies, since ngspice keeps a subcircuit's first definition.
    Their parallel fingers are merged into a copy in the run folder, except in a mismatch sample,
    where copies made with m would share one draw.
    """
    deck, header, netlist, folder, root = map(Path, (deck, header, netlist, folder, root))
    for needed in (deck, header, netlist):
        if not needed.is_file():
            raise MeasurementError(f"{needed} is missing")
    cells = netlist
    if not MISMATCH_LIB.search(header.read_text()):
        cells = (folder / MERGED_NAME).resolve()
        cells.write_text(merge_fingers(netlist.read_text()))
    title, *body = _lines(deck.resolve(), root.resolve(), folder, set())
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f'.include "{header}"', f'.include "{cells}"', *body, ".end"]) + "\n"


def run(text, folder, name, minutes=30):
    """Run a composed deck in folder; any error in its log fails the run."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {minutes} minutes on {path}") from None
    except OSError as error:
        raise MeasurementError(f"ngspice can't run: {error}") from None
    found = FAILURE.search(log.read_text(errors="replace"))
    if done.returncode or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {path}: {reason}")
    return log


def run_together(texts, folder, minutes=30, workers=2):
    """Composed decks by name, each in an ngspice of its own, side by side; any failure fails them all.

    Returns each deck's log.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(run, text, folder, name, minutes) for name, text in texts.items()}
        return {name: job.result() for name, job in runs.items()}
