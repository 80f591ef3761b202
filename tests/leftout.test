package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit corners.tcl]
source [file join $root lib driftaudit leftout.tcl]

set cases [file join $root tests cases leftout]
set covered {tt_025C_1v80 ss_n40C_1v28 ss_100C_1v60 tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20}
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80
set iso0n sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80

proc case {name} {
    return [file join $::cases $name]
}

proc base_rows {} {
    return [::driftaudit::leftout::read [case left_out]]
}

# base rows with one error_pct replaced
proc rows_with {part error_pct} {
    set rows {}
    foreach row [base_rows] {
        if {[dict get $row part] eq $part} {
            dict set row error_pct $error_pct
        }
        lappend rows $row
    }
    return $rows
}

proc rows_without {part} {
    set rows {}
    foreach row [base_rows] {
        if {[dict get $row part] ne $part} {
            lappend rows $row
        }
    }
    return $rows
}

proc check_report {report rows {corners ""}} {
    if {$corners eq ""} { set corners $::covered }
    return [::driftaudit::leftout::check $rows [case $report] $corners]
}

# READ
test leftout-read-1.1 {the left-out list gives every row with its line} -body {
    set rows [base_rows]
    list [llength $rows] [lindex $rows 0] [dict get [lindex $rows end] part] [dict get [lindex $rows end] line]
} -result [list 5 {part ss_n40C_1v28 gate reference error_pct 31.2 run {drift run of the CI sample} line 4} \
    sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80 10]

test leftout-read-1.2 {whole corners and cells per corner} -body {
    set rows [base_rows]
    list [::driftaudit::leftout::corners $rows] \
        [::driftaudit::leftout::cells $rows tt_025C_1v80] \
        [::driftaudit::leftout::cells $rows ss_n40C_1v28]
} -result {{ss_n40C_1v28 ss_100C_1v60 ss_150C_1v60_lv1v20} {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} {}}

test leftout-read-2.1 {a gate outside the three fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_bad_gate]
} -returnCodes error -match glob -result {*left_out_bad_gate:3: gate 'kit' is none of*}

test leftout-read-2.2 {a non-numeric error_pct fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_bad_number]
} -returnCodes error -match glob -result {*left_out_bad_number:3: error_pct '27.4%' *}

test leftout-read-2.3 {a negative error_pct fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_negative]
} -returnCodes error -match glob -result {*left_out_negative:3: error_pct '-27.4' *}

test leftout-read-2.4 {three columns fail on their line} -body {
    ::driftaudit::leftout::read [case left_out_columns]
} -returnCodes error -match glob -result {*left_out_columns:3: 3 columns where 4 are needed}

test leftout-read-2.5 {five columns fail on their line} -body {
    ::driftaudit::leftout::read [case left_out_columns_extra]
} -returnCodes error -match glob -result {*left_out_columns_extra:3: 5 columns where 4 are needed}

test leftout-read-2.6 {a part listed twice fails on its second line} -body {
    ::driftaudit::leftout::read [case left_out_duplicate]
} -returnCodes error -match glob -result {*left_out_duplicate:4: ss_n40C_1v28 is already listed on line 2}

test leftout-read-2.7 {a cell at an unknown corner fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_bad_part]
} -returnCodes error -match glob -result {*left_out_bad_part:3: corner name 'nokit' *}

test leftout-read-2.8 {an own corner under the reference gate fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_wrong_gate]
} -returnCodes error -match glob -result {*left_out_wrong_gate:3: ss_150C_1v60_lv1v20 is one of our own corners*}

test leftout-read-2.9 {an empty run fails on its line} -body {
    ::driftaudit::leftout::read [case left_out_empty_run]
} -returnCodes error -match glob -result {*left_out_empty_run:3: the run is empty}

test leftout-read-2.10 {a list without its header fails on the first row} -body {
    ::driftaudit::leftout::read [case left_out_no_header]
} -returnCodes error -match glob -result {*left_out_no_header:2: the header must be part,gate,error_pct,run*}

test leftout-read-2.11 {a missing list fails} -body {
    ::driftaudit::leftout::read [case no_such_left_out]
} -returnCodes error -match glob -result {left-out list *no_such_left_out cannot be read}

# CHECK AGAINST THE DRIFT RUN
test leftout-check-1.1 {consistent list, report, pending list and configuration give no problem} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered [case pending] [case driftaudit.toml]
} -result {}

