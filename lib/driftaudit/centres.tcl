package require csv

namespace eval ::driftaudit::centres {
    namespace export compare library check run

    variable tolerance 0.5 ;# percentage points between a centre row and its worst centre
    variable kinds {cell_rise rise 2 delay rise_transition rise 3 slew cell_fall fall 2 delay fall_transition fall 3 slew}
}

# STORED CENTRES
proc ::driftaudit::centres::measured {path} {
    return [::driftaudit::measure::load $path]
}

# Simulated points off the grid of one arc, each {slew load delay transition}
proc ::driftaudit::centres::stored {measured path cell output related when edge} {
    if {![dict exists $measured $cell status]} {
        return -code error "$path holds no record of $cell"
    }
    if {[dict get $measured $cell status] ne "ok"} {
        return -code error "$path: $cell has status [dict get $measured $cell status]"
    }
    if {[catch {::driftaudit::writer::arc [dict get $measured $cell arcs] $cell $output $related $when $edge} arc]} {
        return -code error "$path: $arc"
    }
    set name "$cell $related to $output $edge"
    if {![dict exists $arc centres]} {
        return -code error "$path: $name holds no simulated centres, so it was measured before they were kept; characterise again"
    }
    set number 0
    foreach centre [dict get $arc centres] {
        if {[llength $centre] != 4 || [lsearch -not -regexp $centre {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}] >= 0} {
            return -code error "$path: $name centre $number \"$centre\" is not a slew, a load, a delay and a transition"
        }
        incr number
    }
    return [dict get $arc centres]
}

# COMPARISON
# Centres, centres over the bound, and the worst as {excess slew load simulated
# interpolated error_pct} or {} when none is over. A point simulated at 0 ns has no
# percentage, so its error_pct is "" and the 2 ps floor alone judges it.
proc ::driftaudit::centres::compare {table centres column} {
    set over 0
    set worst {}
    foreach centre $centres {
        lassign $centre slew load
        set simulated [lindex $centre $column]
        set interpolated [::driftaudit::table::lookup $table $slew $load]
        set excess [::driftaudit::table::excess $simulated $interpolated]
        if {$excess <= 1.0} continue
        incr over
        if {$worst eq "" || $excess > [lindex $worst 0]} {
            set error ""
            if {$simulated != 0} {
                set error [expr {100.0 * abs($interpolated - $simulated) / abs($simulated)}]
            }
            set worst [list $excess $slew $load $simulated $interpolated $error]
        }
    }
    return [list [llength $centres] $over $worst]
}

# Cell centres of TABLE that no stored point lies on, each {slew load}. A stored point is
# placed on the index as refinement places it, within a millionth of the smallest step,
# because measured.tcl keeps nine digits and the written index ten decimals.
proc ::driftaudit::centres::missing {table centres} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set seen [dict create]
    foreach centre $centres {
        lassign $centre slew load
        if {[llength $loads] == 0} {
            set load ""
        }
        if {[catch {::driftaudit::table::grid_place $slews $loads $slew $load} spot]} continue
        lassign $spot i on_slew j on_load
        if {!$on_slew && ([llength $loads] == 0 || !$on_load)} {
            dict set seen [list $i $j] 1
        }
    }
    set result {}
    foreach centre [::driftaudit::table::centres $table] {
        lassign $centre i j x y
        if {![dict exists $seen [list $i $j]]} {
            lappend result [list $x $y]
        }
    }
    return $result
}

