package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table netlist models decks runner measure plan report} {
    source [file join $root lib driftaudit $module.tcl]
}

set scratch [fileutil::maketempdir -prefix driftaudit_shifters]
set tap sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set isowell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set crossing [::driftaudit::corners::get tt_025C_1v80_lv1v20]
set plain [::driftaudit::corners::get tt_025C_1v80]
set models [::driftaudit::models::text tt]

# HELPERS

proc near {expected actual share} {
    expr {abs($expected - $actual) <= $share * abs($expected)}
}

# One ngspice run of each deck, every deck running TRANSIENTS and DC_POINTS; returns
# name -> echoed values of point 0
proc run_decks {transients dc_points decks} {
    set jobs {}
    foreach {name text} $decks {
        set folder [file join $::scratch $name]
        file mkdir $folder
        fileutil::writeFile [file join $folder deck.sp] $text
        lappend jobs [dict create name $name deck [file join $folder deck.sp] \
            log [file join $folder deck.log] folder $folder transients $transients dc_points $dc_points]
    }
    set statuses [::driftaudit::runner::run $jobs 2 shifters-test]
    set echoed [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict get $statuses $name] != 0} {
            return -code error "ngspice exited with [dict get $statuses $name] on $name"
        }
        dict set echoed $name [dict get [::driftaudit::measure::log [dict get $job log] $name] 0]
    }
    return $echoed
}

# SUPPLIES OF THE SHIFTERS
test shifters-tap-supplies-crossing {tap_2 at the crossing corner feeds VPWRIN from vlow} -body {
    ::driftaudit::plan::supplies $tap $crossing
} -result {VGND 0.0 VPB 1.8 VPWRIN 1.2 VPWR 1.8}

test shifters-tap-supplies-plain {tap_2 at tt_025C_1v80 feeds VPWRIN at VPWR} -body {
    ::driftaudit::plan::supplies $tap $plain
} -result {VGND 0.0 VPB 1.8 VPWRIN 1.8 VPWR 1.8}

test shifters-isowell-supplies {isowell_4 at the crossing corner feeds LOWLVPWR from vlow} -body {
    ::driftaudit::plan::supplies $isowell $crossing
} -result {LOWLVPWR 1.2 VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8}

test shifters-tap-levels {A of tap_2 swings to 1.2 V and X to 1.8 V at the crossing corner} -body {
    list [::driftaudit::cells::level $tap A $crossing] [::driftaudit::cells::level $tap X $crossing]
} -result {1.2 1.8}

test shifters-tap-no-vnb {tap_2 has no VNB supply} -body {
    ::driftaudit::cells::supply_level $tap VNB $crossing
} -returnCodes error -result "cell $tap has no supply VNB"

test shifters-level-no-rail {a pin without a rail fails} -body {
    ::driftaudit::cells::level $tap VPWRIN $crossing
} -returnCodes error -result "cell $tap has no rail for pin VPWRIN"

test shifters-unknown-corner {a corner named nokit fails} -body {
    ::driftaudit::corners::get nokit
} -returnCodes error -match glob -result {corner name 'nokit' *}

# JOINED NETLIST
set build [file join $scratch build]
set context [::driftaudit::plan::prepare tt_025C_1v80_lv1v20 [list $tap $isowell] $build]
set joined [dict get $context netlists $isowell]

test shifters-prepare-paths {the joined isowell_4 goes to the corner's folder and tap_2 to netlists} -body {
    list [expr {$joined eq [file join $build tt_025C_1v80_lv1v20 $isowell.sp]}] \
        [expr {[dict get $context netlists $tap] eq [file join $build netlists $tap.sp]}]
} -result {1 1}

