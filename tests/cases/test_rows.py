"""Our cells in rows with sky130_fd_sc_hd cells and with each other: the kit facts the threshold-implant
edge profile is drawn against (read off the kit's GDS), the kit-rows and library-rows placements of
sign-off (racmp.verify.fixtures), the rule-table lvtn.9 check on drawn layers (drc.vt_layer_check)
and the per-cell charge of row errors (signoff.charge). Damaged copies are made in tmp at test time.

Rule values come from the kit's own files (the Magic tech file, the kit GDS) or are written here with
their rule name; none is read from racmp.tech except the KIT_* facts that test_kit_facts checks.
"""
import json
import os
import random
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from racmp import tech
from racmp.cells import CELLS
from racmp.verify import drc, fixtures, signoff

from conftest import ROOT

GDS_DIR = ROOT / "build/gds"
SCHEM_DIR = ROOT / "schematics"
ROW_H = 2.72                      # sky130_fd_sc_hd row height (the kit's 236/0 boundary)
KIT_BOUNDARY = (236, 0)
OUR_BOUNDARY = (235, 4)
NWELL, DIFF, POLY = (64, 20), (65, 20), (66, 20)
LVTN, HVTP = (125, 44), (78, 44)
EPS = 1e-6


def pdk_file(rel):
    """A file of the kit under $PDK_ROOT; a missing PDK_ROOT or file fails the test and names it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's GDS and Magic tech file are needed"
    path = Path(root) / rel
    assert path.exists(), f"missing kit file {path}"
    return path


def need_tools(*names):
    missing = [n for n in names if shutil.which(n) is None]
    assert not missing, f"missing tools on PATH: {', '.join(missing)}"


def magic_rule_um(rule):
    """The value of the Magic drc(full) rule whose message ends in '(<rule>)', in um (Magic's tech
    file gives lengths in its internal units of 0.001 um)."""
    text = pdk_file("sky130A/libs.tech/magic/sky130A.tech").read_text()
    lines = text.splitlines()
    tag = f"({rule})"
    for i, line in enumerate(lines):
        if tag in line and '"' in line:
            # the statement is the message line and the continued lines above it
            j = i
            while j > 0 and lines[j - 1].rstrip().endswith("\\"):
                j -= 1
            stmt = " ".join(l.rstrip().rstrip("\\") for l in lines[j:i + 1])
            head = stmt.split('"')[0].split()
            numbers = [w for w in head if w.isdigit()]
            assert head and head[0] in ("spacing", "width") and numbers, stmt
            return int(numbers[-1]) / 1000
    raise AssertionError(f"no Magic rule tagged {tag} in the tech file")


def bbox(polys):
    pts = [p for q in polys for p in q.points]
    xs = [x for x, _ in pts]
    ys = [y for _, y in pts]
    return min(xs), min(ys), max(xs), max(ys)


def on(polys_of, layer):
    return polys_of(layer=layer[0], datatype=layer[1])


def _cell(lib, name):
    cells = [c for c in lib.cells if c.name == name]
    assert cells, f"no cell {name}"
    return cells[0]


# ---- 1. the kit facts -------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_scan():
    """Every 2.72 um sky130_fd_sc_hd cell (but the lpflow level shifters and isowell cells, which do
    not sit in plain rows): hvt pfet gates (poly AND diff AND hvtp), nfet gates (gate outside nwell),
    hvtp, lvtn, measured from the cell's own 236/0 boundary."""
    lib = gdstk.read_gds(str(pdk_file("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")))
    out = {}
    for c in lib.cells:
        edge = c.get_polygons(layer=KIT_BOUNDARY[0], datatype=KIT_BOUNDARY[1], depth=0)
        if not edge or "lpflow_lsbuf" in c.name or "isowell" in c.name:
            continue
        x0, y0, x1, y1 = bbox(edge)
        if abs((y1 - y0) - ROW_H) > EPS:
            continue
        gates = gdstk.boolean(on(c.get_polygons, POLY), on(c.get_polygons, DIFF), "and")
        hvtp = on(c.get_polygons, HVTP)
        hvt_gates = gdstk.boolean(gates, hvtp, "and") if hvtp else []
        nwell = on(c.get_polygons, NWELL)
        n_gates = gdstk.boolean(gates, nwell, "not") if nwell else gates
        hvtp_rest = (gdstk.boolean(gdstk.rectangle((x0, y0 + tech.KIT_HVTP_Y0), (x1, y1)), hvtp, "not")
                     if hvtp else None)
        out[c.name] = {
            "edge": (x0, y0, x1, y1),
            "hvt_gates": [bbox([g]) for g in hvt_gates],
            "n_gates": [bbox([g]) for g in n_gates],
            "hvtp": bbox(hvtp) if hvtp else None,
            "hvtp_uncovered": None if hvtp_rest is None else [bbox([p]) for p in hvtp_rest],
            "lvtn": len(on(c.get_polygons, LVTN)),
        }
    assert len(out) > 100, f"only {len(out)} 2.72 um cells found in the kit GDS"
    return out


