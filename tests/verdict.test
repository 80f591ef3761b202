package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Status of signoff_verdict for one last line, and what it printed
proc verdict {line} {
    set script {. "$1"; signoff_verdict "$2"; echo "status $?"}
    exec bash -c $script verdict [file join $::root bin stages.sh] $line 2>@1
}

# SIGN-OFF VERDICT
test verdict-pass {SIGNOFF PASS passes} -body {
    verdict "SIGNOFF PASS driftaudit: 7 passed; not applicable: spec, goals"
} -result {status 0}

test verdict-open {SIGNOFF OPEN passes} -body {
    verdict "SIGNOFF OPEN driftaudit (not signed off): 6 passed; open: arcs; not applicable: spec, goals"
} -result {status 0}

test verdict-partial {SIGNOFF PARTIAL from a whole run fails} -body {
    verdict "SIGNOFF PARTIAL driftaudit (not signed off): 2 passed; not run: lock, logic"
} -result "sign-off ended with 'SIGNOFF PARTIAL driftaudit (not signed off): 2 passed; not run: lock, logic', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-fail {SIGNOFF FAIL fails} -body {
    verdict "SIGNOFF FAIL driftaudit (not signed off): 6 passed; failed: arcs"
} -result "sign-off ended with 'SIGNOFF FAIL driftaudit (not signed off): 6 passed; failed: arcs', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-error {SIGNOFF ERROR fails} -body {
    verdict "SIGNOFF ERROR: signoff/driftaudit.toml: no such file"
} -result "sign-off ended with 'SIGNOFF ERROR: signoff/driftaudit.toml: no such file', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-empty {an empty last line fails} -body {
    verdict ""
} -result "sign-off ended with '', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-garbled {a verdict word that only begins with PASS fails} -body {
    verdict "SIGNOFF PASSED driftaudit"
} -result "sign-off ended with 'SIGNOFF PASSED driftaudit', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-other-line {a line that is no verdict fails} -body {
    verdict "figures: kit_median_error_tt_025C_1v80_plain_pct=14.411"
} -result "sign-off ended with 'figures: kit_median_error_tt_025C_1v80_plain_pct=14.411', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

test verdict-bare {a verdict word alone, without the run's name, fails} -body {
    verdict "SIGNOFF PASS"
} -result "sign-off ended with 'SIGNOFF PASS', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage\nstatus 1"

cleanupTests
