namespace eval ::driftaudit::writer {
    namespace export library write_libraries

    # voltage_map rails and the corner supply that feeds each
    variable voltage_map {
        VSS 0 VGND 0 VNB 0
        VPWR vdd VPB vdd KAPWR vdd
        LOWLVPWR vlow VPWRIN vlow
    }

    # The kit writes its power and timing indices with different rounding, so a power
    # index point within this share of a measured grid point is taken as that point.
    variable index_share 1e-5
}

proc ::driftaudit::writer::number {value} {
    return [format %.10f $value]
}

proc ::driftaudit::writer::index {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# TABLES
# A table whose index differs in length from its template's takes a template of its own
# shape, because Yosys's abc refuses a table whose index is longer or shorter than the
# template's.
proc ::driftaudit::writer::table_group {type template table shapes} {
    set count_1 [llength [dict get $table index_1]]
    set count_2 [llength [dict get $table index_2]]
    if {[dict exists $shapes templates $template]} {
        lassign [dict get $shapes templates $template] length_1 length_2
        if {$length_1 != $count_1 || $length_2 != $count_2} {
            set shaped [expr {$count_2 ? "${template}_${count_1}x${count_2}" : "${template}_${count_1}"}]
            dict set shapes made $shaped [list $template $count_1 $count_2]
            set template $shaped
        }
    }
    set rows [lmap row [dict get $table values] {index $row}]
    set items [list [list complex index_1 [list [index [dict get $table index_1]]]]]
    if {[llength [dict get $table index_2]] > 0} {
        lappend items [list complex index_2 [list [index [dict get $table index_2]]]]
    }
    lappend items [list complex values $rows]
    return [list [dict create type $type args [list $template] line 0 items $items] $shapes]
}

proc ::driftaudit::writer::set_attr {group name raw} {
    set items {}
    set found 0
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            if {!$found} {
                lappend items [list attr $name $raw]
                set found 1
            }
            continue
        }
        lappend items $item
    }
    if {!$found} {
        lappend items [list attr $name $raw]
    }
    dict set group items $items
    return $group
}

proc ::driftaudit::writer::drop_attr {group name} {
    set items {}
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} continue
        lappend items $item
    }
    dict set group items $items
    return $group
}

# HEADER
proc ::driftaudit::writer::header {shipped corner} {
    set name [dict get $corner name]
    set items {}
    foreach item [dict get $shipped items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        switch -- $kind {
            attr {
                switch -- $key {
                    default_operating_conditions { set value [::driftaudit::liberty::quote $name] }
                    nom_voltage { set value [number [dict get $corner vdd]] }
                    nom_temperature { set value [number [dict get $corner temp]] }
                    default_cell_leakage_power - default_leakage_power_density { continue }
                }
                lappend items [list attr $key $value]
            }
            complex {
                if {$key eq "voltage_map"} {
                    lappend items [rail_voltage [lindex $value 0] $corner]
                    continue
                }
                lappend items $item
            }
            group {
                if {[dict get $value type] eq "operating_conditions"} {
                    lappend items [list group [operating_conditions $corner]]
                    continue
                }
                if {[dict get $value type] eq "wire_load"} continue
                lappend items $item
            }
            default {
                if {$kind eq "comment"} continue
                lappend items $item
            }
        }
    }
    set header [dict create type library args [list driftaudit_lpflow__$name] line 0 items $items]
    foreach key {default_wire_load default_wire_load_mode} {
        set header [drop_attr $header $key]
    }
    return $header
}

proc ::driftaudit::writer::rail_voltage {rail corner} {
    variable voltage_map
    if {![dict exists $voltage_map $rail]} {
        return -code error "voltage_map names rail $rail, which driftaudit does not feed"
    }
    set source [dict get $voltage_map $rail]
    set volts [expr {$source eq "0" ? 0.0 : [dict get $corner $source]}]
    return [list complex voltage_map [list $rail [number $volts]]]
}

proc ::driftaudit::writer::operating_conditions {corner} {
    set group [dict create type operating_conditions args [list [dict get $corner name]] line 0 items {}]
    set group [set_attr $group voltage [number [dict get $corner vdd]]]
    set group [set_attr $group process [number 1.0]]
    set group [set_attr $group temperature [number [dict get $corner temp]]]
    set group [set_attr $group tree_type [::driftaudit::liberty::quote balanced_tree]]
    return $group
}

