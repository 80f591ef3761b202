package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit report.tcl]

set scratch [fileutil::maketempdir -prefix driftaudit_write]

# HELPERS

# Fresh folder under the scratch folder, holding FILE with TEXT when TEXT is not empty
proc folder_with {name file text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} {
        fileutil::writeFile [file join $folder $file] $text
    }
    return $folder
}

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Names in FOLDER, sorted
proc names_in {folder} {
    return [lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]]
}

# Runs write_text in a tclsh of its own that cannot write FOLDER. Root ignores the mode
# bits, so under root the child runs as the user nobody.
proc write_locked {folder path lines} {
    file attributes $::scratch -permissions 0755
    file attributes $folder -permissions 0555
    set script [join [list \
        [list source [file join $::root lib driftaudit report.tcl]] \
        "set status \[[list catch [list ::driftaudit::report::write_text $path $lines] message]\]" \
        {puts $status} \
        {puts $message}] \n]
    set command [list [info nameofexecutable]]
    if {[exec id -u] == 0} {
        set command [list setpriv --reuid=65534 --regid=65534 --clear-groups {*}$command]
    }
    try {
        set output [exec {*}$command << $script 2>@1]
    } finally {
        file attributes $folder -permissions 0755
    }
    set lines [split $output \n]
    return [list [lindex $lines 0] [join [lrange $lines 1 end] \n]]
}

# WRITE
test write-lines {lines are joined by newlines and end in one, and the path is returned} -body {
    set folder [folder_with lines report.md ""]
    set path [file join $folder report.md]
    list [expr {[::driftaudit::report::write_text $path {{# tt} {} {| a |}}] eq $path}] [contents $path]
} -result [list 1 "# tt\n\n| a |\n"]

test write-nonewline {-nonewline writes the text exactly, with no newline added} -body {
    set folder [folder_with exact deck.sp ""]
    set path [file join $folder deck.sp]
    ::driftaudit::report::write_text -nonewline $path [list "* deck\n.end"]
    contents $path
} -result "* deck\n.end"

test write-replaces {a second write replaces the old file whole} -body {
    set folder [folder_with replaces measured.tcl "old record that is longer than the new one\n"]
    set path [file join $folder measured.tcl]
    ::driftaudit::report::write_text $path {new}
    contents $path
} -result "new\n"

test write-makes-folder {a missing folder is made} -body {
    set folder [folder_with makes "" ""]
    set path [file join $folder lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]
    ::driftaudit::report::write_text $path {library}
    contents $path
} -result "library\n"

test write-no-temporary {no temporary file is left beside the written one} -body {
    set folder [folder_with clean summary.md "old\n"]
    ::driftaudit::report::write_text [file join $folder summary.md] {new}
    names_in $folder
} -result summary.md

test write-own-temporary {the temporary name is this process's own, so another process's temporary file is left alone} -body {
    set folder [folder_with shared jobs.tcl "old\n"]
    set other [file join $folder jobs.tcl.1.new]
    fileutil::writeFile $other "half of another process's list"
    ::driftaudit::report::write_text [file join $folder jobs.tcl] {new}
    list [names_in $folder] [contents $other] [contents [file join $folder jobs.tcl]]
} -result [list {jobs.tcl jobs.tcl.1.new} "half of another process's list" "new\n"]

test write-arguments {a call without path and lines fails} -body {
    ::driftaudit::report::write_text -nonewline only
} -returnCodes error -result {wrong # args: should be "write_text ?-nonewline? path lines"}

# FAILED WRITES
test write-locked-folder {a folder that cannot be written fails the write, names the path and keeps the old file} -body {
    set folder [folder_with locked lpflow.lib "old library\n"]
    set path [file join $folder lpflow.lib]
    lassign [write_locked $folder $path {new library}] status message
    list $status [string match "$path not written: *permission denied" $message] \
        [contents $path] [names_in $folder]
} -result [list 1 1 "old library\n" lpflow.lib]

test write-close-fails {a write whose data cannot be flushed fails, names the path, keeps the old file and deletes the temporary file} -constraints unix -body {
    set folder [folder_with full cycle.sp "old deck\n"]
    set path [file join $folder cycle.sp]

    # The temporary name leads to /dev/full, so the flush at close finds no space
    file link -symbolic $path.[pid].new /dev/full
    set status [catch {::driftaudit::report::write_text $path {new deck}} message]
    list $status [string match "$path not written: *no space left on device" $message] \
        [contents $path] [names_in $folder]
} -result [list 1 1 "old deck\n" cycle.sp]

test write-rename-fails {a write that cannot be renamed into place fails, names the path and deletes the temporary file} -body {
    set folder [folder_with rename "" ""]
    set path [file join $folder report.md]
    file mkdir [file join $path inner]
    set status [catch {::driftaudit::report::write_text $path {text}} message]
    list $status [string match "$path not written: *" $message] [names_in $folder] [file isdirectory [file join $path inner]]
} -result [list 1 1 report.md 1]

test write-no-folder {a folder that cannot be made fails the write and names the path} -body {
    set folder [folder_with blocked block "a file, not a folder\n"]
    set path [file join $folder block lib.lib]
    set status [catch {::driftaudit::report::write_text $path {text}} message]
    list $status [string match "$path not written: *" $message] [names_in $folder] [contents [file join $folder block]]
} -result [list 1 1 block "a file, not a folder\n"]

file delete -force $scratch
cleanupTests
