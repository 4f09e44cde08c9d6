package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts cpu_report.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test cpu-1 {one run's analysis seconds} -body {
    cpu::seconds [file join $cases cpu_tree spec offset tt_sample_1 run.log]
} -result 90

test cpu-2 {the last of several lines stands, since ngspice sums them} -body {
    cpu::seconds [file join $cases cpu_two_lines.log]
} -result 40.25

test cpu-3 {a log without the line fails} -body {
    cpu::seconds [file join $cases cpu_no_line.log]
} -returnCodes error -match glob -result {*no CPU line}

test cpu-4 {a garbled value fails} -body {
    cpu::seconds [file join $cases cpu_garbled.log]
} -returnCodes error -match glob -result {*unreadable CPU line*}

test cpu-5 {runs are grouped by bench} -body {
    set runs [cpu::collect [file join $cases cpu_tree]]
    list [lsort [dict keys $runs]] [lsort -real [dict get $runs spec/offset]]
} -result {{faults/spec/convert spec/convert spec/offset} {30 90}}

test cpu-6 {minutes, with the cheaper run first and last in the range} -body {
    set forward [cpu::report [dict create offset {30 90}]]
    set backward [cpu::report [dict create offset {90 30}]]
    list [regexp {offset\s+2 runs\s+2.0 min\s+0.5 to\s+1.5 min a run} $forward] [string equal $forward $backward]
} -result {1 1}

test cpu-7 {the total sums every bench} -body {
    set text [cpu::report [cpu::collect [file join $cases cpu_tree]]]
    regexp {total\s+14.0 min} $text
} -result 1

test cpu-8 {a folder without runs fails} -body {
    cpu::collect [makeDirectory empty_signoff]
} -returnCodes error -match glob -result {no run.log below*}

test cpu-9 {a missing folder fails} -body {
    cpu::collect [file join $cases no_such_folder]
} -returnCodes error -match glob -result {no folder*}

test cpu-10 {a log beside no deck is no simulation and is left out} -body {
    dict keys [cpu::collect [file join $cases cpu_tree faults]]
} -result spec/convert

cleanupTests
