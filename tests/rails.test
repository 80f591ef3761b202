package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set scratch [fileutil::maketempdir -prefix driftaudit_rails]
set prefix sky130_fd_sc_hd__lpflow_
set tap2 ${prefix}lsbuf_lh_hl_isowell_tap_2
set isowell ${prefix}lsbuf_lh_isowell_4
set iso1p ${prefix}inputiso1p_1
set tt [::driftaudit::corners::get tt_025C_1v80]
set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $tap2 $isowell $iso1p]]
set header [dict get $kit header]
set cases [file join $root tests cases rails]
set figures {}

# HELPERS

proc shipped {cell} {
    return [dict get $::kit cells $cell]
}

proc near {expected actual {share 1e-9}} {
    expr {abs($actual - $expected) <= $share * max(abs($expected), 1e-30)}
}

# A tap_2 record on the shipped 7 x 7 index. Arc energy of each supply port is a plane
# over the index: VPB 0.001 pJ, VPWRIN -0.002 pJ and VPWR from 0.05 pJ up. Leakage in nW
# per port, VPWRIN carrying none with A low so that a zero rail must still be written.
proc tap2_record {} {
    set timing [lindex [::driftaudit::liberty::groups [lindex [::driftaudit::liberty::groups [shipped $::tap2] pin X] 0] timing] 0]
    set kit [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $timing cell_rise] 0] $::header]
    set index_1 [dict get $kit index_1]
    set index_2 [dict get $kit index_2]
    set arcs {}
    foreach edge {rise fall} offset {0 0.01} {
        set ports [dict create VPB {} VPWRIN {} VPWR {}]
        set total {}
        set delays {}
        for {set i 0} {$i < 7} {incr i} {
            set rows [dict create VPB {} VPWRIN {} VPWR {}]
            set total_row {}
            set delay_row {}
            for {set j 0} {$j < 7} {incr j} {
                set vpwr [expr {0.05 + $offset + 0.001 * $i + 0.0001 * $j}]
                dict lappend rows VPB 0.001
                dict lappend rows VPWRIN -0.002
                dict lappend rows VPWR $vpwr
                lappend total_row [expr {0.001 - 0.002 + $vpwr}]
                lappend delay_row [expr {0.1 + 0.01 * $i + 0.001 * $j}]
            }
            dict for {port row} $rows {
                dict lappend ports $port $row
            }
            lappend total $total_row
            lappend delays $delay_row
        }
        set tables [dict create \
            delay [dict create index_1 $index_1 index_2 $index_2 values $delays] \
            slew [dict create index_1 $index_1 index_2 $index_2 values $delays] \
            energy [dict create index_1 $index_1 index_2 $index_2 values $total]]
        lappend arcs [dict create pin A output X when "" edge $edge tables $tables added {} \
            port_energy [dict map {port values} $ports {
                dict create index_1 $index_1 index_2 $index_2 values $values
            }]]
    }
    set ports [dict create \
        {A 0} {VPB 0.0080816 VPWRIN 0.0 VPWR 0.0011512} \
        {A 1} {VPB 0.0052846 VPWRIN 0.0027278 VPWR 0.0013695}]
    return [dict create status ok failures {} arcs $arcs \
        pins [dict create A [dict create capacitance {rise 0.0056 fall 0.0057} power {} when ""]] \
        leakage [dict map {state figures} $ports {::tcl::mathop::+ {*}[dict values $figures]}] \
        port_leakage $ports]
}

proc written_tap2 {record} {
    lindex [::driftaudit::writer::cell [shipped $::tap2] $record $::header \
        [dict create templates [::driftaudit::writer::template_lengths $::header] made {}] $::tt] 0
}

proc leakage_groups {cell} {
    lmap group [::driftaudit::liberty::groups $cell leakage_power] {
        list [::driftaudit::liberty::attr $group when] [::driftaudit::liberty::attr $group related_pg_pin ""] \
            [::driftaudit::liberty::attr $group value]
    }
}

proc power_of {cell} {
    ::driftaudit::liberty::groups [lindex [::driftaudit::liberty::groups $cell pin X] 0] internal_power
}

# BOOKING

test rails-booking-tap2 {tap_2's VPB books with VPWR, whose related_bias_pin it is, and VGND at 0 V books nowhere} -body {
    ::driftaudit::rails::booking [::driftaudit::rails::primaries [shipped $tap2]] \
        [::driftaudit::plan::supplies $tap2 $tt] $tap2
} -result {VPB VPWR VPWRIN VPWRIN VPWR VPWR}

