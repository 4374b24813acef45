* racmp__tielo_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__tielo_2 VGND VNB VPB VPWR LO
XMN_0 LO HIB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN_1 LO HIB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMP HIB LO VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
.ends
