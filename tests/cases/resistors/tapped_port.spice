* two 1.41 um resistors of 5 um and 10 um whose middle net b is a port, a case of tests/test_passives.py
.subckt pair a b c vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=10
.ends pair
