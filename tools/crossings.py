#!/usr/bin/env python3
"""Crossings run"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

# Shortest bench of each block. Trim and supply keep the temperature of their rows
# (30 C and 27 C), and the other benches run at the crossing's own temperature.
BENCHES = [
    ("bias", "startup", False),
    ("front end", "trim", True),
    ("front end", "supply", True),
    ("front end", "dvbe_codes", False),
    ("front end", "fe_dc", False),
    ("fe_steer", "charge", False),
    ("ota", "loop", False),
    ("ota", "offset", False),
    ("vcm", "vcm", False),
    ("sc_int", "integrator", False),
    ("comparator", "comparator", False),
    ("clkgen", "clkgen", False),
]

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
PRINTED = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW_VALUE = re.compile(r"^(\S+)(?: (\S+))? \(([^)]*)\) at ([^;]+)")


class CrossingsError(Exception):
    pass


def load_config(path, seen=None):
    """Read a signoff configuration with its includes, as one list of tables."""
    path = Path(path)
    seen = seen or set()
    if path in seen:
        raise CrossingsError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from error
    tables = [data]
    if "include" in data:
        tables += load_config(data["include"], seen)
    return tables


def crossings(tables):
    corners = [corner for table in tables[:1] for corner in table.get("corner", [])]
    if not corners:
        raise CrossingsError(f"{CONFIG}: no [[corner]] to run")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"):
            if key not in corner:
                raise CrossingsError(f"{CONFIG}: crossing {corner.get('name', '?')} has no {key}")
    return corners


def rows_by_figure(tables):
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            rows.setdefault((bench, figure), []).append(spec["name"])
    return rows


def parse_figures(text, bench):
    """Figures of each run that signoff sim printed, as {where: [(name, value)]}."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, _, figures = line[len(bench) + 1:].partition(": ")
        pairs = []
        for item in figures.split(", "):
            name, equals, value = item.partition("=")
            if not equals or not name or not value:
                raise CrossingsError(f"{bench} {where}: unreadable figure '{item}'")
            pairs.append((name, value))
        runs[where] = pairs
    return runs


def log_figures(text):
    """Numbers that a run printed as "name = value", repeats shown as a range."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        found.setdefault(match[1], []).append((number, match[2]))
    shown = {}
    for name, values in found.items():
        numbers = [number for number, _ in values]
        if len(set(numbers)) == 1:
            shown[name] = values[-1][1]
        else:
            shown[name] = f"{min(numbers):.6g}..{max(numbers):.6g}"
    return shown


def parse_rows(text):
    """Row verdicts that signoff sim printed, as {row: (status, value, unit, limit, where)}."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        name, status, rest = match.groups()
        value = ROW_VALUE.match(rest)
        if value:
            rows[name] = (status, value[1], value[2] or "", value[3], value[4].strip())
        else:
            rows[name] = (status, rest.strip(), "", "", "")
    return rows


def run(bench, corner, own_temp):
    out = f"{OUT}/{bench}.{corner['name']}"
    # mismatch rows are left out: their samples run at the sign-off corners, not at the crossings
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "-j", "1", "--out", out]
    if not own_temp:
        command += ["--at", f"temp={corner['temp']}"]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    process.stdout.close()

    # wait here rather than in Popen, so that the CPU time of signoff and ngspice is kept
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(text)
    folders = sorted(p.name for p in (ROOT / out / "spec" / bench).glob("*") if p.is_dir())
    logs = {folder: printed_log(ROOT / out / "spec" / bench / folder) for folder in folders}
    return {"bench": bench, "corner": corner["name"], "code": process.returncode, "text": text,
            "folders": folders, "logs": logs, "cpu": cpu}


def printed_log(folder):
    """What a run printed: its deck's log, then that of the bench's post script where it has one."""
    logs = [Path(folder) / name for name in ("run.log", "post.log")]
    return "".join(log.read_text(errors="replace") for log in logs if log.exists())


def cpu_of(result):
    return f"{result['cpu']:.0f}"


def lines_of(result, rows_for):
    """Table lines of one run: every figure, its row and the row's verdict."""
    bench, corner = result["bench"], result["corner"]
    run_name = "/".join([bench] + result["folders"][:1])

    def error(message):
        return [[bench, corner, run_name, "", "", "", f"error: {message[:160]}"]], True

    verdicts = parse_rows(result["text"])
    try:
        runs = parse_figures(result["text"], bench)
    except CrossingsError:
        runs = {}
    if not runs:
        said = [line for line in result["text"].splitlines() if line.startswith(bench + " ")]
        last = [line for line in result["text"].splitlines() if line.strip()][-1:]
        return error(f"exit {result['code']}, " + (said or last or ["no output"])[0])
    missed = [row for row, verdict in verdicts.items() if not verdict[0].startswith("met")]
    if result["code"] != 0 and not missed:
        return error(f"exit {result['code']} with every row met")

    if not result["folders"]:
        return error(f"exit {result['code']}, no run folder")
    lines = []
    for folder in result["folders"]:
        figures = log_figures(result["logs"].get(folder, ""))
        if not figures:
            return error(f"{bench}/{folder} printed no figure")
        for name, value in figures.items():
            judged = [row for row in rows_for.get((bench, name.lower()), []) if row in verdicts]
            value = verdicts[judged[0]][1] if judged else value
            status = "; ".join(verdicts[row][0] for row in judged) or "no row"
            lines.append([bench, corner, f"{bench}/{folder}", name, value, ", ".join(judged), status])
    printed = {row for line in lines for row in line[5].split(", ") if row}
    for row, verdict in verdicts.items():
        if row not in printed:
            lines.append([bench, corner, run_name, "", verdict[1], row, verdict[0]])
    return lines, bool(missed)


