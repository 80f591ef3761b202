package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit table.tcl]
namespace import ::driftaudit::table::*

# NUMERIC MATCH
# Numbers agree to 1e-9 relative, words and list shapes exactly
proc near {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1} {
        if {[lindex $expected 0] eq $expected && [lindex $actual 0] eq $actual} {
            return [expr {$expected eq $actual}]
        }
        return [near [lindex $expected 0] [lindex $actual 0]]
    }
    foreach a $expected b $actual {
        if {![near $a $b]} {
            return 0
        }
    }
    return 1
}
customMatch near near

# TABLES
# Values are x*y + x^2, so the table is not bilinear and its corners are 2, 7, 20 and 40
set grid {
    index_1 {1 2 4}
    index_2 {1 3 6}
    values {{2 4 7} {6 10 16} {20 28 40}}
}
set line {index_1 {1 2 4} index_2 {} values {{3 5 11}}}

# Five slew cells over one load cell, values x + y
set strip {
    index_1 {1 2 3 4 5 6}
    index_2 {1 2}
    values {{2 3} {3 4} {4 5} {5 6} {6 7} {7 8}}
}
set strip_measured {3.5 4.9 5.3 6.7 8.1}

# Simulated points {slew load value} at the cell centres of TABLE, in order
proc measured_centres {table measured} {
    set result {}
    foreach centre [centres $table] value $measured {
        lassign $centre i j x y
        lappend result [list $x $y $value]
    }
    return $result
}

# Every centre of TABLE on its interpolated value except cell 0,0, which gets VALUE
proc bent_centres {table value} {
    set result {}
    foreach centre [centres $table] {
        lassign $centre i j x y
        if {$i == 0 && $j == 0} {
            lappend result [list $x $y $value]
        } else {
            lappend result [list $x $y [lookup $table $x $y]]
        }
    }
    return $result
}

proc grid_centres {value} {
    return [bent_centres $::grid $value]
}

# Runs SCRIPT with COUNT points allowed per axis
proc with_limit {count script} {
    set saved $::driftaudit::table::limit
    set ::driftaudit::table::limit $count
    try {
        return [uplevel 1 $script]
    } finally {
        set ::driftaudit::table::limit $saved
    }
}

# LOOKUP
test lookup-grid-point {grid point returns the table value} -body {
    list [lookup $grid 2 3] [lookup $grid 1 1] [lookup $grid 4 6] [lookup $grid 4 1]
} -match near -result {10 2 40 20}

test lookup-inside-cell {off the grid in both axes in the first cell} -body {
    lookup $grid 1.25 2.5
} -match near -result 4.875

test lookup-last-interval {last interval of both axes} -body {
    lookup $grid 3 5
} -match near -result 25

test lookup-below {below the first index on both axes} -body {
    lookup $grid 0.5 0
} -match near -result -0.5

test lookup-above {above the last index on both axes} -body {
    lookup $grid 5 8
} -match near -result 62

test lookup-mixed {below in slew and above in load} -body {
    lookup $grid 0.5 8
} -match near -result 3.5

test lookup-1d {1-D table inside and extrapolated both ways} -body {
    list [lookup $line 3] [lookup $line 5] [lookup $line 0]
} -match near -result {8 14 1}

test lookup-single-slew {single index_1 value is constant in slew} -body {
    lookup {index_1 {0.5} index_2 {1 3} values {{2 6}}} 7 2
} -match near -result 4

test lookup-no-load {2-D table without a load errors} -body {
    lookup $grid 1.5
} -returnCodes error -match glob -result {load is not a number*}

test lookup-bad-slew {non-numeric slew errors} -body {
    lookup $grid abc 2
} -returnCodes error -match glob -result {slew is not a number*}

test lookup-1d-with-load {1-D table given a load errors} -body {
    lookup $line 3 2
} -returnCodes error -match glob -result {1-D table takes no load*}

# CHECK
test check-good {well-formed table is returned} -body {
    check $grid
} -result $grid

