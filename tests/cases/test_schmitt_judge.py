"""The Schmitt bench's gates (racmp.char.hysteresis.judge, issue 45) just past and just inside their
limits, on planted rows and waveforms, with the limits read from spec/limits.toml [schmitt] here
(never from the module under test): the hysteresis window, the output's rail error at either rail
(the larger of its two deviations; unequal deviations in both orders), the reference inverter's
|window| (both signs) and the quasi-static VT move (the larger of two; both orders).  A planted
bug (tests/cases/planted/hysteresis_rail_err_min.patch: the smaller deviation instead of the
larger, on a copy of the tree) makes the rail tests here fail on that copy.
"""
import re
import tomllib

import numpy as np
import pytest

from racmp.char import hysteresis as H

from conftest import ROOT
from planted_copy import planted_failures

LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["schmitt"]
WINDOW, RAIL, REF = LIMITS["min_window_frac"], LIMITS["rail_frac"], LIMITS["ref_max_frac"]
QS = LIMITS["qs_shift_abs_mv"] * 1e-3          # V
PAST, INSIDE = 1e-3, -1e-3                      # relative step off a limit
VDDS = (1.8, 0.5)
CELL = "racmp__stinv_1"


def row(vdd, role="schmitt", cell=CELL, window=None, rail=0.0, qs=0.0):
    """A judged row of the bench: VT- at 0.4 VDD, the window (default 0.2 VDD), the rail error
    (fraction of VDD) and the quasi-static move (V)."""
    w = 0.2 * vdd if window is None else window
    vtm = 0.4 * vdd
    return {"cell": cell, "pin": "A", "role": role, "window": w, "vt_plus": vtm + w,
            "vt_minus": vtm, "rail_err_frac": rail, "qs_shift": qs, "qs_vt_plus": vtm + w,
            "qs_vt_minus": vtm}


def judged(a, vdd):
    res = {"tt": {"errors": [], "qs_factor": 2.0, "tran": {f"{a['cell']}:A": {f"{vdd:g}": a}}}}
    return H.judge(res, [vdd])


def sweep(vdd, hi, lo, inverting=True):
    """A planted quasi-static sweep (input 0 -> VDD -> 0) of a cell with VT+ = 0.6 VDD and
    VT- = 0.4 VDD whose output sits at `hi` where it should be at VDD and at `lo` where it
    should be at 0."""
    t = np.linspace(0.0, 2.0, 2001)
    x = vdd * (1 - np.abs(t - 1))
    up = t <= 1
    in_high = np.where(up, x >= 0.6 * vdd, x > 0.4 * vdd)      # the cell sees a 1 at its input
    out_high = ~in_high if inverting else in_high
    y = np.where(out_high, hi, lo)
    a = H.analyse(t, x, y, vdd, inverting)
    a.update(cell=CELL, pin="A", role="schmitt", qs_shift=0.0, qs_vt_plus=a["vt_plus"],
             qs_vt_minus=a["vt_minus"])
    return a


def rail_fails(fails):
    return [f for f in fails if "not restored to the rails" in f]


# --------------------------------------------------------------------------- rail error

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("inverting", [True, False], ids=["inverting", "non_inverting"])
@pytest.mark.parametrize("rail", ["high", "low"])
@pytest.mark.parametrize("beyond", [False, True], ids=["toward", "beyond"])
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_rail_gate_one_rail(vdd, inverting, rail, beyond, step, ok):
    """The output misses ONE rail by rail_frac x (1 +- 1e-3) of VDD (toward the other rail or
    beyond its own) and meets the other exactly: just past fails, just inside passes."""
    off = RAIL * (1 + step) * vdd * (-1 if beyond else 1)
    hi, lo = (vdd - off, 0.0) if rail == "high" else (vdd, off)
    a = sweep(vdd, hi, lo, inverting)
    assert a["rail_err_frac"] == pytest.approx(RAIL * (1 + step))
    fails = judged(a, vdd)
    assert bool(rail_fails(fails)) is not ok, fails
    assert len(fails) == (0 if ok else 1), fails


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("order", ["high_worse", "low_worse"])
def test_rail_error_is_the_larger_both_orders(vdd, order):
    """Unequal deviations, one just past the limit and one well inside, in both orders: the rail
    error is the larger one and the row fails; the smaller one alone would pass."""
    big, small = RAIL * (1 + PAST) * vdd, 0.5 * RAIL * vdd
    hi, lo = (vdd - big, small) if order == "high_worse" else (vdd - small, big)
    assert H.rail_err_frac(hi, lo, vdd) == pytest.approx(RAIL * (1 + PAST))
    assert H.rail_err_frac(vdd - small, small, vdd) == pytest.approx(0.5 * RAIL)
    for inverting in (True, False):
        a = sweep(vdd, hi, lo, inverting)
        assert a["rail_err_frac"] == pytest.approx(RAIL * (1 + PAST)), (inverting, a)
        assert rail_fails(judged(a, vdd)), (inverting, a)


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_rail_gate_on_row(vdd, step, ok):
    fails = judged(row(vdd, rail=RAIL * (1 + step)), vdd)
    assert bool(rail_fails(fails)) is not ok, fails


