package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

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
        models $models out [file join $::scratch report] drift [file join $::classcases drift.json] \
        libraries [dict create tt_025C_1v80 [dict create ours $ours kit $kit]]]
}

# Our timing tables and the kit's, cell_a's delays refined and all else on the kit's index
proc timing_libraries {{ours timing_ours.lib}} {
    if {[file pathtype $ours] eq "relative"} {
        set ours [file join $::classcases $ours]
    }
    return [dict create ours [::driftaudit::liberty::read $ours {cell_a cell_b}] \
        kit [::driftaudit::liberty::read [file join $::classcases timing_kit.lib] {cell_a cell_b}]]
}

# Context of the small reference case, the same two timing libraries at both corners
proc drift_context {corners {models ""}} {
    if {$models eq ""} {
        set models $::classcases
    }
    set libraries [timing_libraries]
    return [dict create corners $corners cells {cell_a cell_b} leftout {} models $models \
        out [file join $::scratch report] drift [file join $::classcases drift.json] \
        libraries [dict create tt_025C_1v80 $libraries ss_n40C_1v28 $libraries]]
}

# Figures of one reference file of the case folder at tt_025C_1v80
proc figures_of {name {ours timing_ours.lib}} {
    set path [file join $::classcases $name]
    return [::driftaudit::study::point_figures $path [::driftaudit::study::reference_points $path] \
        [timing_libraries $ours] tt_025C_1v80]
}

# Points, signed median, median size and 90th percentile size of every class, on the
# kit's index points and on all points, to 1e-9 %
proc class_table {figures} {
    set result {}
    dict for {table sets} $figures {
        lappend result $table
        foreach set {kit all} {
            lappend result [dict get $sets $set points] {*}[lmap key {signed_median median p90} {
                format %.9g [dict get $sets $set $key]
            }]
        }
    }
    return $result
}

# Kit index points per class
proc kit_counts {figures} {
    dict map {table sets} $figures {dict get $sets kit points}
}

# Hand calculation. The delay tables of cell_a in timing_ours.lib are refined to slews of
# 0.1, 0.25 and 0.4 ns and loads of 0.01, 0.025 and 0.04 pF, where timing_kit.lib has
# 0.1 and 0.4 ns, 0.01 and 0.04 pF. Every other table of ours is on the kit's index, so the
# added points are the cell_a delay rows at index 0 1 (slew on the index, load added) and
# 1 0 (slew added). Signed differences in %, with (kit) on the kit's index points:
#   delay rise  a 0 0 -20 (kit), a 0 1 -10, a 1 0 -4, b 0 0 +5 (kit), b 0 1 +30 (kit)
#     all 5: signed median -4, sizes 4 5 10 20 30, median 10, rank round(4.5) = 5, p90 30
#     kit 3: signed median +5, sizes 5 20 30, median 20, rank round(2.7) = 3, p90 30
#   delay fall  a 0 0 -25 (kit -20 ps, so divided by 20), a 0 1 +10, b 0 0 -10 (kit), b 0 1 -2 (kit)
#     all 4: signed median (-10 - 2) / 2 = -6, sizes 2 10 10 25, median 10, rank round(3.6) = 4, p90 25
#     kit 3: signed median -10, sizes 2 10 25, median 10, rank 3, p90 25
#   slew rise   a 0 0 -10.01, a 0 1 -30, b 0 0 +5, every one on the kit's index
#     signed median -10.01, size median 10.01, rank 3, p90 30
#   slew fall   a 0 0 -9.99, a 0 1 -40, b 0 0 +4, every one on the kit's index
#     signed median -9.99, size median 9.99, rank 3, p90 40
test study-class-hand {class figures of the small case on the kit's index points and on all points against a hand calculation} -body {
    class_table [::driftaudit::study::corner_figures [drift_context tt_025C_1v80] tt_025C_1v80]
} -result {cell_rise 3 5 20 30 5 -4 10 30 cell_fall 3 -10 10 25 4 -6 10 25 rise_transition 3 -10.01 10.01 30 3 -10.01 10.01 30 fall_transition 3 -9.99 9.99 40 3 -9.99 9.99 40}

