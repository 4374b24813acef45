"""The referee's re-measurement of the block timing of reports/blocks.md and of the tie-cell
figures of reports/cells.md.

What is known of each report comes from its own text (its table rows and stated method, parsed
here), from the committed block inputs (blocks/<x>/racmp_cmp16_<x>.v and the row's Liberty
corner's SDC, racmp_cmp16_<x>.<corner>.sdc), from the Liberty
file each row names (read with the referee's libread: units, slew thresholds, pin directions,
clock pins, arc types and senses, functions; never a delay table), from the Magic-extracted cells
(build/ext/<cell>.c.spice) and from the routed block's SPEF, if the block flow left one.
Everything is simulated with the referee's deck writer (spice.Deck) and measured with ngspice
`meas`.

reports/blocks.md, 'Timing' table: worst setup arrival (ns) per block and Liberty file
    Stated: OpenSTA on the routed netlist with the OpenRCX SPEF, each Liberty file at its own
    supply with the block's SDC; the row's period; 'worst path (start -> end)'.
    The referee's path bench, as read here:
      * the deck: every instance of the block's structural Verilog (logic, spare cells, tie
        cells, the clock cells and the pulse generator of blocks b and c) as its extracted
        subcircuit, flat; VPWR = VPB = VDD, VGND = VNB = 0; tap and fill cells (added by the
        flow, no devices) left out.  Corner, supply and temperature from the Liberty file's
        name (racmp__tt_025C_1v80.lib: tt models, 25 C, 1.8 V).
      * wire: each net's SPEF total (*D_NET: wire and coupling C, the coupling lumped to ground
        as STA does by default) as one capacitor on the net's single node; wire R is neglected:
        the data nets of the compared paths have <= 50 ohm (Elmore delay < 0.5 ps, < 0.1 % of
        the fastest path); the clock nets of b and c (up to 165 ohm) are driven by the ideal
        clock at the net, as STA's ideal clock has no wire delay either.
        The SPEF is build/blocks/<x>/racmp_cmp16_<x>.<RC corner>.spef, where `make blocks`
        leaves it, the RC corner being the row's 'RC corner' column (the one STA read with
        the row's Liberty file).
        WITHOUT IT the bench runs with no wire capacitance and the row FAILS, its note saying
        so (not compared): the missing load lowers block a's path by 2 % at tt 1.8 V and 9 %
        at tt 0.5 V (measured with and without a SPEF of the committed flow re-run in the
        referee's folder, which reproduced the report's STA figures to the digit), which the
        tolerance must not be made to hold.
      * SDC (the row's corner's: blocks/<x>/racmp_cmp16_<x>.<corner>.sdc): set_input_transition
        (0.1 ns at 1.8 V) is a slew in the Liberty's convention (10-90 %,
        slew_derate_from_library 1), i.e. a linear 0-100 % ramp of 0.125 ns (read as 0-100 %
        it would move block a's path by 0.14 %); set_input_delay (0) is added to the arrival;
        set_load (5 fF) on COMP; the clock is ideal (no set_propagated_clock) with the default
        waveform {0, T/2} (a -waveform is refused), T = the row's 'period (ns)'.
      * an input-port start (blocks a, d, e.g. 'B[15] -> COMP'): the start drives one cell
        (an XOR); its other input (the partner, a port) is set 0 then 1 and every other input
        held at 0 (the other bits equal); one period apart: start rises, start falls (partner
        0), partner rises (not measured), start rises, start falls (partner 1): both edges of
        the start, each through both senses of the XOR, i.e. both edges of COMP.  Arrival =
        COMP's 50 % crossing - the start's 50 % (+ input delay); the row's figure is the worst
        of the four.  A case whose COMP does not swing fully is NaN and fails the row.
      * a clocked start (blocks b, c: 'n3 -> COMP', 'n1 -> COMP'): n3 / n1 are DOR4
        instances, clocked on DC (Liberty: DC has `clock : true` and the DC -> Z arc is
        rising_edge); their data inputs are the pins of its combinational arcs, the clear pin
        (RESET_B) that of its `clear` arc.  With an ideal clock STA launches at the clock pin at
        the clock's edge time, with none of the clock cells' or pulse generator's delay and
        the clock's own transition (0 here: no set_clock_transition; set_input_transition acts
        on the CLK port, i.e. on cells an ideal clock skips).  The edge time is the SDC
        waveform carried through the unateness of the cells from the CLK port to the pin: the
        pulse generator's CLK -> DC is non_unate, so both CLK edges make a DC rise and a setup
        check's latest launch is T/2 (5 ns at 10 ns): the report's 5.69 ns is 5 + 0.69.  The
        referee compares the part after the launch (stated arrival - T/2) with its own, so
        that the constant does not dilute the tolerance.  Its bench: the clock net (dc) and the
        clear net (rstb) on ideal sources, their driver (the pulse generator's outputs)
        detached; per cycle a clear pulse (RESET_B low with DC low), then one data input of the
        start cell high (its XOR's inputs set from the Liberty function: A[k] = 1, B[k] = 0),
        then DC rises in IDEAL_EDGE_S; arrival after launch = COMP 50 % - DC 50 %.  One cycle
        per data input (A..D), the worst; a first cycle with every input equal must leave COMP
        low.  Only a rising COMP is on this path (domino: Z only rises in evaluation; COMP's
        fall is the reset, another start).  With a 0.125 ns DC ramp instead of the ideal edge
        the figure is 2.8 % larger (block b, tt 1.8 V).
      * full run only: the same block as the circuit clocks it (CLK on its port with the SDC
        waveform {0, T/2} and input ramp, the clock cells and the pulse generator driving DC,
        the start cell's data input A high): CLK -> DC, DC -> COMP, CLK -> COMP and how long DC
        stays high go in the note of the arrival row (not compared: the report's arrival is an
        ideal-clock figure), and one more row per clocked start compares the report's claim
        that setup is met (slack >= 0) with the circuit's: COMP's 50 % rise before the next
        CLK rise (output delay 0).
    One ngspice session (one transient) per block and row: every block of a corner in one
    transient cost 2.5x the sum of the separate runs (b + its physical copy: 160 s vs 63 s),
    each block's fine steps being imposed on the others.

reports/cells.md, tie cells' 'x% off' (tt/ss x 1.8/0.5 V, racmp__tiehi_1/_2, racmp__tielo_1/_2)
    Stated: "Tie cells: DC, 1 uA load away from the rail, output within 1% of it (the
    deviation is shown)".  Read literally: an ideal 1 uA DC current source on the output,
    pulling it away from its rail (tiehi: out of HI to ground; tielo: from ground into LO) --
    an ideal source is what can drive an output past the rails, as the report's > 100 %
    figures say (tielo_1 at tt 0.5 V: LO at 3.31 V, 662 % of 0.5 V); "x% of it" = of the
    rail's voltage, which for a tielo rail (0 V) only has a meaning as % of VDD: deviation =
    |V(out) - rail| / VDD x 100 for both kinds (for tiehi the two readings are one).  The
    report states no temperature for these runs: 25 C (that of every corner of lib/).  One
    session per model corner, an `op` at each supply (the supply source altered).  Also
    compared: the stated pass/FAIL against the referee's deviation and the stated limit.

Reduced (CI): block a at tt 1.8 V and tt 0.5 V, and every tie figure (~50 s of CPU on two
processes).  Full: every row of both tables, and the physical clocking of the 8 clocked rows
(~12 min of CPU, ~6 min wall on two processes).  Left out of blocks.md: slack (the period
minus the arrival: nothing more to measure), hold slack, and the other tables (sign-off
counts, post-route simulation, coverage, pin access).

API: `check(reduced, work, reports_dir)` -> [Row] is `compare(measure(reduced, work,
reports_dir), reports_dir)`; the halves are apart so that a test can simulate once and compare
damaged copies of the reports against the same measurement.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from racmp.referee import libread, mdread
from racmp.referee.mdread import ReportError, unit_scale
from racmp.referee.rows import ROOT, Row, limits
from racmp.referee.spice import Deck, SpiceError, pwl

BLOCKS_MD = "blocks.md"
CELLS_MD = "cells.md"
BLOCK_DIR = ROOT / "blocks"          # committed: racmp_cmp16_<x>.v / .sdc
SPEF_DIR = ROOT / "build" / "blocks"  # what the block flow leaves: <x>/racmp_cmp16_<x>.spef
LIB_DIR = ROOT / "lib"
EXT = ROOT / "build" / "ext"
JOBS = 2                              # parallel ngspice sessions (the referee's CPU share)

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

# The reduced set (CI): (block, corner, VDD) of the Timing table.
REDUCED_TIMING = {("a", "tt", 1.8), ("a", "tt", 0.5)}

# The edge of an ideal clock with no set_clock_transition (0 in SDC terms) at a clocked start's
# pin: a step in effect (0.1 % of the 1.8 V after-launch delay, 0.001 % at 0.5 V).
IDEAL_EDGE_S = 1e-12
# Transient: maximum time step as a fraction of the report's clock period.
STEPS_PER_PERIOD = 400
# Integration: Gear, reltol 1e-4, chgtol 1e-18 C (the fF nodes seen by the error control) and
# ngspice's default abstol (1 pA).
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18"


# ===================================================================== report text
_LIB_RE = re.compile(r"racmp__(tt|ss|ff|sf|fs)_(\d+)C_(\d+)v(\d+)\.lib")


@dataclass(frozen=True)
class TimingFigure:
    block: str
    lib: str               # 'racmp__tt_025C_1v80.lib'
    rc: str                # the RC corner whose SPEF STA read: 'nom'
    corner: str
    temp: float
    vdd: float
    period_ns: float
    start: str
    end: str
    arrival_ns: float
    slack_ns: float
    line: int

    @property
    def key(self):
        return (self.block, self.corner, self.vdd)


def parse_blocks(path: Path) -> list[TimingFigure]:
    """The rows of the 'Timing' table of reports/blocks.md."""
    report = mdread.read(path)
    path = report.path
    sec = report.section(r"Timing\b.*")
    start = sec.start
    meth = " ".join(" ".join(ln for ln in sec.body if not ln.startswith("|")).split())
    for phrase in ("Each Liberty file is used at its own supply with the SDC of the block",
                   "Worst setup path"):
        if phrase not in meth:
            raise ReportError(f"{path} line {start}: the Timing section no longer says "
                              f"'{phrase}'; the referee's path bench implements that statement")
    cols = ("block", "Liberty", "RC corner", "period (ns)", "worst path (start -> end)",
            "arrival (ns)", "slack (ns)")
    figs = []
    for r in sec.table(must=cols).rows:
        ln = r.line
        m = _LIB_RE.fullmatch(r["Liberty"])
        if not m:
            raise ReportError(f"{path} line {ln}: Liberty '{r['Liberty']}' is not "
                              f"racmp__<corner>_<T>C_<V>v<mV>.lib")
        corner, temp = m.group(1), float(m.group(2))
        vdd = float(f"{m.group(3)}.{m.group(4)}")
        pm = re.fullmatch(r"(\S+) -> (\S+)", r["worst path (start -> end)"])
        if not pm:
            raise ReportError(f"{path} line {ln}: worst path '{r['worst path (start -> end)']}' "
                              f"is not 'start -> end'")
        if not re.fullmatch(r"[a-z]", r["block"]):
            raise ReportError(f"{path} line {ln}: block '{r['block']}' is not one letter")
        if not re.fullmatch(r"\w+", r["RC corner"]):
            raise ReportError(f"{path} line {ln}: RC corner '{r['RC corner']}' is not a name")
        vals = {k: mdread.number(r[k], f"{path} line {ln}", k)
                for k in ("period (ns)", "arrival (ns)", "slack (ns)")}
        figs.append(TimingFigure(r["block"], r["Liberty"], r["RC corner"], corner, temp, vdd,
                                 vals["period (ns)"],
                                 pm.group(1), pm.group(2), vals["arrival (ns)"],
                                 vals["slack (ns)"], ln))
    if not figs:
        raise ReportError(f"{path} line {start}: the Timing table has no rows")
    return figs


@dataclass(frozen=True)
class TieFigure:
    cell: str
    corner: str
    vdd: float
    verdict: str           # 'pass' | 'FAIL'
    off_pct: float
    line: int

    @property
    def key(self):
        return (self.cell, self.corner, self.vdd)


def parse_ties(path: Path) -> tuple[dict, list[TieFigure]]:
    """(method, figures) of reports/cells.md: the tie cells' 'x% off' per corner column.
    method: {'load_a': load current (A), 'limit_pct': the pass limit (%)}."""
    report = mdread.read(path)
    path = report.path
    flat = " ".join(report.text.split())
    m = re.search(r"Tie cells: DC, (\d+(?:\.\d+)?) ?(nA|uA|µA|mA) load away from the rail, "
                  r"output within (\d+(?:\.\d+)?) ?% of it \(the deviation is shown\)", flat)
    if not m:
        raise ReportError(f"{path}: the method no longer says 'Tie cells: DC, <I> uA load away "
                          f"from the rail, output within <x>% of it (the deviation is shown)'; "
                          f"the referee's tie bench implements that statement")
    scale = unit_scale(m.group(2), "A")
    method = {"load_a": float(m.group(1)) * scale, "limit_pct": float(m.group(3))}
    tab = report.table(must=("cell",))
    head = tab.head
    cols = mdread.corner_columns(head)
    if not cols:
        raise ReportError(f"{path} line {tab.line}: header {head} has no '<corner> <V> V' "
                          f"columns")
    figs = []
    for c in tab.rows:
        if not re.fullmatch(r"racmp__tie(hi|lo)_\d+", c["cell"]):
            continue
        for j, (corner, vdd) in cols.items():
            mm = re.fullmatch(r"(pass|FAIL) \((\d+(?:\.\d+)?)% off\)", c[j])
            if not mm:
                raise ReportError(f"{path} line {c.line}: '{c[j]}' ({c['cell']}, {corner} "
                                  f"{vdd:g} V) is not 'pass|FAIL (<x>% off)'")
            figs.append(TieFigure(c["cell"], corner, vdd, mm.group(1), float(mm.group(2)),
                                  c.line))
    if not figs:
        raise ReportError(f"{path}: no racmp__tiehi_* / racmp__tielo_* row")
    return method, figs


# ===================================================================== block inputs
@dataclass
class Netlist:
    module: str
    path: Path
    ports: dict                      # bit name ('A[15]', 'COMP') -> 'input' | 'output'
    insts: list                      # [(instance, cell, {pin: net}, line)]


def _bits(name: str, rng: str | None) -> list[str]:
    if not rng:
        return [name]
    a, b = (int(x) for x in re.fullmatch(r"\[(\d+):(\d+)\]", rng.replace(" ", "")).groups())
    return [f"{name}[{k}]" for k in range(min(a, b), max(a, b) + 1)]


def read_verilog(path: Path) -> Netlist:
    """A flat structural Verilog module of cell instances with named connections."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing (the block's committed structural Verilog)")
    src = path.read_text()
    # comments blanked to equal length, so that offsets (and line numbers) stay those of src
    text = re.sub(r"//[^\n]*|`[^\n]*", lambda m: " " * len(m.group()), src)
    module, ports, insts = None, {}, []
    pos = 0
    for stmt in text.split(";"):
        lead = len(stmt) - len(stmt.lstrip())
        line = src.count("\n", 0, pos + lead) + 1
        pos += len(stmt) + 1
        s = " ".join(stmt.split())
        if not s or s == "endmodule":
            continue
        if s.startswith("endmodule"):
            s = s[len("endmodule"):].strip()
            if not s:
                continue
        m = re.fullmatch(r"module (\w+) \((.*)\)", s)
        if m:
            module = m.group(1)
            continue
        m = re.fullmatch(r"(input|output|inout|wire) (\[\s*\d+\s*:\s*\d+\s*\] )?([\w, ]+)", s)
        if m:
            if m.group(1) != "wire":
                for nm in m.group(3).split(","):
                    for b in _bits(nm.strip(), (m.group(2) or "").strip() or None):
                        ports[b] = m.group(1)
            continue
        m = re.fullmatch(r"(\w+) (\w+) \((.*)\)", s)
        if m:
            conn = {}
            for pm in re.finditer(r"\.(\w+)\(\s*([^()]*?)\s*\)", m.group(3)):
                net = pm.group(2)
                if not re.fullmatch(r"\w+(\[\d+\])?", net):
                    raise ReportError(f"{path} line {line}: connection .{pm.group(1)}({net}) of "
                                      f"{m.group(2)}: the referee reads single nets only")
                conn[pm.group(1)] = net
            insts.append((m.group(2), m.group(1), conn, line))
            continue
        raise ReportError(f"{path} line {line}: statement '{s[:60]}' is not read by the referee")
    if module is None or not insts:
        raise ReportError(f"{path}: no module with cell instances")
    return Netlist(module, path, ports, insts)


