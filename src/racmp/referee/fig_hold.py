"""The DOR4 keeper hold figures of reports/comparators.md ('## Keeper hold, <corner> <T> C'),
re-measured on the referee's own bench from the extracted cells (build/ext/<cell>.c.spice).

The method is read from the report's own text, as follows; a statement the bench needs that the
section no longer makes is a ReportError naming the report, the section's line and the statement.
  - heading: the process corner (the model section of the kit's combined library) and the
    temperature;
  - 'All inputs low': A, B, C, D at ground throughout;
  - 'Sequence: RESET_B low (precharge) for r x the window, DC rises d x the window after RESET_B
    rose and stays high for the window (edges e x the window); Z loaded with C fF': r, d, e and
    C are parsed; the window W is the row's 'window (ns)'.  Every edge a linear 0-100 % ramp
    of e W starting at its stated time: RESET_B rises at r W, DC rises d W later and falls W
    after it rose.  'While DC is high' is stated: from the start of its rising edge to the start
    of its falling edge (the falling edge's coupling kicks N down before the foot is off: an
    interval into that edge gives min V(N) up to 3.3 mV lower at 1.8 V, 1.3 mV at 0.5 V,
    dor4wk_1 ff 125 C; the rising edge kicks N up);
  - 'min V(N) = the lowest V(N) while DC is high (...)': ngspice `meas min` over that interval;
  - 'Z trip = V(N) at which Z crosses p% VDD in a DC sweep of N forced on a second copy of the
    cell (RESET_B high, DC and the inputs low)': a second instance in the same deck with N on
    an ideal source swept 0 -> VDD in SWEEP_STEPS steps; ngspice `meas dc ... when` interpolates
    the crossing (Z falls as N rises; its first crossing);
  - 'margin = min V(N) - Z trip; pass iff margin > 0 and Z stays below q% VDD': margin from the
    two figures above, Z's maximum while DC is high against q % VDD.

Node N (the dynamic node) is found in the extracted netlist by the cell's documented topology
(src/racmp/cells/compare.py, the DOR4: T1, a pfet with gate RESET_B, precharges N from VPWR):
N is the terminal other than VPWR of the one pfet whose gate is RESET_B and which touches VPWR,
and it must be the gate of both devices of an inverter onto Z (the output inverter), else the
netlist is not a DOR4 as documented and the bench refuses it.  N is probed through a copy of the
subcircuit with N added as a port, written into the referee's work folder.

One ngspice session per cell, every supply of that cell in it (each row its own supply, sources
and two cell copies), one transient (maximum step window / STEPS_PER_WINDOW), then one DC sweep
per row; models loaded once.  The sessions run one after the other.
Reduced (CI): racmp__dor4fb_1 (the feedback keeper, whose keeper holds N only while Z is low)
at every supply the report states for it (1.8 and 0.5 V): one session; full: every row.

API: `check(reduced, work, reports_dir)` -> [Row] is `compare(measure(reduced, work,
reports_dir), reports_dir)`; the two halves are separate so that a test can simulate once and
compare damaged copies of the report against the same measurement.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from racmp.referee import mdread
from racmp.referee.mdread import ReportError
from racmp.referee.rows import ROOT, Row, limits
from racmp.referee.spice import Deck, SpiceError, extracted, extracted_path, pwl, ramp_events

CMPREP = "reports/comparators.md"
EXT = ROOT / "build" / "ext"
SECTION = r"Keeper hold, (tt|ss|ff|sf|fs) (-?\d+(?:\.\d+)?) C"
COLS = ("cell", "VDD (V)", "window (ns)", "min V(N) (V)", "Z trip (V)", "margin (mV)", "result")
REDUCED_CELLS = ("racmp__dor4fb_1",)
INPUTS = ("A", "B", "C", "D")
STEPS_PER_WINDOW = 2000    # transient maximum time step = window / this (0.24 ns at 482 ns)
SWEEP_STEPS = 2000         # Z trip: N swept 0 -> VDD in VDD / this (0.9 mV at 1.8 V)
# Integration: the referee's Gear / reltol 1e-4 / chgtol 1e-18 C, and abstol 1e-15 A: N's
# droop over the window is set by pA leakage currents on a node of a few fF (1 mV in 482 ns on
# 2 fF is 4 pA), so the current tolerance is held below them (measured: ngspice's default 1 pA,
# reltol 1e-5, trapezoidal, or a max step of window/500 or /8000 move no figure by 0.01 mV).
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-15"


# =========================================================================== report text

@dataclass(frozen=True)
class HoldMethod:
    corner: str              # model section of the kit's library
    temp: float              # C
    reset: float             # RESET_B's rise starts at this x the window
    dc_delay: float          # DC's rise starts this x the window after RESET_B's
    edge: float              # every edge 0-100 % in this x the window
    c_z: float               # F on Z
    trip_level: float        # Z trip: Z crossing this fraction of VDD
    z_limit: float           # pass iff margin > 0 and Z below this fraction of VDD


def _stated(pattern: str, text: str, sec: mdread.Section, what: str) -> re.Match:
    m = re.search(pattern, text)
    if not m:
        raise ReportError(f"{mdread.where(sec.path, sec.line)}: '{sec.heading.strip()}' does not "
                          f"state the {what} (looked for /{pattern}/)")
    return m


def hold_method(path) -> HoldMethod:
    """The keeper hold method as the report states it (see the module docstring)."""
    sec = mdread.read(path).section(SECTION)
    t = " ".join(sec.text.split())
    num = r"(\d+(?:\.\d+)?)"
    _stated(r"All inputs low, DC high after a reset for the window", t, sec,
            "input levels ('All inputs low')")
    s = _stated(r"RESET_B low \(precharge\) for " + num + r" x the window, DC rises " + num +
                r" x the window after RESET_B rose and stays high for the window \(edges " + num +
                r" x the window, each starting at its stated time\)", t, sec,
                "sequence (reset, DC delay and edges)")
    cz = _stated(r"Z loaded with " + num + r" fF", t, sec, "Z load")
    _stated(r"min V\(N\) = the lowest V\(N\) while DC is high \(from the start of its rising "
            r"edge to the start of its falling edge\)", t, sec, "definition of min V(N)")
    tr = _stated(r"Z trip = V\(N\) at which Z crosses " + num + r"% VDD in a DC sweep of N forced "
                 r"on a second copy of the cell \(RESET_B high, DC and the inputs low\)", t, sec,
                 "definition of the Z trip point")
    _stated(r"margin = min V\(N\) - Z trip\b", t, sec, "definition of the margin")
    ps = _stated(r"pass iff margin > 0 and Z stays below " + num + r"% VDD", t, sec,
                 "pass criterion")
    return HoldMethod(sec.match.group(1), float(sec.match.group(2)), float(s.group(1)),
                      float(s.group(2)), float(s.group(3)), float(cz.group(1)) * 1e-15,
                      float(tr.group(1)) / 100, float(ps.group(1)) / 100)


@dataclass(frozen=True)
class HoldFigure:
    cell: str
    vdd: float               # V
    window: float            # s
    vmin: float              # V
    trip: float              # V
    margin_mv: float
    passed: bool
    line: int

    @property
    def key(self):
        return (self.cell, self.vdd, self.window)


def hold_figures(path) -> list[HoldFigure]:
    """The rows of the keeper hold table."""
    sec = mdread.read(path).section(SECTION)
    figs = []
    for row in sec.table(must=COLS).rows:
        at = mdread.where(sec.path, row.line)
        if row["result"] not in ("pass", "FAIL"):
            raise ReportError(f"{at}: result '{row['result']}' is neither 'pass' nor 'FAIL'")
        v = {c: mdread.number(row[c], at, c) for c in COLS[1:6]}
        figs.append(HoldFigure(row["cell"], v["VDD (V)"], v["window (ns)"] * 1e-9,
                               v["min V(N) (V)"], v["Z trip (V)"], v["margin (mV)"],
                               row["result"] == "pass", row.line))
    if not figs:
        raise ReportError(f"{mdread.where(sec.path, sec.line)}: the keeper hold table has no rows")
    return figs


def _selected(reduced: bool, path: Path) -> list[HoldFigure]:
    figs = hold_figures(path)
    if reduced:
        figs = [f for f in figs if f.cell in REDUCED_CELLS]
        missing = set(REDUCED_CELLS) - {f.cell for f in figs}
        if missing:
            raise ReportError(f"{path}: no keeper hold row for {sorted(missing)} (the reduced "
                              f"referee set)")
    return figs


# =========================================================================== netlist

def mos_devices(text: str) -> list[tuple]:
    """(name, drain, gate, source, model) of the MOS devices of a subcircuit's text."""
    out = []
    for ln in text.splitlines()[1:]:
        f = [x for x in ln.split() if "=" not in x]
        if len(f) >= 6 and f[0][0].upper() in "XM" and "fet" in f[5].lower():
            out.append((f[0], f[1], f[2], f[3], f[5].lower()))
    return out


