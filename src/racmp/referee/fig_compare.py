"""The comparator figures of reports/study.md and reports/comparators.md, re-measured.

The referee builds its own 4-bit comparator benches from the extracted cells
(build/ext/<cell>.c.spice: the cells of COMPARATORS and racmp__buf_1) and re-implements the method each report states, read from the
report's own text: the numbers of the method (fractions of the period and of the window, edge
fractions, flag levels, the bisection bracket and its resolution, the COMP load) are parsed from
the report, so a report that changes its method changes the referee's bench with it, and a report
that no longer states one is an error that names the report and the line.

reports/study.md ('What was run'), as read here
  - drivers: each of the 8 comparator inputs comes from an ideal source through its own
    racmp__buf_1 (driver supply apart from the comparator's); CLK of the pulse generator from an
    ideal source; COMP loaded with the stated capacitance.
  - compare cycle: inputs change at 0, CLK crosses 50 % rising at 0.2 T and falling at 0.9 T.
  - calibration (first transient of the same ngspice session): CLK rises once; on every pulse
    generator of the bench (that of each (b) and (c) instance) the 50 % crossings of RESET_B and DC
    give reset = RESET_B low, window start = CLK 50 % -> later of RESET_B rise and DC rise,
    W = DC fall - window start, DC fall = CLK 50 % -> DC fall; the mean over the generators is
    used; T = 10 x (CLK -> DC fall) rounded up to 1, 2 or 4 x 10^k s.
  - glitch: the stated static bits (A0 = B0 = 1, A3 = A2 = B3 = B2 = 0), 'pos' = 0->1->0 on A1 with
    B1 = 0, 'neg' = 1->0->1 on A1 with B1 = 1; source edges W/250, width between the 50 % points;
    "launched 0.1 W after the window opens" is read as: the leading edge's 50 % point at
    (CLK rise) + (window start) + 0.1 W (the edge's own half-width, W/500, is below the bisection
    resolution).
  - flagged: dynamic (b, c) = COMP below 10 % VDD somewhere between the CLK rise and the window
    start (reset) and COMP reaching >= 90 % VDD between the window start and the next CLK rise
    (the next reset starts after it; the run ends there, at 1.2 T); static (a) = COMP below 10 %
    at the launch and reaching 50 % after it.  A baseline run without glitch must flag nothing.
  - minimum glitch: bisection in log(width) from W/250 to 0.7 W (dynamic) or 4 W (static), by a
    FIXED count of rounds: the smallest n with (hi/lo)^(1/2^n) <= the stated x1.03 (8 rounds:
    x1.020 dynamic, x1.027 static); the figure is the flagged end of the final bracket, at the
    source, as the report quotes it.  The bracket's upper end is run first and must flag.
  - all comparators bisected side by side in one transient per round, each with its own A1
    source, drivers, pulse generator and supply.
  - max time step T/400 in the glitch runs, T/50 in the multi-cycle (energy) run.
  - energy: VDD x the comparator's supply charge over each compare cycle [kT, (k+1)T] (its own
    supply source; pulse generator and drivers on others), mean over the cycles of a class:
    'equal' = A == B entered from A == B with the inputs switching (alike), 'diff' = A != B.  The
    vector sequence is the stated 23-cycle covering set read literally: (0,0); each bit of A
    raised alone from (0,0) and back; (15,15); each bit of A lowered alone from (15,15) and back;
    the four-bit difference (0,15) and back; then (0,0) and (15,15), so that the set holds
    three equal -> equal changes in all ((0,0)->(15,15) twice, (15,15)->(0,0) once), and a 23rd
    cycle repeating the last vector (its hold is judged at the next reset; no input switches, so
    it is in no class).  Which equal -> equal changes the report ran is not stated: the
    referee's are all-bit changes (every input switching alike).  The figures compared are the
    ranking table's 'E @1.8 V' and the first two numbers of 'E @0.5 V (dyn)' (equal / diff, the
    totals; the parenthesised leakage-free figure is not compared).
  - bit i of A/B drives XOR i, whose output drives the i-th input (A, B, C, D) of the OR4/DOR4
    (the report does not state the order).
  - ideal sources other than the glitch (inputs, CLK): inputs ramp in W/250 (the report states
    edges for the glitch only), CLK in 10 ps (an ideal step at every supply: the pulse
    generator's own input edge is > 50 ps at 1.8 V).

reports/comparators.md ('Checks run'), as read here
  - ideal sources drive the comparator inputs and CLK directly; every edge a linear 0-100 % ramp
    of the stated fraction of the period, starting at the stated time (inputs at the cycle
    start, CLK at the stated rise and fall fractions).
  - period = the row's 'period (ns)'; COMP loaded with the stated capacitance; max time step
    T/400.
  - reset = RESET_B low (50 % crossings), window = DC high after RESET_B rose (from the later of
    the RESET_B and DC rises to the DC fall), per cycle; the report's 'min-max' over its cycles
    must contain every cycle value of the referee (its bench runs a subset of the report's cycles:
    every single-bit difference entered through A and through B from (0,0) and from (15,15) and
    left back, and the four-bit difference (15,0)), widened by the tolerance.
  - detect = window start (the later of the RESET_B and DC 50 % rises) -> COMP crossing the
    stated level; static delay = the input edge's 50 % point -> COMP crossing the stated level
    (in the cycles where COMP changes); both read from the report's definitions (levels and
    reference points), each the worst over the cycles.  The row's 'worst cycle' (A,B) -> (A,B)
    is appended to the referee's subset, so its run holds the report's worst cycle: the
    referee's worst over its cycles is compared with the figure (full run), and its value at the
    stated cycle alone (reduced run, CI).

check(reduced, work, reports_dir) runs the benches (measure) and compares (compare); the tests
simulate once and compare damaged copies of the reports against the same measurement.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from racmp.referee import mdread
from racmp.referee.mdread import ReportError
from racmp.referee.rows import ROOT, Row, limits
from racmp.referee.spice import Deck, SpiceError, pwl, ramp_events

BUF = "racmp__buf_1"
# The comparators as the reports name them: the row name of reports/comparators.md, the
# per-bit XOR cell, the OR4 / DOR4 cell and the pulse generator (None: static).  (a)-(c) at
# drive 1 are also the study's; (d) is 4 x stxor2 + stor4; the '(_2 cells)' rows are (b), (c)
# built from the drive-2 cells (xor2, DOR4 and pulse generator).
COMPARATORS = {
    "a": ("racmp_cmp4_a", "racmp__xor2_1", "racmp__or4_1", None),
    "b": ("racmp_cmp4_b", "racmp__xor2_1", "racmp__dor4fb_1", "racmp__pgen_1"),
    "c": ("racmp_cmp4_c", "racmp__xor2_1", "racmp__dor4wk_1", "racmp__pgen_1"),
    "d": ("racmp_cmp4_d", "racmp__stxor2_1", "racmp__stor4_1", None),
    "b_2": ("racmp_cmp4_b (_2 cells)", "racmp__xor2_2", "racmp__dor4fb_2", "racmp__pgen_2"),
    "c_2": ("racmp_cmp4_c (_2 cells)", "racmp__xor2_2", "racmp__dor4wk_2", "racmp__pgen_2"),
}
CMP4 = {k: v[0] for k, v in COMPARATORS.items()}
DYNAMIC = {k: v[3] is not None for k, v in COMPARATORS.items()}
NAME = {"a": "(a) static", "b": "(b) DOR4 feedback keeper", "c": "(c) DOR4 two-inverter keeper"}
MODEL = {"tt": ("tt", 25.0), "ss": ("ss", 25.0)}
CLK_EDGE = 10e-12          # ideal CLK ramp (s)
NETLISTS = ROOT / "build" / "ext"
MAX_PARALLEL = 4           # benches run as separate ngspice processes, at most this many at once
# The referee's integration (Gear, reltol 1e-4, chgtol 1e-18) with ngspice's default current
# tolerance abstol = 1 pA: at 10 fA the Newton iteration on an ideal source's branch current (a
# static buffer input, ~0 A) failed to converge at clock edges of the three-comparator benches
# ("timestep too small"); 1 pA is 0.1 % of the smallest supply current integrated here (nA).
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-12"

STUDY = "reports/study.md"
CMPREP = "reports/comparators.md"


# =========================================================================== report text

def _find(pattern: str, text: str, path: Path, what: str, flags=0) -> re.Match:
    m = re.search(pattern, text, flags)
    if not m:
        raise ReportError(f"{path}: the stated method has no {what} (looked for /{pattern}/)")
    return m


@dataclass
class StudyMethod:
    driver: str
    c_comp: float            # F
    clk_rise: float          # fraction of T
    clk_fall: float
    t_factor: float          # T = t_factor x (CLK rise -> DC fall), rounded up
    mantissas: tuple         # (1, 2, 4)
    step_tt: int             # max step T/step_tt (truth table / energy)
    step_glitch: int         # max step T/step_glitch (glitch runs)
    static_bits: dict        # {'A0': 1, 'B0': 1, 'A2': 0, ...}
    gbit: int                # glitched bit of A
    edge_div: float          # source edges W/edge_div
    launch: float            # launch 0.1 W after the window opens
    dyn_flag: float          # 0.9
    reset_level: float       # 0.1
    static_flag: float       # 0.5
    static_from: float       # 0.1
    lo_div: float            # bisection from W/lo_div
    hi_dyn: float            # to 0.7 W (dynamic)
    hi_static: float         # or 4 W (static)
    resolution: float        # x1.03
    n_vectors: int           # 23-cycle covering set


def study_method(path: Path) -> StudyMethod:
    t = mdread.read(path).section("What was run").text
    num = r"(\d+(?:\.\d+)?)"
    drv = _find(r"through its own `?(racmp__\w+)`?", t, path, "driver cell").group(1)
    if drv != BUF:
        raise ReportError(f"{path}: drivers are {drv}; the referee's bench knows {BUF} only")
    cc = float(_find(r"COMP is loaded with " + num + r" fF", t, path, "COMP load").group(1)) * 1e-15
    m = _find(r"CLK rises at " + num + r" T and falls at " + num + r" T", t, path, "CLK timing")
    cr, cf_ = float(m.group(1)), float(m.group(2))
    m = _find(r"T = " + num + r" x \(CLK rise -> DC fall\) rounded up to ([0-9/]+) x 10\^k",
              t, path, "period rule")
    tf, mant = float(m.group(1)), tuple(float(x) for x in m.group(2).split("/"))
    m = _find(r"max step T/(\d+) \(truth tables\), T/(\d+) \(glitch runs\)", t, path, "max step")
    st, sg = int(m.group(1)), int(m.group(2))
    gl = _find(r"^- Glitch: (.*)$", t, path, "glitch statement", re.M).group(1)
    bits = {}
    for m in re.finditer(r"((?:[AB]\d\s*=\s*)+)([01])\b", gl.split(";")[0]):
        for name in re.findall(r"[AB]\d", m.group(1)):
            bits[name] = int(m.group(2))
    m = _find(r"'pos' = 0->1->0 on A(\d) with B(\d) = 0, 'neg' = 1->0->1 on A(\d) with B(\d) = 1",
              gl, path, "glitch polarities")
    if len(set(m.groups())) != 1:
        raise ReportError(f"{path}: the glitch polarities name different bits {m.groups()}")
    gbit = int(m.group(1))
    if sorted(bits) != sorted(f"{s}{i}" for s in "AB" for i in range(4) if i != gbit):
        raise ReportError(f"{path}: the glitch statement fixes {sorted(bits)}; the referee needs "
                          f"every bit but A{gbit}/B{gbit}")
    ed = float(_find(r"Source edges W/" + num + r" each", gl, path, "glitch edges").group(1))
    la = float(_find(r"launched at the source " + num + r" W after the window opens", gl, path,
                     "glitch launch").group(1))
    fl = _find(r"^- Flagged: (.*)$", t, path, "flag statement", re.M).group(1)
    m = _find(r"dynamic \(b, c\) = COMP >= " + num + r" % VDD between the window start and the "
              r"next reset \(after COMP was reset below " + num + r" %\)", fl, path,
              "dynamic flag")
    dflag, rlev = float(m.group(1)) / 100, float(m.group(2)) / 100
    m = _find(r"static \(a, d, kit\) = COMP crosses " + num + r" % VDD after the launch \(from "
              r"below " + num + r" %\)", fl, path, "static flag")
    sflag, sfrom = float(m.group(1)) / 100, float(m.group(2)) / 100
    m = _find(r"bisection in log\(width\) from W/" + num + r" to " + num + r" W \(dynamic;[^)]*\) "
              r"or " + num + r" W \(static\), until the flagged/not-flagged pair is within x" + num,
              t, path, "bisection bracket")
    lo, hd, hs, res = (float(g) for g in m.groups())
    nv = int(_find(r"the (\d+)-cycle covering set", t, path, "truth-table vector set").group(1))
    return StudyMethod(drv, cc, cr, cf_, tf, mant, st, sg, bits, gbit, ed, la, dflag, rlev, sflag,
                       sfrom, lo, hd, hs, res, nv)


def rounds_for(span: float, resolution: float) -> int:
    """Fixed count of bisection rounds in log(width) that brings a bracket of ratio `span`
    within `resolution`."""
    n = 0
    while span ** (1.0 / 2 ** n) > resolution:
        n += 1
    return n


def study_figures(path: Path) -> dict:
    """{('glitch', cmp, corner, vdd, pol): (seconds|nan, line, note),
        ('energy', cmp, corner, vdd, 'equal'|'diff'): (joules, line, note)}"""
    report = mdread.read(path)
    out = {}
    glitch = report.section("Minimum detectable glitch vs supply")
    for corner in ("tt",):
        tab = glitch.section(corner, level=3).table(
            must=("VDD (V)", "polarity") + tuple(NAME.values()))
        for row in tab.rows:
            vdd = float(row["VDD (V)"])
            for k, name in NAME.items():
                cell = row[name]
                where = f"{path} line {row.line} ({name})"
                if "none flagged" in cell:
                    val, note = math.nan, "report: none flagged"
                else:
                    val, note = mdread.quantity(cell.split("/")[0], "s", where), ""
                out[("glitch", k, corner, vdd, row["polarity"])] = (val, row.line, note)
    for corner in ("tt",):
        sec = report.section(f"Ranking, {corner}")
        if "(fJ)" not in sec.text:
            raise ReportError(f"{path}: section 'Ranking, {corner}' does not state energies in fJ")
        for row in sec.table(must=("comparator", "E @1.8 V", "E @0.5 V (dyn)")).rows:
            k = next((k for k, n in NAME.items() if row["comparator"] == n), None)
            if k is None:
                continue
            for col, vdd in (("E @1.8 V", 1.8), ("E @0.5 V (dyn)", 0.5)):
                m = re.match(r"\s*([0-9.]+)\s*/\s*([0-9.]+)", row[col])
                if not m:
                    raise ReportError(f"{path} line {row.line}: '{col}' of {row['comparator']}"
                                      f" is not 'equal / diff': {row[col]!r}")
                out[("energy", k, corner, vdd, "equal")] = (float(m.group(1)) * 1e-15,
                                                            row.line, "")
                out[("energy", k, corner, vdd, "diff")] = (float(m.group(2)) * 1e-15,
                                                           row.line, "")
    return out


@dataclass
class CmpMethod:
    c_comp: float
    clk_rise: float
    clk_fall: float
    high: float              # 0.9 (pass level)
    low: float               # 0.1
    edge: float              # every source edge, fraction of the period (0-100 %)
    detect_level: float      # detect: window start -> COMP crossing this fraction of VDD
    static_level: float      # static delay: input 50 % -> COMP crossing this fraction of VDD


def cmp_method(path: Path) -> CmpMethod:
    t = mdread.read(path).section("Checks run").text
    num = r"(\d+(?:\.\d+)?)"
    cc = float(_find(r"COMP loaded with " + num + r" fF", t, path, "COMP load").group(1)) * 1e-15
    m = _find(r"CLK rises at " + num + r"% and falls at " + num + r"% of each cycle", t, path,
              "CLK timing")
    cr, cf_ = float(m.group(1)) / 100, float(m.group(2)) / 100
    _find(r"reset and window are measured on the pulse generator's RESET_B and DC", t, path,
          "reset/window definition")
    _find(r"window \(DC high after RESET_B rose\)", t, path, "window definition")
    m = _find(r"must be >= " + num + r"% VDD for a difference and <= " + num + r"% VDD", t, path,
              "static pass levels")
    hi, lo = float(m.group(1)) / 100, float(m.group(2)) / 100
    e = _find(r"every edge is a linear 0-100 % ramp lasting " + num + r" % of the period, "
              r"starting at the stated time", t, path, "source edge")
    dl = _find(r"detect = window start \(the later of the RESET_B and DC 50% rises\) to COMP "
               r"crossing " + num + r"% VDD; the worst", t, path, "detect definition")
    sl = _find(r"static delay = 50% point of the input edge to COMP crossing " + num +
               r"% VDD; the worst", t, path, "static delay definition")
    _find(r"bit i of A and B goes to XOR i, whose output drives the i-th input A, B, C, D", t,
          path, "bit order")
    return CmpMethod(cc, cr, cf_, hi, lo, float(e.group(1)) / 100, float(dl.group(1)) / 100,
                     float(sl.group(1)) / 100)


def cmp_figures(path: Path) -> dict:
    """{(quantity, cmp, corner, vdd): ((lo, hi) | value, line)} plus ('period', ...)."""
    report = mdread.read(path)
    cols = ("comparator", "corner", "VDD (V)", "period (ns)", "reset (ns)", "window (ns)",
            "detect (ns)", "static delay (ns)", "worst cycle")
    out = {}
    for row in report.section("Results").table(must=cols).rows:
        k = next((k for k, n in CMP4.items() if row["comparator"] == n), None)
        if k is None:
            continue
        key = (k, row["corner"], float(row["VDD (V)"]))
        ln = row.line
        try:
            out[("period",) + key] = (float(row["period (ns)"]) * 1e-9, ln)
            for q in ("reset", "window"):
                v = row[f"{q} (ns)"]
                if v != "-":
                    lo, hi = (float(x) * 1e-9 for x in v.split("-"))
                    out[(q,) + key] = ((lo, hi), ln)
            for q, col in (("detect", "detect (ns)"), ("static delay", "static delay (ns)")):
                if row[col] != "-":
                    out[(q,) + key] = (float(row[col]) * 1e-9, ln)
            if row["worst cycle"] != "-":
                m = re.fullmatch(r"\((\d+),(\d+)\) -> \((\d+),(\d+)\)", row["worst cycle"])
                if not m:
                    raise ValueError
                a0, b0, a1, b1 = (int(x) for x in m.groups())
                if max(a0, b0, a1, b1) > 15:
                    raise ValueError
                out[("worst",) + key] = (((a0, b0), (a1, b1)), ln)
        except ValueError:
            raise ReportError(f"{path} line {ln}: unreadable number in {row['comparator']}") from None
    return out


# =========================================================================== benches

class _ScriptDeck(Deck):
    """A Deck whose .control block also carries control-language statements (bisection in the
    session: the models are loaded once, each round decides the next from the last answer)."""

    def line(self, text: str):
        self.control.append(text)

    def result(self, key, vec: str):
        """A control-language vector, printed as `qN = value` like a `meas` result (no `save`:
        it is not a circuit vector)."""
        nm = self._name(key)
        self.control += [f"let {nm} = {vec}", f"print {nm}"]


def _comparator(deck: Deck, tag: str, k: str, a_src: list[str], b_src: list[str],
                buffered: bool, vdd: float, c_comp: float, clk: str = "clk"):
    """One comparator: own supply vdd_<tag> (ammeter v_<tag>), pulse generator on vpg_<tag>,
    drivers (racmp__buf_1) on the shared driver supply vdrv.  Nodes comp_<tag>, dc_<tag>,
    rb_<tag>."""
    sup, gnd = f"vdd_{tag}", "0"
    deck.add(f"V_{tag} {sup} 0 dc {vdd:.6g}")
    pins = []
    for side, src in (("a", a_src), ("b", b_src)):
        for i in range(4):
            if buffered:
                node = f"p{side}{i}_{tag}"
                deck.instance(f"Xdrv{side}{i}_{tag}", BUF,
                              {"A": src[i], "X": node, "VGND": gnd, "VNB": gnd, "VPB": "vdrv",
                               "VPWR": "vdrv"}, NETLISTS)
            else:
                node = src[i]
            pins.append(node)
    _, xor, orcell, pgen = COMPARATORS[k]
    for i in range(4):
        deck.instance(f"Xxor{i}_{tag}", xor,
                      {"A": pins[i], "B": pins[4 + i], "X": f"c{i}_{tag}", "VGND": gnd,
                       "VNB": gnd, "VPB": sup, "VPWR": sup}, NETLISTS)
    conn = {"A": f"c0_{tag}", "B": f"c1_{tag}", "C": f"c2_{tag}", "D": f"c3_{tag}",
            "VGND": gnd, "VNB": gnd, "VPB": sup, "VPWR": sup}
    if DYNAMIC[k]:
        conn["Z"] = f"comp_{tag}"
        conn.update(DC=f"dc_{tag}", RESET_B=f"rb_{tag}")
        deck.add(f"V_pg_{tag} vpg_{tag} 0 dc {vdd:.6g}")
        deck.instance(f"Xpg_{tag}", pgen,
                      {"CLK": clk, "DC": f"dc_{tag}", "RESET_B": f"rb_{tag}", "VGND": gnd,
                       "VNB": gnd, "VPB": f"vpg_{tag}", "VPWR": f"vpg_{tag}"}, NETLISTS)
    else:
        conn["X"] = f"comp_{tag}"
    deck.instance(f"Xor_{tag}", orcell, conn, NETLISTS)
    deck.add(f"C_{tag} comp_{tag} 0 {c_comp:.6g}")


def _fmt(x: float) -> str:
    return f"{x:.9e}"


# --------------------------------------------------------------------------- glitch + period

@dataclass
class GlitchResult:
    corner: str
    vdd: float
    period: float
    window: float
    start: float
    reset: float
    dcfall: float
    width: dict              # (cmp, pol) -> flagged width (s) or nan
    note: dict               # (cmp, pol) -> text
    rounds: int
    seconds: float = 0.0


def _glitch_bench(m: StudyMethod, corner: str, vdd: float, items: list[tuple[str, str]],
                  work: Path) -> GlitchResult:
    """One ngspice session: calibration transient, baseline, bracket check, fixed rounds."""
    t0 = time.time()
    model, temp = MODEL[corner]
    d = _ScriptDeck(model, temp, f"referee study glitch {corner} {vdd} V", OPTIONS)
    d.add(f"Vdrv vdrv 0 dc {vdd:.6g}")
    d.add(f"Vhi s_hi 0 dc {vdd:.6g}")
    tc = 20 * CLK_EDGE
    d.add(f"Vclk clk 0 pulse(0 {vdd:.6g} {_fmt(tc)} {_fmt(CLK_EDGE)} {_fmt(CLK_EDGE)} 1 2)")
    tags = []
    for k, pol in items:
        tag = f"{k}_{pol}"
        tags.append((tag, k, pol))
        base = 0 if pol == "pos" else 1
        a_src, b_src = [], []
        for side, lst in (("A", a_src), ("B", b_src)):
            for i in range(4):
                if side == "A" and i == m.gbit:
                    lst.append(f"g_{tag}")
                    continue
                v = base if i == m.gbit else m.static_bits[f"{side}{i}"]
                lst.append("s_hi" if v else "0")
        lvl = vdd * base
        d.add(f"Vg_{tag} g_{tag} 0 pulse({lvl:.6g} {lvl:.6g} 0 1e-12 1e-12 1e-12 1)")
        _comparator(d, tag, k, a_src, b_src, True, vdd, m.c_comp)
    dyn = [t for t, k, _ in tags if DYNAMIC[k]]
    if not dyn:
        raise ValueError("the study's period calibration needs a pulse generator: include (b) or (c)")
    for t, _, _ in tags:
        d.save(f"v(comp_{t})")
    for t in dyn:
        d.save(f"v(dc_{t})", f"v(rb_{t})")
    hv = vdd / 2
    rounds = rounds_for(max(m.hi_dyn, m.hi_static) * m.lo_div, m.resolution)
    # control-language vectors live in the const plot only if created before the first tran
    names = ["r_tcal", "r_ok", "r_n", "r_per", "r_w", "r_ws", "r_rst", "r_dcf", "r_x", "r_ex",
             "r_mn", "r_tr", "r_td", "r_tl", "r_t0", "r_t1", "r_end", "r_tmax", "r_cd", "r_cpw"]
    for t, _, _ in tags:
        names += [f"lo_{t}", f"hi_{t}", f"w_{t}", f"pw_{t}", f"base_{t}", f"chk_{t}"]
    for n in names:
        d.line(f"let {n} = 0")
    d.line(f"let r_tcal = {_fmt(20 * tc)}")
    d.line("while (r_ok < 0.5) & (r_n < 8)")
    d.line("  let r_tmax = r_tcal/500")
    d.line("  tran $&r_tmax $&r_tcal 0 $&r_tmax")
    d.line("  let r_ok = 1")
    for t in dyn:
        d.line(f"  meas tran mc_mx_{t} max v(dc_{t}) from=0 to=$&r_tcal")
        d.line(f"  meas tran mc_en_{t} find v(dc_{t}) at=$&r_tcal")
        d.line(f"  if (mc_mx_{t} < {hv:.6g}) | (mc_en_{t} > {hv:.6g})")
        d.line("    let r_ok = 0")
        d.line("  end")
    d.line("  if r_ok < 0.5")
    d.line("    let r_tcal = r_tcal*10")
    d.line("  end")
    d.line("  let r_n = r_n + 1")
    d.line("end")
    t50 = tc + CLK_EDGE / 2
    n = len(dyn)
    for t in dyn:
        d.line(f"meas tran mc_rbf_{t} when v(rb_{t})={hv:.6g} fall=1")
        d.line(f"meas tran mc_rbr_{t} when v(rb_{t})={hv:.6g} rise=1")
        d.line(f"meas tran mc_dcr_{t} when v(dc_{t})={hv:.6g} rise=1")
        d.line(f"meas tran mc_dcf_{t} when v(dc_{t})={hv:.6g} fall=1")
        # window start: the later of the RESET_B and DC rises
        d.line(f"let r_x = ((mc_rbr_{t} + mc_dcr_{t}) + abs(mc_rbr_{t} - mc_dcr_{t}))/2")
        d.line(f"let r_ws = r_ws + (r_x - {_fmt(t50)})/{n}")
        d.line(f"let r_w = r_w + (mc_dcf_{t} - r_x)/{n}")
        d.line(f"let r_rst = r_rst + (mc_rbr_{t} - mc_rbf_{t})/{n}")
        d.line(f"let r_dcf = r_dcf + (mc_dcf_{t} - {_fmt(t50)})/{n}")
    # T = factor x (CLK -> DC fall) rounded up to mantissa x 10^k
    d.line(f"let r_x = {m.t_factor:g}*r_dcf")
    d.line("let r_ex = 10^floor(log10(r_x))")
    d.line("let r_mn = r_x/r_ex")
    d.line("let r_per = 10*r_ex")
    for mant in sorted(m.mantissas, reverse=True):
        d.line(f"if r_mn <= {mant:g}*(1 + 1e-9)")
        d.line(f"  let r_per = {mant:g}*r_ex")
        d.line("end")
    d.line("destroy all")
    # compare-cycle timing from the calibration
    d.line(f"let r_cd = {m.clk_rise:g}*r_per - {_fmt(CLK_EDGE / 2)}")
    d.line(f"let r_cpw = ({m.clk_fall:g} - {m.clk_rise:g})*r_per - {_fmt(CLK_EDGE)}")
    d.line(f"alter @vclk[pulse] = [ 0 {vdd:.6g} $&r_cd {_fmt(CLK_EDGE)} {_fmt(CLK_EDGE)} "
           f"$&r_cpw $&r_per ]")
    d.line(f"let r_tr = r_w/{m.edge_div:g}")
    d.line(f"let r_t0 = {m.clk_rise:g}*r_per + r_ws")
    d.line(f"let r_tl = r_t0 + {m.launch:g}*r_w")
    d.line("let r_td = r_tl - r_tr/2")
    d.line(f"let r_t1 = {m.clk_rise:g}*r_per")
    d.line(f"let r_end = (1 + {m.clk_rise:g})*r_per")
    d.line(f"let r_tmax = r_per/{m.step_glitch}")
    for t, k, _ in tags:
        d.line(f"let lo_{t} = r_w/{m.lo_div:g}")
        d.line(f"let hi_{t} = {m.hi_dyn if DYNAMIC[k] else m.hi_static:g}*r_w")

    def run(label: str, width_vec: str | None, store: str | None, bisect: bool):
        for t, k, pol in tags:
            lo, hi = (0, vdd) if pol == "pos" else (vdd, 0)
            if width_vec is None:
                hi = lo
            wv = width_vec.format(t=t) if width_vec else "r_tr"
            d.line(f"let pw_{t} = {wv} - r_tr")
            d.line(f"alter @vg_{t}[pulse] = [ {lo:.6g} {hi:.6g} $&r_td $&r_tr $&r_tr $&pw_{t} 1 ]")
        d.line("tran $&r_tmax $&r_end 0 $&r_tmax")
        for t, k, _ in tags:
            if DYNAMIC[k]:
                d.line(f"meas tran mg_a_{t} min v(comp_{t}) from=$&r_t1 to=$&r_t0")
                d.line(f"meas tran mg_b_{t} max v(comp_{t}) from=$&r_t0 to=$&r_end")
                cond = (f"(mg_a_{t} <= {m.reset_level * vdd:.6g}) & "
                        f"(mg_b_{t} >= {m.dyn_flag * vdd:.6g})")
            else:
                d.line(f"meas tran mg_a_{t} find v(comp_{t}) at=$&r_tl")
                d.line(f"meas tran mg_b_{t} max v(comp_{t}) from=$&r_tl to=$&r_end")
                cond = (f"(mg_a_{t} <= {m.static_from * vdd:.6g}) & "
                        f"(mg_b_{t} >= {m.static_flag * vdd:.6g})")
            if store:
                d.line(f"if {cond}")
                d.line(f"  let {store}_{t} = 1")
                d.line("end")
            if bisect:
                d.line(f"if {cond}")
                d.line(f"  let hi_{t} = w_{t}")
                d.line("else")
                d.line(f"  let lo_{t} = w_{t}")
                d.line("end")
            d.line(f"echo {label} {t} w= $&w_{t} reset_min= $&mg_a_{t} max= $&mg_b_{t}")
        d.line("destroy all")

    run("baseline", None, "base", False)
    for t, _, _ in tags:
        d.line(f"let w_{t} = hi_{t}")
    run("bracket", "w_{t}", "chk", False)
    for r in range(rounds):
        for t, _, _ in tags:
            d.line(f"let w_{t} = sqrt(lo_{t}*hi_{t})")
        run(f"round{r}", "w_{t}", None, True)
    for key in ("r_ok", "r_per", "r_w", "r_ws", "r_rst", "r_dcf"):
        d.result(key, key)
    for t, _, _ in tags:
        for key in (f"lo_{t}", f"hi_{t}", f"base_{t}", f"chk_{t}"):
            d.result(key, key)
    res = d.run(work)
    if res.get("r_ok") != 1.0 or not res.get("r_per", 0) > 0:
        raise SpiceError(f"{work}/ngspice.out: the period calibration found no complete window "
                         f"(DC high, then low) on the pulse generators of {dyn} at {corner} "
                         f"{vdd} V")
    width, note = {}, {}
    for t, k, pol in tags:
        if not math.isfinite(res.get(f"hi_{t}", math.nan)):
            raise SpiceError(f"{work}/ngspice.out: the glitch bisection of {NAME[k]} {pol} "
                             f"returned nothing (control-script error?)")
        if res[f"base_{t}"] > 0.5:
            width[(k, pol)], note[(k, pol)] = math.nan, "the baseline run (no glitch) flags"
        elif res[f"chk_{t}"] < 0.5:
            width[(k, pol)], note[(k, pol)] = math.nan, "none flagged up to the bracket's end"
        else:
            width[(k, pol)] = res[f"hi_{t}"]
            note[(k, pol)] = (f"bracket {res[f'lo_{t}'] * 1e12:.4g}-{res[f'hi_{t}'] * 1e12:.4g} ps "
                              f"after {rounds} rounds")
    return GlitchResult(corner, vdd, res["r_per"], res["r_w"], res["r_ws"], res["r_rst"],
                        res["r_dcf"], width, note, rounds, time.time() - t0)


# --------------------------------------------------------------------------- energy

def covering_set() -> list[tuple[int, int]]:
    """The stated 23-cycle covering set, read literally (see the module docstring)."""
    v = [(0, 0)]
    for i in range(4):
        v += [(1 << i, 0), (0, 0)]
    v.append((15, 15))
    for i in range(4):
        v += [(15 ^ (1 << i), 15), (15, 15)]
    v += [(0, 15), (15, 15)]
    v += [(0, 0), (15, 15)]
    v.append(v[-1])
    return v


def _bit_sources(d: Deck, tag: str, vec: list[tuple[int, int]], period: float, edge: float,
                 vdd: float, t0: float = 0.0) -> tuple[list[str], list[str]]:
    """PWL sources for the 8 inputs of one comparator, changing (50 % point) at t0 + k T."""
    a_src, b_src = [], []
    tstop = t0 + len(vec) * period
    for side, lst, idx in (("a", a_src, 0), ("b", b_src, 1)):
        for i in range(4):
            lvl = [(x[idx] >> i) & 1 for x in vec]
            ev = [(t0 + c * period - edge / 2, edge, vdd * lvl[c])
                  for c in range(1, len(vec)) if lvl[c] != lvl[c - 1]]
            node = f"s{side}{i}_{tag}"
            d.add(f"V{side}{i}_{tag} {node} 0 "
                  + pwl(ramp_events(vdd * lvl[0], ev, tstop + period)))
            lst.append(node)
    return a_src, b_src


@dataclass
class EnergyResult:
    corner: str
    vdd: float
    period: float
    energy: dict             # (cmp, 'equal'|'diff') -> J (mean over the class)
    spread: dict             # (cmp, class) -> (min, max)
    seconds: float = 0.0


def _energy_bench(m: StudyMethod, corner: str, vdd: float, period: float, window: float,
                  cmps: list[str], work: Path) -> EnergyResult:
    t0 = time.time()
    model, temp = MODEL[corner]
    vec = covering_set()
    if len(vec) != m.n_vectors:
        raise ReportError(f"{STUDY}: the covering set has {m.n_vectors} cycles; the referee's "
                          f"literal reading has {len(vec)}")
    d = Deck(model, temp, f"referee study energy {corner} {vdd} V", OPTIONS)
    d.add(f"Vdrv vdrv 0 dc {vdd:.6g}")
    edge = window / m.edge_div
    tstop = len(vec) * period
    d.add(f"Vclk clk 0 pulse(0 {vdd:.6g} {_fmt(m.clk_rise * period - CLK_EDGE / 2)} "
          f"{_fmt(CLK_EDGE)} {_fmt(CLK_EDGE)} {_fmt((m.clk_fall - m.clk_rise) * period - CLK_EDGE)}"
          f" {_fmt(period)})")
    for k in cmps:
        a_src, b_src = _bit_sources(d, k, vec, period, edge, vdd)
        _comparator(d, k, k, a_src, b_src, True, vdd, m.c_comp)
    d.tran(period / 1000, tstop, period / m.step_tt)
    classes = {}
    for c in range(1, len(vec)):
        eq, prev_eq = vec[c][0] == vec[c][1], vec[c - 1][0] == vec[c - 1][1]
        switched = vec[c] != vec[c - 1]
        cls = "equal" if (eq and prev_eq and switched) else ("diff" if not eq else None)
        if cls:
            classes.setdefault(cls, []).append(c)
            for k in cmps:
                d.integ((k, cls, c), f"i(v_{k})", c * period, (c + 1) * period)
    res = d.run(work)
    energy, spread = {}, {}
    for k in cmps:
        for cls, cyc in classes.items():
            e = [-vdd * res[(k, cls, c)] for c in cyc]
            energy[(k, cls)] = sum(e) / len(e)
            spread[(k, cls)] = (min(e), max(e))
    return EnergyResult(corner, vdd, period, energy, spread, time.time() - t0)


# --------------------------------------------------------------------------- comparators.md

def cmp_vectors() -> list[tuple[int, int]]:
    """Single-bit differences entered through A and through B from (0,0) and (15,15), each left
    back to its equal pair; then the four-bit difference (15,0) and back."""
    v = [(0, 0)]
    for i in range(4):
        v += [(1 << i, 0), (0, 0), (0, 1 << i), (0, 0)]
    v.append((15, 15))
    for i in range(4):
        v += [(15 ^ (1 << i), 15), (15, 15), (15, 15 ^ (1 << i)), (15, 15)]
    v += [(15, 0), (15, 15)]
    return v


@dataclass
class CmpResult:
    corner: str
    vdd: float
    period: float
    reset: dict = field(default_factory=dict)     # cmp -> [per cycle]
    window: dict = field(default_factory=dict)
    detect: dict = field(default_factory=dict)
    static_delay: dict = field(default_factory=dict)
    at_stated: dict = field(default_factory=dict)  # cmp -> detect / static delay at the stated cycle
    complete: bool = True    # the whole vector subset ran (worst-over-cycles figures are valid)
    seconds: float = 0.0


def _cmp_bench(m: CmpMethod, corner: str, vdd: float, period: float, cmps: list[str],
               n_cycles: int | None, worst: dict, work: Path) -> CmpResult:
    """The comparators `cmps` side by side on the referee's subset (its first n_cycles, or all),
    followed by each comparator's stated worst transition (worst: cmp -> ((A,B), (A,B)))."""
    t0 = time.time()
    model, temp = MODEL[corner]
    vec = cmp_vectors()
    if n_cycles:
        vec = vec[:n_cycles]
    stated_cycle = {}
    for k in cmps:
        if k in worst:
            vec += list(worst[k])
            stated_cycle[k] = len(vec) - 1
    edge = m.edge * period
    d = Deck(model, temp, f"referee comparators {corner} {vdd} V", OPTIONS)
    d.add(f"Vclk clk 0 pulse(0 {vdd:.6g} {_fmt(m.clk_rise * period)} {_fmt(edge)} {_fmt(edge)} "
          f"{_fmt((m.clk_fall - m.clk_rise) * period - edge)} {_fmt(period)})")
    for k in cmps:
        # each edge starts at the cycle start: its 50 % point half an edge later
        a_src, b_src = _bit_sources(d, f"i{k}", vec, period, edge, vdd, t0=edge / 2)
        _comparator(d, k, k, a_src, b_src, False, vdd, m.c_comp)
    hv = vdd / 2
    tstop = len(vec) * period
    d.tran(period / 1000, tstop, period / 400)
    for c in range(1, len(vec)):
        c0, c1 = c * period, (c + 1) * period
        tclk = c0 + m.clk_rise * period
        for k in cmps:
            if DYNAMIC[k]:
                d.when((k, "rbf", c), f"v(rb_{k})", hv, "fall", tclk, c1, 1)
                d.when((k, "rbr", c), f"v(rb_{k})", hv, "rise", tclk, c1, 1)
                d.when((k, "dcr", c), f"v(dc_{k})", hv, "rise", tclk, c1, 1)
                d.when((k, "dcf", c), f"v(dc_{k})", hv, "fall", tclk, c1, 1)
                if vec[c][0] != vec[c][1]:
                    d.when((k, "det", c), f"v(comp_{k})", m.detect_level * vdd, "rise", tclk,
                           min(c1 + m.clk_rise * period, tstop), 1)
            else:
                eq, prev_eq = vec[c][0] == vec[c][1], vec[c - 1][0] == vec[c - 1][1]
                if eq != prev_eq:
                    d.when((k, "sd", c), f"v(comp_{k})", m.static_level * vdd,
                           "fall" if eq else "rise", c0, c1, 1)
    res = d.run(work)
    out = CmpResult(corner, vdd, period, complete=n_cycles is None)
    for k in cmps:
        if DYNAMIC[k]:
            rs, ws, de = [], [], {}
            for c in range(1, len(vec)):
                rbf, rbr = res[(k, "rbf", c)], res[(k, "rbr", c)]
                dcr, dcf = res[(k, "dcr", c)], res[(k, "dcf", c)]
                start = max(rbr, dcr)
                rs.append(rbr - rbf)
                ws.append(dcf - start)
                if (k, "det", c) in res:
                    de[c] = res[(k, "det", c)] - start
            out.reset[k], out.window[k], out.detect[k] = rs, ws, list(de.values())
            per_cycle = de
        else:
            per_cycle = {key[2]: res[key] - key[2] * period - edge / 2 for key in res
                         if key[1] == "sd" and key[0] == k}
            out.static_delay[k] = list(per_cycle.values())
        if k in stated_cycle:
            out.at_stated[k] = per_cycle.get(stated_cycle[k], math.nan)
    out.seconds = time.time() - t0
    return out


