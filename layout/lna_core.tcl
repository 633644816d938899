# lna_core: the drawn core of SURLY, built with the kit's device generators

# sizes
set m1_fingers 214
set m2_fingers 107
set m3_fingers 4
set m3b_fingers 3
set m4_fingers 2
set sw_fingers 2
set finger_width 2.0
set cb_side 25.5
set cf_side 17
set ccas_side 15.5
set cmix_side 22
set c1_side 24
set cd_side 14
set s1_fingers 6
set s2_fingers 3

# resistors as straight segments in series: count and length of each
set rpin_segments {4 26.75}
set riso_segments {4 17.5}
set rmix_segments {2 10.5}
set rlvl_segments {2 0.925}
set r1_segments {14 18.5}
set rd_segments {4 17.5}

crashbackups stop
units internal
snap internal
cellname create lna_core_build
load lna_core_build

# helpers, in um
proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a device from the kit's generator, with its own origin at x y
proc place {device name parameters x y {flip ""}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set cell [instance list celldef $name]
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    load lna_core_build
    select cell $name
    if {$flip eq "sideways"} {
        sideways
        set llx [expr {-$urx}]
    } elseif {$flip eq "upsidedown"} {
        upsidedown
        set lly [expr {-$ury}]
    }
    move to [expr {[um $x] + $llx}] [expr {[um $y] + $lly}]
    select clear
}

proc fet {name fingers x y {model nfet_01v8} {length 0.15} {width 2.0}} {
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $width l $length nf $fingers guard 0 min_allc 0]]
    place sky130_fd_pr__$model $name $parameters $x $y
}

# finger pitch at l = 0.15, strip centre to diffusion edge
set pitch 0.48
set edge 0.145
set half [expr {$finger_width / 2.0}]

proc strip {x fingers k} {
    global pitch
    return [expr {$x + ($k - $fingers / 2.0) * $pitch}]
}

proc diff_left {x fingers} {
    global pitch edge
    return [expr {$x - $fingers * $pitch / 2.0 - $edge}]
}

proc diff_right {x fingers} {
    global pitch edge
    return [expr {$x + $fingers * $pitch / 2.0 + $edge}]
}

# poly, li and metal1 bars joining the gate contacts at both ends of every finger
proc gate_bars {x1 fingers1 x2 fingers2 y} {
    global pitch half
    set left [expr {[strip $x1 $fingers1 0] + $pitch / 2.0 - 0.165}]
    set right [expr {[strip $x2 $fingers2 $fingers2] - $pitch / 2.0 + 0.165}]
    foreach side {1 -1} {
        rect poly $left [expr {$y + $side * ($half + 0.11)}] $right [expr {$y + $side * ($half + 0.44)}]
        rect li $left [expr {$y + $side * ($half + 0.19)}] $right [expr {$y + $side * ($half + 0.36)}]
        rect m1 $left [expr {$y + $side * ($half + 0.16)}] $right [expr {$y + $side * ($half + 0.46)}]
    }
}

# metal1 on every strip, widened for via1
proc strips {x fingers y} {
    global half
    for {set k 0} {$k <= $fingers} {incr k} {
        set s [strip $x $fingers $k]
        rect m1 [expr {$s - 0.13}] [expr {$y - $half}] [expr {$s + 0.13}] [expr {$y + $half}]
    }
}

# via1 on the strips of one parity, in the lower (-1) or upper (1) half
proc strip_vias {x fingers y parity side} {
    global half
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set s [strip $x $fingers $k]
        rect via1 [expr {$s - 0.13}] [expr {$y + $side * 0.15}] [expr {$s + 0.13}] [expr {$y + $side * ($half - 0.15)}]
    }
}

# metal2 bus over one half of a device
proc bus {x fingers y side} {
    global half
    rect m2 [diff_left $x $fingers] [expr {$y + $side * 0.1}] [diff_right $x $fingers] [expr {$y + $side * ($half - 0.07)}]
}

