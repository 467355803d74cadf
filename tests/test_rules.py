import re
import subprocess
import sys
from pathlib import Path

import pytest

# a venv without the klayout package fails here at collection, never skips
try:
    import klayout.db as db
except ImportError:
    pytest.fail("klayout.db cannot be imported, so layout/rules.py cannot be tested", pytrace=False)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

# kit numbers, from sg13g2.lyp, written out here so that a wrong table in the script shows
LAYER = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "TopMetal2": (134, 0),
}

# a contacted P+ tap with its Metal1 at the origin, far from the metal cases
CONTACT = ("Cont", 0.42, 0.42, 0.58, 0.58)
TIE = [
    ("Activ", 0, 0, 1, 1),
    ("pSD", -0.2, -0.2, 1.2, 1.2),
    CONTACT,
    ("Metal1", 0.35, 0.35, 0.65, 0.65),
]
TIE_WITHOUT_CONTACT = [shape for shape in TIE if shape != CONTACT]


def write_layout(path, shapes, mirrored=False, top_names=("TOP",)):
    """A GDS of boxes (layer, left, bottom, right, top) in um, drawn in list order."""
    layout = db.Layout()
    layout.dbu = 0.001
    mirror = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
    for name in top_names:
        cell = layout.create_cell(name)
        for layer, left, bottom, right, top in shapes:
            box = db.DBox(left, bottom, right, top).transformed(mirror)
            cell.shapes(layout.layer(*LAYER[layer])).insert(box)
    layout.write(str(path))
    return path


