# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmfb.tcl
# all figures in um, on the 5 nm grid; the cell's axis is x = 0, the p side left, the n side its mirror

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) cmfb_draw
load cmfb_draw

# DEVICES
# switches with their own tap rings (m1 on the ring's sides): nfets gate down, S/D up; pfets gate up, S/D down
set nsw [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 0 botc 1 viagl 100 viagr 100]
set psw [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 topc 1 botc 0 viagl 100 viagr 100]
set plvt [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 topc 1 botc 0 viagl 100 viagr 100]
set csense [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8.66 l 8.66]
set cstore [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.12 l 6.12]

# FLOORPLAN
# from the bottom: sense caps, gate tracks and VSSA, nfet row, S/D tracks, pfet row, gate tracks and
# VDDA, refresh caps (low row, high row). Columns: 0 and +-2.4 the shared nfets, +-4.8 refresh
# switches, +-7.2 share to the high cap, +-9.6 share to the low cap (pfet above nfet)
set pc 2.4
set yn 0.0
set yp 7.75
set ys -9.03
set yb 14.86
set ya 21.98
set gap 1.0
# S/D tracks (m2), from the nfet row up
set t_cmfb 1.5
set t_vbcm 2.2
set t_bottom 2.9
set t_refl 3.6
set t_low 4.3
set t_out 5.0
set t_high 5.7
set t_refh 6.4
# gate tracks (m2) and rails (m1)
set l_refresh -1.5
set l_share -2.2
set l_preset -2.9
set vss_y -3.7
set u_refresh [expr {$yp + 1.6}]
set u_share [expr {$yp + 2.3}]
set vdd_y [expr {$yp + 3.1}]
# m3 lines from the caps, outside the switches
set x_out -12.4
set x_high -13.2
set x_low -14.0
set xe 14.4

# SENSE AND REFRESH CAPACITORS
# bottom-plate contacts face the axis on both sides; the n side is the p side's mirror
set xs [expr {$gap / 2 + 5.26}]
set xr [expr {$gap / 2 + 3.99}]
place $csense Xsense_p -$xs $ys
place $csense Xsense_n $xs $ys h
place $cstore Xstore_p_low -$xr $yb
place $cstore Xstore_n_low $xr $yb h
place $cstore Xstore_p_high -$xr $ya
place $cstore Xstore_n_high $xr $ya h

# SWITCHES
proc nfet {name x} { place $::nsw $name $x $::yn [expr {$x > 0 ? "h" : "0"}] }
proc pfet {cell name x} { place $cell $name $x $::yp [expr {$x > 0 ? "h" : "0"}] }
nfet Xto_replica [expr {-$pc}]
nfet Xpreset 0
nfet Xto_sense $pc
nfet Xto_low_p [expr {-2 * $pc}]
nfet Xto_low_n [expr {2 * $pc}]
nfet Xshare_high_p_n [expr {-3 * $pc}]
nfet Xshare_high_n_n [expr {3 * $pc}]
nfet Xshare_low_p_n [expr {-4 * $pc}]
nfet Xshare_low_n_n [expr {4 * $pc}]
pfet $psw Xto_high_p [expr {-2 * $pc}]
pfet $psw Xto_high_n [expr {2 * $pc}]
pfet $plvt Xshare_high_p_p [expr {-3 * $pc}]
pfet $plvt Xshare_high_n_p [expr {3 * $pc}]
pfet $plvt Xshare_low_p_p [expr {-4 * $pc}]
pfet $plvt Xshare_low_n_p [expr {4 * $pc}]
# one nwell a side over the pfet row
mirror_rect nwell [expr {-4 * $pc - 1.155}] [expr {$yp - 1.34}] [expr {-2 * $pc + 1.055}] [expr {$yp + 1.34}]

