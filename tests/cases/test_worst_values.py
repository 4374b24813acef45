"""Every worst, least or greatest value that the comparator bench (racmp.char.comparator, its
results table and the keeper hold / noise table) reports or judges, on made-up unequal inputs,
in both orders: the extreme first in one case and last in the other, so that a min taken for a
max (or the first or the last value taken for either) fails (issue 37).

Levels used as limits here are the report's own definitions (COMP >= 90 % VDD high, <= 10 %
low, reports/comparators.md 'Checks run'), not read from the code."""
import json

import numpy as np
import pytest

from racmp.char import comparator as cmp

T, VDD = 40e-9, 1.8
NS = 1e-9
HI, LO = 0.9, 0.1           # the report's levels (fractions of VDD)
ORDERS = ("extreme_first", "extreme_last")


def ordered(values, order):
    """`values` has its extreme (largest or smallest: the caller puts it first) first, or last."""
    return list(values) if order == "extreme_first" else list(values)[::-1]


# --------------------------------------------------------------------------- dynamic (b, c)

class Pwl:
    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def to(self, t, v):
        assert t > self.pts[-1][0], (t, self.pts[-1])
        self.pts.append((t, v))

    def hold_until(self, t):
        self.to(t, self.pts[-1][1])


def dynamic_waves(seq, p):
    """RESET_B, DC and COMP of a made-up pulse generator and DOR4 comparator, piecewise linear
    with every crossing of interest at a breakpoint of known time; `p` holds per-cycle values:
    ro (reset start after the CLK rise), rw (reset width), gap (DC rise - RESET_B rise), dch (DC
    high), low (COMP's level after the reset), det (window start -> COMP 90 %), sag (lowest
    COMP between detection and window end), post (lowest COMP after the window), bump (highest
    COMP of an equal cycle, after the window), rlow (RESET_B's lowest), dhi (DC's highest)."""
    n = len(seq)
    e = 0.02 * NS
    rst, dc, y = Pwl(VDD), Pwl(0.0), Pwl(VDD)      # COMP high before the first reset
    level = 0.0
    for k in range(n):
        c = (k + cmp.CLK_RISE) * T
        r0 = c + p["ro"][k]
        r1 = r0 + p["rw"][k]
        dr = r1 + p["gap"][k]
        w0 = max(r1, dr)
        w1 = dr + p["dch"][k]
        rst.hold_until(r0 - e)
        rst.to(r0, VDD / 2)
        rst.to(r0 + e, 0.05 * VDD)
        rst.to(r0 + 0.41 * (r1 - r0), p["rlow"][k] * VDD)
        rst.to(r1 - e, 0.05 * VDD)
        rst.to(r1, VDD / 2)
        rst.to(r1 + e, VDD)
        dc.hold_until(dr - e)
        dc.to(dr, VDD / 2)
        dc.to(dr + e, 0.95 * VDD)
        dc.to(dr + 0.1 * NS, p["dhi"][k] * VDD)
        dc.to(w1 - e, 0.95 * VDD)
        dc.to(w1, VDD / 2)
        dc.to(w1 + e, 0.0)
        # COMP: the reset pulls it to its low level before the window opens
        y.hold_until(r0 + 0.1 * NS)
        y.to(r0 + 0.3 * NS, p["low"][k] * VDD)
        level = p["low"][k] * VDD
        a, b = seq[k]
        if a != b:
            td = w0 + p["det"][k]
            ts = td - 0.1 * NS        # a straight rise through 90 % VDD at td (no point there)
            y.hold_until(ts)
            y.to(ts + (td - ts) * (VDD - level) / (HI * VDD - level), VDD)
            y.to(td + 0.2 * NS, p["sag"][k] * VDD)
            y.to(td + 0.35 * NS, VDD)
            y.hold_until(w1 + 0.2 * NS)
            y.to(w1 + 0.5 * NS, p["post"][k] * VDD)
            y.to(w1 + 0.8 * NS, VDD)
            level = VDD
        else:
            y.hold_until(w1 + 1.0 * NS)
            y.to(w1 + 2.0 * NS, p["bump"][k] * VDD)
            y.to(w1 + 3.0 * NS, level)
    for s in (rst, dc, y):
        s.hold_until(n * T)
    # the time points: the breakpoints (every extreme and every crossing but COMP's 90 % one)
    t = np.array(sorted({t for s in (rst, dc, y) for t, _ in s.pts}))

    def ev(s):
        return np.interp(t, [q[0] for q in s.pts], [q[1] for q in s.pts])
    return t, ev(rst), ev(dc), ev(y)


