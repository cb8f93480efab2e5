"""Tests of the start-up figure startup.t90_us, which the .control block of benches/startup.sp computes.

Each test runs the bench's text unchanged in ngspice, with stand-ins for the ref and bias cells in place of
the transistor cells: tests/cases/startup_*.spice, the same ports, each measured current (the ref branch
through the ammeter Vm1, ibn, idac) a PWL source whose 90 % crossings are known.  The deck is put together
the way a signoff run is: a title, the kit's low-voltage MOS models at tt (the bench's loads are kit MOS
diodes), the [spice] options of signoff/chalbit.toml, .temp 27, .param vdd=1.2, the stand-ins, then the
bench; a .spiceinit beside the deck loads the kit's OSDI models from $PDK_ROOT (default /opt/pdk).

A run counts only when ngspice exits 0, prints no error and no failed measure, and prints t90_us as a
number.  Anything else fails the test, and so does a missing ngspice, kit file, bench or case file.
Times are held to 0.05 us, the values at 100 us to 0.1 %: in these cases the first crossing, a falling
edge, or a factor of 2 in the threshold or the time is microseconds away from the answer.

Not done here: the transistor cells (the bench runs them at every corner under signoff).
"""
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "chalbit.toml"
LIMITS = ROOT / "signoff" / "chalbit.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
TOL_US = 0.05
REL_END = 1e-3
DEAD = 1000.0


class RunFailed(Exception):
    """The bench run gave no usable t90_us."""


def spice_options():
    with CONFIG.open("rb") as f:
        options = tomllib.load(f)["spice"]["options"]
    assert options.strip(), "empty [spice] options in signoff/chalbit.toml"
    return options


def t90_limit_us():
    with LIMITS.open("rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r.get("figure") == "startup.t90_us"]
    assert len(rows) == 1 and "max" in rows[0], "no single startup.t90_us row with a max"
    return float(rows[0]["max"])


def run_bench(stub, workdir):
    """Run benches/startup.sp, unchanged, against the stand-ins in `stub`; return (exit code, output)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    lib = KIT / "models" / "cornerMOSlv.lib"
    osdi = [KIT / "osdi" / name for name in OSDI]
    for path in [lib, BENCH, *osdi]:
        assert path.is_file(), f"missing {path}"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (workdir / ".spiceinit").write_text("\n".join(init + [f"osdi {p}" for p in osdi]) + "\n")
    deck = "\n".join([
        f"* startup bench against the stand-ins {stub.name}",
        f".lib {lib} mos_tt",
        f".option seed=1 {spice_options()}",
        ".temp 27",
        ".param vdd=1.2",
        f".include {stub}",
        BENCH.read_text(),
    ])
    (workdir / "run.sp").write_text(deck)
    proc = subprocess.run([ngspice, "-b", "run.sp"], cwd=workdir, capture_output=True, text=True,
                          timeout=120)
    return proc.returncode, proc.stdout + proc.stderr


def figures(code, out):
    """The `name = number` lines of a good run; RunFailed on an exit code, error, failed meas or no t90_us."""
    problems = [f"ngspice exit code {code}"] if code != 0 else []
    figs = {}
    for line in out.splitlines():
        if re.match(r"\s*error\b", line, re.I) or "failed!" in line:
            problems.append(line.strip())
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                figs[m[1]] = float(m[2])
            except ValueError:
                problems.append(f"unparsed: {line.strip()}")
    if "t90_us" not in figs:
        problems.append("no t90_us value")
    if problems:
        raise RunFailed("; ".join(problems))
    return figs


def case_figures(name, tmp_path):
    stub = CASES / f"startup_{name}.spice"
    assert stub.is_file(), f"missing {stub}"
    return figures(*run_bench(stub, tmp_path))


# name: crossing times (us) of ref, ibn, idac; their values at 100 us (uA); the expected t90_us
LIVE = {
    "live":        ((11.0, 8.2, 5.5),  (1.0, 1.0, 0.5), 11.0),   # ref latest
    "idac_latest": ((9.1, 11.0, 13.0), (1.0, 1.0, 0.5), 13.0),   # idac > ibn > ref
    "ibn_latest":  ((8.2, 14.0, 11.0), (1.0, 1.0, 0.5), 14.0),   # ibn > idac > ref
    "late":        ((25.0, 8.2, 5.5),  (1.0, 1.0, 0.5), 25.0),
    "dip_ref":     ((15.0, 8.2, 5.5),  (1.0, 1.0, 0.5), 15.0),   # first crossing 4.75 us
    "dip_ibn":     ((8.2, 15.0, 5.5),  (1.0, 1.0, 0.5), 15.0),
    "dip_idac":    ((8.2, 8.2, 15.0),  (1.0, 1.0, 0.5), 15.0),
    "weak":        ((11.0, 8.2, 5.5),  (0.6, 0.6, 0.3), 11.0),   # 0.6 of typical: not dead
    "creep":       ((65.0, 8.2, 5.5),  (1.0, 1.0, 0.5), 65.0),   # still rising until 100 us
}


@pytest.mark.parametrize("name", LIVE)
def test_known_crossings(name, tmp_path):
    times, ends, t90 = LIVE[name]
    figs = case_figures(name, tmp_path)
    for sig, t in zip(("ref", "ibn", "idac"), times):
        assert figs[f"t_{sig}_us"] == pytest.approx(t, abs=TOL_US), sig
    for sig, e in zip(("ref", "ibn", "idac"), ends):
        assert figs[f"{sig}_end_ua"] == pytest.approx(e, rel=REL_END), sig
    assert figs["t90_us"] == pytest.approx(t90, abs=TOL_US)


def test_late_fails_the_limit(tmp_path):
    figs = case_figures("late", tmp_path)
    assert figs["t90_us"] > t90_limit_us()


# 2 pA everywhere; one of the three at 0.4 of its typical value; the ref ammeter turned round (-1 uA)
@pytest.mark.parametrize("name", ["dead", "dead_ref", "dead_ibn", "dead_idac", "reversed_vm1"])
def test_dead_prints_1000(name, tmp_path):
    figs = case_figures(name, tmp_path)
    assert figs["t90_us"] == DEAD


def test_missing_ammeter_fails(tmp_path):
    code, out = run_bench(CASES / "startup_no_vm1.spice", tmp_path)
    assert not re.search(r"^[ \t]*t90_us[ \t]*=[ \t]*\S", out, re.M), "t90_us printed without the ref ammeter"
    with pytest.raises(RunFailed):
        figures(code, out)


def test_missing_include_fails(tmp_path):
    stub = CASES / "startup_absent.spice"
    assert not stub.exists()
    code, out = run_bench(stub, tmp_path)
    assert code != 0
    assert not re.search(r"^[ \t]*t90_us[ \t]*=", out, re.M)
    with pytest.raises(RunFailed):
        figures(code, out)
