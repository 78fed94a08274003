namespace eval senseamp {
    variable xc 5.0
    variable width 10.0
    variable height 21.35
}

# geometry helpers in um, x from the centre line
proc senseamp::snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc senseamp::r {layer x1 y1 x2 y2} {
    variable xc
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap [expr {$x1 + $xc}]]um [snap $y1]um [snap [expr {$x2 + $xc}]]um [snap $y2]um
    paint $layer
}

proc senseamp::m1v {x y1 y2 {w 0.16}} { r m1 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc senseamp::m2v {x y1 y2 {w 0.2}} { r m2 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc senseamp::m1h {y x1 x2 {w 0.16}} { r m1 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc senseamp::m2h {y x1 x2 {w 0.2}} { r m2 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc senseamp::m3h {y x1 x2 {w 0.2}} { r m3 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc senseamp::pv {x y1 y2 w} { r poly [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc senseamp::ph {y x1 x2 {w 0.2}} { r poly $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }

# poly contact, m1 pad wide (h) or tall (v)
proc senseamp::pcon {x y {dir h}} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$dir eq "h"} {
        r m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        r m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# via1 with landing pads, end caps along dir
proc senseamp::via1 {x y {dir v}} {
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "v"} {
        r m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        r m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        r m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        r m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
}

proc senseamp::via2 {x y} {
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    r m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# mos island of contacts {c ?gap?} and gates {g L W ?gap?}, bottom (b) or top (t) edge at y
# returns x, bottom and top of each item
proc senseamp::island {type x0 y align items} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set x [expr {$x0 + 0.07}]
    set xs {}
    set prev ""
    foreach it $items {
        set kind [lindex $it 0]
        if {$kind eq "c"} {
            set sp [expr {[llength $it] > 1 ? [lindex $it 1] : 0.11}]
            if {$prev eq "g"} { set x [expr {$x + $sp}] }
            lappend xs [expr {$x + 0.08}]
            set x [expr {$x + 0.16}]
        } else {
            set l [lindex $it 1]
            set sp [expr {[llength $it] > 3 ? [lindex $it 3] : 0.11}]
            if {$prev eq "c"} { set x [expr {$x + $sp}] }
            lappend xs [expr {$x + $l/2.0}]
            set x [expr {$x + $l}]
        }
        set prev $kind
    }
    set xend [expr {$x + 0.07}]
    set n [llength $items]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "c"} {
            set hs {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n} { lappend hs [lindex $items $j 2] }
            }
            set h [tcl::mathfunc::min {*}$hs]
        } else {
            set h [lindex $it 2]
        }
        if {$align eq "b"} {
            lappend out [list [lindex $xs $i] $y [expr {$y + $h}]]
        } else {
            lappend out [list [lindex $xs $i] [expr {$y - $h}] $y]
        }
    }
    # diffusion, one piece a gate so that widths step at a contact
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $out $i] xi lo hi
        if {[lindex $items $i 0] ne "g"} { continue }
        set left [expr {$i > 1 ? [lindex $xs [expr {$i - 1}]] : $x0}]
        set right [expr {$i < $n - 2 ? [lindex $xs [expr {$i + 1}]] : $xend}]
        # keep 0.23 of diffusion beyond a gate that is wider than its neighbour
        set l [lindex $items $i 1]
        set left [expr {min($left, $xi - $l/2.0 - 0.23)}]
        set right [expr {max($right, $xi + $l/2.0 + 0.23)}]
        r $diff $left $lo $right $hi
    }
    # contacts and straps
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $out $i] xi lo hi
        if {[lindex $items $i 0] ne "c"} { continue }
        r $cont [expr {$xi - 0.08}] [expr {$lo + 0.07}] [expr {$xi + 0.08}] [expr {$hi - 0.07}]
        r m1 [expr {$xi - 0.08}] [expr {$lo + 0.02}] [expr {$xi + 0.08}] [expr {$hi - 0.02}]
    }
    # gates
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $out $i] xi lo hi
        if {[lindex $items $i 0] ne "g"} { continue }
        set l [lindex $items $i 1]
        pv $xi [expr {$lo - 0.18}] [expr {$hi + 0.18}] $l
    }
    return $out
}

proc senseamp::px {list i} { return [lindex $list $i 0] }