@dataclass
class Sdc:
    clock_port: str | None           # None: a virtual clock
    input_transition: float          # library time units
    inputs_transition: set           # ports it applies to ('*' = all inputs)
    load: dict                       # port -> library capacitance units
    input_delay: float
    propagated: bool
    clock_transition: float          # library time units (set_clock_transition; 0 if none)


def _num(tok: str, path: Path, n: int) -> float:
    try:
        return float(tok)
    except ValueError:
        raise ReportError(f"{path} line {n}: '{tok}' is not a number (the referee reads literal "
                          f"values)") from None


def read_sdc(path: Path) -> Sdc:
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing (the block's committed SDC)")
    clock, trans, tports, load, idelay, prop, ctrans = None, None, set(), {}, None, False, 0.0
    seen_clock = False
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.split("#", 1)[0].strip()
        if not s or s.startswith("if "):
            continue
        f = s.split()
        if f[0] == "create_clock" and "-waveform" in s:
            raise ReportError(f"{path} line {n}: create_clock -waveform is not read by the "
                              f"referee (it assumes the default {{0, period/2}})")
        if f[0] == "create_clock":
            seen_clock = True
            m = re.search(r"\[get_ports \{?(\w+)\}?\]", s)
            clock = m.group(1) if m else None
        elif f[0] == "set_input_transition":
            trans = _num(f[1], path, n)
            m = re.search(r"\[get_ports \{([^}]*)\}\]", s)
            tports = {"*"} if "[all_inputs]" in s else set((m.group(1) if m else "").split())
        elif f[0] == "set_load":
            m = re.search(r"\[get_ports \{?([\w\[\]]+)\}?\]", s)
            if not m:
                raise ReportError(f"{path} line {n}: set_load without one port")
            load[m.group(1)] = _num(f[1], path, n)
        elif f[0] == "set_input_delay":
            idelay = _num(f[1], path, n)
        elif f[0] == "set_propagated_clock":
            prop = True
        elif f[0] == "set_clock_transition":
            ctrans = _num(next((x for x in f[1:] if not x.startswith("-")), "?"), path, n)
    for what, v in (("create_clock", seen_clock or None), ("set_input_transition", trans),
                    ("set_input_delay", idelay)):
        if v is None:
            raise ReportError(f"{path}: no {what} (the referee's bench reads it)")
    return Sdc(clock, trans, tports, load, idelay, prop, ctrans)


def read_spef(path: Path) -> dict:
    """{net: (total capacitance F, sum of the net's resistors ohm)} of a SPEF file."""
    path = Path(path)
    names, out, c_unit, r_unit = {}, {}, None, 1.0
    units = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
             "OHM": 1.0, "KOHM": 1e3}
    cur, in_map, section = None, False, None
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("//"):
            continue
        f = s.split()
        if f[0] in ("*C_UNIT", "*R_UNIT"):
            if len(f) != 3 or f[2].upper() not in units:
                raise ReportError(f"{path} line {n}: unit '{s}' not read by the referee")
            if f[0] == "*C_UNIT":
                c_unit = _num(f[1], path, n) * units[f[2].upper()]
            else:
                r_unit = _num(f[1], path, n) * units[f[2].upper()]
        elif f[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", f[0]) and len(f) == 2:
            names[f[0]] = f[1].replace("\\", "")
        elif f[0] == "*D_NET":
            in_map = False
            if c_unit is None or len(f) < 3:
                raise ReportError(f"{path} line {n}: *D_NET without a total or before *C_UNIT")
            cur = names.get(f[1], f[1].replace("\\", ""))
            out[cur] = [_num(f[2], path, n) * c_unit, 0.0]
            section = None
        elif f[0] in ("*CONN", "*CAP", "*RES"):
            section = f[0]
        elif f[0] == "*END":
            cur, section = None, None
        elif cur is not None and section == "*RES" and len(f) >= 4:
            out[cur][1] += _num(f[3], path, n) * r_unit
        elif f[0].startswith("*") and in_map and not re.fullmatch(r"\*\d+", f[0]):
            in_map = False
    if not out:
        raise ReportError(f"{path}: no *D_NET")
    return {k: tuple(v) for k, v in out.items()}


def spef_path(block: str, spef_dir: Path, rc: str) -> Path:
    """The block flow's SPEF of RC corner `rc` (blocks/flow.tcl: one per RC corner)."""
    return Path(spef_dir) / block / f"racmp_cmp16_{block}.{rc}.spef"


def sdc_path(fig: "TimingFigure") -> Path:
    """The committed SDC of the row's block at the row's Liberty file (racmp__<corner>.lib)."""
    return BLOCK_DIR / fig.block / f"racmp_cmp16_{fig.block}.{fig.lib[len('racmp__'):-len('.lib')]}.sdc"


# ===================================================================== Liberty facts
@dataclass
class LibFacts:
    time_s: float                    # the library time unit in s
    cap_f: float                     # the library capacitance unit in F
    slew_lo: float                   # slew thresholds (fraction of VDD)
    slew_hi: float
    derate: float
    pins: dict                       # cell -> {pin: {'dir', 'clock', 'function'}}
    arcs: dict                       # cell -> [(related_pin, output, timing_type, sense)]


_TUNIT = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}


