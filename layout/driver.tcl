# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/driver.tcl
# all figures in um, on the 5 nm grid

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) driver_draw
load driver_draw

# FLOORPLAN
# from the bottom: ptap and VSSA, VREFL's track, nfet S/D tracks, nfet row, gate tracks, pfet row,
# pfet S/D tracks, VREFH's track, ntap and VDDA. One column a gate, its nfet under its pfet and one
# gate strip through both, each input inverter beside the gates it feeds, so that BIT's path to the
# low select (five gates) runs short; the switches in the last column, on the OUT axis x0
set yn 0.0
set yp 5.2
set x0 32.0
set xe 33.6
array set rail [list n VSSA p VDDA]
array set rail_y {n -3.9 p 13.1}
# each S/D net reaches only from its driving column to its m3 line, so all share one level beside
# their row; the gate nets, which run to their loads, share six levels, lsel below hselb where the
# switches' gate strips meet
foreach net {bitb tdelb pdb enlb enl hselb lx lt ltb lsel} {
    set trk(n,$net) -1.7
    set trk(p,$net) 7.6
}
set trk(n,VREFL) -3.0
set trk(p,VREFH) 12.3
foreach {level nets} {1.0 {DRV_EN enlb enl lx ltb} 1.7 {PD pdb lsel} 2.4 {TDEL bitb lt} 3.1 BIT
        3.8 tdelb 4.5 hselb} {
    foreach net $nets { set trk(g,$net) $level }
}

# LOGIC COLUMNS
# x, gate net, nfet w and l, its left and right S/D nets, pfet w and l, its left and right S/D nets
# (- : the series node to the next column's nfet); logic nfets L = 0.15, hvt pfets L = 0.35
set n_l 0.15
set p_l 0.35
set columns [list \
    XIE1 1.6 DRV_EN 0.42 2 VSSA enlb 0.42 2 VDDA enlb \
    XIE2 4.9 enlb 0.42 2 VSSA enl 0.42 2 VDDA enl \
    XIP1 7.4 PD 0.42 $n_l VSSA pdb 0.84 $p_l VDDA pdb \
    XH1 9.05 pdb 0.84 $n_l hselb - 0.84 $p_l VDDA hselb \
    XH2 10.7 tdelb 0.84 $n_l - - 0.84 $p_l hselb VDDA \
    XH3 12.35 enl 0.84 $n_l - - 0.84 $p_l VDDA hselb \
    XH4 14.0 BIT 0.84 $n_l - VSSA 0.84 $p_l hselb VDDA \
    XIT1 15.65 TDEL 0.42 $n_l VSSA tdelb 0.84 $p_l VDDA tdelb \
    XIB1 17.3 BIT 0.42 $n_l VSSA bitb 0.84 $p_l VDDA bitb \
    XL1 18.95 enl 0.84 $n_l lx - 0.84 $p_l VDDA lx \
    XL2 20.6 bitb 0.84 $n_l - VSSA 0.84 $p_l lx VDDA \
    XL3 22.25 tdelb 0.84 $n_l lt - 0.84 $p_l VDDA lt \
    XL4 23.9 lx 0.84 $n_l - VSSA 0.84 $p_l lt VDDA \
    XL5 25.55 lt 0.42 $n_l VSSA ltb 0.84 $p_l VDDA ltb \
    XL6 27.2 pdb 0.84 $n_l lsel - 1.68 $p_l VDDA lsel \
    XL7 28.85 ltb 0.84 $n_l - VSSA 1.68 $p_l lsel VDDA]
set last ""
foreach {name x g nw nl na nb pw pl pa pb} $columns {
    mos ${name}N sky130_fd_pr__nfet_01v8 $nw $nl $x
    mos ${name}P sky130_fd_pr__pfet_01v8_hvt $pw $pl $x
    gate ${name}N $g
    gate ${name}P $g
    foreach s {-1 1} net [list $na $nb] { if {$net ne "-"} { sd ${name}N $s $net } }
    sd ${name}P -1 $pa
    sd ${name}P 1 $pb
    # a series node: this nfet's left strip and the last one's right strip, joined under the row
    if {$na eq "-"} {
        set xa [sdx ${last}N 1]
        set xb [sdx ${name}N -1]
        set yj [expr {$yn - $nw - 0.45}]
        vstrip $xa [expr {$yn - $nw + 0.1}] [expr {$yj - 0.15}]
        vstrip $xb [expr {$yn - $nw + 0.1}] [expr {$yj - 0.15}]
        rect metal1 [expr {$xa - 0.115}] [expr {$yj - 0.15}] [expr {$xb + 0.115}] [expr {$yj + 0.15}]
    }
    set last $name
}

