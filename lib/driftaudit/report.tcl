namespace eval ::driftaudit::report {
    namespace export summaries load_measured sample

    # Above this junction temperature in C every figure is a model extrapolation.
    variable model_top 125
}

proc ::driftaudit::report::load_measured {options} {
    set measured [dict create]
    foreach corner [dict get $options corners] {
        set path [file join [dict get $options build] $corner measured.tcl]
        dict set measured $corner [::driftaudit::measure::load $path]
    }
    return $measured
}

proc ::driftaudit::report::libname {corner} {
    return lpflow__$corner.lib
}

# SUMMARY
proc ::driftaudit::report::summaries {options} {
    set build [dict get $options build]
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set measured [load_measured $options]
    file mkdir [file join $build report]
    foreach corner [dict get $options corners] {
        set lines [summary $corner [dict get $options cells] $rows [dict get $measured $corner]]
        write_text [file join $build report $corner.md] $lines
        puts [join $lines \n]
        puts ""
    }
}

# What one corner measured, refined, wrote and left out
proc ::driftaudit::report::summary {corner cells rows done} {
    variable model_top
    set record [::driftaudit::corners::get $corner]
    set lines {}
    lappend lines "# $corner" ""
    lappend lines [format "Process %s, VPWR %.2f V, shifter input rail %.2f V, %d C. Grids and window sizes from %s." \
        [dict get $record process] [dict get $record vdd] [dict get $record vlow] \
        [dict get $record temp] [dict get $record anchor]]
    if {[dict get $record temp] > $model_top} {
        lappend lines "" "This corner lies above $model_top C, so every figure of it is a model extrapolation."
    }
    lappend lines "" "| cell | status | tables | points added | centres over half the bound | written |" "|---|---|---|---|---|---|"
    set out_corner [expr {$corner in [::driftaudit::leftout::corners $rows]}]
    set out_cells [::driftaudit::leftout::cells $rows $corner]
    foreach cell $cells {
        lappend lines [summary_row $cell $done $out_corner $out_cells]
    }
    foreach row $rows {
        set part [dict get $row part]
        if {$part eq $corner || [string match */$corner $part]} {
            lappend lines "" "Left out: $part, [dict get $row gate] [dict get $row error_pct] % ([dict get $row run])."
        }
    }
    foreach cell $cells {
        if {[dict exists $done $cell failures]} {
            foreach failure [dict get $done $cell failures] {
                lappend lines "" "Failed: $failure"
            }
        }
    }
    return $lines
}

proc ::driftaudit::report::summary_row {cell done out_corner out_cells} {
    if {![dict exists $done $cell]} {
        return "| $cell | not measured | | | | no |"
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
    return "| $cell | $status | $tables | $added | $unresolved | $written |"
}

# CI SAMPLE REPORT
proc ::driftaudit::report::sample {options drift} {
    set build [dict get $options build]
    set corners [dict get $options corners]
    set data [read_drift $drift]
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set measured [load_measured $options]
    complete $measured $options sample
    set shipped [shipped_corners $corners]
    refuse_stale $build [figure_files $build $drift $shipped] $corners
    set records [run_records $build $corners]

    set bound ""
    if {[llength $shipped] > 0} {
        set bound [kit_bound $data $drift $shipped]
    }
    set lines [corner_section $options $data $drift $rows $measured $bound $records]
    if {[llength $shipped] > 0} {
        lappend lines {*}[cell_section $drift [dict get $options cells] $shipped $bound]
        lappend lines {*}[power_section $build [dict get $options cells] $shipped]
    }
    lappend lines {*}[checks_section $build]
    return [write_text [file join $build report ci-sample.md] $lines]
}

proc ::driftaudit::report::run_records {build corners} {
    set records [dict create]
    foreach corner $corners {
        dict set records $corner [::driftaudit::writer::read_record [file join $build lib-all $corner run.tcl]]
    }
    return $records
}

proc ::driftaudit::report::shipped_corners {corners} {
    return [lmap corner $corners {
        expr {[dict get [::driftaudit::corners::get $corner] own] ? [continue] : $corner}
    }]
}

# DRIFT RUN
# Its report lies in build/signoff/NAME, NAME being the configuration's name key or else
# its file name, as sign-off names the folder.
proc ::driftaudit::report::drift_run {build config} {
    set path [file join $::driftaudit::writer::root $config]
    if {![file readable $path]} {
        return -code error "drift run configuration $config cannot be read"
    }
    set name [::driftaudit::leftout::config_name $path]
    set folder [file join $build signoff $name]
    return [dict create config $config name $name report [file join $folder report.json] \
        models [file join $folder models]]
}

proc ::driftaudit::report::read_drift {drift} {
    package require json
    if {![file readable $drift]} {
        return -code error "no drift run report $drift; run signoff/drift.toml first"
    }
    set channel [open $drift r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} data]} {
        return -code error "$drift does not read as JSON: $data"
    }
    if {![dict exists $data checks reference items] || ![dict exists $data checks arcs items]} {
        return -code error "$drift holds no reference or arcs items"
    }
    return $data
}

