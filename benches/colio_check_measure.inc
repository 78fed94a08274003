.control
set noaskquit
save v(vdd) v(vdda) v(bl) v(bln) v(pch_n) v(wen) v(sae) v(dout) v(rst_n) v(wl15) v(saes) v(xcol.xc15.I1) v(xcol.xc15.I2) v(xcol.xc15.I3) v(xcol.xc15.I4) v(xcol.xc15.I5) v(xcol.xc15.I6)
* ---------- pass 1: SAE late in each read; find the 150 mV points and the SAE buffer delay
tran 20p 32n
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
meas tran t150a when sp=0.15 rise=1 from=10n to=14.1n
meas tran t150b when sn=0.15 rise=1 from=26n to=30.1n
meas tran tss when v(saes)=hs rise=1 from=13.5n to=14.6n
meas tran tsa when v(sae)=hs rise=1 from=13.5n to=14.6n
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
tran 20p 32n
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
let wok = (tw1 gt 0)*(tb1 gt tw1)*(tw3 gt 0)*(tb3 gt tw3)
if wok
  let wd1 = tb1 - tw1
  let wd3 = tb3 - tw3
  let wdrive_ns = 1e9 * ((wd1 gt wd3)*wd1 + (wd1 le wd3)*wd3)
  echo "wdrive_ns = $&wdrive_ns"
else
  echo "colio_check: a write did not pull its bitline below 10% of VDDA after WEN: no wdrive_ns"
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
  * all four lines must also end the window within 10 mV (a line that came back and sagged
  * again is not restored)
  let f1n = -1
  let f1b = -1
  let f3n = -1
  let f3b = -1
  meas tran f1n find v(bln) at=$&e1
  meas tran f1b find v(bl) at=$&e1
  meas tran f3n find v(bln) at=$&e3
  meas tran f3b find v(bl) at=$&e3
  let fmin = (f1n lt f1b)*f1n + (f1n ge f1b)*f1b
  let fmin = (f3n lt fmin)*f3n + (f3n ge fmin)*fmin
  let fmin = (f3b lt fmin)*f3b + (f3b ge fmin)*fmin
  * the low line must have been at the rail (a full-swing restore) and must cross back
  if (m1n > a10) or (m3b > a10) or (r1n < 0) or (r1b < 0) or (r3n < 0) or (r3b < 0) or (fmin < a10mv)
    echo "colio_check: a bitline did not start from 0 V or did not settle within 10 mV of VDDA in 5 ns"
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
meas tran ts2 when v(sae)=h rise=1 from=10n to=14.6n
meas tran ts4 when v(sae)=h rise=1 from=26n to=30.6n
meas tran td2 when v(dout)=h rise=1 from=10n to=15n
meas tran td4 when v(dout)=h fall=1 from=26n to=31n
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
meas tran w2a when v(wl15)=p10 rise=1 from=9n to=14n
meas tran w2b when v(wl15)=p10 fall=1 from=11n to=17n
meas tran w4a when v(wl15)=p10 rise=1 from=25n to=30n
meas tran w4b when v(wl15)=p10 fall=1 from=27n to=32n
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
  meas tran mx4 max v(dout) from=$&g4 to=32n
  if mx4 > p10
    let errs = errs + 1
  end
  * DOUT crossings of 50% after reset, counted on the saved points: exactly two
  let above = (v(dout) gt h)*(time gt 1.2n)
  let np = length(above)
  let np1 = np - 1
  let np2 = np - 2
  let steps = above[1,$&np1] - above[0,$&np2]
  * mean times length is a sum only to rounding: round it before the test of equality
  let ncross = floor(mean(abs(steps))*length(steps) + 0.5)
  if ncross ne 2
    let errs = errs + 1
  end
else
  let errs = errs + 1
end
let dout_order_errors = errs
echo "dout_order_errors = $&dout_order_errors"
* control edges
let k1 = -1
let k2 = -1
meas tran k1 find v(bl) at=10.25n
meas tran k2 find v(bln) at=10.25n
let pch_kick_mv = 1e3*((k1 gt k2)*k1 + (k1 le k2)*k2 - va)
echo "pch_kick_mv = $&pch_kick_mv"
let e1 = -1
let e2 = -1
meas tran e1 when v(pch_n)=p90 fall=1 from=4n to=6n
meas tran e2 when v(pch_n)=p10 fall=1 from=4n to=6n
if (e1 gt 0) and (e2 gt e1)
  let pch_n_fall_ps = 1e12*(e2 - e1)
  echo "pch_n_fall_ps = $&pch_n_fall_ps"
else
  echo "colio_check: no PCH_N fall after A1: no pch_n_fall_ps"
end
let e1 = -1
let e2 = -1
meas tran e1 when v(wen)=p10 rise=1 from=2n to=4n
meas tran e2 when v(wen)=p90 rise=1 from=2n to=4n
if (e1 gt 0) and (e2 gt e1)
  let wen_rise_ps = 1e12*(e2 - e1)
  echo "wen_rise_ps = $&wen_rise_ps"
else
  echo "colio_check: no WEN rise in A1: no wen_rise_ps"
end
let e1 = -1
let e2 = -1
meas tran e1 when v(sae)=p10 rise=1 from=10n to=14.6n
meas tran e2 when v(sae)=p90 rise=1 from=10n to=14.6n
if (e1 gt 0) and (e2 gt e1)
  let sae_rise_ps = 1e12*(e2 - e1)
  echo "sae_rise_ps = $&sae_rise_ps"
else
  echo "colio_check: no SAE rise in A2: no sae_rise_ps"
end
.endc
