"""Sign-off wrappers on a kit cell copied into tmp at test time, clean and damaged."""
import os
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from racmp.verify import drc, extract, fixtures, lvs, signoff

INV = "sky130_fd_sc_hd__inv_1"
pytestmark = pytest.mark.needs("magic", "klayout", "netgen", pdk=True)


def kit_cell(name):
    lib = gdstk.read_gds(str(fixtures.kit_gds()))
    return next(c for c in lib.cells if c.name == name)


def write_gds(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(str(path))


def kit_schematic(name, path):
    """The kit's netlist of `name`, with lengths turned from '650000u' into um."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
    body = re.sub(r"([wl])=([0-9.e+-]+)u", lambda m: f"{m[1]}={float(m[2]) / 1e6:g}", body)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body + "\n")


def labels_in_port_order(cell, schematic):
    """Put the kit cell's labels in the port order of its kit schematic, the convention our
    generator follows (template.order_pin_labels): the sign-off's LVS takes the GDS label order as
    the layout's port order. The kit's GDS lists its labels in another order (Y A VPB ...)."""
    ports = lvs.subckt_ports(schematic, cell.name)
    labels = sorted(cell.labels, key=lambda lb: ports.index(lb.text) if lb.text in ports else len(ports))
    cell.remove(*cell.labels)
    cell.add(*labels)


def poly_too_close(cell):
    """Add a poly strip 0.16 um right of the gate poly: 0.05 under poly.2 (0.21)."""
    (x0, y0), (x1, y1) = gdstk.Polygon(
        [p for poly in cell.get_polygons(layer=66, datatype=20) for p in poly.points]).bounding_box()
    cell.add(gdstk.rectangle((x1 + 0.16, 0.96), (x1 + 0.31, 1.41), layer=66, datatype=20))


def drop_poly_licon(cell):
    """Delete the only licon not over diffusion: the input's poly contact."""
    diff = cell.get_polygons(layer=65, datatype=20)
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == (66, 44)
              and not gdstk.boolean(p, diff, "and")]
    assert len(licons) == 1
    cell.remove(licons[0])


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """clean/, poly/ and licon/ folders, each with <INV>.gds and <INV>.spice."""
    root = tmp_path_factory.mktemp("verify")
    for variant, damage in (("clean", None), ("poly", poly_too_close), ("licon", drop_poly_licon)):
        cell = kit_cell(INV)
        if damage:
            damage(cell)
        kit_schematic(INV, root / variant / f"{INV}.spice")
        labels_in_port_order(cell, root / variant / f"{INV}.spice")
        write_gds(cell, root / variant / f"{INV}.gds")
    return root


def test_fixtures(lib, tmp_path):
    row, row_top = fixtures.build_row(lib / "clean", INV, tmp_path)
    arr, arr_top = fixtures.build_array(lib / "clean", INV, tmp_path)
    top = {c.name: c for c in gdstk.read_gds(str(row)).cells}[row_top]
    assert fixtures.cell_width(top) == pytest.approx(0.46 + 1.38 + 0.46)
    cells = {c.name: c for c in gdstk.read_gds(str(arr)).cells}
    assert f"kit__{INV}" in cells and INV in cells  # kit copy kept apart from "ours"
    refs = cells[arr_top].references
    assert sum(r.x_reflection for r in refs) == len(refs) // 3
    assert {round(r.origin[1], 2) for r in refs if r.x_reflection} == {5.44}
    (x0, y0), (x1, y1) = cells[arr_top].bounding_box()
    assert y1 > 3 * 2.72 - 0.01


def test_drc_clean_and_poly_spacing(lib, tmp_path):
    found = drc.klayout_drc([lib / "clean" / f"{INV}.gds", lib / "poly" / f"{INV}.gds"], tmp_path / "kl")
    assert found[str(lib / "clean" / f"{INV}.gds")] == (0, [])
    count, rules = found[str(lib / "poly" / f"{INV}.gds")]
    assert count > 0 and any(r.startswith("poly.2") for r in rules)
    for variant, bad in (("clean", False), ("poly", True)):
        row, top = fixtures.build_row(lib / variant, INV, tmp_path / variant)
        count, rules = drc.magic_drc(row, top, tmp_path / variant)
        assert (count > 0) == bad, rules
        assert bad == any("poly.2" in r for r in rules)


