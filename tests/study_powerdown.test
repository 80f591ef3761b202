package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] study_setup.tcl]

# INPUT DOMAIN POWERED DOWN
set pdcases [file join $root tests cases study powerdown]
set pdscratch [fileutil::maketempdir -prefix driftaudit_study_powerdown]
set tap2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set iso4 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set crossing tt_025C_1v80_lv1v20

# tap_2 at the crossing corner with VPWRIN powered at 1.2 V, as powerdown_cases gives it
proc tap2_case {} {
    global tap2 crossing
    set record [dict merge [::driftaudit::corners::get $crossing] {vlow 1.2}]
    return [dict create cell $tap2 corner $crossing vdd 1.8 low 1.2 source corner record $record \
        supplies [::driftaudit::plan::supplies $tap2 $record] input VPWRIN \
        groups {vpwr {VPWR VPB} input VPWRIN} extrapolated 0]
}

proc pd_log {name} {
    return [file join $::pdcases $name.txt]
}

proc pd_figures {name} {
    set case [tap2_case]
    return [::driftaudit::study::powerdown_figures $case [::driftaudit::study::powerdown_read [pd_log $name] job $case]]
}

# A held state at VPWR 2.0 V, where 10 % is 0.2 V
proc held {args} {
    return [dict merge [dict create failed "" vx 0.0 vfirst 2.0 vsecond 0.1 vpwr 1e-11 input 0.0 \
        total 1e-11 leakage 5e-12] $args]
}

# One run at VPWR 2.0 V with both start states
proc pd_result {args} {
    global tap2
    set result [dict create cell $tap2 corner $::crossing vdd 2.0 low 1.2 input VPWRIN extrapolated 0 \
        hold 1.0 failed "" dc {vx 2.0 vfirst 1.7 vsecond 1.7 total 7e-12 metastable 1} \
        starts [dict create 0 [held] 1 [held vx 2.0 vfirst 0.1 vsecond 2.0 vpwr 4e-12 total 4e-12]]]
    return [dict merge $result $args]
}

proc findings_of {result level} {
    lindex [::driftaudit::study::powerdown_state_rows $result $level [dict get $result starts $level]] 2
}

# RULES
test study-powerdown-rail-low {X exactly 10 % of VPWR above 0 V sits at a rail, and just past it does not} -body {
    list [::driftaudit::study::powerdown_at_rail 0.2 2.0] [::driftaudit::study::powerdown_at_rail 0.2001 2.0] \
        [::driftaudit::study::powerdown_at_rail -0.2001 2.0]
} -result {1 0 0}

test study-powerdown-rail-high {X exactly 10 % of VPWR below VPWR sits at a rail, and just past it does not} -body {
    list [::driftaudit::study::powerdown_at_rail 1.8 2.0] [::driftaudit::study::powerdown_at_rail 1.7999 2.0] \
        [::driftaudit::study::powerdown_at_rail 2.2001 2.0]
} -result {1 0 0}

test study-powerdown-off-finding {a held X just past 10 % off either rail is a finding, at exactly 10 % it is not} -body {
    lmap vx {0.2 0.2001 1.8 1.7999} {
        set result [pd_result starts [dict create 0 [held vx $vx] 1 [held vx 2.0 vfirst 0.1 vsecond 2.0 vpwr 4e-12]]]
        lmap finding [findings_of $result 0] {dict get $finding pin}
    }
} -result {{} X {} X}

# 2^-40 W keeps ten times the leakage exact in binary
test study-powerdown-power-limit {held VPWR power at exactly ten times the powered-on leakage passes, just past it rises} -body {
    set leakage [expr {2.0 ** -40}]
    list [::driftaudit::study::powerdown_rises [expr {10 * $leakage}] $leakage] \
        [::driftaudit::study::powerdown_rises [expr {10 * $leakage * (1 + 1e-6)}] $leakage] \
        [::driftaudit::study::powerdown_rises [expr {0.1 * $leakage}] $leakage]
} -result {0 1 0}

test study-powerdown-power-finding {the finding gives the held power, its ratio and the limit} -body {
    set result [pd_result starts [dict create 0 [held vpwr 50.1e-12 leakage 5e-12] \
        1 [held vx 2.0 vfirst 0.1 vsecond 2.0 vpwr 4e-12 leakage 5e-12]]]
    set finding [lindex [findings_of $result 0] 0]
    list [llength [findings_of $result 0]] [dict get $finding pin] [dict get $finding found] [dict get $finding implied]
} -result {1 VPWR {50.1 pW on VPWR and VPB, 10.0 times the powered-on leakage} {at most 10 times the powered-on leakage of 5 pW}}

