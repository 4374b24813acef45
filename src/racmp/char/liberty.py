"""Liberty (NLDM) characterization of the racmp cells from ngspice runs on the extracted netlists.

usage: python -m racmp.char.liberty [--corners tt_025C_1v80,...|all] [--cells a,b] [--out-dir lib]

One ngspice session per corner (racmp.char.bench: models loaded once); corners run in parallel
processes.  Every cell of the registry is in the one deck of its corner:

  * one DUT per timing arc (input pin x sensitizing state of the other inputs x output), its
    related pin driven by its own PWL source (input charge = the source's current), its supply
    through its own ammeter, its outputs loaded by capacitors;
  * `.control` first sets every input state of each cell (`alter` of its first DUT's sources,
    `op`: leakage), then loops over the 7 x 7 grid of input slews and loads (`alter @src[pwl]`,
    `alter C`; one `tran` per grid point measures every arc of every cell at once: the related
    input rises at t0 and falls at t1); each run is written as a binary rawfile that Python reads
    and measures (50 % delays, 10-90 % transitions, supply energy, input charge);
  * dynamic cells (racmp.char.dynamic) add their DUTs to the same deck, edges aligned on t0/t1.

Grid (same shape at every corner, scaled per corner):
  input slew  = S x (0.05, 0.1, 0.2, 0.5, 1, 2, 5)
  output load = 5 fF x drive x (0.1, 0.2, 0.5, 1, 2, 5, 10)
5 fF is about one inv_1 input (measured 4.1-4.6 fF at 1.8 V, 2.3-2.5 fF at 0.5 V), so the loads
run from a bare output to fan-out 10 per unit of drive.  S is the inv_1 output transition at
20 fF, sqrt(rise x fall), measured per corner and rounded: 0.25 ns at tt 1.8 V, 15 ns at tt 0.5 V
(60x; the lvt nfet is the weak side at 0.5 V, the lvt pfet at 1.8 V).  A table of 1.8 V slews
would leave every real 0.5 V slew off the grid.  The series spans the transitions our cells
produce over the load range at that corner (inv_1: 0.07 S .. 3 S at 1.8 V, 0.02 S .. 7 S at
0.5 V).

Conventions (stated in every library header):
  * delays 50 % -> 50 %, transitions 10 % -> 90 %, linear input ramps from an ideal source;
  * internal_power: the supply energy of the output's rising edge minus C_load * VDD^2 (the energy
    that charges the load, which a power tool accounts as switching energy 1/2 C V^2 on each of the
    rising and falling edge), and the whole supply energy of the falling edge; the leakage of the
    cell's final input state (its op current) is removed from both.  The window of an edge ends
    when the supply current has settled to that leakage (TAIL_TOL): a window that ends earlier is
    run again 4x longer, for that DUT only.  Units pJ.
  * pin capacitance: charge drawn from the input source over its edge / VDD, at the grid centre,
    averaged over the arcs of the pin (rise_/fall_capacitance separately).
  * leakage: supply current x VDD for every input state (`when`), cell_leakage_power their mean.
Tie cells: output `function : "1"` / `"0"`, no arcs; tap and fill cells: area and pg_pins only.
Output is deterministic (no date); a cell that cannot be characterized is written with a comment,
no arcs and dont_use, and the command exits 1.  A window that does not settle even at the longest
length (FIRST_WINDOWS x 4^MAX_RETRIES) stops the run with an error naming the DUT and point.
"""
from __future__ import annotations

import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import Bench, cell_netlist, crossing, integrate

ROOT = Path(__file__).resolve().parents[3]
CELL_HEIGHT = 2.72
C_UNIT = 5e-15                                  # F, one inv_1 input
SLEW_GRID = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0)   # multipliers of S_corner
LOAD_GRID = (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0)   # multipliers of C_UNIT x drive
SETTLE_TOL = 0.02                               # output within 2 % of VDD of its rail at window end
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
GROUND_PINS = ("VGND", "VNB")
STATIC_KINDS = ("logic",)
DYNAMIC_KINDS = ("dynamic", "pgen")


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    vdd: float
    temp: float
    s: float          # ns: inv_1 10-90 % output transition at 20 fF, sqrt(rise x fall), rounded
    f0: float         # ns: the faster edge of inv_1 at the smallest slew, f0 + f1 x m at load
    f1: float         #     m x 5 fF (measured); sets the step of --reference-steps
    g0: float         # ns: the slower edge of inv_1, g0 + g1 x m (measured); sets the windows
    g1: float
    pgen_span: float  # S: the pulse generator's DC window ends within this after CLK rises

    @property
    def slews(self):
        return tuple(round(self.s * m, 9) for m in SLEW_GRID)


CORNERS = {c.name: c for c in (
    # measured rise / fall (ns): tt 1.8 V 0.31/0.20, ss 0.38/0.24, ff 0.27/0.18;
    # tt 0.5 V 4.7/44, ss 13/107, ff 2.5/20 (lvt n is the weak side at 0.5 V)
    # pgen_span: pgen_2 DC falls 6.5-15 S after CLK at 1.8 V, 17 S at tt 0.5 V, 26 S at ss 0.5 V
    # (measured, 2 fF); x1.6 margin.  A pulse not over by then is retried with longer windows.
    Corner("tt_025C_1v80", "tt", 1.80, 25.0, 0.25, 0.013, 0.048, 0.025, 0.072, 20),
    Corner("ss_025C_1v80", "ss", 1.80, 25.0, 0.3, 0.016, 0.055, 0.030, 0.087, 20),
    Corner("ff_025C_1v80", "ff", 1.80, 25.0, 0.2, 0.011, 0.041, 0.021, 0.061, 20),
    Corner("tt_025C_0v50", "tt", 0.50, 25.0, 15.0, 0.27, 0.98, 2.75, 10.4, 28),
    Corner("ss_025C_0v50", "ss", 0.50, 25.0, 40.0, 0.79, 2.7, 6.9, 24.9, 42),
    Corner("ff_025C_0v50", "ff", 0.50, 25.0, 7.0, 0.15, 0.52, 1.17, 4.64, 28),
)}
# committed in lib/ (and regenerated by the test); the ff corners run on request (`--corners
# ff_025C_1v80,ff_025C_0v50`): six sessions at once take ~1.8x the wall time of four (measured)
DEFAULT_CORNERS = ("tt_025C_1v80", "ss_025C_1v80", "tt_025C_0v50", "ss_025C_0v50")


