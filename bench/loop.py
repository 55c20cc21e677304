#!/usr/bin/env python3
"""Integrator loop gain"""

import cmath
import math
import os
import sys
from pathlib import Path

TABLE = "loop_ac.txt"

# Copies of the loop bench, by their number in bench/loop.sp
MARGINS = (("p1", 1), ("p1d", 2), ("p1v", 3), ("p2d", 4), ("p2v", 5))
GAINS = (("gain_lo_db", 6), ("gain_hi_db", 7))
CROSSING_FROM_HZ = 1e3


class LoopError(Exception):
    pass


def read_table(path):
    """Frequencies and the complex vectors that the deck's wrdata wrote, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise LoopError(f"{path}: no table")
    header = lines[0].split()
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise LoopError(f"{path}: header is not frequency and complex pairs")
    names = header[1::2]
    if header[2::2] != names:
        raise LoopError(f"{path}: a vector's two columns differ in name")
    frequencies = []
    vectors = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise LoopError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from error
        frequencies.append(values[0])
        for index, name in enumerate(names):
            vectors[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{path}: frequencies do not rise")
    return frequencies, vectors


def loop_gain(v_driving, v_driven, i_driven):
    """Middlebrook's loop gain at one frequency.

    v_driving and v_driven are the node voltages on both sides of the series source under
    the voltage injection (driven minus driving is the injected volt). i_driven is the
    current through the series source, from its driven to its driving terminal, under a
    unit current injected into the driving side.
    """
    if v_driven == 0 or i_driven == 0:
        raise LoopError("an injection left no signal on the driven side")
    t_v = -v_driving / v_driven
    t_i = (1 + i_driven) / -i_driven
    denominator = t_v + t_i + 2
    if denominator == 0:
        raise LoopError("the two injections give no loop gain")
    return (t_v * t_i - 1) / denominator


def unwrapped_phases(gains):
    """Phase in degrees, continuous from the lowest frequency."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossover(frequencies, gains, start=CROSSING_FROM_HZ):
    """The unity-gain crossing above start with the least margin, and the unwrapped phase there.

    Every crossing counts, so a peak that takes the loop gain back above one past the first
    crossover is judged too.
    """
    if abs(gains[0]) <= 1:
        raise LoopError("loop gain is below one at the lowest frequency")
    if abs(math.degrees(cmath.phase(gains[0]))) >= 90:
        raise LoopError("loop is not negative feedback at the lowest frequency")
    phases = unwrapped_phases(gains)
    magnitudes = [math.log10(abs(gain)) for gain in gains]
    crossings = []
    for index in range(len(gains) - 1):
        if frequencies[index + 1] < start:
            continue
        if (magnitudes[index] >= 0) != (magnitudes[index + 1] >= 0):
            share = magnitudes[index] / (magnitudes[index] - magnitudes[index + 1])
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            frequency = 10 ** (low + share * (high - low))
            crossings.append((frequency, phases[index] + share * (phases[index + 1] - phases[index])))
    if not crossings:
        raise LoopError(f"no unity-gain crossing above {start:g} Hz")
    return min(crossings, key=lambda crossing: crossing[1])


def copy_gains(vectors, copy):
    try:
        columns = [vectors[f"{name}{copy}"] for name in ("vx", "vn", "ic")]
    except KeyError as error:
        raise LoopError(f"no vector {error.args[0]} in the table") from error
    return [loop_gain(*values) for values in zip(*columns)]


def figures(frequencies, vectors):
    """The printed figures of the loop bench, in order."""
    result = []
    margins = []
    for name, copy in MARGINS:
        try:
            frequency, phase = crossover(frequencies, copy_gains(vectors, copy))
        except LoopError as error:
            raise LoopError(f"copy {copy} ({name}): {error}") from error
        margin = 180 + phase
        margins.append(margin)
        result += [(f"ugf_{name}_hz", frequency), (f"pm_{name}_deg", margin)]
    result.append(("phase_margin_deg", min(margins)))
    for name, copy in GAINS:
        result.append((name, 20 * math.log10(abs(copy_gains(vectors, copy)[0]))))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        frequencies, vectors = read_table(Path(folder) / TABLE)
        printed = figures(frequencies, vectors)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
