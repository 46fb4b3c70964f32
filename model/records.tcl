#!/usr/bin/env tclsh

set usage "usage: records.tcl spectrum|linearity|cmsweep --doc FILE --origin TEXT CORNER=PARAMS..."
set names {TAU SLEW GAIN BETA CS VOS ACM VICM0 VOCM VDD TEMP}
set optional {TAU_RESET TAU2 W2 ACM_S ACM_SS}

# the records' own choice, whatever the parameter file says
set own {STEP SEED NOISE}
set titles {spectrum Spectrum linearity Linearity cmsweep {Common-mode sweep}}
set build build/records

# Held values do not depend on the output step while it divides the 40 ns to the held sample,
# so the records update the output once a nanosecond.
set step 1e-9
set seed 1
set holds 4096

# arguments
set target [lindex $argv 0]
if {![dict exists $titles $target]} { puts stderr $usage; exit 2 }
set doc {}
set origin {}
set corners {}
set params [dict create]
for {set i 1} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -glob -- $word {
        --doc { set doc [lindex $argv [incr i]] }
        --origin { set origin [lindex $argv [incr i]] }
        *=* {
            lassign [split $word =] corner path
            lappend corners $corner
            dict set params $corner $path
        }
        default { puts stderr $usage; exit 2 }
    }
}
if {$doc eq {} || $origin eq {} || ![llength $corners]} { puts stderr $usage; exit 2 }

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# model parameters, lines of NAME value; every name once and nothing but the model's
proc read_params {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set values [dict create]
    set seen {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path:$number: not NAME value: $line"
        }
        lassign $line name value
        if {$name ni [concat $::names $::optional $::own]} {
            error "$path:$number: unknown parameter $name"
        }
        if {$name in $seen} { error "$path:$number: $name given twice" }
        lappend seen $name
        if {$name ni $::own} { dict set values $name $value }
    }
    foreach name $::names {
        if {![dict exists $values $name]} { error "$path: no $name" }
    }
    return $values
}

# compile the record bench with these parameters, run it, return the run time in seconds
proc simulate {folder values noise plusargs} {
    file mkdir $folder
    set overrides {}
    dict for {name value} $values { lappend overrides -Ptamsa_record_tb.$name=$value }
    lappend overrides -Ptamsa_record_tb.STEP=$::step -Ptamsa_record_tb.SEED=$::seed \
        -Ptamsa_record_tb.NOISE=$noise
    exec iverilog -g2012 -I model {*}$overrides -o $folder/record.vvp \
        model/tamsa_record_tb.sv model/tamsa.sv 2>@1
    set begin [clock milliseconds]
    set command [list vvp -n $folder/record.vvp {*}$plusargs +held=$folder/held.txt]
    if {[catch {exec {*}$command > $folder/run.log 2>@1}]} {
        error "the record bench failed: [string trim [read_text $folder/run.log]]"
    }
    return [expr {([clock milliseconds] - $begin) / 1000.0}]
}

# figures (name = value) and table rows that meas/model_records.py prints
proc analyse {record file args} {
    set text [exec python3 meas/model_records.py $record $file {*}$args 2>@1]
    set figures [dict create rows {}]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} { error "unread line: $line" }
        if {$name eq "row"} {
            dict lappend figures rows $value
        } else {
            dict set figures $name $value
        }
    }
    return $figures
}

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

proc provenance {} {
    set version unknown
    catch {regexp {version (\S+)} [exec iverilog -V 2>@1] -> version}
    set commit [exec git rev-parse --short HEAD]
    set changes [exec git status --porcelain -- model meas Makefile]
    set where "commit $commit"
    if {$changes ne {}} { append where " with local changes to model/, meas/ or the Makefile" }
    return "Model figures from `make $::target` at $where: model/tamsa.sv in Icarus Verilog $version.\
        Parameters: $::origin, except STEP (1 ns), SEED (1) and NOISE, which the records set."
}

# each corner's parameters, or the reason why there are none
set failures {}
set corner_values [dict create]
foreach corner $corners {
    if {[catch {read_params [dict get $params $corner]} result]} {
        lappend failures "$corner: $result"
    } else {
        dict set corner_values $corner $result
    }
}

