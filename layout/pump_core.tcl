# ----------------------------------------------------------------------------
# pump_core.tcl  four-stage pump core drawn with the kit generators
# ----------------------------------------------------------------------------

# -------------------------------------------------------------- variables ---
set gate_l        0.15
set nfet_w        3.0      ;# finger width, W = 6 in two fingers
set nfet_nf       2
set pfet_w        6.0      ;# finger width, W = 24 in four fingers
set pfet_nf       4

set plate_side    27.24    ;# MIM unit of 1.5 pF
set plain_units   2        ;# units on each plate of stages 1 and 2
set series_units  4        ;# units in each half of a stacked plate, stages 3 and 4

# node, MIM side, units in parallel, single or two in series to vss
set decoupling {
    v1  21  1  single
    v2  30  1  series
    v3  30  1  series
}

set mim_gap       1.2      ;# between MIM units and columns (capm.2b)
set stage_gap     3.0
set column_offset 3.0      ;# switch columns each side of the stage centre
set gds_out       build/gds/pump_core.gds
if {[info exists env(PUMP_CORE_GDS)]} {set gds_out $env(PUMP_CORE_GDS)}

# ------------------------------------------------------------------ helpers ---
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
               [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# Contact with its two metals; pads grow past the cut border to meet the
# one-direction enclosure rules (via.5a, via2.4a, m3.4, m5.3) and the metal3
# minimum area at a via stack.
array set via_rule {
    mcon {locali metal1 0.17 0.00 0.06}
    via1 {metal1 metal2 0.26 0.06 0.06}
    via2 {metal2 metal3 0.28 0.06 0.11}
    via3 {metal3 metal4 0.32 0.09 0.09}
    via4 {metal4 metal5 1.18 0.00 0.15}
}

proc via {type x y {width 0} {height 0}} {
    global via_rule
    lassign $via_rule($type) lower upper size lower_pad upper_pad
    set hw [expr {max($width, $size) / 2.0}]
    set hh [expr {max($height, $size) / 2.0}]
    set p [expr {$lower_pad}]
    rect $lower [expr {$x - $hw - $p}] [expr {$y - $hh - $p}] [expr {$x + $hw + $p}] [expr {$y + $hh + $p}]
    set p [expr {$upper_pad}]
    rect $upper [expr {$x - $hw - $p}] [expr {$y - $hh - $p}] [expr {$x + $hw + $p}] [expr {$y + $hh + $p}]
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc stack {x y from to} {
    set vias {mcon via1 via2 via3 via4}
    foreach type [lrange $vias $from [expr {$to - 1}]] {via $type $x $y}
}

proc place {cell x y {orient ""}} {
    set at [list child 0 0 parent [grid $x]um [grid $y]um]
    if {$orient eq ""} {getcell $cell {*}$at} else {getcell $cell $orient {*}$at}
}

proc cell_box {cell} {
    load $cell
    select top cell
    set values [lmap v [box values] {magic::i2u $v}]
    select clear
    return $values
}

# Ring of li on a centre-line box with metal1 over it
proc ring_metal {x0 y0 x1 y1 width} {
    set h [expr {$width / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect metal1 [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect mcon   [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# ------------------------------------------------------ switch transistors ---
# Each device is drawn with its inner side (gates) towards +x. The plate
# strips meet an m2 strap that ends on the outer m3 line, the well-side
# strips an m2 strap on the guard ring, and the alternating gate contacts
# two m1 bars that climb to the inner m3 line.
set gate_line 2.1

proc switch_device {cell kind w nf gate_offset plate_y well_y} {
    global gate_l gate_line
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] \
        [list w $w l $gate_l nf $nf guard 1 viagl 70 viagb 70]]
    set ring_x [magic::i2u [lindex [property FIXED_BBOX] 0]]

    # diffusion straps
    set pitch [expr {$gate_l + 0.33}]
    set plate_xs {}
    set well_xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            via via1 $x $plate_y 0.26 0.5
            lappend plate_xs $x
        } else {
            via via1 $x $well_y 0.26 0.5
            lappend well_xs $x
        }
    }
    rect metal2 -$gate_line [expr {$plate_y - 0.25}] [expr {[lindex $plate_xs end] + 0.13}] [expr {$plate_y + 0.25}]
    via via2 -$gate_line $plate_y
    rect metal2 [expr {$ring_x - 0.13}] [expr {$well_y - 0.25}] [expr {[lindex $well_xs end] + 0.13}] [expr {$well_y + 0.25}]
    via via1 $ring_x $well_y 0.26 0.5

    # gate bars
    set gate_y [expr {$w / 2.0 + $gate_offset}]
    set first [expr {-($nf - 1) / 2.0 * $pitch}]
    foreach {x y} [list [expr {$first + $pitch}] $gate_y  $first -$gate_y] {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] $gate_line [expr {$y + 0.115}]
        stack $gate_line $y 1 3
    }
    return [list $ring_x [magic::i2u [lindex [property FIXED_BBOX] 1]] $gate_y]
}

lassign [switch_device pump_nfet sky130_fd_pr__nfet_01v8_lvt $nfet_w $nfet_nf 0.275 0.6 -0.6] \
    nring_x nring_y ngate_y
lassign [switch_device pump_pfet sky130_fd_pr__pfet_01v8 $pfet_w $pfet_nf 0.32 1.5 -1.5] \
    pring_x pring_y pgate_y

# ---------------------------------------------------------- switch block ---
# One stage: both nfets in an isolated p-well on vin, both pfets in the
# n-well of the deep n-well ring on vout. Column B is column A mirrored.
set xc        $column_offset
set tub_edge  0.265                                  ;# guard ring centre to well edge
set hole_top  [expr {-$nring_y + $tub_edge + 0.6}]
set pfet_y    [expr {$hole_top - $pring_y + $tub_edge}]
set hole_x    [expr {$xc - $nring_x + $tub_edge + 0.5}]
set hole_bot  [expr {$nring_y - $tub_edge - 0.5}]
set dnw_x     [expr {$hole_x + 1.03}]
set dnw_bot   [expr {$hole_bot - 1.03}]
set dnw_top   [expr {$pfet_y - $pring_y + $tub_edge + 0.5}]
set tap_x     [expr {$dnw_x + 0.03}]
set tap_top   [expr {$dnw_top + 0.03}]
set tap_bot   [expr {$dnw_bot - 0.03}]
set inner_x   [expr {$xc - $gate_line}]
set outer_x   [expr {$xc + $gate_line}]
set vin_y     [expr {$hole_bot - 0.05}]
set plate_end [expr {$tap_bot + 0.2}]
set cross_y   {3.0 2.2}

load pump_switches
box values -${dnw_x}um ${dnw_bot}um ${dnw_x}um ${dnw_top}um
sky130::deep_nwell_draw
rect nwell -$dnw_x $hole_top $dnw_x $dnw_top
rect pwell -$hole_x $hole_bot $hole_x $hole_top
ring_metal -$tap_x $tap_bot $tap_x $tap_top 0.29

place pump_nfet -$xc 0
place pump_nfet  $xc 0 h
place pump_pfet -$xc $pfet_y
place pump_pfet  $xc $pfet_y h

foreach side {-1 1} {
    # pfet well strap out to the tub ring
    set y [expr {$pfet_y - 1.5}]
    rect metal2 [expr {$side * ($tap_x + 0.19)}] [expr {$y - 0.25}] [expr {$side * ($xc - $pring_x)}] [expr {$y + 0.25}]
    via via1 [expr {$side * $tap_x}] $y 0.26 0.5

    # nfet guard ring down to the vin bus
    rect metal1 [expr {$side * $xc - 0.19}] $vin_y [expr {$side * $xc + 0.19}] $nring_y
    via via1 [expr {$side * $xc}] $vin_y 0.26 0.5

    # gate and plate lines
    rect metal3 [expr {$side * $inner_x - 0.2}] [expr {-$ngate_y - 0.2}] \
                [expr {$side * $inner_x + 0.2}] [expr {$pfet_y + $pgate_y + 0.2}]
    rect metal3 [expr {$side * $outer_x - 0.2}] [expr {$plate_end - 0.21}] \
                [expr {$side * $outer_x + 0.2}] [expr {$pfet_y + 1.5 + 0.2}]
    via via3 [expr {$side * $outer_x}] $plate_end
}
rect metal2 [expr {-$tap_x - 1.0}] [expr {$vin_y - 0.25}] [expr {$xc + 0.19}] [expr {$vin_y + 0.25}]

# cross-coupling: each plate joins its own drains to the other gates
lassign $cross_y y_a y_b
foreach {x0 x1 y} [list -$outer_x $inner_x $y_a  -$inner_x $outer_x $y_b] {
    rect metal4 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    via via3 $x0 $y
    via via3 $x1 $y
}

# -------------------------------------------------------------- MIM units ---
proc mim_cell {side} {
    set cell pump_mim_[string map {. p} $side]
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side nx 1 ny 1]]
    lassign [cell_box $cell] x0 y0 x1 y1
    return [list $cell [expr {($x1 - $x0) / 2.0}] [expr {($y1 - $y0) / 2.0}]]
}

