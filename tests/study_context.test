package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# INPUTS AND RUN RECORDS
set contextcases [file join $root tests cases study context]
set tt tt_025C_1v80
set ss ss_n40C_1v28
set lv tt_025C_1v80_lv1v20

# Every file of the study's inputs is dated this second unless a test moves it.
set now [expr {[clock seconds] - 3600}]

# Scratch build of CORNERS with placeholder files, each a second as old as the others
proc dated_build {corners} {
    set build [file join $::scratch dated_build]
    file delete -force $build
    set paths {}
    foreach corner $corners {
        lappend paths [file join $build $corner measured.tcl] \
            [file join $build lib-all $corner lpflow__$corner.lib]
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        lappend paths [file join $build signoff drift models reference.$anchor.csv]
    }
    lappend paths [file join $build signoff drift report.json]
    foreach path $paths {
        file mkdir [file dirname $path]
        fileutil::writeFile $path placeholder\n
        file mtime $path $::now
    }
    foreach corner $corners {
        file copy -force [file join $::contextcases run.tcl] [file join $build lib-all $corner run.tcl]
    }
    return $build
}

proc shift {build path seconds} {
    set path [file join $build $path]
    file mtime $path [expr {$::now + $seconds}]
}

proc inputs_of {build corners} {
    set drift [file join $build signoff drift]
    return [::driftaudit::study::inputs [dict create build $build corners $corners \
        drift [file join $drift report.json] models [file join $drift models]]]
}

proc stale {build path source step} {
    return "[file join $build $path] is older than [file join $build $source], so it does not report on that characterisation; run the $step again"
}

# FRESHNESS
test study-inputs-same-second {files of the same second as measured.tcl are current} -body {
    set build [dated_build [list $tt $ss]]
    dict keys [inputs_of $build [list $tt $ss]]
} -result [list $tt $ss]

test study-inputs-stale-library {a library one second older than measured.tcl stops the study} -body {
    set build [dated_build [list $tt]]
    shift $build [file join lib-all $tt lpflow__$tt.lib] -1
    inputs_of $build [list $tt]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join lib-all $tt lpflow__$tt.lib] [file join $tt measured.tcl] "library write (bin/driftaudit write)"]

test study-inputs-stale-reference {a reference CSV one second older than measured.tcl stops the study} -body {
    set build [dated_build [list $tt]]
    shift $build [file join signoff drift models reference.$tt.csv] -1
    inputs_of $build [list $tt]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join signoff drift models reference.$tt.csv] [file join $tt measured.tcl] "drift run"]

test study-inputs-stale-drift {a drift report one second older than measured.tcl stops the study} -body {
    set build [dated_build [list $tt]]
    shift $build [file join signoff drift report.json] -1
    inputs_of $build [list $tt]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join signoff drift report.json] [file join $tt measured.tcl] "drift run"]

test study-inputs-second-newer {only the second corner's measured.tcl is newer, so the first corner's library is stale} -body {
    set build [dated_build [list $tt $ss]]
    shift $build [file join $ss measured.tcl] 1
    inputs_of $build [list $tt $ss]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join lib-all $tt lpflow__$tt.lib] [file join $ss measured.tcl] "library write (bin/driftaudit write)"]

test study-inputs-second-newer-swapped {the same with the corners in the other order} -body {
    set build [dated_build [list $ss $tt]]
    shift $build [file join $tt measured.tcl] 1
    inputs_of $build [list $ss $tt]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join lib-all $ss lpflow__$ss.lib] [file join $tt measured.tcl] "library write (bin/driftaudit write)"]

test study-inputs-second-newer-drift {libraries rewritten after a newer measured.tcl of the second corner leave the drift run stale} -body {
    set build [dated_build [list $tt $ss]]
    shift $build [file join $ss measured.tcl] 1
    shift $build [file join lib-all $tt lpflow__$tt.lib] 1
    shift $build [file join lib-all $ss lpflow__$ss.lib] 1
    inputs_of $build [list $tt $ss]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join signoff drift report.json] [file join $ss measured.tcl] "drift run"]

test study-inputs-write-after-drift {a library written after the drift run leaves the drift run stale} -body {
    set build [dated_build [list $tt $ss]]
    shift $build [file join lib-all $ss lpflow__$ss.lib] 1
    inputs_of $build [list $tt $ss]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join signoff drift report.json] [file join lib-all $ss lpflow__$ss.lib] "drift run"]

test study-inputs-anchor {an own corner is held to its anchor's reference CSV} -body {
    set build [dated_build [list $lv]]
    shift $build [file join signoff drift models reference.$tt.csv] -1
    inputs_of $build [list $lv]
} -returnCodes error -result [stale [file join $scratch dated_build] [file join signoff drift models reference.$tt.csv] [file join $lv measured.tcl] "drift run"]

test study-inputs-no-measured {a missing measured.tcl stops the study} -body {
    set build [dated_build [list $tt $ss]]
    file delete [file join $build $ss measured.tcl]
    inputs_of $build [list $tt $ss]
} -returnCodes error -result "no measurements [file join $scratch dated_build $ss measured.tcl] of corner $ss, so the age of the files the study reads cannot be told; run bin/driftaudit characterise first"

test study-inputs-no-library {a missing library stops the study} -body {
    set build [dated_build [list $tt]]
    file delete [file join $build lib-all $tt lpflow__$tt.lib]
    inputs_of $build [list $tt]
} -returnCodes error -result "no written library [file join $scratch dated_build lib-all $tt lpflow__$tt.lib] for corner $tt; run bin/driftaudit characterise first"

