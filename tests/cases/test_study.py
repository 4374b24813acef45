"""The study of issue 6 (src/racmp/study), a reduced but real run on the extracted netlists in
build/ext, made by the session fixture `flow` (`make signoff`, conftest.py); a netlist still
missing after it, or a missing PDK_ROOT or ngspice, fails the tests that need it:

  one session at tt, 1.8 V: comparators a and b, plus two copies of b made at test time
    b_slow              racmp__dor4fb_1 with 20 fF added on node N (a slower detector);
    b_dc_reset_swapped  racmp__dor4fb_1 with its DC and RESET_B nets swapped (planted fault);
  the supply point (truth table + reference glitch), the minimum-glitch bisection both
  polarities, the DOR4 margins at ss 0.5 V and the keeper hold at ff 125 C, then the report.

Measured, not constant: the minimum flagged glitch must grow when N is loaded, and the swapped
copy must fail the working-supply criterion that the clean one passes.
"""
import json
import math
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

from racmp.char.comparator import swap_nets
from racmp.study import netlists as N
from racmp.study.glitch import DYN_MAX_FRAC, GLITCH_EDGE_FRAC, covering_vectors, ladder_up

DOR4 = "racmp__dor4fb_1"
NEEDED = ["racmp__buf_1", "racmp__xor2_1", "racmp__or4_1", DOR4, "racmp__dor4wk_1",
          "racmp__pgen_1"]
SLOW_CAP = 20e-15
STUDY_LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["study"]


@pytest.fixture(scope="module")
def ext_netlists(flow):
    """The extracted netlists the study reads, after `make signoff` (the `flow` fixture) ran;
    one that is still missing fails the test and is named."""
    missing = [c for c in NEEDED if not N.find_netlist(c)]
    if missing:
        pytest.fail(f"extracted netlists missing after make signoff: {', '.join(missing)} "
                    f"(looked in {', '.join(str(d) for d in N.NETLIST_DIRS)})", pytrace=False)


# ----------------------------------------------------------------------------- no simulation

def test_covering_vectors():
    seq = covering_vectors()
    single = {(a, b) for a, b in seq if bin(a ^ b).count("1") == 1}
    # every bit differs alone, once by A rising from 0 and once by B falling from 1
    for bit in range(4):
        assert (1 << bit, 0) in single and (15, 15 ^ (1 << bit)) in single
    for k in range(1, len(seq)):          # every difference is entered from an equal pair
        if seq[k][0] != seq[k][1]:
            assert seq[k - 1][0] == seq[k - 1][1]
    assert any(seq[k][0] == seq[k][1] and seq[k - 1][0] == seq[k - 1][1] and seq[k] != seq[k - 1]
               for k in range(1, len(seq)))   # equal -> equal with inputs switching (energy)


def test_ladder():
    assert ladder_up(29.9e-9) == pytest.approx(40e-9)
    assert ladder_up(2.35e-6) == pytest.approx(4e-6)
    assert ladder_up(1e-6) == pytest.approx(1e-6)


def test_missing_cells_are_not_run(tmp_path):
    r = N.our_comparator("d", dirs=(tmp_path,))
    assert isinstance(r, str) and r.startswith("not run")


@pytest.mark.needs("ngspice", pdk=True)
def test_kit_row_read_from_pdk(ext_netlists):
    k = N.kit_comparator()
    assert k.files["xor"].startswith(os.environ["PDK_ROOT"])
    assert ".subckt sky130_fd_sc_hd__xor2_1" in k.text and ".subckt sky130_fd_sc_hd__or4_1" in k.text
    # never copied into the repository
    for p in list((ROOT / "src").rglob("*")) + list((ROOT / "tests").rglob("*")):
        if p.is_file() and p.suffix in (".spice", ".sp", ".cir"):
            assert "subckt sky130_fd_sc_hd__or4_1" not in p.read_text(errors="ignore"), p


# ----------------------------------------------------------------------------- the reduced run

@pytest.fixture(scope="module")
def study(ext_netlists, tmp_path_factory):
    from racmp.study.__main__ import run_study
    out = tmp_path_factory.mktemp("study")
    net = N.find_netlist(DOR4)
    slow = N.add_node_cap(net, DOR4, SLOW_CAP, out / "dor4fb_slow.c.spice")
    swapped = swap_nets(net, DOR4, "DC", "RESET_B", out / "dor4fb_dc_reset_swapped.c.spice")
    comps = {"a": N.our_comparator("a"), "b": N.our_comparator("b"),
             "b_slow": N.our_comparator("b_slow", {DOR4: slow}, topo="b"),
             "b_dc_reset_swapped": N.our_comparator("b_dc_reset_swapped", {DOR4: swapped},
                                                    topo="b")}
    for lab, c in comps.items():
        assert not isinstance(c, str), (lab, c)
    plan = {"mode": "test", "corners": ["tt"], "supplies": [1.8], "refine_steps": 0,
            "bisect_vdds": [1.8], "step_check": {}, "margins": {"ss": (25.0, [0.5])}}
    res = run_study(plan, out, jobs=2, comps=comps)
    return res, out


