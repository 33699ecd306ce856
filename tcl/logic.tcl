# ============================================================================
# logic.tcl   digital top testbench run and its figures
# ============================================================================
package require Tcl 8.6

namespace eval logic {
    variable sources      {model/meeqsense_model.sv rtl/sinc3_decimator.sv rtl/chop_generator.sv
                           rtl/meeqsense_logic.sv benches/logic_tb.sv}
    variable params       model/nominal.params
    variable top          logic_tb
    variable noise_seed   1
    variable figure_names {mismatches unknowns words}
    variable end_marker   "logic_tb: end of run"
}

# ----------------------------------------------------------------------------
# Transcript
# ----------------------------------------------------------------------------

# Figures of a testbench transcript, as a dict in the order of figure_names.
# Every figure must be printed once as a whole number, and the run must have
# reached its end marker.
proc logic::figures {transcript} {
    variable figure_names
    variable end_marker
    set found [dict create]
    set finished 0
    foreach line [split $transcript \n] {
        set line [string trimright $line]
        if {$line eq $end_marker} {
            set finished 1
            continue
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $figure_names} {
            continue
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "figure line '$line' is garbled"
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name [scan $value %d]
    }
    if {!$finished} {
        error "the testbench did not reach '$end_marker'"
    }
    set figures [dict create]
    foreach name $figure_names {
        if {![dict exists $found $name]} {
            error "the transcript has no $name line"
        }
        dict set figures $name [dict get $found $name]
    }
    if {[dict get $figures words] == 0} {
        error "the testbench checked no word"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return $path
}

proc logic::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Compiles and runs the testbench in dir with the files of the tree at root,
# and returns the transcript. The compile and run logs are kept in dir.
proc logic::run {root dir} {
    variable sources
    variable params
    variable top
    variable noise_seed
    set iverilog [tool iverilog]
    set vvp [tool vvp]

    set files {}
    foreach name [list {*}$sources $params] {
        set path [file join $root $name]
        if {![file readable $path]} {
            error "$name is missing"
        }
        lappend files $path
    }
    set params_path [lindex $files end]
    set files [lrange $files 0 end-1]

    # compile
    file mkdir $dir
    set image [file join $dir $top.vvp]
    file delete -force $image
    set failed [catch {exec {*}$iverilog -g2012 -Wall -s $top -o $image {*}$files 2>@1} message]
    write [file join $dir compile.log] $message
    if {$failed || ![file exists $image]} {
        error "iverilog failed, see [file join $dir compile.log]:\n$message"
    }

    # run
    set failed [catch {exec {*}$vvp -n $image +params=$params_path +inject_noise +noise_seed=$noise_seed 2>@1} \
                    transcript]
    write [file join $dir $top.log] $transcript
    if {$failed} {
        set tail [join [lrange [split $transcript \n] end-5 end] \n]
        error "vvp stopped, see [file join $dir $top.log]:\n$tail"
    }
    return $transcript
}

package provide meeqsense::logic 1.0