def node_n(cell: str, netlist_dir) -> tuple[list[str], str, str]:
    """(ports, subcircuit text, N) of a DOR4 cell's extracted netlist: N is the non-VPWR
    terminal of the pfet gated by RESET_B (the precharge device T1), and must drive Z through an
    inverter (a pfet and an nfet gated by N, each with Z on a terminal)."""
    path = extracted_path(cell, netlist_dir)
    ports, text = extracted(cell, netlist_dir)
    devs = mos_devices(text)
    pre = [d for d in devs if "pfet" in d[4] and d[2] == "RESET_B" and "VPWR" in (d[1], d[3])]
    if len(pre) != 1:
        raise SpiceError(f"{path}: {cell}: {len(pre)} pfets with gate RESET_B on VPWR (the "
                         f"DOR4's precharge device T1 is one)")
    name, dr, _, so, _ = pre[0]
    n = so if dr == "VPWR" else dr
    if n in ports:
        raise SpiceError(f"{path}: {cell}: the precharge pfet {name} drives the port {n}, not an "
                         f"internal node N")
    inv = {"pfet" if "pfet" in d[4] else "nfet" for d in devs if d[2] == n and "Z" in (d[1], d[3])}
    if inv != {"pfet", "nfet"}:
        raise SpiceError(f"{path}: {cell}: node {n} (precharged by {name}) does not drive Z "
                         f"through an inverter (devices gated by it onto Z: {sorted(inv)})")
    return ports, text, n