# The sample stands for a whole run, so a cell without a record or with a failed job
# stops it rather than showing as left out. WHOLE names the report in the message.
proc ::driftaudit::report::complete {measured options whole} {
    foreach corner [dict get $options corners] {
        set path [file join [dict get $options build] $corner measured.tcl]
        foreach cell [dict get $options cells] {
            if {![dict exists $measured $corner $cell status]} {
                return -code error "$corner: $cell has no record in $path, so the $whole would be incomplete"
            }
            if {[dict get $measured $corner $cell status] ne "ok"} {
                set failures {}
                if {[dict exists $measured $corner $cell failures]} {
                    set failures [dict get $measured $corner $cell failures]
                }
                return -code error "$corner: $cell failed ([join $failures {; }]), so the $whole would be incomplete"
            }
        }
    }
}

# STALE FIGURES
# A figure file from before the characterisation describes tables that are gone, so it
# stops the report. FILES pairs each figure file with the step that writes it.
# The drift run must also be no older than the libraries it judged, because a write after
# it replaces them, and the study no older than the drift run it reads.
proc ::driftaudit::report::refuse_stale {build files corners} {
    set sources [lmap corner $corners {file join $build $corner measured.tcl}]
    set libraries {}
    foreach corner $corners {
        set path [file join $build lib-all $corner [libname $corner]]
        if {![file readable $path]} {
            return -code error "no written library $path for corner $corner; run bin/driftaudit characterise first"
        }
        lappend libraries $path
    }
    set drift_files [lmap {path step} $files {expr {$step eq "drift run" ? $path : [continue]}}]
    foreach {path step} $files {
        switch -- $step {
            "drift run" { fresh $path $step [concat $sources $libraries] }
            study { fresh $path $step [concat $sources $libraries $drift_files] }
            default { fresh $path $step $sources }
        }
    }
}

# Files of the drift run, each with its step
proc ::driftaudit::report::drift_files {drift shipped} {
    set files [list $drift "drift run"]
    foreach corner $shipped {
        lappend files [file join [file dirname $drift] models reference.$corner.csv] "drift run"
    }
    return $files
}

# Every figure file of the sample with the step that writes it
proc ::driftaudit::report::figure_files {build drift shipped} {
    set files [drift_files $drift $shipped]
    foreach check {max_capacitance leakage energy} {
        lappend files [file join $build report $check.csv] "$check check"
    }
    lappend files [file join $build report cycle.txt] "cycle check"
    return $files
}

# File times have one-second steps, so a file of the same second counts as current.
proc ::driftaudit::report::fresh {path step sources} {
    if {![file readable $path]} {
        return -code error "no results of the $step ($path)"
    }
    foreach source $sources {
        if {[file mtime $path] < [file mtime $source]} {
            return -code error "$path is older than $source, so it does not report on that characterisation; run the $step again"
        }
    }
}

