"""Functional check of extracted cell netlists against their Verilog models.

Truth tables come from the behavioural Verilog (`verilog/<cell>.v`) simulated with Icarus
(iverilog/vvp): a generated testbench enumerates every input combination.

Electrical check: ONE ngspice session per corner (models loaded once) holds every requested
cell at once.  Each cell input is driven by a B-source

    V = V(vdd) * pwl(time / V(tper), ...)

i.e. a 0/1 "raw" waveform in units of vector periods, scaled by the supply node.  Both the
supply (`VDD`) and the period (`VTPER`, a DC source whose value is the period in seconds)
are changed with `alter` inside `.control`, so one netlist serves every supply voltage with a
supply-specific period.  Cells with fewer vectors than the largest cell cycle through their
table again (extra coverage with different preceding vectors).  Each combinational output is
loaded with `load_cap` (default 5 fF, roughly 2-3 inverter inputs).

Each output is sampled at the end of each vector (at (k + 0.98) * T, just before the next
input edge) and must be >= HIGH_FRAC (90 %) of VDD for 1 and <= LOW_FRAC (10 %) of VDD for 0
(judge_levels, judge_vectors).  As a diagnostic the same check is repeated at mid-vector
((k + 0.5) * T); failing only there is reported as `late_settling` (the period has less than 2x
margin) but is not a failure.

Cells with no inputs (tie cells) get a DC operating-point test: each output carries a 1 uA
load pulling away from its rail (sinking for a 1, sourcing for a 0) and must be within
TIE_TOL_FRAC (1 %) of VDD of its rail, on either side (tie_error, tie_ok).

The three limits are spec/limits.toml [cells.truth_table] (high_frac, low_frac, tie_tol_frac),
read once at import; a missing or garbled value is an error naming the file and the table.

Results: `run_functional(...)` returns {corner: result}; `build/func/<corner>.json` is written.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import SPEC, spec_values

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPB", "VPWR")

DEFAULT_LOAD_CAP = 5e-15          # F, per combinational output
TIE_LOAD_CURRENT = 1e-6           # A, DC load on tie-cell outputs


def truth_table_limits(path: Path = SPEC) -> dict:
    """The truth-table bench's levels ([cells.truth_table] of spec/limits.toml): high_frac and
    low_frac (fractions of VDD, 0 < low < high < 1) and tie_tol_frac (0 < tol < 1)."""
    v = spec_values("cells.truth_table", ("high_frac", "low_frac", "tie_tol_frac"), path)
    if not (0 < v["low_frac"] < v["high_frac"] < 1 and 0 < v["tie_tol_frac"] < 1):
        raise RuntimeError(f"{path}: [cells.truth_table] {v} does not hold 0 < low_frac < "
                           f"high_frac < 1 and 0 < tie_tol_frac < 1")
    return v


_LIMITS = truth_table_limits()
HIGH_FRAC = _LIMITS["high_frac"]          # a 1: output >= HIGH_FRAC x VDD
LOW_FRAC = _LIMITS["low_frac"]            # a 0: output <= LOW_FRAC x VDD
TIE_TOL_FRAC = _LIMITS["tie_tol_frac"]    # tie output: |output - rail| <= TIE_TOL_FRAC x VDD
EDGE_FRAC = 0.02                  # input ramp duration, fraction of the period
SAMPLE_FRAC = 0.98                # end-of-vector sample point
MID_FRAC = 0.50                   # diagnostic sample point
STEPS_PER_PERIOD = 50             # max timestep = T / STEPS_PER_PERIOD


def default_period(vdd: float) -> float:
    """Vector period (s) for a supply.

    Measured (ss, 25 C, 5 fF load): lvt L=0.35 W=0.65 inverter pull-down to 10 % at 0.5 V:
    31 ns; a 4-high lvt nfet stack (nand4-like) 170 ns.  At 1.8 V the same stack is ~1-2 ns.
    1 us at <= 0.6 V leaves ~5x margin for the slowest stack plus extracted wiring.
    """
    if vdd >= 1.2:
        return 20e-9
    if vdd >= 0.8:
        return 200e-9
    if vdd >= 0.6:
        return 500e-9
    return 1e-6


# --------------------------------------------------------------------------- Verilog

@dataclass
class TruthTable:
    cell: str
    inputs: list[str]           # MSB first: vector index bit (n-1-i) drives inputs[i]
    outputs: list[str]
    rows: list[dict[str, int]]  # rows[k][out] for vector k (0/1)

    def vector(self, k: int) -> dict[str, int]:
        n = len(self.inputs)
        return {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(self.inputs)}


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_verilog_ports(vfile: Path, cell: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs (declaration order) of module `cell`, USE_POWER_PINS undefined."""
    pre = subprocess.run(["iverilog", "-E", "-o", "-", str(vfile)], capture_output=True,
                         text=True)
    if pre.returncode != 0:
        raise RuntimeError(f"{cell}: iverilog -E failed on {vfile}:\n{pre.stderr}")
    text = _strip_comments(pre.stdout)
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\b(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise RuntimeError(f"{cell}: module {cell} not found in {vfile}")
    body = m.group(1)
    ins: list[str] = []
    outs: list[str] = []
    for kind, decl in re.findall(r"\b(input|output)\b([^;()]*?)(?=[;)]|\b(?:input|output)\b)",
                                 body):
        decl = re.sub(r"\b(wire|reg|logic|signed|supply0|supply1)\b", " ", decl)
        if "[" in decl:
            raise RuntimeError(f"{cell}: bus ports are not supported ({decl.strip()})")
        for name in (s.strip() for s in decl.split(",")):
            if not name:
                continue
            if name in POWER_PINS:
                continue
            (ins if kind == "input" else outs).append(name)
    # de-duplicate (ANSI + non-ANSI repeats), keep order
    ins = list(dict.fromkeys(ins))
    outs = list(dict.fromkeys(outs))
    if not outs:
        raise RuntimeError(f"{cell}: no outputs found in {vfile}")
    return ins, outs


def truth_table(vfile: Path | str, cell: str, workdir: Path | str | None = None) -> TruthTable:
    """Enumerate all input combinations of verilog `cell` with Icarus and parse the outputs."""
    vfile = Path(vfile)
    ins, outs = parse_verilog_ports(vfile, cell)
    n = len(ins)
    conns = [f".{p}(in_v[{n - 1 - i}])" for i, p in enumerate(ins)]
    conns += [f".{o}(o_{j})" for j, o in enumerate(outs)]
    wires = "\n".join(f"  wire o_{j};" for j in range(len(outs)))
    fmt = " ".join(["%b"] * len(outs))
    oargs = ", ".join(f"o_{j}" for j in range(len(outs)))
    reg = f"  reg [{max(n, 1) - 1}:0] in_v;" if n else ""
    loop = (f"    for (i = 0; i < {1 << n}; i = i + 1) begin\n"
            f"      {'in_v = i;' if n else ''}\n"
            f"      #10;\n"
            f"      $display(\"VEC %0d {fmt}\", i, {oargs});\n"
            f"    end\n")
    tb = (f"`timescale 1ns/1ps\nmodule racmp_func_tb;\n{reg}\n{wires}\n  integer i;\n"
          f"  {cell} dut ({', '.join(conns)});\n"
          f"  initial begin\n{loop}    $finish;\n  end\nendmodule\n")
    own_tmp = workdir is None
    wd = Path(tempfile.mkdtemp(prefix=f"tt_{cell}_")) if own_tmp else Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    try:
        tbf = wd / f"{cell}_tb.v"
        tbf.write_text(tb)
        exe = wd / f"{cell}_tb.vvp"
        r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "racmp_func_tb",
                            str(tbf), str(vfile)], capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError(f"{cell}: iverilog failed:\n{r.stderr}")
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError(f"{cell}: vvp failed:\n{r.stderr}")
        rows: dict[int, dict[str, int]] = {}
        for line in r.stdout.splitlines():
            f = line.split()
            if not f or f[0] != "VEC":
                continue
            k = int(f[1])
            vals = f[2:]
            row = {}
            for o, v in zip(outs, vals):
                if v not in ("0", "1"):
                    raise RuntimeError(f"{cell}: Verilog output {o}={v} for vector "
                                       f"{_fmt_vec(ins, k)}; model must be fully defined")
                row[o] = int(v)
            rows[k] = row
        if sorted(rows) != list(range(1 << n)):
            raise RuntimeError(f"{cell}: incomplete truth table from vvp:\n{r.stdout}")
        return TruthTable(cell, ins, outs, [rows[k] for k in range(1 << n)])
    finally:
        if own_tmp:
            shutil.rmtree(wd, ignore_errors=True)