# Offsets of the generator's MIM unit from its bounding box: top-plate m4
# from the plate side (0.395) and from the contact side (1.855), bottom
# contact m4 strip 0.02 to 0.5 in from the contact side.
proc plate_span {cx hw flip} {
    if {$flip} {return [list [expr {$cx - $hw + 1.855}] [expr {$cx + $hw - 0.395}]]}
    return [list [expr {$cx - $hw + 0.395}] [expr {$cx + $hw - 1.855}]]
}
proc strip_span {cx hw flip} {
    if {$flip} {return [list [expr {$cx - $hw + 0.02}] [expr {$cx - $hw + 0.5}]]}
    return [list [expr {$cx + $hw - 0.5}] [expr {$cx + $hw - 0.02}]]
}

# A column of units hanging from top (or standing on it when rising), with
# the bottom plates joined in m3 and m4 across the gaps.
proc column {unit cx top rows flip {rising 0}} {
    global mim_gap
    lassign $unit cell hw hh
    set pitch [expr {2 * $hh + $mim_gap}]
    set sign [expr {$rising ? 1 : -1}]
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$top + $sign * ($hh + $r * $pitch)}]
        place $cell $cx $cy [expr {$flip ? "h" : ""}]
        if {$r > 0} {
            set edge [expr {$cy - $sign * $hh}]
            rect metal3 [expr {$cx - $hw}] $edge [expr {$cx + $hw}] [expr {$edge - $sign * $mim_gap}]
        }
    }
    set far [expr {$top + $sign * ($rows * $pitch - $mim_gap)}]
    lassign [strip_span $cx $hw $flip] s0 s1
    rect metal4 $s0 [expr {$top + $sign * 0.06}] $s1 [expr {$far - $sign * 0.06}]
    return $far
}

