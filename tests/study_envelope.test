package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

test study-envelope-places {the last nonzero decimal place, whatever the notation} -body {
    lmap text {1.5053220000 1505322e-6 1.505322E+00 1.5000000000 2 1500 0.0000000000} {
        ::driftaudit::study::Places $text
    }
} -result {6 6 6 1 0 -2 {}}

test study-envelope-places-garbled {a value that is not a number is refused} -body {
    ::driftaudit::study::Places 1.50532.2
} -returnCodes error -result {'1.50532.2' is not a number}

test study-envelope-resolution {the finest place over every max_transition and default_max_transition of the file, a cell never chosen included} -body {
    list [::driftaudit::study::resolution [file join $envelope ours.lib]] \
        [::driftaudit::study::resolution [file join $envelope finer_unchosen.lib]]
} -result {6 7}

test study-envelope-resolution-unchosen {a finer limit on a cell that is not chosen sets the resolution of the section} -body {
    # At 1e-7 the threshold of X is 1.5053221, so 1.5053224 and 1.5053229 count beside
    # 1.5053231, 1.7 and 1.58: 5 of the 36 shipped points, against 3 at 1e-6.
    set context [case_context tt_025C_1v80 finer_unchosen.lib kit.lib]
    set section [::driftaudit::study::envelope $context]
    list [dict keys [dict get $context libraries tt_025C_1v80 ours cells]] \
        [line_of $section "The printed resolution*"] [row_of $section envelope_share case_buffer]
} -result [list {case_buffer case_inverter} \
    [list "The printed resolution came out as 1e-7 ns in [file join $envelope finer_unchosen.lib]; 1e-6 ns in [file join $envelope kit.lib]."] \
    {figure envelope_share corner tt_025C_1v80 cell case_buffer value 13.89 unit % kit 0.00 note {5 of 36 shipped points; kit 0 of 36 at tt_025C_1v80}}]

test study-envelope-resolution-cells {a run of clkbufkapwr_2 alone, whose own limits go no finer than 1e-5 ns, prints the resolution and share of the seven-cell run} -body {
    set path [::driftaudit::corners::libfile tt_025C_1v80]
    set single sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    set found {}
    foreach cells [list [::driftaudit::cells::names] [list $single]] {
        set kit [::driftaudit::liberty::read $path $cells]
        set context [dict create corners tt_025C_1v80 cells $cells leftout {} \
            libraries [dict create tt_025C_1v80 [dict create ours $kit kit $kit]]]
        set section [::driftaudit::study::envelope $context]
        lappend found [list [line_of $section "The printed resolution*"] [row_of $section envelope_share $single]]
    }
    set own [list [::driftaudit::study::Places [::driftaudit::liberty::attr [dict get $kit header] default_max_transition]]]
    foreach pin [::driftaudit::liberty::groups [dict get $kit cells $single] pin] {
        lappend own [::driftaudit::study::Places [::driftaudit::liberty::attr $pin max_transition]]
    }
    list [::tcl::mathfunc::max {*}$own] [expr {[lindex $found 0] eq [lindex $found 1]}] [lindex $found 1 0]
} -result {5 1 {{The printed resolution came out as 1e-6 ns in every file read.}}}

test study-envelope-resolution-whole {a file whose limits carry no nonzero decimal digit fails} -body {
    ::driftaudit::study::resolution [file join $envelope whole_limits.lib]
} -returnCodes error -result "[file join $envelope whole_limits.lib]: no max_transition or default_max_transition has a nonzero digit after the decimal point, so the printed resolution cannot be told"

test study-envelope-resolution-garbled {a garbled max_transition fails with its file and line} -body {
    ::driftaudit::study::resolution [file join $envelope ours_bad_limit.lib]
} -returnCodes error -result "[file join $envelope ours_bad_limit.lib]:21: max_transition is '1.50532.20000', not a number"

