"""Draw a logic cell from its sizing-table devices: place fingers into columns (place.py), draw
diffusion, poly, contacts and implants (devices.py) in the frame (template.py), and let the channel
router (route.py) wire li1/met1. Pins are the li1 shapes of each signal net.
"""
from . import tech as T
from . import template as TP
from .devices import diff_contact_column, poly_contact, rect, snap, snap_down, snap_up
from .place import Finger, place
from .route import ChannelRouter, RouteError

LANE_PITCH = snap_up(T.LI_WIDTH + T.LI_SPACE)        # 0.345: li1 in neighbouring lanes is legal
DIFF_COL_HALF = T.LICON / 2 + T.DIFF_LICON_ENC       # diffusion half-width at a contact column
EDGE_MARGIN = 0.28   # first diffusion column to the cell edge: diff 0.135 from the edge (difftap.3
#                      across an abutment); gates keep template.GATE_SIDE_MIN from it


class CellError(ValueError):
    pass


def half_step(col):
    """Diffusion column to gate column distance for a gate column: li1 lane pitch, or licon.11
    clearance to the wider of the column's gates, or (long gates) the minimum diffusion width
    between a column's centre and the gate edge: a finger taller than the contact column beside it
    leaves that much source/drain diffusion below the column (difftap.1)."""
    ls = [col[r].l for r in ("n", "p") if isinstance(col[r], Finger)]
    need = max(ls) / 2 + max(T.LICON_GATE_SPACE + T.LICON / 2, T.DIFF_WIDTH_MIN) if ls else 0
    return max(LANE_PITCH, snap_up(need))


def diff_extent(row, w, vt=TP.LIB_VT):
    """(y0, y1) of a diffusion of height w in row 'n' or 'p'. Every implant's gates sit inside the
    same edge profile (template), so the rows do not depend on vt."""
    if row == "n":
        return TP.N_DIFF_Y0, snap(TP.N_DIFF_Y0 + w)
    return snap(TP.P_DIFF_Y1 - w), TP.P_DIFF_Y1


def max_finger_w(row, vt=TP.LIB_VT):
    return round((TP.N_DIFF_TOP_MAX - TP.N_DIFF_Y0) if row == "n" else (TP.P_DIFF_Y1 - TP.P_DIFF_BOT_MIN), 4)


def _bbox(polys):
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def _rect_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def vt_region(row, gate):
    """The implant region over one gate (x0, y0, x1, y1) of a device whose implant is not the
    cell's base: the gate enclosed by VT_GATE_ENC. Like the base implant it stays inside the edge
    profile (template), LVTN_HVTP_SPACE from the top and side edges."""
    x0, y0, x1, y1 = gate
    e = T.VT_GATE_ENC
    return (x0 - e, y0 - e, x1 + e, y1 + e)


def draw_vt_layers(name, cell, width, gates):
    """Threshold implants drawn per region from the devices' models.

    gates: [(vt layer, row, (x0, y0, x1, y1))]. The cell's base implant (the library's lvtn when
    any device uses it) covers the edge profile (template.vt_profile) minus every other implant's
    region grown by LVTN_HVTP_SPACE (lvtn.9); slivers narrower than the minimum width (lvtn.1a/hvtp.1, 0.38) are removed. Each
    other implant is drawn over its gates (enclosure VT_GATE_ENC), regions of one layer closer
    than VT_SPACE merged. Raises CellError when a gate loses its enclosure or devices of
    different implants are closer than lvtn.9."""
    import gdstk
    vts = [g[0] for g in gates]
    base = TP.LIB_VT if TP.LIB_VT in vts else max(set(vts), key=vts.count)
    for i, (va, _, a) in enumerate(gates):
        for vb, _, b in gates[i + 1:]:
            if va != vb and _rect_distance(a, b) < T.LVT_HVT_FET_SPACE - 1e-9:
                raise CellError(f"{name}: gates of different threshold implants {_rect_distance(a, b):.3f} um "
                                f"apart (lvtn.9 needs {T.LVT_HVT_FET_SPACE})")
    h = T.VT_SPACE / 2

    def mk(boxes):
        return [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in boxes]

    def clean(polys, d):
        """Morphological close (d > 0) or open (d < 0) by |d|, with square corners."""
        grown = gdstk.offset(polys, d, join="miter", use_union=True)
        return gdstk.offset(grown, -d, join="miter", use_union=True)

    holes = []
    for vt in sorted({v for v in vts if v != base}, key=str):
        regions = clean(mk([vt_region(row, g) for v, row, g in gates if v == vt]), h)
        holes += regions
        if vt is not None:
            for p in regions:
                cell.add(gdstk.Polygon(_snap_pts(p.points), layer=vt[0], datatype=vt[1]))
    if base is None:
        return
    keep_out = gdstk.offset(holes, T.LVTN_HVTP_SPACE, join="miter", use_union=True)
    base_polys = gdstk.boolean(TP.vt_profile(width), keep_out, "not")
    base_polys = clean(base_polys, -h)
    for v, _, g in gates:
        if v == base:
            e = T.VT_GATE_ENC
            if gdstk.boolean(mk([(g[0] - e, g[1] - e, g[2] + e, g[3] + e)]), base_polys, "not"):
                raise CellError(f"{name}: base implant no longer encloses the gate at x={g[0]:.3f} by {e} um")
    for p in base_polys:
        cell.add(gdstk.Polygon(_snap_pts(p.points), layer=base[0], datatype=base[1]))


