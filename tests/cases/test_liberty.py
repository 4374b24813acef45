"""Liberty views: the committed lib/*.lib regenerate identically; one arc per cell re-simulates
within 10 % of its interpolated table; a copy with one delay table halved is caught by that same
check; OpenSTA reads every file and times a path through every combinational cell; the energy
window's residual check and the writer's consistent max_capacitance, at their limits."""
import math
import re
import tomllib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from racmp.cells import CELLS
from racmp.char import accuracy
from racmp.char import grid as G
from racmp.char import liberty as L
from racmp.char import measure as M
from racmp.char.libparse import Table, read_liberty, timing_tables

ROOT = Path(__file__).resolve().parents[2]
LIB_DIR = ROOT / "lib"
CORNERS = list(G.DEFAULT_CORNERS)
LIMITS = tomllib.loads((ROOT / "spec/limits.toml").read_text())["char"]
# the re-simulation limit is the specification's (the users' 10 %), never the checker's default
TOL = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]["liberty"]["timing_offgrid_rel"]


def lib_path(corner, d=LIB_DIR):
    return Path(d) / f"racmp__{corner}.lib"


@pytest.fixture(scope="module")
def built(flow):
    """The extracted netlists and GDS the characterization reads (conftest's `make signoff`)."""
    missing = [c for c in CELLS if CELLS[c].kind not in ("tap", "fill")
               and not (ROOT / "build/ext" / f"{c}.c.spice").exists()]
    assert not missing, f"no extracted netlist for {missing}"
    return True


@pytest.fixture(scope="module")
def resim(built, tmp_path_factory):
    """One fresh ngspice session per corner: the checked arc of every cell at its off-grid point."""
    work = tmp_path_factory.mktemp("accuracy")

    def one(corner):
        lib = read_liberty(lib_path(corner))
        checks = accuracy.plan(G.CORNERS[corner], lib, L.all_cells())
        accuracy.resimulate(G.CORNERS[corner], checks, netlist_dir=ROOT / "build/ext", work=work)
        return checks
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        return dict(zip(CORNERS, ex.map(one, CORNERS)))


def test_committed_liberty_present():
    for c in CORNERS:
        assert lib_path(c).exists(), f"{lib_path(c)} not committed: run `make lib`"


def test_liberty_regenerates_identically(built, flow):
    """`make lib` writes the committed files byte for byte (the files carry no date).  The fresh
    run (the same command as `make lib`, into build/test_lib) was started by conftest's `flow`."""
    out = ROOT / "build/test_lib"
    rc = flow["liberty"].wait(timeout=3600)
    log = (ROOT / "build/test_lib.log").read_text()
    assert rc == 0, f"racmp.char.liberty exited {rc}:\n{log[-3000:]}"
    for c in CORNERS:
        new, old = lib_path(c, out).read_text(), lib_path(c).read_text()
        if new != old:
            diff = [f"{i}: {a!r} != {b!r}" for i, (a, b) in
                    enumerate(zip(old.splitlines(), new.splitlines())) if a != b]
            pytest.fail(f"{lib_path(c).name} differs from a fresh run ({len(diff)} lines), "
                        f"first: {diff[:3]}")


@pytest.mark.parametrize("corner", CORNERS)
def test_one_arc_per_cell_resimulates_within_10_percent(resim, corner):
    checks = resim[corner]
    timed = {c for c in CELLS if CELLS[c].kind in ("logic", "dynamic")}
    assert {ch.cell for ch in checks} >= {c for c in timed
                                           if _has_timing(lib_path(corner), c)}
    rows = accuracy.compare(read_liberty(lib_path(corner)), checks, TOL)
    assert rows
    bad = [f"{r['cell']} {r['arc']} {r['table']} at slew {r['slew']:.4g} ns, load {r['load']:.4g} pF: "
           f"Liberty {r['lib']:.5g}, simulated {r['sim']:.5g} ({r['err']:.1%}) {r['error']}"
           for r in rows if not r["ok"]]
    assert not bad, "\n".join(bad)


def _has_timing(path, cell):
    text = path.read_text()
    m = re.search(r'cell \("' + re.escape(cell) + r'"\) \{(.*?)\n  \}\n', text, flags=re.S)
    return bool(m and "timing ()" in m.group(1))


