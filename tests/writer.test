package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table models netlist plan rails writer report} {
    source [file join $root lib driftaudit $module.tcl]
}

set scratch [fileutil::maketempdir -prefix driftaudit_writer]
set corner [::driftaudit::corners::get tt_025C_1v80_lv1v20]
set command "bin/driftaudit characterise -corners {tt_025C_1v80_lv1v20}"
set top 125
set kitCells [list sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_inputiso1p_1 \
    sky130_fd_sc_hd__lpflow_inputiso0n_1]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] $kitCells]
set header [dict get $kit header]

# HELPERS

proc shipped {cell} {
    return [dict get $::kit cells $cell]
}

proc pin_of {group name} {
    return [lindex [::driftaudit::liberty::groups $group pin $name] 0]
}

# Index with the midpoint of its fourth interval added, as a refinement would
proc refined {axis} {
    set middle [format %.7f [expr {([lindex $axis 3] + [lindex $axis 4]) / 2.0}]]
    return [lsort -real [concat $axis $middle]]
}

# The when of each input, as pin_figures gives it for the cell's function
set quietWhen {
    sky130_fd_sc_hd__lpflow_isobufsrc_8 {A SLEEP SLEEP !A}
    sky130_fd_sc_hd__lpflow_inputiso1p_1 {A SLEEP SLEEP A}
    sky130_fd_sc_hd__lpflow_inputiso0n_1 {A !SLEEP_B SLEEP_B !A}
}

# Every entry of every table distinct and far from the kit: delays from 1000 ns up,
# slews from 0.5 ns up in steps of 0.1 ps, all below every output max_transition. Power
# figures are far from the kit too: leakage from 2000 nW, capacitance from 3000 pF, arc
# energy from 4000 pJ and input-pin energy from 5000 pJ. LIBRARY is the shipped file
# read, tt_025C_1v80 unless given.
proc measured_record {cell {library ""}} {
    if {$library eq ""} {
        set library $::kit
    }
    set header [dict get $library header]
    set shipped [dict get $library cells $cell]
    set arcs {}
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        if {[::driftaudit::liberty::attr $pin direction] ne "output"} continue
        set output [lindex [dict get $pin args] 0]
        foreach timing [::driftaudit::liberty::groups $pin timing] {
            set kit [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $timing cell_rise] 0] $header]
            set index_1 [refined [dict get $kit index_1]]
            set index_2 [refined [dict get $kit index_2]]
            set added {}
            foreach axis {index_1 index_2} {
                foreach value [set $axis] {
                    if {$value ni [dict get $kit $axis]} {
                        lappend added [list $axis $value]
                    }
                }
            }
            foreach edge {rise fall} {
                set table [incr ::tableCount]
                set delays {}
                set slews {}
                set energies {}
                for {set i 0} {$i < [llength $index_1]} {incr i} {
                    set delay_row {}
                    set slew_row {}
                    set energy_row {}
                    for {set j 0} {$j < [llength $index_2]} {incr j} {
                        lappend delay_row [expr {1000 + 100 * $table + 10 * $i + $j}]
                        lappend slew_row [format %.4f [expr {0.5 + 0.0001 * (100 * $table + 10 * $i + $j)}]]
                        lappend energy_row [expr {4000 + 100 * $table + 10 * $i + $j}]
                    }
                    lappend delays $delay_row
                    lappend slews $slew_row
                    lappend energies $energy_row
                }
                lappend arcs [dict create pin [::driftaudit::liberty::attr $timing related_pin] \
                    output $output when [::driftaudit::liberty::attr $timing when ""] edge $edge tables [dict create \
                    delay [dict create index_1 $index_1 index_2 $index_2 values $delays] \
                    slew [dict create index_1 $index_1 index_2 $index_2 values $slews] \
                    energy [dict create index_1 $index_1 index_2 $index_2 values $energies]] \
                    added $added]
            }
        }
    }

    # Input pins and leakage
    set pins [dict create]
    set inputs {}
    foreach {name when} [dict get $::quietWhen $cell] {
        set count [incr ::tableCount]
        set group [pin_of $shipped $name]
        set power [lindex [::driftaudit::liberty::groups $group internal_power] 0]
        set slews [dict get [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power rise_power] 0] $header] index_1]
        set tables [dict create]
        foreach edge {rise fall} offset {0 50} {
            set row {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                lappend row [expr {5000 + 100 * $count + $offset + $i}]
            }
            dict set tables $edge [dict create index_1 $slews index_2 {} values [list $row]]
        }
        dict set pins $name [dict create capacitance [dict create rise [expr {3000 + $count}] \
            fall [expr {3000.5 + $count}]] power $tables when $when]
        lappend inputs $name
    }
    set leakage [dict create]
    foreach state [::driftaudit::cells::assignments [lsort $inputs]] {
        dict set leakage $state [expr {2000 + [incr ::tableCount]}]
    }
    return [dict create status ok failures {} arcs $arcs pins $pins leakage $leakage]
}
set tableCount 0

