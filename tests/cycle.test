package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells models netlist runner cycle report rails} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases cycle]
set kitlib [file join $root tests fixtures cycle isobufsrc_8_tt_025C_1v80.lib]
set shipped [::driftaudit::corners::libfile tt_025C_1v80]
set scratch [fileutil::maketempdir -prefix driftaudit_cycle]

# HELPERS

proc case {name} {
    return [file join $::cases $name]
}

proc near {expected actual share} {
    expr {abs($actual - $expected) <= $share * abs($expected)}
}

proc report {name {period 10}} {
    ::driftaudit::cycle::report_energy [fileutil::cat [case $name]] $period
}

proc rounded {result} {
    dict map {key value} $result {format %.6g $value}
}

# A subckt of switches.sp in place of the buffer, at the crossing corner
proc switches {cell} {
    dict create cell $cell netlist [case switches.sp] ports {A SLEEP VGND VNB VPB VPWR X} \
        models "* no device models" corner [::driftaudit::corners::get tt_025C_1v80_lv1v20]
}

# Runs SCRIPT with PATH holding an empty folder only
proc without_path {script} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::scratch empty]
    file mkdir $::env(PATH)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# The kit fixture edited as text, written to the scratch folder
proc edited_kit {name mapping} {
    set text [string map $mapping [fileutil::cat $::kitlib]]
    if {$text eq [fileutil::cat $::kitlib]} {
        error "edit of $name changed nothing"
    }
    set path [file join $::scratch $name.lib]
    fileutil::writeFile $path $text
    return $path
}

# The kit fixture under a library name of its own, with other leakage in the two states
# of the cycle: (1.8814302 pW + 9.0574920 pW) / 2 = 5.4694611 pW against the kit's
# (4.1854 pW + 16.8970 pW) / 2 = 10.5412 pW
proc ours {{name ours} {mapping {}}} {
    edited_kit $name [concat {
        {library ("sky130_fd_sc_hd__tt_025C_1v80")} {library ("ours")}
        {value : 0.0041854000;} {value : 0.0018814302;}
        {value : 0.0168970000;} {value : 0.0090574920;}
    } $mapping]
}

# Every message of SCRIPT run over the argument lists in CASES, or "no error"
proc messages {cases script} {
    lmap arguments $cases {
        if {[catch [list apply [list arguments $script] $arguments] message]} {
            set message
        } else {
            string cat "no error"
        }
    }
}

# The kit fixture without its internal_power groups
proc kit_without_power {} {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    set lib [::driftaudit::liberty::read $::kitlib [list $cell]]
    set group [dict get $lib cells $cell]
    set items {}
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"} {
            set pin [lindex $item 1]
            dict set pin items [lmap entry [dict get $pin items] {
                if {[lindex $entry 0] eq "group" && [dict get [lindex $entry 1] type] eq "internal_power"} {
                    continue
                }
                set entry
            }]
            set item [list group $pin]
        }
        lappend items $item
    }
    dict set group items $items
    set header [dict get $lib header]
    dict set header items [concat [dict get $header items] [list [list group $group]]]
    set path [file join $::scratch no_power.lib]
    fileutil::writeFile $path [::driftaudit::liberty::format $header]
    return $path
}

# REPORT READING
test cycle-report-ok {a report's watts become energies of one 10 ns period in pJ} -body {
    rounded [report report_ok.txt]
} -result {energy 0.1324 internal 0.1 switching 0.0324 leakage 1e-07}

test cycle-report-period {a 20 ns period doubles every energy} -body {
    rounded [report report_ok.txt 20]
} -result {energy 0.2648 internal 0.2 switching 0.0648 leakage 2e-07}

test cycle-report-garbled {a Total line with -nan fails} -body {
    report report_garbled.txt
} -returnCodes error -match glob -result {OpenSTA Total line does not read as four powers: Total*-nan*}

test cycle-report-no-total {a report without its Total line fails} -body {
    report report_no_total.txt
} -returnCodes error -result {OpenSTA report has 0 Total lines, not one}

test cycle-report-warning {a report after an OpenSTA warning fails} -body {
    report report_warning.txt
} -returnCodes error -match glob -result {OpenSTA: Warning 1245:*}

test cycle-report-sum {a Total that is not the sum of its groups fails} -body {
    report report_wrong_sum.txt
} -returnCodes error -match glob -result {OpenSTA total 1.424001e-05 W is not the sum *}

