namespace eval ::driftaudit::cells {
    namespace export names get expression evaluate function_pins

    variable prefix sky130_fd_sc_hd__

    # CELL TABLE
    # Every supply port is fed from a rail of the corner (vdd, vlow or 0), even one that
    # reaches no device, as in a placed row. powered_by names the supply port that sets the
    # swing of each signal pin. A join names an internal net that the kit's SPICE leaves
    # without a port and the port that the placed row joins it to. The cell is then
    # simulated on a copy with the two joined.
    variable table {
        lpflow_isobufsrc_8 {
            ports {A SLEEP VGND VNB VPB VPWR X}
            supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A VPWR SLEEP VPWR X VPWR}
            output X
        }
        lpflow_inputiso1p_1 {
            ports {A SLEEP VGND VNB VPB VPWR X}
            supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A VPWR SLEEP VPWR X VPWR}
            output X
        }
        lpflow_inputiso0n_1 {
            ports {A SLEEP_B VGND VNB VPB VPWR X}
            supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A VPWR SLEEP_B VPWR X VPWR}
            output X
        }
        lpflow_lsbuf_lh_hl_isowell_tap_2 {
            ports {A VGND VPB VPWRIN VPWR X}
            supplies {VGND 0 VPB vdd VPWRIN vlow VPWR vdd}
            powered_by {A VPWRIN X VPWR}
            output X
        }
        lpflow_lsbuf_lh_isowell_4 {
            ports {A LOWLVPWR VGND VNB VPB VPWR X}
            supplies {LOWLVPWR vlow VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A LOWLVPWR X VPWR}
            output X
            join {a_424_82# VGND}
        }
        lpflow_clkbufkapwr_2 {
            ports {A KAPWR VGND VNB VPB VPWR X}
            supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A KAPWR X KAPWR}
            output X
        }
        lpflow_clkinvkapwr_1 {
            ports {A KAPWR VGND VNB VPB VPWR Y}
            supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd}
            powered_by {A KAPWR Y KAPWR}
            output Y
        }
    }
}

# CELL RECORDS
proc ::driftaudit::cells::names {} {
    variable prefix
    variable table
    set names {}
    foreach short [dict keys $table] {
        lappend names $prefix$short
    }
    return $names
}

# The kit leaves a net of lsbuf_lh_isowell_4 without a port; the cell table's join puts
# it on the port it must meet, or the subcircuit cannot be simulated or audited.
proc ::driftaudit::cells::joined {cell subckt} {
    set record [get $cell]
    if {![dict exists $record join]} {
        return $subckt
    }
    lassign [dict get $record join] net port
    return [::driftaudit::netlist::rename_net $subckt $net $port]
}

proc ::driftaudit::cells::get {name} {
    variable prefix
    variable table
    set short [string range $name [string length $prefix] end]
    if {![string match $prefix* $name] || ![dict exists $table $short]} {
        return -code error "cell $name is not one driftaudit describes"
    }
    return [dict get $table $short]
}

# SWING LEVELS
proc ::driftaudit::cells::level {cell pin corner} {
    set record [get $cell]
    if {![dict exists $record powered_by $pin]} {
        return -code error "cell $cell has no rail for pin $pin"
    }
    set supply [dict get $record powered_by $pin]
    return [supply_level $cell $supply $corner]
}

proc ::driftaudit::cells::supply_level {cell supply corner} {
    set record [get $cell]
    if {![dict exists $record supplies $supply]} {
        return -code error "cell $cell has no supply $supply"
    }
    set source [dict get $record supplies $supply]
    switch -- $source {
        0 { return 0.0 }
        vdd { return [dict get $corner vdd] }
        vlow { return [dict get $corner vlow] }
        default { return -code error "cell $cell: supply $supply fed from unknown rail $source" }
    }
}

# LIBERTY FUNCTIONS
# A function or when string becomes a Tcl expression over the array values(PIN).
proc ::driftaudit::cells::expression {function} {
    set tokens [tokenize $function]
    if {[llength $tokens] == 0} {
        return -code error "function is empty"
    }
    set output [translate $function $tokens]
    if {[catch {expr [regsub -all {\$values\([A-Za-z0-9_]+\)} $output 1]} problem]} {
        return -code error "function '$function' does not parse: $problem"
    }
    return $output
}