proc spectrum {} {
    global corner_values failures build holds
    set rows {}
    set worst {}
    dict for {corner values} $corner_values {
        set folder $build/spectrum/$corner
        if {[catch {
            set seconds [simulate $folder $values 1 [list +tone +cycles=$holds]]
            set figures [analyse spectrum $folder/held.txt --count $holds --bin 1983]
        } result]} {
            lappend failures "$corner: $result"
            continue
        }
        dict set figures seconds $seconds
        dict set figures folder $folder
        set results($corner) $figures
        if {$worst eq {} || [dict get $figures sndr_db] < [dict get $results($worst) sndr_db]} {
            set worst $corner
        }
    }
    dict for {corner values} $corner_values {
        if {![info exists results($corner)]} continue
        set figures $results($corner)
        lappend rows [list $corner [format %.1f [dict get $figures sfdr_db]] \
            [format %.2f [dict get $figures sndr_db]] [format %.2f [dict get $figures enob_bits]] \
            [format %.1f [dict get $figures seconds]]]
    }
    set text "A 1 Vpp differential tone at 1983/4096 of 10 MS/s (4.8413 MHz, common mode VICM0) is\
        held $holds times with kT/C on (SEED 1), and the held outputs go through an unwindowed\
        coherent FFT. SFDR is the carrier over the largest other bin, SNDR the carrier over every\
        bin but DC, and ENOB is (SNDR - 1.76 dB) / 6.02 dB.\n\n"
    append text [table {corner {SFDR (dB)} {SNDR (dB)} {ENOB (bits)} {run time (s)}} $rows]\n
    if {$worst ne {} && ![llength $failures]} {
        foreach corner [lsort -unique [list tt $worst]] {
            if {![info exists results($corner)]} continue
            file copy -force [dict get $results($corner) folder]/held.txt $build/spectrum_$corner.txt
        }
        if {$worst eq "tt"} {
            append text "\nThe lowest SNDR of the five is at tt (the first corner listed wins a tie).\
                Its held samples are in build/records/spectrum_tt.txt.\n"
        } else {
            append text "\nThe lowest SNDR of the five is at $worst. The held samples at tt and at\
                $worst are in build/records/spectrum_tt.txt and build/records/spectrum_$worst.txt.\n"
        }
    }
    return $text
}

proc linearity {} {
    global corner_values failures build holds
    set rows {}
    dict for {corner values} $corner_values {
        set folder $build/linearity/$corner
        if {[catch {
            set seconds [simulate $folder/quiet $values 0 [list +ramp +cycles=$holds]]
            set quiet [analyse linearity $folder/quiet/held.txt]
            set seconds [expr {$seconds + [simulate $folder/noise $values 1 [list +ramp +cycles=$holds]]}]
            set noisy [analyse linearity $folder/noise/held.txt]
        } result]} {
            lappend failures "$corner: $result"
            continue
        }
        lappend rows [list $corner [format %.6f [dict get $quiet gain]] \
            [format %.4f [dict get $quiet offset_mv]] [format %.3g [dict get $quiet inl10_lsb]] \
            [format %.3g [dict get $quiet inl12_lsb]] [format %.3f [dict get $noisy rms12_lsb]] \
            [format %.3f [dict get $noisy inl12_lsb]] [format %.1f $seconds]]
    }
    set text "The input is a ramp from -0.5 to +0.5 V differential at VICM0 over $holds holds, one\
        12-bit LSB (0.244 mV) a hold. INL is each held output's distance from the least-squares\
        line through all of them (best-fit line, so gain and offset are taken out and listed\
        apart), largest magnitude, in LSB of 1 V / 2^N. The ramp is run twice. With kT/C off the\
        INL is the model's own transfer. With kT/C on (SEED 1) the residual is the sampled noise,\
        given as its rms and its largest magnitude in 12-bit LSB, and the noise is not averaged out.\n\n"
    append text [table {corner gain {offset (mV)} {INL, 10 bits (LSB)} {INL, 12 bits (LSB)} \
        {rms with kT/C, 12 bits (LSB)} {INL with kT/C, 12 bits (LSB)} {run time, both runs (s)}} $rows]\n
    return $text
}

