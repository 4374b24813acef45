"""The referee's DOR4 keeper hold figures (racmp.referee.fig_hold): min V(N), the Z trip point, the
margin and the verdict of reports/comparators.md ('## Keeper hold'), re-measured on the
referee's own bench from the extracted cells at the corner and temperature the report states.

CI runs the reduced set once per module: racmp__dor4fb_1 (the feedback keeper) at both supplies
the report states (1.8 and 0.5 V), one ngspice session (~10 s of one CPU); `make referee` runs
every row (dor4wk_1 too).  The measurement is compared with the committed report, then with
damaged copies of it under tmp_path: each damage must be caught, a change inside the tolerance
must not be.  Tolerances are read here from spec/limits.toml, never from the referee's code.  A
row that disagrees for a real reason fails here unless its entry is listed in UNMET.md."""
import re
import tomllib

import pytest

from racmp.referee import fig_hold
from racmp.referee.fig_hold import ReportError
from racmp.referee.rows import is_listed, unmet_figures
from racmp.referee.spice import SpiceError

from conftest import ROOT
from report_copies import assert_moved, copy_reports, edit_table_cell, others_unchanged

TOL = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]["hold"]
REPORTS = ROOT / "reports"
EXT = ROOT / "build/ext"

FB = "racmp__dor4fb_1 ff 125 C 1.8 V keeper hold"
VMIN = f"{FB}: min V(N) while DC is high"
TRIP = f"{FB}: Z trip point (V(N) at Z 50% VDD)"
MARGIN = f"{FB}: margin (min V(N) - Z trip)"
VERDICT = f"{FB}: verdict (margin > 0 and Z below 50% VDD)"
ROW = {"cell": "racmp__dor4fb_1", "VDD (V)": "1.8"}


@pytest.fixture(scope="module")
def measured(flow):
    return fig_hold.measure(True, ROOT / "build/referee/hold/ci", REPORTS)


@pytest.fixture(scope="module")
def clean(measured):
    return {r.entry: r for r in fig_hold.compare(measured, REPORTS)}


def _copy(tmp_path):
    return copy_reports(tmp_path, ("comparators.md",), src=REPORTS)


def _rows(measured, reports):
    return {r.entry: r for r in fig_hold.compare(measured, reports)}


# ------------------------------------------------------------------ the committed report

def test_reduced_rows_cover_both_supplies(clean):
    want = {f"racmp__dor4fb_1 ff 125 C {v} V keeper hold: {q}" for v in ("1.8", "0.5")
            for q in ("min V(N) while DC is high", "Z trip point (V(N) at Z 50% VDD)",
                      "margin (min V(N) - Z trip)",
                      "verdict (margin > 0 and Z below 50% VDD)")}
    assert set(clean) == want


def test_tolerances_from_limits(clean):
    for r in clean.values():
        want = {"min V(N)": TOL["vmin_abs_mv"], "Z trip": TOL["trip_abs_mv"],
                "margin": TOL["margin_abs_mv"], "verdict": 0.0}
        key = next(k for k in want if f": {k}" in r.entry)
        assert r.tol == want[key] and r.absolute, r.entry


def test_reduced_check_on_committed_report(clean):
    unmet = unmet_figures()
    bad = [f"{r.entry}: stated {r.stated:.5g} {r.unit}, referee {r.measured:.5g} {r.unit} "
           f"(tol {r.tol:g}; {r.note})"
           for r in clean.values() if not r.ok and not is_listed(r, unmet)]
    assert not bad, "\n".join(bad)


def test_rows_name_report_figure_and_node(clean, measured):
    for r in clean.values():
        assert r.report == "reports/comparators.md"
        assert re.search(r"line \d+", r.note) and "N = " in r.note, r.note
    assert {g["node"] for g in measured.got.values()} == {
        fig_hold.node_n("racmp__dor4fb_1", EXT)[2]}


# ------------------------------------------------------------------ damaged copies

@pytest.mark.parametrize("entry, col, scale, key", [
    (VMIN, "min V(N) (V)", 1e-3, "vmin_abs_mv"),
    (TRIP, "Z trip (V)", 1e-3, "trip_abs_mv"),
    (MARGIN, "margin (mV)", 1.0, "margin_abs_mv")])
@pytest.mark.parametrize("k, caught", [(1.25, True), (0.75, False), (-1.25, True),
                                       (-0.75, False)])
def test_figure_moved_around_tolerance(measured, clean, tmp_path, entry, col, scale, key, k,
                                       caught):
    """dor4fb_1 1.8 V's figure set to the referee's value +- k x its tolerance (mV): k = 1.25 is
    caught, k = 0.75 is not."""
    assert clean[entry].ok, "the clean row must pass for this edge to mean anything"
    rep = _copy(tmp_path)
    new_mv = clean[entry].measured + k * TOL[key]
    edit_table_cell(rep / "comparators.md", ROW, col, lambda c: f"{new_mv * scale:.10g}")
    assert_moved(clean, _rows(measured, rep), entry, new_mv, caught)


def test_verdict_flipped_is_caught(measured, clean, tmp_path):
    assert clean[VERDICT].ok
    rep = _copy(tmp_path)
    edit_table_cell(rep / "comparators.md", ROW, "result",
                    lambda c: "FAIL" if c == "pass" else "pass")
    rows = _rows(measured, rep)
    assert not rows[VERDICT].ok
    others_unchanged(clean, rows, VERDICT)


