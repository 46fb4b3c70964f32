* tamsa_sampler switch on-resistance
.include build/netlist/tamsa_sampler.spice
.include benches/levels.inc

* run selection, level and test currents, set by the control loop
.param level=0.9 on_in=1 on_flip=0
.param i_in=1m i_flip=0.2m i_top=0.2m

Vdd vdd 0 {vdd}
Vss vss 0 0

* boost capacitors charge while the phases are low, then one phase stays high
Vp1 p1s 0 pwl(0 0 50n 0 50.3n {vdd*on_in})
Vp1e p1es 0 pwl(0 0 50n 0 50.3n {vdd*on_in})
Vp2 p2s 0 pwl(0 0 50n 0 50.3n {vdd*on_flip})
Rp1 p1s phi1 200
Rp1e p1es phi1e 200
Rp2 p2s phi2 200

Vin in 0 {on_in*level + on_flip*0.9}
Vout out 0 {on_flip*level + on_in*0.85}
Vcm vcmi 0 {vcmi_level}

* +i then -i, so the chord is centred on the level. Ibot drives the bottom plate
* inside the cell, because neither switch has another terminal free.
Ibot 0 xs.bot pwl(0 0 55n 0 56n {on_in*i_in+on_flip*i_flip} 85n {on_in*i_in+on_flip*i_flip} 86n {-on_in*i_in-on_flip*i_flip})
Itop 0 top pwl(0 0 55n 0 56n {on_in*i_top} 85n {on_in*i_top} 86n {-on_in*i_top})

xs vdd vss in top out vcmi phi1 phi1e phi2 tamsa_sampler

.control
set num_threads=1
save v(in) v(out) v(top) v(vcmi) v(xs.bot)
let ron_in = vector(9)
let ron_flip = vector(9)
let ron_top = vector(9)
let i_in = 1e-3
let i_flip = 0.2e-3
let i_top = 0.2e-3
alterparam i_in = $&i_in
alterparam i_flip = $&i_flip
alterparam i_top = $&i_top

* input switch with phi1 high, 0.5 to 1.3 V
let k = 0
foreach lvl 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam level = $lvl
  alterparam on_in = 1
  alterparam on_flip = 0
  reset
  tran 50p 115n
  meas tran db_plus find v(xs.bot) at=84n > /dev/null
  meas tran db_minus find v(xs.bot) at=114n > /dev/null
  meas tran dt_plus find v(top) at=84n > /dev/null
  meas tran dt_minus find v(top) at=114n > /dev/null
  let ron_in[k] = (db_plus - db_minus)/(2*i_in)
  let ron_top[k] = (dt_plus - dt_minus)/(2*i_top)
  let k = k + 1
end

* flip switch with phi2 high, 0.55 to 1.35 V
let k = 0
foreach lvl 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35
  alterparam level = $lvl
  alterparam on_in = 0
  alterparam on_flip = 1
  reset
  tran 50p 115n
  meas tran db_plus find v(xs.bot) at=84n > /dev/null
  meas tran db_minus find v(xs.bot) at=114n > /dev/null
  let ron_flip[k] = (db_plus - db_minus)/(2*i_flip)
  let k = k + 1
end

print ron_in ron_flip ron_top
let ron_in_max_ohm = vecmax(ron_in)
let ron_in_min_ohm = vecmin(ron_in)
let ron_flip_max_ohm = vecmax(ron_flip)
let ron_top_ohm = vecmax(ron_top)
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_in_min_ohm = $&ron_in_min_ohm"
echo "ron_flip_max_ohm = $&ron_flip_max_ohm"
echo "ron_top_ohm = $&ron_top_ohm"
.endc
.end
