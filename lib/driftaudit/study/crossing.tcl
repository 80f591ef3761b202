namespace eval ::driftaudit::study {
    # Receiver in the VPWR domain
    variable crossing_receiver {
        cell sky130_fd_sc_hd__inv_1
        ports {A VGND VNB VPB VPWR Y}
        supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
        function !A
    }
    variable crossing_gmin 1e-15
}

proc ::driftaudit::study::crossing {context} {
    variable shifters
    set cells [lmap cell $shifters {expr {$cell in [dict get $context cells] ? $cell : [continue]}}]
    if {[llength $cells] == 0} {
        return -code error "the crossing needs a level shifter among the studied cells ([join [lmap cell $shifters {Short $cell}] {, }])"
    }
    set folder [file normalize [file join [dict get $context build] study crossing]]
    file delete -force $folder
    file mkdir $folder
    set receiver [crossing_receiver_netlist $folder]
    lassign [crossing_plan $context $cells $folder $receiver] decks parts
    set results [crossing_run $decks [dict get $context workers]]
    return [crossing_section $context $decks $parts $results]
}

# LOW RAIL
# The corner's own input rail where it lies below VPWR, else the bottom of the shipped
# input_voltage_range of the shifter
proc ::driftaudit::study::crossing_low {kit cell corner} {
    set record [::driftaudit::corners::get $corner]
    set vdd [dict get $record vdd]
    set vlow [dict get $record vlow]
    if {$vlow < $vdd} {
        return [list $vlow rail]
    }
    if {$vlow > $vdd} {
        return -code error "corner $corner has its input rail at $vlow V, above VPWR $vdd V, so it has no low-to-high crossing"
    }
    set path [dict get $kit path]
    set group [leakage_cell $kit $cell]
    if {[catch {::driftaudit::liberty::complex $group input_voltage_range} range]} {
        return -code error "$path:[dict get $group line]: $cell has no input_voltage_range, so the low rail at $corner cannot be told"
    }
    lassign $range bottom top
    if {[llength $range] != 2 || ![string is double -strict $bottom] || ![string is double -strict $top]
            || $bottom <= 0 || $bottom > $top} {
        return -code error "$path:[dict get $group line]: input_voltage_range of $cell is ([join $range {, }]), not two increasing voltages"
    }
    if {$bottom >= $vdd} {
        return -code error "$path:[dict get $group line]: input_voltage_range of $cell starts at $bottom V, not below VPWR $vdd V of $corner, so it gives no low-to-high crossing"
    }
    return [list [expr {double($bottom)}] range]
}

# NETLISTS AND SOURCES
proc ::driftaudit::study::crossing_receiver_netlist {folder} {
    variable crossing_receiver
    set cell [dict get $crossing_receiver cell]
    set path [::driftaudit::netlist::kitfile]
    set subckt [dict get [::driftaudit::netlist::read $path [list $cell]] $cell]
    if {[dict get $subckt ports] ne [dict get $crossing_receiver ports]} {
        return -code error "$path:[dict get $subckt line]: subckt $cell has ports [join [dict get $subckt ports]], not [join [dict get $crossing_receiver ports]] as the crossing deck connects them"
    }
    set target [file join $folder netlists $cell.sp]
    ::driftaudit::netlist::write $subckt $target
    return $target
}

# Shifter supplies with the input stage rail on the low rail
proc ::driftaudit::study::crossing_supplies {cell corner low} {
    set record [::driftaudit::cells::get $cell]
    if {![dict exists $record powered_by A]} {
        return -code error "cell $cell has no input A to cross from"
    }
    set input [dict get $record powered_by A]
    if {[dict get $record supplies $input] ne "vlow"} {
        return -code error "$cell: the cell table feeds the input stage rail $input from [dict get $record supplies $input], not vlow, so it cannot be set to the low rail"
    }
    return [::driftaudit::plan::supplies $cell [dict merge $corner [dict create vlow $low]]]
}

