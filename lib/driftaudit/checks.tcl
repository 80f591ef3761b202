namespace eval ::driftaudit::checks {
    namespace export max_capacitance

    # A written figure against its second simulation: 5 % or 2 ps, as an arc.
    variable percent 5.0
    variable floor 0.002
}

# MAX CAPACITANCE
# Where the written max_capacitance of an output comes from the slew rule, every arc and
# edge of that pin is simulated again at that load, at each shipped input slew up to the
# related pin's max_transition and at that limit itself. The worst output slew must meet
# the pin's max_transition within the bound. Returns a list of result dicts.
proc ::driftaudit::checks::max_capacitance {corners cells build workers} {
    variable percent
    variable floor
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
        set written [::driftaudit::liberty::read $path [present_cells $path $cells]]
        set shipped [dict get $context lib]
        foreach task [::driftaudit::plan::tasks $context] {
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
        set bound [expr {max($percent / 100.0 * $transition, $floor)}]
        set status [expr {abs($simulated - $transition) <= $bound ? "pass" : "fail"}]
        lappend results [dict create part $key status $status load $load limit $transition \
            simulated $simulated text [format "max_capacitance %.4f pF: worst output slew %.4f ns against max_transition %.4f ns (bound %.4f ns)" \
            $load $simulated $transition $bound]]
    }
    return $results
}

proc ::driftaudit::checks::present_cells {path cells} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set present {}
    foreach cell $cells {
        if {[string first "cell (\"$cell\")" $text] >= 0} {
            lappend present $cell
        }
    }
    return $present
}

# The written max_capacitance of OUTPUT when the slew rule set it (smaller than the
# shipped value), with the pin's max_transition and the related input's max_transition.
proc ::driftaudit::checks::limits {written shipped output related} {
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
    return [list $load [::driftaudit::liberty::attr $pin max_transition] \
        [::driftaudit::liberty::attr $input max_transition]]
}

# Corners that signoff/left_out lists have no written library and are not checked.
proc ::driftaudit::checks::run {corners cells build workers leftout} {
    set out [::driftaudit::leftout::corners [::driftaudit::leftout::read $leftout]]
    set present {}
    foreach corner $corners {
        if {$corner ni $out} { lappend present $corner }
    }
    set results [max_capacitance $present $cells $build $workers]
    set failed 0
    foreach result $results {
        puts "max_capacitance check [dict get $result status]: [dict get $result part]: [dict get $result text]"
        if {[dict get $result status] ne "pass"} { incr failed }
    }
    if {[llength $results] == 0} {
        puts "max_capacitance check: no written max_capacitance comes from the slew rule"
    }
    file mkdir [file join $build report]
    set channel [open [file join $build report maxcap.csv] w]
    puts $channel "part,status,load_pf,max_transition_ns,simulated_ns"
    foreach result $results {
        puts $channel [join [list [dict get $result part] [dict get $result status] [dict get $result load] \
            [dict get $result limit] [dict get $result simulated]] ,]
    }
    close $channel
    return [expr {$failed > 0 ? 1 : 0}]
}
