# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tamsa_lvtail.tcl
# writes build/layout/tamsa_lvtail.gds from the kit's device generators

# sizes as in schematic/tamsa_lvtail.sch: name model W L nf, fingers drawn, fingers per unit.
# M7 and M8 are drawn as two units each, so that they can share a common centroid.
set sizes {
    M1   pfet_01v8_lvt      128   0.6   16  16  2
    M2   pfet_01v8_lvt      256   0.6   32  32  2
    M7   pfet_01v8_lvt      28.8  1     16  16  2
    M8   pfet_01v8_lvt      28.8  1     16  16  2
    M5   nfet_01v8_lvt      192   0.5   64  64  2
    M6   nfet_01v8_lvt      192   0.5   64  64  2
    M9   nfet_01v8          2.4   1     2   2   1
    M3   nfet_01v8          48    1     12  12  2
    M4   nfet_01v8          12    0.5   3   3   1
    M10  nfet_01v8          0.42  8     1   1   1
    Rc   res_high_po_0p35   0.35  5     1   1   1
    Cc   cap_mim_m3_1       18.7  18.7  1   1   1
}
set output build/layout/tamsa_lvtail.gds

# drain gate source (Rc runs from comp to z, Cc from comp on its top plate to y)
set pins {
    M1  y     z     vdd
    M2  x     z     vdd
    M7  m     m     vdd
    M8  z     m     vdd
    M5  z     x     s
    M6  m     y     s
    M9  s     vbn   vss
    M3  ycas  vbn   vss
    M4  y     vbnc  ycas
    M10 z     vbn   vss
}
set ports {vdd vss x vbn vbnc}

foreach {name model w l nf fingers unit} $sizes {
    dict set size $name [dict create model $model w $w l $l nf $nf fingers $fingers unit $unit]
}
foreach {name drain gate source} $pins {
    dict set size $name drain $drain
    dict set size $name gate $gate
    dict set size $name source $source
}
proc size {name key} {
    return [dict get $::size $name $key]
}

# wiring (um)
set space 0.3
set tap_width 0.41
set ring_gap 0.6
set segment_gap 1.0
set block_gap 1.5
set trunk_gap 0.8
set cap_gap 2.5
set gate_width 0.4
set widths {x 0.8 vdd 0.8 vss 0.8 s 0.5}
proc width {net} {
    if {[dict exists $::widths $net]} {
        return [dict get $::widths $net]
    }
    return 0.4
}

proc i {um} {
    return [expr {round($um * 200.0)}]
}

proc um {internal} {
    return [expr {$internal / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts go in last, so that no wire painted afterwards replaces a cut
set cuts {}
proc cut {layer x y half} {
    lappend ::cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.14
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut via3 $x $y 0.16
}

# generated cells, not placed
proc generate {model args} {
    set params [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
}

# bounding box of a layer in a cell (um)
proc probe {cell layer {x1 0} {y1 0} {x2 0} {y2 0}} {
    set top [cellname list self]
    load $cell
    if {$layer eq "all"} {
        select top cell
    } else {
        box values [i $x1] [i $y1] [i $x2] [i $y2]
        select area $layer
        if {![llength [lindex [what -list] 0]]} {
            error "no $layer in $cell at $x1 $y1 $x2 $y2"
        }
    }
    set bbox [lmap v [select bbox] {um $v}]
    select clear
    load $top
    return $bbox
}

# transistor rows: gate pads below, no guard ring
set defs {}
proc make_def {model w l nf} {
    return [generate $model w $w l $l nf $nf guard 0 topc 0 botc 1]
}

proc device_def {model w l nf} {
    set key "$model $w $l $nf"
    if {[dict exists $::defs $key]} {
        return [dict get $::defs $key]
    }
    set cell [make_def $model $w $l $nf]
    lassign [probe $cell all] x1 y1 x2 y2
    lassign [probe [make_def $model $w $l [expr {$nf + 1}]] all] wider
    set pitch [expr {2 * ($x1 - $wider)}]
    if {abs($x1 + $x2) > 0.006} {
        error "$cell is not centred on its origin"
    }

    # diffusion and first gate pad
    set x [expr {-$nf * $pitch / 2.0}]
    lassign [probe $cell li [expr {$x - 0.005}] $y1 [expr {$x + 0.005}] $y2] -> d1 -> d2
    set x [expr {$x + $pitch / 2.0}]
    lassign [probe $cell polycont [expr {$x - 0.005}] $y1 [expr {$x + 0.005}] $y2] -> p1 -> p2
    set pad [expr {($p1 + $p2) / 2.0}]
    lassign [probe $cell mcon [expr {$x - $pitch / 2.0}] [expr {$pad - 0.005}] \
        [expr {$x + $pitch / 2.0}] [expr {$pad + 0.005}]] c1 -> c2
    set def [dict create cell $cell pitch $pitch halfx $x2 bottom $y1 top $y2 w $w nf $nf \
        diff [expr {($d1 + $d2) / 2.0}] pad $pad pad_h [expr {($p2 - $p1) / 2.0}] pad_w [expr {($c2 - $c1) / 2.0}]]
    if {$pad > [dict get $def diff]} {
        error "$cell has its gate pads above the diffusion"
    }
    dict set ::defs $key $def
    return $def
}

# unit orders
proc unit_list {name} {
    if {[size $name fingers] % [size $name unit]} {
        error "$name: [size $name fingers] fingers are no whole number of units"
    }
    return [lrepeat [expr {[size $name fingers] / [size $name unit]}] $name]
}

proc spread {a na b nb} {
    set n [expr {$na + $nb}]
    set order [lrepeat $n $b]
    for {set k 0} {$k < $na} {incr k} {
        lset order [expr {round(($k + 0.5) * $n / $na - 0.5)}] $a
    }
    return $order
}

proc centroid {a b rows} {
    set na [llength [unit_list $a]]
    set nb [llength [unit_list $b]]
    if {$na % 2 || $nb % 2} {
        error "$a and $b: $na and $nb units give no common centroid"
    }
    set half [spread $a [expr {$na / 2}] $b [expr {$nb / 2}]]
    if {$rows == 1} {
        return [list [concat $half [lreverse $half]]]
    }
    return [list $half [lreverse $half]]
}

# one generated device for a run of units
proc segment {order dummies} {
    set first [lindex $order 0]
    set finger_w [expr {double([size $first w]) / [size $first fingers]}]
    set fingers {}
    foreach name $order {
        foreach key {model l source} {
            if {[size $name $key] ne [size $first $key]} {
                error "$name differs from $first in $key, so they can't share a device"
            }
        }
        if {abs(double([size $name w]) / [size $name fingers] - $finger_w) > 1e-6} {
            error "$name differs from $first in finger width"
        }
        lappend fingers {*}[lrepeat [size $name unit] $name]
    }
    set source [size $first source]
    set stripes [list $source]
    set k 0
    foreach name $fingers {
        incr k
        if {$k % 2} {
            set next [lindex $fingers $k]
            if {$next ne "" && [size $next drain] ne [size $name drain]} {
                error "fingers of $name and $next would share a drain"
            }
            lappend stripes [size $name drain]
        } else {
            lappend stripes $source
        }
    }
    set gates [lmap name $fingers {size $name gate}]
    if {$dummies} {
        if {[lindex $stripes end] ne $source} {
            error "$first: a segment with dummies needs an even finger count"
        }
        set gates [concat dummy $gates dummy]
        set stripes [concat $source $stripes $source]
    }
    set def [device_def [size $first model] $finger_w [size $first l] [llength $gates]]
    return [dict merge $def [dict create gates $gates stripes $stripes]]
}

# segments side by side, bus nets listed from the row outward
proc row {segments gate_order channel_order} {
    set width [expr {$::segment_gap * ([llength $segments] - 1)}]
    set bottom 0
    set top 0
    foreach segment $segments {
        set width [expr {$width + 2 * [dict get $segment halfx]}]
        set bottom [expr {min($bottom, [dict get $segment bottom])}]
        set top [expr {max($top, [dict get $segment top])}]
        foreach net [dict get $segment stripes] {
            if {$net ni $channel_order} {
                error "no channel bus for $net"
            }
        }
        foreach net [dict get $segment gates] {
            if {$net ne "dummy" && $net ni $gate_order} {
                error "no gate bus for $net"
            }
        }
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach segment $segments {
        set x [expr {$x + [dict get $segment halfx]}]
        lappend placed [dict set segment x $x]
        set x [expr {$x + [dict get $segment halfx] + $::segment_gap}]
    }
    return [dict create segments $placed halfx [expr {$width / 2.0}] bottom $bottom top $top \
        gate_order $gate_order channel_order $channel_order]
}

proc stripe_x {segment k} {
    return [expr {[dict get $segment x] + ($k - [dict get $segment nf] / 2.0) * [dict get $segment pitch]}]
}

proc finger_x {segment j} {
    return [expr {[stripe_x $segment $j] + [dict get $segment pitch] / 2.0}]
}

# tap ring around a free area, returning its centre lines
proc ring {type x1 y1 x2 y2} {
    set t $::tap_width
    lassign [expr {$type eq "n" ? {nsd nsc} : {psd psc}}] diff contact
    set sides [list \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1] \
        [list [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}]] \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}]] \
        [list $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect m1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
        lappend ::cuts [list $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]]
        lappend ::cuts [list mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]]
    }
    if {$type eq "n"} {
        rect nwell [expr {$x1 - $t - 0.18}] [expr {$y1 - $t - 0.18}] [expr {$x2 + $t + 0.18}] [expr {$y2 + $t + 0.18}]
    }
    set h [expr {$t / 2.0}]
    return [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]
}

