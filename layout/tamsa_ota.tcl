# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tamsa_ota.tcl

# sizes as in schematic/tamsa_ota.sch: name model W L nf, and fingers per unit in the
# pair's and the sinks' arrays
set sizes {
    Min_p    pfet_01v8_lvt  440  1.1   40   2
    Min_n    pfet_01v8_lvt  440  1.1   40   2
    Msink_p  nfet_01v8       74  2     10   1
    Msink_n  nfet_01v8       74  2     10   1
    Mcm_p    nfet_01v8       74  2     10   1
    Mcm_n    nfet_01v8       74  2     10   1
    Mcasn_p  nfet_01v8       16  1      2   2
    Mcasn_n  nfet_01v8       16  1      2   2
    Mcasp_p  pfet_01v8      160  1     10  10
    Mcasp_n  pfet_01v8      160  1     10  10
    Mload_p  pfet_01v8       48  1      6   6
    Mload_n  pfet_01v8       48  1      6   6
}
set output build/layout/tamsa_ota.gds

# widest pair row, in units of both sides
set pair_row_units 10

foreach {name model w l nf unit} $sizes {
    dict set size $name [dict create model $model w $w l $l nf $nf unit $unit]
}
proc size {name key} {
    return [dict get $::size $name $key]
}

# wiring rules (um)
set track_pitch 0.6
set track_width 0.3
set column_width 0.26
set lane_pitch 1.0
set lane_width 0.4
set tap_width 0.41
set clearance 0.6
set margin 0.4
set block_gap 1.2
set pitch_extra [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]

proc i {um} {
    return [expr {round($um / [cif scale out])}]
}

