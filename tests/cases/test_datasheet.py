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
        # runs them itself, and they may be absent or fail): everything else must be equal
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


def picture_problems(out_dir, cells, sizes):
    """What is wrong with the layout pictures of `cells` in `out_dir`: each page must link
    img/<cell>.png, a PNG of the cell's size (PX_PER_UM px per um plus 0.2 um each side)."""
    import struct
    bad = []
    for c in cells:
        if f"![{c} layout](img/{c}.png)" not in (out_dir / f"{c}.md").read_text():
            bad.append(f"{c}: no layout picture on its page")
            continue
        png = (out_dir / "img" / f"{c}.png").read_bytes()
        if png[:8] != b"\x89PNG\r\n\x1a\n":
            bad.append(f"{c}.png is not a PNG")
            continue
        w, h = struct.unpack(">II", png[16:24])
        for got, um in ((w, sizes[c][0]), (h, sizes[c][1])):
            if abs(got - (um + 0.4) * datasheet.PX_PER_UM) > 1:
                bad.append(f"{c}.png is {w} x {h} px for a {sizes[c][0]} x {sizes[c][1]} um cell")
                break
    return bad


def test_every_datasheet_shows_its_committed_layout_picture():
    sizes = datasheet.lef_sizes(ROOT / "lef/racmp.lef")
    assert picture_problems(OUT, list(CELLS), sizes) == []


def test_damaged_layout_pictures_are_caught(tmp_path):
    """Copies of three pages: one without its link, one picture of another cell's size, one
    picture that is not a PNG; each is named."""
    sizes = datasheet.lef_sizes(ROOT / "lef/racmp.lef")
    shutil.copytree(OUT, tmp_path / "ds")
    d = tmp_path / "ds"
    page = d / "racmp__inv_1.md"
    page.write_text(page.read_text().replace("](img/racmp__inv_1.png)", "]()"))
    shutil.copy(d / "img/racmp__pgen_1.png", d / "img/racmp__buf_1.png")
    (d / "img/racmp__or4_1.png").write_bytes(b"GIF89a" + bytes(40))
    bad = picture_problems(d, ["racmp__inv_1", "racmp__buf_1", "racmp__or4_1", "racmp__xor2_1"], sizes)
    assert len(bad) == 3, bad
    assert [b.split(":")[0].split(".png")[0] for b in bad] == ["racmp__inv_1", "racmp__buf_1",
                                                               "racmp__or4_1"], bad


def test_cell_without_gds_gets_no_picture_and_says_so(tmp_path):
    out = tmp_path / "ds"
    assert datasheet.main(["--out-dir", str(out), "--gds-dir", str(tmp_path / "nogds"),
                           "--cells", "racmp__inv_1"]) == 0
    text = (out / "racmp__inv_1.md").read_text()
    assert "- Layout: no picture (no GDS of racmp__inv_1: run `make gds`)" in text
    assert not (out / "img/racmp__inv_1.png").exists()


def test_dor4_datasheets_state_the_history_their_arcs_assume():
    """A DOR4's DC -> Z and RESET_B -> Z delays depend on the history of its internal nodes; its
    page quotes, for every corner of lib/, the history the Liberty tables assume."""
    from racmp.char import dynamic
    dor4 = [c for c, s in CELLS.items() if s.kind == "dynamic" and dynamic.family(s) == "dor4"]
    assert dor4
    for c in dor4:
        text = (OUT / f"{c}.md").read_text()
        for corner in datasheet.LIB_CORNERS:
            if (ROOT / f"lib/racmp__{corner}.lib").exists():
                for arc in ("DC -> Z", "RESET_B -> Z"):
                    assert f"- {corner}: {arc} history:" in text, f"{c}: no {arc} history for {corner}"