def _fmt_vec(inputs: list[str], k: int) -> str:
    n = len(inputs)
    return " ".join(f"{p}={(k >> (n - 1 - i)) & 1}" for i, p in enumerate(inputs)) or "(none)"


# --------------------------------------------------------------------------- netlists

def read_subckt(netlist: Path | str, cell: str) -> tuple[list[str], str]:
    """Ports of `.subckt cell` and the netlist text to inline (subckt blocks and
    .param/.option/.include lines; top-level instances and `.end` are dropped)."""
    text = Path(netlist).read_text()
    # join continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    keep: list[str] = []
    depth = 0
    ports: list[str] | None = None
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            depth += 1
            f = s.split()
            if f[1] == cell and ports is None:
                ports = [p for p in f[2:] if "=" not in p]
            keep.append(ln)
        elif low.startswith(".ends"):
            depth -= 1
            keep.append(ln)
        elif depth > 0:
            keep.append(ln)
        elif low.startswith((".param", ".option", ".include", ".lib ", ".global")):
            keep.append(ln)
    if ports is None:
        raise RuntimeError(f"{cell}: no .subckt {cell} in {netlist}")
    return ports, "\n".join(keep) + "\n"


# --------------------------------------------------------------------------- deck

@dataclass
class CellJob:
    cell: str
    netlist: Path
    tt: TruthTable
    ports: list[str]
    body: str


