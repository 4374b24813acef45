// racmp_cmp4_c: pseudo-dynamic 4-bit difference comparator, reference model kept in this file (written apart from the cell netlists and layout, not generated from them).
// Structure: four racmp__xor2 feeding one racmp__dor4wk (two-inverter weak keeper),
// whose DC and RESET_B come from one racmp__pgen_<DRIVE> driven by CLK.  The model instances
// the pulse generator's model (verilog/racmp__pgen_<DRIVE>.v, compiled with this file), so its
// reset pulse and detection window are the pulse generator's: the Liberty arcs of the corner
// selected with `define RACMP_CORNER_<corner> (see that file); this file has no delay of its own.
//
// Behaviour modelled (per compare cycle, started by a rising CLK edge), as racmp__pgen makes it:
//   reset      : RESET_B is low (from T_RB_FALL to T_RB_RISE after the rising CLK edge); node N
//                is precharged and COMP = 0.
//   evaluation : then DC is high (T_DC_RISE to T_DC_FALL, the detection window, whatever CLK
//                does).  If A != B at any time in the window, N discharges and COMP goes to 1.
//   hold       : after the window COMP keeps its value (1 stays 1, 0 stays 0) whatever A and
//                B do, until the reset of the next cycle.
// The electrical bench (racmp.char.comparator) measures the real reset pulse and window on the
// pulse generator's RESET_B and DC waveforms; it runs this model on a time base of its own
// (defparam of the pulse generator's delays) and compares COMP phase by phase.
`timescale 1ns/1ps
module racmp_cmp4_c (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, B, CLK, COMP
);
  parameter DRIVE = 1;             // racmp__pgen_1 or racmp__pgen_2
  input  [3:0] A;
  input  [3:0] B;
  input        CLK;
  output       COMP;
`ifdef USE_POWER_PINS
  inout VPWR; inout VGND; inout VPB; inout VNB;
`endif
  wire [3:0] C = A ^ B;            // xor2 outputs
  wire reset_b, dc;                // the pulse generator's outputs
  generate
    if (DRIVE == 2) begin : g
      racmp__pgen_2 pg (
`ifdef USE_POWER_PINS
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
`endif
        .CLK(CLK), .DC(dc), .RESET_B(reset_b));
    end else begin : g
      racmp__pgen_1 pg (
`ifdef USE_POWER_PINS
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
`endif
        .CLK(CLK), .DC(dc), .RESET_B(reset_b));
    end
  endgenerate
  reg n = 1'b1;                    // dynamic node N: 1 = precharged
  always @(*) begin
    if (reset_b === 1'b0) n = 1'b1;
    else if (dc === 1'b1 && (|C)) n = 1'b0;
  end
  assign COMP = ~n;
endmodule
