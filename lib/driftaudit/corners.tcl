namespace eval ::driftaudit::corners {
    namespace export shipped all get ci full named set_name kit limits_problems locked pdk_root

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
    return [list {*}$shipped]
}

proc ::driftaudit::corners::all {} {
    variable shipped
    variable own
    return [list {*}$shipped {*}[dict keys $own]]
}

proc ::driftaudit::corners::ci {} {
    variable ci
    return [list {*}$ci]
}

# KIT CORNERS
# The corner of every Liberty file of the kit, the _ccsnoise files folded into the two
# corners they repeat.
proc ::driftaudit::corners::kit {} {
    set folder [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lib]
    set files [lsort [glob -nocomplain -directory $folder -tails -types f *.lib]]
    if {[llength $files] == 0} {
        return -code error "no Liberty file of the kit in $folder"
    }
    set names {}
    foreach file $files {
        if {![regexp {^sky130_fd_sc_hd__(.+?)(_ccsnoise)?\.lib$} $file -> name]} {
            return -code error "$folder/$file is not named sky130_fd_sc_hd__CORNER.lib"
        }
        if {[catch {parse $name} problem]} {
            return -code error "$folder/$file: $problem"
        }
        lappend names $name
    }
    return [lsort -unique $names]
}

# FULL RUN
# Every corner of the kit's files and every own corner. Seeds and plans follow the shipped
# list, so a kit that holds another set of corners stops the run.
proc ::driftaudit::corners::full {} {
    variable shipped
    variable own
    set kit [kit]
    set missing [lmap name $shipped {expr {$name in $kit ? [continue] : $name}}]
    set extra [lmap name $kit {expr {$name in $shipped ? [continue] : $name}}]
    set problems {}
    if {[llength $missing]} {
        lappend problems "the kit has no Liberty file for [join $missing {, }]"
    }
    if {[llength $extra]} {
        lappend problems "the kit's Liberty files hold [join $extra {, }], which the shipped corners lack"
    }
    if {[llength $problems]} {
        return -code error "full run: [join $problems {, and }]"
    }
    return [list {*}$kit {*}[dict keys $own]]
}

# NAMED SETS
proc ::driftaudit::corners::named {words} {
    switch -- $words {
        ci { return [ci] }
        full { return [full] }
    }
    return $words
}

# The name of the set a list of corners is, or the list itself
proc ::driftaudit::corners::set_name {corners} {
    if {$corners eq [ci]} {
        return ci
    }
    if {![catch {full} every] && $corners eq $every} {
        return full
    }
    return $corners
}

# Corners of a limits file against the full run: every corner once, with the process,
# VPWR, temperature and shifter input rail of its name.
proc ::driftaudit::corners::limits_problems {path} {
    set problems {}
    set names {}
    foreach record [locked $path] {
        set name [dict get $record name]
        if {$name in $names} {
            lappend problems "$name is listed twice"
            continue
        }
        lappend names $name
        if {[catch {parse $name} corner]} {
            lappend problems $corner
            continue
        }
        foreach key {process vdd temp vlow} {
            if {![dict exists $record $key]} {
                lappend problems "$name has no $key"
                continue
            }
            set given [dict get $record $key]
            set named [dict get $corner $key]
            if {$key eq "process"} {
                set differs [expr {$given ne $named}]
            } else {
                set differs [expr {![string is double -strict $given] || abs($given - $named) > 1e-9}]
            }
            if {$differs} {
                lappend problems "$name has $key $given, not the $named of its name"
            }
        }
    }
    set wanted [full]
    foreach name $wanted {
        if {$name ni $names} {
            lappend problems "$name is missing"
        }
    }
    foreach name $names {
        if {$name ni $wanted} {
            lappend problems "$name is not a corner of the full run"
        }
    }
    return [lmap problem $problems {string cat "$path: " $problem}]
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