def _raw_pwl(bits: list[int], edge: float) -> str:
    """pwl(x) points (x in vector periods) for a 0/1 sequence, bit k valid on [k, k+1)."""
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts.append((float(k), bits[k - 1]))
            pts.append((k + edge, bits[k]))
    pts.append((len(bits) + 1e6, bits[-1]))
    return ", ".join(f"{x:.6g},{y}" for x, y in pts)


def _node(cell: str, pin: str) -> str:
    return f"{cell}__{pin}".lower()


def build_deck(jobs: list[CellJob], corner: str, vdds: list[float], periods: dict[float, float],
               outdir: Path, temp: float, load_cap: float, pdk_root: str) -> tuple[str, int]:
    comb = [j for j in jobs if j.tt.inputs]
    ties = [j for j in jobs if not j.tt.inputs]
    nvec = max((1 << len(j.tt.inputs) for j in comb), default=0)
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    d = [f"* racmp functional check, corner {corner}",
         f".lib \"{lib}\" {corner}",
         f".temp {temp}",
         ".option nomod",
         "VDD vdd 0 dc 1.8",
         "VTPER tper 0 dc 1e-8"]
    for j in jobs:
        d.append(f"* ---- {j.cell} from {j.netlist}")
        d.append(j.body)
    for j in jobs:
        conn = []
        for p in j.ports:
            if p in GROUND_PINS:
                conn.append("0")
            elif p in SUPPLY_PINS:
                conn.append("vdd")
            else:
                conn.append(_node(j.cell, p))
        d.append(f"Xdut_{j.cell} {' '.join(conn)} {j.cell}")
        if j.tt.inputs:
            m = 1 << len(j.tt.inputs)
            for i, p in enumerate(j.tt.inputs):
                n = len(j.tt.inputs)
                bits = [((k % m) >> (n - 1 - i)) & 1 for k in range(nvec)]
                d.append(f"B_{j.cell}_{p} {_node(j.cell, p)} 0 "
                         f"V = V(vdd) * pwl(time/V(tper), {_raw_pwl(bits, EDGE_FRAC)})")
            for o in j.tt.outputs:
                d.append(f"C_{j.cell}_{o} {_node(j.cell, o)} 0 {load_cap:g}")
        else:
            for o in j.tt.outputs:
                if j.tt.rows[0][o]:   # tied high: sink 1 uA from the output to ground
                    d.append(f"I_{j.cell}_{o} {_node(j.cell, o)} 0 dc {TIE_LOAD_CURRENT:g}")
                else:                 # tied low: source 1 uA from VDD into the output
                    d.append(f"I_{j.cell}_{o} vdd {_node(j.cell, o)} dc {TIE_LOAD_CURRENT:g}")
    comb_nodes = [_node(j.cell, o) for j in comb for o in j.tt.outputs]
    tie_nodes = [_node(j.cell, o) for j in ties for o in j.tt.outputs]
    c = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=7"]
    c.append("save " + " ".join(f"v({x})" for x in tie_nodes + comb_nodes))
    for idx, v in enumerate(vdds):
        T = periods[v]
        c.append(f"echo RACMP_VDD_BEGIN {idx} {v:g}")
        c.append(f"alter VDD dc = {v:g}")
        c.append(f"alter VTPER dc = {T:g}")
        if tie_nodes:
            c.append("op")
            c.append(f"wrdata {outdir}/op_{idx}.txt " + " ".join(f"v({x})" for x in tie_nodes))
            c.append("destroy all")
        if comb_nodes:
            tstep = T / STEPS_PER_PERIOD
            c.append(f"tran {tstep:g} {nvec * T:g} 0 {tstep:g}")
            c.append(f"wrdata {outdir}/tran_{idx}.txt " +
                     " ".join(f"v({x})" for x in comb_nodes))
            c.append("destroy all")
        c.append(f"echo RACMP_VDD_END {idx}")
    c += ["quit", ".endc", ".end"]
    return "\n".join(d + c) + "\n", nvec