test rails-booking-isowell {isowell_4's VPB books with VPWR, and VGND with its bias VNB, both at 0 V, book nowhere} -body {
    ::driftaudit::rails::booking [::driftaudit::rails::primaries [shipped $isowell]] \
        [::driftaudit::plan::supplies $isowell $tt] $isowell
} -result {LOWLVPWR LOWLVPWR VPB VPWR VPWR VPWR}

test rails-booking-unbooked {a port above 0 V that no primary_power pg_pin names fails} -body {
    ::driftaudit::rails::booking {VPWR {} VPWRIN {}} {VGND 0 VPB 1.8 VPWRIN 1.2 VPWR 1.8} $tap2
} -returnCodes error -result "$tap2: supply VPB at 1.8 V books to no primary_power pg_pin (VPWR, VPWRIN), neither by name nor as a related_bias_pin"

test rails-booking-two-owners {a port named as the bias of two rails fails} -body {
    ::driftaudit::rails::booking {VPWR VPB VPWRIN VPB} {VPB 1.8 VPWRIN 1.2 VPWR 1.8} $tap2
} -returnCodes error -result "$tap2: supply VPB is the related_bias_pin of VPWR and VPWRIN, so its power cannot be booked to one rail"

test rails-booking-unfed {a primary_power pg_pin that no supply above 0 V feeds fails} -body {
    ::driftaudit::rails::booking {VPWR VPB VPWRIN {}} {VGND 0 VPB 1.8 VPWRIN 0 VPWR 1.8} $tap2
} -returnCodes error -result "$tap2: no supply above 0 V feeds the primary_power pg_pin VPWRIN"

test rails-book-zero {every rail is given, a rail whose ports carry nothing as 0} -body {
    ::driftaudit::rails::book {VPB VPWR VPWRIN VPWRIN VPWR VPWR} {VPB 8.0 VPWRIN 0.0 VPWR 1.25} $tap2
} -result {VPWR 9.25 VPWRIN 0.0}

test rails-book-unbooked-figure {a figure of a port outside the booking fails} -body {
    ::driftaudit::rails::book {VPB VPWR VPWR VPWR VPWRIN VPWRIN} {VGND 1.0 VPB 8.0 VPWRIN 0.0 VPWR 1.25} $tap2
} -returnCodes error -result "$tap2: a figure of supply VGND, which books to no rail"

test rails-book-missing-figure {a booked port without its figure fails} -body {
    ::driftaudit::rails::book {VPB VPWR VPWR VPWR VPWRIN VPWRIN} {VPWRIN 0.0 VPWR 1.25} $tap2
} -returnCodes error -result "$tap2: no figure of supply VPB for rail VPWR"

test rails-ground-nothing {a ground port at 0 V gives no power figure however large its current} -body {
    ::driftaudit::measure::port_powers {ivgnd 1.0 ivpb -1e-12 ivpwrin 0.0 ivpwr -2e-12} {VGND 0 VPB 1.8 VPWRIN 1.2 VPWR 1.8}
} -result {VPB 1.8e-12 VPWRIN -0.0 VPWR 3.6e-12}

# SPLIT WRITER

test rails-writer-leakage {tap_2 gets VPWR and VPWRIN for both whens, the zero included, each the sum of its ports} -body {
    leakage_groups [written_tap2 [tap2_record]]
} -result {{!A VPWR 0.0092328000} {!A VPWRIN 0.0000000000} {A VPWR 0.0066541000} {A VPWRIN 0.0027278000}}

test rails-writer-leakage-sum {the rails of each when add up to the single figure and the cell leakage is the mean of the states} -body {
    set cell [written_tap2 [tap2_record]]
    set sums [::driftaudit::rails::leakage_sums $cell tap2]
    list [near 0.0092328 [dict get $sums !A]] [near 0.0093819 [dict get $sums A]] \
        [near [expr {(0.0092328 + 0.0093819) / 2}] [::driftaudit::liberty::attr $cell cell_leakage_power]]
} -result {1 1 1}

