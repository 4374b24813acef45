// racmp_cmp4_a: static 4-bit difference comparator (d_comparator), reference model kept in this file (written apart from the cell netlists and layout, not generated from them).
// Structure: four racmp__xor2 (local comparison) feeding one racmp__or4 (accumulation).
// COMP = 1 iff A != B, combinationally.
`timescale 1ns/1ps
module racmp_cmp4_a (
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
  wire [3:0] C = A ^ B;            // xor2 outputs
  assign COMP = |C;                // or4
endmodule
