package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table measure power plan rails writer checks} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases power]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $iso1p]]
set header [dict get $kit header]
set shipped [dict get $kit cells $iso1p]

# HELPERS

proc near {expected actual {share 1e-9}} {
    expr {abs($expected - $actual) <= $share * abs($expected)}
}

proc verdict {result} {
    set status [dict get $result status]
    if {$status eq "rerun"} {
        return [list rerun [dict get $result final]]
    }
    return $status
}

proc pin_of {group name} {
    return [lindex [::driftaudit::liberty::groups $group pin $name] 0]
}

# SUPPLY ENERGY AND POWER
test power-supply-energy {a 1.8 V supply that took -1e-14 C gave 1.8e-14 J} -body {
    near 1.8e-14 [::driftaudit::measure::supply_energy {qvpwr -1e-14} {VGND 0 VPWR 1.8}]
} -result 1

test power-supply-energy-sum {two supplies add, and a 0 V supply without a charge is not read} -body {
    near 2.16e-14 [::driftaudit::measure::supply_energy {qvpb -2e-15 qvpwr -1e-14} {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}]
} -result 1

test power-supply-energy-missing {a non-zero supply without its charge fails} -body {
    ::driftaudit::measure::supply_energy {qvpwr -1e-14} {VPB 1.8 VPWR 1.8}
} -returnCodes error -result {no charge qvpb for supply VPB}

test power-supply-energy-empty {an empty charge fails} -body {
    ::driftaudit::measure::supply_energy {qvpwr {}} {VGND 0 VPWR 1.8}
} -returnCodes error -result {no charge qvpwr for supply VPWR}

# -1.8 * (-1e-13) - 1.8 * (-4e-12) = 7.38e-12 W; the 0 V currents add nothing
test power-supply-power {the static power is minus V times I over every supply} -body {
    near 7.38e-12 [::driftaudit::measure::supply_power {ivgnd 4e-12 ivnb 1e-13 ivpb -1e-13 ivpwr -4e-12} \
        {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}]
} -result 1

test power-supply-power-missing {a 0 V supply without its current fails} -body {
    ::driftaudit::measure::supply_power {ivgnd 4e-12 ivpb -1e-13 ivpwr -4e-12} {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}
} -returnCodes error -result {no current ivnb for supply VNB}

# INPUT-PIN POINT
# Output held low on a 1.8 V rail: 10 % is 0.18 V, 1 % is 0.018 V.
proc pin_values {args} {
    return [dict merge {tin 1e-10 qin -2e-15 vstart 0.0 vend 0.0 stop 5e-10 qvpwr -1e-15} $args]
}

test power-pin-start-inside {an output starting 0.179 V off its rail is ok} -body {
    verdict [::driftaudit::measure::pin_point [pin_values vstart 0.179] 1.8 0.0 0.0]
} -result ok

test power-pin-start-past {an output starting 0.181 V off its rail fails} -body {
    verdict [::driftaudit::measure::pin_point [pin_values vstart 0.181] 1.8 0.0 0.0]
} -result fail

test power-pin-end-inside {an output that rises and ends 0.0179 V short of its rail is ok} -body {
    verdict [::driftaudit::measure::pin_point [pin_values vend 1.7821] 1.8 0.0 1.8]
} -result ok

test power-pin-end-past {an output that ends 0.0181 V short of its rail is run again} -body {
    verdict [::driftaudit::measure::pin_point [pin_values vend 1.7819] 1.8 0.0 1.8]
} -result {rerun window}

test power-pin-no-charge {a point without a charge from the input source is run again} -body {
    verdict [::driftaudit::measure::pin_point [pin_values qin {}] 1.8 0.0 0.0]
} -result {rerun window}

test power-pin-charge-key {an echo without qin fails} -body {
    ::driftaudit::measure::pin_point [dict remove [pin_values] qin] 1.8 0.0 0.0
} -returnCodes error -result {point echo lacks qin}

# DC POINT
proc dc_values {args} {
    return [dict merge {vout 1.8 ivgnd 1e-12 ivnb 0 ivpb 0 ivpwr -1e-12} $args]
}

test power-dc-high-inside {an output 0.179 V below its high level is ok} -body {
    verdict [::driftaudit::measure::dc_point [dc_values vout 1.621] 1.8 1.8]
} -result ok

