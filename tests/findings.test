package require tcltest 2
namespace import ::tcltest::*
package require fileutil
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set cases [file join $root tests cases findings]
set scratch [fileutil::maketempdir -prefix driftaudit_findings]
set prefix sky130_fd_sc_hd__lpflow_
set kit [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] \
    [lmap short {lsbuf_lh_isowell_4 clkbufkapwr_2 clkinvkapwr_1 isobufsrc_8} {string cat $prefix $short}]]

# HELPERS

proc subckt {short} {
    return [dict get $::kit $::prefix$short]
}

# Ground and powered supply ports of a cell, as the cell table feeds them
proc ports_of {short kind} {
    set ports {}
    foreach {port source} [dict get [::driftaudit::cells::get $::prefix$short] supplies] {
        if {($source eq "0") == ($kind eq "ground")} {
            lappend ports $port
        }
    }
    return $ports
}

proc rail_rows {subckt} {
    ::driftaudit::findings::floating_rail $subckt X {VGND VNB}
}

proc map_rows {name} {
    set lib [::driftaudit::liberty::read [file join $::cases $name.lib] {}]
    ::driftaudit::findings::voltage_map nokit [dict get $lib header]
}

proc hand_written {name} {
    dict get [::driftaudit::netlist::read [file join $::cases $name.spice] two_rails] two_rails
}

