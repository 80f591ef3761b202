package require fileutil

namespace eval ::driftaudit::bare {
    namespace export sources parse deck write
}

# SOURCE DECKS
# Decks of CELL in the job list of the last characterise at CORNER, in the order they ran.
# A deck is taken from BUILD/CORNER/decks by its file name, so that a copied build still
# reads its own decks.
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
        if {![string match $corner/$cell-* [dict get $line job]]} continue
        set command [dict get $line command]
        if {[llength $command] != 3 || [lrange $command 0 1] ne {ngspice -b}} {
            return -code error "$path:$number: command '$command' is not ngspice -b DECK"
        }
        set deck [file join $folder decks [file tail [lindex $command 2]]]
        if {![file readable $deck]} {
            return -code error "$path:$number: deck $deck is missing"
        }
        set source [dict create job [dict get $line job] deck $deck]
        foreach key {transients dc_points} {
            if {[dict exists $line $key]} {
                dict set source $key [dict get $line $key]
            }
        }
        lappend sources $source
    }
    if {[llength $sources] == 0} {
        return -code error "$path lists no deck of $cell, so the last characterise at $corner did not run it"
    }
    return $sources
}

# DECK READING
# The parts of an arc, pin or leakage deck as the templates write them. Any other line
# fails, because the bare deck must run what the source ran and nothing else.
proc ::driftaudit::bare::parse {path} {
    if {![file readable $path]} {
        return -code error "no deck $path"
    }
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set title [lindex $lines 0]
    if {![regexp {^\* driftaudit (arc|input pin|leakage) (\S+) .*at (\S+)$} $title -> kind cell corner]} {
        return -code error "$path: title '$title' is not that of an arc, pin or leakage deck"
    }
    set kind [lindex $kind end]
    set deck [dict create path $path kind $kind cell $cell corner $corner]

    # Loop count
    set loop [lsearch -regexp $lines {^while point < }]
    if {$loop < 0 || ![regexp {^while point < (\d+)$} [lindex $lines $loop] -> count] || $count < 1} {
        return -code error "$path: no point loop with a count"
    }
    set close [lsearch -exact -start $loop $lines end]
    if {$close < 0} {
        return -code error "$path: the point loop has no end"
    }
    if {[lrange $lines $close+1 end] ne {{echo DA done} quit .endc .end}} {
        return -code error "$path: the deck does not close with echo DA done, quit, .endc and .end"
    }
    set analysis [expr {$kind eq "leakage" ? {^  op$} : {^  tran }}]
    set body [lrange $lines $loop+1 $close-1]
    if {[llength [lsearch -all -regexp $body $analysis]] != 1} {
        return -code error "$path: the point loop does not run exactly one [expr {$kind eq "leakage" ? "op" : "tran"}]"
    }
    if {$kind eq "leakage"} {
        return [dict merge $deck [dict create transients 0 dc_points $count]]
    }
    dict set deck transients $count
    dict set deck dc_points 0

    # Models and netlist
    set include [lsearch -regexp $lines {^\.include ".*"$}]
    if {$include < 2} {
        return -code error "$path: no model lines before the netlist include"
    }
    set models [lrange $lines 1 $include-1]
    foreach line $models {
        if {![regexp {^\.(param|include|lib) } $line]} {
            return -code error "$path: '$line' is not a model line"
        }
    }
    dict set deck models $models
    dict set deck netlist [lindex $lines $include]
    foreach {key pattern} {temp {^\.temp \S+$} option {^\.option }} offset {1 2} {
        set line [lindex $lines $include+$offset]
        if {![regexp $pattern $line]} {
            return -code error "$path: '$line' where the .$key line belongs"
        }
        dict set deck $key $line
    }

    # Circuit
    set marks {}
    foreach mark {{* SUPPLIES} {* STIMULUS} {* SUPPLY CHARGE} .control {* POINTS} {let point = 0}} {
        set index [lsearch -exact $lines $mark]
        if {$index < 0} {
            return -code error "$path: no line '$mark'"
        }
        lappend marks $index
    }
    lassign $marks supplies stimulus charge control points start
    if {$start != $loop - 1 || !($supplies < $stimulus && $stimulus < $charge && $charge < $control && $control < $points)} {
        return -code error "$path: the sections are out of order"
    }
    dict set deck supplies [Lines [lrange $lines $supplies+1 $stimulus-1]]
    dict set deck sides {}
    foreach line [Lines [lrange $lines $stimulus+1 $charge-1]] {
        if {[regexp {^vin (\S+) 0 pwl\(0 0 1 0\)$} $line -> node]} {
            dict set deck driven $node
        } elseif {[regexp {^vside_(\S+) (\S+) 0 0$} $line -> name node] && $name eq $node} {
            dict lappend deck sides $node
        } elseif {[regexp {^cload \S+ 0 1f$} $line]} {
            dict set deck load $line
        } elseif {[regexp {^xdut .* \S+$} $line]} {
            dict set deck instance $line
        } else {
            return -code error "$path: unexpected stimulus line '$line'"
        }
    }
    foreach key {driven load instance} {
        if {![dict exists $deck $key]} {
            return -code error "$path: the stimulus has no $key line"
        }
    }
    set integrators {}
    dict set deck input_charge 0
    foreach line [Lines [lrange $lines $charge+1 $control-1]] {
        if {[regexp {^[fc]qin nqin } $line]} {
            dict set deck input_charge 1
        } elseif {[regexp {^[fc]q\S+ nq\S+ 0 } $line]} {
            lappend integrators $line
        } elseif {![string match .ic* $line]} {
            return -code error "$path: unexpected supply charge line '$line'"
        }
    }
    dict set deck integrators $integrators

    # Point vectors
    set vectors [Lines [lrange $lines $points+1 $start-1]]
    foreach line $vectors {
        if {![regexp {^compose \w+ values( \S+)+$} $line]} {
            return -code error "$path: '$line' is not a point vector"
        }
    }
    set tstop [lsearch -inline -regexp $vectors {^compose tstop values }]
    set stops [lrange $tstop 3 end]
    if {$count == 1 && [llength $stops] == 2 && [lindex $stops 0] == [lindex $stops 1]} {
        set stops [lrange $stops 0 0]
    }
    if {[llength $stops] != $count} {
        return -code error "$path: [llength $stops] tstop values for $count points"
    }
    dict set deck tstops $stops
    dict set deck vectors $vectors
    dict set deck loop [lrange $lines $loop-1 $close]
    return $deck
}