test leftout-check-1.2 {arcs items in reverse order give no problem} -body {
    check_report report_reversed.json [base_rows]
} -result {}

test leftout-check-1.3 {medians from the top-level figures alone give no problem} -body {
    check_report report_top_figures.json [base_rows]
} -result {}

test leftout-check-2.1 {a reference row whose item now passes} -body {
    check_report report_passes.json [base_rows]
} -result {{ss_n40C_1v28: item ss_n40C_1v28/plain passes, so the reference row on line 4 is no longer true}}

test leftout-check-2.2 {a reference row whose item is not in the report} -body {
    check_report report_no_item.json [base_rows]
} -result {{ss_n40C_1v28: the report has no item ss_n40C_1v28/plain for the reference row on line 4}}

test leftout-check-2.3 {a report without the reference check} -body {
    check_report report_no_reference.json [base_rows]
} -match glob -result {{report *report_no_reference.json has no reference check}}

test leftout-check-2.4 {a missing report} -body {
    check_report no_such_report.json [base_rows]
} -match glob -result {{report *no_such_report.json cannot be read}}

test leftout-check-2.5 {a truncated report} -body {
    check_report report_garbled.json [base_rows]
} -match glob -result {{report *report_garbled.json is not JSON *}}

test leftout-check-2.6 {a failing item without its median figure} -body {
    check_report report_no_figure.json [base_rows]
} -result {{ss_n40C_1v28: the report has no figure kit_median_error_ss_n40C_1v28_plain_pct} {ss_100C_1v60: the report has no figure kit_median_error_ss_100C_1v60_plain_pct} {ss_150C_1v60_lv1v20: the report has no figure kit_median_error_ss_100C_1v60_plain_pct}}

test leftout-check-2.7 {a row at a corner the run did not cover is left to the run that covers it} -body {
    check_report report.json [base_rows] {tt_025C_1v80 ss_100C_1v60 tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20}
} -result {}

test leftout-check-2.7a {the same row is judged once the run covers its corner} -body {
    check_report report_passes.json [base_rows] {tt_025C_1v80 ss_n40C_1v28 ss_100C_1v60 tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20}
} -result {{ss_n40C_1v28: item ss_n40C_1v28/plain passes, so the reference row on line 4 is no longer true}}

test leftout-check-2.8 {a corner of the run outside the corner table fails} -body {
    check_report report.json [base_rows] {tt_025C_1v80 nokit}
} -returnCodes error -match glob -result {corner name 'nokit' *}

# Report median 31.2 for ss_n40C_1v28 and 27.4 for ss_100C_1v60.
test leftout-check-3.1 {a reference figure 0.6 below the report} -body {
    check_report report.json [rows_with ss_n40C_1v28 30.6]
} -result {{ss_n40C_1v28: the reference row on line 4 gives 30.6 % but the report gives 31.2 % for ss_n40C_1v28}}

test leftout-check-3.2 {a reference figure 0.4 below the report} -body {
    check_report report.json [rows_with ss_n40C_1v28 30.8]
} -result {}

test leftout-check-3.3 {a reference figure 0.6 above the report} -body {
    check_report report.json [rows_with ss_n40C_1v28 31.8]
} -result {{ss_n40C_1v28: the reference row on line 4 gives 31.8 % but the report gives 31.2 % for ss_n40C_1v28}}

test leftout-check-3.4 {a reference figure 0.4 above the report} -body {
    check_report report.json [rows_with ss_n40C_1v28 31.6]
} -result {}

test leftout-check-3.5 {an anchor figure 0.6 above the anchor's median} -body {
    check_report report.json [rows_with ss_150C_1v60_lv1v20 28.0]
} -result {{ss_150C_1v60_lv1v20: the anchor row on line 6 gives 28.0 % but the report gives 27.4 % for ss_100C_1v60}}

test leftout-check-3.6 {an anchor figure 0.4 above the anchor's median} -body {
    check_report report.json [rows_with ss_150C_1v60_lv1v20 27.8]
} -result {}

# OWN AND SHIPPED CORNERS THAT ARE PRESENT
test leftout-check-4.1 {an own corner present while its anchor fails} -body {
    check_report report_anchor_fails.json [base_rows]
} -result {{tt_025C_1v80 is present but item tt_025C_1v80/plain fails} {tt_025C_1v80_lv1v20 is present but its anchor item tt_025C_1v80/plain fails}}

