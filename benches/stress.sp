TAMSA device stress through a 1 us supply ramp and steady full-scale cycles
.include benches/levels.inc
.include spice/tamsa.sp
.param vicm=0.9 tramp=1u tc=100n

* supply ramps over 1 us; references and bias current follow
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 pwl(0 0 {tramp} 1)
iref vdd iref pwl(0 0 {tramp} 20u)
bocm vocm_s 0 v = 0.85*v(ramp)
bcmi vcmi_s 0 v = {vcmi_level}*v(ramp)
rocm vocm_s vocm 100
rcmi vcmi_s vcmi 100

* clocks run through the ramp at the supply's level, 0.3 ns edges through 200 ohm
vck1 ck1 0 pulse(0 1 0 0.3n 0.3n 45.7n {tc})
vck1e ck1e 0 pulse(0 1 0 0.3n 0.3n 44.7n {tc})
vck2 ck2 0 pulse(0 1 48n 0.3n 0.3n 49.7n {tc})
bphi1 phi1_s 0 v = v(vdd)*v(ck1)
bphi1e phi1e_s 0 v = v(vdd)*v(ck1e)
bphi2 phi2_s 0 v = v(vdd)*v(ck2)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* full scale, +0.5 and -0.5 V differential on alternate cycles, changed during the hold
vdiff vd 0 pulse(-0.5 0.5 60n 1n 1n 99n {2*tc})
bsp sinp 0 v = ({vicm} + v(vd)/2)*v(ramp)
bsn sinn 0 v = ({vicm} - v(vd)/2)*v(ramp)
rsp sinp vinp 50
rsn sinn vinn 50

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

.control
set num_threads=1
* every node on a MOS terminal; meas/stress.py --nets lists them from the netlists
save v(iref) v(phi1) v(phi1e) v(phi2) v(vcmi) v(vdd) v(vinn) v(vinp) v(vocm) v(voutn) v(voutp)
+ v(xdut.cmfb) v(xdut.topn) v(xdut.topp) v(xdut.vbcm) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp)
+ v(xdut.vbpc) v(xdut.x) v(xdut.xbias.n1) v(xdut.xbias.n2) v(xdut.xbias.n3) v(xdut.xbias.n4)
+ v(xdut.xbias.n5) v(xdut.xbias.p2) v(xdut.xbias.p3) v(xdut.xbias.p4) v(xdut.xbias.p5)
+ v(xdut.xcmfb.phi1_n) v(xdut.xcmfb.phi1_t) v(xdut.xcmfb.phi2_n) v(xdut.xcmfb.phi2_t)
+ v(xdut.xcmfb.refresh_n_bias) v(xdut.xcmfb.refresh_n_out) v(xdut.xcmfb.refresh_p_bias)
+ v(xdut.xcmfb.refresh_p_out) v(xdut.xota.fold_n) v(xdut.xota.fold_p) v(xdut.xota.load_n)
+ v(xdut.xota.load_p) v(xdut.xsn.bot) v(xdut.xsn.flip_ctl) v(xdut.xsn.flip_foot)
+ v(xdut.xsn.flip_gate) v(xdut.xsn.flip_high) v(xdut.xsn.flip_low) v(xdut.xsn.flip_stack)
+ v(xdut.xsn.in_ctl) v(xdut.xsn.in_foot) v(xdut.xsn.in_gate) v(xdut.xsn.in_high) v(xdut.xsn.in_low)
+ v(xdut.xsn.in_stack) v(xdut.xsn.phi1_n) v(xdut.xsn.phi1_nd) v(xdut.xsn.phi1_nl)
+ v(xdut.xsn.phi1_t) v(xdut.xsn.phi1_td) v(xdut.xsn.phi1e_n) v(xdut.xsn.phi1e_t) v(xdut.xsn.phi2_n)
+ v(xdut.xsn.phi2_nd) v(xdut.xsn.phi2_nl) v(xdut.xsn.phi2_t) v(xdut.xsn.phi2_td) v(xdut.xsp.bot)
+ v(xdut.xsp.flip_ctl) v(xdut.xsp.flip_foot) v(xdut.xsp.flip_gate) v(xdut.xsp.flip_high)
+ v(xdut.xsp.flip_low) v(xdut.xsp.flip_stack) v(xdut.xsp.in_ctl) v(xdut.xsp.in_foot)
+ v(xdut.xsp.in_gate) v(xdut.xsp.in_high) v(xdut.xsp.in_low) v(xdut.xsp.in_stack)
+ v(xdut.xsp.phi1_n) v(xdut.xsp.phi1_nd) v(xdut.xsp.phi1_nl) v(xdut.xsp.phi1_t) v(xdut.xsp.phi1_td)
+ v(xdut.xsp.phi1e_n) v(xdut.xsp.phi1e_t) v(xdut.xsp.phi2_n) v(xdut.xsp.phi2_nd)
+ v(xdut.xsp.phi2_nl) v(xdut.xsp.phi2_t) v(xdut.xsp.phi2_td) v(xdut.xtail.m) v(xdut.xtail.s)
+ v(xdut.xtail.y) v(xdut.xtail.ycas) v(xdut.xtail.z)
tran 0.1n 1800n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
.endc
.end
