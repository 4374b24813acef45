"""Supply sweep and glitch bisection of one corner (one ngspice session), corners in parallel.

Per corner (racmp.study.glitch.CornerBench, one session):
  1. Supply sweep from the top supply down in SWEEP_STEP steps to the bottom one.  At each supply:
     calibration (period and window, see glitch.py), the truth table on the covering vector set
     (glitch.covering_vectors, judged as racmp.char.comparator judges its full set:
     evaluate_static / evaluate_dynamic against the Verilog models), and two glitch runs with
     the reference glitch (REF_GLITCH_FRAC x window at the source, both polarities).  A
     comparator WORKS at a supply iff its truth table is right AND both reference glitches are
     flagged.  The sweep stops early once every comparator has failed at two supplies in a row.
  2. Edge refinement: for each comparator, between its lowest working sweep supply (every supply
     above also working) and the next one down, REFINE_STEPS bisection steps (25 mV, 12.5 mV).
  3. Minimum detectable glitch width (glitch.CornerBench.min_glitch), both polarities, at the
     bisection supplies (those the comparator has a window for).
Energy per comparison and leakage come from the truth-table runs of step 1.
Results: <out>/<corner>.json.
"""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from ..char.comparator import default_period
from .glitch import REF_GLITCH_FRAC, CornerBench, covering_vectors
from .netlists import ROOT, bench_deck

SWEEP_TOP, SWEEP_BOTTOM, SWEEP_STEP = 1.8, 0.4, 0.05
REFINE_STEPS = 2
BISECT_VDDS = (1.8, 1.2, 0.9, 0.7, 0.6, 0.5)


def sweep_supplies(top=SWEEP_TOP, bottom=SWEEP_BOTTOM, step=SWEEP_STEP) -> list[float]:
    n = int(round((top - bottom) / step))
    return [round(top - k * step, 4) for k in range(n + 1)]


def _vkey(v: float) -> str:
    return f"{v:.4g}"


class CornerStudy:
    def __init__(self, comps: dict, corner: str, out_dir: Path, temp: float = 25.0,
                 log=print, verilog_dir: Path = ROOT / "verilog"):
        self.corner, self.temp, self.log = corner, temp, log
        self.out_dir = Path(out_dir)
        deck = bench_deck(comps, corner, temp, os.environ["PDK_ROOT"])
        self.bench = CornerBench(comps, corner, temp, self.out_dir / f"work_{corner}", deck,
                                 verilog_dir, log)
        self.labels = self.bench.labels
        self.points: dict[str, dict] = {}       # supply key -> point result
        self.seq = covering_vectors()
        self._last_T = None

    # ----------------------------------------------------------------- one supply
    def calib(self, v: float):
        if v in self.bench.calibs:
            return self.bench.calibs[v]
        guess = max(default_period(v), self._nearest_T(v) or 0)
        c = self.bench.calibrate(v, guess)
        if c.window is None:
            ref = self._nearest_good(v)
            if ref is not None:
                self.bench.extrapolate(c, ref)
        return c

    def _nearest_T(self, v):
        cs = [c for c in self.bench.calibs.values() if c.window]
        above = [c for c in cs if c.vdd > v]
        return min(above, key=lambda c: c.vdd).T if above else None

    def _nearest_good(self, v):
        cs = [c for c in self.bench.calibs.values() if c.window and c.source == "pgen"]
        return min(cs, key=lambda c: abs(c.vdd - v)) if cs else None

    def point(self, v: float) -> dict:
        k = _vkey(v)
        if k in self.points:
            return self.points[k]
        t0 = time.time()
        c = self.calib(v)
        p = {"vdd": v, "calib": c.as_dict(), "labels": {}}
        if c.window is None:
            p["error"] = "no time base: no pulse generator window here and none above"
            for lab in self.labels:
                p["labels"][lab] = {"works": False, "why": p["error"]}
            self.points[k] = p
            return p
        tt, _ = self.bench.truth_table(v, c.T, self.seq)
        w_ref = REF_GLITCH_FRAC * c.window
        gl = {pol: self.bench.glitch_run(f"ref_{v:g}_{pol}", v, c, pol,
                                         {lab: w_ref for lab in self.labels})
              for pol in ("pos", "neg")}
        for lab in self.labels:
            r = tt[lab]
            g = {pol: gl[pol][lab] for pol in gl}
            works = bool(r["pass"] and all(x["flagged"] for x in g.values()))
            why = []
            if not r["pass"]:
                why.append(f"truth table: {r['n_failures']} failure(s), first: "
                           f"{r['failures'][0] if r['failures'] else '?'}")
            for pol, x in g.items():
                if not x["flagged"]:
                    why.append(f"{pol} reference glitch ({w_ref * 1e9:.4g} ns at the source, "
                               f"{x['meas_pin_width_s'] * 1e9:.4g} ns at the pin) not flagged "
                               f"(COMP max {x.get('comp_max_frac', float('nan')):.1%} VDD"
                               f"{'; ' + x['why'] if x.get('why') else ''})")
            p["labels"][lab] = {"works": works, "why": "; ".join(why), "truth_table": r,
                                "ref_glitch": g, "ref_glitch_src_s": w_ref}
        p["wall_s"] = round(time.time() - t0, 1)
        self.points[k] = p
        self.log(f"[{self.corner}] {v:.4g} V T={c.T:.3g} s window="
                 f"{c.window * 1e9:.4g} ns: " +
                 " ".join(f"{lab}:{'ok' if p['labels'][lab]['works'] else 'FAIL'}"
                          for lab in self.labels) + f" ({p['wall_s']} s)")
        return p

    # ----------------------------------------------------------------- sweep
    def sweep(self, supplies: list[float]):
        fails = {lab: 0 for lab in self.labels}
        for v in supplies:
            p = self.point(v)
            for lab in self.labels:
                fails[lab] = 0 if p["labels"][lab]["works"] else fails[lab] + 1
            if all(n >= 2 for n in fails.values()):
                self.log(f"[{self.corner}] every comparator failed at two supplies in a row: "
                         f"sweep stops at {v:.4g} V")
                break

    def min_supply(self, lab: str, supplies: list[float]) -> dict:
        """Lowest supply from which up every tested supply works (sweep and refinement)."""
        pts = sorted((p["vdd"], p["labels"][lab]["works"]) for p in self.points.values())
        pts = [x for x in pts if x[0] <= max(supplies) + 1e-9]
        if not pts or not pts[-1][1]:
            return {"vmin": None, "first_fail": pts[-1][0] if pts else None,
                    "note": "fails at the top supply"}
        vmin, first_fail = None, None
        for v, ok in reversed(pts):
            if ok:
                vmin = v
            else:
                first_fail = v
                break
        below_ok = [v for v, ok in pts if ok and first_fail is not None and v < first_fail]
        tested_bottom = min(v for v, _ in pts)
        return {"vmin": vmin, "first_fail": first_fail, "isolated_passes_below": below_ok,
                "lowest_tested": tested_bottom,
                "note": ("works down to the lowest supply tested" if first_fail is None else "")}

    def refine(self, supplies: list[float], steps: int = REFINE_STEPS):
        """Bisect each comparator's edge down to SWEEP_STEP / 2**steps."""
        res = SWEEP_STEP / 2 ** steps * 1.01
        for lab in self.labels:
            for _ in range(steps + 2):
                m = self.min_supply(lab, supplies)
                if m["vmin"] is None or m["first_fail"] is None or \
                        m["vmin"] - m["first_fail"] <= res:
                    break
                self.point(round((m["vmin"] + m["first_fail"]) / 2, 5))

    # ----------------------------------------------------------------- glitch bisection
    def bisect(self, vdds) -> dict:
        out = {}
        for v in vdds:
            c = self.calib(v)
            if c.window is None:
                out[_vkey(v)] = {"error": "no window at this supply"}
                continue
            out[_vkey(v)] = {pol: self.bench.min_glitch(v, c, pol) for pol in ("pos", "neg")}
            self.log(f"[{self.corner}] min glitch at {v:g} V: " + "; ".join(
                f"{pol} " + " ".join(
                    f"{lab}={_fmt_res(out[_vkey(v)][pol]['labels'][lab])}"
                    for lab in self.labels) for pol in ("pos", "neg")))
        return out

    def step_check(self, v: float, factor: int = 4) -> dict:
        """The minimum-glitch bisection at `v` again with a `factor` x finer max time step:
        how much the step changes the answers (numerical resolution of the study)."""
        c = self.calib(v)
        old = self.bench.glitch_steps
        self.bench.glitch_steps = old * factor
        try:
            r = {pol: self.bench.min_glitch(v, c, pol) for pol in ("pos", "neg")}
        finally:
            self.bench.glitch_steps = old
        return {"vdd": v, "factor": factor, "steps": old * factor, "result": r}

    def close(self):
        self.bench.close()


