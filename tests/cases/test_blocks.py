"""Routed blocks (issue 7): committed netlists equal the generator's, every cell is used, each block
routes and its merged GDS passes both DRCs and LVS with timing at every Liberty file; damage planted
in a merged block is caught by the same checks."""
import os
import shutil
import subprocess
import sys

import pytest

from racmp import blocks
from racmp.cells import CELLS
from racmp.verify import drc

from conftest import ROOT

OUT = ROOT / "build/blocks"
TOPOS = list(blocks.BLOCKS)


@pytest.mark.parametrize("topo", TOPOS)
def test_committed_netlist_is_regenerated(topo):
    assert blocks.netlist_path(topo).read_text() == blocks.BLOCKS[topo]().text()


@pytest.mark.parametrize("topo", TOPOS)
def test_block_files_exist(topo):
    d = blocks.BLOCKS_DIR / topo
    for f in ("config.tcl", f"{blocks.design_name(topo)}.v"):
        assert (d / f).exists(), f"missing {d / f}"
    for c in blocks.LIB_CORNERS:       # one SDC per Liberty file (test_block_timing.py: its values)
        assert blocks.sdc_path(topo, c).exists(), f"missing {blocks.sdc_path(topo, c)}"


@pytest.mark.parametrize("topo", TOPOS)
def test_block_uses_registered_cells(topo):
    unknown = [c for c in blocks.BLOCKS[topo]().cells() if c not in CELLS]
    assert not unknown, f"block {topo} uses cells that are not in the registry: {unknown}"


def test_every_cell_is_in_a_block():
    unused = [c for c, ts in blocks.coverage().items() if c in CELLS and not ts]
    assert not unused, f"cells used by no block: {unused}"


def test_netlist_pins_match_the_registry():
    for topo in TOPOS:
        for name, cell, pins in blocks.BLOCKS[topo]().insts:
            spec = CELLS.get(cell)
            if spec is not None:
                assert set(pins) == set(spec.inputs) | set(spec.outputs), (topo, name)


def test_def_wire_stats(tmp_path):
    d = tmp_path / "t.def"
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\nNETS 1 ;\n    - n ( a A ) ( b B ) + USE SIGNAL\n"
                 "      + ROUTED met2 ( 0 0 ) ( * 2000 ) M1M2_PR ( 1000 * ) ;\nEND NETS\n")
    assert blocks.def_wire_stats(d) == (3.0, 1)


# ---------------------------------------------------------------------------------------------
# the flow itself (what `make blocks` runs), on the cells `make signoff` built
# ---------------------------------------------------------------------------------------------
needs_tools = pytest.mark.needs("openroad", "sta", "magic", "netgen", "klayout", "ngspice", pdk=True)


@pytest.fixture(scope="session")
def block_results(flow):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "racmp.blocks", "run", "--out", str(OUT),
                        "--report", str(OUT / "blocks_test.md")], cwd=ROOT, capture_output=True, text=True, env=env)
    print(p.stdout[-4000:], p.stderr[-4000:])
    return blocks.load_results(OUT)


# Every block must route and sign off.
SIGNOFF_CASES = list(TOPOS)


@needs_tools
@pytest.mark.parametrize("topo", SIGNOFF_CASES)
def test_block_signed_off(block_results, topo):
    r = block_results.get(topo)
    assert r is not None, f"block {topo} was not run"
    assert "error" not in r, r["error"]
    assert r["route_violations"] == 0
    assert not r["merge_problems"], r["merge_problems"]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]
    assert r["lvs"]["ok"], r["lvs"]
    # the run's STA set-up (what STA applied, the SPEF it read) is spec/limits.toml [blocks.timing]
    assert r["setup_problems"] == [], r["setup_problems"]
    for corner in blocks.LIB_CORNERS:
        assert corner in r["timing"], f"no timing with racmp__{corner}.lib"
        t = r["timing"][corner]
        assert t["ok"] and (t["max"] or t["unconstrained"]), t


# ---------------------------------------------------------------------------------------------
# damage planted in a signed-off merged block must be caught
# ---------------------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def clean_block(block_results):
    for topo, r in sorted(block_results.items()):
        if r.get("passed"):
            return topo, r
    pytest.fail("no block passed sign-off, nothing to damage")


def _copy_with(tmp_path, topo, r, edit):
    import klayout.db as db
    design = r["design"]
    ly = db.Layout()
    ly.read(str(OUT / topo / f"{design}.gds"))
    edit(ly, ly.cell(design))
    path = tmp_path / f"{design}.gds"
    ly.write(str(path))
    return path, design


@needs_tools
def test_met2_spacing_cut_is_caught(clean_block, tmp_path):
    """A met2 wire 0.10 um from a routed met2 wire (m2.2 asks 0.14)."""
    import klayout.db as db
    topo, r = clean_block

    def edit(ly, top):
        m2 = ly.layer(69, 20)
        box = max((s.bbox() for s in top.shapes(m2).each()), key=lambda b: b.height())
        top.shapes(m2).insert(db.Box(box.right + 100, box.bottom, box.right + 240, box.top))

    gds, design = _copy_with(tmp_path, topo, r, edit)
    n, rules = drc.magic_drc(gds, design, tmp_path / "magic")
    assert n > 0 and any("Metal2 spacing" in x for x in rules), rules
    found = drc.klayout_drc([(gds, design)], tmp_path / "klayout")[str(gds)]
    assert found[0] > 0 and any(x.startswith("m2.2") for x in found[1]), found


@needs_tools
def test_removed_via_is_caught_by_lvs(clean_block, tmp_path):
    """Delete every via1 cut of one signal route: the net opens and LVS must fail."""
    topo, r = clean_block

    def edit(ly, top):
        via = ly.layer(68, 44)
        # vias are placed as VIA_* cells: delete one instance of a via1 cell in the top cell
        for inst in top.each_inst():
            c = ly.cell(inst.cell_index)
            if c.name.startswith("VIA_M1M2") and not c.shapes(via).is_empty():
                inst.delete()
                return
        raise AssertionError("no via1 instance found")

    gds, design = _copy_with(tmp_path, topo, r, edit)
    ok, reason, _, _ = blocks.block_lvs(gds, design, OUT / topo / f"{design}.pwr.v", ROOT / "schematics",
                                        tmp_path / "lvs")
    assert not ok, reason
