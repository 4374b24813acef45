"""Extracted netlists in one canonical order (issue 37): Magic lists the same capacitors (and may
list devices) in an order that varies between runs and folders, ngspice's numbers follow that
order in their last digits, and reports/comparators.md came out different from three runs of the
same code.  racmp.verify.extract rewrites every netlist in a canonical order: two extractions of
the same GDS, in folders of different path, give identical files."""
import random

import pytest

from racmp.verify import extract
from racmp.verify.drc import ToolError

from conftest import ROOT

CELL = "racmp__dor4wk_1"      # its capacitors came out in different orders in two clones

NETLIST = """* NGSPICE file created from t.ext - technology: sky130A

.subckt t A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
R0 Y.n10 Y.n9 12.5
R1 Y.n2 Y.t0 7
C0 VPWR A 0.1f
C1 Y VGND 0.21f
C2 a_10_20# a_9_20# 0
C3 VPB Y 0.02f
.ends
"""


def _shuffled(text, seed):
    """The same netlist: element lines in another order, R/C terminals swapped, other names."""
    rnd = random.Random(seed)
    lines = text.splitlines()
    head = [i for i, ln in enumerate(lines) if ln and ln[0] in "XRC"]
    body = [lines[i].split() for i in head]
    rnd.shuffle(body)
    for f in body:
        if f[0][0] in "RC" and rnd.random() < 0.5:
            f[1], f[2] = f[2], f[1]
    names = {"X": 0, "R": 0, "C": 0}
    out = []
    for f in body:
        k = f[0][0]
        f[0] = f"{k}{7 + names[k] * 3}"
        names[k] += 1
        out.append(" ".join(f))
    return "\n".join(lines[:head[0]] + out + lines[head[-1] + 1:]) + "\n"


def test_canonical_order_does_not_depend_on_magic_order():
    ref = extract.canonical_netlist(NETLIST)
    for seed in range(20):
        s = _shuffled(NETLIST, seed)
        assert s != NETLIST or seed
        assert extract.canonical_netlist(s) == ref, seed
    # nothing is lost or changed but the order, the names and the terminal order of R and C
    assert sorted(ln.split()[1:] for ln in ref.splitlines() if ln[:1] == "X") == \
        sorted(ln.split()[1:] for ln in NETLIST.splitlines() if ln[:1] == "X")
    assert sorted(sorted(ln.split()[1:3]) + ln.split()[3:] for ln in ref.splitlines()
                  if ln[:1] in "RC") == \
        sorted(sorted(ln.split()[1:3]) + ln.split()[3:] for ln in NETLIST.splitlines()
               if ln[:1] in "RC")
    # numbered as Magic numbers them, numbers in names compared as numbers
    assert [ln.split()[0] for ln in ref.splitlines() if ln[:1] == "C"] == ["C0", "C1", "C2", "C3"]
    assert "R0 Y.n2 Y.t0 7" in ref and "R1 Y.n9 Y.n10 12.5" in ref
    assert "C0 A VPWR 0.1f" in ref and "C3 a_9_20# a_10_20# 0" in ref
    assert extract.canonical_netlist(ref) == ref


def test_canonical_order_rejects_what_it_cannot_order(tmp_path):
    bad = NETLIST.replace("C3 VPB Y 0.02f", ".option x=1")
    with pytest.raises(ValueError, match=r"line \d+: not an element line .*'\.option x=1'"):
        extract.canonical_netlist(bad)
    with pytest.raises(ValueError, match=r"line \d+: not an element line .*'C3 VPB 0.02f'"):
        extract.canonical_netlist(NETLIST.replace("C3 VPB Y 0.02f", "C3 VPB 0.02f"))
    # other element letters (a diode) are ordered too, after X, M, R, C
    d = NETLIST.replace("C3 VPB Y 0.02f", "C3 VPB Y 0.02f\nD5 VGND A diode area=1\nD2 VGND Y diode area=1")
    out = extract.canonical_netlist(d)
    assert out.splitlines()[-3:-1] == ["D0 VGND A diode area=1", "D1 VGND Y diode area=1"]
    assert extract.canonical_netlist(d.replace("D5 ", "D9 ").replace("D2 ", "D5 ")) == out
    with pytest.raises(ValueError, match="without .ends"):
        extract.canonical_netlist(NETLIST.replace(".ends", ""))
    p = tmp_path / "t.c.spice"
    p.write_text(bad)
    with pytest.raises(ToolError, match="t.c.spice"):
        extract.canonicalize(p)
    assert p.read_text() == bad              # never half-written


def test_two_extractions_of_one_gds_are_identical(flow, tmp_path):
    """The same GDS extracted twice, in two folders whose paths differ in length (Magic's order
    followed the run, not the layout), and by the sign-off of this run: identical files."""
    gds = ROOT / f"build/gds/{CELL}.gds"
    schematic = ROOT / f"schematics/{CELL}.spice"
    assert gds.exists(), f"{gds} missing: the flow fixture's `make signoff` did not build it"
    runs = [extract.extract(gds, CELL, schematic, d / "ext", d / "work")
            for d in (tmp_path / "a", tmp_path / "a_folder_with_a_much_longer_name" / "b")]
    for kind in extract.KINDS:
        a, b = runs[0][kind].read_text(), runs[1][kind].read_text()
        assert a == b, f"{CELL}.{kind}.spice differs between two extractions"
        signed = ROOT / f"build/ext/{CELL}.{kind}.spice"
        assert signed.read_text() == a, f"{signed} differs from a fresh extraction"
        assert extract.canonical_netlist(a) == a
