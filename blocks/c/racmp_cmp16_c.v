// racmp_cmp16_c: written by racmp.blocks (python -m racmp.blocks netlists); do not edit.
// (c) pseudo-dynamic, two-inverter weak keeper: CLK -> racmp__inv_1 -> racmp__inv_2 ->
// racmp__pgen_1 (DC, RESET_B to all five DOR4s); 16 racmp__xor2_1 -> four racmp__dor4wk_1
// -> racmp__dor4wk_2 drives COMP (domino).
// Spare cell (input held by a tie cell): racmp__inv_1 on racmp__tiehi_1.
`default_nettype none
module racmp_cmp16_c (A, B, CLK, COMP);
  input [15:0] A;
  input [15:0] B;
  input CLK;
  output COMP;
  wire clk0;
  wire clk1;
  wire dc;
  wire rstb;
  wire [15:0] d;
  wire [3:0] z;
  wire tie0;
  wire spare0;
  racmp__inv_1 cb0 (.A(CLK), .Y(clk0));
  racmp__inv_2 cb1 (.A(clk0), .Y(clk1));
  racmp__pgen_1 pg (.CLK(clk1), .DC(dc), .RESET_B(rstb));
  racmp__xor2_1 x0 (.A(A[0]), .B(B[0]), .X(d[0]));
  racmp__xor2_1 x1 (.A(A[1]), .B(B[1]), .X(d[1]));
  racmp__xor2_1 x2 (.A(A[2]), .B(B[2]), .X(d[2]));
  racmp__xor2_1 x3 (.A(A[3]), .B(B[3]), .X(d[3]));
  racmp__xor2_1 x4 (.A(A[4]), .B(B[4]), .X(d[4]));
  racmp__xor2_1 x5 (.A(A[5]), .B(B[5]), .X(d[5]));
  racmp__xor2_1 x6 (.A(A[6]), .B(B[6]), .X(d[6]));
  racmp__xor2_1 x7 (.A(A[7]), .B(B[7]), .X(d[7]));
  racmp__xor2_1 x8 (.A(A[8]), .B(B[8]), .X(d[8]));
  racmp__xor2_1 x9 (.A(A[9]), .B(B[9]), .X(d[9]));
  racmp__xor2_1 x10 (.A(A[10]), .B(B[10]), .X(d[10]));
  racmp__xor2_1 x11 (.A(A[11]), .B(B[11]), .X(d[11]));
  racmp__xor2_1 x12 (.A(A[12]), .B(B[12]), .X(d[12]));
  racmp__xor2_1 x13 (.A(A[13]), .B(B[13]), .X(d[13]));
  racmp__xor2_1 x14 (.A(A[14]), .B(B[14]), .X(d[14]));
  racmp__xor2_1 x15 (.A(A[15]), .B(B[15]), .X(d[15]));
  racmp__dor4wk_1 n0 (.A(d[0]), .B(d[1]), .C(d[2]), .D(d[3]), .DC(dc), .RESET_B(rstb), .Z(z[0]));
  racmp__dor4wk_1 n1 (.A(d[4]), .B(d[5]), .C(d[6]), .D(d[7]), .DC(dc), .RESET_B(rstb), .Z(z[1]));
  racmp__dor4wk_1 n2 (.A(d[8]), .B(d[9]), .C(d[10]), .D(d[11]), .DC(dc), .RESET_B(rstb), .Z(z[2]));
  racmp__dor4wk_1 n3 (.A(d[12]), .B(d[13]), .C(d[14]), .D(d[15]), .DC(dc), .RESET_B(rstb), .Z(z[3]));
  racmp__dor4wk_2 nf (.A(z[0]), .B(z[1]), .C(z[2]), .D(z[3]), .DC(dc), .RESET_B(rstb), .Z(COMP));
  racmp__tiehi_1 t0 (.HI(tie0));
  racmp__inv_1 sp0 (.A(tie0), .Y(spare0));
endmodule
`default_nettype wire