proc um {internal} {
    return [expr {$internal * [cif scale out]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# vias are painted last, so that no wire painted later covers a cut
set vias {}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    lappend ::vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend ::vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc track {y x1 x2} {
    set half [expr {$::track_width / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc lane {x y1 y2} {
    set half [expr {$::lane_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.3}]
}

# one generated device per row, its fingers wired in the top cell
proc device_def {model w l nf} {
    set key "$model $w $l $nf"
    if {[dict exists $::defs $key]} {
        return [dict get $::defs $key]
    }
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe {*}$params
    set cell [instance list celldef probe]
    select cell probe
    delete

    # the generator centres its bounding box, so find the diffusion and the gate pads in it
    load $cell
    select top cell
    set bbox [box values]
    select clear
    select area [expr {[string index $model 0] eq "p" ? "pdiff" : "ndiff"}]
    set diff [select bbox]
    select clear
    select top cell
    select area pc
    set pads [select bbox]
    select clear
    load tamsa_ota
    set centre [um [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]]
    set def [dict create cell $cell offset $centre \
        pad [expr {[um [expr {([lindex $pads 1] + [lindex $pads 3]) / 2.0}]] - $centre}] \
        halfx [um [lindex $bbox 2]]]
    dict set ::defs $key $def
    return $def
}
set defs [dict create]

# gates: gate net of each finger; columns: net of each source/drain column
proc row_make {name model w l gates columns} {
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} {
        error "$name: $nf fingers need [expr {$nf + 1}] columns"
    }
    set def [device_def $model $w $l $nf]
    return [dict merge $def [dict create name $name w $w l $l nf $nf gates $gates columns $columns \
        pitch [expr {$l + $::pitch_extra}]]]
}

# local extents: gate side above the origin, columns below
proc row_gate_edge {row ntracks} {
    return [expr {[dict get $row pad] + 0.25 + $::track_pitch * $ntracks}]
}

proc row_column_edge {row ntracks} {
    return [expr {[dict get $row w] / 2.0 + 0.2 + $::track_pitch * $ntracks}]
}

proc row_place {row x y dir} {
    set orient [expr {$dir > 0 ? "0" : "v"}]
    set origin [expr {$y - $dir * [dict get $row offset]}]
    getcell [dict get $row cell] $orient child 0 0 parent [i $x] [i $origin]
    identify [dict get $row name]
    return [dict merge $row [dict create x $x y $y dir $dir]]
}

proc column_x {row k} {
    return [expr {[dict get $row x] + ($k - [dict get $row nf] / 2.0) * [dict get $row pitch]}]
}

proc finger_x {row j} {
    return [expr {[column_x $row $j] + [dict get $row pitch] / 2.0}]
}

proc local_y {row y} {
    return [expr {[dict get $row y] + [dict get $row dir] * $y}]
}

proc gate_track_y {row slot} {
    return [local_y $row [expr {[dict get $row pad] + 0.55 + $::track_pitch * $slot}]]
}

proc column_track_y {row slot} {
    return [local_y $row [expr {-[dict get $row w] / 2.0 - 0.5 - $::track_pitch * $slot}]]
}

# straps over the gate pads of equal nets, end fingers tied to their outer column
proc row_gates {row} {
    set gates [dict get $row gates]
    set columns [dict get $row columns]
    set nf [dict get $row nf]
    set pad [dict get $row pad]
    set padw [expr {([dict get $row l] - 0.04) / 2.0}]
    set groups {}
    set start 0
    for {set j 1} {$j <= $nf} {incr j} {
        if {$j == $nf || [lindex $gates $j] ne [lindex $gates $start]} {
            lappend groups [list [lindex $gates $start] $start [expr {$j - 1}]]
            set start $j
        }
    }
    foreach group $groups {
        lassign $group net first last
        rect m1 [expr {[finger_x $row $first] - $padw}] [local_y $row [expr {$pad - 0.115}]] \
            [expr {[finger_x $row $last] + $padw}] [local_y $row [expr {$pad + 0.115}]]
        if {$first == 0 && $net eq [lindex $columns 0]} {
            set outer [column_x $row 0]
        } elseif {$last == $nf - 1 && $net eq [lindex $columns end]} {
            set outer [column_x $row $nf]
        } else {
            continue
        }
        rect m1 [expr {$outer - 0.13}] [local_y $row [expr {[dict get $row w] / 2.0 - 0.5}]] \
            [expr {$outer + 0.13}] [local_y $row [expr {$pad + 0.115}]]
        rect m1 [expr {$outer - 0.13}] [local_y $row [expr {$pad - 0.115}]] \
            [finger_x $row [expr {$first == 0 ? 0 : $nf - 1}]] [local_y $row [expr {$pad + 0.115}]]
    }
    return $groups
}

# stubs from the gate straps of net up to its track
proc row_gate_track {row groups net slot} {
    set y [gate_track_y $row $slot]
    set pad [dict get $row pad]
    foreach group $groups {
        lassign $group gnet first last
        if {$gnet ne $net} continue
        set x [expr {([finger_x $row $first] + [finger_x $row $last]) / 2.0}]
        rect m1 [expr {$x - 0.13}] [local_y $row $pad] [expr {$x + 0.13}] $y
        via1 $x $y
    }
    return $y
}

# source and drain columns of net down to its track
proc row_column_track {row net slot} {
    set y [column_track_y $row $slot]
    set k 0
    foreach column [dict get $row columns] {
        if {$column eq $net} {
            set x [column_x $row $k]
            rect m1 [expr {$x - $::column_width / 2.0}] [local_y $row [expr {-[dict get $row w] / 2.0 + 0.3}]] \
                [expr {$x + $::column_width / 2.0}] [expr {$y - [dict get $row dir] * 0.18}]
            via1 $x $y
        }
        incr k
    }
    return $y
}

proc row_left {row} {
    return [expr {[column_x $row 0] - 0.3}]
}

proc row_right {row} {
    return [expr {[column_x $row [dict get $row nf]] + 0.3}]
}

# tap ring just outside the free area x1 y1 x2 y2, with bars across it from the
# heights in bars; returns its outer edge
proc ring {type x1 y1 x2 y2 {bars {}}} {
    set t $::tap_width
    if {$type eq "n"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    set sides [list \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1] \
        [list [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}]] \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}]] \
        [list $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]]
    foreach bar $bars {
        lappend sides [list [expr {$x1 - $t}] $bar [expr {$x2 + $t}] [expr {$bar + $t}]]
    }
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect m1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    set outer [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]
    if {$type eq "n"} {
        lassign $outer a b c d
        set outer [list [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]]
        rect nwell {*}$outer
    }
    return $outer
}

proc ring_side {x} {
    return [expr {$x < 0 ? $x - $::tap_width / 2.0 : $x + $::tap_width / 2.0}]
}

# ports in the order of the schematic's subcircuit
set ports {vdd vss inp inn outp outn tail cmfb vbp vbpc vbnc vbn}
set labelled {}
proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $::ports $name] + 1}]
    lappend ::labelled $name
}

