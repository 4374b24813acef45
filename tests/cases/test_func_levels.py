"""The truth-table bench's gates (racmp.char.functional, issue 45) just past and just inside their
limits, for each side and kind, with the limits read from spec/limits.toml [cells.truth_table]
here (never from the module under test):

  * a 1 at or above high_frac x VDD, a 0 at or below low_frac x VDD, at the end-of-vector sample
    (a failure) and at the mid-vector sample (late settling), at 1.8 and 0.5 V, on planted levels;
  * the same through the bench's own evaluation of a planted waveform file (_evaluate);
  * a tie output within tie_tol_frac x VDD of its rail, on both sides of each rail;
  * the reported worst levels (lowest 1, highest 0) on unequal samples in both orders;
  * ../shared/cases/c-func-swing: inverter copies whose output stops just short of / just past
    90 % / 10 % of VDD (a load resistor), run through the bench's command line (`make func`'s
    entry point) on the C-extracted netlist; each verdict against the case's expected.txt;
  * planted bugs (tests/cases/planted/functional_levels_60_40.patch on a copy of the tree): the
    tests above, run on the copy, fail.
"""
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from racmp.char import functional as fn

from conftest import ROOT
from planted_copy import copy_env, planted_copy, planted_failures

LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["cells"]["truth_table"]
HIGH, LOW, TIE = LIMITS["high_frac"], LIMITS["low_frac"], LIMITS["tie_tol_frac"]
PAST, INSIDE = 1e-3, -1e-3     # relative step off a limit: just past it / just inside it
VDDS = (1.8, 0.5)
SWING = ROOT.parent / "shared/cases/c-func-swing"
SWING_CASES = ("high_88", "high_92", "low_12", "low_08")


def high_level(vdd, step):
    """An output `step` (relative) past the 1-level: below it for step > 0."""
    return HIGH * (1 - step) * vdd


def low_level(vdd, step):
    """An output `step` (relative) past the 0-level: above it for step > 0."""
    return LOW * (1 + step) * vdd


# --------------------------------------------------------------------------- one sample

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("sample", ["end", "mid"])
@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_level_gate(vdd, sample, expected, step, ok):
    """One sample just past the level (89.9 % for a 1, 10.01 % for a 0 of VDD) fails, just inside
    passes; the other sample of the vector sits at its rail."""
    level = high_level(vdd, step) if expected else low_level(vdd, step)
    rail = vdd if expected else 0.0
    end, mid = (level, rail) if sample == "end" else (rail, level)
    ok_end, ok_mid = fn.judge_levels(end, mid, expected, vdd)
    assert (ok_end, ok_mid) == ((ok, True) if sample == "end" else (True, ok)), (level / vdd)


@pytest.mark.parametrize("vdd", VDDS)
def test_wrong_rail_fails(vdd):
    for expected, v in ((1, 0.0), (0, vdd), (1, 0.5 * vdd), (0, 0.5 * vdd)):
        assert fn.judge_levels(v, v, expected, vdd) == (False, False)


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("where", [0, 3])
def test_vectors_end_fails_mid_is_late(vdd, where):
    """Over a vector sequence (1, 0, 1, 0): the one vector just past its level at the end sample is
    a failure, at the mid sample only a late settling; the others (at the rails) pass."""
    exp = np.array([1, 0, 1, 0])
    clean = np.where(exp == 1, vdd, 0.0)
    bad = high_level(vdd, PAST) if exp[where] else low_level(vdd, PAST)
    good = high_level(vdd, INSIDE) if exp[where] else low_level(vdd, INSIDE)
    end = clean.copy(); end[where] = bad
    assert fn.judge_vectors(end, clean, exp, vdd) == ([where], [])
    mid = clean.copy(); mid[where] = bad
    assert fn.judge_vectors(clean, mid, exp, vdd) == ([], [where])
    end[where] = good
    assert fn.judge_vectors(end, end, exp, vdd) == ([], [])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_levels_unequal_both_orders(order):
    """The reported worst 1 is the lowest of the 1-samples, the worst 0 the highest of the
    0-samples, whichever comes first."""
    vdd = 1.8
    hi, lo = [0.95 * vdd, 0.92 * vdd], [0.03 * vdd, 0.08 * vdd]
    if order:
        hi, lo = hi[::-1], lo[::-1]
    w = fn.worst_levels(np.array([hi[0], lo[0], hi[1], lo[1]]), np.array([1, 0, 1, 0]), vdd)
    assert w["min_high"] == pytest.approx(0.92 * vdd) and w["min_high_frac"] == pytest.approx(0.92)
    assert w["max_low"] == pytest.approx(0.08 * vdd) and w["max_low_frac"] == pytest.approx(0.08)


