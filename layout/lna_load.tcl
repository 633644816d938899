# lna_load: the tuned load of SURLY, built with the kit's device generators

# sizes, which the schematic must follow; Ct is retrimmed on the extraction
set ct_side 19.7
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

# capacitor array
# Ct and Cc in the bottom row, Cblk above. The left column faces its bottom plate strips west and the
# right column east, so every top plate joins one metal4 sheet, the drain.
set half [expr {$unit_side / 2.0 + 0.93}]
set xa 0.0
set xb [expr {2 * $half + 1.2}]
set x_mid [expr {($xa + $xb) / 2.0}]
set y1 0.0
set y2 [expr {$unit_side + 1.6}]
set y3 [expr {2 * $y2}]
set x_ct [expr {$xa + ($unit_side - $ct_side) / 2.0}]
set y_ct [expr {$y1 - ($unit_side - $ct_side) / 2.0}]
set array_top [expr {$y3 + $unit_side / 2.0 + 0.2}]
set array_bottom [expr {$y1 - $unit_side / 2.0 - 0.2}]
mim ct $ct_side $x_ct $y_ct sideways
mim cc $unit_side $xb $y1
foreach {name x y flip} [list cblk1 $xa $y2 sideways cblk2 $xa $y3 sideways cblk3 $xb $y2 {} cblk4 $xb $y3 {}] {
    mim $name $unit_side $x $y $flip
}

# drain sheet and bus
set top [expr {$unit_side / 2.0 - 0.195}]
set inner [expr {$unit_side / 2.0 + 0.535}]
set outer [expr {$unit_side / 2.0 - 0.925}]
set ct_inner [expr {$x_ct - $ct_side / 2.0 + 0.925}]
rect m4 [expr {$xa - $outer}] [expr {$y2 - $top}] [expr {$xa + $inner}] [expr {$y3 + $top}]
rect m4 $ct_inner [expr {$y_ct - $ct_side / 2.0 + 0.195}] [expr {$xa + $inner}] [expr {$y2 - $top}]
rect m4 [expr {$xb - $inner}] [expr {$y1 - $top}] [expr {$xb + $outer}] [expr {$y3 + $top}]
rect m4 [expr {$xa + $unit_side / 2.0}] [expr {$y1 - $top}] [expr {$xb - $unit_side / 2.0}] [expr {$y3 + $top}]
set y_min [expr {$array_bottom - 4.8}]
rect m4 $ct_inner [expr {$y_min - 0.2}] [expr {$xb + $outer}] [expr {$y1 - $top + 0.5}]

# lo_mid on the Cblk bottom plates
foreach y [list $y2 $y3] {
    rect m3 [expr {$xa + $half - 0.5}] [expr {$y - 2.0}] [expr {$xb - $half + 0.5}] [expr {$y + 2.0}]
}
foreach x [list $xa $xb] {
    rect m3 [expr {$x - 2.0}] [expr {$y2 + $unit_side / 2.0}] [expr {$x + 2.0}] [expr {$y3 - $unit_side / 2.0}]
}

# vdd strip on the left edge, Rq from the drain bus to it
set x_min [expr {$xa - $half - 6.75}]
set x_rq [expr {$x_min + 4.625}]
set y_rq [expr {$y_min + 1.0 + $rq_length / 2.0 + 2.28}]
resistor rq 2.85 [list 1 $rq_length] $x_rq $y_rq
heads $x_rq 2.85 $rq_length $y_rq -1 4
rect m4 [expr {$x_rq - 1.4}] [expr {$y_min - 0.2}] [expr {$ct_inner + 1.0}] [expr {$array_bottom - 0.44}]
lassign [heads $x_rq 2.85 $rq_length $y_rq 1 3] rq_near rq_far
rect m3 $x_min $rq_near $x_rq $rq_far
rect m3 [expr {$x_ct - $ct_side / 2.0 - 0.5}] [expr {$y_ct - 3.0}] $x_min [expr {$y_ct + 3.0}]

# Rlo above the array
lassign $rlo_segments rlo_count rlo_length
set y_rlo [expr {$array_top + 1.0 + $rlo_length / 2.0 + 2.28}]
set rlo_heads [resistor rlo 5.73 $rlo_segments $x_mid $y_rlo]
lassign [heads $rlo_heads 5.73 $rlo_length $y_rlo -1 3] near far
rect m3 [expr {[lindex $rlo_heads 0] - 2.0}] [expr {$array_top - 0.5}] [expr {[lindex $rlo_heads end] + 2.0}] $near
lassign [heads $rlo_heads 5.73 $rlo_length $y_rlo 1 2] sw_low sw_high