test power-dc-high-past {an output 0.181 V below its high level fails} -body {
    verdict [::driftaudit::measure::dc_point [dc_values vout 1.619] 1.8 1.8]
} -result fail

test power-dc-low-inside {an output 0.179 V above its low level is ok} -body {
    verdict [::driftaudit::measure::dc_point [dc_values vout 0.179] 1.8 0.0]
} -result ok

test power-dc-low-past {an output 0.181 V above its low level fails} -body {
    verdict [::driftaudit::measure::dc_point [dc_values vout 0.181] 1.8 0.0]
} -result fail

test power-dc-empty-current {an empty supply current fails} -body {
    verdict [::driftaudit::measure::dc_point [dc_values ivpwr {}] 1.8 1.8]
} -result fail

test power-dc-no-vout {an echo without vout fails} -body {
    ::driftaudit::measure::dc_point [dict remove [dc_values] vout] 1.8 1.8
} -returnCodes error -result {point echo lacks vout}

# INTERNAL ENERGY
# Leakage in W of every state, each state unlike the others
set leakages {{A 0 SLEEP 0} 2e-5 {A 0 SLEEP 1} 7e-5 {A 1 SLEEP 0} 5e-5 {A 1 SLEEP 1} 1.1e-4}

# 1.8 * 1e-13 - (2e-5 * 1e-10 + 5e-5 * 4e-10) - 3e-14 = 1.8e-13 - 2.2e-14 - 3e-14 = 1.28e-13 J.
# Before and after swapped gives 1.37e-13, the leakage added 1.72e-13, the supply doubled 3.08e-13.
test power-internal-energy {supply energy less leakage before and after the crossing and less the load} -body {
    near 1.28e-13 [::driftaudit::power::internal_energy {tin 1e-10 stop 5e-10 qvpwr -1e-13} \
        {VGND 0 VPWR 1.8} {SLEEP 0 A 0} {SLEEP 0 A 1} $leakages 3e-14]
} -result 1

test power-internal-energy-no-state {a state without leakage fails} -body {
    ::driftaudit::power::internal_energy {tin 1e-10 stop 5e-10 qvpwr -1e-13} \
        {VGND 0 VPWR 1.8} {SLEEP 0 A 0} {SLEEP 0 A 1} {{A 0 SLEEP 0} 2e-5} 0.0
} -returnCodes error -result {no leakage measured in state SLEEP 0 A 1}

# ARC ENERGY TABLE
# An arc from A in two side states of B, one slew and one load
proc arc_task {edge load charges {states {{side {B 0} input_for_rise rise} {side {B 1} input_for_rise fall}}}} {
    set table [dict create]
    set state 0
    foreach charge $charges {
        dict set table [::driftaudit::plan::key [list $state 0.1 $load]] \
            [dict create tin 1e-10 stop 5e-10 qvpwr $charge]
        incr state
    }
    return [dict create name arc pin A edge $edge output_level 1.8 index_1 {0.1} index_2 [list $load] \
        states $states charges $table]
}

set quiet {{A 0 B 0} 0.0 {A 0 B 1} 0.0 {A 1 B 0} 0.0 {A 1 B 1} 0.0}

proc energy_of {task leakages} {
    lindex [dict get [::driftaudit::power::energy_table $task {VGND 0 VPWR 1.8} $leakages] values] 0 0
}

# 1.8e-13 and 5.4e-13 J, mean 3.6e-13, less 0.5 * 0.01 pF * 1.8^2 = 1.62e-14: 0.3438 pJ
test power-energy-mean-first {two side states give their mean, the smaller first} -body {
    near 0.3438 [energy_of [arc_task fall 0.01 {-1e-13 -3e-13}] $quiet]
} -result 1

test power-energy-mean-last {two side states give their mean, the smaller last} -body {
    near 0.3438 [energy_of [arc_task fall 0.01 {-3e-13 -1e-13}] $quiet]
} -result 1

# 1.8e-13 - 0.5 * 0.02 pF * 1.8^2 = 1.8e-13 - 3.24e-14 = 0.1476 pJ
test power-energy-half-cv2 {a rise has half of C V squared taken off} -body {
    near 0.1476 [energy_of [arc_task rise 0.02 {-1e-13 -1e-13}] $quiet]
} -result 1

