"""Dynamic cells (registry kind "dynamic") on the characterization bench, recognised by their pins.

DOR4 (inputs A B C D DC RESET_B, output Z; dor4fb and dor4wk), one DUT per arc.  Set-up edges
(slew SETUP_SLEW x S) happen before t0 = PREFIX x S: RESET_B released at 0.05 S, DC raised 1 S
after it (data arcs).
  * A..D -> Z (`combinational`, positive_unate, rise only, `when` DC & RESET_B & other inputs low):
    the input rises at t0 -> Z rises (measured); the input falls at t1 and Z must stay high (the
    keeper / the latch of the detection).
  * DC -> Z (`rising_edge`, rise only, `when` RESET_B & A & !B & !C & !D): DC rises at t0 -> Z
    rises (measured); DC falls at t1.  The delay depends on the history of the foot node F
    (between the data nfets and the DC nfets), which DC must discharge with N: two DUTs, (1) A
    high from the start (F charged through A during the precharge, to its DC level: the most
    charge F can hold) and (2) A rising HISTORY_LEAD x S before DC, after the precharge (F
    charged only by sharing with the floating N).  The tables take the larger of the two at
    every point, and the cell's Liberty comment states which history that was and by how much.
  * RESET_B -> Z (`clear`, positive_unate, fall only, `when` !DC): A high, a DC pulse from t0
    raises Z (0.7 W high, then 0.3 W low with N floating, W the point's window); RESET_B falls at
    t1 -> Z falls (measured).  N drifts up while it floats, so a later reset is faster: the
    history is the cell's Liberty comment.
  Leakage in two states: precharge (!RESET_B & !DC, inputs low, Z low: an op) and evaluation with
  Z held low by the keeper (keep_leakage, a settled transient of its own).  The state after a
  detection (Z high, N left floating low) has no DC operating point; it is not listed.  The
  energy windows end in states that are DC operating points (evaluation with the input high: N
  low, Z high; precharge with A high); their op currents are the leakage removed from the
  energies.  DC is `clock : true`; the cell has no `function` and is `dont_use : true`, so
  synthesis never maps logic onto it (a structural netlist instantiates it by name).  No setup/hold constraint of
  A..D against DC is written.

Pulse generator (input CLK, outputs DC and RESET_B), one DUT on the same 7 x 7 grid as every cell:
CLK rises (the point's slew) at t0 -> RESET_B falls then rises, DC rises then falls, all four
measured from the CLK edge; CLK falls at t1 (the window holds the whole pulse sequence, a count
of its own time constants) and the outputs must stay at rest.  Arcs CLK -> RESET_B and CLK -> DC
are `combinational`, `non_unate` (so a clock propagates through the cell to the DOR4's DC pin in
STA), cell_rise and cell_fall both measured from the rising CLK edge: the falling CLK edge causes
no output edge, so the tables are pessimistic for it.  Where a pulse does not swing 10-90 % (slow
CLK, heavy load) the grid point is invalid; the tables cover the largest valid sub-grid from the
origin, and max_transition / max_capacitance say so.  internal_power: the supply energy after the
rising CLK edge minus C_load VDD^2 for each output, split equally over the two outputs'
rise_power; the energy after the falling CLK edge (internal chains only) split over their
fall_power (leakage of CLK high / low removed; both windows checked as every window,
racmp.char.measure).  Leakage: the op states CLK low and CLK high.
"""
from __future__ import annotations

import numpy as np

from .arcs import Arc, state_expr
from .dut import Family, Window, dut_nodes, grid_shape, node, ramp_wave
from .grid import C_UNIT, drive
from .measure import (SETTLE_TOL, crossing, input_cap, mean_current, measure_edge,
                      output_settle_time, residual_curve, window_charge, TAIL_FRAC)

DOR4_PINS = {"A", "B", "C", "D", "DC", "RESET_B"}
DOR4_DATA = ("A", "B", "C", "D")
DOR4_KINDS = DOR4_DATA + ("DC", "DC_late", "RESET_B")
KIND_PIN = {"DC_late": "DC"}       # the related pin of a DUT kind (else the kind itself)
SETUP_SLEW = 0.2    # S: slew of the set-up edges (reset release, DC raise, DC pulse)
PREFIX = 6          # S: the first measured edge (t0) after the set-up edges
HISTORY_LEAD = 4    # S: the DC -> Z arc's second history: A rises this long before DC (after the
#                     precharge), F then holds only the charge N shares with it


