import pathlib
import re
import runpy
import string
import sys
from dataclasses import dataclass

from wattsense import gmid

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE_LIST = ROOT / "sizing" / "devices.py"
NETLISTS = ROOT / "netlist"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GRID_UM = 0.01
FINGER_RANGE_UM = (0.15, 10.0)
CHECK_CORNERS = ("ss_hot", "ss_cold")


@dataclass(frozen=True)
class Device:
    block: str
    name: str
    type: str
    l: float
    ng: int
    reason: str
    id_ua: float = None
    gm_id: float = None
    w: float = None
    count: int = 1
    vds: float = 0.3

    def __post_init__(self):
        if self.type not in MODELS:
            raise ValueError(f"{self.block}/{self.name}: type must be nmos or pmos")
        sized = self.id_ua is not None and self.gm_id is not None
        if sized == (self.w is not None):
            raise ValueError(f"{self.block}/{self.name}: give either id_ua and gm_id, or w")
        if not 1 <= self.count <= len(string.ascii_lowercase):
            raise ValueError(f"{self.block}/{self.name}: count out of range")

    @property
    def instances(self):
        """Netlist names: the name itself, or name + a, b, c ... for repeated instances."""
        if self.count == 1:
            return [self.name]
        return [self.name + letter for letter in string.ascii_lowercase[:self.count]]


@dataclass(frozen=True)
class Sized:
    device: Device
    w: float
    typical: gmid.OperatingPoint = None
    checks: dict = None

    @property
    def finger(self):
        return self.w / self.device.ng


def load_devices(path=DEVICE_LIST):
    entries = runpy.run_path(str(path))["DEVICES"]
    devices = [Device(**entry) for entry in entries]
    seen = set()
    for device in devices:
        for name in device.instances:
            if (device.block, name) in seen:
                raise ValueError(f"{device.block}/{name} is listed twice")
            seen.add((device.block, name))
    return devices


def round_width(w, ng):
    finger = round(w / ng / GRID_UM) * GRID_UM
    return round(finger * ng, 2)


def width(device_type, l, id_ua, gm_id, ng, vds=0.3, corner="tt"):
    """Total width in um for id_ua at gm_id, fingers a multiple of 10 nm wide."""
    point = gmid.lookup(device_type, l, corner, gm_id=gm_id, vds=vds)
    return round_width(id_ua / point.id_w, ng)


def size(device):
    if device.w is not None:
        return Sized(device, device.w)
    try:
        w = width(device.type, device.l, device.id_ua, device.gm_id, device.ng, device.vds)
        density = device.id_ua / w
        typical = gmid.lookup(device.type, device.l, "tt", id_w=density, vds=device.vds)
        checks = {corner: gmid.lookup(device.type, device.l, corner, id_w=density, vds=device.vds)
                  for corner in CHECK_CORNERS}
    except gmid.OutOfRange as error:
        raise gmid.OutOfRange(f"{device.block}/{device.name}: {error}") from None
    return Sized(device, w, typical, checks)


def report(sized):
    sized = list(sized)
    head = ["block", "instance", "type", "w um", "l um", "ng", "id ua", "gm/id", "vdsat",
            "gm/id ss_hot", "vdsat ss_hot", "gm/id ss_cold", "vdsat ss_cold", "reason"]
    rows = []
    for item in sized:
        device = item.device
        name = device.name if device.count == 1 else f"{device.name}[a-{string.ascii_lowercase[device.count - 1]}]"
        row = [device.block, name, device.type, f"{item.w:.2f}", f"{device.l:.2f}", str(device.ng)]
        if item.typical is None:
            row += ["-"] * 7
        else:
            row += [f"{device.id_ua:g}", f"{item.typical.gm_id:.1f}", f"{item.typical.vdsat:.3f}"]
            for corner in CHECK_CORNERS:
                row += [f"{item.checks[corner].gm_id:.1f}", f"{item.checks[corner].vdsat:.3f}"]
        reason = device.reason
        if not FINGER_RANGE_UM[0] <= item.finger <= FINGER_RANGE_UM[1]:
            reason += f" (finger {item.finger:.2f} um, model fitted for 0.15 to 10 um)"
        rows.append(row + [reason])
    spans = [max(len(line[column]) for line in [head] + rows) for column in range(len(head))]
    lines = ["  ".join(cell.ljust(span) for cell, span in zip(line, spans)).rstrip() for line in [head] + rows]
    lines.insert(1, "  ".join("-" * span for span in spans))
    drains = sorted({item.device.vds for item in sized if item.typical is not None})
    lines.append(f"\nwidths from the tt table, gm/id and vdsat at the listed current, |vds| {', '.join(f'{vds:g}' for vds in drains)} v")
    return "\n".join(lines)


# netlist reading

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a plain number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """{subcircuit: {instance: (model, {parameter: text})}} for the x lines of a netlist file."""
    subcircuits = {}
    current = None
    for line in logical_lines(pathlib.Path(path).read_text()):
        line = re.sub(r"\s*=\s*", "=", line.lower())
        words = line.split()
        if words[0] == ".subckt":
            current = subcircuits.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if words[0] in current:
                raise ValueError(f"{path}: {words[0]} appears twice")
            current[words[0]] = (positional[-1] if positional else "", parameters)
    return subcircuits


def check_instance(device, name, subcircuits, expected_w):
    """Problems found for one listed instance, as a list of strings."""
    where = f"{device.block}/{name}"
    if device.block not in subcircuits:
        return [f"{where}: no .subckt {device.block}"]
    if name not in subcircuits[device.block]:
        return [f"{where}: instance missing"]
    model, parameters = subcircuits[device.block][name]
    problems = []
    if model != MODELS[device.type]:
        problems.append(f"{where}: model {model}, listed {MODELS[device.type]}")
    try:
        w = spice_number(parameters.get("w", "")) * 1e6
        l = spice_number(parameters.get("l", "")) * 1e6
        ng = int(round(spice_number(parameters.get("ng", "1"))))
    except ValueError as error:
        return problems + [f"{where}: {error}"]
    if abs(w / expected_w - 1) > 0.01:
        problems.append(f"{where}: w {w:.3f} um, listed {expected_w:.2f} um")
    if abs(l - device.l) > 1e-4:
        problems.append(f"{where}: l {l:.3f} um, listed {device.l:.3f} um")
    if ng != device.ng:
        problems.append(f"{where}: ng {ng}, listed {device.ng}")
    if parameters.get("m", "1") != "1":
        problems.append(f"{where}: m={parameters['m']}, the list has no multiplier")
    return problems


def main():
    print(report([size(device) for device in load_devices()]))


if __name__ == "__main__":
    sys.exit(main())
