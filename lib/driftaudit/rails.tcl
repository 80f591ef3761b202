namespace eval ::driftaudit::rails {
    namespace export primaries per_rail booking book book_table
}

# BOOKING
# primary_power pg_pins of a Liberty cell in file order, each with its related_bias_pin
# names
proc ::driftaudit::rails::primaries {cellgroup} {
    set primaries [dict create]
    foreach group [::driftaudit::liberty::groups $cellgroup pg_pin] {
        if {[::driftaudit::liberty::attr $group pg_type ""] ne "primary_power"} continue
        dict set primaries [lindex [dict get $group args] 0] \
            [::driftaudit::liberty::attr $group related_bias_pin ""]
    }
    return $primaries
}

# A cell with more than one primary_power pg_pin has its power written per rail.
proc ::driftaudit::rails::per_rail {cellgroup} {
    return [expr {[dict size [primaries $cellgroup]] > 1}]
}

# The pg_pin that each supply port above 0 V books to: the primary_power pg_pin of the
# same name, or the one whose related_bias_pin names the port. A port at 0 V carries no
# power. A port above 0 V that books to no pg_pin would lose its power, so it is an error.
proc ::driftaudit::rails::booking {primaries supplies cellname} {
    set booking [dict create]
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        if {[dict exists $primaries $port]} {
            dict set booking $port $port
            continue
        }
        set owners [dict keys [dict filter $primaries script {pg biases} {expr {$port in $biases}}]]
        if {[llength $owners] == 0} {
            return -code error "$cellname: supply $port at $volts V books to no primary_power pg_pin ([join [dict keys $primaries] {, }]), neither by name nor as a related_bias_pin"
        }
        if {[llength $owners] > 1} {
            return -code error "$cellname: supply $port is the related_bias_pin of [join $owners { and }], so its power cannot be booked to one rail"
        }
        dict set booking $port [lindex $owners 0]
    }
    foreach pg [dict keys $primaries] {
        if {$pg ni [dict values $booking]} {
            return -code error "$cellname: no supply above 0 V feeds the primary_power pg_pin $pg"
        }
    }
    return $booking
}

# Per-rail sums of FIGURES (supply port to number). Every rail of the booking is given,
# zeros included.
proc ::driftaudit::rails::book {booking figures cellname} {
    set rails [dict create]
    foreach pg [dict values $booking] {
        dict set rails $pg 0.0
    }
    dict for {port value} $figures {
        if {![dict exists $booking $port]} {
            return -code error "$cellname: a figure of supply $port, which books to no rail"
        }
        dict set rails [dict get $booking $port] [expr {[dict get $rails [dict get $booking $port]] + $value}]
    }
    dict for {port pg} $booking {
        if {![dict exists $figures $port]} {
            return -code error "$cellname: no figure of supply $port for rail $pg"
        }
    }
    return $rails
}

# SUM plus TABLE point by point, TABLE alone where SUM is empty
proc ::driftaudit::rails::add_table {sum table apart} {
    if {$sum eq ""} {
        return $table
    }
    if {[dict get $table index_1] ne [dict get $sum index_1] || [dict get $table index_2] ne [dict get $sum index_2]} {
        return -code error $apart
    }
    dict set sum values [lmap mine [dict get $sum values] theirs [dict get $table values] {
        lmap a $mine b $theirs {expr {$a + $b}}
    }]
    return $sum
}

# Table of rail RAIL, the sum of the tables (supply port to table) booked to it
proc ::driftaudit::rails::book_table {booking tables rail cellname} {
    set sum ""
    dict for {port table} $tables {
        if {![dict exists $booking $port]} {
            return -code error "$cellname: an energy table of supply $port, which books to no rail"
        }
    }
    dict for {port pg} $booking {
        if {$pg ne $rail} continue
        if {![dict exists $tables $port]} {
            return -code error "$cellname: no energy table of supply $port for rail $pg"
        }
        set sum [add_table $sum [dict get $tables $port] "$cellname: the energy tables of rail $rail lie on different indices"]
    }
    if {$sum eq ""} {
        return -code error "$cellname: no supply books to rail $rail"
    }
    return $sum
}

