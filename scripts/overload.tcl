# Residual offset after overload and the residue split, from benches/overload.sp

source [file join [file dirname [file normalize [info script]]] trip.tcl]

namespace eval overload {}

# trip points of the five ramps in volts: after overload, after +1 LSB
# residues (two phases of the dither), after -1 LSB residues (two phases)
proc overload::points {path} {
    set table [waves::read $path]
    foreach column {ramp vd outp outn} { waves::column $table $column }
    foreach index [waves::column $table ramp] {
        if {round($index) < 1 || round($index) > 5} { error "unknown ramp $index" }
    }
    set points {}
    foreach ramp {1 2 3 4 5} {
        lappend points [trip::point [trip::decisions $table $ramp]]
    }
    return $points
}

# overload_mv unsigned, and the split between the mean trip points of each sign
proc overload::figures {path} {
    lassign [points $path] over plus plus1 minus minus1
    set split [expr {abs(($plus + $plus1) / 2.0 - ($minus + $minus1) / 2.0)}]
    return [list overload [expr {abs($over) * 1e3}] residue_split [expr {$split * 1e3}]]
}

proc overload::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    foreach {name value} [figures [file join $::env(SIGNOFF_DIR) overload_trip.txt]] {
        puts [format "%s_mv = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch overload::main message]} {
        puts stderr "overload: $message"
        exit 1
    }
}
