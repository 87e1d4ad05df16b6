# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/holdseq.tcl
# all figures in um, on the 5 nm grid; one row of columns (nfet under pfet on one gate) in signal
# order, and under it the T_del and late RC: resistors as series bars, MIM pairs

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) holdseq_draw
load holdseq_draw

# DEVICES (as in analog/holdseq.spice): logic nfet L 0.15, hvt pfet L 0.35
set PH sky130_fd_pr__pfet_01v8_hvt
set PR sky130_fd_pr__pfet_01v8
set NR sky130_fd_pr__nfet_01v8
proc p {name left right {w 0.84} {model ""} {l 0.35}} {
    return [list $name [expr {$model eq "" ? $::PH : $model}] $w $l $left $right]
}
proc n {name left right {w 0.42} {l 0.15}} { return [list $name $::NR $w $l $left $right] }

# FLOORPLAN
# from the bottom: the RC, VSSA, nfet row, S/D tracks, pfet row, VDDA. Tracks from the nfet row up:
# the nfet stacks' middles, signals, the pfet stacks' middles; a strip of an nfet always ends below
# the pfet strip above it
set yn 0.0
set yp 8.6
set vss_y -1.7
set vdd_y 10.8
set track {}
set y 1.1
foreach nets {
    {t1 hd1 in1 f1 o1 o2}
    {xr xb phhd phh}
    {x convd armed initb hk}
    {CONV hi FLIP KEEP STRONG}
    {convb TDEL phr RST holdb skb STRONGB}
    {drvenb FLIPB keepb OUTB y late}
    {DRVEN PD}
    {PDB OUTSW yr yb}
    {td0 phra phha armedb RSTB}
    {phrd}
    {r1 h1 a1 a2 s1 f2 lh1 sk1 st1}
} {
    foreach net $nets { dict set track $net $y }
    set y [expr {$y + 0.6}]
}

