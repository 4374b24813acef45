"""The referee re-simulates every Liberty file of lib/ with its own code: every cell, every entry
type within the tolerances of spec/limits.toml (or the figure is a row of UNMET.md); damaged
copies of a Liberty file are each caught by the same comparison while the clean files pass;
each tolerance has a case just past it (caught) and one just inside it (passes); the referee
imports nothing from the code that wrote the files."""
import ast
import math
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from racmp.referee import libcheck, libread, mdread

from lib_copies import group_span
from racmp.referee.rows import is_listed, unmet_figures

ROOT = Path(__file__).resolve().parents[2]
LIBS = sorted((ROOT / "lib").glob("*.lib"))
TOL = tomllib.loads((ROOT / "spec/limits.toml").read_text())["referee"]["liberty"]
REFEREE = ROOT / "src/racmp/referee"


# --------------------------------------------------------------------------- independence

def _imports(path: Path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                yield a.name, 0, node.lineno
        elif isinstance(node, ast.ImportFrom):
            yield node.module or "", node.level, node.lineno


def test_referee_imports_nothing_from_the_code_it_checks():
    allowed_third_party = {"numpy"}
    stdlib = set(sys.stdlib_module_names)
    bad = []
    for py in sorted(REFEREE.glob("*.py")):
        for mod, level, line in _imports(py):
            top = mod.split(".")[0]
            if level == 1:            # from . import x / from .x import y: inside the referee
                continue
            if level > 1:
                bad.append(f"{py.name}:{line}: relative import leaves the referee ({'.' * level}{mod})")
            elif top == "racmp":
                if not mod.startswith("racmp.referee"):
                    bad.append(f"{py.name}:{line}: imports {mod}")
            elif top not in stdlib and top not in allowed_third_party:
                bad.append(f"{py.name}:{line}: imports {mod} (not stdlib, not numpy)")
    assert not bad, "\n".join(bad)


def test_import_check_catches_a_producer_import(tmp_path):
    """The inspection above is not blind: a module importing the characterizer is named."""
    p = tmp_path / "bad.py"
    p.write_text("from ..char import liberty\nimport racmp.study.glitch\nfrom racmp.referee import spice\n")
    found = [(m, lv) for m, lv, _ in _imports(p)]
    assert ("char", 2) in found and ("racmp.study.glitch", 0) in found


# --------------------------------------------------------------------------- the simulation

def _simulate(path):
    return libcheck.simulate(path, netlist_dir=ROOT / "build/ext", work=ROOT / "build/referee/test",
                             cells=libcheck.CI_CELLS, jobs=2)


@pytest.fixture(scope="module")
def sims(flow):
    """The referee on CI's reduced set of cells (every family) of every Liberty file: one ngspice
    session per cell (and more for probes whose windows it had to stretch), the files in
    parallel.  `make referee` runs every cell; its report is checked below."""
    assert LIBS, "no Liberty file in lib/"
    with ProcessPoolExecutor(max_workers=len(LIBS)) as ex:
        return dict(zip([p.name for p in LIBS], ex.map(_simulate, [str(p) for p in LIBS])))


def _rows(sim, path=None):
    return libcheck.compare(sim, path)


ENTRY_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power", "rise_capacitance", "fall_capacitance", " capacitance",
               "leakage_power when", "cell_leakage_power", "timing_sense", "function",
               "related_pin", "max_transition", "max_capacitance", "simulated transition at")


@pytest.mark.parametrize("name", [p.name for p in LIBS])
def test_every_entry_within_tolerance_or_unmet(sims, name):
    sim = sims[name]
    rows = _rows(sim) + libcheck.area_rows(sim.lib.path)
    unmet = unmet_figures()
    bad = [f"{r.entry}: stated {r.stated:.5g}, referee {r.measured:.5g} {r.unit} ({r.note})"
           for r in rows if not r.ok and not is_listed(r, unmet)]
    assert not bad, f"{len(bad)} entries of {name} disagree with the referee:\n" + "\n".join(bad[:30])
    # coverage: every simulated cell of the file, every entry type
    cells = set(sim.lib.simulated)
    seen = {r.entry.split()[0] for r in rows}
    assert cells <= seen, f"cells without a referee row: {sorted(cells - seen)}"
    for t in ENTRY_TYPES:
        assert any(t in r.entry for r in rows), f"no referee row of type {t!r} in {name}"


