* Voust critical column, common part of the read and split benches.
* The critical cell is row 15 of column 15 (farthest from the decoder and from the sense
* amplifier). After a reset (RST_N low until 3 ns), three cycles of 10 ns, 50% duty:
*   CLK rise  5 ns: read word 15               (critical cell 1 from .ic: Q 0 -> 1, BL stays
*                                               high, BLN falls)
*   CLK rise 15 ns: write word 15 with D = 0   (critical cell 1 -> 0)
*   CLK rise 25 ns: read word 15               (Q 1 -> 0: BLN stays high, BL falls)
* The rest of column 15 holds 0, whose leakage works against the read of the 1.
* Three cycles, not four: the 1 comes from .ic rather than a first write, which keeps the split
* bench (40 mismatch runs) near its time budget; what is measured is unchanged.
* Inputs change at CLK fall (at 3 ns for the first cycle), 100 ps edges, 1 kohm source resistance.
.include cells/column.spice
.include cells/colio.spice
.include cells/critcol.spice
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
xcc clk rst_n ce we a0 a1 a2 a3 d q vdd vdda 0 critcol
* Q drives a kit buffer, as the macro's user would
xqload qb q vdd 0 sg13g2_buf_1
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
rclk clk_src clk 1k
vrst rst_n_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_n_src rst_n 1k
vce ce_src 0 pwl(0 0 3n 0 3.1n {vdd})
rce ce_src ce 1k
vwe we_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
rwe we_src we 1k
vd d_src 0 0
rd d_src d 1k
va0 a0_src 0 pwl(0 0 3n 0 3.1n {vdd})
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 0 3n 0 3.1n {vdd})
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 0 3n 0 3.1n {vdd})
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 0 3n 0 3.1n {vdd})
ra3 a3_src a3 1k
* Operating point: RST_N and CLK low (CEQ = 0, no access). The loop through ctrl and timing
* (PCH_N -> latch resets -> CEQ -> PCH_N) kept Newton from converging at ss_cold, and from the
* kit's defaults the operating point took about 350 Newton iterations (dynamic gmin stepping).
* Start values of every node (not the cells, set by .ic below), from the operating point of this
* reset state at tt (make nodesets), bring it to about 4; the solved point is the circuit's. The
* read bench at tt (both temperatures, two runs at once, machine loaded) went from 136 s to 77 s,
* access_ns unchanged to 0.1 ps.
.include benches/critcol_nodeset.inc
* cell states at the start (critical cell 1, rest of column 15 at 0, row 15's other cells a checkerboard)
.ic v(xcc.xcol15.xc0.I1)=0
.ic v(xcc.xcol15.xc0.I2)={vdda}
.ic v(xcc.xcol15.xc0.I3)=0
.ic v(xcc.xcol15.xc0.I4)={vdda}
.ic v(xcc.xcol15.xc0.I5)=0
.ic v(xcc.xcol15.xc0.I6)={vdda}
.ic v(xcc.xcol15.xc1.I1)=0
.ic v(xcc.xcol15.xc1.I2)={vdda}
.ic v(xcc.xcol15.xc1.I3)=0
.ic v(xcc.xcol15.xc1.I4)={vdda}
.ic v(xcc.xcol15.xc1.I5)=0
.ic v(xcc.xcol15.xc1.I6)={vdda}
.ic v(xcc.xcol15.xc2.I1)=0
.ic v(xcc.xcol15.xc2.I2)={vdda}
.ic v(xcc.xcol15.xc2.I3)=0
.ic v(xcc.xcol15.xc2.I4)={vdda}
.ic v(xcc.xcol15.xc2.I5)=0
.ic v(xcc.xcol15.xc2.I6)={vdda}
.ic v(xcc.xcol15.xc3.I1)=0
.ic v(xcc.xcol15.xc3.I2)={vdda}
.ic v(xcc.xcol15.xc3.I3)=0
.ic v(xcc.xcol15.xc3.I4)={vdda}
.ic v(xcc.xcol15.xc3.I5)=0
.ic v(xcc.xcol15.xc3.I6)={vdda}
.ic v(xcc.xcol15.xc4.I1)=0
.ic v(xcc.xcol15.xc4.I2)={vdda}
.ic v(xcc.xcol15.xc4.I3)=0
.ic v(xcc.xcol15.xc4.I4)={vdda}
.ic v(xcc.xcol15.xc4.I5)=0
.ic v(xcc.xcol15.xc4.I6)={vdda}
.ic v(xcc.xcol15.xc5.I1)=0
.ic v(xcc.xcol15.xc5.I2)={vdda}
.ic v(xcc.xcol15.xc5.I3)=0
.ic v(xcc.xcol15.xc5.I4)={vdda}
.ic v(xcc.xcol15.xc5.I5)=0
.ic v(xcc.xcol15.xc5.I6)={vdda}
.ic v(xcc.xcol15.xc6.I1)=0
.ic v(xcc.xcol15.xc6.I2)={vdda}
.ic v(xcc.xcol15.xc6.I3)=0
.ic v(xcc.xcol15.xc6.I4)={vdda}
.ic v(xcc.xcol15.xc6.I5)=0
.ic v(xcc.xcol15.xc6.I6)={vdda}
.ic v(xcc.xcol15.xc7.I1)=0
.ic v(xcc.xcol15.xc7.I2)={vdda}
.ic v(xcc.xcol15.xc7.I3)=0
.ic v(xcc.xcol15.xc7.I4)={vdda}
.ic v(xcc.xcol15.xc7.I5)=0
.ic v(xcc.xcol15.xc7.I6)={vdda}
.ic v(xcc.xcol15.xc8.I1)=0
.ic v(xcc.xcol15.xc8.I2)={vdda}
.ic v(xcc.xcol15.xc8.I3)=0
.ic v(xcc.xcol15.xc8.I4)={vdda}
.ic v(xcc.xcol15.xc8.I5)=0
.ic v(xcc.xcol15.xc8.I6)={vdda}
.ic v(xcc.xcol15.xc9.I1)=0
.ic v(xcc.xcol15.xc9.I2)={vdda}
.ic v(xcc.xcol15.xc9.I3)=0
.ic v(xcc.xcol15.xc9.I4)={vdda}
.ic v(xcc.xcol15.xc9.I5)=0
.ic v(xcc.xcol15.xc9.I6)={vdda}
.ic v(xcc.xcol15.xc10.I1)=0
.ic v(xcc.xcol15.xc10.I2)={vdda}
.ic v(xcc.xcol15.xc10.I3)=0
.ic v(xcc.xcol15.xc10.I4)={vdda}
.ic v(xcc.xcol15.xc10.I5)=0
.ic v(xcc.xcol15.xc10.I6)={vdda}
.ic v(xcc.xcol15.xc11.I1)=0
.ic v(xcc.xcol15.xc11.I2)={vdda}
.ic v(xcc.xcol15.xc11.I3)=0
.ic v(xcc.xcol15.xc11.I4)={vdda}
.ic v(xcc.xcol15.xc11.I5)=0
.ic v(xcc.xcol15.xc11.I6)={vdda}
.ic v(xcc.xcol15.xc12.I1)=0
.ic v(xcc.xcol15.xc12.I2)={vdda}
.ic v(xcc.xcol15.xc12.I3)=0
.ic v(xcc.xcol15.xc12.I4)={vdda}
.ic v(xcc.xcol15.xc12.I5)=0
.ic v(xcc.xcol15.xc12.I6)={vdda}
.ic v(xcc.xcol15.xc13.I1)=0
.ic v(xcc.xcol15.xc13.I2)={vdda}
.ic v(xcc.xcol15.xc13.I3)=0
.ic v(xcc.xcol15.xc13.I4)={vdda}
.ic v(xcc.xcol15.xc13.I5)=0
.ic v(xcc.xcol15.xc13.I6)={vdda}
.ic v(xcc.xcol15.xc14.I1)=0
.ic v(xcc.xcol15.xc14.I2)={vdda}
.ic v(xcc.xcol15.xc14.I3)=0
.ic v(xcc.xcol15.xc14.I4)={vdda}
.ic v(xcc.xcol15.xc14.I5)=0
.ic v(xcc.xcol15.xc14.I6)={vdda}
.ic v(xcc.xcol15.xc15.I1)={vdda}
.ic v(xcc.xcol15.xc15.I2)=0
.ic v(xcc.xcol15.xc15.I3)={vdda}
.ic v(xcc.xcol15.xc15.I4)=0
.ic v(xcc.xcol15.xc15.I5)={vdda}
.ic v(xcc.xcol15.xc15.I6)=0
.ic v(xcc.xr15c0.I1)={vdda}
.ic v(xcc.xr15c0.I2)=0
.ic v(xcc.xr15c0.I3)={vdda}
.ic v(xcc.xr15c0.I4)=0
.ic v(xcc.xr15c0.I5)={vdda}
.ic v(xcc.xr15c0.I6)=0
.ic v(xcc.xr15c1.I1)=0
.ic v(xcc.xr15c1.I2)={vdda}
.ic v(xcc.xr15c1.I3)=0
.ic v(xcc.xr15c1.I4)={vdda}
.ic v(xcc.xr15c1.I5)=0
.ic v(xcc.xr15c1.I6)={vdda}
.ic v(xcc.xr15c2.I1)={vdda}
.ic v(xcc.xr15c2.I2)=0
.ic v(xcc.xr15c2.I3)={vdda}
.ic v(xcc.xr15c2.I4)=0
.ic v(xcc.xr15c2.I5)={vdda}
.ic v(xcc.xr15c2.I6)=0
.ic v(xcc.xr15c3.I1)=0
.ic v(xcc.xr15c3.I2)={vdda}
.ic v(xcc.xr15c3.I3)=0
.ic v(xcc.xr15c3.I4)={vdda}
.ic v(xcc.xr15c3.I5)=0
.ic v(xcc.xr15c3.I6)={vdda}
.ic v(xcc.xr15c4.I1)={vdda}
.ic v(xcc.xr15c4.I2)=0
.ic v(xcc.xr15c4.I3)={vdda}
.ic v(xcc.xr15c4.I4)=0
.ic v(xcc.xr15c4.I5)={vdda}
.ic v(xcc.xr15c4.I6)=0
.ic v(xcc.xr15c5.I1)=0
.ic v(xcc.xr15c5.I2)={vdda}
.ic v(xcc.xr15c5.I3)=0
.ic v(xcc.xr15c5.I4)={vdda}
.ic v(xcc.xr15c5.I5)=0
.ic v(xcc.xr15c5.I6)={vdda}
.ic v(xcc.xr15c6.I1)={vdda}
.ic v(xcc.xr15c6.I2)=0
.ic v(xcc.xr15c6.I3)={vdda}
.ic v(xcc.xr15c6.I4)=0
.ic v(xcc.xr15c6.I5)={vdda}
.ic v(xcc.xr15c6.I6)=0
.ic v(xcc.xr15c7.I1)=0
.ic v(xcc.xr15c7.I2)={vdda}
.ic v(xcc.xr15c7.I3)=0
.ic v(xcc.xr15c7.I4)={vdda}
.ic v(xcc.xr15c7.I5)=0
.ic v(xcc.xr15c7.I6)={vdda}
.ic v(xcc.xr15c8.I1)={vdda}
.ic v(xcc.xr15c8.I2)=0
.ic v(xcc.xr15c8.I3)={vdda}
.ic v(xcc.xr15c8.I4)=0
.ic v(xcc.xr15c8.I5)={vdda}
.ic v(xcc.xr15c8.I6)=0
.ic v(xcc.xr15c9.I1)=0
.ic v(xcc.xr15c9.I2)={vdda}
.ic v(xcc.xr15c9.I3)=0
.ic v(xcc.xr15c9.I4)={vdda}
.ic v(xcc.xr15c9.I5)=0
.ic v(xcc.xr15c9.I6)={vdda}
.ic v(xcc.xr15c10.I1)={vdda}
.ic v(xcc.xr15c10.I2)=0
.ic v(xcc.xr15c10.I3)={vdda}
.ic v(xcc.xr15c10.I4)=0
.ic v(xcc.xr15c10.I5)={vdda}
.ic v(xcc.xr15c10.I6)=0
.ic v(xcc.xr15c11.I1)=0
.ic v(xcc.xr15c11.I2)={vdda}
.ic v(xcc.xr15c11.I3)=0
.ic v(xcc.xr15c11.I4)={vdda}
.ic v(xcc.xr15c11.I5)=0
.ic v(xcc.xr15c11.I6)={vdda}
.ic v(xcc.xr15c12.I1)={vdda}
.ic v(xcc.xr15c12.I2)=0
.ic v(xcc.xr15c12.I3)={vdda}
.ic v(xcc.xr15c12.I4)=0
.ic v(xcc.xr15c12.I5)={vdda}
.ic v(xcc.xr15c12.I6)=0
.ic v(xcc.xr15c13.I1)=0
.ic v(xcc.xr15c13.I2)={vdda}
.ic v(xcc.xr15c13.I3)=0
.ic v(xcc.xr15c13.I4)={vdda}
.ic v(xcc.xr15c13.I5)=0
.ic v(xcc.xr15c13.I6)={vdda}
.ic v(xcc.xr15c14.I1)={vdda}
.ic v(xcc.xr15c14.I2)=0
.ic v(xcc.xr15c14.I3)={vdda}
.ic v(xcc.xr15c14.I4)=0
.ic v(xcc.xr15c14.I5)={vdda}
.ic v(xcc.xr15c14.I6)=0