SEQ_DYN = [(0, 0), (1, 0), (0, 0), (2, 0), (0, 0), (4, 0), (0, 0), (8, 0), (8, 8)]
DIFF = [k for k, (a, b) in enumerate(SEQ_DYN) if a != b]        # 1, 3, 5, 7
EQUAL = [k for k, (a, b) in enumerate(SEQ_DYN) if a == b]


def dyn_params(order, **over):
    """Per-cycle values; each list of the difference (or equal) cycles has its extreme first or
    last.  Values differ from each other by far more than any tie rule."""
    n = len(SEQ_DYN)
    p = {"ro": [0.2 * NS] * n, "rw": [1.4 * NS] * n, "gap": [0.05 * NS] * n,
         "dch": [1.8 * NS] * n, "low": [0.01] * n, "det": [0.6 * NS] * n, "sag": [0.99] * n,
         "post": [0.99] * n, "bump": [0.02] * n, "rlow": [0.01] * n, "dhi": [0.99] * n}
    per_cycle = {   # extreme first: largest, or smallest, as the value is judged
        "ro": [0.10, 0.30, 0.25, 0.20, 0.28, 0.22, 0.26, 0.24, 0.27],        # least
        "rw": [1.60, 1.40, 1.45, 1.50, 1.42, 1.48, 1.44, 1.46, 1.43],        # greatest
        "gap": [-0.08, 0.05, 0.02, 0.04, 0.03, -0.02, 0.01, 0.06, 0.02],     # least (overlap)
        "dch": [2.20, 1.80, 1.90, 2.00, 1.85, 1.95, 1.88, 1.92, 1.86],       # greatest
        "rlow": [0.000, 0.03, 0.02, 0.04, 0.025, 0.035, 0.015, 0.03, 0.02],  # least
        "dhi": [1.000, 0.96, 0.97, 0.95, 0.975, 0.965, 0.955, 0.97, 0.96],   # greatest
        "low": [0.08, 0.01, 0.02, 0.03, 0.015, 0.025, 0.012, 0.018, 0.02],   # greatest
    }
    for q, v in per_cycle.items():
        p[q] = [x * (NS if q in ("ro", "rw", "gap", "dch") else 1) for x in ordered(v, order)]
    for q, v in {"det": [0.90, 0.50, 0.60, 0.70], "sag": [0.93, 0.99, 0.97, 0.98],
                 "post": [0.95, 0.995, 0.985, 0.975]}.items():     # greatest, least, least
        for k, x in zip(DIFF, ordered(v, order)):
            p[q][k] = x * (NS if q == "det" else 1)
    for k, x in zip(EQUAL, ordered([0.09, 0.03, 0.05, 0.04, 0.06], order)):   # greatest
        p["bump"][k] = x
    for q, v in over.items():
        p[q] = v
    return p


def run_dynamic(p, seq=SEQ_DYN):
    t, rst, dc, y = dynamic_waves(seq, p)
    exp = [{"reset": 0, "window": int(a != b), "hold": int(a != b)} for a, b in seq]
    return cmp.evaluate_dynamic("x", "tt", VDD, T, t, y, rst, dc, seq, exp)


@pytest.mark.parametrize("order", ORDERS)
def test_dynamic_worst_values_both_orders(order):
    p = dyn_params(order)
    r = run_dynamic(p)
    assert r["pass"], r["failures"][:3]
    w = r["worst"]
    det = [p["det"][k] for k in DIFF]
    # detect: the worst (largest) of the difference cycles, and that cycle named
    assert w["detect_time_s"][1] == pytest.approx(max(det), rel=1e-6)
    assert w["detect_time_s"][0] == pytest.approx(min(det), rel=1e-6)
    k = DIFF[det.index(max(det))]
    assert k == (DIFF[0] if order == "extreme_first" else DIFF[-1])
    assert w["detect_cycle"]["cycle"] == k
    assert w["detect_cycle"]["from"] == list(SEQ_DYN[k - 1])
    assert w["detect_cycle"]["to"] == list(SEQ_DYN[k])
    assert (w["detect_cycle"]["near"], w["detect_cycle"]["of"]) == (1, len(DIFF))
    # COMP after the detection: the least of the sags; after the window: the least of 'post'
    assert w["different_min_after_detect_frac"] == pytest.approx(
        min(p["sag"][k] for k in DIFF), rel=1e-9)
    assert w["different_min_after_window_frac"] == pytest.approx(
        min(p["post"][k] for k in DIFF), rel=1e-9)
    # equal cycles: the greatest COMP; the reset: the greatest of the per-cycle lows
    assert w["equal_max_frac"] == pytest.approx(max(p["bump"][k] for k in EQUAL), rel=1e-9)
    assert w["reset_max_of_min_frac"] == pytest.approx(max(p["low"]), rel=1e-9)
    # the pulse generator's ranges and extremes
    rw, dch = p["rw"], p["dch"]
    assert r["reset_width_s"] == pytest.approx([min(rw), max(rw)], rel=1e-6)
    win = [p["dch"][k] - max(0.0, -p["gap"][k]) for k in range(len(SEQ_DYN))]
    assert r["window_s"] == pytest.approx([min(win), max(win)], rel=1e-6)
    assert r["dc_high_s"] == pytest.approx([min(dch), max(dch)], rel=1e-6)
    assert r["reset_dc_overlap_s"] == pytest.approx(max(-g for g in p["gap"]), rel=1e-6)
    assert r["reset_start_after_clk_s"] == pytest.approx(min(p["ro"]), rel=1e-6)
    assert r["reset_b_min_frac"] == pytest.approx(min(p["rlow"]), abs=1e-12)
    assert r["dc_max_frac"] == pytest.approx(max(p["dhi"]), rel=1e-9)


