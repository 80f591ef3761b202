namespace eval ::driftaudit::findings {
    namespace export kit replace merge audit

    variable columns {source cell pin attribute found implied fix}
}

# FINDING ROWS
proc ::driftaudit::findings::row {cell pin attribute found implied fix} {
    return [dict create cell $cell pin $pin attribute $attribute found $found implied $implied fix $fix]
}

# FLOATING LOWER RAIL
# An output whose channel paths reach no ground port cannot fall. The internal nets on its
# pull-down side that touch only nfet channels are named as the missing rail.
proc ::driftaudit::findings::floating_rail {subckt outputs grounds} {
    set rows {}
    set cell [dict get $subckt name]
    foreach output $outputs {
        set reached [::driftaudit::netlist::driven_by $subckt $output]
        set found 0
        foreach ground $grounds {
            if {$ground in $reached} { set found 1 }
        }
        if {$found} continue
        set rails [nfet_rails $subckt $output]
        set names [expr {[llength $rails] ? [join $rails {, }] : "none"}]
        lappend rows [row $cell $output "pull-down rail" \
            "channel paths reach [join $reached {, }] only; nfet-only internal net $names" \
            [lindex $grounds 0] \
            "join $names to [lindex $grounds 0] in the SPICE subcircuit; as shipped the output never falls in ngspice (driftaudit simulates a copy with the join)"]
    }
    return $rows
}

# Internal nets reached from NET through nfet channels that connect to nothing but nfet
# sources and drains.
proc ::driftaudit::findings::nfet_rails {subckt net} {
    set ports [dict get $subckt ports]
    set devices [dict get $subckt devices]
    set seen [list $net]
    set queue [list $net]
    while {[llength $queue] > 0} {
        set current [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach device $devices {
            if {![string match *nfet* [dict get $device model]]} continue
            foreach {this other} [list [dict get $device d] [dict get $device s] [dict get $device s] [dict get $device d]] {
                if {$this eq $current && $other ni $seen && $other ni $ports} {
                    lappend seen $other
                    lappend queue $other
                }
            }
        }
    }
    set rails {}
    foreach candidate [lrange $seen 1 end] {
        set only 1
        set count 0
        foreach device $devices {
            foreach terminal {d g s b} {
                if {[dict get $device $terminal] ne $candidate} continue
                if {$terminal in {g b} || ![string match *nfet* [dict get $device model]]} {
                    set only 0
                }
                incr count
            }
        }
        if {$only && $count >= 2} {
            lappend rails $candidate
        }
    }
    return $rails
}

# SUPPLY PORTS THAT REACH NO DEVICE
proc ::driftaudit::findings::unused_ports {subckt supplies} {
    set rows {}
    set cell [dict get $subckt name]
    set reach [::driftaudit::netlist::port_reach $subckt]
    foreach port $supplies {
        if {![dict exists $reach $port]} {
            return -code error "$cell has no port $port"
        }
        if {[llength [dict get $reach $port]] == 0} {
            lappend rows [row $cell $port "device connection" "reaches no device" \
                "a supply of the cell's devices" \
                "treat $port as a pass-through row rail: timing, power and power-down checks of this cell must follow the supply its devices use, not $port"]
        }
    }
    return $rows
}

# EQUAL RAILS IN THE SHIPPED VOLTAGE_MAP
# A shipped corner whose shifter and always-on rails all equal VPWR describes no crossing.
proc ::driftaudit::findings::voltage_map {corner header} {
    set map [dict get [::driftaudit::liberty::header_info [dict create header $header cells {}]] voltage_map]
    foreach rail {VPWR LOWLVPWR VPWRIN KAPWR} {
        if {![dict exists $map $rail]} {
            return -code error "$corner: voltage_map has no $rail"
        }
    }
    set vpwr [dict get $map VPWR]
    set equal {}
    foreach rail {LOWLVPWR VPWRIN KAPWR} {
        if {[dict get $map $rail] == $vpwr} {
            lappend equal $rail
        }
    }
    if {[llength $equal] < 3} {
        return {}
    }
    return [list [dict merge [dict create source "$corner Liberty"] [row "(library)" voltage_map "LOWLVPWR, VPWRIN, KAPWR" \
        [format "all %.2f V, equal to VPWR" $vpwr] "a shifter input rail below VPWR" \
        "read the shipped shifter tables as same-rail buffers; a real low-to-high crossing needs tables measured with LOWLVPWR and VPWRIN below VPWR, as driftaudit's crossing corner has"]]]
}

# KIT FINDINGS
proc ::driftaudit::findings::kit {cells corners} {
    set rows {}
    set subckts [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] $cells]
    foreach cell $cells {
        set record [::driftaudit::cells::get $cell]
        set grounds {}
        set powers {}
        set outputs [list [dict get $record output]]
        foreach {port source} [dict get $record supplies] {
            if {$source eq "0"} { lappend grounds $port } else { lappend powers $port }
        }
        set subckt [dict get $subckts $cell]
        foreach found [concat [floating_rail $subckt $outputs $grounds] [unused_ports $subckt $powers]] {
            lappend rows [dict merge [dict create source "kit SPICE"] $found]
        }
    }
    foreach corner $corners {
        set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile $corner] {}]
        lappend rows {*}[voltage_map $corner [dict get $lib header]]
    }
    return $rows
}

