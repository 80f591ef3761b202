namespace eval ::driftaudit::study {
    variable shifters {
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    }
    variable fixed {0.1 0.005}            ;# input slew in ns, load in pF
    variable crossing tt_025C_1v80_lv1v20
    variable hot ss_150C_1v60_lv1v20
}

# Largest pick, the first of equal values winning
proc ::driftaudit::study::Largest {picks} {
    return [lindex $picks [::driftaudit::table::worst [lmap pick $picks {lindex $pick 0}] max]]
}

# Largest value on the shipped index
proc ::driftaudit::study::shipped_worst {table shipped} {
    set picks {}
    foreach slew [dict get $table index_1] row [dict get $table values] {
        if {![OnIndex [dict get $shipped index_1] $slew]} continue
        foreach load [dict get $table index_2] value $row {
            if {[OnIndex [dict get $shipped index_2] $load]} {
                lappend picks [list $value $slew $load]
            }
        }
    }
    if {[llength $picks] == 0} {
        return -code error "no point of the table lies on the shipped index"
    }
    return [Largest $picks]
}

# Index points of an axis up to LIMIT, and LIMIT itself
proc ::driftaudit::study::Edges {axis limit} {
    set points [list $limit]
    foreach point $axis {
        if {$point < $limit} {
            lappend points $point
        }
    }
    return [lsort -real $points]
}

# Largest value inside the legal envelope. A bilinear table is largest at a grid point
# inside the envelope or where its edges cross the grid lines, so only those are read.
proc ::driftaudit::study::legal_worst {table slew_limit load_limit} {
    set picks {}
    foreach slew [Edges [dict get $table index_1] $slew_limit] {
        foreach load [Edges [dict get $table index_2] $load_limit] {
            lappend picks [list [::driftaudit::table::lookup $table $slew $load] $slew $load]
        }
    }
    return [Largest $picks]
}

proc ::driftaudit::study::Arc {arc} {
    return [dict get $arc related]-[dict get $arc pin]
}

# Worst delays of one cell
proc ::driftaudit::study::worst_cell {library kit cell} {
    set path [dict get $library path]
    set slew_limit [::driftaudit::liberty::attr [dict get $library header] default_max_transition ""]
    if {![string is double -strict $slew_limit] || $slew_limit <= 0} {
        return -code error "$path: default_max_transition is '$slew_limit', so the legal input slew cannot be told"
    }
    set shipped {}
    set legal {}
    foreach arc [Arcs $library $cell] {
        set load_limit [Capacitance $library $cell [dict get $arc output]]
        foreach edge {rise fall} {
            set table [Table $library $cell $arc cell_$edge]
            set index [Shipped $kit $cell $arc cell_$edge]
            if {[catch {shipped_worst $table $index} pick]} {
                return -code error "$path: cell_$edge of $cell [Arc $arc] against [dict get $kit path]: $pick"
            }
            lassign $pick value slew load
            lappend shipped [list $value [Arc $arc] $edge $slew $load]
            lassign [legal_worst $table $slew_limit $load_limit] value slew load
            lappend legal [list $value [Arc $arc] $edge $slew $load $load_limit $slew_limit]
        }
    }
    return [dict create shipped [Largest $shipped] legal [Largest $legal]]
}

# Largest cell_rise and cell_fall at one point
proc ::driftaudit::study::fixed_point {library cell slew load} {
    set result [dict create]
    foreach edge {rise fall} {
        set picks {}
        foreach arc [Arcs $library $cell] {
            lappend picks [list [::driftaudit::table::lookup [Table $library $cell $arc cell_$edge] $slew $load] [Arc $arc]]
        }
        dict set result $edge [Largest $picks]
    }
    return $result
}

proc ::driftaudit::study::Pick {pick} {
    lassign $pick value arc edge slew load
    return [format "%.4f | %s | %s | %s | %.4f" $value $arc $edge [Number $slew] $load]
}