def test_dynamic_worst_cycle_tie_rule():
    """Two cycles with the same (largest) detect: the earlier is named, in either order of the
    other values; a cycle well below the worst is never named."""
    for order in ORDERS:
        p = dyn_params(order)
        for k, x in zip(DIFF, [0.5, 0.8, 0.6, 0.8] if order == "extreme_first" else
                        [0.8, 0.6, 0.8, 0.5]):
            p["det"][k] = x * NS
        w = run_dynamic(p)["worst"]
        want = DIFF[1] if order == "extreme_first" else DIFF[0]
        assert w["detect_cycle"]["cycle"] == want
        assert w["detect_cycle"]["near"] == 2


@pytest.mark.parametrize("where", ("early", "late"))
def test_dynamic_judged_levels_one_bad_cycle(where):
    """The per-cycle judgements (COMP's extremes over a phase): one cycle just past a level fails
    alone, whether it comes first or last among the cycles; the rest pass."""
    order = "extreme_first" if where == "early" else "extreme_last"
    # an equal cycle whose COMP rises to 12 % VDD after the window (the others <= 6 %)
    p = dyn_params(order)
    eq = EQUAL[0] if where == "early" else EQUAL[-1]
    p["bump"][eq] = 0.12
    r = run_dynamic(p)
    assert not r["pass"] and r["failure_kinds"]["equal_hold"] == 1, r["failure_kinds"]
    assert sum(r["failure_kinds"].values()) == 1 and f"cycle {eq} " in r["failures"][0]
    # just inside: 9.5 % passes
    p["bump"][eq] = 0.095
    assert run_dynamic(p)["pass"]
    # a difference cycle whose COMP sags to 88 % VDD after the detection
    p = dyn_params(order)
    d = DIFF[0] if where == "early" else DIFF[-1]
    p["sag"][d] = 0.88
    r = run_dynamic(p)
    assert not r["pass"] and r["failure_kinds"]["different_hold"] == 1, r["failure_kinds"]
    assert sum(r["failure_kinds"].values()) == 1 and f"cycle {d} " in r["failures"][0]
    p["sag"][d] = 0.91
    assert run_dynamic(p)["pass"]
    # a reset that leaves COMP at 12 % VDD
    p = dyn_params(order)
    c = EQUAL[1] if where == "early" else EQUAL[-1]      # equal cycles after a difference
    p["low"][c] = 0.12
    r = run_dynamic(p)
    assert not r["pass"] and r["failure_kinds"]["reset"] == 1, r["failure_kinds"]
    assert f"cycle {c} " in r["failures"][0]


# --------------------------------------------------------------------------- static (a, d)

SEQ_ST = [(0, 0), (1, 0), (1, 1), (1, 3), (3, 3), (7, 3), (7, 7)]   # COMP 0 1 0 1 0 1 0


def static_wave(seq, lag, end):
    """COMP of a made-up static comparator: in a cycle where it changes, a 0.2 ns edge that
    passes 50 % VDD lag[k] after the cycle start; in every cycle it ends at end[k] x VDD."""
    exp = [int(a != b) for a, b in seq]
    pts = [(0.0, end[0] * VDD)]
    for k in range(1, len(seq)):
        k0 = k * T
        prev = pts[-1][1]
        if exp[k] != exp[k - 1]:
            tgt = end[k] * VDD
            pts += [(k0 + lag[k] - 0.1 * NS, prev), (k0 + lag[k], VDD / 2),
                    (k0 + lag[k] + 0.1 * NS, tgt)]
        else:
            pts += [(k0 + 1 * NS, prev), (k0 + 2 * NS, end[k] * VDD)]
    pts.append((len(seq) * T, pts[-1][1]))
    t = np.array(sorted({q[0] for q in pts} | set(np.linspace(0, len(seq) * T, 801).tolist())))
    y = np.interp(t, [q[0] for q in pts], [q[1] for q in pts])
    return t, y, [{"end": e} for e in exp]


