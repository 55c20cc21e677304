# Extracted netlist for simulation

import argparse
import os
import sys
import tempfile
from pathlib import Path

PARAMETER = "selft=0"
DEVICE = "npn13g2"


class NetlistError(ValueError):
    pass


def statements(lines):
    """Group each line with the '+' lines that continue it."""
    group = []
    for line in lines:
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield group
        group = [line]
    if group:
        yield group


def device_of(group):
    """Name of the subcircuit that an X line instantiates, or None for other lines."""
    tokens = " ".join(line.lstrip("+") for line in group).split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower() if names else None


def terminals_of(group):
    """Nets of an X line, the tokens between its name and its subcircuit."""
    tokens = " ".join(line.lstrip("+") for line in group).split()
    names = [token for token in tokens[1:] if "=" not in token]
    return names[:-1]


def add_selft(text, source="netlist"):
    """Return the netlist with selft=0 on every npn13G2 instance, without the devices whose
    terminals all sit on one net, with the count of each."""
    lines = text.splitlines()
    keywords = [line.split()[0].lower() for line in lines if line.strip()]
    if ".subckt" not in keywords or ".ends" not in keywords:
        raise NetlistError(f"{source}: no .subckt ... .ends block; is this an extracted netlist?")

    output = []
    count = 0
    inert = 0
    for group in statements(lines):
        # Tied-off dummies carry no current and no charge, yet cost a model evaluation in every iteration
        nets = terminals_of(group) if device_of(group) else []
        if len(nets) > 1 and len(set(net.upper() for net in nets)) == 1:
            inert += 1
            continue
        if device_of(group) == DEVICE:
            if any(token.lower().startswith("selft=") for line in group for token in line.split()):
                raise NetlistError(f"{source}: '{group[0].split()[0]}' already sets selft")
            group = group[:-1] + [group[-1].rstrip() + " " + PARAMETER]
            count += 1
        output.extend(group)
    if count == 0:
        raise NetlistError(f"{source}: no npn13G2 instance found outside the tied-off dummies")
    return "\n".join(output) + "\n", count, inert


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy an extracted netlist with selft=0 on each npn13G2, "
                                                 "leaving out devices whose terminals all sit on one net.")
    parser.add_argument("source", nargs="?", default="build/extracted/fe_core.spice")
    parser.add_argument("target", nargs="?", default="build/extracted/fe_core_selft0.spice")
    args = parser.parse_args(argv)

    source = Path(args.source)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file; run 'signoff extract' first")
        text, count, inert = add_selft(source.read_text(), str(source))
    except (NetlistError, UnicodeDecodeError) as error:
        print(f"extracted_selft.py: {error}", file=sys.stderr)
        return 1

    # write through a temporary file, so that a failed run leaves no partial netlist
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)
    print(f"extracted_selft.py: {count} npn13G2 instances with {PARAMETER}, {inert} devices with every terminal "
          f"on one net left out, {source} -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
