"""A bad sizing row stops that cell with a message naming file, row, cell and rule; no GDS for it."""
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

BAD = {
    "negative W": ("racmp__inv_1,MN,sky130_fd_pr__nfet_01v8_lvt,Y,A,VGND,0.52,", "racmp__inv_1,MN,sky130_fd_pr__nfet_01v8_lvt,Y,A,VGND,-0.52,", "W=-0.52 must be positive"),
    "unknown device": ("racmp__inv_1,MN,sky130_fd_pr__nfet_01v8_lvt,", "racmp__inv_1,MN,sky130_fd_pr__nfet_99v9_lvt,", "unknown device 'sky130_fd_pr__nfet_99v9_lvt'"),
    "short L": ("racmp__inv_1,MN,sky130_fd_pr__nfet_01v8_lvt,Y,A,VGND,0.52,0.35", "racmp__inv_1,MN,sky130_fd_pr__nfet_01v8_lvt,Y,A,VGND,0.52,0.15", "L=0.15 below 0.35 um, the minimum for lvt logic devices"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_row(tmp_path, case):
    good, bad, rule = BAD[case]
    text = (ROOT / "sizing/devices.csv").read_text()
    assert good in text
    table = tmp_path / "devices.csv"
    table.write_text(text.replace(good, bad, 1))
    lineno = next(i + 1 for i, ln in enumerate(table.read_text().splitlines()) if ln.startswith(bad))
    out = tmp_path / "gds"
    p = subprocess.run([sys.executable, "-m", "racmp.build", "gds", "--table", str(table), "--out", str(out),
                        "--cells", "racmp__inv_1,racmp__inv_2"], capture_output=True, text=True)
    assert p.returncode == 1
    assert "Traceback" not in p.stderr
    assert f"racmp__inv_1: not built: {table}:{lineno} cell racmp__inv_1 device MN: {rule}" in p.stderr, p.stderr
    assert not (out / "racmp__inv_1.gds").exists()
    assert (out / "racmp__inv_2.gds").exists()      # the other cells are still built


def test_failed_build_keeps_earlier_output(flow, tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    shutil.copy(ROOT / "build/gds/racmp__inv_1.gds", out)
    table = tmp_path / "devices.csv"
    text = (ROOT / "sizing/devices.csv").read_text()
    assert ",Y,A,VGND,0.52,0.35" in text        # the damage below must change the table
    table.write_text(text.replace(",Y,A,VGND,0.52,0.35", ",Y,A,VGND,0.52,0.15", 1))
    before = (out / "racmp__inv_1.gds").read_bytes()
    subprocess.run([sys.executable, "-m", "racmp.build", "gds", "--table", str(table), "--out", str(out),
                    "--cells", "racmp__inv_1"], capture_output=True, text=True)
    assert (out / "racmp__inv_1.gds").read_bytes() == before
