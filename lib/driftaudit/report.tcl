namespace eval ::driftaudit::report {
    namespace export write_libraries summaries load_measured
}

proc ::driftaudit::report::load_measured {options} {
    set measured [dict create]
    foreach corner [dict get $options corners] {
        set path [file join [dict get $options build] $corner measured.tcl]
        if {![file readable $path]} {
            return -code error "no measurements for $corner ($path); run characterise first"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}]} {
            return -code error "measurements of $corner in $path do not read as a dict"
        }
        dict set measured $corner $text
    }
    return $measured
}

proc ::driftaudit::report::libname {corner} {
    return lpflow__$corner.lib
}

# WRITE
# Every measured cell of every corner goes to build/lib-all, and the same less what
# signoff/left_out lists to build/lib. A cell with a failed job or without a record in
# measured.tcl goes to neither. Returns 1 when any cell was not written.
proc ::driftaudit::report::write_libraries {options measured command} {
    set build [dict get $options build]
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set out_corners [::driftaudit::leftout::corners $rows]
    set any_failed 0
    foreach corner [dict get $options corners] {
        set record [::driftaudit::corners::get $corner]
        set cells [dict get $options cells]
        set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] $cells]
        set header [dict get $lib header]
        set done [dict get $measured $corner]

        set all {}
        set written {}
        set out_cells [::driftaudit::leftout::cells $rows $corner]
        foreach cell $cells {
            if {![dict exists $done $cell]} {
                puts stderr "$corner: $cell has no record in [file join $build $corner measured.tcl], so it is not written"
                set any_failed 1
                continue
            }
            if {[dict get $done $cell status] ne "ok"} {
                foreach failure [dict get $done $cell failures] {
                    puts stderr "$corner: $cell left unwritten: $failure"
                }
                set any_failed 1
                continue
            }
            lappend all [dict get $lib cells $cell]
            if {$corner ni $out_corners && $cell ni $out_cells} {
                lappend written [dict get $lib cells $cell]
            }
        }

        set allpath [file join $build lib-all $corner [libname $corner]]
        set path [file join $build lib $corner [libname $corner]]
        file delete -force [file dirname $path] [file dirname $allpath]
        if {[llength $all] > 0} {
            ::driftaudit::writer::library $allpath $header $record $all $done $command
        }
        if {[llength $written] > 0} {
            ::driftaudit::writer::library $path $header $record $written $done $command
        }
    }
    return $any_failed
}

# SUMMARY
# One screen per corner: what was measured, refined, written and left out.
proc ::driftaudit::report::summaries {options} {
    set build [dict get $options build]
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set measured [load_measured $options]
    file mkdir [file join $build report]
    foreach corner [dict get $options corners] {
        set record [::driftaudit::corners::get $corner]
        set done [dict get $measured $corner]
        set lines {}
        lappend lines "# $corner" ""
        lappend lines [format "Process %s, VPWR %.2f V, shifter input rail %.2f V, %d C. Grids and window sizes from %s." \
            [dict get $record process] [dict get $record vdd] [dict get $record vlow] \
            [dict get $record temp] [dict get $record anchor]]
        if {[dict get $record temp] > 125} {
            lappend lines "" "This corner lies above 125 C, so every figure of it is a model extrapolation."
        }
        lappend lines "" "| cell | status | tables | points added | centres over half the bound | written |" "|---|---|---|---|---|---|"
        set out_corner [expr {$corner in [::driftaudit::leftout::corners $rows]}]
        set out_cells [::driftaudit::leftout::cells $rows $corner]
        foreach cell [dict get $options cells] {
            if {![dict exists $done $cell]} {
                lappend lines "| $cell | not measured | | | | no |"
                continue
            }
            set status [dict get $done $cell status]
            set tables 0
            set added 0
            set unresolved 0
            foreach arc [dict get $done $cell arcs] {
                incr tables 2
                incr added [llength [dict get $arc added]]
                incr unresolved [llength [dict get $arc unresolved]]
            }
            set written [expr {$status eq "ok" && !$out_corner && $cell ni $out_cells ? "yes" : "no"}]
            lappend lines "| $cell | $status | $tables | $added | $unresolved | $written |"
        }
        foreach row $rows {
            set part [dict get $row part]
            if {$part eq $corner || [string match */$corner $part]} {
                lappend lines "" "Left out: $part, [dict get $row gate] [dict get $row error_pct] % ([dict get $row run])."
            }
        }
        foreach cell [dict get $options cells] {
            if {[dict exists $done $cell failures]} {
                foreach failure [dict get $done $cell failures] {
                    lappend lines "" "Failed: $failure"
                }
            }
        }
        set path [file join $build report $corner.md]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        puts [join $lines \n]
        puts ""
    }
}