def drive(cell: str) -> int:
    tail = cell.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def loads(cell: str) -> tuple:
    """Load index of a cell (pF)."""
    return tuple(round(C_UNIT * drive(cell) * m * 1e12, 9) for m in LOAD_GRID)


# --------------------------------------------------------------------------- arcs

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                  # related pin
    out: str
    side: tuple = ()          # ((pin, 0|1), ...): the other inputs, held
    sense: str = "positive_unate"
    when: str = ""            # Liberty condition on the side inputs ('' = the pin's only state)
    timing_type: str = "combinational"
    edges: tuple = ("rise", "fall")   # output edges this arc has tables for


def liberty_expr(verilog: str) -> str:
    """A Verilog expression of the registry as a Liberty function."""
    e = verilog.replace("1'b1", "1").replace("1'b0", "0").replace("~", "!")
    return " ".join(e.split())


def eval_liberty(expr: str, values: dict) -> int:
    """Evaluate a Liberty function (! & | ^ ( ) 0 1 and pin names) for a check against a table."""
    import re
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(int(values[m.group(0)])), expr)
    py = py.replace("!", " 1^")
    return int(eval(py, {"__builtins__": {}}) & 1)  # noqa: S307 - digits and operators only


def state_expr(pins, values) -> str:
    return "&".join(p if v else f"!{p}" for p, v in zip(pins, values))


def truth_rows(cell: str, spec) -> list[dict]:
    """Rows of the cell's Verilog model (racmp.char.functional uses Icarus on verilog/<cell>.v)."""
    from .functional import truth_table
    tt = truth_table(ROOT / "verilog" / f"{cell}.v", cell)
    if list(tt.inputs) != list(spec.inputs):
        raise RuntimeError(f"{cell}: Verilog inputs {tt.inputs} != registry {spec.inputs}")
    return tt.rows


def static_arcs(spec, rows) -> list[Arc]:
    ins = list(spec.inputs)
    n = len(ins)
    arcs = []
    for out in spec.outputs:
        for i, pin in enumerate(ins):
            bit = 1 << (n - 1 - i)
            states = []
            for k in range(1 << n):
                if k & bit:
                    continue
                lo, hi = rows[k][out], rows[k | bit][out]
                if lo != hi:
                    side = tuple((p, (k >> (n - 1 - j)) & 1) for j, p in enumerate(ins) if p != pin)
                    states.append((side, "positive_unate" if hi else "negative_unate"))
            for side, sense in states:
                when = state_expr([p for p, _ in side], [v for _, v in side]) if len(states) > 1 else ""
                arcs.append(Arc(spec.name, pin, out, side, sense, when))
    return arcs


# --------------------------------------------------------------------------- the bench

def node(d: str, pin: str) -> str:
    return f"{d}_{pin}".lower()


@dataclass
class Dut:
    name: str
    arc: Arc
    inputs: list          # pins with a PWL source
    outputs: list


def dut_nodes(d: str, ports: list[str], consts: dict) -> list[str]:
    nodes = []
    for p in ports:
        if p in GROUND_PINS:
            nodes.append("0")
        elif p in ("VPB", "VPWR"):
            nodes.append(node(d, "vp"))
        elif p in consts:
            nodes.append("vdd" if consts[p] else "0")
        else:
            nodes.append(node(d, p))
    return nodes


def static_wave(p: dict, vdd: float):
    """Input rises at t0 (ramp tr), falls at t1."""
    t0, t1, tr, tstop = p["t0"], p["t1"], p["tr"], p["tstop"]
    return [(0.0, 0.0), (t0, 0.0), (t0 + tr, vdd), (t1, vdd), (t1 + tr, 0.0), (tstop, 0.0)]


# Time steps.  With ngspice's default charge tolerance (chgtol 1e-14 C, larger than the whole
# charge of a small node) its truncation-error control barely looks at our fF nodes and
# under-resolves a fast output edge (10-12 % of the edge's transition even with trtol=1,
# measured).  chgtol 1e-17 C with trtol 1 makes the control relative to the node charges: the
# crossings then stay within ~1 % of the edge's transition of a run with a uniform step of 1/40
# of the fastest edge everywhere (`--reference-steps`, 5-8x slower), and the step adapts to
# every corner by itself (tmax = tstop / 50 only bounds the idle stretches).
CHGTOL = 1e-17
TRTOL = 1
REFERENCE_STEPS = False     # --reference-steps: uniform fine steps everywhere, to validate the above


def spice_options() -> str:
    return "" if REFERENCE_STEPS else f"chgtol={CHGTOL:g} trtol={TRTOL}"


# The 1x window after a ramp: SETTLE x the slower inv_1 edge at the load (transitions) plus
# DELAY x S (the internal stages of multi-stage cells: or4 at a bare output needs ~1.4 S at
# 1.8 V); it also sets the largest time step of every window (finish_point).
SETTLE = 12
DELAY = 3
PREFIX = 6          # S: set-up time before the first measured edge when dynamic cells are present
# The first session runs every DUT with FIRST_WINDOWS x the 1x windows: with 1x windows, 48-52 of
# the 63 arc DUTs had not settled to TAIL_TOL at 42-49 of the 49 points at every corner (tt/ss x
# 1.8/0.5 V, measured), and their first retry took as long as the first session.  Each retry
# multiplies the windows of the DUTs that have not settled by 4, up to FIRST_WINDOWS x
# 4^MAX_RETRIES (the 1/t tails of TAIL_TOL end within 1024x at 0.5 V, measured).
FIRST_WINDOWS = 4
MAX_RETRIES = 5


