namespace eval ::driftaudit::netlist {
    # read and write stay unexported, because an import would hide the Tcl commands.
    namespace export kitfile render rename_net port_reach supplies driven_by

    variable terminals {d g s b}
}

# KIT NETLIST
proc ::driftaudit::netlist::kitfile {} {
    return [file join [::driftaudit::corners::pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# READ
proc ::driftaudit::netlist::read {path cells} {
    if {![file isfile $path]} {
        return -code error "netlist $path not found"
    }
    set handle [open $path r]
    set body [split [::read $handle] \n]
    close $handle

    set wanted [dict create]
    foreach cell $cells {
        dict set wanted $cell 1
    }
    set blocks [cut_blocks $path $body $wanted]
    set missing {}
    foreach cell [dict keys $wanted] {
        if {![dict exists $blocks $cell]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        return -code error "cell [join $missing {, }] not found in $path"
    }

    set result [dict create]
    foreach cell $cells {
        lassign [dict get $blocks $cell] start text
        dict set result $cell [parse $text $path $start]
    }
    return $result
}

# Lines of each wanted subckt by name, as {START LINES}
proc ::driftaudit::netlist::cut_blocks {path body wanted} {
    set blocks [dict create]
    set current ""
    set number 0
    foreach line $body {
        incr number
        if {$current eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [dict exists $wanted $name]} {
                if {[dict exists $blocks $name]} {
                    return -code error "$path:$number: subckt $name appears twice"
                }
                set current $name
                set start $number
                set text [list $line]
            }
            continue
        }
        lappend text $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            dict set blocks $current [list $start $text]
            set current ""
        } elseif {[regexp -nocase {^\s*\.subckt\M} $line]} {
            return -code error "$path:$number: subckt $current has no .ends before the next .subckt"
        }
    }
    if {$current ne ""} {
        return -code error "$path:$start: subckt $current has no .ends"
    }
    return $blocks
}

# START is the file line of the .subckt card, for messages.
proc ::driftaudit::netlist::parse {text path start} {
    set cards [join_cards $text $path $start]
    lassign [subckt_card $path [lindex $cards 0]] name ports

    # devices
    set devices {}
    set names [dict create]
    foreach card [lrange $cards 1 end-1] {
        lassign $card number line
        set device [device $path $number $line]
        if {[dict exists $names [dict get $device name]]} {
            return -code error "$path:$number: device [dict get $device name] appears twice in $name"
        }
        dict set names [dict get $device name] 1
        lappend devices $device
    }
    lassign [lindex $cards end] number last
    if {![regexp -nocase {^\.ends\M} $last]} {
        return -code error "$path:$number: unparsed line: $last"
    }

    return [dict create name $name ports $ports devices $devices \
            text [join $text \n] line $start path $path]
}

# Cards as {LINE TEXT}, continuations joined and comments dropped
proc ::driftaudit::netlist::join_cards {text path start} {
    set cards {}
    set number [expr {$start - 1}]
    foreach line $text {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                return -code error "$path:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend cards [list $number $trimmed]
    }
    return $cards
}

# Name and ports of the .subckt card
proc ::driftaudit::netlist::subckt_card {path card} {
    lassign $card number header
    set words [regexp -all -inline {\S+} $header]
    set name [lindex $words 1]
    set ports [lrange $words 2 end]
    if {$name eq ""} {
        return -code error "$path:$number: .subckt card without a name"
    }
    foreach port $ports {
        if {[string first = $port] >= 0} {
            return -code error "$path:$number: subckt $name has a parameter on its .subckt card: $port"
        }
    }
    if {[llength $ports] != [llength [lsort -unique $ports]]} {
        return -code error "$path:$number: subckt $name repeats a port"
    }
    return [list $name $ports]
}

proc ::driftaudit::netlist::device {path number line} {
    variable terminals
    if {![string match -nocase x* $line]} {
        return -code error "$path:$number: unparsed line: $line"
    }
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set nodes [lrange $words 1 [expr {$first - 2}]]
    set model [lindex $words [expr {$first - 1}]]
    if {$first != 6 || ![regexp -nocase {[pn]fet} $model]} {
        return -code error "$path:$number: device line does not parse as X d g s b FET_MODEL: $line"
    }
    set device [dict create name [lindex $words 0]]
    foreach terminal $terminals node $nodes {
        dict set device $terminal $node
    }
    dict set device model $model
    set params [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            return -code error "$path:$number: device parameter does not parse: $word"
        }
        if {[dict exists $params $key]} {
            return -code error "$path:$number: device parameter $key given twice"
        }
        dict set params $key $value
    }
    dict set device params $params
    return $device
}

# WRITE
proc ::driftaudit::netlist::write {subckt path} {
    return [::driftaudit::report::write_text $path [list [dict get $subckt text]]]
}

# Fresh text for a subckt whose devices were edited. Long port lists are not wrapped.
proc ::driftaudit::netlist::render {subckt} {
    variable terminals
    set lines [list ".subckt [dict get $subckt name] [join [dict get $subckt ports]]"]
    foreach device [dict get $subckt devices] {
        set words [list [dict get $device name]]
        foreach terminal $terminals {
            lappend words [dict get $device $terminal]
        }
        lappend words [dict get $device model]
        dict for {key value} [dict get $device params] {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines .ends
    return [join $lines \n]
}

# EDIT
# Ports keep their names, so the pin order seen by the deck does not change. The text is
# rebuilt from the devices because `write` emits the text.
proc ::driftaudit::netlist::rename_net {subckt from to} {
    variable terminals
    if {![regexp {^[^\s=*+]\S*$} $to] || [string first = $to] >= 0} {
        return -code error "net name '$to' cannot be written into a netlist"
    }
    if {$from eq $to} {
        return -code error "net $from renamed to itself"
    }
    set devices {}
    set found 0
    foreach device [dict get $subckt devices] {
        foreach terminal $terminals {
            if {[dict get $device $terminal] eq $from} {
                dict set device $terminal $to
                set found 1
            }
        }
        lappend devices $device
    }
    if {!$found} {
        return -code error "net $from is on no device of [dict get $subckt name]"
    }
    dict set subckt devices $devices
    dict set subckt text [render $subckt]
    return $subckt
}

# CONNECTIVITY
proc ::driftaudit::netlist::kind {device} {
    if {[string match -nocase *pfet* [dict get $device model]]} {
        return pfet
    }
    return nfet
}

proc ::driftaudit::netlist::port_reach {subckt} {
    set roles [dict create]
    foreach port [dict get $subckt ports] {
        dict set roles $port {}
    }
    foreach device [dict get $subckt devices] {
        set kind [kind $device]
        foreach terminal {d s} {
            lappend found([dict get $device $terminal]) ${kind}_sd
        }
        lappend found([dict get $device g]) gate
        lappend found([dict get $device b]) body
    }
    foreach port [dict keys $roles] {
        if {![info exists found($port)]} {
            continue
        }
        set list {}
        foreach role {pfet_sd nfet_sd gate body} {
            if {$role in $found($port)} {
                lappend list $role
            }
        }
        dict set roles $port $list
    }
    return $roles
}

# Supply ports are read from the structure, because the netlist has no pg_pin records.
# A port is a supply when it is a body terminal or reaches the channel of one device type
# only. Outputs reach both types and inputs reach gates alone. The decap cells tie their
# rails to gates as well, so a gate role does not rule a supply out.
proc ::driftaudit::netlist::supplies {subckt} {
    set result {}
    dict for {port roles} [port_reach $subckt] {
        if {"body" in $roles || (("pfet_sd" in $roles) != ("nfet_sd" in $roles))} {
            lappend result $port
        }
    }
    return $result
}

# Channel walk from a net over drain/source pairs. It stops at every port and never
# crosses a gate. The result is the sorted set of supply ports reached.
proc ::driftaudit::netlist::driven_by {subckt net args} {
    switch -- [llength $args] {
        0 { set supplies [supplies $subckt] }
        1 { set supplies [lindex $args 0] }
        default {
            return -code error "usage: driven_by SUBCKT NET ?SUPPLIES?"
        }
    }
    set ports [dict get $subckt ports]
    foreach device [dict get $subckt devices] {
        set drain [dict get $device d]
        set source [dict get $device s]
        lappend neighbours($drain) $source
        lappend neighbours($source) $drain
        set present($drain) 1
        set present($source) 1
        set present([dict get $device g]) 1
        set present([dict get $device b]) 1
    }
    if {![info exists present($net)] && $net ni $ports} {
        return -code error "net $net is not in [dict get $subckt name]"
    }
    if {$net in $supplies} {
        return [list $net]
    }

    set result {}
    set seen($net) 1
    set queue [list $net]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![info exists neighbours($node)]} {
            continue
        }
        foreach next $neighbours($node) {
            if {[info exists seen($next)]} {
                continue
            }
            set seen($next) 1
            if {$next in $ports} {
                if {$next in $supplies} {
                    lappend result $next
                }
                continue
            }
            lappend queue $next
        }
    }
    return [lsort $result]
}
