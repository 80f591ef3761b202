namespace eval ::driftaudit::pgaudit {
    namespace export cell library summary missing run

    variable pgTypes {
        primary_power primary_ground backup_power backup_ground internal_power internal_ground
        nwell pwell deepnwell deeppwell
    }
    variable shifterTypes {LH HL HL_LH}
    variable tolerance 1e-6 ;# volts
}

# LIBERTY ACCESS

proc ::driftaudit::pgaudit::Boolean {group name where} {
    set value [::driftaudit::liberty::attr $group $name false]
    switch -- $value {
        true { return 1 }
        false { return 0 }
    }
    return -code error "$where: $name is '$value', not true or false"
}

proc ::driftaudit::pgaudit::voltage_map {header} {
    set map {}
    foreach entry [::driftaudit::liberty::complexes $header voltage_map] {
        lassign $entry name value
        if {[llength $entry] != 2 || ![string is double -strict $value]} {
            return -code error "voltage_map ([join $entry {, }]) is not a name and a voltage"
        }
        if {[dict exists $map $name]} {
            return -code error "voltage_map names $name twice"
        }
        dict set map $name [expr {double($value)}]
    }
    if {![dict size $map]} {
        return -code error "the library has no voltage_map"
    }
    return $map
}

# Printed to the microvolt, which is the tolerance
proc ::driftaudit::pgaudit::Volts {value} {
    set text [string trimright [string trimright [format %.6f $value] 0] .]
    if {$text in {"" -0}} {
        set text 0
    }
    return "$text V"
}

# NETS

# Channel and body roles of every net: pfet_sd, nfet_sd, pfet_body, nfet_body
proc ::driftaudit::pgaudit::Roles {subckt} {
    set roles {}
    foreach device [dict get $subckt devices] {
        set kind [::driftaudit::netlist::kind $device]
        foreach terminal {d s} {
            dict lappend roles [dict get $device $terminal] ${kind}_sd
        }
        dict lappend roles [dict get $device b] ${kind}_body
    }
    return $roles
}

# Supply ports reached from the channels of the KIND devices that INPUT gates, walking over
# KIND channels only and stopping at every port.
proc ::driftaudit::pgaudit::stage_supplies {subckt input kind supplies} {
    set ports [dict get $subckt ports]
    set queue {}
    foreach device [dict get $subckt devices] {
        set other [::driftaudit::netlist::kind $device]
        if {$other ne $kind} continue
        set drain [dict get $device d]
        set source [dict get $device s]
        lappend neighbours($drain) $source
        lappend neighbours($source) $drain
        if {[dict get $device g] eq $input} {
            lappend queue $drain $source
        }
    }
    if {![llength $queue]} {
        return -code error "[dict get $subckt name]: input $input gates no $kind"
    }

    set result {}
    foreach net $queue {
        set seen($net) 1
    }
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {$net in $ports} {
            if {$net in $supplies} {
                lappend result $net
            }
            continue
        }
        foreach next $neighbours($net) {
            if {![info exists seen($next)]} {
                set seen($next) 1
                lappend queue $next
            }
        }
    }
    return [lsort -unique $result]
}

# Supply ports whose devices have their channel on another supply and their bulk on
# BIAS, by BIAS. A device tied to its own supply (bulk on its source) adds nothing.
proc ::driftaudit::pgaudit::bias_owners {subckt supplies} {
    set owners {}
    foreach device [dict get $subckt devices] {
        set bulk [dict get $device b]
        if {$bulk ni $supplies} {
            return -code error "[dict get $subckt path]:[dict get $subckt line]: device\
                [dict get $device name] of [dict get $subckt name] has its bulk on $bulk, which is no supply port"
        }
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net in $supplies && $net ne $bulk} {
                dict lappend owners $bulk $net
            }
        }
    }
    set result {}
    foreach bias [lsort [dict keys $owners]] {
        dict set result $bias [lsort -unique [dict get $owners $bias]]
    }
    return $result
}

proc ::driftaudit::pgaudit::Only {list what} {
    if {[llength $list] != 1} {
        set names [expr {[llength $list] ? [join $list {, }] : "none"}]
        return -code error "$what: [llength $list] ports ($names) where one is needed"
    }
    return [lindex $list 0]
}

# FUNCTION

