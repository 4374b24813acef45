"""The simulator layer: the kit's models, subcircuit readers, binary rawfiles, and ngspice
sessions (`Session`: `ngspice -p`, commands through a pipe, models and netlist loaded ONCE).

The characterizer (racmp.char.job), its accuracy test and the kit comparison (vs_kit.py) describe
what they want as a `Bench`: subcircuits, instances, ammeters (0 V sources whose current is saved),
PWL stimulus sources and load capacitors whose values are functions of a "point", DC sources for
operating-point states.  `Bench.open(work)` starts a session on its netlist; each
`BenchSession.batch(points, ops, dc_sweeps)`

  * for every op state: `alter` the DC sources, `op`, `write op_<k>.raw`;
  * for every point: `alter @src[pwl] = [...]` and `alter cap = value`, `tran`, `write pt_<k>.raw`;
  * optionally one `dc` sweep of a source per entry of `dc_sweeps`;

and returns the parsed binary rawfiles as numpy arrays (`Raw`); a later batch can depend on what
an earlier one measured (the characterizer's pilot runs set its windows).  `Bench.run` is one
batch in a session of its own.  Every session runs with `set num_threads=1` (one core).

Models: `model_header(section)` includes, from the kit's combined library where it lies, the
section's parameters and its continuous models (fets, bjts, diodes, resistors, capacitors) and
leaves out its "legacy discrete models (RF, vpp caps, SONOS, and SRAM)" (the kit's words), which
no racmp or sky130_fd_sc_hd cell uses and which take 8-11 s of every ngspice start (measured;
0.2 s without them).  tests/cases/test_bench.py shows the two give the same operating points and
transients for every device our cells and the kit's cells use.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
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


# --------------------------------------------------------------------------- models

def model_header(section: str, full: bool = False) -> list[str]:
    """Deck lines that load the kit's models of `section` (tt, ss, ff, ...): its `.param` lines
    and its `.include`s of continuous/ (absolute paths into the kit).  `full`: the kit's whole
    `.lib` section instead (legacy discrete models too; slow, for the equivalence test)."""
    lib = Path(pdk_root()) / MODEL_LIB
    if full:
        return [f".lib \"{lib}\" {section}"]
    if not lib.exists():
        raise FileNotFoundError(f"{lib} missing: is PDK_ROOT ({pdk_root()}) the kit's root?")
    out, inside, found = [], False, False
    for ln in lib.read_text().splitlines():
        f = ln.split()
        if f[:2] == [".lib", section]:
            inside = found = True
        elif inside and f[:1] == [".endl"]:
            break
        elif inside and f[:1] == [".param"]:
            out.append(ln.strip())
        elif inside and f[:1] == [".include"] and len(f) == 2:
            if f[1].startswith("continuous/"):
                out.append(f".include \"{lib.parent / f[1]}\"")
    if not found or not any("models_fet" in ln for ln in out):
        raise RuntimeError(f"{lib}: no section '.lib {section}' with continuous fet models")
    return out


def spiceinit(work: Path) -> None:
    """The kit's ngspice start-up file (HSPICE compatibility, no model checks) in `work`, and
    one thread per session."""
    src = Path(pdk_root()) / SPINIT
    text = src.read_text() if src.exists() else ""
    (Path(work) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


# --------------------------------------------------------------------------- sessions

ERROR_RX = re.compile(r"^\s*(error|.*\berror\b:)|too many args|no such vector|"
                      r"timestep too small|singular matrix|^\s*(alter|tran|op|dc|write|save|meas\w*):",
                      re.I)


class SessionError(RuntimeError):
    pass


class Session:
    """An interactive ngspice session (`ngspice -p`, commands through a pipe) on `deck`: the models
    and the netlist are loaded ONCE, then Python decides batch by batch what to simulate next.
    Each command batch ends with `echo RACMP_SYNC_<n>`; the reply is read up to that marker."""

    def __init__(self, deck: str, work: Path | str, *, log_name: str = "ngspice.log",
                 progress: Callable[[str], None] | None = None):
        self.work = Path(work)
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        (self.work / "deck.sp").write_text(deck)
        spiceinit(self.work)
        self.log = open(self.work / log_name, "w")
        self.progress = progress
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1, env=env)
        self.n = 0
        self.runs = 0
        self.sim_s = 0.0
        t0 = time.time()
        out = self.cmd("set noaskquit\nset filetype=binary\nset num_threads=1\nsource deck.sp")
        self.load_s = time.time() - t0
        if not any("Circuit:" in ln for ln in out):
            self.close()
            raise SessionError(f"ngspice did not load {self.work}/deck.sp:\n{''.join(out[-20:])}")

    def cmd(self, text: str, check: bool = True) -> list[str]:
        self.n += 1
        mark = f"RACMP_SYNC_{self.n}"
        self.log.write(text + "\n")
        # written from a thread of its own: a batch larger than the pipe's buffer would otherwise
        # block on stdin while ngspice blocks on the stdout nobody reads yet
        failed = []

        def feed():
            try:
                self.proc.stdin.write(text + f"\necho {mark}\n")
                self.proc.stdin.flush()
            except (BrokenPipeError, OSError) as e:
                failed.append(e)
        writer = threading.Thread(target=feed, daemon=True)
        writer.start()
        out = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self.log.write("".join(out))
                raise SessionError(f"ngspice in {self.work} ended unexpectedly"
                                   f"{' (' + str(failed[0]) + ')' if failed else ''}; last output:\n"
                                   + "".join(out[-25:]))
            if ln.strip() == mark:
                break
            out.append(ln)
            if self.progress and ln.startswith(("RACMP_POINT", "RACMP_DC")):
                self.progress(ln.strip())
        writer.join()
        self.log.write("".join(out))
        self.log.flush()
        if check:
            bad = [ln for ln in out if ERROR_RX.search(ln) and "warning" not in ln.lower()]
            if bad:
                raise SessionError(f"ngspice in {self.work}: {''.join(bad[:5])}")
        return out

    def tran(self, name: str, tstop: float, tmax: float, setup: list[str], saves: list[str],
             tstep: float | None = None) -> Raw:
        """`setup` commands (alter ...), then one transient; returns the saved vectors."""
        raw = self.work / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        t0 = time.time()
        cmds = list(setup) + ["save " + " ".join(dict.fromkeys(saves)),
                              f"tran {fmt(tstep or tmax)} {fmt(tstop)} 0 {fmt(tmax)}",
                              f"write {raw.name}", "destroy all"]
        self.cmd("\n".join(cmds))
        self.sim_s += time.time() - t0
        self.runs += 1
        if not raw.exists():
            raise SessionError(f"ngspice in {self.work}: transient {name} wrote no {raw.name}")
        r = read_raw(raw)
        raw.unlink()
        return r

    def close(self):
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
            self.proc.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def pwl_alter(src: str, pts: list[tuple[float, float]]) -> str:
    """`alter` of a PWL source (ngspice ignores an alter of more than ~1000 numbers)."""
    if len(pts) > 480:
        raise ValueError(f"{src}: {len(pts)} PWL points; alter takes < 500")
    return f"alter @{src.lower()}[pwl] = [ {' '.join(fmt(x) for tv in pts for x in tv)} ]"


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
    pwl: dict = field(default_factory=dict)       # source -> (node, fn(point) -> [(t, V)])
    caps: dict = field(default_factory=dict)      # capacitor -> (node, fn(point) -> F)
    dcs: dict = field(default_factory=dict)       # DC source -> default volts
    full_models: bool = False                     # the kit's whole .lib section (test only)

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
        self.pwl[name] = (node, wave)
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
    def netlist(self) -> str:
        """The deck without analyses: models, subcircuits, sources (PWL at 0 V until altered)."""
        d = [f"* {self.title}", *model_header(self.corner, self.full_models),
             f".temp {fmt(self.temp)}", f".option nomod {self.options}".strip(),
             f"Vvdd vdd 0 dc {fmt(self.vdd)}"]
        d += [self.subckts[c] for c in sorted(self.subckts)]
        for name, (node, _) in sorted(self.pwl.items()):
            d.append(f"V{name} {node} 0 pwl(0 0 1 0)")
        d += self.lines
        return "\n".join(d + [".end"]) + "\n"

    def commands(self, points: list[dict], ops: list[dict], dc_sweeps: list[dict],
                 tag: str = "") -> list[str]:
        # names in lower case: an interactive session does not fold the case of its commands
        c = ["save " + " ".join(dict.fromkeys(v.lower() for v in self.saves))]
        for k, op in enumerate(ops):
            for name, volts in sorted(op.items()):
                if name in self.pwl:       # a PWL source held at a constant for the op
                    c.append(pwl_alter(f"v{name}", [(0, volts), (1, volts)]))
                else:
                    c.append(f"alter v{name.lower()} dc = {fmt(volts)}")
            c += ["op", f"write {tag}op_{k}.raw", "destroy all"]
        if ops:      # back to the defaults for the transients
            for name, volts in sorted(self.dcs.items()):
                c.append(f"alter v{name.lower()} dc = {fmt(volts)}")
        for k, p in enumerate(points):
            for name, (node, wave) in sorted(self.pwl.items()):
                c.append(pwl_alter(f"v{name}", wave(p)))
            for name, (node, fn) in sorted(self.caps.items()):
                c.append(f"alter c{name.lower()} = {fmt(fn(p))}")
            c.append(f"tran {fmt(p['tstep'])} {fmt(p['tstop'])} 0 {fmt(p['tmax'])}")
            c += [f"write {tag}pt_{k}.raw", "destroy all", f"echo RACMP_POINT {k + 1} {len(points)}"]
        for k, s in enumerate(dc_sweeps):
            for name, volts in sorted(s.get("set", {}).items()):
                c.append(f"alter v{name.lower()} dc = {fmt(volts)}")
            c += [f"dc v{s['src'].lower()} {fmt(s['start'])} {fmt(s['stop'])} {fmt(s['step'])}",
                  f"write {tag}dc_{k}.raw", "destroy all", f"echo RACMP_DC {k + 1} {len(dc_sweeps)}"]
        return c

    # ----------------------------------------------------------------- run
    def open(self, work: Path | str, progress: Callable[[str], None] | None = None) -> "BenchSession":
        """A session on this bench's netlist in `work` (emptied first)."""
        return BenchSession(self, Session(self.netlist(), work, progress=progress))

    def run(self, work: Path | str, points: list[dict] = (), ops: list[dict] = (),
            dc_sweeps: list[dict] = (), progress: Callable[[str], None] | None = None):
        """One batch in a session of its own. Returns (ops, points, dc sweeps) as Raw lists."""
        with self.open(work, progress) as s:
            return s.batch(points, ops, dc_sweeps)


class BenchSession:
    def __init__(self, bench: Bench, session: Session):
        self.bench, self.session, self.n = bench, session, 0

    def batch(self, points=(), ops=(), dc_sweeps=()):
        points, ops, dc_sweeps = list(points), list(ops), list(dc_sweeps)
        tag = f"b{self.n}_"
        self.n += 1
        work = self.session.work
        self.session.cmd("\n".join(self.bench.commands(points, ops, dc_sweeps, tag)))
        names = ([f"{tag}op_{k}.raw" for k in range(len(ops))]
                 + [f"{tag}pt_{k}.raw" for k in range(len(points))]
                 + [f"{tag}dc_{k}.raw" for k in range(len(dc_sweeps))])
        missing = [n for n in names if not (work / n).exists()]
        if missing:
            raise SessionError(f"ngspice in {work} wrote no {missing[:3]}"
                               f"{'...' if len(missing) > 3 else ''}")
        raws = [read_raw(work / n) for n in names]
        for n in names:
            (work / n).unlink()
        a, b = len(ops), len(ops) + len(points)
        return raws[:a], raws[a:b], raws[b:]

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