def test_full_referee_report_is_current_and_clean():
    """reports/referee.md is the full run (`make referee`) on the committed files: the hashes it
    records are those of lib/*.lib and the reports it checked, and every failing row it lists is
    a figure of UNMET.md."""
    text = (ROOT / "reports/referee.md").read_text()
    assert "Run: full" in text, "reports/referee.md is not from a full `make referee` run"
    import hashlib
    recorded = dict(re.findall(r"^- `([^`]+)` sha256 ([0-9a-f]{64})$", text, flags=re.M))
    for p in LIBS:
        rel = str(p.relative_to(ROOT))
        assert rel in recorded, f"reports/referee.md did not check {rel}"
    stale = [f for f, h in recorded.items()
             if hashlib.sha256((ROOT / f).read_bytes()).hexdigest() != h]
    assert not stale, f"changed since the last `make referee`: {stale}"
    summary = text.split("## Summary", 1)[1].split("\n## ", 1)[0]
    for line in summary.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0].startswith("`"):
            assert cells[4] == "0", f"reports/referee.md: {cells[0]} has {cells[4]} failing rows not in UNMET.md"


def _stale_unmet_rows(unmet_path, referee_md) -> list[str]:
    """Referee figures of UNMET.md (`<file> :: <entry start>`) that match no failing row of
    the full referee report: a figure met again must leave the list."""
    failing: dict[str, list[str]] = {}
    for sec in mdread.read(referee_md).sections(r"`([^`]+)`"):
        for tab in sec.tables():
            if "entry" in tab.head and "pass" in tab.head:
                failing.setdefault(sec.match.group(1), []).extend(
                    r["entry"] for r in tab.rows if r["pass"].startswith("FAIL"))
    stale = []
    for f in unmet_figures(unmet_path):
        if " :: " not in f:
            continue
        rep, entry = f.split(" :: ", 1)
        if not any(e.startswith(entry) for e in failing.get(rep, [])):
            stale.append(f)
    return stale


def test_unmet_referee_rows_still_fail():
    """Every referee figure listed in UNMET.md fails in reports/referee.md today (a fixed figure
    leaves the one list); an added row naming a passing figure is caught."""
    assert not _stale_unmet_rows(ROOT / "UNMET.md", ROOT / "reports/referee.md")
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        bad = Path(d) / "UNMET.md"
        bad.write_text((ROOT / "UNMET.md").read_text().rstrip("\n") +
                       "\n| U99 | `reports/schmitt.md :: racmp__stinv_1 A (others -) tt 1.8 V VT+` "
                       "| x | x | x | 2026-12-17 |\n")
        assert _stale_unmet_rows(bad, ROOT / "reports/referee.md") == [
            "reports/schmitt.md :: racmp__stinv_1 A (others -) tt 1.8 V VT+"]


# --------------------------------------------------------------------------- damaged copies

def _cell_span(lines, cell):
    k = next(i for i, ln in enumerate(lines) if ln.strip() == f'cell ("{cell}") {{')
    return group_span(lines, k)


def _tables_in(lines, a, b, kind):
    """(first, last) line spans of `kind (` tables between lines a..b."""
    out = []
    for k in range(a, b + 1):
        if lines[k].strip().startswith(f"{kind} ("):
            out.append(group_span(lines, k))
    return out


def _scale_values(lines, span, f):
    """Multiply every number of the `values` of the table at lines span = (first, last) by f."""
    num = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")
    inside = False
    for k in range(span[0], span[1] + 1):
        inside |= lines[k].strip().startswith("values")
        if inside:
            lines[k] = re.sub(r'"[^"]*"', lambda m: num.sub(lambda n: repr(float(n.group(0)) * f),
                                                            m.group(0)), lines[k])


def _failing(rows, cell, kind):
    return [r for r in rows if r.entry.startswith(cell + " ") and kind in r.entry and not r.ok]


CELL = "racmp__xor2_1"      # two inputs, two senses per pin, four leakage states


def _write(tmp_path, name, lines):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def _pick(sims, vdd):
    return next(n for n, s in sims.items() if math.isclose(s.lib.vdd, vdd) and s.lib.model == "tt")


def test_clean_files_pass_in_the_same_run(sims):
    """The cell every damage below is applied to passes on the clean files (a damaged copy is
    caught because of its damage, not because the cell failed already)."""
    unmet = unmet_figures()
    for name, sim in sims.items():
        rows = _rows(sim, sim.lib.path)
        bad = [r.entry for r in rows if r.entry.startswith(CELL + " ") and not r.ok
               and not is_listed(r, unmet)]
        assert not bad, f"{name}: {bad}"


