package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts netlist_spice.tcl]
set cases [file join [file dirname [info script]] cases]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test netlist-1 {pins follow the kit order, supplies on vdd and vss} -body {
    set kit [netlist_spice::kit_ports $cases/netlist_kit.spice]
    lrange [split [netlist_spice::convert [slurp $cases/netlist_two_cells.v] $kit] \n] 1 4
} -result {{.subckt pair vdd vss a b y} {X_1_ a b vss vss vdd vdd n sky130_fd_sc_hd__nand2_1} {X_2_ n vss vss vdd vdd y sky130_fd_sc_hd__inv_1} {.ends pair}}

test netlist-2 {a cell the kit lacks fails} -body {
    set kit [netlist_spice::kit_ports $cases/netlist_kit.spice]
    netlist_spice::convert [string map {inv_1 inv_9} [slurp $cases/netlist_two_cells.v]] $kit
} -returnCodes error -match glob -result {*is not a kit cell}

test netlist-3 {an unconnected pin fails} -body {
    set kit [netlist_spice::kit_ports $cases/netlist_kit.spice]
    netlist_spice::convert [string map {".B(b)," ""} [slurp $cases/netlist_two_cells.v]] $kit
} -returnCodes error -match glob -result {*leaves pin B open}

test netlist-4 {a constant on a pin fails} -body {
    set kit [netlist_spice::kit_ports $cases/netlist_kit.spice]
    netlist_spice::convert [string map {".B(b)" ".B(1'h1)"} [slurp $cases/netlist_two_cells.v]] $kit
} -returnCodes error -match glob -result {constant*}

test netlist-5 {bus bits become plain node names} -body {
    netlist_spice::node {owed[7]}
} -result owed_7

cleanupTests
