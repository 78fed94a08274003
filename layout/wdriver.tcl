namespace eval wdriver {
    variable width 3.64
    variable height 5.61
    variable bl 0.82
    variable bln 2.82
}

file mkdir build/layout
load wdriver -force
select top cell
erase *
erase labels

namespace eval wdriver {
    # gate columns of the stack: wen, dwb, dw, wen
    set wen_bl [expr {$bl + 0.19}]
    set dwb [expr {$bl + 0.59}]
    set dw [expr {$bln - 0.72}]
    set wen_bln [expr {$bln - 0.32}]

    # supplies
    rect metal1 0 0 $width 0.30
    rect metal1 0 5.21 $width $height
    rect nwell 0 0 $width 1.63

    # stack: bl, wen, nbl, dwb, vss, dw, nbn, wen, bln
    rect ndiff [expr {$bl - 0.15}] 2.88 [expr {$bln + 0.15}] 4.88
    foreach x [list $wen_bl $dwb $wen_bln] bottom {2.51 1.57 2.51} {
        rect poly $x $bottom [expr {$x + 0.13}] 5.06
    }
    rect poly $dw 0.14 [expr {$dw + 0.13}] 5.06

    # bitline drains
    foreach x [list $bl $bln] {
        rect ndc [expr {$x - 0.08}] 2.95 [expr {$x + 0.08}] 4.81
        rect metal1 [expr {$x - 0.13}] 2.95 [expr {$x + 0.13}] 4.81
        rect via1 [expr {$x - 0.10}] 3.30 [expr {$x + 0.10}] 3.50
        rect via1 [expr {$x - 0.10}] 4.20 [expr {$x + 0.10}] 4.40
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }

    # shared source up to the vss rail
    set source_left [expr {$dwb + 0.24}]
    set source_right [expr {$dw - 0.11}]
    rect ndc $source_left 2.95 $source_right 4.81
    rect metal1 [expr {$source_left - 0.05}] 2.95 [expr {$source_right + 0.05}] 5.21

    # wen gates to the wen line
    foreach x [list $wen_bl $wen_bln] {
        set mid [expr {$x + 0.065}]
        rect poly [expr {$mid - 0.15}] 2.51 [expr {$mid + 0.15}] 2.81
        rect pc [expr {$mid - 0.08}] 2.58 [expr {$mid + 0.08}] 2.74
    }
    rect metal1 0 2.56 $width 2.76

    # inverter nmos
    # the wen line cuts metal1 across the cell, so this source reaches vss
    # through diffusion joined to the stack source
    rect ndiff [expr {$dwb + 0.20}] 1.94 [expr {$dw + 0.47}] 2.44
    rect ndiff [expr {$dwb + 0.20}] 2.44 [expr {$dw - 0.07}] 2.88
    rect ndc [expr {$dw + 0.24}] 2.01 [expr {$dw + 0.40}] 2.37

    # inverter pmos
    rect pdiff [expr {$dw - 0.34}] 0.32 [expr {$dw + 0.47}] 1.32
    rect pdc [expr {$dw - 0.27}] 0.39 [expr {$dw - 0.11}] 1.25
    rect metal1 [expr {$dw - 0.32}] 0.15 [expr {$dw - 0.06}] 1.25
    rect pdc [expr {$dw + 0.24}] 0.50 [expr {$dw + 0.40}] 1.25

    # dwb to the bl leg
    rect metal1 [expr {$dw + 0.19}] 0.50 [expr {$dw + 0.45}] 2.37
    set mid [expr {$dwb + 0.065}]
    rect poly [expr {$mid - 0.15}] 1.57 [expr {$mid + 0.15}] 1.87
    rect pc [expr {$mid - 0.08}] 1.64 [expr {$mid + 0.08}] 1.80
    rect metal1 [expr {$mid - 0.13}] 1.62 [expr {$dw + 0.45}] 1.82

    # dw contact beside bln
    rect poly [expr {$dw + 0.13}] 1.47 3.36 1.77
    rect pc 3.13 1.54 3.29 1.70
    rect metal1 2.78 1.52 3.44 1.72

    # ntap beside the pmos
    rect nsd 1.10 0.32 1.43 1.32
    rect nsc 1.17 0.39 1.36 1.25
    rect metal1 1.12 0.15 1.41 1.25

    # ptap under the vss rail
    rect psd 0.20 5.21 3.44 5.51
    rect psc 0.27 5.28 3.37 5.44

    # ports
    pin BL metal2 [expr {$bl - 0.15}] 0 [expr {$bl + 0.15}] $height
    pin BLN metal2 [expr {$bln - 0.15}] 0 [expr {$bln + 0.15}] $height
    pin DW metal1 2.78 1.52 3.44 1.72
    pin WEN metal1 0 2.56 $width 2.76
    pin VDD metal1 0 0 $width 0.30
    pin VSS metal1 0 5.21 $width $height
}

save build/layout/wdriver
