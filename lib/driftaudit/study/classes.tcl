package require math::statistics

namespace eval ::driftaudit::study {
    # Reference tables and class names
    variable classes {
        cell_rise {delay rise}
        cell_fall {delay fall}
        rise_transition {slew rise}
        fall_transition {slew fall}
    }
    variable reference_columns {cell arc timing_type table index own_ps kit_ps}

    # A class whose signed median lies beyond this is a finding. It is the bound of
    # sign-off's reference check on extracted netlists, the tighter of its two.
    variable class_bound 10 ;# %

    # Every histogram has the same bins and x range, so that corners compare.
    variable bin_width 2.5 ;# %
    variable histogram_span 60 ;# %

    variable ratio_factor 2.0 ;# kit over ours, per cell
}

proc ::driftaudit::study::classes {context} {
    set shipped {}
    set figures [dict create]
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        if {![dict exists $figures $anchor]} {
            dict set figures $anchor [corner_figures $context $anchor]
        }
        if {$anchor eq $corner} {
            lappend shipped $corner
        }
    }
    set drawn [draw_histograms $context $figures $shipped]
    set ratios [dict create]
    foreach corner $shipped {
        dict set ratios $corner [kit_ratios $context $corner]
    }

    set lines [class_lines $context $figures $drawn]
    lappend lines {*}[median_lines $context $shipped]
    lappend lines {*}[power_lines $context $shipped]
    lappend lines {*}[ratio_lines $context $ratios]
    set rows [concat [class_rows $context $figures] [power_rows $context $shipped] \
        [ratio_rows $context $ratios]]
    set findings [concat [class_findings $figures $shipped] [ratio_findings $ratios]]
    return [section $lines $rows $findings]
}

# REFERENCE POINTS
# Rows of the drift run's reference figures by class, each with its line, its index as
# two whole numbers and its signed difference in %
proc ::driftaudit::study::reference_points {path} {
    variable classes
    variable reference_columns
    if {![file readable $path]} {
        return -code error "no reference figures $path; the drift run (signoff/drift.toml) writes them"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]

    set header [::csv::split [lindex $lines 0]]
    set at [dict create]
    foreach name $reference_columns {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            return -code error "$path:1: the header has no column $name: '[lindex $lines 0]'"
        }
        dict set at $name $column
    }

    set points [dict map {table label} $classes {list}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $header]} {
            return -code error "$path:$number: cannot read '$line' as [llength $header] fields"
        }
        set table [lindex $fields [dict get $at table]]
        if {![dict exists $points $table]} {
            return -code error "$path:$number: table '$table' is none of [join [dict keys $classes] {, }]"
        }
        foreach name {own_ps kit_ps} {
            set value($name) [lindex $fields [dict get $at $name]]
            if {![regexp $::driftaudit::liberty::numberPattern $value($name)]} {
                return -code error "$path:$number: $name '$value($name)' is not a number"
            }
        }
        if {$value(kit_ps) == 0} {
            return -code error "$path:$number: kit_ps is 0, so the point has no relative difference"
        }
        set index [lindex $fields [dict get $at index]]
        if {![regexp {^(0|[1-9][0-9]*) (0|[1-9][0-9]*)$} $index -> slew load]} {
            return -code error "$path:$number: index '$index' is not two whole numbers, the slew's place and the load's"
        }
        dict lappend points $table [dict create line $number \
            cell [lindex $fields [dict get $at cell]] \
            arc [lindex $fields [dict get $at arc]] \
            timing_type [lindex $fields [dict get $at timing_type]] \
            index [list $slew $load] \
            signed [expr {100.0 * ($value(own_ps) - $value(kit_ps)) / abs($value(kit_ps))}]]
    }
    return $points
}

