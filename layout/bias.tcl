# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# all figures in um, on the 5 nm grid

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) bias_draw
load bias_draw

# FLOORPLAN
# from the bottom: degeneration resistor, ptap and VSSA, nfet S/D tracks, nfet row (the 2/4 units,
# then the small nfets), gate tracks, pfet row (the matched pair, then the small pfets), pfet S/D
# tracks, ntap and VDDA
set yn 0.0
set yp 4.8
set xe 77.6
array set rail [list n VSSA p VDDA]
array set rail_y {n -7.8 p 12.5}
array set trk {
    n,IBOTA -2.7 n,IBCMP -3.4 n,startup -4.1 n,nbias -4.8 n,pbias -5.5 n,run -6.2
    n,degeneration -6.9
    g,startup 1.0 g,nbias 1.7 g,PD 2.4 g,pbias 3.1 g,run 3.8
    p,nbias 9.5 p,pbias 10.2 p,run 10.9 p,startup 11.6
}

# UNIT ROW
# ten 2/4 units in one orientation, common-centroid about the row's middle, a dummy at each end:
# OTA sinks at 0 and 9, K = 4 units at 1 3 6 8, start-up sense sinks at 2 and 7, the diode and the
# comparator's sink at 4 and 5
set units {
    Xdummy_n1 - Xota1 IBOTA Xwide1 pbias Xsense_sink1 startup Xwide2 pbias Xdiode_n nbias
    Xcmp IBCMP Xwide3 pbias Xsense_sink2 startup Xwide4 pbias Xota2 IBOTA Xdummy_n2 -
}
set k 0
foreach {name drain} $units {
    mos $name sky130_fd_pr__nfet_01v8 2 4 [expr {2.6 + 5.0 * $k}]
    if {$drain eq "-"} {
        dummy $name -1
        sd $name 1 VSSA
    } else {
        sd $name -1 [expr {[string match Xwide* $name] ? "degeneration" : "VSSA"}]
        sd $name 1 $drain
        gate $name nbias
    }
    incr k
}

# SMALL NFETS
mos Xpd_n sky130_fd_pr__nfet_01v8 0.42 1 61.5
mos Xsense_clear sky130_fd_pr__nfet_01v8 0.42 1 63.7
mos Xstartup sky130_fd_pr__nfet_01v8 0.42 4 67.6
mos Xclamp_n sky130_fd_pr__nfet_01v8 0.42 0.5 71.2
foreach {name drain g} {Xpd_n run PD Xsense_clear startup PD Xstartup pbias startup Xclamp_n nbias PD} {
    sd $name -1 VSSA
    sd $name 1 $drain
    gate $name $g
}

# MATCHED PAIR
# mirror and diode side by side in the same orientation, between dummies
set k 0
foreach name {Xdummy_p1 Xmirror Xdiode_p Xdummy_p2} {
    mos $name sky130_fd_pr__pfet_01v8 4 2 [expr {2.6 + 3.2 * $k}]
    incr k
}
foreach name {Xdummy_p1 Xdummy_p2} {
    dummy $name -1
    sd $name 1 VDDA
}
foreach {name drain} {Xmirror nbias Xdiode_p pbias} {
    sd $name -1 VDDA
    sd $name 1 $drain
    gate $name pbias
}

# SMALL PFETS
# the hvt inverter apart from the pair; the two long pull-ups in series, their shared node joined
# on m1 between them
mos Xpd_p sky130_fd_pr__pfet_01v8_hvt 0.42 1 16.0
mos Xclamp_p sky130_fd_pr__pfet_01v8 0.42 0.5 18.6
mos Xsense_pull1 sky130_fd_pr__pfet_01v8 0.42 20 30.0
mos Xsense_pull2 sky130_fd_pr__pfet_01v8 0.42 20 51.0
foreach {name drain g} {Xpd_p run PD Xclamp_p pbias run} {
    sd $name -1 VDDA
    sd $name 1 $drain
    gate $name $g
}
sd Xsense_pull1 -1 VDDA
sd Xsense_pull2 1 startup
gate Xsense_pull1 PD
gate Xsense_pull2 PD
set xa [sdx Xsense_pull1 1]
set xb [sdx Xsense_pull2 -1]
vstrip $xa [expr {$yp + 0.3}] [expr {$yp + 0.82}]
vstrip $xb [expr {$yp + 0.3}] [expr {$yp + 0.82}]
rect metal1 [expr {$xa - 0.115}] [expr {$yp + 0.52}] [expr {$xb + 0.115}] [expr {$yp + 0.82}]

