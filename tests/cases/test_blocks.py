"""Routed blocks (issue 7): committed netlists equal the generator's, every cell is used, each block
routes and its merged GDS passes both DRCs and LVS with timing at every Liberty file; damage planted
in a merged block is caught by the same checks."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from racmp import blocks
from racmp.cells import CELLS
from racmp.verify import drc

from conftest import ROOT

OUT = ROOT / "build/blocks"
TOPOS = list(blocks.BLOCKS)


@pytest.mark.parametrize("topo", TOPOS)
def test_committed_netlist_is_regenerated(topo):
    assert blocks.netlist_path(topo).read_text() == blocks.BLOCKS[topo]().text()


@pytest.mark.parametrize("topo", TOPOS)
def test_block_files_exist(topo):
    d = blocks.BLOCKS_DIR / topo
    for f in ("config.tcl", f"{blocks.design_name(topo)}.v"):
        assert (d / f).exists(), f"missing {d / f}"
    for c in blocks.LIB_CORNERS:       # one SDC per Liberty file (test_block_timing.py: its values)
        assert blocks.sdc_path(topo, c).exists(), f"missing {blocks.sdc_path(topo, c)}"


@pytest.mark.parametrize("topo", TOPOS)
def test_block_uses_registered_cells(topo):
    unknown = [c for c in blocks.BLOCKS[topo]().cells() if c not in CELLS]
    assert not unknown, f"block {topo} uses cells that are not in the registry: {unknown}"


def test_every_cell_is_in_a_block():
    unused = [c for c, ts in blocks.coverage().items() if c in CELLS and not ts]
    assert not unused, f"cells used by no block: {unused}"


def test_block_d_netlist_holds_every_cell():
    """Issue 46: one block (d) instantiates every registered cell; tap and fill come from the flow."""
    have = set(blocks.BLOCKS["d"]().cells()) | set(blocks.PHYSICAL)
    assert have == set(CELLS), sorted(set(CELLS) ^ have)


def test_def_macros_and_every_cell_blocks():
    d = "COMPONENTS 3 ;\n    - x0 racmp__xor2_1 + PLACED ( 0 0 ) N ;\n    - f racmp__fill_1 + PLACED ( 1 0 ) N ;\n" \
        "    - x1 racmp__xor2_1 + PLACED ( 2 0 ) N ;\nEND COMPONENTS\n"
    assert blocks.def_macros(d) == ["racmp__fill_1", "racmp__xor2_1"]
    with pytest.raises(ValueError):
        blocks.def_macros("NETS 0 ;\nEND NETS\n")
    res = {"a": {"passed": True, "def_macros": ["m1"]}, "b": {"passed": True, "def_macros": ["m1", "m2"]},
           "c": {"passed": False, "def_macros": ["m1", "m2"]}, "d": {"passed": True}}
    assert blocks.every_cell_blocks(res, ["m1", "m2"]) == ["b"]
    res["b"]["def_macros"] = ["m2"]                       # one macro short: no block
    assert blocks.every_cell_blocks(res, ["m1", "m2"]) == []


def test_netlist_pins_match_the_registry():
    for topo in TOPOS:
        for name, cell, pins in blocks.BLOCKS[topo]().insts:
            spec = CELLS.get(cell)
            if spec is not None:
                assert set(pins) == set(spec.inputs) | set(spec.outputs), (topo, name)


def test_def_wire_stats(tmp_path):
    d = tmp_path / "t.def"
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\nNETS 1 ;\n    - n ( a A ) ( b B ) + USE SIGNAL\n"
                 "      + ROUTED met2 ( 0 0 ) ( * 2000 ) M1M2_PR ( 1000 * ) ;\nEND NETS\n")
    assert blocks.def_wire_stats(d) == (3.0, 1)


# ---------------------------------------------------------------------------------------------
# the flow itself (what `make blocks` runs), on the cells `make signoff` built
# ---------------------------------------------------------------------------------------------
needs_tools = pytest.mark.needs("openroad", "sta", "magic", "netgen", "klayout", "ngspice", pdk=True)


@pytest.fixture(scope="session")
def block_results(flow):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "racmp.blocks", "run", "--out", str(OUT),
                        "--report", str(OUT / "blocks_test.md")], cwd=ROOT, capture_output=True, text=True, env=env)
    print(p.stdout[-4000:], p.stderr[-4000:])
    return blocks.load_results(OUT)


# Every block must route and sign off.
SIGNOFF_CASES = list(TOPOS)


@needs_tools
@pytest.mark.parametrize("topo", SIGNOFF_CASES)
def test_block_signed_off(block_results, topo):
    r = block_results.get(topo)
    assert r is not None, f"block {topo} was not run"
    assert "error" not in r, r["error"]
    assert r["route_violations"] == 0
    assert not r["merge_problems"], r["merge_problems"]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]
    assert r["lvs"]["ok"], r["lvs"]
    # the run's STA set-up (what STA applied, the SPEF it read) is spec/limits.toml [blocks.timing]
    assert r["setup_problems"] == [], r["setup_problems"]
    for corner in blocks.LIB_CORNERS:
        assert corner in r["timing"], f"no timing with racmp__{corner}.lib"
        t = r["timing"][corner]
        assert t["ok"] and (t["max"] or t["unconstrained"]), t


# ---------------------------------------------------------------------------------------------
# damage planted in a signed-off merged block must be caught
# ---------------------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def clean_block(block_results):
    for topo, r in sorted(block_results.items()):
        if r.get("passed"):
            return topo, r
    pytest.fail("no block passed sign-off, nothing to damage")


def _copy_with(tmp_path, topo, r, edit):
    import klayout.db as db
    design = r["design"]
    ly = db.Layout()
    ly.read(str(OUT / topo / f"{design}.gds"))
    edit(ly, ly.cell(design))
    path = tmp_path / f"{design}.gds"
    ly.write(str(path))
    return path, design


@needs_tools
def test_met2_spacing_cut_is_caught(clean_block, tmp_path):
    """A met2 wire 0.10 um from a routed met2 wire (m2.2 asks 0.14)."""
    import klayout.db as db
    topo, r = clean_block

    def edit(ly, top):
        m2 = ly.layer(69, 20)
        box = max((s.bbox() for s in top.shapes(m2).each()), key=lambda b: b.height())
        top.shapes(m2).insert(db.Box(box.right + 100, box.bottom, box.right + 240, box.top))

    gds, design = _copy_with(tmp_path, topo, r, edit)
    n, rules = drc.magic_drc(gds, design, tmp_path / "magic")
    assert n > 0 and any("Metal2 spacing" in x for x in rules), rules
    found = drc.klayout_drc([(gds, design)], tmp_path / "klayout")[str(gds)]
    assert found[0] > 0 and any(x.startswith("m2.2") for x in found[1]), found


@needs_tools
def test_removed_via_is_caught_by_lvs(clean_block, tmp_path):
    """Delete every via1 cut of one signal route: the net opens and LVS must fail."""
    topo, r = clean_block

    def edit(ly, top):
        via = ly.layer(68, 44)
        # vias are placed as VIA_* cells: delete one instance of a via1 cell in the top cell
        for inst in top.each_inst():
            c = ly.cell(inst.cell_index)
            if c.name.startswith("VIA_M1M2") and not c.shapes(via).is_empty():
                inst.delete()
                return
        raise AssertionError("no via1 instance found")

    gds, design = _copy_with(tmp_path, topo, r, edit)
    ok, reason, _, _ = blocks.block_lvs(gds, design, OUT / topo / f"{design}.pwr.v", ROOT / "schematics",
                                        tmp_path / "lvs")
    assert not ok, reason


# ---------------------------------------------------------------------------------------------
# issue 44: every routed block within its Liberty files' own limits (max_transition,
# max_capacitance, max_fanout), judged by blocks.parse_limits / limit_problems on blocks/sta.tcl's
# report_check_types section
# ---------------------------------------------------------------------------------------------
LIMITS_LOG = """RACMP_LIMITS_BEGIN
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
i0/A                                   75.000000  105.114800  -30.114800 (VIOLATED)
na/Y                                   75.000000  105.114800  -30.114800 (VIOLATED)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
na/Y                                    0.003580    0.007000   -0.003420 (VIOLATED)