# READING SPLIT GROUPS
# GROUPS are the leakage_power or internal_power groups of one when (and related_pin). They
# are either one group without related_pg_pin or one group per rail, each rail once.
proc ::driftaudit::rails::rails_of {groups where} {
    if {[llength $groups] == 0} {
        return -code error "$where: no group"
    }
    set rails {}
    foreach group $groups {
        set rail [::driftaudit::liberty::attr $group related_pg_pin ""]
        if {$rail eq "" && [llength $groups] > 1} {
            return -code error "$where: [llength $groups] groups, one of them without related_pg_pin"
        }
        if {$rail ne "" && $rail in $rails} {
            return -code error "$where: two groups with related_pg_pin $rail"
        }
        lappend rails $rail
    }
    return $rails
}

# Leakage of each when of a cell, summed over its rails
proc ::driftaudit::rails::leakage_sums {cellgroup where} {
    set byWhen [dict create]
    foreach group [::driftaudit::liberty::groups $cellgroup leakage_power] {
        dict lappend byWhen [::driftaudit::liberty::attr $group when ""] $group
    }
    set sums [dict create]
    dict for {when groups} $byWhen {
        rails_of $groups "$where, leakage_power with when '$when'"
        set sum 0.0
        foreach group $groups {
            set value [::driftaudit::liberty::attr $group value ""]
            if {![string is double -strict $value]} {
                return -code error "$where: leakage_power value '$value' with when '$when' is not a number"
            }
            set sum [expr {$sum + $value}]
        }
        dict set sums $when $sum
    }
    return $sums
}

# internal_power groups of PIN related to RELATED with when WHEN
proc ::driftaudit::rails::power_groups {pin related when} {
    return [lmap group [::driftaudit::liberty::groups $pin internal_power] {
        expr {[::driftaudit::liberty::attr $group related_pin ""] eq $related
            && [::driftaudit::liberty::attr $group when ""] eq $when ? $group : [continue]}
    }]
}

# EDGE (rise or fall) table of GROUPS summed over their rails, which must share one index
proc ::driftaudit::rails::summed_table {groups edge where} {
    rails_of $groups $where
    set sum ""
    foreach group $groups {
        set table_group [lindex [::driftaudit::liberty::groups $group ${edge}_power] 0]
        if {$table_group eq ""} {
            return -code error "$where: internal_power has no ${edge}_power"
        }
        set sum [add_table $sum [::driftaudit::liberty::table $table_group] "$where: the ${edge}_power tables of the rails lie on different indices"]
    }
    return $sum
}

# OPENSTA CHECK
# OpenSTA reads each written library with the shifters once as written and once as a copy
# whose rails are summed back into one group per when and related_pin. report_power of
# every shifter must agree between the two at each input duty, and its leakage must be the
# duty-weighted sum of our rails, which no shipped library holds.
namespace eval ::driftaudit::rails {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable shifters {
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    }
    variable duties {0 0.5 1}

    # Off every grid point; an activity of 0.2 per 10 ns period keeps the leakage visible
    # beside the internal power in six digits
    variable slew 0.07
    variable load 0.01
    variable period 10.0
    variable activity 0.2

    variable columns {internal switching leakage total}
}

# Summed copy of one cell: each when of the leakage and each related_pin and when of the
# internal power in one group without related_pg_pin
proc ::driftaudit::rails::summed_cell {cellgroup} {
    set cellname [lindex [dict get $cellgroup args] 0]
    set sums [leakage_sums $cellgroup $cellname]
    set items {}
    set done {}
    foreach item [dict get $cellgroup items] {
        lassign $item kind value
        if {$kind eq "group" && [dict get $value type] eq "leakage_power"} {
            set when [::driftaudit::liberty::attr $value when ""]
            if {$when in $done} continue
            lappend done $when
            set value [::driftaudit::writer::drop_attr $value related_pg_pin]
            set value [::driftaudit::writer::set_attr $value value [::driftaudit::writer::number [dict get $sums $when]]]
            lappend items [list group $value]
            continue
        }
        if {$kind eq "group" && [dict get $value type] eq "pin"} {
            set item [list group [summed_pin $value $cellname]]
        }
        lappend items $item
    }
    dict set cellgroup items $items
    return $cellgroup
}

