package require Tcl 8.6

namespace eval ::driftaudit::table {
    namespace export check lookup centres bound excess misses grow refine worst worst_table max_capacitance reach grid_place

    variable limit 16         ;# points per axis beyond the shipped index
    variable step_share 1e-6  ;# fraction of the index step

    # Arc bound between grid points: 5 % or 2 ps, whichever is larger. Refinement aims at half.
    variable percent 5.0
    variable floor 0.002

    # HELPERS

    proc IsNumber {value} {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            return 0
        }
        set number [expr {double($value)}]
        return [expr {$number - $number == 0.0}]
    }

    proc Number {value what} {
        if {![IsNumber $value]} {
            error "$what is not a number: \"$value\""
        }
        return $value
    }

    proc CheckIndex {axis name} {
        set previous ""
        foreach value $axis {
            Number $value "$name value"
            if {$previous ne "" && $value <= $previous} {
                error "$name is not strictly increasing at $previous, $value"
            }
            set previous $value
        }
    }

    # Lower interval index and fraction, as OpenSTA picks them
    proc Locate {axis value} {
        set size [llength $axis]
        if {$size == 1} {
            return [list 0 0.0]
        }
        if {$value <= [lindex $axis 0]} {
            set lower 0
        } elseif {$value >= [lindex $axis end]} {
            set lower [expr {$size - 2}]
        } else {
            set lower 0
            while {$value >= [lindex $axis [expr {$lower + 1}]]} {
                incr lower
            }
        }
        set low [lindex $axis $lower]
        set high [lindex $axis [expr {$lower + 1}]]
        return [list $lower [expr {double($value - $low) / ($high - $low)}]]
    }

    proc Along {row lower fraction} {
        set low [lindex $row $lower]
        if {[llength $row] == 1} {
            return [expr {double($low)}]
        }
        set high [lindex $row [expr {$lower + 1}]]
        return [expr {(1.0 - $fraction) * $low + $fraction * $high}]
    }

    # Index values written to Liberty and read back lose their last digits,
    # so two points match within a small part of the step between them.
    proc Near {first second span} {
        variable step_share
        return [expr {abs($first - $second) <= $step_share * max(abs($span), 1e-12)}]
    }

    proc Step {axis} {
        if {[llength $axis] == 0} {
            return 0.0
        }
        if {[llength $axis] == 1} {
            return [expr {abs([lindex $axis 0])}]
        }
        set step ""
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            if {$step eq "" || $high - $low < $step} {
                set step [expr {$high - $low}]
            }
        }
        return $step
    }

    proc Find {axis value} {
        set step [Step $axis]
        set position 0
        foreach point $axis {
            if {[Near $point $value $step]} {
                return $position
            }
            incr position
        }
        return -1
    }

    proc SameIndex {first second} {
        if {[llength $first] != [llength $second]} {
            return 0
        }
        set position 0
        foreach value $second {
            if {[Find $first $value] != $position} {
                return 0
            }
            incr position
        }
        return 1
    }

    # TABLE SHAPE

    proc check {table} {
        if {[catch {dict size $table}]} {
            error "table is not a dict"
        }
        foreach key {index_1 index_2 values} {
            if {![dict exists $table $key]} {
                error "table has no $key"
            }
        }
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set rows [dict get $table values]
        if {[llength $slews] == 0} {
            error "table has an empty index_1"
        }
        CheckIndex $slews index_1
        CheckIndex $loads index_2

        if {[llength $loads] == 0} {
            if {[llength $rows] != 1} {
                error "1-D table has [llength $rows] rows, expected 1"
            }
            set width [llength $slews]
        } else {
            if {[llength $rows] != [llength $slews]} {
                error "table has [llength $rows] rows for [llength $slews] index_1 values"
            }
            set width [llength $loads]
        }
        set number 0
        foreach row $rows {
            if {[llength $row] != $width} {
                error "row $number has [llength $row] values, expected $width"
            }
            foreach value $row {
                Number $value "row $number value"
            }
            incr number
        }
        return $table
    }

    # INTERPOLATION

    proc lookup {table x {y ""}} {
        check $table
        Number $x "slew"
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set rows [dict get $table values]
        lassign [Locate $slews $x] lower fraction

        if {[llength $loads] == 0} {
            if {$y ne ""} {
                error "1-D table takes no load, got \"$y\""
            }
            return [Along [lindex $rows 0] $lower $fraction]
        }

        Number $y "load"
        lassign [Locate $loads $y] column share
        set below [Along [lindex $rows $lower] $column $share]
        if {[llength $slews] == 1} {
            return $below
        }
        set above [Along [lindex $rows [expr {$lower + 1}]] $column $share]
        return [expr {(1.0 - $fraction) * $below + $fraction * $above}]
    }

    # Cell midpoints on one axis, a single-value axis giving its own value
    proc Midpoints {axis} {
        if {[llength $axis] == 1} {
            return [list 0 [lindex $axis 0]]
        }
        set points {}
        set position 0
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            lappend points $position [expr {($low + $high) / 2.0}]
            incr position
        }
        return $points
    }

    proc centres {table} {
        check $table
        set loads [dict get $table index_2]
        set result {}
        foreach {i x} [Midpoints [dict get $table index_1]] {
            if {[llength $loads] == 0} {
                lappend result [list $i "" $x ""]
                continue
            }
            foreach {j y} [Midpoints $loads] {
                lappend result [list $i $j $x $y]
            }
        }
        return $result
    }

    # REFINEMENT

    # Bend of the table along one axis at the middle of cell (I, J): the quadratic through
    # three neighbouring index points, less the straight line, at the cell midpoint. Both
    # edges of the cell across the other axis are taken and the larger kept. An axis with
    # fewer than three points gives "".
    proc Bend {table axis i j} {
        set along [dict get $table $axis]
        if {[llength $along] < 3} {
            return ""
        }
        set start [expr {$axis eq "index_1" ? $i : $j}]
        set first [expr {min($start, [llength $along] - 3)}]
        if {$first > 0 && $start + 1 == [llength $along] - 1} {
            set first [expr {$start - 1}]
        }
        lassign [lrange $along $first [expr {$first + 2}]] x0 x1 x2
        set low [lindex $along $start]
        set high [lindex $along [expr {$start + 1}]]
        set half [expr {($high - $low) / 2.0}]
        set rows [dict get $table values]
        set bend 0.0
        foreach across [expr {$axis eq "index_1" ? [list $j [expr {$j + 1}]] : [list $i [expr {$i + 1}]]}] {
            set values {}
            foreach k [list $first [expr {$first + 1}] [expr {$first + 2}]] {
                if {$axis eq "index_1"} {
                    lappend values [lindex $rows $k $across]
                } else {
                    lappend values [lindex $rows $across $k]
                }
            }
            lassign $values f0 f1 f2
            set second [expr {(($f2 - $f1) / ($x2 - $x1) - ($f1 - $f0) / ($x1 - $x0)) / ($x2 - $x0)}]
            set bend [expr {max($bend, abs($second) * $half * $half)}]
        }
        return $bend
    }

    # Axes whose midpoint a failing centre needs: the axis that bends more, and the other
    # too where its own bend exceeds half the bound or where neither bend can be told.
    proc Axes {table i j bound} {
        if {[llength [dict get $table index_2]] == 0} {
            return {index_1}
        }
        set slew [Bend $table index_1 $i $j]
        set load [Bend $table index_2 $i $j]
        if {$slew eq "" || $load eq ""} {
            return {index_1 index_2}
        }
        set axes [expr {$slew >= $load ? "index_1" : "index_2"}]
        set other [expr {$slew >= $load ? $load : $slew}]
        if {$other > $bound / 2.0} {
            return {index_1 index_2}
        }
        return $axes
    }

    # ARC BOUND

    proc bound {value} {
        variable percent
        variable floor
        Number $value "simulated value"
        return [expr {max($percent / 100.0 * abs($value), $floor)}]
    }

    # Difference from interpolation in units of the full bound: a point above 1 is over
    # the bound, and one above 0.5 still asks for index points.
    proc excess {measured interpolated} {
        Number $interpolated "interpolated value"
        return [expr {abs($measured - $interpolated) / [bound $measured]}]
    }

    # Position of VALUE on AXIS as {position 1} on an index point, or as {lower 0} at the
    # midpoint of the interval that starts at LOWER
    proc Place {axis value what} {
        set position [Find $axis $value]
        if {$position >= 0} {
            return [list $position 1]
        }
        if {[llength $axis] > 1 && $value > [lindex $axis 0] && $value < [lindex $axis end]} {
            set lower [lindex [Locate $axis $value] 0]
            set middle [expr {([lindex $axis $lower] + [lindex $axis $lower+1]) / 2.0}]
            if {[Near $value $middle [Step $axis]]} {
                return [list $lower 0]
            }
        }
        error "$what $value is neither an index point nor the midpoint of an interval"
    }

    # MISSES
    # Simulated points between the index points that interpolation misses by more than half
    # the bound, worst first, each as {excess slew load measured interpolated wanted}.
    # WANTED holds the {axis point} pairs that would put the point on the grid: its own
    # coordinate where it lies on an index line, else the axes its cell bends along.
    # Every cell centre of the table must be among POINTS.
    proc misses {table points} {
        check $table
        if {[llength $points] == 0} {
            error "no simulated points given"
        }
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set flat [expr {[llength $loads] == 0}]

        set expected [dict create]
        foreach centre [centres $table] {
            lassign $centre i j x y
            dict set expected [grid_place $slews $loads $x $y] [list $x $y]
        }

        set seen [dict create]
        set result {}
        foreach point $points {
            if {[llength $point] != 3} {
                error "point \"$point\" does not hold a slew, a load and a value"
            }
            lassign $point x y measured
            set name [expr {$flat ? "point at slew $x" : "point at slew $x, load $y"}]
            if {$flat && $y ne ""} {
                error "$name: a 1-D table takes no load"
            }
            set spot [grid_place $slews $loads $x $y]
            lassign $spot i on_slew j on_load
            if {$on_slew && ($flat || $on_load)} {
                error "$name is an index point, not between them"
            }
            if {[dict exists $seen $spot]} {
                error "$name is given twice"
            }
            dict set seen $spot 1
            if {$measured eq ""} {
                error "$name has no measured value"
            }
            Number $measured "$name measured value"

            set interpolated [expr {$flat ? [lookup $table $x] : [lookup $table $x $y]}]
            set excess [excess $measured $interpolated]
            if {$excess <= 0.5} continue
            if {$on_slew} {
                set wanted [list [list index_2 $y]]
            } elseif {$flat || $on_load} {
                set wanted [list [list index_1 $x]]
            } else {
                set wanted {}
                foreach axis [Axes $table $i $j [expr {[bound $measured] / 2.0}]] {
                    lappend wanted [list $axis [expr {$axis eq "index_1" ? $x : $y}]]
                }
            }
            lappend result [list $excess $x $y $measured $interpolated $wanted]
        }

        dict for {spot centre} $expected {
            if {![dict exists $seen $spot]} {
                lassign $centre x y
                error "the cell centre at slew $x[expr {$flat ? "" : ", load $y"}] has no simulated point"
            }
        }
        return [Worst $result]
    }

    # Place of a point on each axis, {position 1} on an index point or {lower 0} at a midpoint
    proc grid_place {slews loads x y} {
        Number $x "slew"
        set spot [Place $slews $x "slew"]
        if {[llength $loads] == 0} {
            return [concat $spot {"" 1}]
        }
        Number $y "load"
        return [concat $spot [Place $loads $y "load"]]
    }

    # Largest excess first, ties by place so that the input order does not matter
    proc Worst {misses} {
        set misses [lsort -dictionary -index 2 $misses]
        set misses [lsort -dictionary -index 1 $misses]
        return [lsort -real -decreasing -index 0 $misses]
    }

    # GROWTH
    # Adds the points that MISSES ask for, worst first, at most LIMIT per axis beyond the
    # original index. A point over the full bound is served before any that is only over
    # half: while points over the bound get index points, the others wait for the next
    # pass, so that they never take room that a point over the bound needs. A miss that
    # finds no room on any axis it asks for is returned as unresolved.
    proc grow {table original misses} {
        variable limit
        foreach axis {index_1 index_2} {
            if {[catch {dict get $original $axis} shipped]} {
                error "shipped index has no $axis"
            }
            set current [dict get $table $axis]
            CheckIndex $shipped "shipped $axis"
            foreach value $shipped {
                if {[Find $current $value] < 0} {
                    error "shipped $axis value $value is not in the table index"
                }
            }
            set index($axis) $current
            set room($axis) [expr {$limit - ([llength $current] - [llength $shipped])}]
        }

        set over {}
        set under {}
        foreach miss [Worst $misses] {
            if {[lindex $miss 0] > 1.0} {
                lappend over $miss
            } else {
                lappend under $miss
            }
        }

        set added {}
        set unresolved {}
        foreach tier [list $over $under] {
            if {[llength $added] > 0} break
            foreach miss $tier {
                # A miss whose points are in the index was cured earlier in this pass.
                set wanted {}
                foreach pair [lindex $miss 5] {
                    lassign $pair axis point
                    if {[Find $index($axis) $point] < 0 && $pair ni $wanted} {
                        lappend wanted $pair
                    }
                }
                if {[llength $wanted] == 0} continue
                set fitting {}
                foreach pair $wanted {
                    if {$room([lindex $pair 0]) > 0} {
                        lappend fitting $pair
                    }
                }
                if {[llength $fitting] == 0} {
                    lappend unresolved $miss
                    continue
                }
                foreach pair $fitting {
                    lassign $pair axis point
                    set index($axis) [lsort -real [concat $index($axis) [list $point]]]
                    incr room($axis) -1
                    lappend added $pair
                }
            }
        }
        return [dict create index_1 $index(index_1) index_2 $index(index_2) \
            added $added unresolved $unresolved]
    }

    proc refine {table points original} {
        return [grow $table $original [misses $table $points]]
    }

    # WORST PICKS

    proc worst {values {mode max}} {
        if {$mode ni {max min}} {
            error "mode must be max or min, got \"$mode\""
        }
        if {[llength $values] == 0} {
            error "no values to pick from"
        }
        set best 0
        set position 0
        foreach value $values {
            Number $value "value $position"
            set chosen [lindex $values $best]
            if {($mode eq "max" && $value > $chosen) || ($mode eq "min" && $value < $chosen)} {
                set best $position
            }
            incr position
        }
        return $best
    }

    proc worst_table {tables} {
        if {[llength $tables] == 0} {
            error "no tables to merge"
        }
        set result [check [lindex $tables 0]]
        set number 0
        foreach table $tables {
            check $table
            foreach axis {index_1 index_2} {
                if {![SameIndex [dict get $result $axis] [dict get $table $axis]]} {
                    error "table $number $axis differs from table 0"
                }
            }
            set rows {}
            foreach mine [dict get $result values] theirs [dict get $table values] {
                set row {}
                foreach a $mine b $theirs {
                    lappend row [expr {$b > $a ? $b : $a}]
                }
                lappend rows $row
            }
            dict set result values $rows
            incr number
        }
        return $result
    }

    # MAX CAPACITANCE

    # Load at which one slew row reaches TRANSITION. Outside the index the row is read on the
    # slope of its first or last interval, never below zero load. A row already at the limit
    # whose first interval does not rise gives the first load, and a row that never rises to
    # the limit gives "".
    proc reach {table slew transition} {
        set loads [dict get $table index_2]
        if {[llength $loads] < 2} {
            error "a table with one load cannot be read for the load at a limit"
        }
        set values [lmap load $loads {lookup $table $slew $load}]
        lassign $loads low high
        lassign $values before after
        if {$before >= $transition} {
            if {$after <= $before} {
                return $low
            }
            return [expr {max(0.0, $low - ($before - $transition) / ($after - $before) * ($high - $low))}]
        }
        foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] \
                before [lrange $values 0 end-1] after [lrange $values 1 end] {
            if {$after >= $transition} {
                return [expr {$low + ($transition - $before) / ($after - $before) * ($high - $low)}]
            }
        }
        if {$after <= $before} {
            return ""
        }
        return [expr {$high + ($transition - $after) / ($after - $before) * ($high - $low)}]
    }

    # Load of one slew row at max_transition, which must not be passed at the first load
    proc Reach {table slew transition} {
        set loads [dict get $table index_2]
        set first [lookup $table $slew [lindex $loads 0]]
        if {$first > $transition} {
            error "output slew $first at input slew $slew and the smallest load [lindex $loads 0] is already above $transition"
        }
        if {[llength $loads] == 1} {
            return [expr {$first == $transition ? [lindex $loads 0] : ""}]
        }
        return [reach $table $slew $transition]
    }

    proc max_capacitance {tables transition input_transition shipped} {
        foreach {value what} [list $transition "max_transition" $input_transition "input max_transition" $shipped "shipped max_capacitance"] {
            Number $value $what
            if {$value <= 0} {
                error "$what must be positive, got $value"
            }
        }
        if {[llength $tables] == 0} {
            error "no transition tables given"
        }

        set reach ""
        set number 0
        foreach table $tables {
            check $table
            if {[llength [dict get $table index_2]] == 0} {
                error "transition table $number has no load index"
            }

            # Input slews past the input's own max_transition are not legal operating points
            set slews [dict get $table index_1]
            set used {}
            set listed 0
            foreach slew $slews {
                if {$slew <= $input_transition} {
                    lappend used $slew
                }
                if {$slew == $input_transition} {
                    set listed 1
                }
            }
            if {!$listed && $input_transition > [lindex $slews 0] && $input_transition < [lindex $slews end]} {
                lappend used $input_transition
            }
            if {[llength $used] == 0} {
                error "transition table $number has no input slew up to $input_transition"
            }

            foreach slew $used {
                set load [Reach $table $slew $transition]
                if {$load ne "" && ($reach eq "" || $load < $reach)} {
                    set reach $load
                }
            }
            incr number
        }

        if {$reach eq "" || $shipped <= $reach} {
            return [dict create value $shipped limited_by shipped load_at_limit $reach]
        }
        return [dict create value $reach limited_by slew load_at_limit $reach]
    }
}