# In state B=0 an output fall is an input fall, so A=1 leaks up to the crossing:
# 1.8e-13 - 1e-4 * 1e-10 - 1.62e-14 = 0.1538 pJ (the state after would give 0.1238 pJ).
test power-energy-leak-before {the leakage before the crossing is that of the state the input leaves} -body {
    set leakages {{A 0 B 0} 0.0 {A 0 B 1} 0.0 {A 1 B 0} 1e-4 {A 1 B 1} 0.0}
    near 0.1538 [energy_of [arc_task fall 0.01 {-1e-13} {{side {B 0} input_for_rise rise}}] $leakages]
} -result 1

test power-energy-missing {a grid point without charges fails} -body {
    energy_of [arc_task fall 0.01 {-1e-13}] $quiet
} -returnCodes error -result {arc: no charges at 1|0.1|0.01}

# PIN FIGURES
# Pin A beside SLEEP, as in inputiso1p: with SLEEP=1 the output stays high.
set sleepStates {{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 1 high 1}}

# CHARGES holds for each state the input charge of a rise and of a fall at 0.01 ns, where
# the supply charge is -1e-15 C on a rise and -3e-15 C on a fall. At 0.5 ns every input
# charge is 9e-15 C in size and every supply charge -2e-15 C.
proc pin_task {states charges} {
    set results [dict create]
    for {set state 0} {$state < [llength $states]} {incr state} {
        foreach code {1 0} charge [lindex $charges $state] {
            dict set results [::driftaudit::plan::key [list $state $code 0.01]] \
                [dict create tin 1e-10 stop 5e-10 qin $charge qvpwr [expr {$code ? -1e-15 : -3e-15}]]
            dict set results [::driftaudit::plan::key [list $state $code 0.5]] \
                [dict create tin 1e-10 stop 5e-10 qin [expr {$code ? -9e-15 : 9e-15}] qvpwr -2e-15]
        }
    }
    return [dict create name pin pin A states $states slews {0.01 0.5} swing 1.8 results $results]
}

proc figures {task} {
    set inputs [lsort [concat A [dict keys [dict get [lindex [dict get $task states] 0] side]]]]
    set leakages [dict create]
    foreach state [::driftaudit::cells::assignments $inputs] {
        dict set leakages $state 0.0
    }
    return [::driftaudit::power::pin_figures $task {VGND 0 VPWR 1.8} $leakages]
}

proc capacitances {task} {
    lmap value [dict values [dict get [figures $task] capacitance]] {format %.6f $value}
}

# 1.8, 3.6, 5.4 and 2.7 fC over 1.8 V are 1, 2, 3 and 1.5 fF
test power-pin-capacitance-first {the larger state of each edge is taken, the larger rise last} -body {
    capacitances [pin_task $sleepStates {{-1.8e-15 5.4e-15} {-3.6e-15 2.7e-15}}]
} -result {0.002000 0.003000}

test power-pin-capacitance-last {the larger state of each edge is taken, the larger rise first} -body {
    capacitances [pin_task $sleepStates {{-3.6e-15 2.7e-15} {-1.8e-15 5.4e-15}}]
} -result {0.002000 0.003000}

# Only SLEEP=1 is quiet: 1.8 V times 1 fC (rise) or 3 fC (fall) at 0.01 ns and 2 fC at 0.5 ns
test power-pin-energy {the pin's energy table holds its quiet state on the pin's slews} -body {
    set power [dict get [figures [pin_task $sleepStates {{-1.8e-15 5.4e-15} {-3.6e-15 2.7e-15}}]] power]
    list [dict keys $power] [dict get $power rise index_1] \
        [lmap value [lindex [dict get $power rise values] 0] {format %.6f $value}] \
        [lmap value [lindex [dict get $power fall values] 0] {format %.6f $value}]
} -result {{rise fall} {0.01 0.5} {0.001800 0.003600} {0.005400 0.003600}}

test power-pin-when-one {one quiet state gives its minterm} -body {
    dict get [figures [pin_task $sleepStates {{-1e-15 1e-15} {-1e-15 1e-15}}]] when
} -result SLEEP

test power-pin-when-negated {a quiet state at 0 gives the negated pin} -body {
    set states {{side {SLEEP 0} low 0 high 0} {side {SLEEP 1} low 0 high 1}}
    dict get [figures [pin_task $states {{-1e-15 1e-15} {-1e-15 1e-15}}]] when
} -result !SLEEP

