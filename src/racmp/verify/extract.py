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
testbench (the same order once LVS has passed). Magic writes the parasitic capacitors in an order
that changes from run to run (the same set), before this change as after.
"""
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
    return outs


def device_count(netlist):
    """Number of X/M device lines in an extracted netlist."""
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] and line[0] in "XxMm")
