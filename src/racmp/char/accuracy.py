"""Re-simulation check of a Liberty file: one arc per cell at an input slew and load that are not
on the table grid, simulated by a characterization job of its own (racmp.char.job: the same pilot,
windows and measures as the Liberty run), against the table value interpolated bilinearly (as
STA does).

usage: python -m racmp.char.accuracy [--corners ...] [--lib-dir lib] [--tol REL]

For the k-th cell (registry order, cells with timing arcs), the arc is its first one (static
cells: the first input, first sensitizing state; DOR4: A -> Z; pulse generator: CLK -> DC) and
the point is the geometric mean of two neighbouring grid values: slews between indices
1+(k mod 3) and the next, loads between 1+(2k mod 4) and the next (inside a pulse generator's
valid sub-grid).  Every table of the arc's timing group (cell_rise/fall, rise/fall_transition)
is compared: |Liberty - simulation| / |simulation| <= tol, by default the specification's
limit for a point between grid lines (spec/limits.toml [referee.liberty] timing_offgrid_rel, 10 %:
the users' requirement that an arc re-simulates within 10 % of the table's interpolation).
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
from .arcs import Arc, static_arcs, truth_rows
from .grid import C_UNIT, CORNERS, DEFAULT_CORNERS, Corner, drive
from .job import measure_points
from .libparse import read_liberty, timing_tables
from .measure import SPEC, spec_values


def spec_tol(path: Path = SPEC) -> float:
    """The re-simulation limit of spec/limits.toml ([referee.liberty] timing_offgrid_rel)."""
    return spec_values("referee.liberty", ("timing_offgrid_rel",), path)["timing_offgrid_rel"]


@dataclass
class Check:
    cell: str
    arc: Arc
    slew: float              # ns
    load: float              # pF
    loadmult: float
    measured: dict = field(default_factory=dict)    # table -> value
    error: str = ""


def _between(values, i):
    return math.sqrt(values[i] * values[i + 1])


def plan(corner: Corner, lib, cells: list[str]) -> list[Check]:
    from ..cells import CELLS
    checks = []
    k = 0
    for c in cells:
        spec = CELLS[c]
        if spec.kind == "logic":
            arc = static_arcs(spec, truth_rows(c, spec))[0]
        elif spec.kind == "dynamic":
            fam = dynamic.family(spec)
            if fam == "dor4":
                arc = Arc(c, "A", "Z", (), "positive_unate", "DC&RESET_B&!B&!C&!D",
                          "combinational", ("rise",))
            else:
                arc = Arc(c, "CLK", "DC", (), "non_unate", "", "combinational", ("rise", "fall"))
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
        checks.append(Check(c, arc, slew, load, load / (C_UNIT * 1e12 * drive(c))))
        k += 1
    return checks


def resimulate(corner: Corner, checks: list[Check], *, netlist_dir="build/ext", work="build/accuracy"):
    """Each check's cell in a characterization job of its own (racmp.char.job.measure_points:
    the same pilot, windows and measures as the Liberty run), at the check's off-grid point."""
    from ..cells import CELLS
    for ch in checks:
        (p, ws), = measure_points(ch.cell, corner, [(ch.slew, ch.loadmult)],
                                  netlist_dir=netlist_dir, work=work)
        errors = [e for w in ws for e in w.errors]
        if CELLS[ch.cell].kind == "logic":
            for w in ws:
                if w.dut == "d0":
                    ch.measured[f"cell_{w.label}"] = w.data["delay"]
                    ch.measured[f"{w.label}_transition"] = w.data["tran"]
        elif dynamic.family(CELLS[ch.cell]) == "dor4":
            w = next(w for w in ws if w.dut == "y0" and w.label == "rise")
            ch.measured["cell_rise"] = w.data["delay"]
            ch.measured["rise_transition"] = w.data["tran"]
        else:
            m = next(w for w in ws if w.label == "clk_rise").data
            for e in ("rise", "fall"):
                ch.measured[f"cell_{e}"] = m[("DC", e)]["delay"]
                ch.measured[f"{e}_transition"] = m[("DC", e)]["tran"]
            if not m["valid"]:
                errors.append("pulse incomplete")
        ch.error = "; ".join(errors)
    return checks


def compare(lib, checks: list[Check], tol: float | None = None) -> list[dict]:
    """Rows: cell, table, Liberty value, simulated value, relative error, ok (err <= tol;
    default: spec_tol())."""
    tol = spec_tol() if tol is None else tol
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
                 work="build/accuracy", tol=None):
    from ..cells import CELLS
    lib = read_liberty(lib_path)
    cells = cells or sorted(CELLS)
    checks = plan(CORNERS[name], lib, cells)
    resimulate(CORNERS[name], checks, netlist_dir=netlist_dir, work=work)
    return checks, compare(lib, checks, tol)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.accuracy", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--work", default="build/accuracy")
    ap.add_argument("--tol", type=float, default=None,
                    help="relative limit; default spec/limits.toml [referee.liberty] "
                         "timing_offgrid_rel")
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