def probe_copy(cell: str, netlist_dir, out_dir: Path) -> str:
    """Write out_dir/<cell>.c.spice, the cell's subcircuit with N added as its last port; N."""
    ports, text, n = node_n(cell, netlist_dir)
    head, rest = text.split("\n", 1)
    toks = head.split()
    k = next((i for i, x in enumerate(toks) if "=" in x), len(toks))
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell}.c.spice").write_text(
        f"* {cell} from {extracted_path(cell, netlist_dir)}, node N ({n}) added as a port by "
        f"the referee\n" + " ".join(toks[:k] + [n] + toks[k:]) + "\n" + rest)
    return n


# =========================================================================== bench

def hold_session(cell: str, items: list, m: HoldMethod, work: Path, netlist_dir=EXT) -> dict:
    """One ngspice session: per (vdd, window) of `items` a copy of `cell` through the stated
    sequence (its own supply and sources, Z loaded) and a second copy with N forced (RESET_B
    high, DC and the inputs low) for the Z trip sweep.  {(vdd, window): {'vmin', 'zmax', 'trip',
    'vstart' (V(N) as DC reaches its high level), 'node'}}."""
    work = Path(work)
    pdir = work / "netlist"
    n = probe_copy(cell, netlist_dir, pdir)
    d = Deck(m.corner, m.temp, f"referee keeper hold {cell} {m.corner} {m.temp:g} C", OPTIONS)
    plan = []
    for k, (vdd, w) in enumerate(items):
        e = m.edge * w
        t_rb = m.reset * w                      # edge starts, as stated
        t_on = t_rb + m.dc_delay * w
        t_off = t_on + w
        tstop = t_off + e
        d.add(f"Vdd{k} vdd{k} 0 {vdd:g}")
        d.add(f"Vrb{k} rb{k} 0 " + pwl(ramp_events(0.0, [(t_rb, e, vdd)], tstop)))
        d.add(f"Vdc{k} dc{k} 0 " + pwl(ramp_events(0.0, [(t_on, e, vdd), (t_off, e, 0.0)],
                                                   tstop)))
        d.add(f"Vnf{k} nf{k} 0 0")
        base = {p: "0" for p in INPUTS + ("VGND", "VNB")}
        base.update(VPWR=f"vdd{k}", VPB=f"vdd{k}")
        d.instance(f"Xh{k}", cell, dict(base, DC=f"dc{k}", RESET_B=f"rb{k}", Z=f"z{k}",
                                        **{n: f"n{k}"}), pdir)
        d.instance(f"Xt{k}", cell, dict(base, DC="0", RESET_B=f"vdd{k}", Z=f"zt{k}",
                                        **{n: f"nf{k}"}))
        d.add(f"Cz{k} z{k} 0 {m.c_z:.6g}")
        plan.append((k, vdd, w, t_on, t_off, tstop))
    tmax = min(p[2] for p in plan) / STEPS_PER_WINDOW
    d.tran(tmax, max(p[5] for p in plan), tmax)
    for k, vdd, w, t_on, t_off, _ in plan:
        e = m.edge * w                          # 'while DC is high', as stated
        d.extreme((k, "vmin"), f"v(n{k})", "min", t_on, t_off)
        d.extreme((k, "zmax"), f"v(z{k})", "max", t_on, t_off)
        d.find_at((k, "vstart"), f"v(n{k})", t_on + e)
    for k, vdd, *_ in plan:
        d.control.append(f"dc Vnf{k} 0 {vdd:.9g} {vdd / SWEEP_STEPS:.9g}")
        d.dc_when((k, "trip"), f"v(zt{k})", m.trip_level * vdd, "CROSS", 1)
    res = d.run(work)
    return {(vdd, w): {q: res[(k, q)] for q in ("vmin", "zmax", "trip", "vstart")} | {"node": n}
            for k, vdd, w, *_ in plan}


