#!/usr/bin/env python3
"""Gradient bench of the front-end core."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gradient  # noqa: E402
import transfer  # noqa: E402

DECK = ROOT / "bench" / "gradient.sp"
LAYOUT = "build/layout/fe_core.gds"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")

# Largest difference between the sensing copy and the front end. The copy's npn units draw
# their own area mismatch in a mismatch run (10 % gives 2.5 mV of VBE), while its dVBE
# comes from the front end's own currents.
COPY_TOLERANCE = {"vbe_v": 10e-3, "dvbe_v": 1e-3}  # V
SWEEP_STEP = 1.0  # K, each side of the corner's temperature

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command", re.I)


class BenchError(RuntimeError):
    pass


def write_deck(folder, header, netlist, temperature):
    lines = DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".param tsense={temperature} tstep={SWEEP_STEP}", *lines[1:]]
    path = Path(folder) / "gradient.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def sensitivities_of(log_text):
    """Sensitivities from the deck's log, by central differences over the sweep.

    The deck prints each quantity's change across the sweep in uV or ppm of its middle
    value, because ngspice's echo keeps six digits. The copy's own VBE and dVBE at the
    middle of the sweep must agree with the front end's.
    """
    names = ("vbe_v", "dvbe_v", "ratio", "q1_high_mid", "q1_low_mid", "q8_mid",
             "q1_high_span_uv", "q1_low_span_uv", "q8_span_uv", "i1_span_ppm", "i8_span_ppm")
    found = gradient.parse_named(log_text, names, "gradient deck log")
    span = 2 * SWEEP_STEP
    values = {
        "vbe_v": found["vbe_v"],
        "dvbe_v": found["dvbe_v"],
        "ratio": found["ratio"],
        "vbe_tc_v_per_k": found["q8_span_uv"] * 1e-6 / span,
        "dvbe_tc_v_per_k": (found["q1_high_span_uv"] - found["q1_low_span_uv"]) * 1e-6 / span,
        "i1_tc_per_k": found["i1_span_ppm"] * 1e-6 / span,
        "i8_tc_per_k": found["i8_span_ppm"] * 1e-6 / span,
    }
    copies = {"vbe_v": found["q8_mid"], "dvbe_v": found["q1_high_mid"] - found["q1_low_mid"]}
    for name, copy in copies.items():
        if abs(copy - values[name]) > COPY_TOLERANCE[name]:
            raise BenchError(f"the sensing copy's {name} {copy:.6f} V is not the front end's {values[name]:.6f} V")
    gradient.parse_sensitivities("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return values


def simulate(folder, header, netlist, temperature):
    deck = write_deck(folder, header, netlist, temperature)
    log = Path(folder) / "gradient.log"
    print(f"gradient: simulating {deck}")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()} (see {log})")
    return sensitivities_of(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the core's temperature sensitivities and its gradient residue.")
    parser.add_argument("--gds", default=LAYOUT, help="layout of the core")
    parser.add_argument("--cell", default="fe_core", help="cell of the core in the layout")
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set (run it through signoff)")
        temperature = float(os.environ["SIGNOFF_TEMP"])
        if not math.isfinite(temperature):
            raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']} is not a temperature")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)

        # read the layout before simulating, so a missing one fails at once
        units = gradient.read_gds(arguments.gds, arguments.cell)
        gradient.check_groups(units)
        for line in gradient.summary(units):
            print(line)

        constants = transfer.load()
        values = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperature)
    except ValueError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1

    # keep the sensitivities beside the run
    (folder / "sensitivities.txt").write_text("".join(f"{name} = {values[name]:.9g}\n" for name in gradient.SENSITIVITIES))
    for name, about in gradient.SENSITIVITIES.items():
        print(f"gradient: {about}: {values[name]:.6g}")

    residue, angle, signed = gradient.worst(units, values, constants)
    full = gradient.full_field_error(units, values, constants, angle)
    print(f"gradient: worst angle {angle:.1f} deg, error {signed * 1e3:+.4f} mC (whole 1/r field there: {full * 1e3:+.4f} mC)")
    print(f"residue_c = {residue:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