def run_rules(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    values = dict(FIGURE_LINE.match(line).groups() for line in lines)
    return int(values["lu_b_violations"]), int(values["wide_spacing_violations"])


def assert_fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# (name, shapes, lu_b_violations, wide_spacing_violations)
CASES = [
    # LU.b, ties at the origin reach x = 21 um
    ("nplus 19.9 um from the tie", TIE + [("Activ", 2, 0, 20.9, 1)], 0, 0),
    ("nplus 20.1 um from the tie", TIE + [("Activ", 2, 0, 21.1, 1)], 1, 0),
    # far corner 14.0 * sqrt(2) = 19.80 um and 14.3 * sqrt(2) = 20.22 um from the tie corner
    ("nplus 19.80 um diagonally", TIE + [("Activ", 14.5, 14.5, 15.0, 15.0)], 0, 0),
    ("nplus 20.22 um diagonally", TIE + [("Activ", 14.8, 14.8, 15.3, 15.3)], 1, 0),
    ("nplus inside nwell", TIE + [("Activ", 2, 0, 21.1, 1), ("NWell", 1.5, -1, 22, 2)], 0, 0),
    ("tie without a contact", TIE_WITHOUT_CONTACT + [("Activ", 2, 0, 20.9, 1)], 1, 0),
    ("one long nplus region", TIE + [("Activ", 2, 0, 40, 1)], 1, 0),
    ("two far nplus regions", TIE + [("Activ", 25, 0, 26, 1), ("Activ", 0, 25, 1, 26)], 2, 0),
    # M1.e: 0.22 um beside a line wider than 0.3 um over a run above 1 um
    ("metal1 0.21 um", TIE + [("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.71, 12, 0.91)], 0, 1),
    ("metal1 0.22 um", TIE + [("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.72, 12, 0.92)], 0, 0),
    ("metal1 0.23 um", TIE + [("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.73, 12, 0.93)], 0, 0),
    ("metal1 two wide lines", TIE + [("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.71, 12, 1.21)], 0, 1),
    ("metal1 width 0.30 um", TIE + [("Metal1", 10, 0, 12, 0.3), ("Metal1", 10, 0.51, 12, 0.71)], 0, 0),
    ("metal1 width 0.31 um", TIE + [("Metal1", 10, 0, 12, 0.31), ("Metal1", 10, 0.52, 12, 0.72)], 0, 1),
    ("metal1 run 1.0 um", TIE + [("Metal1", 10, 0, 11, 0.5), ("Metal1", 10, 0.71, 11, 0.91)], 0, 0),
    ("metal1 run 1.1 um", TIE + [("Metal1", 10, 0, 11.1, 0.5), ("Metal1", 10, 0.71, 11.1, 0.91)], 0, 1),
    # a wide head on a narrow tail: only the head's side counts as run
    (
        "metal1 wide head 0.5 um long",
        TIE + [("Metal1", 10, 0, 10.5, 0.5), ("Metal1", 10.5, 0.3, 12.5, 0.5), ("Metal1", 10, 0.71, 12.5, 0.91)],
        0,
        0,
    ),
    (
        "metal1 wide head 1.1 um long",
        TIE + [("Metal1", 10, 0, 11.1, 0.5), ("Metal1", 11.1, 0.3, 12.5, 0.5), ("Metal1", 10, 0.71, 12.5, 0.91)],
        0,
        1,
    ),
    # M1.f: 0.6 um where width and run both pass 10 um
    ("metal1 12 um lines 0.50 um", TIE + [("Metal1", 10, 0, 22, 12), ("Metal1", 10, 12.5, 22, 24.5)], 0, 1),
    ("metal1 12 um lines 0.65 um", TIE + [("Metal1", 10, 0, 22, 12), ("Metal1", 10, 12.65, 22, 24.65)], 0, 0),
    ("metal1 12 um lines 0.20 um", TIE + [("Metal1", 10, 0, 22, 12), ("Metal1", 10, 12.2, 22, 24.2)], 0, 1),
    # the third line, 0.52 um from the wide one, is shielded by the middle one
    (
        "metal1 shielded line",
        TIE
        + [("Metal1", 10, 0, 22, 12), ("Metal1", 10, 12.18, 22, 12.34), ("Metal1", 10, 12.52, 22, 12.72)],
        0,
        1,
    ),
    # M3.e: 0.24 um beside a line wider than 0.39 um
    ("metal3 0.23 um", TIE + [("Metal3", 10, 0, 12, 0.5), ("Metal3", 10, 0.73, 12, 0.93)], 0, 1),
    ("metal3 0.25 um", TIE + [("Metal3", 10, 0, 12, 0.5), ("Metal3", 10, 0.75, 12, 0.95)], 0, 0),
    ("metal3 width 0.39 um", TIE + [("Metal3", 10, 0, 12, 0.39), ("Metal3", 10, 0.62, 12, 0.82)], 0, 0),
    # TM2.bR: 5 um beside a line wider than 5 um over a run above 50 um
    ("topmetal2 4.9 um", TIE + [("TopMetal2", 10, 0, 70, 6), ("TopMetal2", 10, 10.9, 70, 13.9)], 0, 1),
    ("topmetal2 5.1 um", TIE + [("TopMetal2", 10, 0, 70, 6), ("TopMetal2", 10, 11.1, 70, 14.1)], 0, 0),
    ("topmetal2 run 50 um", TIE + [("TopMetal2", 10, 0, 60, 6), ("TopMetal2", 10, 10.9, 60, 13.9)], 0, 0),
    (
        "topmetal2 inductor",
        TIE + [("TopMetal2", 10, 0, 70, 6), ("TopMetal2", 10, 10.9, 70, 13.9), ("IND", 9, -1, 71, 15)],
        0,
        0,
    ),
]


@pytest.mark.parametrize(
    "shapes, lu_b, wide", [case[1:] for case in CASES], ids=[case[0] for case in CASES]
)
@pytest.mark.parametrize("variant", ["drawn", "swapped", "mirrored"])
def test_counts(tmp_path, shapes, lu_b, wide, variant):
    if variant == "swapped":
        shapes = list(reversed(shapes))
    path = write_layout(tmp_path / "case.gds", shapes, mirrored=variant == "mirrored")
    assert figures(run_rules(path)) == (lu_b, wide)


def test_places_are_named(tmp_path):
    shapes = TIE + [("Activ", 2, 0, 21.1, 1), ("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.71, 12, 0.91)]
    result = run_rules(write_layout(tmp_path / "both.gds", shapes))
    assert figures(result) == (1, 1)
    assert "lu_b: N+ at (2.000, 0.000; 21.100, 1.000) um" in result.stderr
    assert "within (21.000, 0.000; 21.100, 1.000) um" in result.stderr
    assert "Metal1 M1.e space 0.210 um over 2.000 um" in result.stderr


def test_chosen_cell(tmp_path):
    shapes = TIE + [("Activ", 2, 0, 21.1, 1)]
    path = write_layout(tmp_path / "two.gds", shapes, top_names=("FIRST", "SECOND"))
    assert_fails(run_rules(path), "several top cells")
    assert figures(run_rules(path, "--cell", "SECOND")) == (1, 0)
    assert_fails(run_rules(path, "--cell", "THIRD"), "no cell THIRD")


def test_missing_file(tmp_path):
    assert_fails(run_rules(tmp_path / "absent.gds"), "does not exist")


def test_unreadable_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream\n")
    assert_fails(run_rules(path), "cannot be read")


def test_layout_without_activ(tmp_path):
    shapes = [("Metal1", 10, 0, 12, 0.5), ("Metal1", 10, 0.71, 12, 0.91)]
    assert_fails(run_rules(write_layout(tmp_path / "metal.gds", shapes)), "no Activ (1/0)")


def test_layout_without_metal(tmp_path):
    shapes = [shape for shape in TIE if shape[0] != "Metal1"]
    assert_fails(run_rules(write_layout(tmp_path / "feol.gds", shapes)), "wide-line spacing cannot be measured")


def test_netlist_of_another_cell(tmp_path):
    path = write_layout(tmp_path / "top.gds", TIE + [("Activ", 2, 0, 21.1, 1)])
    same = tmp_path / "same.spice"
    same.write_text("* extracted\n.SUBCKT top a b\nr1 a b 1k\n.ENDS\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt elsewhere a b\nr1 a b 1k\n.ends\n")
    assert figures(run_rules(path, "--netlist", same)) == (1, 0)
    assert_fails(run_rules(path, "--netlist", other), "defines no subcircuit TOP")
    assert_fails(run_rules(path, "--netlist", tmp_path / "absent.spice"), "can't read the netlist")
