"""Hysteresis and noise margins of the Schmitt-trigger cells, on extracted netlists.

python -m racmp.char.hysteresis [--netlist-dir build/ext] [--kind c] [--corners tt,ss]
    [--vdd 1.8,0.5] [--out-dir build/hyst] [--report reports/schmitt.md]
    [--signoff-dir build/signoff] [--func-dir build/func] [--cells a,b] [--ramp-scale 1]
    [--check-ramp 2] [--no-kit] [--no-refs]
Exits 1 when a Schmitt cell fails the criterion below (one FAIL line per cell, input, corner and
supply), the reference inverter shows hysteresis, or a VT is not quasi-static (see QUASI-STATIC).

Bench: ONE ngspice session per corner (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
<corner>`, models loaded once) holds every cell instance at once: one instance per (cell, swept
input), the other inputs at a non-controlling value (the first assignment, in binary order, for
which the output follows the swept input: B=1 for a NAND, 0 for NOR/OR/XOR). Every swept input
hangs on one ramp node that goes 0 -> VDD -> 0 (B-source scaled by the supply node, so `alter`
of VDD and of the ramp time re-uses the deck for every supply).

Why a slow transient ramp and not `.dc`: a Schmitt cell's DC transfer curve folds back; ngspice's
.dc re-solves a point from scratch (gmin/source stepping) when Newton fails at the fold and lands
on either branch, so an up and a down .dc sweep of a schematic Schmitt inverter gave the same
jittering curve (no hysteresis). A transient ramp follows the branch it is on. Our cells without
hysteresis (racmp__inv_1, xor2_1, or4_1) get the same ramp. The kit cells are swept by `.dc`
instead (no fold, one exact curve): their hvt pull-ups are so slow at 0.5 V that a ramp short
enough for the old bench was not quasi-static for them (at 4 ms the kit inv_1 lagged by ~30 mV).

QUASI-STATIC.  A Schmitt cell switches where its branch ends in a fold (saddle-node).  Passed at
a finite rate, the output leaves the vanishing branch late, and that lag falls only as
(ramp time)^(-2/3) (slow passage through a saddle-node: each doubling of the ramp time removes
37 % of what is left, so the shift of one doubling understates the remaining lag 2.7x).  Measured
on the worst row (stxor2_1 A, ss 0.5 V, VT-, 0 -> VDD in): 4 ms 245.2 mV, 100 ms 251.1, 1 s 251.7
(the old 4 ms ramp: ~6.7 mV of lag, while its 2x check moved it 2.4 mV); at 1.8 V the lag is about
10x smaller (stor4_1 A ss VT+: 200 us 1178.65, 5 ms 1178.19, 50 ms 1178.15 mV).  RAMP_TIME is
therefore 10 ms at 1.8 V and 1 s at 0.5 V: lag <= 0.05 mV and <= 0.17 mV (extrapolated with the
exponent from these ladders).  Length is cheap: the steps are adaptive and their number is set by
POINTS_PER_RAMP, not by the ramp time.
The second error is numerical: near the fold ngspice may end a time step with the state pushed
towards the saddle and switch early (always narrowing the window; seen up to one maximum step of
input: 0.39 mV with VDD/4000 steps at 1.8 V).  Hence POINTS_PER_RAMP: at most 0.225 mV of input per
step at 1.8 V (8000 steps), 0.0625 mV at 0.5 V (8000 steps: with 4000, a lone stinv_1 in its own
deck moved VT- 0.54 mV at ss 0.5 V under the 2x-ramp check, 0.18 mV with 8000; the adaptive steps
differ with the deck's other cells).  Two more settings keep it there: OPTIONS
(chgtol 1e-17 C, trtol 1, as the Liberty's benches: with ngspice's default chgtol of 1e-14 C, more
than a fF node's whole charge, one output flipped 72 mV early), and a time step of at most 500 us
(a 2 s ramp in 2000 steps, 1 ms each, switched stor4_1 58 mV early at ss 0.5 V; 4000 steps did not).
Measured error: runs with 2-7x finer steps (16000-28800 per ramp) differ from this bench by at most
0.20 mV at 1.8 V and 0.13 mV at 0.5 V (tt and ss, every row); with their own step and the lag
(<= 0.16 mV at 1.8 V, <= 0.23 mV at 0.5 V) every VT is within 0.4 mV of the quasi-static value.
Shown in every run, not assumed: the same session re-runs every supply with the ramp QS_FACTOR (2)
x slower in as many steps; every VT (all our cells, every input) must move by at most
QS_SHIFT_MAX (0.5 mV), or the run fails ("not quasi-static").  It fails the old 4 ms ramp at
0.5 V (0.8 mV on stinv_1, up to 2.4 mV elsewhere) and a 2000-step 2 s ramp (58 mV); with these
settings a VT moves by less than one input step (measured <= 0.20 mV at 1.8 V, <= 0.12 mV at 0.5 V).

Measured per instance, corner and supply:
  VT+  input voltage where the output crosses VDD/2 on the rising input ramp (first crossing);
  VT-  the same on the falling ramp; window = VT+ - VT-.
  VTC noise margins (unity-gain definition, per branch; the .dc curve serves as both branches):
  VIL = on the RISING branch, the unity-gain point next to the transition (walking down from the
  VDD/2 crossing while |dVout/dVin| >= 1): a low input that rises to VIL is still a clean low;
  VIH = the same on the FALLING branch, walking up from its crossing. For an inverting cell
  NML = VIL - Vout(VIH), NMH = Vout(VIL) - VIH (the levels a like gate outputs at its worst
  accepted inputs); for a non-inverting one NML = VIL - Vout(VIL), NMH = Vout(VIH) - VIH. For a
  cell without hysteresis both branches are the same curve and this is the textbook definition;
  for a Schmitt cell VIL > VIH, so NML + NMH can exceed VDD.
  Output levels at the ends of the sweep (input 0 and VDD) are reported as rail restoration.

Pass criterion (Schmitt cells, every swept input, every corner and supply):
  window >= MIN_WINDOW_FRAC * VDD (5 %: 90 mV at 1.8 V, 25 mV at 0.5 V), and the output reaches
  within RAIL_FRAC (1 %) of both rails at the sweep ends.
  Why 5 %: (1) it is far above the bench's resolution: racmp__inv_1, with no feedback, measures
  |window| < 1 mV, and the quasi-static check bounds every VT move at 0.5 mV; (2) it rejects the cheap
  "logic stage + Schmitt inverter" cells, whose input-referred window is the Schmitt stage's
  divided by the logic stage's gain: 0.9 % (1.8 V) and 2.2 % (0.5 V) of VDD in a schematic tt
  simulation (see cells/schmitt.py); (3) 25 mV at 0.5 V is several times the threshold mismatch
  of these small lvt devices (sigma(Vt) of a 0.42 x 0.35 um lvt nfet is a few mV), so a window
  that passes here does not close from mismatch alone, and it is about the amplitude of supply
  bounce/crosstalk a 0.5 V near-threshold path must ignore (10 % of its 250 mV switching
  swing around VDD/2).
The reference cell racmp__inv_1 (no Schmitt) must show |window| < REF_MAX_FRAC (1 %) of VDD:
otherwise the bench itself makes hysteresis (ramp too fast) and the run fails.
The four limits (MIN_WINDOW_FRAC, RAIL_FRAC, REF_MAX_FRAC, QS_SHIFT_MAX) are spec/limits.toml
[schmitt], read once at import (a missing or garbled value is an error naming file and table);
judge() applies them, rail_err_frac() and qs_shift() compute the larger-of-two values it judges.

The kit's sky130_fd_sc_hd inv_1, xor2_1 and or4_1 are read from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice at run time (written only
into the work folder under --out-dir) for the noise-margin comparison at 0.5 V.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .functional import GROUND_PINS, SUPPLY_PINS, read_subckt, truth_table
from .measure import SPEC, spec_values


def schmitt_limits(path: Path = SPEC) -> dict:
    """The bench's pass/fail limits ([schmitt] of spec/limits.toml); fractions of VDD in (0, 1)
    and a positive qs_shift_abs_mv."""
    v = spec_values("schmitt", ("min_window_frac", "rail_frac", "ref_max_frac", "qs_shift_abs_mv"),
                    path)
    if not (all(0 < v[k] < 1 for k in ("min_window_frac", "rail_frac", "ref_max_frac"))
            and v["qs_shift_abs_mv"] > 0):
        raise RuntimeError(f"{path}: [schmitt] {v}: the fractions must lie in (0, 1) and "
                           f"qs_shift_abs_mv must be > 0")
    return v


_LIMITS = schmitt_limits()
MIN_WINDOW_FRAC = _LIMITS["min_window_frac"]      # Schmitt window >= this x VDD
REF_MAX_FRAC = _LIMITS["ref_max_frac"]            # |window| of racmp__inv_1 < this x VDD
RAIL_FRAC = _LIMITS["rail_frac"]                  # sweep-end output within this x VDD of each rail
RAMP_TIME = {1.8: 10e-3, 0.5: 1.0}        # s, 0 -> VDD (and as long back); see QUASI-STATIC
POINTS_PER_RAMP = {1.8: 8000, 0.5: 8000}  # max time step = ramp time / this: 0.225 / 0.0625 mV of
#                                           input per step, 1.25 / 125 us (see QUASI-STATIC)
QS_FACTOR = 2.0                           # the check: the same ramps this many times slower
QS_SHIFT_MAX = _LIMITS["qs_shift_abs_mv"] * 1e-3  # V: largest VT move allowed between the two
OPTIONS = "chgtol=1e-17 trtol=1"          # the error control sees fF nodes (see QUASI-STATIC)
DC_POINTS = 250                           # .dc step = VDD / 250 (2 mV at 0.5 V)
TEMP = 25.0

KIT = "sky130_fd_sc_hd"
KIT_SPICE = f"sky130A/libs.ref/{KIT}/spice/{KIT}.spice"

SCHMITT = ["racmp__stinv_1", "racmp__stnand2_1", "racmp__stnor2_1", "racmp__stxor2_1",
           "racmp__stor4_1"]
HYST_REF = ["racmp__inv_1"]                       # non-Schmitt reference: VT+/VT- must coincide
NM_REF = ["racmp__inv_1", "racmp__xor2_1", "racmp__or4_1"]
KIT_CELLS = {                                      # kit cell -> (inputs, output, function)
    f"{KIT}__inv_1": (["A"], "Y", lambda v: 1 - v["A"]),
    f"{KIT}__xor2_1": (["A", "B"], "X", lambda v: v["A"] ^ v["B"]),
    f"{KIT}__or4_1": (["A", "B", "C", "D"], "X", lambda v: v["A"] | v["B"] | v["C"] | v["D"]),
}


def ramp_time(vdd: float) -> float:
    return RAMP_TIME.get(vdd, RAMP_TIME[1.8] if vdd >= 1.2 else RAMP_TIME[0.5])


def ramp_points(vdd: float, points: int | None = None) -> int:
    """Maximum time steps per ramp (an int `points` overrides the table)."""
    if points:
        return int(points)
    return POINTS_PER_RAMP.get(vdd, POINTS_PER_RAMP[1.8] if vdd >= 1.2 else POINTS_PER_RAMP[0.5])


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return root


# --------------------------------------------------------------------------- cells

@dataclass
class Cell:
    name: str
    inputs: list
    output: str
    fn: object            # dict(pin -> 0/1) -> 0/1
    ports: list
    body: str             # subckt text to inline
    source: str           # where the netlist came from
    role: str             # schmitt | ref | kit


def kit_subckt(cell: str) -> tuple[list[str], str]:
    """Ports and text of one kit subckt, read from the kit's SPICE file at run time."""
    path = Path(pdk_root()) / KIT_SPICE
    out, ports = [], None
    for line in path.read_text().splitlines():
        f = line.split()
        if ports is None and f[:2] == [".subckt", cell]:
            ports = f[2:]
        if ports is not None:
            out.append(line)
            if f and f[0].lower() == ".ends":
                break
    if ports is None:
        raise RuntimeError(f"{cell}: not in {path}")
    return ports, "\n".join(out) + "\n"


