"""Session set-up: build every cell and run the sign-off and the extracted simulation once
(`make signoff func`, the same targets the main job uses); tests read their results."""
import json
import os
import subprocess
from pathlib import Path

import pytest

# a gate whose tool or input is missing fails (gate_plugin.py: the `needs` marker, skip -> failure)
from gate_plugin import pytest_configure, pytest_runtest_makereport, pytest_runtest_setup  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def flow():
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    runs = {}
    for target in ("signoff", "func"):
        p = subprocess.run(["make", "-s", "-C", str(ROOT), target], capture_output=True, text=True, env=env)
        runs[target] = p
        print(p.stdout[-4000:], p.stderr[-4000:])
    # The Liberty regeneration (test_liberty: 108 (cell, corner) jobs on a pool of as many
    # workers as cores, ~5 min alone on 8) starts here, as soon as the extracted netlists exist,
    # and runs beside the other tests; test_liberty waits for it.
    out = ROOT / "build/test_lib"
    if out.exists():
        import shutil
        shutil.rmtree(out)
    log = open(ROOT / "build/test_lib.log", "w")
    runs["liberty"] = subprocess.Popen(
        [str(ROOT / "build/venv/bin/python"), "-m", "racmp.char.liberty", "--out-dir", str(out),
         "--work", str(ROOT / "build/test_char")], cwd=ROOT, env=env, stdout=log,
        stderr=subprocess.STDOUT)
    yield runs
    if runs["liberty"].poll() is None:
        runs["liberty"].kill()


@pytest.fixture(scope="session")
def signoff_results(flow):
    out = {}
    for p in (ROOT / "build/signoff").glob("*.json"):
        out[p.stem] = json.loads(p.read_text())
    return out


@pytest.fixture(scope="session")
def func_results(flow):
    out = {}
    for corner in ("tt", "ss"):
        p = ROOT / f"build/func/{corner}.json"
        out[corner] = json.loads(p.read_text()) if p.exists() else None
    return out


def pytest_collection_modifyitems(config, items):
    """The Liberty regeneration runs in the background from the start of the session (`flow`);
    the one test that waits for it goes last, so that every other test runs beside it instead of
    after it."""
    last = [it for it in items if it.name == "test_liberty_regenerates_identically"]
    items[:] = [it for it in items if it not in last] + last