# COLUMNS
# the two L = 2 delay pairs (reset's and hold's) are one column pair mirrored about their middle, each
# NOR beside its own pair: the late copy of each phase crosses to the other NOR over equal wiring
set x1 [logic_columns 0 [list \
    [list CONV [p XI1P VDDA convb] [n XI1N VSSA convb]] \
    [list DRVEN [p XI2P VDDA drvenb] [n XI2N VSSA drvenb]] \
    [list PD [p XI3P VDDA PDB] [n XI3N VSSA PDB]] \
    [list convb [p XDP VDDA x 2] [n XDN VSSA xr]] \
    [list x [p XX1P VDDA xb 1.5 $PR] [n XX1N VSSA xb 0.42 0.35]] \
    [list xb [p XX2P VDDA convd] [n XX2N VSSA convd]] \
    [list convd [p XT1P VDDA td0] [n XT1N t1 td0 0.84]] \
    [list convb [p XT2P td0 VDDA] [n XT2N t1 VSSA 0.84]] \
    [list td0 [p XT3P VDDA TDEL] [n XT3N VSSA TDEL]] \
    [list xb [p XR1P VDDA r1] [n XR1N VSSA phr]] \
    [list phhd [p XR2P r1 phr] [n XR2N VSSA phr]] \
    [list phr [p XDR1P VDDA phra 0.42 $PH 2] [n XDR1N VSSA phra 0.42 2]] \
    [list phra [p XDR2P VDDA phrd 0.42 $PH 2] [n XDR2N VSSA phrd 0.42 2]] \
    [list phha [p XDH2P phhd VDDA 0.42 $PH 2] [n XDH2N phhd VSSA 0.42 2]] \
    [list phh [p XDH1P phha VDDA 0.42 $PH 2] [n XDH1N phha VSSA 0.42 2]] \
    [list phrd [p XH2P phh h1] [n XH2N phh VSSA]] \
    [list convd [p XH1P h1 VDDA] [n XH1N phh VSSA]] \
    [list PD [p XA1P VDDA a1] [n XA1N VSSA armed]] \
    [list armedb [p XA2P a1 armed] [n XA2N VSSA armed]] \
    [list armed [p XA4P armedb a2] [n XA4N armedb VSSA]] \
    [list phr [p XA3P a2 VDDA] [n XA3N armedb VSSA]] \
    [list phr [p XS1P VDDA s1] [n XS1N VSSA RSTB 0.84]] \
    [list PD [p XS2P s1 RSTB] [n XS2N VSSA RSTB 0.84]] \
    [list RSTB [p XS3P VDDA RST 1.68] [n XS3N VSSA RST 0.84]] \
    [list phh [p XHD1P VDDA holdb] [n XHD1N hd1 holdb 0.84]] \
    [list armed [p XHD2P holdb VDDA] [n XHD2N hd1 VSSA 0.84]] \
    [list CONV [p XIN1P VDDA initb] [n XIN1N in1 initb 0.84]] \
    [list drvenb [p XIN2P initb VDDA] [n XIN2N in1 VSSA 0.84]] \
    [list holdb [p XF1P VDDA hi] [n XF1N f1 hi 0.84]] \
    [list initb [p XF2P hi VDDA] [n XF2N f1 VSSA 0.84]] \
    [list hi [p XF3P VDDA f2] [n XF3N VSSA FLIPB 0.84]] \
    [list PD [p XF4P f2 FLIPB] [n XF4N VSSA FLIPB 0.84]] \
    [list FLIPB [p XF5P VDDA FLIP 1.68] [n XF5N VSSA FLIP 0.84]] \
    [list KEEP [p XK1P VDDA keepb] [n XK1N VSSA keepb]] \
    [list holdb [p XO1P VDDA hk] [n XO1N o1 hk 0.84]] \
    [list keepb [p XO2P hk VDDA] [n XO2N o1 VSSA 0.84]] \
    [list hk [p XO3P VDDA OUTB] [n XO3N o2 OUTB 0.84]] \
    [list PDB [p XO4P OUTB VDDA] [n XO4N o2 VSSA 0.84]] \
    [list OUTB [p XO5P VDDA OUTSW 1.68] [n XO5N VSSA OUTSW 0.84]] \
    [list holdb [p XYP VDDA yr] [n XYN VSSA y]] \
    [list y [p XY1P VDDA yb 1.5 $PR] [n XY1N VSSA yb 0.42 0.35]] \
    [list yb [p XLH1P VDDA lh1] [n XLH1N VSSA late]] \
    [list holdb [p XLH2P lh1 late] [n XLH2N VSSA late]] \
    [list late [p XSK1P VDDA sk1] [n XSK1N VSSA skb]] \
    [list KEEP [p XSK2P sk1 skb] [n XSK2N VSSA skb]] \
    [list skb [p XST1P VDDA st1] [n XST1N VSSA STRONG]] \
    [list PD [p XST2P st1 STRONG] [n XST2N VSSA STRONG]] \
    [list STRONG [p XST3P VDDA STRONGB] [n XST3N VSSA STRONGB]]]]
set x0 [expr {[lindex $colx 0] - 1.005}]
# gap k lies right of column k (from 1)
proc gap {k} { return [lindex $::gapx [expr {$k - 1}]] }