def least(values):
    """(least value rounded to 1 nm, the cells where it occurs)."""
    best = min(round(v, 3) for v, _ in values)
    return best, sorted({n for v, n in values if round(v, 3) == best})


def kit_hvt_gate_to_top(scan):
    return least([(e[3] - g[3], n) for n, s in scan.items() for e in [s["edge"]] for g in s["hvt_gates"]])


def test_kit_facts(kit_scan):
    top, where = kit_hvt_gate_to_top(kit_scan)
    assert top == pytest.approx(tech.KIT_HVT_GATE_EDGE, abs=EPS), (top, where[:5])
    side, where = least([(min(g[0] - s["edge"][0], s["edge"][2] - g[2]), n)
                         for n, s in kit_scan.items() for g in s["hvt_gates"]])
    assert side == pytest.approx(tech.KIT_HVT_GATE_SIDE, abs=EPS), (side, where[:5])
    with_hvtp = {n: s for n, s in kit_scan.items() if s["hvtp"]}
    # every row cell draws hvtp (its filler and tap cells too) ...
    assert sorted(with_hvtp) == sorted(kit_scan), sorted(set(kit_scan) - set(with_hvtp))
    y0, where = least([(s["hvtp"][1] - s["edge"][1], n) for n, s in with_hvtp.items()])
    assert y0 == pytest.approx(tech.KIT_HVTP_Y0, abs=EPS), (y0, where[:5])
    # ... over the whole width of the cell, from KIT_HVTP_Y0 up to the VPWR edge
    partial = {n: s["hvtp_uncovered"] for n, s in with_hvtp.items() if s["hvtp_uncovered"]}
    assert not partial, list(partial.items())[:5]
    bottom, where = least([(g[1] - s["edge"][1], n) for n, s in kit_scan.items() for g in s["n_gates"]])
    assert bottom == pytest.approx(tech.KIT_FET_VGND_EDGE, abs=EPS), (bottom, where[:5])
    assert [n for n, s in kit_scan.items() if s["lvtn"]] == []


# ---- 2. kit rows put a kit hvt gate over every x of our cell -------------------------------------

def _labels_y(ref, text):
    ys = {round(l.origin[1], 3) for l in ref.get_labels(depth=0) if l.text == text}
    assert len(ys) == 1, (ref.cell.name, text, ys)
    return ys.pop()


def gaps(intervals, lo, hi):
    """The stretches of [lo, hi] that no interval covers, as (x0, x1)."""
    out, x = [], lo
    for a, b in sorted(intervals):
        if b <= x:
            continue
        if a > x:
            out.append((round(x, 3), round(min(a, hi), 3)))
        x = max(x, b)
        if x >= hi:
            break
    if x < hi:
        out.append((round(x, 3), round(hi, 3)))
    return [g for g in out if g[1] - g[0] > EPS]


