namespace eval ::driftaudit::synth {
    namespace export map check

    variable design [file normalize [file join [file dirname [info script]] .. .. synth clamp.v]]

    # Cells the clamps must map onto: y0 = a & !sleep and y1 = b | sleep.
    variable clamps {sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_inputiso1p_1}

    # abc hangs under a long TMPDIR, so the Yosys process, and the copy of the library it
    # maps, get the machine's own temporary folder. Our own process keeps its TMPDIR.
    variable temporary /tmp
}

# MAPPING
# A warning that abc found no inverter fails the mapping, as any ERROR does.
proc ::driftaudit::synth::map {lib {top clamp}} {
    variable design
    variable temporary
    if {[auto_execok yosys] eq ""} {
        return -code error "yosys is not on PATH"
    }
    if {![file readable $lib]} {
        return -code error "no library $lib"
    }
    if {![file readable $design]} {
        return -code error "no design $design"
    }

    set missing [missing_gates $lib]
    if {[llength $missing] > 0} {
        return -code error "$lib has no [join $missing { and no }] cell, and abc crashes without one"
    }

    # Yosys keeps a cache of libraries by path and time, so each run maps a copy at a path
    # of its own.
    package require fileutil
    set folder [::fileutil::maketempdir -prefix driftaudit_synth -dir $temporary]
    set copy [file join $folder [file tail $lib]]
    file copy $lib $copy
    set script [join [list \
        "read_verilog $design" \
        "read_liberty -lib $copy" \
        "synth -top $top" \
        "abc -liberty $copy" \
        "opt_clean" \
        "stat"] "; "]
    set failed [catch {exec env TMPDIR=$temporary yosys -p $script 2>@1} output]
    file delete -force $folder
    if {$failed} {
        set lines [lsearch -all -inline -regexp [split $output \n] {ERROR|Assertion}]
        return -code error "yosys failed on $lib: [join [lrange $lines 0 2] { }]"
    }
    foreach line [split $output \n] {
        if {[regexp {ERROR|cannot find .*inverter|Assertion} $line]} {
            return -code error "yosys on $lib: [string trim $line]"
        }
    }
    return [cells $output]
}

# Inverter and buffer that abc needs, found by function
proc ::driftaudit::synth::missing_gates {lib} {
    set channel [open $lib r]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline {cell \("([^"]+)"\)} $text]
    set names [lmap {whole name} $names {set name}]
    set library [::driftaudit::liberty::read $lib $names]
    set found {}
    dict for {name group} [dict get $library cells] {
        set inputs {}
        foreach pin [::driftaudit::liberty::groups $group pin] {
            if {[::driftaudit::liberty::attr $pin direction] eq "input"} {
                lappend inputs [lindex [dict get $pin args] 0]
            }
        }
        if {[llength $inputs] != 1} continue
        set input [lindex $inputs 0]
        foreach pin [::driftaudit::liberty::groups $group pin] {
            set function [::driftaudit::liberty::attr $pin function ""]
            if {$function eq ""} continue
            set low [::driftaudit::cells::evaluate $function [list $input 0]]
            set high [::driftaudit::cells::evaluate $function [list $input 1]]
            if {!$low && $high} { lappend found buffer }
            if {$low && !$high} { lappend found inverter }
        }
    }
    set missing {}
    foreach gate {inverter buffer} {
        if {$gate ni $found} { lappend missing $gate }
    }
    return $missing
}

# CELL COUNTS
# Read from the last stat report of the log, a line "N cells" followed by one line
# "COUNT NAME" per cell type.
proc ::driftaudit::synth::cells {output} {
    set lines [split $output \n]
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^\s+(\d+) cells$} [lindex $lines $index] -> total]} {
            set start $index
        }
    }
    if {$start < 0} {
        return -code error "no stat report in the Yosys output"
    }
    set counts [dict create]
    set sum 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^\s+(\d+)\s+(\S+)$} $line -> count name]} break
        dict set counts $name $count
        incr sum $count
    }
    if {$sum != $total} {
        return -code error "the stat report lists $sum cells by type against a total of $total"
    }
    if {$total == 0} {
        return -code error "the stat report lists no cell"
    }
    return $counts
}

# CHECK
# Every mapped cell is a library cell, and each clamp cell is used.
proc ::driftaudit::synth::check {counts} {
    variable clamps
    set problems {}
    dict for {name count} $counts {
        if {[string match {$*} $name]} {
            lappend problems "gate $name is left unmapped"
        }
    }
    foreach clamp $clamps {
        if {![dict exists $counts $clamp]} {
            lappend problems "the clamps do not map onto $clamp"
        }
    }
    return $problems
}

proc ::driftaudit::synth::run {libs} {
    set failed 0
    foreach lib $libs {
        if {[catch {map $lib} counts]} {
            puts "mapping check fail: $lib: $counts"
            incr failed
            continue
        }
        set problems [check $counts]
        set listing [join [lmap {name count} $counts {string cat $count " " $name}] {, }]
        if {[llength $problems] > 0} {
            puts "mapping check fail: $lib: [join $problems {; }] ($listing)"
            incr failed
        } else {
            puts "mapping check pass: $lib: $listing"
        }
    }
    if {[llength $libs] == 0} {
        puts "mapping check fail: no written library to map onto"
        incr failed
    }
    return [expr {$failed > 0 ? 1 : 0}]
}