test check-repeated {repeated index_1 value fails} -body {
    check {index_1 {1 2 2} index_2 {1 3 6} values {{2 4 7} {6 10 16} {20 28 40}}}
} -returnCodes error -match glob -result {index_1 is not strictly increasing*}

test check-decreasing {decreasing index_2 fails} -body {
    check {index_1 {1 2 4} index_2 {1 6 3} values {{2 4 7} {6 10 16} {20 28 40}}}
} -returnCodes error -match glob -result {index_2 is not strictly increasing*}

test check-short-row {short row fails} -body {
    check {index_1 {1 2 4} index_2 {1 3 6} values {{2 4 7} {6 10} {20 28 40}}}
} -returnCodes error -match glob -result {row 1 has 2 values*}

test check-row-count {missing row fails} -body {
    check {index_1 {1 2 4} index_2 {1 3 6} values {{2 4 7} {6 10 16}}}
} -returnCodes error -match glob -result {table has 2 rows for 3*}

test check-not-number {non-numeric value fails} -body {
    check {index_1 {1 2 4} index_2 {1 3 6} values {{2 4 7} {6 x 16} {20 28 40}}}
} -returnCodes error -match glob -result {row 1 value is not a number*}

test check-nan {NaN value fails} -body {
    check {index_1 {1 2} index_2 {} values {{1 NaN}}}
} -returnCodes error -match glob -result {row 0 value is not a number*}

test check-empty-index {empty index_1 fails} -body {
    check {index_1 {} index_2 {} values {{}}}
} -returnCodes error -result {table has an empty index_1}

test check-no-values {missing values key fails} -body {
    check {index_1 {1 2} index_2 {}}
} -returnCodes error -result {table has no values}

# CENTRES
test centres-grid {cell midpoints of a 3x3 table} -body {
    centres $grid
} -match near -result {{0 0 1.5 2} {0 1 1.5 4.5} {1 0 3 2} {1 1 3 4.5}}

test centres-1d {1-D table centres carry no load} -body {
    centres $line
} -match near -result {{0 {} 1.5 {}} {1 {} 3 {}}}

# REFINE
# Cell 0,0 interpolates to 5.5, and half the bound, 2.5 %, binds at 5.5 / 0.975 and 5.5 / 1.025
test refine-just-past-high {2.5 % plus a step above fails and adds the slew midpoint, the axis the table bends along} -body {
    refine $grid [grid_centres 5.642] $grid
} -match near -result {index_1 {1 1.5 2 4} index_2 {1 3 6} added {{index_1 1.5}} unresolved {}}

test refine-just-inside-high {just inside 2.5 % above passes} -body {
    refine $grid [grid_centres 5.641] $grid
} -result {index_1 {1 2 4} index_2 {1 3 6} added {} unresolved {}}

test refine-just-past-low {2.5 % plus a step below fails} -body {
    dict get [refine $grid [grid_centres 5.365] $grid] added
} -match near -result {{index_1 1.5}}

test refine-just-inside-low {just inside 2.5 % below passes} -body {
    dict get [refine $grid [grid_centres 5.366] $grid] added
} -result {}

# Bent along load only (x + y*y), then along both (x*x + y*y)
set loadbent {index_1 {1 2 4} index_2 {1 3 6} values {{2 10 37} {3 11 38} {5 13 40}}}
set bothbent {index_1 {1 2 4} index_2 {1 3 6} values {{2 10 37} {5 13 40} {17 25 52}}}

test refine-axis-load {a table bent along load only gets the load midpoint} -body {
    dict get [refine $loadbent [bent_centres $loadbent 5.0] $loadbent] added
} -result {{index_2 2.0}}

test refine-axis-both {a table bent along both axes gets both midpoints} -body {
    dict get [refine $bothbent [bent_centres $bothbent 7.0] $bothbent] added
} -result {{index_1 1.5} {index_2 2.0}}

