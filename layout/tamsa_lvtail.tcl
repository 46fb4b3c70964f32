# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tamsa_lvtail.tcl

# sizes as in schematic/tamsa_lvtail.sch: name model W L nf, and fingers per unit
set sizes {
    M1   pfet_01v8_lvt      128   0.6   16  2
    M2   pfet_01v8_lvt      256   0.6   32  2
    M7   pfet_01v8_lvt      28.8  1     16  2
    M8   pfet_01v8_lvt      28.8  1     16  2
    M5   nfet_01v8_lvt      192   0.5   64  2
    M6   nfet_01v8_lvt      192   0.5   64  2
    M9   nfet_01v8          2.4   1     2   1
    M3   nfet_01v8          48    1     12  2
    M4   nfet_01v8          12    0.5   3   1
    M10  nfet_01v8          0.42  8     1   1
    Rc   res_high_po_0p35   0.35  5     1   1
    Cc   cap_mim_m3_1       18.7  18.7  1   1
}
set output build/layout/tamsa_lvtail.gds
set ports {vdd vss x vbn vbnc}

foreach {name model w l nf unit} $sizes {
    dict set size $name [dict create model $model w $w l $l nf $nf unit $unit]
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
set cap_gap 2.5
set gate_width 0.4

# Cc's top plate is contacted along its left edge only, over 5 % of its width. The generator's
# default covers the whole plate with metal4, which extraction counts as a second capacitor
# between comp and y (about 31.6 fF) although the plate shields it in silicon.
set cc_coverage +5

# m3 trunks right of the blocks: x centre and width
set trunks {
    y     1.0   0.4
    z     1.8   0.4
    x     2.8   0.8
    s     3.85  0.5
    m     4.7   0.4
    ycas  5.5   0.4
    vbn   6.3   0.4
    vbnc  7.1   0.4
    vss   8.1   0.8
    vdd   9.3   0.8
}
foreach {net x w} $trunks {
    dict set trunk $net [list $x $w]
    dict set trunk_ys $net {}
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

# transistor rows: gate pads below the diffusion, no guard ring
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

# unit orders from the size table
proc unit_list {name} {
    if {[size $name nf] % [size $name unit]} {
        error "$name: [size $name nf] fingers are no whole number of units"
    }
    return [lrepeat [expr {[size $name nf] / [size $name unit]}] $name]
}

proc spread {a na b nb} {
    set n [expr {$na + $nb}]
    set order [lrepeat $n $b]
    for {set k 0} {$k < $na} {incr k} {
        lset order [expr {round(($k + 0.5) * $n / $na - 0.5)}] $a
    }
    return $order
}

# units of a and b in a common centroid: the two halves of one row, or two rows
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

# One generated device for a run of units. Stripes are named "source" or after the device whose
# drain they are, so that the wiring below is written per device terminal.
proc segment {order dummies} {
    set first [lindex $order 0]
    set finger_w [expr {double([size $first w]) / [size $first nf]}]
    set fingers {}
    foreach name $order {
        foreach key {model l} {
            if {[size $name $key] ne [size $first $key]} {
                error "$name differs from $first in $key, so they can't share a device"
            }
        }
        if {abs(double([size $name w]) / [size $name nf] - $finger_w) > 1e-6} {
            error "$name differs from $first in finger width"
        }
        lappend fingers {*}[lrepeat [size $name unit] $name]
    }
    set stripes source
    set k 0
    foreach name $fingers {
        incr k
        if {$k % 2} {
            set next [lindex $fingers $k]
            if {$next ne "" && $next ne $name} {
                error "fingers of $name and $next would share a drain"
            }
            lappend stripes $name
        } else {
            lappend stripes source
        }
    }
    if {$dummies} {
        if {[lindex $stripes end] ne "source"} {
            error "$first: a segment with dummies needs an even finger count"
        }
        set fingers [concat dummy $fingers dummy]
        set stripes [concat source $stripes source]
    }
    set def [device_def [size $first model] $finger_w [size $first l] [llength $fingers]]
    return [dict merge $def [dict create fingers $fingers stripes $stripes]]
}

# segments side by side about x = 0
proc row {segments} {
    set width [expr {$::segment_gap * ([llength $segments] - 1)}]
    set bottom 0
    set top 0
    foreach segment $segments {
        set width [expr {$width + 2 * [dict get $segment halfx]}]
        set bottom [expr {min($bottom, [dict get $segment bottom])}]
        set top [expr {max($top, [dict get $segment top])}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach segment $segments {
        set x [expr {$x + [dict get $segment halfx]}]
        lappend placed [dict set segment x $x]
        set x [expr {$x + [dict get $segment halfx] + $::segment_gap}]
    }
    return [dict create segments $placed halfx [expr {$width / 2.0}] bottom $bottom top $top]
}

proc stripe_x {segment k} {
    return [expr {[dict get $segment x] + ($k - [dict get $segment nf] / 2.0) * [dict get $segment pitch]}]
}

proc finger_x {segment j} {
    return [expr {[stripe_x $segment $j] + [dict get $segment pitch] / 2.0}]
}

# Places a row with its near edge at y, upright (pads below) or flipped, and ties each dummy's
# gate to its outer stripe. Returns the placed segments; the far edge goes to far_var.
proc place {row name cx y flip far_var} {
    upvar $far_var far
    set origin [expr {$flip > 0 ? $y - [dict get $row bottom] : $y + [dict get $row top]}]
    set far [expr {$origin + ($flip > 0 ? [dict get $row top] : -[dict get $row bottom])}]
    set placed {}
    set s 0
    foreach segment [dict get $row segments] {
        dict set segment x [expr {$cx + [dict get $segment x]}]
        getcell [dict get $segment cell] [expr {$flip > 0 ? "0" : "v"}] child 0 0 \
            parent [i [dict get $segment x]] [i $origin]
        identify $name$s
        dict set segment dir $flip
        dict set segment yd [expr {$origin + $flip * [dict get $segment diff]}]
        dict set segment yp [expr {$origin + $flip * [dict get $segment pad]}]
        set hw [expr {[dict get $segment w] / 2.0}]
        set nf [dict get $segment nf]
        set yd [dict get $segment yd]
        set yp [dict get $segment yp]
        foreach j [list 0 [expr {$nf - 1}]] side {-1 1} {
            if {[lindex [dict get $segment fingers] $j] ne "dummy"} continue
            set outer [stripe_x $segment [expr {$j == 0 ? 0 : $nf}]]
            rect m1 [expr {$outer - 0.115}] [expr {$yd - $flip * ($hw - 0.03)}] \
                [expr {$outer + 0.115}] [expr {$yp - $flip * 0.115}]
            rect m1 [expr {$outer + $side * 0.115}] [expr {$yp - 0.115}] \
                [expr {[finger_x $segment $j] + $side * ([dict get $segment pad_w] + 0.03)}] [expr {$yp + 0.115}]
        }
        lappend placed $segment
        incr s
    }
    return $placed
}

# stubs from a segment's stripes (source or a device's drain) to a bus on the channel side
proc stripes {segment which y} {
    set dir [dict get $segment dir]
    set edge [expr {[dict get $segment yd] + $dir * ([dict get $segment w] / 2.0 - 0.03)}]
    if {($y - $edge) * $dir <= 0} {
        error "bus at $y is not on the channel side of the row at [dict get $segment yd]"
    }
    set k 0
    set found 0
    foreach stripe [dict get $segment stripes] {
        if {$stripe eq $which} {
            set x [stripe_x $segment $k]
            rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
            via1 $x $y
            incr found
        }
        incr k
    }
    if {!$found} {
        error "no $which stripe in the row at [dict get $segment yd]"
    }
}

# stubs from a device's gate pads to a bus on the pad side
proc gates {segment device y} {
    set dir [dict get $segment dir]
    set edge [expr {[dict get $segment yp] - $dir * ([dict get $segment pad_h] + 0.015)}]
    if {($edge - $y) * $dir <= 0} {
        error "bus at $y is not on the pad side of the row at [dict get $segment yd]"
    }
    set j 0
    foreach finger [dict get $segment fingers] {
        if {$finger eq $device} {
            set x [finger_x $segment $j]
            rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
            via1 $x $y
        }
        incr j
    }
}

# m2 bus from the block's left edge to the trunks, joined to its net's trunk
proc bus {net y w x1} {
    rect m2 $x1 [expr {$y - $w / 2.0}] 0 [expr {$y + $w / 2.0}]
    join_trunk $net $y 0 $w
}

proc join_trunk {net y from w} {
    lassign [dict get $::trunk $net] x
    rect m2 $from [expr {$y - $w / 2.0}] [expr {$x + 0.19}] [expr {$y + $w / 2.0}]
    if {$w >= 0.8} {
        via2 $x [expr {$y - $w / 4.0}]
        via2 $x [expr {$y + $w / 4.0}]
    } else {
        via2 $x $y
    }
    dict lappend ::trunk_ys $net $y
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

# Block frame: rows centred at cx so that the ring ends 0.3 um left of the trunks' m2 joins.
# Returns cx, the ring's inner half width and its inner bottom edge.
proc frame {rows y well} {
    set halfx 0
    foreach row $rows {
        set halfx [expr {max($halfx, [dict get $row halfx])}]
    }
    set inner [expr {$halfx + $::ring_gap}]
    return [list [expr {-$inner - $::tap_width - 0.3}] $inner [expr {$y + $well + $::tap_width}]]
}

# the next bus level above y for a bus of width w; y moves past it
proc level {y_var w} {
    upvar $y_var y
    set centre [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $::space}]
    return $centre
}

# matched devices: each device's finger count as in the size table and the same finger
# centroid in x and y, to 1 nm
proc check_centroid {segments a b} {
    foreach name [list $a $b] {
        set count($name) 0
        set sum_x($name) 0.0
        set sum_y($name) 0.0
    }
    foreach segment $segments {
        set j 0
        foreach finger [dict get $segment fingers] {
            if {$finger in [list $a $b]} {
                incr count($finger)
                set sum_x($finger) [expr {$sum_x($finger) + [finger_x $segment $j]}]
                set sum_y($finger) [expr {$sum_y($finger) + [dict get $segment yd]}]
            }
            incr j
        }
    }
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

drc off
units internal
load tamsa_lvtail

# sink block: M4, M9 and M10 in row 0, M3 split over rows 1 and 2, in a vss ring
set m3 [unit_list M3]
set half [expr {[llength $m3] / 2}]
set sink0 [row [list [segment [unit_list M4] 0] [segment [unit_list M9] 0] [segment [unit_list M10] 0]]]
set sink1 [row [list [segment [lrange $m3 0 $half-1] 1]]]
set sink2 [row [list [segment [lrange $m3 $half end] 1]]]
lassign [frame [list $sink0 $sink1 $sink2] 0 0] cx inner bottom
set left [expr {$cx - $inner - $tap_width - 0.3}]
set y [expr {$bottom + $ring_gap}]
set vbn0 [level y $gate_width]
set vbnc0 [level y $gate_width]
lassign [place $sink0 sink0 $cx $y 1 far] m4 m9 m10
set y [expr {$far + $space}]
set vss0 [level y 0.8]
set y0 [level y 0.4]
set s0 [level y 0.5]
set z0 [level y 0.4]
set ycas0 [level y 0.4]
set vss1 [level y 0.8]
set m3a [lindex [place $sink1 sink1 $cx $y -1 far] 0]
set y [expr {$far + $space}]
set vbn1 [level y $gate_width]
set m3b [lindex [place $sink2 sink2 $cx $y 1 far] 0]
set y [expr {$far + $space}]
set vss2 [level y 0.8]
set ycas2 [level y 0.4]
set top [expr {$y - $space + $ring_gap}]
lassign [ring p [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] $top] ring_left -> ring_right ring_top

gates $m4 M4 $vbnc0
stripes $m4 M4 $y0
stripes $m4 source $ycas0
gates $m9 M9 $vbn0
stripes $m9 M9 $s0
stripes $m9 source $vss0
gates $m10 M10 $vbn0
stripes $m10 M10 $z0
stripes $m10 source $vss0
gates $m3a M3 $vbn1
stripes $m3a M3 $ycas0
stripes $m3a source $vss1
gates $m3b M3 $vbn1
stripes $m3b M3 $ycas2
stripes $m3b source $vss2
foreach {net y w} [list vbn $vbn0 0.4 vbnc $vbnc0 0.4 vss $vss0 0.8 y $y0 0.4 s $s0 0.5 z $z0 0.4 \
        ycas $ycas0 0.4 vss $vss1 0.8 vbn $vbn1 0.4 vss $vss2 0.8 ycas $ycas2 0.4] {
    bus $net $y $w $left
}
foreach y [list $vss0 $vss1 $vss2] {
    via1 $ring_left $y
    via1 $ring_right $y
}
set y [expr {$ring_top + $tap_width / 2.0 + $block_gap}]

# error amplifier's pair: M5 and M6 interdigitated in two rows, in a vss ring
lassign [centroid M5 M6 2] order0 order1
set pair0 [row [list [segment $order0 1]]]
set pair1 [row [list [segment $order1 1]]]
lassign [frame [list $pair0 $pair1] $y 0] cx inner bottom
set left [expr {$cx - $inner - $tap_width - 0.3}]
set y [expr {$bottom + $ring_gap}]
set y_below [level y $gate_width]
set x_below [level y $gate_width]
set pair_a [lindex [place $pair0 pair0 $cx $y 1 far] 0]
set y [expr {$far + $space}]
set s_a [level y 0.5]
set z_a [level y 0.4]
set m_a [level y 0.4]
set z_b [level y 0.4]
set m_b [level y 0.4]
set s_b [level y 0.5]
set pair_b [lindex [place $pair1 pair1 $cx $y -1 far] 0]
set y [expr {$far + $space}]
set y_above [level y $gate_width]
set x_above [level y $gate_width]
set top [expr {$y - $space + $ring_gap}]
lassign [ring p [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] $top] ring_left ring_bottom ring_right ring_top

gates $pair_a M5 $x_below
gates $pair_a M6 $y_below
stripes $pair_a source $s_a
stripes $pair_a M5 $z_a
stripes $pair_a M6 $m_a
gates $pair_b M5 $x_above
gates $pair_b M6 $y_above
stripes $pair_b source $s_b
stripes $pair_b M5 $z_b
stripes $pair_b M6 $m_b
foreach {net y w} [list y $y_below 0.4 x $x_below 0.4 s $s_a 0.5 z $z_a 0.4 m $m_a 0.4 \
        z $z_b 0.4 m $m_b 0.4 s $s_b 0.5 y $y_above 0.4 x $x_above 0.4] {
    bus $net $y $w $left
}
via1 $ring_right $ring_bottom
rect m2 $ring_right [expr {$ring_bottom - 0.2}] 0 [expr {$ring_bottom + 0.2}]
join_trunk vss $ring_bottom 0 0.4
check_centroid [list $pair_a $pair_b] M5 M6
set y [expr {$ring_top + $tap_width / 2.0 + $block_gap}]

# reference: M1 and M2 as unit fingers in a 1:2 common centroid over two rows, in a vdd well
lassign [centroid M1 M2 2] order0 order1
set reference0 [row [list [segment $order0 1]]]
set reference1 [row [list [segment $order1 1]]]
lassign [frame [list $reference0 $reference1] $y 0.18] cx inner bottom
set left [expr {$cx - $inner - $tap_width - 0.3}]
set y [expr {$bottom + $ring_gap}]
set z_below [level y $gate_width]
set reference_a [lindex [place $reference0 reference0 $cx $y 1 far] 0]
set y [expr {$far + $space}]
set vdd_a [level y 0.8]
set y_a [level y 0.4]
set x_ab [level y 0.8]
set y_b [level y 0.4]
set vdd_b [level y 0.8]
set reference_b [lindex [place $reference1 reference1 $cx $y -1 far] 0]
set y [expr {$far + $space}]
set z_above [level y $gate_width]
set top [expr {$y - $space + $ring_gap}]
lassign [ring n [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] $top] ring_left -> ring_right ring_top

foreach segment [list $reference_a $reference_b] z [list $z_below $z_above] \
        vdd [list $vdd_a $vdd_b] y [list $y_a $y_b] {
    gates $segment M1 $z
    gates $segment M2 $z
    stripes $segment source $vdd
    stripes $segment M1 $y
    stripes $segment M2 $x_ab
}
foreach {net y w} [list z $z_below 0.4 vdd $vdd_a 0.8 y $y_a 0.4 x $x_ab 0.8 y $y_b 0.4 \
        vdd $vdd_b 0.8 z $z_above 0.4] {
    bus $net $y $w $left
}
foreach y [list $vdd_a $vdd_b] {
    via1 $ring_left $y
    via1 $ring_right $y
}
check_centroid [list $reference_a $reference_b] M1 M2
set y [expr {$ring_top + $tap_width / 2.0 + 0.18 + $block_gap}]

# error amplifier's mirror: M7 and M8 interdigitated in one row, in a vdd well
set mirror0 [row [list [segment [lindex [centroid M7 M8 1] 0] 1]]]
lassign [frame [list $mirror0] $y 0.18] cx inner bottom
set left [expr {$cx - $inner - $tap_width - 0.3}]
set y [expr {$bottom + $ring_gap}]
set m_gate [level y $gate_width]
set mirror [lindex [place $mirror0 mirror0 $cx $y 1 far] 0]
set y [expr {$far + $space}]
set vdd_c [level y 0.8]
set m_c [level y 0.4]
set z_c [level y 0.4]
set top [expr {$y - $space + $ring_gap}]
lassign [ring n [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] $top] ring_left -> ring_right ring_top

gates $mirror M7 $m_gate
gates $mirror M8 $m_gate
stripes $mirror source $vdd_c
stripes $mirror M7 $m_c
stripes $mirror M8 $z_c
foreach {net y w} [list m $m_gate 0.4 vdd $vdd_c 0.8 m $m_c 0.4 z $z_c 0.4] {
    bus $net $y $w $left
}
via1 $ring_left $vdd_c
via1 $ring_right $vdd_c
check_centroid [list $mirror] M7 M8
set y [expr {$ring_top + $tap_width / 2.0 + 0.18 + $block_gap}]

# Rc and Cc above the blocks, left of the y trunk
set cc_cell [generate [size Cc model] w [size Cc w] l [size Cc l] ccov $cc_coverage]
lassign [probe $cc_cell all] cx1 cy1 cx2 cy2
lassign [probe $cc_cell m4 $cx1 $cy1 0 $cy2] tx1
set rc_cell [generate [size Rc model] w [size Rc w] l [size Rc l]]
lassign [probe $rc_cell all] rx1 ry1 rx2 ry2
lassign [probe $rc_cell m1 -0.1 0 0.1 $ry2] -> -> -> rc_end
lassign [probe $rc_cell mcon -0.1 0 0.1 $ry2] -> -> -> rc_cut

set y_low [expr {$y + 0.5}]
set cc_x [expr {[lindex [dict get $trunk y] 0] - $cap_gap - $cx2}]
set cc_y [expr {$y_low + 1.0 - $cy1}]
set rc_x [expr {$cc_x + $cx1 - $cap_gap - $rx2}]
set rc_y [expr {$y_low + $rc_end + 0.2}]
getcell $cc_cell child 0 0 parent [i $cc_x] [i $cc_y]
identify Cc
getcell $rc_cell child 0 0 parent [i $rc_x] [i $rc_y]
identify Rc

# z from Rc's lower end to its trunk
set y_rc [expr {$rc_y - $rc_end - 0.2}]
rect m1 [expr {$rc_x - 0.18}] [expr {$rc_y - $rc_cut - 0.03}] [expr {$rc_x + 0.18}] $y_rc
via1 $rc_x $y_rc
join_trunk z $y_low $rc_x 0.4

# comp from Rc's upper end in m4 to the top plate's contact strip, which it meets at the plate's
# left edge
set y_comp [expr {$rc_y + $rc_end + 0.2}]
rect m1 [expr {$rc_x - 0.18}] [expr {$rc_y + $rc_cut + 0.03}] [expr {$rc_x + 0.18}] $y_comp
via1 $rc_x $y_comp
via2 $rc_x $y_comp
via3 $rc_x $y_comp
rect m4 [expr {$rc_x - 0.3}] [expr {$y_comp - 0.3}] [expr {$cc_x + $tx1 + 0.6}] [expr {$y_comp + 0.3}]

# y from the bottom plate in m3 to its trunk
set y_cc [expr {$cc_y + ($cy1 + $cy2) / 2.0}]
rect m3 [expr {$cc_x + $cx2 - 0.05}] [expr {$y_cc - 0.4}] [lindex [dict get $trunk y] 0] [expr {$y_cc + 0.4}]
dict lappend trunk_ys y $y_cc

# trunks and ports
dict for {net ys} $trunk_ys {
    if {![llength $ys]} {
        error "trunk $net joins no bus"
    }
    lassign [dict get $trunk $net] x w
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
lef write [file rootname $output].lef
quit -noprompt