test cycle-report-units {a time unit of 1ps fails} -body {
    report report_ps.txt
} -returnCodes error -result {OpenSTA time unit is 1ps, not 1ns}

test cycle-report-milliwatts {a power table not in Watts fails} -body {
    report report_milliwatts.txt
} -returnCodes error -result {OpenSTA report has no power table in Watts}

test cycle-report-no-internal {a report without internal power fails} -body {
    report report_no_internal.txt
} -returnCodes error -match glob -result {OpenSTA reports no internal power*}

test cycle-report-empty {an empty text fails} -body {
    ::driftaudit::cycle::report_energy "" 10
} -returnCodes error -result {OpenSTA report gives no time unit}

test cycle-report-period-zero {a zero period fails} -body {
    report report_ok.txt 0
} -returnCodes error -result {period '0' is not a positive number}

# COMPARISON
test cycle-compare-above-past {5.01 % above a 1 pJ ngspice energy fails} -body {
    dict get [::driftaudit::cycle::compare 1.0501 1.0] status
} -result fail

test cycle-compare-above-inside {4.99 % above passes} -body {
    dict get [::driftaudit::cycle::compare 1.0499 1.0] status
} -result pass

test cycle-compare-below-past {5.01 % below fails} -body {
    dict get [::driftaudit::cycle::compare 0.9499 1.0] status
} -result fail

test cycle-compare-below-inside {4.99 % below passes} -body {
    dict get [::driftaudit::cycle::compare 0.9501 1.0] status
} -result pass

test cycle-compare-percent-bound {at 1 pJ the bound is 5 % of the ngspice energy} -body {
    set result [::driftaudit::cycle::compare 1.0499 1.0]
    list [format %.4f [dict get $result error_pct]] [format %.4f [dict get $result bound_fj]]
} -result {4.9900 50.0000}

test cycle-compare-floor {at 10 fJ the 1 fJ floor is the bound, above and below} -body {
    lmap opensta {0.0111 0.0109 0.0091 0.0089} {
        set result [::driftaudit::cycle::compare $opensta 0.010]
        list [dict get $result status] [format %.3f [dict get $result bound_fj]]
    }
} -result {{fail 1.000} {pass 1.000} {pass 1.000} {fail 1.000}}

test cycle-compare-keys {the result holds both energies, the error, the bound, the status and a text} -body {
    set result [::driftaudit::cycle::compare 0.9501 1.0]
    list [dict keys $result] [dict get $result text]
} -result {{opensta ngspice error_pct bound_fj status text} {OpenSTA 0.9501 pJ, ngspice 1.0000 pJ, difference -49.90 fJ (-4.99 %), bound 50.00 fJ: pass}}

test cycle-compare-missing {a missing, garbled, zero or negative energy fails, on either side} -body {
    messages {{"" 1.0} {1.0 ""} {abc 1.0} {1.0 NaN} {0 1.0} {1.0 -0.1}} {
        ::driftaudit::cycle::compare {*}$arguments
    }
} -result {{OpenSTA energy '' is not a positive number} {ngspice energy '' is not a positive number} {OpenSTA energy 'abc' is not a positive number} {ngspice energy 'NaN' is not a positive number} {OpenSTA energy '0' is not a positive number} {ngspice energy '-0.1' is not a positive number}}

# OPENSTA
test cycle-opensta-grid {on a grid point the kit's figures are the A pin and A to X tables, both edges, and half of each leakage with SLEEP low} -body {
    set result [::driftaudit::cycle::opensta [list $kitlib] 0.0531329 0.004718581 10]
    # A pin rise and fall, then A to X rise and fall, at slew 0.0531329 ns and load 0.0047186 pF
    set internal [expr {0.0297441 + 0.0376467 + 0.0532104 + 0.0273087}]
    set switching [expr {0.004718581 * 1.8 * 1.8}]
    set leakage [expr {(0.0041854 + 0.0168970) / 2 * 10 * 1e-6}]
    list [near $internal [dict get $result internal] 1e-5] \
        [near $switching [dict get $result switching] 1e-5] \
        [near $leakage [dict get $result leakage] 1e-5]
} -result {1 1 1}