@pytest.mark.parametrize("cell", ["racmp__inv_1", "racmp__pgen_2"])
def test_kit_rows_cover_every_x(cell, tmp_path):
    path, top_name = fixtures.build_kit_rows(GDS_DIR, cell, tmp_path)
    top = _cell(gdstk.read_gds(str(path)), top_name)
    ours = [r for r in top.references if r.cell.name == cell]
    kit = [r for r in top.references if r.cell.name.startswith("kit__")]
    assert len(ours) == 2 and kit
    spans = sorted(tuple(round(v, 3) for v in bbox(r.get_polygons(layer=OUR_BOUNDARY[0], datatype=OUR_BOUNDARY[1])))
                   for r in ours)
    assert [(s[1], s[3]) for s in spans] == [(2.72, 5.44), (8.16, 10.88)], spans
    kit_vpwr = {_labels_y(r, "VPWR") for r in kit}
    kit_vgnd = {_labels_y(r, "VGND") for r in kit}
    shared = []
    for r in ours:
        vpwr, vgnd = _labels_y(r, "VPWR"), _labels_y(r, "VGND")
        assert r.x_reflection and vpwr < vgnd, "our copies are mirrored: VPWR at the bottom"
        assert vpwr in kit_vpwr, f"copy at {r.origin}: VPWR {vpwr} shared with no kit row ({kit_vpwr})"
        assert vgnd in kit_vgnd, f"copy at {r.origin}: VGND {vgnd} shared with no kit row ({kit_vgnd})"
        shared.append(vpwr)
    facing = []
    for r in kit:
        g = gdstk.boolean(r.get_polygons(layer=POLY[0], datatype=POLY[1]),
                          r.get_polygons(layer=DIFF[0], datatype=DIFF[1]), "and")
        hvtp = r.get_polygons(layer=HVTP[0], datatype=HVTP[1])
        for gate in (gdstk.boolean(g, hvtp, "and") if g and hvtp else []):
            x0, y0, x1, y1 = bbox([gate])
            if any(abs(y1 - v) <= 0.3 or abs(y0 - v) <= 0.3 for v in shared):
                facing.append((x0, x1))
    assert facing, "no kit hvt pfet gate next to a VPWR line we share"
    # poly.1b of the Magic tech file: the least gate length of an lvt pfet, ours included
    least_l = magic_rule_um("poly.1b")
    x0, x1 = float(spans[0][0]), float(spans[0][2])
    holes = [g for g in gaps(facing, x0, x1) if g[1] - g[0] >= least_l - EPS]
    # for the message: the p gates of our cell itself (in the first copy's x) that face no kit hvt gate
    own = _cell(gdstk.read_gds(str(GDS_DIR / f"{cell}.gds")), cell)
    own_p = gdstk.boolean(gdstk.boolean(on(own.get_polygons, POLY), on(own.get_polygons, DIFF), "and"),
                          on(own.get_polygons, NWELL), "and")
    own_x = sorted({(round(float(x0 + bbox([g])[0]), 3), round(float(x0 + bbox([g])[2]), 3)) for g in own_p})
    lone = [g for g in own_x if not any(a < g[1] and b > g[0] for a, b in facing)]
    covered = [(round(float(a), 3), round(float(b), 3)) for a, b in gaps(gaps(facing, x0, x1), x0, x1)]
    assert not holes, (f"{cell} spans x {x0}..{x1}; no kit hvt gate faces it across VPWR over "
                       f"{[(float(a), float(b)) for a, b in holes]} (>= {least_l} um, poly.1b); kit gates "
                       f"cover {covered}; our own p gates at {own_x}, of which {lone} face no kit gate")


# ---- 3. a p gate moved towards VPWR in the kit rows --------------------------------------------