def point_timing(corner: Corner, slew_ns: float, loadmult: float, settle_mult: float = 1.0,
                 prefix: bool = False, pgen: bool = False) -> dict:
    """Times (s) of one grid point: ramp, the two windows [t0, t1] and [t1, tstop], step."""
    s = corner.s * 1e-9
    tr = slew_ns * 1e-9 / 0.8                   # linear ramp: 10-90 % is 80 % of it
    settle = tr + (SETTLE * (corner.g0 + corner.g1 * loadmult) * 1e-9 + DELAY * s) * settle_mult
    t0 = (PREFIX if prefix else 0.05) * s
    t1 = t0 + tr + settle
    tstop = t1 + tr + settle
    # the same point's tstop with the first (1x) windows: it sets the time step of every retry
    settle1 = tr + SETTLE * (corner.g0 + corner.g1 * loadmult) * 1e-9 + DELAY * s
    tstop1 = t0 + 2 * (tr + settle1)
    if pgen:        # the pulse generator's CLK high and low phases (racmp.char.dynamic)
        tstop = max(tstop, 0.05 * s + 2 * (tr + corner.pgen_span * s * settle_mult))
        tstop1 = max(tstop1, 0.05 * s + 2 * (tr + corner.pgen_span * s))
    return {"slew": slew_ns, "loadmult": loadmult, "tr": tr, "t0": t0, "t1": t1,
            "tstop": tstop, "tstop1": tstop1, "w1": tr + settle1, "s": s,
            "settle_mult": settle_mult, "pgen": pgen,
            "pgen_span": corner.pgen_span,
            "edge": (corner.f0 + corner.f1 * loadmult) * 1e-9}


def finish_point(p: dict):
    """Time step once tstop is final.  Longer windows (the first session's FIRST_WINDOWS, every
    retry) keep the largest step of the 1x windows: with tstop / 50 a 64x window integrates the
    supply charge of a fast edge
    at a bare output 2-9 % off a uniformly fine run (tt 0.5 V inv_1 at the smallest slew and
    load, measured), while its delays stay within 0.2 %."""
    if REFERENCE_STEPS:
        p["tmax"] = min(p["tr"] / 10, p["s"] * (0.1 + 0.5 * p["loadmult"]) / 40, p["edge"] / 16)
    else:
        p["tmax"] = min(p["tstop"], p.get("tstop1", p["tstop"])) / 50
    p["tstep"] = p["tmax"]


def static_load(cell: str):
    """The load capacitance (F) of a static DUT of `cell` at a point."""
    return lambda p: C_UNIT * drive(cell) * p["loadmult"]


def arc_leakage(arc: Arc, spec, op_i: dict) -> dict:
    """{True: op current after the related pin rises, False: after it falls} for a static arc
    (its side inputs held), from the cell's op leakage states."""
    side = dict(arc.side)
    return {v == 1: op_i[tuple(v if q == arc.pin else side[q] for q in spec.inputs)] for v in (0, 1)}


def add_cell_subckts(bench: Bench, cells, netlist_dir, kind="c") -> dict:
    ports = {}
    for c in cells:
        ports[c], text = cell_netlist(c, netlist_dir, kind)
        bench.add_subckt(c, text)
    return ports


def add_arc_dut(bench: Bench, d: str, arc: Arc, ports: list[str], spec, vdd: float,
                load_pf: callable, all_pins: bool = False, point: dict | None = None) -> Dut:
    """One arc's DUT. With all_pins, the side inputs are PWL sources too (held at their level in
    the transients), so the op leakage states of the cell can be set on this DUT.  With `point`,
    the DUT has its own slew and load (its windows inside the transient's tstop)."""
    consts = {} if all_pins else dict(arc.side)
    bench.inst(d, arc.cell, dut_nodes(d, ports, consts))
    bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
    own = (lambda p: {**point, "tstop": p["tstop"]}) if point else (lambda p: p)
    bench.source(f"s{d}", node(d, arc.pin), lambda p, v=vdd: static_wave(own(p), v))
    bench.save(f"i(vs{d})")
    if all_pins:
        for q, val in arc.side:
            bench.source(f"s{d}_{q}", node(d, q),
                         lambda p, lv=val * vdd: [(0.0, lv), (p["tstop"], lv)])
    for o in spec.outputs:
        bench.cap(f"l{d}_{o}", node(d, o), load_pf)
        bench.save(f"v({node(d, o)})")
    return Dut(d, arc, [arc.pin], list(spec.outputs))


def measure_edge(t, y, ip, vdd: float, t_in: float, a: float, b: float, out_rise: bool,
                 load_f: float, i_leak: float | None = None) -> tuple[dict, bool, float]:
    """One output edge in the window [a, b]: 50 % delay from `t_in`, 10-90 % transition, and
    whether the output settled (within SETTLE_TOL of its rail at b, every crossing found).
    With `i_leak` (the op current of the final input state) also the internal energy (pJ; the
    load's C V^2 removed from a rising edge, the leakage i_leak x (b - a) removed) and 'tail':
    the fraction of the edge's charge the supply is estimated to deliver after b ('settled' when
    within TAIL_TOL, see window_charge)."""
    # the final transition: an output that first glitches the wrong way and back (xor2 at a fast
    # input edge dips 10 % before it switches) is timed on its last pass through each level
    hi = crossing(t, y, (0.9 if out_rise else 0.1) * vdd, out_rise, a, b, last=True)
    end = hi if np.isfinite(hi) else b
    t50 = crossing(t, y, 0.5 * vdd, out_rise, a, end, last=True)
    lo = crossing(t, y, (0.1 if out_rise else 0.9) * vdd, out_rise, a, end, last=True)
    final = float(np.interp(b, t, y))
    target = vdd if out_rise else 0.0
    ok = bool(np.isfinite(t50 + lo + hi)) and abs(final - target) <= SETTLE_TOL * vdd
    m = {"delay": (t50 - t_in) * 1e9, "tran": (hi - lo) * 1e9, "energy": float("nan"),
         "supply_energy": float("nan"), "tail": float("nan"), "settled": True}
    if i_leak is not None:
        # the load's charge C V is part of the edge: drawn from the supply on a rising output,
        # dumped to ground on a falling one
        q, tail = window_charge(t, ip, i_leak, a, b, 0.0 if out_rise else load_f * vdd)
        e = vdd * q
        m.update(energy=(e - (load_f * vdd * vdd if out_rise else 0.0)) * 1e12,
                 supply_energy=e * 1e12, tail=tail, settled=tail <= TAIL_TOL)
    return m, ok, final


