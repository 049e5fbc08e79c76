# DEVICES
# MOS nets are drain gate source body. A resistor lists its two ends and its body and is
# drawn as nf legs in series, a MIM capacitor lists its top plate and then its bottom plate.
# Halves of a split device keep the schematic name with a letter, so LVS merges them.
# Flags: wide gives a MOS wide source and drain bars, bare leaves out its own guard ring.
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
    {R8    res_high_po   0.35  38   4  {vbo vbd vss}}
    {MB16  pfet_01v8_lvt 8     1    1  {vbo pb vdd vdd}}
    {C7    cap_mim_m3_1  10    10   1  {vbd vdd}}
    {MB11  pfet_01v8     1     0.15 1  {vbo pdb vdd vdd}}
    {MB12  pfet_01v8     1     0.15 1  {pdb pd vdd vdd}}
    {MB13  nfet_01v8     0.42  0.15 1  {pdb pd vss vss}}
    {MB14  nfet_01v8     0.42  0.15 1  {nb pd vss vss}}

    {M1a   pfet_01v8_lvt 240   1    15 {tail pb vdd vdd}}
    {M1b   pfet_01v8_lvt 240   1    15 {tail pb vdd vdd}}
    {DP1   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd} bare}
    {DP2   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd} bare}
    {DP3   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd} bare}
    {DP4   pfet_01v8_lvt 20    0.35 2  {vdd vdd vdd vdd} bare}
    {M2a   pfet_01v8_lvt 120   0.35 12 {ap inp tail vdd} bare}
    {M3a   pfet_01v8_lvt 120   0.35 12 {an inn tail vdd} bare}
    {M3b   pfet_01v8_lvt 120   0.35 12 {an inn tail vdd} bare}
    {M2b   pfet_01v8_lvt 120   0.35 12 {ap inp tail vdd} bare}
    {M9    nfet_01v8     120   1    15 {ap nl sp vss}}
    {M8    nfet_01v8     120   1    15 {an nl sn vss}}
    {R10   res_high_po   1.41  1.7  1  {sp vss vss}}
    {R9    res_high_po   1.41  1.7  1  {sn vss vss}}

    {MB21  nfet_01v8     4     1    1  {nl nl sr1 vss}}
    {RDa   res_high_po   1.41  17   10 {sr1 sra vss}}
    {RDb   res_high_po   1.41  10.2 6  {sra srb vss}}
    {RDc   res_high_po   1.41  10.2 6  {srb src vss}}
    {RDd   res_high_po   1.41  13.6 8  {src vss vss}}
    {R11   res_high_po   0.35  400  25 {ncm ncs vss}}
    {C8    cap_mim_m3_1  31    31   1  {ncs vss}}
    {M6    nfet_01v8_lvt 4     0.5  1  {cs ncs vss vss}}
    {M7    nfet_01v8_lvt 4     0.5  1  {pm ct cs vss}}
    {MB23  pfet_01v8_lvt 8     1    1  {pm pm vdd vdd}}
    {MB24  pfet_01v8_lvt 8     1    1  {nl pm vdd vdd}}
    {MB22  nfet_01v8     0.42  0.15 1  {nl pd vss vss}}

    {M12   nfet_01v8_lvt 160   0.15 16 {outp ap vss vss} wide}
    {M13   nfet_01v8_lvt 160   0.15 16 {outn an vss vss} wide}
    {M14a  pfet_01v8     72    0.15 16 {outp hp vdd vdd} wide}
    {M14b  pfet_01v8     72    0.15 16 {outp hp vdd vdd} wide}
    {M15a  pfet_01v8     72    0.15 16 {outn hn vdd vdd} wide}
    {M15b  pfet_01v8     72    0.15 16 {outn hn vdd vdd} wide}
    {C1    cap_mim_m3_1  31    31   1  {hp ap}}
    {C2    cap_mim_m3_1  31    31   1  {hn an}}
    {R1    res_high_po   0.35  200  16 {vbo hp vss}}
    {R2    res_high_po   0.35  200  16 {vbo hn vss}}

    {R3    res_high_po   1.41  1.5  1  {ap zp vss}}
    {R4    res_high_po   1.41  1.5  1  {an zn vss}}
    {C3    cap_mim_m3_1  9     9    1  {zp outp}}
    {C4    cap_mim_m3_1  9     9    1  {zn outn}}

    {R5    res_high_po   0.35  20   2  {outp cms vss}}
    {R6    res_high_po   0.35  20   2  {outn cms vss}}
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
# Rows from the bottom up, each given as its left half from the outer edge inwards, then its
# centre from left to right. The right half is the mirror image of the left, drawn from the
# twin of each device.
set twins {
    M12 M13  M22 M23  M24 M25  M11 M10  R10 R9  M9 M8  M18 M19
    C1 C2  R1 R2  R3 R4  C3 C4  R5 R6  C5 C6  M14a M15a  M14b M15b
    DP1 DP2  M2a M3a  DP3 DP4  M3b M2b
    M1a M1b  M16a M16b  MB1 MB4  MB23 MB24  M6 M7  M5 M20
    MB13 MB14  M21 MB22  MB3 MB11  MB17 M17  MB2 MB18  MB10 MB12  RDb RDc
}
set net_twins {ap an zp zn hp hn outp outn sp sn inp inn}

