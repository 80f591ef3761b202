package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib driftaudit corners.tcl]

set limits [file join $root signoff driftaudit.limits.toml]
set scratch [fileutil::maketempdir -prefix driftaudit_corners]

proc limits_file {name text} {
    set path [file join $::scratch $name]
    fileutil::writeFile $path $text
    return $path
}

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

# PARSE
test corners-parse-tt {typical shipped name} -body {
    ::driftaudit::corners::parse tt_025C_1v80
} -result {name tt_025C_1v80 process tt temp 25 vdd 1.8 vlow 1.8}

test corners-parse-cold {n40C is -40 C and 1v28 is 1.28 V} -body {
    set corner [::driftaudit::corners::parse ss_n40C_1v28]
    list [dict get $corner temp] [expr {[dict get $corner vdd] == 1.28}] [expr {[dict get $corner vlow] == 1.28}]
} -result {-40 1 1}

test corners-parse-low-rail {lv1v20 gives a shifter input rail of 1.2 V under VPWR 1.6 V} -body {
    set corner [::driftaudit::corners::parse ss_150C_1v60_lv1v20]
    list [dict get $corner process] [dict get $corner temp] \
        [expr {[dict get $corner vdd] == 1.6}] [expr {[dict get $corner vlow] == 1.2}]
} -result {ss 150 1 1}

test corners-parse-garbled {names that do not follow PROCESS_TEMPC_VvVV fail} -body {
    set failed {}
    foreach name {tt_025_1v80 tt_025C_1v8 tt_025C_1v80_lv1v2 TT_025C_1v80 {tt_025C_1v80 } tt_025C_1v80_ {}} {
        if {[catch {::driftaudit::corners::parse $name}]} {
            lappend failed $name
        }
    }
    llength $failed
} -result 7

test corners-parse-nokit {a made-up process fails} -body {
    ::driftaudit::corners::parse nokit_025C_1v80
} -returnCodes error -match glob -result {corner name 'nokit_025C_1v80' is not*}

test corners-get-nokit {a made-up process fails in get as well} -body {
    ::driftaudit::corners::get nokit_025C_1v80
} -returnCodes error -match glob -result {*nokit_025C_1v80*}

test corners-get-unknown {a well-formed name that is neither shipped nor own fails} -body {
    ::driftaudit::corners::get tt_050C_1v80
} -returnCodes error -result {corner tt_050C_1v80 is neither a shipped corner nor one of our own}

# RECORDS
test corners-get-shipped {a shipped corner is its own anchor} -body {
    set corner [::driftaudit::corners::get ss_n40C_1v28]
    list [dict get $corner anchor] [dict get $corner own]
} -result {ss_n40C_1v28 0}

test corners-get-own {own corners give their anchors} -body {
    lmap name {tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20} {
        set corner [::driftaudit::corners::get $name]
        list [dict get $corner anchor] [dict get $corner own]
    }
} -result {{tt_025C_1v80 1} {ss_100C_1v60 1}}

test corners-all-count {16 shipped and 2 own corners, all different} -body {
    set names [::driftaudit::corners::all]
    list [llength $::driftaudit::corners::shipped] [llength $names] [llength [lsort -unique $names]]
} -result {16 18 18}

test corners-seeds {every corner has its own seed} -body {
    set seeds [lmap name [::driftaudit::corners::all] {dict get [::driftaudit::corners::get $name] seed}]
    list [llength $seeds] [llength [lsort -unique -integer $seeds]]
} -result {18 18}

test corners-anchor-process {an own corner whose anchor has another process fails} -setup {
    set saved $::driftaudit::corners::own
    dict set ::driftaudit::corners::own ff_025C_1v80_lv1v20 {anchor tt_025C_1v80}
} -body {
    ::driftaudit::corners::get ff_025C_1v80_lv1v20
} -cleanup {
    set ::driftaudit::corners::own $saved
} -returnCodes error -result {corner ff_025C_1v80_lv1v20: anchor tt_025C_1v80 has another process}