def mean_current(t, ip, a: float, b: float) -> float:
    """Mean current over [a, b].  Not a sample: in idle stretches the trapezoidal rule leaves the
    current of a source alternating around its true value (+-0.5 uA seen), which cancels in the
    integral only."""
    if b <= a:
        return float(np.interp(b, t, ip))
    return integrate(t, ip, a, b) / (b - a)


# Settling of an energy window.  After an output edge the supply current decays to the leakage of
# the new input state, but not in one time constant: an internal node that a transistor charges
# through its source (a stack node under an nfet, the Schmitt cells' feedback nodes, the DOR4's
# foot node F) ends in subthreshold, where its current falls as ~1/t (every doubling of the time
# adds about the same charge, nVt x C per e-fold) until the node meets its leakage balance:
# racmp__stnand2_1 A falling, B high: 100-300 us at tt/ss 0.5 V and tt 1.8 V (measured), while
# its 1x window is 0.1-3 us at 0.5 V.  A window is settled when the supply charge still to
# come after it, estimated from the window's own last part, is at most TAIL_TOL of the edge's
# charge (the range of its cumulative supply charge above leakage plus, for a falling output, the
# load's C V that the edge dumps to ground).  The estimate is the larger of
#   * the charge of the window's second half: it bounds what remains of every exponential part
#     with a time constant up to 0.72 x the window (a fast part dominating the window's end
#     cannot hide a slower one), and is the charge of the next doubling of a 1/t tail;
#   * the geometric sum of the last eighth's charge d2 with ratio r = d2 / d1 (d1 the eighth
#     before): the exact remainder of a single exponential, large when the decay has almost stopped.
# A residual that does not decay at all (d1, d2 of opposite sign or |d2| >= |d1|) is accepted
# only below TAIL_TOL / 10 of the edge's charge per quarter window: a drift that slow is a
# leakage-level offset of the state (it adds < 0.2 % per further window), not the edge's charge.
# A 1/t tail is judged by its next doubling, so its whole remainder can be a few times TAIL_TOL
# where that per-doubling charge is small against the edge (stnand2_1 rising output, tt 1.8 V:
# accepted at 64x with ~1 % still to come); at 0.5 V the per-doubling charge is ~1 % and the
# windows grow until the tail has ended (up to 1024x).
TAIL_TOL = 0.005