# m4 bridge from the bottom contact of one column to the top plates of the
# next; the two columns are mim_gap apart.
proc bridge {strip_column_cx plate_column_cx hw top far flip} {
    if {$flip} {
        set x0 [expr {$strip_column_cx - $hw + 0.5}]
        set x1 [expr {$plate_column_cx + $hw - 0.995}]
    } else {
        set x0 [expr {$strip_column_cx + $hw - 0.5}]
        set x1 [expr {$plate_column_cx - $hw + 0.995}]
    }
    set sign [expr {$far > $top ? 1 : -1}]
    rect metal4 $x0 [expr {$top + $sign * 0.395}] $x1 [expr {$far - $sign * 0.395}]
}

# ------------------------------------------------------------------ top ---
set plate_unit [mim_cell $plate_side]
lassign $plate_unit - hw hh
foreach {node side count kind} $decoupling {set decap_unit($side) [mim_cell $side]}

load pump_core
set array_top 0.0
set bus1      {3.0 6.0}
set bus2      {7.0 10.0}
set block_y   [expr {[lindex $bus2 1] + 2.0 - $tap_bot + 0.5}]

set x 0.0
set stage_x {}
foreach stage {1 2 3 4} {
    set stacked [expr {$stage > 2}]
    set columns [expr {$stacked ? 4 : 2}]
    set width [expr {$columns * 2 * $hw + ($columns - 1) * $mim_gap}]
    set cx [expr {$x + $width / 2.0}]
    lappend stage_x $cx
    place pump_switches $cx $block_y

    # plate arrays, B the mirror of A
    set inner_cx [expr {$mim_gap / 2.0 + $hw}]
    set rows [expr {$stacked ? $series_units : $plain_units}]
    foreach side {-1 1} flip {1 0} {
        set upper [expr {$cx + $side * $inner_cx}]
        set far [column $plate_unit $upper $array_top $rows $flip]
        set outer $upper
        if {$stacked} {
            set outer [expr {$upper + $side * (2 * $hw + $mim_gap)}]
            column $plate_unit $outer $array_top $rows $flip
            bridge $upper $outer $hw $array_top $far $flip
        }

        # plate line from the switch block
        set px [expr {$cx + $side * $outer_x}]
        rect metal4 [expr {$px - 0.5}] [expr {$far + $hh}] [expr {$px + 0.5}] [expr {$block_y + $plate_end}]

        # drive drop to its bus
        lassign [strip_span $outer $hw $flip] s0 s1
        if {$side < 0} {set bus $bus1} else {set bus $bus2}
        set wide [expr {$side < 0 ? $s0 + 3.0 : $s1 - 3.0}]
        rect metal4 $s0 -0.06 $s1 1.0
        rect metal4 $s0 0.6 $wide [lindex $bus 1]
        via via3 [expr {($s0 + $wide) / 2.0}] [expr {[::tcl::mathop::+ {*}$bus] / 2.0}] 2.0 2.0
    }
    set x [expr {$x + $width + $stage_gap}]
}
set right_edge [expr {$x - $stage_gap}]

