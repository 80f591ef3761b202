package require csv
package require json
package require cmdline

namespace eval ::driftaudit::leftout {
    namespace export read corners cells check run

    variable gates {reference anchor arcs centre}
    variable header {part gate error_pct run}
    variable tolerance 0.5 ;# percentage points
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# READ
# Note that this namespace has its own read, so file reads below call ::read.
proc ::driftaudit::leftout::read {path} {
    variable gates
    variable header
    variable number

    if {![file readable $path]} {
        return -code error "left-out list $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    set parts {}
    set seen_header 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        set where "$path:$line_number"
        if {[catch {csv::split $trimmed} fields]} {
            return -code error "$where: cannot split '$trimmed'"
        }
        set fields [lmap field $fields {string trim $field}]

        if {!$seen_header} {
            if {$fields ne $header} {
                return -code error "$where: the header must be [join $header ,], not '$trimmed'"
            }
            set seen_header 1
            continue
        }

        if {[llength $fields] != [llength $header]} {
            return -code error "$where: [llength $fields] columns where [llength $header] are needed"
        }
        lassign $fields part gate error_pct run
        if {$gate ni $gates} {
            return -code error "$where: gate '$gate' is none of [join $gates {, }]"
        }
        if {![regexp $number $error_pct] || $error_pct < 0} {
            return -code error "$where: error_pct '$error_pct' is not a percentage of zero or more"
        }
        if {$run eq ""} {
            return -code error "$where: the run is empty"
        }
        if {[catch {part_check $part $gate} message]} {
            return -code error "$where: $message"
        }
        if {[dict exists $parts $part]} {
            return -code error "$where: $part is already listed on line [dict get $parts $part]"
        }
        dict set parts $part $line_number
        lappend rows [dict create part $part gate $gate error_pct $error_pct run $run line $line_number]
    }
    if {!$seen_header} {
        return -code error "$path: no header line"
    }
    return $rows
}

proc ::driftaudit::leftout::part_check {part gate} {
    switch -- $gate {
        reference - anchor {
            set record [::driftaudit::corners::get $part]
            if {$gate eq "reference" && [dict get $record own]} {
                return -code error "$part is one of our own corners, so its gate is anchor"
            }
            if {$gate eq "anchor" && ![dict get $record own]} {
                return -code error "$part is a shipped corner, so its gate is reference"
            }
        }
        arcs - centre {
            set fields [split $part /]
            if {[llength $fields] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $fields 0]]} {
                return -code error "part '$part' is not CELL/CORNER"
            }
            ::driftaudit::corners::get [lindex $fields 1]
        }
    }
}

proc ::driftaudit::leftout::corner_of {row} {
    return [lindex [split [dict get $row part] /] end]
}

proc ::driftaudit::leftout::corners {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row gate] in {reference anchor} && [dict get $row part] ni $result} {
            lappend result [dict get $row part]
        }
    }
    return $result
}

proc ::driftaudit::leftout::cells {rows corner} {
    set result {}
    foreach row $rows {
        if {[dict get $row gate] in {arcs centre} && [corner_of $row] eq $corner} {
            lappend result [lindex [split [dict get $row part] /] 0]
        }
    }
    return $result
}

# REPORT
proc ::driftaudit::leftout::load_report {path} {
    if {![file readable $path]} {
        return -code error "report $path cannot be read"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        return -code error "report $path is not JSON ($report)"
    }
    if {[catch {dict size $report}]} {
        return -code error "report $path is not a JSON object"
    }
    return $report
}

# Items of one check, each {name status text}
proc ::driftaudit::leftout::items {report check path} {
    if {[catch {dict get $report checks $check items} items]} {
        return -code error "report $path has no $check check"
    }
    set result {}
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            return -code error "report $path holds an item of the $check check without a name or status"
        }
        if {$status ni {pass fail error}} {
            return -code error "report $path holds an item $name of the $check check with status '$status'"
        }
        set text ""
        catch {set text [dict get $item text]}
        lappend result [list $name $status $text]
    }
    return $result
}

