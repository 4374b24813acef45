"""The three 4-bit difference comparators of issue 3, built from extracted cell netlists, and
their electrical check against the committed Verilog models (verilog/racmp_cmp4_{a,b,c,d}.v).

Topologies (port order of every cell: inputs, VGND VNB VPB VPWR, outputs; instanced by name):
  a  static          4 x racmp__xor2_<d> -> racmp__or4_<d>                    -> COMP
  b  pseudo-dynamic  4 x racmp__xor2_<d> -> racmp__dor4fb_<d> (DC, RESET_B from racmp__pgen_<d>)
  c  pseudo-dynamic  4 x racmp__xor2_<d> -> racmp__dor4wk_<d> (same)
  d  Schmitt         4 x racmp__stxor2_<d> -> racmp__stor4_<d>                -> COMP
Inputs A[3:0], B[3:0] (A3..A0, B3..B0 in SPICE), CLK for b and c; output COMP.

Bench: one ngspice session per comparator, corner and supply (each loads the models once),
all run side by side on the machine's cores: ideal input sources, input levels V(vdd) x a 0/1
waveform as in racmp.char.functional. (One session per corner holding every comparator took
~30 min per supply; the transient's cost grows with the circuit.)  COMP carries `load_cap` (5 fF).

Compare cycle k (period T per supply, times in units of T from the cycle start):
  0      A, B take vector k (edge EDGE_FRAC);
  0.2    CLK rises: the pulse generator makes its reset pulse (RESET_B low) and then its
         detection window (DC high, CLK -> DC rise to CLK -> DC fall);
  0.9    CLK falls (the pulse generator re-arms); COMP must hold until the next reset.
The reset pulse and the window are NOT assumed: they are measured on the pulse generator's
RESET_B and DC (50 % VDD crossings) in every cycle and reported.  Inputs change only while DC
is low, 0.2 T before the reset, so the XOR stage has settled when the window opens.

Expected values come from the Verilog models simulated with Icarus on the same sequence.
Pass criteria (per cycle, HIGH 90 % / LOW 10 % of VDD):
  a      COMP at the end of the cycle (0.98 T, just before the next input edge) >= 90 % for 1,
         <= 10 % for 0;
  b, c   one reset pulse and one window per cycle;
         reset:  COMP falls to <= 10 % between the reset start (RESET_B falls) and the
                 window start (nothing can raise it before DC opens the foot);
         A == B: COMP <= 10 % from the window start to the next reset (through the window
                 and the hold phase);
         A != B: COMP reaches >= 90 % inside the evaluation window (window = DC high after
                 RESET_B has risen) and stays >= 90 % until the next reset.
Reported: detect = window start -> COMP 90 % (worst over the difference cycles); static delay
(a, d) = the inputs' 50 % point -> COMP 50 % (worst over the cycles where COMP changes); each
with a cycle it came from: the earliest within WORST_TIE_REL of the worst (tie rule), and how
many cycles are that close.  Crossings are interpolated between the time points.

Vectors (default "full", 448 cycles): every one of the 256 (A,B) pairs.  First, for each
a in 0..15: (a,a), then for each of its 8 single-bit neighbours d ((a^bit, a) and
(a, a^bit)): d, (a,a).  So each of the 64 single-bit differences is entered twice from an
equal pair, once from (A,A) with B changing and once from (B,B) with A changing (COMP 0 -> 1
with one XOR switching: the weakest pull-down), and left back to it (COMP 1 -> 0); this part
("quick") is 272 cycles.  Then the 176 multi-bit differences.  "short" (34 cycles: the
first two equal pairs and their neighbours) is for the planted-fault runs.

Results: build/cmp/<corner>.json; the CLI exits 1 on any mismatch with one line per failure
(comparator, corner, vdd, cycle, vector, expected, measured).

Also here: `keeper_hold` (DOR4 keeper hold / leakage test, issue 6 margin test), the DOR4
node-N finder and netlist editors used by the planted-fault tests, and `write_report`.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .functional import DEFAULT_LOAD_CAP, HIGH_FRAC, LOW_FRAC, _read_wrdata, read_subckt

ROOT = Path(__file__).resolve().parents[3]

EDGE_FRAC = 0.005          # input / CLK ramp, fraction of the period
CLK_RISE = 0.20            # CLK rising edge in the cycle (fraction of T)
CLK_FALL = 0.90            # CLK falling edge
SAMPLE_FRAC = 0.98         # static comparator sample point
STEPS_PER_PERIOD = 200     # output step = T / STEPS_PER_PERIOD
MAX_STORED_FAILURES = 200  # per comparator and supply in the JSON (n_failures has the count)
TMAX_PER_PERIOD = 20       # max internal timestep = T / TMAX_PER_PERIOD (edges are breakpoints)
# ngspice reltol.  At ngspice's default 1e-3 the pulse generator's reset width wandered
# 96-105 ns from cycle to cycle at tt 0.5 V and the detection 55-64 ns (a deterministic circuit:
# integration error); at 1e-4 the same cycles give 101.1-101.4 ns and 50.5-50.8 ns (a max step
# of T/100 instead of T/20 did not help), at about twice the run time.  Every session runs
# single-threaded (set num_threads=1): eight sessions of ngspice's default two OpenMP threads on
# eight cores took longer at 1e-3 (full set ~34 min) than one thread each at 1e-4 (13 min).
RELTOL = 1e-4

TOPOLOGIES = {
    "a": {"name": "racmp_cmp4_a", "acc": "or4", "dynamic": False,
          "desc": "static: 4 x xor2 + or4"},
    "b": {"name": "racmp_cmp4_b", "acc": "dor4fb", "dynamic": True,
          "desc": "pseudo-dynamic: 4 x xor2 + dor4fb (feedback keeper T8) + pgen"},
    "c": {"name": "racmp_cmp4_c", "acc": "dor4wk", "dynamic": True,
          "desc": "pseudo-dynamic: 4 x xor2 + dor4wk (two-inverter weak keeper) + pgen"},
    "d": {"name": "racmp_cmp4_d", "xor": "stxor2", "acc": "stor4", "dynamic": False,
          "desc": "Schmitt: 4 x stxor2 + stor4"},
}
BITS = 4
A_NODES = [f"A{i}" for i in range(BITS - 1, -1, -1)]     # A3 .. A0
B_NODES = [f"B{i}" for i in range(BITS - 1, -1, -1)]


def default_period(vdd: float) -> float:
    """Compare-cycle period (s).

    0.5 V: an lvt nfet L=0.35 carries ~0.29 uA/um at tt; a 4-high stack needs ~170 ns to pull
    5 fF low at ss.  The static path (xor2 -> or4) measured 150 ns at ss 0.5 V, the pulse
    generator's reset + window ~0.75 us at ss 0.5 V.  4 us puts the CLK edge 0.8 us after the
    input edge (>5x the XOR settling) and leaves ~2.5 us of hold after the window, which COMP
    must survive until the next reset.  1.8 V is ~100x faster: 40 ns (reset + window ~3.4 ns
    at ss, static path ~1 ns).
    """
    if vdd >= 1.2:
        return 40e-9
    if vdd >= 0.8:
        return 400e-9
    if vdd >= 0.6:
        return 1e-6
    return 4e-6


def cells_for(topo: str, drive: int = 1) -> dict[str, str]:
    t = TOPOLOGIES[topo]
    out = {"xor": f"racmp__{t.get('xor', 'xor2')}_{drive}", "acc": f"racmp__{t['acc']}_{drive}"}
    if t["dynamic"]:
        out["pgen"] = f"racmp__pgen_{drive}"
    return out


# --------------------------------------------------------------------------- vectors

def vector_sequence(kind: str = "full") -> list[tuple[int, int]]:
    """(A, B) per cycle; see the module docstring for the order and why it covers."""
    seq: list[tuple[int, int]] = []
    for a in range(16):
        seq.append((a, a))
        for bit in range(BITS):
            for side in (0, 1):
                d = (a ^ (1 << bit), a) if side == 0 else (a, a ^ (1 << bit))
                seq += [d, (a, a)]
    if kind == "quick":
        return seq
    if kind == "short":          # planted-fault runs: equal pairs 0 and 1 and their 16 neighbours
        return seq[:34]
    if kind != "full":
        raise ValueError(f"unknown vector set {kind!r}")
    seen = set(seq)
    seq += [(a, b) for a in range(16) for b in range(16) if (a, b) not in seen]
    assert len(set(seq)) == 256
    return seq


def vector_stats(seq: list[tuple[int, int]]) -> dict:
    pairs = set(seq)
    single = {(a, b) for a in range(16) for b in range(16) if bin(a ^ b).count("1") == 1}
    return {"cycles": len(seq), "distinct_pairs": len(pairs),
            "equal_pairs": sum(1 for a, b in pairs if a == b),
            "single_bit_differences": len(pairs & single), "single_bit_total": len(single),
            "single_bit_entered_from_equal": len({seq[i] for i in range(1, len(seq))
                                                  if seq[i] in single and
                                                  seq[i - 1][0] == seq[i - 1][1]}),
            "single_bit_entries_from_equal": sum(1 for i in range(1, len(seq))
                                                 if seq[i] in single and
                                                 seq[i - 1][0] == seq[i - 1][1])}


def _fmt_vec(a: int, b: int) -> str:
    return f"A={a:04b} B={b:04b}"


# --------------------------------------------------------------------------- Verilog

# The Verilog bench's time base for the pulse generator model (time units after the rising CLK
# edge at 20 of a 100-unit cycle): reset pulse 20..21, window 21..81, CLK falls at 90.
PGEN_TIME_BASE = {"T_RB_FALL": 0.0, "T_RB_RISE": 1.0, "T_DC_RISE": 1.0, "T_DC_FALL": 61.0}


def verilog_expectations(topo: str, seq: list[tuple[int, int]], workdir: Path,
                         verilog_dir: Path | str = ROOT / "verilog") -> list[dict]:
    """Simulate verilog/<racmp_cmp4_x>.v with Icarus on `seq` and return per cycle the COMP
    samples.  Cycle = 100 time units, inputs change at 0.  Static: {"end"} at 98.  Dynamic
    (CLK high 20..90, reset pulse 20..21, window 21..81): {"reset"} at 20.5, {"window"} at 80
    (end of the window), {"hold"} at 99.5 (just before the next cycle).  The dynamic models
    take their reset pulse and window from the pulse generator's model they instance
    (verilog/racmp__pgen_1.v, compiled with them); this bench sets that model's four delays
    (PGEN_TIME_BASE, defparam) to its own time base: the expectations are per phase, and the
    electrical bench measures the real pulse and window on RESET_B and DC."""
    t = TOPOLOGIES[topo]
    mod = t["name"]
    vfile = Path(verilog_dir) / f"{mod}.v"
    sources = [vfile]
    workdir.mkdir(parents=True, exist_ok=True)
    lines = ["`timescale 1ns/1ps", "module racmp_cmp_tb;", "  reg [3:0] A, B;", "  reg CLK;",
             "  wire COMP;", "  integer k;"]
    ports = ".A(A), .B(B), .COMP(COMP)" + (", .CLK(CLK)" if t["dynamic"] else "")
    params = " #(.DRIVE(1))" if t["dynamic"] else ""
    lines.append(f"  {mod}{params} dut ({ports});")
    if t["dynamic"]:
        sources.append(Path(verilog_dir) / "racmp__pgen_1.v")
        lines += [f"  defparam dut.g.pg.{p} = {v};" for p, v in PGEN_TIME_BASE.items()]
    lines.append("  initial begin")
    lines.append("    CLK = 0;")
    for k, (a, b) in enumerate(seq):
        lines.append(f"    A = 4'd{a}; B = 4'd{b};")
        if t["dynamic"]:
            lines += ["    #20 CLK = 1;", "    #0.5 $display(\"R %0d %b\", " + str(k) + ", COMP);",
                      "    #59.5 $display(\"W %0d %b\", " + str(k) + ", COMP);",
                      "    #10 CLK = 0;", "    #9.5 $display(\"H %0d %b\", " + str(k) + ", COMP);",
                      "    #0.5;"]
        else:
            lines += ["    #98 $display(\"E %0d %b\", " + str(k) + ", COMP);", "    #2;"]
    lines += ["    $finish;", "  end", "endmodule"]
    tb = workdir / f"{mod}_tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = workdir / f"{mod}_tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "racmp_cmp_tb", str(tb)]
                       + [str(f) for f in sources], capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{mod}: iverilog failed:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{mod}: vvp failed:\n{r.stderr}")
    key = {"E": "end", "R": "reset", "W": "window", "H": "hold"}
    rows: list[dict] = [dict() for _ in seq]
    for ln in r.stdout.splitlines():
        f = ln.split()
        if len(f) == 3 and f[0] in key:
            if f[2] not in ("0", "1"):
                raise RuntimeError(f"{mod}: Verilog COMP={f[2]} at cycle {f[1]} "
                                   f"({_fmt_vec(*seq[int(f[1])])}); model must be defined")
            rows[int(f[1])][key[f[0]]] = int(f[2])
    need = {"end"} if not t["dynamic"] else {"reset", "window", "hold"}
    for k, row in enumerate(rows):
        if set(row) != need:
            raise RuntimeError(f"{mod}: incomplete Verilog output at cycle {k}")
    return rows


# --------------------------------------------------------------------------- netlists

@dataclass
class Variant:
    """One comparator instance in the bench: a topology, and optional replacement netlists
    for some of its cells (planted faults). `label` must be unique in a run."""
    label: str
    topo: str
    drive: int = 1
    overrides: dict[str, Path | str] = field(default_factory=dict)


def _rename_subckt(body: str, old: str, new: str) -> str:
    return re.sub(rf"^(\.subckt\s+){re.escape(old)}(\s)", rf"\g<1>{new}\2", body,
                  flags=re.M | re.I)


def cell_netlist(cell: str, netlist_dir: Path | str, kind: str = "c") -> Path:
    return Path(netlist_dir) / (f"{cell}.{kind}.spice" if kind else f"{cell}.spice")


def comparator_subckt(topo: str, ports: dict[str, list[str]], names: dict[str, str],
                      sub_name: str) -> str:
    """Top subckt of a comparator instancing cells by port name.  `ports`: role -> cell port
    list; `names`: role -> subckt name to call."""
    t = TOPOLOGIES[topo]
    top_ports = A_NODES + B_NODES + (["CLK"] if t["dynamic"] else []) + \
        ["VGND", "VNB", "VPB", "VPWR", "COMP"]

    def inst(iname: str, role: str, conn: dict[str, str]) -> str:
        nodes = []
        for p in ports[role]:
            if p in ("VGND", "VNB", "VPB", "VPWR"):
                nodes.append(p)
            elif p in conn:
                nodes.append(conn[p])
            else:
                raise RuntimeError(f"{names[role]}: unexpected port {p} "
                                   f"(ports {ports[role]})")
        missing = set(conn) - set(ports[role])
        if missing:
            raise RuntimeError(f"{names[role]}: netlist lacks ports {sorted(missing)} "
                               f"(ports {ports[role]})")
        return f"X{iname} {' '.join(nodes)} {names[role]}"

    out = [f".subckt {sub_name} {' '.join(top_ports)}"]
    for i in range(BITS):
        out.append(inst(f"xor{i}", "xor", {"A": f"A{i}", "B": f"B{i}", "X": f"C{i}"}))
    acc_in = {"A": "C0", "B": "C1", "C": "C2", "D": "C3"}
    if t["dynamic"]:
        out.append(inst("acc", "acc", {**acc_in, "DC": "DC", "RESET_B": "RESET_B", "Z": "COMP"}))
        out.append(inst("pgen", "pgen", {"CLK": "CLK", "RESET_B": "RESET_B", "DC": "DC"}))
    else:
        out.append(inst("acc", "acc", {**acc_in, "X": "COMP"}))
    out.append(".ends")
    return "\n".join(out) + "\n"


def build_variant_netlist(v: Variant, netlist_dir: Path | str, kind: str = "c"
                          ) -> tuple[str, str, dict[str, str]]:
    """(netlist text: cell subckts + top subckt, top subckt name, role -> netlist file)."""
    roles = cells_for(v.topo, v.drive)
    ports, names, files, bodies = {}, {}, {}, []
    for role, cell in roles.items():
        f = Path(v.overrides.get(cell) or cell_netlist(cell, netlist_dir, kind))
        p, body = read_subckt(f, cell)
        name = cell
        if cell in v.overrides:
            name = f"{cell}__{v.label}"
            body = _rename_subckt(body, cell, name)
        ports[role], names[role], files[role] = p, name, str(f)
        bodies.append(f"* ---- {cell} from {f}\n{body}")
    # a variant with replaced cells or another drive gets its own top name: the deck keeps only
    # the first definition of a subckt name (_dedupe_subckts)
    top = f"{TOPOLOGIES[v.topo]['name']}__{v.label}" if v.overrides or v.drive != 1 else \
        TOPOLOGIES[v.topo]["name"]
    return "".join(bodies) + comparator_subckt(v.topo, ports, names, top), top, files


def write_comparator_netlists(netlist_dir: Path | str = "build/ext", kind: str = "c",
                              out_dir: Path | str = "build/cmp/netlists", drive: int = 1
                              ) -> dict[str, Path]:
    """Stand-alone SPICE of each comparator (cells inlined), for other benches."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    res = {}
    for topo, t in TOPOLOGIES.items():
        text, _, _ = build_variant_netlist(Variant(topo, topo, drive), netlist_dir, kind)
        p = out_dir / f"{t['name']}.spice"
        p.write_text(f"* {t['name']}: {t['desc']} (cells from {netlist_dir}, kind {kind})\n"
                     + text)
        res[topo] = p
    return res


