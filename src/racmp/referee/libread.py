"""The referee's own Liberty reader: a tree of plain nodes, NLDM interpolation, Boolean conditions.

Written apart from racmp.char.libparse on purpose (a shared parsing mistake would hide a wrong
table from both).  Grammar handled: groups `name (args) { ... }`, simple attributes
`name : value ;`, complex attributes `name (args) ;`, C comments, quoted strings and line
continuations.  Everything is kept as text; callers convert what they use.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Node:
    kind: str
    args: tuple
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def all(self, kind: str) -> list["Node"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Node":
        hits = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        if len(hits) != 1:
            raise LibertyError(f"{self.kind}({self.name}) line {self.line}: "
                               f"{len(hits)} groups {kind}({name or ''}), expected 1")
        return hits[0]

    def get(self, key: str, default=None):
        v = self.simple.get(key, default)
        return v.strip('"') if isinstance(v, str) else v

    def num(self, key: str) -> float:
        if key not in self.simple:
            raise LibertyError(f"{self.kind}({self.name}) line {self.line}: no attribute {key}")
        return float(self.get(key))


# a token: comment | string | punctuation | line continuation | bare word | blanks
_TOK = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}();:,]|\\[ \t]*\n|[^\s{}();:,"\\]+|\s+', re.S)


def _scan(text: str):
    line = 1
    pos = 0
    for m in _TOK.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"line {line}: unreadable text {text[pos:pos + 30]!r}")
        pos = m.end()
        s = m.group(0)
        nl = s.count("\n")
        if s.startswith("/*") or s.isspace() or s.startswith("\\"):
            line += nl
            continue
        if s.startswith('"'):
            yield ("q", s[1:-1].replace("\\\n", ""), line)
        elif s in "{}();:,":
            yield (s, s, line)
        else:
            yield ("w", s, line)
        line += nl
    if pos != len(text):
        raise LibertyError(f"line {line}: unreadable text {text[pos:pos + 30]!r}")


def parse(text: str) -> Node:
    toks = list(_scan(text)) + [("end", "", -1)]
    i = 0

    def statement(parent: Node):
        nonlocal i
        kind, word, line = toks[i]
        if kind != "w":
            raise LibertyError(f"line {line}: expected a name, found {word!r}")
        i += 1
        if toks[i][0] == ":":
            i += 1
            parts = []
            while toks[i][0] not in (";", "end"):
                parts.append(toks[i][1])
                i += 1
            if toks[i][0] == "end":
                raise LibertyError(f"line {line}: attribute {word} has no ';'")
            i += 1
            parent.simple[word] = " ".join(parts)
            return
        if toks[i][0] != "(":
            raise LibertyError(f"line {line}: expected ':' or '(' after {word}")
        i += 1
        args = []
        while toks[i][0] not in (")", "end"):
            if toks[i][0] in ("w", "q"):
                args.append(toks[i][1])
            i += 1
        if toks[i][0] == "end":
            raise LibertyError(f"line {line}: {word}( is never closed")
        i += 1
        if toks[i][0] == "{":
            i += 1
            g = Node(word, tuple(args), line=line)
            while toks[i][0] != "}":
                if toks[i][0] == "end":
                    raise LibertyError(f"line {line}: group {word} is never closed")
                statement(g)
            i += 1
            parent.groups.append(g)
        else:
            if toks[i][0] == ";":
                i += 1
            parent.complex.setdefault(word, []).append(tuple(args))

    root = Node("file", ())
    while toks[i][0] != "end":
        statement(root)
    return root


def read(path) -> Node:
    """The `library` group of a Liberty file."""
    path = Path(path)
    try:
        return parse(path.read_text()).one("library")
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass
class Lut:
    """An NLDM table: x = input transition (ns), y = output load (pF)."""
    x: list
    y: list
    v: list          # rows over x, columns over y

    def __call__(self, xq: float, yq: float) -> float:
        """Bilinear inside the grid, linear extrapolation from the edge cell outside it."""
        def span(axis, q):
            if len(axis) == 1:
                return 0, 0, 0.0
            k = min(max(bisect.bisect_right(axis, q) - 1, 0), len(axis) - 2)
            return k, k + 1, (q - axis[k]) / (axis[k + 1] - axis[k])
        i0, i1, fx = span(self.x, xq)
        j0, j1, fy = span(self.y, yq)
        v = self.v
        lo = v[i0][j0] + (v[i0][j1] - v[i0][j0]) * fy
        hi = v[i1][j0] + (v[i1][j1] - v[i1][j0]) * fy
        return lo + (hi - lo) * fx


def lut(group: Node, lib: Node) -> Lut:
    """A table group (cell_rise, rise_power, ...), its indices from the group or its template."""
    tmpl = None
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.all(kind):
            if t.name == group.name:
                tmpl = t
    if tmpl is not None:
        v1 = tmpl.get("variable_1", "")
        if v1 not in ("input_net_transition", "input_transition_time"):
            raise LibertyError(f"template {group.name}: variable_1 is {v1}; the referee reads "
                               "input transition x output load tables only")

    def index(k):
        for g in (group, tmpl):
            if g is not None and f"index_{k}" in g.complex:
                return floats(g.complex[f"index_{k}"][0][0])
        raise LibertyError(f"{group.kind} line {group.line}: no index_{k}")
    x, y = index(1), index(2)
    rows = [floats(r) for r in group.complex["values"][0]]
    if len(rows) != len(x) or any(len(r) != len(y) for r in rows):
        raise LibertyError(f"{group.kind} line {group.line}: values are not {len(x)} x {len(y)}")
    return Lut(x, y, rows)


# --------------------------------------------------------------------------- Boolean text

def condition(text: str) -> dict:
    """A `when` of the form  P & !Q & R  as {pin: 0|1}."""
    out = {}
    for term in text.replace(" ", "").split("&"):
        if not term:
            continue
        pin = term.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
            raise LibertyError(f"when {text!r}: the referee reads conjunctions of pins only")
        out[pin] = 0 if term.startswith("!") else 1
    return out


def evaluate(expr: str, values: dict) -> int:
    """A Liberty function (! ' ^ & * | + parentheses 0 1) at pin values.  Precedence as in
    Liberty: inversion, then XOR, then AND, then OR."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()*+']", expr)
    toks.append("$")
    pos = 0

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = alt()
            if take() != ")":
                raise LibertyError(f"function {expr!r}: unbalanced parentheses")
        elif t in ("0", "1"):
            v = int(t)
        elif t[0].isalpha() or t[0] == "_":
            v = int(values[t])
        else:
            raise LibertyError(f"function {expr!r}: unexpected {t!r}")
        while toks[pos] == "'":
            take()
            v = 1 - v
        return v

    def xor():
        v = atom()
        while toks[pos] == "^":
            take()
            v ^= atom()
        return v

    def conj():
        v = xor()
        while toks[pos] in ("&", "*"):
            take()
            v &= xor()
        return v

    def alt():
        v = conj()
        while toks[pos] in ("|", "+"):
            take()
            v |= conj()
        return v

    v = alt()
    if toks[pos] != "$":
        raise LibertyError(f"function {expr!r}: trailing text at {toks[pos]!r}")
    return v