# RC OF T_DEL AND OF LATE
# each resistor as series bars of res_high_po, heads up; its two ends rise on m3 in the gaps beside
# the column that drives it: xr and x beside XDP/XDN, yr and y beside XYP/XYN. Each MIM pair has its
# top plates facing (the left one mirrored) and strapped on m4, which runs at y_m4 to its riser
set y_head -5.5
set y_m4 -2.9
proc resistor {name nx l xc g_left g_right net_left net_right} {
    set yres [expr {$::y_head - $l / 2.0 - 1.0}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx $nx guard 1] $name $xc $yres
    set yfoot [expr {$yres - $l / 2.0 - 1.0}]
    for {set i 1} {$i < $nx} {incr i} {
        set xa [expr {$xc + ($i - ($nx + 1) / 2.0) * 0.83 - 0.125}]
        set y [expr {$i % 2 ? $yfoot : $::y_head}]
        rect metal1 $xa [expr {$y - 0.3}] [expr {$xa + 1.08}] [expr {$y + 0.3}]
    }
    foreach xb [list [expr {$xc - ($nx - 1) * 0.415}] [expr {$xc + ($nx - 1) * 0.415}]] \
            g [list $g_left $g_right] net [list $net_left $net_right] {
        via1 $xb $::y_head
        rect metal2 [expr {min($xb, $g) - 0.16}] [expr {$::y_head - 0.15}] [expr {max($xb, $g) + 0.16}] [expr {$::y_head + 0.15}]
        via2 $g $::y_head
        set yt [dict get $::track $net]
        rect metal3 [expr {$g - 0.15}] $::y_head [expr {$g + 0.15}] $yt
        via2 $g $yt
        lappend ::pins($net) $g
    }
}
set yc -12.2
proc mim_pair {name xa g_top} {
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.8 l 15.8]
    set xb [expr {$xa + 19}]
    place $cap ${name}1 $xa $::yc h
    place $cap ${name}2 $xb $::yc
    set xm [expr {$xa + 9.5}]
    rect metal4 [expr {$xa + 8}] [expr {$::yc - 3}] [expr {$xb - 8}] [expr {$::yc + 3}]
    rect metal4 [expr {$xm - 0.3}] $::yc [expr {$xm + 0.3}] [expr {$::y_m4 + 0.3}]
    rect metal4 [expr {min($xm, $g_top) - 0.3}] [expr {$::y_m4 - 0.3}] [expr {max($xm, $g_top) + 0.3}] [expr {$::y_m4 + 0.3}]
    via3 $g_top $::y_m4
    # bottom plates to VSSA through the gap nearest each plate's middle
    foreach x [list $xa $xb] {
        set g [lindex [lsort -real -command [list apply {{x a b} {expr {abs($a - $x) < abs($b - $x) ? -1 : 1}}} $x] $::gapx] 0]
        rect metal3 [expr {$g - 0.3}] [expr {$::yc + 7.5}] [expr {$g + 0.3}] $::vss_y
        via2 $g $::vss_y
        via1 $g $::vss_y
    }
}
set x_rd [expr {[gap 3] + 1.205}]
resistor XRD 6 35 $x_rd [gap 3] [gap 4] xr x
mim_pair XCD [expr {$x_rd + 12.8}] [gap 4]
set x_rl [expr {[gap 40] + 1.205}]
resistor XRL 10 40 $x_rl [gap 40] [gap 41] yr y
mim_pair XCL [expr {$x_rl - 33.4}] [gap 41]

logic_tracks

# WELL AND RAILS
rect nwell [expr {$x0 - 0.15}] [expr {$yp - 1.92}] [expr {$x1 + 0.15}] [expr {$yp + 1.92}]
rect metal1 $x0 [expr {$vss_y - 0.25}] $x1 [expr {$vss_y + 0.25}]
rect metal1 $x0 [expr {$vdd_y - 0.25}] $x1 [expr {$vdd_y + 0.25}]

# FLATTEN, PORTS, WRITE
flatten holdseq
load holdseq
pin VDDA metal1 $x0 [expr {$vdd_y - 0.25}] [expr {$x0 + 1}] [expr {$vdd_y + 0.25}] 1
pin VSSA metal1 $x0 [expr {$vss_y - 0.25}] [expr {$x0 + 1}] [expr {$vss_y + 0.25}] 2
set index 3
foreach net {CONV DRVEN KEEP PD TDEL RST RSTB FLIP FLIPB OUTSW OUTB STRONG STRONGB PDB} {
    set x [lindex [lsort -real $pins($net)] 0]
    set y [dict get $track $net]
    pin $net metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] $index
    incr index
}
select top cell
puts "holdseq bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save holdseq
gds write holdseq
quit -noprompt