test leftout-check-4.2 {an own corner present while its anchor item is missing} -body {
    check_report report_anchor_missing.json [base_rows]
} -result {{tt_025C_1v80 is present but the report has no tt_025C_1v80/plain item} {tt_025C_1v80_lv1v20 is present but the report has no tt_025C_1v80/plain item}}

test leftout-check-4.3 {an own corner present while its anchor is not in the run} -body {
    check_report report_anchor_missing.json {} {tt_025C_1v80_lv1v20}
} -result [list {tt_025C_1v80_lv1v20 is present but the report has no tt_025C_1v80/plain item} \
    {ss_n40C_1v28 is present but item ss_n40C_1v28/plain fails} \
    {ss_100C_1v60 is present but item ss_100C_1v60/plain fails} \
    "$iso1p fails in the drift run, but no left_out row names it or its corner: capacitance/A, delay/A-X/fall, leakage/A&SLEEP, slew/SLEEP-X/rise" \
    "$iso0n fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall/between, energy/X, slew/A-X/fall"]

test leftout-check-4.4 {a shipped corner present while its item fails} -body {
    check_report report.json [rows_without ss_n40C_1v28]
} -result {{ss_n40C_1v28 is present but item ss_n40C_1v28/plain fails} {ss_n40C_1v28 is present but the report has no arcs item at it}}

test leftout-check-4.5 {an anchor row whose anchor item passes} -body {
    check_report report.json [linsert [base_rows] 0 {part tt_025C_1v80_lv1v20 gate anchor error_pct 12.3 run drift line 2}]
} -result {{tt_025C_1v80_lv1v20: anchor item tt_025C_1v80/plain passes, so the anchor row on line 2 is no longer true}}

# ARCS ROWS
# Failing delay and slew items: +21.1 and -25.6 for inputiso1p_1, -19.0 and +23.4 for
# inputiso0n_1. Their capacitance, leakage and energy items fail too, and give no percentage.
# report_reversed.json gives each cell's items in the other order.
test leftout-check-5.1 {the lesser error of inputiso1p_1 is stale in the first order} -body {
    check_report report.json [rows_with $iso1p 21.1]
} -result [list "$iso1p: the arcs row on line 9 gives 21.1 % but the worst failing item gives 25.6 % ($iso1p/slew/SLEEP-X/rise)"]

test leftout-check-5.2 {the lesser error of inputiso1p_1 is stale in the other order} -body {
    check_report report_reversed.json [rows_with $iso1p 21.1]
} -result [list "$iso1p: the arcs row on line 9 gives 21.1 % but the worst failing item gives 25.6 % ($iso1p/slew/SLEEP-X/rise)"]

test leftout-check-5.3 {the lesser error of inputiso0n_1 is stale in the first order} -body {
    check_report report.json [rows_with $iso0n 19.0]
} -result [list "$iso0n: the arcs row on line 10 gives 19.0 % but the worst failing item gives 23.4 % ($iso0n/delay/A-X/fall/between)"]

test leftout-check-5.4 {the lesser error of inputiso0n_1 is stale in the other order} -body {
    check_report report_reversed.json [rows_with $iso0n 19.0]
} -result [list "$iso0n: the arcs row on line 10 gives 19.0 % but the worst failing item gives 23.4 % ($iso0n/delay/A-X/fall/between)"]

test leftout-check-5.5 {an arcs figure 0.6 above the worst item} -body {
    check_report report.json [rows_with $iso1p 26.2]
} -result [list "$iso1p: the arcs row on line 9 gives 26.2 % but the worst failing item gives 25.6 % ($iso1p/slew/SLEEP-X/rise)"]

test leftout-check-5.6 {an arcs figure 0.4 above the worst item} -body {
    check_report report.json [rows_with $iso1p 26.0]
} -result {}

test leftout-check-5.7 {a cell whose arcs items now all pass} -body {
    check_report report_cell_passes.json [base_rows]
} -result [list "$iso1p: every arcs item passes, so the arcs row on line 9 is no longer true"]