def our_cell(name: str, netlist: Path, verilog_dir: Path, role: str, workdir: Path) -> Cell:
    tt = truth_table(Path(verilog_dir) / f"{name}.v", name, workdir)
    if len(tt.outputs) != 1:
        raise RuntimeError(f"{name}: one output expected, Verilog has {tt.outputs}")
    out = tt.outputs[0]
    n = len(tt.inputs)
    table = {tuple(tt.vector(k)[p] for p in tt.inputs): tt.rows[k][out] for k in range(1 << n)}
    ports, body = read_subckt(netlist, name)
    return Cell(name, list(tt.inputs), out, lambda v, t=table, i=list(tt.inputs): t[tuple(v[p] for p in i)],
                ports, body, str(netlist), role)


def sensitize(cell: Cell, pin: str) -> tuple[dict, bool]:
    """Other inputs' values (first in binary order) for which the output follows `pin`;
    returns (values, inverting)."""
    others = [p for p in cell.inputs if p != pin]
    for k in range(1 << len(others)):
        v = {p: (k >> (len(others) - 1 - i)) & 1 for i, p in enumerate(others)}
        lo, hi = cell.fn({**v, pin: 0}), cell.fn({**v, pin: 1})
        if lo != hi:
            return v, hi == 0
    raise RuntimeError(f"{cell.name}: output does not depend on {pin}")