test study-class-every {the four classes taken together, on the kit's index points and on all points} -body {
    # kit 12: -40 -30 -25 -20 -10.01 -10 -9.99 -2 +4 +5 +5 +30, signed median (-10 - 9.99) / 2
    #   = -9.995, sizes 2 4 5 5 9.99 10 10.01 20 25 30 30 40, median 10.005, rank round(10.8) = 11, p90 30
    # all 15: the kit's 12 and -10 -4 +10, signed median the 8th, -9.99, sizes 2 4 4 5 5 9.99 10 10 10
    #   10.01 20 25 30 30 40, median the 8th, 10, rank round(13.5) = 14, p90 30
    set every [::driftaudit::study::every_class [::driftaudit::study::corner_figures [drift_context tt_025C_1v80] tt_025C_1v80]]
    class_table [dict create every $every]
} -result {every 12 -9.995 10.005 30 15 -9.99 10 30}

test study-class-added-point {a point whose slew is on the kit's index but whose load is not counts as added, and so does the reverse} -body {
    set path [file join $classcases reference.tt_025C_1v80.csv]
    set libraries [timing_libraries]
    lmap row [lrange [dict get [::driftaudit::study::reference_points $path] cell_rise] 0 2] {
        set tables [::driftaudit::study::reference_tables $path:[dict get $row line] $libraries $row cell_rise]
        list [dict get $row index] [::driftaudit::study::on_kit_index $path:[dict get $row line] $tables $row cell_rise]
    }
} -result {{{0 0} 1} {{0 1} 0} {{1 0} 0}}

test study-class-tolerance {a load within a millionth of the kit's smallest load step of its index point is on the index, one just past is added} -body {
    # The kit's loads are 0.01 and 0.04 pF, so the tolerance is 1e-8 pF. Only cell_b's
    # 0.04 pF moves, which holds b 0 1 of the delay rise and fall.
    set result {}
    foreach load {0.0400000095 0.0400000105} {
        set path [file join $scratch timing_ours_$load.lib]
        fileutil::writeFile $path [string map [list {"0.01, 0.04"} "\"0.01, $load\""] \
            [fileutil::cat [file join $classcases timing_ours.lib]]]
        lappend result $load [kit_counts [figures_of reference.tt_025C_1v80.csv $path]]
    }
    set result
} -result {0.0400000095 {cell_rise 3 cell_fall 3 rise_transition 3 fall_transition 3} 0.0400000105 {cell_rise 2 cell_fall 2 rise_transition 3 fall_transition 3}}

test study-class-outside-index {a row whose index lies outside our table fails with its file and line} -body {
    figures_of outside_index.csv
} -returnCodes error -result "[file join $classcases outside_index.csv]:3: index '2 0' lies outside our cell_rise of cell_b A-X, which has 2 slews and 2 loads"

test study-class-no-kit-table {a row of an arc that the kit's library lacks fails with its file and line} -body {
    figures_of no_kit_arc.csv
} -returnCodes error -result "[file join $classcases no_kit_arc.csv]:3: [file join $classcases timing_kit.lib]: cell_b has no timing group SLEEP to X to pair with ours, so the shipped index points of its cell_rise cannot be told"

test study-class-no-own-arc {a row of an arc or a cell that our library lacks fails with its file and line} -body {
    list [catch {figures_of no_arc.csv} one] $one [catch {figures_of no_cell.csv} two] $two
} -result [list 1 "[file join $classcases no_arc.csv]:3: [file join $classcases timing_ours.lib] has no timing group B-X (combinational) of cell_a, so the point cannot be placed on the kit's index" \
    1 "[file join $classcases no_cell.csv]:3: cell cell_z is not in [file join $classcases timing_ours.lib], so the point cannot be placed on the kit's index"]

test study-class-repeated-arc {a row that two of our timing groups answer fails with its file and line} -body {
    set path [file join $scratch timing_ours_repeated.lib]
    fileutil::writeFile $path [string map {{related_pin : "SLEEP";} {related_pin : "A";}} \
        [fileutil::cat [file join $classcases timing_ours.lib]]]
    figures_of reference.tt_025C_1v80.csv $path
} -returnCodes error -result "[file join $classcases reference.tt_025C_1v80.csv]:5: [file join $scratch timing_ours_repeated.lib] has 2 timing groups A-X (combinational) of cell_b, so the point cannot be placed on the kit's index"

test study-class-garbled-index {an index that is not two whole numbers fails with its file and line} -body {
    ::driftaudit::study::reference_points [file join $classcases garbled_index.csv]
} -returnCodes error -result "[file join $classcases garbled_index.csv]:3: index '0 x' is not two whole numbers, the slew's place and the load's"

