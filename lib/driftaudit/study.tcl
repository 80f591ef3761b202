package require csv

namespace eval ::driftaudit::study {
    namespace export run

    variable columns {figure corner cell arc edge slew_ns load_pf value unit kit note}
}

# CONTEXT
# What every section reads: the characterised corners, the described cells, the left-out
# rows, the drift run and each corner's two libraries, parsed once.
proc ::driftaudit::study::context {options workers} {
    set build [dict get $options build]
    set context [dict create \
        build $build \
        corners [dict get $options corners] \
        cells [dict get $options cells] \
        leftout [::driftaudit::leftout::read [dict get $options leftout]] \
        drift [file join $build signoff drift report.json] \
        models [file join $build signoff drift models] \
        out [file join $build report] \
        workers $workers]
    set libraries [dict create]
    foreach corner [dict get $options corners] {
        set ours [file join $build lib-all $corner [::driftaudit::report::libname $corner]]
        if {![file readable $ours]} {
            return -code error "no written library $ours for corner $corner; run bin/driftaudit characterise first"
        }
        dict set libraries $corner ours [::driftaudit::liberty::read $ours [dict get $options cells]]
        dict set libraries $corner kit [::driftaudit::liberty::read \
            [::driftaudit::corners::libfile $corner] [dict get $options cells]]
    }
    dict set context libraries $libraries
    return $context
}

# A part that signoff/left_out keeps out of build/lib is still reported, marked.
proc ::driftaudit::study::left_out {context cell corner} {
    set rows [dict get $context leftout]
    return [expr {$corner in [::driftaudit::leftout::corners $rows]
        || $cell in [::driftaudit::leftout::cells $rows $corner]}]
}

proc ::driftaudit::study::section {lines rows findings {failed {}}} {
    return [dict create lines $lines rows $rows findings $findings failed $failed]
}

# ENVELOPE SHARE

# WORST DELAY

# DRIFT BY ARC CLASS

# LEAKAGE AT THE HOT END

# REPORT
proc ::driftaudit::study::run {options workers} {
    set context [context $options $workers]
    set out [dict get $context out]
    error "study: not built"
}
