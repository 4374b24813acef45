"""Planted faults of issue 3, each applied at test time to a COPY of a built DOR4 (its GDS or its
extracted netlist; never the source) and each caught by a named check, while the clean copy
passes the same check in the same run:

  dc_reset_swapped      DC and RESET_B pin labels swapped in a GDS copy of racmp__dor4fb_1 and
                        of racmp__dor4wk_1 -> `lvs` (sign-off) fails, and comparator (b) / (c)
                        built on the copy's extracted netlist fails the dynamic bench;
  keeper_gate_cut       the gate of keeper T8 moved off Z (onto VPWR) in a copy of the extracted
                        netlist -> the low-input noise test (A at 30 % VDD, tt) fails.  The keeper
                        hold (leakage) test at ff, 125 C, which the issue names, does NOT fail:
                        T1's off-current holds N up without the keeper.  That test is kept and
                        marked a strict xfail, so it shows as failing until the design changes;
  t2_foot_contact_cut   the licon of T2's VGND (foot) diffusion deleted in a GDS copy -> `lvs`.
"""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import gdstk
import pytest

from racmp.char import comparator as cmp
from racmp.verify.signoff import signoff_cell

from conftest import ROOT
from test_damage import damaged_copy

CELL = "racmp__dor4fb_1"
LICON, DIFF, LI = (66, 44), (65, 20), (67, 20)


def _signoff(args):
    name, gds_dir, work = args
    return signoff_cell(name, str(gds_dir), str(ROOT / "schematics"), str(work / "work"),
                        str(work / "ext"))


# ----------------------------------------------------------------------------- damage

def swap_dc_reset_labels(cell):
    """Exchange the texts of the DC and RESET_B pin labels (shapes stay where they are)."""
    labels = {lb.text: lb for lb in cell.labels if lb.text in ("DC", "RESET_B")}
    assert set(labels) == {"DC", "RESET_B"}, [lb.text for lb in cell.labels]
    labels["DC"].text, labels["RESET_B"].text = "RESET_B", "DC"


def read_ext_devices(ext):
    """Transistors of a Magic .ext file: x0, y0 (um, gate lower-left), model, gate, terminals."""
    text = Path(ext).read_text()
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, flags=re.M)
    unit = float(scale.group(1)) / 1e8 if scale else 0.01      # lambda in centimicrons -> um
    devs = []
    for ln in text.splitlines():
        if not ln.startswith("device "):
            continue
        f = ln.split()
        names = re.findall(r'"([^"]*)"', ln)     # substrate, gate, terminals...
        devs.append({"model": f[2], "x0": int(f[3]) * unit, "y0": int(f[4]) * unit,
                     "gate": names[1], "terms": names[2:]})
    return devs