# Matched devices, each given as name, gate net and drain net: the finger count of the size
# table and the same finger centroid in x and y, to 1 nm
proc check_centroid {rows a b} {
    foreach device [list $a $b] {
        set name [lindex $device 0]
        set count($name) 0
        set sum_x($name) 0.0
        set sum_y($name) 0.0
    }
    foreach row $rows {
        set columns [dict get $row columns]
        set j 0
        foreach gate [dict get $row gates] {
            foreach device [list $a $b] {
                lassign $device name net drain
                if {$gate eq $net && $drain in [lrange $columns $j $j+1]} {
                    incr count($name)
                    set sum_x($name) [expr {$sum_x($name) + [finger_x $row $j]}]
                    set sum_y($name) [expr {$sum_y($name) + [dict get $row y]}]
                }
            }
            incr j
        }
    }
    set a [lindex $a 0]
    set b [lindex $b 0]
    foreach name [list $a $b] {
        if {$count($name) != [size $name nf]} {
            error "centroid: $count($name) fingers of $name drawn, [size $name nf] in the size table"
        }
    }
    set dx [expr {$sum_x($a) / $count($a) - $sum_x($b) / $count($b)}]
    set dy [expr {$sum_y($a) / $count($a) - $sum_y($b) / $count($b)}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        error [format "centroid: fingers of %s and %s are %.3f um apart in x and %.3f um in y" $a $b $dx $dy]
    }
    puts "centroid: $a and $b, $count($a) and $count($b) fingers, centred"
}

# common-centroid order of units: ABBA along a row, rows in ABBA too
proc unit_b {index} {
    return [expr {(($index + 1) / 2) % 2}]
}

drc off
units internal
load tamsa_ota

# the two sides must be drawn alike
foreach name {Min_p Min_n Msink_n Mcm_p Mcm_n Mcasn_n Mcasp_n Mload_n} twin {Min_n Min_p Msink_p Msink_p Msink_p Mcasn_p Mcasp_p Mload_p} {
    foreach key {model w l nf unit} {
        if {[size $name $key] ne [size $twin $key]} {
            error "$name and $twin differ in $key; the drawing needs them equal"
        }
    }
}

# input pair rows: units of the pair's fingers, a dummy finger at each end
set pair_unit [size Min_p unit]
set pair_units [expr {[size Min_p nf] / $pair_unit}]
if {$pair_unit % 2 || [size Min_p nf] % $pair_unit} {
    error "pair: $pair_unit fingers a unit do not divide [size Min_p nf] or leave a drain outside"
}
set pair_rows 2
while {2 * $pair_units / $pair_rows > $pair_row_units && 2 * $pair_units % (2 * $pair_rows) == 0} {
    incr pair_rows 2
}
if {2 * $pair_units % $pair_rows} {
    error "pair: $pair_units units a side do not fill $pair_rows rows"
}
set pair_w [expr {double([size Min_p w]) / [size Min_p nf]}]
set per_row [expr {2 * $pair_units / $pair_rows}]
set pair {}
for {set r 0} {$r < $pair_rows} {incr r} {
    set gates tail
    set columns {tail tail}
    for {set u 0} {$u < $per_row} {incr u} {
        if {[unit_b $u] ^ [unit_b $r]} {
            set net inn
            set drain fold_n
        } else {
            set net inp
            set drain fold_p
        }
        for {set f 0} {$f < $pair_unit} {incr f} {
            lappend gates $net
            lappend columns [expr {$f % 2 ? "tail" : $drain}]
        }
    }
    lappend gates tail
    lappend columns tail
    lappend pair [row_make pair$r [size Min_p model] $pair_w [size Min_p l] $gates $columns]
}

