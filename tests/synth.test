package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table models netlist plan rails writer synth report} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases synth]
set fixture [file join $root tests fixtures synth clamps_tt_025C_1v80.lib]
set scratch [fileutil::maketempdir -prefix driftaudit_synth]
set isobufsrc sky130_fd_sc_hd__lpflow_isobufsrc_8
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set clkinv sky130_fd_sc_hd__lpflow_clkinvkapwr_1
set clkbuf sky130_fd_sc_hd__lpflow_clkbufkapwr_2
set kit [::driftaudit::liberty::read $fixture [list $isobufsrc $iso1p $clkinv $clkbuf]]
set header [dict get $kit header]

# HELPERS

proc stat_of {name} {
    ::driftaudit::synth::cells [fileutil::cat [file join $::cases $name.txt]]
}

# The fixture's header and the given cells, written to the scratch folder
proc library_of {name cells} {
    set library $::header
    set items [dict get $library items]
    foreach cell $cells {
        lappend items [list group [dict get $::kit cells $cell]]
    }
    dict set library items $items
    set path [file join $::scratch $name.lib]
    fileutil::writeFile $path [::driftaudit::liberty::format $library]
    return $path
}

# The fixture with the cell_rise table of clkinvkapwr_1 given an eighth slew and row,
# its template still del_1_7_7
proc long_table_library {} {
    set text [fileutil::cat $::fixture]
    set start [string first "cell (\"$::clkinv\")" $text]
    set first [string first {cell_rise ("del_1_7_7")} $text $start]
    set last [string first "\}" $text $first]
    set table [string range $text $first $last]
    set table [string map {{0.6507430000, 1.5000000000} {0.6507430000, 1.0000000000, 1.5000000000}} $table]
    regsub {values\(("[^"]*"), \\} $table "values(\\1, \\\\\n\\1, \\\\" table
    set path [file join $::scratch long_table.lib]
    fileutil::writeFile $path [string replace $text $first $last $table]
    return $path
}

# index_1 of a template declared in library text, or "absent"
proc template_index {text name} {
    set at [string first "_template (\"$name\")" $text]
    if {$at < 0} {
        return absent
    }
    set group [string range $text $at [string first "\}" $text $at]]
    regexp {index_1\("([^"]*)"\)} $group -> index
    return $index
}

# Tables in library text that name a template, its declaration not counted
proc uses {text name} {
    expr {[regexp -all -- "\\(\"$name\"\\)" $text] - 1}
}

# MEASURED RECORDS
# Each timing table holds the kit's grid with slew 1.0753715 added, as refinement adds
# it, so that it has 8 slews against the 7 of its template. Delay and slew are flat,
# energy is 10 * i + j, and leakage doubles from 1 nW over the input states.
set added 1.0753715
set quietWhen [dict create $isobufsrc {A SLEEP SLEEP !A} $iso1p {A SLEEP SLEEP A}]

proc measured_record {cell} {
    set shipped [dict get $::kit cells $cell]
    set arcs {}
    set inputs {}
    set pins [dict create]
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        set name [lindex [dict get $pin args] 0]
        if {[::driftaudit::liberty::attr $pin direction] eq "input"} {
            lappend inputs $name
            set figures [dict create capacitance {rise 0.002 fall 0.003} when "" power {}]
            set power [lindex [::driftaudit::liberty::groups $pin internal_power] 0]
            if {$power ne ""} {
                set grid [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power rise_power] 0] $::header]
                set slews [dict get $grid index_1]
                dict set figures when [dict get $::quietWhen $cell $name]
                foreach edge {rise fall} sign {1 -1} {
                    dict set figures power $edge [dict create index_1 $slews index_2 {} \
                        values [list [lmap slew $slews {expr {$sign * (0.001 + $slew / 100.0)}}]]]
                }
            }
            dict set pins $name $figures
            continue
        }
        foreach timing [::driftaudit::liberty::groups $pin timing] {
            set grid [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $timing cell_rise] 0] $::header]
            set index_1 [lsort -real [concat [dict get $grid index_1] $::added]]
            set index_2 [dict get $grid index_2]
            set flat [lrepeat [llength $index_1] [lrepeat [llength $index_2] 0.1]]
            set energy {}
            for {set i 0} {$i < [llength $index_1]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $index_2]} {incr j} {
                    lappend row [expr {10.0 * $i + $j}]
                }
                lappend energy $row
            }
            foreach edge {rise fall} {
                set tables [dict create]
                foreach {kind values} [list delay $flat slew $flat energy $energy] {
                    dict set tables $kind [dict create index_1 $index_1 index_2 $index_2 values $values]
                }
                lappend arcs [dict create pin [::driftaudit::liberty::attr $timing related_pin] \
                    output $name when [::driftaudit::liberty::attr $timing when ""] edge $edge tables $tables \
                    added [list [list index_1 $::added]] unresolved {} states {}]
            }
        }
    }
    set leakage [dict create]
    set value 1.0
    foreach state [::driftaudit::cells::assignments [lsort $inputs]] {
        dict set leakage $state $value
        set value [expr {2.0 * $value}]
    }
    return [dict create status ok failures {} arcs $arcs pins $pins leakage $leakage]
}

proc written_library {cells} {
    set measured [dict create]
    foreach cell $cells {
        dict set measured $cell [measured_record $cell]
    }
    ::driftaudit::writer::library [file join $::scratch written.lib] $::header \
        [::driftaudit::corners::get tt_025C_1v80] [lmap cell $cells {dict get $::kit cells $cell}] \
        $measured "synth.test" 125
}