set rows {
    {{M12 M22 R10 M9} {MB5 MB9 MB21 RDa}}
    {{C3 R3 C1} {C8}}
    {{M14a M14b R5 C5 R1} {R11}}
    {{RDb M24 M11 M18 M6 M5 DP3 M3b} {}}
    {{MB23 M16a M1a DP1 M2a} {}}
    {{MB1 MB17 MB2 MB10 MB13 M21 MB3} {R8 C7 MB16 R7 RDd}}
}

# Metal5 spines join a net's tracks in different channels. A half's spine sits at the centre
# of the named device, so it moves with the placement.
set spine_anchor {ap M9 outp M14a hp M14b zp R3}

set trunk_width {vdd 1.2 vss 1.2 outp 1.0 outn 1.0}
set ports {vdd vss inp inn outp outn vcm ibp pd}

# Channel classes from the bottom of a channel up, so that a full-width supply track always
# runs between the outputs and the Miller-side nets.
set output_nets {outp outn}
set supply_nets {vss vdd}
set miller_nets {ap an zp zn hp hn sp sn}

# HELPERS
# Every shape goes through rect. While a right-half device is drawn, mirror is set and
# the shape lands mirrored about the axis at x = 0.
set mirror 0

proc ongrid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global mirror
    set x1 [ongrid $x1]
    set x2 [ongrid $x2]
    if {$mirror} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    box ${x1}um [ongrid $y1]um ${x2}um [ongrid $y2]um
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

# The kit's generator places its cell at the box. A mirrored cell is made clear of its twin
# (Magic refuses a copy on itself), moved to the mirror image of the twin's place and flipped,
# which keeps its bounding box.
proc generate {x y cell name args} {
    global mirror
    set aside [expr {$mirror ? 2000 : 0}]
    box [ongrid $x]um [ongrid [expr {$y + $aside}]]um [ongrid $x]um [ongrid [expr {$y + $aside}]]um
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    if {$mirror} {
        select cell $name
        lassign [select bbox] left bottom right top
        set shift [expr {-$right - $left}]
        if {$shift > 0} {
            move e ${shift}i
        } elseif {$shift < 0} {
            move w [expr {-$shift}]i
        }
        move s [expr {$aside * 200}]i
        sideways
    }
    select clear
}

# GEOMETRY
# Offsets of the kit's generators, measured from the guard ring's centre line at the
# placement point: diffusion starts 0.425 um in, the first source/drain strip is centred at
# 0.57 um, the ring clears the diffusion by 0.83 um (PMOS) or 0.785 um (NMOS). A bare device
# keeps the same offsets, and the shared ring is drawn on those centre lines.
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

proc geometry {name} {
    global device
    lassign [dict get $device $name] type w l nf nets flag
    switch -glob $type {
        res_* {return [res_geometry $w $l $nf]}
        cap_* {return [cap_geometry $w $l]}
        default {return [mos_geometry $type $w $l $nf [expr {$flag eq "wide"}]]}
    }
}

proc gap_after {name} {
    global device
    return [expr {[string match cap_* [lindex [dict get $device $name] 0]] ? 2.0 : 1.0}]
}

# A twin pair takes the room of the larger of the two.
proc span_of {name} {
    global twin
    set span 0.0
    foreach one [dict get $twin $name] {
        set g [geometry $one]
        set span [expr {max($span, [dict get $g xhi] - [dict get $g xlo] + [gap_after $one])}]
    }
    return $span
}