test refine-axis-two-points {with two points on an axis no bend can be told, so both midpoints are added} -body {
    set small {index_1 {1 2} index_2 {1 3} values {{2 4} {6 10}}}
    dict get [refine $small [list [list 1.5 2.0 6.5]] $small] added
} -result {{index_1 1.5} {index_2 2.0}}

set small {index_1 {1 2} index_2 {1 3} values {{0.010 0.020} {0.030 0.040}}}

test refine-floor-inside {1 ps, half the 2 ps floor, governs a small value: 0.9 ps off passes} -body {
    dict get [refine $small {{1.5 2 0.0259}} $small] added
} -result {}

test refine-floor-past {1 ps, half the 2 ps floor, governs a small value: 1.1 ps off fails} -body {
    dict get [refine $small {{1.5 2 0.0261}} $small] added
} -match near -result {{index_1 1.5} {index_2 2}}

# Points simulated in an earlier pass that now lie on an index line of the table x + y*y,
# every cell centre on its interpolation (6.5 at slew 1.5, load 2): at slew 2 and load 2
# the value 6 is 1 below the row's interpolation, at slew 3 and load 3 the value 12 sits
# on the column's interpolation, and 12.5 is 0.8 of the bound above it.
test refine-on-slew-line {a point on a slew index line that misses asks for its own load} -body {
    refine $loadbent [concat [bent_centres $loadbent 6.5] {{2 2.0 6.0} {3.0 3 12.0}}] $loadbent
} -match near -result {index_1 {1 2 4} index_2 {1 2 3 6} added {{index_2 2.0}} unresolved {}}

test refine-on-load-line {a point on a load index line that misses asks for its own slew} -body {
    dict get [refine $loadbent [concat [bent_centres $loadbent 6.5] {{3.0 3 12.5}}] $loadbent] added
} -match near -result {{index_1 3.0}}

# Five slew cells over one load cell, values x + y. The misses, each over the full bound,
# are 3.67 bounds at slew 2.5, 2.86 at 1.5, 2.72 at 5.5, 2.09 at 4.5 and 1.13 at 3.5.
set strip_result {
    index_1 {1 1.5 2 2.5 3 4 4.5 5 5.5 6}
    index_2 {1 1.5 2}
    added {{index_1 2.5} {index_2 1.5} {index_1 1.5} {index_1 5.5} {index_1 4.5}}
    unresolved {{1.1320754717 3.5 1.5 5.3 5.0 {{index_1 3.5} {index_2 1.5}}}}
}

test refine-five-over {with four points per axis, five misses on one axis add four midpoints, worst first} -body {
    with_limit 4 {refine $strip [measured_centres $strip $strip_measured] $strip}
} -match near -result $strip_result

test refine-five-over-reversed {same result with the points reversed} -body {
    with_limit 4 {refine $strip [lreverse [measured_centres $strip $strip_measured]] $strip}
} -match near -result $strip_result

test refine-five-over-room {with five points per axis the fifth midpoint fits too} -body {
    with_limit 5 {dict get [refine $strip [measured_centres $strip $strip_measured] $strip] unresolved}
} -result {}

test refine-three-added {three points already added leave room for one} -body {
    with_limit 4 {refine $strip [measured_centres $strip $strip_measured] {index_1 {1 5 6} index_2 {1 2}}}
} -match near -result {
    index_1 {1 2 2.5 3 4 5 6}
    index_2 {1 1.5 2}
    added {{index_1 2.5} {index_2 1.5}}
    unresolved {
        {2.8571428571 1.5 1.5 3.5 3.0 {{index_1 1.5} {index_2 1.5}}}
        {2.7160493827 5.5 1.5 8.1 7.0 {{index_1 5.5} {index_2 1.5}}}
        {2.0895522388 4.5 1.5 6.7 6.0 {{index_1 4.5} {index_2 1.5}}}
        {1.1320754717 3.5 1.5 5.3 5.0 {{index_1 3.5} {index_2 1.5}}}
    }
}

