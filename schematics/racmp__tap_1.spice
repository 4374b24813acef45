* racmp__tap_1: written by racmp.views from sizing/devices.csv (topology and sizes);
* fingers are listed one by one, each w = W/nf.
.subckt racmp__tap_1 VGND VPWR
.ends
