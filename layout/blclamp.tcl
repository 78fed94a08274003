namespace eval blclamp {
    variable width 3.64
    variable height 3.04
    variable bl 0.82
    variable bln 2.82
}

file mkdir build/layout
load blclamp -force
select top cell
erase *
erase labels

namespace eval blclamp {
    # inverter gate column and the ken riser beside it
    set gate 1.72
    set riser 2.345

    # supplies
    rect metal1 0 0 $width 0.30
    rect metal1 0 2.74 $width $height
    rect nwell 0 1.72 $width $height

    # followers: bitline source under its metal2 line, vdd drain at the cell edge
    foreach x [list $bl $bln] side {-1 1} {
        set g [expr {$x + $side * 0.255}]
        set v [expr {$x + $side * 0.51}]
        rect ndiff [expr {min($x, $v) - 0.15}] 0.41 [expr {max($x, $v) + 0.15}] 1.41
        rect poly [expr {$g - 0.065}] 0.10 [expr {$g + 0.065}] 1.59
        foreach c [list $x $v] {
            rect ndc [expr {$c - 0.08}] 0.48 [expr {$c + 0.08}] 1.34
            rect metal1 [expr {$c - 0.13}] 0.48 [expr {$c + 0.13}] 1.34
            rect via1 [expr {$c - 0.10}] 0.81 [expr {$c + 0.10}] 1.01
        }
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height

        # the weq line closes metal1 between the drains and the vdd rail, so they go up on metal2
        rect metal2 [expr {$v - 0.10}] 0.765 [expr {$v + 0.10}] 3.035
        rect via1 [expr {$v - 0.10}] 2.79 [expr {$v + 0.10}] 2.99
    }

    # follower gates joined under the vss rail
    rect poly [expr {$bl - 0.32}] 0.10 [expr {$bln + 0.32}] 0.23

    # inverter: nmos at the top of the row, pmos in the well, one gate
    rect ndiff [expr {$gate - 0.405}] 1.11 [expr {$gate + 0.405}] 1.41
    rect pdiff [expr {$gate - 0.405}] 2.03 [expr {$gate + 0.405}] 2.63
    rect poly [expr {$gate - 0.065}] 0.93 [expr {$gate + 0.065}] 2.81
    foreach x [list [expr {$gate - 0.255}] [expr {$gate + 0.255}]] {
        rect ndc [expr {$x - 0.08}] 1.18 [expr {$x + 0.08}] 1.34
        rect pdc [expr {$x - 0.08}] 2.10 [expr {$x + 0.08}] 2.56
    }

    # weq to the gate
    rect poly [expr {$gate - 0.15}] 1.48 [expr {$gate + 0.15}] 1.78
    rect pc [expr {$gate - 0.08}] 1.55 [expr {$gate + 0.08}] 1.71
    rect metal1 0 1.53 $width 1.73

    # ptap under the nmos, tied with its source to the vss rail
    set source [expr {$gate - 0.255}]
    rect psd [expr {$gate - 0.405}] 0.45 [expr {$gate + 0.405}] 0.78
    rect psc [expr {$gate - 0.335}] 0.535 [expr {$gate + 0.335}] 0.695
    rect metal1 [expr {$gate - 0.385}] 0.535 [expr {$gate + 0.385}] 0.695
    rect metal1 [expr {$source - 0.13}] 0.30 [expr {$source + 0.13}] 1.34

    # pmos source to the vdd rail
    rect metal1 [expr {$source - 0.13}] 2.10 [expr {$source + 0.13}] 2.74

    # ken: both drains to the riser, which crosses under the weq line to the follower gates
    set drain [expr {$gate + 0.255}]
    rect poly [expr {$riser - 0.065}] 0.10 [expr {$riser + 0.065}] 2.14
    foreach y {1.26 1.99} {
        rect poly [expr {$riser - 0.15}] [expr {$y - 0.15}] [expr {$riser + 0.15}] [expr {$y + 0.15}]
        rect pc [expr {$riser - 0.08}] [expr {$y - 0.08}] [expr {$riser + 0.08}] [expr {$y + 0.08}]
        rect metal1 [expr {$drain - 0.13}] [expr {$y - 0.08}] [expr {$riser + 0.13}] [expr {$y + 0.08}]
    }
    rect metal1 [expr {$drain - 0.13}] 1.91 [expr {$drain + 0.13}] 2.56

    # ntap beside the pmos
    rect nsd 0.78 2.03 1.08 2.63
    rect nsc 0.85 2.10 1.01 2.56
    rect metal1 0.80 2.10 1.06 2.74

    # ports
    pin BL metal2 [expr {$bl - 0.15}] 0 [expr {$bl + 0.15}] $height
    pin BLN metal2 [expr {$bln - 0.15}] 0 [expr {$bln + 0.15}] $height
    pin WEQ metal1 0 1.53 $width 1.73
    pin VDD metal1 0 2.74 $width $height
    pin VSS metal1 0 0 $width 0.30
}

save build/layout/blclamp
