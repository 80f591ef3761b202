namespace eval ::driftaudit::study {
    variable powerdown_cells {
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    }
    variable powerdown_own {tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20}

    # Cross-coupled pair of both shifters in the kit SPICE, first the node that A pulls down
    variable powerdown_latch {a_714_47# a_620_911#}

    variable powerdown_starts {0 1}       ;# A of each powered start state
    variable powerdown_share 0.10         ;# of VPWR: X off its rail, latch nodes apart
    variable powerdown_factor 10.0        ;# held VPWR power over the powered-on leakage
    variable powerdown_settle 0.01        ;# of VPWR for nodes, of the end value for currents
    variable powerdown_current_floor 1e-15
    variable powerdown_hold 1.0           ;# s, first hold
    variable powerdown_reruns 2           ;# each with a hold ten times longer
    variable powerdown_delay 10e-9
    variable powerdown_ramp 100e-9
    variable powerdown_load 5e-15
}

proc ::driftaudit::study::powerdown {context} {
    variable powerdown_cells
    variable powerdown_own
    foreach corner $powerdown_own {
        if {$corner ni [dict get $context corners]} {
            return -code error "the input domain powered down needs corner $corner, which is not among the studied corners [join [dict get $context corners] {, }]"
        }
    }
    foreach cell $powerdown_cells {
        if {$cell ni [dict get $context cells]} {
            return -code error "the input domain powered down needs cell $cell, which is not among the studied cells"
        }
    }
    powerdown_latch_check [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] $powerdown_cells]
    set cases [powerdown_cases $context]
    return [powerdown_section [powerdown_runs $context $cases]]
}

# LATCH NODES
# Each named node must gate the pfet that pulls the other one to VPWR, or the deck would
# watch nodes that hold nothing.
proc ::driftaudit::study::powerdown_latch_check {subckts} {
    variable powerdown_latch
    lassign $powerdown_latch first second
    dict for {cell subckt} $subckts {
        foreach {gate drain} [list $first $second $second $first] {
            set found 0
            foreach device [dict get $subckt devices] {
                if {[::driftaudit::netlist::kind $device] ne "pfet" || [dict get $device g] ne $gate} continue
                set channel [list [dict get $device d] [dict get $device s]]
                if {$drain in $channel && "VPWR" in $channel} {
                    set found 1
                }
            }
            if {!$found} {
                return -code error "$cell: no pfet gated by $gate pulls $drain to VPWR in the kit SPICE, so $first and $second are not its latch"
            }
        }
    }
    return
}

# RAILS
# The powered input rail is the corner's own where it lies below VPWR, else the bottom of
# the cell's shipped input_voltage_range.
proc ::driftaudit::study::powerdown_low {library cell corner} {
    set vdd [dict get $corner vdd]
    set vlow [dict get $corner vlow]
    if {$vlow < $vdd} {
        return [list $vlow corner]
    }
    set group [leakage_cell $library $cell]
    set ranges [::driftaudit::liberty::complexes $group input_voltage_range]
    set range [lindex $ranges 0]
    if {[llength $ranges] != 1 || [llength $range] != 2
            || ![string is double -strict [lindex $range 0]] || ![string is double -strict [lindex $range 1]]} {
        return -code error "[dict get $library path]: input_voltage_range of $cell is '[join $ranges {, }]', not one pair of numbers"
    }
    set bottom [lindex $range 0]
    if {$bottom <= 0 || $bottom >= $vdd} {
        return -code error "[dict get $library path]: input_voltage_range of $cell starts at $bottom V, not between 0 and VPWR at [format %.2f $vdd] V"
    }
    return [list [expr {double($bottom)}] range]
}

# VPWR with its related_bias_pin, and the input rail with its own
proc ::driftaudit::study::powerdown_groups {library cell} {
    set group [leakage_cell $library $cell]
    set input [dict get [::driftaudit::cells::get $cell] powered_by A]
    set groups [dict create]
    foreach {name pgpin} [list vpwr VPWR input $input] {
        set found [::driftaudit::liberty::groups $group pg_pin $pgpin]
        if {[llength $found] != 1} {
            return -code error "[dict get $library path]: $cell has [llength $found] pg_pin $pgpin groups, not one"
        }
        set ports [list $pgpin]
        set bias [::driftaudit::liberty::attr [lindex $found 0] related_bias_pin ""]
        if {$bias ne ""} {
            lappend ports $bias
        }
        dict set groups $name $ports
    }
    return $groups
}

