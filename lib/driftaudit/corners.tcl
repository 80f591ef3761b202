namespace eval ::driftaudit::corners {
    namespace export shipped all get ci locked pdk_root

    # SHIPPED CORNERS
    # One per Liberty file of the kit. The _ccsnoise files repeat two of them.
    variable shipped {
        ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95
        ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44
        ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80
    }

    # OWN CORNERS
    # The shifter input rail sits below VPWR. Grids and the kit-median gate come from the anchor.
    variable own {
        tt_025C_1v80_lv1v20 {anchor tt_025C_1v80}
        ss_150C_1v60_lv1v20 {anchor ss_100C_1v60}
    }

    # CI SAMPLE
    variable ci {
        tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95 ss_100C_1v60
        tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20
    }

    # A corner's seed adds its place in the list of all corners, so a corner added to the
    # lists moves the seeds of those after it.
    variable seed 20261222

    variable pdk_default /opt/pdk
}

# KIT FOLDER
# An empty PDK_ROOT is refused, because a path built on it would point at the root of the
# file system.
proc ::driftaudit::corners::pdk_root {} {
    variable pdk_default
    if {![info exists ::env(PDK_ROOT)]} {
        return $pdk_default
    }
    if {[string trim $::env(PDK_ROOT)] eq ""} {
        return -code error "PDK_ROOT is set but empty. Unset it to use $pdk_default, or set it to the folder that holds sky130A."
    }
    return $::env(PDK_ROOT)
}

# CORNER NAMES
proc ::driftaudit::corners::parse {name} {
    set pattern {^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]{2})(?:_lv([0-9])v([0-9]{2}))?$}
    if {![regexp $pattern $name -> process minus temp vint vfrac lowint lowfrac]} {
        return -code error "corner name '$name' is not PROCESS_TEMPC_VvVV"
    }
    set temp [scan $temp %d]
    if {$minus eq "n"} { set temp [expr {-$temp}] }
    set vdd [expr {$vint + [scan $vfrac %d] / 100.0}]
    if {$lowint eq ""} {
        set vlow $vdd
    } else {
        set vlow [expr {$lowint + [scan $lowfrac %d] / 100.0}]
    }
    return [dict create name $name process $process temp $temp vdd $vdd vlow $vlow]
}

# CORNER LISTS
proc ::driftaudit::corners::shipped {} {
    variable shipped
    return $shipped
}

proc ::driftaudit::corners::all {} {
    variable shipped
    variable own
    return [concat $shipped [dict keys $own]]
}

proc ::driftaudit::corners::ci {} {
    variable ci
    return $ci
}

# CORNER RECORD
# The anchor is the shipped corner whose grids and kit tables stand behind an own corner.
# A shipped corner is its own anchor.
proc ::driftaudit::corners::get {name} {
    variable shipped
    variable own
    variable seed

    set corner [parse $name]
    if {$name in $shipped} {
        dict set corner anchor $name
        dict set corner own 0
    } elseif {[dict exists $own $name]} {
        set anchor [dict get $own $name anchor]
        set anchored [parse $anchor]
        foreach key {process} {
            if {[dict get $anchored $key] ne [dict get $corner $key]} {
                return -code error "corner $name: anchor $anchor has another $key"
            }
        }
        if {[dict get $anchored vdd] != [dict get $corner vdd]} {
            return -code error "corner $name: anchor $anchor has another VPWR"
        }
        dict set corner anchor $anchor
        dict set corner own 1
    } else {
        return -code error "corner $name is neither a shipped corner nor one of our own"
    }
    set index [lsearch [all] $name]
    dict set corner seed [expr {$seed + $index}]
    return $corner
}

# SHIPPED LIBERTY
proc ::driftaudit::corners::libfile {name} {
    set anchor [dict get [get $name] anchor]
    set path [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$anchor.lib]
    if {![file readable $path]} {
        return -code error "no shipped Liberty for $anchor at $path"
    }
    return $path
}

# LOCKED CORNERS
# Only the flat key = value lines that the locked sign-off limits use are read.
proc ::driftaudit::corners::locked {path} {
    set corners {}
    set current ""
    set inside 0
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend corners $current }
            if {![regexp {^\[\[?[A-Za-z_.]+\]\]?$} $line]
                || ([string range $line 0 1] eq "\[\[") != ([string range $line end-1 end] eq "\]\]")} {
                close $channel
                return -code error "$path:$number: cannot read table header '$line'"
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            close $channel
            return -code error "$path:$number: cannot read '$line'"
        }
        if {!$inside} continue
        if {$key eq "params"} {
            if {![regexp {^\{\s*vlow\s*=\s*([0-9.]+)\s*\}$} $value -> vlow]} {
                close $channel
                return -code error "$path:$number: params other than vlow: '$value'"
            }
            dict set current vlow $vlow
        } else {
            dict set current $key [string trim $value \"]
        }
    }
    close $channel
    if {$inside} { lappend corners $current }
    if {[llength $corners] == 0} {
        return -code error "$path: no \[\[corner\]\] table"
    }
    return $corners
}
