#!/usr/bin/env tclsh

set build build/model
set bugs [lsort [glob -nocomplain tests/cases/model_*.patch]]

# testbench on one copy of the model: compile status and output, run status and output
proc run_bench {model folder} {
    file mkdir $folder
    set image $folder/tamsa_tb.vvp
    if {[catch {exec iverilog -g2012 -Wall -I model -o $image model/tamsa_tb.sv $model 2>@1} text]} {
        return [list compile 1 $text]
    }
    if {$text ne {}} { puts $text }
    set status [catch {exec vvp -n $image 2>@1} text]
    set handle [open $folder/tamsa_tb.log w]
    puts $handle $text
    close $handle
    return [list run $status $text]
}

proc count_lines {text prefix} {
    set count 0
    foreach line [split $text \n] {
        if {[string match "$prefix *" $line]} { incr count }
    }
    return $count
}

set failures 0

# the model as it stands
lassign [run_bench model/tamsa.sv $build/model] stage status text
puts $text
if {$stage ne {run} || $status || [count_lines $text FAIL] || ![regexp {(?n)^PASS tamsa_tb:} $text]} {
    puts "FAIL model: the testbench does not pass on model/tamsa.sv"
    incr failures
} else {
    puts "PASS model: the testbench passes on model/tamsa.sv"
}

# each planted bug on its own copy; a copy that does not compile catches nothing
if {[llength $bugs] < 6} {
    puts "FAIL planted bugs: [llength $bugs] patches in tests/cases, expected 6"
    incr failures
}
foreach bug $bugs {
    set name [file rootname [file tail $bug]]
    set folder $build/$name
    file delete -force $folder
    file mkdir $folder/model
    file copy model/tamsa.sv $folder/model/tamsa.sv
    if {[catch {exec patch -p1 --batch --silent -d $folder < $bug 2>@1} text]} {
        puts "FAIL $name: the patch does not apply: $text"
        incr failures
        continue
    }
    lassign [run_bench $folder/model/tamsa.sv $folder] stage status text
    set caught [count_lines $text FAIL]
    if {$stage eq {run} && $status && $caught} {
        puts "PASS $name: caught, failed checks: [expr {$caught - 1}]"
    } else {
        puts "FAIL $name: not caught ($stage status $status)"
        puts $text
        incr failures
    }
}

if {$failures} {
    puts "FAIL model tests: $failures failed"
    exit 1
}
puts "PASS model tests: the model and [llength $bugs] planted bugs"
