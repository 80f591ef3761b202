package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit corners.tcl]
source [file join $root lib driftaudit models.tcl]

set cases [file join $root tests cases netlist]
set caselib [file join $cases models.lib.spice]
set scratch [fileutil::maketempdir -prefix driftaudit_models]

# HELPERS
# Runs SCRIPT with PDK_ROOT set to VALUE, or unset when VALUE is the word unset
proc with_pdk_root {value script} {
    set saved [array get ::env PDK_ROOT]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

proc fet_parameters {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^\.include\s+"?(.*?)"?$} $line -> path]
                && [string match parameters_fet_*.spice [file tail $path]]} {
            lappend found [file tail $path]
        }
    }
    return $found
}

proc include_paths {lines} {
    set paths {}
    foreach line $lines {
        if {[regexp {^\.include\s+"?(.*?)"?$} $line -> path]} {
            lappend paths $path
        }
    }
    return $paths
}

proc b1_deck {models geometry} {
    return [join [list \
        "B1 nfet_01v8 drain current at Vgs = Vds = 1.6 V" \
        $models \
        ".temp 27" \
        "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 $geometry" \
        "Vd d 0 1.6" \
        "Vg g 0 1.6" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print -i(Vd)" \
        ".endc" \
        ".end"] \n]
}

# Runs one deck in the scratch folder and returns the drain current in A. Error text
# from ngspice fails the run even when a current was printed.
proc drain_current {name deck {ngspice ngspice}} {
    set command [auto_execok $ngspice]
    if {$command eq ""} {
        return -code error "ngspice not found as $ngspice"
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set deckfile [file join $folder $name.sp]
    fileutil::writeFile $deckfile $deck\n
    set outfile [file join $folder $name.out]
    set errfile [file join $folder $name.err]
    set status [catch {
        exec -ignorestderr {*}$command -b $deckfile > $outfile 2> $errfile
    } message]
    set out [fileutil::cat $outfile]
    set err [fileutil::cat $errfile]
    if {$status} {
        return -code error "ngspice failed on $name: $message\n$err"
    }
    set errors [regexp -all -inline -line -nocase {^.*\merror\M.*$} "$out\n$err"]
    if {[llength $errors]} {
        return -code error "ngspice reported on $name: [join $errors \n]"
    }
    set values [regexp -all -inline -line {^-i\(vd\)\s*=\s*(\S+)\s*$} $out]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        return -code error "no drain current in the output of $name"
    }
    return [lindex $values 1]
}

# One ngspice run per route and process, kept for the tests that compare them.
proc b1_current {route process} {
    global b1
    if {![info exists b1($route,$process)]} {
        switch -- $route {
            direct  { set models [::driftaudit::models::text $process] }
            library { set models ".lib [::driftaudit::models::libfile] $process" }
        }
        set b1($route,$process) [drain_current b1_${route}_$process \
                [b1_deck $models "w=1 l=0.15"]]
    }
    return $b1($route,$process)
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# SECTION CONTENTS
test models-1.1 {tt loads parameters_fet_tt and no other fet parameter file} -body {
    fet_parameters [::driftaudit::models::lines tt]
} -result parameters_fet_tt.spice

test models-1.2 {ss loads parameters_fet_ss and no other fet parameter file} -body {
    fet_parameters [::driftaudit::models::lines ss]
} -result parameters_fet_ss.spice

test models-1.3 {ff loads parameters_fet_ff and no other fet parameter file} -body {
    fet_parameters [::driftaudit::models::lines ff]
} -result parameters_fet_ff.spice

test models-1.4 {sf and fs sections are accepted} -body {
    list [fet_parameters [::driftaudit::models::lines sf]] \
            [fet_parameters [::driftaudit::models::lines fs]]
} -result {parameters_fet_sf.spice parameters_fet_fs.spice}

test models-1.5 {every include is absolute and names a file that exists} -body {
    set bad {}
    foreach process {tt ss ff sf fs} {
        set paths [include_paths [::driftaudit::models::lines $process]]
        if {![llength $paths]} {
            lappend bad "$process has no include"
        }
        foreach path $paths {
            if {[file pathtype $path] ne "absolute" || ![file isfile $path]} {
                lappend bad "$process $path"
            }
        }
    }
    set bad
} -result {}

test models-1.6 {no section reads test.spice, a .lib line or an .end line} -body {
    set bad {}
    foreach process {tt ss ff} {
        foreach line [::driftaudit::models::lines $process] {
            if {[string match *test.spice* $line] || [regexp -nocase {^\.(lib|end)\M} $line]} {
                lappend bad "$process $line"
            }
        }
    }
    set bad
} -result {}

test models-1.7 {every line is a .param or an .include} -body {
    set bad {}
    foreach line [::driftaudit::models::lines tt] {
        if {![regexp {^\.(param|include) } $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test models-1.8 {tt keeps the five section parameters first and in file order} -body {
    lrange [::driftaudit::models::lines tt] 0 4
} -result {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}}

test models-1.9 {ss loads the ss discrete corner file} -body {
    lmap path [include_paths [::driftaudit::models::lines ss]] {
        if {[file tail [file dirname $path]] ne "corners"} continue
        file tail $path
    }
} -result ss.spice

test models-1.10 {text is the lines joined by newlines} -body {
    string equal [::driftaudit::models::text ff] [join [::driftaudit::models::lines ff] \n]
} -result 1

test models-1.11 {a hand-written section resolves bare and quoted includes next to the library} -body {
    ::driftaudit::models::lines good $caselib
} -result [list {.param corner_factor=1} \
        ".include [file join $cases case_parameters.spice]" \
        ".include [file join $cases case_parameters.spice]"]

# FAULTS
test models-2.1 {an unknown process fails} -body {
    ::driftaudit::models::lines nokit
} -returnCodes error -match glob -result {no section .lib nokit in *sky130.lib.spice}

test models-2.2 {a process name that only prefixes a section fails} -body {
    ::driftaudit::models::lines tt_m
} -returnCodes error -match glob -result {no section .lib tt_m in *}

test models-2.3 {a missing library file fails} -body {
    ::driftaudit::models::lines tt [file join $scratch nokit.lib.spice]
} -returnCodes error -match glob -result {model library *nokit.lib.spice not found}

test models-2.4 {an unset PDK_ROOT reads the models under /opt/pdk} -body {
    with_pdk_root unset {::driftaudit::models::libfile}
} -result /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice

test models-2.11 {an empty PDK_ROOT fails} -body {
    with_pdk_root "" {::driftaudit::models::lines tt}
} -returnCodes error -result {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}

test models-2.5 {an include of a missing file fails with its line} -body {
    ::driftaudit::models::lines missing $caselib
} -returnCodes error -match glob -result {*models.lib.spice:12: included file *parameters_absent.spice not found}

test models-2.6 {a section without an include fails} -body {
    ::driftaudit::models::lines bare $caselib
} -returnCodes error -match glob -result {*section .lib bare includes no file}

test models-2.7 {a line other than .param or .include fails with its line} -body {
    ::driftaudit::models::lines nested $caselib
} -returnCodes error -match glob -result {*models.lib.spice:21: unparsed line in section .lib nested: .lib models.lib.spice good}

test models-2.8 {an .endl naming another section fails} -body {
    ::driftaudit::models::lines crossed $caselib
} -returnCodes error -match glob -result {*models.lib.spice:26: .endl good closes section .lib crossed}

test models-2.9 {a section defined twice fails} -body {
    ::driftaudit::models::lines twice $caselib
} -returnCodes error -match glob -result {*models.lib.spice:32: section .lib twice appears twice}

test models-2.10 {a section without .endl fails} -body {
    ::driftaudit::models::lines open $caselib
} -returnCodes error -match glob -result {*section .lib open has no .endl}

# B1 DEVICE CURRENT
foreach process {tt ss ff} number {1 2 3} {
    test models-3.$number "$process drain current by direct includes and by .lib agree within 0.1 %" -body {
        set direct [b1_current direct $process]
        set library [b1_current library $process]
        expr {$direct > 0 && [relative $direct $library] < 0.001}
    } -result 1
}

test models-3.4 {tt and ss drain currents differ by more than 5 %} -body {
    expr {[relative [b1_current direct tt] [b1_current direct ss]] > 0.05}
} -result 1

test models-3.5 {ff drain current exceeds tt by more than 5 %} -body {
    expr {[b1_current direct ff] > 1.05 * [b1_current direct tt]}
} -result 1

test models-3.6 {tt drain current is within 1 % of 365.5 uA} -body {
    expr {[relative [b1_current direct tt] 365.5e-6] < 0.01}
} -result 1

test models-3.7 {the kit's own units (w=1e+06u l=150000u) give the tt current of w=1 l=0.15} -body {
    set kit [drain_current b1_kit_units \
            [b1_deck [::driftaudit::models::text tt] "w=1e+06u l=150000u"]]
    expr {[relative $kit [b1_current direct tt]] < 1e-6}
} -result 1

test models-3.8 {a deck with an unknown device model fails} -body {
    drain_current b1_nokit_model [string map {sky130_fd_pr__nfet_01v8 nokit} \
            [b1_deck [::driftaudit::models::text tt] "w=1 l=0.15"]]
} -returnCodes error -match glob -result {ngspice *on b1_nokit_model*}

test models-3.9 {a missing ngspice fails} -body {
    drain_current b1_no_simulator [b1_deck "" "w=1 l=0.15"] [file join $scratch ngspice]
} -returnCodes error -match glob -result {ngspice not found as *}

# MEASURED CURRENTS
foreach process {tt ss ff} {
    foreach route {direct library} {
        if {[info exists b1($route,$process)]} {
            puts [::format "B1 %-2s %-7s %8.2f uA" $process $route [expr {$b1($route,$process) * 1e6}]]
        }
    }
}

file delete -force $scratch
cleanupTests
