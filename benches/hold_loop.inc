* whole circuit for the loop benches: the six instances of the top cell, with the OTA outputs
* opened for injection (xop to voutp, xon to voutn); each deck places the tail source itself

vsup vdd 0 {vdd}
iref vdd iref 20u
vocm vocm_s 0 0.85
rocm vocm_s vocm 100
vcmi vcmi_s 0 0.30
rcmi vcmi_s vcmi 100

* the pulses find the charge on the held nodes in a transient; .op then holds one phase by the dc values
vphi1 phi1_s 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 45.7n 100n)
vphi1e phi1e_s 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 44.7n 100n)
vphi2 phi2_s 0 dc 0 pulse(0 {vdd} 48n 0.3n 0.3n 49.7n 100n)
rphi1 phi1_s phi1 200
rphi1e phi1e_s phi1e 200
rphi2 phi2_s phi2 200

vinp sinp 0 {vicm}
vinn sinn 0 {vicm}
rsp sinp vinp 50
rsn sinn vinn 50

xsp vdd 0 vinp topp voutp vcmi phi1 phi1e phi2 tamsa_sampler
xsn vdd 0 vinn topn voutn vcmi phi1 phi1e phi2 tamsa_sampler
xota vdd 0 topp topn xop xon x cmfb vbp vbpc vbnc vbn tamsa_ota
xcmfb vdd 0 voutp voutn cmfb vocm vbcm phi1 phi2 tamsa_cmfb
xbias vdd 0 iref vbp vbpc vbnc vbn vbcm tamsa_bias
clp voutp 0 1p
cln voutn 0 1p

* injection: series sources and shunt currents, all zero until the control block sets them
vinjp voutp xop dc 0 ac 0
vinjn voutn xon dc 0 ac 0
iinjp 0 voutp dc 0 ac 0
iinjn 0 voutn dc 0 ac 0

* bench-only 1 Gohm paths to the charge-held nodes, set from the transient before .op
vhtp htp 0 dc 0
rhtp htp topp 1g
vhtn htn 0 dc 0
rhtn htn topn 1g
vhcm hcm 0 dc 0
rhcm hcm cmfb 1g
vhfp hfp 0 dc 0
rhfp hfp xsp.flip_high 1g
vhfn hfn 0 dc 0
rhfn hfn xsn.flip_high 1g
vhip hip 0 dc 0
rhip hip xsp.in_high 1g
vhin hin 0 dc 0
rhin hin xsn.in_high 1g
