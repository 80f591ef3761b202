namespace eval ::driftaudit::plan {
    namespace export characterise prepare tasks

    # Reruns of a point whose crossing falls outside its window, each with tstop doubled.
    variable reruns 3

    # Shortest transient window, in ns, whatever the shipped tables say.
    variable floor 0.2
}

proc ::driftaudit::plan::kitspice {} {
    return [::driftaudit::netlist::kitfile]
}

proc ::driftaudit::plan::key {values} {
    return [join [lmap value $values {format %.9g $value}] |]
}

# CORNER CONTEXT
# Reads the shipped Liberty of the corner's anchor and writes the cells' netlists.
proc ::driftaudit::plan::prepare {name cells build} {
    set corner [::driftaudit::corners::get $name]
    set path [::driftaudit::corners::libfile $name]
    set lib [::driftaudit::liberty::read $path $cells]
    set header [::driftaudit::liberty::header_info $lib]
    units $header $path

    set netlists [dict create]
    set subckts [::driftaudit::netlist::read [kitspice] $cells]
    foreach cell $cells {
        set subckt [dict get $subckts $cell]
        set record [::driftaudit::cells::get $cell]
        if {[dict exists $record join]} {
            lassign [dict get $record join] net port
            set subckt [::driftaudit::netlist::rename_net $subckt $net $port]
            set target [file normalize [file join $build $name $cell.sp]]
        } else {
            set target [file normalize [file join $build netlists $cell.sp]]
        }
        ::driftaudit::netlist::write $subckt $target
        dict set netlists $cell $target
    }

    return [dict create name $name corner $corner lib $lib header $header \
        netlists $netlists models [::driftaudit::models::text [dict get $corner process]] \
        folder [file normalize [file join $build $name]]]
}

# Figures are converted with the kit's units (ns, pF, V, nW, energy in pJ); a header in
# other units is refused rather than scaled by guess.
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
# One task per (cell, timing group, output edge): the delay and transition tables of that
# edge, measured together on the union of their shipped indices, in every side state.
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
            set number 0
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
                    set task [dict create \
                        name [format %s-%s-%s-%s $cell $related $output $edge] \
                        corner [dict get $context name] cell $cell pin $related output $output \
                        timing $number when $when edge $edge states $states \
                        shipped [dict create delay $delay slew $slew] \
                        original [dict create index_1 $index_1 index_2 $index_2] \
                        index_1 $index_1 index_2 $index_2 \
                        rail [::driftaudit::cells::level $cell $output $corner] \
                        swing [::driftaudit::cells::level $cell $related $corner] \
                        results [dict create] tries [dict create] stops [dict create] \
                        pending {} failed "" done 0 pass 0 added {} unresolved {}]
                    dict set task pending [wanted $task]
                    lappend tasks $task
                }
                incr number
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