# Kit median of a corner
proc ::driftaudit::leftout::median {report corner} {
    variable number
    set name kit_median_error_${corner}_plain_pct
    if {![catch {dict get $report checks reference figures $name} figure]} {
        if {![regexp $number $figure] && [catch {dict get $figure value} figure]} {
            return -code error "figure $name holds no value"
        }
    } elseif {[catch {dict get $report figures $name} figure]} {
        return -code error "the report has no figure $name"
    }
    if {![regexp $number $figure]} {
        return -code error "figure $name is '$figure', not a number"
    }
    return $figure
}

# Status of CORNER/plain, or missing
proc ::driftaudit::leftout::plain {reference corner} {
    set name $corner/plain
    set found {}
    foreach item $reference {
        if {[lindex $item 0] eq $name} {
            lappend found [lindex $item 1]
        }
    }
    if {[llength $found] == 0} {
        return missing
    }
    if {[llength $found] > 1} {
        return -code error "the report holds [llength $found] items named $name"
    }
    set status [lindex $found 0]
    if {$status ni {pass fail}} {
        return -code error "item $name has status '$status'"
    }
    return $status
}

# Arcs items by CELL/CORNER
proc ::driftaudit::leftout::by_part {arcs path} {
    set groups [dict create]
    foreach item $arcs {
        lassign $item name status text
        set fields [split $name /]
        if {[llength $fields] < 3 || [lindex $fields 1] ni [::driftaudit::corners::all]} {
            return -code error "report $path holds an arcs item '$name' that is not CELL/CORNER/KIND/... ($status: $text)"
        }
        dict lappend groups [join [lrange $fields 0 1] /] $item
    }
    return $groups
}

# Only delay and slew items give an error percentage in their failing text.
proc ::driftaudit::leftout::timing {items} {
    lmap item $items {
        expr {[lindex [split [lindex $item 0] /] 2] in {delay slew} ? $item : [continue]}
    }
}

# Failing item names without PART
proc ::driftaudit::leftout::failing {items part} {
    set result {}
    foreach item $items {
        lassign $item name status
        if {$status ne "pass"} {
            lappend result [string range $name [string length $part/] end]
        }
    }
    return [lsort $result]
}

