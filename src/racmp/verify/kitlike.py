"""Kit-likeness check: KLayout XORs between each of our cells and every sky130_fd_sc_hd cell of the
same boundary size.

The requirement's check (../shared/REQUIREMENTS.md: "a KLayout XOR of diffusion, poly and first
metal finds no cell equal to a kit cell") runs on exactly those layers: diff 65/20, poly 66/20,
met1 68/20.  Each of our cells is compared with every kit cell whose boundary (prBoundary 235/4,
else areaid.standardc 81/4) has the same width and height, both moved so that their boundary's
lower-left corner is at (0, 0).  A cell is equal to a kit cell when the XOR leaves nothing on all
three layers.  Every equal cell is listed with every kit cell it equals and why: no device (no diff,
no poly) and met1 only the two rails, which abutment fixes; or a copy of a kit cell's layout.
A wider check (the same XOR with tap 65/44 and li1 67/20 added) is reported beside it.

usage: python -m racmp.verify.kitlike [--gds-dir build/gds] [--kit GDS] [--out reports/kitlike.md]
--kit defaults to $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds.
Exit status: 0 when no cell is equal to a kit cell on the requirement's layers; 1 when one is (the
report is written and lists each); 2 when an input cannot be read (a KitlikeError naming the file
or cell; nothing is written).
"""
import argparse
import glob
import hashlib
import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

REQ_LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
WIDE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BOUNDARY = ((235, 4), (81, 4))      # prBoundary, else areaid.standardc
KIT_PREFIX = "sky130_fd_sc_hd__"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
GRID = 0.001                        # um: every layout is compared on this grid
KIT_REL = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
REQUIREMENT = "a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell"
WHY_RAILS = "no device (no diff, no poly); its met1 is the two rails, fixed by abutment"
WHY_COPY = "draws diff or poly, or met1 beside the rails: a copy of the kit cell on these layers"


class KitlikeError(Exception):
    """An input the check cannot read: the message names the file (and cell)."""