test study-powerdown-fix {the fix names the other start state when it breaks no rule, and the rail otherwise} -body {
    set result [pd_result starts [dict create 0 [held vpwr 1e-9] 1 [held vx 2.0 vfirst 0.1 vsecond 2.0 vpwr 4e-12]]]
    set clean [dict get [lindex [findings_of $result 0] 0] fix]
    dict set result starts 1 vpwr 1e-9
    set neither [dict get [lindex [findings_of $result 0] 0] fix]
    list $clean $neither
} -result {{hold the input domain's isolation with the shifter's input clamped high while the domain is off (from A the held state at tt_025C_1v80_lv1v20 has X at 2.000 V and 4 pW on VPWR), or keep the input rail on while VPWR is on. An isolation cell after the shifter clamps X but leaves this current in the shifter} {keep the input rail on while VPWR is on. An isolation cell after the shifter clamps X but leaves this current in the shifter}}

test study-powerdown-metastable {latch nodes exactly 10 % of VPWR apart are metastable in either order, just past it they are not} -body {
    lmap {first second} {0.25 0.45 0.45 0.25 0.25 0.4501 0.4501 0.25} {
        ::driftaudit::study::powerdown_metastable $first $second 2.0
    }
} -result {1 1 0 0}

test study-powerdown-ratio-zero {no ratio is taken to a powered-on leakage of zero} -body {
    ::driftaudit::study::powerdown_ratio 1e-9 0.0
} -returnCodes error -result {the powered-on leakage is 0 W, so no ratio can be taken}

test study-powerdown-ratio-garbled {a figure that is not a number fails} -body {
    ::driftaudit::study::powerdown_ratio 1e-9x 1e-12
} -returnCodes error -result {expected number but got "1e-9x"}

# SETTLING
test study-powerdown-settle-voltage {a node that moves exactly 1 % of VPWR has settled, just past it has not} -body {
    list [::driftaudit::study::powerdown_unsettled {vx 0.0} {vx 0.02} 2.0] \
        [::driftaudit::study::powerdown_unsettled {vx 0.02} {vx 0.0} 2.0] \
        [::driftaudit::study::powerdown_unsettled {vx 0.0} {vx 0.0201} 2.0] \
        [::driftaudit::study::powerdown_unsettled {vx 0.0201} {vx 0.0} 2.0]
} -result {{} {} {{vx from 0 V to 0.0201 V}} {{vx from 0.0201 V to 0 V}}}

test study-powerdown-settle-current {a current settles within 1 % of its end value or 1 fA, whichever is larger} -body {
    list [::driftaudit::study::powerdown_unsettled {ivpwr -1.01e-9} {ivpwr -1e-9} 2.0] \
        [::driftaudit::study::powerdown_unsettled {ivpwr -1.0101e-9} {ivpwr -1e-9} 2.0] \
        [::driftaudit::study::powerdown_unsettled {ivpwr -2e-15} {ivpwr -1.5e-15} 2.0] \
        [::driftaudit::study::powerdown_unsettled {ivpwr -3e-15} {ivpwr -1.5e-15} 2.0]
} -result {{} {{ivpwr from -1.01e-09 A to -1e-09 A}} {} {{ivpwr from -3e-15 A to -1.5e-15 A}}}

test study-powerdown-settle-missing {a late point without a value of the end fails} -body {
    ::driftaudit::study::powerdown_unsettled {vx 1.0} {vx 1.0 vfirst 0.5} 2.0
} -returnCodes error -result {no late value of vfirst}

# LOGS
# Hand figures from tap2_ok.txt, point 1 (start) and 3 (end) of the run from !A:
# VPWR and VPB at the end, 1.8 * (7.46173e-10 + 3.13123e-12) = 1.348747e-9 W; the
# powered-on leakage 1.8 * 4.48978e-12 + 1.2 * 2.7563e-14 + 1.8 * 6.39554e-13 = 9.2658768e-12 W.
test study-powerdown-log {the held state from !A against a hand calculation} -body {
    set state [dict get [pd_figures tap2_ok] starts 0]
    list [dict get $state failed] [dict get $state vx] [dict get $state vsecond] \
        [near 1.3487470e-9 [dict get $state vpwr] 1e-6] [near 9.2658768e-12 [dict get $state leakage] 1e-6] \
        [expr {[dict get $state input] == 0}] [near [dict get $state vpwr] [dict get $state total] 1e-12]
} -result {{} 2.12318E-09 0.338912 1 1 1 1}

