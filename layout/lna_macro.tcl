# lna_macro: the drawn core with the load strip stacked on its drain edge, the joining routes, straps and pins

# the load's bottom edge over the core's top edge, the right-hand channel for the joins and the pins, and a
# band over the load for the vdd strap, clear of Ct's top plate
set gap 1.5
set channel 10.5
set band 3.0

crashbackups stop
units internal
snap internal
gds read build/gds/lna_core.gds
gds read build/gds/lna_load.gds

# helpers, in um
proc um {value} { return [expr {round($value * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc pad {layer x y dx {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# outline of a cell and its port places from the file that its own script writes
proc outline {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}
proc ports {cell} {
    set file [open build/gds/$cell.ports]
    set places [dict create]
    foreach line [split [string trim [read $file]] "\n"] {
        lassign $line name layer x y
        dict set places $name [list $layer $x $y]
    }
    close $file
    return $places
}

# via stacks, each cut inside pads of both metals
set cut {via1 0.13 via2 0.14 via3 0.16 via4 0.59}
set metal_pad {m1 0.3 m2 0.3 m3 0.3 m4 0.8 m5 0.8}
proc stack {x y from to} {
    global cut metal_pad
    set metals {m1 m2 m3 m4 m5}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set k $low} {$k <= $high} {incr k} {
        pad [lindex $metals $k] $x $y [dict get $metal_pad [lindex $metals $k]]
    }
    for {set k $low} {$k < $high} {incr k} {
        pad via[expr {$k + 1}] $x $y [dict get $cut via[expr {$k + 1}]]
    }
}

lassign [outline lna_core] core_left core_bottom core_right core_top
lassign [outline lna_load] load_left load_bottom load_right load_top
set core [ports lna_core]
set load [ports lna_load]

# the core's lower-left corner at the origin and the load in the same x, so the abstract's origin is the
# outline's corner. The cells' edges below are in the macro's coordinates
set x_cells [expr {-$core_left}]
set y_core [expr {-$core_bottom}]
set core_right [expr {$core_right + $x_cells}]
set core_top [expr {$core_top + $y_core}]
set load_right [expr {$load_right + $x_cells}]
set y_load [expr {$core_top + $gap - $load_bottom}]
proc at {cell name} {
    global core load x_cells y_core y_load
    lassign [dict get [set $cell] $name] layer x y
    return [list $layer [expr {$x + $x_cells}] [expr {$y + [set y_$cell]}]]
}

cellname create lna_macro
load lna_macro
box values 0 0 0 0
getcell lna_core child 0 0 parent [um $x_cells] [um $y_core]
identify xcore
box values 0 0 0 0
getcell lna_load child 0 0 parent [um $x_cells] [um $y_load]
identify xload
select clear

set left 0.0
set bottom 0.0
set right [expr {max($core_right, $load_right) + $channel}]
set top [expr {$y_load + $load_top + $band}]

# drain: the core's metal3 strap onto a metal4 stub across the gap into the load's metal4 bus. The metal3 and
# via3 stop at the core's edge, 1.34 um clear of the Cblk plates; the bus goes on up to the top edge
lassign [at core drain] - x_drain y_core_drain
set y_load_edge [expr {$y_load + $load_bottom}]
rect m3 [expr {$x_drain - 4.0}] [expr {$y_core_drain - 0.5}] [expr {$x_drain + 4.0}] $core_top
rect m4 [expr {$x_drain - 2.5}] [expr {$core_top - 1.5}] [expr {$x_drain + 2.5}] [expr {$y_load_edge + 0.5}]
rect via3 [expr {$x_drain - 2.3}] [expr {$core_top - 1.3}] [expr {$x_drain + 2.3}] [expr {$core_top - 0.1}]
rect m4 [expr {$x_drain - 2.5}] [expr {$y_load + $load_top - 0.5}] [expr {$x_drain + 2.5}] $top

# right-hand channel: en and vb_mix on metal4 between the cells, the pins straight out on their own metal
set x_en [expr {$core_right + 2.0}]
set x_vb_mix [expr {$core_right + 4.5}]
set x_vss [expr {$core_right + 6.5}]
set x_vdd [expr {$right - 1.0}]

proc out {cell name x_end} {
    lassign [at $cell $name] layer x y
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.17}] $x_end [expr {$y + 0.17}]
    return $y
}

set y_en_core [out core en [expr {$right}]]
set y_en_load [out load en [expr {$x_en + 0.3}]]
rect m4 [expr {$x_en - 0.3}] [expr {$y_en_core - 0.3}] [expr {$x_en + 0.3}] [expr {$y_en_load + 0.3}]
pad via3 $x_en $y_en_core 0.16
pad via3 $x_en $y_en_load 0.16

set y_vb_core [out core vb_mix [expr {$x_vb_mix + 0.3}]]
lassign [at load vb_mix] - x_vb_load y_vb_load
rect m2 [expr {$x_vb_load - 0.3}] [expr {$y_vb_load - 0.2}] [expr {$x_vb_mix + 0.3}] [expr {$y_vb_load + 0.2}]
rect m4 [expr {$x_vb_mix - 0.3}] [expr {$y_vb_core - 0.3}] [expr {$x_vb_mix + 0.3}] [expr {$y_vb_load + 0.3}]
pad via3 $x_vb_mix $y_vb_core 0.16
stack $x_vb_mix $y_vb_load m2 m4

foreach {cell name} {core lp core vcas load gain_lo} {
    out $cell $name $right
}
lassign [at load rf_out] - x_rf_out y_rf_out
rect m2 [expr {$x_rf_out - 0.3}] [expr {$y_rf_out - 0.25}] $right [expr {$y_rf_out + 0.25}]

# vss: both rings' metal1 joined down the channel and out to the edge
lassign [at core vss] - - y_vss_core
lassign [at load vss] - - y_vss_load
foreach {y x_edge} [list $y_vss_core $core_right $y_vss_load $load_right] {
    rect m1 [expr {$x_edge - 0.3}] [expr {$y - 0.2}] [expr {$x_vss + 0.4}] [expr {$y + 0.2}]
}
rect m1 [expr {$x_vss - 0.4}] [expr {$y_vss_core - 0.2}] [expr {$x_vss + 0.4}] [expr {$y_vss_load + 0.2}]
rect m1 $x_vss [expr {$y_vss_core - 0.2}] $right [expr {$y_vss_core + 0.2}]

# vdd: a metal5 strap down the right edge and along the top to the load's pin beside drain
lassign [at core vdd] - x_vdd_core y_vdd_core
lassign [at load vdd] - x_vdd_top y_vdd_top
rect m2 [expr {$x_vdd_core - 0.3}] [expr {$y_vdd_core - 0.3}] $x_vdd [expr {$y_vdd_core + 0.3}]
stack $x_vdd $y_vdd_core m2 m5
rect m5 [expr {$right - 1.8}] [expr {$y_vdd_core - 0.8}] $right [expr {$top - 0.2}]
set y_strap [expr {$top - 1.2}]
rect m5 [expr {$x_vdd_top - 0.8}] [expr {$y_strap - 0.8}] $right [expr {$top - 0.2}]
rect m3 [expr {$x_vdd_top - 3.0}] [expr {$y_vdd_top - 0.5}] [expr {$x_vdd_top + 3.0}] $top
stack $x_vdd_top $y_strap m3 m5

# src and g_in out to the outline
lassign [at core src] - x_src y_src
rect m2 [expr {$x_src - 4.0}] $bottom [expr {$x_src + 4.0}] [expr {$y_src + 0.5}]
lassign [at core g_in] - x_gate y_gate
rect m4 $left [expr {$y_gate - 0.3}] [expr {$x_gate + 0.5}] [expr {$y_gate + 0.3}]

# pins in the subcircuit's order, on metal at the outline's edges, each with its direction and use
set pins [list \
    g_in m4 [expr {$left + 0.3}] $y_gate \
    src m2 $x_src [expr {$bottom + 0.3}] \
    drain m4 $x_drain [expr {$top - 0.3}] \
    rf_out m2 [expr {$right - 0.3}] $y_rf_out \
    en m3 [expr {$right - 0.3}] $y_en_core \
    gain_lo m3 [expr {$right - 0.3}] [lindex [at load gain_lo] 2] \
    lp m3 [expr {$right - 0.3}] [lindex [at core lp] 2] \
    iref m3 [expr {$right - 0.3}] [lindex [at core vcas] 2] \
    vdd m3 $x_vdd_top [expr {$top - 0.3}] \
    vss m1 [expr {$right - 0.3}] $y_vss_core \
    vdd m5 [expr {$right - 0.9}] [expr {($y_vdd_core + $top) / 2.0}]]
set kind {
    g_in {input analog} src {input analog} drain {output analog} rf_out {output analog} iref {input analog}
    en {input signal} gain_lo {input signal} lp {input signal} vdd {inout power} vss {inout ground}
}
set order [dict create]
foreach {name layer x y} $pins {
    if {![dict exists $order $name]} { dict set order $name [expr {[dict size $order] + 1}] }
    pad $layer $x $y 0.14
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [dict get $order $name]
    lassign [dict get $kind $name] class use
    port class $class
    port use $use
}

# the outline, for the abstract and the picture
box values [um $left] [um $bottom] [um $right] [um $top]
property FIXED_BBOX "[um $left] [um $bottom] [um $right] [um $top]"

gds write build/gds/lna_macro.gds
file mkdir build/lef
lef write build/lef/lna_macro.lef -hide
set file [open build/lef/lna_macro.lef]
set abstract [read $file]
close $file
set file [open build/lef/lna_macro.lef w]
puts -nonewline $file "# lna_macro abstract, generated by layout/lna_macro.tcl with Magic's lef write\n$abstract"
close $file
puts "lna_macro outline [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um"
quit -noprompt
