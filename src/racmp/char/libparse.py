"""A small Liberty reader (enough for the files racmp writes) and NLDM table interpolation.

`read_liberty(path)` returns the library as nested `Group`s; `Group.groups(kind)`,
`Group.attr(name)`, `Group.find(kind, name)`.  `Table.at(x1, x2)` interpolates bilinearly inside the
grid (as STA tools do) and extrapolates linearly from the edge cells outside it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)       # simple attributes (last wins)
    complex: dict = field(default_factory=dict)     # name -> list of arg lists
    children: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def groups(self, kind: str) -> list["Group"]:
        return [g for g in self.children if g.kind == kind]

    def find(self, kind: str, name: str) -> "Group":
        for g in self.children:
            if g.kind == kind and g.name == name:
                return g
        raise KeyError(f"no {kind}({name}) in {self.kind}({self.name})")

    def attr(self, name: str, default=None):
        return self.attrs.get(name, default)


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"Liberty: cannot tokenize at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(3):
            yield ("p", m.group(3))
        elif m.group(5):
            yield ("word", m.group(5))


def parse_liberty(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def parse_body(g: Group):
        nonlocal i
        while i < len(toks):
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            name = t[1]
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                val = toks[i][1]
                i += 1
                while toks[i] != ("p", ";"):       # e.g. 1 ; or expression pieces
                    val += " " + toks[i][1]
                    i += 1
                i += 1
                g.attrs[name] = val
            elif toks[i] == ("p", "("):
                i += 1
                args = []
                while toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(toks[i][1])
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    child = Group(name, args)
                    parse_body(child)
                    g.children.append(child)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {toks[i]} after {name}")

    top = Group("file", [])
    parse_body(top)
    libs = top.groups("library")
    if len(libs) != 1:
        raise ValueError("Liberty: expected one library group")
    return libs[0]


def read_liberty(path: Path | str) -> Group:
    return parse_liberty(Path(path).read_text())


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray      # (len(index_1), len(index_2))

    @classmethod
    def from_group(cls, g: Group) -> "Table":
        i1 = np.array(_floats(g.complex["index_1"][0][0]))
        i2 = np.array(_floats(g.complex["index_2"][0][0]))
        rows = [_floats(r) for r in g.complex["values"][0]]
        return cls(i1, i2, np.array(rows))

    def at(self, x1: float, x2: float) -> float:
        def seg(idx, x):
            j = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
            return j, (x - idx[j]) / (idx[j + 1] - idx[j])
        i, u = seg(self.index_1, x1)
        j, v = seg(self.index_2, x2)
        z = self.values
        return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                     + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])


def timing_tables(lib: Group, cell: str, out: str, related: str, when: str = "") -> dict:
    """{table name: Table} of the timing group of `cell` pin `out` related to `related`."""
    pin = lib.find("cell", cell).find("pin", out)
    for t in pin.groups("timing"):
        if t.attr("related_pin") == related and (t.attr("when") or "") == when:
            return {g.kind: Table.from_group(g) for g in t.children}
    raise KeyError(f"{cell}: no timing {related}->{out} when {when!r}")
