# Residual offset after overload and the residue split, from benches/overload.sp

source [file join [file dirname [file normalize [info script]]] trip.tcl]

namespace eval overload {}

# trip points in volts of the three ramps (after overload, before and after
# the walk) and the C_cal imbalance during each
proc overload::ramps {path} {
    set table [waves::read $path]
    foreach column {ramp vd outp outn imbalance} { waves::column $table $column }
    foreach index [waves::column $table ramp] {
        if {round($index) < 1 || round($index) > 3} { error "unknown ramp $index" }
    }
    set result {}
    foreach ramp {1 2 3} {
        set values {}
        foreach index [waves::column $table ramp] value [waves::column $table imbalance] {
            if {round($index) == $ramp} { lappend values $value }
        }
        set imbalance [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        lappend result [trip::point [trip::decisions $table $ramp]] $imbalance
    }
    return $result
}

# C_cal imbalance in volts at which the shorted decisions of the walk turn
# over, after +1 LSB residues and after -1 LSB residues
proc overload::turnovers {path} {
    set table [waves::read $path]
    foreach column {walk decision imbalance} { waves::column $table $column }

    # the last row of each recorded cycle holds its decision
    set cycles {}
    set previous 0
    set last {}
    foreach walk [waves::column $table walk] decision [waves::column $table decision] \
            imbalance [waves::column $table imbalance] {
        set sign [expr {$walk > 0.5 ? 1 : $walk < -0.5 ? -1 : 0}]
        if {$sign != $previous && $last ne ""} {
            lappend cycles $last
            set last {}
        }
        if {$sign != 0} { set last [list $sign $decision $imbalance] }
        set previous $sign
    }
    if {$last ne ""} { lappend cycles $last }

    set result {}
    foreach sign {1 -1} {
        set pairs {}
        foreach cycle $cycles {
            lassign $cycle residue decision imbalance
            if {$residue == $sign} { lappend pairs [list $imbalance $decision] }
        }
        lassign [trip::classify $pairs] found unresolved
        set total [expr {[llength $found] + $unresolved}]
        if {$total < 16} { error "the walk has $total cycles of residue $sign" }
        if {$unresolved > 0.1 * $total} { error "the walk left $unresolved of $total decisions of residue $sign unresolved" }
        lappend result [trip::point $found]
    }
    return $result
}

# overload_mv unsigned, and the split of the turnovers referred to the ADC
# input by the trip-point shift per volt of imbalance between the two ramps
proc overload::figures {trip_path walk_path} {
    lassign [ramps $trip_path] over - before imbalance_before after imbalance_after
    if {abs($imbalance_after - $imbalance_before) < 1e-3} {
        error "the imbalance moved by less than 1 mV between the ramps"
    }
    set slope [expr {($after - $before) / ($imbalance_after - $imbalance_before)}]
    lassign [turnovers $walk_path] plus minus
    set split [expr {abs($slope * ($plus - $minus))}]
    return [list overload [expr {abs($over) * 1e3}] residue_split [expr {$split * 1e3}]]
}

proc overload::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set folder $::env(SIGNOFF_DIR)
    foreach {name value} [figures [file join $folder overload_trip.txt] [file join $folder overload_walk.txt]] {
        puts [format "%s_mv = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch overload::main message]} {
        puts stderr "overload: $message"
        exit 1
    }
}
