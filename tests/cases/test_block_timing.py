"""The routed blocks' timing set-up (issue 41) against its one statement, spec/limits.toml
[blocks.timing]: the clock period per supply, and per Liberty file the input transition, the load
on COMP, the derate and the RC corner (OpenRCX rule file) whose SPEF STA reads with it.

  * the spec itself: an entry for every Liberty file of lib/, its input transition inside every
    table's slew index of that file and its load inside every load index (no extrapolation), its
    RC corners' rule files present under $PDK_ROOT, one extraction model each;
  * every committed SDC (blocks/<x>/racmp_cmp16_<x>.<corner>.sdc), read here with the test's own
    reader, against the spec read here with tomllib; the generator's text equals the committed;
  * the flow: block a routed here with blocks/flow.tcl (a few seconds), OpenSTA with
    blocks/sta.tcl at every Liberty file; what STA applied (its write_sdc) and the SPEF it read
    (and the rule file that SPEF was extracted with) against the spec;
  * planted departures, each a patch on a copy (its first line says it is a deliberate test
    bug): one block's one corner's period, input transition, load or derate in its SDC; one
    corner's period, input transition, load, derate or RC corner in the STA script; one RC
    corner's rule file in the flow script; one corner's value in the spec.  Each must be caught
    for that block and corner only;
  * a missing or garbled SDC or spec entry: a clear error naming the file and the line or key.
"""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from racmp import block_timing as bt
from racmp import blocks

from conftest import ROOT

SPEC_PATH = ROOT / "spec/limits.toml"
SPEC = tomllib.loads(SPEC_PATH.read_text())["blocks"]["timing"]     # the test's own reading
CORNERS = blocks.LIB_CORNERS
TOPOS = sorted(blocks.BLOCKS)
BUG = "# DELIBERATE TEST BUG (tests/cases/test_block_timing.py): "


def want(corner):
    """The spec's set-up of one Liberty corner, read here (not through racmp.block_timing)."""
    e = SPEC[corner]
    supply = corner.rsplit("_", 1)[1]
    return {"period": SPEF_PERIOD[supply], "trans": e["input_transition_ns"], "load": e["load_pf"],
            "derate": e["derate"], "rc": e["rc"], "rules": SPEC["rc"][e["rc"]]}


SPEF_PERIOD = SPEC["period_ns"]


# ------------------------------------------------------------------ the spec itself

def test_spec_has_every_liberty_file():
    libs = sorted(p.name[len("racmp__"):-len(".lib")] for p in (ROOT / "lib").glob("racmp__*.lib"))
    assert libs, "no Liberty file in lib/"
    assert sorted(CORNERS) == libs
    for c in libs:
        assert c in SPEC, f"spec/limits.toml has no [blocks.timing.{c}]"
        assert c.rsplit("_", 1)[1] in SPEC["period_ns"], f"no period for {c}'s supply"


def _indices(lib_text, n):
    return [[float(x) for x in m.group(1).split(",")]
            for m in re.finditer(rf'index_{n}\s*\("([^"]*)"\)', lib_text)]


@pytest.mark.parametrize("corner", CORNERS)
def test_input_transition_and_load_inside_every_table(corner):
    text = (ROOT / f"lib/racmp__{corner}.lib").read_text()
    slews = _indices(text, 1)
    loads = [ix for ix in _indices(text, 2)]
    assert slews and loads, f"racmp__{corner}.lib: no index_1 / index_2"
    w = want(corner)
    lo, hi = max(ix[0] for ix in slews), min(ix[-1] for ix in slews)
    assert lo <= w["trans"] <= hi, (f"{corner}: input transition {w['trans']} ns outside the slew "
                                    f"index of some table ({lo}..{hi} ns in all)")
    lo, hi = max(ix[0] for ix in loads), min(ix[-1] for ix in loads)
    assert lo <= w["load"] <= hi, f"{corner}: load {w['load']} pF outside {lo}..{hi} pF"