# via1 and via2 on a gate bar, met2 pad around them
proc gate_via {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.23}] [expr {$x + 0.25}] [expr {$y + 0.23}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# stack from metal2 to metal4 at x y
proc stack24 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.275}] [expr {$x + 0.3}] [expr {$y + 0.275}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.275}] [expr {$x + 0.3}] [expr {$y + 0.275}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 tail from a gate bar's end down the gap to a metal2 pad at x y
proc gate_tail {x y x_bar} {
    global half
    set far [expr {$x_bar > $x ? $x - 0.25 : $x + 0.25}]
    rect m1 $far [expr {$y + $half + 0.16}] $x_bar [expr {$y + $half + 0.46}]
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + $half + 0.46}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# stack from metal1 to metal3 at x y
proc stack13 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# substrate tap strip along its longer side: metal1 over its whole box, the contact inset at the ends
proc tap {x1 y1 x2 y2 {inset 0.3} {diffusion psd} {contact psc}} {
    rect m1 $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set c [expr {($y1 + $y2) / 2.0}]
        set box [list [expr {$x1 + $inset}] [expr {$c - 0.085}] [expr {$x2 - $inset}] [expr {$c + 0.085}]]
        set cut [list [expr {$x1 + $inset + 0.1}] [expr {$c - 0.085}] [expr {$x2 - $inset - 0.1}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set box [list [expr {$c - 0.085}] [expr {$y1 + $inset}] [expr {$c + 0.085}] [expr {$y2 - $inset}]]
        set cut [list [expr {$c - 0.085}] [expr {$y1 + $inset + 0.1}] [expr {$c + 0.085}] [expr {$y2 - $inset - 0.1}]]
    }
    lassign $box a b c d
    rect $diffusion [expr {$a - 0.12}] [expr {$b - 0.12}] [expr {$c + 0.12}] [expr {$d + 0.12}]
    rect $contact $a $b $c $d
    rect li [expr {$a - 0.08}] $b [expr {$c + 0.08}] $d
    rect mcon {*}$cut
}

# cascode rows
# M1 row at y = 0 with M3 in its middle and M3b's halves either side of it, M2 row above with M4 in its middle,
# dummies at the ends, and M3b's switch beyond the M2 row's right end
set row_gap 5.0
set y1 0.0
set y2 $row_gap
set middle_gap 2.0
set dummy_gap 0.5
set m1a_fingers [expr {$m1_fingers / 2}]
set m1b_fingers [expr {$m1_fingers - $m1a_fingers}]
set m2a_fingers [expr {$m2_fingers / 2}]
set m2b_fingers [expr {$m2_fingers - $m2a_fingers}]

proc width_of {fingers} {
    global pitch edge
    return [expr {$fingers * $pitch + 2 * $edge}]
}

set x_m3 0.0
set x_m3br [expr {[width_of $m3_fingers] / 2.0 + $middle_gap + [width_of $m3b_fingers] / 2.0}]
set x_m3bl [expr {-$x_m3br}]
set mirror_half [expr {[diff_right $x_m3br $m3b_fingers] - $x_m3}]
set x_m1a [expr {-$mirror_half - $middle_gap - [width_of $m1a_fingers] / 2.0}]
set x_m1b [expr {$mirror_half + $middle_gap + [width_of $m1b_fingers] / 2.0}]
set x_d1l [expr {[diff_left $x_m1a $m1a_fingers] - $dummy_gap - [width_of 2] / 2.0}]
set x_d1r [expr {[diff_right $x_m1b $m1b_fingers] + $dummy_gap + [width_of 2] / 2.0}]
set x_m4 0.0
set x_m2a [expr {-[width_of $m4_fingers] / 2.0 - 1.0 - [width_of $m2a_fingers] / 2.0}]
set x_m2b [expr {[width_of $m4_fingers] / 2.0 + 1.0 + [width_of $m2b_fingers] / 2.0}]
set x_d2l [expr {[diff_left $x_m2a $m2a_fingers] - $dummy_gap - [width_of 2] / 2.0}]
set x_d2r [expr {[diff_right $x_m2b $m2b_fingers] + $dummy_gap + [width_of 2] / 2.0}]
set x_sw [expr {[diff_right $x_d2r 2] + $middle_gap + [width_of $sw_fingers] / 2.0}]

fet m1a $m1a_fingers $x_m1a $y1
fet m3bl $m3b_fingers $x_m3bl $y1
fet m3 $m3_fingers $x_m3 $y1
fet m3br $m3b_fingers $x_m3br $y1
fet m1b $m1b_fingers $x_m1b $y1
fet d1l 2 $x_d1l $y1
fet d1r 2 $x_d1r $y1
fet m2a $m2a_fingers $x_m2a $y2
fet m4 $m4_fingers $x_m4 $y2
fet m2b $m2b_fingers $x_m2b $y2
fet d2l 2 $x_d2l $y2
fet d2r 2 $x_d2r $y2
fet sw $sw_fingers $x_sw $y2

# gate bars: M2 and M4 share theirs (vcas)
foreach {fingers x y} [list $m1a_fingers $x_m1a $y1 $m3b_fingers $x_m3bl $y1 $m3_fingers $x_m3 $y1 \
        $m3b_fingers $x_m3br $y1 $m1b_fingers $x_m1b $y1 2 $x_d1l $y1 2 $x_d1r $y1 2 $x_d2l $y2 2 $x_d2r $y2 \
        $sw_fingers $x_sw $y2] {
    gate_bars $x $fingers $x $fingers $y
}
gate_bars $x_m2a $m2a_fingers $x_m2b $m2b_fingers $y2

foreach {fingers x y} [list $m1a_fingers $x_m1a $y1 $m3b_fingers $x_m3bl $y1 $m3_fingers $x_m3 $y1 \
        $m3b_fingers $x_m3br $y1 $m1b_fingers $x_m1b $y1 $m2a_fingers $x_m2a $y2 $m4_fingers $x_m4 $y2 \
        $m2b_fingers $x_m2b $y2 $sw_fingers $x_sw $y2] {
    strips $x $fingers $y
}

# taps: below M1, between the rows, above M2, and at both ends
set tap_reach 2.5
set x_left [expr {min($x_d1l, $x_d2l) - 1.5}]
set x_right [expr {max($x_d1r, $x_d2r) + 1.5}]
foreach y [list [expr {$y1 - $tap_reach}] [expr {($y1 + $y2) / 2.0}] [expr {$y2 + $tap_reach}]] {
    tap $x_left [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
}
foreach x [list $x_left $x_right] {
    foreach {bottom top} [list [expr {$y1 - $tap_reach}] [expr {($y1 + $y2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$y2 + $tap_reach}]] {
        tap [expr {$x - 0.2}] [expr {$bottom + 0.2}] [expr {$x + 0.2}] [expr {$top - 0.2}] 0.6
    }
}

# dummies: gate, source and drain on the taps
foreach {fingers x y} [list 2 $x_d1l $y1 2 $x_d1r $y1 2 $x_d2l $y2 2 $x_d2r $y2] {
    rect m1 [diff_left $x $fingers] [expr {$y - $tap_reach}] [diff_right $x $fingers] [expr {$y + $tap_reach}]
}

# source/drain vias and buses: lower half src, x, vss, y or yb; upper half x, drain, y, yb or vb
foreach {fingers x y lower} [list $m1a_fingers $x_m1a $y1 0 $m1b_fingers $x_m1b $y1 0 $m3_fingers $x_m3 $y1 0 \
        $m3b_fingers $x_m3bl $y1 0 $m3b_fingers $x_m3br $y1 0 $m2a_fingers $x_m2a $y2 0 $m2b_fingers $x_m2b $y2 0 \
        $m4_fingers $x_m4 $y2 1 $sw_fingers $x_sw $y2 1] {
    strip_vias $x $fingers $y $lower -1
    strip_vias $x $fingers $y [expr {1 - $lower}] 1
    bus $x $fingers $y 1
    if {$lower == 0} {
        bus $x $fingers $y -1
    }
}
foreach x [list $x_m4 $x_sw] {
    rect m2 [expr {$x - 0.2}] [expr {$y2 - 0.1}] [expr {$x + 0.2}] [expr {$y2 - $half + 0.07}]
}

# gate vias every eight fingers along the bars, and narrow metal2 fingers midway between them from the buses
# to the plates: few crossings keep the gate's capacitance to x and src low
set plate_edge [expr {$half + 1.0}]
set via_row [expr {$half + 0.31}]
set via_period 3.84

proc pads_along {left right} {
    global via_period
    set found {}
    for {set x [expr {$left + 0.3}]} {$x <= $right - 0.3} {set x [expr {$x + $via_period}]} {
        lappend found $x
    }
    return $found
}

proc fingers_between {pads left right y_from y_to} {
    global via_period
    foreach p [concat [expr {[lindex $pads 0] - $via_period}] $pads] {
        set x [expr {$p + $via_period / 2.0}]
        set a [expr {max($x - 0.3, $left)}]
        set b [expr {min($x + 0.3, $right)}]
        if {$b - $a >= 0.3} {
            rect m2 $a $y_from $b $y_to
        }
    }
}

proc bar_ends {x fingers} {
    global pitch
    return [list [expr {[strip $x $fingers 0] + $pitch / 2.0 - 0.165}] [expr {[strip $x $fingers $fingers] - $pitch / 2.0 + 0.165}]]
}

foreach {fingers x y} [list $m1a_fingers $x_m1a $y1 $m1b_fingers $x_m1b $y1] {
    set pads [pads_along {*}[bar_ends $x $fingers]]
    foreach side {1 -1} {
        foreach p $pads {
            gate_via $p [expr {$y + $side * $via_row}]
        }
        fingers_between $pads [diff_left $x $fingers] [diff_right $x $fingers] \
            [expr {$y + $side * 0.5}] [expr {$y + $side * ($plate_edge + 0.05)}]
    }
}
set m2_pads [pads_along [lindex [bar_ends $x_m2a $m2a_fingers] 0] [lindex [bar_ends $x_m2b $m2b_fingers] 1]]
foreach side {1 -1} {
    foreach p $m2_pads {
        gate_via $p [expr {$y2 + $side * $via_row}]
    }
    foreach {fingers x} [list $m2a_fingers $x_m2a $m2b_fingers $x_m2b] {
        fingers_between $m2_pads [diff_left $x $fingers] [diff_right $x $fingers] \
            [expr {$y2 + $side * 0.5}] [expr {$y2 + $side * ($plate_edge + 0.05)}]
    }
}

# plates: src below M1, x between the rows, drain above M2
set m1_left [diff_left $x_m1a $m1a_fingers]
set m1_right [diff_right $x_m1b $m1b_fingers]
set m2_left [diff_left $x_m2a $m2a_fingers]
set m2_right [diff_right $x_m2b $m2b_fingers]
set plate_depth 4.0
set notch [expr {$mirror_half + 0.5}]
rect m2 $m1_left [expr {$y1 - $plate_edge}] [expr {$x_m3 - $notch}] [expr {$y1 - $plate_edge - $plate_depth}]
rect m2 [expr {$x_m3 + $notch}] [expr {$y1 - $plate_edge}] $m1_right [expr {$y1 - $plate_edge - $plate_depth}]
rect m2 $m1_left [expr {$y1 - $tap_reach - 0.7}] $m1_right [expr {$y1 - $plate_edge - $plate_depth}]
rect m2 $m1_left [expr {$y1 + $plate_edge}] $m1_right [expr {$y2 - $plate_edge}]
rect m2 $m2_left [expr {$y2 + $plate_edge}] $m2_right [expr {$y2 + $plate_edge + $plate_depth}]

# M3's and M3b's sources down to the tap below the row
foreach {fingers x} [list $m3b_fingers $x_m3bl $m3_fingers $x_m3 $m3b_fingers $x_m3br] {
    rect m2 [diff_left $x $fingers] [expr {$y1 - 0.1}] [diff_right $x $fingers] [expr {$y1 - $tap_reach - 0.25}]
    rect via1 [expr {[diff_left $x $fingers] + 0.1}] [expr {$y1 - $tap_reach - 0.13}] [expr {[diff_right $x $fingers] - 0.1}] [expr {$y1 - $tap_reach + 0.13}]
}

# stacks to metal4: M3's drain, M4's and the switch's sources and drains, and the gates of M3, M3b's halves
# and the switch through metal1 tails in the gaps
set x_gate [expr {[diff_left $x_m3 $m3_fingers] - 1.25}]
stack24 $x_m3 [expr {$y1 + 0.45}]
stack24 $x_m4 [expr {$y2 - 0.45}]
stack24 $x_m4 [expr {$y2 + 0.45}]
stack24 $x_sw [expr {$y2 - 0.45}]
stack24 $x_sw [expr {$y2 + 0.45}]
gate_tail $x_gate $y1 [lindex [bar_ends $x_m3 $m3_fingers] 0]
stack24 $x_gate $y1
set m3b_gates {}
foreach x [list $x_m3bl $x_m3br] {
    set x_tail [expr {[diff_left $x $m3b_fingers] - 1.25}]
    gate_tail $x_tail $y1 [lindex [bar_ends $x $m3b_fingers] 0]
    stack24 $x_tail $y1
    lappend m3b_gates $x_tail
}
set x_sw_gate [expr {[diff_right $x_sw $sw_fingers] + 1.25}]
gate_tail $x_sw_gate $y2 [lindex [bar_ends $x_sw $sw_fingers] 1]
stack24 $x_sw_gate $y2

# y between M3 and M4, vb from M4 over to M3's gate
rect m4 [expr {$x_m3 - 0.3}] [expr {$y1 + 0.45}] [expr {$x_m3 + 0.3}] [expr {$y2 - 0.45}]
rect m4 [expr {$x_gate - 0.3}] [expr {$y2 + 0.175}] [expr {$x_m4 + 0.3}] [expr {$y2 + 0.725}]
rect m4 [expr {$x_gate - 0.3}] [expr {$y1 - 0.275}] [expr {$x_gate + 0.3}] [expr {$y2 + 0.725}]

# yb: M3b's drains joined on metal2 over M3, then on metal4 between the rows, where it stays clear of g's
# straps, to the switch's middle strip. y runs from M4 to the switch's outer strips and steps over yb.
foreach x [list $x_m3bl $x_m3br] {
    rect m2 [diff_left $x $m3b_fingers] [expr {$y1 + 0.1}] [diff_right $x $m3b_fingers] [expr {$y1 + 1.7}]
}
rect m2 [diff_left $x_m3bl $m3b_fingers] [expr {$y1 + 1.25}] [diff_right $x_m3br $m3b_fingers] [expr {$y1 + 1.7}]
stack24 $x_m3br [expr {$y1 + 0.45}]
set y_yb [expr {($y1 + $y2) / 2.0}]
rect m4 [expr {$x_m3br - 0.3}] [expr {$y1 + 0.175}] [expr {$x_m3br + 0.3}] [expr {$y_yb + 0.275}]
rect m4 [expr {$x_m3br - 0.3}] [expr {$y_yb - 0.275}] [expr {$x_sw + 0.3}] [expr {$y_yb + 0.275}]
rect m4 [expr {$x_sw - 0.3}] [expr {$y_yb - 0.275}] [expr {$x_sw + 0.3}] [expr {$y2 - 0.175}]
set x_step [expr {$x_sw - 1.0}]
rect m4 [expr {$x_m4 - 0.3}] [expr {$y2 - 0.725}] [expr {$x_step + 0.3}] [expr {$y2 - 0.175}]
rect m4 [expr {$x_step - 0.3}] [expr {$y2 - 0.725}] [expr {$x_step + 0.3}] [expr {$y2 + 0.725}]
rect m4 [expr {$x_step - 0.3}] [expr {$y2 + 0.175}] [expr {$x_sw + 0.3}] [expr {$y2 + 0.725}]

# gate straps on metal3: g over M1's bars, vcas over M2's
set g_low [expr {$y1 - $half - 1.6}]
rect m3 [expr {$x_left - 1.0}] $g_low [expr {$x_right + 1.0}] [expr {$y1 - $half - 0.05}]
foreach side {1 -1} {
    rect m3 [expr {$x_left - 1.0}] [expr {$y1 + $side * ($half + 0.05)}] [expr {$x_right + 1.0}] [expr {$y1 + $side * ($half + 0.75)}]
    rect m3 $x_left [expr {$y2 + $side * ($half + 0.05)}] [expr {$x_right + 1.0}] [expr {$y2 + $side * ($half + 0.75)}]
}

# MIM units: the generator draws the top plate contact on metal4 and a bottom plate strip on its east side.
# A unit turned sideways has that strip on its west side, so pairs face their strips outwards and join their tops between them.
proc mim {name side x y {flip ""}} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $side l $side]]
    place sky130_fd_pr__cap_mim_m3_1 $name $parameters $x $y $flip
}

proc plate_half {side} { return [expr {$side / 2.0 + 0.93}] }

# two units side by side from x, tops joined on metal4 and bottoms on metal3; returns the centre of the join
proc mim_pair {name side x y} {
    set h [plate_half $side]
    set a [expr {$x + $h}]
    set b [expr {$x + 3 * $h + 1.2}]
    mim ${name}a $side $a $y sideways
    mim ${name}b $side $b $y
    set top [expr {$side / 2.0 - 0.195}]
    rect m4 [expr {$a + $side / 2.0 - 0.935}] [expr {$y - $top}] [expr {$b - $side / 2.0 + 0.935}] [expr {$y + $top}]
    rect m3 [expr {$a + $h - 0.5}] [expr {$y - 2.0}] [expr {$b - $h + 0.5}] [expr {$y + 2.0}]
    return [expr {($a + $b) / 2.0}]
}

proc pair_width {side} { return [expr {4 * [plate_half $side] + 1.2}] }

# bands above and below the rows
set y_src [expr {$y1 - $plate_edge - $plate_depth}]
set y_drain [expr {$y2 + $plate_edge + $plate_depth}]
set strap_half 4.0
set band_gap 1.6
set y_ccas [expr {$y_drain + $band_gap + $ccas_side / 2.0 + 0.2}]
set y_cf [expr {$y_src - $band_gap - $cf_side / 2.0 - 0.2}]

# Ccas above the drain plate, its tops down to the vcas strap over M2's upper bar
foreach x [list [expr {-$strap_half - 1.5 - [pair_width $ccas_side]}] [expr {$strap_half + 1.5}]] {
    set join [mim_pair ccas$x $ccas_side $x $y_ccas]
    rect m4 [expr {$join - 0.5}] [expr {$y2 + $half + 0.05}] [expr {$join + 0.5}] $y_ccas
    rect via3 [expr {$join - 0.3}] [expr {$y2 + $half + 0.16}] [expr {$join + 0.3}] [expr {$y2 + $half + 0.64}]
}

# Cf below the src plate, its tops up to the vb line that runs under the plate
set vb_low [expr {$y_src - 1.1}]
set vb_high [expr {$y_src - 0.6}]
set cf_joins {}
foreach x [list [expr {-$strap_half - 1.5 - [pair_width $cf_side]}] [expr {$strap_half + 1.5}]] {
    set join [mim_pair cf$x $cf_side $x $y_cf]
    lappend cf_joins $join
    rect m4 [expr {$join - 0.5}] $y_cf [expr {$join + 0.5}] $vb_high
}
rect m4 [expr {[lindex $cf_joins 0] - 0.5}] $vb_low [expr {$x_right + 1.0}] $vb_high
foreach x [concat $x_gate $m3b_gates] {
    rect m4 [expr {$x - 0.3}] $vb_low [expr {$x + 0.3}] $y1
}

# Cb left of the rows: g on its bottom plates through metal3, g_in on its tops.
# Both columns face their bottom plate strips outwards, so the tops join between them.
set cb_half [plate_half $cb_side]
set cb_right [expr {$x_left - 4.2}]
set x_cbb [expr {$cb_right - $cb_half}]
set x_cba [expr {$x_cbb - 2 * $cb_half - 1.2}]
set y_mid [expr {($y1 + $y2) / 2.0}]
set y_cb_up [expr {$y_mid + 0.6 + $cb_side / 2.0 + 0.2}]
set y_cb_down [expr {$y_mid - 0.6 - $cb_side / 2.0 - 0.2}]
foreach y [list $y_cb_up $y_cb_down] {
    mim cba$y $cb_side $x_cba $y sideways
    mim cbb$y $cb_side $x_cbb $y
}
set cb_top [expr {$cb_side / 2.0 - 0.195}]
foreach y [list $y_cb_up $y_cb_down] {
    rect m4 [expr {$x_cba + $cb_side / 2.0 - 0.935}] [expr {$y - $cb_top}] [expr {$x_cbb - $cb_side / 2.0 + 0.935}] [expr {$y + $cb_top}]
}
set bridge [expr {min(3.0, $cb_side / 2.0 - 1.0)}]
foreach x [list $x_cba $x_cbb] {
    rect m4 [expr {$x - $bridge}] [expr {$y_cb_down + $cb_top}] [expr {$x + $bridge}] [expr {$y_cb_up - $cb_top}]
    rect m3 [expr {$x - min(2.0, $bridge)}] [expr {$y_cb_down + $cb_side / 2.0}] [expr {$x + min(2.0, $bridge)}] [expr {$y_cb_up - $cb_side / 2.0}]
}
foreach y [list [expr {$y_cb_up - $cb_side / 4.0}] [expr {$y_cb_down + $cb_side / 4.0}]] {
    rect m3 [expr {$x_cba + $cb_half - 0.5}] [expr {$y - 2.0}] [expr {$x_cbb - $cb_half + 0.5}] [expr {$y + 2.0}]
}
rect m3 $cb_right [expr {$y_cb_down - $cb_side / 2.0 - 0.2}] [expr {$x_left - 1.0}] [expr {$y_cb_up + $cb_side / 2.0 + 0.2}]

# g on metal4 over the lower strap as well, which stops short of the mirror gates' tails: the straps alone would
# put about an ohm of metal in series with the gate
set g_high4 [expr {$y1 - 0.6}]
set g_pieces [list [expr {$x_left - 1.0}]]
foreach x [lsort -real [concat $x_gate $m3b_gates]] {
    lappend g_pieces [expr {$x - 0.9}] [expr {$x + 0.9}]
}
lappend g_pieces [expr {$x_right + 1.0}]
foreach {a b} $g_pieces {
    rect m4 $a $g_low $b $g_high4
    rect via3 [expr {$a + 0.2}] [expr {$g_low + 0.1}] [expr {$b - 0.2}] [expr {$y1 - $half - 0.15}]
}
# src and drain: metal3 over their plates, and straps out to the cell's bottom and top
rect m3 $m1_left $y_src $m1_right [expr {$g_low - 0.45}]
rect via2 [expr {$m1_left + 0.3}] [expr {$y_src + 0.3}] [expr {$x_m3 - $notch - 0.3}] [expr {$y1 - $tap_reach - 1.0}]
rect via2 [expr {$x_m3 + $notch + 0.3}] [expr {$y_src + 0.3}] [expr {$m1_right - 0.3}] [expr {$y1 - $tap_reach - 1.0}]
rect m3 $m2_left [expr {$y2 + $half + 1.2}] $m2_right $y_drain
rect via2 [expr {$m2_left + 0.3}] [expr {$y2 + $tap_reach + 0.5}] [expr {$m2_right - 0.3}] [expr {$y_drain - 0.3}]

# right of the rows: g, vcas and vb turn down on metal2 to the logic's tracks
set x_join [expr {$x_right + 1.0}]
set x_vcas [expr {$x_join + 0.3}]
set x_g [expr {$x_join + 1.04}]
set x_vb [expr {$x_join + 2.3}]
rect m3 $x_join [expr {$y2 - $half - 0.75}] [expr {$x_join + 0.6}] [expr {$y2 + $half + 0.75}]
rect m3 $x_join $g_low [expr {$x_join + 1.5}] [expr {$y1 + $half + 0.75}]
rect m4 $x_join $vb_low [expr {$x_vb + 0.3}] $vb_high
rect m3 [expr {$x_vb - 0.3}] [expr {$vb_low - 0.1}] [expr {$x_vb + 0.3}] [expr {$vb_high + 0.1}]
rect via3 [expr {$x_vb - 0.16}] [expr {$vb_low + 0.065}] [expr {$x_vb + 0.16}] [expr {$vb_high - 0.065}]

# one-shot, clamps and low-power select: nfets above a channel of metal3 tracks, pfets below it, sources on
# the rails. Every other pin reaches its track on a metal2 stub, the gates through a metal1 tab beside the device.
# Nets in one entry of the list share a row at different x.
# The one-shot's lp_on_b is another net than lna_lp's, so its track is named after its cell.
set tracks {g vcas vb vb_mix clamp en {en_b lp} {en_buf edge} {ready_b lp_rc} {ready lp_del_b} timing
    {timing_b lp_del} {pulse_b lp_on_b oneshot_lp_on_b} {clamp_p stack lp_stack rise_stack fall_stack} {pulse edge_b}
    {pulse_late_b edge_p} lp_on}
# S2 and S1 in 6 um fingers, each in a column of its own; the lp edge detector at the right end
set logic [concat \
    {{} {nfet_01v8 0.5 0.15 clamp vss g}} \
    [lrepeat $s2_fingers {} {nfet_01v8 6 0.15 pulse_late_b g g}] \
    [lrepeat $s1_fingers {} {nfet_01v8 6 0.15 pulse vb g}] {
    {} {nfet_01v8 0.5 0.15 clamp vss vb}
    {} {nfet_01v8 0.5 0.15 clamp vss vb_mix}
    {} {nfet_01v8 0.5 0.15 clamp vss vcas}
    {pfet_01v8 1 0.35 en vdd en_b} {nfet_01v8 0.5 0.35 en vss en_b}
    {pfet_01v8 1 0.35 en vdd clamp_p} {nfet_01v8 0.5 0.35 en vss clamp}
    {pfet_01v8 1 0.35 timing clamp_p clamp} {nfet_01v8 0.5 0.35 timing vss clamp}
    {} {nfet_01v8 6 0.15 en_b vss timing}
    {pfet_01v8 1 0.35 en_b vdd en_buf} {nfet_01v8 0.5 0.35 en_b vss en_buf}
    {pfet_01v8 0.42 4 vss vdd ready_b} {nfet_01v8 2 0.5 vb vss ready_b}
    {pfet_01v8 1 0.35 ready_b vdd ready} {nfet_01v8 0.5 0.35 ready_b vss ready}
    {pfet_01v8 1 0.35 timing vdd timing_b} {nfet_01v8 0.5 0.35 timing vss timing_b}
    {pfet_01v8 1 0.35 en_buf vdd pulse_b} {nfet_01v8 1 0.35 en_buf stack pulse_b}
    {pfet_01v8 1 0.35 timing_b vdd pulse_b} {nfet_01v8 1 0.35 timing_b stack vss}
    {pfet_01v8 1 0.35 pulse_b vdd pulse} {nfet_01v8 0.5 0.35 pulse_b vss pulse}
    {pfet_01v8 1 0.35 pulse vdd pulse_late_b} {nfet_01v8 0.5 0.35 pulse vss pulse_late_b}
    {pfet_01v8 1 0.35 en vdd lp_on_b} {nfet_01v8 1 0.35 en lp_stack lp_on_b}
    {pfet_01v8 1 0.35 lp vdd lp_on_b} {nfet_01v8 1 0.35 lp lp_stack vss}
    {pfet_01v8 1 0.35 lp_on_b vdd lp_on} {nfet_01v8 0.5 0.35 lp_on_b vss lp_on}
    {pfet_01v8 1 0.35 lp_on vdd oneshot_lp_on_b} {nfet_01v8 0.5 0.35 lp_on vss oneshot_lp_on_b}
    {pfet_01v8 1 0.35 lp_rc vdd lp_del_b} {nfet_01v8 0.5 0.35 lp_rc vss lp_del_b}
    {pfet_01v8 1 0.35 lp_del_b vdd lp_del} {nfet_01v8 0.5 0.35 lp_del_b vss lp_del}
    {pfet_01v8 2 0.35 lp_on vdd edge_p} {nfet_01v8 1 0.35 lp_on rise_stack edge_b}
    {pfet_01v8 2 0.35 lp_del_b vdd edge_p} {nfet_01v8 1 0.35 lp_del_b rise_stack vss}
    {pfet_01v8 2 0.35 oneshot_lp_on_b edge_p edge_b} {nfet_01v8 1 0.35 oneshot_lp_on_b fall_stack edge_b}
    {pfet_01v8 2 0.35 lp_del edge_p edge_b} {nfet_01v8 1 0.35 lp_del fall_stack vss}
    {pfet_01v8 1 0.35 edge_b vdd edge} {nfet_01v8 0.5 0.35 edge_b vss edge}
    {} {nfet_01v8 2 0.35 edge vss timing}
}]
set x_riso [expr {$x_join + 3.5 + [lindex $riso_segments 0] * 0.415}]
set x_logic [expr {$x_riso + [lindex $riso_segments 0] * 0.415 + 2.5}]
set logic_pitch 2.0
set y_vss [expr {$y1 - $tap_reach}]
set y_nfet [expr {$y_vss - 6.8}]
set track_pitch 0.7
set y_track0 [expr {$y_nfet - 1.0}]
set track_y {}
set track_x {}
set n 0
foreach row $tracks {
    foreach net $row {
        dict set track_y $net [expr {$y_track0 - $n * $track_pitch}]
        dict set track_x $net {}
    }
    incr n
    if {$row eq "g"} {
        incr n
    }
}
set y_pfet [expr {$y_track0 - ($n - 1) * $track_pitch - 1.6}]
set y_vdd [expr {$y_pfet - 2.0}]

proc via12 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a metal2 stub from a pin to its rail or track
proc stub {net x y} {
    global y_vss y_vdd track_y track_x
    if {$net eq "vss"} {
        set t $y_vss
    } elseif {$net eq "vdd"} {
        set t $y_vdd
    } else {
        set t [dict get $track_y $net]
        rect via2 [expr {$x - 0.14}] [expr {$t - 0.14}] [expr {$x + 0.14}] [expr {$t + 0.14}]
        dict lappend track_x $net $x
    }
    rect m2 [expr {$x - 0.14}] [expr {min($y, $t) - 0.19}] [expr {$x + 0.14}] [expr {max($y, $t) + 0.19}]
}

# a track reaches x through metal3 of its own
proc reach {net x} {
    global track_x
    dict lappend track_x $net $x
}

# columns two um apart, wider where a long device needs it
proc half_pitch {length} { return [expr {(max($length, 0.19) + 0.29) / 2.0}] }
set xs {}
set x $x_logic
set last_right 0.0
foreach {upper lower} $logic {
    set length [tcl::mathfunc::max {*}[lmap spec [list $upper $lower] {expr {$spec eq "" ? 0.15 : [lindex $spec 2]}}]]
    set left [expr {[half_pitch $length] + 0.62}]
    if {[llength $xs] > 0} {
        set x [expr {$x + max($logic_pitch, $last_right + $left + 0.6)}]
    }
    lappend xs $x
    set last_right [expr {[half_pitch $length] + 0.14}]
}

set column 0
foreach {upper lower} $logic {
    set x [lindex $xs $column]
    foreach spec [list $upper $lower] row {p n} {
        if {$spec eq ""} continue
        lassign $spec model width length gate left right
        set half_pitch [half_pitch $length]
        set x_gate [expr {$x - $half_pitch - 0.48}]
        set pad [expr {$length > 0.3 ? 0.155 : 0.145}]
        if {$row eq "n"} {
            set y [expr {$y_nfet + $width / 2.0}]
            set pad_y [expr {$y - $width / 2.0 - 0.275}]
            set tab [list [expr {$pad_y - 0.145}] [expr {$pad_y + 0.115}]]
        } else {
            set y $y_pfet
            set pad_y [expr {$y + $width / 2.0 + 0.32}]
            set tab [list [expr {$pad_y - 0.115}] [expr {$pad_y + 0.145}]]
        }
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [dict create w $width l $length nf 1 guard 0]]
        place sky130_fd_pr__$model logic$column$row $parameters $x $y
        rect m1 [expr {$x_gate - 0.16}] [lindex $tab 0] [expr {$x + $pad}] [lindex $tab 1]
        set far_y [expr {$row eq "n" ? $y + $width / 2.0 + 0.275 : $y - $width / 2.0 - 0.32}]
        rect m1 [expr {$x - 0.2}] [expr {$far_y - 0.115}] [expr {$x + 0.2}] [expr {$far_y + 0.115}]
        set tab_y [expr {([lindex $tab 0] + [lindex $tab 1]) / 2.0}]
        via12 $x_gate $tab_y
        stub $gate $x_gate $tab_y
        foreach net [list $left $right] side {-1 1} {
            set s [expr {$x + $side * $half_pitch}]
            rect m1 [expr {$s - 0.13}] [expr {$y - $width / 2.0}] [expr {$s + 0.13}] [expr {$y + $width / 2.0}]
            via12 $s $y
            stub $net $s $y
        }
    }
    incr column
}
set x_logic_end [lindex $xs end]