# Folding sinks: a unit holds fingers of Msink and Mcm of one side about their drain. Each odd
# row is its even neighbour mirrored with the sides swapped, so that the vbn and cmfb wiring
# couples alike into fold_p and fold_n.
set sink_unit [size Msink_p unit]
if {[size Msink_p nf] % $sink_unit || [size Msink_p nf] != [size Mcm_p nf]} {
    error "sinks: Msink and Mcm must have equal finger counts"
}
set sink_units [expr {[size Msink_p nf] / $sink_unit}]
set sink_rows [expr {$sink_units % 2 ? 2 : 4}]
if {$sink_units % 2} {
    puts "warning: sinks: $sink_units units a side leave the rows' centroids apart"
}
set sink_w [expr {double([size Msink_p w]) / [size Msink_p nf]}]
set per_row [expr {2 * $sink_units / $sink_rows}]
set sinks {}
for {set r 0} {$r < $sink_rows} {incr r} {
    set gates vss
    set columns {vss vss}
    for {set u 0} {$u < $per_row} {incr u} {
        if {$r % 2} {
            set mirror [expr {$per_row - 1 - $u}]
            set drain [expr {[unit_b $mirror] ^ [unit_b [expr {$r - 1}]] ? "fold_p" : "fold_n"}]
            set order [expr {$mirror % 2 ? {vbn cmfb} : {cmfb vbn}}]
        } else {
            set drain [expr {[unit_b $u] ^ [unit_b $r] ? "fold_n" : "fold_p"}]
            set order [expr {$u % 2 ? {cmfb vbn} : {vbn cmfb}}]
        }
        foreach net $order {
            for {set f 0} {$f < $sink_unit} {incr f} {
                lappend gates $net
            }
        }
        for {set f 0} {$f < 2 * $sink_unit} {incr f} {
            lappend columns [expr {$f % 2 ? "vss" : $drain}]
        }
    }
    lappend gates vss
    lappend columns vss
    lappend sinks [row_make sink$r [size Msink_p model] $sink_w [size Msink_p l] $gates $columns]
}

# single devices of each side, sources on the outer columns
proc single {name source drain gate} {
    set nf [size $name nf]
    set gates [lrepeat $nf $gate]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : $source}]
    }
    return [row_make $name [size $name model] [expr {double([size $name w]) / $nf}] [size $name l] $gates $columns]
}
set casn_p [single Mcasn_p fold_p outp vbnc]
set casn_n [single Mcasn_n fold_n outn vbnc]
set casp_p [single Mcasp_p load_p outp vbpc]
set casp_n [single Mcasp_n load_n outn vbpc]
set load_p [single Mload_p vdd load_p vbp]
set load_n [single Mload_n vdd load_n vbp]

# x plan: every ring has the same inner width, lanes run up both sides outside them
set side_gap 2.0
set casn_x [expr {$side_gap / 2.0 + [dict get $casn_p halfx]}]
set casp_x [expr {$side_gap / 2.0 + max([dict get $casp_p halfx], [dict get $load_p halfx])}]
set inner [expr {$casn_x + [dict get $casn_p halfx]}]
set inner [expr {max($inner, $casp_x + max([dict get $casp_p halfx], [dict get $load_p halfx]))}]
foreach row [concat $pair $sinks] {
    set inner [expr {max($inner, [dict get $row halfx])}]
}
set inner [expr {$inner + $clearance}]
set outer_x [expr {$inner + $tap_width + 0.18}]
set lane_fold [expr {$outer_x + 0.8}]
set lane_signal [expr {$lane_fold + $lane_pitch}]
set lane_bias [expr {$lane_signal + $lane_pitch}]
set edge_x [expr {$lane_bias + 0.8}]

# pair block: rows in pairs facing each other across their column channels
set y [expr {0.8 + 0.18 + $tap_width}]
set pair_bottom $y
set r0 [lindex $pair 0]
set y [expr {$y + $margin + [row_gate_edge $r0 2]}]
set rows {}