# --------------------------------------------------------------------------- deck

@dataclass
class Inst:
    cell: Cell
    pin: str
    others: dict
    inverting: bool
    mode: str             # "tran": quasi-static ramp up and down; "dc": .dc VTC (no hysteresis)

    @property
    def key(self) -> str:
        return f"{self.cell.name}:{self.pin}"

    @property
    def node(self) -> str:
        return f"o{self.mode[0]}_{self.cell.name}_{self.pin}".lower()


def build_deck(insts: list[Inst], corner: str, vdds: list[float], ramps: dict, work: Path,
               points: int | None = None, qs: float = QS_FACTOR) -> str:
    """Tran instances hang on node rampt (0 -> VDD -> 0 in 2 x V(tr) seconds), dc instances on
    node rampd = V(dcin), swept by .dc (0 during the transient, so they idle there). The tran
    instances have their own supply vddt, switched off during the .dc sweep (the sweep then
    converges in a few iterations per point instead of re-solving idle Schmitt cells).
    Per supply: the ramp of ramps[v] (tran_<k>.txt), then the same ramp qs x slower with as many
    time steps, i.e. the same input step (qs_<k>.txt; none when qs is 0)."""
    lib = f"{pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice"
    d = [f"* racmp hysteresis bench, corner {corner}", f".lib \"{lib}\" {corner}", f".temp {TEMP}",
         f".option nomod {OPTIONS}".strip(), "VDD vdd 0 dc 1.8", "VDDT vddt 0 dc 1.8", "VTR tr 0 dc 1e-5",
         "VDCIN dcin 0 dc 0",
         "B_rampt rampt 0 V = V(vdd) * pwl(time/V(tr), 0,0, 1,1, 2,0, 3,0)",
         "B_rampd rampd 0 V = V(dcin)"]
    seen = set()
    for i in insts:
        if i.cell.name not in seen:
            seen.add(i.cell.name)
            d += [f"* ---- {i.cell.name} from {i.cell.source}", i.cell.body]
    for k, i in enumerate(insts):
        supply = "vddt" if i.mode == "tran" else "vdd"
        conn = []
        for p in i.cell.ports:
            if p in GROUND_PINS:
                conn.append("0")
            elif p in SUPPLY_PINS:
                conn.append(supply)
            elif p == i.pin:
                conn.append("ramp" + i.mode[0])
            elif p in i.others:
                conn.append(supply if i.others[p] else "0")
            elif p == i.cell.output:
                conn.append(i.node)
            else:
                raise RuntimeError(f"{i.cell.name}: port {p} is no input, output or power pin")
        d.append(f"X{k} {' '.join(conn)} {i.cell.name}")
    tn = " ".join(f"v({i.node})" for i in insts if i.mode == "tran")
    dn = " ".join(f"v({i.node})" for i in insts if i.mode == "dc")
    c = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for idx, v in enumerate(vdds):
        T = ramps[v]
        c += [f"alter VDD dc = {v:g}", f"alter VDDT dc = {v:g}", "alter VDCIN dc = 0"]
        if tn:
            for name, TT in (("tran", T), ("qs", qs * T)):
                if TT <= 0:
                    continue
                step = TT / ramp_points(v, points)
                c += [f"alter VTR dc = {TT:g}", f"save v(rampt) {tn}",
                      f"tran {step:g} {2 * TT:g} 0 {step:g}",
                      f"wrdata {work}/{name}_{idx}.txt v(rampt) {tn}", "destroy all"]
        if dn:
            c += ["alter VDDT dc = 0", f"save v(rampd) {dn}", f"dc VDCIN 0 {v:g} {v / DC_POINTS:g}",
                  f"wrdata {work}/dc_{idx}.txt v(rampd) {dn}", "destroy all"]
    c += ["quit", ".endc", ".end"]
    return "\n".join(d + c) + "\n"


