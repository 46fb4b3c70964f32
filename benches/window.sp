TAMSA hold common-mode window and saturation margins, full-scale cycles then zero input at VICM
* run by meas/window.py, which adds the schematic netlists and the device probes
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

* eight cycles at zero while the common-mode refresh converges, four at -0.5, +0.5, -0.5 and
* +0.5 V, then zero
vdiff vd 0 pwl(0 0 760n 0 761n -0.5 860n -0.5 861n 0.5 960n 0.5 961n -0.5 1060n -0.5 1061n 0.5
+ 1160n 0.5 1161n 0)
bsp sinp 0 v = {vicm} + v(vd)/2
bsn sinn 0 v = {vicm} - v(vd)/2
rsp sinp vinp 50
rsn sinn vinn 50

xdut vdd 0 vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi tamsa
clp voutp 0 1p
cln voutn 0 1p

.control
set num_threads=1
save v(xdut.topp) v(xdut.topn) v(xdut.x) v(vdd)
* stops 40 ns after the fourteenth hold start, so that the devices' last point is the held sample
tran 0.1n 1388.3n 0 0.5n uic
meas tran top_min_p min v(xdut.topp) from=700n to=1388n
meas tran top_min_n min v(xdut.topn) from=700n to=1388n
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = $&top_min"
let vdd_x = v(vdd)[length(v(vdd)) - 1] - v(xdut.x)[length(v(xdut.x)) - 1]
echo "vdd_x_v = $&vdd_x"
* lowest vdd - x over the four full-scale cycles, track and hold
let vdd_x_wave = v(vdd) - v(xdut.x)
meas tran vdd_x_min min vdd_x_wave from=800n to=1200n
echo "vdd_x_min_v = $&vdd_x_min"
* probes
.endc
.end
