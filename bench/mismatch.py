#!/usr/bin/env python3
"""Trimmed error of mismatch samples at tt."""

import argparse
import json
import math
import os
import re
import statistics
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import model_blocks  # noqa: E402
import model_error  # noqa: E402
import model_run  # noqa: E402
import transfer  # noqa: E402
import trim  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
CORNER = "tt"
DOC = ROOT / "doc" / "mismatch.rst"
LIMITS = ROOT / "signoff" / "seatherm.limits.toml"
ROW = "trimmed_error"
OUT = ROOT / "build" / "mismatch"
SAMPLES = 10
SLOTS = 3  # ngspice and model runs at once, over every sample
REFERENCE_LIMIT = 0.01  # C, nominal run against the signoff bench
DIE_LIMIT = 1e-6  # V, mismatch library against the sample netlist at the operating point
RETRY_STEP = "1n"  # largest transient step of a run that stopped with timestep too small

# Kit subcircuits that draw mismatch: where the mismatch library defines them, the
# element that carries the draw inside, and the drawn instance values with their
# nominal library's values. The drawn copy takes each as mm_NAME.
DEVICES = {
    "sg13_lv_nmos": {"library": "sg13g2_moslv_mod_mismatch.lib", "element": "n.{path}.nsg13_lv_nmos",
                     "values": {"w": None, "l": None, "delvto": 0.0, "factuo": 1.0}},
    "sg13_lv_pmos": {"library": "sg13g2_moslv_mod_mismatch.lib", "element": "n.{path}.nsg13_lv_pmos",
                     "values": {"w": None, "l": None, "delvto": 0.0, "factuo": 1.0}},
    "npn13g2": {"library": "sg13g2_hbt_mod_mismatch.lib", "element": "q.{path}.qnpn13g2",
                "values": {"area": 1.0}},
    "cap_cmim": {"library": "capacitors_mod_mismatch.lib", "element": "c.{path}.c1",
                 "values": {"scale": 1.0}},
    "rppd": {"library": "resistors_mod_mismatch.lib", "element": "n.{path}.nr1",
             "values": {"sw_mman": 0.0, "nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}},
}
STEADY = ("cparasitic",)  # kit cells with no mismatch
SUFFIX = "_drawn"
MEAN = "mean"  # the die with every draw at the kit's mean
# The kit draws rppd's numbers of standard deviations as gauss(1, 1, 1), so their mean is
# one, not zero. Every other draw has its nominal value as its mean.
KIT_MEANS = {"rppd": {"sw_mman": 1.0, "nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}}

# Die deck: every cell once, wired as in the charge runs, held in the reset state
DIE_NODES = ("q1", "q8", "vbank", "i1", "i8", "ife", "iota", "ivcm", "vcm", "vcmp", "x", "y", "out")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(RuntimeError):
    pass


# Headers

def read_header(path):
    """The nominal signoff header of one corner: its text, corner name and supply."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"\*\s*\w+\s*", lines[0]):
        raise MismatchError(f"{path}: the first line does not name the corner")
    corner = lines[0][1:].strip()
    vdd = re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if len(vdd) != 1:
        raise MismatchError(f"{path}: no single '.param vdd=' line")
    for section in MISMATCH_SECTIONS:
        found = re.findall(rf"^\.lib\s+\S*/{re.escape(section)}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MismatchError(f"{path}: no single .lib line for {section}")
        if found[0].endswith("_mismatch"):
            raise MismatchError(f"{path}: {section} is already the mismatch section")
    if len(re.findall(r"^\.option\s.*\bseed=\d+", text, re.M)) != 1:
        raise MismatchError(f"{path}: no single '.option seed=' line")
    return text, corner, float(vdd[0])


def mismatch_header(text, seed):
    """The header with the kit's mismatch sections and the seed, as signoff writes a sample's."""
    if not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed {seed!r} is not a whole number from 1")
    for section in MISMATCH_SECTIONS:
        text = re.sub(rf"^(\.lib\s+\S*/{re.escape(section)}\s+\S+?)\s*$", r"\1_mismatch", text, flags=re.M)
    return re.sub(r"^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.M)


def reference_error(path):
    """error_c as the signoff model_error bench printed it in its command log."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    found = re.findall(rf"^error_c = ({NUMBER})\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MismatchError(f"{path}: error_c printed {len(found)} times, expected once")
    value = float(found[0])
    if not math.isfinite(value):
        raise MismatchError(f"{path}: error_c is not finite")
    return value


# Netlists

def statements(text):
    """Statements of a SPICE text with their '+' lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise MismatchError("a '+' line continues nothing")
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def instance(statement):
    """Name, nodes, subcircuit and parameter fields of an X line."""
    fields = statement.split()
    if "=" in fields or any(field.startswith("=") or field.endswith("=") for field in fields):
        raise MismatchError(f"parameters with spaces around '=' are not read: {statement}")
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise MismatchError(f"instance with no subcircuit: {statement}")
    parameters = fields[1 + len(names):]
    if any("=" not in field for field in parameters):
        raise MismatchError(f"a node follows a parameter: {statement}")
    return fields[0], names[:-1], names[-1], parameters


def subcircuits(text):
    """Subcircuits of a netlist as {lower name: (header, [statements])}."""
    cells = {}
    current = None
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {current} holds another")
            current = statement.split()[1].lower()
            if current in cells:
                raise MismatchError(f"subcircuit {current} is defined twice")
            cells[current] = (statement, [])
        elif word == ".ends":
            if current is None:
                raise MismatchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(statement)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return cells


def die_cells(cells, instances):
    """The die deck's instances of the netlist's top cells, each of which it must hold exactly once."""
    used = set()
    for _, body in cells.values():
        for statement in body:
            if statement[0] in "xX":
                used.add(instance(statement)[2].lower())
    tops = [cell for cell in cells if cell not in used]
    dies = {name: cell for name, cell in instances.items() if cell in tops}
    for cell in tops:
        count = list(dies.values()).count(cell)
        if count != 1:
            raise MismatchError(f"the die deck holds {count} instances of the top cell {cell}, expected one")
    return dies


def die_devices(cells, tops):
    """(path, kit subcircuit) of every device that draws mismatch, under the die's top instances."""
    devices = []

    def walk(cell, path, trail):
        for statement in cells[cell][1]:
            if statement[0] not in "xX":
                continue
            name, _, model, _ = instance(statement)
            key = model.lower()
            where = f"{path}.{name.lower()}"
            if key in DEVICES:
                devices.append((where, key))
            elif key in cells:
                if key in trail:
                    raise MismatchError(f"subcircuit {key} instantiates itself")
                walk(key, where, trail + (key,))
            elif key not in STEADY:
                raise MismatchError(f"{where}: kit cell {model} is not known to draw or not draw mismatch")

    for name, cell in tops.items():
        if cell not in cells:
            raise MismatchError(f"the die deck's {name} is a {cell}, which the netlist lacks")
        walk(cell, name, (cell,))
    return devices


def value_names(devices):
    """The ngspice names of every drawn value, as {path: {value: '@element[value]'}}."""
    return {path: {name: f"@{DEVICES[kind]['element'].format(path=path)}[{name}]" for name in DEVICES[kind]["values"]}
            for path, kind in devices}


def draws(text, devices, source):
    """{path: {value: number}} for every device, from the values that the die deck printed."""
    names = value_names(devices)
    printed = model_blocks.parse_named(text, [name for values in names.values() for name in values.values()],
                                       source)
    return {path: {value: printed[name] for value, name in values.items()} for path, values in names.items()}


def drawn_library(models):
    """The kit's mismatch subcircuits renamed with SUFFIX, each random draw an instance parameter."""
    models = Path(models)
    blocks = []
    for kind, device in DEVICES.items():
        path = models / device["library"]
        if not path.is_file():
            raise MismatchError(f"{path}: no such file")
        text = path.read_text(errors="replace")
        match = re.search(rf"^\.subckt\s+{kind}\s[^\n]*\n.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
        if not match:
            raise MismatchError(f"{path}: no subcircuit {kind}")
        block = match.group(0)
        first, rest = block.split("\n", 1)
        defaults = " ".join(f"mm_{name}={0 if nominal is None else nominal:g}"
                            for name, nominal in device["values"].items())
        first = re.sub(rf"^\.subckt\s+{kind}\b", f".subckt {kind}{SUFFIX}", first, flags=re.I) + " " + defaults

        # each drawn value from its instance parameter
        count = 0
        for name in device["values"]:
            if name == "sw_mman":
                rest, hits = re.subn(r"\bsw_mman=1\b", "sw_mman='mm_sw_mman'", rest)
            elif name == "area":
                rest, hits = re.subn(r"^\.param\s+qarea='agauss\([^']*\)'", ".param qarea='mm_area'", rest,
                                     flags=re.M)
            elif name == "scale":
                rest = re.sub(r"^\.param\s+cap_carea_mm='agauss\([^']*\)'\s*$", "", rest, flags=re.M)
                rest, hits = re.subn(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", "scale='mm_scale'",
                                     rest)
            else:
                rest, hits = re.subn(rf"\b{name}='a?gauss\([^']*\)'", f"{name}='mm_{name}'", rest)
            if hits == 0:
                raise MismatchError(f"{path}: {kind} has no draw of {name} in the expected form")
            count += hits
        if re.search(r"\ba?gauss\(|cap_carea_mm", rest):
            raise MismatchError(f"{path}: {kind} keeps a random draw that is not read")
        rest = re.sub(r"^(\s*\.include\s+)(\S+)", lambda m: m.group(1) + str(models / m.group(2)), rest, flags=re.M)
        blocks.append(f"* {kind} from {device['library']}, {count} draws as parameters\n{first}\n{rest}\n")
    return "".join(blocks)


def format_value(value):
    return repr(float(value))


def sample_netlist(text, tops, values, library):
    """The netlist with the die's cells uniquified and every device on the drawn library with its values."""
    cells = subcircuits(text)
    written = []

    def emit(cell, name, path):
        header = cells[cell][0].split()
        header[1] = name
        body = [" ".join(header)]
        for statement in cells[cell][1]:
            if statement[0] not in "xX":
                body.append(statement)
                continue
            instance_name, nodes, model, parameters = instance(statement)
            key = model.lower()
            where = f"{path}.{instance_name.lower()}"
            if key in DEVICES:
                if set(values.get(where, ())) != set(DEVICES[key]["values"]):
                    raise MismatchError(f"{where}: no drawn values for this {key}")
                drawn = " ".join(f"mm_{value}={format_value(number)}" for value, number in values[where].items())
                body.append(" ".join([instance_name, *nodes, key + SUFFIX, *parameters, drawn]))
            elif key in cells:
                unique = f"{key}__{where.replace('.', '_')}"
                emit(key, unique, where)
                body.append(" ".join([instance_name, *nodes, unique, *parameters]))
            else:
                body.append(statement)
        body.append(f".ends {name}")
        written.append("\n".join(body))

    for name, cell in tops.items():
        emit(cell, cells[cell][0].split()[1], name)

    # other subcircuits as they were, for the benches' own loads
    rewritten = set(tops.values())
    kept = [f"{header}\n" + "".join(statement + "\n" for statement in body) + ".ends"
            for key, (header, body) in cells.items() if key not in rewritten]
    top_level = [statement for statement in statements(text) if statement.split()[0].lower() in (".param", ".model")]
    return ("* Drawn copies of the kit's mismatch subcircuits\n" + library + "\n* Cells of the die\n"
            + "\n\n".join(kept + written) + "\n" + "".join(line + "\n" for line in top_level))


def circuit_instances():
    """{instance: cell} of the integrator circuit, which the die deck uses."""
    instances = {}
    for statement in statements((model_blocks.DECKS / model_blocks.CIRCUIT).read_text()):
        if statement[0] in "xX":
            name, _, model, _ = instance(statement)
            instances[name.lower()] = model.lower()
    return instances


def die_deck(folder, header, netlist, vdd, devices=()):
    """Write the die deck: the integrator circuit in its reset state at the default code, printing
    its operating point and the drawn values of devices."""
    controls = "".join(f"v{name} {name} 0 dc {vdd if level else 0}\n"
                       for name, level in model_blocks.RESET_LEVELS.items())
    prints = "".join(f"print {name}\n" for values in value_names(devices).values() for name in values.values())
    nodes = " ".join(f"v({node})" for node in DIE_NODES)
    deck = (f"* Die of one sample, wired as in the charge runs\n.include {header}\n.include {netlist}\n"
            f".param code={trim.DEFAULT_CODE}\n.include {model_blocks.DECKS / model_blocks.CIRCUIT}\n{controls}"
            f".option reltol=1e-6 vntol=1e-9\n.control\nset numdgt=15\nop\nprint {nodes}\n{prints}.endc\n.end\n")
    path = Path(folder) / "die.sp"
    path.write_text(deck)
    return path


def block_draws(folder, header, cells_path, devices, run_deck):
    """What the fe_sweep block deck draws for the devices of the front-end core at the header's seed."""
    lines = (model_blocks.DECKS / "fe_sweep.sp").read_text().splitlines()
    if ".control" not in lines:
        raise MismatchError("fe_sweep.sp has no .control line")
    core = [(path, kind) for path, kind in devices if path.startswith("xcore.")]
    if not core:
        raise MismatchError("the die has no devices under xcore")
    prints = [f"print {name}" for values in value_names(core).values() for name in values.values()]
    deck = [lines[0], f".include {header}", f".include {cells_path}", f".param code={trim.DEFAULT_CODE}",
            *lines[1:lines.index(".control")], ".control", "set numdgt=15", "op", *prints, ".endc", ".end"]
    path = Path(folder) / "fe_sweep_draws.sp"
    path.write_text("\n".join(deck) + "\n")
    text, _ = run_deck(path)
    return draws(text, core, str(path.with_suffix(".log")))


def divergence(die, block):
    """How many devices draw otherwise in the block deck than on the die, and the first that does."""
    differing = [path for path in block
                 if any(abs(block[path][name] - die[path][name]) > 1e-12 * max(1.0, abs(die[path][name]))
                        for name in block[path])]
    example = None
    for path in differing:
        name = "delvto" if "delvto" in die[path] else next(iter(die[path]))
        example = {"path": path, "value": name, "die": die[path][name], "block": block[path][name]}
        break
    return {"devices": len(block), "differing": len(differing), "example": example}


def shorter_steps(text):
    """The deck with the largest step of every tran line cut to RETRY_STEP, and how many it cut."""
    pattern = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$", re.M)
    return pattern.subn(lambda match: match.group(1) + RETRY_STEP, text)


def retried(run_deck, retries):
    """run_deck that runs a deck once more with shorter steps after timestep too small, counting in retries."""
    def run(deck):
        try:
            return run_deck(deck)
        except model_blocks.BlockError as error:
            if "timestep too small" not in str(error).lower():
                raise
            deck = Path(deck)
            text, count = shorter_steps(deck.read_text())
            if count == 0:
                raise
            deck.with_suffix(".log").rename(deck.with_suffix(".timestep.log"))
            deck.write_text(text)
            retries.append(str(deck))
            print(f"mismatch: {deck} stopped with timestep too small; once more with steps of {RETRY_STEP} at most",
                  flush=True)
            return run_deck(deck)
    return run


def operating_point(text, source):
    names = [f"v({node})" for node in DIE_NODES]
    return model_blocks.parse_named(text, names, source)


# One sample

class Printer:
    """Standard output that sends each sample thread's lines to its own log."""

    def __init__(self, stream):
        self.stream = stream
        self.logs = {}

    def write(self, text):
        return self.logs.get(threading.get_ident(), self.stream).write(text)

    def flush(self):
        self.logs.get(threading.get_ident(), self.stream).flush()


def name_of(seed):
    return "nominal" if seed is None else "kit mean die" if seed == MEAN else f"sample {seed}"


def folder_of(seed):
    return "nominal" if seed is None else MEAN if seed == MEAN else f"sample_{seed}"


def run_sample(seed, folder, header_text, cells_path, corner, vdd, library, run_deck, say):
    """Draw one die, check its netlist against the mismatch run, and run the trim and error on it."""
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    label = name_of(seed)
    sampled = isinstance(seed, int)

    # read the die's draws from one run of the whole netlist
    drawing = folder / "header_drawing.spice"
    drawing.write_text(mismatch_header(header_text, seed) if sampled else header_text)
    nominal = folder / "header.spice"
    nominal.write_text(header_text)
    cells_text = Path(cells_path).read_text()
    cells = subcircuits(cells_text)
    dies = die_cells(cells, circuit_instances())
    devices = die_devices(cells, dies)
    (folder / "draw").mkdir(exist_ok=True)
    deck = die_deck(folder / "draw", drawing, cells_path, vdd, devices)
    text, _ = run_deck(deck)
    drawn_op = operating_point(text, str(deck.with_suffix(".log")))
    values = draws(text, devices, str(deck.with_suffix(".log")))
    if seed == MEAN:
        for path, kind in devices:
            values[path].update(KIT_MEANS.get(kind, {}))
    netlist = folder / "cells_sample.spice"
    netlist.write_text(f"* Netlist of {label}, generated by bench/mismatch.py from {cells_path}\n"
                       + sample_netlist(cells_text, dies, values, library))

    # the sample netlist on the nominal library must give the same operating point
    (folder / "check").mkdir(exist_ok=True)
    deck = die_deck(folder / "check", nominal, netlist, vdd)
    text, _ = run_deck(deck)
    check_op = operating_point(text, str(deck.with_suffix(".log")))
    die_difference = max(abs(drawn_op[name] - check_op[name]) for name in drawn_op)
    if seed == MEAN:
        say(f"{label}: the kit's mean draws move the operating point by {die_difference * 1e3:.3f} mV at most")
    else:
        say(f"{label}: {len(devices)} devices drawn; the sample netlist meets the drawing run within "
            f"{die_difference * 1e9:.3f} nV at the operating point")
    if die_difference > DIE_LIMIT and seed != MEAN:
        raise MismatchError(f"{label}: the sample netlist misses the drawing run by {die_difference * 1e6:.3f} uV "
                            f"(see {folder}/draw and {folder}/check)")

    # the fe_sweep deck at the same seed draws the core's devices otherwise
    spread = None
    if sampled:
        (folder / "block").mkdir(exist_ok=True)
        spread = divergence(values, block_draws(folder / "block", drawing, cells_path, devices, run_deck))
        say(f"{label}: the fe_sweep deck at seed {seed} draws {spread['differing']} of the {spread['devices']} "
            f"fe_core devices otherwise than the die")

    outcome = model_error.trimmed_error(folder, nominal, netlist, corner, vdd)
    outcome.update({"seed": seed, "devices": len(devices), "die_difference": die_difference, "op": drawn_op,
                    "divergence": spread, "minutes": (time.monotonic() - start) / 60})
    lines = ["temp_c,reading_c,error_c"] + [f"{row['temp_c']:.1f},{row['reading_c']:.4f},{row['error_c']:.4f}"
                                             for row in outcome["rows"]]
    (folder / "error.csv").write_text("\n".join(lines) + "\n")
    return outcome


# Statistics and report

def trimmed_limit(path=LIMITS):
    """The specification's largest error after trim, from the locked limits."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == ROW]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "C":
        raise MismatchError(f"{path}: no single row {ROW} with a max in C")
    return float(rows[0]["max"])


def summary(errors):
    """Mean, standard deviation (n - 1) and mean + 3 sigma of error_c over the samples."""
    errors = list(errors)
    if len(errors) < 2:
        raise MismatchError(f"{len(errors)} samples, statistics need two or more")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in errors):
        raise MismatchError("an error_c is not a finite number")
    mean = statistics.fmean(errors)
    sigma = statistics.stdev(errors)
    return {"mean": mean, "sigma": sigma, "three_sigma": mean + 3 * sigma}


def reflow(lines, width=100):
    """Join and wrap each prose paragraph; tables, headings, lists and comments stay as they are."""
    paragraphs, group = [], []
    for line in lines + [""]:
        if line:
            group.append(line)
            continue
        if group:
            kept = any(set(item) <= {"=", "-", " "} or item.startswith(("- ", "..")) for item in group)
            paragraphs.append("\n".join(group) if kept else
                              textwrap.fill(" ".join(group), width, break_long_words=False, break_on_hyphens=False))
        group = []
    return "\n\n".join(paragraphs) + "\n"


def report(outcomes, failed, nominal, reference, stats, minutes, source, command, samples, mean=None,
           mean_command=None, limit=None, jobs=SLOTS):
    """Text of doc/mismatch.rst."""
    title = "Mismatch of the trimmed error"
    rows = [("Seed", "Trim code", "At 30 C before trim (C)", "error_c after trim (C)", "Die check (nV)",
             "fe_sweep draws otherwise", "Retries")]
    for outcome in outcomes:
        code = f"{outcome['code']}{' (end)' if outcome['beyond'] else ''}"
        spread = outcome["divergence"]
        rows.append((str(outcome["seed"]), code, f"{outcome['measured']:+.3f}", f"{outcome['error_c']:.3f}",
                     f"{outcome['die_difference'] * 1e9:.2f}", f"{spread['differing']} of {spread['devices']}",
                     str(len(outcome["retries"]))))
    for entry in failed:
        rows.append((str(entry["seed"]), "failed", "", "", "", "", ""))
    rows[1:] = sorted(rows[1:], key=lambda row: int(row[0]))
    # how the error after trim goes with the error before it
    trend_lines = []
    try:
        trend = statistics.correlation([outcome["measured"] for outcome in outcomes],
                                       [outcome["error_c"] for outcome in outcomes])
    except statistics.StatisticsError:
        trend = None
    places = sorted({max(outcome["rows"], key=lambda row: abs(row["error_c"]))["temp_c"]
                     for outcome in outcomes if outcome.get("rows")})
    if trend is not None and places:
        names = [f"{place:g}" for place in places]
        where = (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]) + " C"
        trend_lines = ["", f"The error after trim follows the reading error before trim, with a correlation of "
                       f"{trend:+.2f}", f"over the samples. The largest errors lie at {where}."]
    verdict = ""
    if limit is not None:
        verdict = (f", above the {limit:g} C that the specification allows after trim" if stats["three_sigma"] > limit
                   else f", within the {limit:g} C that the specification allows after trim")
    first = outcomes[0]
    example = first["divergence"]["example"]
    if example is None:
        instance_text = (f"At seed {first['seed']} the fe_sweep block deck gave every fe_core device the die's "
                         "draw, which this sample does not rely on.")
    else:
        scale, unit = (1e6, " uV") if example["value"] == "delvto" else (1.0, "")
        instance_text = (f"At seed {first['seed']}, for example, the fe_sweep block deck gives {example['path']} a "
                         f"{example['value']} of {example['block'] * scale:.4g}{unit}, and the die deck gives it "
                         f"{example['die'] * scale:.4g}{unit}.")
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    table += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    table.append(rule)

    lines = [
        ".. Generated by bench/mismatch.py (make mismatch) from the runs below. Do not edit.",
        f".. Run: {command}, {samples} samples at {CORNER}, {minutes:.1f} minutes.",
        *([f".. Kit mean die: {mean_command}."] if mean is not None and mean_command != command else []),
        "",
        title,
        "=" * len(title),
        "",
        "Random mismatch adds a term to the error that the one-point trim at 30 C cannot remove. Each",
        "sample below is one die at the typical corner. Every device of the front end (PMOS bank, trim",
        "DAC, npn13G2 units), of the integrator (Cd, Cv and Cint), of the OTA, the comparator, the bias",
        "and the VCM cell takes one draw of the kit's mismatch models, and every block run of the",
        "sample sees that same draw. The trim and the error are computed as in the model_error bench:",
        f"block runs at the default code, one conversion of {model_error.CYCLES} cycles at 30 C in the model,",
        "the trim code from the committed trim table, the front-end sweep again at that code and a",
        "conversion every 5 C from -40 to 125 C. error_c is the largest absolute error after trim.",
        "",
        "Results",
        "-------",
        "",
        f"The samples were run by ``{command}`` on the netlist and header of the",
        f"signoff run in ``{source}``, with seeds 1 to {samples}. The run took {minutes:.1f} minutes",
        f"of wall time with at most {jobs} simulations at once.",
        "",
        *table,
        "",
        "A trim code marked (end) means that the reading at 30 C lay beyond the trim range.",
        "",
        f"Over the {len(outcomes)} samples error_c has a mean of {stats['mean']:.3f} C and a standard deviation",
        f"of {stats['sigma']:.3f} C (n - 1), so mean + 3 sigma is {stats['three_sigma']:.3f} C{verdict}. Note that",
        f"the sigma of {len(outcomes)} samples is itself uncertain by about a quarter, and that error_c is a",
        "largest absolute value, whose spread is not Gaussian. Take the 3 sigma figure as an estimate.",
        "Readings are whole counts of the 16384-cycle conversion, about 0.04 C apart at 125 C, so two",
        "samples can share an error_c exactly.",
        *trend_lines,
        "",

        "A block run that stops with timestep too small (the comparator's latch resolving a level",
        f"close to its threshold can do this) is run once more with its largest transient step cut",
        "from 10 ns to 1 ns, and the column Retries counts these runs. A second stop fails the",
        "sample. The log of the stopped run is kept next to the deck as its .timestep.log.",
        "",
    ]
    retried_runs = [f"{outcome['seed']}: {', '.join(outcome['retries'])}" for outcome in outcomes
                    if outcome["retries"]]
    if retried_runs:
        lines += ["The runs that were retried, by seed, were:", ""]
        lines += [f"- Seed {entry}" for entry in retried_runs]
        lines.append("")
    if failed:
        lines += [f"{len(failed)} of the {samples} samples did not finish, and the statistics above leave them "
                  "out. A die",
                  "that fails a block run may well be among the worst, so the figures can read low. The",
                  "failures were:", ""]
        lines += [f"- Seed {entry['seed']}: {entry['error']}" for entry in failed]
        lines.append("")
    if nominal is not None:
        lines += [
            f"The same script without mismatch gave error_c = {nominal['error_c']:.4f} C at trim code "
            f"{nominal['code']},",
            f"against {reference:.4f} C from the signoff model_error bench at {CORNER} in the same folder.",
            "",
        ]
    if mean is not None:
        apart = "" if mean_command == command else f", run apart by ``{mean_command}``"
        lines += [
            "The die with every draw at the kit's mean differs from the nominal one only in its rppd",
            f"resistors (see the note below). It gave error_c = {mean['error_c']:.4f} C at trim code {mean['code']}, "
            f"with {mean['measured']:+.3f} C",
            f"at 30 C before trim{apart}.",
            "",
        ]
    lines += [
        "How a sample is drawn",
        "---------------------",
        "",
        "The kit draws mismatch while ngspice expands the netlist. Every MOS wrapper draws w, l, delvto",
        "and factuo, every npn13G2 draws an area factor with a sigma of 10 %, every cap_cmim an area",
        "factor with a sigma of 1 % over the square root of its area in square micrometres, and every",
        "rppd draws three numbers of standard deviations. All draws come from one sequence in the",
        "order of the expanded elements. A device therefore gets another draw in a deck with other",
        "devices before it, even at the same seed. Each sample runs the fe_sweep block deck with the",
        "mismatch sections at its seed once, and the column fe_sweep draws otherwise counts the",
        "fe_core devices that it draws otherwise than the die.",
        instance_text,
        "Sampling each block deck through the mismatch libraries would mix several dies.",
        "",
        "Each sample is therefore drawn once. The die deck holds every cell once, wired as in the charge",
        "runs and held in the reset state. It is run with the kit's mismatch sections and the sample's",
        "seed, exactly as signoff writes a sampled header, and it prints the drawn values of every",
        "device. The sample netlist carries these values on copies of the kit's mismatch subcircuits",
        "in which every random draw is an instance parameter, and it runs on the nominal header. A",
        "subcircuit used more than once in a cell (the comparator's NOR gates) gets one copy for each",
        "use. Every block deck of the sample includes this netlist, so a deck that instantiates the",
        "cells three times (the OTA gain runs) still sees one die.",
        "",
        "Before a sample is used, the die deck is run again on the sample netlist with the nominal",
        "header. Its operating point (Q1, Q8, VBANK, the bias and VCM nodes, X, Y and the OTA output)",
        f"must match the drawing run within {DIE_LIMIT * 1e6:g} uV. The column Die check gives the largest",
        "difference. The bench loads of the decks (kit buffers and inverters) stay nominal.",
        "",
        "Note that the kit's rppd mismatch draws nsmm_rsh, nsmm_w and nsmm_l as gauss(1, 1, 1), with a",
        "mean of one standard deviation instead of zero. The poly resistors of every sample are",
        "therefore offset by one mismatch sigma in sheet resistance, width and length, besides their",
        "random part. The samples keep this offset as the kit gives it.",
        "",
    ]
    return reflow(lines)


def write_report(record, doc):
    """Write the report from a run's summary; return the statistics."""
    try:
        samples = record["samples"]
        for outcome in samples:
            for key in ("seed", "code", "beyond", "measured", "error_c", "die_difference", "divergence", "retries"):
                if key not in outcome:
                    raise MismatchError(f"summary: a sample has no {key}")
        failed = record["failed"]
        for entry in failed:
            if not isinstance(entry.get("seed"), int) or not isinstance(entry.get("error"), str):
                raise MismatchError("summary: a failed sample has no seed or error")
        stats = summary(outcome["error_c"] for outcome in samples)
        text = report(samples, failed, record["nominal"], record["reference_error_c"], stats, record["minutes"],
                      record["reference"], record["command"], len(samples) + len(failed), record.get("mean"),
                      record.get("mean_command"), trimmed_limit(), record.get("jobs", SLOTS))
    except (KeyError, TypeError, AttributeError) as error:
        raise MismatchError(f"summary: {error!r} is missing or garbled") from None
    Path(doc).parent.mkdir(parents=True, exist_ok=True)
    Path(doc).write_text(text)
    return stats


def seeds(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if count < 2:
        raise argparse.ArgumentTypeError("at least two samples are needed")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed error of mismatch samples at tt, through the model.")
    parser.add_argument("--reference", type=Path,
                        help="folder of a signoff model_error run at tt (header.spice, cells.spice, command.log)")
    parser.add_argument("--samples", type=seeds, default=SAMPLES, help="samples, with seeds 1 to N")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--jobs", type=int, default=SLOTS, help="ngspice and model runs at once, over every sample")
    parser.add_argument("--doc", type=Path, default=DOC, help="report to write")
    parser.add_argument("--nominal", action=argparse.BooleanOptionalAction, default=True,
                        help="also run the netlist without mismatch and compare it with the reference")
    parser.add_argument("--mean", action=argparse.BooleanOptionalAction, default=True,
                        help="also run the die with every draw at the kit's mean")
    parser.add_argument("--mean-only", action="store_true",
                        help="run only the kit's mean die and add it to the summary.json of an earlier run in --out")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from the summary.json of an earlier run in --out")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.report_only:
        try:
            path = arguments.out / "summary.json"
            if not path.is_file():
                raise MismatchError(f"{path}: no such file")
            try:
                record = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise MismatchError(f"{path}: {error}") from None
            if not isinstance(record, dict):
                raise MismatchError(f"{path}: not a run summary")
            write_report(record, arguments.doc)
        except (MismatchError, OSError) as error:
            print(f"mismatch: {error}", file=sys.stderr)
            return 1
        print(f"mismatch: wrote {arguments.doc} from {path}")
        return 0
    command = "bench/mismatch.py " + " ".join(sys.argv[1:] if argv is None else argv)
    start = time.monotonic()
    printer = Printer(sys.stdout)
    real_stdout = sys.stdout

    def say(text):
        real_stdout.write(f"mismatch: {text}\n")
        real_stdout.flush()

    try:
        if arguments.reference is None:
            raise MismatchError("--reference is needed for a run")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MismatchError("PDK_ROOT is not set")
        header_text, corner, vdd = read_header(arguments.reference / "header.spice")
        if corner != CORNER:
            raise MismatchError(f"{arguments.reference}: the reference is at {corner}, not {CORNER}")
        cells_path = (arguments.reference / "cells.spice").resolve()
        if not cells_path.is_file():
            raise MismatchError(f"{cells_path}: no such file")
        reference = reference_error(arguments.reference / "command.log")

        # ngspice start-up file of the same signoff run (OSDI models, one thread)
        spice = arguments.reference.resolve().parents[2] / "spice"
        if not (spice / ".spiceinit").is_file():
            raise MismatchError(f"{spice}/.spiceinit: no such file")
        os.environ["SPICE_USERINIT_DIR"] = str(spice)
        library = drawn_library(Path(pdk) / MODELS)
        arguments.out.mkdir(parents=True, exist_ok=True)
        say(f"{arguments.samples} samples at {corner}, reference error_c {reference:.4f} C from "
            f"{arguments.reference}")

        # one slot each for ngspice and the model, over every sample
        slots = threading.Semaphore(arguments.jobs)
        real_run_deck = model_blocks.run_deck
        real_convert = model_run.convert

        def limited(deck):
            with slots:
                return real_run_deck(deck)

        retries = []
        run_deck = retried(limited, retries)

        def convert(*args, **kwargs):
            with slots:
                return real_convert(*args, **kwargs)

        model_blocks.run_deck = run_deck
        model_blocks.HEATED_MODELS = ("npn13g2", "npn13g2" + SUFFIX)
        model_run.convert = convert
        sys.stdout = printer

        def job(seed):
            folder = arguments.out / folder_of(seed)
            folder.mkdir(parents=True, exist_ok=True)
            log = open(folder / "run.log", "w")
            printer.logs[threading.get_ident()] = log
            label = name_of(seed)
            say(f"{label}: started, log in {folder / 'run.log'}")
            try:
                outcome = run_sample(seed, folder, header_text, cells_path, corner, vdd, library, run_deck, say)
            finally:
                printer.logs.pop(threading.get_ident(), None)
                log.close()
            outcome["retries"] = [str(Path(deck).relative_to(folder)) for deck in list(retries)
                                  if Path(deck).is_relative_to(folder)]
            (folder / "outcome.json").write_text(json.dumps(outcome, indent=1) + "\n")
            say(f"{label}: trim code {outcome['code']}, {outcome['measured']:+.3f} C at 30 C before trim, "
                f"error_c {outcome['error_c']:.4f} C after, {outcome['minutes']:.1f} minutes")
            return outcome

        order = (([None] if arguments.nominal else []) + ([MEAN] if arguments.mean else [])
                 + list(range(1, arguments.samples + 1)))
        if arguments.mean_only:
            earlier = arguments.out / "summary.json"
            if not earlier.is_file():
                raise MismatchError(f"{earlier}: no such file, so there is no run to add the mean die to")
            earlier_record = json.loads(earlier.read_text())
            if earlier_record.get("reference") != str(arguments.reference):
                raise MismatchError(f"{earlier} was run on another reference")
            order = [MEAN]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            jobs = {seed: pool.submit(job, seed) for seed in order}
            failures = {}
            outcomes = {}
            for seed, future in jobs.items():
                try:
                    outcomes[seed] = future.result()
                except (MismatchError, model_blocks.BlockError, model_run.ModelError, trim.TrimError,
                        transfer.TransferError, OSError, ValueError, KeyError) as error:
                    failures[seed] = str(error)
                    say(f"{name_of(seed)} failed: {error}")
        sys.stdout = real_stdout

        # a failed sample stays in the report and fails the run
        if arguments.mean_only:
            record = earlier_record
            record["mean"], record["mean_command"] = outcomes.get(MEAN), command
        else:
            record = {"command": command, "jobs": arguments.jobs, "reference": str(arguments.reference),
                      "reference_error_c": reference,
                      "minutes": (time.monotonic() - start) / 60, "nominal": outcomes.get(None),
                      "mean": outcomes.get(MEAN), "mean_command": command,
                      "samples": [outcomes[seed] for seed in order if seed in outcomes and isinstance(seed, int)],
                      "failed": [{"seed": seed, "error": failures[seed]} for seed in order
                                 if seed in failures and isinstance(seed, int)]}
        (arguments.out / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
        stats = write_report(record, arguments.doc)
        say(f"wrote {arguments.out / 'summary.json'} and {arguments.doc}")
        print(f"samples_finished = {len(record['samples'])}")
        print(f"samples_failed = {len(record['failed'])}")
        print(f"error_c_mean = {stats['mean']:.6g}")
        print(f"error_c_sigma = {stats['sigma']:.6g}")
        print(f"error_c_3sigma = {stats['three_sigma']:.6g}")
        print(f"run_minutes = {record['minutes']:.4g}")
        problems = [f"{len(failures)} of {len(order)} runs failed"] if failures else []
        nominal = record["nominal"]
        if nominal is not None:
            difference = nominal["error_c"] - reference
            print(f"nominal_error_c = {nominal['error_c']:.6g}")
            print(f"nominal_minus_reference_c = {difference:.6g}")
            if abs(difference) > REFERENCE_LIMIT:
                problems.append(f"the nominal run misses the reference by {difference:+.4f} C, more than "
                                f"{REFERENCE_LIMIT} C")
        if problems:
            raise MismatchError("; ".join(problems))
    except (MismatchError, model_blocks.BlockError, OSError) as error:
        sys.stdout = real_stdout
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
