"""Text views written from the sizing table and the cell registry, never from layout:
schematics/<cell>.spice (the LVS reference) and verilog/<cell>.v (the behavioural model).

A cell whose registry entry names `delays` (the pulse generators) gets its delay parameters
from the committed Liberty files, lib/racmp__<corner>.lib, one set per file: each parameter is
its Liberty arc at the table centre (grid index racmp.char.grid.CENTRE of index_1, the input
slew, and index_2, the output load), written inside `ifdef RACMP_CORNER_<corner>; no define
selects DEFAULT_CORNER.  Nothing else in verilog/ reads a Liberty file."""
import re
from pathlib import Path

from .cells import CellSpec

DEFAULT_CORNER = "tt_025C_1v80"
LIB_GLOB = "racmp__*.lib"
_LIBS: dict = {}        # (path, mtime_ns, size) -> parsed library


class ViewError(ValueError):
    """A view that cannot be written (cell, file and reason in the message)."""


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


def liberty_files(lib_dir) -> dict:
    """corner -> path of every lib_dir/racmp__<corner>.lib (sorted by corner)."""
    lib_dir = Path(lib_dir)
    files = sorted(lib_dir.glob(LIB_GLOB))
    out = {}
    for f in files:
        corner = f.name[len("racmp__"):-len(".lib")]
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise ViewError(f"{f}: corner name {corner!r} is not a Verilog macro suffix")
        out[corner] = f
    return out


def _library(path: Path):
    from .char.libparse import read_liberty
    st = path.stat()
    key = (str(path.resolve()), st.st_mtime_ns, st.st_size)
    if key not in _LIBS:
        try:
            _LIBS[key] = read_liberty(path)
        except (ValueError, IndexError, KeyError) as e:
            raise ViewError(f"{path}: not a readable Liberty file ({e})") from None
    return _LIBS[key]


def arc_at_centre(lib, path, cell: str, related: str, pin: str, table: str):
    """(value, slew, load) of `table` of the arc related -> pin of `cell` at the table centre."""
    from .char.grid import CENTRE
    from .char.libparse import Table
    where = f"{path}: cell {cell}, arc {related} -> {pin}, {table}"
    try:
        c = lib.find("cell", cell)
    except KeyError:
        raise ViewError(f"{path}: no cell {cell} (its Verilog delays are read from it)") from None
    try:
        p = c.find("pin", pin)
    except KeyError:
        raise ViewError(f"{where}: no pin {pin}") from None
    groups = [t for t in p.groups("timing") if t.attr("related_pin") == related
              and not t.attr("when")]
    if len(groups) != 1:
        raise ViewError(f"{where}: {len(groups)} timing groups without `when`, expected 1")
    tabs = [g for g in groups[0].children if g.kind == table]
    if len(tabs) != 1:
        raise ViewError(f"{where}: {len(tabs)} {table} tables, expected 1")
    try:
        t = Table.from_group(tabs[0])
    except (ValueError, KeyError, IndexError) as e:
        raise ViewError(f"{where}: unreadable table ({e})") from None
    i, j = CENTRE
    if t.values.ndim != 2 or t.values.shape != (len(t.index_1), len(t.index_2)):
        raise ViewError(f"{where}: values are not {len(t.index_1)} x {len(t.index_2)}")
    if len(t.index_1) <= i or len(t.index_2) <= j:
        raise ViewError(f"{where}: the table ({len(t.index_1)} x {len(t.index_2)}) does not "
                        f"reach the grid centre (index {i}, {j})")
    v = float(t.values[i, j])
    if not (v > 0 and v < float("inf")):
        raise ViewError(f"{where}: {v} ns at the table centre is no transport delay")
    return v, float(t.index_1[i]), float(t.index_2[j])


def delay_sets(spec: CellSpec, lib_dir) -> dict:
    """corner -> [(parameter, value ns, slew ns, load pF)] for every Liberty file of lib_dir."""
    libs = liberty_files(lib_dir)
    if not libs:
        raise ViewError(f"{spec.name}: no Liberty file {LIB_GLOB} in {lib_dir} (its Verilog "
                        "delays are read from lib/; `make lib` writes it)")
    if DEFAULT_CORNER not in libs:
        raise ViewError(f"{spec.name}: no {lib_dir}/racmp__{DEFAULT_CORNER}.lib, the model's "
                        "default corner")
    out = {}
    for corner, path in libs.items():
        lib = _library(path)
        rows = []
        for param, related, pin, table, _what in spec.delays:
            rows.append((param,) + arc_at_centre(lib, path, spec.name, related, pin, table))
        # the registry lists the edges in the order they happen: the model needs that order
        for a, b in zip(rows, rows[1:]):
            if not a[1] < b[1]:
                raise ViewError(f"{path}: cell {spec.name}: {a[0]} = {a[1]!r} ns is not before "
                                f"{b[0]} = {b[1]!r} ns (the model's edges come in the order "
                                f"{', '.join(r[0] for r in rows)})")
        out[corner] = rows
    return out


def delay_lines(spec: CellSpec, lib_dir) -> list:
    """Verilog lines declaring the delay parameters of `spec`, one set per corner."""
    sets = delay_sets(spec, lib_dir)
    corners = list(sets)
    w = max(len(p[0]) for p in spec.delays)
    from .char.grid import CENTRE
    lines = [
        "// Delays (ns), each one Liberty arc of this cell (all related to the rising CLK edge),",
        f"// its value at the table centre: grid index {CENTRE[0]} of index_1 (input slew) and "
        f"{CENTRE[1]} of index_2",
        "// (output load), stated per corner.  Written by racmp.views",
        f"// (`make verilog`) from {lib_dir}/racmp__<corner>.lib; `define RACMP_CORNER_<corner> "
        "selects",
        f"// a corner (at most one); with none the model is {DEFAULT_CORNER}.  Corners:",
        "//   " + ", ".join(corners) + ".",
    ]
    for param, related, pin, table, what in spec.delays:
        edge = {"cell_rise": "rise", "cell_fall": "fall"}.get(table, table)
        lines.append(f"//   {param:<{w}}  {related} rise -> {pin} {edge} ({pin} {table}): {what}")
    lines.append("// The model's output edges come these delays after the rising CLK edge (to the "
                 "1 ps of its")
    lines.append("// `timescale).  A Liberty file is one point of the table: for another load or "
                 "slew override")
    lines.append("// the parameters per instance, or use the Liberty (STA) for timing.")

    def params(corner):
        rows = sets[corner]
        points = {(s, c) for _p, _v, s, c in rows}
        pins = sorted({pin for _p, _r, pin, _t, _w in spec.delays})
        if len(points) == 1:
            (s, c), = points
            out = [f"// {lib_dir}/racmp__{corner}.lib: input slew {s:g} ns, load {c:g} pF "
                   f"({', '.join(pins)})"]
            return out + [f"parameter real {p:<{w}} = {v!r};" for p, v, _s, _c in rows]
        return [f"parameter real {p:<{w}} = {v!r};  // {lib_dir}/racmp__{corner}.lib: "
                f"slew {s:g} ns, load {c:g} pF" for p, v, s, c in rows]

    for k, corner in enumerate(corners):
        lines.append(("`ifdef" if k == 0 else "`elsif") + f" RACMP_CORNER_{corner}")
        lines += params(corner)
    lines.append("`else")
    lines.append(f"// no RACMP_CORNER_* defined: {DEFAULT_CORNER}")
    lines += params(DEFAULT_CORNER)
    lines.append("`endif")
    lines.append("localparam integer N_CORNERS = 0")
    for corner in corners:
        lines += [f"`ifdef RACMP_CORNER_{corner}", "    + 1", "`endif"]
    lines.append("    ;")
    lines += ["initial if (N_CORNERS > 1) begin",
              f"    $display(\"{spec.name}: %0d RACMP_CORNER_* macros defined; define at most "
              "one\", N_CORNERS);",
              "    $finish;",
              "end"]
    return [ln if ln.startswith("`") else f"    {ln}" for ln in lines]


def verilog_text(spec: CellSpec, lib_dir="lib"):
    ports = list(spec.outputs) + list(spec.inputs)
    lines = [f"// {spec.name}: behavioural model written by racmp.views from the cell registry"
             + (f" and {lib_dir}/{LIB_GLOB}." if spec.delays else "."),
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
    if spec.delays:
        lines += delay_lines(spec, lib_dir)
    if spec.body:
        lines += [f"    {ln}" if ln else "" for ln in spec.body]
    else:
        lines += [f"    assign {o} = {spec.function[o]};" for o in spec.outputs]
    lines += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(lines)
