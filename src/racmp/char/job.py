"""One characterization job: one cell at one corner, in ONE ngspice session of its own (models
and netlist loaded once, one thread), in its own run folder.

    job -> deck (the family's DUTs) -> run (ops + pilot, then the grid) -> measure -> tables

1. Op states (the family's: leakage per input state, the final states whose current is removed
   from the energies).
2. Pilot (pilot_model): transients at the grid points (smallest slew, smallest load), (largest
   slew, smallest load), (smallest slew, largest load), first with windows PILOT_SPAN x the
   corner's a-priori window (prior_settle), then with windows PILOT_SUPPLY x K_WINDOW x the tau
   the first gave.  From them the cell's own time constants at this corner:
     tau: from the input edge's 50 % point to the last instant an output is more than 10 % of
          VDD off its final level, the largest over the cell's windows, modelled as linear in
          input slew and in load from the three points (delays and transitions are close to
          linear in both; the main run checks every point, see 4);
     t_supply: for every energy window whose residual (racmp.char.measure) is above
          PILOT_TAIL x the limit at the first length that holds K_WINDOW x its own tau (on a
          series of lengths in steps of sqrt(2)), the first length where it is not; the largest
          over the cell's windows and the pilot points (internal nodes that settle after the
          output: xor2_2, the Schmitt feedback nodes, the stack node of a NAND), 0 if none.
3. The grid (7 x 7): each point's window after each measured edge is
     W = ramp + max(K_WINDOW x tau(slew, load), t_supply)
   and its largest time step the larger of (ramp + K_WINDOW x tau) / STEPS_PER_WINDOW and
   W / STEPS_LONG.  Both edges of every
   DUT of the cell fall in one transient per point, which lasts 2 W (after the family's prefix).
4. Every window of every point is checked: output at its rail at the window's end, every
   crossing found, the energy residual at most TAIL_FRAC, and W at least K_MIN x the window's
   measured tau.  A failing window is an error naming cell, arc, corner and point; the cell is
   then written without tables (dont_use) and the run exits 1.  Nothing is retried.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from .grid import CENTRE, LOAD_GRID, SLEW_GRID, Corner, load_f
from .measure import _LIMITS, TAIL_FRAC

K_WINDOW = 25          # window = this x the cell's time constant at the point (at least)
K_MIN = _LIMITS["window_min_taus"]   # a window must hold this many of the taus measured in it
# Largest time step = (ramp + K_WINDOW x tau) / STEPS_PER_WINDOW, or the window / STEPS_LONG.
# A transition is read between samples: at 50 steps per window a slow, heavily loaded edge had
# 8-9 samples between its 10 % and 90 % points and its 90 % crossing, interpolated across the
# edge's curved top, came out late (dor4wk_1 DC->Z rise at ss 0.5 V, 40 ns, 0.05 pF: 309.7 ns
# against 296.8 ns at a 64x finer step, +4.3 %); at 200 it reads 301.5 ns (+1.6 %). Delays
# moved by at most 0.5 % (measured on that cell's whole grid).
STEPS_PER_WINDOW = 200
# A window longer than K_WINDOW taus (an internal node's tail) takes steps up to W / STEPS_LONG
# once the edge is over: the energy of xor2_1 at ss 1.8 V (smallest slew, 1 fF, 160 ns window)
# moves <= 0.1 % from a step of 0.18 ns (its 25-tau window / 50) to W / 200, 1 % at W / 100
# (measured).
STEPS_LONG = 200
PILOT_POINTS = ((0, 0), (len(SLEW_GRID) - 1, 0), (0, len(LOAD_GRID) - 1))
PILOT_SPAN = 64        # first pilot window = this x the corner's a-priori window
PILOT_STEPS = 200      # largest time step of a pilot window = the window / this
PILOT_MIN = 4          # the first pilot's window must hold this many of the taus it measures
PILOT_SUPPLY = 256     # second pilot window = this x K_WINDOW x the point's tau
PILOT_TAIL = 2 / 3     # the pilot chooses energy windows at this x the residual limit
# The a-priori window after a ramp (the pilot's unit): SETTLE x the slower inv_1 edge at the load
# plus DELAY x S (the internal stages of multi-stage cells).
SETTLE = 12
DELAY = 3
# Time steps: ngspice's default charge tolerance (chgtol 1e-14 C) is larger than the whole charge
# of a small node, so its truncation-error control barely looks at our fF nodes and
# under-resolves a fast output edge (10-12 % of the edge's transition even with trtol=1,
# measured).  chgtol 1e-17 C with trtol 1 makes the control relative to the node charges (the
# crossings then stay within ~1 % of the edge's transition of a run with a uniform step of 1/40
# of the fastest edge everywhere).
CHGTOL = 1e-17
TRTOL = 1


class CharError(RuntimeError):
    pass


@dataclass
class CellResult:
    name: str
    spec: object
    corner: str = ""
    arcs: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)    # arc -> {'cell_rise': rows x cols, ...}
    cap: dict = field(default_factory=dict)       # pin -> (rise, fall) pF
    leakage: list = field(default_factory=list)   # [(when, nW)]
    area: float = 0.0
    function: dict = field(default_factory=dict)  # out -> liberty expr
    notes: list = field(default_factory=list)     # the cell's Liberty comments
    clock_pins: tuple = ()
    dont_use: bool = False
    failed: str = ""                              # why the cell has no tables (written as a comment)
    seconds: float = 0.0
    windows: dict = field(default_factory=dict)   # (si, li) -> {'W': s, 'tau': s} of the grid


def cell_area(cell: str, gds_dir) -> float:
    import gdstk
    from ..tech import CELL_HEIGHT
    from ..verify.fixtures import cell_width
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make gds` first")
    lib = gdstk.read_gds(str(path))
    top = next(c for c in lib.cells if c.name == cell)
    return round(cell_width(top) * CELL_HEIGHT, 4)


def make_family(cell: str, corner: Corner):
    from ..cells import CELLS
    spec = CELLS[cell]
    if spec.kind == "logic":
        from .static import StaticFamily
        return StaticFamily(cell, spec, corner)
    if spec.kind == "tie":
        from .static import TieFamily
        return TieFamily(cell, spec, corner)
    if spec.kind == "dynamic":
        from .dynamic import make_family as dyn
        return dyn(cell, spec, corner)
    if spec.kind in ("tap", "fill"):
        return None
    raise NotImplementedError(f"{cell}: no characterization for kind {spec.kind!r}")


def prior_settle(corner: Corner, loadmult: float) -> float:
    """The corner's a-priori window after a ramp (s), for the pilot runs only."""
    return (SETTLE * (corner.g0 + corner.g1 * loadmult) + DELAY * corner.s) * 1e-9


