TAMSA integrated differential output noise with kT/C, an estimate from .noise of the track and hold configurations
.include benches/hold_loop.inc
* the bias nodes too, which each deck moves to the transient's values: with only the held nodes
* set, .op at ff_cold once settled on a solution with the bias's diode off and iref's node far
* above the supply. ota_ac leaves them out: there the ac analyses' own .op failed with them.
.param iref_guess=0.7 vbp_guess=1.1 vbpc_guess=0.8 vbnc_guess=0.8 vbn_guess=0.6 vbcm_guess=0.6
.nodeset v(iref)={iref_guess} v(vbp)={vbp_guess} v(vbpc)={vbpc_guess} v(vbnc)={vbnc_guess}
+ v(vbn)={vbn_guess} v(vbcm)={vbcm_guess}
xtail vdd 0 xt vbn vbnc tamsa_lvtail
.param vicm=0.9

* charge frozen on the top plates at the phi1e fall, referred to the held output:
* (1/beta) (top p - top n) - (bottom p - bottom n), with 1/beta set from the hold .ac
vweight weight 0 dc 1
bsampled sampled 0 v = v(weight)*(v(topp) - v(topn)) - (v(xsp.bot) - v(xsn.bot))
rsampled sampled 0 1meg

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(vinp) v(vinn)
+ v(iref) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbcm)
+ v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
+ v(xop) v(xon) i(vtail) i(vinjp) i(vinjn)
tran 0.1n 1590n 0 1n uic
let vsupdc = @vsup[dc]
set vddv = $&vsupdc
* where .op needs the transient fallback, it must run long enough to settle the 10 Mohm paths
optran 1 1 1 1u 1m 0

* node voltages 40 ns into the sixteenth hold and track. The common-mode refresh halves the output
* common mode's error every cycle and leaves it within 0.1 mV of its final value by then at tt.
meas tran htp find v(topp) at=1588n > /dev/null
meas tran htn find v(topn) at=1588n > /dev/null
meas tran hop find v(voutp) at=1588n > /dev/null
meas tran hon find v(voutn) at=1588n > /dev/null
meas tran hcm find v(cmfb) at=1588n > /dev/null
meas tran hfp find v(xsp.flip_high) at=1588n > /dev/null
meas tran hfn find v(xsn.flip_high) at=1588n > /dev/null
meas tran hip find v(xsp.in_high) at=1588n > /dev/null
meas tran hin find v(xsn.in_high) at=1588n > /dev/null
meas tran hvp find v(vinp) at=1588n > /dev/null
meas tran hvn find v(vinn) at=1588n > /dev/null
meas tran hx find v(x) at=1588n > /dev/null
meas tran biref find v(iref) at=1588n > /dev/null
meas tran bvbp find v(vbp) at=1588n > /dev/null
meas tran bvbpc find v(vbpc) at=1588n > /dev/null
meas tran bvbnc find v(vbnc) at=1588n > /dev/null
meas tran bvbn find v(vbn) at=1588n > /dev/null
meas tran bvbcm find v(vbcm) at=1588n > /dev/null
meas tran ttp find v(topp) at=1540n > /dev/null
meas tran ttn find v(topn) at=1540n > /dev/null
meas tran top find v(voutp) at=1540n > /dev/null
meas tran ton find v(voutn) at=1540n > /dev/null
meas tran tcm find v(cmfb) at=1540n > /dev/null
meas tran tfp find v(xsp.flip_high) at=1540n > /dev/null
meas tran tfn find v(xsn.flip_high) at=1540n > /dev/null
meas tran tip find v(xsp.in_high) at=1540n > /dev/null
meas tran tin find v(xsn.in_high) at=1540n > /dev/null
meas tran tvp find v(vinp) at=1540n > /dev/null
meas tran tvn find v(vinn) at=1540n > /dev/null
meas tran tx find v(x) at=1540n > /dev/null