set measured [dict create]
foreach cell $kitCells {
    dict set measured $cell [measured_record $cell]
}

proc measured_arc {arcs related when edge} {
    foreach arc $arcs {
        if {[dict get $arc pin] eq $related && [dict get $arc when] eq $when && [dict get $arc edge] eq $edge} {
            return $arc
        }
    }
    error "no measured arc $related $when $edge"
}

# Entries as numbers, index points within SPAN
proc same_table {read wanted {span 1e-7}} {
    foreach axis {index_1 index_2} {
        if {[llength [dict get $read $axis]] != [llength [dict get $wanted $axis]]} {
            return "$axis has [llength [dict get $read $axis]] points, not [llength [dict get $wanted $axis]]"
        }
        foreach a [dict get $read $axis] b [dict get $wanted $axis] {
            if {abs($a - $b) > $span} {
                return "$axis point $a, not $b"
            }
        }
    }
    foreach row [dict get $read values] wanted_row [dict get $wanted values] {
        foreach a $row b $wanted_row {
            if {$a != $b} {
                return "entry $a, not $b"
            }
        }
    }
    return ""
}

# Attribute names and group types anywhere below a group
proc names_below {group} {
    set names {}
    foreach item [dict get $group items] {
        switch -- [lindex $item 0] {
            attr { lappend names [lindex $item 1] }
            group {
                lappend names [dict get [lindex $item 1] type] {*}[names_below [lindex $item 1]]
            }
        }
    }
    return $names
}

# Written max_capacitance of X of the isolation cell for a set of slew tables, one per
# arc in the order A rise, A fall, SLEEP rise, SLEEP fall.
proc max_capacitance_of {tables {cell ""}} {
    if {$cell eq ""} {
        set cell [shipped $::iso1p]
    }
    set delay [dict create index_1 {0.01 1.5} index_2 {0.001 0.1} values {{0.1 0.2} {0.3 0.4}}]
    set power [lindex [::driftaudit::liberty::groups [pin_of [shipped $::iso1p] X] internal_power] 0]
    set energy [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power rise_power] 0]]
    set arcs {}
    foreach table $tables {pin when edge} {A {} rise A {} fall SLEEP {} rise SLEEP {} fall} {
        lappend arcs [dict create pin $pin output X when $when edge $edge added {} \
            tables [dict create delay $delay slew $table energy $energy]]
    }
    set record [dict get $::measured $::iso1p]
    dict set record arcs $arcs
    set written [lindex [::driftaudit::writer::cell $cell $record $::header {}] 0]
    return [format %.7f [::driftaudit::liberty::attr [pin_of $written X] max_capacitance]]
}

# Rows at input slews 0.01, 0.5, 1.5 and 3.0 ns over loads 0.001, 0.05 and 0.1 pF; ROW
# is the one at 1.5 ns, the input max_transition, and LAST the one past it.
proc slew_table {row {last {2.0 3.0 4.0}} {loads {0.001 0.05 0.1}}} {
    return [dict create index_1 {0.01 0.5 1.5 3.0} index_2 $loads \
        values [list {0.1 0.2 0.3} {0.1 0.2 0.3} $row $last]]
}

set flat [slew_table {0.3 0.3 0.3}]

# X of inputiso1p has max_transition 1.5039020 ns and max_capacitance 0.1648050 pF.
# R1 crosses at 0.05 + (1.503902 - 1.0) / 0.6 * 0.05 = 0.0919918 pF,
# R2 at 0.05 + (1.503902 - 0.9) / 0.65 * 0.05 = 0.0964540 pF.
set reach_1 [slew_table {0.3 1.0 1.6}]
set reach_2 [slew_table {0.3 0.9 1.55}]

# Shipped cell with one input's max_transition replaced
proc with_input_limit {pin value} {
    set cell [shipped $::iso1p]
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
                && [lindex [dict get [lindex $item 1] args] 0] eq $pin} {
            set item [list group [::driftaudit::writer::set_attr [lindex $item 1] max_transition $value]]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

# ROUND TRIP
set path [::driftaudit::writer::library [file join $scratch lib lpflow__tt_025C_1v80_lv1v20.lib] \
    $header $corner [lmap cell $kitCells {shipped $cell}] $measured $command $top]
set written [::driftaudit::liberty::read $path $kitCells]
set writtenInfo [::driftaudit::liberty::header_info $written]
set kitInfo [::driftaudit::liberty::header_info $kit]

# Every written table against its measured one, index points within SPAN
proc table_problems {span} {
    global kitCells measured written
    set problems {}
    set count 0
    foreach cell $kitCells {
        set arcs [dict get $measured $cell arcs]
        set number 0
        foreach timing [::driftaudit::liberty::groups [pin_of [dict get $written cells $cell] X] timing] {
            foreach {type edge kind} {cell_rise rise delay cell_fall fall delay
                    rise_transition rise slew fall_transition fall slew} {
                set wanted [dict get [measured_arc $arcs [::driftaudit::liberty::attr $timing related_pin] \
                    [::driftaudit::liberty::attr $timing when ""] $edge] tables $kind]
                set read [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $timing $type] 0] \
                    [dict get $written header]]
                set problem [same_table $read $wanted $span]
                if {$problem ne ""} {
                    lappend problems "$cell timing $number $type: $problem"
                }
                incr count
            }
            incr number
        }
    }
    return [list $count $problems]
}

