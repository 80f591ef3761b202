package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {
    liberty corners cells table netlist models decks runner measure plan rails writer leftout report checks
    study/context study/classes study/worst study/report full
} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases full]
set scratch [fileutil::maketempdir -prefix driftaudit_full]
set prefix sky130_fd_sc_hd__lpflow_
set iso1p ${prefix}inputiso1p_1
set iso0n ${prefix}inputiso0n_1
set shifters [list ${prefix}lsbuf_lh_hl_isowell_tap_2 ${prefix}lsbuf_lh_isowell_4]

proc study {name {corners {}}} {
    return [::driftaudit::full::read_study [file join $::cases $name] $corners]
}

# STUDY FIGURES
test full-study-missing {a missing study.csv fails} -body {
    study absent.csv
} -returnCodes error -result "no study figures [file join $cases absent.csv]; run bin/driftaudit study first"

test full-study-header {a study.csv with another header fails} -body {
    study garbled_header.csv
} -returnCodes error -result "[file join $cases garbled_header.csv]:1: the header must be figure,corner,cell,arc,edge,slew_ns,load_pf,value,unit,kit,note, not 'figure;corner;cell;arc;edge;slew_ns;load_pf;value;unit;kit;note'"

test full-study-garbled {a row short of its columns fails on its line} -body {
    study garbled_row.csv
} -returnCodes error -result "[file join $cases garbled_row.csv]:4: cannot read 'leakage_ratio,ss_100C_1v60,sky130_fd_sc_hd__lpflow_inputiso1p_1,,,,,1.99,kit/ours'"

test full-study-no-corner {a row without its corner fails on its line} -body {
    study no_corner.csv
} -returnCodes error -result "[file join $cases no_corner.csv]:2: a figure without its name or corner"

test full-study-empty {a study.csv without figures fails} -body {
    study empty.csv
} -returnCodes error -result "[file join $cases empty.csv] holds no figures"

test full-study-corner {a corner of the report that the study did not cover fails} -body {
    study leakage_limits.csv {tt_025C_1v80 tt_025C_1v80_lv1v20}
} -returnCodes error -result "[file join $cases leakage_limits.csv] holds no figure of tt_025C_1v80_lv1v20; run bin/driftaudit study on the corners of this report"

test full-figure-missing {a cell without its figure fails} -body {
    ::driftaudit::full::leakage_figures [study leakage_limits.csv] tt_025C_1v80 [list $iso1p $iso0n]
} -returnCodes error -result "[file join $cases leakage_limits.csv] has no leakage_ratio of $iso0n at tt_025C_1v80"

test full-figure-number {a figure that is not a number fails on its line} -body {
    ::driftaudit::full::leakage_figures [study not_a_number.csv] tt_025C_1v80 [list $iso1p]
} -returnCodes error -result "[file join $cases not_a_number.csv]:3: the value of leakage_ratio is 'n/a', not a number"

test full-figure-twice {a figure given twice fails with both lines} -body {
    ::driftaudit::full::leakage_figures [study twice.csv] tt_025C_1v80 [list $iso1p]
} -returnCodes error -result "[file join $cases twice.csv] has 2 rows of leakage_ratio of $iso1p at tt_025C_1v80 (lines 3, 4), where one is expected"

# LEAKAGE
# One cell per corner: 2.01 and 0.499 lie just beyond a factor of 2, 1.99 and 0.501 just within.
test full-leakage-limits {a median of 2.01 or 0.499 names its corner, 1.99 and 0.501 do not} -body {
    set found [study leakage_limits.csv]
    set shipped {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ss_n40C_1v28}
    list [::driftaudit::full::leakage_departures $found $shipped [list $iso1p]] \
        [lmap corner $shipped {dict get [::driftaudit::full::leakage_figures $found $corner [list $iso1p]] beyond}]
} -result {{tt_025C_1v80 2.01 ff_n40C_1v95 0.499} {1 0 1 0}}

test full-leakage-within {no corner beyond the factor is said in a sentence} -body {
    ::driftaudit::full::leakage_reading [study leakage_limits.csv] {ss_100C_1v60 ss_n40C_1v28} [list $iso1p]
} -result "The kit's leakage departs from ours by more than a factor of 2 at none of the 2 shipped corners read. At each of them the median of the kit's cell_leakage_power over ours, over the cells whose figure and the kit's are both at least 1 pW, lies between 0.5 and 2 (table Leakage, kit over ours)."