# ONE-POINT RUNS
# Each point is run as the plan's own arc task narrowed to one slew and one load, so the
# deck, the side states of the arc's when and the measure code are those of the
# characterisation. A point is {label corner cell arc edge slew load table}.
proc ::driftaudit::study::point_task {plan point} {
    lassign $point label corner cell arc edge slew load
    lassign [split $arc -] related output
    foreach task [::driftaudit::plan::tasks $plan] {
        if {[::driftaudit::plan::kind $task] ne "arc" || [dict get $task cell] ne $cell
                || [dict get $task pin] ne $related || [dict get $task output] ne $output
                || [dict get $task edge] ne $edge} continue
        dict set task index_1 [list $slew]
        dict set task index_2 [list $load]
        dict set task name [dict get $task name]-$label
        dict set task pending [::driftaudit::plan::wanted $task]
        return $task
    }
    return -code error "no arc $arc $edge of $cell at $corner to simulate"
}

# Delay of each side state per point, in ns
proc ::driftaudit::study::simulate_points {context points folder} {
    set plans [dict create]
    set tasks {}
    foreach point $points {
        lassign $point label corner cell
        set plan [::driftaudit::plan::prepare $corner [list $cell] [dict get $context build]]
        dict set plan folder [file normalize [file join $folder $corner]]
        file delete -force [file join [dict get $plan folder] jobs.tcl]
        dict set plans $corner $plan
        lappend tasks [point_task $plan $point]
    }
    set tasks [::driftaudit::runner::passes $plans $tasks [dict get $context workers]]

    set results {}
    foreach point $points task $tasks {
        lassign $point label corner cell arc edge slew load
        set name "$corner [Short $cell] $arc $edge at slew [Number $slew] ns, load [Number $load] pF"
        if {[dict get $task failed] ne ""} {
            return -code error "one-point run of $name failed: [dict get $task failed]"
        }
        set delays {}
        for {set state 0} {$state < [llength [dict get $task states]]} {incr state} {
            set key [::driftaudit::plan::key [list $state $slew $load]]
            if {![dict exists $task results $key]} {
                return -code error "one-point run of $name gave no value in side state $state"
            }
            lappend delays [lindex [dict get $task results $key] 0]
        }
        lappend results $delays
    }
    return $results
}

# Table against the slowest side state
proc ::driftaudit::study::judge {table delays} {
    if {[llength $delays] == 0} {
        return -code error "no simulated delay to compare"
    }
    set slowest [lindex $delays [::driftaudit::table::worst $delays max]]
    set bound [::driftaudit::table::bound $slowest]
    set difference [expr {$table - $slowest}]
    return [list [expr {abs($difference) <= $bound ? "pass" : "fail"}] $slowest $bound $difference]
}

# Points to compare. A point whose corner or cell is not characterised is returned as a
# reason instead.
proc ::driftaudit::study::comparison_points {context legal fixeds} {
    variable crossing
    variable hot
    set cell [lindex $::driftaudit::study::shifters 0]
    set points {}
    set missing {}
    lassign $::driftaudit::study::fixed slew load
    foreach {corner what} [list $crossing "worst legal delay" $hot "fixed-point delay"] {
        if {$corner ni [dict get $context corners] || $cell ni [dict get $context cells]} {
            lappend missing "the $what of [Short $cell] at $corner is not compared, because that cell and corner are not among those characterised"
            continue
        }
        if {$corner eq $crossing} {
            lassign [dict get $legal $corner $cell] value arc edge slew_point load_point
            lappend points [list legal $corner $cell $arc $edge $slew_point $load_point $value]
            continue
        }
        foreach edge {rise fall} {
            lassign [dict get $fixeds $corner $cell $edge] value arc
            lappend points [list fixed $corner $cell $arc $edge $slew $load $value]
        }
    }
    return [list $points $missing]
}

proc ::driftaudit::study::compare_points {context points} {
    set folder [file join [dict get $context out] study points]
    set start [clock milliseconds]
    set delays [simulate_points $context $points $folder]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [linsert [judged $points $delays] end $seconds]
}

