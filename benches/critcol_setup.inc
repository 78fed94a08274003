* Voust critical column, the part common to the read and split benches (and to any bench of
* the critical column): the netlist, its supplies, Q's load, the operating point's start
* values, and row 15's other cells in a checkerboard (the critical row's word line load in a
* read). Each bench adds its stimulus and the states of column 15's cells.
.include cells/column.spice
.include cells/colio.spice
.include cells/critcol.spice
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
xcc clk rst_n ce we a0 a1 a2 a3 d q vdd vdda 0 critcol
* Q drives a kit buffer, as the macro's user would
xqload qb q vdd 0 sg13g2_buf_1
* Operating point: RST_N and CLK low (CEQ = 0, no access). The loop through ctrl and timing
* (PCH_N -> latch resets -> CEQ -> PCH_N) kept Newton from converging at ss_cold, and from the
* kit's defaults the operating point took about 350 Newton iterations (dynamic gmin stepping),
* half of each read of the split bench. Start values of every node (not the cells, set by .ic),
* from the operating point of this reset state at tt (make nodesets), bring it to about 4; the
* solved point is the circuit's. The read bench at tt (both temperatures, two runs at once,
* machine loaded) went from 136 s to 77 s, access_ns unchanged to 0.1 ps.
.include benches/critcol_nodeset.inc
* row 15's other cells: a checkerboard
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
