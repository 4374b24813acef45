"""Placement of a cell's transistors into columns.

Each polarity forms one row of fingers that share diffusion wherever neighbouring fingers share a
net (the table's order is the placement order; orientation is chosen here). The two rows are then
aligned on their gate nets (longest common subsequence), so an nfet and a pfet driven by the same
net share one poly column and one poly contact. A column never carries two different gate nets.

A cell may be placed in stages (CellSpec.stages: groups of device names, e.g. the input Schmitt
inverters and the logic stage of a Schmitt XOR): each group is placed as above on its own and the
groups are put side by side, left to right, separated by a diffusion gap column, so the nets of
one stage stay within its columns. Cells without stages are placed as one group.

Result: `Placement` with, per gate column, the n and p item (a finger, 'stretch' = diffusion runs
through without a gate, 'gap' = diffusion break, None = row absent), and the diffusion net of each
row at each diffusion column.
"""
from dataclasses import dataclass, field


GAP = ("gap",)      # align_rows' key of a gap: matches a gap of the other row, never a net


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    dev: object       # sizing.Device
    index: int
    left: str
    right: str

    @property
    def gate(self):
        return self.dev.g

    @property
    def w(self):
        return self.dev.finger_w

    @property
    def l(self):
        return self.dev.l

    @property
    def vt(self):
        return self.dev.vt


@dataclass
class Placement:
    cols: list = field(default_factory=list)    # [{'n': item, 'p': item}] per gate column
    diff: dict = field(default_factory=dict)    # {'n': [net|None]*(k+1), 'p': [...]}


def chain_row(devs):
    """Order fingers of one polarity into islands of shared diffusion.
    Returns (D, S): D[t] diffusion nets, S[t] finger or 'gap' between D[t] and D[t+1].

    Fingers with different threshold implants (lvt, hvt, ...) never share an island: the diffusion
    break between them is a gap column, which keeps their gates apart by more than lvtn.9
    (0.74 um; cellgen checks the distance)."""
    pending = [(d, k) for d in devs for k in range(d.nf)]
    D, S = [], []
    right = None
    vt = None
    while pending:
        # next: the first pending finger that continues the current island, else start a new one
        pick = next((i for i, (d, _) in enumerate(pending) if right in (d.d, d.s) and d.vt == vt), None)
        if pick is None:
            dev, k = pending.pop(0)
            # orient the island's first finger so its right net continues to the next finger
            nxt = next((d for d, _ in pending if d.vt == dev.vt), None)
            nets = {nxt.d, nxt.s} if nxt else set()
            left, r = (dev.d, dev.s) if dev.s in nets and dev.d not in nets else (dev.s, dev.d)
            if D:
                S.append("gap")
            D.append(left)
            vt = dev.vt
        else:
            dev, k = pending.pop(pick)
            left = right
            r = dev.s if dev.d == left else dev.d
        S.append(Finger(dev, k, left, r))
        D.append(r)
        right = r
    return D, S


def _filler(k, t):
    return "stretch" if 0 < t < k else None


def align_rows(n_row, p_row):
    """Merge two rows into gate columns by the longest common subsequence of gate nets; a
    diffusion gap in one row may share its column with a gap in the other."""
    (Dn, Sn), (Dp, Sp) = n_row, p_row
    kn, kp = len(Sn), len(Sp)

    def gate(s):
        return s.gate if isinstance(s, Finger) else (GAP if s == "gap" else None)

    L = [[0] * (kp + 1) for _ in range(kn + 1)]
    for i in range(kn - 1, -1, -1):
        for j in range(kp - 1, -1, -1):
            g = gate(Sn[i])
            L[i][j] = max(L[i + 1][j], L[i][j + 1],
                          1 + L[i + 1][j + 1] if g is not None and g == gate(Sp[j]) else 0)
    cols, pos_n, pos_p = [], [], []   # pos_*: index in the row's D for the column's left side
    i = j = 0
    while i < kn or j < kp:
        g = gate(Sn[i]) if i < kn else None
        if i < kn and j < kp and g is not None and g == gate(Sp[j]) and L[i][j] == 1 + L[i + 1][j + 1]:
            cols.append({"n": Sn[i], "p": Sp[j]}); pos_n.append(i); pos_p.append(j); i += 1; j += 1
        elif j >= kp or (i < kn and L[i + 1][j] >= L[i][j + 1]):
            cols.append({"n": Sn[i], "p": _filler(kp, j)}); pos_n.append(i); pos_p.append(j); i += 1
        else:
            cols.append({"n": _filler(kn, i), "p": Sp[j]}); pos_n.append(i); pos_p.append(j); j += 1
    pl = Placement(cols=cols)
    for row, D, pos in (("n", Dn, pos_n), ("p", Dp, pos_p)):
        nets = [None] * (len(cols) + 1)
        for c, col in enumerate(cols):
            item = col[row]
            if isinstance(item, Finger):
                nets[c], nets[c + 1] = item.left, item.right
            elif item == "stretch":
                nets[c] = nets[c + 1] = D[pos[c]]
            elif item == "gap":   # a diffusion break: the islands end and start at its sides
                nets[c] = nets[c] or D[pos[c]]
                nets[c + 1] = D[pos[c] + 1]
        pl.diff[row] = nets
    return pl


def _place_group(devs):
    n = [d for d in devs if d.polarity == "n"]
    p = [d for d in devs if d.polarity == "p"]
    empty = ([None], [])
    return align_rows(chain_row(n) if n else empty, chain_row(p) if p else empty)


def concat(parts):
    """Placements side by side, a gap column (diffusion break in both rows) between neighbours."""
    pl = Placement(cols=[], diff={"n": [], "p": []})
    for k, part in enumerate(parts):
        if k:
            pl.cols.append({"n": "gap", "p": "gap"})
        pl.cols += part.cols
        for row in ("n", "p"):
            pl.diff[row] += part.diff[row]
    return pl


def place(devs, stages=()):
    """Placement of a cell's devices; stages: optional groups of device names placed apart."""
    if stages:
        names = [d.name for d in devs]
        grouped = [x for g in stages for x in g]
        if sorted(grouped) != sorted(names):
            raise PlacementError(f"stages {stages} do not list each device once (devices: {names})")
        pl = concat([_place_group([d for d in devs if d.name in set(g)]) for g in stages])
    else:
        pl = _place_group(devs)
    for c, col in enumerate(pl.cols):
        gn, gp = (col[r].gate if isinstance(col[r], Finger) else None for r in ("n", "p"))
        if gn and gp and gn != gp:   # cannot happen by construction; guard the invariant
            raise PlacementError(f"column {c} carries two gate nets {gn} and {gp}")
    return pl