# S/D STRIPS (m1)
# share switches: the pfet's and the nfet's drains and sources are one strip each, outer to the output
proc tg {x t_in} {
    mirror_rect metal1 [expr {$x - 0.435}] [expr {$::yn + 0.3}] [expr {$x - 0.105}] [expr {$::yp - 0.5}]
    mirror_rect metal1 [expr {$x + 0.105}] [expr {$::yn + 0.3}] [expr {$x + 0.435}] [expr {$::yp - 0.5}]
    foreach xx [list $x [expr {-$x}]] s {1 -1} {
        via1 [expr {$xx - $s * 0.27}] $::t_out
        via1 [expr {$xx + $s * 0.27}] $t_in
    }
}
tg [expr {-3 * $pc}] $t_high
tg [expr {-4 * $pc}] $t_low
# strip from inside a pad (y0) to a track (y), x the strip's centre
proc strip {x y0 y} {
    if {$y > $y0} {
        mirror_rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
    } else {
        mirror_rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y0
    }
    via1 $x $y
    via1 [expr {-$x}] $y
}
# refresh switches: pfet to VREFH and the high cap, nfet to VREFL and the low cap
set xc [expr {-2 * $pc}]
strip [expr {$xc - 0.22}] [expr {$yp - 0.3}] $t_refh
strip [expr {$xc + 0.22}] [expr {$yp - 0.3}] $t_high
strip [expr {$xc - 0.22}] [expr {$yn + 0.3}] $t_refl
strip [expr {$xc + 0.22}] [expr {$yn + 0.3}] $t_low
# shared nfets, not mirrored: replica VBCM|bottom, preset VBCM|CMFB, to_sense bottom|CMFB
proc cstrip {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$::yn + 0.3}] [expr {$x + 0.13}] $y
    via1 $x $y
}
cstrip [expr {-$pc - 0.22}] $t_vbcm
cstrip [expr {-$pc + 0.22}] $t_bottom
cstrip -0.22 $t_vbcm
cstrip 0.22 $t_cmfb
cstrip [expr {$pc - 0.22}] $t_bottom
cstrip [expr {$pc + 0.22}] $t_cmfb

# S/D TRACKS (m2)
proc track {x0 x1 y} { rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
proc mirror_track {x0 x1 y} { mirror_rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
track -$xe $xe $t_refh
track -$xe $xe $t_refl
mirror_track [expr {$x_high - 0.2}] [expr {$xc + 0.4}] $t_high
mirror_track [expr {$x_out - 0.2}] [expr {-3 * $pc - 0.1}] $t_out
mirror_track [expr {$x_low - 0.2}] [expr {$xc + 0.4}] $t_low
track [expr {-$pc + 0.02}] [expr {$pc - 0.02}] $t_bottom
track [expr {-$pc - 0.4}] 0.1 $t_vbcm
track -0.3 [expr {$pc + 0.4}] $t_cmfb

# GATES
# nfet gates down to their tracks, pfet gates up to theirs
proc ngate {x y} {
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$::yn - 0.3}]
    via1 $x $y
}
proc pgate {x y top} {
    rect metal1 [expr {$x - 0.145}] [expr {$::yp + $top}] [expr {$x + 0.145}] $y
    via1 $x $y
}
foreach x [list [expr {-2 * $pc}] [expr {2 * $pc}] [expr {-$pc}]] { ngate $x $l_refresh }
foreach x [list [expr {-3 * $pc}] [expr {3 * $pc}] [expr {-4 * $pc}] [expr {4 * $pc}] $pc] { ngate $x $l_share }
ngate 0 $l_preset
foreach x [list [expr {-2 * $pc}] [expr {2 * $pc}]] { pgate $x $u_refresh 0.4 }
foreach x [list [expr {-3 * $pc}] [expr {3 * $pc}] [expr {-4 * $pc}] [expr {4 * $pc}]] { pgate $x $u_share 0.6 }
foreach y [list $l_refresh $l_share $l_preset $u_refresh $u_share] { track -$xe $xe $y }

# TAP RINGS TO THE RAILS
# each ring's m1 sides run to VSSA (nfets, down) or VDDA (pfets, up)
rect metal1 -$xe [expr {$vss_y - 0.25}] $xe [expr {$vss_y + 0.25}]
rect metal1 -$xe [expr {$vdd_y - 0.25}] $xe [expr {$vdd_y + 0.25}]
for {set k -4} {$k <= 4} {incr k} {
    foreach s {-1 1} {
        set x [expr {$k * $pc + $s * 0.79}]
        rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$yn - 0.6}]
    }
}
foreach k {2 3 4} {
    set w [expr {$k == 2 ? 0.79 : 0.89}]
    foreach s {-1 1} {
        set x [expr {-$k * $pc + $s * $w}]
        mirror_rect metal1 [expr {$x - 0.115}] [expr {$yp + 0.6}] [expr {$x + 0.115}] $vdd_y
    }
}

