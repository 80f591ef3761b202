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

file delete -force $scratch
cleanupTests
