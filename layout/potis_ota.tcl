# DEVICES
# MOS nets are drain gate source body. A resistor lists its two ends and its body and is
# drawn as nf legs in series, a MIM capacitor lists its top plate and then its bottom plate.
# Halves of a split device keep the schematic name with a letter, so LVS merges them.
set devices {
    {MB1   pfet_01v8_lvt 16    1    1  {pb pb vdd vdd}}
    {MB2   pfet_01v8     4     0.15 1  {ibp pd pb vdd}}
    {MB18  nfet_01v8     4     0.15 1  {pb pdb ibp vss}}
    {MB3   pfet_01v8     1     0.15 1  {pb pdb vdd vdd}}
    {MB4   pfet_01v8_lvt 16    1    1  {nb pb vdd vdd}}
    {MB5   nfet_01v8     8     1    1  {nb nb vss vss}}
    {MB9   nfet_01v8     12.6  1    2  {vbd nb vss vss}}
    {MB10  pfet_01v8     4.5   0.15 1  {vbr vbo vdd vdd}}
    {MB17  pfet_01v8_lvt 40    0.5  4  {vbd vss vbr vbr}}
    {R8    res_high_po   0.35  38   1  {vbo vbd vss}}
    {MB16  pfet_01v8_lvt 8     1    1  {vbo pb vdd vdd}}
    {C7    cap_mim_m3_1  10    10   1  {vbd vdd}}
    {MB11  pfet_01v8     1     0.15 1  {vbo pdb vdd vdd}}
    {MB12  pfet_01v8     1     0.15 1  {pdb pd vdd vdd}}
    {MB13  nfet_01v8     0.42  0.15 1  {pdb pd vss vss}}
    {MB14  nfet_01v8     0.42  0.15 1  {nb pd vss vss}}

    {M1a   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {M1b   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {M1c   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {M1d   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {M1e   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {M1f   pfet_01v8_lvt 80    1    5  {tail pb vdd vdd}}
    {DP1   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd}}
    {M2a   pfet_01v8_lvt 120   0.35 12 {ap inp tail vdd}}
    {M3a   pfet_01v8_lvt 120   0.35 12 {an inn tail vdd}}
    {M3b   pfet_01v8_lvt 120   0.35 12 {an inn tail vdd}}
    {M2b   pfet_01v8_lvt 120   0.35 12 {ap inp tail vdd}}
    {DP2   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd}}
    {M8a   nfet_01v8     40    1    10 {an nl sn vss}}
    {M9a   nfet_01v8     40    1    10 {ap nl sp vss}}
    {M8b   nfet_01v8     40    1    10 {an nl sn vss}}
    {M9b   nfet_01v8     40    1    10 {ap nl sp vss}}
    {M8c   nfet_01v8     40    1    10 {an nl sn vss}}
    {M9c   nfet_01v8     40    1    10 {ap nl sp vss}}
    {R9    res_high_po   1.41  1.7  1  {sn vss vss}}
    {R10   res_high_po   1.41  1.7  1  {sp vss vss}}

    {MB21  nfet_01v8     4     1    1  {nl nl sr1 vss}}
    {RD    res_high_po   1.41  51   30 {sr1 vss vss}}
    {R11   res_high_po   0.35  400  25 {ncm ncs vss}}
    {C8    cap_mim_m3_1  31    31   1  {ncs vss}}
    {M6    nfet_01v8_lvt 4     0.5  1  {cs ncs vss vss}}
    {M7    nfet_01v8_lvt 4     0.5  1  {pm ct cs vss}}
    {MB23  pfet_01v8_lvt 8     1    1  {pm pm vdd vdd}}
    {MB24  pfet_01v8_lvt 8     1    1  {nl pm vdd vdd}}
    {MB22  nfet_01v8     0.42  0.15 1  {nl pd vss vss}}

    {M12a  nfet_01v8_lvt 80    0.15 8  {outp ap vss vss} wide}
    {M13a  nfet_01v8_lvt 80    0.15 8  {outn an vss vss} wide}
    {M13b  nfet_01v8_lvt 80    0.15 8  {outn an vss vss} wide}
    {M12b  nfet_01v8_lvt 80    0.15 8  {outp ap vss vss} wide}
    {M14a  pfet_01v8     72    0.15 16 {outp hp vdd vdd} wide}
    {M15a  pfet_01v8     72    0.15 16 {outn hn vdd vdd} wide}
    {M15b  pfet_01v8     72    0.15 16 {outn hn vdd vdd} wide}
    {M14b  pfet_01v8     72    0.15 16 {outp hp vdd vdd} wide}
    {C1    cap_mim_m3_1  31    31   1  {hp ap}}
    {C2    cap_mim_m3_1  31    31   1  {hn an}}
    {R1    res_high_po   0.35  200  5  {vbo hp vss}}
    {R2    res_high_po   0.35  200  5  {vbo hn vss}}

    {R3    res_high_po   1.41  1.5  1  {ap zp vss}}
    {R4    res_high_po   1.41  1.5  1  {an zn vss}}
    {C3    cap_mim_m3_1  9     9    1  {zp outp}}
    {C4    cap_mim_m3_1  9     9    1  {zn outn}}

    {R5    res_high_po   0.35  20   1  {outp cms vss}}
    {R6    res_high_po   0.35  20   1  {outn cms vss}}
    {C5    cap_mim_m3_1  8.7   8.7  1  {outp cms}}
    {C6    cap_mim_m3_1  8.7   8.7  1  {outn cms}}
    {M16a  pfet_01v8_lvt 32    1    2  {ct pb vdd vdd}}
    {M16b  pfet_01v8_lvt 32    1    2  {ct pb vdd vdd}}
    {R7    res_high_po   1.41  0.55 1  {cms cmg vss}}
    {M17   pfet_01v8_lvt 40    0.5  4  {ncm cmg ct ct}}
    {M20   nfet_01v8_lvt 16    0.5  4  {cd ncm vss vss}}
    {M5    nfet_01v8_lvt 16    0.5  4  {ncm ct cd vss}}
    {M10   nfet_01v8_lvt 8     0.5  2  {an ncm vss vss}}
    {M11   nfet_01v8_lvt 8     0.5  2  {ap ncm vss vss}}
    {M21   nfet_01v8     0.42  0.15 1  {ncm pd vss vss}}
    {M18   pfet_01v8_lvt 20    0.5  2  {ap vcm ct ct}}
    {M19   pfet_01v8_lvt 20    0.5  2  {an vcm ct ct}}

    {M22   nfet_01v8     1     0.15 1  {outp pd vss vss}}
    {M23   nfet_01v8     1     0.15 1  {outn pd vss vss}}
    {M24   nfet_01v8     0.42  0.15 1  {ap pd vss vss}}
    {M25   nfet_01v8     0.42  0.15 1  {an pd vss vss}}
}

# FLOORPLAN
# Rows from the bottom up, mirrored about the corridor (|) that holds the signal spines.
# Every pin rises on metal3 into the channel above its row, where each net has one metal4
# track. Other nets in more than one channel are joined by a metal3 spine on the left.
set rows {
    {MB13 MB14 MB18 MB5 MB9 MB21 MB22 M21 | M6 M7 M20 M5 RD R11 C8}
    {M24 M10 R9 M8a M9a M8b M9b M8c M9c R10 M11 M25 | M22 R3 C3 M12a M13a M13b M12b C4 R4 M23}
    {R8 R1 R5 C5 C1 | M14a M15a M15b M14b C2 C6 R6 R2}
    {R7 M17 M19 | DP1 M2a M3a M3b M2b DP2 M18 MB12}
    {MB17 MB10 MB2 MB3 MB11 MB23 MB24 C7 | M1a MB1 M1b MB4 M1c M16a M1d M16b M1e MB16 M1f}
}

set trunk_width {vdd 2.0 vss 2.0 outp 1.5 outn 1.5}
set spine_width {vdd 3.0 vss 3.0 outp 1.5 outn 1.5}
set ports {vdd vss inp inn outp outn vcm ibp pd}

# HELPERS
proc ongrid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack from metal1 or metal2 up to a metal3 pad. Metals first, then the cuts over them.
proc stack {x y from cut} {
    set pad [expr {$cut + 0.2}]
    if {$from eq "m1"} {
        square metal1 $x $y $pad
    }
    square metal2 $x $y $pad
    square metal3 $x $y $pad
    if {$from eq "m1"} {
        square via1 $x $y $cut
    }
    square via2 $x $y $cut
}

proc width_of {table net default} {
    if {[dict exists $table $net]} {
        return [dict get $table $net]
    }
    return $default
}

# GEOMETRY
# Offsets of the kit's generators, measured from the guard ring's centre line at the
# placement point: diffusion starts 0.425 um in, the first source/drain strip is centred at
# 0.57 um, the ring clears the diffusion by 0.83 um (PMOS) or 0.785 um (NMOS).
proc mos_geometry {type w l nf wide} {
    set finger [expr {double($w) / $nf}]
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l + 0.29, 0.48)}]
    }
    set margin [expr {[string match pfet* $type] ? 0.83 : 0.785}]
    set ring_x [expr {0.425 + $nf * $pitch + 0.29 + 0.425}]
    set ring_y [expr {$finger + 2 * $margin}]
    if {$wide} {
        set bar 1.2
        set stub 1.2
    } else {
        set bar 0.6
        set stub 0.5
    }
    set column [expr {max(1.2, $stub + 0.8)}]
    set gate_x [expr {$ring_x + 0.5}]
    set drain_x [expr {$gate_x + $column}]
    set source_x [expr {$drain_x + $column}]
    return [dict create finger $finger pitch $pitch margin $margin ring_x $ring_x ring_y $ring_y \
        bar $bar stub $stub gate_x $gate_x drain_x $drain_x source_x $source_x \
        xlo -0.6 xhi [expr {$source_x + $stub / 2 + 0.3}] \
        ylo [expr {-0.3 - $bar}] yhi [expr {$ring_y + 0.3 + $bar}]]
}

