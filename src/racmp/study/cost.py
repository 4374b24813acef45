"""Area and transistor count of each comparator (4 x XOR2 + the OR4 / DOR4, pulse generator
apart: one pulse generator serves every DOR4 of a block).

Area: the cell boundary width (prBoundary 235/4, racmp.verify.fixtures.cell_width) of our GDS x
2.72 um, looked up in build/gds, then build/st/gds and build/st/all_gds (the Schmitt cells may
still live there only); if no GDS exists, lef/racmp.lef SIZE.  Kit cells: the kit's LEF SIZE read
from $PDK_ROOT at run time.
Transistors: rows of sizing/devices.csv (one row = one transistor, `nf` fingers of it counted
apart as fingers); kit cells: device lines (X ... sky130_fd_pr__*) of the kit's SPICE subckt.
"""
from __future__ import annotations

import csv
from pathlib import Path

from ..char.bench import KIT_SPICE, pdk_root, subckt_blocks
from ..char.comparator import cells_for
from .netlists import KIT_OR4, KIT_XOR, ROOT

GDS_DIRS = (ROOT / "build/gds", ROOT / "build/st/gds", ROOT / "build/st/all_gds")
LEF = ROOT / "lef/racmp.lef"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
CELL_HEIGHT = 2.72


def _lef_sizes(path: Path) -> dict[str, float]:
    out, cur = {}, None
    if not path.exists():
        return out
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0] == "MACRO":
            cur = f[1]
        elif cur and len(f) >= 4 and f[0] == "SIZE":
            out[cur] = float(f[1]) * float(f[3])
    return out


def cell_area(cell: str) -> tuple[float | None, str]:
    import gdstk
    from ..verify.fixtures import cell_width
    for d in GDS_DIRS:
        p = d / f"{cell}.gds"
        if p.exists():
            lib = gdstk.read_gds(str(p))
            top = next((c for c in lib.cells if c.name == cell), None)
            if top is not None:
                return round(cell_width(top) * CELL_HEIGHT, 4), str(p.relative_to(ROOT))
    s = _lef_sizes(LEF).get(cell)
    return (round(s, 4), str(LEF.relative_to(ROOT))) if s else (None, "not found")


def kit_area(cell: str) -> float | None:
    s = _lef_sizes(Path(pdk_root()) / KIT_LEF).get(cell)
    return round(s, 4) if s else None


def transistors(cell: str, table: Path = ROOT / "sizing/devices.csv") -> tuple[int, int]:
    """(devices, fingers) of our cell from the sizing table."""
    n = f = 0
    with open(table) as fh:
        rows = (ln for ln in fh if not ln.startswith("#"))
        for r in csv.DictReader(rows):
            if r["cell"] == cell:
                n += 1
                f += int(r.get("nf") or 1)
    return n, f


def kit_transistors(cell: str) -> int:
    blocks = subckt_blocks(Path(pdk_root()) / KIT_SPICE, {cell})
    return sum(1 for ln in blocks[cell][1].splitlines()
               if ln.split() and ln.split()[0][0] in "XxMm" and "sky130_fd_pr__" in ln)


def comparator_cost(lab: str) -> dict:
    if lab == "kit":
        roles = {"xor": KIT_XOR, "acc": KIT_OR4}
        area = {r: kit_area(c) for r, c in roles.items()}
        src = {r: f"$PDK_ROOT/{KIT_LEF}" for r in roles}
        tr = {r: (kit_transistors(c), kit_transistors(c)) for r, c in roles.items()}
    else:
        roles = cells_for(lab, 1)
        area, src, tr = {}, {}, {}
        for r, c in roles.items():
            area[r], src[r] = cell_area(c)
            tr[r] = transistors(c)
    out = {"cells": roles, "area_src": src, "cell_area_um2": area,
           "cell_transistors": {r: x[0] for r, x in tr.items()}}
    if any(area[r] is None for r in ("xor", "acc")):
        out["area_um2"] = None
    else:
        out["area_um2"] = round(4 * area["xor"] + area["acc"], 4)
    out["transistors"] = 4 * tr["xor"][0] + tr["acc"][0]
    out["fingers"] = 4 * tr["xor"][1] + tr["acc"][1]
    if "pgen" in roles:
        out["pgen_area_um2"] = area["pgen"]
        out["pgen_transistors"] = tr["pgen"][0]
        out["area_with_pgen_um2"] = (round(out["area_um2"] + area["pgen"], 4)
                                     if out["area_um2"] and area["pgen"] else None)
        out["transistors_with_pgen"] = out["transistors"] + tr["pgen"][0]
    return out
