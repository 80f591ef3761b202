package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit corners.tcl]
source [file join $root lib driftaudit cells.tcl]

# Functions as the kit Liberty writes them
set isobufsrc {(A&!SLEEP)}
set inputiso1p {(A) | (SLEEP)}
set inputiso0n {(SLEEP_B&A)}

proc truth {function first second} {
    set outputs {}
    foreach state [::driftaudit::cells::assignments [list $first $second]] {
        lappend outputs [::driftaudit::cells::evaluate $function $state]
    }
    return $outputs
}

# EVALUATE
# States in counting order: first pin 0 0 1 1, second pin 0 1 0 1
test cells-evaluate-isobufsrc {isobufsrc passes A while SLEEP is low} -body {
    truth $isobufsrc A SLEEP
} -result {0 0 1 0}

test cells-evaluate-inputiso1p {inputiso1p holds X high while SLEEP is high} -body {
    truth $inputiso1p A SLEEP
} -result {0 1 1 1}

test cells-evaluate-inputiso0n {inputiso0n holds X low while SLEEP_B is low} -body {
    truth $inputiso0n A SLEEP_B
} -result {0 0 0 1}

test cells-evaluate-operators {juxtaposition, *, + and ^ read as Liberty operators} -body {
    list [truth {A B} A B] [truth {A*B} A B] [truth {A+B} A B] [truth {A^B} A B] [truth {!(A|B)} A B]
} -result {{0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 0} {1 0 0 0}}

test cells-evaluate-precedence {xor binds tighter than and, and tighter than or} -body {
    list [truth {A&B^1} A B] [truth {A|B&0} A B]
} -result {{0 0 1 0} {0 0 1 1}}

test cells-evaluate-missing-pin {a pin without a value fails} -body {
    ::driftaudit::cells::evaluate $isobufsrc {A 1}
} -returnCodes error -result {function '(A&!SLEEP)' reads pin SLEEP, which has no value}

