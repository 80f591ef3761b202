package require csv

namespace eval ::driftaudit::study {
    namespace export run

    variable columns {figure corner cell arc edge slew_ns load_pf value unit kit note}
    variable order {classes leakage envelope worst}
}

# CONTEXT
proc ::driftaudit::study::context {options workers} {
    set build [dict get $options build]
    set context [dict create \
        build $build \
        corners [dict get $options corners] \
        cells [dict get $options cells] \
        leftout [::driftaudit::leftout::read [dict get $options leftout]] \
        drift [file join $build signoff drift report.json] \
        models [file join $build signoff drift models] \
        out [file join $build report] \
        workers $workers]
    set libraries [dict create]
    foreach corner [dict get $options corners] {
        set ours [file join $build lib-all $corner [::driftaudit::report::libname $corner]]
        if {![file readable $ours]} {
            return -code error "no written library $ours for corner $corner; run bin/driftaudit characterise first"
        }
        dict set libraries $corner ours [::driftaudit::liberty::read $ours [dict get $options cells]]
        dict set libraries $corner kit [::driftaudit::liberty::read \
            [::driftaudit::corners::libfile $corner] [dict get $options cells]]
    }
    dict set context libraries $libraries
    return $context
}

# Whether signoff/left_out keeps the part out of build/lib
proc ::driftaudit::study::left_out {context cell corner} {
    set rows [dict get $context leftout]
    return [expr {$corner in [::driftaudit::leftout::corners $rows]
        || $cell in [::driftaudit::leftout::cells $rows $corner]}]
}

proc ::driftaudit::study::section {lines rows findings {failed {}}} {
    return [dict create lines $lines rows $rows findings $findings failed $failed]
}

# ENVELOPE SHARE

proc ::driftaudit::study::Short {cell} {
    return [string map {sky130_fd_sc_hd__lpflow_ {}} $cell]
}

# A liberty::table error names only its line, so the file is put in front of it.
proc ::driftaudit::study::Where {path message} {
    if {[regsub {^line ([0-9]+): } $message "$path:\\1: " message]} {
        return $message
    }
    return "$path: $message"
}