test cycle-opensta-switching {the switching group is C VPWR^2, one rise and one fall of X, at two loads} -body {
    lmap load {0.01 0.02} {
        format %.6f [dict get [::driftaudit::cycle::opensta [list $kitlib] 0.07 $load 10] switching]
    }
} -result {0.032400 0.064800}

test cycle-opensta-no-tool {OpenSTA missing from PATH fails} -body {
    without_path {::driftaudit::cycle::opensta [list $kitlib] 0.07 0.01 10}
} -returnCodes error -result {sta is not on PATH}

test cycle-opensta-no-lib {a missing Liberty file fails, first or last} -body {
    messages [list [list [file join $scratch none.lib] $kitlib] [list $kitlib [file join $scratch none.lib]]] {
        ::driftaudit::cycle::opensta $arguments 0.07 0.01 10
    }
} -result [lrepeat 2 "Liberty [file join $scratch none.lib] not found"]

test cycle-opensta-no-libs {an empty list of libraries fails} -body {
    ::driftaudit::cycle::opensta {} 0.07 0.01 10
} -returnCodes error -result {OpenSTA is given no Liberty to read}

test cycle-opensta-garbled-lib {a Liberty that OpenSTA cannot read fails} -body {
    ::driftaudit::cycle::opensta [list [case garbled.lib]] 0.07 0.01 10
} -returnCodes error -match glob -result {sta failed: Error: * */garbled.lib line 7, syntax error}

test cycle-opensta-warned-lib {a Liberty that OpenSTA warns about fails} -body {
    set lib [edited_kit sideways {"positive_unate" "sideways_unate"}]
    ::driftaudit::cycle::opensta [list $lib] 0.07 0.01 10
} -returnCodes error -match glob -result {OpenSTA: Warning * unknown timing_sense sideways_unate.}

test cycle-opensta-no-power {a Liberty without internal_power fails} -body {
    ::driftaudit::cycle::opensta [list [kit_without_power]] 0.07 0.01 10
} -returnCodes error -match glob -result {OpenSTA reports no internal power*}

test cycle-opensta-arguments {a zero slew, a negative load or a worded period fails} -body {
    messages {{0 0.01 10} {0.07 -0.01 10} {0.07 0.01 ten}} {
        ::driftaudit::cycle::opensta [list $::kitlib] {*}$arguments
    }
} -result {{slew '0' is not a positive number} {load '-0.01' is not a positive number} {period 'ten' is not a positive number}}

# NGSPICE ON SWITCHES
# VPWR charges the load on the rise of A and the inner 3 fF on the fall, so one cycle
# draws (C + 3 fF) VPWR^2 from VPWR.
test cycle-switches-energy {one cycle of the switches draws (C + 3 fF) VPWR^2, at two loads} -body {
    lmap load {0.01 0.02} {
        set result [::driftaudit::cycle::simulate [switches switches] 0.07 $load 10]
        near [expr {($load + 0.003) * 1.8 * 1.8}] [dict get $result energy] 0.01
    }
} -result {1 1}

test cycle-switches-vpb {VPB of the switches delivers nothing} -body {
    dict get [::driftaudit::cycle::simulate [switches switches] 0.07 0.01 10] vpb
} -result 0.0

# X settles with a time constant of 2 kohm times the load. A load of 0.4748 pF leaves
# 0.95 % of VPWR when A starts to fall, and 0.4850 pF leaves 1.04 %.
test cycle-window-rise-inside {X within 1 % of VPWR after the rise passes} -body {
    set result [::driftaudit::cycle::simulate [switches slow_rise] 0.07 0.4748 10]
    expr {abs([dict get $result xhigh] - 1.8) < 0.018}
} -result 1

test cycle-window-rise-past {X more than 1 % under VPWR after the rise fails} -body {
    ::driftaudit::cycle::simulate [switches slow_rise] 0.07 0.4850 10
} -returnCodes error -match glob -result {X at 1.78* V when A starts to fall, not within 1 % of 1.80 V}

# After the fall, 0.5285 pF leaves 0.95 % of VPWR at the end of the period and 0.5401 pF
# leaves 1.05 %.
test cycle-window-fall-inside {X within 1 % of 0 V after the fall passes} -body {
    set result [::driftaudit::cycle::simulate [switches slow_fall] 0.07 0.528536 10]
    format %.4f [dict get $result xlow]
} -result 0.0171

