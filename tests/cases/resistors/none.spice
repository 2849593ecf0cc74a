* a cell with no resistor, a case of tests/test_passives.py
.subckt none d g vss
XM1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends none