# TASK TABLES
# Each entry is the slowest side state at that point.
proc ::driftaudit::table::arc_tables {task} {
    set count [llength [dict get $task states]]
    set tables [dict create]
    foreach {kind column} {delay 0 slew 1} {
        set rows {}
        foreach slew [dict get $task index_1] {
            set row {}
            foreach load [dict get $task index_2] {
                lappend row [slowest $task $count $slew $load $column]
            }
            lappend rows $row
        }
        dict set tables $kind [dict create index_1 [dict get $task index_1] \
            index_2 [dict get $task index_2] values $rows]
    }
    return $tables
}

proc ::driftaudit::table::slowest {task count slew load column} {
    set values {}
    for {set state 0} {$state < $count} {incr state} {
        set key [::driftaudit::plan::key [list $state $slew $load]]
        if {![dict exists $task results $key]} {
            return -code error "[dict get $task name]: no result at $key"
        }
        lappend values [lindex [dict get $task results $key] $column]
    }
    return [lindex $values [::driftaudit::table::worst $values max]]
}

# Simulated points off the grid as {slew load delay transition}
proc ::driftaudit::table::offgrid {task} {
    set count [llength [dict get $task states]]
    set grid [dict create]
    foreach slew [dict get $task index_1] {
        foreach load [dict get $task index_2] {
            dict set grid [::driftaudit::plan::key [list $slew $load]] 1
        }
    }
    set seen [dict create]
    set points {}
    foreach key [dict keys [dict get $task results]] {
        set place [join [lrange [split $key |] 1 end] |]
        if {[dict exists $grid $place] || [dict exists $seen $place]} continue
        dict set seen $place 1
        lassign [split $place |] slew load
        lappend points [list $slew $load [slowest $task $count $slew $load 0] [slowest $task $count $slew $load 1]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $points]]
}

