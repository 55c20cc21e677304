#!/usr/bin/env python3
"""Error after a one-point trim at 30 C, from the model with the block runs of one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import model_blocks  # noqa: E402
import model_run  # noqa: E402
import transfer  # noqa: E402
import trim  # noqa: E402

CYCLES = 16384
TEMPERATURES = [float(t) for t in range(-40, 126, 5)]
# No two more than 20 C apart above 60 C, where junction leakage doubles about every 10 C
CHARGE_TEMPERATURES = [-40.0, 0.0, 45.0, 65.0, 85.0, 105.0, 125.0]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


class BenchError(RuntimeError):
    pass


def reading_of(result, constants):
    return transfer.reading_of_count(result["count"], result["cycles"], constants)


def trimmed_params(default, table, code, path):
    """The default-code file with the temperature table swept at the trimmed code."""
    params = dict(default)
    params["temp_code"] = code
    params["temperature"] = table
    model_blocks.write_params(path, params)
    return path


def table_deviation(params, constants):
    """Largest difference between this run's predicted shifts and the committed trim table, in C."""
    codes = params["codes"]
    fresh = trim.shifts_of([row["vbe_v"] for row in codes], [row["dvbe_v"] for row in codes], constants)
    committed = trim.read_table()
    return max(abs(a - b) for a, b in zip(fresh, committed))


def trimmed_error(folder, header, netlist, corner, vdd):
    """Block runs, trim at 30 C and the model's conversions over the range, in folder."""
    folder = Path(folder)
    constants = transfer.load()
    table = trim.read_table()

    # block runs at the default code
    print(f"model_error: block runs at {corner}, code {trim.DEFAULT_CODE}", flush=True)
    default_path = model_blocks.run_blocks(folder / "default", header, netlist, corner, vdd, trim.DEFAULT_CODE,
                                           CHARGE_TEMPERATURES, codes=True)
    default = model_blocks.read_params(default_path)

    # one reading at 30 C and the code that the trim table gives for it
    start = model_blocks.children_cpu()
    first = model_run.convert(folder / "model", default_path, corner, [(trim.TRIM_TEMP, trim.DEFAULT_CODE, CYCLES)],
                              heat=True, label="trim")[0]
    model_cpu = model_blocks.children_cpu() - start
    measured = reading_of(first, constants) - trim.TRIM_TEMP
    code, beyond = trim.choose(table, measured)
    print(f"model_error: reading at 30 C {measured:+.3f} C off at code {trim.DEFAULT_CODE}, trim code {code}"
          f"{' (beyond the trim range)' if beyond else ''}", flush=True)

    # the temperature sweep again at the trimmed code
    params_path = default_path
    if code != trim.DEFAULT_CODE:
        table_at_code = model_blocks.sweep_table(folder / "trimmed", header, netlist, code)
        params_path = trimmed_params(default, table_at_code, code, folder / "params_trimmed.txt")

    # convert over the range at that code
    start = model_blocks.children_cpu()
    results = model_run.convert(folder / "model", params_path, corner, [(t, code, CYCLES) for t in TEMPERATURES],
                                heat=True, label="sweep")
    model_cpu += model_blocks.children_cpu() - start
    print(f"model_error: {len(TEMPERATURES) + 1} model conversions of {CYCLES} cycles took {model_cpu:.1f} s of CPU",
          flush=True)
    deviation = table_deviation(default, constants)

    rows = []
    for result in results:
        reading = reading_of(result, constants)
        rows.append({"temp_c": result["temp_c"], "count": result["count"], "reading_c": reading,
                     "error_c": reading - result["temp_c"]})
    return {"code": code, "beyond": beyond, "measured": measured, "deviation": deviation, "rows": rows,
            "error_c": max(abs(row["error_c"]) for row in rows)}


def main():
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set (run it through signoff)")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        outcome = trimmed_error(folder, header, netlist, corner, vdd)
    except (BenchError, model_run.ModelError, model_blocks.BlockError, trim.TrimError, transfer.TransferError,
            ValueError, KeyError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1

    lines = ["temp_c,reading_c,error_c"]
    for row in outcome["rows"]:
        lines.append(f"{row['temp_c']:.1f},{row['reading_c']:.4f},{row['error_c']:.4f}")
        print(f"model_error: {row['temp_c']:6.1f} C  count {row['count']:5d}  reading {row['reading_c']:8.3f} C  "
              f"error {row['error_c']:+.3f} C")
    (folder / "error.csv").write_text("\n".join(lines) + "\n")

    print(f"trim_code = {outcome['code']}")
    print(f"beyond_trim_range = {1 if outcome['beyond'] else 0}")
    print(f"untrimmed_error_30_c = {outcome['measured']:.6g}")
    print(f"trim_table_dev_c = {outcome['deviation']:.6g}")
    print(f"error_c = {outcome['error_c']:.6g}")
    print(f"cpu_s = {model_blocks.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
