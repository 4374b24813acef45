# racmp block timing (issue 7): OpenSTA on the routed netlist with the OpenRCX parasitics, one
# Liberty file per run. Environment: RACMP_LIB, RACMP_NETLIST (routed, no tap/fill), RACMP_DESIGN,
# RACMP_SDC (the block's SDC for this Liberty file), RACMP_SPEF (the SPEF of the RC corner
# spec/limits.toml [blocks.timing] pairs with it), RACMP_APPLIED (where write_sdc puts the set-up
# as applied; racmp.block_timing checks it against the spec). Nothing here sets a constraint.
# The Liberty limits (report_check_types) are judged by racmp.blocks.parse_limits.
read_liberty $::env(RACMP_LIB)
read_verilog $::env(RACMP_NETLIST)
link_design $::env(RACMP_DESIGN)
read_sdc $::env(RACMP_SDC)
set spef $::env(RACMP_SPEF)
read_spef $spef
puts "RACMP_SPEF $spef"
write_sdc -no_timestamp -digits 9 $::env(RACMP_APPLIED)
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
# the Liberty file's own limits on the routed nets (issue 44): max_transition, max_capacitance and
# max_fanout of every pin, every pin over its limit listed; racmp.blocks fails the block on any
puts "RACMP_LIMITS_BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "RACMP_LIMITS_END"
# the pin of least slack of each kind, violated or not: -violators compares a slack with 0 within
# 1e-15 in SI units, so a max_capacitance violation under 1 fF is not listed there (measured:
# 0.92 fF over left out, 1.02 fF listed); the least slack below 0 still fails the block
puts "RACMP_WORST_BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -digits 6
puts "RACMP_WORST_END"
