"""The referee's comparator figures (racmp.referee.fig_compare): the minimum detectable glitch and
the energy per comparison of reports/study.md, the pulse generator's reset and window of
reports/comparators.md, re-measured on the referee's own benches from the extracted cells.

CI runs the reduced set once per module (one simulation, ~2.5 min of CPU on two processes) and
compares it with the committed reports, then with damaged copies of them under tmp_path: each
damage must be caught, a change inside the tolerance must not be.  Tolerances are read here from
spec/limits.toml, never from the referee's code.  A row that disagrees for a real reason fails
here unless its entry is listed in UNMET.md at the repository root."""
import math
import re
import tomllib

import pytest

from racmp.referee import fig_compare
from racmp.referee.fig_compare import ReportError
from racmp.referee.rows import is_listed, unmet_figures

from conftest import ROOT
from report_copies import assert_moved, copy_reports, edit_table_cell, others_unchanged

LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]
STUDY_TOL = LIMITS["study"]
CMP_TOL = LIMITS["comparators"]
REPORTS = ROOT / "reports"

GLITCH = "(a) static tt 1.8 V neg: minimum detectable glitch (source width)"
ENERGY = "(a) static tt 1.8 V equal vectors: energy per comparison"
WINDOW = "racmp_cmp4_b tt 1.8 V: pulse generator window (ns)"
DETECT = "racmp_cmp4_b tt 1.8 V: detect (ns) at the stated worst cycle"
STATIC = "racmp_cmp4_a tt 1.8 V: static delay (ns) at the stated worst cycle"


@pytest.fixture(scope="module")
def measured(flow):
    return fig_compare.measure(True, ROOT / "build/referee/compare/ci", REPORTS)


@pytest.fixture(scope="module")
def clean(measured):
    return {r.entry: r for r in fig_compare.compare(measured, REPORTS)}



def _unmet():
    return unmet_figures()


def _copy(tmp_path):
    return copy_reports(tmp_path, ("study.md", "comparators.md"))


def _rows(measured, reports):
    return {r.entry: r for r in fig_compare.compare(measured, reports)}


# ------------------------------------------------------------------ the committed reports

def test_reduced_rows_cover_the_headline_figures(clean):
    names = set(clean)
    for e in (GLITCH, "(b) DOR4 feedback keeper tt 1.8 V neg: minimum detectable glitch "
              "(source width)", ENERGY, "(a) static tt 1.8 V diff vectors: energy per comparison",
              WINDOW, "racmp_cmp4_b tt 1.8 V: pulse generator reset (ns)", DETECT, STATIC,
              "racmp_cmp4_b tt 0.5 V: detect (ns) at the stated worst cycle",
              "racmp_cmp4_a tt 0.5 V: static delay (ns) at the stated worst cycle"):
        assert e in names, e


def test_tolerances_from_limits(clean):
    for r in clean.values():
        if "glitch" in r.entry:
            assert r.tol == STUDY_TOL["glitch_rel"], r.entry
        elif "energy" in r.entry:
            assert r.tol == STUDY_TOL["energy_rel"], r.entry
        elif "window" in r.entry:
            assert r.tol == CMP_TOL["window_rel"], r.entry
        elif "reset" in r.entry:
            assert r.tol == CMP_TOL["reset_rel"], r.entry
        elif "detect" in r.entry:
            assert r.tol == CMP_TOL["detect_rel"], r.entry
        elif "static delay" in r.entry:
            assert r.tol == CMP_TOL["static_delay_rel"], r.entry


def test_reduced_check_on_committed_reports(clean):
    unmet = _unmet()
    bad = [f"{r.entry}: stated {r.stated:.4g} {r.unit}, referee {r.measured:.4g} {r.unit} "
           f"(ratio {r.ratio:.3f}, tol {r.tol:g}; {r.note})"
           for r in clean.values() if not r.ok and not is_listed(r, unmet)]
    assert not bad, "\n".join(bad)