# Four load points already added and four allowed: the first pass adds the slew midpoint
# that fits, and the next pass finds the point on that new slew line still 0.5 off and no
# load point left for it.
set tall {
    index_1 {1 2}
    index_2 {1 2 3 4 5 6}
    values {{2 3 4 5 6 7} {3 4 5 6 7 8}}
}
test refine-load-full {no room on the load axis adds only the slew midpoint} -body {
    set points [bent_centres $tall 3.5]
    with_limit 4 {refine $tall $points {index_1 {1 2} index_2 {1 6}}}
} -match near -result {index_1 {1 1.5 2} index_2 {1 2 3 4 5 6} added {{index_1 1.5}} unresolved {}}

test refine-load-full-next {the point left on the new slew line is unresolved} -body {
    set next {index_1 {1 1.5 2} index_2 {1 2 3 4 5 6} values {{2 3 4 5 6 7} {2.5 3.5 4.5 5.5 6.5 7.5} {3 4 5 6 7 8}}}
    set points [concat [bent_centres $next [lookup $next 1.25 1.5]] {{1.5 1.5 3.5}}]
    with_limit 4 {refine $next $points {index_1 {1 2} index_2 {1 6}}}
} -match near -result {index_1 {1 1.5 2} index_2 {1 2 3 4 5 6} added {} unresolved {{2.8571428571 1.5 1.5 3.5 3.0 {{index_2 1.5}}}}}

test refine-1d {1-D table adds a slew midpoint only} -body {
    refine $line {{1.5 {} 4.5} {3 {} 8}} $line
} -match near -result {index_1 {1 1.5 2 4} index_2 {} added {{index_1 1.5}} unresolved {}}

# ORDER OF SERVICE
# Rows 10, 0.02, 0.02 on a bilinear grid, so every miss asks for its slew midpoint. At slew
# 1.5 the value 5.25 against 5.01 is 0.91 of the bound, only over half, but 0.109 ns past
# half of it; at slew 2.5 the value 0.0245 against 0.02 is 2.25 bounds, over the bound,
# though only 3.5 ps past half of it.
set mixed {index_1 {1 2 3} index_2 {1 2 3} values {{10 10 10} {0.02 0.02 0.02} {0.02 0.02 0.02}}}
proc mixed_points {} {
    set points {}
    foreach centre [centres $::mixed] {
        lassign $centre i j x y
        set value [lookup $::mixed $x $y]
        if {$i == 0 && $j == 0} { set value 5.25 }
        if {$i == 1 && $j == 0} { set value 0.0245 }
        lappend points [list $x $y $value]
    }
    return $points
}

test misses-order {misses come worst first in units of the bound, not in ns past half of it} -body {
    misses $mixed [mixed_points]
} -match near -result {{2.25 2.5 1.5 0.0245 0.02 {{index_1 2.5}}} {0.9142857143 1.5 1.5 5.25 5.01 {{index_1 1.5}}}}

test misses-order-reversed {the same order from the points reversed} -body {
    misses $mixed [lreverse [mixed_points]]
} -match near -result {{2.25 2.5 1.5 0.0245 0.02 {{index_1 2.5}}} {0.9142857143 1.5 1.5 5.25 5.01 {{index_1 1.5}}}}

test grow-over-first {with one point left, the miss over the bound gets it and the one over half waits} -body {
    with_limit 1 {grow $mixed $mixed [misses $mixed [mixed_points]]}
} -match near -result {index_1 {1 2 2.5 3} index_2 {1 2 3} added {{index_1 2.5}} unresolved {}}

test grow-half-next {with no miss over the bound, a miss over half gets its point} -body {
    set points [lmap point [mixed_points] {expr {[lindex $point 0] == 2.5 ? [list 2.5 [lindex $point 1] 0.02] : $point}}]
    with_limit 1 {grow $mixed $mixed [misses $mixed $points]}
} -match near -result {index_1 {1 1.5 2 3} index_2 {1 2 3} added {{index_1 1.5}} unresolved {}}

