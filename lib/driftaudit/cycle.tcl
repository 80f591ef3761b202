package require fileutil

namespace eval ::driftaudit::cycle {
    namespace export opensta ngspice run check compare report_energy simulate off_grid leakage read_order

    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cell sky130_fd_sc_hd__lpflow_isobufsrc_8
    variable corner tt_025C_1v80_lv1v20
    variable ports {A SLEEP VGND VNB VPB VPWR X}

    # Off every grid point, with a period in which every edge settles
    variable slew 0.07
    variable load 0.01
    variable period 10.0

    variable bound_pct 5.0
    variable floor_fj 1.0
    variable settle_share 0.01

    # Kit thresholds (20 % and 80 %) and derate 1.0, so the full ramp is the slew over 0.6.
    variable ramp_share 0.6

    # Input states of the cycle, each held for half the period (sta/cycle.tcl sets A to
    # duty 0.5 and SLEEP to duty 0).
    variable states {{A 0 SLEEP 0} {A 1 SLEEP 0}}

    # OpenSTA prints six digits, and the Liberty values of two libraries differ by far more.
    variable leakage_share 1e-5
}

proc ::driftaudit::cycle::corner {} {
    variable corner
    return $corner
}

# TOOLS
# PATH is searched on every call instead of through auto_execok, whose cache would hide
# a tool that was taken away.
proc ::driftaudit::cycle::tool {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder eq ""} continue
            set path [file join $folder $name]
            if {[file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    return -code error "$name is not on PATH"
}

proc ::driftaudit::cycle::positive {what value} {
    if {[catch {expr {double($value) > 0 && double($value) < Inf}} good] || !$good} {
        return -code error "$what '$value' is not a positive number"
    }
    return $value
}

# Run in FOLDER, output to LOG
proc ::driftaudit::cycle::execute {folder log command} {
    set script {cd "$1" && shift && log=$1 && shift && exec "$@" > "$log" 2>&1}
    set failed [catch {exec sh -c $script sh $folder $log {*}$command} problem]
    set text ""
    if {[file readable [file join $folder $log]]} {
        set text [fileutil::cat [file join $folder $log]]
    }
    if {$failed} {
        set lines [split [string trimright $text] \n]
        set first [lsearch -inline -regexp $lines {^\s*(Error|ERROR|Fatal)}]
        if {$first eq ""} {
            set first [join [lrange $lines end-5 end] \n]
        }
        return -code error "[file tail [lindex $command 0]] failed: [string trim $first]"
    }
    return $text
}

# OPENSTA
# Energies of one period in pJ from report_power. OpenSTA weights an arc group of X by
# the toggles of its related pin, and an input-pin group of A or SLEEP by that pin's
# toggles and the share of time its when holds. Switching is 1/2 C V^2 per toggle of X, C
# being the set_load plus the pin capacitances on the net. The input ports' own pin
# capacitance is not counted, because OpenSTA charges switching to cell outputs only.
proc ::driftaudit::cycle::report_energy {text period} {
    positive period $period
    set units [dict create]
    set totals {}
    set header 0
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Warning|Error)\M} $line]} {
            return -code error "OpenSTA: [string trim $line]"
        }
        if {[regexp {^\s*(time|capacitance)\s+(\S+)\s*$} $line -> quantity unit]} {
            dict set units $quantity $unit
        }
        if {[regexp {Power \(Watts\)\s*$} $line]} {
            set header 1
        }
        if {[regexp {^Total\M} $line]} {
            lappend totals $line
        }
    }
    foreach {quantity unit} {time 1ns capacitance 1pF} {
        if {![dict exists $units $quantity]} {
            return -code error "OpenSTA report gives no $quantity unit"
        }
        if {[dict get $units $quantity] ne $unit} {
            return -code error "OpenSTA $quantity unit is [dict get $units $quantity], not $unit"
        }
    }
    if {!$header} {
        return -code error "OpenSTA report has no power table in Watts"
    }
    if {[llength $totals] != 1} {
        return -code error "OpenSTA report has [llength $totals] Total lines, not one"
    }
    set pattern "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+$number%\\s*\$"
    if {![regexp $pattern [lindex $totals 0] -> internal switching leakage total]} {
        return -code error "OpenSTA Total line does not read as four powers: [lindex $totals 0]"
    }

    # Six digits leave a rounding of one in a million on each figure.
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 1e-5 * max(abs($total), 1e-30)} {
        return -code error "OpenSTA total $total W is not the sum $sum W of its groups"
    }
    if {!($internal > 0)} {
        return -code error "OpenSTA reports no internal power; the Liberty holds no internal_power for the cell"
    }
    set result [dict create]
    foreach {key watts} [list energy $total internal $internal switching $switching leakage $leakage] {
        dict set result $key [expr {$watts * $period * 1e3}]
    }
    return $result
}