def lib_facts(path: Path) -> LibFacts:
    lib = libread.read(path)
    tu = lib.get("time_unit", "1ns")
    if tu not in _TUNIT:
        raise ReportError(f"{path}: time_unit {tu} not read by the referee")
    cl = lib.complex.get("capacitive_load_unit")
    if not cl:
        raise ReportError(f"{path}: no capacitive_load_unit")
    val, unit = [x.strip().strip('"') for x in cl[0]]
    cap = float(val) * {"pf": 1e-12, "ff": 1e-15}[unit.lower()]
    lo = lib.num("slew_lower_threshold_pct_rise") / 100
    hi = lib.num("slew_upper_threshold_pct_rise") / 100
    if (lib.num("slew_lower_threshold_pct_fall") / 100, lib.num("slew_upper_threshold_pct_fall")
            / 100) != (lo, hi):
        raise ReportError(f"{path}: rise and fall slew thresholds differ; the referee's input "
                          f"ramp assumes one pair")
    derate = float(lib.get("slew_derate_from_library", 1.0))
    pins, arcs = {}, {}
    for cell in lib.all("cell"):
        pd = {}
        for p in cell.all("pin"):
            pd[p.name] = {"dir": p.get("direction"), "clock": p.get("clock") == "true",
                          "function": p.get("function")}
            for t in p.all("timing"):
                arcs.setdefault(cell.name, []).append(
                    (t.get("related_pin"), p.name, t.get("timing_type", "combinational"),
                     t.get("timing_sense", "")))
        pins[cell.name] = pd
    return LibFacts(_TUNIT[tu], cap, lo, hi, derate, pins, arcs)