# n-tap bars between row pairs, since four rows leave their middle over 15 um from a tap (LU.3)
set bars {}
set r 0
foreach row $pair {
    set dir [expr {$r % 2 ? 1 : -1}]
    if {$r > 0 && $r % 2 == 0} {
        lappend bars [expr {$y + $margin}]
        set y [expr {$y + 2 * $margin + $tap_width}]
    }
    if {$r > 0} {
        set y [expr {$y + ($r % 2 ? [row_column_edge $row 3] : [row_gate_edge $row 2])}]
    }
    set row [row_place $row 0 $y $dir]
    lappend rows $row
    set y [expr {$y + ($r % 2 ? [row_gate_edge $row 2] : [row_column_edge $row 3])}]
    incr r
}
set pair $rows
check_centroid $pair {Min_p inp fold_p} {Min_n inn fold_n}
set pair_top [expr {$y + $margin}]
set pair_outer [ring n [expr {-$inner}] $pair_bottom $inner $pair_top $bars]

set r 0
set inp_ys {}
set inn_ys {}
set foldp_ys {}
set foldn_ys {}
foreach row $pair {
    set groups [row_gates $row]
    set flip [expr {$r % 2}]
    set yp [row_gate_track $row $groups inp $flip]
    set yn [row_gate_track $row $groups inn [expr {1 - $flip}]]
    track $yp [expr {-$lane_signal}] [row_right $row]
    track $yn [row_left $row] $lane_signal
    lappend inp_ys $yp
    lappend inn_ys $yn
    set yt [row_column_track $row tail 0]
    track $yt [ring_side [expr {-$inner}]] [ring_side $inner]
    via1 [ring_side [expr {-$inner}]] $yt
    via1 [ring_side $inner] $yt
    set yp [row_column_track $row fold_p [expr {1 + $flip}]]
    set yn [row_column_track $row fold_n [expr {2 - $flip}]]
    track $yp [expr {-$lane_fold}] [row_right $row]
    track $yn [row_left $row] $lane_fold
    lappend foldp_ys $yp
    lappend foldn_ys $yn
    incr r
}
foreach yp $inp_ys yn $inn_ys {
    via2 [expr {-$lane_signal}] $yp
    via2 $lane_signal $yn
}
lane [expr {-$lane_signal}] 0.3 [tcl::mathfunc::max {*}$inp_ys]
lane $lane_signal 0.3 [tcl::mathfunc::max {*}$inn_ys]
label_port inp m3 [expr {-$lane_signal - 0.2}] 0 [expr {-$lane_signal + 0.2}] 0.4
label_port inn m3 [expr {$lane_signal - 0.2}] 0 [expr {$lane_signal + 0.2}] 0.4
label_port tail m1 -1 [expr {$pair_bottom - $tap_width + 0.06}] 1 [expr {$pair_bottom - 0.06}]

# sinks and NMOS cascodes in one substrate ring
set y [expr {[lindex $pair_outer 3] + $block_gap + $tap_width}]
set nmos_bottom $y
set r0 [lindex $sinks 0]
set y [expr {$y + $margin + [row_gate_edge $r0 2]}]
set rows {}
set bars {}
set r 0
foreach row $sinks {
    set dir [expr {$r % 2 ? 1 : -1}]
    if {$r > 0 && $r % 2 == 0} {
        lappend bars [expr {$y + $margin}]
        set y [expr {$y + 2 * $margin + $tap_width}]
    }
    if {$r > 0} {
        set y [expr {$y + ($r % 2 ? [row_column_edge $row 3] : [row_gate_edge $row 2])}]
    }
    set row [row_place $row 0 $y $dir]
    lappend rows $row
    set y [expr {$y + ($r % 2 ? [row_gate_edge $row 2] : [row_column_edge $row 3])}]
    incr r
}
set sinks $rows
check_centroid $sinks {Msink_p vbn fold_p} {Msink_n vbn fold_n}
check_centroid $sinks {Mcm_p cmfb fold_p} {Mcm_n cmfb fold_n}
lappend bars [expr {$y + $margin}]
set y [expr {$y + 2 * $margin + $tap_width + [row_gate_edge $casn_p 1]}]
set casn_p [row_place $casn_p [expr {-$casn_x}] $y -1]
set casn_n [row_place $casn_n $casn_x $y -1]
set y [expr {$y + [row_column_edge $casn_p 2]}]
set nmos_top [expr {$y + $margin}]
set nmos_outer [ring p [expr {-$inner}] $nmos_bottom $inner $nmos_top $bars]

