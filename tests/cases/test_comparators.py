"""The four 4-bit comparators of issues 3 and 5 (racmp.char.comparator) on the extracted cell netlists
(build/ext/<cell>.c.spice, made by the session fixture `flow`): each matches its Verilog
model (verilog/racmp_cmp4_{a,b,c,d}.v) at tt and ss, 1.8 V and 0.5 V.

CI runs the bench exactly as `make cmp` does: the "full" vector set (448 cycles, all 256 (A,B)
pairs: every single-bit difference entered from both of its equal neighbours and left back to
them, then the multi-bit differences), and the keeper hold test on the windows it measured; the
report the code writes from those results must be the committed reports/comparators.md byte for
byte (issue 37: the report did not regenerate, and nothing compared it).  The extracted netlists
are in one canonical order (racmp.verify.extract), so the same layout gives the same numbers."""
import json

import pytest

from racmp.char import comparator as cmp

from conftest import ROOT

CORNERS = ("tt", "ss")
VDDS = (1.8, 0.5)


@pytest.fixture(scope="module")
def bench(flow):
    """One run of the bench (both corners in parallel), written to build/cmp like `make cmp`
    (its `check` step: full vector set, default comparators, periods, load and temperature)."""
    return cmp.run_comparators(list(CORNERS), list(VDDS), netlist_dir=ROOT / "build/ext",
                               kind="c", verilog_dir=ROOT / "verilog",
                               out_dir=ROOT / "build/cmp", vectors="full")


@pytest.fixture(scope="module")
def hold_run(bench):
    """`make cmp`'s `hold` step (the CLI itself, its defaults) on the windows the bench measured,
    into build/cmp/hold; returns its exit status."""
    hold_dir = ROOT / "build/cmp/hold"
    for f in hold_dir.glob("*.json"):
        f.unlink()
    return cmp.main(["hold", "--netlist-dir", str(ROOT / "build/ext"), "--results-dir",
                     str(ROOT / "build/cmp"), "--out-dir", str(hold_dir)])


def test_vector_set_covers():
    s = cmp.vector_stats(cmp.vector_sequence("full"))
    assert s["distinct_pairs"] == 256
    assert s["equal_pairs"] == 16
    assert s["single_bit_differences"] == s["single_bit_total"] == 64
    assert s["single_bit_entered_from_equal"] == 64
    assert s["single_bit_entries_from_equal"] == 128     # from both equal neighbours


def test_verilog_models(tmp_path):
    seq = cmp.vector_sequence("full")
    a = cmp.verilog_expectations("a", seq, tmp_path)
    assert [r["end"] for r in a] == [int(x != y) for x, y in seq]
    d = cmp.verilog_expectations("d", seq, tmp_path)
    assert [r["end"] for r in d] == [int(x != y) for x, y in seq]
    for topo in ("b", "c"):
        rows = cmp.verilog_expectations(topo, seq, tmp_path)
        assert all(r["reset"] == 0 for r in rows)
        assert [r["window"] for r in rows] == [int(x != y) for x, y in seq]
        assert [r["hold"] for r in rows] == [r["window"] for r in rows]


def test_comparators_instance_extracted_cells(bench):
    for corner in CORNERS:
        for topo, cr in bench[corner]["comparators"].items():
            for role, path in cr["netlists"].items():
                assert path.endswith(".c.spice") and "build/ext" in path, (topo, role, path)
            roles = set(cr["netlists"])
            assert roles == ({"xor", "acc", "pgen"} if topo[0] in ("b", "c") else {"xor", "acc"})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("vdd", [f"{v:g}" for v in VDDS])
@pytest.mark.parametrize("topo", list(cmp.DEFAULT_LABELS))
def test_comparator_matches_verilog(bench, topo, corner, vdd):
    r = bench[corner]["comparators"][topo]["vdd"][vdd]
    head = "\n".join(r["failures"][:12])
    info = {k: r.get(k) for k in ("period_s", "reset_width_s", "window_s", "worst")}
    assert r["pass"] and not r["failures"], (
        f"racmp_cmp4_{topo} {corner} {vdd} V: {r['n_failures']} mismatches ({info}):\n{head}")


def test_results_written(bench):
    for corner in CORNERS:
        j = json.loads((ROOT / f"build/cmp/{corner}.json").read_text())
        assert j["corner"] == corner and set(j["comparators"]) == set(cmp.DEFAULT_LABELS)
        assert j["vector_stats"]["single_bit_entries_from_equal"] == 128
        assert j["vectors"] == "full" and j["vector_stats"]["distinct_pairs"] == 256
        for topo in ("b", "c", "b_2", "c_2"):
            for v in ("1.8", "0.5"):
                x = j["comparators"][topo]["vdd"][v]
                assert x.get("window_s"), f"no window measured for {topo} {corner} {v} V"


def test_report_writer(bench, tmp_path):
    text = cmp.write_report(ROOT / "build/cmp", tmp_path / "comparators.md")
    assert "racmp_cmp4_b" in text and "not run" not in text
    for corner in CORNERS:
        for v in ("1.8", "0.5"):
            assert f"| racmp_cmp4_a | {corner} | {v} |" in text


