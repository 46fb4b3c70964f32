#!/usr/bin/env tclsh

set build build/layout-test
set cases [lsort [glob -nocomplain tests/cases/layout_*.patch]]
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech magic sky130A.magicrc]

# Magic on a copy of the layout scripts in folder; magic exits 0 after a script error, so the
# outcome is read from the log and from whether the GDS was written
proc run_magic {folder script} {
    set cell [file rootname [file tail $script]]
    set log $folder/$cell.log
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $::rcfile $script < /dev/null >& $cell.log}
    cd $here
    set text {}
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    return [list [file exists $folder/build/layout/$cell.gds] $text]
}

proc fresh_copy {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy layout $folder/layout
}

set failures 0
if {![llength $cases]} {
    puts "FAIL layout cases: no tests/cases/layout_*.patch"
    exit 1
}

# each script as it stands
foreach script [lsort [glob layout/tamsa_*.tcl]] {
    set name [file rootname [file tail $script]]
    fresh_copy $build/$name
    lassign [run_magic $build/$name $script] written text
    if {$written && [regexp {(?n)^centroid: .* centred$} $text]} {
        puts "PASS $name: written, centroids checked"
    } else {
        puts "FAIL $name: no GDS or no centroid check in $build/$name/$name.log"
        incr failures
    }
}

# each planted case on its own copy
foreach case $cases {
    set name [file rootname [file tail $case]]
    set folder $build/$name
    set handle [open $case]
    set patch [read $handle]
    close $handle
    if {![regexp {(?n)^expect: (.+)$} $patch -> expect] ||
            ![regexp {(?n)^\+\+\+ b/(layout/\S+\.tcl)} $patch -> script]} {
        puts "FAIL $name: no expect line or no layout script in the patch"
        incr failures
        continue
    }
    fresh_copy $folder
    if {[catch {exec patch -p1 --batch --silent -d $folder < $case 2>@1} text]} {
        puts "FAIL $name: the patch does not apply: $text"
        incr failures
        continue
    }
    lassign [run_magic $folder $script] written text
    if {!$written && [string first $expect $text] >= 0} {
        puts "PASS $name: stopped with '$expect'"
    } else {
        puts "FAIL $name: not stopped with '$expect' (GDS written: $written)"
        incr failures
    }
}

if {$failures} {
    puts "FAIL layout tests: $failures failed"
    exit 1
}
puts "PASS layout tests: the layout scripts and [llength $cases] planted cases"
