* devices: one of each layout primitive, written by hand apart from the layout

.subckt devices vss vdd inp inn n1d n2d ntail nbias nmir pinp pinn p1d p2d ptail pbias pmir ra rb ctop cbot

* n-channel pair, interdigitated A B B A
XN1a n1d inp ntail vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=2.5 nf=1
XN1b n1d inp ntail vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=2.5 nf=1
XN2a n2d inn ntail vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=2.5 nf=1
XN2b n2d inn ntail vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=2.5 nf=1

* n-channel mirror, two fingers each side
XN3a nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=2.5 nf=1
XN3b nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=2.5 nf=1
XN4a nmir nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=2.5 nf=1
XN4b nmir nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=2.5 nf=1

* p-channel pair, in the well on vdd
XP1 p1d pinp ptail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.2 W=5.0 nf=1
XP2 p2d pinn ptail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.2 W=5.0 nf=1

* p-channel mirror
XP3 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.5 W=5.0 nf=1
XP4 pmir pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.5 W=5.0 nf=1

* high-resistance poly resistor, three 5 um segments in series, body on the substrate
XR1a ra r1 vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR1b r1 r2 vss sky130_fd_pr__res_xhigh_po_1p41 L=5
XR1c r2 rb vss sky130_fd_pr__res_xhigh_po_1p41 L=5

* MIM capacitor, top plate first
XC1 ctop cbot sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends devices