test corners-anchor-vdd {an own corner whose anchor has another VPWR fails} -setup {
    set saved $::driftaudit::corners::own
    dict set ::driftaudit::corners::own tt_025C_1v60_lv1v20 {anchor tt_025C_1v80}
} -body {
    ::driftaudit::corners::get tt_025C_1v60_lv1v20
} -cleanup {
    set ::driftaudit::corners::own $saved
} -returnCodes error -result {corner tt_025C_1v60_lv1v20: anchor tt_025C_1v80 has another VPWR}

# KIT FILES
test corners-libfile-shipped {a shipped corner reads its own kit Liberty} -body {
    file tail [::driftaudit::corners::libfile ss_n40C_1v28]
} -result sky130_fd_sc_hd__ss_n40C_1v28.lib

test corners-libfile-own {own corners read their anchor's kit Liberty} -body {
    lmap name {tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20} {
        set path [::driftaudit::corners::libfile $name]
        list [file tail $path] [file readable $path]
    }
} -result {{sky130_fd_sc_hd__tt_025C_1v80.lib 1} {sky130_fd_sc_hd__ss_100C_1v60.lib 1}}

test corners-libfile-unset-pdk-root {libfile looks under /opt/pdk when PDK_ROOT is unset} -body {
    with_pdk_root unset {::driftaudit::corners::libfile tt_025C_1v80}
} -result /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

test corners-libfile-empty-pdk-root {libfile fails when PDK_ROOT is set but empty} -body {
    with_pdk_root "" {::driftaudit::corners::libfile tt_025C_1v80}
} -returnCodes error -result {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}

test corners-libfile-missing {libfile fails when the kit file is not there} -body {
    with_pdk_root $scratch {::driftaudit::corners::libfile tt_025C_1v80}
} -returnCodes error -result "no shipped Liberty for tt_025C_1v80 at $scratch/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# KIT FOLDER
test corners-pdk-root-set {a set PDK_ROOT is the kit folder} -body {
    with_pdk_root $scratch {::driftaudit::corners::pdk_root}
} -result $scratch

test corners-pdk-root-unset {an unset PDK_ROOT gives /opt/pdk} -body {
    with_pdk_root unset {::driftaudit::corners::pdk_root}
} -result /opt/pdk

test corners-pdk-root-empty {an empty PDK_ROOT fails} -body {
    with_pdk_root "" {::driftaudit::corners::pdk_root}
} -returnCodes error -result {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}

test corners-pdk-root-blank {a PDK_ROOT of two spaces fails} -body {
    with_pdk_root "  " {::driftaudit::corners::pdk_root}
} -returnCodes error -result {PDK_ROOT is set but empty. Unset it to use /opt/pdk, or set it to the folder that holds sky130A.}

test corners-pdk-root-kept {the value of PDK_ROOT is left as it was} -body {
    with_pdk_root unset {
        ::driftaudit::corners::pdk_root
        info exists ::env(PDK_ROOT)
    }
} -result 0

# LOCKED LIMITS
test corners-locked-agree {every locked corner has the process, vdd, temp and vlow that get gives} -body {
    set differences {}
    foreach locked [::driftaudit::corners::locked $limits] {
        set name [dict get $locked name]
        if {[catch {::driftaudit::corners::get $name} corner]} {
            lappend differences "$name: $corner"
            continue
        }
        if {[dict get $locked process] ne [dict get $corner process]} {
            lappend differences "$name process"
        }
        foreach key {vdd temp vlow} {
            if {![dict exists $locked $key] || [dict get $locked $key] != [dict get $corner $key]} {
                lappend differences "$name $key"
            }
        }
    }
    set differences
} -result {}

test corners-locked-ci {ci is exactly the locked corner names} -body {
    set names [lmap locked [::driftaudit::corners::locked $limits] {dict get $locked name}]
    expr {[lsort $names] eq [lsort [::driftaudit::corners::ci]]}
} -result 1

test corners-locked-one {a file with one corner table reads that corner} -body {
    ::driftaudit::corners::locked [limits_file one.toml {kind = "models"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
params = {vlow = 1.8}
}]
} -result {{name tt_025C_1v80 process tt vdd 1.8 temp 25 vlow 1.8}}