# =========================================================================== plan, measure

@dataclass
class Plan:
    glitch: dict             # (corner, vdd) -> [(cmp, pol)]
    energy: dict             # (corner, vdd) -> [cmp]
    cmp: list                # [(corner, vdd, [cmp], n_cycles | None)], one bench each


def plan(reduced: bool) -> Plan:
    if reduced:
        # CI: the headline glitch of (a) and (b) at each supply (the worse polarity of the
        # report's ranking), the energy of (a), the pulse generator's reset and window over
        # the first cycles, and (a)'s static delay and (b)'s detect at their stated worst cycles
        # (the worst-over-cycles figures need the whole vector subset)
        return Plan(glitch={("tt", 1.8): [("a", "neg"), ("b", "neg")],
                            ("tt", 0.5): [("a", "pos"), ("b", "pos")]},
                    energy={("tt", 1.8): ["a"], ("tt", 0.5): ["a"]},
                    cmp=[("tt", 1.8, ["a", "b"], 6), ("tt", 0.5, ["a", "b"], 6)])
    allg = [(k, p) for k in "abc" for p in ("pos", "neg")]
    # every row of reports/comparators.md: the static and the pseudo-dynamic comparators in
    # separate benches (one transient's step is set by the fastest edge of all it holds)
    cmp = [(corner, vdd, group, None) for corner in ("tt", "ss") for vdd in (1.8, 0.5)
           for group in (["a", "d"], ["b", "c"], ["b_2", "c_2"])]
    return Plan(glitch={("tt", 1.8): allg, ("tt", 0.5): allg},
                energy={("tt", 1.8): ["a", "b", "c"], ("tt", 0.5): ["a", "b", "c"]},
                cmp=cmp)