# --------------------------------------------------------------------------- tie cells

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("beyond", [False, True], ids=["toward", "beyond"])
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_tie_gate(vdd, expected, beyond, step, ok):
    """A tie output tie_tol_frac x (1 +- 1e-3) of VDD off its rail, toward the other rail or
    beyond its own: just past fails, just inside passes; the deviation's sign says the side."""
    off = TIE * (1 + step) * vdd
    sign = -1 if beyond else 1
    meas = (vdd - sign * off) if expected else sign * off
    assert fn.tie_ok(meas, expected, vdd) is ok, (meas, vdd)
    assert fn.tie_error(meas, expected, vdd) == pytest.approx(sign * off)


@pytest.mark.parametrize("text,what", [
    ("[cells]\n", "no usable [cells.truth_table]"),
    ("[cells.truth_table]\nhigh_frac = 0.9\nlow_frac = 0.1\n", "tie_tol_frac"),
    ("[cells.truth_table]\nhigh_frac = \"x\"\nlow_frac = 0.1\ntie_tol_frac = 0.01\n", "high_frac"),
    ("[cells.truth_table\nhigh_frac = 0.9\n", "TOMLDecodeError"),
    ("[cells.truth_table]\nhigh_frac = 0.1\nlow_frac = 0.9\ntie_tol_frac = 0.01\n", "low_frac < high_frac"),
], ids=["no_table", "no_key", "not_a_number", "garbled", "levels_swapped"])
def test_spec_errors_name_file_and_table(tmp_path, text, what):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    with pytest.raises(RuntimeError, match=re.escape(str(p))) as e:
        fn.truth_table_limits(p)
    assert "[cells.truth_table]" in str(e.value) and what in str(e.value), e.value


# --------------------------------------------------------------------------- through _evaluate

def _evaluate_planted(tmp_path, vdd, y1, y0):
    """The bench's evaluation of an inverter (A -> Y = ~A, two vectors) whose output is y1 during
    vector 0 (expects 1) and y0 during vector 1 (expects 0), written as ngspice's wrdata would."""
    T = fn.default_period(vdd)
    t = np.linspace(0, 2 * T, 401)
    y = np.where(t < T, y1, y0)
    np.savetxt(tmp_path / "tran_0.txt", np.column_stack([t, y]), header="time v(inv__y)",
               comments="")
    job = fn.CellJob("inv", Path("planted"), fn.TruthTable("inv", ["A"], ["Y"], [{"Y": 1}, {"Y": 0}]),
                     [], "")
    proc = subprocess.CompletedProcess([], 0, "", "")
    return fn._evaluate(job, tmp_path, [vdd], {vdd: T}, 2, proc, "tt")["vdd"][f"{vdd:g}"]


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_evaluate_planted_waveform(tmp_path, vdd, expected, step, ok):
    y1 = high_level(vdd, step) if expected else vdd
    y0 = 0.0 if expected else low_level(vdd, step)
    r = _evaluate_planted(tmp_path, vdd, y1, y0)
    assert r["pass"] is ok, r
    if ok:
        assert not r["failures"]
    else:
        vec = "vector 0 (A=0) output Y expected 1" if expected else "vector 1 (A=1) output Y expected 0"
        assert len(r["failures"]) == 1 and vec in r["failures"][0], r["failures"]


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_evaluate_planted_tie(tmp_path, vdd, step, ok):
    off = TIE * (1 + step) * vdd
    (tmp_path / "op_0.txt").write_text(f"v(tie__hi) v(tie__lo)\n{vdd - off!r} {off!r}\n")
    job = fn.CellJob("tie", Path("planted"), fn.TruthTable("tie", [], ["HI", "LO"], [{"HI": 1, "LO": 0}]),
                     [], "")
    r = fn._evaluate(job, tmp_path, [vdd], {vdd: 1e-9}, 0, subprocess.CompletedProcess([], 0, "", ""),
                     "tt")["vdd"][f"{vdd:g}"]
    assert r["pass"] is ok, r
    assert len(r["failures"]) == (0 if ok else 2), r["failures"]
    assert r["worst"]["HI"]["err_frac"] == pytest.approx(TIE * (1 + step))
    assert r["worst"]["LO"]["err_frac"] == pytest.approx(TIE * (1 + step))


# --------------------------------------------------------------------------- c-func-swing

