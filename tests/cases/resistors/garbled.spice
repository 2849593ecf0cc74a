* resistor lines that the size check must refuse, one subcircuit each, a case of tests/test_passives.py
.subckt no_length a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41
.ends no_length
.subckt bad_length a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5u
.ends bad_length
.subckt zero_length a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=0
.ends zero_length
.subckt m_two a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5 m=2
.ends m_two
.subckt mult_two a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5 mult=2
.ends mult_two
.subckt two_nets a b
XR1 a b sky130_fd_pr__res_xhigh_po_1p41 L=5
.ends two_nets
.subckt with_width a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 W=1.41 L=5
.ends with_width
.subckt unknown_model a b vss
XR1 a b vss sky130_fd_pr__res_nokit L=5
.ends unknown_model
.subckt repeated a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=5 L=6
.ends repeated
.subckt setting_first a b vss
XR1 a b L=5 vss sky130_fd_pr__res_xhigh_po_1p41
.ends setting_first
.subckt called_with_m a b vss
X1 a b vss one m=2
.ends called_with_m
.subckt plain_element a b vss
R1 a b 5k
.ends plain_element
