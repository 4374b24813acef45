"""Static cells (registry kind "logic") and tie cells on the characterization bench.

Static: one DUT per timing arc (input pin x sensitizing state of the other inputs x output), its
related pin driven by its own PWL source (input charge = the source's current), the side inputs
tied to their rails, its supply through its own ammeter, its outputs loaded by capacitors.  The
related input rises at t0 and falls at t1; each window measures one output edge.  The first arc's
DUT has its side inputs on PWL sources as well (held at their levels in the transients), so that
the op states of the cell (every input state: leakage per `when`, and the final-state leakage
removed from the energies) are set on it.
Tie: one DUT, no inputs, one op state (leakage); the output `function` is the constant.
"""
from __future__ import annotations

import numpy as np

from .arcs import checked_functions, state_expr, static_arcs, truth_rows
from .dut import Family, Window, dut_nodes, grid_shape, node, ramp_wave
from .measure import input_cap, measure_edge, output_settle_time, residual_curve


class StaticFamily(Family):
    def __init__(self, cell, spec, corner):
        super().__init__(cell, spec, corner)
        rows = truth_rows(cell, spec)
        self.function = checked_functions(spec, rows)
        self.arcs = static_arcs(spec, rows)
        self.op_i: dict = {}        # input values -> op supply current (A)
        self.leakage: list = []     # [(when, nW)]

    def duts(self):
        return [(f"d{k}", arc) for k, arc in enumerate(self.arcs)]

    def build(self, bench, ports):
        vdd = self.vdd
        for k, (d, arc) in enumerate(self.duts()):
            consts = {} if k == 0 else dict(arc.side)
            bench.inst(d, self.cell, dut_nodes(d, ports, consts))
            bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
            bench.source(f"s{d}", node(d, arc.pin), lambda p: ramp_wave(
                vdd, 0, [(p["t0"], p["tr"], 1), (p["t1"], p["tr"], 0)], p["tstop"]))
            bench.save(f"i(vs{d})")
            if k == 0:
                for q, val in arc.side:
                    bench.source(f"s{d}_{q}", node(d, q),
                                 lambda p, lv=val: ramp_wave(vdd, lv, [], p["tstop"]))
            for o in self.spec.outputs:
                bench.cap(f"l{d}_{o}", node(d, o), lambda p: p["load"])
                bench.save(f"v({node(d, o)})")

    def _sources(self):
        d, arc = self.duts()[0]
        return {arc.pin: f"s{d}", **{q: f"s{d}_{q}" for q, _ in arc.side}}

    def states(self):
        ins = list(self.spec.inputs)
        return [tuple((k >> (len(ins) - 1 - j)) & 1 for j in range(len(ins))) for k in range(1 << len(ins))]

    def op_states(self):
        src = self._sources()
        return [{src[q]: self.vdd * v for q, v in zip(self.spec.inputs, vals)} for vals in self.states()]

    def read_ops(self, op_raws):
        d = self.duts()[0][0]
        for vals, raw in zip(self.states(), op_raws):
            i = float(raw[f"i(vp{d})"][0])
            self.op_i[vals] = i
            self.leakage.append((state_expr(self.spec.inputs, vals), i * self.vdd * 1e9))

    def leak_after(self, arc, in_rise: bool) -> float:
        """Op current of the state after the related pin's edge (side inputs held)."""
        side = dict(arc.side)
        return self.op_i[tuple(int(in_rise) if q == arc.pin else side[q] for q in self.spec.inputs)]

    def measure(self, raw, p, pilot=False):
        t = raw["time"]
        out = []
        for d, arc in self.duts():
            y = raw[f"v({node(d, arc.out)})"]
            ip = raw[f"i(vp{d})"]
            isrc = raw[f"i(vs{d})"]
            pos = arc.sense == "positive_unate"
            for in_rise, a, b in ((True, p["t0"], p["t1"]), (False, p["t1"], p["tstop"])):
                out_rise = in_rise == pos
                edge = "rise" if out_rise else "fall"
                leak = self.leak_after(arc, in_rise)
                t_in = a + p["tr"] / 2
                m, ok, final = measure_edge(t, y, ip, self.vdd, t_in, a, b, out_rise, p["load"], leak)
                m["cin"] = input_cap(t, isrc, self.vdd, a, b)
                where = f"{arc.pin}->{arc.out}{' when ' + arc.when if arc.when else ''} {edge}"
                w = Window(d, edge, where, tau=output_settle_time(t, [y], self.vdd, t_in, a, b), data=m)
                if not ok:
                    w.errors.append(f"{where}: output at {final:.4g} V at the window's end "
                                    f"(expected {self.vdd if out_rise else 0:g} V)")
                elif not m["settled"]:
                    w.errors.append(f"{where}: supply current not settled at the window's end "
                                    f"(residual {m['resid']:.2%} of the edge's charge)")
                if pilot:
                    q_load = p["load"] * self.vdd
                    w.residuals = residual_curve(t, ip, leak, a, b, q_load if out_rise else 0.0, q_load)
                out.append(w)
        return out

    def fill(self, r, grid, centre):
        r.function = dict(self.function)
        r.leakage = list(self.leakage)
        n1, n2 = grid_shape(grid)
        caps: dict = {}
        for d, arc in self.duts():
            by = {g: {w.label: w.data for w in ws if w.dut == d} for g, ws in grid.items()}
            tab = {}
            for edge in arc.edges:
                for name, q in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "tran"),
                                (f"{edge}_power", "energy")):
                    tab[name] = [[by[(si, li)][edge][q] for li in range(n2)] for si in range(n1)]
            r.arcs.append(arc)
            r.tables[arc] = tab
            c = by[centre]
            pos = arc.sense == "positive_unate"
            rise_in, fall_in = ("rise", "fall") if pos else ("fall", "rise")
            caps.setdefault(arc.pin, []).append((c[rise_in]["cin"], c[fall_in]["cin"]))
        r.cap = {p: (float(np.mean([x[0] for x in v])), float(np.mean([x[1] for x in v])))
                 for p, v in caps.items()}


class TieFamily(Family):
    """A tie cell: no arcs; its op leakage and its constant function."""
    timed = False

    def __init__(self, cell, spec, corner):
        super().__init__(cell, spec, corner)
        self.function = checked_functions(spec, truth_rows(cell, spec))
        self.leakage: list = []

    def build(self, bench, ports):
        bench.inst("k", self.cell, dut_nodes("k", ports, {}))
        bench.ammeter("pk", "vdd", node("k", "vp"))

    def op_states(self):
        return [{}]

    def read_ops(self, op_raws):
        self.leakage = [("", float(op_raws[0]["i(vpk)"][0]) * self.vdd * 1e9)]

    def measure(self, raw, p, pilot=False):
        return []

    def fill(self, r, grid, centre):
        r.function = dict(self.function)
        r.leakage = list(self.leakage)
