"""Planted faults of issue 3, each applied at test time to a COPY of a built DOR4 (its GDS or its
extracted netlist; never the source) and each judged by a named check, while the clean copy
passes the same check in the same run (kept in its own test, so that a clean failure can not
hide in an xfail).  Two are caught; keeper_gate_cut is not (listed misses):

  dc_reset_swapped      DC and RESET_B pin labels swapped in a GDS copy of racmp__dor4fb_1 and
                        of racmp__dor4wk_1 -> `lvs` (sign-off) fails, and comparator (b) / (c)
                        built on the copy's extracted netlist fails the dynamic bench;
  keeper_gate_cut       the gate of keeper T8 moved off Z (onto VPWR) in a copy of the extracted
                        netlist.  NOT caught by a test at the circuit's own windows (listed
                        misses, strict xfail, UNMET.md U2 and U20):
                        - the keeper hold (leakage) test at ff 125 C, which the issue names: T1's
                          off-current holds N up without the keeper;
                        - the low-input noise test (A at 30 % VDD, tt 25 C) with the window each
                          supply really has (comparator b's bench: ~1.78 ns at 1.8 V, ~123 ns at
                          0.5 V): N stays above Z's trip point at both supplies.
                        The noise test does catch it at tt 1.8 V with the bench's longest window
                        (ss 0.5 V, ~435 ns), a window that supply never has: a separate test,
                        named for what it is, shows that;
  t2_foot_contact_cut   the licon of T2's VGND (foot) diffusion deleted in a GDS copy -> `lvs`.
"""
import json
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


# ----------------------------------------------------------------------------- windows

def _bench_json(d, corner, comps):
    (d / f"{corner}.json").write_text(json.dumps({"corner": corner, "comparators": comps}))


@pytest.mark.parametrize("order", [(1.70e-9, 1.80e-9), (1.80e-9, 1.70e-9)])
def test_bench_windows_per_supply_longest_of_the_pair(tmp_path, order):
    """Each supply gets its own window, the longer of the bench's pair in either order; another
    corner's or comparator's longer window is not taken."""
    _bench_json(tmp_path, "tt", {"b": {"vdd": {"1.8": {"window_s": list(order)},
                                               "0.5": {"window_s": [1.2e-7, 1.23e-7]}}},
                                 "c": {"vdd": {"1.8": {"window_s": [5e-9, 6e-9]}}}})
    _bench_json(tmp_path, "ss", {"b": {"vdd": {"1.8": {"window_s": [4e-7, 4.36e-7]}}}})
    assert cmp.bench_windows(tmp_path, "tt", [1.8, 0.5]) == {1.8: 1.80e-9, 0.5: 1.23e-7}


@pytest.mark.parametrize("damage,msg", [
    ("nofile", r"tt\.json: no comparator bench results for corner tt"),
    ("garbled", r"tt\.json: not valid JSON"),
    ("nocomp", r"tt\.json: no comparator 'b'"),
    ("nosupply", r"comparator 'b' has no measured window at 0\.5 V"),
    ("nowindow", r"comparator 'b' has no measured window at 1\.8 V \(window_s: None\)"),
    ("zero", r"comparator 'b' has no measured window at 1\.8 V"),
])
def test_bench_windows_bad_input_fails(tmp_path, damage, msg):
    good = {"b": {"vdd": {"1.8": {"window_s": [1.7e-9, 1.8e-9]},
                          "0.5": {"window_s": [1.2e-7, 1.23e-7]}}}}
    if damage == "garbled":
        (tmp_path / "tt.json").write_text('{"corner": "tt", "compar')
    elif damage != "nofile":
        comps = json.loads(json.dumps(good))
        if damage == "nocomp":
            comps = {"c": comps["b"]}
        elif damage == "nosupply":
            del comps["b"]["vdd"]["0.5"]
        elif damage == "nowindow":
            comps["b"]["vdd"]["1.8"] = {"pass": True}
        elif damage == "zero":
            comps["b"]["vdd"]["1.8"]["window_s"] = [0.0, 0.0]
        _bench_json(tmp_path, "tt", comps)
    with pytest.raises(RuntimeError, match=msg):
        cmp.bench_windows(tmp_path, "tt", [1.8, 0.5])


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


@pytest.fixture(scope="module")
def windows(flow, tmp_path_factory):
    """The evaluation windows of comparator b (racmp__dor4fb_1 driven by its racmp__pgen_1),
    measured here by the comparator bench on the extracted netlists ('short' vectors), tt and
    ss, 1.8 V and 0.5 V: the results dir, tt's window per supply and the longest of all."""
    d = tmp_path_factory.mktemp("cmp")
    cmp.run_comparators(["tt", "ss"], [1.8, 0.5], variants=[cmp.Variant("b", "b")],
                        netlist_dir=ROOT / "build/ext", out_dir=d, vectors="short")
    return {"dir": d, "tt": cmp.bench_windows(d, "tt", [1.8, 0.5]),
            "longest": cmp.longest_window(d)}


def test_keeper_hold_clean_dor4_passes(windows, tmp_path):
    """The clean DOR4s hold N above Z's trip point across the longest window at ff 125 C (kept
    apart from the xfail below so that a clean-cell failure can not hide in it)."""
    cells = {c: (ROOT / f"build/ext/{c}.c.spice", c) for c in ("racmp__dor4fb_1", "racmp__dor4wk_1")}
    res = cmp.keeper_hold(cells, corner="ff", temp=125.0, vdds=[1.8, 0.5],
                          window=windows["longest"]["window_s"], out_dir=tmp_path / "hold")
    for lab, r in res["cells"].items():
        assert r["pass"], (lab, {v: x.get("failure") for v, x in r["vdd"].items()})