# ===================================================================== block timing bench
def _node(blk: str, net: str) -> str:
    return f"{blk}_" + re.sub(r"\W", "_", net)


@dataclass
class PathPlan:
    """One block's stimulus and measurements inside a corner session."""
    fig: TimingFigure
    kind: str                        # 'port' (input port start) | 'clocked' (instance start)
    period: float                    # s
    ramp: float                      # s, 0-100 % of the input ramp
    input_delay: float               # s
    spef: Path | None
    wire_c: float = 0.0              # F added in all
    path_wire: dict = field(default_factory=dict)   # net on the path -> (C F, R ohm)
    slots: list = field(default_factory=list)       # measured slots: (name, t, ...)
    notes: list = field(default_factory=list)
    tstop: float = 0.0
    variant: str = "sta"
    launch: float = 0.0             # s, the ideal clock's launch (clocked starts)
    clock_ramp: float = 0.0         # s, the ideal clock's edge at the clock pin
    later: "_Later" = field(default_factory=lambda: _Later())


class _Later:
    """Deck measurements recorded while the netlist is written, replayed after the `tran`."""
    def __init__(self):
        self.calls = []

    def __getattr__(self, name):
        return lambda *a, **k: self.calls.append((name, a, k))

    def replay(self, d: Deck):
        for name, a, k in self.calls:
            getattr(d, name)(*a, **k)


def _assignment_high(fn: str, pins: list[str]) -> dict:
    """The input values with the fewest ones that make Liberty function `fn` 1."""
    best = None
    for code in range(1 << len(pins)):
        vals = {p: (code >> k) & 1 for k, p in enumerate(pins)}
        if libread.evaluate(fn, vals) and (best is None or sum(vals.values()) < sum(best.values())):
            best = vals
    if best is None:
        raise ReportError(f"function {fn!r} is never 1")
    return best


def _netmaps(netlist: Netlist, lf: LibFacts, fig: TimingFigure):
    """{net: (inst, cell, pin)} of drivers and {net: [(inst, cell, pin)]} of loads."""
    drivers, loads = {}, {}
    for inst, cell, conn, line in netlist.insts:
        if cell not in lf.pins:
            raise ReportError(f"{netlist.path} line {line}: {inst} is a {cell}, which "
                              f"{fig.lib} does not describe")
        for p, net in conn.items():
            if p not in lf.pins[cell]:
                raise ReportError(f"{netlist.path} line {line}: {inst} ({cell}) has no pin {p} "
                                  f"in {fig.lib}")
            if lf.pins[cell][p]["dir"] == "output":
                if net in drivers:
                    raise ReportError(f"{netlist.path} line {line}: net {net} has two drivers")
                drivers[net] = (inst, cell, p)
            else:
                loads.setdefault(net, []).append((inst, cell, p))
    return drivers, loads


def _clock_launch(cnet: str, edge: str, clock_port: str, netlist: Netlist, lf: LibFacts,
                  drivers: dict, period: float, where: str) -> tuple[float, str]:
    """(launch time, text) of an ideal clock at a clock pin on net `cnet`: the SDC clock's
    waveform {0, T/2} on its port, carried through the unateness of the cells between the port
    and the pin (Liberty timing_sense; an ideal clock adds no delay).  Where both clock edges can
    make the pin's launching edge (a non_unate cell on the way), a setup check launches from
    the later one, T/2."""
    conns = {i: c for i, _, c, _ in netlist.insts}
    net, chain, senses = cnet, [], []
    while net != clock_port:
        if net not in drivers or len(chain) > len(netlist.insts):
            raise ReportError(f"{where}: no path from clock port {clock_port} to net {cnet}")
        inst, cell, opin = drivers[net]
        arcs = [(rel, sense) for rel, out, tt, sense in lf.arcs.get(cell, [])
                if out == opin and tt == "combinational"]
        rels = sorted({rel for rel, _ in arcs})
        if len(rels) != 1:
            raise ReportError(f"{where}: {inst} ({cell}) on the clock path has arcs to {opin} "
                              f"from {rels}: the referee follows one")
        ss = {sense for rel, sense in arcs}
        senses.append("non_unate" if len(ss) != 1 else ss.pop())
        chain.append(f"{inst} ({cell}) {rels[0]}->{opin} {senses[-1]}")
        net = conns[inst][rels[0]]
    if "non_unate" in senses or "" in senses:
        times = (0.0, period / 2)
    else:
        inverted = sum(s == "negative_unate" for s in senses) % 2
        rise_at_pin_from = period / 2 if inverted else 0.0
        times = (rise_at_pin_from if edge == "RISE" else period / 2 - rise_at_pin_from,)
    return max(times), "; ".join(reversed(chain))