# nwell over the tallest pfet and its tap under the vdd rail; the tap below the rows carries on under the vss rail
set pfet_half [tcl::mathfunc::max {*}[lmap {upper lower} $logic {expr {$upper eq "" ? 0 : [lindex $upper 1] / 2.0}}]]
rect nwell [expr {$x_logic - 1.6}] [expr {$y_vdd - 0.6}] [expr {$x_logic_end + 1.2}] [expr {$y_pfet + $pfet_half + 0.75}]
tap [expr {$x_logic - 1.2}] [expr {$y_vdd - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vdd + 0.2}] 0.3 nsd nsc
tap $x_right [expr {$y_vss - 0.2}] [expr {$x_logic_end + 0.8}] [expr {$y_vss + 0.2}]
rect m2 [expr {$x_vb + 0.6}] [expr {$y_vss - 0.2}] [expr {$x_logic_end + 2.0}] [expr {$y_vss + 0.2}]
rect via1 [expr {$x_vb + 0.7}] [expr {$y_vss - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vss + 0.13}]

# straight res_high_po segments joined by metal1 at alternate ends; an even count leaves both ends on one side
# (1 top, -1 bottom). Returns the x of the first and last segments and the y of their vias.
proc resistor {name segments x y_end {end 1}} {
    lassign $segments count length
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [dict create l $length nx $count guard 0]]
    set body [expr {$length / 2.0 - 0.08}]
    set y [expr {$y_end - $end * ($body + 2.13)}]
    place sky130_fd_pr__res_high_po_0p35 $name $parameters $x $y
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        lappend heads [expr {$x + ($k - ($count - 1) / 2.0) * 0.83}]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? -$end : $end}]
        rect m1 [expr {[lindex $heads $k] - 0.125}] [expr {$y + $side * ($body + 1.1)}] \
            [expr {[lindex $heads [expr {$k + 1}]] + 0.125}] [expr {$y + $side * ($body + 2.13)}]
    }
    set via_y [expr {$y + $end * ($body + 0.6)}]
    foreach h [list [lindex $heads 0] [lindex $heads end]] {
        rect m1 [expr {$h - 0.145}] [expr {$via_y - 0.16}] [expr {$h + 0.145}] [expr {$via_y + 0.16}]
        via12 $h $via_y
    }
    return [list [lindex $heads 0] [lindex $heads end] $via_y]
}

