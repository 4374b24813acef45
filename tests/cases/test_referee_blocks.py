"""The referee's block and tie-cell figures (racmp.referee.fig_blocks): the worst setup arrival of
reports/blocks.md's Timing table re-measured on a flat transistor-level deck of the block, and the
tie cells' 'x% off' of reports/cells.md re-measured with the referee's own op bench.

CI runs the reduced set once per module (block a at tt 1.8 / 0.5 V, every tie figure: ~50 s of
CPU on two processes) and compares it with the committed reports, then with damaged copies of
them under tmp_path, against the same measurement: each damage must be caught, a change inside
the tolerance must not be.  Tolerances are read here from spec/limits.toml, never from the
referee's code.  A row that disagrees for a real reason fails here unless its entry is listed
in UNMET.md at the repository root.

The block bench needs the routed block's SPEF: the one `make blocks` (and test_blocks.py's
flow run) leaves under build/blocks/a; where there is none, block a is routed here with the
project's own flow (blocks/flow.tcl through racmp.blocks.run_openroad, a few seconds) into the
referee's folder, and the referee reads that."""
import copy
import math
import os
import re
import shutil
import tomllib

import pytest

from racmp.referee import fig_blocks
from racmp.referee.fig_blocks import ReportError
from racmp.referee.rows import is_listed, unmet_figures

from conftest import ROOT
from report_copies import copy_reports, edit_table_cell, others_unchanged

pytestmark = pytest.mark.needs("ngspice", pdk=True)

LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]
LB = LIMITS["blocks"]
LC = LIMITS["cells"]
REPORTS = ROOT / "reports"

A18 = "block a racmp__tt_025C_1v80.lib B[15] -> COMP arrival"
A05 = "block a racmp__tt_025C_0v50.lib B[15] -> COMP arrival"
TIES = [f"racmp__{k}_{n}" for k in ("tiehi", "tielo") for n in (1, 2)]
COLS = [("tt", "1.8"), ("tt", "0.5"), ("ss", "1.8"), ("ss", "0.5")]
TIE_HI18 = "racmp__tiehi_1 tt 1.8 V output off its rail with a 1 uA load (% of VDD)"
TIE_LO05 = "racmp__tielo_1 tt 0.5 V output off its rail with a 1 uA load (% of VDD)"
EXPECTED = ({A18, A05}
            | {f"{c} {k} {v} V output off its rail with a 1 uA load (% of VDD)"
               for c in TIES for k, v in COLS}
            | {f"{c} {k} {v} V verdict (within 1 % of the rail)" for c in TIES for k, v in COLS})


def _spef_dir():
    """Where block a's SPEF (of the tt rows' RC corner) is: build/blocks (the block flow's), else
    a route made here."""
    tt = tomllib.loads((ROOT / "spec/limits.toml").read_text())["blocks"]["timing"]
    rcs = {tt[c]["rc"] for c in ("tt_025C_1v80", "tt_025C_0v50")}    # the reduced rows' corners
    if all(fig_blocks.spef_path("a", fig_blocks.SPEF_DIR, rc).exists() for rc in rcs):
        return fig_blocks.SPEF_DIR
    if not shutil.which("openroad"):
        pytest.fail("no SPEF under build/blocks/a and no openroad on PATH to route block a",
                    pytrace=False)
    from racmp import blocks
    out = ROOT / "build/referee/fig_blocks/ci_route"
    rc, log, _ = blocks.run_openroad("a", blocks.BLOCKS_DIR / "a", out / "a",
                                     ROOT / "lef/racmp.lef", ROOT / "lib/racmp__tt_025C_1v80.lib",
                                     threads=1)
    assert rc == 0 and all(fig_blocks.spef_path("a", out, x).exists() for x in rcs), log[-3000:]
    return out


@pytest.fixture(scope="module")
def measured(flow):
    return fig_blocks.measure(True, ROOT / "build/referee/fig_blocks/ci", REPORTS, _spef_dir())


@pytest.fixture(scope="module")
def clean(measured):
    return {r.entry: r for r in fig_blocks.compare(measured, REPORTS)}


