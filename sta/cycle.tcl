foreach name {libs netlist slew load period} {
    if {![info exists $name]} {
        error "cycle.tcl needs the variable $name"
    }
}

# DESIGN
# The library read last gives every cell it holds its timing and power.
foreach lib $libs {
    read_liberty $lib
}
report_units
read_verilog $netlist
link_design cycle

# CONSTRAINTS
create_clock -name cycle -period $period
set_case_analysis 0 [get_ports SLEEP]
set_input_transition $slew [get_ports A]
set_load $load [get_ports X]

# ACTIVITY
# report_power in OpenSTA 3.1.0 gives SLEEP the default input activity in spite of the
# case analysis, so SLEEP is also set to zero toggles and zero duty.
set_power_activity -input_ports SLEEP -density 0 -duty 0
set_power_activity -input_ports A -activity 2 -duty 0.5

report_power -digits 6