proc width_of_resistor {segments} {
    return [expr {[lindex $segments 0] * 0.83}]
}

# a metal4 line from y down to a track
proc drop {net x y} {
    global track_y
    set t [dict get $track_y $net]
    rect m4 [expr {$x - 0.25}] [expr {$t - 0.17}] [expr {$x + 0.25}] $y
    rect via3 [expr {$x - 0.16}] [expr {$t - 0.16}] [expr {$x + 0.16}] [expr {$t + 0.16}]
    reach $net $x
}

# a resistor's head up to metal4 and down to a track
proc head_drop {net x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    drop $net $x [expr {$y + 0.3}]
}

# Riso between the turn-downs and the logic, its ends on the tracks
lassign [resistor riso $riso_segments $x_riso [expr {$y_vss - 0.8}]] x_first x_last via_y
stub g $x_first $via_y
stub vb $x_last $via_y

# a MIM unit above the logic, its top down to a track and its bottom plate to the vss rail
proc mim_down {name side x y net} {
    global y_vss
    mim $name $side $x $y
    drop $net [expr {$x - 0.73 - $side / 2.0 + 1.0}] $y
    set x_tie [expr {$x - $side / 2.0 + 2.0}]
    rect m3 [expr {$x_tie - 0.5}] [expr {$y - $side / 2.0}] [expr {$x_tie + 0.5}] [expr {$y_vss - 0.2}]
    rect via2 [expr {$x_tie - 0.14}] [expr {$y_vss - 0.14}] [expr {$x_tie + 0.14}] [expr {$y_vss + 0.14}]
}

