Voust split: bitline split at sense enable, critical cell on the critical column
* split_mv: at SAE 50% (rising), the difference at the sense amplifier's inputs (the bitlines of
* column 15) in the direction the stored value should give: BL - BLN reading a 1, BLN - BL
* reading a 0; the smaller of the two reads. A split of the wrong sign is negative, so it fails.
* Netlist: the critical column (cells/critcol.spice) with real ctrl, timing, saedelay and rowdec.
* One read of word 15 a transient, twice in one run (one mismatch sample): the critical cell holds
* sv = 1, then sv = 0, set by .ic (alterparam and reset between the two); the rest of column 15
* holds the other value, whose leakage works against the read; row 15's other cells hold a
* checkerboard. RST_N low until 0.5 ns, inputs (CE = 1, WE = 0, A = 15) at 0.5 ns, CLK rises at
* 2 ns; the transient stops at 5.5 ns, after sense enable at every corner (about 1.2 to 1.6 ns after
* CLK). One read from .ic, not a write then a read, keeps 40 mismatch runs near the bench's time
* budget; what is measured (the split at the first sense enable of a read) is the same.
* The SAE edge is looked for after the CLK rise and must lie within 3.5 ns of it.
.param sv = 1
* Relative tolerance 1e-3 for this deck (the configuration sets 1e-4): the split moved by 0.24 mV
* of 323 mV against 3e-4 at ss_cold (sample 1), 18% less CPU; 3e-4 had moved it by 0.2 mV of
* 511 mV against 1e-4. KLU: 13% less CPU, the same split to 0.01 mV. Step ceiling 50 ps: 17% less
* CPU than 20 ps, the split 3.6 mV higher at 505 mV (ss_cold, sample 1).
.option reltol=1e-3 klu
.include benches/critcol_setup.inc
* inputs: 100 ps edges through a 1 kohm source resistance
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
rclk clk_src clk 1k
vrst rst_n_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_n_src rst_n 1k
vce ce_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rce ce_src ce 1k
vwe we_src 0 0
rwe we_src we 1k
vd d_src 0 0
rd d_src d 1k
va0 a0_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ra3 a3_src a3 1k
* column 15 at the start: the critical cell holds sv, the rest of the column the other value
.ic v(xcc.xcol15.xc0.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc0.I2)={sv*vdda}
.ic v(xcc.xcol15.xc0.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc0.I4)={sv*vdda}
.ic v(xcc.xcol15.xc0.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc0.I6)={sv*vdda}
.ic v(xcc.xcol15.xc1.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc1.I2)={sv*vdda}
.ic v(xcc.xcol15.xc1.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc1.I4)={sv*vdda}
.ic v(xcc.xcol15.xc1.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc1.I6)={sv*vdda}
.ic v(xcc.xcol15.xc2.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc2.I2)={sv*vdda}
.ic v(xcc.xcol15.xc2.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc2.I4)={sv*vdda}
.ic v(xcc.xcol15.xc2.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc2.I6)={sv*vdda}
.ic v(xcc.xcol15.xc3.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc3.I2)={sv*vdda}
.ic v(xcc.xcol15.xc3.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc3.I4)={sv*vdda}
.ic v(xcc.xcol15.xc3.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc3.I6)={sv*vdda}
.ic v(xcc.xcol15.xc4.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc4.I2)={sv*vdda}
.ic v(xcc.xcol15.xc4.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc4.I4)={sv*vdda}
.ic v(xcc.xcol15.xc4.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc4.I6)={sv*vdda}
.ic v(xcc.xcol15.xc5.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc5.I2)={sv*vdda}
.ic v(xcc.xcol15.xc5.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc5.I4)={sv*vdda}
.ic v(xcc.xcol15.xc5.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc5.I6)={sv*vdda}
.ic v(xcc.xcol15.xc6.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc6.I2)={sv*vdda}
.ic v(xcc.xcol15.xc6.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc6.I4)={sv*vdda}
.ic v(xcc.xcol15.xc6.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc6.I6)={sv*vdda}
.ic v(xcc.xcol15.xc7.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc7.I2)={sv*vdda}
.ic v(xcc.xcol15.xc7.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc7.I4)={sv*vdda}
.ic v(xcc.xcol15.xc7.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc7.I6)={sv*vdda}
.ic v(xcc.xcol15.xc8.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc8.I2)={sv*vdda}
.ic v(xcc.xcol15.xc8.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc8.I4)={sv*vdda}
.ic v(xcc.xcol15.xc8.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc8.I6)={sv*vdda}
.ic v(xcc.xcol15.xc9.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc9.I2)={sv*vdda}
.ic v(xcc.xcol15.xc9.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc9.I4)={sv*vdda}
.ic v(xcc.xcol15.xc9.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc9.I6)={sv*vdda}
.ic v(xcc.xcol15.xc10.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc10.I2)={sv*vdda}
.ic v(xcc.xcol15.xc10.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc10.I4)={sv*vdda}
.ic v(xcc.xcol15.xc10.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc10.I6)={sv*vdda}
.ic v(xcc.xcol15.xc11.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc11.I2)={sv*vdda}
.ic v(xcc.xcol15.xc11.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc11.I4)={sv*vdda}
.ic v(xcc.xcol15.xc11.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc11.I6)={sv*vdda}
.ic v(xcc.xcol15.xc12.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc12.I2)={sv*vdda}
.ic v(xcc.xcol15.xc12.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc12.I4)={sv*vdda}
.ic v(xcc.xcol15.xc12.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc12.I6)={sv*vdda}
.ic v(xcc.xcol15.xc13.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc13.I2)={sv*vdda}
.ic v(xcc.xcol15.xc13.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc13.I4)={sv*vdda}
.ic v(xcc.xcol15.xc13.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc13.I6)={sv*vdda}
.ic v(xcc.xcol15.xc14.I1)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc14.I2)={sv*vdda}
.ic v(xcc.xcol15.xc14.I3)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc14.I4)={sv*vdda}
.ic v(xcc.xcol15.xc14.I5)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc14.I6)={sv*vdda}
.ic v(xcc.xcol15.xc15.I1)={sv*vdda}
.ic v(xcc.xcol15.xc15.I2)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc15.I3)={sv*vdda}
.ic v(xcc.xcol15.xc15.I4)={(1-sv)*vdda}
.ic v(xcc.xcol15.xc15.I5)={sv*vdda}
.ic v(xcc.xcol15.xc15.I6)={(1-sv)*vdda}
.include benches/split_measure.inc
.end
