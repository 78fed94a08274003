colio_check: one Voust column's periphery (precharge, write driver, sense amplifier) on its real column
* Design bench (no row). One colio on a real column: 16 SCCS-18T-EV cells (cells/column.spice, with
* its estimated bitline wire, 1.25 fF a cell and line), so each bitline carries 48 access drains,
* 20 fF of wire and the colio itself. Row 15 (top, farthest from the periphery) is the cell
* written and read; rows 0 to 14 hold 0 (set by .ic) and load the lines with their leakage.
* Every control comes from a kit buffer (real source impedance) loaded with the other 15 columns'
* gates (kit MOS, m = 15 copies of the colio's own devices) and ~100 um of wire (20 fF, estimated),
* so the edges are near 100 ps (printed below). Word line 15 comes from a buf_4 loaded with
* the other 15 cells' 90 access gates (0.15 um, the access width of cells/bitcell.spice, to follow
* the cell) and 17 fF of wire.
*
* Sequence (clock-low half 5.5 ns, so a precharge gets its 5 ns and the next access follows):
*   0 - 1 ns    RST_N low: DOUT must be 0. PCH_N low (precharge on) throughout.
*   A1 2.0 ns   write 1 (DW = 1: BLN pulled to 0 V), PCH_N falls again at 4.5 ns. WEN and the
*               word line start together, as WLEN starts both in the macro
*   A2 10.0 ns  read 1 (BL stays high, BLN falls); SAE timed for a 150 mV split (below)
*   A3 18.0 ns  write 0 (DW = 0: BL pulled to 0 V), PCH_N falls again at 20.5 ns
*   A4 26.0 ns  read 0 (BLN stays high, BL falls)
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
* SAE timing, two passes in one run: pass 1 raises SAE 1.3 ns after the word line source in each
* read and finds when the split reaches 150 mV (t150) and the buffer's delay from source to SAE 50%;
* pass 2 moves the SAE source so that SAE 50% falls on t150. If the split never reaches 150 mV
* before pass 1's SAE, nothing is printed for the decision.
.include cells/column.spice
.include cells/colio.spice

.param tsae1 = 11.6n
.param tsae2 = 27.6n

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}
vvss  vss  0 0

* --- the device under test on its column (word lines 0 to 14 held low)
xcol bl bln vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vdda vss column
xio  bl bln pch_n dw wen sae rst_n dout vdd vdda vss colio
* DOUT load: a kit sg13g2_buf_1 input plus 20 fF of wire to the Q pin
xbq q dout vdd vss sg13g2_buf_1
cwq dout vss 20f