def rst_table(header, rows, widths):
    out = [".. csv-table::", f"   :header: {csv_line(header)}", f"   :widths: {', '.join(map(str, widths))}", ""]
    out += [f"   {csv_line(row)}" for row in rows]
    return out


def csv_line(cells):
    return ", ".join('"' + escape(str(cell)).replace('"', '""') + '"' for cell in cells)


def escape(text):
    """Inline markup characters as plain text, so that a run name such as a_temp_-40 is no link."""
    return re.sub(r"([\\_*`|])", r"\\\1", text)


def write_doc(corners, results, rows_for, doc):
    table, failures, cpu_rows, failed_runs = [], 0, [], []
    for result in results:
        lines, failed = lines_of(result, rows_for)
        table += lines
        failures += failed
        cpu_rows.append([result["bench"], result["corner"], cpu_of(result)])
        if failed:
            why = sorted({f"{line[5]} {line[6]}".strip() for line in lines
                          if line[6] != "no row" and not line[6].startswith("met")})
            failed_runs.append(f"- {result['bench']} at {result['corner']}: {'; '.join(why)}")
    text = [
        "Crossings",
        "=========",
        "",
        "The corners of the sign-off configuration put process, passives, supply and",
        "temperature together in three fixed ways. The crossings below pair them in the",
        "other ways that the specification's ranges allow, and each block's shortest bench",
        "runs once at each of them, outside CI. The 128-cycle conversion is left out",
        "because of its run time, and the integrator is represented by its step bench,",
        "which has no row of its own.",
        "",
        "This file is written by ``tools/crossings.py`` (``make crossings``), which runs",
        "``signoff sim tools/crossings.toml BENCH --corner CROSSING --samples 0``, which",
        "leaves the mismatch rows out (their samples run at the sign-off corners). The trim",
        "and supply benches keep the temperature of their rows (30 C and 27 C). Every other bench",
        "runs at the crossing's own temperature. Each verdict is the one that signoff",
        "printed for the row on that run, against the limits of the sign-off configuration.",
        "Do not edit this file by hand.",
        "",
        "Conditions",
        "----------",
        "",
    ]
    text += rst_table(["Crossing", "MOS", "res, cap, hbt", "VDD (V)", "Temperature (C)"],
                      [[c["name"], c["process"], c["res"] if c["res"] == c["cap"] == c["hbt"] else
                        f"{c['res']}, {c['cap']}, {c['hbt']}", c["vdd"], c["temp"]] for c in corners],
                      [20, 10, 20, 10, 15])
    text += ["", "Results", "-------", "",
             f"{len(results)} runs, {failures} with a failed run or a missed row.", ""]
    if failed_runs:
        text += ["These runs failed or missed a row:", ""] + failed_runs + [""]
    text += rst_table(["Bench", "Crossing", "Run", "Figure", "Value", "Row", "Verdict"], table,
                      [10, 12, 22, 18, 14, 14, 14])
    text += ["", "CPU time", "--------", "",
             "CPU seconds of each run, signoff and ngspice together.", ""]
    text += rst_table(["Bench", "Crossing", "CPU (s)"], cpu_rows, [20, 20, 10])
    (ROOT / doc).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / doc).write_text("\n".join(text) + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings")
    parser.add_argument("--jobs", type=int, default=4, help="signoff runs at once, one core each")
    parser.add_argument("--bench", action="append", help="only this bench (a trial, written under build/)")
    parser.add_argument("--crossing", action="append", help="only this crossing (a trial, written under build/)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        tables = load_config(CONFIG)
        corners = crossings(tables)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    rows_for = rows_by_figure(tables)
    known = {bench for _, bench, _ in BENCHES}
    for name in args.bench or []:
        if name not in known:
            parser.error(f"unknown bench {name}")
    for name in args.crossing or []:
        if name not in {corner["name"] for corner in corners}:
            parser.error(f"unknown crossing {name}")
    if args.crossing:
        corners = [corner for corner in corners if corner["name"] in args.crossing]
    jobs = [(bench, corner, own) for corner in corners for _, bench, own in BENCHES
            if not args.bench or bench in args.bench]
    doc = f"{OUT}/crossings.rst" if args.bench or args.crossing else DOC
    print(f"crossings: {len(jobs)} runs, {args.jobs} at a time", flush=True)

    def one(job):
        result = run(*job)
        state = "ran" if result["code"] == 0 else f"ran, signoff exit {result['code']}"
        print(f"crossings: {result['bench']} at {result['corner']} {state}, {cpu_of(result)} s CPU", flush=True)
        return result

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, jobs))
    failures = write_doc(corners, results, rows_for, doc)
    print(f"crossings: wrote {doc}, {failures} of {len(results)} runs failed or missed a row", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
