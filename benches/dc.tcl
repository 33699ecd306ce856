# ============================================================================
# dc.tcl   whole-channel DC transfer at one corner and input
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "dc: $name is not set; run this bench through signoff"
        exit 2
    }
    return $::env($name)
}

set dir     [setting SIGNOFF_DIR]
set header  [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd     [setting SIGNOFF_VDD]
set frac    [setting SIGNOFF_FRAC]
set hirange [setting SIGNOFF_HIRANGE]

# deck
set handle [open [file join $root benches dc.sp] r]
set deck [read $handle]
close $handle
set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
                          @FRAC@ $frac @HIRANGE@ $hirange] $deck]
set handle [open [file join $dir dc_run.sp] w]
puts -nonewline $handle $deck
close $handle

# run
cd $dir
file delete -force dc.dat
if {[catch {exec ngspice -b dc_run.sp -o dc_run.log 2>@1} message]} {
    puts stderr "dc: ngspice failed: $message"
    exit 1
}
set handle [open dc_run.log r]
set log [read $handle]
close $handle
if {[regexp -line {^.*(Error|ERROR|error:|Timestep too small|simulation\(s\) aborted).*$} $log line]} {
    puts stderr "dc: ngspice reported: $line"
    exit 1
}

# figures
if {[catch {
    set table [meas::read_table dc.dat {d1 d0 intp intm vcm icop icom}]
    set figures [channel::figures $table $frac $vdd]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