* --- controls: sources with 50 ps ramps into kit buffers
vpchs pchs 0 pwl(0 0 2.0n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 10.0n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0
+ 18.0n 0 18.05n {vdd} 20.5n {vdd} 20.55n 0 26.0n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0)
vwls  wls  0 pwl(0 0 2.3n 0 2.35n {vdd} 4.1n {vdd} 4.15n 0 10.3n 0 10.35n {vdd} 12.1n {vdd} 12.15n 0
+ 18.3n 0 18.35n {vdd} 20.1n {vdd} 20.15n 0 26.3n 0 26.35n {vdd} 28.1n {vdd} 28.15n 0)
vwens wens 0 pwl(0 0 2.3n 0 2.35n {vdd} 3.9n {vdd} 3.95n 0 18.3n 0 18.35n {vdd} 19.9n {vdd} 19.95n 0)
vsaes saes 0 pwl(0 0 {tsae1} 0 {tsae1+50p} {vdd} 12.0n {vdd} 12.05n 0
+ {tsae2} 0 {tsae2+50p} {vdd} 28.0n {vdd} 28.05n 0)
vdws  dws  0 pwl(0 0 0.5n 0 0.55n {vdd} 14.0n {vdd} 14.05n 0)
vrsts rsts 0 pwl(0 0 1.0n 0 1.05n {vdd})
xbpch pch_n pchs vdd vss sg13g2_buf_16
xbwl  wl15  wls  vdd vss sg13g2_buf_4
xbwen wen   wens vdd vss sg13g2_buf_16
xbsae sae   saes vdd vss sg13g2_buf_16
xbdw  dw    dws  vdd vss sg13g2_buf_2
xbrst rst_n rsts vdd vss sg13g2_buf_2
* the other 15 columns on each control (their colio devices' gates) and wire
xlpch vdd  pch_n vdd  vdd  sg13_lv_pmos w=2.5u  l=0.13u m=15
xlwen vss  wen   vss  vss  sg13_lv_nmos w=4u   l=0.13u m=15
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

.control
set noaskquit
save v(vdd) v(vdda) v(bl) v(bln) v(pch_n) v(wen) v(sae) v(dout) v(rst_n) v(wl15) v(saes) v(xcol.xc15.I1) v(xcol.xc15.I2) v(xcol.xc15.I3) v(xcol.xc15.I4) v(xcol.xc15.I5) v(xcol.xc15.I6)
* ---------- pass 1: SAE late in each read; find the 150 mV points and the SAE buffer delay
tran 20p 30n
let vd = v(vdd)[0]
let va = v(vdda)[0]
let h = 0.5*vd
let t150a = -1
let t150b = -1
let tsa = -1
let tss = -1
let hs = 0.5*vd
let sp = v(bl) - v(bln)
let sn = v(bln) - v(bl)
meas tran t150a when sp=0.15 rise=1 from=10n to=11.6n
meas tran t150b when sn=0.15 rise=1 from=26n to=27.6n
meas tran tss when v(saes)=hs rise=1 from=11n to=12n
meas tran tsa when v(sae)=hs rise=1 from=11n to=12n
set p1ok = 1
if (t150a < 0) or (t150b < 0) or (tss < 0) or (tsa < 0)
  set p1ok = 0
  echo "colio_check: the split did not reach 150 mV before SAE in pass 1 (or SAE not found): no decision figures"
end
* the source ramp starts 25 ps before its 50% point
let dsae = tsa - tss
let ns1 = t150a - dsae - 25p
let ns2 = t150b - dsae - 25p
if $p1ok = 1
  echo "colio_check: pass 1: split 150 mV at $&t150a and $&t150b, SAE buffer delay $&dsae"
  alterparam tsae1 = $&ns1
  alterparam tsae2 = $&ns2
  reset
end
destroy all
* ---------- pass 2: the figures
tran 20p 30n
let vd = v(vdd)[0]
let va = v(vdda)[0]
let h = 0.5*vd
let p10 = 0.1*vd
let p90 = 0.9*vd
let a10 = 0.1*va
let a10mv = va - 0.01
* write drive: WEN 50% up to the driven line below 10% of VDDA (A1: BLN, A3: BL)
let tw1 = -1
let tw3 = -1
let tb1 = -1
let tb3 = -1
meas tran tw1 when v(wen)=h rise=1 from=2n to=4n
meas tran tb1 when v(bln)=a10 fall=1 from=2n to=4.5n
meas tran tw3 when v(wen)=h rise=1 from=18n to=20n
meas tran tb3 when v(bl)=a10 fall=1 from=18n to=20.5n
let wok = (tw1 gt 0)*(tb1 gt 0)*(tw3 gt 0)*(tb3 gt 0)
if wok
  let wd1 = tb1 - tw1
  let wd3 = tb3 - tw3
  let wdrive_ns = 1e9 * ((wd1 gt wd3)*wd1 + (wd1 le wd3)*wd3)
  echo "wdrive_ns = $&wdrive_ns"
else
  echo "colio_check: a write did not pull its bitline below 10% of VDDA: no wdrive_ns"
end
* precharge restore after A1 (BLN low) and A3 (BL low)
let tp1 = -1
let tp3 = -1
meas tran tp1 when v(pch_n)=h fall=1 from=4n to=5.5n
meas tran tp3 when v(pch_n)=h fall=1 from=20n to=21.5n
let rok = (tp1 gt 0)*(tp3 gt 0)
if rok
  * the last time each line is below VDDA - 10 mV before the next access; a line that never is
  * (the high line) counts as restored at PCH_N's edge
  let e1 = tp1 + 5n
  let e3 = tp3 + 5n
  let r1n = -1
  let r1b = -1
  let r3n = -1
  let r3b = -1
  let m1n = -1
  let m1b = -1
  let m3n = -1
  let m3b = -1
  meas tran m1n min v(bln) from=$&tp1 to=$&e1
  meas tran m1b min v(bl) from=$&tp1 to=$&e1
  meas tran m3n min v(bln) from=$&tp3 to=$&e3
  meas tran m3b min v(bl) from=$&tp3 to=$&e3
  meas tran r1n when v(bln)=a10mv rise=last from=$&tp1 to=$&e1
  meas tran r3b when v(bl)=a10mv rise=last from=$&tp3 to=$&e3
  if m1b < a10mv
    meas tran r1b when v(bl)=a10mv rise=last from=$&tp1 to=$&e1
  else
    let r1b = tp1
  end
  if m3n < a10mv
    meas tran r3n when v(bln)=a10mv rise=last from=$&tp3 to=$&e3
  else
    let r3n = tp3
  end
  * the low line must have been at the rail (a full-swing restore) and must cross back
  if (m1n > a10) or (m3b > a10) or (r1n < 0) or (r1b < 0) or (r3n < 0) or (r3b < 0)
    echo "colio_check: a bitline did not start from 0 V or did not come within 10 mV of VDDA in 5 ns"
  else
    let r1 = (r1n gt r1b)*r1n + (r1n le r1b)*r1b - tp1
    let r3 = (r3n gt r3b)*r3n + (r3n le r3b)*r3b - tp3
    let precharge_restore_ns = 1e9 * ((r1 gt r3)*r1 + (r1 le r3)*r3)
    echo "precharge_restore_ns = $&precharge_restore_ns"
  end
  let v1 = -1
  let v3 = -1
  let q1 = tp1 + 5n
  let q3 = tp3 + 5n
  meas tran v1 find v(bln) at=$&q1
  meas tran v3 find v(bl) at=$&q3
  let d1 = va - v1
  let d3 = va - v3
  let bl_at_clk_rise_mv = 1e3 * ((d1 gt d3)*d1 + (d1 le d3)*d3)
  echo "bl_at_clk_rise_mv = $&bl_at_clk_rise_mv"
else
  echo "colio_check: PCH_N did not fall after a write: no precharge figures"
end
* sense decision in A2 (DOUT up) and A4 (DOUT down), and the split at SAE 50%
let ts2 = -1
let ts4 = -1
let td2 = -1
let td4 = -1
meas tran ts2 when v(sae)=h rise=1 from=10n to=12.2n
meas tran ts4 when v(sae)=h rise=1 from=26n to=28.2n
meas tran td2 when v(dout)=h rise=1 from=10n to=13n
meas tran td4 when v(dout)=h fall=1 from=26n to=29n
let sok = $p1ok*(ts2 gt 0)*(ts4 gt 0)*(td2 gt 0)*(td4 gt 0)
if sok
  let sp = v(bl) - v(bln)
  let sn = v(bln) - v(bl)
  meas tran sp2 find sp at=$&ts2
  meas tran sp4 find sn at=$&ts4
  let sa_split_1_mv = 1e3*sp2
  let sa_split_0_mv = 1e3*sp4
  * kickback: the split 50 ps after SAE 50%, while the latch regenerates on floating lines
  let ts2k = ts2 + 50p
  let ts4k = ts4 + 50p
  meas tran sp2k find sp at=$&ts2k
  meas tran sp4k find sn at=$&ts4k
  let sa_split_1_50ps_mv = 1e3*sp2k
  let sa_split_0_50ps_mv = 1e3*sp4k
  echo "sa_split_1_50ps_mv = $&sa_split_1_50ps_mv"
  echo "sa_split_0_50ps_mv = $&sa_split_0_50ps_mv"
  let sa_decision_1_ns = 1e9*(td2 - ts2)
  let sa_decision_0_ns = 1e9*(td4 - ts4)
  let sa_decision_ns = (sa_decision_1_ns gt sa_decision_0_ns)*sa_decision_1_ns + (sa_decision_1_ns le sa_decision_0_ns)*sa_decision_0_ns
  echo "sa_split_1_mv = $&sa_split_1_mv"
  echo "sa_split_0_mv = $&sa_split_0_mv"
  echo "sa_decision_1_ns = $&sa_decision_1_ns"
  echo "sa_decision_0_ns = $&sa_decision_0_ns"
  echo "sa_decision_ns = $&sa_decision_ns"
else
  echo "colio_check: a read gave no SAE edge or no DOUT change: no decision figures"
end
* lowest 1 node of the read cell while its word line is up (above 10%): the PMOS-dominant rule
* asks it to stay above VDD - |Vtp| of the PMOS it gates
let w2a = -1
let w2b = -1
let w4a = -1
let w4b = -1
meas tran w2a when v(wl15)=p10 rise=1 from=9n to=13n
meas tran w2b when v(wl15)=p10 fall=1 from=10n to=16n
meas tran w4a when v(wl15)=p10 rise=1 from=25n to=29n
meas tran w4b when v(wl15)=p10 fall=1 from=26n to=32n
if (w2a gt 0) and (w2b gt w2a) and (w4a gt 0) and (w4b gt w4a)
  let m13 = (v(xcol.xc15.I1) lt v(xcol.xc15.I3))*v(xcol.xc15.I1) + (v(xcol.xc15.I1) ge v(xcol.xc15.I3))*v(xcol.xc15.I3)
  let hi1 = (m13 lt v(xcol.xc15.I5))*m13 + (m13 ge v(xcol.xc15.I5))*v(xcol.xc15.I5)
  let m24 = (v(xcol.xc15.I2) lt v(xcol.xc15.I4))*v(xcol.xc15.I2) + (v(xcol.xc15.I2) ge v(xcol.xc15.I4))*v(xcol.xc15.I4)
  let hi0 = (m24 lt v(xcol.xc15.I6))*m24 + (m24 ge v(xcol.xc15.I6))*v(xcol.xc15.I6)
  meas tran c1 min hi1 from=$&w2a to=$&w2b
  meas tran c0 min hi0 from=$&w4a to=$&w4b
  let cell_low1_mv = 1e3*((c1 lt c0)*c1 + (c1 ge c0)*c0)
  echo "cell_low1_mv = $&cell_low1_mv"
else
  echo "colio_check: word line 15 edges not found in a read: no cell_low1_mv"
end
* DOUT order checks
let errs = 0
let vr = -1
meas tran vr find v(dout) at=1.0n
if (vr < 0) or (vr > p10)
  let errs = errs + 1
end
if (ts2 > 0) and (ts4 > 0) and (td2 > 0) and (td4 > 0)
  meas tran mx1 max v(dout) from=1.2n to=$&ts2
  if mx1 > p10
    let errs = errs + 1
  end
  if td2 < ts2
    let errs = errs + 1
  end
  if td4 < ts4
    let errs = errs + 1
  end
  let g2 = td2 + 0.2n
  meas tran mn2 min v(dout) from=$&g2 to=$&ts4
  if mn2 < p90
    let errs = errs + 1
  end
  let g4 = td4 + 0.2n
  meas tran mx4 max v(dout) from=$&g4 to=30n
  if mx4 > p10
    let errs = errs + 1
  end
  * DOUT crossings of 50% after reset, counted on the saved points: exactly two
  let above = (v(dout) gt h)*(time gt 1.2n)
  let np = length(above)
  let np1 = np - 1
  let np2 = np - 2
  let steps = above[1,$&np1] - above[0,$&np2]
  let ncross = mean(abs(steps))*length(steps)
  if ncross ne 2
    let errs = errs + 1
  end
else
  let errs = errs + 1
end
let dout_order_errors = errs
echo "dout_order_errors = $&dout_order_errors"
* control edges
let e1 = -1
let e2 = -1
meas tran e1 when v(pch_n)=p90 fall=1 from=4n to=6n
meas tran e2 when v(pch_n)=p10 fall=1 from=4n to=6n
let pch_n_fall_ps = 1e12*(e2 - e1)
let e1 = -1
let e2 = -1
meas tran e1 when v(wen)=p10 rise=1 from=2n to=4n
meas tran e2 when v(wen)=p90 rise=1 from=2n to=4n
let wen_rise_ps = 1e12*(e2 - e1)
let e1 = -1
let e2 = -1
meas tran e1 when v(sae)=p10 rise=1 from=10n to=12.2n
meas tran e2 when v(sae)=p90 rise=1 from=10n to=12.2n
let sae_rise_ps = 1e12*(e2 - e1)
let k1 = -1
let k2 = -1
meas tran k1 find v(bl) at=10.25n
meas tran k2 find v(bln) at=10.25n
let pch_kick_mv = 1e3*((k1 gt k2)*k1 + (k1 le k2)*k2 - va)
echo "pch_kick_mv = $&pch_kick_mv"
echo "pch_n_fall_ps = $&pch_n_fall_ps"
echo "wen_rise_ps = $&wen_rise_ps"
echo "sae_rise_ps = $&sae_rise_ps"
.endc
.end
