package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table netlist models decks runner measure plan rails writer leftout report checks cycle} {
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
    return [::driftaudit::writer::write_libraries $options \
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
} -result {1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1} \
    -errorOutput "tt_025C_1v80: sky130_fd_sc_hd__lpflow_inputiso0n_1 left unwritten: job tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso0n_1-A-X-rise.0: ngspice exited with status 1\n"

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
} -returnCodes error -result "measurements in [file join $scratch build tt_025C_1v80 measured.tcl] do not read as a dict of cells" -errorOutput "characterise: 0 tasks at 1 corners on 1 workers\n"

# MISSING AND GARBLED INPUT
test report-no-measured {a corner without measured.tcl fails} -body {
    ::driftaudit::report::load_measured [build_with "" left_out_none]
} -returnCodes error -result "no measurements in [file join $scratch build tt_025C_1v80 measured.tcl]; run characterise first"

test report-garbled-measured {a measured.tcl that is not a dict raises an error} -body {
    write_all [build_with measured_garbled.tcl left_out_none]
} -returnCodes error -result "measurements in [file join $scratch build tt_025C_1v80 measured.tcl] do not read as a dict of cells"

test report-no-leftout {a missing left-out list fails} -body {
    write_all [build_with measured_both_ok.tcl absent_left_out]
} -returnCodes error -result "left-out list [file join $cases absent_left_out] cannot be read"

# FIGURES AGAINST THE KIT
# cell_a errs by 10, 20 and 30 % (median 20 %), cell_b by 25 % with one entry at a kit
# value of zero that is counted apart.
test report-cell-medians {medians by cell from a hand-written reference file, and the kit zeros counted} -body {
    set figures [::driftaudit::report::cell_medians [file join $cases reference_small.csv]]
    set medians [dict get $figures medians]
    list [format %.1f [dict get $medians cell_a]] [format %.1f [dict get $medians cell_b]] [dict size $medians] \
        [dict get $figures excluded]
} -result {20.0 25.0 2 {cell_b 1}}

test report-cell-medians-garbled {a value that is not a number fails on its line} -body {
    ::driftaudit::report::cell_medians [file join $cases reference_garbled.csv]
} -returnCodes error -result "[file join $cases reference_garbled.csv]:2: cannot read 'cell_a,A-X,combinational,cell_rise,0 0,11x,100'"

test report-cell-medians-columns {a file without own_ps and kit_ps fails} -body {
    ::driftaudit::report::cell_medians [file join $cases reference_columns.csv]
} -returnCodes error -result "[file join $cases reference_columns.csv] lacks the columns cell, own_ps and kit_ps"

test report-cell-medians-missing {a missing file fails} -body {
    ::driftaudit::report::cell_medians [file join $cases nokit.csv]
} -returnCodes error -result "no reference figures [file join $cases nokit.csv]"

test report-relative {relative error in both orders} -body {
    list [format %.6f [::driftaudit::report::relative 1.2 1.0]] [format %.6f [::driftaudit::report::relative 1.0 1.2]]
} -result {0.200000 0.166667}

test report-relative-zero {a kit value of 0 has no relative error} -body {
    ::driftaudit::report::relative 0.1 0.0
} -returnCodes error -result {0.1 has no relative difference from a kit value of 0}