# C1 above the logic
set y_small [expr {$y_ccas + $ccas_side / 2.0 + 0.2 - $c1_side / 2.0 - 0.2}]
set x_c1 [expr {$x_logic - 1.0 + [plate_half $c1_side]}]
mim_down c1 $c1_side $x_c1 $y_small timing

# lp_on from the switch's gate along the M2 row on metal4, down beside the turn-downs to its track
set x_lp_on [expr {$x_vb + 1.7}]
rect m4 [expr {$x_sw_gate - 0.3}] [expr {$y2 - 0.275}] [expr {$x_lp_on + 0.25}] [expr {$y2 + 0.275}]
drop lp_on $x_lp_on [expr {$y2 + 0.275}]

# Cmix above the right end of the rows, its top down to the vb_mix track beside lp_on.
# Its bottom plate lies on the vss line from the tap above M2 to Ccas.
set x_cmix_down [expr {$x_lp_on + 1.0}]
set x_cmix [expr {$x_cmix_down - $cmix_side / 2.0 + 1.2}]
set y_cmix [expr {$y2 + $tap_reach + 0.5 + $cmix_side / 2.0 + 0.2}]
mim cmix $cmix_side $x_cmix $y_cmix
drop vb_mix $x_cmix_down $y_cmix

# the other resistors above the logic right of C1, their ends down to the tracks on metal4
set x_res [expr {$x_c1 + [plate_half $c1_side] + 1.2}]
set y_res [expr {$y_vss + 2.0}]
foreach {name segments first last} [list r1 $r1_segments timing ready \
        rmix $rmix_segments vb vb_mix rlvl $rlvl_segments vb vcas rd $rd_segments lp_on lp_rc] {
    set width [width_of_resistor $segments]
    lassign [resistor $name $segments [expr {$x_res + $width / 2.0}] $y_res -1] x_first x_last via_y
    head_drop $first $x_first $via_y
    head_drop $last $x_last $via_y
    set x_res [expr {$x_res + $width + 2.0}]
}