set r 0
set vbn_ys {}
set cmfb_ys {}
foreach row $sinks {
    set groups [row_gates $row]
    set flip [expr {$r % 2}]
    set yb [row_gate_track $row $groups vbn $flip]
    set yc [row_gate_track $row $groups cmfb [expr {1 - $flip}]]
    track $yb [expr {-$lane_signal}] $lane_signal
    track $yc [expr {-$lane_bias}] $lane_bias
    lappend vbn_ys $yb
    lappend cmfb_ys $yc
    set yv [row_column_track $row vss 0]
    track $yv [ring_side [expr {-$inner}]] [ring_side $inner]
    via1 [ring_side [expr {-$inner}]] $yv
    via1 [ring_side $inner] $yv
    set yp [row_column_track $row fold_p [expr {1 + $flip}]]
    set yn [row_column_track $row fold_n [expr {2 - $flip}]]
    track $yp [expr {-$lane_fold}] [row_right $row]
    track $yn [row_left $row] $lane_fold
    lappend foldp_ys $yp
    lappend foldn_ys $yn
    incr r
}

# vbn and cmfb lanes on both sides, so that fold_p and fold_n see each of them alike
foreach side {-1 1} {
    foreach yb $vbn_ys yc $cmfb_ys {
        via2 [expr {$side * $lane_signal}] $yb
        via2 [expr {$side * $lane_bias}] $yc
    }
    lane [expr {$side * $lane_signal}] [tcl::mathfunc::min {*}$vbn_ys] [tcl::mathfunc::max {*}$vbn_ys]
    lane [expr {$side * $lane_bias}] [tcl::mathfunc::min {*}$cmfb_ys] [tcl::mathfunc::max {*}$cmfb_ys]
}
set yb [tcl::mathfunc::min {*}$vbn_ys]
label_port vbn m3 [expr {-$lane_signal - 0.2}] [expr {$yb - 0.3}] [expr {-$lane_signal + 0.2}] $yb
set yc [tcl::mathfunc::min {*}$cmfb_ys]
label_port cmfb m3 [expr {$lane_bias - 0.2}] [expr {$yc - 0.3}] [expr {$lane_bias + 0.2}] $yc
label_port vss m1 -1 [expr {$nmos_bottom - $tap_width + 0.06}] 1 [expr {$nmos_bottom - 0.06}]

foreach row [list $casn_p $casn_n] side {-1 1} {
    set groups [row_gates $row]
    set yg [row_gate_track $row $groups vbnc 0]
    set fold [expr {$side < 0 ? "fold_p" : "fold_n"}]
    set out [expr {$side < 0 ? "outp" : "outn"}]
    set yf [row_column_track $row $fold 0]
    set yo [row_column_track $row $out 1]
    if {$side < 0} {
        track $yg [expr {-$edge_x}] [row_right $row]
        track $yf [expr {-$lane_fold}] [row_right $row]
        track $yo [expr {-$lane_signal}] [row_right $row]
    } else {
        track $yg [row_left $row] $edge_x
        track $yf [row_left $row] $lane_fold
        track $yo [row_left $row] $lane_signal
    }
    set out_y $yo
}
track $yg [row_right $casn_p] [row_left $casn_n]
label_port vbnc m2 [expr {-$edge_x}] [expr {$yg - 0.15}] [expr {-$edge_x + 0.4}] [expr {$yg + 0.15}]
lappend foldp_ys $yf
lappend foldn_ys $yf
foreach yp $foldp_ys yn $foldn_ys {
    via2 [expr {-$lane_fold}] $yp
    via2 $lane_fold $yn
}
lane [expr {-$lane_fold}] [tcl::mathfunc::min {*}$foldp_ys] [tcl::mathfunc::max {*}$foldp_ys]
lane $lane_fold [tcl::mathfunc::min {*}$foldn_ys] [tcl::mathfunc::max {*}$foldn_ys]