# KIT MEDIAN
proc ::driftaudit::report::reference_item {data drift corner} {
    foreach item [dict get $data checks reference items] {
        if {[dict get $item name] eq "$corner/plain"} {
            return $item
        }
    }
    return -code error "$drift has no reference item $corner/plain, so the shipped corner $corner has no kit median"
}

# Sign-off states its bound in the text of each item, as "(at most 25)".
proc ::driftaudit::report::kit_bound {data drift shipped} {
    set bounds {}
    foreach corner $shipped {
        set item [reference_item $data $drift $corner]
        set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
        if {![regexp {\(at most ([0-9]+(?:\.[0-9]+)?)\)} $text -> bound]} {
            return -code error "$drift: the reference item $corner/plain states no bound in '$text'"
        }
        lappend bounds $bound
    }
    set bounds [lsort -unique -real $bounds]
    if {[llength $bounds] != 1} {
        return -code error "$drift: the reference items give the bounds [join $bounds {, }], where the sample has one column"
    }
    return [format %g [lindex $bounds 0]]
}

proc ::driftaudit::report::kit_median {data drift corner} {
    set record [::driftaudit::corners::get $corner]
    if {[dict get $record own]} {
        return "not compared (own corner; anchor [dict get $record anchor])"
    }
    set item [reference_item $data $drift $corner]
    set figure kit_median_error_${corner}_plain_pct
    if {![dict exists $data figures $figure]} {
        return -code error "$drift has the item $corner/plain but no figure $figure"
    }
    set value [dict get $data figures $figure]
    if {![string is double -strict $value]} {
        return -code error "$drift: figure $figure is '$value', not a number"
    }
    return [format "%.2f %% (%s)" $value [dict get $item status]]
}

proc ::driftaudit::report::arcs_count {data drift corner} {
    set passed 0
    set total 0
    foreach item [dict get $data checks arcs items] {
        if {[lindex [split [dict get $item name] /] 1] ne $corner} continue
        incr total
        if {[dict get $item status] eq "pass"} { incr passed }
    }
    if {$total == 0} {
        return -code error "$drift has no arcs item at $corner"
    }
    return "$passed of $total"
}

# CORNERS
proc ::driftaudit::report::corner_section {options data drift rows measured bound records} {
    set lines {}
    lappend lines "# CI sample" ""
    lappend lines "Generated by `bin/driftaudit report -sample` from the drift run of the CI sample (`signoff run signoff/drift.toml --only reference,arcs` on build/lib-all, run by `make test` and `make drift`), the committed signoff/left_out and build/CORNER/measured.tcl. [method_text [dict get $options cells]]" ""
    lappend lines {*}[::driftaudit::writer::build_lines $records] ""
    lappend lines {*}[corner_table $options $data $drift $rows $measured $bound]
    return $lines
}

proc ::driftaudit::report::method_text {cells} {
    return "Cells: [join [lmap cell $cells {string map {sky130_fd_sc_hd__ {}} $cell}] {, }]. Netlists: the kit's plain SPICE. Models: libs.tech/combined."
}

# Kit median, arcs items, tables and the parts written and left out, a row per corner
proc ::driftaudit::report::corner_table {options data drift rows measured bound} {
    set cells [dict get $options cells]
    set corners [dict get $options corners]
    set lines {}
    set heading [expr {$bound eq "" ? "kit median" : "kit median (bound $bound %)"}]
    lappend lines "| corner | $heading | arcs items passed | tables | centres left over half the bound | written | left out |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines [corner_row $corner $cells $data $drift $rows [dict get $measured $corner]]
    }
    lappend lines "" "The kit median is the median error of our delay and slew tables against the kit's tables of that corner, as sign-off's reference check gives it. An own corner has no kit tables, so its row is held to its anchor (left out while the anchor misses).[extrapolated $corners]"
    return $lines
}

