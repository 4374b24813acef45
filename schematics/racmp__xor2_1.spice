* racmp__xor2_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__xor2_1 A B VGND VNB VPB VPWR X
XMNC X NR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA X A SAB VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB SAB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNNA NR A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNNB NR B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPC X NR PR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA PR A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPNB PQ B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPNA NR A PQ VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPB PR B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends
