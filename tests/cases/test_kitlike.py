"""Kit-likeness (REQUIREMENTS.md: "a KLayout XOR of diffusion, poly and first metal finds no cell
equal to a kit cell").

This file runs that XOR itself, with klayout.db and nothing from racmp.verify.kitlike, on the
requirement's three layers (diff 65/20, poly 66/20, met1 68/20) of every built cell against every
sky130_fd_sc_hd cell of $PDK_ROOT whose boundary (prBoundary 235/4, else areaid.standardc 81/4) has
the same size, both moved to their boundary's lower-left corner, and:
  * fails when reports/kitlike.md states another result (count, equal cells, their kit partners);
  * compares the result with ../shared/cases/c-kit-xor/expected.txt;
  * measures the requirement per cell: racmp__fill_* and racmp__tap_* are equal to the kit's fill and
    tap cells on these layers (no device, rails fixed by abutment), a strict xfail and UNMET.md U19.
Damaged copies: a report stating 0 or omitting a cell or a partner, a cell GDS made equal to a kit
cell on the three layers, a kit copy just past equality on one layer, a missing or garbled kit or
cell GDS, and a patched copy of the checker that adds li1 and tap to the equality again.
"""
import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from racmp.cells import CELLS
from racmp.referee import mdread
from racmp.verify import kitlike

from conftest import ROOT

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}   # the requirement's three layers
TAP, LI1 = (65, 44), (67, 20)
BOUNDARY = ((235, 4), (81, 4))
KIT = "sky130_fd_sc_hd__"
CASE = ROOT.parent / "shared/cases/c-kit-xor"
NO_DEVICE = ("racmp__fill_1 and _2, racmp__tap_1 and _2 have no device (no diff, no poly) and their "
             "met1 is the two rails, fixed by abutment: on diff, poly and met1 they equal the kit's "
             "fill and tap cells of their width (UNMET.md U19)")


# --------------------------------------------------------------------------- the XOR, done here

def _kit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit GDS cannot be found"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    assert path.is_file(), f"kit GDS {path}: no such file"
    return path


def _read(path) -> kdb.Layout:
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise AssertionError(f"{path}: not a readable GDS: {e}") from None
    assert abs(ly.dbu - 0.001) < 1e-12, f"{path}: database unit {ly.dbu} um, this test reads 0.001 um"
    return ly


def _cut(ly, cell, path):
    """(boundary (w, h) in nm, {layer: merged Region moved to the boundary's lower-left corner})."""
    for ln, dt in BOUNDARY:
        idx = ly.find_layer(ln, dt)
        box = kdb.Region(cell.begin_shapes_rec(idx)).bbox() if idx is not None else kdb.Box()
        if not box.empty():
            break
    else:
        raise AssertionError(f"{path}: {cell.name} has no boundary (235/4 or 81/4)")
    out = {}
    for k, (ln, dt) in {**LAYERS, "tap": TAP, "li1": LI1}.items():
        idx = ly.find_layer(ln, dt)
        r = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        out[k] = r.merged().moved(-box.left, -box.bottom)
    return (box.width(), box.height()), out


@functools.lru_cache(maxsize=4)
def _kit(path: str):
    ly = _read(path)
    by_size = {}
    for c in ly.each_cell():
        if c.name.startswith(KIT):
            size, regs = _cut(ly, c, path)
            by_size.setdefault(size, []).append((c.name, regs))
    assert by_size, f"{path}: no {KIT}* cell"
    return by_size


def _area(a, b) -> float:
    return (a ^ b).area() * 1e-6


def xor_cells(paths, kit_path) -> dict:
    """{cell: {"partners": kit cells with an empty XOR on the three layers, "least": (XOR um2, kit
    cell) over the others, "tap": {kit cell: tap XOR um2}, "regs": its layers}} of the GDS files
    <cell>.gds."""
    kit = _kit(str(kit_path))
    out = {}
    for p in paths:
        p = Path(p)
        ly = _read(p)
        assert ly.has_cell(p.stem), f"{p}: no cell named {p.stem}"
        size, mine = _cut(ly, ly.cell(p.stem), p)
        partners, least, tap = [], None, {}
        for kname, theirs in kit.get(size, []):
            a = sum(_area(mine[k], theirs[k]) for k in LAYERS)
            if all((mine[k] ^ theirs[k]).is_empty() for k in LAYERS):
                partners.append(kname)
                tap[kname] = _area(mine["tap"], theirs["tap"])
            elif least is None or a < least[0]:
                least = (a, kname)
        out[p.stem] = {"partners": sorted(partners), "least": least, "tap": tap, "regs": mine}
    return out