def halve_first_delay_table(text: str, cell: str, table: str) -> str:
    """The same Liberty text with the first `table` group of `cell` halved."""
    start = text.index(f'cell ("{cell}")')
    k = text.index(f"{table} (", start)
    v0 = text.index("values (", k)
    v1 = text.index(");", v0)
    block = re.sub(r"-?\d+(\.\d*)?(e[-+]?\d+)?",
                   lambda m: repr(float(m.group(0)) / 2), text[v0 + len("values ("):v1])
    return text[:v0 + len("values (")] + block + text[v1:]


@pytest.mark.parametrize("corner", CORNERS[:1])
def test_halved_delay_table_is_caught(resim, corner, tmp_path):
    checks = resim[corner]
    ch = next(c for c in checks if CELLS[c.cell].kind == "logic")
    table = f"cell_{ch.arc.edges[0]}"
    damaged = tmp_path / lib_path(corner).name
    damaged.write_text(halve_first_delay_table(lib_path(corner).read_text(), ch.cell, table))
    lib = read_liberty(damaged)
    # the damage is where the check looks (the cell's first timing group is its checked arc)
    orig = timing_tables(read_liberty(lib_path(corner)), ch.cell, ch.arc.out, ch.arc.pin, ch.arc.when)
    now = timing_tables(lib, ch.cell, ch.arc.out, ch.arc.pin, ch.arc.when)
    assert math.isclose(now[table].at(ch.slew, ch.load), orig[table].at(ch.slew, ch.load) / 2,
                        rel_tol=1e-6)
    rows = accuracy.compare(lib, checks, TOL)
    caught = [r for r in rows if r["cell"] == ch.cell and r["table"] == table and not r["ok"]]
    assert caught, f"halving {ch.cell} {table} was not caught"
    others = [r for r in rows if r["cell"] != ch.cell and not r["ok"]]
    assert not others, f"undamaged cells flagged: {others}"


def scale_first_table(text: str, cell: str, table: str, factor: float) -> str:
    """The same Liberty text with the first `table` group of `cell` multiplied by `factor`."""
    start = text.index(f'cell ("{cell}")')
    k = text.index(f"{table} (", start)
    v0 = text.index("values (", k)
    v1 = text.index(");", v0)
    block = re.sub(r"-?\d+(\.\d*)?(e[-+]?\d+)?",
                   lambda m: repr(float(m.group(0)) * factor), text[v0 + len("values ("):v1])
    return text[:v0 + len("values (")] + block + text[v1:]


def _agreeing_checks(corner):
    """The accuracy check's arcs and off-grid points, each 'simulated' value made equal to the
    committed table's interpolation there (made up: no simulation), so that the error of a
    scaled copy is the scale alone."""
    lib = read_liberty(lib_path(corner))
    checks = accuracy.plan(G.CORNERS[corner], lib, L.all_cells())
    for ch in checks:
        tabs = timing_tables(lib, ch.cell, ch.arc.out, ch.arc.pin, ch.arc.when)
        ch.measured = {n: tabs[n].at(ch.slew, ch.load) for n in tabs
                       if n.startswith("cell_") or n.endswith("_transition")}
    return checks


# just past the limit on either side, and just inside it (the error is |lib - sim| / |sim|)
PAST = (1 + TOL + 0.002, 1 - TOL - 0.002)
INSIDE = (1 + TOL - 0.002, 1 - TOL + 0.002)


@pytest.mark.parametrize("kind", ("delay", "transition"))
@pytest.mark.parametrize("factor", PAST + INSIDE)
def test_resimulation_gate_at_its_limit(factor, kind, tmp_path):
    """One table of one cell scaled just past the re-simulation limit (above and below the
    simulation) is flagged, alone; scaled just inside it, nothing is."""
    corner = CORNERS[0]
    checks = _agreeing_checks(corner)
    assert checks and all(r["ok"] for r in accuracy.compare(read_liberty(lib_path(corner)),
                                                            checks, TOL))
    for pick in (0, -1):      # the first and the last checked cell
        ch = [c for c in checks if CELLS[c.cell].kind == "logic"][pick]
        e = ch.arc.edges[0]
        table = f"cell_{e}" if kind == "delay" else f"{e}_transition"
        damaged = tmp_path / f"{pick}_{lib_path(corner).name}"
        damaged.write_text(scale_first_table(lib_path(corner).read_text(), ch.cell, table, factor))
        rows = accuracy.compare(read_liberty(damaged), checks, TOL)
        row = next(r for r in rows if r["cell"] == ch.cell and r["table"] == table)
        assert row["err"] == pytest.approx(abs(factor - 1), rel=1e-6)
        bad = [(r["cell"], r["table"]) for r in rows if not r["ok"]]
        if factor in PAST:
            assert bad == [(ch.cell, table)], (factor, bad)
        else:
            assert bad == [], (factor, bad)