# LIBS are read in their order, so the last one gives OpenSTA the cell's figures.
proc ::driftaudit::cycle::opensta {libs slew load period} {
    variable root
    positive slew $slew
    positive load $load
    positive period $period
    set sta [tool sta]
    if {[llength $libs] == 0} {
        return -code error "OpenSTA is given no Liberty to read"
    }
    foreach lib $libs {
        if {![file isfile $lib]} {
            return -code error "Liberty $lib not found"
        }
    }
    set libs [lmap lib $libs {file normalize $lib}]

    set folder [fileutil::maketempdir -prefix driftaudit-sta-]
    set script [list \
        [list set libs $libs] \
        [list set netlist [file join $root sta cycle.v]] \
        [list set slew $slew] \
        [list set load $load] \
        [list set period $period] \
        [list source [file join $root sta cycle.tcl]]]
    ::driftaudit::report::write_text [file join $folder run.tcl] $script
    try {
        set text [execute $folder report.txt [list $sta -no_init -no_splash -exit run.tcl]]
        return [report_energy $text $period]
    } finally {
        file delete -force $folder
    }
}

# NGSPICE
# DUT holds cell, netlist, ports (in subckt order), models (text) and corner (a record of
# ::driftaudit::corners::get). The energy in pJ is what VPWR and VPB deliver in one period.
proc ::driftaudit::cycle::simulate {dut slew load period} {
    variable ports
    positive slew $slew
    positive load $load
    positive period $period
    if {[lsort [dict get $dut ports]] ne [lsort $ports]} {
        return -code error "[dict get $dut cell] has ports [dict get $dut ports], not $ports"
    }
    set ngspice [tool ngspice]
    ::driftaudit::runner::startup_text
    set vdd [dict get $dut corner vdd]
    set deck [fill_deck $dut $slew $load $period [stimulus $slew $period]]

    set folder [fileutil::maketempdir -prefix driftaudit-cycle-]
    set failed 1
    try {
        ::driftaudit::runner::startup $folder
        ::driftaudit::report::write_text -nonewline [file join $folder cycle.sp] [list $deck]
        set text [execute $folder cycle.txt [list $ngspice -b cycle.sp]]
        set failed 0
        set values [echoed $text]
    } finally {
        ::driftaudit::runner::book 1 1 0 $failed
        file delete -force $folder
    }

    # Window checks
    set high [dict get $values xhigh]
    set low [dict get $values xlow]
    settled $high $low $vdd
    set vpwr [expr {$vdd * [dict get $values qvpwr]}]
    set vpb [expr {$vdd * [dict get $values qvpb]}]
    return [dict create energy [expr {$vpwr + $vpb}] vpwr $vpwr vpb $vpb xhigh $high xlow $low]
}

# Stimulus times in s as {RAMP STOP RISE_START FALL_START}. A rises after a twentieth of
# the period, so the operating point at zero is the settled start, and falls at half the
# period.
proc ::driftaudit::cycle::stimulus {slew period} {
    variable ramp_share
    set ramp [expr {$slew / $ramp_share * 1e-9}]
    set stop [expr {$period * 1e-9}]
    set rise_start [expr {$stop / 20.0}]
    set fall_start [expr {$stop / 2.0}]
    if {$rise_start + $ramp >= $fall_start || $fall_start + $ramp >= $stop} {
        return -code error "period $period ns is too short for a ramp of [expr {$ramp * 1e9}] ns"
    }
    return [list $ramp $stop $rise_start $fall_start]
}