test writer-tables {every delay and transition table comes back as measured, entry by entry, on its own index to 1e-7} -body {
    table_problems 1e-7
} -result {24 {}}

# Kit load points such as 0.00345385 pF carry eight decimals.
test writer-index-digits {every index point comes back as measured to 1e-12} -body {
    lsort -unique [lmap problem [lindex [table_problems 1e-12] 1] {regsub {^.*: } $problem {}}]
} -result {}

test writer-maxcap-written {slews below max_transition keep the shipped max_capacitance in the file} -body {
    lmap cell $kitCells {
        ::driftaudit::liberty::attr [pin_of [dict get $written cells $cell] X] max_capacitance
    }
} -result {0.4202370000 0.1648050000 0.1583960000}

# Capacitance, leakage and energy values with their names, anywhere below a group
proc power_figures {group} {
    set figures {}
    foreach item [dict get $group items] {
        lassign $item kind name value
        if {$kind eq "attr" && $name in {capacitance rise_capacitance fall_capacitance
                value cell_leakage_power}} {
            lappend figures $name [::driftaudit::liberty::attr $group $name]
        }
        if {$kind ne "group"} continue
        if {[dict get $name type] in {rise_power fall_power}} {
            foreach row [dict get [::driftaudit::liberty::table $name] values] {
                foreach entry $row {
                    lappend figures [dict get $name type] $entry
                }
            }
            continue
        }
        lappend figures {*}[power_figures $name]
    }
    return $figures
}

# Every measured power figure is 1000 or more and every kit one below 1.
test writer-unmeasured-removed {no kit capacitance, leakage or internal power value is left in any cell} -body {
    set left {}
    set kinds [dict create]
    foreach cell $kitCells {
        foreach {name value} [power_figures [dict get $written cells $cell]] {
            dict incr kinds $name
            if {$value < 1000} {
                lappend left "$cell $name $value"
            }
        }
    }
    list [lsort [dict keys $kinds]] $left
} -result {{capacitance cell_leakage_power fall_capacitance fall_power rise_capacitance rise_power value} {}}

# Kit power index points differ from the timing index in the 8th digit, so index points are
# compared to 1e-6.
test writer-power-tables {every output power table comes back as the arc's energy, entry by entry} -body {
    set problems {}
    set count 0
    foreach cell $kitCells {
        set arcs [dict get $measured $cell arcs]
        foreach power [::driftaudit::liberty::groups [pin_of [dict get $written cells $cell] X] internal_power] {
            set related [::driftaudit::liberty::attr $power related_pin]
            set when [::driftaudit::liberty::attr $power when ""]
            foreach edge {rise fall} {
                set wanted [dict get [measured_arc $arcs $related $when $edge] tables energy]
                set read [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]]
                set problem [same_table $read $wanted 1e-6]
                if {$problem ne ""} {
                    lappend problems "$cell $related ${edge}_power: $problem"
                }
                incr count
            }
        }
    }
    list $count $problems
} -result {12 {}}

test writer-pin-figures {every input pin comes back with its capacitances, when and energy} -body {
    set problems {}
    foreach cell $kitCells {
        dict for {name figures} [dict get $measured $cell pins] {
            set pin [pin_of [dict get $written cells $cell] $name]
            set rise [dict get $figures capacitance rise]
            set fall [dict get $figures capacitance fall]
            foreach attribute {capacitance rise_capacitance fall_capacitance} value [list [expr {($rise + $fall) / 2.0}] $rise $fall] {
                if {[::driftaudit::liberty::attr $pin $attribute] != $value} {
                    lappend problems "$cell $name $attribute [::driftaudit::liberty::attr $pin $attribute], not $value"
                }
            }
            set power [lindex [::driftaudit::liberty::groups $pin internal_power] 0]
            if {[::driftaudit::liberty::attr $power when] ne [dict get $figures when]} {
                lappend problems "$cell $name when [::driftaudit::liberty::attr $power when]"
            }
            foreach edge {rise fall} {
                set read [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power ${edge}_power] 0]]
                foreach a [lindex [dict get $read values] 0] b [lindex [dict get $figures power $edge values] 0] {
                    if {$a eq "" || $b eq "" || $a != $b} {
                        lappend problems "$cell $name ${edge}_power entry $a, not $b"
                    }
                }
            }
        }
    }
    set problems
} -result {}

