TAMSA start-up after a 1 us supply ramp, clocks still (a) and running (b) during the ramp
.include benches/levels.inc
.include spice/tamsa.sp
.param vicm=0.9 tramp=1u tc=100n

* supplies ramp over 1 us; references and bias current follow
vsupa vdda 0 pwl(0 0 {tramp} {vdd})
vsupb vddb 0 pwl(0 0 {tramp} {vdd})
vramp ramp 0 pwl(0 0 {tramp} 1)
irefa vdda irefa pwl(0 0 {tramp} 20u)
irefb vddb irefb pwl(0 0 {tramp} 20u)
bocm vocm_s 0 v = 0.85*v(ramp)
bcmi vcmi_s 0 v = {vcmi_level}*v(ramp)
rocma vocm_s vocma 100
rcmia vcmi_s vcmia 100
rocmb vocm_s vocmb 100
rcmib vcmi_s vcmib 100

* clock patterns at full swing, scaled by each supply; a starts at the end of the ramp
vck1a ck1a 0 pulse(0 1 {tramp} 0.3n 0.3n 45.7n {tc})
vck1ea ck1ea 0 pulse(0 1 {tramp} 0.3n 0.3n 44.7n {tc})
vck2a ck2a 0 pulse(0 1 {tramp+48n} 0.3n 0.3n 49.7n {tc})
vck1b ck1b 0 pulse(0 1 0 0.3n 0.3n 45.7n {tc})
vck1eb ck1eb 0 pulse(0 1 0 0.3n 0.3n 44.7n {tc})
vck2b ck2b 0 pulse(0 1 48n 0.3n 0.3n 49.7n {tc})
bphi1a phi1a_s 0 v = v(vdda)*v(ck1a)
bphi1ea phi1ea_s 0 v = v(vdda)*v(ck1ea)
bphi2a phi2a_s 0 v = v(vdda)*v(ck2a)
bphi1b phi1b_s 0 v = v(vddb)*v(ck1b)
bphi1eb phi1eb_s 0 v = v(vddb)*v(ck1eb)
bphi2b phi2b_s 0 v = v(vddb)*v(ck2b)
rphi1a phi1a_s phi1a 200
rphi1ea phi1ea_s phi1ea 200
rphi2a phi2a_s phi2a 200
rphi1b phi1b_s phi1b 200
rphi1eb phi1eb_s phi1eb 200
rphi2b phi2b_s phi2b 200

* +0.4 V differential at VICM 0.9 V, present from the start
bsp sinp 0 v = ({vicm} + 0.2)*v(ramp)
bsn sinn 0 v = ({vicm} - 0.2)*v(ramp)
rspa sinp vinpa 50
rsna sinn vinna 50
rspb sinp vinpb 50
rsnb sinn vinnb 50

xa vdda 0 vinpa vinna voutpa voutna phi1a phi1ea phi2a irefa vocma vcmia tamsa
xb vddb 0 vinpb vinnb voutpb voutnb phi1b phi1eb phi2b irefb vocmb vcmib tamsa
clpa voutpa 0 1p
clna voutna 0 1p
clpb voutpb 0 1p
clnb voutnb 0 1p

* bench-only switches keep a's boost capacitors discharged until the ramp ends
vdis dis 0 pwl(0 1 {tramp} 1 {tramp+0.1n} 0)
.model sdis sw vt=0.5 vh=0.1 ron=100 roff=1e12
s1 xa.xsp.in_high xa.xsp.in_low dis 0 sdis
s2 xa.xsn.in_high xa.xsn.in_low dis 0 sdis
s3 xa.xsp.flip_high xa.xsp.flip_low dis 0 sdis
s4 xa.xsn.flip_high xa.xsn.flip_low dis 0 sdis

.control
set num_threads=1
save v(sinp) v(sinn) v(phi2a) v(phi1ea) v(voutpa) v(voutna) v(phi2b) v(phi1eb) v(voutpb) v(voutnb)
+ v(vinpa) v(vinna) v(vinpb) v(vinnb) v(xa.xsp.in_gate) v(xa.xsn.in_gate) v(xa.xsp.flip_gate) v(xa.xsn.flip_gate)
+ v(xb.xsp.in_gate) v(xb.xsn.in_gate) v(xb.xsp.flip_gate) v(xb.xsn.flip_gate)
tran 0.1n 4000n 0 0.5n
let vid = v(sinp) - v(sinn)
set wr_singlescale
set wr_vecnames

let phi2 = v(phi2a)
let phi1e = v(phi1ea)
let vod = v(voutpa) - v(voutna)
let boot_in_p = v(xa.xsp.in_gate) - v(vinpa)
let boot_in_n = v(xa.xsn.in_gate) - v(vinna)
let boot_flip_p = v(xa.xsp.flip_gate) - v(voutpa)
let boot_flip_n = v(xa.xsn.flip_gate) - v(voutna)
wrdata startup_a.txt phi2 phi1e vid vod boot_in_p boot_in_n boot_flip_p boot_flip_n

let phi2 = v(phi2b)
let phi1e = v(phi1eb)
let vod = v(voutpb) - v(voutnb)
let boot_in_p = v(xb.xsp.in_gate) - v(vinpb)
let boot_in_n = v(xb.xsn.in_gate) - v(vinnb)
let boot_flip_p = v(xb.xsp.flip_gate) - v(voutpb)
let boot_flip_n = v(xb.xsn.flip_gate) - v(voutnb)
wrdata startup_b.txt phi2 phi1e vid vod boot_in_p boot_in_n boot_flip_p boot_flip_n
.endc
.end