test full-leakage-named {the corners beyond the factor are named with their medians} -body {
    ::driftaudit::full::leakage_reading [study leakage_limits.csv] {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} [list $iso1p]
} -result "The kit's leakage departs from ours by more than a factor of 2 at 2 of the 3 shipped corners read, where the median of the kit's cell_leakage_power over ours, over the cells whose figure and the kit's are both at least 1 pW, lies above 2 or below 0.5: tt_025C_1v80 (2.01), ff_n40C_1v95 (0.50). The cells beyond that factor at each corner are counted in the table Leakage, kit over ours."

# By hand: the ratios 0.64, 3.10 and 2.20 sort to 0.64, 2.20, 3.10, so the median is 2.20,
# the least 0.64 (isobufsrc_8) and the greatest 3.10 (inputiso1p_1). 3.10 and 2.20 lie above
# 2. Only inputiso0n_1 has a figure (ours, 0.5 pW) under the floor of 1 pW.
test full-leakage-hand {median, extremes and counts of three cells against a hand calculation} -body {
    set found [::driftaudit::full::leakage_figures [study leakage_hand.csv] tt_025C_1v80 \
        [list ${prefix}isobufsrc_8 $iso1p $iso0n]]
    list [format %.2f [dict get $found median]] [dict get $found least] [dict get $found greatest] \
        [dict get $found beyond] [dict get $found under]
} -result [list 2.20 [list 0.64 ${prefix}isobufsrc_8] [list 3.10 $iso1p] 2 1]

# By hand: with inputiso0n_1 under the floor, the median of 0.64 and 3.10 is 1.87, within the
# factor, although the median of all three (2.20) lies beyond it.
test full-leakage-floor {the reading leaves out the cells under the floor} -body {
    set found [study leakage_hand.csv]
    set cells [list ${prefix}isobufsrc_8 $iso1p $iso0n]
    list [format %.2f [dict get [::driftaudit::full::leakage_figures $found tt_025C_1v80 $cells] above]] \
        [::driftaudit::full::leakage_departures $found tt_025C_1v80 $cells]
} -result {1.87 {}}

test full-leakage-unread {a corner whose every cell lies under the floor is said to be unread} -body {
    ::driftaudit::full::leakage_reading [study leakage_hand.csv] tt_025C_1v80 [list $iso0n]
} -result "The kit's leakage departs from ours by more than a factor of 2 at none of the 0 shipped corners read. At each of them the median of the kit's cell_leakage_power over ours, over the cells whose figure and the kit's are both at least 1 pW, lies between 0.5 and 2 (table Leakage, kit over ours). Every cell lies under the floor at tt_025C_1v80, so that corner is not read."

test full-leakage-order {least and greatest follow the values when the two cells swap them} -body {
    set found [study order.csv]
    lmap corner {tt_025C_1v80 ss_100C_1v60} {
        set figures [::driftaudit::full::leakage_figures $found $corner [list ${prefix}isobufsrc_8 $iso1p]]
        list [lindex [dict get $figures least] 1] [lindex [dict get $figures greatest] 1]
    }
} -result [list [list ${prefix}isobufsrc_8 $iso1p] [list $iso1p ${prefix}isobufsrc_8]]

# SS CORNERS
# At ss_n40C_1v28 the signed medians are -0.01, 0, -3 and +0.01: the kit is slower only on
# the negative ones. The tt corner's positive figures are no ss corner's.
test full-ss-limits {a signed median of 0 or +0.01 is named, -0.01 is not, and only ss corners count} -body {
    set found [::driftaudit::full::ss_figures [study signed.csv] \
        {ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 tt_025C_1v80}]
    list [dict get $found corners] [dict get $found count] [dict get $found faster]
} -result {{ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28} 12 {{ss_n40C_1v28 {delay fall} 0} {ss_n40C_1v28 {slew fall} 0.01}}}

test full-ss-not {a corner where the kit is not slower is named with its class} -body {
    ::driftaudit::full::ss_reading [study signed.csv] {ss_100C_1v40 ss_n40C_1v28}
} -result "The kit is not slower on every class at every ss corner. The signed median of (ours - kit) / |kit| on the kit's index points is zero or positive, so the kit is not the slower, for delay fall at ss_n40C_1v28 (+0.0 %), slew fall at ss_n40C_1v28 (+0.01 %). It is negative for the other 6 of the 8 class figures of the 2 shipped ss corners."