proc ::driftaudit::centres::describe {count over worst missing cell_centres} {
    if {$over == 0} {
        set text "$count centres within the bound"
    } else {
        lassign $worst excess slew load simulated interpolated error
        set off [expr {$error eq "" ? [format "%.2f ps" [expr {1000.0 * abs($interpolated - $simulated)}]] : [format "%.2f %%" $error]}]
        set text [format "%d of %d centres over the bound, the worst at slew %.6g ns and load %.6g pF: %.6f ns simulated, %.6f ns in the table, %s off (bound %.6f ns)" \
            $over $count $slew $load $simulated $interpolated $off [::driftaudit::table::bound $simulated]]
    }
    if {[llength $missing] == 0} {
        return $text
    }
    set places [lmap centre $missing {
        lassign $centre slew load
        expr {$load eq "" ? [format "slew %.6g ns" $slew] : [format "slew %.6g ns and load %.6g pF" $slew $load]}
    }]
    return [format "%s, but %d of %d cell centres have no simulated point: %s" \
        $text [llength $missing] $cell_centres [join $places ", "]]
}

# WRITTEN LIBRARY
# One result per timing table, {cell table count over worst missing cell_centres}
proc ::driftaudit::centres::library {path cells measured mpath} {
    variable kinds
    set lib [::driftaudit::liberty::read $path $cells]
    set header [dict get $lib header]
    set results {}
    foreach cell $cells {
        foreach pin [::driftaudit::liberty::groups [dict get $lib cells $cell] pin] {
            if {[::driftaudit::liberty::attr $pin direction] ne "output"} continue
            set output [lindex [dict get $pin args] 0]
            foreach timing [::driftaudit::liberty::groups $pin timing] {
                set related [::driftaudit::liberty::attr $timing related_pin]
                set when [::driftaudit::liberty::attr $timing when ""]
                foreach {type edge column kind} $kinds {
                    set group [lindex [::driftaudit::liberty::groups $timing $type] 0]
                    if {$group eq ""} {
                        return -code error "$path: $cell $related to $output has no $type"
                    }
                    set centres [stored $measured $mpath $cell $output $related $when $edge]
                    set table [::driftaudit::liberty::table $group $header]
                    lappend results [list $cell "$related to $output $edge $kind" \
                        {*}[compare $table $centres $column] [missing $table $centres] \
                        [llength [::driftaudit::table::centres $table]]]
                }
            }
        }
    }
    return $results
}

# CHECK
# A table over the bound fails in build/lib, and in build/lib-all unless a left_out row
# keeps its cell or corner out. A table with a cell centre that was not simulated fails in
# both. Every centre row must still hold.
proc ::driftaudit::centres::check {corners cells build rows} {
    set items {}
    set worst [dict create]
    set checked {}
    set total 0
    foreach corner $corners {
        set mpath [file join $build $corner measured.tcl]
        if {[catch {measured $mpath} measured]} {
            lappend items [list "" $corner "" fail 0 0 $measured]
            continue
        }
        set out [::driftaudit::leftout::cells $rows $corner]
        if {$corner in [::driftaudit::leftout::corners $rows]} {
            set out $cells
        }
        foreach folder {lib lib-all} {
            set path [file join $build $folder $corner [::driftaudit::report::libname $corner]]
            lassign [written $folder $path $corner $cells $out $measured $mpath] problems results
            lappend items {*}$problems
            foreach result $results {
                lassign $result cell table count over found missing cell_centres
                set part $cell/$corner
                incr total $count
                set status [expr {$over > 0 || [llength $missing] > 0 ? "fail" : "pass"}]
                if {$folder eq "lib-all"} {
                    lappend checked $part
                    if {$over > 0 && [llength $missing] == 0 && $cell in $out} {
                        set status out
                    }
                    if {$over > 0 && (![dict exists $worst $part] || [lindex $found 0] > [lindex [dict get $worst $part] 0])} {
                        dict set worst $part [linsert $found end $table]
                    }
                }
                lappend items [list $folder $part $table $status $count $over [describe $count $over $found $missing $cell_centres]]
            }
        }
    }
    lappend items {*}[row_items $rows $corners $checked $worst]
    if {$total == 0} {
        lappend items [list "" "" "" fail 0 0 "no written table has a simulated centre, so nothing was checked"]
    }
    return $items
}

