* synthetic top cell for the stress post's tests

.subckt stress_top vdd vss in out
xa in mid ga vss stress_leaf
xb mid out gb vss stress_leaf
XMp pd gp vdd well sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends
