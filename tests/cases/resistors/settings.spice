* resistor lines with mult=1 and m=1, one continued on a second line, beside a capacitor and a transistor, a case of tests/test_passives.py
.subckt pair a c vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41
+ L=10 mult=1 m=1
XC1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XM1 c a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends pair