test grow-none-left {with no point left, both misses are unresolved, worst first} -body {
    with_limit 0 {dict get [grow $mixed $mixed [misses $mixed [mixed_points]]] unresolved}
} -match near -result {{2.25 2.5 1.5 0.0245 0.02 {{index_1 2.5}}} {0.9142857143 1.5 1.5 5.25 5.01 {{index_1 1.5}}}}

test grow-merged {misses of two tables on one grid ask once for a shared point} -body {
    set misses [concat [misses $mixed [mixed_points]] [misses $mixed [mixed_points]]]
    with_limit 2 {dict get [grow $mixed $mixed $misses] added}
} -result {{index_1 2.5}}

# BOUND
test bound-percent {5 % governs above 40 ps} -body {
    list [bound 0.1] [bound -0.1] [bound 0.04]
} -match near -result {0.005 0.005 0.002}

test bound-floor {2 ps governs below 40 ps} -body {
    list [bound 0.039] [bound 0.0]
} -match near -result {0.002 0.002}

test excess-edges {a difference of exactly one bound is 1, in the 5 % and the 2 ps regime} -body {
    list [excess 0.1 0.105] [excess 0.1 0.1051] [excess 0.02 0.018] [excess 0.02 0.0179]
} -match near -result {1.0 1.02 1.0 1.05}

test bound-garbled {a value that is not a number fails} -body {
    bound 0.1x
} -returnCodes error -result {simulated value is not a number: "0.1x"}

# REFINE, BAD INPUT
test refine-no-measured {a point without a value errors} -body {
    set points [measured_centres $strip $strip_measured]
    lset points 2 [lrange [lindex $points 2] 0 1]
    refine $strip $points $strip
} -returnCodes error -result {point "3.5 1.5" does not hold a slew, a load and a value}

test refine-empty-measured {a point with an empty value errors} -body {
    set points [measured_centres $strip $strip_measured]
    lset points 2 2 {}
    refine $strip $points $strip
} -returnCodes error -result {point at slew 3.5, load 1.5 has no measured value}

test refine-garbled-measured {a point with a non-numeric value errors} -body {
    set points [measured_centres $strip $strip_measured]
    lset points 2 2 fail
    refine $strip $points $strip
} -returnCodes error -result {point at slew 3.5, load 1.5 measured value is not a number: "fail"}

test refine-empty {an empty point list errors} -body {
    refine $strip {} $strip
} -returnCodes error -result {no simulated points given}

test refine-missing-cell {a cell centre without a point errors} -body {
    refine $strip [lrange [measured_centres $strip $strip_measured] 0 3] $strip
} -returnCodes error -result {the cell centre at slew 5.5, load 1.5 has no simulated point}

test refine-wrong-midpoint {a point away from its interval midpoint errors} -body {
    set points [measured_centres $strip $strip_measured]
    lset points 1 0 2.4
    refine $strip $points $strip
} -returnCodes error -result {slew 2.4 is neither an index point nor the midpoint of an interval}

test refine-outside {a point beyond the index errors} -body {
    refine $strip [concat [measured_centres $strip $strip_measured] {{6.5 1.5 9.0}}] $strip
} -returnCodes error -result {slew 6.5 is neither an index point nor the midpoint of an interval}

test refine-grid-point {a grid point errors} -body {
    refine $strip [concat [measured_centres $strip $strip_measured] {{2 1 3.0}}] $strip
} -returnCodes error -result {point at slew 2, load 1 is an index point, not between them}

test refine-twice {a point given twice errors} -body {
    refine $strip [concat [measured_centres $strip $strip_measured] {{1.5 1.5 3.5}}] $strip
} -returnCodes error -result {point at slew 1.5, load 1.5 is given twice}

test refine-1d-load {a point of a 1-D table with a load errors} -body {
    refine $line {{1.5 2 4.5} {3 {} 8}} $line
} -returnCodes error -result {point at slew 1.5: a 1-D table takes no load}

