* wmargin: bit-line write margin of the SCCS-18T-EV cell, both written values in one run
*
* Definition (Mukku and Lorenzo, "A soft error upset recovery SRAM cell for aerospace and
* military applications", Section IV, bit-line margin, BLM): word line and the high bitline at
* VDD, the low bitline swept from VDD down to 0; the margin is the swept bitline's voltage at the
* flip, here the moment the bit node I1 crosses I2. A higher margin is an easier write.
* The sweep is a ramp from VDDA to 0 in 40 ns (27 to 33 mV/ns; the cell settles in tens of ps,
* so the ramp is quasi-static) from a source through 100 ohm onto 60 fF of bitline; the voltage
* is read at the cell's own bitline pin. Word line: 100 ps edge through 100 ohm.
*   xw1: stores 0, written to 1 (BL held at VDDA, BLN swept)
*   xw0: stores 1, written to 0 (BLN held at VDDA, BL swept)
* Both cells first sit 2 ns with the word line high and both bitlines at VDDA: a cell that
* flips there is not read-stable, and no margin is printed.
* Prints margin1_mv, margin0_mv and margin_mv = the lower of the two, only when both writes
* were found (I1 and I2 crossed once the sweep had begun, and the written value complete, all
* six nodes within 10% of their rails, at the end); else it echoes which write failed and why.
* The crossing is looked for only once its sign change is known, so no measure can fail.
* Start: the .ic levels are held through an operating point (no uic: with uic these MOS models
* start from uncharged capacitances and the cells jump at t = 0).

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