def report_mismatch(committed_path, written: str) -> list[str]:
    """Lines by which the committed report differs from the written one (a unified diff); a
    missing or unreadable committed report is a mismatch, never a pass."""
    import difflib
    try:
        committed = committed_path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return [f"{committed_path}: unreadable ({type(e).__name__}: {e})"]
    if committed == written:
        return []
    return list(difflib.unified_diff(committed.splitlines(), written.splitlines(),
                                     str(committed_path), "this run", lineterm="", n=0)) or \
        ["the files differ in line endings or a final newline"]


def test_committed_report_is_what_the_bench_writes(bench, hold_run, tmp_path):
    """reports/comparators.md is, byte for byte, what `write_report` makes of this run's bench
    and hold results (the same steps as `make cmp`): every figure and every named worst cycle."""
    assert hold_run == 0, "the keeper hold step (make cmp's `hold`) failed"
    text = cmp.write_report(ROOT / "build/cmp", tmp_path / "comparators.md")
    diff = report_mismatch(ROOT / "reports/comparators.md", text)
    assert not diff, ("reports/comparators.md is not what this run's bench writes (regenerate "
                      "with `make cmp`):\n" + "\n".join(diff[:40]))


def test_report_comparison_catches_damage(tmp_path):
    """The comparison above on copies of the committed report: one digit changed, a worst cycle
    changed, a row dropped, a final newline dropped, the file missing: each is a mismatch."""
    good = (ROOT / "reports/comparators.md").read_text()
    p = tmp_path / "comparators.md"
    p.write_text(good)
    assert report_mismatch(p, good) == []
    row = next(ln for ln in good.splitlines() if ln.startswith("| racmp_cmp4_b | tt | 1.8 |"))
    cells = row.split("|")
    digit = cells[7].strip()
    damaged = {
        "digit": row.replace(f"| {digit} |", f"| {digit[:-1]}{(int(digit[-1]) + 1) % 10} |"),
        "cycle": row.replace(cells[9], " (15,15) -> (15,14) " if "(15,15)" not in cells[9]
                             else " (0,0) -> (1,0) "),
        "dropped": ""}
    for what, new in damaged.items():
        assert new != row, what
        p.write_text(good.replace(row + "\n", new + ("\n" if new else "")))
        assert report_mismatch(p, good), what
    p.write_text(good.rstrip("\n"))
    assert report_mismatch(p, good)
    p.unlink()
    assert report_mismatch(p, good)


def test_crossing_is_interpolated():
    """A ramp sampled every 0.1 ns crosses 90 % between two points: the crossing is the linear
    interpolation, not the first point past the level (that would be up to one step late)."""
    import numpy as np
    t = np.arange(0, 2.01e-9, 0.1e-9)
    y = np.clip((t - 0.5e-9) / 1e-9, 0, 1) * 1.8          # 0 -> 1.8 V from 0.5 to 1.5 ns
    tc = cmp._first_crossing(t, y, 0.0, 2e-9, 0.9 * 1.8, True)
    assert tc == pytest.approx(1.4e-9, rel=1e-9)
    assert cmp._first_crossing(t, y, 0.0, 2e-9, 1.9, True) is None
    tf = cmp._first_crossing(t, 1.8 - y, 0.0, 2e-9, 0.5 * 1.8, False)
    assert tf == pytest.approx(1.0e-9, rel=1e-9)


def test_static_delay_from_the_inputs_50_percent_point():
    """evaluate_static on a made-up COMP: the static delay runs from the input edge's 50 % point
    (EDGE_FRAC T / 2 after the cycle start) to COMP's 50 % crossing, worst over the cycles where
    COMP changes, and names that cycle."""
    import numpy as np
    T, vdd = 40e-9, 1.8
    seq = [(0, 0), (1, 0), (1, 1), (1, 3)]        # COMP 0, 1, 0, 1
    exp = [{"end": int(a != b)} for a, b in seq]
    lag = {1: 0.7e-9, 2: 0.4e-9, 3: 0.9e-9}         # COMP 50 % crossing after the cycle start
    t = np.arange(0, len(seq) * T, 0.05e-9)
    y = np.zeros_like(t)
    level = 0.0
    for k in range(len(seq)):
        tgt = exp[k]["end"] * vdd
        m = t >= k * T
        if k in lag:     # a 0.2 ns linear edge centred on the crossing
            x = np.clip((t[m] - (k * T + lag[k] - 0.1e-9)) / 0.2e-9, 0, 1)
            y[m] = level + (tgt - level) * x
        level = tgt
    r = cmp.evaluate_static("x", "tt", vdd, T, t, y, seq, exp)
    assert r["pass"]
    half_edge = cmp.EDGE_FRAC * T / 2
    assert r["max_delay_s"] == pytest.approx(0.9e-9 - half_edge, rel=1e-6)
    assert r["max_delay_cycle"] == {"cycle": 3, "from": [1, 1], "to": [1, 3], "near": 1, "of": 3}
