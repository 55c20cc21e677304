#!/usr/bin/env python3
"""Gradient residue of the front-end core."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import transfer  # noqa: E402

# Thermal conductivity of silicon near room temperature, 148 W/(m K), from "The Art of
# Analog IC Design", Chapter 27 "Matching in Layout", Section 27.2 (Thermal gradients)
K_SILICON = 148e-6  # W/(um K)

POWER = 0.1  # W
DISTANCE = 200.0  # um
ANGLE_STEP = 0.1  # deg

ACTIVE_GROUPS = ("I1", "I8", "Q1", "Q8")
DUMMY = "dummy"

# Kit layers as (GDS layer, datatype), from the layer definitions of the SG13G2 KLayout
# DRC deck (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_DATATYPES = (0, 2, 25)

SENSITIVITIES = {
    "vbe_v": "VBE of the ring (Q8) at its operating point",
    "dvbe_v": "dVBE of the centre (Q1)",
    "ratio": "current ratio I8/I1 of the bank",
    "vbe_tc_v_per_k": "dVBE/dT of the ring at fixed current",
    "dvbe_tc_v_per_k": "d(dVBE)/dT of the centre at fixed currents",
    "i1_tc_per_k": "relative temperature coefficient of the I1 unit current",
    "i8_tc_per_k": "relative temperature coefficient of the I8 unit currents",
}


class GradientError(ValueError):
    pass


@dataclass
class Unit:
    name: str
    group: str
    x: float
    y: float


# placement files

def read_placement(path):
    """Units from a text file with lines 'name group x_um y_um'; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such placement file")
    units = []
    names = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 4:
            raise GradientError(f"{path}:{number}: expected 'name group x y', got {line.strip()!r}")
        name, group, x, y = fields
        try:
            x, y = float(x), float(y)
        except ValueError:
            raise GradientError(f"{path}:{number}: position {fields[2]} {fields[3]} is not a number") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise GradientError(f"{path}:{number}: position {fields[2]} {fields[3]} is not finite")
        if name in names:
            raise GradientError(f"{path}:{number}: unit {name} is listed twice")
        names.add(name)
        units.append(Unit(name, group, x, y))
    if not units:
        raise GradientError(f"{path}: no units")
    return units


def read_layout(path, cell=None):
    """Units of a placement file, or of a GDS or OASIS layout."""
    if Path(path).suffix.lower() in (".gds", ".gds2", ".gz", ".oas"):
        return read_gds(path, cell)
    return read_placement(path)


# layout recognition

def polygon_centroid(polygon):
    """Area and centroid of a klayout polygon, holes included."""
    area = sx = sy = 0.0
    for piece in polygon.decompose_trapezoids():
        points = [(p.x, p.y) for p in piece.each_point()]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross
            sx += (x0 + x1) * cross
            sy += (y0 + y1) * cross
    if area == 0:
        raise GradientError("a shape of zero area")
    return abs(area) / 2, sx / (3 * area), sy / (3 * area)


def inner_point(polygon):
    box = polygon.bbox()
    centre = box.center()
    if polygon.inside(centre):
        return centre
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def weighted_centre(polygons, dbu):
    total = sx = sy = 0.0
    for polygon in polygons:
        area, x, y = polygon_centroid(polygon)
        total += area
        sx += area * x
        sy += area * y
    return sx / total * dbu, sy / total * dbu


def net_name(net):
    if net is None:
        return None
    return (net.name or net.expanded_name()).upper()