def family(spec) -> str:
    if set(spec.inputs) == DOR4_PINS and tuple(spec.outputs) == ("Z",):
        return "dor4"
    if tuple(spec.inputs) == ("CLK",) and set(spec.outputs) == {"DC", "RESET_B"}:
        return "pgen"
    raise NotImplementedError(
        f"{spec.name}: dynamic cell with pins {spec.inputs} -> {spec.outputs} is neither a DOR4 "
        "nor the pulse generator: racmp.char.dynamic has no timeline for it")


class Dor4Family(Family):
    prefix = PREFIX

    def __init__(self, cell, spec, corner):
        super().__init__(cell, spec, corner)
        self.leak: dict = {}        # DUT -> op current of its energy windows' final state (A)
        self.leak_pre = float("nan")
        self.keep = float("nan")    # keeper-state leakage (W), extra_sessions

    def duts(self):
        return [(f"y{k}", kind) for k, kind in enumerate(DOR4_KINDS)]

    @staticmethod
    def consts(kind) -> dict:
        """Pins tied to a rail in a DUT of this kind (the others have PWL sources): the DC and
        RESET_B DUTs hold A high from the start; DC_late drives A."""
        return {q: 1 if (kind in ("DC", "RESET_B") and q == "A") else 0
                for q in DOR4_DATA if q != kind and not (kind == "DC_late" and q == "A")}

    @staticmethod
    def times(p) -> dict:
        s, t0, t1, w = p["s"], p["t0"], p["t1"], p["W"]
        rb_up = 0.05 * s
        return {"rb_up": rb_up, "trs": SETUP_SLEW * s / 0.8, "dc_up": rb_up + SETUP_SLEW * s / 0.8 + s,
                "t0": t0, "t1": t1, "a_up": t0 - HISTORY_LEAD * s,
                "pulse_dn": t1 - 0.3 * w, "end": p["tstop"]}

    def wave(self, kind, pin, p):
        t = self.times(p)
        tr, trs = p["tr"], t["trs"]
        if kind in DOR4_DATA:
            ev = {"RESET_B": [(t["rb_up"], trs, 1)], "DC": [(t["dc_up"], trs, 1)],
                  kind: [(t["t0"], tr, 1), (t["t1"], tr, 0)]}
        elif kind in ("DC", "DC_late"):
            ev = {"RESET_B": [(t["rb_up"], trs, 1)], "DC": [(t["t0"], tr, 1), (t["t1"], tr, 0)],
                  "A": [(t["a_up"], trs, 1)]}
        else:
            ev = {"RESET_B": [(t["rb_up"], trs, 1), (t["t1"], tr, 0)],
                  "DC": [(t["t0"], trs, 1), (t["pulse_dn"], trs, 0)]}
        return ramp_wave(self.vdd, 0, ev[pin], t["end"])

    def build(self, bench, ports):
        for d, kind in self.duts():
            consts = self.consts(kind)
            bench.inst(d, self.cell, dut_nodes(d, ports, consts))
            bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
            for q in self.spec.inputs:
                if q in consts:
                    continue
                bench.source(f"s{d}_{q}", node(d, q), lambda p, k=kind, q=q: self.wave(k, q, p))
                bench.save(f"i(vs{d}_{q})")
            bench.cap(f"l{d}_Z", node(d, "Z"), lambda p: p["load"])
            bench.save(f"v({node(d, 'Z')})")

    def op_states(self):
        """op 0: every DUT in the state its energy window ends in (the input, or DC with A, high
        with DC and RESET_B high: Z high, N discharged; the RESET_B DUT in the precharge with A
        high); op 1: every source low (precharge, inputs low: the leakage state)."""
        vdd = self.vdd
        final, pre = {}, {}
        for d, kind in self.duts():
            high = kind != "RESET_B"
            for q in ("DC", "RESET_B"):
                final[f"s{d}_{q}"] = vdd * high
                pre[f"s{d}_{q}"] = 0.0
            if kind in DOR4_DATA:
                final[f"s{d}_{kind}"] = vdd
                pre[f"s{d}_{kind}"] = 0.0
            elif kind == "DC_late":
                final[f"s{d}_A"] = vdd
                pre[f"s{d}_A"] = 0.0
        return [final, pre]

    def read_ops(self, op_raws):
        for d, kind in self.duts():
            self.leak[d] = float(op_raws[0][f"i(vp{d})"][0])
        self.leak_pre = float(op_raws[1]["i(vpy0)"][0]) * self.vdd     # DUT A, all low

    def measure(self, raw, p, pilot=False):
        vdd, t = self.vdd, raw["time"]
        tt = self.times(p)
        t0, t1, end, tr = tt["t0"], tt["t1"], tt["end"], p["tr"]
        out = []
        for d, kind in self.duts():
            pin = KIND_PIN.get(kind, kind)
            z = raw[f"v({node(d, 'Z')})"]
            ip = raw[f"i(vp{d})"]
            isrc = raw[f"i(vs{d}_{pin})"]
            lk = self.leak[d]
            errs = []
            if kind == "RESET_B":
                a, b, rise = t1, end, False
                if float(np.interp(t1, t, z)) < (1 - SETTLE_TOL) * vdd:
                    errs.append("Z did not rise in the DC pulse before the reset")
                cin = (input_cap(t, isrc, vdd, tt["rb_up"], t0), input_cap(t, isrc, vdd, t1, end))
            else:
                a, b, rise = t0, t1, True
                if float(np.interp(t0, t, z)) > SETTLE_TOL * vdd:
                    errs.append("Z not held low before the measured edge")
                if kind in DOR4_DATA and abs(float(np.interp(end, t, z)) - vdd) > SETTLE_TOL * vdd:
                    errs.append("Z did not stay high after the input fell")
                cin = (input_cap(t, isrc, vdd, t0, t1), input_cap(t, isrc, vdd, t1, end))
            t_in = a + tr / 2
            m, ok, fin = measure_edge(t, z, ip, vdd, t_in, a, b, rise, p["load"], lk)
            m["cin_rise"], m["cin_fall"] = cin
            edge = "rise" if rise else "fall"
            if not ok:
                errs.append(f"Z at {fin:.4g} V at the window's end (expected {vdd if rise else 0:g} V)")
            elif not m["settled"]:
                errs.append(f"supply current not settled at the window's end (residual "
                            f"{m['resid']:.2%} of the edge's charge)")
            w = Window(d, edge, f"{kind}->Z {edge}", tau=output_settle_time(t, [z], vdd, t_in, a, b),
                       data=m, errors=[f"{kind}->Z {edge}: {e}" for e in errs])
            if pilot:
                q_load = p["load"] * vdd
                w.residuals = residual_curve(t, ip, lk, a, b, q_load if rise else 0.0, q_load)
            out.append(w)
            if kind in DOR4_DATA or kind.startswith("DC"):
                # the input's (DC's) fall: Z holds, no arc; its time constant is Z's settling
                out.append(Window(d, "hold", f"{pin} fall (Z holds)",
                                  tau=output_settle_time(t, [z], vdd, t1 + tr / 2, t1, end)))
        return out

    def fill(self, r, grid, centre):
        n1, n2 = grid_shape(grid)
        late = next(d for d, k in self.duts() if k == "DC_late")

        def get(d, edge, q):
            return [[next(w.data[q] for w in grid[(si, li)] if w.dut == d and w.label == edge)
                     for li in range(n2)] for si in range(n1)]
        for d, kind in self.duts():
            if kind == "DC_late":
                continue            # folded into the DC arc's tables
            c = next(w.data for w in grid[centre] if w.dut == d and w.label in ("rise", "fall"))
            r.cap.setdefault(KIND_PIN.get(kind, kind), (c["cin_rise"], c["cin_fall"]))
            others = [q for q in DOR4_DATA if q != kind]
            if kind in DOR4_DATA:
                arc = Arc(self.cell, kind, "Z", (), "positive_unate",
                          "DC&RESET_B&" + "&".join(f"!{q}" for q in others), "combinational", ("rise",))
            elif kind == "DC":
                arc = Arc(self.cell, "DC", "Z", (), "", "RESET_B&A&!B&!C&!D", "rising_edge", ("rise",))
            else:
                arc = Arc(self.cell, "RESET_B", "Z", (), "positive_unate", "!DC", "clear", ("fall",))
            e = arc.edges[0]
            tab = {f"cell_{e}": get(d, e, "delay"), f"{e}_transition": get(d, e, "tran"),
                   f"{e}_power": get(d, e, "energy")}
            if kind == "DC":
                tab = self._worse_history(r, tab, d, late, e, get)
            if kind == "RESET_B":
                r.notes.append(
                    "RESET_B -> Z history: Z high from a DC pulse (A high), DC high 0.7 W then "
                    "low 0.3 W before RESET_B falls, N floating low meanwhile (W = the point's "
                    f"window, {r.windows[centre]['W'] * 1e9:.3g} ns at the table centre); the longer N "
                    "floats before the reset, the faster Z falls.")
            r.arcs.append(arc)
            r.tables[arc] = tab
        ins = "&".join(f"!{q}" for q in DOR4_DATA)
        r.leakage = [(f"!DC&!RESET_B&{ins}&!Z", self.leak_pre * 1e9),
                     (f"DC&RESET_B&{ins}&!Z", self.keep * 1e9)]
        r.clock_pins = ("DC",)
        r.dont_use = True

    def _worse_history(self, r, tab, d, d_late, e, get):
        """The DC -> Z tables as the larger of the two A histories at every point (each table
        on its own), and the cell's comment saying which history that was."""
        out = {}
        for name, q in ((f"cell_{e}", "delay"), (f"{e}_transition", "tran"), (f"{e}_power", "energy")):
            out[name] = [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(tab[name], get(d_late, e, q))]
        ld, ed = np.array(get(d_late, e, "delay")), np.array(tab[f"cell_{e}"])
        faster = 1 - ld / ed                      # how much shorter history (2) is
        r.notes.append(
            f"DC -> Z history: each table takes, point by point, the larger of two histories of "
            f"the foot node F: (1) A high through the precharge (F charged to its DC level), (2) A "
            f"rising {HISTORY_LEAD} S before DC (F charged only from N). cell_{e}: (1) the larger "
            f"at {int(np.sum(ed >= ld))} of {ed.size} points, (2) {np.min(faster):.1%} to "
            f"{np.max(faster):.1%} shorter.")
        return out

    def extra_sessions(self, result, work, netlist_dir):
        self.keep = keep_leakage(self.corner, self.cell, netlist_dir, work)


