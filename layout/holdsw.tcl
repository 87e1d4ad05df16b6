# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/holdsw.tcl
# all figures in um, on the 5 nm grid; the cell's axis is x = 0, the p side left, the n side its mirror

# DUMMY SIZES (as in analog/holdsw.spice; nfets up to w 2, pfets up to w 4 fit their rows)
set dn_strong {w 0.5 l 0.15}  ;# XDPN XDNN
set dp_strong {w 1 l 0.35}    ;# XDPP XDNP
set dp_weak {w 0.42 l 0.35}   ;# XDWPP XDWNP

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) holdsw_draw
load holdsw_draw

# FLOORPLAN
# from the bottom: resistors, VSSA, nfet gate tracks, nfet row, S/D tracks, pfet row, pfet gate
# tracks, VDDA. Columns from the axis out: 0 tie, 1 strong dummies, 2 strong, 3 weak, 4 weak dummy,
# 5 reset, 6 flip; each dummy beside its switch on the load side: OUTP inwards, wp outwards
set pc 2.4
set yn 0.0
set yp 8.0
set xe 16.0
# S/D tracks (m2), from the nfet row up; wp's track under the pfet row, far from OA's
set t_top 2.1
set t_sum 2.8
set t_oa 3.5
set t_out 4.9
set t_w 6.3
# OA's spine between the strong and the weak column, wp's drop beside the weak one, wp's run to
# the resistor under VSSA
set x_oa -6.1
set x_wd -8.4
set y_wd -7.3
# gate tracks (m2) and rails (m1)
set l_pd -2.1
set l_strongb -2.8
set l_strong -3.5
set l_outsw -4.2
set l_rst -4.9
set l_flip -5.6
set vss_y -6.4
set u_pdb 11.1
set u_strong 11.8
set u_strongb 12.5
set u_outb 13.2
set u_outsw 13.9
set u_rstb 14.6
set u_flipb 15.3
set vdd_y 16.1
# m3 joins of the gate nets that both rows use, at both edges
set xj_strong 16.4
set xj_strongb 17.2
set xj_outsw 18.0
set xg 18.3

# DEVICES
# nfets gate down, S/D up; pfets gate up, S/D down; each with its own tap ring (m1 on its sides)
proc nmos {model w l args} {
    magic::gencell_makecell sky130::$model w $w l $l topc 0 botc 1 viagl 100 viagr 100 {*}$args
}
proc pmos {model w l args} {
    magic::gencell_makecell sky130::$model w $w l $l topc 1 botc 0 viagl 100 viagr 100 {*}$args
}
# the output switches' contacts carry m1 only at one end: OA's at the gate's end, OUTP's and wp's
# where their strips leave, so that the two sides of a switch face each other on li alone
# (source west, drain east; the strong switch's OA is its west side, the weak one's its east side)
array set vias {
    XOPN {viasrc -1 viadrn +1}
    XOPP {viasrc +1 viadrn -1}
    XWPP {viasrc -1 viadrn +1}
    XWPN {viasrc +1 viadrn -1}
}
# column k: name of the p side's device, its n twin, model, w, l, gate track, nfet (n) or pfet (p)
set devices [list \
    0 XTYN {} sky130_fd_pr__nfet_01v8_lvt 1 0.15 $l_pd n \
    0 XTYP {} sky130_fd_pr__pfet_01v8_lvt 2 0.35 $u_pdb p \
    1 XDPN XDNN sky130_fd_pr__nfet_01v8_lvt [dict get $dn_strong w] [dict get $dn_strong l] $l_strongb n \
    1 XDPP XDNP sky130_fd_pr__pfet_01v8_lvt [dict get $dp_strong w] [dict get $dp_strong l] $u_strong p \
    2 XOPN XONN sky130_fd_pr__nfet_01v8_lvt 1 0.15 $l_strong n \
    2 XOPP XONP sky130_fd_pr__pfet_01v8_lvt 2 0.35 $u_strongb p \
    3 XWPN XWNN sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 $l_outsw n \
    3 XWPP XWNP sky130_fd_pr__pfet_01v8_lvt 0.84 0.35 $u_outb p \
    4 XDWPP XDWNP sky130_fd_pr__pfet_01v8_lvt [dict get $dp_weak w] [dict get $dp_weak l] $u_outsw p \
    5 XRSPN XRSNN sky130_fd_pr__nfet_01v8_lvt 1 0.15 $l_rst n \
    5 XRSPP XRSNP sky130_fd_pr__pfet_01v8_lvt 1 0.35 $u_rstb p \
    6 XFPN XFNN sky130_fd_pr__nfet_01v8_lvt 2 0.15 $l_flip n \
    6 XFPP XFNP sky130_fd_pr__pfet_01v8_lvt 4 0.35 $u_flipb p]
