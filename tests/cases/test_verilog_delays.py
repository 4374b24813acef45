"""The pulse generators' Verilog delays against the Liberty (issue 39).

verilog/racmp__pgen_<d>.v carries one set of delays per Liberty file of lib/ (`define
RACMP_CORNER_<corner>; none: tt_025C_1v80), each one arc at its table centre.  The check here
simulates the models with Icarus (their behaviour, not their text) under every corner define:
after a rising CLK edge RESET_B must fall and rise once and DC rise and fall once, nothing may
happen on the falling CLK edge, and each edge's delay must be its Liberty arc (read with the
referee's own reader, src/racmp/referee/libread.py, not with the writer's):

    RESET_B fall  CLK -> RESET_B cell_fall      DC rise  CLK -> DC cell_rise
    RESET_B rise  CLK -> RESET_B cell_rise      DC fall  CLK -> DC cell_fall

at grid index (3, 3) (the table centre, as the datasheets quote it), within model_delay_rel x the
arc + model_delay_abs_ns (spec/limits.toml [verilog]).  The models' corners must be exactly the
Liberty files' corners.  Planted cases: copies of verilog/ with one value of one corner of one
cell moved just past and just inside the tolerance, each side (caught alone / passes), copies
with a removed or garbled input (must fail), and a changed Liberty (the committed models then
disagree; the regenerated ones agree).  The comparator models racmp_cmp4_b/c take their reset
and window from the pulse generator's model: simulated at every corner on its real timing.
"""
import copy
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from racmp.referee import libread

from conftest import ROOT
from lib_copies import group_span

LIM = tomllib.loads((ROOT / "spec/limits.toml").read_text())["verilog"]
REL, ABS = LIM["model_delay_rel"], LIM["model_delay_abs_ns"]
CENTRE = (3, 3)
DEFAULT = "tt_025C_1v80"
# (output pin, level it goes to) -> Liberty table of the arc CLK -> pin
EDGES = {("RESET_B", 0): "cell_fall", ("RESET_B", 1): "cell_rise",
         ("DC", 1): "cell_rise", ("DC", 0): "cell_fall"}
ORDER = {"RESET_B": (0, 1), "DC": (1, 0)}          # the levels after a rising CLK edge, in order
PARAM_EDGE = {"T_RB_FALL": ("RESET_B", 0), "T_RB_RISE": ("RESET_B", 1),
              "T_DC_RISE": ("DC", 1), "T_DC_FALL": ("DC", 0)}
LEVEL = {0: "fall", 1: "rise"}
PGENS = ("racmp__pgen_1", "racmp__pgen_2")
LIBS = sorted((ROOT / "lib").glob("racmp__*.lib"))
CORNERS = [p.name[len("racmp__"):-len(".lib")] for p in LIBS]


def edge_name(pin, level):
    return f"CLK rise -> {pin} {LEVEL[level]}"


# --------------------------------------------------------------------------- the Liberty side

def liberty_arcs(lib_dir: Path) -> tuple[dict, list]:
    """{corner: {cell: {(pin, level): (value ns, slew, load)}}} of every pulse generator (a cell
    with input CLK and outputs DC, RESET_B) of every lib_dir/racmp__*.lib, and failures."""
    files = sorted(Path(lib_dir).glob("racmp__*.lib"))
    key = tuple((str(f.resolve()), f.stat().st_mtime_ns, f.stat().st_size) for f in files)
    if key not in _ARCS:
        _ARCS[key] = _liberty_arcs(lib_dir, files)
    arcs, fails = _ARCS[key]
    return copy.deepcopy(arcs), list(fails)


_ARCS: dict = {}