def test_rc_rule_files_exist_with_one_model():
    for c in CORNERS:
        f = bt.rules_path(want(c)["rules"])
        assert f.exists(), f"{c}: RC corner {want(c)['rc']}: {f} missing"
        t = f.read_text()
        assert t.startswith("Extraction Rules for OpenRCX"), f
        assert re.findall(r"^DensityModel (\d+)", t, re.M) == ["0"], f"{f}: not one model"


def test_loader_reads_the_spec_as_written():
    spec = bt.load_spec()
    for c in CORNERS:
        w = want(c)
        got = spec[c]
        assert (got.period_ns, got.input_transition_ns, got.load_pf, got.rc, got.rc_rules) == \
            (w["period"], w["trans"], w["load"], w["rc"], w["rules"])
        assert got.derate is None if w["derate"] == "none" else got.derate == (
            w["derate"]["early"], w["derate"]["late"])


# ------------------------------------------------------------------ the committed SDCs

def _read_sdc_here(path):
    """The test's own reader: {'period': [..], 'trans': {ports: v}, 'load': {port: v}, 'derate': [..]}."""
    out = {"period": [], "trans": {}, "load": {}, "derate": [], "clock_port": []}
    for ln in path.read_text().splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        m = re.match(r"create_clock -name \w+ -period (\S+)(?: \[get_ports (\w+)\])?$", ln)
        if m:
            out["period"].append(float(m.group(1)))
            out["clock_port"].append(m.group(2))
            continue
        m = re.match(r"set_input_transition (\S+) (\[all_inputs\]|\[get_ports \{A\[\*\] B\[\*\]\}\])$", ln)
        if m:
            out["trans"][m.group(2)] = float(m.group(1))
            continue
        m = re.match(r"set_load (\S+) \[get_ports (\w+)\]$", ln)
        if m:
            out["load"][m.group(2)] = float(m.group(1))
            continue
        if ln.startswith("set_timing_derate"):
            out["derate"].append(ln)
            continue
        assert re.match(r"set_(in|out)put_delay 0 -clock \w+ \[get_ports", ln), f"{path}: {ln}"
    return out


