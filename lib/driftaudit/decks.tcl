namespace eval ::driftaudit::decks {
    namespace export template fill arc ramp

    variable folder [file normalize [file join [file dirname [info script]] .. .. decks]]

    # The ramp starts after this lead, so that the DC point at zero is the settled start.
    variable lead 20e-12

    # Shortest transient window, in ns, whatever the shipped tables say.
    variable floor 0.2
}

proc ::driftaudit::decks::template {name} {
    variable folder
    set path [file join $folder $name.sp]
    if {![file readable $path]} {
        return -code error "no deck template $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::driftaudit::decks::fill {text mapping} {
    set filled [string map $mapping $text]
    if {[regexp {@[A-Z_]+@} $filled left]} {
        return -code error "deck placeholder $left has no value"
    }
    return $filled
}

proc ::driftaudit::decks::number {value} {
    return [format %.6g $value]
}

# Full ramp time of a Liberty slew (thresholds and derate)
proc ::driftaudit::decks::ramp {slew lower upper derate} {
    if {$upper <= $lower} {
        return -code error "slew thresholds $lower and $upper are not increasing"
    }
    if {$derate <= 0} {
        return -code error "slew derate $derate is not positive"
    }
    return [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
}

# ngspice takes a vector of one value for a scalar and refuses to index it, so a
# one-point deck repeats its value; the loop runs over the point count, not the length.
proc ::driftaudit::decks::vector {name values} {
    if {[llength $values] == 0} {
        return -code error "vector $name is empty"
    }
    if {[llength $values] == 1} {
        lappend values [lindex $values 0]
    }
    return "compose $name values [lmap value $values {number $value}]"
}

# Supply sources, named v<port>
proc ::driftaudit::decks::supply_lines {supplies} {
    set lines {}
    foreach {port volts} $supplies {
        lappend lines "v[string tolower $port] [string tolower $port] 0 [number $volts]"
    }
    return [join $lines \n]
}

# Charge of every supply that is not at 0 V, keys q<port>: each source current drives a
# 1 pF capacitor, so the solver integrates it on its own steps. A sum over the saved
# points reads low across a fast edge (2.7 % on a 2 ps switch). The charge keeps the sign
# of the source current, negative while the supply delivers.
proc ::driftaudit::decks::charges {supplies {extra {}}} {
    set elements {}
    set measures {}
    set echoes {}
    set sources {}
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        lappend sources q[string tolower $port] v[string tolower $port]
    }
    lappend sources {*}$extra
    foreach {name source} $sources {
        lappend elements "f$name n$name 0 $source 1" "c$name n$name 0 1p"
        lappend measures "  let $name = -1e-12 * v(n$name)\[length(v(n$name)) - 1\]"
        lappend echoes "$name=\$&$name"
    }
    set initial [lmap {name source} $sources {string cat "v(n$name)=0"}]
    lappend elements ".ic [join $initial { }]"
    return [list [join $elements \n] [join $measures \n] [join $echoes " "]]
}

# STIMULUS
proc ::driftaudit::decks::stimulus {header points} {
    set sides [lsort [dict keys [dict get [lindex $points 0] side]]]
    set side_lines {}
    set side_alters {}
    foreach side $sides {
        set node [string tolower $side]
        lappend side_lines "vside_$node $node 0 0"
        lappend side_alters "  let level = side_$node\[point\]" "  alter vside_$node = \$&level"
    }

    set ramps {}
    set loads {}
    set stops {}
    set froms {}
    set tos {}
    set thresholds {}
    set side_values [dict create]
    foreach point $points {
        set input [dict get $point input]
        set swing [dict get $point swing]
        set lower [dict get $header slew_lower_threshold_pct_$input]
        set upper [dict get $header slew_upper_threshold_pct_$input]
        set derate [dict get $header slew_derate_from_library]
        lappend ramps [expr {[ramp [dict get $point slew] $lower $upper $derate] * 1e-9}]
        lappend loads [expr {[dict get $point load] * 1e-12}]
        lappend stops [expr {[dict get $point tstop] * 1e-9}]
        if {$input eq "rise"} {
            lappend froms 0
            lappend tos $swing
        } else {
            lappend froms $swing
            lappend tos 0
        }
        lappend thresholds [expr {$swing * [dict get $header input_threshold_pct_$input] / 100.0}]
        if {[lsort [dict keys [dict get $point side]]] ne $sides} {
            return -code error "points of one deck set different side pins"
        }
        foreach side $sides {
            dict lappend side_values $side [dict get $point side $side]
        }
    }

    set vectors [list [vector ramp $ramps] [vector load $loads] [vector tstop $stops] \
        [vector vfrom $froms] [vector vto $tos] [vector vthreshold $thresholds]]
    foreach side $sides {
        lappend vectors [vector side_[string tolower $side] [dict get $side_values $side]]
    }
    return [list @SIDES@ [join $side_lines \n] @SIDE_ALTERS@ [join $side_alters \n] \
        @VECTORS@ [join $vectors \n] @COUNT@ [llength $points]]
}

proc ::driftaudit::decks::common {job {extra {}}} {
    variable lead
    lassign [charges [dict get $job supplies] $extra] elements measures echoes
    return [list \
        @CELL@ [dict get $job cell] \
        @CORNER@ [dict get $job corner name] \
        @MODELS@ [dict get $job models] \
        @NETLIST@ [dict get $job netlist] \
        @TEMP@ [dict get $job corner temp] \
        @SUPPLIES@ [supply_lines [dict get $job supplies]] \
        @PORT_NODES@ [string tolower [dict get $job ports]] \
        @LEAD@ $lead \
        @INTEGRATORS@ $elements \
        @CHARGE_MEASURES@ $measures \
        @CHARGE_ECHO@ $echoes]
}

# ARC DECK
proc ::driftaudit::decks::arc {job} {
    set header [dict get $job header]
    set edge [dict get $job edge]
    set output_level [dict get $job output_level]
    if {$edge ni {rise fall}} {
        return -code error "output edge '$edge' is neither rise nor fall"
    }
    if {[llength [dict get $job points]] == 0} {
        return -code error "an arc deck needs at least one point"
    }

    set out_threshold [expr {$output_level * [dict get $header output_threshold_pct_$edge] / 100.0}]
    set low [expr {$output_level * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set high [expr {$output_level * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        set first $low
        set second $high
    } else {
        set first $high
        set second $low
    }

    set mapping [concat [common $job] [stimulus $header [dict get $job points]] [list \
        @PIN@ [dict get $job pin] \
        @OUTPUT@ [dict get $job output] \
        @EDGE@ $edge \
        @PIN_NODE@ [string tolower [dict get $job pin]] \
        @OUTPUT_NODE@ [string tolower [dict get $job output]] \
        @OUT_THRESHOLD@ [number $out_threshold] \
        @OUT_EDGE@ $edge \
        @OUT_SLEW_FIRST@ [number $first] \
        @OUT_SLEW_SECOND@ [number $second] \
    ]]
    return [fill [template arc] $mapping]
}

# PIN DECK
proc ::driftaudit::decks::pin {job} {
    if {[llength [dict get $job points]] == 0} {
        return -code error "a pin deck needs at least one point"
    }
    set mapping [concat [common $job {qin vin}] [stimulus [dict get $job header] [dict get $job points]] [list \
        @PIN@ [dict get $job pin] \
        @PIN_NODE@ [string tolower [dict get $job pin]] \
        @OUTPUT_NODE@ [string tolower [dict get $job output]] \
    ]]
    return [fill [template pin] $mapping]
}

# LEAKAGE DECK
proc ::driftaudit::decks::leakage {job} {
    set states [dict get $job states]
    if {[llength $states] == 0} {
        return -code error "a leakage deck needs at least one state"
    }
    set pins [lsort [dict keys [lindex $states 0]]]
    set inputs {}
    set alters {}
    set vectors {}
    foreach pin $pins {
        set node [string tolower $pin]
        lappend inputs "vin_$node $node 0 0"
        lappend alters "  let level = in_$node\[point\]" "  alter vin_$node = \$&level"
        set values {}
        foreach state $states {
            if {[lsort [dict keys $state]] ne $pins} {
                return -code error "states of one deck set different pins"
            }
            lappend values [dict get $state $pin]
        }
        lappend vectors [vector in_$node $values]
    }
    set currents {}
    set echoes {}
    foreach {port volts} [dict get $job supplies] {
        set name i[string tolower $port]
        lappend currents "  let $name = i(v[string tolower $port])"
        lappend echoes "$name=\$&$name"
    }
    set mapping [concat [common $job] [list \
        @INPUTS@ [join $inputs \n] \
        @INPUT_ALTERS@ [join $alters \n] \
        @VECTORS@ [join $vectors \n] \
        @COUNT@ [llength $states] \
        @CURRENTS@ [join $currents \n] \
        @CURRENT_ECHO@ [join $echoes " "] \
        @OUTPUT_NODE@ [string tolower [dict get $job output]] \
    ]]
    return [fill [template leakage] $mapping]
}

# DECK JOBS
# The window is twice the shipped delay and slew past the ramp, so that a point whose
# shipped figures are far off is caught by the settle check and rerun.
proc ::driftaudit::decks::tstop {task header lead slew load} {
    variable floor
    set ramp [::driftaudit::decks::ramp $slew \
        [dict get $header slew_lower_threshold_pct_rise] \
        [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate_from_library]]
    set delay [::driftaudit::table::lookup [dict get $task shipped delay] $slew $load]
    set transition [::driftaudit::table::lookup [dict get $task shipped slew] $slew $load]
    set window [expr {$lead + $ramp + 2.0 * (abs($delay) + abs($transition))}]
    return [expr {max($window, $floor)}]
}

proc ::driftaudit::decks::job {context task} {
    switch -- [::driftaudit::plan::kind $task] {
        pin { return [pin_job $context $task] }
        leakage { return [leakage_job $context $task] }
    }
    set header [dict get $context header]
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set edge [dict get $task edge]

    set supplies [::driftaudit::plan::supplies $cell $corner]

    set points {}
    foreach key [dict get $task pending] {
        lassign [split $key |] state slew load
        set record_state [lindex [dict get $task states] $state]
        set input [::driftaudit::plan::input_edge $record_state $edge]
        set side [::driftaudit::plan::side_levels $cell $corner [dict get $record_state side]]
        if {![dict exists $task stops $key]} {
            dict set task stops $key [tstop $task $header [dict get $context lead] $slew $load]
        }
        lappend points [dict create slew $slew load $load tstop [dict get $task stops $key] \
            side $side input $input swing [dict get $task swing]]
    }

    set text [::driftaudit::decks::arc [dict create cell $cell corner $corner header $header \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies $supplies pin [dict get $task pin] \
        output [dict get $task output] edge $edge output_level [dict get $task output_level] points $points]]
    return [list [save $context $task $text [llength $points] 0] $task]
}

proc ::driftaudit::decks::save {context task text transients dc_points} {
    set pass [dict get $task pass]
    set folder [dict get $context folder]
    set deck [file join $folder decks [dict get $task name].$pass.sp]
    set log [file join $folder logs [dict get $task name].$pass.log]
    ::driftaudit::report::write_text -nonewline $deck [list $text]
    return [dict create name [dict get $context name]/[dict get $task name].$pass deck $deck log $log folder $folder \
        transients $transients dc_points $dc_points]
}

# The window of an input-pin point is the longest of its arcs at that slew and load
proc ::driftaudit::decks::pin_job {context task} {
    set header [dict get $context header]
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set points {}
    foreach key [dict get $task pending] {
        lassign [split $key |] state code slew
        set record_state [lindex [dict get $task states] $state]
        set input [expr {$code ? "rise" : "fall"}]
        set side [::driftaudit::plan::side_levels $cell $corner [dict get $record_state side]]
        if {![dict exists $task stops $key]} {
            set stop 0.0
            foreach arc [dict get $task arcs] {
                set stop [expr {max($stop, [tstop $arc $header [dict get $context lead] $slew [dict get $task load]])}]
            }
            dict set task stops $key $stop
        }
        lappend points [dict create slew $slew load [dict get $task load] \
            tstop [dict get $task stops $key] side $side input $input swing [dict get $task swing]]
    }
    set text [::driftaudit::decks::pin [dict create cell $cell corner $corner header $header \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies [::driftaudit::plan::supplies $cell $corner] pin [dict get $task pin] \
        output [dict get $task output] points $points]]
    return [list [save $context $task $text [llength $points] 0] $task]
}

proc ::driftaudit::decks::leakage_job {context task} {
    set corner [dict get $context corner]
    set cell [dict get $task cell]
    set record [::driftaudit::cells::get $cell]
    set states {}
    foreach key [dict get $task pending] {
        lappend states [::driftaudit::plan::side_levels $cell $corner [lindex [dict get $task states] $key]]
    }
    set text [::driftaudit::decks::leakage [dict create cell $cell corner $corner \
        netlist [dict get $context netlists $cell] models [dict get $context models] \
        ports [dict get $record ports] supplies [::driftaudit::plan::supplies $cell $corner] \
        output [dict get $task output] states $states]]
    return [list [save $context $task $text 0 [llength $states]] $task]
}

# Job list of a corner
# The list gains the jobs of each pass before they run. It is written whole again every
# pass rather than appended to, so that a run stopped half way leaves the list of the
# passes before it whole.
proc ::driftaudit::decks::save_jobs {context jobs pass} {
    set path [file join [dict get $context folder] jobs.tcl]
    set lines {}
    if {[file exists $path]} {
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    foreach job $jobs {
        set line [list job [dict get $job name] pass $pass folder [dict get $job folder] \
            command [list ngspice -b [dict get $job deck]] log [dict get $job log] \
            transients [dict get $job transients] dc_points [dict get $job dc_points]]
        if {[dict exists $job parts]} {
            lappend line parts [lmap part [dict get $job parts] {
                dict create job [dict get $part name] deck [dict get $part deck] log [dict get $part log] \
                    transients [dict get $part transients] dc_points [dict get $part dc_points]
            }]
        }
        lappend lines $line
    }
    ::driftaudit::report::write_text $path $lines
}

# DECK READING
# The parts of an arc, pin or leakage deck as the templates write them. Any other line
# fails, because a merged deck must run what its source decks hold and nothing else.
proc ::driftaudit::decks::parse {path} {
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

proc ::driftaudit::decks::Lines {lines} {
    return [lmap line $lines {expr {[string trim $line] eq "" ? [continue] : $line}}]
}

# MERGED DECK
# One circuit with a source on every input pin, and the point loop of each source deck
# with its alters moved onto those sources. The sides become flat ramps, because a source
# that one deck ramps must hold a level in the next. Each block opens with DA deck NAME
# and closes with its own DA done, so that the log can be cut back into one log per deck.
# An input charge integrator is switched off (gain 0) in every block that does not record
# it. Left on, its capacitor joins the time step control and moves the charges of an arc
# deck by up to 0.13 % against the same deck run alone.
proc ::driftaudit::decks::merged {title cell corner decks} {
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
    set lines [list "* driftaudit $title $cell at $corner, $count transients from [llength $decks] decks"]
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
            "echo DA deck [file rootname [file tail [dict get $deck path]]]"
        foreach node $charged {
            set gain [expr {[dict get $deck input_charge] && $node eq $driven}]
            lappend lines "alter fqin_$node gain = $gain"
        }
        lappend lines {*}[dict get $deck vectors]
        foreach line [dict get $deck loop] {
            if {[regexp {^(\s*)alter vside_(\S+) = (\S+)$} $line -> indent node level]} {
                set line "${indent}alter @vin_$node\[pwl\] = \[ 0 $level 1 $level \]"
            }
            set line [string map [list "alter @vin\[pwl\]" "alter @vin_$driven\[pwl\]"] $line]
            lappend lines [regsub -all {\mnqin\M} $line nqin_$driven]
        }
        lappend lines "echo DA done"
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# MERGED JOBS
# The arc and pin decks of one cell in one folder run as one process per pass, so that the
# models load once per cell rather than once per table. Decks go together only where their
# circuits and driven inputs are the same. A deck alone and every leakage deck run as they
# are, and a merged job takes the place of its first deck in the list.
proc ::driftaudit::decks::merge {jobs pass} {
    set groups [dict create]
    set keys {}
    foreach job $jobs {
        set deck [parse [dict get $job deck]]
        if {[dict get $deck kind] eq "leakage"} {
            set key [list alone [dict get $job name]]
        } else {
            set key [list [dict get $job folder] [lsort [list [dict get $deck driven] {*}[dict get $deck sides]]]]
            foreach field {cell corner models netlist temp option supplies load instance integrators} {
                lappend key [dict get $deck $field]
            }
        }
        if {![dict exists $groups $key]} {
            lappend keys $key
        }
        dict lappend groups $key [list $job $deck]
    }

    set merged {}
    set taken [dict create]
    foreach key $keys {
        set group [dict get $groups $key]
        if {[llength $group] == 1} {
            lappend merged [lindex $group 0 0]
            continue
        }
        lassign [lindex $group 0] first deck
        set cell [dict get $deck cell]
        set corner [dict get $deck corner]
        set folder [dict get $first folder]
        set prefix [file dirname [dict get $first name]]
        dict incr taken [list $folder $cell]
        set number [dict get $taken [list $folder $cell]]
        set stem $cell-tables[expr {$number > 1 ? $number : ""}].$pass
        set text [merged tables $cell $corner [lmap member $group {lindex $member 1}]]
        set path [file join $folder decks $stem.sp]
        ::driftaudit::report::write_text -nonewline $path [list $text]
        set parts [lmap member $group {lindex $member 0}]
        set transients 0
        foreach part $parts {
            incr transients [dict get $part transients]
        }
        lappend merged [dict create name $prefix/$stem deck $path log [file join $folder logs $stem.log] \
            folder $folder transients $transients dc_points 0 parts $parts]
    }
    return $merged
}
