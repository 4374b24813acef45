# block (d) parameters for blocks/flow.tcl (um); larger than a..c: the Schmitt cells (stxor2 22,
# stor4 24 devices) need ~2x their area (0.82 utilization at the a..c die failed detailed placement)
set die_area  {0 0 50.6 48.96}
set core_area {2.76 2.72 47.84 46.24}
set density 0.55
set pdn_pitch 13.8
set pdn_offset 5.0
