TAMSA integrated differential output noise with kT/C, an estimate from .noise of the track and hold configurations
.include benches/hold_loop.inc
xtail vdd 0 x vbn vbnc tamsa_lvtail
.param vicm=0.9

* charge frozen on the top plates at the phi1e fall, referred to the held output:
* (1/beta) (top p - top n) - (bottom p - bottom n), with 1/beta set from the hold .ac
vweight weight 0 dc 1
bsampled sampled 0 v = v(weight)*(v(topp) - v(topn)) - (v(xsp.bot) - v(xsn.bot))
rsampled sampled 0 1meg

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
tran 0.1n 590n 0 0.5n
let vddv = @vsup[dc]
meas tran htp find v(topp) at=588n
meas tran htn find v(topn) at=588n
meas tran hcm find v(cmfb) at=588n
meas tran hfp find v(xsp.flip_high) at=588n
meas tran hfn find v(xsn.flip_high) at=588n
meas tran ttp find v(topp) at=540n
meas tran ttn find v(topn) at=540n
meas tran tcm find v(cmfb) at=540n
meas tran tip find v(xsp.in_high) at=540n
meas tran tin find v(xsn.in_high) at=540n

* hold: feedback factor from a differential drive at the outputs, then the OTA's noise
alter vhtp dc = $&htp
alter vhtn dc = $&htn
alter vhcm dc = $&hcm
alter vhfp dc = $&hfp
alter vhfn dc = $&hfn
alter vhip dc = $&vddv
alter vhin dc = $&vddv
alter vphi2 dc = $&vddv
op
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs((v(topp) - v(topn))/(v(voutp) - v(voutn)))
let beta_fb = beta[0]
let weight = 1/beta_fb
echo "beta = $&beta_fb"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
noise v(voutp, voutn) vinp dec 20 10k 10g
setplot noise2
let hold_uv = 1e6*onoise_total
echo "hold_uvrms = $&hold_uv"

* track: the top plates open at the phi1e fall; the input switches and sources set the charge
alter vweight dc = $&ac1.weight
alter vhtp dc = $&tran1.ttp
alter vhtn dc = $&tran1.ttn
alter vhcm dc = $&tran1.tcm
alter vhfp dc = $&vddv
alter vhfn dc = $&vddv
alter vhip dc = $&tran1.tip
alter vhin dc = $&tran1.tin
alter vphi2 dc = 0
alter vphi1 dc = $&vddv
alter vphi1e dc = $&vddv
op
noise v(sampled) vinp dec 20 10k 100g
setplot noise4
let track_uv = 1e6*onoise_total
echo "track_uvrms = $&track_uv"
let vn_uvrms = sqrt(track_uv^2 + noise2.hold_uv^2)
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