test study-powerdown-log-dc {the DC point of the log is rejected as metastable} -body {
    set dc [dict get [pd_figures tap2_ok] dc]
    list [dict get $dc metastable] [dict get $dc vfirst] [dict get $dc vsecond] [near 7.1241e-12 [dict get $dc total] 1e-4]
} -result {1 1.59464 1.59464 1}

test study-powerdown-log-no-end {a log without its closing line fails} -body {
    pd_figures tap2_no_done
} -returnCodes error -result "job job: ngspice did not reach the end of its deck ([pd_log tap2_no_done])"

test study-powerdown-log-garbled {a value that is not a number fails} -body {
    pd_figures tap2_garbled
} -returnCodes error -match glob -result "job job: value '2.12318E-09x' of vx is not a number at *tap2_garbled.txt:45"

test study-powerdown-log-no-node {a missing latch node voltage fails} -body {
    pd_figures tap2_no_node
} -returnCodes error -result "job job: point 6 has no value of vfirst in [pd_log tap2_no_node]"

test study-powerdown-log-no-point {a missing point fails} -body {
    pd_figures tap2_no_point
} -returnCodes error -result "job job: no point 4 in [pd_log tap2_no_point]"

test study-powerdown-log-unsettled {an unsettled end fails and gives no value} -body {
    set figures [pd_figures tap2_unsettled]
    set result [dict merge [tap2_case] $figures [dict create hold 1.0 failed ""]]
    set section [::driftaudit::study::powerdown_section [list $result]]
    list [dict get $figures starts 0 failed] [dict get $figures starts 1 failed] \
        [lsearch -all -inline -glob [dict get $section lines] "| tt_025C_1v80_lv1v20 | 1.20 V | !A |*"] \
        [dict get $section failed] [llength [lsearch -all -inline -glob [lmap row [dict get $section rows] {dict get $row arc}] !A]]
} -result {{not settled: vsecond from 0.296 V to 0.3389 V} {} {{| tt_025C_1v80_lv1v20 | 1.20 V | !A | failed | | | | | | | | |}} {{lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80_lv1v20 from !A: not settled: vsecond from 0.296 V to 0.3389 V}} 0}

# SECTION
test study-powerdown-held-metastable {a held state with its latch nodes within 10 % is rejected with its node voltages} -body {
    set case [tap2_case]
    set read [::driftaudit::study::powerdown_read [pd_log tap2_ok] job $case]
    dict set read starts 0 end vfirst 1.0
    dict set read starts 0 end vsecond 0.83
    dict set read starts 0 late vfirst 1.0
    dict set read starts 0 late vsecond 0.83
    set result [dict merge $case [::driftaudit::study::powerdown_figures $case $read] [dict create hold 1.0 failed ""]]
    set section [::driftaudit::study::powerdown_section [list $result]]
    list [lsearch -all -inline -glob [dict get $section lines] "| tt_025C_1v80_lv1v20 | 1.20 V | !A |*"] \
        [dict get $section failed] [llength [dict get $section findings]]
} -result {{{| tt_025C_1v80_lv1v20 | 1.20 V | !A | rejected as metastable | 1.000 | 0.830 | | | | | | |}} {{lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80_lv1v20 from !A: metastable: latch nodes at 1.000 V and 0.830 V}} 0}

test study-powerdown-section {the table, the rejected DC point, the rows and the finding of one run} -body {
    set result [dict merge [tap2_case] [pd_figures tap2_ok] [dict create hold 1.0 failed ""]]
    set section [::driftaudit::study::powerdown_section [list $result]]
    list [lsearch -all -inline -glob [dict get $section lines] "| tt_025C_1v80_lv1v20 |*"] \
        [lmap row [dict get $section rows] {string cat [dict get $row figure] / [dict get $row arc] = [dict get $row value]}] \
        [lmap finding [dict get $section findings] {dict get $finding source}] [dict get $section failed]
} -result {{{| tt_025C_1v80_lv1v20 | 1.20 V | !A | 0.000 | 1.800 | 0.339 | 1349 | 0 | 1349 | 9.266 | 146 | yes |} {| tt_025C_1v80_lv1v20 | 1.20 V | A | 1.800 | 0.339 | 1.800 | 4.206 | 0 | 4.206 | 6.677 | 0.63 | yes |} {| tt_025C_1v80_lv1v20 | 1.800 | 1.595 | 1.595 | 7.124 | rejected as metastable |}} {powerdown_held_x/!A=0.000 powerdown_vpwr_power/!A=1349 powerdown_input_power/!A=0 powerdown_total_power/!A=1349 powerdown_powered_leakage/!A=9.266 powerdown_ratio/!A=146 powerdown_held_x/A=1.800 powerdown_vpwr_power/A=4.206 powerdown_input_power/A=0 powerdown_total_power/A=4.206 powerdown_powered_leakage/A=6.677 powerdown_ratio/A=0.63 powerdown_dc_x/dc=1.800 powerdown_dc_total_power/dc=7.124} {{study tt_025C_1v80_lv1v20}} {}}

