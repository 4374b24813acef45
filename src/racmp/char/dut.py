"""What every cell family of the characterizer shares: DUT node names, stimulus waves, the record
of one measured window, and the interface a (cell, corner) job calls (racmp.char.job).

A family puts its cell's DUTs on a bench (`build`), names its op states (`op_states`, read back
by `read_ops`), states where the first measured edge starts (`prefix`, in units of the corner's
S), measures a transient at a point (`measure` -> one `Window` record per measured window, with
the window's own errors), and turns the grid's records into arcs and tables (`fill`).  The job
decides every point's windows from the cell's time constants; a family never changes them.

A point is a dict: si, li (grid indices, None off the grid), slew (ns), loadmult, load (F), tr
(the input ramp, s: 0-100 % of a linear ramp whose 10-90 % is the slew), s (the corner's S, s),
t0 (first measured input edge), W (window after each measured edge, ramp included), t1 = t0 + W
(second measured edge), tstop = t1 + W, tmax, tstep.
"""
from __future__ import annotations

from dataclasses import dataclass, field

GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPB", "VPWR")


def node(d: str, pin: str) -> str:
    return f"{d}_{pin}".lower()


def dut_nodes(d: str, ports: list[str], consts: dict) -> list[str]:
    """Port nodes of DUT `d`: grounds to 0, supplies to its own ammeter node, pins in `consts`
    tied to a rail (1: vdd, 0: ground), the other pins to their own nodes."""
    nodes = []
    for p in ports:
        if p in GROUND_PINS:
            nodes.append("0")
        elif p in POWER_PINS:
            nodes.append(node(d, "vp"))
        elif p in consts:
            nodes.append("vdd" if consts[p] else "0")
        else:
            nodes.append(node(d, p))
    return nodes


def ramp_wave(vdd: float, start_level: int, events, tstop: float) -> list[tuple[float, float]]:
    """PWL from a start level (0/1) and events [(t, ramp, to_level)], held to tstop."""
    lv = start_level
    pts = [(0.0, lv * vdd)]
    for t, ramp, to in events:
        pts += [(t, lv * vdd), (t + ramp, to * vdd)]
        lv = to
    pts.append((max(tstop, pts[-1][0] * (1 + 1e-9) + 1e-15), lv * vdd))
    return pts


@dataclass
class Window:
    """One measured window of one DUT at one point."""
    dut: str
    label: str                  # which edge of the DUT ('rise' / 'fall' of its output, ...)
    arc: str = ""               # the arc and edge, as an error message names it
    tau: float = 0.0            # s: input 50 % -> last instant an output is off its final level
    residuals: list = field(default_factory=list)   # pilot runs: [(T, residual)] of the
    #                             energy window [a, a + T] (racmp.char.measure.residual_curve)
    data: dict = field(default_factory=dict)     # the family's measures (delay, tran, energy, ...)
    errors: list = field(default_factory=list)   # why this window is not usable


def grid_shape(grid: dict) -> tuple[int, int]:
    """(slews, loads) of a grid of measurements keyed (si, li)."""
    return 1 + max(si for si, _ in grid), 1 + max(li for _, li in grid)


class Family:
    """The interface of a cell family (see the module doc)."""
    prefix = 0.05               # S: the first measured edge starts here
    timed = True                # has timing arcs (False: op states only)

    def __init__(self, cell: str, spec, corner):
        self.cell, self.spec, self.corner, self.vdd = cell, spec, corner, corner.vdd

    def build(self, bench, ports: list[str]) -> None:
        raise NotImplementedError

    def op_states(self) -> list[dict]:
        return []

    def read_ops(self, op_raws) -> None:
        pass

    def measure(self, raw, p: dict, pilot: bool = False) -> list[Window]:
        raise NotImplementedError

    def fill(self, result, grid: dict, centre: tuple) -> None:
        """Arcs, tables, pin capacitance, leakage and notes of `result` from {(si, li): [Window]}
        (result.windows holds each grid point's window length)."""
        raise NotImplementedError

    def extra_sessions(self, result, work, netlist_dir) -> None:
        """Measures that need a bench of their own (the DOR4 keeper state)."""