# Every supply port on its own source, as {source node volts key}
proc ::driftaudit::study::crossing_sources {circuit corner low} {
    variable crossing_receiver
    set sources {}
    foreach {port rail} [dict get $crossing_receiver supplies] {
        switch -- $rail {
            0 { set volts 0.0 }
            vdd { set volts [dict get $corner vdd] }
            default { return -code error "receiver supply $port fed from unknown rail $rail" }
        }
        lappend sources [crossing_source rx $port $volts]
    }
    if {$circuit ne "direct"} {
        foreach {port volts} [crossing_supplies $circuit $corner $low] {
            lappend sources [crossing_source ls $port $volts]
        }
    }
    return $sources
}

proc ::driftaudit::study::crossing_source {part port volts} {
    set port [string tolower $port]
    return [dict create source v${part}_$port node ${part}_$port volts $volts key i$part[string map {_ {}} $port]]
}

# DECKS
# Point 0 holds A at 0 V, point 1 at the low rail. The outputs that the function check
# reads are given as {key level}, level 1 being VPWR.
proc ::driftaudit::study::crossing_expected {circuit function state} {
    variable crossing_receiver
    if {$circuit eq "direct"} {
        return [list vy [::driftaudit::cells::evaluate [dict get $crossing_receiver function] [list A $state]]]
    }
    set x [::driftaudit::cells::evaluate $function [list A $state]]
    return [list vx $x vy [::driftaudit::cells::evaluate [dict get $crossing_receiver function] [list A $x]]]
}

proc ::driftaudit::study::crossing_deck {prepared circuit low gmin receiver} {
    variable crossing_receiver
    set corner [dict get $prepared corner]
    set sources [crossing_sources $circuit $corner $low]
    set netlists [list ".include \"$receiver\""]
    set instances {}
    set received a
    if {$circuit ne "direct"} {
        lappend netlists ".include \"[dict get $prepared netlists $circuit]\""
        set record [::driftaudit::cells::get $circuit]
        set nodes {}
        foreach port [dict get $record ports] {
            if {[dict exists $record supplies $port]} {
                lappend nodes ls_[string tolower $port]
            } elseif {$port eq [dict get $record output]} {
                lappend nodes x
            } elseif {$port eq "A"} {
                lappend nodes a
            } else {
                return -code error "$circuit has input $port besides A, which the crossing deck does not drive"
            }
        }
        lappend instances "xls [join $nodes] $circuit"
        set received x
    }
    set nodes {}
    foreach port [dict get $crossing_receiver ports] {
        switch -- $port {
            A { lappend nodes $received }
            Y { lappend nodes y }
            default { lappend nodes rx_[string tolower $port] }
        }
    }
    lappend instances "xrx [join $nodes] [dict get $crossing_receiver cell]"

    set supplies [lmap source $sources {
        format "%s %s 0 %s" [dict get $source source] [dict get $source node] [::driftaudit::decks::number [dict get $source volts]]
    }]
    set currents [list "  let iin = i(vin)"]
    set echoes [list {iin=$&iin}]
    foreach source $sources {
        set key [dict get $source key]
        lappend currents "  let $key = i([dict get $source source])"
        lappend echoes "$key=\$&$key"
    }
    set voltages [list "  let vy = v(y)"]
    set shown [list {vy=$&vy}]
    if {$circuit ne "direct"} {
        lappend voltages "  let vx = v(x)"
        lappend shown {vx=$&vx}
    }
    set mapping [list \
        @CIRCUIT@ [expr {$circuit eq "direct" ? "direct" : "through $circuit"}] \
        @CORNER@ [dict get $corner name] @LOW@ [::driftaudit::decks::number $low] \
        @GMIN@ [::driftaudit::decks::number $gmin] @MODELS@ [dict get $prepared models] \
        @NETLISTS@ [join $netlists \n] @TEMP@ [dict get $corner temp] \
        @SUPPLIES@ [join $supplies \n] @INSTANCES@ [join $instances \n] \
        @VECTORS@ [::driftaudit::decks::vector in_a [list 0 $low]] @COUNT@ 2 \
        @CURRENTS@ [join $currents \n] @VOLTAGES@ [join $voltages \n] \
        @ECHO@ [join [concat $shown $echoes] " "]]
    return [list [::driftaudit::decks::fill [::driftaudit::decks::template crossing] $mapping] $sources]
}

