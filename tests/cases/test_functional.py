"""Functional check (racmp.char.functional) on kit stand-in cells built at test time.

Kit netlists are read from $PDK_ROOT and written to a tmp dir (devices as they are); the
Verilog models are written here.  Kit cells use hvt pfets + standard nfets and do not work
at 0.5 V, so they are judged at 1.8 V; an lvt L=0.35 nand2 netlist written by this test covers 0.5 V.
"""
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from racmp.char import functional as fn

from conftest import ROOT

# the bench's levels, from the spec (never from the module under test)
LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["cells"]["truth_table"]

pytestmark = pytest.mark.needs("ngspice", "iverilog", "vvp", pdk=True)

KIT = "sky130_fd_sc_hd"
PWR = "`ifdef USE_POWER_PINS\n  input VPWR; input VGND; input VPB; input VNB;\n`endif\n"


def kit_subckt(name, rename=None):
    path = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.ref/{KIT}/spice/{KIT}.spice"
    out, on = [], False
    for line in path.read_text().splitlines():
        f = line.split()
        if f[:2] == [".subckt", f"{KIT}__{name}"]:
            on = True
        if on:
            out.append(line)
            if f and f[0] == ".ends":
                break
    assert out, name
    text = "\n".join(out) + "\n"
    if rename:
        text = text.replace(f"{KIT}__{name} ", f"{rename} ", 1)
    return text


def vmodel(cell, outs, ins, body):
    decl = "".join(f"  output {o};\n" for o in outs)
    decl += f"  input {', '.join(ins)};\n" if ins else ""
    return f"module {cell} ({', '.join(outs + ins)});\n{decl}{PWR}  {body}\nendmodule\n"


LVT_NAND2 = """.subckt lvt_nand2 A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XN0 VGND B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XN1 m A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
"""

# cell -> (netlist text, verilog text)
CASES = {
    # correct
    f"{KIT}__nand2_1": (kit_subckt("nand2_1"),
                        vmodel(f"{KIT}__nand2_1", ["Y"], ["A", "B"], "assign Y = ~(A & B);")),
    f"{KIT}__nand2b_1": (kit_subckt("nand2b_1"),
                         vmodel(f"{KIT}__nand2b_1", ["Y"], ["A_N", "B"],
                                "assign Y = ~(~A_N & B);")),
    f"{KIT}__conb_1": (kit_subckt("conb_1"),
                       vmodel(f"{KIT}__conb_1", ["HI", "LO"], [],
                              "assign HI = 1'b1;\n  assign LO = 1'b0;")),
    "lvt_nand2": (LVT_NAND2, vmodel("lvt_nand2", ["Y"], ["A", "B"], "assign Y = ~(A & B);")),
    # damaged: nand netlist vs an 'and' model
    "bad_and": (kit_subckt("nand2_1", "bad_and"),
                vmodel("bad_and", ["Y"], ["A", "B"], "assign Y = A & B;")),
    # damaged: nand2b netlist, model with the roles of A_N and B swapped
    "bad_swap": (kit_subckt("nand2b_1", "bad_swap"),
                 vmodel("bad_swap", ["Y"], ["A_N", "B"], "assign Y = ~(A_N & ~B);")),
    # damaged tie: HI/LO swapped in the model
    "bad_tie": (kit_subckt("conb_1", "bad_tie"),
                vmodel("bad_tie", ["HI", "LO"], [], "assign HI = 1'b0;\n  assign LO = 1'b1;")),
}


@pytest.fixture(scope="module")
def cellsdir(tmp_path_factory):
    d = tmp_path_factory.mktemp("func_cells")
    for cell, (net, ver) in CASES.items():
        (d / f"{cell}.spice").write_text(net)
        (d / f"{cell}.v").write_text(ver)
    return d


@pytest.fixture(scope="module")
def tt_result(cellsdir, tmp_path_factory):
    out = tmp_path_factory.mktemp("func_out")
    res = fn.run_corner(list(CASES), "tt", [1.8, 0.5], netlist_dir=cellsdir, kind="",
                        verilog_dir=cellsdir, out_dir=out)
    assert (out / "tt.json").exists()
    assert json.loads((out / "tt.json").read_text())["corner"] == "tt"
    return res