def _read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return header, data


# --------------------------------------------------------------------------- one corner

def run_corner(cells: list[str], corner: str, vdds: list[float], *, netlist_dir: Path | str,
               kind: str = "c", verilog_dir: Path | str = "verilog",
               out_dir: Path | str = "build/func", temp: float = 25.0,
               load_cap: float = DEFAULT_LOAD_CAP, periods: dict[float, float] | None = None,
               netlists: dict[str, Path | str] | None = None,
               verilogs: dict[str, Path | str] | None = None,
               pdk_root: str | None = None, write_json: bool = True) -> dict:
    """Run the functional check of `cells` at one corner, every supply in `vdds`, in one
    ngspice session.  `netlists`/`verilogs` override the default paths
    (`<netlist_dir>/<cell>.<kind>.spice`, `<verilog_dir>/<cell>.v`).
    Returns a dict (also written to `<out_dir>/<corner>.json`)."""
    t0 = time.time()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    out_dir = Path(out_dir)
    work = out_dir / f"work_{corner}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    periods = {v: (periods or {}).get(v, default_period(v)) for v in vdds}
    result: dict = {"corner": corner, "temp": temp, "vdds": vdds,
                    "periods": {f"{v:g}": periods[v] for v in vdds},
                    "load_cap": load_cap, "tie_load_current": TIE_LOAD_CURRENT,
                    "criteria": {"high": HIGH_FRAC, "low": LOW_FRAC, "tie": TIE_TOL_FRAC,
                                 "sample_at": SAMPLE_FRAC},
                    "cells": {}, "errors": [], "pass": False}
    jobs: list[CellJob] = []
    for cell in cells:
        try:
            vfile = Path((verilogs or {}).get(cell) or Path(verilog_dir) / f"{cell}.v")
            default_n = Path(netlist_dir) / (f"{cell}.{kind}.spice" if kind else
                                             f"{cell}.spice")
            nfile = Path((netlists or {}).get(cell) or default_n)
            tt = truth_table(vfile, cell, work / "iverilog")
            ports, body = read_subckt(nfile, cell)
            expect = set(tt.inputs) | set(tt.outputs) | set(POWER_PINS)
            if set(ports) != expect:
                raise RuntimeError(f"{cell}: netlist ports {ports} != Verilog pins + power "
                                   f"{sorted(expect)}")
            jobs.append(CellJob(cell, nfile, tt, ports, body))
        except Exception as e:  # noqa: BLE001 - reported per cell
            result["cells"][cell] = {"pass": False, "error": str(e)}
            result["errors"].append(str(e))
    if jobs:
        deck, nvec = build_deck(jobs, corner, vdds, periods, work.resolve(), temp, load_cap,
                                pdk_root)
        (work / "deck.sp").write_text(deck)
        spinit = Path(pdk_root) / "sky130A/libs.tech/combined/spinit"
        if spinit.exists():
            shutil.copy(spinit, work / ".spiceinit")
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                           text=True)
        (work / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
        for j in jobs:
            result["cells"][j.cell] = _evaluate(j, work, vdds, periods, nvec, r, corner)
    for cell in cells:
        res = result["cells"].get(cell, {})
        for vk, vr in res.get("vdd", {}).items():
            for msg in vr.get("failures", []):
                result["errors"].append(msg)
    result["pass"] = bool(cells) and all(result["cells"].get(c, {}).get("pass") for c in cells)
    result["wall_time_s"] = round(time.time() - t0, 2)
    if write_json:
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / f"{corner}.json").write_text(json.dumps(result, indent=1))
    return result