# Cd right of the resistors, top-aligned with C1
set x_cd [expr {$x_res - 0.8 + [plate_half $cd_side]}]
mim_down cd $cd_side $x_cd [expr {$y_small + ($c1_side - $cd_side) / 2.0}] lp_rc
set x_res_end [expr {$x_cd + [plate_half $cd_side] + 1.2}]

# core nets down to their tracks
foreach {net x y} [list vcas $x_vcas [expr {$y2 - $half - 0.4}] g $x_g [expr {$y1 - $half - 0.4}] vb $x_vb [expr {($vb_low + $vb_high) / 2.0}]] {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    stub $net $x $y
}

# cell outline and its tap ring
set x_min [expr {$x_cba - $cb_half - 7.5}]
set x_max [expr {max($x_logic_end + 2.5, $x_res_end + 1.0)}]
set y_min [expr {min($y_vdd - 2.0, $y_cf - $cf_side / 2.0 - 2.0)}]
set y_max [expr {max($y_cb_up + $cb_side / 2.0, $y_ccas + $ccas_side / 2.0) + 2.0}]
tap $x_min [expr {$y_min - 0.2}] $x_max [expr {$y_min + 0.2}]
tap $x_min [expr {$y_max - 0.2}] $x_max [expr {$y_max + 0.2}]
foreach x [list $x_min $x_max] {
    tap [expr {$x - 0.2}] [expr {$y_min + 0.2}] [expr {$x + 0.2}] [expr {$y_max - 0.2}] 0.6
}

