#!/usr/bin/env python3
"""Logic bench of the seatherm controller."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import kit_models  # noqa: E402

RTL = ROOT / "rtl" / "seatherm_ctrl.sv"
MODEL = ROOT / "model" / "seatherm_model.sv"
LOGIC = ROOT / "tests" / "logic"
PARAMS = ROOT / "tests" / "cases" / "logic_params.txt"
CORNER = "tt"


class BenchError(RuntimeError):
    pass


def figure(text, name, source):
    """The one whole number printed as 'name = N' in text."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} prints {name} {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{source} prints {name} = {found[0]}, not a count")
    return int(found[0])


def run(command, log, what, env=None):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, env=env)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{what} failed (exit {result.returncode}, log {log}):\n{tail}")
    return result.stdout


def synthesise(folder):
    netlist = folder / "seatherm_ctrl_synth.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, SEATHERM_RTL=str(RTL), SEATHERM_NETLIST=str(netlist))
    print("logic: synthesising the controller with Yosys", flush=True)
    run(["yosys", "-q", "-c", LOGIC / "synth.tcl"], folder / "synth.log", "Yosys", env)
    if not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise BenchError(f"Yosys wrote no netlist of kit cells to {netlist}")
    return netlist


def reset_test(folder, netlist, cells=None):
    """Unknown outputs of the synthesised netlist after reset."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    text = Path(cells).read_text() if cells else None
    models = kit_models.write_models(folder / "cells", text)
    program = folder / "reset.vvp"
    print(f"logic: reset test on {netlist.name}", flush=True)
    run(["iverilog", "-g2012", "-o", program, LOGIC / "reset_tb.sv", netlist, *models],
        folder / "reset_build.log", "iverilog (reset test)")
    output = run(["vvp", "-n", program], folder / "reset.log", "the reset test")
    return figure(output, "unknown_outputs", "the reset test")


def model_bench(folder, params):
    """Failures of the self-checking bench around the model."""
    if not MODEL.is_file():
        raise BenchError(f"no model {MODEL}")
    if not Path(params).is_file():
        raise BenchError(f"no parameter file {params}")
    program = folder / "logic.vvp"
    print("logic: bench around the model", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-o", program, RTL, MODEL, LOGIC / "logic_tb.sv"],
        folder / "logic_build.log", "iverilog (logic bench)")
    output = run(["vvp", "-n", program, f"+seatherm_params={Path(params).resolve()}", f"+seatherm_corner={CORNER}"],
                 folder / "logic.log", "the logic bench")
    failures = figure(output, "failures", "the logic bench")
    for line in output.splitlines():
        if "FAIL" in line:
            print(f"logic: {line.strip()}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller's reset test and its bench around the model.")
    parser.add_argument("--only", choices=("reset", "bench"))
    parser.add_argument("--netlist", help="reset test on this netlist, in place of a fresh synthesis")
    parser.add_argument("--cells", help="cell models in place of the kit's sg13g2_stdcell.v")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = []
        if arguments.only != "bench":
            netlist = arguments.netlist or synthesise(folder)
            results.append(("unknown_outputs", reset_test(folder, netlist, arguments.cells)))
        if arguments.only != "reset":
            results.append(("failures", model_bench(folder, arguments.params)))
    except (BenchError, kit_models.KitError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