@pytest.fixture(scope="module")
def built(flow):
    paths = sorted((ROOT / "build/gds").glob("*.gds"))
    assert {p.stem for p in paths} == set(CELLS), "build/gds does not hold every registered cell"
    return paths


@pytest.fixture(scope="module")
def truth(built):
    return xor_cells(built, _kit_path())


# --------------------------------------------------------------------------- the report, as read here

def stated(path):
    """(count, of, {cell: [kit partners]}, {cell: per-cell 'equal?' of the requirement's check}) as
    the report states the requirement's check; a ReportError names what is missing."""
    rep = mdread.read(path)
    sec = rep.section(r"The requirement's check: diff 65/20, poly 66/20, met1 68/20")
    m = re.search(r"^Cells equal to a kit cell on diff, poly and met1: (\d+) of (\d+)", sec.text, re.M)
    if not m:
        raise mdread.ReportError(f"{path}: the requirement's check states no count of equal cells")
    partners = {}
    if sec.tables():
        tab = sec.table(("cell", "equal on diff, poly, met1 to"))
        for r in tab.rows:
            partners[r["cell"]] = sorted(x.strip() for x in r["equal on diff, poly, met1 to"].split(","))
    per = rep.section("Per cell").table(("cell", "equal?"))
    col = per.head.index("equal?")          # the first 'equal?' is the requirement's check
    flags = {r["cell"]: r[col] for r in per.rows}
    return int(m.group(1)), int(m.group(2)), partners, flags


def disagreements(path, truth) -> list:
    """Where the report's stated result of the requirement's check differs from `truth`."""
    count, of, partners, flags = stated(path)
    want = {c: t["partners"] for c, t in truth.items() if t["partners"]}
    bad = []
    if count != len(want):
        bad.append(f"states {count} equal cells, the XOR finds {len(want)} ({', '.join(sorted(want))})")
    if of != len(truth):
        bad.append(f"states {of} cells checked, there are {len(truth)}")
    for c in sorted(set(want) | set(partners)):
        if partners.get(c) != want.get(c):
            bad.append(f"{c}: states equal to {partners.get(c)}, the XOR finds {want.get(c)}")
    for c in sorted(truth):
        flag = flags.get(c)
        if flag is None or flag.startswith("EQUAL") != (c in want):
            bad.append(f"{c}: per-cell 'equal?' is {flag!r}, the XOR finds {want.get(c) or 'no equal kit cell'}")
    return bad


# --------------------------------------------------------------------------- the committed report

def test_report_states_the_requirements_xor(truth):
    bad = disagreements(ROOT / "reports/kitlike.md", truth)
    assert not bad, "reports/kitlike.md disagrees with the XOR on diff, poly, met1:\n" + "\n".join(bad)


def test_report_is_current(built):
    text, equal, result = kitlike.run(str(ROOT / "build/gds"), str(_kit_path()))
    assert (ROOT / "reports/kitlike.md").read_text() == text, "reports/kitlike.md is not current: run make kitlike"
    assert not [n for n in result if result[n].wide_equal], "a cell equals a kit cell on all five layers"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_requirement_no_cell_equal_to_a_kit_cell(truth, request, name):
    if CELLS[name].kind in ("tap", "fill"):
        request.applymarker(pytest.mark.xfail(strict=True, reason=NO_DEVICE))
    assert truth[name]["partners"] == [], f"{name} is equal on diff, poly, met1 to {truth[name]['partners']}"


UNMET_FIGURE = "KLayout XOR of diffusion, poly and first metal"


def unmet_rows(path) -> list:
    """The rows of UNMET.md whose figure is the requirement's kit XOR (each as its whole line)."""
    return [ln for ln in Path(path).read_text().splitlines()
            if ln.startswith("|") and [c.strip() for c in ln.strip("|").split("|")][1:2] and
            [c.strip() for c in ln.strip("|").split("|")][1].startswith(UNMET_FIGURE)]


