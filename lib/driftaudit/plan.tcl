namespace eval ::driftaudit::plan {
    namespace export characterise prepare tasks
}

proc ::driftaudit::plan::key {values} {
    return [join [lmap value $values {format %.9g $value}] |]
}

# CORNER CONTEXT
proc ::driftaudit::plan::prepare {name cells build} {
    set corner [::driftaudit::corners::get $name]
    set path [::driftaudit::corners::libfile $name]
    set lib [::driftaudit::liberty::read $path $cells]
    set header [::driftaudit::liberty::header_info $lib]
    units $header $path

    set netlists [dict create]
    set subckts [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] $cells]
    foreach cell $cells {
        set target [file normalize [file join $build netlists $cell.sp]]
        if {[dict exists [::driftaudit::cells::get $cell] join]} {
            set target [file normalize [file join $build $name $cell.sp]]
        }
        ::driftaudit::netlist::write [::driftaudit::cells::joined $cell [dict get $subckts $cell]] $target
        dict set netlists $cell $target
    }

    return [dict create name $name corner $corner lib $lib header $header \
        lead [expr {$::driftaudit::decks::lead * 1e9}] netlists $netlists \
        models [::driftaudit::models::text [dict get $corner process]] folder [file normalize [file join $build $name]]]
}

# A header in other units than the kit's is refused rather than scaled by guess.
proc ::driftaudit::plan::units {header path} {
    set expected {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW}
    foreach {key value} $expected {
        if {[dict get $header $key] ne $value} {
            return -code error "$path: $key is [dict get $header $key], and driftaudit converts figures only for $value"
        }
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    if {$scale != 1 || [string tolower $unit] ne "pf"} {
        return -code error "$path: capacitive_load_unit is $scale $unit, and driftaudit converts figures only for 1 pf"
    }
}

proc ::driftaudit::plan::union {first second} {
    return [lsort -real -unique [concat $first $second]]
}

# TASKS
proc ::driftaudit::plan::task {kind name context cell output fields} {
    set corner [dict get $context corner]
    set task [dict create kind $kind name $name corner [dict get $context name] cell $cell \
        output $output output_level [::driftaudit::cells::level $cell $output $corner] \
        results [dict create] tries [dict create] stops [dict create] \
        pending {} failed "" done 0 pass 0 added {} unresolved {}]
    return [dict merge $task $fields]
}

# Arc tasks, one per timing group and output edge, on the union of the delay and
# transition indices
proc ::driftaudit::plan::tasks {context} {
    set lib [dict get $context lib]
    set header [dict get $lib header]
    set corner [dict get $context corner]
    set tasks {}
    foreach {cell group} [dict get $lib cells] {
        set record [::driftaudit::cells::get $cell]
        set inputs {}
        foreach pin [::driftaudit::liberty::groups $group pin] {
            if {[::driftaudit::liberty::attr $pin direction] eq "input"} {
                lappend inputs [lindex [dict get $pin args] 0]
            }
        }
        foreach pin [::driftaudit::liberty::groups $group pin] {
            if {[::driftaudit::liberty::attr $pin direction] ne "output"} continue
            set output [lindex [dict get $pin args] 0]
            set function [::driftaudit::liberty::attr $pin function]
            foreach timing [::driftaudit::liberty::groups $pin timing] {
                set related [::driftaudit::liberty::attr $timing related_pin]
                set when [::driftaudit::liberty::attr $timing when ""]
                set states [::driftaudit::cells::side_states $function $inputs $related $when]
                foreach edge {rise fall} {
                    set delay_group [lindex [::driftaudit::liberty::groups $timing cell_$edge] 0]
                    set slew_group [lindex [::driftaudit::liberty::groups $timing ${edge}_transition] 0]
                    if {$delay_group eq "" || $slew_group eq ""} {
                        return -code error "$cell $related to $output: the shipped timing group lacks cell_$edge or ${edge}_transition"
                    }
                    set delay [::driftaudit::liberty::table $delay_group $header]
                    set slew [::driftaudit::liberty::table $slew_group $header]
                    set index_1 [union [dict get $delay index_1] [dict get $slew index_1]]
                    set index_2 [union [dict get $delay index_2] [dict get $slew index_2]]
                    set task [task arc [format %s-%s-%s-%s $cell $related $output $edge] $context $cell $output \
                        [dict create pin $related when $when edge $edge states $states \
                            shipped [dict create delay $delay slew $slew] \
                            original [dict create index_1 $index_1 index_2 $index_2] \
                            index_1 $index_1 index_2 $index_2 \
                            swing [::driftaudit::cells::level $cell $related $corner]]]
                    dict set task pending [wanted $task]
                    lappend tasks $task
                }
            }
        }
        lappend tasks {*}[input_tasks $context $cell $group $inputs $tasks]
        lappend tasks [leakage_task $context $cell $group $inputs]
    }
    return $tasks
}

proc ::driftaudit::plan::kind {task} {
    if {[dict exists $task kind]} {
        return [dict get $task kind]
    }
    return arc
}

# Output pin and function
proc ::driftaudit::plan::output_of {group} {
    set outputs {}
    foreach pin [::driftaudit::liberty::groups $group pin] {
        if {[::driftaudit::liberty::attr $pin direction] eq "output"} {
            lappend outputs [list [lindex [dict get $pin args] 0] [::driftaudit::liberty::attr $pin function]]
        }
    }
    if {[llength $outputs] != 1} {
        return -code error "[lindex [dict get $group args] 0] has [llength $outputs] outputs; driftaudit measures cells with one"
    }
    return [lindex $outputs 0]
}

# INPUT PIN TASKS
# A pin shipped without a power table is still measured for its capacitance, at the
# smallest slew of its first arc.
proc ::driftaudit::plan::pin_slews {cell pin header arc} {
    set name [lindex [dict get $pin args] 0]
    set power [lindex [::driftaudit::liberty::groups $pin internal_power] 0]
    if {$power eq ""} {
        return [list [lindex [dict get $arc original index_1] 0]]
    }
    set slews {}
    foreach edge {rise fall} {
        set table [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]
        if {$table eq ""} {
            return -code error "$cell $name: the shipped internal_power group lacks ${edge}_power"
        }
        set slews [union $slews [dict get [::driftaudit::liberty::table $table $header] index_1]]
    }
    return $slews
}

proc ::driftaudit::plan::input_tasks {context cell group inputs arcs} {
    set header [dict get $context lib header]
    set corner [dict get $context corner]
    lassign [output_of $group] output function
    set tasks {}
    foreach pin [::driftaudit::liberty::groups $group pin] {
        if {[::driftaudit::liberty::attr $pin direction] ne "input"} continue
        set name [lindex [dict get $pin args] 0]

        # Arcs of the pin
        set related {}
        foreach task $arcs {
            if {[dict get $task cell] eq $cell && [kind $task] eq "arc" && [dict get $task pin] eq $name} {
                lappend related $task
            }
        }
        if {[llength $related] == 0} {
            return -code error "$cell $name: no arc starts at this input"
        }
        set load [lindex [dict get [lindex $related 0] original index_2] 0]

        set slews [pin_slews $cell $pin $header [lindex $related 0]]

        set others [lsearch -all -inline -not -exact $inputs $name]
        set states {}
        foreach side [::driftaudit::cells::assignments $others] {
            set low [::driftaudit::cells::evaluate $function [dict merge $side [list $name 0]]]
            set high [::driftaudit::cells::evaluate $function [dict merge $side [list $name 1]]]
            lappend states [dict create side $side low $low high $high]
        }
        set task [task pin [format %s-%s-pin $cell $name] $context $cell $output \
            [dict create pin $name function $function states $states slews $slews load $load \
                arcs $related swing [::driftaudit::cells::level $cell $name $corner]]]
        set pending {}
        for {set state 0} {$state < [llength $states]} {incr state} {
            foreach code {1 0} {
                foreach slew $slews {
                    lappend pending [key [list $state $code $slew]]
                }
            }
        }
        dict set task pending $pending
        lappend tasks $task
    }
    return $tasks
}

# LEAKAGE TASK
proc ::driftaudit::plan::leakage_task {context cell group inputs} {
    lassign [output_of $group] output function
    set corner [dict get $context corner]
    set states [::driftaudit::cells::assignments $inputs]
    set pending {}
    for {set state 0} {$state < [llength $states]} {incr state} {
        lappend pending $state
    }
    return [task leakage $cell-leakage $context $cell $output \
        [dict create function $function inputs $inputs states $states pending $pending]]
}

# Grid points and cell centres still to simulate
proc ::driftaudit::plan::wanted {task} {
    set points {}
    set index_1 [dict get $task index_1]
    set index_2 [dict get $task index_2]
    set coordinates {}
    foreach slew $index_1 {
        foreach load $index_2 {
            lappend coordinates [list $slew $load]
        }
    }
    foreach low_slew [lrange $index_1 0 end-1] high_slew [lrange $index_1 1 end] {
        foreach low_load [lrange $index_2 0 end-1] high_load [lrange $index_2 1 end] {
            lappend coordinates [list [expr {($low_slew + $high_slew) / 2.0}] [expr {($low_load + $high_load) / 2.0}]]
        }
    }
    set count [llength [dict get $task states]]
    foreach coordinate $coordinates {
        for {set state 0} {$state < $count} {incr state} {
            set key [key [list $state {*}$coordinate]]
            if {![dict exists $task results $key]} {
                lappend points $key
            }
        }
    }
    return [lsort -unique $points]
}

# SUPPLIES AND SIDE STATES
proc ::driftaudit::plan::supplies {cell corner} {
    set record [::driftaudit::cells::get $cell]
    set supplies {}
    foreach {port source} [dict get $record supplies] {
        lappend supplies $port [::driftaudit::cells::supply_level $cell $port $corner]
    }
    return $supplies
}

# Input volts of a logic assignment
proc ::driftaudit::plan::side_levels {cell corner assignment} {
    set levels [dict create]
    foreach {pin level} $assignment {
        dict set levels $pin [expr {$level ? [::driftaudit::cells::level $cell $pin $corner] : 0.0}]
    }
    return $levels
}

# Input edge for an output edge
proc ::driftaudit::plan::input_edge {state edge} {
    set input [dict get $state input_for_rise]
    if {$edge eq "fall"} {
        set input [expr {$input eq "rise" ? "fall" : "rise"}]
    }
    return $input
}

proc ::driftaudit::plan::characterise {corners cells build workers} {
    set contexts [dict create]
    set tasks {}
    foreach name $corners {
        set context [prepare $name $cells $build]
        dict set contexts $name $context
        file delete -force [file join [dict get $context folder] jobs.tcl] \
            [file join [dict get $context folder] decks] [file join [dict get $context folder] logs]
        lappend tasks {*}[tasks $context]
    }
    puts stderr "characterise: [llength $tasks] tasks at [llength $corners] corners on $workers workers"
    set tasks [::driftaudit::runner::passes $contexts $tasks $workers]
    foreach line [::driftaudit::table::over_lines $tasks] {
        puts $line
    }

    set measured [dict create]
    foreach name $corners {
        set cellsdone [dict create]
        foreach cell $cells {
            dict set cellsdone $cell [::driftaudit::measure::record [dict get $contexts $name] $cell $tasks]
        }
        dict set measured $name [::driftaudit::measure::save [file join $build $name measured.tcl] $cellsdone]
    }
    return $measured
}
