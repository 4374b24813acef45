* racmp__or4_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__or4_1 A B C D VGND VNB VPB VPWR X
XMNO X XN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMND XN D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNC XN C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB XN B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA XN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPO X XN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPD P3 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPC P2 C P3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB P1 B P2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA XN A P1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
