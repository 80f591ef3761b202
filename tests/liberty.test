package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit liberty.tcl]
source [file join $root lib driftaudit corners.tcl]

set cases [file join $root tests cases liberty]
set kitCells [list sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_inputiso1p_1 \
    sky130_fd_sc_hd__lpflow_inputiso0n_1]

# HELPERS

proc lib {command args} {
    return [::driftaudit::liberty::$command {*}$args]
}

proc case {name} {
    return [file join $::cases $name]
}

# Line number of the first line of a file that contains the text
proc lineWith {file pattern} {
    set number 0
    set channel [open $file r]
    while {[gets $channel line] >= 0} {
        incr number
        if {[string first $pattern $line] >= 0} {
            close $channel
            return $number
        }
    }
    close $channel
    error "no line with '$pattern' in $file"
}

# Kit file of one corner, read once with the three cells
proc kit {corner} {
    global kitRead kitCells
    if {![info exists kitRead($corner)]} {
        set file [file join [::driftaudit::corners::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib \
            sky130_fd_sc_hd__$corner.lib]
        set kitRead($corner) [lib read $file $kitCells]
    }
    return $kitRead($corner)
}

proc kitCell {corner name} {
    return [dict get [kit $corner] cells sky130_fd_sc_hd__$name]
}

# Trees equal apart from line numbers
proc sameTree {a b} {
    if {[dict get $a type] ne [dict get $b type] || [dict get $a args] ne [dict get $b args]} {
        return 0
    }
    set left [dict get $a items]
    set right [dict get $b items]
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach x $left y $right {
        if {[lindex $x 0] eq "group" && [lindex $y 0] eq "group"} {
            if {![sameTree [lindex $x 1] [lindex $y 1]]} {
                return 0
            }
        } elseif {$x ne $y} {
            return 0
        }
    }
    return 1
}

# Header and cells written out with format and read back
proc roundTrip {result} {
    set library [dict get $result header]
    dict for {name cell} [dict get $result cells] {
        dict lappend library items [list group $cell]
    }
    set channel [file tempfile file liberty.lib]
    puts -nonewline $channel [lib format $library]
    close $channel
    try {
        set again [lib read $file [dict keys [dict get $result cells]]]
    } finally {
        file delete $file
    }
    set equal [sameTree [dict get $result header] [dict get $again header]]
    dict for {name cell} [dict get $result cells] {
        lappend equal [sameTree $cell [dict get $again cells $name]]
    }
    return $equal
}

proc withAttr {group name raw} {
    set items {}
    set done 0
    foreach item [dict get $group items] {
        if {!$done && [lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            set item [list attr $name $raw]
            set done 1
        }
        lappend items $item
    }
    if {!$done} {
        lappend items [list attr $name $raw]
    }
    dict set group items $items
    return $group
}

proc smallHeader {} {
    return [dict get [lib read [case small.lib] {}] header]
}

proc tableOf {cell path} {
    set group $cell
    foreach {type name} $path {
        set group [lindex [lib groups $group $type {*}$name] 0]
    }
    return $group
}

# KIT FILES

test kit-header-tt {tt_025C_1v80 header thresholds, derate, units and VPWR} -body {
    set info [lib header_info [dict get [kit tt_025C_1v80] header]]
    list [dict values [dict filter $info key *threshold_pct_*]] \
        [dict get $info slew_derate_from_library] [dict get $info voltage_map VPWR] \
        [dict get $info capacitive_load_unit] [dict get $info time_unit] [dict get $info delay_model]
} -result {{50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0} 1.0 1.8 {1.0 pf} 1ns table_lookup}

test kit-header-ss {ss_100C_1v60 header thresholds and VPWR} -body {
    set info [lib header_info [dict get [kit ss_100C_1v60] header]]
    list [dict get $info input_threshold_pct_fall] [dict get $info slew_lower_threshold_pct_fall] \
        [dict get $info slew_upper_threshold_pct_rise] [dict get $info voltage_map VPWR] \
        [dict get $info nom_temperature] [dict get [dict get $info operating_conditions] voltage]
} -result {50.0 20.0 80.0 1.6 100.0 1.6}

test kit-cells-order {cells come back in the order asked, header holds no cell} -body {
    set result [kit tt_025C_1v80]
    list [dict keys [dict get $result cells]] \
        [llength [lib groups [dict get $result header] cell]] \
        [llength [lib groups [dict get $result header] lu_table_template]]
} -result [list $kitCells 0 4]

test kit-cell-line {isobufsrc_8 group line is the line of its cell statement} -body {
    set file [dict get [kit tt_025C_1v80] path]
    expr {[dict get [kitCell tt_025C_1v80 lpflow_isobufsrc_8] line]
        == [lineWith $file {cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8")}]}
} -result 1

test kit-isobufsrc-timing {isobufsrc_8 pin X has two timing groups, from A and SLEEP} -body {
    set pin [lindex [lib groups [kitCell tt_025C_1v80 lpflow_isobufsrc_8] pin X] 0]
    lmap timing [lib groups $pin timing] {
        list [lib attr $timing related_pin] [lib attr $timing timing_sense]
    }
} -result {{A positive_unate} {SLEEP negative_unate}}

test kit-isobufsrc-cell-rise {isobufsrc_8 cell_rise from A is 7 by 7} -body {
    set header [dict get [kit tt_025C_1v80] header]
    set table [lib table [tableOf [kitCell tt_025C_1v80 lpflow_isobufsrc_8] \
        {pin X timing {} cell_rise {}}] $header]
    list [dict get $table template] [llength [dict get $table index_1]] \
        [llength [dict get $table index_2]] [llength [dict get $table values]] \
        [lsort -unique [lmap row [dict get $table values] {llength $row}]] \
        [lindex [dict get $table values] 0 0] [lindex [dict get $table values] end end]
} -result {del_1_7_7 7 7 7 7 0.1200215 1.3404308}

test kit-inputiso-pins {inputiso1p_1 and inputiso0n_1 pins} -body {
    list [lmap pin [lib groups [kitCell tt_025C_1v80 lpflow_inputiso1p_1] pin] {
            lindex [dict get $pin args] 0
        }] [lmap pin [lib groups [kitCell tt_025C_1v80 lpflow_inputiso0n_1] pin] {
            lindex [dict get $pin args] 0
        }] [lib attr [lindex [lib groups [kitCell tt_025C_1v80 lpflow_inputiso0n_1] pin X] 0] function]
} -result {{A SLEEP X} {A SLEEP_B X} (SLEEP_B&A)}

test kit-ss-load-index {ss_100C_1v60 isobufsrc_8 X tables keep their own load index past max_capacitance} -body {
    set header [dict get [kit ss_100C_1v60] header]
    set pin [lindex [lib groups [kitCell ss_100C_1v60 lpflow_isobufsrc_8] pin X] 0]
    set ends {}
    foreach parent [concat [lib groups $pin timing] [lib groups $pin internal_power]] {
        foreach item [dict get $parent items] {
            if {[lindex $item 0] eq "group"} {
                lappend ends [expr {[lindex [dict get [lib table [lindex $item 1] $header] index_2] end] >= 0.920}]
            }
        }
    }
    set capacitance [lib attr $pin max_capacitance]
    list [llength $ends] [lsort -unique $ends] [expr {abs($capacitance - 0.264) < 0.001}]
} -result {12 1 1}

test kit-round-trip-tt {format and read again give the same tt_025C_1v80 header and cells} -body {
    roundTrip [kit tt_025C_1v80]
} -result {1 1 1 1}

test kit-round-trip-ss {format and read again give the same ss_100C_1v60 header and cells} -body {
    roundTrip [kit ss_100C_1v60]
} -result {1 1 1 1}

test kit-values-format {values rows are written one to a line with continuations} -body {
    set group [tableOf [kitCell tt_025C_1v80 lpflow_isobufsrc_8] {pin X timing {} cell_rise {}}]
    set lines [split [lib format $group] \n]
    list [llength $lines] [string match {    values("0.1200215000, *", \\} [lindex $lines 3]] \
        [string match {        "0.2865588000, *");} [lindex $lines 9]]
} -result {12 1 1}

# HAND-WRITTEN LIBRARY

test small-header {10/90 slew thresholds and derate 0.5 read back} -body {
    set info [lib header_info [smallHeader]]
    list [dict get $info slew_lower_threshold_pct_rise] [dict get $info slew_lower_threshold_pct_fall] \
        [dict get $info slew_upper_threshold_pct_rise] [dict get $info slew_upper_threshold_pct_fall] \
        [dict get $info slew_derate_from_library] [dict get $info voltage_map]
} -result {10.0 10.0 90.0 90.0 0.5 {VPWR 1.8 VGND 0.0}}

test small-header-items {header keeps its comment, the define and the statement after the cells} -body {
    set items [dict get [smallHeader] items]
    list [lindex $items 0] [lsearch -inline -index 0 $items comment] [lindex $items end]
} -result {{complex define {sim_opt timing string}} {comment { templates { with braces } and a " quote }} {complex library_features report_delay_calculation}}

test small-skip-strings {braces and comment marks in strings and comments of a skipped cell} -body {
    set result [lib read [case small.lib] {wanted_c wanted_b}]
    list [dict keys [dict get $result cells]] \
        [lib attr [dict get $result cells wanted_c] area] \
        [dict get [dict get $result cells wanted_b] line] [lineWith [case small.lib] wanted_b]
} -result [list {wanted_c wanted_b} 5.0 [lineWith [case small.lib] wanted_b] [lineWith [case small.lib] wanted_b]]

test small-skipped-cell-read {the skipped cell read on its own keeps its strings} -body {
    set cell [dict get [lib read [case small.lib] skipped_a] cells skipped_a]
    set pin [lindex [lib groups $cell pin A] 0]
    list [lib attr $pin function] [lib attr $pin when] [llength [dict get $cell items]]
} -result {{{odd} /* not a comment */} \} 1}

test small-cell-comments {comments inside cells are dropped, one-line groups parse} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    set pin [lindex [lib groups $cell pin A] 0]
    list [lindex [dict get $cell items] 0] [lib attrs $pin]
} -result {{attr area 3.75} {direction input capacitance 0.002}}

test small-round-trip {format and read again give the same hand-written header and cells} -body {
    roundTrip [lib read [case small.lib] {wanted_b wanted_c skipped_a}]
} -result {1 1 1 1}

test small-operating-conditions {operating conditions named by default_operating_conditions, second of two} -body {
    dict get [lib header_info [smallHeader]] operating_conditions
} -result {voltage 1.6 temperature 100.0}

test small-operating-conditions-first {operating conditions named by default_operating_conditions, first of two} -body {
    dict get [lib header_info [withAttr [smallHeader] default_operating_conditions {"fast"}]] \
        operating_conditions
} -result {voltage 1.95 temperature -40.0}

test small-operating-conditions-missing {default_operating_conditions naming no group fails} -body {
    lib header_info [withAttr [smallHeader] default_operating_conditions {"nokit"}]
} -returnCodes error -match glob -result {*operating conditions nokit*}

# TABLES

test table-2d {2-D table with both indexes in the group, corners all differ} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    lib table [tableOf $cell {pin Y timing {} cell_rise {}}] [smallHeader]
} -result {template del_2_3 index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.11 0.12 0.15} {0.21 0.24 0.33}}}

test table-template-index {index_2 missing from the group comes from the lu_table_template} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    lib table [tableOf $cell {pin Y timing {} cell_fall {}}] [smallHeader]
} -result {template del_2_3 index_1 {0.01 0.5} index_2 {1.0 2.0 3.0} values {{0.31 0.32 0.35} {0.41 0.44 0.53}}}

test table-template-no-header {a table that needs its template fails without the header} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    lib table [tableOf $cell {pin Y internal_power {} rise_power {}}]
} -returnCodes error -match glob -result {line * rise_power (power_in_3) has no index_1*}

test table-1d {1-D power table takes index_1 from the power_lut_template} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    lib table [tableOf $cell {pin Y internal_power {} rise_power {}}] [smallHeader]
} -result {template power_in_3 index_1 {0.01 0.1 1.0} index_2 {} values {{0.5 0.6 0.8}}}