@dataclass
class Measured:
    glitch: dict = field(default_factory=dict)    # (corner, vdd) -> GlitchResult
    energy: dict = field(default_factory=dict)    # (corner, vdd) -> EnergyResult
    cmp: dict = field(default_factory=dict)       # (corner, vdd, group) -> CmpResult


def _vtag(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def _study_chain(m: StudyMethod, p: Plan, corner: str, vdd: float, work: Path):
    """Glitch session (which calibrates the period), then the energy session at that period."""
    g = _glitch_bench(m, corner, vdd, p.glitch[(corner, vdd)],
                      work / f"glitch_{corner}_{_vtag(vdd)}")
    e = None
    if (corner, vdd) in p.energy:
        e = _energy_bench(m, corner, vdd, g.period, g.window, p.energy[(corner, vdd)],
                          work / f"energy_{corner}_{_vtag(vdd)}")
    return g, e


def measure(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> Measured:
    """Run the referee's benches (as parallel ngspice processes, at most MAX_PARALLEL)."""
    work = Path(work)
    reports_dir = Path(reports_dir)
    sm = study_method(reports_dir / "study.md")
    cm = cmp_method(reports_dir / "comparators.md")
    cfig = cmp_figures(reports_dir / "comparators.md")
    p = plan(reduced)
    out = Measured()
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        # the study chains (glitch, then energy at the calibrated period) are the longest: first
        for corner, vdd in p.glitch:
            jobs[pool.submit(_study_chain, sm, p, corner, vdd, work)] = ("study", corner, vdd)
        for corner, vdd, cmps, ncyc in p.cmp:
            per = {cfig[("period", k, corner, vdd)][0] for k in cmps
                   if ("period", k, corner, vdd) in cfig}
            if len(per) != 1:
                raise ReportError(f"{reports_dir / 'comparators.md'}: {corner} {vdd} V rows state "
                                  f"periods {sorted(per)} for {cmps}; the bench needs one")
            worst = {k: cfig[("worst", k, corner, vdd)][0] for k in cmps
                     if ("worst", k, corner, vdd) in cfig}
            group = "_".join(cmps)
            jobs[pool.submit(_cmp_bench, cm, corner, vdd, per.pop(), cmps, ncyc, worst,
                             work / f"cmp_{corner}_{_vtag(vdd)}_{group}")] = \
                ("cmp", corner, vdd, group)
        for fut in cf.as_completed(jobs):
            kind, corner, vdd, *group = jobs[fut]
            r = fut.result()
            if kind == "study":
                out.glitch[(corner, vdd)] = r[0]
                if r[1] is not None:
                    out.energy[(corner, vdd)] = r[1]
            else:
                out.cmp[(corner, vdd, group[0])] = r
    return out


# =========================================================================== compare

def _range_row(report: str, entry: str, lo: float, hi: float, values: list[float], tol: float,
               unit_scale: float, unit: str) -> Row:
    mean = sum(values) / len(values) if values else math.nan
    ok = bool(values) and all(lo * (1 - tol) <= v <= hi * (1 + tol) for v in values)
    note = (f"report range {lo / unit_scale:.4g}-{hi / unit_scale:.4g} {unit} widened by "
            f"{tol:.0%}; referee cycles {min(values) / unit_scale:.4g}-"
            f"{max(values) / unit_scale:.4g} {unit}" if values else "no referee cycle measured")
    return Row(report, entry, (lo + hi) / 2 / unit_scale, mean / unit_scale, unit, tol,
               note=note, ok_override=ok)


def compare(meas: Measured, reports_dir: Path = ROOT / "reports") -> list[Row]:
    reports_dir = Path(reports_dir)
    ls, lc = limits("study"), limits("comparators")
    sfig = study_figures(reports_dir / "study.md")
    cfig = cmp_figures(reports_dir / "comparators.md")
    rows = []
    for (corner, vdd), g in sorted(meas.glitch.items(), key=lambda x: (x[0][0], -x[0][1])):
        for (k, pol), w in g.width.items():
            key = ("glitch", k, corner, vdd, pol)
            stated, line, snote = sfig.get(key, (math.nan, 0, "report states no figure"))
            entry = (f"{NAME[k]} {corner} {vdd:g} V {pol}: minimum detectable glitch "
                     f"(source width)")
            note = "; ".join(x for x in (snote, g.note[(k, pol)],
                                         f"T {g.period * 1e9:.4g} ns, W {g.window * 1e9:.4g} ns",
                                         f"line {line}" if line else "") if x)
            rows.append(Row(STUDY, entry, stated * 1e12, w * 1e12, "ps", ls["glitch_rel"],
                            note=note))
    for (corner, vdd), e in sorted(meas.energy.items(), key=lambda x: (x[0][0], -x[0][1])):
        for (k, cls), val in e.energy.items():
            stated, line, _ = sfig.get(("energy", k, corner, vdd, cls), (math.nan, 0, ""))
            lo, hi = e.spread[(k, cls)]
            entry = f"{NAME[k]} {corner} {vdd:g} V {cls} vectors: energy per comparison"
            rows.append(Row(STUDY, entry, stated * 1e15, val * 1e15, "fJ", ls["energy_rel"],
                            note=f"referee cycles {lo * 1e15:.4g}-{hi * 1e15:.4g} fJ, "
                                 f"T {e.period * 1e9:.4g} ns; line {line}"))
    for (corner, vdd, _), c in sorted(meas.cmp.items(),
                                      key=lambda x: (x[0][0], -x[0][1], x[0][2])):
        for k in sorted(set(c.reset) | set(c.static_delay)):
            for q, vals, tol in (("reset", c.reset.get(k), lc["reset_rel"]),
                                 ("window", c.window.get(k), lc["window_rel"])):
                if vals is None:
                    continue
                st = cfig.get((q, k, corner, vdd))
                entry = f"{CMP4[k]} {corner} {vdd:g} V: pulse generator {q} (ns)"
                if st is None:
                    rows.append(Row(CMPREP, entry, math.nan, math.nan, "ns", tol,
                                    note="report states no figure"))
                    continue
                rows.append(_range_row(CMPREP, entry, st[0][0], st[0][1], vals, tol, 1e-9, "ns"))
            for q, vals, tol in (("detect", c.detect.get(k), lc["detect_rel"]),
                                 ("static delay", c.static_delay.get(k), lc["static_delay_rel"])):
                if vals is None:
                    continue
                st = cfig.get((q, k, corner, vdd))
                wc = cfig.get(("worst", k, corner, vdd))
                entry = f"{CMP4[k]} {corner} {vdd:g} V: {q} (ns) at the stated worst cycle"
                if wc is None:
                    rows.append(Row(CMPREP, entry, st[0] * 1e9 if st else math.nan, math.nan,
                                    "ns", tol, note="report states no worst cycle"))
                else:
                    (a0, b0), (a1, b1) = wc[0]
                    rows.append(Row(CMPREP, entry, st[0] * 1e9 if st else math.nan,
                                    c.at_stated.get(k, math.nan) * 1e9, "ns", tol,
                                    note=f"cycle ({a0},{b0}) -> ({a1},{b1}); line {wc[1]}"))
                if not c.complete:
                    continue
                entry = f"{CMP4[k]} {corner} {vdd:g} V: {q} (ns), worst over cycles"
                good = [v for v in vals if math.isfinite(v)]
                meas_v = max(good) if good and len(good) == len(vals) else math.nan
                note = (f"referee {len(vals)} cycles {min(good) * 1e9:.4g}-{max(good) * 1e9:.4g} ns"
                        if good else "no crossing measured")
                if len(good) != len(vals):
                    note += f"; {len(vals) - len(good)} cycles without the crossing"
                rows.append(Row(CMPREP, entry, st[0] * 1e9 if st else math.nan, meas_v * 1e9, "ns",
                                tol, note=note))
    return rows


def check(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Re-measure the comparator figures of reports/study.md and reports/comparators.md."""
    return compare(measure(reduced, work, reports_dir), reports_dir)
