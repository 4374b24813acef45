"""One-page datasheet per cell, generated from the measurements: reports/datasheets/<cell>.md.

usage: python -m racmp.datasheet [--lib-dir lib] [--out-dir reports/datasheets] [--cells a,b]

Every number comes from a file a make target wrote:
  * size and devices: lef/racmp.lef (SIZE, the GDS boundary) and sizing/devices.csv;
  * layout picture: build/gds/<cell>.gds drawn by KLayout (kit layer colours) into img/<cell>.png;
  * sign-off: build/signoff/<cell>.json (`make signoff`);
  * extracted simulation: build/func/<corner>.json (`make func`) or, for the dynamic cells,
    build/cmp/<corner>.json (`make cmp`), through racmp.report's own readers;
  * timing, power, capacitance, leakage: lib/racmp__<corner>.lib (`make lib`), read back with
    racmp.char.libparse.  Delays and transitions are quoted at the centre of each table (the
    4th of 7 slews and loads: slew S, load 5 fF x drive at every corner), as the kit's
    datasheets quote one operating point; the full tables are in the Liberty files.  The history
    an arc assumes (a DOR4's DC -> Z: the state of its foot node) is the cell's comment in the
    Liberty text, quoted per corner.
A missing input is written as 'not run', never filled in.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from . import report, sizing
from .tech import PR_BOUNDARY
from .cells import CELLS
from .char.libparse import Table, read_liberty

ROOT = Path(__file__).resolve().parents[2]
LIB_CORNERS = ("tt_025C_1v80", "ss_025C_1v80", "tt_025C_0v50", "ss_025C_0v50")
CENTRE = 3      # index of the table centre on the 7-point axes


def lef_sizes(path):
    """{macro: (width, height)} from a LEF file."""
    out, cur = {}, None
    for ln in Path(path).read_text().splitlines():
        f = ln.split()
        if f[:1] == ["MACRO"]:
            cur = f[1]
        elif f[:1] == ["SIZE"] and cur:
            out[cur] = (float(f[1]), float(f[3]))
    return out


def _centre(g):
    t = Table.from_group(g)
    i = min(CENTRE, len(t.index_1) - 1)
    j = min(CENTRE, len(t.index_2) - 1)
    return t.values[i, j], t.index_1[i], t.index_2[j]


def liberty_rows(libs, cell):
    """Per corner: pin capacitances, arcs at the table centre, energy, leakage."""
    caps, arcs, power, leak = [], [], [], []
    for corner, lib in libs.items():
        try:
            c = lib.find("cell", cell)
        except KeyError:
            continue
        leak.append((corner, c.attr("cell_leakage_power")))
        for pin in c.groups("pin"):
            if pin.attr("direction") == "input" and pin.attr("capacitance") is not None:
                caps.append((corner, pin.name, float(pin.attr("capacitance")) * 1e3))
            for tg in pin.groups("timing"):
                vals = {g.kind: _centre(g) for g in tg.children}
                if not vals:
                    continue
                slew, load = next(iter(vals.values()))[1:]
                arcs.append((corner, f"{tg.attr('related_pin')} -> {pin.name}",
                             tg.attr("when") or "", tg.attr("timing_type") or "combinational",
                             {k: v[0] for k, v in vals.items()}, slew, load))
            for pg in pin.groups("internal_power"):
                for g in pg.children:
                    v, slew, load = _centre(g)
                    power.append((corner, f"{pg.attr('related_pin')} -> {pin.name}",
                                  pg.attr("when") or "", g.kind, v))
    return caps, arcs, power, leak


def cell_notes(text, cell):
    """The comments of a cell's group in a Liberty text that state an arc's history
    ("<pin> -> <pin> history: ..."), in order."""
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        return []
    end = text.find('\n  cell (', start + 1)
    body = text[start:end if end > 0 else len(text)]
    found = [" ".join(m.split()) for m in re.findall(r"/\*(.*?)\*/", body, flags=re.S)]
    return [n for n in found if re.match(r"\S+ -> \S+ history:", n)]


def _num(x, unit_scale=1.0, fmt="{:.3g}"):
    return "-" if x is None else fmt.format(float(x) * unit_scale)


PX_PER_UM = 50      # layout picture scale: a 2.72 um row is 136 px high


def layout_png(gds: Path, png: Path) -> None:
    """A small picture of the cell's GDS, drawn by KLayout with the kit's layer properties
    (sky130A.lyp, read from $PDK_ROOT). Written to a temporary name first."""
    import klayout.db as kdb
    import klayout.lay as lay
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # framed on the cell's footprint (prBoundary, = the LEF SIZE) plus a margin; wells and
    # implants that reach past it are clipped by the margin
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    li = layout.find_layer(*PR_BOUNDARY)
    box = top.dbbox_per_layer(li) if li is not None else top.dbbox()
    view.zoom_box(kdb.DBox(box.left - 0.2, box.bottom - 0.2, box.right + 0.2, box.top + 0.2))
    w = int(round((box.width() + 0.4) * PX_PER_UM))
    h = int(round((box.height() + 0.4) * PX_PER_UM))
    tmp = png.with_suffix(".tmp.png")
    view.save_image(str(tmp), w, h)
    os.replace(tmp, png)


def datasheet(cell, libs, sizes, table, signoff_dir, func, cmp, picture=None, notes=None):
    spec = CELLS[cell]
    L = [f"# {cell}", "",
         "Generated by `make datasheets` (racmp.datasheet) from the measurements; do not edit.", ""]
    func_desc = ", ".join(f"{o} = {e}" for o, e in spec.function.items()) or \
        {"dynamic": "clocked (see racmp.cells.compare and its Verilog model)",
         "tap": "well and substrate tap", "fill": "filler"}.get(spec.kind, "-")
    w, h = sizes.get(cell, (None, None))
    devs = table.get(cell, [])
    L += [f"- Function: {func_desc}  (kind: {spec.kind})",
          f"- Pins: inputs {', '.join(spec.inputs) or '-'}; outputs {', '.join(spec.outputs) or '-'}; "
          f"power {', '.join(spec.power)}",
          f"- Size: {_num(w, fmt='{:.2f}')} x {_num(h, fmt='{:.2f}')} um "
          f"(area {_num(w * h if w else None, fmt='{:.3f}')} um2), {sum(d.nf for d in devs)} transistors"
          f" (fingers)"]
    so = report._load(os.path.join(signoff_dir, f"{cell}.json"))
    if so is None:
        L.append("- Sign-off: not run")
    else:
        checks = so["checks"]
        dtext, dok = report.drc_text(checks)
        lvs = checks.get("lvs") or checks.get("devices") or {}
        rtext, rok = report.drc_text(checks, report.ROWS_KEYS)
        ltext, lok = report.library_text(cell, report._load(os.path.join(signoff_dir, "library_rows.json")))
        L.append(f"- Sign-off: DRC Magic row/array, KLayout cell/row/array: {dtext} "
                 f"({'clean' if dok else 'FAIL'}); beside sky130_fd_sc_hd rows (kit rows Magic/KLayout, "
                 f"rule-table lvtn.9 row/array/kit rows): {rtext} ({'clean' if rok else 'FAIL'}); "
                 f"in the library rows (errors charged to this cell, Magic/KLayout/lvtn.9): {ltext} "
                 f"({'clean' if lok else 'FAIL'}); LVS {'match' if lvs.get('ok') else 'FAIL or not run'}")
    L.append(f"- Layout: ![{cell} layout]({picture})" if picture else
             f"- Layout: no picture (no GDS of {cell}: run `make gds`)")
    ftext, fok = report.func_text(spec, func, cell, cmp)
    cols = [f"{c} {v} V" for c in report.CORNERS for v in report.VDDS]
    L.append("- Extracted simulation: " + "; ".join(f"{c}: {t}" for c, t in zip(cols, ftext)))
    if devs:
        L += ["", "## Devices (sizing/devices.csv)", "", "| device | model | d g s | W um | L um | nf |",
              "|---|---|---|---|---|---|"]
        for d in devs:
            L.append(f"| {d.name} | {d.model.replace('sky130_fd_pr__', '')} | {d.d} {d.g} {d.s} | "
                     f"{d.w:g} | {d.l:g} | {d.nf} |")
    caps, arcs, power, leak = liberty_rows(libs, cell)
    if leak or caps:
        L += ["", "## Characterization (lib/racmp__<corner>.lib, extracted netlists)", ""]
        L.append("| corner | " + " | ".join(
            ["leakage nW"] + [f"C({p}) fF" for p in spec.inputs]) + " |")
        L.append("|---" * (2 + len(spec.inputs)) + "|")
        for corner, lk in leak:
            cs = {p: c for cc, p, c in caps if cc == corner}
            L.append(f"| {corner} | {_num(lk)} | " +
                     " | ".join(_num(cs.get(p)) for p in spec.inputs) + " |")
    if arcs:
        L += ["", "Arcs at the table centre (input slew, output load as stated):", "",
              "| corner | arc | when | type | slew ns | load fF | rise ns | fall ns | "
              "rise tran ns | fall tran ns |", "|---|---|---|---|---|---|---|---|---|---|"]
        for corner, arc, when, ttype, v, slew, load in arcs:
            L.append(f"| {corner} | {arc} | {when or '-'} | {ttype} | {slew:.3g} | {load * 1e3:.3g} | "
                     f"{_num(v.get('cell_rise'))} | {_num(v.get('cell_fall'))} | "
                     f"{_num(v.get('rise_transition'))} | {_num(v.get('fall_transition'))} |")
    notes = {c: n for c, n in (notes or {}).items() if n}
    if notes:
        L += ["", "Arc histories (the cell's comments in lib/racmp__<corner>.lib, written by "
              "`make lib`):", ""]
        for corner, ns in notes.items():
            L += [f"- {corner}: {n}" for n in ns]
    if power:
        agg = {}
        for corner, arc, when, kind, v in power:
            agg.setdefault((corner, arc, kind), []).append(v)
        L += ["", "Internal energy per output edge at the table centre (pJ; mean over the `when` "
              "states; the load's C V^2 excluded, see the Liberty header):", "",
              "| corner | arc | rise_power | fall_power |", "|---|---|---|---|"]
        seen = sorted({(c, a) for c, a, _ in agg}, key=lambda x: (LIB_CORNERS.index(x[0]), x[1]))
        for corner, arc in seen:
            r = agg.get((corner, arc, "rise_power"))
            f = agg.get((corner, arc, "fall_power"))
            L.append(f"| {corner} | {arc} | {_num(sum(r) / len(r) if r else None)} | "
                     f"{_num(sum(f) / len(f) if f else None)} |")
    if not (leak or caps):
        L += ["", "Characterization: not in lib/ (run `make lib`)."]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m racmp.datasheet")
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"))
    ap.add_argument("--lef", default=str(ROOT / "lef/racmp.lef"))
    ap.add_argument("--signoff-dir", default="build/signoff")
    ap.add_argument("--func-dir", default="build/func")
    ap.add_argument("--cmp-dir", default="build/cmp")
    ap.add_argument("--out-dir", default=str(ROOT / "reports/datasheets"))
    ap.add_argument("--gds-dir", default=str(ROOT / "build/gds"))
    ap.add_argument("--cells", default="")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c] or list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        print(f"racmp.datasheet: unknown cell(s) {', '.join(unknown)}", file=sys.stderr)
        return 2
    libs, texts = {}, {}
    for corner in LIB_CORNERS:
        p = Path(a.lib_dir) / f"racmp__{corner}.lib"
        if p.exists():
            libs[corner] = read_liberty(p)
            texts[corner] = p.read_text()
        else:
            print(f"racmp.datasheet: {p} missing: its corner is left out", file=sys.stderr)
    sizes = lef_sizes(a.lef) if Path(a.lef).exists() else {}
    table, _ = sizing.load_table()
    func = {c: report._load(os.path.join(a.func_dir, f"{c}.json")) for c in report.CORNERS}
    cmp = {c: report._load(os.path.join(a.cmp_dir, f"{c}.json")) for c in report.CORNERS}
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "img").mkdir(exist_ok=True)
    for cell in cells:
        gds = Path(a.gds_dir) / f"{cell}.gds"
        picture = None
        if gds.exists():
            layout_png(gds, out / "img" / f"{cell}.png")
            picture = f"img/{cell}.png"
        else:
            print(f"racmp.datasheet: {gds} missing: {cell} gets no layout picture", file=sys.stderr)
        notes = {c: cell_notes(t, cell) for c, t in texts.items()}
        text = datasheet(cell, libs, sizes, table, a.signoff_dir, func, cmp, picture, notes)
        tmp = out / f"{cell}.md.tmp"
        tmp.write_text(text)
        os.replace(tmp, out / f"{cell}.md")
    print(f"wrote {len(cells)} datasheets to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
