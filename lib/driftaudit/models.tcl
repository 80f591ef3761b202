namespace eval ::driftaudit::models {
    namespace export libfile startup lines text
}

# MODEL LIBRARY
proc ::driftaudit::models::libfile {} {
    return [file join [::driftaudit::corners::pdk_root] sky130A libs.tech combined sky130.lib.spice]
}

# The kit's ngspice start-up file for these models, which every run reads as .spiceinit
proc ::driftaudit::models::startup {} {
    return [file join [::driftaudit::corners::pdk_root] sky130A libs.tech combined spinit]
}

# PROCESS SECTION
# Decks copy the section's .param and .include lines instead of `.lib FILE PROCESS`,
# which loads about 20 times slower in every ngspice process. A glob over continuous/
# must never be used, because the five parameters_fet files all load and the last one
# read wins without a warning (an ss deck then simulates tt devices).
proc ::driftaudit::models::lines {process {libfile ""}} {
    if {$libfile eq ""} {
        set libfile [libfile]
    }
    if {![file isfile $libfile]} {
        return -code error "model library $libfile not found"
    }
    set folder [file dirname [file normalize $libfile]]
    set handle [open $libfile r]
    set body [split [read $handle] \n]
    close $handle
    set start [find_section $body $process $libfile]
    return [copy_section $body $start $process $libfile $folder]
}

# Index of the .lib line of the section
proc ::driftaudit::models::find_section {body process libfile} {
    set start -1
    set index 0
    foreach line $body {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $process]} {
            if {$start >= 0} {
                return -code error "$libfile:[expr {$index + 1}]: section .lib $process appears twice"
            }
            set start $index
        }
        incr index
    }
    if {$start < 0} {
        return -code error "no section .lib $process in $libfile"
    }
    return $start
}

# The .param and .include lines from START up to the .endl
proc ::driftaudit::models::copy_section {body start process libfile folder} {
    set result {}
    set includes 0
    set closed 0
    for {set index [expr {$start + 1}]} {$index < [llength $body]} {incr index} {
        set line [string trim [lindex $body $index]]
        set where "$libfile:[expr {$index + 1}]"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.endl(?:\s+(\S+))?$} $line -> name]} {
            if {$name ne "" && ![string equal -nocase $name $process]} {
                return -code error "$where: .endl $name closes section .lib $process"
            }
            set closed 1
            break
        }
        if {[regexp -nocase {^\.param\s+\S} $line]} {
            lappend result $line
            continue
        }
        if {[regexp -nocase {^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))$} $line -> double single bare]} {
            lappend result [include_line $where [file join $folder "$double$single$bare"]]
            incr includes
            continue
        }
        return -code error "$where: unparsed line in section .lib $process: $line"
    }
    if {!$closed} {
        return -code error "$libfile: section .lib $process has no .endl"
    }
    if {$includes == 0} {
        return -code error "$libfile: section .lib $process includes no file"
    }
    return $result
}

proc ::driftaudit::models::include_line {where file} {
    set path [file normalize $file]
    if {![file isfile $path]} {
        return -code error "$where: included file $path not found"
    }
    if {[regexp {\s} $path]} {
        return ".include \"$path\""
    }
    return ".include $path"
}

proc ::driftaudit::models::text {process {libfile ""}} {
    return [join [lines $process $libfile] \n]
}