def _build_block(d: Deck, fig: TimingFigure, netlist: Netlist, sdc: Sdc, lf: LibFacts,
                 spef: dict | None, spef_p: Path | None, vdd: float,
                 variant: str = "sta") -> PathPlan:
    """Write one block (flat: its cells' extracted subcircuits, wire C, SDC load) and its
    stimulus into `d`; the measurements are replayed after the transient (PathPlan.later).
    variant 'sta': the compared bench (an input-port start gets the SDC's input ramp; a clocked
    start gets the ideal clock of the SDC on its clock net, and its clear pins are pulsed on
    ideal sources, their drivers detached); 'pgen': a clocked start as the circuit makes it
    (the SDC clock on the clock port, the clock cells and pulse generator drive the pin)."""
    blk = fig.block + ("" if variant == "sta" else "p")
    where = f"reports/{BLOCKS_MD} line {fig.line} ({fig.block}, {fig.lib})"
    period = fig.period_ns * lf.time_s
    T = period
    ramp = sdc.input_transition * lf.time_s * lf.derate / (lf.slew_hi - lf.slew_lo)
    plan = PathPlan(fig, "", period, ramp, sdc.input_delay * lf.time_s, spef_p)
    plan.variant = variant
    later = plan.later
    nodes: dict = {}

    def node(net):
        nd = _node(blk, net)
        if nodes.setdefault(nd, net) != net:
            raise ReportError(f"{netlist.path}: nets {nodes[nd]} and {net} map to one SPICE node")
        return nd

    drivers, loads = _netmaps(netlist, lf, fig)
    end = fig.end
    if netlist.ports.get(end) != "output":
        raise ReportError(f"{where}: end point {end} is not an output port of {netlist.module}")
    inputs = [p for p, dr in netlist.ports.items() if dr == "input"]
    levels = {p: [] for p in inputs}                 # port -> [(t50, level)]
    ideal: dict = {}                                 # net -> [(t50, level)] on an ideal source
    ramps: dict = {}                                 # net -> its source's ramp if not `ramp`

    def path_nets(*nets):
        if spef is not None:
            for n in nets:
                if n in spef:
                    plan.path_wire[n] = spef[n]

    conns = {i: c for i, _, c, _ in netlist.insts}
    if fig.start in netlist.ports:
        # ------------------------------------------------------------ input-port start
        if netlist.ports[fig.start] != "input":
            raise ReportError(f"{where}: start point {fig.start} is not an input port")
        plan.kind = "port"
        s = fig.start
        fan = loads.get(s, [])
        if len(fan) != 1:
            raise ReportError(f"{where}: start {s} drives {len(fan)} cell pins; the referee's "
                              f"bench handles one")
        inst, cell, pin = fan[0]
        partners = [conns[inst][p] for p, info in lf.pins[cell].items()
                    if info["dir"] == "input" and p != pin and p in conns[inst]]
        for q in partners:
            if netlist.ports.get(q) != "input":
                raise ReportError(f"{where}: {inst}.{pin} is the start's cell; its input "
                                  f"{q} is not a port the bench can set")
        partner = partners[0] if partners else None
        # slots (50 % point of the edge at (k+1) T): S up, S down with the partner at 0, the
        # partner up (not measured), S up, S down with the partner at 1
        seq = [("S", 1, "rise, other input 0"), ("S", 0, "fall, other input 0")]
        if partner:
            seq += [("P", 1, None), ("S", 1, "rise, other input 1"),
                    ("S", 0, "fall, other input 1")]
        for k, (who, lvl, name) in enumerate(seq):
            t = (k + 1) * T
            levels[s if who == "S" else partner].append((t, lvl))
            if name:
                plan.slots.append((f"{s} {name}", t))
        path_nets(s, *partners, end)
        plan.tstop = (len(seq) + 1) * T
        for nm, t in plan.slots:
            later.when((blk, nm, "end"), f"v({node(end)})", vdd / 2, "CROSS", t, t + T, which=1)
            later.find_at((blk, nm, "before"), f"v({node(end)})", t)
            later.find_at((blk, nm, "after"), f"v({node(end)})", t + 0.95 * T)
    else:
        # ------------------------------------------------------------ clocked (instance) start
        if fig.start not in conns:
            raise ReportError(f"{where}: start point {fig.start} is neither a port nor an "
                              f"instance of {netlist.module}")
        iname = fig.start
        cell = next(c for i, c, _, _ in netlist.insts if i == iname)
        conn = conns[iname]
        arcs = lf.arcs.get(cell, [])
        clk_pins = [p for p, info in lf.pins[cell].items() if info["clock"]]
        launch = [tt for rel, out, tt, _ in arcs
                  if rel in clk_pins and tt in ("rising_edge", "falling_edge")]
        if len(clk_pins) != 1 or not launch:
            raise ReportError(f"{where}: start {iname} ({cell}) has no clock pin with an edge "
                              f"arc in {fig.lib}: not a clocked start the referee reads")
        cpin = clk_pins[0]
        if launch[0] != "rising_edge":
            raise ReportError(f"{where}: start {iname} ({cell}) launches on a falling clock "
                              f"edge; the referee's bench implements rising-edge starts")
        edge = "RISE"
        data = sorted({rel for rel, out, tt, _ in arcs if tt == "combinational" and rel != cpin})
        # clear pins (Liberty timing_type clear): their clearing level empties the dynamic node
        # before each launch, as the circuit's reset does
        clears = {rel: (0 if sense == "positive_unate" else 1)
                  for rel, out, tt, sense in arcs if tt == "clear"}
        if not sdc.clock_port or netlist.ports.get(sdc.clock_port) != "input":
            raise ReportError(f"{where}: the SDC's clock is not on an input port")
        if sdc.propagated:
            raise ReportError(f"{where}: the SDC propagates its clock; the referee's clocked-start "
                              f"bench implements an ideal clock")
        plan.kind = "clocked"
        cnet = conn[cpin]
        clk = sdc.clock_port
        launch_t, chain = _clock_launch(cnet, edge, clk, netlist, lf, drivers, period, where)
        plan.launch = launch_t
        plan.notes.append(f"clock pin {iname}.{cpin} (net {cnet}), launching edge "
                          f"{edge.lower()}; ideal clock from {clk}: {chain}")

        def set_high(dp, t_on, t_off):
            net = conn[dp]
            if net not in drivers:
                raise ReportError(f"{where}: {iname}.{dp} ({net}) has no driver in the netlist")
            di, dcell, dpin = drivers[net]
            fn = lf.pins[dcell][dpin]["function"]
            ins = [p for p, info in lf.pins[dcell].items() if info["dir"] == "input"]
            if not fn or any(netlist.ports.get(conns[di][p]) != "input" for p in ins):
                raise ReportError(f"{where}: {iname}.{dp} is driven by {di} ({dcell}), whose "
                                  f"inputs are not all ports: the bench cannot set it")
            for p, v in _assignment_high(fn, ins).items():
                if v:
                    levels[conns[di][p]] += [(t_on, 1), (t_off, 0)]
            path_nets(net)
        path_nets(cnet, end)
        if variant == "sta":
            # cycle k (launch at t = (k+1) T): clock pin high over [t, t + 0.4 T], data for the
            # next cycle at t + 0.5 T, clear pulse over [t + 0.6 T, t + 0.8 T]; cycle 0 is a
            # baseline (every data input low), then one cycle per data input of the start cell
            for net in [cnet] + [conn[p] for p in clears]:
                if net in netlist.ports:
                    raise ReportError(f"{where}: {net} is a port; the referee drives internal "
                                      f"clock / clear nets only")
            ideal[cnet] = []
            # an ideal clock reaches its pins with the SDC's clock transition (0 if unset; the
            # bench's edge is then IDEAL_EDGE_S): set_input_transition acts on the clock port,
            # i.e. on the clock cells, which an ideal clock skips
            ramps[cnet] = max(sdc.clock_transition * lf.time_s * lf.derate
                              / (lf.slew_hi - lf.slew_lo), IDEAL_EDGE_S)
            plan.clock_ramp = ramps[cnet]
            for p, lvl in clears.items():
                ideal[conn[p]] = [(0.6 * T, lvl), (0.8 * T, 1 - lvl)]
            for k in range(len(data) + 1):
                t = (k + 1) * T
                ideal[cnet] += [(t, 1), (t + 0.4 * T, 0)]
                for p, lvl in clears.items():
                    ideal[conn[p]] += [(t + 0.6 * T, lvl), (t + 0.8 * T, 1 - lvl)]
                if k:
                    set_high(data[k - 1], t - 0.5 * T, t + 0.5 * T)
                    plan.slots.append((f"{iname}.{data[k - 1]} high", t))
            plan.tstop = (len(data) + 2) * T
            later.extreme((blk, "baseline", "max"), f"v({node(end)})", "max", T, 1.4 * T)
            for nm, t in plan.slots:
                later.when((blk, nm, "launch"), f"v({node(cnet)})", vdd / 2, edge, t - 0.1 * T,
                           t + 0.1 * T, which=1)
                later.when((blk, nm, "end"), f"v({node(end)})", vdd / 2, "CROSS", t,
                           t + 0.4 * T, which=1)
                later.find_at((blk, nm, "before"), f"v({node(end)})", t)
                later.find_at((blk, nm, "after"), f"v({node(end)})", t + 0.4 * T)
        else:
            # the SDC clock on its port (rise at t, fall at t + T/2), the first data input of
            # the start cell set at the fall before: one cycle
            t = T
            levels[clk] += [(t, 1), (t + T / 2, 0)]
            set_high(data[0], t - 0.5 * T, 2 * T)
            plan.slots.append((f"{iname}.{data[0]} high", t))
            plan.tstop = 2 * T
            later.when((blk, "pgen", "launch"), f"v({node(cnet)})", vdd / 2, edge, t,
                       t + T, which=1)
            later.extreme((blk, "pgen", "pinmax"), f"v({node(cnet)})", "max", t, t + T)
            later.when((blk, "pgen", "end"), f"v({node(end)})", vdd / 2, "RISE", t, t + T,
                       which=1)
            later.when((blk, "pgen", "close"), f"v({node(cnet)})", vdd / 2, "FALL", t, t + T,
                       which=1)
    # ---------------------------------------------------------------- netlist
    detached = set(ideal)
    for inst, cell, conn, line in netlist.insts:
        try:
            ports = d.cell(cell, EXT)
        except SpiceError as e:
            raise ReportError(f"{netlist.path} line {line}: {inst}: {e}") from None
        extra = set(conn) - set(ports)
        if extra:
            raise ReportError(f"{netlist.path} line {line}: {inst} ({cell}) has no pins "
                              f"{sorted(extra)} in {EXT / (cell + '.c.spice')}")
        nodes_of = {}
        for p in ports:
            if p in SUPPLY_PINS:
                nodes_of[p] = "vdd"
            elif p in GROUND_PINS:
                nodes_of[p] = "0"
            elif p in conn:
                if conn[p] in detached and drivers.get(conn[p]) == (inst, cell, p):
                    nodes_of[p] = f"{blk}_{inst}_{p}_detached"
                else:
                    nodes_of[p] = node(conn[p])
            else:
                raise ReportError(f"{netlist.path} line {line}: {inst} ({cell}) leaves pin {p} "
                                  f"unconnected")
        d.instance(f"X{blk}_{inst}", cell, nodes_of)
    # wire capacitance of the routed nets (each net's SPEF total, lumped at the net)
    if spef is not None:
        known = set(drivers) | set(loads) | set(netlist.ports)
        for net, (c, r) in sorted(spef.items()):
            if net not in known:
                plan.notes.append(f"SPEF net {net} not in the netlist")
                continue
            d.add(f"Cw{blk}_{node(net)} {node(net)} 0 {c:.6e}")
            plan.wire_c += c
    # port loads of the SDC (set_load)
    for port, c in sdc.load.items():
        if port not in netlist.ports:
            raise ReportError(f"SDC set_load on {port}, not a port of {netlist.module}")
        d.add(f"Cl{blk}_{node(port)} {node(port)} 0 {c * lf.cap_f:.6e}")
    # sources: ramps of `ramp` (0-100 %) centred on their 50 % times
    for src, net, evs in [(f"V{blk}_{node(p)}", p, levels[p]) for p in inputs] + \
            [(f"Vi{blk}_{node(n)}", n, ev) for n, ev in ideal.items()]:
        evs = sorted(evs)
        v0 = 1 - evs[0][1] if evs else 0          # the level before the first event
        pts, v = [(0.0, v0 * vdd)], v0
        rr = ramps.get(net, ramp)
        for t, lvl in evs:
            if lvl == v:
                continue
            pts += [(t - rr / 2, v * vdd), (t + rr / 2, lvl * vdd)]
            v = lvl
        pts.append((max(plan.tstop, pts[-1][0] + rr), v * vdd))
        d.add(f"{src} {node(net)} 0 " + pwl(pts))
    return plan


