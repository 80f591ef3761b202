package require tcltest 2
namespace import ::tcltest::*
package require fileutil
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty netlist cells corners report findings leftout pgaudit} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases pgaudit]
set written [file join $root tests fixtures pgaudit lpflow__tt_025C_1v80_lv1v20.lib]
set shipped [::driftaudit::corners::libfile tt_025C_1v80]
set prefix sky130_fd_sc_hd__lpflow_
set kit [::driftaudit::netlist::read [::driftaudit::netlist::kitfile] [::driftaudit::cells::names]]
set scratch [fileutil::maketempdir -prefix driftaudit_pgaudit]

# HELPERS

proc brief {rows} {
    lmap row $rows {list [dict get $row pin] [dict get $row attribute] [dict get $row found] [dict get $row implied]}
}

# Findings of a one-cell case file as {pin attribute found implied}
proc audit {name {corner tt_025C_1v80_lv1v20}} {
    brief [::driftaudit::pgaudit::library [file join $::cases $name.lib] $corner]
}

proc short {cell} {
    string range $cell [string length $::prefix] end
}

# One cell of a case file through `cell`, with a subcircuit and table entry given here
proc audit_cell {file name subckt record corner} {
    set lib [::driftaudit::liberty::read [file join $::cases $file] [list $name]]
    set voltages [::driftaudit::pgaudit::voltage_map [dict get $lib header]]
    brief [::driftaudit::pgaudit::cell [dict get $lib cells $name] $subckt $record $corner $voltages]
}

proc spare {name} {
    dict get [::driftaudit::netlist::read [file join $::cases spare_rail.spice] [list $name]] $name
}

proc well {name} {
    dict get [::driftaudit::netlist::read [file join $::cases bias.spice] [list $name]] $name
}

# A build folder holding FILE as the written library of the crossing corner, or none
proc build_with {file} {
    set build [file join $::scratch build]
    file delete -force $build
    set folder [file join $build lib tt_025C_1v80_lv1v20]
    file mkdir $folder
    if {$file ne ""} {
        file copy $file [file join $folder lpflow__tt_025C_1v80_lv1v20.lib]
    }
    return $build
}

set spareRecord {
    ports {A VGND VNB VPB VPWR VSPARE Y}
    supplies {VGND 0 VNB 0 VPB vdd VPWR vdd VSPARE vdd}
    powered_by {A VPWR Y VPWR}
    output Y
}

# SHIPPED AND WRITTEN LIBRARIES

test pgaudit-shipped-tt {the shipped tt_025C_1v80 Liberty lacks std_cell_main_rail on VPWR of every cell and biases the always-on cells' well from VPWR, and nothing else} -body {
    lmap row [::driftaudit::pgaudit::library $shipped tt_025C_1v80] {
        list [short [dict get $row cell]] [dict get $row pin] [dict get $row attribute] [dict get $row found]
    }
} -result {{isobufsrc_8 VPWR std_cell_main_rail absent} {inputiso1p_1 VPWR std_cell_main_rail absent} {inputiso0n_1 VPWR std_cell_main_rail absent} {lsbuf_lh_hl_isowell_tap_2 VPWR std_cell_main_rail absent} {lsbuf_lh_isowell_4 VPWR std_cell_main_rail absent} {clkbufkapwr_2 VPB related_bias_pin {named by VPWR}} {clkbufkapwr_2 VPWR std_cell_main_rail absent} {clkinvkapwr_1 VPB related_bias_pin {named by VPWR}} {clkinvkapwr_1 VPWR std_cell_main_rail absent}}

test pgaudit-shipped-low-rail {the shipped tt_025C_1v80 Liberty read at the crossing corner puts VPWRIN and LOWLVPWR at 1.8 V, not 1.2 V} -body {
    set rows [::driftaudit::pgaudit::library $shipped tt_025C_1v80_lv1v20]
    lmap row $rows {
        if {[dict get $row attribute] ne "voltage_name"} continue
        list [short [dict get $row cell]] [dict get $row pin] [dict get $row found] [dict get $row implied]
    }
} -result {{lsbuf_lh_hl_isowell_tap_2 VPWRIN {VPWRIN at 1.8 V} {1.2 V, vlow at tt_025C_1v80_lv1v20}} {lsbuf_lh_isowell_4 LOWLVPWR {LOWLVPWR at 1.8 V} {1.2 V, vlow at tt_025C_1v80_lv1v20}}}

test pgaudit-shipped-ss-1v76 {the shipped ss_n40C_1v76 Liberty also lacks isolation_cell_data_pin on A of the three isolation cells} -body {
    lmap row [::driftaudit::pgaudit::library [::driftaudit::corners::libfile ss_n40C_1v76] ss_n40C_1v76] {
        if {[dict get $row attribute] in {std_cell_main_rail related_bias_pin}} continue
        list [short [dict get $row cell]] [dict get $row pin] [dict get $row attribute] [dict get $row found]
    }
} -result {{isobufsrc_8 A isolation_cell_data_pin absent} {inputiso1p_1 A isolation_cell_data_pin absent} {inputiso0n_1 A isolation_cell_data_pin absent}}