test refine-shipped-lost {shipped point missing from the table errors} -body {
    refine $strip [measured_centres $strip $strip_measured] {index_1 {1 2.2 6} index_2 {1 2}}
} -returnCodes error -result {shipped index_1 value 2.2 is not in the table index}

# WORST
test worst-max-both-orders {largest value in both orders} -body {
    list [worst {2 5}] [worst {5 2}] [worst {1 3 2}]
} -result {1 0 1}

test worst-min-both-orders {smallest value in both orders} -body {
    list [worst {2 5} min] [worst {5 2} min] [worst {3 1 2} min]
} -result {0 1 1}

test worst-tie {tie gives the first} -body {
    list [worst {5 5 2}] [worst {2 1 1} min]
} -result {0 1}

test worst-empty {empty list errors} -body {
    worst {}
} -returnCodes error -result {no values to pick from}

test worst-not-number {non-number errors} -body {
    worst {1 x 3}
} -returnCodes error -match glob -result {value 1 is not a number*}

test worst-bad-mode {unknown mode errors} -body {
    worst {1 2} mean
} -returnCodes error -match glob -result {mode must be max or min*}

set rise {index_1 {1 2} index_2 {1 3} values {{1 8} {5 2}}}
set fall {index_1 {1 2} index_2 {1 3} values {{4 3} {2 7}}}

test worst-table-both-orders {elementwise maxima in both orders} -body {
    list [dict get [worst_table [list $rise $fall]] values] [dict get [worst_table [list $fall $rise]] values]
} -result {{{4 8} {5 7}} {{4 8} {5 7}}}

test worst-table-index-differs {tables on different indices error} -body {
    worst_table [list $rise {index_1 {1 2} index_2 {1 4} values {{4 3} {2 7}}}]
} -returnCodes error -result {table 1 index_2 differs from table 0}

test worst-table-empty {empty table list errors} -body {
    worst_table {}
} -returnCodes error -result {no tables to merge}

# REACH
set reach_table {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.1 0.5 0.9} {0.3 1.1 1.9}}}

# At slew 0.55 the rows average to 0.2, 0.8, 1.4: 1.0 is reached at 0.1 + 0.2/0.6 * 0.1,
# 2.0 at 0.2 + 0.6/0.6 * 0.1 past the end, and the flat table falls after 0.1 pF.
test reach-inside-past-never {the load at the limit inside the index, past its end, and never} -body {
    set flat {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.1 0.5 0.5} {0.3 1.1 1.0}}}
    list [format %.6f [reach $reach_table 0.55 1.0]] [format %.6f [reach $reach_table 0.55 2.0]] \
        [reach $flat 0.55 1.0]
} -result {0.133333 0.300000 {}}

# At slew 0.55 the first interval rises from 0.2 to 0.8 over 0.09 pF, so 0.15 is met
# 0.0075 pF below the first load, and 0.1 would be met below zero load.
test reach-below-first-load {a row already past the limit at the first load, on the first interval's slope and never below zero} -body {
    list [format %.6f [reach $reach_table 0.55 0.15]] [format %.6f [reach $reach_table 0.55 0.2]] \
        [reach $reach_table 0.55 0.1]
} -result {0.002500 0.010000 0.0}

test reach-first-interval-flat {a row already past the limit whose first interval does not rise gives the first load} -body {
    set falling {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.5 0.4 0.9} {0.5 0.4 1.9}}}
    set level {index_1 {0.1 1.0} index_2 {0.01 0.1 0.2} values {{0.5 0.5 0.9} {0.5 0.5 1.9}}}
    list [reach $falling 0.55 0.3] [reach $level 0.55 0.5] [format %.7f [reach $level 0.55 0.50001]]
} -result {0.01 0.01 0.1000011}

test reach-one-load {a row of one load cannot be read for the load at a limit} -body {
    reach {index_1 {0.1 1.0} index_2 {0.01} values {{0.1} {0.3}}} 0.55 1.0
} -returnCodes error -result {a table with one load cannot be read for the load at a limit}