def test_rise_fall_swap_is_caught(sims, tmp_path):
    name = _pick(sims, 0.5)     # at 0.5 V the lvt n side is the weak one: rise and fall differ
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    for k in range(a, b + 1):
        s = lines[k]
        if s.strip().startswith("cell_rise ("):
            lines[k] = s.replace("cell_rise (", "cell_fall (")
        elif s.strip().startswith("cell_fall ("):
            lines[k] = s.replace("cell_fall (", "cell_rise (")
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert _failing(rows, CELL, "cell_rise") and _failing(rows, CELL, "cell_fall")


def test_doubled_power_table_is_caught(sims, tmp_path):
    name = _pick(sims, 1.8)
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    for span in _tables_in(lines, a, b, "fall_power") + _tables_in(lines, a, b, "rise_power"):
        _scale_values(lines, span, 2.0)
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert _failing(rows, CELL, "_power")


def test_swapped_leakage_states_are_caught(sims, tmp_path):
    name = _pick(sims, 1.8)
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    vals = [k for k in range(a, b + 1) if lines[k].strip().startswith("value :")]
    v0, v1 = lines[vals[0]], lines[vals[-1]]      # !A&!B and A&B: 5.3 and 9.2 nW at tt 1.8 V
    lines[vals[0]], lines[vals[-1]] = v1, v0
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert len(_failing(rows, CELL, "leakage_power when")) == 2


def test_flipped_sense_is_caught(sims, tmp_path):
    name = _pick(sims, 1.8)
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    k = next(k for k in range(a, b + 1) if "timing_sense" in lines[k])
    lines[k] = (lines[k].replace("positive_unate", "NEG").replace("negative_unate", "positive_unate")
                .replace("NEG", "negative_unate"))
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert len(_failing(rows, CELL, "timing_sense")) == 1


def test_table_from_the_other_corner_is_caught(sims, tmp_path):
    """The tt tables of the cell pasted into the ss file (same supply)."""
    tt = (ROOT / "lib" / _pick(sims, 1.8)).read_text().splitlines()
    ss_name = next(n for n, s in sims.items() if s.lib.model == "ss" and math.isclose(s.lib.vdd, 1.8))
    ss = (ROOT / "lib" / ss_name).read_text().splitlines()
    a, b = _cell_span(ss, CELL)
    ta, tb = _cell_span(tt, CELL)
    for kind in ("cell_rise", "cell_fall"):
        for (sa, sb), (qa, qb) in zip(_tables_in(ss, a, b, kind), _tables_in(tt, ta, tb, kind)):
            ss[sa:sb + 1] = tt[qa:qb + 1]
    rows = _rows(sims[ss_name], _write(tmp_path, ss_name, ss))
    assert _failing(rows, CELL, "cell_rise") or _failing(rows, CELL, "cell_fall")


def test_halved_transition_table_is_caught(sims, tmp_path):
    name = _pick(sims, 1.8)
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    _scale_values(lines, _tables_in(lines, a, b, "rise_transition")[0], 0.5)
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert _failing(rows, CELL, "rise_transition")


def test_min_for_max_limit_is_caught(sims, tmp_path):
    """max_capacitance set to the largest load of the tables (the end of the table, where it should
    be the load at which the transition at the largest table slew reaches max_transition) at the
    simulated output pin where the two differ most: that pin's consistency row fails."""
    name = _pick(sims, 1.8)
    lib = sims[name].lib
    rel = TOL["transition_at_limits_rel"]
    dmt = float(lib.node.get("default_max_transition"))
    cands = []
    for cname in lib.simulated:
        cell = lib.cells[cname]
        for o in cell.outputs:
            trans = [t for a in cell.arcs if a.out == o for k, t in a.tables.items()
                     if k in ("rise_transition", "fall_transition")]
            if trans:
                mt = float(cell.node.one("pin", o).get("max_transition", dmt))
                end = min(max(t.y) for t in trans)
                cands.append((max(t(max(t.x), end) for t in trans) / mt, cname, o, end))
    ratio, cname, o, end = max(cands)
    assert ratio > (1 + rel) * 1.01, "no simulated output pin whose tables end past max_transition"
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, cname)
    p = next(k for k in range(a, b + 1) if lines[k].strip() == f'pin ("{o}") {{')
    q = next(k for k in range(p, b + 1) if lines[k].strip().startswith("max_capacitance"))
    lines[q] = re.sub(r":\s*[^;]+;", f": {end!r};", lines[q])
    rows = _rows(sims[name], _write(tmp_path, name, lines))
    assert [r for r in _failing(rows, cname, "<= max_transition")
            if r.entry.startswith(f"{cname} pin {o} ")]