test study-envelope-resolution-unchosen-garbled {a garbled max_transition on a cell that is not chosen fails the section with its file and line} -body {
    set path [file join $scratch garbled_unchosen.lib]
    fileutil::writeFile $path [string map {{max_transition : 1.5053221000} {max_transition : 1.50532.21000}} \
        [fileutil::cat [file join $envelope finer_unchosen.lib]]]
    set context [case_context tt_025C_1v80 ours.lib kit.lib]
    dict set context libraries tt_025C_1v80 ours [::driftaudit::liberty::read $path $pair]
    ::driftaudit::study::envelope $context
} -returnCodes error -result "[file join $scratch garbled_unchosen.lib]:138: max_transition is '1.50532.21000', not a number"

test study-envelope-resolution-unread {a missing file fails, naming it} -body {
    ::driftaudit::study::resolution [file join $scratch nokit.lib]
} -returnCodes error -match glob -result "cannot read [file join $scratch nokit.lib] for its printed resolution: *"

test study-envelope-resolution-attribute {a max_transition that is not an attribute of its own line fails with its file and line} -body {
    set path [file join $scratch one_line.lib]
    fileutil::writeFile $path "library (x) \{\n    default_max_transition : 1.25;\n    pin (A) \{ max_transition : 1.5; \}\n\}\n"
    ::driftaudit::study::resolution $path
} -returnCodes error -result "[file join $scratch one_line.lib]:3: cannot read 'pin (A) { max_transition : 1.5; }' as a max_transition attribute"

test study-envelope-threshold {at the limit, within the resolution and one step above are not counted, just past is} -body {
    set table {index_1 {0.1} index_2 {0.01 0.02 0.03 0.04 0.05} values {{1.505322 1.5053224 1.505323 1.5053231 1.5053219}}}
    ::driftaudit::study::count_over $table $table [::driftaudit::study::Threshold 1.5053220000 6]
} -result {1 5 0 0}

test study-envelope-hand {one refined table against a count worked out in the test} -body {
    # Shipped points (slews 0.01 0.05 1.5, loads 0.001 0.01 0.2): 1.505322 at the limit and
    # 1.5053224 within the resolution are not counted, 1.5053231 and 1.7 are: 2 of 9.
    # Refined points (the slew 0.8 row and the load 0.1 column): 1.51, 1.62 and 1.52: 3 of 7.
    set ours [case_lib ours.lib]
    set kit [case_lib kit.lib]
    set arc [lindex [::driftaudit::study::Arcs $ours case_buffer] 0]
    ::driftaudit::study::count_over [::driftaudit::study::Table $ours case_buffer $arc rise_transition] \
        [::driftaudit::study::Shipped $kit case_buffer $arc rise_transition] \
        [::driftaudit::study::Threshold 1.505322 6]
} -result {2 9 3 7}

test study-envelope-cells {cell counts over every arc and kind, a pin without max_transition held to the default} -body {
    set ours [case_lib ours.lib]
    set kit [case_lib kit.lib]
    lmap cell $pair {::driftaudit::study::envelope_cell $ours $kit $cell 6}
} -result {{X {3 36 3 7}} {Y {1 18 0 0}}}

test study-envelope-section {section rows give our share, the kit's beside it and the refined points apart} -body {
    set section [::driftaudit::study::envelope [case_context tt_025C_1v80 ours.lib kit.lib]]
    list [row_of $section envelope_share case_buffer] [row_of $section envelope_share_refined case_buffer] \
        [row_of $section envelope_share case_inverter] \
        [line_of $section "| tt_025C_1v80 |*"] [line_of $section "The printed resolution*"]
} -result [list \
    {figure envelope_share corner tt_025C_1v80 cell case_buffer value 8.33 unit % kit 0.00 note {3 of 36 shipped points; kit 0 of 36 at tt_025C_1v80}} \
    {figure envelope_share_refined corner tt_025C_1v80 cell case_buffer value 42.86 unit % note {3 of 7 refined points}} \
    {figure envelope_share corner tt_025C_1v80 cell case_inverter value 5.56 unit % kit 0.00 note {1 of 18 shipped points; kit 0 of 18 at tt_025C_1v80}} \
    {{| tt_025C_1v80 | case_buffer | 3 of 36 (8.3 %) | 3 of 7 (42.9 %) | 0 of 36 (0.0 %) |  |} {| tt_025C_1v80 | case_inverter | 1 of 18 (5.6 %) | none | 0 of 18 (0.0 %) |  |}} \
    {{The printed resolution came out as 1e-6 ns in every file read.}}]

