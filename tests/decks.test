package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {corners cells liberty netlist models decks runner measure report} {
    source [file join $root lib driftaudit $module.tcl]
}

set scratch [fileutil::maketempdir -prefix driftaudit_decks]

proc near {expected actual share} {
    expr {abs($expected - $actual) <= $share * abs($expected)}
}

# RAMP
test decks-ramp-kit {20/80 at derate 1.0 gives slew/0.6} -body {
    near [expr {0.1 / 0.6}] [::driftaudit::decks::ramp 0.1 20 80 1.0] 1e-12
} -result 1

test decks-ramp-derated {10/90 at derate 0.5 gives slew*0.5/0.8} -body {
    near [expr {0.1 * 0.5 / 0.8}] [::driftaudit::decks::ramp 0.1 10 90 0.5] 1e-12
} -result 1

test decks-ramp-equal {equal thresholds fail} -body {
    ::driftaudit::decks::ramp 0.1 50 50 1.0
} -returnCodes error -result {slew thresholds 50 and 50 are not increasing}

test decks-ramp-reversed {reversed thresholds fail} -body {
    ::driftaudit::decks::ramp 0.1 80 20 1.0
} -returnCodes error -result {slew thresholds 80 and 20 are not increasing}

test decks-ramp-close {thresholds 0.01 apart give a ramp} -body {
    near [expr {0.1 * 100.0 / 0.01}] [::driftaudit::decks::ramp 0.1 50 50.01 1.0] 1e-9
} -result 1

test decks-ramp-derate-zero {a derate of zero fails} -body {
    ::driftaudit::decks::ramp 0.1 20 80 0
} -returnCodes error -result {slew derate 0 is not positive}

test decks-ramp-derate-negative {a negative derate fails} -body {
    ::driftaudit::decks::ramp 0.1 20 80 -0.5
} -returnCodes error -result {slew derate -0.5 is not positive}

test decks-ramp-derate-small {a derate just above zero gives a ramp} -body {
    near [expr {0.1 * 1e-6 / 0.6}] [::driftaudit::decks::ramp 0.1 20 80 1e-6] 1e-9
} -result 1

# FILL
set template [::driftaudit::decks::template arc]
set placeholders [lsort -unique [regexp -all -inline {@[A-Z_]+@} $template]]

test decks-fill-all {every placeholder given fills the template} -body {
    set mapping {}
    foreach placeholder $placeholders {
        lappend mapping $placeholder x
    }
    regexp {@[A-Z_]+@} [::driftaudit::decks::fill $template $mapping]
} -result 0

test decks-fill-missing {a placeholder left without a value fails} -body {
    set mapping {}
    foreach placeholder $placeholders {
        if {$placeholder ne "@LEAD@"} {
            lappend mapping $placeholder x
        }
    }
    ::driftaudit::decks::fill $template $mapping
} -returnCodes error -result {deck placeholder @LEAD@ has no value}

test decks-template-missing {a template that is not there fails} -body {
    ::driftaudit::decks::template nokit
} -returnCodes error -match glob -result {no deck template *nokit.sp}

# ARC DECKS
set cell sky130_fd_sc_hd__lpflow_inputiso1p_1
set corner [::driftaudit::corners::get tt_025C_1v80]
set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $cell]]
set kit_header [::driftaudit::liberty::header_info $lib]
set wide_header $kit_header
foreach edge {rise fall} {
    dict set wide_header slew_lower_threshold_pct_$edge 10.0
    dict set wide_header slew_upper_threshold_pct_$edge 90.0
}
dict set wide_header slew_derate_from_library 0.5

set subckt [dict get [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $cell]] $cell]
set netlist [::driftaudit::netlist::write $subckt [file join $scratch $cell.sp]]
set record [::driftaudit::cells::get $cell]
set supplies {}
foreach {port source} [dict get $record supplies] {
    lappend supplies $port [::driftaudit::cells::supply_level $cell $port $corner]
}
set point {slew 0.1 load 0.005 tstop 2 side {SLEEP 0.0} input rise swing 1.8}

proc arc_job {header points} {
    dict create cell $::cell corner $::corner header $header netlist $::netlist \
        models [::driftaudit::models::text tt] ports [dict get $::record ports] \
        supplies $::supplies pin A output X edge rise output_level 1.8 points $points
}