# Last nonzero decimal place (6 for 1.505322 and 1505322e-6), or "" for a zero
proc ::driftaudit::study::Places {text} {
    if {![regexp {^[-+]?([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction exponent]
            || "$whole$fraction" eq ""} {
        return -code error "'$text' is not a number"
    }
    set digits [string trimright $whole$fraction 0]
    if {[string trimleft $digits 0] eq ""} {
        return ""
    }
    set places [expr {[string length $digits] - [string length $whole]}]
    if {$exponent ne ""} {
        set places [expr {$places - [scan $exponent %d]}]
    }
    return $places
}

# Printed resolution in decimal places
proc ::driftaudit::study::resolution {library cells} {
    set path [dict get $library path]
    set header [dict get $library header]
    set values {}
    set default [::driftaudit::liberty::attr $header default_max_transition ""]
    if {$default ne ""} {
        lappend values $default [dict get $header line] "default_max_transition"
    }
    foreach cell $cells {
        foreach pin [::driftaudit::liberty::groups [dict get $library cells $cell] pin] {
            set value [::driftaudit::liberty::attr $pin max_transition ""]
            if {$value ne ""} {
                lappend values $value [dict get $pin line] "max_transition of $cell pin [lindex [dict get $pin args] 0]"
            }
        }
    }
    set finest ""
    foreach {value line what} $values {
        if {[catch {Places $value} places]} {
            return -code error "$path:$line: $what is '$value', not a number"
        }
        if {$places ne "" && $places > 0 && ($finest eq "" || $places > $finest)} {
            set finest $places
        }
    }
    if {$finest eq ""} {
        return -code error "$path: no max_transition or default_max_transition of [join [lmap cell $cells {Short $cell}] {, }] has a nonzero digit after the decimal point, so the printed resolution cannot be told"
    }
    return $finest
}

# Transition limit of an output
proc ::driftaudit::study::Limit {library cell pin} {
    set path [dict get $library path]
    set name [lindex [dict get $pin args] 0]
    set value [::driftaudit::liberty::attr $pin max_transition ""]
    if {$value eq ""} {
        set value [::driftaudit::liberty::attr [dict get $library header] default_max_transition ""]
    }
    if {$value eq ""} {
        return -code error "$path:[dict get $pin line]: output $name of $cell has no max_transition, and the library has no default_max_transition"
    }
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "$path:[dict get $pin line]: max_transition of $cell pin $name is '$value', not a positive number"
    }
    return $value
}

# A point counts above the limit only past the next printed step, so the kit's own
# rounding of max_transition (1.5053224 against 1.505322) is not counted. The threshold
# is printed at the resolution and read back, so a value exactly one step above is not
# counted either.
proc ::driftaudit::study::Threshold {limit places} {
    return [expr {double([format %.*f $places [expr {$limit + double("1e-$places")}]])}]
}

# Timing groups of the outputs, with output the pin group and pin its name. The ordinal
# counts the pin's groups with the same related pin, which pairs our groups with the kit's.
proc ::driftaudit::study::Arcs {library cell} {
    set path [dict get $library path]
    set arcs {}
    foreach pin [::driftaudit::liberty::groups [dict get $library cells $cell] pin] {
        if {[::driftaudit::liberty::attr $pin direction ""] ne "output"} continue
        set name [lindex [dict get $pin args] 0]
        set seen [dict create]
        foreach timing [::driftaudit::liberty::groups $pin timing] {
            set related [::driftaudit::liberty::attr $timing related_pin ""]
            if {$related eq ""} {
                return -code error "$path:[dict get $timing line]: a timing group of $cell pin $name has no related_pin"
            }
            dict incr seen $related
            lappend arcs [dict create output $pin pin $name related $related \
                ordinal [dict get $seen $related] group $timing]
        }
    }
    if {[llength $arcs] == 0} {
        return -code error "$path: $cell has no timing group on an output pin"
    }
    return $arcs
}

proc ::driftaudit::study::Table {library cell arc kind} {
    set path [dict get $library path]
    set timing [dict get $arc group]
    set group [lindex [::driftaudit::liberty::groups $timing $kind] 0]
    if {$group eq ""} {
        return -code error "$path:[dict get $timing line]: timing group [dict get $arc related] to [dict get $arc pin] of $cell has no $kind"
    }
    if {[catch {::driftaudit::liberty::table $group [dict get $library header]} table]} {
        return -code error [Where $path $table]
    }
    if {[catch {::driftaudit::table::check $table} problem]} {
        return -code error "$path:[dict get $group line]: $kind of $cell [dict get $arc related] to [dict get $arc pin]: $problem"
    }
    if {[llength [dict get $table index_2]] == 0} {
        return -code error "$path:[dict get $group line]: $kind of $cell [dict get $arc related] to [dict get $arc pin] has no load index"
    }
    return $table
}

# Kit's table of the same arc
proc ::driftaudit::study::Shipped {kit cell arc kind} {
    foreach candidate [Arcs $kit $cell] {
        if {[dict get $candidate pin] eq [dict get $arc pin]
                && [dict get $candidate related] eq [dict get $arc related]
                && [dict get $candidate ordinal] == [dict get $arc ordinal]} {
            if {[catch {Table $kit $cell $candidate $kind} table]} {
                return -code error "$table, so the shipped index points of our $kind cannot be told"
            }
            return $table
        }
    }
    return -code error "[dict get $kit path]: $cell has no timing group [dict get $arc related] to [dict get $arc pin] to pair with ours, so the shipped index points of its $kind cannot be told"
}

# Our index prints the kit's points with %.10f, so a point is matched within a millionth
# of the smallest step of the axis rather than as text.
proc ::driftaudit::study::OnIndex {axis value} {
    set step [expr {abs([lindex $axis 0])}]
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        set step [expr {min($step, $high - $low)}]
    }
    set tolerance [expr {1e-6 * max($step, 1e-12)}]
    foreach point $axis {
        if {abs($point - $value) <= $tolerance} {
            return 1
        }
    }
    return 0
}

# Points above THRESHOLD, as {over total refined_over refined_total}
proc ::driftaudit::study::count_over {table shipped threshold} {
    set counts {0 0 0 0}
    foreach slew [dict get $table index_1] row [dict get $table values] {
        set on_slew [OnIndex [dict get $shipped index_1] $slew]
        foreach load [dict get $table index_2] value $row {
            set base [expr {$on_slew && [OnIndex [dict get $shipped index_2] $load] ? 0 : 2}]
            lset counts $base+1 [expr {[lindex $counts $base+1] + 1}]
            if {$value > $threshold} {
                lset counts $base [expr {[lindex $counts $base] + 1}]
            }
        }
    }
    set expected [expr {[llength [dict get $shipped index_1]] * [llength [dict get $shipped index_2]]}]
    if {[lindex $counts 1] != $expected} {
        return -code error "the table holds [lindex $counts 1] of the $expected shipped index points"
    }
    return $counts
}

# Envelope counts per output pin
proc ::driftaudit::study::envelope_cell {library kit cell places} {
    set counts [dict create]
    foreach arc [Arcs $library $cell] {
        set pin [dict get $arc pin]
        if {![dict exists $counts $pin]} {
            dict set counts $pin {0 0 0 0}
        }
        set threshold [Threshold [Limit $library $cell [dict get $arc output]] $places]
        foreach kind {rise_transition fall_transition} {
            set table [Table $library $cell $arc $kind]
            set shipped [Shipped $kit $cell $arc $kind]
            if {[catch {count_over $table $shipped $threshold} found]} {
                return -code error "[dict get $library path]: $kind of $cell [dict get $arc related] to $pin against [dict get $kit path]: $found"
            }
            dict set counts $pin [lmap sum [dict get $counts $pin] add $found {expr {$sum + $add}}]
        }
    }
    return $counts
}

proc ::driftaudit::study::Sum {counts} {
    set total {0 0 0 0}
    dict for {pin found} $counts {
        set total [lmap sum $total add $found {expr {$sum + $add}}]
    }
    return $total
}

proc ::driftaudit::study::Share {over total} {
    if {$total == 0} {
        return none
    }
    return [format "%d of %d (%.1f %%)" $over $total [expr {100.0 * $over / $total}]]
}

# Load at which TABLE at SLEW reaches LIMIT, or "" where it never does. Outside the index
# the slope of the nearest interval is followed, and a table already above the limit at
# its first load gives the load where the first interval meets it, at least 0.
proc ::driftaudit::study::reach {table slew limit} {
    set loads [dict get $table index_2]
    set values [lmap load $loads {::driftaudit::table::lookup $table $slew $load}]
    if {[llength $loads] < 2} {
        return -code error "a table with one load cannot be read for the load at a limit"
    }
    if {[lindex $values 0] >= $limit} {
        lassign $loads low high
        lassign $values before after
        if {$after <= $before} {
            return [lindex $loads 0]
        }
        return [expr {max(0.0, $low - ($before - $limit) / ($after - $before) * ($high - $low))}]
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] \
            before [lrange $values 0 end-1] after [lrange $values 1 end] {
        if {$after >= $limit} {
            return [expr {$low + ($limit - $before) / ($after - $before) * ($high - $low)}]
        }
    }
    if {$after <= $before} {
        return ""
    }
    return [expr {$high + ($limit - $after) / ($after - $before) * ($high - $low)}]
}

# Finding for an output above the envelope
proc ::driftaudit::study::envelope_finding {library kit cell pin counts corner} {
    set path [dict get $library path]
    set header [dict get $library header]
    set slew [::driftaudit::liberty::attr $header default_max_transition ""]
    if {![string is double -strict $slew]} {
        return -code error "$path: default_max_transition is '$slew', so the largest legal input slew cannot be told"
    }
    set group [lindex [::driftaudit::liberty::groups [dict get $library cells $cell] pin $pin] 0]
    set limit [Limit $library $cell $group]
    set written [Capacitance $library $cell $group]
    set shipped [Capacitance $kit $cell [lindex [::driftaudit::liberty::groups [dict get $kit cells $cell] pin $pin] 0]]
    set load ""
    foreach arc [Arcs $library $cell] {
        if {[dict get $arc pin] ne $pin} continue
        foreach kind {rise_transition fall_transition} {
            set found [reach [Table $library $cell $arc $kind] $slew $limit]
            if {$found ne "" && ($load eq "" || $found < $load)} {
                set load $found
            }
        }
    }

    # Points past the envelope that both libraries' limits already forbid ask nothing of a
    # designer, so they raise no finding.
    if {$load eq "" || ($load >= $written * (1.0 - 1e-6) && $written >= $shipped)} {
        return {}
    }
    lassign $counts over total
    set found [format "%d of %d shipped transition points above max_transition %s ns" $over $total [Number $limit]]
    append found [format "; the worst transition reaches it at %.4f pF with input slew %s ns" $load [Number $slew]]
    if {$load < $written * (1.0 - 1e-6)} {
        set fix [format "hold the load on %s to %.4f pF wherever its input slew can reach %s ns, below the written max_capacitance %.4f pF" $pin $load [Number $slew] $written]
    } else {
        set fix [format "constrain the load on %s to the written max_capacitance %.4f pF, not the shipped %.4f pF, because the points above max_transition lie at larger loads or input slews" $pin $written $shipped]
    }
    if {[Extrapolated $corner]} {
        append found ", a model extrapolation above $::driftaudit::report::model_top C"
    }
    return [dict create source "study $corner" cell $cell pin $pin attribute max_transition \
        found $found implied [format "max_capacitance %.4f pF shipped, %.4f pF written" $shipped $written] \
        fix $fix]
}

proc ::driftaudit::study::Capacitance {library cell pin} {
    set value [::driftaudit::liberty::attr $pin max_capacitance ""]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "[dict get $library path]:[dict get $pin line]: max_capacitance of $cell pin [lindex [dict get $pin args] 0] is '$value', not a positive number"
    }
    return $value
}

proc ::driftaudit::study::Number {value} {
    return [format %.10g $value]
}

proc ::driftaudit::study::Extrapolated {corner} {
    return [expr {[dict get [::driftaudit::corners::get $corner] temp] > $::driftaudit::report::model_top}]
}

# Marks of a part in a table row: left out, model extrapolation
proc ::driftaudit::study::Marks {context cell corner} {
    set marks {}
    if {[left_out $context $cell $corner]} {
        lappend marks "left out"
    }
    if {[Extrapolated $corner]} {
        lappend marks "model extrapolation"
    }
    return $marks
}

