"""Our inv, buf, xor2, or4 (_1, _2) beside sky130_fd_sc_hd's cells of the same function and drive.

usage: python -m racmp.char.vs_kit [--out reports/vs_kit.md] [--work build/vs_kit]

Both libraries go through the same benches in the same ngspice session per corner: our cells as
Magic-extracted netlists with C parasitics (build/ext/<cell>.c.spice), the kit's cells as its own
SPICE netlists read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice at run time (schematic
level: no wiring parasitics, which favours the kit).  Nothing is read from the kit's Liberty,
which ships no corner below 1.28 V anyway: the kit's 0.5 V numbers exist only from this bench.

  * area: our GDS boundary; the kit's LEF SIZE (read at run time).
  * FO4 bench (tt 1.8 V and tt 0.5 V): ideal ramp -> a copy of the cell (shapes the edge, itself
    loaded by the DUT and three more copies) -> DUT -> four copies of the cell on its output.
    The switching input is A, the other inputs hold their sensitizing levels.  Delay 50-50 % from
    the DUT's input to its output, per output edge.  Input capacitance: charge into the DUT's A
    over an edge / VDD (mean of both edges).  Energy per transition: the DUT's supply energy per
    output edge, mean of rise and fall, including the charging of the FO4 load, leakage removed
    state by state (see ENERGY below).
  * leakage: supply current x VDD, mean over every input state (op), tt.
  * lowest supply: `dc` sweep of VDD from 1.8 V down in 10 mV steps at tt and at ss, every input
    state of the cell held at the rails (B sources scaled with VDD), no load: the lowest VDD from
    which up every output is >= 90 % VDD for a 1 and <= 10 % VDD for a 0 (a static criterion:
    it says nothing about speed).

ENERGY of one output edge, window [a, b] (a = the source's ramp, b = the next ramp or the end):
    E = VDD x (Q(a, b) - I_old x (t50 - a) - I_new x (b - t50))
Q is the charge the DUT's own supply source delivers over the window, summed at the simulator's
time points (a and b are PWL corners, hence time points); I_old / I_new are that source's
currents at the DC operating point of the bench with the ideal source held low / high (the input
state before and after the edge), t50 the DUT output's 50 % crossing.  Why: the bench used to take
the leakage as the mean current over the window's last quarter and subtract it over the whole
window.  In the idle stretch the trapezoidal rule leaves the supply current alternating around
its true value (the charge is conserved at the time points, a mean over a stretch that ends
between them is not): the "leakage" came out 11 nA for the kit's buf_2 at 1.8 V (its operating
point: 8.5 pA) and removed 1.2 of its 12.6 fJ falling edge; at 0.5 V, where the window is 86 us,
an error of 0.1 nA is 4 fJ against a 2-4 fJ figure, so the figures moved with the time steps of
the whole session (ours inv_1 0.5 V: 1.85 in the report, 1.43 with five pairs in the session, 1.71
with op leakage at either step).  With the operating-point leakage the figures agree to 0.15 %
between a maximum step of tstop/50 and tstop/1000 (measured, ten cells at tt 1.8 and 0.5 V).  The
two states differ up to 1000x (ours inv_1 at 0.5 V: 0.74 pA with the output low, 1.04 nA high),
hence the state-by-state split at t50: one state's leakage over the whole window moves single
edges by up to 1.3 % (ours or4_2 falling output at 0.5 V), their mean by < 0.1 %.
Settling, checked in every run: the window's second half must carry at most ENERGY_TAIL_TOL of the
energy per transition above I_new (VDD x (Q(m, b) - I_new x (b - m)), m the middle of the window,
the cumulative charge interpolated between time points); otherwise the figure is reported as not
settled and the run exits 1.  The charge of the second half bounds what remains of any exponential
decay slower than the window/1.4 and is the next doubling of a subthreshold 1/t tail.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .arcs import static_arcs, truth_rows
from .bench import Bench, cell_netlist, kit_netlists, pdk_root
from .grid import CORNERS
from .job import CHGTOL, TRTOL, cell_area
from .measure import crossing, integrate

TYPES = ("inv", "buf", "xor2", "or4")
DRIVES = (1, 2)
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SWEEP = (1.8, 0.05, -0.01)
WINDOW = 100         # x the slow inv_1 edge at fan-out 8 of the corner: each FO4 edge's window
                     # (x10 below 1 V: the kit's cells take microseconds at 0.5 V)
ENERGY_TAIL_TOL = 0.005   # settled window: its second half carries <= 0.5 % of the energy per
                          # transition (3-digit figures)


def ours(t, d):
    return f"racmp__{t}_{d}"


def kit(t, d):
    return f"sky130_fd_sc_hd__{t}_{d}"


def cumulative_charge(t, i, a: float, b: float) -> tuple[np.ndarray, np.ndarray]:
    """(times, charge since a) of current i over [a, b], summed by the trapezoidal rule at the
    simulator's own time points (where that rule conserves the charge of its alternating idle
    current), the ends interpolated."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    x = np.concatenate(([np.interp(a, t, i)], i[m], [np.interp(b, t, i)]))
    return tt, np.concatenate(([0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(tt) / 2)))