# Our library and the kit's of a shipped corner, read for the anchor of an own corner
# when the anchor itself is not among the corners of the run
proc ::driftaudit::study::reference_libraries {context corner} {
    if {[dict exists $context libraries $corner]} {
        return [dict get $context libraries $corner]
    }
    set ours [file join [dict get $context build] lib-all $corner [::driftaudit::report::libname $corner]]
    if {![file readable $ours]} {
        return -code error "no written library $ours for corner $corner, whose reference figures are read on it; run bin/driftaudit characterise on $corner first"
    }
    return [dict create \
        ours [::driftaudit::liberty::read $ours [dict get $context cells]] \
        kit [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] [dict get $context cells]]]
}

# Our timing group of a reference row. The drift run names an arc by its related pin and
# output pin, with the group's when after an @ and the spaces around its operators taken out.
proc ::driftaudit::study::reference_arc {where library row} {
    set cell [dict get $row cell]
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        return -code error "$where: cell $cell is not in $path, so the point cannot be placed on the kit's index"
    }
    set found {}
    foreach arc [Arcs $library $cell] {
        set group [dict get $arc group]
        set name "[dict get $arc related]-[dict get $arc pin]"
        set when [::driftaudit::liberty::attr $group when 1]
        if {$when ne "1"} {
            append name @[string map {* &} [regsub -all {\s*([^\w\s])\s*} $when {\1}]]
        }
        if {$name eq [dict get $row arc]
                && [::driftaudit::liberty::attr $group timing_type combinational] eq [dict get $row timing_type]} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        set count [expr {[llength $found] == 0 ? "no timing group" : "[llength $found] timing groups"}]
        return -code error "$where: $path has $count [dict get $row arc] ([dict get $row timing_type]) of $cell, so the point cannot be placed on the kit's index"
    }
    return [lindex $found 0]
}

# Our table of a reference row and the kit's table of the same arc
proc ::driftaudit::study::reference_tables {where libraries row table} {
    set ours [dict get $libraries ours]
    set cell [dict get $row cell]
    set arc [reference_arc $where $ours $row]
    if {[catch {Table $ours $cell $arc $table} own]} {
        return -code error "$where: $own"
    }
    if {[catch {Shipped [dict get $libraries kit] $cell $arc $table} shipped]} {
        return -code error "$where: $shipped"
    }
    return [list $own $shipped]
}

# The index column counts along the axes of our table, so the row's slew and load are
# read from our table before they are looked up on the kit's index.
proc ::driftaudit::study::on_kit_index {where tables row table} {
    lassign $tables own shipped
    lassign [dict get $row index] slew load
    set slews [dict get $own index_1]
    set loads [dict get $own index_2]
    if {$slew >= [llength $slews] || $load >= [llength $loads]} {
        return -code error "$where: index '$slew $load' lies outside our $table of [dict get $row cell] [dict get $row arc], which has [llength $slews] slews and [llength $loads] loads"
    }
    return [expr {[OnIndex [dict get $shipped index_1] [lindex $slews $slew]]
        && [OnIndex [dict get $shipped index_2] [lindex $loads $load]]}]
}

# The 90th percentile is the value of rank round(0.9 n) among the n sorted sizes, as
# math::statistics::quantiles gives it on raw data, with no interpolation. Tcl's round()
# takes a half away from zero, so a rank on .5 goes up (the 5th of 5, the 14th of 15).
proc ::driftaudit::study::class_figures {signed} {
    set sizes [lmap value $signed {expr {abs($value)}}]
    return [dict create points [llength $signed] \
        signed_median [::math::statistics::median $signed] \
        median [::math::statistics::median $sizes] \
        p90 [lindex [::math::statistics::quantiles $sizes 0.9] 0] \
        signed $signed]
}

proc ::driftaudit::study::corner_figures {context corner} {
    set path [file join [dict get $context models] reference.$corner.csv]
    set points [reference_points $path]
    return [point_figures $path $points [reference_libraries $context $corner] $corner]
}

