"""Comparator cells (issue 3): XOR2, OR4, the dynamic OR4 with two keepers, the pulse generator.

Topologies (sizes and the reason for each are in sizing/devices.csv):

racmp__xor2_*: static complementary XOR2 of 10 transistors, X = ~(A&B | NR) with NR = ~(A|B):
  a NOR2 feeding an AOI21. Chosen over a transmission-gate or pass-transistor XOR because every
  path from X to a rail goes through at most two series transistors driven by full-swing gates:
  the output is restored to the rails at any supply (no threshold drop, no pass device whose
  source follows its input), which matters at 0.5 V where an lvt nfet passes a high level only to
  about VDD - Vt. It needs no inverted inputs (10 devices instead of the 12 of the AOI22 form).

racmp__or4_*: NOR4 (four parallel nfets, four series pfets) and an output inverter.

racmp__dor4fb_*: the 9-transistor dynamic OR4 of the source paper (figure 4: T1..T7 and the output
  inverter) plus T8, the feedback
  keeper of its figure 5b. T1 (pfet, gate RESET_B) precharges N while RESET_B is low; T2 and T3
  (nfets, gate DC) are the foot, both between the foot node F and VGND, one at each end of the
  input chain (A, B, C, D = the paper's C1..C4, nfets from N to F); MN/MP invert N to Z; T8, a
  weak pfet_01v8_hvt with gate Z, holds N high while Z is low.
racmp__dor4wk_*: the same with the two-inverter weak keeper of figure 5a: KN1/KP1 invert N to K,
  KN2 (long nfet) and KP2 (weak pfet_01v8_hvt) drive K back onto N. Unlike T8 it also holds a
  discharged N low (T8 only holds N high: after a detection the fb cell's N floats low, and the
  precharge pfet's off-current lifts it within ~0.2 us at ff 125 C, 0.5 V).

racmp__pgen_*: detection-clock and reset pulse generator. On each rising CLK edge RESET_B goes low
  for T_RESET: CLK -> CLKB -> CLKD -> RD (three inverters, the CLK-rising edges through long
  MN1/MP2) and RESET_B = NAND(CLK, RD). Then DC is high for T_WINDOW: RD -> W1 -> W2 -> WD (three
  inverters, the RD-falling edges through long MN5/MP7) and DC = NOR(RD, WD), i.e. CLK delayed
  by T_RESET and not yet delayed by T_RESET + T_WINDOW. Both widths are set by channel lengths in
  the sizing table (both chains are n-limited at 0.5 V, like the DOR4 pulldown, so the window
  tracks the DOR4's evaluation delay from 1.8 V to 0.5 V). RESET_B and DC rise on the same RD
  edge; RESET_B through one pfet, DC through two smaller ones in series, so the precharge has
  ended when the foot opens (RESET_B leads DC at every corner checked, see the report). CLK must
  stay high for T_RESET + T_WINDOW; a shorter high phase ends the window early.
  Its Verilog model (verilog/racmp__pgen_<d>.v) carries no typed delay: racmp.views writes, per
  Liberty file of lib/, the four arcs CLK rise -> RESET_B fall / rise and -> DC rise / fall at
  the table centre (T_RB_FALL, T_RB_RISE, T_DC_RISE, T_DC_FALL; reset = T_RB_RISE - T_RB_FALL,
  window = T_DC_FALL - T_DC_RISE), selected by `define RACMP_CORNER_<corner>.
"""
from . import CellSpec

DOR4_BODY = (
    "// Behavioural model: RESET_B low precharges N (Z = 0); while RESET_B is high and DC is",
    "// high, any input high discharges N (Z = 1) and Z stays 1 until the next reset; otherwise",
    "// Z holds (the keeper). Reset and evaluation at once with an input high is a fight: x.",
    "reg z_q;",
    "always @(RESET_B or DC or A or B or C or D)",
    "    if (RESET_B === 1'b0) z_q = (DC & (A | B | C | D)) ? 1'bx : 1'b0;",
    "    else if (DC & (A | B | C | D)) z_q = 1'b1;",
    "assign Z = z_q;",
)


# The pulse generator's model delays: one parameter per Liberty arc, all related to the rising
# CLK edge (racmp.char.dynamic measures cell_rise and cell_fall of both outputs from it).  The
# values are not typed here: racmp.views reads them from lib/*.lib, one set per corner.
# (parameter, related pin, output pin, Liberty table, what the edge is)
PGEN_DELAYS = (
    ("T_RB_FALL", "CLK", "RESET_B", "cell_fall", "the reset pulse starts"),
    ("T_RB_RISE", "CLK", "RESET_B", "cell_rise", "the reset pulse ends"),
    ("T_DC_RISE", "CLK", "DC", "cell_rise", "the detection window opens"),
    ("T_DC_FALL", "CLK", "DC", "cell_fall", "the detection window closes"),
)

PGEN_BODY = (
    "// Behavioural model: each output edge is CLK delayed (transport) by one of the parameters",
    "// above: RESET_B = ~(clk_rbf & ~clk_rbr), DC = clk_dcr & ~clk_dcf.  On a rising CLK edge",
    "// RESET_B falls at T_RB_FALL and rises at T_RB_RISE, DC rises at T_DC_RISE and falls at",
    "// T_DC_FALL; the falling CLK edge makes no output edge when CLK has been high for",
    "// T_DC_FALL (as in the cell).  A shorter high phase ends the reset T_RB_FALL and the window",
    "// T_DC_RISE after CLK falls (the cell passes falling CLK edges faster: no Liberty arc",
    "// gives that delay, the model does not claim it).  Reset pulse (RESET_B low) =",
    "// T_RB_RISE - T_RB_FALL; detection window (DC high) = T_DC_FALL - T_DC_RISE.",
    "reg clk_rbf, clk_rbr, clk_dcr, clk_dcf;",
    "always @(CLK) clk_rbf <= #(T_RB_FALL) CLK;",
    "always @(CLK) clk_rbr <= #(T_RB_RISE) CLK;",
    "always @(CLK) clk_dcr <= #(T_DC_RISE) CLK;",
    "always @(CLK) clk_dcf <= #(T_DC_FALL) CLK;",
    "assign RESET_B = ~(clk_rbf & ~clk_rbr);",
    "assign DC = clk_dcr & ~clk_dcf;",
)


SPECS = []
for drive in (1, 2):
    SPECS += [
        CellSpec(f"racmp__xor2_{drive}", "logic", ("A", "B"), ("X",), {"X": "A ^ B"}),
        CellSpec(f"racmp__or4_{drive}", "logic", ("A", "B", "C", "D"), ("X",), {"X": "A | B | C | D"}),
        CellSpec(f"racmp__dor4fb_{drive}", "dynamic", ("A", "B", "C", "D", "DC", "RESET_B"), ("Z",),
                 body=DOR4_BODY),
        CellSpec(f"racmp__dor4wk_{drive}", "dynamic", ("A", "B", "C", "D", "DC", "RESET_B"), ("Z",),
                 body=DOR4_BODY),
        CellSpec(f"racmp__pgen_{drive}", "dynamic", ("CLK",), ("DC", "RESET_B"),
                 body=PGEN_BODY, delays=PGEN_DELAYS),
    ]
