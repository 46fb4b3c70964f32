TAMSA output reset and CMFB switch on-resistance, 0.55 to 1.35 V

vsup vdd 0 {vdd}
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* every switch terminal at the same level, one driven at a time by ac
voutp outp 0 dc 0.85 ac 0
voutn outn 0 dc 0.85 ac 0
vcmfb cmfb 0 dc 0.85 ac 0
vvocm vocm 0 dc 0.85 ac 0
vvbcm vbcm 0 dc 0.85 ac 0

xdut vdd 0 outp outn cmfb vocm vbcm phi1 phi2 tamsa_cmfb

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set reset_max = 0
set cmfb_max = 0
echo "level_v ron_reset_ohm ron_out_ohm ron_bias_ohm"

foreach level 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35
  alter voutp dc = $level
  alter voutn dc = $level
  alter vcmfb dc = $level
  alter vvocm dc = $level
  alter vvbcm dc = $level

  * reset alone: with phi2 off the refresh plates float at dc
  alter vphi2 dc = 0
  alter voutp ac = 1
  ac lin 1 1 1
  let ron = 1/mag(i(voutp))
  set ron_reset = "$&ron"
  let worst = $reset_max
  if ron > worst
    set reset_max = "$&ron"
  end
  alter voutp ac = 0

  * phi1 and phi2 both on: two equal switches in series on each side, two sides in parallel
  alter vphi2 dc = $supply
  alter vvocm ac = 1
  ac lin 1 1 1
  let ron = 1/mag(i(vvocm))
  set ron_out = "$&ron"
  let worst = $cmfb_max
  if ron > worst
    set cmfb_max = "$&ron"
  end
  alter vvocm ac = 0

  alter vvbcm ac = 1
  ac lin 1 1 1
  let ron = 1/mag(i(vvbcm))
  set ron_bias = "$&ron"
  let worst = $cmfb_max
  if ron > worst
    set cmfb_max = "$&ron"
  end
  alter vvbcm ac = 0

  echo "$level $ron_reset $ron_out $ron_bias"
end

echo "ron_reset_max_ohm = $reset_max"
echo "ron_cmfb_max_ohm = $cmfb_max"
.endc
.end