@pytest.mark.parametrize("topo", TOPOS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_sdc_is_the_spec(topo, corner):
    p = blocks.sdc_path(topo, corner)
    assert p.exists(), f"missing {p}"
    got = _read_sdc_here(p)
    w = want(corner)
    clocked = blocks.BLOCKS[topo]().clocked
    assert got["period"] == [w["period"]], p
    assert got["clock_port"] == (["CLK"] if clocked else [None]), p
    key = "[all_inputs]" if clocked else "[get_ports {A[*] B[*]}]"
    assert got["trans"] == {key: w["trans"]}, p
    assert got["load"] == {"COMP": w["load"]}, p
    assert w["derate"] == "none" and got["derate"] == [], p


@pytest.mark.parametrize("topo", TOPOS)
def test_committed_sdc_is_regenerated(topo):
    spec = bt.load_spec()
    for c in CORNERS:
        assert blocks.sdc_path(topo, c).read_text() == bt.sdc_text(
            blocks.design_name(topo), spec[c], blocks.BLOCKS[topo]().clocked), c


def test_no_other_sdc_in_the_block_folders():
    """One SDC per block and Liberty file, nothing else the flow could read by mistake."""
    found = sorted(p.name for p in blocks.BLOCKS_DIR.glob("*/*.sdc"))
    assert found == sorted(blocks.sdc_path(t, c).name for t in TOPOS for c in CORNERS)


def test_check_blocks_on_the_committed_sdcs():
    assert bt.check_blocks(bt.load_spec(), blocks.BLOCKS_DIR, blocks.clocked()) == []


# ------------------------------------------------------------------ planted: one SDC departs

def _blocks_copy(tmp_path):
    d = tmp_path / "blocks"
    shutil.copytree(blocks.BLOCKS_DIR, d)
    return d


def _plant(path, old, new, why):
    text = path.read_text()
    assert text.count(old) == 1, (path, old)
    path.write_text(BUG + why + "\n" + text.replace(old, new))


SDC_CASES = [
    # (block, corner, old, new, what the problem says)
    ("a", "tt_025C_1v80", "-period 10.0", "-period 11.0", "period 11 ns, spec 10 ns"),
    ("d", "ss_025C_0v50", "-period 1000.0", "-period 900.0", "period 900 ns, spec 1000 ns"),
    ("b", "tt_025C_0v50", "set_input_transition 0.75", "set_input_transition 0.1",
     "input transition 0.1 ns on A, spec 0.75 ns"),
    ("c", "ss_025C_1v80", "set_input_transition 0.1", "set_input_transition 0.2",
     "input transition 0.2 ns on CLK, spec 0.1 ns"),
    ("a", "ss_025C_0v50", "set_load 0.005", "set_load 0.01", "load 0.01 pF on COMP, spec 0.005 pF"),
    ("c", "tt_025C_1v80", "set_load 0.005", "set_load 0.0045", "load 0.0045 pF on COMP"),
    ("b", "ss_025C_0v50", "set_load 0.005 [get_ports COMP]",
     "set_load 0.005 [get_ports COMP]\nset_timing_derate -late 1.05", "derate -late 1.05 set, spec: none"),
    ("d", "tt_025C_1v80", "set_load 0.005 [get_ports COMP]",
     "set_load 0.005 [get_ports COMP]\nset_timing_derate -early 0.95 -cell_delay",
     "derate -cell_delay -early 0.95 set, spec: none"),
]


@pytest.mark.parametrize("topo, corner, old, new, says", SDC_CASES)
def test_one_sdc_departing_is_caught_alone(tmp_path, topo, corner, old, new, says):
    d = _blocks_copy(tmp_path)
    _plant(blocks.sdc_path(topo, corner, d), old, new, f"{old!r} -> {new!r}")
    probs = bt.check_blocks(bt.load_spec(), d, blocks.clocked())
    assert probs, "not caught"
    assert all(p.startswith(f"block {topo} {corner} ") for p in probs), probs
    assert any(says in p for p in probs), probs


def test_a_changed_spec_value_is_caught_at_that_corner_only(tmp_path):
    """The spec moves (tt 0.5 V input transition 0.75 -> 1.5 ns) and the SDCs stay: every
    block's tt 0.5 V SDC departs, no other."""
    spec = tmp_path / "limits.toml"
    text = SPEC_PATH.read_text()
    old = "[blocks.timing.tt_025C_0v50]\ninput_transition_ns = 0.75"
    assert old in text
    spec.write_text(BUG + "tt 0.5 V input transition 1.5 ns\n"
                    + text.replace(old, "[blocks.timing.tt_025C_0v50]\ninput_transition_ns = 1.5"))
    probs = bt.check_blocks(bt.load_spec(spec), blocks.BLOCKS_DIR, blocks.clocked())
    assert sorted({p.split(" (")[0] for p in probs}) == [f"block {t} tt_025C_0v50" for t in TOPOS]
    assert all("spec 1.5 ns" in p for p in probs), probs


# ------------------------------------------------------------------ bad input: clear errors

@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("create_clock -name vclk -period 10.0", "create_clock -name vclk -period $racmp_period"),
     r"line \d+: '\$racmp_period' is not a number"),
    (lambda t: t.replace("set_load 0.005", "set_load 0.005 -pin_load"), r"line \d+: set_load <value> <ports>"),
    (lambda t: t + "set_clock_uncertainty 0.1 [all_clocks]\n", r"line \d+: command 'set_clock_uncertainty'"),
    (lambda t: t.replace("[get_ports {A[*] B[*]}]", "[get_ports {A[*] B[*]}", 1), r"line \d+: unbalanced \["),
])
def test_garbled_sdc_names_file_and_line(tmp_path, edit, says):
    d = _blocks_copy(tmp_path)
    p = blocks.sdc_path("a", "tt_025C_1v80", d)
    p.write_text(BUG + "garbled\n" + edit(p.read_text()))
    probs = bt.check_blocks(bt.load_spec(), d, blocks.clocked())
    assert len(probs) == 1 and probs[0].startswith("block a tt_025C_1v80: "), probs
    assert re.search(re.escape(str(p)) + " " + says, probs[0]), probs


