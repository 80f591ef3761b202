package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [fileutil::maketempdir -prefix driftaudit_make]

# A copy of the Makefile beside a pending list of the given text
proc scratch_copy {name pending} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder signoff]
    file copy [file join $::root Makefile] $folder
    fileutil::writeFile [file join $folder signoff pending] $pending
    return $folder
}

# Exit status of make and the first line it prints
proc make_full {folder} {
    if {[catch {exec make --no-print-directory -s -C $folder full 2>@1} output options] == 0} {
        return [list 0 [lindex [split $output \n] 0]]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error "make did not run: $output"
    }
    return [list [lindex $code 2] [lindex [split $output \n] 0]]
}

# FULL RUN
test make-full-pending {make full fails and prints its pending row} -body {
    make_full [scratch_copy pending [fileutil::cat [file join $root signoff pending]]]
} -result {2 {make full: the full run stands on signoff/pending as own:corners:full, not built: the other 12 shipped corners (make full, signoff/driftaudit-full.toml)}}

test make-full-no-row {make full fails when the pending list lacks its row} -body {
    make_full [scratch_copy no_row "own:report:figures   not built: envelope share\n"]
} -result {2 {make full: the full run is not built, and signoff/pending has no row own:corners:full}}

test make-full-prefix {a row whose key only begins with own:corners:full is not its row} -body {
    make_full [scratch_copy prefix "own:corners:fuller   not built: a row of another part\n"]
} -result {2 {make full: the full run is not built, and signoff/pending has no row own:corners:full}}

test make-full-no-list {make full fails when there is no pending list} -body {
    set folder [file join $scratch no_list]
    file mkdir $folder
    file copy [file join $root Makefile] $folder
    make_full $folder
} -result {2 {make full: the full run is not built, and signoff/pending cannot be read}}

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