test table-scalar {scalar table} -body {
    set cell [dict get [lib read [case small.lib] wanted_b] cells wanted_b]
    lib table [tableOf $cell {pin Y internal_power {} fall_power {}}]
} -result {template scalar index_1 {} index_2 {} values 0.25}

test table-template-kind {template of a shared name: power tables take power_lut_template, others lu_table_template} -body {
    set header [dict create type library args x line 1 items {
        {group {type lu_table_template args shared line 2 items {{attr variable_1 a} {complex index_1 {{1, 2}}}}}}
        {group {type power_lut_template args shared line 3 items {{attr variable_1 a} {complex index_1 {{3, 4}}}}}}
    }]
    set delay {type cell_rise args shared line 4 items {{complex values {{0.1, 0.2}}}}}
    set power {type rise_power args shared line 5 items {{complex values {{0.1, 0.2}}}}}
    set swapped [dict replace $header items [lreverse [dict get $header items]]]
    list [dict get [lib table $delay $header] index_1] [dict get [lib table $power $header] index_1] \
        [dict get [lib table $delay $swapped] index_1] [dict get [lib table $power $swapped] index_1]
} -result {{1.0 2.0} {3.0 4.0} {1.0 2.0} {3.0 4.0}}

test table-bad-row {values row of the wrong length fails with the row's line} -body {
    lib read [case bad_row.lib] first
} -returnCodes error -result "[case bad_row.lib]:10: values row has 2 numbers, the first row has 3"