proc res_geometry {w l nf} {
    set leg [expr {double($l) / $nf}]
    set pitch [expr {$w + 0.48}]
    set ring_x [expr {1.13 + $nf * $w + ($nf - 1) * 0.48}]
    set ring_y [expr {$leg + 5.29}]
    set column 1.2
    return [dict create leg $leg pitch $pitch ring_x $ring_x ring_y $ring_y \
        first_x [expr {$ring_x + 0.5}] second_x [expr {$ring_x + 0.5 + $column}] \
        xlo -0.6 xhi [expr {$ring_x + 0.5 + $column + 0.55}] ylo -0.4 yhi [expr {$ring_y + 0.3}]]
}

# The generator stops at 30 um a side unless its limits are passed along.
proc cap_geometry {w l} {
    set pin_y [expr {$l + 2.0}]
    return [dict create pin_y $pin_y xlo -0.3 xhi [expr {$w + 2.7}] ylo -0.3 yhi [expr {$pin_y + 0.6}]]
}

proc geometry {type w l nf wide} {
    switch -glob $type {
        res_* {return [res_geometry $w $l $nf]}
        cap_* {return [cap_geometry $w $l]}
        default {return [mos_geometry $type $w $l $nf $wide]}
    }
}

# DRAWING
# Each draw procedure places one device at (x, y) and returns its pins as {net x y width}:
# the foot of a metal3 stub that still has to reach the channel above.
proc body_tap {x y ring_y net} {
    rect metal1 [expr {$x - 0.115}] [expr {$y + 0.5}] [expr {$x + 0.115}] [expr {$y + $ring_y - 0.5}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.6}] [expr {$x + 0.085}] [expr {$y + $ring_y - 0.6}]
    set tap_y [expr {$y + $ring_y / 2}]
    stack [expr {$x - 0.1}] $tap_y m1 0.4
    return [list $net [expr {$x - 0.1}] $tap_y 0.5]
}

