TAMSA settling of a 1 Vpp differential step into 1 pF per side
.include benches/levels.inc
.include spice/tamsa.sp
.param vicm=0.9

* supply and references
* the circuit starts from zero through a 20 ns supply ramp rather than from an operating point
vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
iref vdd iref 20u
vocm vocm_s 0 0.85
rocm vocm_s vocm 100
vcmi vcmi_s 0 {vcmi_level}
rcmi vcmi_s vcmi 100

* clocks: six 100 ns cycles, then two with a 400 ns hold, 0.3 ns edges through 200 ohm
vphi1 phi1_s 0 pwl(0n 0 0.3n {vdd} 46n {vdd} 46.3n 0 100n 0 100.3n {vdd} 146n {vdd} 146.3n 0 200n 0
+ 200.3n {vdd} 246n {vdd} 246.3n 0 300n 0 300.3n {vdd} 346n {vdd} 346.3n 0 400n 0
+ 400.3n {vdd} 446n {vdd} 446.3n 0 500n 0 500.3n {vdd} 546n {vdd} 546.3n 0 600n 0
+ 600.3n {vdd} 646n {vdd} 646.3n 0 1050n 0 1050.3n {vdd} 1096n {vdd} 1096.3n 0)
vphi1e phi1e_s 0 pwl(0n 0 0.3n {vdd} 45n {vdd} 45.3n 0 100n 0 100.3n {vdd} 145n {vdd} 145.3n 0 200n 0
+ 200.3n {vdd} 245n {vdd} 245.3n 0 300n 0 300.3n {vdd} 345n {vdd} 345.3n 0 400n 0
+ 400.3n {vdd} 445n {vdd} 445.3n 0 500n 0 500.3n {vdd} 545n {vdd} 545.3n 0 600n 0
+ 600.3n {vdd} 645n {vdd} 645.3n 0 1050n 0 1050.3n {vdd} 1095n {vdd} 1095.3n 0)
vphi2 phi2_s 0 pwl(0n 0 48n 0 48.3n {vdd} 98n {vdd} 98.3n 0 148n 0 148.3n {vdd} 198n {vdd} 198.3n 0 248n 0
+ 248.3n {vdd} 298n {vdd} 298.3n 0 348n 0 348.3n {vdd} 398n {vdd} 398.3n 0 448n 0
+ 448.3n {vdd} 498n {vdd} 498.3n 0 548n 0 548.3n {vdd} 598n {vdd} 598.3n 0 648n 0
+ 648.3n {vdd} 1048n {vdd} 1048.3n 0 1098n 0 1098.3n {vdd} 1498n {vdd} 1498.3n 0)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* input: zero while settling, then -0.5, +0.5 and -0.5 V, each changed during the previous hold
vdiff vd 0 pwl(0 0 460n 0 461n -0.5 560n -0.5 561n 0.5 1010n 0.5 1011n -0.5)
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
tran 0.1n 1500n 0 1n uic
let vid = v(sinp) - v(sinn)
let vod = v(voutp) - v(voutn)
let phi2 = v(phi2)
let phi1e = v(phi1e)
set wr_singlescale
set wr_vecnames
wrdata held.txt phi2 phi1e vid vod
.endc
.end
