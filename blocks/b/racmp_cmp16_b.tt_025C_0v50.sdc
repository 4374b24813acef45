# racmp_cmp16_b with racmp__tt_025C_0v50.lib: written by racmp.blocks (python -m racmp.blocks sdc)
# from spec/limits.toml [blocks.timing]; do not edit (tests/cases/test_block_timing.py compares).
# derate: none; RC corner: nom (rules.openrcx.sky130A.nom.calibre), read by blocks/sta.tcl.
# pseudo-dynamic comparator: CLK starts each comparison (the pulse generator makes
# RESET_B and DC from it); A and B change at the CLK edge, COMP is read one period later.
create_clock -name clk -period 1000.0 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports {A[*] B[*]}]
set_output_delay 0 -clock clk [get_ports COMP]
set_input_transition 0.75 [all_inputs]
set_load 0.005 [get_ports COMP]