# POWER AGAINST THE KIT
# Hand-written cells: our leakage is 10 % off, pin A's rise capacitance 20 %, every
# input-pin entry 10 % and every arc entry 50 %. The kit has a zero leakage state, a
# zero fall capacitance and a zero arc entry, a state B and an arc from B that ours
# lacks, and input-pin power on B where ours has none.
test report-power-differences {differences by kind, and each kit entry left out counted by reason} -body {
    set kit [::driftaudit::liberty::read [file join $cases power_kit.lib] cell_k]
    set ours [::driftaudit::liberty::read [file join $cases power_ours.lib] cell_k]
    set found [::driftaudit::report::power_differences [dict get $ours cells cell_k] \
        [dict get $kit cells cell_k] [dict get $kit header]]
    list [dict map {kind values} [dict get $found differences] {lmap value $values {format %.3f $value}}] \
        [dict get $found excluded]
} -result {{leakage 0.100 capacitance {0.200 0.000 0.000} input_energy {0.100 0.100 0.100 0.100} arc_energy {0.500 0.500 0.500 0.500 0.500 0.500 0.500}} {{leakage states where the kit gives 0} 1 {leakage states of the kit with a when that none of ours has} 1 {pin capacitances where the kit gives 0} 1 {input-pin energy entries of kit groups that none of ours matches by related_pin} 4 {arc energy entries where the kit gives 0} 1 {arc energy entries of kit groups that none of ours matches by related_pin} 8}}

test report-power-pin-missing {a kit pin that ours lacks fails} -body {
    set kit [::driftaudit::liberty::read [file join $cases power_kit.lib] cell_k]
    set ours [::driftaudit::liberty::read [file join $cases power_ours.lib] cell_k]
    set cell [dict get $ours cells cell_k]
    dict set cell items [lsearch -all -inline -not -glob [dict get $cell items] {group {type pin args B *}}]
    ::driftaudit::report::power_differences $cell [dict get $kit cells cell_k] [dict get $kit header]
} -returnCodes error -result {cell_k: pin B of the kit is missing from ours}

