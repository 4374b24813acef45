// racmp_cmp4_d: Schmitt-trigger 4-bit difference comparator (d_comparator), reference model kept in this file (written apart from the cell netlists and layout, not generated from them).
// Structure: four racmp__stxor2 (local comparison, Schmitt output stage) feeding one racmp__stor4 (accumulation).
// COMP = 1 iff A != B, combinationally.
`timescale 1ns/1ps
module racmp_cmp4_d (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, B, COMP
);
  input  [3:0] A;
  input  [3:0] B;
  output       COMP;
`ifdef USE_POWER_PINS
  inout VPWR; inout VGND; inout VPB; inout VNB;
`endif
  wire [3:0] C = A ^ B;            // stxor2 outputs
  assign COMP = |C;                // stor4
endmodule
