package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# LEAKAGE AT THE HOT END
set leakcases [file join $root tests cases study leakage]
set leakscratch [fileutil::maketempdir -prefix driftaudit_study_leakage]
set tap2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8

proc leakage_library {name cell} {
    return [::driftaudit::liberty::read [file join $::leakcases $name.lib] [list $cell]]
}

# One simulated state in W, as leakage_points returns it
proc leakage_point {cell corner state args} {
    return [dict merge [dict create cell $cell corner $corner state $state pick given \
        ours 20e-12 plain 20.4e-12 extracted 30e-12 older 4e-12 kit 9e-9] $args]
}

# Two cells at the hot corner and the contrast corner
proc leakage_points {args} {
    global tap2 isobuf
    return [list \
        [leakage_point $tap2 ss_100C_1v60 {A 1} pick largest {*}[dict get $args hot_tap2]] \
        [leakage_point $tap2 tt_025C_1v80 {A 1} pick largest \
            ours 10e-12 plain 10.2e-12 extracted 9.8e-12 older 3e-12 kit 15e-12] \
        [leakage_point $isobuf ss_100C_1v60 {A 1 SLEEP 0} \
            ours 50e-12 plain 50e-12 extracted 60e-12 older 10e-12 kit 20e-9 {*}[dict get $args hot_isobuf]] \
        [leakage_point $isobuf tt_025C_1v80 {A 1 SLEEP 0} \
            ours 8e-12 plain 8e-12 extracted 8.1e-12 older 6e-12 kit 16e-12]]
}

proc leakage_section {args} {
    set points [leakage_points {*}[dict merge {hot_tap2 {} hot_isobuf {}} $args]]
    return [::driftaudit::study::leakage_section $points]
}

proc leakage_lines {section pattern} {
    return [lsearch -all -inline -glob [dict get $section lines] $pattern]
}

