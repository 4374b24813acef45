"""pytest hooks that make a check which cannot run fail (never a skip, never a pass).

conftest.py imports them; tests/cases/test_gates.py loads this module alone (`-p gate_plugin`) in an
inner pytest run on probe tests to show that each hook turns its case into a failure.

- `@pytest.mark.needs("sta", "openroad", pdk=True)`: the executables (and PDK_ROOT) a gate needs.
  A missing one fails the test at set-up, naming what is missing and the test.
- Any skip that is not an expected failure (pytest.skip, skipif, importorskip, a fixture that
  skips) is reported as a failure carrying the skip's reason: a gate whose input or tool is
  missing fails. Strict xfails (the listed misses of UNMET.md) are left as they are.
"""
import os
import shutil

import pytest


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "needs(*tools, pdk=False): executables on PATH (and PDK_ROOT) the test needs; "
        "a missing one fails the test")


def missing_requirements(tools, pdk):
    """What of `tools` is not on PATH, plus PDK_ROOT when `pdk` and it is unset or not a folder."""
    missing = [t for t in tools if shutil.which(t) is None]
    if pdk:
        root = os.environ.get("PDK_ROOT")
        if not root:
            missing.append("PDK_ROOT (unset)")
        elif not os.path.isdir(os.path.join(root, "sky130A")):
            missing.append(f"PDK_ROOT={root} (no sky130A under it)")
    return missing


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    for mark in item.iter_markers("needs"):
        missing = missing_requirements(mark.args, mark.kwargs.get("pdk", False))
        if missing:
            pytest.fail(f"{item.nodeid}: this gate needs {', '.join(missing)}, which this machine "
                        f"does not have; a check that cannot run fails", pytrace=False)


def _skip_reason(rep):
    lr = rep.longrepr
    if isinstance(lr, tuple) and len(lr) == 3:
        return str(lr[2]).removeprefix("Skipped: ")
    return str(lr)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped and not hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid}: did not run ({_skip_reason(rep)}); a check that cannot "
                        f"run fails here, it is never passed over")
