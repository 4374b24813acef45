"""No cell of ours equals a kit cell under the XOR; a renamed kit cell is caught."""
import gdstk

from racmp.verify import kitlike

from conftest import ROOT


def test_no_cell_equals_a_kit_cell(flow):
    ours = {}
    for p in sorted((ROOT / "build/gds").glob("*.gds")):
        ours.update(kitlike.load(str(p), {p.stem}))
    text, bad = kitlike.report(kitlike.compare(ours, kitlike.load(kitlike.KIT_GDS)))
    assert ours and bad == [], text
    assert (ROOT / "reports/kitlike.md").read_text() == text


def test_renamed_kit_cell_is_caught(tmp_path):
    lib = gdstk.read_gds(kitlike.KIT_GDS)
    kit = next(c for c in lib.cells if c.name == "sky130_fd_sc_hd__inv_2")
    copy = kit.copy("racmp__inv_9", deep_copy=True)
    out = gdstk.Library(unit=lib.unit, precision=lib.precision)
    out.add(copy, *copy.dependencies(True))
    out.write_gds(str(tmp_path / "racmp__inv_9.gds"))
    result = kitlike.compare(kitlike.load(str(tmp_path / "racmp__inv_9.gds"), {"racmp__inv_9"}),
                             kitlike.load(kitlike.KIT_GDS))
    _, bad = kitlike.report(result)
    assert bad == ["racmp__inv_9"]
    assert result["racmp__inv_9"][0] == "sky130_fd_sc_hd__inv_2"
