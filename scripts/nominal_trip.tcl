# Nominal trip point from the MSB decisions written by benches/trip.sp

source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] trip.tcl]

namespace eval nominal_trip {}

# Each row holds the ADC input at sampling and both outputs at the end of
# latch. The DAC inverts the input on its way to the top plates, so the
# comparator sees -vin and outn must win below its trip point.
proc nominal_trip::decisions {table} {
    set found {}
    foreach vin [waves::column $table vin] outp [waves::column $table outp] outn [waves::column $table outn] {
        set difference [expr {$outp - $outn}]
        if {abs($difference) < 0.5} { error "a decision at vin = $vin is unresolved" }
        lappend found [list [expr {-$vin}] [expr {$difference > 0 ? 1 : -1}]]
    }
    if {[llength $found] < 8} { error "only [llength $found] decisions" }
    return $found
}

# trip point in mV at the ADC input, unsigned
proc nominal_trip::figure {path} {
    set volts [trip::point [decisions [waves::read $path]]]
    return [expr {abs($volts) * 1e3}]
}

proc nominal_trip::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    puts [format "trip_mv = %.3f" [figure [file join $::env(SIGNOFF_DIR) nominal_trip.txt]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch nominal_trip::main message]} {
        puts stderr "nominal_trip: $message"
        exit 1
    }
}