proc ::driftaudit::report::corner_row {corner cells data drift rows done} {
    set tables 0
    set unresolved 0
    foreach cell $cells {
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
        if {$out || $cell in $out_cells} {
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
    return "| $corner | [kit_median $data $drift $corner] | [arcs_count $data $drift $corner] | $tables | $unresolved | [join $written {, }] | [join $left {, }]$reason |"
}

proc ::driftaudit::report::extrapolated {corners} {
    variable model_top
    set hot [lmap corner $corners {
        expr {[dict get [::driftaudit::corners::get $corner] temp] > $model_top ? $corner : [continue]}
    }]
    switch -- [llength $hot] {
        0 { return "" }
        1 { return " [lindex $hot 0] lies above $model_top C, so its figures are a model extrapolation." }
        default { return " [join $hot {, }] lie above $model_top C, so their figures are a model extrapolation." }
    }
}

# KIT MEDIAN BY CELL
proc ::driftaudit::report::cell_section {drift cells shipped bound} {
    set figures [cell_figures $drift $cells $shipped]
    set lines [cell_heading $bound]
    lappend lines "| cell | [join $shipped { | }] |" "|---|[string repeat ---| [llength $shipped]]"
    foreach cell $cells {
        set row [lmap corner $shipped {format "%.1f %%" [dict get $figures bycell $corner $cell]}]
        lappend lines "| [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] | [join $row { | }] |"
    }
    lappend lines {*}[zero_lines $figures]
    return $lines
}

proc ::driftaudit::report::cell_heading {bound} {
    return [list "" "## Kit median by cell" "" \
        "Median of |ours - kit| / |kit| over each cell's delay and slew entries, from the drift run's models/reference.CORNER.csv. The corner's median is sign-off's gate ($bound %); the figures by cell are reported, not gated, and show which cells carry the drift." ""]
}

proc ::driftaudit::report::zero_lines {figures} {
    set zeros [dict get $figures zeros]
    if {[llength $zeros] == 0} {
        return {}
    }
    return [list "" "Entries where the kit gives 0 have no relative error and are left out of these medians: [join $zeros {, }]."]
}

# Median by cell and corner, and the kit's zeros left out of them
proc ::driftaudit::report::cell_figures {drift cells shipped} {
    set bycell [dict create]
    set zeros {}
    foreach corner $shipped {
        set path [file join [file dirname $drift] models reference.$corner.csv]
        set figures [cell_medians $path]
        foreach cell $cells {
            if {![dict exists $figures medians $cell]} {
                return -code error "$path holds no entry of $cell with a kit value other than 0"
            }
        }
        dict set bycell $corner [dict get $figures medians]
        dict for {cell count} [dict get $figures excluded] {
            lappend zeros "$count of [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] at $corner"
        }
    }
    return [dict create bycell $bycell zeros $zeros]
}

# POWER AGAINST THE KIT
proc ::driftaudit::report::power_section {build cells shipped} {
    set lines {}
    lappend lines "" "## Power against the kit" ""
    lappend lines "Median of |ours - kit| / |kit| over the kit's entries, from build/lib-all (left-out corners included). These figures are reported, not gated." ""
    lappend lines "| corner | leakage states | pin capacitance | input-pin energy | arc energy |" "|---|---|---|---|---|"
    set notes {}
    foreach corner $shipped {
        set medians [power_medians $build $corner $cells]
        set texts {}
        foreach kind {leakage capacitance input_energy arc_energy} {
            lassign [dict get $medians $kind] median count
            lappend texts [format "%.1f %% (%d)" $median $count]
        }
        lappend lines "| $corner | [join $texts { | }] |"
        dict for {reason count} [dict get $medians excluded] {
            lappend notes "$count $reason at $corner"
        }
    }
    if {[llength $notes] == 0} {
        lappend lines "" "Every kit entry is in its median."
    } else {
        lappend lines "" "Left out of the medians: [join $notes {; }]."
    }
    return $lines
}

# Median of |ours - kit| / |kit| by kind of power figure at one corner. Our power tables
# hold every shipped index point, so each kit entry is compared at its own point.
proc ::driftaudit::report::power_medians {build corner cells} {
    package require math::statistics
    set ours [::driftaudit::liberty::read [file join $build lib-all $corner [libname $corner]] $cells]
    set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] $cells]
    set header [dict get $kit header]
    set differences [dict create leakage {} capacitance {} input_energy {} arc_energy {}]
    set excluded [dict create]
    foreach cell $cells {
        set found [power_differences [dict get $ours cells $cell] [dict get $kit cells $cell] $header]
        dict for {kind values} [dict get $found differences] {
            dict lappend differences $kind {*}$values
        }
        dict for {reason count} [dict get $found excluded] {
            dict incr excluded $reason $count
        }
    }
    set medians [dict create excluded $excluded]
    dict for {kind values} $differences {
        if {[llength $values] == 0} {
            return -code error "$corner: no $kind figure to compare with the kit"
        }
        dict set medians $kind [list [expr {100.0 * [::math::statistics::median $values]}] [llength $values]]
    }
    return $medians
}

