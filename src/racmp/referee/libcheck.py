"""Re-simulation of every entry of a Liberty file on the extracted netlists.

For one library (one corner: the process, voltage and temperature it states) the referee builds
ONE ngspice deck with

  * per timing arc (timing group) three copies of the cell ("probes"): at a grid point of the
    arc's tables (the index pair varies from arc to arc so that the arcs together visit the whole
    grid), at an off-grid point (geometric mean of two neighbouring index values on both axes)
    and at the grid centre (pin capacitance, which the library states at its grid centre); each
    probe has its own supply source, its own input sources and its own load;
  * per output pin one "limit" probe, in a session of its own: the arc and edge whose transition
    table is the worst at (the largest table slew, max_capacitance), simulated there, against the
    pin's max_transition (the same rule is checked on the tables alone by `limit_rows`);
  * per cell one more copy with DC input sources for the operating points: every input state
    (leakage per `when`, cell_leakage_power, the simulated truth table, which gives `function`,
    related_pin and timing_sense of the static cells);

and in its .control block the operating points (`alter`, `op`) and ONE transient in which every
probe runs its own stimulus.  Everything is measured by ngspice `meas`.

Stimulus and measurement (the library header's conventions, read from the file):
  * an input edge is a linear ramp from 0 to VDD whose slew_lower..slew_upper part lasts the
    table's input transition (x slew_derate_from_library);
  * delay: input crossing at input_threshold_pct_* to the LAST output crossing of
    output_threshold_pct_* in the edge's window; transition: LAST crossings of the slew
    thresholds; the output edge (rise/fall) is what the output did in the window, found from its
    level at both ends, NOT the library's timing_sense (so a flipped sense or swapped tables
    show up);
  * internal energy of an edge: VDD x the supply charge over a window of K_WINDOW x (the table's
    delay + transition) after the input edge, minus the leakage charge over the window (the
    operating-point current of the state the window ends in; for a dynamic cell the mean current
    over the window's last tenth); a rising output also has C_load VDD^2 removed (the energy
    stored in the load; the header's convention).  The window is long enough when the energy over
    its first half agrees within power_window_settled_frac (spec/limits.toml); otherwise the probe
    runs again with windows STRETCH x longer, and after ROUNDS runs it is reported as not settled;
  * pin capacitance: input source charge over the edge's window / VDD, at the grid centre, mean
    over the arcs of the pin (rise_capacitance: rising input edge);
  * leakage: VDD x the supply current of the operating point of each `when` state.

Dynamic cells are recognised by their pins: a DOR4 (A B C D DC RESET_B -> Z) and the pulse
generator (CLK -> DC RESET_B).  Their stimuli follow the cells' documented operation: DOR4 reset
(RESET_B low) precharges, DC high evaluates, a data input high pulls the output Z high, which is
held until RESET_B falls; the DC->Z arc is measured with two histories of input A (high from
the start, and raised shortly before DC) and the library must hold the worse one.  The pulse
generator's outputs are timed from the rising CLK edge (RESET_B falls and rises, DC rises and
falls), its internal energy split equally over its two outputs (rise: CLK-high phase minus the
two loads' C VDD^2; fall: CLK-low phase), as the library's cells document.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import libread as L
from . import spice as S
from .rows import ROOT, Row, limits

# CI's reduced set: one cell of every family and drive style (static single- and multi-stage,
# XOR with two senses per pin, Schmitt, both DOR4 keepers, pulse generator, ties, tap, fill);
# `make referee` simulates every cell
CI_CELLS = ("racmp__inv_1", "racmp__buf_2", "racmp__xor2_1", "racmp__or4_1", "racmp__stnand2_1",
            "racmp__dor4fb_1", "racmp__dor4wk_1", "racmp__pgen_1", "racmp__tiehi_1",
            "racmp__tielo_1", "racmp__tap_1", "racmp__fill_1")

K_WINDOW = 25          # window = K x (delay + transition) of the table at the probe's point
# Internal nodes can settle long after the output: xor2_2 at tt 1.8 V (A rising, B high, 1 fF)
# still draws 2.5x its leakage 5 ns after a 0.1 ns edge and reaches it only after ~50 ns (the
# subthreshold currents that finish charging its internal nodes).  A probe whose edge energy is
# not settled is run again in a new session with its windows STRETCH x longer, up to ROUNDS runs.
STRETCH = 8
ROUNDS = 3
SETUP_FRACTION = 0.2   # set-up edges (reset release, DC pulse) use this x the largest table slew
LOGIC_HI, LOGIC_LO = 0.9, 0.1   # op output levels read as 1 / 0
DOR4_PINS = {"A", "B", "C", "D", "DC", "RESET_B"}
SUPPLY_PINS = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}


# --------------------------------------------------------------------------- the library as read

@dataclass
class Arc:
    cell: str
    out: str
    pin: str
    when: dict
    when_text: str
    sense: str
    ttype: str
    tables: dict          # cell_rise, cell_fall, rise_transition, fall_transition -> Lut
    power: dict = field(default_factory=dict)   # rise_power, fall_power -> Lut
    index: int = 0        # arc number in the library (sets its probe points)

    @property
    def label(self) -> str:
        w = f" when {self.when_text}" if self.when_text else ""
        return f"{self.cell} {self.pin}->{self.out}{w}"


@dataclass
class Cell:
    name: str
    node: L.Node
    inputs: list
    outputs: list
    functions: dict
    arcs: list
    leak: list            # [(when_text, {pin: v}, value nW)]
    family: str           # static | tie | dor4 | pgen | physical


@dataclass
class Library:
    path: Path
    node: L.Node
    model: str
    vdd: float
    temp: float
    th: dict              # thresholds (fractions)
    derate: float
    cells: dict
    simulated: tuple = ()   # the cells a simulation covered


def _family(inputs, outputs) -> str:
    if set(inputs) == DOR4_PINS and outputs == ["Z"]:
        return "dor4"
    if inputs == ["CLK"] and set(outputs) == {"DC", "RESET_B"}:
        return "pgen"
    if not inputs and not outputs:
        return "physical"
    if not inputs:
        return "tie"
    return "static"


def load_library(path) -> Library:
    lib = L.read(path)
    name = lib.name
    m = re.match(r"racmp__(tt|ss|ff|sf|fs)_", name)
    if not m:
        raise L.LibertyError(f"{path}: library name {name!r} does not give a process corner "
                             "(expected racmp__<tt|ss|ff|sf|fs>_<temp>_<volt>)")
    th = {k: lib.num(k) / 100 for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall")}
    for unit, want in (("time_unit", "1ns"), ("leakage_power_unit", "1nW")):
        if lib.get(unit) != want:
            raise L.LibertyError(f"{path}: {unit} is {lib.get(unit)}, the referee reads {want}")
    if lib.complex.get("capacitive_load_unit", [("", "")])[0] != ("1", "pf"):
        raise L.LibertyError(f"{path}: capacitive_load_unit is not (1, pf)")
    cells = {}
    k = 0
    for cn in lib.all("cell"):
        pins = cn.all("pin")
        ins = [p.name for p in pins if p.get("direction") == "input"]
        outs = [p.name for p in pins if p.get("direction") == "output"]
        funcs = {p.name: p.get("function") for p in pins if p.get("function") is not None}
        arcs = []
        for p in pins:
            if p.get("direction") != "output":
                continue
            powers = {}
            for ip in p.all("internal_power"):
                powers[(ip.get("related_pin"), ip.get("when", ""))] = {
                    g.kind: L.lut(g, lib) for g in ip.groups if g.kind in ("rise_power", "fall_power")}
            for tg in p.all("timing"):
                when = tg.get("when", "")
                tabs = {g.kind: L.lut(g, lib) for g in tg.groups
                        if g.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                arcs.append(Arc(cn.name, p.name, tg.get("related_pin"), L.condition(when), when,
                                tg.get("timing_sense", ""), tg.get("timing_type", "combinational"),
                                tabs, powers.get((tg.get("related_pin"), when), {}), k))
                k += 1
        leak = [(g.get("when", ""), L.condition(g.get("when", "")), g.num("value"))
                for g in cn.all("leakage_power")]
        cells[cn.name] = Cell(cn.name, cn, ins, outs, funcs, arcs, leak, _family(ins, outs))
    return Library(Path(path), lib, m.group(1), lib.num("nom_voltage"),
                   lib.num("nom_temperature"), th, float(lib.get("slew_derate_from_library", 1)),
                   cells)


# --------------------------------------------------------------------------- probe points

def grid_point(arc: Arc) -> tuple[float, float]:
    t = next(iter(arc.tables.values()))
    nx, ny = len(t.x), len(t.y)
    return t.x[arc.index % nx], t.y[(3 * arc.index + 1) % ny]


def offgrid_point(arc: Arc) -> tuple[float, float]:
    t = next(iter(arc.tables.values()))
    nx, ny = len(t.x), len(t.y)
    i = (arc.index + 2) % (nx - 1)
    j = (2 * arc.index + 1) % (ny - 1)
    return math.sqrt(t.x[i] * t.x[i + 1]), math.sqrt(t.y[j] * t.y[j + 1])


def centre_point(arc: Arc) -> tuple[float, float]:
    t = next(iter(arc.tables.values()))
    return t.x[len(t.x) // 2], t.y[len(t.y) // 2]


# --------------------------------------------------------------------------- probes

@dataclass
class Window:
    """One measured input edge: [a, b] after the edge at a, for output `out`."""
    pin: str
    in_rise: bool
    a: float
    ramp: float
    b: float
    out: str
    which: str = "LAST"          # output crossing counted: LAST, or 1 (first) for pulses
    expect: str = ""             # pulse generator: the output edge expected ('rise'/'fall')
    energy: bool = True          # supply energy over the window is an edge's internal energy
    cv2: float = 0.0             # load energy to remove (J) when the output rose


@dataclass
class Probe:
    name: str
    arc: Arc
    role: str                    # grid | off | centre | limit | late_a / fresh (DOR4 histories)
    slew: float                  # ns
    load: float                  # pF
    waves: dict                  # pin -> PWL points (s, V)
    windows: list
    tstop: float
    res: dict = field(default_factory=dict)
    edge: str = ""               # limit probes: the output edge (rise / fall) they check


def _ramp(lib: Library, slew_ns: float, rise: bool) -> float:
    lo = lib.th["slew_lower_threshold_pct_" + ("rise" if rise else "fall")]
    hi = lib.th["slew_upper_threshold_pct_" + ("rise" if rise else "fall")]
    return slew_ns * 1e-9 * lib.derate / (hi - lo)


def _span(arc: Arc, slew: float, load: float) -> float:
    """Seconds: the longest (delay + transition) the arc's tables give at this point."""
    d = [arc.tables[k](slew, load) for k in ("cell_rise", "cell_fall") if k in arc.tables]
    t = [arc.tables[k](slew, load) for k in ("rise_transition", "fall_transition") if k in arc.tables]
    return max(abs(x) for x in d) * 1e-9 + max(abs(x) for x in t) * 1e-9


