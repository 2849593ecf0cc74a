* two 1.41 um resistors of 10 um and 5 um in series, a case of tests/test_passives.py
.subckt pair a c vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=5
.ends pair
