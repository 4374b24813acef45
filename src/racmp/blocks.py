"""Routed blocks (issue 7): a 16-bit comparator per topology, placed and routed with OpenROAD from
our LEF and Liberty, merged to GDS with our cells' layout, signed off (Magic DRC full, the kit's
KLayout deck, netgen LVS against the routed netlist), timed with OpenSTA at each Liberty corner.

usage:
  python -m racmp.blocks netlists                 write blocks/<t>/racmp_cmp16_<t>.v from BLOCKS
  python -m racmp.blocks sdc                      write blocks/<t>/racmp_cmp16_<t>.<corner>.sdc from
                                                  spec/limits.toml [blocks.timing] (racmp.block_timing)
  python -m racmp.blocks run [--blocks a,b,c,d] [--lef lef/racmp.lef] [--lib-dir lib]
                             [--gds-dir build/gds] [--schem-dir schematics] [--out build/blocks]
                             [--report reports/blocks.md] [-j 4]
  python -m racmp.blocks report [...]              rewrite reports/blocks.md from build/blocks/*/result.json
  python -m racmp.blocks probe [--lef ...] [--link-lib F]   router pin access of every cell (4 copies each)

Per block (all products in <out>/<t>/, nothing committed): OpenROAD (blocks/flow.tcl with
blocks/<t>/config.tcl: floorplan, tapcell racmp__tap_1 (+ racmp__tap_2 end caps), pdn, placement,
global + detailed route, fillers racmp__fill_*, global_connect again, OpenRCX once per RC corner
the spec pairs with a Liberty file) -> DEF, ODB, one SPEF per RC corner, Verilog with power pins;
OpenSTA per Liberty file (blocks/sta.tcl: that corner's SDC, the SPEF of its paired RC corner;
what it applied is written back and checked against spec/limits.toml [blocks.timing]); KLayout DEF -> GDS with our
cells' GDS in place of the LEF abstracts and the top-level pins also on drawing layers; Magic
drc(full) and the kit deck on the merged GDS; Magic extraction + netgen LVS against the routed
netlist (tap and fill cells removed) read over schematics/<cell>.spice.

A block whose cells are not all available (no GDS / no LEF macro / no schematic) is reported as not
built, with the missing cells named; nothing is faked.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import block_timing as bt
from .block_timing import LIB_CORNERS
from .cells import CELLS

ROOT = Path(__file__).resolve().parents[2]
BLOCKS_DIR = ROOT / "blocks"
BITS = 16
SLICE = 4
# Liberty corners (LIB_CORNERS, in the kit's naming) and the timing set-up of each (period, input
# transition, load, derate, RC corner): spec/limits.toml [blocks.timing], read by racmp.block_timing.


def design_name(topo):
    return f"racmp_cmp16_{topo}"


# ---------------------------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------------------------
class Netlist:
    def __init__(self, topo, doc, clocked):
        self.topo, self.doc, self.clocked = topo, doc, clocked
        self.insts = []            # (name, cell, {pin: net})
        self.wires = []

    def wire(self, name, width=None):
        self.wires.append((name, width))
        return name

    def add(self, name, cell, **pins):
        spec = CELLS.get(cell)
        if spec is not None:
            want = set(spec.inputs) | set(spec.outputs)
            if set(pins) != want:
                raise ValueError(f"{name}: {cell} pins {sorted(pins)} != {sorted(want)}")
        self.insts.append((name, cell, pins))

    def cells(self):
        return sorted({c for _, c, _ in self.insts})

    def text(self):
        mod = design_name(self.topo)
        ports = ["A", "B"] + (["CLK"] if self.clocked else []) + ["COMP"]
        out = [f"// {mod}: written by racmp.blocks (python -m racmp.blocks netlists); do not edit.",
               *[f"// {line}" for line in self.doc], "`default_nettype none",
               f"module {mod} ({', '.join(ports)});",
               f"  input [{BITS - 1}:0] A;", f"  input [{BITS - 1}:0] B;"]
        if self.clocked:
            out.append("  input CLK;")
        out.append("  output COMP;")
        for name, width in self.wires:
            out.append(f"  wire [{width - 1}:0] {name};" if width else f"  wire {name};")
        for name, cell, pins in self.insts:
            conns = ", ".join(f".{p}({n})" for p, n in sorted(pins.items()))
            out.append(f"  {cell} {name} ({conns});")
        out += ["endmodule", "`default_nettype wire", ""]
        return "\n".join(out)


def _xor_stage(n, cell):
    n.wire("d", BITS)
    for i in range(BITS):
        n.add(f"x{i}", cell, A=f"A[{i}]", B=f"B[{i}]", X=f"d[{i}]")


def _slices(i):
    return {p: f"d[{SLICE * i + k}]" for k, p in enumerate("ABCD")}


def block_a():
    n = Netlist("a", ["(a) static: 16 racmp__xor2_1 -> four racmp__or4_1 (one per 4-bit slice) ->",
                      "racmp__or4_2 -> racmp__buf_2 drives COMP.",
                      "Spare cells (kept for metal-only fixes, inputs held by a tie cell): one",
                      "racmp__xor2_2 on racmp__tielo_1."], clocked=False)
    _xor_stage(n, "racmp__xor2_1")
    n.wire("s", BITS // SLICE)
    for i in range(BITS // SLICE):
        n.add(f"o{i}", "racmp__or4_1", X=f"s[{i}]", **_slices(i))
    n.wire("c")
    n.add("of", "racmp__or4_2", A="s[0]", B="s[1]", C="s[2]", D="s[3]", X="c")
    n.add("ob", "racmp__buf_2", A="c", X="COMP")
    n.wire("lo_a")
    n.wire("spare_x")
    n.add("tlo", "racmp__tielo_1", LO="lo_a")
    n.add("sp_x", "racmp__xor2_2", A="lo_a", B="lo_a", X="spare_x")
    return n


def _dynamic(topo, dor4, pgen, clock_cells, spares, doc):
    n = Netlist(topo, doc, clocked=True)
    net = "CLK"
    for k, cell in enumerate(clock_cells):
        out = n.wire(f"clk{k}")
        n.add(f"cb{k}", cell, A=net, **{"X" if "buf" in cell else "Y": out})
        net = out
    n.wire("dc")
    n.wire("rstb")
    n.add("pg", pgen, CLK=net, DC="dc", RESET_B="rstb")
    _xor_stage(n, "racmp__xor2_1")
    n.wire("z", BITS // SLICE)
    for i in range(BITS // SLICE):
        n.add(f"n{i}", f"{dor4}_1", DC="dc", RESET_B="rstb", Z=f"z[{i}]", **_slices(i))
    n.add("nf", f"{dor4}_2", A="z[0]", B="z[1]", C="z[2]", D="z[3]", DC="dc", RESET_B="rstb", Z="COMP")
    for k, (tie, cell) in enumerate(spares):
        spec = CELLS[tie]
        tnet = n.wire(f"tie{k}")
        n.add(f"t{k}", tie, **{spec.outputs[0]: tnet})
        sspec = CELLS[cell]
        out = n.wire(f"spare{k}")
        n.add(f"sp{k}", cell, **{p: tnet for p in sspec.inputs}, **{sspec.outputs[0]: out})
    return n


def block_b():
    doc = ["(b) pseudo-dynamic, feedback keeper: CLK -> racmp__buf_1 -> racmp__pgen_2 (DC, RESET_B to",
           "all five DOR4s); 16 racmp__xor2_1 -> four racmp__dor4fb_1 (one per 4-bit slice) ->",
           "racmp__dor4fb_2 drives COMP (domino: first-level Z only rise during evaluation).",
           "Spare cells (inputs held by tie cells): racmp__or4_1 on racmp__tielo_2,",
           "racmp__inv_1 on racmp__tiehi_2."]
    return _dynamic("b", "racmp__dor4fb", "racmp__pgen_2", ["racmp__buf_1"],
                    [("racmp__tielo_2", "racmp__or4_1"), ("racmp__tiehi_2", "racmp__inv_1")], doc)


def block_c():
    doc = ["(c) pseudo-dynamic, two-inverter weak keeper: CLK -> racmp__inv_1 -> racmp__inv_2 ->",
           "racmp__pgen_1 (DC, RESET_B to all five DOR4s); 16 racmp__xor2_1 -> four racmp__dor4wk_1",
           "-> racmp__dor4wk_2 drives COMP (domino).",
           "Spare cell (input held by a tie cell): racmp__inv_1 on racmp__tiehi_1."]
    return _dynamic("c", "racmp__dor4wk", "racmp__pgen_1", ["racmp__inv_1", "racmp__inv_2"],
                    [("racmp__tiehi_1", "racmp__inv_1")], doc)


def block_d():
    """Schmitt-trigger comparator (issue 5): stxor2 -> stor4 per slice -> stor4 (OR of the slices).
    Every net stays inside the Liberty limits of its driver at every corner (issue 44: the
    stnor2_1 -> stnand2_1 -> stinv_1 tree used before put 10 fF on a stnor2_1 Y whose
    max_capacitance is 8.3 fF at tt 1.8 V, and 7 fF on a stnand2_1 Y of 3.6 fF at tt 0.5 V)."""
    n = Netlist("d", ["(d) Schmitt trigger: 16 racmp__stxor2_1 -> four racmp__stor4_1 (one per 4-bit",
                      "slice) -> racmp__stor4_1 (OR of the slices) drives COMP.",
                      "Spare cells: one of every other cell of the library (this block holds all of",
                      "them), inputs held by the four tie cells, outputs left open."], clocked=False)
    _xor_stage(n, "racmp__stxor2_1")
    n.wire("s", BITS // SLICE)
    for i in range(BITS // SLICE):
        n.add(f"o{i}", "racmp__stor4_1", X=f"s[{i}]", **_slices(i))
    n.add("of", "racmp__stor4_1", A="s[0]", B="s[1]", C="s[2]", D="s[3]", X="COMP")
    _every_cell_as_spare(n)
    return n


TIES = ("racmp__tielo_1", "racmp__tiehi_1", "racmp__tielo_2", "racmp__tiehi_2")


def _every_cell_as_spare(n):
    """One spare of every registered cell the block's logic does not use (issue 46: one routed
    block holds all of the library, tap and fill cells added by the flow), so that the block is
    placed, routed, abutted, signed off and timed with every cell of the library in it.  The four
    tie cells hold every spare input: a dynamic cell and a pulse generator on a tielo (CLK, DC
    and RESET_B low: precharged and reset, the quiet state), the others in turn on the four
    tie nets; every spare output is a net of its own."""
    logic = set(n.cells())
    ties = {}
    for k, tie in enumerate(TIES):
        ties[tie] = n.wire(f"tie{k}")
        n.add(f"t{k}", tie, **{CELLS[tie].outputs[0]: ties[tie]})
    lows = [ties[c] for c in TIES if "tielo" in c]
    spares = [c for c, s in CELLS.items()
              if c not in logic and c not in TIES and c not in PHYSICAL and s.inputs]
    for k, cell in enumerate(spares):
        spec = CELLS[cell]
        net = lows[k % len(lows)] if spec.kind == "dynamic" else ties[TIES[k % len(TIES)]]
        outs = {o: n.wire(f"spare{k}_{o.lower()}") for o in spec.outputs}
        n.add(f"sp{k}", cell, **{p: net for p in spec.inputs}, **outs)


BLOCKS = {"a": block_a, "b": block_b, "c": block_c, "d": block_d}
# cells a block uses besides its netlist: tapcell / endcap / filler masters (blocks/flow.tcl)
PHYSICAL = ("racmp__tap_1", "racmp__tap_2", "racmp__fill_1", "racmp__fill_2")


def netlist_path(topo):
    return BLOCKS_DIR / topo / f"{design_name(topo)}.v"


def sdc_path(topo, corner, blocks_dir=BLOCKS_DIR):
    return Path(blocks_dir) / topo / bt.sdc_name(design_name(topo), corner)


def clocked(topos=None):
    """{block: True if it has a CLK port}."""
    return {t: BLOCKS[t]().clocked for t in (topos or BLOCKS)}


def write_sdcs(topos, spec=None):
    """blocks/<t>/racmp_cmp16_<t>.<corner>.sdc for every Liberty corner, from the spec."""
    spec = spec or bt.load_spec()
    for t in topos:
        for c, corner in spec.items():
            p = sdc_path(t, c)
            p.write_text(bt.sdc_text(design_name(t), corner, BLOCKS[t]().clocked))
            print(f"wrote {p.relative_to(ROOT)}")


def write_netlists(topos):
    for t in topos:
        n = BLOCKS[t]()
        p = netlist_path(t)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(n.text())
        print(f"wrote {p.relative_to(ROOT)}: {len(n.insts)} instances")


def coverage():
    """{cell: [blocks using it]} over every registered cell (physical cells: all blocks)."""
    use = {c: [] for c in CELLS}
    for t, fn in BLOCKS.items():
        for c in fn().cells():
            use.setdefault(c, []).append(t)
        for c in PHYSICAL:
            use.setdefault(c, []).append(t)
    return use


# ---------------------------------------------------------------------------------------------
# Pin access: where an mcon with its met1 landing can sit on each li1 pin
# ---------------------------------------------------------------------------------------------
MCON = 0.17
M1_ENC = (0.03, 0.06)        # m1.4 all sides, m1.5 on one pair of opposite sides
M1_SPACE = 0.14              # m1.2
GRID = 0.005


def _cell_nets(gds, name):
    """{net: {'li1': Region, 'met1': Region}} of one cell (li1-mcon-met1 connectivity, li1 labels)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    li = l2n.make_layer(ly.layer(67, 20), "li1")
    lbl = l2n.make_text_layer(ly.layer(67, 5), "li1_label")
    mc = l2n.make_layer(ly.layer(67, 44), "mcon")
    m1 = l2n.make_layer(ly.layer(68, 20), "met1")
    for a in (li, mc, m1):
        l2n.connect(a)
    l2n.connect(li, mc)
    l2n.connect(mc, m1)
    l2n.connect(li, lbl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(name)
    out = {}
    for net in circ.each_net():
        out[net.expanded_name()] = {"li1": l2n.shapes_of_net(net, li, True),
                                    "met1": l2n.shapes_of_net(net, m1, True)}
    return out, ly.dbu


def pin_access(gds, name, pin_rects):
    """Access analysis of each signal pin of one cell.

    pin_rects: {pin: [(x0, y0, x1, y1) um]} (the LEF pin shapes). Returns {pin: dict} with
    'lef': number of mcon positions inside the pin whose met1 landing keeps m1.2 from every other
    met1 shape of the cell (the LEF view: every non-rail met1 is an obstruction, the pin's own
    met1 included); 'own_met1': the same when the pin's own met1 is not counted as an obstacle
    (what a LEF exposing that met1 as pin geometry would allow); 'blockers': nets whose met1
    forbids the positions, 'own_met1_um': the pin's own met1 extent.
    """
    import klayout.db as db
    nets, dbu = _cell_nets(gds, name)
    u = lambda v: int(round(v / dbu))
    res = {}
    for pin, rects in pin_rects.items():
        own = nets.get(pin, {}).get("met1", db.Region())
        others = {n: d["met1"] for n, d in nets.items() if n != pin and not d["met1"].is_empty()}
        area = db.Region([db.Box(u(r[0]), u(r[1]), u(r[2]), u(r[3])) for r in rects]).merged()
        n_lef = n_own = 0
        blockers = set()
        bb = area.bbox()
        step = u(GRID) * 2
        for x in range(bb.left, bb.right - u(MCON) + 1, step):
            for y in range(bb.bottom, bb.top - u(MCON) + 1, step):
                cut = db.Box(x, y, x + u(MCON), y + u(MCON))
                if not (db.Region(cut) - area).is_empty():
                    continue
                best_lef = best_own = False
                for ex, ey in ((M1_ENC[0], M1_ENC[1]), (M1_ENC[1], M1_ENC[0])):
                    pad = db.Region(cut.enlarged(u(ex), u(ey)))
                    halo = pad.sized(u(M1_SPACE) - 1)
                    hit = {n for n, r in others.items() if not (halo & r).is_empty()}
                    own_hit = not (halo & own).is_empty()
                    if not hit:
                        best_own = True
                        if not own_hit:
                            best_lef = True
                    blockers |= hit | ({pin + " (own met1, LEF OBS)"} if own_hit else set())
                n_lef += best_lef
                n_own += best_own
        ob = own.bbox()
        ext = {}
        for b in blockers:
            n = b.split()[0]
            r = (own if n == pin else others[n]).bbox()
            ext[b] = [round(v * dbu, 3) for v in (r.left, r.bottom, r.right, r.top)]
        res[pin] = {"lef": n_lef, "own_met1": n_own, "blockers": sorted(blockers), "blocker_extents": ext,
                    "own_met1_um": None if own.is_empty() else
                    [round(v * dbu, 3) for v in (ob.left, ob.bottom, ob.right, ob.top)]}
    return res


def pin_access_table(gds_dir, lef_path, cells=None):
    from .lef import parse_lef
    macros = parse_lef(Path(lef_path).read_text())
    rows = []
    for name in cells or sorted(macros):
        spec = CELLS.get(name)
        if spec is None or spec.kind in ("tap", "fill") or name not in macros:
            continue
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.exists():
            continue
        pins = {p: [r for layer, r in macros[name]["pins"].get(p, []) if layer == "li1"]
                for p in list(spec.inputs) + list(spec.outputs)}
        for pin, r in pin_access(gds, name, pins).items():
            rows.append((name, pin, r))
    return rows


# ---------------------------------------------------------------------------------------------
# Merge: DEF -> GDS with our cells' layout
# ---------------------------------------------------------------------------------------------
PIN_TO_DRAWING = {(68, 16): (68, 20), (69, 16): (69, 20), (70, 16): (70, 20), (71, 16): (71, 20),
                  (72, 16): (72, 20)}


def merge_gds(def_path, design, lefs, gds_dir, out_gds, platform):
    """Read the routed DEF with KLayout (the sky130hd .lyt layer map of the platform), put our
    cells' GDS in place of every LEF abstract, copy top-level pin shapes onto the drawing layers,
    and write one GDS. Returns a list of problems (cells with no GDS)."""
    import klayout.db as db
    tech = db.Technology()
    tech.load(str(Path(platform) / "sky130hd.lyt"))
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]
    cfg.read_lef_with_def = False
    ly = db.Layout()
    ly.read(str(def_path), opt)
    top = ly.cell(design)
    problems = []
    masters = {ly.cell(i.cell_index).name for i in top.each_inst()}
    for name in sorted(masters):
        if name.startswith("VIA_"):
            continue
        cell = ly.cell(name)
        cell.clear()
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.exists():
            problems.append(f"{name}: no GDS in {gds_dir}")
            continue
        src = db.Layout()
        src.read(str(gds))
        sc = src.cell(name)
        if sc is None:
            problems.append(f"{name}: no cell {name} in {gds}")
            continue
        # copy the cell's full tree into the merged layout under the abstract's cell
        cell.copy_tree(sc)
    # top-level pins: the shapes on *.pin also on the drawing layer
    for pin, draw in PIN_TO_DRAWING.items():
        li = ly.find_layer(*pin)
        if li is None:
            continue
        ld = ly.layer(*draw)
        for s in top.shapes(li).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                top.shapes(ld).insert(s)
    out = db.Layout()
    out.dbu = ly.dbu
    new_top = out.create_cell(design)
    new_top.copy_tree(top)
    for c in out.each_cell():
        if c.cell_index() != new_top.cell_index() and c.parent_cells() == 0:
            problems.append(f"orphan cell {c.name}")
    out.write(str(out_gds))
    return problems


