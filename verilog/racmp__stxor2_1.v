// racmp__stxor2_1: behavioural model written by racmp.views from the cell registry.
`timescale 1ns / 1ps
`default_nettype none

module racmp__stxor2_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    X, A, B
);
    output X;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    assign X = A ^ B;
endmodule
`default_nettype wire
