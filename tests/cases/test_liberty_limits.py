"""Consistent limits in every Liberty file, checked without simulation by the referee
(libcheck.limit_rows): at every output pin with timing arcs, each rise_transition /
fall_transition table read at (its largest input slew, the pin's max_capacitance) gives at most
max_transition (the pin's own, else default_max_transition) x (1 + transition_at_limits_rel), and
0 < max_capacitance <= the largest load of the pin's tables.  Otherwise STA flags a slew
violation at an output driven within every limit the library states.

The planted faults work on repaired copies of lib/*.lib (each output pin's max_transition set to
default_max_transition and its max_capacitance to the largest load that meets the rule, found here
with this file's own piecewise-linear solver), so that they do not depend on the committed files'
limits; one pin of one corner is moved just past the rule (caught, that row alone) and just
inside it (passes)."""
import math
import re
import tomllib
from decimal import ROUND_FLOOR, Decimal

import pytest

from racmp.referee import libcheck, libread

from conftest import ROOT
from lib_copies import group_span

LIBS = sorted((ROOT / "lib").glob("*.lib"))
REL = tomllib.loads((ROOT / "spec/limits.toml").read_text())[
    "referee"]["liberty"]["transition_at_limits_rel"]
RULE = "transition at (largest table slew, max_capacitance) <= max_transition"
RANGE = "max_capacitance within its tables' loads"
PAST, INSIDE = 1.002, 0.998          # the planted worst transition, in units of the limit


# --------------------------------------------------------------------------- the file, as read here

class Pin:
    """An output pin with timing arcs: its lines and tables (line numbers 1-based, as the
    reader gives them)."""

    def __init__(self, cell, node, lib):
        self.cell, self.name, self.line = cell.name, node.name, node.line
        self.curves = []       # (arc number, kind, table line, loads, values at the largest slew)
        self.loads_end = math.inf   # smallest largest load over every table of the pin
        for k, tg in enumerate(node.all("timing")):
            for g in tg.groups:
                t = libread.lut(g, lib)
                self.loads_end = min(self.loads_end, max(t.y))
                if g.kind in ("rise_transition", "fall_transition"):
                    self.curves.append((k, g.kind, g.line, t.y, t.v[t.x.index(max(t.x))]))
        for ip in node.all("internal_power"):
            for g in ip.groups:
                self.loads_end = min(self.loads_end, max(libread.lut(g, lib).y))
        self.arcs = len(node.all("timing"))
        self.cap = node.get("max_capacitance")
        self.mt = node.get("max_transition")

    @property
    def label(self):
        return f"{self.cell} pin {self.name}"


def read_pins(path) -> tuple[list[Pin], float]:
    lib = libread.read(path)
    pins = [Pin(c, p, lib) for c in lib.all("cell") for p in c.all("pin")
            if p.get("direction") == "output" and p.all("timing")]
    return pins, float(lib.get("default_max_transition"))


def along(loads, vals, c):
    """A row of a table at load c: linear between grid loads, the edge segment's line outside."""
    k = 0
    while k < len(loads) - 2 and c > loads[k + 1]:
        k += 1
    f = (c - loads[k]) / (loads[k + 1] - loads[k])
    return vals[k] + (vals[k + 1] - vals[k]) * f


def worst_at(pin, c):
    return max(along(ys, vs, c) for _, _, _, ys, vs in pin.curves)


def largest_load(pin, limit):
    """The largest load in (0, loads_end] at which every transition table of the pin, at its
    largest slew, is <= limit: among the grid loads and each segment's crossing of the limit."""
    cands = {pin.loads_end}
    for _, _, _, ys, vs in pin.curves:
        cands.update(ys)
        for k in range(len(ys) - 1):
            if vs[k + 1] != vs[k]:
                cands.add(ys[k] + (limit - vs[k]) * (ys[k + 1] - ys[k]) / (vs[k + 1] - vs[k]))
    ok = [c for c in cands if 0 < c <= pin.loads_end and worst_at(pin, c) <= limit * (1 + 1e-12)]
    assert ok, f"{pin.label}: no load in (0, {pin.loads_end}] meets {limit}"
    return max(ok)


