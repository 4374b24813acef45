"""The in-cell channel router: wires li1 and met1 from a netlist of device terminals.

The cell is cut into vertical li1 lanes, one per diffusion column and one per poly column, at a
pitch (>= 0.345 um) that keeps li1 in neighbouring lanes legal whatever their heights. Each
terminal is a li1 stretch in its lane (a diffusion contact strip or a poly contact landing). The
router joins the terminals of each net:
  1. in li1, by stretching terminals along their lane and laying horizontal li1 bridges across
     lanes, wherever every crossed lane is free at that height (li.3 spacing kept);
  2. else on a horizontal met1 track (template.MET1_TRACKS), dropping an mcon on one terminal of
     each piece, with m1.2 spacing kept along the track and ct.2 spacing between mcons.
Rail nets (VGND, VPWR) are joined by the li1/met1 rails: their terminals stretch to the rail.
A rail terminal whose stretch would cross another net's terminal in its lane (a VPWR contact in
the n row under a p-row contact of another net, e.g. a Schmitt feedback nfet's drain) keeps its
own extent and is joined like a signal piece (li1 bridge or met1 track) to a terminal that
reaches the rail.
Pin access: a block router reaches a li1 pin with an mcon and a via1 stacked on it (met1 pad
template.PAD_HALF_X/Y) on one of its horizontal met1 tracks (y = 0.17 + k x 0.34 in a row, either row
orientation). A met1 track of this router closer than m1.2 to every such pad of a pin (all its
lanes, all tracks its li1 can reach) leaves the pin unreachable (OpenROAD DRT-0073). So among
the met1 tracks that can join a net, one that takes the last access point of another pin is
only used when no other track can.
Nothing here knows a particular cell; a net it cannot join raises RouteError naming the net.
"""
import copy
from dataclasses import dataclass, field

from . import tech as T
from .template import BLOCK_MET1_Y as ACCESS_Y, PAD_CLEAR, PAD_HALF_X, WIRE_HALF, WIRE_PITCH
from .devices import mcon_via, rect, snap

HALF = T.LI_WIDTH / 2
SPACE = T.LI_SPACE
LI_MIN_LEN = 0.36          # li.6 min area 0.0561 um2 at 0.17 um width needs 0.33; keep margin
Y_LO = HALF                # li1 rails occupy |y| < 0.085 and |y - 2.72| < 0.085
Y_HI = T.CELL_HEIGHT - HALF
NOT_PIN_NETS = {"VGND", "VPWR", "VNB", "VPB"}
MAX_TRIES = 200            # routings tried for pin access (each ~ms to tens of ms)


class RouteError(ValueError):
    pass


@dataclass
class Terminal:
    net: str
    lane: int
    y0: float
    y1: float
    own: tuple = ()      # (y0, y1) before a rail net's stretch to its rail


@dataclass
class Routed:
    li1: list = field(default_factory=list)      # (net, x0, y0, x1, y1)
    met1: list = field(default_factory=list)     # (net, x0, x1, y) horizontal wires
    mcons: list = field(default_factory=list)    # (net, x, y)