# Power in W drawn from PORTS, V times I
proc ::driftaudit::study::powerdown_power {values supplies ports} {
    set power 0.0
    foreach port $ports {
        if {![dict exists $supplies $port]} {
            return -code error "no supply $port"
        }
        set key i[string tolower $port]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            return -code error "no current $key of supply $port"
        }
        set power [expr {$power - [dict get $supplies $port] * [dict get $values $key]}]
    }
    return $power
}

# RULES
proc ::driftaudit::study::powerdown_metastable {first second vdd} {
    variable powerdown_share
    return [expr {abs($first - $second) <= $powerdown_share * $vdd}]
}

# Distance of X from its nearer rail
proc ::driftaudit::study::powerdown_off {vx vdd} {
    return [expr {min(abs($vx), abs($vx - $vdd))}]
}

proc ::driftaudit::study::powerdown_at_rail {vx vdd} {
    variable powerdown_share
    return [expr {[powerdown_off $vx $vdd] <= $powerdown_share * $vdd}]
}

proc ::driftaudit::study::powerdown_ratio {held leakage} {
    foreach number [list $held $leakage] {
        if {![string is double -strict $number]} {
            return -code error "expected number but got \"$number\""
        }
    }
    if {$leakage <= 0} {
        return -code error "the powered-on leakage is [format %.4g $leakage] W, so no ratio can be taken"
    }
    return [expr {double($held) / $leakage}]
}

proc ::driftaudit::study::powerdown_rises {held leakage} {
    variable powerdown_factor
    return [expr {$held > $powerdown_factor * $leakage}]
}

# Quantities that moved between the late time and the end, empty when settled
proc ::driftaudit::study::powerdown_unsettled {late end vdd} {
    variable powerdown_settle
    variable powerdown_current_floor
    set moved {}
    dict for {key value} $end {
        if {![dict exists $late $key]} {
            return -code error "no late value of $key"
        }
        set before [dict get $late $key]
        if {[string index $key 0] eq "v"} {
            set bound [expr {$powerdown_settle * $vdd}]
            set unit V
        } else {
            set bound [expr {max($powerdown_settle * abs($value), $powerdown_current_floor)}]
            set unit A
        }
        if {abs($value - $before) > $bound} {
            lappend moved [format "%s from %.4g %s to %.4g %s" $key $before $unit $value $unit]
        }
    }
    return $moved
}

# CASES
proc ::driftaudit::study::powerdown_cases {context} {
    variable powerdown_cells
    set cases {}
    foreach corner [dict get $context corners] {
        set record [::driftaudit::corners::get $corner]
        set kit [dict get $context libraries $corner kit]
        foreach cell $powerdown_cells {
            lassign [powerdown_low $kit $cell $record] low source
            set powered [dict merge $record [dict create vlow $low]]
            lappend cases [dict create cell $cell corner $corner vdd [dict get $record vdd] \
                low $low source $source record $powered \
                supplies [::driftaudit::plan::supplies $cell $powered] \
                input [dict get [::driftaudit::cells::get $cell] powered_by A] \
                groups [powerdown_groups $kit $cell] extrapolated [Extrapolated $corner]]
        }
    }
    return $cases
}