def round_down(c, digits=6):
    d = Decimal(repr(c))
    return float(d.quantize(Decimal(1).scaleb(d.adjusted() - digits + 1), rounding=ROUND_FLOOR))


# --------------------------------------------------------------------------- text edits

def set_attr(lines, group_line, key, value):
    """Set (value None: remove) the simple attribute `key` of the group opening at 1-based
    group_line, at the group's own level; a new one goes right after the opening line."""
    a, b = group_span(lines, group_line - 1)
    depth = 0
    for j in range(a, b + 1):
        if depth == 1 and re.match(rf"\s*{key}\s*:", lines[j]):
            if value is None:
                del lines[j]
            else:
                lines[j] = re.sub(r":\s*[^;]*;", f": {value};", lines[j])
            return
        depth += lines[j].count("{") - lines[j].count("}")
    assert value is not None, f"no {key} in the group at line {group_line}"
    indent = re.match(r"\s*", lines[a]).group(0) + "  "
    lines.insert(a + 1, f"{indent}{key} : {value};")


def scale_table(lines, table_line, f):
    """Multiply every value of the table group opening at 1-based table_line by f."""
    num = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")
    a, b = group_span(lines, table_line - 1)
    inside = False
    for j in range(a, b + 1):
        inside |= lines[j].strip().startswith("values")
        if inside:
            lines[j] = re.sub(r'"[^"]*"', lambda m: num.sub(
                lambda n: repr(float(n.group(0)) * f), m.group(0)), lines[j])


def write(tmp_path, name, lines, sub="planted"):
    d = tmp_path / sub
    d.mkdir(exist_ok=True)
    p = d / name
    p.write_text("\n".join(lines) + "\n")
    return p


# --------------------------------------------------------------------------- repaired copies

@pytest.fixture(scope="module")
def repaired(tmp_path_factory):
    """name -> path of a copy of lib/<name> in which every output pin with timing arcs states
    max_transition = default_max_transition and max_capacitance = the largest load meeting the
    rule, rounded down to 6 significant digits."""
    out = {}
    d = tmp_path_factory.mktemp("repaired")
    for path in LIBS:
        lines = path.read_text().splitlines()
        pins, dmt = read_pins(path)
        for pin in sorted(pins, key=lambda p: -p.line):       # bottom-up: line numbers hold
            c = round_down(largest_load(pin, dmt * (1 + REL)))
            assert worst_at(pin, c) <= dmt * (1 + REL), pin.label
            set_attr(lines, pin.line, "max_capacitance", repr(c))
            set_attr(lines, pin.line, "max_transition", repr(dmt))
        p = d / path.name
        p.write_text("\n".join(lines) + "\n")
        out[path.name] = p
    return out


def _name(vdd_tag, model="tt"):
    return next(p.name for p in LIBS if p.name.startswith(f"racmp__{model}_") and vdd_tag in p.name)


def _failing(rows):
    return [r for r in rows if not r.ok]


def _show(rows):
    return "\n".join(f"{r.entry}: stated {r.stated:.6g}, measured {r.measured:.6g} ({r.note})"
                     for r in rows[:20])


# --------------------------------------------------------------------------- the committed files

@pytest.mark.parametrize("name", [p.name for p in LIBS])
def test_committed_libs_have_consistent_limits(name):
    """Every output pin of every committed corner meets the rule (one row per pin and term)."""
    path = ROOT / "lib" / name
    rows = libcheck.limit_rows(path)
    pins, _ = read_pins(path)
    for term in (RULE, RANGE):
        have = sorted(" ".join(r.entry.split()[0:3:2]) for r in rows if term in r.entry)
        assert have == sorted(f"{p.cell} {p.name}" for p in pins), f"{term}: {have}"
    bad = _failing(rows)
    assert not bad, f"{len(bad)} limits of {name} contradict each other:\n" + _show(bad)


# --------------------------------------------------------------------------- the repaired base

