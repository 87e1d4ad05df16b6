# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmfb_phase.tcl
# all figures in um, on the 5 nm grid; one row of columns (nfet under pfet on one gate), in signal order

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) cmfb_phase_draw
load cmfb_phase_draw

# SIZES (as in analog/cmfb_phase.spice)
set P {sky130_fd_pr__pfet_01v8_hvt 0.42 0.35}
set N {sky130_fd_pr__nfet_01v8 0.42 0.5}
proc p {name left right} { return [list $name {*}$::P $left $right] }
proc n {name left right} { return [list $name {*}$::N $left $right] }

# FLOORPLAN
# from the bottom: VSSA, nfet row, S/D tracks (signals, then the pfet stacks' middles), pfet row, VDDA
set yn 0.0
set yp 5.3
set vss_y -1.4
set vdd_y 6.7
set track {}
foreach {y nets} {
    0.9 {conv_b clock share preset_b}
    1.5 {run refresh share_b preset}
    2.1 {PD}
    2.7 {run_b clock_b CONV}
    3.3 {refresh_late CLK DRVEN}
    3.9 {share_late refresh_b}
    4.5 {run_mid clock_mid refresh_mid share_mid preset_b_mid preset_mid}
} {
    foreach net $nets { dict set track $net $y }
}

# COLUMNS
# the refresh and share halves mirror each other about the middle, so that each phase's late copy
# reaches the other NOR over equal wiring
set x1 [logic_columns 0 [list \
    [list CONV [p Xconv_p VDDA conv_b] [n Xconv_n VSSA conv_b]] \
    [list conv_b [p Xrun_p1 VDDA run_mid] [n Xrun_n1 VSSA run]] \
    [list PD [p Xrun_p2 run_mid run] [n Xrun_n2 VSSA run]] \
    [list run [p Xrun_b_p VDDA run_b] [n Xrun_b_n VSSA run_b]] \
    [list run_b [p Xclock_p2 clock clock_mid] [n Xclock_n2 clock VSSA]] \
    [list CLK [p Xclock_p1 clock_mid VDDA] [n Xclock_n1 clock VSSA]] \
    [list clock [p Xclock_b_p VDDA clock_b] [n Xclock_b_n VSSA clock_b]] \
    [list refresh_b [p Xrefresh_late_p refresh_late VDDA] [n Xrefresh_late_n refresh_late VSSA]] \
    [list refresh [p Xrefresh_b_p refresh_b VDDA] [n Xrefresh_b_n refresh_b VSSA]] \
    [list clock [p Xrefresh_p1 VDDA refresh_mid] [n Xrefresh_n1 refresh VSSA]] \
    [list share_late [p Xrefresh_p2 refresh_mid refresh] [n Xrefresh_n2 VSSA refresh]] \
    [list refresh_late [p Xshare_p2 share share_mid] [n Xshare_n2 share VSSA]] \
    [list clock_b [p Xshare_p1 share_mid VDDA] [n Xshare_n1 VSSA share]] \
    [list share [p Xshare_b_p VDDA share_b] [n Xshare_b_n VSSA share_b]] \
    [list share_b [p Xshare_late_p VDDA share_late] [n Xshare_late_n VSSA share_late]] \
    [list PD [p Xpreset_b_p1 VDDA preset_b_mid] [n Xpreset_b_n1 VSSA preset_b]] \
    [list preset [p Xpreset_b_p2 preset_b_mid preset_b] [n Xpreset_b_n2 VSSA preset_b]] \
    [list preset_b [p Xpreset_p2 preset preset_mid] [n Xpreset_n2 preset VSSA]] \
    [list DRVEN [p Xpreset_p1 preset_mid VDDA] [n Xpreset_n1 preset VSSA]]]]
set x0 [expr {[lindex $colx 0] - 1.005}]
logic_tracks

# WELL AND RAILS
rect nwell [expr {$x0 - 0.15}] [expr {$yp - 1.13}] [expr {$x1 + 0.15}] [expr {$yp + 1.13}]
rect metal1 $x0 [expr {$vss_y - 0.25}] $x1 [expr {$vss_y + 0.25}]
rect metal1 $x0 [expr {$vdd_y - 0.25}] $x1 [expr {$vdd_y + 0.25}]

# FLATTEN, PORTS, WRITE
flatten cmfb_phase
load cmfb_phase
pin VDDA metal1 $x0 [expr {$vdd_y - 0.25}] [expr {$x0 + 1}] [expr {$vdd_y + 0.25}] 1
pin VSSA metal1 $x0 [expr {$vss_y - 0.25}] [expr {$x0 + 1}] [expr {$vss_y + 0.25}] 2
set index 3
foreach {name net} {CLK CLK CONV CONV DRVEN DRVEN PD PD REFRESH_B refresh_b REFRESH_LATE refresh_late
        SHARE_B share_b SHARE_LATE share_late PRESET preset} {
    set x [lindex [lsort -real $pins($net)] 0]
    set y [dict get $track $net]
    pin $name metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] $index
    incr index
}
select top cell
puts "cmfb_phase bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save cmfb_phase
gds write cmfb_phase
quit -noprompt
