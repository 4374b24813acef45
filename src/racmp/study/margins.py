"""DOR4 margin tests (issue 6) for racmp__dor4fb_1 and racmp__dor4wk_1, with measured margins.

One interactive ngspice session per corner (tt 25 C, ss 25 C, ff 125 C), models loaded once:

  window    The evaluation window is measured, not assumed: a racmp__pgen_1 in the same session
            (CLK from an ideal source, DC and RESET_B loaded by a racmp__dor4fb_1 as in
            comparator b) gives the DC pulse width after RESET_B rose (50 % VDD) at this corner
            and supply; the tests below drive the DOR4 cells with ideal RESET_B / DC sources of
            that timing (RESET_B low for 0.1 W, DC high from 0.2 W for W, edges W / 500, as
            racmp.char.comparator.keeper_hold).
  pulldown  Pulldown wins: input A at VDD (the others low) from the start, as a settled XOR
            output before the window opens; Z must reach 90 % VDD inside the window.
            Measured: detection time from the DC rise (50 %) to Z 90 %, margin = W - detection
            time.  Asked at ss 0.5 V; run at every corner and margin supply.
  noise     Low-input noise on A (B = C = D = 0), two stated shapes:
              'dc'    A at x VDD for the whole window (DC rise to DC fall, same edges);
              'pulse' A pulse of x VDD, NOISE_PULSE_FRAC x W wide (50 % of its amplitude),
                      edges W / 250, centred in the window;
            Z 'flips' if it reaches 50 % VDD before 0.5 W after the window closed.  The flip
            amplitude x is found by bisection to NOISE_RES of VDD.  Pass mark: no flip at
            NOISE_PASS_FRAC (30 % VDD, the level racmp.char.comparator.noise_immunity uses
            as 'below the logic threshold'); the margin is x_flip - 0.30.
  hold      Keeper hold (racmp.char.comparator.keeper_hold, its own ngspice session): ff,
            125 C, all inputs low, N must stay above the Z trip point across the window.  Two
            windows: the longest window the pulse generator makes at that supply at any corner
            of this study ('measured'), and, harsher, the whole CLK-high phase of the study's
            compare cycle at that supply ((CLK_FALL - CLK_RISE) x T, the longest a window
            could ever be).
  fault     The planted fault of the comparator issue, the fb keeper T8's gate moved from Z to
            VPWR in a COPY of the extracted netlist (comparator.disconnect_keeper_gate), runs
            beside the clean cells in every test above.  Known limit (measured, see
            tests/cases/test_planted_faults.py): with all inputs low the precharge pfet's
            off-current holds N up without T8, so the hold test cannot see the cut.  The noise
            test's flip amplitude drops (most at 1.8 V), but at the windows the circuit has it
            stayed above the 30 % mark in every row of the committed study (reports/study.md,
            157.6 min run on the layouts of 4dbe513): no test here caught the cut.  The report
            states, per test, corner, supply and window, whether the cut copy was caught.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

import numpy as np

from ..char.comparator import (CLK_FALL, CLK_RISE, _intervals, default_period,
                               disconnect_keeper_gate, keeper_hold, with_probe_port)
from ..char.functional import DEFAULT_LOAD_CAP, HIGH_FRAC, read_subckt
from .glitch import PERIOD_PER_PGEN, T_MAX, first_cross, ladder_up
from .netlists import SPICE_OPTIONS, find_netlist
from ..char.bench import Session, pwl_alter

DOR4_CELLS = {"dor4fb": "racmp__dor4fb_1", "dor4wk": "racmp__dor4wk_1"}
PGEN = "racmp__pgen_1"
FAULT = "dor4fb_keeper_gate_cut"   # planted fault: T8's gate moved from Z to VPWR (a copy)
MARGIN_VDDS = (1.8, 0.5, 0.4)
NOISE_PULSE_FRAC = 0.5
NOISE_RES = 0.0025
NOISE_PASS_FRAC = 0.30
RST_END, DC_ON = 0.1, 0.2          # units of W
EDGE = 0.002                       # units of W (keeper_hold uses the same)



def flipped(t, z, vdd: float, t_end: float) -> bool:
    """A noise run flipped the DOR4 iff Z's HIGHEST value up to t_end reaches VDD / 2."""
    return bool(np.asarray(z)[np.asarray(t) <= t_end].max() >= vdd / 2)