# --------------------------------------------------------------------------- each limit's edges

def _edge_case(sims, tmp_path, name, kind, role, tol_key, k):
    """Set the `kind` table of the cell's first arc at the `role` probe so that the stated value
    is the referee's value x (1 + k x tolerance); returns that row of the comparison."""
    sim = sims[name]
    arc = sim.lib.cells[CELL].arcs[0]
    pr = next(p for p in sim.probes if p.arc.index == arc.index and p.role == role)
    rows = [r for r in _rows(sim) if r.entry.startswith(f"{arc.label} {kind} ")
            and r.note.startswith(role)]
    assert len(rows) == 1, [r.entry for r in rows]
    row = rows[0]
    target = row.measured * (1 + k * TOL[tol_key])
    if kind.startswith("cell_"):
        # a delay below the output transition is held to tolerance x floor x that transition
        edge = kind.split("_")[1]
        tran = next(r for r in _rows(sim) if r.note.startswith(role) and r.entry ==
                    row.entry.replace(f" {kind} ", f" {edge}_transition "))
        floor = TOL["delay_floor_of_transition"] * tran.measured
        if abs(row.measured) < floor:
            target = row.measured + k * TOL[tol_key] * floor
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    span = _tables_in(lines, a, b, kind)[0]
    _scale_values(lines, span, target / row.stated)
    new = [r for r in _rows(sim, _write(tmp_path, name, lines)) if r.entry == row.entry]
    assert math.isclose(new[0].stated, target, rel_tol=1e-4)
    return new[0]


@pytest.mark.parametrize("kind,role,tol_key", [("cell_rise", "grid", "timing_grid_rel"),
                                                ("fall_transition", "grid", "timing_grid_rel"),
                                                ("cell_fall", "off", "timing_offgrid_rel")])
@pytest.mark.parametrize("side", [+1, -1])
def test_timing_tolerance_edges(sims, tmp_path, kind, role, tol_key, side):
    name = _pick(sims, 1.8)
    assert not _edge_case(sims, tmp_path, name, kind, role, tol_key, side * 1.05).ok
    assert _edge_case(sims, tmp_path, name, kind, role, tol_key, side * 0.95).ok


def _attribute_edge(sims, tmp_path, k, entry, tol_key, line_of):
    """Set the simple attribute at line_of(lines, first, last) of the cell so that the row `entry`
    states the referee's value x (1 + k x tolerance); that row of the comparison."""
    name = _pick(sims, 1.8)
    sim = sims[name]
    row = next(r for r in _rows(sim) if r.entry == entry)
    target = row.measured * (1 + k * TOL[tol_key])
    lines = (ROOT / "lib" / name).read_text().splitlines()
    q = line_of(lines, *_cell_span(lines, CELL))
    lines[q] = re.sub(r":\s*[^;]+;", f": {target!r};", lines[q])
    return next(r for r in _rows(sim, _write(tmp_path, name, lines)) if r.entry == row.entry)


def _leak_edge(sims, tmp_path, k):
    def value_before_when(lines, a, b):
        return next(i for i in range(a, b + 1) if lines[i].strip() == 'when : "A&B";') - 1
    return _attribute_edge(sims, tmp_path, k, f"{CELL} leakage_power when A&B", "leakage_rel",
                           value_before_when)


@pytest.mark.parametrize("side", [+1, -1])
def test_leakage_tolerance_edges(sims, tmp_path, side):
    assert not _leak_edge(sims, tmp_path, side * 1.05).ok
    assert _leak_edge(sims, tmp_path, side * 0.95).ok


def _cap_edge(sims, tmp_path, k):
    def pin_a_rise_capacitance(lines, a, b):
        p = next(i for i in range(a, b + 1) if lines[i].strip() == 'pin ("A") {')
        return next(i for i in range(p, b + 1) if lines[i].strip().startswith("rise_capacitance"))
    return _attribute_edge(sims, tmp_path, k, f"{CELL} pin A rise_capacitance", "capacitance_rel",
                           pin_a_rise_capacitance)


@pytest.mark.parametrize("side", [+1, -1])
def test_capacitance_tolerance_edges(sims, tmp_path, side):
    assert not _cap_edge(sims, tmp_path, side * 1.05).ok
    assert _cap_edge(sims, tmp_path, side * 0.95).ok