# FINDINGS FILE
proc ::driftaudit::findings::write {path rows} {
    package require csv
    variable columns
    file mkdir [file dirname $path]
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        if {![dict exists $row source]} {
            dict set row source ""
        }
        set fields [lmap column $columns {dict get $row $column}]
        if {[regexp {[\r\n]} $fields]} {
            return -code error "finding of [dict get $row cell] [dict get $row pin] holds a line break, which findings.csv cannot keep on one line"
        }
        lappend lines [::csv::join $fields]
    }
    return [::driftaudit::report::write_text $path $lines]
}

# A missing file holds no rows, and a file that cannot be read whole fails.
proc ::driftaudit::findings::read_rows {path} {
    package require csv
    variable columns
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    if {[::csv::split [lindex $lines 0]] ne $columns} {
        return -code error "$path does not start with the columns $columns"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $columns]} {
            return -code error "$path: cannot read '$line'"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return $rows
}

# Every stage that writes findings.csv comes through here. The rows whose source matches
# one of the glob patterns OWNED are replaced by ROWS and the others are kept, so a stage
# never drops the findings of another.
proc ::driftaudit::findings::replace {path owned rows} {
    foreach row $rows {
        set source [expr {[dict exists $row source] ? [dict get $row source] : ""}]
        if {![owns $owned $source]} {
            return -code error "finding of source '$source' is not one of the sources this stage replaces ([join $owned {, }])"
        }
    }
    set kept {}
    foreach row [read_rows $path] {
        if {![owns $owned [dict get $row source]]} {
            lappend kept $row
        }
    }
    return [write $path [concat $kept $rows]]
}

proc ::driftaudit::findings::owns {owned source} {
    foreach pattern $owned {
        if {[string match $pattern $source]} {
            return 1
        }
    }
    return 0
}

# The rows whose source starts with PREFIX are replaced.
proc ::driftaudit::findings::merge {path prefix rows} {
    return [replace $path [list $prefix*] $rows]
}

# AUDIT OF THE SHIPPED KIT
# The kit findings and the pg_pin audit of the shipped Liberty of CORNERS replace the rows
# of their own sources in findings.csv, and pg-audit.md is written anew.
proc ::driftaudit::findings::audit {build corners} {
    foreach corner $corners {
        if {$corner ni [::driftaudit::corners::shipped]} {
            return -code error "the audit reads shipped corners only, and $corner is not one"
        }
    }
    set path [file join $build report findings.csv]

    # A findings.csv that cannot be read fails before the long part of the audit.
    read_rows $path
    set rows [kit [::driftaudit::cells::names] $corners]
    set count [llength $rows]
    set shipped [dict create]
    foreach corner $corners {
        set found [::driftaudit::pgaudit::library [::driftaudit::corners::libfile $corner] $corner]
        dict set shipped $corner $found
        foreach row $found {
            lappend rows [dict merge [dict create source "$corner Liberty"] $row]
        }
    }

    set owned [list "kit SPICE" {*}[lmap corner $corners {string cat $corner " Liberty"}]]
    replace $path $owned $rows
    set report [::driftaudit::report::pg_audit [file join $build report pg-audit.md] $rows $shipped]
    puts "audit: $count kit findings and [expr {[llength $rows] - $count}] pg audit findings on the [llength $corners] shipped corners in $path, summary in $report"
    return $path
}