proc ::driftaudit::cycle::fill_deck {dut slew load period times} {
    variable root
    lassign $times ramp stop rise_start fall_start
    set corner [dict get $dut corner]
    set template [file join $root decks cycle.sp]
    if {![file readable $template]} {
        return -code error "no deck template $template"
    }
    set mapping [list \
        @CELL@ [dict get $dut cell] \
        @CORNER@ [dict get $corner name] \
        @SLEW@ $slew \
        @LOAD@ $load \
        @PERIOD@ $period \
        @MODELS@ [dict get $dut models] \
        @NETLIST@ [file normalize [dict get $dut netlist]] \
        @TEMP@ [dict get $corner temp] \
        @VDD@ [number [dict get $corner vdd]] \
        @RISE_START@ [number $rise_start] \
        @RISE_END@ [number [expr {$rise_start + $ramp}]] \
        @FALL_START@ [number $fall_start] \
        @FALL_END@ [number [expr {$fall_start + $ramp}]] \
        @LOAD_FARAD@ [number [expr {$load * 1e-12}]] \
        @PORT_NODES@ [string tolower [dict get $dut ports]] \
        @STEP@ [number [expr {$ramp / 20.0}]] \
        @STOP@ [number $stop] \
    ]
    set deck [string map $mapping [fileutil::cat $template]]
    if {[regexp {@[A-Z_]+@} $deck left]} {
        return -code error "deck placeholder $left has no value"
    }
    return $deck
}

# X at its rail at the end of each half period
proc ::driftaudit::cycle::settled {high low vdd} {
    variable settle_share
    if {abs($high - $vdd) > $settle_share * $vdd} {
        return -code error [format "X at %.4f V when A starts to fall, not within 1 %% of %.2f V" $high $vdd]
    }
    if {abs($low) > $settle_share * $vdd} {
        return -code error [format "X at %.4f V at the end of the period, not within 1 %% of 0 V" $low]
    }
}

proc ::driftaudit::cycle::number {value} {
    return [format %.9g $value]
}

# Values of the DA cycle line
proc ::driftaudit::cycle::echoed {text} {
    set values ""
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(Fatal error|Error|.*Timestep too small|.*simulation\(s\) aborted)} $line]} {
            return -code error "ngspice stopped: $line"
        }
        if {$line eq "DA done"} {
            set done 1
        } elseif {[string match "DA cycle *" $line]} {
            if {$values ne ""} {
                return -code error "ngspice echoed the cycle line twice"
            }
            set values [dict create]
            foreach field [lrange [split $line] 2 end] {
                if {![regexp {^([a-z]+)=(.*)$} $field -> key value]
                        || ![string is double -strict $value]} {
                    return -code error "ngspice cycle line does not read: $line"
                }
                dict set values $key $value
            }
        }
    }
    if {!$done || $values eq ""} {
        return -code error "ngspice did not reach the end of the cycle deck"
    }
    foreach key {qvpwr qvpb xhigh xlow} {
        if {![dict exists $values $key]} {
            return -code error "ngspice cycle line lacks $key"
        }
    }
    return $values
}

# Cycle on the kit netlist at CORNER
proc ::driftaudit::cycle::ngspice {slew load period {corner ""}} {
    variable cell
    if {$corner eq ""} {
        set corner $::driftaudit::cycle::corner
    }
    set record [::driftaudit::corners::get $corner]
    set subckt [dict get [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $cell]] $cell]
    set folder [fileutil::maketempdir -prefix driftaudit-netlist-]
    set path [::driftaudit::netlist::write $subckt [file join $folder $cell.sp]]
    set dut [dict create cell $cell netlist $path ports [dict get $subckt ports] \
        models [::driftaudit::models::text [dict get $record process]] corner $record]
    try {
        return [simulate $dut $slew $load $period]
    } finally {
        file delete -force $folder
    }
}