# An enable is an input with a level that holds the output constant whatever the other
# inputs do, while at its other level another input still moves the output. A cell is an
# isolation cell exactly when its function has an enable. A single-input function has
# none, so the shifters and the always-on buffers are not isolation cells, which matches
# the kit. An AND or OR of two pins is symmetric and leaves both as candidates. The kit
# names the data input A, so the enable is then the one candidate not named A.
proc ::driftaudit::pgaudit::enable_pin {function} {
    set pins [::driftaudit::cells::function_pins $function]
    set candidates {}
    foreach pin $pins {
        set others [lsearch -all -inline -exact -not $pins $pin]
        if {![llength $others]} continue
        foreach level {0 1} {
            set held {}
            set free {}
            foreach state [::driftaudit::cells::assignments $others] {
                lappend held [::driftaudit::cells::evaluate $function [dict merge $state [list $pin $level]]]
                lappend free [::driftaudit::cells::evaluate $function [dict merge $state [list $pin [expr {!$level}]]]]
            }
            if {[llength [lsort -unique $held]] == 1 && [llength [lsort -unique $free]] == 2} {
                lappend candidates $pin
                break
            }
        }
    }
    if {[llength $candidates] < 2} {
        return [lindex $candidates 0]
    }
    set named [lsearch -all -inline -regexp -not $candidates {^A[0-9]*$}]
    if {[llength $named] != 1} {
        return -code error "function '$function': cannot tell the enable among [join $candidates {, }]"
    }
    return [lindex $named 0]
}

# ONE CELL

proc ::driftaudit::pgaudit::cell {libcell subckt record corner voltages} {
    set facts [Facts $libcell $subckt $record $corner]
    set rows [PgPinRows $facts $subckt]
    lappend rows {*}[VoltageNameRows $facts $voltages $corner]
    lappend rows {*}[RelatedPinRows $facts]
    lappend rows {*}[BiasPinRows $facts $subckt]
    lappend rows {*}[MainRailRows $facts]
    lappend rows {*}[ShifterRows $facts $libcell]
    lappend rows {*}[IsolationRows $facts $libcell]
    lappend rows {*}[AlwaysOnRows $facts $libcell]
    lappend rows {*}[PowerRailRows $facts $libcell]
    return $rows
}

# Facts every check reads
proc ::driftaudit::pgaudit::Facts {libcell subckt record corner} {
    if {[dict get $libcell type] ne "cell"} {
        return -code error "[dict get $libcell type] group given where a cell is needed"
    }
    set name [lindex [dict get $libcell args] 0]
    set facts [dict create name $name]
    dict set facts pg [PgPins $libcell $name]
    set pins [SignalPins $libcell $subckt $name]
    set output [dict get $record output]
    dict set facts pins $pins
    dict set facts output $output
    dict set facts inputs [lsearch -all -inline -exact -not [dict keys $pins] $output]
    dict set facts function [OutputFunction $name $pins $output]

    # supplies
    dict set facts roles [Roles $subckt]
    set feeds [dict get $record supplies]
    dict set facts feeds $feeds
    dict set facts supplies [FedSupplies $name $subckt $feeds]
    dict set facts level [Levels $name $feeds $corner]
    set facts [dict merge $facts [SupplyKinds $facts]] ;# powers, grounds, unused

    # stages and pg_type
    dict set facts related [RelatedSupplies $facts $subckt]
    dict set facts outPower [lindex [dict get $facts related $output] 0]
    set facts [dict merge $facts [AlwaysOnShape $facts]] ;# eligible, alwaysOn
    dict set facts implied [ImpliedTypes $facts]
    return $facts
}

# PINS

proc ::driftaudit::pgaudit::PgPins {libcell name} {
    variable pgTypes
    set pgPins [::driftaudit::liberty::groups $libcell pg_pin]
    if {![llength $pgPins]} {
        return -code error "$name has no pg_pin group"
    }
    set pg {}
    foreach group $pgPins {
        set port [dict get $group args]
        if {[llength $port] != 1 || $port eq ""} {
            return -code error "$name: pg_pin at line [dict get $group line] has no single name"
        }
        if {[dict exists $pg $port]} {
            return -code error "$name: pg_pin $port appears twice"
        }
        set type [::driftaudit::liberty::attr $group pg_type ""]
        if {$type eq ""} {
            return -code error "$name: pg_pin $port has no pg_type"
        }
        if {$type ni $pgTypes} {
            return -code error "$name: pg_pin $port has pg_type '$type', which Liberty does not define"
        }
        dict set pg $port $group
    }
    return $pg
}

