* racmp__stinv_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__stinv_1 A VGND VNB VPB VPWR Y
XMNF VPWR Y NM VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN2 Y A NM VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN1 NM A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP2 Y A PM VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPF VGND Y PM VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP1 PM A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