# PMOS cascodes and loads in the vdd well, sharing one column channel
set y [expr {[lindex $nmos_outer 3] + $block_gap + 0.18 + $tap_width}]
set pmos_bottom $y
set y [expr {$y + $margin + [row_gate_edge $casp_p 1]}]
set casp_p [row_place $casp_p [expr {-$casp_x}] $y -1]
set casp_n [row_place $casp_n $casp_x $y -1]
set y [expr {[column_track_y $casp_p 1] + [dict get $load_p w] / 2.0 + 0.5 + $track_pitch}]
set load_p [row_place $load_p [expr {-$casp_x}] $y 1]
set load_n [row_place $load_n $casp_x $y 1]
set y [expr {$y + [row_gate_edge $load_p 1]}]
set pmos_top [expr {$y + $margin}]
set pmos_outer [ring n [expr {-$inner}] $pmos_bottom $inner $pmos_top]

foreach cas [list $casp_p $casp_n] load [list $load_p $load_n] side {-1 1} {
    set out [expr {$side < 0 ? "outp" : "outn"}]
    set mid [expr {$side < 0 ? "load_p" : "load_n"}]
    set yc [row_gate_track $cas [row_gates $cas] vbpc 0]
    set yl [row_gate_track $load [row_gates $load] vbp 0]
    set yo [row_column_track $cas $out 0]
    set ym [row_column_track $cas $mid 1]
    row_column_track $load $mid 1
    set yv [row_column_track $load vdd 0]
    set left [expr {min([row_left $cas], [row_left $load])}]
    set right [expr {max([row_right $cas], [row_right $load])}]
    track $ym $left $right
    if {$side < 0} {
        track $yo [expr {-$lane_signal}] $right
        track $yc [expr {-$edge_x}] $right
        track $yl [expr {-$edge_x}] $right
    } else {
        track $yo $left $lane_signal
        track $yc $left $edge_x
        track $yl $left $edge_x
    }
    via2 [expr {$side * $lane_signal}] $yo
    via2 [expr {$side * $lane_signal}] $out_y
}
track $yc [row_right $casp_p] [row_left $casp_n]
track $yl [row_right $load_p] [row_left $load_n]
track $yv [ring_side [expr {-$inner}]] [ring_side $inner]
via1 [ring_side [expr {-$inner}]] $yv
via1 [ring_side $inner] $yv
label_port vbpc m2 [expr {-$edge_x}] [expr {$yc - 0.15}] [expr {-$edge_x + 0.4}] [expr {$yc + 0.15}]
label_port vbp m2 [expr {-$edge_x}] [expr {$yl - 0.15}] [expr {-$edge_x + 0.4}] [expr {$yl + 0.15}]
label_port vdd m1 -1 [expr {$pmos_top + 0.06}] 1 [expr {$pmos_top + $tap_width - 0.06}]

set top [expr {[lindex $pmos_outer 3] + 0.8}]
lane [expr {-$lane_signal}] $out_y [expr {$top - 0.3}]
lane $lane_signal $out_y [expr {$top - 0.3}]
label_port outp m3 [expr {-$lane_signal - 0.2}] [expr {$top - 0.4}] [expr {-$lane_signal + 0.2}] $top
label_port outn m3 [expr {$lane_signal - 0.2}] [expr {$top - 0.4}] [expr {$lane_signal + 0.2}] $top

foreach via $vias {
    rect {*}$via
}

foreach name $ports {
    if {[lsearch -exact $labelled $name] < 0} {
        error "port $name is not labelled"
    }
}

select top cell
puts "tamsa_ota bbox (um): [lmap v [box values] {format %.3f [um $v]}]"
file mkdir [file dirname $output]
gds write $output
lef write [file rootname $output].lef
quit -noprompt