class MarginBench:
    def __init__(self, corner: str, temp: float, work: Path, cells: dict | None = None):
        self.corner, self.temp = corner, temp
        self.cells = dict(cells or {lab: (find_netlist(c), c) for lab, c in DOR4_CELLS.items()})
        pdk = os.environ["PDK_ROOT"]
        lib = f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
        d = [f"* racmp study DOR4 margins, {corner} {temp:g} C", f".lib \"{lib}\" {corner}",
             f".temp {temp:g}", f".option {SPICE_OPTIONS}", "VDD vdd 0 dc 1.8",
             "Vclk clk 0 pwl(0 0 1 0)", "Vrst rst 0 pwl(0 0 1 0)", "Vdc dc 0 pwl(0 0 1 0)"]
        pw = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
        # pulse generator loaded by a dor4fb (inputs low) as in comparator b
        pf = find_netlist(PGEN)
        if pf is None:
            raise RuntimeError(f"{PGEN}.c.spice not found")
        pp, ptext = read_subckt(pf, PGEN)
        d.append(ptext)
        d.append("X_pg " + " ".join(pw.get(p) or {"CLK": "clk", "DC": "pg_dc",
                                                   "RESET_B": "pg_rst"}[p] for p in pp) + f" {PGEN}")
        self.n_nodes = {}
        for k, (lab, (net, cell)) in enumerate(self.cells.items()):
            sub, ports, nname = with_probe_port(net, cell, f"{cell}__m_{lab}")
            d.append(sub)
            self.n_nodes[lab] = nname
            m = {"A": f"a_{lab}", "B": "0", "C": "0", "D": "0", "DC": "dc", "RESET_B": "rst",
                 "Z": f"z_{lab}", nname: f"n_{lab}"}
            d.append(f"X_{lab} {' '.join(pw.get(p) or m[p] for p in ports)} {cell}__m_{lab}")
            d.append(f"C_z_{lab} z_{lab} 0 {DEFAULT_LOAD_CAP:g}")
            d.append(f"Va_{lab} a_{lab} 0 pwl(0 0 1 0)")
            if k == 0:   # the pulse generator's load, inputs low, as in comparator b
                ml = {"A": "0", "B": "0", "C": "0", "D": "0", "DC": "pg_dc", "RESET_B": "pg_rst",
                      "Z": "z_pgload", nname: "n_pgload"}
                d.append(f"X_pgload {' '.join(pw.get(p) or ml[p] for p in ports)} "
                         f"{cell}__m_{lab}")
                d.append(f"C_z_pgload z_pgload 0 {DEFAULT_LOAD_CAP:g}")
        d.append(".end")
        self.s = Session("\n".join(d) + "\n", work)
        self.windows: dict[float, dict] = {}

    def close(self):
        self.s.close()

    # ----------------------------------------------------------------- window
    def window(self, v: float) -> dict:
        if v in self.windows:
            return self.windows[v]
        T = default_period(v)
        res = None
        while T <= T_MAX:
            tstop = (1 + CLK_RISE) * T
            e = 0.005 * T
            cmds = [f"alter VDD dc = {v:g}",
                    pwl_alter("vclk", [(0, 0), (CLK_RISE * T, 0), (CLK_RISE * T + e, v),
                                       (CLK_FALL * T, v), (CLK_FALL * T + e, 0), (tstop, 0)])]
            raw = self.s.tran(f"pg_{v:g}", tstop, T / 400, cmds, ["v(pg_dc)", "v(pg_rst)"])
            t = raw["time"]
            r_iv = [iv for iv in _intervals(t, raw["v(pg_rst)"], v / 2, high=False) if iv[0] > t[0]]
            d_iv = [iv for iv in _intervals(t, raw["v(pg_dc)"], v / 2, high=True) if iv[0] > t[0]]
            if len(r_iv) == 1 and len(d_iv) == 1 and d_iv[0][1] < CLK_FALL * T:
                ws = max(d_iv[0][0], r_iv[0][1])
                res = {"vdd": v, "window_s": d_iv[0][1] - ws, "reset_s": r_iv[0][1] - r_iv[0][0],
                       "dc_fall_after_clk_s": d_iv[0][1] - CLK_RISE * T,
                       "period_s": min(T_MAX, ladder_up(PERIOD_PER_PGEN *
                                                        (d_iv[0][1] - CLK_RISE * T)))}
                break
            T *= 4
        self.windows[v] = res or {"vdd": v, "window_s": None,
                                  "why": "the pulse generator made no complete window"}
        return self.windows[v]

    # ----------------------------------------------------------------- runs
    def _run(self, name, v, W, a_pts: dict, t_end_frac=1.7):
        tstop = t_end_frac * W
        e = EDGE * W
        cmds = [f"alter VDD dc = {v:g}",
                pwl_alter("vrst", [(0, 0), (RST_END * W, 0), (RST_END * W + e, v), (tstop, v)]),
                pwl_alter("vdc", [(0, 0), (DC_ON * W, 0), (DC_ON * W + e, v),
                                  ((DC_ON + 1) * W, v), ((DC_ON + 1) * W + e, 0), (tstop, 0)])]
        for lab in self.cells:
            cmds.append(pwl_alter(f"va_{lab}", a_pts.get(lab) or [(0, 0), (tstop, 0)]))
        saves = [f"v(z_{lab})" for lab in self.cells] + [f"v(n_{lab})" for lab in self.cells]
        return self.s.tran(name, tstop, W / 400, cmds, saves)

    def pulldown(self, v: float, W: float) -> dict:
        tstop = 1.7 * W
        raw = self._run(f"pd_{v:g}", v, W, {lab: [(0, v), (tstop, v)] for lab in self.cells})
        t = raw["time"]
        t_dc = DC_ON * W + EDGE * W / 2
        out = {}
        for lab in self.cells:
            z = raw[f"v(z_{lab})"]
            td = first_cross(t, z, HIGH_FRAC * v, True, t_dc)
            det = None if td is None else td - t_dc
            ok = det is not None and det <= W
            out[lab] = {"detect_s": det, "window_s": W, "margin_s": (W - det) if det else None,
                        "margin_frac": ((W - det) / W) if det else None, "pass": bool(ok),
                        "z_pre_dc_frac": float(np.interp(t_dc, t, z) / v)}
        return out

    def _noise_pts(self, shape, v, W, x):
        tstop = 1.7 * W
        e = EDGE * W
        if shape == "dc":
            return [(0, 0), (DC_ON * W, 0), (DC_ON * W + e, x * v), ((DC_ON + 1) * W, x * v),
                    ((DC_ON + 1) * W + e, 0), (tstop, 0)]
        w, ep = NOISE_PULSE_FRAC * W, W / 250
        c = (DC_ON + 0.5) * W
        a = c - w / 2 - ep / 2
        return [(0, 0), (a, 0), (a + ep, x * v), (a + w, x * v), (a + w + ep, 0), (tstop, 0)]

    def noise(self, v: float, W: float, shape: str) -> dict:
        labs = list(self.cells)
        lo = {l: 0.0 for l in labs}
        hi = {l: 1.0 for l in labs}
        runs = 0

        def flips(xs):
            nonlocal runs
            runs += 1
            raw = self._run(f"nz_{shape}_{v:g}_{runs}", v, W,
                            {l: self._noise_pts(shape, v, W, xs[l]) for l in xs})
            return {l: flipped(raw["time"], raw[f"v(z_{l})"], v, (DC_ON + 1.5) * W)
                    for l in xs}, raw

        out = {}
        f0, _ = flips({l: 0.0 for l in labs})
        f1, _ = flips({l: 1.0 for l in labs})
        act = []
        for l in labs:
            if f0[l]:
                out[l] = {"status": "invalid: Z flips with the input at 0"}
            elif not f1[l]:
                out[l] = {"status": "no flip even at VDD"}
            else:
                act.append(l)
        while act:
            xs = {l: (lo[l] + hi[l]) / 2 for l in act}
            f, _ = flips(xs)
            for l in list(act):
                if f[l]:
                    hi[l] = xs[l]
                else:
                    lo[l] = xs[l]
                if hi[l] - lo[l] <= NOISE_RES:
                    act.remove(l)
        for l in labs:
            if l in out:
                out[l]["pass"] = out[l]["status"] == "no flip even at VDD"
                continue
            out[l] = {"status": "found", "flip_frac": hi[l], "no_flip_frac": lo[l],
                      "flip_v": hi[l] * v, "margin_frac": lo[l] - NOISE_PASS_FRAC,
                      "pass": bool(lo[l] >= NOISE_PASS_FRAC)}
        return {"shape": shape, "runs": runs, "window_s": W,
                "pulse_width_s": NOISE_PULSE_FRAC * W if shape == "pulse" else None,
                "cells": out}