test corners-locked-garbled {a line without key = value in a corner table fails with its line} -body {
    ::driftaudit::corners::locked [limits_file garbled.toml {kind = "models"

[[corner]]
name = "tt_025C_1v80"
process "tt"
vdd = 1.8
}]
} -returnCodes error -match glob -result {*garbled.toml:5: cannot read 'process "tt"'}

test corners-locked-garbled-header {a corner table header missing a bracket fails with its line} -body {
    ::driftaudit::corners::locked [limits_file header.toml {kind = "models"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
params = {vlow = 1.8}

[[corner]
name = "ss_n40C_1v28"
process = "ss"
vdd = 1.28
temp = -40
params = {vlow = 1.28}
}]
} -returnCodes error -match glob -result {*header.toml:10:*}

test corners-locked-garbled-top {a garbled line before the first table fails with its line} -body {
    ::driftaudit::corners::locked [limits_file top.toml {kind "models"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
params = {vlow = 1.8}
}]
} -returnCodes error -match glob -result {*top.toml:1:*}

test corners-locked-none {a file without a corner table fails} -body {
    ::driftaudit::corners::locked [limits_file none.toml {kind = "models"
kit = "sky130hd"
}]
} -returnCodes error -match glob -result {*none.toml: no \[\[corner\]\] table}

test corners-locked-missing {a missing limits file fails} -body {
    ::driftaudit::corners::locked [file join $scratch absent.toml]
} -returnCodes error -match glob -result {*absent.toml*}

# FULL RUN
set full_limits [file join $root signoff driftaudit-full.limits.toml]

# The full limits file with TABLE's [[corner]] table dropped, or NEW added
proc full_variant {name {drop ""} {add ""}} {
    set text [fileutil::cat $::full_limits]
    if {$drop ne ""} {
        regsub "\\\[\\\[corner\\\]\\\]\nname = \"$drop\"\n\[^\\\[\]*" $text "" text
    }
    append text $add
    return [limits_file $name $text]
}

test corners-kit-files {the kit's Liberty files give the sixteen shipped corners, the _ccsnoise files folded in} -body {
    set folder [file join [::driftaudit::corners::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib]
    list [llength [glob -directory $folder *.lib]] [llength [glob -directory $folder *_ccsnoise.lib]] \
        [expr {[::driftaudit::corners::kit] eq [lsort $::driftaudit::corners::shipped]}]
} -result {18 2 1}

test corners-kit-missing {a kit folder without Liberty files fails} -body {
    with_pdk_root $scratch {::driftaudit::corners::kit}
} -returnCodes error -result "no Liberty file of the kit in $scratch/sky130A/libs.ref/sky130_fd_sc_hd/lib"

test corners-kit-garbled {a Liberty file whose name holds no corner fails} -setup {
    set folder [file join $scratch garbled sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $folder
    fileutil::writeFile [file join $folder sky130_fd_sc_hd__tt_025C_1v80.lib] ""
    fileutil::writeFile [file join $folder sky130_fd_sc_hd__nokit.lib] ""
} -body {
    with_pdk_root [file join $scratch garbled] {::driftaudit::corners::kit}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit.lib: corner name 'nokit' is not*}

test corners-full-extra-kit {a kit corner that the shipped list lacks stops the full run} -setup {
    set folder [file join $scratch extra sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $folder
    foreach name [concat $::driftaudit::corners::shipped tt_050C_1v80] {
        fileutil::writeFile [file join $folder sky130_fd_sc_hd__$name.lib] ""
    }
} -body {
    with_pdk_root [file join $scratch extra] {::driftaudit::corners::full}
} -returnCodes error -result {full run: the kit's Liberty files hold tt_050C_1v80, which the shipped corners lack}

test corners-full-missing-kit {a shipped corner without its kit file stops the full run} -setup {
    set folder [file join $scratch short sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $folder
    foreach name [lrange $::driftaudit::corners::shipped 1 end] {
        fileutil::writeFile [file join $folder sky130_fd_sc_hd__$name.lib] ""
    }
} -body {
    with_pdk_root [file join $scratch short] {::driftaudit::corners::full}
} -returnCodes error -result "full run: the kit has no Liberty file for [lindex $::driftaudit::corners::shipped 0]"

test corners-full-list {the full run is every corner of the kit's files, then the own corners} -body {
    set full [::driftaudit::corners::full]
    list [llength $full] [expr {$full eq [::driftaudit::corners::all]}] [lrange $full end-1 end]
} -result {18 1 {tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20}}

test corners-named {ci and full name their sets, and other words are corners} -body {
    list [expr {[::driftaudit::corners::named ci] eq [::driftaudit::corners::ci]}] \
        [llength [::driftaudit::corners::named full]] [::driftaudit::corners::named {tt_025C_1v80 ss_n40C_1v28}]
} -result {1 18 {tt_025C_1v80 ss_n40C_1v28}}

test corners-set-name {the CI sample and the full run are named by their set, and any other list stays a list} -body {
    set ci [::driftaudit::corners::ci]
    list [::driftaudit::corners::set_name $ci] [::driftaudit::corners::set_name [::driftaudit::corners::full]] \
        [expr {[::driftaudit::corners::set_name [lreverse $ci]] eq [lreverse $ci]}] \
        [::driftaudit::corners::set_name tt_025C_1v80]
} -result {ci full 1 tt_025C_1v80}

test corners-full-limits {the full run's limits file holds exactly the corners of the full run} -body {
    ::driftaudit::corners::limits_problems $full_limits
} -result {}

test corners-full-limits-missing {a limits file without one corner of the full run fails} -body {
    set path [full_variant missing.toml ss_n40C_1v35]
    string map [list $path PATH] [::driftaudit::corners::limits_problems $path]
} -result {{PATH: ss_n40C_1v35 is missing}}

test corners-full-limits-extra {a limits file with a corner outside the full run fails} -body {
    set path [full_variant extra.toml "" "\n\[\[corner\]\]\nname = \"tt_050C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 50\nparams = {vlow = 1.8}\n"]
    string map [list $path PATH] [::driftaudit::corners::limits_problems $path]
} -result {{PATH: tt_050C_1v80 is not a corner of the full run}}

test corners-full-limits-twice {a corner listed twice fails} -body {
    set path [full_variant twice.toml "" "\n\[\[corner\]\]\nname = \"tt_100C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 100\nparams = {vlow = 1.8}\n"]
    string map [list $path PATH] [::driftaudit::corners::limits_problems $path]
} -result {{PATH: tt_100C_1v80 is listed twice}}

test corners-full-limits-values {a corner whose supply, temperature or process differs from its name fails} -body {
    set text [fileutil::cat $full_limits]
    set text [string map {"name = \"ss_n40C_1v35\"\nprocess = \"ss\"\nvdd = 1.35\ntemp = -40\nparams = {vlow = 1.35}"
        "name = \"ss_n40C_1v35\"\nprocess = \"tt\"\nvdd = 1.36\ntemp = 40\nparams = {vlow = 1.35}"} $text]
    set path [limits_file values.toml $text]
    string map [list $path PATH] [::driftaudit::corners::limits_problems $path]
} -result {{PATH: ss_n40C_1v35 has process tt, not the ss of its name} {PATH: ss_n40C_1v35 has vdd 1.36, not the 1.35 of its name} {PATH: ss_n40C_1v35 has temp 40, not the -40 of its name}}

test corners-full-limits-ci {the six CI corners of the full limits file equal the locked ones} -body {
    set full [dict create]
    foreach record [::driftaudit::corners::locked $full_limits] {
        dict set full [dict get $record name] $record
    }
    lmap record [::driftaudit::corners::locked $limits] {
        expr {[dict get $full [dict get $record name]] eq $record ? [continue] : [dict get $record name]}
    }
} -result {}

test corners-full-limits-garbled {a garbled limits file fails} -body {
    ::driftaudit::corners::limits_problems [limits_file full_garbled.toml "[fileutil::cat $full_limits]\nvdd 1.8\n"]
} -returnCodes error -match glob -result {*full_garbled.toml:*: cannot read 'vdd 1.8'}

file delete -force $scratch
cleanupTests
