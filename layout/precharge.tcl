namespace eval precharge {
    variable width 3.64
    variable height 1.98
    variable bl 0.82
    variable bln 2.82
}

file mkdir build/layout
load precharge -force
select top cell
erase *
erase labels

namespace eval precharge {
    set eq [expr {($bl + $bln) / 2.0}]

    # nwell, edge to edge
    rect nwell 0 0.23 $width $height

    # pull-up columns under the bitlines, joined at the bottom by the equalizer bar
    rect pdiff [expr {$bl - 0.5}] 0.54 [expr {$bl + 0.5}] 1.61
    rect pdiff [expr {$bln - 0.5}] 0.54 [expr {$bln + 0.5}] 1.61
    rect pdiff [expr {$bl + 0.5}] 0.54 [expr {$bln - 0.5}] 1.04

    # pch_n gate over both columns and down through the bar
    rect poly [expr {$bl - 0.68}] 1.11 [expr {$bln + 0.68}] 1.24
    rect poly [expr {$eq - 0.065}] 0.47 [expr {$eq + 0.065}] 1.11
    rect poly [expr {$eq - 0.15}] 0.17 [expr {$eq + 0.15}] 0.47
    rect pc [expr {$eq - 0.08}] 0.24 [expr {$eq + 0.08}] 0.40
    rect metal1 0 0.22 $width 0.42

    # bitline drains
    foreach x [list $bl $bln] {
        rect pdc [expr {$x - 0.43}] 0.61 [expr {$x + 0.43}] 1.00
        rect metal1 [expr {$x - 0.48}] 0.61 [expr {$x + 0.48}] 1.00
        rect via1 [expr {$x - 0.10}] 0.705 [expr {$x + 0.10}] 0.905
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }

    # vdd sources and ntap under one plate
    foreach x [list $bl $bln] {
        rect pdc [expr {$x - 0.43}] 1.35 [expr {$x + 0.43}] 1.54
    }
    rect nsd [expr {$eq - 0.17}] 1.37 [expr {$eq + 0.17}] 1.74
    rect nsc [expr {$eq - 0.10}] 1.44 [expr {$eq + 0.10}] 1.67
    rect metal1 0 1.30 $width $height

    # ports
    pin BL metal2 [expr {$bl - 0.15}] 0 [expr {$bl + 0.15}] $height
    pin BLN metal2 [expr {$bln - 0.15}] 0 [expr {$bln + 0.15}] $height
    pin PCH_N metal1 0 0.22 $width 0.42
    pin VDD metal1 0 1.30 $width $height
}

save build/layout/precharge
