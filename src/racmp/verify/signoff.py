"""Sign-off of every cell: DRC (Magic + KLayout) on placements, extraction, LVS.

python -m racmp.verify.signoff --gds-dir build/gds --schem-dir schematics \
    [--cells a,b] [--work build/signoff] [--ext build/ext] [-j 8]

Per cell (fixtures.py): Magic drc(full) on the row, the array and the kit rows; the kit's KLayout
deck on the lone cell and those three; the rule table's lvtn.9 (drc.vt_layer_check) on the three;
extraction and LVS (lvs_checks: netgen, and the schematic's .subckt port order against the
layout's, i.e. the order of the GDS pin labels). Once per run: the library rows of all cells of
the run, under the same three checks, each error box charged to the cells it touches. Writes
<work>/<cell>.json and <work>/library_rows.json, prints one line per failing check, exits 1 on
any failure.
"""
import argparse
import json
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import drc, extract, fixtures, lvs


FIXTURES = ("row", "array", "kit_rows")


def _check(results, name, fn):
    """Run one check; a tool failure is recorded as a failed check, not raised."""
    try:
        results[name] = fn()
    except Exception as exc:  # noqa: BLE001 - reported per check
        results[name] = {"ok": False, "error": f"{type(exc).__name__}: {exc}",
                         "trace": traceback.format_exc(limit=3)}


def _drc_result(count, rules, path):
    return {"ok": count == 0, "count": count, "rules": rules, "file": str(path)}


def signoff_cell(cell, gds_dir, schem_dir, work, ext_dir, tap=fixtures.TAP, kit_cell=fixtures.KIT_CELL):
    """All checks of one cell; returns the result dict (also written as <work>/<cell>.json)."""
    t0 = time.time()
    gds = Path(gds_dir) / f"{cell}.gds"
    schematic = Path(schem_dir) / f"{cell}.spice"
    wd = Path(work) / cell
    res = {"cell": cell, "gds": str(gds), "schematic": str(schematic), "checks": {}}
    checks = res["checks"]
    missing = [str(p) for p in (gds, schematic) if not p.exists()]
    if missing:
        checks["inputs"] = {"ok": False, "error": "missing " + ", ".join(missing)}
    else:
        placements = {}

        def build():
            placements["row"] = fixtures.build_row(gds_dir, cell, wd, tap=tap)
            placements["array"] = fixtures.build_array(gds_dir, cell, wd, tap=tap, kit_cell=kit_cell)
            placements["kit_rows"] = fixtures.build_kit_rows(gds_dir, cell, wd, tap=tap)
            return {"ok": True, **{k: str(v[0]) for k, v in placements.items()}}

        _check(checks, "fixtures", build)

        def klayout():
            kinds = [k for k in FIXTURES if k in placements]
            files = [(gds, cell)] + [placements[k] for k in kinds]
            found = drc.klayout_drc(files, wd / "klayout")
            return {n: _drc_result(*found[str(f)], f) for n, (f, _) in zip(["cell"] + kinds, files)}

        with ThreadPoolExecutor(1) as side:  # KLayout runs while Magic works
            kl = side.submit(_check, checks, "klayout_drc", klayout)
            for kind, (path, top) in placements.items():
                _check(checks, f"magic_drc_{kind}",
                       lambda p=path, t=top: _drc_result(*drc.magic_drc(p, t, wd / "magic"), p))
                _check(checks, f"vt_drc_{kind}",
                       lambda p=path, t=top: _drc_result(*drc.vt_layer_check(p, t, wd / "vt")[:2], p))
            kl.result()
        if "klayout_drc" in checks and "error" not in checks["klayout_drc"]:
            for name, r in checks.pop("klayout_drc").items():
                checks[f"klayout_drc_{name}"] = r
        checks.update(lvs_checks(cell, gds, schematic, ext_dir, wd))
    res["ok"] = all(c["ok"] for c in checks.values())
    res["seconds"] = round(time.time() - t0, 2)
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / f"{cell}.json").write_text(json.dumps(res, indent=1))
    return res


def lvs_checks(cell, gds, schematic, ext_dir, wd):
    """Extraction and LVS of one cell (the part of signoff_cell after DRC): {'extract', 'devices',
    'lvs'} results. LVS is netgen plus the port order of the schematic's .subckt line against the
    layout's (lvs.netgen_lvs); a cell without devices on both sides (tap, fill) gets the port
    order and the device count only (netgen does not check an empty cell). A missing schematic
    or GDS is an 'inputs' failure, a schematic that cannot be read or has no `.subckt <cell>` ...
    `.ends` a 'schematic' failure, each naming the file; nothing is extracted then."""
    checks, netlists = {}, {}
    missing = [str(p) for p in (gds, schematic) if not Path(p).exists()]
    if missing:
        return {"inputs": {"ok": False, "error": "missing " + ", ".join(missing)}}
    try:
        ports = lvs.subckt_ports(schematic, cell)
        want = extract.device_count(schematic)
    except (drc.ToolError, OSError, UnicodeDecodeError) as exc:
        return {"schematic": {"ok": False, "error": f"{exc}", "file": str(schematic)}}
    checks["schematic"] = {"ok": True, "ports": ports, "devices": want, "file": str(schematic)}

    def ext():
        netlists.update(extract.extract(gds, cell, schematic, ext_dir, Path(wd) / "extract"))
        return {"ok": True, **{k: str(v) for k, v in netlists.items()}}

    _check(checks, "extract", ext)
    if "lvs" in netlists:
        got = extract.device_count(netlists["lvs"])
        checks["devices"] = {"ok": got == want, "extracted": got, "schematic": want,
                             "file": str(netlists["lvs"])}

        def run():
            if want == 0 and got == 0:
                ok, reason = lvs.port_order(netlists["lvs"], schematic, cell)
                return {"ok": ok, "reason": f"no-device cell; {reason}"}
            return dict(zip(("ok", "reason"), lvs.netgen_lvs(netlists["lvs"], schematic, cell, Path(wd) / "lvs")))

        _check(checks, "lvs", run)
    return checks


