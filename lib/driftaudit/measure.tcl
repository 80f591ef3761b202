namespace eval ::driftaudit::measure {
    namespace export log point

    # Function check
    variable function_share 0.10

    # Settled at tstop
    variable settle_share 0.01

    # Reruns of a point, each with tstop doubled
    variable reruns 3
}

# MEASURED RECORDS
proc ::driftaudit::measure::load {path} {
    if {![file readable $path]} {
        return -code error "no measurements in $path; run characterise first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        return -code error "measurements in $path do not read as a dict of cells"
    }
    return $text
}

# A run on some cells keeps the records of the others, so that one cell can be measured
# again and the library written whole.
proc ::driftaudit::measure::save {path records} {
    if {[file exists $path]} {
        set records [dict merge [load $path] $records]
    }
    ::driftaudit::report::write_text $path [list $records]
    return $records
}

# LOG READING
# A value is "" where ngspice gave no measure. A log without the closing line or with a
# fatal message is an error, because ngspice can exit 0 on a deck it did not finish.
proc ::driftaudit::measure::log {path name} {
    if {![file readable $path]} {
        return -code error "job $name: no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points [dict create]
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Fatal error|fatal error|Error: circuit not parsed|.*Timestep too small|Error on line|Error: Can't evaluate|Error: indexing|.*simulation\(s\) aborted)} $line]} {
            return -code error "job $name: ngspice stopped at $path:$number: [string trim $line]"
        }
        if {[string trim $line] eq "DA done"} {
            set finished 1
            continue
        }
        if {![string match "DA point=*" [string trimleft $line]]} continue
        set values [dict create]
        foreach field [lrange [split [string trim $line]] 1 end] {
            if {$field eq ""} continue
            if {![regexp {^([a-z]+)=(.*)$} $field -> key value]} {
                return -code error "job $name: cannot read '$field' at $path:$number"
            }
            if {$value ne "" && ![string is double -strict $value]} {
                return -code error "job $name: value '$value' of $key is not a number at $path:$number"
            }
            dict set values $key $value
        }
        if {![dict exists $values point] || [dict get $values point] eq ""} {
            return -code error "job $name: a point line without its index at $path:$number"
        }
        set index [expr {int([dict get $values point])}]
        if {[dict exists $points $index]} {
            return -code error "job $name: point $index echoed twice in $path"
        }
        dict set points $index $values
    }
    if {!$finished} {
        return -code error "job $name: ngspice did not reach the end of its deck ($path)"
    }
    return $points
}

# ONE POINT
# Status ok with delay and slew in seconds, rerun, or fail
proc ::driftaudit::measure::point {values output_level edge derate} {
    foreach key {tin tout tfirst tsecond vstart vend} {
        if {![dict exists $values $key]} {
            return -code error "point echo lacks $key"
        }
    }
    if {$output_level <= 0} {
        return -code error "output rail $output_level is not positive"
    }
    if {$edge eq "rise"} {
        set start 0.0
        set end $output_level
    } elseif {$edge eq "fall"} {
        set start $output_level
        set end 0.0
    } else {
        return -code error "output edge '$edge' is neither rise nor fall"
    }

    set check [levels $values $output_level $start $end {tin tout tfirst tsecond}]
    if {[dict get $check status] ne "ok"} {
        return $check
    }

    set delay [expr {[dict get $values tout] - [dict get $values tin]}]
    set slew [expr {abs([dict get $values tsecond] - [dict get $values tfirst]) / $derate}]
    return [dict create status ok delay $delay slew $slew]
}