@pytest.mark.parametrize("name", [p.name for p in LIBS])
def test_repaired_copies_pass(repaired, name):
    """The base of the planted faults passes every limit row, and the referee reads the worst
    transition at max_capacitance as this file's own solver does."""
    rows = libcheck.limit_rows(repaired[name])
    assert not _failing(rows), _show(_failing(rows))
    pins, dmt = read_pins(repaired[name])
    by_entry = {r.entry: r for r in rows}
    moved = 0
    for pin in pins:
        r = by_entry[f"{pin.label} {RULE}"]
        c = float(pin.cap)
        assert math.isclose(r.measured, worst_at(pin, c), rel_tol=1e-9), r.entry
        assert r.stated == dmt
        moved += c < pin.loads_end
    assert moved, "the rule bound no pin: the planted faults below would prove little"


# --------------------------------------------------------------------------- planted faults

def _pin_past_its_tables(pins, dmt):
    """The pin whose transition at its tables' largest load exceeds the limit the most."""
    pin = max(pins, key=lambda p: worst_at(p, p.loads_end))
    assert worst_at(pin, pin.loads_end) > dmt * (1 + REL) * PAST * 1.01, pin.label
    return pin


@pytest.mark.parametrize("name", [_name("1v80"), _name("0v50", "ss")])
@pytest.mark.parametrize("k", [PAST, INSIDE])
def test_transition_at_max_capacitance_edges(repaired, tmp_path, name, k):
    """One pin's max_capacitance raised so that its worst transition there is the limit x 1.002:
    that pin's row alone fails; at x 0.998 every row passes."""
    pins, dmt = read_pins(repaired[name])
    pin = _pin_past_its_tables(pins, dmt)
    target = dmt * (1 + REL) * k
    c = largest_load(pin, target)
    assert c < pin.loads_end and math.isclose(worst_at(pin, c), target, rel_tol=1e-12)
    lines = repaired[name].read_text().splitlines()
    set_attr(lines, pin.line, "max_capacitance", repr(c))
    rows = libcheck.limit_rows(write(tmp_path, name, lines))
    row = next(r for r in rows if r.entry == f"{pin.label} {RULE}")
    assert math.isclose(row.measured, target, rel_tol=1e-9), (row.measured, target)
    if k > 1:
        assert [r.entry for r in _failing(rows)] == [row.entry], _show(_failing(rows))
    else:
        assert not _failing(rows), _show(_failing(rows))


@pytest.mark.parametrize("k", [1 + 1e-6, 1.0])
def test_max_capacitance_past_the_tables_edges(repaired, tmp_path, k):
    """max_capacitance just above the largest load of the pin's tables: that pin's range row
    alone fails (its transition there still meets max_transition); equal to it passes."""
    name = _name("1v80")
    pins, dmt = read_pins(repaired[name])
    room = [p for p in pins if float(p.cap) == p.loads_end
            and worst_at(p, p.loads_end * 1.01) < dmt * (1 + REL) * 0.99]
    assert room, "no pin whose tables end below its transition limit"
    pin = room[0]
    lines = repaired[name].read_text().splitlines()
    set_attr(lines, pin.line, "max_capacitance", repr(pin.loads_end * k))
    rows = libcheck.limit_rows(write(tmp_path, name, lines))
    if k > 1:
        assert [r.entry for r in _failing(rows)] == [f"{pin.label} {RANGE} (0, largest index_2]"], \
            _show(_failing(rows))
    else:
        assert not _failing(rows), _show(_failing(rows))


def _rise_and_fall_differ(pin):
    """Several arcs, each with a rise and a fall transition table, the two edges more than 5 %
    apart at the pin's max_capacitance, and that load set by the rule (below the tables' end)."""
    have = {(a, kind) for a, kind, *_ in pin.curves}
    at = [along(ys, vs, float(pin.cap)) for *_, ys, vs in pin.curves]
    return (pin.arcs >= 2 and all((a, kind) in have for a in range(pin.arcs)
                                  for kind in ("rise_transition", "fall_transition"))
            and min(at) < 0.95 * max(at) and float(pin.cap) < pin.loads_end)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("which", [0, -1])