test pgaudit-written {the written tt_025C_1v80_lv1v20 library, its well bias copied from the kit, gives the always-on cells' related_bias_pin and nothing else} -body {
    list [llength [::driftaudit::pgaudit::present $written [::driftaudit::cells::names]]] \
        [lmap row [::driftaudit::pgaudit::library $written tt_025C_1v80_lv1v20] {
            list [short [dict get $row cell]] [dict get $row pin] [dict get $row attribute] [dict get $row found]
        }]
} -result {7 {{clkbufkapwr_2 VPB related_bias_pin {named by VPWR}} {clkinvkapwr_1 VPB related_bias_pin {named by VPWR}}}}

test pgaudit-written-case {the seven case cells in one library, VPB the bias of KAPWR in the always-on cells, give no finding} -body {
    set path [file join $cases written_seven.lib]
    list [llength [::driftaudit::pgaudit::present $path [::driftaudit::cells::names]]] \
        [::driftaudit::pgaudit::library $path tt_025C_1v80_lv1v20]
} -result {7 {}}

test pgaudit-written-wrong-corner {the written crossing library read as tt_025C_1v80 gives the two low rails} -body {
    lmap row [::driftaudit::pgaudit::library $written tt_025C_1v80] {
        if {[dict get $row attribute] eq "related_bias_pin"} continue
        list [short [dict get $row cell]] [dict get $row pin] [dict get $row attribute] [dict get $row implied]
    }
} -result {{lsbuf_lh_hl_isowell_tap_2 VPWRIN voltage_name {1.8 V, vlow at tt_025C_1v80}} {lsbuf_lh_isowell_4 LOWLVPWR voltage_name {1.8 V, vlow at tt_025C_1v80}}}

test pgaudit-written-some-cells {a library asked for two cells audits those two} -body {
    lmap row [::driftaudit::pgaudit::library $written tt_025C_1v80_lv1v20 \
            [list ${prefix}isobufsrc_8 ${prefix}clkinvkapwr_1]] {
        list [short [dict get $row cell]] [dict get $row pin] [dict get $row attribute]
    }
} -result {{clkinvkapwr_1 VPB related_bias_pin}}

test pgaudit-clean-cases {the unedited case cells give no finding} -body {
    lmap short {isobufsrc_8 inputiso1p_1 inputiso0n_1 lsbuf_lh_hl_isowell_tap_2 lsbuf_lh_isowell_4 clkbufkapwr_2 clkinvkapwr_1} {
        llength [audit clean_$short]
    }
} -result {0 0 0 0 0 0 0}

# VOLTAGE_NAME

test pgaudit-voltage-unknown {a voltage_name naming no voltage_map entry} -body {
    lrange [lindex [audit isobufsrc_voltage_unknown] 0] 0 2
} -result {VPWR voltage_name VDD}

test pgaudit-voltage-absent {a pg_pin without voltage_name} -body {
    audit isobufsrc_voltage_absent
} -result {{VGND voltage_name absent {0 V}}}

test pgaudit-voltage-past {VPWRIN in voltage_map 2 uV off the corner's 1.2 V} -body {
    audit tap2_vpwrin_past
} -result {{VPWRIN voltage_name {VPWRIN at 1.200002 V} {1.2 V, vlow at tt_025C_1v80_lv1v20}}}

test pgaudit-voltage-within {VPWRIN in voltage_map 0.5 uV off the corner's 1.2 V} -body {
    audit tap2_vpwrin_within
} -result {}

# PG_TYPE

test pgaudit-pgtype-vpb {VPB reaches pfet bodies only and is marked primary_power} -body {
    audit isobufsrc_vpb_primary
} -result {{VPB pg_type primary_power nwell}}

test pgaudit-pgtype-backup {backup_power on VPWR of a cell that has no row rail apart from its device supply} -body {
    audit isobufsrc_vpwr_backup
} -result {{VPWR pg_type backup_power primary_power}}

test pgaudit-pgpin-missing {the subcircuit's VNB has no pg_pin} -body {
    audit isobufsrc_no_vnb
} -result {{VNB pg_pin absent {pg_pin with pg_type pwell}}}

test pgaudit-pgpin-extra {a pg_pin VPWR2 that the subcircuit lacks} -body {
    audit isobufsrc_extra_pg
} -result {{VPWR2 pg_pin {no port VPWR2 in sky130_fd_sc_hd__lpflow_isobufsrc_8} {no pg_pin}}}

test pgaudit-pgpin-signal {a pg_pin on the signal port SLEEP} -body {
    audit isobufsrc_pg_on_signal
} -result {{SLEEP pg_type primary_power {none, a signal port}}}