proc ::driftaudit::rails::summed_pin {pin cellname} {
    set name [lindex [dict get $pin args] 0]
    set items {}
    set done {}
    foreach item [dict get $pin items] {
        lassign $item kind value
        if {$kind ne "group" || [dict get $value type] ne "internal_power"} {
            lappend items $item
            continue
        }
        set related [::driftaudit::liberty::attr $value related_pin ""]
        set when [::driftaudit::liberty::attr $value when ""]
        if {[list $related $when] in $done} continue
        lappend done [list $related $when]
        set groups [power_groups $pin $related $when]
        set where "$cellname pin $name, internal_power related to '$related' when '$when'"
        set merged {}
        foreach entry [dict get [::driftaudit::writer::drop_attr $value related_pg_pin] items] {
            lassign $entry entrykind table
            if {$entrykind eq "group" && [dict get $table type] in {rise_power fall_power}} {
                set edge [string range [dict get $table type] 0 3]
                set summed [summed_table $groups $edge $where]
                set rows [lmap row [dict get $summed values] {::driftaudit::writer::index $row}]
                set tableitems [lmap tableitem [dict get $table items] {
                    expr {[lindex $tableitem 0] eq "complex" && [lindex $tableitem 1] eq "values"
                        ? [list complex values $rows] : $tableitem}
                }]
                dict set table items $tableitems
                set entry [list group $table]
            }
            lappend merged $entry
        }
        dict set value items $merged
        lappend items [list group $value]
    }
    dict set pin items $items
    return $pin
}

# Writes the summed copy of the library at PATH to OUT
proc ::driftaudit::rails::summed_library {path out} {
    set cells [::driftaudit::liberty::present $path [::driftaudit::cells::names]]
    set library [::driftaudit::liberty::read $path $cells]
    set header [dict get $library header]
    set items [dict get $header items]
    foreach cell $cells {
        lappend items [list group [summed_cell [dict get $library cells $cell]]]
    }
    dict set header items $items
    return [::driftaudit::report::write_text -nonewline $out [list [::driftaudit::liberty::format $header]]]
}

# NETLIST AND SCRIPT
# One instance of each shifter, its A from an input port and its X to an output port
proc ::driftaudit::rails::netlist {cells} {
    set ports {}
    set lines {}
    set index 0
    foreach cell $cells {
        incr index
        lappend ports a$index x$index
        lappend lines "  input a$index;" "  output x$index;"
        lappend instances "  $cell u$index (.A(a$index), .X(x$index));"
    }
    return [join [concat [list "module rails ([join $ports {, }]);"] $lines $instances [list endmodule]] \n]
}

proc ::driftaudit::rails::script {libs} {
    variable duties
    variable slew
    variable load
    variable period
    variable activity
    set lines {}
    foreach lib $libs {
        lappend lines [list read_liberty $lib]
    }
    lappend lines report_units "read_verilog rails.v" "link_design rails" \
        "create_clock -name rails -period $period" \
        "set_input_transition $slew \[all_inputs\]" \
        "set_load $load \[all_outputs\]"
    foreach duty $duties {
        lappend lines "set_power_activity -input_ports \[all_inputs\] -activity $activity -duty $duty" \
            "puts \"DA duty $duty\"" \
            "report_power -instances \[get_cells *\] -digits 6"
    }
    return [join $lines \n]
}