def edge_energy(t, ip, vdd: float, a: float, b: float, t50: float, i_old: float,
                i_new: float) -> tuple[float, float]:
    """(energy, tail) in J of one output edge in the window [a, b], leakage removed state by
    state (i_old until the output's 50 % crossing t50, i_new after it); tail: the energy of the
    window's second half above i_new (see ENERGY in the module docstring)."""
    tt, q = cumulative_charge(t, ip, a, b)
    m = 0.5 * (a + b)
    energy = vdd * (q[-1] - i_old * (t50 - a) - i_new * (b - t50))
    tail = vdd * (q[-1] - float(np.interp(m, tt, q)) - i_new * (b - m))
    return energy, tail


def kit_areas(cells) -> dict:
    path = Path(pdk_root()) / KIT_LEF
    out, cur = {}, None
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0] == "MACRO":
            cur = f[1]
        elif cur in cells and len(f) >= 4 and f[0] == "SIZE":
            out[cur] = round(float(f[1]) * float(f[3]), 4)
    return out


class Pair:
    """One of our cells and the kit's cell of the same function and drive."""

    def __init__(self, t, d, netlist_dir, gds_dir):
        from ..cells import CELLS
        self.t, self.d = t, d
        self.ours, self.kit = ours(t, d), kit(t, d)
        self.spec = CELLS.get(self.ours)
        self.missing = ""
        if self.spec is None:
            self.missing = f"{self.ours} is not in the registry yet"
            return
        try:
            self.our_ports, self.our_text = cell_netlist(self.ours, netlist_dir)
            self.area_ours = cell_area(self.ours, gds_dir)
        except FileNotFoundError as e:
            self.missing = str(e)
            return
        rows = truth_rows(self.ours, self.spec)
        self.rows = rows
        self.arc = static_arcs(self.spec, rows)[0]


def _b(name, node, level):
    return f"B{name} {node} 0 V = V(vdd) * {level}"