# REFINEMENT
# The delay and the slew table of an arc draw on one count per axis, so their misses are
# pooled and the worst point is served first whichever table it is in.
proc ::driftaudit::table::arc_misses {tables points} {
    set misses {}
    foreach {kind column} {delay 2 slew 3} {
        set values [lmap point $points {list [lindex $point 0] [lindex $point 1] [lindex $point $column]}]
        foreach miss [misses [dict get $tables $kind] $values] {
            lappend misses [linsert $miss end $kind]
        }
    }
    return $misses
}

proc ::driftaudit::table::refine_arc {task} {
    if {[llength [dict get $task index_1]] < 2 || [llength [dict get $task index_2]] < 2} {
        dict set task done 1
        return $task
    }
    set tables [arc_tables $task]
    set misses [arc_misses $tables [offgrid $task]]
    set decision [grow [dict get $tables delay] [dict get $task original] $misses]
    dict set task unresolved [lmap miss [dict get $decision unresolved] {
        lassign $miss excess slew load measured interpolated wanted kind
        list $kind $slew $load $measured $interpolated $excess
    }]

    set added [dict get $decision added]
    if {[llength $added] == 0} {
        dict set task done 1
        return $task
    }
    dict set task index_1 [dict get $decision index_1]
    dict set task index_2 [dict get $decision index_2]
    dict lappend task added {*}$added
    dict set task pending [::driftaudit::plan::wanted $task]
    if {[llength [dict get $task pending]] == 0} {
        dict set task done 1
    }
    return $task
}