# DECK
proc ::driftaudit::study::powerdown_deck {prepared case hold} {
    variable powerdown_latch
    variable powerdown_starts
    variable powerdown_delay
    variable powerdown_ramp
    variable powerdown_load
    set cell [dict get $case cell]
    set input [dict get $case input]
    set low [dict get $case low]
    set output [string tolower [dict get [::driftaudit::cells::get $cell] output]]
    set fixed [lmap {port volts} [dict get $case supplies] {expr {$port eq $input ? [continue] : "$port $volts"}}]

    # Echoed values
    set probes [list vx "v($output)"]
    foreach key {vfirst vsecond} node $powerdown_latch {
        lappend probes $key "v(xdut.$node)"
    }
    foreach {port volts} [dict get $case supplies] {
        lappend probes i[string tolower $port] "i(v[string tolower $port])"
    }
    set phases [dict create]
    foreach {phase prefix indent} {dc dc {} start start {  } late late {  } end end {  }} {
        set lines {}
        set echo {}
        foreach {key probe} $probes {
            switch -- $phase {
                dc { lappend lines "let $prefix$key = $probe" }
                start { lappend lines "  let $prefix$key = $probe\[0\]" }
                late { lappend lines "  meas tran $prefix$key find $probe at=[::driftaudit::decks::number [expr {$hold / 10.0}]]" }
                end { lappend lines "  let $prefix$key = $probe\[last\]" }
            }
            lappend echo "$key=\$&$prefix$key"
        }
        set point [expr {$phase eq "dc" ? 0 : "\$&point"}]
        lappend lines "${indent}echo DA point=$point [join $echo { }]"
        dict set phases $phase [join $lines \n]
    }

    set froms [lmap level $powerdown_starts {expr {$level ? $low : 0.0}}]
    set number ::driftaudit::decks::number

    # The step is a share of the hold, because a 1 ns step over a 1 s hold kept ngspice
    # busy for more than ten minutes without reaching the end.
    set mapping [list \
        @CELL@ $cell @CORNER@ [dict get $case corner] \
        @MODELS@ [dict get $prepared models] @NETLIST@ [dict get $prepared netlists $cell] \
        @TEMP@ [dict get $case record temp] \
        @SUPPLIES@ [::driftaudit::decks::supply_lines [join $fixed]] \
        @RAIL_SOURCE@ v[string tolower $input] @RAIL_NODE@ [string tolower $input] \
        @OUTPUT_NODE@ $output @LOAD@ [$number $powerdown_load] \
        @PORT_NODES@ [string tolower [dict get [::driftaudit::cells::get $cell] ports]] \
        @DC_VALUES@ [dict get $phases dc] @START_VALUES@ [dict get $phases start] \
        @LATE_VALUES@ [dict get $phases late] @END_VALUES@ [dict get $phases end] \
        @VECTORS@ [::driftaudit::decks::vector afrom $froms] @COUNT@ [llength $froms] \
        @DELAY@ [$number $powerdown_delay] @OFF@ [$number [expr {$powerdown_delay + $powerdown_ramp}]] \
        @LOW@ [$number $low] @STEP@ [$number [expr {$hold / 200.0}]] @HOLD@ [$number $hold]]
    return [::driftaudit::decks::fill [::driftaudit::decks::template powerdown] $mapping]
}

# LOG
# Point 0 is the DC point; each start state then gives its start, late and end points.
proc ::driftaudit::study::powerdown_read {log name case} {
    variable powerdown_starts
    set points [::driftaudit::measure::log $log $name]
    set keys [list vx vfirst vsecond {*}[lmap {port volts} [dict get $case supplies] {string cat i [string tolower $port]}]]
    set read [dict create]
    set count [expr {1 + 3 * [llength $powerdown_starts]}]
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $points $index]} {
            return -code error "job $name: no point $index in $log"
        }
        set values [dict create]
        foreach key $keys {
            if {![dict exists $points $index $key] || [dict get $points $index $key] eq ""} {
                return -code error "job $name: point $index has no value of $key in $log"
            }
            dict set values $key [dict get $points $index $key]
        }
        dict set read $index $values
    }
    set result [dict create dc [dict get $read 0] starts {}]
    foreach level $powerdown_starts position [lsearch -all $powerdown_starts *] {
        set first [expr {1 + 3 * $position}]
        dict set result starts $level [dict create start [dict get $read $first] \
            late [dict get $read [expr {$first + 1}]] end [dict get $read [expr {$first + 2}]]]
    }
    return $result
}

