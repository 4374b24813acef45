"""netgen LVS of an extracted netlist against the schematic, with a strict verdict."""
import subprocess
from pathlib import Path

from .drc import ToolError, tech

PASS = "Circuits match uniquely."
FAIL_STRINGS = ("Property errors were found", "failed pin matching", "Netlists do not match",
                "port errors", "has no elements")


def verdict(report_text):
    """(ok, reason) from a netgen report: pass only on a clean unique match."""
    if "Final result:" not in report_text:
        return False, "netgen report has no final result"
    final = " ".join(report_text.rsplit("Final result:", 1)[1].split())
    for bad in FAIL_STRINGS:
        if bad in report_text:
            return False, f"{bad} (final: {final[:120]})"
    if not final.startswith(PASS):
        return False, f"final result: {final[:120]}"
    return True, PASS


def netgen_lvs(layout_spice, schematic, cell, workdir, timeout=600):
    """LVS `cell` of layout_spice vs schematic. Returns (ok, reason)."""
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
    return ok, reason if ok else f"{reason}; see {report}"