test table-bad-row-count {values with a row more than index_1 fails with the table's line} -body {
    lib read [case bad_row.lib] second
} -returnCodes error -result "[case bad_row.lib]:18: cell_fall values are 3 by 3, index_1 and index_2 give 2 by 3"

test table-bad-row-length {table on a row of the wrong length fails with the table's line} -body {
    lib table {type cell_rise args t line 7 items {
        {complex index_1 {{1, 2}}} {complex index_2 {{1, 2}}}
        {complex values {{1, 2} {3}}}
    }}
} -returnCodes error -result {line 7: cell_rise (t) values row 2 has 1 numbers, not 2}

test table-extra-row {one row more than index_1 fails} -body {
    lib table {type cell_rise args t line 7 items {
        {complex index_1 {{1, 2}}} {complex index_2 {{1, 2}}}
        {complex values {{1, 2} {3, 4} {5, 6}}}
    }}
} -returnCodes error -result {line 7: cell_rise (t) has 3 rows of values for 2 index_1 points}

test table-short-rows {one row fewer than index_1 fails} -body {
    lib table {type cell_rise args t line 7 items {
        {complex index_1 {{1, 2}}} {complex index_2 {{1, 2}}} {complex values {{1, 2}}}
    }}
} -returnCodes error -result {line 7: cell_rise (t) has 1 rows of values for 2 index_1 points}

