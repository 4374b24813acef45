"""Hysteresis and noise margins of the Schmitt-trigger cells, on extracted netlists.

python -m racmp.char.hysteresis [--netlist-dir build/ext] [--kind c] [--corners tt,ss]
    [--vdd 1.8,0.5] [--out-dir build/hyst] [--report reports/schmitt.md]
    [--signoff-dir build/signoff] [--func-dir build/func] [--cells a,b] [--ramp-scale 1]
    [--check-ramp 2] [--no-kit] [--no-refs]
Exits 1 when a Schmitt cell fails the criterion below (one FAIL line per cell, input, corner and
supply) or the reference inverter shows hysteresis.

Bench: ONE ngspice session per corner (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
<corner>`, models loaded once) holds every cell instance at once: one instance per (cell, swept
input), the other inputs at a non-controlling value (the first assignment, in binary order, for
which the output follows the swept input: B=1 for a NAND, 0 for NOR/OR/XOR). Every swept input
hangs on one ramp node that goes 0 -> VDD -> 0 (B-source scaled by the supply node, so `alter`
of VDD and of the ramp time re-uses the deck for every supply).

Why a slow transient ramp and not `.dc`: a Schmitt cell's DC transfer curve folds back; ngspice's
.dc re-solves a point from scratch (gmin/source stepping) when Newton fails at the fold and lands
on either branch, so an up and a down .dc sweep of a schematic Schmitt inverter gave the same
jittering curve (no hysteresis). A transient ramp follows the branch it is on. The ramp is slow
(RAMP_TIME: 200 us at 1.8 V, 4 ms at 0.5 V for 0 -> VDD) because a Schmitt cell lags the ramp at
its fold (the output leaves the vanishing branch slowly): with 200 us at ss 0.5 V, VT- came out
up to 28 mV low (stxor2); 2 ms and 4 ms differ by < 4 mV, 4 ms and 8 ms by < 2.5 mV.
`--check-ramp 2` re-runs with twice the ramp time and the report states the largest VT+/VT- shift
(the bench's dynamic error). The sweep is therefore a quasi-static DC sweep up and down. Our
cells without hysteresis (racmp__inv_1, xor2_1, or4_1) get the same ramp. The kit cells are
swept by `.dc` instead (no fold, one exact curve): their hvt pull-ups are so slow at 0.5 V that
no affordable ramp is quasi-static for them (at 4 ms the kit inv_1 still lags by ~30 mV).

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
  |window| < 1 mV, and the ramp-rate check moves VT+/VT- by < 1 mV; (2) it rejects the cheap
  "logic stage + Schmitt inverter" cells, whose input-referred window is the Schmitt stage's
  divided by the logic stage's gain: 0.9 % (1.8 V) and 2.2 % (0.5 V) of VDD in a schematic tt
  simulation (see cells/schmitt.py); (3) 25 mV at 0.5 V is several times the threshold mismatch
  of these small lvt devices (sigma(Vt) of a 0.42 x 0.35 um lvt nfet is a few mV), so a window
  that passes here does not close from mismatch alone, and it is about the amplitude of supply
  bounce/crosstalk a 0.5 V near-threshold path must ignore (10 % of its 250 mV switching
  swing around VDD/2).
The reference cell racmp__inv_1 (no Schmitt) must show |window| < REF_MAX_FRAC (1 %) of VDD:
otherwise the bench itself makes hysteresis (ramp too fast) and the run fails.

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

MIN_WINDOW_FRAC = 0.05
REF_MAX_FRAC = 0.01
RAIL_FRAC = 0.01
RAMP_TIME = {1.8: 200e-6, 0.5: 4e-3}      # s, 0 -> VDD (and as long back)
POINTS_PER_RAMP = 4000                    # max time step = ramp time / 4000 (VDD / 4000 per step)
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
    return RAMP_TIME.get(vdd, 200e-6 if vdd >= 1.2 else 4e-3)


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
               points: int = POINTS_PER_RAMP) -> str:
    """Tran instances hang on node rampt (0 -> VDD -> 0 in 2 x V(tr) seconds), dc instances on
    node rampd = V(dcin), swept by .dc (0 during the transient, so they idle there). The tran
    instances have their own supply vddt, switched off during the .dc sweep (the sweep then
    converges in a few iterations per point instead of re-solving idle Schmitt cells)."""
    lib = f"{pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice"
    d = [f"* racmp hysteresis bench, corner {corner}", f".lib \"{lib}\" {corner}", f".temp {TEMP}",
         ".option nomod", "VDD vdd 0 dc 1.8", "VDDT vddt 0 dc 1.8", "VTR tr 0 dc 1e-5",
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
        step = T / points
        c += [f"alter VDD dc = {v:g}", f"alter VDDT dc = {v:g}", f"alter VTR dc = {T:g}",
              "alter VDCIN dc = 0"]
        if tn:
            c += [f"save v(rampt) {tn}", f"tran {step:g} {2 * T:g} 0 {step:g}",
                  f"wrdata {work}/tran_{idx}.txt v(rampt) {tn}", "destroy all"]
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
    r["rail_err_frac"] = max(vdd - hi, lo) / vdd
    return r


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
               ramp_scale: float = 1.0, points: int = POINTS_PER_RAMP) -> dict:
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
    (work / "deck.sp").write_text(build_deck(insts, corner, vdds, ramps, work, points))
    spinit = Path(pdk_root()) / "sky130A/libs.tech/combined/spinit"
    if spinit.exists():
        shutil.copy(spinit, work / ".spiceinit")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    (work / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    res = {"corner": corner, "temp": TEMP, "ramps": {f"{v:g}": ramps[v] for v in vdds},
           "tran": {}, "dc": {}, "errors": []}
    for idx, v in enumerate(vdds):
        for mode in ("tran", "dc"):
            mine = [i for i in insts if i.mode == mode]
            if not mine:
                continue
            f = work / f"{mode}_{idx}.txt"
            if not f.exists():
                tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
                res["errors"].append(f"corner={corner} vdd={v:g}: ngspice wrote no {f.name} (rc={r.returncode}):\n{tail}")
                continue
            with open(f) as fh:
                header = [h.lower() for h in fh.readline().split()]
            data = np.loadtxt(f, skiprows=1, ndmin=2)
            col = {h: k for k, h in enumerate(header)}
            t, x = data[:, 0], data[:, col[f"v(ramp{mode[0]})"]]
            for i in mine:
                y = data[:, col[f"v({i.node})"]]
                a = analyse(t, x, y, v, i.inverting) if mode == "tran" else analyse_dc(x, y, v, i.inverting)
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
    return fails


def run(cells=None, corners=("tt", "ss"), vdds=(1.8, 0.5), netlist_dir="build/ext", kind="c",
        verilog_dir="verilog", out_dir="build/hyst", ramp_scale=1.0, netlists=None,
        kit=True, refs=True, points=POINTS_PER_RAMP) -> dict:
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
        futs = {c: ex.submit(run_corner, loaded, c, vdds, out_dir, ramp_scale, points) for c in corners}
        results = {c: f.result() for c, f in futs.items()}
    fails = [f"{n}: {e}" for n, e in errors.items()] + judge(results, vdds)
    summary = {"schmitt": schmitt, "criteria": {"min_window_frac": MIN_WINDOW_FRAC,
                                                "ref_max_frac": REF_MAX_FRAC, "rail_frac": RAIL_FRAC},
               "netlist_dir": str(netlist_dir), "kind": kind, "ramp_scale": ramp_scale,
               "points": points, "vdds": vdds, "corners": list(corners), "results": results,
               "load_errors": errors, "failures": fails, "pass": not fails}
    (out_dir / "hysteresis.json").write_text(json.dumps(summary, indent=1))
    return summary


# --------------------------------------------------------------------------- report

def _mv(x):
    return "-" if x is None else f"{x * 1e3:.0f}"


def _v(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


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
          f"|window| < {REF_MAX_FRAC:.0%} of VDD, or the bench is not quasi-static. Why 5 %: see the "
          "module docstring (bench resolution < 1 mV; 'logic stage + Schmitt inverter' only reaches "
          "1-2 %; 25 mV at 0.5 V is several sigma of lvt threshold mismatch).", "",
          f"Result: **{'PASS' if summary['pass'] else 'FAIL'}**", ""]
    if summary["failures"]:
        L += ["Failures:", ""] + [f"- {m}" for m in summary["failures"]] + [""]
    L += ["## Method", "",
          "One ngspice session per corner; each (cell, swept input) of our cells (Schmitt cells, "
          "racmp__inv_1, xor2_1, or4_1) is one instance on a shared ramp "
          "0 -> VDD -> 0 (" + ", ".join(f"{v:g} V: {ramp_time(v) * summary['ramp_scale'] * 1e6:g} us each way"
                                         for v in vdds) + f"), {TEMP:g} C. VT+/VT-: input where the output "
          "crosses VDD/2 on the rising/falling ramp. A transient ramp is used as the DC sweep because "
          "ngspice's .dc does not follow a branch through the fold of a Schmitt curve (it re-solves "
          "from scratch and lands on either branch).", ""]
    if check:
        L += [f"Quasi-static check: the same run with the ramps {check['scale']:g}x longer moves VT+ and VT- "
              f"by at most {check['max_dv'] * 1e3:.2f} mV (worst: {check['where']}).", ""]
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
                             + ("" if w is None else f" ({w / v:.0%})"))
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


def ramp_check(base: dict, other: dict, scale: float) -> dict:
    """Largest VT+/VT- difference between two runs (the bench's dynamic error)."""
    worst, where = 0.0, ""
    for c, res in base["results"].items():
        for key, per in res["tran"].items():
            for vk, a in per.items():
                b = other["results"][c]["tran"].get(key, {}).get(vk)
                if not b:
                    continue
                for q in ("vt_plus", "vt_minus"):
                    if a[q] is not None and b[q] is not None and abs(a[q] - b[q]) > worst:
                        worst, where = abs(a[q] - b[q]), f"{key} {c} {vk} V {q}"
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
    ap.add_argument("--check-ramp", type=float, default=0.0,
                    help="also run with the ramps this many times longer and report the VT shift")
    ap.add_argument("--no-kit", action="store_true", help="leave out the kit cells")
    ap.add_argument("--no-refs", action="store_true", help="leave out racmp__inv_1/xor2_1/or4_1")
    ap.add_argument("--report", default=None, help="write the markdown report here (reports/schmitt.md)")
    ap.add_argument("--from-json", action="store_true",
                    help="no simulation: judge and report <out-dir>/hysteresis.json (and its ramp_check/)")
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
        s = run(out_dir=a.out_dir, ramp_scale=a.ramp_scale, **kw)
    check = None
    if a.check_ramp:
        rc = Path(a.out_dir) / "ramp_check"
        if a.from_json:
            s2 = json.loads((rc / "hysteresis.json").read_text())
        else:
            s2 = run(out_dir=rc, ramp_scale=a.ramp_scale * a.check_ramp, **kw)
        check = ramp_check(s, s2, s2["ramp_scale"] / s["ramp_scale"])
        print(f"ramp x{a.check_ramp:g}: VT+/VT- move by at most {check['max_dv'] * 1e3:.2f} mV ({check['where']})")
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
