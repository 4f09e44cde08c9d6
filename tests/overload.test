package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts overload.tcl]
set script [file join $here .. scripts overload.tcl]

# Records are built here rather than kept as files. Ramp decisions sit on odd
# tenths of a mV, so a threshold on an even tenth is the exact trip point.
proc ramp_rows {ramp threshold imbalance time} {
    set rows {}
    for {set step -39} {$step <= 39} {incr step 2} {
        set vd [expr {$step * 1e-4}]
        set high [expr {$vd > $threshold}]
        lappend rows [format "%.6e %d %.6e %s %s %.6e" $time $ramp $vd \
            [expr {$high ? 1.8 : 0.0}] [expr {$high ? 0.0 : 1.8}] $imbalance]
        set time [expr {$time + 5e-9}]
    }
    return $rows
}

proc trip_record {path over before after imbalance_after} {
    set rows [list "time ramp vd outp outn imbalance"]
    lappend rows {*}[ramp_rows 1 $over 0.0 1e-6]
    lappend rows {*}[ramp_rows 2 $before 0.0 2e-6]
    lappend rows {*}[ramp_rows 3 $after $imbalance_after 3e-6]
    write $path $rows
}

# one walk cycle is two recorded rows and a gap; residues alternate from first
proc walk_record {path first plus minus {cycles 64} {garble 0}} {
    set rows [list "time walk decision imbalance"]
    set time 4e-6
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set sign [expr {$cycle % 2 == 0 ? $first : -$first}]
        set imbalance [expr {-8e-3 + 0.5e-3 * ($cycle / 2)}]
        set threshold [expr {$sign > 0 ? $plus : $minus}]
        set decision [expr {$imbalance > $threshold ? 0.99 : -0.99}]
        foreach walk [list $sign $sign 0] {
            lappend rows [format "%.6e %d %s %.6e" $time $walk $decision $imbalance]
            set time [expr {$time + 5e-9}]
        }
    }
    if {$garble} { lset rows 20 [string map {e- x-} [lindex $rows 20]] }
    write $path $rows
}

proc write {path rows} {
    set handle [open $path w]
    puts $handle [join $rows "\n"]
    close $handle
}

proc figures_of {trip walk} {
    set result {}
    foreach {figure value} [overload::figures $trip $walk] {
        lappend result $figure [format %.3f $value]
    }
    return $result
}

set folder [makeDirectory overload_cases]
set trip [file join $folder overload_trip.txt]
set walk [file join $folder overload_walk.txt]

test overload-known-1 {overload is unsigned and the split is referred by the ramps' slope} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk 1 4.1e-3 -1.1e-3
} -body {
    figures_of $trip $walk
} -result {overload 2.000 residue_split 0.660}

test overload-known-2 {twice the imbalance between the ramps halves the split} -setup {
    trip_record $trip -2.4e-3 0.0 -1.2e-3 20e-3
    walk_record $walk 1 4.1e-3 -1.1e-3
} -body {
    figures_of $trip $walk
} -result {overload 2.400 residue_split 0.330}

test overload-order-1 {the walk may start with a -1 LSB residue} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk -1 4.1e-3 -1.1e-3
} -body {
    figures_of $trip $walk
} -result {overload 2.000 residue_split 0.660}

test overload-order-2 {the split does not depend on which residue turns over first} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk 1 -1.1e-3 4.1e-3
} -body {
    figures_of $trip $walk
} -result {overload 2.000 residue_split 0.660}

test overload-missing-1 {a missing walk record fails} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    file delete $walk
} -body {
    overload::figures $trip $walk
} -returnCodes error -match glob -result {no waveform file*}

test overload-missing-2 {a short walk fails} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk 1 4.1e-3 -1.1e-3 20
} -body {
    overload::figures $trip $walk
} -returnCodes error -match glob -result {the walk has 10 cycles*}

test overload-flat-1 {ramps at the same imbalance give no slope and fail} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 0.0
    walk_record $walk 1 4.1e-3 -1.1e-3
} -body {
    overload::figures $trip $walk
} -returnCodes error -match glob -result {the imbalance moved by less than 1 mV*}

test overload-garbled-1 {a value that is not a number fails} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk 1 4.1e-3 -1.1e-3 64 1
} -body {
    overload::figures $trip $walk
} -returnCodes error -match glob -result {*is not a number}

test overload-script-1 {the script prints both figures} -setup {
    trip_record $trip 2.0e-3 0.0 -1.2e-3 10e-3
    walk_record $walk 1 4.1e-3 -1.1e-3
    set ::env(SIGNOFF_DIR) $folder
} -body {
    exec [info nameofexecutable] $script 2>@1
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result "overload_mv = 2.000\nresidue_split_mv = 0.660"

test overload-script-2 {the script exits non-zero on a garbled record} -setup {
    walk_record $walk 1 4.1e-3 -1.1e-3 64 1
    set ::env(SIGNOFF_DIR) $folder
} -body {
    exec [info nameofexecutable] $script 2>@1
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {overload: *not a number*}

removeDirectory overload_cases
cleanupTests