# --------------------------------------------------------------------------- analysis

def _first_crossing(x, y, level):
    s = np.sign(y - level)
    idx = np.where(s[1:] * s[:-1] <= 0)[0]
    idx = [j for j in idx if s[j] != 0 or s[j + 1] != 0]
    if not idx:
        return None
    j = idx[0]
    if y[j + 1] == y[j]:
        return float(x[j])
    return float(x[j] + (level - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]))


def _unity_gain(x, y, vdd, from_high):
    """Unity-gain point of one branch next to its transition: the branch is resampled on a
    VDD/1000 grid; starting at its VDD/2 crossing, walk towards the branch's start (down in x
    for the rising branch, up for the falling one) while |dy/dx| >= 1; the first grid point with
    |gain| < 1 is the point. Returns (input, output there), or (None, None) without a crossing.
    Walking from the transition ignores small wiggles far from it (e.g. at the ramp's turn)."""
    order = np.argsort(x, kind="stable")
    xs, keep = np.unique(x[order], return_index=True)
    ys = y[order][keep]
    grid = np.linspace(0, vdd, 1001)
    yg = np.interp(grid, xs, ys)
    g = np.abs(np.gradient(yg, grid))
    s = np.sign(yg - vdd / 2)
    cross = np.where(s[1:] * s[:-1] <= 0)[0]
    if not cross.size:
        return None, None
    if from_high:
        j = int(cross[-1]) + 1
        while j < len(grid) - 1 and g[j] >= 1:
            j += 1
    else:
        j = int(cross[0])
        while j > 0 and g[j] >= 1:
            j -= 1
    return float(grid[j]), float(yg[j])


def analyse(t, x, y, vdd, inverting) -> dict:
    T_half = t[-1] / 2
    up = t <= T_half
    dn = ~up
    vtp = _first_crossing(x[up], y[up], vdd / 2)
    vtm = _first_crossing(x[dn], y[dn], vdd / 2)
    vil, y_vil = _unity_gain(x[up], y[up], vdd, from_high=False)
    vih, y_vih = _unity_gain(x[dn], y[dn], vdd, from_high=True)
    nml = nmh = None
    if vil is not None and vih is not None:
        if inverting:
            nml, nmh = vil - y_vih, y_vil - vih
        else:
            nml, nmh = vil - y_vil, y_vih - vih
    # output at the sweep ends: input 0 (start) and input VDD (top of the ramp)
    top = int(np.argmax(x))
    r = {"vt_plus": vtp, "vt_minus": vtm,
         "window": None if vtp is None or vtm is None else vtp - vtm,
         "vil": vil, "vih": vih, "nml": nml, "nmh": nmh,
         "out_at_0": float(y[0]), "out_at_vdd": float(y[top]), "inverting": inverting}
    r["window_frac"] = None if r["window"] is None else r["window"] / vdd
    hi, lo = (r["out_at_0"], r["out_at_vdd"]) if inverting else (r["out_at_vdd"], r["out_at_0"])
    r["rail_err_frac"] = rail_err_frac(hi, lo, vdd)
    return r


def rail_err_frac(hi: float, lo: float, vdd: float) -> float:
    """The output's deviation from its rails at the sweep ends, the larger of the two, as a
    fraction of VDD: `hi` is the output where it should be at VDD, `lo` where it should be at 0
    (either side of a rail counts)."""
    return max(abs(vdd - hi), abs(lo)) / vdd


def qs_shift(base: dict, slow: dict) -> float | None:
    """The larger of the VT+ and VT- moves between a run (`base`) and its slower-ramp rerun
    (`slow`); None when a VT is missing from either."""
    moves = [None if base[q] is None or slow[q] is None else abs(slow[q] - base[q])
             for q in ("vt_plus", "vt_minus")]
    return None if None in moves else max(moves)


def analyse_dc(x, y, vdd, inverting) -> dict:
    """A single-valued VTC (.dc): VT+ = VT- = the VDD/2 crossing; margins as in analyse()."""
    t = np.concatenate([np.arange(len(x)), len(x) + np.arange(len(x))]).astype(float)
    r = analyse(t, np.concatenate([x, x[::-1]]), np.concatenate([y, y[::-1]]), vdd, inverting)
    r["window"], r["window_frac"] = 0.0, 0.0
    return r


# --------------------------------------------------------------------------- run

