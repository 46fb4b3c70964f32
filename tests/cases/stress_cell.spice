** synthetic leaf for the stress post's tests
.subckt stress_leaf a b g
+ vss
*.PININFO a:B b:B g:I vss:B
XMn a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XCa a vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Cw_a a vss 2f m=1
.ends