def test_truth_table_from_verilog(cellsdir):
    tt = fn.truth_table(cellsdir / f"{KIT}__nand2b_1.v", f"{KIT}__nand2b_1")
    assert tt.inputs == ["A_N", "B"] and tt.outputs == ["Y"]
    assert [r["Y"] for r in tt.rows] == [1, 0, 1, 1]      # A_N B = 00 01 10 11
    tie = fn.truth_table(cellsdir / f"{KIT}__conb_1.v", f"{KIT}__conb_1")
    assert tie.inputs == [] and tie.rows == [{"HI": 1, "LO": 0}]


def test_truth_table_rejects_x(tmp_path):
    v = tmp_path / "xcell.v"
    v.write_text(vmodel("xcell", ["Y"], ["A"], "assign Y = A ? 1'b1 : 1'bx;"))
    with pytest.raises(RuntimeError, match="fully defined"):
        fn.truth_table(v, "xcell")


@pytest.mark.parametrize("cell", [f"{KIT}__nand2_1", f"{KIT}__nand2b_1", f"{KIT}__conb_1"])
def test_kit_cells_pass_at_1v8(tt_result, cell):
    r = tt_result["cells"][cell]["vdd"]["1.8"]
    assert r["pass"], r["failures"]
    assert not r["failures"]


def test_tie_levels(tt_result):
    for v in ("1.8", "0.5"):
        w = tt_result["cells"][f"{KIT}__conb_1"]["vdd"][v]["worst"]
        assert w["HI"]["expected"] == 1 and abs(w["HI"]["err_frac"]) <= LIMITS["tie_tol_frac"]
        assert w["LO"]["expected"] == 0 and abs(w["LO"]["err_frac"]) <= LIMITS["tie_tol_frac"]


def test_lvt_cell_passes_at_both_supplies(tt_result):
    r = tt_result["cells"]["lvt_nand2"]
    assert r["pass"], r
    w = r["vdd"]["0.5"]["worst"]["Y"]
    assert w["min_high_frac"] >= LIMITS["high_frac"] and w["max_low_frac"] <= LIMITS["low_frac"]


def test_wrong_function_fails(tt_result):
    r = tt_result["cells"]["bad_and"]["vdd"]["1.8"]
    assert not r["pass"]
    # and vs nand differ on every vector
    msg = "\n".join(r["failures"])
    assert "bad_and corner=tt vdd=1.8: vector 0 (A=0 B=0) output Y expected 0" in msg
    assert "vector 3 (A=1 B=1) output Y expected 1" in msg


def test_swapped_inputs_fail(tt_result):
    r = tt_result["cells"]["bad_swap"]["vdd"]["1.8"]
    assert not r["pass"]
    bad = {m.split("(")[1].split(")")[0] for m in r["failures"]}
    assert bad == {"A_N=0 B=1", "A_N=1 B=0"}          # exactly the asymmetric vectors


def test_swapped_tie_fails(tt_result):
    r = tt_result["cells"]["bad_tie"]["vdd"]["1.8"]
    assert not r["pass"] and len(r["failures"]) == 2
    assert all("tie output" in m for m in r["failures"])


def test_overall_flags(tt_result):
    assert not tt_result["pass"]
    assert tt_result["cells"]["lvt_nand2"]["pass"]
    for c in ("bad_and", "bad_swap", "bad_tie"):
        assert not tt_result["cells"][c]["pass"]


def test_port_mismatch_reported(cellsdir, tmp_path):
    (tmp_path / "lvt_nand2.spice").write_text(LVT_NAND2.replace(" B VGND", " BB VGND", 1))
    res = fn.run_corner(["lvt_nand2"], "tt", [1.8], netlist_dir=tmp_path, kind="",
                        verilog_dir=cellsdir, out_dir=tmp_path / "out")
    assert not res["pass"] and "netlist ports" in res["cells"]["lvt_nand2"]["error"]


def test_cli_two_corners(cellsdir, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(Path(fn.__file__).parents[2]))
    r = subprocess.run([sys.executable, "-m", "racmp.char.functional", "--cells", "lvt_nand2",
                        "--netlist-dir", str(cellsdir), "--kind", "", "--verilog-dir",
                        str(cellsdir), "--corners", "tt,ss", "--vdd", "1.8,0.5",
                        "--out-dir", str(tmp_path)], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stdout + r.stderr
    for c in ("tt", "ss"):
        j = json.loads((tmp_path / f"{c}.json").read_text())
        assert j["pass"] and j["temp"] == 25.0 and set(j["periods"]) == {"1.8", "0.5"}
