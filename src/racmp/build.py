"""racmp build: write GDS (build/gds), schematics/ and verilog/ for every cell, or the cells named.

usage: python -m racmp.build gds|schematics|verilog [--out DIR] [--table FILE] [--cells a,b]
                           [--lib-dir DIR]
verilog reads the Liberty files DIR/racmp__<corner>.lib (default lib/) for the cells whose models
carry delays (the pulse generators: racmp.views); the other views read no Liberty file.
A cell whose sizing rows are bad, or that cannot be placed or routed, is reported (cell, row, rule)
and gets no output file; the others are still written; the exit status is then 1. Each file is
written to a temporary name and renamed, so a failed run leaves earlier outputs intact.
"""
import argparse
import os
import sys

import gdstk

from . import sizing
from .cells import CELLS
from .views import schematic_text, verilog_text


def build_gds(spec, devs):
    """(gdstk.Cell, info); the pin labels are written in the registry's port order (spec.pins),
    which makes it the layout's port order (template.order_pin_labels)."""
    from .cellgen import build_logic_cell
    from .cells.physical import build_physical_cell
    from .template import order_pin_labels
    if spec.kind in ("tap", "fill"):
        cell, info = build_physical_cell(spec)
    else:
        cell, info = build_logic_cell(spec.name, devs, spec.inputs, spec.outputs, spec.stages)
    order_pin_labels(cell, spec.pins)
    return cell, info


def write_atomic(path, write):
    tmp = path + ".tmp"
    write(tmp)
    os.replace(tmp, path)


def write_gds(cell, path):
    lib = gdstk.Library("racmp", unit=1e-6, precision=1e-9)
    lib.add(cell)
    write_atomic(path, lib.write_gds)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="racmp.build")
    ap.add_argument("view", choices=["gds", "schematics", "verilog"])
    ap.add_argument("--out")
    ap.add_argument("--table", default=sizing.TABLE)
    ap.add_argument("--cells", default="")
    ap.add_argument("--lib-dir", default="lib",
                    help="Liberty files the pulse generators' Verilog delays are read from")
    a = ap.parse_args(argv)
    out = a.out or {"gds": "build/gds", "schematics": "schematics", "verilog": "verilog"}[a.view]
    os.makedirs(out, exist_ok=True)
    try:
        table, errors = sizing.load_table(a.table)
    except (sizing.SizingError, OSError) as e:
        print(f"racmp.build: {e}", file=sys.stderr)
        return 1
    names = [c for c in a.cells.split(",") if c] or list(CELLS)
    failed = 0
    for name in names:
        spec = CELLS.get(name)
        if spec is None:
            print(f"racmp.build: unknown cell {name}", file=sys.stderr)
            failed += 1
            continue
        if name in errors:
            print(f"racmp.build: {name}: not built: {errors[name]}", file=sys.stderr)
            failed += 1
            continue
        devs = table.get(name, [])
        if spec.kind in ("logic", "tie", "dynamic") and not devs:
            print(f"racmp.build: {name}: no devices in {a.table}", file=sys.stderr)
            failed += 1
            continue
        try:
            if a.view == "gds":
                cell, info = build_gds(spec, devs)
                write_gds(cell, os.path.join(out, f"{name}.gds"))
                print(f"{name:24s} {info['width']:.2f} um")
                for pin in info.get("pins_without_access", []):
                    # the cell is legal; a block router just cannot land on this pin (DRT-0073)
                    print(f"racmp.build: {name}: pin {pin}: no access point for a block router "
                          "(every block met1 track on its li1 is within m1.2 of an in-cell met1 "
                          "wire)", file=sys.stderr)
            else:
                text = schematic_text(spec, devs) if a.view == "schematics" else verilog_text(spec, a.lib_dir)
                ext = "spice" if a.view == "schematics" else "v"
                write_atomic(os.path.join(out, f"{name}.{ext}"), lambda p: open(p, "w").write(text))
        except ValueError as e:       # CellError, RouteError, PlacementError
            print(f"racmp.build: {name}: not built: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
