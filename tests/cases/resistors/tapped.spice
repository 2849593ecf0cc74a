* two 1.41 um resistors of 5 um and 10 um whose middle net b also drives a gate, a case of tests/test_passives.py
.subckt pair a c vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=10
XM1 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends pair
