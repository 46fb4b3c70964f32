TAMSA tail output current in hold, zero input, no mismatch
.include benches/levels.inc
.include spice/tamsa.sp

* supply and references as in the offset bench
vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
iref vdd iref 20u
vocm vocm_s 0 0.85
rocm vocm_s vocm 100
vcmi vcmi_s 0 {vcmi_level}
rcmi vcmi_s vcmi 100

* clocks, 0.3 ns edges through 200 ohm
vphi1 phi1_s 0 pulse(0 {vdd} 0 0.3n 0.3n 45.7n 100n)
vphi1e phi1e_s 0 pulse(0 {vdd} 0 0.3n 0.3n 44.7n 100n)
vphi2 phi2_s 0 pulse(0 {vdd} 48n 0.3n 0.3n 49.7n 100n)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* zero differential input at VICM 0.9 V
rsp vc vinp 50
rsn vc vinn 50
vcomm vc 0 0.9

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

.control
set num_threads=1
save v(phi2) v(vdd) v(xdut.x) v(xdut.xtail.y) @m.xdut.xtail.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xtail.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 1600n 0 0.5n uic
let phi2 = v(phi2)
let m2_id = @m.xdut.xtail.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let m1_id = @m.xdut.xtail.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let m2_vsd = v(vdd) - v(xdut.x)
let m1_vsd = v(vdd) - v(xdut.xtail.y)
set wr_singlescale
set wr_vecnames
wrdata current.txt phi2 m2_id m1_id m2_vsd m1_vsd
.endc
.end
