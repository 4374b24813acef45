* racmp__xor2_2: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__xor2_2 A B VGND VNB VPB VPWR X
XMNNA NR A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB1 SAB1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNA1 X A SAB1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNC_0 X NR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNC_1 X NR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA2 X A SAB2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB2 SAB2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNNB NR B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPNA NR A PQ VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPNB PQ B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPA1 PR A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPC_0 X NR PR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPC_1 X NR PR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA2 PR A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB_0 PR B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB_1 PR B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
