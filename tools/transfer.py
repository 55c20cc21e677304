"""Transfer of the seatherm converter.

The reading is T = A*mu + B + C*mu^2, with mu = alpha*dVBE / (VBE + alpha*dVBE)
the fraction of ones in the bitstream. The constants live in design/transfer.spice,
which tools/fit_transfer.py writes and the benches, the model and the datasheet read.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "design" / "transfer.spice"
NAMES = ("alpha", "tr_a", "tr_b", "tr_c")


class TransferError(ValueError):
    pass


def load(path=CONSTANTS):
    """Read alpha, A, B and C from the .param line of a constants file."""
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: no such constants file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            try:
                values[name] = float(value)
            except ValueError:
                raise TransferError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise TransferError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in NAMES}


def mu_of(vbe, dvbe, alpha):
    """Fraction of ones that a front end with this VBE and dVBE gives."""
    if vbe <= 0 or dvbe <= 0:
        raise TransferError(f"VBE {vbe} V and dVBE {dvbe} V must both be positive")
    return alpha * dvbe / (vbe + alpha * dvbe)


def reading(mu, constants):
    """Temperature in C for a fraction of ones."""
    return constants["tr_a"] * mu + constants["tr_b"] + constants["tr_c"] * mu * mu


def mu_of_count(count, cycles):
    """Estimate of mu from a first-order incremental count.

    The residue of a count started from a zero state lies in [-mu, 1 - mu) counts,
    so the centred estimate is (COUNT - 0.5) / (N - 1).
    """
    if cycles < 2 or not 0 <= count <= cycles:
        raise TransferError(f"count {count} of {cycles} cycles is out of range")
    return (count - 0.5) / (cycles - 1)


def reading_of_count(count, cycles, constants):
    return reading(mu_of_count(count, cycles), constants)
