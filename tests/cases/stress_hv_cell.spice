** synthetic leaf with a MOS outside the 1.8 V family
.subckt stress_leaf a b g vss
XMn a g b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends
