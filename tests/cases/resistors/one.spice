* one 1.41 um resistor of 5 um, a case of tests/test_passives.py
.subckt one a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5
.ends one