class ChannelRouter:
    def __init__(self, lane_x, tracks, access_tracks=()):
        self.x = list(lane_x)
        self.tracks = list(tracks)
        self.access_tracks = sorted(set(tracks) | set(access_tracks))
        self.terms = []
        self.bridges = []        # (net, lane_a, lane_b, y)
        self.out = Routed()
        self.parent = []

    # ---- bookkeeping ----------------------------------------------------------------------------
    def add(self, net, lane, y0, y1):
        own = (snap(y0), snap(y1))
        if net == "VGND":
            y0 = -HALF
        elif net == "VPWR":
            y1 = T.CELL_HEIGHT + HALF
        self.terms.append(Terminal(net, lane, snap(y0), snap(y1), own))
        self.parent.append(len(self.parent))
        return len(self.terms) - 1

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def segments(self, lane):
        """(net, y0, y1) of everything in a lane: terminals, bridges crossing it, the rails."""
        segs = [(t.net, t.y0, t.y1) for t in self.terms if t.lane == lane]
        segs += [(n, y - HALF, y + HALF) for n, a, b, y in self.bridges if a <= lane <= b]
        segs += [("VGND", -1.0, HALF), ("VPWR", T.CELL_HEIGHT - HALF, T.CELL_HEIGHT + 1.0)]
        return segs

    def free(self, lane, net, y0, y1):
        if y0 < Y_LO - 1e-9 and net != "VGND" or y1 > Y_HI + 1e-9 and net != "VPWR":
            return False
        return all(n == net or y1 + SPACE <= a + 1e-9 or b + SPACE <= y0 + 1e-9
                   for n, a, b in self.segments(lane))

    def stretch_cost(self, t, y0, y1):
        """Extra li1 length to make terminal t cover [y0, y1]; None when the lane is blocked."""
        a, b = min(t.y0, y0), max(t.y1, y1)
        if not self.free(t.lane, t.net, a, b):
            return None
        return (t.y0 - a) + (b - t.y1)

    def stretch(self, i, y0, y1):
        t = self.terms[i]
        t.y0, t.y1 = snap(min(t.y0, y0)), snap(max(t.y1, y1))

    def merge_lane_neighbours(self):
        """Same-net li1 pieces of a lane closer than li.3 are one shape: fill the gap, join them."""
        for lane in range(len(self.x)):
            ids = sorted((i for i, t in enumerate(self.terms) if t.lane == lane), key=lambda i: self.terms[i].y0)
            for a in ids:
                for b in ids:
                    ta, tb = self.terms[a], self.terms[b]
                    if a < b and ta.net == tb.net and tb.y0 < ta.y1 + SPACE - 1e-9 and ta.y0 < tb.y1 + SPACE - 1e-9:
                        lo, hi = min(ta.y0, tb.y0), max(ta.y1, tb.y1)
                        if self.free(lane, ta.net, lo, hi):
                            ta.y0 = tb.y0 = lo
                            ta.y1 = tb.y1 = hi
                            self.union(a, b)

    def join_within_lanes(self, nets):
        """Before any bridge: terminals of one net in one lane (an n and a p diffusion contact of
        the same column) are joined by a straight li1 run along the lane when it is free. Done
        first so a bridge of another net, shorter in x, cannot cut the lane."""
        for net, ids in nets.items():
            if net in ("VGND", "VPWR"):
                continue
            by_lane = {}
            for i in ids:
                by_lane.setdefault(self.terms[i].lane, []).append(i)
            for lane, lids in by_lane.items():
                lids.sort(key=lambda i: self.terms[i].y0)
                for a, b in zip(lids, lids[1:]):
                    ta, tb = self.terms[a], self.terms[b]
                    if self.find(a) == self.find(b):
                        continue
                    lo, hi = min(ta.y0, tb.y0), max(ta.y1, tb.y1)
                    if self.free(lane, net, lo, hi):
                        ta.y0 = tb.y0 = lo
                        ta.y1 = tb.y1 = hi
                        self.union(a, b)

    # ---- li1 bridges ----------------------------------------------------------------------------
    def best_bridge(self, A, B):
        best = None
        ys = [snap(Y_LO + HALF + SPACE + k * 0.01) for k in range(240)]
        ys = [y for y in ys if y + HALF + SPACE <= Y_HI + 1e-9]
        for ia in A:
            for ib in B:
                ta, tb = self.terms[ia], self.terms[ib]
                lo, hi = sorted((ta.lane, tb.lane))
                for y in ys:
                    ca = self.stretch_cost(ta, y - HALF, y + HALF)
                    if ca is None:
                        continue
                    cb = self.stretch_cost(tb, y - HALF, y + HALF)
                    if cb is None:
                        continue
                    if not all(self.free(l, ta.net, y - HALF, y + HALF) for l in range(lo + 1, hi)):
                        continue
                    cost = ca + cb + (self.x[hi] - self.x[lo])
                    if best is None or cost < best[0] - 1e-9:
                        best = (cost, ia, ib, y)
        return best

    # ---- met1 tracks ----------------------------------------------------------------------------
    def track_plan(self, comps, y):
        """One terminal per piece that can reach track y, mcons two lanes apart, wire free."""
        pick = []
        for comp in comps:
            opts = sorted((c, i) for i in comp
                          if (c := self.stretch_cost(self.terms[i], y - HALF, y + HALF)) is not None)
            ok = [(c, i) for c, i in opts if all(abs(self.terms[i].lane - self.terms[j].lane) >= 2 for _, j in pick)]
            if not ok:
                return None
            pick.append(ok[0])
        xs = [self.x[self.terms[i].lane] for _, i in pick]
        end = T.MCON_SIZE / 2 + T.MET1_MCON_END
        x0, x1 = min(xs) - end, max(xs) + end
        net = self.terms[pick[0][1]].net
        for n, a, b, yy in self.out.met1:
            if a < x1 + T.MET1_SPACE and x0 < b + T.MET1_SPACE and (
                    abs(yy - y) < 1e-6 and n != net or 1e-6 <= abs(yy - y) < WIRE_PITCH - 1e-9):
                return None
        return sum(c for c, _ in pick) + (x1 - x0), pick, x0, x1

    # ---- pin access -----------------------------------------------------------------------------
    def reach(self, t):
        """The y range terminal t's li1 can grow to along its lane (li.3 to other nets kept)."""
        lo, hi = Y_LO, Y_HI
        for n, a, b in self.segments(t.lane):
            if n == t.net:
                continue
            if b <= t.y0 + 1e-9:
                lo = max(lo, b + SPACE)
            elif a >= t.y1 - 1e-9:
                hi = min(hi, a - SPACE)
        return lo, hi

    def access_points(self, net, met1):
        """(x, y) where a block router can drop an mcon pad on the pin `net`, given the met1
        wires `met1` [(net, x0, x1, y)]; a pin with a met1 wire of its own counts as reachable."""
        if any(n == net for n, *_ in met1):
            return [("met1", None)]
        out = []
        for t in self.terms:
            if t.net != net:
                continue
            lo, hi = self.reach(t)
            x = self.x[t.lane]
            for y in ACCESS_Y:
                if y - T.MCON_SIZE / 2 < lo - 1e-9 or y + T.MCON_SIZE / 2 > hi + 1e-9:
                    continue
                if all(n == net or abs(yy - y) >= PAD_CLEAR - 1e-9
                       or a >= x + PAD_HALF_X + T.MET1_SPACE - 1e-9
                       or b <= x - PAD_HALF_X - T.MET1_SPACE + 1e-9 for n, a, b, yy in met1):
                    out.append((x, y))
        return out

    def takes_last_access(self, pins, net, wire):
        """Whether adding met1 `wire` (for `net`) leaves some other pin, reachable now, without
        an access point."""
        now, new = self.out.met1, self.out.met1 + [wire]
        return any(self.access_points(p, now) and not self.access_points(p, new)
                   for p in pins if p != net and p not in NOT_PIN_NETS)

    # ---- main -----------------------------------------------------------------------------------
    def stretch_pins(self, pins):
        """Grow each li1 piece of a pin net along its lane as far as li.3 allows, so a block router
        finds mcon landings on the pin between the cell's own met1 tracks (pin access)."""
        step = 0.005
        for i, t in enumerate(self.terms):
            if t.net not in pins:
                continue
            while self.free(t.lane, t.net, snap(t.y0 - step), t.y1):
                t.y0 = snap(t.y0 - step)
            while self.free(t.lane, t.net, t.y0, snap(t.y1 + step)):
                t.y1 = snap(t.y1 + step)

    def blocked_rail_terms(self):
        """Rail terminals whose stretch to the rail overlaps (or comes closer than li.3 to) the
        contact of another net in the same lane; each such terminal is put back to its own
        extent. Both of a VGND/VPWR pair blocking each other are put back."""
        out = []
        for i, t in enumerate(self.terms):
            if t.net not in ("VGND", "VPWR"):
                continue
            for j, u in enumerate(self.terms):
                oy0, oy1 = u.own
                if j != i and u.lane == t.lane and u.net != t.net and \
                        not (t.y1 + SPACE <= oy0 + 1e-9 or oy1 + SPACE <= t.y0 + 1e-9):
                    out.append(i)
                    break
        for i in out:
            self.terms[i].y0, self.terms[i].y1 = self.terms[i].own
        return out

    def route(self, pins=()):
        """Route every net; among the routings that differ in which met1 track a net may not use,
        the first (breadth-first from no restriction) that leaves every pin an access point.  If
        none does within MAX_TRIES, the one with the fewest pins left without access (the block
        flow then reports them)."""
        pins = set(pins)
        start = copy.deepcopy((self.terms, self.bridges, self.out, self.parent))
        best = None
        for tracks in (self.tracks, self.access_tracks):
            queue, seen = [frozenset()], {frozenset()}
            while queue and len(seen) <= MAX_TRIES:
                forbid = queue.pop(0)
                self.terms, self.bridges, self.out, self.parent = copy.deepcopy(start)
                try:
                    self.route_once(pins, forbid, tracks)
                except RouteError as e:
                    # a later net found no track: moving one of the earlier wires may make room
                    if best is None:
                        best = (None, forbid, e, tracks)
                else:
                    blind = self.pins_without_access(pins)
                    if not blind:
                        return self.out
                    if best is None or best[0] is None or len(blind) < best[0]:
                        best = (len(blind), forbid, None, tracks)
                for net, _, _, y in self.out.met1:
                    f = forbid | {(net, y)}
                    if f not in seen:
                        seen.add(f)
                        queue.append(f)
            if tracks == self.access_tracks:
                break
        if best[0] is None:
            raise best[2]
        self.terms, self.bridges, self.out, self.parent = copy.deepcopy(start)
        self.route_once(pins, best[1], best[3])
        return self.out

    def pins_without_access(self, pins):
        return sorted(p for p in pins if p not in NOT_PIN_NETS and not self.access_points(p, self.out.met1))

    def route_once(self, pins, forbid=frozenset(), tracks=None):
        tracks = self.tracks if tracks is None else tracks
        nets = {}
        for i, t in enumerate(self.terms):
            nets.setdefault(t.net, []).append(i)
        floating = set(self.blocked_rail_terms())
        for rail in ("VGND", "VPWR"):
            anchored = [i for i in nets.get(rail, []) if i not in floating]
            for i in anchored:
                self.union(i, anchored[0])
        for i, t in enumerate(self.terms):       # every li1 piece at least li.6 area
            if t.y1 - t.y0 < LI_MIN_LEN:
                grow = (LI_MIN_LEN - (t.y1 - t.y0)) / 2
                for a, b in ((t.y0 - grow, t.y1 + grow), (t.y0, t.y0 + LI_MIN_LEN), (t.y1 - LI_MIN_LEN, t.y1)):
                    if self.stretch_cost(t, snap(a), snap(b)) is not None:
                        self.stretch(i, a, b)
                        break
                else:
                    raise RouteError(f"net {t.net}: no room for a li1 landing of minimum area in lane {t.lane}")
        self.merge_lane_neighbours()
        self.join_within_lanes(nets)
        floating_nets = {self.terms[i].net for i in floating}
        order = sorted((n for n in nets if n not in ("VGND", "VPWR") or n in floating_nets),
                       key=lambda n: max(self.x[self.terms[i].lane] for i in nets[n]) -
                       min(self.x[self.terms[i].lane] for i in nets[n]))
        for net in order:
            while True:
                comps = {}
                for i in nets[net]:
                    comps.setdefault(self.find(i), []).append(i)
                comps = list(comps.values())
                if len(comps) < 2:
                    break
                best = None
                for a in range(len(comps)):
                    for b in range(a + 1, len(comps)):
                        cand = self.best_bridge(comps[a], comps[b])
                        if cand and (best is None or cand[0] < best[0]):
                            best = cand
                if best:
                    _, ia, ib, y = best
                    self.stretch(ia, y - HALF, y + HALF)
                    self.stretch(ib, y - HALF, y + HALF)
                    lo, hi = sorted((self.terms[ia].lane, self.terms[ib].lane))
                    if hi > lo:
                        self.bridges.append((net, lo, hi, y))
                    self.union(ia, ib)
                    self.merge_lane_neighbours()
                    continue
                plans = [(p, y) for y in tracks
                         if (net, y) not in forbid and (p := self.track_plan(comps, y))]
                if not plans:
                    raise RouteError(f"net {net}: {len(comps)} pieces cannot be joined in li1 or on a met1 track")
                keep = [(p, y) for p, y in plans
                        if not self.takes_last_access(pins, net, (net, p[2], p[3], y))]
                plans = keep or plans
                (cost, pick, x0, x1), y = min(plans, key=lambda p: p[0][0])
                for _, i in pick:
                    self.stretch(i, y - HALF, y + HALF)
                    self.out.mcons.append((net, self.x[self.terms[i].lane], y))
                    self.union(i, pick[0][1])
                self.out.met1.append((net, x0, x1, y))
                self.merge_lane_neighbours()
        self.stretch_pins(set(pins))
        self.merge_lane_neighbours()
        for t in self.terms:
            self.out.li1.append((t.net, self.x[t.lane] - HALF, t.y0, self.x[t.lane] + HALF, t.y1))
        for net, a, b, y in self.bridges:
            self.out.li1.append((net, self.x[a] - HALF, y - HALF, self.x[b] + HALF, y + HALF))
        return self.out

    def shapes(self):
        """gdstk polygons of the routed li1, mcons and met1."""
        polys = [rect(T.LI1, x0, y0, x1, y1) for _, x0, y0, x1, y1 in self.out.li1]
        for _, x, y in self.out.mcons:
            polys += mcon_via(x, y)
        h = T.MCON_SIZE / 2 + T.MET1_MCON_ENC
        polys += [rect(T.MET1, x0, y - h, x1, y + h) for _, x0, x1, y in self.out.met1]
        return polys