# One cell against the kit's
proc ::driftaudit::report::power_differences {mine theirs header} {
    set found [dict create excluded [dict create] \
        differences [dict create leakage {} capacitance {} input_energy {} arc_energy {}]]
    set cell [lindex [dict get $theirs args] 0]

    # LEAKAGE STATES
    # Ours may be written per rail, and the kit's figure is compared with the rails' sum.
    set sums [::driftaudit::rails::leakage_sums $mine $cell]
    foreach group [::driftaudit::liberty::groups $theirs leakage_power] {
        set when [::driftaudit::liberty::attr $group when ""]
        if {![dict exists $sums $when]} {
            set found [exclude $found "leakage states of the kit with a when that none of ours has" 1]
            continue
        }
        set found [compared $found leakage "leakage states" [dict get $sums $when] [::driftaudit::liberty::attr $group value]]
    }

    # PINS
    foreach pin [::driftaudit::liberty::groups $theirs pin] {
        set name [lindex [dict get $pin args] 0]
        set mypin [lindex [::driftaudit::liberty::groups $mine pin $name] 0]
        if {$mypin eq ""} {
            return -code error "$cell: pin $name of the kit is missing from ours"
        }
        foreach key {rise_capacitance fall_capacitance} {
            set value [::driftaudit::liberty::attr $pin $key ""]
            if {$value ne ""} {
                set found [compared $found capacitance "pin capacitances" \
                    [::driftaudit::liberty::attr $mypin $key] $value]
            }
        }
        foreach power [::driftaudit::liberty::groups $pin internal_power] {
            set found [power_group $found $cell $name $power \
                [::driftaudit::liberty::groups $mypin internal_power] $header]
        }
    }
    return $found
}

# A kit internal_power group against ours of the same related_pin
proc ::driftaudit::report::power_group {found cell pin power candidates header} {
    set related [::driftaudit::liberty::attr $power related_pin ""]
    set kind [expr {$related eq "" ? "input_energy" : "arc_energy"}]
    set label [expr {$related eq "" ? "input-pin energy entries" : "arc energy entries"}]
    set matches [lmap candidate $candidates {
        expr {[::driftaudit::liberty::attr $candidate related_pin ""] eq $related ? $candidate : [continue]}
    }]
    set whens [lsort -unique [lmap match $matches {::driftaudit::liberty::attr $match when ""}]]
    if {[llength $whens] > 1} {
        return -code error "$cell pin $pin has internal_power groups related to '$related' with [llength $whens] whens, where the kit has one group"
    }
    foreach edge {rise_power fall_power} {
        set kit_group [lindex [::driftaudit::liberty::groups $power $edge] 0]
        if {$kit_group eq ""} continue
        set points [table_points [::driftaudit::liberty::table $kit_group $header]]
        if {[llength $matches] == 0} {
            set found [exclude $found "$label of kit groups that none of ours matches by related_pin" \
                [expr {[llength $points] / 2}]]
            continue
        }
        set table [::driftaudit::rails::summed_table $matches [string range $edge 0 3] \
            "$cell pin $pin, internal_power related to '$related'"]
        foreach {point value} $points {
            set found [compared $found $kind $label [::driftaudit::table::lookup $table {*}$point] $value]
        }
    }
    return $found
}