# =========================================================================== measure / compare

@dataclass
class Measured:
    reduced: bool
    method: HoldMethod
    got: dict = field(default_factory=dict)       # HoldFigure.key -> hold_session's dict
    seconds: float = 0.0


def measure(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> Measured:
    """Simulate what the keeper hold rows (or the reduced set) need: one session per cell, one
    after the other."""
    t0 = time.time()
    path = Path(reports_dir) / "comparators.md"
    m = hold_method(path)
    cells: dict = {}
    for f in _selected(reduced, path):
        items = cells.setdefault(f.cell, [])
        if (f.vdd, f.window) not in items:
            items.append((f.vdd, f.window))
    out = Measured(reduced, m)
    for cell, items in cells.items():
        for (vdd, w), got in hold_session(cell, items, m, Path(work) / cell).items():
            out.got[(cell, vdd, w)] = got
    out.seconds = time.time() - t0
    return out


def compare(measured: Measured, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Rows: the keeper hold figures (those `measured` covers) against the measurement."""
    lh = limits("hold")
    path = Path(reports_dir) / "comparators.md"
    m = hold_method(path)
    if m != measured.method:
        raise ReportError(f"{path}: the keeper hold method changed since the measurement "
                          f"({measured.method} -> {m})")
    rows = []
    for f in _selected(measured.reduced, path):
        got = mdread.measured(measured.got.get(f.key), path, f.line, f"{f.cell} {f.vdd:g} V")
        where = f"{f.cell} {m.corner} {m.temp:g} C {f.vdd:g} V keeper hold"
        margin = got["vmin"] - got["trip"]
        z_ok = got["zmax"] < m.z_limit * f.vdd
        passed = bool(margin > 0 and z_ok)           # False where a figure is NaN
        note = (f"line {f.line}; window {f.window * 1e9:g} ns; N = {got['node']} (precharged "
                f"by the RESET_B pfet); V(N) {got['vstart']:.4f} V as DC reaches its high level, "
                f"Z max {got['zmax']:.4g} V")
        rows += [
            Row(CMPREP, f"{where}: min V(N) while DC is high", f.vmin * 1e3, got["vmin"] * 1e3,
                "mV", lh["vmin_abs_mv"], absolute=True, note=note),
            Row(CMPREP, f"{where}: Z trip point (V(N) at Z {m.trip_level:.0%} VDD)",
                f.trip * 1e3, got["trip"] * 1e3, "mV", lh["trip_abs_mv"], absolute=True,
                note=note),
            Row(CMPREP, f"{where}: margin (min V(N) - Z trip)", f.margin_mv, margin * 1e3, "mV",
                lh["margin_abs_mv"], absolute=True, note=note),
            Row(CMPREP, f"{where}: verdict (margin > 0 and Z below {m.z_limit:.0%} VDD)",
                1.0 if f.passed else 0.0, 1.0 if passed else 0.0, "pass=1", 0.0, absolute=True,
                note=f"stated {'pass' if f.passed else 'FAIL'}; referee margin "
                     f"{margin * 1e3:.1f} mV, Z {'below' if z_ok else 'NOT below'} "
                     f"{m.z_limit:.0%} VDD; {note}",
                ok_override=f.passed == passed)]
    return rows


def check(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Every keeper hold figure of reports/comparators.md, one Row each."""
    return compare(measure(reduced, work, reports_dir), reports_dir)
