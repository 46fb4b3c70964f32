* tamsa: bootstrapped flip-around sample-and-hold, top level over the five leaf cells

.subckt tamsa vdd vss vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi

* p sampler's top plate on inp and its flip on outp, so that the hold loop is negative
xsp vdd vss vinp topp voutp vcmi phi1 phi1e phi2 tamsa_sampler
xsn vdd vss vinn topn voutn vcmi phi1 phi1e phi2 tamsa_sampler

xota vdd vss topp topn voutp voutn x cmfb vbp vbpc vbnc vbn tamsa_ota
xtail vdd vss x vbn vbnc tamsa_lvtail
xcmfb vdd vss voutp voutn cmfb vocm vbcm phi1 phi2 tamsa_cmfb
xbias vdd vss iref vbp vbpc vbnc vbn vbcm tamsa_bias

* estimated wiring between the blocks, about 0.1 fF/um of metal 2 or 3 over the runs of a floorplan
* with the samplers beside the OTA; the two sides of the signal path are loaded alike
cw_topp topp vss 20f
cw_topn topn vss 20f
cw_voutp voutp vss 30f
cw_voutn voutn vss 30f
cw_x x vss 15f
cw_cmfb cmfb vss 20f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 25f
cw_vbn vbn vss 25f
cw_vbcm vbcm vss 15f
cw_phi1 phi1 vss 40f
cw_phi1e phi1e vss 30f
cw_phi2 phi2 vss 40f
cw_vcmi vcmi vss 30f
cw_vocm vocm vss 15f

.ends