def read_expected(path: Path) -> dict:
    """cell, corner, vdd, load (F) and verdict of a c-func-swing expected.txt; anything else is a
    failure (an unparsed statement is never a pass)."""
    text = path.read_text()
    m = re.match(r"(racmp__\w+) with ", text)
    v = re.search(r"Truth-table bench at (\w+) ([\d.]+) V \(([\d.]+) fF\): (FAIL|pass)\s*$", text, re.M)
    assert m and v, f"{path}: no '<cell> with' / 'Truth-table bench at <corner> <V> V (<C> fF): " \
                    f"FAIL|pass' line:\n{text}"
    return {"cell": m.group(1), "corner": v.group(1), "vdd": v.group(2),
            "load": float(v.group(3)) * 1e-15, "verdict": v.group(4)}


def bench_verdict(case_dir: Path, exp: dict, out: Path, env=None, cwd=ROOT) -> tuple[str, list]:
    """The truth-table bench's command line (`make func`'s entry point) on the case's netlist at
    the stated corner, supply and load: ('FAIL' | 'pass', failure lines).  A run that errs (no
    result, a netlist or port error, an exit code other than 0/1) fails the test here: only a
    level verdict is compared."""
    r = subprocess.run([sys.executable, "-m", "racmp.char.functional", "--cells", exp["cell"],
                        "--netlist-dir", str(case_dir), "--kind", "c", "--verilog-dir", str(ROOT / "verilog"),
                        "--corners", exp["corner"], "--vdd", exp["vdd"], "--load-cap", f"{exp['load']:g}",
                        "--out-dir", str(out)], capture_output=True, text=True, cwd=cwd,
                       env=env or copy_env(ROOT))
    assert r.returncode in (0, 1), r.stdout + r.stderr
    res = json.loads((out / f"{exp['corner']}.json").read_text())
    cell = res["cells"][exp["cell"]]
    assert "error" not in cell, cell
    vr = cell["vdd"][f"{float(exp['vdd']):g}"]
    assert (r.returncode == 0) == vr["pass"] == res["pass"], (r.returncode, vr)
    for f in vr["failures"]:
        assert re.search(r": vector \d+ \(.*\) output \w+ expected [01], measured ", f), f
    return ("pass" if vr["pass"] else "FAIL"), vr["failures"]


@pytest.fixture(scope="module")
def swing_cases(flow, tmp_path_factory):
    """../shared/cases/c-func-swing/make_cases.py on the C-extracted racmp__inv_1 (build/ext,
    written by the session's `make signoff`)."""
    out = tmp_path_factory.mktemp("c_func_swing")
    assert (SWING / "make_cases.py").is_file(), f"{SWING}: no make_cases.py"
    p = subprocess.run([sys.executable, str(SWING / "make_cases.py"), str(ROOT / "build/ext"), str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    made = sorted(d.name for d in out.iterdir() if (d / "expected.txt").is_file())
    assert made == sorted(SWING_CASES), made
    return out


@pytest.mark.needs("ngspice", "iverilog", "vvp", pdk=True)
@pytest.mark.parametrize("case", SWING_CASES)
def test_c_func_swing(swing_cases, tmp_path, case):
    d = swing_cases / case
    exp = read_expected(d / "expected.txt")
    verdict, failures = bench_verdict(d, exp, tmp_path / "out")
    assert verdict == exp["verdict"], (case, verdict, failures)
    if verdict == "FAIL":     # the failing vector is the weakened level
        want = "expected 1" if case.startswith("high") else "expected 0"
        assert failures and all(want in f for f in failures), failures


# --------------------------------------------------------------------------- planted bugs

PATCH = "functional_levels_60_40.patch"
GATE_TESTS = ("test_level_gate", "test_vectors_end_fails_mid_is_late", "test_evaluate_planted_waveform")


def test_planted_levels_60_40_fail(tmp_path):
    """The judging lines of the bench accepting a 1 from 60 % and a 0 up to 40 % of VDD (on a
    copy): the level-gate tests of this module fail there; on an unpatched copy they pass."""
    failed, out = planted_failures(tmp_path, PATCH, "test_func_levels.py",
                                   "not test_planted and not c_func_swing")
    assert set(GATE_TESTS) <= failed, out
    assert "test_tie_gate" not in failed, out      # the bug is in the level lines only


@pytest.mark.needs("ngspice", "iverilog", "vvp", pdk=True)
def test_planted_levels_60_40_swing(swing_cases, tmp_path):
    """The same bug on a copy gives c-func-swing's just-past cases (88 %, 12 %) the wrong verdict
    (pass), so test_c_func_swing fails on that copy."""
    root = planted_copy(tmp_path, PATCH)
    for case in ("high_88", "low_12"):
        exp = read_expected(swing_cases / case / "expected.txt")
        assert exp["verdict"] == "FAIL"
        verdict, _ = bench_verdict(swing_cases / case, exp, tmp_path / f"out_{case}", env=copy_env(root),
                                   cwd=root)
        assert verdict == "pass", case