# One cell at one corner
proc ::driftaudit::study::envelope_part {context corner cell places kitplaces} {
    set ours [dict get $context libraries $corner ours]
    set kit [dict get $context libraries $corner kit]
    set record [::driftaudit::corners::get $corner]
    set anchor [dict get $record anchor]
    set marks [Marks $context $cell $corner]

    set counts [envelope_cell $ours $kit $cell $places]
    lassign [Sum $counts] over total refined_over refined_total
    lassign [Sum [envelope_cell $kit $kit $cell $kitplaces]] kit_over kit_total
    set kitshare [Share $kit_over $kit_total]
    if {[dict get $record own]} {
        append kitshare ", anchor $anchor"
    }
    set line [format "| %s | %s | %s | %s | %s | %s |" $corner [Short $cell] [Share $over $total] \
        [Share $refined_over $refined_total] $kitshare [join $marks {, }]]

    set rows [list [dict create figure envelope_share corner $corner cell $cell \
        value [format %.2f [expr {100.0 * $over / $total}]] unit % \
        kit [format %.2f [expr {100.0 * $kit_over / $kit_total}]] \
        note [join [concat [list "$over of $total shipped points" "kit $kit_over of $kit_total at $anchor"] $marks] {; }]]]
    if {$refined_total > 0} {
        lappend rows [dict create figure envelope_share_refined corner $corner cell $cell \
            value [format %.2f [expr {100.0 * $refined_over / $refined_total}]] unit % \
            note [join [concat [list "$refined_over of $refined_total refined points"] $marks] {; }]]
    }

    set findings {}
    dict for {pin found} $counts {
        if {[lindex $found 0] == 0} continue
        set finding [envelope_finding $ours $kit $cell $pin $found $corner]
        if {$finding eq ""} continue
        if {[left_out $context $cell $corner]} {
            dict append finding found ", left out of the written library"
        }
        lappend findings $finding
    }
    return [list $line $rows $findings]
}

proc ::driftaudit::study::envelope {context} {
    set table {}
    set rows {}
    set findings {}
    set resolutions [dict create]
    set cells [dict get $context cells]
    foreach corner [dict get $context corners] {
        set places [resolution [dict get $context libraries $corner ours] $cells]
        set kitplaces [resolution [dict get $context libraries $corner kit] $cells]
        dict lappend resolutions 1e-$places [dict get $context libraries $corner ours path]
        dict lappend resolutions 1e-$kitplaces [dict get $context libraries $corner kit path]
        foreach cell $cells {
            lassign [envelope_part $context $corner $cell $places $kitplaces] line found_rows found_findings
            lappend table $line
            lappend rows {*}$found_rows
            lappend findings {*}$found_findings
        }
    }

    set lines [list "## Envelope share" ""]
    lappend lines "A point counts when our rise_transition or fall_transition exceeds the output pin's max_transition (the library's default_max_transition where the pin has none) by more than the file's printed resolution. The kit prints max_transition as its worst in-range table value cut to that resolution, so a plain comparison would count its own rounding. Points on the kit's index of the same table are counted apart from the points that refinement added. The kit's share is counted by the same code on its own tables, of the anchor for an own corner." ""
    lappend lines [Resolutions $resolutions] ""
    lappend lines "| corner | cell | ours, shipped points | ours, refined points | kit | note |" "|---|---|---|---|---|---|"
    lappend lines {*}$table
    set hot [::driftaudit::report::extrapolated [dict get $context corners]]
    if {$hot ne ""} {
        lappend lines "" [string trim $hot]
    }
    return [section $lines $rows $findings]
}

proc ::driftaudit::study::Resolutions {resolutions} {
    if {[dict size $resolutions] == 1} {
        return "The printed resolution came out as [dict keys $resolutions] ns in every file read."
    }
    set parts {}
    dict for {step paths} $resolutions {
        lappend parts "$step ns in [join [lsort -unique $paths] {, }]"
    }
    return "The printed resolution came out as [join $parts {; }]."
}

# WORST DELAY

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
            lappend legal [list $value [Arc $arc] $edge $slew $load $load_limit]
        }
    }
    return [dict create shipped [Largest $shipped] legal [Largest $legal] slew_limit $slew_limit]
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
            lassign [dict get $legal $corner $cell] value arc edge slew load load_limit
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
                implied [format "load at most max_capacitance %.4f pF, input slew at most default_max_transition %s ns" $load_limit [Number $slew]] \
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

# DRIFT BY ARC CLASS
package require math::statistics

namespace eval ::driftaudit::study {
    # Reference tables and class names
    variable classes {
        cell_rise {delay rise}
        cell_fall {delay fall}
        rise_transition {slew rise}
        fall_transition {slew fall}
    }
    variable reference_columns {cell arc timing_type table index own_ps kit_ps}

    # A class whose signed median lies beyond this is a finding. It is the bound of
    # sign-off's reference check on extracted netlists, the tighter of its two.
    variable class_bound 10 ;# %

    # Every histogram has the same bins and x range, so that corners compare.
    variable bin_width 2.5 ;# %
    variable histogram_span 60 ;# %

    variable ratio_factor 2.0 ;# kit over ours, per cell
}

proc ::driftaudit::study::classes {context} {
    set shipped {}
    set figures [dict create]
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        if {![dict exists $figures $anchor]} {
            dict set figures $anchor [corner_figures $context $anchor]
        }
        if {$anchor eq $corner} {
            lappend shipped $corner
        }
    }
    set drawn [draw_histograms $context $figures $shipped]
    set ratios [dict create]
    foreach corner $shipped {
        dict set ratios $corner [kit_ratios $context $corner]
    }

    set lines [class_lines $context $figures $drawn]
    lappend lines {*}[median_lines $context $shipped]
    lappend lines {*}[power_lines $context $shipped]
    lappend lines {*}[ratio_lines $context $ratios]
    set rows [concat [class_rows $context $figures] [power_rows $context $shipped] \
        [ratio_rows $context $ratios]]
    set findings [concat [class_findings $figures $shipped] [ratio_findings $ratios]]
    return [section $lines $rows $findings]
}

# REFERENCE POINTS
proc ::driftaudit::study::reference_points {path} {
    variable classes
    variable reference_columns
    if {![file readable $path]} {
        return -code error "no reference figures $path; the drift run (signoff/drift.toml) writes them"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]

    set header [::csv::split [lindex $lines 0]]
    set at [dict create]
    foreach name $reference_columns {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            return -code error "$path:1: the header has no column $name: '[lindex $lines 0]'"
        }
        dict set at $name $column
    }

    set points [dict map {table label} $classes {list}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $header]} {
            return -code error "$path:$number: cannot read '$line' as [llength $header] fields"
        }
        set table [lindex $fields [dict get $at table]]
        if {![dict exists $points $table]} {
            return -code error "$path:$number: table '$table' is none of [join [dict keys $classes] {, }]"
        }
        foreach name {own_ps kit_ps} {
            set value($name) [lindex $fields [dict get $at $name]]
            if {![regexp $::driftaudit::liberty::numberPattern $value($name)]} {
                return -code error "$path:$number: $name '$value($name)' is not a number"
            }
        }
        if {$value(kit_ps) == 0} {
            return -code error "$path:$number: kit_ps is 0, so the point has no relative difference"
        }
        dict lappend points $table [expr {100.0 * ($value(own_ps) - $value(kit_ps)) / abs($value(kit_ps))}]
    }
    return $points
}

# The 90th percentile is the value of rank round(0.9 n) among the n sorted sizes, as
# math::statistics::quantiles gives it on raw data, with no interpolation.
proc ::driftaudit::study::class_figures {signed} {
    set sizes [lmap value $signed {expr {abs($value)}}]
    return [dict create points [llength $signed] \
        signed_median [::math::statistics::median $signed] \
        median [::math::statistics::median $sizes] \
        p90 [lindex [::math::statistics::quantiles $sizes 0.9] 0] \
        signed $signed]
}

proc ::driftaudit::study::corner_figures {context corner} {
    set path [file join [dict get $context models] reference.$corner.csv]
    set figures [dict create]
    dict for {table signed} [reference_points $path] {
        if {[llength $signed] == 0} {
            return -code error "$path holds no $table point, so $corner has no [class_name $table] figures"
        }
        dict set figures $table [class_figures $signed]
    }
    return $figures
}

