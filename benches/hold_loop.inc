* the OTA outputs are opened for injection (xop to voutp, xon to voutn), and each deck adds the tail
.include benches/levels.inc

* the circuit starts from zero through a 20 ns supply ramp rather than from an operating point
vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
iref vdd iref 20u
* the reference that feeds iref can't lift it above the supply; the diode stands for that limit, which
* the ideal source lacks. With it ota_ac's .op at ss_cold (signoff/tamsa_ota.toml) converged by gmin
* stepping, where without it ngspice fell back to its transient. It carries nothing while the bias
* runs, with iref near 0.7 V.
dref iref vdd dref
.model dref d is=1e-14
vocm vocm_s 0 0.85
rocm vocm_s vocm 100
vcmi vcmi_s 0 {vcmi_level}
rcmi vcmi_s vcmi 100

* the pulses find the charge on the held nodes in a transient; .op then holds one phase by the dc values
vphi1 phi1_s 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 45.7n 100n)
vphi1e phi1e_s 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 44.7n 100n)
vphi2 phi2_s 0 dc 0 pulse(0 {vdd} 48n 0.3n 0.3n 49.7n 100n)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

* first guesses for .op, which each deck moves to the transient's values of the phase
.param x_guess={0.8 + 0.83*(0.85 - vicm)} out_guess=0.85 top_guess=0.3 cmfb_guess=0.8
.nodeset v(x)={x_guess} v(voutp)={out_guess} v(voutn)={out_guess}
+ v(topp)={top_guess} v(topn)={top_guess} v(cmfb)={cmfb_guess}

vinp sinp 0 {vicm}
vinn sinn 0 {vicm}
rsp sinp vinp 50
rsn sinn vinn 50

xsp vdd 0 vinp topp voutp vcmi phi1 phi1e phi2 tamsa_sampler
xsn vdd 0 vinn topn voutn vcmi phi1 phi1e phi2 tamsa_sampler
xota vdd 0 topp topn xop xon x cmfb vbp vbpc vbnc vbn tamsa_ota
* bench-only ammeter between the tail source (xt) and the pair's sources (x)
vtail xt x dc 0
xcmfb vdd 0 voutp voutn cmfb vocm vbcm phi1 phi2 tamsa_cmfb
xbias vdd 0 iref vbp vbpc vbnc vbn vbcm tamsa_bias
clp voutp 0 1p
cln voutn 0 1p

* injection: series sources and shunt currents, all zero until the control block sets them
vinjp voutp xop dc 0 ac 0
vinjn voutn xon dc 0 ac 0
iinjp 0 voutp dc 0 ac 0
iinjn 0 voutn dc 0 ac 0

* bench-only paths to the charge-held nodes. Each source keeps the node's charge as the transient
* left it: top plates follow their outputs by the feedback factor, cmfb follows the output common
* mode across the sense capacitors, boost nodes follow their switch's source. .op then closes both
* hold loops at dc as the capacitors do. The r* sources are set from the transient before .op.
* 10 Mohm, not 1 Gohm: ngspice's junction gmin leaks about 10 pA from cmfb, and through 1 Gohm that
* moved the output common mode by 12 mV. The corners stay below 100 kHz, far under any crossover,
* and noisy=0 keeps them out of the noise bench.
vrtp rtp 0 dc 0
vrtn rtn 0 dc 0
vrop rop 0 dc 0
vron ron 0 dc 0
vrcm rcm 0 dc 0
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0
vrip rip 0 dc 0
vrin rin 0 dc 0
vrvp rvp 0 dc 0
vrvn rvn 0 dc 0
bhtp htp 0 v = v(rtp) + 0.83*(v(voutp) - v(rop))
bhtn htn 0 v = v(rtn) + 0.83*(v(voutn) - v(ron))
bhcm hcm 0 v = v(rcm) + (v(voutp) + v(voutn) - v(rop) - v(ron))/2
bhfp hfp 0 v = v(rfp) + v(voutp) - v(rop)
bhfn hfn 0 v = v(rfn) + v(voutn) - v(ron)
bhip hip 0 v = v(rip) + v(vinp) - v(rvp)
bhin hin 0 v = v(rin) + v(vinn) - v(rvn)
rhtp htp topp 10meg noisy=0
rhtn htn topn 10meg noisy=0
rhcm hcm cmfb 10meg noisy=0
rhfp hfp xsp.flip_high 10meg noisy=0
rhfn hfn xsn.flip_high 10meg noisy=0
rhip hip xsp.in_high 10meg noisy=0
rhin hin xsn.in_high 10meg noisy=0