def sensitizing(cell: Cell, arc: Arc) -> dict:
    """Levels of the other inputs: the `when`, else the one state in which the function makes
    the output follow the pin."""
    if arc.when:
        return {p: v for p, v in arc.when.items() if p in cell.inputs and p != arc.pin}
    others = [p for p in cell.inputs if p != arc.pin]
    f = cell.functions.get(arc.out)
    for k in range(1 << len(others)):
        st = {p: (k >> i) & 1 for i, p in enumerate(others)}
        if f is None or L.evaluate(f, {**st, arc.pin: 0}) != L.evaluate(f, {**st, arc.pin: 1}):
            return st
    raise L.LibertyError(f"{arc.label}: no state of the other inputs lets {arc.pin} reach {arc.out}")


@dataclass
class Timeline:
    """The instants every probe of one deck shares.  All measured input edges START at t0 (first
    window) and t1 (second window), whatever their slew: the transient then resolves two bursts
    of edges instead of hundreds of scattered ones (the step is set by the fastest edge present)."""
    setup: float       # s: ramp of the set-up edges
    t_rb: float        # DOR4: RESET_B released (precharge ends)
    t_dc: float        # DOR4 data arcs: DC raised (evaluation)
    t0: float
    t1: float
    tstop: float


def needs(lib: Library, arc: Arc, slew: float, load: float, stretch: float) -> tuple[float, float]:
    """(window, largest ramp) a probe of this arc at this point needs."""
    span = _span(arc, slew, load)
    ramp = max(_ramp(lib, slew, True), _ramp(lib, slew, False))
    return K_WINDOW * span * stretch + ramp, ramp


def timeline(lib: Library, plans) -> Timeline:
    """plans: [(arc, slew, load, stretch)] of the probes of one deck."""
    w = max(needs(lib, a, s, c, k)[0] for a, s, c, k in plans)
    r = max(needs(lib, a, s, c, k)[1] for a, s, c, k in plans)
    big = max(max(t.x) for a, _, _, _ in plans for t in a.tables.values())
    setup = _ramp(lib, SETUP_FRACTION * big, True)
    t_rb = setup
    t_dc = t_rb + r + setup
    # DC probes with the late-A history raise A 4 ramps before t0, after DC set-up edges
    t0 = t_dc + setup + 5 * max(r, setup)
    t1 = t0 + w
    return Timeline(setup, t_rb, t_dc, t0, t1, t1 + w)


