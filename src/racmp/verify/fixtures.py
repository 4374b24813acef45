"""Test placements for sign-off: a cell between taps, and a flipped 3x3 array.

A lone cell shows tap/latch-up errors in Magic full DRC, so DRC is run on these
placements instead. Kit cells are read from $PDK_ROOT at build time, never copied
into the repository, and renamed `kit__<name>` inside the written GDS.
"""
import os
from pathlib import Path

import gdstk

ROW_H = 2.72
TAP = "racmp__tap_1"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
BOUNDARY_LAYERS = ((235, 4), (81, 4))


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


class _Collector:
    """Gathers cells from several GDS files into one library without name clashes."""

    def __init__(self, name):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.names = set()
        self._cache = {}

    def take(self, gds, top, rename=None):
        key = (str(gds), top)
        if key in self._cache:
            return self._cache[key]
        lib = gdstk.read_gds(str(gds))
        cells = {c.name: c for c in lib.cells}
        if top not in cells:
            raise ValueError(f"{gds}: no cell {top}")
        cell = cells[top]
        for dep in [cell] + list(cell.dependencies(True)):
            if dep is cell and rename:
                dep.name = rename
            while dep.name in self.names:
                dep.name = f"{Path(gds).stem}__{dep.name}"
            self.names.add(dep.name)
            self.lib.add(dep)
        self._cache[key] = cell
        return cell


def cell_width(cell):
    """Width from the cell boundary (235/4, else 81/4); the origin is at x=0."""
    for layer, dtype in BOUNDARY_LAYERS:
        polys = cell.get_polygons(layer=layer, datatype=dtype)
        if polys:
            xs = [x for p in polys for x, _ in p.points]
            return round(max(xs) - min(xs), 3)
    raise ValueError(f"{cell.name}: no boundary on 235/4 or 81/4")


def _tap(col, gds_dir, tap):
    path = Path(gds_dir) / f"{tap}.gds"
    if path.exists():
        return col.take(path, tap)
    return col.take(kit_gds(), KIT_TAP, rename=f"kit__{KIT_TAP}")


def _place_row(top, parts, y, mirrored):
    """Place `parts` left to right from x=0 on row at `y` (mirrored about x axis)."""
    x = 0.0
    for part in parts:
        if mirrored:
            top.add(gdstk.Reference(part, (x, y + ROW_H), x_reflection=True))
        else:
            top.add(gdstk.Reference(part, (x, y)))
        x += cell_width(part)


def build_row(gds_dir, cell, workdir, tap=TAP):
    """tap | cell | tap. Returns (gds path, top name)."""
    col = _Collector(f"{cell}__row")
    c = col.take(Path(gds_dir) / f"{cell}.gds", cell)
    t = _tap(col, gds_dir, tap)
    top = gdstk.Cell(f"{cell}__row")
    _place_row(top, [t, c, t], 0.0, False)
    return _write(col, top, workdir)


def build_array(gds_dir, cell, workdir, tap=TAP, kit_cell=KIT_CELL, rows=3, cols=3):
    """Rows of tap|cell|tap|cell|tap|cell|kit_cell|tap; odd rows mirrored."""
    col = _Collector(f"{cell}__array")
    c = col.take(Path(gds_dir) / f"{cell}.gds", cell)
    t = _tap(col, gds_dir, tap)
    k = col.take(kit_gds(), kit_cell, rename=f"kit__{kit_cell}")
    top = gdstk.Cell(f"{cell}__array")
    parts = [t]
    for i in range(cols):
        parts += [c, t] if i < cols - 1 else [c, k, t]
    for r in range(rows):
        _place_row(top, parts, r * ROW_H, mirrored=bool(r % 2))
    return _write(col, top, workdir)


def _write(col, top, workdir):
    col.lib.add(top)
    out = Path(workdir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    col.lib.write_gds(str(out))
    return out, top.name
