package require tcltest
namespace import ::tcltest::*
package require fileutil
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners table measure leftout report rails writer centres} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases centres]
set scratch [fileutil::maketempdir -prefix driftaudit_centres]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set part $iso1p/tt_025C_1v80

# HELPERS

proc case {name} {
    return [file join $::cases $name]
}

# A build of the planted corner tt_025C_1v80: MEASURED (a case file, or "" for none)
# as its measured.tcl and the planted library in each of FOLDERS
set builds 0
proc planted {measured {folders {lib lib-all}}} {
    set build [file join $::scratch build[incr ::builds]]
    file mkdir [file join $build tt_025C_1v80]
    if {$measured ne ""} {
        file copy [case $measured] [file join $build tt_025C_1v80 measured.tcl]
    }
    foreach folder $folders {
        file mkdir [file join $build $folder tt_025C_1v80]
        file copy [case written.lib] [file join $build $folder tt_025C_1v80 lpflow__tt_025C_1v80.lib]
    }
    return $build
}

proc check_build {build {rows {}}} {
    return [::driftaudit::centres::check tt_025C_1v80 [list $::iso1p] $build $rows]
}

# Items that are not passes, as {library part table status text}
proc problems {items} {
    set result {}
    foreach item $items {
        lassign $item folder part table status count over text
        if {$status ne "pass"} {
            lappend result [list $folder $part $table $status $text]
        }
    }
    return $result
}

proc statuses {items} {
    return [lmap item $items {lindex $item 3}]
}

proc centre_rows {{error_pct ""}} {
    set rows [::driftaudit::leftout::read [case left_out]]
    if {$error_pct ne ""} {
        lset rows 0 [dict replace [lindex $rows 0] error_pct $error_pct]
    }
    return $rows
}

# COMPARISON
# At slew 0.3 and load 0.02 the table below gives 0.025 ns, where the 2 ps floor governs.
# At slew 0.9 and load 0.05, in the last interval of both axes of the planted cell_rise
# table (corners 0.125, 0.190, 0.200 and 0.280), it gives 0.19875 ns, where 5 % governs:
# the bound is met at 0.19875 / 0.95 = 0.2092105 and 0.19875 / 1.05 = 0.1892857.
set small {index_1 {0.1 0.5} index_2 {0.01 0.03} values {{0.010 0.020} {0.030 0.040}}}
set rise {index_1 {0.1 0.5 1.3} index_2 {0.01 0.03 0.07} values {{0.050 0.080 0.140} {0.090 0.125 0.190} {0.160 0.200 0.280}}}

test centres-compare-percent-inside {centres just inside 5 % above and below pass} -body {
    ::driftaudit::centres::compare $rise {{0.9 0.05 0.20920 0} {0.9 0.05 0.18929 0}} 2
} -result {2 0 {}}

test centres-compare-percent-past {a centre just past 5 % above fails, with its place, values and error} -body {
    lassign [::driftaudit::centres::compare $rise {{0.9 0.05 0.20922 0}} 2] count over worst
    list $count $over [lrange $worst 1 4] [format %.4f [lindex $worst 5]] [expr {[lindex $worst 0] > 1.0}]
} -result {1 1 {0.9 0.05 0.20922 0.19875} 5.0043 1}

test centres-compare-percent-past-low {a centre just past 5 % below fails} -body {
    lindex [::driftaudit::centres::compare $rise {{0.9 0.05 0.18928 0}} 2] 1
} -result 1

test centres-compare-floor-inside {centres 1.9 ps off under the 2 ps floor pass} -body {
    ::driftaudit::centres::compare $small {{0.3 0.02 0 0.0269} {0.3 0.02 0 0.0231}} 3
} -result {2 0 {}}

test centres-compare-floor-past {centres 2.1 ps off under the 2 ps floor fail} -body {
    lrange [::driftaudit::centres::compare $small {{0.3 0.02 0 0.0271} {0.3 0.02 0 0.0229}} 3] 0 1
} -result {2 2}

# 0.0271 is 2.1 ps (1.05 bounds) off, 0.022 is 3 ps (1.5 bounds) off
test centres-compare-worst {of two failing centres the worst is named} -body {
    lindex [::driftaudit::centres::compare $small {{0.3 0.02 0 0.0271} {0.3 0.02 0 0.022}} 3] 2 3
} -result 0.022

test centres-compare-worst-reversed {the same worst with the centres reversed} -body {
    lindex [::driftaudit::centres::compare $small {{0.3 0.02 0 0.022} {0.3 0.02 0 0.0271}} 3] 2 3
} -result 0.022

