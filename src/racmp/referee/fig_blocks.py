"""The referee's re-measurement of the block timing of reports/blocks.md and of the tie-cell
figures of reports/cells.md.

DRAFT: docstring completed below once the numbers are in.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from racmp.referee import libread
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

# Transient: maximum time step as a fraction of the report's clock period.
STEPS_PER_PERIOD = 400
# Integration: Gear, reltol 1e-4, chgtol 1e-18 C (the fF nodes seen by the error control) and
# ngspice's default abstol (1 pA).
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18"


class ReportError(ValueError):
    pass


# ===================================================================== report text
def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _read(path: Path) -> str:
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing (the referee reads the report's figures and method)")
    return path.read_text()


def _section(text: str, title_re: str, path: Path) -> tuple[int, list[str]]:
    """(line number of the section's first body line, body lines) of '## <title_re...>'."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("## ") and re.search(title_re, ln[3:]):
            body = []
            for ln2 in lines[i + 1:]:
                if ln2.startswith("## "):
                    break
                body.append(ln2)
            return i + 2, body
    raise ReportError(f"{path}: no section '## {title_re}'")


def _table(start: int, body: list[str], path: Path, must: tuple) -> tuple[list[str], list]:
    """(header, [(line number, cells)]) of the first Markdown table of a section that has the
    columns `must`."""
    i = 0
    while i < len(body):
        rule = i + 1 < len(body) and re.match(r"^\|[\s:|-]+\|$", body[i + 1].strip())
        if body[i].startswith("|") and rule:
            head, rows, j = _cells(body[i]), [], i + 2
            while j < len(body) and body[j].startswith("|"):
                rows.append((start + j, _cells(body[j])))
                j += 1
            if all(m in head for m in must):
                return head, rows
            i = j
        else:
            i += 1
    raise ReportError(f"{path} line {start}: no table with the columns {list(must)}")


_LIB_RE = re.compile(r"racmp__(tt|ss|ff|sf|fs)_(\d+)C_(\d+)v(\d+)\.lib")


@dataclass(frozen=True)
class TimingFigure:
    block: str
    lib: str               # 'racmp__tt_025C_1v80.lib'
    corner: str
    temp: float
    vdd: float
    period_ns: float
    start: str
    end: str
    arrival_ns: float
    line: int

    @property
    def key(self):
        return (self.block, self.corner, self.vdd)


def parse_blocks(path: Path) -> list[TimingFigure]:
    """The rows of the 'Timing' table of reports/blocks.md."""
    path = Path(path)
    text = _read(path)
    start, body = _section(text, r"^Timing\b", path)
    meth = " ".join(" ".join(ln for ln in body if not ln.startswith("|")).split())
    for phrase in ("Each Liberty file is used at its own supply with the SDC of the block",
                   "Worst setup path"):
        if phrase not in meth:
            raise ReportError(f"{path} line {start}: the Timing section no longer says "
                              f"'{phrase}'; the referee's path bench implements that statement")
    cols = ("block", "Liberty", "period (ns)", "worst path (start -> end)", "arrival (ns)")
    head, rows = _table(start, body, path, cols)
    figs = []
    for ln, c in rows:
        if len(c) != len(head):
            raise ReportError(f"{path} line {ln}: {len(c)} cells, header has {len(head)}")
        r = dict(zip(head, c))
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
        vals = {}
        for k in ("period (ns)", "arrival (ns)"):
            try:
                vals[k] = float(r[k])
            except ValueError:
                raise ReportError(f"{path} line {ln}: '{r[k]}' ({k}) is not a number") from None
        figs.append(TimingFigure(r["block"], r["Liberty"], corner, temp, vdd, vals["period (ns)"],
                                 pm.group(1), pm.group(2), vals["arrival (ns)"], ln))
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
    path = Path(path)
    text = _read(path)
    flat = " ".join(text.split())
    m = re.search(r"Tie cells: DC, (\d+(?:\.\d+)?) ?(nA|uA|µA|mA) load away from the rail, "
                  r"output within (\d+(?:\.\d+)?) ?% of it \(the deviation is shown\)", flat)
    if not m:
        raise ReportError(f"{path}: the method no longer says 'Tie cells: DC, <I> uA load away "
                          f"from the rail, output within <x>% of it (the deviation is shown)'; "
                          f"the referee's tie bench implements that statement")
    scale = {"nA": 1e-9, "uA": 1e-6, "µA": 1e-6, "mA": 1e-3}[m.group(2)]
    method = {"load_a": float(m.group(1)) * scale, "limit_pct": float(m.group(3))}
    lines = text.splitlines()
    head, start = None, None
    for i, ln in enumerate(lines):
        if ln.startswith("| cell |"):
            head, start = _cells(ln), i + 1
            break
    if head is None:
        raise ReportError(f"{path}: no table with a 'cell' column")
    cols = {}
    for j, h in enumerate(head):
        mm = re.fullmatch(r"(tt|ss|ff|sf|fs) (\d+(?:\.\d+)?) V", h)
        if mm:
            cols[j] = (mm.group(1), float(mm.group(2)))
    if not cols:
        raise ReportError(f"{path} line {start}: header {head} has no '<corner> <V> V' columns")
    figs = []
    for i in range(start + 1, len(lines)):
        ln = lines[i]
        if not ln.startswith("|"):
            break
        c = _cells(ln)
        if not re.fullmatch(r"racmp__tie(hi|lo)_\d+", c[0]):
            continue
        if len(c) != len(head):
            raise ReportError(f"{path} line {i + 1}: {len(c)} cells, header has {len(head)}")
        for j, (corner, vdd) in cols.items():
            mm = re.fullmatch(r"(pass|FAIL) \((\d+(?:\.\d+)?)% off\)", c[j])
            if not mm:
                raise ReportError(f"{path} line {i + 1}: '{c[j]}' ({c[0]}, {corner} {vdd:g} V) "
                                  f"is not 'pass|FAIL (<x>% off)'")
            figs.append(TieFigure(c[0], corner, vdd, mm.group(1), float(mm.group(2)), i + 1))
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


def read_sdc(path: Path) -> Sdc:
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing (the block's committed SDC)")
    clock, trans, tports, load, idelay, prop = None, None, set(), {}, None, False
    seen_clock = False
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.split("#", 1)[0].strip()
        if not s or s.startswith("if "):
            continue
        f = s.split()
        if f[0] == "create_clock":
            seen_clock = True
            m = re.search(r"\[get_ports \{?(\w+)\}?\]", s)
            clock = m.group(1) if m else None
        elif f[0] == "set_input_transition":
            trans = float(f[1])
            m = re.search(r"\[get_ports \{([^}]*)\}\]", s)
            tports = {"*"} if "[all_inputs]" in s else set((m.group(1) if m else "").split())
        elif f[0] == "set_load":
            m = re.search(r"\[get_ports \{?([\w\[\]]+)\}?\]", s)
            if not m:
                raise ReportError(f"{path} line {n}: set_load without one port")
            load[m.group(1)] = float(f[1])
        elif f[0] == "set_input_delay":
            idelay = float(f[1])
        elif f[0] == "set_propagated_clock":
            prop = True
    for what, v in (("create_clock", seen_clock or None), ("set_input_transition", trans),
                    ("set_input_delay", idelay)):
        if v is None:
            raise ReportError(f"{path}: no {what} (the referee's bench reads it)")
    return Sdc(clock, trans, tports, load, idelay, prop)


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
        if f[0] == "*C_UNIT":
            c_unit = float(f[1]) * units[f[2].upper()]
        elif f[0] == "*R_UNIT":
            r_unit = float(f[1]) * units[f[2].upper()]
        elif f[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", f[0]) and len(f) == 2:
            names[f[0]] = f[1].replace("\\", "")
        elif f[0] == "*D_NET":
            in_map = False
            if c_unit is None:
                raise ReportError(f"{path} line {n}: *D_NET before *C_UNIT")
            cur = names.get(f[1], f[1].replace("\\", ""))
            out[cur] = [float(f[2]) * c_unit, 0.0]
            section = None
        elif f[0] in ("*CONN", "*CAP", "*RES"):
            section = f[0]
        elif f[0] == "*END":
            cur, section = None, None
        elif cur is not None and section == "*RES" and len(f) >= 4:
            out[cur][1] += float(f[3]) * r_unit
        elif f[0].startswith("*") and in_map and not re.fullmatch(r"\*\d+", f[0]):
            in_map = False
    if not out:
        raise ReportError(f"{path}: no *D_NET")
    return {k: tuple(v) for k, v in out.items()}


def spef_path(block: str, spef_dir: Path) -> Path:
    return Path(spef_dir) / block / f"racmp_cmp16_{block}.spef"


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
        path_nets(s, *partners)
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
            for net, _ in [(cnet, None)] + [(conn[p], None) for p in clears]:
                if net in netlist.ports:
                    raise ReportError(f"{where}: {net} is a port; the referee drives internal "
                                      f"clock / clear nets only")
            ideal[cnet] = []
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
                       t + T / 2, which=1)
            later.when((blk, "pgen", "end"), f"v({node(end)})", vdd / 2, "RISE", t, t + T,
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
        nl = []
        for p in ports:
            if p in SUPPLY_PINS:
                nl.append("vdd")
            elif p in GROUND_PINS:
                nl.append("0")
            elif p in conn:
                if conn[p] in detached and drivers.get(conn[p]) == (inst, cell, p):
                    nl.append(f"{blk}_{inst}_{p}_detached")
                else:
                    nl.append(node(conn[p]))
            else:
                raise ReportError(f"{netlist.path} line {line}: {inst} ({cell}) leaves pin {p} "
                                  f"unconnected")
        d.add(f"X{blk}_{inst} " + " ".join(nl) + f" {cell}")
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
        for t, lvl in evs:
            if lvl == v:
                continue
            pts += [(t - ramp / 2, v * vdd), (t + ramp / 2, lvl * vdd)]
            v = lvl
        pts.append((max(plan.tstop, pts[-1][0] + ramp), v * vdd))
        d.add(f"{src} {node(net)} 0 " + pwl(pts))
    return plan


def timing_session(corner: str, vdd: float, temp: float, figs: list, work: Path,
                   spef_dir: Path) -> dict:
    """One ngspice session: every block of `figs` (one corner and supply) flat at transistor
    level, one transient.  {(block, corner, vdd): result dict}."""
    d = Deck(corner, temp, f"referee block path bench {corner} {vdd:g} V", options=OPTIONS)
    d.add(f"Vdd vdd 0 {vdd:g}")
    plans = []
    for fig in figs:
        lf = lib_facts(LIB_DIR / fig.lib)
        bdir = BLOCK_DIR / fig.block
        netlist = read_verilog(bdir / f"racmp_cmp16_{fig.block}.v")
        sdc = read_sdc(bdir / f"racmp_cmp16_{fig.block}.sdc")
        sp = spef_path(fig.block, spef_dir)
        spef = read_spef(sp) if sp.exists() else None
        plan = _build_block(d, fig, netlist, sdc, lf, spef, sp if spef else None, vdd)
        plans.append(plan)
        if plan.kind == "clocked":
            plans.append(_build_block(d, fig, netlist, sdc, lf, spef, sp if spef else None, vdd,
                                      variant="pgen"))
    tstop = max(p.tstop for p in plans)
    tmax = min(p.period for p in plans) / STEPS_PER_PERIOD
    d.tran(tmax / 10, tstop, tmax)
    for p in plans:
        p.later.replay(d)
    res = d.run(work)
    out = {}
    for p in plans:
        blk = p.fig.block + ("" if p.variant == "sta" else "p")
        r = out.setdefault(p.fig.key, {"cases": {}, "notes": []})
        if p.variant == "pgen":
            t = p.slots[0][1]
            tl, te = res[(blk, "pgen", "launch")], res[(blk, "pgen", "end")]
            r["pgen"] = {"clk_to_pin": tl - t, "pin_to_end": te - tl, "clk_to_end": te - t}
            continue
        r.update({"kind": p.kind, "period": p.period, "ramp": p.ramp,
                  "spef": str(p.spef) if p.spef else None, "wire_c": p.wire_c,
                  "path_wire": p.path_wire, "launch": getattr(p, "launch", 0.0)})
        r["notes"] += p.notes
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
    return out