* hold: feedback factor from a differential drive at the outputs, then the OTA's noise
* start .op from the transient, so that it converges without ngspice's transient fallback
let out_mid = (tran1.hop + tran1.hon)/2
let top_mid = (tran1.htp + tran1.htn)/2
alterparam x_guess = $&tran1.hx
alterparam iref_guess = $&tran1.biref
alterparam vbp_guess = $&tran1.bvbp
alterparam vbpc_guess = $&tran1.bvbpc
alterparam vbnc_guess = $&tran1.bvbnc
alterparam vbn_guess = $&tran1.bvbn
alterparam vbcm_guess = $&tran1.bvbcm
alterparam out_guess = $&out_mid
alterparam top_guess = $&top_mid
alterparam cmfb_guess = $&tran1.hcm
reset
alter vrtp dc = $&tran1.htp
alter vrtn dc = $&tran1.htn
alter vrop dc = $&tran1.hop
alter vron dc = $&tran1.hon
alter vrcm dc = $&tran1.hcm
alter vrfp dc = $&tran1.hfp
alter vrfn dc = $&tran1.hfn
alter vrip dc = $&tran1.hip
alter vrin dc = $&tran1.hin
alter vrvp dc = $&tran1.hvp
alter vrvn dc = $&tran1.hvn
alter vphi1 dc = 0
alter vphi1e dc = 0
alter vphi2 dc = $vddv
* the pulses too, which a transient fallback would follow
alter @vphi1[pulse] = [ 0 0 0 0.3n 0.3n 45.7n 100n ]
alter @vphi1e[pulse] = [ 0 0 0 0.3n 0.3n 44.7n 100n ]
alter @vphi2[pulse] = [ $vddv $vddv 48n 0.3n 0.3n 49.7n 100n ]
* ngspice's transient fallback for .op takes each source at t = 0, where vsup's ramp starts at 0 V
alter @vsup[pwl] = [ 0 $vddv 20n $vddv ]
op
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs((v(topp) - v(topn))/(v(voutp) - v(voutn)))
let weight = 1/beta
echo "beta = $&beta"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinp[acmag] = 1
save all
noise v(voutp, voutn) vinp dec 20 10k 10g
setplot noise2
let hold_uv = 1e6*onoise_total
echo "hold_uvrms = $&hold_uv"

* track: the top plates open at the phi1e fall; the input switches and sources set the charge
* start .op from the transient, so that it converges without ngspice's transient fallback
let out_mid = (tran1.top + tran1.ton)/2
let top_mid = (tran1.ttp + tran1.ttn)/2
alterparam x_guess = $&tran1.tx
alterparam iref_guess = $&tran1.biref
alterparam vbp_guess = $&tran1.bvbp
alterparam vbpc_guess = $&tran1.bvbpc
alterparam vbnc_guess = $&tran1.bvbnc
alterparam vbn_guess = $&tran1.bvbn
alterparam vbcm_guess = $&tran1.bvbcm
alterparam out_guess = $&out_mid
alterparam top_guess = $&top_mid
alterparam cmfb_guess = $&tran1.tcm
reset
alter vrtp dc = $&tran1.ttp
alter vrtn dc = $&tran1.ttn
alter vrop dc = $&tran1.top
alter vron dc = $&tran1.ton
alter vrcm dc = $&tran1.tcm
alter vrfp dc = $&tran1.tfp
alter vrfn dc = $&tran1.tfn
alter vrip dc = $&tran1.tip
alter vrin dc = $&tran1.tin
alter vrvp dc = $&tran1.tvp
alter vrvn dc = $&tran1.tvn
alter vphi2 dc = 0
alter vphi1 dc = $vddv
alter vphi1e dc = $vddv
alter @vphi1[pulse] = [ $vddv $vddv 0 0.3n 0.3n 45.7n 100n ]
alter @vphi1e[pulse] = [ $vddv $vddv 0 0.3n 0.3n 44.7n 100n ]
alter @vphi2[pulse] = [ 0 0 48n 0.3n 0.3n 49.7n 100n ]
* ngspice's transient fallback for .op takes each source at t = 0, where vsup's ramp starts at 0 V
alter @vsup[pwl] = [ 0 $vddv 20n $vddv ]
alter vweight dc = $&ac1.weight
alter @vinp[acmag] = 1
save all
op
noise v(sampled) vinp dec 20 10k 100g
setplot noise4
let track_uv = 1e6*onoise_total
echo "track_uvrms = $&track_uv"
let vn_uvrms = sqrt(track_uv^2 + noise2.hold_uv^2)
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