def test_tool_failure_is_not_zero(tmp_path):
    with pytest.raises(drc.ToolError):
        drc.klayout_drc([tmp_path / "missing.gds"], tmp_path)
    with pytest.raises(drc.ToolError):
        drc.magic_drc(tmp_path / "missing.gds", "x", tmp_path)


def test_lvs_clean_and_missing_licon(lib, tmp_path):
    for variant, good in (("clean", True), ("licon", False)):
        d = lib / variant
        nets = extract.extract(d / f"{INV}.gds", INV, d / f"{INV}.spice", tmp_path / variant)
        assert extract.device_count(nets["lvs"]) == 2
        for kind in ("c", "rc"):
            assert " A " in nets[kind].read_text().splitlines()[2] + " "  # schematic port order
        ok, reason = lvs.netgen_lvs(nets["lvs"], d / f"{INV}.spice", INV, tmp_path / variant)
        assert ok == good, reason


def test_lvs_kit_label_order_is_a_port_order_error(lib, tmp_path):
    """The kit's own GDS (labels Y A VPB VNB VGND VPWR) against its schematic (A VGND VNB VPB VPWR
    Y): netgen matches by name, the port-order comparison fails and names the cell and ports."""
    d = tmp_path / "kitorder"
    write_gds(kit_cell(INV), d / f"{INV}.gds")
    kit_schematic(INV, d / f"{INV}.spice")
    nets = extract.extract(d / f"{INV}.gds", INV, d / f"{INV}.spice", tmp_path / "ext")
    assert lvs.subckt_ports(nets["lvs"], INV) == ["Y", "A", "VPB", "VNB", "VGND", "VPWR"]
    assert lvs.subckt_ports(nets["c"], INV) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    ok, reason = lvs.netgen_lvs(nets["lvs"], d / f"{INV}.spice", INV, tmp_path / "lvs")
    assert not ok
    assert INV in reason and "port order" in reason and "1: A vs Y" in reason, reason
    assert "netgen" not in reason, reason      # netgen itself matched: only the order differs


def test_lvs_verdict_strings():
    assert lvs.verdict("Final result: Circuits match uniquely.\n")[0]
    assert not lvs.verdict("Final result: Circuits match uniquely.\nProperty errors were found.\n")[0]
    assert not lvs.verdict("Final result: Netlists match uniquely with port errors.\n")[0]
    assert not lvs.verdict("Final result: Netlists do not match.\n")[0]
    assert not lvs.verdict("no result")[0]
    # every form of pin error netgen prints fails, whatever the final line says
    ok = "Final result: Circuits match uniquely.\n"
    for bad in ("(no matching pin)                          |EXTRA\n",
                "A                                          |(no pin, node is A)\n",
                "A                                          |AA **Mismatch**\n",
                "Cell pin lists for racmp__inv_1 and racmp__inv_1 altered to match.\n",
                "Cell pin lists are not equivalent.\n",
                "Netlists match uniquely with port errors.\n"):
        assert not lvs.verdict(bad + ok)[0], bad
    assert lvs.verdict("Cell pin lists are equivalent.\n" + ok)[0]


def test_signoff_cli(lib, tmp_path, capsys):
    tap = fixtures.KIT_TAP
    kit_schematic(tap, lib / "clean" / f"{tap}.spice")
    cell = kit_cell(tap)
    labels_in_port_order(cell, lib / "clean" / f"{tap}.spice")     # kit GDS: VPWR VGND
    write_gds(cell, lib / "clean" / f"{tap}.gds")
    d = str(lib / "clean")
    rc = signoff.main(["--gds-dir", d, "--schem-dir", d, "--cells", f"{INV},{tap},nosuch",
                       "--work", str(tmp_path / "so"), "--ext", str(tmp_path / "ext"), "-j", "3"])
    out = capsys.readouterr().out
    assert rc == 1
    assert f"PASS {INV}" in out and f"PASS {tap}" in out
    assert "FAIL nosuch inputs: missing" in out
    assert (tmp_path / "so" / f"{INV}.json").exists()
    assert (tmp_path / "ext" / f"{INV}.rc.spice").exists()
