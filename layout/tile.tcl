# drawing helpers, in um; the leaf cells' scripts use rect and pin too
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {cell orient x y} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} { port make }
}

# leaf cells, each saved to build/layout
foreach cell {bitcell precharge wdriver blclamp senseamp} {
    source layout/$cell.tcl
}

# the tile reads them back from disk
addpath build/layout
load tile -silent
select top cell
erase *
erase labels

# floorplan, bottom up: sense amplifier, clamp, write driver, precharge, bitline jogs, 2 x 2 array
set W $::bitcell_layout::W
set H $::bitcell_layout::H
set xp 3.18
set ycl $::senseamp::height
set ywd [expr {$ycl + $::blclamp::height}]
set ypre [expr {$ywd + 5.61}]
set ytop [expr {$ypre + 1.98}]
set yarr [expr {$ytop + 3.06}]

place senseamp "" 0 0
place blclamp "" $xp $ycl
place wdriver "" $xp $ywd
place precharge "" $xp $ypre

# array: neighbours mirrored, so they share bitline contacts, wells and taps
place bitcell "" 0 $yarr
place bitcell h [expr {2 * $W}] $yarr
place bitcell v 0 [expr {$yarr + 2 * $H}]
place bitcell 180 [expr {2 * $W}] [expr {$yarr + 2 * $H}]

# column 0 bitlines: periphery at x 4.0 / 6.0 (sense amplifier, clamp and write driver abut),
# cells at 0.215 / W - 0.215; jogs on metal3
set bl [expr {$xp + 0.82}]
set bln [expr {$xp + 2.82}]
set cbl 0.215
set cbln [expr {$W - 0.215}]
set yj1 [expr {$ytop + 0.66}]
set yj2 [expr {$ytop + 1.66}]
rect metal2 [expr {$bl - 0.1}] $ytop [expr {$bl + 0.1}] [expr {$yj1 + 0.25}]
rect metal2 [expr {$bln - 0.1}] $ytop [expr {$bln + 0.1}] [expr {$yj2 + 0.25}]
rect metal3 [expr {$cbl - 0.25}] [expr {$yj1 - 0.1}] [expr {$bl + 0.25}] [expr {$yj1 + 0.1}]
rect metal3 [expr {$cbln - 0.25}] [expr {$yj2 - 0.1}] [expr {$bln + 0.25}] [expr {$yj2 + 0.1}]
foreach {x y} [list $bl $yj1 $cbl $yj1 $bln $yj2 $cbln $yj2] {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
rect metal2 [expr {$cbl - 0.1}] [expr {$yj1 - 0.25}] [expr {$cbl + 0.1}] [expr {$yarr + 0.5}]
rect metal2 [expr {$cbln - 0.1}] [expr {$yj2 - 0.25}] [expr {$cbln + 0.1}] [expr {$yarr + 0.5}]

# ports, in the schematic's order
pin BL1 metal2 [expr {2 * $W - 0.315}] [expr {$yarr - 0.6}] [expr {2 * $W - 0.115}] [expr {$yarr + 0.5}]
pin BLN1 metal2 [expr {$W + 0.115}] [expr {$yarr - 0.6}] [expr {$W + 0.315}] [expr {$yarr + 0.5}]
pin WL0 metal1 -0.05 [expr {$yarr + 4.65}] 0.05 [expr {$yarr + 4.75}]
pin WL1 metal1 -0.05 [expr {$yarr + 2 * $H - 4.75}] 0.05 [expr {$yarr + 2 * $H - 4.65}]
pin PCH_N metal1 [expr {$xp + 0.1}] [expr {$ypre + 0.22}] [expr {$xp + 0.3}] [expr {$ypre + 0.42}]
pin DW metal1 [expr {$xp + 3.2}] [expr {$ywd + 1.52}] [expr {$xp + 3.4}] [expr {$ywd + 1.72}]
pin WEN metal1 [expr {$xp + 0.1}] [expr {$ywd + 2.56}] [expr {$xp + 0.3}] [expr {$ywd + 2.76}]
pin WEQ metal1 [expr {$xp + 0.1}] [expr {$ycl + 1.53}] [expr {$xp + 0.3}] [expr {$ycl + 1.73}]
pin SAE metal1 0.5 18.395 0.7 18.605
pin RST_N metal1 0.5 0.62 0.7 0.83
pin DOUT metal2 5.035 0.05 5.235 0.25
pin VDD metal1 0.5 6.9 0.7 7.2
pin VDDA metal1 [expr {$xp + 0.1}] [expr {$ypre + 1.4}] [expr {$xp + 0.3}] [expr {$ypre + 1.9}]
pin VSS metal1 0.5 0.05 0.7 0.35

# supply rails in pieces that the macro's grid joins
pin VDD metal1 [expr {$xp + 0.1}] [expr {$ywd + 0.05}] [expr {$xp + 0.3}] [expr {$ywd + 0.25}] 0
pin VDDA metal1 1.0 [expr {$yarr + 3.775}] 1.2 [expr {$yarr + 3.895}] 0
pin VDDA metal1 1.0 [expr {$yarr + 2 * $H - 3.895}] 1.2 [expr {$yarr + 2 * $H - 3.775}] 0
pin VSS metal1 [expr {$xp + 0.1}] [expr {$ywd + 5.26}] [expr {$xp + 0.3}] [expr {$ywd + 5.56}] 0
pin VSS metal1 1.0 [expr {$yarr + 0.35}] 1.2 [expr {$yarr + 0.49}] 0

save build/layout/tile
gds write build/layout/tile.gds
quit -noprompt