# --------------------------------------------------------------------------- deck

def _dedupe_subckts(text: str) -> str:
    """Drop repeated `.subckt NAME ... .ends` blocks (the same cell used by several variants)."""
    out, seen, skip = [], set(), False
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            name = ln.split()[1]
            skip = name in seen
            seen.add(name)
        if not skip:
            out.append(ln)
        if low.startswith(".ends"):
            skip = False
    return "\n".join(out) + "\n"


def build_deck(variants: list[Variant], seq: list[tuple[int, int]], corner: str,
               vdds: list[float], periods: dict[float, float], outdir: Path, temp: float,
               load_cap: float, netlist_dir: Path | str, kind: str, pdk_root: str
               ) -> tuple[str, dict]:
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    d = [f"* racmp comparator check, corner {corner}", f".lib \"{lib}\" {corner}",
         f".temp {temp}", f".option nomod reltol={RELTOL:g}", f"VDD vdd 0 dc {vdds[0]:g}"]
    info: dict = {}
    subs = []
    for v in variants:
        text, top, files = build_variant_netlist(v, netlist_dir, kind)
        subs.append(text)
        info[v.label] = {"topo": v.topo, "subckt": top, "netlists": files}
    d.append(_dedupe_subckts("".join(subs)))
    n = len(seq)
    # Inputs: per supply j an XSPICE d_source (vector file timed with that supply's period)
    # and a dac_bridge (0/1 V, edges EDGE_FRAC * T) giving `raw_<sig>_<j>`, CLK included.
    # One B-source per signal, V = V(vdd) * sum_j V(sel_j) * V(raw_<sig>_<j>); `alter` of
    # VDD and the selectors picks the supply inside the session (after `reset`, which
    # restarts the d_sources without reloading the models).  Event sources cost nothing once
    # their file is exhausted; a PWL list is rescanned at every Newton load, and `alter` of a
    # long PWL vector is silently ignored by ngspice 45.
    sigs = [f"a{i}" for i in range(BITS)] + [f"b{i}" for i in range(BITS)] + ["clk"]
    for j, vdd in enumerate(vdds):
        T = periods[vdd]
        e = EDGE_FRAC * T
        vf = outdir / f"vectors_{j}.txt"
        rows = [f"* t {' '.join(sigs)}"]
        for k, (a_, b_) in enumerate(seq):
            vals = [(a_ >> i) & 1 for i in range(BITS)] + [(b_ >> i) & 1 for i in range(BITS)]
            for tk, clk in ((k, 0), (k + CLK_RISE, 1), (k + CLK_FALL, 0)):
                rows.append(f"{tk * T:.9g} " + " ".join(f"{x}s" for x in vals + [clk]))
        vf.write_text("\n".join(rows) + "\n")
        d.append(f"VSEL{j} sel{j} 0 dc {1 if j == 0 else 0}")
        d.append(f"A_src_{j} [{' '.join(f'd_{nm}_{j}' for nm in sigs)}] vsrc_{j}")
        d.append(f".model vsrc_{j} d_source(input_file = \"{vf}\")")
        d.append(f"A_dac_{j} [{' '.join(f'd_{nm}_{j}' for nm in sigs)}] "
                 f"[{' '.join(f'raw_{nm}_{j}' for nm in sigs)}] vdac_{j}")
        d.append(f".model vdac_{j} dac_bridge(out_low = 0.0 out_high = 1.0 "
                 f"t_rise = {e:.9g} t_fall = {e:.9g})")
    for nm in sigs:
        terms = " + ".join(f"V(sel{j})*V(raw_{nm}_{j})" for j in range(len(vdds)))
        d.append(f"B_{nm} in_{nm} 0 V = V(vdd) * ({terms})")
    saves = []
    for v in variants:
        lab = v.label.lower()
        t = TOPOLOGIES[v.topo]
        nodes = [f"in_a{i}" for i in range(BITS - 1, -1, -1)] + \
                [f"in_b{i}" for i in range(BITS - 1, -1, -1)] + \
                (["in_clk"] if t["dynamic"] else []) + ["0", "0", "vdd", "vdd", f"comp_{lab}"]
        d.append(f"Xcmp_{lab} {' '.join(nodes)} {info[v.label]['subckt']}")
        d.append(f"C_comp_{lab} comp_{lab} 0 {load_cap:g}")
        saves.append(f"v(comp_{lab})")
        if t["dynamic"]:
            saves += [f"v(xcmp_{lab}.reset_b)", f"v(xcmp_{lab}.dc)"]
    c = [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale",
         "set wr_vecnames",
         "option numdgt=7", "save " + " ".join(saves)]
    for idx, vdd in enumerate(vdds):
        T = periods[vdd]
        tstep = T / STEPS_PER_PERIOD
        c += [f"echo RACMP_VDD_BEGIN {idx} {vdd:g}"]
        if idx:
            c.append("reset")     # restarts the d_sources (alters come after it)
        c += [f"alter VDD dc = {vdd:g}"]
        c += [f"alter VSEL{j} dc = {1 if j == idx else 0}" for j in range(len(vdds))]
        c += [f"tran {tstep:g} {n * T:g} 0 {T / TMAX_PER_PERIOD:g}",
              f"wrdata {outdir}/tran_{idx}.txt " + " ".join(saves), "destroy all"]
        c += [f"echo RACMP_VDD_END {idx}"]
    c += ["quit", ".endc", ".end"]
    return "\n".join(d + c) + "\n", info


