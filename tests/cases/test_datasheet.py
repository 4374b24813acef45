"""Datasheets (requirement: one page per cell, generated from the measurements): every cell has
one, its numbers are the Liberty's, the committed pages are what the generator writes, and a cell
missing from the Liberty is written as such (never filled in)."""
import re
import shutil

from racmp import datasheet
from racmp.cells import CELLS
from racmp.char.libparse import read_liberty

from conftest import ROOT

OUT = ROOT / "reports/datasheets"


def _gen(tmp_path, lib_dir=ROOT / "lib", cells=""):
    out = tmp_path / "ds"
    args = ["--lib-dir", str(lib_dir), "--out-dir", str(out),
            "--signoff-dir", str(ROOT / "build/signoff"), "--func-dir", str(ROOT / "build/func"),
            "--cmp-dir", str(ROOT / "build/cmp")]
    if cells:
        args += ["--cells", cells]
    assert datasheet.main(args) == 0
    return out


def test_every_cell_has_a_committed_datasheet():
    missing = [c for c in CELLS if not (OUT / f"{c}.md").exists()]
    assert not missing, f"no datasheet for {missing}: run `make datasheets`"


def test_datasheet_numbers_are_the_liberty(tmp_path):
    out = _gen(tmp_path, cells="racmp__xor2_1")
    text = (out / "racmp__xor2_1.md").read_text()
    lib = read_liberty(ROOT / "lib/racmp__tt_025C_0v50.lib")
    cell = lib.find("cell", "racmp__xor2_1")
    leak = float(cell.attr("cell_leakage_power"))
    row = re.search(r"^\| tt_025C_0v50 \| (\S+) \| (\S+) \| (\S+) \|$", text, re.M)
    assert row, text
    assert abs(float(row.group(1)) - leak) <= 0.001 * abs(leak) + 1e-9
    cap_a = float(cell.find("pin", "A").attr("capacitance")) * 1e3
    assert abs(float(row.group(2)) - cap_a) <= 0.01 * cap_a


def test_committed_datasheets_regenerate(flow, tmp_path):
    """The committed pages are what `make datasheets` writes from the current measurements."""
    out = _gen(tmp_path)

    def stable(text):
        # the extracted-simulation line reports build/func and build/cmp of the run at hand (CI
        # runs the comparator bench on its "quick" vector set): everything else must be equal
        return [ln for ln in text.splitlines() if not ln.startswith("- Extracted simulation:")]
    for c in CELLS:
        assert stable((out / f"{c}.md").read_text()) == stable((OUT / f"{c}.md").read_text()), \
            f"reports/datasheets/{c}.md differs from the regenerated page: run `make datasheets`"


def test_cell_missing_from_liberty_is_said(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", libs)
    for f in libs.glob("*.lib"):        # drop one cell from a copy of every Liberty file
        t = f.read_text()
        start = t.index('  cell ("racmp__inv_1")')
        end = t.index('\n  cell (', start + 10)
        f.write_text(t[:start] + t[end + 1:])
    out = _gen(tmp_path, lib_dir=libs, cells="racmp__inv_1")
    text = (out / "racmp__inv_1.md").read_text()
    assert "Characterization: not in lib/" in text
    assert "| tt_025C_1v80 |" not in text


def test_every_datasheet_shows_its_committed_layout_picture():
    """Each page links img/<cell>.png, and that file is a committed PNG of the cell's size
    (PX_PER_UM px per um plus the 0.2 um margin each side)."""
    import struct
    sizes = datasheet.lef_sizes(ROOT / "lef/racmp.lef")
    for c in CELLS:
        text = (OUT / f"{c}.md").read_text()
        assert f"![{c} layout](img/{c}.png)" in text, f"{c}: no layout picture on its page"
        png = (OUT / "img" / f"{c}.png").read_bytes()
        assert png[:8] == b"\x89PNG\r\n\x1a\n", f"{c}.png is not a PNG"
        w, h = struct.unpack(">II", png[16:24])
        assert abs(w - (sizes[c][0] + 0.4) * datasheet.PX_PER_UM) <= 1, (c, w, sizes[c])
        assert abs(h - (sizes[c][1] + 0.4) * datasheet.PX_PER_UM) <= 1, (c, h, sizes[c])


def test_cell_without_gds_gets_no_picture_and_says_so(tmp_path):
    out = tmp_path / "ds"
    assert datasheet.main(["--out-dir", str(out), "--gds-dir", str(tmp_path / "nogds"),
                           "--cells", "racmp__inv_1"]) == 0
    text = (out / "racmp__inv_1.md").read_text()
    assert "- Layout: no picture (no GDS of racmp__inv_1: run `make gds`)" in text
    assert not (out / "img/racmp__inv_1.png").exists()
