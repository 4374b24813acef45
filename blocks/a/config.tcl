# block (a) parameters for blocks/flow.tcl (um)
set die_area  {0 0 36.8 35.36}
set core_area {2.76 2.72 34.04 32.64}
set density 0.55
set pdn_pitch 13.8
set pdn_offset 5.0