class Builder:
    def __init__(self, bench: Bench, vdd):
        self.b = bench
        self.vdd = vdd
        self.fo4 = []        # (pair, lib, prefix)
        self.leak = []       # (pair, lib, prefix)
        self.dcs = []        # (pair, lib, state, prefix)

    def nodes(self, ports, pin_nodes, supply):
        out = []
        for p in ports:
            if p in ("VGND", "VNB"):
                out.append("0")
            elif p in ("VPB", "VPWR"):
                out.append(supply)
            else:
                out.append(pin_nodes[p])
        return out

    def copy(self, name, cell, ports, spec, arc, a_node, out_node, supply="vdd"):
        pins = {p: ("vdd" if v else "0") for p, v in arc.side}
        pins[arc.pin] = a_node
        for o in spec.outputs:
            pins[o] = out_node if o == arc.out else f"{name}_{o}".lower()
        self.b.inst(name, cell, self.nodes(ports, pins, supply))

    def add_fo4(self, pair, lib, cell, ports, wave):
        n = f"f{len(self.fo4)}"
        spec, arc = pair.spec, pair.arc
        self.b.source(f"{n}src", f"{n}_src", wave)
        self.copy(f"{n}dr", cell, ports, spec, arc, f"{n}_src", f"{n}_in")
        for k in range(3):
            self.copy(f"{n}sh{k}", cell, ports, spec, arc, f"{n}_in", f"{n}_sh{k}")
        self.b.ammeter(f"i{n}", f"{n}_in", f"{n}_a")
        self.b.ammeter(f"p{n}", "vdd", f"{n}_vp")
        self.copy(f"{n}dut", cell, ports, spec, arc, f"{n}_a", f"{n}_out", supply=f"{n}_vp")
        for k in range(4):
            self.copy(f"{n}ld{k}", cell, ports, spec, arc, f"{n}_out", f"{n}_ld{k}")
        self.b.save(f"v({n}_in)", f"v({n}_out)")
        self.fo4.append((pair, lib, n))

    def add_leak(self, pair, lib, cell, ports):
        n = f"k{len(self.leak)}"
        pins = {p: f"{n}_{p}".lower() for p in pair.spec.inputs}
        pins.update({o: f"{n}_{o}".lower() for o in pair.spec.outputs})
        self.b.ammeter(f"p{n}", "vdd", f"{n}_vp")
        self.b.inst(n, cell, self.nodes(ports, pins, f"{n}_vp"))
        for p in pair.spec.inputs:
            self.b.dc(f"{n}_{p}", pins[p], 0.0)
        self.leak.append((pair, lib, n))

    def add_dc(self, pair, lib, cell, ports):
        ins = list(pair.spec.inputs)
        for k in range(1 << len(ins)):
            n = f"s{len(self.dcs)}"
            pins = {o: f"{n}_{o}".lower() for o in pair.spec.outputs}
            for i, p in enumerate(ins):
                pins[p] = f"{n}_{p}".lower()
                self.b.lines.append(_b(f"{n}_{p}", pins[p], (k >> (len(ins) - 1 - i)) & 1))
            self.b.inst(n, cell, self.nodes(ports, pins, "vdd"))
            self.b.save(*(f"v({pins[o]})" for o in pair.spec.outputs))
            self.dcs.append((pair, lib, k, n))


