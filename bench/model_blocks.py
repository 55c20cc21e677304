#!/usr/bin/env python3
"""Block runs for the seatherm model."""

import argparse
import itertools
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")

FORMAT = "seatherm_model_params"
VERSION = 1
DEFAULT_CODE = 32  # TRIM 100000
CODE_COUNT = 64
SWEEP_TEMPERATURES = tuple(range(-40, 126, 5))
CODES_TEMPERATURE = 30
CD_RATIO = 7 / 6  # Cd over Cint, 7 units over 6
CV_RATIO = 1 / 6  # Cv over Cint

# Y - VCM in the file is the integrator output held by the OTA at the end of phase 2,
# against the OTA's reference (node vcm). The comparator's reference VCMP sits 10 to
# 30 mV above it, which the threshold carries. The threshold is the level before a cycle
# at which that cycle's strobe flips the decision, and the steps run from that level to
# the next, so the strobe itself, 41 ns into phase 1 while the OTA still slews, is no
# sample of the state.
SCALARS = (("corner", str), ("vdd", float), ("temp_code", int), ("cd_ratio", float), ("cv_ratio", float),
           ("comparator_threshold_v", float), ("y_reset_v", float))
TABLES = {
    "temperature": ("temp_c", "vbe_v", "dvbe_v", "vbe_heat_v", "dvbe_heat_v"),
    "codes": ("code", "vbe_v", "dvbe_v"),
    "charge": ("temp_c", "vbe_run_v", "dvbe_run_v", "ota_gain_db", "cd_step_v", "cd_slope", "cv_step_v", "cv_slope"),
}
TABLE_NOTES = {
    "temperature": "rows: temp_c vbe_v dvbe_v vbe_heat_v dvbe_heat_v (heat = selft=1 minus selft=0)",
    "codes": f"rows: code vbe_v dvbe_v ({CODES_TEMPERATURE} C, selft=0)",
    "charge": "rows: temp_c vbe_run_v dvbe_run_v ota_gain_db cd_step_v cd_slope cv_step_v cv_slope",
}

# Integrator runs. Cycle k starts at FIRST_CYCLE + (k - 1)*PERIOD with the rising CLK
# edge; the reset cycle 0 starts half a period before t = 0, so the operating point lies
# in its phase 1 and the integrator is released at the start of its phase 2.
CIRCUIT = "integrator_circuit.sp"
CYCLES = 11
PERIOD = 1e-6
FIRST_CYCLE = 0.5e-6
MIN_POINTS = 3  # cycles of each capacitor after the first, for a step line
PLAN_POINTS = 4  # preferred, where the band allows it
FIT_LIMIT = 1e-4  # V, largest residue of a step line
# Of the ideal steps 7/6 dVBE and -1/6 VBE. Wide enough that a capacitor one unit short
# still gives parameters, so that its error fails a row of the model, not the run.
STEP_TOLERANCE = 0.25
SOURCE_EDGE = 0.1e-9
BUFFER_DELAY = 0.07e-9  # sg13g2_buf_1 into the switch gates at tt (60 to 90 ps), taken off each source edge
CONTROLS = ("p1e", "p2", "st1n", "st2n", "stb", "rsti", "rstl", "txd", "tvd", "txv", "tvv", "bvs", "bqv")
RESET_LEVELS = {"p1e": 1, "p2": 0, "st1n": 0, "st2n": 1, "stb": 0, "rsti": 1, "rstl": 1,
                "txd": 0, "tvd": 1, "txv": 0, "tvv": 1, "bvs": 1, "bqv": 0}

# In a conversion Y - VCM stays between the threshold plus the Cv step and the threshold
# plus the Cd step, so the planned levels keep to that band, with a wider margin below
# it to spread the levels where the two steps are alike. Above the band the integrator
# need not settle: at ss_cold, -40 C, a Cd cycle that ended 77 mV above VCM was still
# 3 mV short at the end of phase 2, through the NMOS switch onto Y.
BAND_BELOW = 0.04  # V under the threshold plus the Cv step
BAND_ABOVE = 0.005  # V over the threshold plus the Cd step

# Threshold search: a bench step through PROBE_CAPACITANCE onto X in the reset cycle
# sets the level before cycle 2, whose strobe decides.
PROBE_CAPACITANCE = 20e-15
INTEGRATING_CAPACITANCE = 6 * 1.5e-15 * 4.47 ** 2  # six cap_cmim units of 4.47 um, 1.5 fF/um2
PROBE_TIME = 100e-9  # into the reset cycle's phase 2
THRESHOLD_LEVELS = (-0.04, 0.06)  # V of Y - VCM that the grid spans
THRESHOLD_RESOLUTION = 0.25e-3  # V
RETRY_STEP = "1n"  # largest step of a threshold run that stopped with timestep too small
# Grid cells where the threshold search starts, by corner, capacitor and temperature: the cells
# it ended in at each corner's conversion temperatures, as the block runs print them. A start
# that no longer holds the threshold costs runs, not accuracy.
THRESHOLD_START = {
    "tt": {"d": {-40: 210, 27: 240, 125: 285}, "v": {-40: 208, 27: 231, 125: 283}},
    "ss_cold": {"d": {-40: 153, 27: 176, 125: 220}, "v": {-40: 236, 27: 261, 125: 307}},
    "ff_hot": {"d": {-40: 249, 27: 281, 125: 342}, "v": {-40: 164, 27: 197, 125: 261}},
}
WORKERS = 2
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1")
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HEATED_MODELS = ("npn13g2",)  # subcircuits that heated_netlist switches to selft=1