test study-powerdown-extrapolated {a corner above 125 C is marked in the table and in every row} -body {
    set result [dict merge [tap2_case] [pd_figures tap2_ok] [dict create hold 1.0 failed "" extrapolated 1]]
    set section [::driftaudit::study::powerdown_section [list $result]]
    list [llength [lsearch -all -glob [dict get $section lines] "| tt_025C_1v80_lv1v20 (model extrapolation) |*"]] \
        [llength [lsearch -all -not -glob [lmap row [dict get $section rows] {dict get $row note}] "*, model extrapolation"]]
} -result {3 0}

test study-powerdown-run-failed {a run that failed is listed and gives no figure} -body {
    set section [::driftaudit::study::powerdown_section [list [dict merge [tap2_case] {hold 1.0 failed {ngspice exited with status 1}}]]]
    list [lsearch -all -inline -glob [dict get $section lines] "| tt_025C_1v80_lv1v20 |*"] [dict get $section rows] [dict get $section failed]
} -result {{{| tt_025C_1v80_lv1v20 | 1.20 V | both | failed | | | | | | | | |}} {} {{lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80_lv1v20: ngspice exited with status 1}}}

# RAILS AND LATCH
test study-powerdown-low-corner {a corner's input rail below VPWR is the powered rail} -body {
    set library [::driftaudit::liberty::read [file join $pdcases range.lib] [list $tap2]]
    ::driftaudit::study::powerdown_low $library $tap2 [::driftaudit::corners::get $crossing]
} -result {1.2 corner}

test study-powerdown-low-range {with equal rails the powered rail is the bottom of the shipped input_voltage_range} -body {
    set library [::driftaudit::liberty::read [file join $pdcases range.lib] [list $tap2]]
    ::driftaudit::study::powerdown_low $library $tap2 [::driftaudit::corners::get tt_025C_1v80]
} -result {1.35 range}

test study-powerdown-low-garbled {a garbled, absent or too high input_voltage_range fails} -body {
    lmap name {range_garbled range_absent range_high} {
        set library [::driftaudit::liberty::read [file join $pdcases $name.lib] [list $tap2]]
        catch {::driftaudit::study::powerdown_low $library $tap2 [::driftaudit::corners::get tt_025C_1v80]} message
        file tail $message
    }
} -result {{range_garbled.lib: input_voltage_range of sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 is '1.35', not one pair of numbers} {range_absent.lib: input_voltage_range of sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 is '', not one pair of numbers} {range_high.lib: input_voltage_range of sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 starts at 1.8000000000 V, not between 0 and VPWR at 1.80 V}}

test study-powerdown-groups {VPWR is booked with its related_bias_pin} -body {
    ::driftaudit::study::powerdown_groups [::driftaudit::liberty::read [file join $pdcases range.lib] [list $tap2]] $tap2
} -result {vpwr {VPWR VPB} input VPWRIN}

test study-powerdown-latch-kit {the latch nodes are the cross-coupled pair of both shifters in the kit SPICE} -body {
    ::driftaudit::study::powerdown_latch_check [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $tap2 $iso4]]
} -result {}

test study-powerdown-latch-wrong {nodes that are not the cross-coupled pair fail} -body {
    set subckts [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $tap2]]
    dict set subckts $tap2 [::driftaudit::netlist::rename_net [dict get $subckts $tap2] a_620_911# a_999_1#]
    ::driftaudit::study::powerdown_latch_check $subckts
} -returnCodes error -result "$tap2: no pfet gated by a_714_47# pulls a_620_911# to VPWR in the kit SPICE, so a_714_47# and a_620_911# are not its latch"

# RERUNS
# A first hold of 10 ms ends while the latch node of the run from !A still climbs.
proc rerun_with {hold reruns} {
    set saved [list $::driftaudit::study::powerdown_hold $::driftaudit::study::powerdown_reruns]
    set ::driftaudit::study::powerdown_hold $hold
    set ::driftaudit::study::powerdown_reruns $reruns
    try {
        set context [dict create build $::pdscratch corners [list $::crossing] workers 2]
        set result [lindex [::driftaudit::study::powerdown_runs $context [list [tap2_case]]] 0]
    } finally {
        lassign $saved ::driftaudit::study::powerdown_hold ::driftaudit::study::powerdown_reruns
    }
    return $result
}