# CELL
# A cell with more than one primary_power pg_pin gets its leakage and arc energy once per
# rail, every rail in every group, because OpenSTA 3.1.0 sums a split that lacks a rail
# for one when wrongly and without a warning. CORNER is needed only for such a cell.
proc ::driftaudit::writer::cell {shipped measured header shapes {corner ""}} {
    set cellname [lindex [dict get $shipped args] 0]
    set shipped [always_on_bias $shipped]
    set shipped [isolation_pins $shipped]
    set maxcaps [max_capacitances $shipped $measured $header]
    set booking [booking $shipped $measured $corner $cellname]
    set inputs {}
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        if {[::driftaudit::liberty::attr $pin direction] eq "input"} {
            lappend inputs [lindex [dict get $pin args] 0]
        }
    }
    set states [list]
    set items {}
    foreach item [dict get $shipped items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        if {$kind eq "attr" && $key eq "cell_leakage_power"} {
            set item [list attr cell_leakage_power CELL_LEAKAGE]
        }
        if {$kind ne "group"} {
            lappend items $item
            continue
        }
        switch -- [dict get $value type] {
            leakage_power {
                set when [::driftaudit::liberty::attr $value when]
                set power [leakage $measured $inputs $when $cellname]
                lappend states $power
                if {[dict size $booking] > 0} {
                    set railpowers [rail_leakage $measured $inputs $when $booking $cellname]
                    foreach rail [lsort [dict keys $railpowers]] {
                        set group [with_rail [set_attr $value value [number [dict get $railpowers $rail]]] $rail value]
                        lappend items [list group $group]
                    }
                    continue
                }
                set value [set_attr $value value [number $power]]
            }
            pg_pin {
                if {[lindex [dict get $value args] 0] eq "VPWR"} {
                    set value [set_attr $value std_cell_main_rail true]
                }
            }
            pin {
                lassign [pin $value $measured $maxcaps $cellname $shapes $booking] value shapes
            }
        }
        lappend items [list group $value]
    }
    dict set shipped items [cell_leakage $items $states $cellname]
    return [list $shipped $shapes]
}

# RAILS
# Supply port to rail for a cell written per rail, or an empty dict. A record measured
# before the supplies were kept apart cannot be split and must be measured again.
proc ::driftaudit::writer::booking {shipped measured corner cellname} {
    set primaries [::driftaudit::rails::primaries $shipped]
    if {[dict size $primaries] < 2} {
        return [dict create]
    }
    set again "so it was measured before the power of a cell with [dict size $primaries] primary_power pg_pins was kept per supply; characterise $cellname again"
    if {![dict exists $measured port_leakage]} {
        return -code error "$cellname: the measured record holds no leakage per supply, $again"
    }
    foreach arc [dict get $measured arcs] {
        if {![dict exists $arc port_energy]} {
            return -code error "$cellname: a measured arc holds no energy per supply, $again"
        }
    }
    if {$corner eq ""} {
        return -code error "$cellname is written per rail, which needs the corner's supplies"
    }
    return [::driftaudit::rails::booking $primaries [::driftaudit::plan::supplies $cellname $corner] $cellname]
}

# Group GROUP with a related_pg_pin of RAIL before its attribute BEFORE
proc ::driftaudit::writer::with_rail {group rail before} {
    set items {}
    set placed 0
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq "related_pg_pin"} continue
        if {!$placed && [lindex $item 0] eq "attr" && [lindex $item 1] eq $before} {
            lappend items [list attr related_pg_pin [::driftaudit::liberty::quote $rail]]
            set placed 1
        }
        lappend items $item
    }
    if {!$placed} {
        lappend items [list attr related_pg_pin [::driftaudit::liberty::quote $rail]]
    }
    dict set group items $items
    return $group
}

