"""The four 4-bit comparators of issues 3 and 5 (racmp.char.comparator) on the extracted cell netlists
(build/ext/<cell>.c.spice, made by the session fixture `flow`): each matches its hand-written
Verilog model (verilog/racmp_cmp4_{a,b,c,d}.v) at tt and ss, 1.8 V and 0.5 V.

CI runs the "quick" vector set (272 cycles): all 16 equal pairs and all 64 single-bit differences,
each entered from both of its equal neighbours and left back to them.  This covers the hard
cases: a single-bit difference turns on one XOR and one OR/DOR4 input only (the weakest pull-down
and the slowest detection), and every equal pair is checked right after a difference (COMP must
come back to 0 / be reset).  A multi-bit difference turns on more parallel inputs of the same OR,
so it is detected at least as fast.  `make cmp` (the main job) runs all 256 pairs ("full")."""
import json

import pytest

from racmp.char import comparator as cmp

from conftest import ROOT

CORNERS = ("tt", "ss")
VDDS = (1.8, 0.5)


@pytest.fixture(scope="module")
def bench(flow):
    """One run of the bench (both corners in parallel), written to build/cmp like the CLI."""
    return cmp.run_comparators(list(CORNERS), list(VDDS), netlist_dir=ROOT / "build/ext",
                               kind="c", verilog_dir=ROOT / "verilog",
                               out_dir=ROOT / "build/cmp", vectors="quick")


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
