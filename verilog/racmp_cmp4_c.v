// racmp_cmp4_c: pseudo-dynamic 4-bit difference comparator, hand-written reference model.
// Structure: four racmp__xor2 feeding one racmp__dor4wk (two-inverter weak keeper),
// whose DC and RESET_B come from one racmp__pgen driven by CLK.
//
// Behaviour modelled (per compare cycle, started by a rising CLK edge), as racmp__pgen makes it:
//   reset      : RESET_B is low for TRST after the rising CLK edge; node N is precharged and
//                COMP = 0.
//   evaluation : then DC is high for TWIN (the detection window, whatever CLK does).  If
//                A != B at any time in the window, N discharges and COMP goes to 1.
//   hold       : after the window COMP keeps its value (1 stays 1, 0 stays 0) whatever A and
//                B do, until the reset of the next cycle.
// TRST and TWIN are placeholders in time units: the electrical bench takes the real reset
// pulse and window from the pulse generator's RESET_B and DC waveforms.
`timescale 1ns/1ps
module racmp_cmp4_c (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, B, CLK, COMP
);
  parameter TRST = 1;
  parameter TWIN = 60;
  input  [3:0] A;
  input  [3:0] B;
  input        CLK;
  output       COMP;
`ifdef USE_POWER_PINS
  inout VPWR; inout VGND; inout VPB; inout VNB;
`endif
  wire [3:0] C = A ^ B;            // xor2 outputs
  reg reset = 1'b0;                // active-high view of the reset pulse (RESET_B = ~reset)
  reg dc = 1'b0;                   // detection window
  reg n = 1'b1;                    // dynamic node N: 1 = precharged
  always @(posedge CLK) begin
    reset = 1'b1;
    #(TRST) reset = 1'b0;
    dc = 1'b1;
    #(TWIN) dc = 1'b0;
  end
  always @(*) begin
    if (reset) n = 1'b1;
    else if (dc && (|C)) n = 1'b0;
  end
  assign COMP = ~n;
endmodule
