package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

set crosscases [file join $root tests cases study crossing]
set crossscratch [fileutil::maketempdir -prefix driftaudit_study_crossing]
set tap2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set iso4 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set shifters [list $tap2 $iso4]
set lv [::driftaudit::corners::get tt_025C_1v80_lv1v20]

proc crossing_library {name} {
    return [::driftaudit::liberty::read [file join $::crosscases $name.lib] $::shifters]
}

# A deck record as crossing_plan makes it, with LOG in the case folder
proc crossing_deck_record {circuit corner low log} {
    set function (A)
    set record [::driftaudit::corners::get $corner]
    return [dict create name case deck "" log [file join $::crosscases $log] folder $::crossscratch \
        corner $corner circuit $circuit low $low gmin 1e-15 \
        sources [::driftaudit::study::crossing_sources $circuit $record $low] \
        expected [lmap state {0 1} {::driftaudit::study::crossing_expected $circuit $function $state}] \
        vdd [dict get $record vdd]]
}

# Section of one shifter at one corner from per-state powers in pW. A power that is not
# a number stands for a failed point with that reason.
proc crossing_case {corner direct shifted} {
    global tap2
    set decks [dict create]
    set results [dict create]
    set part [dict create corner $corner cell $tap2 low 1.2 rule range]
    foreach key {direct shifted} circuit [list direct $tap2] powers [list $direct $shifted] {
        dict set part $key $key
        dict set decks $key [dict create name $key corner $corner circuit $circuit low 1.2 gmin 1e-15]
        foreach state {0 1} power $powers {
            if {[string is double -strict $power]} {
                dict set results $key $state [dict create status ok power [expr {$power * 1e-12}]]
            } else {
                dict set results $key $state [dict create status fail reason $power]
            }
        }
    }
    set context [dict create leftout {}]
    return [::driftaudit::study::crossing_section $context $decks [list $part] $results]
}

proc crossing_row {section} {
    return [lindex [lsearch -all -inline -glob [dict get $section lines] "| tt_025C_1v80 | *"] 0]
}

proc crossing_cells {section} {
    return [lmap cell [lrange [split [crossing_row $section] |] 1 end-1] {string trim $cell}]
}

# PER-BIT FIGURE AND RATIO
test study-crossing-bit {the per-bit figure is the mean of the two states, in either order} -body {
    list [::driftaudit::study::crossing_bit 2e-12 6e-12] [::driftaudit::study::crossing_bit 6e-12 2e-12]
} -result {4e-12 4e-12}

test study-crossing-bit-garbled {a state figure that is not a number fails} -body {
    ::driftaudit::study::crossing_bit 2e-12 6e-12x
} -returnCodes error -result {expected number but got "6e-12x"}

test study-crossing-ratio-orders {the ratio is direct over shifted, direct above and below} -body {
    list [::driftaudit::study::crossing_ratio 8e-12 2e-12] [::driftaudit::study::crossing_ratio 2e-12 8e-12]
} -result {4.0 0.25}

# 2e-12 is exactly twice the double of 1e-12, so the sums below land on the floor exactly
test study-crossing-ratio-floor {a per-bit figure of exactly 1 pW gets a ratio, on either side} -body {
    list [::driftaudit::study::crossing_ratio 1e-12 2e-12] [::driftaudit::study::crossing_ratio 2e-12 1e-12] \
        [::driftaudit::study::crossing_ratio [::driftaudit::study::crossing_bit 0 2e-12] 2e-12]
} -result {0.5 2.0 0.5}

test study-crossing-ratio-under {a per-bit figure just under 1 pW, on either side, gets no ratio} -body {
    list [::driftaudit::study::crossing_ratio 0.99e-12 2e-12] [::driftaudit::study::crossing_ratio 2e-12 0.99e-12]
} -result {{} {}}

