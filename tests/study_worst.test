package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# WORST DELAY

test study-worst-shipped-order {the larger of the two largest values is picked in both orders} -body {
    set first {index_1 {0.01 0.1} index_2 {0.001 0.01} values {{0.1 0.9} {0.8 0.3}}}
    set second {index_1 {0.01 0.1} index_2 {0.001 0.01} values {{0.1 0.8} {0.9 0.3}}}
    list [::driftaudit::study::shipped_worst $first $first] [::driftaudit::study::shipped_worst $second $second]
} -result {{0.9 0.01 0.01} {0.9 0.1 0.001}}

test study-worst-shipped-refined {a refined point is never the worst on the shipped points} -body {
    set table {index_1 {0.01 0.05 0.1} index_2 {0.001 0.01} values {{0.1 0.2} {0.3 0.95} {0.4 0.5}}}
    set shipped {index_1 {0.01 0.1} index_2 {0.001 0.01} values {{0.1 0.2} {0.4 0.5}}}
    ::driftaudit::study::shipped_worst $table $shipped
} -result {0.5 0.1 0.01}

test study-worst-legal-corner {off the grid in both axes in the last interval, against a bilinear value worked out in the test} -body {
    # A-X cell_fall: slew 1.2 lies 1.15/1.45 of the way from 0.05 to 1.5, load 0.15 lies
    # 0.14/0.19 of the way from 0.01 to 0.2.
    set slew [expr {1.15 / 1.45}]
    set load [expr {0.14 / 0.19}]
    set low [expr {0.136 + $load * (0.367 - 0.136)}]
    set high [expr {0.526 + $load * (0.951 - 0.526)}]
    set hand [expr {$low + $slew * ($high - $low)}]
    set ours [case_lib ours.lib]
    set arc [lindex [::driftaudit::study::Arcs $ours case_buffer] 0]
    lassign [::driftaudit::study::legal_worst [::driftaudit::study::Table $ours case_buffer $arc cell_fall] 1.2 0.15] value at_slew at_load
    list [format %.7f $hand] [format %.7f $value] $at_slew $at_load
} -result {0.7288929 0.7288929 1.2 0.15}

test study-worst-legal-edge {a table that falls with slew is largest where the load edge crosses a slew line} -body {
    set table {index_1 {0.1 0.5 1.0} index_2 {0.01 0.1 0.2} values {{0.10 0.21 0.32} {0.15 0.36 0.57} {0.12 0.25 0.41}}}
    # The legal worst lies on the slew line 0.5 at load 0.15: 0.36 + 0.5 * (0.57 - 0.36).
    lassign [::driftaudit::study::legal_worst $table 0.8 0.15] value slew load
    list [format %.6f $value] $slew $load
} -result {0.465000 0.5 0.15}

test study-worst-legal-order {the larger of two legal candidates wins in both orders} -body {
    set first {index_1 {0.1 1.0} index_2 {0.01 0.2} values {{0.9 0.2} {0.3 0.8}}}
    set second {index_1 {0.1 1.0} index_2 {0.01 0.2} values {{0.8 0.2} {0.3 0.9}}}
    list [::driftaudit::study::legal_worst $first 1.0 0.2] [::driftaudit::study::legal_worst $second 1.0 0.2]
} -result {{0.9 0.1 0.01} {0.9 1.0 0.2}}

test study-worst-cell {the worst on the shipped points and the legal worst over arcs and edges} -body {
    ::driftaudit::study::worst_cell [case_lib ours.lib] [case_lib kit.lib] case_buffer
} -result {shipped {0.951 A-X fall 1.5 0.2} legal {0.7288929219600725 A-X fall 1.2000000000 0.1500000000 0.1500000000 1.2000000000}}

test study-worst-cell-order {with the fall value lowered the rise value is picked} -body {
    set path [variant lowered.lib {0.9510000000 0.9310000000 0.5260000000 0.2260000000 0.3670000000 0.1670000000}]
    set found [::driftaudit::study::worst_cell [::driftaudit::liberty::read $path $pair] [case_lib kit.lib] case_buffer]
    list [dict get $found shipped] [lrange [dict get $found legal] 1 end] [format %.7f [lindex [dict get $found legal] 0]]
} -result {{0.944 A-X rise 1.5 0.2} {A-X rise 1.2000000000 0.1500000000 0.1500000000 1.2000000000} 0.6599286}

test study-worst-finding-limit {the finding gives default_max_transition as the slew limit, not the slew of the worst point} -body {
    # With the slew 1.5 rows of A-X lowered, the legal worst lies on the slew line 0.8 at
    # load 0.15: 0.433 + 0.5 * (0.544 - 0.433). default_max_transition stays 1.2.
    set path [variant falling.lib {
        {0.5010000000, 0.5220000000, 0.6330000000, 0.9440000000} {0.2010000000, 0.2220000000, 0.2330000000, 0.2440000000}
        {0.5050000000, 0.5260000000, 0.9510000000} {0.2050000000, 0.2260000000, 0.2510000000}
    }]
    set found [::driftaudit::study::worst_cell [::driftaudit::liberty::read $path $pair] [case_lib kit.lib] case_buffer]
    set shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
    set legal [dict create ss_150C_1v60_lv1v20 [dict create $shifter [dict get $found legal]]]
    set finding [lindex [::driftaudit::study::worst_findings [dict create leftout {}] $legal] 0]
    list [format %.6f [expr {0.433 + 0.5 * (0.544 - 0.433)}]] [dict get $finding found] [dict get $finding implied]
} -result {0.488500 {worst legal delay 0.4885 ns (A-X rise, input slew 0.8 ns, load 0.1500 pF), a model extrapolation above 125 C} {load at most max_capacitance 0.1500 pF, input slew at most default_max_transition 1.2 ns}}