# Failures and results of one written library. build/lib must hold every cell but those
# in OUT, and build/lib-all every cell.
proc ::driftaudit::centres::written {folder path corner cells out measured mpath} {
    set expected {}
    foreach cell $cells {
        if {$folder eq "lib-all" || $cell ni $out} {
            lappend expected $cell
        }
    }
    if {![file exists $path]} {
        if {[llength $expected] == 0} {
            return {{} {}}
        }
        return [list [list [list $folder $corner "" fail 0 0 "no written library $path"]] {}]
    }
    set items {}
    set present [::driftaudit::liberty::present $path $cells]
    foreach cell $expected {
        if {$cell ni $present} {
            lappend items [list $folder $cell/$corner "" fail 0 0 "$cell is not in $path, so its centres are not checked"]
        }
    }
    if {[catch {library $path $present $measured $mpath} results]} {
        return [list [linsert $items end [list $folder $corner "" fail 0 0 $results]] {}]
    }
    return [list $items $results]
}

# Each centre row against the worst centre of its part in build/lib-all
proc ::driftaudit::centres::row_items {rows corners checked worst} {
    variable tolerance
    set items {}
    foreach row $rows {
        if {[dict get $row gate] ne "centre"} continue
        set part [dict get $row part]
        set line [dict get $row line]
        set given [dict get $row error_pct]
        if {[::driftaudit::leftout::corner_of $row] ni $corners} {
            lappend items [list signoff/left_out $part "" unchecked 0 0 "the centre row on line $line is not checked, because its corner is not among those checked"]
            continue
        }
        if {$part ni $checked} {
            lappend items [list signoff/left_out $part "" fail 0 0 "the centre row on line $line cannot be checked, because no table of $part in build/lib-all was"]
            continue
        }
        if {![dict exists $worst $part]} {
            lappend items [list signoff/left_out $part "" fail 0 0 "the centre row on line $line is no longer true: no simulated centre of $part is over the bound"]
            continue
        }
        lassign [dict get $worst $part] excess slew load simulated interpolated error table
        set where [format "%s at slew %.6g ns and load %.6g pF" $table $slew $load]
        if {$error eq ""} {
            lappend items [list signoff/left_out $part "" fail 0 0 [format "the centre row on line %d gives %s %%, but the worst centre is simulated at 0 ns and lies %.2f ps from the table, which no percentage can give (%s)" $line $given [expr {1000.0 * abs($interpolated)}] $where]]
            continue
        }
        if {abs($error - $given) > $tolerance} {
            lappend items [list signoff/left_out $part "" fail 0 0 [format "the centre row on line %d gives %s %%, but the worst centre is %.2f %% off (%s)" $line $given $error $where]]
            continue
        }
        lappend items [list signoff/left_out $part "" pass 0 0 [format "the centre row on line %d holds: the worst centre is %.2f %% off (%s)" $line $error $where]]
    }
    return $items
}

# COMMAND LINE
proc ::driftaudit::centres::run {options} {
    set build [dict get $options build]
    set path [file join $build report centres.csv]
    file delete $path
    if {[catch {
        set rows [::driftaudit::leftout::read [dict get $options leftout]]
        set items [check [dict get $options corners] [dict get $options cells] $build $rows]
    } message]} {
        set items [list [list "" "" "" fail 0 0 $message]]
    }

    set counts [dict create pass 0 fail 0 out 0 unchecked 0]
    set lines [list [::csv::join {library part table status centres over text}]]
    foreach item $items {
        lassign $item folder part table status count over text
        dict incr counts $status
        lappend lines [::csv::join $item]
        set label [string trim "$folder $part $table"]
        if {$status ne "pass"} {
            puts "centres check $status: [expr {$label eq "" ? "" : "$label: "}]$text"
        }
    }
    ::driftaudit::report::write_text $path $lines

    puts [format "centres check: %d passed, %d failed, %d tables over the bound in parts left out, %d rows not checked" \
        [dict get $counts pass] [dict get $counts fail] [dict get $counts out] [dict get $counts unchecked]]
    return [expr {[dict get $counts fail] > 0 ? 1 : 0}]
}
