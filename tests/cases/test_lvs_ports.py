"""Issue 38: the sign-off's LVS must fail a schematic whose .subckt port order differs from the
layout's, and a device W or L just past the kit's netgen tolerance, and pass one just inside.

Every run below is `racmp.verify.signoff.lvs_checks` (the extraction + LVS part of
`signoff_cell`, the code behind `make check`), on GDS built from source at test time
(`python -m racmp.build gds`, into tmp) against damaged copies of the committed schematics:

  - the six cases of ../shared/cases/c-lvs-ports (written by its make_cases.py; each verdict
    must equal its expected.txt);
  - our own copies: ports exchanged in cells with many ports (dor4fb_1 C/D, logically equivalent
    inputs; pgen_1 its two outputs), a port listed twice and one renamed; W and L just past
    the tolerance on the sides the shared cases leave out and on other cells (one finger of a
    single-finger device, both fingers of a two-finger one), and just inside;
  - missing, unreadable, truncated and wrongly named schematic files: a failure naming the file;
  - a planted bug in the schematic writer (tests/cases/planted/views_swap_first_two_ports.patch,
    applied to a copy of src/): schematics regenerated with it fail LVS for every cell, while
    the committed ones pass for every cell in the same run;
  - the issue's command itself (`python -m racmp.verify.signoff ...`) on one port-swap copy.
The tolerance is read from spec/limits.toml ([lvs] w_l_rel), never from the code under test.
"""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import gdstk
import pytest

from racmp.cells import CELLS
from racmp.template import order_pin_labels
from racmp.verify import lvs, signoff

from conftest import ROOT

CASES = ROOT.parent / "shared/cases/c-lvs-ports"
TOL = tomllib.loads((ROOT / "spec/limits.toml").read_text())["lvs"]["w_l_rel"]
JOBS = 3
pytestmark = pytest.mark.needs("magic", "netgen", pdk=True)