proc height_of {name} {
    global twin
    set height 0.0
    foreach one [dict get $twin $name] {
        set g [geometry $one]
        set height [expr {max($height, [dict get $g yhi] - [dict get $g ylo])}]
    }
    return $height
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

proc draw_mos {name type w l nf nets flag x y} {
    set g [mos_geometry $type $w $l $nf [expr {$flag eq "wide"}]]
    dict with g {}
    lassign $nets drain gate source body
    # Only the source strips keep the generator's metal1 from end to end. A drain strip is
    # li alone up to its own vias, so it does not face its neighbours on metal1, and the li's
    # resistance lands in series with a drain, where it does no harm. The generator names the
    # first strip its drain, so viadrn covers the strips that are sources here.
    set options [list w [ongrid $finger] l $l nf $nf full_metal 0 viasrc 0 viadrn 100]
    if {$flag eq "bare"} {
        generate [expr {$x + 0.245}] [expr {$y + $margin - 0.5}] $type $name {*}$options guard 0
    } else {
        generate $x $y $type $name {*}$options guard 1
    }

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
        if {$k % 2} {
            rect mcon [expr {$strip - 0.085}] [expr {$bottom + 0.02}] [expr {$strip + 0.085}] [expr {$top - 0.02}]
        }
        rect via1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
    }
    set cut [expr {$bar - 0.2}]
    rect metal2 [expr {$x + 0.57 + $pitch - 0.13}] $drain_bar [expr {$x + $drain_x + $bar / 2}] [expr {$drain_bar + $bar}]
    rect metal2 [expr {$x + 0.44}] $source_bar [expr {$x + $source_x + $bar / 2}] [expr {$source_bar + $bar}]
    stack [expr {$x + $drain_x}] [expr {$drain_bar + $bar / 2}] m2 $cut
    stack [expr {$x + $source_x}] [expr {$source_bar + $bar / 2}] m2 $cut

    set pins [list \
        [list $gate [expr {$x + $gate_x}] $gate_y 0.5] \
        [list $drain [expr {$x + $drain_x}] [expr {$drain_bar + $bar / 2}] $stub] \
        [list $source [expr {$x + $source_x}] [expr {$source_bar + $bar / 2}] $stub]]
    if {$flag ne "bare"} {
        lappend pins [body_tap $x $y $ring_y $body]
    }
    return $pins
}

# Legs are joined at alternate ends. A resistor that carries current has as many legs as the
# schematic has units, because each leg brings its own two heads.
proc draw_res {name w l nf nets x y} {
    set g [res_geometry $w $l $nf]
    dict with g {}
    lassign $nets first second body
    set kind [string map {. p} [format %.2f $w]]
    generate $x $y res_high_po_$kind $name l [ongrid $leg] nx $nf guard 1 full_metal 1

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
    foreach {pad_x pad_y} [list $first_pad $low $last_pad $high] {
        square metal1 $pad_x $pad_y 0.6
        square metal2 $pad_x $pad_y 0.6
        square via1 $pad_x $pad_y 0.4
    }
    rect metal2 $first_pad [expr {$low - 0.3}] [expr {$x + $first_x + 0.3}] [expr {$low + 0.3}]
    rect metal2 $last_pad [expr {$high - 0.3}] [expr {$x + $second_x + 0.3}] [expr {$high + 0.3}]
    stack [expr {$x + $first_x}] $low m2 0.4
    stack [expr {$x + $second_x}] $high m2 0.4

    return [list \
        [body_tap $x $y $ring_y $body] \
        [list $first [expr {$x + $first_x}] $low 0.5] \
        [list $second [expr {$x + $second_x}] $high 0.5]]
}

