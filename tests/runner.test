package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit runner.tcl]
source [file join $root lib driftaudit measure.tcl]

set cases [file join $root tests cases runner]
set scratch [fileutil::maketempdir -prefix driftaudit_runner]

# Each divider deck runs one operating point
proc job {name folder} {
    return [dict create name $name deck [file join $::cases $name.sp] \
        log [file join $folder logs $name.log] folder $folder transients 0 dc_points 1]
}

# WORKERS
test runner-workers-zero {zero workers fails} -body {
    ::driftaudit::runner::workers 0
} -returnCodes error -result {-jobs wants a whole number of at least 1, not '0'}

test runner-workers-word {a word fails} -body {
    ::driftaudit::runner::workers x
} -returnCodes error -result {-jobs wants a whole number of at least 1, not 'x'}

test runner-workers-garbled {a negative or fractional count fails} -body {
    lmap requested {-1 1.5 2x} {
        list [catch {::driftaudit::runner::workers $requested} message] $message
    }
} -result {{1 {-jobs wants a whole number of at least 1, not '-1'}} {1 {-jobs wants a whole number of at least 1, not '1.5'}} {1 {-jobs wants a whole number of at least 1, not '2x'}}}

test runner-workers-given {a count of 1 or 3 is taken as given} -body {
    list [::driftaudit::runner::workers 1] [::driftaudit::runner::workers 3]
} -result {1 3}

test runner-workers-auto {auto gives the core count} -body {
    expr {[::driftaudit::runner::workers auto] == [exec nproc]}
} -result 1

# POOL
test runner-three-on-two {three divider decks on two workers all end with status 0} -body {
    set folder [file join $scratch pool]
    set jobs [lmap name {half third quarter} {job $name $folder}]
    set statuses [::driftaudit::runner::run $jobs 2 runner-test]
    lmap name {half third quarter} {dict get $statuses $name}
} -result {0 0 0}

test runner-echo {each log holds its divider's value} -body {
    lmap name {half third quarter} {
        set points [::driftaudit::measure::log [file join $scratch pool logs $name.log] $name]
        format %.3f [dict get $points 0 vout]
    }
} -result {0.600 0.400 0.300}

test runner-folders {each job ran in run/1 or run/2 of its folder} -body {
    set places {}
    foreach name {half third quarter} {
        set found [glob -nocomplain -directory [file join $scratch pool run] */$name.txt]
        lappend places [lmap path $found {file tail [file dirname $path]}]
    }
    list $places [lsort [lmap path [glob -directory [file join $scratch pool run] *] {file tail $path}]]
} -match glob -result {{1 2 [12]} {1 2}}

test runner-quoted-folder {a folder with a space and a quote in its name is passed to the shell whole} -body {
    set folder [file join $scratch "it's a folder"]
    set statuses [::driftaudit::runner::run [list [job half $folder]] 1 runner-test]
    list [dict get $statuses half] [file exists [file join $folder run 1 half.txt]]
} -result {0 1}

test runner-no-jobs {an empty job list returns an empty result} -body {
    ::driftaudit::runner::run {} 2 runner-test
} -result {}

# FAILING DECKS
# ngspice 45 exits 1 on an .include it cannot find
test runner-missing-include {a deck with a missing include gives a non-zero status} -body {
    set folder [file join $scratch include]
    set statuses [::driftaudit::runner::run [list [job missing_include $folder]] 1 runner-test]
    expr {[dict get $statuses missing_include] != 0}
} -result 1

test runner-missing-include-log {the log of that deck fails in measure::log} -body {
    ::driftaudit::measure::log [file join $scratch include logs missing_include.log] missing_include
} -returnCodes error -result "job missing_include: ngspice did not reach the end of its deck ([file join $scratch include logs missing_include.log])"

test runner-missing-deck {a deck file that is not there gives a non-zero status} -body {
    set folder [file join $scratch absent]
    set job [dict create name absent deck [file join $cases absent.sp] log [file join $folder absent.log] folder $folder \
        transients 0 dc_points 1]
    set statuses [::driftaudit::runner::run [list $job] 1 runner-test]
    expr {[dict get $statuses absent] != 0}
} -result 1

test runner-no-ngspice {run fails when ngspice is not on PATH} -body {
    set script [file join $scratch no_ngspice.tcl]
    fileutil::writeFile $script [format {
        set env(PATH) %s
        source %s
        puts [catch {::driftaudit::runner::run {{name half deck half.sp log half.log folder .}} 1} message]
        puts $message
    } [list [file join $scratch empty]] [list [file join $root lib driftaudit runner.tcl]]]
    exec [info nameofexecutable] $script
} -result "1\nngspice is not on PATH"

file delete -force $scratch
cleanupTests
