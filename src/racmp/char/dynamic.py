"""Characterization of the dynamic cells (registry kind "dynamic") inside the corner's one session.

Recognised by their pins, not their names.  Their DUTs share the deck and the transients of the
static cells, and their measured edges fall on the same instants t0 and t1 of each grid point;
set-up edges (slew 0.2 S) happen in a prefix of PREFIX x S before t0 (racmp.char.liberty).

DOR4 (inputs A B C D DC RESET_B, output Z; dor4fb and dor4wk), one DUT per arc:
  * A..D -> Z (`combinational`, positive_unate, rise only, `when` DC & RESET_B & other inputs low):
    reset released and DC raised in the prefix; the input rises at t0 -> Z rises (measured);
    the input falls at t1 and Z must stay high (the keeper / the latch of the detection).
  * DC -> Z (`rising_edge`, rise only, `when` RESET_B & A & !B & !C & !D): reset released in the
    prefix; DC rises at t0 -> Z rises (measured); DC falls at t1.  The delay depends on the
    history of the foot node F (between the data nfets and the DC nfets), which DC must discharge
    with N: two DUTs, (1) A high from the start (F charged through A during the precharge, to its
    DC level: the most charge F can hold) and (2) A rising HISTORY_LEAD x S before DC, after the
    precharge (F charged only by sharing with the floating N).  The tables take the larger of the
    two at every point, and the cell's Liberty comment states which history that was and by how
    much.  Measured: (1) the slower at every grid point of every DOR4 and corner; (2) 2.5-8.4 %
    faster at 0.5 V, 0.3-1.8 % at 1.8 V; A rising 0.5-2 S before DC (dor4fb_1, dor4wk_1, five
    grid points, tt): 0.5-7.4 % faster, also never slower than (1).
  * RESET_B -> Z (`clear`, positive_unate, fall only, `when` !DC): A high, reset released in the
    prefix, a DC pulse raises Z (0.7 W high, then 0.3 W low with N floating, W the point's 1x
    window, the same in every retry); RESET_B falls at t1 -> Z falls (measured).  N drifts up
    while it floats, so a later reset is faster: the history is the cell's Liberty comment.
  Leakage in two states from the transients at the grid centre: precharge (!RESET_B & !DC, inputs
  low, Z low: the transient's initial op point) and evaluation with Z held low by the keeper
  (keep_leakage).  The state after a detection (Z high, N left floating low) has no DC operating
  point; it is not listed.  The energy windows end in states that are DC operating points
  (evaluation with the input high: N low, Z high; precharge with A high); their op currents, set
  on the DUTs' own sources in the corner's first op, are the leakage removed from the energies.
  DC is `clock : true`; the cell has no `function` and is `dont_use : true`, so synthesis never
  maps logic onto it (it is instantiated by hand).
  No setup/hold constraint of A..D against DC is written.

Pulse generator (input CLK, outputs DC and RESET_B), one DUT, run only on every other grid point
(PGEN_GRID: a 4 x 4 table; its long pulse sequence would otherwise dominate the corner's run
time, as every time point of the deck solves every DUT): CLK rises (measured slew) at the
start of the prefix -> RESET_B falls then rises, DC rises then falls, all four measured from the
CLK edge; CLK falls pgen_span x S later (per corner, racmp.char.liberty.CORNERS) and the outputs
must stay at rest; a pulse not over by then makes the point run again with longer windows.  Arcs CLK -> RESET_B
and CLK -> DC are `combinational`, `non_unate` (so a clock propagates through the cell to the
DOR4's DC pin in STA), cell_rise and cell_fall both measured from the rising CLK edge: the falling
CLK edge causes no output edge, so the tables are pessimistic for it.  Where a pulse does not swing
10-90 % (slow CLK, heavy load) the grid point is invalid; the tables cover the largest valid
sub-grid from the origin, and max_transition / max_capacitance say so.  internal_power: the supply
energy after the rising CLK edge minus C_load VDD^2 for each output, split equally over the two
outputs' rise_power; the energy after the falling CLK edge (internal chains only) split over
their fall_power (leakage of CLK high / low removed; both windows must settle, racmp.char.liberty
TAIL_TOL).  Leakage: the ordinary op states.
"""
from __future__ import annotations

