TAMSA start-up after a 1 us supply ramp, clocks still (a) and running (b) during the ramp
.include benches/levels.inc
.include spice/tamsa.sp
.param vicm=0.9 tramp=1u tc=100n
* case a: clocks from the end of the ramp and boost capacitors discharged until then. The second
* transient runs case b, with clocks from the start and no discharge. Two transients of one circuit
* take about two thirds of the CPU time of one transient of both.
.param clock_start={tramp} discharge=1

* supply ramps over 1 us; references and bias current follow
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 pwl(0 0 {tramp} 1)
iref vdd iref pwl(0 0 {tramp} 20u)
bocm vocm_s 0 v = 0.85*v(ramp)
bcmi vcmi_s 0 v = {vcmi_level}*v(ramp)
rocm vocm_s vocm 100
rcmi vcmi_s vcmi 100

* clock patterns at full swing, scaled by the supply
vck1 ck1 0 pulse(0 1 {clock_start} 0.3n 0.3n 45.7n {tc})
vck1e ck1e 0 pulse(0 1 {clock_start} 0.3n 0.3n 44.7n {tc})
vck2 ck2 0 pulse(0 1 {clock_start+48n} 0.3n 0.3n 49.7n {tc})
bphi1 phi1_s 0 v = v(vdd)*v(ck1)
bphi1e phi1e_s 0 v = v(vdd)*v(ck1e)
bphi2 phi2_s 0 v = v(vdd)*v(ck2)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* +0.4 V differential at VICM 0.9 V, present from the start
bsp sinp 0 v = ({vicm} + 0.2)*v(ramp)
bsn sinn 0 v = ({vicm} - 0.2)*v(ramp)
rsp sinp vinp 50
rsn sinn vinn 50

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

* bench-only switches keep the boost capacitors discharged until the ramp ends (case a)
vdis dis 0 pwl(0 {discharge} {tramp} {discharge} {tramp+0.1n} 0)
.model sdis sw vt=0.5 vh=0.1 ron=100 roff=1e12
s1 xdut.xsp.in_high xdut.xsp.in_low dis 0 sdis
s2 xdut.xsn.in_high xdut.xsn.in_low dis 0 sdis
s3 xdut.xsp.flip_high xdut.xsp.flip_low dis 0 sdis
s4 xdut.xsn.flip_high xdut.xsn.flip_low dis 0 sdis

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sinp) v(sinn) v(phi2) v(phi1e) v(voutp) v(voutn) v(vinp) v(vinn)
+ v(xdut.xsp.in_gate) v(xdut.xsn.in_gate) v(xdut.xsp.flip_gate) v(xdut.xsn.flip_gate)
tran 0.1n 4000n 0 1n
let vid = v(sinp) - v(sinn)
let phi2 = v(phi2)
let phi1e = v(phi1e)
let vod = v(voutp) - v(voutn)
let boot_in_p = v(xdut.xsp.in_gate) - v(vinp)
let boot_in_n = v(xdut.xsn.in_gate) - v(vinn)
let boot_flip_p = v(xdut.xsp.flip_gate) - v(voutp)
let boot_flip_n = v(xdut.xsn.flip_gate) - v(voutn)
wrdata startup_a.txt phi2 phi1e vid vod boot_in_p boot_in_n boot_flip_p boot_flip_n

alterparam clock_start = 0
alterparam discharge = 0
reset
tran 0.1n 4000n 0 1n
let vid = v(sinp) - v(sinn)
let phi2 = v(phi2)
let phi1e = v(phi1e)
let vod = v(voutp) - v(voutn)
let boot_in_p = v(xdut.xsp.in_gate) - v(vinp)
let boot_in_n = v(xdut.xsn.in_gate) - v(vinn)
let boot_flip_p = v(xdut.xsp.flip_gate) - v(voutp)
let boot_flip_n = v(xdut.xsn.flip_gate) - v(voutn)
wrdata startup_b.txt phi2 phi1e vid vod boot_in_p boot_in_n boot_flip_p boot_flip_n
.endc
.end