# --------------------------------------------------------------------------- judging

def judge_levels(end: float, mid: float, expected: int, vdd: float) -> tuple[bool, bool]:
    """(ok_end, ok_mid) of one vector of one output: its end-of-vector sample `end` and its
    mid-vector sample `mid` (V) against the expected logic value: a 1 is >= HIGH_FRAC x VDD,
    a 0 <= LOW_FRAC x VDD."""
    ok_end = bool(end >= HIGH_FRAC * vdd) if expected else bool(end <= LOW_FRAC * vdd)
    ok_mid = bool(mid >= HIGH_FRAC * vdd) if expected else bool(mid <= LOW_FRAC * vdd)
    return ok_end, ok_mid


def judge_vectors(end, mid, expected, vdd: float) -> tuple[list[int], list[int]]:
    """(failing, late): the vectors k whose end sample end[k] is not expected[k] (the output is
    wrong), and those right at the end but not at mid-vector (late settling, no failure)."""
    failing, late = [], []
    for k in range(len(expected)):
        ok_end, ok_mid = judge_levels(end[k], mid[k], expected[k], vdd)
        if not ok_end:
            failing.append(k)
        elif not ok_mid:
            late.append(k)
    return failing, late


def worst_levels(end, expected, vdd: float) -> dict:
    """The lowest end sample of the vectors expecting 1 and the highest of those expecting 0
    (V and fraction of VDD; None when no vector expects that value)."""
    end = np.asarray(end, dtype=float)
    exp = np.asarray(expected)
    hi, lo = end[exp == 1], end[exp == 0]
    return {"min_high": float(hi.min()) if hi.size else None,
            "max_low": float(lo.max()) if lo.size else None,
            "min_high_frac": float(hi.min() / vdd) if hi.size else None,
            "max_low_frac": float(lo.max() / vdd) if lo.size else None}


def tie_error(meas: float, expected: int, vdd: float) -> float:
    """Deviation (V) of a tie output from its rail: VDD - V for a 1, V for a 0 (negative when
    the output is beyond its rail)."""
    return (vdd - meas) if expected else meas


def tie_ok(meas: float, expected: int, vdd: float) -> bool:
    """A tie output is within TIE_TOL_FRAC x VDD of its rail, on either side."""
    return bool(abs(tie_error(meas, expected, vdd)) <= TIE_TOL_FRAC * vdd)


