"""LU.b and the wide-metal spacing rules, measured on drawn GDS.

Run as ``python3 -m wattsense.layout_rules GDS [GDS ...]``. Every top cell of every file is
flattened and measured on its own.

A wide piece is the part of a merged shape that is wider than the rule's width (the opening
of the shape, as the kit's deck derives it). A measured pair is two merged shapes of one layer,
at least one of them holding a wide piece, where an edge of the wide piece faces an edge of
the other shape across open space closer than twice the rule's space, and the two edges
overlap by more than the rule's run when projected onto each other. A pair is counted once
for every rule that measures it, and it violates the rule when its smallest such distance is
below the rule's space.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from wattsense import MeasurementError

# layer numbers from the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TOLERANCE = 0.005
EPSILON = 1e-4
WINDOW_FACTOR = 2.0
CLEAR_SHOWN = 5


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


def _wide_rules():
    rules = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
             WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        rules.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
        rules.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
    rules.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


WIDE_RULES = _wide_rules()


@dataclass
class Cell:
    label: str
    dbu: float
    regions: dict


@dataclass
class Pair:
    rule: WideRule
    cell: str
    space: float
    run: float
    where: tuple

    @property
    def violates(self):
        return self.space < self.rule.space - EPSILON


# reading

def read_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise MeasurementError(f"{path}: no top cell")

    wanted = {"activ": ACTIV, "psd": PSD, "nsd_block": NSD_BLOCK, "nwell": NWELL,
              "pwell_block": PWELL_BLOCK, "digisub": DIGISUB, "ind": IND, **METALS}
    cells = []
    for top in tops:
        regions = {}
        for name, (layer, datatype) in wanted.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(top.begin_shapes_rec(index))
            regions[name] = region.merged()
        cells.append(Cell(f"{path.name}:{top.name}", layout.dbu, regions))

    if all(cell.regions["activ"].is_empty() for cell in cells):
        raise MeasurementError(f"{path}: nothing on Activ.drawing {ACTIV[0]}/{ACTIV[1]}")
    if all(cell.regions[name].is_empty() for cell in cells for name in METALS):
        raise MeasurementError(f"{path}: nothing on Metal1 to TopMetal2")
    return cells


def _polygons(region, dbu):
    return [polygon.to_dtype(dbu) for polygon in region.each()]


def _edges(polygons):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in polygons for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4)


# LU.b

def substrate_layers(cell):
    """N+ area and substrate ties outside NWell, as the kit's deck derives nact_fet and ptap."""
    regions = cell.regions
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / cell.dbu)))
    outside = regions["nwell"] + regions["pwell_block"] + digisub_gap
    nactiv = regions["activ"] - (regions["psd"] + regions["nsd_block"])
    pactiv = regions["activ"] & regions["psd"]
    return (nactiv - outside).merged(), (pactiv - outside).merged()


def _segment_distances(points, edges):
    """Distance from every point (rows) to every segment (columns)."""
    start = edges[None, :, 0:2]
    direction = edges[None, :, 2:4] - start
    length2 = np.maximum(np.sum(direction ** 2, axis=2), 1e-30)
    offset = points[:, None, :] - start
    along = np.clip(np.sum(offset * direction, axis=2) / length2, 0.0, 1.0)
    closest = start + along[:, :, None] * direction
    return np.hypot(points[:, None, 0] - closest[:, :, 0], points[:, None, 1] - closest[:, :, 1])


def _triangles(region, dbu):
    corners = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            points = [(point.x * dbu, point.y * dbu) for point in piece.each_point()]
            for index in range(1, len(points) - 1):
                corners.append((points[0], points[index], points[index + 1]))
    return np.array(corners, dtype=float).reshape(-1, 3, 2)


def _split(triangles):
    a, b, c = triangles[:, 0], triangles[:, 1], triangles[:, 2]
    ab, bc, ca = (a + b) / 2, (b + c) / 2, (c + a) / 2
    return np.concatenate([np.stack(corners, axis=1) for corners in
                           ((a, ab, ca), (ab, b, bc), (ca, bc, c), (ab, bc, ca))])


