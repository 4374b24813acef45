# racmp_cmp16_d with racmp__ss_025C_1v80.lib: written by racmp.blocks (python -m racmp.blocks sdc)
# from spec/limits.toml [blocks.timing]; do not edit (tests/cases/test_block_timing.py compares).
# derate: none; RC corner: max (rules.openrcx.sky130A.max.calibre), read by blocks/sta.tcl.
# static comparator, constrained through a virtual clock: A, B change at the clock
# edge, COMP is captured one period later.
create_clock -name vclk -period 10.0
set_input_delay 0 -clock vclk [get_ports {A[*] B[*]}]
set_output_delay 0 -clock vclk [get_ports COMP]
set_input_transition 0.1 [get_ports {A[*] B[*]}]
set_load 0.005 [get_ports COMP]