# Decks of every corner, and the parts of the table as {corner cell low rule direct shifted},
# each of the last two naming its deck
proc ::driftaudit::study::crossing_plan {context cells folder receiver} {
    variable crossing_gmin
    set decks [dict create]
    set parts {}
    foreach corner [dict get $context corners] {
        set prepared [::driftaudit::plan::prepare $corner $cells $folder]
        set kit [dict get $context libraries $corner kit]
        foreach cell $cells {
            lassign [crossing_low $kit $cell $corner] low rule
            set function [lindex [::driftaudit::plan::output_of [leakage_cell $kit $cell]] 1]
            set part [dict create corner $corner cell $cell low $low rule $rule]
            foreach {key circuit} [list direct direct shifted $cell] {
                set gmin $crossing_gmin
                set tag [expr {$circuit eq "direct" ? "direct-[::driftaudit::decks::number $low]" : [Short $cell]}]
                set name $corner-$tag-[::driftaudit::decks::number $gmin]
                dict set part $key $name
                if {[dict exists $decks $name]} continue
                lassign [crossing_deck $prepared $circuit $low $gmin $receiver] text sources
                set path [file join $folder $name]
                ::driftaudit::report::write_text -nonewline $path.sp [list $text]
                set expected [lmap state {0 1} {crossing_expected $circuit $function $state}]
                dict set decks $name [dict create name $name deck $path.sp log $path.log folder $folder \
                    transients 0 dc_points 2 corner $corner circuit $circuit low $low gmin $gmin sources $sources expected $expected \
                    vdd [dict get $prepared corner vdd]]
            }
            lappend parts $part
        }
    }
    return [list $decks $parts]
}

# RUNS AND POINTS
# Each deck gives {state result}, a result being status ok with the power in W or status
# fail with its reason.
proc ::driftaudit::study::crossing_run {decks workers} {
    set jobs [lmap deck [dict values $decks] {dict filter $deck key name deck log folder transients dc_points}]
    set statuses [::driftaudit::runner::run $jobs $workers "crossing"]
    set results [dict create]
    dict for {name deck} $decks {
        dict set results $name [crossing_results $deck [dict get $statuses $name]]
    }
    return $results
}

proc ::driftaudit::study::crossing_results {deck status} {
    set results [dict create]
    set echoed ""
    set problem ""
    if {$status != 0} {
        set problem "ngspice exited with status $status ([dict get $deck log])"
    } elseif {[catch {::driftaudit::measure::log [dict get $deck log] [dict get $deck name]} echoed]} {
        set problem $echoed
    }
    foreach state {0 1} level [list 0.0 [dict get $deck low]] expected [dict get $deck expected] {
        if {$problem ne ""} {
            dict set results $state [dict create status fail reason $problem]
        } elseif {![dict exists $echoed $state]} {
            dict set results $state [dict create status fail reason "point $state was not echoed in [dict get $deck log]"]
        } else {
            dict set results $state [crossing_point [dict get $echoed $state] [dict get $deck sources] \
                $level $expected [dict get $deck vdd]]
        }
    }
    return $results
}