proc ::driftaudit::study::class_name {table} {
    variable classes
    return [dict get $classes $table]
}

# HISTOGRAMS
# Shares per bin, and counts outside the range
proc ::driftaudit::study::bins {signed} {
    variable bin_width
    variable histogram_span
    set count [expr {round(2 * $histogram_span / $bin_width)}]
    set limits {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend limits [expr {-$histogram_span + $index * $bin_width}]
    }
    set counts [::math::statistics::histogram $limits $signed]
    set total [llength $signed]
    set shares [lmap inside [lrange $counts 1 end-1] {expr {100.0 * $inside / $total}}]
    return [dict create shares $shares below [lindex $counts 0] above [lindex $counts end]]
}

# One y range for every histogram of the run, the largest bin rounded up to 5 %
proc ::driftaudit::study::share_top {figures shipped} {
    set top 0
    foreach corner $shipped {
        dict for {table found} [dict get $figures $corner] {
            set top [::tcl::mathfunc::max $top {*}[dict get [bins [dict get $found signed]] shares]]
        }
    }
    return [expr {5 * max(1, int(ceil($top / 5.0)))}]
}

proc ::driftaudit::study::draw_histograms {context figures shipped} {
    set folder [file join [dict get $context out] study]
    file mkdir $folder
    set top [share_top $figures $shipped]
    set drawn [dict create]
    foreach corner $shipped {
        dict for {table found} [dict get $figures $corner] {
            set svg [file join $folder drift-$corner-$table.svg]
            histogram $svg "$corner, [class_name $table]" [dict get [bins [dict get $found signed]] shares] $top
            dict set drawn $corner $table study/[file tail $svg]
        }
    }
    return $drawn
}

# One histogram through gnuplot
proc ::driftaudit::study::histogram {svg title shares top} {
    variable bin_width
    variable histogram_span
    set base [file rootname [file normalize $svg]]
    set lines {}
    set centre [expr {-$histogram_span + $bin_width / 2.0}]
    foreach share $shares {
        lappend lines [format "%g %.4f" $centre $share]
        set centre [expr {$centre + $bin_width}]
    }
    ::driftaudit::report::write_text $base.dat $lines

    set quoted [lmap path [list $base.svg.new $base.dat] {string cat ' [string map {' ''} $path] '}]
    ::driftaudit::report::write_text $base.gp [list \
        {set terminal svg size 480,320 noenhanced font "sans,11"} \
        "set output [lindex $quoted 0]" \
        "set title '[string map {' ''} $title]: (ours - kit) / |kit|'" \
        "set xrange \[-$histogram_span:$histogram_span\]" \
        "set yrange \[0:$top\]" \
        {set xlabel "signed difference (%)"} \
        {set ylabel "share of the points (%)"} \
        {set style fill solid 0.6 border -1} \
        "set boxwidth $bin_width absolute" \
        "plot [lindex $quoted 1] using 1:2 with boxes notitle"]

    file delete $base.svg $base.svg.new
    gnuplot $base.gp
    check_svg $base.svg.new
    file rename -force $base.svg.new $base.svg
    return $base.svg
}

proc ::driftaudit::study::gnuplot {script} {
    try {
        exec gnuplot $script 2>@1
    } trap {POSIX ENOENT} {} {
        return -code error "gnuplot is not on PATH, so $script cannot draw its histogram (Debian package gnuplot-nox)"
    } trap CHILDSTATUS {output} {
        return -code error "gnuplot failed on $script: [string trim [string map {"child process exited abnormally" {}} $output]]"
    }
}

proc ::driftaudit::study::check_svg {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        return -code error "gnuplot wrote no SVG at $path"
    }
    set channel [open $path r]
    set head [read $channel 512]
    close $channel
    if {![regexp {^\s*(<\?xml[^>]*\?>\s*)?(<!DOCTYPE[^>]*>\s*)?<svg[\s>]} $head]} {
        return -code error "$path does not start with an SVG header"
    }
}

# CLASS TABLE
proc ::driftaudit::study::class_lines {context figures drawn} {
    variable bin_width
    variable histogram_span
    set lines {}
    lappend lines "## Drift by arc class" ""
    lappend lines "Each delay and slew point of sign-off's drift run (models/reference.CORNER.csv of `signoff run signoff/drift.toml --only reference,arcs` on build/lib-all) is compared with the kit's table at the same index point as (ours - kit) / |kit|. A negative signed median means that our table lies below the kit's, so the kit is the slower. The median and the 90th percentile are of the size of that difference. The 90th percentile is the value of rank round(0.9 n) among the n sorted sizes, with no interpolation." ""
    lappend lines "Each histogram has bins of $bin_width % from -$histogram_span % to +$histogram_span % and the same share axis at every corner. Points outside that range are counted in the table." ""
    lappend lines "| corner | class | points | signed median | median size | 90th percentile size | outside ±$histogram_span % | histogram |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        set label [corner_label $context $corner]
        if {$anchor ne $corner} {
            set label "$label, figures of its anchor $anchor"
        }
        dict for {table found} [dict get $figures $anchor] {
            set bins [bins [dict get $found signed]]
            set link ""
            if {[dict exists $drawn $anchor $table]} {
                set path [dict get $drawn $anchor $table]
                set link "\[[file tail $path]\]($path)"
            }
            lappend lines [format "| %s | %s | %d | %+.1f %% | %.1f %% | %.1f %% | %d | %s |" \
                $label [class_name $table] [dict get $found points] [dict get $found signed_median] \
                [dict get $found median] [dict get $found p90] \
                [expr {[dict get $bins below] + [dict get $bins above]}] $link]
        }
    }
    foreach corner [dict get $context corners] {
        set record [::driftaudit::corners::get $corner]
        if {[dict get $record own]} {
            lappend lines "" [anchor_note $corner $record [dict get $figures [dict get $record anchor]]]
        }
    }
    return $lines
}

# Sign-off's kit median per corner
proc ::driftaudit::study::median_lines {context shipped} {
    if {[llength $shipped] == 0} {
        return {}
    }
    set drift [dict get $context drift]
    set data [::driftaudit::report::read_drift $drift]
    set parts [lmap corner $shipped {
        string cat "$corner " [::driftaudit::report::kit_median $data $drift $corner]
    }]
    return [list "" "Sign-off's kit median of the same drift run, over every class, with its verdict against the bound of [::driftaudit::report::kit_bound $data $drift $shipped] %: [join $parts {, }]."]
}

proc ::driftaudit::study::corner_label {context corner} {
    if {[left_out $context "" $corner]} {
        return "$corner (left out)"
    }
    return $corner
}

# Anchor drift beside an own corner
proc ::driftaudit::study::anchor_note {corner record figures} {
    set anchor [dict get $record anchor]
    set slower {}
    set faster {}
    dict for {table found} $figures {
        set median [dict get $found signed_median]
        set text [format "%s (%+.1f %%)" [plural [class_name $table]] $median]
        if {$median < 0} {
            lappend slower $text
        } else {
            lappend faster $text
        }
    }
    set note "$corner has no kit tables of its own, and sign-off holds its library to ngspice only, on the same netlists and models."
    if {[llength $slower] > 0} {
        append note " At its anchor $anchor the kit's tables are slower than ours on [join $slower {, }]"
        append note [expr {[llength $faster] > 0 ? ", and not slower on [join $faster {, }]." : "."}]
    } else {
        append note " At its anchor $anchor the kit's tables are not slower than ours on any class: [join $faster {, }]."
    }
    append note " The figures are signed medians of (ours - kit) / |kit|."
    if {[dict get $record temp] > $::driftaudit::report::model_top} {
        append note " $corner lies above $::driftaudit::report::model_top C, so every figure of it is a model extrapolation."
    }
    return $note
}

