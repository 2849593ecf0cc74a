* a 0.69 um and a 1.41 um resistor, both 5 um, a case of tests/test_passives.py
.subckt pair a c vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=5
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41 L=5
.ends pair
