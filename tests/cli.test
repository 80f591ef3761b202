package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit
set scratch [fileutil::maketempdir -prefix driftaudit_cli]
set cases [file join $root tests cases findings]

# HELPERS
# Exit status of bin/driftaudit and what it prints on stdout and stderr together
proc driftaudit {args} {
    set command [list [info nameofexecutable] [file join $::root bin driftaudit] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error "bin/driftaudit did not run: $output"
    }
    return [list [lindex $code 2] [string trimright [string map {"child process exited abnormally" ""} $output] \n]]
}

proc build {name} {
    return [file join $::scratch $name]
}

set corners [join [::driftaudit::corners::all] {, }]
set cells [join [::driftaudit::cells::names] {, }]

# UNKNOWN CORNERS AND CELLS
test cli-corner-unknown {an unknown corner prints one sentence with the known corners, exits 1 and makes no build folder} -body {
    list {*}[driftaudit characterise -corners tt_999C_9v99 -build [build unknown]] [file exists [build unknown]]
} -result [list 1 "corner tt_999C_9v99 is neither a shipped corner nor one of our own. The known corners are $corners." 0]

test cli-corner-nokit {the corner name nokit, after a known one, is refused the same way} -body {
    list {*}[driftaudit characterise -corners {tt_025C_1v80 nokit} -build [build nokit]] [file exists [build nokit]]
} -result [list 1 "corner nokit is neither a shipped corner nor one of our own. The known corners are $corners." 0]

test cli-cell-unknown {an unknown cell prints one sentence with the known cells and exits 1} -body {
    list {*}[driftaudit characterise -corners tt_025C_1v80 -cells sky130_fd_sc_hd__nokit_1 -build [build cell]] \
        [file exists [build cell]]
} -result [list 1 "cell sky130_fd_sc_hd__nokit_1 is not one driftaudit describes. The known cells are $cells." 0]

test cli-corner-other-commands {every command that takes -corners refuses nokit} -body {
    lsort -unique [lmap command {write report centres pgaudit crosscheck study} {
        driftaudit $command -corners nokit -build [build $command]
    }]
} -result [list [list 1 "corner nokit is neither a shipped corner nor one of our own. The known corners are $corners."]]

test cli-debug {-debug adds the Tcl stack trace after the sentence} -body {
    lassign [driftaudit -debug characterise -corners nokit -build [build debug]] status output
    set lines [split $output \n]
    list $status [lindex $lines 0] [lindex $lines 1] [expr {[llength $lines] > 2}]
} -result [list 1 "corner nokit is neither a shipped corner nor one of our own. The known corners are $corners." \
    "    while executing" 1]

test cli-debug-after-command {-debug is taken after the command too} -body {
    lassign [driftaudit characterise -corners nokit -debug -build [build debug]] status output
    list $status [lindex [split $output \n] 1]
} -result {1 {    while executing}}

# An error raised in a worker, far below the command line
test cli-worker-error {an empty PDK_ROOT stops the audit with its sentence alone} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) ""
    try {
        driftaudit audit -build [build empty_pdk]
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
} -result {1 {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}}

test cli-usage {an unknown command prints the usage and exits 2} -body {
    driftaudit nokit
} -result {2 {usage: driftaudit ?-debug? audit|characterise|write|report|crosscheck|centres|cycle|rails|synth|pgaudit|leftout|study|corners|bare ?options?  (driftaudit COMMAND -help)}}

# CORNER SETS
test cli-corners-full-set {-corners full names every corner, the first shipped one first} -body {
    driftaudit write -corners full -build [build full_set]
} -result [list 1 "no measurements in [build full_set]/ff_100C_1v65/measured.tcl; run characterise first"]

test cli-corners-ci-set {-corners ci is the CI sample, as the default is} -body {
    list [driftaudit write -corners ci -build [build ci_set]] [driftaudit write -build [build ci_set]]
} -result [lrepeat 2 [list 1 "no measurements in [build ci_set]/tt_025C_1v80/measured.tcl; run characterise first"]]