def _copy(tmp_path):
    return copy_reports(tmp_path, ("blocks.md", "cells.md"))


def _rows(measured, reports):
    return {r.entry: r for r in fig_blocks.compare(measured, reports)}


# ------------------------------------------------------------------ the committed reports

def test_reduced_rows_are_the_reduced_set(clean):
    assert set(clean) == EXPECTED


def test_tolerances_from_limits(clean):
    for r in clean.values():
        if r.entry.startswith("block "):
            assert (r.tol, r.absolute, r.unit) == (LB["arrival_rel"], False, "ns"), r.entry
        elif "output off its rail" in r.entry:
            want = max(LC["tie_off_abs_pct"], LC["tie_off_rel"] * abs(r.measured))
            assert r.absolute and r.unit == "%" and r.tol == pytest.approx(want), r.entry
        else:
            assert "verdict" in r.entry and r.ok_override is not None, r.entry


def test_reduced_check_on_committed_reports(clean):
    unmet = unmet_figures()
    bad = [f"{r.entry}: stated {r.stated:.5g} {r.unit}, referee {r.measured:.5g} {r.unit} "
           f"(ratio {r.ratio:.3f}, tol {r.tol:g}{' abs' if r.absolute else ''}; {r.note})"
           for r in clean.values() if not r.ok and not is_listed(r, unmet)]
    assert not bad, "\n".join(bad)


def test_rows_name_report_and_figure(clean):
    for r in clean.values():
        assert r.report in ("reports/blocks.md", "reports/cells.md")
        assert math.isfinite(r.measured) and math.isfinite(r.stated), r.entry
        assert re.match(r"line \d+; ", r.note), r.note
    for e in (A18, A05):
        assert "wire C from " in clean[e].note and "NO SPEF" not in clean[e].note


def test_block_bench_proves_its_edges(measured):
    """Every slot of the reduced block bench made a full swing of COMP (the arrival of each of
    the four cases is a number), and the wire capacitance of the routed nets was added."""
    for key, got in measured.timing.items():
        assert got["spef"] and got["wire_c"] > 0, key
        # both edges of the start, each with the XOR's other input at 0 and at 1
        assert len(got["cases"]) == 4, key
        for nm, c in got["cases"].items():
            assert math.isfinite(c["arrival"]) and c["arrival"] > 0, (key, nm)
            lo, hi = sorted(c["swing"])
            assert lo < 0.1 * key[2] and hi > 0.9 * key[2], (key, nm, c["swing"])


# ------------------------------------------------------------------ damaged copies