test study-crossing-ratio-over {a per-bit figure just over 1 pW, on either side, gets a ratio} -body {
    list [near 0.505 [::driftaudit::study::crossing_ratio 1.01e-12 2e-12]] \
        [near 1.98019802 [::driftaudit::study::crossing_ratio 2e-12 1.01e-12] 1e-8]
} -result {1 1}

# FINDING RULE
test study-crossing-needed-orders {a shifter is needed only where the direct crossing is the larger by more than the floor} -body {
    list [::driftaudit::study::crossing_needed 8e-12 2e-12] [::driftaudit::study::crossing_needed 2e-12 8e-12]
} -result {1 0}

test study-crossing-needed-floor {a saving of exactly 1 pW is no finding, just past it is} -body {
    list [::driftaudit::study::crossing_needed 2e-12 1e-12] [::driftaudit::study::crossing_needed 2.01e-12 1e-12] \
        [::driftaudit::study::crossing_needed 1.99e-12 1e-12]
} -result {0 1 0}

# TABLE AND FINDINGS
# Direct 2 and 6 pW give 4 pW per bit, shifted 1 and 3 pW give 2 pW: ratio 2.00, saving +2
test study-crossing-row {a corner's row gives each state, the per-bit figures, the ratio and the saving} -body {
    crossing_cells [crossing_case tt_025C_1v80 {2 6} {1 3}]
} -result {tt_025C_1v80 lsbuf_lh_hl_isowell_tap_2 1.2 {bottom of the shipped input_voltage_range} 2 6 4 1 3 2 2.00 +2 {}}

test study-crossing-row-reversed {the states given the other way round give the same per-bit figures} -body {
    lrange [crossing_cells [crossing_case tt_025C_1v80 {6 2} {3 1}]] 6 11
} -result {4 3 1 2 2.00 +2}

test study-crossing-finding {a saving past the floor is a finding that names the shifter and the saving} -body {
    dict get [crossing_case tt_025C_1v80 {2 6} {1 3}] findings
} -result [list [dict create source "study tt_025C_1v80" cell $tap2 pin A attribute crossing_power \
    found "4 pW per bit driven directly from 1.2 V into VPWR 1.80 V, 2 pW per bit through lsbuf_lh_hl_isowell_tap_2" \
    implied "a saving of at most 1 pW per bit (the floor of the leakage check)" \
    fix "place lsbuf_lh_hl_isowell_tap_2 at every crossing from a 1.2 V domain into VPWR at tt_025C_1v80, which saves 2 pW per bit"]]

test study-crossing-finding-floor {a saving of exactly 1 pW is no finding, and 1.01 pW is one} -body {
    list [llength [dict get [crossing_case tt_025C_1v80 {2 2} {1 1}] findings]] \
        [llength [dict get [crossing_case tt_025C_1v80 {2.01 2.01} {1 1}] findings]] \
        [llength [dict get [crossing_case tt_025C_1v80 {1.99 1.99} {1 1}] findings]]
} -result {0 1 0}

# 17.34 fW direct against 189.9 fW shifted, as at ss_n40C_1v28
test study-crossing-negative {a shifter that leaks more than it saves gives a negative saving, no ratio and no finding} -body {
    set section [crossing_case tt_025C_1v80 {0.01449 0.02019} {0.1865 0.1933}]
    list [lrange [crossing_cells $section] 4 11] [llength [dict get $section findings]] \
        [dict get [row_of $section crossing_saving $tap2] value] [dict get [row_of $section crossing_ratio $tap2] note]
} -result {{{0.01449 (under the floor)} {0.02019 (under the floor)} {0.01734 (under the floor)} {0.1865 (under the floor)} {0.1933 (under the floor)} {0.1899 (under the floor)} {under the floor} -0.1726} 0 -0.17256 {low rail 1.2 V from bottom of the shipped input_voltage_range; under the floor}}

test study-crossing-larger-shifted {shifted above direct by more than the floor is no finding} -body {
    set section [crossing_case tt_025C_1v80 {2 2} {8 8}]
    list [lindex [crossing_cells $section] 10] [lindex [crossing_cells $section] 11] [llength [dict get $section findings]]
} -result {0.25 -6 0}

