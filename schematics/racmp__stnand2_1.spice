* racmp__stnand2_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__stnand2_1 A B VGND VNB VPB VPWR Y
XMNB2 N2 B Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNB1 N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNA2 NM A N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNA1 NM A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
XMNF VPWR Y NM VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMPF PM Y VGND VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPB1 VPWR B PM VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPB2 Y B PM VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPA2 PM A Y VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
XMPA1 PM A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35
.ends
