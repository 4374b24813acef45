"""A generic ngspice bench: ONE session, models loaded once, many analyses.

The characterizer (liberty.py), its accuracy test and the kit comparison (vs_kit.py) all describe
what they want as a `Bench`: subcircuits, instances, ammeters (0 V sources whose current is saved),
PWL stimulus sources and load capacitors whose values are functions of a "point", DC sources for
operating-point states.  `Bench.run` writes one deck whose `.control` block

  * for every op state: `alter` the DC sources, `op`, `write op_<k>.raw`;
  * for every point: `alter @src[pwl] = [...]` and `alter cap = value`, `tran`, `write pt_<k>.raw`;
  * optionally one `dc` sweep of a source per entry of `dc_sweeps`;

and returns the parsed binary rawfiles as numpy arrays (`Raw`).  The session echoes a progress line
per point, streamed to the caller's `progress` callback.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return root


# --------------------------------------------------------------------------- netlists

def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_blocks(path: Path | str, names: set[str] | None = None) -> dict[str, tuple[list[str], str]]:
    """`{name: (ports, text)}` of the .subckt blocks of a file (only `names` if given)."""
    out: dict[str, tuple[list[str], str]] = {}
    cur: list[str] | None = None
    name = ports = None
    for ln in _join_continuations(Path(path).read_text()):
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            f = ln.split()
            name, ports = f[1], [p for p in f[2:] if "=" not in p]
            cur = [ln] if names is None or name in names else None
        elif low.startswith(".ends"):
            if cur is not None:
                cur.append(ln)
                out[name] = (ports, "\n".join(cur) + "\n")
            cur = None
        elif cur is not None:
            cur.append(ln)
    return out


def canonical_subckt(text: str) -> str:
    """The same .subckt with its element lines in a fixed order and renamed in that order.
    Magic numbers its devices and parasitic capacitors in an order that changes from one
    extraction to the next (same circuit); ngspice's results then differ in the 5th digit and a
    Liberty run would not be reproducible.  Two-terminal elements get their nodes sorted."""
    lines = text.splitlines()
    head, body, tail = lines[0], lines[1:-1], lines[-1]
    keyed = []
    for ln in body:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        kind = f[0][0].upper()
        rest = f[1:]
        if kind in "CR" and len(rest) >= 3:
            rest = sorted(rest[:2]) + rest[2:]
        keyed.append((kind, rest))
    keyed.sort()
    count: dict[str, int] = {}
    out = [head]
    for kind, rest in keyed:
        k = count[kind] = count.get(kind, -1) + 1
        out.append(f"{kind}{k} {' '.join(rest)}")
    return "\n".join(out + [tail]) + "\n"


def cell_netlist(cell: str, netlist_dir: Path | str, kind: str = "c") -> tuple[list[str], str]:
    """Ports and text of our extracted cell `<netlist_dir>/<cell>.<kind>.spice` (canonical
    element order, see canonical_subckt)."""
    path = Path(netlist_dir) / f"{cell}.{kind}.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make signoff` first")
    blocks = subckt_blocks(path)
    if cell not in blocks:
        raise RuntimeError(f"{path}: no .subckt {cell}")
    ports, _ = blocks[cell]
    return ports, "".join(canonical_subckt(t) for _, t in blocks.values())


def kit_netlists(cells: list[str]) -> dict[str, tuple[list[str], str]]:
    """The kit's own SPICE of `cells`, read from $PDK_ROOT at run time (never copied)."""
    path = Path(pdk_root()) / KIT_SPICE
    blocks = subckt_blocks(path, set(cells))
    missing = set(cells) - set(blocks)
    if missing:
        raise RuntimeError(f"{path}: no subckt {sorted(missing)}")
    return blocks


# --------------------------------------------------------------------------- raw files

@dataclass
class Raw:
    names: list[str]
    data: np.ndarray            # (points, variables)

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.index[name.lower()]]
        except KeyError:
            raise KeyError(f"{name} not in raw file ({len(self.names)} vectors)") from None

    @property
    def index(self) -> dict[str, int]:
        if not hasattr(self, "_index"):
            self._index = {n.lower(): i for i, n in enumerate(self.names)}
        return self._index


