#!/usr/bin/env python3
"""Datasheet plots of seatherm"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# Largest PNG that the datasheet takes
MAX_BYTES = 60_000

DEFAULT_CODE = 32
CODES = 64
FE_DC_HEADER = ("temp_c", "vbe_v", "dvbe_v")
ERROR_HEADER = ("temp_c", "reading_c", "error_c")

# Nodes that the shortened conversion deck writes with wrdata
WAVE_COLUMNS = ("time", "v(clk)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.y)", "v(xdut.vcmp)",
                "v(xdut.stb)", "v(xdut.d)", "v(xdut.txv)", "v(xdut.run)")

STEP_LINE = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\S+)\s*$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Error limit after trim, the specification's binding row
ERROR_LIMIT_C = 2.5


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def content_lines(path):
    """Numbered lines of a text file that are neither blank nor '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    return [(line_number, line.strip()) for line_number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]


def read_csv(path, header, least_rows):
    """Columns of a CSV whose header is exactly the one given, every field a number."""
    lines = content_lines(path)
    if not lines:
        raise PlotError(f"{path}: empty")
    first, names = lines[0]
    if tuple(name.strip() for name in names.split(",")) != header:
        raise PlotError(f"{path}:{first}: header must be {','.join(header)}, not '{names}'")
    rows = []
    for line_number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, {len(header)} expected")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(rows) < least_rows:
        raise PlotError(f"{path}: {len(rows)} rows, at least {least_rows} are needed")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_fe_dc(path):
    """VBE and dVBE against temperature from the fe_dc bench's fe_dc.csv."""
    sweep = read_csv(path, FE_DC_HEADER, 3)
    if np.any(np.diff(sweep["temp_c"]) <= 0):
        raise PlotError(f"{path}: temperatures must rise from row to row")

    # Reject swapped or scaled columns: VBE lies between 0.2 and 1 V, dVBE between 10 and 200 mV
    if np.any((sweep["vbe_v"] < 0.2) | (sweep["vbe_v"] > 1.0)):
        raise PlotError(f"{path}: vbe_v outside 0.2 to 1 V")
    if np.any((sweep["dvbe_v"] < 0.01) | (sweep["dvbe_v"] > 0.2)):
        raise PlotError(f"{path}: dvbe_v outside 0.01 to 0.2 V")
    return sweep


def read_trim_log(path):
    """Reading at 30 C of every trim code, less that of the default code, from the trim bench's log.

    The log gives the step from each code to the next in code order, and the ranges
    down_c and up_c about the default code, which must agree with the steps.
    """
    lines = content_lines(path)
    header = [index for index, (_, line) in enumerate(lines) if line.split() == ["code_from", "code_to", "step_c"]]
    if len(header) != 1:
        raise PlotError(f"{path}: expected one 'code_from code_to step_c' table, found {len(header)}")
    steps = []
    figures = {}
    for line_number, line in lines[header[0] + 1:]:
        step = STEP_LINE.match(line)
        if step and len(steps) < CODES - 1:
            code_from, code_to = int(step.group(1)), int(step.group(2))
            if code_from != len(steps) or code_to != code_from + 1:
                raise PlotError(f"{path}:{line_number}: step {code_from} to {code_to} out of order")
            steps.append(number(step.group(3), f"{path}:{line_number}"))
            continue
        figure = FIGURE_LINE.match(line)
        if figure:
            figures[figure.group(1)] = number(figure.group(2), f"{path}:{line_number}")
    if len(steps) != CODES - 1:
        raise PlotError(f"{path}: {len(steps)} steps, {CODES - 1} expected")
    for name in ("down_c", "up_c"):
        if name not in figures:
            raise PlotError(f"{path}: no line '{name} = number'")

    # Sum the steps outwards from the default code
    steps = np.array(steps)
    shift = np.zeros(CODES)
    for code in range(DEFAULT_CODE - 1, -1, -1):
        shift[code] = shift[code + 1] - steps[code]
    for code in range(DEFAULT_CODE + 1, CODES):
        shift[code] = shift[code - 1] + steps[code - 1]

    # Check the sums against the printed ranges
    if abs(shift[0] - figures["down_c"]) > 1e-3 or abs(-shift[CODES - 1] - figures["up_c"]) > 1e-3:
        raise PlotError(f"{path}: the steps add up to {shift[0]:.4f} C down and {-shift[-1]:.4f} C up, "
                        f"but the log prints down_c = {figures['down_c']} and up_c = {figures['up_c']}")
    return {"code": np.arange(CODES), "shift_c": shift, "steps_c": steps,
            "down_c": figures["down_c"], "up_c": figures["up_c"]}


