* Voust critical column: the read bench's reset and three cycles (the netlist and the states
* of row 15 are in critcol_setup.inc, shared with the split bench).
* The critical cell is row 15 of column 15 (farthest from the decoder and from the sense
* amplifier). After a reset (RST_N low until 3 ns), three cycles of 10 ns, 50% duty:
*   CLK rise  5 ns: read word 15               (critical cell 1 from .ic: Q 0 -> 1, BL stays
*                                               high, BLN falls)
*   CLK rise 15 ns: write word 15 with D = 0   (critical cell 1 -> 0)
*   CLK rise 25 ns: read word 15               (Q 1 -> 0: BLN stays high, BL falls)
* The rest of column 15 holds 0, whose leakage works against the read of the 1.
* Three cycles, not four: the 1 comes from .ic rather than a first write, which shortens the
* run; what is measured is unchanged.
* Inputs change at CLK fall (at 3 ns for the first cycle), 100 ps edges, 1 kohm source resistance.
.include benches/critcol_setup.inc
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
* column 15 at the start: critical cell 1, the rest of the column 0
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