# CI SAMPLE REPORT
# Per corner the kit median of the drift run, the arcs items there, and what was
# written or left out. Written to build/report/ci-sample.md; reports/ci-sample.md is a
# committed copy.
proc ::driftaudit::report::sample {options drift} {
    package require json
    if {![file readable $drift]} {
        return -code error "no drift run report $drift; run signoff/drift.toml first"
    }
    set channel [open $drift r]
    set data [::json::json2dict [read $channel]]
    close $channel
    if {![dict exists $data checks reference items] || ![dict exists $data checks arcs items]} {
        return -code error "$drift holds no reference or arcs items"
    }
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set measured [load_measured $options]
    set cells [dict get $options cells]

    set lines {}
    lappend lines "# CI sample" ""
    lappend lines "Generated by `bin/driftaudit report -sample` from the drift run of the CI sample (`make test`: `signoff run signoff/drift.toml --only reference,arcs` on build/lib-all), the committed signoff/left_out and build/CORNER/measured.tcl. Cells: [join [lmap cell $cells {string map {sky130_fd_sc_hd__ {}} $cell}] {, }]. Netlists: the kit's plain SPICE. Models: libs.tech/combined." ""
    lappend lines "| corner | kit median (bound 25 %) | arcs items passed | tables | centres left over half the bound | written | left out |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach corner [dict get $options corners] {
        set record [::driftaudit::corners::get $corner]
        set median "not compared"
        set figure kit_median_error_${corner}_plain_pct
        foreach item [dict get $data checks reference items] {
            if {[dict get $item name] eq "$corner/plain"} {
                if {![dict exists $data figures $figure]} {
                    return -code error "$drift has the item $corner/plain but no figure $figure"
                }
                set median [format "%.2f %% (%s)" [dict get $data figures $figure] [dict get $item status]]
            }
        }
        if {[dict get $record own]} {
            set median "not compared (own corner; anchor [dict get $record anchor])"
        }
        set passed 0
        set total 0
        foreach item [dict get $data checks arcs items] {
            if {[lindex [split [dict get $item name] /] 1] ne $corner} continue
            incr total
            if {[dict get $item status] eq "pass"} { incr passed }
        }
        set tables 0
        set unresolved 0
        set done [dict get $measured $corner]
        foreach cell $cells {
            if {![dict exists $done $cell arcs]} continue
            foreach arc [dict get $done $cell arcs] {
                incr tables 2
                incr unresolved [llength [dict get $arc unresolved]]
            }
        }
        set out_cells [::driftaudit::leftout::cells $rows $corner]
        set out [expr {$corner in [::driftaudit::leftout::corners $rows]}]
        set written {}
        set left {}
        foreach cell $cells {
            set short [string map {sky130_fd_sc_hd__lpflow_ {}} $cell]
            if {$out || $cell in $out_cells || ![dict exists $done $cell status] || [dict get $done $cell status] ne "ok"} {
                lappend left $short
            } else {
                lappend written $short
            }
        }
        set reason ""
        foreach row $rows {
            if {[dict get $row part] eq $corner} {
                set reason " ([dict get $row gate] [dict get $row error_pct] %)"
            }
        }
        lappend lines "| $corner | $median | $passed of $total | $tables | $unresolved | [join $written {, }] | [join $left {, }]$reason |"
    }
    lappend lines "" "The kit median is the median error of our delay and slew tables against the kit's tables of that corner, as sign-off's reference check gives it. An own corner has no kit tables, so its row is held to its anchor (left out while the anchor misses). ss_150C_1v60_lv1v20 lies above 125 C, so its figures are a model extrapolation."

    lappend lines "" "## Kit median by cell" ""
    lappend lines "Median of |ours - kit| / |kit| over each cell's delay and slew entries, from the drift run's models/reference.CORNER.csv. The corner's median is sign-off's gate (25 %); the figures by cell are reported, not gated, and show which cells carry the drift." ""
    set shipped {}
    foreach corner [dict get $options corners] {
        if {![dict get [::driftaudit::corners::get $corner] own]} { lappend shipped $corner }
    }
    lappend lines "| cell | [join $shipped { | }] |" "|---|[string repeat ---| [llength $shipped]]"
    set bycell [dict create]
    foreach corner $shipped {
        dict set bycell $corner [cell_medians [file join [file dirname $drift] models reference.$corner.csv]]
    }
    foreach cell $cells {
        set row {}
        foreach corner $shipped {
            if {[dict exists $bycell $corner $cell]} {
                lappend row [format "%.1f %%" [dict get $bycell $corner $cell]]
            } else {
                lappend row "not compared"
            }
        }
        lappend lines "| [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] | [join $row { | }] |"
    }

    lappend lines "" "## Power against the kit" ""
    lappend lines "Median of |ours - kit| / |kit| over the kit's entries, from build/lib-all (left-out corners included). These figures are reported, not gated." ""
    lappend lines "| corner | leakage states | pin capacitance | input-pin energy | arc energy |" "|---|---|---|---|---|"
    foreach corner [dict get $options corners] {
        if {[dict get [::driftaudit::corners::get $corner] own]} continue
        set medians [power_medians [dict get $options build] $corner $cells]
        set cells_text {}
        foreach kind {leakage capacitance input_energy arc_energy} {
            lassign [dict get $medians $kind] median count
            lappend cells_text [format "%.1f %% (%d)" $median $count]
        }
        lappend lines "| $corner | [join $cells_text { | }] |"
    }

    lappend lines "" "## Own checks" ""
    lappend lines "From `bin/driftaudit crosscheck` and `bin/driftaudit cycle` in the same run (`make test`)." ""
    lappend lines "| check | bound | passed | failed | under the floor |" "|---|---|---|---|---|"
    foreach {check label bound} {
        max_capacitance "max_capacitance against a second simulation" "5 % or 2 ps"
        leakage "leakage per state against a second DC run" "5 % or 1 pW"
        energy "internal energy at unseen points against a direct run" "5 % or 1 fJ"
    } {
        set path [file join [dict get $options build] report $check.csv]
        if {![file readable $path]} {
            return -code error "no results of the $check check ($path)"
        }
        set counts [dict create pass 0 fail 0 under 0 note 0]
        set channel [open $path r]
        gets $channel
        while {[gets $channel line] >= 0} {
            dict incr counts [lindex [split $line ,] 1]
        }
        close $channel
        lappend lines "| $label | $bound | [dict get $counts pass] | [dict get $counts fail] | [dict get $counts under] |"
    }
    set path [file join [dict get $options build] report cycle.txt]
    if {![file readable $path]} {
        return -code error "no result of the cycle check ($path)"
    }
    set channel [open $path r]
    set cycle [string trim [read $channel]]
    close $channel
    lappend lines "" "One active cycle of isobufsrc_8 at tt_025C_1v80_lv1v20 (A up and down, SLEEP low), OpenSTA report_power on the written library against ngspice, bound 5 % or 1 fJ: $cycle"
    set path [file join [dict get $options build] report ci-sample.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# POWER AGAINST THE KIT
# Median of |ours - kit| / |kit| per kind of power figure at one corner, read from our
# library of every measured cell and the kit's file of the anchor. Our power tables hold
# every shipped index point, so each kit entry is compared at its own point.
proc ::driftaudit::report::power_medians {build corner cells} {
    package require math::statistics
    set ours [::driftaudit::liberty::read [file join $build lib-all $corner [libname $corner]] $cells]
    set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] $cells]
    set header [dict get $kit header]
    set differences [dict create leakage {} capacitance {} input_energy {} arc_energy {}]
    foreach cell $cells {
        set mine [dict get $ours cells $cell]
        set theirs [dict get $kit cells $cell]
        foreach group [::driftaudit::liberty::groups $theirs leakage_power] {
            set when [::driftaudit::liberty::attr $group when]
            foreach candidate [::driftaudit::liberty::groups $mine leakage_power] {
                if {[::driftaudit::liberty::attr $candidate when] eq $when} {
                    dict lappend differences leakage [relative [::driftaudit::liberty::attr $candidate value] \
                        [::driftaudit::liberty::attr $group value]]
                }
            }
        }
        foreach pin [::driftaudit::liberty::groups $theirs pin] {
            set name [lindex [dict get $pin args] 0]
            set mypin [lindex [::driftaudit::liberty::groups $mine pin $name] 0]
            foreach key {rise_capacitance fall_capacitance} {
                set value [::driftaudit::liberty::attr $pin $key ""]
                if {$value ne ""} {
                    dict lappend differences capacitance [relative [::driftaudit::liberty::attr $mypin $key] $value]
                }
            }
            set mine_power [::driftaudit::liberty::groups $mypin internal_power]
            foreach power [::driftaudit::liberty::groups $pin internal_power] {
                set related [::driftaudit::liberty::attr $power related_pin ""]
                set match ""
                foreach candidate $mine_power {
                    if {[::driftaudit::liberty::attr $candidate related_pin ""] eq $related} {
                        set match $candidate
                    }
                }
                if {$match eq ""} continue
                set kind [expr {$related eq "" ? "input_energy" : "arc_energy"}]
                foreach edge {rise_power fall_power} {
                    set kit_table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $power $edge] 0] $header]
                    set our_table [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $match $edge] 0]]
                    if {[llength [dict get $kit_table index_2]] == 0} {
                        foreach slew [dict get $kit_table index_1] value [lindex [dict get $kit_table values] 0] {
                            dict lappend differences $kind [relative [::driftaudit::table::lookup $our_table $slew] $value]
                        }
                        continue
                    }
                    foreach slew [dict get $kit_table index_1] row [dict get $kit_table values] {
                        foreach load [dict get $kit_table index_2] value $row {
                            dict lappend differences $kind [relative [::driftaudit::table::lookup $our_table $slew $load] $value]
                        }
                    }
                }
            }
        }
    }
    set medians [dict create]
    dict for {kind values} $differences {
        if {[llength $values] == 0} {
            return -code error "$corner: no $kind figure to compare with the kit"
        }
        dict set medians $kind [list [expr {100.0 * [::math::statistics::median $values]}] [llength $values]]
    }
    return $medians
}