def _liberty_arcs(lib_dir, files):
    out, fails = {}, []
    if not files:
        return {}, [f"no Liberty file racmp__*.lib in {lib_dir}"]
    for path in files:
        corner = path.name[len("racmp__"):-len(".lib")]
        try:
            lib = libread.read(path)
        except (libread.LibertyError, OSError) as e:
            fails.append(f"{path.name}: unreadable ({e})")
            continue
        cells = {}
        for cell in lib.all("cell"):
            pins = {p.name: p for p in cell.all("pin")}
            if set(pins) != {"CLK", "DC", "RESET_B"}:
                continue
            arcs = {}
            for (pin, level), table in EDGES.items():
                where = f"{path.name}: {cell.name} CLK -> {pin} {table}"
                tg = [t for t in pins[pin].all("timing") if t.get("related_pin") == "CLK"]
                if len(tg) != 1:
                    fails.append(f"{where}: {len(tg)} timing groups related to CLK")
                    continue
                try:
                    t = libread.lut(tg[0].one(table), lib)
                except libread.LibertyError as e:
                    fails.append(f"{where}: {e}")
                    continue
                i, j = CENTRE
                if len(t.x) <= i or len(t.y) <= j:
                    fails.append(f"{where}: table {len(t.x)} x {len(t.y)} has no centre "
                                 f"({i}, {j})")
                    continue
                arcs[(pin, level)] = (t.v[i][j], t.x[i], t.y[j])
            cells[cell.name] = arcs
        if not cells:
            fails.append(f"{path.name}: no pulse generator cell (pins CLK, DC, RESET_B)")
        out[corner] = cells
    return out, fails


# --------------------------------------------------------------------------- the model side

def model_corners(vfile: Path) -> set:
    """Corners with a branch of delay parameters (`ifdef / `elsif RACMP_CORNER_<corner>)."""
    out = set()
    lines = vfile.read_text().splitlines()
    for k, ln in enumerate(lines):
        m = re.match(r"`(?:ifdef|elsif)\s+RACMP_CORNER_(\w+)\s*$", ln)
        if m:
            body = []
            for nxt in lines[k + 1:]:
                if nxt.startswith("`"):
                    break
                body.append(nxt)
            if any(re.match(r"\s*parameter real ", b) for b in body):
                out.add(m.group(1))
    return out


def simulate(vfiles: list[Path], define: str | None, half: float, work: Path) -> tuple[dict, str]:
    """Output events {cell: [(pin, level, time ns)]} of the models (module name = file stem),
    CLK low, high at `half`, low at 2 half, high at 3 half, low at 4 half, end at 5 half."""
    cells = [f.stem for f in vfiles]
    tb = ["`timescale 1ns/1ps", "module racmp_pgen_tb;", "  reg CLK;"]
    for k, c in enumerate(cells):
        tb += [f"  wire dc{k}, rb{k};",
               f"  {c} u{k} (.CLK(CLK), .DC(dc{k}), .RESET_B(rb{k}));",
               f"  always @(dc{k}) $display(\"E {c} DC %b %.6f\", dc{k}, $realtime);",
               f"  always @(rb{k}) $display(\"E {c} RESET_B %b %.6f\", rb{k}, $realtime);"]
    tb += ["  always @(CLK) $display(\"C CLK CLK %b %.6f\", CLK, $realtime);",
           "  initial begin", "    CLK = 0;"]
    tb += [f"    #({half:.6f}) CLK = {v};" for v in (1, 0, 1, 0)]
    tb += [f"    #({half:.6f}) $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    cmd = ["iverilog", "-g2012", "-o", str(work / "tb.vvp")]
    if define:
        cmd.append(f"-D{define}")
    r = subprocess.run(cmd + [str(work / "tb.v")] + [str(f) for f in vfiles],
                       capture_output=True, text=True)
    if r.returncode:
        return {}, f"iverilog failed ({define or 'no define'}): {r.stderr.strip()[:400]}"
    r = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    if r.returncode:
        return {}, f"vvp failed ({define or 'no define'}): {r.stderr.strip()[:400]}"
    ev = {c: [] for c in cells}
    ev["CLK"] = []
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] in (["E"], ["C"]):
            if len(f) != 5 or f[1] not in ev:
                return {}, f"unparsed simulator line {ln!r}"
            ev[f[1]].append((f[2], f[3], float(f[4])))
        elif "$finish" not in ln:
            return {}, f"simulator said {ln!r} ({define or 'no define'})"
    return ev, ""