# FUNCTION CHECK
# A start off by more than 10 % fails at once. An end off by more than 1 % or a missing
# measure is rerun, and the last rerun fails where the end is more than 10 % off.
proc ::driftaudit::measure::levels {values output_level start end keys} {
    variable function_share
    variable settle_share
    set vstart [dict get $values vstart]
    set vend [dict get $values vend]
    if {$vstart eq "" || $vend eq ""} {
        return [dict create status fail reason "no output level at the start or end"]
    }
    if {abs($vstart - $start) > $function_share * $output_level} {
        return [dict create status fail reason [format "output starts at %.3f V, not within 10 %% of %.3f V" $vstart $start]]
    }
    set missing {}
    foreach key $keys {
        if {[dict get $values $key] eq ""} { lappend missing $key }
    }
    set settled [expr {abs($vend - $end) <= $settle_share * $output_level}]
    if {[llength $missing] > 0 || !$settled} {
        set reason [format "output at %.4f V at tstop" $vend]
        if {[llength $missing] > 0} {
            set reason "no [join $missing {, }] in the window"
        }
        set final [expr {abs($vend - $end) > $function_share * $output_level ? "fail" : "window"}]
        return [dict create status rerun final $final reason $reason]
    }
    return [dict create status ok]
}

# ONE INPUT-PIN POINT
proc ::driftaudit::measure::pin_point {values output_level start end} {
    foreach key {tin qin vstart vend stop} {
        if {![dict exists $values $key]} {
            return -code error "point echo lacks $key"
        }
    }
    if {$output_level <= 0} {
        return -code error "output rail $output_level is not positive"
    }
    set check [levels $values $output_level $start $end [dict keys $values]]
    if {[dict get $check status] ne "ok"} {
        return $check
    }
    return [dict merge [dict create status ok] $values]
}

# ONE DC POINT
proc ::driftaudit::measure::dc_point {values output_level level} {
    variable function_share
    if {![dict exists $values vout]} {
        return -code error "point echo lacks vout"
    }
    dict for {key value} $values {
        if {$value eq ""} {
            return [dict create status fail reason "no value of $key at the operating point"]
        }
    }
    set vout [dict get $values vout]
    if {abs($vout - $level) > $function_share * $output_level} {
        return [dict create status fail reason [format "output at %.3f V, not within 10 %% of %.3f V" $vout $level]]
    }
    return [dict merge [dict create status ok] $values]
}

# SUPPLY ENERGY AND POWER
# A supply that delivers current reads negative in ngspice, so the sum is of minus V
# times the charge or current.
proc ::driftaudit::measure::supply_energy {values supplies} {
    set energy 0.0
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        set key q[string tolower $port]
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return -code error "no charge $key for supply $port"
        }
        set energy [expr {$energy - $volts * [dict get $values $key]}]
    }
    return $energy
}

# Watts of each supply that is not at 0 V
proc ::driftaudit::measure::port_powers {values supplies} {
    set powers [dict create]
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        set key i[string tolower $port]
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return -code error "no current $key for supply $port"
        }
        dict set powers $port [expr {-$volts * [dict get $values $key]}]
    }
    return $powers
}

proc ::driftaudit::measure::supply_power {values supplies} {
    set power 0.0
    foreach {port volts} $supplies {
        set key i[string tolower $port]
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return -code error "no current $key for supply $port"
        }
        set power [expr {$power - $volts * [dict get $values $key]}]
    }
    return $power
}

# COLLECTION
proc ::driftaudit::measure::judge {task key values derate} {
    set output_level [dict get $task output_level]
    switch -- [::driftaudit::plan::kind $task] {
        arc {
            return [point $values $output_level [dict get $task edge] $derate]
        }
        pin {
            lassign [split $key |] state code slew
            set record [lindex [dict get $task states] $state]
            set before [expr {$code ? [dict get $record low] : [dict get $record high]}]
            set after [expr {$code ? [dict get $record high] : [dict get $record low]}]
            return [pin_point $values $output_level \
                [expr {$before * $output_level}] [expr {$after * $output_level}]]
        }
        leakage {
            set level [::driftaudit::cells::evaluate [dict get $task function] [lindex [dict get $task states] $key]]
            return [dc_point $values $output_level [expr {$level * $output_level}]]
        }
    }
}

