#!/usr/bin/env python3
"""Transistor conversion of seatherm against the model's own conversion."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import model_blocks  # noqa: E402
import model_run  # noqa: E402

DECK = ROOT / "bench" / "conversion.sp"
POWER_SHARE = ROOT / "flow" / "controller_power.txt"
CYCLES = 128
DEFAULT_CODE = 32
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
FIGURES = ("count", "cv_cycles", "cd_cycles", "count_mismatch", "reading_c", "abs_error_c", "power_uw", "y_end_mv")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
# Largest steps of the reruns after a transient stopped with timestep too small
RETRY_STEPS = ("10n", "5n")
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|could not find a valid modelname", re.I)


class BenchError(RuntimeError):
    pass


class TimestepError(BenchError):
    pass


def write_deck(folder, header, netlist, deck=DECK):
    """The transistor deck with the corner's header and cells after its title line."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        # inline the top and the constants, with the controller's library found from the project
        if line.startswith(".include "):
            included = ROOT / line.split(None, 1)[1]
            if not included.is_file():
                raise BenchError(f"{deck} includes {included}, which is missing")
            body += [f"* {line}", *included.read_text().replace("$ROOT", str(ROOT)).splitlines()]
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    # the top's own kit cells, which the leaf cells may not use
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    used = sorted(set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", "\n".join(body))))
    kit = Path(folder) / "kit_cells.spice"
    kit.write_text("* Kit cells of the top, copied from the PDK by bench/conversion.py\n"
                   + model_blocks.kit_cells(Path(netlist).read_text(), Path(pdk) / model_blocks.KIT_LIBRARY, used))
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {kit}", *body]
    path = Path(folder) / "conversion.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def figures_of(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} does not print {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"{source} prints a figure that is not a number: {found}")
    return found


def simulate(folder, deck):
    log = Path(folder) / "conversion.log"
    print(f"conversion: simulating {deck}", flush=True)
    with open(log, "w") as output:
        with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                output.write(line)
                if line.startswith("progress:"):
                    print(f"conversion: {line.strip()}", flush=True)
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    stops = [line for line in failures if "timestep too small" in line.lower()]
    if stops:
        raise TimestepError(f"ngspice: {stops[0]} (see {log})")
    if failures:
        raise BenchError(f"ngspice: {failures[0]} (see {log})")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log}")
    found = figures_of(text, FIGURES, str(log))
    found.update(work_of(text, str(log)))
    return found


def simulate_with_retries(folder, deck, steps=RETRY_STEPS):
    """simulate, and after each stop with timestep too small once more with the next of steps as largest step."""
    log = Path(folder) / "conversion.log"
    for attempt in range(len(steps) + 1):
        if attempt:
            step = steps[attempt - 1]
            text, found = TRAN.subn(rf"\g<1>{step}", deck.read_text())
            if found != 1:
                raise BenchError(f"{deck}: {found} tran lines, expected one")
            log.rename(log.with_name(f"conversion.stopped_{attempt}.log"))
            deck.write_text(text)
            print(f"conversion: the transient stopped with timestep too small; once more with steps of {step} at most",
                  flush=True)
        try:
            return simulate(folder, deck)
        except TimestepError:
            if attempt == len(steps):
                raise


def work_of(text, source):
    """Newton iterations (operating point and transient) and time points, from ngspice's rusage."""
    found = {}
    for name, label in (("newton_iterations", "Total iterations"), ("time_points", "Transient timepoints")):
        values = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{source}: '{label}' printed {len(values)} times, expected once")
        found[name] = int(values[0])
    return found


def controller_power(path=POWER_SHARE):
    """The controller's share from the flow's power report (flow/controller_power.txt)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no controller power share (make flow writes it)")
    found = figures_of(path.read_text(), ("controller_power_uw",), str(path))["controller_power_uw"]
    if not 0 < found < 85:
        raise BenchError(f"{path}: a controller share of {found} uW is not a power of this macro")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert on transistors and with the model, at the corner that signoff gives.")
    parser.add_argument("--deck", default=str(DECK), help="transistor deck (the bench's own by default)")
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set (run it through signoff)")
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        share = controller_power()

        # transistors, as the plain deck did
        cpu = [model_blocks.children_cpu()]
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], arguments.deck)
        transistors = simulate_with_retries(folder, deck)
        cpu.append(model_blocks.children_cpu())

        # block runs at this corner and temperature, then the model from the same start
        params = model_blocks.run_blocks(folder / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                         corner, float(os.environ["SIGNOFF_VDD"]), DEFAULT_CODE, [temperature], codes=False)
        cpu.append(model_blocks.children_cpu())
        model = model_run.convert(folder / "model", params, corner, [(temperature, DEFAULT_CODE, CYCLES)], heat=False)[0]
        cpu.append(model_blocks.children_cpu())
    except (BenchError, model_run.ModelError, model_blocks.BlockError, ValueError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    count = int(round(transistors["count"]))
    print(f"conversion: transistors count {count}, model count {model['count']} "
          f"(model fraction {model['fraction']:.6f}, {CYCLES} cycles at code {DEFAULT_CODE}, self-heating left out in both)")
    for name in FIGURES:
        if name != "power_uw":
            print(f"{name} = {transistors[name]:.9g}")
    print(f"power_analog_uw = {transistors['power_uw']:.6g}")
    print(f"controller_power_uw = {share:.6g}")
    print(f"power_uw = {transistors['power_uw'] + share:.6g}")
    print(f"model_count = {model['count']}")
    print(f"count_diff = {abs(count - model['count'])}")
    print(f"newton_iterations = {transistors['newton_iterations']}")
    print(f"time_points = {transistors['time_points']}")
    print(f"cpu_transistors_s = {cpu[1] - cpu[0]:.1f}")
    print(f"cpu_blocks_s = {cpu[2] - cpu[1]:.1f}")
    print(f"cpu_model_s = {cpu[3] - cpu[2]:.1f}")
    print(f"cpu_s = {cpu[3] - cpu[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
