# drawing helpers shared by the core's scripts: figures in um, on the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc mirror_rect {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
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

# LOGIC COLUMNS (the sequencers)
# a column is one nfet (gate down) under one pfet (gate up), each in its own tap ring, on one gate net:
# S/D on m1 strips to their nets' m2 tracks between the rows (y in ::track), a source on the rail
# bridged to its ring, the ring's m1 sides run to the rail; the gate on one m3 line from under the
# nfet to over the pfet, with a via2 to its net's track. ::yn ::yp ::vss_y ::vdd_y set the rows
proc logic_device {type name model w l x left right} {
    if {$type eq "n"} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l topc 0 botc 1 viagl 100 viagr 100]
        set y $::yn
        set yc [expr {$y + 0.155}]
        set yg [expr {$y - $w / 2.0 - 0.15}]
        set yv [expr {$y - $w / 2.0 - 0.65}]
        set yr [expr {$y - $w / 2.0 - 0.605}]
        set rail VSSA
        set yrail $::vss_y
    } else {
        set cell [magic::gencell_makecell sky130::$model w $w l $l topc 1 botc 0 viagl 100 viagr 100]
        set y $::yp
        set yc [expr {$y - 0.18}]
        set yg [expr {$y + $w / 2.0 + 0.17}]
        set yv [expr {$y + $w / 2.0 + 0.7}]
        set yr [expr {$y + $w / 2.0 + 0.63}]
        set rail VDDA
        set yrail $::vdd_y
    }
    place $cell $name $x $y
    foreach s {-1 1} net [list $left $right] {
        set xs [expr {$x + $s * ($l / 2.0 + 0.145)}]
        if {$net eq $rail} {
            set xa [expr {$x + $s * ($l / 2.0 + 0.03)}]
            set xb [expr {$x + $s * ($l / 2.0 + 0.83)}]
            rect metal1 [expr {min($xa, $xb)}] [expr {$yc - $w / 2.0}] [expr {max($xa, $xb)}] [expr {$yc + $w / 2.0}]
        } else {
            set yt [dict get $::track $net]
            rect metal1 [expr {$xs - 0.115}] [expr {min($yc, $yt)}] [expr {$xs + 0.115}] [expr {max($yc, $yt)}]
            via1 $xs $yt
            lappend ::pins($net) $xs
        }
        set xr [expr {$x + $s * ($l / 2.0 + 0.715)}]
        rect metal1 [expr {$xr - 0.115}] [expr {min($yr, $yrail)}] [expr {$xr + 0.115}] [expr {max($yr, $yrail)}]
    }
    via1 $x $yg
    rect metal2 [expr {$x - 0.16}] [expr {min($yg, $yv) - 0.15}] [expr {$x + 0.16}] [expr {max($yg, $yv) + 0.15}]
    via2 $x $yv
    return $yv
}

# columns from x0 rightwards, each {gate {pname model w l left right} {nname model w l left right}};
# ::colx keeps each column's centre and ::gapx the middle of the gap to its right
proc logic_columns {x0 columns} {
    set ::colx {}
    set ::gapx {}
    set x $x0
    set hprev ""
    foreach col $columns {
        lassign $col gate p n
        set h [expr {max([lindex $p 3], [lindex $n 3]) / 2.0 + 0.83}]
        if {$hprev ne ""} {
            lappend ::gapx [expr {$x + $hprev + 0.2}]
            set x [expr {$x + $hprev + 0.4 + $h}]
        }
        # a strip of the nfet ends below the pfet's strip on the same side, unless both are one net
        foreach k {4 5} {
            set a [lindex $n $k]
            set b [lindex $p $k]
            if {$a ne $b && $a ne "VSSA" && $b ne "VDDA" && [dict get $::track $a] >= [dict get $::track $b]} {
                error "column of [lindex $n 0]: track of $a not under track of $b"
            }
        }
        lassign $p name model w l left right
        set ytop [logic_device p $name $model $w $l $x $left $right]
        lassign $n name model w l left right
        set ybot [logic_device n $name $model $w $l $x $left $right]
        rect metal3 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] $ytop
        via2 $x [dict get $::track $gate]
        lappend ::pins($gate) $x
        lappend ::colx $x
        set hprev $h
    }
    return [expr {$x + $hprev}]
}