# MAX CAPACITANCE
set slew_table {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.05 0.1}
    values {{0.10 0.50 1.00} {0.20 0.60 1.10} {0.40 0.80 1.30}}
}

# Row 1.5 reaches 0.75 at 0.01 + 0.35 / 0.4 * 0.04
test maxcap-inside {limit reached inside the grid} -body {
    max_capacitance [list $slew_table] 0.75 1.5 0.2
} -match near -result {value 0.045 limited_by slew load_at_limit 0.045}

test maxcap-shipped {shipped value smaller than the slew limit} -body {
    max_capacitance [list $slew_table] 0.75 1.5 0.03
} -match near -result {value 0.03 limited_by shipped load_at_limit 0.045}

test maxcap-past-grid-point {limit just past the grid point at 0.05} -body {
    max_capacitance [list $slew_table] 0.8001 1.5 0.2
} -match near -result {value 0.05001 limited_by slew load_at_limit 0.05001}

# Slews 0.1, 0.5 and 1.0 are used, row 1.0 being {0.3 0.7 1.2}
test maxcap-input-limit {input slew past the input max_transition is ignored} -body {
    max_capacitance [list $slew_table] 0.75 1.0 0.2
} -match near -result {value 0.055 limited_by slew load_at_limit 0.055}

test maxcap-extrapolated {limit past the last load on the last slope} -body {
    max_capacitance [list $slew_table] 1.5 1.5 0.2
} -match near -result {value 0.12 limited_by slew load_at_limit 0.12}

# Worst slew comes from second at 0.01, first at 0.05 and 0.1, second at 0.2
set first_arc {
    index_1 {0.1 1.0}
    index_2 {0.01 0.05 0.1 0.2}
    values {{0.05 0.3 0.45 0.5} {0.1 0.6 0.9 1.0}}
}
set second_arc {
    index_1 {0.1 1.0}
    index_2 {0.01 0.05 0.1 0.2}
    values {{0.2 0.3 0.4 1.2} {0.3 0.4 0.5 1.6}}
}

test maxcap-mixed-tables {worst table changes between load intervals} -body {
    max_capacitance [list $first_arc $second_arc] 0.8 1.0 0.5
} -match near -result {value 0.0833333333333 limited_by slew load_at_limit 0.0833333333333}

test maxcap-mixed-tables-reversed {same result with the tables reversed} -body {
    max_capacitance [list $second_arc $first_arc] 0.8 1.0 0.5
} -match near -result {value 0.0833333333333 limited_by slew load_at_limit 0.0833333333333}

test maxcap-never {falling and flat slews never reach the limit} -body {
    max_capacitance [list {index_1 {0.1 1.0} index_2 {0.01 0.1} values {{0.5 0.4} {0.6 0.6}}}] 1.5 1.0 0.2
} -result {value 0.2 limited_by shipped load_at_limit {}}

test maxcap-over-at-first-load {slew above the limit at the smallest load errors} -body {
    max_capacitance [list $slew_table] 0.3 1.5 0.2
} -returnCodes error -match glob -result {output slew 0.4 at input slew 1.5 and the smallest load 0.01 is already above 0.3}

test maxcap-no-slew {input max_transition below the index errors} -body {
    max_capacitance [list $slew_table] 0.75 0.05 0.2
} -returnCodes error -result {transition table 0 has no input slew up to 0.05}

test maxcap-1d {1-D transition table errors} -body {
    max_capacitance [list $line] 0.75 1.5 0.2
} -returnCodes error -result {transition table 0 has no load index}

test maxcap-empty {empty table list errors} -body {
    max_capacitance {} 0.75 1.5 0.2
} -returnCodes error -result {no transition tables given}

test maxcap-bad-limit {non-numeric max_transition errors} -body {
    max_capacitance [list $slew_table] {} 1.5 0.2
} -returnCodes error -match glob -result {max_transition is not a number*}

tcltest::cleanupTests
