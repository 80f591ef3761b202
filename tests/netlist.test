package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit corners.tcl]
source [file join $root lib driftaudit netlist.tcl]
source [file join $root lib driftaudit report.tcl]

set cases [file join $root tests cases netlist]

set isolation {
    sky130_fd_sc_hd__lpflow_isobufsrc_8
    sky130_fd_sc_hd__lpflow_inputiso1p_1
    sky130_fd_sc_hd__lpflow_inputiso0n_1
}
set kapwr sky130_fd_sc_hd__lpflow_clkbufkapwr_2
set kitfile [::driftaudit::netlist::kitfile]
set kit [::driftaudit::netlist::read $kitfile [concat $isolation $kapwr]]
set toy [dict get [::driftaudit::netlist::read [file join $cases toy.spice] toy] toy]
set scratch [fileutil::maketempdir -prefix driftaudit_netlist]

# HELPERS
# Runs SCRIPT with PDK_ROOT set to VALUE, or unset when VALUE is the word unset
proc with_pdk_root {value script} {
    set saved [array get ::env PDK_ROOT]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

proc cell {name} {
    return [dict get $::kit $name]
}

proc swap_channels {subckt} {
    set devices {}
    foreach device [dict get $subckt devices] {
        set drain [dict get $device d]
        dict set device d [dict get $device s]
        dict set device s $drain
        lappend devices $device
    }
    dict set subckt devices $devices
    return $subckt
}

proc device_text {subckt name} {
    foreach device [dict get $subckt devices] {
        if {[dict get $device name] eq $name} {
            return [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]
        }
    }
    return -code error "no device $name"
}

# KIT CELLS
test netlist-1.1 {isobufsrc_8 ports in subckt order} -body {
    dict get [cell sky130_fd_sc_hd__lpflow_isobufsrc_8] ports
} -result {A SLEEP VGND VNB VPB VPWR X}

test netlist-1.2 {ports of the other isolation cells and clkbufkapwr_2} -body {
    lmap name {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1
               sky130_fd_sc_hd__lpflow_clkbufkapwr_2} {
        dict get [cell $name] ports
    }
} -result {{A SLEEP VGND VNB VPB VPWR X} {A SLEEP_B VGND VNB VPB VPWR X} {A KAPWR VGND VNB VPB VPWR X}}

test netlist-1.3 {isobufsrc_8 first device as written in the kit} -body {
    set subckt [cell sky130_fd_sc_hd__lpflow_isobufsrc_8]
    list [llength [dict get $subckt devices]] [lindex [dict get $subckt devices] 0]
} -result {36 {name X0 d a_321_297# g SLEEP s X b VPB model sky130_fd_pr__pfet_01v8_hvt params {w 1e+06u l 150000u}}}

test netlist-1.4 {line and path point at the .subckt card of each cell} -body {
    set body [split [fileutil::cat $kitfile] \n]
    set bad {}
    dict for {name subckt} $kit {
        set card [lindex $body [expr {[dict get $subckt line] - 1}]]
        if {[dict get $subckt path] ne $kitfile || ![string match ".subckt $name *" $card]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test netlist-1.5 {only the requested cells are returned} -body {
    lsort [dict keys $kit]
} -result [lsort [concat $isolation $kapwr]]

test netlist-1.6 {a port list continued on a + line is joined} -body {
    set name sky130_fd_sc_hd__lpflow_isobufsrckapwr_16
    dict get [dict get [::driftaudit::netlist::read $kitfile $name] $name] ports
} -result {A SLEEP KAPWR VGND VNB VPB VPWR X}

test netlist-1.7 {a device line continued on a + line is joined} -body {
    device_text $toy X3
} -result {n2 EN VPWR VPB}

test netlist-1.8 {a hand-written port list continued on a + line is joined} -body {
    dict get [dict get [::driftaudit::netlist::read [file join $cases toy.spice] spare_rail] spare_rail] ports
} -result {A VGND VNB VPB VPWR KAPWR X}

# PORT REACH
test netlist-2.1 {clkbufkapwr_2 VPWR reaches no device and KAPWR reaches pfet channels} -body {
    set reach [::driftaudit::netlist::port_reach [cell $kapwr]]
    list [dict get $reach VPWR] [dict get $reach KAPWR]
} -result {{} pfet_sd}

test netlist-2.2 {clkbufkapwr_2 reach of every port} -body {
    ::driftaudit::netlist::port_reach [cell $kapwr]
} -result {A gate KAPWR pfet_sd VGND nfet_sd VNB body VPB body VPWR {} X {pfet_sd nfet_sd}}

test netlist-2.3 {hand-written cell reach of every port} -body {
    ::driftaudit::netlist::port_reach $toy
} -result {A gate EN gate VGND nfet_sd VNB body VPB body VPWR pfet_sd VLOW pfet_sd Y {pfet_sd nfet_sd} Z {pfet_sd nfet_sd}}

test netlist-2.4 {reach does not depend on drain and source order} -body {
    string equal [::driftaudit::netlist::port_reach $toy] \
            [::driftaudit::netlist::port_reach [swap_channels $toy]]
} -result 1

# SUPPLIES
test netlist-3.1 {structural supplies of every lpflow cell match the kit's rail names} -body {
    set names [regexp -all -inline -line {^\.subckt (sky130_fd_sc_hd__lpflow_\S+)} [fileutil::cat $kitfile]]
    set names [lmap {card name} $names {set name}]
    set rails {VPWR VGND VPB VNB KAPWR LOWLVPWR VPWRIN}
    set bad {}
    dict for {name subckt} [::driftaudit::netlist::read $kitfile $names] {
        set reach [::driftaudit::netlist::port_reach $subckt]
        set expected [lmap port [dict get $subckt ports] {
            if {$port ni $rails || [dict get $reach $port] eq ""} continue
            set port
        }]
        if {[::driftaudit::netlist::supplies $subckt] ne $expected} {
            lappend bad $name
        }
    }
    list [llength $names] $bad
} -result {34 {}}

test netlist-3.2 {hand-written cell supplies} -body {
    ::driftaudit::netlist::supplies $toy
} -result {VGND VNB VPB VPWR VLOW}

# DRIVEN BY
test netlist-4.1 {isobufsrc_8 X is driven from VGND and VPWR} -body {
    ::driftaudit::netlist::driven_by [cell sky130_fd_sc_hd__lpflow_isobufsrc_8] X
} -result {VGND VPWR}

test netlist-4.2 {inputiso1p_1 and inputiso0n_1 X are driven from VGND and VPWR} -body {
    lmap name {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1} {
        ::driftaudit::netlist::driven_by [cell $name] X
    }
} -result {{VGND VPWR} {VGND VPWR}}

test netlist-4.3 {clkbufkapwr_2 X is driven from KAPWR and VGND} -body {
    ::driftaudit::netlist::driven_by [cell $kapwr] X
} -result {KAPWR VGND}

test netlist-4.4 {the walk does not cross a gate} -body {
    list [::driftaudit::netlist::driven_by $toy Y] [::driftaudit::netlist::driven_by $toy n1]
} -result {{VGND VPWR} {VGND VLOW}}

test netlist-4.5 {the walk stops at a signal port} -body {
    list [::driftaudit::netlist::driven_by $toy n2] [::driftaudit::netlist::driven_by $toy Z]
} -result {VPWR {}}

test netlist-4.6 {walks with drain and source swapped on every device} -body {
    set swapped [swap_channels $toy]
    lmap net {Y n1 n2 Z} {::driftaudit::netlist::driven_by $swapped $net}
} -result {{VGND VPWR} {VGND VLOW} VPWR {}}

test netlist-4.7 {a gate-only input reaches no supply} -body {
    ::driftaudit::netlist::driven_by $toy A
} -result {}

test netlist-4.8 {a supply port is its own source} -body {
    ::driftaudit::netlist::driven_by $toy VLOW
} -result VLOW

test netlist-4.9 {an explicit supply list is used as given} -body {
    ::driftaudit::netlist::driven_by $toy Z {VGND VPWR VLOW Y}
} -result Y

test netlist-4.10 {an empty supply list reaches nothing} -body {
    ::driftaudit::netlist::driven_by $toy Y {}
} -result {}

test netlist-4.11 {a net absent from the cell fails} -body {
    ::driftaudit::netlist::driven_by $toy nokit
} -returnCodes error -result {net nokit is not in toy}

# RENAME
test netlist-5.1 {joining KAPWR to VPWR moves the pfet channels and keeps the ports} -body {
    set joined [::driftaudit::netlist::rename_net [cell $kapwr] KAPWR VPWR]
    set reach [::driftaudit::netlist::port_reach $joined]
    list [dict get $joined ports] [dict get $reach KAPWR] [dict get $reach VPWR] \
            [::driftaudit::netlist::driven_by $joined X]
} -result {{A KAPWR VGND VNB VPB VPWR X} {} pfet_sd {VGND VPWR}}

test netlist-5.2 {rename changes the copy only} -body {
    ::driftaudit::netlist::rename_net [cell $kapwr] KAPWR VPWR
    dict get [::driftaudit::netlist::port_reach [cell $kapwr]] KAPWR
} -result pfet_sd

test netlist-5.3 {an internal net can be renamed} -body {
    device_text [::driftaudit::netlist::rename_net $toy n1 VLOW] X2
} -result {Y VLOW n2 VPB}

test netlist-5.4 {renaming a net that is on no device fails} -body {
    ::driftaudit::netlist::rename_net [cell $kapwr] nokit VPWR
} -returnCodes error -result "net nokit is on no device of $kapwr"

test netlist-5.5 {renaming a port that reaches no device fails} -body {
    ::driftaudit::netlist::rename_net [cell $kapwr] VPWR KAPWR
} -returnCodes error -result "net VPWR is on no device of $kapwr"

test netlist-5.6 {a new name that cannot be written fails} -body {
    ::driftaudit::netlist::rename_net $toy n1 {w=1}
} -returnCodes error -result {net name 'w=1' cannot be written into a netlist}

# WRITE
test netlist-6.1 {write then read gives the same ports and devices for every kit cell} -body {
    set bad {}
    dict for {name subckt} $kit {
        set path [file join $scratch written $name.spice]
        ::driftaudit::netlist::write $subckt $path
        set again [dict get [::driftaudit::netlist::read $path $name] $name]
        foreach key {name ports devices} {
            if {[dict get $again $key] ne [dict get $subckt $key]} {
                lappend bad "$name $key"
            }
        }
    }
    set bad
} -result {}

test netlist-6.2 {write keeps the text as read} -body {
    set path [file join $scratch as_read $kapwr.spice]
    ::driftaudit::netlist::write [cell $kapwr] $path
    string equal [fileutil::cat $path] "[dict get [cell $kapwr] text]\n"
} -result 1

test netlist-6.3 {a renamed cell is written with its new nets and read back} -body {
    set joined [::driftaudit::netlist::rename_net [cell $kapwr] KAPWR VPWR]
    set path [file join $scratch deep folder joined.spice]
    ::driftaudit::netlist::write $joined $path
    set again [dict get [::driftaudit::netlist::read $path $kapwr] $kapwr]
    list [string equal [dict get $again devices] [dict get $joined devices]] \
            [dict get [::driftaudit::netlist::port_reach $again] KAPWR]
} -result {1 {}}

test netlist-6.4 {a hand-written cell with a + continuation survives write and read} -body {
    set path [file join $scratch toy.spice]
    ::driftaudit::netlist::write $toy $path
    string equal [dict get [dict get [::driftaudit::netlist::read $path toy] toy] devices] \
            [dict get $toy devices]
} -result 1

# FAULTS
test netlist-7.1 {a missing cell fails naming the cell and the file} -body {
    ::driftaudit::netlist::read $kitfile [list sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__nokit_1]
} -returnCodes error -result "cell sky130_fd_sc_hd__nokit_1 not found in $kitfile"

test netlist-7.2 {a missing file fails} -body {
    ::driftaudit::netlist::read [file join $scratch nokit.spice] toy
} -returnCodes error -match glob -result {netlist *nokit.spice not found}

test netlist-7.3 {a device line without a model fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] no_model
} -returnCodes error -match glob -result {*garbled.spice:5: device line does not parse as X d g s b FET_MODEL: X1 Y A VGND VNB w=1 l=0.15}

test netlist-7.4 {a parameter without a value fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] bad_param
} -returnCodes error -match glob -result {*garbled.spice:10: device parameter does not parse: l}

test netlist-7.5 {a device that is not a four-terminal fet fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] resistor
} -returnCodes error -match glob -result {*garbled.spice:14: device line does not parse as X d g s b FET_MODEL: *}

test netlist-7.6 {a card other than a device fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] stray_card
} -returnCodes error -match glob -result {*garbled.spice:19: unparsed line: .param size=1}

test netlist-7.7 {a device name used twice fails} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] twice
} -returnCodes error -match glob -result {*garbled.spice:24: device X0 appears twice in twice}

