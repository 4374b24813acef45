// racmp__pgen_1: behavioural model written by racmp.views from the cell registry and lib/racmp__*.lib.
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
    // Delays (ns), each one Liberty arc of this cell (all related to the rising CLK edge),
    // its value at the table centre: grid index 3 of index_1 (input slew) and 3 of index_2
    // (output load), stated per corner.  Written by racmp.views
    // (`make verilog`) from lib/racmp__<corner>.lib; `define RACMP_CORNER_<corner> selects
    // a corner (at most one); with none the model is tt_025C_1v80.  Corners:
    //   ss_025C_0v50, ss_025C_1v80, tt_025C_0v50, tt_025C_1v80.
    //   T_RB_FALL  CLK rise -> RESET_B fall (RESET_B cell_fall): the reset pulse starts
    //   T_RB_RISE  CLK rise -> RESET_B rise (RESET_B cell_rise): the reset pulse ends
    //   T_DC_RISE  CLK rise -> DC rise (DC cell_rise): the detection window opens
    //   T_DC_FALL  CLK rise -> DC fall (DC cell_fall): the detection window closes
    // The model's output edges come these delays after the rising CLK edge (to the 1 ps of its
    // `timescale).  A Liberty file is one point of the table: for another load or slew override
    // the parameters per instance, or use the Liberty (STA) for timing.
`ifdef RACMP_CORNER_ss_025C_0v50
    // lib/racmp__ss_025C_0v50.lib: input slew 20 ns, load 0.005 pF (DC, RESET_B)
    parameter real T_RB_FALL = 58.0134;
    parameter real T_RB_RISE = 451.634;
    parameter real T_DC_RISE = 473.707;
    parameter real T_DC_FALL = 902.507;
`elsif RACMP_CORNER_ss_025C_1v80
    // lib/racmp__ss_025C_1v80.lib: input slew 0.15 ns, load 0.005 pF (DC, RESET_B)
    parameter real T_RB_FALL = 0.140414;
    parameter real T_RB_RISE = 1.95161;
    parameter real T_DC_RISE = 2.1504;
    parameter real T_DC_FALL = 4.29647;
`elsif RACMP_CORNER_tt_025C_0v50
    // lib/racmp__tt_025C_0v50.lib: input slew 7.5 ns, load 0.005 pF (DC, RESET_B)
    parameter real T_RB_FALL = 23.211;
    parameter real T_RB_RISE = 114.436;
    parameter real T_DC_RISE = 118.569;
    parameter real T_DC_FALL = 242.092;
`elsif RACMP_CORNER_tt_025C_1v80
    // lib/racmp__tt_025C_1v80.lib: input slew 0.125 ns, load 0.005 pF (DC, RESET_B)
    parameter real T_RB_FALL = 0.116749;
    parameter real T_RB_RISE = 1.54445;
    parameter real T_DC_RISE = 1.68579;
    parameter real T_DC_FALL = 3.40829;
`else
    // no RACMP_CORNER_* defined: tt_025C_1v80
    // lib/racmp__tt_025C_1v80.lib: input slew 0.125 ns, load 0.005 pF (DC, RESET_B)
    parameter real T_RB_FALL = 0.116749;
    parameter real T_RB_RISE = 1.54445;
    parameter real T_DC_RISE = 1.68579;
    parameter real T_DC_FALL = 3.40829;
`endif
    localparam integer N_CORNERS = 0
`ifdef RACMP_CORNER_ss_025C_0v50
        + 1
`endif
`ifdef RACMP_CORNER_ss_025C_1v80
        + 1
`endif
`ifdef RACMP_CORNER_tt_025C_0v50
        + 1
`endif
`ifdef RACMP_CORNER_tt_025C_1v80
        + 1
`endif
        ;
    initial if (N_CORNERS > 1) begin
        $display("racmp__pgen_1: %0d RACMP_CORNER_* macros defined; define at most one", N_CORNERS);
        $finish;
    end
    // Behavioural model: each output edge is CLK delayed (transport) by one of the parameters
    // above: RESET_B = ~(clk_rbf & ~clk_rbr), DC = clk_dcr & ~clk_dcf.  On a rising CLK edge
    // RESET_B falls at T_RB_FALL and rises at T_RB_RISE, DC rises at T_DC_RISE and falls at
    // T_DC_FALL; the falling CLK edge makes no output edge when CLK has been high for
    // T_DC_FALL (as in the cell).  A shorter high phase ends the reset T_RB_FALL and the window
    // T_DC_RISE after CLK falls (the cell passes falling CLK edges faster: no Liberty arc
    // gives that delay, the model does not claim it).  Reset pulse (RESET_B low) =
    // T_RB_RISE - T_RB_FALL; detection window (DC high) = T_DC_FALL - T_DC_RISE.
    reg clk_rbf, clk_rbr, clk_dcr, clk_dcf;
    always @(CLK) clk_rbf <= #(T_RB_FALL) CLK;
    always @(CLK) clk_rbr <= #(T_RB_RISE) CLK;
    always @(CLK) clk_dcr <= #(T_DC_RISE) CLK;
    always @(CLK) clk_dcf <= #(T_DC_FALL) CLK;
    assign RESET_B = ~(clk_rbf & ~clk_rbr);
    assign DC = clk_dcr & ~clk_dcf;
endmodule
`default_nettype wire
