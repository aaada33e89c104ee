"""gm/ID look-up on sizing/tables/, in um, uA/um, fF/um, Hz and V (magnitudes for the PMOS).

ln(ID/W) is a cubic Hermite in VGS with the simulated gm/ID as its slope, which holds
ID/W to about 0.2 % on the 25 mV grid. Between lengths the results are linear in 1/L,
between drain voltages linear in VDS, and nothing is extrapolated.
"""

import functools
import math
import pathlib
from dataclasses import dataclass

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent.parent / "sizing" / "tables"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BISECTIONS = 60


class OutOfRange(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float
    vdsat: float
    cgg_w: float
    gamma: float

    @property
    def gm_gds(self):
        return self.gm_id / self.gds_id

    @property
    def ft(self):
        return self.gm_id * self.id_w * 1e-6 / (2 * math.pi * self.cgg_w * 1e-15)


class Curve:
    """One VGS sweep at fixed L and VDS, from the gm/ID peak upwards."""

    def __init__(self, rows):
        self.vgs = rows[:, 2]
        self.log_id = np.log(rows[:, 3])
        self.gm_id = rows[:, 4]
        self.linear = {"gds_id": rows[:, 5], "vdsat": rows[:, 6], "cgg_w": rows[:, 7], "gamma": rows[:, 8]}

        # gm/id falls monotonically from its peak on a sane curve
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.gm_id) >= 0):
            raise ValueError("table curve is not monotonic in vgs and gm/id")

    def _interval(self, values, target, name):
        low, high = min(values[0], values[-1]), max(values[0], values[-1])
        if not low <= target <= high:
            raise OutOfRange(f"{name} {target:.4g} outside the table ({low:.4g} to {high:.4g})")
        if values[0] < values[-1]:
            index = int(np.searchsorted(values, target, side="right")) - 1
        else:
            index = int(np.searchsorted(-values, -target, side="right")) - 1
        return min(max(index, 0), len(values) - 2)

    def _hermite(self, index, t):
        h = self.vgs[index + 1] - self.vgs[index]
        y0, y1 = self.log_id[index], self.log_id[index + 1]
        s0, s1 = self.gm_id[index] * h, self.gm_id[index + 1] * h
        value = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * s0
                 + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * s1)
        slope = ((6 * t**2 - 6 * t) * y0 + (3 * t**2 - 4 * t + 1) * s0
                 + (-6 * t**2 + 6 * t) * y1 + (3 * t**2 - 2 * t) * s1) / h
        return value, slope

    def _point(self, index, t):
        log_id, gm_id = self._hermite(index, t)
        fields = {name: (1 - t) * column[index] + t * column[index + 1] for name, column in self.linear.items()}
        vgs = (1 - t) * self.vgs[index] + t * self.vgs[index + 1]
        return OperatingPoint(vgs=vgs, id_w=math.exp(log_id), gm_id=gm_id, **fields)

    def at_vgs(self, vgs):
        index = self._interval(self.vgs, vgs, "vgs")
        t = (vgs - self.vgs[index]) / (self.vgs[index + 1] - self.vgs[index])
        return self._point(index, t)

    def at_gm_id(self, gm_id):
        index = self._interval(self.gm_id, gm_id, "gm/id")

        # root of the cubic's derivative, a quadratic in t
        h = self.vgs[index + 1] - self.vgs[index]
        y0, y1 = self.log_id[index], self.log_id[index + 1]
        s0, s1 = self.gm_id[index] * h, self.gm_id[index + 1] * h
        a = 6 * y0 + 3 * s0 - 6 * y1 + 3 * s1
        b = -6 * y0 - 4 * s0 + 6 * y1 - 2 * s1
        c = s0 - gm_id * h
        roots = np.roots([a, b, c]) if abs(a) > 1e-12 else np.array([-c / b])
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if inside:
            t = min(max(inside[0], 0.0), 1.0)
        else:
            t = (self.gm_id[index] - gm_id) / (self.gm_id[index] - self.gm_id[index + 1])
        return self._point(index, t)

    def at_id_w(self, id_w):
        index = self._interval(self.log_id, math.log(id_w), "id/w")
        target = math.log(id_w)
        low, high = 0.0, 1.0
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if self._hermite(index, middle)[0] < target:
                low = middle
            else:
                high = middle
        return self._point(index, (low + high) / 2)


