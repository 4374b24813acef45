"""The referee's deck writer and ngspice runner (one batch session per deck, models loaded once).

A `Deck` collects netlist lines (models, subcircuits, sources, instances) and a `.control` block
of analyses; every measurement is an ngspice `meas` (crossing times, integrals, values at a time)
or a vector printed after an `op` / `dc`, read back from ngspice's log by key.
No waveform is written or parsed: the referee measures with ngspice's own `meas`, not with the
Python crossing code of the characterizer.

Integration: Gear (order 2); the characterizer uses the trapezoidal rule, and a different
integrator on the same circuit is part of the check.  reltol=1e-4 with chgtol=1e-18 C makes the
truncation-error control see our fF nodes at 0.5 V (the default chgtol, 1e-14 C, exceeds a whole
node's charge).  Checked against a fine fixed-step run (5 ps, reltol 1e-5) of xor2_2 at ss 0.5 V
(A falling, B high, 8 ns slew, 1 fF): rise transition 3.404 ns, delay 6.451 ns; these options give
3.40 / 6.50 ns, while trtol=1 with chgtol=1e-17 gave 3.50 ns (+2.8 %), the default Gear options
up to +19 % on transitions at tt 1.8 V.
ngspice's `meas` keeps 7 significant digits: a crossing at 20 us is known to 10 ps, which is
0.3 % of the fastest 0.5 V transition.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-18"


class SpiceError(RuntimeError):
    pass


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the referee needs the sky130A models")
    return Path(root)


def subckt_text(path: Path, name: str) -> tuple[list[str], str]:
    """(ports, text) of `.subckt name` in a SPICE file, continuation lines joined."""
    lines, keep, ports = [], False, None
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and keep:
            lines[-1] += " " + raw[1:]
            continue
        f = raw.split()
        if f and f[0].lower() == ".subckt" and f[1] == name:
            keep = True
            ports = [p for p in f[2:] if "=" not in p]
        if keep:
            lines.append(raw)
            if f and f[0].lower() == ".ends":
                return ports, "\n".join(lines) + "\n"
    raise SpiceError(f"{path}: no .subckt {name}")


def extracted_path(cell: str, netlist_dir) -> Path:
    return Path(netlist_dir) / f"{cell}.c.spice"


def extracted(cell: str, netlist_dir) -> tuple[list[str], str]:
    path = extracted_path(cell, netlist_dir)
    if not path.exists():
        raise SpiceError(f"{path} missing (the referee simulates the Magic-extracted netlist with "
                         f"C parasitics): run `make signoff`")
    return subckt_text(path, cell)


def kit(cell: str) -> tuple[list[str], str]:
    return subckt_text(pdk() / KIT_SPICE, cell)


PWL_MIN_GAP = 1e-13    # s: closer corner points are merged (ngspice breakpoints that close stall it)


def pwl(points) -> str:
    """PWL text from [(t, v)]: times increasing; a point within PWL_MIN_GAP of the previous one is
    dropped when it repeats the level, else it raises an error (it would be a vertical edge)."""
    out, last, lastv = [], -1.0, None
    for t, v in points:
        if t <= last + PWL_MIN_GAP:
            if lastv is not None and abs(v - lastv) <= 1e-9:
                continue
            raise SpiceError(f"PWL corner at {t:.6g} s follows {last:.6g} s with a step of level "
                             f"({lastv:g} -> {v:g} V)")
        out.append(f"{t:.15g} {v:.9g}")
        last, lastv = t, v
    return "pwl(" + " ".join(out) + ")"


def ramp_events(v0: float, events, tstop: float):
    """PWL points from a start level and [(t_start, duration, to_level)], held to tstop."""
    pts, v = [(0.0, v0)], v0
    for t, dur, to in sorted(events):
        pts += [(t, v), (t + dur, to)]
        v = to
    pts.append((max(tstop, pts[-1][0] + 1e-12), v))
    return pts


class Deck:
    def __init__(self, model: str, temp: float, title: str, options: str = OPTIONS):
        self.title = title
        self.model = model
        self.temp = temp
        self.options = options
        self.net: list[str] = []
        self.control: list[str] = []
        self.saves: set[str] = set()
        self.subckts: dict[str, list[str]] = {}
        self.sources: dict[str, Path] = {}      # cell -> the SPICE file its subcircuit came from
        self.keys: dict[str, str] = {}      # ngspice name -> caller's key
        self.n = 0

    # ---------------------------------------------------------------- netlist
    def cell(self, name: str, netlist_dir=None, kit_cell: bool = False) -> list[str]:
        """Add a cell's subcircuit once; its ports."""
        if name not in self.subckts:
            ports, text = kit(name) if kit_cell else extracted(name, netlist_dir)
            self.subckts[name] = ports
            self.sources[name] = pdk() / KIT_SPICE if kit_cell else extracted_path(name,
                                                                                   netlist_dir)
            self.net.append(text)
        return self.subckts[name]

    def instance(self, name: str, cell: str, conn: dict, netlist_dir=None,
                 kit_cell: bool = False) -> str:
        """Add the instance line `name` of `cell`, each of the cell's ports (in the order of
        its .subckt) on the node conn[port]; keys of `conn` that are not ports are ignored.  The
        cell's subcircuit is added first if it is not yet (from netlist_dir / kit_cell, as in
        cell()).  The line."""
        if name[:1].lower() != "x":
            raise SpiceError(f"instance {name!r} of {cell}: a subcircuit instance name starts "
                             f"with X")
        if cell not in self.subckts and netlist_dir is None and not kit_cell:
            raise SpiceError(f"instance {name} of {cell}: the cell was not added (cell()) and no "
                             f"netlist_dir is given")
        ports = self.cell(cell, netlist_dir, kit_cell)
        missing = [p for p in ports if p not in conn]
        if missing:
            raise SpiceError(f"{self.sources[cell]}: instance {name} of {cell}: no connection "
                             f"for ports {missing}")
        line = f"{name} " + " ".join(conn[p] for p in ports) + f" {cell}"
        self.add(line)
        return line

    def add(self, line: str):
        self.net.append(line)

    def save(self, *vecs: str):
        self.saves.update(v.lower() for v in vecs)

    # ---------------------------------------------------------------- measurements
    def _name(self, key: str) -> str:
        nm = f"q{self.n}"
        self.n += 1
        self.keys[nm] = key
        return nm

    def _meas(self, nm: str, text: str):
        # meas prints 6-7 digits: absolute times of 10 us carry 10 ps steps; `print` with
        # numdgt=12 gives the vector in full
        self.control += [f"meas tran {nm} {text}", f"print {nm}"]

    def when(self, key, vec: str, level: float, edge: str, frm: float, to: float, which="LAST"):
        """Time of the `which` (LAST or 1, 2, ...) crossing of `level` by `vec` in [frm, to]."""
        self.save(vec)
        self._meas(self._name(key), f"when {vec}={level:.9g} {edge}={which} "
                                    f"from={frm:.12e} to={to:.12e}")

    def integ(self, key, vec: str, frm: float, to: float):
        self.save(vec)
        self._meas(self._name(key), f"integ {vec} from={frm:.12e} to={to:.12e}")

    def find_at(self, key, vec: str, t: float):
        self.save(vec)
        self._meas(self._name(key), f"find {vec} at={t:.12e}")

    def extreme(self, key, vec: str, kind: str, frm: float, to: float):
        """kind: max | min | avg over [frm, to]."""
        self.save(vec)
        self._meas(self._name(key), f"{kind} {vec} from={frm:.12e} to={to:.12e}")

    def echo(self, key, vec: str):
        """After an op: the value of `vec`."""
        self.save(vec)
        nm = self._name(key)
        self.control += [f"let {nm} = {vec}", f"print {nm}"]

    def dc_at(self, key, vec: str, at: float):
        """After a `dc` sweep: the value of `vec` where the swept source is `at`."""
        self.save(vec)
        nm = self._name(key)
        self.control += [f"meas dc {nm} find {vec} at={at:.9g}", f"print {nm}"]

    def dc_when(self, key, vec: str, level: float, edge: str = "CROSS", which: int = 1):
        """After a `dc` sweep: the swept source's value at the `which`-th crossing (RISE, FALL
        or CROSS) of `level` by `vec` (ngspice interpolates between the sweep points)."""
        self.save(vec)
        nm = self._name(key)
        self.control += [f"meas dc {nm} when {vec}={level:.9g} {edge}={which}", f"print {nm}"]

    def tran(self, tstep: float, tstop: float, tmax: float | None = None):
        self.control.append(f"tran {tstep:.9e} {tstop:.9e}" + (f" 0 {tmax:.9e}" if tmax else ""))

    # ---------------------------------------------------------------- run
    def text(self) -> str:
        head = [f"* {self.title}", f".lib {pdk() / MODELS} {self.model}", f".temp {self.temp:g}",
                f".option {self.options}"]
        ctl = [".control", "set num_threads=1", "set noaskquit", "set numdgt=12"]
        if self.saves:
            ctl.append("save " + " ".join(sorted(self.saves)))
        return "\n".join(head + self.net + ctl + self.control + [".endc", ".end"]) + "\n"

    def run(self, work) -> dict:
        """Run the deck in `work` (its own folder); {key: value} (nan where a meas failed)."""
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "deck.cir"
        deck.write_text(self.text())
        log = work / "ngspice.out"
        with open(log, "w") as fh:
            p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=fh,
                               stderr=subprocess.STDOUT)
        out = log.read_text(errors="replace")
        if p.returncode != 0 or "Simulation interrupted" in out or "doAnalyses: TRAN" in out:
            raise SpiceError(f"ngspice failed on {deck} (exit {p.returncode}); see {log}:\n"
                             + "\n".join(ln for ln in out.splitlines()
                                         if "rror" in ln or "abort" in ln)[-2000:])
        vals = {}
        for m in re.finditer(r"^\s*(q\d+)\s+=\s+(\S+)", out, flags=re.M):
            vals[m.group(1)] = m.group(2)
        res = {}
        for nm, key in self.keys.items():
            try:
                res[key] = float(vals[nm])
            except (KeyError, ValueError):
                res[key] = math.nan
        return res
