"""A gate that cannot run fails: the hooks of gate_plugin.py on probe tests, and the shared case
../shared/cases/c-no-tool (each gate run with one of its tools taken off PATH must fail, with no
test reported as skipped)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

HERE = Path(__file__).resolve().parent
CASE = ROOT.parent / "shared/cases/c-no-tool/run.sh"

PROBES = '''
import pytest

def test_passes():
    assert True

def test_calls_skip():
    pytest.skip("input file missing")

@pytest.mark.skipif(True, reason="tool not installed")
def test_skipif():
    assert True

def test_importorskip():
    pytest.importorskip("racmp_nokit_module_that_does_not_exist")

@pytest.fixture
def missing_input():
    pytest.skip("fixture input missing")

def test_fixture_skips(missing_input):
    assert True

@pytest.mark.needs("racmp_nokit_tool")
def test_needs_missing_tool():
    assert True

@pytest.mark.needs("python3")
def test_needs_present_tool():
    assert True

@pytest.mark.needs(pdk=True)
def test_needs_pdk():
    assert True

@pytest.mark.xfail(strict=True, reason="a listed miss")
def test_strict_xfail():
    assert False
'''


def _outcomes(tmp_path, env_extra=None, drop=()):
    (tmp_path / "test_probe.py").write_text(PROBES)
    env = {k: v for k, v in os.environ.items() if k not in drop}
    env.update(env_extra or {}, PYTHONPATH=f"{HERE}{os.pathsep}{ROOT / 'src'}")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider",
                        "-p", "gate_plugin", "--rootdir", str(tmp_path), str(tmp_path)],
                       capture_output=True, text=True, env=env, cwd=tmp_path)
    out = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0] in ("PASSED", "FAILED", "ERROR", "XFAIL", "XPASS", "SKIPPED"):
            out[f[1].split("::")[-1]] = f[0]
    return p, out


def test_every_kind_of_skip_fails(tmp_path):
    p, out = _outcomes(tmp_path)
    assert p.returncode != 0, p.stdout
    assert "skipped" not in p.stdout.splitlines()[-1], p.stdout
    fails = {"FAILED", "ERROR"}      # a failure in the test or in its set-up
    expect = {"test_passes": {"PASSED"}, "test_calls_skip": fails, "test_skipif": fails,
              "test_importorskip": fails, "test_fixture_skips": fails,
              "test_needs_missing_tool": fails, "test_needs_present_tool": {"PASSED"},
              "test_strict_xfail": {"XFAIL"}}
    for name, want in expect.items():
        assert out.get(name) in want, (name, out.get(name), p.stdout[-3000:])
    # the message names the missing tool and the test
    assert "test_needs_missing_tool: this gate needs racmp_nokit_tool" in p.stdout, p.stdout
    assert "input file missing" in p.stdout


def test_needs_pdk_fails_without_pdk_root(tmp_path):
    p, out = _outcomes(tmp_path, drop=("PDK_ROOT",))
    assert out.get("test_needs_pdk") == "ERROR", p.stdout[-3000:]
    assert "PDK_ROOT (unset)" in p.stdout
    p, out = _outcomes(tmp_path, env_extra={"PDK_ROOT": str(tmp_path / "nokit")})
    assert out.get("test_needs_pdk") == "ERROR", p.stdout[-3000:]
    assert "no sky130A under it" in p.stdout


def test_needs_pdk_passes_with_the_kit(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set on this machine"
    p, out = _outcomes(tmp_path)
    assert out.get("test_needs_pdk") == "PASSED", p.stdout[-3000:]


# (tool taken off PATH, the gate's tests): every gate that checks for a tool; the first two rows
# are the issue's own commands.
NO_TOOL = [
    ("sta", ["tests/cases/test_liberty.py", "-k", "opensta"]),
    ("openroad", ["tests/cases/test_lef.py", "-k", "openroad"]),
    ("openroad", ["tests/cases/test_blocks.py", "-k", "block_signed_off"]),
    ("sta", ["tests/cases/test_blocks.py", "-k", "block_signed_off"]),
    ("magic", ["tests/cases/test_verify.py"]),
    ("netgen", ["tests/cases/test_verify.py"]),
    ("klayout", ["tests/cases/test_verify.py"]),
    ("ngspice", ["tests/cases/test_schmitt.py"]),
    ("ngspice", ["tests/cases/test_study.py", "-k", "supply_point or kit_row"]),
    ("ngspice", ["tests/cases/test_referee_cells.py"]),
    ("ngspice", ["tests/cases/test_referee_blocks.py"]),
    ("iverilog", ["tests/cases/test_functional.py"]),
    ("vvp", ["tests/cases/test_functional.py"]),
    ("iverilog", ["tests/cases/test_verilog_delays.py", "-k", "committed_models"]),
    ("openroad", ["tests/cases/test_block_timing.py", "-k", "flow or sta_departing"]),
    ("sta", ["tests/cases/test_block_timing.py", "-k", "flow or sta_departing"]),
    ("netgen", ["tests/cases/test_lvs_ports.py", "-k", "shared"]),
]


@pytest.fixture(scope="module")
def no_tool_runs():
    """Every row of NO_TOOL through the shared case's run.sh, four at a time."""
    from concurrent.futures import ThreadPoolExecutor
    assert CASE.exists(), f"missing shared case {CASE}"

    def run(row):
        tool, selection = row
        return subprocess.run(["bash", str(CASE), str(ROOT), tool, *selection],
                              capture_output=True, text=True, cwd=ROOT)
    with ThreadPoolExecutor(4) as pool:
        return dict(zip(range(len(NO_TOOL)), pool.map(run, NO_TOOL)))


@pytest.mark.parametrize("k", range(len(NO_TOOL)), ids=[f"{t}-{s[0].split('/')[-1]}" for t, s in NO_TOOL])
def test_gate_fails_without_its_tool(no_tool_runs, k):
    p = no_tool_runs[k]
    assert p.returncode == 0 and "CASE OK" in p.stdout, (NO_TOOL[k], p.returncode, p.stdout[-3000:],
                                                         p.stderr[-2000:])
