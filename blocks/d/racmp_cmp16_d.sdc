# racmp_cmp16_d: static comparator, constrained through a virtual clock: A, B change at the clock
# edge, COMP is captured one period later. racmp_period (ns) is set by racmp.blocks per supply.
if {![info exists racmp_period]} { set racmp_period 10.0 }
create_clock -name vclk -period $racmp_period
set_input_delay 0 -clock vclk [get_ports {A[*] B[*]}]
set_output_delay 0 -clock vclk [get_ports COMP]
set_input_transition 0.1 [get_ports {A[*] B[*]}]
set_load 0.005 [get_ports COMP]
