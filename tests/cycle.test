package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners models netlist cycle} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases cycle]
set kitlib [file join $root tests fixtures cycle isobufsrc_8_tt_025C_1v80.lib]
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
    lmap pair {{"" 1.0} {1.0 ""} {abc 1.0} {1.0 NaN} {0 1.0} {1.0 -0.1}} {
        catch {::driftaudit::cycle::compare {*}$pair}
    }
} -result {1 1 1 1 1 1}

# OPENSTA
test cycle-opensta-grid {on a grid point the kit's figures are the A pin and A to X tables, both edges, and half of each leakage with SLEEP low} -body {
    set result [::driftaudit::cycle::opensta $kitlib 0.0531329 0.004718581 10]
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
        format %.6f [dict get [::driftaudit::cycle::opensta $kitlib 0.07 $load 10] switching]
    }
} -result {0.032400 0.064800}

test cycle-opensta-no-tool {OpenSTA missing from PATH fails} -body {
    without_path {::driftaudit::cycle::opensta $kitlib 0.07 0.01 10}
} -returnCodes error -result {sta is not on PATH}

test cycle-opensta-no-lib {a missing Liberty file fails} -body {
    ::driftaudit::cycle::opensta [file join $scratch none.lib] 0.07 0.01 10
} -returnCodes error -match glob -result {Liberty * not found}

test cycle-opensta-garbled-lib {a Liberty that OpenSTA cannot read fails} -body {
    ::driftaudit::cycle::opensta [case garbled.lib] 0.07 0.01 10
} -returnCodes error -match glob -result {sta failed: Error: * */garbled.lib line 7, syntax error}

test cycle-opensta-warned-lib {a Liberty that OpenSTA warns about fails} -body {
    set lib [edited_kit sideways {"positive_unate" "sideways_unate"}]
    ::driftaudit::cycle::opensta $lib 0.07 0.01 10
} -returnCodes error -match glob -result {OpenSTA: Warning * unknown timing_sense sideways_unate.}

test cycle-opensta-no-power {a Liberty without internal_power fails} -body {
    ::driftaudit::cycle::opensta [kit_without_power] 0.07 0.01 10
} -returnCodes error -match glob -result {OpenSTA reports no internal power*}

test cycle-opensta-arguments {a zero slew, a negative load or a worded period fails} -body {
    lmap arguments {{0 0.01 10} {0.07 -0.01 10} {0.07 0.01 ten}} {
        catch {::driftaudit::cycle::opensta $kitlib {*}$arguments}
    }
} -result {1 1 1}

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
    expr {[dict get $result xlow] < 0.018}
} -result 1

test cycle-window-fall-past {X more than 1 % over 0 V after the fall fails} -body {
    ::driftaudit::cycle::simulate [switches slow_fall] 0.07 0.540146 10
} -returnCodes error -match glob -result {X at 0.01* V at the end of the period, not within 1 % of 0 V}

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

test cycle-grid-load-last {a load on the last point of the second index fails} -body {
    ::driftaudit::cycle::off_grid $kitlib 0.07 0.4202369
} -returnCodes error -match glob -result {load 0.4202369 is on the index_2 grid of *}

test cycle-grid-no-power {a Liberty without internal_power fails} -body {
    ::driftaudit::cycle::off_grid [kit_without_power] 0.07 0.01
} -returnCodes error -match glob -result {* holds no internal power tables for sky130_fd_sc_hd__lpflow_isobufsrc_8}

test cycle-run-no-lib {run on a missing Liberty file fails} -body {
    ::driftaudit::cycle::run [file join $scratch none.lib]
} -returnCodes error -match glob -result {*none.lib: no such file}

# KIT
# The kit's own tables of tt_025C_1v80 against its transistor netlist at the crossing
# corner. The figures are printed, and only their sign and the sum of the groups are held.
test cycle-kit {OpenSTA on the kit's Liberty and ngspice on the kit's netlist give positive energies, OpenSTA's the sum of its groups} -body {
    set result [::driftaudit::cycle::run $kitlib]
    puts "kit cycle: [dict get $result text]"
    puts "kit cycle: OpenSTA groups (pJ) [rounded [dict get $result groups]]"
    puts "kit cycle: ngspice supplies (pJ) [rounded [dict get $result supplies]]"
    set groups [dict get $result groups]
    set sum [expr {[dict get $groups internal] + [dict get $groups switching] + [dict get $groups leakage]}]
    list [expr {[dict get $result opensta] > 0}] [expr {[dict get $result ngspice] > 0}] \
        [near $sum [dict get $result opensta] 1e-5]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
