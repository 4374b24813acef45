"""What every referee check returns: one row per checked figure, and the limits it is held to."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "spec" / "limits.toml"


def limits(section: str, path: Path = LIMITS) -> dict:
    """The table [referee.<section>] of spec/limits.toml."""
    data = tomllib.loads(Path(path).read_text())
    try:
        return data["referee"][section]
    except KeyError:
        raise KeyError(f"{path}: no table [referee.{section}]") from None


@dataclass
class Row:
    report: str          # what is checked: 'lib/racmp__tt_025C_1v80.lib', 'reports/schmitt.md', ...
    entry: str           # which figure: 'racmp__inv_1 A->Y cell_rise @ (0.25 ns, 0.01 pF)'
    stated: float        # the value the file states (nan if it states none)
    measured: float      # the referee's value
    unit: str
    tol: float           # relative tolerance (or absolute, see `absolute`)
    absolute: bool = False
    note: str = ""
    ok_override: bool | None = None   # exact checks (sense, function): decided by the caller

    @property
    def ratio(self) -> float:
        if not (math.isfinite(self.stated) and math.isfinite(self.measured)) or self.measured == 0:
            return math.nan
        return self.stated / self.measured

    @property
    def ok(self) -> bool:
        if self.ok_override is not None:
            return self.ok_override
        if not (math.isfinite(self.stated) and math.isfinite(self.measured)):
            return False
        if self.absolute:
            return abs(self.stated - self.measured) <= self.tol
        return abs(self.stated - self.measured) <= self.tol * abs(self.measured)


UNMET = ROOT / "UNMET.md"


def unmet_figures(path: Path = UNMET) -> list[str]:
    """The 'figure' column of UNMET.md's table (the one list of figures not yet met)."""
    path = Path(path)
    if not path.exists():
        return []
    out, cols = [], None
    for ln in path.read_text().splitlines():
        if not ln.startswith("|"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cols is None:
            cols = [c.lower() for c in cells]
            continue
        if set(ln) <= set("|-: "):
            continue
        if "figure" in cols and len(cells) == len(cols):
            out.append(cells[cols.index("figure")].strip("`"))
    return out


def is_listed(row: Row, figures: list[str]) -> bool:
    """A failing row is accounted for when UNMET.md lists `<report> :: <entry prefix>`."""
    for f in figures:
        if " :: " not in f:
            continue
        rep, entry = f.split(" :: ", 1)
        if row.report == rep and row.entry.startswith(entry):
            return True
    return False
