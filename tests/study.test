package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set scratch [fileutil::maketempdir -prefix driftaudit_study]

# DRIFT BY ARC CLASS
set classcases [file join $root tests cases study classes]

# Context of the small reference and leakage cases
proc class_context {corners {models ""}} {
    if {$models eq ""} {
        set models $::classcases
    }
    set ours [::driftaudit::liberty::read [file join $::classcases leakage_ours.lib] {cell_a cell_b cell_c cell_d cell_e cell_f cell_g}]
    set kit [::driftaudit::liberty::read [file join $::classcases leakage_kit.lib] {cell_a cell_b cell_c cell_d cell_e cell_f cell_g}]
    return [dict create corners $corners cells {cell_a cell_b cell_c cell_d cell_e cell_f cell_g} leftout {} \
        models $models out [file join $::scratch report] \
        libraries [dict create tt_025C_1v80 [dict create ours $ours kit $kit]]]
}

# Points, signed median, median size and 90th percentile size of every class, to 1e-9 %
proc class_table {figures} {
    set result {}
    dict for {table found} $figures {
        lappend result $table [dict get $found points] {*}[lmap key {signed_median median p90} {
            format %.9g [dict get $found $key]
        }]
    }
    return $result
}

test study-class-hand {class figures of the small case against a hand calculation} -body {
    class_table [::driftaudit::study::corner_figures [class_context tt_025C_1v80] tt_025C_1v80]
} -result {cell_rise 5 -4 10 30 cell_fall 4 -6 10 25 rise_transition 3 -10.01 10.01 30 fall_transition 3 -9.99 9.99 40}

test study-class-negative-kit {a negative kit value divides by its size, so a faster point of ours stays negative} -body {
    lindex [dict get [::driftaudit::study::reference_points [file join $classcases reference.tt_025C_1v80.csv]] cell_fall] 0
} -result -25.0

test study-class-reversed {the rows in the reverse order give the same figures} -body {
    set forward [::driftaudit::study::reference_points [file join $classcases reference.tt_025C_1v80.csv]]
    set backward [::driftaudit::study::reference_points [file join $classcases reversed.csv]]
    set result {}
    dict for {table signed} $forward {
        lappend result [expr {[class_table [list $table [::driftaudit::study::class_figures $signed]]]
            eq [class_table [list $table [::driftaudit::study::class_figures [dict get $backward $table]]]]}]
    }
    list $result [dict get $backward cell_rise]
} -result {{1 1 1 1} {30.0 5.0 -4.0 -10.0 -20.0}}

test study-class-percentile {the 90th percentile is the value of rank round(0.9 n), in either order} -body {
    set ten {1 2 3 4 5 6 7 8 9 10}
    set twenty {}
    for {set value 20} {$value >= 1} {incr value -1} { lappend twenty [expr {-$value}] }
    list [dict get [::driftaudit::study::class_figures $ten] p90] \
        [dict get [::driftaudit::study::class_figures [lreverse $ten]] p90] \
        [dict get [::driftaudit::study::class_figures $twenty] p90] \
        [dict get [::driftaudit::study::class_figures $twenty] signed_median]
} -result {9 9 18 -10.5}

test study-class-findings {a signed median just past 10 % either way is a finding, one just inside is not} -body {
    set context [class_context {tt_025C_1v80 ss_n40C_1v28}]
    set figures [dict create]
    foreach corner {tt_025C_1v80 ss_n40C_1v28} {
        dict set figures $corner [::driftaudit::study::corner_figures $context $corner]
    }
    lmap row [::driftaudit::study::class_findings $figures {tt_025C_1v80 ss_n40C_1v28}] {
        list [dict get $row source] [dict get $row attribute] [dict get $row found] [dict get $row fix]
    }
} -result {{{study tt_025C_1v80} rise_transition {signed median -10.0 %, 90th percentile of the size 30.0 % (3 points)} {the shipped rise_transition tables at tt_025C_1v80 are slower than ngspice with libs.tech/combined on the kit's plain netlists by a median of 10.0 %; count that as margin already held by timing closed on them, or use the written library of the corner}} {{study ss_n40C_1v28} cell_rise {signed median +10.0 %, 90th percentile of the size 30.0 % (3 points)} {the shipped cell_rise tables at ss_n40C_1v28 are faster than ngspice with libs.tech/combined on the kit's plain netlists by a median of 10.0 %; add that as margin to timing closed on them, or use the written library of the corner}}}