test pgaudit-kapwr-row-rail {VPWR of the always-on cells reaches no device and gives no finding} -body {
    list [dict get [::driftaudit::netlist::port_reach [dict get $kit ${prefix}clkinvkapwr_1]] VPWR] \
        [dict get [::driftaudit::netlist::port_reach [dict get $kit ${prefix}clkbufkapwr_2]] VPWR] \
        [audit clean_clkinvkapwr_1] [audit clean_clkbufkapwr_2]
} -result {{} {} {} {}}

test pgaudit-kapwr-primary {with KAPWR marked primary_power the cell is not always-on, so VPWR reaching no device is a finding} -body {
    lmap row [audit clkinvkapwr_primary] {lrange $row 0 2}
} -result {{VPWR pg_type primary_power} {VPWR std_cell_main_rail true} {KAPWR std_cell_main_rail absent}}

test pgaudit-spare-plain {a plain inverter with a primary_power port that reaches no device} -body {
    lmap row [audit_cell spare_rail.lib spare_rail [spare spare_rail] $spareRecord \
        [::driftaudit::corners::get tt_025C_1v80]] {lrange $row 0 2}
} -result {{VSPARE pg_type primary_power}}

test pgaudit-spare-two {with two ports that reach no device the inverter cannot be always-on} -body {
    set record {supplies {VGND 0 VNB 0 VPB vdd VPWR vdd VSPARE vdd VSPARE2 vdd} output Y}
    lmap row [audit_cell spare_rail_always.lib spare_rail [spare two_spares] $record \
        [::driftaudit::corners::get tt_025C_1v80]] {lrange $row 0 2}
} -result {{VPWR pg_type backup_power} {VSPARE pg_type primary_power} {VSPARE2 pg_pin absent} {VSPARE std_cell_main_rail true} {VPWR std_cell_main_rail absent} {(cell) always_on true}}

test pgaudit-spare-always {the same inverter described as always-on, VPWR backup_power and VSPARE the row rail} -body {
    audit_cell spare_rail_always.lib spare_rail [spare spare_rail] $spareRecord \
        [::driftaudit::corners::get tt_025C_1v80]
} -result {}

# RELATED PINS

test pgaudit-related-tap2 {related_power_pin of tap_2's A set to VPWR, where its input stage runs from VPWRIN} -body {
    audit tap2_power_vpwr
} -result {{A related_power_pin VPWR VPWRIN}}

test pgaudit-related-absent {X of tap_2 without related_ground_pin} -body {
    audit tap2_ground_absent
} -result {{X related_ground_pin absent VGND}}

test pgaudit-related-no-pg-pin {related pins naming VPWR, which has no pg_pin} -body {
    lmap row [audit isobufsrc_no_vpwr] {lrange $row 0 3}
} -result {{VPWR pg_pin absent {pg_pin with pg_type primary_power}} {A related_power_pin VPWR {a pg_pin of the cell}} {SLEEP related_power_pin VPWR {a pg_pin of the cell}} {X related_power_pin VPWR {a pg_pin of the cell}} {VPWR std_cell_main_rail absent true}}

test pgaudit-related-stage {input stage supplies of the kit's tap_2 and of the joined isowell_4} -body {
    set tap [dict get $kit ${prefix}lsbuf_lh_hl_isowell_tap_2]
    set isowell [::driftaudit::netlist::rename_net [dict get $kit ${prefix}lsbuf_lh_isowell_4] a_424_82# VGND]
    list [::driftaudit::pgaudit::stage_supplies $tap A pfet {VPWRIN VPWR}] \
        [::driftaudit::pgaudit::stage_supplies $tap A nfet {VGND}] \
        [::driftaudit::pgaudit::stage_supplies $isowell A pfet {LOWLVPWR VPWR}] \
        [::driftaudit::pgaudit::stage_supplies $isowell A nfet {VGND}]
} -result {VPWRIN VGND LOWLVPWR VGND}

test pgaudit-unjoined-isowell {the kit's isowell_4 without the join fails, its output reaching no ground} -body {
    set lib [::driftaudit::liberty::read $shipped [list ${prefix}lsbuf_lh_isowell_4]]
    ::driftaudit::pgaudit::cell [dict get $lib cells ${prefix}lsbuf_lh_isowell_4] \
        [dict get $kit ${prefix}lsbuf_lh_isowell_4] [::driftaudit::cells::get ${prefix}lsbuf_lh_isowell_4] \
        [::driftaudit::corners::get tt_025C_1v80] [::driftaudit::pgaudit::voltage_map [dict get $lib header]]
} -returnCodes error -match glob -result {*ground ports reached from X: 0 ports (none)*}

test pgaudit-stage-two {an input gating pfets on two ports reaches both} -body {
    ::driftaudit::pgaudit::stage_supplies [spare two_pullups] A pfet {KAPWR VPWR}
} -result {KAPWR VPWR}

test pgaudit-two-pullups {an output pulled up from two ports fails} -body {
    set record {supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd} output Y}
    audit_cell spare_rail.lib spare_rail [spare two_pullups] $record [::driftaudit::corners::get tt_025C_1v80]
} -returnCodes error -match glob -result {*power ports reached from Y: 2 ports (KAPWR, VPWR)*}

