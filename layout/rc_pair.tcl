# DRAWING HELPERS
source layout/draw.tcl
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

cellname rename (UNNAMED) rc_pair_draw
load rc_pair_draw

# FLOORPLAN
# ptap ring centred on (0,0)-(ring_w,ring_h); resistor array on the left with the top-plate tracks
# (m5) over it, MIM column to its right, bottom-plate tracks (m4) right of the column
set ring_h 141.0
set xr 1.5  ;# resistor array, lower left
set yr 9.42
set rpitch 0.83
set xc 17.0 ;# MIM column, lower left
set yc 1.5
set cpitch 17.4

# RESISTOR ARRAY
# 18 segments w=0.35 l=118: dummy, p n p n ... p n, dummy (interdigitated halves)
box values ${xr}um ${yr}um ${xr}um ${yr}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RARR w 0.35 l 118 nx 18 guard 0
proc segx {k} {return [expr {$::xr + 0.175 + $k * $::rpitch}]}
set pad_bot [expr {$yr + 0.03}]   ;# outer edges of the end pads (m1)
set pad_top [expr {$yr + 122.13}]
set t1 [expr {$yr + 122.16 + 0.60}] ;# strap tracks (m2) above and below
set t2 [expr {$t1 + 0.70}]
set b1 [expr {$yr - 0.60}]
set b2 [expr {$b1 - 0.70}]

# m1 stub from a segment's pad to a track, with a via1 there
proc tap_top {k y} {
    set x [segx $k]
    rect metal1 [expr {$x - 0.13}] [expr {$::pad_top - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}
proc tap_bot {k y} {
    set x [segx $k]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$::pad_bot + 0.1}]
    square via1 $x $y 0.26
}
proc strap {ka kb y} {
    rect metal2 [expr {[segx $ka] - 0.19}] [expr {$y - 0.2}] [expr {[segx $kb] + 0.19}] [expr {$y + 0.2}]
}

# P HALF: DRVP at the foot of segment 1, up 1, down 3, ... down 15, TOPP at the foot of segment 15
foreach {ka kb} {1 3 5 7 9 11 13 15} {
    tap_top $ka $t1; tap_top $kb $t1; strap $ka $kb $t1
}
foreach {ka kb} {3 5 7 9 11 13} {
    tap_bot $ka $b2; tap_bot $kb $b2; strap $ka $kb $b2
}
tap_bot 1 $b2; strap 1 1 $b2
tap_bot 15 $b2
# N HALF: the same turned upside down: DRVN at the head of segment 2, TOPN at the head of segment 16
foreach {ka kb} {2 4 6 8 10 12 14 16} {
    tap_bot $ka $b1; tap_bot $kb $b1; strap $ka $kb $b1
}
foreach {ka kb} {4 6 8 10 12 14} {
    tap_top $ka $t2; tap_top $kb $t2; strap $ka $kb $t2
}
tap_top 2 $t2; strap 2 2 $t2
tap_top 16 $t2
# DUMMIES: both ends on the ring (VSSA)
foreach k {0 17} {
    set x [segx $k]
    rect metal1 [expr {$x - 0.13}] -0.15 [expr {$x + 0.13}] [expr {$pad_bot + 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$pad_top - 0.1}] [expr {$x + 0.13}] [expr {$ring_h + 0.15}]
}