test study-class-no-kit-point {a class without a point on the kit's index fails} -body {
    ::driftaudit::study::corner_figures [drift_context tt_025C_1v80 [file join $classcases no_kit_point]] tt_025C_1v80
} -returnCodes error -result "[file join $classcases no_kit_point reference.tt_025C_1v80.csv] holds no cell_fall point on the kit's index, so tt_025C_1v80 has no delay fall figures there"

test study-class-anchor-library {the anchor of an own corner outside the run is read from build/lib-all, and fails when it is missing} -body {
    set context [dict replace [drift_context tt_025C_1v80_lv1v20] build $scratch cells {cell_a cell_b}]
    dict unset context libraries tt_025C_1v80
    ::driftaudit::study::corner_figures $context tt_025C_1v80
} -returnCodes error -result "no written library [file join $scratch lib-all tt_025C_1v80 [::driftaudit::report::libname tt_025C_1v80]] for corner tt_025C_1v80, whose reference figures are read on it; run bin/driftaudit characterise on tt_025C_1v80 first"

test study-class-negative-kit {a negative kit value divides by its size, so a faster point of ours stays negative} -body {
    dict get [lindex [dict get [::driftaudit::study::reference_points [file join $classcases reference.tt_025C_1v80.csv]] cell_fall] 0] signed
} -result -25.0

test study-class-reversed {the rows in the reverse order give the same figures} -body {
    set forward [figures_of reference.tt_025C_1v80.csv]
    set backward [figures_of reversed.csv]
    list [expr {[class_table $forward] eq [class_table $backward]}] \
        [dict get $backward cell_rise all signed] [dict get $backward cell_rise kit signed]
} -result {1 {30.0 5.0 -4.0 -10.0 -20.0} {30.0 5.0 -20.0}}

test study-class-percentile {the 90th percentile is the value of rank round(0.9 n), in either order} -body {
    set ten {1 2 3 4 5 6 7 8 9 10}
    set twenty {}
    for {set value 20} {$value >= 1} {incr value -1} { lappend twenty [expr {-$value}] }
    list [dict get [::driftaudit::study::class_figures $ten] p90] \
        [dict get [::driftaudit::study::class_figures [lreverse $ten]] p90] \
        [dict get [::driftaudit::study::class_figures $twenty] p90] \
        [dict get [::driftaudit::study::class_figures $twenty] signed_median]
} -result {9 9 18 -10.5}

test study-class-percentile-half {a rank of 0.9 n on .5 is rounded up, away from zero, in either order} -body {
    # 0.9 n is 4.5, 13.5 and 22.5. Rounding half to even would give ranks 4, 14 and 22,
    # and rounding half down 4, 13 and 22.
    set result {}
    foreach count {5 15 25} {
        set sizes {}
        for {set value 1} {$value <= $count} {incr value} { lappend sizes [expr {-10 * $value}] }
        lappend result $count [dict get [::driftaudit::study::class_figures $sizes] p90] \
            [dict get [::driftaudit::study::class_figures [lreverse $sizes]] p90]
    }
    set result
} -result {5 50 50 15 140 140 25 230 230}