# The only output of a cell, with its function; these cells have one.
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
# Each edge of each input in every state of the other inputs, at the smallest load of
# the output and at the input slews of the pin's shipped power table: the charge drawn
# from the input source (pin capacitance) and the supply energy (input-pin power).
proc ::driftaudit::plan::input_tasks {context cell group inputs arcs} {
    set header [dict get $context lib header]
    set corner [dict get $context corner]
    lassign [output_of $group] output function
    set tasks {}
    foreach pin [::driftaudit::liberty::groups $group pin] {
        if {[::driftaudit::liberty::attr $pin direction] ne "input"} continue
        set name [lindex [dict get $pin args] 0]
        # Window and smallest load from the pin's own arcs.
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

        # Slews of the pin's shipped power table; a pin the kit ships without one is
        # measured at the smallest slew of its arcs, for its capacitance.
        set power [lindex [::driftaudit::liberty::groups $pin internal_power] 0]
        set slews {}
        if {$power eq ""} {
            set slews [list [lindex [dict get [lindex $related 0] original index_1] 0]]
        }
        foreach edge [expr {$power eq "" ? {} : {rise fall}}] {
            set table [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]
            if {$table eq ""} {
                return -code error "$cell $name: the shipped internal_power group lacks ${edge}_power"
            }
            set slews [union $slews [dict get [::driftaudit::liberty::table $table $header] index_1]]
        }

        set others [lsearch -all -inline -not -exact $inputs $name]
        set states {}
        foreach side [::driftaudit::cells::assignments $others] {
            set low [::driftaudit::cells::evaluate $function [dict merge $side [list $name 0]]]
            set high [::driftaudit::cells::evaluate $function [dict merge $side [list $name 1]]]
            lappend states [dict create side $side low $low high $high]
        }
        set task [dict create kind pin             name [format %s-%s-pin $cell $name] corner [dict get $context name] cell $cell             pin $name output $output function $function states $states slews $slews load $load             arcs $related rail [::driftaudit::cells::level $cell $output $corner]             swing [::driftaudit::cells::level $cell $name $corner]             results [dict create] tries [dict create] stops [dict create]             pending {} failed "" done 0 pass 0 added {} unresolved {}]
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
# A DC point in every state of the inputs.
proc ::driftaudit::plan::leakage_task {context cell group inputs} {
    lassign [output_of $group] output function
    set corner [dict get $context corner]
    set states [::driftaudit::cells::assignments $inputs]
    set pending {}
    for {set state 0} {$state < [llength $states]} {incr state} {
        lappend pending $state
    }
    return [dict create kind leakage name $cell-leakage corner [dict get $context name]         cell $cell output $output function $function inputs $inputs states $states         rail [::driftaudit::cells::level $cell $output $corner]         results [dict create] tries [dict create] stops [dict create]         pending $pending failed "" done 0 pass 0 added {} unresolved {}]
}

# Points a task still needs: every grid point and every cell centre, in every side state.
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

# Window of a point from the shipped delay and slew there, with a factor of two margin.
proc ::driftaudit::plan::tstop {task header slew load} {
    variable floor
    set ramp [::driftaudit::decks::ramp $slew \
        [dict get $header slew_lower_threshold_pct_rise] \
        [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate_from_library]]
    set delay [::driftaudit::table::lookup [dict get $task shipped delay] $slew $load]
    set transition [::driftaudit::table::lookup [dict get $task shipped slew] $slew $load]
    set window [expr {$::driftaudit::decks::lead * 1e9 + $ramp + 2.0 * (abs($delay) + abs($transition))}]
    return [expr {max($window, $floor)}]
}

# Writes the deck of a task's pending points; returns the job and the task with the
# window of each new point.
proc ::driftaudit::plan::supplies {cell corner} {
    set record [::driftaudit::cells::get $cell]
    set supplies {}
    foreach {port source} [dict get $record supplies] {
        lappend supplies $port [::driftaudit::cells::supply_level $cell $port $corner]
    }
    return $supplies
}

# Input edge that moves the output along EDGE in one side state
proc ::driftaudit::plan::input_edge {state edge} {
    set input [dict get $state input_for_rise]
    if {$edge eq "fall"} {
        set input [expr {$input eq "rise" ? "fall" : "rise"}]
    }
    return $input
}

proc ::driftaudit::plan::deck_job {context task} {
    switch -- [kind $task] {
        pin { return [pin_job $context $task] }
        leakage { return [leakage_job $context $task] }
    }
    set header [dict get $context header]
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set edge [dict get $task edge]

    set supplies {}
    foreach {port source} [dict get $record supplies] {
        lappend supplies $port [::driftaudit::cells::supply_level $cell $port $corner]
    }

    set points {}
    foreach key [dict get $task pending] {
        lassign [split $key |] state slew load
        set record_state [lindex [dict get $task states] $state]
        set input [input_edge $record_state $edge]
        set side {}
        foreach {pin level} [dict get $record_state side] {
            dict set side $pin [expr {$level ? [::driftaudit::cells::level $cell $pin $corner] : 0.0}]
        }
        if {![dict exists $task stops $key]} {
            dict set task stops $key [tstop $task $header $slew $load]
        }
        lappend points [dict create slew $slew load $load tstop [dict get $task stops $key] \
            side $side input $input swing [dict get $task swing]]
    }

    set text [::driftaudit::decks::arc [dict create cell $cell corner $corner header $header \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies $supplies pin [dict get $task pin] \
        output [dict get $task output] edge $edge rail [dict get $task rail] points $points]]
    return [list [save $context $task $text] $task]
}

proc ::driftaudit::plan::save {context task text} {
    set pass [dict get $task pass]
    set folder [dict get $context folder]
    set deck [file join $folder decks [dict get $task name].$pass.sp]
    set log [file join $folder logs [dict get $task name].$pass.log]
    file mkdir [file dirname $deck]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return [dict create name [dict get $context name]/[dict get $task name].$pass deck $deck log $log folder $folder]
}

# Window of an input-pin point: the longest of the pin's arcs at that slew and load.
proc ::driftaudit::plan::pin_job {context task} {
    set header [dict get $context header]
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set points {}
    foreach key [dict get $task pending] {
        lassign [split $key |] state code slew
        set record_state [lindex [dict get $task states] $state]
        set input [expr {$code ? "rise" : "fall"}]
        set side {}
        foreach {pin level} [dict get $record_state side] {
            dict set side $pin [expr {$level ? [::driftaudit::cells::level $cell $pin $corner] : 0.0}]
        }
        if {![dict exists $task stops $key]} {
            set stop 0.0
            foreach arc [dict get $task arcs] {
                set stop [expr {max($stop, [tstop $arc $header $slew [dict get $task load]])}]
            }
            dict set task stops $key $stop
        }
        lappend points [dict create slew $slew load [dict get $task load] \
            tstop [dict get $task stops $key] side $side input $input swing [dict get $task swing]]
    }
    set text [::driftaudit::decks::pin [dict create cell $cell corner $corner header $header \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies [supplies $cell $corner] pin [dict get $task pin] \
        output [dict get $task output] points $points]]
    return [list [save $context $task $text] $task]
}

proc ::driftaudit::plan::leakage_job {context task} {
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set states {}
    foreach key [dict get $task pending] {
        set state {}
        foreach {pin level} [lindex [dict get $task states] $key] {
            dict set state $pin [expr {$level ? [::driftaudit::cells::level $cell $pin $corner] : 0.0}]
        }
        lappend states $state
    }
    set text [::driftaudit::decks::leakage [dict create cell $cell corner $corner \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies [supplies $cell $corner] \
        output [dict get $task output] states $states]]
    return [list [save $context $task $text] $task]
}

# Reads a finished pass of one task into its results, reruns and failures.
proc ::driftaudit::plan::collect {task job status header} {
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
    set rail [dict get $task rail]
    for {set index 0} {$index < [llength $keys]} {incr index} {
        set key [lindex $keys $index]
        if {![dict exists $echoed $index]} {
            dict set task failed "job $name: point $index ($key) was not echoed"
            return $task
        }
        set values [dict get $echoed $index]
        switch -- [kind $task] {
            arc {
                set result [::driftaudit::measure::point $values $rail [dict get $task edge] $derate]
            }
            pin {
                lassign [split $key |] state code slew
                set record [lindex [dict get $task states] $state]
                set before [expr {$code ? [dict get $record low] : [dict get $record high]}]
                set after [expr {$code ? [dict get $record high] : [dict get $record low]}]
                set result [::driftaudit::measure::pin_point $values $rail \
                    [expr {$before * $rail}] [expr {$after * $rail}]]
            }
            leakage {
                set level [::driftaudit::cells::evaluate [dict get $task function] [lindex [dict get $task states] $key]]
                set result [::driftaudit::measure::dc_point $values $rail [expr {$level * $rail}]]
            }
        }
        switch -- [dict get $result status] {
            ok {
                if {[kind $task] eq "arc"} {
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

# Delay and slew tables of a task on its current grid, each entry the slowest side state.
proc ::driftaudit::plan::tables {task} {
    set count [llength [dict get $task states]]
    set tables [dict create]
    foreach {kind column} {delay 0 slew 1} {
        set rows {}
        foreach slew [dict get $task index_1] {
            set row {}
            foreach load [dict get $task index_2] {
                lappend row [worst $task $count $slew $load $column]
            }
            lappend rows $row
        }
        dict set tables $kind [dict create index_1 [dict get $task index_1] \
            index_2 [dict get $task index_2] values $rows]
    }
    return $tables
}

proc ::driftaudit::plan::worst {task count slew load column} {
    set values {}
    for {set state 0} {$state < $count} {incr state} {
        set key [key [list $state $slew $load]]
        if {![dict exists $task results $key]} {
            return -code error "[dict get $task name]: no result at $key"
        }
        lappend values [lindex [dict get $task results $key] $column]
    }
    return [lindex $values [::driftaudit::table::worst $values max]]
}

# Simulated points off the grid, each {slew load delay transition} of the slowest side state
proc ::driftaudit::plan::offgrid {task} {
    set count [llength [dict get $task states]]
    set grid [dict create]
    foreach slew [dict get $task index_1] {
        foreach load [dict get $task index_2] {
            dict set grid [key [list $slew $load]] 1
        }
    }
    set seen [dict create]
    set points {}
    foreach key [dict keys [dict get $task results]] {
        set place [join [lrange [split $key |] 1 end] |]
        if {[dict exists $grid $place] || [dict exists $seen $place]} continue
        dict set seen $place 1
        lassign [split $place |] slew load
        lappend points [list $slew $load [worst $task $count $slew $load 0] [worst $task $count $slew $load 1]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $points]]
}

# Refinement once every wanted point is in: every simulated point off the grid against
# bilinear interpolation of the delay and the slew table. Both tables draw on one count
# per axis, worst point first whichever table it is in.
proc ::driftaudit::plan::refine {task} {
    if {[llength [dict get $task index_1]] < 2 || [llength [dict get $task index_2]] < 2} {
        dict set task done 1
        return $task
    }
    set tables [tables $task]
    set points [offgrid $task]
    set misses {}
    foreach {kind column} {delay 2 slew 3} {
        set values [lmap point $points {list [lindex $point 0] [lindex $point 1] [lindex $point $column]}]
        foreach miss [::driftaudit::table::misses [dict get $tables $kind] $values] {
            lappend misses [linsert $miss end $kind]
        }
    }
    set decision [::driftaudit::table::grow [dict get $tables delay] [dict get $task original] $misses]
    dict set task unresolved [lmap miss [dict get $decision unresolved] {
        lassign $miss excess slew load measured interpolated wanted kind
        list $kind $slew $load $measured $interpolated $excess
    }]

    set added [dict get $decision added]
    if {[llength $added] == 0} {
        dict set task done 1
        return $task
    }
    dict set task index_1 [dict get $decision index_1]
    dict set task index_2 [dict get $decision index_2]
    dict lappend task added {*}$added
    dict set task pending [wanted $task]
    if {[llength [dict get $task pending]] == 0} {
        dict set task done 1
    }
    return $task
}

# Unresolved points of an arc task over the full bound, the worst first
proc ::driftaudit::plan::over {task} {
    set over {}
    foreach item [dict get $task unresolved] {
        if {[lindex $item end] > 1.0} {
            lappend over $item
        }
    }
    return [lsort -real -decreasing -index end $over]
}

# SIMULATION PASSES
# Every task with pending points gets one deck a pass; all decks of a pass share the pool.
proc ::driftaudit::plan::simulate {contexts tasks workers} {
    set pass 0
    while 1 {
        set jobs {}
        set owners [dict create]
        for {set index 0} {$index < [llength $tasks]} {incr index} {
            set task [lindex $tasks $index]
            if {[dict get $task failed] ne "" || [dict get $task done]} continue
            if {[llength [dict get $task pending]] == 0} {
                if {[kind $task] eq "arc"} {
                    set task [refine $task]
                } else {
                    dict set task done 1
                }
                lset tasks $index $task
                if {[dict get $task done]} continue
            }
            dict set task pass $pass
            set context [dict get $contexts [dict get $task corner]]
            lassign [deck_job $context $task] job task
            lset tasks $index $task
            lappend jobs $job
            dict set owners [dict get $job name] $index
            record $context $job $pass
        }
        if {[llength $jobs] == 0} break
        set statuses [::driftaudit::runner::run $jobs $workers "pass $pass"]
        foreach job $jobs {
            set index [dict get $owners [dict get $job name]]
            set task [lindex $tasks $index]
            set context [dict get $contexts [dict get $task corner]]
            lset tasks $index [collect $task $job [dict get $statuses [dict get $job name]] [dict get $context header]]
        }
        incr pass
    }
    return $tasks
}

# The job list of a corner, one ngspice command per line, as plain data.
proc ::driftaudit::plan::record {context job pass} {
    set path [file join [dict get $context folder] jobs.tcl]
    file mkdir [file dirname $path]
    set channel [open $path a]
    puts $channel [list job [dict get $job name] pass $pass folder [dict get $job folder] \
        command [list ngspice -b [dict get $job deck]] log [dict get $job log]]
    close $channel
}

# POWER FIGURES
# Leakage of every input state of a cell, in W, keyed by the sorted assignment.
proc ::driftaudit::plan::leakages {task supplies} {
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

proc ::driftaudit::plan::leakage_of {leakages state} {
    set key [lsort -stride 2 -index 0 $state]
    if {![dict exists $leakages $key]} {
        return -code error "no leakage measured in state $state"
    }
    return [dict get $leakages $key]
}

# Internal energy of one transient, in J: the supply energy, less leakage of the state
# before the input crossing and of the state after it, less LOAD_ENERGY.
proc ::driftaudit::plan::internal_energy {values supplies before after leakages load_energy} {
    set supply [::driftaudit::measure::supply_energy $values $supplies]
    set cross [dict get $values tin]
    set stop [dict get $values stop]
    set leak [expr {[leakage_of $leakages $before] * $cross + [leakage_of $leakages $after] * ($stop - $cross)}]
    return [expr {$supply - $leak - $load_energy}]
}

# Energy table of an arc task on its grid, in pJ, the mean over its side states. Half of
# C V squared comes off each edge, so that the two edges of an output add up to the cycle
# less the energy that charges the load.
proc ::driftaudit::plan::energy_table {task supplies leakages} {
    set states [dict get $task states]
    set rail [dict get $task rail]
    set pin [dict get $task pin]
    set rows {}
    foreach slew [dict get $task index_1] {
        set row {}
        foreach load [dict get $task index_2] {
            set sum 0.0
            for {set state 0} {$state < [llength $states]} {incr state} {
                set key [key [list $state $slew $load]]
                if {![dict exists $task charges $key]} {
                    return -code error "[dict get $task name]: no charges at $key"
                }
                set record [lindex $states $state]
                set input [input_edge $record [dict get $task edge]]
                set start [expr {$input eq "rise" ? 0 : 1}]
                set before [dict merge [dict get $record side] [list $pin $start]]
                set after [dict merge [dict get $record side] [list $pin [expr {1 - $start}]]]
                set half [expr {0.5 * $load * 1e-12 * $rail * $rail}]
                set sum [expr {$sum + [internal_energy [dict get $task charges $key] $supplies $before $after $leakages $half]}]
            }
            lappend row [expr {$sum / [llength $states] * 1e12}]
        }
        lappend rows $row
    }
    return [dict create index_1 [dict get $task index_1] index_2 [dict get $task index_2] values $rows]
}

# Pin capacitance (pF) of each edge, the largest over the states of the other inputs at
# the smallest slew, and the input-pin energy tables (pJ) of the states in which the edge
# cannot move the output, with the when that holds exactly those states.
proc ::driftaudit::plan::pin_figures {task supplies leakages} {
    set pin [dict get $task pin]
    set states [dict get $task states]
    set slews [dict get $task slews]
    set swing [dict get $task swing]
    set capacitance [dict create]
    set tables [dict create]
    set quiet {}
    for {set state 0} {$state < [llength $states]} {incr state} {
        set record [lindex $states $state]
        if {[dict get $record low] == [dict get $record high]} {
            lappend quiet $state
        }
    }
    foreach edge {rise fall} code {1 0} {
        set largest ""
        for {set state 0} {$state < [llength $states]} {incr state} {
            set values [dict get $task results [key [list $state $code [lindex $slews 0]]]]
            set charge [expr {abs([dict get $values qin]) / $swing * 1e12}]
            if {$largest eq "" || $charge > $largest} {
                set largest $charge
            }
        }
        dict set capacitance $edge $largest

        if {[llength $quiet] == 0} continue
        set row {}
        foreach slew $slews {
            set sum 0.0
            foreach state $quiet {
                set side [dict get [lindex $states $state] side]
                set before [dict merge $side [list $pin [expr {1 - $code}]]]
                set after [dict merge $side [list $pin $code]]
                set values [dict get $task results [key [list $state $code $slew]]]
                set sum [expr {$sum + [internal_energy $values $supplies $before $after $leakages 0.0]}]
            }
            lappend row [expr {$sum / [llength $quiet] * 1e12}]
        }
        dict set tables $edge [dict create index_1 $slews index_2 {} values [list $row]]
    }
    set terms {}
    foreach state $quiet {
        set factors {}
        foreach {other level} [dict get [lindex $states $state] side] {
            lappend factors [expr {$level ? $other : "!$other"}]
        }
        lappend terms [join $factors &]
    }
    set when [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms {)|(}])"}]
    if {[llength $terms] == 0} {
        set when ""
    }
    return [dict create capacitance $capacitance power $tables when $when]
}

# CHARACTERISE
# Returns, and writes to build/CORNER/measured.tcl, a dict cell -> status and tables.
proc ::driftaudit::plan::assemble {context cell tasks} {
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
    set supplies [supplies $cell [dict get $context corner]]
    set leakages ""
    foreach task $own {
        if {[kind $task] eq "leakage"} {
            set leakages [leakages $task $supplies]
        }
    }
    if {$leakages eq ""} {
        return -code error "$name $cell: no leakage task"
    }
    set record [dict create status ok failures {} arcs {} pins {} \
        leakage [dict map {state power} $leakages {expr {$power * 1e9}}]]
    if {[catch {
        foreach task $own {
            switch -- [kind $task] {
                arc {
                    set tables [tables $task]
                    dict set tables energy [energy_table $task $supplies $leakages]
                    dict lappend record arcs [dict create pin [dict get $task pin] \
                        output [dict get $task output] when [dict get $task when] \
                        edge [dict get $task edge] tables $tables added [dict get $task added] \
                        unresolved [dict get $task unresolved] states [dict get $task states] \
                        centres [offgrid $task]]
                }
                pin {
                    dict set record pins [dict get $task pin] [pin_figures $task $supplies $leakages]
                }
            }
        }
    } problem]} {
        return [dict create status failed failures [list "$name $cell: $problem"] arcs {}]
    }
    return $record
}

# Arcs still over the bound when their count is spent, each with its worst point, and
# the left_out row of each cell and corner they keep out.
proc ::driftaudit::plan::over_lines {tasks} {
    set lines {}
    set parts [dict create]
    foreach task $tasks {
        if {[kind $task] ne "arc" || [dict get $task failed] ne ""} continue
        set over [over $task]
        if {[llength $over] == 0} continue
        lassign [lindex $over 0] kind slew load measured interpolated excess
        set error [expr {100.0 * ($interpolated - $measured) / abs($measured)}]
        set part [dict get $task cell]/[dict get $task corner]
        lappend lines [format "characterise: %s %s %s to %s %s %s, points over the bound: %d, the worst at slew %.6g ns and load %.6g pF, %.6f ns simulated and %.6f ns interpolated (%+.2f %%)" \
            [dict get $task corner] [dict get $task cell] [dict get $task pin] [dict get $task output] \
            [dict get $task edge] $kind [llength $over] $slew $load $measured $interpolated $error]
        if {![dict exists $parts $part] || $excess > [lindex [dict get $parts $part] 0]} {
            dict set parts $part [list $excess [expr {abs($error)}]]
        }
    }
    dict for {part worst} $parts {
        lappend lines [format "characterise: %s stays over the bound, left_out row: %s,centre,%.2f,bin/driftaudit characterise" \
            $part $part [lindex $worst 1]]
    }
    return $lines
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
    set tasks [simulate $contexts $tasks $workers]
    foreach line [over_lines $tasks] {
        puts $line
    }

    set measured [dict create]
    foreach name $corners {
        set cellsdone [dict create]
        foreach cell $cells {
            dict set cellsdone $cell [assemble [dict get $contexts $name] $cell $tasks]
        }
        set path [file join $build $name measured.tcl]

        # A run on some cells keeps the records of the others, so that one cell can be
        # measured again and the library written whole.
        if {[file exists $path]} {
            set cellsdone [dict merge [::driftaudit::measure::load $path] $cellsdone]
        }
        dict set measured $name $cellsdone
        set channel [open $path w]
        puts $channel $cellsdone
        close $channel
    }
    return $measured
}