# MIM COLUMN
# 8 units of 15.8 x 15.8 in common centroid, bottom to top: p n n p n p p n
set order {p n n p n p p n}
for {set k 0} {$k < 8} {incr k} {
    box values ${xc}um [expr {$yc + $k * $cpitch}]um ${xc}um [expr {$yc + $k * $cpitch}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$k w 15.8 l 15.8 nx 1 ny 1
}
proc unity {k} {return [expr {$::yc + 8.1 + $k * $::cpitch}]}

# TOP PLATES
# m5 tracks over the resistor array, far apart: TOPN outer, TOPP inner; each unit's top plate (m4)
# runs left under both tracks and rises on a via4 to its own, so that each half has the same wire,
# the same crossings and the same share of the other's track
set xtn 6.23
set xtp 12.73
for {set k 0} {$k < 8} {incr k} {
    set y [unity $k]
    set xt [expr {[lindex $order $k] eq "p" ? $xtp : $xtn}]
    rect metal4 [expr {$xtn - 0.8}] [expr {$y - 0.8}] [expr {$xc + 1.0}] [expr {$y + 0.8}]
    square via4 $xt $y 1.18
}
# last segment's end up to the nearest unit's top-plate run (m2, via2, via3, m4); both risers stand
# over segment 15, so that both see the dummy beside them alike
proc riser {y yunit} {
    set x [segx 15]
    square metal2 $x $y 0.8
    square via2 $x $y 0.6
    square metal3 $x $y 0.8
    square via3 $x $y 0.6
    rect metal4 [expr {$x - 0.5}] [expr {min($y, $yunit) - 0.5}] [expr {$x + 0.5}] [expr {max($y, $yunit) + 0.5}]
}
riser [expr {$b2 - 0.2}] [unity 0]
strap 15 16 $t2
riser [expr {$t2 + 0.2}] [unity 7]
set ytp0 [expr {[unity 0] - 0.8}]
set ytp1 [expr {[unity 6] + 0.8}]
set ytn0 [expr {[unity 1] - 0.8}]
set ytn1 [expr {[unity 7] + 0.8}]
rect metal5 [expr {$xtp - 0.8}] $ytp0 [expr {$xtp + 0.8}] $ytp1
rect metal5 [expr {$xtn - 0.8}] $ytn0 [expr {$xtn + 0.8}] $ytn1

# BOTTOM PLATES
# m4 tracks right of the column, BOTN inner and BOTP outer, between VSSA shields (m4): one beside the
# units' own m4 edges, one between the tracks. Each unit's bottom plate (m3) runs right and rises on
# a via3 to its own track; a p run dives to m2 at the column and passes under BOTN's track below a
# VSSA plate (m3) tied to the shield, so that the summing nodes cross nowhere
set xce [expr {$xc + 17.66}]
set xd [expr {$xce + 0.2}]   ;# p run's dive
set xg [expr {$xce + 0.6}]   ;# shields
set xs [expr {$xce + 2.9}]
set xbn [expr {$xce + 1.75}]
set xbp [expr {$xce + 4.05}]
set ring_w [expr {$xbp + 1.5}]
proc stack {x y} {
    square metal2 $x $y 0.8
    square via2 $x $y 0.6
    square metal3 $x $y 0.8
}
for {set k 0} {$k < 8} {incr k} {
    set y [unity $k]
    if {[lindex $order $k] eq "p"} {
        rect metal3 [expr {$xce - 0.2}] [expr {$y - 0.5}] [expr {$xd + 0.4}] [expr {$y + 0.5}]
        stack $xd $y
        rect metal2 $xd [expr {$y - 0.3}] $xbp [expr {$y + 0.3}]
        stack $xbp $y
        square via3 $xbp $y 0.6
        rect metal3 [expr {$xd + 0.7}] [expr {$y - 0.7}] [expr {$xs + 0.3}] [expr {$y + 0.7}]
        square via3 $xs $y 0.4
    } else {
        rect metal3 [expr {$xce - 0.2}] [expr {$y - 0.5}] [expr {$xbn + 0.5}] [expr {$y + 0.5}]
        square via3 $xbn $y 0.6
    }
}
set ybp0 [expr {[unity 0] - 0.5}]
set ybp1 [expr {[unity 6] + 0.5}]
set ybn0 [expr {[unity 1] - 0.5}]
set ybn1 [expr {[unity 7] + 0.5}]
rect metal4 [expr {$xbp - 0.5}] $ybp0 [expr {$xbp + 0.5}] $ybp1
rect metal4 [expr {$xbn - 0.5}] $ybn0 [expr {$xbn + 0.5}] $ybn1
# the shields down to the ring at both ends
foreach x [list $xg $xs] {
    rect metal4 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] $ring_h
    foreach y [list 0.25 [expr {$ring_h - 0.25}]] {
        square metal1 $x $y 0.8
        square via1 $x $y 0.6
        stack $x $y
        square via3 $x $y 0.6
    }
}

# SUBSTRATE RING
# ptap (psd, li) from the kit, with m1 and mcon over it
box values 0um 0um ${ring_w}um ${ring_h}um
sky130::subconn_guard_draw
rect metal1 -0.15 -0.15 [expr {$ring_w + 0.15}] 0.15
rect metal1 -0.15 [expr {$ring_h - 0.15}] [expr {$ring_w + 0.15}] [expr {$ring_h + 0.15}]
rect metal1 -0.15 -0.15 0.15 [expr {$ring_h + 0.15}]
rect metal1 [expr {$ring_w - 0.15}] -0.15 [expr {$ring_w + 0.15}] [expr {$ring_h + 0.15}]
rect mcon 0.5 -0.085 [expr {$ring_w - 0.5}] 0.085
rect mcon 0.5 [expr {$ring_h - 0.085}] [expr {$ring_w - 0.5}] [expr {$ring_h + 0.085}]
rect mcon -0.085 0.5 0.085 [expr {$ring_h - 0.5}]
rect mcon [expr {$ring_w - 0.085}] 0.5 [expr {$ring_w + 0.085}] [expr {$ring_h - 0.5}]

# FLATTEN, PORTS, WRITE
flatten rc_pair
load rc_pair
pin VSSA metal1 -0.15 -0.15 [expr {$ring_w + 0.15}] 0.15 1
set x [segx 1]
pin DRVP metal2 [expr {$x - 0.19}] [expr {$b2 - 0.2}] [expr {$x + 0.19}] [expr {$b2 + 0.2}] 2
pin TOPP metal5 [expr {$xtp - 0.8}] $ytp0 [expr {$xtp + 0.8}] $ytp1 3
pin BOTP metal4 [expr {$xbp - 0.5}] $ybp0 [expr {$xbp + 0.5}] $ybp1 4
set x [segx 2]
pin DRVN metal2 [expr {$x - 0.19}] [expr {$t2 - 0.2}] [expr {$x + 0.19}] [expr {$t2 + 0.2}] 5
pin TOPN metal5 [expr {$xtn - 0.8}] $ytn0 [expr {$xtn + 0.8}] $ytn1 6
pin BOTN metal4 [expr {$xbn - 0.5}] $ybn0 [expr {$xbn + 0.5}] $ybn1 7
select top cell
puts "rc_pair bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save rc_pair
gds write rc_pair
quit -noprompt
