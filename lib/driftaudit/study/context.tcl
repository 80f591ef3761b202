package require csv

namespace eval ::driftaudit::study {
    namespace export run

    variable columns {figure corner cell arc edge slew_ns load_pf value unit kit note}
    variable order {classes leakage envelope worst crossing powerdown}
}

proc ::driftaudit::study::context {options workers} {
    set build [dict get $options build]
    set context [dict create \
        build $build \
        corners [dict get $options corners] \
        cells [dict get $options cells] \
        leftout [::driftaudit::leftout::read [dict get $options leftout]] \
        drift_config [drift_config $options] \
        out [file join $build report] \
        workers $workers]
    set run [::driftaudit::report::drift_run $build [drift_config $options]]
    dict set context drift [dict get $run report]
    dict set context models [dict get $run models]
    dict set context records [inputs $context]
    set libraries [dict create]
    foreach corner [dict get $options corners] {
        set ours [file join $build lib-all $corner [::driftaudit::report::libname $corner]]
        dict set libraries $corner ours [::driftaudit::liberty::read $ours [dict get $options cells]]
        dict set libraries $corner kit [::driftaudit::liberty::read \
            [::driftaudit::corners::libfile $corner] [dict get $options cells]]
    }
    dict set context libraries $libraries
    return $context
}

# The drift run's configuration, from the options' drift or the context's drift_config
proc ::driftaudit::study::drift_config {options} {
    if {[dict exists $options drift]} {
        return [dict get $options drift]
    }
    return signoff/drift.toml
}

proc ::driftaudit::study::config_of {context} {
    if {[dict exists $context drift_config]} {
        return [dict get $context drift_config]
    }
    return signoff/drift.toml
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

proc ::driftaudit::study::Capacitance {library cell pin} {
    set value [::driftaudit::liberty::attr $pin max_capacitance ""]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "[dict get $library path]:[dict get $pin line]: max_capacitance of $cell pin [lindex [dict get $pin args] 0] is '$value', not a positive number"
    }
    return $value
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

# INPUTS
# The files that the sections read are held to the sample report's rule, each no older than
# the newest measured.tcl of the corners read. The drift run must also be no older than
# the libraries, because a write after it replaces the libraries it judged. Returns the
# run record of each corner.
proc ::driftaudit::study::inputs {context} {
    set build [dict get $context build]
    set corners [dict get $context corners]
    set sources {}
    foreach corner $corners {
        set path [file join $build $corner measured.tcl]
        if {![file readable $path]} {
            return -code error "no measurements $path of corner $corner, so the age of the files the study reads cannot be told; run bin/driftaudit characterise first"
        }
        lappend sources $path
    }

    # Libraries
    set libraries {}
    set anchors {}
    foreach corner $corners {
        set path [file join $build lib-all $corner [::driftaudit::report::libname $corner]]
        if {![file readable $path]} {
            return -code error "no written library $path for corner $corner; run bin/driftaudit characterise first"
        }
        ::driftaudit::report::fresh $path "library write (bin/driftaudit write)" $sources
        lappend libraries $path
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        if {$anchor ni $anchors} {
            lappend anchors $anchor
        }
    }

    # Drift run
    set files [lmap anchor $anchors {file join [dict get $context models] reference.$anchor.csv}]
    if {[llength [::driftaudit::report::shipped_corners $corners]] > 0} {
        set files [linsert $files 0 [dict get $context drift]]
    }
    foreach path $files {
        ::driftaudit::report::fresh $path "drift run" [concat $sources $libraries]
    }

    set records [dict create]
    foreach corner $corners {
        dict set records $corner [::driftaudit::writer::read_record [file join $build lib-all $corner run.tcl]]
    }
    return $records
}

# RUN
# The command is rebuilt from the options, naming those that differ from bin/driftaudit's
# defaults. DRIFTAUDIT_CALLER names the script that ran it, which tests/run sets.
proc ::driftaudit::study::command_line {options} {
    set words [list bin/driftaudit study]
    set defaults [list corners [::driftaudit::corners::ci] cells [::driftaudit::cells::names] \
        build build leftout signoff/left_out drift signoff/drift.toml]
    dict set options drift [drift_config $options]
    foreach {key default} $defaults {
        if {[dict get $options $key] ne $default} {
            lappend words -$key [corner_words $key [dict get $options $key]]
        }
    }
    lappend words -jobs [dict get $options jobs]
    return $words
}

# The corners of the full run are named by their set
proc ::driftaudit::study::corner_words {key value} {
    if {$key eq "corners" && [::driftaudit::corners::set_name $value] eq "full"} {
        return full
    }
    return $value
}

proc ::driftaudit::study::run_line {options} {
    set text "Run: `[::driftaudit::writer::one_line [command_line $options]]`"
    if {[info exists ::env(DRIFTAUDIT_CALLER)] && $::env(DRIFTAUDIT_CALLER) ne ""} {
        append text ", a stage of $::env(DRIFTAUDIT_CALLER),"
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return "$text [::driftaudit::writer::at_commit [::driftaudit::writer::checkout $::driftaudit::writer::root]] on $date."
}
