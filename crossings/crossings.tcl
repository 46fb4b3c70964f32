#!/usr/bin/env tclsh

set config crossings/tamsa_crossings.toml
set output doc/crossings.md
set logs build/crossings

# options: --schematic simulates the drawn blocks from their schematics, -j N runs N at a time
set view_flags {}
set cores 2
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --schematic { lappend view_flags --schematic }
        -j { incr index; set cores [lindex $argv $index] }
        default { puts stderr "crossings.tcl: unknown option $option"; exit 2 }
    }
}
if {![string is integer -strict $cores] || $cores < 1} {
    puts stderr "crossings.tcl: -j needs a positive number"
    exit 2
}

# bench, extra arguments, blocks that it stands for. Window runs first at each crossing, because
# the tail bench takes its lowest vdd - x.
set first {
    {window {--at vicm=0.75} {tamsa}}
    {window {--at vicm=1.05} {tamsa}}
}
set benches {
    {tail {} {tamsa_lvtail tamsa_bias}}
    {sampler_ron {} {tamsa_sampler}}
    {cmfb_ron {} {tamsa_cmfb}}
    {ota_ac {} {tamsa_ota}}
    {function {--at vicm=0.75} {tamsa}}
    {function {--at vicm=1.05} {tamsa}}
    {stress {--at vicm=0.75} {tamsa}}
    {stress {--at vicm=1.05} {tamsa}}
}

# rows printed and not judged at a crossing: the tail's at vdd - x = 0.25 V, beside their
# running-range rows, stress at the five corners' 1.95 V beside stress_crossing, and the window rows'
# 50 mV beside their crossing rows at 0 V
set information {tail_rout tail_flat tail_range tail_headroom stress window_pair window_tail window_m9 window_m8 window_top}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# corners of the crossings configuration
proc corners {path} {
    set result {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend result $current }
            set current [dict create res typical]
        } elseif {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend result $current }
            set current {}
        } elseif {[dict size $current] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current]} { lappend result $current }
    return $result
}

# rows that name their own corners do not apply at a crossing
proc corner_bound_rows {paths} {
    set result {}
    foreach path $paths {
        set name {}
        foreach line [split [read_file $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} { set name {} }
            regexp {^name\s*=\s*"([^"]*)"} $line -> name
            if {$name ne {} && [regexp {^corners\s*=} $line]} { lappend result $name }
        }
    }
    return $result
}

# signoff sim runs, at most $cores at a time and each on one core, their output by key
proc run_all {jobs} {
    global pending finished
    array unset finished
    set queue $jobs
    set pending 0
    while {[llength $queue] || $pending} {
        while {[llength $queue] && $pending < $::cores} {
            set queue [lassign $queue job]
            lassign $job key command
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set finished($key,text) {}
            set finished($key,command) $command
            fileevent $channel readable [list collect $channel $key]
            incr pending
        }
        vwait pending
    }
    set result [dict create]
    foreach job $jobs {
        set key [lindex $job 0]
        dict set result $key [list $finished($key,text) $finished($key,status) $finished($key,command)]
    }
    return $result
}

proc collect {channel key} {
    global pending finished
    append finished($key,text) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : "error: $message"}]
    }
    set finished($key,status) $status
    incr pending -1
}

# row verdicts and values of one run
proc parse {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict rest]} {
            set limit {}
            regexp {at (most|least) (-?[0-9.eE+-]+)} $rest limit
            dict set rows $row [dict create verdict $verdict limit $limit]
        }
    }
    set folder {}
    regexp {runs in (\S+)/spec} $text -> folder
    set values $folder/spec/values.csv
    if {$folder ne {} && [file exists $values]} {
        foreach line [lrange [split [string trim [read_file $values]] \n] 1 end] {
            lassign [split $line ,] row where value unit netlist
            if {[dict exists $rows $row]} {
                dict set rows $row value $value
                dict set rows $row unit $unit
                dict set rows $row netlist $netlist
            }
        }
    }
    return $rows
}

proc sim_command {bench corner extra} {
    global config view_flags logs
    set out $logs/runs/$corner.$bench[at_suffix $extra]
    return [list signoff sim $config $bench --corner $corner --samples 0 -j 1 {*}$view_flags \
        {*}$extra --out $out]
}

