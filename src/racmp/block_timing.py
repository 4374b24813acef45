"""The routed blocks' timing set-up (issue 41), stated once in spec/limits.toml [blocks.timing]:
the clock period per supply, and per Liberty file the input transition, the load on COMP, the
derate and the RC corner (an OpenRCX rule file of the kit) whose SPEF STA reads with it.

From it:
  * sdc_text(): the SDC of one block at one Liberty file, committed as
    blocks/<x>/racmp_cmp16_<x>.<corner>.sdc (`python -m racmp.blocks sdc` writes them);
  * rc_corners(): the RC corners blocks/flow.tcl extracts (one SPEF each, named after the corner);
  * check_sdc() / check_blocks(): a committed SDC read literally (every line must be a command
    this reader knows, with literal numbers) against the table;
  * read_applied() / check_applied(): what OpenSTA applied (blocks/sta.tcl's write_sdc after
    read_sdc and read_spef, so an override in the STA script shows too) against the table;
  * check_run(): a block run's record (racmp.blocks result.json: the RC rule file each SPEF was
    extracted with, the SPEF each STA run read, what STA applied) against the table.
Each check returns a list of problems ('<block> <corner>: <what> <found>, spec <wanted>'), empty
when all agree; input that cannot be read is a SetupError naming the file (and line or key).
"""
from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "spec" / "limits.toml"
TABLE = "blocks.timing"
# The Liberty files of lib/ (racmp__<corner>.lib), in the kit's naming; each needs its own entry.
LIB_CORNERS = ("tt_025C_1v80", "ss_025C_1v80", "tt_025C_0v50", "ss_025C_0v50")
_CORNER_RE = re.compile(r"(tt|ss|ff|sf|fs)_(\d{3})C_(\d+v\d+)")
_KEYS = {"input_transition_ns", "load_pf", "derate", "rc"}
REL = 1e-6          # relative precision of a comparison: OpenSTA keeps values as 32-bit floats (0.1 -> 0.099999994)


class SetupError(ValueError):
    """A spec entry, SDC or STA output that cannot be read: names the file and the key or line."""


@dataclass(frozen=True)
class Corner:
    name: str                       # 'tt_025C_1v80'
    period_ns: float
    input_transition_ns: float
    load_pf: float
    derate: tuple | None            # None ('none') or (early, late)
    rc: str                         # 'nom'
    rc_rules: str                   # rule file, relative to $PDK_ROOT

    def rules_path(self) -> Path:
        return rules_path(self.rc_rules)


def rules_path(rel: str) -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise SetupError("PDK_ROOT is not set: the RC corners' OpenRCX rule files are under it")
    return Path(os.environ["PDK_ROOT"]) / rel