def test_resimulation_gate_default_is_the_spec(tmp_path):
    """Without a tolerance the checker uses the specification's limit: the same cases."""
    corner = CORNERS[0]
    checks = _agreeing_checks(corner)
    ch = next(c for c in checks if CELLS[c.cell].kind == "logic")
    table = f"cell_{ch.arc.edges[0]}"
    for factor in PAST + INSIDE:
        damaged = tmp_path / lib_path(corner).name
        damaged.write_text(scale_first_table(lib_path(corner).read_text(), ch.cell, table, factor))
        rows = accuracy.compare(read_liberty(damaged), checks)
        assert any(not r["ok"] for r in rows) == (factor in PAST), factor


def test_resimulation_gate_garbled_input_fails(tmp_path):
    """A check whose simulation gave no number (nan) or reported an error is never a pass."""
    corner = CORNERS[0]
    checks = _agreeing_checks(corner)
    ch = next(c for c in checks if CELLS[c.cell].kind == "logic")
    name = sorted(ch.measured)[0]
    ch.measured[name] = float("nan")
    rows = accuracy.compare(read_liberty(lib_path(corner)), checks, TOL)
    assert [(r["cell"], r["table"]) for r in rows if not r["ok"]] == [(ch.cell, name)]
    checks = _agreeing_checks(corner)
    checks[0].error = "no crossing"
    rows = accuracy.compare(read_liberty(lib_path(corner)), checks, TOL)
    assert {r["cell"] for r in rows if not r["ok"]} == {checks[0].cell}


def comb_cells():
    return [c for c in sorted(CELLS) if CELLS[c].kind == "logic"]


def sta_netlist(cells) -> str:
    ports, body = [], []
    for c in cells:
        spec = CELLS[c]
        conns = []
        for p in spec.inputs:
            ports.append(("input", f"{c}_{p}"))
            conns.append(f".{p}({c}_{p})")
        for o in spec.outputs:
            ports.append(("output", f"{c}_{o}"))
            conns.append(f".{o}({c}_{o})")
        body.append(f"  {c} u_{c} ({', '.join(conns)});")
    decl = [f"  {d} {n};" for d, n in ports]
    return ("module racmp_sta_top (" + ", ".join(n for _, n in ports) + ");\n"
            + "\n".join(decl + body) + "\nendmodule\n")