class PgenFamily(Family):
    def __init__(self, cell, spec, corner):
        super().__init__(cell, spec, corner)
        self.leak: dict = {}        # CLK level -> op current (A)
        self.leakage: list = []

    def build(self, bench, ports):
        vdd = self.vdd
        bench.inst("y0", self.cell, dut_nodes("y0", ports, {}))
        bench.ammeter("py0", "vdd", node("y0", "vp"))
        bench.source("sy0_CLK", node("y0", "CLK"), lambda p: ramp_wave(
            vdd, 0, [(p["t0"], p["tr"], 1), (p["t1"], p["tr"], 0)], p["tstop"]))
        bench.save("i(vsy0_CLK)")
        for o in self.spec.outputs:
            bench.cap(f"ly0_{o}", node("y0", o), lambda p: p["load"])
            bench.save(f"v({node('y0', o)})")

    def op_states(self):
        return [{"sy0_CLK": 0.0}, {"sy0_CLK": self.vdd}]

    def read_ops(self, op_raws):
        for lv, raw in zip((False, True), op_raws):
            self.leak[lv] = float(raw["i(vpy0)"][0])
            self.leakage.append((state_expr(["CLK"], [int(lv)]), self.leak[lv] * self.vdd * 1e9))

    def measure(self, raw, p, pilot=False):
        vdd, t = self.vdd, raw["time"]
        a, b, end, tr = p["t0"], p["t1"], p["tstop"], p["tr"]
        t_in = a + tr / 2
        ip = raw["i(vpy0)"]
        isrc = raw["i(vsy0_CLK)"]
        ys = {o: raw[f"v({node('y0', o)})"] for o in ("RESET_B", "DC")}
        load = p["load"]
        m = {"cin_rise": input_cap(t, isrc, vdd, a, b), "cin_fall": input_cap(t, isrc, vdd, b, end)}
        # after the rising CLK edge both outputs pulse: two loads charged from the supply, two
        # dumped to ground
        q_up, res_up = window_charge(t, ip, self.leak[True], a, b, 2 * load * vdd, 2 * load * vdd)
        q_dn, res_dn = window_charge(t, ip, self.leak[False], b, end, 0.0, 2 * load * vdd)
        e_up = vdd * q_up - 2 * load * vdd * vdd
        e_dn = vdd * q_dn
        errs = []
        valid = True
        for o, first_rise in (("RESET_B", False), ("DC", True)):
            y = ys[o]
            c1 = crossing(t, y, 0.5 * vdd, first_rise, a, b)
            # the first edge ends before the return edge starts: split the window at the pulse's
            # extreme between its two 50 % crossings (its 90 % / 10 % crossings are on either
            # side of it; a slow rising edge may pass 90 % after the crossings' midpoint)
            c2 = crossing(t, y, 0.5 * vdd, not first_rise, c1 if np.isfinite(c1) else a, b)
            mid = b
            if np.isfinite(c1 + c2):
                k = np.nonzero((t >= c1) & (t <= c2))[0]
                mid = 0.5 * (c1 + c2)
                if k.size:
                    mid = float(t[k[np.argmax(y[k]) if first_rise else np.argmin(y[k])]])
            e1, _, _ = measure_edge(t, y, ip, vdd, t_in, a, mid, first_rise, 0.0)
            e2, ok2, _ = measure_edge(t, y, ip, vdd, t_in, mid, b, not first_rise, 0.0)
            m[(o, "rise" if first_rise else "fall")] = e1
            m[(o, "fall" if first_rise else "rise")] = e2
            m[(o, "power_rise")] = e_up / 2 * 1e12
            m[(o, "power_fall")] = e_dn / 2 * 1e12
            rest = vdd if o == "RESET_B" else 0.0
            if np.isfinite(c1) and abs(float(np.interp(b, t, y)) - rest) > SETTLE_TOL * vdd:
                errs.append(f"CLK->{o}: pulse not over when CLK falls")
            # not a valid point: a pulse that does not swing 10-90 % (slow CLK, heavy load)
            if not ok2 or not all(np.isfinite(v) for e in (e1, e2) for v in (e["delay"], e["tran"])):
                valid = False
            after = y[t >= b]
            if valid and after.size and np.max(np.abs(after - rest)) > 0.5 * vdd:
                errs.append(f"CLK->{o}: output moved after the falling CLK edge")
        m["valid"] = valid
        m["resid"] = (res_up, res_dn)
        if valid:
            for edge, res in (("rising", res_up), ("falling", res_dn)):
                if not res <= TAIL_FRAC:
                    errs.append(f"CLK {edge} edge: supply current not settled at the window's end "
                                f"(residual {res:.2%} of the edge's charge)")
        w_up = Window("y0", "clk_rise", "CLK rise -> RESET_B, DC pulses",
                      tau=output_settle_time(t, list(ys.values()), vdd, t_in, a, b), data=m, errors=errs)
        w_dn = Window("y0", "clk_fall", "CLK fall (outputs at rest)",
                      tau=output_settle_time(t, list(ys.values()), vdd, b + tr / 2, b, end))
        if pilot:
            w_up.residuals = residual_curve(t, ip, self.leak[True], a, b, 2 * load * vdd, 2 * load * vdd)
            w_dn.residuals = residual_curve(t, ip, self.leak[False], b, end, 0.0, 2 * load * vdd)
        return [w_up, w_dn]

    def fill(self, r, grid, centre):
        r.leakage = list(self.leakage)
        r.clock_pins = ("CLK",)
        r.dont_use = True
        n1, n2 = grid_shape(grid)
        meas = {g: next(w.data for w in ws if w.label == "clk_rise") for g, ws in grid.items()}
        valid = np.array([[meas[(si, li)]["valid"] for li in range(n2)] for si in range(n1)])
        ns, nl = largest_rectangle(valid)
        if ns < 2 or nl < 2:
            r.failed = (f"its RESET_B / DC pulses do not swing 10-90 % on (almost) any point of "
                        f"the grid")
            return
        c = meas[centre]
        r.cap["CLK"] = (c["cin_rise"], c["cin_fall"])
        gs, gl = tuple(range(ns)), tuple(range(nl))
        for o in ("RESET_B", "DC"):
            arc = Arc(self.cell, "CLK", o, (), "non_unate", "", "combinational", ("rise", "fall"))
            tab = {"_grid": (gs, gl)} if (ns, nl) != (n1, n2) else {}
            for e in ("rise", "fall"):
                tab[f"cell_{e}"] = [[meas[(si, li)][(o, e)]["delay"] for li in gl] for si in gs]
                tab[f"{e}_transition"] = [[meas[(si, li)][(o, e)]["tran"] for li in gl] for si in gs]
                tab[f"{e}_power"] = [[meas[(si, li)][(o, f"power_{e}")] for li in gl] for si in gs]
            r.arcs.append(arc)
            r.tables[arc] = tab


