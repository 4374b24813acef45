"""racmp report: reports/cells.md from the sign-off and extracted-simulation results in build/.

One row per cell: width, area, device count, and every check's result as measured by
`make signoff` (build/signoff/<cell>.json) and `make func` (build/func/<corner>.json).
A result that is missing is written as 'not run', never as a pass. Exit 1 if any check fails.
"""
import argparse
import json
import os
import sys

from . import sizing
from .cells import CELLS
from .char.functional import HIGH_FRAC, LOW_FRAC, TIE_TOL_FRAC   # spec/limits.toml [cells.truth_table]
from .tech import CELL_HEIGHT

CORNERS = ("tt", "ss")
VDDS = ("1.8", "0.5")
DRC_KEYS = ("magic_drc_row", "magic_drc_array", "klayout_drc_cell", "klayout_drc_row", "klayout_drc_array")
# the placements beside sky130_fd_sc_hd rows and the rule-table lvtn.9 on the drawn layers
ROWS_KEYS = ("magic_drc_kit_rows", "klayout_drc_kit_rows", "vt_drc_row", "vt_drc_array", "vt_drc_kit_rows")
LIBRARY_CHECKS = ("magic_drc", "klayout_drc", "vt_drc")


def _load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        return None


def _cell_width(signoff):
    from .verify.fixtures import cell_width
    import gdstk
    lib = gdstk.read_gds(signoff["gds"])
    return cell_width(next(c for c in lib.cells if c.name == signoff["cell"]))


def drc_text(checks, keys=DRC_KEYS):
    parts = []
    for k in keys:
        r = checks.get(k)
        parts.append("not run" if r is None else str(r.get("count", "err")))
    return " / ".join(parts), all(checks.get(k, {}).get("ok") for k in keys)


def library_text(cell, library):
    """Errors of the library rows (build/signoff/library_rows.json) charged to `cell`, per check
    (Magic / KLayout / lvtn.9); 'not run' when the rows or a check are missing or the cell was
    not in them."""
    checks = (library or {}).get("checks", {})
    if not library or cell not in library.get("cells", []) or \
            any("by_cell" not in checks.get(k, {}) for k in LIBRARY_CHECKS):
        return "not run", False
    n = [len(checks[k]["by_cell"].get(cell, [])) for k in LIBRARY_CHECKS]
    return " / ".join(map(str, n)), not any(n)


def library_failures(library):
    """Failures of the library rows that no cell's column shows: a check that did not run, or
    errors charged to no cell."""
    if library is None:
        return ["library rows: not run (no build/signoff/library_rows.json)"]
    out = []
    for k, c in library.get("checks", {}).items():
        if "error" in c:
            out.append(f"library rows {k}: {c['error']}")
        elif c.get("uncharged"):
            out.append(f"library rows {k}: {len(c['uncharged'])} errors on no cell")
    missing = [k for k in ("fixtures",) + LIBRARY_CHECKS if k not in library.get("checks", {})]
    out += [f"library rows {k}: not run" for k in missing]
    return out


def dynamic_labels(cell):
    """Comparator bench labels (racmp.char.comparator) whose circuit holds this dynamic cell."""
    from .char.comparator import DEFAULT_LABELS, cells_for, parse_variant
    return [lb for lb in DEFAULT_LABELS
            if cell in cells_for(parse_variant(lb).topo, parse_variant(lb).drive).values()]


def dynamic_text(cell, cmp):
    """Dynamic cells have no truth table of their own: their extracted check is the comparator
    bench (build/cmp/<corner>.json) of every comparator built with them."""
    labels = dynamic_labels(cell)
    out, ok = [], bool(labels)
    for corner in CORNERS:
        for v in VDDS:
            rs = [((cmp.get(corner) or {}).get("comparators", {}).get(lb) or {}).get("vdd", {}).get(v)
                  for lb in labels]
            if not labels or any(r is None for r in rs):
                out.append("not run"); ok = False
                continue
            good = all(r["pass"] for r in rs)
            ok &= good
            out.append(f"{'pass' if good else 'FAIL'} (in {', '.join('cmp4_' + lb for lb in labels)})")
    return out, ok


def func_text(spec, func, cell, cmp=None):
    if spec.kind in ("tap", "fill"):
        return ["n/a (no logic)"] * len(CORNERS) * len(VDDS), True
    if spec.kind == "dynamic":
        return dynamic_text(cell, cmp or {})
    out, ok = [], True
    for corner in CORNERS:
        res = (func.get(corner) or {}).get("cells", {}).get(cell)
        for v in VDDS:
            r = res and res["vdd"].get(v)
            if not r:
                out.append("not run"); ok = False
                continue
            ok &= r["pass"]
            if spec.kind == "tie":
                worst = next(iter(r["worst"].values()))
                out.append(f"{'pass' if r['pass'] else 'FAIL'} ({100 * worst['err_frac']:.2f}% off)")
            else:
                out.append("pass" if r["pass"] else "FAIL")
    return out, ok


