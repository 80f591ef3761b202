package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit measure.tcl]

set cases [file join $root tests cases measure]

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * abs($expected)}
}

# Rising output on a 1.8 V rail, settled at tstop
proc echoed {args} {
    set values {tin 1.0e-10 tout 2.0e-10 tfirst 1.8e-10 tsecond 2.4e-10 vstart 0.0 vend 1.8}
    return [dict merge $values $args]
}

proc verdict {result} {
    set status [dict get $result status]
    if {$status eq "rerun"} {
        return [list rerun [dict get $result final]]
    }
    return $status
}

# LOG
test measure-log-two {a log with two points gives both, a missing measure as empty} -body {
    set points [::driftaudit::measure::log [file join $cases two_points.txt] two]
    list [dict keys $points] [dict get $points 0 tout] [dict get $points 1 tout] [dict get $points 1 vend]
} -result {{0 1} 2.07171E-10 {} 1.1}

test measure-log-no-done {a log without DA done fails naming the job} -body {
    ::driftaudit::measure::log [file join $cases no_done.txt] tt_025C_1v80/arc.0
} -returnCodes error -match glob -result {job tt_025C_1v80/arc.0: ngspice did not reach the end of its deck*}

test measure-log-not-number {a value that is not a number fails with its line} -body {
    ::driftaudit::measure::log [file join $cases not_number.txt] bad
} -returnCodes error -match glob -result {job bad: value '$&tout' of tout is not a number at *not_number.txt:5}

test measure-log-twice {a point echoed twice fails} -body {
    ::driftaudit::measure::log [file join $cases twice.txt] twice
} -returnCodes error -match glob -result {job twice: point 0 echoed twice in *twice.txt}

test measure-log-fatal {a time step failure fails with its line} -body {
    ::driftaudit::measure::log [file join $cases fatal.txt] fatal
} -returnCodes error -match glob -result {job fatal: ngspice stopped at *fatal.txt:4: doAnalyses: TRAN:  Timestep too small*}

test measure-log-unevaluated {a deck whose control lines ngspice could not evaluate fails} -body {
    ::driftaudit::measure::log [file join $cases unevaluated.txt] unevaluated
} -returnCodes error -match glob -result {job unevaluated: *}

test measure-log-missing {a missing log fails naming the job} -body {
    ::driftaudit::measure::log [file join $cases absent.txt] absent
} -returnCodes error -match glob -result {job absent: no log *absent.txt}

# START CHECK
# 10 % of 1.8 V is 0.18 V
test measure-start-inside {an output starting 0.179 V off its rail passes the start check} -body {
    list [verdict [::driftaudit::measure::point [echoed vstart 0.179] 1.8 rise 1.0]] \
        [verdict [::driftaudit::measure::point [echoed vstart 1.621 vend 0.0] 1.8 fall 1.0]]
} -result {ok ok}

test measure-start-past {an output starting 0.181 V off its rail fails} -body {
    list [verdict [::driftaudit::measure::point [echoed vstart 0.181] 1.8 rise 1.0]] \
        [verdict [::driftaudit::measure::point [echoed vstart 1.619 vend 0.0] 1.8 fall 1.0]]
} -result {fail fail}

test measure-start-missing {an output with no start level fails} -body {
    verdict [::driftaudit::measure::point [echoed vstart {}] 1.8 rise 1.0]
} -result fail

# SETTLING
# 1 % of 1.8 V is 0.018 V
test measure-end-inside {an output 0.017 V short of its rail at tstop is ok} -body {
    list [verdict [::driftaudit::measure::point [echoed vend 1.783] 1.8 rise 1.0]] \
        [verdict [::driftaudit::measure::point [echoed vstart 1.8 vend 0.017] 1.8 fall 1.0]]
} -result {ok ok}

test measure-end-past {an output 0.019 V short of its rail at tstop is rerun} -body {
    list [verdict [::driftaudit::measure::point [echoed vend 1.781] 1.8 rise 1.0]] \
        [verdict [::driftaudit::measure::point [echoed vstart 1.8 vend 0.019] 1.8 fall 1.0]]
} -result {{rerun window} {rerun window}}

test measure-end-missing {an output with no end level fails} -body {
    verdict [::driftaudit::measure::point [echoed vend {}] 1.8 rise 1.0]
} -result fail

test measure-tout-missing {no output crossing in the window is rerun} -body {
    set result [::driftaudit::measure::point [echoed tout {}] 1.8 rise 1.0]
    list [verdict $result] [dict get $result reason]
} -result {{rerun window} {no tout in the window}}

test measure-end-wrong-rail {an output 0.2 V off its rail at tstop is rerun with a final fail} -body {
    list [verdict [::driftaudit::measure::point [echoed vend 1.6] 1.8 rise 1.0]] \
        [verdict [::driftaudit::measure::point [echoed vstart 1.8 vend 0.2] 1.8 fall 1.0]]
} -result {{rerun fail} {rerun fail}}

# DELAY AND SLEW
test measure-fall {a falling output gives positive delay and slew, the slew divided by the derate} -body {
    set values {tin 1.0e-10 tout 1.6e-10 tfirst 1.4e-10 tsecond 1.9e-10 vstart 1.8 vend 0.0}
    set result [::driftaudit::measure::point $values 1.8 fall 0.5]
    list [dict get $result status] [near 6.0e-11 [dict get $result delay]] [near 1.0e-10 [dict get $result slew]]
} -result {ok 1 1}

test measure-rise {a rising output gives delay tout - tin and slew tsecond - tfirst at derate 1} -body {
    set result [::driftaudit::measure::point [echoed] 1.8 rise 1.0]
    list [dict get $result status] [near 1.0e-10 [dict get $result delay]] [near 6.0e-11 [dict get $result slew]]
} -result {ok 1 1}

# BAD ARGUMENTS
test measure-edge {an edge other than rise or fall fails} -body {
    ::driftaudit::measure::point [echoed] 1.8 high 1.0
} -returnCodes error -result {output edge 'high' is neither rise nor fall}

test measure-rail {a rail of 0 V fails} -body {
    ::driftaudit::measure::point [echoed] 0 rise 1.0
} -returnCodes error -result {output rail 0 is not positive}

test measure-lacks-key {an echo without tsecond fails} -body {
    ::driftaudit::measure::point [dict remove [echoed] tsecond] 1.8 rise 1.0
} -returnCodes error -result {point echo lacks tsecond}

cleanupTests