def block_session(fig: TimingFigure, variant: str, work: Path, spef_dir: Path) -> dict:
    """One ngspice session, one transient: one block of the Timing table flat at transistor
    level at the row's corner and supply (variant: see _build_block).  The result dict."""
    lf = lib_facts(LIB_DIR / fig.lib)
    bdir = BLOCK_DIR / fig.block
    netlist = read_verilog(bdir / f"racmp_cmp16_{fig.block}.v")
    sdc = read_sdc(sdc_path(fig))
    sp = spef_path(fig.block, spef_dir, fig.rc)
    spef = read_spef(sp) if sp.exists() else None
    d = Deck(fig.corner, fig.temp, f"referee block path bench {fig.block} {fig.lib} {variant}",
             options=OPTIONS)
    d.add(f"Vdd vdd 0 {fig.vdd:g}")
    p = _build_block(d, fig, netlist, sdc, lf, spef, sp if spef else None, fig.vdd, variant)
    tmax = p.period / STEPS_PER_PERIOD
    d.tran(tmax / 10, p.tstop, tmax)
    p.later.replay(d)
    res = d.run(work)
    blk = fig.block + ("" if variant == "sta" else "p")
    vdd = fig.vdd
    if variant == "pgen":
        t = p.slots[0][1]
        tl, te = res[(blk, "pgen", "launch")], res[(blk, "pgen", "end")]
        tc = res[(blk, "pgen", "close")]
        return {"clk_to_pin": tl - t, "pin_to_end": te - tl, "clk_to_end": te - t,
                "window": tc - tl, "pin_max": res[(blk, "pgen", "pinmax")], "period": p.period}
    r = {"kind": p.kind, "period": p.period, "ramp": p.ramp, "cases": {},
         "spef": str(p.spef) if p.spef else None, "wire_c": p.wire_c,
         "path_wire": p.path_wire, "launch": p.launch, "clock_ramp": p.clock_ramp,
         "notes": list(p.notes)}
    for nm, t in p.slots:
        te = res[(blk, nm, "end")]
        before, after = res[(blk, nm, "before")], res[(blk, nm, "after")]
        full = abs(after - before) > 0.8 * vdd
        if p.kind == "port":
            r["cases"][nm] = {"arrival": te - t + p.input_delay if full else math.nan,
                              "swing": (before, after)}
        else:
            tl = res[(blk, nm, "launch")]
            r["cases"][nm] = {"after_launch": te - tl if full else math.nan,
                              "swing": (before, after)}
    if p.kind == "clocked":
        r["baseline_max"] = res[(blk, "baseline", "max")]
    return r