test leftout-check-5.8 {a cell with no arcs item in the report} -body {
    check_report report.json [linsert [base_rows] 0 {part sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80_lv1v20 gate arcs error_pct 20.0 run drift line 2}]
} -result {{sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80_lv1v20: the report has no arcs item for the arcs row on line 2}}

test leftout-check-5.9 {a report without the arcs check while arcs rows exist} -body {
    check_report report_no_arcs.json [base_rows]
} -match glob -result {{report *report_no_arcs.json has no arcs check}}

test leftout-check-5.10 {a report without the arcs check and only corner rows} -body {
    check_report report_no_arcs.json [lrange [base_rows] 0 2]
} -match glob -result {{report *report_no_arcs.json has no arcs check}}

test leftout-check-5.11 {a failing delay item without an error percentage} -body {
    check_report report_garbled_item.json [base_rows]
} -result [list "$iso1p: failing item $iso1p/delay/A-X/fall gives no error percentage"]

test leftout-check-5.12 {a cell that fails only on items without a percentage} -body {
    check_report report_cell_rough.json [base_rows]
} -result [list "$iso1p: no failing item gives a percentage (capacitance/A), so the 25.6 % of the arcs row on line 9 cannot be checked"]

test leftout-check-5.13 {one failing item first among the passing ones gives the row's figure} -body {
    check_report report_one_fail_first.json [base_rows]
} -result {}

test leftout-check-5.14 {one failing item last among the passing ones gives the row's figure} -body {
    check_report report_one_fail_last.json [base_rows]
} -result {}

# FAILING PARTS WITHOUT A ROW
test leftout-unlisted-1.1 {a failing cell whose row was dropped} -body {
    check_report report.json [rows_without $iso0n]
} -result [list "$iso0n fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall/between, energy/X, slew/A-X/fall"]

test leftout-unlisted-1.2 {a dropped row, the one failing item first among passing ones} -body {
    check_report report_one_fail_first.json [rows_without $iso0n]
} -result [list "$iso0n fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall/between"]

test leftout-unlisted-1.3 {a dropped row, the one failing item last among passing ones} -body {
    check_report report_one_fail_last.json [rows_without $iso0n]
} -result [list "$iso0n fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall/between"]

test leftout-unlisted-1.4 {a failing item of every kind needs its row} -body {
    check_report report_kinds.json [base_rows]
} -result [lmap {cell kinds} {
    isobufsrc_8 capacitance/A
    clkbufkapwr_2 energy/A
    clkinvkapwr_1 leakage/mean
    lsbuf_lh_hl_isowell_tap_2 run
    lsbuf_lh_isowell_4 leakage/run
} {
    format "sky130_fd_sc_hd__lpflow_%s/tt_025C_1v80 fails in the drift run, but no left_out row names it or its corner: %s" $cell $kinds
}]

test leftout-unlisted-1.5 {corner rows cover failing cells at a shipped and an own corner} -body {
    check_report report_corner_covers.json [base_rows]
} -result {}

test leftout-unlisted-1.6 {without its corner row a failing cell at that corner needs its own} -body {
    check_report report_corner_covers.json [rows_without ss_n40C_1v28]
} -result {{ss_n40C_1v28 is present but item ss_n40C_1v28/plain fails} {sky130_fd_sc_hd__lpflow_inputiso0n_1/ss_n40C_1v28 fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall}}

test leftout-unlisted-1.7 {failing reference items beside the anchors need a corner row} -body {
    check_report report_range.json [base_rows]
} -result {{tt_025C_1v80 is present but item tt_025C_1v80/range fails} {ff_n40C_1v95 is present but item ff_n40C_1v95/plain fails}}

test leftout-unlisted-1.8 {a corner of the run without arcs items} -body {
    check_report report.json [base_rows] [concat $covered ff_n40C_1v95]
} -result {{ff_n40C_1v95 is present but the report has no ff_n40C_1v95/plain item} {ff_n40C_1v95 is present but the report has no arcs item at it}}

# GARBLED ITEMS
test leftout-item-1.1 {an item with a status sign-off does not give} -body {
    check_report report_bad_status.json [base_rows]
} -match glob -result [list "report *report_bad_status.json holds an item $iso1p/delay/A-X/rise/between of the arcs check with status 'skipped'"]

test leftout-item-1.2 {an item without a status} -body {
    check_report report_no_status.json [base_rows]
} -match glob -result {{report *report_no_status.json holds an item of the arcs check without a name or status}}

