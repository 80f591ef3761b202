package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# REPORT

# Stand-in context and sections, so that the assembly is tested without a build
proc report_build {} {
    set build [file join $::scratch report_build]
    file delete -force $build
    file mkdir [file join $build report]
    return $build
}

proc with_sections {body sections} {
    set saved {}
    foreach name {context classes leakage envelope worst crossing powerdown} {
        if {[llength [info commands ::driftaudit::study::$name]]} {
            rename ::driftaudit::study::$name ::saved_$name
            lappend saved $name
        }
    }
    proc ::driftaudit::study::context {options workers} {
        set record [dict create commit 4fe592d date 2026-12-22 \
            command {bin/driftaudit characterise -corners {tt_025C_1v80 ss_150C_1v60_lv1v20}}]
        return [dict create corners {tt_025C_1v80 ss_150C_1v60_lv1v20} \
            cells {sky130_fd_sc_hd__lpflow_inputiso1p_1} out [file join [dict get $options build] report] \
            records [dict create tt_025C_1v80 $record ss_150C_1v60_lv1v20 $record]]
    }
    foreach name {classes leakage envelope worst crossing powerdown} {
        proc ::driftaudit::study::$name {context} [dict get $sections $name]
    }
    set code [catch {uplevel 1 $body} result]
    foreach name {context classes leakage envelope worst crossing powerdown} {
        rename ::driftaudit::study::$name {}
        if {$name in $saved} {
            rename ::saved_$name ::driftaudit::study::$name
        }
    }
    return -code $code $result
}

proc plain_sections {} {
    set sections {}
    foreach name {classes leakage envelope worst crossing powerdown} {
        dict set sections $name [list ::driftaudit::study::section [list "## $name" "" "figure of $name"] \
            [list [dict create figure $name corner tt_025C_1v80 value 1]] \
            [list [dict create source "study tt_025C_1v80" cell c pin A-X attribute $name found 1 implied 2 fix act]]]
    }
    return $sections
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test study-report-order {sections in their order, the hot corner stated as an extrapolation} -body {
    set build [report_build]
    set status [with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } [plain_sections]]
    set text [read_text [file join $build report study.md]]
    list $status [regexp -all -inline {## \w+} $text] \
        [string match "*ss_150C_1v60_lv1v20 lies above 125 C*model extrapolation*" $text] \
        [lrange [split [string trim $text] \n] end-5 end]
} -result {0 {{## classes} {## leakage} {## envelope} {## worst} {## crossing} {## powerdown} {## Findings}} 1 {{| tt_025C_1v80 | c | A-X | classes | 1 | 2 | act |} {| tt_025C_1v80 | c | A-X | leakage | 1 | 2 | act |} {| tt_025C_1v80 | c | A-X | envelope | 1 | 2 | act |} {| tt_025C_1v80 | c | A-X | worst | 1 | 2 | act |} {| tt_025C_1v80 | c | A-X | crossing | 1 | 2 | act |} {| tt_025C_1v80 | c | A-X | powerdown | 1 | 2 | act |}}}

test study-report-csv {one CSV row per figure, under the study's columns} -body {
    set build [report_build]
    with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } [plain_sections]
    split [string trim [read_text [file join $build report study.csv]]] \n
} -result {figure,corner,cell,arc,edge,slew_ns,load_pf,value,unit,kit,note classes,tt_025C_1v80,,,,,,1,,, leakage,tt_025C_1v80,,,,,,1,,, envelope,tt_025C_1v80,,,,,,1,,, worst,tt_025C_1v80,,,,,,1,,, crossing,tt_025C_1v80,,,,,,1,,, powerdown,tt_025C_1v80,,,,,,1,,,}

test study-report-findings {study findings replace the study's earlier rows and keep the audit's} -body {
    set build [report_build]
    ::driftaudit::findings::write [file join $build report findings.csv] [list \
        [dict create source "tt_025C_1v80 Liberty" cell c pin VPWR attribute pg_type found x implied y fix z] \
        [dict create source "study ss_100C_1v60" cell old pin A-X attribute stale found 1 implied 2 fix gone]]
    with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } [plain_sections]
    lmap line [lrange [split [string trim [read_text [file join $build report findings.csv]]] \n] 1 end] {
        lindex [split $line ,] 0
    }
} -result {{tt_025C_1v80 Liberty} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80}}

test study-report-section-error {a section that cannot run fails the study and leaves no report} -body {
    set build [report_build]
    set sections [plain_sections]
    dict set sections leakage {error "no extracted netlist build/study/extracted/x.spice"}
    set status [with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } $sections]
    list $status [file exists [file join $build report study.md]] [file exists [file join $build report study.csv]]
} -output "" -errorOutput "study: leakage: no extracted netlist build/study/extracted/x.spice\n" -result {1 0 0}

test study-report-miss {a missed one-point comparison is reported and fails the study} -body {
    set build [report_build]
    set sections [plain_sections]
    dict set sections worst {::driftaudit::study::section {"## worst"} {} {} {"tap_2 7.0 % off ngspice"}}
    set status [with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } $sections]
    list $status [string match "*## Misses*- worst: tap_2 7.0 % off ngspice*" [read_text [file join $build report study.md]]]
} -match glob -output "*study: miss: worst: tap_2 7.0 % off ngspice\n" -result {1 1}

test study-report-stale {an earlier report is removed before the sections run} -body {
    set build [report_build]
    ::driftaudit::report::write_text [file join $build report study.md] {old}
    set sections [plain_sections]
    dict set sections classes {error "broken"}
    with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } $sections
    file exists [file join $build report study.md]
} -errorOutput "study: classes: broken\n" -result 0

