namespace eval ::driftaudit::rails {
    namespace export primaries per_rail booking book book_table
}

# BOOKING
# primary_power pg_pins of a Liberty cell in file order, each with its related_bias_pin
# names
proc ::driftaudit::rails::primaries {cellgroup} {
    set primaries [dict create]
    foreach group [::driftaudit::liberty::groups $cellgroup pg_pin] {
        if {[::driftaudit::liberty::attr $group pg_type ""] ne "primary_power"} continue
        dict set primaries [lindex [dict get $group args] 0] \
            [::driftaudit::liberty::attr $group related_bias_pin ""]
    }
    return $primaries
}

# A cell with more than one primary_power pg_pin has its power written per rail.
proc ::driftaudit::rails::per_rail {cellgroup} {
    return [expr {[dict size [primaries $cellgroup]] > 1}]
}

# The pg_pin that each supply port above 0 V books to: the primary_power pg_pin of the
# same name, or the one whose related_bias_pin names the port. A port at 0 V carries no
# power. A port above 0 V that books to no pg_pin would lose its power, so it is an error.
proc ::driftaudit::rails::booking {primaries supplies cellname} {
    set booking [dict create]
    foreach {port volts} $supplies {
        if {$volts == 0} continue
        if {[dict exists $primaries $port]} {
            dict set booking $port $port
            continue
        }
        set owners [dict keys [dict filter $primaries script {pg biases} {expr {$port in $biases}}]]
        if {[llength $owners] == 0} {
            return -code error "$cellname: supply $port at $volts V books to no primary_power pg_pin ([join [dict keys $primaries] {, }]), neither by name nor as a related_bias_pin"
        }
        if {[llength $owners] > 1} {
            return -code error "$cellname: supply $port is the related_bias_pin of [join $owners { and }], so its power cannot be booked to one rail"
        }
        dict set booking $port [lindex $owners 0]
    }
    foreach pg [dict keys $primaries] {
        if {$pg ni [dict values $booking]} {
            return -code error "$cellname: no supply above 0 V feeds the primary_power pg_pin $pg"
        }
    }
    return $booking
}

# Per-rail sums of FIGURES (supply port to number). Every rail of the booking is given,
# zeros included.
proc ::driftaudit::rails::book {booking figures cellname} {
    set rails [dict create]
    foreach pg [dict values $booking] {
        dict set rails $pg 0.0
    }
    dict for {port value} $figures {
        if {![dict exists $booking $port]} {
            return -code error "$cellname: a figure of supply $port, which books to no rail"
        }
        dict set rails [dict get $booking $port] [expr {[dict get $rails [dict get $booking $port]] + $value}]
    }
    dict for {port pg} $booking {
        if {![dict exists $figures $port]} {
            return -code error "$cellname: no figure of supply $port for rail $pg"
        }
    }
    return $rails
}

# Table of rail RAIL, the sum of the tables (supply port to table) booked to it
proc ::driftaudit::rails::book_table {booking tables rail cellname} {
    set sum ""
    dict for {port table} $tables {
        if {![dict exists $booking $port]} {
            return -code error "$cellname: an energy table of supply $port, which books to no rail"
        }
    }
    dict for {port pg} $booking {
        if {$pg ne $rail} continue
        if {![dict exists $tables $port]} {
            return -code error "$cellname: no energy table of supply $port for rail $pg"
        }
        set table [dict get $tables $port]
        if {$sum eq ""} {
            set sum $table
            continue
        }
        if {[dict get $table index_1] ne [dict get $sum index_1] || [dict get $table index_2] ne [dict get $sum index_2]} {
            return -code error "$cellname: the energy tables of rail $rail lie on different indices"
        }
        dict set sum values [lmap mine [dict get $sum values] theirs [dict get $table values] {
            lmap a $mine b $theirs {expr {$a + $b}}
        }]
    }
    if {$sum eq ""} {
        return -code error "$cellname: no supply books to rail $rail"
    }
    return $sum
}

# READING SPLIT GROUPS
# GROUPS are the leakage_power or internal_power groups of one when (and related_pin). They
# are either one group without related_pg_pin or one group per rail, each rail once.
proc ::driftaudit::rails::rails_of {groups where} {
    if {[llength $groups] == 0} {
        return -code error "$where: no group"
    }
    set rails {}
    foreach group $groups {
        set rail [::driftaudit::liberty::attr $group related_pg_pin ""]
        if {$rail eq "" && [llength $groups] > 1} {
            return -code error "$where: [llength $groups] groups, one of them without related_pg_pin"
        }
        if {$rail ne "" && $rail in $rails} {
            return -code error "$where: two groups with related_pg_pin $rail"
        }
        lappend rails $rail
    }
    return $rails
}

# Leakage of each when of a cell, summed over its rails
proc ::driftaudit::rails::leakage_sums {cellgroup where} {
    set byWhen [dict create]
    foreach group [::driftaudit::liberty::groups $cellgroup leakage_power] {
        dict lappend byWhen [::driftaudit::liberty::attr $group when ""] $group
    }
    set sums [dict create]
    dict for {when groups} $byWhen {
        rails_of $groups "$where, leakage_power with when '$when'"
        set sum 0.0
        foreach group $groups {
            set value [::driftaudit::liberty::attr $group value ""]
            if {![string is double -strict $value]} {
                return -code error "$where: leakage_power value '$value' with when '$when' is not a number"
            }
            set sum [expr {$sum + $value}]
        }
        dict set sums $when $sum
    }
    return $sums
}

# internal_power groups of PIN related to RELATED with when WHEN
proc ::driftaudit::rails::power_groups {pin related when} {
    return [lmap group [::driftaudit::liberty::groups $pin internal_power] {
        expr {[::driftaudit::liberty::attr $group related_pin ""] eq $related
            && [::driftaudit::liberty::attr $group when ""] eq $when ? $group : [continue]}
    }]
}

# EDGE (rise or fall) table of GROUPS summed over their rails, which must share one index
proc ::driftaudit::rails::summed_table {groups edge where} {
    rails_of $groups $where
    set sum ""
    foreach group $groups {
        set table_group [lindex [::driftaudit::liberty::groups $group ${edge}_power] 0]
        if {$table_group eq ""} {
            return -code error "$where: internal_power has no ${edge}_power"
        }
        set table [::driftaudit::liberty::table $table_group]
        if {$sum eq ""} {
            set sum $table
            continue
        }
        if {[dict get $table index_1] ne [dict get $sum index_1] || [dict get $table index_2] ne [dict get $sum index_2]} {
            return -code error "$where: the ${edge}_power tables of the rails lie on different indices"
        }
        dict set sum values [lmap mine [dict get $sum values] theirs [dict get $table values] {
            lmap a $mine b $theirs {expr {$a + $b}}
        }]
    }
    return $sum
}
