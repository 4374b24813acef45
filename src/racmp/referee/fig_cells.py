"""The referee's re-measurement of the cell reports: reports/schmitt.md (VT+ / VT-) and
reports/vs_kit.md (FO4 delays, energy per transition, Cin; ours and the kit's cells).

What is known of each report comes from its own text: the table rows (parsed here) and the
stated method (read below, checked for the phrases this bench implements).  The netlists are
the Magic-extracted ones with C parasitics (build/ext/<cell>.c.spice) and the kit's own SPICE
(read at run time).  Everything is simulated with the referee's deck writer (spice.Deck) and
measured with ngspice `meas`.

Schmitt VT+ / VT- (reports/schmitt.md, 'Hysteresis' table)
    Stated method: a transient ramp 0 -> VDD -> 0 per (cell, swept input), the other inputs at
    the levels of the 'input (others)' column (1 = VDD, 0 = ground), 25 C; VT+ (VT-) is the
    input where the output crosses VDD/2 on the rising (falling) ramp; the ramp stands in for a
    DC sweep, so the quantity is the quasi-static one.  Readings taken: no load on the output
    (none is stated); "quasi-static" as the limit of an infinitely slow ramp.
    The referee's ramp: SCHMITT_RAMP_S = 1 s each way (the report's: 200 us at 1.8 V, 4000 us at
    0.5 V), maximum time step 1/SCHMITT_STEPS of a ramp (0.22 mV of input at 1.8 V, 0.06 mV at
    0.5 V).  The input is a known linear ramp, so VT = VDD x (crossing time) / T.  A slow ramp
    costs nothing: a transient's cost is its number of steps, not its length.  Why so slow:
    passing through the fold of a Schmitt curve at a finite rate lags the switching input by a
    term that falls only as (ramp time)^(-2/3) (slow passage through a saddle-node; the
    successive 2x shifts measured here fall by 0.64 per doubling, 2^(-2/3) = 0.63).  Measured on
    stxor2_1:A at ss 0.5 V, VT-: 245.2 mV at a 4 ms ramp, 251.0 at 100 ms, 251.6 at 400 ms, 251.7 at
    1 s, 251.8 at 2 s; at 1.8 V the lag is below 0.3 mV from 10 ms on.
    Shown in every run, not assumed: after the 1 s ramp the same session stretches the source to
    2 s each way (`alter` of its PWL) and runs again; each VT must move by at most
    [referee.schmitt] qs_shift_abs_mv, else its row fails ("not quasi-static") whatever the report
    says.  One session per (corner, supply), all rows of that column in it.

vs_kit delays, energy, Cin (reports/vs_kit.md, the tt 1.8 V and tt 0.5 V tables)
    Stated method: ideal ramp -> a copy of the cell (loaded by the DUT and three more copies)
    -> DUT -> four copies; input A switches, the other inputs at their sensitizing levels;
    delay 50-50 % per output edge; Cin = charge into the DUT's A over an edge / VDD (mean of
    both edges); energy = the DUT's supply energy per output transition (mean of rise and
    fall), FO4 load charging included, leakage removed.  Readings taken where the text is silent:
      * sensitizing levels: the non-controlling level of the others (or4: B = C = D = 0); for
        xor2, where both levels sensitize, B = 0 (the level reports/schmitt.md holds for xor2);
      * the outputs of the three side loads and of the four fan-out copies are left open;
      * "ideal ramp": linear, 0-100 % in RAMP_S (1.8 V: 10 ps; 0.5 V: 1 ns for ours, 100 ns for
        the kit's, whose hvt pull-ups are ~100x slower there), i.e. a fifth or less of the
        driver copy's delay, where the DUT's delay no longer depends on it (measured: kit inv_1
        rise at 1.8 V 0.0944 / 0.0941 / 0.1048 ns for 10 / 100 / 300 ps); the driver copy makes
        the edge the DUT sees;
      * the DUT's VPWR and VPB are on their own source; energy of an edge = VDD x that source's
        charge over a window that opens at the ramp and lasts WINDOW_S, minus VDD x the leakage
        charge, taken state by state (the old state's settled current until the output's 50 %
        crossing, the new state's after it); the two states' leakage can differ 1000x (ours
        inv_1 at 0.5 V);
      * Cin = |charge through a 0 V source in series with the DUT's A| over the same window / VDD.
    The window is shown long enough in every run: the energy of its second half (leakage
    removed) must be below [referee.vs_kit] window_tail_max_rel of the energy per transition,
    else the row fails ("window not settled").  Measured robustness of the referee's figures:
    window x0.5 .. x4, maximum step x12 coarser or x5 finer, Gear vs trapezoidal: <= 0.3 %;
    ideal ramp x4: <= 1.2 % on energy.  One session per (corner, supply), both libraries in it,
    one transient per time scale (ours and the kit's at 0.5 V differ 100x).

API: `check(reduced, work, reports_dir)` -> [Row] is `compare(measure(reduced, work,
reports_dir), reports_dir)`; the two halves are separate so that a test can simulate once and
compare damaged copies of the reports against the same measurement.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from racmp.referee import mdread
from racmp.referee.mdread import ReportError, unit_scale
from racmp.referee.rows import ROOT, Row, limits
from racmp.referee.spice import Deck, SpiceError, pwl

SCHMITT = "schmitt.md"
VS_KIT = "vs_kit.md"
EXT = ROOT / "build" / "ext"
KIT_PREFIX = "sky130_fd_sc_hd__"
OUR_PREFIX = "racmp__"
JOBS = 2                   # parallel ngspice sessions (the referee's CPU share: 2 cores)

INPUTS = ("A", "B", "C", "D")
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")

# Schmitt bench: ramp time each way, and steps per ramp (maximum time step = ramp / steps).
SCHMITT_RAMP_S = 1.0
SCHMITT_STEPS = 8000

# FO4 bench, per (library, VDD): ideal-ramp time (0-100 %) and the window after each edge.
RAMP_S = {("racmp", 1.8): 10e-12, ("sky130_fd_sc_hd", 1.8): 10e-12,
          ("racmp", 0.5): 1e-9, ("sky130_fd_sc_hd", 0.5): 100e-9}
WINDOW_S = {("racmp", 1.8): 20e-9, ("sky130_fd_sc_hd", 1.8): 20e-9,
            ("racmp", 0.5): 2e-6, ("sky130_fd_sc_hd", 0.5): 200e-6}
STEP_DIV = 200             # maximum time step = window / STEP_DIV
# Integration options, stated here rather than taken from spice.OPTIONS so that the accuracy
# measured for these benches stays theirs.  Both: Gear, reltol 1e-4, chgtol 1e-18 C (the fF
# nodes are seen by the error control).  The FO4 bench adds abstol 1e-14 A (its 0.5 V leakage
# and input currents are ~1e-12 A) and trtol=1: ngspice's default 7 lets the kit's slow
# subthreshold edges at 0.5 V through coarse (kit inv_1 fall 1443 ns at a step of window/200 vs
# 1588 ns converged); with trtol=1 every figure agrees to 0.1 % between window/200 and
# window/1000.  The Schmitt bench keeps the default abstol: with 1e-14 A its 1 s ramp at tt 1.8 V
# stalls at an input of 724 mV, a VT- fold shared by several cells (steps cut without end).
SCHMITT_OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18"
FO4_OPTIONS = SCHMITT_OPTIONS + " abstol=1e-14 trtol=1"
# Sensitizing levels of the inputs other than A, by cell family (see the module docstring).
SENSITIZE = {"inv": {}, "buf": {}, "xor2": {"B": 0}, "or4": {"B": 0, "C": 0, "D": 0}}

# The reduced set (CI): (cell, swept input, corner, VDD) and (library, cell, corner, VDD).
REDUCED_SCHMITT = {("racmp__stinv_1", "A", "tt", 1.8), ("racmp__stinv_1", "A", "tt", 0.5)}
REDUCED_KIT = {(lib, "inv_1", "tt", v) for lib in ("racmp", "sky130_fd_sc_hd") for v in (1.8, 0.5)}


# ===================================================================== report parsing
@dataclass(frozen=True)
class SchmittFigure:
    cell: str
    inp: str
    others: tuple          # ((pin, 0|1), ...)
    corner: str
    vdd: float
    vt_plus_mv: float
    vt_minus_mv: float
    line: int

    @property
    def key(self):
        return (self.cell, self.inp, self.others, self.corner, self.vdd)


def parse_schmitt(path: Path) -> tuple[dict, list[SchmittFigure]]:
    """(method, figures) of reports/schmitt.md."""
    report = mdread.read(path)
    path = report.path
    sec = report.section(r"Method.*")
    start, meth = sec.start, " ".join(sec.body)
    for phrase in ("0 -> VDD -> 0", "VDD/2"):
        if phrase not in meth:
            raise ReportError(f"{path} line {start}: the Method no longer says '{phrase}'; the "
                              f"referee's Schmitt bench implements that statement")
    m = re.search(r"(-?\d+(?:\.\d+)?) C\b", meth)
    if not m:
        raise ReportError(f"{path} line {start}: the Method states no temperature ('NN C')")
    method = {"temp": float(m.group(1))}
    tab = report.section(r"Hysteresis.*").table()
    head = tab.head
    cols = mdread.corner_columns(head)
    if len(head) < 3 or not cols:
        raise ReportError(f"{path} line {tab.line}: Hysteresis header {head} has no '<corner> <V> "
                          f"V' columns")
    figs = []
    for c in tab.rows:
        ln = c.line
        cell = c[0].split()[0]
        m = re.fullmatch(r"([A-D]) \((.*)\)", c[1])
        if not m:
            raise ReportError(f"{path} line {ln}: input column '{c[1]}' is not 'X (others)'")
        others = []
        if m.group(2).strip() not in ("-", ""):
            for tok in m.group(2).split():
                mm = re.fullmatch(r"([A-D])=([01])", tok)
                if not mm:
                    raise ReportError(f"{path} line {ln}: '{tok}' in '{c[1]}' is not 'PIN=0|1'")
                others.append((mm.group(1), int(mm.group(2))))
        for j, (corner, vdd) in cols.items():
            mm = re.match(r"\s*(-?\d+(?:\.\d+)?)\s*/\s*(-?\d+(?:\.\d+)?)\s*/", c[j])
            if not mm:
                raise ReportError(f"{path} line {ln}: '{c[j]}' ({corner} {vdd} V) is not "
                                  f"'VT+ / VT- / window'")
            figs.append(SchmittFigure(cell, m.group(1), tuple(sorted(others)), corner, vdd,
                                      float(mm.group(1)), float(mm.group(2)), ln))
    return method, figs


@dataclass(frozen=True)
class KitFigure:
    library: str           # 'racmp' | 'sky130_fd_sc_hd'
    cell: str              # 'inv_1'
    corner: str
    vdd: float
    temp: float
    cin_f: float
    rise_s: float
    fall_s: float
    energy_j: float
    line: int

    @property
    def key(self):
        return (self.library, self.cell, self.corner, self.vdd)

    @property
    def full_name(self) -> str:
        return (OUR_PREFIX if self.library == "racmp" else KIT_PREFIX) + self.cell


# column header (its unit captured) and the SI base unit of that unit
_KIT_COLS = {"cin": (r"^Cin (\w+)$", "F"), "rise": (r"^delay rise (\w+)$", "s"),
             "fall": (r"^delay fall (\w+)$", "s"), "energy": (r"^energy (\w+)/transition$", "J")}


def parse_vs_kit(path: Path) -> list[KitFigure]:
    """The figures of the 'tt, <V> V, <T> C' tables of reports/vs_kit.md."""
    report = mdread.read(path)
    path = report.path
    flat = " ".join(report.text.split())
    for phrase in ("ideal ramp -> a copy of the cell", "-> DUT -> four copies", "50-50 %",
                   "Cin: charge into the DUT's A over an edge / VDD", "leakage removed"):
        if phrase not in flat:
            raise ReportError(f"{path}: the method no longer says '{phrase}'; the referee's FO4 "
                              f"bench implements that statement")
    figs = []
    for sec in report.sections(r"(tt|ss|ff), (\d+(?:\.\d+)?) V, (-?\d+) C"):
        corner, vdd, temp = sec.match.group(1), float(sec.match.group(2)), float(sec.match.group(3))
        tab = sec.table(must=("cell", "library"))
        head = tab.head
        col, scale = {}, {}
        for key, (rx, base) in _KIT_COLS.items():
            hits = [(j, re.match(rx, h)) for j, h in enumerate(head) if re.match(rx, h)]
            if len(hits) != 1 or unit_scale(hits[0][1].group(1), base) is None:
                raise ReportError(f"{path} line {tab.line}: header {head} lacks one column "
                                  f"'{rx}' with a unit of {base}")
            col[key], scale[key] = hits[0][0], unit_scale(hits[0][1].group(1), base)
        for c in tab.rows:
            lno = c.line
            vals = {key: mdread.number(c[j], f"{path} line {lno}", head[j]) * scale[key]
                    for key, j in col.items()}
            if c["library"] not in ("racmp", "sky130_fd_sc_hd"):
                raise ReportError(f"{path} line {lno}: unknown library '{c['library']}'")
            figs.append(KitFigure(c["library"], c["cell"], corner, vdd, temp, vals["cin"],
                                  vals["rise"], vals["fall"], vals["energy"], lno))
    if not figs:
        raise ReportError(f"{path}: no '## <corner>, <V> V, <T> C' table")
    return figs


# ===================================================================== benches
def _pins(ports: list[str], cell: str) -> str:
    outs = [p for p in ports if p not in INPUTS + GROUND_PINS + SUPPLY_PINS]
    if len(outs) != 1:
        raise SpiceError(f"{cell}: ports {ports}: expected one output besides A-D and supplies")
    return outs[0]


def schmitt_session(corner: str, vdd: float, temp: float, items: list, work: Path) -> dict:
    """One ngspice session: every (cell, input, others) of `items` on a ramp 0 -> VDD -> 0 of
    SCHMITT_RAMP_S each way, then (the source altered, same circuit) on one twice as slow.
    {(cell, input, others): {'vtp', 'vtm', 'vtp2', 'vtm2'}} in V."""
    d = Deck(corner, temp, f"referee Schmitt VT bench {corner} {vdd} V", options=SCHMITT_OPTIONS)
    d.add(f"Vdd vdd 0 {vdd:g}")
    d.add(f"Vhi hi 0 {vdd:g}")
    t1 = SCHMITT_RAMP_S
    d.add("Vr r 0 " + pwl([(0, 0), (t1, vdd), (2 * t1, 0)]))
    nodes = []
    for n, (cell, inp, others) in enumerate(items):
        ports = d.cell(cell, EXT)
        out = _pins(ports, cell)
        if inp not in ports:
            raise SpiceError(f"{cell}: no input {inp}")
        for p, _ in others:
            if p not in ports:
                raise SpiceError(f"{cell}: no input {p}")
        conn = {p: "0" for p in GROUND_PINS}
        conn.update({p: "vdd" for p in SUPPLY_PINS})
        conn.update({p: ("hi" if lvl else "0") for p, lvl in others})
        conn[inp] = "r"
        conn[out] = f"o{n}"
        d.instance(f"X{n}", cell, conn)
        nodes.append(((cell, inp, others), f"v(o{n})"))
    for run, tr in (("1", t1), ("2", 2 * t1)):
        if run == "2":
            # The same circuit, the ramp stretched 2x (ngspice `alter` of the PWL vector).
            d.control.append("alter @Vr[pwl] = [ " + " ".join(
                f"{t:.6e} {v:.6g}" for t, v in ((0, 0), (tr, vdd), (2 * tr, 0))) + " ]")
        d.tran(tr / SCHMITT_STEPS, 2 * tr, tr / SCHMITT_STEPS)
        for k, vec in nodes:
            d.when((*k, run, "+"), vec, vdd / 2, "CROSS", 0.0, tr, which=1)
            d.when((*k, run, "-"), vec, vdd / 2, "CROSS", tr, 2 * tr, which=1)
    res = d.run(work)
    out = {}
    for k, _ in nodes:
        got = {}
        for run, tr, nm in (("1", t1, ""), ("2", 2 * t1, "2")):
            got["vtp" + nm] = vdd * res[(*k, run, "+")] / tr
            got["vtm" + nm] = vdd * (2 * tr - res[(*k, run, "-")]) / tr
        out[k] = got
    return out


def kit_session(corner: str, vdd: float, temp: float, items: list, work: Path) -> dict:
    """One ngspice session: an FO4 bench per (library, cell) of `items`.
    {(library, cell): {'rise', 'fall' (s), 'energy' (J), 'cin' (F), 'tail' (J), ...}}."""
    d = Deck(corner, temp, f"referee FO4 bench {corner} {vdd} V", options=FO4_OPTIONS)
    d.add(f"Vdd vdd 0 {vdd:g}")
    d.add(f"Vhi hi 0 {vdd:g}")
    plan = []
    for k, (lib, short) in enumerate(items):
        name = (OUR_PREFIX if lib == "racmp" else KIT_PREFIX) + short
        fam = re.sub(r"_\d+$", "", short)
        if fam not in SENSITIZE:
            raise SpiceError(f"{name}: no sensitizing levels known for family '{fam}'")
        ports = d.cell(name, EXT, kit_cell=(lib != "racmp"))
        out = _pins(ports, name)
        if "A" not in ports:
            raise SpiceError(f"{name}: no input A")
        ramp, win = RAMP_S[(lib, vdd)], WINDOW_S[(lib, vdd)]
        e1 = 0.2 * win                   # settled state before the first edge: [0, e1]
        e2 = e1 + win
        end = e2 + win
        d.add(f"Vin{k} in{k} 0 " + pwl([(0, 0), (e1, 0), (e1 + ramp, vdd), (e2, vdd),
                                         (e2 + ramp, 0), (end, 0)]))
        d.add(f"Vdut{k} vdut{k} 0 {vdd:g}")
        d.add(f"Vs{k} d{k} a{k} 0")      # charge into the DUT's A
        base = {p: "0" for p in GROUND_PINS}
        base.update({p: "vdd" for p in SUPPLY_PINS})
        base.update({p: ("hi" if lvl else "0") for p, lvl in SENSITIZE[fam].items()})

        def inst(nm, a, y, supply="vdd"):
            conn = dict(base, A=a)
            conn[out] = y
            conn.update({p: supply for p in SUPPLY_PINS})
            d.instance(nm, name, conn)
        inst(f"Xdrv{k}", f"in{k}", f"d{k}")
        inst(f"Xdut{k}", f"a{k}", f"y{k}", supply=f"vdut{k}")
        for j in range(3):
            inst(f"Xside{k}_{j}", f"d{k}", f"s{k}_{j}")
        for j in range(4):
            inst(f"Xfo{k}_{j}", f"y{k}", f"f{k}_{j}")
        plan.append((lib, short, k, e1, e2, end, win))
    # One transient per time scale (window), shortest first, each with a maximum step of
    # 1/STEP_DIV of its window and followed by its own measurements: the slow kit benches at
    # 0.5 V do not force the fast ones' step on hundreds of microseconds, and vice versa.
    for win in sorted({p[6] for p in plan}):
        group = [p for p in plan if p[6] == win]
        d.tran(win / (10 * STEP_DIV), max(p[5] for p in group), win / STEP_DIV)
        for lib, short, k, e1, e2, end, _ in group:
            q = 0.1 * win
            d.extreme((k, "i0"), f"i(Vdut{k})", "avg", 0.0, e1)
            d.extreme((k, "i1"), f"i(Vdut{k})", "avg", e2 - q, e2)
            d.extreme((k, "i2"), f"i(Vdut{k})", "avg", end - q, end)
            for n, t in ((1, e1), (2, e2)):
                d.when((k, "td", n), f"v(d{k})", vdd / 2, "CROSS", t, t + win, which=1)
                d.when((k, "ty", n), f"v(y{k})", vdd / 2, "CROSS", t, t + win, which=1)
                d.find_at((k, "yb", n), f"v(y{k})", t)
                d.find_at((k, "ya", n), f"v(y{k})", t + 0.95 * win)
                d.integ((k, "e", n), f"i(Vdut{k})", t, t + win)
                d.integ((k, "etail", n), f"i(Vdut{k})", t + win / 2, t + win)
                d.integ((k, "q", n), f"i(Vs{k})", t, t + win)
    res = d.run(work)
    out = {}
    for lib, short, k, e1, e2, end, win in plan:
        out[(lib, short)] = _fo4_figures(res, k, e1, e2, win, vdd)
    return out


def _fo4_figures(res: dict, k: int, e1: float, e2: float, win: float, vdd: float) -> dict:
    """Delays, energy, Cin and window tail of FO4 bench k from the session's measurements;
    NaN figures and an 'error' text where the DUT did not make one full rise and one fall."""
    def failed(why):
        return {"rise": math.nan, "fall": math.nan, "energy": math.nan, "cin": math.nan,
                "tail": math.nan, "error": why}
    leak = [-res[(k, f"i{j}")] for j in range(3)]      # current delivered by the supply
    got, edges = {}, []
    for n, t in ((1, e1), (2, e2)):
        before, after = res[(k, "yb", n)], res[(k, "ya", n)]
        if not abs(after - before) > 0.8 * vdd:
            return failed(f"DUT output {before:.3g} -> {after:.3g} V over input edge {n}: "
                          f"not a full swing")
        sense = "rise" if after > before else "fall"
        if sense in got:
            return failed("two output edges of one direction")
        # Leakage removed state by state: the old state's settled current until the output's
        # 50 % crossing, the new state's after it.
        tsw = res[(k, "ty", n)]
        leak_q = leak[n - 1] * (tsw - t) + leak[n] * (t + win - tsw)
        got[sense] = tsw - res[(k, "td", n)]
        got[sense + "_energy"] = vdd * (-res[(k, "e", n)] - leak_q)
        got[sense + "_tail"] = vdd * (-res[(k, "etail", n)] - leak[n] * win / 2)
        edges.append(abs(res[(k, "q", n)]) / vdd)
    got["energy"] = 0.5 * (got["rise_energy"] + got["fall_energy"])
    got["tail"] = max(abs(got["rise_tail"]), abs(got["fall_tail"]))
    got["cin"] = 0.5 * sum(edges)
    return got


# ===================================================================== measure / compare
@dataclass
class Measured:
    reduced: bool
    schmitt: dict = field(default_factory=dict)    # SchmittFigure.key -> {'vtp', ...} (V)
    kit: dict = field(default_factory=dict)        # KitFigure.key -> {...}


def _selected(reduced: bool, reports_dir: Path):
    _, sfigs = parse_schmitt(Path(reports_dir) / SCHMITT)
    kfigs = parse_vs_kit(Path(reports_dir) / VS_KIT)
    if reduced:
        sfigs = [f for f in sfigs if (f.cell, f.inp, f.corner, f.vdd) in REDUCED_SCHMITT]
        kfigs = [f for f in kfigs if f.key in REDUCED_KIT]
        have_s = {(f.cell, f.inp, f.corner, f.vdd) for f in sfigs}
        for want, have, what in ((REDUCED_SCHMITT, have_s, SCHMITT),
                                 (REDUCED_KIT, {f.key for f in kfigs}, VS_KIT)):
            if want - have:
                raise ReportError(f"{Path(reports_dir) / what}: no row for {sorted(want - have)} "
                                  f"(the reduced referee set)")
    return sfigs, kfigs


def measure(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> Measured:
    """Simulate what the reports' rows (or the reduced set) need; at most JOBS sessions at once."""
    method, _ = parse_schmitt(Path(reports_dir) / SCHMITT)
    sfigs, kfigs = _selected(reduced, reports_dir)
    work = Path(work)
    jobs = []
    sgroups: dict = {}
    for f in sfigs:
        sgroups.setdefault((f.corner, f.vdd), [])
        if (f.cell, f.inp, f.others) not in sgroups[(f.corner, f.vdd)]:
            sgroups[(f.corner, f.vdd)].append((f.cell, f.inp, f.others))
    for (corner, vdd), items in sgroups.items():
        jobs.append(("schmitt", corner, vdd, lambda c=corner, v=vdd, it=items: schmitt_session(
            c, v, method["temp"], it, work / "schmitt" / f"{c}_{v:g}V")))
    kgroups: dict = {}
    for f in kfigs:
        g = kgroups.setdefault((f.corner, f.vdd, f.temp), [])
        if (f.library, f.cell) not in g:
            g.append((f.library, f.cell))
    for (corner, vdd, temp), items in kgroups.items():
        jobs.append(("kit", corner, vdd, lambda c=corner, v=vdd, t=temp, it=items: kit_session(
            c, v, t, it, work / "vs_kit" / f"{c}_{v:g}V")))
    m = Measured(reduced)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = [(kind, corner, vdd, pool.submit(fn)) for kind, corner, vdd, fn in jobs]
        for kind, corner, vdd, fut in futs:
            got = fut.result()
            for k, v in got.items():
                if kind == "schmitt":
                    m.schmitt[(*k, corner, vdd)] = v
                else:
                    m.kit[(*k, corner, vdd)] = v
    return m