test cells-function-pins {the pins a function reads, in their first order and once each} -body {
    list [::driftaudit::cells::function_pins {(SLEEP_B&A)}] [::driftaudit::cells::function_pins {A B' | !A&C 1}]
} -result {{SLEEP_B A} {A B C}}

# GARBLED FUNCTIONS
test cells-expression-open {an unclosed parenthesis fails} -body {
    ::driftaudit::cells::expression {(A&B}
} -returnCodes error -result {function '(A&B': unbalanced parentheses}

test cells-expression-close {a stray closing parenthesis fails} -body {
    ::driftaudit::cells::expression {A&B)}
} -returnCodes error -result {function 'A&B)': unbalanced parentheses}

test cells-expression-dangling {a dangling operator fails} -body {
    lmap function {A& |A A^ !} {
        catch {::driftaudit::cells::expression $function}
    }
} -result {1 1 1 1}

test cells-expression-character {an unknown character fails with its place} -body {
    ::driftaudit::cells::expression {A#B}
} -returnCodes error -result {function 'A#B': unexpected '#' at 2}

test cells-evaluate-postfix {a postfix ' complements a name, a constant or a group, and twice restores it} -body {
    list [truth {A'&B} A B] [truth {(A|B)'} A B] [truth {A''B} A B] [truth {A|0'} A B] [truth {!A'} A B]
} -result {{0 1 0 0} {1 0 0 0} {0 0 0 1} {1 1 1 1} {0 0 1 1}}

test cells-expression-postfix-alone {a postfix ' after no operand fails} -body {
    lmap function {'A A&'B (')} {
        catch {::driftaudit::cells::expression $function} problem
        set problem
    }
} -result {{function ''A': ' follows no operand} {function 'A&'B': ' follows no operand} {function '(')': ' follows no operand}}

test cells-expression-empty {an empty function fails} -body {
    ::driftaudit::cells::expression {  }
} -returnCodes error -result {function is empty}

# SIDE STATES
test cells-side-isobufsrc-sleep {isobufsrc SLEEP moves X only with A high, and a SLEEP fall raises X} -body {
    ::driftaudit::cells::side_states $isobufsrc {A SLEEP} SLEEP
} -result {{side {A 1} input_for_rise fall}}

test cells-side-isobufsrc-a {isobufsrc A moves X only with SLEEP low, and an A rise raises X} -body {
    ::driftaudit::cells::side_states $isobufsrc {A SLEEP} A
} -result {{side {SLEEP 0} input_for_rise rise}}

test cells-side-two-pins {(A&B)|C: A moves the output only with B high and C low} -body {
    ::driftaudit::cells::side_states {(A&B)|C} {A B C} A
} -result {{side {B 1 C 0} input_for_rise rise}}

test cells-side-three-states {(A&B)|C: C moves the output in every state where A&B is low} -body {
    ::driftaudit::cells::side_states {(A&B)|C} {A B C} C
} -result {{side {A 0 B 0} input_for_rise rise} {side {A 0 B 1} input_for_rise rise} {side {A 1 B 0} input_for_rise rise}}

test cells-side-when {a when keeps only the states it allows} -body {
    ::driftaudit::cells::side_states {(A&B)|C} {A B C} C {A&!B}
} -result {{side {A 1 B 0} input_for_rise rise}}

test cells-side-when-none {a when that allows no sensitive state fails} -body {
    ::driftaudit::cells::side_states {(A&B)|C} {A B C} A {!B}
} -returnCodes error -result {no side state lets A move the output of '(A&B)|C'}

test cells-side-insensitive {a function that no state makes sensitive to the pin fails} -body {
    ::driftaudit::cells::side_states {B|(A&0)} {A B} A
} -returnCodes error -result {no side state lets A move the output of 'B|(A&0)'}

test cells-side-not-input {a pin that is not an input fails} -body {
    ::driftaudit::cells::side_states $isobufsrc {A SLEEP} X
} -returnCodes error -result {pin X is not an input (A SLEEP)}

test cells-side-garbled {a garbled function fails in side_states} -body {
    ::driftaudit::cells::side_states {(A&SLEEP} {A SLEEP} A
} -returnCodes error -result {function '(A&SLEEP': unbalanced parentheses}

# SENSE
test cells-sense {one rising edge is positive, one falling is negative, both is non-unate} -body {
    list [::driftaudit::cells::sense [::driftaudit::cells::side_states $isobufsrc {A SLEEP} A]] \
        [::driftaudit::cells::sense [::driftaudit::cells::side_states $isobufsrc {A SLEEP} SLEEP]] \
        [::driftaudit::cells::sense [::driftaudit::cells::side_states {A^B} {A B} A]]
} -result {positive_unate negative_unate non_unate}

test cells-sense-order {the sense of a mixed list does not depend on its order} -body {
    set states [::driftaudit::cells::side_states {A^B} {A B} A]
    list [::driftaudit::cells::sense $states] [::driftaudit::cells::sense [lreverse $states]]
} -result {non_unate non_unate}

# LEVELS
test cells-level-low-rail {every pin of inputiso1p_1 swings to VPWR at a corner whose vlow is below vdd} -body {
    set corner [::driftaudit::corners::get tt_025C_1v80_lv1v20]
    list [dict get $corner vdd] [dict get $corner vlow] \
        [lmap pin {A SLEEP X} {::driftaudit::cells::level sky130_fd_sc_hd__lpflow_inputiso1p_1 $pin $corner}]
} -result {1.8 1.2 {1.8 1.8 1.8}}

test cells-level-supplies {ground ports give 0 V and VPB gives vdd} -body {
    set corner [::driftaudit::corners::get ss_150C_1v60_lv1v20]
    lmap port {VGND VNB VPB} {::driftaudit::cells::supply_level sky130_fd_sc_hd__lpflow_isobufsrc_8 $port $corner}
} -result {0.0 0.0 1.6}

test cells-level-no-pin {a pin with no rail fails} -body {
    ::driftaudit::cells::level sky130_fd_sc_hd__lpflow_inputiso0n_1 SLEEP [::driftaudit::corners::get tt_025C_1v80]
} -returnCodes error -result {cell sky130_fd_sc_hd__lpflow_inputiso0n_1 has no rail for pin SLEEP}

test cells-get-nokit {a cell of another kit fails} -body {
    ::driftaudit::cells::get nokit__lpflow_inputiso1p_1
} -returnCodes error -result {cell nokit__lpflow_inputiso1p_1 is not one driftaudit describes}

cleanupTests