# STAT REPORT
test synth-cells-mapped {a stat report gives the count of each mapped cell} -body {
    stat_of stat_mapped
} -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 1 sky130_fd_sc_hd__lpflow_isobufsrc_8 1}

test synth-cells-last {of two stat reports the last is read} -body {
    stat_of stat_two_reports
} -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 1 sky130_fd_sc_hd__lpflow_isobufsrc_8 1}

test synth-cells-total-over {a total of 3 over 2 listed cells fails} -body {
    stat_of stat_wrong_total
} -returnCodes error -result {the stat report lists 2 cells by type against a total of 3}

test synth-cells-total-under {a total of 1 under 2 listed cells fails} -body {
    stat_of stat_short_total
} -returnCodes error -result {the stat report lists 2 cells by type against a total of 1}

test synth-cells-none {a log without a stat report fails} -body {
    stat_of stat_none
} -returnCodes error -result {no stat report in the Yosys output}

# MAPPING CHECK
test synth-check-no-isobufsrc {counts without isobufsrc_8 give a problem} -body {
    ::driftaudit::synth::check [list $iso1p 2]
} -result {{the clamps do not map onto sky130_fd_sc_hd__lpflow_isobufsrc_8}}

test synth-check-unmapped {an unmapped $_AND_ gate gives a problem} -body {
    ::driftaudit::synth::check [list {$_AND_} 1 $iso1p 1 $isobufsrc 1]
} -result {{gate $_AND_ is left unmapped}}

test synth-check-both {counts with both clamp cells give no problem} -body {
    ::driftaudit::synth::check [list $iso1p 1 $isobufsrc 1]
} -result {}

# MAP WITH YOSYS
test synth-map-fixture {the fixture maps the clamps onto both clamp cells} -body {
    set counts [::driftaudit::synth::map $fixture]
    list $counts [::driftaudit::synth::check $counts]
} -result {{sky130_fd_sc_hd__lpflow_inputiso1p_1 1 sky130_fd_sc_hd__lpflow_isobufsrc_8 1} {}}

test synth-map-no-inverter {the fixture without clkinvkapwr_1 fails} -body {
    ::driftaudit::synth::map [library_of no_inverter [list $isobufsrc $iso1p $clkbuf]]
} -returnCodes error -match glob -result {*no_inverter.lib has no inverter cell*}

test synth-map-no-buffer {the fixture without clkbufkapwr_2 fails} -body {
    ::driftaudit::synth::map [library_of no_buffer [list $isobufsrc $iso1p $clkinv]]
} -returnCodes error -match glob -result {*no_buffer.lib has no buffer cell*}

test synth-map-long-table {a table with 8 slews under a template of 7 fails} -body {
    ::driftaudit::synth::map [long_table_library]
} -returnCodes error -match glob -result {yosys failed on *long_table.lib: *Assertion*}

test synth-map-missing {a library that is not there fails} -body {
    ::driftaudit::synth::map [file join $scratch absent.lib]
} -returnCodes error -match glob -result {no library *absent.lib}

# TMPDIR
# Runs SCRIPT with TMPDIR set to VALUE, or unset when VALUE is the word unset
proc with_tmpdir {value script} {
    set saved [array get ::env TMPDIR]
    if {$value eq "unset"} {
        unset -nocomplain ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(TMPDIR)
        array set ::env $saved
    }
}

test synth-tmpdir-child {Yosys runs with TMPDIR /tmp while ours is another folder} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $cases tmpdir]:$saved
    try {
        with_tmpdir [file join $scratch long] {
            list [catch {::driftaudit::synth::map $fixture} message] $message $::env(TMPDIR)
        }
    } finally {
        set ::env(PATH) $saved
    }
} -result [list 1 "yosys failed on $fixture: ERROR: TMPDIR is /tmp" [file join $scratch long]]

test synth-tmpdir-unset {a map leaves an unset TMPDIR unset} -body {
    with_tmpdir unset {
        ::driftaudit::synth::map $fixture
        info exists ::env(TMPDIR)
    }
} -result 0

test synth-run {run prints a pass line for the fixture and returns 0} -body {
    ::driftaudit::synth::run [list $fixture]
} -result 0 -match glob -output "mapping check pass: *clamps_tt_025C_1v80.lib: 1 sky130_fd_sc_hd__lpflow_inputiso1p_1, 1 sky130_fd_sc_hd__lpflow_isobufsrc_8\n"

test synth-run-none {run on no library fails} -body {
    ::driftaudit::synth::run {}
} -result 1 -output "mapping check fail: no written library to map onto\n"

# TEMPLATE SHAPES
test synth-shapes-declared {tables of 8 slews get templates of their own shape with a counting index} -body {
    set text [fileutil::cat [written_library [list $isobufsrc $iso1p $clkinv $clkbuf]]]
    lmap name {del_1_7_7_8x7 power_outputs_1_8x7} {
        list $name [template_index $text $name] [uses $text $name]
    }
} -result {{del_1_7_7_8x7 {1, 2, 3, 4, 5, 6, 7, 8} 24} {power_outputs_1_8x7 {1, 2, 3, 4, 5, 6, 7, 8} 12}}

test synth-shapes-map {a written library whose tables have 8 slews maps onto both clamp cells} -body {
    set counts [::driftaudit::synth::map [written_library [list $isobufsrc $iso1p $clkinv $clkbuf]]]
    list $counts [::driftaudit::synth::check $counts]
} -result {{sky130_fd_sc_hd__lpflow_inputiso1p_1 1 sky130_fd_sc_hd__lpflow_isobufsrc_8 1} {}}

file delete -force $scratch
cleanupTests
