"""Small GDS cases for wattsense.layout_rules, drawn at test time.

Run as ``python3 tests/cases/make_layout_cases.py FOLDER`` to write every case for a look.
"""

import math
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# the kit's drawing grid
GRID = 0.005

# anchor: an N+ square with a tie 1 um to its left and a Metal1 pad, far from every case
ANCHOR_ORIGIN = (-200.0, -200.0)
ANCHOR_LU_B = 2.0

# wide-metal cases as (layer, wide width, neighbour width, length, space of the rule)
WIDE_CASES = {
    "M1.e": ("Metal1", 0.5, 0.2, 5.0, 0.22),
    "M3.e": ("Metal3", 0.6, 0.2, 5.0, 0.24),
    "M1.f": ("Metal1", 12.0, 0.3, 15.0, 0.6),
    "TM2.bR": ("TopMetal2", 6.0, 2.0, 60.0, 5.0),
}


def snap(value):
    return round(value / GRID) * GRID


def rectangle(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=number, datatype=datatype)


def nplus(x0, y0, x1, y1):
    return [rectangle("Activ", x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [rectangle("Activ", x0, y0, x1, y1), rectangle("pSD", x0, y0, x1, y1)]


def anchor(with_tie=True):
    x, y = ANCHOR_ORIGIN
    shapes = nplus(x, y, x + 1, y + 1) + [rectangle("Metal1", x, y + 3, x + 0.2, y + 3.2)]
    if with_tie:
        shapes += tie(x - 2, y, x - 1, y + 1)
    return shapes


def write(path, *cells):
    """One top cell per list of shapes; a (shape list, references) tuple adds references."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for number, content in enumerate(cells):
        shapes, references = content if isinstance(content, tuple) else (content, [])
        cell = library.new_cell(f"case{number}" if number else "case")
        cell.add(*shapes)
        for child, origin, rotation in references:
            if child not in library.cells:
                library.add(child)
            cell.add(gdstk.Reference(child, origin=origin, rotation=rotation))
    library.write_gds(str(path))
    return path


# LU.b

def reach_case(path, reach, tie_side="left", extra=()):
    """N+ strip with one tie in line beside it; the strip's far end sets the figure."""
    length = snap(reach - 1.0)
    if tie_side == "left":
        ties = tie(-2.0, 0.0, -1.0, 1.0)
    else:
        ties = tie(length + 1.0, 0.0, length + 2.0, 1.0)
    shapes = nplus(0.0, 0.0, length, 1.0) + ties + [rectangle("Metal1", 0, 3, 0.2, 3.2)]
    write(path, shapes + list(extra))
    return length + 1.0


def midstrip_case(path, reach):
    """N+ strip with a tie above each end, 3 um and 5 um up.

    The farthest point lies on the lower edge where the two corner distances are equal, which
    is no vertex and no midpoint. The ties come from a child cell placed with a 90 degree
    rotation, so the reader must flatten and transform them.
    """
    across = math.sqrt(reach ** 2 - 9.0)
    length = snap(across + math.sqrt(across ** 2 - 16.0))
    child = gdstk.Cell("tie")
    child.add(*tie(0.0, 0.0, 1.0, 1.0))
    references = [(child, (0.0, 3.0), math.pi / 2), (child, (length + 1.0, 5.0), math.pi / 2)]
    shapes = nplus(0.0, 0.0, length, 1.0) + [rectangle("Metal1", 0, 8, 0.2, 8.2)]
    write(path, (shapes, references))
    return midstrip_point(length), 0.0


def midstrip_point(length):
    return (length ** 2 + 16.0) / (2 * length)


def untied_case(path, cover=None):
    """N+ strip whose only P+ is no tie, or no P+ at all."""
    shapes = nplus(0.0, 0.0, 5.0, 1.0) + [rectangle("Metal1", 0, 3, 0.2, 3.2)]
    if cover is not None:
        shapes += tie(-2.0, 0.0, -1.0, 1.0) + [rectangle(cover, -3.0, -1.0, 0.0, 2.0)]
    return write(path, shapes)


# space beside wide metal

def wide_pair_case(path, rule, gap, side="right", wide_first=True):
    """A wide line and a narrower neighbour on one side of it, gap apart."""
    layer, wide, narrow, length, _ = WIDE_CASES[rule]
    near, far = gap, gap + narrow
    if side in ("right", "above"):
        neighbour = (wide + near, wide + far)
    else:
        neighbour = (-far, -near)
    lines = [(0.0, wide), neighbour]
    if not wide_first:
        lines.reverse()
    shapes = []
    for low, high in lines:
        if side in ("left", "right"):
            shapes.append(rectangle(layer, low, 0.0, high, length))
        else:
            shapes.append(rectangle(layer, 0.0, low, length, high))
    return write(path, shapes + anchor())


def lines_case(path, layer, lines, length):
    """Vertical lines on one layer, each given as (left, right)."""
    shapes = [rectangle(layer, low, 0.0, high, length) for low, high in lines]
    return write(path, shapes + anchor())


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reach_case(folder / "reach_19p9.gds", 19.9)
    reach_case(folder / "reach_20p1.gds", 20.1)
    midstrip_case(folder / "midstrip_19p9.gds", 19.9)
    midstrip_case(folder / "midstrip_20p1.gds", 20.1)
    untied_case(folder / "untied.gds")
    for rule, (_, _, _, _, space) in WIDE_CASES.items():
        name = rule.replace(".", "_")
        wide_pair_case(folder / f"{name}_under.gds", rule, space - 0.01)
        wide_pair_case(folder / f"{name}_over.gds", rule, space + 0.01)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout_cases")