# REPORT
# Powers in W of every instance at each duty, as duty -> instance -> column -> value
proc ::driftaudit::rails::report_powers {text instances} {
    variable duties
    variable columns
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set powers [dict create]
    set duty ""
    set table 0
    set number_line 0
    foreach line [split $text \n] {
        incr number_line
        if {[regexp {^\s*(Warning|Error)\M} $line]} {
            return -code error "OpenSTA: [string trim $line]"
        }
        if {[regexp {^DA duty (\S+)$} $line -> duty]} {
            if {$duty ni $duties || [dict exists $powers $duty]} {
                return -code error "OpenSTA report line $number_line: duty '$duty' is not one asked for once"
            }
            dict set powers $duty [dict create]
            set table 0
            continue
        }
        if {$duty eq ""} continue
        if {[regexp {^-+$} [string trim $line]]} {
            set table 1
            continue
        }
        if {!$table} continue
        if {[string trim $line] eq ""} {
            set table 0
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\S+)\\s*\$" $line -> internal switching leakage total instance]} {
            return -code error "OpenSTA report line $number_line does not read as four powers and an instance: [string trim $line]"
        }
        if {[dict exists $powers $duty $instance]} {
            return -code error "OpenSTA report gives $instance twice at duty $duty"
        }
        dict set powers $duty $instance [dict create internal $internal switching $switching leakage $leakage total $total]
    }
    foreach wanted $duties {
        if {![dict exists $powers $wanted]} {
            return -code error "OpenSTA report has no power table at duty $wanted"
        }
        foreach instance $instances {
            if {![dict exists $powers $wanted $instance]} {
                return -code error "OpenSTA report has no total of $instance at duty $wanted"
            }
        }
    }
    return $powers
}

# COMPARISON
# Equal within two units of the sixth decimal of the larger value's mantissa. OpenSTA
# keeps Liberty values in single precision (a part in 1.7e7), so rails read apart and
# summed in one table differ by up to about one unit before report_power -digits 6
# rounds each figure, which adds up to one more (1.14 units for isowell_4 at ss_n40C_1v28
# in the CI sample).
proc ::driftaudit::rails::agree {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            return -code error "expected number but got \"$value\""
        }
    }
    set larger [expr {max(abs($first), abs($second))}]
    if {$larger == 0} {
        return [list 1 0.0]
    }
    set bound [expr {2.0 * pow(10, floor(log10($larger)) - 6)}]
    return [list [expr {abs($first - $second) <= $bound * (1 + 1e-9)}] $bound]
}

# Leakage in W that OpenSTA should give CELL of LIB at input duty DUTY
proc ::driftaudit::rails::expected_leakage {cellgroup duty scale where} {
    set total 0.0
    dict for {when value} [leakage_sums $cellgroup $where] {
        set share 0.0
        foreach level {0 1} weight [list [expr {1.0 - $duty}] $duty] {
            if {[::driftaudit::cells::evaluate $when [list A $level]]} {
                set share [expr {$share + $weight}]
            }
        }
        set total [expr {$total + $share * $value * $scale}]
    }
    return $total
}

# Results of one library: the split and summed runs against each other, and the split
# run's leakage against our rails
proc ::driftaudit::rails::compare {corner cells split summed libcells scale} {
    variable duties
    variable columns
    set results {}
    foreach duty $duties {
        set index 0
        foreach cell $cells {
            incr index
            set instance u$index
            set part "$corner/[string map {sky130_fd_sc_hd__ {}} $cell]/duty $duty"
            set texts {}
            set status pass
            foreach column $columns {
                set ours [dict get $split $duty $instance $column]
                set theirs [dict get $summed $duty $instance $column]
                lassign [agree $ours $theirs] same bound
                if {!$same} {
                    set status fail
                    lappend texts [format "%s %s W per rail against %s W summed (bound %.1e W)" $column $ours $theirs $bound]
                }
            }
            set wanted [expected_leakage [dict get $libcells $cell] $duty $scale "$corner $cell"]
            set reported [dict get $split $duty $instance leakage]
            lassign [agree $reported $wanted] same bound
            if {!$same} {
                set status fail
                lappend texts [format "leakage %s W, not the %.6e W that our rails weighted by the duty give" $reported $wanted]
            }
            if {$status eq "pass"} {
                set texts [list [format "total %s W, leakage %s W, the same with the rails summed" \
                    [dict get $split $duty $instance total] $reported]]
            }
            lappend results [dict create part $part status $status text [join $texts {; }]]
        }
    }
    return $results
}