def test_rows_name_report_and_figure(clean):
    for r in clean.values():
        assert r.report in ("reports/study.md", "reports/comparators.md")
        assert re.search(r"tt (1\.8|0\.5) V", r.entry), r.entry
        assert math.isfinite(r.measured), r.entry


# ------------------------------------------------------------------ damaged copies

def test_glitch_doubled_is_caught(measured, clean, tmp_path):
    rep = _copy(tmp_path)
    assert clean[GLITCH].ok, "the clean row must pass for this damage to mean anything"

    def double(cell):
        m = re.match(r"([0-9.]+) (ps|ns)(.*)", cell)
        return f"{2 * float(m.group(1)):.3g} {m.group(2)}{m.group(3)}"
    edit_table_cell(rep / "study.md", {"VDD (V)": "1.8", "polarity": "neg"}, "(a) static",
                    double)
    rows = _rows(measured, rep)
    assert not rows[GLITCH].ok
    assert rows[GLITCH].stated == pytest.approx(2 * clean[GLITCH].stated, rel=0.01)
    others_unchanged(clean, rows, GLITCH)


def test_window_halved_is_caught(measured, clean, tmp_path):
    rep = _copy(tmp_path)
    assert clean[WINDOW].ok

    def half(cell):
        lo, hi = (float(x) for x in cell.split("-"))
        return f"{lo / 2:.4g}-{hi / 2:.4g}"
    edit_table_cell(rep / "comparators.md",
                    {"comparator": "racmp_cmp4_b", "corner": "tt", "VDD (V)": "1.8"},
                    "window (ns)", half)
    rows = _rows(measured, rep)
    assert not rows[WINDOW].ok
    others_unchanged(clean, rows, WINDOW)