@pytest.mark.parametrize("order", ORDERS)
def test_static_worst_values_both_orders(order):
    changes = list(range(1, len(SEQ_ST)))
    lags = ordered([0.95, 0.40, 0.55, 0.70, 0.50, 0.60], order)          # greatest first
    lag = {k: x * NS for k, x in zip(changes, lags)}
    highs = [k for k, (a, b) in enumerate(SEQ_ST) if a != b]             # 1, 3, 5
    lows = [k for k, (a, b) in enumerate(SEQ_ST) if a == b]              # 0, 2, 4, 6
    end = [0.0] * len(SEQ_ST)
    for k, x in zip(highs, ordered([0.93, 0.99, 0.97], order)):          # least first
        end[k] = x
    for k, x in zip(lows, ordered([0.08, 0.01, 0.03, 0.02], order)):     # greatest first
        end[k] = x
    t, y, exp = static_wave(SEQ_ST, lag, end)
    r = cmp.evaluate_static("x", "tt", VDD, T, t, y, SEQ_ST, exp)
    assert r["pass"], r["failures"]
    half = cmp.EDGE_FRAC * T / 2
    worst = max(lag.values())
    assert r["max_delay_s"] == pytest.approx(worst - half, rel=1e-6)
    k = max(lag, key=lag.get)
    assert k == (changes[0] if order == "extreme_first" else changes[-1])
    assert r["max_delay_cycle"]["cycle"] == k
    assert r["max_delay_cycle"]["to"] == list(SEQ_ST[k])
    assert r["max_delay_cycle"]["from"] == list(SEQ_ST[k - 1])
    assert r["worst"]["min_high_frac"] == pytest.approx(min(end[k] for k in highs), rel=1e-9)
    assert r["worst"]["max_low_frac"] == pytest.approx(max(end[k] for k in lows), rel=1e-9)


@pytest.mark.parametrize("where", ("early", "late"))
def test_static_judged_end_level_one_bad_cycle(where):
    lag = {k: 0.5 * NS for k in range(1, len(SEQ_ST))}
    end = [0.02 if a == b else 0.98 for a, b in SEQ_ST]
    hi_k = 1 if where == "early" else 5
    end[hi_k] = 0.88                                  # just below 90 %
    t, y, exp = static_wave(SEQ_ST, lag, end)
    r = cmp.evaluate_static("x", "tt", VDD, T, t, y, SEQ_ST, exp)
    assert not r["pass"] and len(r["failures"]) == 1 and f"cycle {hi_k} " in r["failures"][0]
    end[hi_k] = 0.91
    t, y, exp = static_wave(SEQ_ST, lag, end)
    assert cmp.evaluate_static("x", "tt", VDD, T, t, y, SEQ_ST, exp)["pass"]


# --------------------------------------------------------------------------- report

def _result(label_vals):
    """A made-up build/cmp/<corner>.json holding only what write_report reads."""
    comps = {}
    for label in cmp.DEFAULT_LABELS:
        dyn = cmp.TOPOLOGIES[cmp.parse_variant(label).topo]["dynamic"]
        vdd = {}
        for v in ("1.8", "0.5"):
            det, cyc, near = label_vals
            r = {"pass": True, "failures": [], "n_failures": 0, "period_s": T}
            wc = {"cycle": cyc, "from": [0, 0], "to": [1, 0], "near": near, "of": 64}
            if dyn:
                r.update(reset_width_s=[1.4e-9, 1.5e-9], window_s=[1.7e-9, 1.8e-9],
                         worst={"detect_time_s": [det[0], det[1]], "detect_cycle": wc})
            else:
                r.update(max_delay_s=det[1], max_delay_cycle=wc, worst={})
            vdd[v] = r
        comps[label] = {"vdd": vdd}
    return {"comparators": comps, "vectors": "full", "load_cap": 5e-15, "reltol": 1e-4}


def test_report_writes_the_worst_detect_not_the_least(tmp_path):
    """write_report's detect column is the largest of the [least, largest] pair it is given, in
    the row, with the named cycle and its near-worst count."""
    for c in ("tt", "ss"):
        (tmp_path / f"{c}.json").write_text(json.dumps(_result(([0.5e-9, 0.9e-9], 3, 2))))
    text = cmp.write_report(tmp_path, tmp_path / "c.md")
    row = next(ln for ln in text.splitlines() if ln.startswith("| racmp_cmp4_b | tt | 1.8 |"))
    cells = [x.strip() for x in row.strip("|").split("|")]
    assert cells[6] == "0.9" and cells[8] == "(0,0) -> (1,0)" and cells[9] == "2/64", cells
    row = next(ln for ln in text.splitlines() if ln.startswith("| racmp_cmp4_a | tt | 1.8 |"))
    assert [x.strip() for x in row.strip("|").split("|")][7] == "0.9"
    assert "Tie rule: the earliest cycle" in text


