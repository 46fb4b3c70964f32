TAMSA tail source loop in hold and in track, phase margin by double injection at z
* run by meas/tailloop.py, which opens z in a copy of tamsa_lvtail: tamsa_lvtail_open has the
* error amplifier's output (zamp) and what it drives, M1, M2 and Rc-Cc (zgate), as two more ports
.include benches/hold_loop.inc
* the bias nodes too, which each deck moves to the transient's values: with only the held nodes
* set, .op at ff_cold once settled on a solution with the bias's diode off and iref's node far
* above the supply. ota_ac leaves them out: there the ac analyses' own .op failed with them.
.param iref_guess=0.7 vbp_guess=1.1 vbpc_guess=0.8 vbnc_guess=0.8 vbn_guess=0.6 vbcm_guess=0.6
.nodeset v(iref)={iref_guess} v(vbp)={vbp_guess} v(vbpc)={vbpc_guess} v(vbnc)={vbnc_guess}
+ v(vbn)={vbn_guess} v(vbcm)={vbcm_guess}
.param vicm=0.9
xtail vdd 0 xt vbn vbnc zamp zgate tamsa_lvtail_open
vinjz zgate zamp dc 0 ac 0
iinjz 0 zgate dc 0 ac 0

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(vinp) v(vinn)
+ v(iref) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbcm)
+ v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
+ v(xop) v(xon) i(vtail) i(vinjp) i(vinjn) v(zamp) v(zgate) i(vinjz)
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

* hold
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
let op_x = v(x)
let op_ocm = (v(voutp) + v(voutn))/2
let op_vod = v(voutp) - v(voutn)
let op_cmfb = v(cmfb)
let ref_ocm = (tran1.hop + tran1.hon)/2
let ref_vod = tran1.hop - tran1.hon
let op_hold_err_mv = 1e3*max(max(abs(op_x - tran1.hx), abs(op_ocm - ref_ocm)), abs(op_vod - ref_vod))
echo "op_hold_x = $&op_x"
echo "op_hold_ocm = $&op_ocm"
echo "op_hold_cmfb = $&op_cmfb"
let op_vdd_x = $vddv - v(x)
let op_itail_ua = 1e6*i(vtail)
echo "op_vdd_x = $&op_vdd_x"
echo "op_itail_ua = $&op_itail_ua"
echo "op_hold_err_mv = $&op_hold_err_mv"

* voltage, then current injection
alter @vinjz[acmag] = 1
ac dec 20 1k 10g
let tv = -v(zamp)/v(zgate)
alter @vinjz[acmag] = 0
alter @iinjz[acmag] = 1
ac dec 20 1k 10g
alter @iinjz[acmag] = 0
let idrv = i(vinjz)
let ti = idrv/(1 - idrv)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata tailloop_hold.txt loop
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let gain_hold_db = db(loop_mag[0])
echo "gain_hold_db = $&gain_hold_db"
meas ac fc_hold_hz when loop_mag=1 fall=1
meas ac ph_hold find loop_ph at=fc_hold_hz
let ph_dc = loop_ph[0]
let pm_hold_deg = 180 + ph_hold - 360*floor((ph_dc + 180)/360)
echo "pm_hold_deg = $&pm_hold_deg"

* track: reset switch on, Cs on the inputs, refresh capacitors across the sense capacitors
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
op
let op_x = v(x)
let op_ocm = (v(voutp) + v(voutn))/2
let op_vod = v(voutp) - v(voutn)
let op_cmfb = v(cmfb)
let ref_ocm = (tran1.top + tran1.ton)/2
let ref_vod = tran1.top - tran1.ton
let op_track_err_mv = 1e3*max(max(abs(op_x - tran1.tx), abs(op_ocm - ref_ocm)), abs(op_vod - ref_vod))
echo "op_track_x = $&op_x"
echo "op_track_ocm = $&op_ocm"
echo "op_track_cmfb = $&op_cmfb"
echo "op_track_err_mv = $&op_track_err_mv"

alter @vinjz[acmag] = 1
ac dec 20 1k 10g
let tv = -v(zamp)/v(zgate)
alter @vinjz[acmag] = 0
alter @iinjz[acmag] = 1
ac dec 20 1k 10g
alter @iinjz[acmag] = 0
let idrv = i(vinjz)
let ti = idrv/(1 - idrv)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata tailloop_track.txt loop
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let gain_track_db = db(loop_mag[0])
echo "gain_track_db = $&gain_track_db"
meas ac fc_track_hz when loop_mag=1 fall=1
meas ac ph_track find loop_ph at=fc_track_hz
let ph_dc = loop_ph[0]
let pm_track_deg = 180 + ph_track - 360*floor((ph_dc + 180)/360)
echo "pm_track_deg = $&pm_track_deg"
let pm_deg = min(ac2.pm_hold_deg, pm_track_deg)
let op_err_mv = max(op1.op_hold_err_mv, op2.op_track_err_mv)
echo "op_err_mv = $&op_err_mv"
echo "pm_deg = $&pm_deg"
.endc
.end
