"""The characterization job (racmp.char.job) and its pool (racmp.char.liberty): one (cell,
corner) job per ngspice session; windows from the cell's own time constants, each checked; a
failing window is an error naming cell, arc, corner and point; the files do not depend on the
number of workers; a progress line per job and one summary line."""
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from racmp.char import grid as G
from racmp.char import job as J
from racmp.char import measure as M

ROOT = Path(__file__).resolve().parents[2]
LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["char"]
TT18 = G.CORNERS["tt_025C_1v80"]


@pytest.fixture(scope="module")
def inv(flow, tmp_path_factory):
    return J.characterize("racmp__inv_1", TT18, netlist_dir=ROOT / "build/ext",
                          gds_dir=ROOT / "build/gds", work=tmp_path_factory.mktemp("job"))


def test_job_gives_full_tables_and_windows_of_its_own_time_constants(inv):
    assert not inv.failed, inv.failed
    (arc,) = inv.arcs
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                 "fall_power"):
        t = inv.tables[arc][name]
        assert len(t) == len(G.SLEW_GRID) and all(len(r) == len(G.LOAD_GRID) for r in t)
    assert set(inv.windows) == {(i, j) for i in range(7) for j in range(7)}
    for g, w in inv.windows.items():
        assert w["W"] >= LIMITS["window_min_taus"] * w["tau"] > 0, g
    # the windows follow the cell: the slowest point's window is longer than the fastest one's
    assert inv.windows[(6, 6)]["W"] > inv.windows[(0, 0)]["W"]


def test_a_failing_window_is_an_error_naming_cell_arc_corner_and_point(flow, tmp_path, monkeypatch):
    """An energy residual limit no window can meet (a copy of the limit, patched in this process):
    every point fails, and the cell says which and why, without tables."""
    monkeypatch.setattr(M, "TAIL_FRAC", 1e-9)
    r = J.characterize("racmp__inv_1", TT18, netlist_dir=ROOT / "build/ext",
                       gds_dir=ROOT / "build/gds", work=tmp_path)
    assert r.failed and not r.tables and not r.arcs
    for part in ("racmp__inv_1 at tt_025C_1v80", "slew ", "load ", "A->Y", "residual"):
        assert part in r.failed, (part, r.failed)


def test_window_shorter_than_its_time_constants_is_an_error(flow, tmp_path, monkeypatch):
    """A window model that undershoots the measured time constants (K_WINDOW below the spec's
    window_min_taus, patched in this process) fails the check at every point."""
    monkeypatch.setattr(J, "K_WINDOW", LIMITS["window_min_taus"] / 4)
    r = J.characterize("racmp__inv_1", TT18, netlist_dir=ROOT / "build/ext",
                       gds_dir=ROOT / "build/gds", work=tmp_path)
    assert r.failed and "holds fewer than" in r.failed, r.failed


def test_missing_netlist_or_gds_is_a_clear_error(flow, tmp_path):
    r = J.characterize("racmp__inv_1", TT18, netlist_dir=tmp_path / "none",
                       gds_dir=ROOT / "build/gds", work=tmp_path / "w")
    assert "racmp__inv_1.c.spice missing" in r.failed and not r.tables, r.failed
    r = J.characterize("racmp__inv_1", TT18, netlist_dir=ROOT / "build/ext",
                       gds_dir=tmp_path / "nogds", work=tmp_path / "w")
    assert "racmp__inv_1.gds missing" in r.failed and not r.tables, r.failed


def _lib(out: Path, jobs: int, cells: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "racmp.char.liberty", "--cells", cells,
                           "--corners", "tt_025C_1v80,ss_025C_0v50", "--out-dir", str(out),
                           "--work", str(out / "work"), "-j", str(jobs)],
                          cwd=ROOT, capture_output=True, text=True)


def test_files_do_not_depend_on_the_number_of_workers(flow, tmp_path):
    cells = "racmp__inv_1,racmp__tiehi_1,racmp__tap_1,racmp__buf_1"
    one, four = _lib(tmp_path / "j1", 1, cells), _lib(tmp_path / "j4", 4, cells)
    assert one.returncode == 0 and four.returncode == 0, one.stdout[-2000:] + four.stdout[-2000:]
    for c in ("tt_025C_1v80", "ss_025C_0v50"):
        a = (tmp_path / "j1" / f"racmp__{c}.lib").read_text()
        b = (tmp_path / "j4" / f"racmp__{c}.lib").read_text()
        assert a == b, c
    lines = four.stdout.splitlines()
    progress = [ln for ln in lines if ln.startswith("[") and " s" in ln and "/8]" in ln]
    assert len(progress) == 8, lines                     # 4 cells x 2 corners, one line each
    for ln in progress:
        assert any(c in ln for c in cells.split(",")) and ("tt_025C_1v80" in ln or "ss_025C_0v50" in ln)
    summary = [ln for ln in lines if ln.startswith("characterization:")]
    assert len(summary) == 1 and "8 jobs on 4 workers" in summary[0], summary