def make_point(fam, slew_ns: float, loadmult: float, settle: float, tmax: float,
               si=None, li=None) -> dict:
    s = fam.corner.s * 1e-9
    tr = slew_ns * 1e-9 / 0.8                   # linear ramp: 10-90 % is 80 % of it
    w = tr + settle
    t0 = fam.prefix * s
    return {"si": si, "li": li, "slew": slew_ns, "loadmult": loadmult,
            "load": load_f(fam.cell, loadmult), "tr": tr, "s": s, "t0": t0, "W": w,
            "t1": t0 + w, "tstop": t0 + 2 * w, "tmax": tmax, "tstep": tmax}


@dataclass
class TimeModel:
    """The cell's time constants at a corner, from the pilot: tau(slew, load) linear in both."""
    tau0: float            # s at the smallest slew and load
    per_slew: float        # s per ns of input slew
    per_load: float        # s per unit of the load multiplier
    slew0: float
    load0: float
    t_supply: float        # s

    def tau(self, slew_ns: float, loadmult: float) -> float:
        return self.tau0 + self.per_slew * (slew_ns - self.slew0) + self.per_load * (loadmult - self.load0)

    def point(self, fam, slew_ns: float, loadmult: float, si=None, li=None) -> dict:
        tr = slew_ns * 1e-9 / 0.8
        k = K_WINDOW * self.tau(slew_ns, loadmult)
        settle = max(k, self.t_supply)
        return make_point(fam, slew_ns, loadmult, settle,
                          max((tr + k) / STEPS_PER_WINDOW, (tr + settle) / STEPS_LONG), si, li)


