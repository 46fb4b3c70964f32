#!/usr/bin/env tclsh
# types out schematic/tamsa_sampler.sch; edit the table here, then run it from the project root

set out [expr {$argc > 0 ? [lindex $argv 0] : "schematic/tamsa_sampler.sch"}]

array set pins {
    nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pfet {S {20 -30} D {20 30} G {-20 0} B {20 0}}
    cap  {c0 {0 -30} c1 {0 30}}
}
array set symbol {
    nfet_01v8     {sky130_fd_pr/nfet_01v8.sym nfet}
    nfet_01v8_lvt {sky130_fd_pr/nfet_01v8_lvt.sym nfet}
    pfet_01v8     {sky130_fd_pr/pfet_01v8.sym pfet}
    cap_mim_m3_1  {sky130_fd_pr/cap_mim_m3_1.sym cap}
}

# model name W L nf {pin net ...} note
set devices {}

proc fet {model name w l nf d g s b note} {
    lappend ::devices [list $model $name $w $l $nf [list D $d G $g S $s B $b] $note]
}

proc mim {name w l c0 c1 note} {
    lappend ::devices [list cap_mim_m3_1 $name $w $l {} [list c0 $c0 c1 $c1] $note]
}

proc num {value} {
    return [format %g $value]
}

# phase buffers: the pin sees inverter a, inverter b restores the true phase
foreach {phase wn1 wn2} {phi1 1.5 1 phi1e 1 2 phi2 1 1} {
    set wp1 [num [expr {2 * $wn1}]]
    set wp2 [num [expr {2 * $wn2}]]
    fet nfet_01v8 Mn_${phase}_a $wn1 0.15 1 ${phase}_n $phase vss vss "W=$wn1: small pin load, delay matched"
    fet pfet_01v8 Mp_${phase}_a $wp1 0.15 1 ${phase}_n $phase vdd vdd "W=$wp1: edges matched to nmos"
    fet nfet_01v8 Mn_${phase}_b $wn2 0.15 1 ${phase}_t ${phase}_n vss vss "W=$wn2: same delay on every phase"
    fet pfet_01v8 Mp_${phase}_b $wp2 0.15 1 ${phase}_t ${phase}_n vdd vdd "W=$wp2: same delay on every phase"
}

# inverters c, d and e give the bootstraps a late complement (nl) of phi1 and phi2
foreach phase {phi1 phi2} {
    fet nfet_01v8 Mn_${phase}_c 0.42 0.15 1 ${phase}_nd ${phase}_t vss vss "W=0.42: slow stage, small load on the true phase"
    fet pfet_01v8 Mp_${phase}_c 0.42 0.15 1 ${phase}_nd ${phase}_t vdd vdd "W=0.42: slow stage"
    fet nfet_01v8 Mn_${phase}_d 0.42 0.15 1 ${phase}_td ${phase}_nd vss vss "W=0.42: slow stage"
    fet pfet_01v8 Mp_${phase}_d 0.42 0.15 1 ${phase}_td ${phase}_nd vdd vdd "W=0.42: slow stage, small overshoot into inverter e"
    fet nfet_01v8 Mn_${phase}_e 1.5 0.15 1 ${phase}_nl ${phase}_td vss vss "W=1.5: nl falls 0.2 to 0.4 ns after the true phase rises"
    fet pfet_01v8 Mp_${phase}_e 2 0.15 1 ${phase}_nl ${phase}_td vdd vdd "W=2: holds nl high against the Miller step of td"
}

# bootstrapped nmos switch from track (the driven side) to far, on while phase is high. At turn-on
# the top plate of Cb reaches the gate while the bottom plate is still held at vss, and the bottom
# plate is let go only on the late complement. At turn-off the bottom plate is pulled down first
# and the gate's discharge opens on the late complement, so no device carries the boosted gate
# voltage alone.
proc boot {tag phase track far wsw nfsw cbw swnote cbnote wtrk wtop wchg wlow wdrop wstk wdis wwait} {
    set g ${tag}_gate
    set lo ${tag}_low
    set hi ${tag}_high
    set ctl ${tag}_ctl
    set stk ${tag}_stack
    set foot ${tag}_foot
    set n ${phase}_n
    set t ${phase}_t
    set late ${phase}_nl
    fet nfet_01v8 Msw_$tag $wsw 0.15 $nfsw $far $g $track vss $swnote
    mim Cb_$tag $cbw $cbw $hi $lo $cbnote
    fet pfet_01v8 Mchg_$tag $wchg 0.15 1 $hi $g vdd $hi "W=$wchg: recharges Cb in the off phase, well on $hi"
    fet nfet_01v8 Mlow_$tag $wlow 0.15 1 $lo $late vss vss "W=$wlow: Cb bottom within 60 mV of vss while Cb charges the gate"
    fet nfet_01v8 Mdrop_$tag $wdrop 0.15 1 $lo $n vss vss "W=$wdrop: Cb bottom down from turn-off, so the gate falls with it"
    fet nfet_01v8 Mtrk_$tag $wtrk 0.15 1 $lo $g $track vss "W=$wtrk: Cb bottom follows $track"
    fet pfet_01v8 Mtop_$tag $wtop 0.15 1 $g $ctl $hi $hi "W=$wtop: Cb top onto gate, well on $hi"
    fet nfet_01v8 Mctl_$tag 1 0.15 1 $ctl $g $lo vss "W=1: holds Mtop_$tag gate at Cb bottom"
    fet nfet_01v8 Mon_$tag 0.7 0.15 1 $ctl $t $lo vss "W=0.7: starts the boost, small to couple little of $t into $ctl"
    fet pfet_01v8 Moff_$tag 0.42 0.15 1 $ctl $t vdd vdd "W=0.42: Mtop_$tag off while $phase is low, minimum for the same reason"
    fet nfet_01v8_lvt Mstk_$tag $wstk 0.15 2 $g vdd $stk vss "W=$wstk nf=2, lvt: conducts with its source high enough to keep VDS within 1.98 V, shared drain keeps $g light"
    fet nfet_01v8 Mdis_$tag $wdis 0.15 1 $stk $n $foot vss "W=$wdis: cuts the discharge first at turn-on, small to couple little of $n into $g"
    fet nfet_01v8 Mwait_$tag $wwait 0.15 1 $foot $late vss vss "W=$wwait: discharges the gate once Cb bottom is down"
}