proc ::driftaudit::pgaudit::SignalPins {libcell subckt name} {
    set pins {}
    foreach group [::driftaudit::liberty::groups $libcell pin] {
        set pin [dict get $group args]
        set direction [::driftaudit::liberty::attr $group direction ""]
        if {[llength $pin] != 1 || $pin eq ""} {
            return -code error "$name: pin at line [dict get $group line] has no single name"
        }
        if {$direction ni {input output}} {
            return -code error "$name: pin $pin has direction '$direction', not input or output"
        }
        if {$pin ni [dict get $subckt ports]} {
            return -code error "$name: pin $pin is no port of [dict get $subckt name]"
        }
        dict set pins $pin $group
    }
    return $pins
}

proc ::driftaudit::pgaudit::OutputFunction {name pins output} {
    if {![dict exists $pins $output]
            || [::driftaudit::liberty::attr [dict get $pins $output] direction] ne "output"} {
        return -code error "$name: no output pin $output"
    }
    set function [::driftaudit::liberty::attr [dict get $pins $output] function ""]
    if {$function eq ""} {
        return -code error "$name: output $output has no function"
    }
    foreach pin [::driftaudit::cells::function_pins $function] {
        if {![dict exists $pins $pin] || $pin eq $output} {
            return -code error "$name: function $function reads $pin, which is no input pin"
        }
    }
    return $function
}

# SUPPLIES

# Supplies the cell table feeds
proc ::driftaudit::pgaudit::FedSupplies {name subckt feeds} {
    set supplies [dict keys $feeds]
    foreach port $supplies {
        if {$port ni [dict get $subckt ports]} {
            return -code error "$name: the cell table feeds $port, which is no port of [dict get $subckt name]"
        }
    }
    foreach port [::driftaudit::netlist::supplies $subckt] {
        if {$port ni $supplies} {
            return -code error "$name: supply port $port of [dict get $subckt name] is not fed by the cell table"
        }
    }
    return $supplies
}

proc ::driftaudit::pgaudit::Levels {name feeds corner} {
    set level {}
    foreach {port feed} $feeds {
        switch -- $feed {
            0 { dict set level $port 0.0 }
            vdd - vlow { dict set level $port [expr {double([dict get $corner $feed])}] }
            default { return -code error "$name: supply $port fed from unknown rail '$feed'" }
        }
    }
    return $level
}

proc ::driftaudit::pgaudit::SupplyKinds {facts} {
    set name [dict get $facts name]
    set roles [dict get $facts roles]
    set feeds [dict get $facts feeds]
    set powers {}
    set grounds {}
    set unused {}
    foreach port [dict get $facts supplies] {
        set list [expr {[dict exists $roles $port] ? [dict get $roles $port] : {}}]
        if {"pfet_sd" in $list && "nfet_sd" in $list} {
            return -code error "$name: supply $port is on both pfet and nfet channels"
        }
        if {"pfet_sd" in $list} {
            lappend powers $port
        } elseif {"nfet_sd" in $list} {
            lappend grounds $port
        } elseif {![llength $list] && [dict get $feeds $port] ne "0"} {
            lappend unused $port
        }
    }
    return [dict create powers $powers grounds $grounds unused $unused]
}

# Output and input stage supplies
proc ::driftaudit::pgaudit::RelatedSupplies {facts subckt} {
    set name [dict get $facts name]
    set output [dict get $facts output]
    set powers [dict get $facts powers]
    set grounds [dict get $facts grounds]
    set reached [::driftaudit::netlist::driven_by $subckt $output [dict get $facts supplies]]
    set outGround [Only [lmap port $reached {if {$port ni $grounds} continue; set port}] \
        "$name: ground ports reached from $output"]
    set outPower [Only [lmap port $reached {if {$port ni $powers} continue; set port}] \
        "$name: power ports reached from $output"]
    set related [dict create $output [list $outPower $outGround]]
    foreach pin [dict get $facts inputs] {
        if {[::driftaudit::liberty::attr [dict get $facts pins $pin] direction] ne "input"} {
            return -code error "$name: pin $pin is a second output"
        }
        dict set related $pin [list \
            [Only [stage_supplies $subckt $pin pfet $powers] "$name: input stage supply of $pin"] \
            [Only [stage_supplies $subckt $pin nfet $grounds] "$name: input stage ground of $pin"]]
    }
    return $related
}

# The output is driven from one port alone, every pfet channel is on it, and one powered
# port reaches no device. The Liberty then decides between always-on (that port is
# backup_power) and a plain cell.
proc ::driftaudit::pgaudit::AlwaysOnShape {facts} {
    set pg [dict get $facts pg]
    set outPower [dict get $facts outPower]
    set eligible [expr {[dict get $facts powers] eq [list $outPower] && [llength [dict get $facts unused]] == 1}]
    set alwaysOn 0
    if {$eligible && [dict exists $pg $outPower]} {
        set alwaysOn [expr {[::driftaudit::liberty::attr [dict get $pg $outPower] pg_type] eq "backup_power"}]
    }
    return [dict create eligible $eligible alwaysOn $alwaysOn]
}