# --------------------------------------------------------------------------- keeper hold

@pytest.mark.parametrize("order", ORDERS)
def test_hold_verdict_least_vn_greatest_z_both_orders(order):
    """min V(N) over the window (its dip first or last in it), max Z there, Z trip from the
    sweep; values outside the window do not count."""
    v, t_on, t_off = 0.5, 20e-9, 120e-9
    t = np.linspace(0, 130e-9, 1301)
    n = np.full_like(t, 0.499)
    z = np.full_like(t, 0.001)
    dips = ordered([(0.40, 0.030), (0.46, 0.010), (0.45, 0.020)], order)   # (V(N), Z) least N first
    for (vn, vz), tc in zip(dips, (30e-9, 70e-9, 110e-9)):
        i = np.argmin(np.abs(t - tc))
        n[i], z[i] = vn, vz
    n[np.argmin(np.abs(t - 10e-9))] = 0.30          # before the window: not counted
    z[np.argmin(np.abs(t - 125e-9))] = 0.40         # after it: not counted
    sweep = np.linspace(0, v, 501)
    zt = np.where(sweep < 0.363, v, 0.0) + 0 * sweep
    zt = v / (1 + np.exp((sweep - 0.363) / 0.005))  # Z falls as N rises, VDD/2 at 0.363 V
    r = cmp.hold_verdict(t, n, z, sweep, zt, v, t_on, t_off)
    assert r["vmin_n"] == pytest.approx(0.40) and r["zmax"] == pytest.approx(0.030)
    assert r["t_vmin_s"] == pytest.approx((30e-9 if order == "extreme_first" else 110e-9) - t_on,
                                          abs=0.2e-9)
    assert r["vtrip"] == pytest.approx(0.363, abs=1e-4)
    assert r["margin_v"] == pytest.approx(0.40 - 0.363, abs=1e-4) and r["pass"]
    # the dip just below the trip point fails, whichever place it has; just above passes
    i = np.argmin(np.abs(t - (30e-9 if order == "extreme_first" else 110e-9)))
    n[i] = 0.360
    assert not cmp.hold_verdict(t, n, z, sweep, zt, v, t_on, t_off)["pass"]
    n[i] = 0.366
    assert cmp.hold_verdict(t, n, z, sweep, zt, v, t_on, t_off)["pass"]
    # Z just past VDD/2 at one point fails
    z[i] = 0.26
    assert not cmp.hold_verdict(t, n, z, sweep, zt, v, t_on, t_off)["pass"]


@pytest.mark.parametrize("order", ORDERS)
def test_longest_window_both_orders(order, tmp_path):
    """The hold test's window is the longest of every corner, supply and comparator."""
    wins = ordered([436e-9, 122e-9, 429e-9, 2.2e-9], order)
    for i, (c, w) in enumerate(zip(("aa", "bb", "cc", "dd"), wins)):
        (tmp_path / f"{c}.json").write_text(json.dumps(
            {"corner": c, "comparators": {"b": {"vdd": {"0.5": {"window_s": [w * 0.98, w]}}},
                                           "c": {"vdd": {"0.5": {"window_s": [w * 0.5,
                                                                              w * 0.9]}}}}}))
    best = cmp.longest_window(tmp_path)
    assert best["window_s"] == pytest.approx(436e-9)
    assert best["corner"] == ("aa" if order == "extreme_first" else "dd")
    assert best["comparator"] == "b"


# --------------------------------------------------------------------------- Liberty writer

from racmp.cells import CELLS                       # noqa: E402
from racmp.char import dynamic as D                 # noqa: E402
from racmp.char import grid as G                    # noqa: E402
from racmp.char import liberty as L                 # noqa: E402
from racmp.char import measure as M                 # noqa: E402
from racmp.char.arcs import Arc                     # noqa: E402
from racmp.char.job import CellResult               # noqa: E402


