* racmp__buf_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__buf_2 A VGND VNB VPB VPWR X
XMN0 XB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP0 XB A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMN1_0 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN1_1 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP1_0 X XB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMP1_1 X XB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
