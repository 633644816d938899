# lna_load: the tuned load of SURLY, built with the kit's device generators

# sizes, which the schematic must follow; Ct is retrimmed on the extraction
set ct_side 19.0
set rlo_segments {4 0.8}
set sw_fingers 80
set unit_side 25.0
# Magic's generator draws a 5.73 um segment's body 0.16 um shorter than its l, and the body must be
# 0.35 um long at least, so Rc's segments are 0.51 um
set rc_segments {3 0.51}
set rq_length 3.35
set rmb_length 3.5
set hold_segments {8 12.25}
if {$ct_side > $unit_side} {
    error "Ct's unit ($ct_side um) is larger than the array's ($unit_side um)"
}

crashbackups stop
units internal
snap internal
cellname create lna_load_build
load lna_load_build

# helpers, in um
proc um {value} { return [expr {round($value * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a box of half sizes dx dy around x y
proc pad {layer x y dx {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a device from the kit's generator, with its own origin at x y
proc place {device name parameters x y {flip ""}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $parameters]
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly urx ury
    load lna_load_build
    select cell $name
    if {$flip eq "sideways"} {
        sideways
        set llx [expr {-$urx}]
    }
    move to [expr {[um $x] + $llx}] [expr {[um $y] + $lly}]
    select clear
}

proc fet {name model width length fingers x y {more {}}} {
    place sky130_fd_pr__$model $name [dict merge [dict create w $width l $length nf $fingers guard 0] $more] $x $y
}
proc mim {name side x y {flip ""}} {
    place sky130_fd_pr__cap_mim_m3_1 $name [dict create w $side l $side] $x $y $flip
}

# straight res_high_po segments side by side; returns the x of each
proc resistor {name width segments x y} {
    lassign $segments count length
    place sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]] $name [dict create l $length nx $count guard 0] $x $y
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x + ($k - ($count - 1) / 2.0) * ($width + 0.48)}]
    }
    return $xs
}