def read_gds(path, cell=None):
    """Units recognised in a drawn layout, grouped by the labelled nets they connect to.

    A PMOS unit is an Activ island under pSD in NWell with its gates (GatPoly over it);
    its position is the area-weighted centre of its gates. An npn unit is a TRANS marker
    with its emitter windows (EmWind); its position is the centre of its emitters. Its
    collector is the Activ inside the marker and its base the nSD:block there, as the
    kit's LVS deck derives them.
    """
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GradientError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise GradientError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GradientError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    def texts(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Texts()
        return db.Texts(top.begin_shapes_rec(index))

    # derive the device layers
    activ = region(ACTIV)
    poly = region(GATPOLY)
    nwell = region(NWELL)
    pactiv = activ & region(PSD) & nwell
    gates = pactiv & poly
    diffusion = pactiv - poly
    emitters = region(EMWIND)
    markers = region(TRANS)
    collectors = activ & markers
    bases = region(NSD_BLOCK) & markers

    # connect the nets up to the labelled ports
    l2n = db.LayoutToNetlist(top.name, dbu)
    named = {}
    for name, shapes in (("poly", poly), ("diffusion", diffusion), ("cont", region(CONT)), ("emwind", emitters),
                         ("collector", collectors), ("base", bases)):
        l2n.register(shapes, name)
        named[name] = shapes
    metals = []
    for number, spec in enumerate(METALS):
        shapes = region(spec)
        l2n.register(shapes, f"metal{number}")
        metals.append(shapes)
    vias = []
    for number, spec in enumerate(VIAS):
        shapes = region(spec)
        l2n.register(shapes, f"via{number}")
        vias.append(shapes)
    labels = []
    for number, (layer, _) in enumerate(METALS):
        collected = db.Texts()
        for datatype in LABEL_DATATYPES:
            collected += texts((layer, datatype))
        l2n.register(collected, f"label{number}")
        labels.append(collected)
    for shapes in (*named.values(), *metals, *vias):
        l2n.connect(shapes)
    for name in ("poly", "diffusion", "collector", "base"):
        l2n.connect(named[name], named["cont"])
    l2n.connect(named["cont"], metals[0])
    l2n.connect(named["emwind"], metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for shapes, text in zip(metals, labels):
        l2n.connect(shapes, text)
    l2n.extract_netlist()

    def probe(shapes, polygon):
        return net_name(l2n.probe_net(shapes, inner_point(polygon)))

    units = []

    # find the PMOS units, one on each Activ island
    for island in pactiv.merged().each():
        island_region = db.Region(island)
        fingers = list((gates & island_region).merged().each())
        if not fingers:
            continue
        gate_nets = {probe(named["poly"], finger) for finger in fingers}
        sides = (diffusion & island_region).merged()
        side_nets = {probe(named["diffusion"], side) for side in sides.each()}
        x, y = weighted_centre(fingers, dbu)
        units.append(Unit(f"pmos_{len(units) + 1}", pmos_group(gate_nets, side_nets, x, y), x, y))

    # find the npn units, one in each TRANS marker
    for marker in markers.merged().each():
        inside = db.Region(marker)
        windows = list((emitters & inside).merged().each())
        if not windows:
            continue
        nets = {}
        for terminal, shapes in (("emitter", emitters), ("collector", collectors), ("base", bases)):
            pieces = list((shapes & inside).merged().each())
            nets[terminal] = {probe(named[terminal if terminal != "emitter" else "emwind"], piece) for piece in pieces}
        x, y = weighted_centre(windows, dbu)
        units.append(Unit(f"npn_{len(units) + 1}", npn_group(nets, x, y), x, y))

    if not units:
        raise GradientError(f"{path}: no PMOS or npn units recognised in {top.name}")
    return units


def pmos_group(gate_nets, side_nets, x, y):
    where = f"PMOS unit at ({x:.2f}, {y:.2f}) um"
    if len(gate_nets) != 1:
        raise GradientError(f"{where}: its gates are on several nets {sorted(map(str, gate_nets))}")
    gate = gate_nets.pop()
    if gate == "VDD" and side_nets == {"VDD"}:
        return DUMMY
    drains = side_nets - {"VDD"}
    if gate == "VBANK" and "VDD" in side_nets and len(drains) == 1 and drains <= {"I1", "I8"}:
        return drains.pop()
    raise GradientError(f"{where}: gate {gate}, source and drain {sorted(map(str, side_nets))} fit no group")


def npn_group(nets, x, y):
    """Group of a diode-connected unit: its collector and base net over an emitter on VSS."""
    where = f"npn unit at ({x:.2f}, {y:.2f}) um"
    terminals = ", ".join(f"{name} {'/'.join(sorted(map(str, found))) or 'none'}" for name, found in nets.items())
    single = {name: next(iter(found)) for name, found in nets.items() if len(found) == 1}
    if len(single) == 3 and single["emitter"] == "VSS" and single["collector"] == single["base"]:
        net = single["collector"]
        if net == "VSS":
            return DUMMY
        if net in ("Q1", "Q8"):
            return net
    raise GradientError(f"{where}: {terminals} fit no group")


# thermal field

def field_terms(power=POWER, distance=DISTANCE, angle=0.0, k=K_SILICON):
    """Gradient (K/um) and Hessian (K/um^2) at the origin of a point source on the die surface.

    The source heats a half-space, T = P/(2 pi k r) (Eq. (27.6) of the reference cited at
    K_SILICON); it lies at the given distance (um) and angle (deg) from the origin.
    """
    scale = power / (2 * math.pi * k)
    direction = np.array([math.cos(math.radians(angle)), math.sin(math.radians(angle))])
    gradient = scale / distance**2 * direction
    hessian = scale / distance**3 * (3 * np.outer(direction, direction) - np.eye(2))
    return gradient, hessian


def offsets(units, gradient, hessian, origin):
    """Temperature of every unit in a linear and quadratic field about the origin."""
    position = np.array([[unit.x - origin[0], unit.y - origin[1]] for unit in units])
    return position @ gradient + 0.5 * np.einsum("ni,ij,nj->n", position, hessian, position)


def centroid(units, groups=None):
    chosen = [unit for unit in units if groups is None or unit.group in groups]
    if not chosen:
        raise GradientError(f"no units in {', '.join(groups)}")
    return (sum(unit.x for unit in chosen) / len(chosen), sum(unit.y for unit in chosen) / len(chosen))


def group_offsets(units, gradient, hessian, origin):
    values = offsets(units, gradient, hessian, origin)
    result = {}
    for group in {unit.group for unit in units}:
        chosen = [value for unit, value in zip(units, values) if unit.group == group]
        result[group] = float(np.mean(chosen))
    return result


def mismatch(units, first, second, gradient, hessian, origin=None):
    """Mean field over the first group's units less that over the second's, as Eq. (27.5) of the
    reference cited at K_SILICON (Section 27.2) writes it."""
    groups = {unit.group for unit in units}
    for group in (first, second):
        if group not in groups:
            raise GradientError(f"no units in group {group}")
    if origin is None:
        origin = centroid(units)
    values = group_offsets(units, gradient, hessian, origin)
    return values[first] - values[second]


# reading error

def read_sensitivities(path):
    """Sensitivities from 'name = value' lines, as the gradient bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such sensitivity file")
    return parse_sensitivities(path.read_text(), str(path))


def parse_named(text, names, source):
    """Numbers printed as 'name = value' under the given names; every one must be there."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise GradientError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise GradientError(f"{source}: {name} = {value} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise GradientError(f"{source}: missing {', '.join(missing)}")
    return values


def parse_sensitivities(text, source="sensitivities"):
    values = parse_named(text, tuple(SENSITIVITIES), source)
    if values["vbe_v"] <= 0 or values["dvbe_v"] <= 0 or values["ratio"] <= 1:
        raise GradientError(f"{source}: VBE and dVBE must be positive and the current ratio above 1")
    return values


def reading_error(group_delta, sensitivities, constants):
    """Reading error (C) for group temperatures (K) taken against the reference point.

    Q8's temperature moves VBE through dVBE/dT at fixed current, Q1's moves dVBE, and the
    bank's units move their currents, which move VBE and dVBE by the slope of VBE against
    the log of the current, taken as dVBE/ln(I8/I1).
    """
    s = sensitivities
    slope = s["dvbe_v"] / math.log(s["ratio"])
    ring = s["i8_tc_per_k"] * group_delta["I8"]
    centre = s["i1_tc_per_k"] * group_delta["I1"]
    d_vbe = s["vbe_tc_v_per_k"] * group_delta["Q8"] + slope * ring
    d_dvbe = s["dvbe_tc_v_per_k"] * group_delta["Q1"] + slope * (ring - centre)
    alpha = constants["alpha"]
    total = s["vbe_v"] + alpha * s["dvbe_v"]
    mu = alpha * s["dvbe_v"] / total
    d_mu = alpha * (s["vbe_v"] * d_dvbe - s["dvbe_v"] * d_vbe) / total**2
    return (constants["tr_a"] + 2 * constants["tr_c"] * mu) * d_mu


def check_groups(units):
    present = {unit.group for unit in units}
    missing = [group for group in ACTIVE_GROUPS if group not in present]
    if missing:
        raise GradientError(f"no units in {', '.join(missing)}")
    unknown = present - set(ACTIVE_GROUPS) - {DUMMY}
    if unknown:
        raise GradientError(f"unknown groups {', '.join(sorted(unknown))}")


def error_at(units, sensitivities, constants, angle, power=POWER, distance=DISTANCE, k=K_SILICON):
    """Reading error for a source at one angle, about the bipolar array's centre."""
    check_groups(units)
    active = [unit for unit in units if unit.group != DUMMY]
    origin = centroid(units, ("Q1", "Q8"))
    gradient, hessian = field_terms(power, distance, angle, k)
    return reading_error(group_offsets(active, gradient, hessian, origin), sensitivities, constants)


def worst_of(error, step=ANGLE_STEP):
    """Largest magnitude of error(angle) over a full turn: magnitude, angle and signed value."""
    angles = np.arange(0.0, 360.0, step)
    values = [error(angle) for angle in angles]
    index = max(range(len(values)), key=lambda number: abs(values[number]))
    return abs(values[index]), float(angles[index]), values[index]


def worst(units, sensitivities, constants, power=POWER, distance=DISTANCE, k=K_SILICON, step=ANGLE_STEP):
    """Worst reading error over the source's angle, as worst_of gives it."""
    return worst_of(lambda angle: error_at(units, sensitivities, constants, angle, power, distance, k), step)


def full_field_error(units, sensitivities, constants, angle, power=POWER, distance=DISTANCE, k=K_SILICON):
    """The same error in the whole 1/r field rather than its expansion, for comparison."""
    check_groups(units)
    origin = centroid(units, ("Q1", "Q8"))
    source = np.array(origin) + distance * np.array([math.cos(math.radians(angle)), math.sin(math.radians(angle))])
    scale = power / (2 * math.pi * k)

    def temperature(x, y):
        return scale / math.hypot(x - source[0], y - source[1])

    reference = temperature(*origin)
    delta = {}
    for group in ACTIVE_GROUPS:
        chosen = [temperature(unit.x, unit.y) for unit in units if unit.group == group]
        delta[group] = sum(chosen) / len(chosen) - reference
    return reading_error(delta, sensitivities, constants)


def summary(units):
    lines = []
    for group in (*ACTIVE_GROUPS, DUMMY):
        chosen = [unit for unit in units if unit.group == group]
        if chosen:
            x, y = centroid(chosen)
            lines.append(f"gradient: {group:5s} {len(chosen):2d} units, centroid ({x:.3f}, {y:.3f}) um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reading error that a heat source's field leaves on the core's units.")
    parser.add_argument("layout", help="GDS of the core, or a placement file (name group x y)")
    parser.add_argument("--sensitivities", required=True, help="file of 'name = value' lines from the gradient bench")
    parser.add_argument("--cell", help="cell to read in the GDS (default: its only top cell)")
    parser.add_argument("--constants", default=str(transfer.CONSTANTS), help="transfer constants")
    parser.add_argument("--power", type=float, default=POWER, help="source power in W")
    parser.add_argument("--distance", type=float, default=DISTANCE, help="source distance in um")
    parser.add_argument("--k", type=float, default=K_SILICON * 1e6, help="thermal conductivity in W/(m K)")
    arguments = parser.parse_args(argv)
    try:
        if not (arguments.power > 0 and arguments.distance > 0 and arguments.k > 0):
            raise GradientError("power, distance and k must be positive")
        units = read_layout(arguments.layout, arguments.cell)
        check_groups(units)
        sensitivities = read_sensitivities(arguments.sensitivities)
        constants = transfer.load(arguments.constants)
    except (GradientError, transfer.TransferError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 2
    k = arguments.k * 1e-6
    for line in summary(units):
        print(line)
    residue, angle, signed = worst(units, sensitivities, constants, arguments.power, arguments.distance, k)
    full = full_field_error(units, sensitivities, constants, angle, arguments.power, arguments.distance, k)
    print(f"gradient: {arguments.power * 1e3:g} mW at {arguments.distance:g} um, k = {arguments.k:g} W/(m K)")
    print(f"gradient: worst angle {angle:.1f} deg, error {signed * 1e3:+.4f} mC (whole 1/r field there: {full * 1e3:+.4f} mC)")
    print(f"residue_c = {residue:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