def read_raw(path: Path | str) -> Raw:
    """ngspice binary rawfile, real data (tran, op, dc)."""
    blob = Path(path).read_bytes()
    k = blob.index(b"Binary:\n")
    head = blob[:k].decode(errors="replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    in_vars = False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            raise RuntimeError(f"{path}: complex data not supported")
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars and ln.strip():
            names.append(ln.split()[1])
    if nvar is None or npts is None or len(names) != nvar:
        raise RuntimeError(f"{path}: bad rawfile header")
    data = np.frombuffer(blob[k + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return Raw(names, data.copy())


# --------------------------------------------------------------------------- the bench

def fmt(x: float) -> str:
    return f"{x:.9g}"


@dataclass
class Bench:
    corner: str                  # model section: tt, ss, ff, ...
    vdd: float
    temp: float = 25.0
    title: str = "racmp bench"
    options: str = ""
    subckts: dict = field(default_factory=dict)   # cell -> text
    lines: list = field(default_factory=list)
    saves: list = field(default_factory=list)
    pwl: dict = field(default_factory=dict)       # source -> fn(point) -> [(t, V)]
    caps: dict = field(default_factory=dict)      # capacitor -> fn(point) -> F
    dcs: dict = field(default_factory=dict)       # DC source -> default volts

    def add_subckt(self, cell: str, text: str):
        self.subckts.setdefault(cell, text)

    def inst(self, name: str, cell: str, nodes: list[str]):
        self.lines.append(f"X{name} {' '.join(nodes)} {cell}")

    def ammeter(self, name: str, plus: str, minus: str):
        """0 V source from `plus` to `minus`; i(name) > 0 when current flows plus -> minus."""
        self.lines.append(f"V{name} {plus} {minus} dc 0")
        self.saves.append(f"i(v{name})")

    def source(self, name: str, node: str, wave: Callable[[dict], list[tuple[float, float]]]):
        """PWL source `V<name>` on `node`, re-shaped per point by `wave(point)`."""
        self.pwl[name] = (node, wave)   # note: `alter` takes < 1000 numbers (< 500 PWL points)
        self.saves.append(f"v({node})")

    def dc(self, name: str, node: str, volts: float = 0.0, save: bool = False):
        self.dcs[name] = volts
        self.lines.append(f"V{name} {node} 0 dc {fmt(volts)}")
        if save:
            self.saves.append(f"i(v{name})")

    def cap(self, name: str, node: str, value: Callable[[dict], float] | float):
        fn = value if callable(value) else (lambda p, v=value: v)
        self.caps[name] = (node, fn)
        self.lines.append(f"C{name} {node} 0 1e-15")

    def save(self, *vecs: str):
        self.saves.extend(vecs)

    # ----------------------------------------------------------------- deck
    def deck(self, points: list[dict], ops: list[dict], dc_sweeps: list[dict]) -> str:
        lib = Path(pdk_root()) / MODEL_LIB
        d = [f"* {self.title}", f".lib \"{lib}\" {self.corner}", f".temp {fmt(self.temp)}",
             f".option nomod {self.options}".strip(), f"Vvdd vdd 0 dc {fmt(self.vdd)}"]
        d += [self.subckts[c] for c in sorted(self.subckts)]
        first = points[0] if points else {}
        for name, (node, wave) in sorted(self.pwl.items()):
            pts = wave(first) if points else [(0.0, 0.0), (1.0, 0.0)]
            d.append(f"V{name} {node} 0 pwl({' '.join(fmt(x) for tv in pts for x in tv)})")
        d += self.lines
        c = [".control", "set noaskquit", "set filetype=binary",
             "save " + " ".join(dict.fromkeys(self.saves))]
        for k, op in enumerate(ops):
            for name, volts in sorted(op.items()):
                if name in self.pwl:       # a PWL source held at a constant for the op
                    c.append(f"alter @v{name}[pwl] = [ 0 {fmt(volts)} 1 {fmt(volts)} ]")
                else:
                    c.append(f"alter v{name} dc = {fmt(volts)}")
            c += ["op", f"write op_{k}.raw", "destroy all"]
        if ops:      # back to the defaults for the transients
            for name, volts in sorted(self.dcs.items()):
                c.append(f"alter v{name} dc = {fmt(volts)}")
        for k, p in enumerate(points):
            for name, (node, wave) in sorted(self.pwl.items()):
                pts = wave(p)
                c.append(f"alter @v{name}[pwl] = [ {' '.join(fmt(x) for tv in pts for x in tv)} ]")
            for name, (node, fn) in sorted(self.caps.items()):
                c.append(f"alter c{name} = {fmt(fn(p))}")
            c.append(f"tran {fmt(p['tstep'])} {fmt(p['tstop'])} 0 {fmt(p['tmax'])}")
            c += [f"write pt_{k}.raw", "destroy all", f"echo RACMP_POINT {k + 1} {len(points)}"]
        for k, s in enumerate(dc_sweeps):
            for name, volts in sorted(s.get("set", {}).items()):
                c.append(f"alter v{name} dc = {fmt(volts)}")
            c += [f"dc v{s['src']} {fmt(s['start'])} {fmt(s['stop'])} {fmt(s['step'])}",
                  f"write dc_{k}.raw", "destroy all", f"echo RACMP_DC {k + 1} {len(dc_sweeps)}"]
        c += ["quit", ".endc", ".end"]
        return "\n".join(d + c) + "\n"

    # ----------------------------------------------------------------- run
    def run(self, work: Path | str, points: list[dict] = (), ops: list[dict] = (),
            dc_sweeps: list[dict] = (), progress: Callable[[str], None] | None = None):
        """Run the session in `work` (emptied first). Returns (ops, points, dc sweeps) as Raw lists."""
        points, ops, dc_sweeps = list(points), list(ops), list(dc_sweeps)
        work = Path(work)
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        (work / "deck.sp").write_text(self.deck(points, ops, dc_sweeps))
        spinit = Path(pdk_root()) / "sky130A/libs.tech/combined/spinit"
        if spinit.exists():
            shutil.copy(spinit, work / ".spiceinit")
        t0 = time.time()
        env = dict(os.environ, OMP_NUM_THREADS="1")
        log = []
        with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=env) as proc:
            for line in proc.stdout:
                log.append(line)
                if progress and line.startswith(("RACMP_POINT", "RACMP_DC")):
                    f = line.split()
                    progress(f"{f[0][6:].lower()} {f[1]}/{f[2]} ({time.time() - t0:.0f} s)")
        (work / "ngspice.log").write_text("".join(log))
        tail = "".join(log[-25:])
        names = ([f"op_{k}.raw" for k in range(len(ops))] + [f"pt_{k}.raw" for k in range(len(points))]
                 + [f"dc_{k}.raw" for k in range(len(dc_sweeps))])
        missing = [n for n in names if not (work / n).exists()]
        if proc.returncode != 0 or missing:
            raise RuntimeError(f"ngspice in {work} failed (rc={proc.returncode}, missing "
                               f"{missing[:3]}{'...' if len(missing) > 3 else ''}); log tail:\n{tail}")
        errs = [ln for ln in log if re.match(r"^\s*error", ln, flags=re.I)
                or re.match(r"^\s*(alter|tran|op|dc|write|save|meas\w*):", ln)
                or "too many args" in ln]
        if errs:
            raise RuntimeError(f"ngspice in {work} reported errors: {''.join(errs[:5])}")
        return ([read_raw(work / f"op_{k}.raw") for k in range(len(ops))],
                [read_raw(work / f"pt_{k}.raw") for k in range(len(points))],
                [read_raw(work / f"dc_{k}.raw") for k in range(len(dc_sweeps))])


# --------------------------------------------------------------------------- waveform measures

def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float,
             before: float = np.inf, last: bool = False) -> float:
    """Time of the first (or last) crossing of `level` in the given direction in (after, before);
    nan if none."""
    m = (t >= after) & (t <= before)
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        return float("nan")
    i0, i1 = idx[0], idx[-1]
    yy = y[i0:i1 + 1] - level
    if rising:
        hit = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        hit = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if hit.size == 0:
        return float("nan")
    j = i0 + (hit[-1] if last else hit[0])
    y0, y1 = y[j] - level, y[j + 1] - level
    return float(t[j] + (t[j + 1] - t[j]) * (-y0) / (y1 - y0))


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] (linear interpolation at the ends)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)