proc ::driftaudit::study::plural {class} {
    lassign $class kind edge
    return "$edge ${kind}s"
}

proc ::driftaudit::study::class_rows {context figures} {
    set rows {}
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        dict for {table found} [dict get $figures $anchor] {
            set note "[class_name $table] ($table)"
            if {$anchor ne $corner} {
                append note ", figure of the anchor $anchor"
            }
            foreach {figure key unit} {
                drift_points points points drift_signed_median signed_median %
                drift_median median % drift_p90 p90 %
            } {
                lappend rows [dict create figure $figure corner $corner \
                    edge [lindex [class_name $table] 1] \
                    value [format %.6g [dict get $found $key]] unit $unit note $note]
            }
        }
    }
    return $rows
}

proc ::driftaudit::study::class_findings {figures shipped} {
    variable class_bound
    set findings {}
    foreach corner $shipped {
        dict for {table found} [dict get $figures $corner] {
            set median [dict get $found signed_median]
            if {abs($median) <= $class_bound} continue
            if {$median < 0} {
                set action "count that as margin already held by timing closed on them"
                set pace slower
            } else {
                set action "add that as margin to timing closed on them"
                set pace faster
            }
            lappend findings [dict create source "study $corner" cell (library) pin "(every arc)" \
                attribute $table \
                found [format "signed median %+.1f %%, 90th percentile of the size %.1f %% (%d points)" \
                    $median [dict get $found p90] [dict get $found points]] \
                implied "within $class_bound % of the kit's tables (sign-off's reference bound on extracted netlists)" \
                fix [format "the shipped %s tables at %s are %s than ngspice with libs.tech/combined on the kit's plain netlists by a median of %.1f %%; %s, or use the written library of the corner" \
                    $table $corner $pace [expr {abs($median)}] $action]]
        }
    }
    return $findings
}

# POWER AGAINST THE KIT
proc ::driftaudit::study::power_lines {context shipped} {
    if {[llength $shipped] == 0} {
        return [list "" "No shipped corner is among the corners of this run, so there is no power against the kit."]
    }
    set lines [::driftaudit::report::power_section [dict get $context build] [dict get $context cells] $shipped]
    return [lmap line $lines {expr {[string match "## *" $line] ? "#$line" : $line}}]
}

proc ::driftaudit::study::power_rows {context shipped} {
    set rows {}
    foreach corner $shipped {
        set medians [::driftaudit::report::power_medians [dict get $context build] $corner [dict get $context cells]]
        foreach kind {leakage capacitance input_energy arc_energy} {
            lassign [dict get $medians $kind] median count
            lappend rows [dict create figure power_drift corner $corner value [format %.6g $median] \
                unit % note "$kind, median of |ours - kit| / |kit| over $count kit entries"]
        }
    }
    return $rows
}

# LEAKAGE RATIO
# cell_leakage_power of one cell in W
proc ::driftaudit::study::ratio_watts {library cell} {
    set header [dict get $library header]
    set unit [::driftaudit::liberty::attr $header leakage_power_unit ""]
    if {![regexp {^(1|10|100)(f|p|n|u|m|)W$} $unit -> size prefix]} {
        return -code error "[dict get $library path]: leakage_power_unit '$unit' is not a unit of power"
    }
    set value [::driftaudit::liberty::attr [dict get $library cells $cell] cell_leakage_power ""]
    if {![regexp $::driftaudit::liberty::numberPattern $value]} {
        return -code error "[dict get $library path]: cell_leakage_power of $cell is '$value', not a number"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]
    return [expr {$value * $size * $scale}]
}

# Kit over ours per cell
proc ::driftaudit::study::kit_ratios {context corner} {
    set ratios [dict create]
    foreach cell [dict get $context cells] {
        set ours [ratio_watts [dict get $context libraries $corner ours] $cell]
        set kit [ratio_watts [dict get $context libraries $corner kit] $cell]
        if {$ours <= 0} {
            return -code error "$corner: our cell_leakage_power of $cell is $ours W, so the kit's has no ratio to it"
        }
        dict set ratios $cell [dict create ours $ours kit $kit ratio [expr {$kit / $ours}] \
            under [expr {max($ours, $kit) < $::driftaudit::checks::leakage_floor}] \
            out [left_out $context $cell $corner]]
    }
    return $ratios
}

proc ::driftaudit::study::factor {ratio} {
    if {$ratio >= 100} {
        return [format %.0f $ratio]
    }
    if {$ratio >= 0.1} {
        return [format %.2f $ratio]
    }
    return [format %.2g $ratio]
}

# Two figures under the floor of the leakage check raise no finding, because that check
# cannot resolve a factor of two there.
proc ::driftaudit::study::beyond {figures} {
    variable ratio_factor
    set ratio [dict get $figures ratio]
    return [expr {![dict get $figures under]
        && ($ratio > $ratio_factor || $ratio < 1.0 / $ratio_factor)}]
}

proc ::driftaudit::study::ratio_lines {context ratios} {
    variable ratio_factor
    set lines {}
    lappend lines "" "### Leakage, kit over ours" ""
    if {[dict size $ratios] == 0} {
        return [concat $lines [list "No shipped corner is among the corners of this run, so there is no leakage ratio."]]
    }
    lappend lines "The kit's `cell_leakage_power` over ours, per cell, read from build/lib-all and the shipped Liberty of the corner. A factor in bold lies above $ratio_factor or below [expr {1.0 / $ratio_factor}] and is a finding. A factor in italics has both figures under [format %g [expr {$::driftaudit::checks::leakage_floor * 1e12}]] pW, the floor of the leakage check, and raises no finding." ""
    lappend lines "| cell | [join [dict keys $ratios] { | }] |" "|---[string repeat |--- [dict size $ratios]]|"
    foreach cell [dict get $context cells] {
        set entries {}
        dict for {corner found} $ratios {
            set text [factor [dict get $found $cell ratio]]
            if {[beyond [dict get $found $cell]]} {
                set text "**$text**"
            } elseif {[dict get $found $cell under]} {
                set text "_${text}_"
            }
            if {[dict get $found $cell out]} {
                append text " (left out)"
            }
            lappend entries $text
        }
        lappend lines "| [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] | [join $entries { | }] |"
    }
    set own [lmap corner [dict get $context corners] {
        expr {[dict get [::driftaudit::corners::get $corner] own] ? $corner : [continue]}
    }]
    if {[llength $own] > 0} {
        set verb [expr {[llength $own] > 1 ? "have no kit library of their own" : "has no kit library of its own"}]
        lappend lines "" "[join $own { and }] $verb, so no ratio is given there."
    }
    return $lines
}

proc ::driftaudit::study::ratio_rows {context ratios} {
    set rows {}
    dict for {corner found} $ratios {
        dict for {cell figures} $found {
            set note [expr {[dict get $figures out] ? "(left out)" : ""}]
            lappend rows [dict create figure cell_leakage corner $corner cell $cell \
                value [format %.6g [dict get $figures ours]] unit W \
                kit [format %.6g [dict get $figures kit]] note $note]
            lappend rows [dict create figure leakage_ratio corner $corner cell $cell \
                value [factor [dict get $figures ratio]] unit kit/ours note $note]
        }
    }
    return $rows
}