# ===================================================================== tie-cell bench
TIE_TEMP = 25.0        # C: reports/cells.md states none for its tie runs (see the docstring)
TIE_OUT = {"tiehi": ("HI", "vdd"), "tielo": ("LO", "0")}     # output pin, its rail


def _tie_kind(cell: str) -> str:
    m = re.fullmatch(r"racmp__(tiehi|tielo)_\d+", cell)
    if not m:
        raise ReportError(f"{cell}: not a racmp__tiehi_* / racmp__tielo_* cell")
    return m.group(1)


def tie_session(corner: str, vdds: list, cells: list, load_a: float, work: Path) -> dict:
    """One ngspice session per model corner: every tie cell of `cells` with its own ideal
    `load_a` current source pulling its output away from its rail (tiehi: out of HI to ground;
    tielo: from ground into LO), an op at each supply (the supply source altered between
    them).  {(cell, corner, vdd): output voltage}."""
    d = Deck(corner, TIE_TEMP, f"referee tie-cell bench {corner}", options=OPTIONS)
    d.add(f"Vdd vdd 0 {vdds[0]:g}")
    for n, cell in enumerate(cells):
        pin, _ = TIE_OUT[_tie_kind(cell)]
        try:
            ports = d.cell(cell, EXT)
        except SpiceError as e:
            raise ReportError(f"reports/{CELLS_MD}: {cell}: {e}") from None
        sig = [p for p in ports if p not in SUPPLY_PINS + GROUND_PINS]
        if sig != [pin]:
            raise ReportError(f"{EXT / (cell + '.c.spice')}: ports {ports}: expected one output "
                              f"{pin} besides the supplies")
        conn = {p: "vdd" for p in SUPPLY_PINS}
        conn.update({p: "0" for p in GROUND_PINS})
        conn[pin] = f"o{n}"
        d.instance(f"X{n}", cell, conn)
        # ngspice: I n+ n- drives its current from n+ through the source to n-
        d.add(f"Iload{n} o{n} 0 {load_a:.6e}" if pin == "HI" else f"Iload{n} 0 o{n} {load_a:.6e}")
    for k, vdd in enumerate(vdds):
        if k:
            d.control.append(f"alter Vdd dc = {vdd:g}")
        d.control.append("op")
        for n, cell in enumerate(cells):
            d.echo((cell, corner, vdd), f"v(o{n})")
    return d.run(work)


def tie_off_pct(cell: str, v_out: float, vdd: float) -> float:
    """Deviation of the output from its rail in % of VDD (see the docstring)."""
    rail = vdd if _tie_kind(cell) == "tiehi" else 0.0
    return abs(v_out - rail) / vdd * 100.0


# ===================================================================== measure / compare
@dataclass
class Measured:
    reduced: bool
    spef_dir: str
    timing: dict = field(default_factory=dict)      # TimingFigure.key -> result dict
    ties: dict = field(default_factory=dict)        # TieFigure.key -> output voltage (V)
    tie_load_a: float = math.nan


def _selected(reduced: bool, reports_dir: Path):
    tfigs = parse_blocks(Path(reports_dir) / BLOCKS_MD)
    method, xfigs = parse_ties(Path(reports_dir) / CELLS_MD)
    if reduced:
        tfigs = [f for f in tfigs if f.key in REDUCED_TIMING]
        missing = REDUCED_TIMING - {f.key for f in tfigs}
        if missing:
            raise ReportError(f"{Path(reports_dir) / BLOCKS_MD}: no Timing row for "
                              f"{sorted(missing)} (the reduced referee set)")
    return tfigs, method, xfigs


def measure(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports",
            spef_dir: Path = SPEF_DIR) -> Measured:
    """Simulate what the selected rows need; at most JOBS ngspice sessions at once."""
    tfigs, method, xfigs = _selected(reduced, reports_dir)
    work = Path(work)
    m = Measured(reduced, str(spef_dir), tie_load_a=method["load_a"])
    jobs = []
    for f in tfigs:
        tag = f"{f.block}_{f.corner}_{f.vdd:g}V"
        jobs.append((("timing", f.key, "sta"), lambda f=f, tag=tag: block_session(
            f, "sta", work / "blocks" / tag, spef_dir)))
    corners: dict = {}
    for f in xfigs:
        c = corners.setdefault(f.corner, {"vdds": [], "cells": []})
        if f.vdd not in c["vdds"]:
            c["vdds"].append(f.vdd)
        if f.cell not in c["cells"]:
            c["cells"].append(f.cell)
    for corner, c in corners.items():
        jobs.append((("ties", corner), lambda corner=corner, c=c: tie_session(
            corner, c["vdds"], c["cells"], method["load_a"], work / "ties" / corner)))
    # the clocked starts' physical launch (pulse generator driving the clock pin): informative
    # (shown in the row's note), in the full run only
    if not reduced:
        for f in tfigs:
            if f.start not in read_verilog(BLOCK_DIR / f.block /
                                           f"racmp_cmp16_{f.block}.v").ports:
                tag = f"{f.block}_{f.corner}_{f.vdd:g}V_pgen"
                jobs.append((("timing", f.key, "pgen"), lambda f=f, tag=tag: block_session(
                    f, "pgen", work / "blocks" / tag, spef_dir)))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = [(what, pool.submit(fn)) for what, fn in jobs]
        got = [(what, fut.result()) for what, fut in futs]
    for what, r in got:
        if what[0] == "ties":
            m.ties.update(r)
        elif what[2] == "sta":
            m.timing.setdefault(what[1], {}).update(r)
    for what, r in got:
        if what[0] == "timing" and what[2] == "pgen":
            m.timing[what[1]]["pgen"] = r
    for f in tfigs:
        m.timing[f.key]["start"] = f.start
    return m


