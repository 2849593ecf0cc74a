* XRA of one 1.02 um segment and XRB of two 0.51 um segments in series, a case of tests/test_passives.py
.subckt swap a b c d vss
XRA a b vss sky130_fd_pr__res_xhigh_po_1p41 L=1.02
XRB1 c n vss sky130_fd_pr__res_xhigh_po_1p41 L=0.51
XRB2 n d vss sky130_fd_pr__res_xhigh_po_1p41 L=0.51
.ends swap
