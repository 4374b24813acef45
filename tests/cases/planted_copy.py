"""A planted bug: a patch (tests/cases/planted/<name>.patch, its first lines say it is a deliberate
test bug) applied to a COPY of the tree (src/, spec/ and the test modules named), never to the
product; then test modules of that copy run in an inner pytest against the copy's src/."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import ROOT

PLANTED = ROOT / "tests/cases/planted"
TEST_FILES = ("conftest.py", "gate_plugin.py", "planted_copy.py")


def planted_copy(dst: Path, patch_name: str | None, tests=()) -> Path:
    """dst/tree: src/, spec/, pyproject.toml and tests/cases/ (conftest, gate_plugin, planted_copy
    and the modules `tests`), with `patch_name` applied (None: an unpatched copy, the control)."""
    root = dst / "tree"
    ign = shutil.ignore_patterns("__pycache__", "*.egg-info")
    shutil.copytree(ROOT / "src", root / "src", ignore=ign)
    shutil.copytree(ROOT / "spec", root / "spec")
    shutil.copy(ROOT / "pyproject.toml", root / "pyproject.toml")
    (root / "tests/cases").mkdir(parents=True)
    for f in TEST_FILES + tuple(tests):
        shutil.copy(ROOT / "tests/cases" / f, root / "tests/cases" / f)
    if patch_name:
        patch = PLANTED / patch_name
        head = patch.read_text().splitlines()[0]
        assert head.startswith("DELIBERATE TEST BUG"), f"{patch}: first line {head!r}"
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(root), "-i", str(patch)],
                           capture_output=True, text=True)
        assert p.returncode == 0, f"planted patch {patch_name} did not apply:\n{p.stdout}{p.stderr}"
    return root


def copy_env(root: Path) -> dict:
    return dict(os.environ, PYTHONPATH=str(root / "src"))


def run_inner(root: Path, test_file: str, deselect: str) -> tuple[int, str]:
    """python -m pytest on the copy's tests/cases/<test_file>, `-k deselect`; (rc, output).
    The copy's racmp must be the one imported (checked first)."""
    env = copy_env(root)
    w = subprocess.run([sys.executable, "-c", "import racmp.char.functional as f; print(f.__file__)"],
                       capture_output=True, text=True, env=env, cwd=root)
    assert w.returncode == 0 and w.stdout.strip().startswith(str(root / "src")), w.stdout + w.stderr
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf",
                        "-k", deselect, str(root / "tests/cases" / test_file)],
                       capture_output=True, text=True, env=env, cwd=root)
    return r.returncode, r.stdout + r.stderr


def planted_failures(tmp_path: Path, patch_name: str, test_file: str, deselect: str) -> tuple[set, str]:
    """The module `test_file` (tests selected by `-k deselect`) on an unpatched copy must pass and
    on a copy with `patch_name` must fail; (the names of the tests that failed there, output)."""
    rc, out = run_inner(planted_copy(tmp_path / "clean", None, [test_file]), test_file, deselect)
    assert rc == 0, out
    rc, out = run_inner(planted_copy(tmp_path / "bug", patch_name, [test_file]), test_file, deselect)
    assert rc == 1, out
    return set(re.findall(r"^FAILED \S+::(\w+)", out, re.M)), out