# Mean leakage of each rail over the input states that a when holds
proc ::driftaudit::writer::rail_leakage {measured inputs when booking cellname} {
    set sums [dict create]
    set count 0
    foreach state [::driftaudit::cells::assignments $inputs] {
        if {![::driftaudit::cells::evaluate $when $state]} continue
        set key [lsort -stride 2 -index 0 $state]
        if {![dict exists $measured port_leakage $key]} {
            return -code error "$cellname: no leakage per supply measured in state $state"
        }
        set rails [::driftaudit::rails::book $booking [dict get $measured port_leakage $key] $cellname]
        dict for {rail power} $rails {
            dict set sums $rail [expr {([dict exists $sums $rail] ? [dict get $sums $rail] : 0.0) + $power}]
        }
        incr count
    }
    if {$count == 0} {
        return -code error "$cellname: leakage state '$when' holds no input state"
    }
    return [dict map {rail sum} $sums {expr {$sum / double($count)}}]
}

# The mean of the written states in place of the cell_leakage_power placeholder
proc ::driftaudit::writer::cell_leakage {items states cellname} {
    if {[llength $states] == 0} {
        return -code error "$cellname: the shipped cell has no leakage_power state to write"
    }
    set mean [expr {[::tcl::mathop::+ {*}$states] / double([llength $states])}]
    return [lmap item $items {
        expr {$item eq {attr cell_leakage_power CELL_LEAKAGE} ? [list attr cell_leakage_power [number $mean]] : $item}
    }]
}

# ALWAYS-ON WELL
# The devices of an always-on cell sit in VPB and run from its backup_power pin, so the
# bias pin that the shipped file gives the row rail is moved to the backup_power pin.
proc ::driftaudit::writer::always_on_bias {shipped} {
    if {[::driftaudit::liberty::attr $shipped always_on false] ne "true"} {
        return $shipped
    }
    set moved {}
    foreach group [::driftaudit::liberty::groups $shipped pg_pin] {
        if {[::driftaudit::liberty::attr $group pg_type] eq "primary_power"} {
            lappend moved {*}[::driftaudit::liberty::attr $group related_bias_pin ""]
        }
    }
    set items {}
    foreach item [dict get $shipped items] {
        lassign $item kind value
        if {$kind eq "group" && [dict get $value type] eq "pg_pin"} {
            switch -- [::driftaudit::liberty::attr $value pg_type] {
                primary_power { set value [drop_attr $value related_bias_pin] }
                backup_power {
                    if {[llength $moved]} {
                        set value [set_attr $value related_bias_pin [::driftaudit::liberty::quote [join $moved]]]
                    }
                }
            }
            set item [list group $value]
        }
        lappend items $item
    }
    dict set shipped items $items
    return $shipped
}

# Mean leakage of the input states that a when holds
proc ::driftaudit::writer::leakage {measured inputs when cellname} {
    set powers {}
    foreach state [::driftaudit::cells::assignments $inputs] {
        if {![::driftaudit::cells::evaluate $when $state]} continue
        set key [lsort -stride 2 -index 0 $state]
        if {![dict exists $measured leakage $key]} {
            return -code error "$cellname: no leakage measured in state $state"
        }
        lappend powers [dict get $measured leakage $key]
    }
    if {[llength $powers] == 0} {
        return -code error "$cellname: leakage state '$when' holds no input state"
    }
    return [expr {[::tcl::mathop::+ {*}$powers] / double([llength $powers])}]
}

# ISOLATION
# The data pins are derived at every corner rather than copied, because the shipped
# ss_n40C_1v76 file leaves isolation_cell_data_pin off the data pins of every isolation cell.
proc ::driftaudit::writer::isolation_pins {shipped} {
    set data [isolation_data_pins $shipped]
    set items {}
    foreach item [dict get $shipped items] {
        lassign $item kind value
        if {$kind eq "group" && [dict get $value type] eq "pin"} {
            if {[lindex [dict get $value args] 0] in $data} {
                set value [sorted_attr $value isolation_cell_data_pin [::driftaudit::liberty::quote true]]
            } else {
                set value [drop_attr $value isolation_cell_data_pin]
            }
            set item [list group $value]
        }
        lappend items $item
    }
    dict set shipped items $items
    return $shipped
}

# Inputs other than the enable that the output's function reads, none for a cell without
# is_isolation_cell
proc ::driftaudit::writer::isolation_data_pins {shipped} {
    set cellname [lindex [dict get $shipped args] 0]
    if {![flag $shipped is_isolation_cell $cellname]} {
        return {}
    }
    set inputs {}
    set enables {}
    set functions {}
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        set name [lindex [dict get $pin args] 0]
        switch -- [::driftaudit::liberty::attr $pin direction ""] {
            input {
                lappend inputs $name
                if {[flag $pin isolation_cell_enable_pin "$cellname pin $name"]} {
                    lappend enables $name
                }
            }
            output {
                set function [::driftaudit::liberty::attr $pin function ""]
                if {$function ne ""} {
                    lappend functions $name $function
                }
            }
        }
    }
    if {[llength $enables] != 1} {
        set names [expr {[llength $enables] ? " ([join $enables {, }])" : ""}]
        return -code error "$cellname is an isolation cell with [llength $enables] input pins$names carrying isolation_cell_enable_pin, where it must have one"
    }
    set enable [lindex $enables 0]
    if {[dict size $functions] != 1} {
        return -code error "$cellname is an isolation cell with [dict size $functions] output pins that have a function, where it must have one"
    }
    lassign $functions output function

    if {[catch {::driftaudit::cells::function_pins $function} reads]} {
        return -code error "$cellname $output: $reads"
    }
    foreach pin $reads {
        if {$pin ni $inputs} {
            return -code error "$cellname $output: function '$function' reads $pin, which is no input pin"
        }
    }
    if {$enable ni $reads} {
        return -code error "$cellname $output: function '$function' does not read the enable pin $enable"
    }
    set data [lmap pin $inputs {expr {$pin in $reads && $pin ne $enable ? $pin : [continue]}}]
    if {[llength $data] == 0} {
        return -code error "$cellname $output: function '$function' reads no pin besides the enable pin $enable"
    }
    return $data
}

proc ::driftaudit::writer::flag {group name where} {
    set value [::driftaudit::liberty::attr $group $name false]
    switch -- $value {
        true { return 1 }
        false { return 0 }
    }
    return -code error "$where: $name is '$value', not true or false"
}

# An attribute the group lacks goes before the first entry whose name sorts after its own,
# which is where the kit places it.
proc ::driftaudit::writer::sorted_attr {group name raw} {
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            return [set_attr $group $name $raw]
        }
    }
    set items {}
    set placed 0
    foreach item [dict get $group items] {
        lassign $item kind key
        if {$kind eq "group"} {
            set key [dict get $key type]
        }
        if {!$placed && $kind ne "comment" && [string compare $key $name] > 0} {
            lappend items [list attr $name $raw]
            set placed 1
        }
        lappend items $item
    }
    if {!$placed} {
        lappend items [list attr $name $raw]
    }
    dict set group items $items
    return $group
}

# PINS
proc ::driftaudit::writer::pin {group measured maxcaps cellname shapes {booking {}}} {
    set name [lindex [dict get $group args] 0]
    set direction [::driftaudit::liberty::attr $group direction]
    if {$direction eq "input" && ![dict exists $measured pins $name]} {
        return -code error "$cellname: no pin figures measured for input $name"
    }
    set items {}
    foreach item [dict get $group items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        if {$kind eq "attr" && $key in {capacitance rise_capacitance fall_capacitance}} {
            if {$direction ne "input"} continue
            lappend items [list attr $key [number [capacitance [dict get $measured pins $name capacitance] $key]]]
            continue
        }
        if {$kind eq "attr" && $key eq "max_capacitance" && [dict exists $maxcaps $name]} {
            lappend items [list attr max_capacitance [number [dict get $maxcaps $name value]]]
            continue
        }
        if {$kind ne "group"} {
            lappend items $item
            continue
        }
        switch -- [dict get $value type] {
            timing {
                lassign [timing $value $measured $name $cellname $shapes] value shapes
            }
            internal_power {
                if {$direction eq "input"} {
                    lassign [input_power $value [dict get $measured pins $name] $cellname $name $shapes] value shapes
                    if {$value eq ""} continue
                    if {[dict size $booking] > 0} {
                        return -code error "$cellname $name: input-pin power is not measured per rail, so a cell written per rail cannot carry it"
                    }
                } elseif {[dict size $booking] > 0} {
                    foreach rail [lsort -unique [dict values $booking]] {
                        lassign [output_power $value $measured $name $cellname $shapes $rail $booking] written shapes
                        lappend items [list group [with_rail $written $rail related_pin]]
                    }
                    continue
                } else {
                    lassign [output_power $value $measured $name $cellname $shapes] value shapes
                }
            }
        }
        lappend items [list group $value]
    }
    dict set group items $items
    return [list $group $shapes]
}

