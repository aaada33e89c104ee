import math
import pathlib
import subprocess
import sys

import pytest

from wattsense import budget

DESIGN = budget.DESIGN


def test_feedback_factor():
    assert budget.feedback_factor(1.0e-12, 0.25e-12, 0.2e-12) == pytest.approx(0.25 / 1.45, rel=1e-9)


def test_ktc_noise_by_hand():
    # sqrt(2 x 1.380649e-23 x 378.15 x 1.45e-12) / 1e-12 = 123.05 uV
    assert budget.ktc_noise(1.0e-12, 0.25e-12, 0.2e-12, 105) == pytest.approx(123.05e-6, rel=1e-3)


def test_ktc_noise_counts_both_sides():
    single = math.sqrt(budget.BOLTZMANN * 378.15 * 1.45e-12) / 1e-12
    assert budget.ktc_noise(1.0e-12, 0.25e-12, 0.2e-12, 105) / single == pytest.approx(math.sqrt(2), rel=1e-6)


def test_finite_gain_error():
    assert budget.finite_gain_error(6000, 0.25 / 1.45) == pytest.approx(9.667e-4, rel=1e-3)


def test_cap_ratio_sigma():
    # unit 166.7 um2: 0.0775 %, one side sqrt(1/4 + 1) x 0.0775 % = 0.0866 %, differential / sqrt(2)
    unit = budget.cap_unit_sigma(0.25e-12, 1.5e-15, 1e-2)
    assert unit == pytest.approx(0.07746e-2, rel=1e-3)
    sigma = budget.cap_ratio_sigma(1.0e-12, 0.25e-12, 0.25e-12, 1.5e-15, 1e-2)
    assert sigma == pytest.approx(0.06124e-2, rel=1e-3)


def test_table_gm():
    # tt, |vds| 0.3: pair gm/id 14.71 at 2.155 ua/um, sinks 12.76 at 1.905, sources 14.26 at 1.0
    assert budget.GM["pair"] == pytest.approx(14.71 * 250e-6, rel=1e-3)
    assert budget.GM["sink"] == pytest.approx(12.76 * 390e-6, rel=1e-3)
    assert budget.GM["source"] == pytest.approx(14.26 * 140e-6, rel=1e-3)
    assert DESIGN["gm_pair"] * DESIGN["ron_reset"] == pytest.approx(0.0323, rel=1e-9)


def test_offset_by_hand():
    # pair 3.1/sqrt(20.88), sinks 5.5/sqrt(307.1) x 12.76 x 390 / (14.71 x 250),
    # sources 3.1/sqrt(70) x 14.26 x 140 / (14.71 x 250), referral 1.45 + 0.0323 / 4, plus 0.5 of injection
    rows, total = budget.offset_rows(DESIGN)
    values = dict(rows)
    assert values["input pair, 1 sigma"] == pytest.approx(0.6784e-3, rel=1e-3)
    assert values["folding sinks by gm ratio, 1 sigma"] == pytest.approx(0.4246e-3, rel=1e-3)
    assert values["sources by gm ratio, 1 sigma"] == pytest.approx(0.2012e-3, rel=1e-3)
    assert budget.referral_factor(1.0e-12, 0.25e-12, 0.2e-12, 0.0323) == pytest.approx(1.458075, rel=1e-6)
    assert total == pytest.approx(4.110e-3, rel=2e-3)


def test_settling_by_hand():
    # f_cl 33.0 MHz, 6.908 / (2 pi f_cl) = 33.32 ns, plus 1 + 1 + 3 ns
    rows, total = budget.settling_rows(DESIGN)
    assert budget.linear_settling(33.0e6) == pytest.approx(33.32e-9, rel=1e-3)
    assert total == pytest.approx(38.32e-9, rel=1e-3)


def test_totals_against_limits():
    _, gain = budget.gain_rows(DESIGN)
    _, noise = budget.noise_rows(DESIGN)
    # 1 / (23281 x 0.1724) = 0.0249 %, total 0.3586 %, sqrt(123.0^2 + 90^2 + 30^2 + 50^2) = 163.2 uV
    assert gain == pytest.approx(0.3586e-2, rel=2e-3)
    assert noise == pytest.approx(163.2e-6, rel=1e-3)
    assert gain < budget.LIMITS["gain_error"]
    assert noise < budget.LIMITS["noise"]


def test_overrun_is_printed():
    text = budget.report(dict(DESIGN, a0=1000.0))
    assert "Over: finite gain, 1 / (A0 beta) is 0.58 % against its allocation of 0.1 %." in text
    assert "Over: the total is 0.9137 % against the specification's limit of 0.5 %." in text
    assert "Over: the total" not in budget.report()


def test_factor_of_two_is_caught():
    doubled = dict(DESIGN, cs=2 * DESIGN["cs"])
    assert budget.ktc_noise(doubled["cs"], doubled["cf"], doubled["cin"], 105) < 0.8 * 123.0e-6
    assert budget.feedback_factor(doubled["cs"], doubled["cf"], doubled["cin"]) < 0.61 * 0.25 / 1.45
    assert budget.linear_settling(2 * 38.0e6) == pytest.approx(28.93e-9 / 2, rel=1e-3)


def test_command_prints_markdown():
    completed = subprocess.run([sys.executable, "-m", "wattsense.budget"], cwd=pathlib.Path(budget.__file__).parents[1],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0
    for title in ("### Gain error", "### Noise", "### Offset", "### Settling"):
        assert title in completed.stdout
    assert "|---|" in completed.stdout


def test_readme_quotes_the_budget():
    readme = (pathlib.Path(budget.__file__).parents[1] / "README.md").read_text()
    start, end = "<!-- budget start -->\n", "\n<!-- budget end -->"
    assert start in readme and end in readme
    quoted = readme.split(start, 1)[1].split(end, 1)[0]
    assert quoted == budget.report().strip()