test cycle-window-fall-past {X more than 1 % over 0 V after the fall fails} -body {
    ::driftaudit::cycle::simulate [switches slow_fall] 0.07 0.540146 10
} -returnCodes error -match glob -result {X at 0.01* V at the end of the period, not within 1 % of 0 V}

# The other side of each level: X 0.99 % and 1.01 % of VPWR over VPWR after the rise, and
# under 0 V after the fall.
test cycle-window-over-inside {X 0.99 % over VPWR after the rise passes} -body {
    format %.5f [dict get [::driftaudit::cycle::simulate [switches over_inside] 0.07 0.01 10] xhigh]
} -result 1.81782

test cycle-window-over-past {X 1.01 % over VPWR after the rise fails} -body {
    ::driftaudit::cycle::simulate [switches over_past] 0.07 0.01 10
} -returnCodes error -result {X at 1.8182 V when A starts to fall, not within 1 % of 1.80 V}

test cycle-window-under-inside {X 0.99 % of VPWR under 0 V after the fall passes} -body {
    format %.5f [dict get [::driftaudit::cycle::simulate [switches under_inside] 0.07 0.01 10] xlow]
} -result -0.01782

test cycle-window-under-past {X 1.01 % of VPWR under 0 V after the fall fails} -body {
    ::driftaudit::cycle::simulate [switches under_past] 0.07 0.01 10
} -returnCodes error -result {X at -0.0182 V at the end of the period, not within 1 % of 0 V}

test cycle-ngspice-short-period {a period too short for the ramps fails} -body {
    ::driftaudit::cycle::simulate [switches switches] 0.07 0.01 0.2
} -returnCodes error -match glob -result {period 0.2 ns is too short*}

test cycle-ngspice-ports {a subckt with other ports fails} -body {
    ::driftaudit::cycle::simulate [dict replace [switches switches] ports {A SLEEP_B VGND VNB VPB VPWR X}] 0.07 0.01 10
} -returnCodes error -match glob -result {switches has ports *, not A SLEEP VGND VNB VPB VPWR X}

test cycle-ngspice-no-netlist {a missing netlist file fails} -body {
    ::driftaudit::cycle::simulate [dict replace [switches switches] netlist [file join $scratch none.sp]] 0.07 0.01 10
} -returnCodes error -match glob -result {ngspice failed: Error: Could not find include file */none.sp}

test cycle-ngspice-no-cell {a netlist without the subckt fails} -body {
    ::driftaudit::cycle::simulate [dict replace [switches switches] cell nokit] 0.07 0.01 10
} -returnCodes error -result {ngspice failed: Error: unknown subckt: xdut a sleep vgnd vnb vpb vpwr x nokit}

test cycle-ngspice-no-tool {ngspice missing from PATH fails} -body {
    without_path {::driftaudit::cycle::simulate [switches switches] 0.07 0.01 10}
} -returnCodes error -result {ngspice is not on PATH}

test cycle-ngspice-kit-startup {the cycle runs in a folder whose .spiceinit is the kit's start-up file} -body {
    rename ::driftaudit::cycle::execute ::driftaudit::cycle::execute_plain
    proc ::driftaudit::cycle::execute {folder log command} {
        set ::startup_seen [fileutil::cat [file join $folder .spiceinit]]
        ::driftaudit::cycle::execute_plain $folder $log $command
    }
    try {
        ::driftaudit::cycle::simulate [switches switches] 0.07 0.01 10
    } finally {
        rename ::driftaudit::cycle::execute {}
        rename ::driftaudit::cycle::execute_plain ::driftaudit::cycle::execute
    }
    list [string equal $::startup_seen [fileutil::cat [::driftaudit::models::startup]]] \
        [regexp -line {^set ngbehavior=hsa$} $::startup_seen]
} -result {1 1}

test cycle-ngspice-no-startup {a kit without its start-up file fails before ngspice runs} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    ::driftaudit::cycle::simulate [switches switches] 0.07 0.01 10
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -result "the kit's ngspice start-up file [file join $scratch nokit sky130A libs.tech combined spinit] cannot be read"

test cycle-ngspice-nokit-corner {a corner named nokit fails} -body {
    ::driftaudit::cycle::ngspice 0.07 0.01 10 nokit
} -returnCodes error -match glob -result {corner name 'nokit' *}

