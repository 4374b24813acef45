"""An interactive ngspice session (`ngspice -p`, commands through a pipe): the models and the
netlist are loaded ONCE, then Python decides run by run what to simulate next (the bisections
of the study need the previous answer before the next transient).

Each command batch ends with `echo RACMP_SYNC_<n>`; the reply is read up to that marker.  Analyses
write binary rawfiles (`write`), parsed with racmp.char.bench.read_raw.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..char.bench import Raw, fmt, pdk_root, read_raw

ERROR_RX = re.compile(r"^\s*(error|.*\berror\b:)|too many args|no such vector|"
                      r"timestep too small|singular matrix", re.I)


class SessionError(RuntimeError):
    pass


class Session:
    def __init__(self, deck: str, work: Path | str, *, log_name: str = "ngspice.log"):
        self.work = Path(work)
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        (self.work / "deck.sp").write_text(deck)
        spinit = Path(pdk_root()) / "sky130A/libs.tech/combined/spinit"
        if spinit.exists():
            shutil.copy(spinit, self.work / ".spiceinit")
        self.log = open(self.work / log_name, "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1, env=env)
        self.n = 0
        self.runs = 0
        self.sim_s = 0.0
        t0 = time.time()
        out = self.cmd("set noaskquit\nset filetype=binary\nsource deck.sp")
        self.load_s = time.time() - t0
        if not any("Circuit:" in ln for ln in out):
            raise SessionError(f"ngspice did not load {self.work}/deck.sp:\n{''.join(out[-20:])}")

    def cmd(self, text: str, check: bool = True) -> list[str]:
        self.n += 1
        mark = f"RACMP_SYNC_{self.n}"
        self.log.write(text + "\n")
        try:
            self.proc.stdin.write(text + f"\necho {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"ngspice in {self.work} died") from None
        out = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self.log.write("".join(out))
                raise SessionError(f"ngspice in {self.work} ended unexpectedly; last output:\n"
                                   + "".join(out[-25:]))
            if ln.strip() == mark:
                break
            out.append(ln)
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
                self.proc.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
            self.proc.wait()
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
