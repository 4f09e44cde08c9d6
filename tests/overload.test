package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts overload.tcl]
set cases [file join $here cases]
set script [file join $here .. scripts overload.tcl]

proc figures_of {name} {
    set result {}
    foreach {figure value} [overload::figures $::cases/$name] {
        lappend result $figure [format %.3f $value]
    }
    return $result
}

# run the script as signoff does, on one case copied to overload_trip.txt
proc run_script {name} {
    set folder [makeDirectory overload_run]
    file copy -force $::cases/$name [file join $folder overload_trip.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] $::script 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory overload_run
    }
}

test overload-known-1 {overload is unsigned, and the split compares the mean of each pair} -body {
    figures_of overload_clean.txt
} -result {overload 2.000 residue_split 0.400}

test overload-known-2 {a positive overload trip keeps its size} -body {
    figures_of overload_positive.txt
} -result {overload 2.400 residue_split 0.000}

test overload-order-1 {the split does not depend on which sign comes first} -body {
    figures_of overload_swapped_signs.txt
} -result {overload 2.000 residue_split 0.400}

test overload-missing-1 {a missing file fails} -body {
    overload::figures $cases/no_such_record.txt
} -returnCodes error -match glob -result {no waveform file*}

test overload-missing-2 {a record without the last ramp fails} -body {
    overload::figures $cases/overload_four_ramps.txt
} -returnCodes error -match glob -result {ramp 5 has 0 decisions}

test overload-garbled-1 {a value that is not a number fails} -body {
    overload::figures $cases/overload_garbled.txt
} -returnCodes error -match glob -result {*'0.O' is not a number}

test overload-script-1 {the script prints both figures} -body {
    run_script overload_clean.txt
} -result "overload_mv = 2.000\nresidue_split_mv = 0.400"

test overload-script-2 {the script exits non-zero on a garbled record} -body {
    run_script overload_garbled.txt
} -returnCodes error -match glob -result {overload: *not a number*}

cleanupTests
