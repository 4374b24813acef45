"""The referee's reader of the project's Markdown reports (reports/<name>.md): sections, tables
and numbers with units, every error a ReportError that names the report and the line.

Read as Markdown, no more:
  * a heading is a line '#' x level + ' ' + title; a section is the lines after its heading up to
    the next heading of the same or a higher level (a '## ' section ends at '## ' or '# ');
  * a table is a line starting with '|' followed by a rule line ('|---|:--:|'); its rows are the
    lines after the rule that start with '|'; cells are split at '|' and stripped; a row with a
    number of cells other than the header's is an error naming its line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_RULE = re.compile(r"^\|[\s:|-]+\|$")


class ReportError(ValueError):
    """Bad or changed report text: '<report> line <n>: <what>' (or '<report>: <what>')."""


def where(path, line: int | None = None) -> str:
    """'<report> line <n>' (or '<report>' where no line is known), the prefix of every error."""
    return f"{path} line {line}" if line else f"{path}"


def measured(found, path, line: int, what: str):
    """The referee's measurement of a report's figure, or a ReportError saying the figure at
    `line` was not measured (the report changed after the measurement was planned)."""
    if found is None:
        raise ReportError(f"{where(path, line)}: {what} was not measured (report changed since?)")
    return found


# ===================================================================== numbers
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0}


def unit_scale(unit: str, base: str) -> float | None:
    """The factor of `unit` (an SI prefix + `base`: 'ns', 'fF', 'uA') to `base`; None if it is
    not one."""
    if not unit.endswith(base):
        return None
    return SI.get(unit[:len(unit) - len(base)])


def number(text: str, at: str, what: str) -> float:
    """float(text), else a ReportError '<at>: '<text>' (<what>) is not a number'."""
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{at}: '{text}' ({what}) is not a number") from None


def quantity(text: str, base: str, at: str) -> float:
    """The leading number and unit of `text` in `base` units ('216 ps / 215 ps' -> 2.16e-10 for
    base 's'); what follows the unit is not read."""
    m = re.match(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([fpnuµm]?)" + re.escape(base) + r"\b", text)
    try:
        return float(m.group(1)) * SI[m.group(2)]
    except (AttributeError, ValueError):
        raise ReportError(f"{at}: expected a number and a unit of {base} like '216 p{base}', "
                          f"found {text.strip()[:40]!r}") from None


# ===================================================================== tables
def cells(line: str) -> list[str]:
    """The cells of a table line."""
    return [c.strip() for c in line.strip().strip("|").split("|")]


def corner_columns(head: list) -> dict:
    """{column index: (corner, VDD in V)} of the header cells '<corner> <V> V' ('tt 1.8 V')."""
    cols = {}
    for j, h in enumerate(head):
        m = re.fullmatch(r"(tt|ss|ff|sf|fs) (\d+(?:\.\d+)?) V", h)
        if m:
            cols[j] = (m.group(1), float(m.group(2)))
    return cols


@dataclass(frozen=True)
class TableRow:
    line: int                      # 1-based line number in the report
    cells: tuple
    head: tuple

    def __getitem__(self, key: int | str) -> str:
        """A cell by position or by header text."""
        return self.cells[key if isinstance(key, int) else self.head.index(key)]


@dataclass
class Table:
    path: Path
    line: int                      # the header's line number
    head: list
    rows: list = field(default_factory=list)       # [TableRow]


# ===================================================================== sections
@dataclass
class Section:
    path: Path
    heading: str                   # the heading line ('' for a whole report)
    line: int                      # the heading's line number (0 for a whole report)
    body: list                     # the lines under the heading
    level: int = 0                 # '#' count of the heading (0 for a whole report)
    match: re.Match | None = None  # the title's match (its groups)

    @property
    def start(self) -> int:
        """Line number of the first body line."""
        return self.line + 1

    @property
    def text(self) -> str:
        return "\n".join(self.body)

    def sections(self, title_re: str, level: int = 2) -> list[Section]:
        """Every section of `level` in this one whose title fullmatches `title_re`."""
        mark = "#" * level + " "
        out = []
        for i, ln in enumerate(self.body):
            if not ln.startswith(mark):
                continue
            m = re.fullmatch(title_re, ln[len(mark):].strip())
            if not m:
                continue
            j = i + 1
            while j < len(self.body) and not _ends(self.body[j], level):
                j += 1
            out.append(Section(self.path, ln, self.start + i, self.body[i + 1:j], level, m))
        return out

    def section(self, title_re: str, level: int = 2) -> Section:
        """The first section of `level` whose title fullmatches `title_re`."""
        found = self.sections(title_re, level)
        if not found:
            under = f" under '{self.heading}'" if self.heading else ""
            raise ReportError(f"{self.path}: no section '{'#' * level} {title_re}'{under}")
        return found[0]

    def tables(self) -> list[Table]:
        """Every table of this section."""
        out, i, body = [], 0, self.body
        while i < len(body):
            if body[i].startswith("|") and i + 1 < len(body) and _RULE.match(body[i + 1].strip()):
                tab = Table(self.path, self.start + i, cells(body[i]))
                j = i + 2
                while j < len(body) and body[j].startswith("|"):
                    c = cells(body[j])
                    if len(c) != len(tab.head):
                        raise ReportError(f"{where(self.path, self.start + j)}: {len(c)} cells, "
                                          f"header has {len(tab.head)}")
                    tab.rows.append(TableRow(self.start + j, tuple(c), tuple(tab.head)))
                    j += 1
                out.append(tab)
                i = j
            else:
                i += 1
        return out

    def table(self, must: tuple = ()) -> Table:
        """The first table of this section that has the columns `must`."""
        tabs = self.tables()
        for tab in tabs:
            if all(m in tab.head for m in must):
                return tab
        what = f"with the columns {list(must)}" if must else "(a '|' header and a rule line)"
        seen = "; tables here: " + "; ".join(str(t.head) for t in tabs) if tabs else ""
        under = f" under '{self.heading}'" if self.heading else ""
        raise ReportError(f"{where(self.path, self.line or None)}: no table {what}{under}{seen}")


def _ends(line: str, level: int) -> bool:
    """Whether `line` is a heading of `level` or higher (fewer '#')."""
    m = re.match(r"(#+)(?: |$)", line)
    return bool(m) and len(m.group(1)) <= level


def read(path) -> Section:
    """The whole report as a Section (sections and tables are read from it)."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing (the referee reads the report's figures and method)")
    return Section(path, "", 0, path.read_text().splitlines())
