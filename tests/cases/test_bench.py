"""The simulator layer (racmp.char.bench): the fast model header gives what the kit's whole model
library gives, for every device our cells and the kit's cells use; a bad section or kit path is a
clear error; a session takes a batch larger than its pipe's buffer."""
from pathlib import Path

import numpy as np
import pytest

from racmp.char import bench as B

# one of each device: ours (lvt n and p, a long lvt n, the hvt keeper p) and the kit cells'
# (nfet_01v8, pfet_01v8_hvt), in two stages
DEVICES = """.subckt mix a y vdd
Xn1 m a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xp1 m a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
Xn3 m a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.8
Xn2 y m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 y m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xp3 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
.ends
"""


def _bench(section: str, full: bool) -> B.Bench:
    b = B.Bench(section, 1.8, 25.0, title="model header check", full_models=full)
    b.add_subckt("mix", DEVICES)
    b.inst("u", "mix", ["a", "y", "p"])
    b.ammeter("p", "vdd", "p")
    b.source("a", "a", lambda p: [(0, 0), (1e-10, 0), (2e-10, 1.8), (1e-9, 1.8), (1.1e-9, 0), (2e-9, 0)])
    b.cap("l", "y", 2e-15)
    b.save("v(y)")
    return b


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_model_header_gives_the_full_library_results(section, tmp_path):
    point = {"tstop": 2e-9, "tmax": 5e-12, "tstep": 5e-12}
    out = {}
    for full in (False, True):
        ops, pts, _ = _bench(section, full).run(tmp_path / f"{section}_{full}", [point],
                                                [{"a": 0.0}, {"a": 1.8}])
        out[full] = (ops, pts)
    for k in range(2):
        a, b = out[False][0][k]["i(vp)"][0], out[True][0][k]["i(vp)"][0]
        assert a == pytest.approx(b, rel=1e-9, abs=1e-18), (section, k)
    fa, fb = out[False][1][0], out[True][1][0]
    assert len(fa["time"]) == len(fb["time"])
    assert np.max(np.abs(fa["v(y)"] - fb["v(y)"])) < 1e-9
    assert np.max(np.abs(fa["i(vp)"] - fb["i(vp)"])) < 1e-12


def test_model_header_names_a_bad_section():
    with pytest.raises(RuntimeError, match="no section '.lib nokit'"):
        B.model_header("nokit")


def test_model_header_names_a_bad_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="sky130.lib.spice missing"):
        B.model_header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        B.model_header("tt")


def test_session_takes_a_batch_larger_than_its_pipe(tmp_path):
    """ngspice answers every command while Python is still writing the batch: a batch of more
    than the pipe's 64 KiB must not block both ends."""
    b = _bench("tt", False)
    points = [{"tstop": 2e-10, "tmax": 1e-11, "tstep": 1e-11}] * 3
    cmds = "\n".join(b.commands(points, [], []))
    with b.open(tmp_path / "s") as s:
        n = 0
        while len(cmds) * (n + 1) < 70000:
            n += 1
        _, pts, _ = s.batch(points * (n + 1))
    assert len(pts) == 3 * (n + 1) and all(len(p["time"]) > 2 for p in pts)
    assert not Path(tmp_path / "s" / "b0_pt_0.raw").exists()
