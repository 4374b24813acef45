* racmp__pgen_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__pgen_2 CLK VGND VNB VPB VPWR DC RESET_B
XMN2 VGND CLKB CLKD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB1 VGND RD NX1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XMNA1 NX1 CLK RESET_B VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB2 NX2 RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN4 W1 RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNC1 DC RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNC2 DC RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMND2 VGND WD DC VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN3 VGND CLKD RD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN5 W2 W1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XMNA2 RESET_B CLK NX2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN7 VGND W2 WD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMND1 DC WD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMP2 VPWR CLKB CLKD VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XMPB2 RESET_B RD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.5
XMPA2 RESET_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75
XMPA1 VPWR CLK RESET_B VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75
XMP1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP4 VPWR RD W1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPB1 RESET_B RD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.5
XMPC1 VPWR RD OY1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP3 VPWR CLKD RD VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP5 W2 W1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP7 VPWR W2 WD VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XMPC2 OY2 RD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPD1 OY1 WD DC VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPD2 DC WD OY2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