test netlist-7.8 {a subckt without .ends before the next .subckt fails} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] open_block
} -returnCodes error -match glob -result {*garbled.spice:30: subckt open_block has no .ends before the next .subckt}

test netlist-7.9 {a subckt defined twice fails} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] after_open
} -returnCodes error -match glob -result {*garbled.spice:34: subckt after_open appears twice}

test netlist-7.10 {a subckt cut off at the end of the file fails} -body {
    ::driftaudit::netlist::read [file join $cases unterminated.spice] cut_off
} -returnCodes error -match glob -result {*unterminated.spice:3: subckt cut_off has no .ends}

test netlist-7.11 {faulty cells that were not requested are not parsed} -body {
    set clean [dict get [::driftaudit::netlist::read [file join $cases garbled.spice] clean] clean]
    lmap device [dict get $clean devices] {dict get $device model}
} -result {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}

test netlist-7.12 {a device parameter given twice fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] double_width
} -returnCodes error -match glob -result {*garbled.spice:44: device parameter w given twice}

test netlist-7.13 {a parameter on the .subckt card fails with its line} -body {
    ::driftaudit::netlist::read [file join $cases garbled.spice] with_param
} -returnCodes error -match glob -result {*garbled.spice:47: subckt with_param has a parameter on its .subckt card: size=1}

test netlist-7.14 {driven_by with an extra argument fails} -body {
    ::driftaudit::netlist::driven_by $toy Y {VGND VPWR} extra
} -returnCodes error -result {usage: driven_by SUBCKT NET ?SUPPLIES?}

test netlist-7.15 {an unset PDK_ROOT reads the kit SPICE under /opt/pdk} -body {
    with_pdk_root unset {::driftaudit::netlist::kitfile}
} -result /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

test netlist-7.16 {an empty PDK_ROOT fails} -body {
    with_pdk_root "" {::driftaudit::netlist::kitfile}
} -returnCodes error -result {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}

file delete -force $scratch
cleanupTests