def longest_tau(ws) -> float:
    """The largest time constant of a point's windows (0 if none)."""
    return max([w.tau for w in ws] + [0.0])


def supply_window(w, where: str) -> float:
    """The energy window a pilot window `w` needs beyond K_WINDOW x its tau: on its residual
    series from the first length that holds K_WINDOW taus, the first length from which on every
    longer one is settled (to PILOT_TAIL x the limit); 0 when the first length is settled already.
    A window never settled within the pilot is an error."""
    spans = [(span, res) for span, res in w.residuals if span >= K_WINDOW * w.tau]
    last_bad = max((k for k, (_, res) in enumerate(spans) if not res <= PILOT_TAIL * TAIL_FRAC),
                   default=-1)
    if last_bad == len(spans) - 1:
        raise CharError(f"{w.arc or w.dut + ' ' + w.label}: supply current not settled within the "
                        f"pilot window ({where}); lengthen PILOT_SUPPLY")
    return spans[last_bad + 1][0] if last_bad >= 0 else 0.0


def fit_time_model(corner: Corner, taus: list[float], t_supply: float) -> TimeModel:
    """tau linear in slew and load through the taus of PILOT_POINTS (smallest point first); a
    tau that falls with slew or load (delays can, at slow ramps) gets a slope of 0: the model
    never predicts less than the smallest point's tau."""
    s0, s1 = corner.slews[0], corner.slews[-1]
    l0, l1 = LOAD_GRID[0], LOAD_GRID[-1]
    return TimeModel(taus[0], max(0.0, (taus[1] - taus[0]) / (s1 - s0)),
                     max(0.0, (taus[2] - taus[0]) / (l1 - l0)), s0, l0, t_supply)


def pilot_model(fam, session) -> TimeModel:
    """The cell's TimeModel from two pilot batches at PILOT_POINTS: (1) windows of PILOT_SPAN x
    the corner's a-priori window give each point's tau; (2) windows of PILOT_SUPPLY x K_WINDOW x
    that tau give the energy windows' residual curves, hence t_supply."""
    corner = fam.corner
    first = []
    for si, li in PILOT_POINTS:
        slew, m = corner.slews[si], LOAD_GRID[li]
        prior = prior_settle(corner, m)
        w = PILOT_SPAN * prior
        first.append(make_point(fam, slew, m, w, (slew * 1e-9 / 0.8 + w) / PILOT_STEPS, si, li))
    taus = []
    for p, raw in zip(first, session.batch(first)[1]):
        ws = fam.measure(raw, p)
        bad = [e for w in ws for e in w.errors if "not settled" not in e]
        tau = longest_tau(ws)
        if bad or tau * PILOT_MIN > p["W"]:
            raise CharError(f"pilot at slew {p['slew']:g} ns, load {p['load'] * 1e12:.4g} pF: "
                            + ("; ".join(bad[:3]) or f"time constant {tau * 1e9:.4g} ns is more than "
                               f"1/{PILOT_MIN} of the window {p['W'] * 1e9:.4g} ns; lengthen PILOT_SPAN"))
        taus.append(tau)
    second = [make_point(fam, p["slew"], p["loadmult"], PILOT_SUPPLY * K_WINDOW * tau,
                         (p["tr"] + PILOT_SUPPLY * K_WINDOW * tau) / PILOT_STEPS, p["si"], p["li"])
              for p, tau in zip(first, taus)]
    t_sup = 0.0
    for p, raw in zip(second, session.batch(second)[1]):
        where = f"{p['W'] * 1e9:.4g} ns at slew {p['slew']:g} ns, load {p['load'] * 1e12:.4g} pF"
        t_sup = max([t_sup] + [supply_window(w, where) for w in fam.measure(raw, p, pilot=True)
                               if w.residuals])
    return fit_time_model(corner, taus, t_sup)


