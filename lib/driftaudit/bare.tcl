package require fileutil

namespace eval ::driftaudit::bare {
    namespace export sources write
}

# SOURCE DECKS
# Decks of CELL in the job list of the last characterise at CORNER, in the order they ran.
# A merged job lists the table decks it was made from as its parts, and those are the
# sources. A deck is taken from BUILD/CORNER/decks by its file name, so that a copied build
# still reads its own decks.
proc ::driftaudit::bare::sources {build corner cell} {
    set folder [file join $build $corner]
    set path [file join $folder jobs.tcl]
    if {![file readable $path]} {
        return -code error "no job list $path; characterise $cell at $corner first"
    }
    set sources {}
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {dict size $line}] || [lindex $line 0] ne "job"
            || ![dict exists $line job] || ![dict exists $line command]} {
            return -code error "$path:$number is not a job line"
        }
        set command [dict get $line command]
        if {[llength $command] != 3 || [lrange $command 0 1] ne {ngspice -b}} {
            return -code error "$path:$number: command '$command' is not ngspice -b DECK"
        }
        set entries [list [dict replace $line deck [lindex $command 2]]]
        if {[dict exists $line parts]} {
            set entries [dict get $line parts]
        }
        foreach entry $entries {
            if {[catch {dict size $entry}] || ![dict exists $entry job] || ![dict exists $entry deck]} {
                return -code error "$path:$number: part '$entry' names no job and deck"
            }
            if {![string match $corner/$cell-* [dict get $entry job]]} continue
            set deck [file join $folder decks [file tail [dict get $entry deck]]]
            if {![file readable $deck]} {
                return -code error "$path:$number: deck $deck is missing"
            }
            set source [dict create job [dict get $entry job] deck $deck]
            foreach key {transients dc_points} {
                if {[dict exists $entry $key]} {
                    dict set source $key [dict get $entry $key]
                }
            }
            lappend sources $source
        }
    }
    if {[llength $sources] == 0} {
        return -code error "$path lists no deck of $cell, so the last characterise at $corner did not run it"
    }
    return $sources
}

# Writes BUILD/bare/CELL-CORNER.sp and returns its path with the counts of what it holds
# and of what it leaves out
proc ::driftaudit::bare::write {build corner cell} {
    set decks {}
    set left [dict create decks 0 dc_points 0]
    foreach source [sources $build $corner $cell] {
        set deck [::driftaudit::decks::parse [dict get $source deck]]
        foreach key {transients dc_points} {
            if {[dict exists $source $key] && [dict get $source $key] != [dict get $deck $key]} {
                return -code error "[dict get $source deck] runs [dict get $deck $key] $key, and the job list says [dict get $source $key]"
            }
        }
        if {[dict get $deck kind] eq "leakage"} {
            dict incr left decks
            dict incr left dc_points [dict get $deck dc_points]
            continue
        }
        lappend decks $deck
    }
    if {[llength $decks] == 0} {
        return -code error "the last characterise of $cell at $corner ran no transient deck"
    }
    set path [file join $build bare $cell-$corner.sp]
    ::driftaudit::runner::startup [file dirname $path]
    ::driftaudit::report::write_text -nonewline $path [list [::driftaudit::decks::merged bare $cell $corner $decks]]
    set transients 0
    foreach deck $decks {
        incr transients [dict get $deck transients]
    }
    return [dict create path $path transients $transients decks [llength $decks] \
        left_decks [dict get $left decks] left_dc_points [dict get $left dc_points]]
}