test rails-writer-power {the arc power of X is written once per rail, each with its related_pg_pin before related_pin} -body {
    lmap group [power_of [written_tap2 [tap2_record]]] {
        set names [lmap item [dict get $group items] {lindex $item 1}]
        list [::driftaudit::liberty::attr $group related_pg_pin] [lsearch $names related_pg_pin] [lsearch $names related_pin]
    }
} -result {{VPWR 1 2} {VPWRIN 1 2}}

test rails-writer-power-sum {the rails' tables add up to the single table at every point of both edges} -body {
    set record [tap2_record]
    set groups [power_of [written_tap2 $record]]
    set result {}
    foreach edge {rise fall} arc [dict get $record arcs] {
        set summed [::driftaudit::rails::summed_table $groups $edge tap2]
        set worst 0.0
        foreach row [dict get $summed values] want [dict get $arc tables energy values] {
            foreach value $row expected $want {
                set worst [expr {max($worst, abs($value - $expected))}]
            }
        }
        lappend result $edge [expr {$worst <= 2e-10}]
    }
    set result
} -result {rise 1 fall 1}

test rails-writer-vpb-with-vpwr {VPB's energy goes to VPWR and VPWRIN keeps its own} -body {
    set groups [power_of [written_tap2 [tap2_record]]]
    lmap group $groups {
        set table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $group rise_power] 0]]
        format %.4f [lindex [dict get $table values] 0 0]
    }
} -result {0.0510 -0.0020}

test rails-writer-unsplit {a cell with one primary_power pg_pin is written the same with or without figures per supply} -body {
    set record [dict create status ok failures {} leakage {{A 0 SLEEP 0} 1.0 {A 0 SLEEP 1} 2.0 {A 1 SLEEP 0} 3.0 {A 1 SLEEP 1} 4.0} \
        pins {} arcs {}]
    set cell [shipped $iso1p]
    set pins [lmap pin [::driftaudit::liberty::groups $cell pin] {
        if {[::driftaudit::liberty::attr $pin direction] ne "input"} continue
        lindex [dict get $pin args] 0
    }]
    foreach pin $pins {
        dict set record pins $pin [dict create capacitance {rise 0.001 fall 0.002} power {} when ""]
    }
    # Only the leakage and pins matter here, so the output's groups are dropped
    dict set cell items [lmap item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
            && [::driftaudit::liberty::attr [lindex $item 1] direction] eq "output"} {
            set output [lindex $item 1]
            dict set output items [lmap entry [dict get $output items] {expr {[lindex $entry 0] eq "group" ? [continue] : $entry}}]
            set item [list group $output]
        }
        set item
    }]
    set shapes [dict create templates {} made {}]
    set plain [lindex [::driftaudit::writer::cell $cell $record $header $shapes] 0]
    dict set record port_leakage [dict map {state power} [dict get $record leakage] {list VPB 0.0 VPWR $power}]
    set railed [lindex [::driftaudit::writer::cell $cell $record $header $shapes $tt] 0]
    list [expr {[::driftaudit::liberty::format $plain] eq [::driftaudit::liberty::format $railed]}] \
        [llength [::driftaudit::liberty::groups $railed leakage_power]] \
        [string match *related_pg_pin* [::driftaudit::liberty::format $railed]]
} -result {1 4 0}

test rails-writer-old-record {a shifter record without leakage per supply fails and asks for a new characterisation} -body {
    written_tap2 [dict remove [tap2_record] port_leakage]
} -returnCodes error -result "$tap2: the measured record holds no leakage per supply, so it was measured before the power of a cell with 2 primary_power pg_pins was kept per supply; characterise $tap2 again"

test rails-writer-old-arc {a shifter arc without energy per supply fails and asks for a new characterisation} -body {
    set record [tap2_record]
    dict set record arcs [list [dict remove [lindex [dict get $record arcs] 0] port_energy] [lindex [dict get $record arcs] 1]]
    written_tap2 $record
} -returnCodes error -result "$tap2: a measured arc holds no energy per supply, so it was measured before the power of a cell with 2 primary_power pg_pins was kept per supply; characterise $tap2 again"

test rails-writer-missing-state {a state without its figures per supply fails} -body {
    set record [tap2_record]
    dict unset record port_leakage {A 1}
    written_tap2 $record
} -returnCodes error -result "$tap2: no leakage per supply measured in state A 1"