proc draw_mos {name type w l nf nets wide x y} {
    set g [geometry $type $w $l $nf $wide]
    dict with g {}
    lassign $nets drain gate source body
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name w [ongrid $finger] l $l nf $nf guard 1 full_metal 1

    # gate rows and their riser
    foreach row [list 0.395 [expr {$ring_y - 0.625}]] {
        rect metal1 [expr {$x + 0.57}] [expr {$y + $row}] [expr {$x + $ring_x + 0.65}] [expr {$y + $row + 0.23}]
    }
    rect metal1 [expr {$x + $ring_x + 0.35}] [expr {$y + 0.395}] [expr {$x + $ring_x + 0.65}] [expr {$y + $ring_y - 0.395}]
    set gate_y [expr {$y + $ring_y - 0.51}]
    stack [expr {$x + $gate_x}] $gate_y m1 0.4

    # source and drain strips to their bars
    # Drain vias sit at the top of their strips and source vias at the bottom, so the two
    # metal2 combs do not run side by side and add drain-source capacitance.
    set length [expr {max(0.26, 0.4 * ($finger - 0.1))}]
    set drain_bar [expr {$y + $ring_y + 0.3}]
    set source_bar [expr {$y - 0.3 - $bar}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + 0.57 + $k * $pitch}]
        if {$k % 2} {
            set top [expr {$y + $margin + $finger - 0.05}]
            set bottom [expr {$top - $length}]
            rect metal2 [expr {$strip - 0.13}] [expr {$bottom - 0.05}] [expr {$strip + 0.13}] [expr {$drain_bar + $bar / 2}]
        } else {
            set bottom [expr {$y + $margin + 0.05}]
            set top [expr {$bottom + $length}]
            rect metal2 [expr {$strip - 0.13}] [expr {$source_bar + $bar / 2}] [expr {$strip + 0.13}] [expr {$top + 0.05}]
        }
        rect metal1 [expr {$strip - 0.13}] [expr {$bottom - 0.05}] [expr {$strip + 0.13}] [expr {$top + 0.05}]
        rect via1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
    }
    set cut [expr {$bar - 0.2}]
    rect metal2 [expr {$x + 0.57 + $pitch - 0.13}] $drain_bar [expr {$x + $drain_x + $bar / 2}] [expr {$drain_bar + $bar}]
    rect metal2 [expr {$x + 0.44}] $source_bar [expr {$x + $source_x + $bar / 2}] [expr {$source_bar + $bar}]
    stack [expr {$x + $drain_x}] [expr {$drain_bar + $bar / 2}] m2 $cut
    stack [expr {$x + $source_x}] [expr {$source_bar + $bar / 2}] m2 $cut

    return [list \
        [body_tap $x $y $ring_y $body] \
        [list $gate [expr {$x + $gate_x}] $gate_y 0.5] \
        [list $drain [expr {$x + $drain_x}] [expr {$drain_bar + $bar / 2}] $stub] \
        [list $source [expr {$x + $source_x}] [expr {$source_bar + $bar / 2}] $stub]]
}

