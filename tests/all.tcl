#!/usr/bin/env tclsh8.6
# Runs every tests/*.test file in its own tclsh and tallies the results. A failing test
# named in tests/misses is a listed miss: printed, counted apart, and no failure of the run.

set folder [file normalize [file dirname [info script]]]
set misses {}
set missfile [file join $folder misses]
if {[file exists $missfile]} {
    set channel [open $missfile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set missed {}
set problems {}
set pattern [expr {[llength $argv] > 0 ? [lindex $argv 0] : "*.test"}]
foreach file [lsort [glob -directory $folder $pattern]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file -verbose e 2>@1} output
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            if {[dict exists $misses $test]} {
                lappend missed $test
            } else {
                lappend problems "$name: $test failed"
            }
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            break
        }
    }
    if {$total eq ""} {
        lappend problems "$name: no tcltest summary (the file did not run to its end)"
        puts $output
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    puts [format "%-24s %3d passed, %d failed, %d skipped" $name $pass $fail $skip]
    if {$fail > 0 || $skip > 0} {
        puts $output
    }
}

foreach test [dict keys $misses] {
    if {[llength $argv] == 0 && $test ni $missed} {
        lappend problems "$test is listed in tests/misses but did not fail; take it off the list"
    }
}
foreach test $missed {
    puts "listed miss: $test ([dict get $misses $test])"
}
set failed [expr {$failed - [llength $missed]}]
foreach problem $problems {
    puts "problem: $problem"
}
if {$skipped > 0} {
    lappend problems "$skipped tests were skipped"
}
set failed [expr {max($failed, [llength $problems])}]
puts "unit: $passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {[llength $problems] > 0 ? 1 : 0}]
