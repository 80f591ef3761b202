package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {corners models runner measure} {
    source [file join $root lib driftaudit $module.tcl]
}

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

# KIT START-UP
# The mode line of a log, and the mode a run without any .spiceinit takes
proc mode {log} {
    set found [regexp -inline -line {^mode\s*(\S*)$} [fileutil::cat $log]]
    if {[llength $found] != 2} {
        return -code error "no mode line in $log"
    }
    return [lindex $found 1]
}

proc drain_current {log} {
    set found [regexp -inline -line {^-i\(vs\)\s*=\s*(\S+)$} [fileutil::cat $log]]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        return -code error "no drain current in $log"
    }
    return [lindex $found 1]
}

# Runs DECK in a fresh folder of its own, with no .spiceinit or one holding INIT
proc plain_run {name deck {init ""}} {
    set folder [file join $::scratch plain $name]
    file mkdir $folder
    fileutil::writeFile [file join $folder $name.sp] $deck
    if {$init ne ""} {
        fileutil::writeFile [file join $folder .spiceinit] $init\n
    }
    set home [file join $::scratch plain home]
    file mkdir $home
    exec env HOME=$home sh -c "cd '$folder' && exec ngspice -b $name.sp > $name.txt 2>&1"
    return [file join $folder $name.txt]
}

test runner-kit-mode {a run through the pool starts in the kit's hsa mode, and a plain run does not} -body {
    set folder [file join $scratch mode]
    set job [dict create name mode deck [file join $cases mode.sp] log [file join $folder mode.log] \
        folder $folder transients 0 dc_points 1]
    set statuses [::driftaudit::runner::run [list $job] 1 runner-test]
    list [dict get $statuses mode] [mode [file join $folder mode.log]] \
        [mode [plain_run mode [fileutil::cat [file join $cases mode.sp]]]]
} -result {0 hsa {}}

test runner-kit-mode-copy {the run folder's .spiceinit is the kit's start-up file, written over a stale one} -body {
    set folder [file join $scratch stale]
    file mkdir [file join $folder run 1]
    fileutil::writeFile [file join $folder run 1 .spiceinit] "set ngbehavior=ps\n"
    set job [dict create name mode deck [file join $cases mode.sp] log [file join $folder mode.log] \
        folder $folder transients 0 dc_points 1]
    ::driftaudit::runner::run [list $job] 1 runner-test
    list [mode [file join $folder mode.log]] \
        [string equal [fileutil::cat [file join $folder run 1 .spiceinit]] [fileutil::cat [::driftaudit::models::startup]]]
} -result {hsa 1}

test runner-no-startup {with no start-up file in the kit the pool fails and starts nothing} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    set folder [file join $scratch nostartup]
    set job [dict create name mode deck [file join $cases mode.sp] log [file join $folder mode.log] \
        folder $folder transients 0 dc_points 1]
    list [catch {::driftaudit::runner::run [list $job] 1 runner-test} message] $message [file exists $folder]
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $saved
    }
} -result [list 1 "the kit's ngspice start-up file [file join $scratch nokit sky130A libs.tech combined spinit] cannot be read" 0]

# A pfet_01v8_hvt of W = 1.0 um sits where two of its bins meet. Through the pool it must
# draw what a run started in hsa alone draws, and the default mode must be well apart,
# at 2.6 % less (159.8 against 164.0 uA at ff_n40C_1v95).
proc pfet_deck {width} {
    return [join [list "* pfet_01v8_hvt W = $width um at ff_n40C_1v95" [::driftaudit::models::text ff] \
        ".temp -40" "vd d 0 0" "vg g 0 0" "vs s 0 1.95" \
        "xm1 d g s s sky130_fd_pr__pfet_01v8_hvt w=$width l=0.15" \
        ".control" "set num_threads=1" "op" "print -i(vs)" ".endc" ".end"] \n]\n
}

test runner-kit-mode-pfet {the pool's pfet current is that of a run in hsa to 1e-6 and 2 to 3 % above the default mode} -body {
    set folder [file join $scratch pfet]
    file mkdir $folder
    fileutil::writeFile [file join $folder pfet.sp] [pfet_deck 1.0]
    set job [dict create name pfet deck [file join $folder pfet.sp] log [file join $folder pfet.log] \
        folder $folder transients 0 dc_points 1]
    ::driftaudit::runner::run [list $job] 1 runner-test
    set pool [drain_current [file join $folder pfet.log]]
    set kit [drain_current [plain_run pfet_hsa [pfet_deck 1.0] "set ngbehavior=hsa"]]
    set default [drain_current [plain_run pfet_default [pfet_deck 1.0]]]
    list [expr {abs($pool / $kit - 1) < 1e-6}] [expr {$pool / $default > 1.02 && $pool / $default < 1.03}]
} -result {1 1}

test runner-kit-mode-bin {the default mode at W = 1.0 um gives the narrower bin, within 0.1 % of W = 0.999 um} -body {
    set narrow [drain_current [plain_run pfet_narrow [pfet_deck 0.999]]]
    set default [drain_current [plain_run pfet_default_again [pfet_deck 1.0]]]
    expr {abs($default / $narrow - 1) < 1e-3}
} -result 1

file delete -force $scratch
cleanupTests