def load_cells(names, netlist_dir, kind, verilog_dir, work, role_of, netlists=None):
    cells, errors = [], {}
    for n in names:
        try:
            if n.startswith(KIT):
                ins, out, fn = KIT_CELLS[n]
                ports, body = kit_subckt(n)
                cells.append(Cell(n, ins, out, fn, ports, body, f"$PDK_ROOT/{KIT_SPICE}", "kit"))
            else:
                nf = Path((netlists or {}).get(n) or Path(netlist_dir) / (f"{n}.{kind}.spice" if kind else f"{n}.spice"))
                cells.append(our_cell(n, nf, verilog_dir, role_of(n), work / "iverilog"))
        except Exception as e:  # noqa: BLE001 - reported per cell
            errors[n] = str(e)
    return cells, errors


def run_corner(cells: list[Cell], corner: str, vdds: list[float], out_dir: Path,
               ramp_scale: float = 1.0, points: int | None = None, qs: float = QS_FACTOR) -> dict:
    t0 = time.time()
    work = (out_dir / f"work_{corner}").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    insts = []
    for c in cells:
        mode = "dc" if c.role == "kit" else "tran"
        for p in c.inputs:
            others, inv = sensitize(c, p)
            insts.append(Inst(c, p, others, inv, mode))
    ramps = {v: ramp_time(v) * ramp_scale for v in vdds}
    (work / "deck.sp").write_text(build_deck(insts, corner, vdds, ramps, work, points, qs))
    spinit = Path(pdk_root()) / "sky130A/libs.tech/combined/spinit"
    if spinit.exists():
        shutil.copy(spinit, work / ".spiceinit")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    (work / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    res = {"corner": corner, "temp": TEMP, "ramps": {f"{v:g}": ramps[v] for v in vdds},
           "points": {f"{v:g}": ramp_points(v, points) for v in vdds}, "qs_factor": qs,
           "tran": {}, "dc": {}, "errors": []}
    for idx, v in enumerate(vdds):
        for mode, fname in (("tran", "tran"), ("dc", "dc"), ("qs", "qs")):
            mine = [i for i in insts if i.mode == ("tran" if mode == "qs" else mode)]
            if not mine or (mode == "qs" and qs <= 0):
                continue
            f = work / f"{fname}_{idx}.txt"
            if not f.exists():
                tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
                res["errors"].append(f"corner={corner} vdd={v:g}: ngspice wrote no {f.name} (rc={r.returncode}):\n{tail}")
                continue
            with open(f) as fh:
                header = [h.lower() for h in fh.readline().split()]
            data = np.loadtxt(f, skiprows=1, ndmin=2)
            col = {h: k for k, h in enumerate(header)}
            t, x = data[:, 0], data[:, col[f"v(ramp{'d' if mode == 'dc' else 't'})"]]
            for i in mine:
                y = data[:, col[f"v({i.node})"]]
                if mode == "dc":
                    a = analyse_dc(x, y, v, i.inverting)
                else:
                    a = analyse(t, x, y, v, i.inverting)
                if mode == "qs":
                    # the slower ramp's VTs beside the reported ones, and the larger move
                    base = res["tran"].get(i.key, {}).get(f"{v:g}")
                    if base is None:
                        continue
                    base["qs_vt_plus"], base["qs_vt_minus"] = a["vt_plus"], a["vt_minus"]
                    base["qs_shift"] = qs_shift(base, a)
                    continue
                a.update(cell=i.cell.name, pin=i.pin, others=i.others, role=i.cell.role, mode=mode)
                res[mode].setdefault(i.key, {})[f"{v:g}"] = a
    res["wall_time_s"] = round(time.time() - t0, 2)
    return res


def judge(results: dict, vdds: list[float]) -> list[str]:
    """Per-cell failure messages (empty list: pass)."""
    fails = []
    for corner, res in results.items():
        fails += res["errors"]
        for key, per in res["tran"].items():
            for vk, a in per.items():
                v = float(vk)
                ctx = f"{a['cell']} input {a['pin']} corner={corner} vdd={vk}"
                if a["role"] == "schmitt":
                    if a["window"] is None:
                        fails.append(f"{ctx}: output never crossed VDD/2 (VT+={a['vt_plus']}, VT-={a['vt_minus']})")
                    elif a["window"] < MIN_WINDOW_FRAC * v:
                        fails.append(f"{ctx}: hysteresis window {a['window'] * 1e3:.1f} mV "
                                     f"({a['window'] / v:.1%} of VDD) < {MIN_WINDOW_FRAC:.0%} of VDD "
                                     f"({MIN_WINDOW_FRAC * v * 1e3:.0f} mV); VT+={a['vt_plus']:.4f} V "
                                     f"VT-={a['vt_minus']:.4f} V")
                    if a["rail_err_frac"] > RAIL_FRAC:
                        fails.append(f"{ctx}: output not restored to the rails: {a['rail_err_frac']:.1%} "
                                     f"of VDD off (limit {RAIL_FRAC:.0%})")
                elif a["role"] == "ref" and a["cell"] in HYST_REF:
                    if a["window"] is None or abs(a["window"]) > REF_MAX_FRAC * v:
                        fails.append(f"{ctx}: reference cell without feedback shows window "
                                     f"{a['window']} V (> {REF_MAX_FRAC:.0%} of VDD): bench not quasi-static")
                # QUASI-STATIC: the same ramp QS_FACTOR x slower must not move a VT
                if "qs_shift" not in a:
                    fails.append(f"{ctx}: no slower-ramp run (--check-ramp 0?): quasi-static not shown")
                elif a["qs_shift"] is None:
                    if a["vt_plus"] is not None and a["vt_minus"] is not None:
                        fails.append(f"{ctx}: not quasi-static: the {res['qs_factor']:g}x slower ramp "
                                     f"has no VDD/2 crossing where this one has (VT+={a['qs_vt_plus']}, "
                                     f"VT-={a['qs_vt_minus']})")
                elif a["qs_shift"] > QS_SHIFT_MAX:
                    fails.append(f"{ctx}: not quasi-static: a {res['qs_factor']:g}x slower ramp moves "
                                 f"VT+ {a['vt_plus'] * 1e3:.2f} -> {a['qs_vt_plus'] * 1e3:.2f} mV, VT- "
                                 f"{a['vt_minus'] * 1e3:.2f} -> {a['qs_vt_minus'] * 1e3:.2f} mV "
                                 f"(limit {QS_SHIFT_MAX * 1e3:.2f} mV)")
    return fails


def run(cells=None, corners=("tt", "ss"), vdds=(1.8, 0.5), netlist_dir="build/ext", kind="c",
        verilog_dir="verilog", out_dir="build/hyst", ramp_scale=1.0, netlists=None,
        kit=True, refs=True, points=None, qs=QS_FACTOR) -> dict:
    """Run every corner (in parallel, one ngspice session each); returns the summary dict.
    netlists: {cell: path} overrides <netlist_dir>/<cell>.<kind>.spice (e.g. a damaged copy);
    refs/kit: include the reference cells (racmp__inv_1, xor2_1, or4_1) and the kit cells."""
    from concurrent.futures import ThreadPoolExecutor
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    schmitt = list(cells or SCHMITT)
    names = schmitt + ([c for c in dict.fromkeys(HYST_REF + NM_REF) if c not in schmitt] if refs else [])
    if kit:
        names += list(KIT_CELLS)

    def role_of(n):
        return "schmitt" if n in schmitt else "ref"
    loaded, errors = load_cells(names, netlist_dir, kind, verilog_dir, out_dir, role_of, netlists)
    vdds = list(vdds)
    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(run_corner, loaded, c, vdds, out_dir, ramp_scale, points, qs) for c in corners}
        results = {c: f.result() for c, f in futs.items()}
    fails = [f"{n}: {e}" for n, e in errors.items()] + judge(results, vdds)
    summary = {"schmitt": schmitt, "criteria": {"min_window_frac": MIN_WINDOW_FRAC,
                                                "ref_max_frac": REF_MAX_FRAC, "rail_frac": RAIL_FRAC,
                                                "qs_factor": qs, "qs_shift_max": QS_SHIFT_MAX},
               "netlist_dir": str(netlist_dir), "kind": kind, "ramp_scale": ramp_scale,
               "points": {f"{v:g}": ramp_points(v, points) for v in vdds}, "vdds": vdds,
               "corners": list(corners), "results": results,
               "load_errors": errors, "failures": fails, "pass": not fails}
    (out_dir / "hysteresis.json").write_text(json.dumps(summary, indent=1))
    return summary