@pytest.mark.parametrize("factor, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                            (-0.75, False)])
def test_arrival_moved_around_tolerance(measured, clean, tmp_path, factor, caught):
    """Block a's tt 1.8 V arrival set to referee x (1 +- k arrival_rel): k = 1.25 is caught,
    0.75 is not."""
    rep = _copy(tmp_path)
    new = clean[A18].measured * (1 + factor * LB["arrival_rel"])
    edit_table_cell(rep / "blocks.md", {"block": "a", "Liberty": "racmp__tt_025C_1v80.lib"},
                    "arrival (ns)", lambda c: f"{new:.5f}")
    rows = _rows(measured, rep)
    assert rows[A18].stated == pytest.approx(new, abs=1e-5)
    assert rows[A18].ok is (not caught)
    others_unchanged(clean, rows, {A18})


def test_ss_figure_in_a_tt_row_is_caught(measured, clean, tmp_path):
    """The ss arrival quoted in the tt row (block a, 0.5 V: 185.566 for 75.234 ns)."""
    rep = _copy(tmp_path)
    edit_table_cell(rep / "blocks.md", {"block": "a", "Liberty": "racmp__tt_025C_0v50.lib"},
                    "arrival (ns)", lambda c: "185.566")
    rows = _rows(measured, rep)
    assert not rows[A05].ok
    others_unchanged(clean, rows, {A05})


@pytest.mark.parametrize("entry, cell, col, factor, caught", [
    (TIE_LO05, "racmp__tielo_1", "tt 0.5 V", 1.25, True),
    (TIE_LO05, "racmp__tielo_1", "tt 0.5 V", -0.75, False),
    (TIE_HI18, "racmp__tiehi_1", "tt 1.8 V", -1.25, True),
    (TIE_HI18, "racmp__tiehi_1", "tt 1.8 V", 0.75, False)])
def test_tie_figure_moved_around_tolerance(measured, clean, tmp_path, entry, cell, col, factor,
                                           caught):
    """A tie figure set to referee +- k x its tolerance (relative above 1 %, the absolute floor
    below it): k = 1.25 is caught, 0.75 is not; the verdict is left alone."""
    rep = _copy(tmp_path)
    r = clean[entry]
    new = r.measured + factor * r.tol
    edit_table_cell(rep / "cells.md", {"cell": cell}, col,
                    lambda c: re.sub(r"\(([\d.]+)% off\)", f"({new:.5f}% off)", c))
    rows = _rows(measured, rep)
    assert rows[entry].stated == pytest.approx(new, abs=1e-5)
    assert rows[entry].ok is (not caught)
    others_unchanged(clean, rows, {entry})


def test_flipped_verdict_is_caught(measured, clean, tmp_path):
    rep = _copy(tmp_path)
    verdict = "racmp__tiehi_1 tt 1.8 V verdict (within 1 % of the rail)"
    edit_table_cell(rep / "cells.md", {"cell": "racmp__tiehi_1"}, "tt 1.8 V",
                    lambda c: c.replace("pass", "FAIL"))
    rows = _rows(measured, rep)
    assert not rows[verdict].ok and rows[TIE_HI18].ok
    others_unchanged(clean, rows, {verdict})


def test_no_spef_fails_the_block_rows(measured):
    """A measurement made without the routed SPEF (no wire capacitance) is not compared: its
    rows fail with a note saying so, even where the stated figure equals the measured one."""
    m = copy.deepcopy(measured)
    for got in m.timing.values():
        got["spef"] = None
    rows = {r.entry: r for r in fig_blocks.compare(m, REPORTS)}
    for e in (A18, A05):
        assert not rows[e].ok and "NO SPEF" in rows[e].note


def test_changed_start_point_is_a_clear_error(measured, tmp_path):
    rep = _copy(tmp_path)
    edit_table_cell(rep / "blocks.md", {"block": "a", "Liberty": "racmp__tt_025C_1v80.lib"},
                    "worst path (start -> end)", lambda c: "B[14] -> COMP")
    with pytest.raises(ReportError, match=r"blocks\.md line \d+: block a .* was not measured"):
        fig_blocks.compare(measured, rep)


# ------------------------------------------------------------------ bad input

def test_missing_method_is_a_clear_error(tmp_path):
    rep = _copy(tmp_path)
    p = rep / "blocks.md"
    p.write_text(p.read_text().replace("with the SDC of the block", "with some SDC"))
    with pytest.raises(ReportError, match=r"blocks\.md line \d+: the Timing section no longer"):
        fig_blocks.parse_blocks(p)
    p = rep / "cells.md"
    p.write_text(p.read_text().replace("1 uA load away from the rail", "a load"))
    with pytest.raises(ReportError, match=r"cells\.md: the method no longer says"):
        fig_blocks.parse_ties(p)


def test_unreadable_figure_names_the_line(tmp_path):
    rep = _copy(tmp_path)
    edit_table_cell(rep / "blocks.md", {"block": "c", "Liberty": "racmp__ss_025C_0v50.lib"},
                    "arrival (ns)", lambda c: "about 700")
    with pytest.raises(ReportError, match=r"blocks\.md line \d+: 'about 700' \(arrival \(ns\)\)"):
        fig_blocks.parse_blocks(rep / "blocks.md")
    edit_table_cell(rep / "cells.md", {"cell": "racmp__tielo_2"}, "ss 0.5 V",
                    lambda c: "FAIL (lots off)")
    with pytest.raises(ReportError, match=r"cells\.md line \d+: 'FAIL \(lots off\)'"):
        fig_blocks.parse_ties(rep / "cells.md")


def test_missing_reduced_row_is_a_clear_error(measured, tmp_path):
    rep = _copy(tmp_path)
    p = rep / "blocks.md"
    p.write_text("\n".join(ln for ln in p.read_text().splitlines()
                           if not ln.startswith("| a | racmp__tt_025C_0v50.lib |")) + "\n")
    with pytest.raises(ReportError, match=r"blocks\.md: no Timing row for .*'a', 'tt', 0\.5"):
        fig_blocks.compare(measured, rep)


def test_bad_block_inputs_name_file_and_line(tmp_path):
    v = tmp_path / "x.v"
    v.write_text("module m (A, Y);\n  input A;\n  output Y;\n  racmp__inv_1 i0 (.A(A), .Y(~Y));"
                 "\nendmodule\n")
    with pytest.raises(ReportError, match=r"x\.v line 4: connection \.Y\(~Y\) of i0"):
        fig_blocks.read_verilog(v)
    s = tmp_path / "x.sdc"
    s.write_text("create_clock -name c -period 10 -waveform {0 3} [get_ports CLK]\n")
    with pytest.raises(ReportError, match=r"x\.sdc line 1: create_clock -waveform"):
        fig_blocks.read_sdc(s)


def test_reports_parse_whole():
    """Every row of both tables is read (the full referee covers them all)."""
    figs = fig_blocks.parse_blocks(REPORTS / "blocks.md")
    assert len(figs) == 16 and {f.block for f in figs} == set("abcd")
    f = {(g.block, g.corner, g.vdd): g for g in figs}[("b", "tt", 1.8)]
    assert (f.start, f.end, f.arrival_ns, f.period_ns, f.rc) == ("n2", "COMP", 5.789, 10.0, "nom")
    method, ties = fig_blocks.parse_ties(REPORTS / "cells.md")
    assert method == {"load_a": pytest.approx(1e-6), "limit_pct": 1.0}
    assert len(ties) == 16
    t = {x.key: x for x in ties}[("racmp__tielo_1", "ss", 0.5)]
    assert (t.verdict, t.off_pct) == ("FAIL", 742.12)


def test_clocked_start_launch_is_read_from_sdc_and_liberty():
    """Block b's start (a DOR4 instance) is clocked on DC; the SDC's ideal clock reaches DC through a
    buffer (positive) and the pulse generator (CLK->DC non_unate in the Liberty), so both
    clock edges launch a DC rise and a setup check's latest launch is T/2."""
    lf = fig_blocks.lib_facts(ROOT / "lib/racmp__tt_025C_1v80.lib")
    net = fig_blocks.read_verilog(ROOT / "blocks/b/racmp_cmp16_b.v")
    sdc = fig_blocks.read_sdc(ROOT / "blocks/b/racmp_cmp16_b.tt_025C_1v80.sdc")
    want = tomllib.loads((ROOT / "spec/limits.toml").read_text())["blocks"]["timing"]["tt_025C_1v80"]
    assert (sdc.clock_port, sdc.input_transition, sdc.load, sdc.propagated) == \
        ("CLK", want["input_transition_ns"], {"COMP": want["load_pf"]}, False)
    fig = fig_blocks.parse_blocks(REPORTS / "blocks.md")[0]
    drivers, _ = fig_blocks._netmaps(net, lf, fig)
    t, chain = fig_blocks._clock_launch("dc", "RISE", "CLK", net, lf, drivers, 10e-9, "b")
    assert t == pytest.approx(5e-9) and "non_unate" in chain


def test_spef_reader(tmp_path):
    p = tmp_path / "x.spef"
    p.write_text('*SPEF "ieee 1481-1999"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*NAME_MAP\n*1 d[3]\n'
                 '*2 COMP\n\n*D_NET *1 0.0012\n*CONN\n*I *5:X O\n*CAP\n1 *5:X 0.0006\n*RES\n'
                 '1 *5:X *6:A 10.5\n2 *6:A *7:A 4.5\n*END\n\n*D_NET *2 0.0004\n*END\n')
    got = fig_blocks.read_spef(p)
    assert got["d[3]"] == (pytest.approx(1.2e-15), pytest.approx(15.0))
    assert got["COMP"][0] == pytest.approx(0.4e-15)