# Worst failing error as {percentage name}
proc ::driftaudit::leftout::worst {items} {
    set result {}
    foreach item $items {
        lassign $item name status text
        if {$status eq "pass"} continue
        if {$status ne "fail"} {
            return -code error "item $name has status '$status'"
        }
        if {![regexp {\(([+-]?[0-9]+(?:\.[0-9]+)?)%} $text -> signed]} {
            return -code error "failing item $name gives no error percentage"
        }
        set size [expr {abs($signed)}]
        if {$result eq "" || $size > [lindex $result 0]} {
            set result [list $size $name]
        }
    }
    return $result
}

# CHECK
proc ::driftaudit::leftout::check {rows report_path covered {pending_path ""} {toml_path ""}} {
    foreach corner $covered {
        ::driftaudit::corners::get $corner
    }
    set every $rows
    set rows [within $rows $covered]
    set out_corners [corners $rows]
    lassign [drift_items $report_path] problems report have_reference reference have_arcs groups

    # Rows against the drift run
    foreach row $rows {
        if {[dict get $row gate] eq "centre"} continue ;# judged by the centres check
        set corner [corner_of $row]
        switch -- [dict get $row gate] {
            reference - anchor {
                if {$have_reference} {
                    lappend problems {*}[reference_row $row $corner $report $reference]
                }
            }
            arcs {
                if {$have_arcs} {
                    lappend problems {*}[arcs_row $row $groups]
                }
            }
        }
    }

    if {$have_reference} {
        lappend problems {*}[present_corners $reference $covered $out_corners]
    }

    # Failing parts without a row
    set named [lmap row $every {dict get $row part}]
    if {$have_reference} {
        lappend problems {*}[unlisted_corners $reference $named $covered $report_path]
    }
    if {$have_arcs} {
        lappend problems {*}[unlisted_cells $groups $named]
        lappend problems {*}[unjudged $groups [lmap corner $covered {
            expr {$corner in $out_corners ? [continue] : $corner}
        }]]
    }

    if {$pending_path ne ""} {
        set name driftaudit
        if {$toml_path ne "" && [file readable $toml_path]} {
            set name [config_name $toml_path]
        }
        lappend problems {*}[pending_problems $rows $pending_path $name]
    }
    if {$toml_path ne ""} {
        lappend problems {*}[toml_problems $out_corners $covered $toml_path]
    }
    return $problems
}

# Rows of the corners that a run covers. The others are judged by the run that covers them
# (the CI sample or the full run).
proc ::driftaudit::leftout::within {rows covered} {
    return [lmap row $rows {expr {[corner_of $row] in $covered ? $row : [continue]}}]
}

# Problems, the report, and whether its reference items and its arcs items by part read
proc ::driftaudit::leftout::drift_items {report_path} {
    if {[catch {load_report $report_path} report]} {
        return [list [list $report] "" 0 "" 0 ""]
    }
    set problems {}
    set have_reference [expr {![catch {items $report reference $report_path} reference]}]
    if {!$have_reference} {
        lappend problems $reference
    }
    set have_arcs 0
    if {[catch {items $report arcs $report_path} arcs]} {
        lappend problems $arcs
    } elseif {[catch {by_part $arcs $report_path} groups]} {
        lappend problems $groups
    } else {
        set have_arcs 1
    }
    if {!$have_arcs} {
        set groups ""
    }
    return [list $problems $report $have_reference $reference $have_arcs $groups]
}

proc ::driftaudit::leftout::reference_row {row corner report reference} {
    variable tolerance
    set part [dict get $row part]
    set gate [dict get $row gate]
    set line [dict get $row line]
    set given [dict get $row error_pct]
    set anchor [dict get [::driftaudit::corners::get $corner] anchor]
    set label [expr {$gate eq "anchor" ? "anchor item" : "item"}]
    if {[catch {plain $reference $anchor} status]} {
        return [list "$part: $status"]
    }
    if {$status eq "missing"} {
        return [list "$part: the report has no $label $anchor/plain for the $gate row on line $line"]
    }
    if {$status eq "pass"} {
        return [list "$part: $label $anchor/plain passes, so the $gate row on line $line is no longer true"]
    }
    if {[catch {median $report $anchor} measured]} {
        return [list "$part: $measured"]
    }
    if {abs($measured - $given) > $tolerance} {
        return [list "$part: the $gate row on line $line gives $given % but the report gives $measured % for $anchor"]
    }
    return {}
}

proc ::driftaudit::leftout::arcs_row {row groups} {
    variable tolerance
    set part [dict get $row part]
    set line [dict get $row line]
    set given [dict get $row error_pct]
    if {![dict exists $groups $part]} {
        return [list "$part: the report has no arcs item for the arcs row on line $line"]
    }
    set failed [failing [dict get $groups $part] $part]
    if {$failed eq ""} {
        return [list "$part: every arcs item passes, so the arcs row on line $line is no longer true"]
    }
    if {[catch {worst [timing [dict get $groups $part]]} found]} {
        return [list "$part: $found"]
    }
    if {$found eq ""} {
        return [list "$part: no failing item gives a percentage ([join $failed {, }]), so the $given % of the arcs row on line $line cannot be checked"]
    }
    lassign $found measured name
    if {abs($measured - $given) > $tolerance} {
        return [list "$part: the arcs row on line $line gives $given % but the worst failing item gives $measured % ($name)"]
    }
    return {}
}

# Covered corners not left out
proc ::driftaudit::leftout::present_corners {reference covered out_corners} {
    set problems {}
    foreach corner $covered {
        if {$corner in $out_corners} continue
        set record [::driftaudit::corners::get $corner]
        set anchor [dict get $record anchor]
        set label [expr {[dict get $record own] ? "its anchor item" : "item"}]
        if {[catch {plain $reference $anchor} status]} {
            lappend problems "$corner: $status"
        } elseif {$status eq "missing"} {
            lappend problems "$corner is present but the report has no $anchor/plain item"
        } elseif {$status eq "fail"} {
            lappend problems "$corner is present but $label $anchor/plain fails"
        }
    }
    return $problems
}

# CORNER/plain of a covered corner is skipped here, because the anchors above judge it.
proc ::driftaudit::leftout::unlisted_corners {reference named covered path} {
    set problems {}
    foreach item $reference {
        lassign $item name status text
        if {$status eq "pass"} continue
        set corner [lindex [split $name /] 0]
        if {$corner eq $name || $corner ni [::driftaudit::corners::all]} {
            lappend problems "report $path holds a failing reference item '$name' that names no corner ($text)"
            continue
        }
        if {$corner in $named || ($name eq "$corner/plain" && $corner in $covered)} continue
        lappend problems "$corner is present but item $name fails"
    }
    return $problems
}

# Failing arcs items without a row
proc ::driftaudit::leftout::unlisted_cells {groups named} {
    set problems {}
    dict for {part items} $groups {
        if {$part in $named || [lindex [split $part /] 1] in $named} continue
        set failed [failing $items $part]
        if {$failed ne ""} {
            lappend problems "$part fails in the drift run, but no left_out row names it or its corner: [join $failed {, }]"
        }
    }
    return $problems
}

# Corners without an arcs item
proc ::driftaudit::leftout::unjudged {groups present} {
    set judged [lsort -unique [lmap part [dict keys $groups] {lindex [split $part /] 1}]]
    lmap corner $present {
        expr {$corner in $judged ? [continue] : "$corner is present but the report has no arcs item at it"}
    }
}

# PENDING
# Sign-off names its items after the configuration's name key, or else its file name.
proc ::driftaudit::leftout::config_name {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set name [file rootname [file tail $path]]
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] eq "\["} break
        regexp {^\s*name\s*=\s*"([^"]+)"\s*(#.*)?$} $line -> name
    }
    return $name
}