test centres-compare-both-axes {the table is read with slew on index_1 and load on index_2} -body {
    list [::driftaudit::centres::compare $rise {{0.9 0.05 0.19875 0}} 2] \
        [lindex [::driftaudit::centres::compare $rise {{0.05 0.9 0.19875 0}} 2] 1]
} -result {{1 0 {}} 1}

test centres-compare-garbled-table {a written table with a value that is not a number fails} -body {
    ::driftaudit::centres::compare {index_1 {0.1 0.5} index_2 {0.01 0.03} values {{0.010 x} {0.030 0.040}}} {{0.3 0.02 0.02 0.02}} 2
} -returnCodes error -result {row 0 value is not a number: "x"}

# A point simulated at 0 ns has no percentage, so the 2 ps floor alone judges it.
proc flat_table {value} {
    return [list index_1 {0.1 0.5} index_2 {0.01 0.03} values [list [list $value $value] [list $value $value]]]
}

test centres-compare-zero-past {a centre simulated at 0 ns with 2.1 ps in the table fails without a percentage} -body {
    lassign [::driftaudit::centres::compare [flat_table 0.0021] {{0.3 0.02 0 0}} 2] count over worst
    list $count $over [lrange $worst 1 3] [format %.4f [lindex $worst 4]] [lindex $worst 5]
} -result {1 1 {0.3 0.02 0} 0.0021 {}}

test centres-compare-zero-past-low {a centre simulated at 0 ns with -2.1 ps in the table fails} -body {
    lindex [::driftaudit::centres::compare [flat_table -0.0021] {{0.3 0.02 0 0}} 2] 1
} -result 1

test centres-compare-zero-inside {a centre simulated at 0 ns with 1.9 ps either way in the table passes} -body {
    list [::driftaudit::centres::compare [flat_table 0.0019] {{0.3 0.02 0 0}} 2] \
        [::driftaudit::centres::compare [flat_table -0.0019] {{0.3 0.02 0 0}} 2]
} -result {{1 0 {}} {1 0 {}}}

test centres-describe-zero {the worst centre simulated at 0 ns is given in ps} -body {
    set found [lindex [::driftaudit::centres::compare [flat_table 0.0021] {{0.3 0.02 0 0}} 2] 2]
    ::driftaudit::centres::describe 1 1 $found {} 1
} -result {1 of 1 centres over the bound, the worst at slew 0.3 ns and load 0.02 pF: 0.000000 ns simulated, 0.002100 ns in the table, 2.10 ps off (bound 0.002000 ns)}

test centres-row-zero {a centre row whose worst centre is simulated at 0 ns fails, saying why} -body {
    set found [lindex [::driftaudit::centres::compare [flat_table 0.0021] {{0.3 0.02 0 0}} 2] 2]
    set worst [dict create $part [linsert $found end {A to X rise delay}]]
    ::driftaudit::centres::row_items [centre_rows] tt_025C_1v80 [list $part] $worst
} -result [list [list signoff/left_out $part "" fail 0 0 {the centre row on line 2 gives 11.06 %, but the worst centre is simulated at 0 ns and lies 2.10 ps from the table, which no percentage can give (A to X rise delay at slew 0.3 ns and load 0.02 pF)}]]

# CELL CENTRES
# The planted cell_rise table has four cell centres. A stored point lies on one within a
# millionth of the smallest step of each axis: 0.4e-6 ns of slew and 0.02e-6 pF of load.
set four {{0.3 0.02 0.1 0.1} {0.3 0.05 0.1 0.1} {0.9 0.02 0.1 0.1} {0.9 0.05 0.1 0.1}}

proc moved {slew load} {
    return [lreplace $::four 1 1 [list $slew $load 0.1 0.1]]
}

test centres-missing-none {four stored centres leave none missing} -body {
    ::driftaudit::centres::missing $rise $four
} -result {}

test centres-missing-all {no stored centre leaves all four missing} -body {
    ::driftaudit::centres::missing $rise {}
} -result {{0.3 0.02} {0.3 0.05} {0.9 0.02} {0.9 0.05}}

test centres-missing-two {two stored centres leave the other two missing, whatever their order} -body {
    list [::driftaudit::centres::missing $rise [lrange $four 0 1]] \
        [::driftaudit::centres::missing $rise [lreverse [lrange $four 2 3]]]
} -result {{{0.9 0.02} {0.9 0.05}} {{0.3 0.02} {0.3 0.05}}}