proc ::driftaudit::bare::Lines {lines} {
    return [lmap line $lines {expr {[string trim $line] eq "" ? [continue] : $line}}]
}

# BARE DECK
# One circuit with a source on every input pin, and the point loop of each source deck
# with its alters moved onto those sources. The sides become flat ramps, because a source
# that one deck ramps must hold a level in the next.
proc ::driftaudit::bare::deck {cell corner decks} {
    set first [lindex $decks 0]
    set inputs {}
    set charged {}
    foreach deck $decks {
        foreach key {cell corner models netlist temp option supplies load instance integrators} {
            if {[dict get $deck $key] ne [dict get $first $key]} {
                return -code error "[dict get $deck path] differs from [dict get $first path] in its $key"
            }
        }
        lappend inputs [dict get $deck driven] {*}[dict get $deck sides]
        if {[dict get $deck input_charge]} {
            lappend charged [dict get $deck driven]
        }
    }
    if {[dict get $first cell] ne $cell || [dict get $first corner] ne $corner} {
        return -code error "[dict get $first path] is a deck of [dict get $first cell] at [dict get $first corner]"
    }
    set inputs [lsort -unique $inputs]
    set charged [lsort -unique $charged]

    set count 0
    foreach deck $decks {
        incr count [dict get $deck transients]
    }
    set lines [list "* driftaudit bare $cell at $corner, $count transients from [llength $decks] decks"]
    lappend lines {*}[dict get $first models] [dict get $first netlist] [dict get $first temp] [dict get $first option]
    lappend lines "" "* SUPPLIES" {*}[dict get $first supplies]
    lappend lines "" "* STIMULUS"
    foreach node $inputs {
        lappend lines "vin_$node $node 0 pwl(0 0 1 0)"
    }
    lappend lines [dict get $first load] "" [dict get $first instance]

    lappend lines "" "* SUPPLY CHARGE" {*}[dict get $first integrators]
    foreach node $charged {
        lappend lines "fqin_$node nqin_$node 0 vin_$node 1" "cqin_$node nqin_$node 0 1p"
    }
    set initial {}
    foreach line [lrange $lines [lsearch -exact $lines "* SUPPLY CHARGE"]+1 end] {
        if {[regexp {^c\S+ (\S+) 0 } $line -> node]} {
            lappend initial "v($node)=0"
        }
    }
    if {[llength $initial] > 0} {
        lappend lines ".ic [join $initial]"
    }
    lappend lines "" .control "set num_threads=1"

    foreach deck $decks {
        set driven [dict get $deck driven]
        set sides [dict get $deck sides]
        foreach node $inputs {
            if {$node ne $driven && $node ni $sides} {
                return -code error "[dict get $deck path] leaves input $node undriven"
            }
        }
        lappend lines "" "* [file rootname [file tail [dict get $deck path]]]" \
            "echo DA deck [file rootname [file tail [dict get $deck path]]]" {*}[dict get $deck vectors]
        foreach line [dict get $deck loop] {
            if {[regexp {^(\s*)alter vside_(\S+) = (\S+)$} $line -> indent node level]} {
                set line "${indent}alter @vin_$node\[pwl\] = \[ 0 $level 1 $level \]"
            }
            set line [string map [list "alter @vin\[pwl\]" "alter @vin_$driven\[pwl\]"] $line]
            lappend lines [regsub -all {\mnqin\M} $line nqin_$driven]
        }
    }
    lappend lines "echo DA done" quit .endc .end
    return [join $lines \n]
}

# Writes BUILD/bare/CELL-CORNER.sp and returns its path with the counts of what it holds
# and of what it leaves out
proc ::driftaudit::bare::write {build corner cell} {
    set decks {}
    set left [dict create decks 0 dc_points 0]
    foreach source [sources $build $corner $cell] {
        set deck [parse [dict get $source deck]]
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
    ::driftaudit::report::write_text -nonewline $path [list [deck $cell $corner $decks]]
    set transients 0
    foreach deck $decks {
        incr transients [dict get $deck transients]
    }
    return [dict create path $path transients $transients decks [llength $decks] \
        left_decks [dict get $left decks] left_dc_points [dict get $left dc_points]]
}