# Legs are joined at alternate ends. A resistor that carries current has as many legs as the
# schematic has units, because each leg brings its own two heads.
proc draw_res {name w l nf nets x y} {
    set g [res_geometry $w $l $nf]
    dict with g {}
    lassign $nets first second body
    set kind [string map {. p} [format %.2f $w]]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name l [ongrid $leg] nx $nf guard 1 full_metal 1

    # With an even count both ends are at the bottom, so the two pins leave at different
    # heights of their pads.
    set low [expr {$y + (($nf % 2) ? 1.6475 : 1.0)}]
    set high [expr {$y + (($nf % 2) ? $ring_y - 1.6475 : 2.3)}]
    for {set k 0} {$k < $nf - 1} {incr k} {
        set left [expr {$x + 0.615 + $k * $pitch}]
        set right [expr {$left + $pitch + $w - 0.1}]
        if {$k % 2} {
            rect metal1 $left [expr {$y + 0.595}] $right [expr {$y + 2.7}]
        } else {
            rect metal1 $left [expr {$y + $ring_y - 2.7}] $right [expr {$y + $ring_y - 0.595}]
        }
    }
    set first_pad [expr {$x + 0.565 + $w / 2.0}]
    set last_pad [expr {$first_pad + ($nf - 1) * $pitch}]
    set last_y $high
    foreach {pad_x pad_y} [list $first_pad $low $last_pad $last_y] {
        square metal1 $pad_x $pad_y 0.6
        square metal2 $pad_x $pad_y 0.6
        square via1 $pad_x $pad_y 0.4
    }
    rect metal2 $first_pad [expr {$low - 0.3}] [expr {$x + $first_x + 0.3}] [expr {$low + 0.3}]
    rect metal2 $last_pad [expr {$last_y - 0.3}] [expr {$x + $second_x + 0.3}] [expr {$last_y + 0.3}]
    stack [expr {$x + $first_x}] $low m2 0.4
    stack [expr {$x + $second_x}] $last_y m2 0.4

    return [list \
        [body_tap $x $y $ring_y $body] \
        [list $first [expr {$x + $first_x}] $low 0.5] \
        [list $second [expr {$x + $second_x}] $last_y 0.5]]
}

# The top plate is taken up on metal4 and dropped to metal3 clear of the MIM (capm.11), the
# bottom plate rises from a widened metal3 edge.
proc draw_cap {name w l nets x y} {
    set g [cap_geometry $w $l]
    dict with g {}
    lassign $nets top bottom
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax [expr {max(30, $w)}] lmax [expr {max(30, $l)}]

    set top_x [expr {$x + $w / 2.0}]
    set top_y [expr {$y + $pin_y}]
    rect metal4 [expr {$top_x - 0.4}] [expr {$y + $l - 0.5}] [expr {$top_x + 0.4}] [expr {$top_y + 0.4}]
    square metal3 $top_x $top_y 0.8
    square via3 $top_x $top_y 0.6
    rect metal3 [expr {$x + $w + 1.0}] $y [expr {$x + $w + 2.4}] [expr {$y + $l + 0.4}]

    return [list \
        [list $top $top_x $top_y 0.5] \
        [list $bottom [expr {$x + $w + 2.15}] [expr {$y + $l + 0.4}] 0.5]]
}