def make_probe(lib: Library, cell: Cell, arc: Arc, role: str, slew: float, load: float,
               name: str, tl: Timeline) -> Probe:
    vdd = lib.vdd
    cv2 = load * 1e-12 * vdd * vdd
    up, dn = _ramp(lib, slew, True), _ramp(lib, slew, False)
    setup, t0, t1, end = tl.setup, tl.t0, tl.t1, tl.tstop
    fam = cell.family
    waves, windows = {}, []

    def const(p, v):
        waves[p] = [(0.0, v * vdd)]

    def edges(p, start, ev):
        waves[p] = S.ramp_events(start * vdd, [(t, d, lv * vdd) for t, d, lv in ev], end)

    if fam == "static":
        for p in cell.inputs:
            const(p, 0)
        for p, v in sensitizing(cell, arc).items():
            const(p, v)
        edges(arc.pin, 0, [(t0, up, 1), (t1, dn, 0)])
        windows = [Window(arc.pin, True, t0, up, t1, arc.out, cv2=cv2),
                   Window(arc.pin, False, t1, dn, end, arc.out, cv2=cv2)]
    elif fam == "dor4":
        # RESET_B low precharges N (Z low); released at t_rb; DC high evaluates
        for p in cell.inputs:
            const(p, 0)
        if arc.pin in ("A", "B", "C", "D"):
            edges("RESET_B", 0, [(tl.t_rb, setup, 1)])
            edges("DC", 0, [(tl.t_dc, setup, 1)])
            edges(arc.pin, 0, [(t0, up, 1), (t1, dn, 0)])
            # the input's fall is not an arc: Z holds (its fall capacitance is measured)
            windows = [Window(arc.pin, True, t0, up, t1, "Z", cv2=cv2),
                       Window(arc.pin, False, t1, dn, end, "Z", energy=False)]
        elif arc.pin == "DC":
            edges("RESET_B", 0, [(tl.t_rb, setup, 1)])
            if role == "late_a":       # A raised shortly before DC: the foot node's other history
                edges("A", 0, [(t0 - 4 * max(up, setup), setup, 1)])
            else:
                const("A", 1)
            edges("DC", 0, [(t0, up, 1), (t1, dn, 0)])
            # DC falling: Z holds (no arc); measured for the pin's fall capacitance
            windows = [Window("DC", True, t0, up, t1, "Z", cv2=cv2),
                       Window("DC", False, t1, dn, end, "Z", energy=False)]
        elif arc.pin == "RESET_B":
            # reset released at the probe's slew (the pin's rise capacitance); a DC pulse over
            # the first half of the first window raises Z; RESET_B falls at t1 (the arc): Z falls
            const("A", 1)
            if role == "fresh":        # reset right after the detection window closes
                dc_dn = t1 - 4 * max(dn, setup)
            else:                      # reset half a window after it (Z's node has drifted)
                dc_dn = t0 + (t1 - t0) / 2
            edges("DC", 0, [(t0, setup, 1), (dc_dn, setup, 0)])
            edges("RESET_B", 0, [(tl.t_rb, up, 1), (t1, dn, 0)])
            windows = [Window("RESET_B", False, t1, dn, end, "Z", cv2=cv2),
                       Window("RESET_B", True, tl.t_rb, up, t0, "Z", energy=False, expect="none")]
        else:
            raise L.LibertyError(f"{arc.label}: a DOR4 arc from {arc.pin} is not known to the referee")
    elif fam == "pgen":
        # both pulses are over long before CLK falls (the window is many delays long)
        edges("CLK", 0, [(t0, up, 1), (t1, dn, 0)])
        first = "fall" if arc.out == "RESET_B" else "rise"
        second = "rise" if first == "fall" else "fall"
        windows = [Window("CLK", True, t0, up, t1, arc.out, which="1", expect=first,
                          cv2=2 * cv2),
                   Window("CLK", True, t0, up, t1, arc.out, which="1", expect=second,
                          energy=False),
                   Window("CLK", False, t1, dn, end, arc.out, energy=True, expect="none")]
    else:
        raise L.LibertyError(f"{cell.name}: timing arcs on a cell the referee cannot drive")
    return Probe(name, arc, role, slew, load, waves, windows, end)


def add_probe(deck: S.Deck, lib: Library, cell: Cell, pr: Probe, netlist_dir):
    ports = deck.cell(cell.name, netlist_dir)
    d = pr.name
    nodes = []
    for p in ports:
        if p in SUPPLY_PINS:
            nodes.append(f"p_{d}" if SUPPLY_PINS[p] == "p" else "0")
        else:
            nodes.append(f"n_{d}_{p}".lower())
    deck.add(f"Vp_{d} p_{d} 0 {lib.vdd:g}")
    deck.add(f"X{d} {' '.join(nodes)} {cell.name}")
    for p, pts in pr.waves.items():
        pts = pts if pts[-1][0] >= pr.tstop else pts + [(pr.tstop, pts[-1][1])]
        deck.add(f"V{d}_{p} n_{d}_{p.lower()} 0 {S.pwl(pts)}")
    for o in cell.outputs:
        deck.add(f"C{d}_{o} n_{d}_{o.lower()} 0 {pr.load:.6g}p")
    vdd = lib.vdd
    for k, w in enumerate(pr.windows):
        key = (d, k)
        out = f"v(n_{d}_{w.out.lower()})"
        inp = f"v(n_{d}_{w.pin.lower()})"
        tin = lib.th["input_threshold_pct_" + ("rise" if w.in_rise else "fall")] * vdd
        deck.when(key + ("tin",), inp, tin, "rise" if w.in_rise else "fall", w.a, w.a + w.ramp * 1.01,
                  which="1")
        deck.find_at(key + ("v0",), out, w.a)
        deck.find_at(key + ("v1",), out, w.b)
        for edge in ("rise", "fall"):
            lvl50 = lib.th[f"output_threshold_pct_{edge}"] * vdd
            lo = lib.th[f"slew_lower_threshold_pct_{edge}"] * vdd
            hi = lib.th[f"slew_upper_threshold_pct_{edge}"] * vdd
            for tag, lvl in (("t50", lvl50), ("tlo", lo), ("thi", hi)):
                deck.when(key + (edge, tag), out, lvl, edge, w.a, w.b, which=w.which)
        if w.energy:
            n = w.b - w.a
            deck.integ(key + ("q",), f"i(vp_{d})", w.a, w.b)
            deck.extreme(key + ("itail",), f"i(vp_{d})", "avg", w.b - 0.1 * n, w.b)
            deck.integ(key + ("qh",), f"i(vp_{d})", w.a, w.a + 0.5 * n)
            deck.extreme(key + ("itailh",), f"i(vp_{d})", "avg", w.a + 0.4 * n, w.a + 0.5 * n)
        deck.integ(key + ("qin",), f"i(v{d}_{w.pin.lower()})", w.a, w.b)