def read_waves(path, columns=WAVE_COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = content_lines(path)
    if not lines:
        raise PlotError(f"{path}: empty")
    first, names = lines[0]
    names = names.split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise PlotError(f"{path}:{first}: no column {', '.join(missing)}")
    rows = []
    for line_number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, {len(names)} expected")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} time points, at least 2 are needed")
    data = np.array(rows)
    waves = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return waves


def falling_edges(time, wave, level):
    """Times where a wave falls through a level, interpolated between points."""
    above = wave >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[edges] - level) / (wave[edges] - wave[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def decisions(waves):
    """Decisions that the controller counts: D at each falling CLK edge while RUN is high."""
    time = waves["time"]
    level = 0.5 * np.max(waves["v(clk)"])
    if level <= 0:
        raise PlotError("the clock never rises")
    counted = []
    for edge in falling_edges(time, waves["v(clk)"], level):
        if np.interp(edge, time, waves["v(xdut.run)"]) > level:
            counted.append((float(edge), int(np.interp(edge, time, waves["v(xdut.d)"]) > level)))
    return counted


def read_error(path):
    """Reading error after trim against temperature, as the model_error bench writes it."""
    table = read_csv(path, ERROR_HEADER, 2)
    if np.any(np.diff(table["temp_c"]) <= 0):
        raise PlotError(f"{path}: temperatures must rise from row to row")

    # error_c is the reading less the temperature, which catches a swapped sign or column
    expected = table["reading_c"] - table["temp_c"]
    worst = int(np.argmax(np.abs(table["error_c"] - expected)))
    if abs(table["error_c"][worst] - expected[worst]) > 0.01:
        raise PlotError(f"{path}: error_c {table['error_c'][worst]} at {table['temp_c'][worst]} C "
                        f"is not reading_c - temp_c = {expected[worst]:.4f}")
    return table


def labelled(pairs):
    """LABEL=PATH arguments as (label, path) pairs."""
    result = []
    for pair in pairs:
        label, separator, path = pair.partition("=")
        if not separator or not label or not path:
            raise PlotError(f"'{pair}' is not LABEL=PATH")
        result.append((label, path))
    return result


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.0, "savefig.dpi": 110})
    return plt


def save(figure, out, source, inputs):
    """Write the PNG with its source in the figure and its generator in the metadata."""
    plt = pyplot()
    figure.text(0.01, 0.005, source, fontsize=6, color="0.35", va="bottom")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "tools/plots.py",
                "Description": f"Generated by tools/plots.py from {', '.join(map(str, inputs))}; "
                               f"{source}. Do not edit."}
    figure.savefig(out, metadata=metadata)
    plt.close(figure)
    size = out.stat().st_size
    if size > MAX_BYTES:
        out.unlink()
        raise PlotError(f"{out}: {size} bytes, more than the {MAX_BYTES} that the datasheet takes")
    print(f"plots: wrote {out} ({size / 1000:.1f} kB)")


def plot_fe_dc(runs, out, source):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.0, 2.6))
    for label, path in runs:
        print(f"plots: reading {path}")
        sweep = read_fe_dc(path)
        left.plot(sweep["temp_c"], sweep["vbe_v"], label=label)
        right.plot(sweep["temp_c"], 1e3 * sweep["dvbe_v"], label=label)
    left.set(xlabel="Temperature (C)", ylabel="VBE (V)", title="VBE, Q8 at 8 Iu")
    right.set(xlabel="Temperature (C)", ylabel="dVBE (mV)", title="dVBE, Q1 at 8 Iu and Iu")
    left.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out, source, [path for _, path in runs])


def plot_trim(runs, out, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 2.8))
    for label, path in runs:
        print(f"plots: reading {path}")
        trim = read_trim_log(path)
        axes.plot(trim["code"], trim["shift_c"], marker=".", markersize=3, label=label)
    axes.axvline(DEFAULT_CODE, color="0.5", linestyle=":")
    axes.set_xticks([0, 16, 32, 48, 63])
    axes.set_xticklabels(["000000", "010000", "100000\n(default)", "110000", "111111"])
    axes.set(xlabel="TRIM", ylabel="Reading less default (C)", title="Reading at 30 C against the trim code")
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out, source, [path for _, path in runs])


