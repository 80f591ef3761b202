package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {corners netlist models table power decks runner measure plan rails checks report} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases handcheck]
set scratch [fileutil::maketempdir -prefix driftaudit_handcheck]
set corner [::driftaudit::corners::get tt_025C_1v80]
set figures {}

# Thresholds at 50 %, slews from 20 to 80 %, derate 1
set header [dict create slew_derate_from_library 1.0]
foreach edge {rise fall} {
    dict set header input_threshold_pct_$edge 50.0
    dict set header output_threshold_pct_$edge 50.0
    dict set header slew_lower_threshold_pct_$edge 20.0
    dict set header slew_upper_threshold_pct_$edge 80.0
}

# HELPERS

proc within {expected actual share} {
    expr {abs($actual - $expected) <= $share * abs($expected)}
}

# Runs one deck in its own folder and returns its log
proc simulate {name text transients dc_points} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    fileutil::writeFile $deck $text
    set job [dict create name $name deck $deck log [file join $folder $name.log] folder $folder \
        transients $transients dc_points $dc_points]
    set status [dict get [::driftaudit::runner::run [list $job] 1 handcheck] $name]
    if {$status != 0} {
        return -code error "ngspice exited with $status on $name"
    }
    return [dict get $job log]
}

proc job {cell args} {
    return [dict merge [dict create cell $cell corner $::corner header $::header \
        netlist [file join $::cases $cell.sp] models "" ports {A VGND VPWR X} \
        supplies {VGND 0 VPWR 1.8} pin A output X] [dict create {*}$args]]
}

proc point {input load tstop} {
    return [dict create slew 0.05 load $load tstop $tstop side {} input $input swing 1.8]
}

# PIN CAPACITANCE
# A 5 fF capacitor from A to VGND, X held low by 1 kOhm
test handcheck-pin-capacitance {the charge drawn by a rise and a fall of A over 5 fF is 5 fF times the swing within 1 %} -body {
    set text [::driftaudit::decks::pin [job plain_capacitor \
        points [list [point rise 0.0005 0.5] [point fall 0.0005 0.5]]]]
    set points [::driftaudit::measure::log [simulate capacitor $text 2 0] capacitor]
    set result {}
    foreach index {0 1} edge {rise fall} {
        set values [::driftaudit::measure::pin_point [dict get $points $index] 1.8 0.0 0.0]
        lappend result [dict get $values status]
        if {[dict get $values status] ne "ok"} continue
        set capacitance [expr {abs([dict get $values qin]) / 1.8}]
        lappend ::figures [format "capacitor %s: %.4f fF" $edge [expr {$capacitance * 1e15}]]
        lappend result [within 5e-15 $capacitance 0.01]
    }
    set result
} -result {ok 1 ok 1}

# HALF C V SQUARED
# X switched to VPWR while A is high and to VGND while A is low, nothing else. A rise takes
# C V^2 from VPWR and a fall none, so each edge less half C V^2 leaves plus and minus
# 0.5 * 20 fF * 1.8^2 = 32.4 fJ. The 100 Ohm switches charge the load in 2 ps, less than
# the deck's largest step, and the 1 kOhm ones in 20 ps.
proc edge_energies {cell} {
    set result {}
    foreach edge {rise fall} {
        set text [::driftaudit::decks::arc [job $cell edge $edge output_level 1.8 \
            points [list [point $edge 0.02 1.0]]]]
        set points [::driftaudit::measure::log [simulate $cell-$edge $text 1 0] $cell-$edge]
        set values [dict get $points 0]
        set status [dict get [::driftaudit::measure::point $values 1.8 $edge 1.0] status]
        lappend result $status
        if {$status ne "ok"} continue
        set task [dict create name $cell-$edge pin A edge $edge output_level 1.8 index_1 {0.05} index_2 {0.02} \
            states {{side {} input_for_rise rise}} \
            charges [dict create [::driftaudit::plan::key {0 0.05 0.02}] $values]]
        set table [::driftaudit::power::energy_table $task {VGND 0 VPWR 1.8} {{A 0} 0.0 {A 1} 0.0}]
        set energy [lindex [dict get $table values] 0 0]
        lappend ::figures [format "%s %s: %.4f fJ" $cell $edge [expr {$energy * 1e3}]]
        lappend result [within [expr {$edge eq "rise" ? 0.0324 : -0.0324}] $energy 0.02]
    }
    return $result
}