# ---------------------------------------------------------------------------------------------
# LVS: flat Magic extraction of the merged GDS against the routed Verilog over our schematics
# ---------------------------------------------------------------------------------------------
def block_lvs(gds, design, routed_v, schem_dir, workdir):
    """Returns (ok, reason, layout_netlist, report)."""
    from .verify import extract, lvs
    from .verify.drc import ToolError, tech
    workdir = Path(workdir).resolve()
    nets = extract.extract(gds, design, None, workdir, workdir / "magic", kinds=("lvs",))
    layout = nets["lvs"]
    used = sorted(set(re.findall(r"^\s*(racmp__\w+)\s+\S+\s*\(", Path(routed_v).read_text(), re.M)))
    missing = [c for c in used if not (Path(schem_dir) / f"{c}.spice").exists()]
    if missing:
        return False, f"no schematic for {', '.join(missing)}", layout, None
    report = workdir / f"{design}.lvs.txt"
    report.unlink(missing_ok=True)
    lines = [f"set sch [readnet spice {(Path(schem_dir) / (used[0] + '.spice')).resolve()}]"]
    lines += [f"readnet spice {(Path(schem_dir) / (c + '.spice')).resolve()} $sch" for c in used[1:]]
    lines += [f"readnet verilog {Path(routed_v).resolve()} $sch",
              f"set lay [readnet spice {layout}]",
              f'lvs "$lay {design}" "$sch {design}" {tech() / "netgen/sky130A_setup.tcl"} {report}',
              "quit"]
    script = workdir / "lvs.tcl"
    script.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["netgen", "-batch", "source", str(script)], cwd=workdir, capture_output=True,
                       text=True, timeout=900, stdin=subprocess.DEVNULL)
    (workdir / "netgen.log").write_text(p.stdout + p.stderr)
    if not report.exists():
        raise ToolError(f"netgen wrote no report; see {workdir}/netgen.log")
    ok, reason = lvs.verdict(report.read_text())
    return ok, reason, layout, report


