# ============================================================================
# flow.tcl   digital top through the stock flow, timed and checked
# ============================================================================
package require json

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc need {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    return $path
}

# Output goes to the log alone, because signoff reads every line of stdout.
proc run {log args} {
    set start [clock milliseconds]
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed ([string trim [lindex [split $message \n] 0]]), see $log"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {path keys} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            fail "unreadable line '$line' in $path"
        }
        dict set found $key $value
    }
    foreach key $keys {
        if {![dict exists $found $key]} {
            fail "$path gives no $key"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set dir       [file normalize [setting SIGNOFF_DIR]]
set flow_home [setting FLOW_HOME]
set pdk_root  [setting PDK_ROOT]

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# nproc follows OMP_NUM_THREADS, which signoff sets to the one core that it
# gives a bench.
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : [exec nproc]}]
if {![string is integer -strict $cores] || $cores < 1} {
    fail "NUM_CORES '$cores' is not a count"
}

set design  meeqsense_logic
set work    [file join $dir orfs]
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs    [file join $work logs sky130hd $design base]
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set deck    [need [file join $pdk_root sky130A libs.tech klayout drc sky130A_mr.drc]]

set corners {
    slow ss_n40C_1v60
    fast ff_n40C_1v95
}

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# yosys-abc hangs on a long TMPDIR, and an outer make would hand its own
# flags down to the flow.
set ::env(TMPDIR) /tmp
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

set flow_seconds [run [file join $dir flow.log] \
    make -C $work -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]

set odb  [need [file join $results 6_final.odb]]
set spef [need [file join $results 6_final.spef]]
set gds  [need [file join $results 6_final.gds]]

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------
set ::env(FINAL_ODB)  $odb
set ::env(FINAL_SPEF) $spef
set ::env(LOGIC_SDC)  [need [file join $root flow constraint.sdc]]

set timing_seconds 0
foreach {corner condition} $corners {
    set ::env(TIMING_LIBERTY) [need [file join $liberty sky130_fd_sc_hd__$condition.lib]]
    set ::env(TIMING_RESULT)  [file join $dir timing_$corner.txt]
    file delete $::env(TIMING_RESULT)
    set seconds [run [file join $dir timing_$corner.log] \
        openroad -no_init -threads 1 -exit [file join $root flow final_timing.tcl]]
    set timing_seconds [expr {$timing_seconds + $seconds}]
    set slack($corner) [figures $::env(TIMING_RESULT) {setup hold}]
}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The router leaves its report empty when it ends clean, so its count is
# compared with the one in its metrics.
set router_drc [regexp -all -line {^violation type:} [slurp [file join $reports 5_route_drc.rpt]]]

set metrics [::json::json2dict [slurp [file join $logs 5_2_route.json]]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "the router's metrics give no DRC count"
}
if {[dict get $metrics detailedroute__route__drc_errors] != $router_drc} {
    fail "the router's report has $router_drc violations and its metrics [dict get $metrics detailedroute__route__drc_errors]"
}

set ::env(ROUTING_RESULT) [file join $dir routing.txt]
file delete $::env(ROUTING_RESULT)
run [file join $dir routing.log] openroad -no_init -threads 1 -exit [file join $root flow final_routing.tcl]
set routing [figures $::env(ROUTING_RESULT) {antennas unrouted cells registers die_width die_height}]

# ----------------------------------------------------------------------------
# DRC of the final GDS
# ----------------------------------------------------------------------------
set pinned [file join $dir final_pinned.gds]
set lyrdb  [file join $dir final_drc.lyrdb]
run [file join $dir pin_drawing.log] klayout -b -zz -r [file join $root flow pin_drawing.py] \
    -rd source=$gds -rd target=$pinned

# Kit deck, one thread
set drc_seconds [run [file join $dir drc.log] klayout -b -zz -r $deck \
    -rd input=$pinned -rd top_cell=$design -rd report=$lyrdb \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1]

set text [slurp $lyrdb]
if {![regexp "<top-cell>$design</top-cell>" $text] || [regexp -all {<category>} $text] == 0} {
    fail "$lyrdb holds no rule results for $design"
}
set gds_drc [regexp -all {<item>} $text]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set violations [expr {$router_drc + [dict get $routing antennas] + [dict get $routing unrouted] + $gds_drc}]

puts [format "flow: %d cells (%d registers), die %.2f x %.2f um" \
    [dict get $routing cells] [dict get $routing registers] \
    [dict get $routing die_width] [dict get $routing die_height]]
puts [format "flow: stock flow %.0f s (NUM_CORES %d), timing %.0f s, KLayout DRC %.0f s" \
    $flow_seconds $cores $timing_seconds $drc_seconds]

foreach {corner condition} $corners {
    foreach check {setup hold} {
        puts [format "slack_ns = %.3f   %s, %s, %s" [dict get $slack($corner) $check] $check $corner $condition]
    }
}
puts [format "violations = %d   router DRC %d, antennas %d, unrouted %d, KLayout DRC %d" \
    $violations $router_drc [dict get $routing antennas] [dict get $routing unrouted] $gds_drc]
