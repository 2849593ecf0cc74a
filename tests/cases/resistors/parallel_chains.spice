* two chains of two 1.41 um resistors in parallel between a and b, 5 + 10 um and 5.02 + 6 um, a case of tests/test_passives.py
.subckt parallel a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR2 n1 b vss sky130_fd_pr__res_xhigh_po_1p41 L=10
XR3 a n2 vss sky130_fd_pr__res_xhigh_po_1p41 L=5.02
XR4 n2 b vss sky130_fd_pr__res_xhigh_po_1p41 L=6
.ends parallel
