namespace eval ::driftaudit::checks {
    namespace export max_capacitance

    # A written figure against its second simulation: 5 % or 2 ps, as an arc.
    variable percent 5.0
    variable floor 0.002

    # Leakage against a second run: 5 % or 1 pW. Energy at unseen points: 5 % or 1 fJ.
    variable leakage_percent 5.0
    variable leakage_floor 1e-12
    variable energy_percent 5.0
    variable energy_floor 0.001

    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# MAX CAPACITANCE
# Where the written max_capacitance of an output comes from the slew rule, every arc and
# edge of that pin is simulated again at that load, at each shipped input slew up to the
# related pin's max_transition and at that limit itself. The worst output slew must meet
# the pin's max_transition within the bound. Returns a list of result dicts.
proc ::driftaudit::checks::max_capacitance {corners cells build workers} {
    set contexts [dict create]
    set tasks {}
    set expected [dict create]
    foreach name $corners {
        set path [file join $build lib $name lpflow__$name.lib]
        if {![file exists $path]} {
            return -code error "corner $name has no written library $path"
        }
        set context [::driftaudit::plan::prepare $name $cells $build]
        dict set context folder [file normalize [file join $build $name crosscheck]]
        dict set contexts $name $context
        set written [::driftaudit::liberty::read $path [::driftaudit::liberty::present $path $cells]]
        set shipped [dict get $context lib]
        foreach task [::driftaudit::plan::tasks $context] {
            if {[::driftaudit::plan::kind $task] ne "arc"} continue
            set cell [dict get $task cell]
            if {![dict exists $written cells $cell]} continue
            set output [dict get $task output]
            set limits [limits [dict get $written cells $cell] [dict get $shipped cells $cell] $output [dict get $task pin]]
            if {$limits eq ""} continue
            lassign $limits load transition input_limit
            set slews {}
            foreach slew [dict get $task original index_1] {
                if {$slew <= $input_limit} { lappend slews $slew }
            }
            lappend slews $input_limit
            dict set task index_1 [lsort -real -unique $slews]
            dict set task index_2 [list $load]
            dict set task pending [::driftaudit::plan::wanted $task]
            dict set task name [dict get $task name]-maxcap
            lappend tasks $task
            dict set expected $name/$cell/$output [list $load $transition]
        }
    }
    if {[llength $tasks] == 0} {
        return {}
    }

    set tasks [::driftaudit::plan::simulate $contexts $tasks $workers]

    set worst [dict create]
    set failures [dict create]
    foreach task $tasks {
        set key [dict get $task corner]/[dict get $task cell]/[dict get $task output]
        if {[dict get $task failed] ne ""} {
            dict lappend failures $key [dict get $task failed]
            continue
        }
        foreach row [dict get [::driftaudit::plan::tables $task] slew values] {
            set value [lindex $row 0]
            if {![dict exists $worst $key] || $value > [dict get $worst $key]} {
                dict set worst $key $value
            }
        }
    }

    set results {}
    foreach key [dict keys $expected] {
        lassign [dict get $expected $key] load transition
        if {[dict exists $failures $key] || ![dict exists $worst $key]} {
            set reason [expr {[dict exists $failures $key] ? [join [dict get $failures $key] {; }] : "no simulation"}]
            lappend results [dict create part $key status fail load $load limit $transition simulated "" text $reason]
            continue
        }
        set simulated [dict get $worst $key]
        if {[catch {slew_compare $simulated $transition} outcome]} {
            lappend results [dict create part $key status fail load $load limit $transition simulated "" text $outcome]
            continue
        }
        lassign $outcome status bound
        lappend results [dict create part $key status $status load $load limit $transition \
            simulated $simulated text [format "max_capacitance %.4f pF: worst output slew %.4f ns against max_transition %.4f ns (bound %.4f ns)" \
            $load $simulated $transition $bound]]
    }
    return $results
}

# The worst output slew at the written max_capacitance against the pin's max_transition,
# on either side, within 5 % of the limit or 2 ps. Returns the status and the bound.
proc ::driftaudit::checks::slew_compare {simulated transition} {
    variable percent
    variable floor
    variable number
    if {![regexp $number $simulated]} {
        return -code error "simulated output slew '$simulated' is not a number"
    }
    if {![regexp $number $transition] || $transition <= 0} {
        return -code error "max_transition '$transition' is not a positive number"
    }
    set bound [expr {max($percent / 100.0 * $transition, $floor)}]
    return [list [expr {abs($simulated - $transition) <= $bound ? "pass" : "fail"}] $bound]
}

# The written max_capacitance of OUTPUT when the slew rule set it (smaller than the
# shipped value), with the pin's max_transition and the related input's max_transition.
proc ::driftaudit::checks::limits {written shipped output related} {
    variable number
    set pin [lindex [::driftaudit::liberty::groups $written pin $output] 0]
    set shipped_pin [lindex [::driftaudit::liberty::groups $shipped pin $output] 0]
    set input [lindex [::driftaudit::liberty::groups $written pin $related] 0]
    if {$pin eq "" || $shipped_pin eq "" || $input eq ""} {
        return -code error "pin $output or $related is missing from the written or the shipped cell"
    }
    set load [::driftaudit::liberty::attr $pin max_capacitance]
    set shipped_load [::driftaudit::liberty::attr $shipped_pin max_capacitance]
    foreach value [list $load $shipped_load] {
        if {![string is double -strict $value]} {
            return -code error "max_capacitance '$value' of $output is not a number"
        }
    }
    if {$load >= $shipped_load} {
        return ""
    }
    set transition [::driftaudit::liberty::attr $pin max_transition]
    set input_limit [::driftaudit::liberty::attr $input max_transition]
    foreach value [list $transition $input_limit] name [list $output $related] {
        if {![regexp $number $value] || $value <= 0} {
            return -code error "max_transition '$value' of $name is not a positive number"
        }
    }
    return [list $load $transition $input_limit]
}

# OWN CHECKS
# Corners that signoff/left_out lists have no written library; their written figures are
# not checked, but the leakage check runs on every measured corner. Each check removes its
# figure file before it starts, so a check that stops with an error leaves none for the
# report to read.
proc ::driftaudit::checks::run {corners cells build workers leftout} {
    set out [::driftaudit::leftout::corners [::driftaudit::leftout::read $leftout]]
    set present {}
    foreach corner $corners {
        if {$corner ni $out} { lappend present $corner }
    }
    set failed 0
    file mkdir [file join $build report]
    foreach {check label scope} [list max_capacitance "max_capacitance" $present \
            leakage "leakage against a second run" $corners \
            energy "energy at unseen points" $present] {
        set path [file join $build report $check.csv]
        file delete -force $path
        if {[catch {$check $scope $cells $build $workers} results]} {
            puts "$label check fail: $results"
            incr failed
            continue
        }
        set counts [dict create pass 0 fail 0 under 0 note 0]
        set channel [open $path.tmp w]
        puts $channel "part,status,text"
        foreach result $results {
            set status [dict get $result status]
            dict incr counts $status
            puts "$label check $status: [dict get $result part]: [dict get $result text]"
            puts $channel [join [list [dict get $result part] $status "\"[dict get $result text]\""] ,]
        }
        close $channel
        file rename -force $path.tmp $path
        puts [format "%s check: %d passed, %d failed, %d under the floor" $label \
            [dict get $counts pass] [dict get $counts fail] [dict get $counts under]]
        if {[dict get $counts fail] > 0} { incr failed }
    }
    return [expr {$failed > 0 ? 1 : 0}]
}

# LEAKAGE AGAINST A SECOND RUN
# Each state of each cell again, as a plain .op deck whose printed branch currents are
# read, in place of the control loop and its echo. The bound is 5 % or 1 pW. A state under
# 1 pW is reported as under the floor. The check can see a doubled or swapped state only
# where two states exceed 5 pW and differ by more than two times, so it fails when no
# corner gives such a pair.

proc ::driftaudit::checks::op_deck {context cell state} {
    set corner [dict get $context corner]
    set record [::driftaudit::cells::get $cell]
    set inputs {}
    set names {}
    foreach {pin level} $state {
        set volts [expr {$level ? [::driftaudit::cells::level $cell $pin $corner] : 0.0}]
        lappend inputs "vin_[string tolower $pin] [string tolower $pin] 0 [::driftaudit::decks::number $volts]"
        lappend names $pin=$level
    }
    set mapping [list \
        @CELL@ $cell @STATE@ [join $names ,] @CORNER@ [dict get $corner name] \
        @MODELS@ [dict get $context models] @NETLIST@ [dict get $context netlists $cell] \
        @TEMP@ [dict get $corner temp] \
        @SUPPLIES@ [::driftaudit::decks::supply_lines [::driftaudit::plan::supplies $cell $corner]] \
        @INPUTS@ [join $inputs \n] @PORT_NODES@ [string tolower [dict get $record ports]]]
    return [::driftaudit::decks::fill [::driftaudit::decks::template op] $mapping]
}

# Branch currents of the supply sources in a plain .op log, in A.
proc ::driftaudit::checks::op_currents {path supplies} {
    if {![file readable $path]} {
        return -code error "no operating point log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set currents [dict create]
    foreach {port volts} $supplies {
        set source v[string tolower $port]
        if {![regexp -line "^\\s*${source}#branch\\s+(\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
            return -code error "$path: no branch current of $source"
        }
        dict set currents $port $value
    }
    return $currents
}

proc ::driftaudit::checks::leakage_compare {first second} {
    variable leakage_percent
    variable leakage_floor
    set bound [expr {max($leakage_percent / 100.0 * abs($second), $leakage_floor)}]
    if {abs($first) < $leakage_floor && abs($second) < $leakage_floor} {
        return [list under $bound]
    }
    return [list [expr {abs($first - $second) <= $bound ? "pass" : "fail"}] $bound]
}

# States that can show a doubled or swapped value: over 5 pW, and unlike by two times.
proc ::driftaudit::checks::telling {powers} {
    set large [lsort -real [lmap power $powers {expr {$power > 5e-12 ? $power : [continue]}}]]
    if {[llength $large] < 2} {
        return 0
    }
    return [expr {[lindex $large end] > 2.0 * [lindex $large 0]}]
}

proc ::driftaudit::checks::leakage {corners cells build workers} {
    set jobs {}
    set expected [dict create]
    set contexts [dict create]
    foreach name $corners {
        set context [::driftaudit::plan::prepare $name $cells $build]
        dict set contexts $name $context
        set path [file join $build $name measured.tcl]
        if {![file readable $path]} {
            return -code error "no measurements of $name ($path)"
        }
        set channel [open $path r]
        set measured [read $channel]
        close $channel
        set folder [file normalize [file join $build $name leakcheck]]
        file mkdir $folder
        foreach cell $cells {
            if {![dict exists $measured $cell leakage]} {
                return -code error "$name $cell: no leakage measured"
            }
            dict for {state power} [dict get $measured $cell leakage] {
                set label [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
                set job [file join $folder $cell-[string map {& _ ! n} $label]]
                set channel [open $job.sp w]
                puts -nonewline $channel [op_deck $context $cell $state]
                close $channel
                lappend jobs [dict create name $name/$cell/$label deck $job.sp log $job.log folder $folder]
                dict set expected $name/$cell/$label [list [expr {$power * 1e-9}] $job.log $name $cell]
            }
        }
    }
    set statuses [::driftaudit::runner::run $jobs $workers "leakage check"]

    set results {}
    set groups [dict create]
    dict for {part record} $expected {
        lassign $record power log name cell
        set supplies [::driftaudit::plan::supplies $cell [dict get $contexts $name corner]]
        if {[dict get $statuses $part] != 0 || [catch {op_currents $log $supplies} currents]} {
            set reason [expr {[dict get $statuses $part] != 0 ? "ngspice exited with [dict get $statuses $part]" : $currents}]
            lappend results [dict create part $part status fail text $reason]
            continue
        }
        set second 0.0
        dict for {port current} $currents {
            set second [expr {$second - [dict get $supplies $port] * $current}]
        }
        lassign [leakage_compare $power $second] status bound
        dict lappend groups $name/$cell $power
        lappend results [dict create part $part status $status first $power second $second \
            text [format "%.4g pW in the table, %.4g pW from the second run (bound %.3g pW)" \
            [expr {$power * 1e12}] [expr {$second * 1e12}] [expr {$bound * 1e12}]]]
    }
    set seen 0
    dict for {group powers} $groups {
        if {[telling $powers]} {
            incr seen
            lappend results [dict create part $group status note text "states over 5 pW unlike by more than two times: a doubled or swapped state shows here"]
        }
    }
    if {$seen == 0} {
        lappend results [dict create part leakage status fail text "no cell at any corner has two states over 5 pW unlike by two times, so the check cannot see a doubled state"]
    }
    return $results
}

# ENERGY AT UNSEEN POINTS
# One point in each power table of the written library, drawn with the corner's seed
# inside the grid, is simulated directly and compared with the table's bilinear value.
proc ::driftaudit::checks::energy_compare {table direct} {
    variable energy_percent
    variable energy_floor
    set bound [expr {max($energy_percent / 100.0 * abs($direct), $energy_floor)}]
    return [list [expr {abs($table - $direct) <= $bound ? "pass" : "fail"}] $bound]
}

proc ::driftaudit::checks::draw {low high} {
    return [expr {$low + ($high - $low) * (0.1 + 0.8 * rand())}]
}

proc ::driftaudit::checks::energy {corners cells build workers} {
    set contexts [dict create]
    set tasks {}
    set expected [dict create]
    set leakages [dict create]
    foreach name $corners {
        set path [file join $build lib $name lpflow__$name.lib]
        if {![file exists $path]} {
            return -code error "corner $name has no written library $path"
        }
        set context [::driftaudit::plan::prepare $name $cells $build]
        dict set context folder [file normalize [file join $build $name energycheck]]
        dict set contexts $name $context
        expr {srand([dict get $context corner seed])}
        set present [::driftaudit::liberty::present $path $cells]
        set written [::driftaudit::liberty::read $path $present]
        set channel [open [file join $build $name measured.tcl] r]
        set measured [read $channel]
        close $channel
        foreach cell $present {
            dict set leakages $name/$cell [dict map {state power} [dict get $measured $cell leakage] {expr {$power * 1e-9}}]
        }
        foreach task [::driftaudit::plan::tasks $context] {
            set cell [dict get $task cell]
            if {$cell ni $present} continue
            set group [dict get $written cells $cell]
            switch -- [::driftaudit::plan::kind $task] {
                arc {
                    set output [lindex [::driftaudit::liberty::groups $group pin [dict get $task output]] 0]
                    set power [lindex [::driftaudit::liberty::groups $output internal_power] [dict get $task timing]]
                    set table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power [dict get $task edge]_power] 0]]
                    set slew [draw [lindex [dict get $table index_1] 0] [lindex [dict get $table index_1] end]]
                    set load [draw [lindex [dict get $table index_2] 0] [lindex [dict get $table index_2] end]]
                    dict set task index_1 [list $slew]
                    dict set task index_2 [list $load]
                    dict set task name [dict get $task name]-energy
                    dict set task pending [::driftaudit::plan::wanted $task]
                    lappend tasks $task
                    dict set expected $name/[dict get $task name] [list [::driftaudit::table::lookup $table $slew $load] $slew $load]
                }
                pin {
                    set input [lindex [::driftaudit::liberty::groups $group pin [dict get $task pin]] 0]
                    set power [lindex [::driftaudit::liberty::groups $input internal_power] 0]
                    if {$power eq ""} continue
                    set slew [draw [lindex [dict get $task slews] 0] [lindex [dict get $task slews] end]]
                    foreach edge {rise fall} {
                        set table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]]
                        dict set expected $name/[dict get $task name]-energy/$edge [list [::driftaudit::table::lookup $table $slew] $slew ""]
                    }
                    dict set task slews [list $slew]
                    dict set task name [dict get $task name]-energy
                    set pending {}
                    for {set state 0} {$state < [llength [dict get $task states]]} {incr state} {
                        foreach code {1 0} {
                            lappend pending [::driftaudit::plan::key [list $state $code $slew]]
                        }
                    }
                    dict set task pending $pending
                    lappend tasks $task
                }
            }
        }
    }

    set tasks [::driftaudit::plan::simulate $contexts $tasks $workers]

    set results {}
    foreach task $tasks {
        set name [dict get $task corner]
        set cell [dict get $task cell]
        set part $name/[dict get $task name]
        if {[dict get $task failed] ne ""} {
            lappend results [dict create part $part status fail text [dict get $task failed]]
            continue
        }
        set supplies [::driftaudit::plan::supplies $cell [dict get $contexts $name corner]]
        set leakage [dict get $leakages $name/$cell]
        if {[::driftaudit::plan::kind $task] eq "arc"} {
            set direct [lindex [dict get [::driftaudit::plan::energy_table $task $supplies $leakage] values] 0 0]
            lappend results [energy_result $part [dict get $expected $part] $direct]
        } else {
            set figures [::driftaudit::plan::pin_figures $task $supplies $leakage]
            foreach edge {rise fall} {
                set direct [lindex [dict get $figures power $edge values] 0 0]
                lappend results [energy_result $part/$edge [dict get $expected $part/$edge] $direct]
            }
        }
    }
    return $results
}

proc ::driftaudit::checks::energy_result {part expected direct} {
    lassign $expected table slew load
    lassign [energy_compare $table $direct] status bound
    set where [expr {$load eq "" ? [format "slew %.4f ns" $slew] : [format "slew %.4f ns, load %.5f pF" $slew $load]}]
    return [dict create part $part status $status table $table direct $direct \
        text [format "%s: table %.5f pJ, direct run %.5f pJ (bound %.5f pJ)" $where $table $direct $bound]]
}