def _ns(x: float) -> str:
    return f"{x * 1e9:.4g}" if math.isfinite(x) else "nan"


def compare(measured: Measured, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Rows: the reports' figures (those `measured` covers) against the measurement."""
    lb, lc = limits("blocks"), limits("cells")
    tfigs, method, xfigs = _selected(measured.reduced, reports_dir)
    rows, clocked_rows = [], []
    rep = f"reports/{BLOCKS_MD}"
    for f in tfigs:
        got = measured.timing.get(f.key)
        got = mdread.measured(got if got is not None and got.get("start") == f.start else None,
                              Path(reports_dir) / BLOCKS_MD, f.line,
                              f"block {f.block} {f.lib} {f.start} -> {f.end}")
        cases = got["cases"]
        key = "arrival" if got["kind"] == "port" else "after_launch"
        vals = {nm: c[key] for nm, c in cases.items()}
        worst = max(vals, key=lambda nm: vals[nm] if math.isfinite(vals[nm]) else math.inf)
        meas = vals[worst] if all(math.isfinite(v) for v in vals.values()) else math.nan
        notes = [f"line {f.line}"]
        bad = [nm for nm, v in vals.items() if not math.isfinite(v)]
        if bad:
            notes.append("no full output swing for " + ", ".join(bad))
        notes.append(f"worst: {worst}; " + ", ".join(f"{nm} {_ns(v)}" for nm, v in vals.items()))
        if got["kind"] == "port":
            entry = f"block {f.block} {f.lib} {f.start} -> {f.end} arrival"
            stated = f.arrival_ns
        else:
            launch_ns = got["launch"] * 1e9
            entry = (f"block {f.block} {f.lib} {f.start} -> {f.end} arrival after the ideal "
                     f"clock edge at {launch_ns:g} ns")
            stated = f.arrival_ns - launch_ns
            notes.append(f"stated arrival {f.arrival_ns:g} ns - launch {launch_ns:g} ns; "
                         f"ideal clock edge at the pin {got['clock_ramp'] * 1e12:g} ps; "
                         + "; ".join(got["notes"]))
            if "pgen" in got:
                pg = got["pgen"]
                notes.append(f"as the circuit clocks it (CLK ramp on the port, pulse generator "
                             f"driving the pin): CLK 50 % -> clock pin {_ns(pg['clk_to_pin'])} "
                             f"ns, clock pin -> {f.end} {_ns(pg['pin_to_end'])} ns, CLK -> "
                             f"{f.end} {_ns(pg['clk_to_end'])} ns; clock pin high (50 %) for "
                             f"{_ns(pg['window'])} ns")
                clocked_rows.append((f, pg))
            if not got.get("baseline_max", 0) < 0.5 * f.vdd:
                notes.append(f"baseline cycle: {f.end} rose with every input equal")
                meas = math.nan
        ok = None
        if got["spef"] is None:
            notes.append(f"NO SPEF at {spef_path(f.block, Path(measured.spef_dir), f.rc)}: no wire "
                         f"capacitance added (bare-cell figure, lower than the routed path); "
                         f"not compared: run the block flow (make blocks)")
            ok = False
        else:
            pw = got["path_wire"]
            notes.append(f"wire C from {got['spef']}: {got['wire_c'] * 1e15:.1f} fF in all; on "
                         f"the path " + ", ".join(f"{n} {c * 1e15:.2f} fF / {r:.0f} ohm"
                                                  for n, (c, r) in pw.items()))
        rows.append(Row(rep, entry, stated, meas * 1e9, "ns", lb["arrival_rel"],
                        note="; ".join(notes), ok_override=ok))
    # full run: does the clocked start's path meet the period as the circuit clocks it (the
    # report's positive slack says so)?  COMP's 50 % rise must come before the next CLK rise.
    for f, pg in clocked_rows:
        T = pg["period"]
        met = math.isfinite(pg["clk_to_end"]) and pg["clk_to_end"] <= T
        why = (f"CLK -> {f.end} {_ns(pg['clk_to_end'])} ns of a {_ns(T)} ns period"
               if math.isfinite(pg["clk_to_end"]) else
               f"{f.end} never rose: the clock pin reached {pg['pin_max']:.3g} V at most over "
               f"the period (CLK high {_ns(T / 2)} ns)" if not math.isfinite(pg["clk_to_pin"])
               else f"{f.end} did not rise within the period")
        rows.append(Row(rep, f"block {f.block} {f.lib} {f.start} -> {f.end} setup met as the "
                             f"circuit clocks it", 1.0 if f.slack_ns >= 0 else 0.0,
                        1.0 if met else 0.0, "met=1", 0.0, absolute=True,
                        note=f"line {f.line}; stated slack {f.slack_ns:g} ns; {why}",
                        ok_override=(f.slack_ns >= 0) == met))
    rep = f"reports/{CELLS_MD}"
    for f in xfigs:
        v = mdread.measured(measured.ties.get(f.key), Path(reports_dir) / CELLS_MD, f.line,
                            f"{f.cell} {f.corner} {f.vdd:g} V")
        pct = tie_off_pct(f.cell, v, f.vdd)
        tol = max(lc["tie_off_abs_pct"], lc["tie_off_rel"] * abs(pct))
        load = f"{measured.tie_load_a * 1e6:g} uA"
        rows.append(Row(rep, f"{f.cell} {f.corner} {f.vdd:g} V output off its rail with a {load}"
                             f" load (% of VDD)", f.off_pct, pct, "%", tol, absolute=True,
                        note=f"line {f.line}; output {v:.6g} V at VDD {f.vdd:g} V"))
        within = pct <= method["limit_pct"]
        rows.append(Row(rep, f"{f.cell} {f.corner} {f.vdd:g} V verdict (within "
                             f"{method['limit_pct']:g} % of the rail)",
                        1.0 if f.verdict == "pass" else 0.0, 1.0 if within else 0.0, "pass=1",
                        0.0, absolute=True, note=f"line {f.line}; stated {f.verdict}, referee "
                                                 f"{pct:.2f} % off",
                        ok_override=(f.verdict == "pass") == within))
    return rows


def check(reduced: bool, work: Path, reports_dir: Path = ROOT / "reports") -> list[Row]:
    """Every compared figure of reports/blocks.md (Timing) and the tie cells of
    reports/cells.md, one Row each."""
    return compare(measure(reduced, work, reports_dir), reports_dir)
