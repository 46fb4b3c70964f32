tail source output resistance and current against its output voltage
.include build/netlist/tamsa_bias.spice

* lowest vdd - x of the running circuit, which make crossings takes from the window bench
.param vdx_low=0.25
.csparam vdx_low={vdx_low}

vdd vdd 0 {vdd}
iref vdd iref dc 20u
xbias vdd 0 iref vbp vbpc vbnc vbn vbcm tamsa_bias
xdut vdd 0 x vbn vbnc tamsa_lvtail

* x is held from the supply, so the source value is vdd - x
vx vdd x dc 0.6 ac 1

* single transistor of M2's size, its gate found at vdd - x = 0.6 V
* on a supply of its own, so that the tail can be switched off while its gate is searched
vdds vdds 0 {vdd}
xsingle xs gs vdds vdds sky130_fd_pr__pfet_01v8_lvt L=0.6 W=256 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vxs vdds xs dc 0.6 ac 1
vgs vdds gs dc 0.4

* copy of the amplifier's output device M5 at M5's terminal voltages, read for its vdsat,
* so the headroom figures do not depend on device names inside the cell
ez zcopy 0 xdut.z 0 1
es scopy 0 xdut.s 0 1
xm5copy zcopy x scopy 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=192 nf=64
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* reference current at vdd - x = 0.6 V
op
let i_ref = -i(vx)
set i_ref_value = $&i_ref
let v_supply = v(vdd)
set v_supply_value = $&v_supply
let v_end = v_supply - 0.45 + 1e-3
set v_end_value = $&v_end

* gate of the single transistor for the same current, coarse then fine, with the tail and bias
* off: on, each point solved the tail's high-gain loop again through gmin stepping. The coarse
* sweep starts with the gate 0.3 V above vdd, where the single transistor carries less than any
* tail that is on
alter vdd dc = 0
alter iref dc = 0
dc vgs -0.3 $v_supply_value 10e-3
let i_single = -i(vxs)
meas dc vsg_coarse find v-sweep when i_single=$i_ref_value
let fine_start = vsg_coarse - 12e-3
let fine_stop = vsg_coarse + 12e-3
dc vgs $&fine_start $&fine_stop 0.5e-3
let i_single = -i(vxs)
meas dc vsg_single find v-sweep when i_single=$i_ref_value
alter vgs dc = $&vsg_single
alter vdd dc = $v_supply_value
alter iref dc = 20u

* headroom of the amplifier's output device M5
foreach vdx 0.25 0.4
  alter vx dc = $vdx
  op
  let vdsat5 = @m.xm5copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = v(xdut.z) - v(xdut.s) - vdsat5
  let tag = 100*$vdx
  echo "vz_0$&tag = $&v(xdut.z)"
  echo "vamp_src_0$&tag = $&v(xdut.s)"
  echo "vds_margin_0$&tag = $&margin"
  let y_minus_x = v(xdut.y) - v(x)
  echo "y_minus_x_0$&tag = $&y_minus_x"
end

* and at the running circuit's lowest vdd - x
alter vx dc = $&vdx_low
op
let vdsat5 = @m.xm5copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = v(xdut.z) - v(xdut.s) - vdsat5
echo "vz_run = $&v(xdut.z)"
echo "vamp_src_run = $&v(xdut.s)"
echo "vds_margin_run = $&margin"

* output resistance at 1 Hz
* the last row, marked 1, is the running circuit's lowest point
echo "vdx rout_tail_ohm rout_single_ohm running" > tail_rout.txt
foreach vdx 0.25 0.3 0.4 0.5 0.6
  alter vx dc = $vdx
  alter vxs dc = $vdx
  ac lin 1 1 1
  let rout_tail = real(-1/i(vx))
  let rout_single = real(-1/i(vxs))
  echo "$vdx $&rout_tail $&rout_single 0" >> tail_rout.txt
end
alter vx dc = $&vdx_low
alter vxs dc = $&vdx_low
ac lin 1 1 1
let rout_tail = real(-1/i(vx))
let rout_single = real(-1/i(vxs))
echo "$&vdx_low $&rout_tail $&rout_single 1" >> tail_rout.txt

* the loop's gain falls above a few MHz, so the ratio is printed there too, at vdd - x = 0.25 V
alter vx dc = 0.25
alter vxs dc = 0.25
ac lin 1 1meg 1meg
let ratio = abs(1/i(vx))/abs(1/i(vxs))
echo "rout_ratio_1mhz = $&ratio"
ac lin 1 3meg 3meg
let ratio = abs(1/i(vx))/abs(1/i(vxs))
echo "rout_ratio_3mhz = $&ratio"
ac lin 1 10meg 10meg
let ratio = abs(1/i(vx))/abs(1/i(vxs))
echo "rout_ratio_10mhz = $&ratio"

* current from x = 0.45 V up to vdd - 0.25 V, or up to vdd - vdx_low on the same 10 mV grid
* where the running circuit goes higher
alter vx dc = 0.6
let below = ceil((0.25 - vdx_low) / 0.01 - 1e-6)
let below = (below + abs(below)) / 2
let v_start = 0.25 - 0.01 * below
dc vx $&v_start $v_end_value 0.01
let x_v = v(x)
let i_tail_a = -i(vx)
setscale x_v
set wr_singlescale
set wr_vecnames
wrdata tail_dc.txt i_tail_a
.endc

.end