# CAP WIRING
# refresh bottom plates: one m3 plate under all four, down to the bottom track
rect metal3 [expr {-$gap / 2 - 0.1}] [expr {$yb - 3.26}] [expr {$gap / 2 + 0.1}] [expr {$ya + 3.26}]
rect metal3 [expr {-$xr - 3.99}] [expr {$yb + 3.2}] [expr {$xr + 3.99}] [expr {$ya - 3.2}]
rect metal3 -0.22 $t_bottom 0.22 [expr {$yb - 3.2}]
via2 0 $t_bottom
# sense bottom plates (CMFB): across the axis, up to the CMFB track
rect metal3 [expr {-$gap / 2 - 0.1}] [expr {$ys - 4.53}] [expr {$gap / 2 + 0.1}] [expr {$ys + 4.53}]
rect metal3 -0.22 [expr {$ys + 4.4}] 0.22 $t_cmfb
rect metal3 -0.22 [expr {$t_cmfb - 0.19}] 1.42 [expr {$t_cmfb + 0.19}]
via2 1.2 $t_cmfb
# top plates: m4 out to the side, m3 line down (refresh) or up (sense) to the track
proc top_plate {yc edge xl t} {
    mirror_rect metal4 [expr {$xl - 0.2}] [expr {$yc - 0.4}] [expr {$edge + 0.3}] [expr {$yc + 0.4}]
    via3 $xl $yc
    via3 [expr {-$xl}] $yc
    if {$t > $yc} {
        mirror_rect metal3 [expr {$xl - 0.22}] $yc [expr {$xl + 0.22}] $t
    } else {
        mirror_rect metal3 [expr {$xl - 0.22}] $t [expr {$xl + 0.22}] $yc
    }
    via2 $xl $t
    via2 [expr {-$xl}] $t
}
top_plate $ya [expr {-$xr - 3.595}] $x_high $t_high
top_plate $yb [expr {-$xr - 3.595}] $x_low $t_low
top_plate $ys [expr {-$xs - 4.865}] $x_out $t_out

# FLATTEN, PORTS, WRITE
flatten cmfb
load cmfb
pin VDDA metal1 -$xe [expr {$vdd_y - 0.25}] [expr {-$xe + 1}] [expr {$vdd_y + 0.25}] 1
pin VSSA metal1 -$xe [expr {$vss_y - 0.25}] [expr {-$xe + 1}] [expr {$vss_y + 0.25}] 2
pin OUTP metal3 [expr {$x_out - 0.22}] [expr {$ys + 1}] [expr {$x_out + 0.22}] [expr {$ys + 2}] 3
pin OUTN metal3 [expr {-$x_out - 0.22}] [expr {$ys + 1}] [expr {-$x_out + 0.22}] [expr {$ys + 2}] 4
pin CMFB metal3 -0.22 [expr {$ys + 5}] 0.22 [expr {$ys + 6}] 5
pin VBCM metal2 [expr {-$pc - 0.4}] [expr {$t_vbcm - 0.15}] [expr {-$pc + 0.4}] [expr {$t_vbcm + 0.15}] 6
pin VREFH metal2 -$xe [expr {$t_refh - 0.15}] [expr {-$xe + 1}] [expr {$t_refh + 0.15}] 7
pin VREFL metal2 -$xe [expr {$t_refl - 0.15}] [expr {-$xe + 1}] [expr {$t_refl + 0.15}] 8
pin REFRESH_B metal2 -$xe [expr {$u_refresh - 0.15}] [expr {-$xe + 1}] [expr {$u_refresh + 0.15}] 9
pin REFRESH_LATE metal2 -$xe [expr {$l_refresh - 0.15}] [expr {-$xe + 1}] [expr {$l_refresh + 0.15}] 10
pin SHARE_B metal2 -$xe [expr {$u_share - 0.15}] [expr {-$xe + 1}] [expr {$u_share + 0.15}] 11
pin SHARE_LATE metal2 -$xe [expr {$l_share - 0.15}] [expr {-$xe + 1}] [expr {$l_share + 0.15}] 12
pin PRESET metal2 -$xe [expr {$l_preset - 0.15}] [expr {-$xe + 1}] [expr {$l_preset + 0.15}] 13
select top cell
puts "cmfb bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save cmfb
gds write cmfb
quit -noprompt