# NETS ACROSS THE ROWS (m3)
join3 nbias 4.2 {n g p}
join3 pbias 11.0 {n g p}
join3 run 17.2 {n g p}
join3 startup 62.0 {n g p}
# the ports' tracks reach the left edge
foreach key {g,PD n,IBOTA n,IBCMP} { lappend tx($key) 0.3 }

# DEGENERATION RESISTOR
# 68 kOhm as two 71.5 um bars in series, laid across under the rows, with a dummy bar above and below
# tied to VSSA at both ends; two bars rather than more, since each further pair of heads adds about
# 0.8 kOhm of contact that the schematic's single bar does not have
set xr 38.7
set yr -12.0
set hl 35.75
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l [expr {2 * $hl}] nx 4 guard 0] \
    XRdeg $xr $yr 90
# a head's m1 from x_r + s h0 to x_r + s h1, on the bar at y_r + b
set h0 [expr {$hl - 0.055}]
set h1 [expr {$hl + 2.05}]
proc heads {s b0 b1} {
    set x0 [expr {$::xr + $s * $::h0}]
    set x1 [expr {$::xr + $s * $::h1}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$::yr + $b1 - 0.295}] [expr {max($x0, $x1)}] [expr {$::yr + $b0 + 0.295}]
}
# degeneration at the left head of bar +0.585, the right heads joined, VSSA at the left head of
# bar -0.585
heads 1 0.585 -0.585
set xd [expr {$xr - $hl - 1.0}]
via1 $xd [expr {$yr + 0.585}]
rect metal2 [expr {$xd - 0.15}] [expr {$yr + 0.585}] [expr {$xd + 0.15}] $trk(n,degeneration)
lappend tx(n,degeneration) $xd
# VSSA: m1 down each side from the rail, with stubs to its heads
foreach {s bs} {-1 {-0.585 -1.755 1.755} 1 {-1.755 1.755}} {
    set xv [expr {$xr + $s * ($h1 + 0.525)}]
    vstrip $xv [expr {$yr - 2.05}] $rail_y(n) 0.15
    foreach b $bs {
        rect metal1 [expr {min($xv, $xr + $s * ($h1 - 0.025))}] [expr {$yr + $b - 0.295}] \
            [expr {max($xv, $xr + $s * ($h1 - 0.025))}] [expr {$yr + $b + 0.295}]
    }
}

# TRACKS, TAPS AND RAILS
draw_tracks
tap_rail p 0 $xe $rail_y(n)
tap_rail n 0 $xe $rail_y(p)
rect nwell -0.4 [expr {$yp - 0.7}] [expr {$xe + 0.4}] [expr {$rail_y(p) + 0.6}]

# FLATTEN, PORTS, WRITE
flatten bias
load bias
proc pin_track {name y index} { pin $name metal2 0.1 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}] $index }
pin VDDA metal1 0 [expr {$rail_y(p) - 0.25}] 1 [expr {$rail_y(p) + 0.25}] 1
pin VSSA metal1 0 [expr {$rail_y(n) - 0.25}] 1 [expr {$rail_y(n) + 0.25}] 2
pin_track PD $trk(g,PD) 3
pin_track IBOTA $trk(n,IBOTA) 4
pin_track IBCMP $trk(n,IBCMP) 5
foreach {net x} {nbias 20.0 pbias 7.0} {
    box values ${x}um [expr {$trk(g,$net) - 0.15}]um [expr {$x + 0.5}]um [expr {$trk(g,$net) + 0.15}]um
    label $net c metal2
}
select top cell
puts "bias bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save bias
gds write bias
quit -noprompt
