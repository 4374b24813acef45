# block (c) parameters for blocks/flow.tcl (um)
set die_area  {0 0 41.4 40.8}
set core_area {2.76 2.72 38.64 38.08}
set density 0.55
set pdn_pitch 13.8
set pdn_offset 5.0