def _evaluate(j: CellJob, work: Path, vdds: list[float], periods: dict[float, float],
              nvec: int, proc: subprocess.CompletedProcess, corner: str) -> dict:
    tt = j.tt
    res: dict = {"inputs": tt.inputs, "outputs": tt.outputs, "netlist": str(j.netlist),
                 "vdd": {}, "pass": True}
    for idx, v in enumerate(vdds):
        vr: dict = {"pass": True, "failures": [], "late_settling": [], "worst": {}}
        ctx = f"{j.cell} corner={corner} vdd={v:g}"
        fname = work / (f"tran_{idx}.txt" if tt.inputs else f"op_{idx}.txt")
        if not fname.exists():
            tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
            vr["pass"] = False
            vr["failures"].append(f"{ctx}: ngspice produced no {fname.name} "
                                  f"(rc={proc.returncode}); log tail:\n{tail}")
            res["vdd"][f"{v:g}"] = vr
            res["pass"] = False
            continue
        header, data = _read_wrdata(fname)
        col = {name.lower(): i for i, name in enumerate(header)}
        if not tt.inputs:
            for o in tt.outputs:
                exp = tt.rows[0][o]
                meas = float(data[0, col[f"v({_node(j.cell, o)})"]])
                err = tie_error(meas, exp, v)
                vr["worst"][o] = {"expected": exp, "v": meas, "frac_of_vdd": meas / v,
                                  "err_frac": err / v}
                if not tie_ok(meas, exp, v):
                    vr["pass"] = False
                    vr["failures"].append(
                        f"{ctx}: tie output {o} expected {exp} (within {TIE_TOL_FRAC:.0%} of "
                        f"rail with {TIE_LOAD_CURRENT * 1e6:g} uA load), measured "
                        f"{meas:.4f} V ({meas / v:.1%} VDD)")
        else:
            T = periods[v]
            t = data[:, 0]
            m = 1 << len(tt.inputs)
            for o in tt.outputs:
                y = data[:, col[f"v({_node(j.cell, o)})"]]
                ks = np.arange(nvec)
                end = np.interp((ks + SAMPLE_FRAC) * T, t, y)
                mid = np.interp((ks + MID_FRAC) * T, t, y)
                exp = np.array([tt.rows[k % m][o] for k in ks])
                vr["worst"][o] = worst_levels(end, exp, v)
                failing, late = judge_vectors(end, mid, exp, v)
                for k in failing:
                    vec = _fmt_vec(tt.inputs, int(k % m))
                    vr["pass"] = False
                    vr["failures"].append(
                        f"{ctx}: vector {k} ({vec}) output {o} expected {exp[k]}, "
                        f"measured {end[k]:.4f} V ({end[k] / v:.1%} VDD) at "
                        f"{(k + SAMPLE_FRAC) * T:.4g} s")
                for k in late:
                    vec = _fmt_vec(tt.inputs, int(k % m))
                    vr["late_settling"].append(
                        f"{ctx}: vector {k} ({vec}) output {o} not settled at mid-vector "
                        f"({mid[k] / v:.1%} VDD); period {T:g} s has < 2x margin")
        res["vdd"][f"{v:g}"] = vr
        res["pass"] = res["pass"] and vr["pass"]
    return res


# --------------------------------------------------------------------------- all corners

def run_functional(cells: list[str], corners: list[str], vdds: list[float], *,
                   jobs: int | None = None, **kw) -> dict[str, dict]:
    """Run `run_corner` for each corner, corners in parallel (one ngspice process each)."""
    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as ex:
        futs = {c: ex.submit(run_corner, cells, c, vdds, **kw) for c in corners}
        return {c: f.result() for c, f in futs.items()}


def _parse_periods(s: str | None) -> dict[float, float]:
    if not s:
        return {}
    out = {}
    for item in s.split(","):
        v, p = item.split(":")
        out[float(v)] = float(p)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.functional",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", required=True, help="comma-separated cell names")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--kind", default="c", help="netlist kind: c -> <cell>.c.spice, rc, "
                    "or '' for <cell>.spice")
    ap.add_argument("--verilog-dir", default="verilog")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--vdd", default="1.8,0.5")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--load-cap", type=float, default=DEFAULT_LOAD_CAP)
    ap.add_argument("--period", default=None, help="override, e.g. 1.8:20e-9,0.5:1e-6")
    ap.add_argument("--out-dir", default="build/func")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    corners = [c for c in a.corners.split(",") if c]
    vdds = [float(v) for v in a.vdd.split(",") if v]
    res = run_functional(cells, corners, vdds, netlist_dir=a.netlist_dir, kind=a.kind,
                         verilog_dir=a.verilog_dir, out_dir=a.out_dir, temp=a.temp,
                         load_cap=a.load_cap, periods=_parse_periods(a.period))
    ok = True
    for corner, r in res.items():
        print(f"[{corner}] {'PASS' if r['pass'] else 'FAIL'} ({r['wall_time_s']} s) -> "
              f"{Path(a.out_dir) / (corner + '.json')}")
        for cell in cells:
            cr = r["cells"].get(cell, {})
            per = " ".join(f"{v}V:{'ok' if x['pass'] else 'FAIL'}"
                           for v, x in cr.get("vdd", {}).items())
            print(f"  {cell}: {'PASS' if cr.get('pass') else 'FAIL'} {per}")
        for msg in r["errors"][:50]:
            print("   " + msg)
        ok = ok and r["pass"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