# Index point and value of every entry of a 1-D or 2-D table, as a flat list
proc ::driftaudit::report::table_points {table} {
    set points {}
    if {[llength [dict get $table index_2]] == 0} {
        foreach slew [dict get $table index_1] value [lindex [dict get $table values] 0] {
            lappend points [list $slew] $value
        }
        return $points
    }
    foreach slew [dict get $table index_1] row [dict get $table values] {
        foreach load [dict get $table index_2] value $row {
            lappend points [list $slew $load] $value
        }
    }
    return $points
}

proc ::driftaudit::report::compared {found kind label ours kit} {
    if {$kit == 0} {
        return [exclude $found "$label where the kit gives 0" 1]
    }
    set differences [dict get $found differences]
    dict lappend differences $kind [relative $ours $kit]
    dict set found differences $differences
    return $found
}

proc ::driftaudit::report::exclude {found reason count} {
    set excluded [dict get $found excluded]
    dict incr excluded $reason $count
    dict set found excluded $excluded
    return $found
}

proc ::driftaudit::report::relative {ours kit} {
    if {$kit == 0} {
        return -code error "$ours has no relative difference from a kit value of 0"
    }
    return [expr {abs($ours - $kit) / abs($kit)}]
}

# Median error by cell from sign-off's reference CSV, with the kit's zeros counted by cell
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
    set excluded [dict create]
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set fields [::csv::split $line]
        set theirs [lindex $fields $kit]
        if {![string is double -strict $theirs] || ![string is double -strict [lindex $fields $own]]} {
            close $channel
            return -code error "$path:$number: cannot read '$line'"
        }
        if {$theirs == 0} {
            dict incr excluded [lindex $fields $name]
            continue
        }
        dict lappend errors [lindex $fields $name] [expr {100.0 * abs([lindex $fields $own] - $theirs) / abs($theirs)}]
    }
    close $channel
    return [dict create medians [dict map {cell values} $errors {::math::statistics::median $values}] \
        excluded $excluded]
}

# OWN CHECKS
# Bounds as the checks define them, with floors in ns, W and pJ
proc ::driftaudit::report::check_bounds {} {
    namespace upvar ::driftaudit::checks percent percent floor floor \
        leakage_percent leakage_percent leakage_floor leakage_floor \
        energy_percent energy_percent energy_floor energy_floor
    return [list \
        max_capacitance "max_capacitance against a second simulation" \
        [format "%g %% or %g ps" $percent [expr {$floor * 1e3}]] \
        leakage "leakage per state against a second DC run" \
        [format "%g %% or %g pW" $leakage_percent [expr {$leakage_floor * 1e12}]] \
        energy "internal energy at unseen points against a direct run" \
        [format "%g %% or %g fJ" $energy_percent [expr {$energy_floor * 1e3}]]]
}