def test_unknown_cell_or_corner_is_refused(tmp_path):
    for arg in (["--cells", "racmp__nocell_1"], ["--corners", "tt_025C_9v99"]):
        r = subprocess.run([sys.executable, "-m", "racmp.char.liberty", *arg, "--out-dir",
                            str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 2 and "unknown" in r.stderr, r.stderr
        assert not list(tmp_path.glob("*.lib"))


@pytest.mark.parametrize("side", [-1, 1])
def test_output_settle_limit_edges(side):
    """An output edge that ends just inside the spec's band around its rail is measured; one
    that ends just outside it is not (no delay read from an unfinished edge)."""
    import numpy as np
    band = LIMITS["output_settle_frac"]
    t = np.linspace(0.0, 1e-9, 2001)
    final = 1.0 - band * (1 + 0.05 * side)
    y = np.clip((t - 1e-10) / 2e-10, 0.0, 1.0) * final
    m, ok, end = M.measure_edge(t, y, np.zeros_like(t), 1.0, 1e-10, 0.0, 1e-9, True, 0.0)
    assert np.isfinite(m["delay"])
    assert ok == (side < 0), (end, band)


@pytest.mark.parametrize("side", [-1, 1])
def test_window_time_constant_limit_edges(side):
    """A window just longer than the spec's window_min_taus time constants passes the check; one
    just shorter is an error naming the cell, corner, point and arc."""
    from types import SimpleNamespace
    from racmp.char.dut import Window
    k = LIMITS["window_min_taus"]
    fam = SimpleNamespace(cell="racmp__inv_1", corner=TT18)
    p = {"slew": 0.25, "load": 5e-15, "W": 1e-8}
    w = Window("d0", "rise", "A->Y rise", tau=p["W"] / (k * (1 - 0.01 * side)))
    errs = J.check_windows(fam, p, [w])
    if side < 0:
        assert not errs
    else:
        assert len(errs) == 1 and all(s in errs[0] for s in ("racmp__inv_1", "tt_025C_1v80",
                                                             "slew 0.25 ns", "A->Y rise"))


def _w(tau=0.0, residuals=(), arc="A->Y rise"):
    from racmp.char.dut import Window
    return Window("d0", "rise", arc, tau=tau, residuals=list(residuals))


def test_longest_tau_is_the_largest_in_either_order():
    a, b = _w(tau=1e-9), _w(tau=3e-9)
    assert J.longest_tau([a, b]) == J.longest_tau([b, a]) == 3e-9
    assert J.longest_tau([]) == 0.0


def test_supply_window_starts_after_the_last_unsettled_length():
    """One unsettled length among settled ones decides, wherever it stands; a window settled at
    its first length needs nothing; one unsettled at the pilot's longest length is an error."""
    lim = J.PILOT_TAIL * LIMITS["energy_residual_frac"]
    tau = 1e-9
    lens = [J.K_WINDOW * tau * 2 ** (k / 2) for k in range(6)]
    good, bad = lim * 0.9, lim * 1.1
    assert J.supply_window(_w(tau, [(x, good) for x in lens]), "") == 0.0
    early = [(x, bad if k == 0 else good) for k, x in enumerate(lens)]
    late = [(x, bad if k == 3 else good) for k, x in enumerate(lens)]
    assert J.supply_window(_w(tau, early), "") == lens[1]
    assert J.supply_window(_w(tau, late), "") == lens[4]
    both = [(x, bad if k in (0, 3) else good) for k, x in enumerate(lens)]
    assert J.supply_window(_w(tau, both), "") == lens[4]        # the later of two, not the earlier
    # lengths shorter than K_WINDOW taus do not count, settled or not
    assert J.supply_window(_w(tau, [(lens[0] / 4, bad)] + [(x, good) for x in lens]), "") == 0.0
    with pytest.raises(J.CharError, match="A->Y rise: supply current not settled"):
        J.supply_window(_w(tau, [(x, good if k < 5 else bad) for k, x in enumerate(lens)]), "")


def test_time_model_slopes_never_go_below_zero_in_either_direction():
    base = J.fit_time_model(TT18, [1e-9, 3e-9, 2e-9], 0.0)
    assert base.tau(TT18.slews[-1], G.LOAD_GRID[0]) == pytest.approx(3e-9)
    assert base.tau(TT18.slews[0], G.LOAD_GRID[-1]) == pytest.approx(2e-9)
    # a tau that falls with slew (or load) keeps the smallest point's tau, not less
    fall = J.fit_time_model(TT18, [3e-9, 1e-9, 2e-9], 0.0)
    assert fall.per_slew == 0.0 and fall.tau(TT18.slews[-1], G.LOAD_GRID[0]) == pytest.approx(3e-9)
    fall = J.fit_time_model(TT18, [3e-9, 4e-9, 1e-9], 0.0)
    assert fall.per_load == 0.0 and fall.tau(TT18.slews[0], G.LOAD_GRID[-1]) == pytest.approx(3e-9)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("bad_at", [0, 2])
def test_one_short_window_among_good_ones(side, bad_at):
    """Three windows at one point, only one of them near the limit: just inside, no error; just
    past, exactly one error, naming that window's arc."""
    from types import SimpleNamespace
    k = LIMITS["window_min_taus"]
    fam = SimpleNamespace(cell="racmp__xor2_1", corner=TT18)
    p = {"slew": 0.25, "load": 5e-15, "W": 1e-8}
    ws = [_w(tau=p["W"] / (2 * k), arc=f"arc{i}") for i in range(3)]
    ws[bad_at].tau = p["W"] / (k * (1 - 0.01 * side))
    errs = J.check_windows(fam, p, ws)
    assert len(errs) == (side > 0) and all(f"arc{bad_at}:" in e for e in errs)