def _limit_edge(sims, tmp_path, k):
    """The output pin of the cell gets the max_transition at which its simulated transition at
    (largest table slew, max_capacitance) is the limit x (1 + (1 + k) x timing_offgrid_rel); that
    row of the comparison."""
    name = _pick(sims, 1.8)
    sim = sims[name]
    row = next(r for r in _rows(sim) if r.entry.startswith(f"{CELL} pin ")
               and "simulated transition at" in r.entry)
    pin = row.entry.split()[2]
    mt = row.measured / (1 + (1 + k) * TOL["timing_offgrid_rel"])
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    p, q = group_span(lines, next(i for i in range(a, b + 1)
                                   if lines[i].strip() == f'pin ("{pin}") {{'))
    depth, at = 0, None
    for i in range(p, q + 1):          # the pin's own max_transition, not a nested group's line
        if depth == 1 and lines[i].strip().startswith("max_transition"):
            at = i
        depth += lines[i].count("{") - lines[i].count("}")
    if at is None:
        lines.insert(p + 1, f"      max_transition : {mt!r};")
    else:
        lines[at] = re.sub(r":\s*[^;]+;", f": {mt!r};", lines[at])
    new = next(r for r in _rows(sim, _write(tmp_path, name, lines)) if r.entry == row.entry)
    assert math.isclose(new.stated, mt, rel_tol=1e-12)
    return new


@pytest.mark.parametrize("side", [+1, -1])
def test_simulated_transition_at_limits_edges(sims, tmp_path, side):
    """One-sided: a simulated transition past max_transition x (1 + tolerance) fails (by 5 % of
    the tolerance), one within it passes."""
    assert _limit_edge(sims, tmp_path, side * 0.05).ok == (side < 0)


def _power_edge(sims, tmp_path, k):
    """The largest relatively-compared power entry of the cell."""
    name = _pick(sims, 1.8)
    sim = sims[name]
    rows = [r for r in _rows(sim) if r.entry.startswith(CELL) and "_power @" in r.entry
            and not r.absolute and r.ok]
    row = max(rows, key=lambda r: abs(r.measured))
    kind = "rise_power" if " rise_power " in row.entry else "fall_power"
    arc_label = row.entry.split(f" {kind} ")[0]
    arcs = sim.lib.cells[CELL].arcs
    idx = next(i for i, a in enumerate(arcs) if a.label == arc_label)
    target = row.measured * (1 + k * TOL["power_rel"])
    lines = (ROOT / "lib" / name).read_text().splitlines()
    a, b = _cell_span(lines, CELL)
    span = _tables_in(lines, a, b, kind)[idx]
    _scale_values(lines, span, target / row.stated)
    return next(r for r in _rows(sim, _write(tmp_path, name, lines)) if r.entry == row.entry)


@pytest.mark.parametrize("side", [+1, -1])
def test_power_tolerance_edges(sims, tmp_path, side):
    assert not _power_edge(sims, tmp_path, side * 1.05).ok
    assert _power_edge(sims, tmp_path, side * 0.95).ok


# --------------------------------------------------------------------------- the reader itself

def test_reader_interpolates_and_extrapolates():
    t = libread.Lut([1.0, 2.0], [10.0, 20.0], [[1.0, 3.0], [5.0, 11.0]])
    assert math.isclose(t(1.5, 15.0), (1 + 3 + 5 + 11) / 4)
    assert math.isclose(t(3.0, 10.0), 9.0)          # linear beyond the last slew
    assert math.isclose(t(1.0, 5.0), 0.0)           # linear below the first load


def test_reader_evaluates_liberty_precedence():
    ev = libread.evaluate
    assert ev("A ^ B", {"A": 1, "B": 0}) == 1
    assert ev("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0       # & before |
    assert ev("!A ^ B", {"A": 1, "B": 1}) == 1                  # ! before ^
    assert ev("!(A | B | C | D)", {"A": 0, "B": 0, "C": 0, "D": 0}) == 1


def test_bad_liberty_is_a_clear_error(tmp_path):
    p = tmp_path / "racmp__tt_025C_1v80.lib"
    p.write_text('library ("racmp__tt_025C_1v80") {\n  cell ("x") {\n    area : 1;\n')
    with pytest.raises(libread.LibertyError, match="never closed"):
        libcheck.load_library(p)
    q = tmp_path / "nokit__tt.lib"
    q.write_text('library ("nokit__tt") { }\n')
    with pytest.raises(libread.LibertyError, match="process corner"):
        libcheck.load_library(q)