proc ::driftaudit::pgaudit::ImpliedTypes {facts} {
    set name [dict get $facts name]
    set roles [dict get $facts roles]
    set eligible [dict get $facts eligible]
    set outPower [dict get $facts outPower]
    set implied {}
    foreach port [dict get $facts supplies] {
        set list [expr {[dict exists $roles $port] ? [dict get $roles $port] : {}}]
        if {$port in [dict get $facts powers]} {
            dict set implied $port [expr {$eligible && $port eq $outPower ? {backup_power primary_power} : {primary_power}}]
        } elseif {$port in [dict get $facts grounds]} {
            dict set implied $port primary_ground
        } elseif {"pfet_body" in $list && "nfet_body" in $list} {
            return -code error "$name: supply $port is the body of both pfets and nfets"
        } elseif {"pfet_body" in $list} {
            dict set implied $port nwell
        } elseif {"nfet_body" in $list} {
            dict set implied $port pwell
        } elseif {[dict get $facts alwaysOn] && $port in [dict get $facts unused]} {
            dict set implied $port primary_power
        } else {
            dict set implied $port {}
        }
    }
    return $implied
}

# PG_PIN AND VOLTAGE_NAME

proc ::driftaudit::pgaudit::PgPinRows {facts subckt} {
    set name [dict get $facts name]
    set pg [dict get $facts pg]
    set supplies [dict get $facts supplies]
    set implied [dict get $facts implied]
    set rows {}
    dict for {port group} $pg {
        set type [::driftaudit::liberty::attr $group pg_type]
        if {$port ni [dict get $subckt ports]} {
            lappend rows [::driftaudit::findings::row $name $port pg_pin \
                "no port $port in [dict get $subckt name]" "no pg_pin" \
                "remove pg_pin $port, or give the subcircuit the port"]
        } elseif {$port ni $supplies} {
            lappend rows [::driftaudit::findings::row $name $port pg_type $type "none, a signal port" \
                "remove pg_pin $port"]
        } elseif {![llength [dict get $implied $port]]} {
            lappend rows [::driftaudit::findings::row $name $port pg_type $type \
                "none, $port reaches no device and the cell is not always-on" \
                "remove pg_pin $port, or mark the device supply backup_power where the cell is always-on"]
        } elseif {$type ni [dict get $implied $port]} {
            lappend rows [::driftaudit::findings::row $name $port pg_type $type [join [dict get $implied $port] " or "] \
                "set pg_type of $port to [lindex [dict get $implied $port] 0]"]
        }
    }
    foreach port $supplies {
        if {![dict exists $pg $port]} {
            set type [expr {[llength [dict get $implied $port]] ? [lindex [dict get $implied $port] 0] : "none"}]
            lappend rows [::driftaudit::findings::row $name $port pg_pin absent "pg_pin with pg_type $type" \
                "add pg_pin $port"]
        }
    }
    return $rows
}

proc ::driftaudit::pgaudit::VoltageNameRows {facts voltages corner} {
    variable tolerance
    set name [dict get $facts name]
    set level [dict get $facts level]
    set rows {}
    dict for {port group} [dict get $facts pg] {
        set entry [::driftaudit::liberty::attr $group voltage_name ""]
        set want [expr {[dict exists $level $port] ? [Volts [dict get $level $port]] : "a voltage_map entry"}]
        if {$entry eq ""} {
            lappend rows [::driftaudit::findings::row $name $port voltage_name absent $want \
                "add voltage_name naming a voltage_map entry at $want"]
        } elseif {![dict exists $voltages $entry]} {
            lappend rows [::driftaudit::findings::row $name $port voltage_name $entry \
                "an entry of voltage_map ([join [dict keys $voltages] {, }])" \
                "name a voltage_map entry at $want"]
        } elseif {[dict exists $level $port]
                && abs([dict get $voltages $entry] - [dict get $level $port]) > $tolerance} {
            set feed [dict get $facts feeds $port]
            set rail [expr {$feed eq "0" ? "ground" : $feed}]
            lappend rows [::driftaudit::findings::row $name $port voltage_name \
                "$entry at [Volts [dict get $voltages $entry]]" \
                "$want, $rail at [dict get $corner name]" \
                "name a voltage_map entry at $want, or correct $entry"]
        }
    }
    return $rows
}

# RELATED PINS