# RELATED BIAS PINS

set kapwrRecord [::driftaudit::cells::get ${prefix}clkinvkapwr_1]
set tiedRecord {supplies {KAPWR vdd VGND 0 VNB 0 VPWR vdd} output Y}
set crossing [::driftaudit::corners::get tt_025C_1v80_lv1v20]
set kitRow {VPB related_bias_pin {named by VPWR} {named by KAPWR, whose devices have their bulk on VPB}}

test pgaudit-bias-shipped {at every shipped corner the well bias of the two always-on cells is a finding, and of no other cell} -body {
    set cells {}
    foreach corner $::driftaudit::corners::shipped {
        lappend cells [lmap row [::driftaudit::pgaudit::library [::driftaudit::corners::libfile $corner] $corner] {
            if {[dict get $row attribute] ne "related_bias_pin"} continue
            short [dict get $row cell]
        }]
    }
    list [llength $cells] [lsort -unique $cells]
} -result {16 {{clkbufkapwr_2 clkinvkapwr_1}}}

test pgaudit-bias-shipped-row {the shipped clkinvkapwr_1 names VPB as the bias of VPWR, while its pfets run from KAPWR in VPB} -body {
    set rows [::driftaudit::pgaudit::library $shipped tt_025C_1v80 [list ${prefix}clkinvkapwr_1]]
    set row [lindex [lsearch -all -inline -index 5 $rows related_bias_pin] 0]
    list [dict get $row pin] [dict get $row found] [dict get $row implied] [dict get $row fix]
} -result {VPB {named by VPWR} {named by KAPWR, whose devices have their bulk on VPB} {tie VPB to the always-on supply KAPWR, not to the row rail VPWR, so the well of the KAPWR devices stays biased while VPWR is off; in the Liberty, give KAPWR related_bias_pin : "VPB" and remove VPB from the related_bias_pin of VPWR}}

test pgaudit-bias-owners {the supplies whose devices sit in each well, from the netlist, the same with the devices reversed} -body {
    list [::driftaudit::pgaudit::bias_owners [well shared_well] {KAPWR VGND VNB VPB VPWR}] \
        [::driftaudit::pgaudit::bias_owners [well shared_well_reversed] {KAPWR VGND VNB VPB VPWR}] \
        [::driftaudit::pgaudit::bias_owners [dict get $kit ${prefix}clkinvkapwr_1] {KAPWR VGND VNB VPB VPWR}] \
        [::driftaudit::pgaudit::bias_owners [dict get $kit ${prefix}lsbuf_lh_hl_isowell_tap_2] {VGND VPB VPWRIN VPWR}]
} -result {{VNB VGND VPB {KAPWR VPWR}} {VNB VGND VPB {KAPWR VPWR}} {VNB VGND VPB KAPWR} {VPB VPWR}}

test pgaudit-bias-consistent {case netlists with VPB the bias of KAPWR, or the pfet bulk on KAPWR itself, give no finding} -body {
    list [audit_cell clean_clkinvkapwr_1.lib ${prefix}clkinvkapwr_1 [well kapwr_inverter] $kapwrRecord $crossing] \
        [audit_cell kapwr_tied.lib kapwr_tied [well kapwr_tied] $tiedRecord $crossing]
} -result {{} {}}

test pgaudit-bias-case-kit {the case netlist drawn as clkinvkapwr_1, with VPB the bias of VPWR as shipped, gives the row} -body {
    audit_cell clkinvkapwr_kit_bias.lib ${prefix}clkinvkapwr_1 [well kapwr_inverter] $kapwrRecord $crossing
} -result [list $kitRow]

test pgaudit-bias-order {the KAPWR and VPWR pg_pins in both orders, with the kit's bias and with the one the netlist implies} -body {
    list [audit clkinvkapwr_kit_bias] [audit clkinvkapwr_kit_bias_vpwr_first] \
        [audit clean_clkinvkapwr_1] [audit clkinvkapwr_vpwr_first]
} -result [list [list $kitRow] [list $kitRow] {} {}]

test pgaudit-bias-both {VPB named by VPWR as well as by KAPWR, in both orders} -body {
    set rows [concat [::driftaudit::pgaudit::library [file join $cases clkinvkapwr_bias_both.lib] tt_025C_1v80_lv1v20] \
        [::driftaudit::pgaudit::library [file join $cases clkinvkapwr_bias_both_vpwr_first.lib] tt_025C_1v80_lv1v20]]
    lmap row $rows {list [dict get $row found] [dict get $row fix]}
} -result [lrepeat 2 {{named by KAPWR, VPWR} {remove VPB from the related_bias_pin of VPWR}}]