test cycle-echo-unevaluated {a measure that ngspice did not evaluate fails} -body {
    ::driftaudit::cycle::echoed "DA cycle qvpwr=\$&qvpwr qvpb=0 xhigh=1.8 xlow=0\nDA done"
} -returnCodes error -match glob -result {ngspice cycle line does not read:*}

test cycle-echo-no-done {output without its closing line fails} -body {
    ::driftaudit::cycle::echoed "DA cycle qvpwr=0.08 qvpb=0 xhigh=1.8 xlow=0"
} -returnCodes error -result {ngspice did not reach the end of the cycle deck}

test cycle-echo-missing-key {a cycle line without xlow fails} -body {
    ::driftaudit::cycle::echoed "DA cycle qvpwr=0.08 qvpb=0 xhigh=1.8\nDA done"
} -returnCodes error -result {ngspice cycle line lacks xlow}

# GRID
test cycle-grid-off {slew 0.07 ns and load 0.01 pF lie off the grids of all eight power tables} -body {
    ::driftaudit::cycle::off_grid $kitlib 0.07 0.01
} -result 8

test cycle-grid-slew {a slew on the first index fails} -body {
    ::driftaudit::cycle::off_grid $kitlib 0.0531329 0.01
} -returnCodes error -match glob -result {slew 0.0531329 is on the index_1 grid of *}

test cycle-grid-slew-past {a slew two parts in a million off the index passes} -body {
    ::driftaudit::cycle::off_grid $kitlib [expr {0.0531329 * (1 + 2e-6)}] 0.01
} -result 8

# The match is within one part in a million of the value: 0.9 parts off is on the grid and
# 1.1 parts off is not, above and below, on the first slew (0.01 ns) and the first load
# (0.0005 pF) of every table.
proc grid_share {what point} {
    lmap factor {1.0000009 0.9999991 1.0000011 0.9999989} {
        set value [expr {$point * $factor}]
        if {$what eq "slew"} {
            lassign [list $value 0.01 index_1] slew load index
        } else {
            lassign [list 0.07 $value index_2] slew load index
        }
        if {[catch {::driftaudit::cycle::off_grid $::kitlib $slew $load} result]} {
            expr {$result eq "$what $value is on the $index grid of sky130_fd_sc_hd__lpflow_isobufsrc_8 in $::kitlib"}
        } else {
            set result
        }
    }
}

test cycle-grid-slew-share {slews 0.9 parts in a million off the index fail, 1.1 parts off pass} -body {
    grid_share slew 0.01
} -result {1 1 8 8}

test cycle-grid-load-share {loads 0.9 parts in a million off the index fail, 1.1 parts off pass} -body {
    grid_share load 0.0005
} -result {1 1 8 8}

test cycle-grid-load-last {a load on the last point of the second index fails} -body {
    ::driftaudit::cycle::off_grid $kitlib 0.07 0.4202369
} -returnCodes error -match glob -result {load 0.4202369 is on the index_2 grid of *}

test cycle-grid-no-power {a Liberty without internal_power fails} -body {
    ::driftaudit::cycle::off_grid [kit_without_power] 0.07 0.01
} -returnCodes error -match glob -result {* holds no internal power tables for sky130_fd_sc_hd__lpflow_isobufsrc_8}

test cycle-run-no-lib {run on a missing Liberty file fails} -body {
    ::driftaudit::cycle::run [file join $scratch none.lib]
} -returnCodes error -match glob -result {*none.lib: no such file}

# LEAKAGE OF A LIBRARY
test cycle-leakage-kit {the kit's isobufsrc_8 leaks 10.5412 pW over the cycle} -body {
    format %.6e [::driftaudit::cycle::leakage $kitlib]
} -result 1.054120e-11

test cycle-leakage-ours {the edited fixture leaks 5.4694611 pW over the cycle} -body {
    format %.7e [::driftaudit::cycle::leakage [ours]]
} -result 5.4694611e-12

test cycle-leakage-unit {a leakage_power_unit of 1pW scales the values down a thousand times} -body {
    format %.6e [::driftaudit::cycle::leakage [edited_kit picowatt {{leakage_power_unit : "1nW"} {leakage_power_unit : "1pW"}}]]
} -result 1.054120e-14

test cycle-leakage-bad-unit {a leakage_power_unit that is not a power fails} -body {
    ::driftaudit::cycle::leakage [edited_kit volt {{leakage_power_unit : "1nW"} {leakage_power_unit : "1nV"}}]
} -returnCodes error -result "[file join $scratch volt.lib]: leakage_power_unit '1nV' is not a unit of power"

