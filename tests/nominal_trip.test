package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts nominal_trip.tcl]
set cases [file join $here cases]
set script [file join $here .. scripts nominal_trip.tcl]

proc figure_of {name} {
    format %.3f [nominal_trip::figure $::cases/$name]
}

# run the script as signoff does, on one case copied to nominal_trip.txt
proc run_script {name} {
    set folder [makeDirectory nominal_trip_run]
    file copy -force $::cases/$name [file join $folder nominal_trip.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] $::script 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory nominal_trip_run
    }
}

test nominal-trip-known-1 {a trip point at +0.75 mV of input reads 0.75 mV} -body {
    figure_of nominal_trip_clean.txt
} -result 0.750

test nominal-trip-known-2 {a trip point at -1.25 mV of input keeps its size} -body {
    figure_of nominal_trip_negative.txt
} -result 1.250

test nominal-trip-sign-1 {the comparator sees the input inverted by the DAC} -body {
    set decisions [nominal_trip::decisions [waves::read $cases/nominal_trip_clean.txt]]
    list [lindex $decisions 0] [lindex $decisions end]
} -result {{0.004 1} {-0.004 -1}}

test nominal-trip-chatter-1 {one decision against its neighbours gives the median crossing} -body {
    figure_of nominal_trip_chatter.txt
} -result 0.250

test nominal-trip-order-1 {the result does not depend on the order of the rows} -body {
    set decisions [nominal_trip::decisions [waves::read $cases/nominal_trip_negative.txt]]
    expr {[trip::point $decisions] == [trip::point [lreverse $decisions]]}
} -result 1

test nominal-trip-swapped-1 {outputs that run the wrong way fail} -body {
    nominal_trip::figure $cases/nominal_trip_swapped.txt
} -returnCodes error -match glob -result {outn decisions do not lie below*}

test nominal-trip-unresolved-1 {an unresolved decision fails} -body {
    nominal_trip::figure $cases/nominal_trip_unresolved.txt
} -returnCodes error -match glob -result {*unresolved}

test nominal-trip-outside-1 {decisions that all go one way fail} -body {
    nominal_trip::figure $cases/nominal_trip_outside.txt
} -returnCodes error -match glob -result {*outside the ramp}

test nominal-trip-garbled-1 {a value that is not a number fails} -body {
    nominal_trip::figure $cases/nominal_trip_garbled.txt
} -returnCodes error -match glob -result {*is not a number}

test nominal-trip-missing-1 {a missing file fails} -body {
    nominal_trip::figure $cases/no_such_record.txt
} -returnCodes error -match glob -result {no waveform file*}

test nominal-trip-script-1 {the script prints the figure for signoff} -body {
    run_script nominal_trip_clean.txt
} -result {trip_mv = 0.750}

test nominal-trip-script-2 {the script fails on a bad record} -body {
    run_script nominal_trip_swapped.txt
} -returnCodes error -match glob -result {nominal_trip: outn decisions*}

cleanupTests