# The closest to zero is delay rise at the one corner and delay fall at the other.
test full-ss-every {every class slower is said so, with the figure closest to zero, in either order} -body {
    set found [study signed.csv]
    lmap corner {ss_100C_1v40 ss_100C_1v60} {
        ::driftaudit::full::ss_reading $found [list $corner tt_025C_1v80]
    }
} -result [lmap {corner class} {ss_100C_1v40 {delay rise} ss_100C_1v60 {delay fall}} {
    string cat "The kit is slower on every class at every ss corner. The signed median of (ours - kit) / |kit| on the kit's index points is negative for all 4 classes at each of the 1 shipped ss corners, and closest to zero for $class at $corner (-1.0 %)."
}]

test full-ss-none {a report without an ss corner says that the question is not read} -body {
    ::driftaudit::full::ss_reading [study signed.csv] {tt_025C_1v80}
} -result "No shipped ss corner is among the corners of this report, so whether the kit is slower at the ss corners is not read."

# LEVEL SHIFTERS
test full-worst-order {the larger of the two shifters is picked when they swap their values} -body {
    set found [study order.csv]
    lmap corner {tt_025C_1v80 ss_100C_1v60} {
        lmap figure {worst_delay worst_legal_delay} {
            set row [::driftaudit::full::worst $found $figure $corner $shifters]
            list [dict get $row cell] [dict get $row value]
        }
    }
} -result [list [list [list [lindex $shifters 1] 1.3] [list [lindex $shifters 0] 1.1]] \
    [list [list [lindex $shifters 0] 1.3] [list [lindex $shifters 1] 1.1]]]

test full-worst-place {the worst is written with its shifter, arc, edge, slew and load} -body {
    set found [study order.csv]
    ::driftaudit::full::place $found [::driftaudit::full::worst $found worst_delay tt_025C_1v80 $shifters]
} -result {1.3000 | lsbuf_lh_isowell_4 A-X fall, 0.5 ns, 0.5493 pF}

test full-label {a corner above the top of the models is marked} -body {
    lmap corner {ss_150C_1v60_lv1v20 ss_100C_1v60} {::driftaudit::full::label $corner}
} -result {{ss_150C_1v60_lv1v20 (model extrapolation)} ss_100C_1v60}

# COST
test full-cost-missing {a missing full-stages.csv is stated} -body {
    lindex [::driftaudit::full::cost_section [file join $cases absent.csv] {} $scratch] end
} -result "The cost of the run was not recorded, because [file join $cases absent.csv] does not exist."

# By hand: wall 3000.5 + 590.0 + 9.5 = 3600.0 s, 1.00 h; user 20000.0 + 2100.0 + 12.0 = 22112 s;
# sys 300.2 + 40.3 + 1.5 = 342.0 s.
test full-cost-hand {stage rows and their sums against a hand calculation, with the failed stage} -body {
    lrange [::driftaudit::full::cost_section [file join $cases stages.csv] {} $scratch] 7 13
} -result {{| characterise every corner | pass | 3000.5 | 20000.0 | 300.2 |} {| drift run | pass | 590.0 | 2100.0 | 40.3 |} {| study | FAIL | 9.5 | 12.0 | 1.5 |} {} {The 3 stages took 3600 s (1.00 h) of wall time one after another, and their processes 22112 s of user and 342 s of system time.} {} {Stages that failed: study.}}

test full-cost-broken {a garbled, empty or short full-stages.csv fails} -body {
    lmap name {stages_status.csv stages_time.csv stages_empty.csv stages_header.csv} {
        catch {::driftaudit::full::cost_section [file join $cases $name] {} $scratch} message
        string map [list [file join $cases $name] FILE] $message
    }
} -result {{FILE:2: status 'ok' is neither pass nor FAIL} {FILE:2: '-' is not a time in seconds} {FILE holds no stage} {FILE:1: the header must be stage,status,wall_s,user_s,sys_s, not 'stage,status,wall_s,user_s'}}

# WHOLE REPORT
# The two corners of the sample report's case, both characterised with measured_both_ok.tcl,
# with a study of two cells beside them.
set made 1797000000
set corners {tt_025C_1v80 tt_025C_1v80_lv1v20}
set reportcases [file join $root tests cases report]