def largest_rectangle(valid) -> tuple[int, int]:
    """(rows, cols) of the largest all-valid rectangle anchored at [0, 0] (ties: more rows)."""
    best, n1, n2 = (0, 0), valid.shape[0], valid.shape[1]
    for i in range(1, n1 + 1):
        for j in range(1, n2 + 1):
            if valid[:i, :j].all() and i * j >= best[0] * best[1]:
                best = (i, j)
    return best


def make_family(cell, spec, corner) -> Family:
    return Dor4Family(cell, spec, corner) if family(spec) == "dor4" else PgenFamily(cell, spec, corner)


# --------------------------------------------------------------------------- keeper-state leakage
KEEP_SPAN = 20000    # S: length of the keeper-state leakage transient (1.8 V tt: 5 us, 0.5 V
#                      tt: 300 us; at 0.5 V node N creeps up to VDD over tens of us)
KEEP_SETTLED = 0.01  # the last two tenths of that transient agree within this (relative)


def keep_leakage(corner, cell, netlist_dir, work) -> float:
    """Leakage power (W) of a DOR4 in its keeper state (RESET_B and DC high, inputs low, N kept
    high, Z low), from one transient of its own: the state is not a well-defined op (the weak
    keeper of dor4wk is bistable), and the supply current after the DC edge takes ~20 ns at
    1.8 V to reach its leakage level.  Reset is released and DC raised at the start; the mean
    current over the last tenth is the leakage, and it must agree with the tenth before it (else
    the transient was not long enough: an error, not a number)."""
    from .bench import Bench, cell_netlist
    vdd, s = corner.vdd, corner.s * 1e-9
    # Gear integration: the trapezoidal rule leaves the supply current ringing +-70 nA around a
    # ~50 pA mean for hundreds of ns after the DC edge (seen at tt 1.8 V)
    bench = Bench(corner.model, vdd, corner.temp, title=f"racmp DOR4 keeper leakage {corner.name}",
                  options="method=gear")
    ports, text = cell_netlist(cell, netlist_dir)
    bench.add_subckt(cell, text)
    rb_up, dc_up, ramp = 0.05 * s, 1.05 * s + SETUP_SLEW * s, SETUP_SLEW * s / 0.8
    tstop = KEEP_SPAN * s
    d = "q0"
    bench.inst(d, cell, dut_nodes(d, ports, {q: 0 for q in DOR4_DATA}))
    bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
    bench.source(f"s{d}_RESET_B", node(d, "RESET_B"), lambda p: ramp_wave(vdd, 0, [(rb_up, ramp, 1)], p["tstop"]))
    bench.source(f"s{d}_DC", node(d, "DC"), lambda p: ramp_wave(vdd, 0, [(dc_up, ramp, 1)], p["tstop"]))
    bench.cap(f"l{d}_Z", node(d, "Z"), C_UNIT * drive(cell))
    bench.save(f"v({node(d, 'Z')})")
    point = {"tstop": tstop, "tstep": tstop / 2000, "tmax": tstop / 2000}
    _, (raw,), _ = bench.run(work, [point])
    t = raw["time"]
    ip, z = raw[f"i(vp{d})"], raw[f"v({node(d, 'Z')})"]
    last = mean_current(t, ip, 0.9 * tstop, tstop)
    before = mean_current(t, ip, 0.8 * tstop, 0.9 * tstop)
    if float(z[-1]) > SETTLE_TOL * vdd:
        raise RuntimeError(f"{cell} at {corner.name}: Z = {float(z[-1]):.3g} V in the keeper state "
                           f"(inputs low), not held low: the keeper lost N")
    if abs(last - before) > KEEP_SETTLED * max(abs(last), abs(before)):
        raise RuntimeError(f"{cell} at {corner.name}: keeper-state supply current not settled after "
                           f"{tstop * 1e9:.4g} ns ({before:.4g} A then {last:.4g} A); "
                           f"lengthen racmp.char.dynamic.KEEP_SPAN")
    return last * vdd
