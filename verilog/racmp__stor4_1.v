// racmp__stor4_1: behavioural model written by racmp.views from the cell registry.
`timescale 1ns / 1ps
`default_nettype none

module racmp__stor4_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    X, A, B, C, D
);
    output X;
    input  A;
    input  B;
    input  C;
    input  D;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    assign X = A | B | C | D;
endmodule
`default_nettype wire