# Figures of each class on the kit's index points (kit) and on every point of the drift
# run (all)
proc ::driftaudit::study::point_figures {path points libraries corner} {
    set tables [dict create]
    set figures [dict create]
    dict for {table rows} $points {
        if {[llength $rows] == 0} {
            return -code error "$path holds no $table point, so $corner has no [class_name $table] figures"
        }
        set kit {}
        set all {}
        foreach row $rows {
            set where $path:[dict get $row line]
            set key [list [dict get $row cell] [dict get $row arc] [dict get $row timing_type]]
            if {![dict exists $tables $key $table]} {
                dict set tables $key $table [reference_tables $where $libraries $row $table]
            }
            if {[on_kit_index $where [dict get $tables $key $table] $row $table]} {
                lappend kit [dict get $row signed]
            }
            lappend all [dict get $row signed]
        }
        if {[llength $kit] == 0} {
            return -code error "$path holds no $table point on the kit's index, so $corner has no [class_name $table] figures there"
        }
        dict set figures $table [dict create kit [class_figures $kit] all [class_figures $all]]
    }
    return $figures
}

# The four classes of a corner taken together
proc ::driftaudit::study::every_class {found} {
    set every [dict create]
    foreach set {kit all} {
        set signed {}
        dict for {table figures} $found {
            lappend signed {*}[dict get $figures $set signed]
        }
        dict set every $set [class_figures $signed]
    }
    return $every
}

proc ::driftaudit::study::class_name {table} {
    variable classes
    return [dict get $classes $table]
}

# HISTOGRAMS
# Shares per bin, and counts outside the range
proc ::driftaudit::study::bins {signed} {
    variable bin_width
    variable histogram_span
    set count [expr {round(2 * $histogram_span / $bin_width)}]
    set limits {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend limits [expr {-$histogram_span + $index * $bin_width}]
    }
    set counts [::math::statistics::histogram $limits $signed]
    set total [llength $signed]
    set shares [lmap inside [lrange $counts 1 end-1] {expr {100.0 * $inside / $total}}]
    return [dict create shares $shares below [lindex $counts 0] above [lindex $counts end]]
}

# One y range for every histogram of the run, the largest bin rounded up to 5 %
proc ::driftaudit::study::share_top {figures shipped} {
    set top 0
    foreach corner $shipped {
        dict for {table found} [dict get $figures $corner] {
            set top [::tcl::mathfunc::max $top {*}[dict get [bins [dict get $found kit signed]] shares]]
        }
    }
    return [expr {5 * max(1, int(ceil($top / 5.0)))}]
}

proc ::driftaudit::study::draw_histograms {context figures shipped} {
    set folder [file join [dict get $context out] study]
    file mkdir $folder
    set top [share_top $figures $shipped]
    set drawn [dict create]
    foreach corner $shipped {
        dict for {table found} [dict get $figures $corner] {
            set svg [file join $folder drift-$corner-$table.svg]
            histogram $svg "$corner, [class_name $table], kit index points" \
                [dict get [bins [dict get $found kit signed]] shares] $top
            dict set drawn $corner $table study/[file tail $svg]
        }
    }
    return $drawn
}

# One histogram through gnuplot
proc ::driftaudit::study::histogram {svg title shares top} {
    variable bin_width
    variable histogram_span
    set base [file rootname [file normalize $svg]]
    set lines {}
    set centre [expr {-$histogram_span + $bin_width / 2.0}]
    foreach share $shares {
        lappend lines [format "%g %.4f" $centre $share]
        set centre [expr {$centre + $bin_width}]
    }
    ::driftaudit::report::write_text $base.dat $lines

    set quoted [lmap path [list $base.svg.new $base.dat] {string cat ' [string map {' ''} $path] '}]
    ::driftaudit::report::write_text $base.gp [list \
        {set terminal svg size 480,320 noenhanced font "sans,11"} \
        "set output [lindex $quoted 0]" \
        "set title '[string map {' ''} $title]: (ours - kit) / |kit|'" \
        "set xrange \[-$histogram_span:$histogram_span\]" \
        "set yrange \[0:$top\]" \
        {set xlabel "signed difference (%)"} \
        {set ylabel "share of the points (%)"} \
        {set style fill solid 0.6 border -1} \
        "set boxwidth $bin_width absolute" \
        "plot [lindex $quoted 1] using 1:2 with boxes notitle"]

    file delete $base.svg $base.svg.new
    gnuplot $base.gp
    check_svg $base.svg.new
    file rename -force $base.svg.new $base.svg
    return $base.svg
}