def judge(cell, corner, events, clk, arcs) -> list[str]:
    """Failures of one model at one corner: the edges of both CLK cycles (the simulated CLK
    edges `clk`: 0, 1, 0, 1, 0) against the arcs; each failure once."""
    fails = []
    if [v for _p, v, _t in clk] != ["0", "1", "0", "1", "0"]:
        return [f"{cell} {corner}: CLK went {[v for _p, v, _t in clk]} in the bench"]
    times = [t for _p, _v, t in clk] + [float("inf")]
    for cyc in (1, 3):                                   # the two rising CLK edges
        t_rise, t_fall, t_next = times[cyc], times[cyc + 1], times[cyc + 2]
        after_fall = [e for e in events if t_fall <= e[2] < t_next]
        if after_fall:
            fails.append(f"{cell} {corner}: output edges after the falling CLK edge "
                         f"{after_fall[:3]}")
        for pin, levels in ORDER.items():
            seen = [(int(v) if v in "01" else v, t) for p, v, t in events
                    if p == pin and t_rise <= t < t_fall]
            if [v for v, _t in seen] != list(levels):
                fails.append(f"{cell} {corner}: {pin} after the rising CLK edge went "
                             f"{[v for v, _t in seen]}, expected {list(levels)}")
                continue
            for level, t in seen:
                if (pin, level) not in arcs:
                    fails.append(f"{cell} {corner}: no Liberty arc CLK -> {pin} "
                                 f"{EDGES[(pin, level)]}")
                    continue
                lib, slew, load = arcs[(pin, level)]
                got = t - t_rise
                tol = REL * abs(lib) + ABS
                if abs(got - lib) > tol:
                    fails.append(f"{cell} {corner}: {edge_name(pin, level)}: model {got:.6g} ns, "
                                 f"Liberty {lib:.6g} ns ({EDGES[(pin, level)]} at slew {slew:g} "
                                 f"ns, load {load:g} pF), off by {got - lib:+.3g} ns, tolerance "
                                 f"{tol:.3g} ns")
    # one failure per edge (both cycles give the same delay to float noise in the message)
    return list({f.split(" model ")[0]: f for f in reversed(fails)}.values())[::-1]


