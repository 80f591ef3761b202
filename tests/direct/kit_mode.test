package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set corner ff_n40C_1v95
set cases [file join $root tests cases direct]
set library [file join $root build lib-all $corner [::driftaudit::report::libname $corner]]
set scratch [fileutil::maketempdir -prefix driftaudit_direct]
set clkbuf sky130_fd_sc_hd__lpflow_clkbufkapwr_2
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8

# Bounds as {percent floor}, the floor in ns and pJ
set slew_bound {5.0 0.002}
set energy_bound {5.0 0.001}

# START-UP FILES
# ngspice reads a single .spiceinit, the run folder's if it has one and otherwise the one
# in SPICE_USERINIT_DIR. Runs therefore start in a folder without one. The kit's lines
# are those sign-off starts every sky130 run with.
proc startup {name lines} {
    set folder [file join $::scratch init-$name]
    file mkdir $folder
    fileutil::writeFile [file join $folder .spiceinit] "[join $lines \n]\n"
    return $folder
}

set plain_lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
set kit_startup [startup kit [concat $plain_lines {{set ngbehavior=hsa}}]]
set default_startup [startup default $plain_lines]

# DECKS
proc deck {name} {
    set text [fileutil::cat [file join $::cases $name]]
    set text [string map [list @MODELS@ [::driftaudit::models::text ff] \
        @NETLIST@ [::driftaudit::netlist::kitfile]] $text]
    if {[regexp {@[A-Z]+@} $text left]} {
        return -code error "$name: placeholder $left has no value"
    }
    return $text
}

# The printed output of one ngspice run of TEXT, started with the .spiceinit in STARTUP.
# Messages go to a file of their own, because one written to the same pipe can land in
# the middle of a buffered line of figures.
proc simulate {name text startup} {
    set folder [file join $::scratch run]
    file mkdir $folder
    if {[file exists [file join $folder .spiceinit]]} {
        return -code error "$folder holds a .spiceinit, which ngspice would read instead of $startup"
    }
    set path [file join $folder $name]
    fileutil::writeFile $path $text
    set ::env(SPICE_USERINIT_DIR) $startup
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set messages [file rootname $path].err
    set status [catch {exec ngspice -b $path 2> $messages} log]
    cd $here
    if {$status} {
        return -code error "ngspice failed on $path: $log [string trim [fileutil::cat $messages]]"
    }
    return $log
}

# LOG READING
# The run must echo ngbehavior=hsa, because a run in another mode takes other model bins.
proc kit_mode {log} {
    if {![regexp -line {^DA ngbehavior=(.*)$} $log -> mode]} {
        return -code error "the log does not echo ngbehavior, so the mode of the run is unknown"
    }
    set mode [string trim $mode]
    if {$mode ne "hsa"} {
        return -code error "ngspice ran with ngbehavior '$mode', not the kit's hsa"
    }
    return $mode
}

proc figure {log key} {
    foreach line [split $log \n] {
        if {[string match "DA *" $line] && [regexp "(?:^|\\s)$key=(\\S*)" $line -> value]} {
            if {![string is double -strict $value]} {
                return -code error "the log gives $key as '$value', not a number"
            }
            return $value
        }
    }
    return -code error "the log holds no $key"
}

# Output level at the end of the window, within 1 % of the rail it moves to
proc settled {log level rail} {
    set end [figure $log vend]
    if {abs($end - $level) > 0.01 * $rail} {
        return -code error "the output ends at $end V, not within 1 % of $level V"
    }
}

# WRITTEN TABLES
# The decks ramp their input from 0 to 100 % in slew / 0.6 and take the output slew
# between 20 % and 80 %, which holds only for these thresholds.
proc thresholds {path} {
    set header [dict get [::driftaudit::liberty::read $path {}] header]
    foreach {name wanted} {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 1} {
        set value [::driftaudit::liberty::attr $header $name ""]
        if {![string is double -strict $value] || $value != $wanted} {
            return -code error "$path: $name is '$value', and the decks are written for $wanted"
        }
    }
}

# The one table KIND of pin PIN of CELL in the groups TYPE whose related_pin is RELATED
proc written_table {path cell pin type related kind} {
    set lib [::driftaudit::liberty::read $path [list $cell]]
    set pins [::driftaudit::liberty::groups [dict get $lib cells $cell] pin $pin]
    if {[llength $pins] != 1} {
        return -code error "$path: $cell has [llength $pins] pin groups $pin"
    }
    set found {}
    foreach group [::driftaudit::liberty::groups [lindex $pins 0] $type] {
        if {[::driftaudit::liberty::attr $group related_pin ""] ne $related} continue
        lappend found {*}[::driftaudit::liberty::groups $group $kind]
    }
    if {[llength $found] != 1} {
        return -code error "$path: $cell pin $pin has [llength $found] $kind tables in $type groups of related_pin $related"
    }
    return [::driftaudit::liberty::table [lindex $found 0] [dict get $lib header]]
}

# ROW JUDGEMENT
# "within the bound", or else the figures with the error of the written value against the
# simulated one
proc judge {what simulated written unit bound} {
    lassign $bound percent floor
    set error [expr {100.0 * ($written - $simulated) / abs($simulated)}]
    set text [format "%s: simulated %.4f %s, written %.4f %s, error %+.2f %% (bound %s %% or %s %s)" \
        $what $simulated $unit $written $unit $error $percent $floor $unit]
    if {abs($written - $simulated) > max($percent / 100.0 * abs($simulated), $floor)} {
        return $text
    }
    return "within the bound"
}