test table-garbled-number {a value that is not a number fails} -body {
    lib table {type cell_rise args t line 7 items {
        {complex index_1 {{1, 2}}} {complex values {{1, 2x}}}
    }}
} -returnCodes error -result {line 7: cell_rise (t) values has '2x', not a number}

test table-empty-field {an empty field in an index fails} -body {
    lib table {type cell_rise args t line 7 items {
        {complex index_1 {{1, , 2}}} {complex values {{1, 2}}}
    }}
} -returnCodes error -result {line 7: cell_rise (t) index_1 has '', not a number}

test table-no-values {a table without values fails} -body {
    lib table {type cell_rise args t line 7 items {{complex index_1 {{1, 2}}}}}
} -returnCodes error -result {line 7: cell_rise (t) has 0 values attributes, not 1}

test table-index-2-on-1d {index_2 on a table whose template has no variable_2 fails} -body {
    set header [dict create type library args x line 1 items {
        {group {type lu_table_template args one line 2 items {{attr variable_1 a} {complex index_1 {{1, 2}}}}}}
    }]
    lib table {type cell_rise args one line 7 items {
        {complex index_1 {{1, 2}}} {complex index_2 {{1, 2}}} {complex values {{1, 2} {3, 4}}}
    }} $header
} -returnCodes error -result {line 7: cell_rise (one) has index_2, but template one has no variable_2}

test table-scalar-two-values {scalar table with two values fails} -body {
    lib table {type fall_power args scalar line 7 items {{complex values {{1, 2}}}}}
} -returnCodes error -result {line 7: fall_power (scalar) is scalar but has 2 values}

# GARBLED FILES

test garbled-missing-brace {missing closing brace fails at the next cell's line} -body {
    lib read [case missing_brace.lib] second
} -returnCodes error -result "[case missing_brace.lib]:[lineWith [case missing_brace.lib] second]:\
    a cell group opens inside the group at line 3, so a closing brace is missing above this line"

