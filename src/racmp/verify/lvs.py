"""netgen LVS of an extracted netlist against the schematic, with a strict verdict, and the
schematic's port order against the layout's.

netgen pairs a cell's pins by name, so it never compares the order of the .subckt line (a
schematic with two ports exchanged still "matches uniquely"). That order is the cell's positional
interface (a SPICE instance connects by position), so netgen_lvs also compares it with the port
order of the extracted netlist, which Magic takes from the layout (the order of the GDS pin
labels, extract.py) when the schematic has not been read: port_order().
"""
import subprocess
from pathlib import Path

from .drc import ToolError, tech

PASS = "Circuits match uniquely."
# any of these anywhere in the report fails it: property (size) errors, a net or device mismatch,
# and every form of pin/port error netgen prints (a pin on one side only, a renamed pin, pin
# lists "altered to match", a top cell that failed pin matching)
FAIL_STRINGS = ("Property errors were found", "failed pin matching", "Netlists do not match",
                "port errors", "has no elements", "(no matching pin)", "(no pin, node is",
                "**Mismatch**", "altered to match")


def verdict(report_text):
    """(ok, reason) from a netgen report: pass only on a clean unique match with every cell's
    pin lists equivalent."""
    if "Final result:" not in report_text:
        return False, "netgen report has no final result"
    final = " ".join(report_text.rsplit("Final result:", 1)[1].split())
    for bad in FAIL_STRINGS:
        if bad in report_text:
            return False, f"{bad} (final: {final[:120]})"
    for line in report_text.splitlines():
        if line.startswith("Cell pin lists") and line.strip() != "Cell pin lists are equivalent.":
            return False, f"{line.strip()[:120]} (final: {final[:120]})"
    if not final.startswith(PASS):
        return False, f"final result: {final[:120]}"
    return True, PASS


def subckt_ports(netlist, cell):
    """The ports of `.subckt <cell>` in a SPICE file, in order (continuation lines '+' joined).
    Raises ToolError naming the file when it cannot be read, is not text or has no such line."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ToolError(f"{cell}: cannot read {path}: {e}") from None
    lines = text.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            words = f[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = [w for w in words if "=" not in w]      # parameters (name=value) are no ports
            if not any(ln.split()[:1] and ln.split()[0].lower() == ".ends" for ln in lines[i + 1:]):
                raise ToolError(f"{cell}: {path} has no .ends after its .subckt {cell} line")
            return ports
    raise ToolError(f"{cell}: {path} has no '.subckt {cell}' line")


def port_order(layout_netlist, schematic, cell):
    """(ok, reason): the schematic's .subckt port list against the extracted one, position by
    position. The extracted list must come from the layout alone (extract.py: the lvs netlist is
    written before `readspice`)."""
    lay = subckt_ports(layout_netlist, cell)
    sch = subckt_ports(schematic, cell)
    if lay == sch:
        return True, f"port order {' '.join(sch)}"
    diff = [f"{k + 1}: {s} vs {l}" for k, (s, l) in enumerate(zip(sch, lay)) if s != l]
    parts = [f"position {'; '.join(diff)}"] if diff else []
    if len(sch) != len(lay):
        parts.append(f"{len(sch)} ports in the schematic, {len(lay)} in the layout")
    for side, ports in (("schematic", sch), ("layout", lay)):
        twice = sorted({p for p in ports if ports.count(p) > 1})
        if twice:
            parts.append(f"listed more than once in the {side}: {' '.join(twice)}")
    for side, a, b in (("schematic", sch, lay), ("layout", lay, sch)):
        only = [p for p in a if p not in b]
        if only:
            parts.append(f"only in the {side}: {' '.join(only)}")
    return False, (f"{cell}: port order of the schematic ({schematic}) differs from the layout's "
                   f"(pin labels, extracted {layout_netlist}): schematic {' '.join(sch)}; layout "
                   f"{' '.join(lay)}; {'; '.join(parts)}")


def netgen_lvs(layout_spice, schematic, cell, workdir, timeout=600):
    """LVS `cell` of layout_spice (extracted in the layout's port order) vs schematic: netgen and
    the port order (port_order). Returns (ok, reason); a port-order mismatch fails even when
    netgen matches. Raises ToolError naming the file when a netlist is missing or has no
    .subckt line for the cell."""
    ports_ok, ports_reason = port_order(layout_spice, schematic, cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lvs.txt"
    report.unlink(missing_ok=True)
    p = subprocess.run(
        ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
         f"{Path(schematic).resolve()} {cell}", str(tech() / "netgen/sky130A_setup.tcl"), str(report.resolve())],
        cwd=workdir, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (workdir / f"{cell}.netgen.log").write_text(p.stdout + p.stderr)
    if not report.exists():
        raise ToolError(f"netgen wrote no report for {cell}; see {workdir}/{cell}.netgen.log")
    ok, reason = verdict(report.read_text())
    if not ok:
        reason = f"{reason}; see {report}"
    if not ports_ok:
        return False, ports_reason + ("" if ok else f"; netgen: {reason}")
    return ok, reason
