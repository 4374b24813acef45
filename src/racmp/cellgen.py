"""Draw a logic cell from its sizing-table devices: place fingers into columns (place.py), draw
diffusion, poly, contacts and implants (devices.py) in the frame (template.py), and let the channel
router (route.py) wire li1/met1. Pins are the li1 shapes of each signal net.
"""
from . import tech as T
from . import template as TP
from .devices import diff_contact_column, poly_contact, rect, snap, snap_up
from .place import Finger, place
from .route import ChannelRouter, RouteError

LANE_PITCH = snap_up(T.LI_WIDTH + T.LI_SPACE)        # 0.345: li1 in neighbouring lanes is legal
DIFF_COL_HALF = T.LICON / 2 + T.DIFF_LICON_ENC       # diffusion half-width at a contact column
EDGE_MARGIN = 0.28   # first diffusion column to the cell edge: diff 0.135 from the edge (difftap.3
#                      across an abutment) and gates >= 0.27 from it (lvtn.9 vs a kit hvt FET)


class CellError(ValueError):
    pass


def half_step(col):
    """Diffusion column to gate column distance for a gate column: li1 lane pitch, or licon.11
    clearance to the wider of the column's gates."""
    ls = [col[r].l for r in ("n", "p") if isinstance(col[r], Finger)]
    need = max(ls) / 2 + T.LICON_GATE_SPACE + T.LICON / 2 if ls else 0
    return max(LANE_PITCH, snap_up(need))


def diff_extent(row, w):
    """(y0, y1) of a diffusion of height w in row 'n' or 'p'."""
    if row == "n":
        return TP.N_DIFF_Y0, snap(TP.N_DIFF_Y0 + w)
    return snap(TP.P_DIFF_Y1 - w), TP.P_DIFF_Y1


def max_finger_w(row):
    return (TP.N_DIFF_TOP_MAX - TP.N_DIFF_Y0) if row == "n" else (TP.P_DIFF_Y1 - TP.P_DIFF_BOT_MIN)


def build_logic_cell(name, devs, inputs, outputs):
    """Return (gdstk.Cell, info dict). Raises CellError/RouteError naming the cell."""
    for d in devs:
        if d.finger_w > max_finger_w(d.polarity) + 1e-9:
            raise CellError(f"{name}: device {d.name} finger width {d.finger_w} exceeds the "
                            f"{d.polarity} row ({max_finger_w(d.polarity):.3f} um); use more fingers (nf)")
    pl = place(devs)
    k = len(pl.cols)
    hs = [half_step(col) for col in pl.cols]
    span = 2 * sum(hs)
    sites = TP.sites_for(span + 2 * EDGE_MARGIN)
    cell, width = TP.frame(name, sites)
    xd = [snap((width - span) / 2)]
    xg = []
    for c in range(k):
        xg.append(snap(xd[-1] + hs[c]))
        xd.append(snap(xg[-1] + hs[c]))
    lane_x = [v for pair in zip(xd, xg + [None]) for v in pair if v is not None]   # d0 g0 d1 g1 ... dk
    router = ChannelRouter(lane_x, TP.MET1_TRACKS)
    ports = set(inputs) | set(outputs)
    gate_nets = {col[r].gate for col in pl.cols for r in ("n", "p") if isinstance(col[r], Finger)}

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
        island_w = {}
        for c, col in enumerate(pl.cols):
            if isinstance(col[row], Finger):
                r = run_of[c]
                island_w[r] = max(island_w.get(r, 0), col[row].w)
        col_w = {}
        for i in run_of:
            beside = [pl.cols[c][row].w for c in (i - 1, i) if 0 <= c < k and isinstance(pl.cols[c][row], Finger)]
            col_w[i] = min(beside) if beside else island_w[run_of[i]]
        for i, w in col_w.items():
            y0, y1 = diff_extent(row, w)
            cell.add(rect(T.DIFF, xd[i] - DIFF_COL_HALF, y0, xd[i] + DIFF_COL_HALF, y1))
        for c, col in enumerate(pl.cols):
            item = col[row]
            if isinstance(item, Finger):
                y0, y1 = diff_extent(row, item.w)
            elif item == "stretch":
                y0, y1 = diff_extent(row, min(col_w[c], col_w[c + 1]))
            else:
                continue
            cell.add(rect(T.DIFF, xd[c], y0, xd[c + 1], y1))
        # contacts: a net reached from outside its island needs one contact column per island
        occurrences = {}
        for i, r in run_of.items():
            occurrences.setdefault(nets[i], set()).add((row, r))
        for other in ("n", "p"):
            if other != row:
                for i, net in enumerate(pl.diff[other]):
                    if net is not None:
                        occurrences.setdefault(net, set()).add((other, -1))
        for i in sorted(run_of):
            net = nets[i]
            need = net in ports or net in gate_nets or net in ("VGND", "VPWR") or len(occurrences[net]) > 1
            if not need or (i > 0 and pl.cols[i - 1][row] == "stretch"):
                continue    # a stretch joins this column to the one before, which has the contact
            y0, y1 = diff_extent(row, col_w[i])
            cuts, (ly0, ly1) = diff_contact_column(xd[i], y0, y1)
            cell.add(*cuts)
            router.add(net, 2 * i, ly0, ly1)

    for c, col in enumerate(pl.cols):
        n, p = col["n"], col["p"]
        fn, fp = isinstance(n, Finger), isinstance(p, Finger)
        if not (fn or fp):
            continue
        net = (n if fn else p).gate
        ylo = diff_extent("n", n.w)[0] - T.POLY_ENDCAP if fn else TP.POLY_CONTACT_Y
        yhi = diff_extent("p", p.w)[1] + T.POLY_ENDCAP if fp else TP.POLY_CONTACT_Y
        for f in (x for x in (n, p) if isinstance(x, Finger)):
            lo = ylo if f is n else TP.POLY_CONTACT_Y
            hi = yhi if f is p else TP.POLY_CONTACT_Y
            cell.add(rect(T.POLY, xg[c] - f.l / 2, lo, xg[c] + f.l / 2, hi))
        shapes, (ly0, ly1) = poly_contact(xg[c], TP.POLY_CONTACT_Y, max(f.l for f in (n, p) if isinstance(f, Finger)))
        cell.add(*shapes)
        router.add(net, 2 * c + 1, ly0, ly1)

    missing = ports - {t.net for t in router.terms}
    if missing:
        raise CellError(f"{name}: pins {sorted(missing)} are on no device of the sizing table")
    try:
        routed = router.route()
    except RouteError as e:
        raise RouteError(f"{name}: {e}") from None
    cell.add(*router.shapes())
    for net in sorted(ports):
        TP.add_pin(cell, net, [rect(T.LI1, x0, y0, x1, y1) for n, x0, y0, x1, y1 in routed.li1 if n == net])
    return cell, {"width": width, "sites": sites, "columns": k, "met1_wires": len(routed.met1)}
