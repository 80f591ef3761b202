package require csv

namespace eval ::driftaudit::study {
    namespace export run

    variable columns {figure corner cell arc edge slew_ns load_pf value unit kit note}
}

# CONTEXT
# What every section reads: the characterised corners, the described cells, the left-out
# rows, the drift run and each corner's two libraries, parsed once.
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

# A part that signoff/left_out keeps out of build/lib is still reported, marked.
proc ::driftaudit::study::left_out {context cell corner} {
    set rows [dict get $context leftout]
    return [expr {$corner in [::driftaudit::leftout::corners $rows]
        || $cell in [::driftaudit::leftout::cells $rows $corner]}]
}

proc ::driftaudit::study::section {lines rows findings {failed {}}} {
    return [dict create lines $lines rows $rows findings $findings failed $failed]
}

# ENVELOPE SHARE
# Our transition points above the output pin's max_transition by more than the file's
# printed resolution, on the kit's index points and, apart, on the refined ones, with the
# kit's own share from its tables of the same corner (of the anchor for an own corner).

proc ::driftaudit::study::Short {cell} {
    return [string map {sky130_fd_sc_hd__lpflow_ {}} $cell]
}

# A liberty::table error names its line; this puts the file in front of it.
proc ::driftaudit::study::Where {path message} {
    if {[regsub {^line ([0-9]+): } $message "$path:\\1: " message]} {
        return $message
    }
    return "$path: $message"
}

# Place of the last nonzero digit after the decimal point, 6 for 1.505322 and for
# 1505322e-6, or "" for a zero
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

# Printed resolution of a library, as the count of decimal places: the finest place that
# carries a nonzero digit in default_max_transition or any max_transition of CELLS.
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

# Transition limit of an output: its max_transition, else the library's default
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

# Timing groups of a cell's outputs, each a dict of output (the pin group), pin, related,
# ordinal and group. The ordinal counts the pin's groups with the same related pin, which
# pairs our groups with the kit's.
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

# The kit's table of the same cell, pin, arc and kind, whose index gives the shipped points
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

# Points of TABLE above THRESHOLD, as {over total refined_over refined_total}. A point is
# a shipped one where its slew and load are both points of the index of SHIPPED, and every
# shipped point must be in the table.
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

# Envelope counts of one cell per output pin, each {over total refined_over refined_total}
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

# Load at which TABLE read at input slew SLEW reaches LIMIT through the same bilinear
# interpolation, on the slope of the nearest interval outside the index, or "" where it
# never does. A table already above the limit at its first load gives the load where the
# first interval meets it, at least 0.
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

# A finding for an output with our points above the envelope: the load at which its worst
# transition reaches max_transition at the largest legal input slew, against the shipped
# and the written max_capacitance.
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

    lassign $counts over total
    set found [format "%d of %d shipped transition points above max_transition %s ns" $over $total [Number $limit]]
    if {$load eq ""} {
        append found [format "; at input slew %s ns the worst transition stays below it at every load" [Number $slew]]
        set fix [format "keep the input slew of every arc of %s at or below default_max_transition %s ns, because the points above max_transition lie at larger input slews" $pin [Number $slew]]
    } else {
        append found [format "; the worst transition reaches it at %.4f pF with input slew %s ns" $load [Number $slew]]
        if {$load < $written * (1.0 - 1e-6)} {
            set fix [format "hold the load on %s to %.4f pF wherever its input slew can reach %s ns, below the written max_capacitance %.4f pF" $pin $load [Number $slew] $written]
        } elseif {$written < $shipped} {
            set fix [format "constrain the load on %s to the written max_capacitance %.4f pF, not the shipped %.4f pF, because the points above max_transition lie at larger loads or input slews" $pin $written $shipped]
        } else {
            set fix [format "keep the load on %s at or below max_capacitance %.4f pF and its input slew at or below %s ns, because the points above max_transition lie beyond them" $pin $written [Number $slew]]
        }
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

# One cell at one corner: its line of the section's table, its study rows and findings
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

# DRIFT BY ARC CLASS

# LEAKAGE AT THE HOT END

# REPORT
proc ::driftaudit::study::run {options workers} {
    set context [context $options $workers]
    set out [dict get $context out]
    error "study: not built"
}
