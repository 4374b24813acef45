"""Every registered cell: built, on the template, DRC/LVS clean, and its extracted netlist right."""
import gdstk
import pytest

from racmp.cells import CELLS
from racmp.tech import CELL_HEIGHT, SITE_WIDTH
from racmp.verify.fixtures import cell_width
from racmp.verify.signoff import failure_lines

from conftest import ROOT

NAMES = sorted(CELLS)
FUNC = [n for n in NAMES if CELLS[n].kind in ("logic", "tie")]


@pytest.mark.parametrize("name", NAMES)
def test_template(flow, name):
    lib = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds"))
    cell = next(c for c in lib.cells if c.name == name)
    (x0, y0), (x1, y1) = cell.get_polygons(layer=235, datatype=4)[0].bounding_box()
    assert (x0, y0) == (0, 0) and abs(y1 - CELL_HEIGHT) < 1e-6
    w = cell_width(cell)
    assert abs(round(w / SITE_WIDTH) * SITE_WIDTH - w) < 1e-6, f"{name}: width {w} not a multiple of 0.46"
    rails = [p.bounding_box() for p in cell.get_polygons(layer=68, datatype=20)
             if abs(p.bounding_box()[1][0] - p.bounding_box()[0][0] - w) < 1e-6]
    assert sorted(round(b[1][1] - b[0][1], 3) for b in rails) == [0.48, 0.48]
    assert cell.get_polygons(layer=81, datatype=4)
    pins = {lb.text for lb in cell.labels if (lb.layer, lb.texttype) == (67, 5)}
    assert pins == set(CELLS[name].inputs) | set(CELLS[name].outputs)


@pytest.mark.parametrize("name", NAMES)
def test_signoff(signoff_results, name):
    res = signoff_results.get(name)
    assert res is not None, f"{name}: no sign-off result"
    assert res["ok"], "\n".join(failure_lines(res))
    if CELLS[name].kind in ("tap", "fill"):
        assert res["checks"]["devices"]["extracted"] == 0
    else:
        assert res["checks"]["lvs"]["ok"]


TIE_05_WHY = ("an lvt device at |Vgs| = 0.5 V carries ~0.29 uA/um (nfet, tt) in saturation: a 1 uA load "
              "cannot be held within 1% (5 mV) of the rail at 0.5 V by a tie cell of row size")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("vdd", ["1.8", "0.5"])
@pytest.mark.parametrize("name", FUNC)
def test_extracted_truth_table(func_results, request, name, corner, vdd):
    if CELLS[name].kind == "tie" and vdd == "0.5":
        request.applymarker(pytest.mark.xfail(strict=True, reason=TIE_05_WHY))
    res = func_results[corner]
    assert res is not None, f"no functional result for {corner}"
    r = res["cells"][name]["vdd"][vdd]
    assert r["pass"], "\n".join(r["failures"])
