"""DRC wrappers: Magic full DRC and the kit's KLayout deck (feol, beol, offgrid).

Both raise ToolError when the tool did not produce its report: never a silent 0.
"""
import os
import subprocess
from collections import Counter
from pathlib import Path


class ToolError(RuntimeError):
    pass


def tech():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech"


def run_magic(script, workdir, name, timeout=600):
    """Run a Tcl script in Magic (sky130A rc) inside `workdir`; returns stdout."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(tech() / "magic/sky130A.magicrc"), tcl.name],
        cwd=workdir, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (workdir / f"{name}.log").write_text(p.stdout + p.stderr)
    return p.stdout


def magic_drc(gds, top, workdir, boxes=None):
    """Magic drc(full), euclidean. Returns (count, ["rule text (n boxes)", ...]).
    A list passed as `boxes` receives (rule text, x0, y0, x1, y1) of every error box, in um."""
    gds = Path(gds).resolve()
    script = f"""
gds read {gds}
load {top}
select top cell
expand
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "RACMP_COUNT [drc list count total]"
set s [cif scale out]
foreach {{why boxes}} [drc listall why] {{
    puts "RACMP_RULE $why ([llength $boxes] boxes)"
    foreach b $boxes {{ puts "RACMP_BOX [expr {{[lindex $b 0] * $s}}] [expr {{[lindex $b 1] * $s}}] [expr {{[lindex $b 2] * $s}}] [expr {{[lindex $b 3] * $s}}] $why" }}
}}
puts "RACMP_END"
"""
    out = run_magic(script, workdir, f"drc_{top}")
    count, rules = None, []
    for line in out.splitlines():
        if line.startswith("RACMP_COUNT "):
            count = int(line.split()[1])
        elif line.startswith("RACMP_RULE "):
            rules.append(line[len("RACMP_RULE "):])
        elif line.startswith("RACMP_BOX ") and boxes is not None:
            f = line.split(" ", 5)
            boxes.append((f[5], *(round(float(v), 3) for v in f[1:5])))
    if count is None or "RACMP_END" not in out:
        raise ToolError(f"magic DRC of {top} in {gds} gave no count; see {workdir}/drc_{top}.log")
    if f'Reading "{top}"' not in out:
        raise ToolError(f"magic did not read top {top} from {gds}")
    if rules and count == 0:
        count = len(rules)
    return count, rules


def klayout_drc(gds_list, workdir, threads=1, timeout=600, boxes=None):
    """Run the kit deck sky130A_mr.drc on each file, all in parallel.

    `gds_list` holds paths or (path, top) pairs; returns
    {str(path): (count, ["rule xN", ...])}. A dict passed as `boxes` receives
    {str(path): [(rule, x0, y0, x1, y1), ...]} (um) of every item.
    """
    deck = tech() / "klayout/drc/sky130A_mr.drc"
    workdir = Path(workdir).resolve()   # the deck resolves a relative report path against the GDS
    workdir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for i, entry in enumerate(gds_list):
        gds, top = (entry, None) if isinstance(entry, (str, os.PathLike)) else entry
        key, gds = str(gds), Path(gds).resolve()
        stem = f"{i}_{top or gds.stem}"  # unique even when two files share a name
        report = workdir / f"{stem}.lyrdb"
        report.unlink(missing_ok=True)
        cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
        if top:
            cmd += ["-rd", f"top_cell={top}"]
        log = open(workdir / f"{stem}.klayout.log", "w")
        jobs.append((key, report, log,
                     subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)))
    results = {}
    for key, report, log, proc in jobs:
        rc = proc.wait(timeout=timeout)
        log.close()
        if rc != 0 or not report.exists():
            raise ToolError(f"klayout DRC of {key} failed (rc={rc}); see {log.name}")
        results[key] = read_lyrdb(report, None if boxes is None else boxes.setdefault(key, []))
    return results


def read_lyrdb(path, boxes=None):
    """(item count, ["rule xN", ...]) from a KLayout report database; a list passed as `boxes`
    receives (rule, x0, y0, x1, y1) in um of each item's values."""
    import klayout.db  # noqa: F401 - the geometry types of the items' values
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(path))
    names = Counter()
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name().strip("'")
        names[rule] += 1
        if boxes is None:
            continue
        for v in item.each_value():
            shape = (v.edge_pair() if v.is_edge_pair() else v.polygon() if v.is_polygon()
                     else v.box() if v.is_box() else v.edge() if v.is_edge() else None)
            if shape is None:
                raise ToolError(f"{path}: an item of {rule} has no geometry")
            b = shape.bbox()
            boxes.append((rule, round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sum(names.values()), [f"{k} x{n}" for k, n in sorted(names.items())]


def vt_layer_check(gds, top, workdir):
    """lvtn.9 of the rule table (lvtn to hvtp: no overlap, 0.38 um apart), on the drawn layers.
    Neither Magic (which checks lvt FET to hvt FET, 0.74) nor the kit's KLayout deck checks it.
    Returns (count, ["rule xN", ...], [(rule, x0, y0, x1, y1), ...]); writes <workdir>/<top>.vt.txt."""
    import klayout.db as kdb

    from .. import tech as T
    gds = Path(gds)
    if not gds.exists():
        raise ToolError(f"lvtn.9 check: no file {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise ToolError(f"lvtn.9 check: no cell {top} in {gds}")
    dbu = layout.dbu

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    lvtn, hvtp = region(T.LVTN), region(T.HVTP)
    found = []
    # overlap or touching (a separation check does not see shapes that touch)
    for poly in (lvtn.sized(1) & hvtp).each():
        b = poly.bbox()
        found.append(("lvtn.9 lvtn overlaps or touches hvtp", b.left * dbu, b.bottom * dbu, b.right * dbu,
                      b.top * dbu))
    space = round(T.LVTN_HVTP_SPACE / dbu)
    for ep in lvtn.separation_check(hvtp, space, False, kdb.Metrics.Euclidian).each():
        b = ep.bbox()
        found.append((f"lvtn.9 lvtn to hvtp < {T.LVTN_HVTP_SPACE} um", b.left * dbu, b.bottom * dbu,
                      b.right * dbu, b.top * dbu))
    found = [(r, *(round(v, 3) for v in xy)) for r, *xy in found]
    rules = Counter(r for r, *_ in found)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{top}.vt.txt").write_text("".join(f"{r}: {x0} {y0} {x1} {y1}\n" for r, x0, y0, x1, y1 in found)
                                           or "no lvtn.9 errors\n")
    return len(found), [f"{k} x{n}" for k, n in sorted(rules.items())], found
