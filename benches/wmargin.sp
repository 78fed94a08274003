* wmargin: bit-line write margin of the SCCS-18T-EV cell, both written values in one run
* bit-line write margin (Mukku and Lorenzo, "A soft error upset recovery SRAM cell for aerospace
* and military applications", Section IV): word line and the high bitline at VDDA, the low
* bitline swept down; the margin is the swept line's voltage when I1 crosses I2.
* Sweep: VDDA to 0 in 40 ns through 100 ohm onto 60 fF, read at the cell's pin. xw1 stores 0 and
* is written to 1 (BLN swept), xw0 the reverse. Both cells first sit 2 ns with the word line up
* and both lines high: a cell that flips there is not read-stable and gets no margin.
* No uic: with uic these MOS models start from uncharged capacitances and the cells jump.

Vdd vdda 0 {vdda}
* word line: 100 ps edge from 0.1 ns
Vwl wls 0 PWL(0 0 0.1n 0 0.2n {vdda})
Rwl wls wl 100

* bitline held high: VDDA through 100 ohm
Vhi hi 0 {vdda}
Rhi1 hi bl1 100
Rhi0 hi bln0 100
* swept bitline: VDDA until 2.2 ns, then down to 0 in 40 ns
Vsw sw 0 PWL(0 {vdda} 2.2n {vdda} 42.2n 0)
Rsw1 sw bln1 100
Rsw0 sw bl0 100
Cbl1 bl1 0 60f
Cbln1 bln1 0 60f
Cbl0 bl0 0 60f
Cbln0 bln0 0 60f

xw1 bl1 bln1 wl vdda 0 bitcell
xw0 bl0 bln0 wl vdda 0 bitcell
.ic v(xw1.I1)=0 v(xw1.I2)={vdda} v(xw1.I3)=0 v(xw1.I4)={vdda} v(xw1.I5)=0 v(xw1.I6)={vdda}
.ic v(xw0.I1)={vdda} v(xw0.I2)=0 v(xw0.I3)={vdda} v(xw0.I4)=0 v(xw0.I5)={vdda} v(xw0.I6)=0
.ic v(bl1)={vdda} v(bln1)={vdda} v(bl0)={vdda} v(bln0)={vdda}

.include benches/wmargin_measure.inc

.end