def _bbox(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _on(p, layer):
    return (p.layer, p.datatype) == layer


def t2_foot_contacts(cell, ext):
    """The licon(s) of T2's foot (VGND) diffusion column.  T2 is the first (leftmost) of the
    two DC-gated nfets with a VGND terminal (T2 precedes T3 in the sizing table's placement
    order); its foot column is the nearest n-diffusion contact column beside its gate whose
    li1 reaches the VGND rail."""
    feet = sorted((d for d in read_ext_devices(ext) if "nfet" in d["model"] and
                   d["gate"] == "DC" and "VGND" in d["terms"]), key=lambda d: d["x0"])
    assert len(feet) == 2, f"expected T2 and T3 (DC-gated nfets on VGND), found {feet}"
    t2 = feet[0]
    polys = cell.polygons
    ndiff = [p for p in polys if _on(p, DIFF) and _bbox(p)[1] < t2["y0"] + 0.01]
    rail = [p for p in polys if _on(p, LI) and _bbox(p)[1] < 0 < _bbox(p)[3]]

    def in_ndiff(c):
        x0, y0, x1, y1 = _bbox(c)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        return any(_bbox(d)[0] <= cx <= _bbox(d)[2] and _bbox(d)[1] <= cy <= _bbox(d)[3]
                   for d in ndiff)

    def li_to_rail(c):
        x0, y0, x1, y1 = _bbox(c)
        for p in polys:
            if _on(p, LI):
                a0, b0, a1, b1 = _bbox(p)
                if a0 <= x0 and x1 <= a1 and b0 <= y0 and y1 <= b1 and b0 <= 0.085:
                    return True
        return False

    cuts = [c for c in polys if _on(c, LICON) and in_ndiff(c)]
    cols = {}
    for c in cuts:
        cols.setdefault(round((_bbox(c)[0] + _bbox(c)[2]) / 2, 3), []).append(c)
    gate_x = t2["x0"]
    left = max((x for x in cols if x < gate_x), default=None)
    right = min((x for x in cols if x > gate_x), default=None)
    foot = [x for x in (left, right) if x is not None and all(li_to_rail(c) for c in cols[x])]
    assert rail and len(foot) == 1, f"T2 at x={gate_x}: contact columns {left}, {right}; " \
                                    f"VGND-side {foot}"
    return cols[foot[0]]


# ----------------------------------------------------------------------------- faults

@pytest.mark.parametrize("dor4,topo", [("racmp__dor4fb_1", "b"), ("racmp__dor4wk_1", "c")])
def test_dc_reset_swapped_caught_by_lvs_and_dynamic_bench(flow, tmp_path, dor4, topo):
    clean = damaged_copy(tmp_path, dor4, None)
    bad = damaged_copy(tmp_path, dor4, swap_dc_reset_labels)
    with ProcessPoolExecutor(2) as ex:
        ok_res, bad_res = ex.map(_signoff, [(dor4, clean, tmp_path / "c"),
                                            (dor4, bad, tmp_path / "b")])
    assert ok_res["ok"], ok_res["checks"]
    assert not bad_res["checks"]["lvs"]["ok"], "lvs missed DC/RESET_B swapped"
    # the same damaged layout in its comparator, next to the clean copy, one session
    variants = [cmp.Variant(f"{topo}_clean", topo,
                            overrides={dor4: tmp_path / f"c/ext/{dor4}.c.spice"}),
                cmp.Variant(f"{topo}_swap", topo,
                            overrides={dor4: tmp_path / f"b/ext/{dor4}.c.spice"})]
    r = cmp.run_corner("tt", [1.8, 0.5], variants=variants, netlist_dir=ROOT / "build/ext",
                       out_dir=tmp_path / "cmp", vectors="short")
    for v in ("1.8", "0.5"):
        good = r["comparators"][f"{topo}_clean"]["vdd"][v]
        swap = r["comparators"][f"{topo}_swap"]["vdd"][v]
        assert not swap["pass"], f"dynamic bench missed DC/RESET_B swapped at {v} V"
        assert good["pass"], (f"clean {dor4} flagged by the dynamic bench at {v} V: "
                              f"{good['failure_kinds']}\n" + "\n".join(good["failures"][:5]))


def test_keeper_hold_clean_dor4_passes(flow, tmp_path):
    """The clean DOR4s hold N above Z's trip point across the longest window at ff 125 C (kept
    apart from the xfail below so that a clean-cell failure can not hide in it)."""
    cells = {c: (ROOT / f"build/ext/{c}.c.spice", c) for c in ("racmp__dor4fb_1", "racmp__dor4wk_1")}
    try:
        window = cmp.longest_window(ROOT / "build/cmp")["window_s"]
    except RuntimeError:
        window = 1e-6
    res = cmp.keeper_hold(cells, corner="ff", temp=125.0, vdds=[1.8, 0.5], window=window,
                          out_dir=tmp_path / "hold")
    for lab, r in res["cells"].items():
        assert r["pass"], (lab, {v: x.get("failure") for v, x in r["vdd"].items()})


@pytest.mark.xfail(strict=True, reason=(
    "known limit, measured: with all inputs low at ff 125 C the precharge pfet T1's off-current "
    "(~13 nA) exceeds the four input nfets' leakage (~0.3 nA) ~40x, so N holds itself high with "
    "or without T8 and the leakage hold test cannot see the cut keeper; the same damaged copy is "
    "caught by the low-input noise test below"))
def test_keeper_gate_cut_caught_by_hold_test(flow, tmp_path):
    net = ROOT / f"build/ext/{CELL}.c.spice"
    cut = cmp.disconnect_keeper_gate(net, CELL, tmp_path / f"{CELL}.keeper_cut.c.spice")
    kd = cmp.keeper_devices(cut, CELL)
    assert len(kd) == 1 and kd[0][2] == "VPWR"            # the copy is damaged as intended
    assert cmp.keeper_devices(net, CELL)[0][2] == "Z"      # the source is not
    try:
        window = cmp.longest_window(ROOT / "build/cmp")["window_s"]
    except RuntimeError:                                   # bench not run yet: measure it
        r = cmp.run_corner("ss", [0.5], netlist_dir=ROOT / "build/ext",
                           out_dir=tmp_path / "cmp", vectors="short",
                           variants=[cmp.Variant("b", "b")])
        window = cmp.longest_window(tmp_path / "cmp")["window_s"]
    res = cmp.keeper_hold({"clean": (net, CELL), "keeper_cut": (cut, CELL)}, corner="ff",
                          temp=125.0, vdds=[1.8, 0.5], window=window, out_dir=tmp_path / "hold")
    clean, bad = res["cells"]["clean"], res["cells"]["keeper_cut"]
    assert clean["pass"], clean
    summary = {v: (round(x["vmin_n"], 4), round(x["vtrip"], 4), round(x["margin_v"] * 1e3, 1))
               for v, x in bad["vdd"].items()}
    assert not bad["pass"], (f"keeper hold test missed the keeper gate cut (window "
                             f"{window * 1e9:.0f} ns; vdd: (min V(N), Z trip, margin mV) "
                             f"{summary})")


def test_keeper_gate_cut_caught_by_noise_test(flow, tmp_path):
    """The same damaged copy against the low-input noise test (issue 6): input A at 30 % VDD
    through the window, tt 25 C; the keeper must restore N against that pull-down."""
    net = ROOT / f"build/ext/{CELL}.c.spice"
    cut = cmp.disconnect_keeper_gate(net, CELL, tmp_path / f"{CELL}.keeper_cut.c.spice")
    try:
        window = cmp.longest_window(ROOT / "build/cmp")["window_s"]
    except RuntimeError:
        window = 1e-6
    res = cmp.noise_immunity({"clean": (net, CELL), "keeper_cut": (cut, CELL)}, corner="tt",
                             temp=25.0, vdds=[1.8, 0.5], level=0.3, window=window,
                             out_dir=tmp_path / "noise")
    assert res["cells"]["clean"]["pass"], res["cells"]["clean"]
    assert not res["cells"]["keeper_cut"]["pass"], res["cells"]["keeper_cut"]


def test_t2_foot_contact_cut_caught_by_lvs(flow, tmp_path):
    clean = damaged_copy(tmp_path, CELL, None)
    ok_res = _signoff((CELL, clean, tmp_path / "c"))
    assert ok_res["ok"], ok_res["checks"]
    ext = tmp_path / f"c/work/{CELL}/extract/lvs/{CELL}.ext"
    found = {}

    def remove_t2_foot_contact(cell):
        cuts = t2_foot_contacts(cell, ext)
        found["n"] = len(cuts)
        for c in cuts:
            cell.remove(c)

    bad = damaged_copy(tmp_path, CELL, remove_t2_foot_contact)
    assert found["n"] == 1, "T2's foot should have exactly one contact"
    bad_res = _signoff((CELL, bad, tmp_path / "b"))
    assert not bad_res["checks"]["lvs"]["ok"], "lvs missed T2's foot contact removed"
    # the damage is what was intended: one DC nfet has lost its VGND terminal
    bad_ext = tmp_path / f"b/work/{CELL}/extract/lvs/{CELL}.ext"
    feet = [d for d in read_ext_devices(bad_ext) if d["gate"] == "DC" and "VGND" in d["terms"]]
    assert len(feet) == 1