foreach {k pname nname model w l gate type} $devices {
    set x [expr {-$k * $pc}]
    set extra [expr {[info exists vias($pname)] ? $vias($pname) : {}}]
    if {$type eq "n"} {
        set cell [nmos $model $w $l {*}$extra]
        set y $yn
        # gate contact below the diffusion; ring sides down to VSSA
        set yg [expr {$yn - $w / 2.0 - 0.12}]
        set yr0 [expr {$yn - $w / 2.0 - 0.605}]
        set yr1 $vss_y
    } else {
        set cell [pmos $model $w $l {*}$extra]
        set y $yp
        set yg [expr {$yp + $w / 2.0 + 0.14}]
        set yr0 [expr {$yp + $w / 2.0 + 0.63}]
        set yr1 $vdd_y
    }
    place $cell $pname $x $y
    if {$nname ne ""} { place $cell $nname [expr {-$x}] $y h }
    # gate strip to its track
    set ya [expr {min($yg, $gate)}]
    set yb [expr {max($yg, $gate)}]
    foreach xx [expr {$nname eq "" ? 0 : [list $x [expr {-$x}]]}] {
        rect metal1 [expr {$xx - 0.145}] $ya [expr {$xx + 0.145}] $yb
        via1 $xx $gate
        foreach s {-1 1} {
            set xs [expr {$xx + $s * ($l / 2.0 + 0.715)}]
            rect metal1 [expr {$xs - 0.115}] [expr {min($yr0, $yr1)}] [expr {$xs + 0.115}] [expr {max($yr0, $yr1)}]
        }
    }
}
# one nwell over the pfet row
rect nwell [expr {-6 * $pc - 1.155}] [expr {$yp - 2.92}] [expr {6 * $pc + 1.155}] [expr {$yp + 2.92}]

# S/D STRIPS (m1)
# each column's strips run from the nfet's diffusion to the pfet's (the weak dummy's from the pfet
# alone), with a via1 at the strip's track: inner strip (towards the axis) first
proc strips {k t_in t_out {y0 ""}} {
    set x [expr {-$k * $::pc}]
    if {$y0 eq ""} { set y0 [expr {$::yn + 0.155}] }
    set y1 [expr {$::yp - 0.18}]
    mirror_rect metal1 [expr {$x + 0.105}] $y0 [expr {$x + 0.435}] $y1
    mirror_rect metal1 [expr {$x - 0.435}] $y0 [expr {$x - 0.105}] $y1
    via1 [expr {$x + 0.27}] $t_in
    via1 [expr {-$x - 0.27}] $t_in
    via1 [expr {$x - 0.27}] $t_out
    via1 [expr {-$x + 0.27}] $t_out
}
# the tie: OUTP left, OUTN right
rect metal1 -0.435 [expr {$yn + 0.155}] -0.105 [expr {$yp - 0.18}]
rect metal1 0.105 [expr {$yn + 0.155}] 0.435 [expr {$yp - 0.18}]
via1 -0.27 $t_out
via1 0.27 $t_out
strips 1 $t_out $t_out
# the reset switch's OA on its outer side, away from the weak dummy's wp
strips 5 $t_sum $t_oa
strips 6 $t_oa $t_top