test leftout-item-1.3 {a stopped arcs check, whose one item names no cell} -body {
    check_report report_arcs_run.json [base_rows]
} -match glob -result {{report *report_arcs_run.json holds an arcs item 'run' that is not CELL/CORNER/KIND/... (error: signoff itself failed (KeyError('X')); see build/signoff/drift/arcs.traceback)}}

test leftout-item-1.4 {a stopped reference check, whose one item names no corner} -body {
    check_report report_reference_run.json [base_rows]
} -match glob -result {{report *report_reference_run.json holds a failing reference item 'run' that names no corner (signoff itself failed (ValueError()); see build/signoff/drift/reference.traceback)}}

test leftout-item-1.5 {items named for a pending row name no part} -body {
    check_report report_pending_items.json [base_rows]
} -match glob -result {{report *report_pending_items.json holds an arcs item 'pending/sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/delay/A-X/fall' that is not CELL/CORNER/KIND/... (fail: nothing fails under the pending row)} {report *report_pending_items.json holds a failing reference item 'pending/tt_025C_1v80/range' that names no corner (nothing fails under the pending row)}}

# PENDING LIST
test leftout-pending-1.1 {a left-out row without its pending row} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered [case pending_missing_row]
} -match glob -result [list "$iso0n is left out on line 10, but *pending_missing_row has no row driftaudit:liberty:$iso0n/present"]

test leftout-pending-1.2 {a pending row without its left-out row} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered [case pending_extra_row]
} -match glob -result {{tt_025C_1v80_lv1v20: *pending_extra_row line 9 pends driftaudit:liberty:tt_025C_1v80_lv1v20/present, but the left-out list has no row for it}}

test leftout-pending-1.3 {a missing pending list} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered [case no_such_pending]
} -match glob -result {{pending list *no_such_pending cannot be read}}

test leftout-pending-1.4 {rows under our own key are not left-out rows} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered [case pending_own_rows]
} -result {}

test leftout-pending-1.5 {the committed pending list and left-out list agree, own rows aside, and the built full run has left it} -body {
    set pending [file join $root signoff pending]
    set keys [lmap line [split [fileutil::cat $pending] \n] {lindex [split $line] 0}]
    list [::driftaudit::leftout::pending_problems [::driftaudit::leftout::read [file join $root signoff left_out]] $pending] \
        [lmap key {own:corners:full own:cells:drives own:netlists:extracted own:corners:supplies} {expr {$key in $keys}}]
} -result {{} {0 1 1 1}}

# SIGN-OFF CONFIGURATION
test leftout-toml-1.1 {a left-out corner that lists a lib} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered "" [case toml_lib_left_out]
} -result [list "ss_n40C_1v28 is left out, but its \[\[corner\]\] table in [case toml_lib_left_out] lists a lib"]

test leftout-toml-1.2 {a present corner that lists no lib} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered "" [case toml_no_lib]
} -result [list "tt_025C_1v80_lv1v20 is not left out, but its \[\[corner\]\] table in [case toml_no_lib] lists no lib"]