proc senseamp::pin {name layer x1 y1 x2 y2 index} {
    variable xc
    box values [snap [expr {$x1 + $xc}]]um [snap $y1]um [snap [expr {$x2 + $xc}]]um [snap $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
    switch $name {
        VDD { port class inout; port use power }
        VSS { port class inout; port use ground }
        DOUT { port class output; port use signal }
        default { port class input; port use signal }
    }
}

proc senseamp::draw {} {
    variable width
    variable height
    set hw [expr {$width / 2.0}]
    set top $height
    # output columns sit 0.16 outward so that the pmos implant leaves no small hole
    set dx 0.16

    load senseamp
    box values -20um -20um 40um 40um
    erase *
    erase labels

    # output stage heights
    set yrn 0.725
    set ybus 1.12
    set yn 3.4
    set l2 3.70
    set l1 4.26
    set yp 4.56
    # vdd rail and tie
    set yv0 6.85
    set yv1 7.25
    # reset pmos, its gate bar, vdd bar, latch pmos
    set yr 7.55
    set yrg 8.3
    set yvb 8.7
    set ypl 9.0
    # cross coupling tracks, latch nmos, source bus
    set yb 10.27
    set ya 10.66
    set ynl 10.95
    set yx 12.96
    # capacitors, drain bus, input pair, tail bus
    set yc 13.23
    set yi 15.495
    set yin 15.8
    set yt 18.07
    # sae, local tail bus, tail
    set ys 18.5
    set ytl 18.89
    set ytail 19.16

    # rails, ties, well
    r m1 -$hw 0 $hw 0.4
    r ptap -4.7 0.05 4.7 0.35
    r ptapc -4.63 0.12 4.63 0.28
    r m1 -$hw [expr {$top - 0.4}] $hw $top
    r ptap -4.7 [expr {$top - 0.35}] 4.7 [expr {$top - 0.05}]
    r ptapc -4.63 [expr {$top - 0.28}] 4.63 [expr {$top - 0.12}]
    r m1 -$hw $yv0 $hw $yv1
    r ntap -4.6 [expr {$yv0 + 0.05}] 4.6 [expr {$yv1 - 0.05}]
    r ntapc -4.53 [expr {$yv0 + 0.12}] 4.53 [expr {$yv1 - 0.12}]
    r nwell -$hw 3.93 $hw 10.5

    # control lines
    r m1 -$hw [expr {$yrn - 0.105}] $hw [expr {$yrn + 0.105}]
    r m1 -$hw [expr {$ys - 0.105}] $hw [expr {$ys + 0.105}]

    # vss spines, top rail to bottom rail
    foreach s {-1 1} {
        set x [expr {$s * 2.79}]
        m2v $x 0.05 [expr {$top - 0.05}]
        via1 $x $ybus h
        foreach y [list 0.2 11.7 14.23 16.8 [expr {$top - 0.2}]] { via1 $x $y }
    }

    # output stage
    r m1 -4.6 [expr {$ybus - 0.1}] 4.6 [expr {$ybus + 0.1}]
    set vtop [expr {$yv0 + 0.15}]
    foreach s {-1 1} {
        # second inverter, dummy load and first inverter of one side
        set a1 [expr {$s * (4.335 + $dx)}]
        set a2 [expr {$s * (3.825 + $dx)}]
        set a3 [expr {$s * (3.315 + $dx)}]
        set a4 [expr {$s * (2.805 + $dx)}]
        set a5 [expr {$s * (2.295 + $dx)}]
        set a6 [expr {$s * (1.785 + $dx)}]
        set g1 [expr {$s * (4.08 + $dx)}]
        set g2 [expr {$s * (3.57 + $dx)}]
        set g3 [expr {$s * (2.55 + $dx)}]
        set g4 [expr {$s * (2.04 + $dx)}]
        set t2 {{c} {g 0.13 2.0} {c} {g 0.13 2.0} {c}}
        set t05 {{c} {g 0.13 0.5} {c} {g 0.13 0.5} {c}}
        if {$s < 0} {
            island n [expr {-4.485 - $dx}] $yn t $t2
            island n [expr {-2.955 - $dx}] $yn t $t05
            island p [expr {-4.485 - $dx}] $yp b {{c} {g 0.13 1.0} {c}}
            island p [expr {-2.955 - $dx}] $yp b $t2
        } else {
            island n [expr {3.165 + $dx}] $yn t $t2
            island n [expr {1.635 + $dx}] $yn t $t05
            island p [expr {3.675 + $dx}] $yp b {{c} {g 0.13 1.0} {c}}
            island p [expr {1.635 + $dx}] $yp b $t2
        }
        # supply straps
        foreach x [list $a2 $a4 $a6] { m1v $x $ybus 3.2 }
        if {$s < 0} { m1v $a3 $ybus 3.2 }
        m1v $a2 5.4 $vtop
        foreach x [list $a4 $a6] { m1v $x 6.4 $vtop }
        # outputs across the gap
        m1v $a1 3.3 4.7
        m1v $a5 3.3 4.7
        # shared gates
        foreach g [list $g1 $g3 $g4] { pv $g $yn $yp 0.13 }
        pv $g2 $yn [expr {$l1 + 0.15}] 0.13
        # sab to the second inverter and the dummy load
        ph $l1 [expr {min($g1,$g2) - 0.065}] [expr {max($g1,$g2) + 0.065}] 0.3
        pcon $g2 $l1
        m1h $l1 $g2 $a5
        # sa comb
        ph $l2 [expr {min($g3,$a6) - 0.065}] [expr {max($g3,$a6) + 0.15}] 0.3
        pcon $a6 $l2
        via1 $a6 $l2 h
        m1h $l2 [expr {$a6 - $s * 0.145}] [expr {$a6 - $s * 0.3}] 0.21
        # sa from the latch, jogged over the pmos
        m2v $a6 $l2 5.7
        m2h 5.6 [expr {min($a6, $s*0.935) - 0.1}] [expr {max($a6, $s*0.935) + 0.1}]
        m2v [expr {$s * 0.935}] 5.5 11.845
        # sad up to the output pmos gate
        via1 $a1 5.06
        m2v $a1 5.06 7.535
    }

    # keeper and reset
    set cn [island n -1.305 $yn t {{c} {g 0.13 0.3} {c} {g 0.4 0.3} {c} {g 0.13 0.8} {c} {g 0.13 0.3} {c}}]
    island p -1.305 $yp b {{c} {g 0.13 0.3} {c} {g 0.4 0.3} {c}}
    island p 0.495 $yp b {{c} {g 0.13 0.3} {c}}
    set c1 [px $cn 0]
    set k1 [px $cn 1]
    set c2 [px $cn 2]
    set k2 [px $cn 3]
    set c3 [px $cn 4]
    set k3 [px $cn 5]
    set c4 [px $cn 6]
    set k4 [px $cn 7]
    set c5 [px $cn 8]
    foreach x [list $c2 $c4] { m1v $x $ybus 3.2; m1v $x 4.7 $vtop }
    foreach x [list $c1 $c3 $c5] { m1v $x 3.3 4.7 }
    pv $k1 $yn $yp 0.13
    pv $k2 $yn $yp 0.4
    pv $k4 $yn $yp 0.13
    pv $k3 $yn [expr {$l1 + 0.15}] 0.13
    # dk to the feedback gate
    pcon $k2 $l1 v
    m1h $l1 [expr {$c1 - 0.08}] [expr {$k2 + 0.08}]
    # dout to the keeper inverter
    pcon [expr {$k1 + 0.085}] $l2 v
    m1h $l2 [expr {$k1 + 0.005}] [expr {$c3 + 0.08}]
    # rst to the clear device
    pcon [expr {$k3 + 0.085}] $l1 v
    m1h $l1 [expr {$k3 + 0.005}] [expr {$c5 + 0.08}]
    # rst_n from its line
    pcon [expr {$k4 - 0.085}] $l2 v
    via1 0.7 $l2 h
    m1h $l2 0.45 0.8 0.21
    m2v 0.7 $yrn $l2
    via1 0.7 $yrn h
    # dout joined on metal3
    via1 $c3 3.25
    m2v $c3 0 3.3
    via2 $c3 2.4
    set xd [expr {3.315 + $dx}]
    via1 $xd 2.0
    m2v $xd 1.8 2.6
    via2 $xd 2.4
    via2 -$xd 2.4
    m2v -$xd 2.3 8.6
    via1 -$xd 8.6
    m3h 2.4 [expr {-$xd - 0.1}] [expr {$xd + 0.1}]

    # output pmos and its dummy load
    set yo 7.82
    set yog 7.535
    foreach s {-1 1} {
        set x0 [expr {$s < 0 ? -4.485 - $dx : 2.655 + $dx}]
        island p $x0 $yo b {{c} {g 0.13 2.0} {c} {g 0.13 2.0} {c} {g 0.13 2.0} {c}}
        ph $yog [expr {$s * (4.485 + $dx)}] [expr {$s * (2.995 + $dx)}] 0.3
        foreach g {4.08 3.57 3.06} { pv [expr {$s * ($g + $dx)}] $yog $yo 0.13 }
        set xg [expr {$s * (4.335 + $dx)}]
        pcon $xg $yog
        via1 $xg $yog h
        m1h $yog $xg [expr {$xg + $s * 0.3}] 0.21
        foreach x {3.825 2.805} { m1v [expr {$s * ($x + $dx)}] $vtop 8.0 }
        set up [expr {$s < 0 ? {4.335 3.315} : {4.335 3.825 3.315 2.805}}]
        foreach x $up { m1v [expr {$s * ($x + $dx)}] 9.6 10.2 }
        set xe [expr {$s < 0 ? 3.235 : 2.725}]
        r m1 [expr {$s * (4.415 + $dx)}] 9.99 [expr {$s * ($xe + $dx)}] 10.2
    }

    # reset pmos
    foreach s {-1 1} {
        island p [expr {$s < 0 ? -2.105 : 0.785}] $yr b {{c} {g 0.13 0.5} {c} {g 0.13 0.5} {c}}
        foreach g {1.7 1.19} { pv [expr {$s * $g}] [expr {$yr + 0.5}] [expr {$yrg + 0.1}] 0.13 }
        m1v [expr {$s * 1.445}] $vtop $yvb
        foreach x {1.955 0.935} {
            m1v [expr {$s * $x}] [expr {$yv1 + 0.18}] [expr {$yr + 0.48}]
            via1 [expr {$s * $x}] [expr {$yr + 0.25}]
        }
    }
    ph $yrg -1.765 1.765
    pcon 0 $yrg
    via1 0 $yrg h
    m1h $yrg -0.3 0.3 0.21
    r m1 -2.375 [expr {$yvb - 0.1}] 2.375 [expr {$yvb + 0.1}]

    # latch pmos, dummies at the ends
    set sp 0.185
    set prow [list {c} [list g 0.15 1.0 $sp] [list c $sp] [list g 0.15 1.0 $sp] [list c $sp] \
                  [list g 0.15 1.0 $sp] [list c $sp]]
    island p -2.445 $ypl b $prow
    island p 0.105 $ypl b $prow
    foreach s {-1 1} {
        foreach x {0.255 1.615 2.295} { m1v [expr {$s * $x}] $yvb [expr {$ypl + 0.2}] }
        via1 [expr {$s * 0.935}] [expr {$ypl + 0.5}]
        # dummy gate to vdd
        pv [expr {$s * 1.955}] [expr {$yvb - 0.1}] $ypl 0.15
        pcon [expr {$s * 2.1}] $yvb
    }

    # cross coupling in the well gap
    foreach s {-1 1} {
        foreach g {1.275 0.595} {
            set yw [expr {$s < 0 ? $ya - 0.1 : $yb + 0.1}]
            pv [expr {$s * $g}] [expr {$ypl + 1.0}] $yw 0.15
            pv [expr {$s * $g}] $yw $ynl 0.3
        }
    }
    # a side gates take sb
    ph $ya -1.555 -0.445
    pcon -1.405 $ya
    m1h $ya -1.535 1.08 0.21
    via1 0.935 $ya h
    # b side gates take sa
    ph $yb 0.52 1.555
    pcon 1.405 $yb
    m1h $yb -1.08 1.535 0.21
    via1 -0.935 $yb h

    # latch nmos
    set nrow {{c} {g 0.3 1.5} {c} {g 0.3 1.5} {c}}
    set drow {{c} {g 0.3 1.5} {c}}
    foreach s {-1 1} {
        island n [expr {$s < 0 ? -1.765 : 0.105}] $ynl b $nrow
        island n [expr {$s < 0 ? -2.955 : 1.975}] $ynl b $drow
        via1 [expr {$s * 0.935}] 11.7
        # dummy to vss
        foreach x {2.125 2.805} { m1v [expr {$s * $x}] [expr {$ya - 0.1}] [expr {$ynl + 0.1}] }
        m1h $ya [expr {$s * 2.885}] [expr {$s * 2.045}] 0.2
        pv [expr {$s * 2.465}] $ya $ynl 0.3
        pcon [expr {$s * 2.465}] $ya
        # source bus
        foreach x {1.615 0.255} { m1v [expr {$s * $x}] [expr {$ynl + 1.3}] [expr {$yx + 0.105}] }
        m1h $yx [expr {$s * 2.1}] [expr {$s * 0.175}] 0.21
        via1 [expr {$s * 1.955}] $yx h
        # xa spine from the reset drain to the input drains
        m2v [expr {$s * 1.955}] [expr {$yr + 0.105}] [expr {$yi + 0.1}]
    }

    # xa and xb capacitors, dummies at the ends
    island n -2.91 $yc b {{c} {g 1.0 2.0} {c} {g 1.0 2.0} {c} {g 1.0 2.0} {c} {g 1.0 2.0} {c}}
    r m1 -2.84 [expr {$yc + 0.85}] 2.84 [expr {$yc + 1.15}]
    foreach s {-1 1} {
        pv [expr {$s * 0.69}] [expr {$yx - 0.1}] $yc 1.0
        pcon [expr {$s * 0.69}] $yx
        # dummy gate to vss
        r poly [expr {$s * 2.57}] [expr {$yx - 0.15}] [expr {$s * 2.27}] $yc
        pcon [expr {$s * 2.42}] $yx
        m1v [expr {$s * 2.76}] [expr {$yx - 0.08}] [expr {$yc + 0.1}]
        m1h $yx [expr {$s * 2.84}] [expr {$s * 2.29}]
    }

    # input pair, dummies at the ends
    foreach s {-1 1} {
        island n [expr {$s < 0 ? -1.765 : 0.105}] $yin b {{c} {g 0.3 2.0} {c} {g 0.3 2.0} {c}}
        island n [expr {$s < 0 ? -2.955 : 1.975}] $yin b {{c} {g 0.3 2.0} {c}}
        # drain bus
        foreach x {1.615 0.255} { m1v [expr {$s * $x}] [expr {$yi - 0.105}] [expr {$yin + 0.1}] }
        m1h $yi [expr {$s * 2.1}] [expr {$s * 0.175}] 0.21
        via1 [expr {$s * 1.955}] $yi h
        # tail contact up
        m1v [expr {$s * 0.935}] [expr {$yin + 1.9}] [expr {$yt + 0.105}]
        # gate to the bitline
        ph $yt [expr {$s * 1.6}] [expr {$s * 0.445}]
        pcon [expr {$s * 1.45}] $yt
        via1 [expr {$s * 1.45}] $yt h
        m1h $yt [expr {$s * 1.45}] [expr {$s * 1.75}] 0.21
        # bitline enters 2 um from its twin, as the write driver above has it
        m2v [expr {$s * 1.45}] [expr {$yt - 0.1}] 19.7
        m2h 19.6 [expr {$s * 0.9}] [expr {$s * 1.55}]
        m2v [expr {$s * 1.0}] 19.5 $top
        # dummy to vss
        foreach x {2.125 2.805} { m1v [expr {$s * $x}] [expr {$yin + 1.9}] [expr {$yt + 0.105}] }
        m1h $yt [expr {$s * 2.885}] [expr {$s * 2.045}] 0.21
        pv [expr {$s * 2.465}] [expr {$yin + 2.0}] $yt 0.3
        pcon [expr {$s * 2.465}] $yt
    }
    m1h $yt -1.015 1.015 0.21

    # tail
    island n -1.17 $ytail b {{c} {g 0.13 1.5} {c} {g 0.13 1.5} {c} {g 0.13 1.5} {c} {g 0.13 1.5} {c}}
    foreach x {-1.02 0 1.02} { m1v $x [expr {$ytail + 1.3}] [expr {$top - 0.3}] }
    foreach s {-1 1} {
        set x [expr {$s * 0.51}]
        m1v $x [expr {$ytl - 0.105}] [expr {$ytail + 0.2}]
        via1 $x $ytl h
        via1 $x $yt h
        m2v $x [expr {$yt - 0.1}] [expr {$ytl + 0.1}]
        pcon $x $ys
    }
    m1h $ytl -0.655 0.655 0.21
    foreach g {-0.765 -0.255 0.255 0.765} { pv $g $ys $ytail 0.13 }
    ph $ys -0.83 0.83 0.3
    # sae down the centre line to the reset gates
    via1 0 $ys h
    m2v 0 [expr {$yrg - 0.1}] [expr {$ys + 0.1}]

    # ports
    pin BL m2 -1.1 [expr {$top - 0.3}] -0.9 $top 1
    pin BLN m2 0.9 [expr {$top - 0.3}] 1.1 $top 2
    pin SAE m1 -4.8 [expr {$ys - 0.1}] -4.6 [expr {$ys + 0.1}] 3
    pin RST_N m1 -4.8 [expr {$yrn - 0.1}] -4.6 [expr {$yrn + 0.1}] 4
    pin DOUT m2 0.035 0 0.235 0.3 5
    pin VDD m1 -4.8 $yv0 -4.6 $yv1 6
    pin VSS m1 -4.8 0 -4.6 0.4 7
    pin VSS m1 -4.8 [expr {$top - 0.4}] -4.6 $top 7

    select top cell
    file mkdir build/layout
    save build/layout/senseamp
}

senseamp::draw
