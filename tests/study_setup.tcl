package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set scratch [fileutil::maketempdir -prefix driftaudit_study]

# Case libraries of the envelope and worst-delay sections
set envelope [file join $root tests cases study envelope]
set pair {case_buffer case_inverter}

proc case_lib {name} {
    return [::driftaudit::liberty::read [file join $::envelope $name] $::pair]
}

# A copy of ours.lib with MAPPING applied, in the scratch folder
proc variant {name mapping} {
    set path [file join $::scratch $name]
    fileutil::writeFile $path [string map $mapping [fileutil::cat [file join $::envelope ours.lib]]]
    return $path
}

# A context of one corner on two case libraries
proc case_context {corner ours kit {leftout {}}} {
    return [dict create build $::scratch corners [list $corner] cells $::pair leftout $leftout \
        out [file join $::scratch report] workers 1 \
        libraries [dict create $corner [dict create ours [case_lib $ours] kit [case_lib $kit]]]]
}

proc row_of {section figure cell} {
    foreach row [dict get $section rows] {
        if {[dict get $row figure] eq $figure && [dict get $row cell] eq $cell} {
            return $row
        }
    }
    return "no $figure row of $cell"
}

proc line_of {section pattern} {
    return [lsearch -all -inline -glob [dict get $section lines] $pattern]
}

# Numbers within SHARE of EXPECTED
proc near {expected actual {share 1e-9}} {
    expr {abs($expected - $actual) <= $share * abs($expected)}
}