proc ::driftaudit::report::relative {ours kit} {
    if {$kit == 0} {
        return [expr {$ours == 0 ? 0.0 : 1.0}]
    }
    return [expr {abs($ours - $kit) / abs($kit)}]
}

# Median relative error of our table entries against the kit's, by cell, from sign-off's
# reference CSV (columns cell, arc, timing_type, table, index, own_ps, kit_ps).
proc ::driftaudit::report::cell_medians {path} {
    package require csv
    package require math::statistics
    if {![file readable $path]} {
        return -code error "no reference figures $path"
    }
    set channel [open $path r]
    set header [::csv::split [gets $channel]]
    set own [lsearch -exact $header own_ps]
    set kit [lsearch -exact $header kit_ps]
    set name [lsearch -exact $header cell]
    if {$own < 0 || $kit < 0 || $name < 0} {
        close $channel
        return -code error "$path lacks the columns cell, own_ps and kit_ps"
    }
    set errors [dict create]
    while {[gets $channel line] >= 0} {
        set fields [::csv::split $line]
        set theirs [lindex $fields $kit]
        if {![string is double -strict $theirs] || ![string is double -strict [lindex $fields $own]]} {
            close $channel
            return -code error "$path: cannot read '$line'"
        }
        if {$theirs == 0} continue
        dict lappend errors [lindex $fields $name] [expr {100.0 * abs([lindex $fields $own] - $theirs) / abs($theirs)}]
    }
    close $channel
    return [dict map {cell values} $errors {::math::statistics::median $values}]
}