test study-powerdown-rerun-settles {an unsettled run is run again with a hold ten times longer until it settles} -body {
    set result [rerun_with 0.01 2]
    list [dict get $result hold] [dict get $result failed] [dict get $result starts 0 failed] [dict get $result starts 1 failed] \
        [lsort [lmap path [glob -directory [file join $pdscratch study powerdown] *.log] {file tail $path}]]
} -result {1.0 {} {} {} {lsbuf_lh_hl_isowell_tap_2-tt_025C_1v80_lv1v20-0.log lsbuf_lh_hl_isowell_tap_2-tt_025C_1v80_lv1v20-1.log lsbuf_lh_hl_isowell_tap_2-tt_025C_1v80_lv1v20-2.log}}

test study-powerdown-rerun-fails {a run still unsettled after its last rerun fails} -body {
    set result [rerun_with 0.01 1]
    list [dict get $result hold] [string match "not settled: vsecond from *" [dict get $result starts 0 failed]]
} -result {0.1 1}

# ONE-POINT COMPARISON
# The held state from !A is run as the study runs it and compared with a DC point whose
# nodeset puts the latch at the held levels, within 10 % for the total power and 10 % of
# VPWR for X. The plain DC point must lie further from the held power than that.
test study-powerdown-second-run {the held state against a DC point from a nodeset at its latch levels} -body {
    set case [tap2_case]
    set prepared [::driftaudit::plan::prepare $crossing [list $tap2] $pdscratch]
    set jobs {}
    foreach name {held nodeset} transients [list [llength $::driftaudit::study::powerdown_starts] 0] {
        lappend jobs [dict create name $name deck [file join $pdscratch $name.sp] log [file join $pdscratch $name.log] folder $pdscratch \
            transients $transients dc_points 1]
    }
    fileutil::writeFile [file join $pdscratch held.sp] [::driftaudit::study::powerdown_deck $prepared $case 1.0]
    set statuses [::driftaudit::runner::run [lrange $jobs 0 0] 1 held]
    set figures [::driftaudit::study::powerdown_figures $case \
        [::driftaudit::study::powerdown_read [file join $pdscratch held.log] held $case]]
    set held [dict get $figures starts 0]

    # Second run
    set supplies [dict merge [dict get $case supplies] {VPWRIN 0.0}]
    set probes [list vx v(x) vfirst v(xdut.a_714_47#) vsecond v(xdut.a_620_911#)]
    foreach {port volts} $supplies {
        lappend probes i[string tolower $port] i(v[string tolower $port])
    }
    set values [join [lmap {key probe} $probes {string cat "let $key = $probe"}] \n]
    append values "\necho DA point=0 [join [lmap {key probe} $probes {string cat $key {=$&} $key}] { }]"
    fileutil::writeFile [file join $pdscratch nodeset.sp] [::driftaudit::decks::fill \
        [fileutil::cat [file join $pdcases nodeset.sp]] [list @CELL@ $tap2 @CORNER@ $crossing \
        @MODELS@ [dict get $prepared models] @NETLIST@ [dict get $prepared netlists $tap2] @TEMP@ 25 \
        @SUPPLIES@ [::driftaudit::decks::supply_lines $supplies] @PORT_NODES@ [string tolower [dict get [::driftaudit::cells::get $tap2] ports]] \
        @NODESET@ [format "v(xdut.a_714_47#)=%.6g v(xdut.a_620_911#)=%.6g" [dict get $held vfirst] [dict get $held vsecond]] \
        @VALUES@ $values]]
    dict set statuses {*}[::driftaudit::runner::run [lrange $jobs 1 1] 1 nodeset]
    set second [dict get [::driftaudit::measure::log [file join $pdscratch nodeset.log] nodeset] 0]
    set power [::driftaudit::study::powerdown_power $second $supplies [dict keys $supplies]]
    set dc [dict get $figures dc total]
    list $statuses [dict get $held failed] [expr {abs([dict get $second vx] - [dict get $held vx]) <= 0.18}] \
        [expr {abs($power - [dict get $held total]) <= 0.1 * [dict get $held total]}] \
        [expr {abs($dc - [dict get $held total]) > 0.1 * [dict get $held total]}] \
        [dict get $figures dc metastable]
} -result {{held 0 nodeset 0} {} 1 1 1 1}

file delete -force $scratch
file delete -force $pdscratch
cleanupTests
