# racmp block timing (issue 7): OpenSTA on the routed netlist with the OpenRCX parasitics, one
# Liberty file per run. Environment: RACMP_LIB, RACMP_NETLIST (routed, no tap/fill), RACMP_DESIGN,
# RACMP_SDC, RACMP_SPEF, RACMP_PERIOD (ns, read by the SDC as racmp_period).
set racmp_period $::env(RACMP_PERIOD)
read_liberty $::env(RACMP_LIB)
read_verilog $::env(RACMP_NETLIST)
link_design $::env(RACMP_DESIGN)
read_sdc $::env(RACMP_SDC)
read_spef $::env(RACMP_SPEF)
puts "RACMP_MAX_BEGIN"
report_checks -path_delay max -digits 3 -fields {slew cap input_pins}
puts "RACMP_MAX_END"
puts "RACMP_MIN_BEGIN"
report_checks -path_delay min -digits 3
puts "RACMP_MIN_END"
puts "RACMP_WNS [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "RACMP_UNCONSTRAINED_BEGIN"
report_checks -unconstrained -path_delay max -digits 3
puts "RACMP_UNCONSTRAINED_END"
