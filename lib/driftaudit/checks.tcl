package require csv
package require fileutil

namespace eval ::driftaudit::checks {
    namespace export max_capacitance leakage energy run

    # Slew bound, 5 % or 2 ps
    variable percent 5.0
    variable floor 0.002

    # Leakage bound, 5 % or 1 pW
    variable leakage_percent 5.0
    variable leakage_floor 1e-12

    # Energy bound, 5 % or 1 fJ
    variable energy_percent 5.0
    variable energy_floor 0.001

    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# WRITTEN LIBRARIES
# Written libraries as {corner path cells}, and results for absent parts
proc ::driftaudit::checks::written {corners cells build rows} {
    set out [::driftaudit::leftout::corners $rows]
    set libraries {}
    set results {}
    foreach name $corners {
        if {$name in $out} {
            lappend results [dict create part $name status excluded \
                text "corner $name is left out by signoff/left_out, so it has no written library"]
            continue
        }
        set path [file join $build lib $name lpflow__$name.lib]
        if {![file exists $path]} {
            return -code error "corner $name has no written library $path"
        }
        set present [::driftaudit::liberty::present $path $cells]
        set listed [::driftaudit::leftout::cells $rows $name]
        set kept {}
        foreach cell $cells {
            set found [expr {$cell in $present}]
            if {$cell in $listed} {
                set status [expr {$found ? "fail" : "excluded"}]
                set text [expr {$found ? "cell $cell is listed in signoff/left_out at $name, yet $path holds it"
                    : "cell $cell is left out at $name by signoff/left_out"}]
                lappend results [dict create part $name/$cell status $status text $text]
            } elseif {!$found} {
                lappend results [dict create part $name/$cell status fail \
                    text "cell $cell is missing from $path, and signoff/left_out does not list it at $name"]
            } else {
                lappend kept $cell
            }
        }
        lappend libraries [list $name $path $kept]
    }
    return [list $libraries $results]
}

# MAX CAPACITANCE
# The check fails when no output has its max_capacitance from the slew rule, because it
# then compares nothing.
proc ::driftaudit::checks::max_capacitance {corners cells build workers rows} {
    lassign [written $corners $cells $build $rows] libraries results
    set contexts [dict create]
    set tasks {}
    set expected [dict create]
    foreach library $libraries {
        lassign $library name path present
        if {[llength $present] == 0} continue
        set context [::driftaudit::plan::prepare $name $present $build]
        dict set context folder [file normalize [file join $build $name crosscheck]]
        dict set contexts $name $context
        set written [::driftaudit::liberty::read $path $present]
        lassign [maxcap_tasks $context $written] found limits notes
        lappend tasks {*}$found
        set expected [dict merge $expected $limits]
        lappend results {*}$notes
    }
    if {[dict size $expected] == 0} {
        lappend results [dict create part max_capacitance status fail \
            text "no output of the checked cells has its max_capacitance from the slew rule at [join $corners {, }], so there is nothing to compare"]
        return $results
    }

    set tasks [::driftaudit::runner::passes $contexts $tasks $workers]
    lappend results {*}[maxcap_results $expected $tasks]
    return $results
}

# Arc tasks at the written max_capacitance
proc ::driftaudit::checks::maxcap_tasks {context written} {
    set name [dict get $context name]
    set shipped [dict get $context lib]
    set tasks {}
    set expected [dict create]
    set kept [dict create]
    foreach task [::driftaudit::plan::tasks $context] {
        if {[::driftaudit::plan::kind $task] ne "arc"} continue
        set cell [dict get $task cell]
        set output [dict get $task output]
        set limits [limits [dict get $written cells $cell] [dict get $shipped cells $cell] $output [dict get $task pin]]
        if {$limits eq ""} {
            dict set kept $name/$cell/$output 1
            continue
        }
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
    set notes {}
    foreach key [dict keys $kept] {
        if {[dict exists $expected $key]} continue
        lappend notes [dict create part $key status note \
            text "keeps the shipped max_capacitance, which the slew rule did not lower"]
    }
    return [list $tasks $expected $notes]
}

# Worst output slew per output
proc ::driftaudit::checks::maxcap_results {expected tasks} {
    set slews [dict create]
    set failures [dict create]
    foreach task $tasks {
        set key [dict get $task corner]/[dict get $task cell]/[dict get $task output]
        if {[dict get $task failed] ne ""} {
            dict lappend failures $key [dict get $task failed]
            continue
        }
        if {[catch {::driftaudit::table::arc_tables $task} tables]} {
            dict lappend failures $key $tables
            continue
        }
        foreach row [dict get $tables slew values] {
            dict lappend slews $key [lindex $row 0]
        }
    }

    set results {}
    foreach key [dict keys $expected] {
        lassign [dict get $expected $key] load transition
        set result [dict create part $key status fail load $load limit $transition simulated ""]
        if {[dict exists $failures $key]} {
            lappend results [dict merge $result [list text [join [dict get $failures $key] {; }]]]
            continue
        }
        if {![dict exists $slews $key]} {
            lappend results [dict merge $result [list text "no simulation"]]
            continue
        }
        set values [dict get $slews $key]
        if {[catch {
            set simulated [lindex $values [::driftaudit::table::worst $values max]]
            slew_compare $simulated $transition
        } outcome]} {
            lappend results [dict merge $result [list text $outcome]]
            continue
        }
        lassign $outcome status bound
        lappend results [dict merge $result [list status $status simulated $simulated \
            text [format "max_capacitance %.4f pF: worst output slew %.4f ns against max_transition %.4f ns (bound %.4f ns)" \
            $load $simulated $transition $bound]]]
    }
    return $results
}

# The slew is judged on either side of max_transition, because the slew rule placed the
# load where the slew reaches it.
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

# Slew-rule limits of OUTPUT, or "" where the shipped max_capacitance stands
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
# Leakage is checked on every measured corner, the left-out ones included. Each figure
# file is deleted before its check starts, so a check that stops with an error leaves
# none for the report to read.
proc ::driftaudit::checks::run {corners cells build workers leftout} {
    set rows [::driftaudit::leftout::read $leftout]
    set failed 0
    file mkdir [file join $build report]
    foreach {check label} {
        max_capacitance max_capacitance
        leakage "leakage against a second run"
        energy "energy at unseen points"
    } {
        set path [file join $build report $check.csv]
        file delete -force $path
        set command [list $check $corners $cells $build $workers]
        if {$check ne "leakage"} {
            lappend command $rows
        }
        if {[catch $command results]} {
            puts "$label check fail: $results"
            incr failed
            continue
        }
        set counts [tally $label $results]
        save $path $results
        puts [format "%s check: %d passed, %d failed, %d under the floor, %d excluded, %d notes" $label \
            {*}[lmap status {pass fail under excluded note} {dict get $counts $status}]]
        if {[dict get $counts fail] > 0} { incr failed }
    }
    return [expr {$failed > 0 ? 1 : 0}]
}

# Print and count by status
proc ::driftaudit::checks::tally {label results} {
    set counts [dict create pass 0 fail 0 under 0 excluded 0 note 0]
    foreach result $results {
        set status [dict get $result status]
        if {![dict exists $counts $status]} {
            return -code error "$label check: result [dict get $result part] has status '$status'"
        }
        dict incr counts $status
        puts "$label check $status: [dict get $result part]: [dict get $result text]"
    }
    return $counts
}

# Results as CSV
proc ::driftaudit::checks::save {path results} {
    set lines [list part,status,text]
    foreach result $results {
        lappend lines [::csv::join [list [dict get $result part] [dict get $result status] [dict get $result text]]]
    }
    ::driftaudit::report::write_text $path $lines
}

# LEAKAGE AGAINST A SECOND RUN
# Each state is run again as a plain .op deck, and its printed branch currents are read in
# place of the control loop and its echo. The check can see a doubled or swapped state
# only where two states exceed 5 pW and differ by more than two times, so it fails when no
# corner gives such a pair.

proc ::driftaudit::checks::op_deck {context cell state} {
    set corner [dict get $context corner]
    set record [::driftaudit::cells::get $cell]
    set inputs {}
    set names {}
    set levels [::driftaudit::plan::side_levels $cell $corner $state]
    foreach {pin level} $state {
        set volts [dict get $levels $pin]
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

proc ::driftaudit::checks::OpLog {path} {
    if {![file readable $path]} {
        return -code error "no operating point log $path"
    }
    return [fileutil::cat $path]
}

# Supply branch currents in A
proc ::driftaudit::checks::op_currents {path supplies} {
    set text [OpLog $path]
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

# Node voltage in V
proc ::driftaudit::checks::op_voltage {path node} {
    set text [OpLog $path]
    set node [string tolower $node]
    if {![regexp -line "^\\s*${node}\\s+(\\S+)\\s*\$" $text -> value]
        || ![string is double -strict $value]} {
        return -code error "$path: no voltage of node $node"
    }
    return $value
}

# Static power in W
proc ::driftaudit::checks::op_power {log cell corner state function} {
    set output [dict get [::driftaudit::cells::get $cell] output]
    set output_level [::driftaudit::cells::level $cell $output $corner]
    set supplies [::driftaudit::plan::supplies $cell $corner]
    set values [dict create vout [op_voltage $log $output]]
    dict for {port current} [op_currents $log $supplies] {
        dict set values i[string tolower $port] $current
    }
    set level [::driftaudit::cells::evaluate $function $state]
    set result [::driftaudit::measure::dc_point $values $output_level [expr {$level * $output_level}]]
    if {[dict get $result status] ne "ok"} {
        return -code error "$log: $cell in state [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &] fails the function check: [dict get $result reason]"
    }
    return [::driftaudit::measure::supply_power $values $supplies]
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

# States that can show a doubling
proc ::driftaudit::checks::telling {powers} {
    set large [lmap power [lsort -real $powers] {expr {$power > 5e-12 ? $power : [continue]}}]
    if {[llength $large] < 2} {
        return 0
    }
    return [expr {[lindex $large end] > 2.0 * [lindex $large 0]}]
}

# One state against its second run
proc ::driftaudit::checks::leakage_result {part power status log cell corner state function} {
    if {$status != 0} {
        return [dict create part $part status fail text "ngspice exited with $status"]
    }
    if {[catch {op_power $log $cell $corner $state $function} second]} {
        return [dict create part $part status fail text $second]
    }
    lassign [leakage_compare $power $second] verdict bound
    return [dict create part $part status $verdict first $power second $second \
        text [format "%.4g pW in the table, %.4g pW from the second run (bound %.3g pW)" \
        [expr {$power * 1e12}] [expr {$second * 1e12}] [expr {$bound * 1e12}]]]
}

# Rail powers in W of an operating point log, for a cell written per rail
proc ::driftaudit::checks::op_rails {log cell corner booking} {
    set supplies [::driftaudit::plan::supplies $cell $corner]
    set values [dict create]
    dict for {port current} [op_currents $log $supplies] {
        dict set values i[string tolower $port] $current
    }
    return [::driftaudit::rails::book $booking [::driftaudit::measure::port_powers $values $supplies] $cell]
}

# Each rail of one state against its second run. RAILS holds the measured figure of each
# rail in W, and STATUS is the verdict of the state's own comparison, which has already
# run the function check on the log.
proc ::driftaudit::checks::rail_results {part rails status log cell corner booking} {
    if {$status eq "fail" && ![file readable $log]} {
        return [lmap rail [dict keys $rails] {dict create part $part/$rail status fail text "no second run of the state"}]
    }
    if {[catch {op_rails $log $cell $corner $booking} second]} {
        return [lmap rail [dict keys $rails] {dict create part $part/$rail status fail text $second}]
    }
    set results {}
    dict for {rail power} $rails {
        if {![dict exists $second $rail]} {
            lappend results [dict create part $part/$rail status fail text "the second run books nothing to rail $rail"]
            continue
        }
        set other [dict get $second $rail]
        lassign [leakage_compare $power $other] verdict bound
        lappend results [dict create part $part/$rail status $verdict first $power second $other \
            text [format "rail %s: %.4g pW written, %.4g pW from the second run (bound %.3g pW)" \
            $rail [expr {$power * 1e12}] [expr {$other * 1e12}] [expr {$bound * 1e12}]]]
    }
    return $results
}

proc ::driftaudit::checks::leakage {corners cells build workers} {
    set jobs {}
    set expected [dict create]
    set railed [dict create]
    set contexts [dict create]
    foreach name $corners {
        set context [::driftaudit::plan::prepare $name $cells $build]
        dict set contexts $name $context
        set measured [::driftaudit::measure::load [file join $build $name measured.tcl]]
        set folder [file normalize [file join $build $name leakcheck]]
        file mkdir $folder
        foreach cell $cells {
            if {![dict exists $measured $cell leakage]} {
                return -code error "$name $cell: no leakage measured"
            }
            set booking [dict create]
            set libcell [dict get $context lib cells $cell]
            if {[::driftaudit::rails::per_rail $libcell]} {
                if {![dict exists $measured $cell port_leakage]} {
                    return -code error "$name $cell: no leakage per supply measured, so its rails cannot be checked; characterise $cell again"
                }
                set booking [::driftaudit::rails::booking [::driftaudit::rails::primaries $libcell] \
                    [::driftaudit::plan::supplies $cell [dict get $context corner]] $cell]
            }
            dict for {state power} [dict get $measured $cell leakage] {
                set label [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
                set job [file join $folder $cell-[string map {& _ ! n} $label]]
                ::driftaudit::report::write_text -nonewline $job.sp [list [op_deck $context $cell $state]]
                lappend jobs [dict create name $name/$cell/$label deck $job.sp log $job.log folder $folder \
                    transients 0 dc_points 1]
                dict set expected $name/$cell/$label [list [expr {$power * 1e-9}] $job.log $name $cell $state]
                if {[dict size $booking] > 0} {
                    if {![dict exists $measured $cell port_leakage $state]} {
                        return -code error "$name $cell: no leakage per supply measured in state $label"
                    }
                    set rails [::driftaudit::rails::book $booking [dict get $measured $cell port_leakage $state] $cell]
                    dict set railed $name/$cell/$label [list [dict map {rail power} $rails {expr {$power * 1e-9}}] $booking]
                }
            }
        }
    }
    set statuses [::driftaudit::runner::run $jobs $workers "leakage check"]

    set results {}
    set groups [dict create]
    dict for {part record} $expected {
        lassign $record power log name cell state
        set context [dict get $contexts $name]
        lassign [::driftaudit::plan::output_of [dict get $context lib cells $cell]] output function
        set result [leakage_result $part $power [dict get $statuses $part] $log $cell \
            [dict get $context corner] $state $function]
        if {[dict exists $result second]} {
            dict lappend groups $name/$cell $power
        }
        lappend results $result
        if {[dict exists $railed $part]} {
            lassign [dict get $railed $part] rails booking
            lappend results {*}[rail_results $part $rails [dict get $result status] $log $cell \
                [dict get $context corner] $booking]
        }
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
# One point of each power table, drawn inside the grid with the corner's seed, is run
# directly and compared with the table's bilinear value.
proc ::driftaudit::checks::energy_compare {table direct} {
    variable energy_percent
    variable energy_floor
    foreach value [list $table $direct] {
        if {![string is double -strict $value]} {
            return -code error "expected number but got \"$value\""
        }
    }
    set bound [expr {max($energy_percent / 100.0 * abs($direct), $energy_floor)}]
    return [list [expr {abs($table - $direct) <= $bound ? "pass" : "fail"}] $bound]
}

proc ::driftaudit::checks::draw {low high} {
    return [expr {$low + ($high - $low) * (0.1 + 0.8 * rand())}]
}

proc ::driftaudit::checks::energy {corners cells build workers rows} {
    lassign [written $corners $cells $build $rows] libraries results
    set contexts [dict create]
    set tasks {}
    set expected [dict create]
    set leakages [dict create]
    foreach library $libraries {
        lassign $library name path present
        if {[llength $present] == 0} continue
        set context [::driftaudit::plan::prepare $name $present $build]
        dict set context folder [file normalize [file join $build $name energycheck]]
        dict set contexts $name $context
        expr {srand([dict get $context corner seed])}
        set written [::driftaudit::liberty::read $path $present]
        set leakages [dict merge $leakages [measured_leakage $name $present $build]]
        foreach task [::driftaudit::plan::tasks $context] {
            set kind [::driftaudit::plan::kind $task]
            if {$kind eq "leakage"} continue
            set cell [dict get $task cell]
            if {[catch {energy_$kind $task [dict get $written cells $cell] [dict get $context lib cells $cell]} outcome]} {
                lappend results [dict create part $name/[dict get $task name] status fail text "$name: $outcome"]
                continue
            }
            lassign $outcome task points note
            if {$note ne ""} {
                lappend results [dict create part $name/[dict get $task name] status note text $note]
                continue
            }
            lappend tasks $task
            dict for {part point} $points {
                dict set expected $name/$part $point
            }
        }
    }
    if {[llength $tasks] == 0} {
        lappend results [dict create part energy status fail \
            text "no power table of the checked cells at [join $corners {, }], so there is nothing to compare"]
        return $results
    }

    set tasks [::driftaudit::runner::passes $contexts $tasks $workers]
    foreach task $tasks {
        if {[catch {energy_results $task $contexts $leakages $expected} outcome]} {
            set outcome [list [dict create part [dict get $task corner]/[dict get $task name] status fail text $outcome]]
        }
        lappend results {*}$outcome
    }
    return $results
}

# Measured leakage in W, by CORNER/CELL
proc ::driftaudit::checks::measured_leakage {name cells build} {
    set path [file join $build $name measured.tcl]
    set measured [::driftaudit::measure::load $path]
    set leakages [dict create]
    foreach cell $cells {
        if {![dict exists $measured $cell leakage]} {
            return -code error "$path: no leakage of $cell"
        }
        dict set leakages $name/$cell [dict map {state power} [dict get $measured $cell leakage] {expr {$power * 1e-9}}]
        if {[dict exists $measured $cell port_leakage]} {
            dict set leakages $name/$cell/ports [dict map {state ports} [dict get $measured $cell port_leakage] {
                dict map {port power} $ports {expr {$power * 1e-9}}
            }]
        }
    }
    return $leakages
}

# Arc task at one drawn point
proc ::driftaudit::checks::energy_arc {task group shipped} {
    set output [dict get $task output]
    set related [dict get $task pin]
    set edge [dict get $task edge]
    set cell [lindex [dict get $group args] 0]
    set pin [lindex [::driftaudit::liberty::groups $group pin $output] 0]
    if {$pin eq ""} {
        return -code error "output $output of $cell is missing from the written library"
    }
    set powers [::driftaudit::rails::power_groups $pin $related [dict get $task when]]
    if {[llength $powers] == 0} {
        return -code error "output $output of $cell has no internal_power related to $related in the written library"
    }
    set where "output $output of $cell"
    set table [::driftaudit::rails::summed_table $powers $edge $where]
    set slew [draw [lindex [dict get $table index_1] 0] [lindex [dict get $table index_1] end]]
    set load [draw [lindex [dict get $table index_2] 0] [lindex [dict get $table index_2] end]]
    dict set task index_1 [list $slew]
    dict set task index_2 [list $load]
    dict set task name [dict get $task name]-energy
    dict set task pending [::driftaudit::plan::wanted $task]
    set points [dict create [dict get $task name] [list [::driftaudit::table::lookup $table $slew $load] $slew $load]]

    # Each rail of a split cell is compared on its own as well
    foreach power $powers {
        set rail [::driftaudit::liberty::attr $power related_pg_pin ""]
        if {$rail eq ""} continue
        dict set points [dict get $task name]/$rail \
            [list [::driftaudit::table::lookup [power_table $power $edge $where] $slew $load] $slew $load]
    }
    return [list $task $points ""]
}

# Pin task at one drawn slew
proc ::driftaudit::checks::energy_pin {task group shipped} {
    set name [dict get $task pin]
    set cell [lindex [dict get $group args] 0]
    set pin [lindex [::driftaudit::liberty::groups $group pin $name] 0]
    if {$pin eq ""} {
        return -code error "input $name of $cell is missing from the written library"
    }
    set power [lindex [::driftaudit::liberty::groups $pin internal_power] 0]
    if {$power eq ""} {
        return [list $task {} [power_absent $task $shipped $cell]]
    }
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables $edge [power_table $power $edge "input $name of $cell"]
    }
    set slew [draw [lindex [dict get $task slews] 0] [lindex [dict get $task slews] end]]
    dict set task slews [list $slew]
    dict set task name [dict get $task name]-energy
    set points [dict create]
    foreach edge {rise fall} {
        dict set points [dict get $task name]/$edge [list [::driftaudit::table::lookup [dict get $tables $edge] $slew] $slew ""]
    }
    set pending {}
    for {set state 0} {$state < [llength [dict get $task states]]} {incr state} {
        foreach code {1 0} {
            lappend pending [::driftaudit::plan::key [list $state $code $slew]]
        }
    }
    dict set task pending $pending
    return [list $task $points ""]
}

# Why an input pin has no power table
proc ::driftaudit::checks::power_absent {task shipped cell} {
    set name [dict get $task pin]
    set kit [lindex [::driftaudit::liberty::groups $shipped pin $name] 0]
    if {$kit eq "" || [llength [::driftaudit::liberty::groups $kit internal_power]] == 0} {
        return "the kit ships input $name of $cell without internal_power"
    }
    set quiet 0
    foreach state [dict get $task states] {
        if {[dict get $state low] == [dict get $state high]} { incr quiet }
    }
    if {$quiet == 0} {
        return "every edge of input $name of $cell moves the output, so it has no input-pin power"
    }
    return -code error "input $name of $cell has no internal_power in the written library, though its edge leaves the output still in $quiet of [llength [dict get $task states]] states"
}

proc ::driftaudit::checks::power_table {power edge where} {
    set group [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]
    if {$group eq ""} {
        return -code error "$where: internal_power has no ${edge}_power in the written library"
    }
    return [::driftaudit::liberty::table $group]
}

# Direct energy against the table
proc ::driftaudit::checks::energy_results {task contexts leakages expected} {
    set name [dict get $task corner]
    set cell [dict get $task cell]
    set part $name/[dict get $task name]
    if {[dict get $task failed] ne ""} {
        return [list [dict create part $part status fail text [dict get $task failed]]]
    }
    set supplies [::driftaudit::plan::supplies $cell [dict get $contexts $name corner]]
    set leakage [dict get $leakages $name/$cell]
    if {[::driftaudit::plan::kind $task] eq "arc"} {
        set direct [lindex [dict get [::driftaudit::power::energy_table $task $supplies $leakage] values] 0 0]
        set results [list [energy_result $part [dict get $expected $part] $direct]]
        set railparts [lsearch -all -inline -glob [dict keys $expected] $part/*]
        if {[llength $railparts] == 0} {
            return $results
        }

        # Rails of a split cell
        if {![dict exists $leakages $name/$cell/ports]} {
            return -code error "$cell: no leakage per supply measured, so its rails cannot be checked; characterise $cell again"
        }
        set record [::driftaudit::cells::get $cell]
        set tables [::driftaudit::power::port_energy_tables $task $supplies [dict get $leakages $name/$cell/ports] \
            [dict get $record powered_by [dict get $record output]]]
        set libcell [dict get $contexts $name lib cells $cell]
        set booking [::driftaudit::rails::booking [::driftaudit::rails::primaries $libcell] $supplies $cell]
        foreach railpart $railparts {
            set rail [lindex [split $railpart /] end]
            set table [::driftaudit::rails::book_table $booking $tables $rail $cell]
            lappend results [energy_result $railpart [dict get $expected $railpart] [lindex [dict get $table values] 0 0]]
        }
        return $results
    }
    set figures [::driftaudit::power::pin_figures $task $supplies $leakage]
    set results {}
    foreach edge {rise fall} {
        set direct [lindex [dict get $figures power $edge values] 0 0]
        lappend results [energy_result $part/$edge [dict get $expected $part/$edge] $direct]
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