test study-class-anchor {an own corner gives its anchor's signed medians with their signs} -body {
    set context [class_context ss_n40C_1v28]
    ::driftaudit::study::anchor_note tt_025C_1v80_lv1v20 [::driftaudit::corners::get tt_025C_1v80_lv1v20] \
        [::driftaudit::study::corner_figures $context ss_n40C_1v28]
} -result {tt_025C_1v80_lv1v20 has no kit tables of its own, and sign-off holds its library to ngspice only, on the same netlists and models. At its anchor tt_025C_1v80 the kit's tables are slower than ours on rise slews (-2.0 %), and not slower on rise delays (+10.0 %), fall delays (+10.0 %), fall slews (+2.0 %). The figures are signed medians of (ours - kit) / |kit|.}

test study-class-table-rows {an own corner's rows carry its anchor's figures and histogram, marked as the anchor's} -body {
    set context [class_context {tt_025C_1v80 tt_025C_1v80_lv1v20}]
    set figures [dict create tt_025C_1v80 [::driftaudit::study::corner_figures $context tt_025C_1v80]]
    set drawn [dict create tt_025C_1v80 [dict create cell_rise study/drift-tt_025C_1v80-cell_rise.svg]]
    set lines [::driftaudit::study::class_lines $context $figures $drawn]
    join [lmap line $lines {expr {[string match "*| delay rise |*" $line] ? $line : [continue]}}] \n
} -result [join {
    {| tt_025C_1v80 | delay rise | 5 | -4.0 % | 10.0 % | 30.0 % | 0 | [drift-tt_025C_1v80-cell_rise.svg](study/drift-tt_025C_1v80-cell_rise.svg) |}
    {| tt_025C_1v80_lv1v20, figures of its anchor tt_025C_1v80 | delay rise | 5 | -4.0 % | 10.0 % | 30.0 % | 0 | [drift-tt_025C_1v80-cell_rise.svg](study/drift-tt_025C_1v80-cell_rise.svg) |}
} \n]

test study-class-missing-file {a missing reference CSV fails, naming it} -body {
    ::driftaudit::study::classes [class_context ff_n40C_1v95]
} -returnCodes error -result "no reference figures [file join $classcases reference.ff_n40C_1v95.csv]; the drift run (signoff/drift.toml) writes them"

test study-class-missing-column {a header without kit_ps fails at line 1} -body {
    ::driftaudit::study::reference_points [file join $classcases no_kit_column.csv]
} -returnCodes error -result "[file join $classcases no_kit_column.csv]:1: the header has no column kit_ps: 'cell,arc,timing_type,table,index,own_ps'"

test study-class-garbled {an unparsed number fails with its file and line} -body {
    ::driftaudit::study::reference_points [file join $classcases garbled.csv]
} -returnCodes error -result "[file join $classcases garbled.csv]:3: own_ps '1.8.0' is not a number"

test study-class-zero-kit {a kit value of zero fails with its file and line} -body {
    ::driftaudit::study::reference_points [file join $classcases zero_kit.csv]
} -returnCodes error -result "[file join $classcases zero_kit.csv]:3: kit_ps is 0, so the point has no relative difference"

test study-class-unknown-table {a table of no class fails with its file and line} -body {
    ::driftaudit::study::reference_points [file join $classcases unknown_table.csv]
} -returnCodes error -result "[file join $classcases unknown_table.csv]:3: table 'rise_constraint' is none of cell_rise, cell_fall, rise_transition, fall_transition"

test study-class-empty-class {a class without a point at a shipped corner fails} -body {
    ::driftaudit::study::corner_figures [class_context tt_025C_1v80 [file join $classcases no_slew_fall]] tt_025C_1v80
} -returnCodes error -result "[file join $classcases no_slew_fall reference.tt_025C_1v80.csv] holds no fall_transition point, so tt_025C_1v80 has no slew fall figures"

test study-class-bins {bins of 2.5 % from -60 % to +60 %, with the points outside counted apart} -body {
    set bins [::driftaudit::study::bins {-60 -59 -1 0 0.5 2.5 61}]
    set shares [dict get $bins shares]
    list [llength $shares] [dict get $bins below] [dict get $bins above] \
        [format %.4f [lindex $shares 0]] [format %.4f [lindex $shares 23]] [format %.4f [lindex $shares 24]] \
        [format %.4f [::tcl::mathop::+ {*}$shares]]
} -result {48 1 1 14.2857 28.5714 28.5714 71.4286}

test study-class-histogram {a histogram of the small case is drawn as a non-empty SVG} -body {
    set svg [file join $scratch drift-tt_025C_1v80-cell_rise.svg]
    set signed [dict get [::driftaudit::study::reference_points [file join $classcases reference.tt_025C_1v80.csv]] cell_rise]
    ::driftaudit::study::histogram $svg "tt_025C_1v80, delay rise" [dict get [::driftaudit::study::bins $signed] shares] 25
    set channel [open $svg r]
    set head [read $channel 200]
    close $channel
    list [expr {[file size $svg] > 1000}] [regexp {^<\?xml[^>]*\?>\s*<svg\s} $head] \
        [file exists $svg.new] [lsort [glob -tails -directory $scratch drift-tt_025C_1v80-cell_rise.*]]
} -result {1 1 0 {drift-tt_025C_1v80-cell_rise.dat drift-tt_025C_1v80-cell_rise.gp drift-tt_025C_1v80-cell_rise.svg}}

test study-class-no-gnuplot {gnuplot missing from PATH fails with its message} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    file mkdir $::env(PATH)
} -body {
    ::driftaudit::study::histogram [file join $scratch none.svg] "tt_025C_1v80, delay rise" [lrepeat 48 1.0] 5
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result "gnuplot is not on PATH, so [file join $scratch none.gp] cannot draw its histogram (Debian package gnuplot-nox)"

test study-class-gnuplot-error {a gnuplot error fails with gnuplot's message} -body {
    set script [file join $scratch bad.gp]
    ::driftaudit::report::write_text $script {{plot sin(x) with nothing}}
    ::driftaudit::study::gnuplot $script
} -returnCodes error -result "gnuplot failed on [file join $scratch bad.gp]: plot sin(x) with nothing\n[string repeat { } 24]^\n\"[file join $scratch bad.gp]\" line 1: unrecognized plot type"

test study-class-empty-svg {an empty SVG or one without an SVG header fails} -body {
    set empty [file join $scratch empty.svg]
    close [open $empty w]
    set text [file join $scratch text.svg]
    ::driftaudit::report::write_text $text {{set terminal dumb}}
    list [catch {::driftaudit::study::check_svg $empty} one] $one \
        [catch {::driftaudit::study::check_svg $text} two] $two \
        [catch {::driftaudit::study::check_svg [file join $scratch absent.svg]} three] $three
} -result [list 1 "gnuplot wrote no SVG at [file join $scratch empty.svg]" \
    1 "[file join $scratch text.svg] does not start with an SVG header" \
    1 "gnuplot wrote no SVG at [file join $scratch absent.svg]"]

test study-class-leakage-ratio {kit over ours of cell_a against a hand calculation, units included} -body {
    # cell_a: kit 0.0202 nW over our 10.0 pW
    set found [::driftaudit::study::leakage_ratios [class_context tt_025C_1v80] tt_025C_1v80]
    list [format %.9g [dict get $found cell_a ours]] [format %.9g [dict get $found cell_a kit]] \
        [format %.9g [dict get $found cell_a ratio]] [expr {abs([dict get $found cell_a ratio] - 0.0202e-9 / 10.0e-12) < 1e-12}]
} -result {1e-11 2.02e-11 2.02 1}

test study-class-leakage-findings {a ratio just past 2 or just under 0.5 is a finding, one just inside is not, nor one of two figures under 1 pW} -body {
    set ratios [dict create tt_025C_1v80 [::driftaudit::study::leakage_ratios [class_context tt_025C_1v80] tt_025C_1v80]]
    lmap row [::driftaudit::study::leakage_findings $ratios] {
        list [dict get $row cell] [dict get $row found] [dict get $row fix]
    }
} -result {{cell_a {kit 2.02e-11 W, ours 1e-11 W (kit over ours 2.02)} {budget leakage with the kit's 2.02e-11 W, the larger; our 1e-11 W is what libs.tech/combined gives on the kit's netlist, and no netlist and model set on this machine reproduces the kit's figure, so the gap is not explained}} {cell_c {kit 4.9e-11 W, ours 1e-10 W (kit over ours 0.49)} {budget leakage with our 1e-10 W, the larger, measured with libs.tech/combined on the kit's netlist; the kit's 4.9e-11 W lies below what the current models give}} {cell_f {kit 5e-13 W, ours 1.2e-12 W (kit over ours 0.42)} {budget leakage with our 1.2e-12 W, the larger, measured with libs.tech/combined on the kit's netlist; the kit's 5e-13 W lies below what the current models give}}}

test study-class-leakage-table {the ratio table marks findings in bold and figures under the floor in italics} -body {
    set context [class_context {tt_025C_1v80 tt_025C_1v80_lv1v20}]
    set ratios [dict create tt_025C_1v80 [::driftaudit::study::leakage_ratios $context tt_025C_1v80]]
    join [lrange [::driftaudit::study::leakage_lines $context $ratios] 5 end] \n
} -result [join {{| cell | tt_025C_1v80 |} {|---|---|} {| cell_a | **2.02** |} {| cell_b | 1.98 |} {| cell_c | **0.49** |} {| cell_d | 0.51 |} {| cell_e | _0.45_ |} {| cell_f | **0.42** |} {| cell_g | _0.40_ |} {} {tt_025C_1v80_lv1v20 has no kit library of its own, so no ratio is given there.}} \n]

test study-class-leakage-garbled {an unparsed leakage figure fails, naming file and cell} -body {
    set kit [::driftaudit::liberty::read [file join $classcases leakage_garbled.lib] cell_c]
    ::driftaudit::study::leakage_watts $kit cell_c
} -returnCodes error -result "[file join $classcases leakage_garbled.lib]: cell_leakage_power of cell_c is '4.9e-2x', not a number"

test study-class-factor {ratios as plain factors} -body {
    lmap ratio {0.0742 0.623 1.1 437.4 3385.2} {::driftaudit::study::factor $ratio}
} -result {0.074 0.62 1.10 437 3385}

file delete -force $scratch
# ENVELOPE SHARE

set envelope [file join $root tests cases study envelope]
set pair {case_buffer case_inverter}

proc case_lib {name} {
    return [::driftaudit::liberty::read [file join $::envelope $name] $::pair]
}

# A copy of ours.lib with MAPPING applied, in the scratch folder
proc variant {name mapping} {
    set path [file join $::scratch $name]
    fileutil::writeFile $path [string map $mapping [fileutil::cat [file join $::envelope ours.lib]]]
    return $path
}

# A context of one corner on two case libraries
proc case_context {corner ours kit {leftout {}}} {
    return [dict create build $::scratch corners [list $corner] cells $::pair leftout $leftout \
        out [file join $::scratch report] workers 1 \
        libraries [dict create $corner [dict create ours [case_lib $ours] kit [case_lib $kit]]]]
}

proc row_of {section figure cell} {
    foreach row [dict get $section rows] {
        if {[dict get $row figure] eq $figure && [dict get $row cell] eq $cell} {
            return $row
        }
    }
    return "no $figure row of $cell"
}

proc line_of {section pattern} {
    return [lsearch -all -inline -glob [dict get $section lines] $pattern]
}

test study-envelope-places {the last nonzero decimal place, whatever the notation} -body {
    lmap text {1.5053220000 1505322e-6 1.505322E+00 1.5000000000 2 1500 0.0000000000} {
        ::driftaudit::study::Places $text
    }
} -result {6 6 6 1 0 -2 {}}

test study-envelope-places-garbled {a value that is not a number is refused} -body {
    ::driftaudit::study::Places 1.50532.2
} -returnCodes error -result {'1.50532.2' is not a number}

test study-envelope-resolution {the finest place over max_transition and default_max_transition} -body {
    list [::driftaudit::study::resolution [case_lib ours.lib] $pair] \
        [::driftaudit::study::resolution [case_lib ours.lib] case_inverter]
} -result {6 1}

test study-envelope-resolution-whole {a file whose limits carry no nonzero decimal digit fails} -body {
    ::driftaudit::study::resolution [case_lib whole_limits.lib] $pair
} -returnCodes error -result "[file join $envelope whole_limits.lib]: no max_transition or default_max_transition of case_buffer, case_inverter has a nonzero digit after the decimal point, so the printed resolution cannot be told"

test study-envelope-resolution-garbled {a garbled max_transition fails with its line} -body {
    ::driftaudit::study::resolution [case_lib ours_bad_limit.lib] $pair
} -returnCodes error -result "[file join $envelope ours_bad_limit.lib]:17: max_transition of case_buffer pin X is '1.50532.20000', not a number"

test study-envelope-threshold {at the limit, within the resolution and one step above are not counted, just past is} -body {
    set table {index_1 {0.1} index_2 {0.01 0.02 0.03 0.04 0.05} values {{1.505322 1.5053224 1.505323 1.5053231 1.5053219}}}
    ::driftaudit::study::count_over $table $table [::driftaudit::study::Threshold 1.5053220000 6]
} -result {1 5 0 0}

test study-envelope-hand {one refined table against a count by hand} -body {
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
    set places [::driftaudit::study::resolution $kit $cells]
    set result [list $places]
    foreach cell $cells {
        lassign [::driftaudit::study::Sum [::driftaudit::study::envelope_cell $kit $kit $cell $places]] over total
        lappend result [expr {$over == 0 && $total > 0}]
    }
    set result
} -result {6 1 1 1 1 1 1 1}

test study-envelope-reach {the load at the limit inside the index, past its end, and never} -body {
    set table {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.1 0.5 0.9} {0.3 1.1 1.9}}}
    set flat {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.1 0.5 0.5} {0.3 1.1 1.0}}}
    # At slew 0.55 the rows average to 0.2, 0.8, 1.4: 1.0 is reached at 0.1 + 0.2/0.6 * 0.1,
    # 2.0 at 0.2 + 0.6/0.6 * 0.1 past the end, and the flat table falls after 0.1 pF.
    list [format %.6f [::driftaudit::study::reach $table 0.55 1.0]] \
        [format %.6f [::driftaudit::study::reach $table 0.55 2.0]] \
        [::driftaudit::study::reach $flat 0.55 1.0]
} -result {0.133333 0.300000 {}}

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