proc cmsweep {} {
    global corner_values failures build
    set modes {}
    for {set i 0} {$i <= 12} {incr i} { lappend modes [format %.3f [expr {0.6 + 0.05 * $i}]] }
    set inputs {-0.4 0.0 0.4}

    # one hold at each common mode and input, changed 60 ns into the cycle before
    file mkdir $build/cmsweep
    set stimulus $build/cmsweep/stimulus.txt
    set lines {}
    set hold 0
    foreach mode $modes {
        foreach input $inputs {
            set p [expr {$mode + $input / 2.0}]
            set n [expr {$mode - $input / 2.0}]
            if {$hold == 0} {
                lappend lines "0 $p $n"
            } else {
                lappend lines "[expr {($hold * 100 - 40) * 1e-9}] $previous"
                lappend lines "[expr {($hold * 100 - 39) * 1e-9}] $p $n"
            }
            set previous "$p $n"
            incr hold
        }
    }
    write_text $stimulus "[join $lines \n]\n"

    set rows {}
    set detail {}
    dict for {corner values} $corner_values {
        set folder $build/cmsweep/$corner
        if {[catch {
            set seconds [simulate $folder $values 0 [list +stimulus=$stimulus +cycles=$hold]]
            set figures [analyse cmsweep $folder/held.txt]
        } result]} {
            lappend failures "$corner: $result"
            continue
        }
        lappend rows [list $corner [format %.4f [dict get $figures shift_span_mv]] \
            [format %.4f [dict get $figures shift_sweep_mv]] [format %.1f $seconds]]
        if {$corner eq "tt"} {
            foreach row [dict get $figures rows] {
                set mode [lindex $row 0]
                set note [expr {$mode < 0.7495 || $mode > 1.0505 ? "extrapolated" : ""}]
                lappend detail [list [format %.2f $mode] {*}[lrange $row 1 end] $note]
            }
        }
    }
    set text "The input common mode is stepped from 0.60 to 1.20 V in 50 mV steps, with one hold at\
        each of -0.4, 0 and +0.4 V differential and kT/C off. The held error is the held output\
        less the sampled input, and the shift is its largest change from VICM 0.90 V at equal\
        input. The model's ACM is linear and was taken from the circuit over 0.75 to 1.05 V, so\
        every figure outside that span is the model's extrapolation and no statement about the\
        circuit.\n\n"
    append text [table {corner {largest shift, 0.75 to 1.05 V (mV)} {largest shift, 0.60 to 1.20 V (mV)} \
        {run time (s)}} $rows]\n
    if {[llength $detail]} {
        append text "\nHeld error at tt, in mV:\n\n"
        append text [table {{VICM (V)} {-0.4 V} {0 V} {+0.4 V} shift note} $detail]\n
    }
    return $text
}

set body [$target]
if {[llength $failures]} {
    append body "\nFailed:\n\n"
    foreach failure $failures { append body "- [string map [list \n { }] $failure]\n" }
}
append body "\n[provenance]\n"

# the doc keeps the other targets' sections as they were
set sections [dict create]
if {[file exists $doc]} {
    set heading {}
    foreach line [split [read_text $doc] \n] {
        if {[regexp {^## (.*)$} $line -> heading]} continue
        if {$heading ne {}} { dict append sections $heading "$line\n" }
    }
}
dict set sections [dict get $titles $target] "\n$body\n"
set text "# Model records\n\nGenerated by model/records.tcl (`make spectrum`, `make linearity`,\
    `make cmsweep`), each target rewriting its own section; edit that script, not this file.\
    Every figure comes from simulations of the real-number model of the held value, not of the\
    schematic or an extracted layout, and each section names where its parameters came from.\n"
dict for {name title} $titles {
    append text "\n## $title\n"
    if {[dict exists $sections $title]} {
        append text [string trimright [dict get $sections $title]]\n
    } else {
        append text "\nNot run yet.\n"
    }
}
write_text $doc $text
puts $body

if {[llength $failures]} { exit 1 }
