"""python -m racmp.study [--quick]: the study of issue 6, then reports/study.md.

Full (make study): tt and ss, supply sweep 1.8 V -> 0.4 V in 50 mV steps with two bisection
steps at each comparator's edge, minimum glitch at 1.8, 1.2, 0.9, 0.7, 0.6, 0.5 V, DOR4 margins
at tt, ss and ff 125 C (1.8, 0.5, 0.4 V), keeper hold at ff 125 C.  Writes build/study/*.json and
reports/study.md (+ reports/study/*.svg).
Quick (CI): tt only, supplies 1.8 / 0.9 / 0.5 V, no edge refinement, minimum glitch at 1.8 and
0.5 V, margins at ss 0.5 V and ff 125 C; writes build/study/quick/ (report included there, the
committed report is left alone).
At most --jobs (default 4) ngspice processes at once: one per corner sweep, one per margin corner.
"""
from __future__ import annotations

import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .cost import comparator_cost
from .margins import MARGIN_VDDS, run_hold, run_margins
from .netlists import LABELS, ROOT, comparator_set
from .supply import BISECT_VDDS, REFINE_STEPS, _json, run_corner, sweep_supplies

_lock = threading.Lock()


def log(msg):
    with _lock:
        print(time.strftime("%H:%M:%S"), msg, flush=True)


def plan(quick: bool) -> dict:
    if quick:
        return {"mode": "quick", "corners": ["tt"], "supplies": [1.8, 0.9, 0.5],
                "refine_steps": 0, "bisect_vdds": [1.8, 0.5], "step_check": {},
                "margins": {"ss": (25.0, [0.5]), "ff": (125.0, [1.8, 0.5])}}
    return {"mode": "full", "corners": ["tt", "ss"], "supplies": sweep_supplies(),
            "refine_steps": REFINE_STEPS, "bisect_vdds": list(BISECT_VDDS),
            "step_check": {"tt": 1.8, "ss": 0.5},
            "margins": {"tt": (25.0, list(MARGIN_VDDS)), "ss": (25.0, list(MARGIN_VDDS)),
                        "ff": (125.0, list(MARGIN_VDDS))}}


def hold_windows(margins: dict) -> tuple[dict, dict]:
    """For the keeper hold runs, per supply: the longest window the pulse generator makes in any
    corner of the margin benches, (window_s, corner), and the longest compare period there."""
    win, per = {}, {}
    for c, m in margins.items():
        for v, x in m["vdds"].items():
            w = x["window"]
            if w.get("window_s"):
                v = float(v)
                if w["window_s"] > win.get(v, (0,))[0]:
                    win[v] = (w["window_s"], c)
                per[v] = max(per.get(v, 0.0), w["period_s"])
    return win, per


def run_study(p: dict, out_dir: Path, jobs: int = 4, labels=LABELS,
              comps: dict | None = None) -> dict:
    """The study as planned by `plan`; `comps` (label -> netlists.Comparator) replaces the
    default set a, b, c, d, kit (tests use it for damaged or slowed copies)."""
    t0 = time.time()
    out_dir.mkdir(parents=True, exist_ok=True)
    if comps is None:
        comps, skipped = comparator_set(labels)
    else:
        skipped = {}
    labels = list(comps) + list(skipped)
    for lab, why in skipped.items():
        log(f"comparator {lab}: {why}")
    res = {"plan": p, "skipped": skipped, "corners": {}, "margins": {}, "hold": {},
           "cost": {lab: comparator_cost("kit" if lab == "kit" else comps[lab].topo
                                           if lab in comps else lab) for lab in labels}}
    jobs = max(1, min(jobs, 4))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        mfut = {c: ex.submit(run_margins, c, temp, out_dir, vd, log)
                for c, (temp, vd) in p["margins"].items() if c != "ff"}
        cfut = {c: ex.submit(run_corner, comps, skipped, c, out_dir, p["supplies"],
                             p["bisect_vdds"], refine_steps=p["refine_steps"], log=log,
                             step_check_vdd=p.get("step_check", {}).get(c))
                for c in p["corners"]}
        for c, f in mfut.items():
            res["margins"][c] = f.result()
        if "ff" in p["margins"]:
            temp, vd = p["margins"]["ff"]
            res["margins"]["ff"] = ex.submit(run_margins, "ff", temp, out_dir, vd, log).result()
        # keeper hold at ff 125 C: the longest window the pulse generator makes at each supply
        # (any corner of the margin benches), and the whole CLK-high phase of the compare cycle
        win, per = hold_windows(res["margins"])
        hold_vdds = sorted({float(v) for _, vd in p["margins"].values() for v in vd}, reverse=True)
        wm = {v: win[v][0] for v in hold_vdds if v in win}
        from ..char.comparator import CLK_FALL, CLK_RISE
        ws = {v: (CLK_FALL - CLK_RISE) * per[v] for v in hold_vdds if v in per}
        hf = {}
        if wm:
            hf["measured"] = ex.submit(run_hold, wm, out_dir, tag="measured")
        if ws:
            hf["clk_high_phase"] = ex.submit(run_hold, ws, out_dir, tag="clk_high_phase")
        for k, f in hf.items():
            res["hold"][k] = f.result()
            res["hold"][k]["window_from"] = {f"{v:g}": win[v][1] for v in wm} if \
                k == "measured" else "(CLK_FALL - CLK_RISE) x the longest period"
        for c, f in cfut.items():
            res["corners"][c] = f.result()
    res["wall_s"] = round(time.time() - t0, 1)
    (out_dir / "study.json").write_text(json.dumps(res, indent=1, default=_json))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m racmp.study", description=__doc__.split("\n")[0])
    ap.add_argument("--quick", action="store_true", help="reduced run (CI)")
    ap.add_argument("--out-dir", default=None, help="default build/study (quick: build/study/quick)")
    ap.add_argument("--report", default=None,
                    help="default reports/study.md (quick: <out-dir>/study.md)")
    ap.add_argument("--jobs", type=int, default=4, help="parallel ngspice processes (max 4)")
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from <out-dir>/study.json")
    a = ap.parse_args(argv)
    out = Path(a.out_dir or (ROOT / ("build/study/quick" if a.quick else "build/study")))
    rep = Path(a.report or (out / "study.md" if a.quick else ROOT / "reports/study.md"))
    from .report import write_report
    if a.report_only:
        res = json.loads((out / "study.json").read_text())
    else:
        res = run_study(plan(a.quick), out, a.jobs)
        log(f"study done in {res['wall_s']} s -> {out / 'study.json'}")
    write_report(res, rep, quick_json=ROOT / "build/study/quick/study.json")
    log(f"wrote {rep}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