test study-envelope-own-corner {an own corner shows its anchor's kit share and says so} -body {
    set section [::driftaudit::study::envelope [case_context tt_025C_1v80_lv1v20 ours.lib kit.lib]]
    list [dict get [row_of $section envelope_share case_buffer] note] [line_of $section "| tt_025C_1v80_lv1v20 | case_buffer *"]
} -result {{3 of 36 shipped points; kit 0 of 36 at tt_025C_1v80} {{| tt_025C_1v80_lv1v20 | case_buffer | 3 of 36 (8.3 %) | 3 of 7 (42.9 %) | 0 of 36 (0.0 %), anchor tt_025C_1v80 |  |}}}

test study-envelope-marks {a left-out part and a corner above 125 C are marked} -body {
    set rows [list [dict create part case_buffer/ss_150C_1v60_lv1v20 gate arcs error_pct 6.1 run test line 2]]
    set section [::driftaudit::study::envelope [case_context ss_150C_1v60_lv1v20 ours.lib kit.lib $rows]]
    list [line_of $section "| ss_150C_1v60_lv1v20 |*"] [lindex [dict get $section lines] end] \
        [dict get [row_of $section envelope_share case_buffer] note]
} -result {{{| ss_150C_1v60_lv1v20 | case_buffer | 3 of 36 (8.3 %) | 3 of 7 (42.9 %) | 0 of 36 (0.0 %), anchor ss_100C_1v60 | left out, model extrapolation |} {| ss_150C_1v60_lv1v20 | case_inverter | 1 of 18 (5.6 %) | none | 0 of 18 (0.0 %), anchor ss_100C_1v60 | model extrapolation |}} {ss_150C_1v60_lv1v20 lies above 125 C, so its figures are a model extrapolation.} {3 of 36 shipped points; kit 0 of 36 at ss_100C_1v60; left out; model extrapolation}}

test study-envelope-kit-shipped {the kit's share at tt_025C_1v80 is 0 for all seven cells} -body {
    set cells [::driftaudit::cells::names]
    set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] $cells]
    set places [::driftaudit::study::resolution [dict get $kit path]]
    set result [list $places]
    foreach cell $cells {
        lassign [::driftaudit::study::Sum [::driftaudit::study::envelope_cell $kit $kit $cell $places]] over total
        lappend result [expr {$over == 0 && $total > 0}]
    }
    set result
} -result {6 1 1 1 1 1 1 1}

test study-envelope-finding {the load where the worst transition reaches max_transition at default_max_transition} -body {
    # At slew 1.2 the A-X rise_transition reads 0.8901846 at 0.01 pF and 1.5157143 at 0.1 pF.
    set fraction [expr {0.4 / 0.7}]
    set low [expr {0.07 + $fraction * (1.5053231 - 0.07)}]
    set high [expr {1.51 + $fraction * (1.52 - 1.51)}]
    set load [expr {0.01 + (1.505322 - $low) / ($high - $low) * 0.09}]
    set finding [::driftaudit::study::envelope_finding [case_lib ours.lib] [case_lib kit.lib] case_buffer X {3 36 3 7} tt_025C_1v80]
    list [format %.4f $load] $finding
} -result {0.0985 {source {study tt_025C_1v80} cell case_buffer pin X attribute max_transition found {3 of 36 shipped transition points above max_transition 1.505322 ns; the worst transition reaches it at 0.0985 pF with input slew 1.2 ns} implied {max_capacitance 0.2000 pF shipped, 0.1500 pF written} fix {hold the load on X to 0.0985 pF wherever its input slew can reach 1.2 ns, below the written max_capacitance 0.1500 pF}}}