# pins on the right edge
foreach net {en lp vcas vb_mix} {
    reach $net $x_max
}
rect m2 [expr {$x_logic - 1.0}] [expr {$y_vdd - 0.2}] $x_max [expr {$y_vdd + 0.2}]
rect via1 [expr {$x_logic - 0.9}] [expr {$y_vdd - 0.13}] [expr {$x_logic_end + 0.7}] [expr {$y_vdd + 0.13}]

# tracks
foreach net [concat {*}$tracks] {
    set xs [dict get $track_x $net]
    set t [dict get $track_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$t - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + 0.17}]
}

# vss: Ccas's bottom plates to the taps above M2, every bottom plate to the ring
foreach x [list [expr {$x_left + 0.2}] [expr {$x_right - 0.2}]] {
    stack13 $x [expr {$y2 + $tap_reach}]
    rect m3 [expr {$x - 0.3}] [expr {$y2 + $tap_reach}] [expr {$x + 0.3}] [expr {$y_ccas}]
    rect m3 [expr {$x - 0.3}] [expr {$y_ccas - 0.5}] [expr {$x > 0 ? $strap_half + 3.0 : -$strap_half - 3.0}] [expr {$y_ccas + 0.5}]
}
foreach x [list [expr {-$strap_half - 6.0}] [expr {$strap_half + 6.0}]] {
    rect m3 [expr {$x - 0.5}] $y_min [expr {$x + 0.5}] $y_cf
    stack13 $x $y_min
    rect m3 [expr {$x - 0.5}] $y_ccas [expr {$x + 0.5}] $y_max
    stack13 $x $y_max
}