test garbled-broken-attribute {attribute line without a colon fails with its line} -body {
    lib read [case broken_attr.lib] first
} -returnCodes error -match glob -result "[case broken_attr.lib]:6: statement capacitance does not parse*"

test garbled-unclosed-attribute {attribute line without a semicolon fails with its line} -body {
    lib read [case unclosed_attr.lib] first
} -returnCodes error -result "[case unclosed_attr.lib]:5: attribute direction is not closed by ';'"

test garbled-attribute-two-lines {attribute value running onto the next line fails with its line} -body {
    lib read [case unclosed_attr.lib] second
} -returnCodes error -result "[case unclosed_attr.lib]:10: attribute area is not closed by ';' on its line"

test garbled-unterminated-string {unterminated string in a skipped cell fails with its line} -body {
    lib read [case unterminated_string.lib] first
} -returnCodes error -result "[case unterminated_string.lib]:5: unterminated string"

test garbled-unterminated-comment {unterminated comment fails with its line, cell read or skipped} -body {
    list [catch {lib read [case unterminated_comment.lib] first} read] $read \
        [catch {lib read [case unterminated_comment.lib] {}} skipped] $skipped
} -result [list 1 "[case unterminated_comment.lib]:5: unterminated comment" \
    1 "[case unterminated_comment.lib]:5: unterminated comment"]

test garbled-stray-brace {a stray closing brace leaves text after the library group} -body {
    lib read [case stray_brace.lib] first
} -returnCodes error -result "[case stray_brace.lib]:7: text after the library group, which closes at line 6"

test garbled-parenthesis {unclosed parenthesis fails with its line} -body {
    lib read [case unbalanced_paren.lib] first
} -returnCodes error -result "[case unbalanced_paren.lib]:7: unbalanced parentheses: '(' after index_1 is not closed before ';'"

test garbled-duplicate-cell {a requested cell that appears twice fails} -body {
    lib read [case duplicate_cell.lib] twice
} -returnCodes error -result "[case duplicate_cell.lib]:6: cell twice appears a second time, first at line 3"

test garbled-missing-cell {a cell the file lacks fails naming the cell and the file} -body {
    lib read [case small.lib] {wanted_b nokit_buf_1}
} -returnCodes error -result "[case small.lib]: no cell nokit_buf_1 in this file"

test garbled-missing-file {a missing file fails} -body {
    lib read [case nokit.lib] {}
} -returnCodes error -result "[case nokit.lib]: no such file"

test garbled-unclosed-library {a library group that never closes fails} -body {
    lib read [case unclosed_library.lib] {}
} -returnCodes error -result "[case unclosed_library.lib]:1: unbalanced braces: the group that opens\
    here is never closed, the last group inside it opens at line 3"

test garbled-no-library {a file without a library group fails} -body {
    lib read [case no_library.lib] {}
} -returnCodes error -result "[case no_library.lib]:3: no library group"

test garbled-before-library {a statement before the library group fails} -body {
    lib read [case before_library.lib] {}
} -returnCodes error -result "[case before_library.lib]:2: text before the library group"

# HEADER CHECKS

test header-no-slew-lower {header without slew_lower_threshold_pct_rise fails} -body {
    lib header_info [dict get [lib read [case no_slew_lower.lib] {}] header]
} -returnCodes error -result {no attribute slew_lower_threshold_pct_rise in library (nokit_tt) at line 1}

test header-limits {thresholds and derate just inside and just past their limits} -body {
    set header [smallHeader]
    lmap {name raw} {
        input_threshold_pct_rise 0.001 input_threshold_pct_rise 0
        output_threshold_pct_fall 99.999 output_threshold_pct_fall 100
        slew_lower_threshold_pct_rise 89.999 slew_lower_threshold_pct_rise 90
        slew_upper_threshold_pct_fall 10.001 slew_upper_threshold_pct_fall 10
        slew_derate_from_library 1.0 slew_derate_from_library 1.001
        slew_derate_from_library 0.001 slew_derate_from_library 0
        slew_derate_from_library 0.5x time_unit {"1 ns"}
    } {
        catch {lib header_info [withAttr $header $name $raw]}
    }
} -result {0 1 0 1 0 1 0 1 0 1 0 1 1 1}

