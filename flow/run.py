#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "wake_seq.sdc"
DESIGN = "wake_seq"
FLOW_CORES = 2

# parasitics by corner
# the flow's extraction rules are nominal, and the kit's minimum and maximum
# Magic rule sets lie about 12% below and above them.
CAPACITANCE_SCALE = {"slow": 1.12, "fast": 0.88}

# tracks on the cell grid
# the platform's own tracks miss the 0.48 um sites and 3.78 um rows, and these
# cut routing time by about two thirds.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# timing at one corner
# fc and clock_request follow ref_ok only through the clears of released and
# ready, and OpenSTA times no path through a clear arc unless told to.
TIMING = """\
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
report_parasitic_annotation
if {![check_setup -verbose]} { puts "timing setup is not clean" }
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_clock_latency
puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
foreach delay {max min} {
  report_checks -path_delay $delay -to [get_pins clock_gate/GATE] -format full_clock_expanded -digits 3
  set ends [find_timing_paths -path_delay $delay -to [get_pins clock_gate/GATE]]
  if {[llength $ends] == 0} {
    puts "clock gate $delay untimed"
  } else {
    puts "clock gate $delay [get_property [lindex $ends 0] slack]"
  }
}
"""

# cell, die and core area
AREA = """\
read_db $::env(ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} { continue }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells $cells"
puts "cell_area $area"
puts "die_area [expr {double([[$block getDieArea] area]) / $micron / $micron}]"
puts "core_area [expr {double([[$block getCoreArea] area]) / $micron / $micron}]"
"""


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    return done.returncode


def read_number(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {pattern!r} in {where}")
    try:
        return float(found[-1])
    except ValueError:
        raise FlowError(f"{found[-1]!r} in {where} is no number") from None


def metric(stage, key):
    if not stage.exists():
        raise FlowError(f"{stage} is missing")
    value = json.loads(stage.read_text()).get(key)
    if not isinstance(value, (int, float)):
        raise FlowError(f"{stage} has no number under {key}")
    return value


def openroad(script, log, environment):
    script_path = log.with_suffix(".tcl")
    script_path.write_text(script)
    code = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script_path)], log,
               env=os.environ | environment)
    text = log.read_text()
    if code != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"openroad failed, see {log}")
    return text


def corner_slack(folder, results, corner, liberty):
    spef = (results / "6_final.spef").read_text()
    if "*C_UNIT 1 PF" not in spef:
        raise FlowError("6_final.spef states no capacitance unit of 1 pF")
    scaled = folder / f"{corner}.spef"
    scaled.write_text(spef.replace("*C_UNIT 1 PF", f"*C_UNIT {CAPACITANCE_SCALE[corner]} PF", 1))
    log = folder / f"timing_{corner}.log"
    text = openroad(TIMING, log, {"LIBERTY": liberty, "ODB": str(results / "6_final.odb"),
                                  "SDC": str(SDC), "SPEF": str(scaled)})
    if not re.search(r"^Found 0 unannotated drivers", text, re.M) or \
            not re.search(r"^Found 0 partially unannotated drivers", text, re.M):
        raise FlowError(f"some nets lack parasitics at {corner}, see {log}")
    if "timing setup is not clean" in text:
        raise FlowError(f"check_setup found unconstrained or unclocked paths at {corner}, see {log}")
    setup = read_number(text, r"^worst setup (\S+)$", log)
    hold = read_number(text, r"^worst hold (\S+)$", log)
    if max(abs(setup), abs(hold)) > 1e6:
        raise FlowError(f"no timed path at {corner}, see {log}")

    # clock gate enable check
    if re.search(r"^clock gate \w+ untimed$", text, re.M):
        raise FlowError(f"the clock gate's enable is untimed at {corner}, see {log}")
    gate = tuple(read_number(text, rf"^clock gate {delay} (\S+)$", log) for delay in ("max", "min"))
    return setup, hold, gate


def kit_drc(folder, gds):
    run_folder = folder / "drc"
    shutil.rmtree(run_folder, ignore_errors=True)
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    # density is a rule of the whole chip, whose fill covers this block. the
    # deck takes its thread count from --density_thr, whatever the check, and
    # KLayout has crashed here with one thread a core, so it gets one.
    code = run([python, str(deck), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={run_folder}",
                "--no_density", "--mp=1", "--density_thr=1"], folder / "drc.log")
    reports = list(run_folder.glob("*.lyrdb"))
    log_text = (folder / "drc.log").read_text()
    if len(reports) != 1 or "tables 'main' completed" not in log_text or "maximum ruleSet completed" not in log_text:
        raise FlowError(f"the kit's DRC deck did not run to its end, see {folder / 'drc.log'}")
    items = ElementTree.parse(reports[0]).getroot().findall("items/item")
    if code != 0 and not items:
        raise FlowError(f"the kit's DRC deck failed, see {folder / 'drc.log'}")
    return len(items)


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: run.py [FOLDER]")
    folder = Path(sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results", "drc", f"{DESIGN}_final.v"):
        path = folder / stale
        shutil.rmtree(path) if path.is_dir() else path.unlink(missing_ok=True)

    tracks = folder / "tracks.tcl"
    tracks.write_text(TRACKS)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # stock flow
    # abc stalls when TMPDIR is long. the flow's steps must run in order, so a
    # parallel make that calls this script must not hand its job slots on.
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={FLOW_CORES}", f"MAKE_TRACKS={tracks}"]
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    if run(make, folder / "flow.log", cwd=folder, env=environment) != 0:
        raise FlowError(f"the flow failed, see {folder / 'flow.log'}")
    platform = f"ihp-sg13g2/{DESIGN}/base"
    results, logs = folder / "results" / platform, folder / "logs" / platform
    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        if not (results / name).exists():
            raise FlowError(f"the flow wrote no {name}")

    # routing and DRC
    router = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    drc = kit_drc(folder, results / "6_final.gds")

    # timing at each corner
    libraries = {}
    for corner in CAPACITANCE_SCALE:
        printed = subprocess.run(make + [f"print-{corner.upper()}_LIB_FILES"], cwd=folder, capture_output=True, text=True,
                                 env=environment)
        files = re.findall(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", printed.stdout, re.M)
        if printed.returncode != 0 or len(files) != 1:
            raise FlowError(f"the flow names no single {corner} Liberty file")
        libraries[corner] = files[0]
    slack = {corner: corner_slack(folder, results, corner, liberty) for corner, liberty in libraries.items()}

    # cell and core area
    text = openroad(AREA, folder / "area.log", {"ODB": str(results / "6_final.odb")})
    area = {name: read_number(text, rf"^{name} (\S+)$", folder / "area.log")
            for name in ("cells", "cell_area", "die_area", "core_area")}

    # every placed cell but fill
    netlist = (results / "6_final.v").read_text()
    if len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", netlist, re.M)) != area["cells"]:
        raise FlowError("6_final.v does not hold every placed cell but fill")
    shutil.copyfile(results / "6_final.v", folder / f"{DESIGN}_final.v")

    figures = {
        "violations": router + antenna + drc,
        "router_violations": router,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "setup_slack_ns": min(setup for setup, _, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold, _ in slack.values()),
        "clock_gate_setup_slack_ns": min(gate[0] for _, _, gate in slack.values()),
        "clock_gate_hold_slack_ns": min(gate[1] for _, _, gate in slack.values()),
    }
    for corner, (setup, hold, _) in slack.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures |= {"cells": area["cells"], "cell_area_um2": area["cell_area"],
                "core_area_um2": area["core_area"], "die_area_um2": area["die_area"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
