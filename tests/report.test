package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table netlist models decks runner measure plan writer leftout report} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases report]
set scratch [fileutil::maketempdir -prefix driftaudit_report]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set iso0n sky130_fd_sc_hd__lpflow_inputiso0n_1
set command "bin/driftaudit characterise -corners {tt_025C_1v80}"

# HELPERS

# Fresh build folder holding one measured.tcl for tt_025C_1v80; returns the options
proc build_with {measured leftout} {
    set build [file join $::scratch build]
    file delete -force $build
    if {$measured ne ""} {
        file mkdir [file join $build tt_025C_1v80]
        file copy [file join $::cases $measured] [file join $build tt_025C_1v80 measured.tcl]
    }
    return [dict create build $build leftout [file join $::cases $leftout] \
        corners {tt_025C_1v80} cells [list $::iso1p $::iso0n]]
}

proc write_all {options} {
    return [::driftaudit::report::write_libraries $options \
        [::driftaudit::report::load_measured $options] $::command]
}

# Cells of a written library, or "absent" when it was not written
proc cells_in {options folder} {
    set path [file join [dict get $options build] $folder tt_025C_1v80 lpflow__tt_025C_1v80.lib]
    if {![file exists $path]} {
        return absent
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {match name} [regexp -all -inline {cell \("([^"]+)"\)} $text] {
        lappend names $name
    }
    return $names
}

# WRITE
test report-one-failed {a failed cell goes to neither library and the call returns 1} -body {
    set options [build_with measured_one_failed.tcl left_out_none]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -result {1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1} \
    -errorOutput "tt_025C_1v80: sky130_fd_sc_hd__lpflow_inputiso0n_1 left unwritten: job tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso0n_1-A-X-rise.0: ngspice exited with status 1\n"

test report-both-ok {two ok cells go to both libraries and the call returns 0} -body {
    set options [build_with measured_both_ok.tcl left_out_none]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -result {0 {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1}}

test report-corner-left-out {a corner on the left-out list gets lib-all and no lib} -body {
    set options [build_with measured_both_ok.tcl left_out_corner]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -result {0 {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} absent}

test report-cell-left-out {a cell on the left-out list at the corner is left out of lib only} -body {
    set options [build_with measured_both_ok.tcl left_out_cell]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -result {0 {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} sky130_fd_sc_hd__lpflow_inputiso0n_1}

test report-stale-removed {a second write removes the library of a cell that failed since} -body {
    set options [build_with measured_both_ok.tcl left_out_none]
    write_all $options
    file copy -force [file join $cases measured_one_failed.tcl] \
        [file join [dict get $options build] tt_025C_1v80 measured.tcl]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -match glob -result {1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1} \
    -errorOutput {*left unwritten*}

test report-not-measured {a described cell missing from measured.tcl is not written, and the call returns 1} -body {
    set options [build_with measured_both_ok.tcl left_out_none]
    dict set options cells [list $iso1p sky130_fd_sc_hd__lpflow_isobufsrc_8]
    list [write_all $options] [cells_in $options lib-all] [cells_in $options lib]
} -result {1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1} \
    -errorOutput "tt_025C_1v80: sky130_fd_sc_hd__lpflow_isobufsrc_8 has no record in [file join $scratch build tt_025C_1v80 measured.tcl], so it is not written\n"

# A build characterised on two cells only, written for every described cell
test report-write-command-missing {bin/driftaudit write exits 1 and names each cell without a record} -body {
    set options [build_with measured_both_ok.tcl left_out_none]
    set build [dict get $options build]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin driftaudit] write -build $build \
            -corners tt_025C_1v80 -leftout [dict get $options leftout] 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output [cells_in $options lib-all]
} -result [list 1 [join [lmap short {isobufsrc_8 lsbuf_lh_hl_isowell_tap_2 lsbuf_lh_isowell_4 clkbufkapwr_2 clkinvkapwr_1} {
    string cat "tt_025C_1v80: sky130_fd_sc_hd__lpflow_$short has no record in " \
        [file join $scratch build tt_025C_1v80 measured.tcl] ", so it is not written"
}] \n]\nchild\ process\ exited\ abnormally [list $iso1p $iso0n]]

# EARLIER RECORDS
# A run on no cells starts no ngspice job and only merges with the measured.tcl already there.
test report-merge-keeps {a run on other cells keeps the records already in measured.tcl} -body {
    set options [build_with measured_both_ok.tcl left_out_none]
    set measured [::driftaudit::plan::characterise {tt_025C_1v80} {} [dict get $options build] 1]
    list [dict keys [dict get $measured tt_025C_1v80]] \
        [dict keys [dict get [::driftaudit::report::load_measured $options] tt_025C_1v80]] \
        [write_all $options] [cells_in $options lib-all]
} -result {{sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} 0 {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1}} \
    -errorOutput "characterise: 0 tasks at 1 corners on 1 workers\n"

test report-merge-garbled {an earlier measured.tcl that is not a dict fails the run} -body {
    set options [build_with measured_garbled.tcl left_out_none]
    ::driftaudit::plan::characterise {tt_025C_1v80} {} [dict get $options build] 1
} -returnCodes error -match glob -result {*measured.tcl*} -errorOutput "characterise: 0 tasks at 1 corners on 1 workers\n"

# MISSING AND GARBLED INPUT
test report-no-measured {a corner without measured.tcl fails} -body {
    ::driftaudit::report::load_measured [build_with "" left_out_none]
} -returnCodes error -match glob -result {no measurements for tt_025C_1v80 *; run characterise first}

test report-garbled-measured {a measured.tcl that is not a dict raises an error} -body {
    write_all [build_with measured_garbled.tcl left_out_none]
} -returnCodes error -match glob -result {*tt_025C_1v80*}

test report-no-leftout {a missing left-out list fails} -body {
    write_all [build_with measured_both_ok.tcl absent_left_out]
} -returnCodes error -match glob -result {left-out list * cannot be read}

file delete -force $scratch
# FIGURES AGAINST THE KIT
# cell_a errs by 10, 20 and 30 % (median 20 %), cell_b by 25 % with one entry at a kit
# value of zero that is passed over.
test report-cell-medians {medians by cell from a hand-written reference file} -body {
    set medians [::driftaudit::report::cell_medians [file join $cases reference_small.csv]]
    list [format %.1f [dict get $medians cell_a]] [format %.1f [dict get $medians cell_b]] [dict size $medians]
} -result {20.0 25.0 2}

test report-cell-medians-garbled {a value that is not a number fails} -body {
    ::driftaudit::report::cell_medians [file join $cases reference_garbled.csv]
} -returnCodes error -match glob -result {*cannot read*}

test report-cell-medians-columns {a file without own_ps and kit_ps fails} -body {
    ::driftaudit::report::cell_medians [file join $cases reference_columns.csv]
} -returnCodes error -match glob -result {*lacks the columns*}

test report-cell-medians-missing {a missing file fails} -body {
    ::driftaudit::report::cell_medians [file join $cases nokit.csv]
} -returnCodes error -match glob -result {no reference figures*}

test report-relative {relative error in both orders, and at a kit value of zero} -body {
    list [::driftaudit::report::relative 1.2 1.0] [::driftaudit::report::relative 1.0 1.2] \
        [::driftaudit::report::relative 0.0 0.0] [::driftaudit::report::relative 0.1 0.0]
} -match glob -result {0.199999* 0.1666* 0.0 1.0}

cleanupTests