proc ::driftaudit::rails::opensta {folder libs cells} {
    set sta [::driftaudit::cycle::tool sta]
    ::driftaudit::report::write_text [file join $folder rails.v] [list [netlist $cells]]
    set name [file rootname [file tail [lindex $libs end]]]
    ::driftaudit::report::write_text [file join $folder $name.tcl] [list [script $libs]]
    set text [::driftaudit::cycle::execute $folder $name.txt [list $sta -no_init -no_splash -exit $name.tcl]]
    set instances {}
    for {set index 1} {$index <= [llength $cells]} {incr index} {
        lappend instances u$index
    }
    return [report_powers $text $instances]
}

# One written library
proc ::driftaudit::rails::library {corner path folder} {
    variable shifters
    set cells [lmap cell $shifters {expr {$cell in [::driftaudit::liberty::present $path $shifters] ? $cell : [continue]}}]
    if {[llength $cells] == 0} {
        return {}
    }
    set library [::driftaudit::liberty::read $path $cells]
    set unit [::driftaudit::liberty::attr [dict get $library header] leakage_power_unit ""]
    if {$unit ne "1nW"} {
        return -code error "$path: leakage_power_unit is '$unit', and the check reads 1nW only"
    }
    foreach cell $cells {
        set group [dict get $library cells $cell]
        set railed [lmap leak [::driftaudit::liberty::groups $group leakage_power] {
            expr {[::driftaudit::liberty::attr $leak related_pg_pin ""] ne "" ? 1 : [continue]}
        }]
        if {[llength $railed] == 0} {
            return -code error "$path: $cell has no leakage_power with related_pg_pin, so its power is not written per rail"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder [file rootname [file tail $path]]_summed.lib]
    summed_library $path $copy
    set shipped [::driftaudit::corners::libfile $corner]
    set split [opensta $folder [list $shipped [file normalize $path]] $cells]
    set summed [opensta $folder [list $shipped [file normalize $copy]] $cells]
    return [compare $corner $cells $split $summed [dict get $library cells] 1e-9]
}

# COMMAND
proc ::driftaudit::rails::run {build corners leftoutPath} {
    variable shifters
    set rows [::driftaudit::leftout::read $leftoutPath]
    set out [::driftaudit::leftout::corners $rows]
    set results {}
    foreach corner $corners {
        if {$corner in $out} {
            puts "rails check: $corner not checked, $leftoutPath leaves the whole corner out"
            continue
        }
        set listed [::driftaudit::leftout::cells $rows $corner]
        set path [file join $build lib $corner lpflow__$corner.lib]
        if {![file isfile $path]} {
            lappend results [dict create part $corner status fail text "no written library $path"]
            continue
        }
        set present [::driftaudit::liberty::present $path $shifters]
        foreach cell $shifters {
            if {$cell ni $present && $cell ni $listed} {
                lappend results [dict create part $corner/$cell status fail \
                    text "absent from $path, and $leftoutPath names neither the cell at $corner nor the corner"]
            }
        }
        if {[catch {library $corner $path [file join $build rails $corner]} found]} {
            lappend results [dict create part $corner status fail text $found]
            continue
        }
        lappend results {*}$found
    }
    set compared [lmap result $results {expr {[string match "*/duty *" [dict get $result part]] ? 1 : [continue]}}]
    if {[llength $compared] == 0} {
        lappend results [dict create part rails status fail text "no shifter of any written library was compared"]
    }
    set lines {}
    set failed 0
    foreach result $results {
        lappend lines "rails check [dict get $result status]: [dict get $result part]: [dict get $result text]"
        if {[dict get $result status] ne "pass"} { incr failed }
    }
    foreach line $lines {
        puts $line
    }
    set passed [expr {[llength $results] - $failed}]
    puts "rails check: $passed passed, $failed failed"
    file mkdir [file join $build report]
    ::driftaudit::report::write_text [file join $build report rails.txt] $lines
    return [expr {$failed > 0 ? 1 : 0}]
}