@pytest.mark.parametrize("k", [PAST, INSIDE])
def test_worst_over_tables_both_orders(repaired, tmp_path, kind, which, k):
    """The worst transition is the maximum over the pin's tables: a contradiction planted in one
    table only (rise or fall, of the pin's first or last arc) fails, whichever table it is, while
    the pin's other tables stay within the limit; the same table at x 0.998 passes."""
    name = _name("1v80")
    pins, dmt = read_pins(repaired[name])
    pin = next(p for p in pins if _rise_and_fall_differ(p))
    arc = range(pin.arcs)[which]
    _, _, line, ys, vs = next(cv for cv in pin.curves if cv[0] == arc and cv[1] == kind)
    c = float(pin.cap)
    target = dmt * (1 + REL) * k
    lines = repaired[name].read_text().splitlines()
    scale_table(lines, line, target / along(ys, vs, c))
    rows = libcheck.limit_rows(write(tmp_path, name, lines))
    row = next(r for r in rows if r.entry == f"{pin.label} {RULE}")
    others = [along(y, v, c) for a, kd, _, y, v in pin.curves if (a, kd) != (arc, kind)]
    assert max(others) <= dmt * (1 + REL) and min(others) < target * 0.99
    if k > 1:
        assert [r.entry for r in _failing(rows)] == [row.entry], _show(_failing(rows))
        assert math.isclose(row.measured, target, rel_tol=1e-6)
        assert f" {kind} at " in row.note, row.note
    else:
        assert not _failing(rows), _show(_failing(rows))


GARBLED = {
    "max_capacitance removed": (("pin", "max_capacitance", None),),
    "max_capacitance garbled": (("pin", "max_capacitance", "abc"),),
    "max_transition garbled": (("pin", "max_transition", "1.2.5"),),
    "no max_transition and no default": (("pin", "max_transition", None),
                                         ("library", "default_max_transition", None)),
}


@pytest.mark.parametrize("how", list(GARBLED))
def test_unreadable_limits_fail_by_name(repaired, tmp_path, how):
    """A missing or unreadable limit is a failing row naming the cell and the pin (no traceback,
    no pass); the other pins still pass."""
    name = _name("1v80")
    pins, _ = read_pins(repaired[name])
    pin = pins[len(pins) // 2]
    lines = repaired[name].read_text().splitlines()
    for where, key, value in GARBLED[how]:
        if where == "pin":
            set_attr(lines, pin.line, key, value)
        else:
            k = next(j for j, ln in enumerate(lines) if ln.strip().startswith(f"{key} :"))
            del lines[k]
    rows = libcheck.limit_rows(write(tmp_path, name, lines))
    bad = _failing(rows)
    assert bad and all(r.entry.startswith(pin.label + " ") for r in bad), _show(bad)
    key = GARBLED[how][0][1]
    assert any(key in r.note for r in bad), _show(bad)
    if key == "max_capacitance":
        assert {r.entry for r in bad} == {f"{pin.label} {RULE}",
                                          f"{pin.label} {RANGE} (0, largest index_2]"}
    else:
        assert [r.entry for r in bad] == [f"{pin.label} {RULE}"]


def test_compare_carries_the_limit_rows(repaired, tmp_path):
    """`compare` (make referee, CI's referee tests) gives the same limit rows as limit_rows:
    here on an empty simulation of a copy with one planted contradiction."""
    name = _name("1v80")
    pins, dmt = read_pins(repaired[name])
    pin = _pin_past_its_tables(pins, dmt)
    lines = repaired[name].read_text().splitlines()
    set_attr(lines, pin.line, "max_capacitance", repr(largest_load(pin, dmt * (1 + REL) * PAST)))
    path = write(tmp_path, name, lines)
    lib = libcheck.load_library(path)
    lib.simulated = tuple(lib.cells)
    sim = libcheck.Simulated(lib, [], {}, {}, [])
    limits = [(r.entry, r.ok) for r in libcheck.limit_rows(path)]
    entries = {e for e, _ in limits}
    from_compare = [(r.entry, r.ok) for r in libcheck.compare(sim) if r.entry in entries]
    assert sorted(from_compare) == sorted(limits)
    assert [e for e, ok in from_compare if not ok] == [f"{pin.label} {RULE}"]
