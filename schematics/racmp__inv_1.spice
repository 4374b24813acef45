* racmp__inv_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