@pytest.mark.needs("sta")
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_and_times_every_combinational_cell(corner, tmp_path):
    lib = lib_path(corner)
    cells = comb_cells()
    net = tmp_path / "top.v"
    net.write_text(sta_netlist(cells))
    c = G.CORNERS[corner]
    tcl = [f"read_liberty {lib}", "puts RACMP_LIB_READ", f"read_verilog {net}",
           "link_design racmp_sta_top",
           f"set_input_transition {c.slews[3]} [all_inputs]",
           f"set_load {G.loads('x_1')[3]} [all_outputs]"]
    for cell in cells:
        for o in CELLS[cell].outputs:
            tcl.append(f"puts \"RACMP_PATH {cell}\"")
            tcl.append(f"report_checks -unconstrained -through [get_pins u_{cell}/{o}] -digits 4")
    script = tmp_path / "sta.tcl"
    script.write_text("\n".join(tcl) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    read_part = out.split("RACMP_LIB_READ")[0]
    assert "RACMP_LIB_READ" in out, out[-3000:]
    assert not re.search(r"\b(Warning|Error)\b", read_part), read_part[-3000:]
    assert not re.search(r"\bError\b", out), out[-3000:]
    for cell, chunk in zip(cells, out.split("RACMP_PATH ")[1:]):
        assert chunk.startswith(cell)
        m = re.search(r"([-\d.]+)\s+data arrival time", chunk)
        assert m and f"u_{cell}/" in chunk, f"no path through {cell}:\n{chunk[:1500]}"
        assert float(m.group(1)) > 0


def test_table_interpolation_is_bilinear():
    t = Table([0.0, 1.0], [0.0, 2.0], __import__("numpy").array([[0.0, 2.0], [1.0, 5.0]]))
    assert math.isclose(t.at(0.5, 1.0), 0.25 * (0 + 2 + 1 + 5))
    assert math.isclose(t.at(0.0, 2.0), 2.0)


def _window(i_of_t, w, n=4001, i_leak=1e-9):
    """Supply current samples over a window [0, w] (an ammeter waveform), for window_charge."""
    import numpy as np
    t = np.linspace(0.0, w, n)
    return t, i_leak + i_of_t(t), i_leak


def _residual(i_of_t, w=1e-6):
    t, ip, il = _window(i_of_t, w)
    return M.window_charge(t, ip, il, 0.0, w)


def test_energy_window_residual_bounds_what_the_window_leaves_out():
    """The residual (end current x window / the edge's charge) is at least the remainder of every
    exponential tail with a time constant up to the window; a current that has not started to
    decay is never settled; the trapezoidal rule's alternating leftover around the leakage is."""
    import numpy as np
    w, q0 = 1e-6, 1e-15                       # 1 us window, 1 fC edge
    for k in (1, 2, 4, 8, 16):                # tau = w / k
        tau = w / k
        q, res = _residual(lambda t: q0 / tau * np.exp(-t / tau))
        assert math.isclose(q, q0 * (1 - np.exp(-k)), rel_tol=1e-4)
        assert res >= np.exp(-k) / (1 - np.exp(-k)), k       # the remainder, as a fraction
    # a fast edge with 5 % of its charge in a part of time constant w / 2: 0.7 % left, caught
    f, s = w / 50, w / 2
    assert _residual(lambda t: 0.95 * q0 / f * np.exp(-t / f)
                     + 0.05 * q0 / s * np.exp(-t / s))[1] >= 0.05 * np.exp(-2)
    assert _residual(lambda t: np.full_like(t, q0 / w))[1] > 0.9
    ring = lambda t: 1e-12 * np.where(np.arange(t.size) % 2, 1.0, -1.0)  # noqa: E731
    assert _residual(lambda t: q0 / (w / 40) * np.exp(-t / (w / 40)) + ring(t))[1] < 1e-3


@pytest.mark.parametrize("side", [-1, 1])
def test_energy_residual_limit_edges(side):
    """A fast edge with a 1/t subthreshold tail a / (t + t0), whose residual is, analytically,
    8 a ln((w + t0) / (7 w / 8 + t0)) / (q0 + a ln((w + t0) / t0)): just past the spec's limit
    the window is not settled, just inside it is."""
    import numpy as np
    w, q0 = 1e-6, 1e-15
    lim = LIMITS["energy_residual_frac"]
    target = lim * (1 + 0.05 * side)
    t0 = w / 1000
    fast = w / 100
    a = target * q0 / (8 * np.log((w + t0) / (7 * w / 8 + t0)) - target * np.log((w + t0) / t0))
    i_of_t = lambda t: q0 / fast * np.exp(-t / fast) + a / (t + t0)  # noqa: E731
    t, ip, il = _window(i_of_t, w, n=200001)
    q, res = M.window_charge(t, ip, il, 0.0, w)
    assert math.isclose(res, target, rel_tol=0.01)
    m, ok, _ = M.measure_edge(t, np.linspace(0, 1, t.size), ip, 1.0, 0.0, 0.0, w, True, 0.0, il)
    assert m["settled"] == (side < 0), (res, lim)


def _rows(*vals):
    return [list(v) for v in vals]


def test_consistent_max_capacitance_at_its_limit():
    """The writer's max_capacitance: the largest load up to which every transition row (at the
    largest slew) stays at most max_transition; the worst row decides, in either order; a row
    above the limit at the smallest load is no capacitance at all."""
    loads = [0.001, 0.002, 0.005, 0.01]
    mt = 1.0
    a, b = [0.2, 0.4, 0.8, 1.6], [0.3, 0.5, 1.2, 2.0]
    c = L.consistent_max_capacitance(_rows(a, b), loads, mt)
    c2 = L.consistent_max_capacitance(_rows(b, a), loads, mt)
    assert c == c2
    # b reaches 1.0 at 0.002 + (0.5 / 0.7) x 0.003 = 0.00414286; a only at 0.005 + 0.2 / 0.8 x 0.005
    assert 0.004142 <= c <= 0.0041429
    assert float(L.num(c)) == c
    interp = lambda r, x: float(__import__("numpy").interp(x, loads, r))  # noqa: E731
    assert max(interp(a, c), interp(b, c)) <= mt
    assert max(interp(a, c * 1.001), interp(b, c * 1.001)) > mt        # just past: too far
    assert L.consistent_max_capacitance(_rows(a), loads, 5.0) == loads[-1]
    assert math.isnan(L.consistent_max_capacitance(_rows(a, [1.1, 1.2, 1.3, 1.4]), loads, mt))