test study-crossing-failed-point {a failed point is named, gets no value, and leaves the row without per-bit, ratio and saving} -body {
    set section [crossing_case tt_025C_1v80 {2 6} {1 {Y: output at 0.900 V, not within 10 % of 1.800 V}}]
    list [lrange [crossing_cells $section] 7 12] [dict get $section failed] [llength [dict get $section findings]] \
        [dict get [row_of $section crossing_shifted_high $tap2] value] [dict get [row_of $section crossing_saving $tap2] note]
} -result [list [list 1 failed failed failed failed "shifted A at the low rail failed: Y: output at 0.900 V, not within 10 % of 1.800 V"] \
    [list "tt_025C_1v80 crossing through $tap2, gmin 1e-15, A at 1.2 V: Y: output at 0.900 V, not within 10 % of 1.800 V"] \
    0 {} {low rail 1.2 V from bottom of the shipped input_voltage_range; failed}]

test study-crossing-extrapolated {every figure above 125 C is marked a model extrapolation} -body {
    set section [crossing_case ss_150C_1v60_lv1v20 {2 6} {1 3}]
    list [lindex [split [lindex [lsearch -all -inline -glob [dict get $section lines] "| ss_150C*"] 0] |] end-1] \
        [lsort -unique [lmap row [dict get $section rows] {string match "*model extrapolation*" [dict get $row note]}]] \
        [string match "*a model extrapolation above 125 C" [dict get [lindex [dict get $section findings] 0] found]]
} -result {{ model extrapolation } 1 1}

# LOW RAIL
test study-crossing-low-range {at equal rails the low rail is the bottom of each shifter's shipped input_voltage_range} -body {
    set library [crossing_library range]
    list [::driftaudit::study::crossing_low $library $tap2 tt_025C_1v80] \
        [::driftaudit::study::crossing_low $library $iso4 tt_025C_1v80]
} -result {{1.2 range} {1.35 range}}

test study-crossing-low-rail {at an own corner the low rail is the corner's input rail} -body {
    ::driftaudit::study::crossing_low [crossing_library range] $iso4 tt_025C_1v80_lv1v20
} -result {1.2 rail}

test study-crossing-low-missing {a shifter without input_voltage_range fails at equal rails} -body {
    ::driftaudit::study::crossing_low [crossing_library no_range] $tap2 tt_025C_1v80
} -returnCodes error -result "[file join $crosscases no_range.lib]:3: $tap2 has no input_voltage_range, so the low rail at tt_025C_1v80 cannot be told"

test study-crossing-low-garbled {an input_voltage_range that is not two increasing voltages fails} -body {
    set library [crossing_library garbled_range]
    list [catch {::driftaudit::study::crossing_low $library $tap2 tt_025C_1v80} first] $first \
        [catch {::driftaudit::study::crossing_low $library $iso4 tt_025C_1v80} second] $second \
        [catch {::driftaudit::study::crossing_low [crossing_library high_range] $iso4 tt_025C_1v80} third] $third
} -result [list 1 "[file join $crosscases garbled_range.lib]:3: input_voltage_range of $tap2 is (1.2x, 2.1), not two increasing voltages" \
    1 "[file join $crosscases garbled_range.lib]:13: input_voltage_range of $iso4 is (2.1, 1.2), not two increasing voltages" \
    1 "[file join $crosscases high_range.lib]:13: input_voltage_range of $iso4 is (1.2000000000), not two increasing voltages"]

test study-crossing-low-above {a range that starts at or above VPWR gives no crossing} -body {
    ::driftaudit::study::crossing_low [crossing_library high_range] $tap2 ss_n40C_1v28
} -returnCodes error -result "[file join $crosscases high_range.lib]:3: input_voltage_range of $tap2 starts at 1.3000000000 V, not below VPWR 1.28 V of ss_n40C_1v28, so it gives no low-to-high crossing"