test cli-corners-check {the corners command passes on the full run's limits and fails on the locked CI limits} -body {
    lassign [driftaudit corners] first_status first
    lassign [driftaudit corners -limits signoff/driftaudit.limits.toml] second_status second
    list $first_status $first $second_status [llength [split $second \n]] [lindex [split $second \n] 0]
} -result {0 {corners: the 18 corners of the full run, read from the kit's Liberty files and the own corners, are those of signoff/driftaudit-full.limits.toml} 1 12 {corners: signoff/driftaudit.limits.toml: ff_100C_1v65 is missing}}

test cli-corners-garbled {the corners command fails on a garbled limits file} -body {
    driftaudit corners -limits tests/cases/leftout/toml_garbled
} -result {1 {tests/cases/leftout/toml_garbled:5: cannot read '"sky130_fd_sc_hd__lpflow_isobufsrc_8",'}}

test cli-drift-option {a command that reads no drift run refuses -drift} -body {
    lindex [driftaudit characterise -drift signoff/drift.toml -build [build drift_option]] 0
} -result 2

# AUDIT OPTIONS
foreach {option value} {corners tt_025C_1v80 cells sky130_fd_sc_hd__lpflow_isobufsrc_8} {
    test cli-audit-$option "audit refuses -$option with its reason" -body {
        driftaudit audit -$option $value -build [build audit_$option]
    } -result [list 1 "audit takes no -$option, because it always audits the 16 shipped corners and every described cell, so that findings.csv and pg-audit.md describe the whole kit."]
}

test cli-audit-jobs {audit refuses -jobs} -body {
    driftaudit audit -jobs 2 -build [build audit_jobs]
} -result {1 {audit takes no -jobs, because it runs no ngspice.}}

# IGNORED OPTIONS
# Each command refuses the common options it has no use for, with its reason
foreach {command option value reason} {
    write jobs 2 "it runs no ngspice"
    report jobs 2 "it runs no ngspice"
    centres jobs 2 "it runs no ngspice"
    pgaudit cells sky130_fd_sc_hd__lpflow_isobufsrc_8 "it audits every described cell that each written library must hold"
    pgaudit jobs 2 "it runs no ngspice"
    synth corners tt_025C_1v80 "it maps the clamp design onto every written library in build/lib"
    synth cells sky130_fd_sc_hd__lpflow_isobufsrc_8 "it maps the clamp design onto every written library in build/lib"
    synth jobs 2 "it runs no ngspice"
    synth leftout signoff/left_out "it reads build/lib, which the writer has already cut to the left-out list"
    cycle corners tt_025C_1v80 "it checks one cycle of lpflow_isobufsrc_8 at tt_025C_1v80_lv1v20"
    cycle cells sky130_fd_sc_hd__lpflow_isobufsrc_8 "it checks one cycle of lpflow_isobufsrc_8 at tt_025C_1v80_lv1v20"
    cycle jobs 2 "it runs one ngspice deck"
    cycle leftout signoff/left_out "it reads the written library of its corner"
    rails cells sky130_fd_sc_hd__lpflow_isobufsrc_8 "it checks every level shifter that each written library holds"
    rails jobs 2 "it runs no ngspice"
} {
    test cli-$command-$option "$command refuses -$option with its reason" -body {
        list {*}[driftaudit $command -$option $value -build [build ${command}_$option]] [file exists [build ${command}_$option]]
    } -result [list 1 "$command takes no -$option, because $reason." 0]
}

test cli-report-sample-jobs {report -sample refuses -jobs too} -body {
    driftaudit report -sample -jobs 2 -build [build sample_jobs]
} -result {1 {report takes no -jobs, because it runs no ngspice.}}

# AUDIT AFTER THE STUDY
proc seeded {name csv} {
    set build [build $name]
    file mkdir [file join $build report]
    file copy [file join $::cases $csv] [file join $build report findings.csv]
    return $build
}

test cli-audit-after-study {audit on a findings.csv holding the study's rows keeps them and adds its own} -body {
    set build [seeded after_study seeded.csv]
    lassign [driftaudit audit -build $build] status output
    set lines [split [string trimright [fileutil::cat [file join $build report findings.csv]] \n] \n]
    set sources [lsort -unique [lmap line [lrange $lines 1 end] {lindex [split $line ,] 0}]]
    list $status [lsearch -all -inline -glob $sources study*] [lsearch -all -inline -glob $sources written*] \
        [llength [lsearch -all -inline -glob $sources "* Liberty"]] [lsearch -inline $sources "kit SPICE"] \
        [string match "audit: * kit findings and * pg audit findings on the 16 shipped corners in *" $output]
} -result {0 {{study ss_100C_1v60} {study tt_025C_1v80}} {{written tt_025C_1v80_lv1v20}} 16 {kit SPICE} 1}

test cli-audit-garbled {audit on a findings.csv with other columns fails with its sentence and leaves the file} -body {
    set build [seeded garbled wrong_columns.csv]
    set path [file join $build report findings.csv]
    list {*}[driftaudit audit -build $build] [expr {[fileutil::cat $path] eq [fileutil::cat [file join $cases wrong_columns.csv]]}]
} -result [list 1 "[file join $scratch garbled report findings.csv] does not start with the columns source cell pin attribute found implied fix" 1]

file delete -force $scratch
cleanupTests
