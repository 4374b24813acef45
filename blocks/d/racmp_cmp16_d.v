// racmp_cmp16_d: written by racmp.blocks (python -m racmp.blocks netlists); do not edit.
// (d) Schmitt trigger: 16 racmp__stxor2_1 -> four racmp__stor4_1 (one per 4-bit
// slice) -> two racmp__stnor2_1 -> racmp__stnand2_1 (= OR of the slices) ->
// racmp__stinv_1 -> racmp__stinv_1 drives COMP.
`default_nettype none
module racmp_cmp16_d (A, B, COMP);
  input [15:0] A;
  input [15:0] B;
  output COMP;
  wire [15:0] d;
  wire [3:0] s;
  wire [1:0] nr;
  wire c;
  wire cb;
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
  racmp__stnor2_1 r0 (.A(s[0]), .B(s[1]), .Y(nr[0]));
  racmp__stnor2_1 r1 (.A(s[2]), .B(s[3]), .Y(nr[1]));
  racmp__stnand2_1 na (.A(nr[0]), .B(nr[1]), .Y(c));
  racmp__stinv_1 i0 (.A(c), .Y(cb));
  racmp__stinv_1 i1 (.A(cb), .Y(COMP));
endmodule
`default_nettype wire