test study-crossing-low-shipped {the shipped tt_025C_1v80 Liberty gives 1.2 V for both shifters} -body {
    set library [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] $shifters]
    lmap cell $shifters {::driftaudit::study::crossing_low $library $cell tt_025C_1v80}
} -result {{1.2 range} {1.2 range}}

# DC POINTS
# Point 1 of tap_2 at tt_025C_1v80_lv1v20, worked out from the log: 1.8 V times
# (1.51087 + 0.00457013 + 2.93596 + 0.760855) pA plus 1.2 V times 0.0187923 pA = 9.40461 pW;
# point 0: 1.8 V times (-0.0000138778 + 0.124989 + 4.48972 + 0.639552) pA plus
# 1.2 V times 0.027563 pA = 9.49072 pW
test study-crossing-point {a DC log gives V times I over every source of both cells} -body {
    set results [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_ok.txt] 0]
    list [dict get $results 0 status] [near 9.49072042e-12 [dict get $results 0 power] 1e-8] \
        [dict get $results 1 status] [near 9.40460999e-12 [dict get $results 1 power] 1e-8]
} -result {ok 1 ok 1}

test study-crossing-point-no-current {a point echo without a current fails that point} -body {
    set results [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_no_current.txt] 0]
    list [dict get $results 0 status] [dict get $results 1]
} -result {ok {status fail reason {no value of ilsvpwrin at the operating point}}}

test study-crossing-point-empty-current {an empty current fails that point} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_empty_current.txt] 0] 1
} -result {status fail reason {no value of ilsvpwrin at the operating point}}

test study-crossing-point-garbled {a current that is not a number fails every point of the deck} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_garbled.txt] 0] 0
} -result [list status fail reason "job case: value '-4.2x-14' of ilsvpwrin is not a number at [file join $crosscases tap2_garbled.txt]:18"]

test study-crossing-point-unfinished {a log without its end fails every point of the deck} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_unfinished.txt] 0] 1
} -result [list status fail reason "job case: ngspice did not reach the end of its deck ([file join $crosscases tap2_unfinished.txt])"]

test study-crossing-point-missing {a point that was not echoed fails} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_one_point.txt] 0] 1
} -result [list status fail reason "point 1 was not echoed in [file join $crosscases tap2_one_point.txt]"]

test study-crossing-point-status {a deck that ngspice ends with an error fails every point} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.2 tap2_ok.txt] 1] 0
} -result [list status fail reason "ngspice exited with status 1 ([file join $crosscases tap2_ok.txt])"]

test study-crossing-point-no-log {a missing log fails every point} -body {
    dict get [::driftaudit::study::crossing_results [crossing_deck_record direct tt_025C_1v80 1.2 absent.log] 0] 1
} -result [list status fail reason "job case: no log [file join $crosscases absent.log]"]

test study-crossing-point-swapped {an echoed input level other than the state's fails} -body {
    set deck [crossing_deck_record $tap2 tt_025C_1v80_lv1v20 1.35 tap2_ok.txt]
    dict get [::driftaudit::study::crossing_results $deck 0] 1
} -result {status fail reason {input at 1.2 V, not the 1.35 V of its state}}

# 1 pA into every source of the direct circuit: 1.8 V times 2 pA from VPB and VPWR, and
# 1.2 V times 1 pA from the input source, 4.8 pW in all
test study-crossing-point-input {the input source's power is counted with the supplies} -body {
    set sources [::driftaudit::study::crossing_sources direct $lv 1.2]
    set values [dict create va 1.2 iin -1e-12 vy 0]
    foreach source $sources {
        dict set values [dict get $source key] -1e-12
    }
    near 4.8e-12 [dict get [::driftaudit::study::crossing_point $values $sources 1.2 {vy 0} 1.8] power]
} -result 1