test writer-leakage {each leakage state comes back as measured and cell_leakage_power as their mean} -body {
    set problems {}
    foreach cell $kitCells {
        set group [dict get $written cells $cell]
        set values {}
        foreach power [::driftaudit::liberty::groups $group leakage_power] {
            set when [::driftaudit::liberty::attr $power when]
            set state {}
            foreach factor [split $when &] {
                dict set state [string trimleft $factor !] [expr {[string index $factor 0] ne "!"}]
            }
            set wanted [dict get $measured $cell leakage [lsort -stride 2 -index 0 $state]]
            set value [::driftaudit::liberty::attr $power value]
            if {$value != $wanted} {
                lappend problems "$cell $when $value, not $wanted"
            }
            lappend values $value
        }
        set mean [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
        if {abs([::driftaudit::liberty::attr $group cell_leakage_power] - $mean) > 1e-9} {
            lappend problems "$cell cell_leakage_power [::driftaudit::liberty::attr $group cell_leakage_power], not $mean"
        }
        if {[llength $values] != 4} {
            lappend problems "$cell has [llength $values] leakage states"
        }
    }
    set problems
} -result {}

test writer-main-rail {VPWR has std_cell_main_rail true and VGND has none} -body {
    lmap cell $kitCells {
        set group [dict get $written cells $cell]
        list [::driftaudit::liberty::attr [lindex [::driftaudit::liberty::groups $group pg_pin VPWR] 0] std_cell_main_rail ""] \
            [::driftaudit::liberty::attr [lindex [::driftaudit::liberty::groups $group pg_pin VGND] 0] std_cell_main_rail ""]
    }
} -result {{true {}} {true {}} {true {}}}

# ALWAYS-ON WELL
set alwaysOn [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] \
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_isobufsrc_8}]

proc bias_pins {cell} {
    set result {}
    foreach group [::driftaudit::liberty::groups $cell pg_pin] {
        lappend result [lindex [dict get $group args] 0] [::driftaudit::liberty::attr $group related_bias_pin ""]
    }
    return $result
}

test writer-always-on-shipped {the shipped clkinvkapwr_1 gives VPB to VPWR and none to KAPWR} -body {
    dict filter [bias_pins [dict get $alwaysOn cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1]] key KAPWR VPWR
} -result {KAPWR {} VPWR VPB}

test writer-always-on-moved {an always-on cell carries VPB on KAPWR and none on VPWR} -body {
    set cell [::driftaudit::writer::always_on_bias [dict get $alwaysOn cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1]]
    dict filter [bias_pins $cell] key KAPWR VPWR
} -result {KAPWR VPB VPWR {}}

test writer-always-on-other {a cell without always_on keeps its pg_pins as shipped} -body {
    set cell [dict get $alwaysOn cells sky130_fd_sc_hd__lpflow_isobufsrc_8]
    expr {[::driftaudit::writer::always_on_bias $cell] eq $cell}
} -result 1

test writer-voltage-map {the shifter input rails are at 1.2 V and VPWR at 1.8 V} -body {
    set map [dict get $writtenInfo voltage_map]
    list [dict get $map VPWRIN] [dict get $map LOWLVPWR] [dict get $map VPWR] [dict get $map VGND]
} -result {1.2 1.2 1.8 0.0}

test writer-operating-conditions {operating conditions carry the corner name, 1.8 V and 25 C} -body {
    set conditions [dict get $writtenInfo operating_conditions]
    list [dict get $writtenInfo default_operating_conditions] \
        [llength [::driftaudit::liberty::groups [dict get $written header] operating_conditions tt_025C_1v80_lv1v20]] \
        [dict get $conditions voltage] [dict get $conditions temperature] \
        [dict get $writtenInfo nom_voltage] [dict get $writtenInfo nom_temperature]
} -result {tt_025C_1v80_lv1v20 1 1.8 25.0 1.8 25.0}

