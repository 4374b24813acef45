"""Magic extraction of one cell into build/ext/<cell>.{lvs,c,rc}.spice.

lvs: devices only (for netgen). c: plus all parasitic capacitances (cthresh 0).
rc: plus extresist resistor networks. Magic 8.3.629 moves coupling caps to the
substrate in extresist and keeps the originals too (magic issue #550), so the rc
netlist over-counts capacitance to VNB; use `c` where capacitance matters.
The design is flattened first (extresist is unreliable on hierarchy), and the
ports are put in schematic order with readspice so the subckt can replace the
schematic in a testbench.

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
    """Extract `cell` from `gds`; returns {kind: path of <out_dir>/<cell>.<kind>.spice}."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir or out_dir / "work" / cell).resolve()
    lines = [f"gds read {Path(gds).resolve()}", f"load {cell}", "select top cell",
             "flatten racmp_flat", "load racmp_flat", f"cellname delete {cell}",
             f"cellname rename racmp_flat {cell}", f"load {cell}"]
    if schematic:
        lines.append(f"readspice {Path(schematic).resolve()}")
    outs = {}
    for kind in kinds:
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


# element letter -> (terminal count, terminals interchangeable); groups are written in this order
_ELEMENTS = {"X": (None, False), "M": (4, False), "R": (2, True), "C": (2, True)}


def canonical_netlist(text: str, where: str = "netlist") -> str:
    """The same flat netlist with its elements in one canonical order.

    Lines outside `.subckt ... .ends` stay as they are.  Inside, continuation lines are joined,
    elements are grouped by kind (X, M, R, C, in that order) and sorted within a group by their
    terminals, model and values (numbers inside names compared as numbers); a resistor's or
    capacitor's two terminals are written in sorted order; the elements are renumbered in that
    order (X0, X1, ..., R0, ..., C0, ...), as Magic numbers them.  Any other line inside the
    subcircuit is an error naming it (never passed through in an order that may vary).
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    out, groups, inside = [], None, False
    for n, ln in enumerate(lines, 1):
        f = ln.split()
        low = f[0].lower() if f else ""
        if low == ".subckt":
            if inside:
                raise ValueError(f"{where} line {n}: .subckt inside .subckt")
            inside, groups = True, {k: [] for k in _ELEMENTS}
            out.append(ln)
            continue
        if not inside:
            out.append(ln)
            continue
        if low == ".ends":
            for kind, (nterm, symmetric) in _ELEMENTS.items():
                rows = []
                for g in groups[kind]:
                    rest = g[1:]
                    if symmetric:
                        rest = sorted(rest[:nterm], key=_natural) + rest[nterm:]
                    rows.append(rest)
                rows.sort(key=lambda r: [_natural(x) for x in r])
                out += [f"{kind}{i} {' '.join(r)}" for i, r in enumerate(rows)]
            out.append(ln)
            inside = False
            continue
        if not f or f[0].startswith("*"):
            continue                       # blank or comment lines inside carry nothing
        kind = f[0][0].upper()
        if kind not in _ELEMENTS:
            raise ValueError(f"{where} line {n}: element {f[0]!r} of a kind the canonical order "
                             f"does not know ({', '.join(_ELEMENTS)}): {ln.strip()!r}")
        nterm = _ELEMENTS[kind][0]
        if len(f) < 1 + (nterm or 1) + 1:
            raise ValueError(f"{where} line {n}: element {f[0]!r} has too few fields: {ln.strip()!r}")
        groups[kind].append(f)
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