test pgaudit-bias-absent {KAPWR without related_bias_pin} -body {
    set row [lindex [::driftaudit::pgaudit::library [file join $cases clkinvkapwr_bias_absent.lib] tt_025C_1v80_lv1v20] 0]
    list [dict get $row pin] [dict get $row found] [dict get $row implied] [dict get $row fix]
} -result {VPB {named by no pg_pin} {named by KAPWR, whose devices have their bulk on VPB} {tie VPB to the always-on supply KAPWR, not to the row rail VPWR, so the well of the KAPWR devices stays biased while VPWR is off; in the Liberty, give KAPWR related_bias_pin : "VPB"}}

test pgaudit-bias-garbled {related_bias_pin VPBX on KAPWR} -body {
    audit clkinvkapwr_bias_garbled
} -result {{VPB related_bias_pin {named by no pg_pin} {named by KAPWR, whose devices have their bulk on VPB}} {VPBX related_bias_pin {named by KAPWR} {named by no pg_pin, VPBX is no pg_pin of the cell}}}

test pgaudit-bias-no-pin {without the VPB pg_pin only the missing pg_pin is a finding} -body {
    audit clkinvkapwr_no_vpb
} -result {{VPB pg_pin absent {pg_pin with pg_type nwell}}}

test pgaudit-bias-empty {an empty related_bias_pin fails} -body {
    audit clkinvkapwr_bias_empty
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1: pg_pin KAPWR has an empty related_bias_pin}

test pgaudit-bias-internal-well {a pfet bulk on an internal net fails} -body {
    ::driftaudit::pgaudit::bias_owners [well internal_well] {KAPWR VGND VNB VPB VPWR}
} -returnCodes error -result "[file join $cases bias.spice]:22: device X0 of internal_well has its bulk on well, which is no supply port"

# STD_CELL_MAIN_RAIL

test pgaudit-rail-two {std_cell_main_rail on VGND as well as VPWR} -body {
    audit isobufsrc_rail_two
} -result {{VGND std_cell_main_rail true absent}}

test pgaudit-rail-none {no std_cell_main_rail} -body {
    audit isobufsrc_rail_none
} -result {{VPWR std_cell_main_rail absent true}}

test pgaudit-rail-kapwr {std_cell_main_rail on KAPWR of an always-on cell instead of VPWR} -body {
    audit clkinvkapwr_rail_kapwr
} -result {{KAPWR std_cell_main_rail true absent} {VPWR std_cell_main_rail absent true}}

# LEVEL SHIFTER

test pgaudit-range-low {input_voltage_range 1.3 to 2.1 V does not hold VPWRIN at 1.2 V} -body {
    lrange [lindex [audit tap2_range_low] 0] 0 3
} -result {(cell) input_voltage_range {1.3 V to 2.1 V} {a range holding 1.2 V (VPWRIN)}}

test pgaudit-range-past {input_voltage_range starting 2 uV above VPWRIN} -body {
    lrange [lindex [audit tap2_range_past] 0] 0 2
} -result {(cell) input_voltage_range {1.200002 V to 2.1 V}}

test pgaudit-range-absent {a shifter without output_voltage_range} -body {
    lrange [lindex [audit tap2_range_absent] 0] 0 2
} -result {(cell) output_voltage_range absent}

test pgaudit-range-garbled {input_voltage_range with its bounds reversed} -body {
    lrange [lindex [audit tap2_range_garbled] 0] 0 2
} -result {(cell) input_voltage_range {garbled (2.1000000000, 1.2000000000)}}

test pgaudit-type-hl {level_shifter_type HL on a shifter from 1.2 V up to 1.8 V} -body {
    lrange [lindex [audit isowell4_type_hl] 0] 0 3
} -result {(cell) level_shifter_type HL {LH or HL_LH}}

test pgaudit-type-absent {a shifter without level_shifter_type} -body {
    lrange [lindex [audit tap2_type_absent] 0] 0 3
} -result {(cell) level_shifter_type absent {LH or HL_LH}}

test pgaudit-type-hl-lh {level_shifter_type HL_LH on the same shifter} -body {
    audit isowell4_type_hl_lh
} -result {}

test pgaudit-type-equal-rails {level_shifter_type HL with both rails at 1.8 V} -body {
    lrange [lindex [audit isowell4_type_hl tt_025C_1v80] end] 0 3
} -result {(cell) level_shifter_type HL {LH or HL_LH}}