# BOUND CASES
test judge-within {a point just inside 5 % passes} -body {
    judge slew 0.1 0.1049 ns {5.0 0.002}
} -result {within the bound}

test judge-over {just past 5 % fails, above and below} -body {
    list [judge slew 0.1 0.1051 ns {5.0 0.002}] [judge slew 0.1 0.0949 ns {5.0 0.002}]
} -match glob -result {{slew: simulated 0.1000 ns, written 0.1051 ns, error +5.10 % *} {slew: * error -5.10 % *}}

test judge-floor {the floor holds below 5 %, and a point just past it fails} -body {
    list [judge slew 0.01 0.0119 ns {5.0 0.002}] [judge slew 0.01 0.0121 ns {5.0 0.002}]
} -match glob -result {{within the bound} {slew: * error +21.00 % *}}

test rise-transition {clkbufkapwr_2 A to X rise_transition between grid points in the kit's mode} -body {
    thresholds $library
    set table [written_table $library $clkbuf X timing A rise_transition]
    set log [simulate rise_transition.sp [deck clkbufkapwr_rise_transition.sp] $kit_startup]
    kit_mode $log
    settled $log 1.95 1.95
    judge "$clkbuf A to X rise_transition at slew 1.2877 ns, load 0.02695 pF" \
        [figure $log rise_transition] [::driftaudit::table::lookup $table 1.2877 0.02695] ns $slew_bound
} -result {within the bound}

# The written leakage is not taken off. Its largest state here, A&SLEEP, is 0.0947 nW in
# the CI sample run of .ci/run at 1dfd1ca, which over the 5 ns window is 0.0005 fJ
# against the 1 fJ floor.
test sleep-fall-energy {isobufsrc_8 SLEEP to X fall energy with A high in the kit's mode} -body {
    thresholds $library
    set table [written_table $library $isobuf X internal_power SLEEP fall_power]
    set log [simulate fall_energy.sp [deck isobufsrc_sleep_fall_energy.sp] $kit_startup]
    kit_mode $log
    settled $log 0.0 1.95
    set supply [expr {-1.95 * ([figure $log qvpwr] + [figure $log qvpb])}]
    set load [expr {0.5 * 0.00106e-12 * 1.95 * 1.95}]
    lassign $energy_bound percent floor
    judge "$isobuf SLEEP to X fall energy with A high at slew 1.2877 ns, load 0.00106 pF" \
        [expr {1e15 * ($supply - $load)}] [expr {1e3 * [::driftaudit::table::lookup $table 1.2877 0.00106]}] \
        fJ [list $percent [expr {1e3 * $floor}]]
} -result {within the bound}

# GUARDS
test guard-no-library {a missing written library fails the row} -body {
    written_table [file join $scratch missing.lib] $clkbuf X timing A rise_transition
} -returnCodes error -match glob -result {*missing.lib: no such file}

test guard-no-table {a written library without the table fails the row} -body {
    set path [file join $cases tables_missing.lib]
    list [catch {written_table $path $clkbuf X timing A rise_transition} first] $first \
        [catch {written_table $path $isobuf X internal_power SLEEP fall_power} second] $second
} -match glob -result {1 {*has 0 rise_transition tables in timing groups of related_pin A} 1 {*has 0 fall_power tables in internal_power groups of related_pin SLEEP}}

test guard-thresholds {a library with other slew thresholds fails the row} -body {
    thresholds [file join $cases tables_missing.lib]
} -returnCodes error -match glob -result {*slew_lower_threshold_pct_rise is '10.0', and the decks are written for 20}

test guard-no-value {a log that ends without the measured value fails the row} -body {
    figure [fileutil::cat [file join $cases log_no_value.txt]] rise_transition
} -returnCodes error -result {the log holds no rise_transition}

test guard-failed-measure {a measure that ngspice could not take fails the row} -body {
    figure [fileutil::cat [file join $cases log_failed_measure.txt]] rise_transition
} -returnCodes error -result {the log gives rise_transition as '', not a number}

test guard-not-settled {an output just past 1 % of its rail at the end of the window fails the row} -body {
    list [catch {settled "DA vend=1.931" 1.95 1.95}] [catch {settled "DA vend=1.930" 1.95 1.95} message] $message
} -result {0 1 {the output ends at 1.930 V, not within 1 % of 1.95 V}}

test guard-no-echo {a copy of the deck without the echo of ngbehavior fails the row} -body {
    set text [deck clkbufkapwr_rise_transition.sp]
    if {![regsub -line {^echo DA ngbehavior=.*$} $text "" text]} {
        error "the deck has no echo of ngbehavior to leave out"
    }
    kit_mode [simulate no_echo.sp $text $kit_startup]
} -returnCodes error -result {the log does not echo ngbehavior, so the mode of the run is unknown}

test guard-default-mode {the deck started without the kit's hsa line fails the row} -body {
    kit_mode [simulate default_mode.sp [deck clkbufkapwr_rise_transition.sp] $default_startup]
} -returnCodes error -result {ngspice ran with ngbehavior '', not the kit's hsa}

file delete -force $scratch
cleanupTests
