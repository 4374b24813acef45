* racmp__stxor2_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__stxor2_1 A B VGND VNB VPB VPWR X
XMNAF VPWR AN NMA VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA2 AN A NMA VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA1 NMA A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPA2 AN A PMA VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPAF VGND AN PMA VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPA1 PMA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMNC X NR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNA X AN SAB VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB SAB BN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNNA NR AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNNB VGND BN NR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPC PR NR X VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPA VPWR AN PR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPNB PQ BN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPNA NR AN PQ VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPB PR BN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMNBF VPWR BN NMB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB2 NMB B BN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMNB1 VGND B NMB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPB2 PMB B BN VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPBF VGND BN PMB VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPB1 VPWR B PMB VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
.ends