def raise_p_gate(cell, gate_to_top):
    """Extend the cell's topmost p diffusion rectangles (diff inside nwell) and every poly crossing
    their top edge upward by one amount, so that the p gates end `gate_to_top` below the cell's top
    edge. The poly moves with the diffusion, so its endcap past the diffusion (poly.8, 0.13) stays as
    drawn: the only change is the gate's distance to the kit's hvt gates across VPWR."""
    nwell = on(cell.get_polygons, NWELL)
    pdiff = [p for p in cell.polygons if (p.layer, p.datatype) == DIFF and all(gdstk.inside(p.points, nwell))]
    assert pdiff, "no p diffusion"
    top = max(bbox([p])[3] for p in pdiff)
    highest = [p for p in pdiff if abs(bbox([p])[3] - top) < EPS]
    dy = round(ROW_H - gate_to_top - top, 3)
    assert dy > 0, (top, gate_to_top)
    crossing = [p for p in cell.polygons if (p.layer, p.datatype) == POLY
                and bbox([p])[1] < top - EPS < top + EPS < bbox([p])[3]
                and any(bbox([p])[0] < bbox([d])[2] and bbox([p])[2] > bbox([d])[0] for d in highest)]
    assert crossing, "no poly crosses the top p diffusion"
    for p in highest + crossing:
        assert len(p.points) == 4, f"not a rectangle: {p.points.tolist()}"
        pts = p.points.copy()
        pts[pts[:, 1] > top - EPS, 1] += dy
        cell.remove(p)
        cell.add(gdstk.Polygon(pts, layer=p.layer, datatype=p.datatype))
    gates = gdstk.boolean(on(cell.get_polygons, POLY), gdstk.boolean(on(cell.get_polygons, DIFF), nwell, "and"), "and")
    return round(ROW_H - max(bbox([g])[3] for g in gates), 3)


def test_damaged_p_row_in_kit_rows(kit_scan, tmp_path):
    need_tools("magic")
    cell = "racmp__inv_1"
    # Magic's lvtn.9: an lvt FET to an hvt FET; the kit's hvt gates come within K of their VPWR edge
    m = magic_rule_um("lvtn.9")
    k, _ = kit_hvt_gate_to_top(kit_scan)
    assert (m, k) == (0.74, 0.235)
    dirs = {}
    for variant, gate_to_top in (("clean", None), ("inside", m - k), ("past", m - k - 0.01)):
        d = tmp_path / variant
        d.mkdir()
        shutil.copy(GDS_DIR / f"{fixtures.TAP}.gds", d)   # else the row falls back to the kit tap
        if gate_to_top is None:
            shutil.copy(GDS_DIR / f"{cell}.gds", d)
        else:
            lib = gdstk.read_gds(str(GDS_DIR / f"{cell}.gds"))
            got = raise_p_gate(_cell(lib, cell), gate_to_top)
            assert got == pytest.approx(gate_to_top, abs=EPS), (variant, got)
            lib.write_gds(str(d / f"{cell}.gds"))
        dirs[variant] = d

    def run(variant):
        path, top = fixtures.build_kit_rows(dirs[variant], cell, tmp_path / f"work_{variant}")
        return drc.magic_drc(path, top, tmp_path / f"work_{variant}" / "magic")

    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(dirs, pool.map(run, dirs)))
    assert found["clean"] == (0, []), found["clean"]
    assert found["inside"] == (0, []), found["inside"]
    count, rules = found["past"]
    assert count > 0 and rules, found["past"]
    assert all("lvtn.9" in r for r in rules), rules


# ---- 4. the rule-table lvtn.9 check on drawn layers --------------------------------------------

