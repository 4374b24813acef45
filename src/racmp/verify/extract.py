"""Magic extraction of one cell into build/ext/<cell>.{lvs,c,rc}.spice.

lvs: devices only (for netgen). c: plus all parasitic capacitances (cthresh 0).
rc: plus extresist resistor networks. Magic 8.3.629 moves coupling caps to the
substrate in extresist and keeps the originals too (magic issue #550), so the rc
netlist over-counts capacitance to VNB; use `c` where capacitance matters.
The design is flattened first (extresist is unreliable on hierarchy).

Port order. Magic numbers a layout's ports in the order it reads their GDS labels (our generator
writes them in the registry's order, template.order_pin_labels). The `lvs` netlist is extracted
before the schematic is read, so its .subckt line is the layout's own port order, which the LVS
compares with the schematic's (lvs.port_order); `readspice` of a schematic copies that
schematic's order, so it would hide a swapped port. The `c` and `rc` netlists are extracted
after `readspice`, in schematic order, so that the subckt can replace the schematic in a
testbench (the same order once LVS has passed).

Magic writes the same devices, resistors and capacitors in an order that varies from one run
to the next (two extractions of one GDS in two clones listed the capacitors differently), and
ngspice's results follow the element order in their last digits: every netlist is rewritten in
a canonical order (`canonical_netlist`), so that two extractions of the same GDS give identical
files and the simulations on them identical numbers.
"""
import re
from pathlib import Path

from .drc import ToolError, run_magic

KINDS = ("lvs", "c", "rc")

_STEPS = {
    "lvs": "extract do local\nextract no all\nextract all\next2spice lvs",
    "c": "extract do all\nextract all\next2spice default\next2spice cthresh 0\next2spice rthresh 0",
    "rc": ("extract do all\nextract do resistance\nextract all\next2sim labels on\next2sim\n"
           "extresist tolerance 10\nextresist all\next2spice default\next2spice extresist on\n"
           "ext2spice cthresh 0"),
}


def extract(gds, cell, schematic=None, out_dir="build/ext", workdir=None, kinds=KINDS):
    """Extract `cell` from `gds`; returns {kind: path of <out_dir>/<cell>.<kind>.spice}.
    `lvs` is written before the schematic is read (the layout's port order), `c` and `rc` after
    `readspice` of it, when one is given (the schematic's order)."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir or out_dir / "work" / cell).resolve()
    lines = [f"gds read {Path(gds).resolve()}", f"load {cell}", "select top cell",
             "flatten racmp_flat", "load racmp_flat", f"cellname delete {cell}",
             f"cellname rename racmp_flat {cell}", f"load {cell}"]
    outs = {}
    # lvs first (the c and rc steps also build on `ext2spice lvs`'s settings, as they always did)
    for kind in sorted(kinds, key=KINDS.index):
        if kind != "lvs" and schematic and f"readspice {Path(schematic).resolve()}" not in lines:
            lines.append(f"readspice {Path(schematic).resolve()}")
        outs[kind] = out_dir / f"{cell}.{kind}.spice"
        outs[kind].unlink(missing_ok=True)
        lines += [f"file mkdir {kind}", f"cd {kind}", _STEPS[kind],
                  f"ext2spice -o {outs[kind]}", "cd .."]
    run_magic("\n".join(lines), workdir, "extract")
    for kind, path in outs.items():
        if not path.exists() or f".subckt {cell}" not in path.read_text():
            raise ToolError(f"magic extraction ({kind}) of {cell} wrote no netlist; see {workdir}/extract.log")
        canonicalize(path)
    return outs


def _natural(s: str) -> tuple:
    """Sort key: digit runs compared as numbers (a_9 before a_10), the rest as text."""
    return tuple((1, int(x), "") if x.isdigit() else (0, 0, x) for x in re.split(r"(\d+)", s) if x)


# written first, in this order; any other element letter follows in alphabetical order
_ORDER = ("X", "M", "R", "C")
# two-terminal elements whose terminals are interchangeable: written in sorted order
_SYMMETRIC = ("R", "C")


def canonical_netlist(text: str, where: str = "netlist") -> str:
    """The same flat netlist with its elements in one canonical order.

    Lines outside `.subckt ... .ends` stay as they are.  Inside, continuation lines are joined,
    comment and blank lines dropped, elements grouped by their letter (X, M, R, C, then any other
    in alphabetical order) and sorted within a group by their terminals, model and values
    (numbers inside names compared as numbers); a resistor's or capacitor's two terminals are
    written in sorted order; the elements are renumbered in that order (X0, X1, ..., R0, ...,
    C0, ...), as Magic numbers them.  A line inside the subcircuit that is no element (a dot
    card, or an element without terminals) is an error naming it, never passed through in an
    order that may vary.
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    out, groups, inside = [], None, False
    for n, ln in enumerate(lines, 1):
        f = ln.split()
        low = f[0].lower() if f else ""
        if low == ".subckt":
            if inside:
                raise ValueError(f"{where} line {n}: .subckt inside .subckt")
            inside, groups = True, {}
            out.append(ln)
            continue
        if not inside:
            out.append(ln)
            continue
        if low == ".ends":
            for kind in list(_ORDER) + sorted(set(groups) - set(_ORDER)):
                rows = []
                for g in groups.get(kind, []):
                    rest = g[1:]
                    if kind in _SYMMETRIC:
                        rest = sorted(rest[:2], key=_natural) + rest[2:]
                    rows.append(rest)
                rows.sort(key=lambda r: [_natural(x) for x in r])
                out += [f"{kind}{i} {' '.join(r)}" for i, r in enumerate(rows)]
            out.append(ln)
            inside = False
            continue
        if not f or f[0].startswith("*"):
            continue                       # blank or comment lines inside carry nothing
        kind = f[0][0].upper()
        if not kind.isalpha() or len(f) < 3 or (kind in _SYMMETRIC and len(f) < 4):
            raise ValueError(f"{where} line {n}: not an element line the canonical order can "
                             f"place: {ln.strip()!r}")
        groups.setdefault(kind, []).append(f)
    if inside:
        raise ValueError(f"{where}: .subckt without .ends")
    return "\n".join(out)


def canonicalize(path) -> Path:
    """Rewrite the netlist file `path` in canonical order (see `canonical_netlist`)."""
    path = Path(path)
    try:
        new = canonical_netlist(path.read_text(), str(path))
    except ValueError as e:
        raise ToolError(f"extracted netlist cannot be put in canonical order: {e}") from None
    path.write_text(new)
    return path


def device_count(netlist):
    """Number of X/M device lines in an extracted netlist."""
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] and line[0] in "XxMm")