def unmet_misses(path, truth) -> list:
    """What UNMET.md gets wrong about the kit XOR: an equal cell not named in its one row, a row
    while no cell is equal, a row naming a cell that is not equal, or no row naming the test."""
    rows = unmet_rows(path)
    equal = sorted(c for c, t in truth.items() if t["partners"])
    if not equal:
        return [f"{path}: a '{UNMET_FIGURE}' row while no cell is equal (the figure is met)"] if rows else []
    if len(rows) != 1:
        return [f"{path}: {len(rows)} rows for '{UNMET_FIGURE}', want one naming {equal}"]
    named = set(re.findall(r"racmp__\w+", rows[0]))
    bad = [f"{path}: equal cell {c} not named in its row" for c in equal if c not in named]
    bad += [f"{path}: {c} named, but not equal" for c in sorted(named - set(equal))]
    if "tests/cases/test_kitlike.py" not in rows[0]:
        bad.append(f"{path}: the row does not name tests/cases/test_kitlike.py")
    return bad


def test_unmet_lists_the_equal_cells(truth, tmp_path):
    """The requirement's miss is one row of UNMET.md that names every equal cell (and no other)."""
    assert not unmet_misses(ROOT / "UNMET.md", truth)
    text = (ROOT / "UNMET.md").read_text()
    row = unmet_rows(ROOT / "UNMET.md")[0]
    for damaged in (text.replace(row + "\n", ""), text.replace("racmp__tap_2", "racmp__tap_9")):
        (tmp_path / "UNMET.md").write_text(damaged)
        assert unmet_misses(tmp_path / "UNMET.md", truth)


# --------------------------------------------------------------------------- the case c-kit-xor

def read_expected(path):
    """({cell: (listed kit partners, 'and every other' clause?, tap XOR um2 or None, line)},
    (least XOR um2, cell) of the '# every other cell' line or None)."""
    rows, least = {}, None
    for i, ln in enumerate(path.read_text().splitlines(), 1):
        s = ln.strip()
        if not s:
            continue
        if s.startswith("#"):
            m = re.search(r"smallest diff\+poly\+met1 XOR ([0-9.]+) um2, (racmp__\w+)", s)
            if m:
                least = (float(m.group(1)), m.group(2))
            continue
        m = re.match(r"(racmp__\w+)\s+(.+)$", s)
        assert m, f"{path} line {i}: not '<cell> <kit cells> [tap XOR]': {s!r}"
        rest, tap = m.group(2), None
        mt = re.search(r"\s([0-9]+\.[0-9]+)$", rest)
        if mt:
            tap, rest = float(mt.group(1)), rest[:mt.start()]
        listed = [KIT + n.strip() for n in rest.split("(")[0].split(",") if n.strip()]
        assert listed, f"{path} line {i}: no kit cell named"
        rows[m.group(1)] = (listed, "(and every other" in rest, tap, i)
    return rows, least


def test_case_c_kit_xor(truth):
    exp = CASE / "expected.txt"
    assert exp.is_file(), f"case c-kit-xor missing: {exp} (CI clones the repo beside shared/)"
    rows, least = read_expected(exp)
    found = {c for c, t in truth.items() if t["partners"]}
    assert found == set(rows), f"equal on diff, poly, met1: the XOR finds {sorted(found)}, {exp} lists {sorted(rows)}"
    kit = dict(kv for v in _kit(str(_kit_path())).values() for kv in v)
    for c, (listed, others, tap, line) in rows.items():
        got = truth[c]["partners"]
        assert set(listed) <= set(got), f"{exp} line {line}: {c} equal to {listed}, the XOR finds {got}"
        if others:
            for k in set(got) - set(listed):
                assert kit[k]["diff"].is_empty() and kit[k]["poly"].is_empty(), f"{c}: {k} has diff or poly"
        if tap is not None:
            a = _area(truth[c]["regs"]["tap"], kit[listed[0]]["tap"])
            assert abs(a - tap) <= 0.0005, f"{exp} line {line}: {c} tap XOR with {listed[0]} {a:.3f} um2, listed {tap}"
    # the report names the same cells and kit partners (listed ones among them)
    _, _, partners, _ = stated(ROOT / "reports/kitlike.md")
    for c, (listed, *_rest) in rows.items():
        assert set(listed) <= set(partners.get(c, [])), f"reports/kitlike.md: {c} not stated equal to {listed}"
    if least is not None:
        rest = [(t["least"][0], c) for c, t in truth.items() if not t["partners"] and t["least"]]
        a, c = min(rest)
        assert (c, round(a, 2)) == (least[1], least[0]), f"least XOR of the others: {c} {a:.3f} um2, {exp}: {least}"


