"""reports/study.md (and small SVG plots under reports/study/) from build/study/study.json.

Everything in the report is read from the JSON the study wrote; no figure is a constant of the code except the
source paper's 45 nm figures, which are quoted as context (read from shared/references at
report time when present, their numbers never used as pass marks).
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .glitch import (DYN_MAX_FRAC, GLITCH_EDGE_FRAC, LAUNCH_FRAC, PERIOD_PER_PGEN,
                     REF_GLITCH_FRAC, STATIC_MAX_FRAC, BISECT_RATIO, GLITCH_STEPS,
                     STEPS_PER_PERIOD)
from .margins import NOISE_PASS_FRAC, NOISE_PULSE_FRAC, NOISE_RES
from .netlists import ROOT, SPICE_OPTIONS

NAMES = {"a": "(a) static", "b": "(b) DOR4 feedback keeper", "c": "(c) DOR4 two-inverter keeper",
         "d": "(d) Schmitt", "kit": "kit static"}
DESC = {"a": "4 x racmp__xor2_1 + racmp__or4_1",
        "b": "4 x racmp__xor2_1 + racmp__dor4fb_1 (+ racmp__pgen_1)",
        "c": "4 x racmp__xor2_1 + racmp__dor4wk_1 (+ racmp__pgen_1)",
        "d": "4 x racmp__stxor2_1 + racmp__stor4_1",
        "kit": "4 x sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__or4_1 (kit SPICE read from $PDK_ROOT)"}
COLORS = {"a": "#1f77b4", "b": "#d62728", "c": "#2ca02c", "d": "#9467bd", "kit": "#7f7f7f"}
PAPER = ROOT.parent / "shared/references"


# --------------------------------------------------------------------------- formatting

def ft(s, digits=3):
    """Time in engineering units."""
    if s is None or (isinstance(s, float) and math.isnan(s)):
        return "-"
    a = abs(s)
    for unit, k in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if a >= k * 0.9995:
            return f"{s / k:.{digits}g} {unit}"
    return f"{s / 1e-15:.{digits}g} fs"


def fe(j):
    return "-" if j is None else f"{j * 1e15:.3g}"


def fw(w):
    return "-" if w is None else f"{w * 1e9:.3g}"


def fv(v):
    return "-" if v is None else f"{v:.4g}"


def ratio(a, b):
    if a is None or b is None or not b:
        return "-"
    return f"{a / b:.2f}"


def vk(v):
    return f"{float(v):.4g}"


def glitch_cell(r, with_pin=True, flag=False):
    if not r:
        return "not run"
    st = r["status"]
    if st == "found":
        s = ft(r["min_width_src_s"])
        if with_pin:
            s += f" / {ft(r['min_width_pin_s'])}"
        a = r.get("at_min") or {}
        if flag and "above_half_s" in a:
            s += f"; COMP > 50 % for {ft(a['above_half_s'])}"
        elif flag and a.get("comp_end_frac") is not None:
            s += f"; COMP held at {a['comp_end_frac']:.0%}"
        return s
    if st == "not flagged":
        return f"> {ft(r['max_tried_s'])} (none flagged)"
    if st.startswith("at or below"):
        return f"<= {ft(r['min_tried_s'])}"
    return st


def glitch_value(r):
    """For ranking: the minimum width, inf if none flagged."""
    if not r:
        return math.inf
    if r["status"] == "found":
        return r["min_width_src_s"]
    if r["status"].startswith("at or below"):
        return r["min_tried_s"]
    return math.inf


# --------------------------------------------------------------------------- SVG

def svg_plot(series, path: Path, title, xlabel, ylabel, logy=True, w=520, h=330):
    """series: [(label, color, dash, [(x, y)])]; y <= 0 / None points dropped."""
    pts = [(x, y) for _, _, _, s in series for x, y in s if y and y > 0]
    if not pts:
        return False
    x0, x1 = min(p[0] for p in pts), max(p[0] for p in pts)
    if x1 == x0:
        x0, x1 = x0 - 0.1, x1 + 0.1
    ys = [p[1] for p in pts]
    if logy:
        y0, y1 = math.floor(math.log10(min(ys))), math.ceil(math.log10(max(ys)))
        if y1 == y0:
            y1 += 1
    else:
        y0, y1 = 0.0, max(ys) * 1.1
    L, R, T, B = 70, 150, 30, 45
    pw, ph = w - L - R, h - T - B

    def X(x):
        return L + (x - x0) / (x1 - x0) * pw

    def Y(y):
        v = math.log10(y) if logy else y
        return T + ph - (v - y0) / (y1 - y0) * ph
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" '
         f'font-family="sans-serif" font-size="11">',
         f'<rect width="{w}" height="{h}" fill="white"/>',
         f'<text x="{L}" y="18" font-size="12">{title}</text>',
         f'<rect x="{L}" y="{T}" width="{pw}" height="{ph}" fill="none" stroke="black"/>']
    if logy:
        for e in range(y0, y1 + 1):
            yy = Y(10 ** e)
            o.append(f'<line x1="{L}" y1="{yy:.1f}" x2="{L + pw}" y2="{yy:.1f}" stroke="#ddd"/>')
            o.append(f'<text x="{L - 5}" y="{yy + 4:.1f}" text-anchor="end">1e{e}</text>')
    else:
        for k in range(6):
            v = y0 + (y1 - y0) * k / 5
            yy = Y(v) if v > 0 else T + ph
            o.append(f'<line x1="{L}" y1="{yy:.1f}" x2="{L + pw}" y2="{yy:.1f}" stroke="#ddd"/>')
            o.append(f'<text x="{L - 5}" y="{yy + 4:.1f}" text-anchor="end">{v:.3g}</text>')
    step = 0.1 if x1 - x0 <= 1.6 else 0.2
    xv = math.ceil(x0 / step - 1e-9) * step
    while xv <= x1 + 1e-9:
        xx = X(xv)
        o.append(f'<line x1="{xx:.1f}" y1="{T + ph}" x2="{xx:.1f}" y2="{T + ph + 4}" stroke="black"/>')
        o.append(f'<text x="{xx:.1f}" y="{T + ph + 16}" text-anchor="middle">{xv:.1f}</text>')
        xv += step
    o.append(f'<text x="{L + pw / 2}" y="{h - 8}" text-anchor="middle">{xlabel}</text>')
    o.append(f'<text x="14" y="{T + ph / 2}" transform="rotate(-90 14 {T + ph / 2})" '
             f'text-anchor="middle">{ylabel}</text>')
    ly = T + 10
    for lab, col, dash, s in series:
        s = sorted((x, y) for x, y in s if y and y > 0)
        if not s:
            continue
        d = " ".join(f"{X(x):.1f},{Y(y):.1f}" for x, y in s)
        da = ' stroke-dasharray="5,3"' if dash else ""
        o.append(f'<polyline points="{d}" fill="none" stroke="{col}" stroke-width="1.8"{da}/>')
        for x, y in s:
            o.append(f'<circle cx="{X(x):.1f}" cy="{Y(y):.1f}" r="2.5" fill="{col}"/>')
        o.append(f'<line x1="{L + pw + 10}" y1="{ly}" x2="{L + pw + 30}" y2="{ly}" stroke="{col}" '
                 f'stroke-width="1.8"{da}/>')
        o.append(f'<text x="{L + pw + 35}" y="{ly + 4}">{lab}</text>')
        ly += 15
    o.append("</svg>")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(o) + "\n")
    return True


# --------------------------------------------------------------------------- paper context

def paper_context() -> list[str]:
    """Sentences of the source paper holding its 45 nm figures, quoted from the copy in
    shared/references (read now), so the context is the paper's own words."""
    files = sorted(PAPER.glob("000_*.txt")) if PAPER.exists() else []
    if not files:
        return ["(the reference copy shared/references/000_*.txt is not present here)"]
    text = files[0].read_text(errors="replace")
    sents = re.split(r"(?<=[.])\s+", text.replace("\n", " "))
    keys = ("evaluation window is around", "could detect glitches of 64ps",
            "could detect glitches of 57ps", "only detect glitches larger than 80ps",
            "smaller than the commutation time", "amounts to only", "nearly 30%")
    out = []
    for s in sents:
        if any(k in s for k in keys):
            s = re.sub(r"\s+", " ", s).strip()
            if s not in out:
                out.append(s)
    return [f"> {s}" for s in out] + ["", f"(quoted from `shared/references/{files[0].name}`)"]


