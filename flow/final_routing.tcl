# ============================================================================
# final_routing.tcl   antennas, open nets and size of the routed logic
# ============================================================================
foreach name {FINAL_ODB ROUTING_RESULT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "final_routing: $name is not set"
    }
}
if {![file readable $::env(FINAL_ODB)]} {
    error "final_routing: $::env(FINAL_ODB) is missing"
}

read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
set antennas [check_antennas -verbose]
if {![string is integer -strict $antennas]} {
    error "final_routing: check_antennas gave '$antennas'"
}

# ----------------------------------------------------------------------------
# Unrouted nets
# ----------------------------------------------------------------------------
set unrouted 0
set signal_nets 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$ends < 2} {
        continue
    }
    incr signal_nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
if {$signal_nets == 0} {
    error "final_routing: the design has no signal net"
}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
# Taps, fillers and decaps touch no signal net, so they are not counted.
set cells 0
set registers 0
foreach inst [$block getInsts] {
    set logic 0
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}} {
            set logic 1
            break
        }
    }
    if {!$logic} {
        continue
    }
    incr cells
    if {[[$inst getMaster] isSequential]} {
        incr registers
    }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]

set result [open $::env(ROUTING_RESULT) w]
puts $result "antennas $antennas"
puts $result "unrouted $unrouted"
puts $result "cells $cells"
puts $result "registers $registers"
puts $result [format "die_width %.2f" [expr {double([$die dx]) / $micron}]]
puts $result [format "die_height %.2f" [expr {double([$die dy]) / $micron}]]
close $result