# --------------------------------------------------------------------------- evaluation

def _intervals(t: np.ndarray, y: np.ndarray, thr: float, high: bool) -> list[tuple[float, float]]:
    """Intervals where y is above (high) / below thr, crossing times interpolated."""
    s = (y > thr) if high else (y < thr)
    out = []
    idx = np.flatnonzero(np.diff(s.astype(np.int8)))
    start = t[0] if s[0] else None

    def cross(i):
        y0, y1 = y[i], y[i + 1]
        return t[i] + (thr - y0) * (t[i + 1] - t[i]) / (y1 - y0) if y1 != y0 else t[i]

    for i in idx:
        if s[i + 1]:
            start = cross(i)
        elif start is not None:
            out.append((start, cross(i)))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out


def _seg(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return t[m], y[m]


def _first_crossing(t, y, t0, t1, level, rising: bool) -> float | None:
    """First time in [t0, t1] at which y reaches `level` from below (rising) or above, linearly
    interpolated between the simulator's time points (the first point past the level lags the
    crossing by up to one time step: ~90 ps against a ~0.6 ns detection at 1.8 V)."""
    ts, ys = _seg(t, y, t0, t1)
    past = np.flatnonzero(ys >= level if rising else ys <= level)
    if not past.size:
        return None
    i = int(past[0])
    if i == 0:
        return float(ts[0])
    y0, y1 = ys[i - 1], ys[i]
    return float(ts[i - 1] + (level - y0) * (ts[i] - ts[i - 1]) / (y1 - y0))


def input_edge_mid(k: int, T: float) -> float:
    """50 % point of cycle k's input edges (linear ramps of EDGE_FRAC * T starting at k T)."""
    return (k + EDGE_FRAC / 2) * T


# Tie rule of the named worst cycle: many cycles come within the integration's noise of the
# worst (a single-bit difference through one XOR position is entered from two equal pairs and
# ends alike), so the cycle named is the EARLIEST whose value is within this fraction of the
# worst (largest) value; the report states the rule and how many cycles lie that close.
WORST_TIE_REL = 0.01


def _worst_cycle(values: list[tuple[float, int]], seq, tie_rel: float = WORST_TIE_REL
                 ) -> dict | None:
    """The cycle named for the largest value: the earliest cycle whose value is within tie_rel
    (relative) of the largest.  {"cycle", "from": (A, B) before, "to": (A, B), "near": number of
    cycles within tie_rel of the largest, "of": number of cycles}."""
    if not values:
        return None
    worst = max(v for v, _ in values)
    near = [k for v, k in values if v >= worst - tie_rel * abs(worst)]
    k = min(near)
    return {"cycle": k, "from": list(seq[k - 1]) if k else None, "to": list(seq[k]),
            "near": len(near), "of": len(values)}


def evaluate_static(label, corner, vdd, T, t, y, seq, exp) -> dict:
    ctx = f"{label} corner={corner} vdd={vdd:g}"
    res = {"pass": True, "failures": [], "late_settling": 0, "worst": {}}
    ks = np.arange(len(seq))
    end = np.interp((ks + SAMPLE_FRAC) * T, t, y)
    mid = np.interp((ks + 0.5) * T, t, y)
    e = np.array([r["end"] for r in exp])
    hi, lo = end[e == 1], end[e == 0]
    res["worst"] = {"min_high_frac": float(hi.min() / vdd) if hi.size else None,
                    "max_low_frac": float(lo.max() / vdd) if lo.size else None}
    # static delay: the inputs' 50 % point -> COMP crossing 50 % VDD, in every cycle where COMP
    # changes; the worst with its cycle (the transition previous vector -> this vector)
    delays = []
    for k in ks[1:]:
        if e[k] != e[k - 1]:
            tc = _first_crossing(t, y, k * T, (k + 1) * T, vdd / 2, bool(e[k]))
            if tc is not None:
                delays.append((tc - input_edge_mid(int(k), T), int(k)))
    res["max_delay_s"] = max(delays)[0] if delays else None
    res["max_delay_cycle"] = _worst_cycle(delays, seq)
    for k in ks:
        ok = end[k] >= HIGH_FRAC * vdd if e[k] else end[k] <= LOW_FRAC * vdd
        okm = mid[k] >= HIGH_FRAC * vdd if e[k] else mid[k] <= LOW_FRAC * vdd
        if not ok:
            res["pass"] = False
            res["failures"].append(
                f"{ctx}: cycle {k} ({_fmt_vec(*seq[k])}) COMP expected {e[k]}, measured "
                f"{end[k]:.4f} V ({end[k] / vdd:.1%} VDD) at {(k + SAMPLE_FRAC) * T:.4g} s")
        elif not okm:
            res["late_settling"] += 1
    return res


def evaluate_dynamic(label, corner, vdd, T, t, y, rst, dc, seq, exp) -> dict:
    ctx = f"{label} corner={corner} vdd={vdd:g}"
    res = {"pass": True, "failures": [], "worst": {}}
    n = len(seq)
    kinds = {"pulses": 0, "reset": 0, "equal_window": 0, "equal_hold": 0,
             "different_window": 0, "different_hold": 0}
    res["failure_kinds"] = kinds

    half = vdd / 2
    r_iv = _intervals(t, rst, half, high=False)
    d_iv = _intervals(t, dc, half, high=True)
    dch = [b - a for a, b in d_iv if a > t[0]]
    res["dc_high_s"] = [float(min(dch)), float(max(dch))] if dch else None
    res["reset_b_min_frac"] = float(rst.min() / vdd)
    res["dc_max_frac"] = float(dc.max() / vdd)
    resets, windows = [], []
    for k in range(n):
        c0, c1 = (k + CLK_RISE) * T, (k + 1 + CLK_RISE) * T   # from this CLK rise to the next
        rk = [iv for iv in r_iv if c0 - 0.05 * T <= iv[0] < c1 - 0.05 * T]
        wk = [iv for iv in d_iv if c0 <= iv[0] < c1 - 0.05 * T]
        if len(rk) != 1 or len(wk) != 1:
            kinds["pulses"] += 1
            res["pass"] = False
            _, rs = _seg(t, rst, c0, c1)
            _, ds = _seg(t, dc, c0, c1)
            res["failures"].append(
                f"{ctx}: cycle {k}: RESET_B min {rs.min() / vdd:.1%} VDD, DC max "
                f"{ds.max() / vdd:.1%} VDD; pulse generator made {len(rk)} reset pulse(s) and "
                f"{len(wk)} DC window(s) after the CLK edge at {c0:.4g} s (expected 1 and 1); "
                f"RESET_B intervals {[(f'{a:.4g}', f'{b:.4g}') for a, b in rk]}, "
                f"DC intervals {[(f'{a:.4g}', f'{b:.4g}') for a, b in wk]}")
            resets.append(None)
            windows.append(None)
            continue
        resets.append(rk[0])
        windows.append(wk[0])
    ok_iv = [k for k in range(n) if resets[k] and windows[k]]
    if ok_iv:
        rw = np.array([resets[k][1] - resets[k][0] for k in ok_iv])
        ew = np.array([windows[k][1] - max(windows[k][0], resets[k][1]) for k in ok_iv])
        ov = np.array([resets[k][1] - windows[k][0] for k in ok_iv])
        res["reset_width_s"] = [float(rw.min()), float(rw.max())]
        res["window_s"] = [float(ew.min()), float(ew.max())]
        res["reset_dc_overlap_s"] = float(ov.max())   # > 0: DC rose before RESET_B rose
        res["reset_start_after_clk_s"] = float(min(resets[k][0] - (k + CLK_RISE) * T
                                                   for k in ok_iv))
    det, hold_hi, hold_lo, rst_lo, hold_limit, post = [], [], [], [], [], []
    for k in ok_iv:
        r0, r1 = resets[k]
        w0, w1 = windows[k]
        w0 = max(w0, r1)
        nxt = resets[k + 1][0] if k + 1 < n and resets[k + 1] else min(t[-1], (k + 1 + CLK_RISE) * T)
        vec = _fmt_vec(*seq[k])
        # the reset must clear COMP before the window opens (Z lags N by one inverter)
        _, yr = _seg(t, y, r0, w0)
        mn = float(yr.min()) if yr.size else float(np.interp(w0, t, y))
        rst_lo.append(mn)
        if exp[k]["reset"] != 0:
            raise RuntimeError(f"{label}: Verilog model does not reset at cycle {k}")
        if mn > LOW_FRAC * vdd:
            kinds["reset"] += 1
            res["pass"] = False
            res["failures"].append(
                f"{ctx}: cycle {k} ({vec}) reset: COMP expected 0 (<= {LOW_FRAC:.0%} VDD) "
                f"between the reset start {r0:.4g} s (RESET_B low for {(r1 - r0) * 1e9:.3g} "
                f"ns) and the window start {w0:.4g} s, lowest {mn:.4f} V ({mn / vdd:.1%} VDD)")
            continue
        if exp[k]["window"] == 0:
            if exp[k]["hold"] != 0:
                raise RuntimeError(f"{label}: Verilog model inconsistent at cycle {k}")
            ts, ys = _seg(t, y, w0, nxt)
            mx = float(ys.max()) if ys.size else 0.0
            hold_lo.append(mx)
            if mx > LOW_FRAC * vdd:
                tm = float(ts[np.argmax(ys)])
                tx = float(ts[np.argmax(ys > LOW_FRAC * vdd)])
                if tx > w1:
                    hold_limit.append(tx - w1)
                phase = "in the window" if tm <= w1 else \
                    (f"after the window: above {LOW_FRAC:.0%} VDD from {(tx - w1) * 1e9:.4g} ns "
                     f"after it closed")
                kinds["equal_window" if tm <= w1 else "equal_hold"] += 1
                res["pass"] = False
                res["failures"].append(
                    f"{ctx}: cycle {k} ({vec}) equal: COMP expected 0 (<= {LOW_FRAC:.0%} VDD) "
                    f"from the window start to the next reset {nxt:.4g} s (window "
                    f"[{w0:.4g}, {w1:.4g}] s), measured {mx:.4f} V ({mx / vdd:.1%} VDD) "
                    f"at {tm:.4g} s ({phase})")
        else:
            ts, ys = _seg(t, y, w0, w1)
            above = np.flatnonzero(ys >= HIGH_FRAC * vdd)
            if not above.size:
                mx = float(ys.max()) if ys.size else float("nan")
                tl, yl = _seg(t, y, w1, nxt)
                late = np.flatnonzero(yl >= HIGH_FRAC * vdd)
                after = (f"; it reached {HIGH_FRAC:.0%} VDD {(tl[late[0]] - w1) * 1e9:.3g} ns "
                         f"after the window closed" if late.size else
                         f"; highest before the next reset {float(yl.max()) / vdd:.1%} VDD"
                         if yl.size else "")
                kinds["different_window"] += 1
                res["pass"] = False
                res["failures"].append(
                    f"{ctx}: cycle {k} ({vec}) different: COMP expected 1 (>= "
                    f"{HIGH_FRAC:.0%} VDD) inside window [{w0:.4g}, {w1:.4g}] s "
                    f"({(w1 - w0) * 1e9:.3g} ns), highest {mx:.4f} V ({mx / vdd:.1%} VDD)"
                    f"{after}")
                continue
            td = _first_crossing(t, y, w0, w1, HIGH_FRAC * vdd, True)
            det.append((td - w0, k))
            _, yp = _seg(t, y, w1, nxt)
            if yp.size:
                post.append(float(yp.min()))
            ts2, ys2 = _seg(t, y, td, nxt)
            mn2 = float(ys2.min())
            hold_hi.append(mn2)
            if mn2 < HIGH_FRAC * vdd:
                kinds["different_hold"] += 1
                res["pass"] = False
                res["failures"].append(
                    f"{ctx}: cycle {k} ({vec}) different: COMP expected to stay 1 (>= "
                    f"{HIGH_FRAC:.0%} VDD) from detection {td:.4g} s to next reset "
                    f"{nxt:.4g} s, fell to {mn2:.4f} V ({mn2 / vdd:.1%} VDD) at "
                    f"{float(ts2[np.argmin(ys2)]):.4g} s")
    res["worst"] = {
        "reset_max_of_min_frac": max(rst_lo) / vdd if rst_lo else None,
        "equal_max_frac": max(hold_lo) / vdd if hold_lo else None,
        "different_min_after_detect_frac": min(hold_hi) / vdd if hold_hi else None,
        "detect_time_s": [min(det)[0], max(det)[0]] if det else None,
        "detect_cycle": _worst_cycle(det, seq),
        "different_min_after_window_frac": min(post) / vdd if post else None,
        # equal vectors: shortest time after the window end at which COMP rose above LOW
        "equal_hold_limit_s": min(hold_limit) if hold_limit else None,
    }
    return res


# --------------------------------------------------------------------------- one corner

def parse_variant(label: str) -> Variant:
    """'b' -> topology b at drive 1; 'b_2' -> topology b built from the _2 cells."""
    topo, _, drive = label.partition("_")
    if topo not in TOPOLOGIES or drive not in ("", "1", "2"):
        raise ValueError(f"unknown comparator {label!r} (topologies {sorted(TOPOLOGIES)}, "
                         f"optional _2 for the drive-2 cells)")
    return Variant(label, topo, int(drive or 1))


# Every topology at drive 1, and the pseudo-dynamic ones also from their _2 cells: the DOR4s and
# pulse generators have no truth table of their own, so this bench is their extracted check.
DEFAULT_LABELS = tuple(TOPOLOGIES) + tuple(f"{k}_2" for k, t in TOPOLOGIES.items()
                                           if t["dynamic"])


def default_variants() -> list[Variant]:
    return [parse_variant(lb) for lb in DEFAULT_LABELS]


_SESSIONS = threading.BoundedSemaphore(max(1, (os.cpu_count() or 2)))


def run_corner(corner: str, vdds: list[float], *, variants: list[Variant] | None = None,
               netlist_dir: Path | str = "build/ext", kind: str = "c",
               verilog_dir: Path | str = ROOT / "verilog", out_dir: Path | str = "build/cmp",
               temp: float = 25.0, load_cap: float = DEFAULT_LOAD_CAP,
               periods: dict[float, float] | None = None, vectors: str = "full",
               pdk_root: str | None = None, write_json: bool = True) -> dict:
    """All `variants` (default: DEFAULT_LABELS) at one corner, every supply, one ngspice session
    per variant and supply.  Returns the result dict (also `<out_dir>/<corner>.json`)."""
    t0 = time.time()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    variants = variants or default_variants()
    out_dir = Path(out_dir)
    work = out_dir / f"work_{corner}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    periods = {v: (periods or {}).get(v, default_period(v)) for v in vdds}
    seq = vector_sequence(vectors)
    result: dict = {
        "corner": corner, "temp": temp, "vdds": vdds, "vectors": vectors,
        "vector_stats": vector_stats(seq), "periods": {f"{v:g}": periods[v] for v in vdds},
        "cycle": {"clk_rise": CLK_RISE, "clk_fall": CLK_FALL, "edge": EDGE_FRAC,
                  "static_sample": SAMPLE_FRAC},
        "criteria": {"high": HIGH_FRAC, "low": LOW_FRAC}, "load_cap": load_cap,
        "reltol": RELTOL,
        "netlist_dir": str(netlist_dir), "kind": kind, "comparators": {}, "errors": [],
        "pass": False}
    exps = {}
    for v in variants:
        exps[v.label] = verilog_expectations(v.topo, seq, work / "iverilog", verilog_dir)
    # One ngspice session per (comparator, supply), run side by side (at most SESSIONS at once
    # over all corners): a single deck holding every comparator at every supply took ~30 min per
    # supply on this machine; the transient's cost grows with the circuit, so split circuits on
    # separate cores finish several times sooner. Each session loads the models (~10 s).
    parts = [(v, j, vdd) for v in variants for j, vdd in enumerate(vdds)]

    def session(part):
        v, j, vdd = part
        pw = work / f"{v.label}_{j}"
        pw.mkdir(parents=True)
        deck, info = build_deck([v], seq, corner, [vdd], {vdd: periods[vdd]}, pw.resolve(), temp,
                                load_cap, netlist_dir, kind, pdk_root)
        (pw / "deck.sp").write_text(deck)
        spinit = Path(pdk_root) / "sky130A/libs.tech/combined/spinit"
        if spinit.exists():
            shutil.copy(spinit, pw / ".spiceinit")
        ts = time.time()
        with _SESSIONS:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=pw, capture_output=True,
                                  text=True)
        (pw / "ngspice.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
        return part, info[v.label], proc, round(time.time() - ts, 1), pw / "tran_0.txt"

    ts = time.time()
    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        done = list(ex.map(session, parts))
    result["ngspice_s"] = round(time.time() - ts, 1)
    result["sessions_s"] = {f"{v.label}@{vdd:g}": sec for (v, _, vdd), _, _, sec, _ in done}
    for (v, _, _), inf, _, _, _ in done:
        result["comparators"].setdefault(v.label, {**inf, "pass": True, "vdd": {},
                                                   "desc": TOPOLOGIES[v.topo]["desc"]})
    for (v, j, vdd), _, proc, _, f in done:
        cr = result["comparators"][v.label]
        if not f.exists():
            tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
            msg = (f"corner={corner} vdd={vdd:g} {v.label}: ngspice produced no {f.name} "
                   f"(rc={proc.returncode}); log tail:\n{tail}")
            cr["vdd"][f"{vdd:g}"] = {"pass": False, "failures": [msg]}
            cr["pass"] = False
            continue
        header, data = _read_wrdata(f)
        col = {h.lower(): i for i, h in enumerate(header)}
        tt = data[:, 0]
        lab = v.label.lower()
        y = data[:, col[f"v(comp_{lab})"]]
        T = periods[vdd]
        if TOPOLOGIES[v.topo]["dynamic"]:
            r = evaluate_dynamic(v.label, corner, vdd, T, tt, y,
                                 data[:, col[f"v(xcmp_{lab}.reset_b)"]],
                                 data[:, col[f"v(xcmp_{lab}.dc)"]], seq, exps[v.label])
        else:
            r = evaluate_static(v.label, corner, vdd, T, tt, y, seq, exps[v.label])
        r["period_s"] = T
        r["n_failures"] = len(r["failures"])
        r["failures"] = r["failures"][:MAX_STORED_FAILURES]
        cr["vdd"][f"{vdd:g}"] = r
        cr["pass"] = cr["pass"] and r["pass"]
    # keep the report's order: comparators as given, supplies as given
    result["comparators"] = {v.label: {**result["comparators"][v.label],
                                       "vdd": {f"{x:g}": result["comparators"][v.label]["vdd"][f"{x:g}"]
                                               for x in vdds}}
                             for v in variants}
    for v in variants:
        for vr in result["comparators"][v.label]["vdd"].values():
            result["errors"] += vr["failures"]
    result["pass"] = all(c["pass"] for c in result["comparators"].values())
    result["wall_time_s"] = round(time.time() - t0, 1)
    if write_json:
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / f"{corner}.json").write_text(json.dumps(result, indent=1))
    return result


