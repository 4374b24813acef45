* racmp__tiehi_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__tiehi_2 VGND VNB VPB VPWR HI
XMN LOB HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMP_0 HI LOB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMP_1 HI LOB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
.ends
