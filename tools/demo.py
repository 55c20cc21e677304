#!/usr/bin/env python3
"""Run one 128-cycle transistor-level conversion and print COUNT and the reading."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from transfer import TransferError, load, reading_of_count  # noqa: E402

CYCLES = 128
# From the CI run of commit 7cdcb85: 607 to 676 s for the transistor run (967 s where it
# stopped once and ran again), nine at once on eight cores, and about 2 minutes more for the
# model's block runs
EXPECTED = "about 13 minutes"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def temperature(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"temperature {text!r} is not a number") from None
    if not math.isfinite(value) or not -40 <= value <= 125:
        raise argparse.ArgumentTypeError(f"temperature {text} C is outside -40 to 125 C")
    return value


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def _drain(stream, sink):
    reader = threading.Thread(target=lambda: sink.extend(stream), daemon=True)
    reader.start()
    return reader


PROGRESS = "conversion: progress:"


def _show_progress(log, shown):
    """Print the bench's new progress lines (its command log, which it flushes line by line)."""
    if not log.is_file():
        return shown
    lines = [line for line in log.read_text(errors="replace").splitlines()
             if line.startswith(PROGRESS)]
    for line in lines[shown:]:
        print(f"demo: {line[len(PROGRESS):].strip()}", flush=True)
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=temperature, default=27.0, help="die temperature in C")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args(argv)

    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            print(f"demo: {tool} is not on PATH; the demo needs it", file=sys.stderr)
            return 2
    library = ROOT / "build" / "rtl" / "seatherm_ctrl.so"
    if not library.is_file():
        print(f"demo: {library.relative_to(ROOT)} is missing; run 'make rtl' first", file=sys.stderr)
        return 2
    try:
        constants = load()
    except TransferError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 2

    print(f"demo: converting at {args.temp:g} C, corner {args.corner}; "
          f"expect {EXPECTED} of CPU", flush=True)
    folder = (ROOT / "build" / "signoff" / "seatherm.sim.conversion" / "spec" / "conversion"
              / f"{args.corner}_temp_{float(args.temp)}")
    report = folder / "command.log"
    if report.is_file():
        report.unlink()
    command = ["signoff", "sim", "signoff/seatherm.toml", "conversion",
               "--corner", args.corner, "--at", f"temp={args.temp:g}"]
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        output = []
        reader = _drain(process.stdout, output)
        shown = 0
        while process.poll() is None:
            shown = _show_progress(report, shown)
            time.sleep(5)
        reader.join()
        shown = _show_progress(report, shown)
    if process.returncode != 0:
        sys.stderr.write("".join(output))
        print("demo: the conversion run failed", file=sys.stderr)
        return 1
    if not report.is_file():
        print(f"demo: {report.relative_to(ROOT)} was not written", file=sys.stderr)
        return 1
    found = figures(report.read_text(errors="replace"))
    if "count" not in found or "model_count" not in found:
        print(f"demo: {report.relative_to(ROOT)} holds no count", file=sys.stderr)
        return 1
    count = int(found["count"])
    print(f"COUNT = {count} of {CYCLES} cycles (the model counts {int(found['model_count'])})")
    print(f"reading = {reading_of_count(count, CYCLES, constants):.2f} C "
          f"(die at {args.temp:g} C, transistor level, front-end core from its extracted layout)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
