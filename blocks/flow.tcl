# racmp block flow (issue 7): one OpenROAD run per block, driven by racmp.blocks.
# Inputs (environment): RACMP_BLOCK (a..d), RACMP_BLOCK_DIR (blocks/<t>), RACMP_OUT (build/blocks/<t>),
#   RACMP_TECH_LEF (kit tech LEF), RACMP_LEF (our LEF), RACMP_LIB (one Liberty for linking),
#   RACMP_PLATFORM ($FLOW_HOME/platforms/sky130hd: tracks are read from it, not copied),
#   RACMP_SDC (the block's SDC at the linking Liberty's corner), RACMP_THREADS,
#   RACMP_RCX (a Tcl list: RC corner, OpenRCX rule file, ...: the RC corners spec/limits.toml
#   [blocks.timing] pairs with the Liberty files; racmp.blocks sets it). One SPEF per RC corner:
#   $RACMP_OUT/<design>.<RC corner>.spef.
# Block parameters (die size, utilisation, pdn pitch) come from $RACMP_BLOCK_DIR/config.tcl.
set blk $::env(RACMP_BLOCK_DIR)
set out $::env(RACMP_OUT)
set platform $::env(RACMP_PLATFORM)
set design racmp_cmp16_$::env(RACMP_BLOCK)
if {[info exists ::env(RACMP_DESIGN)]} { set design $::env(RACMP_DESIGN) }
set signal_layers met1-met4
source $blk/config.tcl
set_thread_count $::env(RACMP_THREADS)

proc stage {name} {
    puts "RACMP_STAGE $name [clock milliseconds]"
}

stage read
read_lef $::env(RACMP_TECH_LEF)
read_lef $::env(RACMP_LEF)
read_liberty $::env(RACMP_LIB)
read_verilog $blk/$design.v
link_design $design
read_sdc $::env(RACMP_SDC)

stage floorplan
initialize_floorplan -site unithd -die_area $die_area -core_area $core_area
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92

stage tapcell
# well taps every 14 um (racmp__tap_1, as the kit's latch-up rule wants) and racmp__tap_2 at both
# ends of every row
tapcell -distance 14 -tapcell_master racmp__tap_1 -endcap_master racmp__tap_2

stage pdn
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $pdn_pitch -offset $pdn_offset
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

stage place
if {[info exists pad_sites] && $pad_sites > 0} { set_placement_padding -global -left $pad_sites -right $pad_sites }
global_placement -density $density -skip_io
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose

stage groute
set_routing_layers -signal $signal_layers
global_route -allow_congestion -verbose

write_db $out/$design.grt.odb
stage droute
detailed_route -output_drc $out/route_drc.rpt \
    -droute_end_iter 64 -verbose 0
# the router's own count of remaining violations
puts "RACMP_DRT_VIOLATIONS [detailed_route_num_drvs]"

stage fill
filler_placement {racmp__fill_2 racmp__fill_1}
global_connect
check_placement

stage extract
# each rule file holds one extraction model (DensityModel 0); extracting again replaces the
# parasitics of the one before (a max extraction after nom gives the same SPEF as on its own)
define_process_corner -ext_model_index 0 X
foreach {rc rules} $::env(RACMP_RCX) {
    extract_parasitics -ext_model_file $rules
    write_spef $out/$design.$rc.spef
    puts "RACMP_RCX $rc $rules $out/$design.$rc.spef"
}

stage write
write_def $out/$design.def
write_db $out/$design.odb
write_verilog $out/$design.v
write_verilog -remove_cells {racmp__tap_1 racmp__tap_2 racmp__fill_1 racmp__fill_2} $out/$design.sta.v
write_verilog -include_pwr_gnd -remove_cells {racmp__tap_1 racmp__tap_2 racmp__fill_1 racmp__fill_2} \
    $out/$design.pwr.v
report_design_area
set n 0
foreach inst [[ord::get_db_block] getInsts] { incr n }
puts "RACMP_INSTANCES $n"
stage done
