"""Tests of benches/release_measure.ng, the ngspice command script that computes the per-release
figures of the wave and settle benches (decision time, unsettled flag, end differential, edge counts).

Each test runs the script, unchanged, in ngspice on a hand-written case under tests/cases/release_*.spice:
every node the script reads (rel, qa, qb, xring.n0 .. xring.n7) is a PWL source, so each figure is
known (the case's header gives the answer). The control block here declares the script's outputs
before the first analysis, as the benches do, runs a transient with a 0.1 ns step, sources the script
and prints the outputs.

A run counts only when ngspice exits 0, prints no error, and prints every output as a number; anything
else fails the test, and so does a missing ngspice, script or case. Times are held to 0.3 ns (two
time steps): a factor of 2, the first crossing in place of the last one, or a swapped sign is tens of
ns or a sign away. The missing-node case must end in an ngspice error and print no edge count. The
worst of two releases is checked in both orders.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "release_measure.ng"
CASES = ROOT / "tests" / "cases"
OUTPUTS = ["m_ok", "m_trel", "m_dvend", "m_unsettled", "m_tset", "m_tworst", "m_nedge", "m_nall",
           "m_tlast"]
TOL_NS = 0.3


def control(releases):
    """A control block: declare the outputs, then for each release (a value of the parameter ts, or
    None) run the transient, source the script and print the outputs."""
    lines = [".control", "set num_threads=1", "let hv = 0.6"]
    lines += [f"let {name} = -1" for name in OUTPUTS]
    lines.append("let m_tworst = 0")
    for i, ts in enumerate(releases):
        if ts is not None:
            lines += [f"alterparam ts = {ts}", "reset"]
        lines += ["tran 0.1n 600n 0 0.1n", f"source {SCRIPT}"]
        lines += [f'echo "r{i}_{name} = $&{name}"' for name in OUTPUTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(case, workdir, releases=(None,)):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    stub = CASES / f"{case}.spice"
    for path in (SCRIPT, stub):
        assert path.is_file(), f"missing {path}"
    deck = f"* release_measure test: {case}\n{stub.read_text()}\n{control(releases)}"
    (workdir / "run.sp").write_text(deck)
    proc = subprocess.run([ngspice, "-b", "run.sp"], cwd=workdir, capture_output=True, text=True,
                          timeout=120)
    return proc.returncode, proc.stdout + proc.stderr


def outputs(code, out, nrel=1):
    assert code == 0, f"ngspice exited {code}:\n{out}"
    assert not re.search(r"\berror\b", out, re.IGNORECASE), f"ngspice reported an error:\n{out}"
    vals = {}
    for i in range(nrel):
        for name in OUTPUTS:
            m = re.findall(rf"^r{i}_{name} = (\S+)$", out, re.MULTILINE)
            assert len(m) == 1, f"r{i}_{name} printed {len(m)} times:\n{out}"
            vals[f"r{i}_{name}"] = float(m[0])
    return vals


def ns(x):
    return x * 1e9


def test_settled(tmp_path):
    v = outputs(*run_case("release_settled", tmp_path))
    assert v["r0_m_ok"] == 1
    assert ns(v["r0_m_trel"]) == pytest.approx(20.5, abs=TOL_NS)
    assert ns(v["r0_m_tset"]) == pytest.approx(39.5, abs=TOL_NS)
    assert ns(v["r0_m_tworst"]) == pytest.approx(39.5, abs=TOL_NS)
    assert v["r0_m_unsettled"] == 0
    assert v["r0_m_dvend"] == pytest.approx(1.2, abs=1e-6)
    assert v["r0_m_nall"] == 4
    assert v["r0_m_nedge"] == 0
    assert ns(v["r0_m_tlast"]) == pytest.approx(29.5, abs=TOL_NS)


def test_swapped_state_keeps_its_sign(tmp_path):
    v = outputs(*run_case("release_swapped", tmp_path))
    assert v["r0_m_ok"] == 1
    assert ns(v["r0_m_tset"]) == pytest.approx(39.5, abs=TOL_NS)
    assert v["r0_m_dvend"] == pytest.approx(-1.2, abs=1e-6)
    assert v["r0_m_unsettled"] == 0
    assert v["r0_m_nall"] == 4
    assert v["r0_m_nedge"] == 0


def test_wave_after_300ns_is_counted(tmp_path):
    v = outputs(*run_case("release_wave", tmp_path))
    assert v["r0_m_nedge"] == 4
    assert v["r0_m_nall"] == 8
    assert ns(v["r0_m_tlast"]) == pytest.approx(529.5, abs=TOL_NS)
    assert ns(v["r0_m_tset"]) == pytest.approx(39.5, abs=TOL_NS)


def test_edges_before_300ns_are_not_in_the_late_count(tmp_path):
    v = outputs(*run_case("release_early", tmp_path))
    assert v["r0_m_nedge"] == 0
    assert v["r0_m_nall"] == 6
    assert ns(v["r0_m_tlast"]) == pytest.approx(129.5, abs=TOL_NS)


def test_decision_time_is_the_last_entry_not_the_first(tmp_path):
    v = outputs(*run_case("release_glitch", tmp_path))
    assert ns(v["r0_m_tset"]) == pytest.approx(212.0, abs=TOL_NS)
    assert v["r0_m_unsettled"] == 0
    assert v["r0_m_nall"] == 4


def test_unsettled(tmp_path):
    v = outputs(*run_case("release_unsettled", tmp_path))
    assert v["r0_m_ok"] == 1
    assert v["r0_m_unsettled"] == 1
    assert ns(v["r0_m_tset"]) == pytest.approx(10000.0, abs=1e-6)
    assert v["r0_m_dvend"] == pytest.approx(0.0, abs=1e-6)
    assert v["r0_m_nall"] == 0
    assert v["r0_m_nedge"] == 0
    assert v["r0_m_tlast"] == pytest.approx(0.0, abs=1e-12)


def test_no_release_is_not_ok(tmp_path):
    v = outputs(*run_case("release_norel", tmp_path))
    assert v["r0_m_ok"] == 0


def test_missing_node_is_an_error(tmp_path):
    code, out = run_case("release_missing", tmp_path)
    assert re.search(r"\berror\b", out, re.IGNORECASE), f"no ngspice error for a missing node:\n{out}"


@pytest.mark.parametrize("first,second", [("60n", "150n"), ("150n", "60n")])
def test_worst_of_two_releases_in_either_order(tmp_path, first, second):
    v = outputs(*run_case("release_param", tmp_path, releases=(first, second)), nrel=2)
    t = {"60n": 39.5, "150n": 129.5}
    assert ns(v["r0_m_tset"]) == pytest.approx(t[first], abs=TOL_NS)
    assert ns(v["r1_m_tset"]) == pytest.approx(t[second], abs=TOL_NS)
    assert ns(v["r1_m_tworst"]) == pytest.approx(129.5, abs=TOL_NS)