# RUN AND BUILD
set contextcases [file join $root tests cases study context]

proc record_of {name} {
    return [::driftaudit::writer::read_record [file join $::contextcases $name.tcl]]
}

proc default_options {} {
    return [dict create build build corners [::driftaudit::corners::ci] \
        cells [::driftaudit::cells::names] leftout signoff/left_out jobs 2]
}

test study-report-command {the command names the options that differ from the defaults, and always -jobs} -body {
    list [::driftaudit::study::command_line [default_options]] \
        [::driftaudit::study::command_line [dict replace [default_options] build /tmp/other \
            corners {tt_025C_1v80 ss_n40C_1v28} jobs auto]]
} -result {{bin/driftaudit study -jobs 2} {bin/driftaudit study -corners {tt_025C_1v80 ss_n40C_1v28} -build /tmp/other -jobs auto}}

test study-report-run-alone {run alone, the study names its own command and no caller} -body {
    unset -nocomplain ::env(DRIFTAUDIT_CALLER)
    ::driftaudit::study::run_line [default_options]
} -match regexp -result {^Run: `bin/driftaudit study -jobs 2` (at commit [0-9a-f]+( with local changes)?|outside a git checkout) on [0-9]{4}-[0-9]{2}-[0-9]{2}\.$}

test study-report-run-caller {DRIFTAUDIT_CALLER names the script the study ran in} -body {
    set ::env(DRIFTAUDIT_CALLER) tests/run
    set line [::driftaudit::study::run_line [default_options]]
    unset ::env(DRIFTAUDIT_CALLER)
    set line
} -match glob -result {Run: `bin/driftaudit study -jobs 2`, a stage of tests/run, at commit * on *.}

test study-report-build-one {one run record for every corner gives one line} -body {
    ::driftaudit::writer::build_lines [dict create tt_025C_1v80 [record_of run] ss_n40C_1v28 [record_of run]]
} -result {{Build: build/lib-all, written by `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit 4fe592d on 2026-12-22 (the run record of every corner).}}

test study-report-build-commits {records naming two commits are listed, in either order} -body {
    list [::driftaudit::writer::build_lines [dict create tt_025C_1v80 [record_of run] ss_n40C_1v28 [record_of run_other_commit]]] \
        [::driftaudit::writer::build_lines [dict create tt_025C_1v80 [record_of run_other_commit] ss_n40C_1v28 [record_of run]]]
} -result [list [list \
    {Build: the run records of build/lib-all name 2 commits (4fe592d, c3320d9 with local changes), so its corners were not written by one checkout:} {} \
    {- tt_025C_1v80: `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit 4fe592d on 2026-12-22} \
    {- ss_n40C_1v28: `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit c3320d9 with local changes on 2026-12-22}] [list \
    {Build: the run records of build/lib-all name 2 commits (4fe592d, c3320d9 with local changes), so its corners were not written by one checkout:} {} \
    {- tt_025C_1v80: `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit c3320d9 with local changes on 2026-12-22} \
    {- ss_n40C_1v28: `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit 4fe592d on 2026-12-22}]]

test study-report-build-rewrite {a rewrite of one corner at the same commit is listed as a second run} -body {
    ::driftaudit::writer::build_lines [dict create tt_025C_1v80 [record_of run] ss_n40C_1v28 [record_of run_rewrite]]
} -result [list {Build: the run records of build/lib-all name 2 runs at commit 4fe592d:} {} \
    {- tt_025C_1v80: `bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}` at commit 4fe592d on 2026-12-22} \
    {- ss_n40C_1v28: `bin/driftaudit write -corners {ss_n40C_1v28}, from the runs of bin/driftaudit characterise` at commit 4fe592d on 2026-12-22}]

test study-report-build-lines {the writer's command is shown on one line} -body {
    set record [dict create commit 4fe592d date 2026-12-22 command "bin/driftaudit write -corners {\n    tt_025C_1v80 ss_n40C_1v28\n}, from the runs of bin/driftaudit characterise"]
    ::driftaudit::writer::build_lines [dict create tt_025C_1v80 $record]
} -result {{Build: build/lib-all, written by `bin/driftaudit write -corners { tt_025C_1v80 ss_n40C_1v28 }, from the runs of bin/driftaudit characterise` at commit 4fe592d on 2026-12-22 (the run record of every corner).}}

test study-report-header {the report names the study's command and the build's run} -body {
    set build [report_build]
    unset -nocomplain ::env(DRIFTAUDIT_CALLER)
    with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } [plain_sections]
    set text [read_text [file join $build report study.md]]
    list [regexp -line -inline {^Run: `[^`]*`} $text] [regexp -line -inline {^Build: .*$} $text]
} -result [list [list "Run: `bin/driftaudit study -corners {} -cells {} -build [file join $scratch report_build] -leftout {} -jobs 1`"] \
    {{Build: build/lib-all, written by `bin/driftaudit characterise -corners {tt_025C_1v80 ss_150C_1v60_lv1v20}` at commit 4fe592d on 2026-12-22 (the run record of every corner).}}]

test study-report-unknown-column {a figure under a column the CSV lacks is an error} -body {
    ::driftaudit::study::write_csv [file join [report_build] report study.csv] [list [dict create figure x colour red]]
} -returnCodes error -result {study figure with unknown column colour: figure x colour red}

file delete -force $scratch
cleanupTests
