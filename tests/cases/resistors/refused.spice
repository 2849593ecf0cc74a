* resistor chains that the size check must refuse, one subcircuit each, a case of tests/test_passives.py
.subckt both_ends a vss
XR1 a a vss sky130_fd_pr__res_xhigh_po_1p41 L=5
.ends both_ends
.subckt loop vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR2 b a vss sky130_fd_pr__res_xhigh_po_1p41 L=10
.ends loop
.subckt short_call a b vss
X1 a b one
.ends short_call