test study-worst-legal-corner {off the grid in both axes in the last interval, against a bilinear value by hand} -body {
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
} -result {shipped {0.951 A-X fall 1.5 0.2} legal {0.7288929219600725 A-X fall 1.2000000000 0.1500000000 0.1500000000} slew_limit 1.2000000000}

test study-worst-cell-order {with the fall value lowered the rise value is picked} -body {
    set path [variant lowered.lib {0.9510000000 0.9310000000 0.5260000000 0.2260000000 0.3670000000 0.1670000000}]
    set found [::driftaudit::study::worst_cell [::driftaudit::liberty::read $path $pair] [case_lib kit.lib] case_buffer]
    list [dict get $found shipped] [lrange [dict get $found legal] 1 end] [format %.7f [lindex [dict get $found legal] 0]]
} -result {{0.944 A-X rise 1.5 0.2} {A-X rise 1.2000000000 0.1500000000 0.1500000000} 0.6599286}

test study-worst-fixed {cell_rise at 0.1 ns and 5 fF against a bilinear value by hand} -body {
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
    foreach name {context classes leakage envelope worst} {
        if {[llength [info commands ::driftaudit::study::$name]]} {
            rename ::driftaudit::study::$name ::saved_$name
            lappend saved $name
        }
    }
    proc ::driftaudit::study::context {options workers} {
        return [dict create corners {tt_025C_1v80 ss_150C_1v60_lv1v20} \
            cells {sky130_fd_sc_hd__lpflow_inputiso1p_1} out [file join [dict get $options build] report]]
    }
    foreach name {classes leakage envelope worst} {
        proc ::driftaudit::study::$name {context} [dict get $sections $name]
    }
    set code [catch {uplevel 1 $body} result]
    foreach name {context classes leakage envelope worst} {
        rename ::driftaudit::study::$name {}
        if {$name in $saved} {
            rename ::saved_$name ::driftaudit::study::$name
        }
    }
    return -code $code $result
}