proc ::driftaudit::report::checks_section {build} {
    set lines {}
    lappend lines "" "## Own checks" ""
    lappend lines "From the results of `bin/driftaudit crosscheck` and `bin/driftaudit cycle` in build/report, each no older than the characterisation. A part that signoff/left_out keeps out of build/lib is counted as excluded. A note of the leakage check names a cell at a corner whose states can show a doubled or swapped value, and a note of the other two checks names an output or pin that has nothing to compare (an output whose max_capacitance is the shipped value, an input pin whose every edge moves the output)." ""
    lappend lines "| check | bound | passed | failed | under the floor | excluded | notes |" "|---|---|---|---|---|---|---|"
    foreach {check label bound} [check_bounds] {
        set counts [check_counts [file join $build report $check.csv]]
        lappend lines "| $label | $bound | [dict get $counts pass] | [dict get $counts fail] | [dict get $counts under] | [dict get $counts excluded] | [dict get $counts note] |"
    }
    namespace upvar ::driftaudit::cycle cell cell corner corner bound_pct percent floor_fj floor
    set result [cycle_result [file join $build report cycle.txt]]
    lappend lines "" "One active cycle of [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] at $corner (A up and down, SLEEP low), OpenSTA report_power on the written library against ngspice, bound [format {%g %% or %g fJ} $percent $floor]: $result"
    return $lines
}

proc ::driftaudit::report::check_counts {path} {
    package require csv
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "part,status,text"} {
        return -code error "$path:1: the header must be part,status,text, not '[lindex $lines 0]'"
    }
    set counts [dict create pass 0 fail 0 under 0 excluded 0 note 0]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != 3} {
            return -code error "$path:$number: cannot read '$line'"
        }
        set status [lindex $fields 1]
        if {![dict exists $counts $status]} {
            return -code error "$path:$number: status '$status' is none of [join [dict keys $counts] {, }]"
        }
        dict incr counts $status
    }
    if {$number == 1} {
        return -code error "$path holds no results"
    }
    return $counts
}

proc ::driftaudit::report::cycle_result {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        return -code error "$path is empty, so the cycle check gave no result"
    }
    return $text
}

# WRITE
# Every generated file goes in under a temporary name of this process and is renamed over
# the old one, so that a stage stopped half way leaves the old file whole and no later stage
# reads a truncated one. LINES are joined by newlines and end in one, unless -nonewline is
# given.
proc ::driftaudit::report::write_text {args} {
    set newline 1
    if {[lindex $args 0] eq "-nonewline"} {
        set newline 0
        set args [lrange $args 1 end]
    }
    if {[llength $args] != 2} {
        return -code error "wrong # args: should be \"write_text ?-nonewline? path lines\""
    }
    lassign $args path lines
    set temporary $path.[pid].new
    set channel ""
    set opened 0
    try {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        set opened 1
        fconfigure $channel -translation lf
        puts -nonewline $channel [join $lines \n]
        if {$newline} {
            puts $channel ""
        }

        # Close releases the channel even when its last flush fails
        set closing $channel
        set channel ""
        close $closing

        # Rename moves a file into a folder of the target's name, so a folder must fail
        if {[file isdirectory $path]} {
            error "a folder of that name is in the way"
        }
        file rename -force $temporary $path
    } on error {message} {
        if {$channel ne ""} {
            catch {close $channel}
        }
        if {$opened} {
            catch {file delete $temporary}
        }
        return -code error "$path not written: $message"
    }
    return $path
}

# PG AUDIT REPORT
proc ::driftaudit::report::pg_audit {path rows shipped} {
    set lines {}
    lappend lines "# pg_pin audit of the shipped libraries" ""
    set joins ""
    foreach cell [::driftaudit::cells::names] {
        set record [::driftaudit::cells::get $cell]
        if {[dict exists $record join]} {
            lassign [dict get $record join] net port
            append joins " [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] is audited on the copy with `$net` joined to $port."
        }
    }
    lappend lines "Generated by `bin/driftaudit audit`, which reads the kit's SPICE (`libs.ref/sky130_fd_sc_hd/spice`) and the shipped Liberty of the [dict size $shipped] shipped corners, and audits the pg_pin data of the [llength [::driftaudit::cells::names]] lpflow cells against the supply nets of the netlist.$joins Every finding, with the fix a designer can make, is in build/report/findings.csv." ""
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
    return [write_text $path $lines]
}
