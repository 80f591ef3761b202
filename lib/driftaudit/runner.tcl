package require csv

namespace eval ::driftaudit::runner {
    namespace export run workers startup tally book tally_file save_tally

    variable state

    # Analyses of the command so far
    variable tally
    array set tally {processes 0 transients 0 dc_points 0 failed 0}

    variable tally_columns {command corners processes transients dc_points failed}
}

proc ::driftaudit::runner::workers {requested} {
    if {$requested ne "" && $requested ne "auto"} {
        if {![string is integer -strict $requested] || $requested < 1} {
            return -code error "-jobs wants a whole number of at least 1, not '$requested'"
        }
        return $requested
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return -code error "nproc gave no core count; give -jobs N"
    }
    return $count
}

# JOB POOL
# Each ngspice process runs in FOLDER/run/WORKER on one thread. The result is the exit
# status of every job by name. Every job states the transients and DC points its deck
# runs, and the pool adds them to the tally of the command.
proc ::driftaudit::runner::run {jobs workers {label jobs}} {
    variable state
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    foreach job $jobs {
        counts $job
    }
    set startup [startup_text]
    set ::env(OMP_NUM_THREADS) 1

    array unset state
    set state(startup) $startup
    set state(queue) $jobs
    set state(total) [llength $jobs]
    set state(done) 0
    set state(running) 0
    set state(free) {}
    set state(label) $label
    set state(result) [dict create]
    set state(reported) -1
    for {set worker 1} {$worker <= $workers} {incr worker} {
        lappend state(free) $worker
    }

    if {$state(total) == 0} {
        return [dict create]
    }
    start_more
    while {$state(done) < $state(total)} {
        vwait ::driftaudit::runner::state(done)
        progress
    }

    set transients 0
    set dc_points 0
    set failed 0
    foreach job $jobs {
        lassign [counts $job] count points
        incr transients $count
        incr dc_points $points
        if {[dict get $state(result) [dict get $job name]] != 0} {
            incr failed
        }
    }
    book [llength $jobs] $transients $dc_points $failed
    puts stderr "$label: [llength $jobs] ngspice processes, $transients transients, $dc_points DC points, $failed failed"
    return $state(result)
}

# COUNTS
# Transients and DC points of a job, which must be whole numbers of at least 0
proc ::driftaudit::runner::counts {job} {
    set name [expr {[dict exists $job name] ? [dict get $job name] : "without a name"}]
    set counts {}
    foreach key {transients dc_points} {
        if {![dict exists $job $key]} {
            return -code error "job $name states no $key"
        }
        set value [dict get $job $key]
        if {![string is entier -strict $value] || $value < 0} {
            return -code error "job $name has $key '$value', not a whole number of at least 0"
        }
        lappend counts $value
    }
    return $counts
}