# ENERGY PER SUPPLY
# One side state, one point: tin 1 ns, stop 3 ns, load 0.01 pF on a 1.8 V output. The
# supplies deliver 0.1 pC (VPWR), 0.01 pC (VPB) and 0.02 pC (VPWRIN at 1.2 V). Leakage
# per port is 1 uW before the crossing and 2 uW after, 0.005 pJ over the window.
proc energy_task {} {
    return [dict create name tap2-A-X-rise pin A edge rise output_level 1.8 \
        states {{side {} input_for_rise rise}} index_1 {0.1} index_2 {0.01} \
        charges [dict create [::driftaudit::plan::key {0 0.1 0.01}] \
            {tin 1e-9 stop 3e-9 qvpb -1e-14 qvpwrin -2e-14 qvpwr -1e-13}]]
}
set portLeakages {{A 0} {VPB 1e-6 VPWRIN 1e-6 VPWR 1e-6} {A 1} {VPB 2e-6 VPWRIN 2e-6 VPWR 2e-6}}
set supplies {VGND 0 VPB 1.8 VPWRIN 1.2 VPWR 1.8}

test rails-energy-ports {each port's energy is V times its charge less its own leakage, and only VPWR gives up half of C V squared} -body {
    set tables [::driftaudit::power::port_energy_tables [energy_task] $supplies $portLeakages VPWR]
    dict map {port table} $tables {format %.6f [lindex [dict get $table values] 0 0]}
} -result {VPB 0.013000 VPWRIN 0.019000 VPWR 0.158800}

test rails-energy-sum {the ports add up to the energy table of the whole cell} -body {
    set leakages {{A 0} 3e-6 {A 1} 6e-6}
    set whole [lindex [dict get [::driftaudit::power::energy_table [energy_task] $supplies $leakages] values] 0 0]
    set tables [::driftaudit::power::port_energy_tables [energy_task] $supplies $portLeakages VPWR]
    set sum [::tcl::mathop::+ {*}[lmap {port table} $tables {lindex [dict get $table values] 0 0}]]
    list [format %.6f $whole] [near $whole $sum]
} -result {0.190800 1}

test rails-energy-load-rail {the half C V squared follows the load's supply} -body {
    set tables [::driftaudit::power::port_energy_tables [energy_task] $supplies $portLeakages VPB]
    dict map {port table} $tables {format %.6f [lindex [dict get $table values] 0 0]}
} -result {VPB -0.003200 VPWRIN 0.019000 VPWR 0.175000}

test rails-energy-load-unfed {a load supply that is no supply above 0 V fails} -body {
    ::driftaudit::power::port_energy_tables [energy_task] $supplies $portLeakages VGND
} -returnCodes error -result {tap2-A-X-rise: the output's supply VGND is not a supply above 0 V}

# READERS

test rails-readers-report {the power against the kit reads the split shifter as the sum of its rails} -body {
    set found [::driftaudit::report::power_differences [written_tap2 [tap2_record]] [shipped $tap2] $header]
    list [llength [dict get $found differences leakage]] [llength [dict get $found differences arc_energy]]
} -result {2 98}

# The summed copy holds one group per when and per related pin, so a reader that took one
# rail of the split would give other differences than it does on that copy.
test rails-readers-report-sum {the power against the kit gives the same differences for the split shifter as for its copy with the rails summed} -body {
    set split [written_tap2 [tap2_record]]
    set mine [::driftaudit::report::power_differences $split [shipped $tap2] $header]
    set summed [::driftaudit::report::power_differences [::driftaudit::rails::summed_cell $split] [shipped $tap2] $header]
    set same {}
    foreach kind {leakage arc_energy} {
        lappend same [expr {[lmap value [dict get $mine differences $kind] {format %.9g $value}]
            eq [lmap value [dict get $summed differences $kind] {format %.9g $value}]}]
    }
    set same
} -result {1 1}

test rails-readers-mixed {a when with a group per rail and one without fails} -body {
    set cell [written_tap2 [tap2_record]]
    set extra [lindex [::driftaudit::liberty::groups [shipped $tap2] leakage_power] 0]
    dict lappend cell items [list group $extra]
    ::driftaudit::rails::leakage_sums $cell tap2
} -returnCodes error -match glob -result {tap2, leakage_power with when '*': 3 groups, one of them without related_pg_pin}

test rails-readers-twice {two groups of one rail fail} -body {
    set groups [power_of [written_tap2 [tap2_record]]]
    ::driftaudit::rails::summed_table [list [lindex $groups 0] [lindex $groups 0]] rise tap2
} -returnCodes error -result {tap2: two groups with related_pg_pin VPWR}

# OPENSTA CHECK

test rails-summed-cell {the summed copy holds one leakage group per when and one arc group, each the rails' sum} -body {
    set cell [::driftaudit::rails::summed_cell [written_tap2 [tap2_record]]]
    set groups [power_of $cell]
    set table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups [lindex $groups 0] rise_power] 0]]
    list [leakage_groups $cell] [llength $groups] [::driftaudit::liberty::attr [lindex $groups 0] related_pg_pin ""] \
        [format %.4f [lindex [dict get $table values] 0 0]]
} -result {{{!A {} 0.0092328000} {A {} 0.0093819000}} 1 {} 0.0490}