proc at_suffix {extra} {
    set suffix {}
    foreach {flag setting} $extra {
        if {$flag eq "--at"} { append suffix .[string map {= _} $setting] }
    }
    return $suffix
}

proc vicm_of {extra} {
    set at {}
    foreach {flag setting} $extra {
        if {$flag eq "--at" && [string match vicm=* $setting]} { set at [string range $setting 5 end] }
    }
    return $at
}

file mkdir $logs
set crossings [corners $config]
set skipped [corner_bound_rows {signoff/tamsa.limits.toml signoff/tamsa.toml}]
set failures 0
set misses 0
set lines {}
set results [dict create]
set lowest [dict create]

# one crossing's runs into the results; counts misses and runs that could not be judged
proc record {name bench extra outcome} {
    global lines results failures misses skipped information logs
    lassign $outcome text status command
    set at [vicm_of $extra]
    set log $logs/$name.$bench[at_suffix $extra].log
    set handle [open $log w]
    puts $handle [join $command]
    puts $handle $text
    puts $handle "exit status $status"
    close $handle
    puts "== $name $bench $extra"
    puts $text

    set key [list $bench $at]
    if {![dict exists $lines $key]} { dict set lines $key {} }
    set measured 0
    dict for {row found} [parse $text] {
        if {$row in $skipped} { continue }
        if {![dict exists $found value]} { dict set found value {} }
        if {[lsearch -exact [dict get $lines $key] $row] < 0} { dict lappend lines $key $row }
        if {$row in $information} {
            dict set found verdict "information, [dict get $found verdict]"
            dict set results $key $row $name $found
            continue
        }
        dict set results $key $row $name $found
        switch -glob -- [dict get $found verdict] {
            met* { incr measured }
            missed* { incr measured; incr misses }
            default { incr failures }
        }
    }
    # signoff sim exits non-zero on a missed row, which is a result; a run without rows is not
    if {!$measured} {
        incr failures
        dict set results $key "" $name [dict create verdict "run failed, see $log"]
    }
    return $text
}

foreach corner $crossings {
    set name [dict get $corner name]

    set jobs {}
    foreach entry $first {
        lassign $entry bench extra
        lappend jobs [list [list $bench $extra] [sim_command $bench $name $extra]]
    }
    set done [run_all $jobs]
    set low {}
    foreach entry $first {
        lassign $entry bench extra
        set text [record $name $bench $extra [dict get $done [list $bench $extra]]]
        if {[regexp {vdd_x_min_v=(-?[0-9.eE+-]+)} $text -> value]} {
            dict set lowest $name [vicm_of $extra] $value
            if {$low eq {} || $value < $low} { set low $value }
        } else {
            set low none
        }
    }

    set jobs {}
    foreach entry $benches {
        lassign $entry bench extra
        if {$bench eq "tail"} {
            # without both window runs the tail has no running range and is not run
            if {$low eq {} || $low eq "none"} {
                incr failures
                dict set results [list tail {}] "" $name [dict create verdict "not run: no lowest vdd - x from window"]
                if {![dict exists $lines [list tail {}]]} { dict set lines [list tail {}] {} }
                continue
            }
            dict set lowest $name tail $low
            lappend extra --at vdx_low=$low
        }
        lappend jobs [list [list $bench $extra] [sim_command $bench $name $extra]]
    }
    set done [run_all $jobs]
    foreach job $jobs {
        lassign [lindex $job 0] bench extra
        record $name $bench $extra [dict get $done [list $bench $extra]]
    }
}

set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain --untracked-files=no]
if {$changed ne {}} {
    set files {}
    foreach line [split $changed \n] { lappend files [lindex $line end] }
    set commit "the work tree of $commit with changes to [join $files {, }]"
} else {
    set commit "commit $commit"
}
set command "make crossings"
if {[llength $argv]} { append command " CROSSINGS_ARGS='[join $argv]'" }