def _snap_pts(pts):
    return [(snap(x), snap(y)) for x, y in pts]


def build_logic_cell(name, devs, inputs, outputs, stages=()):
    """Return (gdstk.Cell, info dict). Raises CellError/RouteError naming the cell.
    stages: optional groups of device names placed side by side (place.place)."""
    for d in devs:
        if d.finger_w > max_finger_w(d.polarity, d.vt) + 1e-9:
            raise CellError(f"{name}: device {d.name} finger width {d.finger_w} exceeds the "
                            f"{d.polarity} row ({max_finger_w(d.polarity, d.vt):.3f} um); use more fingers (nf)")
    pl = place(devs, stages)
    k = len(pl.cols)
    hs = [half_step(col) for col in pl.cols]
    span = 2 * sum(hs)
    # column positions relative to the first diffusion column
    rd = [0.0]
    rg = []
    for c in range(k):
        rg.append(snap(rd[-1] + hs[c]))
        rd.append(snap(rg[-1] + hs[c]))
    # margins to the cell edges: diffusion EDGE_MARGIN from the edge; every gate GATE_SIDE_MIN
    # from it, so that its implant (enclosure VT_GATE_ENC) stays inside the edge profile
    left, right = EDGE_MARGIN, EDGE_MARGIN
    for c, col in enumerate(pl.cols):
        for r in ("n", "p"):
            f = col[r]
            if isinstance(f, Finger):
                left = max(left, TP.GATE_SIDE_MIN + f.l / 2 - rg[c])
                right = max(right, TP.GATE_SIDE_MIN + f.l / 2 - (span - rg[c]))
    left, right = snap_up(left), snap_up(right)
    sites = TP.sites_for(span + left + right)
    cell, width = TP.frame(name, sites, vt=None)    # implants: draw_vt_layers, from the gates
    x0 = snap(left + snap_down((width - span - left - right) / 2))
    xd = [snap(x0 + v) for v in rd]
    xg = [snap(x0 + v) for v in rg]
    lane_x = [v for pair in zip(xd, xg + [None]) for v in pair if v is not None]   # d0 g0 d1 g1 ... dk
    router = ChannelRouter(lane_x, TP.MET1_TRACKS, TP.MET1_ACCESS_TRACKS)
    ports = set(inputs) | set(outputs)
    gate_nets = {col[r].gate for col in pl.cols for r in ("n", "p") if isinstance(col[r], Finger)}

    # diffusion nodes: a net at two diffusion columns not joined by a stretch needs wiring
    nodes = {}
    for row in ("n", "p"):
        for i, net in enumerate(pl.diff[row]):
            if net is not None and not (i > 0 and pl.cols[i - 1][row] == "stretch"):
                nodes.setdefault(net, set()).add((row, i))

    for row in ("n", "p"):
        nets = pl.diff[row]
        # diffusion islands: runs of diffusion columns joined by fingers or stretches
        run_of, runs = {}, 0
        for i in range(k + 1):
            joined = i > 0 and pl.cols[i - 1][row] not in (None, "gap")
            if nets[i] is not None and not joined:
                runs += 1
            if nets[i] is not None:
                run_of[i] = runs
        # height of each diffusion column: the narrower finger beside it (a taller column would
        # put diffusion beside the narrower gate's poly, poly.4), else the island's widest
        island_w, island_vt = {}, {}
        for c, col in enumerate(pl.cols):
            if isinstance(col[row], Finger):
                r = run_of[c]
                island_w[r] = max(island_w.get(r, 0), col[row].w)
                island_vt[r] = col[row].vt     # one implant per island (place.chain_row)
        col_w = {}
        for i in run_of:
            beside = [pl.cols[c][row].w for c in (i - 1, i) if 0 <= c < k and isinstance(pl.cols[c][row], Finger)]
            col_w[i] = min(beside) if beside else island_w[run_of[i]]

        def ext(i, w):
            return diff_extent(row, w, island_vt.get(run_of[i], TP.LIB_VT))

        for i, w in col_w.items():
            y0, y1 = ext(i, w)
            cell.add(rect(T.DIFF, xd[i] - DIFF_COL_HALF, y0, xd[i] + DIFF_COL_HALF, y1))
        for c, col in enumerate(pl.cols):
            item = col[row]
            if isinstance(item, Finger):
                y0, y1 = ext(c, item.w)
            elif item == "stretch":
                y0, y1 = ext(c, min(col_w[c], col_w[c + 1]))
            else:
                continue
            cell.add(rect(T.DIFF, xd[c], y0, xd[c + 1], y1))
        for i in sorted(run_of):
            net = nets[i]
            need = net in ports or net in gate_nets or net in ("VGND", "VPWR") or len(nodes[net]) > 1
            if not need or (i > 0 and pl.cols[i - 1][row] == "stretch"):
                continue    # a stretch joins this column to the one before, which has the contact
            y0, y1 = ext(i, col_w[i])
            cuts, (ly0, ly1) = diff_contact_column(xd[i], y0, y1)
            cell.add(*cuts)
            router.add(net, 2 * i, ly0, ly1)

    gates = []     # (implant, row, (x0, y0, x1, y1)) of every gate, for the threshold layers
    for c, col in enumerate(pl.cols):
        n, p = col["n"], col["p"]
        fn, fp = isinstance(n, Finger), isinstance(p, Finger)
        if not (fn or fp):
            continue
        net = (n if fn else p).gate
        ylo = diff_extent("n", n.w, n.vt)[0] - T.POLY_ENDCAP if fn else TP.POLY_CONTACT_Y
        yhi = diff_extent("p", p.w, p.vt)[1] + T.POLY_ENDCAP if fp else TP.POLY_CONTACT_Y
        for f, row in ((n, "n"), (p, "p")):
            if not isinstance(f, Finger):
                continue
            lo = ylo if f is n else TP.POLY_CONTACT_Y
            hi = yhi if f is p else TP.POLY_CONTACT_Y
            cell.add(rect(T.POLY, xg[c] - f.l / 2, lo, xg[c] + f.l / 2, hi))
            gy0, gy1 = diff_extent(row, f.w, f.vt)
            gates.append((f.vt, row, (xg[c] - f.l / 2, gy0, xg[c] + f.l / 2, gy1)))
        shapes, (ly0, ly1) = poly_contact(xg[c], TP.POLY_CONTACT_Y, max(f.l for f in (n, p) if isinstance(f, Finger)))
        cell.add(*shapes)
        router.add(net, 2 * c + 1, ly0, ly1)
    draw_vt_layers(name, cell, width, gates)

    missing = ports - {t.net for t in router.terms}
    if missing:
        raise CellError(f"{name}: pins {sorted(missing)} are on no device of the sizing table")
    try:
        routed = router.route(pins=ports)
    except RouteError as e:
        raise RouteError(f"{name}: {e}") from None
    cell.add(*router.shapes())
    for net in sorted(ports):
        TP.add_pin(cell, net, [rect(T.LI1, x0, y0, x1, y1) for n, x0, y0, x1, y1 in routed.li1 if n == net])
    return cell, {"width": width, "sites": sites, "columns": k, "met1_wires": len(routed.met1),
                  "pins_without_access": router.pins_without_access(ports)}