class Table:
    def __init__(self, path):
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
        if not lines or not lines[0].startswith("l_um,vds_v,vgs_v,id_w"):
            raise ValueError(f"{path}: unexpected columns")
        rows = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
        self.curves = {}
        for key in sorted({(row[0], row[1]) for row in rows}):
            pick = (rows[:, 0] == key[0]) & (rows[:, 1] == key[1])
            self.curves[key] = Curve(rows[pick])
        self.lengths = sorted({key[0] for key in self.curves})
        self.drains = sorted({key[1] for key in self.curves})


def device_name(device):
    if device in DEVICES.values():
        return device
    if device in DEVICES:
        return DEVICES[device]
    raise ValueError(f"unknown device {device!r}, use one of {', '.join(DEVICES)}")


@functools.lru_cache(maxsize=None)
def load(device, corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, use one of {', '.join(CORNERS)}")
    path = TABLES / f"{device_name(device)}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run python3 sizing/make_tables.py")
    return Table(path)


def _neighbours(grid, value, name, transform=lambda x: x):
    for point in grid:
        if abs(point - value) < 1e-9:
            return [(point, 1.0)]
    if not grid[0] < value < grid[-1]:
        raise OutOfRange(f"{name} {value:g} outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = next(index for index, point in enumerate(grid) if point > value)
    low, high = grid[upper - 1], grid[upper]
    weight = (transform(value) - transform(low)) / (transform(high) - transform(low))
    return [(low, 1 - weight), (high, weight)]


def _blend(points):
    names = ("vgs", "id_w", "gm_id", "gds_id", "vdsat", "cgg_w", "gamma")
    return OperatingPoint(**{name: sum(weight * getattr(point, name) for point, weight in points) for name in names})


def lookup(device, l, corner="tt", *, gm_id=None, vgs=None, id_w=None, vds=0.3):
    """Operating point at gate length l (um) and one of gm_id, vgs or id_w (uA/um)."""
    given = [name for name, value in (("gm_id", gm_id), ("vgs", vgs), ("id_w", id_w)) if value is not None]
    if len(given) != 1:
        raise ValueError("give exactly one of gm_id, vgs and id_w")
    table = load(device_name(device), corner)
    weights = [((length, drain), wl * wd)
               for length, wl in _neighbours(table.lengths, l, "l", lambda x: 1 / x)
               for drain, wd in _neighbours(table.drains, vds, "vds")]

    if gm_id is not None:
        return _blend([(table.curves[key].at_gm_id(gm_id), weight) for key, weight in weights])
    if vgs is not None:
        return _blend([(table.curves[key].at_vgs(vgs), weight) for key, weight in weights])
    if len(weights) == 1:
        return table.curves[weights[0][0]].at_id_w(id_w)

    # off the grid, id/w is reached by bisection on gm/id of the blended curves
    low = max(table.curves[key].gm_id[-1] for key, _ in weights)
    high = min(table.curves[key].gm_id[0] for key, _ in weights)

    def density(target):
        return _blend([(table.curves[key].at_gm_id(target), weight) for key, weight in weights]).id_w

    if not density(high) <= id_w <= density(low):
        raise OutOfRange(f"id/w {id_w:.4g} outside the table ({density(high):.4g} to {density(low):.4g})")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if density(middle) > id_w:
            low = middle
        else:
            high = middle
    return _blend([(table.curves[key].at_gm_id((low + high) / 2), weight) for key, weight in weights])
