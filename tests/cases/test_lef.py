"""lef/racmp.lef: equal to what the GDS regenerates, consistent with the drawn pins, read by
OpenROAD without warnings about our macros; a pin moved off its shape is caught."""
import os
import shutil
import subprocess

import pytest

from racmp.cells import CELLS
from racmp.lef import check_lef, lef_text

from conftest import ROOT

LEF = ROOT / "lef/racmp.lef"
NAMES = list(CELLS)


def test_committed_lef_is_regenerated(flow):
    assert LEF.read_text() == lef_text(str(ROOT / "build/gds"), NAMES)


def test_lef_matches_gds(flow):
    assert check_lef(str(LEF), str(ROOT / "build/gds"), NAMES) == []


def test_pin_moved_off_its_shape_is_caught(flow, tmp_path):
    text = LEF.read_text()
    start = text.index("MACRO racmp__inv_1")
    pin = text.index("  PIN A", start)
    line_start = text.index(" RECT ", pin) + 1
    line_end = text.index(";", line_start)
    vals = [float(v) for v in text[line_start + 4:line_end].split()]
    moved = f"RECT {vals[0] + 0.3:.3f} {vals[1]:.3f} {vals[2] + 0.3:.3f} {vals[3]:.3f} "
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:line_start] + moved + text[line_end:])
    problems = check_lef(str(bad), str(ROOT / "build/gds"), NAMES)
    assert any("racmp__inv_1: LEF pin A" in p and "not a drawn li1 pin shape" in p for p in problems), problems


@pytest.mark.needs("openroad", pdk=True)
def test_openroad_reads_lef(tmp_path):
    tlef = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tlef}\nread_lef {LEF}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert f"created {len(NAMES)} library cells" in out, out
    assert "WARNING" not in out and "ERROR" not in out, out