test study-worst-fixed {cell_rise at 0.1 ns and 5 fF against a bilinear value worked out in the test} -body {
    # Slew 0.1 lies 0.05/0.75 of the way from 0.05 to 0.8, load 0.005 lies 0.004/0.009 of
    # the way from 0.001 to 0.01, on the A-X cell_rise rows 0.121 0.132 and 0.301 0.322.
    set slew [expr {0.05 / 0.75}]
    set load [expr {0.004 / 0.009}]
    set low [expr {0.121 + $load * (0.132 - 0.121)}]
    set high [expr {0.301 + $load * (0.322 - 0.301)}]
    set found [::driftaudit::study::fixed_point [case_lib ours.lib] case_buffer 0.1 0.005]
    list [format %.7f [expr {$low + $slew * ($high - $low)}]] [format %.7f [lindex [dict get $found rise] 0]] \
        [lindex [dict get $found rise] 1]
} -result {0.1381852 0.1381852 A-X}

test study-worst-missing-table {a timing group without its cell_rise fails} -body {
    set path [variant no_rise.lib {{cell_rise ("del_4_4")} {cell_lift ("del_4_4")}}]
    ::driftaudit::study::worst_cell [::driftaudit::liberty::read $path $pair] [case_lib kit.lib] case_buffer
} -returnCodes error -result "[file join $scratch no_rise.lib]:22: timing group A to X of case_buffer has no cell_rise"

test study-worst-no-default {a library without default_max_transition fails} -body {
    set path [variant no_default.lib {{default_max_transition : 1.2000000000;} {}}]
    ::driftaudit::study::worst_cell [::driftaudit::liberty::read $path $pair] [case_lib kit.lib] case_buffer
} -returnCodes error -result "[file join $scratch no_default.lib]: default_max_transition is '', so the legal input slew cannot be told"

test study-worst-section {a corner without the shifters reports both comparisons as not made} -body {
    set section [::driftaudit::study::worst [case_context tt_025C_1v80 ours.lib kit.lib]]
    list [line_of $section "| tt_025C_1v80 |*"] [dict get $section failed] [dict get $section findings] \
        [row_of $section worst_legal_delay case_inverter]
} -result {{{| tt_025C_1v80 | case_buffer | 0.9510 | A-X | fall | 1.5 | 0.2000 | 0.7289 | A-X | fall | 1.2 | 0.1500 |  |} {| tt_025C_1v80 | case_inverter | 0.3730 | A-Y | rise | 1.5 | 0.2000 | 0.1818 | A-Y | rise | 1.2 | 0.0500 |  |}} {{the worst legal delay of lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80_lv1v20 is not compared, because that cell and corner are not among those characterised} {the fixed-point delay of lsbuf_lh_hl_isowell_tap_2 at ss_150C_1v60_lv1v20 is not compared, because that cell and corner are not among those characterised}} {} {figure worst_legal_delay corner tt_025C_1v80 cell case_inverter arc A-Y edge rise slew_ns 1.2000000000 load_pf 0.0500000000 value 0.181789 unit ns note {}}}

test study-worst-judge {inside the bound passes and just past it fails, on either side} -body {
    # 5 % of 0.1 ns is 5 ps; below 40 ps the 2 ps floor holds. The faster state is ignored.
    lmap table {0.1049 0.1051 0.0951 0.0949 0.0219 0.0221} simulated {0.1 0.1 0.1 0.1 0.02 0.02} {
        lindex [::driftaudit::study::judge $table [list [expr {$simulated / 2}] $simulated]] 0
    }
} -result {pass fail pass fail pass fail}

test study-worst-judge-empty {no simulated delay is an error, never a pass} -body {
    ::driftaudit::study::judge 0.1 {}
} -returnCodes error -result {no simulated delay to compare}

test study-worst-miss {a miss goes to failed with both values} -body {
    set point {legal tt_025C_1v80_lv1v20 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 A-X rise 1.5 0.2856755 2.0}
    lassign [::driftaudit::study::judged [list $point] {{1.9}}] lines rows failed
    list $failed [dict get [lindex $rows 0] value]
} -result {{{worst legal delay of lsbuf_lh_hl_isowell_tap_2 A-X rise at tt_025C_1v80_lv1v20 (slew 1.5 ns, load 0.2856755 pF): table 2.000000 ns, ngspice 1.900000 ns, off by +100.00 ps (+5.26 %), bound 5 % or 2 ps (95.00 ps)}} 1.900000}

test study-worst-ngspice {the worst legal delay of tap_2 at the crossing corner against a direct ngspice run} -body {
    set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
    set corner tt_025C_1v80_lv1v20
    set ours [::driftaudit::liberty::read [file join $root liberty lpflow__$corner.lib] [list $cell]]
    set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] [list $cell]]
    lassign [dict get [::driftaudit::study::worst_cell $ours $kit $cell] legal] value arc edge slew load
    set context [dict create build $scratch out [file join $scratch report] workers 1]
    lassign [::driftaudit::study::compare_points $context [list [list legal $corner $cell $arc $edge $slew $load $value]]] \
        lines rows failed seconds
    list [llength $lines] $failed [lindex [split [lindex $lines 0] |] end-1]
} -result {1 {} { pass }}

file delete -force $scratch
cleanupTests