def kit_gds() -> str:
    """The kit's standard-cell GDS under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitlikeError(f"PDK_ROOT is not set: the kit GDS ($PDK_ROOT/{KIT_REL}) cannot be found")
    return os.path.join(root, KIT_REL)


@dataclass
class Cell:
    name: str
    path: str
    size: tuple                      # boundary (width, height) in GRID units
    layers: dict = field(default_factory=dict)   # WIDE_LAYERS name -> merged Region, GRID units

    def has_device(self) -> bool:
        return not (self.layers["diff"].is_empty() and self.layers["poly"].is_empty())

    def met1_is_rails(self) -> bool:
        """met1 is exactly two boxes across the whole boundary width, one on its bottom edge and
        one on its top edge (VGND, VPWR), and nothing else."""
        w, h = self.size
        polys = list(self.layers["met1"].each())
        if len(polys) != 2 or not all(p.is_box() for p in polys):
            return False
        boxes = [p.bbox() for p in polys]
        if any(b.left != 0 or b.right != w for b in boxes):
            return False
        bottom = [b for b in boxes if b.bottom <= 0 <= b.top]
        top = [b for b in boxes if b.bottom <= h <= b.top]
        return len(bottom) == 1 and len(top) == 1 and bottom[0] != top[0]

    def why_equal(self) -> str:
        return WHY_RAILS if not self.has_device() and self.met1_is_rails() else WHY_COPY


def _read(path: str, what: str) -> kdb.Layout:
    if not os.path.isfile(path):
        raise KitlikeError(f"{what} {path}: no such file")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise KitlikeError(f"{what} {path}: not a readable GDS ({str(e).split(' in Layout.read')[0]})") from None
    if ly.cells() == 0:
        raise KitlikeError(f"{what} {path}: holds no cell")
    mag = ly.dbu / GRID
    if abs(mag - round(mag)) > 1e-9 or round(mag) < 1:
        raise KitlikeError(f"{what} {path}: database unit {ly.dbu} um is not a multiple of {GRID} um")
    return ly


def _boundary(ly: kdb.Layout, cell: kdb.Cell):
    for ln, dt in BOUNDARY:
        idx = ly.find_layer(ln, dt)
        if idx is not None:
            box = kdb.Region(cell.begin_shapes_rec(idx)).bbox()
            if not box.empty():
                return box
    return None


def _cell(ly: kdb.Layout, cell: kdb.Cell, path: str) -> Cell | None:
    box = _boundary(ly, cell)
    if box is None:
        return None
    m = round(ly.dbu / GRID)
    mag = kdb.ICplxTrans(m)
    out = Cell(cell.name, path, (box.width() * m, box.height() * m))
    for name, (ln, dt) in WIDE_LAYERS.items():
        idx = ly.find_layer(ln, dt)
        r = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        out.layers[name] = r.moved(-box.left, -box.bottom).transformed(mag).merged()
    return out


def load_ours(gds_dir: str) -> list:
    """Our cells: build/gds/<cell>.gds, each holding the cell <cell> with a boundary."""
    paths = sorted(glob.glob(os.path.join(gds_dir, "*.gds")))
    if not paths:
        raise KitlikeError(f"our cells {gds_dir}: no GDS file")
    out = []
    for path in paths:
        stem = os.path.basename(path)[:-4]
        ly = _read(path, "cell GDS")
        if not ly.has_cell(stem):
            raise KitlikeError(f"cell GDS {path}: no cell named {stem}")
        c = _cell(ly, ly.cell(stem), path)
        if c is None:
            raise KitlikeError(f"cell GDS {path}: {stem} has no boundary (prBoundary 235/4 or areaid.standardc 81/4)")
        out.append(c)
    return out


def load_kit(path: str) -> tuple:
    """(kit cells with a boundary, names of kit cells without one) of the kit GDS."""
    ly = _read(path, "kit GDS")
    cells, skipped = [], []
    for kc in ly.each_cell():
        if not kc.name.startswith(KIT_PREFIX):
            continue
        c = _cell(ly, kc, path)
        (cells.append(c) if c is not None else skipped.append(kc.name))
    if not cells:
        raise KitlikeError(f"kit GDS {path}: no {KIT_PREFIX}* cell with a boundary")
    return cells, sorted(skipped)


def _xor(a: Cell, b: Cell, layers) -> dict:
    """{layer: (XOR region empty?, area um2)}."""
    out = {}
    for k in layers:
        x = a.layers[k] ^ b.layers[k]
        out[k] = (x.is_empty(), x.area() * GRID * GRID)
    return out


@dataclass
class Result:
    cell: Cell
    candidates: int                  # kit cells of the same boundary size
    equal: list                      # kit cells equal on REQ_LAYERS (names, sorted)
    req_best: tuple                  # (kit name, {layer: area}) with the least REQ_LAYERS total
    wide_equal: list                 # kit cells equal on WIDE_LAYERS
    wide_best: tuple                 # (kit name, {layer: area}) with the least WIDE_LAYERS total


def compare(ours: list, kit: list) -> dict:
    """{our cell name: Result}.  Ties between kit cells go to the first name in sort order."""
    by_size = {}
    for k in sorted(kit, key=lambda c: c.name):
        by_size.setdefault(k.size, []).append(k)
    out = {}
    for c in sorted(ours, key=lambda c: c.name):
        equal, wide_equal, req_best, wide_best = [], [], (None, {}), (None, {})
        best_r = best_w = None
        for k in by_size.get(c.size, []):
            x = _xor(c, k, WIDE_LAYERS)
            if all(x[n][0] for n in REQ_LAYERS):
                equal.append(k.name)
            if all(x[n][0] for n in WIDE_LAYERS):
                wide_equal.append(k.name)
            tr = sum(x[n][1] for n in REQ_LAYERS)
            tw = sum(x[n][1] for n in WIDE_LAYERS)
            if best_r is None or tr < best_r:
                best_r, req_best = tr, (k.name, {n: x[n][1] for n in REQ_LAYERS})
            if best_w is None or tw < best_w:
                best_w, wide_best = tw, (k.name, {n: x[n][1] for n in WIDE_LAYERS})
        out[c.name] = Result(c, len(by_size.get(c.size, [])), equal, req_best, wide_equal, wide_best)
    return out


def _short(name: str) -> str:
    return name[len(KIT_PREFIX):] if name.startswith(KIT_PREFIX) else name


def geometry_digest(cells: list) -> str:
    """sha256 of the compared shapes (WIDE_LAYERS, boundary-relative) of `cells`: names the input
    whatever the GDS files' timestamps."""
    h = hashlib.sha256()
    for c in sorted(cells, key=lambda c: c.name):
        h.update(f"{c.name} {c.size}\n".encode())
        for k in WIDE_LAYERS:
            h.update(f"{k}: {sorted(str(p) for p in c.layers[k].each())}\n".encode())
    return h.hexdigest()