test cycle-leakage-no-when {a leakage_power without when fails with its line} -body {
    ::driftaudit::cycle::leakage [edited_kit no_when {{when : "!A&!SLEEP";} {}}]
} -returnCodes error -result "[file join $scratch no_when.lib]:162: a leakage_power of sky130_fd_sc_hd__lpflow_isobufsrc_8 has no when"

test cycle-leakage-garbled {a leakage_power value that is not a number fails with its line} -body {
    ::driftaudit::cycle::leakage [edited_kit garbled_value {{value : 0.0168970000;} {value : abc;}}]
} -returnCodes error -result "[file join $scratch garbled_value.lib]:170: leakage_power value 'abc' of sky130_fd_sc_hd__lpflow_isobufsrc_8 is not a number"

test cycle-leakage-bad-when {a when over a pin the cell lacks fails with its line} -body {
    ::driftaudit::cycle::leakage [edited_kit bad_when {{when : "A&!SLEEP";} {when : "A&!SLEEP_B";}}]
} -returnCodes error -result "[file join $scratch bad_when.lib]:170: when 'A&!SLEEP_B' of sky130_fd_sc_hd__lpflow_isobufsrc_8 does not read: function 'A&!SLEEP_B' reads pin SLEEP_B, which has no value"

test cycle-leakage-twice {a state of the cycle held by two groups fails} -body {
    ::driftaudit::cycle::leakage [edited_kit twice {{when : "A&SLEEP";} {when : "A&!SLEEP";}}]
} -returnCodes error -result "[file join $scratch twice.lib]: 2 leakage_power groups of sky130_fd_sc_hd__lpflow_isobufsrc_8 hold with A=1 SLEEP=0, not one or one per rail"

test cycle-leakage-none {a state of the cycle held by no group fails} -body {
    ::driftaudit::cycle::leakage [edited_kit none {{when : "!A&!SLEEP";} {when : "!A&SLEEP&A";}}]
} -returnCodes error -result "[file join $scratch none.lib]: 0 leakage_power groups of sky130_fd_sc_hd__lpflow_isobufsrc_8 hold with A=0 SLEEP=0, not one or one per rail"

# The kit's 16.897 pW of A&!SLEEP split into 12.0 pW on VPWR and 4.897 pW on a second rail
proc split_kit {name second} {
    edited_kit $name [list {            value : 0.0168970000;
            when : "A&!SLEEP";} "            related_pg_pin : \"VPWR\";
            value : 0.0120000000;
            when : \"A&!SLEEP\";
        \}
        leakage_power () \{
            related_pg_pin : \"$second\";
            value : 0.0048970000;
            when : \"A&!SLEEP\";"]
}

test cycle-leakage-split {a state held by one group per rail counts the sum of the rails} -body {
    format %.6e [::driftaudit::cycle::leakage [split_kit split VPWRX]]
} -result 1.054120e-11

test cycle-leakage-split-twice {a state held by two groups of one rail fails} -body {
    ::driftaudit::cycle::leakage [split_kit split_twice VPWR]
} -returnCodes error -result "[file join $scratch split_twice.lib]: 2 leakage_power groups of sky130_fd_sc_hd__lpflow_isobufsrc_8 hold with A=1 SLEEP=0, not one or one per rail"

test cycle-leakage-no-cell {a library without isobufsrc_8 fails} -body {
    ::driftaudit::cycle::leakage [edited_kit other_cell {{cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8")} {cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4")}}]
} -returnCodes error -result "[file join $scratch other_cell.lib]: no cell sky130_fd_sc_hd__lpflow_isobufsrc_8 in this file"

# READ ORDER
# OpenSTA's six digits against a share of 1e-5: 0.99e-5 off our value passes, 1.01e-5
# fails, above and below.
test cycle-order-ours {our value, and values just inside the share above and below, give our value} -body {
    set ours [ours]
    lmap factor {1.0 1.0000099 0.9999901} {
        format %.7e [::driftaudit::cycle::read_order [expr {5.4694611e-12 * $factor}] $ours $shipped]
    }
} -result {5.4694611e-12 5.4694611e-12 5.4694611e-12}