def measure_probe(lib: Library, pr: Probe, res: dict, leak_after=None) -> list[dict]:
    """One record per window: output edge, delay, transition, energy, input charge (SI units).
    `leak_after(window)`: the supply current (A, into the cell) of the state the window ends in,
    from an operating point; None: the mean current over the window's last tenth is used (a
    dynamic cell's state after an edge has no operating point of its own)."""
    vdd = lib.vdd
    out = []
    for k, w in enumerate(pr.windows):
        g = lambda *tag: res.get((pr.name, k) + tag, math.nan)   # noqa: E731
        v0, v1 = g("v0"), g("v1")
        if w.expect in ("rise", "fall", "none"):
            edge = w.expect
        elif v0 <= LOGIC_LO * vdd and v1 >= LOGIC_HI * vdd:
            edge = "rise"
        elif v0 >= LOGIC_HI * vdd and v1 <= LOGIC_LO * vdd:
            edge = "fall"
        else:
            edge = "none"
        r = {"window": k, "in_rise": w.in_rise, "edge": edge, "v0": v0, "v1": v1,
             "delay": math.nan, "tran": math.nan, "energy": math.nan, "settled": True,
             "qin": abs(g("qin"))}
        if edge in ("rise", "fall"):
            r["delay"] = g(edge, "t50") - g("tin")
            r["tran"] = abs(g(edge, "thi") - g(edge, "tlo"))
        if w.energy:
            n = w.b - w.a
            i_end = leak_after(w) if leak_after else None
            if i_end is not None and math.isfinite(i_end):
                # the supply delivers -i(Vp): energy = VDD x (charge - leakage charge)
                e = -vdd * g("q") - vdd * i_end * n
                eh = -vdd * g("qh") - vdd * i_end * 0.5 * n
            else:
                e = -vdd * (g("q") - g("itail") * n)
                eh = -vdd * (g("qh") - g("itailh") * 0.5 * n)
            if edge == "rise" or (lib.cells[pr.arc.cell].family == "pgen" and w.in_rise):
                e -= w.cv2
                eh -= w.cv2
            r["energy"] = e
            scale = max(abs(e), w.cv2 or abs(e), 1e-21)
            r["settled"] = abs(e - eh) <= limits("liberty")["power_window_settled_frac"] * scale
        out.append(r)
    return out


# --------------------------------------------------------------------------- operating points

@dataclass
class OpPlan:
    cell: Cell
    dut: str
    states: list          # [{pin: v}] in the order of the op runs (cycled to the longest list)
    nodeset: dict         # output -> level (keeper states of a DOR4)


def op_states(cell: Cell) -> tuple[list, dict]:
    if cell.family in ("static", "tie"):
        n = len(cell.inputs)
        return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(cell.inputs)}
                for k in range(1 << n)], {}
    if cell.family == "pgen":
        return [{"CLK": 0}, {"CLK": 1}], {}
    if cell.family == "dor4":
        states, ns = [], {}
        for when, cond, _ in cell.leak:
            states.append({p: v for p, v in cond.items() if p in cell.inputs})
            ns.update({p: v for p, v in cond.items() if p in cell.outputs})
        return states, ns
    return [], {}


def _held(cell: Cell, st: dict) -> bool:
    """A DOR4 state evaluated with its output held by the keeper (RESET_B and DC high): a
    bistable node whose operating point a plain `op` may find on either branch."""
    return cell.family == "dor4" and st.get("RESET_B") == 1 and st.get("DC") == 1


def add_ops(deck: S.Deck, lib: Library, cells: list, netlist_dir) -> list[OpPlan]:
    """Every input state as an operating point; a DOR4 state held by its keeper as the end of a
    DC sweep of RESET_B from 0 (precharge, N forced high) to VDD with DC high: the sweep follows
    the precharged branch by continuation, which is the state the cell is in after a reset."""
    plans = []
    for cell in cells:
        if cell.family == "physical":
            continue
        states, ns = op_states(cell)
        d = "k" + cell.name.split("__")[-1]
        ports = deck.cell(cell.name, netlist_dir)
        nodes = [(f"p_{d}" if SUPPLY_PINS[p] == "p" else "0") if p in SUPPLY_PINS
                 else f"n_{d}_{p}".lower() for p in ports]
        deck.add(f"Vp_{d} p_{d} 0 {lib.vdd:g}")
        deck.add(f"X{d} {' '.join(nodes)} {cell.name}")
        for p in cell.inputs:
            deck.add(f"V{d}_{p} n_{d}_{p.lower()} 0 0")
        plans.append(OpPlan(cell, d, states, ns))
    vdd = lib.vdd

    def set_state(p, st):
        for pin in p.cell.inputs:
            deck.control.append(f"alter V{p.dut}_{pin.lower()} dc={st.get(pin, 0) * vdd:g}")

    def read(p, k, dc=False):
        vecs = [("i", f"i(vp_{p.dut})")] + [(o, f"v(n_{p.dut}_{o.lower()})") for o in p.cell.outputs]
        for tag, vec in vecs:
            if dc:
                deck.dc_at((p.dut, k, tag), vec, vdd)
            else:
                deck.echo((p.dut, k, tag), vec)

    plain = {id(p): [(k, st) for k, st in enumerate(p.states or [{}]) if not _held(p.cell, st)]
             for p in plans}
    nmax = max([len(v) for v in plain.values()] or [0])
    for n in range(nmax):
        for p in plans:
            lst = plain[id(p)]
            if lst:
                set_state(p, lst[n % len(lst)][1])
        deck.control.append("op")
        for p in plans:
            if n < len(plain[id(p)]):
                read(p, plain[id(p)][n][0])
    for p in plans:
        for k, st in enumerate(p.states):
            if _held(p.cell, st):
                set_state(p, st)
                deck.control.append(f"dc V{p.dut}_reset_b 0 {vdd:g} {vdd / 50:g}")
                read(p, k, dc=True)
    return plans


# --------------------------------------------------------------------------- the run

@dataclass
class Simulated:
    lib: Library
    probes: list
    records: dict          # probe name -> [window records]
    ops: dict              # cell -> [(state, I (A), {out: V})]
    errors: list


def simulate_cell(lib: Library, cell: Cell, *, netlist_dir, work, roles) -> tuple:
    """One cell of one library in its own ngspice session(s): its operating points and one
    transient with all its probes (plus sessions with stretched windows for the probes whose
    edge energy had not settled).  Returns (probes, records, op rows)."""
    wanted = []             # (arc, role, slew, load, name)
    for arc in cell.arcs:
        pts = {"grid": grid_point(arc), "off": offgrid_point(arc), "centre": centre_point(arc)}
        for role in (r for r in roles if r != "limit"):
            s, c = pts[role]
            wanted.append((arc, role, s, c, f"a{arc.index}{role[0]}"))
        if cell.family == "dor4" and arc.pin == "DC":
            s, c = pts["grid"]
            wanted.append((arc, "late_a", s, c, f"a{arc.index}h"))
        if cell.family == "dor4" and arc.pin == "RESET_B":
            s, c = pts["grid"]
            wanted.append((arc, "fresh", s, c, f"a{arc.index}h"))
    records: dict = {}
    ops: list = []
    probes: list = []
    pending = wanted
    for rnd in range(ROUNDS):
        if rnd and not pending:
            break
        deck = S.Deck(lib.model, lib.temp,
                      f"racmp referee {lib.node.name} {cell.name}" + (f" round {rnd}" if rnd else ""))
        plans = add_ops(deck, lib, [cell], netlist_dir) if rnd == 0 else []
        built = []
        if pending:
            tl = timeline(lib, [(a, s, c, STRETCH ** rnd) for a, _, s, c, _ in pending])
            built = [make_probe(lib, cell, a, role, s, c, nm, tl) for a, role, s, c, nm in pending]
            tstop = tl.tstop * 1.001
            deck.tran(tstop / 4000, tstop, tstop / 2000)
        for pr in built:
            add_probe(deck, lib, cell, pr, netlist_dir)
        if not plans and not built:
            break
        res = deck.run(Path(work) / lib.node.name / cell.name / f"round{rnd}")
        for p in plans:
            for k, st in enumerate(p.states or [{}]):
                i = res.get((p.dut, k, "i"), math.nan)
                ops.append((st, -i, {o: res.get((p.dut, k, o), math.nan) for o in cell.outputs}))
        table = {tuple(sorted(st.items())): i for st, i, _ in ops}
        for pr in built:
            leak_after = None
            if cell.family == "static":
                side = sensitizing(cell, pr.arc)

                def leak_after(w, side=side, pin=pr.arc.pin):
                    return table.get(tuple(sorted({**side, pin: 1 if w.in_rise else 0}.items())))
            records[pr.name] = [dict(r, stretch=STRETCH ** rnd)
                                for r in measure_probe(lib, pr, res, leak_after)]
        probes = [p for p in probes if p.name not in {q.name for q in built}] + built
        pending = [(pr.arc, pr.role, pr.slew, pr.load, pr.name) for pr in built
                   if pr.role == "grid" and not all(r["settled"] for r in records[pr.name])]
    if "limit" in roles:
        probes, records = _simulate_limits(lib, cell, netlist_dir, work, probes, records)
    return probes, records, ops


