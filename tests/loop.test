package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop.tcl]
set cases [file join $here cases]
set script [file join $here .. scripts loop.tcl]

proc figures_of {name} {
    lassign [loop::figures $::cases/$name] - right - step
    return [list $right [format %.3f $step]]
}

# run the script as signoff does, on one case copied to loop_cal.txt
proc run_script {name} {
    set folder [makeDirectory loop_run]
    file copy -force $::cases/$name [file join $folder loop_cal.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] $::script 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory loop_run
    }
}

test loop-known-1 {twelve steps of 5 mV of imbalance at a gain of 0.12} -body {
    figures_of loop_clean.txt
} -result {12 0.600}

test loop-sign-1 {a step away from balance is not counted} -body {
    figures_of loop_wrong_step.txt
} -result {11 0.600}

test loop-sign-2 {a conversion without a share is not counted and leaves the mean alone} -body {
    figures_of loop_no_share.txt
} -result {11 0.600}

test loop-missing-3 {a record in which C_cal never steps fails} -body {
    figures_of loop_frozen.txt
} -returnCodes error -result {no conversion stepped C_cal}

test loop-missing-1 {a missing file fails} -body {
    loop::figures $cases/no_such_record.txt
} -returnCodes error -match glob -result {no waveform file*}

test loop-missing-2 {too few clock edges fail} -body {
    loop::figures $cases/loop_short.txt
} -returnCodes error -result {6 rising clock edges, not 7}

test loop-garbled-1 {a value that is not a number fails} -body {
    loop::figures $cases/loop_garbled.txt
} -returnCodes error -match glob -result {*'nan?' is not a number}

test loop-garbled-2 {a gain that changes fails} -body {
    loop::figures $cases/loop_two_gains.txt
} -returnCodes error -match glob -result {gain is not one positive value*}

test loop-script-1 {the script prints both figures} -body {
    run_script loop_clean.txt
} -result "steps_right = 12\nstep_mv = 0.600"

test loop-script-2 {the script exits non-zero on a garbled record} -body {
    run_script loop_garbled.txt
} -returnCodes error -match glob -result {loop: *not a number*}

cleanupTests
