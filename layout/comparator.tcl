# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# all figures in um, on the 5 nm grid; the cell's axis is x = 0, the p side's devices left, the n
# side's their mirror. Five bands of kit transistors with their own tap rings, from the bottom: logic,
# StrongARM latch, second stage, first stage, bias. In each band, from the bottom: VSSA, nfet gate
# tracks, nfet row, nfet S/D tracks, pfet S/D tracks, pfet row, pfet gate tracks, VDDA. A net that
# leaves its track has one m3 line (its column) through every band that uses it. The release cap
# lies under the logic, the preamp's caps over the bias band

# DRAWING HELPERS
source layout/draw.tcl

cellname rename (UNNAMED) comparator_draw
load comparator_draw

set nf sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set pf sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set ph sky130_fd_pr__pfet_01v8_hvt

# nfets gate down, S/D up; pfets gate up, S/D down; each with its own tap ring (m1 on its sides)
proc nmos {model w l} {
    magic::gencell_makecell sky130::$model w $w l $l topc 0 botc 1 viagl 100 viagr 100
}
proc pmos {model w l} {
    magic::gencell_makecell sky130::$model w $w l $l topc 1 botc 0 viagl 100 viagr 100
}

# COLUMNS (m3), one x a net; pairs of the two sides mirror each other
array set col {
    fire 0.0 second_n -0.9 second_p 0.9 decide_p -1.8 decide_n 1.8
    strongarm_drain_p -2.7 strongarm_drain_n 2.7 set -3.6 clear 3.6
    tail1 -4.5 tail2 4.5 nbias -5.4 IBIAS 5.4 release -6.3 enable 6.3 enable_b -7.2 zero_b 7.2
    input_zero -8.1 input_zero_b 8.1 first_p -10.23 first_n 10.23 zero_late -11.2 zero_late_b 11.2
    PD -12.1 EN 12.1 AZ -13.0 LATCH 13.0 pd_b -13.9 zero 13.9 coupled_p -19.5 coupled_n 19.5
    fire_b -16.5 result 16.5 result_b -17.4 OUT 17.4 input_p -26.0 input_n 26.0
    VSSA -31.0 VDDA 31.0
}
# rails' ends, and the left edge where the ports' tracks end
set xr 31.5
set xport -33.0

# ROWS
# a row of devices {name model w l x left-net right-net gate-net}; sym lists pairs from the axis out
# {p-name n-name model w l inner-net-p outer-net-p gate-p inner-net-n outer-net-n gate-n}, tap rings
# 0.3 apart; line lists devices left to right from x0 at a pitch of at least pmin
proc sym {items {x0 ""}} {
    set out {}
    set x ""
    set lp 0
    foreach it $items {
        lassign $it np nn model w l ip op gp in on gn
        if {$x eq ""} {
            set x [expr {$x0 eq "" ? $l / 2.0 + 0.95 : $x0}]
        } else {
            set x [expr {$x + ($lp + $l) / 2.0 + 1.9}]
        }
        set lp $l
        lappend out [list $np $model $w $l [expr {-$x}] $op $ip $gp]
        lappend out [list $nn $model $w $l $x $in $on $gn]
    }
    return $out
}
proc line {x0 pmin items} {
    set out {}
    set x ""
    set lp 0
    foreach it $items {
        lassign $it name model w l left right gate
        set x [expr {$x eq "" ? $x0 : $x + max($pmin, ($lp + $l) / 2.0 + 1.9)}]
        set lp $l
        lappend out [list $name $model $w $l $x $left $right $gate]
    }
    return $out
}