test writer-thresholds {thresholds and slew derate equal the shipped header} -body {
    set differ {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {[dict get $writtenInfo $name] != [dict get $kitInfo $name]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test writer-first-line {the file opens with a comment naming the command} -body {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set end [string first */ $text]
    list [string range $text 0 1] [expr {[string first $command [string range $text 0 $end]] >= 0}]
} -result {/* 1}

# FIRST COMMENT
set isowell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set hot [::driftaudit::corners::get ss_150C_1v60_lv1v20]

test writer-comment-crossing {the crossing corner names models and netlists and no extrapolation} -body {
    ::driftaudit::writer::comment $command $corner [list $iso1p $isowell] $top
} -result "/* Written by driftaudit from its own ngspice runs: $command
   Device models from sky130A/libs.tech/combined/sky130.lib.spice, section tt.
   Netlists from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with $isowell simulated on a copy whose a_424_82# is joined to VGND. */"

test writer-comment-hot {the hot corner states that every figure is a model extrapolation} -body {
    ::driftaudit::writer::comment $command $hot [list $iso1p $isowell] $top
} -result "/* Written by driftaudit from its own ngspice runs: $command
   Device models from sky130A/libs.tech/combined/sky130.lib.spice, section ss.
   Netlists from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with $isowell simulated on a copy whose a_424_82# is joined to VGND.
   At 150 C this corner lies above the models' 125 C, so every figure in this file is a model extrapolation. */"

test writer-comment-at-top {a corner exactly at the models' top is no extrapolation} -body {
    string match *extrapolation* [::driftaudit::writer::comment $command $hot [list $iso1p] 150]
} -result 0

test writer-comment-past-top {a corner one degree past the models' top is an extrapolation} -body {
    string match *extrapolation* [::driftaudit::writer::comment $command $hot [list $iso1p] 149]
} -result 1

test writer-comment-no-join {without isowell_4 the netlists carry no join} -body {
    lindex [split [::driftaudit::writer::comment $command $corner [list $iso1p] $top] \n] 2
} -result {   Netlists from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. */}

test writer-comment-no-pdk-path {the written comment holds no absolute kit path} -body {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set comment [string range $text 0 [string first */ $text]]
    list [string first [::driftaudit::corners::pdk_root] $comment] [string match "*section tt.*" $comment]
} -result {-1 1}

test writer-comment-outside-pdk {a kit path outside the PDK root fails} -body {
    ::driftaudit::writer::kit_relative /nokit/sky130A/libs.tech/combined/sky130.lib.spice
} -returnCodes error -result "/nokit/sky130A/libs.tech/combined/sky130.lib.spice does not lie under the PDK root [::driftaudit::corners::pdk_root]"

# MAX CAPACITANCE
test writer-maxcap-reach {a slew crossing max_transition below the shipped load sets the crossing load} -body {
    max_capacitance_of [list $reach_1 $flat $flat $flat]
} -result 0.0919918

test writer-maxcap-least-first {of two crossings the smaller load is written, smaller one first} -body {
    max_capacitance_of [list $reach_1 $reach_2 $flat $flat]
} -result 0.0919918

test writer-maxcap-least-last {of two crossings the smaller load is written, smaller one last} -body {
    max_capacitance_of [list $flat $flat $reach_2 $reach_1]
} -result 0.0919918

test writer-maxcap-never {a slew that never reaches max_transition keeps the shipped value} -body {
    max_capacitance_of [list $flat $flat $flat $flat]
} -result 0.1648050

test writer-maxcap-past-input-limit {a crossing only at an input slew above 1.5 ns is ignored} -body {
    max_capacitance_of [list [slew_table {0.3 0.3 0.3} {0.3 1.2 1.8}] $flat $flat $flat]
} -result 0.1648050

# The input max_transition of 1.5 ns lies a quarter into the last slew interval, where
# the row is 0.75 * {0.2 0.8 1.4} + 0.25 * {0.6 1.6 2.2} = {0.3 1.0 1.6}, the row of R1.
test writer-maxcap-off-grid {a crossing on an interpolated input slew row in the last intervals} -body {
    set table [dict create index_1 {0.01 0.5 1.0 3.0} index_2 {0.001 0.05 0.1} \
        values {{0.1 0.2 0.3} {0.1 0.2 0.3} {0.2 0.8 1.4} {0.6 1.6 2.2}}]
    max_capacitance_of [list $table $flat $flat $flat]
} -result 0.0919918

# Crossing on a grid load, 0.001 pF below and above the shipped 0.164805 pF
test writer-maxcap-just-below {a crossing at 0.164804 pF is written} -body {
    max_capacitance_of [list [slew_table {0.2 1.503902 2.0} {2.0 3.0 4.0} {0.001 0.164804 0.3}] $flat $flat $flat]
} -result 0.1648040

test writer-maxcap-just-above {a crossing at 0.164806 pF keeps the shipped value} -body {
    max_capacitance_of [list [slew_table {0.2 1.503902 2.0} {2.0 3.0 4.0} {0.001 0.164806 0.3}] $flat $flat $flat]
} -result 0.1648050

# A arcs cross at 1.5 ns input slew; at 0.9 ns their slew stays below the limit.
test writer-maxcap-own-input-limit {each arc is held to its own related pin's max_transition, the other input at 0.9 ns} -body {
    max_capacitance_of [list $reach_1 $reach_1 $flat $flat] [with_input_limit SLEEP 0.9000000000]
} -result 0.0919918

test writer-maxcap-own-input-limit-low {an arc whose related pin stops at 0.9 ns ignores its crossing at 1.5 ns} -body {
    max_capacitance_of [list $reach_1 $reach_1 $flat $flat] [with_input_limit A 0.9000000000]
} -result 0.1648050

test writer-maxcap-no-input-limit {a related input without max_transition and no header default fails} -body {
    set saved $::header
    set ::header [::driftaudit::writer::drop_attr $::header default_max_transition]
    set cell [shipped $::iso1p]
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [lindex [dict get [lindex $item 1] args] 0] eq "SLEEP"} {
            set item [list group [::driftaudit::writer::drop_attr [lindex $item 1] max_transition]]
        }
        lappend items $item
    }
    dict set cell items $items
    max_capacitance_of [list $flat $flat $flat $flat] $cell
} -cleanup {
    set ::header $saved
} -returnCodes error -result {input SLEEP has no max_transition}

proc without_output_limit {} {
    set cell [shipped $::iso1p]
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [lindex [dict get [lindex $item 1] args] 0] eq "X"} {
            set item [list group [::driftaudit::writer::drop_attr [lindex $item 1] max_transition]]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

# With no max_transition on X, Liberty's default_max_transition of the header (1.5 ns)
# holds: R1 crosses at 0.05 + (1.5 - 1.0) / 0.6 * 0.05 = 0.0916667 pF.
test writer-maxcap-default-output-limit {an output without max_transition is held to the header's default_max_transition} -body {
    max_capacitance_of [list $reach_1 $flat $flat $flat] [without_output_limit]
} -result 0.0916667

test writer-maxcap-no-output-limit {an output without max_transition and no header default fails} -body {
    set saved $::header
    set ::header [::driftaudit::writer::drop_attr $::header default_max_transition]
    max_capacitance_of [list $reach_1 $flat $flat $flat] [without_output_limit]
} -cleanup {
    set ::header $saved
} -returnCodes error -match glob -result {*X*max_transition*}

test writer-maxcap-over-at-smallest-load {a slew already above max_transition at the smallest load fails} -body {
    max_capacitance_of [list [dict create index_1 {0.01 1.5} index_2 {0.001 0.1} values {{1.6 1.7} {1.6 1.7}}] $flat $flat $flat]
} -returnCodes error -match glob -result {output slew 1.6 at input slew 0.01 *}

# ISOLATION DATA PINS
set caseNames {iso_or iso_postfix iso_two_data iso_data_on_enable buffer_with_data_pin iso_open_paren
    iso_odd_character iso_enable_unread iso_no_enable iso_two_enables iso_reads_stranger iso_reads_output
    iso_enable_only iso_no_function iso_flag_garbled iso_enable_garbled}
set cases [::driftaudit::liberty::read [file join $root tests cases writer isolation.lib] $caseNames]

proc data_pins {name} {
    return [::driftaudit::writer::isolation_data_pins [dict get $::cases cells $name]]
}

# Each pin with its isolation_cell_data_pin and isolation_cell_enable_pin, - where absent
proc isolation_flags {cell} {
    return [lmap pin [::driftaudit::liberty::groups $cell pin] {
        list [lindex [dict get $pin args] 0] [::driftaudit::liberty::attr $pin isolation_cell_data_pin -] \
            [::driftaudit::liberty::attr $pin isolation_cell_enable_pin -]
    }]
}

test writer-isolation-or {the data pin of (A) | (SLEEP) with SLEEP the enable is A} -body {
    data_pins iso_or
} -result A

test writer-isolation-postfix {a function with a postfix complement and the enable pin first gives A} -body {
    data_pins iso_postfix
} -result A

test writer-isolation-two-data {(A1+A2)*SLEEP_B gives both data pins in pin order} -body {
    data_pins iso_two_data
} -result {A1 A2}

test writer-isolation-drops-enable {a shipped data pin attribute on the enable and on the output is dropped} -body {
    isolation_flags [::driftaudit::writer::isolation_pins [dict get $cases cells iso_data_on_enable]]
} -result {{A true -} {SLEEP - true} {X - -}}

test writer-isolation-plain-cell {a cell without is_isolation_cell loses a shipped data pin attribute} -body {
    isolation_flags [::driftaudit::writer::isolation_pins [dict get $cases cells buffer_with_data_pin]]
} -result {{A - -} {X - -}}

test writer-isolation-kit-others {the always-on cells and shifters of the kit are written without change} -body {
    set others {sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}
    set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] $others]
    lmap cell $others {
        set group [dict get $lib cells $cell]
        expr {[::driftaudit::writer::isolation_pins $group] eq $group}
    }
} -result {1 1 1 1}

test writer-isolation-open-paren {an unbalanced parenthesis in the function fails} -body {
    data_pins iso_open_paren
} -returnCodes error -result {iso_open_paren X: function '(A&!SLEEP': unbalanced parentheses}

test writer-isolation-odd-character {an unknown character in the function fails} -body {
    data_pins iso_odd_character
} -returnCodes error -result {iso_odd_character X: function 'A#SLEEP': unexpected '#' at 2}

test writer-isolation-enable-unread {an enable pin that the function does not read fails} -body {
    data_pins iso_enable_unread
} -returnCodes error -result {iso_enable_unread X: function 'A' does not read the enable pin SLEEP}

test writer-isolation-no-enable {an isolation cell without an enable pin fails} -body {
    data_pins iso_no_enable
} -returnCodes error -result {iso_no_enable is an isolation cell with 0 input pins carrying isolation_cell_enable_pin, where it must have one}

test writer-isolation-two-enables {an isolation cell with two enable pins fails} -body {
    data_pins iso_two_enables
} -returnCodes error -result {iso_two_enables is an isolation cell with 2 input pins (A, SLEEP) carrying isolation_cell_enable_pin, where it must have one}

test writer-isolation-stranger {a function reading a name that is no pin of the cell fails} -body {
    data_pins iso_reads_stranger
} -returnCodes error -result {iso_reads_stranger X: function '(A&B) | SLEEP' reads B, which is no input pin}

test writer-isolation-reads-output {a function reading the output pin fails} -body {
    data_pins iso_reads_output
} -returnCodes error -result {iso_reads_output X: function '(A&X) | SLEEP' reads X, which is no input pin}

test writer-isolation-enable-only {a function that reads only the enable pin fails} -body {
    data_pins iso_enable_only
} -returnCodes error -result {iso_enable_only X: function '!SLEEP' reads no pin besides the enable pin SLEEP}

test writer-isolation-no-function {an isolation cell whose output has no function fails} -body {
    data_pins iso_no_function
} -returnCodes error -result {iso_no_function is an isolation cell with 0 output pins that have a function, where it must have one}

test writer-isolation-flag-garbled {an is_isolation_cell that is neither true nor false fails} -body {
    data_pins iso_flag_garbled
} -returnCodes error -result {iso_flag_garbled: is_isolation_cell is 'yes', not true or false}

test writer-isolation-enable-garbled {an isolation_cell_enable_pin that is neither true nor false fails} -body {
    data_pins iso_enable_garbled
} -returnCodes error -result {iso_enable_garbled pin SLEEP: isolation_cell_enable_pin is 'ture', not true or false}

# The shipped ss_n40C_1v76 file lacks the data pin attribute, so it is written from the
# same synthetic records as the round trip above.
set cold [::driftaudit::liberty::read [::driftaudit::corners::libfile ss_n40C_1v76] $kitCells]
set coldMeasured [dict create]
foreach cell $kitCells {
    dict set coldMeasured $cell [measured_record $cell $cold]
}
set coldPath [::driftaudit::writer::library [file join $scratch cold lpflow__ss_n40C_1v76.lib] \
    [dict get $cold header] [::driftaudit::corners::get ss_n40C_1v76] \
    [lmap cell $kitCells {dict get $cold cells $cell}] $coldMeasured \
    "bin/driftaudit write -corners ss_n40C_1v76" $top]
set coldWritten [::driftaudit::liberty::read $coldPath $kitCells]

test writer-isolation-shipped-cold {the shipped ss_n40C_1v76 cells carry the enable pin and no data pin} -body {
    lmap cell $kitCells {isolation_flags [dict get $cold cells $cell]}
} -result {{{A - -} {SLEEP - true} {X - -}} {{A - -} {SLEEP - true} {X - -}} {{A - -} {SLEEP_B - true} {X - -}}}

test writer-isolation-written {the written tt_025C_1v80_lv1v20 and ss_n40C_1v76 cells mark A as data pin and keep the enable} -body {
    lmap library [list $written $coldWritten] {
        lmap cell $kitCells {isolation_flags [dict get $library cells $cell]}
    }
} -result [lrepeat 2 {{{A true -} {SLEEP - true} {X - -}} {{A true -} {SLEEP - true} {X - -}} {{A true -} {SLEEP_B - true} {X - -}}}]

# Entry names of a group in their order, attribute names and group types alike
proc entry_names {group} {
    return [lmap item [dict get $group items] {
        expr {[lindex $item 0] eq "group" ? [dict get [lindex $item 1] type] : [lindex $item 1]}
    }]
}

test writer-isolation-place {the added data pin attribute takes the place the kit gives it at tt_025C_1v80} -body {
    lmap cell $kitCells {
        expr {[entry_names [pin_of [dict get $coldWritten cells $cell] A]] eq [entry_names [pin_of [dict get $written cells $cell] A]]}
    }
} -result {1 1 1}

test writer-isolation-no-library {a garbled function stops the writer before the library is written} -body {
    set cell [shipped $iso1p]
    set pin [::driftaudit::writer::set_attr [pin_of $cell X] function {"(A) | (SLEEP"}]
    dict set cell items [lmap item [dict get $cell items] {
        expr {[lindex $item 0] eq "group" && [lindex [dict get [lindex $item 1] args] 0] eq "X" ? [list group $pin] : $item}
    }]
    set target [file join $scratch garbled lpflow__tt_025C_1v80_lv1v20.lib]
    list [catch {::driftaudit::writer::library $target $header $corner [list $cell] $measured $command $top} problem] \
        $problem [file exists $target]
} -result {1 {sky130_fd_sc_hd__lpflow_inputiso1p_1 X: function '(A) | (SLEEP': unbalanced parentheses} 0}

# MISSING AND GARBLED INPUT
test writer-missing-edge {a measured record without one arc's edge fails naming it} -body {
    set record [dict get $measured $iso1p]
    dict set record arcs [lmap arc [dict get $record arcs] {
        if {[dict get $arc pin] eq "SLEEP" && [dict get $arc when] eq "" && [dict get $arc edge] eq "fall"} continue
        set arc
    }]
    ::driftaudit::writer::cell [shipped $iso1p] $record $header {}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 has no measured arc from SLEEP to X with when '' on the fall edge}

test writer-arc-twice {a record with the same arc twice fails naming the count} -body {
    set arcs [dict get $measured $iso1p arcs]
    set arc [lindex [lmap arc $arcs {expr {[dict get $arc pin] eq "A" && [dict get $arc edge] eq "rise" ? $arc : [continue]}}] 0]
    ::driftaudit::writer::arc [linsert $arcs end $arc] $iso1p X A "" rise
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 has 2 measured arcs from A to X with when '' on the rise edge}

# Two arcs of one related pin that differ only in when, given in both orders
test writer-arc-when {the arc whose when matches is taken, whichever comes first} -body {
    set arcs [dict get $measured $iso1p arcs]
    set first [lindex [lmap arc $arcs {expr {[dict get $arc pin] eq "A" && [dict get $arc edge] eq "rise" ? $arc : [continue]}}] 0]
    set plain [dict set first added plain]
    set gated [dict set first when SLEEP]
    dict set gated added gated
    set results {}
    foreach pair [list [list $plain $gated] [list $gated $plain]] {
        foreach when {"" SLEEP} {
            lappend results [dict get [::driftaudit::writer::arc $pair $iso1p X A $when rise] added]
        }
    }
    set results
} -result {plain gated plain gated}

test writer-arc-old-record {an arc measured before arcs carried their when fails with a sentence} -body {
    set arcs [dict get $measured $iso1p arcs]
    lset arcs 0 [dict remove [lindex $arcs 0] when]
    ::driftaudit::writer::arc $arcs $iso1p X A "" rise
} -returnCodes error -result {a measured arc of sky130_fd_sc_hd__lpflow_inputiso1p_1 has no when, so it was measured before arcs carried their when; characterise again}

test writer-unmeasured-table {a timing group with a table kind driftaudit does not measure fails} -body {
    set cell [shipped $iso1p]
    set pin [pin_of $cell X]
    set extra [dict create type output_current_rise args {} line 0 items {}]
    set pinitems {}
    foreach item [dict get $pin items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "timing"} {
            set timing [lindex $item 1]
            dict lappend timing items [list group $extra]
            set item [list group $timing]
        }
        lappend pinitems $item
    }
    dict set pin items $pinitems
    dict set cell items [lmap item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [lindex [dict get [lindex $item 1] args] 0] eq "X"} {
            set item [list group $pin]
        }
        set item
    }]
    ::driftaudit::writer::cell $cell [dict get $measured $iso1p] $header {}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 X: timing group holds output_current_rise, which driftaudit does not measure}

test writer-unmeasured-cell {a cell without a measured record fails} -body {
    ::driftaudit::writer::library [file join $scratch missing.lib] $header $corner \
        [list [shipped $iso1p]] [dict create] $command $top
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__lpflow_inputiso1p_1*}

test writer-garbled-delay {a delay entry that is not a number fails} -body {
    set record [dict get $measured $iso1p]
    set arc [lindex [dict get $record arcs] 0]
    dict set arc tables delay values [lreplace [dict get $arc tables delay values] 0 0 \
        [lreplace [lindex [dict get $arc tables delay values] 0] 0 0 1.0x]]
    dict set record arcs [lreplace [dict get $record arcs] 0 0 $arc]
    ::driftaudit::writer::cell [shipped $iso1p] $record $header {}
} -returnCodes error -match glob -result {*1.0x*}

test writer-unknown-rail {a voltage_map rail driftaudit does not feed fails} -body {
    set odd $header
    dict lappend odd items [list complex voltage_map {VDDX 1.8}]
    ::driftaudit::writer::header $odd $corner
} -returnCodes error -result {voltage_map names rail VDDX, which driftaudit does not feed}

file delete -force $scratch
cleanupTests