proc ::driftaudit::study::ratio_findings {ratios} {
    variable ratio_factor
    set findings {}
    dict for {corner found} $ratios {
        dict for {cell figures} $found {
            set ratio [dict get $figures ratio]
            if {![beyond $figures]} continue
            set ours [format %.4g [dict get $figures ours]]
            set kit [format %.4g [dict get $figures kit]]
            if {$ratio > $ratio_factor} {
                set fix "budget leakage with the kit's $kit W, the larger; our $ours W is what libs.tech/combined gives on the kit's netlist, and no netlist and model set on this machine reproduces the kit's figure, so the gap is not explained"
            } else {
                set fix "budget leakage with our $ours W, the larger, measured with libs.tech/combined on the kit's netlist; the kit's $kit W lies below what the current models give"
            }
            lappend findings [dict create source "study $corner" cell $cell pin (cell) \
                attribute cell_leakage_power \
                found "kit $kit W, ours $ours W (kit over ours [factor $ratio])" \
                implied "within a factor of $ratio_factor of ours" fix $fix]
        }
    }
    return $findings
}

# LEAKAGE AT THE HOT END
namespace eval ::driftaudit::study {
    variable leakage_hot ss_100C_1v60
    variable leakage_contrast tt_025C_1v80

    # An empty state picks the one with the largest kit leakage at the hot corner
    variable leakage_picks {
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 {}
        sky130_fd_sc_hd__lpflow_isobufsrc_8 {A 1 SLEEP 0}
    }
    variable leakage_older {sky130A libs.tech ngspice sky130.lib.spice}
    variable leakage_factor 2.0   ;# a second opinion within this factor comes near the kit's
    variable leakage_root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc ::driftaudit::study::leakage {context} {
    variable leakage_hot
    variable leakage_contrast
    variable leakage_picks
    foreach corner [list $leakage_hot $leakage_contrast] {
        if {$corner ni [dict get $context corners]} {
            return -code error "leakage at the hot end needs corner $corner, which is not among the studied corners [join [dict get $context corners] {, }]"
        }
    }
    set picks [dict create]
    dict for {cell state} $leakage_picks {
        if {$state eq ""} {
            set state [leakage_largest [dict get $context libraries $leakage_hot kit] $cell]
            dict set picks $cell [list $state largest]
        } else {
            dict set picks $cell [list $state given]
        }
    }
    set extracted [leakage_extract [dict get $context build] [dict keys $picks]]
    set points [leakage_points $context $picks $extracted]
    return [leakage_section $points]
}

# STATES AND LIBRARY FIGURES
proc ::driftaudit::study::leakage_label {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

proc ::driftaudit::study::leakage_cell {library cell} {
    if {![dict exists $library cells $cell]} {
        return -code error "[dict get $library path]: no cell $cell"
    }
    return [dict get $library cells $cell]
}

proc ::driftaudit::study::leakage_inputs {group} {
    set pins {}
    foreach pin [::driftaudit::liberty::groups $group pin] {
        if {[::driftaudit::liberty::attr $pin direction ""] eq "input"} {
            lappend pins [lindex [dict get $pin args] 0]
        }
    }
    return [lsort $pins]
}

# W per leakage_power unit of a library
proc ::driftaudit::study::leakage_unit {library} {
    set unit [::driftaudit::liberty::attr [dict get $library header] leakage_power_unit ""]
    if {![regexp {^(1|10|100)(f|p|n|u|m|)W$} $unit -> count prefix]} {
        return -code error "[dict get $library path]: leakage_power_unit is '$unit', not a unit of power"
    }
    return [expr {$count * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]}]
}

# Leakage of one input state in W. Every leakage_power group whose when holds exactly that
# state is added, so that a split by related_pg_pin sums to the state's figure.
proc ::driftaudit::study::leakage_of {library cell state} {
    set group [leakage_cell $library $cell]
    set scale [leakage_unit $library]
    set wanted [lsort -stride 2 -index 0 $state]
    set total 0.0
    set found 0
    foreach leakage [::driftaudit::liberty::groups $group leakage_power] {
        set when [::driftaudit::liberty::attr $leakage when ""]
        if {$when eq ""} continue
        set holds [lmap other [::driftaudit::cells::assignments [dict keys $state]] {
            expr {[::driftaudit::cells::evaluate $when $other] ? [lsort -stride 2 -index 0 $other] : [continue]}
        }]
        if {$holds ne [list $wanted]} continue
        set value [::driftaudit::liberty::attr $leakage value ""]
        if {![string is double -strict $value]} {
            return -code error "[dict get $library path]:[dict get $leakage line]: leakage_power of $cell when $when has value '$value', not a number"
        }
        set total [expr {$total + $value * $scale}]
        incr found
    }
    if {$found == 0} {
        return -code error "[dict get $library path]: $cell has no leakage_power for state [leakage_label $state]"
    }
    return $total
}

# Largest-leakage state, the first of equal ones
proc ::driftaudit::study::leakage_largest {library cell} {
    set best ""
    foreach state [::driftaudit::cells::assignments [leakage_inputs [leakage_cell $library $cell]]] {
        set power [leakage_of $library $cell $state]
        if {$best eq "" || $power > $largest} {
            set best $state
            set largest $power
        }
    }
    if {$best eq ""} {
        return -code error "[dict get $library path]: $cell has no input, so it has no leakage state"
    }
    return $best
}

# EXTRACTED LAYOUT
# signoff reads its configuration relative to the project folder, so it is run from there.
proc ::driftaudit::study::leakage_extract {build cells} {
    variable leakage_root
    if {[auto_execok signoff] eq ""} {
        return -code error "signoff is not on PATH, so the kit's layout of [join $cells {, }] cannot be extracted"
    }
    set out [file normalize [file join $build study extract]]
    set to [file normalize [file join $build study extracted]]
    foreach cell $cells {
        file delete [file join $to $cell.spice]
    }
    set here [pwd]
    cd $leakage_root
    try {
        set failed [catch {exec signoff extract [file join signoff driftaudit.toml] {*}$cells \
            -j 2 --out $out --to $to 2>@1} output]
    } finally {
        cd $here
    }
    if {$failed} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        return -code error "signoff extract failed for [join $cells {, }]: [lindex $lines end]"
    }
    return [leakage_extracted $to $cells]
}

proc ::driftaudit::study::leakage_extracted {folder cells} {
    set netlists [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            return -code error "no extracted netlist $path of $cell"
        }
        set ports [dict get [::driftaudit::cells::get $cell] ports]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set number 0
        set found ""
        foreach line [split $text \n] {
            incr number
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && $name eq $cell} {
                set found [regexp -all -inline {\S+} $rest]
                break
            }
        }
        if {$found eq ""} {
            return -code error "$path: no subckt $cell"
        }
        if {$found ne $ports} {
            return -code error "$path:$number: subckt $cell has ports $found, not [join $ports { }] as the decks connect them"
        }
        dict set netlists $cell [file normalize $path]
    }
    return $netlists
}

# RUNS
# Deck context of each run
proc ::driftaudit::study::leakage_contexts {prepared extracted older} {
    set process [dict get $prepared corner process]
    set contexts [dict create plain $prepared]
    dict set contexts extracted [dict merge $prepared [dict create netlists $extracted]]
    dict set contexts older [dict merge $prepared \
        [dict create models [::driftaudit::models::text $process $older]]]
    return $contexts
}

