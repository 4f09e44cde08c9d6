# Trip points of the ramps written by benches/offset.sp and the review decks

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval trip {
    variable names {uncal cold wake16 wake}
}

# {x sign} for each {x value} whose value is beyond +-0.5, sign 1 for outp and
# -1 for outn, and the count of those left between, as {found unresolved}
proc trip::classify {pairs} {
    set found {}
    set unresolved 0
    foreach pair $pairs {
        lassign $pair x value
        if {$value > 0.5} {
            lappend found [list $x 1]
        } elseif {$value < -0.5} {
            lappend found [list $x -1]
        } else {
            incr unresolved
        }
    }
    return [list $found $unresolved]
}

# decisions of one ramp as a list of {vd sign}, sign 1 for outp and -1 for outn
proc trip::decisions {table ramp} {
    set pairs {}
    foreach index [waves::column $table ramp] vd [waves::column $table vd] \
            outp [waves::column $table outp] outn [waves::column $table outn] {
        # linearize can land a sample a femtosecond into the edge of the mark
        if {abs($index - round($index)) > 1e-3} { error "ramp index $index is not a whole number" }
        if {round($index) != $ramp} continue
        lappend pairs [list $vd [expr {$outp - $outn}]]
    }
    lassign [classify $pairs] found unresolved
    set total [expr {[llength $found] + $unresolved}]
    if {$total < 8} { error "ramp $ramp has $total decisions" }
    if {$unresolved > 0.1 * $total} { error "ramp $ramp left $unresolved of $total decisions unresolved" }
    return $found
}

# trip point of one ramp in volts, at the ADC input
#
# The count of outn decisions places it: the crossing of a clean ramp, or the
# median crossing where a few decisions near it disagree.
proc trip::point {decisions} {
    set sorted [lsort -real -index 0 $decisions]
    set below 0
    set sum_n 0.0
    set sum_p 0.0
    foreach decision $sorted {
        lassign $decision vd sign
        if {$sign < 0} {
            incr below
            set sum_n [expr {$sum_n + $vd}]
        } else {
            set sum_p [expr {$sum_p + $vd}]
        }
    }
    set above [expr {[llength $sorted] - $below}]
    if {$below == 0 || $above == 0} { error "the trip point lies outside the ramp" }

    # outn must win at the low end; the other way round means swapped outputs
    if {$sum_n / $below >= $sum_p / $above} { error "outn decisions do not lie below outp decisions" }

    set low [lindex $sorted [expr {$below - 1}] 0]
    set high [lindex $sorted $below 0]
    return [expr {($low + $high) / 2.0}]
}

# the four figures, in mV and unsigned
proc trip::figures {path} {
    variable names
    set table [waves::read $path]
    foreach column {ramp vd outp outn} { waves::column $table $column }
    foreach index [waves::column $table ramp] {
        if {round($index) < 1 || round($index) > [llength $names]} { error "unknown ramp $index" }
    }
    set result {}
    foreach name $names ramp {1 2 3 4} {
        set volts [point [decisions $table $ramp]]
        lappend result $name [expr {abs($volts) * 1e3}]
    }
    return $result
}

# signed trip point of every ramp of a record, in mV, for the review decks
proc trip::every {path} {
    set table [waves::read $path]
    foreach column {ramp vd outp outn} { waves::column $table $column }
    set ramps [lsort -integer -unique [lmap index [waves::column $table ramp] {expr {round($index)}}]]
    if {[lindex $ramps 0] != 1 || [lindex $ramps end] != [llength $ramps]} {
        error "ramps are not numbered 1 to [llength $ramps]: $ramps"
    }
    return [lmap ramp $ramps {expr {[point [decisions $table $ramp]] * 1e3}}]
}

# with a record named on the command line, every ramp of it; without one,
# the four figures of the offset bench
proc trip::main {args} {
    if {[llength $args] == 1} {
        set ramp 0
        foreach value [every [lindex $args 0]] {
            puts [format "ramp %d: %.2f mV" [incr ramp] $value]
        }
        return
    }
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    foreach {name value} [figures [file join $::env(SIGNOFF_DIR) offset_trip.txt]] {
        puts [format "%s_mv = %.2f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trip::main {*}$argv} message]} {
        puts stderr "trip: $message"
        exit 1
    }
}
