"""Schmitt-trigger cells (issue 5): sign-off, extracted truth tables, hysteresis (racmp.char.hysteresis)
on the extracted netlists the session's `make signoff` wrote, and damaged copies of the stinv_1 netlist
(feedback transistor's gate cut, made here in a tmp dir) that the hysteresis check must catch."""
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from racmp.cells import schmitt
from racmp.char import hysteresis as H

from conftest import ROOT

# the bench's limits, from the spec (never from the module under test)
LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["schmitt"]
QS_SHIFT_MAX = LIMITS["qs_shift_abs_mv"] * 1e-3     # V

pytestmark = pytest.mark.needs("ngspice", pdk=True)

NAMES = [s.name for s in schmitt.SPECS]
STINV = "racmp__stinv_1"
DRC = ("magic_drc_row", "magic_drc_array", "klayout_drc_cell", "klayout_drc_row", "klayout_drc_array")


def test_registry_matches_bench():
    assert NAMES == H.SCHMITT
    for s in schmitt.SPECS:
        assert s.kind == "logic"
        assert s.outputs == (("Y",) if s.function.get("Y", "").startswith("~") else ("X",))


@pytest.mark.parametrize("name", NAMES)
def test_schmitt_signoff(signoff_results, name):
    res = signoff_results.get(name)
    assert res is not None, f"{name}: no sign-off result"
    for check in DRC:
        assert res["checks"][check]["ok"] and res["checks"][check]["count"] == 0, (check, res["checks"][check])
    assert res["checks"]["lvs"]["ok"], res["checks"]["lvs"]
    assert res["checks"]["devices"]["extracted"] == res["checks"]["devices"]["schematic"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("vdd", ["1.8", "0.5"])
@pytest.mark.parametrize("name", NAMES)
def test_schmitt_truth_table(func_results, name, corner, vdd):
    res = func_results[corner]
    assert res is not None, f"no functional result for {corner}"
    r = res["cells"][name]["vdd"][vdd]
    assert r["pass"], "\n".join(r["failures"])


@pytest.fixture(scope="session")
def hyst(flow, tmp_path_factory):
    return H.run(netlist_dir=ROOT / "build/ext", kind="c", verilog_dir=ROOT / "verilog",
                 out_dir=tmp_path_factory.mktemp("hyst"))


def test_hysteresis_passes(hyst):
    assert hyst["pass"], "\n".join(hyst["failures"])


@pytest.mark.parametrize("name", NAMES)
def test_every_input_has_a_window(hyst, name):
    spec = next(s for s in schmitt.SPECS if s.name == name)
    for corner in ("tt", "ss"):
        for pin in spec.inputs:
            per = hyst["results"][corner]["tran"][f"{name}:{pin}"]
            for vk, a in per.items():
                assert a["window"] >= LIMITS["min_window_frac"] * float(vk), (corner, pin, vk, a)
                assert a["vt_plus"] > a["vt_minus"]
                assert a["rail_err_frac"] <= LIMITS["rail_frac"]


def test_reference_inverter_shows_no_window(hyst):
    for corner in ("tt", "ss"):
        for vk, a in hyst["results"][corner]["tran"]["racmp__inv_1:A"].items():
            assert abs(a["window"]) < LIMITS["ref_max_frac"] * float(vk), (corner, vk, a)


def test_noise_margins_at_half_volt(hyst):
    """Every cell of the comparison gets NML/NMH at 0.5 V; the Schmitt inverter's sum is larger
    than that of our plain inverter (the hysteresis widens the accepted input ranges)."""
    for corner in ("tt", "ss"):
        R = hyst["results"][corner]
        for key in ["racmp__inv_1:A", "racmp__xor2_1:A", "racmp__or4_1:A"] + [f"{n}:A" for n in NAMES]:
            a = R["tran"][key]["0.5"]
            assert a["nml"] is not None and a["nmh"] is not None, (corner, key)
        for key in [f"{k}:A" for k in H.KIT_CELLS]:
            assert key in R["dc"], (corner, key)
        st, inv = R["tran"][f"{STINV}:A"]["0.5"], R["tran"]["racmp__inv_1:A"]["0.5"]
        assert st["nml"] + st["nmh"] > inv["nml"] + inv["nmh"], (corner, st, inv)


def test_every_vt_is_quasi_static(hyst):
    """Every run re-runs each supply with the ramp QS_FACTOR x slower in the same session; no VT
    of our cells may move by more than QS_SHIFT_MAX (the judge fails the run otherwise)."""
    for corner in ("tt", "ss"):
        for key, per in hyst["results"][corner]["tran"].items():
            for vk, a in per.items():
                assert a["qs_shift"] is not None and a["qs_shift"] <= QS_SHIFT_MAX, (corner, key, vk, a)


def test_fast_ramp_is_not_quasi_static(tmp_path):
    """The quasi-static check is a real one: the former 4 ms ramp at 0.5 V (1/250 of today's)
    lags the fold of stinv_1 by a few mV, its 2x slower rerun moves VT- by more than
    QS_SHIFT_MAX, and the run fails naming the cell, input, corner and supply."""
    s = H.run(cells=[STINV], corners=("ss",), vdds=(0.5,), verilog_dir=ROOT / "verilog",
              netlist_dir=ROOT / "build/ext", out_dir=tmp_path / "fast", kit=False, refs=False,
              ramp_scale=4e-3 / H.ramp_time(0.5))
    assert not s["pass"]
    assert any(m.startswith(f"{STINV} input A corner=ss vdd=0.5: not quasi-static") for m in s["failures"]), \
        s["failures"]


def cut_feedback_gate(text, polarity):
    """The extracted stinv netlist with the feedback transistor's gate cut: the device of
    `polarity` ('n' or 'p') whose gate is Y and whose source/drain touches the opposite rail gets
    a gate node of its own, held off through 1 Tohm (a cut poly gate leaks to the rail that turns
    it off). Exactly one device must match."""
    rail, off = ("VPWR", "VGND") if polarity == "n" else ("VGND", "VPWR")
    out, hits = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].endswith(f"{polarity}fet_01v8_lvt") \
                and f[2] == "Y" and rail in (f[1], f[3]):
            f[2] = "FB_CUT"
            line = " ".join(f)
            hits += 1
        if line.lower().startswith(".ends"):
            out.append(f"RFB_CUT FB_CUT {off} 1e12")
        out.append(line)
    assert hits == 1, f"expected one {polarity} feedback device, found {hits}"
    return "\n".join(out) + "\n"