test pgaudit-type-down {with the input rail above the output rail, LH is a finding and HL is not} -body {
    set corner {name nokit vdd 1.2 vlow 1.8}
    set voltages {VSS 0 KAPWR 1.2 LOWLVPWR 1.8 VGND 0 VNB 0 VPB 1.2 VPWR 1.2 VPWRIN 1.8}
    set name ${prefix}lsbuf_lh_isowell_4
    set subckt [::driftaudit::netlist::rename_net [dict get $kit $name] a_424_82# VGND]
    set record [::driftaudit::cells::get $name]
    set result {}
    foreach file {clean_lsbuf_lh_isowell_4.lib isowell4_type_hl.lib} {
        set lib [::driftaudit::liberty::read [file join $cases $file] [list $name]]
        lappend result [brief [::driftaudit::pgaudit::cell [dict get $lib cells $name] $subckt $record $corner $voltages]]
    }
    set result
} -result {{{(cell) level_shifter_type LH {HL or HL_LH}}} {}}

test pgaudit-shifter-flag {is_level_shifter missing on tap_2 and set on isobufsrc_8} -body {
    list {*}[lmap row [audit tap2_not_shifter] {lrange $row 0 3}] \
        {*}[lmap row [audit isobufsrc_shifter] {lrange $row 0 3}]
} -result {{(cell) is_level_shifter false true} {(cell) is_level_shifter true false}}

# ISOLATION

test pgaudit-enable-pin {the enable pin read from the function} -body {
    lmap function {(A&!SLEEP) {(A) | (SLEEP)} (SLEEP_B&A) (A) (!A) A^B (A&B)|C} {
        ::driftaudit::pgaudit::enable_pin $function
    }
} -result {SLEEP SLEEP SLEEP_B {} {} {} C}

test pgaudit-enable-pin-undecided {an AND of two data-named pins leaves no enable} -body {
    ::driftaudit::pgaudit::enable_pin A1&A2
} -returnCodes error -result {function 'A1&A2': cannot tell the enable among A1, A2}

test pgaudit-enable-on-a {isolation_cell_enable_pin on the data pin A of isobufsrc_8} -body {
    lmap row [audit isobufsrc_enable_a] {lrange $row 0 3}
} -result {{A isolation_cell_enable_pin true absent} {A isolation_cell_data_pin absent true}}

test pgaudit-enable-swapped {enable and data marks swapped on isobufsrc_8 and on inputiso1p_1} -body {
    list [lmap row [audit isobufsrc_enable_swapped] {lrange $row 0 2}] \
        [lmap row [audit inputiso1p_enable_swapped] {lrange $row 0 2}]
} -result [lrepeat 2 {{A isolation_cell_enable_pin true} {A isolation_cell_data_pin absent} {SLEEP isolation_cell_enable_pin absent} {SLEEP isolation_cell_data_pin true}}]

test pgaudit-isolation-flag {is_isolation_cell missing on isobufsrc_8 and set on tap_2} -body {
    list {*}[lmap row [audit isobufsrc_not_isolation] {lrange $row 0 3}] \
        {*}[lmap row [audit tap2_isolation] {lrange $row 0 3}]
} -result {{(cell) is_isolation_cell false true} {(cell) is_isolation_cell true false}}

# ALWAYS_ON

test pgaudit-always-on {always_on missing on clkinvkapwr_1 and set on isobufsrc_8} -body {
    list {*}[lmap row [audit clkinvkapwr_no_always] {lrange $row 0 3}] \
        {*}[lmap row [audit isobufsrc_always_on] {lrange $row 0 3}]
} -result {{(cell) always_on false true} {(cell) always_on true false}}

# CHECKS THAT CANNOT RUN

test pgaudit-no-pg-pin {a cell without pg_pin groups fails} -body {
    audit isobufsrc_no_pg_pin
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_8 has no pg_pin group}

test pgaudit-no-pg-type {a pg_pin without pg_type fails} -body {
    audit isobufsrc_pg_type_absent
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_8: pg_pin VNB has no pg_type}

test pgaudit-garbled-pg-type {a misspelt pg_type fails} -body {
    audit isobufsrc_pg_type_garbled
} -returnCodes error -match glob -result {*pg_pin VPB has pg_type 'nwel'*}

test pgaudit-unnamed-pg-pin {a pg_pin without a name fails} -body {
    audit isobufsrc_pg_pin_unnamed
} -returnCodes error -match glob -result {*pg_pin at line * has no single name}

test pgaudit-garbled-boolean {is_isolation_cell : yes fails} -body {
    audit isobufsrc_boolean_garbled
} -returnCodes error -match glob -result {*is_isolation_cell is 'yes', not true or false}

test pgaudit-garbled-shifter-type {level_shifter_type LX fails} -body {
    audit isowell4_type_garbled
} -returnCodes error -match glob -result {*level_shifter_type is 'LX'*}

test pgaudit-no-voltage-map {a library without voltage_map fails} -body {
    audit isobufsrc_no_voltage_map
} -returnCodes error -result {the library has no voltage_map}

test pgaudit-kit-one-cell {a library under the kit's name with one audited cell fails} -body {
    audit kit_one_cell tt_025C_1v80
} -returnCodes error -match glob -result {*is a kit library but holds only 1 of the 7 audited cells}

test pgaudit-no-audited-cell {a library with none of the audited cells fails} -body {
    audit spare_rail
} -returnCodes error -match glob -result {*holds none of the audited cells}

test pgaudit-garbled-function {a function reading a pin the cell lacks fails} -body {
    audit isobufsrc_function_garbled
} -returnCodes error -match glob -result {*function (A&!SLEP) reads SLEP, which is no input pin}

test pgaudit-missing-cell {a cell asked for that the file lacks fails} -body {
    ::driftaudit::pgaudit::library [file join $cases clean_isobufsrc_8.lib] tt_025C_1v80_lv1v20 \
        [list ${prefix}clkinvkapwr_1]
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1 in this file}

test pgaudit-unknown-cell {a cell outside the cell table fails} -body {
    ::driftaudit::pgaudit::library $written tt_025C_1v80_lv1v20 [list sky130_fd_sc_hd__nokit_1]
} -returnCodes error -result {cell sky130_fd_sc_hd__nokit_1 is not one driftaudit describes}

test pgaudit-unknown-corner {an unknown corner fails} -body {
    ::driftaudit::pgaudit::library $written nokit
} -returnCodes error -match glob -result {corner name 'nokit'*}

test pgaudit-missing-file {a missing Liberty file fails} -body {
    ::driftaudit::pgaudit::library [file join $cases nokit.lib] tt_025C_1v80
} -returnCodes error -match glob -result {Liberty * not found}

# WRITTEN LIBRARIES

test pgaudit-missing-none {a written library lacking inputiso0n_1, which left_out does not name} -body {
    ::driftaudit::pgaudit::missing [file join $cases written_six.lib] tt_025C_1v80_lv1v20 \
        [::driftaudit::leftout::read [file join $cases left_out_empty]]
} -result {sky130_fd_sc_hd__lpflow_inputiso0n_1}

test pgaudit-missing-listed {the same library with a left_out row for inputiso0n_1 at that corner} -body {
    ::driftaudit::pgaudit::missing [file join $cases written_six.lib] tt_025C_1v80_lv1v20 \
        [::driftaudit::leftout::read [file join $cases left_out_cell]]
} -result {}

test pgaudit-missing-other-corner {a left_out row for inputiso0n_1 at another corner does not excuse it} -body {
    ::driftaudit::pgaudit::missing [file join $cases written_six.lib] tt_025C_1v80_lv1v20 \
        [::driftaudit::leftout::read [file join $cases left_out_other_corner]]
} -result {sky130_fd_sc_hd__lpflow_inputiso0n_1}

test pgaudit-missing-all-there {a written library with the seven cells} -body {
    ::driftaudit::pgaudit::missing [file join $cases written_seven.lib] tt_025C_1v80_lv1v20 \
        [::driftaudit::leftout::read [file join $cases left_out_empty]]
} -result {}

test pgaudit-run-missing-cell {the pg audit of a build whose written library lacks a cell that left_out does not name fails} -setup {
    set build [build_with [file join $cases written_six.lib]]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_empty]
} -result 1 -output "pg audit: tt_025C_1v80_lv1v20 sky130_fd_sc_hd__lpflow_inputiso0n_1: no cell group in [file join $scratch build lib tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib], and [file join $cases left_out_empty] names neither the cell at tt_025C_1v80_lv1v20 nor the corner
pg audit of the written libraries: 0 findings, 1 missing cells or libraries
"