proc ::driftaudit::writer::capacitance {figures key} {
    set rise [dict get $figures rise]
    set fall [dict get $figures fall]
    set written [dict create capacitance [expr {($rise + $fall) / 2.0}] \
        rise_capacitance $rise fall_capacitance $fall]
    return [dict get $written $key]
}

# Input-pin power holds only the states in which the pin's edge cannot move the output,
# so that no tool adds it to the energy of an arc on the same edge. A pin whose every
# edge moves the output has no such group.
proc ::driftaudit::writer::input_power {group figures cellname pin shapes} {
    if {[dict size [dict get $figures power]] == 0} {
        return [list "" $shapes]
    }
    set items [list [list attr when [::driftaudit::liberty::quote [dict get $figures when]]]]
    foreach item [dict get $group items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        if {$kind eq "attr" && $key eq "when"} continue
        if {$kind ne "group"} {
            lappend items $item
            continue
        }
        set type [dict get $value type]
        if {$type ni {rise_power fall_power}} {
            return -code error "$cellname $pin: internal_power holds $type, which driftaudit does not measure"
        }
        set edge [string range $type 0 3]
        set measured [dict get $figures power $edge]
        set shipped [::driftaudit::liberty::table $value]
        set values {}
        foreach slew [dict get $shipped index_1] {
            set at [lsearch -real -exact [dict get $measured index_1] $slew]
            if {$at < 0} {
                return -code error "$cellname $pin: no $type measured at slew $slew"
            }
            lappend values [lindex [dict get $measured values] 0 $at]
        }
        set table [dict create index_1 [dict get $shipped index_1] index_2 {} values [list $values]]
        lassign [table_group $type [lindex [dict get $value args] 0] $table $shapes] written shapes
        lappend items [list group $written]
    }
    return [list [dict create type internal_power args [dict get $group args] line 0 items $items] $shapes]
}

# Arc energy on the shipped power index and the points refinement added, of the whole cell
# or of rail RAIL alone
proc ::driftaudit::writer::output_power {group measured output cellname shapes {rail ""} {booking {}}} {
    set related [::driftaudit::liberty::attr $group related_pin]
    set when [::driftaudit::liberty::attr $group when ""]
    set items {}
    foreach item [dict get $group items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        if {$kind ne "group"} {
            lappend items $item
            continue
        }
        set type [dict get $value type]
        if {$type ni {rise_power fall_power}} {
            return -code error "$cellname $output: internal_power holds $type, which driftaudit does not measure"
        }
        set edge [string range $type 0 3]
        set arc [arc [dict get $measured arcs] $cellname $output $related $when $edge]
        set energy [dict get $arc tables energy]
        if {$rail ne ""} {
            set energy [::driftaudit::rails::book_table $booking [dict get $arc port_energy] $rail $cellname]
        }
        set shipped [::driftaudit::liberty::table $value]
        set index_1 [merged [dict get $shipped index_1] [dict get $arc added] index_1]
        set index_2 [merged [dict get $shipped index_2] [dict get $arc added] index_2]
        set rows {}
        foreach slew $index_1 {
            set row {}
            set i [nearest [dict get $energy index_1] $slew "$cellname $output $type slew"]
            foreach load $index_2 {
                set j [nearest [dict get $energy index_2] $load "$cellname $output $type load"]
                lappend row [lindex [dict get $energy values] $i $j]
            }
            lappend rows $row
        }
        set table [dict create index_1 $index_1 index_2 $index_2 values $rows]
        lassign [table_group $type [lindex [dict get $value args] 0] $table $shapes] written shapes
        lappend items [list group $written]
    }
    dict set group items $items
    return [list $group $shapes]
}

proc ::driftaudit::writer::merged {shipped added axis} {
    set values $shipped
    foreach item $added {
        lassign $item which value
        if {$which eq $axis} {
            lappend values $value
        }
    }
    return [lsort -real -unique $values]
}