# switch row, a tied-off dummy at each end
set pitch 0.48
set y_sw [expr {$sw_high + 3.54}]
set sw_left [expr {$x_mid - ($sw_fingers * $pitch + 0.29) / 2.0}]
set sw_right [expr {2 * $x_mid - $sw_left}]
set dummies [list [expr {$sw_left - 0.885}] [expr {$sw_right + 0.885}]]
fet sw nfet_01v8 2.0 0.15 $sw_fingers $x_mid $y_sw {min_allc 0}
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

# sw_gate: both bars up to metal3 at their ends, joined over the upper bar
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
rect m3 [lindex $x_gates 0] [expr {$y_sw + 1.05}] [lindex $x_gates 1] [expr {$y_sw + 1.75}]

# sw_node plate down to Rlo, tap above the row
set plate_left [expr {$sw_left + 1.3}]
set plate_right [expr {$sw_right - 1.3}]
rect m2 $plate_left $sw_low $plate_right [expr {$y_sw - 0.15}]
set y_tap [expr {$y_sw + 2.5}]
tap [expr {[lindex $dummies 0] - 1.0}] [expr {$y_tap - 0.2}] [expr {[lindex $dummies 1] + 1.0}] [expr {$y_tap + 0.2}]
foreach x $dummies {
    rect m1 [expr {$x - 0.385}] [expr {$y_sw - 1.46}] [expr {$x + 0.385}] $y_tap
}

# divider right of the array, joined at alternate ends, both ends on top
set x_col [expr {$xb + $half + 2.0}]
lassign $hold_segments hold_count hold_length
set body [expr {$hold_length / 2.0 - 0.08}]
set x_div [expr {$x_col + $hold_count * 0.415 + 0.3}]
set y_div [expr {$y_rlo - $hold_length / 2.0 - 2.28}]
set hold_heads [resistor hold 0.35 $hold_segments $x_div $y_div]
for {set k 0} {$k < $hold_count - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    rect m1 [expr {[lindex $hold_heads $k] - 0.125}] [expr {$y_div + $side * ($body + 1.1)}] \
        [expr {[lindex $hold_heads [expr {$k + 1}]] + 0.125}] [expr {$y_div + $side * ($body + 2.13)}]
}
set y_ends [expr {$y_div + $body + 0.6}]
foreach x [list [lindex $hold_heads 0] [lindex $hold_heads end]] {
    pad m1 $x $y_ends 0.145 0.16
    via12 $x $y_ends
}

# sw_node from the middle join to the plate, under the switch's gate pads
set x_tap [expr {([lindex $hold_heads [expr {$hold_count / 2 - 1}]] + [lindex $hold_heads [expr {$hold_count / 2}]]) / 2.0}]
via12 $x_tap [expr {$y_div + $body + 1.615}]
rect m2 [expr {$x_tap - 0.14}] [expr {$y_div + $body + 1.4}] [expr {$x_tap + 0.14}] $sw_high
rect m2 [expr {$plate_right - 0.5}] $sw_low [expr {$x_tap + 0.14}] $sw_high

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
set y_vss [expr {$sw_high + 0.6}]
set y_ntop [expr {$y_vss + 3.0}]
set track_y {}
foreach net $tracks {
    dict set track_y $net [expr {$y_ntop + 1.0 + [dict size $track_y] * 0.7}]
}
set y_pbot [expr {[dict get $track_y gain_lo] + 1.1}]
set y_vdd [expr {$y_pbot + 3.0}]
set y_max [expr {$y_vdd + 2.0}]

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

set x_logic [expr {$x_col + 2.0}]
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

# the divider's ends: hold up to its track on metal3, vss up to the rail
set x_hold [lindex $hold_heads 0]
pad m2 $x_hold $y_ends 0.19
pad m3 $x_hold $y_ends 0.3
pad via2 $x_hold $y_ends 0.14
rect m3 [expr {$x_hold - 0.2}] $y_ends [expr {$x_hold + 0.2}] [dict get $track_y hold]
dict lappend track_x hold $x_hold
stub vss [lindex $hold_heads end] $y_ends

# sw_gate over to the switch's right end
set x_gate_end [lindex $x_gates 1]
rect m3 [expr {$x_gate_end - 0.3}] $y_sw [expr {$x_gate_end + 0.3}] [expr {[dict get $track_y sw_gate] + 0.17}]
dict lappend track_x sw_gate $x_gate_end

