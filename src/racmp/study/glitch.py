"""The study bench of one corner: calibration, truth table, glitch runs (one ngspice session).

Everything here runs inside ONE interactive ngspice session per corner (racmp.char.bench.Session):
the models and the bench netlist (racmp.study.netlists: comparators a, b, c, d and the kit row,
each input through its own racmp__buf_1) are loaded once; each run `alter`s the supply and the
PWL sources and runs one transient.

Compare cycle (as racmp.char.comparator, period T per supply): inputs change at the cycle start
(source ramps EDGE_FRAC x T), CLK rises at CLK_RISE x T and falls at CLK_FALL x T.

Calibration (per supply): two cycles, (A,B) = (0,0) then (2,0) (A1 differs).  Measured: the pulse
generator's reset pulse and DC window (50 % VDD crossings of RESET_B and DC of comparators b
and c, as racmp.char.comparator.evaluate_dynamic defines them: window = DC high after RESET_B
rose), the static comparators' delay (A1 source edge -> COMP 50 %), and the racmp__buf_1 delay
(source -> comparator pin).  The period used at that supply is then
    T = PERIOD_PER_PGEN x (CLK rise -> DC fall), rounded up to 1, 2, 4 x 10^k s,
i.e. the detection clock scales with the pulse generator, the system's own time base.  If no
pulse generator makes a window at that supply, the time base is extrapolated from the buffer
delay (T scaled by the buffer delay ratio to the nearest supply where it worked) and stated so.

Glitch run (one cycle, simulated to the next CLK rise, 1 + CLK_RISE periods after the start):
A0 = B0 = 1, A3 = A2 = B3 = B2 = 0 (the paper's set-up); polarity 'pos': A1 = B1 = 0 and a
0->1->0 pulse on A1; 'neg': A1 = B1 = 1 and a 1->0->1 pulse on A1.  The pulse leaves an ideal
source with linear edges of GLITCH_EDGE_FRAC x window each, width = time between the two 50 %
points at the source; it reaches the comparator pin through racmp__buf_1, where its 50 % width
is measured again.  The source launches it LAUNCH_FRAC x window after the window opens
(window start = measured at that supply in the calibration), so with its buffer and XOR delays
it lands inside the DC window of b and c.  The static comparators see the same pulse at the same
time.  Each comparator has its own A1 source: one transient serves a different width per
comparator (the bisections run side by side).
Flagged:
  dynamic (b, c): COMP >= 90 % VDD at some time between the window start and the next reset
                  (end of the run), COMP having been reset below 10 % VDD before the window;
  static (a, d, kit): COMP crosses 50 % VDD after the launch (from below 10 % before it); a
                  downstream capture would need at least that (a level-sensitive latch at VDD/2).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char.comparator import (CLK_FALL, CLK_RISE, EDGE_FRAC, _intervals, evaluate_dynamic,
                               evaluate_static, verilog_expectations)
from ..char.functional import HIGH_FRAC, LOW_FRAC
from ..char.measure import SPEC, spec_values
from .netlists import SHARED_SIGS
from ..char.bench import Session, pwl_alter

PERIOD_PER_PGEN = 10.0      # T >= 10 x (CLK rise -> DC fall): CLK high (0.7 T) is 7x the need
GLITCH_EDGE_FRAC = 1 / 250  # glitch source edges: window / 250 (the paper: 1 ps in 250 ps)
LAUNCH_FRAC = 0.10          # glitch source launch: window start + 0.1 x window
DYN_MAX_FRAC = 0.70         # widest glitch tried on b, c: ends 0.8 x window after its start
STATIC_MAX_FRAC = 4.0       # widest glitch tried on a, d, kit: 4 x window
REF_GLITCH_FRAC = 0.5       # the glitch of the minimum-supply criterion: 0.5 x window
BISECT_RATIO = 1.03         # bisection stops when hi / lo <= 1.03
STEPS_PER_PERIOD = 50       # max time step of the truth-table runs: T / 50 (gear)
GLITCH_STEPS = 400          # max time step of the glitch runs: T / 400
T_MAX = 1e-3                # no period beyond 1 ms


def study_limits(path: Path = SPEC) -> dict:
    """The study's verdict thresholds ([study] of spec/limits.toml)."""
    v = spec_values("study", ("static_flag_frac",), path)["static_flag_frac"]
    if not 0 < v < 1:
        raise RuntimeError(f"{path}: [study] static_flag_frac = {v} is not a fraction of VDD in (0, 1)")
    return {"static_flag_frac": v}


