"""Test placements for sign-off.

- row: tap | cell | tap;
- array: a flipped 3x3 array with taps between the cells and a kit inverter on each row;
- kit rows: the tap|cell|tap row, mirrored, stacked twice between three rows of kit cells, so the
  cell shares its VPWR rail with kit cells (two rows with different x offsets) and its VGND rail
  with kit cells, as in a block where our cells and sky130_fd_sc_hd cells share rows;
- library rows: every cell of the library in a few rows, each a fixed-seed shuffle, rows
  alternately mirrored, so every cell faces many others across both rails and beside it.

A lone cell shows tap/latch-up errors in Magic full DRC, so DRC is run on these
placements instead. Kit cells are read from $PDK_ROOT at build time, never copied
into the repository, and renamed `kit__<name>` inside the written GDS.
"""
import math
import os
import random
from pathlib import Path

import gdstk

ROW_H = 2.72
TAP = "racmp__tap_1"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
BOUNDARY_LAYERS = ((235, 4), (81, 4))
SITE = 0.46
# Kit rows: kit inverters, widest first. Their pfets are hvt with gates 0.235 um from the cell's
# VPWR edge (the least of any sky130_fd_sc_hd row cell) at a gate pitch of 0.42 um, so a gate of
# ours (L >= 0.35) facing an inverter overlaps one of its gates in x: Magic's lvtn.9 (lvt FET to
# hvt FET) then measures straight across the shared rail.
KIT_ROW_CELLS = tuple(f"sky130_fd_sc_hd__inv_{n}" for n in (16, 12, 8, 6, 4, 2))
KIT_FILL = "sky130_fd_sc_hd__fill_1"
# The two kit rows across our VPWR rails start at these offsets (sites left of x=0), half an
# inv_16 apart: the joints between inverters of one (kit tap, inverter edges) fall inside
# inverters of the other. Each kit row runs KIT_ROW_PAST sites (an inv_16 and its tap) past the
# right end of our row, so that the kit fill at its end faces none of our cells.
KIT_ROW_SHIFTS = (0, 8, 0)
KIT_ROW_PAST = 17
# Library rows: at most this much cell width between two taps (Magic LU.2/LU.3: every diffusion
# within 15 um of a tap of its well)
TAP_EVERY = 14.0
LIBRARY_ROWS = 4
LIBRARY_SEED = 1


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
        if not Path(gds).is_file():
            raise ValueError(f"no GDS file {gds} (cell {top})")
        try:
            lib = gdstk.read_gds(str(gds))
        except (OSError, RuntimeError) as e:
            raise ValueError(f"{gds}: not a readable GDS file (cell {top}): {e}") from None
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


def kit_row(col, top, y, x0, x1):
    """A row of kit cells on [x0, x1) at y (normal orientation): a kit tap, then the widest kit
    inverter that leaves room for the tap after it, a kit tap, ... and kit fill_1 to the end."""
    tap = col.take(kit_gds(), KIT_TAP, rename=f"kit__{KIT_TAP}")
    fill = col.take(kit_gds(), KIT_FILL, rename=f"kit__{KIT_FILL}")
    invs = [col.take(kit_gds(), n, rename=f"kit__{n}") for n in KIT_ROW_CELLS]
    x, left = x0, round((x1 - x0) / SITE)
    parts = [tap]
    left -= 1
    while True:
        fit = [c for c in invs if round(cell_width(c) / SITE) <= left - 1]
        if not fit:
            break
        parts += [fit[0], tap]
        left -= round(cell_width(fit[0]) / SITE) + 1
    parts += [fill] * left
    for part in parts:
        top.add(gdstk.Reference(part, (x, y)))
        x += cell_width(part)


def build_kit_rows(gds_dir, cell, workdir, tap=TAP):
    """Kit row | (tap|cell|tap) mirrored | kit row | (tap|cell|tap) mirrored | kit row.

    Each copy of our row shares its VPWR rail with the kit row below it (the two start
    KIT_ROW_SHIFTS sites apart) and its VGND rail with the kit row above it."""
    col = _Collector(f"{cell}__kitrows")
    c = col.take(Path(gds_dir) / f"{cell}.gds", cell)
    t = _tap(col, gds_dir, tap)
    top = gdstk.Cell(f"{cell}__kitrows")
    ours = [t, c, t]
    width = sum(cell_width(p) for p in ours)
    for r, shift in enumerate(KIT_ROW_SHIFTS):
        x0 = -shift * SITE
        x1 = x0 + (math.ceil((width - x0) / SITE - 1e-6) + KIT_ROW_PAST) * SITE
        kit_row(col, top, 2 * r * ROW_H, x0, x1)
        if r < len(KIT_ROW_SHIFTS) - 1:
            _place_row(top, ours, 2 * r * ROW_H + ROW_H, mirrored=True)
    return _write(col, top, workdir)


def library_order(cells, rows=LIBRARY_ROWS, seed=LIBRARY_SEED):
    """The cell order of each library row: `rows` shuffles of `cells` from one fixed seed."""
    rng = random.Random(seed)
    out = []
    for _ in range(rows):
        order = sorted(cells)
        rng.shuffle(order)
        out.append(order)
    return out


def build_library_rows(gds_dir, cells, workdir, tap=TAP, rows=LIBRARY_ROWS, seed=LIBRARY_SEED,
                       name="library_rows"):
    """Every cell of `cells` in each of `rows` rows (library_order), cells abutting, a tap at both
    row ends and wherever TAP_EVERY of cell width has gone by; odd rows mirrored, so neighbouring
    rows share a rail. Returns (gds path, top name, placements) with placements
    [(cell, x0, y0, x1, y1)] of every cell instance, for locating errors."""
    col = _Collector(name)
    t = _tap(col, gds_dir, tap)
    lib_cells = {n: col.take(Path(gds_dir) / f"{n}.gds", n) for n in sorted(cells)}
    top = gdstk.Cell(name)
    placed = []
    for r, order in enumerate(library_order(list(lib_cells), rows, seed)):
        parts, run = [t], 0.0
        for n in order:
            w = cell_width(lib_cells[n])
            if run and run + w > TAP_EVERY:
                parts.append(t)
                run = 0.0
            parts.append(lib_cells[n])
            run += w
        parts.append(t)
        _place_row(top, parts, r * ROW_H, mirrored=bool(r % 2))
        x = 0.0
        for p in parts:
            w = cell_width(p)
            placed.append((p.name, round(x, 3), round(r * ROW_H, 3), round(x + w, 3), round((r + 1) * ROW_H, 3)))
            x += w
    path, top_name = _write(col, top, workdir)
    return path, top_name, placed


def _write(col, top, workdir):
    col.lib.add(top)
    out = Path(workdir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    col.lib.write_gds(str(out))
    return out, top.name
