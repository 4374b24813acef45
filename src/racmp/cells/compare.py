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


def pgen_body(t_reset, t_window):
    return (
        "// Behavioural model: RESET_B = ~(CLK & ~clk_r), DC = clk_r & ~clk_w, where clk_r and",
        "// clk_w are CLK delayed (transport) by the two inverter chains. Delays in ns, extracted",
        "// netlist at tt, 1.8 V, 27 C (at 0.5 V they are about 100x longer: see the report).",
        f"parameter real T_RESET = {t_reset};",
        f"parameter real T_WINDOW = {t_window};",
        "reg clk_r, clk_w;",
        "always @(CLK) clk_r <= #(T_RESET) CLK;",
        "always @(clk_r) clk_w <= #(T_WINDOW) clk_r;",
        "assign RESET_B = ~(CLK & ~clk_r);",
        "assign DC = clk_r & ~clk_w;",
    )


# (T_RESET, T_WINDOW) in ns per drive, measured at VDD/2 on the extracted (C) netlists, tt, 1.8 V,
# loaded by one DOR4 (the comparator bench, reports/comparators.md: drive 1 window 1.76-1.83 ns
# since its MN5/MP7 are L 2.8). At 0.5 V: tt 95-107/118-135 (drive 1), 124-145/85-117 (drive 2);
# ss 394-450/417-482 and 517-613/329-454.
PGEN_TIMES = {1: (1.47, 1.79), 2: (1.82, 1.46)}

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
                 body=pgen_body(*PGEN_TIMES[drive])),
    ]