proc ::driftaudit::study::leakage_points {context picks extracted} {
    variable leakage_hot
    variable leakage_contrast
    variable leakage_older
    set build [dict get $context build]
    set folder [file normalize [file join $build study leakage]]
    file delete -force $folder
    file mkdir $folder
    set older [file join [::driftaudit::corners::pdk_root] {*}$leakage_older]

    set jobs {}
    set points {}
    foreach corner [list $leakage_hot $leakage_contrast] {
        set prepared [::driftaudit::plan::prepare $corner [dict keys $picks] [file join $build study]]
        set contexts [leakage_contexts $prepared $extracted $older]
        dict for {cell pick} $picks {
            lassign $pick state how
            set function [lindex [::driftaudit::plan::output_of [leakage_cell [dict get $prepared lib] $cell]] 1]
            set point [dict create cell $cell corner $corner state $state pick $how function $function \
                ours [leakage_of [dict get $context libraries $corner ours] $cell $state] \
                kit [leakage_of [dict get $context libraries $corner kit] $cell $state]]
            dict for {run deckcontext} $contexts {
                set job [file join $folder $cell-$corner-$run]
                set channel [open $job.sp w]
                puts -nonewline $channel [::driftaudit::checks::op_deck $deckcontext $cell $state]
                close $channel
                lappend jobs [dict create name $cell/$corner/$run deck $job.sp log $job.log folder $folder]
                dict set point logs $run $job.log
            }
            lappend points $point
        }
    }
    set statuses [::driftaudit::runner::run $jobs [dict get $context workers] "leakage second opinions"]

    set results {}
    foreach point $points {
        set cell [dict get $point cell]
        set corner [dict get $point corner]
        dict for {run log} [dict get $point logs] {
            set status [dict get $statuses $cell/$corner/$run]
            if {$status != 0} {
                return -code error "$log: ngspice exited with status $status on $cell at $corner ($run run)"
            }
            dict set point $run [::driftaudit::checks::op_power $log $cell [::driftaudit::corners::get $corner] \
                [dict get $point state] [dict get $point function]]
        }
        lappend results $point
    }
    return $results
}

# FIGURES
proc ::driftaudit::study::leakage_ratio {value ours} {
    foreach number [list $value $ours] {
        if {![string is double -strict $number]} {
            return -code error "expected number but got \"$number\""
        }
    }
    if {$ours <= 0} {
        return -code error "our leakage is [format %.4g $ours] W, so no ratio can be taken"
    }
    return [expr {double($value) / $ours}]
}

proc ::driftaudit::study::leakage_near {value kit} {
    variable leakage_factor
    return [expr {$value >= $kit / $leakage_factor && $value <= $kit * $leakage_factor}]
}