test shifters-prepare-joined {the joined copy has no a_424_82#, and its X pulls down to VGND} -body {
    set subckt [dict get [::driftaudit::netlist::read $joined [list $isowell]] $isowell]
    list [string first a_424_82# [dict get $subckt text]] [::driftaudit::netlist::driven_by $subckt X]
} -result {-1 {VGND VPWR}}

# FUNCTION CHECK ON A DC POINT
# A low with LOWLVPWR at 1.2 V and VPWR at 1.8 V: X must sit within 10 % of 0 V.
set kitNetlist [::driftaudit::netlist::write \
    [dict get [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [list $isowell]] $isowell] \
    [file join $scratch kit $isowell.sp]]

proc leakage_deck {netlist} {
    ::driftaudit::decks::leakage [dict create cell $::isowell corner $::crossing netlist $netlist \
        models $::models ports [dict get [::driftaudit::cells::get $::isowell] ports] \
        supplies [::driftaudit::plan::supplies $::isowell $::crossing] output X states {{A 0.0}}]
}

set dcPoints [run_decks 0 1 [list kit [leakage_deck $kitNetlist] joined [leakage_deck $joined]]]

test shifters-dc-kit {the kit's isowell_4 fails the function check: X does not fall} -body {
    set result [::driftaudit::measure::dc_point [dict get $dcPoints kit] 1.8 0.0]
    list [dict get $result status] [expr {[dict get $dcPoints kit vout] > 0.18}]
} -result {fail 1}

test shifters-dc-joined {the joined copy passes the function check with X within 0.18 V of 0 V} -body {
    dict get [::driftaudit::measure::dc_point [dict get $dcPoints joined] 1.8 0.0] status
} -result ok

# CHARGE INTEGRATORS
set header [::driftaudit::liberty::header_info [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] {}]]
set tapSupplies [::driftaudit::plan::supplies $tap $crossing]

proc tap_job {} {
    dict create cell $::tap corner $::crossing header $::header netlist $::joined models "* models" \
        ports [dict get [::driftaudit::cells::get $::tap] ports] supplies $::tapSupplies \
        pin A output X edge rise output_level 1.8 \
        points {{slew 0.1 load 0.005 tstop 2 side {} input rise swing 1.2}}
}

# Integrator cards and the names on the .ic line of a deck
proc integrators {text} {
    set cards [regexp -all -inline -line {^[fc]q\S+ .*$} $text]
    regexp -line {^\.ic (.*)$} $text -> initial
    list $cards $initial
}

test shifters-charges-arc {the arc deck integrates VPB, VPWRIN and VPWR on 1 pF each, and not VGND} -body {
    integrators [::driftaudit::decks::arc [tap_job]]
} -result {{{fqvpb nqvpb 0 vvpb 1} {cqvpb nqvpb 0 1p} {fqvpwrin nqvpwrin 0 vvpwrin 1} {cqvpwrin nqvpwrin 0 1p} {fqvpwr nqvpwr 0 vvpwr 1} {cqvpwr nqvpwr 0 1p}} {v(nqvpb)=0 v(nqvpwrin)=0 v(nqvpwr)=0}}

test shifters-charges-pin {the pin deck integrates the input source as qin beside the supplies} -body {
    integrators [::driftaudit::decks::pin [dict remove [tap_job] edge output_level]]
} -result {{{fqvpb nqvpb 0 vvpb 1} {cqvpb nqvpb 0 1p} {fqvpwrin nqvpwrin 0 vvpwrin 1} {cqvpwrin nqvpwrin 0 1p} {fqvpwr nqvpwr 0 vvpwr 1} {cqvpwr nqvpwr 0 1p} {fqin nqin 0 vin 1} {cqin nqin 0 1p}} {v(nqvpb)=0 v(nqvpwrin)=0 v(nqvpwr)=0 v(nqin)=0}}

test shifters-charges-echo {each charge is read off the last point of its capacitor and echoed} -body {
    lassign [::driftaudit::decks::charges {VGND 0 VPWR 1.8}] elements measures echoes
    list $measures $echoes
} -result {{  let qvpwr = -1e-12 * v(nqvpwr)[length(v(nqvpwr)) - 1]} {qvpwr=$&qvpwr}}

# A 1.8 V source into 1.8 kohm delivers 1 mA, which over 1 ns is -1 pC in the source's
# sign and 1.8 pJ of supply energy.
test shifters-charges-sign {a supply delivering 1 mA for 1 ns reads -1 pC} -body {
    lassign [::driftaudit::decks::charges {VPWR 1.8}] elements measures echoes
    set deck [join [list "* driftaudit charge integrator" "vvpwr vpwr 0 1.8" "rload vpwr 0 1.8k" \
        $elements ".control" "set num_threads=1" "tran 1e-11 1e-9" $measures \
        "echo DA point=0 $echoes" "echo DA done" "quit" ".endc" ".end"] \n]
    set values [dict get [run_decks 1 0 [list integrator $deck]] integrator]
    list [near -1e-12 [dict get $values qvpwr] 1e-3] \
        [near 1.8e-12 [::driftaudit::measure::supply_energy $values {VPWR 1.8}] 1e-3]
} -result {1 1}

file delete -force $scratch
cleanupTests