# Pin A of X = A & !(B ^ SLEEP): B=0,SLEEP=1 and B=1,SLEEP=0 hold the output low.
set twoQuiet {{side {B 0 SLEEP 0} low 0 high 1} {side {B 0 SLEEP 1} low 0 high 0}
    {side {B 1 SLEEP 0} low 0 high 0} {side {B 1 SLEEP 1} low 0 high 1}}

test power-pin-when-two {two quiet states give the sum of their minterms} -body {
    dict get [figures [pin_task $twoQuiet [lrepeat 4 {-1e-15 1e-15}]]] when
} -result {(!B&SLEEP)|(B&!SLEEP)}

test power-pin-when-holds {the when of two quiet states holds exactly those states} -body {
    set when [dict get [figures [pin_task $twoQuiet [lrepeat 4 {-1e-15 1e-15}]]] when]
    lmap state [::driftaudit::cells::assignments {B SLEEP}] {::driftaudit::cells::evaluate $when $state}
} -result {0 1 1 0}

test power-pin-all-moving {a pin whose every state moves the output has no power table} -body {
    set states {{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 1 high 0}}
    dict size [dict get [figures [pin_task $states {{-1e-15 1e-15} {-1e-15 1e-15}}]] power]
} -result 0

test power-pin-missing {a state without its point fails} -body {
    set task [pin_task $sleepStates {{-1e-15 1e-15} {-1e-15 1e-15}}]
    dict unset task results 1|0|0.01
    figures $task
} -returnCodes error -match glob -result {*1|0|0.01*}

# WRITER
# The inputiso1p record: flat delay and slew, energy entries 10 * i + j + edge / 2 on the
# kit's timing index, pin A and SLEEP apart, and leakage 1, 2, 4, 8 nW.
proc iso1p_record {} {
    set arcs {}
    set number 0
    foreach timing [::driftaudit::liberty::groups [pin_of $::shipped X] timing] {
        set grid [::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $timing cell_rise] 0] $::header]
        set index_1 [dict get $grid index_1]
        set index_2 [dict get $grid index_2]
        foreach edge {rise fall} half {0 0.5} {
            set flat {}
            set energy {}
            for {set i 0} {$i < [llength $index_1]} {incr i} {
                lappend flat [lrepeat [llength $index_2] 0.1]
                set row {}
                for {set j 0} {$j < [llength $index_2]} {incr j} {
                    lappend row [expr {10 * $i + $j + $half + 100 * $number}]
                }
                lappend energy $row
            }
            set tables [dict create]
            foreach kind {delay slew} {
                dict set tables $kind [dict create index_1 $index_1 index_2 $index_2 values $flat]
            }
            dict set tables energy [dict create index_1 $index_1 index_2 $index_2 values $energy]
            lappend arcs [dict create pin [::driftaudit::liberty::attr $timing related_pin] output X \
                when [::driftaudit::liberty::attr $timing when ""] edge $edge tables $tables added {}]
        }
        incr number
    }
    set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    set pins [dict create]
    foreach pin {A SLEEP} when {SLEEP A} offset {0 1} {
        dict set pins $pin [dict create capacitance [dict create rise [expr {0.002 + $offset}] fall [expr {0.004 + $offset}]] \
            when $when power [dict create \
            rise [dict create index_1 $slews index_2 {} values [list [lmap slew $slews {expr {$slew + $offset}}]]] \
            fall [dict create index_1 $slews index_2 {} values [list [lmap slew $slews {expr {-$slew - $offset}}]]]]]
    }
    return [dict create status ok failures {} arcs $arcs pins $pins \
        leakage {{A 0 SLEEP 0} 1.0 {A 0 SLEEP 1} 2.0 {A 1 SLEEP 0} 4.0 {A 1 SLEEP 1} 8.0}]
}

