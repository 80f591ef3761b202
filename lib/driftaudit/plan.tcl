namespace eval ::driftaudit::plan {
    namespace export characterise prepare tasks

    # Reruns of a point whose crossing falls outside its window, each with tstop doubled.
    variable reruns 3

    # Shortest transient window, in ns, whatever the shipped tables say.
    variable floor 0.2
}

proc ::driftaudit::plan::kitspice {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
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

    set netlists [dict create]
    set subckts [::driftaudit::netlist::read [kitspice] $cells]
    foreach cell $cells {
        set target [file normalize [file join $build netlists $cell.sp]]
        ::driftaudit::netlist::write [dict get $subckts $cell] $target
        dict set netlists $cell $target
    }

    return [dict create name $name corner $corner lib $lib header $header \
        netlists $netlists models [::driftaudit::models::text [dict get $corner process]] \
        folder [file normalize [file join $build $name]]]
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
    }
    return $tasks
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
    set input [dict get $task edge]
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
proc ::driftaudit::plan::deck_job {context task} {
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
        set input [dict get $record_state input_for_rise]
        if {$edge eq "fall"} {
            set input [expr {$input eq "rise" ? "fall" : "rise"}]
        }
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

    set pass [dict get $task pass]
    set folder [dict get $context folder]
    set deck [file join $folder decks [dict get $task name].$pass.sp]
    set log [file join $folder logs [dict get $task name].$pass.log]
    set text [::driftaudit::decks::arc [dict create cell $cell corner $corner header $header \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies $supplies pin [dict get $task pin] \
        output [dict get $task output] edge $edge rail [dict get $task rail] points $points]]
    file mkdir [file dirname $deck]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return [list [dict create name [dict get $context name]/[dict get $task name].$pass deck $deck log $log folder $folder] $task]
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
    for {set index 0} {$index < [llength $keys]} {incr index} {
        set key [lindex $keys $index]
        if {![dict exists $echoed $index]} {
            dict set task failed "job $name: point $index ($key) was not echoed"
            return $task
        }
        set result [::driftaudit::measure::point [dict get $echoed $index] \
            [dict get $task rail] [dict get $task edge] $derate]
        switch -- [dict get $result status] {
            ok {
                dict set task results $key [list [expr {[dict get $result delay] * 1e9}] \
                    [expr {[dict get $result slew] * 1e9}]]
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

# Refinement once every wanted point is in: centres against bilinear interpolation.
proc ::driftaudit::plan::refine {task} {
    if {[llength [dict get $task index_1]] < 2 || [llength [dict get $task index_2]] < 2} {
        dict set task done 1
        return $task
    }
    set tables [tables $task]
    set count [llength [dict get $task states]]
    set added_1 {}
    set added_2 {}
    set unresolved {}
    foreach {kind column} {delay 0 slew 1} {
        set centres {}
        foreach centre [::driftaudit::table::centres [dict get $tables $kind]] {
            lassign $centre i j slew load
            lappend centres [list $i $j $slew $load [worst $task $count $slew $load $column]]
        }
        set decision [::driftaudit::table::refine [dict get $tables $kind] $centres [dict get $task original]]
        set new_1 [dict get $decision index_1]
        set new_2 [dict get $decision index_2]
        foreach value $new_1 {
            if {$value ni [dict get $task index_1]} { lappend added_1 $value }
        }
        foreach value $new_2 {
            if {$value ni [dict get $task index_2]} { lappend added_2 $value }
        }
        foreach item [dict get $decision unresolved] {
            lappend unresolved [list $kind {*}$item]
        }
    }
    dict set task unresolved $unresolved

    # Delay and slew decide apart, so their additions are merged and held to the
    # per-axis count, delay first.
    set limit 4
    set index_1 [dict get $task index_1]
    set index_2 [dict get $task index_2]
    set room_1 [expr {$limit - ([llength $index_1] - [llength [dict get $task original index_1]])}]
    set room_2 [expr {$limit - ([llength $index_2] - [llength [dict get $task original index_2]])}]
    set added_1 [lrange [lsort -unique -real $added_1] 0 [expr {$room_1 - 1}]]
    set added_2 [lrange [lsort -unique -real $added_2] 0 [expr {$room_2 - 1}]]
    if {[llength $added_1] == 0 && [llength $added_2] == 0} {
        dict set task done 1
        return $task
    }
    dict set task index_1 [union $index_1 $added_1]
    dict set task index_2 [union $index_2 $added_2]
    dict lappend task added {*}[lmap value $added_1 {list index_1 $value}] {*}[lmap value $added_2 {list index_2 $value}]
    dict set task pending [wanted $task]
    if {[llength [dict get $task pending]] == 0} {
        dict set task done 1
    }
    return $task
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
                set task [refine $task]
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

# CHARACTERISE
# Returns, and writes to build/CORNER/measured.tcl, a dict cell -> status and tables.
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
    puts stderr "characterise: [llength $tasks] tables at [llength $corners] corners on $workers workers"
    set tasks [simulate $contexts $tasks $workers]

    set measured [dict create]
    foreach name $corners {
        set cellsdone [dict create]
        foreach task $tasks {
            if {[dict get $task corner] ne $name} continue
            set cell [dict get $task cell]
            if {![dict exists $cellsdone $cell]} {
                dict set cellsdone $cell [dict create status ok failures {} arcs {}]
            }
            if {[dict get $task failed] ne ""} {
                dict set cellsdone $cell status failed
                dict with cellsdone $cell {
                    lappend failures [dict get $task failed]
                }
                continue
            }
            set arc [dict create pin [dict get $task pin] output [dict get $task output] \
                timing [dict get $task timing] edge [dict get $task edge] \
                tables [tables $task] added [dict get $task added] \
                unresolved [dict get $task unresolved] states [dict get $task states]]
            dict with cellsdone $cell {
                lappend arcs $arc
            }
        }
        dict set measured $name $cellsdone
        set path [file join $build $name measured.tcl]
        set channel [open $path w]
        puts $channel $cellsdone
        close $channel
    }
    return $measured
}