# ---------------------------------------------------------------------------------------------
# OpenROAD
# ---------------------------------------------------------------------------------------------
def tech_lef():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def platform():
    return Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd"


def run_openroad(topo, block_dir, out, lef, lib, threads=2, design=None, timeout=1800, sdc=None, rcx=None,
                 flow_tcl=None):
    """blocks/flow.tcl (or `flow_tcl`) for one block; returns (rc, log text, {stage: seconds}).
    sdc: the SDC read for linking (default: the block's SDC at the corner of `lib`, else at
    tt_025C_1v80); rcx: {RC corner: OpenRCX rule file} to extract (default: every RC corner
    spec/limits.toml [blocks.timing] pairs with a Liberty corner), one SPEF each:
    <out>/<design>.<RC corner>.spef."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if sdc is None:
        m = re.search(r"racmp__(\w+)\.lib$", Path(lib).name)
        corner = m.group(1) if m and m.group(1) in LIB_CORNERS else "tt_025C_1v80"
        sdc = Path(block_dir) / bt.sdc_name(design or design_name(topo), corner)
    if rcx is None:
        rcx = {k: str(bt.rules_path(v)) for k, v in bt.rc_corners(bt.load_spec()).items()}
    for k, f in rcx.items():
        if not re.fullmatch(r"\w+", k) or not Path(f).exists():
            raise bt.SetupError(f"RC corner {k!r}: rule file {f} missing (or the name is not a word)")
    env = dict(os.environ, RACMP_BLOCK=topo, RACMP_BLOCK_DIR=str(Path(block_dir).resolve()),
               RACMP_OUT=str(out), RACMP_TECH_LEF=str(tech_lef()), RACMP_LEF=str(Path(lef).resolve()),
               RACMP_LIB=str(Path(lib).resolve()), RACMP_PLATFORM=str(platform()),
               RACMP_THREADS=str(threads), RACMP_SDC=str(Path(sdc).resolve()),
               RACMP_RCX=" ".join(f"{k} {{{Path(f).resolve()}}}" for k, f in rcx.items()))
    if design:
        env["RACMP_DESIGN"] = design
    t0 = time.time()
    p = subprocess.run(["openroad", "-exit", "-no_init", str(flow_tcl or BLOCKS_DIR / "flow.tcl")], cwd=out, env=env,
                       capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (out / "openroad.log").write_text(log)
    marks = [(m.group(1), int(m.group(2))) for m in re.finditer(r"^RACMP_STAGE (\w+) (\d+)$", log, re.M)]
    stages = {a: (tb - ta) / 1000 for (a, ta), (_, tb) in zip(marks, marks[1:])}
    stages["total"] = round(time.time() - t0, 2)
    return p.returncode, log, stages


def rcx_extracted(log, out):
    """{RC corner: {'rules': file, 'spef': file}} from flow.tcl's 'RACMP_RCX <corner> <rules> <spef>'
    lines (the SPEF must exist)."""
    got = {}
    for m in re.finditer(r"^RACMP_RCX (\S+) (\S+) (\S+)$", log, re.M):
        if (Path(out) / Path(m.group(3)).name).exists():
            got[m.group(1)] = {"rules": m.group(2), "spef": m.group(3)}
    return got


def no_access(log):
    """[(instance, pin, cell)] of the router's 'No access point' errors."""
    return [(m.group(1), m.group(2), m.group(3))
            for m in re.finditer(r"No access point for ([^/\s]+)/(\S+) \((\S+)\)", log)]


def probe_netlist(cells, copies=4):
    """A design with `copies` instances of each cell, every signal pin on its own top-level port."""
    ins, outs, body = [], [], []
    for c in cells:
        spec = CELLS[c]
        for k in range(copies):
            conns = []
            for p in spec.inputs:
                ins.append(f"{c}_{k}_{p}")
                conns.append(f".{p}({ins[-1]})")
            for p in spec.outputs:
                outs.append(f"{c}_{k}_{p}")
                conns.append(f".{p}({outs[-1]})")
            body.append(f"  {c} u_{c}_{k} ({', '.join(conns)});")
    head = [f"module racmp_probe ({', '.join(ins + outs)});"]
    head += [f"  input {n};" for n in ins] + [f"  output {n};" for n in outs]
    return "\n".join(head + body + ["endmodule", ""])