# FUNCTION CHECK
# Y and X against 10 % of VPWR 1.8 V: 0.18 V off a rail is at the limit. A direct point
# reads vy alone, a shifted point vx and vy.
proc crossing_check {circuit state values} {
    set sources [::driftaudit::study::crossing_sources $circuit $::lv 1.2]
    set echo [dict create va [expr {$state ? 1.2 : 0}] iin 0]
    foreach source $sources {
        dict set echo [dict get $source key] -1e-12
    }
    set result [::driftaudit::study::crossing_point [dict merge $echo $values] $sources \
        [expr {$state ? 1.2 : 0.0}] [::driftaudit::study::crossing_expected $circuit (A) $state] 1.8]
    return [expr {[dict get $result status] eq "ok" ? "ok" : [dict get $result reason]}]
}

test study-crossing-function-receiver {the receiver output within 10 % of its rail passes, just past fails} -body {
    list [crossing_check direct 1 {vy 0.18}] [crossing_check direct 1 {vy 0.181}] \
        [crossing_check direct 0 {vy 1.621}] [crossing_check direct 0 {vy 1.619}]
} -result {ok {Y output at 0.181 V, not within 10 % of 0.000 V} ok {Y output at 1.619 V, not within 10 % of 1.800 V}}

test study-crossing-function-shifter {the shifter output within 10 % of its rail passes, just past fails} -body {
    list [crossing_check $tap2 0 {vx 0.18 vy 1.8}] [crossing_check $tap2 0 {vx 0.181 vy 1.8}] \
        [crossing_check $tap2 1 {vx 1.621 vy 0}] [crossing_check $tap2 1 {vx 1.619 vy 0}]
} -result {ok {X output at 0.181 V, not within 10 % of 0.000 V} ok {X output at 1.619 V, not within 10 % of 1.800 V}}

test study-crossing-function-receiver-shifted {behind the shifter the receiver output is checked as well} -body {
    list [crossing_check $tap2 1 {vx 1.8 vy 0.181}] [crossing_check $tap2 0 {vx 0 vy 1.619}]
} -result {{Y output at 0.181 V, not within 10 % of 0.000 V} {Y output at 1.619 V, not within 10 % of 1.800 V}}

# DECKS
test study-crossing-supplies {the input stage rail sits on the low rail, the other supplies as characterised} -body {
    list [::driftaudit::study::crossing_supplies $tap2 [::driftaudit::corners::get tt_025C_1v80] 1.2] \
        [::driftaudit::study::crossing_supplies $iso4 [::driftaudit::corners::get ss_n40C_1v28] 1.2]
} -result {{VGND 0.0 VPB 1.8 VPWRIN 1.2 VPWR 1.8} {LOWLVPWR 1.2 VGND 0.0 VNB 0.0 VPB 1.28 VPWR 1.28}}

test study-crossing-supplies-other {a cell whose input is not on vlow cannot be crossed} -body {
    ::driftaudit::study::crossing_supplies sky130_fd_sc_hd__lpflow_isobufsrc_8 [::driftaudit::corners::get tt_025C_1v80] 1.2
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_8: the cell table feeds the input stage rail VPWR from vdd, not vlow, so it cannot be set to the low rail}

set deckbuild [file join $crossscratch decks]
set prepared [::driftaudit::plan::prepare tt_025C_1v80 $shifters $deckbuild]
set receiver [::driftaudit::study::crossing_receiver_netlist $deckbuild]

test study-crossing-deck {the shifted deck puts every supply port on its own source and loads the joined copy of lsbuf_lh_isowell_4} -body {
    lassign [::driftaudit::study::crossing_deck $prepared $iso4 1.2 1e-15 $receiver] text sources
    list [regexp -all -line {^v(rx|ls)_\S+ \S+ 0 \S+$} $text] [regexp -line {^vls_lowlvpwr ls_lowlvpwr 0 1.2$} $text] \
        [regexp -line {^vrx_vpwr rx_vpwr 0 1.8$} $text] [regexp -line {^vls_vpwr ls_vpwr 0 1.8$} $text] \
        [string match "*.include \"[file join $deckbuild tt_025C_1v80 $iso4.sp]\"*" $text] \
        [regexp -line {^xls a ls_lowlvpwr ls_vgnd ls_vnb ls_vpb ls_vpwr x } $text] \
        [regexp -line {^xrx x rx_vgnd rx_vnb rx_vpb rx_vpwr y } $text] \
        [regexp -all {gmin=1e-15} $text] [llength $sources]
} -result {9 1 1 1 1 1 1 1 9}

