// racmp__stnand2_1: behavioural model written by racmp.views from the cell registry.
`timescale 1ns / 1ps
`default_nettype none

module racmp__stnand2_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    Y, A, B
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    assign Y = ~(A & B);
endmodule
`default_nettype wire
