* racmp__dor4fb_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__dor4fb_2 A B C D DC RESET_B VGND VNB VPB VPWR Z
XMN_0 Z N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN_1 Z N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XT2 F DC VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XT4 N A F VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XT5 N B F VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XT6 N C F VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XT7 N D F VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XT3 F DC VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP_0 Z N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.75
XMP_1 Z N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.75
XT1 N RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.75
XT8 N Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
.ends