# KIT START-UP
# Every run folder gets the kit's start-up file as .spiceinit, because ngspice reads the
# one in its working folder and no other. Its ngbehavior=hsa is what puts a pfet_01v8_hvt
# of W = 1.0 um, the kit's usual pull-up, in the wider of the two bins that meet there.
# Without it the narrower bin is taken, which gives about 2.6 % less current at
# ff_n40C_1v95 (runner-kit-mode-pfet).
proc ::driftaudit::runner::startup_text {} {
    set path [::driftaudit::models::startup]
    if {![file isfile $path] || [catch {open $path r} channel]} {
        return -code error "the kit's ngspice start-up file $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::driftaudit::runner::startup {folder {text ""}} {
    if {$text eq ""} {
        set text [startup_text]
    }
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    close $channel
}

proc ::driftaudit::runner::book {processes transients dc_points failed} {
    variable tally
    foreach key {processes transients dc_points failed} {
        incr tally($key) [set $key]
    }
}

proc ::driftaudit::runner::tally {} {
    variable tally
    set counts [dict create]
    foreach key {processes transients dc_points failed} {
        dict set counts $key $tally($key)
    }
    return $counts
}

proc ::driftaudit::runner::tally_reset {} {
    variable tally
    array set tally {processes 0 transients 0 dc_points 0 failed 0}
}

# One row of BUILD/report/ngspice.csv per command. A file whose header is not ours is
# refused rather than appended to, because its rows could not be read back.
proc ::driftaudit::runner::tally_file {build} {
    variable tally_columns
    set path [file join $build report ngspice.csv]
    if {[file exists $path]} {
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {$first ne [join $tally_columns ,]} {
            return -code error "$path begins with '$first', not the header [join $tally_columns ,]"
        }
    }
    return $path
}

proc ::driftaudit::runner::save_tally {build command corners} {
    variable tally
    variable tally_columns
    set path [tally_file $build]
    set fresh [expr {![file exists $path]}]
    set row [list $command [join $corners " "]]
    foreach key [lrange $tally_columns 2 end] {
        lappend row $tally($key)
    }
    file mkdir [file dirname $path]
    set channel [open $path a]
    if {$fresh} {
        puts $channel [join $tally_columns ,]
    }
    puts $channel [::csv::join $row]
    close $channel
    return $path
}

proc ::driftaudit::runner::start_more {} {
    variable state
    while {[llength $state(queue)] > 0 && [llength $state(free)] > 0} {
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        set worker [lindex $state(free) 0]
        set state(free) [lrange $state(free) 1 end]

        set folder [file join [dict get $job folder] run $worker]
        startup $folder $state(startup)
        set deck [file normalize [dict get $job deck]]
        set log [file normalize [dict get $job log]]
        file mkdir [file dirname $log]
        set command "cd [shell_quote $folder] && exec ngspice -b [shell_quote $deck] > [shell_quote $log] 2>&1"
        set channel [open [list | sh -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::driftaudit::runner::finished $channel $worker [dict get $job name]]
        incr state(running)
    }
}

proc ::driftaudit::runner::finished {channel worker name} {
    variable state
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    dict set state(result) $name $status
    lappend state(free) $worker
    incr state(running) -1
    start_more
    incr state(done)
}

proc ::driftaudit::runner::progress {} {
    variable state
    set done $state(done)
    set total $state(total)
    set step [expr {max(1, $total / 20)}]
    if {$done == $total || $done - $state(reported) >= $step} {
        puts stderr "$state(label): $done done, [expr {$total - $done}] left"
        set state(reported) $done
    }
}

proc ::driftaudit::runner::shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

# SIMULATION PASSES
proc ::driftaudit::runner::passes {contexts tasks workers} {
    set pass 0
    while 1 {
        set jobs {}
        set owners [dict create]
        for {set index 0} {$index < [llength $tasks]} {incr index} {
            set task [lindex $tasks $index]
            if {[dict get $task failed] ne "" || [dict get $task done]} continue
            if {[llength [dict get $task pending]] == 0} {
                if {[::driftaudit::plan::kind $task] eq "arc"} {
                    set task [::driftaudit::table::refine_arc $task]
                } else {
                    dict set task done 1
                }
                lset tasks $index $task
                if {[dict get $task done]} continue
            }
            dict set task pass $pass
            set context [dict get $contexts [dict get $task corner]]
            lassign [::driftaudit::decks::job $context $task] job task
            lset tasks $index $task
            lappend jobs $job
            dict set owners [dict get $job name] $index
        }
        if {[llength $jobs] == 0} break
        set processes [::driftaudit::decks::merge $jobs $pass]
        set listed [dict create]
        foreach process $processes {
            set task [lindex $tasks [dict get $owners [dict get [lindex [parts $process] 0] name]]]
            dict lappend listed [dict get $task corner] $process
        }
        dict for {corner added} $listed {
            ::driftaudit::decks::save_jobs [dict get $contexts $corner] $added $pass
        }
        set statuses [::driftaudit::runner::run $processes $workers "pass $pass"]
        foreach process $processes {
            set status [dict get $statuses [dict get $process name]]
            if {[dict exists $process parts]} {
                set problems [cut $process $status]
            } else {
                set problems [dict create [dict get $process name] ""]
            }
            foreach job [parts $process] {
                set index [dict get $owners [dict get $job name]]
                set task [lindex $tasks $index]
                set context [dict get $contexts [dict get $task corner]]
                if {[dict get $problems [dict get $job name]] ne ""} {
                    dict set task failed [dict get $problems [dict get $job name]]
                } else {
                    set task [::driftaudit::measure::collect $task $job $status [dict get $context header]]
                }
                lset tasks $index $task
            }
        }
        incr pass
    }
    return $tasks
}

# Table jobs of a process
proc ::driftaudit::runner::parts {process} {
    if {[dict exists $process parts]} {
        return [dict get $process parts]
    }
    return [list $process]
}

# MERGED LOGS
# The log of a merged job is cut into one log per part: the lines before the first block,
# then the part's own block. A part whose block is missing or echoed twice fails by name,
# and so does every part of a process that exited with an error. The result gives each
# part's failure, or "" where its log was written.
proc ::driftaudit::runner::cut {job status} {
    set name [dict get $job name]
    set parts [dict get $job parts]
    set problems [dict create]
    set log [dict get $job log]
    if {$status != 0} {
        foreach part $parts {
            dict set problems [dict get $part name] \
                "job [dict get $part name]: ngspice exited with status $status in the merged job $name"
        }
        return $problems
    }
    if {![file readable $log]} {
        foreach part $parts {
            dict set problems [dict get $part name] "job [dict get $part name]: no log $log of the merged job $name"
        }
        return $problems
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    set before {}
    set blocks [dict create]
    set twice {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^\s*DA deck (\S+)\s*$} $line -> current]} {
            if {[dict exists $blocks $current]} {
                lappend twice $current
            }
            dict set blocks $current {}
            continue
        }
        if {$current eq ""} {
            lappend before $line
        } else {
            dict lappend blocks $current $line
        }
    }

    foreach part $parts {
        set part_name [dict get $part name]
        set block [file rootname [file tail [dict get $part deck]]]
        file delete [dict get $part log]
        if {$block in $twice} {
            dict set problems $part_name "job $part_name: block $block appears twice in $log of the merged job $name"
        } elseif {![dict exists $blocks $block]} {
            dict set problems $part_name "job $part_name: no block $block in $log of the merged job $name"
        } else {
            ::driftaudit::report::write_text [dict get $part log] [concat $before [dict get $blocks $block]]
            dict set problems $part_name ""
        }
    }
    return $problems
}