# --------------------------------------------------------------------------- damaged report copies

def _copy(tmp_path, text, name="kitlike.md"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_report_copy_stating_zero_fails(truth, tmp_path):
    text = (ROOT / "reports/kitlike.md").read_text()
    assert not disagreements(_copy(tmp_path, text), truth)
    # the old answer: 0 equal, no table, every row 'no'
    zero = re.sub(r"(Cells equal to a kit cell on diff, poly and met1: )\d+ of (\d+).*", r"\g<1>0 of \2: met.", text)
    zero = re.sub(r"\| cell \| equal on diff, poly, met1 to \| why \|\n\|---\|---\|---\|\n(\|.*\n)+", "", zero)
    zero = re.sub(r"EQUAL \(\d+\)", "no", zero)
    assert "0 of" in zero and "equal on diff, poly, met1 to" not in zero
    bad = disagreements(_copy(tmp_path, zero, "zero.md"), truth)
    assert any("states 0 equal cells" in b for b in bad), bad
    # the count alone stated 0
    count = re.sub(r"(Cells equal to a kit cell on diff, poly and met1: )\d+", r"\g<1>0", text)
    assert disagreements(_copy(tmp_path, count, "count.md"), truth)
    # one cell's row left out of the table
    row = re.search(r"^\| racmp__tap_2 \| sky130.*\n", text, re.M)
    assert row, "no racmp__tap_2 row in the equal table"
    omit = text.replace(row.group(0), "")
    assert any("racmp__tap_2" in b for b in disagreements(_copy(tmp_path, omit, "omit.md"), truth))
    # one kit partner left out
    partner = text.replace("| racmp__fill_2 | sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__tap_2 |",
                           "| racmp__fill_2 | sky130_fd_sc_hd__fill_2 |")
    assert partner != text
    assert any("racmp__fill_2" in b for b in disagreements(_copy(tmp_path, partner, "partner.md"), truth))
    # one per-cell flag turned to 'no'
    flag = re.sub(r"(\| racmp__tap_1 \|.*?)EQUAL \(\d+\)", r"\1no", text, count=1)
    assert any("racmp__tap_1" in b for b in disagreements(_copy(tmp_path, flag, "flag.md"), truth))
    # the requirement's section gone: an error, never a pass
    gone = text.replace("## The requirement's check", "## A check")
    with pytest.raises(mdread.ReportError, match="no section"):
        disagreements(_copy(tmp_path, gone, "gone.md"), truth)


# --------------------------------------------------------------------------- damaged GDS copies

def _build(tmp_path, cells) -> Path:
    out = tmp_path / "gds"
    p = subprocess.run([sys.executable, "-m", "racmp.build", "gds", "--out", str(out), "--cells", ",".join(cells)],
                       cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert p.returncode == 0, p.stderr
    return out


def _layer_shapes_into(dst_ly, dst_cell, src_ly, src_cell, dx, dy, layers):
    """Replace dst_cell's shapes on `layers` by src_cell's (flattened), moved by (dx, dy)."""
    for ln, dt in layers:
        di = dst_ly.layer(ln, dt)
        dst_cell.shapes(di).clear()
        si = src_ly.find_layer(ln, dt)
        if si is not None:
            dst_cell.shapes(di).insert(kdb.Region(src_cell.begin_shapes_rec(si)).moved(dx, dy))


def test_cell_made_equal_to_a_kit_cell_is_caught(tmp_path):
    """Our inv_1 with its diff, poly and met1 swapped for a same-size kit cell's (its li1, tap and
    the rest left ours): the XOR here and the checker both find it, and the report must say so."""
    d = _build(tmp_path, ["racmp__inv_1", "racmp__fill_1"])
    path = d / "racmp__inv_1.gds"
    ly = _read(path)
    cell = ly.cell("racmp__inv_1")
    size, _ = _cut(ly, cell, path)
    kit_path = _kit_path()
    kit = [(n, r) for n, r in _kit(str(kit_path))[size] if not r["diff"].is_empty()]
    assert kit, "no kit cell with diffusion of inv_1's size"
    kname = kit[0][0]
    kly = _read(kit_path)
    kb = kdb.Region(kly.cell(kname).begin_shapes_rec(kly.find_layer(81, 4))).bbox()
    ob = kdb.Region(cell.begin_shapes_rec(ly.find_layer(235, 4))).bbox()
    _layer_shapes_into(ly, cell, kly, kly.cell(kname), ob.left - kb.left, ob.bottom - kb.bottom, LAYERS.values())
    ly.write(str(path))
    t = xor_cells(sorted(d.glob("*.gds")), kit_path)
    assert kname in t["racmp__inv_1"]["partners"]
    text, equal, result = kitlike.run(str(d), str(kit_path))
    assert equal == ["racmp__fill_1", "racmp__inv_1"] and kname in result["racmp__inv_1"].equal
    assert result["racmp__inv_1"].cell.why_equal() == kitlike.WHY_COPY
    assert result["racmp__fill_1"].cell.why_equal() == kitlike.WHY_RAILS
    assert not result["racmp__inv_1"].wide_equal     # li1 is ours: the wider check alone misses it
    rep = tmp_path / "kitlike.md"
    rep.write_text(text)
    assert not disagreements(rep, t)
    # a report of the undamaged cells (inv_1 not equal) disagrees with the damaged ones
    clean = _build(tmp_path / "clean", ["racmp__inv_1", "racmp__fill_1"])
    rep.write_text(kitlike.run(str(clean), str(kit_path))[0])
    assert any("racmp__inv_1" in b for b in disagreements(rep, t))
    assert kitlike.main(["--gds-dir", str(d), "--kit", str(kit_path), "--out", str(tmp_path / "o.md")]) == 1


def _kit_copy(tmp_path, kname, new, edit=None) -> Path:
    """A GDS of kit cell `kname` flattened and renamed `new`; edit(layout, cell) changes it."""
    kly = _read(_kit_path())
    ly = kdb.Layout()
    ly.dbu = kly.dbu
    cell = ly.create_cell(new)
    cell.copy_tree(kly.cell(kname))
    cell.flatten(True)
    if edit:
        edit(ly, cell)
    d = tmp_path / new
    d.mkdir()
    ly.write(str(d / f"{new}.gds"))
    return d


def _speck(layer):
    """An edit adding one 1 x 1 nm square on `layer` where the cell draws nothing on it."""
    def edit(ly, cell):
        idx = ly.layer(*layer)
        have = kdb.Region(cell.begin_shapes_rec(idx))
        bound = kdb.Region(cell.begin_shapes_rec(ly.layer(81, 4))).bbox()
        for x in range(bound.left + 5, bound.right, 7):
            for y in range(bound.bottom + 300, bound.top - 300, 11):
                b = kdb.Box(x, y, x + 1, y + 1)
                if (have & kdb.Region(b)).is_empty():
                    cell.shapes(idx).insert(b)
                    return
        raise AssertionError(f"no free point on {layer}")
    return edit


@pytest.mark.parametrize("edit, req_equal, wide_equal", [
    (None, True, True),                 # a renamed kit cell: equal on both checks
    (_speck(LAYERS["diff"]), False, False),   # 1 nm2 more diff alone: just past equal
    (_speck(LAYERS["poly"]), False, False),
    (_speck(LAYERS["met1"]), False, False),
    (_speck(LI1), True, False),         # li1 and tap are not the requirement's layers
    (_speck(TAP), True, False),
], ids=["renamed", "diff", "poly", "met1", "li1", "tap"])
def test_kit_copy_equal_exactly_on_the_three_layers(tmp_path, edit, req_equal, wide_equal):
    d = _kit_copy(tmp_path, "sky130_fd_sc_hd__inv_2", "racmp__inv_9", edit)
    kit_path = _kit_path()
    _, equal, result = kitlike.run(str(d), str(kit_path))
    r = result["racmp__inv_9"]
    assert ("sky130_fd_sc_hd__inv_2" in r.equal) == req_equal
    assert ("sky130_fd_sc_hd__inv_2" in r.wide_equal) == wide_equal
    assert (equal == ["racmp__inv_9"]) == req_equal
    t = xor_cells([d / "racmp__inv_9.gds"], kit_path)
    assert ("sky130_fd_sc_hd__inv_2" in t["racmp__inv_9"]["partners"]) == req_equal


def test_closest_kit_cell_in_both_orders(tmp_path):
    """The closest kit cell is the least XOR, whichever order the kit cells come in."""
    d = _kit_copy(tmp_path, "sky130_fd_sc_hd__inv_2", "racmp__inv_9", _speck(LAYERS["poly"]))
    ours = kitlike.load_ours(str(d))
    kit, _ = kitlike.load_kit(str(_kit_path()))
    pair = [k for k in kit if k.name in ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1")]
    assert len(pair) == 2 and pair[0].size == pair[1].size == ours[0].size
    for order in (pair, pair[::-1]):
        r = kitlike.compare(ours, order)["racmp__inv_9"]
        assert r.req_best[0] == "sky130_fd_sc_hd__inv_2" and abs(sum(r.req_best[1].values()) - 1e-6) < 1e-12
        assert r.wide_best[0] == "sky130_fd_sc_hd__inv_2" and r.equal == []


# --------------------------------------------------------------------------- inputs that cannot be read

def _garble(src, dst, how):
    data = Path(src).read_bytes()
    dst.write_bytes(data[:len(data) // 3] if how == "truncated" else b"\x00\x17garbled" * 64)


@pytest.mark.parametrize("how", ["missing", "truncated", "garbled"])
def test_bad_kit_gds_is_an_error(tmp_path, how, capsys):
    d = _build(tmp_path, ["racmp__fill_1"])
    bad = tmp_path / "nokit.gds"
    if how != "missing":
        _garble(_kit_path(), bad, how)
    out = tmp_path / "kitlike.md"
    assert kitlike.main(["--gds-dir", str(d), "--kit", str(bad), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert str(bad) in err and "kit GDS" in err, err
    assert not out.exists() and not Path(str(out) + ".tmp").exists()


@pytest.mark.parametrize("how", ["truncated", "garbled", "no such cell", "no boundary", "empty dir"])
def test_bad_cell_gds_is_an_error(tmp_path, how, capsys):
    d = _build(tmp_path, ["racmp__fill_1", "racmp__inv_1"])
    bad = d / "racmp__inv_1.gds"
    if how in ("truncated", "garbled"):
        _garble(bad, bad, how)
    elif how == "no such cell":
        bad.rename(d / "racmp__inv_7.gds")
        bad = d / "racmp__inv_7.gds"
    elif how == "no boundary":
        ly = _read(bad)
        for ln, dt in BOUNDARY:
            ly.cell("racmp__inv_1").shapes(ly.layer(ln, dt)).clear()
        ly.write(str(bad))
    else:
        for p in d.glob("*.gds"):
            p.unlink()
        bad = d
    out = tmp_path / "kitlike.md"
    assert kitlike.main(["--gds-dir", str(d), "--kit", str(_kit_path()), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert str(bad) in err, err
    assert not out.exists()


def test_no_pdk_root_is_an_error(tmp_path, monkeypatch, capsys):
    d = _build(tmp_path, ["racmp__fill_1"])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kitlike.main(["--gds-dir", str(d), "--out", str(tmp_path / "k.md")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# --------------------------------------------------------------------------- a planted bug in a copy

PLANTED = '''# DELIBERATE TEST BUG (tests/cases/test_kitlike.py): judges equality on diff, tap, poly, li1
# and met1 (the check before issue 35), not on the requirement's diff, poly and met1.
'''


def test_checker_judging_more_layers_is_caught(built, tmp_path):
    """A copy of the checker patched to judge equality on all five layers states 0 equal cells;
    the XOR here on the requirement's three layers catches its report."""
    src = Path(kitlike.__file__).read_text()
    old = "            if all(x[n][0] for n in REQ_LAYERS):\n"
    assert src.count(old) == 1, "the patch no longer applies to racmp/verify/kitlike.py"
    copy = tmp_path / "kitlike_planted.py"
    copy.write_text(PLANTED + src.replace(old, "            if all(x[n][0] for n in WIDE_LAYERS):\n"))
    out = tmp_path / "kitlike.md"
    p = subprocess.run([sys.executable, str(copy), "--gds-dir", str(ROOT / "build/gds"), "--kit", str(_kit_path()),
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 0 and out.exists(), p.stderr
    t = xor_cells(built, _kit_path())
    bad = disagreements(out, t)
    assert any("states 0 equal cells" in b for b in bad), bad
