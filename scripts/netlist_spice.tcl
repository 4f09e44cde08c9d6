#!/usr/bin/env tclsh
# Gate netlist from Yosys to a SPICE subcircuit of kit cells.
# Usage: tclsh scripts/netlist_spice.tcl NETLIST.v KIT.spice OUT.spice

namespace eval netlist_spice {
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

# port order of every .subckt in the kit's SPICE
proc netlist_spice::kit_ports {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports [dict create]
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set names {}
            foreach word $rest {
                if {[string first = $word] < 0} { lappend names $word }
            }
            dict set ports [string tolower $name] $names
        }
    }
    if {[dict size $ports] == 0} { error "no .subckt in $path" }
    return $ports
}

proc netlist_spice::node {name} {
    set name [string trim $name]
    if {[regexp {^\\(\S+)$} $name -> plain]} { set name $plain }
    if {[regexp {^[01]?'[bh]} $name] || [regexp {^\d+'} $name]} {
        error "constant $name on a cell pin: map it to a tie cell"
    }
    if {![regexp {^[A-Za-z_][\w$]*(\[\d+\])?$} $name]} { error "can't read net '$name'" }
    return [string map {[ _ ] {}} $name]
}

# module text to {name ports instances}; an instance is {cell name {pin net ...}}
proc netlist_spice::parse {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\mendmodule} $text -> module portlist body]} {
        error "no module in the netlist"
    }
    set ports {}
    foreach port [split $portlist ,] { lappend ports [node $port] }
    set instances {}
    set aliases {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout|wire)\M} $statement]} continue
        if {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
            lappend aliases [node $left] [node $right]
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name pins]} {
            error "can't read statement '$statement'"
        }
        set connections {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
            lappend connections $pin [node $net]
        }
        lappend instances [list $cell [node $name] $connections]
    }
    return [list $module $ports $instances $aliases]
}

proc netlist_spice::convert {verilog kit} {
    variable supplies
    lassign [parse $verilog] module ports instances aliases
    if {[llength $aliases]} { error "assign statements are not supported: [lrange $aliases 0 1]" }
    set lines [list "* $module, written by scripts/netlist_spice.tcl from the Yosys netlist" \
        ".subckt $module vdd vss [join $ports]"]
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $kit [string tolower $cell]]} { error "$cell is not a kit cell" }
        set nodes {}
        foreach pin [dict get $kit [string tolower $cell]] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nodes [dict get $connections $pin]
            } else {
                error "$name ($cell) leaves pin $pin open"
            }
        }
        lappend lines "X$name [join $nodes] $cell"
    }
    lappend lines ".ends $module"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/netlist_spice.tcl NETLIST.v KIT.spice OUT.spice"
        exit 2
    }
    lassign $argv verilog_path kit_path out_path
    set handle [open $verilog_path]
    set verilog [read $handle]
    close $handle
    set text [netlist_spice::convert $verilog [netlist_spice::kit_ports $kit_path]]
    set handle [open $out_path w]
    puts -nonewline $handle $text
    close $handle
}