# --------------------------------------------------------------------------- window

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_window_gate(vdd, step, ok):
    """A Schmitt window of min_window_frac x (1 -+ 1e-3) of VDD: just below fails, just above
    passes; the rails are met."""
    fails = judged(row(vdd, window=WINDOW * (1 - step) * vdd), vdd)
    assert bool([f for f in fails if "hysteresis window" in f]) is not ok, fails
    assert len(fails) == (0 if ok else 1), fails


@pytest.mark.parametrize("vdd", VDDS)
def test_window_never_crossed_fails(vdd):
    a = row(vdd)
    a["window"], a["vt_plus"] = None, None
    assert any("never crossed VDD/2" in f for f in judged(a, vdd))


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_reference_window_gate(vdd, sign, step, ok):
    """The reference inverter's |window| at ref_max_frac x (1 +- 1e-3) of VDD, either sign: just
    past fails (the bench makes hysteresis), just inside passes."""
    a = row(vdd, role="ref", cell="racmp__inv_1", window=sign * REF * (1 + step) * vdd)
    fails = judged(a, vdd)
    assert bool([f for f in fails if "bench not quasi-static" in f]) is not ok, fails
    assert len(fails) == (0 if ok else 1), fails


# --------------------------------------------------------------------------- quasi-static

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("step,ok", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
def test_quasi_static_gate(vdd, step, ok):
    fails = judged(row(vdd, qs=QS * (1 + step)), vdd)
    assert bool([f for f in fails if "not quasi-static" in f]) is not ok, fails
    assert len(fails) == (0 if ok else 1), fails


@pytest.mark.parametrize("order", ["plus_moves_more", "minus_moves_more"])
def test_qs_shift_is_the_larger_both_orders(order):
    base = {"vt_plus": 1.0, "vt_minus": 0.7}
    big, small = QS * (1 + PAST), 0.5 * QS
    dp, dm = (big, small) if order == "plus_moves_more" else (small, big)
    slow = {"vt_plus": 1.0 - dp, "vt_minus": 0.7 + dm}
    assert H.qs_shift(base, slow) == pytest.approx(big)
    a = row(1.8, qs=H.qs_shift(base, slow))
    assert any("not quasi-static" in f for f in judged(a, 1.8))
    assert H.qs_shift(base, {"vt_plus": None, "vt_minus": 0.7}) is None


GOOD = "min_window_frac = 0.05\nrail_frac = 0.01\nref_max_frac = 0.01\nqs_shift_abs_mv = 0.5\n"


@pytest.mark.parametrize("text,what", [
    ("[other]\n", "no usable [schmitt]"),
    ("[schmitt]\n" + GOOD.replace("rail_frac = 0.01\n", ""), "rail_frac"),
    ("[schmitt]\n" + GOOD.replace("0.05", "\"5 %\""), "min_window_frac"),
    ("[schmitt\n" + GOOD, "TOMLDecodeError"),
    ("[schmitt]\n" + GOOD.replace("rail_frac = 0.01", "rail_frac = 1.0"), "(0, 1)"),
], ids=["no_table", "no_key", "not_a_number", "garbled", "out_of_range"])
def test_spec_errors_name_file_and_table(tmp_path, text, what):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    with pytest.raises(RuntimeError, match=re.escape(str(p))) as e:
        H.schmitt_limits(p)
    assert "[schmitt]" in str(e.value) and what in str(e.value), e.value


# --------------------------------------------------------------------------- planted bug

PATCH = "hysteresis_rail_err_min.patch"


def test_planted_rail_err_min_fails(tmp_path):
    """rail_err_frac taking the smaller deviation (on a copy): the tests with unequal deviations
    (and those missing one rail while meeting the other) fail there; on an unpatched copy every
    test of this module passes."""
    failed, out = planted_failures(tmp_path, PATCH, "test_schmitt_judge.py", "not test_planted")
    assert {"test_rail_error_is_the_larger_both_orders", "test_rail_gate_one_rail"} <= failed, out
    for order in ("high_worse", "low_worse"):
        assert re.search(rf"^FAILED \S+::test_rail_error_is_the_larger_both_orders\[{order}-", out, re.M), out
