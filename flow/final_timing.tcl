# ============================================================================
# final_timing.tcl   routed digital top timed at one Liberty corner
# ============================================================================
foreach name {FINAL_ODB FINAL_SPEF TIMING_LIBERTY LOGIC_SDC TIMING_RESULT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "final_timing: $name is not set"
    }
}
foreach name {FINAL_ODB FINAL_SPEF TIMING_LIBERTY LOGIC_SDC} {
    if {![file readable $::env($name)]} {
        error "final_timing: $::env($name) is missing"
    }
}

# OpenSTA's with_output_to_variable swallows errors, so output is captured here.
proc captured {script} {
    sta::redirect_string_begin
    set code [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$code} {
        error $message
    }
    return $text
}

# ----------------------------------------------------------------------------
# Design, constraints and parasitics
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# The row is held to these derates whatever the SDC states.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

read_spef $::env(FINAL_SPEF)

# ----------------------------------------------------------------------------
# Completeness
# ----------------------------------------------------------------------------
# CTS dummy loads and unused adder outputs drive nothing and are absent from
# the SPEF, so only drivers with a load count as unannotated.
set text [captured {report_parasitic_annotation -report_unannotated}]
set missing {}
foreach line [split $text "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    if {[get_pins -quiet $name] ne ""} {
        set net [get_nets -quiet -of_objects [get_pins $name]]
    } elseif {[get_ports -quiet $name] ne ""} {
        set net [get_nets -quiet $name]
    } else {
        error "final_timing: unreadable annotation line '$line'"
    }
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set ends [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    if {$ends > 1} {
        lappend missing $name
    }
}
if {[llength $missing]} {
    error "final_timing: [llength $missing] loaded nets have no parasitics, first [lindex $missing 0]"
}

set text [captured {check_setup -verbose}]
if {[string trim $text] ne ""} {
    puts stderr $text
    error "final_timing: check_setup found unconstrained or unclocked logic"
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
set result [open $::env(TIMING_RESULT) w]
foreach {label side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1.0} {
        error "final_timing: no constrained $label path"
    }
    puts $result [format "%s %.4f" $label [sta::time_sta_ui $slack]]
}
close $result

report_checks -path_delay max -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -digits 4 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