# OUTPUT SWITCHES: OA KEPT OFF THE LOAD SIDE
# OA leaves the strong and the weak switch on m2 straight from their contacts, into a spine between
# the two columns; the strong column's OUTP strip and the weak column's wp strip run on alone (m1)
proc mirror_via1 {x y} { via1 $x $y; via1 [expr {-$x}] $y }
proc mirror_via2 {x y} { via2 $x $y; via2 [expr {-$x}] $y }
set x2 [expr {-2 * $pc}]
set x3 [expr {-3 * $pc}]
set x4 [expr {-4 * $pc}]
mirror_rect metal1 [expr {$x2 + 0.105}] [expr {$yn + 0.28}] [expr {$x2 + 0.435}] [expr {$yp - 0.805}]
mirror_via1 [expr {$x2 + 0.27}] $t_out
# wp: from the weak nfet out past its ring to the drop's column, up it, and back in to the weak pfet
mirror_rect metal1 [expr {$x3 - 0.435}] [expr {$yn + 0.155}] [expr {$x3 - 0.105}] 1.36
mirror_rect metal1 [expr {$x_wd - 0.13}] 1.04 [expr {$x3 - 0.105}] 1.36
mirror_rect metal1 [expr {$x_wd - 0.13}] 1.04 [expr {$x_wd + 0.13}] 6.75
mirror_rect metal1 [expr {$x_wd - 0.13}] 6.45 [expr {$x3 - 0.105}] 6.75
mirror_rect metal1 [expr {$x3 - 0.435}] 6.45 [expr {$x3 - 0.105}] [expr {$yp - 0.25}]
# OA's vias: strong nfet, weak nfet, strong pfet, weak pfet
foreach {x y} [list [expr {$x2 - 0.22}] [expr {$yn - 0.115}] [expr {$x3 + 0.22}] [expr {$yn + 0.11}] \
        [expr {$x2 - 0.32}] [expr {$yp + 0.59}] [expr {$x3 + 0.32}] [expr {$yp + 0.01}]] {
    mirror_via1 $x $y
    mirror_rect metal2 [expr {min($x, $x_oa) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_oa) + 0.15}] [expr {$y + 0.15}]
}
mirror_rect metal2 [expr {$x_oa - 0.15}] [expr {$yn - 0.265}] [expr {$x_oa + 0.15}] [expr {$yp + 0.74}]
# VSSA shields either side of the spine: the nfet rings' m1 sides carried up to short of the pfet rings
mirror_rect metal1 [expr {$x3 + 0.675}] 0 [expr {$x3 + 0.905}] 6.75
mirror_rect metal1 [expr {$x2 - 0.905}] 0 [expr {$x2 - 0.675}] 6.2
# wp: the weak dummy's strips down to their own track, and the drop to the resistors on m3
mirror_rect metal1 [expr {$x4 - 0.435}] [expr {$t_w - 0.16}] [expr {$x4 - 0.105}] [expr {$yp - 0.18}]
mirror_rect metal1 [expr {$x4 + 0.105}] [expr {$t_w - 0.16}] [expr {$x4 + 0.435}] [expr {$yp - 0.18}]
mirror_via1 [expr {$x4 - 0.27}] $t_w
mirror_via1 [expr {$x4 + 0.27}] $t_w
mirror_via1 $x_wd $t_w
mirror_via1 $x_wd 1.2
mirror_rect metal2 [expr {$x_wd - 0.16}] 0.45 [expr {$x_wd + 0.16}] 1.35
mirror_via2 $x_wd 0.6
mirror_rect metal3 [expr {$x_wd - 0.15}] $y_wd [expr {$x_wd + 0.15}] 0.6
mirror_via2 $x_wd $y_wd