FAILURE = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|warning from checkvalid|can't evaluate", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BlockError(RuntimeError):
    pass


def finite(text, source):
    """A finite float from text, or a BlockError that names the source."""
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{source}: '{text}' is not a finite number")
    return value


def tag(temperature):
    return f"{temperature:g}".replace("-", "m").replace(".", "p")


# Decks and runs

def write_deck(folder, template, header, netlist, parameters=None, temperature=None, includes=()):
    """Copy a deck template into folder with the corner, cells and parameters after its title."""
    lines = (DECKS / template).read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [f".include {path}" for path in includes]
    if temperature is not None:
        deck.append(f".temp {temperature:g}")
    if parameters:
        deck.append(".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items()))
    path = Path(folder) / template
    path.write_text("\n".join(deck + lines[1:]) + "\n")
    return path


def run_deck(deck):
    """Run ngspice on a deck in its own folder; return the log's text and the CPU seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BlockError(f"ngspice exited with {process.returncode} on {deck} (see {log})")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].splitlines()[0].strip()
        raise BlockError(f"ngspice: {line} (see {log})")
    return text, usage.ru_utime + usage.ru_stime


def children_cpu():
    """CPU seconds, user and system, of every child process that has ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_named(text, names, source):
    """Values printed as 'name = number' (ngspice may prefix the plot), each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BlockError(f"{source}: {name} printed {len(found)} times, expected once")
        values[name] = finite(found[0], f"{source}: {name}")
    return values


def parse_table(text, columns, rows, source):
    """Rows of an ngspice 'print' table that holds the named columns, as dicts."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines)
               if line.split()[:1] == ["Index"] and set(columns) <= set(line.split()[1:])]
    if len(headers) != 1:
        raise BlockError(f"{source}: {len(headers)} tables with columns {' '.join(columns)}, expected one")
    names = lines[headers[0]].split()[1:]
    table = []
    for line in lines[headers[0] + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            if table:
                break
            continue
        if len(fields) != len(names) + 1 or fields[0] != str(len(table)):
            break
        values = [finite(field, f"{source}: row {len(table)}") for field in fields[1:]]
        table.append(dict(zip(names, values)))
    if len(table) != rows:
        raise BlockError(f"{source}: table with {len(table)} rows, expected {rows}")
    return [{name: row[name] for name in columns} for row in table]


def header_temperature(header):
    """The corner's temperature from the .temp line of signoff's header."""
    found = re.findall(rf"^\.temp\s+({NUMBER})\s*$", Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise BlockError(f"{header}: no single .temp line")
    return float(found[0])


# Netlists

def statements(lines):
    """Group each line with the '+' lines that continue it, as lists of line indices."""
    group = []
    for index, line in enumerate(lines):
        if line.startswith("+") and group:
            group.append(index)
            continue
        if group:
            yield group
        group = [index]
    if group:
        yield group


def heated_netlist(text):
    """The netlist with selft=1 on every npn13G2 that carries current, and how many there are.

    Dummies (collector on VSS) keep selft=0, because the kit's self-heating network can
    stall at zero current. Nothing else in the text changes.
    """
    lines = text.splitlines(keepends=True)
    selft = re.compile(r"(?<!\S)selft=0(?!\S)", re.I)
    count = 0
    for group in statements(lines):
        fields = " ".join(lines[index].lstrip("+") for index in group).split()
        names = [field for field in fields[1:] if "=" not in field]
        if not fields or fields[0][:1] not in "xX" or not names or names[-1].lower() not in HEATED_MODELS:
            continue
        if fields[1].upper() == "VSS":
            continue
        found = [index for index in group for _ in selft.finditer(lines[index])]
        if len(found) != 1:
            raise BlockError(f"npn13G2 instance '{fields[0]}' has no single selft=0 to change")
        lines[found[0]] = selft.sub("selft=1", lines[found[0]])
        count += 1
    if count == 0:
        raise BlockError("no npn13G2 instance with current in the netlist")
    return "".join(lines), count


def kit_cells(netlist_text, library, cells=KIT_CELLS):
    """Subcircuits of cells (kit cells) that the netlist lacks, copied from the kit's library."""
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    text = Path(library).read_text()
    blocks = []
    for cell in cells:
        if cell in defined:
            continue
        found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not found:
            raise BlockError(f"{library}: no subcircuit {cell}")
        blocks.append(found.group(0))
    return "".join(block + "\n" for block in blocks)


# Front-end tables

def sweep_rows(folder, header, netlist, code):
    text, cpu = run_deck(write_deck(folder, "fe_sweep.sp", header, netlist, {"code": code}))
    rows = parse_table(text, ("temp_c", "vbe_v", "dvbe_v"), len(SWEEP_TEMPERATURES), f"{folder}/fe_sweep.log")
    for row, temperature in zip(rows, SWEEP_TEMPERATURES):
        if abs(row["temp_c"] - temperature) > 1e-6:
            raise BlockError(f"{folder}/fe_sweep.log: row at {row['temp_c']} C, expected {temperature} C")
    return rows, cpu


def temperature_table(cold, heated):
    """Rows of the temperature table from the sweeps without and with self-heating."""
    if len(cold) != len(heated):
        raise BlockError("the sweeps without and with self-heating differ in length")
    table = []
    for plain, hot in zip(cold, heated):
        if plain["temp_c"] != hot["temp_c"]:
            raise BlockError(f"sweep rows at {plain['temp_c']} and {hot['temp_c']} C do not pair")
        table.append({"temp_c": plain["temp_c"], "vbe_v": plain["vbe_v"], "dvbe_v": plain["dvbe_v"],
                      "vbe_heat_v": hot["vbe_v"] - plain["vbe_v"], "dvbe_heat_v": hot["dvbe_v"] - plain["dvbe_v"]})
    return table


def codes_rows(folder, header, netlist):
    deck = write_deck(folder, "fe_codes.sp", header, netlist, temperature=CODES_TEMPERATURE)
    text, cpu = run_deck(deck)
    rows = parse_table(text, ("code_n", "vbe_v", "dvbe_v"), CODE_COUNT, f"{folder}/fe_codes.log")
    for index, row in enumerate(rows):
        if row["code_n"] != index:
            raise BlockError(f"{folder}/fe_codes.log: row {index} holds code {row['code_n']}")
    return [{"code": index, "vbe_v": row["vbe_v"], "dvbe_v": row["dvbe_v"]} for index, row in enumerate(rows)], cpu


def interpolate(table, temperature, column):
    points = [(row["temp_c"], row[column]) for row in table]
    if not points[0][0] <= temperature <= points[-1][0]:
        raise BlockError(f"{temperature} C lies outside the table, {points[0][0]} to {points[-1][0]} C")
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= temperature <= t1:
            return v0 + (v1 - v0) * (temperature - t0) / (t1 - t0)
    raise BlockError(f"the table does not cover {temperature} C")


# Charge runs

def plan_decisions(cd_step, cv_step, threshold=0.0, cycles=CYCLES, start=0.0):
    """The Cd ('d') and Cv ('v') sequence whose cycles after the first spread their
    start levels widest while Y stays in the converter's band about the threshold. It
    holds MIN_POINTS cycles of each capacitor after the first, and PLAN_POINTS where it can."""
    if not cd_step > 0 > cv_step:
        raise BlockError(f"steps of {cd_step} V for Cd and {cv_step} V for Cv cannot balance")
    lower, upper = threshold + cv_step - BAND_BELOW, threshold + cd_step + BAND_ABOVE
    best = None
    for sequence in itertools.product("dv", repeat=cycles):
        level = start
        starts = {"d": [], "v": []}
        for index, choice in enumerate(sequence):
            if index > 0:
                starts[choice].append(level)
            level += cd_step if choice == "d" else cv_step
            if not lower <= level <= upper:
                break
        else:
            fewest = min(len(levels) for levels in starts.values())
            if fewest < MIN_POINTS:
                continue
            spans = [max(levels) - min(levels) for levels in starts.values()]
            score = (min(fewest, PLAN_POINTS), min(spans), sum(spans))
            if best is None or score > best[0]:
                best = (score, "".join(sequence))
    if best is None:
        raise BlockError(f"no {cycles}-cycle sequence keeps Y within {lower:.4f} to {upper:.4f} V")
    return best[1]


def read_edges(text):
    """Edge times (s) from the '.param e_NAME=VALUE' lines of the integrator circuit."""
    edges = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value, unit in re.findall(rf"\b(e_\w+)=({NUMBER})([fpnum]?)(?!\w)", line):
            edges[name[2:]] = float(value) * SCALE[unit]
    needed = ("p1e_rise", "p1e_fall", "p2_rise", "p2_fall", "st1n_fall", "st1n_rise", "st2n_rise", "st2n_fall",
              "stb_rise", "stb_fall", "tv_fall", "tv_rise", "tx_rise", "tx_fall", "bvs_fall", "bvs_rise",
              "bqv_rise", "bqv_fall", "rsti_fall", "rstl_fall")
    missing = [name for name in needed if name not in edges]
    if missing:
        raise BlockError(f"{CIRCUIT}: no edge time for {', '.join(missing)}")
    return edges


def control_events(decisions, edges, stop):
    """Times and levels of every control edge: the reset cycle, one cycle per decision
    and the strobe of the cycle after the last."""
    events = {name: [] for name in CONTROLS}

    def add(name, time, level):
        if 0 < time < stop:
            events[name].append((time, level))

    for cycle in range(len(decisions) + 2):
        start = FIRST_CYCLE + (cycle - 1) * PERIOD
        add("p1e", start + edges["p1e_rise"], 1)
        add("p1e", start + edges["p1e_fall"], 0)
        add("p2", start + edges["p2_rise"], 1)
        add("p2", start + edges["p2_fall"], 0)
        add("st1n", start + edges["st1n_fall"], 0)
        add("st1n", start + edges["st1n_rise"], 1)
        add("st2n", start + edges["st2n_rise"], 1)
        add("st2n", start + edges["st2n_fall"], 0)
        if cycle == 0:
            add("rsti", start + edges["rsti_fall"], 0)
        if cycle == 1:
            add("rstl", start + edges["rstl_fall"], 0)
        if cycle >= 1:
            add("stb", start + edges["stb_rise"], 1)
            add("stb", start + edges["stb_fall"], 0)
        if 1 <= cycle <= len(decisions):
            choice = decisions[cycle - 1]
            add("tv" + choice, start + edges["tv_fall"], 0)
            add("tv" + choice, start + edges["tv_rise"], 1)
            add("tx" + choice, start + edges["tx_rise"], 1)
            add("tx" + choice, start + edges["tx_fall"], 0)
            if choice == "v":
                add("bvs", start + edges["bvs_fall"], 0)
                add("bvs", start + edges["bvs_rise"], 1)
                add("bqv", start + edges["bqv_rise"], 1)
                add("bqv", start + edges["bqv_fall"], 0)

    # every edge must change its control, from the reset level on
    for name, changes in events.items():
        changes.sort()
        level = RESET_LEVELS[name]
        for time, new in changes:
            if new == level:
                raise BlockError(f"control {name} set to {new} twice, at {time * 1e9:.2f} ns")
            level = new
    return events


def control_sources(events):
    """Source and kit buffer lines for every control, edges SOURCE_EDGE long."""
    lines = []
    for name in CONTROLS:
        level = RESET_LEVELS[name]
        points = [(0.0, level)]
        for time, new in events[name]:
            middle = time - BUFFER_DELAY
            points += [(middle - SOURCE_EDGE / 2, level), (middle + SOURCE_EDGE / 2, new)]
            level = new
        text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points)
        dc = "{vdd}" if RESET_LEVELS[name] else "0"
        lines.append(f"v{name} {name}_in 0 dc {dc} pwl({text})")
        lines.append(f"xb{name} {name} {name}_in vdd 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def integrator_files(folder, decisions):
    """Write the switch controls for the decisions into folder; return them and the stop time."""
    circuit = DECKS / CIRCUIT
    edges = read_edges(circuit.read_text())
    stop = FIRST_CYCLE + len(decisions) * PERIOD + edges["stb_fall"] + 5e-9
    controls = folder / "controls.spice"
    controls.write_text(control_sources(control_events(decisions, edges, stop)))
    return [circuit, controls], stop


def cycle_steps(levels, decisions):
    """(capacitor, start, step) for each cycle, from Y - VCM before every cycle and after the last."""
    if len(levels) != len(decisions) + 1:
        raise BlockError(f"{len(levels)} levels of Y for {len(decisions)} cycles")
    return [(choice, levels[k], levels[k + 1] - levels[k]) for k, choice in enumerate(decisions)]


def fit_line(points):
    """Least-squares step = intercept + slope*start through (start, step) points, with the
    largest residue."""
    if len(points) < MIN_POINTS:
        raise BlockError(f"{len(points)} points, a step line needs {MIN_POINTS}")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread < len(points) * 1e-12:
        raise BlockError("every point starts at the same level, within 1 uV")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    residue = max(abs(y - intercept - slope * x) for x, y in points)
    return intercept, slope, residue


def step_lines(steps):
    """Fit of each capacitor's steps after the first cycle: {'d': (step, slope, residue), 'v': ...}.

    The first cycle after reset is left out, because its step differs from the others
    by up to a millivolt (reported apart)."""
    lines = {}
    for choice, name in (("d", "Cd"), ("v", "Cv")):
        points = [(start, step) for capacitor, start, step in steps[1:] if capacitor == choice]
        try:
            lines[choice] = fit_line(points)
        except BlockError as error:
            raise BlockError(f"{name}: {error}") from None
        if lines[choice][2] > FIT_LIMIT:
            raise BlockError(f"{name}: the step line misses a cycle by {lines[choice][2] * 1e3:.4f} mV, "
                             f"more than {FIT_LIMIT * 1e3:g} mV")
    return lines


def first_deviation(steps, lines):
    """How far the first cycle's step lies from its capacitor's line (V)."""
    choice, start, step = steps[0]
    intercept, slope, _ = lines[choice]
    return step - intercept - slope * start


def check_steps(lines, vbe, dvbe):
    """Reject steps that stray from 7/6 dVBE and -1/6 VBE, which a broken bench would give."""
    for choice, ideal in (("d", CD_RATIO * dvbe), ("v", -CV_RATIO * vbe)):
        if abs(lines[choice][0] / ideal - 1) > STEP_TOLERANCE:
            raise BlockError(f"the {'Cd' if choice == 'd' else 'Cv'} step of {lines[choice][0] * 1e3:.4f} mV "
                             f"is not near {ideal * 1e3:.4f} mV")


def charge_run(folder, header, netlist, kit, temperature, decisions, code):
    """One charge run: its front end's DC values, Y before every cycle and the step lines."""
    folder.mkdir(parents=True, exist_ok=True)
    includes, _ = integrator_files(folder, decisions)
    parameters = {"code": code, "cycles": len(decisions), "t_first": FIRST_CYCLE, "period": PERIOD}
    deck = write_deck(folder, "charge.sp", header, netlist, parameters, temperature, [kit, *includes])
    text, cpu = run_deck(deck)
    source = f"{folder}/charge.log"
    dc = parse_named(text, ("vbe_run_v", "dvbe_run_v"), source)
    samples = parse_table(text, ("y_held_v", "y_strobe_v", "vcmp_strobe_v", "d_level_v"), len(decisions) + 1, source)
    steps = cycle_steps([row["y_held_v"] for row in samples], decisions)
    lines = step_lines(steps)
    check_steps(lines, dc["vbe_run_v"], dc["dvbe_run_v"])
    return {"dc": dc, "samples": samples, "steps": steps, "lines": lines, "first": first_deviation(steps, lines),
            "trtol_lowered": "trtol" in text.lower(), "cpu": cpu}


def ota_run(folder, header, netlist, temperature):
    text, cpu = run_deck(write_deck(folder, "ota_gain.sp", header, netlist, temperature=temperature))
    return parse_named(text, ("gain_lo_db", "gain_mid_db", "gain_hi_db"), f"{folder}/ota_gain.log"), cpu


# Comparator

def probe_range(step, start=0.0):
    """Probe voltages that put Y - VCM at the ends of THRESHOLD_LEVELS after a cycle of this step."""
    gain = -PROBE_CAPACITANCE / INTEGRATING_CAPACITANCE
    return tuple((level - step - start) / gain for level in THRESHOLD_LEVELS)


def grid_cells():
    """Cells between the ends of THRESHOLD_LEVELS: the first power of two that makes one
    cell narrower than THRESHOLD_RESOLUTION."""
    cells = 1
    while (THRESHOLD_LEVELS[1] - THRESHOLD_LEVELS[0]) / cells >= THRESHOLD_RESOLUTION:
        cells *= 2
    return cells


def start_cell(corner, choice, temperature):
    """The grid cell where a search starts: the table's at the corner, interpolated in
    temperature and held beyond its ends, or the middle cell at a corner it lacks."""
    cells = THRESHOLD_START.get(corner, {}).get(choice)
    if not cells:
        return grid_cells() // 2
    points = sorted(cells.items())
    if temperature <= points[0][0]:
        return points[0][1]
    for (t0, c0), (t1, c1) in zip(points, points[1:]):
        if temperature <= t1:
            return round(c0 + (c1 - c0) * (temperature - t0) / (t1 - t0))
    return points[-1][1]


def threshold_run(folder, header, netlist, kit, choice, step, code, start):
    """Search the Y - VCM at which the comparator flips after one cycle of Cd ('d') or Cv ('v'),
    from the grid cell start."""
    folder.mkdir(parents=True, exist_ok=True)
    includes, _ = integrator_files(folder, choice)
    low, high = probe_range(step)
    parameters = {"code": code, "t_first": FIRST_CYCLE, "period": PERIOD, "probe_time": PROBE_TIME,
                  "probe_capacitance": PROBE_CAPACITANCE, "probe_low": low, "probe_high": high,
                  "cells": grid_cells(), "start": start}
    deck = write_deck(folder, "threshold.sp", header, netlist, parameters, includes=[kit, *includes])
    try:
        text, cpu = run_deck(deck)
    except BlockError as error:
        if "timestep too small" not in str(error).lower():
            raise
        text, cpu = retry_shorter(deck, error)
    source = f"{folder}/threshold.log"
    found = parse_named(text, ("threshold_low_v", "threshold_high_v", "comparisons", "d_rises", "low_cell"), source)
    if found["d_rises"] != 1:
        raise BlockError(f"{source}: D falls as Y rises")
    if not 0 < found["threshold_high_v"] - found["threshold_low_v"] <= THRESHOLD_RESOLUTION:
        raise BlockError(f"{source}: the bracket {found['threshold_low_v']} to {found['threshold_high_v']} V "
                         f"is not within {THRESHOLD_RESOLUTION * 1e3:g} mV")
    return found, cpu


def retry_shorter(deck, error):
    """Run a deck once more with steps of RETRY_STEP at most, after it stopped with timestep too small."""
    deck = Path(deck)
    pattern = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$", re.M)
    steps = [match.group(2) for match in pattern.finditer(deck.read_text())]
    if not steps or all(step == RETRY_STEP for step in steps):
        raise error
    text = pattern.sub(rf"\g<1>{RETRY_STEP}", deck.read_text())
    deck.with_suffix(".log").rename(deck.with_suffix(".timestep.log"))
    deck.write_text(text)
    print(f"model_blocks: {deck} stopped with timestep too small; once more with steps of {RETRY_STEP} at most",
          flush=True)
    return run_deck(deck)


# Parameter file

def format_number(value):
    """Ten significant digits, trailing zeros kept."""
    return f"{value:#.10g}"


def check_params(params, source="parameters"):
    """Raise a BlockError unless params holds every record of the format with sound values."""
    for name, kind in SCALARS:
        if name not in params:
            raise BlockError(f"{source}: no {name}")
        value = params[name]
        if kind is str:
            if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_]+", value):
                raise BlockError(f"{source}: {name} '{value}' is not a corner name")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise BlockError(f"{source}: {name} {value!r} is not a whole number")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{source}: {name} {value!r} is not a finite number")
    if not 0 <= params["temp_code"] < CODE_COUNT:
        raise BlockError(f"{source}: temp_code {params['temp_code']} is not a trim code")
    if params["vdd"] <= 0 or params["cd_ratio"] <= 0 or params["cv_ratio"] <= 0:
        raise BlockError(f"{source}: vdd, cd_ratio and cv_ratio must be positive")
    for table, columns in TABLES.items():
        rows = params.get(table)
        if not isinstance(rows, list):
            raise BlockError(f"{source}: no {table} table")
        for index, row in enumerate(rows):
            if not isinstance(row, dict) or set(row) != set(columns):
                raise BlockError(f"{source}: {table} row {index} does not hold {' '.join(columns)}")
            for column in columns:
                value = row[column]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BlockError(f"{source}: {table} row {index}, {column} {value!r} is not a finite number")
    for table in ("temperature", "charge"):
        temperatures = [row["temp_c"] for row in params[table]]
        if not temperatures:
            raise BlockError(f"{source}: the {table} table is empty")
        if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
            raise BlockError(f"{source}: the {table} table's temperatures do not rise")
    if len(params["temperature"]) < 2:
        raise BlockError(f"{source}: the temperature table needs two rows or more")
    codes = params["codes"]
    if codes and [row["code"] for row in codes] != list(range(CODE_COUNT)):
        raise BlockError(f"{source}: the codes table must hold codes 0 to {CODE_COUNT - 1} in order, or nothing")
    for index, row in enumerate(params["charge"]):
        if not row["cd_step_v"] > 0 > row["cv_step_v"]:
            raise BlockError(f"{source}: charge row {index} needs cd_step_v > 0 > cv_step_v")


def write_params(path, params):
    """Write the model's parameter file, after checking params as read_params would."""
    check_params(params)
    lines = [f"{FORMAT} {VERSION}  # written by bench/model_blocks.py"]
    for name, kind in SCALARS:
        value = params[name]
        lines.append(f"{name} {value if kind in (str, int) else format_number(value)}")
    for table, columns in TABLES.items():
        lines.append(f"{table} {len(params[table])}  # {TABLE_NOTES[table]}")
        for row in params[table]:
            lines.append(" ".join(format_number(row[column]) if column not in ("code",) else str(int(row[column]))
                                  for column in columns))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The model's parameter file as a dict of its scalars and tables (lists of row dicts)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            records.append((number, fields))
    position = 0

    def take(expected):
        nonlocal position
        if position >= len(records):
            raise BlockError(f"{path}: ends before '{expected}'")
        number, fields = records[position]
        position += 1
        return number, fields

    number, fields = take(FORMAT)
    if fields != [FORMAT, str(VERSION)]:
        raise BlockError(f"{path}:{number}: expected '{FORMAT} {VERSION}'")
    params = {}
    for name, kind in SCALARS:
        number, fields = take(name)
        if len(fields) != 2 or fields[0] != name:
            raise BlockError(f"{path}:{number}: expected '{name} VALUE'")
        if kind is str:
            params[name] = fields[1]
        elif kind is int:
            if not re.fullmatch(r"[-+]?\d+", fields[1]):
                raise BlockError(f"{path}:{number}: {name} '{fields[1]}' is not a whole number")
            params[name] = int(fields[1])
        else:
            params[name] = finite(fields[1], f"{path}:{number}: {name}")
    for table, columns in TABLES.items():
        number, fields = take(table)
        if len(fields) != 2 or fields[0] != table or not re.fullmatch(r"\d+", fields[1]):
            raise BlockError(f"{path}:{number}: expected '{table} COUNT'")
        rows = []
        for _ in range(int(fields[1])):
            number, fields = take(f"{table} row")
            if len(fields) != len(columns):
                raise BlockError(f"{path}:{number}: a {table} row holds {len(columns)} numbers, found {len(fields)}")
            row = {column: finite(field, f"{path}:{number}: {column}") for column, field in zip(columns, fields)}
            if "code" in row:
                if not row["code"].is_integer():
                    raise BlockError(f"{path}:{number}: code {row['code']} is not a whole number")
                row["code"] = int(row["code"])
            rows.append(row)
        params[table] = rows
    number, fields = take("end")
    if fields != ["end"]:
        raise BlockError(f"{path}:{number}: expected 'end'")
    if position != len(records):
        raise BlockError(f"{path}:{records[position][0]}: text after 'end'")
    check_params(params, str(path))
    return params


# All runs at one corner

def run_blocks(folder, header, netlist, corner, vdd, code, charge_temps, codes=True):
    """Run every block deck at one corner in folder and write the parameter file there; return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 <= code < CODE_COUNT:
        raise BlockError(f"trim code {code} is not in 0 to {CODE_COUNT - 1}")
    temperatures = sorted(set(float(temperature) for temperature in charge_temps))
    if not temperatures:
        raise BlockError("no charge temperatures")
    for temperature in temperatures:
        if not SWEEP_TEMPERATURES[0] <= temperature <= SWEEP_TEMPERATURES[-1]:
            raise BlockError(f"charge temperature {temperature:g} C is outside {SWEEP_TEMPERATURES[0]} to "
                             f"{SWEEP_TEMPERATURES[-1]} C")
    corner_temperature = header_temperature(header)

    # copy the kit cells the decks add, and the netlist with self-heating
    netlist_text = Path(netlist).read_text()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set")
    kit = folder / "kit_cells.spice"
    kit.write_text("* Kit cells for the block decks, copied from the PDK by bench/model_blocks.py\n"
                   + kit_cells(netlist_text, Path(pdk) / KIT_LIBRARY))
    heated_text, heated_count = heated_netlist(netlist_text)
    heated = folder / "cells_selft1.spice"
    heated.write_text(heated_text)
    print(f"model_blocks: {corner}, {vdd:g} V, {corner_temperature:g} C, trim code {code}; selft=1 on "
          f"{heated_count} npn13G2 instances in {heated}", flush=True)

    cpu = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            params, cpu = collect_runs(pool, folder, header, netlist, heated, kit, corner, vdd, code, temperatures,
                                       corner_temperature, codes)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    path = folder / "seatherm_model_params.txt"
    write_params(path, params)
    for part in ("temperature", "codes", "charge", "ota", "comparator"):
        if part in cpu:
            print(f"model_blocks: {part} runs took {cpu[part]:.1f} s of CPU", flush=True)
    return path


def sweeps(pool, folder, header, netlist, heated, code):
    """Temperature table at one code, from the sweeps without and with self-heating, and their CPU seconds."""
    for name in ("selft0", "selft1"):
        (folder / name).mkdir(exist_ok=True)
    jobs = {"selft0": pool.submit(sweep_rows, folder / "selft0", header, netlist, code),
            "selft1": pool.submit(sweep_rows, folder / "selft1", header, heated, code)}
    results = {name: job.result() for name, job in jobs.items()}
    seconds = sum(cpu for _, cpu in results.values())
    return temperature_table(results["selft0"][0], results["selft1"][0]), seconds


def sweep_table(folder, header, netlist, code):
    """The temperature table alone, at one trim code (the trimmed code of a part)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    heated_text, _ = heated_netlist(Path(netlist).read_text())
    heated = folder / "cells_selft1.spice"
    heated.write_text(heated_text)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        table, seconds = sweeps(pool, folder, header, netlist, heated, code)
    print(f"model_blocks: temperature table at code {code}, {len(table)} rows, {seconds:.1f} s of CPU", flush=True)
    return table


def collect_runs(pool, folder, header, netlist, heated, kit, corner, vdd, code, temperatures, corner_temperature,
                 codes):
    """Submit every run to the pool in order of need and gather the parameters and CPU seconds."""
    cpu = {}

    # sweep the front end without and with self-heating
    table, cpu["temperature"] = sweeps(pool, folder, header, netlist, heated, code)
    worst = max(table, key=lambda row: abs(row["dvbe_heat_v"]))
    print(f"model_blocks: temperature table, {len(table)} rows; self-heating moves dVBE by at most "
          f"{worst['dvbe_heat_v'] * 1e6:+.2f} uV ({worst['temp_c']:g} C), {cpu['temperature']:.1f} s of CPU",
          flush=True)

    # plan the integrator runs from the table (its code moves VBE by 30 mV at most)
    def steps_at(temperature):
        return (CD_RATIO * interpolate(table, temperature, "dvbe_v"),
                -CV_RATIO * interpolate(table, temperature, "vbe_v"))

    # find the threshold at the corner's temperature first, because it centres the charge runs
    thresholds = {}
    starts = {}
    for choice, step in zip("dv", steps_at(corner_temperature)):
        start = start_cell(corner, choice, corner_temperature)
        thresholds[choice] = pool.submit(threshold_run, folder / f"threshold_{choice}", header, netlist, kit,
                                         choice, step, DEFAULT_CODE, start)
        starts[choice] = start
    if codes:
        (folder / "codes").mkdir(exist_ok=True)
        code_job = pool.submit(codes_rows, folder / "codes", header, netlist)
    middles = {}
    cpu["comparator"] = 0.0
    for choice, job in thresholds.items():
        found, seconds = job.result()
        cpu["comparator"] += seconds
        middles[choice] = (found["threshold_low_v"] + found["threshold_high_v"]) / 2
        print(f"model_blocks: after a {'Cd' if choice == 'd' else 'Cv'} cycle the comparator flips between "
              f"{found['threshold_low_v'] * 1e3:.4f} and {found['threshold_high_v'] * 1e3:.4f} mV of Y - VCM, "
              f"cell {found['low_cell']:g} of the grid from cell {starts[choice]} ({found['comparisons']:g} "
              f"comparisons, {seconds:.1f} s of CPU)", flush=True)
    threshold = (middles["d"] + middles["v"]) / 2

    jobs = {}
    for temperature in temperatures:
        decisions = plan_decisions(*steps_at(temperature), threshold)
        print(f"model_blocks: charge run at {temperature:g} C, cycles {decisions}", flush=True)
        jobs[temperature] = pool.submit(charge_and_gain, folder / f"charge_{tag(temperature)}", header, netlist,
                                        kit, temperature, decisions)

    # collect the charge rows
    rows = []
    firsts = {}
    resets = {}
    cpu["charge"] = cpu["ota"] = 0.0
    for temperature in temperatures:
        run, gain, gain_cpu = jobs[temperature].result()
        cpu["charge"] += run["cpu"]
        cpu["ota"] += gain_cpu
        report_charge(temperature, run, gain)
        resets[temperature] = run["samples"][0]["y_held_v"]
        firsts[temperature] = run["first"]
        lines = run["lines"]
        rows.append({"temp_c": temperature, "vbe_run_v": run["dc"]["vbe_run_v"],
                     "dvbe_run_v": run["dc"]["dvbe_run_v"], "ota_gain_db": gain["gain_mid_db"],
                     "cd_step_v": lines["d"][0], "cd_slope": lines["d"][1],
                     "cv_step_v": lines["v"][0], "cv_slope": lines["v"][1]})

    code_table = []
    if codes:
        code_table, cpu["codes"] = code_job.result()
        print(f"model_blocks: codes table at {CODES_TEMPERATURE} C, {len(code_table)} rows, "
              f"{cpu['codes']:.1f} s of CPU", flush=True)

    nearest = min(temperatures, key=lambda temperature: abs(temperature - corner_temperature))
    params = {"corner": corner, "vdd": float(vdd), "temp_code": int(code), "cd_ratio": CD_RATIO,
              "cv_ratio": CV_RATIO, "comparator_threshold_v": threshold, "y_reset_v": resets[nearest],
              "temperature": table, "codes": code_table, "charge": rows}
    print(f"model_blocks: idle integrator at {resets[nearest] * 1e3:.4f} mV of Y - VCM (charge run at "
          f"{nearest:g} C; {min(resets.values()) * 1e3:.4f} to {max(resets.values()) * 1e3:.4f} mV over the runs); "
          f"the first cycle after reset misses its line by {firsts[nearest] * 1e3:+.4f} mV", flush=True)
    return params, cpu


def charge_and_gain(folder, header, netlist, kit, temperature, decisions):
    """The charge run and the OTA's gain at one temperature, one after the other."""
    run = charge_run(folder, header, netlist, kit, temperature, decisions, DEFAULT_CODE)
    gain, cpu = ota_run(folder, header, netlist, temperature)
    return run, gain, cpu


def report_charge(temperature, run, gain):
    lines = run["lines"]
    samples = run["samples"]
    levels = [row["y_held_v"] for row in samples]
    after = {"d": [], "v": []}
    for (choice, _, _), row in zip(run["steps"], samples[1:]):
        after[choice].append(row["vcmp_strobe_v"])
    print(f"model_blocks: charge at {temperature:g} C: Cd {lines['d'][0] * 1e3:.5f} mV "
          f"(slope {lines['d'][1]:+.3e}, residue {lines['d'][2] * 1e6:.1f} uV), "
          f"Cv {lines['v'][0] * 1e3:.5f} mV (slope {lines['v'][1]:+.3e}, residue {lines['v'][2] * 1e6:.1f} uV); "
          f"7/6 dVBE {CD_RATIO * run['dc']['dvbe_run_v'] * 1e3:.5f} mV, "
          f"-1/6 VBE {-CV_RATIO * run['dc']['vbe_run_v'] * 1e3:.5f} mV", flush=True)
    print(f"model_blocks: charge at {temperature:g} C: Y - VCM {min(levels) * 1e3:.2f} to {max(levels) * 1e3:.2f} mV, "
          f"first cycle off its line by {run['first'] * 1e3:+.4f} mV, VCMP - VCM at the strobe "
          f"{min(after['d']) * 1e3:.2f} to {max(after['d']) * 1e3:.2f} mV after Cd and "
          f"{min(after['v']) * 1e3:.2f} to {max(after['v']) * 1e3:.2f} mV after Cv; OTA gain "
          f"{gain['gain_lo_db']:.2f}, {gain['gain_mid_db']:.2f}, {gain['gain_hi_db']:.2f} dB at Y = VCM - 0.2 V, "
          f"VCM, VCM + 0.2 V; {run['cpu']:.1f} s of CPU{', trtol lowered' if run['trtol_lowered'] else ''}",
          flush=True)


def charge_temperatures(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of temperatures such as -40,0,45") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of temperatures")
    return values


def joined(argv):
    """Join '--charge-temps -40,0' into one argument, which argparse would take for an option."""
    argv = list(argv)
    for index, argument in enumerate(argv[:-1]):
        if argument == "--charge-temps":
            argv[index:index + 2] = [f"--charge-temps={argv[index + 1]}"]
            break
    return argv


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block decks at one corner and write the model's parameters.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--code", type=int, default=DEFAULT_CODE, help="trim code of the temperature table")
    parser.add_argument("--charge-temps", type=charge_temperatures, required=True,
                        help="temperatures of the charge runs, such as -40,0,45")
    parser.add_argument("--codes", action=argparse.BooleanOptionalAction, default=True,
                        help="run the 64 codes at 30 C")
    arguments = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set (run it through signoff)")
        vdd = finite(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        path = run_blocks(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.environ["SIGNOFF_CORNER"], vdd, arguments.code, arguments.charge_temps, arguments.codes)
        params = read_params(path)
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        write_params(arguments.out, params)
    except (BlockError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print(f"model_blocks: wrote {arguments.out}")
    print(f"charge_rows = {len(params['charge'])}")
    print(f"comparator_threshold_mv = {params['comparator_threshold_v'] * 1e3:.6g}")
    print(f"y_reset_mv = {params['y_reset_v'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