# FIGURES OF A RUN
# A held state is kept only when the start passes the function check, the end has
# settled and the latch has not stopped at its metastable point.
proc ::driftaudit::study::powerdown_figures {case read} {
    variable powerdown_share
    set vdd [dict get $case vdd]
    set supplies [dict get $case supplies]
    set groups [dict get $case groups]
    set ports [dict keys $supplies]
    set dc [dict get $read dc]
    set figures [dict create dc [dict create vx [dict get $dc vx] vfirst [dict get $dc vfirst] \
        vsecond [dict get $dc vsecond] total [powerdown_power $dc $supplies $ports] \
        metastable [powerdown_metastable [dict get $dc vfirst] [dict get $dc vsecond] $vdd]]]
    set held [dict merge $supplies [dict create [dict get $case input] 0.0]]
    dict for {level run} [dict get $read starts] {
        set start [dict get $run start]
        set end [dict get $run end]
        set state [dict create failed ""]
        set expected [expr {$level ? $vdd : 0.0}]
        if {abs([dict get $start vx] - $expected) > $powerdown_share * $vdd} {
            dict set state failed [format "X starts at %.3f V, not within 10 %% of %.3f V" [dict get $start vx] $expected]
        }
        set moved [powerdown_unsettled [dict get $run late] $end $vdd]
        if {[dict get $state failed] eq "" && [llength $moved]} {
            dict set state failed "not settled: [join $moved {, }]"
            dict set state unsettled 1
        }
        dict set state leakage [powerdown_power $start $supplies $ports]
        foreach key {vx vfirst vsecond} {
            dict set state $key [dict get $end $key]
        }
        dict set state vpwr [powerdown_power $end $held [dict get $groups vpwr]]
        dict set state input [powerdown_power $end $held [dict get $groups input]]
        dict set state total [powerdown_power $end $held $ports]
        if {[dict get $state failed] eq "" && [powerdown_metastable [dict get $end vfirst] [dict get $end vsecond] $vdd]} {
            dict set state failed [format "metastable: latch nodes at %.3f V and %.3f V" [dict get $end vfirst] [dict get $end vsecond]]
        }
        dict set figures starts $level $state
    }
    return $figures
}

# RUNS
# A deck whose held state has not settled is run again with a hold ten times longer.
proc ::driftaudit::study::powerdown_runs {context cases} {
    variable powerdown_cells
    variable powerdown_starts
    variable powerdown_hold
    variable powerdown_reruns
    set build [dict get $context build]
    set folder [file normalize [file join $build study powerdown]]
    file delete -force $folder
    file mkdir $folder
    set prepared [dict create]
    foreach corner [dict get $context corners] {
        dict set prepared $corner [::driftaudit::plan::prepare $corner $powerdown_cells [file join $build study]]
    }

    set pending [lsearch -all $cases *]
    set holds [lrepeat [llength $cases] $powerdown_hold]
    set results [lrepeat [llength $cases] {}]
    for {set round 0} {$round <= $powerdown_reruns && [llength $pending]} {incr round} {
        set jobs {}
        foreach index $pending {
            set case [lindex $cases $index]
            set name [Short [dict get $case cell]]/[dict get $case corner]
            set job [file join $folder [Short [dict get $case cell]]-[dict get $case corner]-$round]
            ::driftaudit::report::write_text -nonewline $job.sp \
                [list [powerdown_deck [dict get $prepared [dict get $case corner]] $case [lindex $holds $index]]]
            lappend jobs [dict create name $name deck $job.sp log $job.log folder $folder index $index \
                transients [llength $powerdown_starts] dc_points 1]
        }
        set statuses [::driftaudit::runner::run $jobs [dict get $context workers] "power-down runs"]
        set again {}
        foreach job $jobs {
            set index [dict get $job index]
            set case [lindex $cases $index]
            set hold [lindex $holds $index]
            set name [dict get $job name]
            set status [dict get $statuses $name]
            set result [dict merge $case [dict create hold $hold log [dict get $job log] failed ""]]
            if {$status != 0} {
                dict set result failed "[dict get $job log]: ngspice exited with status $status"
            } elseif {[catch {powerdown_figures $case [powerdown_read [dict get $job log] $name $case]} figures]} {
                dict set result failed $figures
            } else {
                set result [dict merge $result $figures]
                set unsettled 0
                dict for {level state} [dict get $figures starts] {
                    if {[dict exists $state unsettled]} {
                        set unsettled 1
                    }
                }
                if {$unsettled && $round < $powerdown_reruns} {
                    lappend again $index
                    lset holds $index [expr {$hold * 10.0}]
                }
            }
            lset results $index $result
        }
        set pending $again
    }
    return $results
}