# PG AUDIT REPORT
# The findings on the shipped Liberty of every shipped corner and the kit findings, by
# attribute, with one example each. Written to build/report/pg-audit.md.
proc ::driftaudit::report::pg_audit {path rows shipped} {
    set lines {}
    lappend lines "# pg_pin audit of the shipped libraries" ""
    lappend lines "Generated by `bin/driftaudit audit`, which reads the kit's SPICE (`libs.ref/sky130_fd_sc_hd/spice`) and the shipped Liberty of the [dict size $shipped] shipped corners, and audits the pg_pin data of the seven lpflow cells against the supply nets of the netlist. lsbuf_lh_isowell_4 is audited on the copy with `a_424_82#` joined to VGND. Every finding, with the fix a designer can make, is in build/report/findings.csv." ""
    lappend lines "| attribute | source | findings | cells | example |" "|---|---|---|---|---|"
    set groups [dict create]
    foreach row $rows {
        set kind [expr {[string match "*Liberty" [dict get $row source]] && [dict get $row attribute] ne "LOWLVPWR, VPWRIN, KAPWR" ? "shipped Liberty" : [dict get $row source]}]
        if {[dict get $row attribute] eq "LOWLVPWR, VPWRIN, KAPWR"} { set kind "shipped voltage_map" }
        dict lappend groups [list [dict get $row attribute] $kind] $row
    }
    dict for {key members} $groups {
        lassign $key attribute kind
        set cells [lsort -unique [lmap row $members {dict get $row cell}]]
        set first [lindex $members 0]
        set example "[dict get $first source]: [string map {sky130_fd_sc_hd__ {}} [dict get $first cell]] [dict get $first pin], found [dict get $first found]; expected [dict get $first implied]"
        lappend lines "| $attribute | $kind | [llength $members] | [llength $cells] | $example |"
    }
    lappend lines "" "## By corner" "" "| corner | pg audit findings |" "|---|---|"
    dict for {corner found} $shipped {
        set counts [::driftaudit::pgaudit::summary $found]
        lappend lines "| $corner | [join [lmap {attribute count} $counts {string cat $attribute " " $count}] {, }] |"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