@pytest.mark.parametrize("order", ORDERS)
def test_dor4_dc_tables_take_the_worse_history_point_by_point(order):
    """The DC -> Z tables are, at every point, the larger of the two A histories (each table on
    its own), whichever history holds the larger value at a point and in whichever order the two
    are given."""
    h1 = {"delay": [[1.0, 5.0], [3.0, 2.0]], "tran": [[0.4, 0.1], [0.9, 0.2]],
          "energy": [[7.0, 1.0], [2.0, 8.0]]}
    h2 = {"delay": [[2.0, 4.0], [1.0, 6.0]], "tran": [[0.3, 0.6], [0.5, 0.7]],
          "energy": [[3.0, 9.0], [4.0, 1.0]]}
    first, late = (h1, h2) if order == "extreme_first" else (h2, h1)
    tab = {"cell_rise": first["delay"], "rise_transition": first["tran"],
           "rise_power": first["energy"]}

    def get(d, e, q):
        assert d == "late" and e == "rise"
        return late[q]
    r = CellResult("racmp__dor4fb_1", None)
    out = D.Dor4Family._worse_history(None, r, tab, "dc", "late", "rise", get)
    for name, q in (("cell_rise", "delay"), ("rise_transition", "tran"), ("rise_power", "energy")):
        want = [[max(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(h1[q], h2[q])]
        assert out[name] == want, name
    # the comment counts the points where history (1) (the first given) is the larger delay
    n1 = sum(a >= b for ra, rb in zip(first["delay"], late["delay"]) for a, b in zip(ra, rb))
    assert f"(1) the larger at {n1} of 4 points" in r.notes[-1]


@pytest.mark.parametrize("order", ORDERS)
def test_output_settle_time_is_the_latest_of_the_outputs(order):
    """The edge's time constant runs to the last instant ANY output is off its final level by
    more than the band: the later output decides, given first or last."""
    vdd = 1.8
    t = np.linspace(0, 10e-9, 10001)
    early = np.clip((t - 1e-9) / 1e-9, 0, 1) * vdd          # settles at 2 ns
    late = np.clip((t - 1e-9) / 5e-9, 0, 1) * vdd           # settles at 6 ns
    ys = [late, early] if order == "extreme_first" else [early, late]
    tau = M.output_settle_time(t, ys, vdd, 1e-9, 0.0, 10e-9)
    # the late output is within 10 % of VDD from 1 + 0.9 x 5 = 5.5 ns on
    assert tau == pytest.approx(4.5e-9, abs=2e-12)


def _logic_result(cell, grids, trans_last_rows):
    """A made-up characterization result of a logic cell: one arc per grid in `grids` (slew
    indices, load indices), its transition tables' largest-slew row given."""
    spec = CELLS[cell]
    c = G.CORNERS[G.DEFAULT_CORNERS[0]]
    ns, nl = len(c.slews), len(G.loads(cell))
    r = CellResult(cell, spec, c.name)
    r.function = {spec.outputs[0]: "!A"}
    for k, ((gs, gl), last) in enumerate(zip(grids, trans_last_rows)):
        pin = spec.inputs[k % len(spec.inputs)]
        a = Arc(cell, pin, spec.outputs[0], (), "non_unate", f"w{k}", "combinational",
                ("rise", "fall"))
        n1, n2 = len(gs), len(gl)
        tab = {"_grid": (tuple(gs), tuple(gl))}
        for e in ("rise", "fall"):
            tab[f"cell_{e}"] = [[0.1] * n2 for _ in range(n1)]
            tab[f"{e}_power"] = [[0.01] * n2 for _ in range(n1)]
            rows = [[0.01] * n2 for _ in range(n1 - 1)] + [list(last[:n2])]
            tab[f"{e}_transition"] = rows
        r.arcs.append(a)
        r.tables[a] = tab
    assert ns >= 7 and nl >= 7
    return r, c


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_pin_limits_take_the_worst_arc(order):
    """Written max_transition of an input pin: the least of its arcs' largest valid slews;
    max_capacitance of the output: the least load at which any arc's transition (largest slew)
    reaches max_transition, and the least load grid of its arcs; in either order of the arcs."""
    cell = "racmp__xor2_1"
    c = G.CORNERS[G.DEFAULT_CORNERS[0]]
    mt = c.slews[-1]
    full = tuple(range(7))
    slow = [mt * x for x in (0.05, 0.1, 0.2, 0.3, 0.5, 0.9, 1.3)]    # reaches mt between 5 and 6
    fast = [mt * x for x in (0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8)]   # never
    # arcs 0 and 2 are from A (slews to index 6 and to index 3), arc 1 from B
    grids = [(full, full), (full, full), ((0, 1, 2, 3), full)]
    rows = [slow, fast, fast]
    if order == "extreme_last":
        grids, rows = grids[::-1], rows[::-1]
    r, corner = _logic_result(cell, grids, rows)
    text = "\n".join(L.cell_lines(r, corner))
    pin_a = text[text.index('pin ("A")'):text.index("}", text.index('pin ("A")'))]
    assert f"max_transition : {L.num(c.slews[3])};" in pin_a, pin_a
    ld = G.loads(cell)
    want = ld[5] + (mt - slow[5]) / (slow[6] - slow[5]) * (ld[6] - ld[5])
    mc = float(text.split("max_capacitance : ")[1].split(";")[0])
    assert mc == pytest.approx(want, rel=1e-5) and mc <= want
    assert f"max_transition : {L.num(mt)};" in text.split('pin ("X")')[1]
    # one arc with a shorter load grid (0..4): every arc's rows are read up to it
    grids = [(full, full), (full, tuple(range(5))), (full, full)]
    rows = [slow, fast, fast] if order == "extreme_first" else [fast, fast, slow]
    r, corner = _logic_result(cell, grids, rows)
    text = "\n".join(L.cell_lines(r, corner))
    assert float(text.split("max_capacitance : ")[1].split(";")[0]) == pytest.approx(ld[4])


# --------------------------------------------------------------------------- the study

from racmp.study import report as SR                 # noqa: E402
from racmp.study.supply import CornerStudy           # noqa: E402


def _found(w):
    return {"status": "found", "min_width_src_s": w, "min_width_pin_s": w * 1.1}


def _study_res(glitch, vkeys):
    """A made-up study result: glitch[label] = (pos, neg) minimum flagged widths at every supply
    of `vkeys` (in that order); every label works everywhere."""
    labs = list(glitch)
    pts = {SR.vk(v): {"labels": {l: {"works": True, "truth_table": {}} for l in labs},
                      "calib": {"T": 4e-6}} for v in vkeys}
    mg = {SR.vk(v): {p: {"labels": {l: _found(glitch[l][i]) for l in labs}, "window_s": 1e-7}
                     for i, p in enumerate(("pos", "neg"))} for v in vkeys}
    cr = {"points": pts, "min_glitch": mg,
          "min_supply": {l: {"vmin": 0.4, "first_fail": 0.35} for l in labs}}
    return {"corners": {"ss": cr}, "cost": {l: {"area_um2": 10.0, "transistors": 20}
                                              for l in labs}}, labs


@pytest.mark.parametrize("order", ORDERS)
def test_study_ranks_by_the_worse_polarity(order):
    """The ranking, the answer and the plain words judge each comparator by its WORSE (longer)
    glitch polarity: b's worse is 30 ns (pos or neg, by order), c's 25 ns; c ranks first, 1.20x
    shorter.  Taking the better polarity (10 / 12 ns) would put b first."""
    b = (30e-9, 10e-9) if order == "extreme_first" else (10e-9, 30e-9)
    c = (12e-9, 25e-9) if order == "extreme_first" else (25e-9, 12e-9)
    vkeys = (0.5, 1.8) if order == "extreme_first" else (1.8, 0.5)
    res, labs = _study_res({"b": b, "c": c}, vkeys)
    rank = SR.ranking(res, "ss", labs)
    rows = [ln for ln in rank if ln.startswith("| 1 |") or ln.startswith("| 2 |")]
    assert SR.NAMES["c"] in rows[0] and SR.NAMES["b"] in rows[1], rows
    assert "| 25 ns / 27.5 ns |" in rows[0] and "| 30 ns / 33 ns |" in rows[1], rows
    # the table's two supplies: the highest and the lowest of the bisection
    head = next(ln for ln in rank if ln.startswith("| rank |"))
    assert "glitch @1.8 V | glitch @0.5 V" in head
    ans = "\n".join(SR.answer(res, ["ss"], labs))
    assert (f"(worse polarity): {SR.NAMES['c']} 25 ns, {SR.NAMES['b']} 30 ns") in ans, ans
    pw = SR.plain_words(res, ["ss"], labs, 0.5)
    assert f"is {SR.NAMES['c']} (1.20x shorter than the next, {SR.NAMES['b']})" in pw, pw


@pytest.mark.parametrize("order", ORDERS)
def test_study_minimum_supply(order):
    """Minimum working supply: the lowest supply from which up EVERY tested supply works (an
    isolated pass below a failure does not count), whatever order the points were run in."""
    pts = [(1.8, True), (1.0, True), (0.6, True), (0.5, False), (0.45, True), (0.4, False)]
    if order == "extreme_last":
        pts = pts[::-1]
    s = object.__new__(CornerStudy)
    s.points = {SR.vk(v): {"vdd": v, "labels": {"b": {"works": ok}}} for v, ok in pts}
    m = s.min_supply("b", [1.8, 1.0, 0.6, 0.5, 0.45, 0.4])
    assert (m["vmin"], m["first_fail"]) == (0.6, 0.5)
    assert m["isolated_passes_below"] == [0.45] and m["lowest_tested"] == 0.4
    # fails at the top: no minimum supply at all
    s.points[SR.vk(1.8)]["labels"]["b"]["works"] = False
    assert s.min_supply("b", [1.8, 1.0, 0.6, 0.5, 0.45, 0.4])["vmin"] is None


@pytest.mark.parametrize("order", ORDERS)
def test_study_glitch_and_noise_verdicts(order):
    """The glitch runs' judgements: a dynamic comparator counts as reset when COMP's LOWEST value
    before the window is <= 10 % VDD and flags when its HIGHEST after is >= 90 %; a static one
    needs its HIGHEST before the glitch <= 10 %; a noise run flips on Z's HIGHEST value.  The
    extreme sits first or last in each interval."""
    from racmp.study import glitch as SG
    from racmp.study import margins as SM
    vdd = 0.5
    t = np.linspace(0, 10, 101)

    def wave(base, spikes):
        y = np.full_like(t, base * vdd)
        for tc, lv in spikes:
            y[np.argmin(np.abs(t - tc))] = lv * vdd
        return y
    early, late = (2.0, 4.0) if order == "extreme_first" else (4.0, 2.0)
    # reset interval [1, 5]: high (0.5) except one point low (0.05) early or late
    y = wave(0.5, [(early, 0.05), (7.0 if order == "extreme_first" else 9.0, 0.95)])
    ok, mx = SG.dynamic_verdict(t, y, vdd, 1.0, 5.0)
    assert ok and mx == pytest.approx(0.95 * vdd)
    y = wave(0.5, [(early, 0.15), (7.0, 0.85)])
    ok, mx = SG.dynamic_verdict(t, y, vdd, 1.0, 5.0)
    assert not ok and mx == pytest.approx(0.85 * vdd)
    # static: low (0.02) before the glitch at 5 except one point at 12 % early or late
    y = wave(0.02, [(early, 0.12), (8.0, 0.6)])
    ok, mx = SG.static_verdict(t, y, vdd, 1.0, 5.0)
    assert not ok and mx == pytest.approx(0.6 * vdd)
    y = wave(0.02, [(early, 0.08), (8.0 if order == "extreme_first" else 9.5, 0.6)])
    assert SG.static_verdict(t, y, vdd, 1.0, 5.0) == (True, pytest.approx(0.6 * vdd))
    # noise: Z low with one point at 55 % (flips) or 45 % (does not), early or late in [0, 6]
    for lv, want in ((0.55, True), (0.45, False)):
        z = wave(0.01, [(early, lv), (late, 0.2), (8.0, 0.9)])    # 8 > t_end: not counted
        assert SM.flipped(t, z, vdd, 6.0) is want


@pytest.mark.parametrize("order", ORDERS)
def test_study_hold_window_is_the_longest(order):
    """The study's keeper hold runs use, per supply, the longest window of every margin corner
    and the longest compare period."""
    from racmp.study.__main__ import hold_windows
    m = {"tt": (436e-9, 4e-6), "ss": (429e-9, 3e-6), "ff": (120e-9, 2e-6)}
    items = list(m.items()) if order == "extreme_first" else list(m.items())[::-1]
    margins = {c: {"vdds": {"0.5": {"window": {"window_s": w, "period_s": T_}},
                            "1.8": {"window": {"window_s": w / 100, "period_s": T_ / 100}}}}
               for c, (w, T_) in items}
    win, per = hold_windows(margins)
    assert win[0.5] == (436e-9, "tt") and win[1.8] == (pytest.approx(4.36e-9), "tt")
    assert per[0.5] == 4e-6 and per[1.8] == pytest.approx(4e-8)


@pytest.mark.parametrize("gap", (-0.08e-9, 0.05e-9))
def test_study_window_starts_at_the_later_of_reset_and_dc(gap):
    """The study's calibration window: from the LATER of RESET_B's rise and DC's rise (DC rising
    first in one case, last in the other) to DC's fall."""
    from racmp.study.glitch import CornerBench
    seq = [(0, 0), (1, 0)]
    p = dyn_params("extreme_first", gap=[gap, gap])
    t, rst, dc, y = dynamic_waves(seq, p)
    b = object.__new__(CornerBench)
    b.dyn = ["b"]
    raw = {"time": t, "v(xcmp_b.reset_b)": rst, "v(xcmp_b.dc)": dc}
    w = b._windows(raw, VDD, T, k=1)["b"]
    assert w["window_s"] == pytest.approx(p["dch"][1] - max(0.0, -gap), rel=1e-6)
    assert w["reset_s"] == pytest.approx(p["rw"][1], rel=1e-6)
    assert w["window_start_s"] == pytest.approx(
        p["ro"][1] + p["rw"][1] + max(0.0, gap), rel=1e-6)