test study-envelope-finding-order {the finding does not depend on which arc comes first} -body {
    set path [variant swapped.lib {{related_pin : "A"} {related_pin : "SLEEP"} {related_pin : "SLEEP"} {related_pin : "A"}}]
    set ours [::driftaudit::liberty::read $path $pair]
    set first [::driftaudit::study::envelope_finding [case_lib ours.lib] [case_lib kit.lib] case_buffer X {3 36 3 7} tt_025C_1v80]
    set second [::driftaudit::study::envelope_finding $ours [case_lib kit.lib] case_buffer X {3 36 3 7} tt_025C_1v80]
    list [expr {$first eq $second}] [dict get $second fix]
} -result {1 {hold the load on X to 0.0985 pF wherever its input slew can reach 1.2 ns, below the written max_capacitance 0.1500 pF}}

test study-envelope-finding-none {no finding where the shipped and the written max_capacitance already keep the points out} -body {
    # Y of case_inverter reaches max_transition past its written 0.05 pF; with the shipped
    # limit at 0.05 pF too, both libraries forbid every point above the envelope.
    set path [file join $scratch kit_equal.lib]
    fileutil::writeFile $path [string map {{max_capacitance : 0.0600000000} {max_capacitance : 0.0500000000}} \
        [fileutil::cat [file join $envelope kit.lib]]]
    set kit [::driftaudit::liberty::read $path $pair]
    list [::driftaudit::study::envelope_finding [case_lib ours.lib] $kit case_inverter Y {2 36 0 0} tt_025C_1v80] \
        [dict get [::driftaudit::study::envelope_finding [case_lib ours.lib] [case_lib kit.lib] case_inverter Y {2 36 0 0} tt_025C_1v80] pin]
} -result {{} Y}

test study-envelope-finding-section {findings only where our shipped share is above 0, with the written value} -body {
    set section [::driftaudit::study::envelope [case_context tt_025C_1v80 ours.lib kit.lib]]
    lmap finding [dict get $section findings] {list [dict get $finding cell] [dict get $finding pin] [dict get $finding fix]}
} -result {{case_buffer X {hold the load on X to 0.0985 pF wherever its input slew can reach 1.2 ns, below the written max_capacitance 0.1500 pF}} {case_inverter Y {constrain the load on Y to the written max_capacitance 0.0500 pF, not the shipped 0.0600 pF, because the points above max_transition lie at larger loads or input slews}}}

test study-envelope-missing-table {a timing group without its fall_transition fails} -body {
    ::driftaudit::study::envelope [case_context tt_025C_1v80 ours_no_fall.lib kit.lib]
} -returnCodes error -result "[file join $envelope ours_no_fall.lib]:55: timing group SLEEP to X of case_buffer has no fall_transition"

test study-envelope-missing-kit-table {a kit timing group without the table that gives the shipped index fails} -body {
    ::driftaudit::study::envelope [case_context tt_025C_1v80 ours.lib kit_no_rise.lib]
} -returnCodes error -result "[file join $envelope kit_no_rise.lib]:22: timing group A to X of case_buffer has no rise_transition, so the shipped index points of our rise_transition cannot be told"

test study-envelope-garbled {a garbled table value fails with its file and line} -body {
    ::driftaudit::study::envelope [case_context tt_025C_1v80 ours_garbled.lib kit.lib]
} -returnCodes error -result "[file join $envelope ours_garbled.lib]:39: rise_transition (del_4_4) values has '0.07OO000000', not a number"

test study-envelope-shipped-missing {a table that lacks a shipped index point fails} -body {
    set table {index_1 {0.01 1.5} index_2 {0.001 0.2} values {{0.1 0.2} {0.3 0.4}}}
    set shipped {index_1 {0.01 0.05 1.5} index_2 {0.001 0.2} values {{0.1 0.2} {0.2 0.3} {0.3 0.4}}}
    ::driftaudit::study::count_over $table $shipped 1.0
} -returnCodes error -result {the table holds 4 of the 6 shipped index points}

test study-envelope-close-match {index points cut to ten decimals match the kit's longer print} -body {
    set shipped {index_1 {0.02305058333 1.5} index_2 {0.001453077777 0.301218} values {{1 2} {3 4}}}
    set table {index_1 {0.0230505833 0.7615253000 1.5000000000} index_2 {0.0014530778 0.3012180000} values {{1 2} {3 4} {5 6}}}
    ::driftaudit::study::count_over $table $shipped 2.5
} -result {2 4 2 2}

file delete -force $scratch
cleanupTests