def run_comparators(corners: list[str], vdds: list[float], **kw) -> dict[str, dict]:
    """`run_corner` for each corner, corners in parallel (one ngspice process each)."""
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        futs = {c: ex.submit(run_corner, c, vdds, **kw) for c in corners}
        return {c: f.result() for c, f in futs.items()}


# --------------------------------------------------------------------------- DOR4 netlists

def _devices(body: str) -> list[list[str]]:
    """Device lines (X...) of a subckt body as field lists: name d g s b model params..."""
    out = []
    for ln in body.splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and "__" in f[5]:
            out.append(f)
    return out


def dynamic_node(netlist: Path | str, cell: str) -> str:
    """Name of node N in a DOR4 netlist: the gate net of the devices driving Z (the output
    inverter).  Raises if that is not a single net."""
    _, body = read_subckt(netlist, cell)
    gates = {f[2] for f in _devices(body) if "Z" in (f[1], f[3])}
    gates.discard("Z")
    if len(gates) != 1:
        raise RuntimeError(f"{cell}: cannot identify node N in {netlist}: gate nets of the "
                           f"devices on Z are {sorted(gates)}")
    return gates.pop()


def keeper_devices(netlist: Path | str, cell: str) -> list[list[str]]:
    """pfet_01v8_hvt devices with d or s on node N (the keeper T8 / the weak pull-up)."""
    _, body = read_subckt(netlist, cell)
    n = dynamic_node(netlist, cell)
    return [f for f in _devices(body) if f[5].endswith("pfet_01v8_hvt") and n in (f[1], f[3])]