proc ::driftaudit::pgaudit::RelatedPinRows {facts} {
    set name [dict get $facts name]
    set rows {}
    dict for {pin group} [dict get $facts pins] {
        foreach attribute {related_power_pin related_ground_pin} want [dict get $facts related $pin] {
            set found [::driftaudit::liberty::attr $group $attribute ""]
            if {$found eq ""} {
                lappend rows [::driftaudit::findings::row $name $pin $attribute absent $want \
                    "set $attribute of $pin to $want"]
            } elseif {$found ne $want} {
                lappend rows [::driftaudit::findings::row $name $pin $attribute $found $want \
                    "set $attribute of $pin to $want"]
            } elseif {![dict exists $facts pg $found]} {
                lappend rows [::driftaudit::findings::row $name $pin $attribute $found "a pg_pin of the cell" \
                    "add pg_pin $found"]
            }
        }
    }
    return $rows
}

# RELATED BIAS PINS

# pg_pins naming each bias port
proc ::driftaudit::pgaudit::NamedBiases {name pg} {
    set named {}
    dict for {port group} $pg {
        set value [::driftaudit::liberty::attr $group related_bias_pin -]
        if {$value eq "-"} continue
        set list [regexp -all -inline {\S+} $value]
        if {![llength $list]} {
            return -code error "$name: pg_pin $port has an empty related_bias_pin"
        }
        foreach bias $list {
            dict lappend named $bias $port
        }
    }
    return $named
}

proc ::driftaudit::pgaudit::BiasPinRows {facts subckt} {
    set name [dict get $facts name]
    set pg [dict get $facts pg]
    set owners [bias_owners $subckt [dict get $facts supplies]]
    set named [NamedBiases $name $pg]
    set alwaysOnSupply [expr {[dict get $facts alwaysOn] ? [dict get $facts outPower] : ""}]
    set rows {}
    foreach bias [lsort -unique [concat [dict keys $owners] [dict keys $named]]] {
        set want {}
        if {[dict exists $owners $bias]} {
            set want [lmap port [dict get $owners $bias] {if {![dict exists $pg $port]} continue; set port}]
        }
        set have [expr {[dict exists $named $bias] ? [lsort -unique [dict get $named $bias]] : {}}]
        if {$want eq $have} continue
        if {[llength $want]} {
            set owner "named by [join $want {, }], whose devices have their bulk on $bias"
        } elseif {![dict exists $pg $bias]} {
            set owner "named by no pg_pin, $bias is no pg_pin of the cell"
        } else {
            set owner "named by no pg_pin, no device on a supply has its bulk on $bias"
        }
        lappend rows [::driftaudit::findings::row $name $bias related_bias_pin \
            [expr {[llength $have] ? "named by [join $have {, }]" : "named by no pg_pin"}] $owner \
            [BiasFix $bias $have $want $alwaysOnSupply [lindex [dict get $facts unused] 0]]]
    }
    return $rows
}

# Where an always-on supply gains the bias pin, the well itself must move to that supply
# first: tied to the row rail, it would leave the always-on devices unbiased while the row
# rail is off.
proc ::driftaudit::pgaudit::BiasFix {bias have want alwaysOn rowRail} {
    set add [lmap port $want {if {$port in $have} continue; set port}]
    set drop [lmap port $have {if {$port in $want} continue; set port}]
    set steps {}
    if {[llength $add]} {
        lappend steps "give [join $add {, }] related_bias_pin : \"$bias\""
    }
    if {[llength $drop]} {
        lappend steps "remove $bias from the related_bias_pin of [join $drop {, }]"
    }
    set fix [join $steps " and "]
    if {$alwaysOn ne "" && $alwaysOn in $add} {
        set fix "tie $bias to the always-on supply $alwaysOn, not to the row rail $rowRail,\
            so the well of the $alwaysOn devices stays biased while $rowRail is off; in the Liberty, $fix"
    }
    return $fix
}

# STD_CELL_MAIN_RAIL

proc ::driftaudit::pgaudit::MainRailRows {facts} {
    set name [dict get $facts name]

    # In an always-on cell the main rail is the row rail that reaches no device.
    set main [expr {[dict get $facts alwaysOn] ? [lindex [dict get $facts unused] 0] : [dict get $facts outPower]}]
    set marked {}
    dict for {port group} [dict get $facts pg] {
        if {[Boolean $group std_cell_main_rail "$name pg_pin $port"]} {
            lappend marked $port
        }
    }
    set rows {}
    foreach port $marked {
        if {$port ne $main} {
            lappend rows [::driftaudit::findings::row $name $port std_cell_main_rail true absent \
                "remove std_cell_main_rail from $port (the main rail is $main)"]
        }
    }
    if {$main ni $marked} {
        lappend rows [::driftaudit::findings::row $name $main std_cell_main_rail absent true \
            "set std_cell_main_rail : true on $main"]
    }
    return $rows
}