# src and drain straps
rect m2 [expr {-$strap_half}] $y_min $strap_half $y_src
rect m3 [expr {-$strap_half}] $y_min $strap_half $y_src
rect m2 [expr {-$strap_half}] $y_drain $strap_half $y_max
rect m3 [expr {-$strap_half}] $y_drain $strap_half $y_max

# g_in: Cb's tops out to the left edge, through Rpin to the ring
set x_rpin [expr {$x_cba - $cb_half - 4.5}]
set y_rpin [expr {$y_max - 1.5 - [lindex $rpin_segments 1] - 4.1}]
lassign [resistor rpin $rpin_segments $x_rpin $y_rpin -1] x_last x_first via_y
rect m4 $x_min [expr {$y_mid - 0.3}] [expr {$x_cba + 0.5}] [expr {$y_mid + 0.3}]
rect m2 [expr {$x_first - 0.14}] [expr {min($via_y, $y_mid) - 0.19}] [expr {$x_first + 0.14}] [expr {max($via_y, $y_mid) + 0.19}]
rect m3 [expr {$x_first - 0.3}] [expr {$y_mid - 0.3}] [expr {$x_first + 0.3}] [expr {$y_mid + 0.3}]
rect via2 [expr {$x_first - 0.14}] [expr {$y_mid - 0.14}] [expr {$x_first + 0.14}] [expr {$y_mid + 0.14}]
rect via3 [expr {$x_first - 0.16}] [expr {$y_mid - 0.16}] [expr {$x_first + 0.16}] [expr {$y_mid + 0.16}]
rect m1 $x_min [expr {$via_y - 0.2}] $x_last [expr {$via_y + 0.2}]

# flatten, then label the ports in the subcircuit's order
flatten lna_core
load lna_core
set ports [list \
    g_in m4 [expr {$x_min + 0.3}] $y_mid \
    src m2 0.0 [expr {$y_min + 1.0}] \
    drain m2 0.0 [expr {$y_max - 1.0}] \
    vcas m3 [expr {$x_max - 0.3}] [dict get $track_y vcas] \
    vb_mix m3 [expr {$x_max - 0.3}] [dict get $track_y vb_mix] \
    en m3 [expr {$x_max - 0.3}] [dict get $track_y en] \
    lp m3 [expr {$x_max - 0.3}] [dict get $track_y lp] \
    vdd m2 [expr {$x_max - 0.3}] $y_vdd \
    vss m1 [expr {$x_max + 0.15}] 0.0]
set index 1
foreach {name layer x y} $ports {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
    incr index
}
gds write build/gds/lna_core.gds

# port places, in um, for the macro that places this cell
set places [open build/gds/lna_core.ports w]
foreach {name layer x y} $ports {
    puts $places "$name $layer $x $y"
}
close $places
quit -noprompt