# --------------------------------------------------------------------------- report

def _mv(x):
    if x is None:
        return "-"
    t = f"{x * 1e3:.0f}"
    return "0" if t == "-0" else t


def _v(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


def _time(x):
    return f"{x * 1e6:g} us" if x < 1e-3 else (f"{x * 1e3:g} ms" if x < 1 else f"{x:g} s")


def write_report(summary: dict, path: Path, signoff_dir=None, func_dir=None, check=None):
    R = summary["results"]
    corners, vdds = summary["corners"], summary["vdds"]
    L = ["# Schmitt-trigger cells (issue 5)", "",
         "Generated by `python -m racmp.char.hysteresis` (src/racmp/char/hysteresis.py); do not edit.",
         f"Netlists: `{summary['netlist_dir']}/<cell>.{summary['kind']}.spice` (Magic extraction with C "
         "parasitics); kit cells from `$PDK_ROOT/" + KIT_SPICE + "` (read at run time).", "",
         "Topologies and the reason for each are in `src/racmp/cells/schmitt.py`, sizes in "
         "`sizing/devices.csv`.", ""]
    L += ["## Criterion", "",
          f"Every Schmitt cell, every input swept (the others non-controlling), tt and ss, every supply: "
          f"hysteresis window VT+ - VT- >= {MIN_WINDOW_FRAC:.0%} of VDD and the output within "
          f"{RAIL_FRAC:.0%} of both rails at the sweep ends. racmp__inv_1 (no feedback) must show "
          f"|window| < {REF_MAX_FRAC:.0%} of VDD, or the bench is not quasi-static; and every VT of our "
          f"cells must move by at most {QS_SHIFT_MAX * 1e3:g} mV when the ramp is "
          f"{summary.get('criteria', {}).get('qs_factor', QS_FACTOR):g}x slower (Method). Why 5 %: see the "
          "module docstring (bench resolution < 1 mV; 'logic stage + Schmitt inverter' only reaches "
          "1-2 %; 25 mV at 0.5 V is several sigma of lvt threshold mismatch).", "",
          f"Result: **{'PASS' if summary['pass'] else 'FAIL'}**", ""]
    if summary["failures"]:
        L += ["Failures:", ""] + [f"- {m}" for m in summary["failures"]] + [""]
    L += ["## Method", "",
          "One ngspice session per corner; each (cell, swept input) of our cells (Schmitt cells, "
          "racmp__inv_1, xor2_1, or4_1) is one instance on a shared ramp "
          "0 -> VDD -> 0 (" + ", ".join(f"{v:g} V: {_time(ramp_time(v) * summary['ramp_scale'])} each way"
                                         for v in vdds) + f"), {TEMP:g} C, maximum time step "
          "1/" + " and 1/".join(f"{summary['points'][f'{v:g}']} of the {v:g} V ramp" for v in vdds) + " ("
          + ", ".join(f"{v / summary['points'][f'{v:g}'] * 1e3:.3g} mV of input" for v in vdds)
          + "). VT+/VT-: input where the output "
          "crosses VDD/2 on the rising/falling ramp. A transient ramp is used as the DC sweep because "
          "ngspice's .dc does not follow a branch through the fold of a Schmitt curve (it re-solves "
          "from scratch and lands on either branch).", "",
          "Why so slow: a Schmitt cell leaves its vanishing branch late, by a lag that falls only as "
          "(ramp time)^(-2/3) (slow passage through the fold; worst row, stxor2_1 A ss 0.5 V VT-: "
          "245.2 mV at 4 ms, 251.1 at 100 ms, 251.7 at 1 s), so a 2x slower ramp moves a VT by only "
          "37 % of its remaining lag. Error of a VT: <= 0.17 mV of lag left at 1 s (0.05 mV at 1.8 V, "
          "10 ms), and ngspice may switch up to one time step early (runs with 2-7x finer steps move "
          "every VT by <= 0.20 mV at 1.8 V, <= 0.13 mV at 0.5 V, tt and ss): within 0.4 mV of the "
          "quasi-static value.", ""]
    qs = check or qs_worst(summary)
    if qs:
        if qs["max_dv"] is None:
            L += [f"Quasi-static check ({qs['scale']:g}x slower ramps, same session): no result.", ""]
        else:
            L += [f"Quasi-static check, in every run (the same session re-runs every supply with the "
                  f"ramps {qs['scale']:g}x slower, same input step): every VT of our cells must move by "
                  f"at most {QS_SHIFT_MAX * 1e3:.2f} mV, or the run fails. Largest move: "
                  f"{qs['max_dv'] * 1e3:.2f} mV ({qs['where']}).", ""]
    L += ["## Hysteresis (VT+ / VT- / window, mV)", "",
          "| cell | input (others) | " + " | ".join(f"{c} {v:g} V" for c in corners for v in vdds) + " |",
          "|---|---|" + "---|" * (len(corners) * len(vdds))]
    first = R[corners[0]]["tran"]
    for key in first:
        a0 = next(iter(first[key].values()))
        oth = " ".join(f"{p}={b}" for p, b in a0["others"].items()) or "-"
        cells = []
        for c in corners:
            for v in vdds:
                a = R[c]["tran"].get(key, {}).get(f"{v:g}")
                if a is None:
                    cells.append("-")
                    continue
                w = a["window"]
                cells.append(f"{_mv(a['vt_plus'])} / {_mv(a['vt_minus'])} / **{_mv(w)}**"
                             + ("" if w is None else f" ({w / v:.0%})".replace("(-0%)", "(0%)")))
        name = a0["cell"] + ("" if a0["role"] == "schmitt" else " (no Schmitt)")
        L.append(f"| {name} | {a0['pin']} ({oth}) | " + " | ".join(cells) + " |")
    L += ["", "## Noise margins at 0.5 V (mV)", "",
          "Unity-gain definition per branch: VIL on the rising-input branch, VIH on the falling-input "
          "branch; inverting: NML = VIL - Vout(VIH), NMH = Vout(VIL) - VIH; non-inverting: "
          "NML = VIL - Vout(VIL), NMH = Vout(VIH) - VIH. Input A swept, the others non-controlling. "
          "VTC: the quasi-static ramp branches for our cells, `.dc` for the kit's (their hvt "
          "pull-ups at 0.5 V are too slow for any ramp to be quasi-static; without hysteresis one "
          ".dc curve is exact). For a Schmitt cell VIL > VIH (the accepted low and high input "
          "ranges overlap by about the window), so NML + NMH can exceed VDD. 'out' = output at input 0 and VDD.", "",
          "| cell | corner | VTC | VIL | VIH | NML | NMH | min(NML, NMH) | NML+NMH | out at 0 / VDD |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    rows = [("tran", k) for k in first if k.endswith(":A")]
    dcs = R[corners[0]]["dc"]
    rows += [("dc", k) for k in dcs if k.endswith(":A")]
    for mode, key in rows:
        for c in corners:
            a = R[c][mode].get(key, {}).get("0.5")
            if a is None:
                continue
            tot = None if a["nml"] is None else a["nml"] + a["nmh"]
            low = None if a["nml"] is None else min(a["nml"], a["nmh"])
            L.append(f"| {a['cell']} | {c} | {'ramp' if mode == 'tran' else '.dc'} | {_mv(a['vil'])} | {_mv(a['vih'])} | {_mv(a['nml'])} | "
                     f"{_mv(a['nmh'])} | {_mv(low)} | {_mv(tot)} | {_mv(a['out_at_0'])} / {_mv(a['out_at_vdd'])} |")
    if signoff_dir or func_dir:
        L += ["", "## Sign-off and extracted truth tables of the Schmitt cells", "",
              "| cell | width um | Magic DRC row/array | KLayout DRC cell/row/array | LVS | truth table tt/ss x 1.8/0.5 V |",
              "|---|---|---|---|---|---|"]
        funcs = {}
        for c in ("tt", "ss"):
            p = Path(func_dir or "") / f"{c}.json"
            if func_dir and p.exists():
                funcs[c] = json.loads(p.read_text())
        for cell in summary["schmitt"]:
            so = {}
            p = Path(signoff_dir or "") / f"{cell}.json"
            if signoff_dir and p.exists():
                so = json.loads(p.read_text())["checks"]

            def cnt(k):
                return str(so[k]["count"]) if k in so and "count" in so[k] else "-"
            lvs = "-" if "lvs" not in so else ("match" if so["lvs"]["ok"] else "FAIL")
            width = "-"
            try:
                import gdstk
                g = json.loads(p.read_text())["gds"]
                c0 = next(x for x in gdstk.read_gds(g).cells if x.name == cell)
                (x0, _), (x1, _) = c0.get_polygons(layer=235, datatype=4)[0].bounding_box()
                width = f"{x1 - x0:.2f}"
            except Exception:  # noqa: BLE001 - the width is informative only
                pass
            ft = []
            for c in ("tt", "ss"):
                for v in ("1.8", "0.5"):
                    try:
                        ft.append("ok" if funcs[c]["cells"][cell]["vdd"][v]["pass"] else "FAIL")
                    except KeyError:
                        ft.append("-")
            L.append(f"| {cell} | {width} | {cnt('magic_drc_row')}/{cnt('magic_drc_array')} | "
                     f"{cnt('klayout_drc_cell')}/{cnt('klayout_drc_row')}/{cnt('klayout_drc_array')} | {lvs} | "
                     f"{' '.join(ft)} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text("\n".join(L) + "\n")
    os.replace(tmp, path)


def qs_worst(summary: dict) -> dict | None:
    """Largest VT move of the quasi-static check over every row of a run (None without one)."""
    scale = summary.get("criteria", {}).get("qs_factor", 0)
    if not scale:
        return None
    worst, where = None, ""
    for c, res in summary["results"].items():
        for key, per in res["tran"].items():
            for vk, a in per.items():
                for q in ("vt_plus", "vt_minus"):
                    b = a.get(f"qs_{q}")
                    if a[q] is not None and b is not None and (worst is None or abs(a[q] - b) > worst):
                        worst, where = abs(a[q] - b), f"{key} {c} {vk} V {q}"
    return {"scale": scale, "max_dv": worst, "where": where}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.char.hysteresis", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", default=",".join(SCHMITT), help="Schmitt cells to judge")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--kind", default="c")
    ap.add_argument("--verilog-dir", default="verilog")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdd", default="1.8,0.5")
    ap.add_argument("--out-dir", default="build/hyst")
    ap.add_argument("--ramp-scale", type=float, default=1.0)
    ap.add_argument("--check-ramp", type=float, default=QS_FACTOR,
                    help="the quasi-static check of every run: the ramps this many times slower "
                         f"(same session); every VT must move <= {QS_SHIFT_MAX * 1e3:g} mV "
                         "(0: no check, and the run fails)")
    ap.add_argument("--no-kit", action="store_true", help="leave out the kit cells")
    ap.add_argument("--no-refs", action="store_true", help="leave out racmp__inv_1/xor2_1/or4_1")
    ap.add_argument("--report", default=None, help="write the markdown report here (reports/schmitt.md)")
    ap.add_argument("--from-json", action="store_true",
                    help="no simulation: judge and report <out-dir>/hysteresis.json")
    ap.add_argument("--signoff-dir", default=None)
    ap.add_argument("--func-dir", default=None)
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    vdds = [float(v) for v in a.vdd.split(",") if v]
    kw = dict(cells=[c for c in a.cells.split(",") if c], corners=corners, vdds=vdds,
              netlist_dir=a.netlist_dir, kind=a.kind, verilog_dir=a.verilog_dir, kit=not a.no_kit, refs=not a.no_refs)
    if a.from_json:
        s = json.loads((Path(a.out_dir) / "hysteresis.json").read_text())
        s["failures"] = [f"{n}: {e}" for n, e in s["load_errors"].items()] + judge(s["results"], s["vdds"])
        s["pass"] = not s["failures"]
    else:
        s = run(out_dir=a.out_dir, ramp_scale=a.ramp_scale, qs=a.check_ramp, **kw)
    check = qs_worst(s)
    if check and check["max_dv"] is not None:
        print(f"ramp x{check['scale']:g} slower: VT+/VT- move by at most {check['max_dv'] * 1e3:.2f} mV "
              f"({check['where']}; limit {QS_SHIFT_MAX * 1e3:g} mV)")
    for c in corners:
        for key, per in s["results"][c]["tran"].items():
            row = " ".join(f"{vk}V: VT+={_v(x['vt_plus'])} VT-={_v(x['vt_minus'])} win={_mv(x['window'])}mV"
                           for vk, x in per.items())
            print(f"[{c}] {key:22s} {row}")
    if a.report:
        write_report(s, Path(a.report), a.signoff_dir, a.func_dir, check)
        print(f"report -> {a.report}")
    if s["failures"]:
        for m in s["failures"]:
            print("FAIL " + m)
        return 1
    print(f"PASS: every Schmitt cell shows >= {MIN_WINDOW_FRAC:.0%} VDD hysteresis at {','.join(corners)} x "
          f"{','.join(f'{v:g}' for v in vdds)} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