# LEVEL SHIFTER

# Input supplies other than the output's
proc ::driftaudit::pgaudit::Crossings {facts} {
    set outPower [dict get $facts outPower]
    set crossing {}
    foreach pin [dict get $facts inputs] {
        set supply [lindex [dict get $facts related $pin] 0]
        if {$supply ne $outPower && $supply ni $crossing} {
            lappend crossing $supply
        }
    }
    return $crossing
}

proc ::driftaudit::pgaudit::ShifterRows {facts libcell} {
    set name [dict get $facts name]
    set outPower [dict get $facts outPower]
    set crossing [Crossings $facts]
    set shifter [expr {[llength $crossing] > 0}]
    set rows {}
    set flag [Boolean $libcell is_level_shifter $name]
    if {$flag != $shifter} {
        lappend rows [::driftaudit::findings::row $name (cell) is_level_shifter \
            [expr {$flag ? "true" : "false"}] [expr {$shifter ? "true" : "false"}] \
            [expr {$shifter ? "set is_level_shifter : true, the input stage runs from [join $crossing {, }]" \
                : "remove is_level_shifter, every input stage runs from $outPower"}]]
    }
    set type [::driftaudit::liberty::attr $libcell level_shifter_type ""]
    if {$shifter} {
        lappend rows {*}[CrossingRows $facts $libcell $type $crossing]
    } elseif {$type ne ""} {
        lappend rows [::driftaudit::findings::row $name (cell) level_shifter_type $type absent \
            "remove level_shifter_type"]
    }
    return $rows
}

# Shifter type and voltage ranges
proc ::driftaudit::pgaudit::CrossingRows {facts libcell type crossing} {
    variable shifterTypes
    variable tolerance
    set name [dict get $facts name]
    if {$type ne "" && $type ni $shifterTypes} {
        return -code error "$name: level_shifter_type is '$type', not one of [join $shifterTypes {, }]"
    }
    set outPower [dict get $facts outPower]
    set outVolts [dict get $facts level $outPower]
    set rows {}
    set ranges {}
    foreach supply $crossing {
        set inVolts [dict get $facts level $supply]
        set allowed [expr {$inVolts <= $outVolts + $tolerance ? {LH HL_LH} : {HL HL_LH}}]
        if {$type ni $allowed} {
            lappend rows [::driftaudit::findings::row $name (cell) level_shifter_type \
                [expr {$type eq "" ? "absent" : $type}] [join $allowed " or "] \
                "set level_shifter_type for $supply at [Volts $inVolts] into $outPower at [Volts $outVolts]"]
        }
        lappend ranges input_voltage_range $supply $inVolts
    }
    lappend ranges output_voltage_range $outPower $outVolts
    lappend rows {*}[RangeRows $libcell $name $ranges]
    return $rows
}

# Voltage range attributes
proc ::driftaudit::pgaudit::RangeRows {libcell name ranges} {
    variable tolerance
    set rows {}
    foreach {attribute supply volts} $ranges {
        set entries [::driftaudit::liberty::complexes $libcell $attribute]
        set range [lindex $entries 0]
        set problem ""
        if {![llength $entries]} {
            set problem absent
        } elseif {[llength $entries] > 1 || [llength $range] != 2
                || ![string is double -strict [lindex $range 0]]
                || ![string is double -strict [lindex $range 1]]
                || [lindex $range 0] > [lindex $range 1]} {
            set problem "garbled ([join [join $entries] {, }])"
        } elseif {$volts < [lindex $range 0] - $tolerance || $volts > [lindex $range 1] + $tolerance} {
            set problem "[Volts [lindex $range 0]] to [Volts [lindex $range 1]]"
        }
        if {$problem ne ""} {
            lappend rows [::driftaudit::findings::row $name (cell) $attribute $problem \
                "a range holding [Volts $volts] ($supply)" \
                "give $attribute a low and a high voltage around [Volts $volts]"]
        }
    }
    return $rows
}

# ISOLATION

