// racmp__dor4fb_1: behavioural model written by racmp.views from the cell registry.
`timescale 1ns / 1ps
`default_nettype none

module racmp__dor4fb_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    Z, A, B, C, D, DC, RESET_B
);
    output Z;
    input  A;
    input  B;
    input  C;
    input  D;
    input  DC;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    // Behavioural model: RESET_B low precharges N (Z = 0); while RESET_B is high and DC is
    // high, any input high discharges N (Z = 1) and Z stays 1 until the next reset; otherwise
    // Z holds (the keeper). Reset and evaluation at once with an input high is a fight: x.
    reg z_q;
    always @(RESET_B or DC or A or B or C or D)
        if (RESET_B === 1'b0) z_q = (DC & (A | B | C | D)) ? 1'bx : 1'b0;
        else if (DC & (A | B | C | D)) z_q = 1'b1;
    assign Z = z_q;
endmodule
`default_nettype wire