@pytest.mark.parametrize("factor, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                            (-0.75, False)])
def test_energy_moved_around_tolerance(measured, clean, tmp_path, factor, caught):
    """The equal-vector energy of (a) at tt 1.8 V set to referee x (1 +- k tol): k = 1.25 is
    caught, k = 0.75 is not."""
    rep = _copy(tmp_path)
    tol = STUDY_TOL["energy_rel"]
    new = clean[ENERGY].measured * (1 + factor * tol)

    def move(cell):
        eq, rest = cell.split("/", 1)
        return f"{new:.5g} /{rest}"
    edit_table_cell(rep / "study.md", {"comparator": "(a) static"}, "E @1.8 V", move)
    rows = _rows(measured, rep)
    assert rows[ENERGY].stated == pytest.approx(new, rel=1e-4)
    assert rows[ENERGY].ok is (not caught)
    others_unchanged(clean, rows, ENERGY)


@pytest.mark.parametrize("entry, col, match", [
    (DETECT, "detect (ns)", {"comparator": "racmp_cmp4_b", "corner": "tt", "VDD (V)": "1.8"}),
    (STATIC, "static delay (ns)", {"comparator": "racmp_cmp4_a", "corner": "tt",
                                   "VDD (V)": "1.8"})])
@pytest.mark.parametrize("factor, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                            (-0.75, False)])
def test_delay_moved_around_tolerance(measured, clean, tmp_path, entry, col, match, factor,
                                      caught):
    """comparators.md's detect (b) and static delay (a) at tt 1.8 V set to the referee's value at
    the stated worst cycle x (1 +- k tol): k = 1.25 is caught, k = 0.75 is not."""
    assert clean[entry].ok, "the clean row must pass for this edge to mean anything"
    rep = _copy(tmp_path)
    tol = clean[entry].tol
    new = clean[entry].measured * (1 + factor * tol)
    edit_table_cell(rep / "comparators.md", match, col, lambda c: f"{new:.5g}")
    assert_moved(clean, _rows(measured, rep), entry, new, caught)


def test_worst_cycle_is_the_one_measured(measured, clean, tmp_path):
    """The figure is compared at the cycle the report names: a copy naming no worst cycle has
    nothing to compare (the row fails), and the referee's value comes from the named cycle."""
    row = next(r for r in clean.values() if r.entry == DETECT)
    assert re.search(r"cycle \(\d+,\d+\) -> \(\d+,\d+\)", row.note), row.note
    rep = _copy(tmp_path)
    edit_table_cell(rep / "comparators.md",
                    {"comparator": "racmp_cmp4_b", "corner": "tt", "VDD (V)": "1.8"},
                    "worst cycle", lambda c: "-")
    rows = _rows(measured, rep)
    assert not rows[DETECT].ok and "no worst cycle" in rows[DETECT].note
    others_unchanged(clean, rows, DETECT)
    edit_table_cell(rep / "comparators.md",
                    {"comparator": "racmp_cmp4_b", "corner": "tt", "VDD (V)": "1.8"},
                    "worst cycle", lambda c: "(16,0) -> (0,0)")
    with pytest.raises(ReportError, match=r"comparators\.md line \d+"):
        fig_compare.cmp_figures(rep / "comparators.md")


# ------------------------------------------------------------------ bad input, the method

def test_missing_method_is_a_clear_error(tmp_path):
    rep = _copy(tmp_path)
    p = rep / "study.md"
    p.write_text(p.read_text().replace("## What was run", "## What ran"))
    with pytest.raises(ReportError, match=r"study\.md: no section '## What was run'"):
        fig_compare.study_method(p)
    p = rep / "comparators.md"
    good = p.read_text()
    for old, new in (("reset and window are measured on", "reset and window on"),
                     ("every edge is a linear 0-100 % ramp", "every edge is a ramp"),
                     ("to COMP crossing 90% VDD; the worst", "to COMP rising; the worst"),
                     ("static delay = 50% point of the input edge", "static delay = input edge")):
        assert old in good, old
        p.write_text(good.replace(old, new))
        with pytest.raises(ReportError, match=r"comparators\.md: the stated method has no"):
            fig_compare.cmp_method(p)


def test_unreadable_figure_names_the_line(tmp_path):
    rep = _copy(tmp_path)
    edit_table_cell(rep / "comparators.md",
                    {"comparator": "racmp_cmp4_b", "corner": "tt", "VDD (V)": "1.8"},
                    "window (ns)", lambda c: "about 1.8")
    with pytest.raises(ReportError, match=r"comparators\.md line \d+"):
        fig_compare.cmp_figures(rep / "comparators.md")


def test_method_read_from_the_report():
    m = fig_compare.study_method(REPORTS / "study.md")
    assert (m.clk_rise, m.clk_fall, m.edge_div, m.launch) == (0.2, 0.9, 250, 0.1)
    assert (m.lo_div, m.hi_dyn, m.hi_static, m.resolution) == (250, 0.7, 4, 1.03)
    assert m.gbit == 1 and m.static_bits == {"A0": 1, "B0": 1, "A2": 0, "A3": 0, "B2": 0, "B3": 0}
    # a fixed count of bisection rounds reaches the stated resolution from either bracket
    for hi in (m.hi_dyn, m.hi_static):
        n = fig_compare.rounds_for(hi * m.lo_div, m.resolution)
        assert (hi * m.lo_div) ** (1 / 2 ** n) <= m.resolution
        assert (hi * m.lo_div) ** (1 / 2 ** (n - 1)) > m.resolution
    assert len(fig_compare.covering_set()) == m.n_vectors


def test_comparator_method_read_from_the_report():
    m = fig_compare.cmp_method(REPORTS / "comparators.md")
    assert (m.clk_rise, m.clk_fall, m.high, m.low) == (0.2, 0.9, 0.9, 0.1)
    assert (m.edge, m.detect_level, m.static_level) == (0.005, 0.9, 0.5)
    assert m.c_comp == pytest.approx(5e-15)
