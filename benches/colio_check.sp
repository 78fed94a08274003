colio_check: one Voust column's periphery (precharge, write driver, bitline clamp, sense amplifier) on its real column
* Design bench (no row). One colio on a real column: 16 SCCS-18T-EV cells (cells/column.spice, with
* its estimated bitline wire, 1.25 fF a cell and line), so each bitline carries 48 access drains,
* 20 fF of wire and the colio itself. Row 15 (top, farthest from the periphery) is the cell
* written and read; rows 0 to 14 hold 0 (set by .ic) and load the lines with their leakage.
* Every control comes from a kit buffer (real source impedance) loaded with the other 15 columns'
* gates (kit MOS, m = 15 copies of the colio's own devices) and ~100 um of wire (20 fF, estimated),
* so the edges are near 100 ps (printed below). Word line 15 comes from the macro's own row driver
* (cells/wldrv.spice, selected, its bias from wlbias) with WLEN and WEQN typed: a write drives it to
* VDD, a read to its clamp level, so the read current, the split's rate and the cell's read bump are
* the macro's at each corner. It carries the other 15 cells' 90 access gates (0.15 um, the access
* width of cells/bitcell.spice, to follow the cell) and 17 fF of wire.
*
* Sequence (clock-low half 5.5 ns after a write and 3 ns after a read, so a write's precharge gets
* its 5 ns and the next access follows):
*   0 - 1 ns    RST_N low: DOUT must be 0. PCH_N low (precharge on) throughout.
*   A1 2.0 ns   write 1 (DW = 1: BLN pulled to 0 V), PCH_N falls again at 4.5 ns. WEN and the
*               word line start together, as WLEN starts both in the macro
*   A2 10.0 ns  read 1 (BL stays high, BLN falls); SAE timed for a 150 mV split (below); the word
*               line is up for 4.3 ns, to leave the clamped read time to split at ss_cold
*   A3 18.0 ns  write 0 (DW = 0: BL pulled to 0 V), PCH_N falls again at 20.5 ns
*   A4 26.0 ns  read 0 (BLN stays high, BL falls)
* WEQN changes while WLEN is low: low (write) from the start, high at 7 ns, low at 16 ns, high at
* 24 ns; WEQ, for the colio's bitline clamp, is its complement.
* Figures:
*   wdrive_ns             WEN 50% (rising) to the driven bitline below 10% of VDDA, worse of A1, A3
*   precharge_restore_ns  PCH_N 50% (falling) after A1 and A3, each with one line at 0 V, to the time
*                         from which both lines stay within 10 mV of VDDA; the worse of the two
*   bl_at_clk_rise_mv     VDDA minus the low line 5 ns after PCH_N falls (where CLK would rise), worse
*   sa_decision_1_ns, sa_decision_0_ns   SAE 50% (rising) to DOUT 50% in A2 (DOUT 0 -> 1) and
*                         A4 (DOUT 1 -> 0); sa_decision_ns is the worse
*   sa_split_1_mv, sa_split_0_mv   the split at the bitlines at SAE 50% in A2 (BL - BLN) and
*                         A4 (BLN - BL), to show that the decision was timed at ~150 mV
*   dout_order_errors     0 when: DOUT below 10% of VDD at the end of reset and from then to A2's
*                         SAE 50%; DOUT crosses 50% exactly twice, up after A2's SAE 50% and down
*                         after A4's; DOUT above 90% from A2's decision until A4's SAE 50%, and below
*                         10% from A4's decision to the end. Each failed check adds 1.
*   pch_n_fall_ps, wen_rise_ps, sae_rise_ps   10% to 90% edges of the controls (A1, A1, A2)
*   pch_kick_mv           the lines' level above VDDA after PCH_N rises and before A2's word line
*                         (the kick of PCH_N's edge through the precharge overlap), higher line
* SAE timing, two passes in one run: pass 1 raises SAE 3.8 ns after the WLEN source in each
* read and finds when the split reaches 150 mV (t150) and the buffer's delay from source to SAE 50%;
* pass 2 moves the SAE source so that SAE 50% falls on t150. If the split never reaches 150 mV
* before pass 1's SAE, nothing is printed for the decision.
.include cells/column.spice
.include cells/colio.spice

.param tsae1 = 14.1n
.param tsae2 = 30.1n

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}
vvss  vss  0 0

* --- the device under test on its column (word lines 0 to 14 held low)
xcol bl bln vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vdda vss column
xio  bl bln pch_n dw wen weq sae rst_n dout vdd vdda vss colio
* DOUT load: a kit sg13g2_buf_1 input plus 20 fF of wire to the Q pin
xbq q dout vdd vss sg13g2_buf_1
cwq dout vss 20f

* --- controls: sources with 50 ps ramps into kit buffers
vpchs pchs 0 pwl(0 0 2.0n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 10.0n 0 10.05n {vdd} 15.0n {vdd} 15.05n 0
+ 18.0n 0 18.05n {vdd} 20.5n {vdd} 20.55n 0 26.0n 0 26.05n {vdd} 31.0n {vdd} 31.05n 0)
vwlens wlens 0 pwl(0 0 2.3n 0 2.35n {vdd} 4.1n {vdd} 4.15n 0 10.3n 0 10.35n {vdd} 14.6n {vdd} 14.65n 0
+ 18.3n 0 18.35n {vdd} 20.1n {vdd} 20.15n 0 26.3n 0 26.35n {vdd} 30.6n {vdd} 30.65n 0)
vweqns weqns 0 pwl(0 0 7.0n 0 7.05n {vdd} 16.0n {vdd} 16.05n 0 24.0n 0 24.05n {vdd})
vweqs weqs 0 pwl(0 {vdd} 7.0n {vdd} 7.05n 0 16.0n 0 16.05n {vdd} 24.0n {vdd} 24.05n 0)
vwens wens 0 pwl(0 0 2.3n 0 2.35n {vdd} 3.9n {vdd} 3.95n 0 18.3n 0 18.35n {vdd} 19.9n {vdd} 19.95n 0)
vsaes saes 0 pwl(0 0 {tsae1} 0 {tsae1+50p} {vdd} 14.5n {vdd} 14.55n 0
+ {tsae2} 0 {tsae2+50p} {vdd} 30.5n {vdd} 30.55n 0)
vdws  dws  0 pwl(0 0 0.5n 0 0.55n {vdd} 16.0n {vdd} 16.05n 0)
vrsts rsts 0 pwl(0 0 1.0n 0 1.05n {vdd})
xbpch pch_n pchs vdd vss sg13g2_buf_16
xbwlen wlen wlens vdd vss sg13g2_buf_4
xbweqn weqn weqns vdd vss sg13g2_buf_4
xbweq weq   weqs  vdd vss sg13g2_buf_4
xbwen wen   wens vdd vss sg13g2_buf_16
xbsae sae   saes vdd vss sg13g2_buf_16
xbdw  dw    dws  vdd vss sg13g2_buf_2
xbrst rst_n rsts vdd vss sg13g2_buf_2
* word line 15: the row driver, always selected, and the read bias, always on
xbias vdd vbp vdd vss wlbias
xwd vdd vdd wlen weqn vbp wl15 vdd vss wldrv
* the other 15 columns on each control (their colio devices' gates) and wire
xlpch vdd  pch_n vdd  vdd  sg13_lv_pmos w=2.5u  l=0.13u m=15
xlwen vss  wen   vss  vss  sg13_lv_nmos w=4u   l=0.13u m=15
xlweqn vss weq   vss  vss  sg13_lv_nmos w=0.3u l=0.13u m=15
xlweqp vdd weq   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u m=15
xlsan vss  sae   vss  vss  sg13_lv_nmos w=6u   l=0.13u m=15
xlsap vdd  sae   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u m=15
xlrst vss  rst_n vss  vss  sg13_lv_nmos w=0.6u l=0.13u m=15
cwpch pch_n vss 20f
cwwen wen   vss 20f
cwsae sae   vss 20f
cwrst rst_n vss 20f
* the rest of word line 15: 15 cells x 6 access gates, and 15 x 1.15 fF of wire
xlwl  vss  wl15  vss  vss  sg13_lv_nmos w=0.15u l=0.13u m=90
cwwl  wl15  vss 17f

* --- cell states at the start: row 15 holds 0 (I1 = I3 = I5 = 0), rows 0 to 14 hold 0
.ic v(xcol.xc15.I1)=0 v(xcol.xc15.I2)={vdda} v(xcol.xc15.I3)=0 v(xcol.xc15.I4)={vdda}
+ v(xcol.xc15.I5)=0 v(xcol.xc15.I6)={vdda}
.ic v(xcol.xc0.I1)=0 v(xcol.xc0.I2)={vdda} v(xcol.xc0.I3)=0 v(xcol.xc0.I4)={vdda} v(xcol.xc0.I5)=0 v(xcol.xc0.I6)={vdda}
.ic v(xcol.xc1.I1)=0 v(xcol.xc1.I2)={vdda} v(xcol.xc1.I3)=0 v(xcol.xc1.I4)={vdda} v(xcol.xc1.I5)=0 v(xcol.xc1.I6)={vdda}
.ic v(xcol.xc2.I1)=0 v(xcol.xc2.I2)={vdda} v(xcol.xc2.I3)=0 v(xcol.xc2.I4)={vdda} v(xcol.xc2.I5)=0 v(xcol.xc2.I6)={vdda}
.ic v(xcol.xc3.I1)=0 v(xcol.xc3.I2)={vdda} v(xcol.xc3.I3)=0 v(xcol.xc3.I4)={vdda} v(xcol.xc3.I5)=0 v(xcol.xc3.I6)={vdda}
.ic v(xcol.xc4.I1)=0 v(xcol.xc4.I2)={vdda} v(xcol.xc4.I3)=0 v(xcol.xc4.I4)={vdda} v(xcol.xc4.I5)=0 v(xcol.xc4.I6)={vdda}
.ic v(xcol.xc5.I1)=0 v(xcol.xc5.I2)={vdda} v(xcol.xc5.I3)=0 v(xcol.xc5.I4)={vdda} v(xcol.xc5.I5)=0 v(xcol.xc5.I6)={vdda}
.ic v(xcol.xc6.I1)=0 v(xcol.xc6.I2)={vdda} v(xcol.xc6.I3)=0 v(xcol.xc6.I4)={vdda} v(xcol.xc6.I5)=0 v(xcol.xc6.I6)={vdda}
.ic v(xcol.xc7.I1)=0 v(xcol.xc7.I2)={vdda} v(xcol.xc7.I3)=0 v(xcol.xc7.I4)={vdda} v(xcol.xc7.I5)=0 v(xcol.xc7.I6)={vdda}
.ic v(xcol.xc8.I1)=0 v(xcol.xc8.I2)={vdda} v(xcol.xc8.I3)=0 v(xcol.xc8.I4)={vdda} v(xcol.xc8.I5)=0 v(xcol.xc8.I6)={vdda}
.ic v(xcol.xc9.I1)=0 v(xcol.xc9.I2)={vdda} v(xcol.xc9.I3)=0 v(xcol.xc9.I4)={vdda} v(xcol.xc9.I5)=0 v(xcol.xc9.I6)={vdda}
.ic v(xcol.xc10.I1)=0 v(xcol.xc10.I2)={vdda} v(xcol.xc10.I3)=0 v(xcol.xc10.I4)={vdda} v(xcol.xc10.I5)=0 v(xcol.xc10.I6)={vdda}
.ic v(xcol.xc11.I1)=0 v(xcol.xc11.I2)={vdda} v(xcol.xc11.I3)=0 v(xcol.xc11.I4)={vdda} v(xcol.xc11.I5)=0 v(xcol.xc11.I6)={vdda}
.ic v(xcol.xc12.I1)=0 v(xcol.xc12.I2)={vdda} v(xcol.xc12.I3)=0 v(xcol.xc12.I4)={vdda} v(xcol.xc12.I5)=0 v(xcol.xc12.I6)={vdda}
.ic v(xcol.xc13.I1)=0 v(xcol.xc13.I2)={vdda} v(xcol.xc13.I3)=0 v(xcol.xc13.I4)={vdda} v(xcol.xc13.I5)=0 v(xcol.xc13.I6)={vdda}
.ic v(xcol.xc14.I1)=0 v(xcol.xc14.I2)={vdda} v(xcol.xc14.I3)=0 v(xcol.xc14.I4)={vdda} v(xcol.xc14.I5)=0 v(xcol.xc14.I6)={vdda}

.include benches/colio_check_measure.inc
.end