def run_margins(corner: str, temp: float, out_dir: Path, vdds=MARGIN_VDDS,
                log=print, with_fault: bool = True) -> dict:
    t0 = time.time()
    work = Path(out_dir) / f"work_margins_{corner}"
    cells = {lab: (find_netlist(c), c) for lab, c in DOR4_CELLS.items()}
    if with_fault:     # the planted fault, a damaged COPY under build/study (never the source)
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        cut = disconnect_keeper_gate(cells["dor4fb"][0], DOR4_CELLS["dor4fb"],
                                     Path(out_dir) / f"racmp__dor4fb_1.keeper_gate_cut.{corner}.c.spice")
        cells[FAULT] = (cut, DOR4_CELLS["dor4fb"])
    b = MarginBench(corner, temp, work, cells)
    res = {"corner": corner, "temp": temp, "vdds": {}, "cells": {l: str(n) for l, (n, _) in
                                                                 b.cells.items()}}
    try:
        for v in vdds:
            w = b.window(v)
            r = {"window": w}
            if w.get("window_s"):
                W = w["window_s"]
                r["pulldown"] = b.pulldown(v, W)
                r["noise"] = {sh: b.noise(v, W, sh) for sh in ("dc", "pulse")}
                log(f"[margins {corner}] {v:g} V window {W * 1e9:.4g} ns: pulldown " +
                    " ".join(f"{l}:{x['detect_s'] * 1e9 if x['detect_s'] else float('nan'):.3g}ns"
                             for l, x in r["pulldown"].items()) + "; noise flip " +
                    " ".join(f"{sh}/{l}:{x.get('flip_frac', float('nan')):.3f}"
                             for sh, n in r["noise"].items() for l, x in n["cells"].items()))
            res["vdds"][f"{v:g}"] = r
    finally:
        res["ngspice"] = {"load_s": round(b.s.load_s, 1), "runs": b.s.runs,
                          "sim_s": round(b.s.sim_s, 1)}
        b.close()
    res["wall_s"] = round(time.time() - t0, 1)
    return res


def run_hold(windows: dict[float, float], out_dir: Path, corner: str = "ff",
             temp: float = 125.0, tag: str = "measured", with_fault: bool = True) -> dict:
    """keeper_hold for both DOR4 cells (and the keeper-gate-cut fb copy) with the given window
    per supply, in its own session."""
    work = Path(out_dir) / f"hold_{tag}"
    work.mkdir(parents=True, exist_ok=True)
    cells = {lab: (find_netlist(c), c) for lab, c in DOR4_CELLS.items()}
    if with_fault:
        cut = disconnect_keeper_gate(cells["dor4fb"][0], DOR4_CELLS["dor4fb"],
                                     work / "racmp__dor4fb_1.keeper_gate_cut.c.spice")
        cells[FAULT] = (cut, DOR4_CELLS["dor4fb"])
    vdds = sorted(windows, reverse=True)
    r = keeper_hold(cells, corner=corner, temp=temp, vdds=vdds, window=dict(windows),
                    out_dir=work, write_json=False)
    r["window_kind"] = tag
    return r
