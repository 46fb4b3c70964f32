TAMSA differential hold loop, phase margin by double injection at the OTA outputs
.include benches/hold_loop.inc
xtail vdd 0 x vbn vbnc tamsa_lvtail
.param vicm=0.9

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
tran 0.1n 590n 0 0.5n

* charge on the held nodes, 40 ns into the sixth hold
let ocm = (v(voutp) + v(voutn))/2
meas tran htp find v(topp) at=588n
meas tran htn find v(topn) at=588n
meas tran hcm find v(cmfb) at=588n
meas tran hfp find v(xsp.flip_high) at=588n
meas tran hfn find v(xsn.flip_high) at=588n
meas tran hip find v(xsp.in_high) at=588n
meas tran hin find v(xsn.in_high) at=588n
meas tran hx find v(x) at=588n
meas tran hocm find ocm at=588n
alter vhtp dc = $&htp
alter vhtn dc = $&htn
alter vhcm dc = $&hcm
alter vhfp dc = $&hfp
alter vhfn dc = $&hfn
alter vhip dc = $&hip
alter vhin dc = $&hin

* hold phase held by the clock sources
let vddv = @vsup[dc]
alter vphi2 dc = $&vddv
op
let op_topp = v(topp)
let op_topn = v(topn)
let op_x = v(x)
let op_ocm = (v(voutp) + v(voutn))/2
let op_cmfb = v(cmfb)
let op_err_mv = 1e3*max(abs(op_x - tran1.hx), abs(op_ocm - tran1.hocm))
echo "op_topp = $&op_topp"
echo "op_topn = $&op_topn"
echo "op_x = $&op_x"
echo "op_ocm = $&op_ocm"
echo "op_cmfb = $&op_cmfb"
echo "op_err_mv = $&op_err_mv"

* voltage, then current injection, differential
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 20 100 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 20 100 10g

let tv = -(ac1.v(xop) - ac1.v(xon))/(ac1.v(voutp) - ac1.v(voutn))
let idrv = (ac2.i(vinjp) - ac2.i(vinjn))/2
let ti = idrv/(1 - idrv)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let gain_db = db(loop_mag[0])
echo "gain_db = $&gain_db"
meas ac fc_hz when loop_mag=1 fall=1
meas ac ph_fc find loop_ph at=fc_hz
let pm_deg = 180 + ph_fc
echo "pm_deg = $&pm_deg"
.endc
.end