# Tokens as {KIND TEXT}, KIND one of name, const or op
proc ::driftaudit::cells::tokenize {function} {
    set tokens {}
    set text [string trim $function]
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {[string is space $char]} {
            incr position
            continue
        }
        if {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_]*} $text name]} {
            lappend tokens [list name $name]
            incr position [string length $name]
            continue
        }
        if {$char in {0 1 ! ' & * | + ^ ( )}} {
            lappend tokens [list [expr {$char in {0 1} ? "const" : "op"}] $char]
            incr position
            continue
        }
        return -code error "function '$function': unexpected '$char' at [expr {$position + 1}]"
    }
    return $tokens
}

# Tcl expression of the tokens, two operands side by side being an and. A postfix '
# puts a ! before the operand it follows, a name, a constant or a parenthesised group.
proc ::driftaudit::cells::translate {function tokens} {
    set output ""
    set previous ""
    set opened {}
    set operand 0
    foreach token $tokens {
        lassign $token kind value
        set starts [expr {$kind in {name const} || $value in {( !}}]
        if {$starts && $previous in {name const )}} {
            append output " && "
        }
        switch -- $value {
            & - * { set value " && " }
            | - + { set value " || " }
            ^ { set value " ^ " }
            ( { lappend opened [string length $output] }
            ) {
                if {[llength $opened] == 0} {
                    return -code error "function '$function': unbalanced parentheses"
                }
                set operand [lindex $opened end]
                set opened [lrange $opened 0 end-1]
            }
            ' {
                if {$previous ni {name const )}} {
                    return -code error "function '$function': ' follows no operand"
                }
                set output "[string range $output 0 $operand-1]![string range $output $operand end]"
                continue
            }
        }
        if {$kind in {name const}} {
            set operand [string length $output]
        }
        if {$kind eq "name"} {
            append output "\$values($value)"
            set previous name
        } else {
            append output $value
            set previous [expr {$kind eq "const" ? "const" : [string trim $value]}]
        }
    }
    if {[llength $opened] != 0} {
        return -code error "function '$function': unbalanced parentheses"
    }
    return $output
}

proc ::driftaudit::cells::evaluate {function assignment} {
    set script [expression $function]
    array set values $assignment
    foreach name [regexp -all -inline {\$values\([A-Za-z0-9_]+\)} $script] {
        regexp {\(([^)]+)\)} $name -> pin
        if {![info exists values($pin)]} {
            return -code error "function '$function' reads pin $pin, which has no value"
        }
    }
    return [expr "($script) ? 1 : 0"]
}

# Pins that a function reads, in the order of their first use
proc ::driftaudit::cells::function_pins {function} {
    set pins {}
    foreach {- pin} [regexp -all -inline {\$values\(([A-Za-z0-9_]+)\)} [expression $function]] {
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }
    return $pins
}

# Binary counting order, the first pin being the most significant bit
proc ::driftaudit::cells::assignments {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

# SIDE STATES
# A WHEN of the shipped timing group keeps a state that it allows at either level of PIN.
proc ::driftaudit::cells::side_states {function inputs pin {when ""}} {
    if {$pin ni $inputs} {
        return -code error "pin $pin is not an input ($inputs)"
    }
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states {}
    foreach state [assignments $others] {
        if {$when ne "" && ![evaluate $when [dict merge $state [list $pin 0]]]
            && ![evaluate $when [dict merge $state [list $pin 1]]]} {
            continue
        }
        set low [evaluate $function [dict merge $state [list $pin 0]]]
        set high [evaluate $function [dict merge $state [list $pin 1]]]
        if {$low == $high} continue
        set rise [expr {$high ? "rise" : "fall"}]
        lappend states [dict create side $state input_for_rise $rise]
    }
    if {[llength $states] == 0} {
        return -code error "no side state lets $pin move the output of '$function'"
    }
    return $states
}

proc ::driftaudit::cells::sense {states} {
    set edges [lsort -unique [lmap state $states {dict get $state input_for_rise}]]
    if {$edges eq "rise"} { return positive_unate }
    if {$edges eq "fall"} { return negative_unate }
    return non_unate
}