proc ::driftaudit::writer::nearest {axis value what} {
    variable index_share
    set index 0
    foreach point $axis {
        if {abs($point - $value) <= $index_share * max(abs($point), abs($value))} {
            return $index
        }
        incr index
    }
    return -code error "$what $value is no measured grid point"
}

# TIMING
# Measured arc of a timing or power group
proc ::driftaudit::writer::arc {arcs cellname output related when edge} {
    foreach arc $arcs {
        foreach key {output pin when edge} {
            if {![dict exists $arc $key]} {
                return -code error "a measured arc of $cellname has no $key, so it was measured before arcs carried their when; characterise again"
            }
        }
    }
    set found [lmap arc $arcs {
        expr {[dict get $arc output] eq $output && [dict get $arc pin] eq $related
            && [dict get $arc when] eq $when && [dict get $arc edge] eq $edge ? $arc : [continue]}
    }]
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    set count [expr {[llength $found] == 0 ? "no measured arc" : "[llength $found] measured arcs"}]
    return -code error "$cellname has $count from $related to $output with when '$when' on the $edge edge"
}

proc ::driftaudit::writer::timing {group measured output cellname shapes} {
    set related [::driftaudit::liberty::attr $group related_pin]
    set when [::driftaudit::liberty::attr $group when ""]
    set arcs [dict get $measured arcs]
    set items {}
    foreach item [dict get $group items] {
        lassign $item kind key value
        if {$kind eq "group"} { set value $key }
        if {$kind ne "group"} {
            lappend items $item
            continue
        }
        set type [dict get $value type]
        set template [lindex [dict get $value args] 0]
        switch -- $type {
            cell_rise - cell_fall {
                set edge [string range $type 5 end]
                set arc [arc $arcs $cellname $output $related $when $edge]
                lassign [table_group $type $template [dict get $arc tables delay] $shapes] written shapes
                lappend items [list group $written]
            }
            rise_transition - fall_transition {
                set edge [lindex [split $type _] 0]
                set arc [arc $arcs $cellname $output $related $when $edge]
                lassign [table_group $type $template [dict get $arc tables slew] $shapes] written shapes
                lappend items [list group $written]
            }
            default {
                return -code error "$cellname $output: timing group holds $type, which driftaudit does not measure"
            }
        }
    }
    dict set group items $items
    return [list $group $shapes]
}

# MAX CAPACITANCE
proc ::driftaudit::writer::max_capacitances {shipped measured header} {
    set result [dict create]
    set inputs [dict create]
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        set name [lindex [dict get $pin args] 0]
        dict set inputs $name [::driftaudit::liberty::attr $pin max_transition ""]
    }
    set default [::driftaudit::liberty::attr $header default_max_transition ""]
    foreach pin [::driftaudit::liberty::groups $shipped pin] {
        if {[::driftaudit::liberty::attr $pin direction] ne "output"} continue
        set name [lindex [dict get $pin args] 0]
        set cap [::driftaudit::liberty::attr $pin max_capacitance ""]
        if {$cap eq ""} continue
        set limit [::driftaudit::liberty::attr $pin max_transition $default]
        if {$limit eq ""} {
            return -code error "output $name has max_capacitance but no max_transition, and the header no default_max_transition"
        }

        # Least load over the arcs, each held to its related pin's max_transition
        set best ""
        foreach arc [dict get $measured arcs] {
            if {[dict get $arc output] ne $name} continue
            set related [dict get $arc pin]
            set related_limit [dict get $inputs $related]
            if {$related_limit eq ""} {
                set related_limit $default
            }
            if {$related_limit eq ""} {
                return -code error "input $related has no max_transition"
            }
            set found [::driftaudit::table::max_capacitance [list [dict get $arc tables slew]] $limit $related_limit $cap]
            if {$best eq "" || [dict get $found value] < [dict get $best value]} {
                set best $found
            }
        }
        if {$best ne ""} {
            dict set result $name $best
        }
    }
    return $result
}