STATIC_FLAG_FRAC = study_limits()["static_flag_frac"]   # static COMP flags past this x VDD


def ladder_up(x: float) -> float:
    e = math.floor(math.log10(x))
    for m in (1, 2, 4, 10):
        if m * 10 ** e >= x * (1 - 1e-9):
            return m * 10 ** e
    return 10 ** (e + 1)


def covering_vectors() -> list[tuple[int, int]]:
    """23 cycles.  From the equal pair (0,0): each bit i of A raised alone and back (A_i rises,
    B_i = 0: each XOR switched by its A input, each DOR4/OR4 input the only one to pull down,
    COMP 0 -> 1 and 1 -> 0); from (15,15): each bit of B lowered alone and back (B_i falls with
    A_i = 1: each XOR switched by its B input, from the other base level); then the four-bit
    difference (5,10) and back to (5,5) (A and B inputs rising and falling at once); then three
    equal -> equal changes (both copies switch alike, as in fault-free operation), 23 cycles."""
    seq = [(0, 0)]
    for bit in range(4):
        seq += [(1 << bit, 0), (0, 0)]
    seq.append((15, 15))
    for bit in range(4):
        seq += [(15, 15 ^ (1 << bit)), (15, 15)]
    seq += [(5, 10), (5, 5)]
    seq += [(10, 10), (3, 3), (12, 12)]     # equal -> equal: the fault-free steady state
    return seq


def _bits(seq, sig):
    i = int(sig[1])
    return [((a if sig[0] == "a" else b) >> i) & 1 for a, b in seq]


def _pwl_bits(bits: list[int], T: float, vdd: float, edge: float, tstop: float):
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += [(k * T, bits[k - 1] * vdd), (k * T + edge, bits[k] * vdd)]
    pts.append((tstop, bits[-1] * vdd))
    return pts


def _clk_pwl(n: int, T: float, vdd: float, edge: float, tstop: float):
    pts = [(0.0, 0.0)]
    for k in range(n):
        for f, lo, hi in ((CLK_RISE, 0.0, vdd), (CLK_FALL, vdd, 0.0)):
            t = (k + f) * T
            if t < tstop:
                pts += [(t, lo), (t + edge, hi)]
    pts.append((tstop, pts[-1][1]))
    return pts


def first_cross(t, y, level, rising, after, before=None):
    m = (t >= after) if before is None else (t >= after) & (t <= before)
    idx = np.flatnonzero(m)
    if idx.size < 2:
        return None
    yy, tt = y[idx], t[idx]
    s = (yy > level) if rising else (yy < level)
    k = np.flatnonzero(~s[:-1] & s[1:])
    if not k.size:
        return None
    i = k[0]
    y0, y1 = yy[i], yy[i + 1]
    return float(tt[i] + (level - y0) * (tt[i + 1] - tt[i]) / (y1 - y0)) if y1 != y0 else float(tt[i])


def dynamic_verdict(t, y, vdd: float, t_reset: float, t_window: float) -> tuple[bool, float]:
    """A dynamic comparator's glitch run, from COMP `y`: (reset_ok: COMP's LOWEST value from the
    reset start to the window start is <= LOW_FRAC VDD, the highest COMP from the window start
    on); the glitch is flagged iff reset_ok and that highest value >= HIGH_FRAC VDD."""
    pre = y[(t >= t_reset) & (t <= t_window)]
    reset_ok = bool(pre.size and pre.min() <= LOW_FRAC * vdd)
    return reset_ok, float(y[t >= t_window].max())


def static_verdict(t, y, vdd: float, t_from: float, t_glitch: float) -> tuple[bool, float]:
    """A static comparator's glitch run: (base_ok: COMP's HIGHEST value from t_from to the glitch
    is <= LOW_FRAC VDD, the highest COMP from the glitch on); flagged iff base_ok and that
    highest value >= STATIC_FLAG_FRAC VDD (spec/limits.toml [study], VDD / 2)."""
    pre = y[(t >= t_from) & (t <= t_glitch)]
    base_ok = bool(pre.size and pre.max() <= LOW_FRAC * vdd)
    return base_ok, float(y[t >= t_glitch].max())


