package require Tcl 8.6

namespace eval ::driftaudit::table {
    namespace export check lookup centres refine worst worst_table max_capacitance

    variable extra 4          ;# points per axis beyond the shipped index
    variable match 1e-6       ;# fraction of the index step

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
        variable match
        return [expr {abs($first - $second) <= $match * max(abs($span), 1e-12)}]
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

    # Defaults are half of the arc bound of 5 % or 2 ps
    proc refine {table centres original {pct 2.5} {floor 0.001}} {
        variable extra
        foreach {value what} [list $pct "percentage bound" $floor "absolute bound"] {
            Number $value $what
            if {$value < 0} {
                error "$what is negative: $value"
            }
        }
        check $table
        if {[llength $centres] == 0} {
            error "no cell centres given"
        }

        # Shipped points must all remain
        set axes {index_1 index_2}
        set movable {}
        foreach axis $axes {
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
            set room($axis) [expr {$extra - ([llength $current] - [llength $shipped])}]
            if {[llength $current] > 1} {
                lappend movable $axis
            }
        }

        # Every cell centre exactly once
        set expected {}
        foreach centre [centres $table] {
            lassign $centre i j x y
            dict set expected "$i,$j" [list $x $y]
        }
        set steps [list [Step $index(index_1)] [Step $index(index_2)]]
        set failing {}
        set seen {}
        foreach centre $centres {
            if {[llength $centre] != 5} {
                error "centre \"$centre\" does not hold i j x y measured"
            }
            lassign $centre i j x y measured
            if {![dict exists $expected "$i,$j"]} {
                error "centre $i,$j is not a cell of the table"
            }
            if {[dict exists $seen "$i,$j"]} {
                error "centre $i,$j is given twice"
            }
            dict set seen "$i,$j" 1
            lassign [dict get $expected "$i,$j"] cx cy
            Number $x "centre $i,$j slew"
            if {![Near $x $cx [lindex $steps 0]]} {
                error "centre $i,$j slew $x is not the cell midpoint $cx"
            }
            if {$cy eq "" && $y ne ""} {
                error "centre $i,$j of a 1-D table has a load $y"
            }
            if {$cy ne ""} {
                Number $y "centre $i,$j load"
                if {![Near $y $cy [lindex $steps 1]]} {
                    error "centre $i,$j load $y is not the cell midpoint $cy"
                }
            }
            if {$measured eq ""} {
                error "centre $i,$j has no measured value"
            }
            Number $measured "centre $i,$j measured value"

            if {$cy eq ""} {
                set interpolated [lookup $table $x]
            } else {
                set interpolated [lookup $table $x $y]
            }
            set bound [expr {max($pct / 100.0 * abs($measured), $floor)}]
            set excess [expr {abs($measured - $interpolated) - $bound}]
            if {$excess > 0} {
                lappend failing [list $excess $i $j $x $y $measured $interpolated]
            }
        }
        if {[dict size $seen] != [dict size $expected]} {
            error "[dict size $seen] centres given for [dict size $expected] cells"
        }

        # Worst first, ties by cell so the input order does not matter
        set failing [lsort -dictionary -index 2 $failing]
        set failing [lsort -dictionary -index 1 $failing]
        set failing [lsort -real -decreasing -index 0 $failing]

        # A centre whose midpoints are already in the index was cured earlier in
        # this pass, except on a table with no axis that can take a point.
        set added {}
        set unresolved {}
        foreach entry $failing {
            lassign $entry excess i j x y measured interpolated
            set bound [expr {max($pct / 100.0 * abs($measured), $floor)}]
            set needed [Axes $table $i $j $bound]
            set wanted {}
            foreach axis $axes point [list $x $y] {
                if {$axis ni $movable || $axis ni $needed || $point eq "" || [Find $index($axis) $point] >= 0} {
                    continue
                }
                lappend wanted $axis $point
            }
            set fits [expr {[llength $movable] > 0}]
            foreach {axis point} $wanted {
                if {$room($axis) < 1} {
                    set fits 0
                }
            }
            if {!$fits} {
                lappend unresolved [list $i $j $x $y $measured $interpolated]
                continue
            }
            foreach {axis point} $wanted {
                lappend index($axis) $point
                set index($axis) [lsort -real $index($axis)]
                incr room($axis) -1
                lappend added [list $axis $point]
            }
        }
        return [dict create index_1 $index(index_1) index_2 $index(index_2) \
            added $added unresolved $unresolved]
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

    # First load at or above the first index load where one slew row reaches limit
    proc Reach {table slew limit} {
        set loads [dict get $table index_2]
        set first [lindex $loads 0]
        set previous [lookup $table $slew $first]
        if {$previous > $limit} {
            error "output slew $previous at input slew $slew and the smallest load $first is already above $limit"
        }
        if {$previous == $limit} {
            return $first
        }
        if {[llength $loads] == 1} {
            return ""
        }
        set low $first
        foreach high [lrange $loads 1 end] {
            set next [lookup $table $slew $high]
            if {$next >= $limit} {
                return [expr {$low + ($limit - $previous) / ($next - $previous) * ($high - $low)}]
            }
            set low $high
            set previous $next
        }

        # Past the last load, on the slope of the last interval
        set before [lindex $loads end-1]
        set slope [expr {($previous - [lookup $table $slew $before]) / ($low - $before)}]
        if {$slope <= 0} {
            return ""
        }
        return [expr {$low + ($limit - $previous) / $slope}]
    }

    proc max_capacitance {tables limit input_limit shipped} {
        foreach {value what} [list $limit "max_transition" $input_limit "input max_transition" $shipped "shipped max_capacitance"] {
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
                if {$slew <= $input_limit} {
                    lappend used $slew
                }
                if {$slew == $input_limit} {
                    set listed 1
                }
            }
            if {!$listed && $input_limit > [lindex $slews 0] && $input_limit < [lindex $slews end]} {
                lappend used $input_limit
            }
            if {[llength $used] == 0} {
                error "transition table $number has no input slew up to $input_limit"
            }

            foreach slew $used {
                set load [Reach $table $slew $limit]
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