# Ratios to ours, worked out: 20.4 / 20 = 1.02, 30 / 20 = 1.50, 4 / 20 = 0.20, 9000 / 20 = 450;
# at tt 10.2 / 10 = 1.02, 9.8 / 10 = 0.98, 3 / 10 = 0.30, 15 / 10 = 1.50.
test study-leakage-table {the table gives each figure in pW and its ratio to ours} -body {
    set section [leakage_section]
    set start [lsearch -exact [dict get $section lines] "### $tap2, state A"]
    join [lrange [dict get $section lines] [expr {$start + 2}] [expr {$start + 8}]] \n
} -result {| run | ss_100C_1v60 (pW) | to ours | tt_025C_1v80 (pW) | to ours |
|---|---:|---:|---:|---:|
| ours, written | 20 | 1.00 | 10 | 1.00 |
| kit's plain SPICE, libs.tech/combined | 20.4 | 1.02 | 10.2 | 1.02 |
| kit's extracted layout, libs.tech/combined | 30 | 1.50 | 9.8 | 0.98 |
| kit's plain SPICE, libs.tech/ngspice | 4 | 0.20 | 3 | 0.30 |
| kit's shipped leakage_power | 9000 | 450 | 15 | 1.50 |}

# 86.67 pW over 74.68 pW = 1.16055...; 19135.2942 pW over 30.6701872 pW = 623.9054...
test study-leakage-ratio {a ratio to ours against a hand calculation} -body {
    list [near 1.160551687 [::driftaudit::study::leakage_ratio 86.67e-12 74.68e-12] 1e-8] \
        [near 623.9054 [::driftaudit::study::leakage_ratio 1.91352942e-8 3.06701872e-11] 1e-6]
} -result {1 1}

test study-leakage-ratio-zero {no ratio is taken to a leakage of zero} -body {
    ::driftaudit::study::leakage_ratio 1e-12 0.0
} -returnCodes error -result {our leakage is 0 W, so no ratio can be taken}

test study-leakage-ratio-garbled {a figure that is not a number fails} -body {
    ::driftaudit::study::leakage_ratio 1e-12x 1e-12
} -returnCodes error -result {expected number but got "1e-12x"}

# 9000 / 20 = 450 and 20000 / 50 = 400; 9000 / 30 = 300 and 20000 / 60 = 333;
# 9000 / 4 = 2250 and 20000 / 10 = 2000; at tt 15 / 10 = 1.50 and 16 / 8 = 2.00.
test study-leakage-not-near {second opinions far below the kit are said to reproduce nothing} -body {
    join [leakage_lines [leakage_section] "At *"] \n
} -result {At ss_100C_1v60 neither the extracted layout nor the older models come near the shipped figure. The kit's leakage of these states is 400 to 450 times ours, 300 to 333 times the extracted layout's and 2000 to 2250 times the older models'. The shipped hot leakage is therefore reproduced by no netlist and model on this machine, and it is not explained.
At tt_025C_1v80 the same states give the kit's figure 1.50 to 2.00, the extracted layout 0.98 to 1.01, the older models 0.30 to 0.75 times ours.}

# 10.1 nW is 0.505 of the kit's 20 nW, just inside a factor of two
test study-leakage-near {an extracted figure just inside a factor of two of the kit's is named} -body {
    leakage_lines [leakage_section hot_isobuf {extracted 10.1e-9}] "At ss_100C_1v60*"
} -result [list "At ss_100C_1v60 the kit's leakage of these states is 400 to 450 times ours. Within a factor of two of the shipped figure come the extracted layout of $isobuf (0.51 times the kit's), and no other second opinion does."]

test study-leakage-near-past {an older-model figure just past a factor of two of the kit's is not named} -body {
    llength [leakage_lines [leakage_section hot_tap2 {older 4.49e-9}] "*neither the extracted layout nor the older models*"]
} -result 1

test study-leakage-near-above {a figure above the kit's within a factor of two is named} -body {
    llength [leakage_lines [leakage_section hot_tap2 {older 17.9e-9}] "*older models of $tap2 (1.99 times the kit's)*"]
} -result 1

test study-leakage-choice {the picked state of tap_2 and the given one of isobufsrc_8 are said} -body {
    leakage_lines [leakage_section] "The state of *"
} -result [list "The state of $tap2 is A, the one with the largest shipped leakage at ss_100C_1v60. The state of $isobuf is A&!SLEEP. Figures are in pW, and each ratio is to our written `leakage_power` of that state in build/lib-all."]

# The extracted layout to ours: 30 / 20 = 1.50 and 60 / 50 = 1.20 at ss_100C_1v60;
# 9.8 / 10 = 0.98 and 8.1 / 8 = 1.0125 at tt_025C_1v80. ss_150C_1v60_lv1v20 is the one
# corner of the corner table above 125 C.
test study-leakage-junction {the written leakage is said to leave out the layout's junction leakage} -body {
    leakage_lines [leakage_section] "Our written leakage *"
} -result [list "Our written leakage is what the kit's device models give on its netlists, and the extracted layout's ratio scales it where the findings list one. It leaves out the layout's junction leakage, which the plain SPICE does not carry: the extracted layout, which carries it, gives 1.20 to 1.50 times ours in these states at ss_100C_1v60 against 0.98 to 1.01 at tt_025C_1v80, so at ss_150C_1v60_lv1v20 our written leakage is no figure for a power budget. A power budget at ss_100C_1v60 takes the larger figure, which is the shipped one, as a bound that no run here explains."]

test study-leakage-junction-none-hot {with no corner above 125 C in the table, no corner is named} -setup {
    set saved $::driftaudit::corners::own
    set ::driftaudit::corners::own {tt_025C_1v80_lv1v20 {anchor tt_025C_1v80}}
} -body {
    string match "*0.98 to 1.01 at tt_025C_1v80. A power budget*" [leakage_lines [leakage_section] "Our written leakage *"]
} -cleanup {
    set ::driftaudit::corners::own $saved
} -result 1

# The plain run against our written figure: 5 % of the plain run or 1 pW. 100 against
# 95.3 is 4.7 within 4.765; against 95.2 it is 4.8 past 4.76. 10 against 10.99 is 0.99
# within 1; against 11.01 it is 1.01 past 1.
test study-leakage-plain-inside {a plain run just inside 5 % of ours fails nothing} -body {
    dict get [leakage_section hot_tap2 {ours 100e-12 plain 95.3e-12}] failed
} -result {}

test study-leakage-plain-past {a plain run just past 5 % of ours fails the section} -body {
    dict get [leakage_section hot_tap2 {ours 100e-12 plain 95.2e-12}] failed
} -result [list "$tap2 in state A at ss_100C_1v60: the plain run gives 95.2 pW against 100 pW written (bound 4.76 pW)"]

test study-leakage-plain-floor-inside {a plain run just inside 1 pW of a small figure fails nothing} -body {
    dict get [leakage_section hot_tap2 {ours 10e-12 plain 10.99e-12}] failed
} -result {}

test study-leakage-plain-floor-past {a plain run just past 1 pW of a small figure fails the section} -body {
    set section [leakage_section hot_tap2 {ours 10e-12 plain 11.01e-12}]
    list [dict get $section failed] [leakage_lines $section "The plain run*"]
} -result [list [list "$tap2 in state A at ss_100C_1v60: the plain run gives 11.01 pW against 10 pW written (bound 1 pW)"] \
    [list "The plain run misses our written figure by more than the leakage check's 5 % or 1 pW at one point, listed as failed."]]

# Findings: the extracted layout past the leakage check's bound from ours. At tt the
# extracted 9.8 and 8.1 pW lie within 1 pW of 10 and 8.
test study-leakage-findings {an extracted figure past the bound at the hot corner is a finding} -body {
    dict get [leakage_section] findings
} -result [list \
    [dict create source "study ss_100C_1v60" cell $tap2 pin A attribute leakage_power \
        found "30 pW on the kit's extracted layout, 1.50 times ours" implied "20 pW written, from the kit's plain SPICE" \
        fix "budget 1.50 times the written leakage of this state at ss_100C_1v60, because the plain SPICE lacks the layout's junction areas"] \
    [dict create source "study ss_100C_1v60" cell $isobuf pin A&!SLEEP attribute leakage_power \
        found "60 pW on the kit's extracted layout, 1.20 times ours" implied "50 pW written, from the kit's plain SPICE" \
        fix "budget 1.20 times the written leakage of this state at ss_100C_1v60, because the plain SPICE lacks the layout's junction areas"]]

# 5 % of 52.6 is 2.63, so 50 against 52.6 is inside; 5 % of 52.7 is 2.635, past 2.7.
test study-leakage-finding-inside {an extracted figure just inside the bound is no finding} -body {
    llength [dict get [leakage_section hot_isobuf {extracted 52.6e-12}] findings]
} -result 1

test study-leakage-finding-past {an extracted figure just past the bound is a finding} -body {
    lmap row [dict get [leakage_section hot_isobuf {extracted 52.7e-12}] findings] {dict get $row found}
} -result {{30 pW on the kit's extracted layout, 1.50 times ours} {52.7 pW on the kit's extracted layout, 1.05 times ours}}

test study-leakage-rows {each point gives four study.csv rows with the kit's figure beside} -body {
    set rows [dict get [leakage_section] rows]
    list [llength $rows] [lindex $rows 2]
} -result [list 16 [dict create figure leakage_extracted corner ss_100C_1v60 cell $tap2 value 30 unit pW \
    kit 9000 note "state A, 1.50 times ours"]]

# LIBRARY FIGURES
test study-leakage-largest-a {of two unequal states the larger kit figure is picked (A larger)} -body {
    ::driftaudit::study::leakage_largest [leakage_library high_a $tap2] $tap2
} -result {A 1}

test study-leakage-largest-not-a {of two unequal states the larger kit figure is picked (!A larger)} -body {
    ::driftaudit::study::leakage_largest [leakage_library high_not_a $tap2] $tap2
} -result {A 0}

# 60 pW for VPWR and 14.5 pW for VGND in A&!SLEEP; the group for A alone holds two states
test study-leakage-split {a state split by related_pg_pin is summed, and a wider when is not read} -body {
    near 74.5e-12 [::driftaudit::study::leakage_of [leakage_library split $isobuf] $isobuf {A 1 SLEEP 0}]
} -result 1

test study-leakage-unit {a nW figure is read in W} -body {
    near 19.1352942e-9 [::driftaudit::study::leakage_of [leakage_library high_a $tap2] $tap2 {A 1}]
} -result 1

test study-leakage-no-state {a state that the library lacks fails} -body {
    ::driftaudit::study::leakage_of [leakage_library no_state $isobuf] $isobuf {A 1 SLEEP 0}
} -returnCodes error -result "[file join $leakcases no_state.lib]: $isobuf has no leakage_power for state A&!SLEEP"

test study-leakage-no-cell {a cell that the library lacks fails} -body {
    ::driftaudit::study::leakage_of [leakage_library split $isobuf] $tap2 {A 1}
} -returnCodes error -result "[file join $leakcases split.lib]: no cell $tap2"

test study-leakage-garbled-value {a leakage value that is not a number fails} -body {
    ::driftaudit::study::leakage_of [leakage_library garbled_value $isobuf] $isobuf {A 1 SLEEP 0}
} -returnCodes error -result "[file join $leakcases garbled_value.lib]:4: leakage_power of $isobuf when A&!SLEEP has value '2.4e-2x', not a number"

test study-leakage-no-unit {a library without a power unit fails} -body {
    ::driftaudit::study::leakage_of [leakage_library no_unit $isobuf] $isobuf {A 1 SLEEP 0}
} -returnCodes error -result "[file join $leakcases no_unit.lib]: leakage_power_unit is '1nJ', not a unit of power"

test study-leakage-corner-missing {a study without the hot corner fails} -body {
    ::driftaudit::study::leakage [dict create corners {tt_025C_1v80 ff_n40C_1v95}]
} -returnCodes error -result {leakage at the hot end needs corner ss_100C_1v60, which is not among the studied corners tt_025C_1v80, ff_n40C_1v95}

# EXTRACTED NETLISTS AND MODELS
test study-leakage-extracted-missing {a missing extracted netlist fails} -body {
    ::driftaudit::study::leakage_extracted [file join $leakcases absent] [list $tap2]
} -returnCodes error -result "no extracted netlist [file join $leakcases absent $tap2.spice] of $tap2"

test study-leakage-extracted-ports {an extracted subckt with its ports in another order fails} -body {
    ::driftaudit::study::leakage_extracted [file join $leakcases extracted_ports] [list $tap2]
} -returnCodes error -result "[file join $leakcases extracted_ports $tap2.spice]:2: subckt $tap2 has ports A VGND VPB VPWR VPWRIN X, not A VGND VPB VPWRIN VPWR X as the decks connect them"

test study-leakage-signoff-missing {without signoff on PATH the layout cannot be extracted} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $leakscratch empty]
    array unset ::auto_execs
} -body {
    ::driftaudit::study::leakage_extract $leakscratch [list $tap2]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result "signoff is not on PATH, so the kit's layout of $tap2 cannot be extracted"

test study-leakage-signoff-fails {a cell that signoff cannot extract fails with its last line} -body {
    ::driftaudit::study::leakage_extract $leakscratch [list sky130_fd_sc_hd__nokit_1]
} -returnCodes error -result {signoff extract failed for sky130_fd_sc_hd__nokit_1: FAIL  sky130_fd_sc_hd__nokit_1: the schematic of sky130_fd_sc_hd__nokit_1 has no .subckt sky130_fd_sc_hd__nokit_1}

set prepared [dict create corner [::driftaudit::corners::get ss_100C_1v60] \
    models [::driftaudit::models::text ss] netlists [dict create $tap2 /plain/$tap2.sp]]
set olderlib [file join [::driftaudit::corners::pdk_root] sky130A libs.tech ngspice sky130.lib.spice]

test study-leakage-model-missing {a missing older model file fails} -body {
    ::driftaudit::study::leakage_contexts $prepared {} /nokit/sky130A/libs.tech/ngspice/sky130.lib.spice
} -returnCodes error -result {model library /nokit/sky130A/libs.tech/ngspice/sky130.lib.spice not found}

test study-leakage-decks {each run's deck loads its own netlist and model set} -body {
    set contexts [::driftaudit::study::leakage_contexts $prepared [dict create $tap2 /extracted/$tap2.spice] $olderlib]
    lmap run {plain extracted older} {
        set deck [::driftaudit::checks::op_deck [dict get $contexts $run] $tap2 {A 1}]
        list $run [string match "*\n.include \"/plain/$tap2.sp\"\n*" $deck] \
            [string match "*\n.include \"/extracted/$tap2.spice\"\n*" $deck] \
            [regexp -all {libs\.tech/combined/} $deck] [regexp -all {libs\.tech/ngspice/} $deck] \
            [regexp -all {gmin=1e-15} $deck]
    }
} -result {{plain 1 0 13 0 1} {extracted 0 1 13 0 1} {older 1 0 0 4 1}}

# OPERATING POINT LOGS
# 1.6 V times (0.629663 + 0.709504 + 17.8297) pW = 30.6701872 pW
set hotcorner [::driftaudit::corners::get ss_100C_1v60]

test study-leakage-dc {a plain .op log gives V times I over the supplies} -body {
    near 30.6701872e-12 [::driftaudit::checks::op_power [file join $leakcases tap2_ok.txt] $tap2 $hotcorner {A 1} (A)]
} -result 1

test study-leakage-dc-garbled {a garbled branch current fails} -body {
    ::driftaudit::checks::op_power [file join $leakcases tap2_garbled.txt] $tap2 $hotcorner {A 1} (A)
} -returnCodes error -result "[file join $leakcases tap2_garbled.txt]: no branch current of vvpwr"

test study-leakage-dc-no-output {a log without the output node fails} -body {
    ::driftaudit::checks::op_power [file join $leakcases tap2_no_output.txt] $tap2 $hotcorner {A 1} (A)
} -returnCodes error -result "[file join $leakcases tap2_no_output.txt]: no voltage of node x"

test study-leakage-dc-function {an output off its rail fails the function check} -body {
    ::driftaudit::checks::op_power [file join $leakcases tap2_off_rail.txt] $tap2 $hotcorner {A 1} (A)
} -returnCodes error -result "[file join $leakcases tap2_off_rail.txt]: $tap2 in state A fails the function check: output at 0.900 V, not within 10 % of 1.600 V"

test study-leakage-dc-missing {a missing log fails} -body {
    ::driftaudit::checks::op_power [file join $leakcases absent.txt] $tap2 $hotcorner {A 1} (A)
} -returnCodes error -result "no operating point log [file join $leakcases absent.txt]"

# ONE SECOND OPINION
# tap_2 in state A at ss_100C_1v60 on its extracted layout and on its plain SPICE, two
# ngspice processes. The extracted run must carry the layout's junction areas.
test study-leakage-run {the extracted run passes the function check and carries junction areas} -body {
    set build [file join $leakscratch build]
    set extracted [::driftaudit::study::leakage_extract $build [list $tap2]]
    set prepared [::driftaudit::plan::prepare ss_100C_1v60 [list $tap2] [file join $build study]]
    set contexts [::driftaudit::study::leakage_contexts $prepared $extracted $olderlib]
    set jobs {}
    foreach run {plain extracted} {
        set deck [file join $build $run.sp]
        fileutil::writeFile $deck [::driftaudit::checks::op_deck [dict get $contexts $run] $tap2 {A 1}]
        lappend jobs [dict create name $run deck $deck log [file join $build $run.log] folder $build \
            transients 0 dc_points 1]
    }
    set statuses [::driftaudit::runner::run $jobs 2 "study test"]
    lmap run {plain extracted} {
        set log [file join $build $run.log]
        set power [::driftaudit::checks::op_power $log $tap2 [dict get $prepared corner] {A 1} (A)]
        regexp -line {^\s+ad\s+(\S+)} [fileutil::cat $log] -> area
        list $run [dict get $statuses $run] [expr {$power > 1e-12}] [expr {$area > 0}]
    }
} -result {{plain 0 1 0} {extracted 0 1 1}}

file delete -force $scratch
file delete -force $leakscratch
cleanupTests