import numpy as np

from .bench import crossing
from .liberty import (C_UNIT, SETTLE_TOL, TAIL_TOL, Arc, drive, dut_nodes, input_cap, mean_current,
                      measure_edge, node, window_charge)

DOR4_PINS = {"A", "B", "C", "D", "DC", "RESET_B"}
DOR4_DATA = ("A", "B", "C", "D")
PGEN_GRID = (0, 2, 4, 6)   # grid indices (slew and load) where the pulse generator runs
SETUP_SLEW = 0.2   # S: slew of the set-up edges (reset release, DC pulse of the RESET_B arc)
HISTORY_LEAD = 4   # S: the DC -> Z arc's second history: A rises this long before DC (after the
#                    precharge), F then holds only the charge N shares with it


def family(spec) -> str:
    if set(spec.inputs) == DOR4_PINS and tuple(spec.outputs) == ("Z",):
        return "dor4"
    if tuple(spec.inputs) == ("CLK",) and set(spec.outputs) == {"DC", "RESET_B"}:
        return "pgen"
    raise NotImplementedError(
        f"{spec.name}: dynamic cell with pins {spec.inputs} -> {spec.outputs} is neither a DOR4 "
        "nor the pulse generator; TODO: add its timeline to racmp.char.dynamic")


def op_leakage(spec) -> bool:
    """Whether the ordinary op leakage states are well defined (not for a DOR4: its N is kept)."""
    return spec.kind != "dynamic" or family(spec) == "pgen"


def _wave(vdd, start_level, events, tstop):
    """PWL from a start level (0/1) and events [(t, ramp, to_level)]."""
    lv = start_level
    pts = [(0.0, lv * vdd)]
    for t, ramp, to in events:
        pts += [(t, lv * vdd), (t + ramp, to * vdd)]
        lv = to
    pts.append((max(tstop, pts[-1][0] * (1 + 1e-9) + 1e-15), lv * vdd))
    return pts


class Timeline:
    """Times (s) of the dynamic DUTs for one grid point p, aligned with the static DUTs: the
    measured edges fall on the point's t0 and t1 (so every DUT of the deck switches at the same
    instants and the transient needs no extra time points); set-up edges (slew S) happen in the
    prefix [0, t0) that racmp.char.liberty reserves when dynamic cells are present."""

    def __init__(self, p: dict):
        s = p["s"]
        self.s, self.trs, self.tr = s, SETUP_SLEW * s / 0.8, p["tr"]
        t0, t1, end = p["t0"], p["t1"], p["tstop"]
        rb_up = 0.05 * s
        dc_up = rb_up + self.trs + s
        # data input DUT: reset released and DC high in the prefix (Z held low by the keeper,
        # leakage sampled at t0), input rises at t0 -> Z rises; input falls at t1 (Z holds)
        self.inp = {"rb_up": rb_up, "dc_up": dc_up, "in_up": t0, "in_dn": t1, "end": end}
        # DC DUT (A high, or A rising HISTORY_LEAD S before DC): reset released in the prefix;
        # DC rises at t0 -> Z rises; falls at t1
        self.dc = {"rb_up": rb_up, "dc_up": t0, "dc_dn": t1, "a_up": t0 - HISTORY_LEAD * s,
                   "end": end}
        # RESET_B DUT (A high): reset released in the prefix, DC pulses before t1 (Z rises),
        # RESET_B falls at t1 -> Z falls (measured).  The pulse sits at a fixed time before t1,
        # 0.7 x the point's first (1x) window high, 0.3 x low (Z high, N floating low), however
        # long the retried windows are: the fall is faster the longer N has floated
        w = p.get("w1", t1 - t0)
        self.rst = {"rb_up": rb_up, "dc_up": t1 - w, "dc_dn": t1 - 0.3 * w, "rb_dn": t1, "end": end}
        # pulse generator: CLK rises at the start, both pulses are over PGEN_SPAN x S later when
        # CLK falls (the outputs must then stay at rest); racmp.char.liberty makes tstop long enough
        clk_dn = rb_up + self.tr + p["pgen_span"] * s * p.get("settle_mult", 1.0)
        self.pg = {"clk_up": rb_up, "clk_dn": clk_dn, "end": end}