@dataclass
class Calib:
    vdd: float
    T: float
    window: float | None                  # s, DC high after RESET_B rose (mean of b, c)
    window_start: float | None            # s after CLK rise
    reset: float | None                   # s, RESET_B low
    dc_fall: float | None                 # s after CLK rise
    buf_delay: float | None               # s, source -> pin 50 %, rising (mean over comparators)
    static_delay: dict = field(default_factory=dict)   # label -> s (None: no 50 % crossing)
    per_label: dict = field(default_factory=dict)      # dynamic label -> window data
    source: str = "pgen"                  # or 'extrapolated from the buffer delay'
    tries: int = 1

    def as_dict(self):
        return dict(self.__dict__)


class CornerBench:
    """The bench of one corner in one ngspice session."""

    def __init__(self, comps: dict, corner: str, temp: float, work, deck: str, verilog_dir,
                 log=print):
        self.comps, self.corner, self.temp, self.log = comps, corner, temp, log
        self.labels = list(comps)
        self.dyn = [l for l in self.labels if comps[l].dynamic]
        self.work = work
        self.s = Session(deck, work)
        self.verilog_dir = verilog_dir
        self._exp = {}
        self.calibs: dict[float, Calib] = {}
        self.glitch_steps = GLITCH_STEPS

    def close(self):
        self.s.close()

    # ----------------------------------------------------------------- stimulus
    def _vector_setup(self, vdd, T, seq, tstop):
        e = EDGE_FRAC * T
        cmds = [f"alter VDD dc = {vdd:.6g}"]
        for s in SHARED_SIGS:
            cmds.append(pwl_alter(f"v{s}", _pwl_bits(_bits(seq, s), T, vdd, e, tstop)))
        a1 = _pwl_bits(_bits(seq, "a1"), T, vdd, e, tstop)
        for lab in self.labels:
            cmds.append(pwl_alter(f"va1_{lab}", a1))
        cmds.append(pwl_alter("vclk", _clk_pwl(len(seq), T, vdd, e, tstop)))
        return cmds

    def saves(self, pins=False, currents=False):
        s = []
        for lab in self.labels:
            s.append(f"v(comp_{lab})")
            if lab in self.dyn:
                s += [f"v(xcmp_{lab}.reset_b)", f"v(xcmp_{lab}.dc)"]
            if pins:
                s += [f"v(p_{lab}_a1)", f"v(src_a1_{lab})"]
            if currents:
                s.append(f"i(vi_{lab})")
                if lab in self.dyn:
                    s.append(f"i(vpg_{lab})")
        return s

    def run_vectors(self, name, vdd, T, seq, pins=False, currents=False):
        tstop = len(seq) * T
        return self.s.tran(name, tstop, T / STEPS_PER_PERIOD,
                           self._vector_setup(vdd, T, seq, tstop),
                           self.saves(pins=pins, currents=currents))

    # ----------------------------------------------------------------- calibration
    def _windows(self, raw, vdd, T, k=0):
        """Per dynamic label: reset/window of cycle k (None if the pgen made none)."""
        t = raw["time"]
        out = {}
        c0, c1 = (k + CLK_RISE) * T, (k + 1 + CLK_RISE) * T
        for lab in self.dyn:
            rst, dc = raw[f"v(xcmp_{lab}.reset_b)"], raw[f"v(xcmp_{lab}.dc)"]
            r_iv = [iv for iv in _intervals(t, rst, vdd / 2, high=False)
                    if c0 - 0.05 * T <= iv[0] < c1 - 0.05 * T]
            d_iv = [iv for iv in _intervals(t, dc, vdd / 2, high=True)
                    if c0 <= iv[0] < c1 - 0.05 * T]
            if len(r_iv) != 1 or len(d_iv) != 1 or d_iv[0][1] >= t[-1]:
                out[lab] = None
                continue
            (r0, r1), (w0, w1) = r_iv[0], d_iv[0]
            ws = max(w0, r1)
            out[lab] = {"reset_s": r1 - r0, "window_s": w1 - ws, "window_start_s": ws - c0,
                        "dc_fall_s": w1 - c0, "reset_start_s": r0 - c0,
                        "dc_closed_before_clk_fall": bool(w1 < (k + CLK_FALL) * T)}
        return out

    def calibrate(self, vdd: float, T_guess: float) -> Calib:
        seq = [(0, 0), (2, 0)]
        T = T_guess
        tries = 0
        while True:
            tries += 1
            raw = self.run_vectors(f"cal_{vdd:g}", vdd, T, seq, pins=True)
            win = self._windows(raw, vdd, T)
            ok = [w for w in win.values() if w and w["dc_closed_before_clk_fall"]]
            if (win and len(ok) == len(win)) or not self.dyn:
                break
            # no complete window inside CLK high: longer period (unless nothing happens at all)
            if T * 4 > T_MAX:
                break
            T *= 4
        t = raw["time"]
        bufd = []
        for lab in self.labels:
            d = first_cross(t, raw[f"v(p_{lab}_a1)"], vdd / 2, True, T)
            if d is not None:
                bufd.append(d - (T + EDGE_FRAC * T / 2))
        st = {}
        for lab in self.labels:
            if lab in self.dyn:
                continue
            d = first_cross(t, raw[f"v(comp_{lab})"], vdd / 2, True, T)
            st[lab] = None if d is None else d - (T + EDGE_FRAC * T / 2)
        good = {l: w for l, w in win.items() if w and w["dc_closed_before_clk_fall"]}
        mean = (lambda key: float(np.mean([w[key] for w in good.values()]))) if good else \
            (lambda key: None)
        c = Calib(vdd=vdd, T=T, window=mean("window_s"), window_start=mean("window_start_s"),
                  reset=mean("reset_s"), dc_fall=mean("dc_fall_s"),
                  buf_delay=float(np.mean(bufd)) if bufd else None, static_delay=st,
                  per_label=win, tries=tries)
        if good:
            c.T = min(T_MAX, ladder_up(PERIOD_PER_PGEN * c.dc_fall))
        else:
            c.source = "no pulse generator window at this supply"
        self.calibs[vdd] = c
        return c

    def extrapolate(self, c: Calib, ref: Calib) -> Calib:
        """A supply where no pulse generator window exists: time base scaled from `ref` (the
        nearest supply with a window) by the buffer delay ratio."""
        if c.buf_delay and ref.buf_delay:
            r = c.buf_delay / ref.buf_delay
            c.T = min(T_MAX, ladder_up(ref.T * r))
            c.window = ref.window * r
            c.window_start = ref.window_start * r
            c.source = (f"no pulse generator window: time base = that of {ref.vdd:g} V x "
                        f"buffer delay ratio {r:.3g}")
        return c

    # ----------------------------------------------------------------- truth table
    def expectations(self, seq):
        key = tuple(seq)
        if key not in self._exp:
            self._exp[key] = {lab: verilog_expectations(self.comps[lab].topo, seq,
                                                        self.work / "iverilog", self.verilog_dir)
                              for lab in self.labels}
        return self._exp[key]

    def truth_table(self, vdd: float, T: float, seq) -> tuple[dict, object]:
        exp = self.expectations(seq)
        raw = self.run_vectors(f"tt_{vdd:g}", vdd, T, seq, currents=True)
        t = raw["time"]
        # the alter really took: the CLK and an input source must follow the sequence
        res = {}
        for lab in self.labels:
            y = raw[f"v(comp_{lab})"]
            if lab in self.dyn:
                r = evaluate_dynamic(lab, self.corner, vdd, T, t, y,
                                     raw[f"v(xcmp_{lab}.reset_b)"], raw[f"v(xcmp_{lab}.dc)"],
                                     seq, exp[lab])
            else:
                r = evaluate_static(lab, self.corner, vdd, T, t, y, seq, exp[lab])
            r["n_failures"] = len(r["failures"])
            r["failures"] = r["failures"][:10]
            r.update(energy(raw, lab, lab in self.dyn, vdd, T, seq))
            res[lab] = r
        return res, raw

    # ----------------------------------------------------------------- glitch
    def glitch_run(self, name: str, vdd: float, cal: Calib, polarity: str,
                   widths: dict[str, float | None]) -> dict:
        """One transient; widths[label] = source width (s) or None (no glitch).  Returns per
        label: flagged, COMP extreme, pin width, window, arrival."""
        T, W = cal.T, cal.window
        e = GLITCH_EDGE_FRAC * W
        tstop = (1 + CLK_RISE) * T
        base = 0 if polarity == "pos" else 1
        vals = {"a3": 0, "a2": 0, "a0": 1, "b3": 0, "b2": 0, "b0": 1, "b1": base}
        cmds = [f"alter VDD dc = {vdd:.6g}"]
        for s in SHARED_SIGS:
            cmds.append(pwl_alter(f"v{s}", [(0, vals[s] * vdd), (tstop, vals[s] * vdd)]))
        t_l = CLK_RISE * T + cal.window_start + LAUNCH_FRAC * W      # 50 % of the leading edge
        lo, hi = base * vdd, (1 - base) * vdd
        for lab in self.labels:
            w = widths.get(lab)
            if not w:
                pts = [(0, lo), (tstop, lo)]
            else:
                if w < e:
                    raise ValueError(f"glitch width {w:g} below the edge time {e:g}")
                a = t_l - e / 2
                pts = [(0, lo), (a, lo), (a + e, hi), (a + w, hi), (a + w + e, lo), (tstop, lo)]
            cmds.append(pwl_alter(f"va1_{lab}", pts))
        e_clk = EDGE_FRAC * T
        cmds.append(pwl_alter("vclk", [(0, 0), (CLK_RISE * T, 0), (CLK_RISE * T + e_clk, vdd),
                                       (CLK_FALL * T, vdd), (CLK_FALL * T + e_clk, 0),
                                       (tstop, 0)]))
        tmax = T / self.glitch_steps   # the PWL corners are breakpoints: the edges get their steps
        raw = self.s.tran(name, tstop, tmax, cmds, self.saves(pins=True))
        t = raw["time"]
        out = {}
        for lab in self.labels:
            y = raw[f"v(comp_{lab})"]
            pin = raw[f"v(p_{lab}_a1)"]
            src = raw[f"v(src_a1_{lab})"]
            w = widths.get(lab)
            r = {"width_src_s": w, "launch_s": t_l}
            # measured widths (50 % VDD) at the source and at the pin
            for key, sig in (("src", src), ("pin", pin)):
                iv = _intervals(t, sig, vdd / 2, high=(base == 0))
                iv = [x for x in iv if x[0] > t[0] and x[0] >= t_l - e - 0.1 * W]
                r[f"meas_{key}_width_s"] = (iv[0][1] - iv[0][0]) if iv else 0.0
                r[f"{key}_start_s"] = iv[0][0] if iv else None
            if w and abs(r["meas_src_width_s"] - w) > 0.02 * w + e / 10:
                raise RuntimeError(f"{lab}: glitch source width {r['meas_src_width_s']:g} s, "
                                   f"asked {w:g} s (the PWL alter did not take?)")
            if lab in self.dyn:
                wins = self._windows(raw, vdd, T)
                wd = wins.get(lab)
                r["window"] = wd
                if not wd:
                    r.update(flagged=False, valid=False, why="no reset/window in this cycle")
                else:
                    c0 = CLK_RISE * T
                    ws, we = c0 + wd["window_start_s"], c0 + wd["dc_fall_s"]
                    reset_ok, mx = dynamic_verdict(t, y, vdd, c0 + wd["reset_start_s"], ws)
                    r.update(comp_max_frac=mx / vdd, valid=reset_ok,
                             flagged=bool(reset_ok and mx >= HIGH_FRAC * vdd),
                             pin_in_window=bool(r["pin_start_s"] is not None and
                                                ws <= r["pin_start_s"] <= we),
                             t_flag_s=first_cross(t, y, HIGH_FRAC * vdd, True, ws),
                             comp_end_frac=float(y[-1] / vdd))
                    if not reset_ok:
                        r["why"] = "COMP not reset below 10 % VDD before the window"
            else:
                base_ok, mx = static_verdict(t, y, vdd, CLK_RISE * T / 2, t_l - e)
                flag = STATIC_FLAG_FRAC * vdd
                iv = _intervals(t, y, flag, high=True)
                r.update(comp_max_frac=mx / vdd, valid=base_ok,
                         flagged=bool(base_ok and mx >= flag),
                         t_flag_s=first_cross(t, y, flag, True, t_l - e),
                         above_half_s=float(sum(b - a for a, b in iv if b > t_l - e)),
                         comp_end_frac=float(y[-1] / vdd))
                if not base_ok:
                    r["why"] = "COMP not below 10 % VDD before the glitch"
            out[lab] = r
        return out

    def width_bounds(self, cal: Calib, lab: str) -> tuple[float, float]:
        e = GLITCH_EDGE_FRAC * cal.window
        return e, (DYN_MAX_FRAC if lab in self.dyn else STATIC_MAX_FRAC) * cal.window

    def min_glitch(self, vdd: float, cal: Calib, polarity: str, labels=None) -> dict:
        """Minimum flagged glitch width (source), per label, by bisection in log(width)."""
        labels = list(labels or self.labels)
        runs = 0
        tag = f"g_{vdd:g}_{polarity}"
        base = self.glitch_run(f"{tag}_0", vdd, cal, polarity, {l: None for l in self.labels})
        runs += 1
        res, lo, hi, last = {}, {}, {}, {}
        for lab in labels:
            b = base[lab]
            if not b["valid"] or b["flagged"]:
                res[lab] = {"status": "invalid", "why": b.get("why") or
                            "flagged with no glitch", "baseline": b}
        active = [l for l in labels if l not in res]
        bounds = {l: self.width_bounds(cal, l) for l in active}
        if active:
            r = self.glitch_run(f"{tag}_max", vdd, cal, polarity, {l: bounds[l][1] for l in active})
            runs += 1
            for l in list(active):
                last[l] = r[l]
                if not r[l]["flagged"]:
                    res[l] = {"status": "not flagged", "max_tried_s": bounds[l][1],
                              "at_max": r[l]}
                    active.remove(l)
                else:
                    hi[l] = (bounds[l][1], r[l])
        if active:
            r = self.glitch_run(f"{tag}_min", vdd, cal, polarity, {l: bounds[l][0] for l in active})
            runs += 1
            for l in list(active):
                if r[l]["flagged"]:
                    res[l] = {"status": "at or below the shortest tried",
                              "min_tried_s": bounds[l][0], "at_min": r[l]}
                    active.remove(l)
                else:
                    lo[l] = (bounds[l][0], r[l])
        k = 0
        while active:
            k += 1
            ws = {l: math.sqrt(lo[l][0] * hi[l][0]) for l in active}
            r = self.glitch_run(f"{tag}_{k}", vdd, cal, polarity, ws)
            runs += 1
            for l in list(active):
                if r[l]["flagged"]:
                    hi[l] = (ws[l], r[l])
                else:
                    lo[l] = (ws[l], r[l])
                if hi[l][0] / lo[l][0] <= BISECT_RATIO:
                    active.remove(l)
        for l in labels:
            if l in res:
                continue
            h, hr = hi[l]
            res[l] = {"status": "found", "min_width_src_s": h, "not_flagged_src_s": lo[l][0],
                      "min_width_pin_s": hr["meas_pin_width_s"],
                      "not_flagged_pin_s": lo[l][1]["meas_pin_width_s"], "at_min": hr}
        return {"vdd": vdd, "polarity": polarity, "runs": runs, "T": cal.T,
                "window_s": cal.window, "edge_s": GLITCH_EDGE_FRAC * cal.window,
                "labels": res}


