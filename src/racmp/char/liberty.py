"""Liberty (NLDM) files of the racmp cells from ngspice runs on the extracted netlists.

usage: python -m racmp.char.liberty [--corners tt_025C_1v80,...|all] [--cells a,b] [--out-dir lib] [-j N]

The work units are (cell, corner) jobs (racmp.char.job: one ngspice session each, one thread, its
own run folder) on a pool of -j worker processes (default: the machine's cores), longest first;
a progress line per finished job (cell, corner, seconds) and one summary line.  The tables of a
cell at a corner come from its job alone, so the files do not depend on -j or on the order in
which jobs finish, and two runs write the same bytes.  This module writes the files:

Conventions (stated in every library header):
  * delays 50 % -> 50 %, transitions 10 % -> 90 %, linear input ramps from an ideal source;
  * internal_power: the supply energy of the output's rising edge minus C_load * VDD^2 (the energy
    that charges the load, which a power tool accounts as switching energy 1/2 C V^2 on each of the
    rising and falling edge), and the whole supply energy of the falling edge; the leakage of the
    cell's final input state (its op current) over the window is removed from both.  The window
    after an edge is a count of the cell's own time constants (racmp.char.job) and its residual
    is checked (racmp.char.measure.TAIL_FRAC).  Units pJ.
  * pin capacitance: charge drawn from the input source over its edge / VDD, at the grid centre,
    averaged over the arcs of the pin (rise_/fall_capacitance separately).
  * leakage: supply current x VDD for every input state (`when`), cell_leakage_power their mean.
  * limits: an input pin's max_transition is the largest slew of its tables; an output pin's
    max_transition is the library's (the largest slew of the grid), and its max_capacitance the
    largest load (within its tables) at which every transition table of the pin, read at its
    largest input slew, gives at most that max_transition (consistent_max_capacitance): a pin
    driven within every stated limit then never drives a transition past one.
Tie cells: output `function : "1"` / `"0"`, no arcs; tap and fill cells: area and pg_pins only.
Output is deterministic (no date); a cell that cannot be characterized is written with a comment,
no arcs and dont_use, and the command exits 1.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .grid import CORNERS, DEFAULT_CORNERS, LOAD_GRID, SLEW_GRID, Corner, loads
from .job import K_WINDOW, CellResult, characterize
from .measure import TAIL_FRAC


# --------------------------------------------------------------------------- limits

def num(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def floor6(x: float) -> float:
    """x rounded down to 6 significant digits (what num() then prints exactly)."""
    if x <= 0:
        return x
    e = math.floor(math.log10(x)) - 5
    return math.floor(x / 10 ** e * (1 + 1e-12)) * 10 ** e


def interp(xs, ys, x: float) -> float:
    """Piecewise-linear value of a table row at x (inside the row's range)."""
    return float(np.interp(x, xs, ys))


def consistent_max_capacitance(rows: list[list[float]], loads_pf: list[float], mt: float) -> float:
    """The largest load in [loads[0], loads[-1]] (6 significant digits, rounded down) up to which
    every row (a transition table's values at its largest input slew, as written) stays at most
    `mt`; nan if a row is above `mt` already at the smallest load."""
    rows = [[float(num(v)) for v in r] for r in rows]
    best = loads_pf[-1]
    for r in rows:
        if r[0] > mt:
            return float("nan")
        for j in range(len(r) - 1):
            if r[j + 1] > mt:                      # first crossing, inside [j, j + 1]
                c = loads_pf[j] + (mt - r[j]) / (r[j + 1] - r[j]) * (loads_pf[j + 1] - loads_pf[j])
                best = min(best, c)
                break
    c = floor6(best)
    while any(interp(loads_pf, r, c) > mt for r in rows):   # rounding of the written numbers
        c = floor6(c * (1 - 1e-6))
    return c


# --------------------------------------------------------------------------- Liberty text

def _values(rows) -> list[str]:
    out = ["values ( \\"]
    for i, row in enumerate(rows):
        out.append(f"  \"{', '.join(num(v) for v in row)}\"{', ' if i < len(rows) - 1 else ''}\\")
    out[-1] = out[-1][:-1] + ");"
    return out


def table(name: str, template: str, idx1, idx2, rows) -> list[str]:
    return ([f"{name} (\"{template}\") {{",
             f"  index_1 (\"{', '.join(num(v) for v in idx1)}\");",
             f"  index_2 (\"{', '.join(num(v) for v in idx2)}\");"]
            + ["  " + ln for ln in _values(rows)] + ["}"])


def block(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{"] + ["  " + ln for ln in body] + ["}"]


def pg_pins(spec) -> list[str]:
    types = {"VGND": "primary_ground", "VPWR": "primary_power", "VNB": "pwell", "VPB": "nwell"}
    out = []
    for p in sorted(spec.power):
        body = [f"pg_type : \"{types[p]}\";", f"voltage_name : \"{p}\";"]
        if p in ("VNB", "VPB"):
            body.append("physical_connection : \"device_layer\";")
        out += block(f"pg_pin (\"{p}\")", body)
    return out


def templates(s, ld, sizes) -> list[str]:
    out = []
    for n1, n2 in sorted(sizes, reverse=True):
        for kind, name, v1 in (("lu_table_template", "del", "input_net_transition"),
                               ("power_lut_template", "pwr", "input_transition_time")):
            out += block(f"{kind} (\"{name}_{n1}x{n2}\")",
                         [f"variable_1 : \"{v1}\";",
                          "variable_2 : \"total_output_net_capacitance\";",
                          f"index_1 (\"{', '.join(num(x) for x in s[:n1])}\");",
                          f"index_2 (\"{', '.join(num(x) for x in ld[:n2])}\");"])
    return out


def table_sizes(cells) -> set:
    sizes = {(len(SLEW_GRID), len(LOAD_GRID))}
    for r in cells.values():
        for t in r.tables.values():
            if "_grid" in t:
                sizes.add(tuple(len(g) for g in t["_grid"]))
    return sizes


def header(corner: Corner, sizes) -> tuple[list[str], list[str]]:
    from .dynamic import HISTORY_LEAD
    v = num(corner.vdd)
    s = corner.slews
    ld = loads("x_1")
    lines = [
        f"/* racmp standard cells, corner {corner.name}: {corner.model} models, {v} V, "
        f"{num(corner.temp)} C.",
        "   Generated by racmp.char.liberty from ngspice runs on the Magic-extracted netlists",
        "   (C parasitics) of build/ext; nothing taken from the kit's Liberty. Do not edit.",
        "   Grid (every cell): input slew = S x (0.05 0.1 0.2 0.5 1 2 5), S = inv_1 transition at",
        f"   20 fF at this corner ({num(corner.s)} ns); load = 5 fF x drive x (0.1 0.2 0.5 1 2 5 10).",
        "   Delay 50-50 %, transition 10-90 %, linear input ramps, inputs held from the start",
        "   (internal nodes at their DC level). internal_power: rise = supply energy of the rising",
        "   output edge - C_load VDD^2, fall = supply energy of the falling edge, both above the",
        "   leakage of the final input state, over a window after the edge of",
        f"   max({K_WINDOW} x tau, t_supply): tau = the cell's time constant at this corner (input",
        "   50 % to the last instant an output is 10 % of VDD off its final level; measured on",
        "   pilot runs, linear in slew and load), t_supply = the window its internal nodes need",
        "   (pilot runs); every window is checked: the supply current above leakage at its end",
        f"   (mean over its last eighth) x its length <= {TAIL_FRAC:.0%} of the edge's charge.",
        "   DOR4 DC -> Z: the larger of two histories of A (high through the precharge; rising",
        f"   {HISTORY_LEAD} S before DC), see the cell comments. Pin capacitance = input charge /",
        "   VDD at the grid centre. Limits: an input's max_transition is the largest slew of its",
        "   tables; an output's max_transition is the library's, and its max_capacitance the",
        "   largest load at which every transition table of the pin, at its largest input slew,",
        "   gives at most that max_transition. */",
        f"library (\"racmp__{corner.name}\") {{",
    ]
    body = [
        "technology (\"cmos\");", "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";", "voltage_unit : \"1V\";", "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";", "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1, \"pf\");",
        "nom_process : 1;", f"nom_temperature : {num(corner.temp)};", f"nom_voltage : {v};",
        f"voltage_map (\"VPWR\", {v});", f"voltage_map (\"VPB\", {v});",
        "voltage_map (\"VGND\", 0);", "voltage_map (\"VNB\", 0);",
        *block(f"operating_conditions (\"{corner.name}\")",
               ["process : 1;", f"temperature : {num(corner.temp)};", f"voltage : {v};",
                "tree_type : \"balanced_tree\";"]),
        f"default_operating_conditions : \"{corner.name}\";",
        "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 10;", "slew_upper_threshold_pct_rise : 90;",
        "slew_lower_threshold_pct_fall : 10;", "slew_upper_threshold_pct_fall : 90;",
        "slew_derate_from_library : 1;",
        "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;", "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        f"default_max_transition : {num(s[-1])};",
        *templates(s, ld, sizes),
    ]
    return lines, body


def output_limits(r: CellResult, corner: Corner, out: str, grids: dict) -> tuple[float, float]:
    """(max_transition, max_capacitance) of output `out` (see the module doc)."""
    s, ld = corner.slews, loads(r.name)
    mt = s[-1]
    arcs = [a for a in r.arcs if a.out == out]
    n2 = min(len(grids[a][1]) for a in arcs)
    rows = [r.tables[a][f"{e}_transition"][-1][:n2] for a in arcs for e in a.edges]
    c = consistent_max_capacitance(rows, [ld[i] for i in grids[arcs[0]][1][:n2]], mt)
    if not c > 0:
        raise ValueError(f"{r.name} pin {out} at {corner.name}: output transition above "
                         f"max_transition {num(mt)} ns already at the smallest load")
    return mt, c


def cell_lines(r: CellResult, corner: Corner) -> list[str]:
    spec = r.spec
    body = [f"/* {r.failed} */", "dont_use : true;"] if r.failed else []
    body.append(f"area : {num(r.area)};")
    if r.leakage:
        body.append(f"cell_leakage_power : {num(np.mean([v for _, v in r.leakage]))};")
        for when, val in r.leakage:
            lb = [f"value : {num(val)};"]
            if when:
                lb.append(f"when : \"{when}\";")
            body += block("leakage_power ()", lb)
    elif spec.kind in ("tap", "fill"):
        body.append("cell_leakage_power : 0;")
    if not r.failed:
        body += [f"/* {n} */" for n in r.notes] + (["dont_use : true;"] if r.dont_use else [])
    body += pg_pins(spec)
    s = corner.slews
    ld = loads(r.name)
    full = (tuple(range(len(s))), tuple(range(len(ld))))
    grids = {a: r.tables[a].get("_grid", full) for a in r.arcs}     # index positions used
    for p in spec.inputs:
        pb = ["direction : \"input\";", "related_ground_pin : \"VGND\";",
              "related_power_pin : \"VPWR\";"]
        if p in r.cap:
            cr, cf = r.cap[p]
            pb += [f"capacitance : {num((cr + cf) / 2)};", f"rise_capacitance : {num(cr)};",
                   f"fall_capacitance : {num(cf)};"]
        i1 = min([g[0][-1] for a, g in grids.items() if a.pin == p] or [len(s) - 1])
        pb.append(f"max_transition : {num(s[i1])};")
        if p in r.clock_pins:
            pb.append("clock : true;")
        body += block(f"pin (\"{p}\")", pb)
    for o in spec.outputs:
        ob = ["direction : \"output\";"]
        if o in r.function:
            ob.append(f"function : \"{r.function[o]}\";")
        ob += ["related_ground_pin : \"VGND\";", "related_power_pin : \"VPWR\";"]
        arcs = [a for a in r.arcs if a.out == o]
        if arcs:
            mt, mc = output_limits(r, corner, o, grids)
            ob += [f"max_transition : {num(mt)};", f"max_capacitance : {num(mc)};"]
        for a in arcs:
            t = r.tables[a]
            g1, g2 = grids[a]
            n1, n2, s1, l2 = len(g1), len(g2), [s[i] for i in g1], [ld[i] for i in g2]
            pw = [f"related_pin : \"{a.pin}\";"]
            if a.when:
                pw.append(f"when : \"{a.when}\";")
            for e in a.edges:
                pw += table(f"{e}_power", f"pwr_{n1}x{n2}", s1, l2, t[f"{e}_power"])
            ob += block("internal_power ()", pw)
        for a in arcs:
            t = r.tables[a]
            g1, g2 = grids[a]
            n1, n2, s1, l2 = len(g1), len(g2), [s[i] for i in g1], [ld[i] for i in g2]
            tb = [f"related_pin : \"{a.pin}\";"]
            if a.sense:
                tb.append(f"timing_sense : \"{a.sense}\";")
            tb.append(f"timing_type : \"{a.timing_type}\";")
            if a.when:
                tb += [f"when : \"{a.when}\";", f"sdf_cond : \"{a.when}\";"]
            for e in a.edges:
                tb += table(f"cell_{e}", f"del_{n1}x{n2}", s1, l2, t[f"cell_{e}"])
            for e in a.edges:
                tb += table(f"{e}_transition", f"del_{n1}x{n2}", s1, l2, t[f"{e}_transition"])
            ob += block("timing ()", tb)
        body += block(f"pin (\"{o}\")", ob)
    return block(f"cell (\"{r.name}\")", body)


def liberty_text(corner: Corner, cells: dict) -> str:
    pre, body = header(corner, table_sizes(cells))
    for name in sorted(cells):
        body += cell_lines(cells[name], corner)
    return "\n".join(pre + ["  " + ln for ln in body] + ["}"]) + "\n"


# --------------------------------------------------------------------------- driver

def all_cells() -> list[str]:
    from ..cells import CELLS
    return sorted(CELLS)


def _cost(cell: str, corner: str, netlist_dir) -> tuple:
    """Sort key, longest jobs first: DUTs (one per input, seven for a DOR4) x transistors of the
    extracted netlist; 0.5 V before 1.8 V."""
    from ..cells import CELLS
    spec = CELLS[cell]
    path = Path(netlist_dir) / f"{cell}.c.spice"
    devices = sum(1 for ln in path.read_text().splitlines() if ln[:1] in "XxMm") if path.exists() else 0
    duts = 7 if spec.kind == "dynamic" and len(spec.inputs) == 6 else max(1, len(spec.inputs))
    return (-duts * devices, -("0v50" in corner), corner, cell)


def _job(args) -> CellResult:
    cell, corner, kw = args
    return characterize(cell, CORNERS[corner], **kw)


def cores() -> int:
    """Cores this process may run on (taskset / cgroup affinity), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


CODE = ("src", "Makefile", "spec", "pyproject.toml")    # what a characterization run depends on


def commit() -> str:
    """The last commit that changed the characterization's code (CODE), '+modified' when the
    checkout's CODE differs from it (the run is then of no commit)."""
    import subprocess
    root = Path(__file__).resolve().parents[3]
    try:
        head = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=12", "--", *CODE],
                              cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *CODE],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return (head or "unknown") + ("+modified" if dirty else "")


RUNS_HEAD = "| cores | workers | code commit | command | wall time | jobs' time (s) |"


def previous_runs(path: Path, this_commit: str, workers: int) -> list[str]:
    """Rows of the runs table of an earlier report that are of the same commit (same code) and
    another worker count: a run under `taskset -c 0,1` and one on every core both stay stated."""
    if not path.exists() or this_commit.endswith("+modified") or this_commit.startswith("unknown"):
        return []
    lines = path.read_text().splitlines()
    if RUNS_HEAD not in lines:
        return []
    out = []
    for ln in lines[lines.index(RUNS_HEAD) + 2:]:
        f = [x.strip() for x in ln.strip("|").split("|")]
        if not ln.startswith("|") or len(f) != 6:
            break
        if f[2] == f"`{this_commit}`" and f[1] != str(workers):
            out.append(ln)
    return out


def run_report(results: dict, wall: float, jobs: int, out_dir, command: str,
               path: Path | None = None) -> str:
    """reports/liberty.md: what `make lib` wrote and how long it took (measured in this run)."""
    cpu = sum(r.seconds for res in results.values() for r in res.values())
    this = commit()
    row = (f"| {cores()} | {jobs} | `{this}` | `{command}` | **{wall:.0f} s ({wall / 60:.1f} min)** | "
           f"{cpu:.0f} |")
    runs = sorted(previous_runs(path, this, jobs) + [row] if path else [row],
                  key=lambda ln: int(ln.split("|")[2]))
    lines = ["# Liberty characterization run", "",
             "Generated by `make lib` (`python -m racmp.char.liberty --report`); do not edit. The times",
             "are wall-clock times on this machine (they vary with its load); the Liberty files",
             "themselves carry no time or date and regenerate byte for byte.  One ngspice session",
             "(one thread) per (cell, corner) job, on a pool of worker processes.  Runs of the",
             "same code (the last commit that changed src/, Makefile, spec/ or pyproject.toml) with",
             "other worker counts stay in the table below; a run of other code replaces them.", "",
             RUNS_HEAD, "|---|---|---|---|---|---|", *runs, "",
             f"This run: {cores()} cores available, {jobs} workers, load average "
             f"{os.getloadavg()[0]:.1f} at its end.", "",
             "| file | cells | timing arcs | leakage states | jobs' time (s) | longest job (s) | failed cells |",
             "|---|---|---|---|---|---|---|"]
    for name, cells in results.items():
        arcs = sum(len(r.arcs) for r in cells.values())
        states = sum(len(r.leakage) for r in cells.values())
        longest = max(cells.values(), key=lambda r: r.seconds)
        failed = ", ".join(c for c, r in sorted(cells.items()) if r.failed) or "none"
        lines.append(f"| `{Path(out_dir).name}/racmp__{name}.lib` | {len(cells)} | {arcs} | {states} | "
                     f"{sum(r.seconds for r in cells.values()):.0f} | {longest.seconds:.0f} "
                     f"({longest.name}) | {failed} |")
    return "\n".join(lines) + "\n"


def write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def run(corners: list[str], cells: list[str] | None = None, *, out_dir="lib", work="build/char",
        netlist_dir="build/ext", gds_dir="build/gds", jobs: int | None = None,
        report: str | None = None, command: str = "") -> dict:
    cells = cells or all_cells()
    jobs = jobs or cores()
    t0 = time.time()
    kw = {"netlist_dir": str(netlist_dir), "gds_dir": str(gds_dir), "work": str(work)}
    todo = sorted(((c, k) for k in corners for c in cells), key=lambda ck: _cost(*ck, netlist_dir))
    results: dict = {k: {} for k in corners}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(_job, (c, k, kw)): (c, k) for c, k in todo}
        for n, f in enumerate(as_completed(futs), 1):
            c, k = futs[f]
            r = f.result()
            results[k][c] = r
            print(f"[{n}/{len(todo)}] {c} {k}: {r.seconds:.1f} s"
                  + (f" FAILED: {r.failed}" if r.failed else ""), flush=True)
    texts, bad = {}, {}
    for k in corners:
        try:
            texts[k] = liberty_text(CORNERS[k], results[k])
        except ValueError as e:       # a limit that cannot be met: that file is not written
            bad[k] = str(e)
            print(f"[{k}] NOT WRITTEN: {e}", flush=True)
    for k, text in texts.items():
        path = Path(out_dir) / f"racmp__{k}.lib"
        write_atomic(path, text)
        print(f"[{k}] wrote {path}", flush=True)
    wall = time.time() - t0
    nfail = sum(1 for res in results.values() for r in res.values() if r.failed)
    print(f"characterization: {len(cells)} cells x {len(corners)} corners = {len(todo)} jobs on "
          f"{jobs} workers: {wall:.0f} s wall, {nfail} failed cell(s), "
          f"{len(bad)} corner(s) not written", flush=True)
    if report and not bad:
        write_atomic(Path(report), run_report(results, wall, jobs, out_dir, command, Path(report)))
        print(f"wrote {report}", flush=True)
    return {"results": results, "unwritten": bad}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.liberty", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="comma list or 'all'")
    ap.add_argument("--cells", default="", help="comma list (default: every registry cell)")
    ap.add_argument("--out-dir", default="lib")
    ap.add_argument("--work", default="build/char")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("-j", "--jobs", type=int, default=None,
                    help="worker processes (default: the cores this process may use)")
    ap.add_argument("--report", default=None, help="also write this run's summary (reports/liberty.md)")
    a = ap.parse_args(argv)
    corners = list(CORNERS) if a.corners == "all" else [c for c in a.corners.split(",") if c]
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c} (known: {', '.join(CORNERS)})")
    cells = [c for c in a.cells.split(",") if c] or None
    if cells:
        unknown = sorted(set(cells) - set(all_cells()))
        if unknown:
            ap.error(f"unknown cell(s) {', '.join(unknown)}")
    command = "python -m racmp.char.liberty " + " ".join(argv if argv is not None else sys.argv[1:])
    out = run(corners, cells, out_dir=a.out_dir, work=a.work, netlist_dir=a.netlist_dir,
              gds_dir=a.gds_dir, jobs=a.jobs, report=a.report, command=command.strip())
    failed = any(r.failed for res in out["results"].values() for r in res.values())
    return 1 if failed or out["unwritten"] else 0


if __name__ == "__main__":
    sys.exit(main())