def test_missing_sdc_is_named(tmp_path):
    d = _blocks_copy(tmp_path)
    blocks.sdc_path("c", "ss_025C_0v50", d).unlink()
    probs = bt.check_blocks(bt.load_spec(), d, blocks.clocked())
    assert len(probs) == 1 and "block c ss_025C_0v50" in probs[0] and "missing" in probs[0], probs


def _spec_copy(tmp_path, old, new):
    text = SPEC_PATH.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "limits.toml"
    p.write_text(BUG + f"{old!r} -> {new!r}\n" + text.replace(old, new))
    return p


@pytest.mark.parametrize("old, new, says", [
    ("[blocks.timing.ss_025C_1v80]\n", "[blocks.timing.ss_025C_1v8]\n",
     r"\[blocks\.timing\.ss_025C_1v80\] missing"),
    ("[blocks.timing.tt_025C_0v50]\ninput_transition_ns = 0.75\n", "[blocks.timing.tt_025C_0v50]\n",
     r"\[blocks\.timing\.tt_025C_0v50\]: no input_transition_ns"),
    ("[blocks.timing.ss_025C_0v50]\ninput_transition_ns = 2.0", "[blocks.timing.ss_025C_0v50]\ninput_transition_ns = \"2 ns\"",
     r"\[blocks\.timing\.ss_025C_0v50\] input_transition_ns: '2 ns' is not a positive number"),
    ("[blocks.timing.tt_025C_1v80]\ninput_transition_ns = 0.1\nload_pf = 0.005",
     "[blocks.timing.tt_025C_1v80]\ninput_transition_ns = 0.1\nload_pf = -0.005",
     r"\[blocks\.timing\.tt_025C_1v80\] load_pf: -0\.005 is not a positive number"),
    ("load_pf = 0.005\nderate = \"none\"\nrc = \"max\"\n\n[blocks.timing.tt_025C_0v50]",
     "load_pf = 0.005\nderate = \"nothing\"\nrc = \"max\"\n\n[blocks.timing.tt_025C_0v50]",
     r"\[blocks\.timing\.ss_025C_1v80\] derate = 'nothing'"),
    ("input_transition_ns = 2.0\nload_pf = 0.005\nderate = \"none\"\nrc = \"max\"",
     "input_transition_ns = 2.0\nload_pf = 0.005\nderate = \"none\"\nrc = \"typ\"",
     r"\[blocks\.timing\.ss_025C_0v50\] rc = 'typ' is not an RC corner"),
    ("period_ns = { 1v80 = 10.0, 0v50 = 1000.0 }", "period_ns = { 1v80 = 10.0 }",
     r"period_ns has no entry for supply 0v50"),
    ("period_ns = { 1v80 = 10.0, 0v50 = 1000.0 }", "period_ns = { 1v80 = 10.0, 0v50 = 1000.0",
     r"limits\.toml: not TOML"),
    ("[blocks.timing.tt_025C_1v80]\ninput_transition_ns = 0.1\n",
     "[blocks.timing.tt_025C_1v80]\ninput_transition_ns = 0.1\ninput_slew_ns = 0.1\n",
     r"\[blocks\.timing\.tt_025C_1v80\]: unknown key input_slew_ns"),
])
def test_garbled_spec_is_a_clear_error(tmp_path, old, new, says):
    p = _spec_copy(tmp_path, old, new)
    with pytest.raises(bt.SetupError, match=says):
        bt.load_spec(p)