# The shipped cell with the when of one leakage_power group replaced
proc with_leakage_when {cell old new} {
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "leakage_power"
                && [::driftaudit::liberty::attr [lindex $item 1] when] eq $old} {
            set item [list group [::driftaudit::writer::set_attr [lindex $item 1] when [::driftaudit::liberty::quote $new]]]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

proc leakage_of {when} {
    ::driftaudit::writer::leakage [iso1p_record] {A SLEEP} $when iso1p
}

test power-writer-leakage-one {a when holding one state writes that state} -body {
    leakage_of !A&SLEEP
} -result 2.0

test power-writer-leakage-two {a when holding two states writes their mean} -body {
    list [leakage_of A] [leakage_of !SLEEP]
} -result {6.0 2.5}

test power-writer-leakage-whole {a when holding 1 and 2 nW given as whole numbers writes 1.5 nW} -body {
    ::driftaudit::writer::leakage {leakage {{A 0 SLEEP 0} 1 {A 0 SLEEP 1} 2 {A 1 SLEEP 0} 4 {A 1 SLEEP 1} 8}} \
        {A SLEEP} !A iso1p
} -result 1.5

test power-writer-leakage-none {a when holding no state fails} -body {
    leakage_of A&!A
} -returnCodes error -result {iso1p: leakage state 'A&!A' holds no input state}

test power-writer-leakage-missing {a state the record lacks fails} -body {
    set record [iso1p_record]
    dict unset record leakage {A 1 SLEEP 1}
    ::driftaudit::writer::leakage $record {A SLEEP} A iso1p
} -returnCodes error -result {iso1p: no leakage measured in state A 1 SLEEP 1}

# Groups !A&SLEEP, !A&!SLEEP, A (for A&SLEEP) and A&!SLEEP: 2, 1, 6 and 4 nW, mean 3.25 nW
test power-writer-cell-leakage {cell_leakage_power is the mean of the written states} -body {
    set cell [lindex [::driftaudit::writer::cell [with_leakage_when $shipped A&SLEEP A] [iso1p_record] $header {}] 0]
    list [lmap group [::driftaudit::liberty::groups $cell leakage_power] {
        format %.4f [::driftaudit::liberty::attr $group value]
    }] [format %.4f [::driftaudit::liberty::attr $cell cell_leakage_power]]
} -result {{2.0000 1.0000 6.0000 4.0000} 3.2500}

test power-writer-capacitance {an input pin gets the mean, rise and fall capacitance} -body {
    set pin [pin_of [lindex [::driftaudit::writer::cell $shipped [iso1p_record] $header {}] 0] SLEEP]
    lmap name {capacitance rise_capacitance fall_capacitance} {
        format %.4f [::driftaudit::liberty::attr $pin $name]
    }
} -result {1.0030 1.0020 1.0040}

test power-writer-no-pins {a record without pin figures for an input fails} -body {
    set record [iso1p_record]
    dict set record pins {}
    ::driftaudit::writer::cell $shipped $record $header {}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputiso1p_1: no pin figures measured for input A}

# INPUT POWER
set inputPower [lindex [::driftaudit::liberty::groups [pin_of $shipped SLEEP] internal_power] 0]

proc written_table {group type} {
    ::driftaudit::liberty::table [lindex [::driftaudit::liberty::groups $group $type] 0]
}

test power-writer-input-power {the input power carries the when and the measured values on the shipped slews} -body {
    set figures [dict get [iso1p_record] pins SLEEP]
    set rise [dict get $figures power rise]
    dict set figures power rise [dict create index_1 [linsert [dict get $rise index_1] 6 0.9] index_2 {} \
        values [list [linsert [lindex [dict get $rise values] 0] 6 99.0]]]
    set group [lindex [::driftaudit::writer::input_power $inputPower $figures iso1p SLEEP {}] 0]
    list [::driftaudit::liberty::attr $group when] [dict get [written_table $group rise_power] values] \
        [dict get [written_table $group fall_power] values]
} -result {A {{1.01 1.0230506 1.0531329 1.122474 1.282311 1.650743 2.5}} {{-1.01 -1.0230506 -1.0531329 -1.122474 -1.282311 -1.650743 -2.5}}}

test power-writer-input-slew-missing {a shipped slew the record lacks fails} -body {
    set figures [dict get [iso1p_record] pins SLEEP]
    set fall [dict get $figures power fall]
    dict set figures power fall [dict create index_1 [lrange [dict get $fall index_1] 0 5] index_2 {} \
        values [list [lrange [lindex [dict get $fall values] 0] 0 5]]]
    ::driftaudit::writer::input_power $inputPower $figures iso1p SLEEP {}
} -returnCodes error -result {iso1p SLEEP: no fall_power measured at slew 1.5}

test power-writer-input-dropped {a pin with no power table gets no internal_power group} -body {
    set record [iso1p_record]
    dict set record pins A power {}
    set pin [pin_of [lindex [::driftaudit::writer::cell $shipped $record $header {}] 0] A]
    llength [::driftaudit::liberty::groups $pin internal_power]
} -result 0

# OUTPUT POWER
# X ships its power index as 0.02305058 and 0.001314125 where its timing index has
# 0.0230506 and 0.0013141300.
set outputPower [lindex [::driftaudit::liberty::groups [pin_of $shipped X] internal_power] 0]

proc output_power {record} {
    lindex [::driftaudit::writer::output_power $::outputPower $record X iso1p {}] 0
}

# The energy grid with its first slew moved to FIRST
proc moved_first {first} {
    set record [iso1p_record]
    set arcs {}
    foreach arc [dict get $record arcs] {
        dict set arc tables energy index_1 [lreplace [dict get $arc tables energy index_1] 0 0 $first]
        lappend arcs $arc
    }
    dict set record arcs $arcs
    return $record
}

test power-writer-output-index {the output power keeps the shipped power index} -body {
    set table [written_table [output_power [iso1p_record]] rise_power]
    list [lindex [dict get $table index_1] 1] [lindex [dict get $table index_2] 1]
} -result {0.02305058 0.001314125}

test power-writer-output-values {each output power value is the arc's energy at that grid point} -body {
    set group [output_power [iso1p_record]]
    list [lindex [dict get [written_table $group rise_power] values] 1] \
        [lindex [dict get [written_table $group fall_power] values] 6]
} -result {{10.0 11.0 12.0 13.0 14.0 15.0 16.0} {60.5 61.5 62.5 63.5 64.5 65.5 66.5}}

test power-writer-output-added {a point the arc added is written with its energy} -body {
    set record [iso1p_record]
    set arcs {}
    foreach arc [dict get $record arcs] {
        set energy [dict get $arc tables energy]
        dict set energy index_2 [linsert [dict get $energy index_2] 7 0.3]
        dict set energy values [lmap row [dict get $energy values] {linsert $row 7 77.0}]
        dict set arc tables energy $energy
        dict set arc added {{index_2 0.3}}
        lappend arcs $arc
    }
    dict set record arcs $arcs
    set table [written_table [output_power $record] fall_power]
    list [lindex [dict get $table index_2] end] [lindex [dict get $table values] 0 end]
} -result {0.3 77.0}

# 0.01 against 0.01 * (1 + 0.99e-5) and 0.01 * (1 + 1.01e-5)
test power-writer-output-inside {a shipped point 0.99e-5 from the grid point takes its value} -body {
    lindex [dict get [written_table [output_power [moved_first 0.0100000990]] rise_power] values] 0
} -result {0.0 1.0 2.0 3.0 4.0 5.0 6.0}

test power-writer-output-past {a shipped point 1.01e-5 from every grid point fails} -body {
    output_power [moved_first 0.0100001010]
} -returnCodes error -result {iso1p X fall_power slew 0.01 is no measured grid point}

# LEAKAGE COMPARE
test power-leakage-inside {4.99 % apart passes} -body {
    lindex [::driftaudit::checks::leakage_compare 1.0499e-10 1e-10] 0
} -result pass

test power-leakage-past {5.01 % apart fails} -body {
    lindex [::driftaudit::checks::leakage_compare 1.0501e-10 1e-10] 0
} -result fail

test power-leakage-past-below {5.01 % below fails} -body {
    lindex [::driftaudit::checks::leakage_compare 0.9499e-10 1e-10] 0
} -result fail

# At 1.5 pW the bound is the 1 pW floor
test power-leakage-floor-inside {0.99 pW apart at the floor passes} -body {
    lindex [::driftaudit::checks::leakage_compare 2.49e-12 1.5e-12] 0
} -result pass

test power-leakage-floor-past {1.01 pW apart at the floor fails} -body {
    lindex [::driftaudit::checks::leakage_compare 2.51e-12 1.5e-12] 0
} -result fail

test power-leakage-under {two values under 1 pW are under the floor} -body {
    ::driftaudit::checks::leakage_compare 0.2e-12 0.9e-12
} -result {under 1e-12}

test power-leakage-one-under {one value under 1 pW and one over is compared} -body {
    lindex [::driftaudit::checks::leakage_compare 0.2e-12 1.5e-12] 0
} -result fail

test power-leakage-garbled {a value that is not a number fails} -body {
    ::driftaudit::checks::leakage_compare 1.0x 1e-10
} -returnCodes error -result {expected number but got "1.0x"}

test power-leakage-garbled-second {a second value that is not a number fails} -body {
    ::driftaudit::checks::leakage_compare 1e-10 1.0x
} -returnCodes error -result {expected number but got "1.0x"}

# TELLING STATES
test power-telling-rising {two states over 5 pW, 2.1 times apart, smaller first} -body {
    ::driftaudit::checks::telling {6e-12 12.6e-12}
} -result 1

test power-telling-falling {two states over 5 pW, 2.1 times apart, smaller last} -body {
    ::driftaudit::checks::telling {12.6e-12 6e-12}
} -result 1

test power-telling-within {two states over 5 pW, 1.9 times apart} -body {
    ::driftaudit::checks::telling {6e-12 11.4e-12}
} -result 0

test power-telling-one-over {one state over 5 pW beside a small one} -body {
    ::driftaudit::checks::telling {4.9e-12 20e-12 1e-13}
} -result 0

test power-telling-just-over {a state at 5.1 pW counts} -body {
    ::driftaudit::checks::telling {5.1e-12 20e-12 1e-13}
} -result 1

test power-telling-garbled {a power that is not a number fails} -body {
    ::driftaudit::checks::telling {6e-12 x}
} -returnCodes error -result {expected floating-point number but got "x"}

test power-telling-garbled-small {a garbled power below 5 pW fails too} -body {
    ::driftaudit::checks::telling {6e-12 12.6e-12 1e-13x}
} -returnCodes error -result {expected floating-point number but got "1e-13x"}

# OPERATING POINT LOG
set opSupplies {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}

test power-op-currents {the branch currents of every supply are read} -body {
    ::driftaudit::checks::op_currents [file join $cases op_ok.txt] $opSupplies
} -result {VGND 2.401200e-13 VNB 4.512300e-12 VPB -4.52087e-12 VPWR -2.32466e-13}

test power-op-garbled {a branch current that is not a number fails} -body {
    ::driftaudit::checks::op_currents [file join $cases op_garbled.txt] $opSupplies
} -returnCodes error -match glob -result {*op_garbled.txt: no branch current of vvpb}

test power-op-short {a log without one supply's current fails} -body {
    ::driftaudit::checks::op_currents [file join $cases op_short.txt] $opSupplies
} -returnCodes error -match glob -result {*op_short.txt: no branch current of vvnb}

test power-op-missing {a missing log fails} -body {
    ::driftaudit::checks::op_currents [file join $cases absent.txt] $opSupplies
} -returnCodes error -match glob -result {no operating point log *absent.txt}

# ENERGY COMPARE
test power-energy-inside {4.9 % from the direct run passes} -body {
    lindex [::driftaudit::checks::energy_compare 0.1049 0.1] 0
} -result pass

test power-energy-past {5.1 % from the direct run fails} -body {
    lindex [::driftaudit::checks::energy_compare 0.1051 0.1] 0
} -result fail

test power-energy-negative {a negative energy is held to 5 % of its size} -body {
    list [lindex [::driftaudit::checks::energy_compare -0.1049 -0.1] 0] \
        [lindex [::driftaudit::checks::energy_compare -0.0949 -0.1] 0]
} -result {pass fail}

# At 0.01 pJ the bound is the 1 fJ floor
test power-energy-floor-inside {0.9 fJ apart at the floor passes} -body {
    lindex [::driftaudit::checks::energy_compare 0.0109 0.01] 0
} -result pass

test power-energy-floor-past {1.1 fJ apart at the floor fails} -body {
    lindex [::driftaudit::checks::energy_compare 0.0111 0.01] 0
} -result fail

test power-energy-garbled {an energy that is not a number fails} -body {
    ::driftaudit::checks::energy_compare 0.01 {}
} -returnCodes error -result {expected number but got ""}

test power-energy-garbled-table {a table energy that is not a number fails with its value} -body {
    ::driftaudit::checks::energy_compare 0.01x 0.01
} -returnCodes error -result {expected number but got "0.01x"}

cleanupTests