test rails-netlist {the netlist holds one instance of each shifter between ports of its own} -body {
    ::driftaudit::rails::netlist [list $tap2 $isowell]
} -result "module rails (a1, x1, a2, x2);
  input a1;
  output x1;
  input a2;
  output x2;
  $tap2 u1 (.A(a1), .X(x1));
  $isowell u2 (.A(a2), .X(x2));
endmodule"

test rails-report-read {a report at the three duties reads by instance and column} -body {
    set powers [::driftaudit::rails::report_powers [fileutil::cat [file join $cases report_ok.txt]] {u1 u2}]
    list [dict keys $powers] [dict get $powers 0.5 u1]
} -result {{0 0.5 1} {internal 8.826890e-07 switching 3.240000e-07 leakage 9.345236e-12 total 1.206698e-06}}

test rails-report-garbled {a table line that does not read fails with its line} -body {
    ::driftaudit::rails::report_powers [fileutil::cat [file join $cases report_garbled.txt]] {u1 u2}
} -returnCodes error -result {OpenSTA report line 13 does not read as four powers and an instance: 8.826890e-07 3.240000e-07 9.3x8465e-12 1.206698e-06 u1}

test rails-report-no-total {an instance missing at one duty fails} -body {
    ::driftaudit::rails::report_powers [fileutil::cat [file join $cases report_no_total.txt]] {u1 u2}
} -returnCodes error -result {OpenSTA report has no total of u1 at duty 1}

test rails-report-no-duty {a report without the table of one duty fails} -body {
    set text [fileutil::cat [file join $cases report_ok.txt]]
    ::driftaudit::rails::report_powers [string range $text 0 [string first "DA duty 1" $text]-1] {u1 u2}
} -returnCodes error -result {OpenSTA report has no power table at duty 1}

test rails-report-warning {a warning anywhere in the output fails} -body {
    ::driftaudit::rails::report_powers "Warning: lib.lib line 12, related_pg_pin VPWRX not found.\n[fileutil::cat [file join $cases report_ok.txt]]" {u1 u2}
} -returnCodes error -result {OpenSTA: Warning: lib.lib line 12, related_pg_pin VPWRX not found.}

test rails-agree-within {values two units of the sixth decimal apart agree, in both orders} -body {
    list [lindex [::driftaudit::rails::agree 1.206698e-06 1.206700e-06] 0] \
        [lindex [::driftaudit::rails::agree 1.206700e-06 1.206698e-06] 0]
} -result {1 1}

test rails-agree-past {values just past two units apart differ, in both orders} -body {
    list [lindex [::driftaudit::rails::agree 1.2066979e-06 1.2067e-06] 0] \
        [lindex [::driftaudit::rails::agree 1.2067e-06 1.2066979e-06] 0]
} -result {0 0}

test rails-agree-garbled {a figure that is not a number fails} -body {
    ::driftaudit::rails::agree 1.2e-06 abc
} -returnCodes error -result {expected number but got "abc"}

test rails-expected-leakage {the leakage OpenSTA should give is the duty's share of each when} -body {
    set cell [written_tap2 [tap2_record]]
    lmap duty {0 0.5 1} {format %.6e [::driftaudit::rails::expected_leakage $cell $duty 1e-9 tap2]}
} -result {9.232800e-12 9.307350e-12 9.381900e-12}