def energy(raw, lab: str, dyn: bool, vdd: float, T: float, seq) -> dict:
    """Per compare cycle k (from the input edge k T to (k+1) T): E = VDD x supply charge of the
    comparator (its own ammeter; b, c also the pulse generator's, reported apart).  Classes:
    'equal'   A == B entered from A == B (fault-free operation; inputs may switch alike);
    'diff'    A != B (an error: COMP rises);
    'recover' A == B entered from A != B (COMP falls back).
    Cycle 0 (from the operating point) is excluded.  Leakage: mean supply current x VDD over
    [0.12, 0.19] T of the equal-vector cycles (inputs settled for 0.12 T, CLK low since 0.3 T;
    median over cycles)."""
    t = raw["time"]
    out = {}
    eq = lambda k: seq[k][0] == seq[k][1]
    cls = {"equal": [k for k in range(1, len(seq)) if eq(k) and eq(k - 1)],
           "diff": [k for k in range(1, len(seq)) if not eq(k)],
           "recover": [k for k in range(1, len(seq)) if eq(k) and not eq(k - 1)]}
    for key, vec in (("core", f"i(vi_{lab})"), ("pgen", f"i(vpg_{lab})")):
        if key == "pgen" and not dyn:
            continue
        i = raw[vec]
        q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
        qk = np.interp(np.arange(len(seq) + 1) * T, t, q)
        ek = vdd * np.diff(qk)
        for c, ks in cls.items():
            out[f"energy_{c}_{key}_j"] = float(np.mean([ek[k] for k in ks])) if ks else None
        leak = []
        for k in range(1, len(seq)):
            if eq(k):
                a, b = (k + 0.12) * T, (k + 0.19) * T
                leak.append(vdd * (np.interp(b, t, q) - np.interp(a, t, q)) / (b - a))
        out[f"leakage_{key}_w"] = float(np.median(leak))
    return out
