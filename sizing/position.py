import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simmer import MeasurementError, deck

FINGER_WIDTH_UM = 4.0
CHANNEL_LENGTH = "0.13u"

# diffusion beside a finger, as the project's device lines give it
OUTER_DIFFUSION_UM = 0.34
SHARED_DIFFUSION_UM = 0.38

# rppd at w=0.5u: the kit's typical sheet and the contact head at each end
RPPD_WIDTH_UM = 0.5
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM = 35.0 / RPPD_WIDTH_UM

CMIM_FF_PER_UM2 = 1.5

# layout grid of the written lengths, um
GRID_UM = 0.1

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Element:
    name: str
    unit: str
    scale: float
    low: float
    high: float
    today: float
    integer: bool = False


VECTOR = (
    Element("iref", "uA", 1e-6, 60e-6, 200e-6, 125e-6),
    Element("m1_fingers", "fingers", 1, 24, 64, 40, integer=True),
    Element("m2_fingers", "fingers", 1, 24, 64, 40, integer=True),
    Element("replica_fingers", "fingers", 1, 1, 2, 2, integer=True),
    Element("ld", "nH", 1e-9, 8e-9, 20e-9, 14e-9),
    Element("ls", "nH", 1e-9, 0.1e-9, 1.0e-9, 0.3e-9),
    Element("lg", "nH", 1e-9, 7e-9, 16e-9, 11.2e-9),
    Element("cbyp", "pF", 1e-12, 1.5e-12, 4e-12, 2.5e-12),
    Element("rb", "kOhm", 1e3, 50e3, 300e3, 100e3),
)
NAMES = tuple(element.name for element in VECTOR)
LOWER = np.array([element.low for element in VECTOR])
UPPER = np.array([element.high for element in VECTOR])
TODAY = np.array([element.today for element in VECTOR])
INTEGER = np.array([element.integer for element in VECTOR])


def as_point(vector):
    return {name: (int(value) if element.integer else float(value))
            for name, element, value in zip(NAMES, VECTOR, vector)}


def in_units(point):
    """A point in the units of the vector's table, for records and reports."""
    return {element.name: point[element.name] if element.integer else float(f"{point[element.name] / element.scale:.6g}")
            for element in VECTOR}


def _number(value, unit):
    return f"{round(value, 6):g}{unit}"


def _on_grid(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def finger_geometry(fingers, finger_width=FINGER_WIDTH_UM, length=CHANNEL_LENGTH):
    """Device parameters of a transistor of whole fingers, sources at both ends of an even count."""
    if fingers < 1 or fingers != int(fingers):
        raise ValueError(f"{fingers} is not a whole number of fingers")
    fingers = int(fingers)
    area = {"source": 0.0, "drain": 0.0}
    perimeter = {"source": 0.0, "drain": 0.0}
    for region in range(fingers + 1):
        diffusion = OUTER_DIFFUSION_UM if region in (0, fingers) else SHARED_DIFFUSION_UM
        side = "source" if region % 2 == 0 else "drain"
        area[side] += diffusion * finger_width
        perimeter[side] += 2 * (diffusion + finger_width)
    return {
        "w": _number(fingers * finger_width, "u"),
        "l": length,
        "ng": str(fingers),
        "as": _number(area["source"], "p"),
        "ad": _number(area["drain"], "p"),
        "ps": _number(perimeter["source"], "u"),
        "pd": _number(perimeter["drain"], "u"),
    }


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip())
    if not match:
        raise MeasurementError(f"{text} is not a number")
    return float(match[1]) * SCALES[(match[2] or "").lower()]


def instance_line(text, instance):
    found = [line for line in text.split("\n") if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MeasurementError(f"instance {instance} is on {len(found)} lines, not one")
    return found[0]


def instance_parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def resize_fingers(text, instance, fingers):
    """A finger count written into an instance line, its finger width and length kept."""
    present = instance_parameters(instance_line(text, instance))
    finger_width = round(spice_number(present["w"]) / 1e-6 / int(present["ng"]), 6)
    return set_instance(text, instance, finger_geometry(fingers, finger_width, present["l"]))


def rppd_geometry(resistance):
    length = (resistance - 2 * RPPD_HEAD_OHM) / RPPD_SHEET_OHM * RPPD_WIDTH_UM
    return {"w": _number(RPPD_WIDTH_UM, "u"), "l": _number(_on_grid(length), "u")}


def cmim_geometry(capacitance):
    side = _on_grid(math.sqrt(capacitance / 1e-15 / CMIM_FF_PER_UM2))
    return {"w": _number(side, "u"), "l": _number(side, "u")}


def set_instance(text, instance, values):
    """The netlist text with the named parameters of one instance line replaced."""
    line = instance_line(text, instance)
    lines = text.split("\n")
    index = lines.index(line)
    for name, value in values.items():
        line, count = re.subn(rf"(?i)(\s{re.escape(name)}=)\S+", lambda match: match[1] + value, line)
        if count != 1:
            raise MeasurementError(f"instance {instance} has {count} settings of {name}, not one")
    lines[index] = line
    return "\n".join(lines)


def edits(point):
    """Every change that a point makes, as (file, instance or .param, finger count or values)."""
    coils = {name: _number(point[name] / 1e-9, "n") for name in ("lg", "ls", "ld")}
    return [
        ("blocks/lna_stage.sp", "xm1", point["m1_fingers"]),
        ("blocks/lna_stage.sp", "xm2", point["m2_fingers"]),
        ("blocks/lna_stage.sp", "xrb", rppd_geometry(point["rb"])),
        ("blocks/lna_mirror.sp", "xm3", point["replica_fingers"]),
        ("blocks/lna_mirror.sp", "xm4", point["replica_fingers"]),
        ("blocks/lna_cascbias.sp", "xcbyp", cmim_geometry(point["cbyp"])),
        ("benches/fixture.inc", ".param", {**coils, "iref_value": _number(point["iref"] / 1e-6, "u")}),
        ("benches/bias.sp", ".csparam", {"mirror_ratio": f"{point['m1_fingers'] / point['replica_fingers']:g}"}),
    ]


def write(folder, point):
    """Write a point into the copies of blocks/ and benches/ in folder."""
    folder = Path(folder)
    for name, target, values in edits(point):
        path = folder / name
        text = path.read_text()
        if target in (".param", ".csparam"):
            for parameter, value in values.items():
                text = deck.set_parameter(text, parameter, value, target)
        elif isinstance(values, int):
            text = resize_fingers(text, target, values)
        else:
            text = set_instance(text, target, values)
        path.write_text(text)
