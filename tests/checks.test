package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set cases [file join $root tests cases checks]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $iso1p]]
set shipped [dict get $kit cells $iso1p]

# HELPERS

# The shipped cell with attributes of one pin replaced or, for an empty value, removed
proc with_pin {cell pin args} {
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
                && [lindex [dict get [lindex $item 1] args] 0] eq $pin} {
            set group [lindex $item 1]
            foreach {name value} $args {
                set pinitems {}
                foreach entry [dict get $group items] {
                    if {[lindex $entry 0] eq "attr" && [lindex $entry 1] eq $name} {
                        if {$value eq ""} continue
                        set entry [list attr $name $value]
                    }
                    lappend pinitems $entry
                }
                dict set group items $pinitems
            }
            set item [list group $group]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

proc limits {written {related A}} {
    return [::driftaudit::checks::limits $written $::shipped X $related]
}

# LIMITS
# X of inputiso1p ships with max_capacitance 0.1648050 pF and max_transition 1.5039020 ns.
test checks-limits-equal {a written max_capacitance equal to the shipped one gives nothing to check} -body {
    limits [with_pin $shipped X max_capacitance 0.1648050]
} -result {}

test checks-limits-smaller {a smaller written max_capacitance gives load, transition and input limit} -body {
    limits [with_pin $shipped X max_capacitance 0.0919918]
} -result {0.0919918 1.5039020000 1.5000000000}

test checks-limits-just-below {a written value 0.0000001 pF below the shipped one is checked} -body {
    limits [with_pin $shipped X max_capacitance 0.1648049]
} -result {0.1648049 1.5039020000 1.5000000000}

test checks-limits-just-above {a written value 0.0000001 pF above the shipped one gives nothing to check} -body {
    limits [with_pin $shipped X max_capacitance 0.1648051]
} -result {}

# Inputs at unequal max_transition, each related pin in turn
test checks-limits-input-a {the input limit is that of the related pin A} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] SLEEP max_transition 0.9000000] A
} -result {0.0919918 1.5039020000 1.5000000000}

test checks-limits-input-sleep {the input limit is that of the related pin SLEEP} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] SLEEP max_transition 0.9000000] SLEEP
} -result {0.0919918 1.5039020000 0.9000000}

# MISSING AND GARBLED INPUT
test checks-limits-missing-output {a missing output pin fails} -body {
    ::driftaudit::checks::limits $shipped $shipped Y A
} -returnCodes error -result {pin Y or A is missing from the written or the shipped cell}

test checks-limits-missing-related {a missing related pin fails} -body {
    ::driftaudit::checks::limits $shipped $shipped X NOPE
} -returnCodes error -result {pin X or NOPE is missing from the written or the shipped cell}

test checks-limits-no-max-capacitance {a written output without max_capacitance fails} -body {
    limits [with_pin $shipped X max_capacitance ""]
} -returnCodes error -match glob -result {no attribute max_capacitance in pin (X)*}

test checks-limits-garbled {a written max_capacitance that is not a number fails} -body {
    limits [with_pin $shipped X max_capacitance 0.16x]
} -returnCodes error -result {max_capacitance '0.16x' of X is not a number}

test checks-limits-garbled-transition {a written max_transition that is not a number fails} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] X max_transition 1.5x]
} -returnCodes error -result {max_transition '1.5x' of X is not a positive number}

test checks-limits-garbled-input {a related max_transition that is not a number fails} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] A max_transition 1,5]
} -returnCodes error -result {max_transition '1,5' of A is not a positive number}

# SLEW AGAINST MAX_TRANSITION
# A 1.5039 ns limit gives a bound of 0.0752 ns; a 0.03 ns limit gives 1.5 ps, so the 2 ps floor.
proc slew {simulated transition} {
    lassign [::driftaudit::checks::slew_compare $simulated $transition] status bound
    return [list $status [format %.4f $bound]]
}

test checks-slew-1v55 {1.55 ns against 1.5039 ns is inside the bound} -body {
    slew 1.55 1.5039
} -result {pass 0.0752}

test checks-slew-1v60 {1.60 ns against 1.5039 ns is past the bound} -body {
    slew 1.60 1.5039
} -result {fail 0.0752}

test checks-slew-above-edge {just inside and just past the bound above the limit} -body {
    list [slew 1.5790 1.5039] [slew 1.5792 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-below {a slew below the limit by more than the bound fails} -body {
    list [slew 1.43 1.5039] [slew 1.42 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-below-edge {just inside and just past the bound below the limit} -body {
    list [slew 1.4288 1.5039] [slew 1.4286 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-floor-above {the 2 ps floor, just inside and just past above a small limit} -body {
    list [slew 0.0319 0.03] [slew 0.0321 0.03]
} -result {{pass 0.0020} {fail 0.0020}}

test checks-slew-floor-below {the 2 ps floor, just inside and just past below a small limit} -body {
    list [slew 0.0281 0.03] [slew 0.0279 0.03]
} -result {{pass 0.0020} {fail 0.0020}}

test checks-slew-garbled {a simulated slew that is not a number fails} -body {
    ::driftaudit::checks::slew_compare 1.5x 1.5039
} -returnCodes error -result {simulated output slew '1.5x' is not a number}

test checks-slew-empty {an empty simulated slew fails} -body {
    ::driftaudit::checks::slew_compare "" 1.5039
} -returnCodes error -result {simulated output slew '' is not a number}

test checks-slew-infinite-limit {an infinite max_transition fails, not a bound without end} -body {
    ::driftaudit::checks::slew_compare 1.55 Inf
} -returnCodes error -result {max_transition 'Inf' is not a positive number}

test checks-slew-zero-limit {a max_transition of zero fails} -body {
    ::driftaudit::checks::slew_compare 0.001 0
} -returnCodes error -result {max_transition '0' is not a positive number}

test checks-maxcap-no-library {a corner whose written library is missing fails} -body {
    set build [fileutil::maketempdir -prefix driftaudit_checks]
    try {
        ::driftaudit::checks::max_capacitance {tt_025C_1v80} [list $iso1p] $build 1
    } finally {
        file delete -force $build
    }
} -returnCodes error -match glob -result {*tt_025C_1v80*}

# RUN
# Each check removes its figure file first, so one that stops leaves none behind.
proc plant {build} {
    file mkdir [file join $build report]
    foreach check {max_capacitance leakage energy} {
        set channel [open [file join $build report $check.csv] w]
        puts $channel "part,status,text\nold,pass,from an earlier run"
        close $channel
    }
}

proc figures {build} {
    lmap check {max_capacitance leakage energy} {file exists [file join $build report $check.csv]}
}

set build [fileutil::maketempdir -prefix driftaudit_checks]
test checks-run-stale {checks that stop with an error leave no figure file of an earlier run} -setup {
    plant $build
} -body {
    list [::driftaudit::checks::run {tt_025C_1v80} [list $iso1p] $build 1 [file join $cases left_out_none]] [figures $build]
} -cleanup {
    file delete -force $build
} -result {1 {0 0 0}} -output [join [list \
    "max_capacitance check fail: corner tt_025C_1v80 has no written library [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]" \
    "leakage against a second run check fail: no measurements of tt_025C_1v80 ([file join $build tt_025C_1v80 measured.tcl])" \
    "energy at unseen points check fail: corner tt_025C_1v80 has no written library [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]" \
    ""] \n]

cleanupTests
