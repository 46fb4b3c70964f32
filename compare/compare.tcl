#!/usr/bin/env tclsh

# cm_shift's corners besides tt come from the command line (ss_cold in the Makefile)
set extra_corners $argv
set work build/compare
set config signoff/compare.toml
set patch compare/plain_tail.patch
set output doc/compare.md
set samples 40
set root [pwd]

# circuit, patch or none
set variants [list lvtail {} plain $patch]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the work tree as git lists it, so build products and caches stay behind
proc copy_tree {destination} {
    file delete -force $destination
    file mkdir $destination
    foreach path [split [exec git ls-files -z --cached --others --exclude-standard] \0] {
        if {$path eq {} || ![file exists $path]} { continue }
        file mkdir [file join $destination [file dirname $path]]
        file copy $path [file join $destination $path]
    }
}

# tamsa.toml without the tail's layout key, with the OTA's kept, and with the comparison's benches
proc write_config {copy} {
    set text [read_file $copy/signoff/tamsa.toml]
    set pattern {\[\[cell\]\]\s*\nname\s*=\s*"tamsa_lvtail"\s*\nlayout\s*=\s*"[^"]*"\s*\n}
    if {[regsub -all $pattern $text {} text] != 1} {
        error "signoff/tamsa.toml: expected one \[\[cell\]\] tamsa_lvtail with a layout key"
    }
    if {[regexp {name\s*=\s*"tamsa_lvtail"} $text]} {
        error "signoff/tamsa.toml: tamsa_lvtail is still listed as a cell"
    }
    if {![regexp {\[\[cell\]\]\s*\nname\s*=\s*"tamsa_ota"\s*\nlayout\s*=} $text]} {
        error "signoff/tamsa.toml: tamsa_ota has no layout key, so it would not run extracted"
    }
    append text "
# tail currents in hold for the comparison, no row
\[\[bench\]\]
name = \"m2_current\"
deck = \"compare/m2_current.sp\"
post = \"python3 meas/compare.py current --after 500e-9\"

# the cmshift bench with its inputs after start-up, no row
\[\[bench\]\]
name = \"cmshift_settled\"
deck = \"compare/cmshift_settled.sp\"
post = \"python3 meas/held.py cmshift --after 1500e-9 && python3 meas/compare.py span --after 1500e-9\"
"
    write_file $copy/$::config $text
}

# one command in a copy, echoed and logged; a non-zero exit is left for the table to judge
proc run_logged {copy log command} {
    set handle [open $log w]
    puts $handle "command: cd [file join $::work [file tail $copy]] && [join $command]"
    puts "== [file tail $copy]: [join $command]"
    cd $copy
    set started [catch {open "|[list {*}$command 2>@1]" r} channel]
    cd $::root
    if {$started} {
        puts $handle $channel
        puts $handle "exit status 127"
        close $handle
        return 127
    }
    while {[gets $channel line] >= 0} {
        puts $line
        puts $handle $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            puts $handle $message
        }
    }
    puts $handle "exit status $status"
    close $handle
    return $status
}

file mkdir $work/logs
foreach old [glob -nocomplain $work/logs/*.log] { file delete $old }

# source of both copies
set source "commit [exec git rev-parse --short HEAD]\n"
append source [exec git status --porcelain --untracked-files=all]
write_file $work/source.txt "$source\n"

set broken 0
foreach {name variant_patch} $variants {
    set copy [file normalize $work/$name]
    copy_tree $copy

    # build: patch, netlists and layouts in the copy
    set built 1
    if {$variant_patch ne {}} {
        set command [list patch -p1 --forward --batch -i $variant_patch]
        set built [expr {![run_logged $copy $work/logs/$name.patch.log $command]}]
    }
    if {$built} {
        set built [expr {![run_logged $copy $work/logs/$name.make.log {make netlist layout}]}]
    }
    if {!$built} {
        puts "$name: build failed, see $work/logs"
        incr broken
        continue
    }
    if {[catch {write_config $copy} message]} {
        puts "$name: $message"
        write_file $work/logs/$name.config.log "command: write $config\n$message\nexit status 1\n"
        incr broken
        continue
    }

    # runs: tail currents, offset and cm_shift at tt, cm_shift at the other corners, then the
    # common-mode shift without mismatch after start-up
    run_logged $copy $work/logs/$name.current.log \
        [list signoff sim $config m2_current --corner tt --samples 0 -j 4 \
             --out build/signoff/compare_current]
    run_logged $copy $work/logs/$name.tt.log \
        [list signoff sim $config offset cmshift --corner tt --samples $samples -j 4 \
             --out build/signoff/compare_tt]
    foreach corner $extra_corners {
        run_logged $copy $work/logs/$name.$corner.log \
            [list signoff sim $config cmshift --corner $corner --samples $samples -j 4 \
                 --out build/signoff/compare_$corner]
    }
    run_logged $copy $work/logs/$name.settled.log \
        [list signoff sim $config cmshift_settled --corner [join [list tt {*}$extra_corners] ,] \
             --samples 0 -j 4 --out build/signoff/compare_settled]
}

set status [catch {
    exec python3 meas/compare.py table $work $output --samples $samples \
        --corners {*}$extra_corners 2>@1
} text]
puts $text
exit [expr {$status || $broken}]