# metal from one layer up to another over a box, with the vias between
proc stack {x1 y1 x2 y2 from to} {
    foreach level {1 2 3 4} metal {m1 m2 m3 m4} via {via1 via2 via3 {}} {
        if {$level < $from || $level > $to} continue
        rect $metal $x1 $y1 $x2 $y2
        if {$level < $to} {
            rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

# the heads of parallel segments on one side (1 top, -1 bottom), joined up to a metal; returns their inner and outer y
proc heads {xs width length y side to} {
    set near [expr {$y + $side * ($length / 2.0 - 0.025)}]
    set far [expr {$y + $side * ($length / 2.0 + 2.02)}]
    stack [expr {[lindex $xs 0] - $width / 2.0 + 0.02}] $near [expr {[lindex $xs end] + $width / 2.0 - 0.02}] $far 1 $to
    return [list $near $far]
}

proc via12 {x y} {
    pad m2 $x $y 0.14 0.16
    pad via1 $x $y 0.13
}

# substrate tap strip along its longer side: metal1 over its whole box, the contact inset at the ends
proc tap {x1 y1 x2 y2 {inset 0.3} {diffusion psd} {contact psc}} {
    rect m1 $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        lassign [list [expr {abs($x2 - $x1) / 2.0 - $inset}] 0.085 0.1 0] dx dy cut_x cut_y
    } else {
        lassign [list 0.085 [expr {abs($y2 - $y1) / 2.0 - $inset}] 0 0.1] dx dy cut_x cut_y
    }
    pad $diffusion $x $y [expr {$dx + 0.12}] [expr {$dy + 0.12}]
    pad $contact $x $y $dx $dy
    pad li $x $y [expr {$dx + 0.08}] $dy
    pad mcon $x $y [expr {$dx - $cut_x}] [expr {$dy - $cut_y}]
}

# floorplan
# A strip along the core's drain edge, in the core's x coordinates with its bottom edge at y = 0, so
# that it stacks on the core. From left to right: the divider, the four Cblk units with Rlo and the
# switch in a band above them, the drain bus at x = 0, Ct with Rq under it, Cc, Rc and Rmb, and the
# mode logic at the right edge. drain leaves the bottom and top edges at x = 0 on metal4, and vdd
# leaves the top edge beside it on Ct's bottom plate, so that the coil Ld closes across Ct.
set y_sw 29.0
set y_bot 0.33
set y_top [expr {$y_sw + 2.5}]
set height [expr {$y_top + 0.33}]
set bus_half 2.5
set x_t -0.5

# capacitor array
# Cblk left of the drain bus, Ct and Cc right of it. Each unit's bottom plate comes up to a metal4
# strip on one side, so the units next to the bus face it with their top plates, which the bus covers.
set half [expr {$unit_side / 2.0 + 0.93}]
set inner [expr {$unit_side / 2.0 + 0.535}]
set outer [expr {$unit_side / 2.0 - 0.925}]
set plate [expr {$unit_side / 2.0 - 0.195}]
set pitch_c [expr {2 * $half + 1.2}]
set y_row [expr {0.5 + $unit_side / 2.0 + 0.2}]
set row_top [expr {$y_row + $unit_side / 2.0 + 0.2}]
set x_cblk {}
foreach k {0 1 2 3} flip {sideways {} sideways {}} {
    set x [expr {-($bus_half - 1.0) - $inner - $k * $pitch_c}]
    lappend x_cblk $x
    mim cblk[expr {$k + 1}] $unit_side $x $y_row $flip
}
set ct_half [expr {$ct_side / 2.0 + 0.2}]
set x_ct [expr {$bus_half - 1.0 + $ct_side / 2.0 + 0.535}]
set y_ct [expr {$y_top - 0.6 - $ct_half}]
mim ct $ct_side $x_ct $y_ct
set x_cc [expr {$x_ct + $ct_side / 2.0 + 0.93 + 1.2 + $half}]
set y_cc 16.0
mim cc $unit_side $x_cc $y_cc

# lo_mid: the Cblk bottom plates joined across their gaps
foreach a [lrange $x_cblk 0 2] b [lrange $x_cblk 1 3] {
    rect m3 [expr {$b + $half - 0.1}] [expr {$y_row - $unit_side / 2.0 - 0.2}] [expr {$a - $half + 0.1}] $row_top
}

# drain: the bus at x = 0 from edge to edge, a bus along the Cblk top plates, clear of their strips
# and below the band's tracks, and one under Ct and Cc to Cc's
set x_cblk4 [lindex $x_cblk end]
rect m4 -$bus_half 0 $bus_half $height
set y_drain [expr {$row_top + 0.24}]
rect m4 [expr {$x_cblk4 - $inner}] $y_drain 0 [expr {$y_drain + 1.16}]
foreach x $x_cblk flip {1 -1 1 -1} {
    rect m4 [expr {$x - ($flip > 0 ? $outer : $inner)}] [expr {$y_row + $plate - 0.2}] \
        [expr {$x + ($flip > 0 ? $inner : $outer)}] [expr {$y_drain + 0.1}]
}
rect m4 0 0 [expr {$x_cc + $outer}] 3.0
rect m4 [expr {$x_cc - $inner + 0.5}] 2.9 [expr {$x_cc + $outer - 0.5}] [expr {$y_cc - $plate + 0.1}]

# vdd: Ct's bottom plate up to the top edge beside the drain bus (the logic's rail comes from Ct's strip)
rect m3 [expr {$bus_half + 0.5}] [expr {$y_ct + $ct_half - 0.5}] [expr {$bus_half + 6.5}] $height
set x_vdd_pin [expr {$bus_half + 3.5}]

# Rq under Ct, from the drain bus under it to Ct's bottom plate
set x_rq [expr {$bus_half + 2.5}]
set y_rq [expr {$y_ct - $ct_half - $rq_length / 2.0 - 2.02}]
resistor rq 2.85 [list 1 $rq_length] $x_rq $y_rq
heads $x_rq 2.85 $rq_length $y_rq 1 3
lassign [heads $x_rq 2.85 $rq_length $y_rq -1 4] near far
rect m4 [expr {$x_rq - 1.4}] 2.5 [expr {$x_rq + 1.4}] [expr {$far + 0.3}]

# divider at the left edge, joined at alternate ends, both ends on top: vss on the left, hold on the right
lassign $hold_segments hold_count hold_length
set body [expr {$hold_length / 2.0 - 0.08}]
set hold_rpm [expr {$hold_count * 0.415 + 0.22}]
set x_div [expr {$x_cblk4 - $half - 0.3 - $hold_rpm}]
set x_min [expr {$x_div - $hold_rpm + 0.46 - 0.48 - 0.205 - 0.035}]
set y_div [expr {$y_sw + 0.9 - 1.615 - $body}]
set hold_heads [resistor hold 0.35 $hold_segments $x_div $y_div]
for {set k 0} {$k < $hold_count - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    rect m1 [expr {[lindex $hold_heads $k] - 0.125}] [expr {$y_div + $side * ($body + 1.1)}] \
        [expr {[lindex $hold_heads [expr {$k + 1}]] + 0.125}] [expr {$y_div + $side * ($body + 2.13)}]
}
set y_ends [expr {$y_div + $body + 0.6}]
rect m1 $x_min [expr {$y_ends - 0.16}] [expr {[lindex $hold_heads 0] + 0.145}] [expr {$y_ends + 0.16}]
set x_hold [lindex $hold_heads end]
pad m1 $x_hold $y_ends 0.145 0.16
via12 $x_hold $y_ends
pad m2 $x_hold $y_ends 0.19
pad m3 $x_hold $y_ends 0.3
pad via2 $x_hold $y_ends 0.14

# band over the Cblk units: Rlo, its lower heads on the Cblk bottom plates, then the switch
lassign $rlo_segments rlo_count rlo_length
set rlo_left [expr {$x_div + $hold_rpm + 0.84 + 0.2}]
set x_rlo [expr {$rlo_left + ($rlo_count * 6.21 - 0.48) / 2.0}]
set y_rlo [expr {$row_top + $rlo_length / 2.0 + 2.02}]
set rlo_heads [resistor rlo 5.73 $rlo_segments $x_rlo $y_rlo]
heads $rlo_heads 5.73 $rlo_length $y_rlo -1 3
set rlo_right [expr {[lindex $rlo_heads end] + 5.73 / 2.0 - 0.02}]
rect m3 [expr {$rlo_left + 0.02}] [expr {$row_top - 0.3}] $rlo_right [expr {$row_top + 0.3}]
heads $rlo_heads 5.73 $rlo_length $y_rlo 1 2

# switch row, a tied-off dummy at each end
set pitch 0.48
set sw_left [expr {$x_div + 32.5}]
set sw_right [expr {$sw_left + $sw_fingers * $pitch + 0.29}]
set x_sw [expr {($sw_left + $sw_right) / 2.0}]
set dummies [list [expr {$sw_left - 0.885}] [expr {$sw_right + 0.885}]]
fet sw nfet_01v8 2.0 0.15 $sw_fingers $x_sw $y_sw {min_allc 0}
foreach x $dummies side {left right} {
    fet dummy_$side nfet_01v8 2.0 0.15 1 $x $y_sw
}

# gate contacts at both ends of every finger, joined by poly, li and metal1 bars
set bar_left [expr {$sw_left + 0.22}]
set bar_right [expr {$sw_right - 0.22}]
foreach side {1 -1} {
    rect poly $bar_left [expr {$y_sw + $side * 1.11}] $bar_right [expr {$y_sw + $side * 1.44}]
    rect li $bar_left [expr {$y_sw + $side * 1.19}] $bar_right [expr {$y_sw + $side * 1.36}]
    rect m1 $bar_left [expr {$y_sw + $side * 1.16}] $bar_right [expr {$y_sw + $side * 1.46}]
}

# strips: sources to the upper bus, drains to the lower
for {set k 0} {$k <= $sw_fingers} {incr k} {
    set s [expr {$sw_left + 0.145 + $k * $pitch}]
    pad m1 $s $y_sw 0.13 1.0
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    pad via1 $s [expr {$y_sw + $side * 0.45}] 0.13 0.26
}
foreach side {1 -1} {
    rect m2 $sw_left [expr {$y_sw + $side * 0.15}] $sw_right [expr {$y_sw + $side * 0.75}]
}

# sw_gate: both bars up to metal3 at their ends, joined over the upper bar and on to the logic
set x_gates [list [expr {$bar_left + 0.25}] [expr {$bar_right - 0.25}]]
foreach x $x_gates {
    foreach side {1 -1} {
        set y [expr {$y_sw + $side * 1.31}]
        pad m2 $x $y 0.25 0.23
        pad via1 $x $y 0.13
        pad via2 $x $y 0.14
    }
    rect m3 [expr {$x - 0.3}] [expr {$y_sw - 1.61}] [expr {$x + 0.3}] [expr {$y_sw + 1.75}]
}
set y_gate_track [expr {$y_sw + 1.4}]
rect m3 [lindex $x_gates 0] [expr {$y_sw + 1.05}] [expr {$x_t + 0.3}] [expr {$y_sw + 1.75}]
# hold from the divider's end over the band
set y_hold_track [expr {$y_sw + 2.25}]
rect m3 [expr {$x_hold - 0.3}] $y_ends [expr {$x_hold + 0.3}] [expr {$y_hold_track + 0.2}]
rect m3 [expr {$x_hold - 0.3}] [expr {$y_hold_track - 0.2}] [expr {$x_t + 0.3}] [expr {$y_hold_track + 0.2}]

# sw_node: the lower bus on to Rlo's upper heads, and the divider's middle join; a metal3 strap
# between the gate ends carries the shunt current along the row
set y_node [expr {$y_sw + 0.9}]
set strap_left [expr {[lindex $x_gates 0] + 0.6}]
set strap_right [expr {[lindex $x_gates 1] - 0.6}]
rect m3 $strap_left [expr {$y_sw - 1.3}] $strap_right [expr {$y_sw + 0.75}]
rect via2 [expr {$strap_left + 0.1}] [expr {$y_sw - 0.59}] [expr {$strap_right - 0.1}] [expr {$y_sw - 0.31}]
rect m2 [expr {$rlo_right - 1.0}] [expr {$y_sw - 0.75}] $sw_left [expr {$y_sw - 0.15}]
rect m2 [expr {$rlo_right - 1.0}] [expr {$y_sw - 0.75}] [expr {$sw_left - 0.3}] $y_node
set x_tap [expr {([lindex $hold_heads [expr {$hold_count / 2 - 1}]] + [lindex $hold_heads [expr {$hold_count / 2}]]) / 2.0}]
set y_tap [expr {$y_div + $body + 1.615}]
via12 $x_tap $y_tap
rect m2 [expr {$x_tap - 0.14}] [expr {$y_tap - 0.16}] [expr {$rlo_left + 1.0}] [expr {$y_tap + 0.16}]

# switch sources up to the ring above, the dummies too
set plate_left [expr {$sw_left + 1.3}]
set plate_right [expr {$sw_right - 1.3}]
rect m2 $plate_left [expr {$y_sw + 0.15}] $plate_right [expr {$y_top + 0.2}]
rect via1 [expr {$plate_left + 0.1}] [expr {$y_top - 0.13}] [expr {$plate_right - 0.1}] [expr {$y_top + 0.13}]
foreach x $dummies {
    rect m1 [expr {$x - 0.385}] [expr {$y_sw - 1.46}] [expr {$x + 0.385}] $y_top
}

# sw_gate and hold down to metal2 beside the drain bus, under Ct's bottom plate and on to the logic
foreach y [list $y_gate_track $y_hold_track] {
    pad via2 $x_t $y 0.14
    pad m3 $x_t $y 0.3 0.2
}

# Rc from Cc's bottom plate to rf_out
lassign $rc_segments rc_count rc_length
set rc_width [expr {$rc_count * 6.21 - 0.48}]
set x_rc [expr {$x_cc + $half + 0.5 + $rc_width / 2.0}]
set y_rc 8.0
set rc_heads [resistor rc 5.73 $rc_segments $x_rc $y_rc]
lassign [heads $rc_heads 5.73 $rc_length $y_rc -1 3] near far
rect m3 [expr {$x_cc + $half - 0.5}] $far [expr {[lindex $rc_heads 0] + 0.5}] $near
lassign [heads $rc_heads 5.73 $rc_length $y_rc 1 2] rf_low rf_high
set x_max 147.575
set y_rf_out [expr {($rf_low + $rf_high) / 2.0}]
rect m2 [lindex $rc_heads end] $rf_low [expr {[lindex $rc_heads end] + 4.0}] $rf_high
rect m2 [lindex $rc_heads end] [expr {$y_rf_out - 0.25}] $x_max [expr {$y_rf_out + 0.25}]

# Rmb from rf_out down to vb_mix
set x_rmb [expr {$x_max - 2.0}]
set rmb_body [expr {$rmb_length / 2.0 - 0.08}]
set y_rmb 5.0
resistor rmb 0.35 [list 1 $rmb_length] $x_rmb $y_rmb
foreach side {-1 1} {
    pad m1 $x_rmb [expr {$y_rmb + $side * ($rmb_body + 0.6)}] 0.145 0.16
    via12 $x_rmb [expr {$y_rmb + $side * ($rmb_body + 0.6)}]
}
rect m2 [expr {$x_rmb - 0.14}] [expr {$y_rmb + $rmb_body + 0.4}] [expr {$x_rmb + 0.14}] [expr {$y_rf_out + 0.25}]
set y_vb_mix [expr {$y_rmb - $rmb_body - 0.6}]
rect m2 [expr {$x_rmb - 0.14}] [expr {$y_vb_mix - 0.2}] $x_max [expr {$y_vb_mix + 0.2}]

# mode logic
# pfets under the vdd rail, nfets over the vss rail, metal3 tracks between them: {model w l gate left right}
set logic {
    {pfet_01v8 1 0.35 gain_lo vdd gain_lo_b} {nfet_01v8 0.5 0.35 gain_lo vss gain_lo_b}
    {pfet_01v8 1 0.35 en vdd low_b} {nfet_01v8 1 0.35 en low_stack low_b}
    {pfet_01v8 1 0.35 gain_lo vdd low_b} {nfet_01v8 1 0.35 gain_lo low_stack vss}
    {pfet_01v8 2 0.35 low_b vdd sw_gate} {nfet_01v8 1 0.35 low_b vss sw_gate}
    {pfet_01v8 1 0.35 en vdd high_b} {nfet_01v8 1 0.35 en high_stack high_b}
    {pfet_01v8 1 0.35 gain_lo_b vdd high_b} {nfet_01v8 1 0.35 gain_lo_b high_stack vss}
    {pfet_01v8 1 0.35 high_b vdd hold} {nfet_01v8 0.5 0.35 high_b vss hold}
}
set tracks {hold sw_gate low_b low_stack high_b high_stack gain_lo_b en gain_lo}
set y_vss 15.2
set y_ntop [expr {$y_vss + 3.0}]
set track_y {}
foreach net $tracks {
    dict set track_y $net [expr {$y_ntop + 1.0 + [dict size $track_y] * 0.7}]
}
set y_pbot [expr {[dict get $track_y gain_lo] + 1.1}]
set y_vdd [expr {$y_pbot + 3.0}]

# a metal2 stub from a pin to its rail or track
proc stub {net x y} {
    global y_vss y_vdd track_y track_x
    if {$net in {vss vdd}} {
        set t [set y_$net]
    } else {
        set t [dict get $track_y $net]
        pad via2 $x $t 0.14
        dict lappend track_x $net $x
    }
    rect m2 [expr {$x - 0.14}] [expr {min($y, $t) - 0.19}] [expr {$x + 0.14}] [expr {max($y, $t) + 0.19}]
}

set x_logic 128.0
set column 0
foreach {upper lower} $logic {
    set x [expr {$x_logic + 2.0 * $column}]
    foreach spec [list $upper $lower] row {p n} {
        lassign $spec model width length gate left right
        set reach [expr {($length + 0.29) / 2.0}]
        set x_gate [expr {$x - $reach - 0.48}]
        if {$row eq "p"} {
            lassign [list [expr {$y_pbot + $width / 2.0}] [expr {$y_pbot - 0.335}] [expr {$y_pbot + $width + 0.32}]] y tab_y far_y
        } else {
            lassign [list [expr {$y_ntop - $width / 2.0}] [expr {$y_ntop + 0.29}] [expr {$y_ntop - $width - 0.275}]] y tab_y far_y
        }
        fet logic$column$row $model $width $length 1 $x $y
        rect m1 [expr {$x_gate - 0.16}] [expr {$tab_y - 0.13}] [expr {$x + 0.155}] [expr {$tab_y + 0.13}]
        pad m1 $x $far_y 0.2 0.115
        via12 $x_gate $tab_y
        stub $gate $x_gate $tab_y
        foreach net [list $left $right] side {-1 1} {
            set s [expr {$x + $side * $reach}]
            pad m1 $s $y 0.13 [expr {$width / 2.0}]
            via12 $s $y
            stub $net $s $y
        }
    }
    incr column
}
set x_logic_end $x

# sw_gate and hold from the band down to their tracks, left of the logic
set x_rail [expr {$x_logic - 1.0}]
foreach net {sw_gate hold} x [list [expr {$x_rail - 7.0}] [expr {$x_rail - 6.3}]] y [list $y_gate_track $y_hold_track] h {0.35 0.2} {
    set t [dict get $track_y $net]
    rect m2 [expr {$x_t - 0.3}] [expr {$y - $h}] [expr {$x + 0.14}] [expr {$y + $h}]
    rect m2 [expr {$x - 0.14}] [expr {$t - 0.19}] [expr {$x + 0.14}] [expr {$y + $h}]
    pad via2 $x $t 0.14
    dict lappend track_x $net $x
}

# rails: vss out to the ring, vdd up to the metal4 rail from Ct
rect nwell [expr {$x_logic - 1.6}] [expr {$y_pbot - 0.75}] [expr {$x_logic_end + 1.2}] [expr {$y_vdd + 0.6}]
tap [expr {$x_rail - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.2}] 0.3 nsd nsc
rect m2 $x_rail [expr {$y_vdd - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.2}]
rect via1 [expr {$x_rail + 0.1}] [expr {$y_vdd - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vdd + 0.13}]
rect via2 [expr {$x_rail + 0.1}] [expr {$y_vdd - 0.14}] [expr {$x_logic_end + 0.7}] [expr {$y_vdd + 0.14}]
rect m3 $x_rail [expr {$y_vdd - 0.3}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.3}]
rect m3 $x_rail [expr {$y_vdd - 0.3}] [expr {$x_rail + 1.6}] [expr {$y_vdd + 1.2}]
rect m4 $x_rail [expr {$y_vdd - 0.3}] [expr {$x_rail + 1.6}] [expr {$y_vdd + 1.2}]
rect via3 [expr {$x_rail + 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_rail + 1.45}] [expr {$y_vdd + 1.05}]
rect m4 [expr {$x_ct + $ct_side / 2.0 + 0.43}] [expr {$y_cc + $unit_side / 2.0 + 0.45}] [expr {$x_rail + 1.6}] [expr {$y_vdd + 1.2}]
tap [expr {$x_rail - 0.2}] [expr {$y_vss - 0.2}] [expr {$x_max - 1.0}] [expr {$y_vss + 0.2}]
rect m1 [expr {$x_max - 1.0}] [expr {$y_vss - 0.2}] $x_max [expr {$y_vss + 0.2}]
rect m2 $x_rail [expr {$y_vss - 0.2}] $x_max [expr {$y_vss + 0.2}]
rect via1 [expr {$x_rail + 0.1}] [expr {$y_vss - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vss + 0.13}]

# tap ring
tap $x_min [expr {$y_bot - 0.2}] $x_max [expr {$y_bot + 0.2}]
tap $x_min [expr {$y_top - 0.2}] $x_max [expr {$y_top + 0.2}]
foreach x [list $x_min $x_max] {
    tap [expr {$x - 0.2}] [expr {$y_bot + 0.2}] [expr {$x + 0.2}] [expr {$y_top - 0.2}] 0.6
}

# tracks, en and gain_lo out to the right edge
dict lappend track_x en $x_max
dict lappend track_x gain_lo $x_max
foreach net $tracks {
    set xs [dict get $track_x $net]
    set t [dict get $track_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$t - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.17}]
}

# flatten, then label the ports in the subcircuit's order and the probed inner nets
flatten lna_load
load lna_load
set labels [list \
    drain m4 0.0 [expr {$height - 0.3}] \
    rf_out m2 [expr {$x_max - 0.3}] $y_rf_out \
    vb_mix m2 [expr {$x_max - 0.3}] $y_vb_mix \
    en m3 [expr {$x_max - 0.3}] [dict get $track_y en] \
    gain_lo m3 [expr {$x_max - 0.3}] [dict get $track_y gain_lo] \
    vdd m3 $x_vdd_pin [expr {$height - 0.3}] \
    vss m1 [expr {$x_max + 0.15}] $y_row \
    sw_node m2 [expr {$sw_left - 1.0}] [expr {$y_sw - 0.45}] \
    sw_gate m3 $x_sw $y_gate_track]
set index 1
foreach {name layer x y} $labels {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index <= 7} {
        port make $index
    }
    incr index
}
gds write build/gds/lna_load.gds

# port places, in um, for the macro that places this cell
set places [open build/gds/lna_load.ports w]
foreach {name layer x y} [lrange $labels 0 27] {
    puts $places "$name $layer $x $y"
}
close $places
quit -noprompt
