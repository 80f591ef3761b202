package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# RUN RECORDS
set contextcases [file join $root tests cases study context]
set tt tt_025C_1v80
set ss ss_n40C_1v28
set lv tt_025C_1v80_lv1v20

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