def _mg(res, lab, pol):
    return res["corners"]["tt"]["min_glitch"]["1.8"][pol]["labels"][lab]


@pytest.mark.needs("ngspice", pdk=True)
def test_supply_point(study):
    res, _ = study
    p = res["corners"]["tt"]["points"]["1.8"]
    W = p["calib"]["window"]
    assert p["calib"]["source"] == "pgen" and 0 < W < p["calib"]["T"]
    for lab in ("a", "b", "b_slow"):
        x = p["labels"][lab]
        assert x["works"], (lab, x["why"])
        t = x["truth_table"]
        assert t["energy_diff_core_j"] > 0 and t["energy_equal_core_j"] > 0
        assert t["leakage_core_w"] > 0
    # the planted fault fails the working criterion that the clean DOR4 passes
    bad = p["labels"]["b_dc_reset_swapped"]
    assert not bad["works"] and not bad["truth_table"]["pass"], bad["why"]


@pytest.mark.needs("ngspice", pdk=True)
def test_min_glitch_found_and_stated_at_pin(study):
    res, _ = study
    W = res["corners"]["tt"]["points"]["1.8"]["calib"]["window"]
    for lab in ("a", "b"):
        for pol in ("pos", "neg"):
            r = _mg(res, lab, pol)
            assert r["status"] == "found", (lab, pol, r)
            w = r["min_width_src_s"]
            assert GLITCH_EDGE_FRAC * W < w < DYN_MAX_FRAC * W
            assert r["not_flagged_src_s"] < w <= r["not_flagged_src_s"] * 1.031
            # the pulse really reached the pin, and its width there is measured
            assert 0.5 * w < r["min_width_pin_s"] < 1.5 * w
            if lab == "b":
                assert r["at_min"]["pin_in_window"]
                assert r["at_min"]["comp_max_frac"] >= 0.9
            else:
                # flagged = COMP past the capture threshold of the spec, not below it
                assert r["at_min"]["comp_max_frac"] >= STUDY_LIMITS["static_flag_frac"], r["at_min"]
                assert r["at_min"]["above_half_s"] > 0


@pytest.mark.needs("ngspice", pdk=True)
def test_slower_detector_needs_wider_glitch(study):
    res, _ = study
    for pol in ("pos", "neg"):
        fast, slow = _mg(res, "b", pol), _mg(res, "b_slow", pol)
        assert fast["status"] == "found" and slow["status"] == "found", (fast, slow)
        assert slow["min_width_src_s"] > 1.2 * fast["min_width_src_s"], (
            pol, fast["min_width_src_s"], slow["min_width_src_s"])


@pytest.mark.needs("ngspice", pdk=True)
def test_margins(study):
    res, _ = study
    m = res["margins"]["ss"]["vdds"]["0.5"]
    W = m["window"]["window_s"]
    assert W and W > 0
    for cell in ("dor4fb", "dor4wk"):
        pd = m["pulldown"][cell]
        assert pd["pass"] and 0 < pd["detect_s"] < W and pd["margin_s"] > 0
        for sh in ("dc", "pulse"):
            n = m["noise"][sh]["cells"][cell]
            assert n["status"] == "found", n
            assert 0 < n["no_flip_frac"] < n["flip_frac"] <= 1
    hold = res["hold"]["measured"]["cells"]
    for cell in ("dor4fb", "dor4wk"):
        assert hold[cell]["pass"], hold[cell]


@pytest.mark.needs("ngspice", pdk=True)
def test_report(study, tmp_path):
    from racmp.study.report import write_report
    res, out = study
    text = write_report(res, tmp_path / "study.md")
    for s in ("## Answer", "## Ranking, tt", "## Minimum detectable glitch vs supply",
              "## Windows and periods used per supply", "## DOR4 margin tests",
              "### Keeper hold (leakage), ff 125 C", "(b) DOR4 feedback keeper"):
        assert s in text, s
    assert json.loads((out / "study.json").read_text())["plan"]["mode"] == "test"


def test_study_limits_missing_or_garbled(tmp_path):
    from racmp.study.glitch import study_limits
    assert study_limits()["static_flag_frac"] == STUDY_LIMITS["static_flag_frac"]
    with pytest.raises(RuntimeError, match="nokit.toml"):
        study_limits(tmp_path / "nokit.toml")
    for text in ("[study]\nstatic_flag_frac = \n", "[char]\nx = 1\n", "[study]\nstatic_flag_frac = 1.2\n",
                 "[study]\nstatic_flag_frac = 0\n"):
        p = tmp_path / "limits.toml"
        p.write_text(text)
        with pytest.raises(RuntimeError, match="limits.toml"):
            study_limits(p)