DOR4_KINDS = DOR4_DATA + ("DC", "DC_late", "RESET_B")
KIND_PIN = {"DC_late": "DC"}       # the related pin of a DUT kind (else the kind itself)


class DynamicSet:
    def __init__(self, corner):
        self.corner = corner
        self.duts = []            # (name, cell, kind, pin)
        self.meas = {}            # (dut, si, li) -> dict
        self.failed = {}          # (dut, si, li) -> why, from the last measure() call
        self.fam = {}
        self.override = {}        # dut -> its own point (accuracy check: one point per DUT)
        self.has_pgen = False
        self.keep = {}            # DOR4 cell -> keeper-state leakage (W), from keep_leakage
        self.leak = {}            # dut -> op current of its energy windows' final state(s) (A)
        self.specs = {}

    # -------------------------------------------------------------- bench
    def add(self, bench, cell, spec, ports, kinds=None, point=None):
        """The cell's DUTs (all its arcs, or only `kinds`); `point`: this DUT's own grid point."""
        fam = family(spec)
        all_kinds = DOR4_KINDS if fam == "dor4" else ("CLK",)
        for kind in [k for k in all_kinds if kinds is None or k in kinds]:
            d = f"y{len(self.duts)}"
            if point is not None:
                self.override[d] = point
            self._record(d, cell, spec, kind)
            self._instantiate(bench, d, cell, spec, kind, ports)

    def _record(self, d, cell, spec, kind):
        self.fam[cell] = family(spec)
        self.specs[cell] = spec
        self.has_pgen |= self.fam[cell] == "pgen"
        self.duts.append((d, cell, kind, KIND_PIN.get(kind, kind)))

    def consts(self, cell, kind) -> dict:
        """Pins tied to a rail in a DUT of this kind (the others have PWL sources)."""
        if self.fam[cell] != "dor4":
            return {}
        # the DC and RESET_B DUTs hold A high from the start; DC_late drives A
        return {q: 1 if (kind in ("DC", "RESET_B") and q == "A") else 0
                for q in DOR4_DATA if q != kind and not (kind == "DC_late" and q == "A")}

    def _instantiate(self, bench, d, cell, spec, kind, ports):
        vdd = self.corner.vdd
        fam = self.fam[cell]
        consts = self.consts(cell, kind)
        bench.inst(d, cell, dut_nodes(d, ports, consts))
        bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
        for q in spec.inputs:
            if q in consts:
                continue
            bench.source(f"s{d}_{q}", node(d, q),
                         lambda p, k=kind, q=q, f=fam, d=d: self.wave(f, k, q, self.pt(d, p), vdd))
            bench.save(f"i(vs{d}_{q})")
        for o in spec.outputs:
            bench.cap(f"l{d}_{o}", node(d, o),
                      lambda p, c=cell, d=d: C_UNIT * drive(c) * self.pt(d, p)["loadmult"])
            bench.save(f"v({node(d, o)})")

    def names(self) -> list:
        return [d for d, *_ in self.duts]

    def cells(self) -> list:
        return sorted({cell for _, cell, _, _ in self.duts})

    def subset(self, names) -> "DynamicSet":
        """A set of these DUTs only (same names), for a retry session: call build() to put them
        on its bench.  Their leakage comes along."""
        sub = DynamicSet(self.corner)
        for d, cell, kind, pin in self.duts:
            if d in names:
                sub._record(d, cell, self.specs[cell], kind)
                if d in self.override:
                    sub.override[d] = self.override[d]
                if d in self.leak:
                    sub.leak[d] = self.leak[d]
        return sub

    def build(self, bench, ports, specs):
        for d, cell, kind, pin in self.duts:
            self._instantiate(bench, d, cell, specs[cell], kind, ports[cell])

    def take(self, other: "DynamicSet"):
        """The measurements of a retry set (replacing this set's at the same DUTs and points)."""
        self.meas.update(other.meas)

    def pt(self, d, p):
        if d not in self.override:
            return p
        return {**self.override[d], "tstop": p["tstop"]}

    def wave(self, fam, kind, pin, p, vdd):
        tl = Timeline(p)
        end = p["tstop"]
        if fam == "pgen":
            if not p.get("pgen"):            # not one of its points: CLK stays low
                return _wave(vdd, 0, [], end)
            t = tl.pg
            return _wave(vdd, 0, [(t["clk_up"], tl.tr, 1), (t["clk_dn"], tl.tr, 0)], end)
        if kind in DOR4_DATA:
            t = tl.inp
            ev = {"RESET_B": [(t["rb_up"], tl.trs, 1)],
                  "DC": [(t["dc_up"], tl.trs, 1)],
                  kind: [(t["in_up"], tl.tr, 1), (t["in_dn"], tl.tr, 0)]}
        elif kind in ("DC", "DC_late"):
            t = tl.dc
            ev = {"RESET_B": [(t["rb_up"], tl.trs, 1)],
                  "DC": [(t["dc_up"], tl.tr, 1), (t["dc_dn"], tl.tr, 0)],
                  "A": [(t["a_up"], tl.trs, 1)]}
        else:
            t = tl.rst
            ev = {"RESET_B": [(t["rb_up"], tl.trs, 1), (t["rb_dn"], tl.tr, 0)],
                  "DC": [(t["dc_up"], tl.trs, 1), (t["dc_dn"], tl.trs, 0)]}
        return _wave(vdd, 0, ev[pin], end)

    def extend_point(self, p):
        """Nothing to extend: the timelines live inside the point's prefix and windows."""

    def leak_sources(self) -> dict:
        """Cells whose op leakage states are set on a DUT here: the pulse generator's CLK."""
        return {cell: (d, {"CLK": f"s{d}_CLK"}) for d, cell, kind, pin in self.duts
                if self.fam[cell] == "pgen"}

    def final_state_op(self) -> dict:
        """Source levels (V) putting every DOR4 DUT in the state its energy window ends in: the
        input (or DC) high with DC and RESET_B high (Z high, N discharged), or, for the RESET_B
        DUT, the precharge with A high.  One op; the pulse generator's states are its CLK ops."""
        vdd = self.corner.vdd
        op = {}
        for d, cell, kind, pin in self.duts:
            if self.fam[cell] != "dor4":
                continue
            high = kind != "RESET_B"
            for q in ("DC", "RESET_B"):
                op[f"s{d}_{q}"] = vdd * high
            if kind in DOR4_DATA:
                op[f"s{d}_{kind}"] = vdd
            elif kind == "DC_late":
                op[f"s{d}_A"] = vdd
        return op

    def read_leakage(self, op_raws):
        """The op currents of the energy windows' final states: DOR4 DUTs from the first op
        (final_state_op), the pulse generator from its CLK low (op 0) and high (op 1) states."""
        for d, cell, kind, pin in self.duts:
            if self.fam[cell] == "dor4":
                self.leak[d] = float(op_raws[0][f"i(vp{d})"][0])
            else:
                self.leak[d] = {False: float(op_raws[0][f"i(vp{d})"][0]),
                                True: float(op_raws[1][f"i(vp{d})"][0])}

    # -------------------------------------------------------------- measures
    def measure(self, raw, p, si, li, only=None) -> list[str]:
        """Measure every DUT (or the names in `only`) at one point; self.failed holds the DUTs
        whose windows were too short (output or supply current not settled), and the return
        value their reasons."""
        vdd = self.corner.vdd
        t = raw["time"]
        self.failed = {}
        for d, cell, kind, pin in self.duts:
            if only is not None and d not in only:
                continue
            p_d = self.pt(d, p)
            tl = Timeline(p_d)
            ip = raw[f"i(vp{d})"]
            load_f = C_UNIT * drive(cell) * p_d["loadmult"]
            lk = self.leak.get(d)
            m = {}
            why = ""
            if self.fam[cell] == "dor4":
                z = raw[f"v({node(d, 'Z')})"]
                isrc = raw[f"i(vs{d}_{pin})"]
                if kind in DOR4_DATA:
                    tt = tl.inp
                    m["rise"], ok, fin = measure_edge(t, z, ip, vdd, tt["in_up"] + tl.tr / 2,
                                                      tt["in_up"], tt["in_dn"], True, load_f, lk)
                    m["cin_rise"] = input_cap(t, isrc, vdd, tt["in_up"], tt["in_dn"])
                    m["cin_fall"] = input_cap(t, isrc, vdd, tt["in_dn"], tt["end"])
                    z_hit = float(np.interp(tt["end"], t, z))      # Z stays high after the input
                    m["leak_pre"] = float(ip[0]) * vdd           # the tran's initial op point
                    z0 = float(np.interp(tt["in_up"], t, z))
                    # Z must be held low before the input, and stay high after it
                    if z0 > SETTLE_TOL * vdd or abs(z_hit - vdd) > SETTLE_TOL * vdd:
                        ok = False
                elif kind in ("DC", "DC_late"):
                    tt = tl.dc
                    m["rise"], ok, fin = measure_edge(t, z, ip, vdd, tt["dc_up"] + tl.tr / 2,
                                                      tt["dc_up"], tt["dc_dn"], True, load_f, lk)
                    m["cin_rise"] = input_cap(t, isrc, vdd, tt["dc_up"], tt["dc_dn"])
                    m["cin_fall"] = input_cap(t, isrc, vdd, tt["dc_dn"], tt["end"])
                    # Z low when DC rises (the late A edge must not have raised it)
                    if float(np.interp(tt["dc_up"], t, z)) > SETTLE_TOL * vdd:
                        ok = False
                else:
                    tt = tl.rst
                    m["fall"], ok, fin = measure_edge(t, z, ip, vdd, tt["rb_dn"] + tl.tr / 2,
                                                      tt["rb_dn"], tt["end"], False, load_f, lk)
                    # Z must have risen in the DC pulse before the reset
                    if float(np.interp(tt["rb_dn"], t, z)) < (1 - SETTLE_TOL) * vdd:
                        ok = False
                    m["cin_rise"] = input_cap(t, isrc, vdd, tt["rb_up"], tt["dc_up"])
                    m["cin_fall"] = input_cap(t, isrc, vdd, tt["rb_dn"], tt["end"])
                e = m.get("rise") or m["fall"]
                if not ok:
                    why = (f"{cell} {kind}->Z: Z did not reach or hold its level "
                           f"(window end {fin:.4g} V, VDD {vdd:g})")
                elif not e["settled"]:
                    why = (f"{cell} {kind}->Z: supply current not settled to its leakage at window "
                           f"end ({e['tail']:.2%} of the edge's charge still to come, limit "
                           f"{TAIL_TOL:.1%})")
            else:
                if not p_d.get("pgen"):
                    self.meas[(d, si, li)] = {}
                    continue
                tt = tl.pg
                a, b = tt["clk_up"], tt["clk_dn"]
                t_in = a + tl.tr / 2
                isrc = raw[f"i(vs{d}_CLK)"]
                m["cin_rise"] = input_cap(t, isrc, vdd, a, b)
                m["cin_fall"] = input_cap(t, isrc, vdd, b, tt["end"])
                # after the rising CLK edge both outputs pulse: two loads charged from the supply,
                # two dumped to ground
                tails = []
                if lk is not None:
                    q_up, tail_up = window_charge(t, ip, lk[True], a, b, 2 * load_f * vdd)
                    q_dn, tail_dn = window_charge(t, ip, lk[False], b, tt["end"])
                    e_up = vdd * q_up - 2 * load_f * vdd * vdd
                    e_dn = vdd * q_dn
                    tails = [("rising", tail_up), ("falling", tail_dn)]
                else:
                    e_up = e_dn = float("nan")
                valid = True
                for o, first_rise in (("RESET_B", False), ("DC", True)):
                    y = raw[f"v({node(d, o)})"]
                    t1 = crossing(t, y, 0.5 * vdd, first_rise, a, b)
                    # the first edge ends before the return edge starts: split the window at the
                    # pulse's extreme between its two 50 % crossings (its 90 % / 10 % crossings
                    # are on either side of it; a slow rising edge may pass 90 % after the
                    # midpoint of the crossings)
                    t2 = crossing(t, y, 0.5 * vdd, not first_rise, t1 if np.isfinite(t1) else a, b)
                    mid = b
                    if np.isfinite(t1 + t2):
                        k = np.nonzero((t >= t1) & (t <= t2))[0]
                        mid = 0.5 * (t1 + t2)
                        if k.size:
                            mid = float(t[k[np.argmax(y[k]) if first_rise else np.argmin(y[k])]])
                    e1, _, _ = measure_edge(t, y, ip, vdd, t_in, a, mid, first_rise, 0.0)
                    e2, ok2, _ = measure_edge(t, y, ip, vdd, t_in, mid, b, not first_rise, 0.0)
                    m[(o, "rise" if first_rise else "fall")] = e1
                    m[(o, "fall" if first_rise else "rise")] = e2
                    m[(o, "power_rise")] = e_up / 2 * 1e12
                    m[(o, "power_fall")] = e_dn / 2 * 1e12
                    rest = vdd if o == "RESET_B" else 0.0
                    # a pulse that is not over when CLK falls: the window was short (retry)
                    if np.isfinite(t1) and abs(float(np.interp(b, t, y)) - rest) > SETTLE_TOL * vdd:
                        why = why or f"{cell} CLK->{o}: pulse not over when CLK falls"
                    # no valid point: a pulse that does not swing 10-90 % (slow CLK, heavy load)
                    if not ok2 or not all(np.isfinite(v) for e in (e1, e2)
                                          for v in (e["delay"], e["tran"])):
                        valid = False
                    after = y[t >= b]
                    if valid and after.size and np.max(np.abs(after - rest)) > 0.5 * vdd:
                        why = why or f"{cell} CLK->{o}: output moved after the falling CLK edge"
                m["valid"] = valid
                # a point outside the valid sub-grid is not in the tables: its energy may stay
                for edge, tail in tails:
                    if valid and not why and not tail <= TAIL_TOL:
                        why = (f"{cell} CLK: supply current not settled to its leakage after the "
                               f"{edge} CLK edge ({tail:.2%} of the edge's charge still to come, "
                               f"limit {TAIL_TOL:.1%})")
            self.meas[(d, si, li)] = m
            if why:
                self.failed[(d, si, li)] = why
        return list(self.failed.values())

    # -------------------------------------------------------------- results
    def finish(self, results):
        n = 7
        mid = (3, 3)
        late = {cell: d for d, cell, kind, pin in self.duts if kind == "DC_late"}
        for d, cell, kind, pin in self.duts:
            r = results[cell]
            if r.dynamic is None:
                r.dynamic = DynamicInfo(self.fam[cell])
            if kind == "DC_late":
                continue            # folded into the DC arc's tables
            get = lambda key, q, d=d: [[self.meas[(d, si, li)][key][q] for li in range(n)]  # noqa: E731
                                       for si in range(n)]
            m = self.meas[(d,) + (mid if self.fam[cell] == "dor4" else (2, 2))]
            if "cin_rise" in m:
                r.cap.setdefault(pin, (m["cin_rise"], m["cin_fall"]))
            if self.fam[cell] == "dor4":
                others = [q for q in DOR4_DATA if q != kind]
                if kind in DOR4_DATA:
                    arc = Arc(cell, kind, "Z", (), "positive_unate",
                              "DC&RESET_B&" + "&".join(f"!{q}" for q in others), "combinational",
                              ("rise",))
                    e = "rise"
                elif kind == "DC":
                    arc = Arc(cell, "DC", "Z", (), "", "RESET_B&A&!B&!C&!D", "rising_edge", ("rise",))
                    e = "rise"
                else:
                    arc = Arc(cell, "RESET_B", "Z", (), "positive_unate", "!DC", "clear", ("fall",))
                    e = "fall"
                r.arcs.append(arc)
                tab = {f"cell_{e}": get(e, "delay"), f"{e}_transition": get(e, "tran"),
                       f"{e}_power": get(e, "energy")}
                if kind == "DC" and cell in late:
                    tab = self._worse_history(r, tab, get(e, "delay"), late[cell], e)
                if kind == "RESET_B":
                    from .liberty import LOAD_GRID, point_timing
                    w = point_timing(self.corner, self.corner.slews[3], LOAD_GRID[3])["w1"]
                    r.dynamic.notes.append(
                        "RESET_B -> Z history: Z high from a DC pulse (A high), DC high 0.7 W then "
                        "low 0.3 W before RESET_B falls, N floating low meanwhile (W = the point's "
                        f"1x window, {w * 1e9:.3g} ns at the table centre); the longer N floats "
                        "before the reset, the faster Z falls.")
                r.tables[arc] = tab
                if kind == "A":
                    ins = "&".join(f"!{q}" for q in DOR4_DATA)
                    r.leakage = [(f"!DC&!RESET_B&{ins}&!Z", m["leak_pre"] * 1e9),
                                 (f"DC&RESET_B&{ins}&!Z", self.keep[cell] * 1e9)]
            else:
                g = PGEN_GRID
                valid = np.array([[self.meas[(d, si, li)]["valid"] for li in g] for si in g])
                ns, nl = largest_rectangle(valid)
                if ns < 2 or nl < 2:
                    r.failed = (f"not characterized at {self.corner.name}: its RESET_B / DC pulses "
                                f"do not swing 10-90 % on (almost) any point of the grid")
                    continue
                gs, gl = g[:ns], g[:nl]
                r.dynamic.grid = (gs, gl)
                for o in ("RESET_B", "DC"):
                    arc = Arc(cell, "CLK", o, (), "non_unate", "", "combinational", ("rise", "fall"))
                    r.arcs.append(arc)
                    tab = {"_grid": (gs, gl)}
                    for e in ("rise", "fall"):
                        tab[f"cell_{e}"] = [[self.meas[(d, si, li)][(o, e)]["delay"] for li in gl]
                                            for si in gs]
                        tab[f"{e}_transition"] = [[self.meas[(d, si, li)][(o, e)]["tran"] for li in gl]
                                                  for si in gs]
                        tab[f"{e}_power"] = [[self.meas[(d, si, li)][(o, f"power_{e}")] for li in gl]
                                             for si in gs]
                    r.tables[arc] = tab

    def _worse_history(self, r, tab, early_delay, d_late, e):
        """The DC -> Z tables as the larger of the two A histories at every point (each table
        on its own), and the cell's comment saying which history that was."""
        n = 7
        late = {f"cell_{e}": "delay", f"{e}_transition": "tran", f"{e}_power": "energy"}
        out = {}
        for name, q in late.items():
            other = [[self.meas[(d_late, si, li)][e][q] for li in range(n)] for si in range(n)]
            out[name] = [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(tab[name], other)]
        ld = np.array([[self.meas[(d_late, si, li)][e]["delay"] for li in range(n)] for si in range(n)])
        ed = np.array(early_delay)
        faster = 1 - ld / ed                      # how much shorter history (2) is
        n_early = int(np.sum(ed >= ld))
        r.dynamic.notes.append(
            f"DC -> Z history: each table takes, point by point, the larger of two histories of "
            f"the foot node F: (1) A high through the precharge (F charged to its DC level), (2) A "
            f"rising {HISTORY_LEAD} S before DC (F charged only from N). cell_{e}: (1) the larger "
            f"at {n_early} of {n * n} points, (2) {np.min(faster):.1%} to {np.max(faster):.1%} "
            f"shorter.")
        return out