def vt_pair(path, lvtn, hvtp):
    lib = gdstk.Library()
    c = lib.new_cell("top")
    c.add(gdstk.rectangle(*lvtn, layer=LVTN[0], datatype=LVTN[1]),
          gdstk.rectangle(*hvtp, layer=HVTP[0], datatype=HVTP[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


# lvtn.9 of the rule table: lvtn to hvtp 0.38 um, no overlap
@pytest.mark.parametrize("name, dx, dy, bad", [
    ("space_0.38", 0.38, None, False),
    ("space_0.375", 0.375, None, True),
    ("touching", 0.0, None, True),
    ("overlap", -0.1, None, True),
    ("diagonal_0.3818", 0.27, 0.27, False),    # corner to corner: hypot(0.27, 0.27) = 0.3818
    ("diagonal_0.3748", 0.265, 0.265, True),   # hypot(0.265, 0.265) = 0.3748
    ("corners_touch", 0.0, 0.0, True),
])
@pytest.mark.parametrize("lvtn_first", [True, False])
def test_vt_layer_check(name, dx, dy, bad, lvtn_first, tmp_path):
    a = ((0.0, 0.0), (1.0, 1.0))
    b = ((1.0 + dx, 0.0), (2.0 + dx, 1.0)) if dy is None else ((1.0 + dx, 1.0 + dy), (2.0 + dx, 2.0 + dy))
    lv, hv = (a, b) if lvtn_first else (b, a)
    path = vt_pair(tmp_path / f"{name}.gds", lv, hv)
    count, rules, boxes = drc.vt_layer_check(path, "top", tmp_path / "vt")
    assert (count > 0) == bad, (name, count, rules)
    assert len(boxes) == count and all(r.startswith("lvtn.9") for r, *_ in boxes)
    assert (tmp_path / "vt" / "top.vt.txt").exists()


def test_vt_layer_check_tool_errors(tmp_path):
    with pytest.raises(drc.ToolError):
        drc.vt_layer_check(tmp_path / "missing.gds", "top", tmp_path / "vt")
    path = vt_pair(tmp_path / "pair.gds", ((0, 0), (1, 1)), ((2, 0), (3, 1)))
    with pytest.raises(drc.ToolError):
        drc.vt_layer_check(path, "nosuch", tmp_path / "vt")
    rng = random.Random(1)
    garbled = tmp_path / "x.gds"
    garbled.write_bytes(bytes(rng.randrange(256) for _ in range(4096)))
    # KLayout's reader refuses the stream (RuntimeError; ToolError is one too): never a count of 0
    with pytest.raises(RuntimeError):
        drc.vt_layer_check(garbled, "top", tmp_path / "vt")


# ---- 5. charging row errors to cells --------------------------------------------------------------

def test_charge():
    placed = [("narrow", 0.0, 0.0, 0.46, 2.72), ("wide", 0.46, 0.0, 4.6, 2.72)]
    boxes = [
        ("in_narrow", 0.1, 1.0, 0.3, 1.2),
        ("on_shared_edge", 0.46, 1.0, 0.46, 1.5),
        ("in_none", 10.0, 1.0, 11.0, 1.2),
        ("within_margin_of_wide", 4.605, 1.0, 4.7, 1.2),   # 0.005 past the edge, margin 0.01
        ("past_margin_of_wide", 4.62, 1.0, 4.7, 1.2),
    ]
    want = {"narrow": ["in_narrow", "on_shared_edge"],
            "wide": ["on_shared_edge", "within_margin_of_wide"]}
    assert signoff.charge(boxes, placed) == want
    assert signoff.charge(boxes, placed[::-1]) == want
    assert signoff.charge(boxes[::-1], placed) == {k: v[::-1] for k, v in want.items()}
    assert signoff.charge([], placed) == {} and signoff.charge(boxes, []) == {}


# ---- 6. the library rows catch one bad cell -------------------------------------------------------

def lyrdb_boxes(path):
    """(category, x0, y0, x1, y1) of every item of a KLayout report database, in um."""
    import klayout.db  # noqa: F401 - binds the geometry types the report's values use
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(path))
    out = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name().strip("'")
        for v in item.each_value():
            shape = (v.edge_pair() if v.is_edge_pair() else v.polygon() if v.is_polygon()
                     else v.box() if v.is_box() else v.edge() if v.is_edge() else None)
            assert shape is not None, f"{path}: item of {cat} has no geometry"
            b = shape.bbox()
            out.append((cat, b.left, b.bottom, b.right, b.top))
    return out


def test_library_rows_catch_one_bad_cell(tmp_path):
    need_tools("magic", "klayout")
    bad_cell = "racmp__or4_1"
    src = sorted(GDS_DIR.glob("*.gds"))
    assert src, f"no GDS in {GDS_DIR}"
    cells = [p.stem for p in src]
    assert bad_cell in cells
    libs = {}
    for variant in ("bad", "clean"):
        d = tmp_path / variant / "lib"
        d.mkdir(parents=True)
        for p in src:
            shutil.copy(p, d)
        libs[variant] = d
    lib = gdstk.read_gds(str(libs["bad"] / f"{bad_cell}.gds"))
    cell = _cell(lib, bad_cell)
    w = round(bbox(cell.get_polygons(layer=OUR_BOUNDARY[0], datatype=OUR_BOUNDARY[1]))[2], 3)
    old = [p for p in cell.polygons if (p.layer, p.datatype) == LVTN]
    assert old
    for p in old:
        cell.remove(p)
    # the layout before the edge profile: lvtn over the whole outline
    cell.add(gdstk.rectangle((0, 0), (w, ROW_H), layer=LVTN[0], datatype=LVTN[1]))
    lib.write_gds(str(libs["bad"] / f"{bad_cell}.gds"))

    with ThreadPoolExecutor(2) as pool:
        runs = {v: pool.submit(signoff.library_rows, libs[v], cells, tmp_path / v / "work") for v in libs}
        res = {v: f.result() for v, f in runs.items()}

    clean = res["clean"]
    assert clean["ok"], json.dumps(clean["checks"], indent=1)
    for name in ("magic_drc", "klayout_drc", "vt_drc"):
        assert clean["checks"][name]["count"] == 0, (name, clean["checks"][name])
    assert clean["cells"] == sorted(cells)

    bad = res["bad"]
    written = json.loads((tmp_path / "bad" / "work" / "library_rows.json").read_text())
    assert written["ok"] is False and bad["ok"] is False
    checks = bad["checks"]
    for name in ("fixtures", "magic_drc", "klayout_drc", "vt_drc"):
        assert "error" not in checks[name], (name, checks[name])
    kl_rules = checks["klayout_drc"]["rules"]
    lvtn_kl = [r for r in kl_rules if r.startswith(("lvtn.1a", "lvtn.2"))]
    assert lvtn_kl or checks["vt_drc"]["count"] > 0, json.dumps(checks, indent=1)
    # which cells the errors are charged to: Magic and lvtn.9 charge their boxes; KLayout's boxes are
    # read back from its report and charged to the same placement
    charged = {}
    for name in ("magic_drc", "vt_drc"):
        for c, rules in checks[name]["by_cell"].items():
            charged.setdefault(c, []).extend(rules)
    reports = sorted((tmp_path / "bad" / "work" / "library_rows" / "klayout").glob("*.lyrdb"))
    assert len(reports) == 1, reports
    kl_boxes = lyrdb_boxes(reports[0])
    assert len(kl_boxes) == checks["klayout_drc"]["count"]
    _, _, placed = fixtures.build_library_rows(libs["bad"], cells, tmp_path / "placement")
    for c, rules in signoff.charge(kl_boxes, placed).items():
        charged.setdefault(c, []).extend(rules)
    assert bad_cell in charged, charged
    # the product charges KLayout's boxes too, to the same cell
    if checks["klayout_drc"]["count"]:
        assert bad_cell in checks["klayout_drc"]["by_cell"] and not checks["klayout_drc"]["uncharged"]
    # every error box touches the damaged cell
    for box in kl_boxes:
        assert bad_cell in signoff.charge([box], placed), box

    # the row orders: one fixed-seed shuffle per row
    orders = fixtures.library_order(cells)
    assert orders == fixtures.library_order(cells)
    assert orders == fixtures.library_order(list(reversed(cells)))
    assert len(orders) > 1
    for row in orders:
        assert sorted(row) == sorted(cells)
    assert len({tuple(r) for r in orders}) == len(orders), "two library rows share one order"


# ---- 7. the session's sign-off results hold the new fixtures --------------------------------------

def test_signoff_json_has_new_fixtures(signoff_results):
    cells = {n: r for n, r in signoff_results.items() if n != "library_rows"}
    missing = sorted(set(CELLS) - set(cells))
    assert not missing, f"no build/signoff/<cell>.json for {missing}"
    for name, res in sorted(cells.items()):
        for check in ("magic_drc_kit_rows", "klayout_drc_kit_rows", "vt_drc_kit_rows", "vt_drc_array"):
            assert check in res["checks"], (name, check, sorted(res["checks"]))
            c = res["checks"][check]
            assert c.get("count") == 0, (name, check, c)
    rows = signoff_results.get("library_rows")
    assert rows is not None, "no build/signoff/library_rows.json"
    assert rows["ok"] is True, json.dumps(rows["checks"], indent=1)
    assert rows["cells"] == sorted(CELLS)


# ---- 8. a kit cell that is not in the kit ---------------------------------------------------------

def test_kit_rows_bad_kit_name(monkeypatch, tmp_path):
    need_tools("magic", "klayout", "netgen")
    monkeypatch.setattr(fixtures, "KIT_ROW_CELLS", ("sky130_fd_sc_hd__nokit",))
    cell = "racmp__inv_1"
    res = signoff.signoff_cell(cell, GDS_DIR, SCHEM_DIR, tmp_path / "work", tmp_path / "ext")
    fx = res["checks"]["fixtures"]
    assert fx["ok"] is False and "nokit" in fx["error"], fx
    assert res["ok"] is False
    written = json.loads((tmp_path / "work" / f"{cell}.json").read_text())
    assert written["ok"] is False and "nokit" in written["checks"]["fixtures"]["error"]
    assert any("fixtures" in line and "nokit" in line for line in signoff.failure_lines(res))


# ---- 9. the edge profile at its limits on each side ---------------------------------------------

def move_lvtn_edge(cell, axis, old, new):
    """Move every vertex of the cell's lvtn (125/44) whose x (axis 0) or y (axis 1) is `old` to `new`."""
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == LVTN]
    moved = 0
    for p in polys:
        pts = p.points.copy()
        hit = abs(pts[:, axis] - old) < EPS
        moved += int(hit.sum())
        pts[hit, axis] = new
        cell.remove(p)
        cell.add(gdstk.Polygon(pts, layer=LVTN[0], datatype=LVTN[1]))
    assert moved, f"no lvtn vertex at {'xy'[axis]}={old}"


def damaged_copy(tmp_path, variant, cell_name, axis, old, new, cells=None):
    """A folder with our tap, the cell (or all of `cells`) and the damaged copy of cell_name."""
    d = tmp_path / variant
    d.mkdir()
    for n in set(cells or []) | {fixtures.TAP}:
        shutil.copy(GDS_DIR / f"{n}.gds", d)
    lib = gdstk.read_gds(str(GDS_DIR / f"{cell_name}.gds"))
    move_lvtn_edge(_cell(lib, cell_name), axis, old, new)
    lib.write_gds(str(d / f"{cell_name}.gds"))
    return d


def test_profile_side_and_top_past_the_limit(tmp_path):
    """lvtn.9 of the rule table (lvtn to hvtp 0.38 um, no overlap): the cell's lvtn 0.005 um past
    0.38 from a kit cell's hvtp beside it (the array: a kit inverter abuts the row's last cell) and
    across VPWR (the kit rows) is caught; the clean cell, at 0.38 on both, passes."""
    cell = "racmp__inv_1"
    w = round(bbox(_cell(gdstk.read_gds(str(GDS_DIR / f"{cell}.gds")), cell)
                   .get_polygons(layer=OUR_BOUNDARY[0], datatype=OUR_BOUNDARY[1]))[2], 3)
    kit_hvtp_top = ROW_H                     # kit hvtp reaches its VPWR edge (test_kit_facts)
    cases = {
        "clean": (None, fixtures.build_array, False),
        "clean_rows": (None, fixtures.build_kit_rows, False),
        "side_past": ((0, round(w - 0.38, 3), round(w - 0.375, 3)), fixtures.build_array, True),
        "top_past": ((1, round(kit_hvtp_top - 0.38, 3), round(kit_hvtp_top - 0.375, 3)),
                     fixtures.build_kit_rows, True),
    }
    for variant, (damage, build, bad) in cases.items():
        if damage is None:
            d = tmp_path / variant
            d.mkdir()
            for n in (cell, fixtures.TAP):
                shutil.copy(GDS_DIR / f"{n}.gds", d)
        else:
            d = damaged_copy(tmp_path, variant, cell, *damage)
        path, top = build(d, cell, tmp_path / f"work_{variant}")
        count, rules, _ = drc.vt_layer_check(path, top, tmp_path / f"work_{variant}" / "vt")
        assert (count > 0) == bad, (variant, count, rules)


def test_profile_vgnd_past_the_limit(tmp_path):
    """lvtn.2 (0.38 um) across a shared VGND rail: our lvtn stops 0.19 above VGND in every cell, so
    two mirrored rows' lvtn are 0.38 apart. One cell's lvtn moved to 0.185 above VGND is caught in
    the library rows by the kit's KLayout deck and charged to that cell (the clean rows pass:
    test_library_rows_catch_one_bad_cell)."""
    bad_cell = "racmp__or4_1"
    cells = [p.stem for p in sorted(GDS_DIR.glob("*.gds"))]
    d = damaged_copy(tmp_path, "vgnd_past", bad_cell, 1, 0.19, 0.185, cells)
    res = signoff.library_rows(d, cells, tmp_path / "work")
    kl = res["checks"]["klayout_drc"]
    assert not res["ok"] and kl["count"] > 0, json.dumps(res["checks"], indent=1)
    assert any(r.startswith("lvtn.2") for r in kl["rules"]), kl["rules"]
    assert bad_cell in kl["by_cell"] and not kl["uncharged"], kl
    # every KLayout error touches the damaged cell (read back from the report independently)
    reports = sorted((tmp_path / "work" / "library_rows" / "klayout").glob("*.lyrdb"))
    _, _, placed = fixtures.build_library_rows(d, cells, tmp_path / "placement")
    for box in lyrdb_boxes(reports[0]):
        assert bad_cell in signoff.charge([box], placed), box


# ---- 10. missing or garbled inputs of the library rows are failures --------------------------------

def test_library_rows_missing_and_garbled_input(tmp_path):
    d = tmp_path / "lib"
    d.mkdir()
    for n in (fixtures.TAP, "racmp__inv_1"):
        shutil.copy(GDS_DIR / f"{n}.gds", d)
    res = signoff.library_rows(d, ["racmp__inv_1", "racmp__nosuch_1"], tmp_path / "work")
    assert res["ok"] is False and "racmp__nosuch_1" in res["checks"]["fixtures"]["error"], res
    assert set(res["checks"]) == {"fixtures"}          # no check ran on a placement never built
    (d / "racmp__inv_1.gds").write_bytes(b"not a GDS stream")
    res = signoff.library_rows(d, ["racmp__inv_1"], tmp_path / "work2")
    assert res["ok"] is False and "error" in res["checks"]["fixtures"], res
    assert json.loads((tmp_path / "work2" / "library_rows.json").read_text())["ok"] is False


def test_report_library_columns():
    from racmp import report
    assert report.library_text("racmp__inv_1", None) == ("not run", False)
    assert report.library_failures(None) == ["library rows: not run (no build/signoff/library_rows.json)"]
    ok = {"cells": ["racmp__inv_1", "racmp__or4_1"], "checks": {
        "fixtures": {"ok": True},
        "magic_drc": {"ok": True, "count": 0, "by_cell": {}, "uncharged": []},
        "klayout_drc": {"ok": False, "count": 2, "by_cell": {"racmp__or4_1": ["lvtn.2", "lvtn.2"]},
                        "uncharged": []},
        "vt_drc": {"ok": False, "count": 1, "by_cell": {}, "uncharged": [("lvtn.9", 0, 0, 1, 1)]}}}
    assert report.library_text("racmp__inv_1", ok) == ("0 / 0 / 0", True)
    assert report.library_text("racmp__or4_1", ok) == ("0 / 2 / 0", False)
    assert report.library_text("racmp__buf_1", ok) == ("not run", False)     # not in the rows
    assert report.library_failures(ok) == ["library rows vt_drc: 1 errors on no cell"]
    del ok["checks"]["vt_drc"]
    assert report.library_text("racmp__inv_1", ok) == ("not run", False)
    assert report.library_failures(ok) == ["library rows vt_drc: not run"]