# Rc from Cc's bottom plate to rf_out
lassign $rc_segments rc_count rc_length
set rc_width [expr {$rc_count * 6.21 - 0.08}]
set rc_heads [resistor rc 5.73 $rc_segments [expr {$x_col + $rc_width / 2.0}] $y1]
lassign [heads $rc_heads 5.73 $rc_length $y1 -1 3] near far
rect m3 [expr {$xb + $half - 0.5}] $far [expr {[lindex $rc_heads end] + 2.8}] $near
lassign [heads $rc_heads 5.73 $rc_length $y1 1 2] rf_low rf_high
set x_max [expr {max($x_col + $rc_width, $x_logic_end + 0.5) + 1.5}]
rect m2 [lindex $rc_heads end] $rf_low $x_max $rf_high

# Rmb from rf_out up to vb_mix
set x_rmb [expr {$x_max - 2.0}]
set rmb_body [expr {$rmb_length / 2.0 - 0.08}]
set y_rmb [expr {$rf_high + 2.0 + $rmb_length / 2.0 + 2.28}]
resistor rmb 0.35 [list 1 $rmb_length] $x_rmb $y_rmb
foreach side {-1 1} {
    pad m1 $x_rmb [expr {$y_rmb + $side * ($rmb_body + 0.6)}] 0.145 0.16
    via12 $x_rmb [expr {$y_rmb + $side * ($rmb_body + 0.6)}]
}
rect m2 [expr {$x_rmb - 0.14}] $rf_low [expr {$x_rmb + 0.14}] [expr {$y_rmb - $rmb_body - 0.6}]
set y_vb_mix [expr {$y_rmb + $rmb_body + 0.6}]
rect m2 [expr {$x_rmb - 0.14}] [expr {$y_vb_mix - 0.2}] $x_max [expr {$y_vb_mix + 0.2}]

# rails: vss out to the ring, vdd back to the left edge on metal3
set x_rail [expr {$x_logic - 1.0}]
rect nwell [expr {$x_logic - 1.6}] [expr {$y_pbot - 0.75}] [expr {$x_logic_end + 1.2}] [expr {$y_vdd + 0.6}]
tap [expr {$x_rail - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.2}] 0.3 nsd nsc
rect m2 $x_rail [expr {$y_vdd - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.2}]
rect via1 [expr {$x_rail + 0.1}] [expr {$y_vdd - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vdd + 0.13}]
rect via2 [expr {$x_rail + 0.1}] [expr {$y_vdd - 0.14}] [expr {$x_logic_end + 0.7}] [expr {$y_vdd + 0.14}]
rect m3 $x_min [expr {$y_vdd - 0.3}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.3}]
rect m3 $x_min $rq_near [expr {$x_min + 2.5}] [expr {$y_vdd + 0.3}]
tap [expr {$x_rail - 0.2}] [expr {$y_vss - 0.2}] [expr {$x_max - 1.0}] [expr {$y_vss + 0.2}]
rect m1 [expr {$x_max - 1.0}] [expr {$y_vss - 0.2}] $x_max [expr {$y_vss + 0.2}]
rect m2 $x_rail [expr {$y_vss - 0.2}] $x_max [expr {$y_vss + 0.2}]
rect via1 [expr {$x_rail + 0.1}] [expr {$y_vss - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vss + 0.13}]

# switch sources up to its tap and the ring
rect m2 $plate_left [expr {$y_sw + 0.15}] $plate_right [expr {$y_max + 0.2}]
foreach y [list $y_tap $y_max] {
    rect via1 [expr {$plate_left + 0.1}] [expr {$y - 0.13}] [expr {$plate_right - 0.1}] [expr {$y + 0.13}]
}

# tap ring
tap $x_min [expr {$y_min - 0.2}] $x_max [expr {$y_min + 0.2}]
tap $x_min [expr {$y_max - 0.2}] $x_max [expr {$y_max + 0.2}]
foreach x [list $x_min $x_max] {
    tap [expr {$x - 0.2}] [expr {$y_min + 0.2}] [expr {$x + 0.2}] [expr {$y_max - 0.2}] 0.6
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
    drain m4 $x_mid $y_min \
    rf_out m2 [expr {$x_max - 0.3}] [expr {($rf_low + $rf_high) / 2.0}] \
    vb_mix m2 [expr {$x_max - 0.3}] $y_vb_mix \
    en m3 [expr {$x_max - 0.3}] [dict get $track_y en] \
    gain_lo m3 [expr {$x_max - 0.3}] [dict get $track_y gain_lo] \
    vdd m3 [expr {$x_min + 0.3}] $y_ct \
    vss m1 [expr {$x_max + 0.15}] $y1 \
    sw_node m2 $x_mid [expr {($sw_low + $sw_high) / 2.0}] \
    sw_gate m3 $x_mid [expr {$y_sw + 1.4}]]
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
quit -noprompt
