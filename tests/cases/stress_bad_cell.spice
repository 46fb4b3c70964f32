** synthetic leaf whose MOS has three terminals
.subckt stress_leaf a b g vss
XMn a g b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
