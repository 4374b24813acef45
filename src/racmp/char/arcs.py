"""Timing arcs of the static cells, from the cell's Verilog model, and Liberty functions."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                  # related pin
    out: str
    side: tuple = ()          # ((pin, 0|1), ...): the other inputs, held
    sense: str = "positive_unate"
    when: str = ""            # Liberty condition on the side inputs ('' = the pin's only state)
    timing_type: str = "combinational"
    edges: tuple = ("rise", "fall")   # output edges this arc has tables for


def liberty_expr(verilog: str) -> str:
    """A Verilog expression of the registry as a Liberty function."""
    e = verilog.replace("1'b1", "1").replace("1'b0", "0").replace("~", "!")
    return " ".join(e.split())


def eval_liberty(expr: str, values: dict) -> int:
    """Evaluate a Liberty function (! & | ^ ( ) 0 1 and pin names) for a check against a table."""
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(int(values[m.group(0)])), expr)
    py = py.replace("!", " 1^")
    return int(eval(py, {"__builtins__": {}}) & 1)  # noqa: S307 - digits and operators only


def state_expr(pins, values) -> str:
    return "&".join(p if v else f"!{p}" for p, v in zip(pins, values))


def truth_rows(cell: str, spec) -> list[dict]:
    """Rows of the cell's Verilog model (racmp.char.functional uses Icarus on verilog/<cell>.v)."""
    from .functional import truth_table
    tt = truth_table(ROOT / "verilog" / f"{cell}.v", cell)
    if list(tt.inputs) != list(spec.inputs):
        raise RuntimeError(f"{cell}: Verilog inputs {tt.inputs} != registry {spec.inputs}")
    return tt.rows


def checked_functions(spec, rows) -> dict:
    """{output: Liberty function} of a static or tie cell, each checked against every row of the
    cell's Verilog model."""
    out = {}
    n = len(spec.inputs)
    for o in spec.outputs:
        out[o] = liberty_expr(spec.function[o])
        for k, row in enumerate(rows):
            vals = {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(spec.inputs)}
            if eval_liberty(out[o], vals) != row[o]:
                raise RuntimeError(f"{spec.name}: Liberty function {out[o]!r} disagrees with "
                                   f"verilog/{spec.name}.v at {vals}")
    return out


def static_arcs(spec, rows) -> list[Arc]:
    ins = list(spec.inputs)
    n = len(ins)
    arcs = []
    for out in spec.outputs:
        for i, pin in enumerate(ins):
            bit = 1 << (n - 1 - i)
            states = []
            for k in range(1 << n):
                if k & bit:
                    continue
                lo, hi = rows[k][out], rows[k | bit][out]
                if lo != hi:
                    side = tuple((p, (k >> (n - 1 - j)) & 1) for j, p in enumerate(ins) if p != pin)
                    states.append((side, "positive_unate" if hi else "negative_unate"))
            for side, sense in states:
                when = state_expr([p for p, _ in side], [v for _, v in side]) if len(states) > 1 else ""
                arcs.append(Arc(spec.name, pin, out, side, sense, when))
    return arcs