proc draw {name x y} {
    global device
    lassign [dict get $device $name] type w l nf nets wide
    switch -glob $type {
        res_* {return [draw_res $name $w $l $nf $nets $x $y]}
        cap_* {return [draw_cap $name $w $l $nets $x $y]}
        default {return [draw_mos $name $type $w $l $nf $nets $wide $x $y]}
    }
}

# Signal nets alternate with supplies and bias lines in a channel. Where the quiet nets run
# out, two signal tracks are set further apart.
set signals {ap outp zp hp kp inp sp an outn zn hn kn inn sn}
set pairs {ap an outp outn zp zn hp hn kp kn inp inn sp sn}

proc track_order {nets} {
    global signals
    set found {}
    foreach net $signals {
        if {$net in $nets} {
            lappend found $net
        }
    }
    set quiet [lmap net $nets {expr {$net in $found ? [continue] : $net}}]
    set order {}
    while {[llength $found] || [llength $quiet]} {
        if {[llength $found]} {
            lappend order [lindex $found 0]
            set found [lrange $found 1 end]
        }
        if {[llength $quiet]} {
            lappend order [lindex $quiet 0]
            set quiet [lrange $quiet 1 end]
        }
    }
    return $order
}

# PLANNING
set device [dict create]
foreach entry $devices {
    lassign $entry name type w l nf nets flag
    dict set device $name [list $type $w $l $nf $nets [expr {$flag eq "wide"}]]
}

proc nets_of {name} {
    global device
    set nets [lindex [dict get $device $name] 4]
    return [lsort -unique $nets]
}

set net_rows [dict create]
set index 0
foreach row $rows {
    foreach name [lsearch -all -inline -not -exact $row |] {
        foreach net [nets_of $name] {
            dict lappend net_rows $net $index
        }
    }
    incr index
}

proc spans_rows {net} {
    global net_rows
    return [expr {[llength [lsort -unique [dict get $net_rows $net]]] > 1}]
}

proc gap_after {type} {
    return [expr {[string match cap_* $type] ? 2.0 : 1.0}]
}

# The halves of each signal pair take mirrored places in the corridor, the first half on the
# left and its partner as far right, so their trunks match.
set corridor_nets {}
foreach {first second} $pairs {
    if {[dict exists $net_rows $first] && [spans_rows $first]} {
        lappend corridor_nets $first $second
    }
}
set left_half [lmap {first second} $corridor_nets {set first}]
set right_half [lreverse [lmap {first second} $corridor_nets {set second}]]
set corridor_order [concat $left_half $right_half]
set corridor 2.0
foreach net $corridor_order {
    set corridor [expr {$corridor + [width_of $spine_width $net 0.6] + 1.6}]
}

# Each row is split at its corridor mark, and the two sides are set against the corridor.
set row_sides {}
foreach row $rows {
    set sides {}
    foreach part [split [join $row " "] |] {
        set width 0.0
        foreach name $part {
            lassign [dict get $device $name] type w l nf nets wide
            set g [geometry $type $w $l $nf $wide]
            set width [expr {$width + [dict get $g xhi] - [dict get $g xlo] + [gap_after $type]}]
        }
        lappend sides [list $part $width]
    }
    lappend row_sides $sides
}
set axis [expr {[tcl::mathfunc::max {*}[lmap sides $row_sides {lindex $sides 0 1}]] + $corridor / 2}]

set spine_x [dict create]
set x [expr {$axis - $corridor / 2 + 1.0}]
foreach net $corridor_order {
    set width [width_of $spine_width $net 0.6]
    dict set spine_x $net [expr {$x + 0.8 + $width / 2}]
    set x [expr {$x + $width + 1.6}]
}
set left -2.0
foreach net [track_order [dict keys $net_rows]] {
    if {[spans_rows $net] && ![dict exists $spine_x $net]} {
        set width [width_of $spine_width $net 0.6]
        dict set spine_x $net [expr {$left - $width / 2}]
        set left [expr {$left - $width - 0.8}]
    }
}

