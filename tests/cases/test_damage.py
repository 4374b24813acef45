"""Damaged copies of built cells, made at test time, must be caught by the sign-off that passes the
clean copy in the same run (racmp.verify.signoff.signoff_cell, the code behind `make check`)."""
import shutil
from concurrent.futures import ProcessPoolExecutor

import gdstk
import pytest

from racmp.verify.signoff import signoff_cell

from conftest import ROOT

POLY, LICON, DIFF = (66, 20), (66, 44), (65, 20)


def _on(layer, p):
    return (p.layer, p.datatype) == layer


def _centre(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def _inside(pt, p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0 - 1e-6 <= pt[0] <= x1 + 1e-6 and y0 - 1e-6 <= pt[1] <= y1 + 1e-6


def remove_gate_contact(cell):
    """Delete the only licon on the input's poly (a licon over poly and over no diffusion)."""
    polys = cell.polygons
    gate_cuts = [p for p in polys if _on(LICON, p)
                 and any(_on(POLY, q) and _inside(_centre(p), q) for q in polys)
                 and not any(_on(DIFF, q) and _inside(_centre(p), q) for q in polys)]
    assert len(gate_cuts) == 1, f"expected one gate contact, found {len(gate_cuts)}"
    cell.remove(gate_cuts[0])


def poly_finger_too_close(cell, rule=0.21, under=0.05):
    """Move the second poly finger towards the first until their spacing is `under` below poly.2."""
    fingers = {}
    for p in cell.polygons:
        if _on(POLY, p):
            fingers.setdefault(round(_centre(p)[0], 3), []).append(p)
    xs = sorted(fingers)
    assert len(xs) >= 2
    (a0, _), (a1, _) = fingers[xs[0]][0].bounding_box()
    (b0, _), _ = fingers[xs[1]][0].bounding_box()
    shift = (b0 - a1) - (rule - under)
    for p in fingers[xs[1]]:
        p.translate(-shift, 0)


def damaged_copy(tmp, name, damage):
    lib = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds"))
    cell = next(c for c in lib.cells if c.name == name)
    if damage:
        damage(cell)
    d = tmp / (damage.__name__ if damage else "clean")
    d.mkdir()
    lib.write_gds(str(d / f"{name}.gds"))
    if (ROOT / "build/gds/racmp__tap_1.gds").exists():
        shutil.copy(ROOT / "build/gds/racmp__tap_1.gds", d)
    return d


def _signoff(args):
    name, gds_dir, work = args
    return signoff_cell(name, str(gds_dir), str(ROOT / "schematics"), str(work / "work"), str(work / "ext"))


@pytest.mark.parametrize("name,damage,caught_by", [
    ("racmp__inv_1", remove_gate_contact, ["lvs"]),
    ("racmp__inv_2", poly_finger_too_close, ["magic_drc_row", "klayout_drc_row", "klayout_drc_cell"]),
])
def test_damage_caught(flow, tmp_path, name, damage, caught_by):
    clean = damaged_copy(tmp_path, name, None)
    bad = damaged_copy(tmp_path, name, damage)
    with ProcessPoolExecutor(2) as ex:
        ok_res, bad_res = ex.map(_signoff, [(name, clean, tmp_path / "c"), (name, bad, tmp_path / "b")])
    assert ok_res["ok"], ok_res["checks"]
    assert not bad_res["ok"]
    for check in caught_by:
        assert not bad_res["checks"][check]["ok"], f"{check} missed {damage.__name__}"
    if damage is poly_finger_too_close:
        assert any("poly.2" in r for r in bad_res["checks"]["magic_drc_row"]["rules"])
        assert any("poly.2" in r for r in bad_res["checks"]["klayout_drc_row"]["rules"])