def limit_point(cell: Cell, out: str):
    """(arc, edge, slew, load) of the `limit` probe of output pin `out`: the arc and output edge
    whose transition table is the worst at (its largest slew, the pin's max_capacitance), as the
    consistency row of the pin reads it; None when the pin states no usable max_capacitance or has
    no transition table (its limit rows fail without a simulation)."""
    cap, _ = _number(cell.node.one("pin", out), "max_capacitance")
    if cap is None or cap <= 0:
        return None
    best = None
    for a in cell.arcs:
        if a.out != out:
            continue
        for k in ("rise_transition", "fall_transition"):
            t = a.tables.get(k)
            v = t(max(t.x), cap) if t is not None else math.nan
            if math.isfinite(v) and (best is None or v > best[0]):
                best = (v, a, k.split("_")[0], max(t.x))
    return None if best is None else (best[1], best[2], best[3], cap)


def _simulate_limits(lib: Library, cell: Cell, netlist_dir, work, probes, records):
    """One session of its own for the cell's `limit` probes (one per output pin, at the largest
    table slew and max_capacitance: the slowest point of the pin, whose long windows would
    otherwise set the time step of every other probe)."""
    pts = [pt for o in cell.outputs if (pt := limit_point(cell, o)) is not None]
    if not pts:
        return probes, records
    deck = S.Deck(lib.model, lib.temp, f"racmp referee {lib.node.name} {cell.name} limits")
    tl = timeline(lib, [(a, s, c, 1) for a, _, s, c in pts])
    tstop = tl.tstop * 1.001
    deck.tran(tstop / 4000, tstop, tstop / 2000)      # before the meas lines that read it
    built = []
    for a, edge, s, c in pts:
        pr = make_probe(lib, cell, a, "limit", s, c, f"a{a.index}l", tl)
        pr.edge = edge
        built.append(pr)
        add_probe(deck, lib, cell, pr, netlist_dir)
    res = deck.run(Path(work) / lib.node.name / cell.name / "limits")
    for pr in built:
        records[pr.name] = measure_probe(lib, pr, res)
    return probes + built, records


def simulate(lib_path, *, netlist_dir=ROOT / "build/ext", work=ROOT / "build/referee/lib",
             cells: list | None = None, roles=("grid", "off", "centre", "limit"),
             jobs: int = 1) -> Simulated:
    """Every cell of the library (or `cells`), one ngspice session per cell (models loaded once
    in it), `jobs` sessions at a time.  One deck per cell rather than one per library: in a
    single transient every probe takes the time step of every other probe's edges, so the work
    grows with the square of the number of probes (measured: 6 cells 44 s, 27 cells > 10 min)."""
    from concurrent.futures import ThreadPoolExecutor
    lib = load_library(lib_path)
    chosen = [c for n, c in sorted(lib.cells.items())
              if (cells is None or n in cells) and c.family != "physical"]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        outs = list(ex.map(lambda c: simulate_cell(lib, c, netlist_dir=netlist_dir, work=work,
                                                   roles=roles), chosen))
    probes, records, ops = [], {}, {}
    for c in (c for n, c in sorted(lib.cells.items())
              if (cells is None or n in cells) and c.family == "physical"):
        # a cell without logic (tap, fill): no device may be extracted, so no supply current
        _, text = S.extracted(c.name, netlist_dir)
        devices = [ln for ln in text.splitlines()[1:] if ln[:1].upper() in "XMQDJ"]
        ops[c.name] = [({}, 0.0 if not devices else math.nan, {})]
    for c, (p, r, o) in zip(chosen, outs):
        probes += p
        records.update(r)
        ops[c.name] = o
    lib.simulated = tuple(c for c, cell in sorted(lib.cells.items())
                          if cells is None or c in cells)
    return Simulated(lib, probes, records, ops, [])


# --------------------------------------------------------------------------- comparison