# drive buses
foreach bus [list $bus1 $bus2] {
    rect metal3 -2.0 [lindex $bus 0] [expr {$right_edge + 2.0}] [lindex $bus 1]
}

# --------------------------------------------------------- stage nodes ---
set node_y [expr {$block_y + $vin_y}]
set node_wires {}
set previous [expr {[lindex $stage_x 0] - $tap_x - 5.0}]
foreach cx $stage_x {
    set start [expr {$cx - $tap_x - 1.0}]
    rect metal2 $previous [expr {$node_y - 0.25}] $start [expr {$node_y + 0.25}]
    lappend node_wires [expr {($previous + $start) / 2.0}]
    set previous [expr {$cx + $tap_x}]
    via via1 $previous $node_y 0.26 0.5
}
rect metal2 $previous [expr {$node_y - 0.25}] [expr {$previous + 4.0}] [expr {$node_y + 0.25}]
lappend node_wires [expr {$previous + 3.0}]

# ------------------------------------------------------------ decoupling ---
set ring_top_y [expr {$block_y + $tap_top}]
set decap_base [expr {$block_y + $dnw_top + 4.0}]
set vss_drops {}
set decap_right 0.0
foreach {node side count kind} $decoupling {
    set unit $decap_unit($side)
    lassign $unit - dhw dhh
    set cx [lindex $stage_x [expr {[string index $node 1] - 1}]]
    set ux [expr {max($cx + 0.73, $decap_right + $dhw + $stage_gap)}]
    set far [column $unit $ux $decap_base $count 0 1]
    set bottom_cx $ux
    if {$kind eq "series"} {
        set bottom_cx [expr {$ux + 2 * $dhw + $mim_gap}]
        column $unit $bottom_cx $decap_base $count 0 1
        bridge $ux $bottom_cx $dhw $decap_base $far 0
    }
    set decap_right [expr {$bottom_cx + $dhw}]

    # node tap from the stage ring
    set tx $cx
    lassign [plate_span $ux $dhw 0] p0 p1
    if {$tx < $p0 + 0.5 || $tx > $p1 - 0.5} {error "decoupling of $node does not reach its stage ring"}
    stack $tx $ring_top_y 1 4
    rect metal4 [expr {$tx - 0.5}] $ring_top_y [expr {$tx + 0.5}] [expr {$far - $dhh}]
    lappend vss_drops [list {*}[strip_span $bottom_cx $dhw 0] $far]
}

# ------------------------------------------------------- substrate ring ---
select top cell
lassign [lmap v [box values] {magic::i2u $v}] bx0 by0 bx1 by1
select clear
set sub_x0 [expr {$bx0 - 3.0}]
set sub_y0 [expr {$by0 - 3.0}]
set sub_x1 [expr {$bx1 + 3.0}]
set sub_y1 [expr {$by1 + 3.0}]
box values [grid $sub_x0]um [grid $sub_y0]um [grid $sub_x1]um [grid $sub_y1]um
sky130::subconn_guard_draw
ring_metal $sub_x0 $sub_y0 $sub_x1 $sub_y1 0.6

foreach drop $vss_drops {
    lassign $drop s0 s1 far
    rect metal4 $s0 [expr {$far - 0.06}] $s1 [expr {$far + 0.6}]
    rect metal4 [expr {$s0 - 2.0}] [expr {$far + 0.6}] $s1 $sub_y1
    stack [expr {$s0 - 1.0}] $sub_y1 1 4
}

# ------------------------------------------------------------------ ports ---
proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}
foreach name {v0 v1 v2 v3 vout} wx $node_wires {
    port_label $name metal2 $wx $node_y
}
port_label drive1 metal3 -1.0 [expr {[::tcl::mathop::+ {*}$bus1] / 2.0}]
port_label drive2 metal3 -1.0 [expr {[::tcl::mathop::+ {*}$bus2] / 2.0}]
port_label vss    metal1 [expr {($sub_x0 + $sub_x1) / 2.0}] [expr {$sub_y0 + 0.2}]

# -------------------------------------------------------------------- GDS ---
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "pump_core: [format %.2f [expr {$sub_x1 - $sub_x0}]] x [format %.2f [expr {$sub_y1 - $sub_y0}]] um,\
 deep n-well [format %.3f [expr {2 * $dnw_x}]] x [format %.3f [expr {$dnw_top - $dnw_bot}]] um,\
 p-well [format %.3f [expr {2 * $hole_x}]] x [format %.3f [expr {$hole_top - $hole_bot}]] um"
quit -noprompt