def _positive(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise SetupError(f"{where}: {v!r} is not a positive number")
    return float(v)


def load_spec(path: Path = SPEC, corners=LIB_CORNERS) -> dict[str, Corner]:
    """{corner: Corner} for every Liberty corner, from [blocks.timing] of `path`."""
    path = Path(path)
    if not path.exists():
        raise SetupError(f"{path}: missing (the block timing set-up is [{TABLE}] there)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SetupError(f"{path}: not TOML ({e})") from None
    tab = data.get("blocks", {}).get("timing")
    if not isinstance(tab, dict):
        raise SetupError(f"{path}: no table [{TABLE}]")
    periods = tab.get("period_ns")
    if not isinstance(periods, dict) or not periods:
        raise SetupError(f"{path}: [{TABLE}] period_ns is not a table {{<supply> = ns}}")
    rcs = tab.get("rc")
    if not isinstance(rcs, dict) or not rcs:
        raise SetupError(f"{path}: no table [{TABLE}.rc] (RC corner name = OpenRCX rule file)")
    for k, v in rcs.items():
        if not isinstance(v, str) or not v:
            raise SetupError(f"{path}: [{TABLE}.rc] {k} = {v!r} is not a file name")
    out = {}
    for c in corners:
        m = _CORNER_RE.fullmatch(c)
        where = f"{path}: [{TABLE}.{c}]"
        if not m:
            raise SetupError(f"{path}: Liberty corner '{c}' is not <process>_<T>C_<V>v<mV>")
        e = tab.get(c)
        if not isinstance(e, dict):
            raise SetupError(f"{where} missing (every Liberty file of lib/ needs its set-up)")
        missing = sorted(_KEYS - set(e))
        if missing:
            raise SetupError(f"{where}: no {', '.join(missing)}")
        extra = sorted(set(e) - _KEYS)
        if extra:
            raise SetupError(f"{where}: unknown key {', '.join(extra)} (read: {', '.join(sorted(_KEYS))})")
        supply = m.group(3)
        if supply not in periods:
            raise SetupError(f"{path}: [{TABLE}] period_ns has no entry for supply {supply} ({c})")
        period = _positive(periods[supply], f"{path}: [{TABLE}] period_ns.{supply}")
        d = e["derate"]
        if d == "none":
            derate = None
        elif isinstance(d, dict) and set(d) == {"early", "late"}:
            derate = (_positive(d["early"], f"{where} derate.early"),
                      _positive(d["late"], f"{where} derate.late"))
        else:
            raise SetupError(f"{where} derate = {d!r}: neither \"none\" nor {{early = x, late = y}}")
        rc = e["rc"]
        if rc not in rcs:
            raise SetupError(f"{where} rc = {rc!r} is not an RC corner of [{TABLE}.rc] "
                             f"({', '.join(sorted(rcs))})")
        out[c] = Corner(c, period, _positive(e["input_transition_ns"], f"{where} input_transition_ns"),
                        _positive(e["load_pf"], f"{where} load_pf"), derate, rc, rcs[rc])
    return out


def rc_corners(spec: dict[str, Corner], corners=None) -> dict[str, str]:
    """{RC corner: rule file (relative to $PDK_ROOT)} the given Liberty corners are paired with."""
    return {spec[c].rc: spec[c].rc_rules for c in (corners or spec)}


# ===================================================================== SDC
def sdc_name(design: str, corner: str) -> str:
    return f"{design}.{corner}.sdc"


def _num(v: float) -> str:
    return repr(float(v))


def sdc_text(design: str, corner: Corner, clocked: bool) -> str:
    """The SDC of `design` at one Liberty corner."""
    lines = [f"# {design} with racmp__{corner.name}.lib: written by racmp.blocks (python -m racmp.blocks sdc)",
             f"# from spec/limits.toml [{TABLE}]; do not edit (tests/cases/test_block_timing.py compares).",
             f"# derate: {'none' if corner.derate is None else 'early %s, late %s' % corner.derate}; "
             f"RC corner: {corner.rc} ({Path(corner.rc_rules).name}), read by blocks/sta.tcl."]
    if clocked:
        lines += ["# pseudo-dynamic comparator: CLK starts each comparison (the pulse generator makes",
                  "# RESET_B and DC from it); A and B change at the CLK edge, COMP is read one period later.",
                  f"create_clock -name clk -period {_num(corner.period_ns)} [get_ports CLK]",
                  "set_input_delay 0 -clock clk [get_ports {A[*] B[*]}]",
                  "set_output_delay 0 -clock clk [get_ports COMP]",
                  f"set_input_transition {_num(corner.input_transition_ns)} [all_inputs]"]
    else:
        lines += ["# static comparator, constrained through a virtual clock: A, B change at the clock",
                  "# edge, COMP is captured one period later.",
                  f"create_clock -name vclk -period {_num(corner.period_ns)}",
                  "set_input_delay 0 -clock vclk [get_ports {A[*] B[*]}]",
                  "set_output_delay 0 -clock vclk [get_ports COMP]",
                  f"set_input_transition {_num(corner.input_transition_ns)} [get_ports {{A[*] B[*]}}]"]
    lines.append(f"set_load {_num(corner.load_pf)} [get_ports COMP]")
    if corner.derate is not None:
        lines += [f"set_timing_derate -early {_num(corner.derate[0])}",
                  f"set_timing_derate -late {_num(corner.derate[1])}"]
    return "\n".join(lines) + "\n"


def _tokens(s: str) -> list[str]:
    """Split a Tcl command line into words; {...} and [...] stay one word each."""
    out, i = [], 0
    while i < len(s):
        if s[i].isspace():
            i += 1
            continue
        if s[i] in "{[":
            close = "}" if s[i] == "{" else "]"
            depth, j = 0, i
            while j < len(s):
                if s[j] == s[i]:
                    depth += 1
                elif s[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if depth:
                raise ValueError(f"unbalanced {s[i]}")
            out.append(s[i:j + 1])
            i = j + 1
        else:
            j = i
            while j < len(s) and not s[j].isspace():
                j += 1
            out.append(s[i:j])
            i = j
    return out


def _ports(word: str, at: str) -> list[str]:
    """'[get_ports {A[*] B[*]}]' -> ['A[*]', 'B[*]']; '[all_inputs]' -> ['*']."""
    if word == "[all_inputs]":
        return ["*"]
    m = re.fullmatch(r"\[get_ports\s+(?:\{([^}]*)\}|(\S+))\]", word)
    if not m:
        raise SetupError(f"{at}: '{word}' is not [get_ports ...] or [all_inputs]")
    return (m.group(1) if m.group(1) is not None else m.group(2)).split()


def _float(tok: str, at: str) -> float:
    try:
        v = float(tok)
    except ValueError:
        raise SetupError(f"{at}: '{tok}' is not a number (an SDC value must be a literal)") from None
    if not math.isfinite(v):
        raise SetupError(f"{at}: '{tok}' is not a finite number")
    return v


def _commands(path: Path, missing_hint: str):
    """(where, line, words) of every command line of a Tcl/SDC file (blank and # comment lines
    left out); a missing file or an unbalanced {} / [] is a SetupError naming file and line."""
    path = Path(path)
    if not path.exists():
        raise SetupError(f"{path}: missing ({missing_hint})")
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        at = f"{path} line {n}"
        try:
            w = _tokens(s)
        except ValueError as e:
            raise SetupError(f"{at}: {e}") from None
        yield at, s, w


@dataclass
class Sdc:
    clocks: list            # [(name, period, [ports] or None)]
    transitions: list       # [(value, [ports])]
    loads: list             # [(value, [ports])]
    derates: list           # [(frozenset of flags, value)]


def read_sdc(path: Path) -> Sdc:
    """A committed block SDC, read literally: every command must be one of the six below with
    literal numbers, else a SetupError naming the file and line."""
    sdc = Sdc([], [], [], [])
    for at, _, w in _commands(path, "write it with `python -m racmp.blocks sdc`"):
        cmd, args = w[0], w[1:]
        if cmd == "create_clock":
            opts = _options(args, {"-name": 1, "-period": 1}, at)
            if "-period" not in opts:
                raise SetupError(f"{at}: create_clock without -period")
            rest = opts.pop(None, [])
            sdc.clocks.append((opts.get("-name", "?"), _float(opts["-period"], at),
                               _ports(rest[0], at) if rest else None))
        elif cmd in ("set_input_delay", "set_output_delay"):
            _options(args, {"-clock": 1}, at)
        elif cmd == "set_input_transition":
            if len(args) != 2:
                raise SetupError(f"{at}: set_input_transition <value> <ports> expected")
            sdc.transitions.append((_float(args[0], at), _ports(args[1], at)))
        elif cmd == "set_load":
            if len(args) != 2:
                raise SetupError(f"{at}: set_load <value> <ports> expected")
            sdc.loads.append((_float(args[0], at), _ports(args[1], at)))
        elif cmd == "set_timing_derate":
            flags = frozenset(a for a in args if a.startswith("-"))
            vals = [a for a in args if not a.startswith("-")]
            if len(vals) != 1:
                raise SetupError(f"{at}: set_timing_derate with {len(vals)} values")
            sdc.derates.append((flags, _float(vals[0], at)))
        else:
            raise SetupError(f"{at}: command '{cmd}' is not read by the block set-up check "
                             f"(create_clock, set_input_delay, set_output_delay, "
                             f"set_input_transition, set_load, set_timing_derate)")
    return sdc


def _options(args, takes: dict, at: str) -> dict:
    out, i = {None: []}, 0
    while i < len(args):
        a = args[i]
        if a in takes:
            if i + 1 >= len(args):
                raise SetupError(f"{at}: {a} without a value")
            out[a] = args[i + 1]
            i += 2
        elif a.startswith("-"):
            raise SetupError(f"{at}: option {a} is not read by the block set-up check")
        else:
            out[None].append(a)
            i += 1
    return out


def _eq(a: float, b: float) -> bool:
    return abs(a - b) <= REL * max(abs(a), abs(b))


def _derate_problems(derates: list, want: tuple | None, tag: str) -> list[str]:
    """derates: [(flags, value)]; want None (no derate) or (early, late)."""
    derates = [(frozenset(f), v) for f, v in derates]
    if want is None:
        return [f"{tag}: derate {' '.join(sorted(f))} {v:g} set, spec: none" for f, v in derates]
    probs = []
    early = [v for f, v in derates if "-early" in f]
    late = [v for f, v in derates if "-late" in f]
    for kind, got, w in (("early", early, want[0]), ("late", late, want[1])):
        if not got:
            probs.append(f"{tag}: no {kind} derate, spec {w:g}")
        probs += [f"{tag}: {kind} derate {v:g}, spec {w:g}" for v in got if not _eq(v, w)]
    probs += [f"{tag}: derate {' '.join(sorted(f))} {v:g} is neither -early nor -late"
              for f, v in derates if not ({"-early", "-late"} & f)]
    return probs


def check_sdc(path: Path, corner: Corner, clocked: bool, tag: str = "") -> list[str]:
    """Problems of one committed SDC against the spec's entry for its Liberty corner."""
    sdc = read_sdc(path)
    tag = tag or f"{Path(path).name}"
    probs = []
    want_port = ["CLK"] if clocked else None
    if len(sdc.clocks) != 1:
        probs.append(f"{tag}: {len(sdc.clocks)} create_clock, one expected")
    for name, period, ports in sdc.clocks:
        if not _eq(period, corner.period_ns):
            probs.append(f"{tag}: period {period:g} ns, spec {corner.period_ns:g} ns")
        if ports != want_port:
            probs.append(f"{tag}: clock {name} on {ports or 'no port (virtual)'}, expected "
                         f"{want_port or 'a virtual clock'}")
    inputs = ["A", "B"] + (["CLK"] if clocked else [])
    for port in inputs:
        got = [v for v, ps in sdc.transitions
               if "*" in ps or port in ps or f"{port}[*]" in ps]
        if not got:
            probs.append(f"{tag}: no input transition on {port}, spec {corner.input_transition_ns:g} ns")
        probs += [f"{tag}: input transition {v:g} ns on {port}, spec {corner.input_transition_ns:g} ns"
                  for v in got if not _eq(v, corner.input_transition_ns)]
    got = [v for v, ps in sdc.loads if "COMP" in ps]
    if not got:
        probs.append(f"{tag}: no load on COMP, spec {corner.load_pf:g} pF")
    probs += [f"{tag}: load {v:g} pF on COMP, spec {corner.load_pf:g} pF"
              for v in got if not _eq(v, corner.load_pf)]
    probs += [f"{tag}: load {v:g} pF on {', '.join(ps)}: only COMP is an output"
              for v, ps in sdc.loads if ps != ["COMP"]]
    probs += _derate_problems(sdc.derates, corner.derate, tag)
    return probs


def check_blocks(spec: dict[str, Corner], blocks_dir: Path, designs: dict[str, bool]) -> list[str]:
    """Every block's SDC at every Liberty corner of `spec`. designs: {block: clocked}."""
    probs = []
    for t, clocked in sorted(designs.items()):
        for c, corner in spec.items():
            p = Path(blocks_dir) / t / sdc_name(f"racmp_cmp16_{t}", c)
            try:
                probs += check_sdc(p, corner, clocked, f"block {t} {c} ({p.name})")
            except SetupError as e:
                probs.append(f"block {t} {c}: {e}")
    return probs


# ===================================================================== what STA applied
def read_applied(path: Path) -> dict:
    """OpenSTA's write_sdc output -> {'period_ns': [..], 'transition': {port: [values]},
    'load': {port: [values]}, 'derate': [(flags, value)]}."""
    out = {"period_ns": [], "transition": {}, "load": {}, "derate": []}
    for at, s, w in _commands(path, "blocks/sta.tcl writes it with write_sdc"):
        vals = [x for x in w[1:] if not x.startswith(("-", "[", "{"))]
        if w[0] == "create_clock":
            i = w.index("-period") if "-period" in w else -1
            if i < 0 or i + 1 >= len(w):
                raise SetupError(f"{at}: create_clock without -period")
            out["period_ns"].append(_float(w[i + 1], at))
        elif w[0] in ("set_input_transition", "set_load"):
            if len(vals) != 1 or not w[-1].startswith("[get_ports"):
                raise SetupError(f"{at}: '{s[:70]}' not read (one value, then [get_ports ...])")
            key = "transition" if w[0] == "set_input_transition" else "load"
            for p in _ports(w[-1], at):
                out[key].setdefault(p, []).append(_float(vals[0], at))
        elif w[0] == "set_timing_derate":
            if len(vals) != 1:
                raise SetupError(f"{at}: set_timing_derate with {len(vals)} values")
            out["derate"].append((sorted(x for x in w[1:] if x.startswith("-")), _float(vals[0], at)))
    return out


def check_applied(applied: dict, corner: Corner, inputs: list[str], tag: str) -> list[str]:
    """Problems of what STA applied (read_applied()) against the spec; inputs: every input port."""
    probs = []
    if len(applied["period_ns"]) != 1:
        probs.append(f"{tag}: STA has {len(applied['period_ns'])} clocks, one expected")
    probs += [f"{tag}: STA period {v:g} ns, spec {corner.period_ns:g} ns"
              for v in applied["period_ns"] if not _eq(v, corner.period_ns)]
    bad = {}
    for p in inputs:
        got = applied["transition"].get(p)
        if not got:
            bad.setdefault("none", []).append(p)
        for v in got or []:
            if not _eq(v, corner.input_transition_ns):
                bad.setdefault(f"{v:g} ns", []).append(p)
    for what, ports in sorted(bad.items()):
        probs.append(f"{tag}: STA input transition {what} on {len(ports)} port(s) ({', '.join(ports[:3])}"
                     f"{', ...' if len(ports) > 3 else ''}), spec {corner.input_transition_ns:g} ns")
    got = applied["load"].get("COMP")
    if not got:
        probs.append(f"{tag}: STA has no load on COMP, spec {corner.load_pf:g} pF")
    probs += [f"{tag}: STA load {v:g} pF on COMP, spec {corner.load_pf:g} pF"
              for v in got or [] if not _eq(v, corner.load_pf)]
    probs += _derate_problems(applied["derate"], corner.derate, f"{tag}: STA")
    return probs


# ===================================================================== a run's record
def check_run(result: dict, spec: dict[str, Corner]) -> list[str]:
    """Problems of one block run (racmp.blocks result.json) against the spec: for each Liberty
    corner STA ran at, the SPEF it read must be the one flow.tcl extracted with the rule file of
    the corner's paired RC corner, and what STA applied must be the spec's values.
    result['rcx']: {RC corner: {'rules': file, 'spef': file}} (flow.tcl's RACMP_RCX lines);
    result['timing'][corner]: {'spef': file read, 'applied': read_applied(), 'inputs': [ports]}."""
    t = result.get("block", "?")
    timing = result.get("timing")
    if not timing:
        return [f"block {t}: no STA run recorded"]
    rcx = result.get("rcx")
    if not isinstance(rcx, dict) or not rcx:
        return [f"block {t}: no RC extraction recorded (blocks/flow.tcl's RACMP_RCX lines)"]
    by_spef = {Path(e.get("spef", "")).name: (name, e) for name, e in rcx.items()}
    probs = []
    for c, s in sorted(timing.items()):
        tag = f"block {t} {c}"
        if c not in spec:
            probs.append(f"{tag}: Liberty corner not in spec/limits.toml [{TABLE}]")
            continue
        want = spec[c]
        spef = Path(s.get("spef") or "").name
        if spef not in by_spef:
            probs.append(f"{tag}: STA read SPEF '{spef}', which flow.tcl did not extract "
                         f"({', '.join(sorted(by_spef))})")
        else:
            name, e = by_spef[spef]
            rules = Path(e.get("rules", "")).name
            if rules != Path(want.rc_rules).name:
                probs.append(f"{tag}: STA read {spef}, extracted with {rules} (RC corner {name}); "
                             f"spec pairs RC corner {want.rc} ({Path(want.rc_rules).name})")
        applied = s.get("applied")
        if not isinstance(applied, dict):
            probs.append(f"{tag}: what STA applied was not recorded ({s.get('applied_error', 'no write_sdc')})")
            continue
        probs += check_applied(applied, want, s.get("inputs") or [], tag)
    return probs