# buses between rows i and i + 1, one bus where both end on the same net
proc stack {levels_var y_var kind below above i} {
    upvar $levels_var levels $y_var y
    set shared {}
    if {[llength $below] && [lindex $below end] eq [lindex $above end]} {
        set shared [lindex $below end]
    }
    set nets {}
    foreach net $below {
        lappend nets $net [expr {$net eq $shared ? [list $i [expr {$i + 1}]] : $i}]
    }
    foreach net [lreverse $above] {
        if {$net ne $shared} {
            lappend nets $net [expr {$i + 1}]
        }
    }
    foreach {net rows} $nets {
        set w [expr {$kind eq "gate" ? $::gate_width : [width $net]}]
        lappend levels [list $net [expr {$y + $w / 2.0}] $kind $rows $w]
        set y [expr {$y + $w + $::space}]
    }
}

# block buses: net y end width
set buses {}

# rows in one ring, drawn upwards from y with the buses ending at exit. Odd rows are flipped, so
# that neighbouring rows share their channel or their gate buses.
proc block {name rows type ring_net y exit} {
    set t $::tap_width
    set well [expr {$type eq "n" ? 0.18 : 0}]
    set halfx 0
    foreach row $rows {
        set halfx [expr {max($halfx, [dict get $row halfx])}]
    }
    set inner [expr {$halfx + $::ring_gap}]
    set cx [expr {$exit - $inner - $t - 0.3}]
    set bottom [expr {$y + $well + $t}]
    set y [expr {$bottom + $::ring_gap}]

    set levels {}
    stack levels y gate {} [dict get [lindex $rows 0] gate_order] -1
    set placed {}
    set last [expr {[llength $rows] - 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set row [lindex $rows $r]
        set flip [expr {$r % 2 ? -1 : 1}]
        set origin [expr {$flip > 0 ? $y - [dict get $row bottom] : $y + [dict get $row top]}]
        set segments {}
        set s 0
        foreach segment [dict get $row segments] {
            dict set segment x [expr {$cx + [dict get $segment x]}]
            getcell [dict get $segment cell] [expr {$flip > 0 ? "0" : "v"}] child 0 0 \
                parent [i [dict get $segment x]] [i $origin]
            identify $name$r$s
            dict set segment dir $flip
            dict set segment yd [expr {$origin + $flip * [dict get $segment diff]}]
            dict set segment yp [expr {$origin + $flip * [dict get $segment pad]}]
            lappend segments $segment
            incr s
        }
        lappend placed $segments
        set y [expr {$origin + ($flip > 0 ? [dict get $row top] : -[dict get $row bottom]) + $::space}]
        set kind [expr {$r % 2 ? "gate" : "channel"}]
        set next [expr {$r < $last ? [dict get [lindex $rows $r+1] ${kind}_order] : {}}]
        stack levels y $kind [dict get $row ${kind}_order] $next $r
    }
    set top [expr {$y - $::space + $::ring_gap}]
    lassign [ring $type [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] $top] left ring_bottom right ring_top

    # buses
    set start [expr {$left - $t / 2.0 - 0.3}]
    set crossing 0
    foreach level $levels {
        lassign $level net yb kind rows w
        rect m2 $start [expr {$yb - $w / 2.0}] $exit [expr {$yb + $w / 2.0}]
        if {$net eq $ring_net} {
            via1 $left $yb
            via1 $right $yb
            set crossing 1
        }
        lappend ::buses [list $net $yb $exit $w]
    }
    if {!$crossing} {
        via1 $right $ring_bottom
        rect m2 $right [expr {$ring_bottom - 0.2}] $exit [expr {$ring_bottom + 0.2}]
        lappend ::buses [list $ring_net $ring_bottom $exit 0.4]
    }

    # stripes, gates and dummy ties
    set r 0
    foreach segments $placed {
        foreach segment $segments {
            set dir [dict get $segment dir]
            set yd [dict get $segment yd]
            set yp [dict get $segment yp]
            set hw [expr {[dict get $segment w] / 2.0}]
            set nf [dict get $segment nf]
            set k 0
            foreach net [dict get $segment stripes] {
                set x [stripe_x $segment $k]
                foreach level $levels {
                    lassign $level lnet yb kind rows
                    if {$lnet ne $net || $kind ne "channel" || $r ni $rows} continue
                    rect m1 [expr {$x - 0.115}] [expr {$yd + $dir * ($hw - 0.03)}] [expr {$x + 0.115}] $yb
                    via1 $x $yb
                }
                incr k
            }
            set j 0
            foreach net [dict get $segment gates] {
                set x [finger_x $segment $j]
                if {$net eq "dummy"} {
                    set side [expr {$j == 0 ? -1 : 1}]
                    set outer [stripe_x $segment [expr {$j == 0 ? 0 : $nf}]]
                    rect m1 [expr {$outer - 0.115}] [expr {$yd - $dir * ($hw - 0.03)}] \
                        [expr {$outer + 0.115}] [expr {$yp - $dir * 0.115}]
                    rect m1 [expr {$outer + $side * 0.115}] [expr {$yp - 0.115}] \
                        [expr {$x + $side * ([dict get $segment pad_w] + 0.03)}] [expr {$yp + 0.115}]
                }
                foreach level $levels {
                    lassign $level lnet yb kind rows
                    if {$lnet ne $net || $kind ne "gate" || $r ni $rows} continue
                    rect m1 [expr {$x - 0.115}] [expr {$yp - $dir * ([dict get $segment pad_h] + 0.015)}] \
                        [expr {$x + 0.115}] $yb
                    via1 $x $yb
                }
                incr j
            }
        }
        incr r
    }
    return [expr {$ring_top + $t / 2.0 + $well}]
}

drc off
units internal
load tamsa_lvtail

# blocks, bottom to top
set m3 [unit_list M3]
set half [expr {[llength $m3] / 2}]
set sink [list [row [list [segment [unit_list M4] 0] [segment [unit_list M9] 0] [segment [unit_list M10] 0]] \
    {vbnc vbn} {vss y s z ycas}]]
if {[llength $m3] % 2} {
    lappend sink [row [list [segment $m3 1]] vbn {vss ycas}]
} else {
    lappend sink [row [list [segment [lrange $m3 0 $half-1] 1]] vbn {vss ycas}] \
        [row [list [segment [lrange $m3 $half end] 1]] vbn {vss ycas}]
}
set blocks [list sink $sink p vss]
set pair [centroid M5 M6 2]
lappend blocks pair [list [row [list [segment [lindex $pair 0] 1]] {x y} {s z m}] \
    [row [list [segment [lindex $pair 1] 1]] {y x} {s m z}]] p vss
lappend blocks reference [lmap order [centroid M1 M2 2] {row [list [segment $order 1]] z {vdd y x}}] n vdd
lappend blocks mirror [lmap order [centroid M7 M8 1] {row [list [segment $order 1]] m {vdd m z}}] n vdd

set y 0
foreach {name rows type net} $blocks {
    set y [expr {[block $name $rows $type $net $y 0] + $block_gap}]
}

# trunks for nets on more than one bus. y is first, so that Cc reaches it in m3 without crossing.
foreach bus $buses {
    dict incr count [lindex $bus 0]
}
dict incr count y
dict incr count z
set x $trunk_gap
foreach net {y z x s m ycas vbn vbnc vss vdd} {
    if {[dict get $count $net] < 2 && $net ni $ports} continue
    set w [expr {max(0.4, [width $net])}]
    dict set trunk $net [expr {$x + $w / 2.0}]
    dict set trunk_ys $net {}
    set x [expr {$x + $w + $space + 0.1}]
}
proc join_trunk {net y from w} {
    set x [dict get $::trunk $net]
    rect m2 $from [expr {$y - $w / 2.0}] [expr {$x + 0.19}] [expr {$y + $w / 2.0}]
    if {$w >= 0.8} {
        via2 $x [expr {$y - $w / 4.0}]
        via2 $x [expr {$y + $w / 4.0}]
    } else {
        via2 $x $y
    }
    dict lappend ::trunk_ys $net $y
}
foreach bus $buses {
    if {[dict exists $trunk [lindex $bus 0]]} {
        join_trunk {*}$bus
    }
}

# Rc and Cc above the blocks
set cc_cell [generate [size Cc model] w [size Cc w] l [size Cc l]]
lassign [probe $cc_cell all] cx1 cy1 cx2 cy2
set rc_cell [generate [size Rc model] w [size Rc w] l [size Rc l]]
lassign [probe $rc_cell all] rx1 ry1 rx2 ry2
lassign [probe $rc_cell m1 -0.1 0 0.1 $ry2] -> -> -> rc_end
lassign [probe $rc_cell mcon -0.1 0 0.1 $ry2] -> -> -> rc_cut

set y_low [expr {$y + 0.5}]
set cc_x [expr {[dict get $trunk y] - $cap_gap - $cx2}]
set cc_y [expr {$y_low + 1.0 - $cy1}]
set rc_x [expr {$cc_x + $cx1 - $cap_gap - $rx2}]
set rc_y [expr {$y_low + $rc_end + 0.2}]
getcell $cc_cell child 0 0 parent [i $cc_x] [i $cc_y]
identify Cc
getcell $rc_cell child 0 0 parent [i $rc_x] [i $rc_y]
identify Rc
foreach side {-1 1} {
    set y [expr {$rc_y + $side * ($rc_end + 0.2)}]
    rect m1 [expr {$rc_x - 0.18}] [expr {$rc_y + $side * ($rc_cut + 0.03)}] [expr {$rc_x + 0.18}] $y
    via1 $rc_x $y
}
join_trunk z $y_low $rc_x [width z]

# comp in m4, y in m3
set y_high [expr {$rc_y + $rc_end + 0.2}]
via2 $rc_x $y_high
via3 $rc_x $y_high
rect m4 [expr {$rc_x - 0.3}] [expr {$y_high - 0.3}] [expr {$cc_x + $cx1 + 2.0}] [expr {$y_high + 0.3}]
set y [expr {$cc_y + ($cy1 + $cy2) / 2.0}]
rect m3 [expr {$cc_x + $cx2 - 0.05}] [expr {$y - 0.4}] [dict get $trunk y] [expr {$y + 0.4}]
dict lappend trunk_ys y $y

# trunks and ports
dict for {net x} $trunk {
    set ys [dict get $trunk_ys $net]
    set w [expr {max(0.4, [width $net])}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    rect m3 [expr {$x - $w / 2.0}] $low [expr {$x + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    if {$net in $ports} {
        box values [i [expr {$x - $w / 2.0}]] [i $low] [i [expr {$x + $w / 2.0}]] [i [expr {$low + 0.4}]]
        label $net c m3
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

foreach c $cuts {
    rect {*}$c
}

select top cell
puts "tamsa_lvtail bbox (um): [lmap v [box values] {um $v}]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
