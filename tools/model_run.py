#!/usr/bin/env python3
"""Conversions of the seatherm real-number model in Icarus Verilog."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "seatherm_ctrl.sv", ROOT / "model" / "seatherm_model.sv", ROOT / "model" / "convert_tb.sv"]
OSR = {128: 0, 1024: 1, 4096: 2, 16384: 3}
STOP = re.compile(r"^(seatherm_model|convert_tb): error:|^(ERROR|FATAL)\b|: error:", re.I)
RESULT = re.compile(r"^conversion temp_c = (\S+) code = (\d+) cycles = (\d+) count = (\d+) fraction = (\S+)$")


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the model and its conversion bench into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "convert.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def convert(folder, params, corner, jobs, heat, label="model"):
    """Run each (temp_c, code, cycles) of jobs; return a dict a conversion, in order."""
    folder = Path(folder)
    program = folder / "convert.vvp"
    if not program.is_file():
        program = build(folder)
    if not jobs:
        raise ModelError("no conversions asked")
    lines = []
    for temp_c, code, cycles in jobs:
        if cycles not in OSR or not 0 <= code < 64:
            raise ModelError(f"no conversion of {cycles} cycles at code {code}")
        lines.append(f"{temp_c:.6f} {code} {OSR[cycles]}")
    job_file = folder / f"{label}_jobs.txt"
    job_file.write_text("\n".join(lines) + "\n")
    log = folder / f"{label}.log"
    command = ["vvp", "-n", str(program), f"+jobs={job_file}", f"+seatherm_params={Path(params).resolve()}",
               f"+seatherm_corner={corner}", f"+seatherm_heat={1 if heat else 0}"]
    print(f"model: {len(jobs)} conversions at {corner}, self-heating {'added' if heat else 'left out'}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if STOP.search(line)]
    if result.returncode != 0 or errors:
        raise ModelError(f"the model stopped (exit {result.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    found = []
    for line in result.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found.append({"temp_c": float(match[1]), "code": int(match[2]), "cycles": int(match[3]),
                          "count": int(match[4]), "fraction": float(match[5])})
    if len(found) != len(jobs):
        raise ModelError(f"the model gave {len(found)} conversions of {len(jobs)} (see {log})")
    for job, result_row in zip(jobs, found):
        if abs(result_row["temp_c"] - job[0]) > 1e-3 or result_row["code"] != job[1] or result_row["cycles"] != job[2]:
            raise ModelError(f"the model answered {result_row} to {job}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert with the real-number model.")
    parser.add_argument("params")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, action="append", required=True)
    parser.add_argument("--code", type=int, default=32)
    parser.add_argument("--cycles", type=int, default=16384)
    parser.add_argument("--heat", action="store_true", help="add the self-heating that the transistor runs leave out")
    parser.add_argument("--folder", default="build/model")
    arguments = parser.parse_args(argv)
    try:
        results = convert(arguments.folder, arguments.params, arguments.corner,
                          [(temp, arguments.code, arguments.cycles) for temp in arguments.temp], arguments.heat)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for row in results:
        print(f"temp_c {row['temp_c']:.2f} code {row['code']} cycles {row['cycles']} count {row['count']} fraction {row['fraction']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
