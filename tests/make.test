package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [fileutil::maketempdir -prefix driftaudit_make]

# FULL RUN
# Subcommands of bin/driftaudit that a script's stages run, each with its words
proc stage_commands {script} {
    set commands {}
    set text [string map [list "\\\n" " "] [fileutil::cat [file join $::root $script]]]
    foreach line [split $text \n] {
        if {[regexp {^stage "[^"]+" (.*)$} $line -> words]} {
            set index [lsearch $words bin/driftaudit]
            if {$index >= 0} {
                dict lappend commands [lindex $words $index+1] [lrange $words $index+2 end]
            }
        }
    }
    return $commands
}

test make-full-recipe {make full checks the packages and runs bin/full, with the default JOBS when the caller sets none} -body {
    lmap line [split [exec env -u JOBS -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -n -C $root full] \n] {string trim $line}
} -result {bin/setup {JOBS=auto bin/full}}

test make-full-stages {bin/full runs the CI sample's own stages on every corner, and the one-corner cycle check and the kit audit only in CI} -body {
    set sample [stage_commands tests/run]
    set full [stage_commands bin/full]
    set differences {}
    dict for {command words} $sample {
        if {$command in {cycle audit}} continue
        if {![dict exists $full $command]} {
            lappend differences "$command is missing"
        } elseif {$command ni {synth corners} && [lsearch -all [concat {*}[dict get $full $command]] full] eq ""} {
            lappend differences "$command lacks -corners full"
        }
    }
    list [lsort [dict keys $full]] $differences
} -result {{centres characterise corners crosscheck leftout pgaudit rails report study synth} {}}

# DEBIAN PACKAGES
# Exit status of bin/setup and what it prints, run with ENVIRONMENT added
proc setup {environment args} {
    set command [list env {*}$environment [file join $::root bin setup] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error "bin/setup did not run: $output"
    }
    return [list [lindex $code 2] [lindex [split $output \n] 0]]
}

# The recipe lines that make would run for TARGET
proc recipe {target} {
    split [exec make --no-print-directory -n -C $::root $target] \n
}

test make-setup-list {the package list stands in bin/setup alone, and .ci/run and every Tcl target call bin/setup first} -body {
    set packages [exec [file join $root bin setup] -list]
    set written {}
    foreach file {Makefile .ci/run tests/run} {
        set text [fileutil::cat [file join $root $file]]
        foreach word [concat $packages apt-get dpkg] {
            if {$word ne "make" && [string first $word $text] >= 0} {
                lappend written "$file: $word"
            }
        }
    }
    list $packages $written [regexp -line {^if ! bin/setup} [fileutil::cat [file join $root .ci run]]] \
        [lmap target {characterise test unit leftout} {lindex [recipe $target] 0}]
} -result {{tcl8.6 tcllib make gnuplot-nox} {} 1 {bin/setup bin/setup bin/setup bin/setup}}

test make-setup-present {with every package installed the check prints nothing and passes} -body {
    setup {}
} -result {0 {}}

test make-setup-dry {a made-up package makes the dry run name the apt-get commands and fail} -body {
    setup {} -n nokit
} -result {1 {setup: nokit must be installed, with apt-get update and apt-get install -y nokit}}

test make-setup-dry-order {only the missing package is named, before or after an installed one} -body {
    list [setup {} -n tcl8.6 nokit] [setup {} -n nokit tcl8.6]
} -result {{1 {setup: nokit must be installed, with apt-get update and apt-get install -y nokit}} {1 {setup: nokit must be installed, with apt-get update and apt-get install -y nokit}}}

test make-setup-no-apt {a missing package without apt-get fails with a sentence} -body {
    setup [list APT_GET=[file join $scratch apt-get]] nokit
} -result [list 1 "setup: nokit must be installed, but [file join $scratch apt-get] is not on this machine. Install nokit by hand."]

# Run as nobody when the tests run as root
test make-setup-not-root {a missing package fails with a sentence when the check is not root} -body {
    set user [expr {[exec id -u] == 0 ? {setpriv --reuid=65534 --regid=65534 --clear-groups} : {}}]
    set command [list {*}$user [file join $root bin setup] nokit]
    list [catch {exec {*}$command 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {setup: nokit must be installed, but only root can run apt-get. Run sudo bin/setup, or install nokit by hand.}}

test make-setup-no-dpkg {without dpkg-query the check fails with a sentence} -body {
    list [catch {exec env PATH=[file join $scratch empty] [auto_execok bash] [file join $root bin setup] 2>@1} output] \
        [lindex [split $output \n] 0]
} -result {1 {setup: dpkg-query is not on this machine, so tcl8.6 tcllib make gnuplot-nox cannot be checked. Install them by hand.}}

test make-setup-option {an unknown option prints the usage} -body {
    setup {} -x
} -result {2 {usage: bin/setup ?-list? ?-n? ?PACKAGE ...?}}

file delete -force $scratch
cleanupTests
