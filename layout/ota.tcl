# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# all figures in um, on the 5 nm grid; rows of kit transistors (no rings) between tap strips, each
# row's S/D strips joined by m2 tracks over it, gate pads by an m1 bar and an m2 track above it, and
# m3 lines down the cell joining the rows; the nwell holds the pfet rows at the top

# DRAWING HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}
proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}
proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
# m2 track at y from x0 to x1
proc track {x0 x1 y} { rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }

# TRANSISTORS
# a kit transistor of nf fingers w wide, its diffusion's lower left x at xl and its centre at yc;
# returns its right edge. Fingers' pitch l + 0.29; strip k at sx, gate k at gx; pads at padc
proc fet {name model w l nf xl yc {topc 1} {botc 1}} {
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc $topc botc $botc]
    set p [expr {$l + 0.29}]
    set xc [expr {$xl + ($nf * $p + 0.29) / 2.0}]
    # a one-sided device's diffusion sits off the cell's origin
    set dy [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set off [expr {$topc == $botc ? 0 : ($topc ? -$dy : $dy)}]
    place $cell $name $xc [expr {$yc - $off}]
    set ::dev($name) [list $model $w $l $nf $xc $yc]
    return [expr {$xl + $nf * $p + 0.29}]
}
proc sx {name k} {
    lassign $::dev($name) model w l nf xc yc
    expr {$xc - $nf * ($l + 0.29) / 2.0 + $k * ($l + 0.29)}
}
proc gx {name k} {
    set l [lindex $::dev($name) 2]
    expr {[sx $name $k] + ($l + 0.29) / 2.0}
}
proc padc {name side} {
    lassign $::dev($name) model w l nf xc yc
    set o [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    expr {$side eq "t" ? $yc + $w / 2.0 + $o : $yc - $w / 2.0 - $o}
}
# strip k to the m2 track dy above the row's centre
proc sd {name k dy} { via1 [sx $name $k] [expr {[lindex $::dev($name) 5] + $dy}] }
# m1 bar over the pads of fingers k0..k1 on side t or b
proc gatebar {name side k0 k1} {
    set l [lindex $::dev($name) 2]
    set y [padc $name $side]
    rect metal1 [expr {[gx $name $k0] - $l / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[gx $name $k1] + $l / 2.0 - 0.02}] [expr {$y + 0.115}]
}
# the gate track's height beside pad side t or b, and a via1 there on finger k
proc gy {name side} { expr {[padc $name $side] + ($side eq "t" ? 0.1 : -0.1)} }
proc gvia {name side k} { via1 [gx $name $k] [gy $name $side] }
# strip k of a diode tied up to its gate bar
proc jumper {name k} {
    lassign $::dev($name) model w l nf xc yc
    set x [sx $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {$yc + $w / 2.0 - 0.1}] [expr {$x + 0.115}] [padc $name t]
}
# strip k run in m1 to height y (a rail)
proc riser {name k y} {
    lassign $::dev($name) model w l nf xc yc
    set x [sx $name $k]
    set y0 [expr {$y > $yc ? $yc : $y}]
    set y1 [expr {$y > $yc ? $y : $yc}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# M3 LINES
# each net's line at its x; join {net y} adds a via2 there; lines are drawn from the collected heights
proc join {net y} {
    via2 $::col($net) $y
    lappend ::joins($net) $y
}
proc line {net {y0 ""} {y1 ""}} {
    set ys $::joins($net)
    if {$y0 ne ""} { lappend ys $y0 }
    if {$y1 ne ""} { lappend ys $y1 }
    set x $::col($net)
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
# an m2 track from the line of net to x, at y
proc feed {net x y} {
    set xn $::col($net)
    track [expr {min($x, $xn) - 0.19}] [expr {max($x, $xn) + 0.19}] $y
    join $net $y
}

cellname rename (UNNAMED) ota_draw
load ota_draw

# FLOORPLAN
# from the bottom: ptap, sinks K2 K1, bottom cascodes B2 B1, ptap, tail family T3 T2 T1, input pair
# I2 I1 (small nfets right of it), ptap; nwell: ntap, small pfets P2, reference and mirror P1,
# cascodes C2 C1, sources S2 S1, ntap. The compensation MIMs lie over T and I, right of x = 49.5
array set col {
    VSS 1.0 INP 2.5 INN 3.5 fold_p 5.0 fold_n 6.0 tail 8.0 IBIAS 10.0 bias_p 12.0 cascode_p 14.0
    sink_p 16.0 sink_n 17.0 CMFB 19.0 enable 26.0 PD 27.0 cascode_n 29.0 bias_n 31.0 VBCM 33.0
    drop_n 45.0 VSS2 47.0 replica_mid 66.0 OUTP 69.7 OUTN 70.7 drop_p 76.0
}
set col(VDD) $col(VSS)
set col(VDD2) $col(VSS2)
set yK2 3.3
set yK1 8.5
set yB2 13.7
set yB1 18.9
set yR5 22.4
set yT3 24.4
set yT2 27.6
set yT1 30.8
set yI2 35.0
set yI1 40.1
set yR11 43.4
set yR12 44.9
set yP2 46.6
set yP1 49.6
set yC2 52.9
set yC1 56.2
set yS2 61.5
set yS1 68.8
set yRT 73.2
