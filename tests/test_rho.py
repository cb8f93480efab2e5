"""Tests of benches/rho.py, which reads the balance and noise benches' run logs and prints rho.

The cases are hand-written run logs under tests/cases/rho_*/, laid out as signoff leaves them
(balance/tt_sample_N/run.log, noise/tt/run.log):
  rho_known  ibal_na = 2 + (-10, -5, 0, 5, 10) nA, sigma_i_na = 2 nA: the sample standard deviation
             (divisor N - 1) is sqrt(250/4) = 7.90569 nA, the population one 7.07107 nA; the mean
             lies above zero, so code 255's end (fs_high_sigma) is the nearer one.
  rho_wide   ibal_na = -5 + (-40, 0, 40, 20, -20) nA, sigma_i_na = 6 nA: sigma_mm = sqrt(1000) =
             31.6228 nA, rho = 5.27046; the mean lies below zero, so code 0's end is the nearer one,
             at 3.8896 sigma_mm: full scale does not cover +-4 sigma_mm.
  the rest   a garbled number, a missing figure line, a log that gave no figure, a figure printed
             twice, a missing log, a gap in the sample numbers, one sample only, no sample of the
             corner asked for, equal samples, a zero LSB, and noise logs with a missing, garbled,
             nan or zero sigma_i_na: each must exit non-zero with an error.
Figures are held to 1e-5 relative: population against sample deviation is 12 % apart, a factor of 2
or an inverted ratio is far outside.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rho.py"
CASES = ROOT / "tests" / "cases"


def run(case, noise_case=None, samples=None, corner="tt"):
    noise_case = noise_case or case
    cmd = [sys.executable, str(SCRIPT), "--balance", str(CASES / case / "balance"),
           "--noise", str(CASES / noise_case / "noise"), "--corner", corner]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=60)


def figures(out):
    vals = {}
    for line in out.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"unparsed output line: {line!r}"
        vals[name] = float(value)
    return vals


def test_known_answer_sample_std():
    r = run("rho_known", samples=5)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["samples"] == 5
    assert f["ibal_mean_na"] == pytest.approx(2.0, rel=1e-5)
    assert f["sigma_mm_na"] == pytest.approx(7.905694, rel=1e-5)  # not 7.071068 (population)
    assert f["sigma_noise_na"] == pytest.approx(2.0, rel=1e-5)
    assert f["rho"] == pytest.approx(3.952847, rel=1e-5)  # sigma_mm / sigma_noise, not inverted
    assert f["lsb_dac_na"] == pytest.approx(2.0, rel=1e-5)
    assert f["noise_over_lsb_dac"] == pytest.approx(1.0, rel=1e-5)
    assert f["lsb_max_na"] == pytest.approx(2.0 / 6, rel=1e-5)
    assert f["fs_na"] == pytest.approx(85.0, rel=1e-5)
    assert f["fs_low_sigma"] == pytest.approx((128 / 3 + 2) / 7.905694, rel=1e-5)
    assert f["fs_high_sigma"] == pytest.approx((127 / 3 - 2) / 7.905694, rel=1e-5)
    assert f["fs_covers_4sigma"] == 1


def test_known_answer_short_range_below():
    r = run("rho_wide")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["ibal_mean_na"] == pytest.approx(-5.0, rel=1e-5)
    assert f["sigma_mm_na"] == pytest.approx(31.62278, rel=1e-5)
    assert f["rho"] == pytest.approx(5.270463, rel=1e-5)
    assert f["lsb_max_na"] == pytest.approx(1.0, rel=1e-5)
    assert f["fs_na"] == pytest.approx(255.0, rel=1e-5)
    assert f["fs_low_sigma"] == pytest.approx(123 / 31.62278, rel=1e-5)
    assert f["fs_high_sigma"] == pytest.approx(132 / 31.62278, rel=1e-5)
    assert f["fs_covers_4sigma"] == 0


@pytest.mark.parametrize("case, noise_case, samples", [
    ("rho_garbled", "rho_known", None),
    ("rho_missing_figure", "rho_known", None),
    ("rho_no_figure", "rho_known", None),
    ("rho_duplicate", "rho_known", None),
    ("rho_missing_log", "rho_known", None),
    ("rho_gap", "rho_known", None),
    ("rho_one_sample", "rho_known", None),
    ("rho_same", "rho_known", None),
    ("rho_bad_lsb", "rho_known", None),
    ("rho_known", "rho_known", 20),  # fewer samples than the run asked for
    ("rho_does_not_exist", "rho_known", None),
    ("rho_known", "rho_noise_missing", None),
    ("rho_known", "rho_noise_garbled", None),
    ("rho_known", "rho_noise_nan", None),
    ("rho_known", "rho_noise_zero", None),
    ("rho_known", "rho_does_not_exist", None),
])
def test_bad_input_fails(case, noise_case, samples):
    r = run(case, noise_case, samples)
    assert r.returncode != 0
    assert "rho: ERROR" in r.stderr
    assert r.stdout == ""


def test_corner_without_samples_fails():
    r = run("rho_known", corner="slow")
    assert r.returncode != 0
    assert "rho: ERROR" in r.stderr and "no samples of slow" in r.stderr
    assert r.stdout == ""