test leftout-toml-1.3 {an unclosed lib list fails on its line} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered "" [case toml_garbled]
} -returnCodes error -match glob -result {*toml_garbled:28: cannot read 'lib = *}

test leftout-toml-1.4 {a corner of the run without a corner table} -body {
    set problems [::driftaudit::leftout::check [base_rows] [case report.json] \
        [concat $covered ff_n40C_1v95] "" [case driftaudit.toml]]
    lsearch -all -inline -glob $problems {ff_n40C_1v95 has no*}
} -result [list "ff_n40C_1v95 has no \[\[corner\]\] table in [case driftaudit.toml]"]

test leftout-toml-1.5 {a missing configuration} -body {
    ::driftaudit::leftout::check [base_rows] [case report.json] $covered "" [case no_such.toml]
} -match glob -result {{sign-off configuration *no_such.toml cannot be read}}

# COMMAND LINE
proc run_check {left_out report pending toml} {
    ::driftaudit::leftout::run [list check -report [case $report] -corners $::covered \
        -left-out [case $left_out] -pending [case $pending] -toml [case $toml]]
}

test leftout-run-1.1 {a consistent run prints the tally and returns 0} -body {
    run_check left_out report.json pending driftaudit.toml
} -result 0 -output "left-out check: 5 rows true, 5 corners consistent\n"

test leftout-run-1.2 {a problem is printed on its own line and returns 1} -body {
    run_check left_out report_passes.json pending driftaudit.toml
} -result 1 -output "left-out check: ss_n40C_1v28: item ss_n40C_1v28/plain passes, so the reference row on line 4 is no longer true\n"

test leftout-run-1.3 {a garbled left-out list is printed and returns 1} -body {
    run_check left_out_bad_gate report.json pending driftaudit.toml
} -result 1 -match glob -output "left-out check: *left_out_bad_gate:3: gate 'kit'*"

test leftout-run-1.4 {a failing cell whose row and pending row were dropped returns 1} -body {
    run_check left_out_dropped report.json pending_dropped driftaudit.toml
} -result 1 -output "left-out check: $iso0n fails in the drift run, but no left_out row names it or its corner: delay/A-X/fall/between, energy/X, slew/A-X/fall\n"

# A list at the one corner tt_025C_1v80, whose inputiso1p_1 fails the drift run by 25.6 %
proc run_one_corner {list} {
    ::driftaudit::leftout::run [list check -report [case report_one_corner.json] -corners tt_025C_1v80 \
        -left-out [case left_out_$list] -pending [case pending_$list] -toml [case toml_one_corner]]
}

test leftout-run-2.1 {a list of one centre row counts no row true and leaves the row to the centres check} -body {
    run_one_corner centre
} -result 0 -output "left-out check: 0 rows true, 1 row left to the centres check, 1 corner consistent\n"

test leftout-run-2.2 {a list of one judged row counts it true} -body {
    run_one_corner judged
} -result 0 -output "left-out check: 1 row true, 1 corner consistent\n"

test leftout-run-2.3 {a judged row and a centre row are counted apart} -body {
    run_one_corner both
} -result 0 -output "left-out check: 1 row true, 1 row left to the centres check, 1 corner consistent\n"

test leftout-run-full {-corners full covers every corner, so a row of any corner is judged} -body {
    ::driftaudit::leftout::run [list check -report [case report_one_corner.json] -corners full \
        -left-out [case left_out_outside] -pending "" -toml ""]
} -result 1 -match glob -output "*left-out check: ss_n40C_1v35: the report has no item ss_n40C_1v35/plain for the reference row on line 3*"

# PENDING ROWS BY CONFIGURATION
test leftout-name-configurations {sign-off's name of each configuration, from its name key or its file name} -body {
    lmap config {driftaudit driftaudit-full drift drift-full} {
        ::driftaudit::leftout::config_name [file join $root signoff $config.toml]
    }
} -result {driftaudit driftaudit-full drift drift-full}

test leftout-pending-other-name {the rows of another configuration neither stand for a row nor need one} -body {
    set rows [lmap row [base_rows] {expr {[dict get $row part] eq "ss_n40C_1v28" ? $row : [continue]}}]
    list [::driftaudit::leftout::pending_problems $rows [case pending_full] driftaudit] \
        [::driftaudit::leftout::pending_problems $rows [case pending_full] driftaudit-full]
} -result [list [list "ss_n40C_1v28 is left out on line 4, but [case pending_full] has no row driftaudit:liberty:ss_n40C_1v28/present"] {}]

test leftout-pending-full-extra {a row of the full configuration without its left-out row fails} -body {
    ::driftaudit::leftout::pending_problems {} [case pending_full] driftaudit-full
} -result [list "ss_n40C_1v28: [case pending_full] line 3 pends driftaudit-full:liberty:ss_n40C_1v28/present, but the left-out list has no row for it"]

test leftout-run-outside {rows of corners outside the run are counted apart} -body {
    ::driftaudit::leftout::run [list check -report [case report_one_corner.json] -corners tt_025C_1v80 \
        -left-out [case left_out_outside] -pending [case pending_judged] -toml [case toml_one_corner]]
} -result 0 -output "left-out check: 1 row true, 1 row of corners outside this run left to the run that covers them, 1 corner consistent\n"

test leftout-run-1.5 {an unknown subcommand returns 2} -body {
    ::driftaudit::leftout::run {list}
} -result 2 -errorOutput "usage: driftaudit leftout check ?options?\n"

tcltest::cleanupTests
