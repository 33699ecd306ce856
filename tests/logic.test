# ============================================================================
# logic.test   tests of the decimator bench figures
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc transcript {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Transcripts
# ----------------------------------------------------------------------------
test figures-good {each figure under its own name, in order} -body {
    logic::figures [transcript logic_good.txt]
} -result {mismatches 2 unknowns 5 words 248}

test figures-missing {a transcript without an unknowns line fails} -body {
    logic::figures [transcript logic_missing.txt]
} -returnCodes error -result {the transcript has no unknowns line}

test figures-garbled {a figure that is no whole number fails} -body {
    logic::figures [transcript logic_garbled.txt]
} -returnCodes error -result {figure line 'words = 2.48e2' is garbled}

test figures-unfinished {a transcript without the end marker fails} -body {
    logic::figures [transcript logic_unfinished.txt]
} -returnCodes error -result {the testbench did not reach 'logic_tb: end of run'}

test figures-chop {CHOP lines are no figures, and CHOP errors count as mismatches} -body {
    logic::figures [transcript logic_chop.txt]
} -result {mismatches 34000 unknowns 0 words 266}

test figures-twice {a figure printed twice fails} -body {
    logic::figures [transcript logic_twice.txt]
} -returnCodes error -result {mismatches is printed twice}

test figures-no-words {a run that checked no word fails} -body {
    logic::figures [transcript logic_no_words.txt]
} -returnCodes error -result {the testbench checked no word}

test figures-empty {an empty transcript fails} -body {
    logic::figures ""
} -returnCodes error -match glob -result {the testbench did not reach*}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
test tool-missing {a simulator that is not installed fails} -body {
    logic::tool no_such_simulator
} -returnCodes error -result {no_such_simulator is not installed}

test run-missing-source {a tree without the model fails before compiling} -body {
    logic::run [file join [temporaryDirectory] no_such_tree] [file join [temporaryDirectory] no_such_run]
} -returnCodes error -result {model/meeqsense_model.sv is missing}

test run-missing-chop {a tree without the chop generator fails before compiling} -setup {
    set tree [makeDirectory no_chop_tree]
    foreach name {model/meeqsense_model.sv rtl/sinc3_decimator.sv} {
        file mkdir [file join $tree [file dirname $name]]
        close [open [file join $tree $name] w]
    }
} -body {
    logic::run $tree [file join [temporaryDirectory] no_chop_run]
} -cleanup {
    removeDirectory no_chop_tree
} -returnCodes error -result {rtl/chop_generator.sv is missing}

cleanupTests
