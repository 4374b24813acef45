"""The racmp row-cell frame: 2.72 um tall, a whole number of 0.46 um sites, met1 VPWR/VGND rails
0.48 um wide on the top and bottom edges (with li1 rails and mcons under them), nwell over the
upper half, areaid.standardc and prBoundary on the outline, power pins and body labels.

Implant bands follow the kit's convention so our cells abut sky130_fd_sc_hd in both directions:
nsdm owns the band around y=0, psdm the band around y=2.72.
"""
import math

import gdstk

from . import tech as T
from .devices import cut, rect, snap

LIB_VT = T.LVTN                       # the library's logic devices are lvt

# Threshold-implant edge profile, the same for every cell: the base implant (lvtn) lies inside
#   a band along the row, LVT_BOTTOM..LVT_SIDE_TOP, reaching both side edges, and
#   the cell's interior, LVT_SIDE from the side edges, from LVT_BOTTOM up to LVT_TOP.
# - Across VPWR, lvtn stays lvtn.9 (0.38, no overlap) below the edge, where a kit cell draws hvtp up
#   to its edge (tech.KIT_HVTP_Y0); the lvtn of two rows never meets there, so no neck can form.
# - Beside a kit cell, lvtn stays lvtn.9 from the kit's hvtp, which starts at y=1.25 at its side.
# - Across VGND, lvtn stays VT_SPACE/2 from the edge: two rows' lvtn are lvtn.2 apart, and a cell
#   without lvtn (a kit cell) on the diagonal never leaves two lvtn corners touching.
# - Beside one of our cells, the bands of the two merge into one band along the row.
LVT_TOP = round(T.CELL_HEIGHT - T.LVTN_HVTP_SPACE, 4)           # 2.34
LVT_BOTTOM = round(T.VT_SPACE / 2, 4)                            # 0.19
LVT_SIDE = T.LVTN_HVTP_SPACE                                     # 0.38
LVT_SIDE_TOP = round(T.KIT_HVTP_Y0 - T.LVTN_HVTP_SPACE, 4)       # 0.87
# A gate's poly lies this far from the cell's side edges (its implant inside the profile)
GATE_SIDE_MIN = round(LVT_SIDE + T.VT_GATE_ENC, 4)               # 0.56

# Vertical plan of a logic cell (um). n diffusion sits on N_DIFF_Y0, p diffusion hangs from
# P_DIFF_Y1 (both keep their gates VT_GATE_ENC inside the profile); the band between holds the
# poly contacts. Another implant's region (hvtp over a keeper) is drawn over its gates with the
# same enclosure, so it stops LVTN_HVTP_SPACE below the top edge too (hvtp.2 to a kit cell's hvtp).
# Magic's lvtn.9 (0.74, lvt FET to hvt FET) to a kit hvt pfet across VPWR is then
# (CELL_HEIGHT - P_DIFF_Y1) + KIT_HVT_GATE_EDGE = 0.795.
N_DIFF_Y0 = round(LVT_BOTTOM + T.VT_GATE_ENC, 4)                # 0.37
N_DIFF_TOP_MAX = 0.89                 # poly licon row must stay licon.14 (0.19) above it
P_DIFF_Y1 = round(LVT_TOP - T.VT_GATE_ENC, 4)                   # 2.16
P_DIFF_BOT_MIN = T.NWELL_Y0 + T.NWELL_PDIFF_ENC   # 1.485
POLY_CONTACT_Y = 1.165                # licon 1.08..1.25: licon.14 0.19 to ndiff, licon.9 0.235 to pdiff
MET1_TRACKS = (0.495, 0.865, 1.235, 1.605, 1.975)   # clear of the met1 rails by m1.2
# The block router's horizontal met1 tracks in a row (offset 0.17, pitch 0.34; the same in a
# flipped row since 2.72 = 8 x 0.34), rails excluded: where it drops an mcon pad on a li1 pin.
BLOCK_MET1_Y = tuple(round(0.17 + 0.34 * k, 3) for k in range(1, 7))      # 0.51 .. 2.21
# What a block router puts at a pin landing: the larger of the mcon pad (L1M1_PR 0.29 x 0.23) and
# of the via1 pad it stacks there (M1M2_PR 0.32 x 0.26); this router's met1 wires are 0.23 tall.
PAD_HALF_X, PAD_HALF_Y = 0.16, 0.13
WIRE_HALF = T.MCON_SIZE / 2 + T.MET1_MCON_ENC                         # 0.115
PAD_CLEAR = PAD_HALF_Y + T.MET1_SPACE + WIRE_HALF                     # 0.385: wire to landing
WIRE_PITCH = 2 * WIRE_HALF + T.MET1_SPACE                             # 0.37: wire to wire
# In-cell met1 wires PAD_CLEAR above or below a block track, and a second wire WIRE_PITCH beyond
# such a one (packed against it), inside the rails' m1.2 clearance: tried only when MET1_TRACKS
# leave some pin without an access point.
_M1_LO = MET1_TRACKS[0]
_M1_HI = round(T.CELL_HEIGHT - T.RAIL_MET1_WIDTH / 2 - T.MET1_SPACE - WIRE_HALF, 3)   # 2.225
MET1_ACCESS_TRACKS = tuple(sorted({round(g + d, 3) for g in BLOCK_MET1_Y
                                   for d in (-PAD_CLEAR - WIRE_PITCH, -PAD_CLEAR, PAD_CLEAR,
                                             PAD_CLEAR + WIRE_PITCH)
                                   if _M1_LO - 1e-9 <= g + d <= _M1_HI + 1e-9}))