def _damaged(tmp_path, polarity):
    d = tmp_path / f"cut_{polarity}"
    d.mkdir()
    text = (ROOT / f"build/ext/{STINV}.c.spice").read_text()
    (d / f"{STINV}.c.spice").write_text(cut_feedback_gate(text, polarity))
    return d


def test_feedback_pfet_cut_fails(flow, tmp_path):
    """Cutting the gate of MPF (the feedback pfet, which carries most of the window at 0.5 V where
    lvt pfets are the strong side) closes the window below 5 % of VDD: the CLI exits 1 and names
    the cell, input, corner and supply."""
    d = _damaged(tmp_path, "p")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    r = subprocess.run([sys.executable, "-m", "racmp.char.hysteresis", "--cells", STINV,
                        "--netlist-dir", str(d), "--kind", "c", "--verilog-dir", str(ROOT / "verilog"),
                        "--no-kit", "--no-refs", "--out-dir", str(tmp_path / "out_p")],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"FAIL {STINV} input A corner=tt vdd=0.5: hysteresis window" in r.stdout, r.stdout


def test_clean_copy_passes_same_way(flow, tmp_path):
    """The same CLI call on an unmodified copy passes (the failure above is the damage)."""
    d = tmp_path / "clean"
    d.mkdir()
    shutil.copy(ROOT / f"build/ext/{STINV}.c.spice", d)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    r = subprocess.run([sys.executable, "-m", "racmp.char.hysteresis", "--cells", STINV,
                        "--netlist-dir", str(d), "--kind", "c", "--verilog-dir", str(ROOT / "verilog"),
                        "--no-kit", "--no-refs", "--out-dir", str(tmp_path / "out")],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr


def test_feedback_nfet_cut_narrows_window(hyst, tmp_path):
    """Cutting MNF's gate leaves a one-sided Schmitt (the pfet feedback still lowers VT-): the
    window stays above 5 % (measured 73-107 mV), so the criterion does not fail, but the bench
    sees VT+ fall back and the window shrink at every corner and supply."""
    d = _damaged(tmp_path, "n")
    s = H.run(cells=[STINV], netlists={STINV: d / f"{STINV}.c.spice"}, verilog_dir=ROOT / "verilog",
              out_dir=tmp_path / "out_n", kit=False, refs=False)
    for corner in ("tt", "ss"):
        for vk, bad in s["results"][corner]["tran"][f"{STINV}:A"].items():
            good = hyst["results"][corner]["tran"][f"{STINV}:A"][vk]
            assert bad["window"] < 0.8 * good["window"], (corner, vk, bad["window"], good["window"])
            assert bad["vt_plus"] < good["vt_plus"] - 0.02 * float(vk)
