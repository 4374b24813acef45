# racmp_cmp16_c with racmp__ss_025C_1v80.lib: written by racmp.blocks (python -m racmp.blocks sdc)
# from spec/limits.toml [blocks.timing]; do not edit (tests/cases/test_block_timing.py compares).
# derate: none; RC corner: max (rules.openrcx.sky130A.max.calibre), read by blocks/sta.tcl.
# pseudo-dynamic comparator: CLK starts each comparison (the pulse generator makes
# RESET_B and DC from it); A and B change at the CLK edge, COMP is read one period later.
create_clock -name clk -period 10.0 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports {A[*] B[*]}]
set_output_delay 0 -clock clk [get_ports COMP]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports COMP]
