namespace eval ::driftaudit::power {
    namespace export leakages energy_table pin_figures
}

# LEAKAGE
# Watts per input state, keyed by the sorted assignment
proc ::driftaudit::power::leakages {task supplies} {
    set powers [dict create]
    set states [dict get $task states]
    for {set index 0} {$index < [llength $states]} {incr index} {
        if {![dict exists $task results $index]} {
            return -code error "[dict get $task name]: no operating point for state $index"
        }
        set state [lindex $states $index]
        dict set powers [lsort -stride 2 -index 0 $state] \
            [::driftaudit::measure::supply_power [dict get $task results $index] $supplies]
    }
    return $powers
}

# Watts of each supply port per input state, ports at 0 V left out
proc ::driftaudit::power::port_leakages {task supplies} {
    set powers [dict create]
    set states [dict get $task states]
    for {set index 0} {$index < [llength $states]} {incr index} {
        if {![dict exists $task results $index]} {
            return -code error "[dict get $task name]: no operating point for state $index"
        }
        dict set powers [lsort -stride 2 -index 0 [lindex $states $index]] \
            [::driftaudit::measure::port_powers [dict get $task results $index] $supplies]
    }
    return $powers
}

proc ::driftaudit::power::leakage_of {leakages state} {
    set key [lsort -stride 2 -index 0 $state]
    if {![dict exists $leakages $key]} {
        return -code error "no leakage measured in state $state"
    }
    return [dict get $leakages $key]
}

# INTERNAL ENERGY
# Joules of one transient net of the leakage before and after the input crossing and of
# LOAD_ENERGY
proc ::driftaudit::power::internal_energy {values supplies before after leakages load_energy} {
    set supply [::driftaudit::measure::supply_energy $values $supplies]
    set cross [dict get $values tin]
    set stop [dict get $values stop]
    set leak [expr {[leakage_of $leakages $before] * $cross + [leakage_of $leakages $after] * ($stop - $cross)}]
    return [expr {$supply - $leak - $load_energy}]
}

# Half of C V squared comes off each edge, so that the two edges of an output add up to
# the cycle less the energy that charges the load. Each entry is the mean over the side
# states, in pJ. LOAD_SHARE 0 leaves the load's energy on, for a rail that does not
# charge the load.
proc ::driftaudit::power::energy_table {task supplies leakages {load_share 1}} {
    set states [dict get $task states]
    set output_level [dict get $task output_level]
    set pin [dict get $task pin]
    set rows {}
    foreach slew [dict get $task index_1] {
        set row {}
        foreach load [dict get $task index_2] {
            set sum 0.0
            for {set state 0} {$state < [llength $states]} {incr state} {
                set key [::driftaudit::plan::key [list $state $slew $load]]
                if {![dict exists $task charges $key]} {
                    return -code error "[dict get $task name]: no charges at $key"
                }
                set record [lindex $states $state]
                set input [::driftaudit::plan::input_edge $record [dict get $task edge]]
                set start [expr {$input eq "rise" ? 0 : 1}]
                set before [dict merge [dict get $record side] [list $pin $start]]
                set after [dict merge [dict get $record side] [list $pin [expr {1 - $start}]]]
                set half [expr {$load_share * 0.5 * $load * 1e-12 * $output_level * $output_level}]
                set sum [expr {$sum + [internal_energy [dict get $task charges $key] $supplies $before $after $leakages $half]}]
            }
            lappend row [expr {$sum / [llength $states] * 1e12}]
        }
        lappend rows $row
    }
    return [dict create index_1 [dict get $task index_1] index_2 [dict get $task index_2] values $rows]
}

# Energy table of each supply port that is not at 0 V, each net of its own leakage. Only
# LOAD_PORT, which charges the output, gives up half of C V squared, so the ports add up
# to the energy table of the whole cell.
proc ::driftaudit::power::port_energy_tables {task supplies port_leakages load_port} {
    set tables [dict create]
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        set leakages [dict map {state ports} $port_leakages {dict get $ports $port}]
        dict set tables $port [energy_table $task [list $port $volts] $leakages [expr {$port eq $load_port}]]
    }
    if {![dict exists $tables $load_port]} {
        return -code error "[dict get $task name]: the output's supply $load_port is not a supply above 0 V"
    }
    return $tables
}

# INPUT PINS
# The capacitance is the largest over the side states at the smallest slew. The energy
# table is the mean over the states in which the edge cannot move the output, and its
# when holds exactly those states.
proc ::driftaudit::power::pin_figures {task supplies leakages} {
    set states [dict get $task states]
    set quiet {}
    for {set state 0} {$state < [llength $states]} {incr state} {
        set record [lindex $states $state]
        if {[dict get $record low] == [dict get $record high]} {
            lappend quiet $state
        }
    }
    set tables [dict create]
    if {[llength $quiet] > 0} {
        foreach edge {rise fall} code {1 0} {
            dict set tables $edge [quiet_table $task $supplies $leakages $quiet $code]
        }
    }
    return [dict create capacitance [pin_capacitance $task] power $tables \
        when [quiet_when $states $quiet]]
}

proc ::driftaudit::power::pin_capacitance {task} {
    set states [dict get $task states]
    set slew [lindex [dict get $task slews] 0]
    set swing [dict get $task swing]
    set capacitance [dict create]
    foreach edge {rise fall} code {1 0} {
        set largest ""
        for {set state 0} {$state < [llength $states]} {incr state} {
            set values [dict get $task results [::driftaudit::plan::key [list $state $code $slew]]]
            set charge [expr {abs([dict get $values qin]) / $swing * 1e12}]
            if {$largest eq "" || $charge > $largest} {
                set largest $charge
            }
        }
        dict set capacitance $edge $largest
    }
    return $capacitance
}

proc ::driftaudit::power::quiet_table {task supplies leakages quiet code} {
    set pin [dict get $task pin]
    set states [dict get $task states]
    set slews [dict get $task slews]
    set row {}
    foreach slew $slews {
        set sum 0.0
        foreach state $quiet {
            set side [dict get [lindex $states $state] side]
            set before [dict merge $side [list $pin [expr {1 - $code}]]]
            set after [dict merge $side [list $pin $code]]
            set values [dict get $task results [::driftaudit::plan::key [list $state $code $slew]]]
            set sum [expr {$sum + [internal_energy $values $supplies $before $after $leakages 0.0]}]
        }
        lappend row [expr {$sum / [llength $quiet] * 1e12}]
    }
    return [dict create index_1 $slews index_2 {} values [list $row]]
}

proc ::driftaudit::power::quiet_when {states quiet} {
    set terms {}
    foreach state $quiet {
        set factors {}
        foreach {other level} [dict get [lindex $states $state] side] {
            lappend factors [expr {$level ? $other : "!$other"}]
        }
        lappend terms [join $factors &]
    }
    if {[llength $terms] == 0} {
        return ""
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms {)|(}])"}]
}
