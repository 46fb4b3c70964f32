TAMSA OTA open-loop gain and differential hold-loop margin, block bench

vsup vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbnc vbn vbcm tamsa_bias

* open loop, inputs at 0.3 V, 1.7 pF a side
itail_open 0 tail_open 120u
vinp_open inp_open 0 dc 0.3 ac 0.5
vinn_open inn_open 0 dc 0.3 ac 0.5 180
xopen vdd 0 inp_open inn_open outp_open outn_open tail_open cmfb_open vbp vbpc vbnc vbn tamsa_ota
clp_open outp_open 0 1.7p
cln_open outn_open 0 1.7p

* output common mode to 0.85 V through a bench-only loop on cmfb, too slow to act above 1 mHz
bcm_open cmdrive_open 0 v = max(0, min(v(vdd), v(vbcm) + 1000*((v(outp_open) + v(outn_open))/2 - 0.85)))
rcm_open cmdrive_open cmfb_open 1meg
ccm_open cmfb_open 0 1

* hold configuration: 2.5 pF from each output back to its input, 0.5 pF from input to ground
* the explicit load is 1.28 pF, so that with the 0.42 pF of the divider each output sees 1.7 pF
itail_hold 0 tail_hold 120u
xhold vdd 0 xp xn outp outn tail_hold cmfb_hold vbp vbpc vbnc vbn tamsa_ota
clp outp 0 1.28p
cln outn 0 1.28p
cfp outp yp 2.5p
cfn outn yn 2.5p
cpp yp 0 0.5p
cpn yn 0 0.5p
vcmi cmi 0 0.3
rbp yp cmi 1g
rbn yn cmi 1g
bcm_hold cmdrive_hold 0 v = max(0, min(v(vdd), v(vbcm) + 1000*((v(outp) + v(outn))/2 - 0.85)))
rcm_hold cmdrive_hold cmfb_hold 1meg
ccm_hold cmfb_hold 0 1

* loop broken at the gates: series voltage and shunt current injection, differential
vinjp xp yp dc 0 ac 0
vinjn xn yn dc 0 ac 0
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0

.control
set num_threads=1
op
let ocm_open = (v(outp_open) + v(outn_open))/2
let ocm_hold = (v(outp) + v(outn))/2
let cmfb_hold = v(cmfb_hold)
let bcm = v(vbcm)
let tail_hold = v(tail_hold)
let fold = v(xhold.fold_p)
let load = v(xhold.load_p)
echo "output common mode, open and hold (V): $&ocm_open $&ocm_hold"
echo "cmfb against vbcm (V): $&cmfb_hold $&bcm"
echo "tail, fold_p, load_p (V): $&tail_hold $&fold $&load"

* voltage injection, then current injection (Tian)
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1 3g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1 3g

* open-loop gain from the first run
let gain = (ac1.v(outp_open) - ac1.v(outn_open))/(ac1.v(inp_open) - ac1.v(inn_open))
let gain_mag = abs(gain)
let gain_db = db(gain_mag[0])
let gain_ph = 180/pi*cph(gain)
let sign_ph = gain_ph[0]
echo "gain_db = $&gain_db"
echo "phase of outp against inp at 1 Hz (deg): $&sign_ph"
meas ac ugf_hz when gain_mag=1 fall=1
let ugf_mhz = 1e-6*ugf_hz
echo "ugf_mhz = $&ugf_mhz"

* loop gain, positive for negative feedback above the 50 Hz corner of the 1 Gohm paths
let vx = (ac1.v(xp) - ac1.v(xn))/2
let iv = (ac1.i(vinjp) - ac1.i(vinjn))/2
let vx2 = (v(xp) - v(xn))/2
let iv2 = (i(vinjp) - i(vinjn))/2
let loop = -1/(1 - 1/(2*(iv*vx2 - vx*iv2) + vx + iv2))
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_hz when loop_mag=1 fall=1
meas ac ph_fc find loop_ph at=fc_hz
let fc_mhz = 1e-6*fc_hz
let pm_deg = 180 + ph_fc
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