# Lines, rows and failures
proc ::driftaudit::study::judged {points delays} {
    set lines {}
    set rows {}
    set failed {}
    foreach point $points found $delays {
        lassign $point label corner cell arc edge slew load value
        lassign [judge $value $found] status slowest bound difference
        set what [expr {$label eq "legal" ? "worst legal delay" : "fixed-point delay"}]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %.4f | %.4f (%d) | %+.2f ps (%+.2f %%) | %.2f ps | %s |" \
            $corner [Short $cell] $what $arc $edge [Number $slew] [Number $load] $value $slowest \
            [llength $found] [expr {$difference * 1e3}] [expr {100.0 * $difference / $slowest}] \
            [expr {$bound * 1e3}] $status]
        lappend rows [dict create figure one_point corner $corner cell $cell arc $arc edge $edge \
            slew_ns $slew load_pf $load value [format %.6f $slowest] unit ns \
            note [format "%s: table %.6f ns against the slowest of %d side states in ngspice, bound %.2f ps, %s" \
            $what $value [llength $found] [expr {$bound * 1e3}] $status]]
        if {$status ne "pass"} {
            lappend failed [format "%s of %s %s %s at %s (slew %s ns, load %s pF): table %.6f ns, ngspice %.6f ns, off by %+.2f ps (%+.2f %%), bound 5 %% or 2 ps (%.2f ps)" \
                $what [Short $cell] $arc $edge $corner [Number $slew] [Number $load] $value $slowest \
                [expr {$difference * 1e3}] [expr {100.0 * $difference / $slowest}] [expr {$bound * 1e3}]]
        }
    }
    return [list $lines $rows $failed]
}

# Shifter rows across the corners
proc ::driftaudit::study::shifter_lines {context legal fixed} {
    variable shifters
    set lines {}
    foreach cell $shifters {
        if {$cell ni [dict get $context cells]} continue
        foreach corner [dict get $context corners] {
            set record [::driftaudit::corners::get $corner]
            lappend lines [format "| %s | %s | %s | %.2f | %.2f | %d | %s | %.4f | %.4f | %s |" \
                [Short $cell] $corner [dict get $record process] [dict get $record vdd] \
                [dict get $record vlow] [dict get $record temp] [Pick [dict get $legal $corner $cell]] \
                [lindex [dict get $fixed $corner $cell rise] 0] [lindex [dict get $fixed $corner $cell fall] 0] \
                [join [Marks $context $cell $corner] {, }]]
        }
    }
    return $lines
}

# Crossing budget of each shifter
proc ::driftaudit::study::worst_findings {context legal} {
    variable shifters
    variable crossing
    variable hot
    set findings {}
    foreach cell $shifters {
        foreach corner [list $hot $crossing] {
            if {![dict exists $legal $corner $cell]} continue
            lassign [dict get $legal $corner $cell] value arc edge slew load load_limit slew_limit
            set found [format "worst legal delay %.4f ns (%s %s, input slew %s ns, load %.4f pF)" \
                $value $arc $edge [Number $slew] $load]
            if {[Extrapolated $corner]} {
                append found ", a model extrapolation above $::driftaudit::report::model_top C"
            }
            if {[left_out $context $cell $corner]} {
                append found ", left out of the written library"
            }
            set record [::driftaudit::corners::get $corner]
            lappend findings [dict create source "study $corner" cell $cell pin $arc \
                attribute cell_$edge found $found \
                implied [format "load at most max_capacitance %.4f pF, input slew at most default_max_transition %s ns" $load_limit [Number $slew_limit]] \
                fix [format "budget %.0f ps for the crossing through %s from a %.2f V input rail to VPWR %.2f V at %s" \
                    [expr {ceil($value * 1e3)}] [Short $cell] [dict get $record vlow] [dict get $record vdd] $corner]]
        }
    }
    return $findings
}