# READ ORDER
# OpenSTA 3.1.0 times and powers a cell from the library read last, without a warning,
# while get_lib_cells may name the other. The leakage it reports for the cell therefore
# shows which library it used.

# Cycle leakage of LIB in W, each leakage_power weighted by the share of the cycle in
# which its when holds. Each state of the cycle must be held by exactly one group, or by
# one group per related_pg_pin in a library that splits the cell's power by rail, so that
# cell_leakage_power carries no weight.
proc ::driftaudit::cycle::leakage {lib} {
    variable cell
    variable states
    set library [::driftaudit::liberty::read $lib [list $cell]]
    set unit [::driftaudit::liberty::attr [dict get $library header] leakage_power_unit ""]
    if {![regexp {^(1|10|100)(f|p|n|u|m|)W$} $unit -> size prefix]} {
        return -code error "$lib: leakage_power_unit '$unit' is not a unit of power"
    }
    set scale [expr {$size * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]}]

    set held [lrepeat [llength $states] {}]
    foreach group [::driftaudit::liberty::groups [dict get $library cells $cell] leakage_power] {
        set where "$lib:[dict get $group line]"
        set when [::driftaudit::liberty::attr $group when ""]
        set value [::driftaudit::liberty::attr $group value ""]
        set rail [::driftaudit::liberty::attr $group related_pg_pin ""]
        if {$when eq ""} {
            return -code error "$where: a leakage_power of $cell has no when"
        }
        if {![string is double -strict $value]} {
            return -code error "$where: leakage_power value '$value' of $cell is not a number"
        }
        for {set index 0} {$index < [llength $states]} {incr index} {
            if {[catch {::driftaudit::cells::evaluate $when [lindex $states $index]} holds]} {
                return -code error "$where: when '$when' of $cell does not read: $holds"
            }
            if {$holds} {
                lset held $index end+1 [list $rail $value]
            }
        }
    }

    set watts 0.0
    foreach state $states groups $held {
        set assignment [join [lmap {pin level} $state {string cat $pin = $level}]]
        set rails [lmap group $groups {lindex $group 0}]
        if {[llength $groups] == 0 || ([llength $groups] > 1
                && ("" in $rails || [llength [lsort -unique $rails]] != [llength $rails]))} {
            return -code error "$lib: [llength $groups] leakage_power groups of $cell hold with $assignment, not one or one per rail"
        }
        foreach group $groups {
            set watts [expr {$watts + [lindex $group 1] * $scale / [llength $states]}]
        }
    }
    return $watts
}

# Reported leakage against both libraries
proc ::driftaudit::cycle::read_order {reported ours shipped} {
    variable cell
    variable leakage_share
    positive "OpenSTA leakage" $reported
    set own [leakage $ours]
    set kit [leakage $shipped]
    if {abs($own - $kit) <= $leakage_share * $kit} {
        return -code error [format "%s has a leakage of %.6e W in both %s and %s, so the read order cannot be checked" \
            $cell $own $ours $shipped]
    }
    if {abs($reported - $own) <= $leakage_share * $own} {
        return $own
    }
    if {abs($reported - $kit) <= $leakage_share * $kit} {
        return -code error [format "OpenSTA reports a leakage of %.6e W for %s, the value of %s and not the %.6e W of %s, which must be read last" \
            $reported $cell $shipped $own $ours]
    }
    return -code error [format "OpenSTA reports a leakage of %.6e W for %s, neither %.6e W of %s nor %.6e W of %s" \
        $reported $cell $own $ours $kit $shipped]
}