test pgaudit-run-listed-cell {the same build passes with a left_out row for the cell at that corner} -setup {
    set build [build_with [file join $cases written_six.lib]]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_cell]
} -result 0 -output "pg audit of the written libraries: 0 findings, 0 missing cells or libraries\n"

test pgaudit-run-corner-out {a corner that left_out leaves out whole is not audited, and says so} -setup {
    set build [build_with ""]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_corner]
} -result 0 -output "pg audit: tt_025C_1v80_lv1v20 not audited, [file join $cases left_out_corner] leaves the whole corner out
pg audit of the written libraries: 0 findings, 0 missing cells or libraries
"

test pgaudit-run-every-cell-out {a corner at which left_out names every cell is not audited, and says so} -setup {
    set build [build_with ""]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_every_cell]
} -result 0 -output "pg audit: tt_025C_1v80_lv1v20 not audited, [file join $cases left_out_every_cell] leaves every cell out at tt_025C_1v80_lv1v20
pg audit of the written libraries: 0 findings, 0 missing cells or libraries
"

test pgaudit-run-one-cell-out {a corner without its written library fails though left_out names one of its cells} -setup {
    set build [build_with ""]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_cell]
} -result 1 -output "pg audit: tt_025C_1v80_lv1v20: no written library [file join $scratch build lib tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib]
pg audit of the written libraries: 0 findings, 1 missing cells or libraries
"

test pgaudit-run-no-library {a corner without its written library fails} -setup {
    set build [build_with ""]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_empty]
} -result 1 -output "pg audit: tt_025C_1v80_lv1v20: no written library [file join $scratch build lib tt_025C_1v80_lv1v20 lpflow__tt_025C_1v80_lv1v20.lib]
pg audit of the written libraries: 0 findings, 1 missing cells or libraries
"