def test_missing_spec_table_is_a_clear_error(tmp_path):
    p = tmp_path / "limits.toml"
    text = SPEC_PATH.read_text()
    cut = text.index("\n# Block timing set-up")
    p.write_text(BUG + "no [blocks.timing]\n" + text[:cut])
    with pytest.raises(bt.SetupError, match=r"limits\.toml: no table \[blocks\.timing\]"):
        bt.load_spec(p)
    with pytest.raises(bt.SetupError, match=r"missing"):
        bt.load_spec(tmp_path / "nothing.toml")


# ------------------------------------------------------------------ the flow: block a routed here

NEEDS_FLOW = pytest.mark.needs("openroad", "sta", pdk=True)   # the routed block a and its STA


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """Block a through blocks/flow.tcl (the committed flow, rule files from the spec)."""
    out = tmp_path_factory.mktemp("route") / "a"
    rc, log, _ = blocks.run_openroad("a", blocks.BLOCKS_DIR / "a", out, ROOT / "lef/racmp.lef",
                                     ROOT / "lib/racmp__tt_025C_1v80.lib", threads=1)
    assert rc == 0 and "RACMP_STAGE done" in log, log[-3000:]
    return out, log


def _run(out, log, sta_tcl=None, flow_log=None):
    """STA at every Liberty file as racmp.blocks.run_block pairs them; the run's record."""
    spec = bt.load_spec()
    rcx = blocks.rcx_extracted(flow_log or log, out)
    timing = {}
    for c in CORNERS:
        rc = spec[c].rc
        assert rc in rcx, f"flow.tcl extracted no SPEF for RC corner {rc}: {sorted(rcx)}"
        timing[c] = blocks.run_sta("a", out, ROOT / f"lib/racmp__{c}.lib", blocks.sdc_path("a", c),
                                   rcx[rc]["spef"], rc, sta_tcl=sta_tcl)
        assert timing[c]["ok"], (c, timing[c]["messages"])
    return {"block": "a", "rcx": rcx, "timing": timing}


@NEEDS_FLOW
def test_flow_extracts_each_rc_corner_with_its_rule_file(routed):
    out, log = routed
    rcx = blocks.rcx_extracted(log, out)
    want_rc = {want(c)["rc"]: want(c)["rules"] for c in CORNERS}
    assert set(rcx) == set(want_rc)
    for rc, rules in want_rc.items():
        assert rcx[rc]["rules"] == str(bt.rules_path(rules)), rc
    # the RC corners differ: the max corner's wire capacitance is above the nom corner's
    tot = {rc: sum(float(m.group(1)) for m in
                   re.finditer(r"^\*D_NET \S+ (\S+)", (out / Path(e["spef"]).name).read_text(), re.M))
           for rc, e in rcx.items()}
    assert tot["max"] > 1.03 * tot["nom"], tot


@NEEDS_FLOW
def test_flow_follows_the_spec(routed):
    out, log = routed
    r = _run(out, log)
    assert bt.check_run(r, bt.load_spec()) == []
    for c in CORNERS:
        w, t = want(c), r["timing"][c]
        assert t["period_ns"] == pytest.approx(w["period"], rel=1e-6)
        assert Path(t["spef"]).name == f"racmp_cmp16_a.{w['rc']}.spef"
        assert set(t["applied"]["transition"]) == set(t["inputs"])
        assert all(v == pytest.approx(w["trans"], rel=1e-6) for vs in t["applied"]["transition"].values()
                   for v in vs)
        assert t["applied"]["load"]["COMP"] == [pytest.approx(w["load"], rel=1e-6)]
        assert t["applied"]["derate"] == []


def _sta_copy(tmp_path, insert_after, lines, why):
    src = (blocks.BLOCKS_DIR / "sta.tcl").read_text()
    assert src.count(insert_after) == 1, insert_after
    p = tmp_path / "sta.tcl"
    p.write_text(src.replace(insert_after, insert_after + BUG + why + "\n" + lines + "\n"))
    return p


ONE_CORNER = "ss_025C_0v50"
IF_ONE = f"if {{[string match *{ONE_CORNER}* $::env(RACMP_LIB)]}}"