@pytest.mark.xfail(strict=True, reason=(
    "known limit, measured: with all inputs low at ff 125 C the precharge pfet T1's off-current "
    "(~13 nA) exceeds the four input nfets' leakage (~0.3 nA) ~40x, so N holds itself high with "
    "or without T8 and the leakage hold test cannot see the cut keeper (UNMET.md U2)"))
def test_keeper_gate_cut_caught_by_hold_test(windows, tmp_path):
    net = ROOT / f"build/ext/{CELL}.c.spice"
    cut = cmp.disconnect_keeper_gate(net, CELL, tmp_path / f"{CELL}.keeper_cut.c.spice")
    kd = cmp.keeper_devices(cut, CELL)
    assert len(kd) == 1 and kd[0][2] == "VPWR"            # the copy is damaged as intended
    assert cmp.keeper_devices(net, CELL)[0][2] == "Z"      # the source is not
    window = windows["longest"]["window_s"]
    res = cmp.keeper_hold({"clean": (net, CELL), "keeper_cut": (cut, CELL)}, corner="ff",
                          temp=125.0, vdds=[1.8, 0.5], window=window, out_dir=tmp_path / "hold")
    clean, bad = res["cells"]["clean"], res["cells"]["keeper_cut"]
    assert clean["pass"], clean
    summary = {v: (round(x["vmin_n"], 4), round(x["vtrip"], 4), round(x["margin_v"] * 1e3, 1))
               for v, x in bad["vdd"].items()}
    assert not bad["pass"], (f"keeper hold test missed the keeper gate cut (window "
                             f"{window * 1e9:.0f} ns; vdd: (min V(N), Z trip, margin mV) "
                             f"{summary})")


@pytest.fixture(scope="module")
def noise_real(windows, tmp_path_factory):
    """The low-input noise test (issue 6: input A at 30 % VDD through the window, tt 25 C) on
    the clean racmp__dor4fb_1 and its keeper-cut copy, each supply with its own window (the
    default of noise_immunity: comparator b's bench at tt, read from the run above)."""
    out = tmp_path_factory.mktemp("noise_real")
    net = ROOT / f"build/ext/{CELL}.c.spice"
    cut = cmp.disconnect_keeper_gate(net, CELL, out / f"{CELL}.keeper_cut.c.spice")
    assert [d[2] for d in cmp.keeper_devices(cut, CELL)] == ["VPWR"]
    return cmp.noise_immunity({"clean": (net, CELL), "keeper_cut": (cut, CELL)}, corner="tt",
                              temp=25.0, vdds=[1.8, 0.5], level=0.3,
                              results_dir=windows["dir"], out_dir=out)


def _fig(r):
    return {v: f"W {x['window_s'] * 1e9:.4g} ns: min V(N) {x['vmin_n']:.4f} V, Z trip "
               f"{x['vtrip']:.4f} V, max V(Z) {x['zmax']:.4f} V" for v, x in r["vdd"].items()}


def test_noise_test_uses_each_supplys_window_and_clean_passes(windows, noise_real):
    """Each supply is judged with the window it has (not one window for all), and the clean
    cell passes there (apart from the xfail below so that a clean failure can not hide)."""
    assert noise_real["window_s"] == {f"{v:g}": w for v, w in windows["tt"].items()}
    assert noise_real["window_s"]["1.8"] != noise_real["window_s"]["0.5"]
    clean = noise_real["cells"]["clean"]
    assert clean["pass"], _fig(clean)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss, measured (UNMET.md U20): at its own windows (comparator b's bench, tt: 1.78 ns "
    "at 1.8 V, 123 ns at 0.5 V) the keeper-cut copy's N does not fall to Z's trip point with A "
    "at 30 % VDD: 1.8 V min V(N) 2.02 V, max V(Z) 0.035 V; 0.5 V margin +218 mV. At 1.8 V N "
    "leaks below the trip only in a window of 17 ns or more (14 ns: held)"))
def test_keeper_gate_cut_caught_by_noise_test(noise_real):
    """The planted fault against the low-input noise test at the windows the circuit has."""
    bad = noise_real["cells"]["keeper_cut"]
    assert not bad["pass"], f"noise test at the real windows missed the keeper cut: {_fig(bad)}"


def test_keeper_gate_cut_flips_in_noise_test_with_longest_bench_window(windows, tmp_path):
    """NOT a window the circuit has at 1.8 V: the noise test at tt 1.8 V held for the longest
    window of the comparator bench (ss 0.5 V, ~435 ns, ~250x the 1.78 ns of tt 1.8 V).  There
    the keeper-cut copy flips and the clean cell does not: the cut is visible to this bench
    once N has time to leak away.  (At 0.5 V the cut copy holds even in that window.)"""
    net = ROOT / f"build/ext/{CELL}.c.spice"
    cut = cmp.disconnect_keeper_gate(net, CELL, tmp_path / f"{CELL}.keeper_cut.c.spice")
    w = windows["longest"]
    assert (w["corner"], w["vdd"]) == ("ss", "0.5"), w
    res = cmp.noise_immunity({"clean": (net, CELL), "keeper_cut": (cut, CELL)}, corner="tt",
                             temp=25.0, vdds=[1.8], level=0.3, window=w["window_s"],
                             out_dir=tmp_path / "noise")
    assert res["cells"]["clean"]["pass"], _fig(res["cells"]["clean"])
    assert not res["cells"]["keeper_cut"]["pass"], _fig(res["cells"]["keeper_cut"])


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