# Unresolved points over the full bound, worst first
proc ::driftaudit::table::over {task} {
    set over {}
    foreach item [dict get $task unresolved] {
        if {[lindex $item end] > 1.0} {
            lappend over $item
        }
    }
    return [lsort -real -decreasing -index end $over]
}

# Arcs over the bound and their left_out rows
proc ::driftaudit::table::over_lines {tasks} {
    set lines {}
    set parts [dict create]
    foreach task $tasks {
        if {[::driftaudit::plan::kind $task] ne "arc" || [dict get $task failed] ne ""} continue
        set over [over $task]
        if {[llength $over] == 0} continue
        lassign [lindex $over 0] kind slew load measured interpolated excess
        set part [dict get $task cell]/[dict get $task corner]

        # A point simulated at 0 ns has no relative error, so only the 2 ps floor judges it
        if {$measured == 0} {
            set error ""
            set off [format "%+.2f ps" [expr {1e3 * $interpolated}]]
        } else {
            set error [expr {abs(100.0 * ($interpolated - $measured) / $measured)}]
            set off [format "%+.2f %%" [expr {100.0 * ($interpolated - $measured) / abs($measured)}]]
        }
        lappend lines [format "characterise: %s %s %s to %s %s %s, points over the bound: %d, the worst at slew %.6g ns and load %.6g pF, %.6f ns simulated and %.6f ns interpolated (%s)" \
            [dict get $task corner] [dict get $task cell] [dict get $task pin] [dict get $task output] \
            [dict get $task edge] $kind [llength $over] $slew $load $measured $interpolated $off]
        if {![dict exists $parts $part] || $excess > [lindex [dict get $parts $part] 0]} {
            dict set parts $part [list $excess $error]
        }
    }
    dict for {part worst} $parts {
        if {[lindex $worst 1] eq ""} {
            lappend lines "characterise: $part stays over the bound at a point simulated at 0 ns, which a centre row of signoff/left_out cannot give as a percentage"
            continue
        }
        lappend lines [format "characterise: %s stays over the bound, left_out row: %s,centre,%.2f,bin/driftaudit characterise" \
            $part $part [lindex $worst 1]]
    }
    return $lines
}