proc ::driftaudit::leftout::pending_problems {rows path {name driftaudit}} {
    if {![file readable $path]} {
        return [list "pending list $path cannot be read"]
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set pended [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        set key [lindex [split $trimmed] 0]
        if {[regexp {^([^:]+):liberty:(.+)/present$} $key -> owner part] && $owner eq $name} {
            dict set pended $part $line_number
        }
    }

    set problems {}
    set parts {}
    foreach row $rows {
        set part [dict get $row part]
        lappend parts $part
        if {![dict exists $pended $part]} {
            lappend problems "$part is left out on line [dict get $row line], but $path has no row $name:liberty:$part/present"
        }
    }
    dict for {part line_number} $pended {
        if {$part ni $parts} {
            lappend problems "$part: $path line $line_number pends $name:liberty:$part/present, but the left-out list has no row for it"
        }
    }
    return $problems
}

# SIGN-OFF CONFIGURATION
# Whether each [[corner]] table lists a lib, by name
proc ::driftaudit::leftout::corner_libs {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set tables [dict create]
    set current ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[string index $trimmed 0] eq "\["} {
            if {$current ne ""} {
                set tables [close_table $tables $current $path]
            }
            set current [expr {$trimmed eq {[[corner]]} ? [dict create line $line_number lib 0] : ""}]
            continue
        }
        if {$current eq ""} continue

        set where "$path:$line_number"
        if {[regexp {^name\s*=\s*"([^"]*)"\s*(#.*)?$} $trimmed -> name]} {
            if {[dict exists $current name]} {
                return -code error "$where: a second name in one \[\[corner\]\] table"
            }
            dict set current name $name
        } elseif {[regexp {^lib\s*=\s*\[(.*)\]\s*(#.*)?$} $trimmed -> list]} {
            set list [string trim $list]
            if {![regexp {^("[^"]*"\s*,\s*)*("[^"]*"\s*,?)?$} $list]} {
                return -code error "$where: cannot read the lib list '$trimmed'"
            }
            dict set current lib [expr {$list ne ""}]
        } elseif {[regexp {^(name|lib)\s*=} $trimmed]} {
            return -code error "$where: cannot read '$trimmed'"
        } elseif {![regexp {^[A-Za-z0-9_-]+\s*=\s*\S} $trimmed]} {
            return -code error "$where: cannot read '$trimmed'"
        }
    }
    if {$current ne ""} {
        set tables [close_table $tables $current $path]
    }
    return $tables
}

proc ::driftaudit::leftout::close_table {tables current path} {
    set line_number [dict get $current line]
    if {![dict exists $current name]} {
        return -code error "$path:$line_number: a \[\[corner\]\] table without a name"
    }
    set name [dict get $current name]
    if {[dict exists $tables $name]} {
        return -code error "$path:$line_number: a second \[\[corner\]\] table for $name"
    }
    dict set tables $name [dict get $current lib]
    return $tables
}

proc ::driftaudit::leftout::toml_problems {out_corners covered path} {
    if {![file readable $path]} {
        return [list "sign-off configuration $path cannot be read"]
    }
    set tables [corner_libs $path]

    set problems {}
    foreach corner [lsort -unique [concat $covered $out_corners]] {
        if {![dict exists $tables $corner]} {
            lappend problems "$corner has no \[\[corner\]\] table in $path"
        }
    }
    dict for {corner has_lib} $tables {
        if {$corner in $out_corners && $has_lib} {
            lappend problems "$corner is left out, but its \[\[corner\]\] table in $path lists a lib"
        } elseif {$corner ni $out_corners && !$has_lib} {
            lappend problems "$corner is not left out, but its \[\[corner\]\] table in $path lists no lib"
        }
    }
    return $problems
}

# COMMAND LINE
proc ::driftaudit::leftout::run {arguments} {
    set usage "driftaudit leftout check ?options?"
    if {[lindex $arguments 0] ne "check"} {
        puts stderr "usage: $usage"
        return 2
    }
    set argv [lrange $arguments 1 end]
    set spec {
        {report.arg "build/signoff/drift/report.json" "report of the drift run"}
        {corners.arg "ci" "corners the drift run covered, or ci (the CI sample) or full (every corner)"}
        {left-out.arg "signoff/left_out" "the committed left-out list"}
        {pending.arg "signoff/pending" "pending list (empty to skip)"}
        {toml.arg "signoff/driftaudit.toml" "sign-off configuration (empty to skip)"}
    }
    if {[catch {cmdline::getoptions argv $spec $usage} options]} {
        puts stderr $options
        return 2
    }
    if {[llength $argv] > 0} {
        puts stderr "$usage: unexpected arguments $argv"
        return 2
    }
    # An unreadable list or configuration stops the check, and is printed as its one problem.
    if {[catch {
        set covered [::driftaudit::corners::named [dict get $options corners]]
        set every [read [dict get $options left-out]]
        set rows [within $every $covered]
        set problems [check $every [dict get $options report] $covered \
            [dict get $options pending] [dict get $options toml]]
    } message]} {
        set problems [list $message]
    }
    if {[llength $problems] > 0} {
        foreach problem $problems {
            puts "left-out check: $problem"
        }
        return 1
    }

    # Centre rows are judged by the centres check, not here
    set judged 0
    set centre 0
    foreach row $rows {
        if {[dict get $row gate] eq "centre"} {
            incr centre
        } else {
            incr judged
        }
    }
    set tally [list "[counted $judged row rows] true"]
    if {$centre > 0} {
        lappend tally "[counted $centre row rows] left to the centres check"
    }
    set others [expr {[llength $every] - [llength $rows]}]
    if {$others > 0} {
        lappend tally "[counted $others row rows] of corners outside this run left to the run that covers them"
    }
    lappend tally "[counted [llength $covered] corner corners] consistent"
    puts "left-out check: [join $tally {, }]"
    return 0
}

proc ::driftaudit::leftout::counted {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}