def _fmt_res(r):
    if r["status"] == "found":
        return f"{r['min_width_src_s'] * 1e9:.3g}ns"
    if r["status"] == "not flagged":
        return f">{r['max_tried_s'] * 1e9:.3g}ns"
    if r["status"].startswith("at or below"):
        return f"<={r['min_tried_s'] * 1e9:.3g}ns"
    return r["status"]


def run_corner(comps: dict, skipped: dict, corner: str, out_dir: Path, supplies: list[float],
               bisect_vdds, temp: float = 25.0, refine_steps: int = REFINE_STEPS,
               log=print, step_check_vdd: float | None = None) -> dict:
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    st = CornerStudy(comps, corner, out_dir, temp, log)
    try:
        st.sweep(supplies)
        if refine_steps:
            st.refine(supplies, refine_steps)
        gl = st.bisect(bisect_vdds)
        sc = st.step_check(step_check_vdd) if step_check_vdd else None
        res = {"corner": corner, "temp": temp, "labels": st.labels, "skipped": skipped,
               "supplies": supplies, "bisect_vdds": list(bisect_vdds),
               "vectors": st.seq, "ref_glitch_frac": REF_GLITCH_FRAC,
               "points": dict(sorted(st.points.items(), key=lambda kv: -kv[1]["vdd"])),
               "min_supply": {lab: st.min_supply(lab, supplies) for lab in st.labels},
               "min_glitch": gl, "step_check": sc,
               "netlists": {lab: c.files for lab, c in comps.items()},
               "ngspice": {"load_s": round(st.bench.s.load_s, 1), "runs": st.bench.s.runs,
                           "sim_s": round(st.bench.s.sim_s, 1)}}
    finally:
        st.close()
    res["wall_s"] = round(time.time() - t0, 1)
    (out_dir / f"{corner}.json").write_text(json.dumps(res, indent=1, default=_json))
    return res


def _json(x):
    try:
        import numpy as np
        if isinstance(x, np.generic):
            return x.item()
    except ImportError:
        pass
    raise TypeError(f"not JSON serializable: {type(x)}")