# S/D TRACKS (m2)
proc track {x0 x1 y} { rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
proc mirror_track {x0 x1 y} { mirror_rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
mirror_track [expr {-2 * $pc + 0.11}] -0.11 $t_out
mirror_track [expr {-4 * $pc - 0.43}] [expr {$x_wd + 0.16}] $t_w
# OA crosses wp's column on m3
mirror_track -$xe [expr {$x_wd - 1.0}] $t_oa
mirror_track [expr {$x_wd + 1.0}] $x_oa $t_oa
mirror_via2 [expr {$x_wd - 1.0}] $t_oa
mirror_via2 [expr {$x_wd + 1.0}] $t_oa
mirror_rect metal3 [expr {$x_wd - 1.0}] [expr {$t_oa - 0.15}] [expr {$x_wd + 1.0}] [expr {$t_oa + 0.15}]
mirror_track -$xe [expr {-5 * $pc + 0.43}] $t_sum
mirror_track -$xe [expr {-6 * $pc - 0.11}] $t_top

# GATE TRACKS AND RAILS
foreach y [list $l_pd $l_strongb $l_strong $l_outsw $l_rst $l_flip \
        $u_pdb $u_strong $u_strongb $u_outb $u_outsw $u_rstb $u_flipb] {
    track -$xg $xg $y
}
rect metal1 -$xg [expr {$vss_y - 0.25}] $xg [expr {$vss_y + 0.25}]
rect metal1 -$xg [expr {$vdd_y - 0.25}] $xg [expr {$vdd_y + 0.25}]
# STRONG, STRONGB and OUTSW reach gates in both rows: m3 from the lower track to the upper one
foreach {xj ylo yhi} [list $xj_strong $l_strong $u_strong $xj_strongb $l_strongb $u_strongb \
        $xj_outsw $l_outsw $u_outsw] {
    mirror_rect metal3 [expr {-$xj - 0.15}] [expr {$ylo - 0.19}] [expr {-$xj + 0.15}] [expr {$yhi + 0.19}]
    via2 -$xj $ylo
    via2 -$xj $yhi
    via2 $xj $ylo
    via2 $xj $yhi
}

# OUTPUT RESISTORS
# each 60 kOhm as two 30 um bars in series, p pair left of the axis and n pair right, side by side;
# the bars' heads face the switches: inner bar to the weak switch (wp, wn) on m2 under VSSA, outer bar
# to the output on m3, the feet strapped on m1
set lr 30
set yres [expr {$vss_y - 0.55 - $lr / 2.0 - 2.91}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $lr nx 4 guard 1] XRW 0 $yres
set yhead [expr {$yres + $lr / 2.0 + 1.0}]
set yfoot [expr {$yres - $lr / 2.0 - 1.0}]
mirror_rect metal1 -1.37 [expr {$yfoot - 0.3}] -0.29 [expr {$yfoot + 0.3}]
foreach xx {-0.415 0.415} {
    via1 $xx [expr {$yhead - 0.4}]
    rect metal2 [expr {$xx - 0.16}] [expr {$yhead - 0.55}] [expr {$xx + 0.16}] [expr {$y_wd + 0.15}]
}
mirror_rect metal2 [expr {$x_wd - 0.19}] [expr {$y_wd - 0.15}] -0.255 [expr {$y_wd + 0.15}]
foreach xx {-1.245 1.245} {
    via1 $xx [expr {$yhead - 0.4}]
    rect metal2 [expr {$xx - 0.16}] [expr {$yhead - 0.55}] [expr {$xx + 0.16}] [expr {$yhead + 0.55}]
    via2 $xx [expr {$yhead + 0.4}]
    rect metal3 [expr {$xx - 0.15}] [expr {$yhead + 0.4}] [expr {$xx + 0.15}] $t_out
    via2 $xx $t_out
}

# FLATTEN, PORTS, WRITE
flatten holdsw
load holdsw
proc pin_track {name y x0 x1 index} {
    pin $name metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] $index
}
pin VDDA metal1 -$xg [expr {$vdd_y - 0.25}] [expr {-$xg + 1}] [expr {$vdd_y + 0.25}] 1
pin VSSA metal1 -$xg [expr {$vss_y - 0.25}] [expr {-$xg + 1}] [expr {$vss_y + 0.25}] 2
pin_track TOPP $t_top -$xe [expr {-$xe + 1}] 3
pin_track TOPN $t_top [expr {$xe - 1}] $xe 4
pin_track SUMP $t_sum [expr {$xe - 1}] $xe 5
pin_track SUMN $t_sum -$xe [expr {-$xe + 1}] 6
pin_track OAP $t_oa -$xe [expr {-$xe + 1}] 7
pin_track OAN $t_oa [expr {$xe - 1}] $xe 8
pin_track OUTP $t_out -2.0 -1.5 9
pin_track OUTN $t_out 1.5 2.0 10
pin_track RST $l_rst -$xg [expr {-$xg + 1}] 11
pin_track RSTB $u_rstb -$xg [expr {-$xg + 1}] 12
pin_track FLIP $l_flip -$xg [expr {-$xg + 1}] 13
pin_track FLIPB $u_flipb -$xg [expr {-$xg + 1}] 14
pin_track OUTSW $l_outsw -$xg [expr {-$xg + 1}] 15
pin_track OUTB $u_outb -$xg [expr {-$xg + 1}] 16
pin_track STRONG $l_strong -$xg [expr {-$xg + 1}] 17
pin_track STRONGB $l_strongb -$xg [expr {-$xg + 1}] 18
pin_track PD $l_pd -$xg [expr {-$xg + 1}] 19
pin_track PDB $u_pdb -$xg [expr {-$xg + 1}] 20
select top cell
puts "holdsw bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save holdsw
gds write holdsw
quit -noprompt