test study-crossing-deck-direct {the direct deck drives the receiver from the source and holds no shifter} -body {
    lassign [::driftaudit::study::crossing_deck $prepared direct 1.2 1e-15 $receiver] text sources
    list [regexp -line {^xrx a rx_vgnd rx_vnb rx_vpb rx_vpwr y } $text] [regexp {xls } $text] \
        [regexp -line {^compose in_a values 0 1.2$} $text] [lmap source $sources {dict get $source key}]
} -result {1 0 1 {irxvgnd irxvnb irxvpb irxvpwr}}

test study-crossing-receiver-netlist {the receiver is copied from the kit's SPICE} -body {
    string trim [fileutil::cat $receiver]
} -result {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends}

test study-crossing-no-shifter {a study without a shifter among its cells fails} -body {
    ::driftaudit::study::crossing [dict create cells {sky130_fd_sc_hd__lpflow_isobufsrc_8}]
} -returnCodes error -result {the crossing needs a level shifter among the studied cells (lsbuf_lh_hl_isowell_tap_2, lsbuf_lh_isowell_4)}

# ONE-POINT COMPARISONS IN NGSPICE
set runbuild [file join $crossscratch runs]
file mkdir $runbuild
set lvprepared [::driftaudit::plan::prepare tt_025C_1v80_lv1v20 $shifters $runbuild]
set lvreceiver [::driftaudit::study::crossing_receiver_netlist $runbuild]

proc crossing_simulate {name text transients dc_points} {
    set deck [file join $::runbuild $name.sp]
    set log [file join $::runbuild $name.log]
    fileutil::writeFile $deck $text
    set status [dict get [::driftaudit::runner::run [list [dict create name $name deck $deck log $log folder $::runbuild \
        transients $transients dc_points $dc_points]] 1 "crossing test"] $name]
    if {$status != 0} {
        return -code error "ngspice exited with $status on $name"
    }
    return $log
}

# Both states of a circuit through the product's deck, in W
proc crossing_states {circuit} {
    lassign [::driftaudit::study::crossing_deck $::lvprepared $circuit 1.2 1e-15 $::lvreceiver] text sources
    set log [crossing_simulate [expr {$circuit eq "direct" ? "direct" : [::driftaudit::study::Short $circuit]}] $text 0 2]
    set deck [dict create name $circuit log $log corner tt_025C_1v80_lv1v20 circuit $circuit low 1.2 \
        sources $sources vdd 1.8 \
        expected [lmap state {0 1} {::driftaudit::study::crossing_expected $circuit (A) $state}]]
    set results [::driftaudit::study::crossing_results $deck 0]
    return [lmap state {0 1} {
        if {[dict get $results $state status] ne "ok"} {
            return -code error "$circuit state $state: [dict get $results $state reason]"
        }
        dict get $results $state power
    }]
}

# The nfet and the pfet of inv_1 placed on their own at the same bias, A at 1.2 V and
# VPWR at 1.8 V, with the power read from the two sources that feed them
test study-crossing-direct-devices {the direct crossing with A at the low rail matches the receiver's two devices alone} -body {
    lassign [crossing_states direct] low high
    set text [join [list "* crossing test: the devices of inv_1 alone" \
        [dict get $lvprepared models] ".temp 25" ".option gmin=1e-15" \
        "vdd vdd 0 1.8" "va a 0 1.2" \
        "xn 0 a y 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" \
        "xp vdd a y vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" \
        ".control" "set num_threads=1" "op" "let power = -1.8 * i(vdd) - 1.2 * i(va)" \
        "echo DA point=0 power=\$&power" "echo DA done" "quit" ".endc" ".end"] \n]
    set alone [dict get [::driftaudit::measure::log [crossing_simulate devices $text 0 1] devices] 0 power]
    list [expr {abs($high - $alone) <= 0.02 * $alone}] [expr {$high > 1e-9}] [expr {abs($low - $alone) > 0.02 * $alone}]
} -result {1 1 1}