test centres-missing-index-line {a stored point on an index line is no cell centre} -body {
    ::driftaudit::centres::missing $rise [lreplace $four 1 1 {0.5 0.05 0.1 0.1}]
} -result {{0.3 0.05}}

test centres-missing-off-grid {a stored point neither on an index line nor at a midpoint is no cell centre} -body {
    ::driftaudit::centres::missing $rise [lreplace $four 1 1 {0.31 0.05 0.1 0.1}]
} -result {{0.3 0.05}}

test centres-missing-slew-inside {a stored slew 0.39e-6 ns either side of the centre matches} -body {
    list [::driftaudit::centres::missing $rise [moved 0.30000039 0.05]] \
        [::driftaudit::centres::missing $rise [moved 0.29999961 0.05]]
} -result {{} {}}

test centres-missing-slew-past {a stored slew 0.41e-6 ns either side of the centre does not match} -body {
    list [::driftaudit::centres::missing $rise [moved 0.30000041 0.05]] \
        [::driftaudit::centres::missing $rise [moved 0.29999959 0.05]]
} -result {{{0.3 0.05}} {{0.3 0.05}}}

test centres-missing-load-inside {a stored load 0.019e-6 pF either side of the centre matches} -body {
    list [::driftaudit::centres::missing $rise [moved 0.3 0.050000019]] \
        [::driftaudit::centres::missing $rise [moved 0.3 0.049999981]]
} -result {{} {}}

test centres-missing-load-past {a stored load 0.021e-6 pF either side of the centre does not match} -body {
    list [::driftaudit::centres::missing $rise [moved 0.3 0.050000021]] \
        [::driftaudit::centres::missing $rise [moved 0.3 0.049999979]]
} -result {{{0.3 0.05}} {{0.3 0.05}}}

test centres-describe-missing {a table with missing centres names each} -body {
    ::driftaudit::centres::describe 2 0 {} {{0.9 0.02} {0.9 0.05}} 4
} -result {2 centres within the bound, but 2 of 4 cell centres have no simulated point: slew 0.9 ns and load 0.02 pF, slew 0.9 ns and load 0.05 pF}

# WRITTEN LIBRARIES
test centres-check-pass {every written table within the bound at its centres passes} -body {
    set items [check_build [planted measured_ok.tcl]]
    list [llength $items] [lsort -unique [statuses $items]] [lsort -unique [lmap item $items {lindex $item 4}]] \
        [lindex $items 0 2] [lindex $items 0 6]
} -result {8 pass 4 {A to X rise delay} {4 centres within the bound}}

test centres-check-partial {tables with two of their four cell centres stored fail in lib and lib-all, naming the other two} -body {
    set items [check_build [planted measured_partial.tcl]]
    list [llength $items] [lsort -unique [statuses $items]] [lindex $items 0 6] [lindex $items end 0]
} -result {8 fail {2 centres within the bound, but 2 of 4 cell centres have no simulated point: slew 0.3 ns and load 0.05 pF, slew 0.9 ns and load 0.02 pF} lib-all}

test centres-check-partial-left-out {a table over the bound with centres missing fails even where a centre row leaves its cell out} -body {
    set items [check_build [planted measured_over_partial.tcl lib-all] [centre_rows]]
    list [statuses $items] [lindex $items 0 6]
} -result {{fail fail fail fail pass} {1 of 2 centres over the bound, the worst at slew 0.9 ns and load 0.05 pF: 0.220000 ns simulated, 0.198750 ns in the table, 9.66 % off (bound 0.011000 ns), but 2 of 4 cell centres have no simulated point: slew 0.3 ns and load 0.05 pF, slew 0.9 ns and load 0.02 pF}}

test centres-check-over {a written table over the bound fails in lib and in lib-all without a row} -body {
    problems [check_build [planted measured_over.tcl]]
} -result [list \
    [list lib $part {A to X rise delay} fail {1 of 4 centres over the bound, the worst at slew 0.9 ns and load 0.05 pF: 0.220000 ns simulated, 0.198750 ns in the table, 9.66 % off (bound 0.011000 ns)}] \
    [list lib $part {A to X fall slew} fail {1 of 4 centres over the bound, the worst at slew 0.3 ns and load 0.02 pF: 0.052000 ns simulated, 0.046250 ns in the table, 11.06 % off (bound 0.002600 ns)}] \
    [list lib-all $part {A to X rise delay} fail {1 of 4 centres over the bound, the worst at slew 0.9 ns and load 0.05 pF: 0.220000 ns simulated, 0.198750 ns in the table, 9.66 % off (bound 0.011000 ns)}] \
    [list lib-all $part {A to X fall slew} fail {1 of 4 centres over the bound, the worst at slew 0.3 ns and load 0.02 pF: 0.052000 ns simulated, 0.046250 ns in the table, 11.06 % off (bound 0.002600 ns)}]]