# FIRST COMMENT
proc ::driftaudit::writer::comment {command corner cells top} {
    set models [kit_relative [::driftaudit::models::libfile]]
    set netlists [kit_relative [::driftaudit::netlist::kitfile]]
    set joins {}
    foreach cell $cells {
        set record [::driftaudit::cells::get $cell]
        if {[dict exists $record join]} {
            lassign [dict get $record join] net port
            lappend joins "$cell simulated on a copy whose $net is joined to $port"
        }
    }
    set lines [list "Written by driftaudit from its own ngspice runs: $command"]
    lappend lines "Device models from $models, section [dict get $corner process]."
    if {[llength $joins] == 0} {
        lappend lines "Netlists from $netlists."
    } else {
        lappend lines "Netlists from $netlists, with [join $joins {, }]."
    }
    if {[dict get $corner temp] > $top} {
        lappend lines "At [dict get $corner temp] C this corner lies above the models' $top C, so every figure in this file is a model extrapolation."
    }
    return "/* [join $lines "\n   "] */"
}

proc ::driftaudit::writer::kit_relative {path} {
    set root [file split [file normalize [::driftaudit::corners::pdk_root]]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] ne $root} {
        return -code error "$path does not lie under the PDK root [::driftaudit::corners::pdk_root]"
    }
    return [file join {*}[lrange $parts [llength $root] end]]
}

# LIBRARY
proc ::driftaudit::writer::library {path shipped_header corner cells measured command top} {
    set header [header $shipped_header $corner]
    set shapes [dict create templates [template_lengths $header] made {}]
    set cellitems {}
    foreach group $cells {
        set name [lindex [dict get $group args] 0]
        lassign [cell $group [dict get $measured $name] $header $shapes $corner] written shapes
        lappend cellitems [list group $written]
    }
    dict set header items [concat [shaped_templates $header [dict get $shapes made]] $cellitems]
    return [::driftaudit::report::write_text -nonewline $path [list \
        [comment $command $corner [lmap group $cells {lindex [dict get $group args] 0}] $top] \
        [::driftaudit::liberty::format $header]]]
}

# Index lengths of each template of the header
proc ::driftaudit::writer::template_lengths {header} {
    set templates [dict create]
    foreach item [dict get $header items] {
        if {[lindex $item 0] ne "group"} continue
        set group [lindex $item 1]
        if {[dict get $group type] ni {lu_table_template power_lut_template}} continue
        set name [lindex [dict get $group args] 0]
        set lengths {}
        foreach axis {index_1 index_2} {
            set values [lindex [::driftaudit::liberty::complexes $group $axis] 0 0]
            lappend lengths [expr {$values eq "" ? 0 : [llength [split $values ,]]}]
        }
        dict set templates $name $lengths
    }
    return $templates
}

# Header items with the template of each shape the cells took after the one it comes from
proc ::driftaudit::writer::shaped_templates {header made} {
    set items {}
    foreach item [dict get $header items] {
        lappend items $item
        if {[lindex $item 0] ne "group"} continue
        set group [lindex $item 1]
        if {[dict get $group type] ni {lu_table_template power_lut_template}} continue
        set name [lindex [dict get $group args] 0]
        dict for {shaped record} $made {
            lassign $record original count_1 count_2
            if {$original ne $name} continue
            set copy [dict create type [dict get $group type] args [list $shaped] line 0 items {}]
            set copied {}
            foreach entry [dict get $group items] {
                lassign $entry kind key
                if {$kind eq "complex" && $key eq "index_1"} {
                    lappend copied [list complex index_1 [list [counting $count_1]]]
                } elseif {$kind eq "complex" && $key eq "index_2"} {
                    lappend copied [list complex index_2 [list [counting $count_2]]]
                } else {
                    lappend copied $entry
                }
            }
            dict set copy items $copied
            lappend items [list group $copy]
        }
    }
    return $items
}

# Template index as the kit writes it (1, 2, ... COUNT)
proc ::driftaudit::writer::counting {count} {
    set values {}
    for {set value 1} {$value <= $count} {incr value} {
        lappend values $value
    }
    return [join $values {, }]
}