def with_probe_port(netlist: Path | str, cell: str, new_name: str) -> tuple[str, list[str], str]:
    """(subckt text named new_name with node N appended as a last port, ports, N name)."""
    ports, body = read_subckt(netlist, cell)
    n = dynamic_node(netlist, cell)
    if n in ports:
        raise RuntimeError(f"{cell}: node N ({n}) is already a port")
    lines = []
    for ln in body.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            ln = f".subckt {new_name} {' '.join(f[2:])} {n}"
        lines.append(ln)
    return "\n".join(lines) + "\n", ports + [n], n


def disconnect_keeper_gate(netlist: Path | str, cell: str, out: Path | str,
                           to: str = "VPWR") -> Path:
    """Copy of `netlist` with the gate of the DOR4 keeper T8 (pfet_01v8_hvt on N, gate Z)
    moved off Z onto `to` (VPWR: the cut gate leaks up to the supply; the keeper is off)."""
    kd = [f for f in keeper_devices(netlist, cell) if f[2] == "Z"]
    if len(kd) != 1:
        raise RuntimeError(f"{cell}: expected one hvt keeper with gate Z on N, found {len(kd)}")
    name = kd[0][0]
    text = Path(netlist).read_text()
    # join continuation lines so the device line is whole
    text = re.sub(r"\n\+", " ", text)
    pat = re.compile(rf"^({re.escape(name)}\s+\S+\s+)Z(\s)", flags=re.M)
    new, nsub = pat.subn(rf"\g<1>{to}\2", text)
    if nsub != 1:
        raise RuntimeError(f"{cell}: keeper {name} line not found in {netlist}")
    Path(out).write_text(new)
    return Path(out)