def check(verilog_dir: Path, lib_dir: Path, work: Path) -> list[str]:
    """Every failure of the pulse generators' models in verilog_dir against lib_dir."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        return ["iverilog / vvp not found: the models cannot be simulated"]
    arcs, fails = liberty_arcs(lib_dir)
    vfiles = sorted(Path(verilog_dir).glob("racmp__pgen_*.v"))
    if not vfiles:
        return fails + [f"no pulse generator model racmp__pgen_*.v in {verilog_dir}"]
    for corner, cells in arcs.items():
        if set(cells) != {f.stem for f in vfiles}:
            fails.append(f"{corner}: Liberty pulse generators {sorted(cells)} != models "
                         f"{sorted(f.stem for f in vfiles)}")
    for f in vfiles:
        got = model_corners(f)
        if got != set(arcs):
            fails.append(f"{f.stem}: model corners {sorted(got)} != Liberty files' corners "
                         f"{sorted(arcs)}")
    if DEFAULT not in arcs:
        fails.append(f"no racmp__{DEFAULT}.lib: the models' default corner")
    for corner in list(arcs) + [None]:
        cells = arcs.get(corner or DEFAULT, {})
        longest = max((v[0] for c in cells.values() for v in c.values()), default=0.0)
        if not longest > 0:
            continue
        half = 4 * longest
        name = corner or f"{DEFAULT} (no define)"
        ev, err = simulate(vfiles, f"RACMP_CORNER_{corner}" if corner else None, half,
                           work / (corner or "default"))
        if err:
            fails.append(f"{name}: {err}")
            continue
        for f in vfiles:
            if f.stem in cells:
                fails += judge(f.stem, name, ev[f.stem], ev["CLK"], cells[f.stem])
    return fails


# --------------------------------------------------------------------------- copies

def copy_models(tmp: Path) -> Path:
    d = tmp / "verilog"
    d.mkdir(parents=True)
    for f in (ROOT / "verilog").glob("*.v"):
        shutil.copy(f, d / f.name)
    return d


def copy_libs(tmp: Path) -> Path:
    d = tmp / "lib"
    d.mkdir(parents=True)
    for f in LIBS:
        shutil.copy(f, d / f.name)
    return d


def set_param(vfile: Path, corner: str | None, param: str, value: float, why: str):
    """Set `param` in the branch of `corner` (None: the no-define branch) of a model copy, and
    head the file with the deliberate test bug."""
    lines = vfile.read_text().splitlines()
    start = next(k for k, ln in enumerate(lines)
                 if (corner and re.match(rf"`(ifdef|elsif)\s+RACMP_CORNER_{corner}\s*$", ln))
                 or (corner is None and ln.strip() == "`else"))
    for k in range(start + 1, len(lines)):
        if lines[k].startswith("`"):
            raise AssertionError(f"{param} not in the {corner} branch of {vfile.name}")
        m = re.match(rf"(\s*parameter real {param}\s*=\s*)([^;]+);", lines[k])
        if m:
            lines[k] = f"{m.group(1)}{value!r};"
            break
    head = [f"// DELIBERATE TEST BUG (tests/cases/test_verilog_delays.py): {why}"]
    vfile.write_text("\n".join(head + lines) + "\n")


def scale_table(lfile: Path, cell: str, pin: str, table: str, factor: float):
    """Multiply every value of one table of a Liberty copy (a deliberate change, said on top)."""
    lib = libread.read(lfile)
    tg = [t for t in lib.one("cell", cell).one("pin", pin).all("timing")
          if t.get("related_pin") == "CLK"][0]
    node = tg.one(table)
    lines = lfile.read_text().splitlines()
    first, last = group_span(lines, node.line - 1)
    k = next(i for i in range(first, last + 1) if "values" in lines[i])
    for i in range(k, last + 1):
        lines[i] = re.sub(r'(?<![\w.])(\d+\.\d*(?:e[-+]?\d+)?)',
                          lambda m: f"{float(m.group(1)) * factor:.6g}", lines[i])
    lfile.write_text(f"/* DELIBERATE TEST CHANGE: {cell} {pin} {table} x {factor} */\n"
                     + "\n".join(lines) + "\n")


# --------------------------------------------------------------------------- the committed files

def test_committed_models_agree_with_liberty(tmp_path):
    assert len(LIBS) == 4, LIBS
    fails = check(ROOT / "verilog", ROOT / "lib", tmp_path)
    assert not fails, "\n".join(fails)


def test_liberty_side_reads_every_arc():
    arcs, fails = liberty_arcs(ROOT / "lib")
    assert not fails and set(arcs) == set(CORNERS)
    for corner, cells in arcs.items():
        assert set(cells) == set(PGENS), corner
        for cell, a in cells.items():
            assert set(a) == set(EDGES), (corner, cell)
            # the model's edge order holds in the Liberty: reset ends before the window opens
            assert a[("RESET_B", 0)][0] < a[("RESET_B", 1)][0] < a[("DC", 1)][0] \
                < a[("DC", 0)][0], (corner, cell)


def test_make_verilog_is_current(tmp_path):
    """`make verilog` (racmp.build verilog, reading lib/) writes exactly the committed files."""
    out = tmp_path / "v"
    r = subprocess.run([sys.executable, "-m", "racmp.build", "verilog", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    written = sorted(p.name for p in out.glob("*.v"))
    committed = sorted(p.name for p in (ROOT / "verilog").glob("racmp__*.v"))
    assert written == committed
    for name in written:
        assert (out / name).read_text() == (ROOT / "verilog" / name).read_text(), name


def test_no_typed_delay_table():
    """No delay of the pulse generators is a constant in the registry or the comparator models."""
    src = (ROOT / "src/racmp/cells/compare.py").read_text()
    assert "PGEN_TIMES" not in src
    assert not re.search(r"T_(RB|DC)_(RISE|FALL)\s*=\s*\d", src)
    for topo in "bc":
        text = (ROOT / f"verilog/racmp_cmp4_{topo}.v").read_text()
        code = re.sub(r"//[^\n]*", "", text)
        assert not re.search(r"#\s*\(?\s*[\d.]", code.replace("#(.", "")), topo
        assert "parameter real" not in code and "TRST" not in code and "TWIN" not in code
        assert "racmp__pgen_1" in code and "racmp__pgen_2" in code


# --------------------------------------------------------------------------- planted values

PLANTS = [(cell, corner, param, side, where)
          for cell in PGENS for corner in CORNERS + [None] for param in PARAM_EDGE
          for side in (+1, -1) for where in ("past", "inside")]


@pytest.mark.parametrize("cell,corner,param,side,where", PLANTS)
def test_planted_value(tmp_path, cell, corner, param, side, where):
    """One value of one corner of one model moved just past (caught, alone) or just inside
    (passes) the tolerance, above or below its arc; the rest of the models agree."""
    arcs, fails = liberty_arcs(ROOT / "lib")
    assert not fails
    pin, level = PARAM_EDGE[param]
    lib = arcs[corner or DEFAULT][cell][(pin, level)][0]
    tol = REL * abs(lib) + ABS
    # Icarus rounds the value to the model's 1 ps: 1.5 ps beyond / within the edge of the band
    value = lib + side * (tol + 0.0015 if where == "past" else tol - 0.0015)
    assert value > 0
    d = copy_models(tmp_path)
    set_param(d / f"{cell}.v", corner, param, value,
              f"{param} of {corner or 'the no-define branch'} = {value!r} ns, arc {lib!r} ns")
    got = check(d, ROOT / "lib", tmp_path / "w")
    if where == "inside":
        assert not got, "\n".join(got)
    else:
        name = corner or f"{DEFAULT} (no define)"
        assert len(got) == 1, "\n".join(got)
        assert got[0].startswith(f"{cell} {name}: {edge_name(pin, level)}: model"), got[0]


# --------------------------------------------------------------------------- removed / garbled input

def test_missing_liberty_file_fails(tmp_path):
    libs = copy_libs(tmp_path)
    (libs / "racmp__ss_025C_0v50.lib").unlink()
    got = check(ROOT / "verilog", libs, tmp_path / "w")
    assert any("model corners" in f and "ss_025C_0v50" in f for f in got), got


def test_no_liberty_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    got = check(ROOT / "verilog", tmp_path / "lib", tmp_path / "w")
    assert any("no Liberty file" in f for f in got), got


def test_missing_model_corner_fails(tmp_path):
    d = copy_models(tmp_path)
    f = d / "racmp__pgen_2.v"
    text = f.read_text()
    new = re.sub(r"`elsif RACMP_CORNER_tt_025C_0v50\n(?:(?!`).*\n)*", "", text)
    assert new != text
    f.write_text("// DELIBERATE TEST BUG: the tt_025C_0v50 branch removed\n" + new)
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert any(g.startswith("racmp__pgen_2: model corners") for g in got), got
    # the define then falls to the default's (tt 1.8 V) values: caught as delays too
    assert any(g.startswith("racmp__pgen_2 tt_025C_0v50: CLK rise") for g in got), got


def test_missing_model_fails(tmp_path):
    d = copy_models(tmp_path)
    for f in d.glob("racmp__pgen_*.v"):
        f.unlink()
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert any("no pulse generator model" in g for g in got), got


def test_one_model_missing_fails(tmp_path):
    d = copy_models(tmp_path)
    (d / "racmp__pgen_1.v").unlink()
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert any("Liberty pulse generators" in g for g in got), got


def test_garbled_model_fails(tmp_path):
    d = copy_models(tmp_path)
    f = d / "racmp__pgen_1.v"
    f.write_text("// DELIBERATE TEST BUG: DC tied low\n"
                 + f.read_text().replace("assign DC = clk_dcr & ~clk_dcf;", "assign DC = 1'b0;"))
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert any(g.startswith("racmp__pgen_1") and "DC after the rising CLK edge went []" in g
               for g in got), got


def test_swapped_parameters_fail(tmp_path):
    """The body using the window's delays for the reset: the values are right, the edges not."""
    d = copy_models(tmp_path)
    f = d / "racmp__pgen_2.v"
    text = f.read_text().replace("clk_rbr <= #(T_RB_RISE)", "clk_rbr <= #(T_DC_RISE)")
    f.write_text("// DELIBERATE TEST BUG: RESET_B rises on T_DC_RISE\n" + text)
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert got and all("racmp__pgen_2" in g and "RESET_B rise" in g for g in got), got