# table
set out [open $output w]
puts $out "# Crossings"
puts $out ""
puts $out "Generated by `$command` (crossings/crossings.tcl) from `signoff sim\
crossings/tamsa_crossings.toml BENCH --corner CORNER --samples 0 -j 1[expr {[llength $view_flags] ? " [join $view_flags]" : ""}]`,\
$cores at a time. Edit the generator, not this file. The circuit was $commit."
puts $out ""
if {[llength $view_flags]} {
    set views "Every block is simulated from its schematic (`--schematic`), the drawn tamsa_ota and\
tamsa_lvtail too, so every figure is a schematic figure."
} else {
    set views "tamsa_ota and tamsa_lvtail are simulated as extracted, since `signoff/tamsa.toml`\
gives their layouts, and the other blocks from their schematics."
}
puts $out "Each block's shortest bench, the window bench and the stress bench are run once at the\
crossings of supply (1.7 to 1.9 V), temperature (-40 to 85 C), process and passives that no CI\
corner covers. The crossing corners are kept in `crossings/tamsa_crossings.toml`, which includes\
`signoff/tamsa.toml` with its benches and rows and lies outside `signoff/`, so CI does not run it.\
A verdict is the one that signoff printed for the row at that corner. The view is signoff's name for\
the netlist, which is \"schematic\" whenever a block comes from its schematic. $views"
puts $out ""
puts $out "At a crossing the tail is judged over the range of vdd - x that the running circuit\
reaches there. The window bench gives the lowest vdd - x over its four full-scale cycles at each\
common mode, the lower of the two is passed to the tail bench (`--at vdx_low=V`), and the rows named\
`_running` judge the tail from that point up against the limits of tail_rout, tail_flat, tail_range\
and tail_headroom. Those four rows, at vdd - x = 0.25 V, are printed beside them as information.\
Where the running circuit stays above vdd - x = 0.6 V, tail_flat_running holds the 0.6 V reference\
alone and reads 0, and tail_range_running covers the whole running range.\
Device stress is held to 1.95 V at the five corners so that every crossing stays within 1.98 V, which\
the row stress_crossing judges, and the 1.95 V row is printed as information. In the same way the\
window rows keep 50 mV at the five corners and are printed as information here, beside the rows\
named `_crossing` that judge each bound at 0 V."
puts $out ""
puts $out "| corner | process | vdd | temp | passives | lowest vdd - x, VICM 0.75 V | lowest vdd - x, VICM 1.05 V | tail judged from |"
puts $out "|---|---|---|---|---|---|---|---|"
foreach corner $crossings {
    set name [dict get $corner name]
    set cells {}
    foreach part {0.75 1.05 tail} {
        lappend cells [expr {[dict exists $lowest $name $part] ? "[dict get $lowest $name $part] V" : "none"}]
    }
    puts $out "| $name | [dict get $corner process] | [dict get $corner vdd] V\
| [dict get $corner temp] C | [dict get $corner res] | [join $cells { | }] |"
}
puts $out ""
puts $out "| bench | blocks |"
puts $out "|---|---|"
set listed {}
foreach entry [concat $first $benches] {
    lassign $entry bench extra blocks
    if {$bench in $listed} { continue }
    lappend listed $bench
    puts $out "| $bench | [join $blocks {, }] |"
}
puts $out ""

set header "| row | bench | vicm | limit | view |"
set rule "|---|---|---|---|---|"
foreach corner $crossings {
    append header " [dict get $corner name] |"
    append rule "---|"
}
puts $out $header
puts $out $rule
dict for {key rows} $lines {
    lassign $key bench at
    foreach row [concat $rows [expr {[dict exists $results $key ""] ? {{}} : {}}]] {
        set limit {}
        set views {}
        set cells {}
        foreach corner $crossings {
            set name [dict get $corner name]
            if {![dict exists $results $key $row $name]} {
                lappend cells [expr {$row eq {} ? "ran" : "not run"}]
                continue
            }
            set found [dict get $results $key $row $name]
            if {[dict exists $found limit] && $limit eq {}} {
                set limit [dict get $found limit]
                if {[dict exists $found unit]} { append limit " [dict get $found unit]" }
            }
            if {[dict exists $found netlist] && [dict get $found netlist] ni $views} {
                lappend views [dict get $found netlist]
            }
            set verdict [dict get $found verdict]
            regsub { on the \S+$} $verdict {} verdict
            lappend cells [string trim "[expr {[dict exists $found value] ? [dict get $found value] : {}}] $verdict"]
        }
        set label [expr {$row eq {} ? "(run)" : $row}]
        puts $out "| $label | $bench | $at | $limit | [join $views {, }] | [join $cells { | }] |"
    }
}
close $out

puts "wrote $output: $misses missed rows, $failures runs or rows that could not be judged"
exit [expr {$failures > 0}]