proc ::driftaudit::study::leakage_range {values} {
    set values [lsort -real $values]
    set low [leakage_times [lindex $values 0]]
    set high [leakage_times [lindex $values end]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

# REPORT LINES
proc ::driftaudit::study::leakage_pw {power} {
    set value [expr {$power * 1e12}]
    return [format [expr {abs($value) >= 1000 ? "%.0f" : "%.4g"}] $value]
}

proc ::driftaudit::study::leakage_times {ratio} {
    if {$ratio >= 100} {
        return [format %.0f $ratio]
    }
    return [format [expr {$ratio >= 10 ? "%.1f" : "%.2f"}] $ratio]
}

proc ::driftaudit::study::leakage_section {points} {
    variable leakage_hot
    variable leakage_contrast
    set lines [list "## Leakage at the hot end" ""]
    lappend lines "To see whether any netlist or model on this machine gives the kit's shipped leakage at $leakage_hot, one state of each cell below is simulated again as the DC point of the leakage runs (V times I summed over every supply port, gmin=1e-15, the output within 10 % of its rail), in build/study/leakage. The plain SPICE run on libs.tech/combined repeats our method. The kit's layout extracted by `signoff extract` carries the junction areas and perimeters that the plain SPICE lacks. The older model set is libs.tech/ngspice/sky130.lib.spice, on the plain SPICE."
    lappend lines "" "[leakage_choice $points] Figures are in pW, and each ratio is to our written `leakage_power` of that state in build/lib-all."
    set rows {}
    set findings {}
    set failed {}
    set cells {}
    foreach point $points {
        if {[dict get $point cell] ni $cells} {
            lappend cells [dict get $point cell]
        }
    }
    foreach cell $cells {
        set mine [lmap point $points {expr {[dict get $point cell] eq $cell ? $point : [continue]}}]
        lappend lines {*}[leakage_table $mine]
        foreach point $mine {
            lappend rows {*}[leakage_rows $point]
            lassign [::driftaudit::checks::leakage_compare [dict get $point ours] [dict get $point plain]] status bound
            if {$status eq "fail"} {
                lappend failed "[dict get $point cell] in state [leakage_label [dict get $point state]] at [dict get $point corner]: the plain run gives [leakage_pw [dict get $point plain]] pW against [leakage_pw [dict get $point ours]] pW written (bound [leakage_pw $bound] pW)"
            }
            lappend findings {*}[leakage_finding $point]
        }
    }
    lappend lines "" {*}[leakage_sentences $points $failed]
    return [section $lines $rows $findings $failed]
}

# How each state was chosen
proc ::driftaudit::study::leakage_choice {points} {
    variable leakage_hot
    set parts {}
    set cells {}
    foreach point $points {
        set cell [dict get $point cell]
        if {$cell in $cells} continue
        lappend cells $cell
        set state [leakage_label [dict get $point state]]
        if {[dict get $point pick] eq "largest"} {
            lappend parts "The state of $cell is $state, the one with the largest shipped leakage at $leakage_hot."
        } else {
            lappend parts "The state of $cell is $state."
        }
    }
    return [join $parts " "]
}

proc ::driftaudit::study::leakage_table {points} {
    set point [lindex $points 0]
    set lines [list "" "### [dict get $point cell], state [leakage_label [dict get $point state]]" ""]
    set head "| run"
    set rule "|---"
    foreach point $points {
        append head " | [dict get $point corner] (pW) | to ours"
        append rule "|---:|---:"
    }
    lappend lines "$head |" "$rule|"
    foreach {key name} {
        ours "ours, written"
        plain "kit's plain SPICE, libs.tech/combined"
        extracted "kit's extracted layout, libs.tech/combined"
        older "kit's plain SPICE, libs.tech/ngspice"
        kit "kit's shipped leakage_power"
    } {
        set line "| $name"
        foreach point $points {
            set value [dict get $point $key]
            append line " | [leakage_pw $value] | [leakage_times [leakage_ratio $value [dict get $point ours]]]"
        }
        lappend lines "$line |"
    }
    return $lines
}

proc ::driftaudit::study::leakage_rows {point} {
    set rows {}
    set ours [dict get $point ours]
    foreach {key figure} {ours leakage_written plain leakage_plain extracted leakage_extracted older leakage_older_models} {
        set value [dict get $point $key]
        lappend rows [dict create figure $figure corner [dict get $point corner] cell [dict get $point cell] \
            value [leakage_pw $value] unit pW kit [leakage_pw [dict get $point kit]] \
            note "state [leakage_label [dict get $point state]], [leakage_times [leakage_ratio $value $ours]] times ours"]
    }
    return $rows
}

# A designer budgets the extracted layout's figure where it parts from ours by more than
# the leakage check's bound, because our plain netlists lack the layout's junctions.
proc ::driftaudit::study::leakage_finding {point} {
    set ours [dict get $point ours]
    set extracted [dict get $point extracted]
    if {[lindex [::driftaudit::checks::leakage_compare $ours $extracted] 0] ne "fail"} {
        return {}
    }
    set corner [dict get $point corner]
    set ratio [leakage_times [leakage_ratio $extracted $ours]]
    return [list [dict create source "study $corner" cell [dict get $point cell] \
        pin [leakage_label [dict get $point state]] attribute leakage_power \
        found "[leakage_pw $extracted] pW on the kit's extracted layout, $ratio times ours" \
        implied "[leakage_pw $ours] pW written, from the kit's plain SPICE" \
        fix "budget $ratio times the written leakage of this state at $corner, because the plain SPICE lacks the layout's junction areas"]]
}

proc ::driftaudit::study::leakage_sentences {points failed} {
    variable leakage_hot
    variable leakage_contrast
    set lines {}
    if {[llength $failed] == 0} {
        lappend lines "The plain run gives our written figure within the leakage check's 5 % or 1 pW at every point."
    } else {
        set count [expr {[llength $failed] == 1 ? "one point" : "[llength $failed] points"}]
        lappend lines "The plain run misses our written figure by more than the leakage check's 5 % or 1 pW at $count, listed as failed."
    }
    set hot [lmap point $points {expr {[dict get $point corner] eq $leakage_hot ? $point : [continue]}}]
    set contrast [lmap point $points {expr {[dict get $point corner] eq $leakage_contrast ? $point : [continue]}}]
    set near {}
    foreach point $hot {
        foreach {key name} {extracted "the extracted layout" older "the older models"} {
            if {[leakage_near [dict get $point $key] [dict get $point kit]]} {
                lappend near "$name of [dict get $point cell] ([leakage_times [leakage_ratio [dict get $point $key] [dict get $point kit]]] times the kit's)"
            }
        }
    }
    set kitratio [leakage_range [lmap point $hot {leakage_ratio [dict get $point kit] [dict get $point ours]}]]
    if {[llength $near] == 0} {
        set extratio [leakage_range [lmap point $hot {leakage_ratio [dict get $point kit] [dict get $point extracted]}]]
        set oldratio [leakage_range [lmap point $hot {leakage_ratio [dict get $point kit] [dict get $point older]}]]
        lappend lines "" "At $leakage_hot neither the extracted layout nor the older models come near the shipped figure. The kit's leakage of these states is $kitratio times ours, $extratio times the extracted layout's and $oldratio times the older models'. The shipped hot leakage is therefore reproduced by no netlist and model on this machine, and it is not explained."
    } else {
        lappend lines "" "At $leakage_hot the kit's leakage of these states is $kitratio times ours. Within a factor of two of the shipped figure come [join $near {, }], and no other second opinion does."
    }
    set parts {}
    foreach {key name} {kit "the kit's figure" extracted "the extracted layout" older "the older models"} {
        lappend parts "$name [leakage_range [lmap point $contrast {leakage_ratio [dict get $point $key] [dict get $point ours]}]]"
    }
    lappend lines "" "At $leakage_contrast the same states give [join $parts {, }] times ours."
    lappend lines "" "Our written leakage is what the kit's device models give on its netlists, and the extracted layout's ratio scales it where the findings list one. A power budget at $leakage_hot takes the larger figure, which is the shipped one, as a bound that no run here explains."
    return $lines
}

# REPORT

proc ::driftaudit::study::run {options workers} {
    variable order
    set out [file join [dict get $options build] report]
    set paths [list [file join $out study.md] [file join $out study.csv]]
    file delete {*}$paths

    if {[catch {context $options $workers} context]} {
        puts stderr "study: $context"
        return 1
    }
    set lines {}
    set rows {}
    set findings {}
    set failed {}
    set errors {}
    foreach name $order {
        if {[catch {$name $context} result]} {
            lappend errors "$name: $result"
            continue
        }
        lappend lines "" {*}[dict get $result lines]
        lappend rows {*}[dict get $result rows]
        lappend findings {*}[dict get $result findings]
        lappend failed {*}[lmap message [dict get $result failed] {string cat "$name: " $message}]
    }
    if {[llength $errors]} {
        foreach message $errors {
            puts stderr "study: $message"
        }
        return 1
    }

    set header [header $context $options]
    ::driftaudit::report::write_text [lindex $paths 0] \
        [concat $header $lines [findings_lines $findings] [failures $failed]]
    write_csv [lindex $paths 1] $rows
    ::driftaudit::findings::merge [file join $out findings.csv] "study " $findings
    puts "study: [llength $rows] figures in [lindex $paths 1], [llength $findings] findings added to [file join $out findings.csv], report [lindex $paths 0]"
    foreach message $failed {
        puts "study: miss: $message"
    }
    return [expr {[llength $failed] ? 1 : 0}]
}

proc ::driftaudit::study::header {context options} {
    variable ::driftaudit::report::model_top
    set cells [lmap cell [dict get $context cells] {string map {sky130_fd_sc_hd__lpflow_ lpflow_} $cell}]
    set hot {}
    foreach corner [dict get $context corners] {
        if {[dict get [::driftaudit::corners::get $corner] temp] > $model_top} {
            lappend hot $corner
        }
    }
    set lines [list "# Study of the CI sample" ""]
    lappend lines "Generated by `bin/driftaudit study` from build/lib-all of every characterised corner (left-out parts included and marked), the kit's Liberty of the same corners (of the anchor for an own corner) and the drift run (`signoff run signoff/drift.toml --only reference,arcs`). Run: [run_name $options]." ""
    lappend lines "Corners: [join [dict get $context corners] {, }]. Cells: [join $cells {, }]. Netlists: the kit's plain SPICE (lsbuf_lh_isowell_4 with a_424_82# joined to VGND). Models: libs.tech/combined, the section of each corner's process."
    if {[llength $hot]} {
        lappend lines "" "[join $hot {, }] [expr {[llength $hot] > 1 ? "lie" : "lies"}] above $model_top C, the top of the device models, so every figure of [expr {[llength $hot] > 1 ? "those corners" : "that corner"}] below is a model extrapolation."
    }
    return $lines
}

# Run that made the report
proc ::driftaudit::study::run_name {options} {
    set commit "no git checkout"
    if {![catch {exec git -C [file dirname [file normalize [dict get $options build]]] rev-parse --short HEAD 2>/dev/null} found]} {
        set commit "commit $found"
        if {![catch {exec git -C [file dirname [file normalize [dict get $options build]]] status --porcelain --untracked-files=no} dirty]
            && $dirty ne ""} {
            append commit " with local changes"
        }
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return "make test at $commit on $date, -jobs [dict get $options jobs]"
}

# Findings table
proc ::driftaudit::study::findings_lines {findings} {
    set lines [list "" "## Findings" ""]
    if {[llength $findings] == 0} {
        lappend lines "No figure of the study asks a designer to act."
        return $lines
    }
    lappend lines "Each figure above that a designer must act on, as it stands in build/report/findings.csv." ""
    lappend lines "| corner | cell | arc or pin | figure | found | against | fix |" "|---|---|---|---|---|---|---|"
    foreach finding $findings {
        set corner [lindex [dict get $finding source] 1]
        set cells [list $corner [Short [dict get $finding cell]]]
        foreach key {pin attribute found implied fix} {
            lappend cells [string map {| \\|} [dict get $finding $key]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc ::driftaudit::study::failures {failed} {
    if {[llength $failed] == 0} {
        return {}
    }
    set lines [list "" "## Misses" ""]
    foreach message $failed {
        lappend lines "- $message"
    }
    return $lines
}

proc ::driftaudit::study::write_csv {path rows} {
    variable columns
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        foreach key [dict keys $row] {
            if {$key ni $columns} {
                return -code error "study figure with unknown column $key: $row"
            }
        }
        lappend lines [::csv::join [lmap column $columns {
            expr {[dict exists $row $column] ? [dict get $row $column] : ""}
        }]]
    }
    return [::driftaudit::report::write_text $path $lines]
}