def test_model_not_compiling_fails(tmp_path):
    d = copy_models(tmp_path)
    f = d / "racmp__pgen_1.v"
    f.write_text("// DELIBERATE TEST BUG: a garbage line\n" + f.read_text().replace(
        "endmodule", "garbage here;\nendmodule", 1))
    got = check(d, ROOT / "lib", tmp_path / "w")
    assert got and all("iverilog failed" in g for g in got), got


def test_garbled_liberty_fails(tmp_path):
    libs = copy_libs(tmp_path)
    f = libs / "racmp__tt_025C_0v50.lib"
    f.write_text(f.read_text().replace('cell ("racmp__pgen_1")', 'cell ("racmp__pgen_x")'))
    got = check(ROOT / "verilog", libs, tmp_path / "w")
    assert any(g.startswith("tt_025C_0v50: Liberty pulse generators") for g in got), got


def test_truncated_liberty_file_fails(tmp_path):
    libs = copy_libs(tmp_path)
    f = libs / "racmp__ss_025C_1v80.lib"
    f.write_text(f.read_text()[:200000])
    got = check(ROOT / "verilog", libs, tmp_path / "w")
    assert any(g.startswith("racmp__ss_025C_1v80.lib: unreadable") for g in got), got


# --------------------------------------------------------------------------- the writer follows the Liberty

