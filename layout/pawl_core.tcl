# ==============================================================================
# pawl_core.tcl  limiting cascade drawn with the kit's device generators
# ==============================================================================

# Run from build/layout with the kit's magicrc. Coordinates are in um, with
# the p half of every stage above the axis y = 0 and the n half below it.

# ------------------------------------------------------------------------------
# paint
# ------------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# The metal around via1 and via2 is stretched along x, the direction of the
# met2 tracks, so that a via keeps the met2 spacing to the next track.
proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1   $x $y 0.36 0.26
    centred m2   $x $y 0.36 0.26
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2   $x $y 0.38 0.28
    centred m3   $x $y 0.40 0.40
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3   $x $y 0.40 0.44
    centred m4   $x $y 0.40 0.40
}

# met1 to met4 in one place, with a met3 pad of legal area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    centred m3 $x $y 0.50 0.50
}

proc track {y x1 x2} {
    hline m2 $y [expr {min($x1, $x2) - 0.18}] [expr {max($x1, $x2) + 0.18}] 0.26
}

proc riser {x y1 y2 {at2 {}} {at3 {}}} {
    vline m3 $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}] 0.40
    foreach y $at2 { via2 $x $y }
    foreach y $at3 { via3 $x $y }
}

proc tag {text layer x y} {
    centred $layer $x $y 0.2 0.2
    label $text c $layer
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

set serial 0

# The generator puts the lower left corner of the device's own box at x, y.
proc place {device x y args} {
    global serial
    incr serial
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device device$serial {*}$args
    select clear
    return device$serial
}

# finger geometry of a guard-less nfet with l of 0.26 um or more
proc sd_x   {x0 l i} { expr {$x0 + 0.145 + $i * ($l + 0.29)} }
proc gate_x {x0 l j} { expr {$x0 + 0.29 + $l / 2.0 + $j * ($l + 0.29)} }
proc pad_y  {y0 w edge} { expr {$edge eq "bottom" ? $y0 + 0.165 : $y0 + $w + 0.715} }

# Tie the gate pad of finger j to the source or drain strip i beside it.
proc jog {x0 y0 l w j i edge} {
    set pad_left  [expr {$x0 + 0.31 + $j * ($l + 0.29)}]
    set pad_right [expr {$pad_left + $l - 0.04}]
    set strip     [expr {$x0 + 0.03 + $i * ($l + 0.29)}]
    if {$edge eq "bottom"} {
        lassign [list [expr {$y0 + 0.05}] [expr {$y0 + 0.28}] [expr {$y0 + 0.44}]] low high end
        rect m1 $strip $low [expr {$strip + 0.23}] $end
    } else {
        lassign [list [expr {$y0 + $w + 0.60}] [expr {$y0 + $w + 0.83}] [expr {$y0 + $w + 0.44}]] low high end
        rect m1 $strip $end [expr {$strip + 0.23}] $high
    }
    rect m1 [expr {min($strip, $pad_left)}] $low [expr {max($strip + 0.23, $pad_right)}] $high
}

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------

set tile_width  103.5
set last_width   75.0
set ring_y       36.0
set stage_y       4.7
set amp_y        10.0
set vdd_y        37.6
set bottom_edge -44.0

array set bus_y {
    vb_la  -37.6
    hold   -38.9
    holdb  -40.2
    enb    -41.5
    isum   -42.8
}

# ------------------------------------------------------------------------------
# coupling network
# ------------------------------------------------------------------------------

proc coupling {X} {
    global stage_y bus_y vdd_y
    set x0 [expr {$X + 33.0}]
    set xn [expr {$X + 51.8}]
    set xp [expr {$X + 53.6}]

    foreach s {1 -1} {
        # capacitor, flipped so that its bottom-plate strip faces the driving stage
        set cap [place sky130_fd_pr__cap_mim_m3_1 [expr {$X + 2.0}] [expr {$s > 0 ? 2.2 : -29.6}] w 27 l 27]
        select cell $cap
        sideways
        select clear

        # bias resistor, 20 segments in series
        place sky130_fd_pr__res_high_po_0p35 $x0 [expr {$s > 0 ? 3.0 : -33.59}] l 26.43 nx 20 guard 0
        for {set i 0} {$i < 19} {incr i} {
            set left  [expr {$x0 + 0.05 + 0.83 * $i}]
            set right [expr {$x0 + 0.30 + 0.83 * ($i + 1)}]
            if {$i % 2 == 0} {
                rect m1 $left [expr {$s * 33.10}] $right [expr {$s * 33.56}]
            } else {
                rect m1 $left [expr {$s * 3.03}] $right [expr {$s * 3.43}]
            }
        }

        # output end to the stage band, bias end to the switches
        stack [expr {$x0 + 0.175}] [expr {$s * $stage_y}]
        via1 [expr {$x0 + 15.945}] [expr {$s * 3.5}]
        track [expr {$s * $stage_y}] [expr {$x0 + 0.175}] [expr {$xp + 1.21}]
        track [expr {$s * 3.5}] [expr {$x0 + 15.945}] [expr {$xp + 0.57}]

        # nmos hold switch, gate contact toward the axis
        if {$s > 0} {
            place sky130_fd_pr__nfet_01v8_lvt $xn 2.9 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
        } else {
            place sky130_fd_pr__nfet_01v8_lvt $xn -4.31 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
        }
        via1 [expr {$xn + 0.145}] [expr {$s * 3.5}]
        rect m1 [expr {$xn + 0.47}] [expr {$s * 4.1}] [expr {$xn + 0.70}] [expr {$s * 4.83}]
        via1 [expr {$xn + 0.585}] [expr {$s * $stage_y}]
        via1 [expr {$xn + 0.365}] [expr {$s * 3.065}]
        track [expr {$s * 3.065}] [expr {$X + 51.0}] [expr {$xn + 0.365}]

        # pmos hold switch in its own n-well ring, tied to vdd toward the axis
        if {$s > 0} {
            place sky130_fd_pr__pfet_01v8_lvt $xp 2.2 w 1 l 0.35 nf 1 guard 1 topc 0 botc 1 viagb 100
        } else {
            place sky130_fd_pr__pfet_01v8_lvt $xp -4.51 w 1 l 0.35 nf 1 guard 1 topc 1 botc 0 viagt 100
        }
        via1 [expr {$xp + 0.57}] [expr {$s * 3.5}]
        rect m1 [expr {$xp + 1.095}] [expr {$s * 3.9}] [expr {$xp + 1.325}] [expr {$s * 4.83}]
        via1 [expr {$xp + 1.21}] [expr {$s * $stage_y}]
        via1 [expr {$xp + 0.89}] [expr {$s * 2.715}]
        track [expr {$s * 2.715}] [expr {$xp + 0.89}] [expr {$X + 56.3}]
        via1 [expr {$X + 54.5}] [expr {$s * 2.2}]
    }

    # risers shared by both halves
    riser [expr {$X + 50.2}] $bus_y(vb_la) 3.5   {-3.5 3.5}     [list $bus_y(vb_la)]
    riser [expr {$X + 51.0}] $bus_y(hold)  3.065 {-3.065 3.065} [list $bus_y(hold)]
    riser [expr {$X + 56.3}] $bus_y(holdb) 2.715 {-2.715 2.715} [list $bus_y(holdb)]
    riser [expr {$X + 54.5}] -2.2 $vdd_y         {-2.2 2.2}     [list $vdd_y]
}

# ------------------------------------------------------------------------------
# power-down clamp of a bias input, beside the ring
# ------------------------------------------------------------------------------

proc clamp {xc bias enb} {
    global ring_y bus_y
    set yc -35.2
    place sky130_fd_pr__nfet_01v8 $xc $yc w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect m1 [expr {$xc + 0.03}] [expr {-$ring_y}] [expr {$xc + 0.26}] [expr {$yc + 0.55}]
    via1 [expr {$xc + 0.585}] -34.86
    via1 [expr {$xc + 0.365}] -34.375
    track -34.86  [expr {$xc + 0.585}] $bias
    track -34.375 $enb [expr {$xc + 0.365}]
    riser $enb $bus_y(enb) -34.375 {-34.375} [list $bus_y(enb)]
}

# ------------------------------------------------------------------------------
# rectifier
# ------------------------------------------------------------------------------

# One half is nine units in a row with the unit in the middle and a dummy at
# each end, each unit two fingers about its drain. Offsets d are taken from
# the row's inner edge, the one nearer the axis.
proc rectifier_row {xr s} {
    set l 0.5
    set w 1.5
    set inner 2.4
    set y0 [expr {$s > 0 ? $inner : -$inner - $w - 0.88}]
    place sky130_fd_pr__nfet_01v8 $xr $y0 w $w l $l nf 20 guard 0
    set edge [expr {$s > 0 ? "bottom" : "top"}]

    # dummies tied to the tail
    jog $xr $y0 $l $w 0 0 $edge
    jog $xr $y0 $l $w 19 20 $edge

    foreach {name d} {unit 0.165 tail 0.60 isum 1.15 vdd 1.70 big 2.215} {
        set y($name) [expr {$s * ($inner + $d)}]
    }
    foreach i {0 1 3 5 7 9 11 13 15 17 19 20} { via1 [sd_x $xr $l $i] $y(tail) }
    foreach i {2 4 6 8 12 14 16 18}           { via1 [sd_x $xr $l $i] $y(vdd) }
    via1 [sd_x $xr $l 10] $y(isum)
    foreach j {9 10}                          { via1 [gate_x $xr $l $j] $y(unit) }
    foreach j {1 2 3 4 5 6 7 8 11 12 13 14 15 16 17 18} { via1 [gate_x $xr $l $j] $y(big) }

    track $y(tail) [sd_x $xr $l 0] [sd_x $xr $l 20]
    track $y(vdd)  [expr {$xr + 1.3}] [sd_x $xr $l 18]
    track $y(isum) [sd_x $xr $l 10] [expr {$xr + 9.5}]
    track $y(unit) [expr {$xr + 6.9}] [gate_x $xr $l 10]
    track $y(big)  [gate_x $xr $l 1] [gate_x $xr $l 18]
}

proc rectifier {X weight} {
    global stage_y bus_y vdd_y ring_y bottom_edge
    set xr [expr {$X + 57.5}]
    rectifier_row $xr 1
    rectifier_row $xr -1

    # tail mirror, diode between the two tails, bottoms aligned
    set y0 -1.64
    set tail_w [expr {2.0 * $weight}]
    set xa [expr {$xr + 0.3}]
    set xd [expr {$xr + 5.6}]
    set xb [expr {$xr + 10.9}]
    place sky130_fd_pr__nfet_01v8 $xa $y0 w $tail_w l 2 nf 2 guard 0
    place sky130_fd_pr__nfet_01v8 $xd $y0 w 2 l 2 nf 2 guard 0
    place sky130_fd_pr__nfet_01v8 $xb $y0 w $tail_w l 2 nf 2 guard 0
    set gate [pad_y $y0 0 bottom]
    foreach x [list $xa $xd $xb] {
        via1 [sd_x $x 2 0] -0.4
        via1 [sd_x $x 2 2] -0.4
        via1 [sd_x $x 2 1] 0.4
        via1 [gate_x $x 2 0] $gate
        via1 [gate_x $x 2 1] $gate
    }
    track -0.4  [sd_x $xa 2 0] [sd_x $xb 2 2]
    track $gate [gate_x $xa 2 0] [gate_x $xb 2 1]

    # power-down clamp
    set bias [expr {$xr + 8.035}]
    clamp [expr {$xr + 7.0}] $bias [expr {$xr + 6.9}]

    # risers
    riser [expr {$xr + 2.735}]  0.4 3.0 {0.4 3.0}
    riser [expr {$xr + 13.335}] -3.0 0.4 {-3.0 0.4}
    riser $bias $bottom_edge 0.4 [list -34.86 $gate 0.4]
    riser [expr {$xr + 6.9}]  2.565 $stage_y {2.565} [list $stage_y]
    riser [expr {$xr + 6.9}]  -2.565 [expr {-$stage_y}] {-2.565} [list [expr {-$stage_y}]]
    riser [expr {$xr + 4.5}]  4.615 [expr {-$stage_y}] {4.615} [list [expr {-$stage_y}]]
    riser [expr {$xr + 11.5}] -4.615 $stage_y {-4.615} [list $stage_y]
    riser [expr {$xr + 9.5}]  $bus_y(isum) 3.55 {-3.55 3.55} [list $bus_y(isum)]
    riser [expr {$xr + 1.3}]  -4.1 $vdd_y {-4.1 4.1} [list $vdd_y]
    riser [expr {$xr + 15.3}] [expr {-$ring_y}] 7.0 [list 7.0 -0.4 -7.0 [expr {-$ring_y}]]
    foreach y [list 7.0 -7.0 [expr {-$ring_y}]] { via1 [expr {$xr + 15.3}] $y }
    return $bias
}

# ------------------------------------------------------------------------------
# limiting amplifier
# ------------------------------------------------------------------------------

proc amplifier {X} {
    global stage_y amp_y bus_y vdd_y ring_y bottom_edge
    set xa [expr {$X + 75.0}]

    # input pair, units A B B A A B B A A B with dummies at both ends
    set l 0.6
    set w 2.6
    set y0 [expr {-$w / 2.0 - 0.44}]
    place sky130_fd_pr__nfet_01v8 $xa $y0 w $w l $l nf 22 guard 0
    jog $xa $y0 $l $w 0 0 bottom
    jog $xa $y0 $l $w 21 22 bottom
    set gate_p [pad_y $y0 $w top]
    set gate_n [pad_y $y0 $w bottom]
    foreach i {0 1 3 5 7 9 11 13 15 17 19 21 22} { via1 [sd_x $xa $l $i] -0.55 }
    foreach i {2 8 10 16 18}                      { via1 [sd_x $xa $l $i] 0.55 }
    foreach i {4 6 12 14 20}                      { via1 [sd_x $xa $l $i] 0.0 }
    foreach j {1 2 7 8 9 10 15 16 17 18}          { via1 [gate_x $xa $l $j] $gate_p }
    foreach j {3 4 5 6 11 12 13 14 19 20}         { via1 [gate_x $xa $l $j] $gate_n }
    track -0.55   [sd_x $xa $l 0] [sd_x $xa $l 22]
    track 0.55    [sd_x $xa $l 2] [sd_x $xa $l 18]
    track 0.0     [sd_x $xa $l 4] [sd_x $xa $l 20]
    track $gate_p [gate_x $xa $l 1] [gate_x $xa $l 18]
    track $gate_n [gate_x $xa $l 3] [expr {$xa + 20.7}]

    # tail, its first finger the bias diode
    set y0 -5.22
    set tail_a -3.15
    set tail_b -3.9
    place sky130_fd_pr__nfet_01v8 $xa $y0 w 2 l 1 nf 21 guard 0
    jog $xa $y0 1 2 0 0 bottom
    set gate [pad_y $y0 2 bottom]
    for {set i 1} {$i <= 21} {incr i} { via1 [sd_x $xa 1 $i] [expr {$i % 2 ? $tail_b : $tail_a}] }
    for {set j 0} {$j <= 20} {incr j} { via1 [gate_x $xa 1 $j] $gate }
    track $tail_a [sd_x $xa 1 2] [sd_x $xa 1 20]
    track $tail_b [sd_x $xa 1 1] [sd_x $xa 1 21]
    track $gate   [gate_x $xa 1 0] [gate_x $xa 1 20]

    # neutralization devices above the pair, drain and source strips joined
    # The pads of a 0.26 um gate are below the met1 minimum area, so both ends
    # of every finger carry a via.
    set yn 2.3
    set ln 0.26
    set wn 3.0
    set gate_row [pad_y $yn $wn bottom]
    set gate_far [pad_y $yn $wn top]
    set strip_row [expr {$yn + 0.44 + $wn / 2.0}]
    foreach xn [list [expr {$xa + 13.8}] [expr {$xa + 19.6}]] {
        place sky130_fd_pr__nfet_01v8 $xn $yn w $wn l $ln nf 8 guard 0
        for {set i 0} {$i <= 8} {incr i} { via1 [sd_x $xn $ln $i] $strip_row }
        for {set j 0} {$j < 8} {incr j}  {
            via1 [gate_x $xn $ln $j] $gate_row
            via1 [gate_x $xn $ln $j] $gate_far
        }
        track $strip_row [sd_x $xn $ln 0] [sd_x $xn $ln 8]
        track $gate_row  [gate_x $xn $ln 0] [gate_x $xn $ln 7]
        track $gate_far  [gate_x $xn $ln 0] [gate_x $xn $ln 7]
    }

    # loads in the order p n n p, joined at the far end
    set xl [expr {$xa + 5.0}]
    set yl 2.3
    set length 10.6
    set far [expr {$yl + $length + 2.62}]
    place sky130_fd_pr__res_high_po_1p41 $xl $yl l $length nx 4 guard 0
    rect m1 [expr {$xl + 1.94}] [expr {$far + 0.95}] [expr {$xl + 5.14}] [expr {$far + 1.45}]
    via1 [expr {$xl + 0.705}] $far
    via1 [expr {$xl + 6.375}] $far
    track $far [expr {$xl + 0.705}] [expr {$xl + 6.375}]
    rect m1 [expr {$xl + 0.05}] 2.33 [expr {$xl + 3.25}] 2.8
    foreach dx {0.705 4.485 6.375} {
        via1 [expr {$xl + $dx}] 3.8
    }

    # power-down clamp
    set bias [expr {$xa + 20.0}]
    clamp [expr {$xa + 18.965}] $bias [expr {$xa + 18.865}]

    # risers
    riser [expr {$xa + 2.2}]    $gate_p $stage_y [list $gate_p] [list $stage_y]
    riser [expr {$xa + 3.4}]    $gate_n [expr {-$stage_y}] [list $gate_n] [list [expr {-$stage_y}]]
    riser [expr {$xa + 7.5}]    $tail_a -0.55 [list $tail_a -0.55]
    riser [expr {$xa + 5.705}]  3.8 $vdd_y {3.8} [list $vdd_y]
    riser [expr {$xa + 9.485}]  [expr {-$amp_y}] 3.8 {0.55 3.8} [list [expr {-$amp_y}]]
    riser [expr {$xa + 11.375}] 0.0 $amp_y {0.0 3.8} [list $amp_y]
    riser [expr {$xa + 15.0}]   $gate_p $gate_row [list $gate_p $gate_row]
    riser [expr {$xa + 16.5}]   $strip_row $amp_y [list $strip_row] [list $amp_y]
    riser [expr {$xa + 20.5}]   $gate_n $gate_row [list $gate_n $gate_row]
    riser [expr {$xa + 22.5}]   [expr {-$amp_y}] $strip_row [list $strip_row] [list [expr {-$amp_y}]]
    riser $bias                 $bottom_edge $gate [list -34.86 $gate]
    riser [expr {$xa + 24.0}]   [expr {-$ring_y}] $tail_b [list $tail_b -7.0 [expr {-$ring_y}]]
    foreach y [list -7.0 [expr {-$ring_y}]] { via1 [expr {$xa + 24.0}] $y }
    return [list $bias [expr {$xa + 11.375}] [expr {$xa + 9.485}]]
}

# ------------------------------------------------------------------------------
# band edge across the amplifier output
# ------------------------------------------------------------------------------

# Each half holds one capacitor whose top plate meets the output band of its
# own half and whose bottom plate crosses the axis on a riser to the other.
# Both keep one orientation, as the coupling pair does, and stand clear of
# the loads so that neither plate couples into a resistor.
proc band_edge {X} {
    global amp_y
    set xa [expr {$X + 75.0}]
    set xc [expr {$xa + 10.0}]
    set gap 17.6
    set size 7.9

    foreach s {1 -1} cross {17.5 18.5} {
        place sky130_fd_pr__cap_mim_m3_1 $xc [expr {$s > 0 ? $gap : -$gap - $size}] w 7.5 l 7.5

        # top plate to the own band
        rect m4 [expr {$xa + 13.0}] [expr {$s * $amp_y}] [expr {$xa + 15.0}] [expr {$s * ($gap + 0.6)}]

        # bottom plate to the other band
        riser [expr {$xa + $cross}] [expr {-$s * $amp_y}] [expr {$s * ($gap + 0.2)}] {} [list [expr {-$s * $amp_y}]]
    }
}

# ------------------------------------------------------------------------------
# substrate ring of one tile, the generators' own guard-ring routine
# ------------------------------------------------------------------------------

# Neighbouring rings share their side. Contacts stop short of the corners,
# where the rows of two sides would crowd each other.
proc substrate_ring {X width} {
    global ring_y
    set rules [dict merge $sky130::ruleset [dict create \
        plus_diff_type psd plus_contact_type psc sub_type psub \
        full_metal 1 viagb 90 viagt 90 viagl 90 viagr 90]]
    box values [um [expr {$X + $width / 2.0}]] 0um [um [expr {$X + $width / 2.0}]] 0um
    sky130::guard_ring $width [expr {2.0 * $ring_y}] $rules

    # met1 over the whole ring, corners included, for the vss ties
    foreach y [list $ring_y [expr {-$ring_y}]] {
        hline m1 $y [expr {$X - 0.115}] [expr {$X + $width + 0.115}] 0.23
    }
    foreach x [list $X [expr {$X + $width}]] {
        vline m1 $x [expr {-$ring_y - 0.115}] [expr {$ring_y + 0.115}] 0.23
    }
}

# Substrate taps beside the devices near the axis, which lie farther than the
# latch-up distance from the ring. Each bar is tied to vss by a riser.
proc tap_bar {x1 x2 y} {
    rect psd  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li   $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect m1   [expr {$x1 + 0.14}] [expr {$y - 0.115}] [expr {$x2 - 0.14}] [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------

load pawl_core -force
drc off
snap internal

for {set stage 0} {$stage < 5} {incr stage} {
    set X [expr {$stage * $tile_width}]
    set last [expr {$stage == 4}]
    set width [expr {$last ? $last_width : $tile_width}]
    substrate_ring $X $width
    tap_bar [expr {$X + 50.0}] [expr {$X + ($last ? 73.8 : 79.5)}] 7.0
    tap_bar [expr {$X + 50.0}] [expr {$X + ($last ? 73.8 : 102.4)}] -7.0
    coupling $X
    set iref [rectifier $X [expr {$last ? 1.2 : 1.0}]]
    tag iref_r$stage metal3 $iref [expr {$bottom_edge + 0.3}]

    # stage bands from the top plates to the last gate riser
    set reach_p [expr {$last ? $X + 69.0 : $X + 77.2}]
    set reach_n [expr {$last ? $X + 64.4 : $X + 78.4}]
    hline m4 $stage_y [expr {$X + 29.0}] [expr {$reach_p + 0.2}] 0.6
    hline m4 [expr {-$stage_y}] [expr {$X + 29.0}] [expr {$reach_n + 0.2}] 0.6
    tag stage${stage}_p metal4 [expr {$X + 31.5}] $stage_y
    tag stage${stage}_n metal4 [expr {$X + 31.5}] [expr {-$stage_y}]

    # amplifier output bands to the next tile's bottom plates
    if {!$last} {
        lassign [amplifier $X] ibias out_p out_n
        band_edge $X
        set amp [expr {$stage + 1}]
        tag ibias_la$amp metal3 $ibias [expr {$bottom_edge + 0.3}]
        set next [expr {$X + $tile_width + 2.5}]
        hline m4 $amp_y [expr {$out_p - 0.2}] $next 0.6
        hline m4 [expr {-$amp_y}] [expr {$out_n - 0.2}] $next 0.6
        tag amp${amp}_p metal4 [expr {$X + $tile_width - 1.5}] $amp_y
        tag amp${amp}_n metal4 [expr {$X + $tile_width - 1.5}] [expr {-$amp_y}]
    }
}
set right [expr {4 * $tile_width + $last_width}]

# ------------------------------------------------------------------------------
# inputs, buses and ports
# ------------------------------------------------------------------------------

hline m4 $amp_y -1.0 2.5 0.6
hline m4 [expr {-$amp_y}] -1.0 2.5 0.6
tag inp metal4 -0.6 $amp_y
tag inn metal4 -0.6 [expr {-$amp_y}]

hline m4 $vdd_y -1.0 [expr {$right + 1.0}] 1.6
tag vdd metal4 -0.6 $vdd_y
foreach name {vb_la hold holdb enb isum} {
    hline m4 $bus_y($name) -1.0 [expr {$right + 1.0}] 0.8
    tag $name metal4 -0.6 $bus_y($name)
}

# en reaches no device inside the core, so its pin stands alone.
rect m4 -1.0 [expr {$bottom_edge - 0.6}] 1.0 $bottom_edge
tag en metal4 0.0 [expr {$bottom_edge - 0.3}]
tag vss metal1 0.0 0.0

select top cell
gds write pawl_core.gds
quit -noprompt