proc full_build {} {
    set build [file join $::scratch build]
    file delete -force $build
    file copy [file join $::reportcases sample] $build
    foreach corner $::corners {
        file mkdir [file join $build $corner]
        file copy [file join $::reportcases measured_both_ok.tcl] [file join $build $corner measured.tcl]
    }
    set options [dict create build $build leftout [file join $::reportcases left_out_none] \
        corners $::corners cells [list $::iso1p $::iso0n] drift signoff/drift.toml]
    ::driftaudit::writer::write_libraries $options [::driftaudit::report::load_measured $options] \
        "bin/driftaudit characterise -corners {$::corners}"
    file copy [file join $::cases study.csv] [file join $::cases study.md] [file join $build report]
    foreach corner $::corners {
        file mtime [file join $build $corner measured.tcl] $::made
        file mtime [file join $build lib-all $corner lpflow__$corner.lib] $::made
    }
    file mtime [file join $build signoff drift report.json] [expr {$::made + 1}]
    file mtime [file join $build signoff drift models reference.tt_025C_1v80.csv] [expr {$::made + 1}]
    foreach name {study.csv study.md} {
        file mtime [file join $build report $name] [expr {$::made + 2}]
    }
    return $options
}

proc full_report {options} {
    set run [dict create config signoff/drift.toml \
        report [file join [dict get $options build] signoff drift report.json]]
    set channel [open [::driftaudit::full::report $options $run] r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test full-report {the report of two corners holds each section's figures} -body {
    set lines [full_report [full_build]]
    set wanted {}
    foreach pattern {
        "# *" "| tt_025C_1v80 | 14.41*" "| tt_025C_1v80_lv1v20 | not*" "The kit's leakage *"
        "No shipped ss*" "| tt_025C_1v80 | 10.0 *" "| tt_025C_1v80 | 20.0 % *" "| tt_025C_1v80 | 1.75 *"
        "No level shifter*" "| tt_025C_1v80* | 7.1 *" "The cost*"
    } {
        lappend wanted {*}[lsearch -all -inline -glob $lines $pattern]
    }
    join [string map [list $scratch SCRATCH] $wanted] \n
} -result {# Drift of tt_025C_1v80, tt_025C_1v80_lv1v20
| tt_025C_1v80 | 14.41 % (pass) | 2 of 3 | 16 | 0 | inputiso1p_1, inputiso0n_1 |  |
| tt_025C_1v80_lv1v20 | not compared (own corner; anchor tt_025C_1v80) | 2 of 2 | 16 | 0 | inputiso1p_1, inputiso0n_1 |  |
The kit's leakage departs from ours by more than a factor of 2 at none of the 1 shipped corners read. At each of them the median of the kit's cell_leakage_power over ours, over the cells whose figure and the kit's are both at least 1 pW, lies between 0.5 and 2 (table Leakage, kit over ours).
No shipped ss corner is among the corners of this report, so whether the kit is slower at the ss corners is not read.
| tt_025C_1v80 | 10.0 / 20.0 / -10.0 | 6.0 / 12.0 / -5.5 | 4.0 / 8.0 / +2.2 | 2.0 / 3.0 / -1.0 |
| tt_025C_1v80 | 20.0 % | 17.5 % |
| tt_025C_1v80 | 1.75 | 0.50 (inputiso0n_1) | 3.00 (inputiso1p_1) | 1 of 2 | 0 | 1.75 |
No level shifter is among the cells of this report.
| tt_025C_1v80 | 7.1 / 0.0 | 21.4 / 14.3 |
| tt_025C_1v80_lv1v20 | 7.1 / 0.0 | 21.4 / 14.3 |
The cost of the run was not recorded, because SCRATCH/build/report/full-stages.csv does not exist.}

test full-report-run {the report names its command, the characterisation and the study's run} -body {
    set lines [full_report [full_build]]
    concat [lmap line [lsearch -all -inline -glob $lines "Generated by *"] {lindex [regexp -inline {^Generated by `[^`]*`} $line] 0}] \
        [lsearch -all -inline -glob $lines "Build: *"] [lsearch -all -inline -glob $lines "The run records*"] \
        [lsearch -all -inline -glob $lines "Study: *"]
} -match glob -result [list "Generated by `bin/driftaudit report -full -corners {$corners} -drift signoff/drift.toml -cells {$iso1p $iso0n} -build [file join $scratch build] -leftout [file join $reportcases left_out_none]`" \
    "Build: build/lib-all, written by `bin/driftaudit characterise -corners {$corners}` at commit * on 20*-*-* (the run record of every corner)." \
    "The run records do not name the -jobs of the characterisation, so the number of ngspice processes it ran at once is not given here." \
    "Study: `bin/driftaudit study -corners {tt_025C_1v80 tt_025C_1v80_lv1v20} -jobs 2`, a stage of bin/full, at commit 896e770 on 2026-12-23."]

test full-report-cost {a full-stages.csv beside the study gives the cost table} -body {
    set options [full_build]
    file copy [file join $cases stages.csv] [file join [dict get $options build] report full-stages.csv]
    lsearch -all -inline -glob [full_report $options] "The 3 stages*"
} -result {{The 3 stages took 3600 s (1.00 h) of wall time one after another, and their processes 22112 s of user and 342 s of system time.}}

# By hand: 120 + 14 processes, 4310 + 22 transients, 36 + 160 DC points, 0 + 1 failed
test full-report-ngspice {the ngspice tally beside the stages gives one row per command and their sums} -body {
    set options [full_build]
    set folder [file join [dict get $options build] report]
    file copy [file join $cases stages.csv] [file join $folder full-stages.csv]
    file copy [file join $cases ngspice_tally.csv] [file join $folder ngspice.csv]
    set lines [full_report $options]
    lsearch -all -inline -glob [lrange $lines [lsearch $lines "| command |*"] end] "| *"
} -result {{| command | processes | transients | DC points | failed |} {| characterise | 120 | 4310 | 36 | 0 |} {| study | 14 | 22 | 160 | 1 |} {| every command | 134 | 4332 | 196 | 1 |}}

test full-report-ngspice-missing {a missing ngspice tally is stated, not skipped} -body {
    set options [full_build]
    file copy [file join $cases stages.csv] [file join [dict get $options build] report full-stages.csv]
    string map [list $scratch SCRATCH] [lsearch -all -inline -glob [full_report $options] "The ngspice*"]
} -result {{The ngspice processes of the run were not counted, because SCRATCH/build/report/ngspice.csv does not exist.}}

test full-report-ngspice-garbled {a count that is not a whole number, or a tally without a command, stops the report} -body {
    set result {}
    foreach name {ngspice_garbled ngspice_empty} {
        set options [full_build]
        set folder [file join [dict get $options build] report]
        file copy [file join $cases stages.csv] [file join $folder full-stages.csv]
        file copy [file join $cases $name.csv] [file join $folder ngspice.csv]
        catch {full_report $options} message
        lappend result [string map [list $scratch SCRATCH] $message]
    }
    set result
} -result {{SCRATCH/build/report/ngspice.csv:2: 'many' is not a count} {SCRATCH/build/report/ngspice.csv holds no command}}

test full-report-stale-cost {a full-stages.csv older than the characterisation stops the report} -body {
    set options [full_build]
    set path [file join [dict get $options build] report full-stages.csv]
    file copy [file join $cases stages.csv] $path
    file mtime $path [expr {$made - 1}]
    full_report $options
} -returnCodes error -result "$scratch/build/report/full-stages.csv is older than $scratch/build/tt_025C_1v80/measured.tcl, so it does not report on that characterisation; run the full run again"

test full-report-command {bin/driftaudit report -full writes full-drift.md} -body {
    set options [full_build]
    exec [info nameofexecutable] [file join $root bin driftaudit] report -full -build [dict get $options build] \
        -corners $corners -cells [list $iso1p $iso0n] -leftout [dict get $options leftout] 2>@1
} -result [file join $scratch build report full-drift.md]

test full-report-no-study {a missing study.csv stops the report} -body {
    set options [full_build]
    file delete [file join [dict get $options build] report study.csv]
    full_report $options
} -returnCodes error -result "no results of the study ([file join $scratch build report study.csv])"

test full-report-stale-study {a study older than the drift run stops the report} -body {
    set options [full_build]
    file mtime [file join [dict get $options build] report study.md] $made
    full_report $options
} -returnCodes error -result "[file join $scratch build report study.md] is older than [file join $scratch build signoff drift report.json], so it does not report on that characterisation; run the study again"

test full-report-no-run-line {a study.md that names no run stops the report} -body {
    set options [full_build]
    set path [file join [dict get $options build] report study.md]
    file copy -force [file join $cases study_no_run.md] $path
    file mtime $path [expr {$made + 2}]
    full_report $options
} -returnCodes error -result "[file join $scratch build report study.md] names no run of bin/driftaudit study, so the study's run cannot be told"

test full-report-no-drift {a missing drift run report stops the report with the command that writes it} -body {
    set options [full_build]
    file delete [file join [dict get $options build] signoff drift report.json]
    full_report $options
} -returnCodes error -result "no drift run report [file join $scratch build signoff drift report.json]; run `signoff run signoff/drift.toml --only reference,arcs` first"

file delete -force $scratch
cleanupTests
