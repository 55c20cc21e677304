#!/usr/bin/env python3
"""OpenROAD flow of the seatherm controller."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import kit_models  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "seatherm_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_FILE = "controller_power.txt"

# Global density and coverage rules apply to the whole chip, whose fill meets them; a block
# 150 um wide cannot, so the KLayout count leaves out every rule whose description names them.
CHIP_LEVEL = re.compile(r"density|coverage ratio", re.I)
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")

TIMING_TCL = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {odb}
read_sdc {sdc}
read_spef -corner slow {spef}
read_spef -corner fast {spef}
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
  puts "corner $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}}
check_setup -verbose
check_antennas
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

POWER_TCL = """\
read_liberty {typical}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope activity_tb/dut {vcd}
report_activity_annotation
report_power -digits 6
"""


class FlowError(RuntimeError):
    pass


def route_violations(metrics):
    """Detailed-route DRC errors from the route stage's metrics."""
    try:
        value = json.loads(Path(metrics).read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no route DRC count in {metrics}: {error}")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics} gives {value!r} route DRC errors")
    return value


def klayout_violations(lyrdb):
    """KLayout DRC items, and the chip-level rules left out, from a report database."""
    try:
        tree = ElementTree.parse(lyrdb).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read the KLayout report {lyrdb}: {error}")
    if tree.tag != "report-database" or tree.find("categories") is None or tree.find("items") is None:
        raise FlowError(f"{lyrdb} is not a KLayout report database")
    descriptions = {}
    for category in tree.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description") or ""
    counted, left_out = 0, set()
    for item in tree.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"{lyrdb} holds an item of unknown rule {rule!r}")
        if CHIP_LEVEL.search(descriptions[rule]):
            left_out.add(rule)
        else:
            counted += 1
    return counted, sorted(left_out)


def timing_figures(log_text):
    """Worst setup and hold slack and antenna violations from the timing session's log."""
    setup = re.findall(r"^worst slack max (\S+)$", log_text, re.M)
    hold = re.findall(r"^worst slack min (\S+)$", log_text, re.M)
    antenna = re.findall(r"Found (\d+) net violations\.", log_text)
    if len(setup) != 1 or len(hold) != 1 or len(antenna) != 1:
        raise FlowError("the timing session's log lacks one worst setup slack, one worst hold slack "
                        "and one antenna count")
    if not NUMBER.fullmatch(setup[0]) or not NUMBER.fullmatch(hold[0]):
        raise FlowError(f"the timing session's log gives slacks {setup[0]!r} and {hold[0]!r}")
    return float(setup[0]), float(hold[0]), int(antenna[0])


def total_power(report_text):
    """Total power in W from OpenSTA's report_power, with every pin's activity from the VCD."""
    annotated = re.search(r"^unannotated\s+(\d+)$", report_text, re.M)
    if annotated is None:
        raise FlowError("the power report has no activity annotation")
    if int(annotated[1]) != 0:
        raise FlowError(f"{annotated[1]} pins have no activity from the VCD")
    totals = re.findall(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%$", report_text, re.M)
    if len(totals) != 1:
        raise FlowError("the power report has no single Total line")
    if not NUMBER.fullmatch(totals[0]):
        raise FlowError(f"the power report's total {totals[0]!r} is not a number")
    value = float(totals[0])
    if not 0 < value < 1e-3:
        raise FlowError(f"the power report's total {value} W is out of range")
    return value


def power_file_text(power_w):
    return ("# Generated by flow/flow.py from the routed controller. Do not edit.\n"
            "# OpenSTA report_power at the typical Liberty corner (1.2 V, 25 C), with the switching activity\n"
            "# of a 128-cycle conversion of the routed netlist (tests/logic/activity_tb.sv).\n"
            f"controller_power_uw = {power_w * 1e6:.3g}\n")


def run(command, log, what, cwd=None):
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT,
                                text=True, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{what} failed (exit {result.returncode}, log {log}):\n{tail}")
    return text


def kit_liberty(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        raise FlowError(f"no kit Liberty {path}")
    return path


def run_orfs(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    print("flow: synthesis to detailed routing and KLayout DRC (OpenROAD-flow-scripts, one thread)", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}", "NUM_CORES=1",
         "finish", "drc"], work / "orfs.log", "the OpenROAD flow")


def stage_paths(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    orfs = work / "orfs"
    paths = {
        "results": orfs / "results" / tail,
        "reports": orfs / "reports" / tail,
        "logs": orfs / "logs" / tail,
    }
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (paths["results"] / name).is_file():
            raise FlowError(f"the flow left no {paths['results'] / name}")
    return paths


def check_timing(work, paths):
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL.format(slow=kit_liberty(CORNERS["slow"]), fast=kit_liberty(CORNERS["fast"]),
                                        odb=paths["results"] / "6_final.odb", sdc=FLOW / "constraint.sdc",
                                        spef=paths["results"] / "6_final.spef"))
    print("flow: worst slack at the slow and fast corners", flush=True)
    text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script], work / "timing.log",
               "the timing session")
    return timing_figures(text)


def conversion_power(work, paths):
    models = kit_models.write_models(work / "cells")
    program = work / "activity.vvp"
    vcd = work / "conversion.vcd"
    print("flow: switching activity of a 128-cycle conversion on the routed netlist", flush=True)
    run(["iverilog", "-g2012", "-o", program, ROOT / "tests" / "logic" / "activity_tb.sv",
         paths["results"] / "6_final.v", *models], work / "activity_build.log", "iverilog (activity bench)")
    run(["vvp", "-n", program, f"+vcd={vcd}"], work / "activity.log", "the activity bench")
    script = work / "power.tcl"
    script.write_text(POWER_TCL.format(typical=kit_liberty(TYPICAL), netlist=paths["results"] / "6_final.v",
                                       design=DESIGN, sdc=FLOW / "constraint.sdc",
                                       spef=paths["results"] / "6_final.spef", vcd=vcd))
    print("flow: OpenSTA power at the typical corner", flush=True)
    text = run(["sta", "-no_init", "-no_splash", "-exit", script], work / "power.log", "OpenSTA")
    return total_power(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the controller, then time it and report its power.")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--reuse", action="store_true", help="analyse the last flow run again")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / POWER_FILE).unlink(missing_ok=True)
    try:
        if not arguments.reuse:
            run_orfs(work)
        paths = stage_paths(work)
        routing = route_violations(paths["logs"] / "5_2_route.json")
        drc, left_out = klayout_violations(paths["reports"] / "6_drc.lyrdb")
        setup, hold, antenna = check_timing(work, paths)
        power = conversion_power(work, paths)
    except (FlowError, kit_models.KitError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    (work / POWER_FILE).write_text(power_file_text(power))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {routing} route DRC errors, {antenna} antenna violations, {drc} KLayout DRC items "
          f"(chip-level rules left out: {', '.join(left_out) or 'none'})")
    print(f"flow: controller power {power * 1e6:.3g} uW, written to {work / POWER_FILE}")
    print(f"flow: {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU in the tools")
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