proc ::driftaudit::study::gnuplot {script} {
    try {
        exec gnuplot $script 2>@1
    } trap {POSIX ENOENT} {} {
        return -code error "gnuplot is not on PATH, so $script cannot draw its histogram (Debian package gnuplot-nox)"
    } trap CHILDSTATUS {output} {
        return -code error "gnuplot failed on $script: [string trim [string map {"child process exited abnormally" {}} $output]]"
    }
}

proc ::driftaudit::study::check_svg {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        return -code error "gnuplot wrote no SVG at $path"
    }
    set channel [open $path r]
    set head [read $channel 512]
    close $channel
    if {![regexp {^\s*(<\?xml[^>]*\?>\s*)?(<!DOCTYPE[^>]*>\s*)?<svg[\s>]} $head]} {
        return -code error "$path does not start with an SVG header"
    }
}

# CLASS TABLE
proc ::driftaudit::study::class_lines {context figures drawn} {
    variable bin_width
    variable histogram_span
    set lines {}
    lappend lines "## Drift by arc class" ""
    lappend lines "Each delay and slew point of sign-off's drift run (models/reference.CORNER.csv of `signoff run [config_of $context] --only reference,arcs` on build/lib-all) is compared with the kit's table at the same slew and load as (ours - kit) / |kit|. A negative signed median means that our table lies below the kit's, so the kit is the slower. The median and the 90th percentile are of the size of that difference. The 90th percentile is the value of rank round(0.9 n) among the n sorted sizes, with no interpolation. Tcl's round() takes a half away from zero, so a rank that falls on .5 is rounded up (the largest of 5 sizes, the 14th of 15)." ""
    lappend lines "The drift run holds every point of our refined tables. On the kit's index points, where both the slew and the load lie on the kit's index of the same arc, the kit's figure is its own table entry. At a point that the refinement added, the kit's figure is its table interpolated at our slew and load, so the difference there also holds the kit's interpolation error. Each cell of the table gives the figure on the kit's index points first and the figure over every point of the drift run after the slash. The findings and the histograms stand on the kit's index points, while sign-off's kit median below is taken over every point. The row of every class takes the four classes of a corner together." ""
    lappend lines "Each histogram draws the kit's index points of one class in bins of $bin_width % from -$histogram_span % to +$histogram_span %, with the same share axis at every corner. The kit's index points outside that range are counted in the table." ""
    lappend lines "| corner | class | points | signed median | median size | 90th percentile size | outside ±$histogram_span % | histogram |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        set label [corner_label $context $corner]
        if {$anchor ne $corner} {
            set label "$label, figures of its anchor $anchor"
        }
        set found [dict get $figures $anchor]
        dict set found every [every_class $found]
        dict for {table sets} $found {
            set bins [bins [dict get $sets kit signed]]
            set link ""
            if {[dict exists $drawn $anchor $table]} {
                set path [dict get $drawn $anchor $table]
                set link "\[[file tail $path]\]($path)"
            }
            set name [expr {$table eq "every" ? "every class" : [class_name $table]}]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %d | %s |" $label $name \
                [both $sets points %d] [both $sets signed_median "%+.1f %%"] \
                [both $sets median "%.1f %%"] [both $sets p90 "%.1f %%"] \
                [expr {[dict get $bins below] + [dict get $bins above]}] $link]
        }
    }
    foreach corner [dict get $context corners] {
        set record [::driftaudit::corners::get $corner]
        if {[dict get $record own]} {
            lappend lines "" [anchor_note $corner $record [dict get $figures [dict get $record anchor]]]
        }
    }
    return $lines
}