def _lib_rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def compare(sim: Simulated, lib_path=None, tol: dict | None = None) -> list[Row]:
    """Rows for every entry of the library at `lib_path` (default: the simulated one; a damaged
    copy is compared against the same simulation)."""
    tol = tol or limits("liberty")
    lib = load_library(lib_path) if lib_path else sim.lib
    rep = _lib_rel(lib.path)
    vdd = lib.vdd
    rows: list[Row] = []
    by_arc: dict = {}
    for pr in sim.probes:
        by_arc.setdefault(pr.arc.index, []).append(pr)

    def row(entry, stated, measured, unit, t, absolute=False, note="", ok=None):
        rows.append(Row(rep, entry, stated, measured, unit, t, absolute, note, ok))

    for cname, cell in sorted(lib.cells.items()):
        if cname not in sim.lib.simulated and cname in sim.lib.cells:
            continue                 # a reduced run: this cell was left out on purpose
        scell = sim.lib.cells.get(cname)
        if scell is None:
            row(f"{cname}: cell", math.nan, math.nan, "", 0, note="not simulated", ok=False)
            continue
        # ---- timing, power, capacitance (arcs matched by their position in the simulated lib)
        caps: dict = {}
        for arc, sarc in zip(cell.arcs, scell.arcs):
            if (arc.pin, arc.out, arc.when_text) != (sarc.pin, sarc.out, sarc.when_text):
                row(f"{arc.label}: arc", math.nan, math.nan, "", 0,
                    note=f"arc order differs from the simulated library ({sarc.label})", ok=False)
                continue
            hist_delay = None
            for pr in by_arc.get(sarc.index, []):
                recs = sim.records[pr.name]
                at = f"@ ({pr.slew:.4g} ns, {pr.load:.4g} pF)"
                if pr.role == "limit":
                    _limit_probe_row(row, lib, cell, arc, pr, recs, tol)
                    continue
                if pr.role in ("late_a", "fresh"):
                    hist_delay = recs[0]
                    continue
                for r in recs:
                    if pr.role == "centre" and cell.family != "pgen":
                        caps.setdefault(arc.pin, {"rise": [], "fall": []})[
                            "rise" if r["in_rise"] else "fall"].append(r["qin"] / vdd * 1e12)
                    if r["edge"] not in ("rise", "fall"):
                        continue
                    e = r["edge"]
                    history = (cell.family == "dor4" and arc.pin in ("DC", "RESET_B")
                               and pr.role == "grid" and r["window"] == 0)
                    if pr.role in ("grid", "off") and not history:
                        t = tol["timing_grid_rel"] if pr.role == "grid" else tol["timing_offgrid_rel"]
                        for kind, val in ((f"cell_{e}", r["delay"]), (f"{e}_transition", r["tran"])):
                            if kind not in arc.tables:
                                row(f"{arc.label} {kind} {at}", math.nan, val * 1e9, "ns", t,
                                    note=f"the output {e}s here but the library has no {kind}",
                                    ok=False)
                                continue
                            stated = arc.tables[kind](pr.slew, pr.load)
                            floor = tol["delay_floor_of_transition"] * r["tran"] * 1e9
                            if kind.startswith("cell_") and abs(val * 1e9) < floor:
                                row(f"{arc.label} {kind} {at}", stated, val * 1e9, "ns", t * floor,
                                    absolute=True, note=f"{pr.role}; small: against the "
                                    f"transition {r['tran'] * 1e9:.4g} ns")
                            else:
                                row(f"{arc.label} {kind} {at}", stated, val * 1e9, "ns", t,
                                    note=pr.role)
                    if pr.role == "grid" and math.isfinite(r["energy"]):
                        kind = f"{e}_power" if cell.family != "pgen" else None
                        if kind:
                            _power_row(row, arc, kind, pr, r, tol, vdd)
                if cell.family == "pgen" and pr.role == "grid":
                    up = next(r for r in recs if r["window"] == 0)
                    dn = next(r for r in recs if r["window"] == 2)
                    for kind, r in (("rise_power", up), ("fall_power", dn)):
                        r2 = dict(r, energy=r["energy"] / 2, edge=kind.split("_")[0])
                        _power_row(row, arc, kind, pr, r2, tol, vdd)
                if cell.family == "pgen" and pr.role == "centre":
                    caps.setdefault("CLK", {"rise": [], "fall": []})
                    caps["CLK"]["rise"].append(recs[0]["qin"] / vdd * 1e12)
                    caps["CLK"]["fall"].append(recs[2]["qin"] / vdd * 1e12)
            if hist_delay is not None:
                g = next(pr for pr in by_arc[sarc.index] if pr.role == "grid")
                base = sim.records[g.name][0]
                e = "rise" if arc.pin == "DC" else "fall"
                hist = ("A high from the start / raised shortly before DC" if arc.pin == "DC" else
                        "reset half a window after the detection / right after it")
                for kind, q in ((f"cell_{e}", "delay"), (f"{e}_transition", "tran")):
                    if kind not in arc.tables:
                        continue
                    a_, b_ = base[q], hist_delay[q]
                    row(f"{arc.label} {kind} @ ({g.slew:.4g} ns, {g.load:.4g} pF), the worse of "
                        f"two histories ({hist}: {a_ * 1e9:.4g} / {b_ * 1e9:.4g} ns)",
                        arc.tables[kind](g.slew, g.load), max(a_, b_) * 1e9, "ns",
                        tol["timing_grid_rel"], note="grid; history")
            _sense_rows(row, cell, arc, by_arc.get(sarc.index, []), sim)
        for pin, d in caps.items():
            pn = cell.node.one("pin", pin)
            for kind, vals in (("rise_capacitance", d["rise"]), ("fall_capacitance", d["fall"])):
                if not vals:
                    continue
                m = sum(vals) / len(vals)
                if pn.get(kind) is None:
                    row(f"{cname} pin {pin} {kind}", math.nan, m, "pF", 0, note="not in the library",
                        ok=False)
                    continue
                row(f"{cname} pin {pin} {kind}", pn.num(kind), m, "pF", tol["capacitance_rel"])
            if d["rise"] and d["fall"] and pn.get("capacitance") is not None:
                m = (sum(d["rise"]) / len(d["rise"]) + sum(d["fall"]) / len(d["fall"])) / 2
                row(f"{cname} pin {pin} capacitance", pn.num("capacitance"), m, "pF",
                    tol["capacitance_rel"])
        for pin in cell.inputs:
            if pin not in caps and cell.arcs:
                row(f"{cname} pin {pin} capacitance", math.nan, math.nan, "pF", 0,
                    note="no arc from this pin was simulated", ok=False)
        # ---- leakage, function, related pins
        _op_rows(row, cell, sim, tol, vdd)
        _limit_rows(row, lib, cell, tol)
    return rows


def _power_row(row, arc, kind, pr, r, tol, vdd):
    at = f"@ ({pr.slew:.4g} ns, {pr.load:.4g} pF)"
    if kind not in arc.power:
        row(f"{arc.label} {kind} {at}", math.nan, r["energy"] * 1e12, "pJ", 0,
            note="no internal_power table for this edge", ok=False)
        return
    stated = arc.power[kind](pr.slew, pr.load)
    meas = r["energy"] * 1e12
    k = r.get("stretch", 1)
    longer = f"; window x{k}" if k > 1 else ""
    floor = tol["power_floor_of_cv2"] * pr.load * vdd * vdd       # pF V^2 = pJ
    if not r["settled"]:
        row(f"{arc.label} {kind} {at}", stated, meas, "pJ", 0,
            note="referee window too short (supply current not settled" + longer + ")", ok=False)
    elif abs(meas) < floor / tol["power_rel"] and abs(stated) < floor / tol["power_rel"]:
        row(f"{arc.label} {kind} {at}", stated, meas, "pJ", floor, absolute=True,
            note=f"small: within {tol['power_floor_of_cv2']:.0%} of C VDD^2{longer}")
    else:
        row(f"{arc.label} {kind} {at}", stated, meas, "pJ", tol["power_rel"], note=longer[2:])


