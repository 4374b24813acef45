"""Device primitives drawn with gdstk: rectangles on kit layers, diffusion and poly contacts,
mcon vias, well taps, and rows of fingered nfets/pfets sharing diffusion.

Every function returns plain gdstk polygons; coordinates are snapped to the 5 nm grid.
"""
import math

import gdstk

from . import tech as T


def snap(v):
    return round(round(v / T.GRID) * T.GRID, 4)


def snap_up(v):
    return round(math.ceil(v / T.GRID - 1e-9) * T.GRID, 4)


def snap_down(v):
    return round(math.floor(v / T.GRID + 1e-9) * T.GRID, 4)


def rect(layer, x0, y0, x1, y1):
    """A rectangle on a (layer, datatype) pair, corners snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def licon_stack(x, y0, y1):
    """The centres of licon1 cuts that fit in [y0, y1] at x, at the minimum pitch, centred."""
    pitch = T.LICON + T.LICON_SPACE
    n = int((y1 - y0 - T.LICON) / pitch + 1e-9) + 1
    if y1 - y0 < T.LICON - 1e-9:
        return []
    first = snap((y0 + y1) / 2 - (n - 1) * pitch / 2)
    return [(x, round(first + i * pitch, 4)) for i in range(n)]


def cut(layer, x, y, size):
    h = size / 2
    return rect(layer, x - h, y - h, x + h, y + h)


def diff_contact_column(x, y0, y1):
    """licon1 cuts over diffusion spanning [y0, y1] (the diffusion edges); returns
    (cuts, (li_y0, li_y1)) where the li1 range covers the cuts with the li.5 end enclosure."""
    centres = licon_stack(x, y0 + T.DIFF_LICON_ENC, y1 - T.DIFF_LICON_ENC)
    if not centres:
        raise ValueError(f"diffusion {y1 - y0:.3f} um tall is too short for a licon at x={x}")
    cuts = [cut(T.LICON1, cx, cy, T.LICON) for cx, cy in centres]
    h = T.LICON / 2 + T.LI_LICON_END
    return cuts, (centres[0][1] - h, centres[-1][1] + h)


def poly_contact(x, y, gate_l):
    """A poly licon at (x, y) on a gate of length gate_l: cut, poly landing, npc.
    Returns (shapes, (li_y0, li_y1))."""
    half_x = max(gate_l, T.LICON + 2 * 0.05) / 2
    half_y = T.LICON / 2 + T.POLY_LICON_ENC
    shapes = [
        cut(T.LICON1, x, y, T.LICON),
        rect(T.POLY, x - half_x, y - half_y, x + half_x, y + half_y),
        cut(T.NPC, x, y, T.LICON + 2 * T.NPC_LICON_ENC),
    ]
    h = T.LICON / 2 + T.LI_LICON_END
    return shapes, (y - h, y + h)


def mcon_via(x, y, horizontal=True):
    """mcon with its met1 landing (end enclosure along the wire direction). li1 is drawn by the
    caller, who owns the li1 shape of the net."""
    h = T.MCON_SIZE / 2
    ex = h + (T.MET1_MCON_END if horizontal else T.MET1_MCON_ENC)
    ey = h + (T.MET1_MCON_ENC if horizontal else T.MET1_MCON_END)
    return [cut(T.MCON, x, y, T.MCON_SIZE), rect(T.MET1, x - ex, y - ey, x + ex, y + ey)]


def well_tap(x0, x1, y0, y1, kind):
    """A substrate (kind 'p', psdm) or nwell (kind 'n', nsdm) tap: tap diffusion with a column of
    licon1 cuts. Returns (shapes, (li_y0, li_y1), x_centre)."""
    xc = snap((x0 + x1) / 2)
    centres = licon_stack(xc, y0 + 0.12, y1 - 0.12)   # licon.7: tap enclosure 0.12 along the tap
    h = T.LICON / 2 + T.LI_LICON_END
    shapes = [rect(T.TAP, x0, y0, x1, y1)] + [cut(T.LICON1, cx, cy, T.LICON) for cx, cy in centres]
    return shapes, (centres[0][1] - h, centres[-1][1] + h), xc