# The top plate is taken up on metal4 and dropped to metal3 clear of the MIM (capm.11), the
# bottom plate rises from a widened metal3 edge.
proc draw_cap {name w l nets x y} {
    set g [cap_geometry $w $l]
    dict with g {}
    lassign $nets top bottom
    generate $x $y cap_mim_m3_1 $name w $w l $l wmax [expr {max(30, $w)}] lmax [expr {max(30, $l)}]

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

# A right-half device is drawn from its twin's place, mirrored.
proc draw {name x y flip} {
    global device mirror
    lassign [dict get $device $name] type w l nf nets flag
    set mirror $flip
    switch -glob $type {
        res_* {set pins [draw_res $name $w $l $nf $nets $x $y]}
        cap_* {set pins [draw_cap $name $w $l $nets $x $y]}
        default {set pins [draw_mos $name $type $w $l $nf $nets $flag $x $y]}
    }
    set mirror 0
    if {$flip} {
        set pins [lmap pin $pins {lreplace $pin 1 1 [expr {-[lindex $pin 1]}]}]
    }
    return $pins
}

# PLANNING
set device [dict create]
foreach entry $devices {
    lassign $entry name type w l nf nets flag
    dict set device $name [list $type $w $l $nf $nets $flag]
}
# Every name maps to itself and its twin, if it has one.
set twin [dict create]
foreach {first second} $twins {
    dict set twin $first [list $first $second]
}
foreach entry $devices {
    set name [lindex $entry 0]
    if {![dict exists $twin $name]} {
        dict set twin $name [list $name]
    }
}
set net_twin [dict create]
foreach {first second} $net_twins {
    dict set net_twin $first $second
    dict set net_twin $second $first
}

proc nets_of {name} {
    global device
    return [lsort -unique [lindex [dict get $device $name] 4]]
}

proc part_width {names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [span_of $name]}]
    }
    return $width
}

# Left halves end at the centre part, whose devices are set in the middle of the row.
set plan {}
set cell_width 0.0
foreach row $rows {
    lassign $row left centre
    set centre_width [part_width $centre]
    set x [expr {-$centre_width / 2 - [part_width $left]}]
    set places {}
    foreach name $left {
        lappend places $name $x
        set x [expr {$x + [span_of $name]}]
    }
    set x [expr {-$centre_width / 2 + 0.5}]
    foreach name $centre {
        lappend places $name $x
        set x [expr {$x + [span_of $name]}]
    }
    set height [tcl::mathfunc::max 0 {*}[lmap name [concat $left $centre] {height_of $name}]]
    set cell_width [expr {max($cell_width, 2 * [part_width $left] + $centre_width + 1.0)}]
    lappend plan [list $places $height]
}
set edge [expr {$cell_width / 2 + 1.0}]

proc centre_of {name} {
    global plan
    foreach row $plan {
        set places [lindex $row 0]
        if {[dict exists $places $name]} {
            set g [geometry $name]
            return [expr {[dict get $places $name] + ([dict get $g xhi] - [dict get $g xlo]) / 2}]
        }
    }
    error "$name is not placed"
}


# SPINES
# A net with pins in more than one row gets metal5 spines. The supplies have one at each edge
# of the cell, a half's net one at its anchor, mirrored for its twin, and any other net one
# at the mean of its devices, moved clear of the spines already set.
set net_rows [dict create]
set index 0
foreach row $rows {
    foreach name [concat {*}$row] {
        foreach one [dict get $twin $name] {
            foreach net [nets_of $one] {
                dict set net_rows $net $index 1
            }
        }
    }
    incr index
}

# The pair's gate and tail lines take the quiet slots nearest the supplies, away from the
# Miller-side slots at the top.
proc rank_of {net} {
    if {$net in {inp inn tail}} {return 2}
    return [lindex {0 1 4 3} [class_of $net]]
}

proc class_of {net} {
    global output_nets supply_nets miller_nets
    if {$net in $output_nets} {return 0}
    if {$net in $supply_nets} {return 1}
    if {$net in $miller_nets} {return 3}
    return 2
}

set spine_pitch 3.2
set spine_x [dict create \
    vss [list [expr {-$edge + 1.0}] [expr {$edge - 1.0}]] \
    vdd [list [expr {-$edge + 1.0 + $spine_pitch}] [expr {$edge - 1.0 - $spine_pitch}]]]
dict for {net anchor} $spine_anchor {
    set x [centre_of $anchor]
    dict set spine_x $net [list $x]
    dict set spine_x [dict get $net_twin $net] [list [expr {-$x}]]
}

# Other spines keep two pitches from a half's spine, so that both halves see the same
# neighbours.
proc clear_of_spines {x} {
    global spine_x spine_pitch net_twin
    dict for {net xs} $spine_x {
        set room [expr {[dict exists $net_twin $net] ? 2 * $spine_pitch : $spine_pitch}]
        foreach other $xs {
            if {abs($x - $other) < $room} {return 0}
        }
    }
    return 1
}