def _prepare(fam, session):
    """Op states read back into the family, then (for a family with arcs) its TimeModel."""
    ops = fam.op_states()
    if ops:
        fam.read_ops(session.batch(ops=ops)[0])
    return pilot_model(fam, session) if fam.timed else None


def open_bench(fam, netlist_dir, options: str = ""):
    from .bench import Bench, cell_netlist
    c = fam.corner
    bench = Bench(c.model, c.vdd, c.temp, title=f"racmp characterization {fam.cell} {c.name}",
                  options=options or f"chgtol={CHGTOL:g} trtol={TRTOL}")
    ports, text = cell_netlist(fam.cell, netlist_dir)
    bench.add_subckt(fam.cell, text)
    fam.build(bench, ports)
    return bench


def check_windows(fam, p: dict, ws) -> list[str]:
    where = (f"{fam.cell} at {fam.corner.name}, slew {p['slew']:.4g} ns, load "
             f"{p['load'] * 1e12:.4g} pF")
    out = [f"{where}: {e}" for w in ws for e in w.errors]
    for w in ws:
        if w.tau * K_MIN > p["W"]:
            out.append(f"{where}: {w.arc or w.dut + ' ' + w.label}: window {p['W'] * 1e9:.4g} ns holds fewer than "
                       f"{K_MIN} time constants ({w.tau * 1e9:.4g} ns measured)")
    return out


def characterize(cell: str, corner: Corner, *, netlist_dir="build/ext", gds_dir="build/gds",
                 work="build/char") -> CellResult:
    """The cell's Liberty content at this corner (see the module doc)."""
    from ..cells import CELLS
    t_start = time.time()
    r = CellResult(cell, CELLS[cell], corner.name)
    try:
        r.area = cell_area(cell, gds_dir)
        fam = make_family(cell, corner)
        if fam is not None:
            _run_job(fam, r, Path(work) / corner.name / cell, netlist_dir)
    except (CharError, RuntimeError, FileNotFoundError) as e:
        r.failed = f"not characterized at {corner.name}: {e}"
        r.arcs, r.tables = [], {}
    r.seconds = time.time() - t_start
    return r


def _run_job(fam, r: CellResult, work: Path, netlist_dir) -> None:
    corner = fam.corner
    bench = open_bench(fam, netlist_dir)
    with bench.open(work / "session") as s:
        model = _prepare(fam, s)
        grid = {}
        if model is not None:
            pts = [model.point(fam, corner.slews[si], LOAD_GRID[li], si, li)
                   for si in range(len(SLEW_GRID)) for li in range(len(LOAD_GRID))]
            _, raws, _ = s.batch(pts)
            errors = []
            for p, raw in zip(pts, raws):
                ws = fam.measure(raw, p)
                errors += check_windows(fam, p, ws)
                grid[(p["si"], p["li"])] = ws
                r.windows[(p["si"], p["li"])] = {"W": p["W"], "tau": longest_tau(ws)}
            if errors:
                raise CharError(f"{len(errors)} window(s) failed; " + "; ".join(errors[:4]))
    fam.extra_sessions(r, work / "extra", netlist_dir)
    fam.fill(r, grid, CENTRE)


def measure_points(cell: str, corner: Corner, points: list[tuple[float, float]], *,
                   netlist_dir="build/ext", work="build/accuracy") -> list[tuple[dict, list]]:
    """The family's windows at arbitrary (slew ns, load multiplier) points, with the job's own
    pilot and windows: [(point, [Window])] (the accuracy check's off-grid re-simulation)."""
    fam = make_family(cell, corner)
    bench = open_bench(fam, netlist_dir)
    with bench.open(Path(work) / corner.name / cell) as s:
        model = _prepare(fam, s)
        pts = [model.point(fam, slew, m) for slew, m in points]
        _, raws, _ = s.batch(pts)
        return [(p, fam.measure(raw, p)) for p, raw in zip(pts, raws)]
