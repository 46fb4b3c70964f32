TAMSA OTA in the differential hold loop, open-loop gain and loop phase margin by double injection at its outputs
* the other blocks come from their schematics where signoff supplies only the OTA
.include build/netlist/tamsa_sampler.spice
.include build/netlist/tamsa_cmfb.spice
.include build/netlist/tamsa_bias.spice
.include build/netlist/tamsa_lvtail.spice
.include benches/hold_loop.inc
xtail vdd 0 xt vbn vbnc tamsa_lvtail
.param vicm=0.9

.control
set num_threads=1
save v(topp) v(topn) v(cmfb) v(x) v(voutp) v(voutn) v(vinp) v(vinn)
+ v(xsp.flip_high) v(xsn.flip_high) v(xsp.in_high) v(xsn.in_high)
+ v(xop) v(xon) i(vtail) i(vinjp) i(vinjn)
tran 0.1n 1590n 0 1n uic
let vsupdc = @vsup[dc]
set vddv = $&vsupdc
* where .op needs the transient fallback, it must run long enough to settle the 10 Mohm paths
optran 1 1 1 1u 1m 0

* node voltages 40 ns into the sixteenth hold. The common-mode refresh halves the output common
* mode's error every cycle and leaves it within 0.1 mV of its final value by then at tt.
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

* hold, .op started from the transient
let out_mid = (tran1.hop + tran1.hon)/2
let top_mid = (tran1.htp + tran1.htn)/2
alterparam x_guess = $&tran1.hx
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
alter @vphi1[pulse] = [ 0 0 0 0.3n 0.3n 45.7n 100n ]
alter @vphi1e[pulse] = [ 0 0 0 0.3n 0.3n 44.7n 100n ]
alter @vphi2[pulse] = [ $vddv $vddv 48n 0.3n 0.3n 49.7n 100n ]
* ngspice's transient fallback for .op takes each source at t = 0, where vsup's ramp starts at 0 V
alter @vsup[pwl] = [ 0 $vddv 20n $vddv ]
op
let op_x = v(x)
let op_ocm = (v(voutp) + v(voutn))/2
let op_vod = v(voutp) - v(voutn)
let ref_ocm = (tran1.hop + tran1.hon)/2
let ref_vod = tran1.hop - tran1.hon
let op_hold_err_mv = 1e3*max(max(abs(op_x - tran1.hx), abs(op_ocm - ref_ocm)), abs(op_vod - ref_vod))
echo "hold operating point against the transient (mV): $&op_hold_err_mv"
echo "output common mode, tail node x (V): $&op_ocm $&op_x"

* voltage, then current injection, differential, from 1 Hz so that the first point is the dc gain
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 20 1 10g
let tv = -(v(xop) - v(xon))/(v(voutp) - v(voutn))
* the OTA alone, from its inputs (top plates) to its outputs, with the loop's loads on both
let ota = (v(xop) - v(xon))/(v(topp) - v(topn))
* feedback factor from the outputs to the top plates, at 1 MHz: above the bench paths' corners,
* which close the loop by their fixed 0.83 at dc, and far below crossover
let feedback = abs((v(topp) - v(topn))/(v(voutp) - v(voutn)))
meas ac beta find feedback at=1meg
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 20 1 10g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
let idrv = (i(vinjp) - i(vinjn))/2
let ti = idrv/(1 - idrv)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)

let ota_mag = abs(ac1.ota)
let gain_db = db(ota_mag[0])
let ota_ph = 180/pi*cph(ac1.ota)
let ota_sign = ota_ph[0]
let loop_db = db(loop_mag[0])
echo "gain_db = $&gain_db"
echo "beta = $&ac1.beta"
echo "phase of the OTA's gain at 1 Hz, outp against inp (deg): $&ota_sign"
echo "loop gain at 1 Hz (dB): $&loop_db"
meas ac fc_hz when loop_mag=1 fall=1
meas ac ph_fc find loop_ph at=fc_hz
* phase is taken from its low-frequency value, which is 0 for a negative loop
let ph_dc = loop_ph[0]
let pm_deg = 180 + ph_fc - 360*floor((ph_dc + 180)/360)
let fc_mhz = 1e-6*fc_hz
echo "crossover (MHz): $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
