"""Session set-up: build every cell and run the sign-off and the extracted simulation once
(`make signoff func`, the same targets the main job uses); tests read their results."""
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def flow():
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    runs = {}
    for target in ("signoff", "func"):
        p = subprocess.run(["make", "-s", "-C", str(ROOT), target], capture_output=True, text=True, env=env)
        runs[target] = p
        print(p.stdout[-4000:], p.stderr[-4000:])
    return runs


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