test rails-compare-incomplete {a split without one rail's group, read by OpenSTA as more leakage, fails at that duty} -body {
    set cell [written_tap2 [tap2_record]]
    set split [dict create]
    set summed [dict create]
    foreach duty {0 0.5 1} leakage {1.955347e-11 1.446774e-11 9.381900e-12} wanted {9.232800e-12 9.307350e-12 9.381900e-12} {
        dict set split $duty u1 [dict create internal 8.8e-07 switching 3.2e-07 leakage $leakage total 1.2e-06]
        dict set summed $duty u1 [dict create internal 8.8e-07 switching 3.2e-07 leakage $wanted total 1.2e-06]
    }
    lmap result [::driftaudit::rails::compare tt [list $tap2] $split $summed [dict create $tap2 $cell] 1e-9] {
        dict get $result status
    }
} -result {fail fail pass}

test rails-run-nothing {a run over a build without written libraries fails, naming each missing library} -body {
    set build [file join $scratch empty]
    file mkdir $build
    set leftout [file join $scratch left_out]
    fileutil::writeFile $leftout "part,gate,error_pct,run\n"
    list [::driftaudit::rails::run $build {tt_025C_1v80} $leftout] [file exists [file join $build report rails.txt]]
} -result {1 1} -output "rails check fail: tt_025C_1v80: no written library [file join $scratch empty lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]
rails check fail: rails: no shifter of any written library was compared
rails check: 0 passed, 2 failed
"

# A build whose written tt_025C_1v80 library holds the split tap_2 and, with EXTRA, another cell
proc written_build {name extra} {
    set build [file join $::scratch $name]
    file mkdir [file join $build lib tt_025C_1v80]
    set cells [list [::driftaudit::liberty::format [written_tap2 [tap2_record]] {    }]]
    if {$extra ne ""} {
        lappend cells [::driftaudit::liberty::format $extra {    }]
    }
    fileutil::writeFile [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib] \
        "library (l) \{\n    leakage_power_unit : \"1nW\";\n[join $cells \n]\n\}\n"
    fileutil::writeFile [file join $::scratch left_out] "part,gate,error_pct,run\n"
    return $build
}

test rails-no-opensta {a run without sta on PATH fails for the library, and a shifter absent without a left_out row fails} -body {
    set build [written_build nosta ""]
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nowhere]
    try {
        ::driftaudit::rails::run $build {tt_025C_1v80} [file join $scratch left_out]
    } finally {
        set ::env(PATH) $saved
    }
} -result 1 -output "rails check fail: tt_025C_1v80/$isowell: absent from [file join $scratch nosta lib tt_025C_1v80 lpflow__tt_025C_1v80.lib], and [file join $scratch left_out] names neither the cell at tt_025C_1v80 nor the corner
rails check fail: tt_025C_1v80: sta is not on PATH
rails check fail: rails: no shifter of any written library was compared
rails check: 0 passed, 3 failed
"

test rails-unsplit-shifter {a shifter written without related_pg_pin fails, since the check would compare it with itself} -body {
    set build [written_build unsplit [shipped $isowell]]
    ::driftaudit::rails::run $build {tt_025C_1v80} [file join $scratch left_out]
} -result 1 -output "rails check fail: tt_025C_1v80: [file join $scratch unsplit lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]: $isowell has no leakage_power with related_pg_pin, so its power is not written per rail
rails check fail: rails: no shifter of any written library was compared
rails check: 0 passed, 2 failed
"