def largest_rectangle(valid) -> tuple[int, int]:
    """(rows, cols) of the largest all-valid rectangle anchored at [0, 0] (ties: more rows)."""
    best, n1, n2 = (0, 0), valid.shape[0], valid.shape[1]
    for i in range(1, n1 + 1):
        for j in range(1, n2 + 1):
            if valid[:i, :j].all() and i * j >= best[0] * best[1]:
                best = (i, j)
    return best


class DynamicInfo:
    def __init__(self, fam):
        self.fam = fam
        self.grid = None       # pulse generator: (slews, loads) of the valid sub-grid
        self.notes = []        # the cell's Liberty comments (the history an arc assumes)

    def summary(self):
        return f"dynamic ({self.fam})"

    def cell_attributes(self):
        return [f"/* {n} */" for n in self.notes] + ["dont_use : true;"]

    def input_attributes(self, pin):
        return ["clock : true;"] if pin in ("DC", "CLK") else []


def add_duts(bench, corner, cells, ports, specs) -> DynamicSet:
    ds = DynamicSet(corner)
    for c in cells:
        ds.add(bench, c, specs[c], ports[c])
    return ds


# --------------------------------------------------------------------------- keeper-state leakage
KEEP_SPAN = 20000    # S: length of the keeper-state leakage transient (1.8 V tt: 5 us, 0.5 V
#                      tt: 300 us; at 0.5 V node N creeps up to VDD over tens of us)
KEEP_SETTLED = 0.01  # the last two tenths of that transient agree within this (relative)