# Static power of one DC point, V times I over every source, positive where a source
# delivers
proc ::driftaudit::study::crossing_point {values sources level expected vdd} {
    set keys [concat va iin [lmap source $sources {dict get $source key}] [dict keys $expected]]
    foreach key $keys {
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return [dict create status fail reason "no value of $key at the operating point"]
        }
        if {![string is double -strict [dict get $values $key]]} {
            return [dict create status fail reason "value '[dict get $values $key]' of $key is not a number"]
        }
    }
    if {abs([dict get $values va] - $level) > 1e-6} {
        return [dict create status fail reason [format "input at %.4g V, not the %.4g V of its state" [dict get $values va] $level]]
    }
    dict for {key high} $expected {
        set check [::driftaudit::measure::dc_point [dict create vout [dict get $values $key]] $vdd [expr {$high * $vdd}]]
        if {[dict get $check status] ne "ok"} {
            return [dict create status fail reason "[string toupper [string range $key 1 end]] [dict get $check reason]"]
        }
    }
    set power [expr {-$level * [dict get $values iin]}]
    foreach source $sources {
        set power [expr {$power - [dict get $source volts] * [dict get $values [dict get $source key]]}]
    }
    return [dict create status ok power $power]
}

# FIGURES
proc ::driftaudit::study::crossing_bit {low high} {
    foreach number [list $low $high] {
        if {![string is double -strict $number]} {
            return -code error "expected number but got \"$number\""
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::driftaudit::study::crossing_under {power} {
    return [expr {$power < $::driftaudit::checks::leakage_floor}]
}

# Direct over shifted per bit, "" where either is under the floor
proc ::driftaudit::study::crossing_ratio {direct shifted} {
    if {[crossing_under $direct] || [crossing_under $shifted]} {
        return ""
    }
    return [expr {double($direct) / $shifted}]
}

# A shifter must be placed where it saves more than the floor per bit
proc ::driftaudit::study::crossing_needed {direct shifted} {
    return [expr {$direct - $shifted > $::driftaudit::checks::leakage_floor}]
}

# Figures of one part from its deck results; "" where a point failed
proc ::driftaudit::study::crossing_figures {part results} {
    set figures [dict create]
    foreach key {direct shifted} {
        set powers {}
        foreach state {0 1} name {low high} {
            set result [dict get $results [dict get $part $key] $state]
            set power [expr {[dict get $result status] eq "ok" ? [dict get $result power] : ""}]
            dict set figures ${key}_$name $power
            lappend powers $power
        }
        dict set figures ${key}_bit [expr {"" in $powers ? "" : [crossing_bit {*}$powers]}]
    }
    set direct [dict get $figures direct_bit]
    set shifted [dict get $figures shifted_bit]
    if {$direct eq "" || $shifted eq ""} {
        dict set figures ratio ""
        dict set figures saving ""
    } else {
        dict set figures ratio [crossing_ratio $direct $shifted]
        dict set figures saving [expr {$direct - $shifted}]
    }
    return $figures
}

# REPORT
proc ::driftaudit::study::crossing_pw {power} {
    if {$power eq ""} {
        return failed
    }
    set text [leakage_pw $power]
    if {[crossing_under $power]} {
        append text " (under the floor)"
    }
    return $text
}

proc ::driftaudit::study::crossing_signed {power} {
    if {$power eq ""} {
        return failed
    }
    set text [leakage_pw $power]
    if {$power > 0} {
        return +$text
    }
    return $text
}

proc ::driftaudit::study::crossing_rule {rule} {
    return [dict get {rail "the corner's input rail" range "bottom of the shipped input_voltage_range"} $rule]
}

# A failed point of a deck, as the misses list names it
proc ::driftaudit::study::crossing_miss {deck state reason} {
    set what [expr {[dict get $deck circuit] eq "direct" ? "direct crossing" : "crossing through [dict get $deck circuit]"}]
    set level [expr {$state ? "A at [::driftaudit::decks::number [dict get $deck low]] V" : "A at 0 V"}]
    return "[dict get $deck corner] $what, gmin [::driftaudit::decks::number [dict get $deck gmin]], $level: $reason"
}

proc ::driftaudit::study::crossing_section {context decks parts results} {
    variable crossing_receiver
    set receiver [dict get $crossing_receiver cell]
    set failed {}
    dict for {name deck} $decks {
        foreach state {0 1} {
            set result [dict get $results $name $state]
            if {[dict get $result status] ne "ok"} {
                lappend failed [crossing_miss $deck $state [dict get $result reason]]
            }
        }
    }

    set table {}
    set rows {}
    set findings {}
    set seen {}
    foreach part $parts {
        set corner [dict get $part corner]
        set cell [dict get $part cell]
        set figures [crossing_figures $part $results]
        set marks [Marks $context $cell $corner]
        set notes $marks
        foreach key {direct shifted} {
            foreach state {0 1} {
                set result [dict get $results [dict get $part $key] $state]
                if {[dict get $result status] ne "ok"} {
                    lappend notes "$key [expr {$state ? "A at the low rail" : "A low"}] failed: [dict get $result reason]"
                }
            }
        }
        lappend table [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            $corner [Short $cell] [::driftaudit::decks::number [dict get $part low]] [crossing_rule [dict get $part rule]] \
            [crossing_pw [dict get $figures direct_low]] [crossing_pw [dict get $figures direct_high]] \
            [crossing_pw [dict get $figures direct_bit]] [crossing_pw [dict get $figures shifted_low]] \
            [crossing_pw [dict get $figures shifted_high]] [crossing_pw [dict get $figures shifted_bit]] \
            [crossing_times $figures] [crossing_signed [dict get $figures saving]] \
            [string map {| \\|} [join $notes {; }]]]
        set repeated [expr {[dict get $part direct] in $seen}]
        lappend rows {*}[crossing_rows $part $figures $receiver $repeated $marks]
        lappend seen [dict get $part direct]
        lappend findings {*}[crossing_finding $part $figures]
    }

    set lines [list "## Static power of a low-to-high crossing" ""]
    lappend lines "A receiver in the VPWR domain, the kit's $receiver on its plain SPICE (VPB on VPWR, VNB and VGND on 0), is driven across the domain boundary in two ways, each a DC operating point with gmin=1e-15 in build/study/crossing. Direct, an ideal source drives its A at 0 V or at the low rail. Shifted, the source drives A of the shifter at the same two levels, the shifter's X drives the receiver, and the shifter's input stage rail (VPWRIN of lsbuf_lh_hl_isowell_tap_2, LOWLVPWR of lsbuf_lh_isowell_4) sits on the low rail while its other supplies are those of the characterisation. lsbuf_lh_isowell_4 is simulated with a_424_82# joined to VGND."
    lappend lines "" "Static power is V times I summed over every supply port of the receiver and the shifter and over the input source, each port on its own source, and counted positive where a source delivers. The per-bit figure is the mean of the two input states, the ratio is the direct per-bit figure over the shifted one, and the saving is the direct per-bit figure less the shifted one, so a negative saving means that the shifter costs more than it saves. At every point the receiver's Y, and the shifter's X, must lie within 10 % of VPWR of the rail that the input state gives, or the point fails, is named below and gets no figure."
    lappend lines "" "The low rail is the corner's own input rail where it lies below VPWR. Where the two rails are equal, as at every shipped corner, it is the bottom of the shifter's shipped input_voltage_range, read from the kit's Liberty of the corner (of the anchor for an own corner). A figure under 1 pW, the floor of the leakage check, is marked under the floor, and no ratio is taken where either per-bit figure is under it. The direct crossing does not depend on the shifter, so each corner's direct figures are run once and shown in both rows. Figures are in pW."
    lappend lines "" "| corner | shifter | low rail (V) | set by | direct, A low | direct, A at the low rail | direct per bit | shifted, A low | shifted, A at the low rail | shifted per bit | direct over shifted | saving per bit | note |" \
        "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|" {*}$table
    set hot [::driftaudit::report::extrapolated [lsort -unique [lmap part $parts {dict get $part corner}]]]
    if {$hot ne ""} {
        lappend lines "" [string trim $hot]
    }
    lappend lines "" [crossing_finding_sentence $findings]
    return [section $lines $rows $findings $failed]
}

proc ::driftaudit::study::crossing_times {figures} {
    if {[dict get $figures saving] eq ""} {
        return failed
    }
    if {[dict get $figures ratio] eq ""} {
        return "under the floor"
    }
    return [leakage_times [dict get $figures ratio]]
}

# study.csv rows; the direct crossing of a corner is written once, on the receiver
proc ::driftaudit::study::crossing_rows {part figures receiver repeated marks} {
    set corner [dict get $part corner]
    set cell [dict get $part cell]
    set base "low rail [::driftaudit::decks::number [dict get $part low]] V from [crossing_rule [dict get $part rule]]"
    set rows {}
    set keys {shifted_low shifted_high shifted_bit}
    if {!$repeated} {
        set keys [concat {direct_low direct_high direct_bit} $keys]
    }
    set hot [expr {[Extrapolated $corner] ? [list "model extrapolation"] : {}}]
    foreach key $keys {
        set value [dict get $figures $key]
        set notes [concat [list $base] [expr {[string match direct* $key] ? $hot : $marks}]]
        if {$value eq ""} {
            lappend notes failed
        } elseif {[crossing_under $value]} {
            lappend notes "under the floor"
        }
        lappend rows [dict create figure crossing_$key corner $corner \
            cell [expr {[string match direct* $key] ? $receiver : $cell}] arc A-Y \
            value [expr {$value eq "" ? "" : [Number [expr {$value * 1e12}]]}] unit pW note [join $notes {; }]]
    }
    set ratio [dict get $figures ratio]
    set saving [dict get $figures saving]
    set notes [concat [list $base] $marks]
    set ratio_notes $notes
    if {$saving eq ""} {
        lappend notes failed
        lappend ratio_notes failed
    } elseif {$ratio eq ""} {
        lappend ratio_notes "under the floor"
    }
    lappend rows [dict create figure crossing_ratio corner $corner cell $cell arc A-Y \
        value [expr {$ratio eq "" ? "" : [Number $ratio]}] unit "" note [join $ratio_notes {; }]]
    lappend rows [dict create figure crossing_saving corner $corner cell $cell arc A-Y \
        value [expr {$saving eq "" ? "" : [Number [expr {$saving * 1e12}]]}] unit pW note [join $notes {; }]]
    return $rows
}

proc ::driftaudit::study::crossing_finding {part figures} {
    set direct [dict get $figures direct_bit]
    set shifted [dict get $figures shifted_bit]
    if {$direct eq "" || $shifted eq "" || ![crossing_needed $direct $shifted]} {
        return {}
    }
    set corner [dict get $part corner]
    set cell [dict get $part cell]
    set record [::driftaudit::corners::get $corner]
    set low [::driftaudit::decks::number [dict get $part low]]
    set saving [leakage_pw [dict get $figures saving]]
    set found "[leakage_pw $direct] pW per bit driven directly from $low V into VPWR [format %.2f [dict get $record vdd]] V, [leakage_pw $shifted] pW per bit through [Short $cell]"
    if {[Extrapolated $corner]} {
        append found ", a model extrapolation above $::driftaudit::report::model_top C"
    }
    return [list [dict create source "study $corner" cell $cell pin A attribute crossing_power \
        found $found implied "a saving of at most 1 pW per bit (the floor of the leakage check)" \
        fix "place [Short $cell] at every crossing from a $low V domain into VPWR at $corner, which saves $saving pW per bit"]]
}

proc ::driftaudit::study::crossing_finding_sentence {findings} {
    if {[llength $findings] == 0} {
        return "No shifter saves more than 1 pW per bit at any corner, so no crossing is a finding."
    }
    set parts [lmap finding $findings {
        string cat [Short [dict get $finding cell]] " at " [lindex [dict get $finding source] 1]
    }]
    return "A shifter saves more than 1 pW per bit, and the crossing is a finding, for [join $parts {, }]. Everywhere else the saving is at most the floor."
}