def probe(lef, lib, gds_dir, out, copies=4, threads=4, pad=0, layers="met1-met4"):
    """Place every logic, tie and dynamic cell of `lef` `copies` times and run the router's pin
    access; returns {cell: {pin: failing instances}} (empty when every pin is reachable)."""
    from .lef import parse_lef
    macros = parse_lef(Path(lef).read_text())
    cells = [c for c in CELLS if c in macros and CELLS[c].kind not in ("tap", "fill")]
    out = Path(out)
    bd = out / "probe_in"
    bd.mkdir(parents=True, exist_ok=True)
    (bd / "racmp_probe.v").write_text(probe_netlist(cells, copies))
    (bd / "racmp_probe.sdc").write_text("")
    sdc = bd / "racmp_probe.sdc"
    area = sum(macros[c]["size"][0] * 2.72 for c in cells) * copies
    n_pins = sum(len(CELLS[c].inputs) + len(CELLS[c].outputs) for c in cells) * copies   # ~4 per 0.5 um of edge
    side = max(40.0, round((area / 0.35) ** 0.5 / 2.72) * 2.72, round(n_pins * 0.5 / 2.72) * 2.72)
    (bd / "config.tcl").write_text(
        f"set die_area {{0 0 {side + 5.52:.2f} {side + 5.44:.2f}}}\n"
        f"set core_area {{2.76 2.72 {side + 2.76:.2f} {side + 2.72:.2f}}}\n"
        f"set density 0.4\nset pdn_pitch 13.8\nset pdn_offset 5.0\nset pad_sites {pad}\nset signal_layers {layers}\n")
    rc, log, _ = run_openroad("probe", bd, out / "probe", lef, lib, threads, design="racmp_probe", sdc=sdc)
    odb = out / "probe" / "racmp_probe.grt.odb"
    if not odb.exists():
        raise RuntimeError(f"probe did not reach routing; see {out / 'probe/openroad.log'}")
    # The router stops at the first pins without access and reports one instance per class of
    # identical placements; disconnect those pins and ask again until every remaining pin has access.
    bad = set(no_access(log))
    for _ in range(10):
        if rc == 0 and not bad:
            break
        (out / "probe" / "disconnect.txt").write_text("".join(f"{i} {p}\n" for i, p, _ in sorted(bad)))
        script = out / "probe" / "pa.tcl"
        script.write_text(
            f"read_lef {tech_lef()}\nread_db {odb.resolve()}\nset blk [ord::get_db_block]\n"
            f"set f [open {(out / 'probe' / 'disconnect.txt').resolve()}]\n"
            "foreach line [split [string trim [read $f]] \"\\n\"] {\n"
            "  if {$line eq \"\"} continue\n"
            "  [[$blk findInst [lindex $line 0]] findITerm [lindex $line 1]] disconnect\n}\n"
            "pin_access\nputs RACMP_PA_DONE\n")
        p = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True,
                           timeout=600, stdin=subprocess.DEVNULL)
        more = set(no_access(p.stdout + p.stderr)) - bad
        bad |= more
        if "RACMP_PA_DONE" in p.stdout:
            break
        if not more:
            # the router re-reports disconnected pins of its representative instances: nothing new
            break
    fails = {}
    for inst, pin, cell in sorted(bad):
        fails.setdefault(cell, {}).setdefault(pin, []).append(inst)
    return fails


# ---------------------------------------------------------------------------------------------
# Results of one block
# ---------------------------------------------------------------------------------------------
def def_wire_stats(def_path):
    """(signal wire length um, via count) from the NETS section of a DEF."""
    text = Path(def_path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    length, vias = 0, 0
    for seg in re.split(r"\+ ROUTED|\n\s+NEW ", nets)[1:]:
        seg = seg.split(";")[0].split("\n    -")[0]
        pts, last = [], None
        for tok in re.finditer(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)|([A-Za-z_][\w\[\]]*)", seg):
            if tok.group(3):
                if last is not None and not re.fullmatch(r"(li1|met\d)", tok.group(3)):
                    vias += 1
                continue
            x = last[0] if tok.group(1) == "*" else int(tok.group(1))
            y = last[1] if tok.group(2) == "*" else int(tok.group(2))
            if last is not None:
                length += abs(x - last[0]) + abs(y - last[1])
            last = (x, y)
    return round(length / units, 1), vias


def parse_sta(log):
    """Worst max path (start, end, arrival, slack) and worst min slack from blocks/sta.tcl output."""
    def section(tag):
        m = re.search(rf"RACMP_{tag}_BEGIN\n(.*?)RACMP_{tag}_END", log, re.S)
        return m.group(1) if m else ""

    def path(text):
        if "No paths found" in text or not text.strip():
            return None
        g = lambda pat: (re.search(pat, text) or [None, None])[1]
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.M)
        arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.M)
        return {"start": g(r"Startpoint: (\S+)"), "end": g(r"Endpoint: (\S+)"),
                "arrival_ns": float(arr.group(1)) if arr else None,
                "slack_ns": float(slack.group(1)) if slack else None}

    return {"max": path(section("MAX")), "min": path(section("MIN")),
            "unconstrained": path(section("UNCONSTRAINED"))}


LIMIT_KINDS = {"max slew": "max_transition", "max capacitance": "max_capacitance",
               "max fanout": "max_fanout"}
_NUM = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class LimitsError(ValueError):
    """blocks/sta.tcl's Liberty-limit section is missing or holds a line this reader does not know."""


def parse_limits(log, section="LIMITS", violators=True):
    """The pins over a Liberty limit, from blocks/sta.tcl's RACMP_LIMITS section (OpenSTA
    `report_check_types -max_slew -max_capacitance -max_fanout -violators`): [{'kind': the Liberty
    attribute (max_transition, max_capacitance, max_fanout), 'pin', 'limit', 'value', 'slack'}]
    in OpenSTA's order; [] when no pin is over.  A missing section, a row outside a kind, a row
    whose slack says MET or disagrees with limit - value, or any other line is a LimitsError
    (a check that cannot be read is never a pass)."""
    m = re.search(rf"^RACMP_{section}_BEGIN\n(.*?)^RACMP_{section}_END$", log, re.S | re.M)
    if not m:
        raise LimitsError(f"no RACMP_{section} section in the STA log (report_check_types did not run)")
    rows, kind = [], None
    for n, line in enumerate(m.group(1).splitlines(), 1):
        s = line.strip()
        if not s or re.fullmatch(r"-+", s):
            continue
        if s in LIMIT_KINDS:
            kind = LIMIT_KINDS[s]
            continue
        if re.fullmatch(r"Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack", s):
            if kind is None:
                raise LimitsError(f"limits line {n}: table header before its kind: {s!r}")
            continue
        r = re.fullmatch(rf"(\S+)\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+\((VIOLATED|MET)\)", s)
        if not r:
            raise LimitsError(f"limits line {n}: not a line of report_check_types: {s!r}")
        if kind is None:
            raise LimitsError(f"limits line {n}: a pin row before its kind: {s!r}")
        lim, val, slack = (float(r.group(i)) for i in (2, 3, 4))
        if (r.group(5) == "VIOLATED") != (slack < 0):
            raise LimitsError(f"limits line {n}: the verdict disagrees with the slack: {s!r}")
        if violators and not slack < 0:
            raise LimitsError(f"limits line {n}: a pin listed among violators is not over its limit: {s!r}")
        if abs((lim - val) - slack) > 2e-6 + 1e-6 * abs(lim):
            raise LimitsError(f"limits line {n}: slack {slack} is not limit {lim} - value {val}: {s!r}")
        rows.append({"kind": kind, "pin": r.group(1), "limit": lim, "value": val, "slack": slack})
    return rows


def stated_limits(lib_text):
    """The Liberty limit attributes a Liberty file states anywhere (pin, library default)."""
    return {k for k in LIMIT_KINDS.values() if re.search(rf"\b(default_)?{k}\s*:", lib_text)}


def judge_limits(log, lib_text):
    """Every pin over a Liberty limit in blocks/sta.tcl's log: the -violators list (RACMP_LIMITS)
    and, from the least-slack pin of each kind (RACMP_WORST), any violation that list left out
    (OpenSTA's -violators treats a slack within 1e-15 SI units of 0 as 0: a max_capacitance
    violation under 1 fF).  Each kind the Liberty file states must appear in RACMP_WORST
    (a kind it states that OpenSTA did not check is a LimitsError)."""
    rows = parse_limits(log)
    worst = parse_limits(log, "WORST", violators=False)
    seen = {w["kind"] for w in worst}
    missing = sorted(stated_limits(lib_text) - seen)
    if missing:
        raise LimitsError(f"the Liberty file states {', '.join(missing)} but OpenSTA reported no such check")
    have = {(v["kind"], v["pin"]) for v in rows}
    for w in worst:
        if w["slack"] < 0 and (w["kind"], w["pin"]) not in have:
            rows.append(dict(w, note="the least slack of its kind; not in OpenSTA's -violators list"))
    return rows


