* racmp__stor4_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__stor4_1 A B C D VGND VNB VPB VPWR X
XMNA1 NM1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB1 VGND B NM1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB2 NAB B NM1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA2 NM1 A NAB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNF1 NM1 NAB VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPF1 VGND NAB PM1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPA1 PM1 A P1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB2 P2 B NAB VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA2 PM1 A P2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMNO1 X NAB SO VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNO2 SO NCD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMPO1 X NAB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPO2 VPWR NCD X VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMNC1 NM2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMND1 VGND D NM2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMND2 NCD D NM2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNC2 NM2 C NCD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNF2 NM2 NCD VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPF2 VGND NCD PM2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPC1 PM2 C P3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPD1 P3 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPD2 P4 D NCD VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPC2 PM2 C P4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