# WRITE
# Every measured cell goes to build/lib-all, and build/lib leaves out what signoff/left_out
# lists. A cell with a failed job or without a record goes to neither, and the call then
# returns 1.
proc ::driftaudit::writer::write_libraries {options measured command} {
    variable ::driftaudit::report::model_top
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

        set allpath [file join $build lib-all $corner [::driftaudit::report::libname $corner]]
        set path [file join $build lib $corner [::driftaudit::report::libname $corner]]
        file delete -force [file dirname $path] [file dirname $allpath]
        if {[llength $all] > 0} {
            library $allpath $header $record $all $done $command $model_top
            write_record [file join [file dirname $allpath] run.tcl] $command
        }
        if {[llength $written] > 0} {
            library $path $header $record $written $done $command $model_top
        }
    }
    return $any_failed
}

# RUN RECORD
# Each library in build/lib-all gets a run.tcl beside it naming the commit, date and command
# that wrote it. They stay out of the library text, because sign-off's rebuilt check compares
# the committed samples with a fresh build byte for byte.
namespace eval ::driftaudit::writer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable record_keys {commit date command}
}

# Commit of the checkout holding FOLDER, with "with local changes" when a tracked file differs
proc ::driftaudit::writer::checkout {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD} commit]} {
        if {[string match "*not a git repository*" $commit]} {
            return "no git checkout"
        }
        return -code error "the commit of $folder cannot be told: $commit"
    }
    if {[catch {exec git -C $folder status --porcelain --untracked-files=no} changes]} {
        return -code error "the local changes of $folder cannot be told: $changes"
    }
    if {$changes ne ""} {
        append commit " with local changes"
    }
    return $commit
}

proc ::driftaudit::writer::write_record {path command} {
    variable root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return [::driftaudit::report::write_text $path [list \
        [list commit [checkout $root]] [list date $date] [list command $command]]]
}

proc ::driftaudit::writer::read_record {path} {
    variable record_keys
    if {![file readable $path]} {
        return -code error "no run record $path, so the commit that wrote the library beside it cannot be told; run bin/driftaudit write or characterise again"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text} size] || $size != [llength $record_keys]
            || [lsort [dict keys $text]] ne [lsort $record_keys]} {
        return -code error "$path does not read as a run record of exactly [join $record_keys {, }]"
    }
    set commit [dict get $text commit]
    if {![regexp {^([0-9a-f]{7,40}( with local changes)?|no git checkout)$} $commit]} {
        return -code error "$path: '$commit' is not a commit"
    }
    set date [dict get $text date]
    # clock scan takes 2026-13-45 as a later date, so the date must come back unchanged
    if {[catch {clock format [clock scan $date -format %Y-%m-%d -gmt 1] -format %Y-%m-%d -gmt 1} again]
            || $again ne $date} {
        return -code error "$path: '$date' is not a date"
    }
    if {[string trim [dict get $text command]] eq ""} {
        return -code error "$path names no command"
    }
    return $text
}

# The run records of build/lib-all, one line when every corner was written by one run
proc ::driftaudit::writer::build_lines {records} {
    set runs [dict create]
    set commits {}
    dict for {corner record} $records {
        set command [one_line [dict get $record command]]
        dict lappend runs [list $command [dict get $record commit] [dict get $record date]] $corner
        lappend commits [dict get $record commit]
    }
    set commits [lsort -unique $commits]
    if {[dict size $runs] == 1} {
        lassign [lindex [dict keys $runs] 0] command commit date
        return [list "Build: build/lib-all, written by `$command` [at_commit $commit] on $date (the run record of every corner)."]
    }
    if {[llength $commits] > 1} {
        set lines [list "Build: the run records of build/lib-all name [llength $commits] commits ([join $commits {, }]), so its corners were not written by one checkout:" ""]
    } else {
        set lines [list "Build: the run records of build/lib-all name [dict size $runs] runs [at_commit [lindex $commits 0]]:" ""]
    }
    dict for {run corners} $runs {
        lassign $run command commit date
        lappend lines "- [join $corners {, }]: `$command` [at_commit $commit] on $date"
    }
    return $lines
}

# The writer's command holds the CI sample's corner list with its line breaks.
proc ::driftaudit::writer::one_line {text} {
    return [string trim [regsub -all {\s+} $text " "]]
}

proc ::driftaudit::writer::at_commit {commit} {
    if {$commit eq "no git checkout"} {
        return "outside a git checkout"
    }
    return "at commit $commit"
}