def keep_leakage(corner, cells, netlist_dir, work) -> dict:
    """Leakage power (W) of each DOR4 in its keeper state (RESET_B and DC high, inputs low, N kept
    high, Z low), from one transient of its own: the state is not a well-defined op (the weak
    keeper of dor4wk is bistable) and the Liberty transients are a few S long, while the supply
    current after the DC edge takes ~20 ns at 1.8 V to reach its leakage level (dor4fb_1 tt: the
    few-S window gave -8 nW, the settled value is +0.12 nW).  Reset is released and DC raised
    at the start; the mean current over the last tenth is the leakage, and it must agree with the
    tenth before it (else the transient was not long enough: an error, not a number)."""
    from .bench import Bench
    from .liberty import add_cell_subckts
    vdd, s = corner.vdd, corner.s * 1e-9
    # Gear integration: the trapezoidal rule leaves the supply current ringing +-70 nA around a
    # ~50 pA mean for hundreds of ns after the DC edge (seen at tt 1.8 V)
    bench = Bench(corner.model, vdd, corner.temp, title=f"racmp DOR4 keeper leakage {corner.name}",
                  options="method=gear")
    ports = add_cell_subckts(bench, cells, netlist_dir)
    rb_up, dc_up, ramp = 0.05 * s, 1.05 * s + SETUP_SLEW * s, SETUP_SLEW * s / 0.8
    tstop = KEEP_SPAN * s
    for k, c in enumerate(cells):
        d = f"q{k}"
        bench.inst(d, c, dut_nodes(d, ports[c], {q: 0 for q in DOR4_DATA}))
        bench.ammeter(f"p{d}", "vdd", node(d, "vp"))
        bench.source(f"s{d}_RESET_B", node(d, "RESET_B"),
                     lambda p: _wave(vdd, 0, [(rb_up, ramp, 1)], p["tstop"]))
        bench.source(f"s{d}_DC", node(d, "DC"),
                     lambda p: _wave(vdd, 0, [(dc_up, ramp, 1)], p["tstop"]))
        bench.cap(f"l{d}_Z", node(d, "Z"), C_UNIT * drive(c))
        bench.save(f"v({node(d, 'Z')})")
    point = {"tstop": tstop, "tstep": tstop / 2000, "tmax": tstop / 2000}
    _, (raw,), _ = bench.run(work, [point])
    t = raw["time"]
    out = {}
    for k, c in enumerate(cells):
        ip, z = raw[f"i(vpq{k})"], raw[f"v({node(f'q{k}', 'Z')})"]
        last = mean_current(t, ip, 0.9 * tstop, tstop)
        before = mean_current(t, ip, 0.8 * tstop, 0.9 * tstop)
        if float(z[-1]) > SETTLE_TOL * vdd:
            raise RuntimeError(f"{c} at {corner.name}: Z = {float(z[-1]):.3g} V in the keeper state "
                               f"(inputs low), not held low: the keeper lost N")
        if abs(last - before) > KEEP_SETTLED * max(abs(last), abs(before)):
            raise RuntimeError(f"{c} at {corner.name}: keeper-state supply current not settled after "
                               f"{tstop * 1e9:.4g} ns ({before:.4g} A then {last:.4g} A); "
                               f"lengthen racmp.char.dynamic.KEEP_SPAN")
        out[c] = last * vdd
    return out