test centres-check-row-holds {a cell left out by a centre row that still holds passes, its tables counted as left out} -body {
    set items [check_build [planted measured_over.tcl lib-all] [centre_rows]]
    list [statuses $items] [lindex [problems $items] end]
} -result {{out pass pass out pass} {lib-all sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80 {A to X fall slew} out {1 of 4 centres over the bound, the worst at slew 0.3 ns and load 0.02 pF: 0.052000 ns simulated, 0.046250 ns in the table, 11.06 % off (bound 0.002600 ns)}}}

test centres-check-row-text {the row's item names the worst centre of the part} -body {
    lindex [check_build [planted measured_over.tcl lib-all] [centre_rows]] end
} -result [list signoff/left_out $part "" pass 0 0 {the centre row on line 2 holds: the worst centre is 11.06 % off (A to X fall slew at slew 0.3 ns and load 0.02 pF)}]

# The worst centre is 11.0577 % off.
test centres-check-row-inside {a row 0.49 points off the worst centre holds} -body {
    lindex [check_build [planted measured_over.tcl lib-all] [centre_rows 11.55]] end 3
} -result pass

test centres-check-row-past {a row 0.51 points off the worst centre fails} -body {
    lindex [problems [check_build [planted measured_over.tcl lib-all] [centre_rows 11.57]]] end
} -result [list signoff/left_out $part "" fail {the centre row on line 2 gives 11.57 %, but the worst centre is 11.06 % off (A to X fall slew at slew 0.3 ns and load 0.02 pF)}]

test centres-check-row-past-low {a row 0.51 points below the worst centre fails} -body {
    lindex [check_build [planted measured_over.tcl lib-all] [centre_rows 10.54]] end 3
} -result fail

test centres-check-row-untrue {a centre row whose cell is now within the bound fails} -body {
    problems [check_build [planted measured_ok.tcl lib-all] [centre_rows]]
} -result [list [list signoff/left_out $part "" fail {the centre row on line 2 is no longer true: no simulated centre of sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80 is over the bound}]]

test centres-check-row-other-corner {a centre row at a corner not checked is listed as not checked} -body {
    problems [check_build [planted measured_ok.tcl] [::driftaudit::leftout::read [case left_out_other_corner]]]
} -result {{signoff/left_out sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60 {} unchecked {the centre row on line 2 is not checked, because its corner is not among those checked}}}

test centres-check-left-out-written {a cell that a row leaves out but build/lib still holds is checked there and fails} -body {
    lsort -unique [lmap item [problems [check_build [planted measured_over.tcl] [centre_rows]]] {lrange $item 0 1}]
} -result [list [list lib $part] [list lib-all $part]]

# MISSING AND GARBLED INPUT
test centres-check-no-measured {a corner without measured.tcl fails} -body {
    set build [planted ""]
    string map [list $build BUILD] [problems [check_build $build]]
} -result {{{} tt_025C_1v80 {} fail {no measurements in BUILD/tt_025C_1v80/measured.tcl; run characterise first}} {{} {} {} fail {no written table has a simulated centre, so nothing was checked}}}

test centres-check-no-centres {measurements without stored centres fail naming the arc} -body {
    set build [planted measured_no_centres.tcl]
    lindex [string map [list $build BUILD] [problems [check_build $build]]] 0
} -result {lib tt_025C_1v80 {} fail {BUILD/tt_025C_1v80/measured.tcl: sky130_fd_sc_hd__lpflow_inputiso1p_1 A to X rise holds no simulated centres, so it was measured before they were kept; characterise again}}

test centres-check-garbled {a stored centre that is not four numbers fails naming it} -body {
    set build [planted measured_garbled.tcl]
    lindex [string map [list $build BUILD] [problems [check_build $build]]] 0
} -result {lib tt_025C_1v80 {} fail {BUILD/tt_025C_1v80/measured.tcl: sky130_fd_sc_hd__lpflow_inputiso1p_1 A to X rise centre 1 "0.9 0.05 0.2O40 0.1480" is not a slew, a load, a delay and a transition}}

