// racmp__pgen_1: behavioural model written by racmp.views from the cell registry.
`timescale 1ns / 1ps
`default_nettype none

module racmp__pgen_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    DC, RESET_B, CLK
);
    output DC;
    output RESET_B;
    input  CLK;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    // Behavioural model: RESET_B = ~(CLK & ~clk_r), DC = clk_r & ~clk_w, where clk_r and
    // clk_w are CLK delayed (transport) by the two inverter chains. Delays in ns, extracted
    // netlist at tt, 1.8 V, 27 C (at 0.5 V they are about 100x longer: see the report).
    parameter real T_RESET = 1.47;
    parameter real T_WINDOW = 1.79;
    reg clk_r, clk_w;
    always @(CLK) clk_r <= #(T_RESET) CLK;
    always @(clk_r) clk_w <= #(T_WINDOW) clk_r;
    assign RESET_B = ~(CLK & ~clk_r);
    assign DC = clk_r & ~clk_w;
endmodule
`default_nettype wire
