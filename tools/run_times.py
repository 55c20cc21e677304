#!/usr/bin/env python3
"""Time of each bench in a signoff output folder.

signoff writes one folder a run, spec/BENCH/RUN/, with the deck run.sp written
before ngspice starts and run.log written until it ends (for a command bench,
command.log.cmd and command.log). The time of a run is taken as the last write of
the log less the write of the deck: the wall time of one ngspice thread, which is
its CPU time where no more runs than cores go at once.

    run_times.py build/signoff/seatherm [build/signoff/fe_core ...]

prints, for each folder, every bench and planted fault with its number of runs,
its total and its longest run in seconds, then the folder's total. The time of
DRC, LVS and extraction is not in it: signoff prints that for each check.
"""

import argparse
import sys
from pathlib import Path


class RunTimesError(Exception):
    pass


# Files that a run's folder gets first and last: a deck and its log, or, for a
# command bench, the command line and the command's log
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(run):
    deck, log = next(((run / first, run / last) for first, last in RUN_FILES if (run / first).exists()),
                     (run / "run.sp", run / "run.log"))
    if not log.exists():
        raise RunTimesError(f"{run}: {log.name} is missing")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RunTimesError(f"{run}: run.log is older than run.sp")
    return seconds


def bench_times(folder):
    """{bench: [seconds of each run]} of one signoff output folder.

    Runs of the benches are spec/BENCH/RUN/; a planted fault's runs are
    faults/NAME/run/spec/BENCH/RUN/ and count under "fault NAME". A fault without
    a simulation (a layout fault judged by DRC or LVS) counts the time from its
    first file to its last.
    """
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise RunTimesError(f"{folder}: no spec/ folder, so no simulation ran there")
    times = {}
    for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        if not any((run / first).exists() for first, _ in RUN_FILES):
            raise RunTimesError(f"{run}: neither a deck nor a command line, so not a run that this reads")
        times.setdefault(run.parent.name, []).append(run_seconds(run))
    if not times:
        raise RunTimesError(f"{folder}: spec/ holds no run")
    faults = folder / "faults"
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
        runs = sorted(p for p in fault.glob("run/spec/*/*") if p.is_dir())
        key = f"fault {fault.name}"
        if runs:
            times[key] = [run_seconds(run) for run in runs]
        else:
            stamps = [p.stat().st_mtime for p in fault.rglob("*") if p.is_file()]
            if not stamps:
                raise RunTimesError(f"{fault}: the fault's folder is empty")
            times[key] = [max(stamps) - min(stamps)]
    return times


def table(folder, times):
    lines = [f"{folder}", f"  {'bench':<28} {'runs':>5} {'total (s)':>10} {'longest (s)':>12}"]
    for bench, runs in sorted(times.items(), key=lambda item: -sum(item[1])):
        lines.append(f"  {bench:<28} {len(runs):>5} {sum(runs):>10.0f} {max(runs):>12.0f}")
    total = sum(sum(runs) for runs in times.values())
    lines.append(f"  {'total':<28} {sum(len(r) for r in times.values()):>5} {total:>10.0f}")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff output folders (build/signoff/NAME)")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for folder in args.folders:
            lines, total = table(folder, bench_times(folder))
            grand += total
            print("\n".join(lines))
    except RunTimesError as error:
        print(f"run_times.py: {error}", file=sys.stderr)
        return 1
    print(f"run time in all: {grand:.0f} s ({grand / 60:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
