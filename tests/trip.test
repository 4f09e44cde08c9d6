package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trip.tcl]
set cases [file join $here cases]
set script [file join $here .. scripts trip.tcl]

proc figures_of {name} {
    set result {}
    foreach {figure value} [trip::figures $::cases/$name] {
        lappend result $figure [format %.2f $value]
    }
    return $result
}

# run the script as signoff does, on one case copied to offset_trip.txt
proc run_script {name} {
    set folder [makeDirectory trip_run]
    file copy -force $::cases/$name [file join $folder offset_trip.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] $::script 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory trip_run
    }
}

test trip-known-1 {each ramp gives its own trip point, unsigned, in mV} -body {
    figures_of trip_clean.txt
} -result {uncal 4.00 cold 1.00 wake16 2.00 wake 3.00}

test trip-known-2 {a negative and a positive trip point keep their size} -body {
    set table [waves::read $cases/trip_clean.txt]
    list [format %.4f [expr {1e3 * [trip::point [trip::decisions $table 1]]}]] \
        [format %.4f [expr {1e3 * [trip::point [trip::decisions $table 3]]}]]
} -result {-4.0000 2.0000}

test trip-chatter-1 {disagreeing decisions near the trip point give the median crossing} -body {
    dict get [figures_of trip_chatter.txt] uncal
} -result 0.50

test trip-order-1 {the result does not depend on the order of the rows} -body {
    set table [waves::read $cases/trip_clean.txt]
    set forward [trip::point [trip::decisions $table 2]]
    set backward [trip::point [lreverse [trip::decisions $table 2]]]
    expr {$forward == $backward}
} -result 1

test trip-swapped-1 {outputs that run the wrong way fail} -body {
    trip::figures $cases/trip_swapped.txt
} -returnCodes error -match glob -result {outn decisions do not lie below*}

test trip-outside-1 {a ramp with one kind of decision fails} -body {
    trip::figures $cases/trip_outside.txt
} -returnCodes error -match glob -result {*outside the ramp}

test trip-missing-1 {a missing file fails} -body {
    trip::figures $cases/no_such_record.txt
} -returnCodes error -match glob -result {no waveform file*}

test trip-missing-2 {a record without the last ramp fails} -body {
    trip::figures $cases/trip_three_ramps.txt
} -returnCodes error -match glob -result {ramp 4 has 0 decisions}

test trip-garbled-1 {a value that is not a number fails} -body {
    trip::figures $cases/trip_garbled.txt
} -returnCodes error -match glob -result {*'0.O' is not a number}

test trip-garbled-2 {too many unresolved decisions fail} -body {
    trip::figures $cases/trip_unresolved.txt
} -returnCodes error -match glob -result {ramp 4 left 3 of 10 decisions unresolved}

test trip-script-1 {the script prints the four figures} -body {
    run_script trip_clean.txt
} -result "uncal_mv = 4.00\ncold_mv = 1.00\nwake16_mv = 2.00\nwake_mv = 3.00"

test trip-script-2 {the script exits non-zero on a garbled record} -body {
    run_script trip_garbled.txt
} -returnCodes error -match glob -result {trip: *not a number*}

test trip-script-3 {the script exits non-zero without SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        exec [info nameofexecutable] $script 2>@1
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {trip: SIGNOFF_DIR is not set*}

test trip-garbled-3 {a ramp index between two ramps fails} -body {
    trip::figures $cases/trip_between.txt
} -returnCodes error -result {ramp index 1.5 is not a whole number}

test trip-every-1 {every ramp of a record, signed, in order} -body {
    lmap value [trip::every $cases/trip_clean.txt] {format %.2f $value}
} -result {-4.00 1.00 2.00 -3.00}

test trip-every-2 {a record of three ramps gives three trip points} -body {
    llength [trip::every $cases/trip_three_ramps.txt]
} -result 3

test trip-every-3 {a garbled record fails} -body {
    trip::every $cases/trip_garbled.txt
} -returnCodes error -match glob -result {*'0.O' is not a number}

test trip-script-4 {with a record named, the script prints every ramp} -body {
    exec [info nameofexecutable] $script $cases/trip_clean.txt 2>@1
} -result "ramp 1: -4.00 mV\nramp 2: 1.00 mV\nramp 3: 2.00 mV\nramp 4: -3.00 mV"

test trip-script-5 {with a missing record named, the script exits non-zero} -body {
    exec [info nameofexecutable] $script $cases/no_such_record.txt 2>@1
} -returnCodes error -match glob -result {trip: no waveform file*}

cleanupTests