def run_sta(topo, out, lib, sdc, spef, rc, sta_tcl=None, netlist=None):
    """blocks/sta.tcl (or `sta_tcl`) with one Liberty file, its SDC and the SPEF of its paired RC
    corner `rc`; what STA applied (write_sdc) is read back into res['applied']."""
    design = design_name(topo)
    out = Path(out).resolve()
    applied = out / f"sta_{Path(lib).stem}.applied.sdc"
    applied.unlink(missing_ok=True)
    env = dict(os.environ, RACMP_LIB=str(Path(lib).resolve()),
               RACMP_NETLIST=str(Path(netlist or out / f"{design}.sta.v").resolve()),
               RACMP_DESIGN=design, RACMP_SDC=str(Path(sdc).resolve()), RACMP_SPEF=str(Path(spef).resolve()),
               RACMP_APPLIED=str(applied))
    p = subprocess.run(["sta", "-no_init", "-exit", str(sta_tcl or BLOCKS_DIR / "sta.tcl")], cwd=out, env=env,
                       capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (out / f"sta_{Path(lib).stem}.log").write_text(log)
    res = parse_sta(log)
    read = re.findall(r"^RACMP_SPEF (\S+)$", log, re.M)     # the SPEF sta.tcl read, as it says
    res.update({"lib": str(lib), "sdc": str(sdc), "spef": read[-1] if read else None, "rc": rc,
                "ok": p.returncode == 0 and "RACMP_MAX_END" in log,
                "inputs": [f"{x}[{i}]" for x in "AB" for i in range(BITS)] + (["CLK"] if BLOCKS[topo]().clocked else [])})
    try:
        res["applied"] = bt.read_applied(applied)
        periods = res["applied"]["period_ns"]
        res["period_ns"] = periods[0] if len(periods) == 1 else None
    except bt.SetupError as e:
        res["applied_error"] = str(e)
        res["period_ns"] = None
    try:
        res["limits"] = judge_limits(log, Path(lib).read_text())
    except (LimitsError, OSError) as e:
        res["limits"] = None
        res["limits_error"] = f"{Path(lib).name}: {e}"
    errors = [l for l in log.splitlines() if l.startswith(("Error", "Warning"))]
    res["messages"] = errors[:10]
    return res


def limit_problems(r):
    """Every (Liberty file, pin, limit) a block's run left over its Liberty's limits, and every
    Liberty file whose limit check did not run or could not be read: [str]."""
    out = []
    for c, s in sorted((r.get("timing") or {}).items()):
        lib = Path(s.get("lib") or f"racmp__{c}.lib").name
        if s.get("limits_error") or s.get("limits") is None:
            out.append(s.get("limits_error") or f"{lib}: the limit check did not run")
            continue
        for v in s["limits"]:
            out.append(f"{lib}: {v['pin']} {v['kind']} {v['limit']:g}, has {v['value']:g} (slack {v['slack']:g})")
    return out


def def_macros(def_text):
    """The distinct macros of a DEF's COMPONENTS (routed block: logic, spares, tap and fill)."""
    m = re.search(r"^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not m:
        raise ValueError("no COMPONENTS section in the DEF")
    return sorted(set(re.findall(r"^\s*- \S+ (\S+)", m.group(1), re.M)))


def every_cell_blocks(results, macros):
    """The blocks that passed and whose routed DEF holds every macro of `macros` (the LEF's)."""
    return [t for t, r in sorted(results.items())
            if r.get("passed") and set(macros) <= set(r.get("def_macros") or [])]


def netlist_cells(path):
    """{cell: instance count} of a structural netlist of our cells."""
    found = re.findall(r"^\s*(racmp__\w+)\s+\S+\s*\(", Path(path).read_text(), re.M)
    return {c: found.count(c) for c in sorted(set(found))}


def available(cells, lef, gds_dir, schem_dir):
    """Cells the block needs that are missing somewhere: {cell: [what is missing]}."""
    from .lef import parse_lef
    macros = parse_lef(Path(lef).read_text()) if Path(lef).exists() else {}
    missing = {}
    for c in list(cells) + list(PHYSICAL):
        why = []
        if c not in CELLS:
            why.append("not in the cell registry")
        if c not in macros:
            why.append(f"no MACRO in {lef}")
        if not (Path(gds_dir) / f"{c}.gds").exists():
            why.append(f"no GDS in {gds_dir}")
        if c not in PHYSICAL and not (Path(schem_dir) / f"{c}.spice").exists():
            why.append(f"no schematic in {schem_dir}")
        if why:
            missing[c] = why
    return missing


def lib_files(lib_dir):
    return {c: Path(lib_dir) / f"racmp__{c}.lib" for c in LIB_CORNERS if (Path(lib_dir) / f"racmp__{c}.lib").exists()}


def run_block(topo, lef, libs, gds_dir, schem_dir, out, threads=2, link_lib=None, simulate=False):
    """The whole flow for one block; returns (and writes <out>/<t>/result.json) the result dict."""
    from .verify import drc
    t0 = time.time()
    design = design_name(topo)
    wd = (Path(out) / topo).resolve()
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    res = {"block": topo, "design": design, "lef": str(lef), "gds_dir": str(gds_dir),
           "schem_dir": str(schem_dir), "libs": {k: str(v) for k, v in libs.items()}, "times": {}}
    netlist = BLOCKS[topo]()
    bdir = Path(os.environ.get("RACMP_BLOCKS_DIR", BLOCKS_DIR))
    try:
        spec = bt.load_spec()
        probs = bt.check_blocks(spec, bdir, {topo: netlist.clocked})
    except bt.SetupError as e:
        spec, probs = None, [str(e)]
    if probs:
        res["error"] = ("timing set-up departs from spec/limits.toml [blocks.timing] (run `python -m "
                        "racmp.blocks sdc`): " + "; ".join(probs[:8]))
        return _save(wd, res, t0)
    res["blocks_dir"] = str(bdir)
    res["cells"] = netlist_cells(bdir / topo / f"{design}.v")
    if bdir == BLOCKS_DIR and netlist.text() != netlist_path(topo).read_text():
        res["error"] = f"{netlist_path(topo)} differs from racmp.blocks.BLOCKS (run `python -m racmp.blocks netlists`)"
        return _save(wd, res, t0)
    missing = available(res["cells"], lef, gds_dir, schem_dir)
    if not libs and not link_lib:
        missing["Liberty"] = [f"no racmp__<corner>.lib in lib/ for {', '.join(LIB_CORNERS)}"]
    if missing:
        res["error"] = "not built: missing " + "; ".join(f"{c} ({', '.join(w)})" for c, w in missing.items())
        return _save(wd, res, t0)
    if not libs and link_lib:
        libs = {"bringup": link_lib}      # flow bring-up before lib/ exists: not a result
        res["libs"] = {"bringup": str(link_lib)}
    link = link_lib or (libs.get("tt_025C_1v80") or next(iter(libs.values()), None))
    if link is None:
        res["error"] = "no Liberty file"
        return _save(wd, res, t0)
    lib_rc = {c: spec[c].rc for c in libs if c in spec}
    try:
        rcx = {k: str(bt.rules_path(v)) for k, v in bt.rc_corners(spec, list(lib_rc) or None).items()}
        rc, log, stages = run_openroad(topo, bdir / topo, wd, lef, link, threads,
                                       sdc=sdc_path(topo, next(iter(lib_rc), "tt_025C_1v80"), bdir), rcx=rcx)
    except bt.SetupError as e:
        res["error"] = str(e)
        return _save(wd, res, t0)
    res["times"]["openroad"] = stages
    res["rcx"] = rcx_extracted(log, wd)
    res["pin_access_failures"] = [f"{i}/{p} ({c})" for i, p, c in no_access(log)]
    m = re.search(r"RACMP_DRT_VIOLATIONS (\d+)", log)
    res["route_violations"] = int(m.group(1)) if m else None
    m = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    if m:
        res["cell_area_um2"], res["utilisation_pct"] = float(m.group(1)), float(m.group(2))
    m = re.search(r"RACMP_INSTANCES (\d+)", log)
    res["instances"] = int(m.group(1)) if m else None
    if rc != 0 or "RACMP_STAGE done" not in log:
        errs = [l for l in log.splitlines() if "[ERROR" in l or l.startswith("Error")]
        res["error"] = "OpenROAD failed: " + " | ".join(errs[:12])
        return _save(wd, res, t0)
    defp = wd / f"{design}.def"
    dt = Path(defp).read_text()
    die = re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", dt)
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", dt).group(1))
    w, h = (int(die.group(3)) - int(die.group(1))) / units, (int(die.group(4)) - int(die.group(2))) / units
    res["die_um"] = [w, h]
    res["die_area_um2"] = round(w * h, 1)
    res["wire_length_um"], res["vias"] = def_wire_stats(defp)
    res["physical"] = {c: len(re.findall(rf"^\s*- \S+ {c} ", dt, re.M)) for c in PHYSICAL}
    res["def_macros"] = def_macros(dt)
    # timing at every Liberty corner
    t1 = time.time()
    missing = [c for c in libs if c not in lib_rc or lib_rc[c] not in res["rcx"]]
    if missing:
        res["error"] = (f"no SPEF for {', '.join(missing)}: flow.tcl extracted "
                        f"{', '.join(sorted(res['rcx'])) or 'nothing'}")
        return _save(wd, res, t0)
    with ThreadPoolExecutor(len(libs) or 1) as ex:
        futs = {c: ex.submit(run_sta, topo, wd, lib, sdc_path(topo, c, bdir), res["rcx"][lib_rc[c]]["spef"],
                             lib_rc[c]) for c, lib in libs.items()}
        res["timing"] = {c: f.result() for c, f in futs.items()}
    res["times"]["sta"] = round(time.time() - t1, 2)
    res["setup_problems"] = bt.check_run(res, spec)
    # merged GDS
    t1 = time.time()
    gds = wd / f"{design}.gds"
    res["merge_problems"] = merge_gds(defp, design, [tech_lef(), lef], gds_dir, gds, platform())
    res["times"]["merge"] = round(time.time() - t1, 2)
    # DRC (KLayout in a thread while Magic runs) and LVS
    t1 = time.time()
    with ThreadPoolExecutor(1) as side:
        kl = side.submit(drc.klayout_drc, [(gds, design)], wd / "klayout", threads)
        try:
            n, rules = drc.magic_drc(gds, design, wd / "magic")
            res["magic_drc"] = {"count": n, "rules": rules[:20]}
        except Exception as e:  # noqa: BLE001 - reported
            res["magic_drc"] = {"count": None, "error": str(e)}
        try:
            n, rules = kl.result()[str(gds)]
            res["klayout_drc"] = {"count": n, "rules": rules[:20]}
        except Exception as e:  # noqa: BLE001
            res["klayout_drc"] = {"count": None, "error": str(e)}
    res["times"]["drc"] = round(time.time() - t1, 2)
    t1 = time.time()
    try:
        ok, reason, _, report = block_lvs(gds, design, wd / f"{design}.pwr.v", schem_dir, wd / "lvs")
        res["lvs"] = {"ok": ok, "reason": reason, "report": str(report)}
    except Exception as e:  # noqa: BLE001
        res["lvs"] = {"ok": False, "reason": f"{type(e).__name__}: {e}"}
    res["times"]["lvs"] = round(time.time() - t1, 2)
    if simulate:
        t1 = time.time()
        try:
            res["sim"] = simulate_block(topo, wd)
        except Exception as e:  # noqa: BLE001
            res["sim"] = {"error": f"{type(e).__name__}: {e}"}
        res["times"]["sim"] = round(time.time() - t1, 2)
    return _save(wd, res, t0)


def _save(wd, res, t0):
    res["times"]["total"] = round(time.time() - t0, 2)
    res["passed"] = passed(res)
    (Path(wd) / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def passed(r):
    return bool("error" not in r and r.get("route_violations") == 0 and not r.get("merge_problems")
                and (r.get("magic_drc") or {}).get("count") == 0
                and (r.get("klayout_drc") or {}).get("count") == 0 and (r.get("lvs") or {}).get("ok")
                and r.get("timing") and all(t.get("ok") for t in r["timing"].values())
                and not limit_problems(r)
                and r.get("setup_problems") == []
                and ("sim" not in r or ("error" not in r["sim"] and all(v["ok"] for v in r["sim"].values()))))


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------
def _fmt(v, spec="{}"):
    return "—" if v is None else spec.format(v)


def report_text(results, total_time=None, pin_rows=None, probe_res=None):
    out = ["# Routed blocks: 16-bit comparators (issue 7)", "",
           "Generated by `python -m racmp.blocks run` (make target `blocks`); every number below is",
           "measured by that run. Flow: blocks/flow.tcl (OpenROAD: floorplan, tapcell racmp__tap_1 with",
           "racmp__tap_2 end caps, pdn met1 rails + met4 straps, global/detailed placement, global and",
           "detailed routing met1-met4, fillers racmp__fill_2/_1, global_connect again, OpenRCX), timing",
           "blocks/sta.tcl (OpenSTA on the routed netlist with the SPEF), merge DEF -> GDS with our cells'",
           "layout (KLayout), Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the merged",
           "GDS, netgen LVS of the flat Magic extraction against the routed Verilog (power pins, tap and",
           "fill removed) read over schematics/<cell>.spice.", ""]
    out += ["## Blocks", "",
            "| block | result | die (um) | cell area (um2) | util. | cells (logic) | tap / fill | wire (um) | vias "
            "| route viol. | Magic DRC | KLayout DRC | LVS | run time (s) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for t in sorted(results):
        r = results[t]
        if "error" in r and r.get("route_violations") is None:
            out.append(f"| {t} | NOT BUILT | | | | {sum(r.get('cells', {}).values())} | | | | | | | | "
                       f"{_fmt(r['times'].get('total'))} |")
            continue
        phys = r.get("physical") or {}
        tap = sum(v for k, v in phys.items() if "tap" in k)
        fill = sum(v for k, v in phys.items() if "fill" in k)
        die = r.get("die_um")
        lvs = r.get("lvs") or {}
        out.append(
            f"| {t} | {'pass' if r.get('passed') else 'FAIL'} | {_fmt(die and f'{die[0]:g} x {die[1]:g}')} "
            f"| {_fmt(r.get('cell_area_um2'))} | {_fmt(r.get('utilisation_pct'), '{:g}%')} "
            f"| {sum(r['cells'].values())} | {tap} / {fill} | {_fmt(r.get('wire_length_um'))} | {_fmt(r.get('vias'))} "
            f"| {_fmt(r.get('route_violations'))} | {_fmt((r.get('magic_drc') or {}).get('count'))} "
            f"| {_fmt((r.get('klayout_drc') or {}).get('count'))} "
            f"| {'match' if lvs.get('ok') else 'FAIL' if lvs else '—'} | {_fmt(r['times'].get('total'))} |")
    if total_time is not None:
        out += ["", f"Wall time of the whole run (blocks in parallel): {total_time:.1f} s."]
    problems = [(t, r["error"]) for t, r in sorted(results.items()) if "error" in r]
    for t, r in sorted(results.items()):
        for k in ("magic_drc", "klayout_drc"):
            if (r.get(k) or {}).get("rules") or (r.get(k) or {}).get("error"):
                problems.append((t, f"{k}: {r[k].get('rules') or r[k].get('error')}"))
        if r.get("lvs") and not r["lvs"].get("ok"):
            problems.append((t, f"LVS: {r['lvs'].get('reason')}"))
        if r.get("merge_problems"):
            problems.append((t, f"merge: {r['merge_problems']}"))
        for p in r.get("setup_problems") or []:
            problems.append((t, f"timing set-up: {p}"))
        for p in limit_problems(r):
            problems.append((t, f"Liberty limit: {p}"))
    if problems:
        out += ["", "Problems:", ""] + [f"- ({t}) {p}" for t, p in problems]
    out += ["", "## Timing (OpenSTA, routed netlist + OpenRCX SPEF)", "",
            "Each Liberty file is used at its own supply with the SDC of the block for that Liberty file",
            "(blocks/<x>/racmp_cmp16_<x>.<corner>.sdc, written from spec/limits.toml [blocks.timing]) and the",
            "SPEF of the RC corner the spec pairs with it (OpenRCX, one extraction per RC corner). The",
            "set-up as OpenSTA applied it (its write_sdc after reading SDC and SPEF, every block alike;",
            "checked against the spec in this run, a departure is listed under Problems):", "",
            "| Liberty | period (ns) | input transition (ns) | load on COMP (pF) | derate | RC corner (OpenRCX rules) |",
            "|---|---|---|---|---|---|"]
    setup = {}
    for t in sorted(results):
        for c, s in sorted((results[t].get("timing") or {}).items()):
            a = s.get("applied") or {}
            tr = sorted({v for vs in (a.get("transition") or {}).values() for v in vs})
            ld = sorted(set((a.get("load") or {}).get("COMP") or []))
            rules = Path(((results[t].get("rcx") or {}).get(s.get("rc")) or {}).get("rules") or "?").name
            der = "; ".join(f"{' '.join(f)} {v:g}" for f, v in a.get("derate") or []) or "none"
            row = (f"| {Path(s['lib']).name} | {_fmt(s.get('period_ns'), '{:g}')} | {', '.join(f'{v:g}' for v in tr) or '—'} "
                   f"| {', '.join(f'{v:g}' for v in ld) or '—'} | {der} | {s.get('rc')} ({rules}) |")
            setup.setdefault(row, []).append(t)
    for row, ts in sorted(setup.items()):
        out.append(row if len(ts) == len([t for t in results if results[t].get("timing")])
                   else row + f" (blocks {', '.join(ts)} only)")
    if not setup:
        out.append("| — | no block reached timing | | | | |")
    out += ["", "Worst setup path:", "",
            "| block | Liberty | RC corner | period (ns) | worst path (start -> end) | arrival (ns) | slack (ns) | hold slack (ns) |",
            "|---|---|---|---|---|---|---|---|"]
    for t in sorted(results):
        for c, s in sorted((results[t].get("timing") or {}).items()):
            mx, mn = s.get("max") or s.get("unconstrained") or {}, s.get("min") or {}
            out.append(f"| {t} | {Path(s['lib']).name} | {s.get('rc')} | {_fmt(s.get('period_ns'), '{:g}')} "
                       f"| {mx.get('start')} -> {mx.get('end')} "
                       f"| {_fmt(mx.get('arrival_ns'))} | {_fmt(mx.get('slack_ns'))} | {_fmt(mn.get('slack_ns'))} |")
    if not any(results[t].get("timing") for t in results):
        out.append("| — | no block reached timing | | | | | | |")
    out += ["", "## Liberty limits on the routed nets (OpenSTA)", "",
            "blocks/sta.tcl, in the same run as each row above: `report_check_types -max_slew",
            "-max_capacitance -max_fanout -violators` with the row's Liberty file, SDC and SPEF, i.e. every",
            "pin against its Liberty max_transition (an input pin's own, else the library's",
            "default_max_transition), every driver against its max_capacitance and max_fanout (a Liberty",
            "file that states none sets no such limit). A pin over a limit fails the block (listed under",
            "Problems); a limit section that is missing or holds an unknown line fails it too. The flow",
            "does not repair nets (see README, block limits): a block is built within the limits.", "",
            "| block | Liberty | RC corner | over max_transition | over max_capacitance | over max_fanout | result |",
            "|---|---|---|---|---|---|---|"]
    for t in sorted(results):
        for c, s in sorted((results[t].get("timing") or {}).items()):
            lim = s.get("limits")
            if lim is None:
                cnt, verdict = ["—"] * 3, "NOT CHECKED: " + (s.get("limits_error") or "no limit section")
            else:
                cnt = [str(sum(v["kind"] == k for v in lim)) for k in ("max_transition", "max_capacitance", "max_fanout")]
                verdict = "pass" if not lim else "FAIL: " + ", ".join(
                    f"{v['pin']} {v['value']:g} > {v['limit']:g}" for v in lim[:4])
            out.append(f"| {t} | {Path(s['lib']).name} | {s.get('rc')} | {' | '.join(cnt)} | {verdict} |")
    if not any(results[t].get("timing") for t in results):
        out.append("| — | no block reached timing | | | | | |")
    out += ["", "## Post-route simulation", "",
            "ngspice on the flat Magic extraction of the merged GDS with every capacitance (cthresh 0), tt",
            "models, 5 fF on COMP. Vectors: each of the 16 one-bit differences, each after an equal pair",
            "(bases 0000, ffff, 5a5a, a5a5), then 1234 = 1234. A and B change at k*T; dynamic blocks get",
            "CLK high from T/4 to 3T/4; COMP is sampled at 0.95 T and must be below 20 % or above 80 % of VDD.", "",
            "| block | supply (V) | cycle T (ns) | vectors | wrong | result | ngspice (s) |", "|---|---|---|---|---|---|---|"]
    sims = 0
    for t in sorted(results):
        sim = results[t].get("sim")
        if not sim:
            continue
        if "error" in sim:
            out.append(f"| {t} | — | — | — | — | error: {sim['error']} | — |")
            continue
        for v, x in sorted(sim.items(), key=lambda kv: -float(kv[0])):
            sims += 1
            bad = ", ".join(f"{f['A']}/{f['B']}: {f['v']}" for f in x["fails"][:4])
            out.append(f"| {t} | {v} | {x['period_ns']:g} | {len(x['vectors'])} | {len(x['fails'])} "
                       f"| {'pass' if x['ok'] else 'FAIL ' + bad} | {x['seconds']} |")
    if not sims:
        out.append("| — | not run (no routed block to simulate) | | | | | |")
    out += ["", "## Run time per stage (s)", "",
            "| block | OpenROAD (place+route+RCX) | STA | merge | DRC | LVS | simulation | total |",
            "|---|---|---|---|---|---|---|---|"]
    for t in sorted(results):
        tm = results[t]["times"]
        out.append(f"| {t} | {_fmt((tm.get('openroad') or {}).get('total'))} | {_fmt(tm.get('sta'))} "
                   f"| {_fmt(tm.get('merge'))} | {_fmt(tm.get('drc'))} | {_fmt(tm.get('lvs'))} | {_fmt(tm.get('sim'))} "
                   f"| {_fmt(tm.get('total'))} |")
    from .lef import parse_lef
    lef = ROOT / "lef/racmp.lef"
    macros = sorted(parse_lef(lef.read_text())) if lef.exists() else []
    whole = every_cell_blocks(results, macros) if macros else []
    out += ["", "## Cell coverage", "",
            f"Blocks that passed and whose routed DEF holds every one of the {len(macros)} macros of "
            f"lef/racmp.lef: {', '.join(whole) or 'NONE'}.", "",
            "| cell | blocks (netlist; tap/fill: every block) | placed in a routed block |",
            "|---|---|---|"]
    routed = {c for r in results.values() if r.get("passed") for c in list(r.get("cells", {})) + list(PHYSICAL)}
    for c, ts in sorted(coverage().items()):
        reg = "" if c in CELLS else " (not in the registry yet)"
        out.append(f"| {c}{reg} | {', '.join(ts) or 'NONE'} | {'yes' if c in routed else 'no'} |")
    if pin_rows is not None or probe_res is not None:
        out += ["", "## Pin access", "",
                "Router: every logic, tie and dynamic cell of the LEF placed 4 times in one design and sent to",
                "TritonRoute's pin access (`python -m racmp.blocks probe`); listed = no access point (DRT-0073),",
                "which stops the detailed router. Geometry: mcon positions inside the li1 pin whose met1",
                "landing (0.29 x 0.23) keeps m1.2 (0.14 um) from every other met1 of the cell, as the LEF shows",
                "it (the pin's own met1 is an OBS there) and if the pin's own met1 were part of the pin;",
                "blocking met1: net (extracted name) and extent in the cell (um).", "",
                "| cell | pin | router | positions (LEF) | positions (own met1 as pin) | blocking met1 |",
                "|---|---|---|---|---|---|"]
        rows = {(c, p): r for c, p, r in (pin_rows or [])}
        keys = set((c, p) for c, p in rows if rows[(c, p)]["lef"] < 4)
        keys |= {(c, p) for c, d in (probe_res or {}).items() for p in d}
        for c, p in sorted(keys):
            r = rows.get((c, p))
            router = "—" if probe_res is None else "NO ACCESS" if p in probe_res.get(c, {}) else "ok"
            geo = ("| — | — | — |" if r is None else
                   f"| {r['lef']} | {r['own_met1']} | " + "; ".join(
                       f"{b} {r['blocker_extents'].get(b)}" for b in r["blockers"]) + " |")
            out.append(f"| {c} | {p} | {router} {geo}")
    return "\n".join(out) + "\n"


def load_results(out):
    res = {}
    for p in sorted(Path(out).glob("*/result.json")):
        r = json.loads(p.read_text())
        if "block" in r:          # <out>/probe/ (the pin-access probe) holds no block result
            res[r["block"]] = r
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="racmp.blocks")
    ap.add_argument("action", choices=["netlists", "sdc", "run", "report", "probe"])
    ap.add_argument("--blocks", default="a,b,c,d")
    ap.add_argument("--lef", default="lef/racmp.lef")
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--link-lib", help="Liberty for linking/placement when lib/ has none (bring-up only)")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--schem-dir", default="schematics")
    ap.add_argument("--out", default="build/blocks")
    ap.add_argument("--report", default="reports/blocks.md")
    ap.add_argument("--sim", default="b", help="blocks to simulate after routing (comma list, '' for none)")
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--threads", type=int, default=2)
    a = ap.parse_args(argv)
    topos = [t for t in a.blocks.split(",") if t]
    if a.action == "netlists":
        write_netlists(topos)
        return 0
    if a.action == "sdc":
        try:
            write_sdcs(topos)
        except bt.SetupError as e:
            print(f"racmp.blocks: {e}", file=sys.stderr)
            return 1
        return 0
    if a.action == "probe":
        fails = probe(a.lef, a.link_lib or next(iter(lib_files(a.lib_dir).values())), a.gds_dir, a.out)
        for c, d in fails.items():
            for p, insts in d.items():
                print(f"NO ACCESS {c}/{p} (e.g. {insts[0]})")
        print(f"probe: {sum(len(d) for d in fails.values())} pins without access")
        return 1 if fails else 0
    t0 = time.time()
    if a.action == "run":
        libs = lib_files(a.lib_dir)
        if not libs and not a.link_lib:
            print(f"racmp.blocks: no Liberty in {a.lib_dir}", file=sys.stderr)
        with ThreadPoolExecutor(a.j) as ex:
            sims = set(a.sim.split(","))
            futs = {t: ex.submit(run_block, t, a.lef, libs, a.gds_dir, a.schem_dir, a.out, a.threads, a.link_lib,
                                 t in sims) for t in topos}
            for t, f in futs.items():
                r = f.result()
                print(f"block {t}: {'pass' if r['passed'] else 'FAIL'} ({r['times']['total']:.1f} s)"
                      + (f" {r['error']}" if 'error' in r else ""))
    results = load_results(a.out)
    probe_res = None
    try:
        pin_rows = pin_access_table(a.gds_dir, a.lef)
        lib = a.link_lib or next(iter(lib_files(a.lib_dir).values()), None)
        if a.action == "run" and lib:
            probe_res = probe(a.lef, lib, a.gds_dir, Path(a.out) / "probe")
            (Path(a.out) / "probe" / "result.json").write_text(json.dumps(probe_res, indent=1))
        elif (Path(a.out) / "probe" / "result.json").exists():
            probe_res = json.loads((Path(a.out) / "probe" / "result.json").read_text())
    except Exception as e:  # noqa: BLE001 - the tables are informative only
        print(f"racmp.blocks: pin access analysis skipped: {e}", file=sys.stderr)
        pin_rows = None
    total = time.time() - t0 if a.action == "run" else None
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(report_text(results, total, pin_rows, probe_res))
    print(f"wrote {a.report}")
    return 0 if results and all(results[t].get("passed") for t in topos if t in results) else 1



# ---------------------------------------------------------------------------------------------
# Post-route simulation of a routed block (C-extracted merged GDS)
# ---------------------------------------------------------------------------------------------
# cycle (ns) per supply: the pulse generator's reset + window scale ~100x from 1.8 V to 0.5 V.
# CLK is high for T/2 and must stay high until DC falls (the Liberty's CLK -> DC fall, the
# pulse generator model's T_DC_FALL; reset + window at tt 1.8 V: 1.5 + 1.2 ns, more
# with the five DOR4s on DC): 5 ns cut the window short and COMP stopped at ~60 % VDD; the
# STA arrival at COMP is 5.7 ns after CLK at tt 1.8 V, so 10 ns.
SIM_PERIOD_NS = {1.8: 10.0, 0.5: 500.0}


def sim_vectors():
    """Equal vectors and every one-bit difference, interleaved so each difference follows an
    equal pair (a held COMP = 1 would show at the next equal vector)."""
    bases = (0x0000, 0xFFFF, 0x5A5A, 0xA5A5)
    vec = []
    for i in range(BITS):
        base = bases[i % len(bases)]
        vec.append((base, base))
        vec.append((base, base ^ (1 << i)))
    vec.append((0x1234, 0x1234))
    return vec


def sim_deck(design, netlist, ports, vdd, corner, period_ns, clocked, vectors):
    """ngspice deck: inputs change at k*T (CLK rises at k*T + T/4, falls at k*T + 3T/4), COMP is
    sampled at k*T + 0.95 T."""
    T = period_ns * 1e-9
    tr = T / 100
    lines = [f"* {design} post-route bench, {corner} {vdd} V", f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" {corner}',
             f'.include "{netlist}"', f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0"]
    nodes = {p: p for p in ports}
    for bit in range(BITS):
        for name, k in (("A", 0), ("B", 1)):
            pts = []
            prev = None
            for j, v in enumerate(vectors):
                lvl = vdd if (v[k] >> bit) & 1 else 0.0
                t = j * T
                if prev is None:
                    pts.append((0.0, lvl))
                elif lvl != prev:
                    pts += [(t, prev), (t + tr, lvl)]
                prev = lvl
            pwl = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
            lines.append(f"V{name}{bit} {name}[{bit}] 0 PWL({pwl})")
    if clocked:
        lines.append(f"VCLK CLK 0 PULSE(0 {vdd} {T / 4:.6e} {tr:.6e} {tr:.6e} {T / 2 - tr:.6e} {T:.6e})")
    lines.append("CLOAD COMP 0 5f")
    lines.append(f"X1 {' '.join(nodes[p] for p in ports)} {design}")
    tstop = len(vectors) * T
    lines += [".option method=gear", f".tran {T / 400:.4e} {tstop:.6e}", ".control", "set noaskquit", "run"]
    for j in range(len(vectors)):
        lines.append(f"meas tran c{j} FIND v(COMP) AT={j * T + 0.95 * T:.6e}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def extract_c(gds, design, workdir):
    """Flat Magic extraction with every parasitic capacitance (cthresh 0), top as a subcircuit."""
    from .verify import extract
    from .verify.drc import ToolError, run_magic
    workdir = Path(workdir).resolve()
    out = workdir / f"{design}.c.spice"
    out.unlink(missing_ok=True)
    script = "\n".join([
        f"gds read {Path(gds).resolve()}", f"load {design}", "select top cell", "flatten racmp_flat",
        "load racmp_flat", f"cellname delete {design}", f"cellname rename racmp_flat {design}", f"load {design}",
        "file mkdir c", "cd c", "extract do all", "extract all", "ext2spice default", "ext2spice cthresh 0",
        "ext2spice rthresh 0", "ext2spice subcircuit top on", f"ext2spice -o {out}"])
    run_magic(script, workdir / "magic", "extract_c")
    if not out.exists() or f".subckt {design}" not in out.read_text():
        raise ToolError(f"magic C extraction of {design} wrote no subcircuit; see {workdir}/magic/extract_c.log")
    # ext2spice marks capacitors on nodes with no DC path as "**FLOATING", which ngspice reads as
    # an unknown parameter: drop the marker (the capacitor stays)
    out.write_text(re.sub(r"\s*\*\*FLOATING", "", out.read_text(), flags=re.I))
    # Magic's element order varies from run to run: one canonical order (verify.extract)
    return extract.canonicalize(out)


def simulate_block(topo, wd, vdds=(1.8, 0.5), corner="tt", netlist=None):
    """Run the bench at each supply on the C-extracted block; returns {vdd: result}."""
    wd = Path(wd).resolve()
    design = design_name(topo)
    clocked = BLOCKS[topo]().clocked
    if netlist is None:
        netlist = extract_c(wd / f"{design}.gds", design, wd / "sim")
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    sub = re.search(rf"^\.subckt {re.escape(design)} (.*)$", text, re.M)
    ports = sub.group(1).split()
    vectors = sim_vectors()
    results = {}

    def one(vdd):
        period = SIM_PERIOD_NS[vdd]
        deck = wd / "sim" / f"bench_{corner}_{vdd:g}.spice"
        deck.write_text(sim_deck(design, netlist, ports, vdd, corner, period, clocked, vectors))
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                           timeout=3600, stdin=subprocess.DEVNULL)
        log = p.stdout + p.stderr
        (deck.parent / f"bench_{corner}_{vdd:g}.log").write_text(log)
        got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^c(\d+)\s*=\s*(\S+)", log, re.M)}
        rows, ok = [], len(got) == len(vectors)
        for j, (a, b) in enumerate(vectors):
            v = got.get(j)
            want = int(a != b)
            bit = None if v is None else 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else "x"
            ok &= bit == want
            rows.append({"A": f"{a:04x}", "B": f"{b:04x}", "want": want,
                         "v": v, "got": bit})
        return vdd, {"ok": ok, "period_ns": period, "vectors": rows, "seconds": round(time.time() - t0, 1),
                     "fails": [r for r in rows if r["got"] != r["want"]]}

    with ThreadPoolExecutor(len(vdds)) as ex:
        for vdd, r in ex.map(one, vdds):
            results[str(vdd)] = r
    return results


if __name__ == "__main__":
    sys.exit(main())
