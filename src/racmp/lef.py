"""LEF view of the library, written from the cells' GDS, and the LEF-vs-GDS check.

usage: python -m racmp.lef write [--gds-dir build/gds] [--out lef/racmp.lef]
       python -m racmp.lef check [--gds-dir build/gds] [--lef lef/racmp.lef]

Signal pins are exactly the li1 pin shapes (67/16) drawn in the GDS for that net (the label on
67/5 names the net) plus the met1 wires an mcon joins to them, power pins the met1 rails, VPB the nwell, VNB the pwell pin mark; every other
li1/met1 shape is an obstruction. The check fails when a LEF pin rectangle is not a drawn pin
shape of its net in the GDS, when a drawn pin is missing from the LEF, or when SIZE differs.
"""
import argparse
import os
import re
import sys

import gdstk

from . import tech as T
from .cells import CELLS

CLASS = {"logic": "CORE", "dynamic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TIE_CLASS = {"HI": "CORE TIEHIGH", "LO": "CORE TIELOW"}


def _rects(cell, layer):
    out = []
    for p in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = p.bounding_box()
        if len(p.points) != 4:
            raise ValueError(f"{cell.name}: non-rectangular shape on {layer}")
        out.append(tuple(round(v, 3) for v in (x0, y0, x1, y1)))
    return sorted(set(out))


def _contains(r, pt):
    return r[0] - 1e-6 <= pt[0] <= r[2] + 1e-6 and r[1] - 1e-6 <= pt[1] <= r[3] + 1e-6


def _touch(a, b):
    return a[0] <= b[2] + 1e-6 and b[0] <= a[2] + 1e-6 and a[1] <= b[3] + 1e-6 and b[1] <= a[3] + 1e-6


def pin_shapes(cell):
    """{net: [rects]} of the li1 pin shapes, grouped by touching the labelled one."""
    pins = _rects(cell, T.LI1_PIN)
    nets = {}
    for lb in cell.labels:
        if (lb.layer, lb.texttype) != T.LI1_LABEL:
            continue
        seed = [r for r in pins if _contains(r, lb.origin)]
        if not seed:
            raise ValueError(f"{cell.name}: label {lb.text} is on no li1 pin shape")
        group, grew = set(seed), True
        while grew:
            more = {r for r in pins if r not in group and any(_touch(r, g) for g in group)}
            group |= more
            grew = bool(more)
        nets[lb.text] = sorted(group)
    return nets


def cell_view(cell):
    """Everything the LEF says about one cell, as plain data (also used by the check)."""
    (x0, y0), (x1, y1) = cell.get_polygons(layer=T.PR_BOUNDARY[0], datatype=T.PR_BOUNDARY[1])[0].bounding_box()
    w, h = round(x1 - x0, 3), round(y1 - y0, 3)
    pins = pin_shapes(cell)
    pin_rects = {r for rs in pins.values() for r in rs}
    met1 = _rects(cell, T.MET1)
    rails = [r for r in met1 if r[0] <= 1e-6 and abs(r[2] - w) < 1e-6 and abs(r[3] - r[1] - T.RAIL_MET1_WIDTH) < 1e-6]
    power = {"VGND": [r for r in rails if r[1] < 0], "VPWR": [r for r in rails if r[1] > 0]}
    labels = {lb.text for lb in cell.labels}
    if "VPB" in labels:
        power["VPB"] = ("nwell", _rects(cell, T.NWELL))
    if "VNB" in labels:
        power["VNB"] = ("pwell", _rects(cell, T.PWELL_PIN))
    # met1 wires of a pin's net (an mcon joins them to the net's li1 pin shape) are part of the pin:
    # as obstructions they would hide the pin from the router
    mcons = [((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in _rects(cell, T.MCON)]
    pin_met1 = {}
    for r in met1:
        if r in rails:
            continue
        for net, rs in pins.items():
            if any(_contains(r, m) and any(_contains(p, m) for p in rs) for m in mcons):
                pin_met1.setdefault(net, []).append(r)
    owned = {r for rs in pin_met1.values() for r in rs}
    obs = {"li1": [r for r in _rects(cell, T.LI1) if r not in pin_rects],
           "met1": [r for r in met1 if r not in rails and r not in owned]}
    return {"size": (w, h), "pins": pins, "pin_met1": pin_met1, "power": power, "obs": obs}


def _rect_line(r):
    return f"        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"


def macro_text(name, view):
    spec = CELLS[name]
    cls = CLASS.get(spec.kind) or TIE_CLASS[spec.outputs[0]]
    w, h = view["size"]
    out = [f"MACRO {name}", f"  CLASS {cls} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    for pin in list(spec.inputs) + list(spec.outputs):
        out += [f"  PIN {pin}", f"    DIRECTION {'INPUT' if pin in spec.inputs else 'OUTPUT'} ;",
                "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"]
        out += [_rect_line(r) for r in view["pins"][pin]]
        if view["pin_met1"].get(pin):
            out.append("      LAYER met1 ;")
            out += [_rect_line(r) for r in view["pin_met1"][pin]]
        out += ["    END", f"  END {pin}"]
    for pin in ("VGND", "VNB", "VPB", "VPWR"):
        if pin not in view["power"]:
            continue
        entry = view["power"][pin]
        layer, rects = entry if isinstance(entry, tuple) else ("met1", entry)
        use = "GROUND" if pin in ("VGND", "VNB") else "POWER"
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        if layer == "met1":
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {layer} ;"] + [_rect_line(r) for r in rects] + ["    END", f"  END {pin}"]
    if view["obs"]["li1"] or view["obs"]["met1"]:
        out.append("  OBS")
        for layer in ("li1", "met1"):
            if view["obs"][layer]:
                out.append(f"      LAYER {layer} ;")
                out += [_rect_line(r) for r in view["obs"][layer]]
        out.append("  END")
    out.append(f"END {name}")
    return "\n".join(out)


def read_cell(gds_dir, name):
    lib = gdstk.read_gds(os.path.join(gds_dir, f"{name}.gds"))
    return next(c for c in lib.cells if c.name == name)


def lef_text(gds_dir, names):
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            "# racmp: written by racmp.lef from the cells' GDS (pins are the drawn li1 pin shapes)", ""]
    body = [macro_text(n, cell_view(read_cell(gds_dir, n))) + "\n" for n in names]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def parse_lef(text):
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, rect)]}}} from our LEF."""
    macros, cur, pin, layer = {}, None, None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif t[0] == "SIZE" and cur is not None:
            cur["size"] = (round(float(t[1]), 3), round(float(t[3]), 3))
        elif t[0] == "PIN" and cur is not None:
            pin = cur["pins"].setdefault(t[1], [])
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            pin.append((layer, tuple(round(float(v), 3) for v in t[1:5])))
        elif t[0] == "END" and len(t) > 1 and cur is not None and t[1] in cur["pins"]:
            pin = None
    return macros


def check_lef(lef_path, gds_dir, names):
    """Problems found comparing the LEF with the GDS, one line each (empty list = consistent)."""
    macros = parse_lef(open(lef_path).read())
    problems = []
    for name in names:
        m = macros.get(name)
        if m is None:
            problems.append(f"{name}: no MACRO in {lef_path}")
            continue
        view = cell_view(read_cell(gds_dir, name))
        if m["size"] != view["size"]:
            problems.append(f"{name}: LEF SIZE {m['size']} but GDS boundary {view['size']}")
        for pin, drawn in view["pins"].items():
            lef = sorted(r for layer, r in m["pins"].get(pin, []) if layer == "li1")
            lef_m1 = sorted(r for layer, r in m["pins"].get(pin, []) if layer == "met1")
            if lef_m1 != sorted(view["pin_met1"].get(pin, [])):
                problems.append(f"{name}: LEF pin {pin} met1 {lef_m1} differs from the drawn met1 of {pin}")
            for r in lef:
                if r not in drawn:
                    problems.append(f"{name}: LEF pin {pin} rect {r} is not a drawn li1 pin shape of {pin}")
            for r in drawn:
                if r not in lef:
                    problems.append(f"{name}: drawn li1 pin shape {r} of {pin} missing from the LEF")
        extra = set(m["pins"]) - set(view["pins"]) - set(view["power"])
        for pin in sorted(extra):
            problems.append(f"{name}: LEF pin {pin} has no drawn pin in the GDS")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(prog="racmp.lef")
    ap.add_argument("action", choices=["write", "check"])
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--lef", "--out", dest="lef", default="lef/racmp.lef")
    ap.add_argument("--cells", default="")
    a = ap.parse_args(argv)
    names = [c for c in a.cells.split(",") if c] or list(CELLS)
    missing = [n for n in names if not os.path.exists(os.path.join(a.gds_dir, f"{n}.gds"))]
    if missing:
        print(f"racmp.lef: no GDS for {', '.join(missing)} in {a.gds_dir} (run make gds)", file=sys.stderr)
        return 1
    try:
        if a.action == "write":
            text = lef_text(a.gds_dir, names)
            os.makedirs(os.path.dirname(a.lef) or ".", exist_ok=True)
            with open(a.lef + ".tmp", "w") as f:
                f.write(text)
            os.replace(a.lef + ".tmp", a.lef)
            print(f"wrote {a.lef}: {len(names)} macros")
            return 0
        problems = check_lef(a.lef, a.gds_dir, names)
    except (ValueError, OSError) as e:
        print(f"racmp.lef: {e}", file=sys.stderr)
        return 1
    for p in problems:
        print("LEF FAIL " + p)
    print(f"LEF check: {len(names)} cells, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