test centres-check-not-a-dict {a measured.tcl that is not a dict fails} -body {
    set build [planted measured_ok.tcl]
    set channel [open [file join $build tt_025C_1v80 measured.tcl] w]
    puts $channel "status ok arcs"
    close $channel
    lindex [string map [list $build BUILD] [problems [check_build $build]]] 0
} -result {{} tt_025C_1v80 {} fail {measurements in BUILD/tt_025C_1v80/measured.tcl do not read as a dict of cells}}

test centres-check-nothing {written tables without any centre fail the check, each naming its centres} -body {
    set items [check_build [planted measured_empty.tcl]]
    list [lsort -unique [lrange [statuses $items] 0 end-1]] [lindex $items 0 6] [lindex [problems $items] end]
} -result {fail {0 centres within the bound, but 4 of 4 cell centres have no simulated point: slew 0.3 ns and load 0.02 pF, slew 0.3 ns and load 0.05 pF, slew 0.9 ns and load 0.02 pF, slew 0.9 ns and load 0.05 pF} {{} {} {} fail {no written table has a simulated centre, so nothing was checked}}}

test centres-check-no-library {a corner without its written library fails} -body {
    set build [planted measured_ok.tcl lib-all]
    string map [list $build BUILD] [problems [check_build $build]]
} -result {{lib tt_025C_1v80 {} fail {no written library BUILD/lib/tt_025C_1v80/lpflow__tt_025C_1v80.lib}}}

test centres-check-cell-missing {a cell missing from a written library fails} -body {
    set build [planted measured_ok.tcl]
    set items [::driftaudit::centres::check tt_025C_1v80 [list $iso1p sky130_fd_sc_hd__lpflow_inputiso0n_1] $build {}]
    lmap item [problems $items] {lrange $item 0 1}
} -result {{lib sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80} {lib-all sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80}}

# COMMAND
proc run_check {build leftout} {
    set options [dict create corners tt_025C_1v80 cells [list $::iso1p] build $build leftout $leftout]
    set status [::driftaudit::centres::run $options]
    set channel [open [file join $build report centres.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list $status [llength $lines] [lindex $lines 0]]
}

test centres-run-pass {a passing check returns 0 and writes a CSV line per item} -body {
    set build [planted measured_ok.tcl]
    list [run_check $build [case left_out_other_corner]]
} -output "centres check unchecked: signoff/left_out sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60: the centre row on line 2 is not checked, because its corner is not among those checked\ncentres check: 8 passed, 0 failed, 0 tables over the bound in parts left out, 1 rows not checked\n" \
    -result {{0 10 library,part,table,status,centres,over,text}}

test centres-run-fail {a failing check returns 1 and replaces an older CSV} -body {
    set build [planted measured_over.tcl]
    file mkdir [file join $build report]
    set channel [open [file join $build report centres.csv] w]
    puts $channel "stale"
    close $channel
    set result [lrange [run_check $build [case left_out_other_corner]] 0 1]
    set channel [open [file join $build report centres.csv] r]
    lappend result [string first stale [read $channel]]
    close $channel
    set result
} -match regexp -output {\ncentres check: 4 passed, 4 failed, 0 tables over the bound in parts left out, 1 rows not checked\n$} -result {^1 10 -1$}

test centres-run-no-list {an unreadable left-out list fails the check} -body {
    set build [planted measured_ok.tcl]
    list [run_check $build [case no_such_left_out]]
} -output "centres check fail: left-out list [case no_such_left_out] cannot be read\ncentres check: 0 passed, 1 failed, 0 tables over the bound in parts left out, 0 rows not checked\n" \
    -result {{1 2 library,part,table,status,centres,over,text}}

# LEFT-OUT LIST
test centres-leftout-read {a centre row is read and leaves its cell out at its corner only} -body {
    set rows [::driftaudit::leftout::read [case left_out]]
    list [dict get [lindex $rows 0] gate] [::driftaudit::leftout::cells $rows tt_025C_1v80] \
        [::driftaudit::leftout::cells $rows ss_100C_1v60] [::driftaudit::leftout::corners $rows]
} -result {centre sky130_fd_sc_hd__lpflow_inputiso1p_1 {} {}}

test centres-leftout-bad-part {a centre row must name a cell at a corner} -body {
    ::driftaudit::leftout::read [case left_out_bad_part]
} -returnCodes error -match glob -result {*left_out_bad_part:2: part 'tt_025C_1v80' is not CELL/CORNER}

test centres-leftout-check-skips {the left-out check of the drift run leaves centre rows to this check} -body {
    ::driftaudit::leftout::check [::driftaudit::leftout::read [case left_out_other_corner]] [case report.json] tt_025C_1v80
} -result {}

file delete -force $scratch
cleanupTests