ENV = dict(os.environ, PYTHONPATH=str(ROOT / "src"))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Every cell's GDS built from source (the clean layout), ~10 s."""
    out = tmp_path_factory.mktemp("lvs_ports") / "gds"
    p = subprocess.run([sys.executable, "-m", "racmp.build", "gds", "--out", str(out)], cwd=ROOT, env=ENV,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"racmp.build gds failed:\n{p.stderr[-3000:]}"
    missing = [c for c in CELLS if not (out / f"{c}.gds").exists()]
    assert not missing, f"no GDS built for {missing}"
    return out


def _lvs(args):
    """(verdict 'pass'|'fail', failure lines) of lvs_checks for one cell."""
    cell, gds_dir, schem_dir, work = args
    checks = signoff.lvs_checks(cell, Path(gds_dir) / f"{cell}.gds", Path(schem_dir) / f"{cell}.spice",
                                Path(work) / "ext", Path(work) / "wd")
    lines = signoff.failure_lines({"cell": cell, "checks": checks})
    return ("pass" if checks and not lines else "fail"), lines


def run_lvs(jobs):
    """jobs: [(cell, gds_dir, schem_dir, work)] -> [(verdict, lines)], JOBS at a time."""
    with ProcessPoolExecutor(JOBS) as ex:
        return list(ex.map(_lvs, jobs))


def copy_schematics(dst):
    shutil.copytree(ROOT / "schematics", dst)
    return dst


# ----------------------------------------------------------------------------- edits of a copy

def swap_ports(text, a, b):
    """Exchange ports a and b in the .subckt line only (the devices keep their nets)."""
    def fix(m):
        f = m.group(0).split()
        i, j = f.index(a), f.index(b)
        f[i], f[j] = f[j], f[i]
        return " ".join(f)
    new = re.sub(r"^\.subckt .*$", fix, text, count=1, flags=re.M)
    assert new != text
    return new


def scale_device(text, device, key, factor):
    """Scale `key` (w or l) of every finger of `device` (lines X<device> or X<device>_<k>)."""
    n = 0

    def fix(m):
        nonlocal n
        n += 1
        return f" {key}={float(m.group(1)) * factor:.6g}"
    lines = []
    for ln in text.splitlines():
        if re.match(rf"X{device}(_\d+)? ", ln):
            ln = re.sub(rf" {key}=([0-9.eE+-]+)", fix, ln)
        lines.append(ln)
    assert n, f"no device {device}"
    return "\n".join(lines) + "\n"


def repeat_last_port(text):
    return re.sub(r"^(\.subckt .* (\S+))$", r"\1 \2", text, count=1, flags=re.M)


def rename_port(text, old, new):
    return re.sub(rf"(?<=\s){old}(?=\s|$)", new, text, flags=re.M)


# ----------------------------------------------------------------------------- tests

def test_shared_case_c_lvs_ports(gds, tmp_path):
    """All cases of ../shared/cases/c-lvs-ports: each verdict equals its expected.txt; the
    committed schematics of the cells they name pass in the same run."""
    script = CASES / "make_cases.py"
    assert script.exists(), f"shared case missing: {script} (CI needs ../shared beside the repo)"
    out = tmp_path / "cases"
    p = subprocess.run([sys.executable, str(script), str(ROOT / "schematics"), str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{script} failed:\n{p.stdout}\n{p.stderr}"
    cases = sorted(d for d in out.iterdir() if (d / "expected.txt").exists())
    assert len(cases) >= 6, f"{script} wrote {len(cases)} cases, the README names six"
    jobs, want = [], []
    for d in cases:
        text = (d / "expected.txt").read_text().strip()
        m = re.fullmatch(r"(\S+) LVS (pass|fail)", text)
        assert m, f"{d / 'expected.txt'}: cannot read {text!r}"
        assert m[1] in CELLS, f"{d.name}: unknown cell {m[1]}"
        jobs.append((m[1], gds, d, tmp_path / "w" / d.name))
        want.append((d.name, m[2]))
    named = sorted({j[0] for j in jobs})
    jobs += [(c, gds, ROOT / "schematics", tmp_path / "w" / f"clean_{c}") for c in named]
    want += [(f"clean {c}", "pass") for c in named]
    got = run_lvs(jobs)
    wrong = [f"{name}: expected {exp}, got {v}: {lines}" for (name, exp), (v, lines) in zip(want, got)
             if v != exp]
    assert not wrong, "\n".join(wrong)
    for (name, exp), (v, lines) in zip(want, got):
        if name.startswith("ports_"):     # failed for the port order, naming the cell
            assert any("port order" in ln for ln in lines), (name, lines)


OWN = [
    # name, cell, edit, expected verdict, text every failure line set must hold
    ("dor4fb_1 C<->D", "racmp__dor4fb_1", lambda t: swap_ports(t, "C", "D"), "fail",
     "position 3: D vs C; 4: C vs D"),
    ("pgen_1 DC<->RESET_B", "racmp__pgen_1", lambda t: swap_ports(t, "DC", "RESET_B"), "fail",
     "position 6: RESET_B vs DC; 7: DC vs RESET_B"),
    ("dor4wk_1 A<->Z", "racmp__dor4wk_1", lambda t: swap_ports(t, "A", "Z"), "fail", "port order"),
    ("inv_1 Y listed twice", "racmp__inv_1", repeat_last_port, "fail",
     "7 ports in the schematic, 6 in the layout; listed more than once in the schematic: Y"),
    ("xor2_1 B renamed BB", "racmp__xor2_1", lambda t: rename_port(t, "B", "BB"), "fail",
     "position 2: BB vs B; only in the schematic: BB; only in the layout: B"),
    ("tap_1 VGND<->VPWR", "racmp__tap_1", lambda t: swap_ports(t, "VGND", "VPWR"), "fail", "port order"),
    ("inv_1 L low past", "racmp__inv_1", lambda t: scale_device(t, "MN", "l", 1 - 1.2 * TOL), "fail",
     "Property errors"),
    ("dor4fb_1 T6 W low past", "racmp__dor4fb_1", lambda t: scale_device(t, "T6", "w", 1 - 1.2 * TOL),
     "fail", "Property errors"),
    ("pgen_1 MN5 L high past", "racmp__pgen_1", lambda t: scale_device(t, "MN5", "l", 1 + 1.2 * TOL),
     "fail", "Property errors"),
    ("dor4fb_2 MP (2 fingers) W high past", "racmp__dor4fb_2",
     lambda t: scale_device(t, "MP", "w", 1 + 1.2 * TOL), "fail", "Property errors"),
    ("inv_1 L low inside", "racmp__inv_1", lambda t: scale_device(t, "MN", "l", 1 - 0.8 * TOL), "pass", ""),
    ("dor4fb_1 T6 W low inside", "racmp__dor4fb_1", lambda t: scale_device(t, "T6", "w", 1 - 0.8 * TOL),
     "pass", ""),
    ("pgen_1 MN5 L high inside", "racmp__pgen_1", lambda t: scale_device(t, "MN5", "l", 1 + 0.8 * TOL),
     "pass", ""),
    ("dor4fb_2 MP (2 fingers) W low inside", "racmp__dor4fb_2",
     lambda t: scale_device(t, "MP", "w", 1 - 0.8 * TOL), "pass", ""),
]


def test_own_damaged_copies(gds, tmp_path):
    """One change per copy; a port swap in a many-port cell is reported at exactly the two
    exchanged positions (the rest of the list matches)."""
    jobs = []
    for k, (name, cell, edit, _, _) in enumerate(OWN):
        d = copy_schematics(tmp_path / f"s{k}")
        p = d / f"{cell}.spice"
        new = edit(p.read_text())
        assert new != p.read_text(), name
        p.write_text(new)
        jobs.append((cell, gds, d, tmp_path / f"w{k}"))
    got = run_lvs(jobs)
    wrong = []
    for (name, cell, _, exp, text), (v, lines) in zip(OWN, got):
        # netgen words a property error "Property errors were found" or, when the damaged
        # device is one of a permutable set (the DOR4's inputs) and pin matching fails with it,
        # "The following cells had property errors": either names the cause
        if v != exp or (exp == "fail" and not any(text.lower() in ln.lower() and cell in ln
                                                  for ln in lines)):
            wrong.append(f"{name}: expected {exp} ({text!r}), got {v}: {lines}")
    assert not wrong, "\n".join(wrong)


BAD_FILES = [
    ("missing", None, "missing"),
    ("not text", b"\x00\xff\xfe garbage \x80\x81" * 40, "cannot read"),
    ("empty", b"", "has no '.subckt racmp__inv_1' line"),
    ("truncated after the .subckt line",
     b"* cut\n.subckt racmp__inv_1 A VGND VNB VPB VPWR Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5",
     "has no .ends"),
    ("another cell's .subckt", (ROOT / "schematics/racmp__buf_1.spice").read_bytes(),
     "has no '.subckt racmp__inv_1' line"),
]


def test_bad_schematic_file_is_a_clear_failure(gds, tmp_path):
    """A missing or garbled schematic is a failure line naming the file, never a pass or a crash."""
    cell = "racmp__inv_1"
    jobs = []
    for k, (name, content, _) in enumerate(BAD_FILES):
        d = copy_schematics(tmp_path / f"s{k}")
        (d / f"{cell}.spice").unlink()
        if content is not None:
            (d / f"{cell}.spice").write_bytes(content)
        jobs.append((cell, gds, d, tmp_path / f"w{k}"))
    got = run_lvs(jobs)
    for (name, _, text), job, (v, lines) in zip(BAD_FILES, jobs, got):
        path = str(Path(job[2]) / f"{cell}.spice")
        assert v == "fail", (name, lines)
        assert any(text in ln and path in ln for ln in lines), (name, text, lines)
        assert not any("Traceback" in ln for ln in lines), (name, lines)


def test_views_writer_swapping_ports_fails_lvs(gds, tmp_path):
    """The planted writer bug (a patch applied to a copy of src/; its first lines say it is a
    deliberate test bug): every regenerated schematic fails LVS; every committed one passes."""
    patch = ROOT / "tests/cases/planted/views_swap_first_two_ports.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG"), patch
    src = tmp_path / "copy"
    shutil.copytree(ROOT / "src", src / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(src), "-i", str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"planted patch did not apply:\n{p.stdout}{p.stderr}"
    bad = tmp_path / "schematics_bad"
    p = subprocess.run([sys.executable, "-m", "racmp.build", "schematics", "--out", str(bad),
                        "--table", str(ROOT / "sizing/devices.csv")], cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(src / "src")), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    for c, spec in CELLS.items():      # the planted bug took effect
        ports = lvs.subckt_ports(bad / f"{c}.spice", c)
        assert ports == [spec.pins[1], spec.pins[0], *spec.pins[2:]], (c, ports)
    cells = sorted(CELLS)
    got = run_lvs([(c, gds, bad, tmp_path / "wb" / c) for c in cells]
                  + [(c, gds, ROOT / "schematics", tmp_path / "wc" / c) for c in cells])
    missed = [c for c, (v, _) in zip(cells, got[:len(cells)]) if v != "fail"]
    clean_bad = [(c, lines) for c, (v, lines) in zip(cells, got[len(cells):]) if v != "pass"]
    assert not clean_bad, f"committed schematics fail LVS: {clean_bad}"
    assert not missed, f"the swapped-port writer passed LVS for {missed}"
    for c, (_, lines) in zip(cells, got[:len(cells)]):
        pins = CELLS[c].pins
        assert any(f"position 1: {pins[1]} vs {pins[0]}; 2: {pins[0]} vs {pins[1]}" in ln for ln in lines), \
            (c, lines)


def test_signoff_command_fails_port_swap(gds, tmp_path):
    """The issue's command, `python -m racmp.verify.signoff --gds-dir ... --schem-dir <copy>
    --cells ...`, on a copy with xor2_1 A/B exchanged and inv_1 unreadable: exit 1, a FAIL line for
    each naming the cell and the ports or the file."""
    d = copy_schematics(tmp_path / "s")
    p = d / "racmp__xor2_1.spice"
    p.write_text(swap_ports(p.read_text(), "A", "B"))
    (d / "racmp__inv_1.spice").write_bytes(b"\x00\xff garbled")
    r = subprocess.run([sys.executable, "-m", "racmp.verify.signoff", "--gds-dir", str(gds), "--schem-dir",
                        str(d), "--cells", "racmp__xor2_1,racmp__inv_1", "--work", str(tmp_path / "so"),
                        "--ext", str(tmp_path / "ext"), "-j", "2"], cwd=ROOT, env=ENV, capture_output=True,
                       text=True)
    out = r.stdout
    assert r.returncode == 1, out + r.stderr
    assert re.search(r"^FAIL racmp__xor2_1 lvs: racmp__xor2_1: port order .* position 1: B vs A; 2: A vs B",
                     out, re.M), out
    assert re.search(rf"^FAIL racmp__inv_1 schematic: .*{re.escape(str(d / 'racmp__inv_1.spice'))}", out, re.M), out
    assert "0/2 cells pass" in out, out


def test_gds_labels_in_registry_port_order(gds):
    """The generator writes each cell's pin labels in the registry's port order (the layout's
    port order the LVS compares with), and refuses a cell whose labels miss a pin."""
    for c, spec in CELLS.items():
        cell = gdstk.read_gds(str(gds / f"{c}.gds")).cells[0]
        seen = list(dict.fromkeys(lb.text for lb in cell.labels))
        assert seen == list(spec.pins), (c, seen)
    cell = gdstk.Cell("racmp__x")
    for t in ("Y", "VGND"):
        cell.add(gdstk.Label(t, (0, 0)))
    with pytest.raises(ValueError, match=r"racmp__x: .*missing \['A'\]"):
        order_pin_labels(cell, ("A", "VGND", "Y"))
    with pytest.raises(ValueError, match=r"racmp__x: .*not a pin \['Y'\]"):
        order_pin_labels(cell, ("VGND",))