def session(corner_name, pairs, *, fo4, leak, sweep, work):
    """One ngspice session: FO4 transient, leakage ops, VDD sweep, as asked."""
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    bench = Bench(corner.model, vdd, corner.temp, title=f"racmp vs kit {corner_name}",
                  options=f"chgtol={CHGTOL:g} trtol={TRTOL}")
    kits = kit_netlists([p.kit for p in pairs])
    bld = Builder(bench, vdd)
    s = corner.s * 1e-9
    tr0 = 0.5 * s / 0.8                                 # the ideal ramp into the shaping copy
    # generous (the kit's hvt pull-ups are slow at 0.5 V); idle time is cheap: adaptive steps
    win = WINDOW * (corner.g0 + corner.g1 * 8) * 1e-9 * (10 if vdd < 1.0 else 1)
    t0, t1 = 0.05 * s, 0.05 * s + tr0 + win
    tstop = t1 + tr0 + win
    point = {"tstop": tstop, "tmax": tstop / 50, "tstep": tstop / 50}

    def wave(p, v=vdd):
        return [(0, 0), (t0, 0), (t0 + tr0, v), (t1, v), (t1 + tr0, 0), (tstop, 0)]
    for pr in pairs:
        for lib, cell, ports, text in (("ours", pr.ours, pr.our_ports, pr.our_text),
                                       ("kit", pr.kit, kits[pr.kit][0], kits[pr.kit][1])):
            bench.add_subckt(cell, text)
            if fo4:
                bld.add_fo4(pr, lib, cell, ports, wave)
            if leak:
                bld.add_leak(pr, lib, cell, ports)
            if sweep:
                bld.add_dc(pr, lib, cell, ports)
    ops = []
    if leak:
        nst = max(1 << len(pr.spec.inputs) for pr in pairs)
        for k in range(nst):
            op = {}
            for pr, lib, n in bld.leak:
                ins = pr.spec.inputs
                kk = k % (1 << len(ins))
                for i, p in enumerate(ins):
                    op[f"{n}_{p}"] = vdd * ((kk >> (len(ins) - 1 - i)) & 1)
            ops.append(op)
    # the FO4 benches' two input states at their DC operating points (every ideal source held
    # low, then high): the DUT's leakage before and after each edge
    fo4_ops = [{f"{n}src": lvl * vdd for _, _, n in bld.fo4} for lvl in (0, 1)] if fo4 else []
    sweeps = [{"src": "vdd", "start": SWEEP[0], "stop": SWEEP[1], "step": SWEEP[2]}] if sweep else []
    op_raws, pt_raws, dc_raws = bench.run(Path(work) / corner_name, [point] if fo4 else [],
                                          ops + fo4_ops, sweeps)
    res = {}
    if fo4:
        raw = pt_raws[0]
        t = raw["time"]
        for pr, lib, n in bld.fo4:
            y_in, y = raw[f"v({n}_in)"], raw[f"v({n}_out)"]
            ip, ii = raw[f"i(vp{n})"], raw[f"i(vi{n})"]
            # DUT supply current with the ideal source low / high (op, after the leakage ops)
            i_lo, i_hi = (float(op_raws[len(ops) + k][f"i(vp{n})"][0]) for k in (0, 1))
            r = {"delay": {}, "energy": [], "tail": [], "cin": []}
            for a, b in ((t0, t1), (t1, tstop)):
                first = {}
                for rising in (True, False):
                    x = crossing(t, y_in, 0.5 * vdd, rising, a, b)
                    if np.isfinite(x):
                        first[rising] = x
                # the edge the source launches (the shaping copy may not pass it at all)
                # two copies in series: the DUT's output rises in the first window either way
                edge = "rise" if a == t0 else "fall"
                if not first:
                    r["delay"][edge] = None
                    r.setdefault("note", []).append(f"input edge never crossed 50 % in {b - a:.3g} s")
                    continue
                in_rise = min(first, key=first.get)
                t_in = first[in_rise]
                out_rise = in_rise == (pr.arc.sense == "positive_unate")
                edge = "rise" if out_rise else "fall"
                t_out = crossing(t, y, 0.5 * vdd, out_rise, t_in, b, last=True)
                final = float(np.interp(b, t, y))
                if not np.isfinite(t_out):
                    r["delay"][edge] = None
                    r.setdefault("note", []).append(f"no {edge} within {b - a:.3g} s")
                else:
                    r["delay"][edge] = (t_out - t_in) * 1e9
                    if abs(final - (vdd if out_rise else 0)) > 0.02 * vdd:
                        r.setdefault("note", []).append(f"{edge} not settled to 2 % in {b - a:.3g} s")
                if np.isfinite(t_out):
                    i_old, i_new = (i_lo, i_hi) if a == t0 else (i_hi, i_lo)
                    e, tail = edge_energy(t, ip, vdd, a, b, t_out, i_old, i_new)
                    r["energy"].append(e * 1e15)                                   # fJ
                    r["tail"].append(tail * 1e15)
                r["cin"].append(abs(integrate(t, ii, a, b)) / vdd * 1e15)            # fF
            energy = float(np.mean(r["energy"])) if len(r["energy"]) == 2 else None
            tail = max(abs(x) for x in r["tail"]) if len(r["tail"]) == 2 else None
            settled = energy is not None and tail <= ENERGY_TAIL_TOL * abs(energy)
            if energy is not None and not settled:
                r.setdefault("note", []).append(
                    f"energy window not settled: its second half carries {tail:.3g} fJ, "
                    f"> {ENERGY_TAIL_TOL:.1%} of {energy:.3g} fJ")
            res[(pr.ours, lib)] = {"delay_rise": r["delay"].get("rise"),
                                   "delay_fall": r["delay"].get("fall"),
                                   "energy": energy, "energy_tail": tail,
                                   "energy_settled": settled, "leak_states_nw": [i_lo * vdd * 1e9, i_hi * vdd * 1e9],
                                   "cin": float(np.mean(r["cin"])), "note": r.get("note", []),
                                   "window": b - a}
    if leak:
        for pr, lib, n in bld.leak:
            nst = 1 << len(pr.spec.inputs)
            vals = [float(op_raws[k][f"i(vp{n})"][0]) * vdd for k in range(nst)]
            res.setdefault((pr.ours, lib), {})["leak_nw"] = float(np.mean(vals)) * 1e9
    if sweep:
        raw = dc_raws[0]
        v = raw["v(v-sweep)"] if "v(v-sweep)" in raw.index else raw[raw.names[0]]
        ok = {}
        for pr, lib, k, n in bld.dcs:
            good = np.ones_like(v, dtype=bool)
            for o in pr.spec.outputs:
                y = raw[f"v({n}_{o})".lower()]
                good &= (y >= 0.9 * v) if pr.rows[k][o] else (y <= 0.1 * v)
            key = (pr.ours, lib)
            ok[key] = ok.get(key, np.ones_like(v, dtype=bool)) & good
        for key, good in ok.items():
            order = np.argsort(-v)                   # from 1.8 V down
            vmin = None
            for i in order:
                if not good[i]:
                    break
                vmin = float(v[i])
            res.setdefault(key, {})["vmin"] = vmin
    return res