# PG AUDIT REPORT
test report-pg-audit-cells {the cell count and the joined copies follow the cell table} -setup {
    set saved $::driftaudit::cells::table
} -body {
    dict set ::driftaudit::cells::table lpflow_extra_1 {ports {A X} output X join {n_1 VPWR}}
    set path [::driftaudit::report::pg_audit [file join $scratch pg-audit.md] {} {}]
    set channel [open $path r]
    set line [lindex [split [read $channel] \n] 2]
    close $channel
    list [regexp -inline {the \d+ lpflow cells} $line] [regexp -all -inline {\S+ is audited on the copy with `[^`]+` joined to \S+} $line]
} -cleanup {
    set ::driftaudit::cells::table $saved
} -result {{{the 8 lpflow cells}} {{lsbuf_lh_isowell_4 is audited on the copy with `a_424_82#` joined to VGND.} {extra_1 is audited on the copy with `n_1` joined to VPWR.}}}

# SAMPLE REPORT
# A build of two corners from tests/cases/report/sample, with lib-all written from its
# measured.tcl. Every figure file is one second newer than the characterisation.
set made 1797000000
set corners {tt_025C_1v80 tt_025C_1v80_lv1v20}

proc figure_files {build} {
    set drift [file join $build signoff drift]
    return [list [file join $drift report.json] [file join $drift models reference.tt_025C_1v80.csv] \
        [file join $build report max_capacitance.csv] [file join $build report leakage.csv] \
        [file join $build report energy.csv] [file join $build report cycle.txt]]
}

# Both corners take the records of measured_both_ok.tcl. At the crossing corner the first
# cell's two A arcs carry centres left over half the bound, so that the sample counts them
# per corner.
proc sample_build {leftout} {
    set build [file join $::scratch build]
    file delete -force $build
    file copy [file join $::cases sample] $build
    set records [fileutil::cat [file join $::cases measured_both_ok.tcl]]
    file mkdir [file join $build tt_025C_1v80] [file join $build tt_025C_1v80_lv1v20]
    fileutil::writeFile [file join $build tt_025C_1v80 measured.tcl] $records
    set rise {pin A output X when {} edge rise added {} unresolved {} states}
    set fall {pin A output X when {} edge fall added {} unresolved {} states}
    if {[string first $rise $records] < 0 || [string first $fall $records] < 0} {
        error "measured_both_ok.tcl no longer holds the A arcs that the sample marks"
    }
    foreach {from to} [list \
            $rise {pin A output X when {} edge rise added {} unresolved {{delay 0.0530 0.0013} {slew 0.0530 0.0013}} states} \
            $fall {pin A output X when {} edge fall added {} unresolved {{delay 0.6507 0.0238}} states}] {
        set at [string first $from $records]
        set records [string replace $records $at [expr {$at + [string length $from] - 1}] $to]
    }
    fileutil::writeFile [file join $build tt_025C_1v80_lv1v20 measured.tcl] $records
    set options [dict create build $build leftout [file join $::cases $leftout] \
        corners $::corners cells [list $::iso1p $::iso0n]]
    write_all $options
    stamp $options
    return $options
}

proc stamp {options} {
    foreach corner [dict get $options corners] {
        file mtime [file join [dict get $options build] $corner measured.tcl] $::made
        file mtime [file join [dict get $options build] lib-all $corner lpflow__$corner.lib] $::made
    }
    foreach path [figure_files [dict get $options build]] {
        file mtime $path [expr {$::made + 1}]
    }
}

# Copies a case file over one file of the build, keeping the build's times
proc replace {options case args} {
    set path [file join [dict get $options build] {*}$args]
    file copy -force [file join $::cases $case] $path
    stamp $options
    return $path
}

proc sample {options} {
    return [::driftaudit::report::sample $options \
        [file join [dict get $options build] signoff drift report.json]]
}

# Lines of the written report that match PATTERN
proc sample_lines {options pattern} {
    set channel [open [sample $options] r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -glob $lines $pattern]
}

test report-sample-corners {a row per corner: kit median, arcs items of that corner only, tables and centres} -body {
    join [lrange [sample_lines [sample_build left_out_none] "|*"] 0 3] \n
} -result {| corner | kit median (bound 25 %) | arcs items passed | tables | centres left over half the bound | written | left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 14.41 % (pass) | 2 of 3 | 16 | 0 | inputiso1p_1, inputiso0n_1 |  |
| tt_025C_1v80_lv1v20 | not compared (own corner; anchor tt_025C_1v80) | 2 of 2 | 16 | 3 | inputiso1p_1, inputiso0n_1 |  |}

test report-sample-by-cell {medians by cell, and the kit entry at 0 counted and named} -body {
    set options [sample_build left_out_none]
    concat [sample_lines $options "| input*"] [sample_lines $options "Entries where*"]
} -result {{| inputiso1p_1 | 20.0 % |} {| inputiso0n_1 | 17.5 % |} {Entries where the kit gives 0 have no relative error and are left out of these medians: 1 of inputiso0n_1 at tt_025C_1v80.}}

# Two cells at tt_025C_1v80: 4 + 4 leakage states, rise and fall capacitance of 2 + 2
# input pins, 7 slews of rise and fall on those pins, 49 points of rise and fall on 2 + 2 arcs.
test report-sample-power {power row counts against the shipped tt_025C_1v80 Liberty, with nothing left out} -body {
    set options [sample_build left_out_none]
    set row [lindex [sample_lines $options "| tt_025C_1v80 | *"] end]
    list [regexp -all -inline {\(\d+\)} $row] [sample_lines $options "Every kit entry*"]
} -result {{(8) (8) (56) (392)} {{Every kit entry is in its median.}}}

test report-sample-checks {own check counts by status, each bound from its check, and the cycle result} -body {
    set options [sample_build left_out_none]
    concat [sample_lines $options "| max_capacitance against*"] [sample_lines $options "| leakage per*"] \
        [sample_lines $options "| internal energy*"] [sample_lines $options "One active cycle*"]
} -result {{| max_capacitance against a second simulation | 5 % or 2 ps | 2 | 1 | 1 | 0 | 0 |} {| leakage per state against a second DC run | 5 % or 1 pW | 3 | 0 | 2 | 0 | 1 |} {| internal energy at unseen points against a direct run | 5 % or 1 fJ | 1 | 2 | 0 | 0 | 0 |} {One active cycle of isobufsrc_8 at tt_025C_1v80_lv1v20 (A up and down, SLEEP low), OpenSTA report_power on the written library against ngspice, bound 5 % or 1 fJ: OpenSTA 0.1472 pJ, ngspice 0.1483 pJ, difference -1.08 fJ (-0.73 %), bound 7.41 fJ: pass}}

test report-sample-left-out-cell {a cell on the left-out list is in the left-out column of its corner only} -body {
    sample_lines [sample_build left_out_cell] "| tt_025C_1v80* of *"
} -result {{| tt_025C_1v80 | 14.41 % (pass) | 2 of 3 | 16 | 0 | inputiso0n_1 | inputiso1p_1 |} {| tt_025C_1v80_lv1v20 | not compared (own corner; anchor tt_025C_1v80) | 2 of 2 | 16 | 3 | inputiso1p_1, inputiso0n_1 |  |}}

test report-sample-left-out-corner {a corner on the left-out list shows every cell left out with its figure} -body {
    sample_lines [sample_build left_out_corner] "| tt_025C_1v80 | 14*"
} -result {{| tt_025C_1v80 | 14.41 % (pass) | 2 of 3 | 16 | 0 |  | inputiso1p_1, inputiso0n_1 (reference 31.2 %) |}}

# The bounds, the cycle's cell and corner and the model limit are read where they are set.
test report-sample-definitions {text follows the check, cycle and model variables} -setup {
    set saved [list $::driftaudit::checks::percent $::driftaudit::checks::leakage_floor \
        $::driftaudit::cycle::cell $::driftaudit::cycle::floor_fj $::driftaudit::report::model_top]
} -body {
    set ::driftaudit::checks::percent 4.0
    set ::driftaudit::checks::leakage_floor 2e-12
    set ::driftaudit::cycle::cell sky130_fd_sc_hd__lpflow_inputiso1p_1
    set ::driftaudit::cycle::floor_fj 0.5
    set ::driftaudit::report::model_top 20
    set options [sample_build left_out_none]
    concat [lmap line [sample_lines $options "| * against *"] {lindex [split $line |] 2}] \
        [lmap line [sample_lines $options "One active cycle*"] {regexp -inline {of \S+ at \S+} $line}] \
        [lmap line [sample_lines $options "The kit median is*"] {string range $line [string first "misses)." $line] end}]
} -cleanup {
    lassign $saved ::driftaudit::checks::percent ::driftaudit::checks::leakage_floor \
        ::driftaudit::cycle::cell ::driftaudit::cycle::floor_fj ::driftaudit::report::model_top
} -result {{ 4 % or 2 ps } { 5 % or 2 pW } { 5 % or 1 fJ } {{of inputiso1p_1 at tt_025C_1v80_lv1v20}} {misses). tt_025C_1v80, tt_025C_1v80_lv1v20 lie above 20 C, so their figures are a model extrapolation.}}

# STALE FIGURES
test report-sample-stale {each figure file a second older than measured.tcl is refused, naming both files} -body {
    set messages {}
    foreach path [figure_files [file join $scratch build]] {
        set options [sample_build left_out_none]
        file mtime $path [expr {$made - 1}]
        catch {sample $options} message
        lappend messages $message
    }
    join $messages \n
} -result [join [lmap {path step} [list \
    [file join $scratch build signoff drift report.json] "drift run" \
    [file join $scratch build signoff drift models reference.tt_025C_1v80.csv] "drift run" \
    [file join $scratch build report max_capacitance.csv] "max_capacitance check" \
    [file join $scratch build report leakage.csv] "leakage check" \
    [file join $scratch build report energy.csv] "energy check" \
    [file join $scratch build report cycle.txt] "cycle check"] {
    string cat $path " is older than " [file join $scratch build tt_025C_1v80 measured.tcl] \
        ", so it does not report on that characterisation; run the $step again"
}] \n]

test report-sample-same-second {figure files of the characterisation's second are current} -body {
    set options [sample_build left_out_none]
    foreach path [figure_files [dict get $options build]] {
        file mtime $path $made
    }
    file tail [sample $options]
} -result ci-sample.md

# The newest measured.tcl decides, in either order of the corners
test report-sample-stale-newest {a figure between two characterisations is refused against the later one} -body {
    set messages {}
    foreach later $corners {
        set options [sample_build left_out_none]
        foreach path [figure_files [dict get $options build]] {
            file mtime $path [expr {$made + 6}]
        }
        file mtime [file join [dict get $options build] $later measured.tcl] [expr {$made + 5}]
        file mtime [file join [dict get $options build] report cycle.txt] [expr {$made + 3}]
        catch {sample $options} message
        lappend messages $message
    }
    join $messages \n
} -result [join [lmap later $corners {
    string cat [file join $scratch build report cycle.txt] " is older than " \
        [file join $scratch build $later measured.tcl] \
        ", so it does not report on that characterisation; run the cycle check again"
}] \n]

# A write after the drift run replaces the libraries it judged, in either corner
test report-sample-stale-library {the drift run a second older than a library of build/lib-all is refused} -body {
    set messages {}
    foreach later $corners {
        set options [sample_build left_out_none]
        set library [file join [dict get $options build] lib-all $later lpflow__$later.lib]
        file mtime $library [expr {$made + 2}]
        catch {sample $options} message
        lappend messages $message
    }
    join $messages \n
} -result [join [lmap later $corners {
    string cat [file join $scratch build signoff drift report.json] " is older than " \
        [file join $scratch build lib-all $later lpflow__$later.lib] \
        ", so it does not report on that characterisation; run the drift run again"
}] \n]

test report-sample-library-same-second {a library of the drift run's second is current} -body {
    set options [sample_build left_out_none]
    foreach corner $corners {
        file mtime [file join [dict get $options build] lib-all $corner lpflow__$corner.lib] [expr {$made + 1}]
    }
    file tail [sample $options]
} -result ci-sample.md

test report-sample-no-library {a missing library of build/lib-all fails with a sentence} -body {
    set options [sample_build left_out_none]
    file delete [file join [dict get $options build] lib-all tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib]
    sample $options
} -returnCodes error -result "no written library [file join $scratch build lib-all tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib] for corner tt_025C_1v80_lv1v20; run bin/driftaudit characterise first"

test report-sample-build-line {the sample names the run that wrote build/lib-all from its run records} -body {
    set options [sample_build left_out_none]
    sample_lines $options "Build: *"
} -match glob -result [list "Build: build/lib-all, written by `[::driftaudit::writer::one_line $command]` at commit * on 20*-*-* (the run record of every corner)."]

test report-sample-no-record {a missing run record fails the sample with a sentence} -body {
    set options [sample_build left_out_none]
    set path [file join [dict get $options build] lib-all tt_025C_1v80 run.tcl]
    file delete $path
    sample $options
} -returnCodes error -result "no run record [file join $scratch build lib-all tt_025C_1v80 run.tcl], so the commit that wrote the library beside it cannot be told; run bin/driftaudit write or characterise again"

test report-sample-no-cycle {a missing cycle result fails} -body {
    set options [sample_build left_out_none]
    file delete [file join [dict get $options build] report cycle.txt]
    sample $options
} -returnCodes error -result "no results of the cycle check ([file join $scratch build report cycle.txt])"

# DRIFT RUN
test report-sample-no-reference-item {a shipped corner without its reference item fails} -body {
    set options [sample_build left_out_none]
    replace $options drift_no_item.json signoff drift report.json
    sample $options
} -returnCodes error -result "[file join $scratch build signoff drift report.json] has no reference item tt_025C_1v80/plain, so the shipped corner tt_025C_1v80 has no kit median"

test report-sample-no-bound {a reference item that states no bound fails} -body {
    set options [sample_build left_out_none]
    replace $options drift_no_bound.json signoff drift report.json
    sample $options
} -returnCodes error -result "[file join $scratch build signoff drift report.json]: the reference item tt_025C_1v80/plain states no bound in '14.411 %, the median of 5 entries'"

test report-sample-no-figure {a reference item without its figure fails} -body {
    set options [sample_build left_out_none]
    replace $options drift_no_figure.json signoff drift report.json
    sample $options
} -returnCodes error -result "[file join $scratch build signoff drift report.json] has the item tt_025C_1v80/plain but no figure kit_median_error_tt_025C_1v80_plain_pct"

test report-sample-no-arcs {a corner without arcs items fails} -body {
    set options [sample_build left_out_none]
    replace $options drift_no_arcs.json signoff drift report.json
    sample $options
} -returnCodes error -result "[file join $scratch build signoff drift report.json] has no arcs item at tt_025C_1v80_lv1v20"

test report-sample-garbled-drift {a drift report that is not JSON fails} -body {
    set options [sample_build left_out_none]
    replace $options drift_garbled.json signoff drift report.json
    sample $options
} -returnCodes error -match glob -result "[file join $scratch build signoff drift report.json] does not read as JSON: *"

# CELLS
test report-sample-failed-cell {a failed cell stops the sample instead of showing as left out} -body {
    set options [sample_build left_out_none]
    replace $options measured_one_failed.tcl tt_025C_1v80 measured.tcl
    sample $options
} -returnCodes error -result {tt_025C_1v80: sky130_fd_sc_hd__lpflow_inputiso0n_1 failed (job tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso0n_1-A-X-rise.0: ngspice exited with status 1), so the sample would be incomplete}

test report-sample-missing-cell {a described cell without a record stops the sample} -body {
    set options [sample_build left_out_none]
    dict lappend options cells sky130_fd_sc_hd__lpflow_isobufsrc_8
    sample $options
} -returnCodes error -result "tt_025C_1v80: sky130_fd_sc_hd__lpflow_isobufsrc_8 has no record in [file join $scratch build tt_025C_1v80 measured.tcl], so the sample would be incomplete"

# CHECK FILES
test report-sample-check-status {a status outside pass, fail, under, excluded and note fails on its line} -body {
    set options [sample_build left_out_none]
    replace $options check_bad_status.csv report max_capacitance.csv
    sample $options
} -returnCodes error -result "[file join $scratch build report max_capacitance.csv]:3: status 'passed' is none of pass, fail, under, excluded, note"

test report-sample-check-header {a check file with another header fails} -body {
    set options [sample_build left_out_none]
    replace $options check_bad_header.csv report leakage.csv
    sample $options
} -returnCodes error -result "[file join $scratch build report leakage.csv]:1: the header must be part,status,text, not 'part;status;text'"

test report-sample-check-short {a row without its text fails on its line} -body {
    set options [sample_build left_out_none]
    replace $options check_short_row.csv report energy.csv
    sample $options
} -returnCodes error -result "[file join $scratch build report energy.csv]:2: cannot read 'tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso1p_1/X,pass'"

test report-sample-check-empty {a check file with no result fails} -body {
    set options [sample_build left_out_none]
    replace $options check_empty.csv report energy.csv
    sample $options
} -returnCodes error -result "[file join $scratch build report energy.csv] holds no results"

test report-sample-cycle-empty {an empty cycle result fails} -body {
    set options [sample_build left_out_none]
    replace $options cycle_empty.txt report cycle.txt
    sample $options
} -returnCodes error -result "[file join $scratch build report cycle.txt] is empty, so the cycle check gave no result"

file delete -force $scratch
cleanupTests
