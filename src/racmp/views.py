"""Text views written from the sizing table and the cell registry, never from layout:
schematics/<cell>.spice (the LVS reference) and verilog/<cell>.v (the behavioural model)."""
from .cells import CellSpec


def schematic_text(spec: CellSpec, devs):
    """A .subckt with one X instance per finger (Magic extracts each finger as its own device)."""
    lines = [f"* {spec.name}: written by racmp.views from sizing/devices.csv (topology and sizes);",
             "* fingers are listed one by one, each w = W/nf.",
             f".subckt {spec.name} {' '.join(spec.pins)}"]
    for d in devs:
        for k in range(d.nf):
            suffix = f"_{k}" if d.nf > 1 else ""
            lines.append(f"X{d.name}{suffix} {d.d} {d.g} {d.s} {d.body} {d.model} w={d.finger_w:g} l={d.l:g}")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog_text(spec: CellSpec):
    ports = list(spec.outputs) + list(spec.inputs)
    lines = [f"// {spec.name}: behavioural model written by racmp.views from the cell registry.",
             "`timescale 1ns / 1ps", "`default_nettype none", "",
             f"module {spec.name} ("]
    power = ", ".join(spec.power) + ("," if ports else "")
    lines += ["`ifdef USE_POWER_PINS", f"    {power}", "`endif"]
    if ports:
        lines.append("    " + ", ".join(ports))
    lines.append(");")
    lines += [f"    output {p};" for p in spec.outputs]
    lines += [f"    input  {p};" for p in spec.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout  {p};" for p in spec.power] + ["`endif"]
    if spec.body:
        lines += [f"    {ln}" if ln else "" for ln in spec.body]
    else:
        lines += [f"    assign {o} = {spec.function[o]};" for o in spec.outputs]
    lines += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(lines)
