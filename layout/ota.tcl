# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# all figures in um, on the 5 nm grid; rows of kit transistors (no rings) between tap strips, each
# row's S/D strips joined by m2 tracks over it, gate pads by an m1 bar and an m2 track above it, and
# m3 lines down the cell joining the rows; the nwell holds the pfet rows at the top

# DRAWING HELPERS
source layout/draw.tcl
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
# each net's line at its x; tie {net y} adds a via2 there; lines are drawn from the collected heights
proc tie {net y} {
    via2 $::col($net) $y
    lappend ::ties($net) $y
}
proc trunk {net {y0 ""} {y1 ""}} {
    set ys $::ties($net)
    if {$y0 ne ""} { lappend ys $y0 }
    if {$y1 ne ""} { lappend ys $y1 }
    set x $::col($net)
    rect metal3 [expr {$x - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
# an m2 track from the line of net to x, at y
proc feed {net x y} {
    set xn $::col($net)
    track [expr {min($x, $xn) - 0.19}] [expr {max($x, $xn) + 0.19}] $y
    tie $net $y
}
# the finger whose gate lies nearest x
proc gnear {name x} {
    set best 0
    for {set k 1} {$k < [lindex $::dev($name) 3]} {incr k} {
        if {abs([gx $name $k] - $x) < abs([gx $name $best] - $x)} { set best $k }
    }
    return $best
}
# gate bar over all fingers on side t, tied to net's line by a via about 1 um right of it
proc gates {name net {last ""}} {
    set nf [lindex $::dev($name) 3]
    gatebar $name t 0 [expr {$nf - 1}]
    set k [gnear $name [expr {$::col($net) + 1.0}]]
    gvia $name t $k
    feed $net [gx $name $k] [gy $name t]
}
# a rail (m1) to net's line: via1 0.7 um right of the line, m2 across, via2
proc railtie {net y} {
    via1 [expr {$::col($net) + 0.7}] $y
    feed $net [expr {$::col($net) + 0.7}] $y
}

cellname rename (UNNAMED) ota_draw
load ota_draw

# FLOORPLAN
# from the bottom: ptap, sinks K2 K1, bottom cascodes B2 B1, ptap, tail family T3 T2 T1, input pair
# I2 I1 (small nfets right of it), ptap; nwell: ntap, small pfets P2, reference and mirror P1,
# cascodes C2 C1, sources S2 S1, ntap. The compensation MIMs lie over T and I, right of x = 49
# the m3 lines' x, VSSA's between the inputs'
array set col {
    INP 1.5 VSS 2.75 INN 4.0 fold_p 5.0 fold_n 6.0 tail 8.0 IBIAS 10.0 bias_p 12.0 cascode_p 14.0
    sink_p 16.0 sink_n 17.0 CMFB 19.0 enable 26.0 PD 27.0 cascode_n 29.0 bias_n 31.0 VBCM 33.0
    drop_n 45.0 VSS2 47.0 replica_mid 66.0 OUTP 69.3 OUTN 70.3 drop_p 76.0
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

# TAP STRIPS
tap_rail p 0.5 88.5 0.3
tap_rail p 0.5 88.5 $yR5
tap_rail p 0.5 88.5 $yR11
tap_rail n 0.5 88.5 $yR12
tap_rail n 0.5 72.5 $yRT
rect nwell 0.0 44.2 89.0 73.8
foreach y [list 0.3 $yR5 $yR11] { railtie VSS $y; railtie VSS2 $y }
foreach y [list $yR12 $yRT] { railtie VDD $y; railtie VDD2 $y }

# SINKS K2 K1
# two-finger units on shared VSSA strips, p and n alternating (K1 p first, K2 n first); the VBCM
# replica's sink at K1's end, its gate from below
set nk sky130_fd_pr__nfet_01v8
fet K2 $nk 4 3 18 0.5 $yK2
set xr [fet K1 $nk 4 3 18 0.5 $yK1]
fet Rs $nk 4 3 2 [expr {$xr + 0.6}] $yK1
foreach row {K1 K2} first {sink_p sink_n} second {sink_n sink_p} {
    set y [lindex $dev($row) 5]
    for {set k 0} {$k <= 18} {incr k 2} { sd $row $k 1.6 }
    for {set u 0} {$u < 9} {incr u} {
        set net [expr {$u % 2 ? $second : $first}]
        sd $row [expr {2 * $u + 1}] [expr {$net eq "sink_p" ? 0.8 : 0.0}]
    }
    track 0.5 [expr {$row eq "K1" ? 67.5 : 60.0}] [expr {$y + 1.6}]
    track 0.5 60.0 [expr {$y + 0.8}]
    track 0.5 60.0 $y
    tie VSS [expr {$y + 1.6}]
    tie VSS2 [expr {$y + 1.6}]
    tie sink_p [expr {$y + 0.8}]
    tie sink_n $y
    gates $row CMFB
}
sd Rs 0 1.6
sd Rs 2 1.6
sd Rs 1 -1.6
feed replica_mid [sx Rs 1] [expr {$yK1 - 1.6}]
gatebar Rs b 0 1
gvia Rs b 0
feed VBCM [gx Rs 0] [gy Rs b]

# BOTTOM CASCODES B2 B1
# nine-finger units, p n in B1 and n p in B2; the cascode's replica diode at B1's end, the VBCM
# replica's cascode at B2's end (its drain down to VBCM below the row). Tracks in mirrored order,
# sink_p OUTP OUTN sink_n, so that each output lies beside the other and its own sink
set xa [fet B1a $nk 4 4 9 0.5 $yB1]
set xb [fet B1b $nk 4 4 9 [expr {$xa + 0.6}] $yB1]
fet Rn $nk 4 4 2 [expr {$xb + 0.6}] $yB1
fet B2a $nk 4 4 9 0.5 $yB2
fet B2b $nk 4 4 9 [expr {$xa + 0.6}] $yB2
fet Rc $nk 4 4 2 [expr {$xb + 0.6}] $yB2 1 0
foreach unit {B1a B1b B2a B2b} side {p n n p} {
    for {set k 0} {$k <= 9} {incr k} {
        if {$k % 2} {
            sd $unit $k [expr {$side eq "p" ? 0.8 : 0.0}]
        } else {
            sd $unit $k [expr {$side eq "p" ? 1.6 : -0.8}]
        }
    }
}
foreach row {B1 B2} {
    set y [set y$row]
    track 0.5 [expr {$xb + 0.1}] [expr {$y + 1.6}]
    track 0.5 [expr {$xb + 0.1}] [expr {$y + 0.8}]
    track 0.5 [expr {$xb + 0.1}] $y
    track 0.5 [expr {$xb + 0.1}] [expr {$y - 0.8}]
    tie sink_p [expr {$y + 1.6}]
    tie OUTP [expr {$y + 0.8}]
    tie OUTN $y
    tie sink_n [expr {$y - 0.8}]
    gatebar ${row}a t 0 8
    gatebar ${row}b t 0 8
    set k [gnear ${row}a [expr {$col(cascode_n) + 1.0}]]
    gvia ${row}a t $k
    feed cascode_n [gx ${row}a $k] [gy ${row}a t]
}
gatebar Rn t 0 1
gatebar Rc t 0 1
# the bar runs on across the gaps between the units
rect metal1 [expr {[gx B1a 8] + 1.98}] [expr {[padc B1a t] - 0.115}] [expr {[gx Rn 0] - 1.98}] [expr {[padc B1a t] + 0.115}]
rect metal1 [expr {[gx B2a 8] + 1.98}] [expr {[padc B2a t] - 0.115}] [expr {[gx Rc 0] - 1.98}] [expr {[padc B2a t] + 0.115}]
jumper Rn 1
sd Rn 0 -1.6
sd Rn 2 -1.6
feed drop_n [sx Rn 2] [expr {$yB1 - 1.6}]
sd Rc 0 -1.6
sd Rc 2 -1.6
feed replica_mid [sx Rc 2] [expr {$yB2 - 1.6}]
set yv 11.35
riser Rc 1 $yv
via1 [sx Rc 1] $yv
feed VBCM [sx Rc 1] $yv

# TAIL FAMILY T3 T2 T1
# two-finger units on shared VSSA strips: the tail's 37 with the bias diode (T1), the sources' bias
# sink (T2) and the p cascode's bias sink (T3) in their middles
foreach row {T1 T2 T3} nf {32 32 30} special {bias_n bias_p cascode_p} units {{6 7 8 9} {6 7 8 9} {6 7}} {
    set y [set y$row]
    fet $row $nk 2 2 $nf 0.5 $y
    for {set k 0} {$k <= $nf} {incr k 2} { sd $row $k 0.66 }
    for {set u 0} {$u < $nf / 2} {incr u} {
        sd $row [expr {2 * $u + 1}] [expr {$u in $units ? -0.22 : 0.22}]
    }
    track 0.5 74.1 [expr {$y + 0.66}]
    track 0.5 74.1 [expr {$y + 0.22}]
    track [expr {min($col($special), [sx $row 13]) - 0.2}] [expr {[sx $row [expr {2 * [lindex $units end] + 1}]] + 0.2}] [expr {$y - 0.22}]
    tie VSS [expr {$y + 0.66}]
    tie VSS2 [expr {$y + 0.66}]
    tie tail [expr {$y + 0.22}]
    tie $special [expr {$y - 0.22}]
    gates $row bias_n
}

# INPUT PAIR I2 I1
# four two-finger units a row on shared tail strips, A B B A over B A A B, an all-VSSA dummy at each
# end (m1 over it); A (Xinput_p) gates to INP, up in I1 and down in I2, B (Xinput_n) to INN the
# other way, so that the rows' facing gate tracks are both INN
set nl sky130_fd_pr__nfet_01v8_lvt
foreach row {I1 I2} pattern {{p n n p} {n p p n}} up {t b} {
    set down [expr {$up eq "t" ? "b" : "t"}]
    set y [set y$row]
    set x [fet ${row}dl $nl 3.75 1.5 2 0.5 $y]
    set x [fet $row $nl 3.75 1.5 8 [expr {$x + 0.4}] $y]
    set x [fet ${row}dr $nl 3.75 1.5 2 [expr {$x + 0.4}] $y]
    foreach d [list ${row}dl ${row}dr] {
        rect metal1 [expr {[sx $d 0] - 0.145}] [expr {$y - 2.265}] [expr {[sx $d 2] + 0.145}] [expr {$y + 2.265}]
        via1 [expr {([sx $d 0] + [sx $d 2]) / 2}] [expr {$y - 1.2}]
    }
    track 0.5 23.65 [expr {$y - 1.2}]
    tie VSS [expr {$y - 1.2}]
    for {set k 0} {$k <= 8} {incr k 2} { sd $row $k 1.2 }
    foreach u {0 1 2 3} side $pattern {
        # Xinput_p (p) drains fold_n, Xinput_n (n) drains fold_p
        sd $row [expr {2 * $u + 1}] [expr {$side eq "p" ? -0.4 : 0.4}]
        foreach f [list [expr {2 * $u}] [expr {2 * $u + 1}]] {
            gvia $row [expr {$side eq "p" ? $up : $down}] $f
        }
    }
    track 0.5 23.65 [expr {$y + 1.2}]
    track 4.77 19.38 [expr {$y + 0.4}]
    track 4.77 19.38 [expr {$y - 0.4}]
    tie tail [expr {$y + 1.2}]
    tie fold_p [expr {$y + 0.4}]
    tie fold_n [expr {$y - 0.4}]
    feed INP [gx $row 7] [gy $row $up]
    feed INN [gx $row 7] [gy $row $down]
}

# SMALL NFETS
# the sinks' drop in two halves about a ptap strip (drains to drop_n, gates to cascode_n); the
# power-down clamps above, gates down to PD, sources up to the ptap strip
set yNA 33.4
set yNR 34.6
set yNB 35.6
set yNC 37.6
tap_rail p 25.0 48.0 $yNR
railtie VSS2 $yNR
fet Nda $nk 0.42 10 2 25.5 $yNA 0 1
fet Ndb $nk 0.42 10 2 25.5 $yNB 1 0
foreach d {Nda Ndb} side {b t} {
    riser $d 0 $yNR
    riser $d 2 $yNR
    sd $d 1 0.0
    feed drop_n [sx $d 1] [lindex $dev($d) 5]
    gatebar $d $side 0 1
    set k 0
    gvia $d $side $k
    feed cascode_n [gx $d $k] [gy $d $side]
}
# clamps: drain strip (1) 0.6 right of its net's line
foreach {name model l net} [list Xpd_n $nk 1 enable Xoff_cascode_n $nk 0.5 cascode_n \
        Xoff_bias_n $nk 0.5 bias_n Xoff_replica $nk 0.5 VBCM] {
    set xl [expr {$col($net) + 0.6 - 0.145 - ($l + 0.29)}]
    fet $name $model 0.42 $l 1 $xl $yNC 0 1
    riser $name 0 $yR11
    sd $name 1 0.0
    feed $net [sx $name 1] $yNC
    gvia $name b 0
}
track [expr {[gx Xpd_n 0] - 0.16}] [expr {[gx Xoff_replica 0] + 0.16}] [gy Xpd_n b]
tie PD [gy Xpd_n b]

# SMALL PFETS P2
# power-down clamps (gates to enable, level 1) and the n cascode's drop in two halves (gates to
# cascode_p, level 2), sources down to the ntap strip; pd_p's gate to PD on level 1
set np sky130_fd_pr__pfet_01v8
set l1 [expr {$yP2 + 0.21 + 0.32 + 0.1}]
set l2 [expr {$l1 + 0.45}]
foreach {name l net} {Xoff_reference 0.5 IBIAS Xoff_bias_p 0.5 bias_p Xoff_cascode_p 0.5 cascode_p} {
    set xl [expr {$col($net) + 0.6 - 0.145 - ($l + 0.29)}]
    fet $name $np 0.42 $l 1 $xl $yP2 1 0
    riser $name 0 $yR12
    sd $name 1 0.0
    feed $net [sx $name 1] $yP2
    gvia $name t 0
}
track [expr {[gx Xoff_reference 0] - 0.16}] [expr {$col(enable) + 0.19}] $l1
tie enable $l1
# pd_p: drain strip (0) 0.6 right of enable's line, gate right of PD's line
fet Xpd_p sky130_fd_pr__pfet_01v8_hvt 0.42 1 1 [expr {$col(enable) + 0.6 - 0.145}] $yP2 1 0
riser Xpd_p 1 $yR12
sd Xpd_p 0 0.0
feed enable [sx Xpd_p 0] $yP2
gvia Xpd_p t 0
feed PD [gx Xpd_p 0] $l1
# drop halves
fet Pda $np 0.42 4 2 62.7 $yP2 1 0
fet Pdb $np 0.42 4 2 72.165 $yP2 1 0
foreach d {Pda Pdb} {
    riser $d 0 $yR12
    riser $d 2 $yR12
    sd $d 1 0.0
    gatebar $d t 0 1
    foreach k {0 1} {
        rect metal1 [expr {[gx $d $k] - 0.13}] [padc $d t] [expr {[gx $d $k] + 0.13}] $l2
        via1 [gx $d $k] $l2
    }
}
track [expr {[sx Pda 1] - 0.16}] [expr {[sx Pdb 1] + 0.16}] $yP2
tie drop_p $yP2
track [expr {$col(cascode_p) - 0.19}] [expr {[gx Pdb 1] + 0.16}] $l2
tie cascode_p $l2

# REFERENCE AND MIRROR P1
# one row of lvt fingers on shared VDDA strips: reference (R) and the tail family's feed (M) as
# R M M R R M M R
set nv sky130_fd_pr__pfet_01v8_lvt
fet P1 $nv 2 4 16 0.5 $yP1
for {set k 0} {$k <= 16} {incr k 2} { sd P1 $k 0.66 }
foreach u {0 1 2 3 4 5 6 7} r {1 0 0 1 1 0 0 1} {
    sd P1 [expr {2 * $u + 1}] [expr {$r ? 0.22 : -0.22}]
}
track 0.5 69.4 [expr {$yP1 + 0.66}]
track 0.5 69.4 [expr {$yP1 + 0.22}]
track 0.5 69.4 [expr {$yP1 - 0.22}]
tie VDD [expr {$yP1 + 0.66}]
tie VDD2 [expr {$yP1 + 0.66}]
tie IBIAS [expr {$yP1 + 0.22}]
tie bias_n [expr {$yP1 - 0.22}]
gates P1 IBIAS

# CASCODES C2 C1
# thirteen-finger units (sources at the even strips), A B B A over B A A B; the p cascodes' replica
# diode at C1's end, its sources to drop_p. Tracks in mirrored order, fold_p OUTP OUTN fold_n
foreach row {C1 C2} pattern {{p n n p} {n p p n}} {
    set y [set y$row]
    set x 0.5
    foreach u {a b c d} side $pattern {
        set x [fet $row$u $np 2 1 13 $x $y]
        set x [expr {$x + 0.6}]
        for {set k 0} {$k <= 13} {incr k} {
            if {$k % 2} {
                sd $row$u $k [expr {$side eq "p" ? 0.22 : -0.22}]
            } else {
                sd $row$u $k [expr {$side eq "p" ? 0.66 : -0.66}]
            }
        }
    }
    foreach dy {0.66 -0.66} { track 0.5 70.6 [expr {$y + $dy}] }
    foreach dy {0.22 -0.22} { track 0.5 71.0 [expr {$y + $dy}] }
    tie fold_p [expr {$y + 0.66}]
    tie OUTP [expr {$y + 0.22}]
    tie OUTN [expr {$y - 0.22}]
    tie fold_n [expr {$y - 0.66}]
    gatebar ${row}a t 0 12
    rect metal1 [expr {[gx ${row}a 12]}] [expr {[padc ${row}a t] - 0.115}] [expr {[gx ${row}d 0]}] [expr {[padc ${row}a t] + 0.115}]
    gatebar ${row}d t 0 12
    set k [gnear ${row}a [expr {$col(cascode_p) + 1.0}]]
    gvia ${row}a t $k
    feed cascode_p [gx ${row}a $k] [gy ${row}a t]
}
fet Rp $np 2 1 6 71.14 $yC1
gatebar Rp t 0 5
rect metal1 [gx C1d 12] [expr {[padc Rp t] - 0.115}] [gx Rp 0] [expr {[padc Rp t] + 0.115}]
foreach k {0 2 4 6} { sd Rp $k 0.66 }
foreach k {1 3 5} { jumper Rp $k }
track [expr {[sx Rp 0] - 0.16}] [expr {[sx Rp 6] + 0.16}] [expr {$yC1 + 0.66}]
tie drop_p [expr {$yC1 + 0.66}]

# SOURCES S2 S1
# two-finger units on shared VDDA strips: the bias diode first, then p and n alternating (S1 p
# first, S2 n first), then the n cascode's feed (S1) or the VBCM replica's source (S2)
foreach row {S1 S2} first {fold_p fold_n} second {fold_n fold_p} last {cascode_n VBCM} {
    set y [set y$row]
    fet $row $np 6 1.5 40 0.5 $y
    for {set k 0} {$k <= 40} {incr k 2} { sd $row $k 2.4 }
    sd $row 1 0.0
    for {set u 1} {$u < 19} {incr u} {
        set net [expr {$u % 2 ? $first : $second}]
        sd $row [expr {2 * $u + 1}] [expr {$net eq "fold_p" ? 1.6 : 0.8}]
    }
    sd $row 39 -0.8
    track 0.5 72.4 [expr {$y + 2.4}]
    track 0.5 72.4 [expr {$y + 1.6}]
    track 0.5 72.4 [expr {$y + 0.8}]
    tie VDD [expr {$y + 2.4}]
    tie VDD2 [expr {$y + 2.4}]
    tie fold_p [expr {$y + 1.6}]
    tie fold_n [expr {$y + 0.8}]
    feed bias_p [sx $row 1] $y
    feed $last [sx $row 39] [expr {$y - 0.8}]
    gates $row bias_p
}

# COMPENSATION
# one MIM a side over the tail rows, the outputs' lines between them; bottom plates (m3) down to
# the tail rows' VSSA tracks in their margins beside the lines, top plates (m4) to the lines
set cm [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 17.32 l 17.32]
set ym 32.5
set xcp [expr {$col(OUTP) - 10.3}]
set xcn [expr {$col(OUTN) + 10.3}]
place $cm Xcompensate_p $xcp $ym
place $cm Xcompensate_n $xcn $ym h
foreach row {T1 T2 T3} {
    via2 [expr {$xcp + 8.8}] [expr {[set y$row] + 0.66}]
    via2 [expr {$xcn - 8.8}] [expr {[set y$row] + 0.66}]
}
# (over the plate's top edge: the kit's bottom-plate contact, m4, runs up its outer side)
set yt [expr {$ym + 9.45}]
rect metal4 [expr {$xcp + 5.0}] [expr {$ym + 8.0}] [expr {$xcp + 7.5}] [expr {$yt + 0.25}]
rect metal4 [expr {$xcp + 5.0}] [expr {$yt - 0.25}] [expr {$col(OUTP) + 0.17}] [expr {$yt + 0.25}]
via3 $col(OUTP) $yt
rect metal4 [expr {$xcn - 7.5}] [expr {$ym + 8.0}] [expr {$xcn - 5.0}] [expr {$yt + 0.25}]
rect metal4 [expr {$col(OUTN) - 0.17}] [expr {$yt - 0.25}] [expr {$xcn - 5.0}] [expr {$yt + 0.25}]
via3 $col(OUTN) $yt

# LINES AND PORTS
# lines with a port run to the cell's bottom (IBIAS to its top)
trunk VSS
trunk VSS2
trunk VDD
trunk VDD2
foreach net {CMFB VBCM PD} { trunk $net 0.0 }
# each pair's lines to the same height
foreach {a b} {INP INN OUTP OUTN} {
    set ytop [tcl::mathfunc::max {*}$ties($a) {*}$ties($b)]
    trunk $a 0.0 $ytop
    trunk $b 0.0 $ytop
}
trunk IBIAS "" $yRT
foreach net {fold_p fold_n tail bias_p cascode_p sink_p sink_n enable cascode_n bias_n drop_n replica_mid drop_p} {
    trunk $net
}

# FLATTEN, PORTS, WRITE
flatten ota
load ota
pin VDDA metal1 0.5 [expr {$yRT - 0.25}] 4.0 [expr {$yRT + 0.25}] 1
pin VSSA metal1 0.5 0.05 4.0 0.55 2
foreach net {INP INN OUTP OUTN CMFB VBCM PD} index {3 4 5 6 7 8 9} {
    pin $net metal3 [expr {$col($net) - 0.2}] 0.0 [expr {$col($net) + 0.2}] 0.4 $index
}
pin IBIAS metal3 [expr {$col(IBIAS) - 0.2}] [expr {$yRT - 0.2}] [expr {$col(IBIAS) + 0.2}] [expr {$yRT + 0.19}] 10
select top cell
set bb [box values]
puts "ota bbox (um): [lmap v $bb {expr {$v * 0.005}}]"
puts "ota area (um2): [expr {($bb ne "" ? ([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.000025 : 0)}]"
file mkdir build/layout
cd build/layout
save ota
gds write ota
quit -noprompt
