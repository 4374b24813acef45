"""Netlists of the study bench.

Comparators a, b, c, d are the ones of racmp.char.comparator (`build_variant_netlist`: the cell
subckts and a top subckt instancing them by port name); the kit row is the same static topology
(`comparator_subckt` of topology a) over sky130_fd_sc_hd__xor2_1 x 4 and sky130_fd_sc_hd__or4_1,
whose SPICE is read from $PDK_ROOT at run time (racmp.char.bench.kit_netlists), never copied.

Extracted cell netlists are looked up in NETLIST_DIRS in order (build/ext first; the Schmitt
cells of topology d may still live only in the Schmitt engineer's build/st/ext or
build/st/all_ext).  A comparator whose cells are found nowhere is 'not run', never faked.

In the bench every comparator input is driven from an ideal PWL source through its own
racmp__buf_1 (40 buffers: one per input per comparator), the pulse generators' CLK comes from an
ideal source.  Each comparator has its own supply ammeter (Vi_<lab>); the pulse generator of b and
c is on a second one (Vpg_<lab>) so that energy is reported with and without it; the buffers are
on the bare supply (not counted).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..char.bench import kit_netlists
from ..char.comparator import (A_NODES, B_NODES, TOPOLOGIES, Variant, build_variant_netlist,
                               cells_for, comparator_subckt, dynamic_node)
from ..char.functional import DEFAULT_LOAD_CAP, read_subckt

ROOT = Path(__file__).resolve().parents[3]
NETLIST_DIRS = (ROOT / "build/ext", ROOT / "build/st/ext", ROOT / "build/st/all_ext")
KIT_XOR, KIT_OR4 = "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__or4_1"
DRIVER = "racmp__buf_1"
# Integration options of every study deck.  Measured (tt 0.5 V, the pulse generator's window):
# ngspice's defaults (trapezoidal, trtol 7, reltol 1e-3) at a max step of T/50 gave 109 ns
# against 87.7 ns converged (T/10000) and trapezoidal ringing; gear with trtol=1 reltol=1e-4
# gives 87.8 ns at T/50 with twice the time points.
SPICE_OPTIONS = "nomod method=gear trtol=1 reltol=1e-4"
LABELS = ("a", "b", "c", "d", "kit")
SIGS = ["a3", "a2", "a1", "a0", "b3", "b2", "b1", "b0"]      # port order A3..A0 B3..B0
SHARED_SIGS = [s for s in SIGS if s != "a1"]


def find_netlist(cell: str, dirs=NETLIST_DIRS, kind: str = "c") -> Path | None:
    for d in dirs:
        p = Path(d) / f"{cell}.{kind}.spice"
        if p.exists():
            return p
    return None


@dataclass
class Comparator:
    label: str
    topo: str                # a, b, c, d (kit: a, the same static function)
    subckt: str              # top subckt name
    text: str                # cell subckts + top subckt
    files: dict              # role -> netlist file (or kit SPICE path)
    cells: dict              # role -> cell name
    dynamic: bool


def _separate_pgen_supply(text: str, top: str) -> str:
    """Top subckt gets a last port VPG; the pulse generator instance is powered from it."""
    out = []
    inside = False
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt" and f[1] == top:
            inside = True
            ln = ln + " VPG"
        elif inside and f and f[0].lower() == "xpgen":
            f = [("VPG" if x in ("VPWR", "VPB") else x) for x in f[:-1]] + [f[-1]]
            ln = " ".join(f)
        elif inside and f and f[0].lower() == ".ends":
            inside = False
        out.append(ln)
    if "VPG" not in text and not any(ln.lower().startswith("xpgen") for ln in text.splitlines()):
        raise RuntimeError(f"{top}: no pulse generator instance found")
    return "\n".join(out) + "\n"


def add_node_cap(netlist: Path, cell: str, cap: float, out: Path) -> Path:
    """Copy of a DOR4 netlist with `cap` (F) added from node N to VGND (a slower detector)."""
    n = dynamic_node(netlist, cell)
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines, inside, done = [], False, False
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            inside = True
        if inside and f and f[0].lower() == ".ends":
            lines.append(f"Cracmp_study_extra {n} VGND {cap:g}")
            inside, done = False, True
        lines.append(ln)
    if not done:
        raise RuntimeError(f"{cell}: no .subckt in {netlist}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def our_comparator(lab: str, overrides: dict | None = None, dirs=NETLIST_DIRS,
                   topo: str | None = None) -> Comparator | str:
    """The comparator of topology `topo` (default: `lab`) labelled `lab`, or a string saying
    why it cannot be built.  `overrides`: cell -> netlist file replacing the found one."""
    topo = topo or lab
    cells = cells_for(topo, 1)
    ov = {}
    for role, cell in cells.items():
        if overrides and cell in overrides:
            ov[cell] = Path(overrides[cell])
            continue
        p = find_netlist(cell, dirs)
        if p is None:
            return (f"not run: {cell}.c.spice found in none of "
                    f"{', '.join(str(Path(d).relative_to(ROOT)) if str(d).startswith(str(ROOT)) else str(d) for d in dirs)}")
        ov[cell] = p
    # every cell through `overrides`, so that netlists may come from different folders
    v = Variant(lab, topo, 1, ov)
    text, top, files = build_variant_netlist(v, dirs[0], "c")
    if TOPOLOGIES[topo]["dynamic"]:
        text = _separate_pgen_supply(text, top)
    return Comparator(lab, topo, top, text, files, cells, TOPOLOGIES[topo]["dynamic"])


def kit_comparator() -> Comparator:
    blocks = kit_netlists([KIT_XOR, KIT_OR4])
    ports = {"xor": blocks[KIT_XOR][0], "acc": blocks[KIT_OR4][0]}
    names = {"xor": KIT_XOR, "acc": KIT_OR4}
    top = "racmp_study_kit_cmp4"
    from ..char.bench import KIT_SPICE, pdk_root
    text = blocks[KIT_XOR][1] + blocks[KIT_OR4][1] + comparator_subckt("a", ports, names, top)
    src = str(Path(pdk_root()) / KIT_SPICE)
    return Comparator("kit", "a", top, text, {"xor": src, "acc": src}, dict(names), False)


def _dedupe(text: str) -> str:
    out, seen, skip = [], set(), False
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            name = ln.split()[1]
            skip = name in seen
            seen.add(name)
        if not skip:
            out.append(ln)
        if low.startswith(".ends"):
            skip = False
    return "\n".join(out) + "\n"


def comparator_set(labels=LABELS, overrides: dict | None = None) -> tuple[dict, dict]:
    """({label: Comparator}, {label: reason not run})."""
    comps, skipped = {}, {}
    for lab in labels:
        c = kit_comparator() if lab == "kit" else our_comparator(lab, (overrides or {}).get(lab))
        if isinstance(c, str):
            skipped[lab] = c
        else:
            comps[lab] = c
    return comps, skipped


def bench_deck(comps: dict[str, Comparator], corner: str, temp: float, pdk: str,
               load_cap: float = DEFAULT_LOAD_CAP) -> str:
    """The study bench: every comparator of `comps` with its drivers, one netlist."""
    lib = f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
    bf = find_netlist(DRIVER)
    if bf is None:
        raise RuntimeError(f"{DRIVER}.c.spice not found (run `make signoff`)")
    bports, btext = read_subckt(bf, DRIVER)
    d = [f"* racmp study bench, corner {corner}", f".lib \"{lib}\" {corner}", f".temp {temp:g}",
         f".option {SPICE_OPTIONS}", "VDD vdd 0 dc 1.8", "Vclk clk 0 pwl(0 0 1 0)"]
    d.append(_dedupe(btext + "".join(c.text for c in comps.values())))
    for s in SHARED_SIGS:
        d.append(f"V{s} src_{s} 0 pwl(0 0 1 0)")
    pmap = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    for lab, c in comps.items():
        d.append(f"Va1_{lab} src_a1_{lab} 0 pwl(0 0 1 0)")
        d.append(f"Vi_{lab} vdd vddc_{lab} dc 0")
        for s in SIGS:
            src = f"src_a1_{lab}" if s == "a1" else f"src_{s}"
            nodes = [pmap.get(p) or {"A": src, "X": f"p_{lab}_{s}"}.get(p) for p in bports]
            if None in nodes:
                raise RuntimeError(f"{DRIVER}: unexpected ports {bports}")
            d.append(f"Xbuf_{lab}_{s} {' '.join(nodes)} {DRIVER}")
        nodes = [f"p_{lab}_{s}" for s in SIGS] + (["clk"] if c.dynamic else []) + \
            ["0", "0", f"vddc_{lab}", f"vddc_{lab}", f"comp_{lab}"]
        if c.dynamic:
            d.append(f"Vpg_{lab} vdd vddp_{lab} dc 0")
            nodes.append(f"vddp_{lab}")
        d.append(f"Xcmp_{lab} {' '.join(nodes)} {c.subckt}")
        d.append(f"Cload_{lab} comp_{lab} 0 {load_cap:g}")
    d.append(".end")
    return "\n".join(d) + "\n"


assert A_NODES == ["A3", "A2", "A1", "A0"] and B_NODES == ["B3", "B2", "B1", "B0"]