def _sense_rows(row, cell, arc, probes, sim):
    """timing_sense from the simulated response of the grid probe."""
    g = next((pr for pr in probes if pr.role == "grid"), None)
    if g is None:
        return
    recs = sim.records[g.name]
    if cell.family == "pgen":
        edges = {r["edge"] for r in recs[:2]}
        seen = "non_unate" if edges == {"rise", "fall"} else "(one edge only)"
    else:
        r = recs[0]
        seen = {("rise", True): "positive_unate", ("fall", True): "negative_unate"}.get(
            (r["edge"], r["in_rise"]), f"(no output edge: {r['v0']:.3g} V -> {r['v1']:.3g} V)")
        if cell.family == "static" and len(recs) > 1:
            r2 = recs[1]
            back = {"fall": "positive_unate", "rise": "negative_unate"}.get(r2["edge"], "(none)")
            if back != seen:
                seen = f"{seen} / {back} on the falling input"
        if cell.family == "dor4" and arc.pin == "RESET_B":
            seen = "positive_unate" if r["edge"] == "fall" else f"(Z {r['edge']})"
    stated = arc.sense or ("(none)" if arc.ttype != "combinational" else "")
    if arc.ttype == "rising_edge":
        ok = recs[0]["edge"] == "rise"
        row(f"{arc.label} timing_type rising_edge: output rises on the rising {arc.pin}",
            math.nan, math.nan, "", 0, note=f"simulated: Z {recs[0]['edge']}", ok=ok)
        return
    row(f"{arc.label} timing_sense {stated}", math.nan, math.nan, "", 0,
        note=f"simulated: {seen}", ok=stated == seen)


def _op_rows(row, cell, sim, tol, vdd):
    cname = cell.name
    ops = sim.ops.get(cname)
    if cell.family == "physical":
        if ops:
            st = cell.node.get("cell_leakage_power")
            row(f"{cname} cell_leakage_power (no device in the extracted netlist)",
                float(st) if st is not None else math.nan, ops[0][1] * vdd * 1e9, "nW",
                tol["leakage_floor_nw"], absolute=True,
                note="" if math.isfinite(ops[0][1]) else "devices extracted from a tap/fill cell")
        return
    if ops is None:
        row(f"{cname} leakage", math.nan, math.nan, "nW", 0, note="not simulated", ok=False)
        return
    floor = tol["leakage_floor_nw"]
    by_state = {tuple(sorted(st.items())): (i, outs) for st, i, outs in ops}
    # leakage per `when`
    leaks = []
    for when, cond, val in cell.leak:
        st = tuple(sorted((p, v) for p, v in cond.items() if p in cell.inputs))
        if st not in by_state:
            row(f"{cname} leakage_power when {when or '(always)'}", val, math.nan, "nW", 0,
                note="state not simulated", ok=False)
            continue
        i, outs = by_state[st]
        bad_out = [o for o, v in cond.items() if o in cell.outputs
                   and abs(outs[o] - v * vdd) > LOGIC_LO * vdd]
        m = i * vdd * 1e9
        leaks.append(m)
        if bad_out:
            row(f"{cname} leakage_power when {when}", val, m, "nW", 0,
                note=f"the op did not reach the stated output level ({bad_out})", ok=False)
        elif abs(m) < floor and abs(val) < floor:
            row(f"{cname} leakage_power when {when or '(always)'}", val, m, "nW", floor, absolute=True)
        else:
            row(f"{cname} leakage_power when {when or '(always)'}", val, m, "nW", tol["leakage_rel"])
    # every input state of a static cell has its `when`
    if cell.family == "static":
        stated = {tuple(sorted((p, v) for p, v in c.items() if p in cell.inputs)) for _, c, _ in cell.leak}
        missing = [dict(s) for s in by_state if s not in stated]
        row(f"{cname} leakage_power states cover every input state", math.nan, math.nan, "", 0,
            note=f"missing: {missing}" if missing else "all present", ok=not missing)
    if cell.node.get("cell_leakage_power") is not None and leaks:
        m = sum(leaks) / len(leaks)
        st = cell.node.num("cell_leakage_power")
        if abs(m) < floor and abs(st) < floor:
            row(f"{cname} cell_leakage_power (mean of the states)", st, m, "nW", floor, absolute=True)
        else:
            row(f"{cname} cell_leakage_power (mean of the states)", st, m, "nW", tol["leakage_rel"])
    # function and related pins from the simulated truth table
    if cell.family in ("static", "tie"):
        for o in cell.outputs:
            f = cell.functions.get(o)
            if f is None:
                row(f"{cname} pin {o} function", math.nan, math.nan, "", 0,
                    note="static cell without a function", ok=False)
                continue
            wrong = []
            for st, (i, outs) in by_state.items():
                v = outs[o]
                lvl = 1 if v >= LOGIC_HI * vdd else 0 if v <= LOGIC_LO * vdd else None
                if lvl != L.evaluate(f, dict(st)):
                    wrong.append(f"{dict(st)} -> {v:.3g} V")
            row(f"{cname} pin {o} function \"{f}\" against the simulated truth table",
                math.nan, math.nan, "", 0, note="; ".join(wrong[:4]) or "every state",
                ok=not wrong)
            if cell.family == "static":
                infl = set()
                for st, (i, outs) in by_state.items():
                    d = dict(st)
                    for p in cell.inputs:
                        if d[p] == 0:
                            flip = tuple(sorted({**d, p: 1}.items()))
                            if (outs[o] > vdd / 2) != (by_state[flip][1][o] > vdd / 2):
                                infl.add(p)
                related = {a.pin for a in cell.arcs if a.out == o}
                row(f"{cname} pin {o} related_pin set {sorted(related)}", math.nan, math.nan, "", 0,
                    note=f"simulated: {sorted(infl)}", ok=related == infl)
    elif cell.family in ("dor4", "pgen"):
        for o in cell.outputs:
            f = cell.functions.get(o)
            dont = cell.node.get("dont_use") == "true"
            row(f"{cname} pin {o}: no function, dont_use (a dynamic cell is instantiated by name)",
                math.nan, math.nan, "", 0, note=f"function {f!r}, dont_use {dont}",
                ok=f is None and dont)


def _number(node: L.Node, key: str) -> tuple[float | None, str]:
    """(value, "") of a simple attribute; (None, why) when it is absent or not a finite number."""
    text = node.get(key)
    if text is None:
        return None, f"no {key}"
    try:
        v = float(text)
    except ValueError:
        return None, f"{key} {text!r} is not a number"
    if not math.isfinite(v):
        return None, f"{key} {text!r} is not a finite number"
    return v, ""


def _input_limit_rows(row, cell: Cell):
    """An input pin's max_transition = the largest slew of its tables (no STA extrapolation beyond
    the input transitions that were simulated)."""
    for p in cell.inputs:
        arcs = [a for a in cell.arcs if a.pin == p]
        pn = cell.node.one("pin", p)
        if not arcs or pn.get("max_transition") is None:
            continue
        cover = min(max(t.x) for a in arcs for t in a.tables.values())
        mt, why = _number(pn, "max_transition")
        row(f"{cell.name} pin {p} max_transition = largest slew of its tables",
            math.nan if mt is None else mt, cover, "ns", 1e-6, note=why)


def _arc_name(a: Arc) -> str:
    return f"{a.pin}->{a.out}" + (f" when {a.when_text}" if a.when_text else "")


def _max_transition(lib: Library, pn: L.Node) -> tuple[float | None, str, str]:
    """(value or None, why not, where from) of the max_transition an output pin states: its own
    attribute, else the library's default_max_transition."""
    if pn.get("max_transition") is not None:
        mt, why = _number(pn, "max_transition")
        return mt, why, "the pin's max_transition"
    mt, why = _number(lib.node, "default_max_transition")
    return mt, (f"no max_transition on the pin and {why}" if mt is None else ""), \
        "default_max_transition"


