"""Cells without logic: well taps and fillers (issue 2).

racmp__tap_*: separate well taps, an n+ tap in the nwell tied to VPWR and a p+ tap in the
substrate tied to VGND, one tap column per site. racmp__fill_*: met1 rails and nwell only.
Implant bands keep the kit's convention (nsdm on the y=0 edge, psdm on the y=2.72 edge) so a tap
abuts any row cell above, below or beside it.
"""
from .. import tech as T
from .. import template as TP
from ..devices import rect, snap, well_tap
from . import CellSpec

SPECS = [
    CellSpec("racmp__tap_1", "tap", sites=1, power=("VGND", "VPWR")),
    CellSpec("racmp__tap_2", "tap", sites=2, power=("VGND", "VPWR")),
    CellSpec("racmp__fill_1", "fill", sites=1),
    CellSpec("racmp__fill_2", "fill", sites=2),
]

TAP_HALF_W = 0.095                # tap diffusion 0.19 wide: difftap.3 0.27 to the next tap
PTAP_Y = (0.34, 0.85)             # in psdm 0.19..0.975 (nsd/psd.5a enclosure >= 0.125)
NTAP_Y = (1.53, 2.40)             # in nsdm 1.40..2.53, nwell enclosure 0.225 (>= 0.18)
# psdm stops at 0.975 so it stays psd.2 (0.38) from the psdm of a row cell beside it (from 1.355)
IMPLANT_BANDS = ((T.NSDM, -T.NWELL_OVER, 0.19), (T.PSDM, 0.19, 0.975),
                 (T.NSDM, 1.40, 2.53), (T.PSDM, 2.53, T.CELL_HEIGHT + T.NWELL_OVER))


def build_physical_cell(spec):
    # a tap's bodies are its rails, so it carries no VPB/VNB labels; a filler needs no li1 under
    # its met1 rails (nothing in it connects to li1), so it has none
    # the library's lvtn over the whole cell, as every lvt row cell: a tap or filler without it
    # between two row cells left lvtn necks (0.09 um, lvtn.1a) across the row edge in blocks
    cell, w = TP.frame(spec.name, spec.sites, implants=False, vt=TP.LIB_VT, body_labels=spec.kind != "tap",
                       li1_rails=spec.kind != "fill")
    if spec.kind == "tap":
        for layer, y0, y1 in IMPLANT_BANDS:
            cell.add(rect(layer, 0, y0, w, y1))
        for k in range(spec.sites):
            xc = snap(T.SITE_WIDTH / 2 + k * T.SITE_WIDTH)
            for (y0, y1), kind in ((PTAP_Y, "p"), (NTAP_Y, "n")):
                shapes, (ly0, ly1), x = well_tap(xc - TAP_HALF_W, xc + TAP_HALF_W, y0, y1, kind)
                cell.add(*shapes)
                if kind == "p":
                    cell.add(rect(T.LI1, x - 0.085, 0, x + 0.085, ly1))
                else:
                    cell.add(rect(T.LI1, x - 0.085, ly0, x + 0.085, T.CELL_HEIGHT))
    return cell, {"width": w, "sites": spec.sites}