# The crossing through lsbuf_lh_isowell_4, whose two states differ by about half, so a swap
# or a doubling shows. A ramps once in a transient and is held for 1 us, and the power of
# every source line of the deck at the end is compared with the DC point of the state it
# ends in. Gear integration is used, because the trapezoidal rule rings on the long steps
# of the hold.
proc crossing_transient {from to} {
    global iso4
    set text [lindex [::driftaudit::study::crossing_deck $::lvprepared $iso4 1.2 1e-15 $::lvreceiver] 0]
    set start [string first ".control" $text]
    set text [string map [list "vin a 0 0" "vin a 0 pwl(0 $from 1n $from 1.1n $to)"] [string range $text 0 [expr {$start - 1}]]]
    set terms [list "- $to * i(vin)\[n\]"]
    set early [list "- $to * i(vin)\[m\]"]
    foreach {line source volts} [regexp -all -inline -line {^(v(?:rx|ls)_\S+) \S+ 0 (\S+)$} $text] {
        lappend terms "- $volts * i($source)\[n\]"
        lappend early "- $volts * i($source)\[m\]"
    }
    append text [join [list ".option method=gear" ".control" "set num_threads=1" "tran 1n 1u" \
        "let n = length(time) - 1" "let m = n" "while time\[m\] > 0.5u" "let m = m - 1" "end" \
        "let power = 0 [join $terms { }]" "let half = 0 [join $early { }]" \
        "let vx = v(x)\[n\]" "echo DA point=0 power=\$&power half=\$&half vx=\$&vx" "echo DA done" "quit" ".endc" ".end"] \n]
    return [dict get [::driftaudit::measure::log [crossing_simulate transient-$to $text 1 0] transient] 0]
}

test study-crossing-shifted-transient {a settled transient of lsbuf_lh_isowell_4 ends on the DC figure of its final state} -body {
    lassign [crossing_states $iso4] low high
    set rising [crossing_transient 0 1.2]
    set falling [crossing_transient 1.2 0]
    list [expr {abs([dict get $rising power] - $high) <= 0.02 * $high}] \
        [expr {abs([dict get $falling power] - $low) <= 0.02 * $low}] \
        [expr {abs([dict get $rising power] - [dict get $rising half]) <= 0.001 * $high}] \
        [expr {abs($high - $low) > 0.02 * max($high, $low) * 2}] \
        [expr {[dict get $rising vx] > 1.62 && [dict get $falling vx] < 0.18}]
} -result {1 1 1 1 1}

test study-crossing-section-run {the section runs both shifters at one corner without a miss, the direct figures written once} -body {
    set build [file join $crossscratch section]
    set corner tt_025C_1v80_lv1v20
    set context [dict create build $build corners [list $corner] cells $shifters leftout {} workers 2 \
        libraries [dict create $corner [dict create kit [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] $shifters]]]]
    set section [::driftaudit::study::crossing $context]
    list [dict get $section failed] [llength [lsearch -all -glob [dict get $section lines] "| $corner | lsbuf*"]] \
        [llength [dict get $section findings]] [llength [glob -directory [file join $build study crossing] *.log]] \
        [lsort [lmap row [dict get $section rows] {expr {[dict get $row cell] eq "sky130_fd_sc_hd__inv_1" ? [dict get $row figure] : [continue]}}]]
} -result {{} 2 2 3 {crossing_direct_bit crossing_direct_high crossing_direct_low}}

file delete -force $scratch
file delete -force $crossscratch
cleanupTests