proc ::driftaudit::pgaudit::IsolationRows {facts libcell} {
    set name [dict get $facts name]
    set output [dict get $facts output]
    set function [dict get $facts function]
    set enable [enable_pin $function]
    set isolation [expr {$enable ne ""}]
    set rows {}
    set flag [Boolean $libcell is_isolation_cell $name]
    if {$flag != $isolation} {
        lappend rows [::driftaudit::findings::row $name (cell) is_isolation_cell \
            [expr {$flag ? "true" : "false"}] [expr {$isolation ? "true" : "false"}] \
            [expr {$isolation ? "set is_isolation_cell : true, $enable holds $output constant" \
                : "remove is_isolation_cell, no input of $function holds $output constant"}]]
    }
    foreach pin [dict get $facts inputs] {
        set group [dict get $facts pins $pin]
        set expected(isolation_cell_enable_pin) [expr {$isolation && $pin eq $enable}]
        set expected(isolation_cell_data_pin) [expr {$isolation && $pin ne $enable}]
        foreach attribute {isolation_cell_enable_pin isolation_cell_data_pin} {
            set flag [Boolean $group $attribute "$name pin $pin"]
            if {$flag != $expected($attribute)} {
                lappend rows [::driftaudit::findings::row $name $pin $attribute \
                    [expr {$flag ? "true" : "absent"}] [expr {$expected($attribute) ? "true" : "absent"}] \
                    [expr {$expected($attribute) ? "set $attribute : true on $pin" : "remove $attribute from $pin"}]]
            }
        }
    }
    return $rows
}

# ALWAYS_ON

proc ::driftaudit::pgaudit::AlwaysOnRows {facts libcell} {
    set name [dict get $facts name]
    set alwaysOn [dict get $facts alwaysOn]
    set outPower [dict get $facts outPower]
    set flag [Boolean $libcell always_on $name]
    if {$flag == $alwaysOn} {
        return {}
    }
    return [list [::driftaudit::findings::row $name (cell) always_on \
        [expr {$flag ? "true" : "false"}] [expr {$alwaysOn ? "true" : "false"}] \
        [expr {$alwaysOn ? "set always_on : true, the devices run from backup_power $outPower only" \
            : "remove always_on, the devices run from primary_power"}]]]
}

# POWER PER RAIL
# A related_pg_pin of a power group must name a primary_power pg_pin. Once any group of a
# cell is split by rail, every primary_power rail needs its own group for every when of
# the leakage and every related_pin and when of the internal power, because OpenSTA 3.1.0
# books a split that lacks a rail wrongly and without a warning.

# Power groups of a cell as a dict of label to groups
proc ::driftaudit::pgaudit::PowerGroups {libcell} {
    set sets [dict create]
    foreach group [::driftaudit::liberty::groups $libcell leakage_power] {
        dict lappend sets "leakage_power when '[::driftaudit::liberty::attr $group when {}]'" $group
    }
    foreach pin [::driftaudit::liberty::groups $libcell pin] {
        set name [lindex [dict get $pin args] 0]
        foreach group [::driftaudit::liberty::groups $pin internal_power] {
            set related [::driftaudit::liberty::attr $group related_pin ""]
            set when [::driftaudit::liberty::attr $group when ""]
            dict lappend sets "internal_power of $name related to '$related' when '$when'" $group
        }
    }
    return $sets
}

proc ::driftaudit::pgaudit::PowerRailRows {facts libcell} {
    set name [dict get $facts name]
    set primaries [dict keys [dict filter [dict get $facts pg] script {port group} {
        expr {[::driftaudit::liberty::attr $group pg_type] eq "primary_power"}
    }]]
    set wanted "one of the primary_power pg_pins [join $primaries {, }]"
    set sets [PowerGroups $libcell]

    # Rails of each group
    set split 0
    set railsOf [dict create]
    dict for {label groups} $sets {
        set rails {}
        foreach group $groups {
            set rail [::driftaudit::liberty::attr $group related_pg_pin -]
            if {$rail ne "-"} {
                if {[llength [regexp -all -inline {\S+} $rail]] != 1} {
                    return -code error "$name: $label at line [dict get $group line] has related_pg_pin '$rail', not one pg_pin name"
                }
                set split 1
            }
            lappend rails $rail
        }
        dict set railsOf $label $rails
    }

    set rows {}
    dict for {label rails} $railsOf {
        foreach rail [lsort -unique $rails] {
            if {$rail ne "-" && $rail ni $primaries} {
                lappend rows [::driftaudit::findings::row $name $label related_pg_pin $rail $wanted \
                    "book the group to $wanted"]
            }
        }
        if {!$split} continue
        set count [llength [lsearch -all -exact $rails -]]
        if {$count > 0} {
            lappend rows [::driftaudit::findings::row $name $label related_pg_pin \
                "$count of [llength $rails] groups without related_pg_pin" "one group for each of [join $primaries {, }]" \
                "give every group of $label its related_pg_pin"]
        }
        foreach rail $primaries {
            set found [llength [lsearch -all -exact $rails $rail]]
            if {$found == 1} continue
            set text [expr {$found == 0 ? "no group for $rail" : "$found groups for $rail"}]
            set fix [expr {$found == 0 ? "add the $rail group of $label, 0 where the rail carries no power" \
                : "keep one group of $label for $rail"}]
            lappend rows [::driftaudit::findings::row $name $label related_pg_pin $text "one group for $rail" $fix]
        }
    }
    return $rows
}