def test_changed_liberty_regenerated_models_agree(tmp_path):
    """A Liberty whose DC window end of racmp__pgen_1 moved 30 % at every corner: the committed
    models now disagree (that arc only, every corner); `racmp.build verilog` on that Liberty
    writes models that agree."""
    libs = copy_libs(tmp_path)
    for f in libs.glob("*.lib"):
        scale_table(f, "racmp__pgen_1", "DC", "cell_fall", 1.3)
    stale = check(ROOT / "verilog", libs, tmp_path / "w1")
    assert stale and all(g.startswith("racmp__pgen_1 ") and "DC fall" in g for g in stale), stale
    assert {g.split(":")[0] for g in stale} == {f"racmp__pgen_1 {c}" for c in CORNERS} | {
        f"racmp__pgen_1 {DEFAULT} (no define)"}
    out = tmp_path / "v"
    r = subprocess.run([sys.executable, "-m", "racmp.build", "verilog", "--out", str(out),
                        "--lib-dir", str(libs), "--cells", "racmp__pgen_1,racmp__pgen_2"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert not check(out, libs, tmp_path / "w2")


def _build(tmp_path, libs, cells="racmp__pgen_1,racmp__pgen_2,racmp__inv_1"):
    out = tmp_path / "v"
    out.mkdir(exist_ok=True)
    (out / "racmp__pgen_2.v").write_text("earlier\n")
    r = subprocess.run([sys.executable, "-m", "racmp.build", "verilog", "--out", str(out),
                        "--lib-dir", str(libs), "--cells", cells],
                       cwd=ROOT, capture_output=True, text=True)
    return r, out


def test_writer_without_liberty_fails_clearly(tmp_path):
    (tmp_path / "empty").mkdir()
    r, out = _build(tmp_path, tmp_path / "empty")
    assert r.returncode == 1
    assert "racmp__pgen_1: not built" in r.stderr and "no Liberty file" in r.stderr
    assert "Traceback" not in r.stderr
    assert not (out / "racmp__pgen_1.v").exists()
    assert (out / "racmp__pgen_2.v").read_text() == "earlier\n"     # left intact
    assert (out / "racmp__inv_1.v").exists()                        # reads no Liberty


def test_writer_cell_missing_in_liberty_fails_clearly(tmp_path):
    libs = copy_libs(tmp_path)
    f = libs / "racmp__ss_025C_0v50.lib"
    f.write_text(f.read_text().replace('cell ("racmp__pgen_2")', 'cell ("racmp__pgen_x")'))
    r, out = _build(tmp_path, libs)
    assert r.returncode == 1 and "Traceback" not in r.stderr
    assert re.search(r"racmp__pgen_2: not built: .*racmp__ss_025C_0v50\.lib: no cell "
                     r"racmp__pgen_2", r.stderr), r.stderr
    assert (out / "racmp__pgen_1.v").exists()
    assert (out / "racmp__pgen_2.v").read_text() == "earlier\n"


def test_writer_missing_table_fails_clearly(tmp_path):
    libs = copy_libs(tmp_path)
    f = libs / "racmp__tt_025C_1v80.lib"
    lib = libread.read(f)
    tg = [t for t in lib.one("cell", "racmp__pgen_1").one("pin", "RESET_B").all("timing")][0]
    lines = f.read_text().splitlines()
    first, last = group_span(lines, tg.one("cell_fall").line - 1)
    f.write_text("\n".join(lines[:first] + lines[last + 1:]) + "\n")
    r, _out = _build(tmp_path, libs)
    assert r.returncode == 1 and "Traceback" not in r.stderr
    assert re.search(r"racmp__pgen_1: not built: .*racmp__tt_025C_1v80\.lib: cell "
                     r"racmp__pgen_1, arc CLK -> RESET_B, cell_fall: 0 cell_fall tables",
                     r.stderr), r.stderr


def test_writer_edges_out_of_order_fail_clearly(tmp_path):
    """A Liberty whose reset ends after the window opens: the model cannot make that cell's
    pulses (RESET_B must lead DC); named, not written."""
    libs = copy_libs(tmp_path)
    scale_table(libs / "racmp__ss_025C_1v80.lib", "racmp__pgen_2", "RESET_B", "cell_rise", 1.5)
    r, _out = _build(tmp_path, libs)
    assert r.returncode == 1 and "Traceback" not in r.stderr
    assert re.search(r"racmp__pgen_2: not built: .*racmp__ss_025C_1v80\.lib: cell racmp__pgen_2: "
                     r"T_RB_RISE = .* is not before T_DC_RISE", r.stderr), r.stderr


# --------------------------------------------------------------------------- comparator models

@pytest.mark.parametrize("corner", CORNERS)
def test_comparator_models_on_pgen_timing(tmp_path, corner):
    """racmp_cmp4_b/c on the pulse generator's own delays (corner define, real time): COMP 0 in
    the reset, A != B after the window, held to the end of the cycle; for both drives."""
    arcs, fails = liberty_arcs(ROOT / "lib")
    assert not fails
    seq = [(0, 0), (1, 0), (0, 0), (0, 8), (5, 5), (15, 0), (15, 15)]
    for topo in "bc":
        for drive in (1, 2):
            a = arcs[corner][f"racmp__pgen_{drive}"]
            rb0, rb1, dc1, dc0 = (a[("RESET_B", 0)][0], a[("RESET_B", 1)][0], a[("DC", 1)][0],
                                  a[("DC", 0)][0])
            period = 3 * dc0                     # CLK high 0.2 .. 0.9 of it: 2.1 x the window end
            tb = ["`timescale 1ns/1ps", "module tb;", "  reg [3:0] A, B; reg CLK; wire COMP;",
                  f"  racmp_cmp4_{topo} #(.DRIVE({drive})) dut (.A(A), .B(B), .CLK(CLK), "
                  ".COMP(COMP));", "  initial begin", "    CLK = 0;"]
            for k, (x, y) in enumerate(seq):
                t_clk = 0.2 * period
                tb += [f"    A = {x}; B = {y};", f"    #({t_clk:.6f}) CLK = 1;",
                       f"    #({(rb0 + rb1) / 2:.6f}) $display(\"R {k} %b\", COMP);",
                       f"    #({dc0 * 1.02 - (rb0 + rb1) / 2:.6f}) $display(\"W {k} %b\", COMP);",
                       f"    #({0.7 * period - dc0 * 1.02:.6f}) CLK = 0;",
                       f"    #({0.099 * period:.6f}) $display(\"H {k} %b\", COMP);",
                       f"    #({0.001 * period:.6f});"]
            tb += ["    $finish;", "  end", "endmodule"]
            w = tmp_path / f"{topo}{drive}"
            w.mkdir()
            (w / "tb.v").write_text("\n".join(tb) + "\n")
            r = subprocess.run(["iverilog", "-g2012", f"-DRACMP_CORNER_{corner}", "-o",
                                str(w / "tb.vvp"), str(w / "tb.v"),
                                str(ROOT / f"verilog/racmp_cmp4_{topo}.v"),
                                str(ROOT / "verilog/racmp__pgen_1.v"),
                                str(ROOT / "verilog/racmp__pgen_2.v")],
                               capture_output=True, text=True)
            assert r.returncode == 0, r.stderr
            r = subprocess.run(["vvp", "-n", str(w / "tb.vvp")], capture_output=True, text=True)
            assert r.returncode == 0, r.stderr
            got = {}
            for ln in r.stdout.splitlines():
                f = ln.split()
                if f[:1] in (["R"], ["W"], ["H"]):
                    got[(f[0], int(f[1]))] = f[2]
            for k, (x, y) in enumerate(seq):
                want = str(int(x != y))
                assert got.get(("R", k)) == "0", (topo, drive, k, got)
                assert got.get(("W", k)) == want, (topo, drive, k, got)
                assert got.get(("H", k)) == want, (topo, drive, k, got)