def swap_nets(netlist: Path | str, cell: str, a: str, b: str, out: Path | str) -> Path:
    """Copy with nets a and b swapped inside `.subckt cell` (ports keep their names: the
    wiring behind them is exchanged, as if the two pins were swapped in the layout)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines, inside = [], False
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            inside = True
            lines.append(ln)
            continue
        if f and f[0].lower() == ".ends":
            inside = False
        if inside and f:
            f = [b if x == a else a if x == b else x for x in f]
            ln = " ".join(f)
        lines.append(ln)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


# --------------------------------------------------------------------------- keeper hold

HOLD_SETTLE_FRAC = 0.1      # reset length and DC delay, fraction of the window
HOLD_EDGE_FRAC = 0.002      # RESET_B / DC edges, fraction of the window
# Largest time step: a fraction of an edge. The B-source edges set no breakpoints, and a step as
# long as the DC edge put a 3 mV numerical dip in N as DC rose (ff 125 C 1.8 V, min V(N) 1.797 V;
# 1.79995 V at edge/4 and 1.79999 V at edge/100).
HOLD_STEPS_PER_EDGE = 4


def longest_window(results_dir: Path | str = "build/cmp") -> dict:
    """The longest evaluation window measured by the comparator bench (any corner, supply and
    pseudo-dynamic comparator) in `<results_dir>/<corner>.json`, and where it was seen."""
    best = None
    for f in sorted(Path(results_dir).glob("*.json")):
        try:
            r = json.loads(f.read_text())
        except ValueError:
            continue
        for lab, cr in r.get("comparators", {}).items():
            for v, x in cr.get("vdd", {}).items():
                w = x.get("window_s") or x.get("dc_high_s")
                if w and (best is None or w[1] > best["window_s"]):
                    best = {"window_s": w[1], "corner": r["corner"], "vdd": v,
                            "comparator": lab, "file": str(f)}
    if best is None:
        raise RuntimeError(f"no comparator bench results with a measured window in "
                           f"{results_dir}; run `python -m racmp.char.comparator` first or "
                           f"give the window")
    return best


def bench_windows(results_dir: Path | str, corner: str, vdds, comparator: str = "b") -> dict:
    """The evaluation window the circuit really has: per supply, the longest window the
    comparator bench measured for `comparator` (default b: racmp__dor4fb_1 driven by its
    racmp__pgen_1) at this corner, from `<results_dir>/<corner>.json`.  Returns
    {vdd: window_s}.  A missing file, comparator or supply is an error naming it (never a
    default window: one window for every supply made a 1.8 V test run with the 0.5 V window)."""
    f = Path(results_dir) / f"{corner}.json"
    if not f.exists():
        raise RuntimeError(f"{f}: no comparator bench results for corner {corner}; run "
                           f"`python -m racmp.char.comparator check --corners {corner}` first")
    try:
        r = json.loads(f.read_text())
    except ValueError as e:
        raise RuntimeError(f"{f}: not valid JSON ({e})") from None
    cr = r.get("comparators", {}).get(comparator)
    if cr is None:
        raise RuntimeError(f"{f}: no comparator '{comparator}' in the bench results")
    out = {}
    for v in vdds:
        x = cr.get("vdd", {}).get(f"{float(v):g}") or {}
        w = x.get("window_s")
        try:
            wmax = max(float(a) for a in w)          # [shortest, longest] over the cycles
        except (TypeError, ValueError):
            wmax = None
        if not wmax or not wmax > 0:
            raise RuntimeError(f"{f}: comparator '{comparator}' has no measured window at "
                               f"{float(v):g} V (window_s: {w!r})")
        out[float(v)] = wmax
    return out


def keeper_hold(cells: dict[str, tuple[Path | str, str]], *, corner: str = "ff",
                temp: float = 125.0, vdds: list[float] = (1.8, 0.5),
                window: float | dict[float, float] | None = None,
                out_dir: Path | str = "build/cmp/hold", pdk_root: str | None = None,
                results_dir: Path | str = "build/cmp", noise_frac: float = 0.0,
                write_json: bool = True) -> dict:
    """DOR4 keeper hold (leakage) test, one ngspice session for every cell and supply.

    cells: label -> (netlist, subckt name) of DOR4 cells (ports A B C D DC RESET_B power Z).
    Per supply: all inputs low; RESET_B low for 0.1 x window (precharge), DC rises 0.1 x window
    after RESET_B rose, then stays high for `window` (default: the longest evaluation window
    the comparator bench uses at that supply, (CLK_FALL - CLK_RISE) x period).  Measured:
      vmin_n   lowest V(N) over the window;
      vtrip    the Z trip point, V(N) at which Z crosses VDD/2, from a DC sweep of N on a
               second copy of the same cell (N forced, RESET_B high, DC low);
      margin   vmin_n - vtrip (V).  Pass iff margin > 0 and Z stays below VDD/2.
    noise_frac > 0 turns it into the low-input noise test (issue 6): input A sits at
    noise_frac x VDD through the window instead of 0 (see `noise_immunity`).
    """
    t0 = time.time()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    vdds = list(vdds)
    if window is None:
        window = longest_window(results_dir)["window_s"]
    if not isinstance(window, dict):
        window = {v: float(window) for v in vdds}
    out_dir = Path(out_dir)
    tag = f"{'noise' if noise_frac else 'hold'}_{corner}_{temp:g}"
    work = out_dir / f"work_{tag}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    d = [f"* racmp DOR4 keeper hold test, corner {corner}, {temp} C", f".lib \"{lib}\" {corner}",
         f".temp {temp}", ".option nomod", "VDD vdd 0 dc 1.8", "VW tw 0 dc 1e-6",
         "VNF nforce 0 dc 0"]
    # RESET_B: low until 0.1 w, then high; DC: high from 0.2 w to 1.2 w (pwl in units of w)
    e = HOLD_EDGE_FRAC
    d.append(f"B_rst rst 0 V = V(vdd) * pwl(time/V(tw), 0,0, {HOLD_SETTLE_FRAC},0, "
             f"{HOLD_SETTLE_FRAC + e},1, 1e6,1)")
    w_on = 2 * HOLD_SETTLE_FRAC
    d.append(f"B_dc dc 0 V = V(vdd) * pwl(time/V(tw), 0,0, {w_on},0, {w_on + e},1, "
             f"{w_on + 1},1, {w_on + 1 + e},0, 1e6,0)")
    if noise_frac:
        d.append(f"B_ain ain 0 V = V(vdd) * {noise_frac:g} * pwl(time/V(tw), 0,0, {w_on},0, "
                 f"{w_on + e},1, {w_on + 1},1, {w_on + 1 + e},0, 1e6,0)")
    saves, info = [], {}
    for lab, (net, cell) in cells.items():
        l = lab.lower()
        sub, ports, nname = with_probe_port(net, cell, f"{cell}__hold_{l}")
        d.append(sub)
        info[lab] = {"netlist": str(net), "cell": cell, "node_n": nname}

        def conn(p, pin_map):
            return pin_map.get(p, {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}.get(p))
        hold_map = {"A": "ain" if noise_frac else "0", "B": "0", "C": "0", "D": "0", "DC": "dc", "RESET_B": "rst",
                    "Z": f"z_{l}", nname: f"n_{l}"}
        trip_map = {"A": "0", "B": "0", "C": "0", "D": "0", "DC": "0", "RESET_B": "vdd",
                    "Z": f"zt_{l}", nname: "nforce"}
        for inst, pm in (("h", hold_map), ("t", trip_map)):
            nodes = [conn(p, pm) for p in ports]
            if None in nodes:
                raise RuntimeError(f"{cell}: unexpected ports {ports}")
            d.append(f"X{inst}_{l} {' '.join(nodes)} {cell}__hold_{l}")
        d.append(f"C_z_{l} z_{l} 0 {DEFAULT_LOAD_CAP:g}")
        saves += [f"v(n_{l})", f"v(z_{l})"]
    c = [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale",
         "set wr_vecnames",
         "option numdgt=7"]
    for idx, v in enumerate(vdds):
        w = window[v]
        c += [f"alter VDD dc = {v:g}", f"alter VW dc = {w:g}",
              f"dc VNF 0 {v:g} {v / 1000:g}",
              f"wrdata {work.resolve()}/trip_{idx}.txt " +
              " ".join(f"v(zt_{lab.lower()})" for lab in cells), "destroy all",
              f"tran {w / 2000:g} {(w_on + 1) * w:g} 0 {HOLD_EDGE_FRAC * w / HOLD_STEPS_PER_EDGE:g}",
              f"wrdata {work.resolve()}/hold_{idx}.txt " + " ".join(saves), "destroy all"]
    c += ["quit", ".endc", ".end"]
    (work / "deck.sp").write_text("\n".join(d + c) + "\n")
    spinit = Path(pdk_root) / "sky130A/libs.tech/combined/spinit"
    if spinit.exists():
        shutil.copy(spinit, work / ".spiceinit")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                          text=True)
    (work / "ngspice.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    res = {"test": "noise" if noise_frac else "hold", "noise_frac": noise_frac,
           "corner": corner, "temp": temp, "vdds": vdds,
           "window_s": {f"{v:g}": window[v] for v in vdds}, "cells": {}, "pass": True}
    for lab in cells:
        res["cells"][lab] = {**info[lab], "vdd": {}, "pass": True}
    for idx, v in enumerate(vdds):
        ft, fh = work / f"trip_{idx}.txt", work / f"hold_{idx}.txt"
        if not (ft.exists() and fh.exists()):
            tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
            raise RuntimeError(f"keeper_hold: ngspice wrote no results for vdd={v:g} "
                               f"(rc={proc.returncode}); log tail:\n{tail}")
        ht, hd = _read_wrdata(fh)
        tt_, td = _read_wrdata(ft)
        hc = {h.lower(): i for i, h in enumerate(ht)}
        tc = {h.lower(): i for i, h in enumerate(tt_)}
        t = hd[:, 0]
        w = window[v]
        for lab in cells:
            l = lab.lower()
            r = hold_verdict(t, hd[:, hc[f"v(n_{l})"]], hd[:, hc[f"v(z_{l})"]], td[:, 0],
                             td[:, tc[f"v(zt_{l})"]], v, w_on * w, (w_on + 1) * w)
            r["window_s"] = w
            vmin, vtrip, margin, zmax, ok = (r["vmin_n"], r["vtrip"], r["margin_v"], r["zmax"],
                                             r["pass"])
            if not ok:
                r["failure"] = (f"{lab} {res['test']} corner={corner} temp={temp:g} vdd={v:g}: "
                                f"N fell to {vmin:.4f} V (Z trip point {vtrip:.4f} V, margin "
                                f"{margin * 1e3:.1f} mV) within the {w * 1e9:.0f} ns window; "
                                f"Z max {zmax:.4f} V")
            res["cells"][lab]["vdd"][f"{v:g}"] = r
            res["cells"][lab]["pass"] &= ok
            res["pass"] &= ok
    res["wall_time_s"] = round(time.time() - t0, 1)
    if write_json:
        (out_dir / f"{tag}.json").write_text(json.dumps(res, indent=1))
    return res


def hold_verdict(t, n, z, vn_sweep, zt_sweep, vdd: float, t_on: float, t_off: float) -> dict:
    """One cell and supply of the keeper hold test, from its waveforms: V(N) `n` and Z `z` over
    time `t` (DC high from t_on to t_off: the window), and the DC sweep of N (`vn_sweep`, ascending) with
    the copy's Z (`zt_sweep`).  vmin_n = the lowest V(N) while DC is high, zmax = the highest Z
    there, vtrip = V(N) where the swept Z crosses VDD/2; pass iff vmin_n > vtrip and zmax <
    VDD/2."""
    t, n, z = np.asarray(t), np.asarray(n), np.asarray(z)
    vn_sweep, zt_sweep = np.asarray(vn_sweep), np.asarray(zt_sweep)
    m = (t >= t_on) & (t <= t_off)
    below = np.flatnonzero(zt_sweep < vdd / 2)        # Z falls as N rises
    vtrip = float(np.interp(vdd / 2, zt_sweep[::-1], vn_sweep[::-1])) if below.size else \
        float("nan")
    pre = float(n[t <= t_on][-1])
    vmin = float(n[m].min())
    zmax = float(z[m].max())
    margin = vmin - vtrip
    ok = bool(margin > 0 and zmax < vdd / 2)
    return {"vtrip": vtrip, "vn_at_window_start": pre, "vmin_n": vmin,
            "t_vmin_s": float(t[m][np.argmin(n[m])] - t_on), "zmax": zmax,
            "margin_v": margin, "margin_frac_vdd": margin / vdd, "window_s": t_off - t_on,
            "pass": ok}


def noise_immunity(cells: dict[str, tuple[Path | str, str]], *, corner: str = "tt",
                   temp: float = 25.0, vdds: list[float] = (1.8, 0.5), level: float = 0.3,
                   **kw) -> dict:
    """Low-input noise test of DOR4 cells: as `keeper_hold`, but input A sits at
    level x VDD (below the logic threshold) through the window; N must stay above the Z trip
    point.  This is the check that depends on the keeper actively restoring N.

    Default window: the one each supply really has at this corner (`bench_windows`, from
    `results_dir`), not the longest of the bench: the cut-keeper copy of racmp__dor4fb_1 holds
    N at tt 1.8 V through its own 1.78 ns window and loses it only in a window of 17 ns or more
    (14 ns: held), so a 436 ns window (ss 0.5 V) applied at 1.8 V judges a circuit that never
    occurs."""
    if kw.get("window") is None:
        kw["window"] = bench_windows(kw.get("results_dir", "build/cmp"), corner, vdds)
    return keeper_hold(cells, corner=corner, temp=temp, vdds=vdds, noise_frac=level, **kw)


# --------------------------------------------------------------------------- report

def _kinds(r) -> str:
    k = {a: b for a, b in (r.get("failure_kinds") or {}).items() if b}
    return (": " + ", ".join(f"{a} {b}" for a, b in k.items())) if k else ""


def _fmt_transition(wc: dict | None) -> str:
    if not wc or not wc.get("from"):
        return "-"
    return f"({wc['from'][0]},{wc['from'][1]}) -> ({wc['to'][0]},{wc['to'][1]})"


def _fmt_near(wc: dict | None) -> str:
    if not wc or "near" not in wc:
        return "-"
    return f"{wc['near']}/{wc['of']}"


def _ns(x):
    return "-" if x is None else f"{x * 1e9:.3g}"


def write_report(results_dir: Path | str = "build/cmp", out: Path | str = "reports/comparators.md",
                 corners: tuple[str, ...] = ("tt", "ss"), vdds: tuple[str, ...] = ("1.8", "0.5"),
                 hold: Path | str | None = None) -> str:
    """reports/comparators.md from build/cmp/<corner>.json (and the hold test JSON if given
    or found).  A result that is missing is written as 'not run'."""
    rd = Path(results_dir)
    res = {c: (json.loads((rd / f"{c}.json").read_text()) if (rd / f"{c}.json").exists()
               else None) for c in corners}
    any_r = next((r for r in res.values() if r), None)
    L = ["# Comparators (issues 3 and 5)", "",
         "Generated by `racmp.char.comparator.write_report` from `build/cmp/<corner>.json` "
         "(`python -m racmp.char.comparator`). Do not edit.", "",
         "## Checks run", ""]
    for t in TOPOLOGIES.values():
        L.append(f"- `{t['name']}`: {t['desc']}; Verilog model `verilog/{t['name']}.v`.")
    L += ["- Cells are the Magic-extracted netlists with parasitic C "
          "(`build/ext/<cell>.c.spice`), drive _1, and for the pseudo-dynamic comparators "
          "also drive _2 (their DOR4 and pulse generator cells have no truth table of their "
          "own); COMP loaded with "
          f"{(any_r or {}).get('load_cap', DEFAULT_LOAD_CAP) * 1e15:g} fF.",
          "- One ngspice session per comparator, corner and supply, all in parallel; "
          f"reltol {(any_r or {}).get('reltol', RELTOL):g}, max time step "
          f"T/{TMAX_PER_PERIOD}.",
          f"- Static (a, d): COMP at {SAMPLE_FRAC:.0%} of each cycle must be >= {HIGH_FRAC:.0%} VDD "
          f"for a difference and <= {LOW_FRAC:.0%} VDD for equal vectors.",
          f"- Dynamic (b, c): CLK rises at {CLK_RISE:.0%} and falls at {CLK_FALL:.0%} of each "
          "cycle; reset and window are measured on the pulse generator's RESET_B and DC. COMP "
          f"must fall <= {LOW_FRAC:.0%} VDD between the reset start and the window start; "
          f"A==B: stay <= {LOW_FRAC:.0%} VDD from the window start to the next reset; A!=B: "
          f"reach >= {HIGH_FRAC:.0%} VDD inside the window (DC high after RESET_B rose) and "
          "stay there until the next reset.",
          "- Sources: ideal, driving the comparator inputs and CLK directly; every edge is a "
          f"linear 0-100 % ramp lasting {EDGE_FRAC * 100:g} % of the period, starting at the "
          "stated time (inputs at the cycle start, CLK at its rise and fall).",
          "- Crossing times are interpolated linearly between the simulator's time points.",
          "- detect = window start (the later of the RESET_B and DC 50% rises) to COMP "
          f"crossing {HIGH_FRAC:.0%} VDD; the worst (largest) over the difference cycles.",
          "- static delay = 50% point of the input edge to COMP crossing 50% VDD; the worst "
          "(largest) over the cycles in which COMP changes (a difference entered from an equal "
          "pair, or an equal pair entered from a difference).",
          "- worst cycle: the cycle of the detect or static delay figure, as its transition "
          "(A,B) -> (A,B) (decimal, bit i of A and B goes to XOR i, whose output drives the "
          "i-th input A, B, C, D of the OR4 / DOR4). Tie rule: the earliest cycle (in the order "
          f"of the vectors below) whose value is within {WORST_TIE_REL:.0%} of the worst; "
          f"'near worst' = how many of the figure's cycles are within {WORST_TIE_REL:.0%} of it.",
          "- The cells' extracted netlists are in one canonical element order "
          "(racmp.verify.extract.canonical_netlist), so that this report regenerates byte for "
          "byte from the same layout (Magic lists the same capacitors in an order that varies "
          "between runs, and the simulations follow that order in their last digits).", ""]
    if any_r:
        kind = any_r.get("vectors", "full")
        s = vector_stats(vector_sequence(kind))
        multi = s["distinct_pairs"] - s["equal_pairs"] - s["single_bit_differences"]
        L += ["## Vectors", "",
              f"Set '{kind}', {s['cycles']} cycles per supply: {s['distinct_pairs']} distinct "
              f"(A,B) pairs, {s['equal_pairs']} equal pairs, {s['single_bit_differences']}/"
              f"{s['single_bit_total']} single-bit differences, entered "
              f"{s['single_bit_entries_from_equal']} times from an equal pair (from both of "
              "its equal neighbours) and left back to it"
              + (f"; then the {multi} multi-bit differences." if multi else
                 "; no multi-bit difference (it turns on more parallel pull-downs of the same "
                 "OR4 / DOR4 than a single-bit one)."), ""]
    L += ["## Results", "",
          "| comparator | corner | VDD (V) | period (ns) | reset (ns) | window (ns) | "
          "detect (ns) | static delay (ns) | worst cycle | near worst | result |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for label in DEFAULT_LABELS:
        t = TOPOLOGIES[parse_variant(label).topo]
        name = t["name"] + (" (_2 cells)" if label.endswith("_2") else "")
        for c in corners:
            for v in vdds:
                r = res[c] and res[c]["comparators"].get(label, {}).get("vdd", {}).get(v)
                if not r:
                    L.append(f"| {name} | {c} | {v} | - | - | - | - | - | - | - | not run |")
                    continue
                rw, ew = r.get("reset_width_s"), r.get("window_s")
                dt = (r.get("worst") or {}).get("detect_time_s")
                wc = (r.get("worst") or {}).get("detect_cycle") or r.get("max_delay_cycle")
                nf = r.get("n_failures", len(r["failures"]))
                L.append(f"| {name} | {c} | {v} | {r['period_s'] * 1e9:.4g} | "
                         f"{_ns(rw[0]) + '-' + _ns(rw[1]) if rw else '-'} | "
                         f"{_ns(ew[0]) + '-' + _ns(ew[1]) if ew else '-'} | "
                         f"{_ns(dt[1]) if dt else '-'} | {_ns(r.get('max_delay_s'))} | "
                         f"{_fmt_transition(wc)} | {_fmt_near(wc)} | "
                         f"{'pass' if r['pass'] else f'FAIL ({nf}{_kinds(r)})'} |")
    hold_files = [Path(hold)] if hold else sorted(rd.glob("hold/*.json"))
    for hf in hold_files:
        if not hf.exists():
            continue
        h = json.loads(hf.read_text())
        what = ("All inputs low" if not h.get("noise_frac") else
                f"Input A at {h['noise_frac']:.0%} VDD, the others low")
        L += ["", f"## Keeper {h.get('test', 'hold')}, {h['corner']} {h['temp']:g} C", "",
              f"{what}, DC high after a reset for the window; N must stay above the Z "
              "trip point.", "",
              f"- Sequence: RESET_B low (precharge) for {HOLD_SETTLE_FRAC:g} x the window, DC "
              f"rises {HOLD_SETTLE_FRAC:g} x the window after RESET_B rose and stays high for "
              f"the window (edges {HOLD_EDGE_FRAC:g} x the window, each starting at its "
              "stated time); Z loaded with "
              f"{DEFAULT_LOAD_CAP * 1e15:g} fF; window = the longest DC window of the bench "
              "above.",
              "- min V(N) = the lowest V(N) while DC is high (from the start of its rising "
              "edge to the start of its falling edge); Z trip = V(N) at which Z crosses "
              "50% VDD in a DC sweep of N forced on a second copy of the cell (RESET_B high, DC "
              "and the inputs low); margin = min V(N) - Z trip; pass iff margin > 0 and Z stays "
              "below 50% VDD.", "",
              "| cell | VDD (V) | window (ns) | min V(N) (V) | Z trip (V) | margin (mV) | "
              "result |", "|---|---|---|---|---|---|---|"]
        for lab, cr in h["cells"].items():
            for v, r in cr["vdd"].items():
                L.append(f"| {lab} | {v} | {r['window_s'] * 1e9:.0f} | {r['vmin_n']:.3f} | "
                         f"{r['vtrip']:.3f} | {r['margin_v'] * 1e3:.0f} | "
                         f"{'pass' if r['pass'] else 'FAIL'} |")
    text = "\n".join(L) + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


# --------------------------------------------------------------------------- CLI

def _periods(s: str | None) -> dict[float, float]:
    out = {}
    for item in (s or "").split(","):
        if item:
            v, p = item.split(":")
            out[float(v)] = float(p)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.comparator",
                                 description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd")
    ck = sub.add_parser("check", help="the four comparators vs their Verilog (default)")
    ck.add_argument("--netlist-dir", default="build/ext")
    ck.add_argument("--kind", default="c")
    ck.add_argument("--verilog-dir", default=str(ROOT / "verilog"))
    ck.add_argument("--corners", default="tt,ss")
    ck.add_argument("--vdd", default="1.8,0.5")
    ck.add_argument("--temp", type=float, default=25.0)
    ck.add_argument("--drive", type=int, default=1)
    ck.add_argument("--comparators", default=",".join(DEFAULT_LABELS),
                    help="labels: a topology (a..d), optionally _2 for its drive-2 cells")
    ck.add_argument("--vectors", default="full", choices=("full", "quick", "short"))
    ck.add_argument("--period", default=None, help="override, e.g. 1.8:40e-9,0.5:4e-6")
    ck.add_argument("--out-dir", default="build/cmp")
    ck.add_argument("--netlists", action="store_true",
                    help="also write build/cmp/netlists/racmp_cmp4_*.spice")
    hd = sub.add_parser("hold", help="DOR4 keeper hold (leakage) test")
    hd.add_argument("--netlist-dir", default="build/ext")
    hd.add_argument("--kind", default="c")
    hd.add_argument("--cells", default="racmp__dor4fb_1,racmp__dor4wk_1")
    hd.add_argument("--corner", default="ff")
    hd.add_argument("--temp", type=float, default=125.0)
    hd.add_argument("--vdd", default="1.8,0.5")
    hd.add_argument("--window", type=float, default=None,
                    help="s; default: the longest window measured by the bench (build/cmp)")
    hd.add_argument("--results-dir", default="build/cmp")
    hd.add_argument("--out-dir", default="build/cmp/hold")
    rp = sub.add_parser("report", help="write reports/comparators.md")
    rp.add_argument("--results-dir", default="build/cmp")
    rp.add_argument("--out", default="reports/comparators.md")
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in ("check", "hold", "report"):
        argv = ["check"] + argv
    args = ap.parse_args(argv)
    if args.cmd == "report":
        write_report(args.results_dir, args.out)
        print(f"wrote {args.out}")
        return 0
    if args.cmd == "hold":
        cells = {c: (cell_netlist(c, args.netlist_dir, args.kind), c)
                 for c in args.cells.split(",") if c}
        r = keeper_hold(cells, corner=args.corner, temp=args.temp,
                        vdds=[float(v) for v in args.vdd.split(",")], window=args.window,
                        out_dir=args.out_dir, results_dir=args.results_dir)
        for lab, cr in r["cells"].items():
            for v, x in cr["vdd"].items():
                print(f"{lab} {args.corner} {args.temp:g}C {v} V window "
                      f"{x['window_s'] * 1e9:.0f} ns: min V(N) {x['vmin_n']:.4f} V, Z trip "
                      f"{x['vtrip']:.4f} V, margin {x['margin_v'] * 1e3:.1f} mV -> "
                      f"{'PASS' if x['pass'] else 'FAIL'}")
        return 0 if r["pass"] else 1
    corners = [c for c in args.corners.split(",") if c]
    vdds = [float(v) for v in args.vdd.split(",") if v]
    try:
        variants = [parse_variant(t) if args.drive == 1 or "_" in t else
                    Variant(f"{t}_{args.drive}", t, args.drive)
                    for t in args.comparators.split(",") if t]
    except ValueError as e:
        print(f"racmp.char.comparator: {e}", file=sys.stderr)
        return 2
    if args.netlists:
        write_comparator_netlists(args.netlist_dir, args.kind,
                                  Path(args.out_dir) / "netlists", args.drive)
    res = run_comparators(corners, vdds, variants=variants, netlist_dir=args.netlist_dir,
                          kind=args.kind, verilog_dir=args.verilog_dir, out_dir=args.out_dir,
                          temp=args.temp, periods=_periods(args.period), vectors=args.vectors)
    ok = True
    for corner, r in res.items():
        print(f"[{corner}] {'PASS' if r['pass'] else 'FAIL'} (ngspice {r['ngspice_s']} s, "
              f"total {r['wall_time_s']} s) -> {Path(args.out_dir) / (corner + '.json')}")
        for lab, cr in r["comparators"].items():
            parts = []
            for v, x in cr["vdd"].items():
                s = f"{v}V:{'ok' if x['pass'] else 'FAIL' + _kinds(x).replace(': ', '[') + (']' if _kinds(x) else '')}"
                if x.get("window_s"):
                    s += (f" (reset {_ns(x['reset_width_s'][0])}-{_ns(x['reset_width_s'][1])} ns,"
                          f" window {_ns(x['window_s'][0])}-{_ns(x['window_s'][1])} ns)")
                parts.append(s)
            print(f"  {cr['subckt']}: {'PASS' if cr['pass'] else 'FAIL'} " + " ".join(parts))
        for msg in r["errors"][:40]:
            print("   " + msg)
        if len(r["errors"]) > 40:
            print(f"   ... {len(r['errors']) - 40} more failures in the JSON")
        ok = ok and r["pass"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
