"""Damaged copies of the reports, for the referee's tests: copy reports under tmp_path, change one
table cell of a copy, and check that the rows the change did not touch kept their figure and
verdict."""
import math
import shutil

from conftest import ROOT

REPORTS = ROOT / "reports"


def copy_reports(tmp_path, names, src=REPORTS):
    """Copies of reports/<name> for each of `names` in tmp_path/reports; that folder."""
    out = tmp_path / "reports"
    out.mkdir()
    for name in names:
        shutil.copy(src / name, out / name)
    return out


def first_word(word: str):
    """A `match` test for edit_table_cell: the cell's text up to its first space is `word`
    ('racmp__stinv_1 (x)' matches 'racmp__stinv_1')."""
    return lambda text: text.split(" ")[0] == word


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def edit_table_cell(path, match: dict, col: str, fn, heading: str | None = None):
    """Replace cell `col` of the first table row whose cells match `match` ({column: text, or
    a test text -> bool}), in a table whose header has `col` and every column of `match` (only
    under the '## <heading>' section if `heading` is given); fn(old text) -> new text."""
    lines = path.read_text().splitlines()
    inside, head = heading is None, None
    for i, ln in enumerate(lines):
        if heading is not None and ln.startswith("## "):
            inside = ln[3:].strip() == heading
        if not ln.startswith("|"):
            head = None
            continue
        if not inside:
            continue
        cells = _cells(ln)
        if head is None:
            head = cells
            continue
        if set("".join(cells)) <= set("-: ") or col not in head:
            continue
        row = dict(zip(head, cells))
        if all(k in row and (v(row[k]) if callable(v) else row[k] == v) for k, v in match.items()):
            cells[head.index(col)] = fn(row[col])
            lines[i] = "| " + " | ".join(cells) + " |"
            path.write_text("\n".join(lines) + "\n")
            return
    under = f" under '## {heading}'" if heading is not None else ""
    raise AssertionError(f"{path}: no row {match} with a column {col}{under}")


def _same(a: float, b: float) -> bool:
    return a == b or (isinstance(a, float) and isinstance(b, float) and math.isnan(a)
                      and math.isnan(b))


def others_unchanged(clean: dict, damaged: dict, changed):
    """The rows {entry: Row} of a damaged copy against the clean ones: the same entries, and
    every row but `changed` (an entry or a set of entries) with the same verdict and stated
    figure."""
    changed = {changed} if isinstance(changed, str) else set(changed)
    assert set(damaged) == set(clean)
    for entry, r in clean.items():
        if entry not in changed:
            assert damaged[entry].ok == r.ok, entry
            assert _same(damaged[entry].stated, r.stated), entry


def assert_moved(clean: dict, damaged: dict, entry: str, stated: float, caught: bool,
                 rel: float = 1e-4):
    """One figure moved in a damaged copy: its row `entry` states `stated` (within `rel`), fails
    iff `caught`, and every other row kept its figure and verdict."""
    got = damaged[entry]
    assert math.isclose(got.stated, stated, rel_tol=rel), (entry, got.stated, stated)
    assert got.ok is (not caught), f"{entry}: stated {got.stated}, referee {got.measured}"
    others_unchanged(clean, damaged, entry)