# DRAWING THE ROWS
load potis_ota_draft
box 0 0 0 0
set row_y 0.0
set tracks [dict create]
foreach sides $row_sides {
    set row_top 0.0
    foreach side $sides {
        foreach name [lindex $side 0] {
            lassign [dict get $device $name] type w l nf nets wide
            set g [geometry $type $w $l $nf $wide]
            set row_top [expr {max($row_top, [dict get $g yhi] - [dict get $g ylo])}]
        }
    }

    set pins {}
    foreach side $sides start [list [expr {$axis - $corridor / 2 - [lindex $sides 0 1]}] [expr {$axis + $corridor / 2}]] {
        set x $start
        foreach name [lindex $side 0] {
            lassign [dict get $device $name] type w l nf nets wide
            set g [geometry $type $w $l $nf $wide]
            set origin_x [expr {$x - [dict get $g xlo]}]
            set origin_y [expr {$row_y - [dict get $g ylo]}]
            set pins [concat $pins [draw $name $origin_x $origin_y]]
            set x [expr {$origin_x + [dict get $g xhi] + [gap_after $type]}]
        }
    }

    # CHANNEL
    set track_y [expr {$row_y + $row_top + 1.2}]
    set row_nets [track_order [lsort -unique [lmap pin $pins {lindex $pin 0}]]]
    set reach [dict create]
    foreach pin $pins {
        dict lappend reach [lindex $pin 0] [lindex $pin 1]
    }
    dict for {net x} $spine_x {
        if {[dict exists $reach $net]} {
            dict lappend reach $net $x
        }
    }

    # The two halves of a differential net run over the same span, so their wires match.
    foreach {first second} $pairs {
        if {[dict exists $reach $first] && [dict exists $reach $second]} {
            set span [concat [dict get $reach $first] [dict get $reach $second]]
            dict set reach $first $span
            dict set reach $second $span
        }
    }

    set previous ""
    foreach net $row_nets {
        set width [width_of $trunk_width $net 0.6]
        if {$net in $signals && $previous in $signals} {
            set track_y [expr {$track_y + 1.6}]
        }
        set previous $net
        set centre [expr {$track_y + $width / 2}]
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net pin_x pin_y stub
            if {$pin_net ne $net} continue
            rect metal3 [expr {$pin_x - $stub / 2}] $pin_y [expr {$pin_x + $stub / 2}] [expr {$centre + $width / 2}]
            set cut [expr {max(0.4, min($stub, $width) - 0.1)}]
            square metal3 $pin_x $centre [expr {$cut + 0.2}]
            square metal4 $pin_x $centre [expr {$cut + 0.2}]
            square via3 $pin_x $centre $cut
        }
        set xs [lsort -real [dict get $reach $net]]
        rect metal4 [expr {[lindex $xs 0] - 1.5}] [expr {$centre - $width / 2}] [expr {[lindex $xs end] + 0.5}] [expr {$centre + $width / 2}]
        dict lappend tracks $net [list $centre [lindex $xs 0]]
        set track_y [expr {$track_y + $width + 0.8}]
    }
    set row_y [expr {$track_y + 0.6}]
}

# SPINES
dict for {net x} $spine_x {
    set width [width_of $spine_width $net 0.6]
    set trunk [width_of $trunk_width $net 0.6]
    set ys [lsort -real [lmap track [dict get $tracks $net] {lindex $track 0}]]
    rect metal3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - $trunk / 2}] [expr {$x + $width / 2}] [expr {[lindex $ys end] + $trunk / 2}]
    foreach y $ys {
        set cut [expr {min($width, $trunk) - 0.2}]
        rect metal4 [expr {$x - $width / 2}] [expr {$y - $trunk / 2}] [expr {$x + $width / 2}] [expr {$y + $trunk / 2}]
        rect via3 [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
    }
}

# FLATTEN AND LABEL
# Every cell of the block is named potis_ota, so the generated subcells are flattened away.
select top cell
flatten potis_ota
load potis_ota
set index 1
foreach net $ports {
    lassign [lindex [dict get $tracks $net] 0] y x
    set x [expr {$x - 1.0}]
    set layer metal4
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y [expr {$y + [width_of $trunk_width $net 0.6] / 2 + 0.5}]
        set layer metal3
    }
    box [ongrid [expr {$x - 0.2}]]um [ongrid [expr {$y - 0.2}]]um [ongrid [expr {$x + 0.2}]]um [ongrid [expr {$y + 0.2}]]um
    label $net c $layer
    port make $index
    incr index
}

gds write build/layout/potis_ota.gds
quit -noprompt
