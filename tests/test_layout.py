import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


@pytest.mark.parametrize("cell", sorted(core.FLOORPLANS))
def test_floorplan_covers_netlist(cell):
    ports, devices = core.read_cell(cell)
    core.check_devices(cell, devices)
    assert ports and devices


def test_sizes_come_from_netlist():
    ports, devices = core.read_cell("ota")
    assert (devices["xm3p"].w, devices["xm3p"].l, devices["xm3p"].ng) == pytest.approx((152.32, 1.5, 28))
    assert devices["xm1a"].nets == ["xn", "inp", "tail", "tail"]


def test_changed_device_list_stops():
    ports, devices = core.read_cell("boost_n")
    devices["xmx"] = devices.pop("xmd")
    with pytest.raises(SystemExit, match=r"not in the floorplan: \['xmx'\].*no longer in the netlist: \['xmd'\]"):
        core.check_devices("boost_n", devices)


def test_finger_off_grid_stops():
    ports, devices = core.read_cell("boost_p")
    devices["xm1"].w = 4.005
    with pytest.raises(SystemExit, match="off the 10 nm grid"):
        core.check_devices("boost_p", devices)


def test_sink_rows_share_centroid():
    ports, devices = core.read_cell("ota")
    rows = [core.sink_row(devices, index)[1:-1] for index in (0, 1)]
    assert rows[0][:4] == ["xm3p", "xm3n", "xm3n", "xm3p"]
    assert rows[1] == [{"xm3p": "xm3n", "xm3n": "xm3p", "xm4p": "xm4n", "xm4n": "xm4p"}[name] for name in rows[0]]
    for first, second in core.SINKS:
        units = devices[first].ng // core.unit_fingers(devices[first], split=True)
        centres = []
        for name in (first, second):
            places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == name]
            assert len(places) == units
            centres.append((sum(x for x, y in places) / units, sum(y for x, y in places) / units))
        assert centres[0] == pytest.approx(centres[1])
