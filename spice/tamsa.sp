* tamsa: bootstrapped flip-around sample-and-hold, top level over the five leaf cells

.subckt tamsa vdd vss vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi

* p sampler's top plate on inp and its flip on outp, so that the hold loop is negative
xsp vdd vss vinp topp voutp vcmi phi1 phi1e phi2 tamsa_sampler
xsn vdd vss vinn topn voutn vcmi phi1 phi1e phi2 tamsa_sampler

xota vdd vss topp topn voutp voutn x cmfb vbp vbpc vbnc vbn tamsa_ota
xtail vdd vss x vbn vbnc tamsa_lvtail
xcmfb vdd vss voutp voutn cmfb vocm vbcm phi1 phi2 tamsa_cmfb
xbias vdd vss iref vbp vbpc vbnc vbn vbcm tamsa_bias

.ends