# --------------------------------------------------------------------------- report

def write_report(res: dict, out: Path | str, quick_json: Path | None = None) -> str:
    out = Path(out)
    svg_dir = out.parent / "study" if out.parent.name == "reports" else out.parent / "svg"
    plan = res["plan"]
    corners = list(res["corners"])
    labs = [l for l in NAMES if any(l in res["corners"][c]["labels"] for c in corners)]
    skipped = res.get("skipped", {})
    L = ["# The study: which comparator still flags an error at 0.5 V (issue 6)", "",
         f"Generated by `python -m racmp.study{' --quick' if plan['mode'] == 'quick' else ''}` "
         "(src/racmp/study/) from `build/study/study.json`; do not edit. Every number below was "
         "measured by that code on the Magic-extracted cell netlists with parasitic C; the "
         "paper's 45 nm figures appear only as context at the end.", ""]
    # ------------------------------------------------------------- answer
    L += ["## Answer", ""]
    L += answer(res, corners, labs)
    L += [""]
    # ------------------------------------------------------------- what was run
    L += ["## What was run", ""]
    L.append("| comparator | cells | netlists |")
    L.append("|---|---|---|")
    any_c = res["corners"][corners[0]]
    for lab in NAMES:
        if lab in skipped:
            L.append(f"| {NAMES[lab]} | {DESC[lab]} | **{skipped[lab]}** |")
        elif lab in any_c["labels"]:
            files = sorted(set(any_c["netlists"][lab].values()))
            L.append(f"| {NAMES[lab]} | {DESC[lab]} | "
                     f"{', '.join('`' + _rel(f) + '`' for f in files)} |")
    L += ["",
          f"- Mode: **{plan['mode']}**; corners {', '.join(corners)} (25 C); supply sweep "
          f"{fv(max(plan['supplies']))} V -> {fv(min(plan['supplies']))} V "
          f"({len(plan['supplies'])} supplies, {plan['refine_steps']} bisection steps at each "
          f"edge); minimum glitch at {', '.join(fv(v) for v in plan['bisect_vdds'])} V.",
          "- One interactive ngspice session per corner (models and bench loaded once; each run "
          "`alter`s the supply and the PWL sources; a bisection decides its next run from the "
          "last answer); corners and margin benches as parallel processes, at most 4 at once. "
          f"Integration: `.option {SPICE_OPTIONS}` (why: racmp/study/netlists.py); max step "
          f"T/{STEPS_PER_PERIOD} (truth tables), "
          f"T/{GLITCH_STEPS} (glitch runs); source corners are breakpoints.",
          "- Drivers: every comparator input (all 8, for every comparator, the kit row included) "
          "is driven from an ideal PWL source through its own `racmp__buf_1`, so each "
          "comparator sees real edges and its own input load. CLK of the pulse generators "
          "comes from an ideal source. COMP is loaded with 5 fF.",
          "- Compare cycle (as `racmp.char.comparator`): inputs change at 0, CLK rises at 0.2 T "
          "and falls at 0.9 T. The period T per supply is not assumed: at each supply a "
          "calibration run measures the pulse generator (RESET_B low, then DC high, 50 % "
          f"crossings) and sets T = {PERIOD_PER_PGEN:g} x (CLK rise -> DC fall) rounded up to "
          "1/2/4 x 10^k s; the window W is DC high after RESET_B rose (table below).",
          "- Truth table: the 23-cycle covering set of `racmp.study.glitch.covering_vectors` "
          "(each bit raised alone from (0,0) and lowered alone from (15,15) and back, a four-bit "
          "difference, three equal->equal changes) against the Verilog models (Icarus), judged "
          "by `racmp.char.comparator.evaluate_static` / `evaluate_dynamic` (the project's "
          "comparator criteria: 90 % / 10 % VDD; dynamic: reset, window, hold to next reset).",
          f"- Glitch: A0 = B0 = 1, A3 = A2 = B3 = B2 = 0; 'pos' = 0->1->0 on A1 with B1 = 0, "
          f"'neg' = 1->0->1 on A1 with B1 = 1 (A1 = 1 otherwise). Source edges W/{1 / GLITCH_EDGE_FRAC:g} "
          "each, width between the 50 % points; launched at the source "
          f"{LAUNCH_FRAC:g} W after the window opens, so it reaches the DOR4 inside the window "
          "(checked: the pin pulse starts inside the window in every dynamic run). Widths "
          "quoted as **source / comparator pin** (after racmp__buf_1, measured 50 % width).",
          "- Flagged: dynamic (b, c) = COMP >= 90 % VDD between the window start and the next "
          "reset (after COMP was reset below 10 %); static (a, d, kit) = COMP crosses 50 % VDD "
          "after the launch (from below 10 %), what a level-sensitive capture at VDD/2 would "
          "need at least. A baseline run with no glitch must flag nothing.",
          f"- Minimum glitch: bisection in log(width) from W/{1 / GLITCH_EDGE_FRAC:g} to "
          f"{DYN_MAX_FRAC:g} W (dynamic; longer would leave the window) or {STATIC_MAX_FRAC:g} W "
          f"(static), until the flagged/not-flagged pair is within x{BISECT_RATIO:g}. All "
          "comparators are bisected side by side (own A1 source each).",
          f"- Minimum working supply: lowest supply from which up every tested supply has the "
          f"truth table right AND a reference glitch of {REF_GLITCH_FRAC:g} W (source) flagged in "
          "both polarities.",
          "- Energy per comparison: VDD x the comparator's supply charge over one compare "
          "cycle (own ammeter; the pulse generator on a second one, reported apart), mean "
          "over the cycles of a class: 'equal' = A==B entered from A==B (fault-free, inputs "
          "switching alike), 'diff' = A!=B. Leakage: mean supply power over 0.12-0.19 T of "
          "equal-vector cycles (inputs settled, CLK low). At low supply the period is long "
          "and leakage x T dominates the energy: the 'dyn' columns remove it.",
          "- Area: cell boundary (GDS prBoundary) widths x 2.72 um; kit: its LEF SIZE. "
          "Transistors: rows of sizing/devices.csv; kit: devices of its SPICE subckt.", ""]
    # ------------------------------------------------------------- ranking
    for c in corners:
        L += ranking(res, c, labs)
    L += cost_table(res, labs)
    # ------------------------------------------------------------- glitch vs supply
    L += ["## Minimum detectable glitch vs supply", "",
          "Source width / width at the comparator pin (after racmp__buf_1); W = window. At "
          "the minimum flagged width a static comparator's COMP is above 50 % only briefly "
          "(duration given: a capture would have to sample inside it), a dynamic one keeps its "
          "flag until the next reset (level given).", ""]
    for c in corners:
        cr = res["corners"][c]
        L += [f"### {c}", "",
              "| VDD (V) | W | polarity | " + " | ".join(NAMES[l] for l in labs) + " |",
              "|---|---|---|" + "---|" * len(labs)]
        for v, g in cr["min_glitch"].items():
            if "error" in g:
                L.append(f"| {v} | - | - | " + " | ".join(g["error"] for _ in labs) + " |")
                continue
            for pol in ("pos", "neg"):
                row = g[pol]
                L.append(f"| {v} | {ft(row['window_s'])} | {pol} | " + " | ".join(
                    glitch_cell(row["labels"].get(l)) + _rel_w(row["labels"].get(l), row["window_s"],
                                                               row["labels"].get(l))
                    for l in labs) + " |")
        L.append("")
        ser = []
        for l in labs:
            for pol, dash in (("pos", False), ("neg", True)):
                pts = [(float(v), glitch_value(g[pol]["labels"].get(l)))
                       for v, g in cr["min_glitch"].items() if "error" not in g]
                pts = [(x, y * 1e9) for x, y in pts if math.isfinite(y)]
                ser.append((f"{l} {pol}", COLORS[l], dash, pts))
        f = svg_dir / f"glitch_vs_vdd_{c}.svg"
        if svg_plot(ser, f, f"minimum flagged glitch (source), {c}", "VDD (V)", "width (ns)"):
            L += [f"![minimum glitch vs supply, {c}]({_relto(f, out.parent)})", ""]
    # ------------------------------------------------------------- windows
    L += ["## Windows and periods used per supply", "",
          "Measured at each supply by the calibration run (pulse generator of b and c, mean): "
          "reset = RESET_B low; window W = DC high after RESET_B rose; start = CLK rise -> window "
          f"start; T = the compare period used there; reference glitch = {REF_GLITCH_FRAC:g} W; "
          "buffer = racmp__buf_1 delay (source -> pin, rising).", ""]
    for c in corners:
        cr = res["corners"][c]
        L += [f"### {c}", "", "| VDD (V) | T | reset | window W | window start | DC fall | "
              "reference glitch | buffer | static delay a / d / kit | time base |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for p in sorted(cr["points"].values(), key=lambda p: -p["vdd"]):
            k = p["calib"]
            sd = k.get("static_delay", {})
            L.append(f"| {fv(p['vdd'])} | {ft(k['T'])} | {ft(k['reset'])} | {ft(k['window'])} | "
                     f"{ft(k['window_start'])} | {ft(k['dc_fall'])} | "
                     f"{ft(REF_GLITCH_FRAC * k['window'] if k['window'] else None)} | "
                     f"{ft(k['buf_delay'])} | "
                     f"{' / '.join(ft(sd.get(l)) if l in sd else '-' for l in ('a', 'd', 'kit'))} | "
                     f"{k['source']} |")
        L.append("")
    # ------------------------------------------------------------- sweep
    L += ["## Supply sweep", "",
          "ok = truth table right and the reference glitch flagged in both polarities; "
          "TT = truth table wrong; G+ / G- = reference glitch (pos / neg) not flagged.", ""]
    for c in corners:
        cr = res["corners"][c]
        L += [f"### {c}", "", "| VDD (V) | " + " | ".join(NAMES[l] for l in labs) + " |",
              "|---|" + "---|" * len(labs)]
        for p in sorted(cr["points"].values(), key=lambda p: -p["vdd"]):
            cells = []
            for l in labs:
                x = p["labels"].get(l)
                if x is None:
                    cells.append("-")
                    continue
                if x["works"]:
                    cells.append("ok")
                    continue
                tags = []
                if "truth_table" not in x:
                    cells.append("no window")
                    continue
                if not x["truth_table"]["pass"]:
                    tags.append(f"TT({x['truth_table']['n_failures']})")
                for pol, t in (("pos", "G+"), ("neg", "G-")):
                    if not x["ref_glitch"][pol]["flagged"]:
                        tags.append(t)
                cells.append("**" + " ".join(tags) + "**")
            L.append(f"| {fv(p['vdd'])} | " + " | ".join(cells) + " |")
        L.append("")
        L.append("First failure at each comparator's edge:")
        L.append("")
        for l in labs:
            m = cr["min_supply"][l]
            ff = m.get("first_fail")
            if ff is None:
                continue
            x = cr["points"][vk(ff)]["labels"][l]
            L.append(f"- {NAMES[l]} at {fv(ff)} V: {x['why'][:600]}")
        L.append("")
    # ------------------------------------------------------------- energy
    L += ["## Energy and leakage vs supply", ""]
    for c in corners:
        cr = res["corners"][c]
        L += [f"### {c}", "",
              "Energy per comparison (fJ), equal / diff, comparator only (b, c: + pulse generator "
              "in the second figure); leakage (nW).", "",
              "| VDD (V) | T | " + " | ".join(NAMES[l] for l in labs) + " | pgen b | leakage " +
              " / ".join(labs) + " |", "|---|---|" + "---|" * len(labs) + "---|---|"]
        for p in sorted(cr["points"].values(), key=lambda p: -p["vdd"]):
            if "error" in p:
                continue
            row = []
            for l in labs:
                t = p["labels"][l].get("truth_table") or {}
                row.append(f"{fe(t.get('energy_equal_core_j'))} / {fe(t.get('energy_diff_core_j'))}")
            tb = p["labels"].get("b", {}).get("truth_table") or {}
            pg = f"{fe(tb.get('energy_equal_pgen_j'))}" if tb else "-"
            lk = " / ".join(f"{(p['labels'][l].get('truth_table') or {}).get('leakage_core_w', float('nan')) * 1e9:.3g}"
                            for l in labs)
            L.append(f"| {fv(p['vdd'])} | {ft(p['calib']['T'])} | " + " | ".join(row) +
                     f" | {pg} | {lk} |")
        L.append("")
        ser = []
        for l in labs:
            pts = []
            for p in cr["points"].values():
                t = p["labels"].get(l, {}).get("truth_table")
                if t and t.get("energy_equal_core_j"):
                    pts.append((p["vdd"], t["energy_equal_core_j"] * 1e15))
            ser.append((l, COLORS[l], False, pts))
        f = svg_dir / f"energy_vs_vdd_{c}.svg"
        if svg_plot(ser, f, f"energy per comparison, equal vectors, {c}", "VDD (V)",
                    "energy (fJ)"):
            L += [f"![energy vs supply, {c}]({_relto(f, out.parent)})", ""]
    # ------------------------------------------------------------- margins
    L += margins_section(res)
    # ------------------------------------------------------------- paper
    L += ["## The paper's 45 nm figures (context only, never pass marks)", ""]
    L += paper_context()
    L += ["", "Beside them, ours (same definitions as above, extracted SKY130 cells, tt):", ""]
    L += paper_compare(res, labs)
    # ------------------------------------------------------------- step check
    sc = [(c, res["corners"][c].get("step_check")) for c in corners]
    sc = [(c, x) for c, x in sc if x]
    if sc:
        L += ["## Numerical check", "",
              "The minimum-glitch bisection repeated in the same session with a finer maximum "
              "time step (the truth-table criteria are unaffected by the glitch step). Ratio = "
              "finer / normal.", "",
              "| corner | VDD (V) | steps per T | " + " | ".join(NAMES[l] for l in labs) + " |",
              "|---|---|---|" + "---|" * len(labs)]
        for c, x in sc:
            base = res["corners"][c]["min_glitch"].get(vk(x["vdd"]), {})
            for pol in ("pos", "neg"):
                cells = []
                for l in labs:
                    a = glitch_value((base.get(pol) or {}).get("labels", {}).get(l))
                    b = glitch_value(x["result"][pol]["labels"].get(l))
                    cells.append(f"{ft(b)} ({b / a:.3f})" if math.isfinite(a) and math.isfinite(b)
                                 else ("none flagged" if not math.isfinite(b) else ft(b)))
                L.append(f"| {c} | {fv(x['vdd'])} {pol} | {x['steps']} | " + " | ".join(cells) + " |")
        L.append("")
    # ------------------------------------------------------------- runtime
    L += ["", "## Run time", ""]
    L.append(f"- This {plan['mode']} run: {res['wall_s'] / 60:.1f} min wall clock "
             f"(8-core machine shared with other jobs; at most 4 ngspice processes).")
    for c in corners:
        n = res["corners"][c]["ngspice"]
        L.append(f"  - {c}: {res['corners'][c]['wall_s'] / 60:.1f} min, {n['runs']} transients "
                 f"({n['sim_s'] / 60:.1f} min simulating, model load {n['load_s']} s).")
    if quick_json and Path(quick_json).exists() and plan["mode"] != "quick":
        q = json.loads(Path(quick_json).read_text())
        L.append(f"- The reduced run (`python -m racmp.study --quick`, CI): "
                 f"{q['wall_s'] / 60:.1f} min (tt; {', '.join(fv(v) for v in q['plan']['supplies'])} V).")
    L += ["", "## Limits", ""] + limits(res)
    text = "\n".join(L) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def _rel(f):
    f = str(f)
    r = str(ROOT) + "/"
    if f.startswith(r):
        return f[len(r):]
    return re.sub(r"^.*/sky130A/", "$PDK_ROOT/sky130A/", f)


def _relto(f: Path, base: Path):
    try:
        return str(f.relative_to(base))
    except ValueError:
        return str(f)


def _rel_w(r, W, _=None):
    """'(x W; what COMP did at the minimum flagged width)'."""
    if r and r.get("status") == "found" and W:
        a = r.get("at_min") or {}
        extra = ""
        if "above_half_s" in a:
            extra = f"; COMP > 50 % for {ft(a['above_half_s'])}"
        elif a.get("comp_end_frac") is not None:
            extra = f"; COMP {a['comp_end_frac']:.0%} at the next reset"
        return f" ({r['min_width_src_s'] / W:.2f} W{extra})"
    return ""


def _pt(res, c, v):
    return res["corners"][c]["points"].get(vk(v))


def _g(res, c, v, pol, l):
    g = res["corners"][c]["min_glitch"].get(vk(v))
    if not g or "error" in g:
        return None
    return g[pol]["labels"].get(l)


def ranking(res, c, labs):
    cr = res["corners"][c]
    vb = [float(v) for v in cr["min_glitch"]]
    hi, lo = (max(vb), min(vb)) if vb else (None, None)
    L = [f"## Ranking, {c}", "",
         f"Glitch: shortest flagged glitch at the source (/ at the pin), worse polarity of the "
         f"two, at {fv(hi)} V and {fv(lo)} V. Energy: per comparison, equal vectors / different "
         f"vectors (fJ), comparator only; 'dyn' = minus leakage x T. Ratios ours / kit on the "
         f"right (kit = 1).", ""]
    L.append(f"| rank | comparator | min supply (V) | glitch @{fv(hi)} V | glitch @{fv(lo)} V | "
             f"works @{fv(lo)} V | E @{fv(hi)} V | E @{fv(lo)} V (dyn) | leakage @{fv(lo)} V (nW) | "
             f"area (um2) | transistors | glitch/kit @{fv(hi)} V | E/kit @{fv(hi)} V | area/kit |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")

    def worst(v, l):
        rs = [_g(res, c, v, p, l) for p in ("pos", "neg")]
        vals = [glitch_value(r) for r in rs]
        k = max(range(2), key=lambda i: vals[i])
        return rs[k], vals[k]

    def works(v, l):
        p = _pt(res, c, v)
        return bool(p and p["labels"].get(l, {}).get("works"))

    rows = []
    for l in labs:
        ms = cr["min_supply"][l]
        gl_lo = worst(lo, l)
        gl_hi = worst(hi, l)
        rows.append((l, ms, gl_hi, gl_lo))
    # order: works at the lowest bisection supply, then glitch at it, then min supply, energy, area
    def key(r):
        l, ms, gh, gl = r
        p = _pt(res, c, lo) or {}
        e = ((p.get("labels", {}).get(l, {}).get("truth_table") or {}).get("energy_equal_core_j")
             or math.inf)
        a = res["cost"][l]["area_um2"] or math.inf
        return (not works(lo, l), gl[1], ms["vmin"] if ms["vmin"] is not None else 9, e, a)
    rows.sort(key=key)
    kit = next((r for r in rows if r[0] == "kit"), None)
    for i, (l, ms, gh, gl) in enumerate(rows, 1):
        ph, pl = _pt(res, c, hi) or {}, _pt(res, c, lo) or {}
        th = (ph.get("labels", {}).get(l, {}).get("truth_table") or {})
        tl = (pl.get("labels", {}).get(l, {}).get("truth_table") or {})
        Tl = (pl.get("calib") or {}).get("T")
        dyn = None
        if tl.get("energy_equal_core_j") is not None and Tl:
            dyn = tl["energy_equal_core_j"] - tl["leakage_core_w"] * Tl
        msv = fv(ms["vmin"]) if ms["vmin"] is not None else "none"
        if ms.get("first_fail") is None and ms["vmin"] is not None:
            msv = f"<= {msv}"
        cost = res["cost"][l]
        kth = ((_pt(res, c, hi) or {}).get("labels", {}).get("kit", {}).get("truth_table") or {})
        L.append(
            f"| {i} | {NAMES[l]} | {msv} | {glitch_cell(gh[0])} | {glitch_cell(gl[0])} | "
            f"{'yes' if works(lo, l) else '**no**'} | "
            f"{fe(th.get('energy_equal_core_j'))} / {fe(th.get('energy_diff_core_j'))} | "
            f"{fe(tl.get('energy_equal_core_j'))} / {fe(tl.get('energy_diff_core_j'))} "
            f"({fe(dyn)}) | {tl.get('leakage_core_w', float('nan')) * 1e9:.3g} | "
            f"{cost['area_um2']:.1f} | {cost['transistors']} | "
            f"{ratio(gh[1], kit[2][1]) if kit and math.isfinite(gh[1]) else '-'} | "
            f"{ratio(th.get('energy_equal_core_j'), kth.get('energy_equal_core_j'))} | "
            f"{ratio(cost['area_um2'], res['cost']['kit']['area_um2']) if 'kit' in res['cost'] else '-'} |")
    L += ["", "Rank order: works at the lowest supply of the glitch bisection first, then the "
          "shorter flagged glitch there, then the lower minimum supply, the lower energy and the "
          "smaller area. Areas and transistor counts exclude the pulse generator of b and c "
          "(shared by all DOR4s of a block; see the cost table).", ""]
    return L


def cost_table(res, labs):
    L = ["## Area and transistor count", "",
         "| comparator | XOR2 cell (um2, devices) | OR4/DOR4 cell (um2, devices) | total (um2) | "
         "devices | with pulse generator (um2, devices) | area / kit |",
         "|---|---|---|---|---|---|---|"]
    for l in labs:
        c = res["cost"][l]
        ca, ct = c["cell_area_um2"], c["cell_transistors"]
        pg = (f"{c['area_with_pgen_um2']:.1f}, {c['transistors_with_pgen']}"
              if "area_with_pgen_um2" in c else "-")
        L.append(f"| {NAMES[l]} | {c['cells']['xor']}: {ca['xor']}, {ct['xor']} | "
                 f"{c['cells']['acc']}: {ca['acc']}, {ct['acc']} | {c['area_um2']:.1f} | "
                 f"{c['transistors']} | {pg} | "
                 f"{ratio(c['area_um2'], res['cost'].get('kit', {}).get('area_um2'))} |")
    return L + [""]


def margins_section(res):
    L = ["## DOR4 margin tests", "",
         "Bench (`racmp.study.margins`): one session per corner; the window W is measured on a "
         "racmp__pgen_1 (loaded by a racmp__dor4fb_1) at that corner and supply, then the DOR4 "
         "cells get ideal RESET_B (low 0..0.1 W) and DC (high 0.2..1.2 W) of that timing. "
         "`dor4fb_keeper_gate_cut` is the planted fault (a copy of racmp__dor4fb_1's extracted "
         "netlist with T8's gate moved from Z to VPWR).", ""]
    ms = res["margins"]
    # pulldown
    L += ["### Pulldown wins", "",
          "Input A at VDD, the others low: detection = DC rise -> Z 90 % VDD; margin = W - "
          "detection. Pass iff Z reaches 90 % inside the window. (Asked: ss 0.5 V.)", "",
          "| corner | VDD (V) | W | cell | detection | margin | result |", "|---|---|---|---|---|---|---|"]
    for c, m in ms.items():
        for v, x in m["vdds"].items():
            if "pulldown" not in x:
                L.append(f"| {c} {m['temp']:g} C | {v} | - | - | - | - | "
                         f"{x['window'].get('why', 'no window')} |")
                continue
            for cell, r in x["pulldown"].items():
                L.append(f"| {c} {m['temp']:g} C | {v} | {ft(x['window']['window_s'])} | {cell} | "
                         f"{ft(r['detect_s'])} | {ft(r['margin_s'])}"
                         f"{' (' + format(r['margin_frac'], '.0%') + ' of W)' if r['margin_frac'] is not None else ''} | "
                         f"{'pass' if r['pass'] else '**FAIL**'} |")
    L.append("")
    # noise
    L += ["### Low-input noise", "",
          f"Input A (B = C = D = 0) carries noise of amplitude x VDD: 'dc' = a level through "
          f"the whole window; 'pulse' = one pulse {NOISE_PULSE_FRAC:g} W wide (50 % of its "
          f"amplitude), edges W/250, centred in the window. Z flips = reaches 50 % VDD before "
          f"0.5 W after the window. Flip amplitude by bisection to {NOISE_RES:.2%} of VDD. Pass "
          f"mark: no flip at {NOISE_PASS_FRAC:.0%} VDD (the level "
          "`racmp.char.comparator.noise_immunity` calls below the logic threshold); margin = "
          f"highest non-flipping amplitude - {NOISE_PASS_FRAC:.0%}.", "",
          "| corner | VDD (V) | W | shape | cell | flips at (x VDD) | flips at (mV) | margin | result |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c, m in ms.items():
        for v, x in m["vdds"].items():
            for sh, n in (x.get("noise") or {}).items():
                for cell, r in n["cells"].items():
                    if r["status"] == "found":
                        L.append(f"| {c} {m['temp']:g} C | {v} | {ft(n['window_s'])} | {sh} | {cell} | "
                                 f"{r['flip_frac']:.3f} | {r['flip_v'] * 1e3:.0f} | "
                                 f"{r['margin_frac'] * 100:+.1f} % VDD | "
                                 f"{'pass' if r['pass'] else '**FAIL**'} |")
                    else:
                        L.append(f"| {c} {m['temp']:g} C | {v} | {ft(n['window_s'])} | {sh} | {cell} | "
                                 f"{r['status']} | - | - | {'pass' if r.get('pass') else '**FAIL**'} |")
    L.append("")
    # hold
    L += ["### Keeper hold (leakage), ff 125 C", "",
          "`racmp.char.comparator.keeper_hold`: all inputs low, RESET_B low for 0.1 W, DC high "
          "for W; N must stay above the Z trip point (DC sweep of N on a second copy). Margin = "
          "min V(N) - trip point.", ""]
    for kind, h in res.get("hold", {}).items():
        what = ("the longest window the pulse generator made at that supply at any margin "
                f"corner ({', '.join(f'{v} V: {c}' for v, c in h['window_from'].items())})"
                if kind == "measured" else "the whole CLK-high phase of the compare cycle, "
                "0.7 x the longest period used at that supply")
        L += [f"Window = {what}:", "",
              "| cell | VDD (V) | window | min V(N) (V) | Z trip (V) | margin (mV) | result |",
              "|---|---|---|---|---|---|---|"]
        for cell, cr in h["cells"].items():
            for v, r in cr["vdd"].items():
                L.append(f"| {cell} | {v} | {ft(r['window_s'])} | {r['vmin_n']:.3f} | "
                         f"{r['vtrip']:.3f} | {r['margin_v'] * 1e3:.0f} | "
                         f"{'pass' if r['pass'] else '**FAIL**'} |")
        L.append("")
    # planted fault summary
    L += ["### Planted fault: keeper gate cut (dor4fb)", ""]
    L += fault_summary(res)
    return L + [""]


def fault_summary(res):
    """Which of the study's pass/fail tests catches the planted keeper cut and which do not,
    one line per test, corner, supply and window (the window each supply has at that corner,
    measured on the pulse generator; the hold test's two windows as stated), every row of
    the tables above included: a row the cut copy passes is written as NOT caught."""
    from .margins import FAULT
    L = ["Each line: test, corner, supply, window W: the cut copy's result (the clean dor4fb's "
         "beside it). Caught = the cut copy FAILS a test the clean cell passes.", ""]
    caught, missed = [], []

    def verdict(bad, good, what):
        if bad is None:
            L.append(f"- {what}: the cut copy was not run (NOT judged).")
            missed.append(what)
            return
        ok_clean = good is None or good.get("pass")
        if not bad.get("pass") and ok_clean:
            caught.append(what)
            return "**FAILS (caught)**"
        missed.append(what)
        if not bad.get("pass"):
            return "FAILS, but so does the clean dor4fb (not a catch)"
        return "passes (NOT caught)"

    for c, m in res["margins"].items():
        for v, x in m["vdds"].items():
            if not (x.get("window") or {}).get("window_s"):
                L.append(f"- {c} {m['temp']:g} C, {v} V: no margin test run "
                         f"({(x.get('window') or {}).get('why', 'no window')}; NOT judged).")
                continue
            W = ft(x["window"]["window_s"])
            where = f"{c} {m['temp']:g} C, {v} V, W {W}"
            pd = x.get("pulldown")
            if pd is not None:
                f, cl = pd.get(FAULT), pd.get("dor4fb")
                what = f"pulldown wins, {where}"
                r = verdict(f, cl, what)
                if r:
                    L.append(f"- {what}: detection {ft(f['detect_s'])} (clean "
                             f"{ft((cl or {}).get('detect_s'))}): {r}.")
            for sh, n in (x.get("noise") or {}).items():
                f, cl = n["cells"].get(FAULT), n["cells"].get("dor4fb")
                what = f"noise '{sh}', {where}"
                r = verdict(f, cl, what)
                if not r:
                    continue
                if f["status"] == "found":
                    fig = f"flips at {f['flip_frac']:.3f} VDD"
                else:
                    fig = f["status"]
                if cl and cl.get("status") == "found":
                    fig += f" (clean {cl['flip_frac']:.3f} VDD"
                    if f["status"] == "found":
                        fig += f", {(cl['flip_frac'] - f['flip_frac']) * 100:.1f} % VDD less immunity"
                    fig += ")"
                L.append(f"- {what}: {fig}, pass mark no flip at {NOISE_PASS_FRAC:.0%} VDD: {r}.")
    for kind, h in res.get("hold", {}).items():
        cr, cl = h["cells"].get(FAULT), h["cells"].get("dor4fb")
        for v, x in ((cr or {}).get("vdd") or {}).items():
            what = (f"keeper hold ({kind} window), {h.get('corner', 'ff')} "
                    f"{h.get('temp', 125.0):g} C, {v} V, W {ft(x.get('window_s'))}")
            r = verdict(x, ((cl or {}).get("vdd") or {}).get(v), what)
            if r:
                L.append(f"- {what}: min V(N) {x['vmin_n']:.3f} V vs Z trip {x['vtrip']:.3f} V: "
                         f"{r}.")
        if cr is None:
            verdict(None, None, f"keeper hold ({kind} window)")
    L.append("")
    if caught:
        L.append("Caught by: " + "; ".join(caught) + ".")
        L.append("")
        L.append(f"Not caught by the other {len(missed)} rows above.")
    else:
        L.append(f"Caught by: **no pass/fail test of this study**: all {len(missed)} rows above "
                 "(pulldown, low-input noise and keeper hold, at every corner, supply and window "
                 "run) pass the cut copy.")
    return L


def answer(res, corners, labs):
    L = []
    vb = sorted({float(v) for c in corners for v in res["corners"][c]["min_glitch"]})
    lo = vb[0] if vb else 0.5
    for c in corners:
        cr = res["corners"][c]
        ok = [l for l in labs if (_pt(res, c, lo) or {}).get("labels", {}).get(l, {}).get("works")]
        bad = [l for l in labs if l not in ok]
        L.append(f"- **{c}, {fv(lo)} V**: " +
                 (f"{', '.join(NAMES[l] for l in ok)} still get the truth table right and flag "
                  f"a {REF_GLITCH_FRAC:g}-window glitch in both polarities" if ok else
                  "no comparator works") +
                 (f"; {', '.join(NAMES[l] for l in bad)} do not." if bad else "."))
        best = []
        for l in ok:
            vals = [glitch_value(_g(res, c, lo, p, l)) for p in ("pos", "neg")]
            best.append((max(vals), l))
        best.sort()
        if best and math.isfinite(best[0][0]):
            g = res["corners"][c]["min_glitch"][vk(lo)]["pos"]
            L.append(f"  Shortest glitch still flagged (worse polarity): " + ", ".join(
                f"{NAMES[l]} {ft(v)}" for v, l in best) + f" (window {ft(g['window_s'])}).")
        ms = ", ".join(f"{NAMES[l]} {fv(cr['min_supply'][l]['vmin']) if cr['min_supply'][l]['vmin'] is not None else 'none'}"
                       + (" (lowest tested)" if cr['min_supply'][l].get('first_fail') is None and cr['min_supply'][l]['vmin'] is not None else "")
                       for l in labs)
        L.append(f"  Minimum working supply: {ms} V.")
    L.append("")
    L.append("In plain words: " + plain_words(res, corners, labs, lo))
    return L


def plain_words(res, corners, labs, lo):
    both = [l for l in labs if all((_pt(res, c, lo) or {}).get("labels", {}).get(l, {}).get("works")
                                   for c in corners)]
    ours = [l for l in both if l != "kit"]
    if not ours:
        return (f"none of our comparators both computes correctly and flags the reference "
                f"glitch at {fv(lo)} V at every corner studied.")
    ss = corners[-1]
    ranked = sorted(ours, key=lambda l: max(glitch_value(_g(res, ss, lo, p, l)) for p in ("pos", "neg")))
    best = ranked[0]
    s = (f"at {fv(lo)} V, {', '.join(NAMES[l] for l in ours)} still flag an error at "
         f"{' and '.join(corners)}; the one that catches the shortest glitch there ({ss}) is "
         f"{NAMES[best]}")
    if len(ranked) > 1:
        gb = max(glitch_value(_g(res, ss, lo, p, best)) for p in ("pos", "neg"))
        g2 = max(glitch_value(_g(res, ss, lo, p, ranked[1])) for p in ("pos", "neg"))
        if math.isfinite(g2) and gb:
            s += f" ({g2 / gb:.2f}x shorter than the next, {NAMES[ranked[1]]})"
    s += "."
    if "kit" in labs and "kit" not in both:
        s += (" The kit's static comparator (regular-Vt cells) does not work there within the "
              "same compare period.")
    return s


def paper_compare(res, labs):
    c = "tt" if "tt" in res["corners"] else next(iter(res["corners"]))
    cr = res["corners"][c]
    L = ["| VDD (V) | W | " + " | ".join(f"{NAMES[l]} pos / neg (x W)" for l in labs) +
         " | E(b) / E(a), equal vectors |", "|---|---|" + "---|" * len(labs) + "---|"]
    for v, g in cr["min_glitch"].items():
        if "error" in g:
            continue
        W = g["pos"]["window_s"]
        cells = []
        for l in labs:
            ps = [glitch_value(g[p]["labels"].get(l)) for p in ("pos", "neg")]
            cells.append(" / ".join(f"{x / W:.2f}" if math.isfinite(x) else "none" for x in ps))
        p = cr["points"].get(v) or {}
        ea = ((p.get("labels", {}).get("a", {}).get("truth_table") or {}).get("energy_equal_core_j"))
        eb = ((p.get("labels", {}).get("b", {}).get("truth_table") or {}).get("energy_equal_core_j"))
        L.append(f"| {v} | {ft(W)} | " + " | ".join(cells) + f" | {ratio(eb, ea)} |")
    pf = paper_figures()
    if pf:
        W = pf["window_ps"]
        L += ["", f"Paper, 45 nm, in the same units (its window {W:g} ps): pseudo-dynamic "
              f"{pf['pd_pos_ps']:g}/{W:g} = {pf['pd_pos_ps'] / W:.2f} W (0->1) and "
              f"{pf['pd_neg_ps']:g}/{W:g} = {pf['pd_neg_ps'] / W:.2f} W (1->0); static "
              f"{pf['st_pos_ps']:g}/{W:g} = {pf['st_pos_ps'] / W:.2f} W and {pf['st_neg_ps']:g}/{W:g} "
              f"= {pf['st_neg_ps'] / W:.2f} W; average power dynamic / static "
              f"{pf['power_pct'] / 100:.2f} (its b05 case study with 200 ns patterns, not an "
              "energy per comparison). Numbers parsed from the quoted text above."]
    return L


def paper_figures() -> dict | None:
    """The paper's 45 nm figures, parsed from its text in shared/references (never a constant of the code)."""
    files = sorted(PAPER.glob("000_*.txt")) if PAPER.exists() else []
    if not files:
        return None
    t = re.sub(r"\s+", " ", files[0].read_text(errors="replace"))
    pats = {"window_ps": r"evaluation window is around (\d+)\s*ps",
            "pd_pos_ps": r"could detect glitches of (\d+)\s*ps while the static",
            "st_pos_ps": r"static comparator could only detect (\d+)\s*ps or larger",
            "pd_neg_ps": r"could detect glitches of (\d+)\s*ps wide",
            "st_neg_ps": r"only detect glitches larger than (\d+)\s*ps",
            "power_pct": r"amounts to only ([\d.]+)\s*%"}
    out = {}
    for k, rx in pats.items():
        m = re.search(rx, t)
        if not m:
            return None
        out[k] = float(m.group(1))
    return out


def limits(res):
    L = ["- The kit row uses the kit's schematic SPICE (no wiring parasitics), ours the "
         "extracted netlists with C: the kit is favoured at equal drive.",
         "- Temperature 25 C for the sweeps; only the keeper hold and the ff margins run hot "
         "(125 C).",
         "- The compare period scales with our pulse generator (10 x its CLK->DC fall); a "
         "static comparator that is merely slow fails its truth table when it cannot settle "
         "within that period (the kit row at low supply). A longer period would let it pass "
         "and would raise everyone's leakage energy.",
         "- Energy at low supply is dominated by leakage x T, so it depends on the chosen T; "
         "the 'dyn' figure removes the measured leakage. Leakage is sampled in the transient "
         "(0.12-0.19 T of equal cycles); a small negative value means internal nodes were "
         "still settling (charge flowing back), i.e. below this measurement's resolution.",
         "- 'Flagged' differs by kind (50 % crossing for static, 90 % and held for dynamic): "
         "a static comparator's flag at its minimum glitch is a short COMP pulse that a capture "
         "element would have to catch; the dynamic comparators keep theirs until the next "
         "reset, which is the point of the pseudo-dynamic design.",
         "- One glitch position in the window (0.1 W after it opens at the source); a glitch at "
         "the very end of the window would need a wider pulse for b and c.",
         "- Process corners tt and ss only for the sweeps (no mismatch / Monte Carlo)."]
    sk = res.get("skipped") or {}
    for l, why in sk.items():
        L.append(f"- {NAMES[l]}: {why}.")
    return L