def test_supplies_swapped_are_caught(measured, clean, tmp_path):
    """The 0.5 V row's figures quoted on the 1.8 V row: every figure of that row is caught."""
    rep = _copy(tmp_path)
    p = rep / "comparators.md"
    low = {}
    for col in ("min V(N) (V)", "Z trip (V)", "margin (mV)"):
        edit_table_cell(p, {"cell": "racmp__dor4fb_1", "VDD (V)": "0.5"}, col,
                        lambda c, col=col: low.setdefault(col, c))
        edit_table_cell(p, ROW, col, lambda c, col=col: low[col])
    rows = _rows(measured, rep)
    assert not rows[VMIN].ok and not rows[TRIP].ok and not rows[MARGIN].ok
    others_unchanged(clean, rows, {VMIN, TRIP, MARGIN})


def test_method_changed_since_the_measurement(measured, tmp_path):
    """A copy that states another corner was not measured: an error, not a comparison."""
    rep = _copy(tmp_path)
    p = rep / "comparators.md"
    p.write_text(p.read_text().replace("## Keeper hold, ff 125 C", "## Keeper hold, tt 125 C"))
    assert fig_hold.hold_method(p).corner == "tt"
    with pytest.raises(ReportError, match=r"comparators\.md: the keeper hold method changed"):
        fig_hold.compare(measured, rep)


# ------------------------------------------------------------------ bad input, the method

def test_method_read_from_the_report():
    m = fig_hold.hold_method(REPORTS / "comparators.md")
    assert (m.corner, m.temp) == ("ff", 125.0)
    assert (m.reset, m.dc_delay, m.edge) == (0.1, 0.1, 0.002)
    assert m.c_z == pytest.approx(5e-15)
    assert (m.trip_level, m.z_limit) == (0.5, 0.5)


@pytest.mark.parametrize("old, new", [
    ("All inputs low", "Inputs low"),
    ("RESET_B low (precharge) for 0.1 x the window", "RESET_B low for a while"),
    ("(edges 0.002 x the window, each starting", "(fast edges, each starting"),
    ("Z loaded with 5 fF", "Z loaded"),
    ("min V(N) = the lowest V(N) while DC is high (from the start",
     "min V(N) = the lowest V(N) (from the start"),
    ("Z trip = V(N) at which Z crosses 50% VDD", "Z trip = where Z switches"),
    ("margin = min V(N) - Z trip", "margin = the difference"),
    ("pass iff margin > 0 and Z stays below 50% VDD", "pass iff margin > 0")])
def test_missing_statement_is_a_clear_error(tmp_path, old, new):
    rep = _copy(tmp_path)
    p = rep / "comparators.md"
    good = p.read_text()
    assert good.count(old) == 1, old
    p.write_text(good.replace(old, new))
    with pytest.raises(ReportError, match=r"comparators\.md line \d+: '## Keeper hold, ff 125 C' "
                                          r"does not state the "):
        fig_hold.hold_method(p)


def test_missing_section_is_a_clear_error(tmp_path):
    rep = _copy(tmp_path)
    p = rep / "comparators.md"
    p.write_text(p.read_text().replace("## Keeper hold, ff 125 C", "## Keeper, ff 125 C"))
    with pytest.raises(ReportError, match=r"comparators\.md: no section '## Keeper hold"):
        fig_hold.hold_method(p)


def test_unreadable_figure_names_the_line(tmp_path):
    rep = _copy(tmp_path)
    edit_table_cell(rep / "comparators.md", ROW, "Z trip (V)", lambda c: "about 0.8")
    with pytest.raises(ReportError, match=r"comparators\.md line \d+: 'about 0\.8' \(Z trip"):
        fig_hold.hold_figures(rep / "comparators.md")
    edit_table_cell(rep / "comparators.md", ROW, "result", lambda c: "ok")
    with pytest.raises(ReportError, match=r"comparators\.md line \d+: result 'ok'"):
        fig_hold.hold_figures(rep / "comparators.md")


# ------------------------------------------------------------------ node N, from the netlist

def test_node_n_found_by_topology():
    """N is the non-VPWR terminal of the RESET_B-gated pfet, and drives Z through an inverter:
    in both cells it is a different extracted name, and never a port."""
    for cell in ("racmp__dor4fb_1", "racmp__dor4wk_1"):
        ports, text, n = fig_hold.node_n(cell, EXT)
        assert n not in ports and n in text
        devs = fig_hold.mos_devices(text)
        assert any(d[2] == n and "Z" in (d[1], d[3]) for d in devs)


def test_node_n_refuses_a_netlist_without_the_precharge_pfet(tmp_path):
    src = (EXT / "racmp__dor4fb_1.c.spice").read_text()
    _, text, n = fig_hold.node_n("racmp__dor4fb_1", EXT)
    devs = fig_hold.mos_devices(text)
    t1 = next(d[0] for d in devs if d[2] == "RESET_B")
    kept = [ln for ln in src.splitlines() if ln.split()[:1] != [t1]]
    (tmp_path / "racmp__dor4fb_1.c.spice").write_text("\n".join(kept) + "\n")
    with pytest.raises(SpiceError, match=r"0 pfets with gate RESET_B"):
        fig_hold.node_n("racmp__dor4fb_1", tmp_path)
    # the output inverter's pfet gated by another node: not the documented DOR4
    mp = next(d for d in devs if d[2] == n and "pfet" in d[4] and "Z" in (d[1], d[3]))
    head = f"{mp[0]} {mp[1]} {n} "
    assert src.count(head) == 1
    (tmp_path / "racmp__dor4fb_1.c.spice").write_text(src.replace(head, f"{mp[0]} {mp[1]} VGND "))
    with pytest.raises(SpiceError, match=r"does not drive Z through an inverter"):
        fig_hold.node_n("racmp__dor4fb_1", tmp_path)