# ONE-POINT COMPARISON
# tap_2 with A low at tt_025C_1v80 as two plain .op decks: one with a source per port, whose
# currents the booking splits, and one with VPB tied to VPWR through a 0 V source, as in a
# placed row, so that VPWR's own source gives the VPWR rail with no booking at all. The
# characterisation wrote 9.2328 pW on VPWR and 0.0757 pW on VPWRIN for this state.
test rails-one-point-tap2 {tap_2's VPWR rail from the booking equals VPWR and VPB on one source within 1 %, and VPWRIN stays its own} -body {
    set context [::driftaudit::plan::prepare tt_025C_1v80 [list $tap2] [file join $scratch build]]
    set deck [::driftaudit::checks::op_deck $context $tap2 {A 0}]
    set tied [string map {"vvpb vpb 0 1.8" "vvpb vpb vpwr 0"} $deck]
    if {$tied eq $deck} {
        error "the VPB source line was not found in the deck"
    }
    set jobs {}
    foreach name {apart tied} text [list $deck $tied] {
        set folder [file join $scratch $name]
        file mkdir $folder
        fileutil::writeFile [file join $folder $name.sp] $text
        lappend jobs [dict create name $name deck [file join $folder $name.sp] log [file join $folder $name.log] folder $folder \
            transients 0 dc_points 1]
    }
    set statuses [::driftaudit::runner::run $jobs 2 "one-point rails"]
    set booking [::driftaudit::rails::booking [::driftaudit::rails::primaries [shipped $tap2]] \
        [::driftaudit::plan::supplies $tap2 $tt] $tap2]
    set rails [::driftaudit::checks::op_rails [dict get [lindex $jobs 0] log] $tap2 $tt $booking]
    set supplies [::driftaudit::plan::supplies $tap2 $tt]
    set currents [::driftaudit::checks::op_currents [dict get [lindex $jobs 1] log] $supplies]
    set row [expr {-[dict get $supplies VPWR] * [dict get $currents VPWR]}]
    set input [expr {-[dict get $supplies VPWRIN] * [dict get $currents VPWRIN]}]
    lappend ::figures [format "one-point rails: VPWR %.4f pW booked, %.4f pW on one source; VPWRIN %.4f pW booked, %.4f pW tied" \
        [expr {[dict get $rails VPWR] * 1e12}] [expr {$row * 1e12}] [expr {[dict get $rails VPWRIN] * 1e12}] [expr {$input * 1e12}]]
    list [dict values $statuses] [near $row [dict get $rails VPWR] 0.01] [near 9.2328e-12 $row 0.01] \
        [near 0.0757e-12 [dict get $rails VPWRIN] 0.05] [near $input [dict get $rails VPWRIN] 0.01]
} -result {{0 0} 1 1 1 1}

# The same for lsbuf_lh_isowell_4 with A high, on the copy whose a_424_82# is joined to
# VGND, where VPB is the related_bias_pin of VPWR and LOWLVPWR has no bias pin.
test rails-one-point-isowell {isowell_4's VPWR rail from the booking equals VPWR and VPB on one source within 1 %, LOWLVPWR stays its own, and the two rails differ by more than two times} -body {
    set context [::driftaudit::plan::prepare tt_025C_1v80 [list $isowell] [file join $scratch build]]
    set deck [::driftaudit::checks::op_deck $context $isowell {A 1}]
    set tied [string map {"vvpb vpb 0 1.8" "vvpb vpb vpwr 0"} $deck]
    if {$tied eq $deck} {
        error "the VPB source line was not found in the deck"
    }
    set jobs {}
    foreach name {iso_apart iso_tied} text [list $deck $tied] {
        set folder [file join $scratch $name]
        file mkdir $folder
        fileutil::writeFile [file join $folder $name.sp] $text
        lappend jobs [dict create name $name deck [file join $folder $name.sp] log [file join $folder $name.log] folder $folder \
            transients 0 dc_points 1]
    }
    set statuses [::driftaudit::runner::run $jobs 2 "one-point rails"]
    set supplies [::driftaudit::plan::supplies $isowell $tt]
    set booking [::driftaudit::rails::booking [::driftaudit::rails::primaries [shipped $isowell]] $supplies $isowell]
    set rails [::driftaudit::checks::op_rails [dict get [lindex $jobs 0] log] $isowell $tt $booking]
    set currents [::driftaudit::checks::op_currents [dict get [lindex $jobs 1] log] $supplies]
    set row [expr {-[dict get $supplies VPWR] * [dict get $currents VPWR]}]
    set input [expr {-[dict get $supplies LOWLVPWR] * [dict get $currents LOWLVPWR]}]
    lappend ::figures [format "one-point rails: isowell_4 VPWR %.4f pW booked, %.4f pW on one source; LOWLVPWR %.4f pW booked, %.4f pW tied" \
        [expr {[dict get $rails VPWR] * 1e12}] [expr {$row * 1e12}] [expr {[dict get $rails LOWLVPWR] * 1e12}] [expr {$input * 1e12}]]
    set high [expr {max(abs([dict get $rails VPWR]), abs([dict get $rails LOWLVPWR]))}]
    set low [expr {min(abs([dict get $rails VPWR]), abs([dict get $rails LOWLVPWR]))}]
    list [dict values $statuses] [near $row [dict get $rails VPWR] 0.01] \
        [near $input [dict get $rails LOWLVPWR] 0.01] [expr {$high > 2.0 * $low}]
} -result {{0 0} 1 1 1}

puts [join $figures \n]

file delete -force $scratch
cleanupTests