test header-capacitive-unit {capacitive_load_unit in ff reads back, in nF fails} -body {
    set header [smallHeader]
    set items [lmap item [dict get $header items] {
        if {[lindex $item 1] eq "capacitive_load_unit"} {
            list complex capacitive_load_unit {1 ff}
        } else {
            set item
        }
    }]
    set good [dict get [lib header_info [dict replace $header items $items]] capacitive_load_unit]
    set items [lmap item $items {
        if {[lindex $item 1] eq "capacitive_load_unit"} {
            list complex capacitive_load_unit {1 nf}
        } else {
            set item
        }
    }]
    list $good [catch {lib header_info [dict replace $header items $items]}]
} -result {{1.0 ff} 1}

test header-voltage-map-twice {voltage_map naming one supply twice fails} -body {
    set header [smallHeader]
    dict lappend header items {complex voltage_map {VPWR 1.6}}
    lib header_info $header
} -returnCodes error -result {header voltage_map names VPWR twice}

test header-driver-waveform {driver waveform group is kept, or empty when absent} -body {
    set waveform [dict get [lib header_info [dict get [kit tt_025C_1v80] header]] driver_waveform]
    list [dict get $waveform type] [llength [dict get [lib table $waveform] values]] \
        [dict get [lib header_info [smallHeader]] driver_waveform]
} -result {normalized_driver_waveform 8 {}}

# ACCESS

test access-attr-missing {attr without a default fails naming the group} -body {
    lib attr {type pin args Y line 12 items {}} direction
} -returnCodes error -result {no attribute direction in pin (Y) at line 12}

test access-attr-default {attr with a default returns it} -body {
    lib attr {type pin args Y line 12 items {}} direction none
} -result none

test access-first-and-last {attr takes the first of two, attrs the last, in both orders} -body {
    set forward {type pin args Y line 1 items {{attr x {"a"}} {attr x 2}}}
    set backward {type pin args Y line 1 items {{attr x 2} {attr x {"a"}}}}
    list [lib attr $forward x] [lib attrs $forward] [lib attr $backward x] [lib attrs $backward]
} -result {a {x 2} 2 {x a}}

test access-complex {complex gives the first, complexes every one, a missing one fails} -body {
    set header [smallHeader]
    list [lib complex $header voltage_map] [lib complexes $header voltage_map] \
        [catch {lib complex $header index_1} message] $message
} -result {{VPWR 1.8} {{VPWR 1.8} {VGND 0}} 1 {no complex attribute index_1 in library (small_tt) at line 2}}

test access-groups {groups by type and by name, in file order} -body {
    set header [smallHeader]
    list [lmap group [lib groups $header operating_conditions] {dict get $group args}] \
        [lmap group [lib groups $header operating_conditions slow] {dict get $group line}] \
        [lib groups $header operating_conditions nokit]
} -result {{fast slow} 16 {}}

# WRITER

test format-quote {quote wraps a string, a string holding a quote or a newline fails} -body {
    list [lib quote sky130] [catch {lib quote {a"b}}] [catch {lib quote "a\nb"}]
} -result {{"sky130"} 1 1}

test format-group {format writes groups, attributes, comments and numbers as given} -body {
    lib format {type cell args {c} items {
        {attr area 1.50}
        {complex define {a library string}}
        {comment { note }}
        {group {type pin args {A} items {{attr direction {"input"}}}}}
        {group {type timing args {} items {}}}
        {group {type fall_power args scalar items {{complex values 0.25}}}}
        {complex voltage_map {VPWR 1.80}}
    }}
} -result {cell ("c") {
    area : 1.50;
    define(a, library, string);
    /* note */
    pin ("A") {
        direction : "input";
    }
    timing () {
    }
    fall_power ("scalar") {
        values("0.25");
    }
    voltage_map("VPWR", 1.80);
}
}

test format-bad-entries {format refuses values it cannot write} -body {
    list [catch {lib format {type cell args {} items {{attr area {1;}}}}}] \
        [catch {lib format {type cell args {} items {{attr area {}}}}}] \
        [catch {lib format {type cell args {{a"b}} items {}}}] \
        [catch {lib format {type cell args {} items {{comment {a */ b}}}}}] \
        [catch {lib format {type cell args {} items {{table x y}}}}]
} -result {1 1 1 1 1}

cleanupTests