# A figure on the kit's index points, then over every point
proc ::driftaudit::study::both {sets key pattern} {
    return "[format $pattern [dict get $sets kit $key]] / [format $pattern [dict get $sets all $key]]"
}

# Sign-off's kit median per corner
proc ::driftaudit::study::median_lines {context shipped} {
    if {[llength $shipped] == 0} {
        return {}
    }
    set drift [dict get $context drift]
    set data [::driftaudit::report::read_drift $drift]
    set parts [lmap corner $shipped {
        string cat "$corner " [::driftaudit::report::kit_median $data $drift $corner]
    }]
    return [list "" "Sign-off's kit median of the same drift run, over every class, with its verdict against the bound of [::driftaudit::report::kit_bound $data $drift $shipped] %: [join $parts {, }]."]
}

proc ::driftaudit::study::corner_label {context corner} {
    if {[left_out $context "" $corner]} {
        return "$corner (left out)"
    }
    return $corner
}

# Anchor drift beside an own corner
proc ::driftaudit::study::anchor_note {corner record figures} {
    set anchor [dict get $record anchor]
    set slower {}
    set faster {}
    dict for {table found} $figures {
        set median [dict get $found kit signed_median]
        set text [format "%s (%+.1f %%)" [plural [class_name $table]] $median]
        if {$median < 0} {
            lappend slower $text
        } else {
            lappend faster $text
        }
    }
    set note "$corner has no kit tables of its own, and sign-off holds its library to ngspice only, on the same netlists and models."
    if {[llength $slower] > 0} {
        append note " At its anchor $anchor the kit's tables are slower than ours on [join $slower {, }]"
        append note [expr {[llength $faster] > 0 ? ", and not slower on [join $faster {, }]." : "."}]
    } else {
        append note " At its anchor $anchor the kit's tables are not slower than ours on any class: [join $faster {, }]."
    }
    append note " The figures are signed medians of (ours - kit) / |kit| on the kit's index points."
    if {[dict get $record temp] > $::driftaudit::report::model_top} {
        append note " $corner lies above $::driftaudit::report::model_top C, so every figure of it is a model extrapolation."
    }
    return $note
}

proc ::driftaudit::study::plural {class} {
    lassign $class kind edge
    return "$edge ${kind}s"
}