def build_report(signoff_dir="build/signoff", func_dir="build/func", cmp_dir="build/cmp"):
    table, _ = sizing.load_table()
    func = {c: _load(os.path.join(func_dir, f"{c}.json")) for c in CORNERS}
    cmp = {c: _load(os.path.join(cmp_dir, f"{c}.json")) for c in CORNERS}
    head = ["cell", "width um", "area um2", "devices", "DRC Magic row/array, KLayout cell/row/array",
            "kit rows Magic/KLayout, lvtn.9 row/array/kit rows", "library rows Magic/KLayout/lvtn.9",
            "LVS"] + [f"{c} {v} V" for c in CORNERS for v in VDDS]
    library = _load(os.path.join(signoff_dir, "library_rows.json"))
    rows, failures = [], []
    for name, spec in CELLS.items():
        so = _load(os.path.join(signoff_dir, f"{name}.json"))
        if so is None:
            rows.append([name, "", "", "", "not run", "not run", "not run", "not run"] + ["not run"] * 4)
            failures.append(f"{name}: sign-off not run")
            continue
        checks = so["checks"]
        w = _cell_width(so)
        ndev = sum(d.nf for d in table.get(name, []))
        dtext, dok = drc_text(checks)
        rtext, rok = drc_text(checks, ROWS_KEYS)
        ltext, lbok = library_text(name, library)
        lvs = checks.get("lvs")
        if spec.kind in ("tap", "fill"):
            dev = checks.get("devices", {})     # and the port order (lvs), issue 38
            lok = bool(dev.get("ok")) and bool(lvs and lvs.get("ok"))
            lvs_text = ("no device extracted: pass" if lok else
                        f"FAIL: {lvs.get('reason', lvs.get('error', '')) if lvs else 'not run'}" if dev.get("ok")
                        else "no device extracted: FAIL")
        else:
            lok = bool(lvs and lvs.get("ok"))
            lvs_text = "match" if lok else f"FAIL: {lvs.get('reason', lvs.get('error', '')) if lvs else 'not run'}"
        ftext, fok = func_text(spec, func, name, cmp)
        rows.append([name, f"{w:.2f}", f"{w * CELL_HEIGHT:.3f}", str(ndev), dtext if dok else f"FAIL {dtext}",
                     rtext if rok else f"FAIL {rtext}", ltext if lbok else f"FAIL {ltext}",
                     lvs_text] + ftext)
        for what, ok in (("DRC", dok), ("DRC beside kit rows", rok), ("DRC in the library rows", lbok),
                         ("LVS", lok), ("extracted simulation", fok)):
            if not ok:
                failures.append(f"{name}: {what}")
    lines = ["# racmp cells: sign-off", "",
             "Generated by `make report` (racmp.report) from `make signoff`, `make func` and `make cmp`; do not edit.",
             "",
             "- DRC: error counts of Magic `drc(full)` (tap|cell|tap row; 3x3 array, alternate rows mirrored, "
             "taps between cells, sky130_fd_sc_hd__inv_1 abutting each row) and of the kit's KLayout deck "
             "sky130A_mr.drc (feol, beol, offgrid) on the lone cell, the row and the array.",
             "- Kit rows: the tap|cell|tap row, mirrored, twice between three rows of sky130_fd_sc_hd "
             "inverters (hvt pfet gates 0.235 um from their VPWR edge, at two x offsets) with kit taps and "
             "fills: the cell shares VPWR and VGND with kit cells. Magic `drc(full)` and the KLayout deck "
             "count errors on it; 'lvtn.9' counts the rule table's lvtn.9 (lvtn to hvtp 0.38 um, no overlap) "
             "on the drawn layers of the row, the array and the kit rows, which neither deck checks "
             "(racmp.verify.drc.vt_layer_check).",
             "- Library rows: every cell of the library in 4 rows (fixed-seed shuffles, rows alternately "
             "mirrored, a tap every 14 um), one placement for the whole library; each error box is charged "
             "to the cells it touches, and the column gives this cell's charged errors per check.",
             "- LVS: netgen against schematics/<cell>.spice (written from sizing/devices.csv), and the "
             "schematic's .subckt port order against the layout's (the order of the GDS pin labels, from a "
             "Magic extraction that does not read the schematic); tap and fill cells: no device extracted "
             "and the port order.",
             "- tt/ss x 1.8/0.5 V: ngspice on the Magic-extracted netlist with C parasitics, every input "
             f"vector against the Verilog model, outputs >= {HIGH_FRAC:.0%} / <= {LOW_FRAC:.0%} of VDD "
             f"(5 fF load). Tie cells: DC, 1 uA load away from the rail, output within {TIE_TOL_FRAC:.0%} "
             "of it (the deviation is shown). Dynamic cells "
             "(DOR4s, pulse generators) have no truth table of their own: their result is that of the "
             "4-bit comparators built with them (`make cmp`, reports/comparators.md).",
             "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    failures += library_failures(library)
    lines += ["", f"Failing: {len(failures)}" + (":" if failures else "")]
    lines += [f"- {f}" for f in failures]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    ap = argparse.ArgumentParser(prog="racmp report")
    ap.add_argument("--out", default="reports/cells.md")
    a = ap.parse_args(argv)
    text, failures = build_report()
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    print(f"wrote {a.out}: {len(failures)} failing checks")
    for f in failures:
        print("  " + f)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
