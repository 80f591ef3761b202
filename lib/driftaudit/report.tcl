namespace eval ::driftaudit::report {
    namespace export write_libraries summaries load_measured
}

proc ::driftaudit::report::load_measured {options} {
    set measured [dict create]
    foreach corner [dict get $options corners] {
        set path [file join [dict get $options build] $corner measured.tcl]
        if {![file readable $path]} {
            return -code error "no measurements for $corner ($path); run characterise first"
        }
        set channel [open $path r]
        dict set measured $corner [read $channel]
        close $channel
    }
    return $measured
}

proc ::driftaudit::report::libname {corner} {
    return lpflow__$corner.lib
}

# WRITE
# Every measured cell of every corner goes to build/lib-all, and the same less what
# signoff/left_out lists to build/lib. A cell with a failed job goes to neither.
# Returns 1 when any cell failed.
proc ::driftaudit::report::write_libraries {options measured command} {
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
                puts stderr "$corner: $cell was not measured"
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

        set allpath [file join $build lib-all $corner [libname $corner]]
        set path [file join $build lib $corner [libname $corner]]
        file delete -force [file dirname $path] [file dirname $allpath]
        if {[llength $all] > 0} {
            ::driftaudit::writer::library $allpath $header $record $all $done $command
        }
        if {[llength $written] > 0} {
            ::driftaudit::writer::library $path $header $record $written $done $command
        }
    }
    return $any_failed
}

# SUMMARY
# One screen per corner: what was measured, refined, written and left out.
proc ::driftaudit::report::summaries {options} {
    set build [dict get $options build]
    set rows [::driftaudit::leftout::read [dict get $options leftout]]
    set measured [load_measured $options]
    file mkdir [file join $build report]
    foreach corner [dict get $options corners] {
        set record [::driftaudit::corners::get $corner]
        set done [dict get $measured $corner]
        set lines {}
        lappend lines "# $corner" ""
        lappend lines [format "Process %s, VPWR %.2f V, shifter input rail %.2f V, %d C. Grids and window sizes from %s." \
            [dict get $record process] [dict get $record vdd] [dict get $record vlow] \
            [dict get $record temp] [dict get $record anchor]]
        if {[dict get $record temp] > 125} {
            lappend lines "" "This corner lies above 125 C, so every figure of it is a model extrapolation."
        }
        lappend lines "" "| cell | status | tables | points added | centres over half the bound | written |" "|---|---|---|---|---|---|"
        set out_corner [expr {$corner in [::driftaudit::leftout::corners $rows]}]
        set out_cells [::driftaudit::leftout::cells $rows $corner]
        foreach cell [dict get $options cells] {
            if {![dict exists $done $cell]} {
                lappend lines "| $cell | not measured | | | | no |"
                continue
            }
            set status [dict get $done $cell status]
            set tables 0
            set added 0
            set unresolved 0
            foreach arc [dict get $done $cell arcs] {
                incr tables 2
                incr added [llength [dict get $arc added]]
                incr unresolved [llength [dict get $arc unresolved]]
            }
            set written [expr {$status eq "ok" && !$out_corner && $cell ni $out_cells ? "yes" : "no"}]
            lappend lines "| $cell | $status | $tables | $added | $unresolved | $written |"
        }
        foreach row $rows {
            set part [dict get $row part]
            if {$part eq $corner || [string match */$corner $part]} {
                lappend lines "" "Left out: $part, [dict get $row gate] [dict get $row error_pct] % ([dict get $row run])."
            }
        }
        foreach cell [dict get $options cells] {
            if {[dict exists $done $cell failures]} {
                foreach failure [dict get $done $cell failures] {
                    lappend lines "" "Failed: $failure"
                }
            }
        }
        set path [file join $build report $corner.md]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        puts [join $lines \n]
        puts ""
    }
}