def farthest_from_ties(nplus, ties, dbu):
    """Largest distance from any point of nplus to the nearest tie edge, and where it lies.

    Branch and bound over triangles of the N+ area. The distance to one segment is convex,
    so over a triangle it peaks at a corner, and the smallest such corner peak over all tie
    edges bounds the triangle from above. Triangles are split until every bound is within
    the tolerance of the best point found.
    """
    edges = _edges(_polygons(ties, dbu))
    triangles = _triangles(nplus, dbu)

    # about 2e6 distances at a time keeps each temporary array near 16 MB
    chunk = max(1, 500000 // len(edges))
    best, where = -1.0, None
    while len(triangles):
        bounds = np.empty(len(triangles))
        for start in range(0, len(triangles), chunk):
            part = triangles[start:start + chunk]
            points = np.concatenate([part.reshape(-1, 2), part.mean(axis=1)])
            distances = _segment_distances(points, edges)
            count = len(part)
            corner = distances[:3 * count].reshape(count, 3, -1)
            bounds[start:start + count] = corner.max(axis=1).min(axis=1)

            nearest = distances.min(axis=1)
            top = int(np.argmax(nearest))
            if nearest[top] > best:
                best, where = float(nearest[top]), tuple(points[top])
        triangles = triangles[bounds > best + TOLERANCE]
        if len(triangles):
            triangles = _split(triangles)
    return best, where


def lu_b(cell):
    nplus, ties = substrate_layers(cell)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise MeasurementError(f"{cell.label}: N+ area outside NWell and no substrate tie")
    return farthest_from_ties(nplus, ties, cell.dbu)


# space beside wide metal

def _facing(wide_edges, other_edges, rule):
    """Smallest gap and its run over facing edge pairs that pass the run, or None."""
    a0, a1 = wide_edges[:, None, 0:2], wide_edges[:, None, 2:4]
    b0, b1 = other_edges[None, :, 0:2], other_edges[None, :, 2:4]
    direction = a1 - a0
    other = b1 - b0
    length = np.hypot(direction[..., 0], direction[..., 1])
    unit = direction / length[..., None]
    cross = unit[..., 0] * other[..., 1] - unit[..., 1] * other[..., 0]
    dot = np.sum(unit * other, axis=-1)

    # klayout runs hulls clockwise and holes counterclockwise, so the normal pointing out of
    # the metal lies to the left of every edge
    normal = np.stack([-unit[..., 1], unit[..., 0]], axis=-1)
    gap = np.sum((b0 - a0) * normal, axis=-1)
    far = np.sum((b0 - a0) * unit, axis=-1)
    near = np.sum((b1 - a0) * unit, axis=-1)
    run = np.minimum(length, far) - np.maximum(0.0, near)

    window = WINDOW_FACTOR * rule.space
    usable = ((np.abs(cross) < 1e-9) & (dot < 0) & (gap > EPSILON) & (gap < window - EPSILON)
              & (run > rule.run + EPSILON))
    if not usable.any():
        return None
    rows, columns = np.nonzero(usable)
    pick = int(np.argmin(gap[rows, columns]))
    row, column = rows[pick], columns[pick]
    middle = (max(0.0, near[row, column]) + min(length[row, 0], far[row, column])) / 2
    point = a0[row, 0] + unit[row, 0] * middle + normal[row, 0] * gap[row, column] / 2
    return float(gap[row, column]), float(run[row, column]), (float(point[0]), float(point[1]))


def wide_pairs(cell):
    pairs = []
    for rule in WIDE_RULES:
        layer = cell.regions[rule.layer]
        if layer.is_empty():
            continue
        blocked = cell.regions["ind"] if rule.layer == "TopMetal2" else db.Region()
        shapes = list(layer.each())
        edges = [_edges([shape.to_dtype(cell.dbu)]) for shape in shapes]
        boxes = np.array([(box.left, box.bottom, box.right, box.top) for box in
                          (shape.bbox().to_dtype(cell.dbu) for shape in shapes)]).reshape(-1, 4)

        half = int(round(rule.width / 2 / cell.dbu))
        window = WINDOW_FACTOR * rule.space
        found = {}
        for index, shape in enumerate(shapes):
            own = db.Region(shape)
            source = own - blocked if not blocked.is_empty() else own
            wide = source.sized(-half).sized(half) & own
            if wide.is_empty():
                continue
            wide_edges = _edges(_polygons(wide, cell.dbu))
            left, bottom, right, top = boxes[index]
            near = ((boxes[:, 0] < right + window) & (boxes[:, 2] > left - window)
                    & (boxes[:, 1] < top + window) & (boxes[:, 3] > bottom - window))
            near[index] = False
            for other in np.nonzero(near)[0]:
                result = _facing(wide_edges, edges[other], rule)
                if result is None:
                    continue
                key = (min(index, other), max(index, other))
                if key not in found or result[0] < found[key][0]:
                    found[key] = result
        for space, run, where in found.values():
            pairs.append(Pair(rule, cell.label, space, run, where))
    return pairs


# report

def measure(paths):
    cells = [cell for path in paths for cell in read_cells(path)]
    lines = []
    worst = None
    for cell in cells:
        result = lu_b(cell)
        if result is None:
            lines.append(f"LU.b {cell.label}: no N+ area outside NWell")
            continue
        distance, (x, y) = result
        lines.append(f"LU.b {cell.label}: farthest N+ point ({x:.3f}, {y:.3f}) um "
                     f"lies {distance:.3f} um from a substrate tie")
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise MeasurementError("no N+ area outside NWell in any top cell")

    pairs = [pair for cell in cells for pair in wide_pairs(cell)]
    for rule in WIDE_RULES:
        measured = [pair for pair in pairs if pair.rule == rule]
        if measured:
            lines.append(f"{rule.name}: {len(measured)} measured, "
                         f"{sum(pair.violates for pair in measured)} too close")

    # every violation, then the few clear pairs nearest their rule
    ranked = sorted(pairs, key=lambda pair: pair.space - pair.rule.space)
    shown = [pair for pair in ranked if pair.violates]
    shown += [pair for pair in ranked if not pair.violates][:CLEAR_SHOWN]
    for pair in shown:
        verdict = "too close" if pair.violates else "clear"
        x, y = pair.where
        lines.append(f"{pair.rule.name} {pair.cell}: space {pair.space:.3f} um "
                     f"(rule {pair.rule.space:g} um) over {pair.run:.3f} um "
                     f"at ({x:.3f}, {y:.3f}) um, {verdict}")

    figures = [("lu_b_max_um", f"{worst:.3f}"),
               ("wide_space_violations", str(sum(pair.violates for pair in pairs))),
               ("wide_pairs_checked", str(len(pairs)))]
    return lines, figures


SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def check_netlist(paths, netlist):
    """Every subcircuit of the run's netlist must be one of the top cells measured."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    defined = {name.lower() for name in SUBCIRCUIT.findall(netlist.read_text(errors="replace"))}
    if not defined:
        raise MeasurementError(f"{netlist}: no subcircuit")
    measured = {cell.label.split(":", 1)[1].lower() for path in paths for cell in read_cells(path)}
    missing = sorted(defined - measured)
    if missing:
        raise MeasurementError(f"{netlist} simulates {', '.join(missing)}, which no file given here holds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wattsense.layout_rules")
    parser.add_argument("gds", nargs="+", help="GDS files of the drawn cells")
    parser.add_argument("--netlist", help="the run's netlist, which must hold every measured cell")
    options = parser.parse_args(argv)
    try:
        if options.netlist is not None:
            check_netlist(options.gds, options.netlist)
        lines, figures = measure(options.gds)
    except MeasurementError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
