"""The noise bench's island integrator on an RC with a known kT/C (tests/cases/noise)."""

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "noise" / "integrator.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def run(tmp_path, cisland):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = tmp_path / "integrator.sp"
    deck.write_text(DECK.read_text().replace(".param cisland = 1p", f".param cisland = {cisland}"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    figures = dict(re.findall(r"^(ratio|charge_rms) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"ratio", "charge_rms"}, result.stdout + result.stderr
    return float(figures["ratio"]), float(figures["charge_rms"])


@pytest.mark.parametrize("cisland, farads", [("1p", 1e-12), ("2p", 2e-12)])
def test_island_charge_is_kt_c(tmp_path, cisland, farads):
    ratio, charge = run(tmp_path, cisland)
    # the bench capacitor is 1 pF, so the drive ratio is the island capacitance in pF
    assert ratio == pytest.approx(farads / 1e-12, rel=0.01)
    # the island holds kT/C of voltage, so its charge is sqrt(kT C); the band loses under 1 %
    assert charge == pytest.approx(math.sqrt(BOLTZMANN * KELVIN * farads), rel=0.02)
    # referred by the measured ratio, as the bench refers the phi1 term over cs
    assert charge / (ratio * 1e-12) == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / farads), rel=0.02)