test study-inputs-no-reference {a missing reference CSV stops the study} -body {
    set build [dated_build [list $tt $ss]]
    file delete [file join $build signoff drift models reference.$ss.csv]
    inputs_of $build [list $tt $ss]
} -returnCodes error -result "no results of the drift run ([file join $scratch dated_build signoff drift models reference.$ss.csv])"

test study-inputs-no-drift {a missing drift report stops the study} -body {
    set build [dated_build [list $tt]]
    file delete [file join $build signoff drift report.json]
    inputs_of $build [list $tt]
} -returnCodes error -result "no results of the drift run ([file join $scratch dated_build signoff drift report.json])"

test study-run-stale {a stale input stops the study before any section, with no report} -body {
    set build [dated_build [list $tt]]
    shift $build [file join signoff drift models reference.$tt.csv] -1
    set options [dict create build $build corners [list $tt] cells {} jobs 1 \
        leftout [file join $root signoff left_out]]
    list [::driftaudit::study::run $options 1] [file exists [file join $build report study.md]]
} -errorOutput "study: [stale [file join $scratch dated_build] [file join signoff drift models reference.$tt.csv] [file join $tt measured.tcl] {drift run}]\n" -result {1 0}

# RUN RECORDS
test study-inputs-records {the run record of every corner is read} -body {
    set build [dated_build [list $tt $ss]]
    file copy -force [file join $contextcases run_other_commit.tcl] [file join $build lib-all $ss run.tcl]
    set records [inputs_of $build [list $tt $ss]]
    list [dict get $records $tt commit] [dict get $records $ss commit] [dict get $records $ss date]
} -result {4fe592d {c3320d9 with local changes} 2026-12-22}

test study-inputs-no-record {a library without its run record stops the study} -body {
    set build [dated_build [list $tt $ss]]
    file delete [file join $build lib-all $ss run.tcl]
    inputs_of $build [list $tt $ss]
} -returnCodes error -result "no run record [file join $scratch dated_build lib-all $ss run.tcl], so the commit that wrote the library beside it cannot be told; run bin/driftaudit write or characterise again"

test study-record-garbled {a run record that is not exactly commit, date and command fails} -body {
    set result {}
    foreach name {run_empty run_unbalanced run_no_date run_extra_key run_repeated_key run_bad_commit run_bad_date run_no_command} {
        set path [file join $contextcases $name.tcl]
        catch {::driftaudit::writer::read_record $path} message
        lappend result [string map [list $path PATH] $message]
    }
    join $result \n
} -result [join {
    {PATH does not read as a run record of exactly commit, date, command}
    {PATH does not read as a run record of exactly commit, date, command}
    {PATH does not read as a run record of exactly commit, date, command}
    {PATH does not read as a run record of exactly commit, date, command}
    {PATH does not read as a run record of exactly commit, date, command}
    {PATH: 'main' is not a commit}
    {PATH: '2026-13-45' is not a date}
    {PATH names no command}
} \n]

# Scratch git checkout with one committed file
proc scratch_checkout {} {
    set folder [file join $::scratch checkout]
    file delete -force $folder
    file mkdir $folder
    fileutil::writeFile [file join $folder tracked] one\n
    exec git -C $folder init -q
    exec git -C $folder add tracked
    exec git -C $folder -c user.name=driftaudit -c user.email=driftaudit@localhost commit -q -m one
    return $folder
}

test study-checkout {a clean checkout, untracked files, a changed tracked file and no checkout} -body {
    set folder [scratch_checkout]
    set head [exec git -C $folder rev-parse --short HEAD]
    set clean [::driftaudit::writer::checkout $folder]
    fileutil::writeFile [file join $folder untracked] new\n
    set untracked [::driftaudit::writer::checkout $folder]
    fileutil::writeFile [file join $folder tracked] two\n
    set changed [::driftaudit::writer::checkout $folder]
    set outside [file join $scratch outside]
    file mkdir $outside
    list [expr {$clean eq $head}] [expr {$untracked eq $head}] [expr {$changed eq "$head with local changes"}] \
        [::driftaudit::writer::checkout $outside]
} -result {1 1 1 {no git checkout}}

test study-record-written {write_libraries puts a run record beside the library in build/lib-all only} -body {
    set build [file join $scratch written]
    file delete -force $build
    file mkdir [file join $build $tt]
    file copy [file join $root tests cases report measured_both_ok.tcl] [file join $build $tt measured.tcl]
    set options [dict create build $build corners [list $tt] leftout [file join $root tests cases report left_out_none] \
        cells {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1}]
    set command "bin/driftaudit characterise -corners {$tt}"
    ::driftaudit::writer::write_libraries $options [::driftaudit::report::load_measured $options] $command
    set record [::driftaudit::writer::read_record [file join $build lib-all $tt run.tcl]]
    list [lsort [glob -tails -directory [file join $build lib-all $tt] *]] \
        [lsort [glob -tails -directory [file join $build lib $tt] *]] \
        [expr {[dict get $record commit] eq [::driftaudit::writer::checkout $root]}] \
        [expr {[dict get $record date] eq [clock format [clock seconds] -format %Y-%m-%d -gmt 1]}] \
        [expr {[dict get $record command] eq $command}]
} -result [list [list lpflow__$tt.lib run.tcl] [list lpflow__$tt.lib] 1 1 1]

file delete -force $scratch
cleanupTests