def report(result: dict, kit_path: str = "", kit_sha: str = "", kit_count: int = 0, skipped=(),
           digest: str = "", gds_dir: str = "build/gds") -> tuple:
    """(report text, [our cells equal to a kit cell on REQ_LAYERS])."""
    names = sorted(result)
    equal = [n for n in names if result[n].equal]
    wide = [n for n in names if result[n].wide_equal]
    L = ["# Kit-likeness: KLayout XOR against every sky130_fd_sc_hd cell of the same boundary size", "",
         "Generated by `make kitlike` (`python -m racmp.verify.kitlike`); do not edit. Read: "
         f"{len(names)} cells of {gds_dir} (geometry sha256 {digest[:16]}, the five layers below, "
         f"boundary-relative) and {kit_count} cells of the kit GDS `{kit_path}` (sha256 {kit_sha[:16]})"
         + (f"; kit cells without a boundary, not compared: {', '.join(skipped)}" if skipped else "") + ".",
         "Each of our cells is compared with every kit cell whose boundary (prBoundary 235/4, else "
         "areaid.standardc 81/4) has the same width and height, both moved so that their boundary's "
         "lower-left corner is at (0, 0). A cell is equal to a kit cell when the XOR leaves nothing on "
         "every layer of the check. Areas: um2 left by the XOR.", "",
         "## The requirement's check: diff 65/20, poly 66/20, met1 68/20", "",
         f"Requirement (REQUIREMENTS.md): \"{REQUIREMENT}\".", "",
         f"Cells equal to a kit cell on diff, poly and met1: {len(equal)} of {len(names)}"
         + (f" ({', '.join(equal)}): the requirement's check is not met (UNMET.md)." if equal
            else ": the requirement's check is met."), ""]
    if equal:
        L += ["| cell | equal on diff, poly, met1 to | why |", "|---|---|---|"]
        for n in equal:
            L.append(f"| {n} | {', '.join(result[n].equal)} | {result[n].cell.why_equal()} |")
        L.append("")
        if any(result[n].cell.why_equal() == WHY_RAILS for n in equal):
            L += ["A cell with no diffusion and no poly whose met1 is the VPWR and VGND rails equals, on these "
                  "three layers, every kit cell of its size drawn the same way (the kit's fill and tap cells), "
                  "whatever else it draws: the rails' width and place are fixed by abutment with the kit's cells, "
                  "so it cannot differ from them here without breaking abutment or drawing a device or more "
                  "met1 than a fill or tap cell needs. These cells differ from the kit's on li1 and tap "
                  "(the wider check below).", ""]
    L += ["## The wider check: diff, tap 65/44, poly, li1 67/20, met1", "",
          f"Cells equal to a kit cell on diff, tap, poly, li1 and met1: {len(wide)} of {len(names)}"
          + (f" ({', '.join(wide)})" if wide else "") + ".", "",
          "## Per cell", "",
          "First the requirement's check (diff, poly, met1; the kit cell with the least XOR total), then the "
          "wider check (all five layers) in its own columns.", "",
          "| cell | kit cells of its size | diff+poly+met1: closest kit cell | diff | poly | met1 | equal? "
          "| wider: closest kit cell | diff | tap | poly | li1 | met1 | equal? |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        r = result[n]
        if r.req_best[0] is None:
            L.append(f"| {n} | 0 | (no kit cell of this size) | | | | no | (none) | | | | | | no |")
            continue
        req = " | ".join(f"{r.req_best[1][k]:.3f}" for k in REQ_LAYERS)
        wid = " | ".join(f"{r.wide_best[1][k]:.3f}" for k in WIDE_LAYERS)
        eq = f"EQUAL ({len(r.equal)})" if r.equal else "no"
        weq = f"EQUAL ({len(r.wide_equal)})" if r.wide_equal else "no"
        L.append(f"| {n} | {r.candidates} | {_short(r.req_best[0])} | {req} | {eq} "
                 f"| {_short(r.wide_best[0])} | {wid} | {weq} |")
    L.append("")
    return "\n".join(L), equal


def run(gds_dir: str, kit_path: str) -> tuple:
    """(report text, equal cells, result) of our cells in gds_dir against the kit GDS."""
    ours = load_ours(gds_dir)
    kit, skipped = load_kit(kit_path)
    with open(kit_path, "rb") as f:
        sha = hashlib.sha256(f.read()).hexdigest()
    result = compare(ours, kit)
    root = os.environ.get("PDK_ROOT", "")
    shown = "$PDK_ROOT" + kit_path[len(root):] if root and kit_path.startswith(root.rstrip("/") + "/") else kit_path
    here = os.path.abspath(gds_dir)
    label = os.path.relpath(here, ROOT) if here.startswith(ROOT + os.sep) else gds_dir
    text, equal = report(result, shown, sha, len(kit), skipped, geometry_digest(ours), label)
    return text, equal, result


def main(argv=None):
    ap = argparse.ArgumentParser(prog="racmp.verify.kitlike")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--kit", default=None, help="kit GDS (default: $PDK_ROOT/" + KIT_REL + ")")
    ap.add_argument("--out", default="reports/kitlike.md")
    a = ap.parse_args(argv)
    try:
        text, equal, result = run(a.gds_dir, a.kit or kit_gds())
    except KitlikeError as e:
        print(f"kitlike: {e}", file=sys.stderr)
        return 2
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    wide = [n for n in result if result[n].wide_equal]
    print(f"wrote {a.out}: {len(equal)} cells equal to a kit cell on diff, poly, met1"
          + (f" ({', '.join(equal)})" if equal else "") + f"; {len(wide)} on diff, tap, poly, li1, met1")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