def _limit_probe_row(row, lib: Library, cell: Cell, arc: Arc, pr: Probe, recs: list, tol: dict):
    """The simulated output transition at (largest table slew, max_capacitance), the edge whose
    table is the worst there, against the pin's max_transition: at most x (1 + timing_offgrid_rel)
    (the point is off the grid whenever the rule set max_capacitance).  The library under
    comparison must state the load that was simulated."""
    pn = cell.node.one("pin", arc.out)
    entry = (f"{cell.name} pin {arc.out} simulated transition at (largest table slew, "
             f"max_capacitance) <= max_transition")
    t = tol["timing_offgrid_rel"]
    mt, why, src = _max_transition(lib, pn)
    cap, cap_why = _number(pn, "max_capacitance")
    trans = [r["tran"] * 1e9 for r in recs if r["edge"] == pr.edge and math.isfinite(r["tran"])]
    meas = max(trans) if trans else math.nan
    what = (f"{_arc_name(arc)} {pr.edge}_transition simulated at ({pr.slew:.4g} ns, "
            f"{pr.load:.6g} pF)")
    if mt is None or cap is None or not trans:
        why = "; ".join(x for x in (why, cap_why, "" if trans else f"no output {pr.edge} edge")
                        if x)
        row(entry, math.nan if mt is None else mt, meas, "ns", t, note=f"{what}; {why}", ok=False)
    elif not math.isclose(cap, pr.load, rel_tol=1e-9):
        row(entry, mt, meas, "ns", t, ok=False,
            note=f"{what}; the file states max_capacitance {cap:.6g} pF, not the simulated load")
    else:
        row(entry, mt, meas, "ns", t, ok=meas <= mt * (1 + t), note=f"{what}; limit: {src}")


def _output_limit_rows(row, lib: Library, cell: Cell, rel: float):
    """Two rows per output pin with timing arcs.

    Range: 0 < max_capacitance <= the largest load (index_2) of every table of the pin (timing and
    internal_power), so that STA never extrapolates a table to a load the library allows.

    Consistency: an output driven within every limit the library states (its input at the largest
    slew of the tables, its load at max_capacitance) must not itself break max_transition, or STA
    flags a slew violation at a pin the library called legal.  For every transition table of the
    pin (rise_transition, fall_transition of every timing group) T = the table read as STA reads it
    (bilinear, libread.Lut) at (its largest index_1, max_capacitance); the worst T (the maximum over
    the tables) <= max_transition x (1 + rel), max_transition being the pin's own attribute or else
    the library's default_max_transition.  Missing or unreadable values fail the rows."""
    for o in cell.outputs:
        arcs = [a for a in cell.arcs if a.out == o]
        if not arcs:
            continue
        pn = cell.node.one("pin", o)
        name = f"{cell.name} pin {o}"
        cap, cap_why = _number(pn, "max_capacitance")
        # every table of the pin: the timing groups' and the internal_power groups'
        tables = [(f"{_arc_name(a)} {k}", t) for a in arcs for k, t in a.tables.items()]
        for ip in pn.all("internal_power"):
            for g in ip.groups:
                if g.kind in ("rise_power", "fall_power"):
                    tables.append((f"internal_power {ip.get('related_pin')} {g.kind}",
                                   L.lut(g, lib.node)))
        lo_what, cover = min(((w, max(t.y)) for w, t in tables), key=lambda wt: wt[1])
        if cap is None:
            row(f"{name} max_capacitance within its tables' loads (0, largest index_2]", math.nan,
                cover, "pF", 0, note=cap_why, ok=False)
        else:
            inside = 0 < cap <= cover
            row(f"{name} max_capacitance within its tables' loads (0, largest index_2]", cap, cover,
                "pF", 0, note="" if inside else (f"above the largest load of {lo_what}" if cap > 0
                                                  else "not positive"), ok=inside)
        mt, mt_why, src = _max_transition(lib, pn)
        entry = f"{name} transition at (largest table slew, max_capacitance) <= max_transition"
        trans = [(f"{_arc_name(a)} {k}", t) for a in arcs for k, t in a.tables.items()
                 if k in ("rise_transition", "fall_transition")]
        if mt is None or cap is None or not trans:
            why = "; ".join(s for s in (mt_why, cap_why, "" if trans else
                                        "no rise_transition / fall_transition table") if s)
            row(entry, mt if mt is not None else math.nan, math.nan, "ns", rel, note=why, ok=False)
            continue
        at = [(t(max(t.x), cap), w, max(t.x)) for w, t in trans]
        unread = [w for v, w, _ in at if not math.isfinite(v)]
        if unread:
            row(entry, mt, math.nan, "ns", rel, ok=False,
                note=f"{unread[0]}: not a finite number at ({cap:.6g} pF)")
            continue
        # the maximum over the tables: the edge and arc that reach max_transition first
        worst, what, x = max(at)
        row(entry, mt, worst, "ns", rel, ok=worst <= mt * (1 + rel),
            note=f"worst: {what} at ({x:.4g} ns, {cap:.6g} pF); limit: {src}"
                 + ("" if cap <= cover else "; extrapolated past the table"))


def _limit_rows(row, lib: Library, cell: Cell, tol: dict):
    _input_limit_rows(row, cell)
    _output_limit_rows(row, lib, cell, tol["transition_at_limits_rel"])


def limit_rows(lib_path, tol: dict | None = None) -> list[Row]:
    """The library's limits for every cell, no simulation needed: inputs' max_transition, outputs'
    max_capacitance range and the transition at (largest table slew, max_capacitance) against
    max_transition (the rows `compare` adds for the simulated cells)."""
    tol = tol or limits("liberty")
    lib = load_library(lib_path)
    rep = _lib_rel(lib.path)
    rows: list[Row] = []

    def row(entry, stated, measured, unit, t, absolute=False, note="", ok=None):
        rows.append(Row(rep, entry, stated, measured, unit, t, absolute, note, ok))

    for _, cell in sorted(lib.cells.items()):
        _limit_rows(row, lib, cell, tol)
    return rows


def area_rows(lib_path, lef_path=ROOT / "lef/racmp.lef") -> list[Row]:
    """area = the LEF SIZE (the abstract a placer uses) for every cell."""
    lib = load_library(lib_path)
    sizes = {}
    name = None
    for ln in Path(lef_path).read_text().splitlines():
        f = ln.split()
        if f[:1] == ["MACRO"]:
            name = f[1]
        elif f[:1] == ["SIZE"] and name:
            sizes[name] = float(f[1]) * float(f[3])
    rows = []
    for c, cell in sorted(lib.cells.items()):
        st = cell.node.num("area")
        rows.append(Row(_lib_rel(lib.path), f"{c} area = LEF SIZE", st, sizes.get(c, math.nan),
                        "um2", 1e-3, note="" if c in sizes else "no MACRO in the LEF"))
    return rows