# NETS ACROSS THE ROWS (m3), each beside the column that drives it
foreach {net x} {enlb 3.25 enl 6.6 pdb 8.2 hselb 9.88 tdelb 16.5 bitb 18.15 lx 19.78 lt 23.08
        ltb 26.4 lsel 28.0} {
    join3 $net $x {n g p}
}

# SWITCHES
# OUT rises on m3 along the axis x0, from the nfet's drain to the pfets', and leaves at its middle, so
# that it meets both switches alike. XSL (2/0.15) is one finger, its drain on the axis: two halves of
# w = 1 simulate up to 15 % more on-resistance than the schematic's w = 2 (narrow-width bins).
# XSH (12/0.15) is two halves of w = 6, mirrored about the axis, their drains joined across it
set d 0.6
mos XSL sky130_fd_pr__nfet_01v8 2 0.15 [expr {$x0 - 0.22}]
gate XSL lsel
sd XSL -1 VREFL
foreach {s} {-1 1} {
    set tag [expr {$s < 0 ? "a" : "b"}]
    mos XSH$tag sky130_fd_pr__pfet_01v8 6 0.15 [expr {$x0 + $s * $d}]
    gate XSH$tag hselb
    sd XSH$tag $s VREFH
}
set yon [expr {$yn - 2.0 - 0.45}]
set yop [expr {$yp + 6.0 + 0.45}]
vstrip $x0 [expr {$yn - 1.9}] $yon
foreach s {-1 1} { vstrip [expr {$x0 + $s * ($d - 0.22)}] [expr {$yp + 5.9}] $yop }
rect metal1 [expr {$x0 - $d + 0.105}] [expr {$yop - 0.17}] [expr {$x0 + $d - 0.105}] [expr {$yop + 0.17}]
foreach y [list $yon $yop] {
    via1 $x0 $y
    via2 $x0 $y
}
rect metal3 [expr {$x0 - 0.15}] [expr {$yon - 0.19}] [expr {$x0 + 0.15}] [expr {$yop + 0.19}]
# the reference tracks reach the right edge
foreach key {n,VREFL p,VREFH} { lappend tx($key) [expr {$xe - 0.3}] }
# the inputs' tracks reach the left edge
foreach key {g,BIT g,DRV_EN g,TDEL g,PD} { lappend tx($key) 0.3 }

# TRACKS, TAPS AND RAILS
draw_tracks
tap_rail p -0.4 $xe $rail_y(n)
tap_rail n -0.4 $xe $rail_y(p)
rect nwell -0.8 [expr {$yp - 0.7}] [expr {$xe + 0.4}] [expr {$rail_y(p) + 0.6}]

# FLATTEN, PORTS, WRITE
flatten driver
load driver
proc pin_left {name y index} { pin $name metal2 0.1 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}] $index }
proc pin_right {name y index} {
    pin $name metal2 [expr {$::xe - 0.6}] [expr {$y - 0.15}] [expr {$::xe - 0.1}] [expr {$y + 0.15}] $index
}
pin VDDA metal1 -0.4 [expr {$rail_y(p) - 0.25}] 0.6 [expr {$rail_y(p) + 0.25}] 1
pin VSSA metal1 -0.4 [expr {$rail_y(n) - 0.25}] 0.6 [expr {$rail_y(n) + 0.25}] 2
pin_right VREFH $trk(p,VREFH) 3
pin_right VREFL $trk(n,VREFL) 4
pin_left BIT $trk(g,BIT) 5
pin_left DRV_EN $trk(g,DRV_EN) 6
pin_left TDEL $trk(g,TDEL) 7
pin_left PD $trk(g,PD) 8
set ym [expr {($yon + $yop) / 2.0}]
pin OUT metal3 [expr {$x0 - 0.15}] [expr {$ym - 0.25}] [expr {$x0 + 0.15}] [expr {$ym + 0.25}] 9
# the switches' gate nets named for the benches' operating points
foreach {net x} {hselb 31.3 lsel 31.3} {
    box values ${x}um [expr {$trk(g,$net) - 0.15}]um [expr {$x + 0.2}]um [expr {$trk(g,$net) + 0.15}]um
    label $net c metal2
}
select top cell
puts "driver bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save driver
gds write driver
quit -noprompt
