"""The referee's cell figures (racmp.referee.fig_cells): VT+ / VT- of reports/schmitt.md and the
FO4 delays, energy per transition and Cin of reports/vs_kit.md, re-measured on the referee's own
benches from the extracted cells and the kit's SPICE.

CI runs the reduced set once per module (racmp__stinv_1 at tt 1.8 / 0.5 V; inv_1 ours and the
kit's at tt 1.8 / 0.5 V: ~25 s of CPU on two processes) and compares it with the committed
reports, then with damaged copies of them under tmp_path, against the same measurement: each
damage must be caught, a change inside the tolerance must not be.  Tolerances are read here from
spec/limits.toml, never from the referee's code.  A row that disagrees for a real reason fails
here unless its entry is listed in UNMET.md at the repository root."""
import copy
import math
import os
import re
import shutil
import tomllib

import pytest

from racmp.referee import fig_cells
from racmp.referee.fig_cells import ReportError
from racmp.referee.rows import is_listed, unmet_figures

from conftest import ROOT
from report_copies import copy_reports, edit_table_cell, first_word, others_unchanged

pytestmark = pytest.mark.needs("ngspice", pdk=True)

LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]
ST = LIMITS["schmitt"]
VK = LIMITS["vs_kit"]
REPORTS = ROOT / "reports"

VT_PLUS = "racmp__stinv_1 A (others -) tt 1.8 V VT+"
DELAY = "racmp__inv_1 A (FO4) tt 1.8 V delay rise"
ENERGY = "sky130_fd_sc_hd__inv_1 A (FO4) tt 1.8 V energy per transition"
CIN = "sky130_fd_sc_hd__inv_1 A (FO4) tt 1.8 V Cin"
HYST = "Hysteresis (VT+ / VT- / window, mV)"
EXPECTED = ({f"racmp__stinv_1 A (others -) tt {v} V {q}" for v in ("1.8", "0.5")
             for q in ("VT+", "VT-")}
            | {f"{lib}__inv_1 A (FO4) tt {v} V {q}" for lib in ("racmp", "sky130_fd_sc_hd")
               for v in ("1.8", "0.5")
               for q in ("delay rise", "delay fall", "energy per transition", "Cin")})


@pytest.fixture(scope="module")
def measured(flow):
    return fig_cells.measure(True, ROOT / "build/referee/fig_cells/ci", REPORTS)


@pytest.fixture(scope="module")
def clean(measured):
    return {r.entry: r for r in fig_cells.compare(measured, REPORTS)}



def _unmet():
    return unmet_figures()


def _copy(tmp_path):
    return copy_reports(tmp_path, ("schmitt.md", "vs_kit.md"))


def _rows(measured, reports):
    return {r.entry: r for r in fig_cells.compare(measured, reports)}


# ------------------------------------------------------------------ the committed reports

def test_reduced_rows_are_the_reduced_set(clean):
    assert set(clean) == EXPECTED


def test_tolerances_from_limits(clean):
    for r in clean.values():
        if " VT" in r.entry:
            assert (r.tol, r.absolute, r.unit) == (ST["vt_abs_mv"], True, "mV"), r.entry
        elif "delay" in r.entry:
            assert (r.tol, r.absolute) == (VK["delay_rel"], False), r.entry
        elif "energy" in r.entry:
            assert (r.tol, r.absolute) == (VK["energy_rel"], False), r.entry
        else:
            assert r.entry.endswith("Cin")
            assert (r.tol, r.absolute) == (VK["cin_rel"], False), r.entry


def test_reduced_check_on_committed_reports(clean):
    unmet = _unmet()
    bad = [f"{r.entry}: stated {r.stated:.4g} {r.unit}, referee {r.measured:.4g} {r.unit} "
           f"(ratio {r.ratio:.3f}, tol {r.tol:g}{' abs' if r.absolute else ''}; {r.note})"
           for r in clean.values() if not r.ok and not is_listed(r, unmet)]
    assert not bad, "\n".join(bad)