foreach net [lsort [dict keys $net_rows]] {
    if {[dict size [dict get $net_rows $net]] < 2 || [dict exists $spine_x $net]} continue
    set centres {}
    foreach name [dict keys $device] {
        if {$net in [nets_of $name]} {
            foreach row $plan {
                if {[dict exists [lindex $row 0] $name]} {
                    lappend centres [centre_of $name]
                }
            }
            foreach {first second} $twins {
                if {$second eq $name} {
                    lappend centres [expr {-[centre_of $first]}]
                }
            }
        }
    }
    set want [ongrid [expr {[tcl::mathop::+ {*}$centres] / [llength $centres]}]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * ($step / 2) * 0.4}]
        if {[clear_of_spines $x]} break
    }
    dict set spine_x $net [list $x]
}

# CHANNELS
# Pins rise on metal3 into the channel above their row, where each net has a metal4 track.
# Tracks are packed into slots by class, a net and its twin together, so the two halves get
# mirrored tracks. The supplies run the whole width of the cell.
proc interval {net xs} {
    global supply_nets edge
    if {$net in $supply_nets} {
        return [list [expr {-$edge}] $edge]
    }
    set xs [lsort -real $xs]
    return [list [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
}

proc fits {used span} {
    lassign $span low high
    foreach other $used {
        lassign $other other_low other_high
        if {$low < $other_high + 1.0 && $other_low < $high + 1.0} {return 0}
    }
    return 1
}

proc pack {reach} {
    global net_twin trunk_width
    set groups {}
    foreach net [lsort [dict keys $reach]] {
        if {[dict exists $net_twin $net] && [dict exists $reach [dict get $net_twin $net]]} {
            set partner [dict get $net_twin $net]
            if {[lsearch $groups [list $partner $net]] < 0} {
                lappend groups [list $net $partner]
            }
        } else {
            lappend groups [list $net]
        }
    }
    set groups [lsort -command {apply {{a b} {
        expr {[rank_of [lindex $a 0]] - [rank_of [lindex $b 0]]}
    }}} $groups]

    # Quiet nets go last and may share any slot but a supply's.
    set slots {}
    foreach group $groups {
        set spans [lmap net $group {interval $net [dict get $reach $net]}]
        if {[llength $group] == 2 && ![fits [lrange $spans 0 0] [lindex $spans 1]]} {
            set parts [list [lrange $group 0 0] [lrange $group 1 1]]
        } else {
            set parts [list $group]
        }
        foreach part $parts {
            set class [class_of [lindex $part 0]]
            set placed 0
            for {set k 0} {$k < [llength $slots]} {incr k} {
                lassign [lindex $slots $k] slot_class nets used
                if {$slot_class != $class && ($class != 2 || $slot_class == 1)} continue
                set ok 1
                foreach net $part {
                    if {![fits $used [interval $net [dict get $reach $net]]]} {set ok 0}
                }
                if {$ok} {
                    foreach net $part {
                        lappend nets $net
                        lappend used [interval $net [dict get $reach $net]]
                    }
                    lset slots $k [list $slot_class $nets $used]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend slots [list $class $part [lmap net $part {interval $net [dict get $reach $net]}]]
            }
        }
    }
    set slots [lsort -integer -index 0 $slots]
    return $slots
}

# SHARED RING
# The bare devices of the input pair share one n-tap ring on the centre lines of their own
# rings, tapped to vdd on both sides.
proc shared_ring {left bottom right top} {
    rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$top + 0.265}]
    foreach {x1 y1 x2 y2} [list $left $bottom $left $top  $right $bottom $right $top] {
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect nsc [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
        rect nsd [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom  $left $top $right $top] {
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect nsc [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect nsd [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    set pins {}
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.115}] [expr {$bottom + 0.5}] [expr {$x + 0.115}] [expr {$top - 0.5}]
        rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.6}] [expr {$x + 0.085}] [expr {$top - 0.6}]
        set tap_x [expr {$x < 0 ? $x - 0.1 : $x + 0.1}]
        stack $tap_x [expr {$top - 1.5}] m1 0.4
        lappend pins [list vdd $tap_x [expr {$top - 1.5}] 0.5]
    }
    return $pins
}

# DRAWING THE ROWS
load potis_ota_draft
box 0 0 0 0
set row_y 0.0
set tracks [dict create]
set ring {}
foreach row $plan {
    lassign $row places height
    set pins {}
    set bare {}
    dict for {name x} $places {
        set flip 0
        foreach one [dict get $twin $name] {
            set g [geometry $one]
            set origin_x [expr {$x - [dict get $g xlo]}]
            set origin_y [expr {$row_y - [dict get $g ylo]}]
            set pins [concat $pins [draw $one $origin_x $origin_y $flip]]
            if {[lindex [dict get $device $one] 5] eq "bare"} {
                lappend bare $origin_x $origin_y [expr {$origin_y + [dict get $g ring_y]}]
            }
            set flip 1
        }
    }

    # The ring closes after the last row of bare devices.
    if {[llength $bare]} {
        foreach {x bottom top} $bare {
            if {![llength $ring]} {
                set ring [list $x $bottom $top]
            }
            lassign $ring ring_x ring_bottom ring_top
            set ring [list [expr {min($ring_x, $x)}] [expr {min($ring_bottom, $bottom)}] [expr {max($ring_top, $top)}]]
        }
    } elseif {[llength $ring]} {
        error "the shared ring must close in a row of bare devices"
    }
    set next [lindex $plan [expr {[lsearch -exact $plan $row] + 1}] 0]
    set closing [expr {[llength $bare] && "bare" ni [lmap {name x} $next {lindex [dict get $device $name] 5}]}]
    if {$closing} {
        lassign $ring ring_x ring_bottom ring_top
        set pins [concat $pins [shared_ring $ring_x $ring_bottom [expr {-$ring_x}] $ring_top]]
        set ring {}
    }

    # CHANNEL
    set reach [dict create]
    foreach pin $pins {
        dict lappend reach [lindex $pin 0] [lindex $pin 1]
    }
    dict for {net xs} $spine_x {
        if {[dict exists $reach $net]} {
            dict set reach $net [concat [dict get $reach $net] $xs]
        }
    }
    set slots [pack $reach]
    set classes [lmap slot $slots {lindex $slot 0}]
    if {0 in $classes && 3 in $classes && 1 ni $classes} {
        error "a channel holds outputs and Miller-side nets but no supply"
    }

    set track_y [expr {$row_y + $height + 1.2}]
    foreach slot $slots {
        lassign $slot class nets used
        set width [tcl::mathfunc::max {*}[lmap net $nets {width_of $trunk_width $net 0.6}]]
        set centre [expr {$track_y + $width / 2}]
        foreach net $nets span $used {
            foreach pin $pins {
                lassign $pin pin_net pin_x pin_y stub
                if {$pin_net ne $net} continue
                rect metal3 [expr {$pin_x - $stub / 2}] $pin_y [expr {$pin_x + $stub / 2}] [expr {$centre + $width / 2}]
                set cut [expr {max(0.4, min($stub, $width) - 0.2)}]
                square metal3 $pin_x $centre [expr {$cut + 0.2}]
                square metal4 $pin_x $centre [expr {$cut + 0.2}]
                square via3 $pin_x $centre $cut
            }
            lassign $span low high
            rect metal4 $low [expr {$centre - $width / 2}] $high [expr {$centre + $width / 2}]
            dict lappend tracks $net [list $centre $low $width]
        }
        set track_y [expr {$track_y + $width + 0.6}]
    }
    set row_y [expr {$track_y + 0.8}]
}

# Metal5 over via4, with metal4 pads on the tracks. Magic draws a via4 area as its metal4
# enclosure, so the area is 1.2 um for one 0.8 um cut.
dict for {net xs} $spine_x {
    if {![dict exists $tracks $net]} continue
    set ys [lsort -real [lmap track [dict get $tracks $net] {lindex $track 0}]]
    if {[llength $ys] < 2} continue
    foreach x $xs {
        rect metal5 [expr {$x - 0.8}] [expr {[lindex $ys 0] - 0.8}] [expr {$x + 0.8}] [expr {[lindex $ys end] + 0.8}]
        foreach y $ys {
            square metal4 $x $y 1.2
            square via4 $x $y 1.2
        }
    }
}

# FLATTEN AND LABEL
# Every cell of the block is named potis_ota, so the generated subcells are flattened away.
select top cell
flatten potis_ota
load potis_ota
set index 1
foreach net $ports {
    lassign [lindex [dict get $tracks $net] 0] y x width
    set x [expr {$x + 0.4}]
    box [ongrid [expr {$x - 0.2}]]um [ongrid [expr {$y - 0.2}]]um [ongrid [expr {$x + 0.2}]]um [ongrid [expr {$y + 0.2}]]um
    label $net c metal4
    port make $index
    incr index
}

select top cell
gds write build/layout/potis_ota.gds
quit -noprompt