# REPORT
proc ::driftaudit::study::powerdown_pw {power} {
    if {$power == 0} {
        set power 0.0
    }
    return [leakage_pw $power]
}

proc ::driftaudit::study::powerdown_v {volts} {
    return [format %.3f [expr {abs($volts) < 5e-4 ? 0.0 : $volts}]]
}

proc ::driftaudit::study::powerdown_state {level} {
    return [expr {$level ? "A" : "!A"}]
}

proc ::driftaudit::study::powerdown_corner {result} {
    set corner [dict get $result corner]
    if {[dict get $result extrapolated]} {
        append corner " (model extrapolation)"
    }
    return $corner
}

# Notes of a CSV row
proc ::driftaudit::study::powerdown_note {result text} {
    set parts [list $text "input rail [dict get $result input] powered at [format %.2f [dict get $result low]] V"]
    if {[dict get $result extrapolated]} {
        lappend parts "model extrapolation"
    }
    return [join $parts ", "]
}

proc ::driftaudit::study::powerdown_section {results} {
    variable powerdown_cells
    variable powerdown_latch
    variable powerdown_hold
    variable powerdown_reruns
    variable powerdown_ramp
    variable powerdown_load
    variable powerdown_factor
    lassign $powerdown_latch first second
    set lines [list "## Input domain powered down" ""]
    lappend lines "Each shifter is simulated alone in ngspice (build/study/powerdown) with VPWR and VPB on, X loaded with [format %.0f [expr {$powerdown_load * 1e15}]] fF and gmin=1e-15. The transient starts from a powered input state, with A at 0 or at the input rail, and after 10 ns ramps the input rail and A together to 0 V in [format %.0f [expr {$powerdown_ramp * 1e9}]] ns. The powered input rail is the corner's own where it lies below VPWR, else the bottom of the shifter's shipped `input_voltage_range`. The hold lasts [Number $powerdown_hold] s, and a run whose X, latch nodes ($first and $second in the kit SPICE) or supply currents still move between a tenth of the hold and its end by more than 1 % of VPWR (1 % or 1 fA for a current) is run again with a hold ten times longer, at most $powerdown_reruns times, and then fails."
    lappend lines "" "The powered-on leakage is the DC start point of the same transient, summed over every supply port. VPWR power includes its bias pin VPB. The input rail and A are at 0 V in the held state, so the rail draws no power there. A held state whose latch nodes lie within 10 % of VPWR of each other is rejected as metastable. A held X more than 10 % of VPWR from both rails, or a held VPWR power above [Number $powerdown_factor] times the powered-on leakage, is a finding. Voltages are in V and powers in pW."
    set rows {}
    set findings {}
    set failed {}
    foreach cell $powerdown_cells {
        set mine [lmap result $results {expr {[dict get $result cell] eq $cell ? $result : [continue]}}]
        lappend lines "" "### $cell" ""
        lappend lines "| corner | input rail | start | held X | $first | $second | VPWR | input rail power | total | powered-on leakage | ratio | at a rail |" \
            "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"
        set dclines {}
        foreach result $mine {
            set corner [powerdown_corner $result]
            set rail "[format %.2f [dict get $result low]] V"
            if {[dict get $result failed] ne ""} {
                lappend lines "| $corner | $rail | both | failed | | | | | | | | |"
                lappend failed "[Short $cell] at [dict get $result corner]: [dict get $result failed]"
                continue
            }
            dict for {level state} [dict get $result starts] {
                lassign [powerdown_state_rows $result $level $state] line staterows statefindings reason
                lappend lines $line
                lappend rows {*}$staterows
                lappend findings {*}$statefindings
                if {$reason ne ""} {
                    lappend failed "[Short $cell] at [dict get $result corner] from [powerdown_state $level]: $reason"
                }
            }
            set dc [dict get $result dc]
            set verdict [expr {[dict get $dc metastable] ? "rejected as metastable" : "latch resolved"}]
            lappend dclines "| $corner | [powerdown_v [dict get $dc vx]] | [powerdown_v [dict get $dc vfirst]] | [powerdown_v [dict get $dc vsecond]] | [powerdown_pw [dict get $dc total]] | $verdict |"
            foreach {figure key unit value} [list \
                powerdown_dc_x vx V [powerdown_v [dict get $dc vx]] \
                powerdown_dc_total_power total pW [powerdown_pw [dict get $dc total]]] {
                lappend rows [dict create figure $figure corner [dict get $result corner] cell $cell arc dc \
                    value $value unit $unit note [powerdown_note $result \
                    "$verdict, latch nodes [powerdown_v [dict get $dc vfirst]] V and [powerdown_v [dict get $dc vsecond]] V"]]
            }
        }
        if {[llength $dclines]} {
            lappend lines "" "The plain DC point with the input rail and A at 0 V:" ""
            lappend lines "| corner | X | $first | $second | total | DC point |" "|---|---:|---:|---:|---:|---|" {*}$dclines
        }
    }
    lappend lines "" {*}[powerdown_sentences $results $findings $failed]
    return [section $lines $rows $findings $failed]
}