def test_benches_prove_themselves(measured):
    """The referee's own ramp is quasi-static (the 2x slower rerun moves no VT by more than
    qs_shift_abs_mv) and its energy windows have settled (tail below window_tail_max_rel)."""
    for key, got in measured.schmitt.items():
        for a, b in (("vtp", "vtp2"), ("vtm", "vtm2")):
            assert abs(got[a] - got[b]) * 1e3 <= ST["qs_shift_abs_mv"], (key, a)
    for key, got in measured.kit.items():
        assert "error" not in got, (key, got.get("error"))
        assert got["tail"] <= VK["window_tail_max_rel"] * abs(got["energy"]), key


def test_rows_name_report_and_figure(clean):
    for r in clean.values():
        assert r.report in ("reports/schmitt.md", "reports/vs_kit.md")
        assert re.search(r"tt (1\.8|0\.5) V", r.entry), r.entry
        assert math.isfinite(r.measured) and math.isfinite(r.stated), r.entry
        assert re.match(r"line \d+; ", r.note), r.note


# ------------------------------------------------------------------ damaged copies

@pytest.mark.parametrize("factor, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                            (-0.75, False)])
def test_vt_moved_around_tolerance(measured, clean, tmp_path, factor, caught):
    """stinv_1's VT+ at tt 1.8 V set to referee +- k x vt_abs_mv: k = 1.25 is caught, 0.75 not."""
    rep = _copy(tmp_path)
    new = clean[VT_PLUS].measured + factor * ST["vt_abs_mv"]

    def move(cell):
        vtp, rest = cell.split("/", 1)
        return f"{new:.2f} /{rest}"
    edit_table_cell(rep / "schmitt.md", {"cell": first_word("racmp__stinv_1"),
                                         "input (others)": "A (-)"}, "tt 1.8 V", move,
                    heading=HYST)
    rows = _rows(measured, rep)
    assert rows[VT_PLUS].stated == pytest.approx(new, abs=0.01)
    assert rows[VT_PLUS].ok is (not caught)
    others_unchanged(clean, rows, VT_PLUS)


def test_delay_doubled_is_caught(measured, clean, tmp_path):
    rep = _copy(tmp_path)
    assert clean[DELAY].ok, "the clean row must pass for this damage to mean anything"
    edit_table_cell(rep / "vs_kit.md", {"cell": first_word("inv_1"), "library": "racmp"},
                    "delay rise ns", lambda c: f"{2 * float(c):.4g}", heading="tt, 1.8 V, 25 C")
    rows = _rows(measured, rep)
    assert rows[DELAY].stated == pytest.approx(2 * clean[DELAY].stated, rel=1e-3)
    assert not rows[DELAY].ok
    others_unchanged(clean, rows, DELAY)


def test_energy_halved_is_caught(measured, clean, tmp_path):
    rep = _copy(tmp_path)
    assert clean[ENERGY].ok, "the clean row must pass for this damage to mean anything"
    edit_table_cell(rep / "vs_kit.md", {"cell": first_word("inv_1"), "library": "sky130_fd_sc_hd"},
                    "energy fJ/transition", lambda c: f"{float(c) / 2:.4g}",
                    heading="tt, 1.8 V, 25 C")
    rows = _rows(measured, rep)
    assert rows[ENERGY].stated == pytest.approx(clean[ENERGY].stated / 2, rel=1e-3)
    assert not rows[ENERGY].ok
    others_unchanged(clean, rows, ENERGY)


@pytest.mark.parametrize("factor, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                            (-0.75, False)])
def test_cin_moved_around_tolerance(measured, clean, tmp_path, factor, caught):
    """The kit inv_1's Cin at tt 1.8 V set to referee x (1 +- k cin_rel): k = 1.25 is caught,
    0.75 is not."""
    rep = _copy(tmp_path)
    new = clean[CIN].measured * (1 + factor * VK["cin_rel"])
    edit_table_cell(rep / "vs_kit.md", {"cell": first_word("inv_1"), "library": "sky130_fd_sc_hd"},
                    "Cin fF", lambda c: f"{new:.5g}", heading="tt, 1.8 V, 25 C")
    rows = _rows(measured, rep)
    assert rows[CIN].stated == pytest.approx(new, rel=1e-4)
    assert rows[CIN].ok is (not caught)
    others_unchanged(clean, rows, CIN)


def test_unsettled_bench_fails_its_rows(measured):
    """A measurement whose own proof fails (ramp not quasi-static, energy window not settled)
    fails its rows even where the stated figure equals the measured one."""
    m = copy.deepcopy(measured)
    key = next(k for k in m.schmitt if k[0] == "racmp__stinv_1" and k[3:] == ("tt", 1.8))
    m.schmitt[key]["vtp2"] = m.schmitt[key]["vtp"] + 2 * ST["qs_shift_abs_mv"] * 1e-3
    kkey = ("sky130_fd_sc_hd", "inv_1", "tt", 1.8)
    m.kit[kkey]["tail"] = 2 * VK["window_tail_max_rel"] * abs(m.kit[kkey]["energy"])
    rows = {r.entry: r for r in fig_cells.compare(m, REPORTS)}
    assert not rows[VT_PLUS].ok and "not quasi-static" in rows[VT_PLUS].note
    for q in ("delay rise", "delay fall", "energy per transition", "Cin"):
        r = rows[f"sky130_fd_sc_hd__inv_1 A (FO4) tt 1.8 V {q}"]
        assert not r.ok and "window not settled" in r.note


# ------------------------------------------------------------------ bad input

def test_missing_method_is_a_clear_error(tmp_path):
    rep = _copy(tmp_path)
    p = rep / "schmitt.md"
    p.write_text(p.read_text().replace("crosses VDD/2", "crosses half"))
    with pytest.raises(ReportError, match=r"schmitt\.md line \d+: the Method no longer says"):
        fig_cells.parse_schmitt(p)
    p = rep / "vs_kit.md"
    p.write_text(p.read_text().replace("leakage removed", "leakage kept"))
    with pytest.raises(ReportError, match=r"vs_kit\.md: the method no longer says"):
        fig_cells.parse_vs_kit(p)


def test_unreadable_figure_names_the_line(tmp_path):
    rep = _copy(tmp_path)
    edit_table_cell(rep / "vs_kit.md", {"cell": first_word("inv_1"), "library": "racmp"},
                    "delay fall ns", lambda c: "about 20", heading="tt, 0.5 V, 25 C")
    with pytest.raises(ReportError, match=r"vs_kit\.md line \d+: 'about 20'"):
        fig_cells.parse_vs_kit(rep / "vs_kit.md")
    edit_table_cell(rep / "schmitt.md", {"cell": first_word("racmp__stinv_1"),
                                         "input (others)": "A (-)"}, "tt 0.5 V", lambda c: "n/a",
                    heading=HYST)
    with pytest.raises(ReportError, match=r"schmitt\.md line \d+: 'n/a'"):
        fig_cells.parse_schmitt(rep / "schmitt.md")


def test_missing_reduced_row_is_a_clear_error(measured, tmp_path):
    rep = _copy(tmp_path)
    p = rep / "vs_kit.md"
    p.write_text("\n".join(ln for ln in p.read_text().splitlines()
                           if not ln.startswith("| inv_1 | sky130_fd_sc_hd |")) + "\n")
    with pytest.raises(ReportError, match=r"vs_kit\.md: no row for .*sky130_fd_sc_hd"):
        fig_cells.compare(measured, rep)


def test_reports_parse_whole():
    """Every row of both tables is read (the full referee covers them all)."""
    method, sf = fig_cells.parse_schmitt(REPORTS / "schmitt.md")
    assert method["temp"] == 25.0
    assert len(sf) == 18 * 4
    kf = fig_cells.parse_vs_kit(REPORTS / "vs_kit.md")
    assert len(kf) == 2 * 16 and {f.vdd for f in kf} == {1.8, 0.5}
    k = {f.key: f for f in kf}[("sky130_fd_sc_hd", "xor2_1", "tt", 0.5)]
    assert k.rise_s == pytest.approx(8.39e-6)     # '8.39e+03' ns
