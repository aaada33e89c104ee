import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
from core import Column, box, corners, rectangle, snap  # noqa: E402

CELL = "sampler"
GDS = core.BUILD / f"{CELL}.gds"
PICTURE = core.ROOT / "doc" / "sampler_layout.png"

MIM = (36, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# capacitor array, top row first. The Cf units share the middle column, so that each side's
# Cs centroid lies on the array's centre and the two Cf units are mirror images about it.
ARRAY = [
    ["xcsp1", "xcsn1", "xcfp", "xcsn2", "xcsp2"],
    ["xcsp3", "xcsn3", "xcfn", "xcsn4", "xcsp4"],
]
SIDES = {"sump": ("plp", "voutp"), "sumn": ("pln", "voutn")}
ENCLOSURE = 0.6
# plates 1.6 um apart, so that the fringe from a top plate to the other side's lower plate
# next to it stays under 0.5 fF a side
PLATE_GAP = 1.6
ROUTE = 2.0
# routes over the dummies' inner part, clear of the ring's TopMetal1, and vias into the units
# 1.1 um from their edge (TV2.c)
ROUTE_INSET = 5.0
STRAP_INSET = 1.1
RING_TOP = 2.7
RING_VIAS = (0.9, 1.8)
VMIM = (129, 0)
VMIM_INSET = 0.66
VMIM_PITCH = 1.26
BUS = 1.0
BUS_LEVELS = (4.5, 6.45, 8.4)
VIA_PITCH = 0.8
SEGMENT_GAP = 2.0

# the output reset gates and the bridge contact each source strip over its lower part and each
# drain strip over its upper part, so that their Metal1 strips do not face each other across
# the gates. Full strips put 53 fF between voutp and voutn and 55 fF from each output to vcm.
STAGGERED = ("xrpn", "xrnn", "xrpp", "xrnp", "xrb")
STAGGER_GAP = 1.0
CONT_ENCLOSURE = 0.07

# transistor blocks, bottom row first, beside the array edge of their own side. A band holds
# an NMOS and a PMOS segment side by side, each over a tie of its own.
BLOCKS = {
    "low": [
        "ptap",
        ["xdc"],
        (("ptap", ["xinnn", "xshn", "xrb", "xrnn"]),
         ("ntap vdda", ["xinnp", "xshp", "xrnp"])),
    ],
    "high": [
        (("ptap", ["xlzn", "xlbn", "xkzn", "xkbn", "xgin1", "xgin2", "xgn", "xzgn1", "xzgn2", "xzn",
                   "xinpn", "xzrn", "xrpn"]),
         ("ntap vdda", ["xlzp", "xlbp", "xkzp", "xkbp", "xgip1", "xgip2", "xgp", "xzgp1", "xzgp2", "xzp",
                        "xinpp", "xzrp", "xrpp"])),
    ],
    # summing-node switches beside the array, each half on its own side of the middle
    "switch_low": [
        "ptap",
        ["xsn"],
    ],
    "switch_high": [
        "ptap",
        ["xsp"],
    ],
}

# track order in the channels, the first net on the track nearest the array or its middle
TRACK_ORDER = {
    "low": "pln voutn voutp plp vinn vcm vssa p1d p1db p2 p2b vdda",
    "high": "plp voutp vinp vinn vcm zero zerob gib gi gzb gz zl zlb gix gzx vssa p1d p1db vdda",
    "switch_low": "sumn vcmin p1e vssa",
    "switch_high": "sump vcmip p1e vssa",
}

# trunk columns from the array outward. Nets whose spans never meet share a column. The
# summing nodes have the column beside the array to themselves, with their switches beyond it.
TRUNKS_LEFT = "voutp voutn plp pln vinn vcm vinp zero zerob p2 p2b"
TRUNKS_INNER = "sump sumn"
TRUNKS_RIGHT = "vcmip vcmin vssa p1e vdda p1d p1db"
# a summing node's TopMetal1 landing keeps 1.64 um from the ring's (TM1.b)
INNER_CLEARANCE = 2.7
SPAN_GAP = 2.0


def fail(message):
    sys.exit(f"layout/sampler.py: {message}")


def row_entries(row):
    """Device entries of one floorplan row: a list, or a band of (tie, list) segments."""
    if isinstance(row, str):
        return []
    if isinstance(row, tuple):
        return [entry for tie, entries in row for entry in entries]
    return list(row)


def check_devices(devices):
    planned = {name for row in ARRAY for name in row}
    drawn = [name for rows in BLOCKS.values() for row in rows for name in row_entries(row)]
    twice = sorted({name for name in drawn if drawn.count(name) > 1})
    if twice:
        fail(f"the floorplan places {twice} more than once")
    planned |= set(drawn)
    missing = sorted(set(devices) - planned)
    gone = sorted(planned - set(devices))
    if missing or gone:
        fail(f"the device list of {CELL} has changed (not in the floorplan: {missing or 'none'}, "
             f"no longer in the netlist: {gone or 'none'}); update ARRAY or BLOCKS before drawing")
    for name in drawn:
        device = devices[name]
        if device.model == "cap_cmim":
            fail(f"{name} is a capacitor and belongs in ARRAY")
        finger = device.w / device.ng
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            fail(f"{name} has a finger of {finger:.4f} um, off the 10 nm grid")
    if len(ARRAY) != 2:
        fail("the summing-node routes expect an array of two rows")
    units = {(devices[name].w, devices[name].l) for row in ARRAY for name in row}
    if len(units) != 1:
        fail(f"the array's units differ in size: {sorted(units)}")
    for row in ARRAY:
        for name in row:
            top, bottom = devices[name].nets
            if top not in SIDES or bottom not in SIDES[top]:
                fail(f"{name} runs from {top} to {bottom}, which the array does not wire")


# transistor blocks

def device_units(entries, devices, pcells):
    units = []
    for name in entries:
        device = devices[name]
        fingers = core.unit_fingers(device)
        repeat = device.ng // fingers
        for _ in range(repeat):
            unit = core.transistor(device, fingers, device.nets, pcells)
            if name in STAGGERED:
                unit.staggered = round(device.w / device.ng, 3)
            # a finger under 0.5 um leaves its diffusion pads short of the Metal1 area (M1.d)
            if device.w / device.ng < 0.5:
                for column in unit.columns[:2]:
                    unit.shapes.append(box(core.METAL1, column.x - core.PAD / 2, column.y - 0.22,
                                           column.x + core.PAD / 2, column.y + core.PAD / 2))
            units.append(unit)
    return units


def tie_unit(entry, width, pcells):
    words = entry.split()
    name = "ptap1" if words[0] == "ptap" else "ntap1"
    net = words[1] if len(words) > 1 else "vssa"
    return core.tie(name, round(width, 2), net, pcells)


def block_rows(rows, devices, pcells):
    """Rows as lists of segments, each a list of units. A band becomes its tie row and its
    device row, each segment's tie as wide as the segment; a lone tie row spans the block."""
    plan = []
    for row in rows:
        if isinstance(row, str):
            plan.append(row)
        elif isinstance(row, tuple):
            segments = [device_units(entries, devices, pcells) for tie, entries in row]
            plan.append([[tie_unit(tie, core.row_width(units), pcells)]
                         for (tie, entries), units in zip(row, segments)])
            plan.append(segments)
        else:
            plan.append([device_units(row, devices, pcells)])
    width = max(segment_width(entry) for entry in plan if not isinstance(entry, str))
    return [[[tie_unit(entry, width, pcells)]] if isinstance(entry, str) else entry for entry in plan]


def segment_width(segments):
    return sum(core.row_width(units) for units in segments) + SEGMENT_GAP * (len(segments) - 1)


def pack_tracks(columns, order, side_of, flip):
    """Metal4 track of each net, nets with disjoint spans sharing a track."""
    rank = {net: index for index, net in enumerate(order)}
    spans = {}
    for column in columns:
        low, high = spans.get(column.net, (column.x, column.x))
        spans[column.net] = (min(low, column.x), max(high, column.x + 0.3))
    for net, (low, high) in spans.items():
        if side_of.get(net) == "left":
            spans[net] = (-1e6, high)
        elif side_of.get(net) == "right":
            spans[net] = (low, 1e6)
    tracks = []
    assigned = {}
    for net in sorted(spans, key=lambda net: (rank.get(net, len(rank)), net)):
        low, high = spans[net]
        for index, used in enumerate(tracks):
            if all(high + 1.0 < other_low or low > other_high + 1.0 for other_low, other_high in used):
                used.append((low, high))
                assigned[net] = index
                break
        else:
            tracks.append([(low, high)])
            assigned[net] = len(tracks) - 1
    if flip:
        assigned = {net: len(tracks) - 1 - index for net, index in assigned.items()}
    return assigned, len(tracks)


def place_rows(rows, y_start, order, side_of, flip, x_center=0.0):
    """Rows from y_start up, each with its channel of packed Metal4 tracks above it."""
    placed = []
    cursor = None
    previous_wells = None
    for segments in rows:
        units = [unit for segment in segments for unit in segment]
        row_wells = tuple(next((unit.well for unit in segment if unit.well), None) for segment in segments)
        bottom = min(unit.bottom for unit in units)
        if cursor is None:
            y = snap(y_start - bottom, 0.01)
        else:
            y = snap(cursor + (core.WELL_CHANGE if row_wells != previous_wells else 0.6) - bottom, 0.01)
        row_top = y + max(unit.top for unit in units)
        x = snap(x_center - segment_width(segments) / 2, 0.01)
        origins = []
        columns = []
        wells = []
        for segment, well in zip(segments, row_wells):
            left = x
            for unit in segment:
                origin_x = snap(x + unit.offset, 0.01)
                origins.append((unit, origin_x))
                for column in unit.columns:
                    columns.append(Column(snap(origin_x + column.x), snap(y + column.y), column.net, column.stack))
                x = snap(x + unit.width + core.UNIT_GAP, 0.01)
            right = x - core.UNIT_GAP
            wells.append((well, left, y + bottom, right, row_top))
            x = snap(right + SEGMENT_GAP, 0.01)
        assigned, count = pack_tracks(columns, order, side_of, flip)
        channel_bottom = snap(row_top + 0.5, 0.01)
        tracks = {net: snap(channel_bottom + core.TRACK_PITCH * index) for net, index in assigned.items()}
        placed.append({"y": y, "origins": origins, "columns": columns, "tracks": tracks, "wells": wells})
        previous_wells = row_wells
        cursor = channel_bottom + core.TRACK_PITCH * (count - 1) + 0.5
    return placed, cursor


def draw_rows(top, placed, pcells):
    import gdstk

    for row in placed:
        for unit, origin_x in row["origins"]:
            cell = pcells[unit.key]
            if getattr(unit, "staggered", None):
                cell = staggered_cell(pcells, unit.key, unit.staggered)
            top.add(gdstk.Reference(cell, (origin_x, row["y"])))
            for layer, x0, y0, x1, y1 in unit.shapes:
                top.add(rectangle(layer, origin_x + x0, row["y"] + y0, origin_x + x1, row["y"] + y1))


def staggered_cell(pcells, key, height):
    """The PCell with each source strip's Metal1 and contacts kept below the middle and each
    drain strip's above it, source on the even strips as core.transistor connects them."""
    import gdstk

    name = f"{key}_staggered"
    if name in pcells:
        return pcells[name]
    source = pcells[key]
    strips = sorted({(x0, x1) for x0, y0, x1, y1 in core.rectangles(source, core.METAL1) if y1 - y0 > height - 0.01})
    middle = snap(height / 2)
    extent = [(0.0, snap(middle - STAGGER_GAP / 2)), (snap(middle + STAGGER_GAP / 2), height)]

    def strip_of(x0, x1):
        for index, (left, right) in enumerate(strips):
            if left - 0.01 <= x0 and x1 <= right + 0.01:
                return index
        return None

    cell = gdstk.Cell(name)
    for polygon in source.polygons:
        layer = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        index = strip_of(x0, x1)
        if index is not None and polygon.layer == core.METAL1[0] and y1 - y0 > height - 0.01:
            low, high = extent[index % 2]
            cell.add(gdstk.rectangle((x0, low), (x1, high), layer=polygon.layer, datatype=polygon.datatype))
        elif index is not None and layer == core.CONT:
            low, high = extent[index % 2]
            if y0 >= low + CONT_ENCLOSURE - 1e-6 and y1 <= high - CONT_ENCLOSURE + 1e-6:
                cell.add(polygon.copy())
        else:
            cell.add(polygon.copy())
    pcells[name] = cell
    return cell


def draw_wells(top, placed):
    """One NWell for each run of rows whose wells of one net overlap."""
    merged = []
    previous = []
    for row in placed:
        current = []
        for net, x0, y0, x1, y1 in row["wells"]:
            if not net:
                continue
            for index in previous:
                well = merged[index]
                if well[0] == net and x0 < well[3] and x1 > well[1]:
                    merged[index] = (net, min(well[1], x0), well[2], max(well[3], x1), y1)
                    current.append(index)
                    break
            else:
                merged.append((net, x0, y0, x1, y1))
                current.append(len(merged) - 1)
        previous = current
    for net, x0, y0, x1, y1 in merged:
        top.add(rectangle(core.NWELL, x0 - core.WELL_MARGIN, y0 - core.WELL_MARGIN,
                          x1 + core.WELL_MARGIN, y1 + core.WELL_MARGIN))


def draw_channels(top, placed, trunks, reach):
    for row in placed:
        tracks, columns = row["tracks"], row["columns"]
        for column in columns:
            level = tracks[column.net]
            if "via2" in column.stack:
                top.add(rectangle(core.VIA2, *corners(column.x, column.y, core.VIA)))
            top.add(rectangle(core.METAL3, column.x - core.LINE / 2, column.y - core.PAD / 2,
                              column.x + core.LINE / 2, level + core.PAD / 2))
            top.add(rectangle(core.VIA3, *corners(column.x, level, core.VIA)))
        for net, level in tracks.items():
            xs = [column.x for column in columns if column.net == net]
            start, end = min(xs), max(xs + [min(xs) + 0.3])
            if net in trunks:
                start, end = min(start, trunks[net]), max(end, trunks[net])
                top.add(rectangle(core.VIA4, *corners(trunks[net], level, core.VIA)))
                reach.setdefault(net, []).append(level)
            top.add(rectangle(core.METAL4, start - core.PAD / 2, level - core.LINE / 2,
                              end + core.PAD / 2, level + core.LINE / 2))


# capacitor array

def array_plan(unit, dummy):
    """MIM corner, size, row and column of every unit, the dummy ring included; row 0 is the
    lower ring row and column 0 the left ring column."""
    pitch = unit + 2 * ENCLOSURE + PLATE_GAP
    columns, rows = len(ARRAY[0]), len(ARRAY)
    left = -(columns * pitch - PLATE_GAP) / 2 + ENCLOSURE
    bottom = dummy + 2 * ENCLOSURE + PLATE_GAP
    xs = [left - pitch + unit - dummy] + [left + index * pitch for index in range(columns + 1)]
    ys = [bottom - pitch + unit - dummy] + [bottom + index * pitch for index in range(rows + 1)]
    places = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            inner = 0 < column <= columns and 0 < row <= rows
            width = unit if 0 < column <= columns else dummy
            height = unit if 0 < row <= rows else dummy
            name = ARRAY[rows - row][column - 1] if inner else None
            places.append((name, snap(xs[column]), snap(ys[row]), width, height, row, column))
    return places


def draw_dummy(top, x, y, width, height, outer):
    """A dummy unit: its MIM on the ring's Metal5, its top plate tied to the ring's TopMetal1
    along the ring's outer edge only, away from the active top plates."""
    top.add(rectangle(MIM, x, y, x + width, y + height))
    for side in outer:
        if side in ("bottom", "top"):
            level = y + VMIM_INSET if side == "bottom" else y + height - VMIM_INSET
            count = int((width - 2 * VMIM_INSET) / VMIM_PITCH) + 1
            start = x + (width - (count - 1) * VMIM_PITCH) / 2
            points = [(start + index * VMIM_PITCH, level) for index in range(count)]
        else:
            level = x + VMIM_INSET if side == "left" else x + width - VMIM_INSET
            count = int((height - 2 * VMIM_INSET) / VMIM_PITCH) + 1
            start = y + (height - (count - 1) * VMIM_PITCH) / 2
            points = [(level, start + index * VMIM_PITCH) for index in range(count)]
        for px, py in points:
            top.add(rectangle(VMIM, *corners(px, py, 0.42)))


def draw_array(top, devices, pcells, y_base):
    """The array from y_base up; returns its outline and where each net leaves it."""
    import gdstk

    sample = devices[ARRAY[0][0]]
    unit, dummy = sample.w, snap(sample.w / 2, 0.05)
    places = array_plan(unit, dummy)
    rows, columns = len(ARRAY), len(ARRAY[0])
    key = core.pcell_key("cmim", {"w": core.microns(unit), "l": core.microns(unit)})
    plates = {}
    for name, x, y, width, height, row, column in places:
        y = snap(y - places[0][2] + y_base)
        plates[(row, column)] = (name, x, y, width, height)
        if name is not None:
            top.add(gdstk.Reference(pcells[key], (x, y)))
            continue
        # a corner unit ties along its row edge only, so that no two via rows cross
        outer = [side for side, edge in (("bottom", row == 0), ("top", row == rows + 1),
                                          ("left", column == 0), ("right", column == columns + 1)) if edge]
        draw_dummy(top, x, y, width, height, outer[:1])

    x_low = min(x for name, x, y, w, h in plates.values()) - ENCLOSURE
    x_high = max(x + w for name, x, y, w, h in plates.values()) + ENCLOSURE
    y_low = min(y for name, x, y, w, h in plates.values()) - ENCLOSURE
    y_high = max(y + h for name, x, y, w, h in plates.values()) + ENCLOSURE
    inner_x0 = plates[(1, 1)][1] - ENCLOSURE
    inner_x1 = plates[(1, columns)][1] + unit + ENCLOSURE
    inner_y0 = plates[(1, 1)][2] - ENCLOSURE
    inner_y1 = plates[(rows, 1)][2] + unit + ENCLOSURE

    # ring: one grounded Metal5 frame, and TopMetal1 on its outer edge only
    for x0, y0, x1, y1 in ((x_low, y_low, x_high, inner_y0 - PLATE_GAP), (x_low, inner_y1 + PLATE_GAP, x_high, y_high),
                           (x_low, y_low, inner_x0 - PLATE_GAP, y_high), (inner_x1 + PLATE_GAP, y_low, x_high, y_high)):
        top.add(rectangle(core.METAL5, x0, y0, x1, y1))
    for x0, y0, x1, y1 in ((x_low, y_low, x_high, y_low + RING_TOP), (x_low, y_high - RING_TOP, x_high, y_high),
                           (x_low, y_low, x_low + RING_TOP, y_high), (x_high - RING_TOP, y_low, x_high, y_high)):
        top.add(rectangle(core.TOPMETAL1, x0, y0, x1, y1))
    for (row, column), (name, x, y, width, height) in plates.items():
        if name is not None:
            continue
        ties = []
        if row in (0, rows + 1) and column <= columns:
            edge = y_low if row == 0 else y_high - RING_TOP
            ties += [(x + width + ENCLOSURE + PLATE_GAP / 2, edge + level) for level in RING_VIAS]
        if column in (0, columns + 1) and row <= rows:
            edge = x_low if column == 0 else x_high - RING_TOP
            ties += [(edge + level, y + height + ENCLOSURE + PLATE_GAP / 2) for level in RING_VIAS]
        for px, py in ties:
            top.add(rectangle(core.TOPVIA1, *corners(px, py, 0.42)))

    exits = {}
    unit_center = {}
    for (row, column), (name, x, y, width, height) in plates.items():
        if name is not None:
            unit_center[name] = (x + width / 2, y, row, column)

    # plate buses on Metal4 under each row, out to the left trunks
    buses = {}
    for row in range(1, rows + 1):
        names = [plates[(row, column)][0] for column in range(1, columns + 1)]
        nets = []
        for name in names:
            net = devices[name].nets[1]
            if net not in nets:
                nets.append(net)
        if len(nets) > len(BUS_LEVELS):
            fail(f"array row {row} holds {len(nets)} plate nets, more than its buses")
        order = sorted(nets, key=lambda net: (net.startswith("vout") == (row == rows), net))
        y_row = plates[(row, 1)][2]
        for net, level in zip(order, BUS_LEVELS):
            y = snap(y_row + level)
            reach_x = max(unit_center[name][0] for name in names if devices[name].nets[1] == net)
            buses.setdefault(net, []).append((y, reach_x + unit / 2 - 0.5))
            for name in names:
                if devices[name].nets[1] != net:
                    continue
                cx = unit_center[name][0]
                count = int((unit - 1.0) / VIA_PITCH)
                for index in range(count):
                    vx = cx - (count - 1) * VIA_PITCH / 2 + index * VIA_PITCH
                    top.add(rectangle(core.VIA4, *corners(vx, y, core.VIA)))
    for net, levels in buses.items():
        exits[net] = [("bus", y, reach) for y, reach in levels]

    # summing nodes on TopMetal2: sump along the upper ring row and sumn along the lower one,
    # over grounded dummies, dropping into each unit of its own near that edge; a unit in the
    # far row is reached by a strap over the unit of its own in front of it
    routes = {"sump": y_high - ROUTE_INSET, "sumn": y_low + ROUTE_INSET}
    start = min(center[0] for center in unit_center.values())
    for name, (cx, y, row, column) in unit_center.items():
        node = devices[name].nets[0]
        level = y + unit - STRAP_INSET if node == "sump" else y + STRAP_INSET
        top.add(rectangle(TOPVIA2, *corners(cx, level, 0.9)))
        top.add(rectangle(TOPMETAL2, cx - ROUTE / 2, min(level, routes[node]) - ROUTE / 2,
                          cx + ROUTE / 2, max(level, routes[node]) + ROUTE / 2))
    for node, level in routes.items():
        exits[node] = [("route", level, start)]

    # ring to vssa at the height of the gap between the rows, where no summing trunk runs
    gap_y = snap((plates[(1, 1)][2] + unit + plates[(2, 1)][2]) / 2)
    exits["vssa"] = [("ring", gap_y, inner_x1 + PLATE_GAP + 0.5)]

    outline = (x_low, y_low, x_high, y_high)
    return outline, exits, gap_y


def draw_exits(top, exits, trunks, reach):
    for net, items in exits.items():
        if net not in trunks:
            fail(f"{net} leaves the array but has no trunk")
        x = trunks[net]
        for kind, level, start in items:
            reach.setdefault(net, []).append(level)
            if kind == "bus":
                top.add(rectangle(core.METAL4, min(x - core.PAD / 2, start), level - BUS / 2,
                                  max(x + core.PAD / 2, start), level + BUS / 2))
                top.add(rectangle(core.VIA4, *corners(x, level, core.VIA)))
                top.add(rectangle(core.METAL5, *corners(x, level, 0.62)))
            elif kind == "route":
                top.add(rectangle(TOPMETAL2, start - ROUTE / 2, level - ROUTE / 2, x + ROUTE / 2, level + ROUTE / 2))
                top.add(rectangle(TOPVIA2, *corners(x, level, 0.9)))
                top.add(rectangle(core.TOPMETAL1, *corners(x, level, 1.9)))
                top.add(rectangle(core.TOPVIA1, *corners(x, level, 0.42)))
                top.add(rectangle(core.METAL5, *corners(x, level, 0.62)))
            elif kind == "ring":
                top.add(rectangle(core.METAL4, start - 0.3, level - BUS / 2, x + core.PAD / 2, level + BUS / 2))
                for index in range(3):
                    top.add(rectangle(core.VIA4, *corners(start + index * 0.5, level, core.VIA)))
                top.add(rectangle(core.VIA4, *corners(x, level, core.VIA)))


# trunks

def assign_trunks(spans, groups):
    """Column x of every trunked net: the innermost column of its group where its span meets
    no other. Supplies take columns of their own, never next to each other."""
    positions = {}
    for order, edge, direction in groups:
        columns = []
        for net in order.split():
            if net not in spans:
                continue
            low, high = spans[net]
            if net in core.SUPPLIES:
                if columns and any(other in core.SUPPLIES for other, _, _ in columns[-1]):
                    columns.append([])
                columns.append([(net, low, high)])
                continue
            for held in columns:
                if any(other in core.SUPPLIES for other, _, _ in held):
                    continue
                if all(high + SPAN_GAP < other_low or low > other_high + SPAN_GAP for _, other_low, other_high in held):
                    held.append((net, low, high))
                    break
            else:
                columns.append([(net, low, high)])
        for index, held in enumerate(columns):
            for net, low, high in held:
                positions[net] = snap(edge + direction * core.TRACK_PITCH * index, 0.01)
    return positions


def layout():
    import gdstk

    ports, devices = core.read_cell(CELL)
    check_devices(devices)
    pcells = {}

    sample = devices[ARRAY[0][0]]
    params = {"w": core.microns(sample.w), "l": core.microns(sample.l)}
    wanted = {core.pcell_key("cmim", params): ("cmim", params)}
    for rows in BLOCKS.values():
        for row in rows:
            wanted.update({unit.key: unit.params for unit in device_units(row_entries(row), devices, {})})
    core.load_all(wanted, pcells)

    # ties take their segment's width, known once the transistors are loaded
    drafts = {name: block_rows(rows, devices, pcells) for name, rows in BLOCKS.items()}
    core.load_all({unit.key: unit.params for rows in drafts.values() for row in rows for segment in row
                   for unit in segment}, pcells)
    blocks = {name: block_rows(rows, devices, pcells) for name, rows in BLOCKS.items()}

    # which nets need trunks: ports, and nets in more than one channel or leaving the array
    side_of = {net: "left" for net in TRUNKS_LEFT.split()}
    side_of.update({net: "right" for net in (TRUNKS_INNER + " " + TRUNKS_RIGHT).split()})
    places = {}
    for name, rows in blocks.items():
        for row in rows:
            for net in {column.net for segment in row for unit in segment for column in unit.columns}:
                places[net] = places.get(net, 0) + 1
    for row in ARRAY:
        for device in row:
            for net in devices[device].nets:
                places[net] = places.get(net, 0) + 2
    places["vssa"] = places.get("vssa", 0) + 2
    trunked = {net for net, count in places.items() if count > 1} | set(ports)
    for net in trunked:
        if net not in side_of:
            fail(f"{net} needs a trunk but has no place in TRUNKS_LEFT, TRUNKS_INNER or TRUNKS_RIGHT")
    trunk_side = {net: side for net, side in side_of.items() if net in trunked}

    top = gdstk.Cell(CELL)

    # lower block, array, upper block, and the switches at the array's right edge
    low, low_top = place_rows(blocks["low"], 0.0, TRACK_ORDER["low"].split(), trunk_side, flip=True)
    outline, exits, middle = draw_array(top, devices, pcells, snap(low_top + 1.0, 0.01))
    high, high_top = place_rows(blocks["high"], outline[3] + 1.0, TRACK_ORDER["high"].split(), trunk_side,
                                flip=False)
    inner = snap(outline[2] + INNER_CLEARANCE, 0.01)
    switches = []
    for name, above in (("switch_high", True), ("switch_low", False)):
        rows = blocks[name]
        width = max(segment_width(row) for row in rows)
        center = snap(inner + 1.2 + width / 2, 0.01)
        order = TRACK_ORDER[name].split()
        placed, cursor = place_rows(rows, 0.0, order, trunk_side, flip=not above, x_center=center)
        start = middle + 1.0 if above else middle - 1.0 - cursor
        placed, cursor = place_rows(rows, start, order, trunk_side, flip=not above, x_center=center)
        if cursor > outline[3] + 0.5 or start < outline[1] - 0.5:
            fail(f"{name} does not fit beside the array")
        switches += placed

    spans = {}

    def widen(net, level):
        low_level, high_level = spans.get(net, (level, level))
        spans[net] = (min(low_level, level), max(high_level, level))

    for row in low + high + switches:
        for net, level in row["tracks"].items():
            if net in trunk_side:
                widen(net, level)
    for net, items in exits.items():
        for kind, level, start in items:
            widen(net, level)
    for net in ports:
        if net not in spans:
            fail(f"port {net} is used nowhere in the drawing")

    left = -abs(outline[0])
    right = outline[2]
    for row in low + high + switches:
        for net, x0, y0, x1, y1 in row["wells"]:
            left = min(left, x0 - core.WELL_MARGIN)
            right = max(right, x1 + core.WELL_MARGIN)
    trunks = assign_trunks(spans, [(TRUNKS_LEFT, left - 1.0, -1), (TRUNKS_INNER, inner, 1),
                                   (TRUNKS_RIGHT, right + 1.0, 1)])

    reach = {}
    for placed in (low, high, switches):
        draw_rows(top, placed, pcells)
        draw_channels(top, placed, trunks, reach)
    for placed in (low, high, switches[:len(blocks["switch_high"])], switches[len(blocks["switch_high"]):]):
        draw_wells(top, placed)
    draw_exits(top, exits, trunks, reach)

    for net, levels in reach.items():
        x = trunks[net]
        lowest, highest = min(levels), max(levels)
        lowest = min(lowest, highest - 0.4)
        half_width = (core.SUPPLY if net in core.SUPPLIES else core.LINE) / 2
        top.add(rectangle(core.METAL5, x - half_width, lowest - core.PAD / 2, x + half_width, highest + core.PAD / 2))
        if net in ports:
            top.add(rectangle((core.METAL5[0], core.PIN), x - half_width, lowest - core.PAD / 2,
                              x + half_width, highest + core.PAD / 2))
            top.add(gdstk.Label(net, (snap(x), snap((lowest + highest) / 2)), layer=core.METAL5[0],
                                texttype=core.TEXT))

    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    core.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))


def make_picture():
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS))
    core.save_picture(layout, PICTURE, 640, 700)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--picture":
        make_picture()
        return
    layout()
    print(f"{CELL}: {GDS}")
    if "--no-picture" not in sys.argv:
        subprocess.run([core.kit_python(), __file__, "--picture"], check=True,
                       env=dict(os.environ, KLAYOUT_PATH=str(core.KIT)))
        print(f"picture: {PICTURE}")


if __name__ == "__main__":
    main()
