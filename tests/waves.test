package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts waves.tcl]
set cases [file join [file dirname [info script]] cases]

test waves-read-1 {columns by name} -body {
    set table [waves::read $cases/waves_square.txt]
    list [dict get $table names] [lindex [waves::column $table v(load)] 2]
} -result {{time v(clk) v(load)} 3}

test waves-read-2 {a missing file fails} -body {
    waves::read $cases/no_such_file.txt
} -returnCodes error -match glob -result {no waveform file*}

test waves-read-3 {a garbled value fails} -body {
    waves::read $cases/waves_garbled.txt
} -returnCodes error -match glob -result {*'abc' is not a number}

test waves-read-4 {a short row fails} -body {
    waves::read $cases/waves_short_row.txt
} -returnCodes error -match glob -result {*has 2 values, not 3}

test waves-cross-1 {rising and falling edges are told apart} -body {
    set table [waves::read $cases/waves_square.txt]
    set t [waves::column $table time]
    set v [waves::column $table v(clk)]
    lmap x [concat [waves::crossings $t $v 0.9 rise] [waves::crossings $t $v 0.9 fall]] {format %.3g $x}
} -result {1.5e-09 3.5e-09}

test waves-at-1 {linear between samples} -body {
    format %.3f [waves::at {0 1 2} {0 10 30} 1.5]
} -result 20.000

test waves-at-2 {outside the record fails} -body {
    waves::at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside*}

test waves-mean-1 {mean of a pulse over a window} -body {
    set table [waves::read $cases/waves_square.txt]
    format %.4f [waves::mean [waves::column $table time] [waves::column $table v(load)] 0 4e-9]
} -result 2.0000

test waves-mean-2 {mean of a ramp over part of it} -body {
    format %.4f [waves::mean {0 1 2 3} {0 1 2 3} 0.5 2.5]
} -result 1.5000

test waves-next-1 {first crossing after a time} -body {
    list [waves::next_after {1 2 3} 1.5] [waves::next_after {1 2 3} 3]
} -result {2 {}}

test waves-largest-1 {a 1 us burst in a 10 us record is found} -body {
    set times {0 4e-6 4.000001e-6 5e-6 5.000001e-6 10e-6}
    set values {1e-9 1e-9 3e-6 3e-6 1e-9 1e-9}
    format %.3g [waves::largest_mean $times $values 0 10e-6 1e-6 0.1e-6]
} -result 3e-06

test waves-largest-2 {the burst counts wherever it lies, early or late} -body {
    set early [waves::largest_mean {0 1e-6 1.000001e-6 10e-6} {2e-6 2e-6 1e-9 1e-9} 0 10e-6 1e-6 0.25e-6]
    set late [waves::largest_mean {0 9e-6 9.000001e-6 10e-6} {1e-9 1e-9 2e-6 2e-6} 0 10e-6 1e-6 0.25e-6]
    list [format %.3g $early] [format %.3g $late]
} -result {2e-06 2e-06}

test waves-largest-3 {a record shorter than one window fails} -body {
    waves::largest_mean {0 1e-7} {1 1} 0 1e-7 1e-6 1e-7
} -returnCodes error -match glob -result {*shorter than one window*}

cleanupTests