# each net's track from its first pin to its last; nets that share a track stay 0.5 um apart
proc logic_tracks {} {
    set spans {}
    foreach net [array names ::pins] {
        set xs [lsort -real $::pins($net)]
        set y [dict get $::track $net]
        set x0 [expr {[lindex $xs 0] - 0.2}]
        set x1 [expr {[lindex $xs end] + 0.2}]
        foreach {other y2 a b} $spans {
            if {$y2 == $y && $x0 < $b + 0.5 && $a < $x1 + 0.5} { error "tracks of $net and $other overlap" }
        }
        lappend spans $net $y $x0 $x1
        rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }
}

# TWO ROWS OF SINGLE-FINGER TRANSISTORS (bias, driver)
# nfets with their diffusions' tops on yn and gates up, pfets with their diffusions' bottoms on yp and
# gates down; gates reach m2 tracks between the rows (channel g), nfet S/D strips m2 tracks below
# (channel n) and pfet S/D strips tracks above (channel p); the rails are m1 beyond the channels.
# trk(CHANNEL,NET) holds a track's height; the vias on it extend it (draw_tracks)
proc mos {name model w l x} {
    if {[string match *pfet* $model]} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l guard 0 topc 0 botc 1]
        place $cell $name $x [expr {$::yp + $w / 2.0 - 0.18}]
        set ::mos($name) [list p $w $l $x]
    } else {
        set cell [magic::gencell_makecell sky130::$model w $w l $l guard 0 topc 1 botc 0]
        place $cell $name $x [expr {$::yn - $w / 2.0 + 0.155}]
        set ::mos($name) [list n $w $l $x]
    }
}
# S/D strip on side s (-1 left, 1 right): its x, and the far end of its diffusion
proc sdx {name s} {
    lassign $::mos($name) row w l x
    expr {$x + $s * ($l / 2.0 + 0.145)}
}
proc sdfar {name} {
    lassign $::mos($name) row w l x
    expr {$row eq "n" ? $::yn - $w : $::yp + $w}
}
proc vstrip {x y0 y1 {hw 0.115}} {
    rect metal1 [expr {$x - $hw}] [expr {min($y0, $y1)}] [expr {$x + $hw}] [expr {max($y0, $y1)}]
}
# S/D strip out to its net's track (via1), or to the row's rail
proc sd {name s net} {
    set row [lindex $::mos($name) 0]
    set x [sdx $name $s]
    set y0 [expr {$row eq "n" ? [sdfar $name] + 0.1 : [sdfar $name] - 0.1}]
    if {$net eq $::rail($row)} {
        vstrip $x $y0 $::rail_y($row)
    } else {
        set y $::trk($row,$net)
        vstrip $x $y0 $y
        via1 $x $y
        lappend ::tx($row,$net) $x
    }
}
# gate pad's centre
proc pady {name} {
    expr {[lindex $::mos($name) 0] eq "n" ? $::yn + 0.275 : $::yp - 0.32}
}
# gate strip from the pad to its net's track between the rows
proc gate {name net {dx 0}} {
    set x [expr {[lindex $::mos($name) 3] + $dx}]
    set y $::trk(g,$net)
    vstrip $x [pady $name] $y 0.145
    via1 $x $y
    lappend ::tx(g,$net) $x
}
# gate pad joined to the S/D strip on side s, which runs out to the rail (a dummy)
proc dummy {name s} {
    set row [lindex $::mos($name) 0]
    set x [sdx $name $s]
    set yp [pady $name]
    vstrip $x $yp $::rail_y($row)
    rect metal1 [expr {min($x, [lindex $::mos($name) 3])}] [expr {$yp - 0.115}] \
        [expr {max($x, [lindex $::mos($name) 3])}] [expr {$yp + 0.115}]
}
# m3 line at x joining a net's tracks in the channels listed
proc join3 {net x chans} {
    set ys {}
    foreach c $chans {
        via2 $x $::trk($c,$net)
        lappend ys $::trk($c,$net)
        lappend ::tx($c,$net) $x
    }
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
# each track from its first via to its last
proc draw_tracks {} {
    foreach key [array names ::tx] {
        set xs $::tx($key)
        set y $::trk($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}
# tap strip under a rail: diffusion 0.5 tall, contacts, li, mcon and the rail (m1)
proc tap_rail {kind x0 x1 y} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $c [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}