NSDM_TOP = N_DIFF_TOP_MAX + T.IMPLANT_DIFF_ENC     # 1.055
PSDM_BOT = P_DIFF_BOT_MIN - T.IMPLANT_DIFF_ENC     # 1.36


def sites_for(width):
    """Round a needed width up to whole sites."""
    return max(1, math.ceil(width / T.SITE_WIDTH - 1e-6))


def frame(name, sites, implants=True, vt=T.LVTN, body_labels=True, li1_rails=True):
    """A new gdstk.Cell with the frame drawn; returns (cell, width)."""
    w = round(sites * T.SITE_WIDTH, 4)
    h = T.CELL_HEIGHT
    c = gdstk.Cell(name)
    c.add(rect(T.PR_BOUNDARY, 0, 0, w, h), rect(T.AREAID_SC, 0, 0, w, h))
    c.add(rect(T.NWELL, -T.NWELL_OVER, T.NWELL_Y0, w + T.NWELL_OVER, h + T.NWELL_OVER))
    if implants:
        c.add(rect(T.NSDM, 0, -T.NWELL_OVER, w, NSDM_TOP), rect(T.PSDM, 0, PSDM_BOT, w, h + T.NWELL_OVER))
    if vt is not None:
        for p in vt_profile(w):
            c.add(gdstk.Polygon(p.points, layer=vt[0], datatype=vt[1]))
    for y, net in ((0.0, "VGND"), (h, "VPWR")):
        if li1_rails:
            c.add(rect(T.LI1, 0, y - T.RAIL_LI1_WIDTH / 2, w, y + T.RAIL_LI1_WIDTH / 2))
        c.add(rect(T.MET1, 0, y - T.RAIL_MET1_WIDTH / 2, w, y + T.RAIL_MET1_WIDTH / 2))
        c.add(rect(T.MET1_PIN, 0, y - T.RAIL_MET1_WIDTH / 2, w, y + T.RAIL_MET1_WIDTH / 2))
        for k in range(sites if li1_rails else 0):
            c.add(cut(T.MCON, snap(T.SITE_WIDTH / 2 + k * T.SITE_WIDTH), y, T.MCON_SIZE))
        c.add(gdstk.Label(net, (snap(w / 2), y), layer=T.MET1_LABEL[0], texttype=T.MET1_LABEL[1]))
    if not body_labels:
        return c, w
    # body terminals: the nwell (VPB) and the substrate under the cell (VNB), as the kit labels them
    x = snap(T.SITE_WIDTH / 2)
    c.add(gdstk.Label("VPB", (x, h), layer=T.NWELL_LABEL[0], texttype=T.NWELL_LABEL[1]))
    c.add(cut(T.NWELL_PIN, x, h, T.MCON_SIZE))
    c.add(gdstk.Label("VNB", (x, 0.0), layer=T.PWELL_LABEL[0], texttype=T.PWELL_LABEL[1]))
    c.add(cut(T.PWELL_PIN, x, 0.0, T.MCON_SIZE))
    return c, w


def vt_profile(width):
    """The base implant's region of a cell `width` wide: the edge profile above, as gdstk
    polygons (the interior part only where it is lvtn.1a wide; a 1- or 2-site tap or filler keeps
    the band alone)."""
    band = gdstk.rectangle((0, LVT_BOTTOM), (width, LVT_SIDE_TOP))
    if width - 2 * LVT_SIDE < T.VT_WIDTH - 1e-9:
        return [band]
    inner = gdstk.rectangle((LVT_SIDE, LVT_BOTTOM), (round(width - LVT_SIDE, 4), LVT_TOP))
    return gdstk.boolean(band, inner, "or")


def order_pin_labels(cell, pins):
    """Put the cell's labels in the order of `pins` (the registry's port order, CellSpec.pins).
    The GDS label order is the layout's port order: Magic numbers a layout's ports in the order it
    reads their labels, so an extraction that does not read the schematic lists the ports so, and
    the sign-off's LVS compares that list with the schematic's .subckt line (verify.lvs). Raises
    ValueError naming the cell when a pin has no label or a label names no pin."""
    texts = [lb.text for lb in cell.labels]
    missing = [p for p in pins if p not in texts]
    extra = sorted({t for t in texts if t not in pins})
    if missing or extra:
        raise ValueError(f"{cell.name}: pin labels {sorted(set(texts))} do not match the registry's pins "
                         f"{list(pins)} (missing {missing}, not a pin {extra})")
    labels = sorted(cell.labels, key=lambda lb: pins.index(lb.text))   # stable: a net's labels keep their order
    cell.remove(*cell.labels)
    cell.add(*labels)


def add_pin(cell, net, li_rects):
    """Mark the li1 shapes of a signal net as its pin (67/16) and label it (67/5) on the first."""
    for r in li_rects:
        (x0, y0), (x1, y1) = r.bounding_box()
        cell.add(rect(T.LI1_PIN, x0, y0, x1, y1))
    (x0, y0), (x1, y1) = li_rects[0].bounding_box()
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=T.LI1_LABEL[0], texttype=T.LI1_LABEL[1]))