test pgaudit-run-findings {the findings of a written library fail the audit and go into findings.csv} -setup {
    set build [build_with $written]
} -body {
    set status [::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_empty]]
    set channel [open [file join $build report findings.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [lmap line [lrange $lines 1 end] {lrange [::csv::split $line] 0 3}]
} -result {1 {{{written tt_025C_1v80_lv1v20} sky130_fd_sc_hd__lpflow_clkbufkapwr_2 VPB related_bias_pin} {{written tt_025C_1v80_lv1v20} sky130_fd_sc_hd__lpflow_clkinvkapwr_1 VPB related_bias_pin}}} -output "pg audit: tt_025C_1v80_lv1v20 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 VPB: related_bias_pin: found named by VPWR, the netlist implies named by KAPWR, whose devices have their bulk on VPB
pg audit: tt_025C_1v80_lv1v20 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 VPB: related_bias_pin: found named by VPWR, the netlist implies named by KAPWR, whose devices have their bulk on VPB
pg audit of the written libraries: 2 findings, 0 missing cells or libraries
"

test pgaudit-run-passes {a written library of the seven case cells passes} -setup {
    set build [build_with [file join $cases written_seven.lib]]
} -body {
    ::driftaudit::pgaudit::run $build tt_025C_1v80_lv1v20 [file join $cases left_out_empty]
} -result 0 -output "pg audit of the written libraries: 0 findings, 0 missing cells or libraries\n"

# POWER PER RAIL

test pgaudit-rails-clean {tap_2 with every rail for every when of its leakage and arc power gives no finding} -body {
    audit tap2_rails
} -result {}

test pgaudit-rails-missing {a rail missing from one leakage when and from the arc power is named with its group} -body {
    audit tap2_rail_missing
} -result {{{leakage_power when '!A'} related_pg_pin {no group for VPWRIN} {one group for VPWRIN}} {{internal_power of X related to 'A' when ''} related_pg_pin {no group for VPWRIN} {one group for VPWRIN}}}

test pgaudit-rails-unknown {a leakage group booked to the well VPB and an arc group booked to VGND name the rail and the missing VPWR} -body {
    audit tap2_rail_unknown
} -result {{{leakage_power when '!A'} related_pg_pin VPB {one of the primary_power pg_pins VPWR, VPWRIN}} {{leakage_power when '!A'} related_pg_pin {no group for VPWR} {one group for VPWR}} {{internal_power of X related to 'A' when ''} related_pg_pin VGND {one of the primary_power pg_pins VPWR, VPWRIN}} {{internal_power of X related to 'A' when ''} related_pg_pin {no group for VPWR} {one group for VPWR}}}

test pgaudit-rails-unsplit {a group without related_pg_pin beside a split is a finding} -body {
    audit tap2_rail_unsplit
} -result {{{leakage_power when 'A'} related_pg_pin {1 of 3 groups without related_pg_pin} {one group for each of VPWR, VPWRIN}}}

test pgaudit-rails-twice {a rail written twice for one arc is a finding} -body {
    audit tap2_rail_twice
} -result {{{internal_power of X related to 'A' when ''} related_pg_pin {2 groups for VPWR} {one group for VPWR}}}

test pgaudit-rails-garbled {a related_pg_pin naming two rails fails with its group} -body {
    audit tap2_rail_garbled
} -returnCodes error -match glob -result {*lsbuf_lh_hl_isowell_tap_2: leakage_power when '!A' at line * has related_pg_pin 'VPWR VPWRIN', not one pg_pin name}

test pgaudit-rails-unsplit-shipped {the shipped shifters, whose groups carry no related_pg_pin, give no rail finding} -body {
    lmap row [::driftaudit::pgaudit::library $shipped tt_025C_1v80] {
        if {[dict get $row attribute] ne "related_pg_pin"} continue
        set row
    }
} -result {}

# SUMMARY

test pgaudit-summary {counts by attribute, the same in both orders} -body {
    set rows [list \
        [::driftaudit::findings::row c1 VPWR std_cell_main_rail absent true fix] \
        [::driftaudit::findings::row c1 A related_power_pin VPWR VPWRIN fix] \
        [::driftaudit::findings::row c2 VPWR std_cell_main_rail absent true fix]]
    list [::driftaudit::pgaudit::summary $rows] [::driftaudit::pgaudit::summary [lreverse $rows]] \
        [::driftaudit::pgaudit::summary {}]
} -result {{related_power_pin 1 std_cell_main_rail 2} {related_power_pin 1 std_cell_main_rail 2} {}}

test pgaudit-summary-garbled {a row without an attribute fails} -body {
    ::driftaudit::pgaudit::summary [list {cell c1 pin VPWR}]
} -returnCodes error -match glob -result {finding without an attribute*}

file delete -force $scratch
cleanupTests