RACMP_LIMITS_END
"""


WORST_MET = """RACMP_WORST_BEGIN
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
o3/A                                    1.250000    0.334998    0.915002 (MET)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
x12/X                                   0.025425    0.005019    0.020405 (MET)

RACMP_WORST_END
"""
LIB_STATES = "library (x) { default_max_transition : 1.25; pin (Y) { max_capacitance : 0.01; } }"


def test_judge_limits_adds_a_violation_left_out_of_violators():
    """OpenSTA's -violators omits a max_capacitance violation under 1 fF (its compare with 0 has a
    1e-15 SI tolerance); the least-slack row, 0.92 fF over, is judged a violation all the same."""
    empty = "RACMP_LIMITS_BEGIN\nRACMP_LIMITS_END\n"
    under = WORST_MET.replace("x12/X                                   0.025425    0.005019    0.020405 (MET)",
                              "na/Y                                    0.002800    0.003721   -0.000921 (VIOLATED)")
    rows = blocks.judge_limits(empty + under, LIB_STATES)
    assert [(r["kind"], r["pin"], r["slack"]) for r in rows] == [("max_capacitance", "na/Y", -0.000921)]
    assert blocks.judge_limits(empty + WORST_MET, LIB_STATES) == []
    # listed in both: counted once
    both = LIMITS_LOG + WORST_MET.replace(
        "x12/X                                   0.025425    0.005019    0.020405 (MET)",
        "na/Y                                    0.003580    0.007000   -0.003420 (VIOLATED)")
    assert len(blocks.judge_limits(both, LIB_STATES)) == 3


@pytest.mark.parametrize("log, lib, why", [
    (LIMITS_LOG, LIB_STATES, "no RACMP_WORST section"),
    (LIMITS_LOG + WORST_MET.replace("max capacitance\n", ""), LIB_STATES, "garbled: rows before their kind"),
    (LIMITS_LOG + WORST_MET.split("max capacitance")[0] + "RACMP_WORST_END\n", LIB_STATES,
     "the Liberty states max_capacitance, OpenSTA checked none"),
    (LIMITS_LOG + WORST_MET, LIB_STATES + " max_fanout : 4;", "the Liberty states max_fanout, OpenSTA checked none"),
    (LIMITS_LOG + WORST_MET.replace("0.915002 (MET)", "-0.915002 (MET)"), LIB_STATES, "verdict against slack"),
])
def test_judge_limits_refuses(log, lib, why):
    with pytest.raises(blocks.LimitsError):
        blocks.judge_limits(log, lib)


def test_parse_limits_reads_every_violator():
    rows = blocks.parse_limits(LIMITS_LOG)
    assert [(r["kind"], r["pin"]) for r in rows] == [
        ("max_transition", "i0/A"), ("max_transition", "na/Y"), ("max_capacitance", "na/Y")]
    assert rows[2]["limit"] == 0.00358 and rows[2]["value"] == 0.007


def test_parse_limits_empty_section_is_no_violator():
    assert blocks.parse_limits("x\nRACMP_LIMITS_BEGIN\nRACMP_LIMITS_END\n") == []


@pytest.mark.parametrize("log, why", [
    ("RACMP_MAX_END\n", "missing section"),
    (LIMITS_LOG.replace("RACMP_LIMITS_END\n", ""), "section not closed"),
    (LIMITS_LOG.replace("max capacitance\n", "max capacitance\nWarning: something\n"), "unknown line"),
    (LIMITS_LOG.replace("-0.003420 (VIOLATED)", "-0.003420 (MET)"), "MET row among violators"),
    (LIMITS_LOG.replace("-0.003420 (VIOLATED)", "0.003420 (VIOLATED)"), "positive slack"),
    (LIMITS_LOG.replace("-0.003420 (VIOLATED)", "-0.001000 (VIOLATED)"), "slack != limit - value"),
    (LIMITS_LOG.replace("max slew\n", ""), "row before its kind"),
    (LIMITS_LOG.replace("0.007000", "0.00x000"), "garbled number"),
])
def test_parse_limits_refuses_what_it_cannot_read(log, why):
    with pytest.raises(blocks.LimitsError):
        blocks.parse_limits(log)


def _timing(corners_rows):
    return {"timing": {c: {"lib": f"lib/racmp__{c}.lib", "ok": True, "limits": rows}
                       for c, rows in corners_rows.items()}}


def test_one_corner_of_one_block_over_a_limit_fails_only_that_block():
    """Four blocks x four Liberty files; one pin of block c at ss 0.5 V over its max_capacitance
    (one side: over; the other side, just under, passes); a block whose check did not run fails."""
    over = {"kind": "max_capacitance", "pin": "n3/Z", "limit": 0.0042, "value": 0.00421, "slack": -0.00001}
    res = {t: _timing({c: [] for c in blocks.LIB_CORNERS}) for t in "abcd"}
    res["c"]["timing"]["ss_025C_0v50"]["limits"] = [over]
    probs = {t: blocks.limit_problems(r) for t, r in res.items()}
    assert probs["a"] == probs["b"] == probs["d"] == []
    assert len(probs["c"]) == 1 and "racmp__ss_025C_0v50.lib" in probs["c"][0] and "n3/Z" in probs["c"][0]
    res["b"]["timing"]["tt_025C_1v80"]["limits"] = None          # the check did not run
    res["b"]["timing"]["tt_025C_1v80"]["limits_error"] = "racmp__tt_025C_1v80.lib: no RACMP_LIMITS section"
    assert blocks.limit_problems(res["b"]) == ["racmp__tt_025C_1v80.lib: no RACMP_LIMITS section"]
    del res["a"]["timing"]["tt_025C_0v50"]["limits"]               # no key at all
    assert blocks.limit_problems(res["a"]) == ["racmp__tt_025C_0v50.lib: the limit check did not run"]


def test_passed_needs_the_limit_check():
    base = {"route_violations": 0, "merge_problems": [], "magic_drc": {"count": 0},
            "klayout_drc": {"count": 0}, "lvs": {"ok": True}, "setup_problems": []}
    ok = dict(base, **_timing({c: [] for c in blocks.LIB_CORNERS}))
    assert blocks.passed(ok)
    bad = dict(base, **_timing({c: [] for c in blocks.LIB_CORNERS}))
    bad["timing"]["tt_025C_1v80"]["limits"] = [
        {"kind": "max_transition", "pin": "na/A", "limit": 1.25, "value": 1.3939, "slack": -0.1439}]
    assert not blocks.passed(bad)
    text = blocks.report_text({"d": dict(bad, block="d", cells={}, times={}, passed=False)})
    assert "Liberty limit: racmp__tt_025C_1v80.lib: na/A max_transition 1.25, has 1.3939" in text
    assert "| d | racmp__tt_025C_1v80.lib | None | 1 | 0 | 0 | FAIL: na/A 1.3939 > 1.25 |" in text
    unread = dict(base, **_timing({c: [] for c in blocks.LIB_CORNERS}))
    unread["timing"]["ss_025C_1v80"]["limits"] = None
    assert not blocks.passed(unread)


@needs_tools
def test_a_routed_block_holds_every_lef_macro(block_results):
    """Issue 46: a block placed and routed by OpenROAD in this run, signed off (DRC, LVS) and timed
    with every Liberty file, whose DEF holds every macro of lef/racmp.lef."""
    from racmp.lef import parse_lef
    macros = sorted(parse_lef((ROOT / "lef/racmp.lef").read_text()))
    assert len(macros) == len(CELLS), (len(macros), len(CELLS))
    whole = blocks.every_cell_blocks(block_results, macros)
    missing = {t: sorted(set(macros) - set(r.get("def_macros") or [])) for t, r in block_results.items()}
    assert whole, f"no passed block holds every macro; missing per block: {missing}"
    for t in whole:
        assert sorted(block_results[t]["timing"]) == sorted(blocks.LIB_CORNERS), t


@needs_tools
@pytest.mark.parametrize("topo", SIGNOFF_CASES)
def test_block_within_liberty_limits(block_results, topo):
    r = block_results.get(topo)
    assert r is not None and r.get("timing"), f"block {topo} has no timing"
    for c in blocks.LIB_CORNERS:
        assert c in r["timing"], f"block {topo}: no run with racmp__{c}.lib"
    assert blocks.limit_problems(r) == [], blocks.limit_problems(r)


@needs_tools
def test_case_c_block_limits(block_results):
    """../shared/cases/c-block-limits: an OpenSTA run apart from the flow's, on every routed block
    and Liberty file; its output must be what its expected.txt states."""
    case = ROOT.parent / "shared/cases/c-block-limits"
    want = re.search(r'prints "([^"]+)"', (case / "expected.txt").read_text())
    assert want, f"{case / 'expected.txt'}: no printed line stated"
    p = subprocess.run(["bash", str(case / "run.sh"), str(ROOT)], capture_output=True, text=True)
    print(p.stdout[-3000:], p.stderr[-2000:])
    lines = p.stdout.strip().splitlines()
    assert p.returncode == 0 and lines and lines[-1] == want.group(1), p.stdout[-3000:]


# planted: a Liberty copy with one limit of one cell pin set just past / just inside the value
# the routed block has there (block a: of is its one racmp__or4_2, ob its one racmp__buf_2)
PLANT_BLOCK, PLANT_CORNER = "a", "tt_025C_0v50"
PLANTS = {"max_capacitance": ("racmp__or4_2", "X", "of/X"),
          "max_transition": ("racmp__buf_2", "A", "ob/A")}


def _lib_with(text, cell, pin, attr, value):
    """Liberty text with `attr` of `pin` of `cell` set to `value` (added if the pin has none)."""
    i = text.index(f'cell ("{cell}")')
    j = text.index(f'pin ("{pin}")', i)
    k = text.index("{", j) + 1
    end = text.index("}", k)            # first closing brace: the pin's attributes come first
    m = re.compile(rf"\b{attr} : [^;]+;").search(text, k, end)
    if m:
        return text[:m.start()] + f"{attr} : {value};" + text[m.end():]
    return text[:k] + f"\n      {attr} : {value};" + text[k:]


def _sta_limits(tmp_path, lib_text, tag, topos=(PLANT_BLOCK,), corner=PLANT_CORNER, sta_tcl=None):
    """blocks.run_sta (blocks/sta.tcl, or `sta_tcl`) on each routed block of `topos` with
    `lib_text` as the Liberty file of `corner`: {block: run_sta's result}."""
    lib = tmp_path / f"{tag}.lib"
    lib.write_text(lib_text)
    spec = blocks.bt.load_spec()
    out = {}
    for t in topos:
        d = OUT / t
        rc = spec[corner].rc
        wd = tmp_path / f"{tag}_{t}"
        wd.mkdir()
        r = blocks.run_sta(t, wd, lib, blocks.sdc_path(t, corner), d / f"{blocks.design_name(t)}.{rc}.spef",
                           rc, sta_tcl=sta_tcl, netlist=d / f"{blocks.design_name(t)}.sta.v")
        assert r["ok"], r.get("messages")
        out[t] = r
    return out


@pytest.fixture(scope="session")
def planted_values(block_results, tmp_path_factory):
    """The routed value at each planted pin: OpenSTA's own figure with the limit set to 1e-9."""
    r = block_results.get(PLANT_BLOCK)
    assert r and r.get("passed"), f"block {PLANT_BLOCK} did not pass: nothing to plant into"
    tmp = tmp_path_factory.mktemp("limits")
    text = (ROOT / f"lib/racmp__{PLANT_CORNER}.lib").read_text()
    for kind, (cell, pin, _) in PLANTS.items():
        text = _lib_with(text, cell, pin, kind, "1e-09")
    rows = _sta_limits(tmp, text, "probe")[PLANT_BLOCK]["limits"]
    vals = {}
    for kind, (_, _, ipin) in PLANTS.items():
        got = [v["value"] for v in rows if v["kind"] == kind and v["pin"] == ipin]
        assert len(got) == 1 and got[0] > 0, (kind, ipin, rows)
        vals[kind] = got[0]
    return vals


@needs_tools
@pytest.mark.parametrize("kind", list(PLANTS))
@pytest.mark.parametrize("side, factor", [("just past", 0.99), ("just inside", 1.01)])
def test_planted_limit_on_one_pin(planted_values, tmp_path, kind, side, factor):
    """One pin of block a at tt 0.5 V: its limit 1 % under the routed value is caught, naming that
    pin alone; 1 % over passes."""
    cell, pin, ipin = PLANTS[kind]
    text = _lib_with((ROOT / f"lib/racmp__{PLANT_CORNER}.lib").read_text(), cell, pin, kind,
                     f"{planted_values[kind] * factor:.6g}")
    r = _sta_limits(tmp_path, text, "plant")[PLANT_BLOCK]
    probs = blocks.limit_problems({"timing": {PLANT_CORNER: r}})
    if side == "just past":
        assert [(v["kind"], v["pin"]) for v in r["limits"]] == [(kind, ipin)], r["limits"]
        assert len(probs) == 1 and ipin in probs[0]
    else:
        assert r["limits"] == [] and probs == []


@needs_tools
def test_planted_limit_fails_one_block_at_one_corner(planted_values, tmp_path):
    """The just-past max_capacitance copy stands for racmp__tt_025C_0v50.lib in a run of all four
    blocks: block a fails at that file, and b, c, d (whose racmp__or4_2, if any, is a spare) pass."""
    cell, pin, ipin = PLANTS["max_capacitance"]
    text = _lib_with((ROOT / f"lib/racmp__{PLANT_CORNER}.lib").read_text(), cell, pin, "max_capacitance",
                     f"{planted_values['max_capacitance'] * 0.99:.6g}")
    runs = _sta_limits(tmp_path, text, "all", topos=tuple(TOPOS))
    failing = {t: blocks.limit_problems({"timing": {PLANT_CORNER: r}}) for t, r in runs.items()}
    assert [t for t, p in failing.items() if p] == [PLANT_BLOCK], failing


@needs_tools
def test_limit_check_removed_from_sta_fails(block_results, tmp_path):
    """blocks/sta.tcl without its report_check_types sections: the Liberty file's check is
    unread and the block cannot pass."""
    tcl = tmp_path / "sta.tcl"
    tcl.write_text("\n".join(l for l in (blocks.BLOCKS_DIR / "sta.tcl").read_text().splitlines()
                             if "RACMP_LIMITS" not in l and "RACMP_WORST" not in l
                             and "report_check_types" not in l) + "\n")
    r = _sta_limits(tmp_path, (ROOT / f"lib/racmp__{PLANT_CORNER}.lib").read_text(), "cut",
                    sta_tcl=tcl)[PLANT_BLOCK]
    assert r["limits"] is None and "no RACMP_LIMITS section" in r["limits_error"]
    assert blocks.limit_problems({"timing": {PLANT_CORNER: r}})


@needs_tools
def test_planted_nor_nand_tree_fails_block_d(block_results, tmp_path):
    """tests/cases/planted/block_d_nor_nand_tree.patch (a deliberate test bug, applied to a copy
    of blocks/) gives block d back the tree issue 44 found over its limits: the flow must fail
    it on the limit check, at every Liberty file, and on nothing else."""
    patch = ROOT / "tests/cases/planted/block_d_nor_nand_tree.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG"), patch
    bdir = tmp_path / "blocks"
    shutil.copytree(blocks.BLOCKS_DIR, bdir)
    p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"planted patch did not apply:\n{p.stdout}{p.stderr}"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), RACMP_BLOCKS_DIR=str(bdir))
    p = subprocess.run([sys.executable, "-m", "racmp.blocks", "run", "--blocks", "d", "--sim", "",
                        "--out", str(tmp_path / "out"), "--report", str(tmp_path / "blocks.md")],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    r = blocks.load_results(tmp_path / "out").get("d")
    assert r is not None, p.stdout[-2000:] + p.stderr[-2000:]
    assert not r["passed"]
    probs = blocks.limit_problems(r)
    for c in blocks.LIB_CORNERS:
        assert any(f"racmp__{c}.lib" in x for x in probs), (c, probs)
    assert any("r0/Y max_capacitance" in x for x in probs) and any("na/Y max_capacitance" in x for x in probs)
    # everything else of the block signed off: the limit check alone fails it
    assert "error" not in r and r["route_violations"] == 0 and r["lvs"]["ok"], r.get("error")
    assert r["magic_drc"]["count"] == 0 and r["klayout_drc"]["count"] == 0
    assert "FAIL" in (tmp_path / "blocks.md").read_text().split("## Liberty limits", 1)[1]


@needs_tools
@pytest.mark.xfail(strict=True, reason="UNMET.md U21: c-block-limits/run.sh counts OpenSTA's -violators rows "
                   "only, which leave out a max_capacitance violation under 1 fF")
def test_case_c_block_limits_sees_a_sub_femtofarad_violation(planted_values, tmp_path):
    """The case's own script on a project root whose racmp__tt_025C_0v50.lib has block a's
    racmp__or4_2 X limit 1 % (0.04 fF) under its routed load (the flow's check fails it:
    test_planted_limit_on_one_pin): the script should report it."""
    root = tmp_path / "root"
    (root / "lib").mkdir(parents=True)
    for name in ("build", "blocks"):
        (root / name).symlink_to(ROOT / name)
    for lib in (ROOT / "lib").glob("racmp__*.lib"):
        (root / "lib" / lib.name).write_text(lib.read_text())
    cell, pin, _ = PLANTS["max_capacitance"]
    p = root / f"lib/racmp__{PLANT_CORNER}.lib"
    p.write_text(_lib_with(p.read_text(), cell, pin, "max_capacitance",
                           f"{planted_values['max_capacitance'] * 0.99:.6g}"))
    r = subprocess.run(["bash", str(ROOT.parent / "shared/cases/c-block-limits/run.sh"), str(root)],
                       capture_output=True, text=True)
    print(r.stdout[-2000:])
    assert r.returncode != 0 and "CASE MISS" in r.stdout, "the case passed a block over its limit"