proc ::driftaudit::study::counted {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc ::driftaudit::study::class_rows {context figures} {
    set rows {}
    foreach corner [dict get $context corners] {
        set anchor [dict get [::driftaudit::corners::get $corner] anchor]
        set found [dict get $figures $anchor]
        dict set found every [every_class $found]
        dict for {table sets} $found {
            if {$table eq "every"} {
                set edge ""
                set class "every class"
            } else {
                set edge [lindex [class_name $table] 1]
                set class "[class_name $table] ($table)"
            }
            foreach {set prefix where} {
                kit drift "on the kit's index points"
                all drift_all "over every point of the drift run"
            } {
                set note "$class, $where"
                if {$anchor ne $corner} {
                    append note ", figure of the anchor $anchor"
                }
                foreach {name key unit} {points points points signed_median signed_median % median median % p90 p90 %} {
                    lappend rows [dict create figure ${prefix}_$name corner $corner edge $edge \
                        value [format %.6g [dict get $sets $set $key]] unit $unit note $note]
                }
            }
        }
    }
    return $rows
}

# A finding stands on the kit's index points, where the kit's figure is its own entry.
proc ::driftaudit::study::class_findings {figures shipped} {
    variable class_bound
    set findings {}
    foreach corner $shipped {
        dict for {table sets} [dict get $figures $corner] {
            set median [dict get $sets kit signed_median]
            if {abs($median) <= $class_bound} continue
            if {$median < 0} {
                set action "keep the shipped tables for timing sign-off, because ours come from the plain SPICE without the layout's parasitics and the share of this drift that those explain is not yet measured"
                set pace slower
            } else {
                set action "add that as margin to timing closed on them"
                set pace faster
            }
            lappend findings [dict create source "study $corner" cell (library) pin "(every arc)" \
                attribute $table \
                found [format "signed median %+.1f %% and 90th percentile of the size %.1f %% on %s, %+.1f %% and %.1f %% on all %s" \
                    $median [dict get $sets kit p90] [counted [dict get $sets kit points] "kit index point"] \
                    [dict get $sets all signed_median] [dict get $sets all p90] [counted [dict get $sets all points] point]] \
                implied "within $class_bound % of the kit's tables (sign-off's reference bound on extracted netlists)" \
                fix [format "the shipped %s tables at %s are %s than ngspice with libs.tech/combined on the kit's plain netlists by a median of %.1f %% on their own index points; %s" \
                    $table $corner $pace [expr {abs($median)}] $action]]
        }
    }
    return $findings
}

# POWER AGAINST THE KIT
proc ::driftaudit::study::power_lines {context shipped} {
    if {[llength $shipped] == 0} {
        return [list "" "No shipped corner is among the corners of this run, so there is no power against the kit."]
    }
    set lines [::driftaudit::report::power_section [dict get $context build] [dict get $context cells] $shipped]
    return [lmap line $lines {expr {[string match "## *" $line] ? "#$line" : $line}}]
}

proc ::driftaudit::study::power_rows {context shipped} {
    set rows {}
    foreach corner $shipped {
        set medians [::driftaudit::report::power_medians [dict get $context build] $corner [dict get $context cells]]
        foreach kind {leakage capacitance input_energy arc_energy} {
            lassign [dict get $medians $kind] median count
            lappend rows [dict create figure power_drift corner $corner value [format %.6g $median] \
                unit % note "$kind, median of |ours - kit| / |kit| over $count kit entries"]
        }
    }
    return $rows
}

# LEAKAGE RATIO
# cell_leakage_power of one cell in W
proc ::driftaudit::study::ratio_watts {library cell} {
    set header [dict get $library header]
    set unit [::driftaudit::liberty::attr $header leakage_power_unit ""]
    if {![regexp {^(1|10|100)(f|p|n|u|m|)W$} $unit -> size prefix]} {
        return -code error "[dict get $library path]: leakage_power_unit '$unit' is not a unit of power"
    }
    set value [::driftaudit::liberty::attr [dict get $library cells $cell] cell_leakage_power ""]
    if {![regexp $::driftaudit::liberty::numberPattern $value]} {
        return -code error "[dict get $library path]: cell_leakage_power of $cell is '$value', not a number"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]
    return [expr {$value * $size * $scale}]
}

# Kit over ours per cell
proc ::driftaudit::study::kit_ratios {context corner} {
    set ratios [dict create]
    foreach cell [dict get $context cells] {
        set ours [ratio_watts [dict get $context libraries $corner ours] $cell]
        set kit [ratio_watts [dict get $context libraries $corner kit] $cell]
        if {$ours <= 0} {
            return -code error "$corner: our cell_leakage_power of $cell is $ours W, so the kit's has no ratio to it"
        }
        dict set ratios $cell [dict create ours $ours kit $kit ratio [expr {$kit / $ours}] \
            under [expr {min($ours, $kit) < $::driftaudit::checks::leakage_floor}] \
            out [left_out $context $cell $corner]]
    }
    return $ratios
}

proc ::driftaudit::study::factor {ratio} {
    if {$ratio >= 100} {
        return [format %.0f $ratio]
    }
    if {$ratio >= 0.1} {
        return [format %.2f $ratio]
    }
    return [format %.2g $ratio]
}

# A ratio needs both figures at or above the floor of the leakage check, because below
# it the check cannot tell values apart, so a factor over such a figure says nothing.
proc ::driftaudit::study::beyond {figures} {
    variable ratio_factor
    set ratio [dict get $figures ratio]
    return [expr {![dict get $figures under]
        && ($ratio > $ratio_factor || $ratio < 1.0 / $ratio_factor)}]
}

proc ::driftaudit::study::ratio_lines {context ratios} {
    variable ratio_factor
    set lines {}
    lappend lines "" "### Leakage, kit over ours" ""
    if {[dict size $ratios] == 0} {
        return [concat $lines [list "No shipped corner is among the corners of this run, so there is no leakage ratio."]]
    }
    lappend lines "The kit's `cell_leakage_power` over ours, per cell, read from build/lib-all and the shipped Liberty of the corner. A factor in bold lies above $ratio_factor or below [expr {1.0 / $ratio_factor}] and is a finding. A factor in italics has a figure under [format %g [expr {$::driftaudit::checks::leakage_floor * 1e12}]] pW, the floor of the leakage check, and raises no finding." ""
    lappend lines "| cell | [join [dict keys $ratios] { | }] |" "|---[string repeat |--- [dict size $ratios]]|"
    foreach cell [dict get $context cells] {
        set entries {}
        dict for {corner found} $ratios {
            set text [factor [dict get $found $cell ratio]]
            if {[beyond [dict get $found $cell]]} {
                set text "**$text**"
            } elseif {[dict get $found $cell under]} {
                set text "_${text}_"
            }
            if {[dict get $found $cell out]} {
                append text " (left out)"
            }
            lappend entries $text
        }
        lappend lines "| [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] | [join $entries { | }] |"
    }
    set own [lmap corner [dict get $context corners] {
        expr {[dict get [::driftaudit::corners::get $corner] own] ? $corner : [continue]}
    }]
    if {[llength $own] > 0} {
        set verb [expr {[llength $own] > 1 ? "have no kit library of their own" : "has no kit library of its own"}]
        lappend lines "" "[join $own { and }] $verb, so no ratio is given there."
    }
    return $lines
}

proc ::driftaudit::study::ratio_rows {context ratios} {
    set rows {}
    dict for {corner found} $ratios {
        dict for {cell figures} $found {
            set note [expr {[dict get $figures out] ? "(left out)" : ""}]
            lappend rows [dict create figure cell_leakage corner $corner cell $cell \
                value [format %.6g [dict get $figures ours]] unit W \
                kit [format %.6g [dict get $figures kit]] note $note]
            lappend rows [dict create figure leakage_ratio corner $corner cell $cell \
                value [factor [dict get $figures ratio]] unit kit/ours note $note]
        }
    }
    return $rows
}

proc ::driftaudit::study::ratio_findings {ratios} {
    variable ratio_factor
    set findings {}
    dict for {corner found} $ratios {
        dict for {cell figures} $found {
            set ratio [dict get $figures ratio]
            if {![beyond $figures]} continue
            set ours [format %.4g [dict get $figures ours]]
            set kit [format %.4g [dict get $figures kit]]
            if {$ratio > $ratio_factor} {
                set fix "budget leakage with the kit's $kit W, the larger; our $ours W is what libs.tech/combined gives on the kit's netlist, and no netlist and model set on this machine reproduces the kit's figure, so the gap is not explained"
            } else {
                set fix "budget leakage with our $ours W, the larger, measured with libs.tech/combined on the kit's netlist; the kit's $kit W lies below what the current models give"
            }
            lappend findings [dict create source "study $corner" cell $cell pin (cell) \
                attribute cell_leakage_power \
                found "kit $kit W, ours $ours W (kit over ours [factor $ratio])" \
                implied "within a factor of $ratio_factor of ours" fix $fix]
        }
    }
    return $findings
}
