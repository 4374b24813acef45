// racmp_cmp16_d: written by racmp.blocks (python -m racmp.blocks netlists); do not edit.
// (d) Schmitt trigger: 16 racmp__stxor2_1 -> four racmp__stor4_1 (one per 4-bit
// slice) -> racmp__stor4_1 (OR of the slices) drives COMP.
// Spare cells: one of every other cell of the library (this block holds all of
// them), inputs held by the four tie cells, outputs left open.
`default_nettype none
module racmp_cmp16_d (A, B, COMP);
  input [15:0] A;
  input [15:0] B;
  output COMP;
  wire [15:0] d;
  wire [3:0] s;
  wire tie0;
  wire tie1;
  wire tie2;
  wire tie3;
  wire spare0_y;
  wire spare1_x;
  wire spare2_y;
  wire spare3_x;
  wire spare4_x;
  wire spare5_x;
  wire spare6_z;
  wire spare7_z;
  wire spare8_dc;
  wire spare8_reset_b;
  wire spare9_x;
  wire spare10_x;
  wire spare11_z;
  wire spare12_z;
  wire spare13_dc;
  wire spare13_reset_b;
  wire spare14_y;
  wire spare15_y;
  wire spare16_y;
  racmp__stxor2_1 x0 (.A(A[0]), .B(B[0]), .X(d[0]));
  racmp__stxor2_1 x1 (.A(A[1]), .B(B[1]), .X(d[1]));
  racmp__stxor2_1 x2 (.A(A[2]), .B(B[2]), .X(d[2]));
  racmp__stxor2_1 x3 (.A(A[3]), .B(B[3]), .X(d[3]));
  racmp__stxor2_1 x4 (.A(A[4]), .B(B[4]), .X(d[4]));
  racmp__stxor2_1 x5 (.A(A[5]), .B(B[5]), .X(d[5]));
  racmp__stxor2_1 x6 (.A(A[6]), .B(B[6]), .X(d[6]));
  racmp__stxor2_1 x7 (.A(A[7]), .B(B[7]), .X(d[7]));
  racmp__stxor2_1 x8 (.A(A[8]), .B(B[8]), .X(d[8]));
  racmp__stxor2_1 x9 (.A(A[9]), .B(B[9]), .X(d[9]));
  racmp__stxor2_1 x10 (.A(A[10]), .B(B[10]), .X(d[10]));
  racmp__stxor2_1 x11 (.A(A[11]), .B(B[11]), .X(d[11]));
  racmp__stxor2_1 x12 (.A(A[12]), .B(B[12]), .X(d[12]));
  racmp__stxor2_1 x13 (.A(A[13]), .B(B[13]), .X(d[13]));
  racmp__stxor2_1 x14 (.A(A[14]), .B(B[14]), .X(d[14]));
  racmp__stxor2_1 x15 (.A(A[15]), .B(B[15]), .X(d[15]));
  racmp__stor4_1 o0 (.A(d[0]), .B(d[1]), .C(d[2]), .D(d[3]), .X(s[0]));
  racmp__stor4_1 o1 (.A(d[4]), .B(d[5]), .C(d[6]), .D(d[7]), .X(s[1]));
  racmp__stor4_1 o2 (.A(d[8]), .B(d[9]), .C(d[10]), .D(d[11]), .X(s[2]));
  racmp__stor4_1 o3 (.A(d[12]), .B(d[13]), .C(d[14]), .D(d[15]), .X(s[3]));
  racmp__stor4_1 of (.A(s[0]), .B(s[1]), .C(s[2]), .D(s[3]), .X(COMP));
  racmp__tielo_1 t0 (.LO(tie0));
  racmp__tiehi_1 t1 (.HI(tie1));
  racmp__tielo_2 t2 (.LO(tie2));
  racmp__tiehi_2 t3 (.HI(tie3));
  racmp__inv_1 sp0 (.A(tie0), .Y(spare0_y));
  racmp__buf_1 sp1 (.A(tie1), .X(spare1_x));
  racmp__inv_2 sp2 (.A(tie2), .Y(spare2_y));
  racmp__buf_2 sp3 (.A(tie3), .X(spare3_x));
  racmp__xor2_1 sp4 (.A(tie0), .B(tie0), .X(spare4_x));
  racmp__or4_1 sp5 (.A(tie1), .B(tie1), .C(tie1), .D(tie1), .X(spare5_x));
  racmp__dor4fb_1 sp6 (.A(tie0), .B(tie0), .C(tie0), .D(tie0), .DC(tie0), .RESET_B(tie0), .Z(spare6_z));
  racmp__dor4wk_1 sp7 (.A(tie2), .B(tie2), .C(tie2), .D(tie2), .DC(tie2), .RESET_B(tie2), .Z(spare7_z));
  racmp__pgen_1 sp8 (.CLK(tie0), .DC(spare8_dc), .RESET_B(spare8_reset_b));
  racmp__xor2_2 sp9 (.A(tie1), .B(tie1), .X(spare9_x));
  racmp__or4_2 sp10 (.A(tie2), .B(tie2), .C(tie2), .D(tie2), .X(spare10_x));
  racmp__dor4fb_2 sp11 (.A(tie2), .B(tie2), .C(tie2), .D(tie2), .DC(tie2), .RESET_B(tie2), .Z(spare11_z));
  racmp__dor4wk_2 sp12 (.A(tie0), .B(tie0), .C(tie0), .D(tie0), .DC(tie0), .RESET_B(tie0), .Z(spare12_z));
  racmp__pgen_2 sp13 (.CLK(tie2), .DC(spare13_dc), .RESET_B(spare13_reset_b));
  racmp__stinv_1 sp14 (.A(tie2), .Y(spare14_y));
  racmp__stnand2_1 sp15 (.A(tie3), .B(tie3), .Y(spare15_y));
  racmp__stnor2_1 sp16 (.A(tie0), .B(tie0), .Y(spare16_y));
endmodule
`default_nettype wire
