# Comparator with its offset loop, drawn from the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set root [pwd]
set build $root/build/layout
file mkdir $build/cells

# Generated device cells are written under build/ so that their shapes can be read back.
cellname rename (UNNAMED) comparator
load comparator
units microns
snap internal
box 0 0 0 0

# geometry helpers

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# move the selection so that its box corner (x1, y) lands on the grid point (x, y)
proc move_corner {x1 y1 x y} {
    set dx [grid [expr {$x - $x1}]]
    set dy [grid [expr {$y - $y1}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Shapes of a generated cell in its own coordinates, by layer.
proc shapes {cell} {
    global build parsed
    if {[info exists parsed($cell)]} {
        return $parsed($cell)
    }
    load $cell
    save $build/cells/$cell
    load comparator
    set in [open $build/cells/$cell.mag]
    set layer ""
    set found [dict create]
    foreach line [split [read $in] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $in
    set parsed($cell) $found
    return $found
}

proc bounds {found} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $found {
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Places a generated cell with its left edge at x and its top at y.
# Returns the offset and the mirror flag that map the cell's own coordinates into the top cell.
proc place {inst generator params x y {mirror 0} {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select clear
    set found [shapes $cell]
    lassign [bounds $found] cx1 cy1 cx2 cy2
    select cell $inst
    if {$mirror} {
        sideways
    }
    if {$flip} {
        upsidedown
    }
    lassign [box values] bx1 by1 bx2 by2
    move_corner $bx1 $by2 $x $y
    lassign [box values] bx1 by1 bx2 by2
    select clear
    return [dict create found $found x1 $bx1 y1 $by1 x2 $bx2 y2 $by2 \
        cx1 $cx1 cx2 $cx2 cy1 $cy1 cy2 $cy2 mirror $mirror flip $flip]
}

proc tx {cell x} {
    if {[dict get $cell mirror]} {
        return [expr {[dict get $cell x1] + [dict get $cell cx2] - $x}]
    }
    return [expr {[dict get $cell x1] - [dict get $cell cx1] + $x}]
}

proc ty {cell y} {
    if {[dict get $cell flip]} {
        return [expr {[dict get $cell y1] + [dict get $cell cy2] - $y}]
    }
    return [expr {[dict get $cell y1] - [dict get $cell cy1] + $y}]
}

# Rectangles of one layer in top coordinates, sorted left to right.
proc layer_rects {cell layer} {
    set out {}
    if {![dict exists [dict get $cell found] $layer]} {
        return $out
    }
    foreach r [dict get [dict get $cell found] $layer] {
        lassign $r a b c d
        set xa [tx $cell $a]; set xb [tx $cell $c]
        set ya [ty $cell $b]; set yb [ty $cell $d]
        lappend out [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }
    return [lsort -real -index 0 $out]
}

# The side of the guard ring with vias: the right one, or the left one once mirrored.
proc ring_side {cell} {
    set sides [concat [layer_rects $cell nsubdiffcont] [layer_rects $cell psubdiffcont]]
    set sides [lsort -real -index 0 $sides]
    if {[dict get $cell mirror]} {
        return [lindex $sides 0]
    }
    return [lindex $sides end]
}

# A tap is a via1 at a terminal, later joined by a vertical met2 to its net's track.
set taps {}

proc tap {net x y} {
    global taps
    via1 $x $y
    lappend taps [list $net [grid $x] [grid $y]]
}

# row of devices
set cursor 0.0
set row_top 0.0
set last_kind ""
set last_gate_right 0

# Left edge of the next device. Separate n-wells need 1.27 um; a gate brought out into the
# gap needs 0.8 um, and two gates facing each other 1.5 um.
proc next_x {kind gate_left} {
    global cursor last_kind last_gate_right
    if {$last_kind eq ""} {
        return $cursor
    }
    if {$kind eq "p" && $last_kind eq "p"} {
        set gap 1.4
    } elseif {$kind ne $last_kind} {
        set gap 1.0
    } else {
        set gap 0.7
    }
    if {$gate_left && $last_gate_right} {
        set gap [expr {max($gap, 1.5)}]
    } elseif {$gate_left || $last_gate_right} {
        set gap [expr {max($gap, 0.8)}]
    }
    return [expr {$cursor + $gap}]
}

# Extra room between blocks, so that the gate verticals at a block's edge do not load one
# half of the next block's pair more than the other.
proc space {width} {
    global cursor
    set cursor [expr {$cursor + $width}]
}

proc advance {cell kind gate_right} {
    global cursor row_top last_kind last_gate_right
    set cursor [dict get $cell x2]
    set row_top [expr {max($row_top, [dict get $cell y2])}]
    set last_kind $kind
    set last_gate_right $gate_right
}

# MOSFET: stripes lists the nets of the diffusion stripes from left to right.
proc mos {inst generator w l nf stripes gate body {mirror 0}} {
    global cursor
    set params [list w $w l $l nf $nf guard 1 topc 0 botc 1 viagl 0 viagr 100 viagt 0 viagb 0]
    set kind [expr {[string match *pfet* $generator] ? "p" : "n"}]
    set cell [place $inst $generator $params [next_x $kind [expr {!$mirror}]] 0.0 $mirror]
    if {$mirror} {
        set stripes [lreverse $stripes]
    }

    # source and drain
    set contacts [concat [layer_rects $cell ndiffc] [layer_rects $cell pdiffc]]
    set contacts [lsort -real -index 0 $contacts]
    if {[llength $contacts] != [llength $stripes]} {
        error "$inst: [llength $contacts] stripes drawn, [llength $stripes] nets given"
    }
    foreach r $contacts net $stripes {
        lassign $r x1 y1 x2 y2
        tap $net [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.1}]
    }

    # gate, brought out beside the device
    set pads [layer_rects $cell polycont]
    set py1 [lindex $pads 0 1]
    set py2 [lindex $pads 0 3]
    set py [expr {($py1 + $py2) / 2.0}]
    if {$mirror} {
        set gx [expr {[dict get $cell x2] + 0.5}]
        set px [lindex $pads 0 0]
        rect m1 [lindex $pads 0 0] [expr {$py - 0.115}] [expr {$gx + 0.13}] [expr {$py + 0.115}]
    } else {
        set gx [expr {[dict get $cell x1] - 0.5}]
        rect m1 [expr {$gx - 0.13}] [expr {$py - 0.115}] [lindex $pads end 2] [expr {$py + 0.115}]
    }
    tap $gate $gx $py

    # body, from the guard ring side that carries metal
    lassign [ring_side $cell] x1 y1 x2 y2
    tap $body [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.4}]

    advance $cell $kind $mirror
    return $cell
}

# Poly resistor, drawn as a snake and turned upside down so that both heads face the channel.
proc res {inst generator w l nx a b {mirror 0}} {
    global cursor
    set params [list w $w l $l nx $nx snake 1 guard 1 viagl 0 viagr 100 viagt 0 viagb 0]
    set cell [place $inst $generator $params [next_x n 0] 0.0 $mirror 1]
    set heads [layer_rects $cell xpolycontact]
    foreach r [list [lindex $heads 0] [lindex $heads end]] net [list $a $b] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y2 - 0.45}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        tap $net $x $y
    }
    lassign [ring_side $cell] x1 y1 x2 y2
    tap vss [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.4}]
    advance $cell n 0
    return $cell
}

# MIM capacitor in the row. Its bottom plate goes to ground through the guard ring of the
# device on its left, its top plate on met4 straight up to its track.
set plates {}
proc mim {inst size net tie} {
    global cursor plates
    set cell [place $inst sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] [expr {$cursor + 1.2}] 0.0]
    set x1 [dict get $cell x1]
    set y1 [dict get $cell y1]
    set sx [expr {$x1 - 0.6}]
    set sy [expr {$y1 + 0.6}]
    rect m3 [expr {$sx - 0.3}] [expr {$sy - 0.3}] [expr {$x1 + 0.3}] [expr {$sy + 0.3}]
    via2 $sx $sy
    via1 $sx $sy
    lassign [ring_side $tie] rx1 ry1 rx2 ry2
    rect m1 $rx1 [expr {$sy - 0.15}] $sx [expr {$sy + 0.15}]
    lassign [lindex [layer_rects $cell mimcapcontact] 0] mx1 my1 mx2 my2
    lappend plates [list $net [expr {$mx1 + 0.2}] [expr {min($mx1 + 1.2, $mx2)}] [expr {$my2 - 0.5}]]
    advance $cell c 0
    return $cell
}

set pfet pfet_01v8
set lvt pfet_01v8_lvt
set hvt pfet_01v8_hvt
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
foreach v {pfet lvt hvt nfet nlvt} {
    set $v sky130_fd_pr__[set $v]
}

# bias and calibration levels
res Rbias sky130_fd_pr__res_high_po_0p35 0.35 13.445 8 vss pbias
res Rdiv1 sky130_fd_pr__res_high_po_0p35 0.35 12.94 4 divmid vdda
res Rdiv2 sky130_fd_pr__res_high_po_0p35 0.35 12.94 4 vcalh divmid
res Rdiv3 sky130_fd_pr__res_high_po_0p35 0.35 12.94 4 vcmt vcalh
res Rdiv4 sky130_fd_pr__res_high_po_0p35 0.35 12.94 4 vss vcmt
mos Mhead1 $hvt 5 0.15 1 {vdda vdd} pd vdd
mos Mhead2 $hvt 5 0.15 1 {vdd vdda} pd vdd 1

# tail mirror, common centroid around the diode
mos Mauxtailp $lvt 3.2 1 2 {auxsp vdda auxsp} pbias vdda
mos Mtail1 $lvt 4 1 4 {tail vdda tail vdda tail} pbias vdda
mos Mbias $lvt 4 1 2 {pbias vdda pbias} pbias vdda
mos Mtail2 $lvt 4 1 4 {tail vdda tail vdda tail} pbias vdda 1
mos Mauxtailn $lvt 3.2 1 2 {auxsn vdda auxsn} pbias vdda 1

# preamplifier: loads, auxiliary pair ABBA around the input pair ABBA
mos Mshort $nfet 4 0.15 1 {inp inn} cal vss
res Rdeg sky130_fd_pr__res_high_po_0p35 0.35 10.94 4 auxsn auxsp
res Rloadp sky130_fd_pr__res_high_po_0p69 0.69 14.505 2 vss ampn
mos Mauxp1 $lvt 1 1 1 {ampn auxsp} calp auxsp
mos Mauxn1 $lvt 1 1 1 {ampp auxsn} caln auxsn
mos Minp1 $lvt 3.5 0.5 4 {tail ampn tail ampn tail} inp tail
mos Minn1 $lvt 3.5 0.5 4 {tail ampp tail ampp tail} inn tail
mos Minn2 $lvt 3.5 0.5 4 {tail ampp tail ampp tail} inn tail 1
mos Minp2 $lvt 3.5 0.5 4 {tail ampn tail ampn tail} inp tail 1
mos Mauxn2 $lvt 1 1 1 {ampp auxsn} caln auxsn 1
mos Mauxp2 $lvt 1 1 1 {ampn auxsp} calp auxsp 1
res Rloadn sky130_fd_pr__res_high_po_0p69 0.69 14.505 2 ampp vss 1

# StrongARM input pair beside the preamplifier around the equalizer, then its tail
# The pair sits next to the preamplifier because ampp and ampn carry the preamplifier's time
# constant, which sets the fire delay.
mos Mlatp1 $lvt 2 0.35 1 {xp ltail} ampn vdd
mos Mlatn1 $lvt 2 0.35 1 {xn ltail} ampp vdd
mos Meq1 $nfet 0.42 0.15 1 {ampp ampn} latchb vss
mos Meq2 $nfet 0.42 0.15 1 {ampn ampp} latchb vss 1
mos Mlatn2 $lvt 2 0.35 1 {xn ltail} ampp vdd 1
mos Mlatp2 $lvt 2 0.35 1 {xp ltail} ampn vdd 1
mos Mltail1 $pfet 6 0.15 1 {ltail vdd} lreset vdd 1
mos Mltail2 $pfet 6 0.15 1 {ltail vdd} lreset vdd

# regeneration with its buffers, mirrored about the cross pair
# One axis for the whole StrongARM keeps every kick from lreset and latch equal on both halves;
# with the buffers in a block of their own, 0.1 fF of difference moved the trip point by 1 mV.
space 2.0
mos Mbuf2pn $nfet 1 0.15 1 {outp vss} bufferp vss
mos Mbuf2p $hvt 4 0.15 1 {outp vdd} bufferp vdd
mos Mbuf1pn $nfet 1.5 0.15 1 {bufferp vss} decidep vss
mos Mbuf1p $pfet 0.6 0.15 1 {bufferp vdd} decidep vdd
mos Mresetxp $nfet 0.84 0.15 1 {xp vss} lreset vss
mos Mresetop $nfet 0.84 0.15 1 {decidep vss} lreset vss
mos Mkeepp $nlvt 3 0.15 1 {decidep vss} deciden vss
mos Mcrossp $lvt 4 0.35 1 {decidep xp} deciden vdd
mos Mcrossn $lvt 4 0.35 1 {deciden xn} decidep vdd 1
mos Mkeepn $nlvt 3 0.15 1 {deciden vss} decidep vss 1
mos Mreseton $nfet 0.84 0.15 1 {deciden vss} lreset vss 1
mos Mresetxn $nfet 0.84 0.15 1 {xn vss} lreset vss 1
mos Mbuf1n $pfet 0.6 0.15 1 {buffern vdd} deciden vdd 1
mos Mbuf1nn $nfet 1.5 0.15 1 {buffern vss} deciden vss 1
mos Mbuf2n $hvt 4 0.15 1 {outn vdd} buffern vdd 1
mos Mbuf2nn $nfet 1 0.15 1 {outn vss} buffern vss 1

space 4.0

# latch timing: inverter, fire gate and replica delay
mos Minvp $pfet 2 0.15 1 {latchb vdd} latch vdd
mos Minvn $nfet 2 0.15 1 {latchb vss} latch vss
mos Mfirepa $pfet 2 0.15 1 {lreset vdd} latch vdd
mos Mfirepb $pfet 1 0.15 1 {lreset vdd} latchd vdd
mos Mfirena $nfet 4 0.15 1 {lreset firemid} latch vss
mos Mfirenb $nfet 4 0.15 1 {firemid vss} latchd vss
mos Mdelaypd $pfet 2 0.15 1 {delaymid vdd} pd vdd
mos Mrepp $pfet 4 0.15 1 {reptop delaymid} latchb vdd
set rrep [res Rrep sky130_fd_pr__res_high_po_0p69 0.69 14.505 2 replica reptop]
mim Crep 4.6 replica $rrep
mos Mrepn $nfet 2 0.15 1 {replica vss} latchb vss
mos Mrepnpd $nfet 0.42 0.15 1 {replica vss} pd vss
mos Mdetp $pfet 2 0.15 1 {settled_n vdd} replica vdd
mos Mdetn $nfet 2 0.15 1 {settled_n vss} replica vss
mos Msetp $hvt 3 0.15 1 {latchd vdd} settled_n vdd
mos Msetn $nfet 1 0.15 1 {latchd vss} settled_n vss

# offset loop, mirrored about the dump and lift switches
mos Mclearp $nfet 0.42 0.15 1 {calp vcmt} clr vss
mos Msharep $nfet 0.42 0.15 1 {storep calp} share vss
mos Mpdp $nfet 0.42 0.15 1 {storep vss} pd vss
mos Mupp $nlvt 0.84 0.15 1 {lift storep} outn vss
mos Mdownp $nfet 0.42 0.15 1 {storep dump} outp vss
set dump [mos Mdump $nfet 0.42 0.15 1 {dump vss} cal vss]
mos Mlift $nlvt 0.84 0.15 1 {vcalh lift} cal vss
mos Mdownn $nfet 0.42 0.15 1 {storen dump} outn vss 1
mos Mupn $nlvt 0.84 0.15 1 {lift storen} outp vss 1
mos Mpdn $nfet 0.42 0.15 1 {storen vss} pd vss 1
mos Msharen $nfet 0.42 0.15 1 {storen caln} share vss 1
mos Mclearn $nfet 0.42 0.15 1 {caln vcmt} clr vss 1

set row_right $cursor

# capacitors above the channel: C_s between the two C_cal, centred on the loop's switches,
# the levels to their left
set loop_mid [expr {([dict get $dump x1] + [dict get $dump x2]) / 2.0}]
proc cap_width {size} {
    return [expr {$size + 1.86}]
}
set cal_x [expr {$loop_mid - 3.0 - [cap_width 2] - [cap_width 26]}]
set caps [list \
    Cvcmt 20 vcmt [expr {$cal_x - 4.0 - [cap_width 10] - [cap_width 20]}] \
    Cvcalh 10 vcalh [expr {$cal_x - 2.0 - [cap_width 10]}] \
    Ccalp 26 calp $cal_x \
    Cstorep 2 storep [expr {$loop_mid - 1.0 - [cap_width 2]}] \
    Cstoren 2 storen [expr {$loop_mid + 1.0}] \
    Ccaln 26 caln [expr {$loop_mid + 3.0 + [cap_width 2]}]]

# channel: one met3 track a net, the supplies outermost
# Each pair runs between shields, so that both halves see the same neighbours (3 fF more on
# one StrongARM output moved the trip point by 30 mV). The fast pairs have a shield between
# their halves too, because they swing apart and their mutual capacitance counts twice. The preamplifier outputs lie lowest, since their load sets the fire
# delay. Nets of the regeneration, the buffers and the replica share those levels further
# right, where the preamplifier's tracks have ended.
set stack {
    shield gap {ampn ampp} gap shield gap {xp xn} gap shield
    gap {bufferp buffern} gap shield {ltail} gap {lreset} gap {latchb} gap {outp outn} gap
    {inp inn} gap shield {calp caln} shield {storep storen} shield
}
set split {ampn xp bufferp}
set pairs [lmap group $stack {expr {[llength $group] == 2 ? $group : [continue]}}]
lappend pairs {decidep deciden}
set nets {}
set shields {}
foreach group $stack {
    if {$group eq "shield"} {
        set group shield[llength $shields]
        lappend shields $group
    } elseif {$group eq "gap"} {
        set group gap[llength $nets]
    } elseif {[lindex $group 0] in $split} {
        set shield shield[llength $shields]
        lappend shields $shield
        set group [list [lindex $group 0] gap[llength $nets] $shield gap[expr {[llength $nets] + 1}] [lindex $group 1]]
    }
    lappend nets {*}$group
}
set beside {
    decidep ampn deciden ampp
    replica ampn settled_n ampp reptop xp firemid xn latchd ltail delaymid lreset
}
foreach t $taps {
    set net [lindex $t 0]
    if {$net ni $nets && $net ni {vdd vss} && ![dict exists $beside $net]} {
        lappend nets $net
    }
}
foreach {inst size net x} $caps {
    if {$net ni $nets} {
        lappend nets $net
    }
}
lappend nets vdd vss

set track_y [dict create]
set y [expr {$row_top + 1.5}]
foreach net $nets {
    set width [expr {$net in {vdd vss} ? 1.2 : 0.34}]
    if {[string match gap* $net]} {
        set y [expr {$y + 0.34}]
        continue
    }
    set y [expr {$y + $width / 2.0}]
    dict set track_y $net $y
    dict set track_w $net $width
    set y [expr {$y + $width / 2.0 + 0.46}]
}
set channel_top $y

dict for {net level} $beside {
    dict set track_y $net [dict get $track_y $level]
    dict set track_w $net 0.34
}

# capacitor row
set cap_y [expr {$channel_top + 2.0}]
set cap_taps {}
foreach {inst size net cap_x} $caps {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $size l $size
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select clear
    set found [shapes $cell]
    lassign [bounds $found] cx1 cy1 cx2 cy2
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    move_corner $bx1 $by1 $cap_x $cap_y
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set ox [expr {$bx1 - $cx1}]
    set oy [expr {$by1 - $cy1}]
    lassign [lindex [dict get $found mimcapcontact] 0] m1x m1y m2x m2y

    # bottom plate down to the ground track
    rect m3 $bx1 [dict get $track_y vss] $bx2 [expr {$by1 + 0.5}]

    # top plate down to its own track
    set x1 [expr {$ox + $m1x}]
    set x2 [expr {$x1 + min(1.0, $m2x - $m1x)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set ty [dict get $track_y $net]
    rect m4 $x1 [expr {$ty - 0.17}] $x2 [expr {$oy + $m1y + 0.5}]
    via3 $xc $ty
    lappend cap_taps [list $net $xc]
}

# verticals and vias onto the tracks
# The lower net of a pair runs its verticals on up to its partner's track, so that both halves
# carry the same length of met2; 0.8 um on each of seven verticals was 0.5 fF on a StrongARM node.
set reach [dict create]
foreach pair $pairs {
    set top [tcl::mathfunc::max [dict get $track_y [lindex $pair 0]] [dict get $track_y [lindex $pair 1]]]
    foreach net $pair {
        dict set reach $net [expr {$top + 0.2}]
    }
}
set span [dict create]
foreach t $taps {
    lassign $t net x y
    set ty [dict get $track_y $net]
    set end [expr {[dict exists $reach $net] ? [dict get $reach $net] : $ty}]
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {max($ty, $end)}]
    via2 $x $ty
    dict lappend span $net $x
}
foreach t $cap_taps {
    lassign $t net x
    dict lappend span $net $x
}
foreach p $plates {
    lassign $p net x1 x2 y
    set ty [dict get $track_y $net]
    rect m4 $x1 $y $x2 [expr {$ty + 0.17}]
    via3 [expr {($x1 + $x2) / 2.0}] $ty
    dict lappend span $net [expr {($x1 + $x2) / 2.0}]
}

# Both halves of a pair span the same length.
foreach pair $pairs {
    lassign $pair a b
    if {[dict exists $span $a] && [dict exists $span $b]} {
        set both [concat [dict get $span $a] [dict get $span $b]]
        set ends [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
        dict lappend span $a {*}$ends
        dict lappend span $b {*}$ends
    }
}

# Shields reach the ground track on met2 left of the devices.
set drawn {}
set shield_x [expr {-1.0 - 0.6 * [llength $shields]}]
set x [expr {-1.0}]
foreach shield $shields {
    set y [dict get $track_y $shield]
    set x2 -1e9
    foreach net [dict keys $track_y] {
        if {abs([dict get $track_y $net] - $y) < 1.5 && [dict exists $span $net]} {
            set x2 [expr {max($x2, [tcl::mathfunc::max {*}[dict get $span $net]])}]
        }
    }
    rect m3 [expr {$shield_x - 0.4}] [expr {$y - 0.17}] [expr {$x2 + 0.4}] [expr {$y + 0.17}]
    lappend drawn [list $shield [expr {$shield_x - 0.4}] [expr {$x2 + 0.4}] $y]
    via2 $x $y
    via2 $x [dict get $track_y vss]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [dict get $track_y vss]
    set x [expr {$x - 0.6}]
}
dict lappend span vss [expr {$shield_x - 0.4}]

# tracks, with the ports labelled on them
set ports {vdd vss inp inn vcmt latch cal share clr pd outp outn}
set left 1e9
set right -1e9
dict for {net xs} $span {
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0) - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    set y [dict get $track_y $net]
    foreach other $drawn {
        lassign $other name ox1 ox2 oy
        if {abs($oy - $y) < 0.01 && $x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} {
            error "tracks of $net ($x1 $x2) and $name ($ox1 $ox2) overlap"
        }
    }
    lappend drawn [list $net $x1 $x2 $y]
    set w [dict get $track_w $net]
    rect m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    box values [grid $x1]um [grid [expr {$y - 0.15}]]um [grid [expr {$x1 + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    set left [expr {min($left, $x1)}]
    set right [expr {max($right, $x2)}]
}
set index 1
foreach net $ports {
    set y [dict get $track_y $net]
    set x1 [expr {min([tcl::mathfunc::min {*}[dict get $span $net]], [tcl::mathfunc::max {*}[dict get $span $net]] - 1.0) - 0.4}]
    box values [grid $x1]um [grid [expr {$y - 0.15}]]um [grid [expr {$x1 + 0.3}]]um [grid [expr {$y + 0.15}]]um
    port make $index
    incr index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "comparator: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"

gds write $build/comparator.gds
quit -noprompt
