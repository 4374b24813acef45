* racmp__stnor2_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__stnor2_1 A B VGND VNB VPB VPWR Y
XMNA1 NM A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB1 VGND B NM VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB2 Y B NM VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA2 NM A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNF NM Y VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPF VGND Y PM VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPA1 PM A P1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB2 P2 B Y VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA2 PM A P2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