# Runs each deck with the output written out as well, so that the 10 to 90 % time can be
# read off the waveform apart from the deck's own measures. Returns name -> {result wave}.
proc run_arcs {decks} {
    set jobs {}
    foreach {name text} $decks {
        set folder [file join $::scratch $name]
        file mkdir $folder
        set wave [file join $folder wave.txt]
        set text [string map [list "  let vstart" "  wrdata $wave v(x)\n  let vstart"] $text]
        fileutil::writeFile [file join $folder arc.sp] $text
        lappend jobs [dict create name $name deck [file join $folder arc.sp] \
            log [file join $folder arc.log] folder $folder \
            transients [lindex [regexp -inline -line {^while point < (\d+)$} $text] 1] dc_points 0]
    }
    set statuses [::driftaudit::runner::run $jobs 2 decks-test]
    set results {}
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict get $statuses $name] != 0} {
            return -code error "ngspice exited with [dict get $statuses $name] on $name"
        }
        set points [::driftaudit::measure::log [dict get $job log] $name]
        set header [expr {[string match wide* $name] ? $::wide_header : $::kit_header}]
        set result [::driftaudit::measure::point [dict get $points 0] 1.8 rise \
            [dict get $header slew_derate_from_library]]
        dict set results $name [list $result [file join [dict get $job folder] wave.txt]]
    }
    return $results
}

# First rising crossing of LEVEL in a wrdata file, interpolated between samples
proc crossing {path level} {
    set previous {}
    foreach line [split [string trim [fileutil::cat $path]] \n] {
        lassign $line time value
        if {$previous ne {}} {
            lassign $previous before below
            if {$below < $level && $value >= $level} {
                return [expr {$before + ($time - $before) * ($level - $below) / ($value - $below)}]
            }
        }
        set previous [list $time $value]
    }
    return -code error "no rising crossing of $level in $path"
}

# Kit and wide slews differ by over 20 %, and the wide slew is the 10 to 90 % time of the
# waveform divided by 0.5 to within 2 %
proc compare_slews {results} {
    lassign [dict get $results kit] kit
    lassign [dict get $results wide] wide wave
    set statuses [list [dict get $kit status] [dict get $wide status]]
    if {$statuses ne {ok ok}} {
        return $statuses
    }
    set kit_slew [dict get $kit slew]
    set wide_slew [dict get $wide slew]
    set waveform_slew [expr {([crossing $wave 1.62] - [crossing $wave 0.18]) / 0.5}]
    return [list {*}$statuses [expr {abs($wide_slew - $kit_slew) > 0.2 * $kit_slew}] \
        [near $waveform_slew $wide_slew 0.02]]
}

test decks-arc-thresholds {the wide header moves the input ramp and the output slew thresholds} -body {
    set text [::driftaudit::decks::arc [arc_job $wide_header [list $point]]]
    list [regexp -line {^compose ramp values 6.25e-11( |$)} $text] \
        [regexp -line {^  meas tran tfirst when v\(x\)=0.18 rise=1$} $text] \
        [regexp -line {^  meas tran tsecond when v\(x\)=1.62 rise=1$} $text]
} -result {1 1 1}

test decks-header-slew {a 10/90 header at derate 0.5 changes the slew measured on a one-point deck} -body {
    compare_slews [run_arcs [list \
        kit [::driftaudit::decks::arc [arc_job $kit_header [list $point]]] \
        wide [::driftaudit::decks::arc [arc_job $wide_header [list $point]]]]]
} -result {ok ok 1 1}

test decks-header-slew-two {a 10/90 header at derate 0.5 changes the slew measured on a two-point deck} -body {
    compare_slews [run_arcs [list \
        kit [::driftaudit::decks::arc [arc_job $kit_header [list $point $point]]] \
        wide [::driftaudit::decks::arc [arc_job $wide_header [list $point $point]]]]]
} -result {ok ok 1 1}

test decks-arc-sides {points that set different side pins fail} -body {
    set other [dict replace $point side {A 0.0}]
    ::driftaudit::decks::arc [arc_job $kit_header [list $point $other]]
} -returnCodes error -result {points of one deck set different side pins}

test decks-arc-side-missing {a point without the side pin of the first point fails} -body {
    set other [dict replace $point side {}]
    ::driftaudit::decks::arc [arc_job $kit_header [list $point $other]]
} -returnCodes error -result {points of one deck set different side pins}

test decks-arc-edge {an output edge other than rise or fall fails} -body {
    ::driftaudit::decks::arc [dict replace [arc_job $kit_header [list $point]] edge high]
} -returnCodes error -result {output edge 'high' is neither rise nor fall}

test decks-arc-no-points {a deck without points fails} -body {
    ::driftaudit::decks::arc [arc_job $kit_header {}]
} -returnCodes error -result {an arc deck needs at least one point}

file delete -force $scratch
cleanupTests