# LIBRARY

proc ::driftaudit::pgaudit::present {path names} {
    return [::driftaudit::liberty::present $path $names]
}

proc ::driftaudit::pgaudit::library {path corner args} {
    if {[llength $args] > 1} {
        return -code error "usage: library PATH CORNER ?CELLS?"
    }
    set record [::driftaudit::corners::get $corner]
    if {![file isfile $path]} {
        return -code error "Liberty $path not found"
    }
    set all [::driftaudit::cells::names]
    if {[llength $args]} {
        set cells [lindex $args 0]
        foreach name $cells {
            ::driftaudit::cells::get $name
        }
    } else {
        set cells [present $path $all]
    }
    if {![llength $cells]} {
        return -code error "$path holds none of the audited cells"
    }

    set lib [::driftaudit::liberty::read $path $cells]
    set header [dict get $lib header]
    if {[string match sky130_fd_sc_hd__* [lindex [dict get $header args] 0]] && ![llength $args]
            && [llength $cells] != [llength $all]} {
        return -code error "$path is a kit library but holds only [llength $cells] of the [llength $all] audited cells"
    }
    set voltages [voltage_map $header]
    set subckts [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] $cells]

    set rows {}
    foreach name $cells {
        set entry [::driftaudit::cells::get $name]
        set subckt [::driftaudit::cells::joined $name [dict get $subckts $name]]
        lappend rows {*}[cell [dict get $lib cells $name] $subckt $entry $record $voltages]
    }
    return $rows
}

# WRITTEN LIBRARIES

# Described cells that PATH lacks and that no left_out row names at CORNER
proc ::driftaudit::pgaudit::missing {path corner leftout} {
    set out [::driftaudit::leftout::cells $leftout $corner]
    set present [present $path [::driftaudit::cells::names]]
    set result {}
    foreach name [::driftaudit::cells::names] {
        if {$name ni $present && $name ni $out} {
            lappend result $name
        }
    }
    return $result
}

# Audit of every written library, returning the exit status
proc ::driftaudit::pgaudit::run {build corners leftoutPath} {
    set leftout [::driftaudit::leftout::read $leftoutPath]
    set out [::driftaudit::leftout::corners $leftout]
    set rows {}
    set problems 0
    foreach corner $corners {
        if {$corner in $out} {
            puts "pg audit: $corner not audited, $leftoutPath leaves the whole corner out"
            continue
        }
        set path [file join $build lib $corner lpflow__$corner.lib]
        set listed [::driftaudit::leftout::cells $leftout $corner]
        if {![llength [lmap name [::driftaudit::cells::names] {if {$name in $listed} continue; set name}]]} {
            puts "pg audit: $corner not audited, $leftoutPath leaves every cell out at $corner"
            continue
        }
        if {![file isfile $path]} {
            puts "pg audit: $corner: no written library $path"
            incr problems
            continue
        }
        foreach name [missing $path $corner $leftout] {
            puts "pg audit: $corner $name: no cell group in $path, and $leftoutPath names neither the cell at $corner nor the corner"
            incr problems
        }
        foreach row [library $path $corner] {
            puts "pg audit: $corner [dict get $row cell] [dict get $row pin]: [dict get $row attribute]: found [dict get $row found], the netlist implies [dict get $row implied]"
            lappend rows [dict merge [dict create source "written $corner"] $row]
        }
    }
    ::driftaudit::findings::merge [file join $build report findings.csv] "written " $rows
    puts "pg audit of the written libraries: [llength $rows] findings, $problems missing cells or libraries"
    return [expr {[llength $rows] + $problems > 0 ? 1 : 0}]
}

# SUMMARY

proc ::driftaudit::pgaudit::summary {rows} {
    set counts {}
    foreach row $rows {
        if {[catch {dict get $row attribute} attribute]} {
            return -code error "finding without an attribute: $row"
        }
        dict incr counts $attribute
    }
    set result {}
    foreach attribute [lsort [dict keys $counts]] {
        dict set result $attribute [dict get $counts $attribute]
    }
    return $result
}
