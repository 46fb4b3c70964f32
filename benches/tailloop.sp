TAMSA tail source loop in hold and in track, phase margin by double injection at z
* run by meas/tailloop.py, which opens z in a copy of tamsa_lvtail: tamsa_lvtail_open has the
* error amplifier's side of z and the gates of M1 and M2 as two more ports
.include benches/hold_loop.inc
.param vicm=0.9
xtail vdd 0 x vbn vbnc zamp zgate tamsa_lvtail_open
vinjz zgate zamp dc 0 ac 0
iinjz 0 zgate dc 0 ac 0

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
tran 0.1n 590n 0 0.5n
let vddv = @vsup[dc]
let ocm = (v(voutp) + v(voutn))/2
meas tran htp find v(topp) at=588n
meas tran htn find v(topn) at=588n
meas tran hcm find v(cmfb) at=588n
meas tran hfp find v(xsp.flip_high) at=588n
meas tran hfn find v(xsn.flip_high) at=588n
meas tran hx find v(x) at=588n
meas tran hocm find ocm at=588n
meas tran ttp find v(topp) at=540n
meas tran ttn find v(topn) at=540n
meas tran tcm find v(cmfb) at=540n
meas tran tip find v(xsp.in_high) at=540n
meas tran tin find v(xsn.in_high) at=540n
meas tran tx find v(x) at=540n
meas tran tocm find ocm at=540n

* hold
alter vhtp dc = $&htp
alter vhtn dc = $&htn
alter vhcm dc = $&hcm
alter vhfp dc = $&hfp
alter vhfn dc = $&hfn
alter vhip dc = $&vddv
alter vhin dc = $&vddv
alter vphi2 dc = $&vddv
op
let op_x = v(x)
let op_z = v(zamp)
let op_ocm = (v(voutp) + v(voutn))/2
let op_hold_err_mv = 1e3*max(abs(op_x - tran1.hx), abs(op_ocm - tran1.hocm))
echo "op_hold_x = $&op_x"
echo "op_hold_z = $&op_z"
echo "op_hold_err_mv = $&op_hold_err_mv"

alter @vinjz[acmag] = 1
ac dec 20 100 10g
alter @vinjz[acmag] = 0
alter @iinjz[acmag] = 1
ac dec 20 100 10g
let tv = -ac1.v(zamp)/ac1.v(zgate)
let idrv = ac2.i(vinjz)
let ti = idrv/(1 - idrv)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let gain_hold_db = db(loop_mag[0])
echo "gain_hold_db = $&gain_hold_db"
meas ac fc_hold_hz when loop_mag=1 fall=1
meas ac ph_hold find loop_ph at=fc_hold_hz
let pm_hold_deg = 180 + ph_hold

* track
alter @iinjz[acmag] = 0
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
let op_x = v(x)
let op_ocm = (v(voutp) + v(voutn))/2
let op_track_err_mv = 1e3*max(abs(op_x - tran1.tx), abs(op_ocm - tran1.tocm))
echo "op_track_x = $&op_x"
echo "op_track_err_mv = $&op_track_err_mv"

alter @vinjz[acmag] = 1
ac dec 20 100 10g
alter @vinjz[acmag] = 0
alter @iinjz[acmag] = 1
ac dec 20 100 10g
let tv = -ac3.v(zamp)/ac3.v(zgate)
let idrv = ac4.i(vinjz)
let ti = idrv/(1 - idrv)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let gain_track_db = db(loop_mag[0])
echo "gain_track_db = $&gain_track_db"
meas ac fc_track_hz when loop_mag=1 fall=1
meas ac ph_track find loop_ph at=fc_track_hz
let pm_track_deg = 180 + ph_track

echo "pm_hold_deg = $&ac2.pm_hold_deg"
echo "pm_track_deg = $&pm_track_deg"
let pm_deg = min(ac2.pm_hold_deg, pm_track_deg)
let op_err_mv = max(op1.op_hold_err_mv, op_track_err_mv)
echo "op_err_mv = $&op_err_mv"
echo "pm_deg = $&pm_deg"
.endc
.end