# Rules a held state breaks, as off (X off the rails) and power (VPWR power too high)
proc ::driftaudit::study::powerdown_breaks {state vdd} {
    variable powerdown_share
    if {[dict get $state failed] ne ""} {
        return {}
    }
    set broken {}
    if {[powerdown_off [dict get $state vx] $vdd] > $powerdown_share * $vdd} {
        lappend broken off
    }
    if {[powerdown_rises [dict get $state vpwr] [dict get $state leakage]]} {
        lappend broken power
    }
    return $broken
}

# The fix names a start state of the same run that breaks no rule, because powering the
# domain down from it is a clamp the designer can place in the input domain.
proc ::driftaudit::study::powerdown_fix {result level broken} {
    set corner [dict get $result corner]
    set vdd [dict get $result vdd]
    set clean {}
    dict for {other state} [dict get $result starts] {
        if {$other != $level && [dict get $state failed] eq "" && [llength [powerdown_breaks $state $vdd]] == 0} {
            set clean [list $other $state]
            break
        }
    }
    set parts {}
    if {[llength $clean]} {
        lassign $clean other state
        lappend parts "hold the input domain's isolation with the shifter's input clamped [expr {$other ? "high" : "low"}] while the domain is off (from [powerdown_state $other] the held state at $corner has X at [powerdown_v [dict get $state vx]] V and [powerdown_pw [dict get $state vpwr]] pW on VPWR)"
    }
    if {$broken eq "off"} {
        lappend parts "add an isolation cell after the shifter, enabled while the input domain is off"
    } else {
        lappend parts "keep the input rail on while VPWR is on"
    }
    set fix [join $parts ", or "]
    if {$broken eq "power"} {
        append fix ". An isolation cell after the shifter clamps X but leaves this current in the shifter"
    }
    return $fix
}