proc ::driftaudit::measure::collect {task job status header} {
    variable reruns
    set name [dict get $job name]
    if {$status != 0} {
        dict set task failed "job $name: ngspice exited with status $status"
        return $task
    }
    if {[catch {::driftaudit::measure::log [dict get $job log] $name} echoed]} {
        dict set task failed $echoed
        return $task
    }
    set keys [dict get $task pending]
    set again {}
    set derate [dict get $header slew_derate_from_library]
    for {set index 0} {$index < [llength $keys]} {incr index} {
        set key [lindex $keys $index]
        if {![dict exists $echoed $index]} {
            dict set task failed "job $name: point $index ($key) was not echoed"
            return $task
        }
        set values [dict get $echoed $index]
        set result [judge $task $key $values $derate]
        switch -- [dict get $result status] {
            ok {
                if {[::driftaudit::plan::kind $task] eq "arc"} {
                    dict set task results $key [list [expr {[dict get $result delay] * 1e9}] \
                        [expr {[dict get $result slew] * 1e9}]]
                    dict set task charges $key $values
                } else {
                    dict set task results $key $values
                }
            }
            rerun {
                set tries [expr {[dict exists $task tries $key] ? [dict get $task tries $key] : 0}]
                if {$tries >= $reruns} {
                    set kind [expr {[dict get $result final] eq "fail" ? "function check" : "window"}]
                    dict set task failed "job $name: point $key failed the $kind after $reruns reruns: [dict get $result reason]"
                    return $task
                }
                dict set task tries $key [expr {$tries + 1}]
                dict set task stops $key [expr {2.0 * [dict get $task stops $key]}]
                lappend again $key
            }
            fail {
                dict set task failed "job $name: point $key failed the function check: [dict get $result reason]"
                return $task
            }
        }
    }
    dict set task pending $again
    return $task
}

# CELL RECORD
proc ::driftaudit::measure::record {context cell tasks} {
    set name [dict get $context name]
    set own {}
    set failures {}
    foreach task $tasks {
        if {[dict get $task corner] ne $name || [dict get $task cell] ne $cell} continue
        lappend own $task
        if {[dict get $task failed] ne ""} {
            lappend failures [dict get $task failed]
        }
    }
    if {[llength $failures] > 0} {
        return [dict create status failed failures $failures arcs {}]
    }
    set supplies [::driftaudit::plan::supplies $cell [dict get $context corner]]
    set leakages ""
    foreach task $own {
        if {[::driftaudit::plan::kind $task] eq "leakage"} {
            set leakages [::driftaudit::power::leakages $task $supplies]
            set port_leakages [::driftaudit::power::port_leakages $task $supplies]
        }
    }
    if {$leakages eq ""} {
        return -code error "$name $cell: no leakage task"
    }
    set record [dict create status ok failures {} arcs {} pins {} \
        leakage [dict map {state power} $leakages {expr {$power * 1e9}}] \
        port_leakage [dict map {state ports} $port_leakages {
            dict map {port power} $ports {expr {$power * 1e9}}
        }]]
    set load_port [dict get [::driftaudit::cells::get $cell] powered_by [dict get [::driftaudit::cells::get $cell] output]]
    if {[catch {
        foreach task $own {
            switch -- [::driftaudit::plan::kind $task] {
                arc {
                    set tables [::driftaudit::table::arc_tables $task]
                    dict set tables energy [::driftaudit::power::energy_table $task $supplies $leakages]
                    dict lappend record arcs [dict create pin [dict get $task pin] \
                        output [dict get $task output] when [dict get $task when] \
                        edge [dict get $task edge] tables $tables added [dict get $task added] \
                        unresolved [dict get $task unresolved] states [dict get $task states] \
                        centres [::driftaudit::table::offgrid $task] \
                        port_energy [::driftaudit::power::port_energy_tables $task $supplies $port_leakages $load_port]]
                }
                pin {
                    dict set record pins [dict get $task pin] [::driftaudit::power::pin_figures $task $supplies $leakages]
                }
            }
        }
    } problem]} {
        return [dict create status failed failures [list "$name $cell: $problem"] arcs {}]
    }
    return $record
}