proc plain_sections {} {
    set sections {}
    foreach name {classes leakage envelope worst} {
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
        [string match "*ss_150C_1v60_lv1v20 lies above 125 C*model extrapolation*" $text]
} -result {0 {{## classes} {## leakage} {## envelope} {## worst}} 1}

test study-report-csv {one CSV row per figure, under the study's columns} -body {
    set build [report_build]
    with_sections {
        ::driftaudit::study::run [dict create build $build jobs 1 corners {} cells {} leftout {}] 1
    } [plain_sections]
    split [string trim [read_text [file join $build report study.csv]]] \n
} -result {figure,corner,cell,arc,edge,slew_ns,load_pf,value,unit,kit,note classes,tt_025C_1v80,,,,,,1,,, leakage,tt_025C_1v80,,,,,,1,,, envelope,tt_025C_1v80,,,,,,1,,, worst,tt_025C_1v80,,,,,,1,,,}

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
} -result {{tt_025C_1v80 Liberty} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80} {study tt_025C_1v80}}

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

test study-report-unknown-column {a figure under a column the CSV lacks is an error} -body {
    ::driftaudit::study::write_csv [file join [report_build] report study.csv] [list [dict create figure x colour red]]
} -returnCodes error -result {study figure with unknown column colour: figure x colour red}

file delete -force $scratch
cleanupTests
