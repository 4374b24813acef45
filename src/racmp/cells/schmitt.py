"""Schmitt-trigger cells (issue 5): stinv, stnand2, stnor2, stxor2, stor4 (drive 1).

Sizes and the reason for each are in sizing/devices.csv; hysteresis and noise margins are
measured on the extracted netlists by racmp.char.hysteresis (reports/schmitt.md).

racmp__stinv_1: the classic 6-transistor Schmitt inverter. Pull-down MN1 (VGND-NM) and MN2
  (NM-Y) in series, both gated by A; pull-up MP1 (VPWR-PM) and MP2 (PM-Y), both gated by A.
  Feedback MNF (VPWR to NM, gate Y) holds NM near VDD while Y is high, so A must pull NM down
  through MN1 against MNF before MN2 conducts: VT+ rises. MPF (VGND to PM, gate Y) does the same
  for the pull-up while Y is low: VT- falls. Y is driven to a rail only through MN1/MN2 or
  MP1/MP2, whose gates swing rail to rail, so the output is restored at any supply.

racmp__stnand2_1 / racmp__stnor2_1: the Schmitt inverter with each half generalised to the gate:
  NAND2 pull-down: two series halves, each an A-B series pair (VGND-B-A-NM, NM-A-B-Y), feedback
  MNF VPWR->NM; pull-up: two parallel halves, each A||B (VPWR->PM, PM->Y), feedback MPF PM->VGND.
  NOR2 is its dual (four series pfets in two halves, two A||B nfet halves). Every input is in
  both halves of both networks, so a sweep of any one input (the other at its non-controlling
  value) meets the same feedback fight as the inverter: every input has hysteresis. 10 devices.

racmp__stxor2_1: a Schmitt inverter on each input (AN = ~A, BN = ~B, both with hysteresis) into
  the static 10-transistor XOR2 of racmp__xor2_1 (NOR2 + AOI21), fed with AN, BN:
  X = AN ^ BN = A ^ B. 22 devices.
racmp__stor4_1: two Schmitt NOR2s (the stnor2 structure: NAB = ~(A | B), NCD = ~(C | D)) into a
  static NAND2: X = ~(NAB & NCD) = A | B | C | D. 24 devices. Chosen over a Schmitt NOR4 (two
  halves of four series pfets each, feedback into the middle, and an inverter: 20 devices)
  because (1) its pull-up path is four series pfets instead of eight and (2) the one-row placement
  of the NOR4 form needs a separate met1 track for each of B, C, D (their two gates sit 3, 5 and
  7 columns apart in the mirrored stack) and the channel router runs out of its five tracks.
  A Schmitt stage with hysteresis on the n side only (the p stack without feedback) was also
  simulated and rejected: its window at 0.5 V is 2.7-3.5 % of VDD, because at 0.5 V the lvt
  pfets are the strong side and the p feedback gives most of the window.

  Why not the shorter "logic stage + Schmitt inverter" (XNOR2 + stinv, NOR4 + stinv): a Schmitt
  stage behind a logic stage only sees that stage's output, which swings through the stinv's
  whole window while the cell input moves by window / gain. Simulated (schematic, tt, lvt
  L=0.35 inverter 0.60/0.94 followed by the stinv of this module): the input-referred window is
  17 mV at 1.8 V (0.9 % of VDD) and 11 mV at 0.5 V (2.2 %), against 330 mV (18 %) and 103 mV
  (21 %) for the stinv itself. That is below the 5 % of VDD the hysteresis check requires, so
  the Schmitt action is put at the inputs (stxor2, stor4). The output stage (XOR2, NAND2) is an
  ordinary static CMOS stage whose every path to a rail is driven by full-swing gates:
  rail-to-rail at 0.5 V.

Layout: the feedback nfet's drain is VPWR in the n row (and the feedback pfet's VGND in the p
row); the router joins such a rail contact like a signal when its lane to the rail is taken
(route.py). stxor2 and stor4 are placed in stages (CellSpec.stages: input Schmitt stages and the
logic stage side by side), table order within a stage chosen from the orders that route
(stinv: 16 of the 36 row orders route; stnor2/stnand2: the narrowest of an exhaustive search).
"""
from . import CellSpec

# placement stages (place.py): each group is placed on its own, left to right, so the nets of a
# stage stay within its columns (the router cannot join these 22/24-device cells placed as one row)
XOR_STAGES = (("MNAF", "MNA2", "MNA1", "MPA2", "MPAF", "MPA1"),
              ("MNC", "MNA", "MNB", "MNNA", "MNNB", "MPC", "MPA", "MPNB", "MPNA", "MPB"),
              ("MNBF", "MNB2", "MNB1", "MPB2", "MPBF", "MPB1"))
OR4_STAGES = (("MNA1", "MNB1", "MNB2", "MNA2", "MNF1", "MPF1", "MPA1", "MPB1", "MPB2", "MPA2"),
              ("MNO1", "MNO2", "MPO1", "MPO2"),
              ("MNC1", "MND1", "MND2", "MNC2", "MNF2", "MPF2", "MPC1", "MPD1", "MPD2", "MPC2"))

SPECS = [
    CellSpec("racmp__stinv_1", "logic", ("A",), ("Y",), {"Y": "~A"}),
    CellSpec("racmp__stnand2_1", "logic", ("A", "B"), ("Y",), {"Y": "~(A & B)"}),
    CellSpec("racmp__stnor2_1", "logic", ("A", "B"), ("Y",), {"Y": "~(A | B)"}),
    CellSpec("racmp__stxor2_1", "logic", ("A", "B"), ("X",), {"X": "A ^ B"}, stages=XOR_STAGES),
    CellSpec("racmp__stor4_1", "logic", ("A", "B", "C", "D"), ("X",), {"X": "A | B | C | D"},
             stages=OR4_STAGES),
]
