namespace eval bitcell_layout {

# cell pitch
variable W 4.65
variable H 7.67
variable rot 0

proc xy {x y} {
    variable W
    variable H
    variable rot
    if {$rot} { return [list [expr {$W - $x}] [expr {$H - $y}]] }
    return [list $x $y]
}

proc um {v} { return [format %.3fum $v] }

proc R {layer x1 y1 x2 y2} {
    lassign [xy $x1 $y1] a b
    lassign [xy $x2 $y2] c d
    if {$a > $c} { lassign [list $c $a] a c }
    if {$b > $d} { lassign [list $d $b] b d }
    box values [um $a] [um $b] [um $c] [um $d]
    paint $layer
}

# contact of size s centred at x y
proc C {layer x y {s 0.16}} {
    set h [expr {$s / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc V1 {x y} { C via1 $x $y 0.2 }
proc V2 {x y} { C via2 $x $y 0.2 }
proc V3 {x y} { C via3 $x $y 0.2 }

# drain diffusion pieces of each storage node, for the distance report
variable pieces [dict create]
proc piece {node args} {
    variable pieces
    set rects {}
    foreach r $args {
        lassign $r x1 y1 x2 y2
        lassign [xy $x1 $y1] a b
        lassign [xy $x2 $y2] c d
        lappend rects [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]]
    }
    dict lappend pieces $node $rects
}

# half cell: access, pull-downs, taps and local wiring; top half is this rotated by 180 degrees
proc half {na nl nr} {
    variable W

    # bitline heads at the edge, shared with the cell below
    R ndiff 0.135 -0.15 0.435 0.15
    C ndc 0.285 0
    R ndiff 3.685 -0.15 4.275 0.15
    C ndc 3.98 0
    R m1 0.095 -0.15 0.415 0.15
    V1 0.215 0
    R m1 3.85 -0.15 [expr {$W - 0.095}] 0.15
    V1 [expr {$W - 0.215}] 0

    # substrate tap at the edge, stacked up to the ground strap
    set xt [expr {$W / 2.0}]
    R psd [expr {$xt - 0.35}] -0.15 [expr {$xt + 0.35}] 0.15
    C psc $xt 0
    V1 $xt 0
    V2 $xt 0
    V3 $xt 0
    R m1 [expr {$xt - 0.105}] -0.145 [expr {$xt + 0.105}] 0.51
    R m2 [expr {$xt - 0.105}] -0.345 [expr {$xt + 0.105}] 0.345
    R m3 [expr {$xt - 0.105}] -0.345 [expr {$xt + 0.105}] 0.345

    # word line
    R poly -0.065 0.22 $W 0.35

    # node a: access finger, row 0 pull-down to the right
    R ndiff 0.21 0.15 0.36 0.635
    R ndiff 0.135 0.635 0.435 0.935
    C ndc 0.285 0.785
    R ndiff 0.435 0.71 2.45 0.86
    R ndiff 2.45 0.635 2.75 0.935
    C ndc 2.60 0.785
    R poly 0.505 0.53 2.305 1.04
    piece $na {0.21 0.35 0.36 0.635} {0.135 0.635 0.435 0.935} {0.435 0.71 0.505 0.86}

    # node l: access finger, row 1 pull-down to the left
    R ndiff 3.685 0.15 3.835 1.565
    R ndiff 3.61 1.565 3.91 1.865
    C ndc 3.76 1.715
    R ndiff 1.41 1.64 3.61 1.79
    R ndiff 1.11 1.565 1.41 1.865
    C ndc 1.26 1.715
    R poly 1.74 1.46 3.54 1.97
    piece $nl {3.685 0.35 3.835 1.565} {3.61 1.565 3.91 1.865} {3.54 1.64 3.61 1.79}

    # node r: access finger, row 2 pull-down to the left
    R ndiff 4.125 0.15 4.275 2.255
    R ndiff 4.05 2.255 4.35 2.555
    C ndc 4.20 2.405
    R ndiff 1.41 2.33 4.05 2.48
    R ndiff 1.11 2.255 1.41 2.555
    C ndc 1.26 2.405
    R poly 2.18 2.15 3.98 2.66
    piece $nr {4.125 0.35 4.275 2.255} {4.05 2.255 4.35 2.555} {3.98 2.33 4.05 2.48}

    # ground rail and pull-down sources
    # rows 1 and 2 keep their source contacts on one column clear of the gate vias above and
    # below, so their source diffusion runs on past the shortened gate
    R m1 0 0.33 $W 0.51
    R m1 2.47 0.705 2.73 0.865
    R m1 2.52 0.4 2.68 0.865
    R m1 1.13 1.635 1.39 1.795
    R m1 1.13 2.325 1.39 2.485
    R m1 1.18 0.4 1.34 2.485

    # node a: up the left edge, gate of row 2
    R m1 0.155 0.705 0.415 0.865
    R m1 0.205 0.705 0.365 2.825
    R m1 0.205 2.665 2.46 2.825
    R poly 2.18 2.6 2.48 2.895
    C pc 2.33 2.745

    # node r: gate of row 0
    R poly 2.04 0.93 2.34 1.28
    C pc 2.19 1.13
    R m1 4.12 1.05 4.28 2.535
    R m1 2.06 1.05 4.28 1.21

    # gate of row 1, driven from the other half; the tab overhangs the gate's end, so it is drawn up
    # beside the source diffusion to enclose its contact
    R poly 1.55 1.22 1.85 1.57
    C pc 1.70 1.37
    R m1 1.595 1.16 1.805 1.6

    # node l head
    R m1 3.68 1.585 3.84 1.845
}

# start from an empty cell even if one was loaded or saved before
file mkdir build/layout
load bitcell -silent
box values -2um -2um 8um 10um
select area
delete

# bottom half holds i1 i2 i6, the top half (rotated) i4 i5 i3
set rot 0
half I1 I2 I6
set rot 1
half I4 I5 I3
set rot 0

# word line strap on the left edge, shared with the neighbour; metal tap for the label
R poly -0.065 0.22 0.065 [expr {$H - 0.22}]
R poly -0.15 4.55 0.15 4.85
C pc 0 4.7
R m1 -0.15 4.55 0.15 4.85

# bitlines on the cell edges, 0.215 in so that a neighbour's via stays 0.24 away (magic merges cuts 0.22 apart when it reads gds)
R m2 0.115 -0.15 0.315 [expr {$H + 0.15}]
R m2 [expr {$W - 0.315}] -0.15 [expr {$W - 0.115}] [expr {$H + 0.15}]

# ground rails of the two halves joined on metal4 through the taps, so the cell is tied without the substrate
R m4 [expr {$W / 2.0 - 0.1}] -0.15 [expr {$W / 2.0 + 0.1}] [expr {$H + 0.15}]

# pull-up band across the middle: both halves put bitline contacts and taps on their outer edge
R nwell 0 2.865 [expr {$W + 0.39}] [expr {$H - 2.865}]
R m1 0 3.755 $W 3.915
R nsd [expr {$W - 0.15}] 3.13 [expr {$W + 0.15}] 3.55
C nsc $W 3.35
R m1 [expr {$W - 0.08}] 3.22 [expr {$W + 0.08}] 3.915

# stacks a, b, c: lower drain, gate, supply, gate, upper drain; c sits on the ntap limit, b is kept 1.19 left of it (m2 and via1 spacing)
set cA 1.05
set cC [expr {$W - 0.63}]
set cB [expr {$cC - 1.19}]
foreach c [list $cA $cB $cC] {
    R pdiff [expr {$c - 0.15}] 3.175 [expr {$c + 0.15}] 4.495
    foreach y {3.325 3.835 4.345} { C pdc $c $y }
    R m1 [expr {$c - 0.08}] 3.755 [expr {$c + 0.08}] 3.965
}
foreach {c lo up} [list $cA I1 I4 $cB I2 I3 $cC I6 I5] {
    piece $lo [list [expr {$c - 0.15}] 3.175 [expr {$c + 0.15}] 3.515]
    piece $up [list [expr {$c - 0.15}] 4.155 [expr {$c + 0.15}] 4.495]
}

# gate with its contact tab on side s (1 right, -1 left), lower (0) or upper (1)
proc gate {c s upper} {
    if {$upper} { set g1 4.025; set g2 4.155; set t1 4.025; set t2 4.495; set yc 4.345 } \
    else { set g1 3.515; set g2 3.645; set t1 3.175; set t2 3.645; set yc 3.325 }
    set xe [expr {$c + $s * 0.52}]
    R poly [expr {$c - $s * 0.33}] $g1 $xe $g2
    R poly [expr {$c + $s * 0.22}] $t1 $xe $t2
    C pc [expr {$c + $s * 0.37}] $yc
}
# a: lower gate i2 right, upper gate i1 left; b: lower i3 left, upper i6 right; c: lower i5 left, upper i4 right
gate $cA 1 0
gate $cA -1 1
gate $cB -1 0
gate $cB 1 1
gate $cC -1 0
gate $cC 1 1

# i1: left edge into stack a, jumper to its upper gate
R m1 0.205 2.825 0.365 3.43
R m1 0.205 3.22 1.13 3.43
R m1 0.97 3.195 1.13 3.455
V1 0.68 3.325
R m2 0.58 3.18 0.78 4.49
V1 0.68 4.345
R m1 0.575 4.1 0.785 4.53

# i2: row 1 head up to stack b; gate of stack a through metal3; metal4 to the top row 1 gate
# metal3 and metal4 carry the nets that cross the supply rail or each other
R m1 [expr {$cB - 0.08}] 1.635 3.84 1.795
R m1 [expr {$cB - 0.08}] 1.635 [expr {$cB + 0.08}] 3.455
R m1 1.34 3.195 1.50 3.455
R m1 1.34 3.22 1.945 3.43
V1 1.8 3.325
V2 1.8 3.325
R m2 1.695 3.0 1.905 3.69
set x2 [expr {$W - 1.70}]
R m1 [expr {$x2 - 0.105}] 2.055 [expr {$x2 + 0.105}] 2.345
V1 $x2 2.2
V2 $x2 2.2
V3 $x2 2.2
R m2 [expr {$x2 - 0.105}] 1.70 [expr {$x2 + 0.105}] 2.39
R m3 1.70 2.1 1.90 3.475
R m3 1.70 2.1 [expr {$x2 + 0.145}] 2.3
R m4 [expr {$x2 - 0.1}] 2.05 [expr {$x2 + 0.1}] [expr {$H - 1.22}]
V3 $x2 [expr {$H - 1.37}]
V2 $x2 [expr {$H - 1.37}]
V1 $x2 [expr {$H - 1.37}]
R m2 [expr {$x2 - 0.105}] [expr {$H - 1.715}] [expr {$x2 + 0.105}] [expr {$H - 1.025}]
R m3 [expr {$x2 - 0.105}] [expr {$H - 1.87}] [expr {$x2 + 0.105}] [expr {$H - 1.17}]

# i3: jumper from stack b lower gate to its upper drain, up to the top row 0 gate run
set x3 [expr {$cB - 0.37}]
V1 $x3 3.325
R m1 [expr {$x3 - 0.105}] 3.04 [expr {$x3 + 0.105}] 3.47
R m2 [expr {$x3 - 0.1}] 3.18 [expr {$x3 + 0.1}] [expr {$H - 0.975}]
V1 $x3 4.345
R m1 [expr {$x3 - 0.105}] 4.2 [expr {$x3 + 0.105}] 4.49
R m1 [expr {$x3 - 0.105}] 4.24 [expr {$cB + 0.08}] 4.45
R m1 [expr {$cB - 0.08}] 4.215 [expr {$cB + 0.08}] 4.475
R m1 [expr {$x3 - 0.105}] [expr {$H - 1.275}] [expr {$x3 + 0.105}] [expr {$H - 0.985}]
V1 $x3 [expr {$H - 1.13}]

# i4: top right edge down to stack c upper gate; metal3 from stack a upper drain to the top row 2 gate
R m1 [expr {$cC + 0.29}] 4.215 [expr {$cC + 0.45}] [expr {$H - 2.665}]
R m1 0.97 4.215 1.345 4.475
V1 1.2 4.345
V2 1.2 4.345
R m2 1.095 4.0 1.305 4.69
R m3 1.10 4.195 1.30 [expr {$H - 2.645}]
R m3 1.10 [expr {$H - 2.845}] [expr {$x2 + 0.145}] [expr {$H - 2.645}]
R m1 [expr {$x2 - 0.145}] [expr {$H - 2.85}] [expr {$x2 + 0.145}] [expr {$H - 2.64}]
V1 $x2 [expr {$H - 2.745}]
V2 $x2 [expr {$H - 2.745}]
R m2 [expr {$x2 - 0.105}] [expr {$H - 2.97}] [expr {$x2 + 0.105}] [expr {$H - 2.28}]

# i5: metal4 from the bottom row 1 gate to the top row 1 head; metal3 to stack c
V1 1.70 1.37
V2 1.70 1.37
V3 1.70 1.37
R m2 1.595 1.03 1.805 1.72
R m3 1.595 1.1 1.805 1.79
R m4 1.60 1.22 1.80 [expr {$H - 1.565}]
R m1 [expr {$W - 3.84}] [expr {$H - 1.86}] 1.805 [expr {$H - 1.57}]
V1 1.70 [expr {$H - 1.715}]
V2 1.70 [expr {$H - 1.715}]
V3 1.70 [expr {$H - 1.715}]
R m2 1.595 [expr {$H - 2.06}] 1.805 [expr {$H - 1.37}]
R m3 1.595 [expr {$H - 2.06}] 1.805 [expr {$H - 1.37}]
set x5 [expr {$cC - 0.37}]
V1 $x5 3.325
R m1 [expr {$x5 - 0.105}] 3.04 [expr {$x5 + 0.105}] 3.47
R m2 [expr {$x5 - 0.1}] 3.18 [expr {$x5 + 0.1}] 4.65
V1 $x5 4.345
R m1 [expr {$x5 - 0.105}] 4.2 [expr {$x5 + 0.105}] 4.49
R m1 [expr {$x5 - 0.105}] 4.24 [expr {$cC + 0.08}] 4.45
R m1 [expr {$cC - 0.08}] 4.215 [expr {$cC + 0.08}] 4.475
V2 $x5 4.5
R m3 1.55 4.4 [expr {$x5 + 0.15}] 4.6
V3 1.70 4.5

# i6: right column and a margin run to stack c lower drain; metal2 to stack b upper gate
R m1 4.12 2.535 4.28 2.86
set x6 [expr {$cB + 0.37}]
R m1 [expr {$x6 - 0.105}] 2.65 4.28 2.86
R m1 [expr {$cC - 0.08}] 2.65 [expr {$cC + 0.08}] 3.455
V1 $x6 2.755
R m1 [expr {$x6 - 0.105}] 2.605 [expr {$x6 + 0.105}] 2.905
R m2 [expr {$x6 - 0.1}] 2.61 [expr {$x6 + 0.1}] 4.49
V1 $x6 4.345
R m1 [expr {$x6 - 0.105}] 4.095 [expr {$x6 + 0.105}] 4.53

# labels: ports on metal, storage nodes as plain labels
proc L {name layer x y {isport 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$isport} { port make }
}
L BL metal2 0.215 2.0 1
L BLN metal2 [expr {$W - 0.215}] 2.0 1
L WL metal1 0 4.7 1
L VDD metal1 2.0 3.835 1
L VSS metal1 1.0 0.42 1
L I1 metal1 0.285 1.9
L I2 metal1 3.3 1.715
L I6 metal1 4.2 1.8
L I4 metal1 [expr {$W - 0.285}] [expr {$H - 1.9}]
L I5 metal1 1.2 [expr {$H - 1.715}]
L I3 metal1 [expr {$W - 4.2}] [expr {$H - 1.8}]

save build/layout/bitcell

# double-node pairs: nearest drain pieces of the two nodes, centre to centre
proc centre {rects} {
    set a 0.0; set sx 0.0; set sy 0.0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set ar [expr {($x2 - $x1) * ($y2 - $y1)}]
        set a [expr {$a + $ar}]
        set sx [expr {$sx + $ar * ($x1 + $x2) / 2.0}]
        set sy [expr {$sy + $ar * ($y1 + $y2) / 2.0}]
    }
    return [list [expr {$sx / $a}] [expr {$sy / $a}]]
}
foreach {p q} {I1 I3 I1 I5 I2 I4 I1 I6 I2 I5 I3 I4} {
    set best 1e9
    foreach u [dict get $pieces $p] {
        lassign [centre $u] ux uy
        foreach v [dict get $pieces $q] {
            lassign [centre $v] vx vy
            set best [expr {min($best, hypot($ux - $vx, $uy - $vy))}]
        }
    }
    puts [format "pair %s %s distance_um %.2f" $p $q $best]
}

}