def _others_text(others) -> str:
    return " ".join(f"{p}={v}" for p, v in others) or "-"


def compare(measured: Measured, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Rows: the reports' figures (those `measured` covers) against the measurement."""
    ls, lk = limits("schmitt"), limits("vs_kit")
    sfigs, kfigs = _selected(measured.reduced, reports_dir)
    rows = []
    rep = f"reports/{SCHMITT}"
    for f in sfigs:
        got = mdread.measured(measured.schmitt.get(f.key), Path(reports_dir) / SCHMITT, f.line,
                              f"{f.cell} {f.inp} {f.corner} {f.vdd:g} V")
        for q, stated, vt, vt2 in (("VT+", f.vt_plus_mv, got["vtp"], got["vtp2"]),
                                   ("VT-", f.vt_minus_mv, got["vtm"], got["vtm2"])):
            shift = abs(vt - vt2) * 1e3
            qs_ok = math.isfinite(shift) and shift <= ls["qs_shift_abs_mv"]
            if not math.isfinite(shift):
                why = "no VDD/2 crossing of the output on this ramp"
            else:
                why = (f"ramp {SCHMITT_RAMP_S:g} s vs {2 * SCHMITT_RAMP_S:g} s: {shift:.2f} mV"
                       + ("" if qs_ok else " > qs_shift_abs_mv: not quasi-static"))
            rows.append(Row(rep, f"{f.cell} {f.inp} (others {_others_text(f.others)}) "
                                 f"{f.corner} {f.vdd:g} V {q}",
                            stated, vt * 1e3, "mV", ls["vt_abs_mv"], absolute=True,
                            note=f"line {f.line}; {why}",
                            ok_override=None if qs_ok else False))
    rep = f"reports/{VS_KIT}"
    for f in kfigs:
        got = mdread.measured(measured.kit.get(f.key), Path(reports_dir) / VS_KIT, f.line,
                              f"{f.library} {f.cell} {f.corner} {f.vdd:g} V")
        if "error" in got:
            settled, note = False, got["error"]
        else:
            frac = got["tail"] / abs(got["energy"]) if got["energy"] else math.inf
            settled = frac <= lk["window_tail_max_rel"]
            note = (f"window tail {frac:.2%} of the energy"
                    + ("" if settled else " > window_tail_max_rel: window not settled"))
        where = f"{f.full_name} A (FO4) {f.corner} {f.vdd:g} V"
        for q, stated, meas_, unit, scale, tol in (
                ("delay rise", f.rise_s, got["rise"], "ns", 1e9, lk["delay_rel"]),
                ("delay fall", f.fall_s, got["fall"], "ns", 1e9, lk["delay_rel"]),
                ("energy per transition", f.energy_j, got["energy"], "fJ", 1e15, lk["energy_rel"]),
                ("Cin", f.cin_f, got["cin"], "fF", 1e15, lk["cin_rel"])):
            rows.append(Row(rep, f"{where} {q}", stated * scale, meas_ * scale,
                            unit, tol, note=f"line {f.line}; {note}",
                            ok_override=None if settled else False))
    return rows


def check(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Every compared figure of reports/schmitt.md and reports/vs_kit.md, one Row each."""
    return compare(measure(reduced, work, reports_dir), reports_dir)