test handcheck-half-cv2 {100 Ohm switches on 20 fF give +32.4 fJ on a rise and -32.4 fJ on a fall within 2 %} -body {
    edge_energies ideal_switches
} -result {ok 1 ok 1}

test handcheck-half-cv2-slow {1 kOhm switches on 20 fF give +32.4 fJ on a rise and -32.4 fJ on a fall within 2 %} -body {
    edge_energies slow_switches
} -result {ok 1 ok 1}

# LEAKAGE AGAINST SINGLE DEVICES
# With A and SLEEP_B high the NAND node a_59_75# is low and X is high. That leaves the
# inverter's nfet X0 and the NAND's hvt pfets X1 and X3 off with 1.8 V across them, while
# X2, X4 and X5 are on with no voltage across them.
set iso0n sky130_fd_sc_hd__lpflow_inputiso0n_1
set levels {VPWR 1.8 VPB 1.8 VGND 0 VNB 0 A 1.8 SLEEP_B 1.8 X 1.8 a_59_75# 0 a_145_75# 0}
set off {X0 X1 X3}

# Each off device on its own four sources, in one .op deck
proc device_deck {subckt models} {
    set lines [list "* off devices of $::iso0n with A and SLEEP_B high" $models \
        ".temp [dict get $::corner temp]" ".option gmin=1e-15"]
    set sources {}
    foreach device [dict get $subckt devices] {
        set name [string tolower [dict get $device name]]
        if {[dict get $device name] ni $::off} continue
        set nodes {}
        foreach terminal {d g s b} {
            set node $name$terminal
            set volts [dict get $::levels [dict get $device $terminal]]
            lappend lines "v$node $node 0 $volts"
            lappend nodes $node
            lappend sources [string toupper $node] $volts
        }
        set params [join [lmap {key value} [dict get $device params] {string cat $key = $value}]]
        lappend lines "x$name [join $nodes] [dict get $device model] $params"
    }
    lappend lines .op .end
    return [list [join $lines \n] $sources]
}

test handcheck-leakage {the leakage of inputiso0n_1 with A and SLEEP_B high is the sum over its off devices within 20 %} -body {
    set subckt [dict get [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $iso0n]] $iso0n]
    set netlist [::driftaudit::netlist::write $subckt [file join $scratch $iso0n.sp]]
    set models [::driftaudit::models::text tt]
    set supplies {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}

    set text [::driftaudit::decks::leakage [dict create cell $iso0n corner $corner netlist $netlist \
        models $models ports {A SLEEP_B VGND VNB VPB VPWR X} supplies $supplies output X \
        states {{A 1.8 SLEEP_B 1.8}}]]
    set values [dict get [::driftaudit::measure::log [simulate cell $text 0 1] cell] 0]
    set status [dict get [::driftaudit::measure::dc_point $values 1.8 1.8] status]
    set cell [::driftaudit::measure::supply_power $values $supplies]

    lassign [device_deck $subckt $models] text sources
    set currents [::driftaudit::checks::op_currents [simulate devices $text 0 1] $sources]
    set sum 0.0
    dict for {source current} $currents {
        set sum [expr {$sum - [dict get $sources $source] * $current}]
    }
    lappend ::figures [format "leakage of %s with A and SLEEP_B high: cell %.4f pW, off devices %.4f pW" \
        $iso0n [expr {$cell * 1e12}] [expr {$sum * 1e12}]]
    list $status [llength [dict keys $currents]] [within $cell $sum 0.2]
} -result {ok 12 1}

puts [join $figures \n]
file delete -force $scratch
cleanupTests