# BANDS
# tracks hold one net each (0.6 um pitch); ties(net) collects the heights where a column meets them.
# With even set, every track of the band spans alike either side of the axis, so that the columns of
# the two sides' nets that pass through it cross the same tracks
proc track_y {list y0 net} {
    set i [lsearch -exact $list $net]
    if {$i < 0} { error "net $net has no track here ($list)" }
    expr {$y0 + $i * 0.6}
}
proc use {chan net x} {
    global tx
    lappend tx($chan,$net) $x
}
proc band {name yb gn lower upper gp nrow prow {even 0}} {
    global tx col xr
    array unset tx
    set wn 0
    foreach d $nrow { set wn [expr {max($wn, [lindex $d 2])}] }
    set wp 0
    foreach d $prow { set wp [expr {max($wp, [lindex $d 2])}] }
    set y_gn [expr {$yb + 0.8}]
    set yn [expr {$y_gn + ([llength $gn] - 1) * 0.6 + 0.45 + $wn / 2.0 + 0.715}]
    set y_lo [expr {$yn + $wn / 2.0 + 0.715 + 0.45}]
    set y_up [expr {$y_lo + [llength $lower] * 0.6}]
    set yp [expr {$y_up + ([llength $upper] - 1) * 0.6 + 0.45 + $wp / 2.0 + 0.74}]
    set y_gp [expr {$yp + $wp / 2.0 + 0.74 + 0.45}]
    set yt [expr {$y_gp + ([llength $gp] - 1) * 0.6 + 0.8}]
    set chans [list gn $gn $y_gn lo $lower $y_lo up $upper $y_up gp $gp $y_gp]
    # nfets
    foreach d $nrow {
        lassign $d dev model w l x left right gate
        place [nmos $model $w $l] $dev $x $yn
        set yd [expr {$yn + 0.155}]
        set s [expr {($l + 0.29) / 2.0}]
        set r [expr {$l / 2.0 + 0.715}]
        foreach net [list $left $right] sg {-1 1} {
            set xs [expr {$x + $sg * $s}]
            if {$net eq "VSSA"} {
                set xa [expr {$x + $sg * ($r + 0.115)}]
                rect metal1 [expr {min($xa, $xs)}] [expr {$yd - 0.115}] [expr {max($xa, $xs)}] [expr {$yd + 0.115}]
            } else {
                set y [track_y $lower $y_lo $net]
                rect metal1 [expr {$xs - 0.115}] $yd [expr {$xs + 0.115}] [expr {$y + 0.16}]
                via1 $xs $y
                use lo $net $xs
            }
            # ring side down to VSSA
            set xa [expr {$x + $sg * $r}]
            rect metal1 [expr {$xa - 0.115}] $yb [expr {$xa + 0.115}] [expr {$yn - $w / 2.0 - 0.605}]
        }
        set yg [expr {$yd - $w / 2.0 - 0.275}]
        if {$gate eq "VSSA"} {
            rect metal1 [expr {$x - 0.145}] $yb [expr {$x + 0.145}] $yg
        } else {
            set y [track_y $gn $y_gn $gate]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] $yg
            via1 $x $y
            use gn $gate $x
        }
    }
    # pfets
    set x0 1e9
    set x1 -1e9
    foreach d $prow {
        lassign $d dev model w l x left right gate
        place [pmos $model $w $l] $dev $x $yp
        set x0 [expr {min($x0, $x - $l / 2.0 - 1.0)}]
        set x1 [expr {max($x1, $x + $l / 2.0 + 1.0)}]
        set yd [expr {$yp - 0.18}]
        set s [expr {($l + 0.29) / 2.0}]
        set r [expr {$l / 2.0 + 0.715}]
        foreach net [list $left $right] sg {-1 1} {
            set xs [expr {$x + $sg * $s}]
            if {$net eq "VDDA"} {
                set xa [expr {$x + $sg * ($r + 0.115)}]
                rect metal1 [expr {min($xa, $xs)}] [expr {$yd - 0.115}] [expr {max($xa, $xs)}] [expr {$yd + 0.115}]
            } else {
                set y [track_y $upper $y_up $net]
                rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.16}] [expr {$xs + 0.115}] $yd
                via1 $xs $y
                use up $net $xs
            }
            set xa [expr {$x + $sg * $r}]
            rect metal1 [expr {$xa - 0.115}] [expr {$yp + $w / 2.0 + 0.63}] [expr {$xa + 0.115}] $yt
        }
        set yg [expr {$yd + $w / 2.0 + 0.32}]
        set y [track_y $gp $y_gp $gate]
        rect metal1 [expr {$x - 0.145}] $yg [expr {$x + 0.145}] [expr {$y + 0.16}]
        via1 $x $y
        use gp $gate $x
    }
    # one nwell over the pfet row
    rect nwell $x0 [expr {$yp - $wp / 2.0 - 1.0}] $x1 [expr {$yp + $wp / 2.0 + 1.0}]
    # tracks, from their devices to their net's column; a pair's tracks mirror each other, and a
    # shield (-) runs the band's width from the VSSA column
    foreach {chan list y0} $chans {
        foreach net $list i [lsearch -all $list *] {
            set y [expr {$y0 + $i * 0.6}]
            if {$net eq "-"} {
                rect metal2 [expr {$col(VSSA) - 0.19}] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
                via2 $col(VSSA) $y
                lappend ::ties(VSSA) $y
                continue
            }
            if {![info exists tx($chan,$net)]} { error "$name: track $chan $net unused" }
            set xs $tx($chan,$net)
            if {[info exists ::mirror($net)] || $even} {
                set m [expr {$even ? $net : $::mirror($net)}]
                set e [expr {[info exists col($net)] ? abs($col($net)) : 0}]
                foreach x [concat $xs $tx($chan,$m)] { set e [expr {max($e, abs($x))}] }
                lappend xs -$e $e
            }
            set seen 0
            foreach {c2 l2 y2} $chans { if {[info exists tx($c2,$net)]} { incr seen } }
            if {[info exists col($net)]} {
                lappend xs $col($net)
                via2 $col($net) $y
                lappend ::ties($net) $y
            } elseif {$seen > 1} {
                error "$name: net $net spans channels and has no column"
            }
            set is_port [expr {[info exists ::port($net)] && $::port($net) eq $chan}]
            if {$is_port} { lappend xs $::xport }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
            rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
            if {$is_port} { set ::track_at($net) [list $xa $y] }
        }
    }
    # rails, tied to the VSSA and VDDA columns
    rect metal1 -$xr [expr {$yb - 0.25}] $xr [expr {$yb + 0.25}]
    rect metal1 -$xr [expr {$yt - 0.25}] $xr [expr {$yt + 0.25}]
    via1 $col(VSSA) $yb
    via2 $col(VSSA) $yb
    lappend ::ties(VSSA) $yb
    via1 $col(VDDA) $yt
    via2 $col(VDDA) $yt
    lappend ::ties(VDDA) $yt
    set ::rails($name) [list $yb $yt]
    puts "band $name: $yb .. $yt"
    return $yt
}