def plot_conversion(path, out, source):
    plt = pyplot()
    print(f"plots: reading {path}")
    waves = read_waves(path)
    counted = decisions(waves)
    if not counted:
        raise PlotError(f"{path}: RUN is never high at a falling CLK edge, so no decision is counted")
    time = 1e6 * waves["time"]
    vdd = np.max(waves["v(clk)"])

    figure, (phases, integrator, decision) = plt.subplots(3, 1, figsize=(6.0, 4.2), sharex=True,
                                                          gridspec_kw={"height_ratios": [1.1, 1.4, 1.1]})

    # Draw logic signals as stacked traces of unit height, the first on top
    def stack(axes, names):
        offsets = [1.4 * index for index in range(len(names))]
        for offset, (name, _) in zip(offsets, reversed(names)):
            axes.plot(time, offset + waves[name] / vdd)
        axes.set_yticks([offset + 0.5 for offset in offsets])
        axes.set_yticklabels([label for _, label in reversed(names)])
        axes.grid(False, axis="y")
        return offsets[-1] + 1.4

    stack(phases, [("v(clk)", "CLK"), ("v(xdut.p1e)", "P1E"), ("v(xdut.p2)", "P2")])
    phases.set_title("First cycles of a conversion")

    integrator.plot(time, waves["v(xdut.y)"], label="Y")
    integrator.plot(time, waves["v(xdut.vcmp)"], color="0.5", linestyle="--", label="VCMP (threshold)")
    integrator.set_ylabel("V")
    integrator.legend(loc="lower left")

    # Print each counted decision in a row of its own above the traces
    row = stack(decision, [("v(xdut.stb)", "STB"), ("v(xdut.d)", "D"), ("v(xdut.txv)", "Cv selected")])
    for edge, bit in counted:
        decision.text(1e6 * edge, row + 0.5, str(bit), ha="center", va="center", fontsize=7)
    decision.set_yticks(list(decision.get_yticks()) + [row + 0.5])
    decision.set_yticklabels([tick.get_text() for tick in decision.get_yticklabels()][:-1] + ["counted"])
    decision.set_ylim(-0.2, row + 1.1)
    decision.set_xlabel("Time (us)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    print(f"plots: {len(counted)} counted decisions, {sum(bit for _, bit in counted)} ones")
    save(figure, out, source, [path])


def plot_error(runs, out, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 2.8))
    for label, path in runs:
        print(f"plots: reading {path}")
        table = read_error(path)
        axes.plot(table["temp_c"], table["error_c"], marker=".", markersize=3, label=label)
    for limit in (-ERROR_LIMIT_C, ERROR_LIMIT_C):
        axes.axhline(limit, color="0.4", linestyle="--")
    axes.set(xlabel="Temperature (C)", ylabel="Reading less temperature (C)",
             title="Error after a one-point trim at 30 C")
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out, source, [path for _, path in runs])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from named run outputs.")
    commands = parser.add_subparsers(dest="plot", required=True)
    for name, about in (("fe-dc", "VBE and dVBE against temperature, LABEL=fe_dc.csv for each run"),
                        ("trim", "reading against trim code at 30 C, LABEL=run.log of the trim bench for each run"),
                        ("error", "error after trim against temperature, LABEL=CSV of temp_c,reading_c,error_c")):
        command = commands.add_parser(name, help=about)
        command.add_argument("runs", nargs="+", metavar="LABEL=PATH")
        command.add_argument("--out", required=True)
        command.add_argument("--source", required=True, help="the run that made the inputs, printed on the plot")
    command = commands.add_parser("conversion", help="first cycles of a conversion, from a wrdata file")
    command.add_argument("waves")
    command.add_argument("--out", required=True)
    command.add_argument("--source", required=True, help="the run that made the input, printed on the plot")
    args = parser.parse_args(argv)

    try:
        if args.plot == "conversion":
            plot_conversion(args.waves, args.out, args.source)
        else:
            plot = {"fe-dc": plot_fe_dc, "trim": plot_trim, "error": plot_error}[args.plot]
            plot(labelled(args.runs), args.out, args.source)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