# One held state: its table line, CSV rows, findings and the reason it failed
proc ::driftaudit::study::powerdown_state_rows {result level state} {
    variable powerdown_share
    variable powerdown_factor
    variable powerdown_load
    set cell [dict get $result cell]
    set corner [dict get $result corner]
    set vdd [dict get $result vdd]
    set label [powerdown_state $level]
    set head "| [powerdown_corner $result] | [format %.2f [dict get $result low]] V | $label |"
    if {[dict get $state failed] ne ""} {
        set reason [dict get $state failed]
        if {[string match metastable* $reason]} {
            set line "$head rejected as metastable | [powerdown_v [dict get $state vfirst]] | [powerdown_v [dict get $state vsecond]] | | | | | | |"
        } else {
            set line "$head failed | | | | | | | | |"
        }
        return [list $line {} {} $reason]
    }
    set ratio [powerdown_ratio [dict get $state vpwr] [dict get $state leakage]]
    set rail [expr {[powerdown_at_rail [dict get $state vx] $vdd] ? "yes" : "no"}]
    set line "$head [powerdown_v [dict get $state vx]] | [powerdown_v [dict get $state vfirst]] | [powerdown_v [dict get $state vsecond]] | [powerdown_pw [dict get $state vpwr]] | [powerdown_pw [dict get $state input]] | [powerdown_pw [dict get $state total]] | [powerdown_pw [dict get $state leakage]] | [leakage_times $ratio] | $rail |"
    set note [powerdown_note $result "from $label, latch nodes [powerdown_v [dict get $state vfirst]] V and [powerdown_v [dict get $state vsecond]] V, held [Number [dict get $result hold]] s"]
    set rows {}
    foreach {figure value unit} [list \
        powerdown_held_x [powerdown_v [dict get $state vx]] V \
        powerdown_vpwr_power [powerdown_pw [dict get $state vpwr]] pW \
        powerdown_input_power [powerdown_pw [dict get $state input]] pW \
        powerdown_total_power [powerdown_pw [dict get $state total]] pW \
        powerdown_powered_leakage [powerdown_pw [dict get $state leakage]] pW \
        powerdown_ratio [leakage_times $ratio] times] {
        lappend rows [dict create figure $figure corner $corner cell $cell arc $label \
            load_pf [Number [expr {$powerdown_load * 1e12}]] value $value unit $unit note $note]
    }

    set findings {}
    foreach broken [powerdown_breaks $state $vdd] {
        set fix [powerdown_fix $result $level $broken]
        if {$broken eq "off"} {
            set off [powerdown_off [dict get $state vx] $vdd]
            lappend findings [dict create source "study $corner" cell $cell pin X attribute "held level, input rail off from $label" \
                found "X at [powerdown_v [dict get $state vx]] V, [powerdown_v $off] V from the nearer rail" \
                implied "within [powerdown_v [expr {$powerdown_share * $vdd}]] V (10 % of VPWR) of a rail" fix $fix]
        } else {
            lappend findings [dict create source "study $corner" cell $cell pin VPWR attribute "held power, input rail off from $label" \
                found "[powerdown_pw [dict get $state vpwr]] pW on VPWR and VPB, [leakage_times $ratio] times the powered-on leakage" \
                implied "at most [Number $powerdown_factor] times the powered-on leakage of [powerdown_pw [dict get $state leakage]] pW" fix $fix]
        }
    }
    return [list $line $rows $findings ""]
}

proc ::driftaudit::study::powerdown_list {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::driftaudit::study::powerdown_sentences {results findings failed} {
    set lines {}
    set alike [dict create]
    foreach result $results {
        set record [dict get $result record]
        set key [list [dict get $record process] [dict get $record temp] [dict get $record vdd] [dict get $result low]]
        if {[dict get $result corner] ni [dict get [dict merge [dict create $key {}] $alike] $key]} {
            dict lappend alike $key [dict get $result corner]
        }
    }
    dict for {key corners} $alike {
        if {[llength $corners] > 1} {
            lappend lines "[powerdown_list $corners] share the process, temperature, VPWR and powered input rail, so their runs are alike and give the same figures." ""
        }
    }
    set run 0
    set resolved {}
    foreach result $results {
        if {[dict get $result failed] ne ""} continue
        incr run
        if {![dict get $result dc metastable] && [dict get $result corner] ni $resolved} {
            lappend resolved [dict get $result corner]
        }
    }
    if {$run > 0} {
        if {[llength $resolved] == 0} {
            lappend lines "The plain DC point lands on the latch's metastable point in every run."
        } else {
            lappend lines "The plain DC point lands on the latch's metastable point except at [powerdown_list $resolved], where the solver resolves the latch to one of its states."
        }
        lappend lines "" "No DC point is used as a held state."
    }
    if {[llength $findings]} {
        set count [expr {[llength $findings] == 1 ? "One held state breaks" : "[llength $findings] findings come from held states that break"}]
        lappend lines "" "$count the power-down rule, each with its fix in the findings."
    } else {
        lappend lines "" "No held state breaks the power-down rule."
    }
    if {[llength $failed]} {
        lappend lines "" "[llength $failed] [expr {[llength $failed] == 1 ? "run or held state fails" : "runs or held states fail"}], listed with the misses."
    }
    return $lines
}