def charge(boxes, placed, margin=0.01):
    """{cell: [rule, ...]}: each error box charged to every placed cell whose outline (grown by
    `margin`) it touches. placed: [(cell, x0, y0, x1, y1)] as fixtures.build_library_rows."""
    out = {}
    for rule, bx0, by0, bx1, by1 in boxes:
        for name, x0, y0, x1, y1 in placed:
            if bx0 <= x1 + margin and bx1 >= x0 - margin and by0 <= y1 + margin and by1 >= y0 - margin:
                out.setdefault(name, []).append(rule)
    return out


def _charged(boxes, placed):
    """by_cell (charge) and the boxes that touch no placed cell (counted, never dropped)."""
    return {"by_cell": charge(boxes, placed), "uncharged": [b for b in boxes if not charge([b], placed)]}


def library_rows(gds_dir, cells, work):
    """The library rows of `cells` under Magic, the kit's KLayout deck and lvtn.9; the result
    (also <work>/library_rows.json) holds each check's count and the errors charged per cell."""
    wd = Path(work) / "library_rows"
    res = {"cell": "library_rows", "cells": sorted(cells), "checks": {}}
    checks = res["checks"]
    built = {}

    def build():
        path, top, placed = fixtures.build_library_rows(gds_dir, cells, wd)
        built.update(path=path, top=top, placed=placed)
        return {"ok": True, "file": str(path), "rows": fixtures.LIBRARY_ROWS, "seed": fixtures.LIBRARY_SEED,
                "instances": len(placed)}

    _check(checks, "fixtures", build)
    if built:
        path, top, placed = built["path"], built["top"], built["placed"]

        def magic():
            boxes = []
            n, rules = drc.magic_drc(path, top, wd / "magic", boxes=boxes)
            return {**_drc_result(n, rules, path), **_charged(boxes, placed)}

        def klayout():
            boxes = {}
            n, rules = drc.klayout_drc([(path, top)], wd / "klayout", boxes=boxes)[str(path)]
            return {**_drc_result(n, rules, path), **_charged(boxes[str(path)], placed)}

        def vt():
            n, rules, boxes = drc.vt_layer_check(path, top, wd / "vt")
            return {**_drc_result(n, rules, path), **_charged(boxes, placed)}

        for name, fn in (("magic_drc", magic), ("klayout_drc", klayout), ("vt_drc", vt)):
            _check(checks, name, fn)
    res["ok"] = all(c["ok"] for c in checks.values())
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / "library_rows.json").write_text(json.dumps(res, indent=1))
    return res


def failure_lines(res):
    """One human-readable line per failing check."""
    lines = []
    for name, c in res["checks"].items():
        if c["ok"]:
            continue
        if "error" in c:
            msg = c["error"]
        elif "count" in c:
            msg = f"{c['count']} errors: {'; '.join(c['rules'][:6])}"
        elif "extracted" in c:
            msg = f"extracted {c['extracted']} devices, schematic has {c['schematic']}"
        else:
            msg = c.get("reason", "failed")
        where = f" [{c['file']}]" if "file" in c else ""
        lines.append(f"FAIL {res['cell']} {name}: {msg}{where}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m racmp.verify.signoff", description=__doc__.split("\n")[0])
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--schem-dir", default="schematics")
    ap.add_argument("--cells", help="comma-separated; default: every <cell>.gds in --gds-dir")
    ap.add_argument("--work", default="build/signoff")
    ap.add_argument("--ext", default="build/ext", help="where <cell>.{lvs,c,rc}.spice go")
    ap.add_argument("--tap", default=fixtures.TAP, help="tap cell name (kit tap if its GDS is absent)")
    ap.add_argument("--kit-cell", default=fixtures.KIT_CELL)
    ap.add_argument("-j", "--jobs", type=int, default=8)
    a = ap.parse_args(argv)
    cells = a.cells.split(",") if a.cells else sorted(p.stem for p in Path(a.gds_dir).glob("*.gds"))
    if not cells:
        print(f"ERROR no cells: no GDS in {a.gds_dir}")
        return 2
    bad = 0
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        have = [c for c in cells if (Path(a.gds_dir) / f"{c}.gds").exists()]
        rows = pool.submit(library_rows, a.gds_dir, have, a.work) if have else None
        futures = [pool.submit(signoff_cell, c, a.gds_dir, a.schem_dir, a.work, a.ext, a.tap, a.kit_cell)
                   for c in cells]
        for fut in futures:
            res = fut.result()
            lines = failure_lines(res)
            bad += bool(lines)
            for line in lines:
                print(line, flush=True)
            if not lines:
                print(f"PASS {res['cell']} ({res['seconds']} s)", flush=True)
        if rows is not None:
            res = rows.result()
            for line in failure_lines(res):
                print(line, flush=True)
            print(f"{'PASS' if res['ok'] else 'FAIL'} library rows ({len(have)} cells)", flush=True)
    print(f"{len(cells) - bad}/{len(cells)} cells pass; reports in {a.work}")
    return 1 if bad or (rows is not None and not rows.result()["ok"]) else 0


if __name__ == "__main__":
    sys.exit(main())