test cycle-order-past {values just past the share above and below fail} -body {
    messages {1.0000101 0.9999899} {
        ::driftaudit::cycle::read_order [expr {5.4694611e-12 * $arguments}] [ours] $::shipped
    }
} -result [lmap reported {5.469516e-12 5.469406e-12} {
    string cat "OpenSTA reports a leakage of $reported W for sky130_fd_sc_hd__lpflow_isobufsrc_8, neither\
        5.469461e-12 W of [file join $scratch ours.lib] nor 1.054120e-11 W of $shipped"
}]

test cycle-order-shipped-value {the shipped value is named as such} -body {
    ::driftaudit::cycle::read_order 1.05412e-11 [ours] $shipped
} -returnCodes error -result "OpenSTA reports a leakage of 1.054120e-11 W for sky130_fd_sc_hd__lpflow_isobufsrc_8, the value of $shipped and not the 5.469461e-12 W of [file join $scratch ours.lib], which must be read last"

test cycle-order-same {libraries of equal leakage cannot show the read order} -body {
    ::driftaudit::cycle::read_order 1.05412e-11 $kitlib $shipped
} -returnCodes error -result "sky130_fd_sc_hd__lpflow_isobufsrc_8 has a leakage of 1.054120e-11 W in both $kitlib and $shipped, so the read order cannot be checked"

test cycle-order-garbled {a reported leakage of zero or a word fails} -body {
    messages {0 nan} {
        ::driftaudit::cycle::read_order $arguments [ours] $::shipped
    }
} -result {{OpenSTA leakage '0' is not a positive number} {OpenSTA leakage 'nan' is not a positive number}}

test cycle-order-opensta {OpenSTA reading the shipped library first and ours last gives our leakage} -body {
    set ours [ours]
    set result [::driftaudit::cycle::opensta [list $shipped $ours] 0.07 0.01 10]
    format %.6e [::driftaudit::cycle::read_order [expr {[dict get $result leakage] / 1e4}] $ours $shipped]
} -result 5.469461e-12

test cycle-order-reversed {OpenSTA reading ours first and the shipped library last is caught} -body {
    set ours [ours]
    set result [::driftaudit::cycle::opensta [list $ours $shipped] 0.07 0.01 10]
    ::driftaudit::cycle::read_order [expr {[dict get $result leakage] / 1e4}] $ours $shipped
} -returnCodes error -result "OpenSTA reports a leakage of 1.054120e-11 W for sky130_fd_sc_hd__lpflow_isobufsrc_8, the value of $shipped and not the 5.469461e-12 W of [file join $scratch ours.lib], which must be read last"

# COMMAND
# A build folder holding a stale cycle.txt and no written library
test cycle-command-stale {a cycle check that throws leaves no cycle.txt behind} -setup {
    set build [file join $scratch build]
    file mkdir [file join $build report]
    fileutil::writeFile [file join $build report cycle.txt] "stale\n"
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin driftaudit] cycle -build $build 2>@1} output]
    list $status $output [file exists [file join $build report cycle.txt]]
} -result [list 1 "cycle check fail: [file join $scratch build lib tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib]: no such file\nchild process exited abnormally" 0]

# KIT
# The kit's own tables of tt_025C_1v80, with the leakage of ours, against its transistor
# netlist at the crossing corner. The figures are printed, and only their sign, the sum of
# the groups and the read order are held.
test cycle-kit {the check on the kit's tables after the shipped library gives positive energies, OpenSTA's the sum of its groups, and our leakage} -body {
    set result [::driftaudit::cycle::run [ours]]
    puts "kit cycle: [dict get $result text]"
    puts "kit cycle: OpenSTA groups (pJ) [rounded [dict get $result groups]]"
    puts "kit cycle: ngspice supplies (pJ) [rounded [dict get $result supplies]]"
    set groups [dict get $result groups]
    set sum [expr {[dict get $groups internal] + [dict get $groups switching] + [dict get $groups leakage]}]
    list [expr {[dict get $result opensta] > 0}] [expr {[dict get $result ngspice] > 0}] \
        [near $sum [dict get $result opensta] 1e-5] [format %.6e [dict get $result leakage]] \
        [lmap lib [dict get $result libraries] {file tail $lib}]
} -result {1 1 1 5.469461e-12 {sky130_fd_sc_hd__tt_025C_1v80.lib ours.lib}}

file delete -force $scratch
cleanupTests
