# racmp_cmp16_b: pseudo-dynamic comparator. CLK starts each comparison (the pulse generator makes
# RESET_B and DC from it); A and B change at the CLK edge, COMP is read one period later.
# racmp_period (ns) is set by racmp.blocks per supply.
if {![info exists racmp_period]} { set racmp_period 10.0 }
create_clock -name clk -period $racmp_period [get_ports CLK]
set_input_delay 0 -clock clk [get_ports {A[*] B[*]}]
set_output_delay 0 -clock clk [get_ports COMP]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports COMP]
