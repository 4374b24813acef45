"""SKY130 technology data used by the racmp generator: layer numbers and the rule values we draw to.

All lengths are in um. Layer (number, datatype) pairs and rule names follow the kit
(sky130A periphery rules, as checked by Magic drc(full) and the kit's sky130A_mr.drc).
Only this module holds numbers that come from the process; the rest of racmp derives from it.
"""

# ---- layers (GDS number, datatype) -----------------------------------------------------------
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
NWELL_PIN = (64, 16)
PWELL_LABEL = (64, 59)   # the kit labels the substrate (VNB) on pwell:label
PWELL_PIN = (122, 16)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
AREAID_SC = (81, 4)      # areaid.standardc
PR_BOUNDARY = (235, 4)

# ---- template ---------------------------------------------------------------------------------
CELL_HEIGHT = 2.72
SITE_WIDTH = 0.46
RAIL_MET1_WIDTH = 0.48   # met1 VPWR/VGND rails, centred on y=0 and y=CELL_HEIGHT
RAIL_LI1_WIDTH = 0.17
NWELL_Y0 = 1.305         # nwell bottom; it runs to CELL_HEIGHT + NWELL_OVER
NWELL_OVER = 0.19        # nwell and implants overhang the cell edge (shared with the next row)
GRID = 0.005             # manufacturing grid

# ---- device rules (rule name from the kit's periphery rule table) -----------------------------
POLY_WIDTH_MIN = 0.15        # poly.1a
POLY_SPACE = 0.21            # poly.2
POLY_ENDCAP = 0.13           # poly.8: poly extension beyond diff
POLY_DIFF_SPACE = 0.075      # poly.4
DIFF_WIDTH_MIN = 0.15        # difftap.1
DIFF_SPACE = 0.27            # difftap.3
DIFF_NWELL_SPACE = 0.34      # difftap.9: n+diff to nwell
NWELL_PDIFF_ENC = 0.18       # difftap.8: nwell enclosure of p+diff
LICON = 0.17                 # licon.1 (square)
LICON_SPACE = 0.17           # licon.2
DIFF_LICON_ENC = 0.06        # licon.5a/c (0.04 min, 0.06 one direction: we use 0.06 all round)
LICON_GATE_SPACE = 0.055     # licon.11: diff licon to gate
POLY_LICON_ENC = 0.08        # licon.8/8a: 0.05 min, 0.08 on one pair of sides
POLY_LICON_DIFF_SPACE = 0.19  # licon.14: poly licon to diff
NPC_LICON_ENC = 0.10         # licon.15
NPC_SPACE = 0.27             # npc.2
IMPLANT_DIFF_ENC = 0.125     # nsd/psd.5a
LI_WIDTH = 0.17              # li.1
LI_SPACE = 0.17              # li.3
LI_LICON_END = 0.08          # li.5: end enclosure of licon
LI_AREA_MIN = 0.0561         # li.6
MCON_SIZE = 0.17             # ct.1
MET1_WIDTH = 0.14            # m1.1
MET1_SPACE = 0.14            # m1.2
MET1_MCON_ENC = 0.03         # m1.4
MET1_MCON_END = 0.06         # m1.5: on one pair of sides
MET1_AREA_MIN = 0.083        # m1.6
VT_GATE_ENC = 0.18           # lvtn.4b / hvtp.4: threshold implant enclosure of the gate
VT_SPACE = 0.38              # lvtn.2 / hvtp.2
VT_WIDTH = 0.38              # lvtn.1a / hvtp.1
LVTN_HVTP_SPACE = 0.38       # lvtn.9 (rule table): lvtn to hvtp, no overlap
LVT_HVT_FET_SPACE = 0.74     # lvtn.9 (Magic drc(full)): an lvt FET to an hvt FET
# What a sky130_fd_sc_hd row cell puts next to a rail it shares with us (read off the kit's GDS,
# every 2.72 um row cell but the lpflow isowell level shifters, which do not sit in plain rows):
KIT_HVTP_Y0 = 1.25           # hvtp over the cell's full width from y=1.25 to its VPWR edge
KIT_HVT_GATE_EDGE = 0.235    # least distance of an hvt pfet gate to the cell's VPWR edge
KIT_HVT_GATE_SIDE = 0.395    # least distance of an hvt pfet gate to the cell's left/right edge
KIT_FET_VGND_EDGE = 0.235    # least distance of an nfet gate (standard vt) to the VGND edge
LVTN_FET_SPACE = 0.36        # lvtn.3a (Magic drc(full)): an lvt FET to a FET of another vt

# ---- devices ---------------------------------------------------------------------------------
DEVICES = {
    # model name: (polarity, threshold layer, minimum L)
    "sky130_fd_pr__nfet_01v8_lvt": ("n", LVTN, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", LVTN, 0.35),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", HVTP, 0.15),
    "sky130_fd_pr__nfet_01v8": ("n", None, 0.15),
    "sky130_fd_pr__pfet_01v8": ("p", None, 0.15),
}
LOGIC_L_MIN = 0.35           # racmp: every lvt logic device has L >= 0.35 (users' requirement)
W_MIN = 0.42                 # smallest finger we draw (fits one diff licon with enclosure)


def vt_layer(model):
    """The threshold-implant layer a device's gate must sit in (None: no implant)."""
    return DEVICES[model][1]