# One cell at one corner
proc ::driftaudit::study::worst_part {context corner cell} {
    variable fixed
    variable shifters
    lassign $fixed fixed_slew fixed_load
    set ours [dict get $context libraries $corner ours]
    set found [worst_cell $ours [dict get $context libraries $corner kit] $cell]
    set at_fixed [fixed_point $ours $cell $fixed_slew $fixed_load]
    set marks [Marks $context $cell $corner]
    set line [format "| %s | %s | %s | %s | %s |" $corner [Short $cell] \
        [Pick [dict get $found shipped]] [Pick [dict get $found legal]] [join $marks {, }]]

    set rows {}
    foreach figure {worst_delay worst_legal_delay} key {shipped legal} {
        lassign [dict get $found $key] value arc edge slew load
        lappend rows [dict create figure $figure corner $corner cell $cell arc $arc edge $edge \
            slew_ns $slew load_pf $load value [format %.6f $value] unit ns note [join $marks {; }]]
    }
    if {$cell in $shifters} {
        foreach edge {rise fall} {
            lassign [dict get $at_fixed $edge] value arc
            lappend rows [dict create figure fixed_point_delay corner $corner cell $cell \
                arc $arc edge $edge slew_ns $fixed_slew load_pf $fixed_load \
                value [format %.6f $value] unit ns note [join $marks {; }]]
        }
    }
    return [list $line $rows [dict get $found legal] $at_fixed]
}

proc ::driftaudit::study::worst {context} {
    set table {}
    set rows {}
    set legal [dict create]
    set fixeds [dict create]
    foreach corner [dict get $context corners] {
        foreach cell [dict get $context cells] {
            lassign [worst_part $context $corner $cell] line found_rows pick at_fixed
            lappend table $line
            lappend rows {*}$found_rows
            dict set legal $corner $cell $pick
            dict set fixeds $corner $cell $at_fixed
        }
    }

    lassign [comparison_points $context $legal $fixeds] points missing
    set compared {{} {} {} 0}
    if {[llength $points] > 0} {
        set compared [compare_points $context $points]
    }
    lassign $compared compare_lines compare_rows failed seconds
    lappend rows {*}$compare_rows
    lappend failed {*}$missing

    set lines [worst_lines $context $table [shifter_lines $context $legal $fixeds]]
    lappend lines "" "### Direct runs" ""
    lappend lines "Each figure below is simulated again in ngspice at exactly its point, on the same arc and edge, in every side state that the arc's when allows, with the characterisation's deck and measure code. The table holds the slowest state, which is compared with the table within 5 % or 2 ps, whichever is larger."
    if {[llength $points] > 0} {
        lappend lines "" [format "The %d runs took %.1f s of wall time on %d workers, in %s." [llength $points] $seconds \
            [dict get $context workers] [file join [dict get $context out] study points]]
        lappend lines "" "| corner | cell | figure | arc | edge | slew | load | table | ngspice (states) | table - ngspice | bound | result |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$compare_lines
    }
    foreach reason $missing {
        lappend lines "" "Not compared: $reason."
    }
    return [section $lines $rows [worst_findings $context $legal] $failed]
}

proc ::driftaudit::study::worst_lines {context table shifter_lines} {
    variable fixed
    lassign $fixed fixed_slew fixed_load
    set lines [list "## Worst delay" ""]
    lappend lines "The largest cell_rise or cell_fall of our tables, first over the kit's index points, then within the legal envelope: load at most the output's written max_capacitance and input slew at most the library's default_max_transition, from the first index point of each axis. The legal worst is read by bilinear interpolation at every grid point inside the envelope and where its edges cross the grid lines, which is exact for a bilinear table. Delays and slews are in ns, loads in pF." ""
    lappend lines "| corner | cell | worst | arc | edge | slew | load | worst legal | arc | edge | slew | load | note |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$table
    set hot [::driftaudit::report::extrapolated [dict get $context corners]]
    if {$hot ne ""} {
        lappend lines "" [string trim $hot]
    }
    lappend lines "" "### Level shifters across the corners" ""
    lappend lines [format "The worst legal delay of each shifter and its cell_rise and cell_fall at input slew %s ns and load %s pF, by interpolation. The worst legal delay lies at each corner's own written max_capacitance and default_max_transition, so it moves with those limits as well as with the operating point, while the fixed point is the same load and slew everywhere. Corners above %d C are model extrapolations." \
        [Number $fixed_slew] [Number $fixed_load] $::driftaudit::report::model_top] ""
    lappend lines "| cell | corner | process | VPWR (V) | input rail (V) | temperature (C) | worst legal | arc | edge | slew | load | cell_rise | cell_fall | note |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$shifter_lines
    return $lines
}