boot in phi1 in bot 48 8 22 \
    "W=48 nf=8: Ron 22 to 24 ohm at tt, 33 at ss_hot" \
    "W=L=22: 1 pF, gate drive 0.87 vdd" \
    8 8 6 14 4 12 2 4
boot flip phi2 out bot 16 2 16 \
    "W=16 nf=2: Ron 71 ohm at tt, 96 at ss_hot" \
    "W=L=16: 0.5 pF, gate drive 0.89 vdd, settled 2 cycles after the ramp" \
    4 4 4 10 2 6 1 2

fet nfet_01v8 Mcm 4 0.15 1 top phi1e_t vcmi vss "W=4: 0.7 ns with Cs, about 2 fC of charge"
mim Cs 35 35 top bot "W=L=35: 2.5 pF, kT/C and offset budget"
mim Cdec 27 27 vcmi vss "W=L=27: 1.5 pF holds vcmi against the top plate"

# estimated wire loads, dropped once the cell is drawn
set wires {
    bot 10f in_gate 5f in_low 5f in_high 5f in_ctl 2f in_stack 2f in_foot 2f
    flip_gate 5f flip_low 4f flip_high 4f flip_ctl 2f flip_stack 2f flip_foot 2f
    phi1_n 3f phi1_t 3f phi1_nd 2f phi1_td 2f phi1_nl 3f phi1e_n 2f phi1e_t 3f
    phi2_n 3f phi2_t 3f phi2_nd 2f phi2_td 2f phi2_nl 3f
}

set ports {iopin vdd iopin vss ipin in iopin top iopin out iopin vcmi ipin phi1 ipin phi1e ipin phi2}

set lines {"v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"}
set label 0

proc label {x y net right} {
    incr ::label
    lappend ::lines "C {devices/lab_pin.sym} $x $y 0 [expr {$right ? 1 : 0}] {name=l$::label lab=$net}"
}

set index 0
foreach {kind net} $ports {
    incr index
    lappend lines "C {devices/$kind.sym} -400 [expr {-600 + 20 * ($index - 1)}] 0 0 {name=p$index lab=$net}"
}

set columns 6
set index 0
foreach device $devices {
    lassign $device model name w l nf pinnets note
    set x [expr {($index % $columns) * 320}]
    set y [expr {($index / $columns) * 220}]
    lassign $symbol($model) sym kind
    if {$kind eq "cap"} {
        set attributes "name=$name model=$model W=$w L=$l MF=1 spiceprefix=X"
    } else {
        set attributes "name=$name L=$l W=$w nf=$nf mult=1 model=$model spiceprefix=X"
    }
    lappend lines "C {$sym} $x $y 0 0 {$attributes}"
    dict for {pin offset} $pins($kind) {
        lassign $offset dx dy
        label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $pinnets $pin] [expr {$dx >= 0}]
    }
    lappend lines "T {$note} [expr {$x - 60}] [expr {$y + 50}] 0 0 0.2 0.2 {}"
    incr index
}

set y0 [expr {(([llength $devices] + $columns - 1) / $columns) * 220 + 100}]
set index 0
foreach {net value} $wires {
    set x [expr {($index % $columns) * 320}]
    set y [expr {$y0 + ($index / $columns) * 160}]
    lappend lines "C {devices/capa.sym} $x $y 0 0 {name=Cw_$net m=1 value=$value footprint=1206 device=\"ceramic capacitor\"}"
    label $x [expr {$y - 30}] $net 1
    label $x [expr {$y + 30}] vss 1
    incr index
}

lappend lines "T {wire loads, estimated until the cell is drawn} 0 [expr {$y0 - 80}] 0 0 0.3 0.3 {}"
lappend lines "T {generated by schematic/tamsa_sampler.tcl: edit the script, not this file} -400 -700 0 0 0.3 0.3 {}"
set handle [open $out w]
puts $handle [join $lines "\n"]
close $handle