# PAIRS
# the two sides' nets: their tracks span alike, so that every line that crosses one crosses the other
array set mirror {
    input_p input_n coupled_p coupled_n first_p first_n second_p second_n decide_p decide_n
    strongarm_drain_p strongarm_drain_n set clear
}
foreach {a b} [array get mirror] { set mirror($b) $a }

# PORTS ON TRACKS
# the ports' tracks run out to the left edge: PD, EN, AZ, LATCH on the logic's nfet gate tracks,
# OUT on its nfet S/D tracks, IBIAS on the bias band's pfet gate tracks
array set port {PD gn EN gn AZ gn LATCH gn OUT lo IBIAS gp}

# RELEASE CAP
# 1 pF under the logic: bottom plate (VSSA) out to the VSSA column on m3, top plate up to release's
# column on m4
set crel [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set yrel -14.0
place $crel Xrelease_cap 0 $yrel
rect metal3 $col(VSSA) [expr {$yrel - 3.0}] -11.9 [expr {$yrel + 3.0}]
lappend ties(VSSA) $yrel
set yv [expr {$yrel + 13.0}]
rect metal4 [expr {$col(release) - 0.4}] [expr {$yrel + 9.0}] [expr {$col(release) + 0.4}] [expr {$yv + 0.2}]
via3 $col(release) $yv
lappend ties(release) $yv

# LOGIC
# CMOS gates as columns of an nfet under a pfet: NAND2 (stack of two nfets, two pfets in parallel),
# NOR (the reverse), inverters; n: 0.42/0.5, p: hvt 0.42/0.35 unless sized otherwise
set ln [line -24.0 2.4 [list \
    [list Xpd_n $nf 0.42 0.5 VSSA pd_b PD] \
    [list Xenable_b_n1 $nf 0.42 0.5 enable_b enable_stack EN] \
    [list Xenable_b_n2 $nf 0.42 0.5 enable_stack VSSA pd_b] \
    [list Xenable_n $nf 0.42 0.5 VSSA enable enable_b] \
    [list Xzero_b_n1 $nf 0.42 0.5 zero_b zero_stack AZ] \
    [list Xzero_b_n2 $nf 0.42 0.5 zero_stack VSSA enable] \
    [list Xzero_n $nf 0.42 0.5 VSSA zero zero_b] \
    [list Xinput_b_n1 $nf 0.42 0.5 VSSA input_zero_b AZ] \
    [list Xinput_b_n2 $nf 0.42 0.5 input_zero_b VSSA enable_b] \
    [list Xinput_zero_n $nf 0.42 0.5 VSSA input_zero input_zero_b] \
    [list Xfire_b_n1 $nf 0.42 0.5 fire_b fire_stack LATCH] \
    [list Xfire_b_n2 $nf 0.42 0.5 fire_stack VSSA enable] \
    [list Xfire_n $nf 0.84 0.5 VSSA fire fire_b] \
    [list Xresult_n1 $nf 0.42 0.5 VSSA result clear] \
    [list Xresult_n2 $nf 0.42 0.5 result VSSA result_b] \
    [list Xresult_n3 $nf 0.42 0.5 VSSA result enable_b] \
    [list Xresult_b_n1 $nf 0.42 0.5 VSSA result_b set] \
    [list Xresult_b_n2 $nf 0.42 0.5 result_b VSSA result] \
    [list Xout_n $nf 0.84 0.5 VSSA OUT result_b] \
    [list Xzero_late_b_n $nf 0.42 2 VSSA zero_late_b release] \
    [list Xzero_late_n $nf 0.42 0.5 VSSA zero_late zero_late_b]]]
set lp [line -24.0 2.4 [list \
    [list Xpd_p $ph 0.42 0.35 VDDA pd_b PD] \
    [list Xenable_b_p1 $ph 0.42 0.35 enable_b VDDA EN] \
    [list Xenable_b_p2 $ph 0.42 0.35 VDDA enable_b pd_b] \
    [list Xenable_p $ph 0.42 0.35 VDDA enable enable_b] \
    [list Xzero_b_p1 $ph 0.42 0.35 zero_b VDDA AZ] \
    [list Xzero_b_p2 $ph 0.42 0.35 VDDA zero_b enable] \
    [list Xzero_p $ph 0.42 0.35 VDDA zero zero_b] \
    [list Xinput_b_p1 $ph 0.42 0.35 VDDA input_mid AZ] \
    [list Xinput_b_p2 $ph 0.42 0.35 input_mid input_zero_b enable_b] \
    [list Xinput_zero_p $ph 0.42 0.35 VDDA input_zero input_zero_b] \
    [list Xfire_b_p1 $ph 0.42 0.35 fire_b VDDA LATCH] \
    [list Xfire_b_p2 $ph 0.42 0.35 VDDA fire_b enable] \
    [list Xfire_p $ph 0.84 0.35 VDDA fire fire_b] \
    [list Xresult_p1 $ph 0.84 0.35 VDDA result_stack1 clear] \
    [list Xresult_p2 $ph 0.84 0.35 result_stack1 result_stack2 result_b] \
    [list Xresult_p3 $ph 0.84 0.35 result_stack2 result enable_b] \
    [list Xresult_b_p1 $ph 0.84 0.35 VDDA result_b_stack set] \
    [list Xresult_b_p2 $ph 0.84 0.35 result_b_stack result_b result] \
    [list Xout_p $ph 0.84 0.35 VDDA OUT result_b] \
    [list Xzero_late_b_p $ph 0.42 2 VDDA zero_late_b release] \
    [list Xzero_late_p $ph 0.42 0.35 VDDA zero_late zero_late_b]]]
set y [band logic 0.0 \
    {PD EN AZ LATCH pd_b enable_b enable zero_b input_zero_b fire_b clear set result_b result release zero_late_b} \
    {enable_stack zero_stack fire_stack pd_b enable_b enable zero_b zero input_zero_b input_zero fire_b fire result result_b OUT zero_late_b zero_late} \
    {pd_b enable_b enable zero_b zero input_zero_b input_zero fire_b fire result result_b OUT zero_late_b zero_late input_mid result_stack1 result_stack2 result_b_stack} \
    {PD EN AZ LATCH pd_b enable_b enable zero_b input_zero_b fire_b clear set result_b result release zero_late_b} \
    $ln $lp]

# STRONGARM LATCH
# symmetric about the axis: the tail on it, then input pair, cross-coupled nfets and the decision
# buffers' nfets; above, cross-coupled pfets, the reset pfets and the buffers' pfets
set sn [concat [list [list Xstrongarm_tail $nf 1 0.15 0.0 strongarm_tail VSSA fire]] [sym [list \
    [list Xstrongarm_pair_p Xstrongarm_pair_n $nf 2 0.5 strongarm_tail strongarm_drain_p second_p strongarm_tail strongarm_drain_n second_n] \
    [list Xstrongarm_cross_np Xstrongarm_cross_nn $nf 0.84 0.15 strongarm_drain_p decide_p decide_n strongarm_drain_n decide_n decide_p] \
    [list Xset_n Xclear_n $nf 0.42 0.5 VSSA set decide_p VSSA clear decide_n]] 2.3]]
set sp [sym [list \
    [list Xstrongarm_cross_pp Xstrongarm_cross_pn $pf 0.84 0.15 VDDA decide_p decide_n VDDA decide_n decide_p] \
    [list Xstrongarm_reset_p Xstrongarm_reset_n $pf 0.42 0.15 VDDA decide_p fire VDDA decide_n fire] \
    [list Xstrongarm_reset_drain_p Xstrongarm_reset_drain_n $pf 0.42 0.15 VDDA strongarm_drain_p fire VDDA strongarm_drain_n fire] \
    [list Xset_p Xclear_p $ph 0.42 0.35 VDDA set decide_p VDDA clear decide_n]]]
set y [band strongarm [expr {$y + 1.0}] \
    {fire - second_p second_n - decide_p decide_n} \
    {strongarm_tail - strongarm_drain_p strongarm_drain_n - decide_p decide_n - set clear} \
    {- strongarm_drain_p strongarm_drain_n - decide_p decide_n - set clear} \
    {decide_p decide_n - fire} \
    $sn $sp]

# SECOND STAGE
# input pair in common centroid, A B B A (A = Xpair2_p halves), a dummy at each end, the auto-zero
# switches outside; above, diode loads, cross-coupled loads and the pfet switches
set dn2 [list Xdummy2_l Xdummy2_r $nl 1 1 VSSA VSSA VSSA VSSA VSSA VSSA]
set s2n [sym [list \
    [list Xpair2_n_a Xpair2_n_b $nl 1 1 tail2 second_p coupled_n tail2 second_p coupled_n] \
    [list Xpair2_p_a Xpair2_p_b $nl 1 1 tail2 second_n coupled_p tail2 second_n coupled_p] \
    $dn2 \
    [list Xswitch2_np Xswitch2_nn $nf 0.42 0.15 second_n coupled_p zero_late second_p coupled_n zero_late]]]
set s2p [sym [list \
    [list Xload2_p Xload2_n $pl 0.84 8 VDDA second_n second_n VDDA second_p second_p] \
    [list Xcross2_p Xcross2_n $pl 0.63 8 VDDA second_n second_p VDDA second_p second_n] \
    [list Xswitch2_pp Xswitch2_pn $pf 0.42 0.35 second_n coupled_p zero_late_b second_p coupled_n zero_late_b]]]
set y [band second [expr {$y + 1.0}] \
    {zero_late - coupled_p coupled_n} \
    {tail2 - second_p second_n - coupled_p coupled_n} \
    {- coupled_p coupled_n - second_n second_p} \
    {second_n second_p - zero_late_b} \
    $s2n $s2p]

# FIRST STAGE
# as the second: A B B A (A = Xpair1_p halves), dummies, switches; loads, cross loads, idle clamps
set dn1 [list Xdummy1_l Xdummy1_r $nl 2 1 VSSA VSSA VSSA VSSA VSSA VSSA]
set s1n [sym [list \
    [list Xpair1_n_a Xpair1_n_b $nl 2 1 tail1 first_p input_n tail1 first_p input_n] \
    [list Xpair1_p_a Xpair1_p_b $nl 2 1 tail1 first_n input_p tail1 first_n input_p] \
    $dn1 \
    [list Xswitch1_np Xswitch1_nn $nl 0.42 0.15 first_n input_p input_zero first_p input_n input_zero]]]
set s1p [sym [list \
    [list Xload1_p Xload1_n $pl 0.84 4 VDDA first_n first_n VDDA first_p first_p] \
    [list Xcross1_p Xcross1_n $pl 0.63 4 VDDA first_n first_p VDDA first_p first_n] \
    [list Xidle1_p Xidle1_n $pf 0.42 0.35 VDDA first_n enable VDDA first_p enable] \
    [list Xswitch1_pp Xswitch1_pn $pf 0.42 0.35 first_n input_p input_zero_b first_p input_n input_zero_b]]]
set y [band first [expr {$y + 1.0}] \
    {input_zero - input_p input_n} \
    {tail1 - first_p first_n - input_p input_n} \
    {- input_p input_n - first_n first_p} \
    {first_n first_p - enable input_zero_b} \
    $s1n $s1p]

# BIAS
# the tails' mirror row: diode in the middle, first-stage tails either side, second-stage tail and
# the release sinks beyond, a dummy at each end; the clamps and the release's gate to the right.
# Above: the reference and its mirror with their enable switches, and the release's pull-up
set dnb [list $nf 4 2 VSSA VSSA VSSA]
set bn [line -11.7 0 [list \
    [concat Xdummyb_l $dnb] \
    [list Xtail2 $nf 4 2 VSSA tail2 nbias] \
    [list Xtail1_a $nf 4 2 VSSA tail1 nbias] \
    [list Xtail_diode $nf 4 2 VSSA nbias nbias] \
    [list Xtail1_b $nf 4 2 tail1 VSSA nbias] \
    [list Xrelease_sink2 $nf 4 2 VSSA release_stack2 nbias] \
    [list Xrelease_sink1 $nf 4 2 release_stack2 release_stack1 nbias] \
    [concat Xdummyb_r $dnb] \
    [list Xrelease_gate $nf 0.42 0.5 release_stack1 release zero_b] \
    [list Xrelease_clamp $nf 0.42 0.5 release VSSA enable_b] \
    [list Xtail_clamp $nf 0.42 0.5 VSSA nbias enable_b]]]
set bp [line -8.0 0 [list \
    [list Xreference_switch $pf 2 0.5 VDDA reference_source enable_b] \
    [list Xreference_diode $pl 4 1 reference_source IBIAS IBIAS] \
    [list Xmirror $pl 4 1 nbias mirror_source IBIAS] \
    [list Xmirror_switch $pf 2 0.5 mirror_source VDDA enable_b] \
    [list Xrelease_up $pf 0.84 0.35 VDDA release zero_b]]]
set y [band bias [expr {$y + 1.0}] \
    {nbias enable_b zero_b} \
    {tail2 tail1 nbias release_stack2 release_stack1 release} \
    {reference_source IBIAS nbias mirror_source release} \
    {enable_b IBIAS zero_b} \
    $bn $bp 1]

# SHIELDS BESIDE THE FIRST STAGE'S COLUMNS
# grounded m3 lines between first_p's and first_n's columns and the switch lines that run beside them
# through the first and bias bands (zero_b, input_zero_b and their mirrors), so that the edges at the
# end of auto-zero do not kick one output only
set y0 [lindex $rails(first) 0]
lassign $rails(bias) y1 y2
foreach x {-9.25 9.25} {
    rect metal3 [expr {$x - 0.15}] [expr {$y0 - 0.19}] [expr {$x + 0.15}] $y2
    foreach yr [list $y0 $y1] {
        via1 $x $yr
        via2 $x $yr
    }
}

# PREAMP CAPS
# one row over the bias band: input caps outside, coupling caps, the bandwidth cap on the axis; each
# pair mirrored, the bottom plates' contacts outwards. first_p's top plates join on m4 across the
# left gap, first_n's top plate (coupling cap n) meets the bandwidth cap's bottom contact across the
# right gap; both gaps take their net's column on a via3, 3.6 um wide so that it keeps the 1.34 um
# a bottom plate needs from other m3
set yc [expr {$y + 10.0}]
place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15 l 15] Xbandwidth 0 $yc
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.1 l 7.1]
place $cc Xcoupling_cap_p -16.51 $yc h
place $cc Xcoupling_cap_n 16.51 $yc
set ci [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.2 l 11.2]
place $ci Xinput_cap_p -29.52 $yc h
place $ci Xinput_cap_n 29.52 $yc
rect metal4 -12.6 [expr {$yc - 0.8}] -7.9 [expr {$yc + 0.8}]
rect metal4 8.0 [expr {$yc - 0.8}] 12.6 [expr {$yc + 0.8}]
foreach net {first_p first_n} {
    via3 $col($net) $yc
    lappend ties($net) $yc
}
# bottom plates: each column up into its plate
foreach net {coupled_p coupled_n input_p input_n} {
    lappend ties($net) [expr {$yc - 2.0}]
}

# COLUMNS
foreach net [array names ties] {
    set ys $ties($net)
    set x $col($net)
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# FLATTEN, PORTS, WRITE
flatten comparator
load comparator
lassign $rails(logic) yb yt
pin VDDA metal1 -$xr [expr {$yt - 0.25}] [expr {-$xr + 1}] [expr {$yt + 0.25}] 1
pin VSSA metal1 -$xr [expr {$yb - 0.25}] [expr {-$xr + 1}] [expr {$yb + 0.25}] 2
pin INP metal4 [expr {-29.52 - 3}] [expr {$yc - 1}] [expr {-29.52 + 1}] [expr {$yc + 1}] 3
pin INN metal4 [expr {29.52 - 1}] [expr {$yc - 1}] [expr {29.52 + 3}] [expr {$yc + 1}] 4
foreach net {AZ LATCH EN PD IBIAS OUT} index {5 6 7 8 9 10} {
    lassign $track_at($net) xa y
    pin $net metal2 $xa [expr {$y - 0.15}] [expr {$xa + 0.6}] [expr {$y + 0.15}] $index
}
select top cell
puts "comparator bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
cd build/layout
save comparator
gds write comparator
quit -noprompt