# COMPARISON
# Energies in pJ, ngspice the reference of percentage and bound
proc ::driftaudit::cycle::compare {opensta ngspice} {
    variable bound_pct
    variable floor_fj
    foreach {what value} [list OpenSTA $opensta ngspice $ngspice] {
        if {[catch {positive "$what energy" $value} problem]} {
            return -code error $problem
        }
    }
    set difference [expr {$opensta - $ngspice}]
    set error_pct [expr {100.0 * $difference / $ngspice}]
    set bound_fj [expr {max($bound_pct / 100.0 * $ngspice * 1e3, $floor_fj)}]
    set status [expr {abs($difference) * 1e3 <= $bound_fj ? "pass" : "fail"}]
    set text [format "OpenSTA %.4f pJ, ngspice %.4f pJ, difference %+.2f fJ (%+.2f %%), bound %.2f fJ: %s" \
        $opensta $ngspice [expr {$difference * 1e3}] $error_pct $bound_fj $status]
    return [dict create opensta $opensta ngspice $ngspice error_pct $error_pct \
        bound_fj $bound_fj status $status text $text]
}

# GRID
# A slew on the first index or a load on the second index of a power table is an error,
# because OpenSTA would then read a table value and its interpolation would go unchecked.
proc ::driftaudit::cycle::off_grid {lib slew load} {
    variable cell
    positive slew $slew
    positive load $load
    set group [dict get [::driftaudit::liberty::read $lib [list $cell]] cells $cell]
    set tables 0
    foreach pin [::driftaudit::liberty::groups $group pin] {
        foreach power [::driftaudit::liberty::groups $pin internal_power] {
            foreach table [concat [::driftaudit::liberty::groups $power rise_power] \
                    [::driftaudit::liberty::groups $power fall_power]] {
                incr tables
                foreach {index value what} [list index_1 $slew slew index_2 $load load] {
                    foreach list [::driftaudit::liberty::complexes $table $index] {
                        foreach point [split [join $list ,] ,] {
                            set point [string trim $point]
                            if {$point eq ""} continue
                            if {![string is double -strict $point]} {
                                return -code error "$lib: $index value '$point' of $cell is not a number"
                            }
                            if {abs($point - $value) <= 1e-6 * $value} {
                                return -code error "$what $value is on the $index grid of $cell in $lib"
                            }
                        }
                    }
                }
            }
        }
    }
    if {$tables == 0} {
        return -code error "$lib holds no internal power tables for $cell"
    }
    return $tables
}

# The shipped library of the anchor corner is read first, as a user reads it for the
# flops and inverters, and LIB last.
proc ::driftaudit::cycle::run {lib {slew ""} {load ""}} {
    variable period
    variable corner
    if {$slew eq ""} {
        set slew $::driftaudit::cycle::slew
    }
    if {$load eq ""} {
        set load $::driftaudit::cycle::load
    }
    off_grid $lib $slew $load
    set shipped [::driftaudit::corners::libfile $corner]
    set sta [opensta [list $shipped $lib] $slew $load $period]
    set leakage [read_order [expr {[dict get $sta leakage] / ($period * 1e3)}] $lib $shipped]
    set spice [ngspice $slew $load $period]
    set result [compare [dict get $sta energy] [dict get $spice energy]]
    set anchor [dict get [::driftaudit::corners::get $corner] anchor]
    dict append result text [format ", OpenSTA reading the shipped %s library first and giving the cell our leakage of %.4g W" \
        $anchor $leakage]
    dict set result leakage $leakage
    dict set result libraries [list $shipped $lib]
    dict set result groups [dict remove $sta energy]
    dict set result supplies [dict create VPWR [dict get $spice vpwr] VPB [dict get $spice vpb]]
    dict set result slew $slew
    dict set result load $load
    dict set result period $period
    return $result
}

# COMMAND
# The report of an earlier run is removed first, so a check that throws leaves none.
proc ::driftaudit::cycle::check {build} {
    variable corner
    set lib [file join $build lib $corner lpflow__$corner.lib]
    set report [file join $build report cycle.txt]
    file delete $report
    if {[catch {run $lib} result]} {
        puts "cycle check fail: $result"
        return 1
    }
    ::driftaudit::report::write_text $report [list [dict get $result text]]
    puts "cycle check [dict get $result status]: [dict get $result text]"
    return [expr {[dict get $result status] eq "pass" ? 0 : 1}]
}
