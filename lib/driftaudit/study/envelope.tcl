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

# Printed resolution in decimal places, the finest of every max_transition and
# default_max_transition in the file. The text is scanned rather than parsed, because the
# reader parses only the chosen cells and the resolution must not depend on the choice.
proc ::driftaudit::study::resolution {path} {
    if {[catch {open $path r} channel]} {
        return -code error "cannot read $path for its printed resolution: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set finest ""
    foreach index [lsearch -all -glob $lines *max_transition*] {
        set line [regsub -all {/\*.*?(\*/|$)} [lindex $lines $index] {}]
        set number [expr {$index + 1}]
        if {![regexp {^\s*([A-Za-z_]*max_transition)\M} $line -> name]} {
            if {[string match *max_transition* $line]} {
                return -code error "$path:$number: cannot read '[string trim $line]' as a max_transition attribute"
            }
            continue
        }
        if {$name ni {max_transition default_max_transition}} continue
        if {![regexp {^\s*[a-z_]+\s*:\s*([^;\s]*)\s*;\s*$} $line -> value]} {
            return -code error "$path:$number: cannot read '[string trim $line]' as a $name attribute"
        }
        if {[catch {Places $value} places]} {
            return -code error "$path:$number: $name is '$value', not a number"
        }
        if {$places ne "" && $places > 0 && ($finest eq "" || $places > $finest)} {
            set finest $places
        }
    }
    if {$finest eq ""} {
        return -code error "$path: no max_transition or default_max_transition has a nonzero digit after the decimal point, so the printed resolution cannot be told"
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
            set found [::driftaudit::table::reach [Table $library $cell $arc $kind] $slew $limit]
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
    set found_places [dict create]
    set cells [dict get $context cells]
    foreach corner [dict get $context corners] {
        foreach side {ours kit} {
            set path [dict get $context libraries $corner $side path]
            if {![dict exists $found_places $path]} {
                dict set found_places $path [resolution $path]
                dict lappend resolutions 1e-[dict get $found_places $path] $path
            }
        }
        set places [dict get $found_places [dict get $context libraries $corner ours path]]
        set kitplaces [dict get $found_places [dict get $context libraries $corner kit path]]
        foreach cell $cells {
            lassign [envelope_part $context $corner $cell $places $kitplaces] line found_rows found_findings
            lappend table $line
            lappend rows {*}$found_rows
            lappend findings {*}$found_findings
        }
    }

    set lines [list "## Envelope share" ""]
    lappend lines "A point counts when our rise_transition or fall_transition exceeds the output pin's max_transition (the library's default_max_transition where the pin has none) by more than the file's printed resolution, the finest decimal place of any max_transition or default_max_transition in the file, whichever cells it holds. The kit prints max_transition as its worst in-range table value cut to that resolution, so a plain comparison would count its own rounding. Points on the kit's index of the same table are counted apart from the points that refinement added. The kit's share is counted by the same code on its own tables, of the anchor for an own corner." ""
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
