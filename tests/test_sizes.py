import pytest

from wattsense import sizing

DEVICES = sizing.load_devices()
NETLIST_FILES = sorted(sizing.NETLISTS.glob("*.spice"))
SIZED = {device: sizing.size(device) for device in DEVICES}
CASES = [(device, name) for device in DEVICES for name in device.instances]


LISTED = {(device.block, name) for device, name in CASES}


def test_netlists_found():
    assert NETLIST_FILES, f"no netlists in {sizing.NETLISTS}"


@pytest.mark.parametrize("path", NETLIST_FILES, ids=[path.name for path in NETLIST_FILES])
def test_netlist_parses(path):
    assert sizing.read_subcircuits(path)


def problems_in(folder, device, name):
    path = folder / f"{device.block}.spice"
    if not path.exists():
        return [f"{device.block}/{name}: no {path.name}"]
    return sizing.check_instance(device, name, sizing.read_subcircuits(path), SIZED[device].w)


@pytest.mark.parametrize("device, name", CASES, ids=[f"{device.block}/{name}" for device, name in CASES])
def test_netlist_matches_list(device, name):
    assert problems_in(sizing.NETLISTS, device, name) == []


@pytest.mark.parametrize("path", NETLIST_FILES, ids=[path.name for path in NETLIST_FILES])
def test_every_transistor_is_listed(path):
    unlisted = [f"{block}/{name}" for block, instances in sizing.read_subcircuits(path).items()
                for name, (model, _) in instances.items()
                if model in sizing.MODELS.values() and (block, name) not in LISTED]
    assert unlisted == []


def test_missing_block_or_instance_fails(tmp_path):
    device, name = CASES[0]
    assert problems_in(tmp_path, device, name) == [f"{device.block}/{name}: no {device.block}.spice"]
    (tmp_path / f"{device.block}.spice").write_text(f".subckt {device.block} a b\n.ends\n")
    assert problems_in(tmp_path, device, name) == [f"{device.block}/{name}: instance missing"]


def test_width_by_hand():
    # pmos tt, l 0.5, vds 0.3: gm/id 16.98 at 0.6036 ua/um, so 100 ua needs 165.67 um
    assert sizing.width("pmos", 0.5, 100, 16.98, 8) == pytest.approx(165.68, rel=2e-3)

    # nmos tt, l 0.26, vds 0.3: gm/id 19.62 at 2.009 ua/um, so 50 ua needs 24.89 um
    assert sizing.width("nmos", 0.26, 50, 19.62, 2) == pytest.approx(24.88, rel=2e-3)


def test_width_scales_with_current():
    assert sizing.width("nmos", 0.5, 200, 14, 4) == pytest.approx(2 * sizing.width("nmos", 0.5, 100, 14, 4), rel=2e-3)


@pytest.mark.parametrize("device", DEVICES, ids=[f"{device.block}/{device.name}" for device in DEVICES])
def test_fingers_on_grid(device):
    finger = SIZED[device].finger
    assert abs(finger / 0.01 - round(finger / 0.01)) < 1e-6 or device.w is not None


def test_instances_of_repeated_device():
    device = sizing.Device(block="ota", name="xm1", type="pmos", l=0.26, id_ua=28.75, gm_id=17, ng=4, count=4,
                           reason="input pair")
    assert device.instances == ["xm1a", "xm1b", "xm1c", "xm1d"]


def test_spice_numbers():
    assert sizing.spice_number("29u") == pytest.approx(29e-6)
    assert sizing.spice_number("0.26U") == pytest.approx(0.26e-6)
    assert sizing.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert sizing.spice_number("2meg") == pytest.approx(2e6)
    assert sizing.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        sizing.spice_number("{wp}")


def test_checker_on_small_netlist(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(
        "* demo block\n"
        ".subckt demo a b c vdda vssa\n"
        "xm1 a b c vssa sg13_lv_nmos w=20u l=0.5u ng=2 $ sink\n"
        "xm2 a b c vssa sg13_lv_nmos\n"
        "+ w=40u l=0.5u ng=2\n"
        "xm3 a b c vdda sg13_lv_pmos w=20u l=0.5u ng=4\n"
        ".ends demo\n")
    subcircuits = sizing.read_subcircuits(path)
    device = sizing.Device(block="demo", name="xm1", type="nmos", l=0.5, ng=2, w=20.0, reason="sink")
    assert sizing.check_instance(device, "xm1", subcircuits, 20.0) == []
    assert sizing.check_instance(device, "xm1", subcircuits, 20.1) == []
    assert sizing.check_instance(device, "xm2", subcircuits, 20.0) != []
    assert sizing.check_instance(device, "xm3", subcircuits, 20.0) != []
    assert sizing.check_instance(device, "xm4", subcircuits, 20.0) != []

    other = sizing.Device(block="other", name="xm1", type="nmos", l=0.5, ng=2, w=20.0, reason="sink")
    assert sizing.check_instance(other, "xm1", subcircuits, 20.0) != []


def test_report_runs():
    text = sizing.report(SIZED.values())
    assert "gm/id ss_hot" in text
    for device in DEVICES:
        assert device.reason in text
