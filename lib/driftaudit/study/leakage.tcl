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
    variable leakage_root [file normalize [file join [file dirname [info script]] .. .. ..]]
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
                ::driftaudit::report::write_text -nonewline $job.sp \
                    [list [::driftaudit::checks::op_deck $deckcontext $cell $state]]
                lappend jobs [dict create name $cell/$corner/$run deck $job.sp log $job.log folder $folder \
                    transients 0 dc_points 1]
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
    set exthot [leakage_range [lmap point $hot {leakage_ratio [dict get $point extracted] [dict get $point ours]}]]
    set extcontrast [leakage_range [lmap point $contrast {leakage_ratio [dict get $point extracted] [dict get $point ours]}]]
    set above [lmap corner [::driftaudit::corners::all] {expr {[Extrapolated $corner] ? $corner : [continue]}}]
    set junction "It leaves out the layout's junction leakage, which the plain SPICE does not carry: the extracted layout, which carries it, gives $exthot times ours in these states at $leakage_hot against $extcontrast at $leakage_contrast"
    if {[llength $above]} {
        append junction ", so at [join $above {, }] our written leakage is no figure for a power budget"
    }
    lappend lines "" "Our written leakage is what the kit's device models give on its netlists, and the extracted layout's ratio scales it where the findings list one. $junction. A power budget at $leakage_hot takes the larger figure, which is the shipped one, as a bound that no run here explains."
    return $lines
}
