TAMSA held output against a +-150 mV input common-mode shift
.include benches/levels.inc
.include spice/tamsa.sp

* supply and references
* the circuit starts from zero through a 20 ns supply ramp rather than from an operating point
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

* input: zero for 1.06 us, because at ss_cold the drawn core's offset still moves by 0.5 mV 500 ns
* after the ramp; then -0.4, 0 and +0.4 V at VICM 0.90, 0.75 and 1.05 V
vdiff vd 0 pwl(0 0 1060n 0 1061n -0.4 1160n -0.4 1161n 0 1260n 0 1261n 0.4 1360n 0.4 1361n -0.4 1460n -0.4 1461n 0
+ 1560n 0 1561n 0.4 1660n 0.4 1661n -0.4 1760n -0.4 1761n 0 1860n 0 1861n 0.4)
vcomm vc 0 pwl(0 0.9 1360n 0.9 1361n 0.75 1660n 0.75 1661n 1.05)
bsp sinp 0 v = v(vc) + v(vd)/2
bsn sinn 0 v = v(vc) - v(vd)/2
rsp sinp vinp 50
rsn sinn vinn 50

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

.control
set num_threads=1
save v(phi2) v(phi1e) v(sinp) v(sinn) v(voutp) v(voutn)
tran 0.1n 2000n 0 1n uic
let vid = v(sinp) - v(sinn)
let vic = (v(sinp) + v(sinn))/2
let vod = v(voutp) - v(voutn)
let phi2 = v(phi2)
let phi1e = v(phi1e)
set wr_singlescale
set wr_vecnames
wrdata held.txt phi2 phi1e vid vod vic
.endc
.end