def run(netlist_dir="build/ext", gds_dir="build/gds", work="build/vs_kit"):
    t_start = time.time()
    pairs = [Pair(t, d, netlist_dir, gds_dir) for t in TYPES for d in DRIVES]
    have = [p for p in pairs if not p.missing]
    jobs = {
        "tt_025C_1v80": dict(fo4=True, leak=True, sweep=True),
        "tt_025C_0v50": dict(fo4=True, leak=True, sweep=False),
        "ss_025C_1v80": dict(fo4=False, leak=False, sweep=True),   # ss models, VDD swept
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {c: ex.submit(session, c, have, work=work, **kw) for c, kw in jobs.items()}
        res = {c: f.result() for c, f in futs.items()}
    areas = kit_areas({p.kit for p in pairs})
    return pairs, res, areas, time.time() - t_start


def fmt(x, digits=3):
    if x is None:
        return "-"
    if isinstance(x, str):
        return x
    return f"{x:.{digits}g}"


def report(pairs, res, areas, wall) -> str:
    wins = {c: next((r["window"] for r in res[c].values() if "window" in r), None)
            for c in ("tt_025C_1v80", "tt_025C_0v50")}
    def label(c):
        corner = CORNERS[c]
        return f"{corner.model} {corner.vdd:g} V"
    windows = ", ".join((f"{w * 1e9:.3g} ns" if w < 1e-6 else f"{w * 1e6:.3g} us")
                        + f" at {label(c)}" for c, w in wins.items() if w is not None)
    tails = [(r["energy_tail"] / abs(r["energy"]), k, c) for c in wins for k, r in res[c].items()
             if r.get("energy_tail") is not None and r.get("energy")]
    worst_tail = "-"
    if tails:
        f, (cell, lib), c = max(tails)
        worst_tail = (f"{f:.2%}, {cell if lib == 'ours' else cell.replace('racmp__', 'sky130_fd_sc_hd__')}"
                      f" at {label(c)}")
    lines = [
        "# racmp cells beside sky130_fd_sc_hd",
        "",
        "Generated by `make vs_kit` (`python -m racmp.char.vs_kit`); do not edit.",
        "",
        "Both libraries run through the same ngspice benches in the same session per corner:",
        "our cells as Magic-extracted netlists with C parasitics, the kit's cells as its own SPICE",
        "netlists from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice` (schematic level, no",
        "wiring parasitics, which favours the kit). Nothing comes from the kit's Liberty; the kit",
        "ships no Liberty below 1.28 V, so its 0.5 V numbers below exist only from this bench.",
        "",
        "- Area: our GDS boundary; the kit's LEF SIZE.",
        "- FO4: ideal ramp -> a copy of the cell (loaded by the DUT and three more copies) -> DUT ->",
        "  four copies of the cell. Input A switches, the other inputs hold their sensitizing levels.",
        "  Delay 50-50 % per output edge. Cin: charge into the DUT's A over an edge / VDD (mean of",
        "  both edges). Energy: the DUT's supply energy per output transition (mean of rise and fall),",
        "  FO4 load charging included, leakage removed state by state: the DUT's supply current at the",
        "  DC operating point of the input state before the edge until the output's 50 % crossing,",
        "  of the state after it from there to the window's end. Window per edge: " + windows + ";",
        f"  each is checked settled: its second half carries <= {ENERGY_TAIL_TOL:.1%} of the energy per",
        "  transition above the new state's leakage (largest seen: " + worst_tail + ").",
        "- Leakage: supply current x VDD, mean over every input state.",
        "- Lowest supply: `dc` sweep of VDD from 1.8 V down in 10 mV steps, every input state held at",
        "  the rails, no load; the lowest VDD from which up every output stays >= 90 % VDD for a 1 and",
        "  <= 10 % VDD for a 0. A static criterion: it says nothing about speed.",
        "",
    ]
    notes = []
    for corner, vlabel in (("tt_025C_1v80", "tt, 1.8 V, 25 C"), ("tt_025C_0v50", "tt, 0.5 V, 25 C")):
        lines += [f"## {vlabel}", "",
                  "| cell | library | area um2 | Cin fF | delay rise ns | delay fall ns | energy fJ/transition | leakage nW |",
                  "|---|---|---|---|---|---|---|---|"]
        for p in pairs:
            for lib, name in (("ours", p.ours), ("kit", p.kit)):
                if p.missing:
                    if lib == "ours":
                        lines.append(f"| {p.t}_{p.d} | racmp | not run: {p.missing} | | | | | |")
                    continue
                r = res[corner].get((p.ours, lib), {})
                area = p.area_ours if lib == "ours" else areas.get(p.kit)
                def dl(key, r=r):
                    if key not in r:
                        return "-"
                    if r[key] is None:
                        return f"none in {r['window'] * 1e9:.3g}"
                    return fmt(r[key])
                lines.append(f"| {p.t}_{p.d} | {'racmp' if lib == 'ours' else 'sky130_fd_sc_hd'} | "
                             f"{fmt(area, 4)} | {fmt(r.get('cin'))} | {dl('delay_rise')} | "
                             f"{dl('delay_fall')} | {fmt(r.get('energy'))} | {fmt(r.get('leak_nw'))} |")
                notes += [f"{name} at {vlabel}: {n}" for n in r.get("note", [])]
        lines.append("")
    if notes:
        lines += ["Notes from the FO4 bench:", ""] + [f"- {n}" for n in notes] + [""]
    lines += ["## Lowest supply with rail-to-rail (90/10) outputs", "",
              "| cell | racmp tt | kit tt | racmp ss | kit ss |", "|---|---|---|---|---|"]
    for p in pairs:
        if p.missing:
            lines.append(f"| {p.t}_{p.d} | not run | | | |")
            continue
        g = [res[c].get((p.ours, lib), {}).get("vmin") for c in ("tt_025C_1v80", "ss_025C_1v80")
             for lib in ("ours", "kit")]
        lines.append(f"| {p.t}_{p.d} | " + " | ".join(f"{x:.2f} V" if x is not None else "none"
                                                     for x in g) + " |")
    lines += ["", f"Bench run time: {wall:.0f} s (three ngspice sessions in parallel).", ""]
    timing = Path("build/char/run.json")
    if timing.exists():
        import json
        j = json.loads(timing.read_text())
        lines += [f"Liberty characterization (last `make lib`): {j['cells']} cells at "
                  f"{len(j['corners'])} corners ({', '.join(j['corners'])}) in {j['wall_s']:.0f} s "
                  f"wall on {j['cpus']} CPUs, one ngspice session per corner.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.vs_kit", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="reports/vs_kit.md")
    ap.add_argument("--work", default="build/vs_kit")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--gds-dir", default="build/gds")
    a = ap.parse_args(argv)
    pairs, res, areas, wall = run(a.netlist_dir, a.gds_dir, a.work)
    text = report(pairs, res, areas, wall)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(str(a.out) + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, a.out)
    print(text)
    bad = [f"{cell} ({lib}) at {c}: energy window not settled" for c, rr in res.items()
           for (cell, lib), r in rr.items() if "energy_settled" in r and not r["energy_settled"]]
    for m in bad:
        print("FAIL " + m)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