def window_charge(t, ip, i_leak: float, a: float, b: float, extra: float = 0.0) -> tuple[float, float]:
    """Supply charge (C) above `i_leak` over [a, b] and the estimated charge after b as a fraction
    of the edge's charge (the range of the cumulative charge plus `extra`), see TAIL_TOL.  The
    cumulative charge is taken at the simulator's own time points, where the trapezoidal rule
    conserves it (its current alternates around the true value in idle stretches)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    x = np.concatenate(([np.interp(a, t, ip)], ip[m], [np.interp(b, t, ip)])) - i_leak
    qc = np.concatenate(([0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(tt) / 2)))
    total = float(qc[-1])
    scale = float(qc.max() - qc.min()) + extra

    def q(f):
        return float(np.interp(a + f * (b - a), tt, qc))
    half = abs(total - q(0.5))
    d1, d2 = q(7 / 8) - q(3 / 4), total - q(7 / 8)
    if d1 * d2 > 0 and abs(d2) < abs(d1):
        r = d2 / d1
        geo = abs(d2) * r / (1 - r)
    elif abs(d1) + abs(d2) <= TAIL_TOL / 10 * scale:
        geo = 0.0
    else:
        geo = float("inf")
    tail = max(half, geo)
    if scale <= 0:
        return total, 0.0 if tail == 0 else float("inf")
    return total, tail / scale


def input_cap(t, isrc, vdd: float, a: float, b: float) -> float:
    """Charge drawn from an input source over [a, b] / VDD, in pF."""
    return abs(integrate(t, isrc, a, b)) / vdd * 1e12


def measure_static(raw, dut: Dut, p: dict, vdd: float, load_f: float,
                   leak: dict | None = None) -> dict:
    """Both input edges of a static arc at one point: {'rise': {...}, 'fall': {...}} by output
    edge, 'cin_rise'/'cin_fall' by input edge, 'ok' and 'why'.  `leak` {True: op current after
    the input's rising edge, False: after its falling edge}: with it the internal energies and
    their settling (not ok when a window ended before the supply current settled)."""
    t = raw["time"]
    y = raw[f"v({node(dut.name, dut.arc.out)})"]
    ip = raw[f"i(vp{dut.name})"]
    isrc = raw[f"i(vs{dut.name})"]
    res: dict = {"ok": True, "why": ""}
    pos = dut.arc.sense == "positive_unate"
    for in_rise, a, b in ((True, p["t0"], p["t1"]), (False, p["t1"], p["tstop"])):
        out_rise = in_rise == pos
        edge = "rise" if out_rise else "fall"
        m, ok, final = measure_edge(t, y, ip, vdd, a + p["tr"] / 2, a, b, out_rise, load_f,
                                    None if leak is None else leak[in_rise])
        res[edge] = m
        res["cin_rise" if in_rise else "cin_fall"] = input_cap(t, isrc, vdd, a, b)
        if not ok:
            res["ok"] = False
            res["why"] = (f"{dut.arc.cell} {dut.arc.pin}->{dut.arc.out} {edge}: output at "
                          f"{final:.4g} V at window end (expected {vdd if out_rise else 0:g} V)")
        elif not m["settled"]:
            res["ok"] = False
            res["why"] = (f"{dut.arc.cell} {dut.arc.pin}->{dut.arc.out} {edge}: supply current not "
                          f"settled to its leakage at window end ({m['tail']:.2%} of the edge's "
                          f"charge still to come, limit {TAIL_TOL:.1%})")
    return res


# --------------------------------------------------------------------------- one corner

@dataclass
class CellResult:
    name: str
    spec: object
    arcs: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)    # arc -> {'cell_rise': 7x7, ...}
    cap: dict = field(default_factory=dict)       # pin -> (rise, fall) pF
    leakage: list = field(default_factory=list)   # [(when, nW)]
    area: float = 0.0
    function: dict = field(default_factory=dict)  # out -> liberty expr
    dynamic: object = None                        # racmp.char.dynamic result, dynamic cells
    failed: str = ""                              # why the cell has no tables (written as a comment)


def cell_area(cell: str, gds_dir: Path | str) -> float:
    import gdstk
    from ..verify.fixtures import cell_width
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make gds` first")
    lib = gdstk.read_gds(str(path))
    top = next(c for c in lib.cells if c.name == cell)
    return round(cell_width(top) * CELL_HEIGHT, 4)


def characterize_corner(corner: Corner, cells: list[str], *, netlist_dir="build/ext",
                        gds_dir="build/gds", work="build/char", log=print) -> dict:
    from ..cells import CELLS
    t_start = time.time()
    tag = f"[{corner.name}]"
    vdd = corner.vdd
    results: dict[str, CellResult] = {}
    arcs_of: dict[str, list[Arc]] = {}
    dyn_cells = []
    for c in cells:
        spec = CELLS[c]
        r = CellResult(c, spec, area=cell_area(c, gds_dir))
        results[c] = r
        if spec.kind in STATIC_KINDS or spec.kind == "tie":
            rows = truth_rows(c, spec)
            for o in spec.outputs:
                r.function[o] = liberty_expr(spec.function[o])
                for k, row in enumerate(rows):
                    vals = {p: (k >> (len(spec.inputs) - 1 - i)) & 1 for i, p in enumerate(spec.inputs)}
                    if eval_liberty(r.function[o], vals) != row[o]:
                        raise RuntimeError(f"{c}: Liberty function {r.function[o]!r} disagrees with "
                                           f"verilog/{c}.v at {vals}")
            if spec.kind in STATIC_KINDS:
                arcs_of[c] = static_arcs(spec, rows)
        elif spec.kind in DYNAMIC_KINDS:
            dyn_cells.append(c)
        elif spec.kind not in ("tap", "fill"):
            raise NotImplementedError(f"{c}: no characterization for kind {spec.kind!r}")
    sim_cells = [c for c in cells if CELLS[c].kind not in ("tap", "fill")]
    bench = Bench(corner.model, vdd, corner.temp, title=f"racmp Liberty {corner.name}",
                  options=spice_options())
    ports = add_cell_subckts(bench, sim_cells, netlist_dir)
    duts: list[Dut] = []
    leak_src: dict[str, tuple[str, dict]] = {}     # cell -> (DUT, {input pin: PWL source})
    for c, arcs in arcs_of.items():
        for k, arc in enumerate(arcs):
            d = f"d{len(duts)}"
            duts.append(add_arc_dut(bench, d, arc, ports[c], CELLS[c], vdd, static_load(c),
                                    all_pins=k == 0))
            if k == 0:
                leak_src[c] = (d, {arc.pin: f"s{d}", **{q: f"s{d}_{q}" for q, _ in arc.side}})
    dyn = None
    if dyn_cells:
        from . import dynamic
        dyn = dynamic.add_duts(bench, corner, dyn_cells, ports, CELLS)
        leak_src.update(dyn.leak_sources())
    # leakage: every input state as an op, set on the cell's first arc DUT (its inputs all on
    # PWL sources held constant); cells without arcs (tie) get a DUT of their own.  A DOR4's
    # leakage comes from its transients (racmp.char.dynamic).
    from .dynamic import op_leakage
    leak_cells = [c for c in sim_cells if op_leakage(CELLS[c])]
    for c in leak_cells:
        if c not in leak_src:
            d = f"k{c.split('__')[-1]}"
            bench.inst(d, c, dut_nodes(d, ports[c], {}))
            bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
            for q in CELLS[c].inputs:
                bench.dc(f"i{d}_{q}", node(d, q), 0.0)
            leak_src[c] = (d, {q: f"i{d}_{q}" for q in CELLS[c].inputs})
    nstates = max([1] + [1 << len(CELLS[c].inputs) for c in leak_cells])
    ops = []
    for k in range(nstates):
        op = {}
        for c in leak_cells:
            ins = CELLS[c].inputs
            kk = k % (1 << len(ins))
            for i, q in enumerate(ins):
                op[leak_src[c][1][q]] = vdd * ((kk >> (len(ins) - 1 - i)) & 1)
        ops.append(op)
    if dyn is not None:     # the final states of the dynamic DUTs' energy windows (their leakage)
        ops[0].update(dyn.final_state_op())
    from .dynamic import PGEN_GRID
    grid = [(si, li) for si in range(len(SLEW_GRID)) for li in range(len(LOAD_GRID))]
    settle = {g: float(FIRST_WINDOWS) for g in grid}
    meas: dict = {}
    op_i: dict = {}                    # cell -> {input values: op supply current (A)}
    # attempt 0 runs every DUT on every grid point; a retry runs, in a session of its own, only
    # the DUTs whose windows were too short, on only those points, with 4x longer windows
    pending = {(name, g) for name in [d.name for d in duts] + (dyn.names() if dyn else []) for g in grid}
    attempt = 0
    while pending:
        pts = sorted({g for _, g in pending})
        names = {name for name, _ in pending}
        if attempt == 0:
            run_bench, run_duts, run_dyn = bench, duts, dyn
        else:
            run_bench = Bench(corner.model, vdd, corner.temp,
                              title=f"racmp Liberty {corner.name} retry {attempt}", options=spice_options())
            run_duts = [d for d in duts if d.name in names]
            run_dyn = dyn.subset(names) if dyn is not None else None
            run_cells = sorted({d.arc.cell for d in run_duts} | set(run_dyn.cells() if run_dyn else ()))
            rports = add_cell_subckts(run_bench, run_cells, netlist_dir)
            for d in run_duts:
                add_arc_dut(run_bench, d.name, d.arc, rports[d.arc.cell], CELLS[d.arc.cell], vdd,
                            static_load(d.arc.cell))
            if run_dyn is not None:
                run_dyn.build(run_bench, rports, CELLS)
            if run_dyn is not None and not run_dyn.duts:
                run_dyn = None
        has_pgen = run_dyn is not None and run_dyn.has_pgen
        points = [point_timing(corner, corner.slews[si], LOAD_GRID[li], settle[(si, li)],
                               prefix=bool(dyn_cells),
                               pgen=has_pgen and si in PGEN_GRID and li in PGEN_GRID)
                  for si, li in pts]
        for p in points:
            if run_dyn is not None:
                run_dyn.extend_point(p)
            finish_point(p)
        log(f"{tag} ngspice: {len(run_duts) + (len(run_dyn.duts) if run_dyn else 0)} arc DUTs, "
            + (f"{sum(1 for c in leak_cells if leak_src[c][0].startswith('k'))} extra leakage DUTs, "
               f"{len(ops)} op states, " if attempt == 0 else "")
            + f"{len(points)} transients"
            + f" (windows {FIRST_WINDOWS * 4 ** attempt}x"
            + (f", retry {attempt}, {len(pending)} DUT-points)" if attempt else ")"))
        last = [0.0]

        def prog(msg, last=last):
            if time.time() - last[0] > 15:
                last[0] = time.time()
                log(f"{tag} {msg}")
        op_raws, pt_raws, _ = run_bench.run(
            Path(work) / f"{corner.name}{'_retry%d' % attempt if attempt else ''}",
            points, ops if attempt == 0 else [], progress=prog)
        if attempt == 0:
            for c in leak_cells:
                spec = CELLS[c]
                d = leak_src[c][0]
                ins = list(spec.inputs)
                op_i[c] = {}
                for k in range(1 << len(ins)):
                    i = float(op_raws[k][f"i(vp{d})"][0])
                    vals = tuple((k >> (len(ins) - 1 - j)) & 1 for j in range(len(ins)))
                    op_i[c][vals] = i
                    results[c].leakage.append((state_expr(ins, list(vals)), i * vdd * 1e9))
            if dyn is not None:
                dyn.read_leakage(op_raws)
        failed = {}
        for (si, li), p, raw in zip(pts, points, pt_raws):
            for dut in run_duts:
                if (dut.name, (si, li)) not in pending:
                    continue
                m = measure_static(raw, dut, p, vdd, C_UNIT * drive(dut.arc.cell) * p["loadmult"],
                                   arc_leakage(dut.arc, CELLS[dut.arc.cell], op_i[dut.arc.cell]))
                meas[(dut.name, si, li)] = m
                if not m["ok"]:
                    failed[(dut.name, (si, li))] = m["why"]
            if run_dyn is not None:
                run_dyn.measure(raw, p, si, li, only={n for n, g in pending if g == (si, li)})
                for n, why in run_dyn.failed.items():
                    if n[1:] == (si, li):
                        failed[(n[0], (si, li))] = why
        if run_dyn is not None and run_dyn is not dyn:
            dyn.take(run_dyn)
        pending = set(failed)
        if pending:
            first = failed[min(failed)]
            log(f"{tag} {len(pending)} DUT-point(s) not settled at {len({g for _, g in pending})} "
                f"point(s), e.g. {first}")
            attempt += 1
            if attempt > MAX_RETRIES:
                raise RuntimeError(
                    f"{tag} {len(pending)} window(s) did not settle even {FIRST_WINDOWS * 4 ** MAX_RETRIES}x as long "
                    f"as the 1x windows: " + "; ".join(f"{failed[k]} (slew {corner.slews[k[1][0]]:g} ns, "
                                                 f"load x{LOAD_GRID[k[1][1]]:g})"
                                                 for k in sorted(failed)[:3]))
            for g in {g for _, g in pending}:
                settle[g] *= 4
    # tables
    n = len(SLEW_GRID)
    mid = (3, 3)
    for dut in duts:
        r = results[dut.arc.cell]
        arc = dut.arc
        r.arcs.append(arc)
        tab = {}
        for edge in ("rise", "fall"):
            for key, q in (("cell_", "delay"), ("", "tran"), ("power_", "energy")):
                name = {"cell_": f"cell_{edge}", "": f"{edge}_transition", "power_": f"{edge}_power"}[key]
                tab[name] = [[meas[(dut.name, si, li)][edge][q] for li in range(n)] for si in range(n)]
        r.tables[arc] = tab
        m = meas[(dut.name,) + mid]
        r.cap.setdefault(arc.pin, []).append((m["cin_rise"], m["cin_fall"]))
    for c in arcs_of:
        r = results[c]
        r.cap = {p: (float(np.mean([x[0] for x in v])), float(np.mean([x[1] for x in v])))
                 for p, v in r.cap.items()}
    if dyn is not None:
        dor4 = [c for c in dyn_cells if dynamic.family(CELLS[c]) == "dor4"]
        if dor4:
            log(f"{tag} DOR4 keeper-state leakage transient ({len(dor4)} cells)")
            dyn.keep = dynamic.keep_leakage(corner, dor4, netlist_dir, Path(work) / f"{corner.name}_keep")
        dyn.finish(results)
    for c in cells:
        r = results[c]
        leak = np.mean([v for _, v in r.leakage]) if r.leakage else 0.0
        if r.tables:
            d = [v for t in r.tables.values() for k in t if k.startswith("cell_") for row in t[k] for v in row]
            summary = (f"{len(r.arcs)} arc(s), delay {min(d):.4g}..{max(d):.4g} ns, "
                       f"Cin {', '.join(f'{p} {np.mean(v) * 1e3:.2f} fF' for p, v in r.cap.items())}")
        else:
            summary = "no arcs"
        if r.failed:
            summary = "FAILED: " + r.failed
        log(f"{tag} {c}: area {r.area:g} um2, {summary}, leakage {leak:.4g} nW")
    log(f"{tag} done in {time.time() - t_start:.0f} s")
    return {"corner": corner, "cells": results, "wall_s": time.time() - t_start}


# --------------------------------------------------------------------------- Liberty text

def num(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _values(rows) -> list[str]:
    out = ["values ( \\"]
    for i, row in enumerate(rows):
        out.append(f"  \"{', '.join(num(v) for v in row)}\"{', ' if i < len(rows) - 1 else ''}\\")
    out[-1] = out[-1][:-1] + ");"
    return out


def table(name: str, template: str, idx1, idx2, rows) -> list[str]:
    return ([f"{name} (\"{template}\") {{",
             f"  index_1 (\"{', '.join(num(v) for v in idx1)}\");",
             f"  index_2 (\"{', '.join(num(v) for v in idx2)}\");"]
            + ["  " + ln for ln in _values(rows)] + ["}"])


def block(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{"] + ["  " + ln for ln in body] + ["}"]


def pg_pins(spec) -> list[str]:
    types = {"VGND": "primary_ground", "VPWR": "primary_power", "VNB": "pwell", "VPB": "nwell"}
    out = []
    for p in sorted(spec.power):
        body = [f"pg_type : \"{types[p]}\";", f"voltage_name : \"{p}\";"]
        if p in ("VNB", "VPB"):
            body.append("physical_connection : \"device_layer\";")
        out += block(f"pg_pin (\"{p}\")", body)
    return out


def templates(s, ld, sizes) -> list[str]:
    out = []
    for n1, n2 in sorted(sizes, reverse=True):
        for kind, name, v1 in (("lu_table_template", "del", "input_net_transition"),
                               ("power_lut_template", "pwr", "input_transition_time")):
            out += block(f"{kind} (\"{name}_{n1}x{n2}\")",
                         [f"variable_1 : \"{v1}\";",
                          "variable_2 : \"total_output_net_capacitance\";",
                          f"index_1 (\"{', '.join(num(x) for x in s[:n1])}\");",
                          f"index_2 (\"{', '.join(num(x) for x in ld[:n2])}\");"])
    return out


def table_sizes(cells) -> set:
    sizes = {(len(SLEW_GRID), len(LOAD_GRID))}
    for r in cells.values():
        for t in r.tables.values():
            if "_grid" in t:
                sizes.add(tuple(len(g) for g in t["_grid"]))
    return sizes


def header(corner: Corner, sizes) -> list[str]:
    from .dynamic import HISTORY_LEAD
    v = num(corner.vdd)
    s = corner.slews
    ld = loads("x_1")
    lines = [
        f"/* racmp standard cells, corner {corner.name}: {corner.model} models, {v} V, "
        f"{num(corner.temp)} C.",
        "   Generated by racmp.char.liberty from ngspice runs on the Magic-extracted netlists",
        "   (C parasitics) of build/ext; nothing taken from the kit's Liberty. Do not edit.",
        "   Grid: input slew = S x (0.05 0.1 0.2 0.5 1 2 5), S = inv_1 transition at 20 fF at this",
        f"   corner ({num(corner.s)} ns); load = 5 fF x drive x (0.1 0.2 0.5 1 2 5 10). Pulse",
        "   generator: every other point (4 x 4), where its pulses swing 10-90 %.",
        "   Delay 50-50 %, transition 10-90 %, linear input ramps, inputs held from the start",
        "   (internal nodes at their DC level). internal_power: rise = supply energy of the rising",
        "   output edge - C_load VDD^2, fall = supply energy of the falling edge, both above the",
        "   leakage of the final input state, over a window that ends when the supply current has",
        f"   settled to that leakage (charge still to come < {TAIL_TOL:.1%} of the edge's charge).",
        "   DOR4 DC -> Z: the larger of two histories of A (high through the precharge; rising",
        f"   {HISTORY_LEAD} S before DC), see the cell comments. Pin capacitance = input charge /",
        "   VDD at the grid centre. */",
        f"library (\"racmp__{corner.name}\") {{",
    ]
    body = [
        "technology (\"cmos\");", "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";", "voltage_unit : \"1V\";", "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";", "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1, \"pf\");",
        "nom_process : 1;", f"nom_temperature : {num(corner.temp)};", f"nom_voltage : {v};",
        f"voltage_map (\"VPWR\", {v});", f"voltage_map (\"VPB\", {v});",
        "voltage_map (\"VGND\", 0);", "voltage_map (\"VNB\", 0);",
        *block(f"operating_conditions (\"{corner.name}\")",
               ["process : 1;", f"temperature : {num(corner.temp)};", f"voltage : {v};",
                "tree_type : \"balanced_tree\";"]),
        f"default_operating_conditions : \"{corner.name}\";",
        "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 10;", "slew_upper_threshold_pct_rise : 90;",
        "slew_lower_threshold_pct_fall : 10;", "slew_upper_threshold_pct_fall : 90;",
        "slew_derate_from_library : 1;",
        "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;", "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        f"default_max_transition : {num(s[-1])};",
        *templates(s, ld, sizes),
    ]
    return lines, body


def cell_lines(r: CellResult, corner: Corner) -> list[str]:
    spec = r.spec
    body = [f"/* {r.failed} */", "dont_use : true;"] if r.failed else []
    body.append(f"area : {num(r.area)};")
    if r.leakage:
        body.append(f"cell_leakage_power : {num(np.mean([v for _, v in r.leakage]))};")
        for when, val in r.leakage:
            lb = [f"value : {num(val)};"]
            if when:
                lb.append(f"when : \"{when}\";")
            body += block("leakage_power ()", lb)
    elif spec.kind in ("tap", "fill"):
        body.append("cell_leakage_power : 0;")
    if r.dynamic is not None and not r.failed:
        body += r.dynamic.cell_attributes()
    body += pg_pins(spec)
    s = corner.slews
    ld = loads(r.name)
    full = (tuple(range(len(s))), tuple(range(len(ld))))
    grids = {a: r.tables[a].get("_grid", full) for a in r.arcs}     # index positions used
    for p in spec.inputs:
        pb = ["direction : \"input\";", "related_ground_pin : \"VGND\";",
              "related_power_pin : \"VPWR\";"]
        if p in r.cap:
            cr, cf = r.cap[p]
            pb += [f"capacitance : {num((cr + cf) / 2)};", f"rise_capacitance : {num(cr)};",
                   f"fall_capacitance : {num(cf)};"]
        i1 = min([g[0][-1] for a, g in grids.items() if a.pin == p] or [len(s) - 1])
        pb.append(f"max_transition : {num(s[i1])};")
        if r.dynamic is not None:
            pb += r.dynamic.input_attributes(p)
        body += block(f"pin (\"{p}\")", pb)
    for o in spec.outputs:
        ob = ["direction : \"output\";"]
        if o in r.function:
            ob.append(f"function : \"{r.function[o]}\";")
        ob += ["related_ground_pin : \"VGND\";", "related_power_pin : \"VPWR\";"]
        arcs = [a for a in r.arcs if a.out == o]
        if arcs:
            i2 = min(grids[a][1][-1] for a in arcs)
            ob.append(f"max_capacitance : {num(ld[i2])};")
        for a in arcs:
            t = r.tables[a]
            g1, g2 = grids[a]
            n1, n2, s1, l2 = len(g1), len(g2), [s[i] for i in g1], [ld[i] for i in g2]
            pw = [f"related_pin : \"{a.pin}\";"]
            if a.when:
                pw.append(f"when : \"{a.when}\";")
            for e in a.edges:
                pw += table(f"{e}_power", f"pwr_{n1}x{n2}", s1, l2, t[f"{e}_power"])
            ob += block("internal_power ()", pw)
        for a in arcs:
            t = r.tables[a]
            g1, g2 = grids[a]
            n1, n2, s1, l2 = len(g1), len(g2), [s[i] for i in g1], [ld[i] for i in g2]
            tb = [f"related_pin : \"{a.pin}\";"]
            if a.sense:
                tb.append(f"timing_sense : \"{a.sense}\";")
            tb.append(f"timing_type : \"{a.timing_type}\";")
            if a.when:
                tb += [f"when : \"{a.when}\";", f"sdf_cond : \"{a.when}\";"]
            for e in a.edges:
                tb += table(f"cell_{e}", f"del_{n1}x{n2}", s1, l2, t[f"cell_{e}"])
            for e in a.edges:
                tb += table(f"{e}_transition", f"del_{n1}x{n2}", s1, l2, t[f"{e}_transition"])
            ob += block("timing ()", tb)
        body += block(f"pin (\"{o}\")", ob)
    return block(f"cell (\"{r.name}\")", body)


def liberty_text(res: dict) -> str:
    corner = res["corner"]
    cells = res["cells"]
    pre, body = header(corner, table_sizes(cells))
    for name in sorted(cells):
        body += cell_lines(cells[name], corner)
    return "\n".join(pre + ["  " + ln for ln in body] + ["}"]) + "\n"


# --------------------------------------------------------------------------- driver

def all_cells() -> list[str]:
    from ..cells import CELLS
    return sorted(CELLS)


def run_report(out: dict, wall: float, out_dir) -> str:
    """reports/liberty.md: what `make lib` wrote and how long it took (measured in this run)."""
    lines = ["# Liberty characterization run", "",
             "Generated by `make lib` (`python -m racmp.char.liberty --report`); do not edit. The times",
             "are this run's wall-clock times on this machine (they vary with its load); the Liberty",
             "files themselves carry no time or date and regenerate byte for byte.", "",
             f"- Machine: {os.cpu_count()} CPUs, load average {os.getloadavg()[0]:.1f} at the end of the run.",
             f"- Wall time, all corners in parallel (one ngspice session each, models loaded once): "
             f"**{wall:.0f} s ({wall / 60:.1f} min)**.", "",
             "| file | cells | timing arcs | leakage states | corner wall time (s) | failed cells |",
             "|---|---|---|---|---|---|"]
    for name, res in out.items():
        cells = res["cells"]
        arcs = sum(len(r.arcs) for r in cells.values())
        states = sum(len(r.leakage) for r in cells.values())
        failed = ", ".join(c for c, r in sorted(cells.items()) if r.failed) or "none"
        lines.append(f"| `{Path(out_dir).name}/racmp__{name}.lib` | {len(cells)} | {arcs} | {states} | "
                     f"{res['wall_s']:.0f} | {failed} |")
    return "\n".join(lines) + "\n"


def run(corners: list[str], cells: list[str] | None = None, *, out_dir="lib", work="build/char",
        netlist_dir="build/ext", gds_dir="build/gds", jobs: int | None = None,
        report: str | None = None) -> dict:
    cells = cells or all_cells()
    t0 = time.time()

    def one(name):
        res = characterize_corner(CORNERS[name], cells, netlist_dir=netlist_dir, gds_dir=gds_dir,
                                  work=work, log=lambda m: print(m, flush=True))
        path = Path(out_dir) / f"racmp__{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".lib.tmp")
        tmp.write_text(liberty_text(res))
        os.replace(tmp, path)
        print(f"[{name}] wrote {path}", flush=True)
        return res

    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as ex:
        out = dict(zip(corners, ex.map(one, corners)))
    wall = time.time() - t0
    print(f"characterization of {len(cells)} cells at {len(corners)} corners: "
          f"{wall:.0f} s wall", flush=True)
    import json
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / "run.json").write_text(json.dumps(
        {"cells": len(cells), "corners": corners, "wall_s": round(wall, 1),
         "corner_s": {c: round(r["wall_s"], 1) for c, r in out.items()},
         "cpus": os.cpu_count(), "load_avg": os.getloadavg()[0]}, indent=1))
    for name, res in out.items():
        for c, r in sorted(res["cells"].items()):
            if r.failed:
                print(f"[{name}] FAILED {c}: {r.failed}", flush=True)
    if report:
        Path(report).write_text(run_report(out, wall, out_dir))
        print(f"wrote {report}", flush=True)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.liberty", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="comma list or 'all'")
    ap.add_argument("--cells", default="", help="comma list (default: every registry cell)")
    ap.add_argument("--out-dir", default="lib")
    ap.add_argument("--work", default="build/char")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--report", default=None, help="also write this run's summary (reports/liberty.md)")
    ap.add_argument("--reference-steps", action="store_true",
                    help="uniform fine time steps (slow): validates the default step control")
    a = ap.parse_args(argv)
    global REFERENCE_STEPS
    REFERENCE_STEPS = a.reference_steps
    corners = list(CORNERS) if a.corners == "all" else [c for c in a.corners.split(",") if c]
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c} (known: {', '.join(CORNERS)})")
    cells = [c for c in a.cells.split(",") if c] or None
    out = run(corners, cells, out_dir=a.out_dir, work=a.work, netlist_dir=a.netlist_dir,
              gds_dir=a.gds_dir, jobs=a.jobs, report=a.report)
    return 1 if any(r.failed for res in out.values() for r in res["cells"].values()) else 0


if __name__ == "__main__":
    sys.exit(main())
