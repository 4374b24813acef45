"""Re-simulation check of a Liberty file: one arc per cell at an input slew and load that are not
on the table grid, simulated in a fresh ngspice session with the characterization's own bench,
against the table value interpolated bilinearly (as STA does).

usage: python -m racmp.char.accuracy [--corners ...] [--lib-dir lib] [--tol 0.10]

For the k-th cell (registry order, cells with timing arcs), the arc is its first one (static
cells: the first input, first sensitizing state; DOR4: A -> Z; pulse generator: CLK -> DC) and
the point is the geometric mean of two neighbouring grid values: slews between indices
1+(k mod 3) and the next, loads between 1+(2k mod 4) and the next (inside a pulse generator's
valid sub-grid).  Every table of the arc's timing group (cell_rise/fall, rise/fall_transition)
is compared: |Liberty - simulation| / |simulation| <= tol.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import dynamic
from . import liberty as L
from .bench import Bench
from .libparse import read_liberty, timing_tables


@dataclass
class Check:
    cell: str
    arc: L.Arc
    slew: float              # ns
    load: float              # pF
    loadmult: float
    measured: dict = field(default_factory=dict)    # table -> value
    error: str = ""


def _between(values, i):
    return math.sqrt(values[i] * values[i + 1])


def plan(corner: L.Corner, lib, cells: list[str]) -> list[Check]:
    from ..cells import CELLS
    checks = []
    k = 0
    for c in cells:
        spec = CELLS[c]
        if spec.kind in L.STATIC_KINDS:
            arc = L.static_arcs(spec, L.truth_rows(c, spec))[0]
        elif spec.kind in L.DYNAMIC_KINDS:
            fam = dynamic.family(spec)
            if fam == "dor4":
                arc = L.Arc(c, "A", "Z", (), "positive_unate", "DC&RESET_B&!B&!C&!D",
                            "combinational", ("rise",))
            else:
                arc = L.Arc(c, "CLK", "DC", (), "non_unate", "", "combinational", ("rise", "fall"))
        else:
            continue
        try:
            tabs = timing_tables(lib, c, arc.out, arc.pin, arc.when)
        except KeyError:
            continue                       # e.g. a pulse generator written without tables
        t = tabs[f"cell_{arc.edges[0]}"]
        ns, nl = len(t.index_1), len(t.index_2)
        si = min(1 + k % 3, ns - 2)
        li = min(1 + (2 * k) % 4, nl - 2)
        slew = _between(list(t.index_1), si)
        load = _between(list(t.index_2), li)
        checks.append(Check(c, arc, slew, load, load / (L.C_UNIT * 1e12 * L.drive(c))))
        k += 1
    return checks


def resimulate(corner: L.Corner, checks: list[Check], *, netlist_dir="build/ext", work="build/accuracy"):
    """All checks in one ngspice session (one transient: every DUT has its own slew and load)."""
    from ..cells import CELLS
    vdd = corner.vdd
    bench = Bench(corner.model, vdd, corner.temp, title=f"racmp accuracy {corner.name}",
                  options=L.spice_options())
    ports = L.add_cell_subckts(bench, sorted({ch.cell for ch in checks}), netlist_dir)
    has_dyn = any(CELLS[ch.cell].kind in L.DYNAMIC_KINDS for ch in checks)
    ds = dynamic.DynamicSet(corner)
    static, glob = [], {"tstop": 0.0, "tmax": math.inf}
    for n, ch in enumerate(checks):
        is_pgen = CELLS[ch.cell].kind in L.DYNAMIC_KINDS and dynamic.family(CELLS[ch.cell]) == "pgen"
        p = L.point_timing(corner, ch.slew, ch.loadmult, prefix=has_dyn, pgen=is_pgen)
        L.finish_point(p)
        glob["tstop"] = max(glob["tstop"], p["tstop"])
        glob["tmax"] = min(glob["tmax"], p["tmax"])
        if CELLS[ch.cell].kind in L.STATIC_KINDS:
            dut = L.add_arc_dut(bench, f"d{n}", ch.arc, ports[ch.cell], CELLS[ch.cell], vdd,
                                L.C_UNIT * L.drive(ch.cell) * ch.loadmult, point=p)
            static.append((ch, dut, p))
        else:
            kind = ch.arc.pin
            ds.add(bench, ch.cell, CELLS[ch.cell], ports[ch.cell], kinds=[kind], point=p)
    if not L.REFERENCE_STEPS:
        glob["tmax"] = glob["tstop"] / 50
    glob.update(tstep=glob["tmax"], s=corner.s * 1e-9, loadmult=1.0, tr=0.0, t0=0.0, t1=0.0)
    _, raws, _ = bench.run(Path(work) / corner.name, [glob])
    raw = raws[0]
    for ch, dut, p in static:
        m = L.measure_static(raw, dut, {**p, "tstop": p["tstop"]}, vdd,
                             L.C_UNIT * L.drive(ch.cell) * ch.loadmult)
        for e in ("rise", "fall"):
            ch.measured[f"cell_{e}"] = m[e]["delay"]
            ch.measured[f"{e}_transition"] = m[e]["tran"]
        if not m["ok"]:
            ch.error = m["why"]
    if ds.duts:
        bad = ds.measure(raw, glob, 0, 0)
        by_cell = {cell: d for d, cell, kind, pin in ds.duts}
        for ch in checks:
            if ch.cell not in by_cell:
                continue
            m = ds.meas[(by_cell[ch.cell], 0, 0)]
            if dynamic.family(CELLS[ch.cell]) == "dor4":
                ch.measured["cell_rise"] = m["rise"]["delay"]
                ch.measured["rise_transition"] = m["rise"]["tran"]
            else:
                for e in ("rise", "fall"):
                    ch.measured[f"cell_{e}"] = m[("DC", e)]["delay"]
                    ch.measured[f"{e}_transition"] = m[("DC", e)]["tran"]
                if not m["valid"]:
                    ch.error = "pulse incomplete"
            ch.error = ch.error or "; ".join(b for b in bad if b.startswith(ch.cell))
    return checks


def compare(lib, checks: list[Check], tol: float = 0.10) -> list[dict]:
    """Rows: cell, table, Liberty value, simulated value, relative error, ok."""
    rows = []
    for ch in checks:
        tabs = timing_tables(lib, ch.cell, ch.arc.out, ch.arc.pin, ch.arc.when)
        for name in sorted(ch.measured):
            if name not in tabs:
                continue
            lv = tabs[name].at(ch.slew, ch.load)
            sv = ch.measured[name]
            err = abs(lv - sv) / abs(sv) if sv and math.isfinite(sv) else math.inf
            rows.append({"cell": ch.cell, "arc": f"{ch.arc.pin}->{ch.arc.out}", "table": name,
                         "slew": ch.slew, "load": ch.load, "lib": lv, "sim": sv, "err": err,
                         "ok": err <= tol and not ch.error, "error": ch.error})
    return rows


def check_corner(name: str, lib_path, cells=None, *, netlist_dir="build/ext",
                 work="build/accuracy", tol=0.10):
    lib = read_liberty(lib_path)
    cells = cells or L.all_cells()
    checks = plan(L.CORNERS[name], lib, cells)
    resimulate(L.CORNERS[name], checks, netlist_dir=netlist_dir, work=work)
    return checks, compare(lib, checks, tol)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.accuracy", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default=",".join(L.DEFAULT_CORNERS))
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--work", default="build/accuracy")
    ap.add_argument("--tol", type=float, default=0.10)
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        res = dict(zip(corners, ex.map(
            lambda c: check_corner(c, Path(a.lib_dir) / f"racmp__{c}.lib", netlist_dir=a.netlist_dir,
                                   work=a.work, tol=a.tol)[1], corners)))
    ok = True
    for c, rows in res.items():
        for r in rows:
            ok &= r["ok"]
            print(f"[{c}] {'ok ' if r['ok'] else 'BAD'} {r['cell']:20s} {r['arc']:10s} {r['table']:16s} "
                  f"slew {r['slew']:.4g} load {r['load']:.4g}: lib {r['lib']:.5g} sim {r['sim']:.5g} "
                  f"({r['err']:.1%}){' ' + r['error'] if r['error'] else ''}")
    print(f"{'PASS' if ok else 'FAIL'} ({time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