test study-class-findings {a signed median just past 10 % either way is a finding, one just inside is not} -body {
    set context [drift_context {tt_025C_1v80 ss_n40C_1v28}]
    set figures [dict create]
    foreach corner {tt_025C_1v80 ss_n40C_1v28} {
        dict set figures $corner [::driftaudit::study::corner_figures $context $corner]
    }
    lmap row [::driftaudit::study::class_findings $figures {tt_025C_1v80 ss_n40C_1v28}] {
        list [dict get $row source] [dict get $row attribute] [dict get $row found] [dict get $row fix]
    }
} -result {{{study tt_025C_1v80} rise_transition {signed median -10.0 % and 90th percentile of the size 30.0 % on 3 kit index points, -10.0 % and 30.0 % on all 3 points} {the shipped rise_transition tables at tt_025C_1v80 are slower than ngspice with libs.tech/combined on the kit's plain netlists by a median of 10.0 % on their own index points; keep the shipped tables for timing sign-off, because ours come from the plain SPICE without the layout's parasitics and the share of this drift that those explain is not yet measured}} {{study ss_n40C_1v28} cell_rise {signed median +10.0 % and 90th percentile of the size 30.0 % on 3 kit index points, +10.0 % and 30.0 % on all 3 points} {the shipped cell_rise tables at ss_n40C_1v28 are faster than ngspice with libs.tech/combined on the kit's plain netlists by a median of 10.0 % on their own index points; add that as margin to timing closed on them}}}

test study-class-findings-kit-points {a finding stands on the kit's index points, whatever the figure over all points} -body {
    proc sets {kit all} {
        dict create kit [::driftaudit::study::class_figures $kit] all [::driftaudit::study::class_figures $all]
    }
    set figures [dict create tt_025C_1v80 [dict create \
        cell_rise [sets {-10.1 -10.1 -10.1} {-9.9 -9.9 -9.9 -9.9}] \
        cell_fall [sets {-9.9 -9.9 -9.9} {-10.1 -10.1 -10.1 -10.1}] \
        rise_transition [sets {10.1} {9.9 9.9}] \
        fall_transition [sets {9.9} {10.1 10.1}]]]
    lmap row [::driftaudit::study::class_findings $figures tt_025C_1v80] {
        list [dict get $row attribute] [dict get $row found]
    }
} -cleanup {
    rename sets {}
} -result {{cell_rise {signed median -10.1 % and 90th percentile of the size 10.1 % on 3 kit index points, -9.9 % and 9.9 % on all 4 points}} {rise_transition {signed median +10.1 % and 90th percentile of the size 10.1 % on 1 kit index point, +9.9 % and 9.9 % on all 2 points}}}

test study-class-anchor {an own corner gives its anchor's signed medians on the kit's index points with their signs} -body {
    set context [drift_context ss_n40C_1v28]
    ::driftaudit::study::anchor_note tt_025C_1v80_lv1v20 [::driftaudit::corners::get tt_025C_1v80_lv1v20] \
        [::driftaudit::study::corner_figures $context ss_n40C_1v28]
} -result {tt_025C_1v80_lv1v20 has no kit tables of its own, and sign-off holds its library to ngspice only, on the same netlists and models. At its anchor tt_025C_1v80 the kit's tables are slower than ours on rise slews (-2.0 %), and not slower on rise delays (+10.0 %), fall delays (+10.0 %), fall slews (+2.0 %). The figures are signed medians of (ours - kit) / |kit| on the kit's index points.}

test study-class-table-rows {an own corner's rows carry its anchor's figures and histogram, marked as the anchor's, kit index points before all points} -body {
    set context [drift_context {tt_025C_1v80 tt_025C_1v80_lv1v20}]
    set figures [dict create tt_025C_1v80 [::driftaudit::study::corner_figures $context tt_025C_1v80]]
    set drawn [dict create tt_025C_1v80 [dict create cell_rise study/drift-tt_025C_1v80-cell_rise.svg]]
    set lines [::driftaudit::study::class_lines $context $figures $drawn]
    join [lmap line $lines {expr {[string match "*| delay rise |*" $line] || [string match "*| every class |*" $line] ? $line : [continue]}}] \n
} -result [join {
    {| tt_025C_1v80 | delay rise | 3 / 5 | +5.0 % / -4.0 % | 20.0 % / 10.0 % | 30.0 % / 30.0 % | 0 | [drift-tt_025C_1v80-cell_rise.svg](study/drift-tt_025C_1v80-cell_rise.svg) |}
    {| tt_025C_1v80 | every class | 12 / 15 | -10.0 % / -10.0 % | 10.0 % / 10.0 % | 30.0 % / 30.0 % | 0 |  |}
    {| tt_025C_1v80_lv1v20, figures of its anchor tt_025C_1v80 | delay rise | 3 / 5 | +5.0 % / -4.0 % | 20.0 % / 10.0 % | 30.0 % / 30.0 % | 0 | [drift-tt_025C_1v80-cell_rise.svg](study/drift-tt_025C_1v80-cell_rise.svg) |}
    {| tt_025C_1v80_lv1v20, figures of its anchor tt_025C_1v80 | every class | 12 / 15 | -10.0 % / -10.0 % | 10.0 % / 10.0 % | 30.0 % / 30.0 % | 0 |  |}
} \n]

test study-class-csv-rows {study.csv carries each class on the kit's index points and on all points under names of their own} -body {
    set context [drift_context tt_025C_1v80]
    set figures [dict create tt_025C_1v80 [::driftaudit::study::corner_figures $context tt_025C_1v80]]
    lmap row [::driftaudit::study::class_rows $context $figures] {
        if {[dict get $row edge] ne "rise" && [dict get $row edge] ne ""} continue
        if {![string match "delay rise*" [dict get $row note]] && ![string match "every*" [dict get $row note]]} continue
        list [dict get $row figure] [dict get $row value] [dict get $row unit] [dict get $row note]
    }
} -result {{drift_points 3 points {delay rise (cell_rise), on the kit's index points}} {drift_signed_median 5 % {delay rise (cell_rise), on the kit's index points}} {drift_median 20 % {delay rise (cell_rise), on the kit's index points}} {drift_p90 30 % {delay rise (cell_rise), on the kit's index points}} {drift_all_points 5 points {delay rise (cell_rise), over every point of the drift run}} {drift_all_signed_median -4 % {delay rise (cell_rise), over every point of the drift run}} {drift_all_median 10 % {delay rise (cell_rise), over every point of the drift run}} {drift_all_p90 30 % {delay rise (cell_rise), over every point of the drift run}} {drift_points 12 points {every class, on the kit's index points}} {drift_signed_median -9.995 % {every class, on the kit's index points}} {drift_median 10.005 % {every class, on the kit's index points}} {drift_p90 30 % {every class, on the kit's index points}} {drift_all_points 15 points {every class, over every point of the drift run}} {drift_all_signed_median -9.99 % {every class, over every point of the drift run}} {drift_all_median 10 % {every class, over every point of the drift run}} {drift_all_p90 30 % {every class, over every point of the drift run}}}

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
    ::driftaudit::study::corner_figures [drift_context tt_025C_1v80 [file join $classcases no_slew_fall]] tt_025C_1v80
} -returnCodes error -result "[file join $classcases no_slew_fall reference.tt_025C_1v80.csv] holds no fall_transition point, so tt_025C_1v80 has no slew fall figures"

test study-class-bins {bins of 2.5 % from -60 % to +60 %, with the points outside counted apart} -body {
    set bins [::driftaudit::study::bins {-60 -59 -1 0 0.5 2.5 61}]
    set shares [dict get $bins shares]
    list [llength $shares] [dict get $bins below] [dict get $bins above] \
        [format %.4f [lindex $shares 0]] [format %.4f [lindex $shares 23]] [format %.4f [lindex $shares 24]] \
        [format %.4f [::tcl::mathop::+ {*}$shares]]
} -result {48 1 1 14.2857 28.5714 28.5714 71.4286}

test study-class-histogram-points {the histograms draw the kit's index points only} -body {
    # delay rise on the kit's index: -20, +5 and +30, a third each in the bins (-22.5, -20],
    # (2.5, 5] and (27.5, 30], where all five points would give a fifth each
    set context [dict replace [drift_context tt_025C_1v80] out [file join $scratch histograms]]
    set figures [dict create tt_025C_1v80 [::driftaudit::study::corner_figures $context tt_025C_1v80]]
    ::driftaudit::study::draw_histograms $context $figures tt_025C_1v80
    set lines [split [string trim [fileutil::cat [file join $scratch histograms study drift-tt_025C_1v80-cell_rise.dat]]] \n]
    lsearch -all -inline -not -glob $lines "* 0.0000"
} -result {{-21.25 33.3333} {3.75 33.3333} {28.75 33.3333}}

test study-class-histogram {a histogram of the small case is drawn as a non-empty SVG} -body {
    set svg [file join $scratch drift-tt_025C_1v80-cell_rise.svg]
    set signed [dict get [figures_of reference.tt_025C_1v80.csv] cell_rise kit signed]
    ::driftaudit::study::histogram $svg "tt_025C_1v80, delay rise, kit index points" [dict get [::driftaudit::study::bins $signed] shares] 25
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
    set found [::driftaudit::study::kit_ratios [class_context tt_025C_1v80] tt_025C_1v80]
    list [format %.9g [dict get $found cell_a ours]] [format %.9g [dict get $found cell_a kit]] \
        [format %.9g [dict get $found cell_a ratio]] [expr {abs([dict get $found cell_a ratio] - 0.0202e-9 / 10.0e-12) < 1e-12}]
} -result {1e-11 2.02e-11 2.02 1}

test study-class-leakage-findings {a ratio just past 2 or just under 0.5 is a finding, one just inside is not, nor one with a figure under 1 pW} -body {
    set ratios [dict create tt_025C_1v80 [::driftaudit::study::kit_ratios [class_context tt_025C_1v80] tt_025C_1v80]]
    lmap row [::driftaudit::study::ratio_findings $ratios] {
        list [dict get $row cell] [dict get $row found] [dict get $row fix]
    }
} -result {{cell_a {kit 2.02e-11 W, ours 1e-11 W (kit over ours 2.02)} {budget leakage with the kit's 2.02e-11 W, the larger; our 1e-11 W is what libs.tech/combined gives on the kit's netlist, and no netlist and model set on this machine reproduces the kit's figure, so the gap is not explained}} {cell_c {kit 4.9e-11 W, ours 1e-10 W (kit over ours 0.49)} {budget leakage with our 1e-10 W, the larger, measured with libs.tech/combined on the kit's netlist; the kit's 4.9e-11 W lies below what the current models give}}}

test study-class-leakage-floor {a ratio past 2 either way is a finding only with both figures at least 1 pW, whichever side is near the floor and whichever is larger} -body {
    set cells {ours_099_kit_larger ours_101_kit_larger kit_099_ours_larger kit_101_ours_larger
        ours_099_ours_larger ours_101_ours_larger kit_099_kit_larger kit_101_kit_larger}
    set folder [file join $root tests cases study ratio]
    set context [dict create cells $cells leftout {} libraries [dict create tt_025C_1v80 [dict create \
        ours [::driftaudit::liberty::read [file join $folder ours.lib] $cells] \
        kit [::driftaudit::liberty::read [file join $folder kit.lib] $cells]]]]
    set ratios [dict create tt_025C_1v80 [::driftaudit::study::kit_ratios $context tt_025C_1v80]]
    list [lmap cell $cells {dict get $ratios tt_025C_1v80 $cell under}] \
        [lmap row [::driftaudit::study::ratio_findings $ratios] {list [dict get $row cell] [dict get $row found]}]
} -result {{1 0 1 0 1 1 1 1} {{ours_101_kit_larger {kit 2.5e-12 W, ours 1.01e-12 W (kit over ours 2.48)}} {kit_101_ours_larger {kit 1.01e-12 W, ours 2.5e-12 W (kit over ours 0.40)}}}}

test study-class-leakage-floor-readme {the floor of the ratio finding in the README is the floor of the leakage check} -body {
    set text [fileutil::cat [file join $root README.md]]
    if {![regexp {kit leakage is more than twice or under half of ours \(both figures at least ([0-9.]+) pW} $text -> floor]} {
        error "the README gives no floor for the leakage ratio"
    }
    expr {$floor * 1e-12 == $::driftaudit::checks::leakage_floor}
} -result 1

test study-class-leakage-table {the ratio table marks findings in bold and figures under the floor in italics} -body {
    set context [class_context {tt_025C_1v80 tt_025C_1v80_lv1v20}]
    set ratios [dict create tt_025C_1v80 [::driftaudit::study::kit_ratios $context tt_025C_1v80]]
    join [lrange [::driftaudit::study::ratio_lines $context $ratios] 5 end] \n
} -result [join {{| cell | tt_025C_1v80 |} {|---|---|} {| cell_a | **2.02** |} {| cell_b | 1.98 |} {| cell_c | **0.49** |} {| cell_d | 0.51 |} {| cell_e | _0.45_ |} {| cell_f | _0.42_ |} {| cell_g | _0.40_ |} {} {tt_025C_1v80_lv1v20 has no kit library of its own, so no ratio is given there.}} \n]

test study-class-leakage-garbled {an unparsed leakage figure fails, naming file and cell} -body {
    set kit [::driftaudit::liberty::read [file join $classcases leakage_garbled.lib] cell_c]
    ::driftaudit::study::ratio_watts $kit cell_c
} -returnCodes error -result "[file join $classcases leakage_garbled.lib]: cell_leakage_power of cell_c is '4.9e-2x', not a number"

test study-class-kit-median {sign-off's kit median and bound stand under the class table} -body {
    ::driftaudit::study::median_lines [class_context tt_025C_1v80] tt_025C_1v80
} -result {{} {Sign-off's kit median of the same drift run, over every class, with its verdict against the bound of 25 %: tt_025C_1v80 14.41 % (pass).}}

test study-class-kit-median-missing {a drift report without the corner's figure fails} -body {
    ::driftaudit::study::median_lines [dict replace [class_context tt_025C_1v80] drift \
        [file join $root tests cases report drift_no_figure.json]] tt_025C_1v80
} -returnCodes error -result "[file join $root tests cases report drift_no_figure.json] has the item tt_025C_1v80/plain but no figure kit_median_error_tt_025C_1v80_plain_pct"

test study-class-factor {ratios as plain factors} -body {
    lmap ratio {0.0742 0.623 1.1 437.4 3385.2} {::driftaudit::study::factor $ratio}
} -result {0.074 0.62 1.10 437 3385}

file delete -force $scratch
cleanupTests
