TAMSA held sample error, eight levels over +-0.45 V differential at VICM 0.9 V
.include benches/levels.inc
.include spice/tamsa.sp

.param vicm=0.9 tc=100n

* supply and references
* the circuit starts from zero through a 20 ns supply ramp rather than from an operating point
vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
iref vdd iref 20u
vocm vocm_s 0 0.85
rocm vocm_s vocm 100
vcmi vcmi_s 0 {vcmi_level}
rcmi vcmi_s vcmi 100

* clocks, 0.3 ns edges through 200 ohm
vphi1 phi1_s 0 pulse(0 {vdd} 0 0.3n 0.3n 45.7n {tc})
vphi1e phi1e_s 0 pulse(0 {vdd} 0 0.3n 0.3n 44.7n {tc})
vphi2 phi2_s 0 pulse(0 {vdd} 48n 0.3n 0.3n 49.7n {tc})
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* input: five settling cycles at zero, then eight levels, each changed during the previous hold
vdiff vd 0 pwl(0 0 460n 0 461n -0.45 560n -0.45 561n 0.45 660n 0.45 661n -0.192857
+ 760n -0.192857 761n 0.192857 860n 0.192857 861n -0.321429 960n -0.321429 961n 0.321429
+ 1060n 0.321429 1061n -0.064286 1160n -0.064286 1161n 0.064286)
bsp sinp 0 v = {vicm} + v(vd)/2
bsn sinn 0 v = {vicm} - v(vd)/2
rsp sinp vinp 50
rsn sinn vinn 50

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

.control
set num_threads=1
save v(phi2) v(phi1e) v(sinp) v(sinn) v(voutp) v(voutn)
tran 0.1n 1300n 0 1n uic
let vid = v(sinp) - v(sinn)
let vod = v(voutp) - v(voutn)
let phi2 = v(phi2)
let phi1e = v(phi1e)
set wr_singlescale
set wr_vecnames
wrdata held.txt phi2 phi1e vid vod
.endc
.end