@NEEDS_FLOW
@pytest.mark.parametrize("lines, says", [
    (f"{IF_ONE} {{ create_clock -name vclk -period 900 }}", "STA period 900 ns, spec 1000 ns"),
    (f"{IF_ONE} {{ set_input_transition 0.75 [get_ports {{A[*] B[*]}}] }}",
     "STA input transition 0.75 ns on 32 port(s)"),
    (f"{IF_ONE} {{ set_input_transition 1.0 [get_ports {{B[3]}}] }}",
     "STA input transition 1 ns on 1 port(s) (B[3])"),
    (f"{IF_ONE} {{ set_load 0.01 [get_ports COMP] }}", "STA load 0.01 pF on COMP, spec 0.005 pF"),
    (f"{IF_ONE} {{ set_timing_derate -late 1.05 }}", "STA: derate -late 1.05 set, spec: none"),
    (f"{IF_ONE} {{ set spef [string map {{.max.spef .nom.spef}} $spef] }}",
     "STA read racmp_cmp16_a.nom.spef, extracted with rules.openrcx.sky130A.nom.calibre (RC corner "
     "nom); spec pairs RC corner max"),
])
def test_sta_departing_at_one_corner_is_caught_alone(routed, tmp_path, lines, says):
    out, log = routed
    where = "set spef $::env(RACMP_SPEF)\n" if "set spef" in lines else "read_sdc $::env(RACMP_SDC)\n"
    sta = _sta_copy(tmp_path, where, lines, "one corner departs from the spec")
    probs = bt.check_run(_run(out, log, sta_tcl=sta), bt.load_spec())
    assert probs, "not caught"
    assert all(p.startswith(f"block a {ONE_CORNER}: ") for p in probs), probs
    assert any(says in p for p in probs), probs


@NEEDS_FLOW
def test_flow_extracting_one_rc_corner_with_the_wrong_rules_is_caught(routed, tmp_path):
    """flow.tcl (copy) extracts the max corner with the nom rule file: both ss Liberty files
    (paired with max) depart, the tt ones do not."""
    out, _ = routed
    src = (blocks.BLOCKS_DIR / "flow.tcl").read_text()
    anchor = "foreach {rc rules} $::env(RACMP_RCX) {\n"
    assert src.count(anchor) == 1
    flow = tmp_path / "flow.tcl"
    flow.write_text(src.replace(anchor, anchor + "    " + BUG + "max extracted with the nom rules\n"
                                "    if {$rc eq \"max\"} { set rules [string map {.max. .nom.} $rules] }\n"))
    wd = tmp_path / "a"
    rc, log, _ = blocks.run_openroad("a", blocks.BLOCKS_DIR / "a", wd, ROOT / "lef/racmp.lef",
                                     ROOT / "lib/racmp__tt_025C_1v80.lib", threads=1, flow_tcl=flow)
    assert rc == 0, log[-2000:]
    probs = bt.check_run(_run(wd, log), bt.load_spec())
    assert sorted({p.split(":")[0] for p in probs}) == ["block a ss_025C_0v50", "block a ss_025C_1v80"]
    assert all("extracted with rules.openrcx.sky130A.nom.calibre (RC corner max)" in p for p in probs), probs


@NEEDS_FLOW
def test_run_record_without_extraction_or_applied_set_up_fails(routed):
    out, log = routed
    r = _run(out, log)
    assert bt.check_run({**r, "rcx": {}}, bt.load_spec()) == [
        "block a: no RC extraction recorded (blocks/flow.tcl's RACMP_RCX lines)"]
    del r["timing"]["tt_025C_0v50"]["applied"]
    probs = bt.check_run(r, bt.load_spec())
    assert len(probs) == 1 and probs[0].startswith("block a tt_025C_0v50: what STA applied was not"), probs
    with pytest.raises(bt.SetupError, match=r"missing \(blocks/sta\.tcl writes it"):
        bt.read_applied(out / "nothing.sdc")
