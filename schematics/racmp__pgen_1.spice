* racmp__pgen_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__pgen_1 CLK VGND VNB VPB VPWR DC RESET_B
XMNA NX CLK RESET_B VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB NX RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN4 W1 RD VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN2 CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN1 VGND CLK CLKB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XMN3 VGND CLKD RD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMN5 W2 W1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.8
XMNC VGND RD DC VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMND VGND WD DC VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMN7 VGND W2 WD VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPA RESET_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75
XMPB RESET_B RD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.5
XMP4 VPWR RD W1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP2 CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XMP1 VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP3 RD CLKD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP5 W2 W1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPC OY RD VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPD OY WD DC VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMP7 VPWR W2 WD VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.8
.ends