# PULL-DOWN RAIL
test findings-isowell-rail {the kit's isowell_4 X reaches no ground, and a_424_82# is named as its rail} -body {
    set rows [rail_rows [subckt lsbuf_lh_isowell_4]]
    set row [lindex $rows 0]
    list [llength $rows] [dict get $row pin] [dict get $row attribute] [dict get $row implied] \
        [dict get $row found]
} -result {1 X {pull-down rail} VGND {channel paths reach LOWLVPWR, VPWR only; nfet-only internal net a_424_82#}}

test findings-isowell-joined {the copy with a_424_82# joined to VGND gives no finding} -body {
    rail_rows [::driftaudit::netlist::rename_net [subckt lsbuf_lh_isowell_4] a_424_82# VGND]
} -result {}

test findings-rails-two {two nfet-only nets under the output are both named} -body {
    set subckt [hand_written two_rails]
    list [lsort [::driftaudit::findings::nfet_rails $subckt Y]] \
        [dict get [lindex [::driftaudit::findings::floating_rail $subckt Y {VGND VNB}] 0] found]
} -result {{a_210_47# a_390_47#} {channel paths reach VPWR only; nfet-only internal net a_210_47#, a_390_47#}}

test findings-rails-two-reversed {with the devices in reverse order both nets are named} -body {
    set subckt [hand_written two_rails_reversed]
    list [lsort [::driftaudit::findings::nfet_rails $subckt Y]] \
        [dict get [lindex [::driftaudit::findings::floating_rail $subckt Y {VGND VNB}] 0] found]
} -result {{a_210_47# a_390_47#} {channel paths reach VPWR only; nfet-only internal net a_390_47#, a_210_47#}}

test findings-rail-no-output {an output the subcircuit lacks fails} -body {
    ::driftaudit::findings::floating_rail [subckt lsbuf_lh_isowell_4] Y {VGND VNB}
} -returnCodes error -result {net Y is not in sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}

# SUPPLY PORTS THAT REACH NO DEVICE
test findings-kapwr-vpwr {VPWR of clkbufkapwr_2 and of clkinvkapwr_1 reaches no device} -body {
    lmap short {clkbufkapwr_2 clkinvkapwr_1} {
        lmap row [::driftaudit::findings::unused_ports [subckt $short] [ports_of $short power]] {
            list [dict get $row pin] [dict get $row found]
        }
    }
} -result {{{VPWR {reaches no device}}} {{VPWR {reaches no device}}}}

test findings-isobufsrc-ports {every supply port of isobufsrc_8 reaches a device} -body {
    ::driftaudit::findings::unused_ports [subckt isobufsrc_8] [ports_of isobufsrc_8 power]
} -result {}

test findings-port-missing {a supply port the subcircuit lacks fails} -body {
    ::driftaudit::findings::unused_ports [subckt isobufsrc_8] {KAPWR VPWR}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_8 has no port KAPWR}

# SHIPPED VOLTAGE_MAP
test findings-map-vpwrin-low {a VPWRIN of 1.2 V under a VPWR of 1.8 V gives no row} -body {
    map_rows vpwrin_low
} -result {}

test findings-map-kapwr-below {a KAPWR of 1.79 V under a VPWR of 1.8 V gives no row} -body {
    map_rows kapwr_below
} -result {}

test findings-map-equal {LOWLVPWR, VPWRIN and KAPWR all at VPWR give one row} -body {
    set rows [map_rows rails_equal]
    list [llength $rows] [dict get [lindex $rows 0] source] [dict get [lindex $rows 0] cell] [dict get [lindex $rows 0] found]
} -result {1 {nokit Liberty} (library) {all 1.80 V, equal to VPWR}}

test findings-map-no-kapwr {a voltage_map without KAPWR fails} -body {
    map_rows no_kapwr
} -returnCodes error -result {nokit: voltage_map has no KAPWR}

test findings-map-garbled {a voltage_map entry that is not a voltage fails} -body {
    map_rows voltage_garbled
} -returnCodes error -match glob -result {header voltage_map (VPWRIN, high) *}

# WHOLE KIT
test findings-kit {the seven cells at tt_025C_1v80 give the isowell_4 rail, the two VPWR rows and the voltage_map row} -body {
    lmap row [::driftaudit::findings::kit [::driftaudit::cells::names] {tt_025C_1v80}] {
        list [dict get $row source] [dict get $row cell] [dict get $row pin]
    }
} -result {{{kit SPICE} sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 X} {{kit SPICE} sky130_fd_sc_hd__lpflow_clkbufkapwr_2 VPWR} {{kit SPICE} sky130_fd_sc_hd__lpflow_clkinvkapwr_1 VPWR} {{tt_025C_1v80 Liberty} (library) voltage_map}}

test findings-kit-unknown-cell {a cell the table does not describe fails} -body {
    ::driftaudit::findings::kit [list ${prefix}isobufsrc_8 sky130_fd_sc_hd__nokit_1] {tt_025C_1v80}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit_1*}

# CSV
set rows [list \
    [::driftaudit::findings::row cell_a X "pull-down rail" "nets a, b" VGND "join a to VGND; \"as shipped\""] \
    [::driftaudit::findings::row cell_b VPWR "device connection" "reaches no device" "a supply" "none"]]

test findings-csv-round-trip {the written CSV reads back through tcllib csv, header and rows} -body {
    set path [::driftaudit::findings::write [file join $scratch findings.csv] $rows]
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set read [lmap line [lrange $lines 1 end] {::csv::split $line}]
    list [::csv::split [lindex $lines 0]] \
        [expr {$read eq [lmap row $rows {list "" {*}[dict values $row]}]}]
} -result {{source cell pin attribute found implied fix} 1}

test findings-csv-missing-column {a row without its fix column fails} -body {
    ::driftaudit::findings::write [file join $scratch short.csv] \
        [list [dict remove [lindex $rows 0] fix]]
} -returnCodes error -match glob -result {*fix*}

test findings-merge-replaces {merge replaces the rows of its source prefix and keeps the others} -body {
    set path [file join $scratch merged.csv]
    set kit [dict merge [dict create source "kit SPICE"] [lindex $rows 0]]
    set old [dict merge [dict create source "written tt"] [lindex $rows 1]]
    set new [dict merge [dict create source "written ff"] [lindex $rows 0]]
    ::driftaudit::findings::write $path [list $kit $old]
    ::driftaudit::findings::merge $path "written " [list $new]
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    lmap line [lrange $lines 1 end] {lindex [::csv::split $line] 0}
} -result {{kit SPICE} {written ff}}

test findings-merge-empty {merge with no rows drops the old rows of its prefix} -body {
    set path [file join $scratch merged_empty.csv]
    ::driftaudit::findings::write $path [list [dict merge [dict create source "written tt"] [lindex $rows 1]]]
    ::driftaudit::findings::merge $path "written " {}
    llength [split [string trimright [fileutil::cat $path] \n] \n]
} -result 1

test findings-merge-garbled {merge on a file with another header fails} -body {
    set path [file join $scratch garbled_merge.csv]
    fileutil::writeFile $path "cell,pin\nA,B\n"
    ::driftaudit::findings::merge $path "written " {}
} -returnCodes error -match glob -result {*does not start with the columns*}

test findings-write-line-break {a field holding a line break fails} -body {
    ::driftaudit::findings::write [file join $scratch break.csv] \
        [list [dict replace [lindex $rows 0] fix "join a\nto VGND"]]
} -returnCodes error -result {finding of cell_a X holds a line break, which findings.csv cannot keep on one line}

test findings-write-whole {a write leaves findings.csv alone in its folder, with no file under another name} -body {
    set folder [file join $scratch whole]
    ::driftaudit::findings::write [file join $folder findings.csv] $rows
    ::driftaudit::findings::write [file join $folder findings.csv] [lrange $rows 0 0]
    list [lmap path [glob -directory $folder *] {file tail $path}] \
        [llength [split [string trimright [fileutil::cat [file join $folder findings.csv]] \n] \n]]
} -result {findings.csv 2}

# REPLACE
test findings-replace-other-source {a row whose source the stage does not replace fails and leaves the file as it was} -body {
    set path [file join $scratch other.csv]
    file copy -force [file join $cases seeded.csv] $path
    set status [catch {::driftaudit::findings::replace $path [list "kit SPICE"] \
        [list [dict merge [dict create source "study tt_025C_1v80"] [lindex $rows 0]]]} message]
    list $status $message [expr {[fileutil::cat $path] eq [fileutil::cat [file join $cases seeded.csv]]}]
} -result {1 {finding of source 'study tt_025C_1v80' is not one of the sources this stage replaces (kit SPICE)} 1}

test findings-replace-patterns {every pattern of the stage replaces its rows, and a source only starting alike is kept} -body {
    set path [file join $scratch patterns.csv]
    file copy -force [file join $cases seeded.csv] $path
    ::driftaudit::findings::replace $path [list "kit SPICE" "tt_025C_1v80 Liberty" "ss_100C_1v60"] {}
    lmap row [::driftaudit::findings::read_rows $path] {dict get $row source}
} -result {{study tt_025C_1v80} {written tt_025C_1v80_lv1v20} {study ss_100C_1v60} {ss_100C_1v60 Liberty}}

# AUDIT
# A build whose findings.csv holds the study's rows, a written library's row and rows of an
# earlier audit, interleaved
proc seeded_build {name csv} {
    set build [file join $::scratch $name]
    file mkdir [file join $build report]
    file copy -force [file join $::cases $csv] [file join $build report findings.csv]
    return $build
}

proc sources {path} {
    lmap row [::driftaudit::findings::read_rows $path] {dict get $row source}
}

test findings-audit-keeps-study {the audit after the study replaces its own rows and keeps the study's and the written library's rows as they were} -body {
    set build [seeded_build audit_after_study seeded.csv]
    set path [::driftaudit::findings::audit $build {tt_025C_1v80}]
    set seeded [split [string trimright [fileutil::cat [file join $cases seeded.csv]] \n] \n]
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set kept [lmap index {1 3 5 6} {lindex $seeded $index}]
    set sources [sources $path]
    list [expr {[lrange $lines 1 4] eq $kept}] [lrange $sources 0 3] \
        [llength [lsearch -all -exact $sources "kit SPICE"]] \
        [llength [lsearch -all -exact $sources "tt_025C_1v80 Liberty"]] \
        [lsearch -glob $lines "*pg_type,primary_power,primary_ground*"] \
        [lsearch -glob $lines "kit SPICE,sky130_fd_sc_hd__lpflow_isobufsrc_8,*"] \
        [file exists [file join $build report pg-audit.md]]
} -output "audit: 4 kit findings and 9 pg audit findings on the 1 shipped corners in [file join $scratch audit_after_study report findings.csv], summary in [file join $scratch audit_after_study report pg-audit.md]\n" \
    -result {1 {{study tt_025C_1v80} {written tt_025C_1v80_lv1v20} {study ss_100C_1v60} {ss_100C_1v60 Liberty}} 3 10 -1 -1 1}

test findings-audit-twice {a second audit gives the same file} -body {
    set build [seeded_build audit_twice seeded.csv]
    set path [::driftaudit::findings::audit $build {tt_025C_1v80}]
    set first [fileutil::cat $path]
    ::driftaudit::findings::audit $build {tt_025C_1v80}
    expr {[fileutil::cat $path] eq $first}
} -output "*" -match glob -result 1

test findings-audit-then-study {the study's merge after the audit keeps the audit's rows} -body {
    set build [seeded_build study_after_audit seeded.csv]
    set path [::driftaudit::findings::audit $build {tt_025C_1v80}]
    set audit [lsearch -all -inline -regexp [sources $path] {^(kit SPICE|.* Liberty)$}]
    ::driftaudit::findings::merge $path "study " [list [dict merge [dict create source "study ff_n40C_1v95"] [lindex $rows 0]]]
    set sources [sources $path]
    list [expr {[lsearch -all -inline -regexp $sources {^(kit SPICE|.* Liberty)$}] eq $audit}] \
        [lsearch -all -inline -glob $sources "study *"]
} -output "*" -match glob -result {1 {{study ff_n40C_1v95}}}

foreach {name csv message} {
    wrong-columns wrong_columns.csv "does not start with the columns source cell pin attribute found implied fix"
    short-row short_row.csv "cannot read 'study tt_025C_1v80,(library),(every arc),cell_fall,\"signed median -11.4 %\",within 10 % of the kit's tables'"
    open-quote open_quote.csv "cannot read 'study tt_025C_1v80,(library),(every arc),cell_fall,\"signed median -11.4 %, 90th percentile,within 10 %,refresh,extra'"
    empty empty.csv "does not start with the columns source cell pin attribute found implied fix"
} {
    test findings-audit-$name "the audit on a findings.csv of $csv fails and leaves it as it was" -body {
        set build [seeded_build garbled_[file rootname $csv] $csv]
        set path [file join $build report findings.csv]
        set status [catch {::driftaudit::findings::audit $build {tt_025C_1v80}} problem]
        list $status $problem [expr {[fileutil::cat $path] eq [fileutil::cat [file join $cases $csv]]}] \
            [file exists [file join $build report pg-audit.md]]
    } -result [list 1 "[file join $scratch garbled_[file rootname $csv] report findings.csv][expr {[string match cannot* $message] ? {: } : { }}]$message" 1 0]
}

test findings-audit-own-corner {an own corner is refused, because it has no shipped Liberty of its own} -body {
    ::driftaudit::findings::audit [file join $scratch own] {tt_025C_1v80_lv1v20}
} -returnCodes error -result {the audit reads shipped corners only, and tt_025C_1v80_lv1v20 is not one}

test findings-audit-nokit {a made-up corner is refused} -body {
    ::driftaudit::findings::audit [file join $scratch nokit] {nokit}
} -returnCodes error -result {the audit reads shipped corners only, and nokit is not one}

file delete -force $scratch
cleanupTests
