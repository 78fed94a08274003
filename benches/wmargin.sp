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

.control
save vdda bl1 bln1 bl0 bln0 xw1.I1 xw1.I2 xw1.I3 xw1.I4 xw1.I5 xw1.I6 xw0.I1 xw0.I2 xw0.I3 xw0.I4 xw0.I5 xw0.I6
tran 50p 44.2n
let e = length(time) - 1
let vs = v(vdda)[e]
* written value 1 (xw1, I1 rises above I2) and 0 (xw0, I1 falls below I2)
let d1 = v(xw1.I1) - v(xw1.I2)
let d0 = v(xw0.I2) - v(xw0.I1)
* read stability: no crossing before the sweep starts (the largest d over 0 .. 2.2 ns)
let pre = time le 2.2n
let pre1 = vecmax(pre*d1 - (1 - pre)*10)
let pre0 = vecmax(pre*d0 - (1 - pre)*10)
let ok1 = 1
let ok0 = 1
if pre1 ge 0
  let ok1 = 0
  echo "wmargin: cell writing 1 flipped before the sweep (not read-stable)"
end
if pre0 ge 0
  let ok0 = 0
  echo "wmargin: cell writing 0 flipped before the sweep (not read-stable)"
end
* the written value complete at the end: odd nodes at 1 (xw1) or at 0 (xw0), even the inverse
foreach k 1 3 5
  let v1 = v(xw1.i{$k})[e]
  let v0 = v(xw0.i{$k})[e]
  if v1 lt 0.9*vs
    let ok1 = 0
    echo "wmargin: cell writing 1: I{$k} not at 1 at the end"
  end
  if v0 gt 0.1*vs
    let ok0 = 0
    echo "wmargin: cell writing 0: I{$k} not at 0 at the end"
  end
end
foreach k 2 4 6
  let v1 = v(xw1.i{$k})[e]
  let v0 = v(xw0.i{$k})[e]
  if v1 gt 0.1*vs
    let ok1 = 0
    echo "wmargin: cell writing 1: I{$k} not at 0 at the end"
  end
  if v0 lt 0.9*vs
    let ok0 = 0
    echo "wmargin: cell writing 0: I{$k} not at 1 at the end"
  end
end
if ok1 = 0
  echo "wmargin: no write of 1 found in the sweep"
end
if ok0 = 0
  echo "wmargin: no write of 0 found in the sweep"
end
if (ok1 = 1) and (ok0 = 1)
  * both signs changed after 2.2 ns, so these crossings exist
  meas tran t1 when v(xw1.I1)=v(xw1.I2) cross=1 td=2.2n
  meas tran t0 when v(xw0.I1)=v(xw0.I2) cross=1 td=2.2n
  meas tran vf1 find v(bln1) at=t1
  meas tran vf0 find v(bl0) at=t0
  let m1 = 1000*vf1
  let m0 = 1000*vf0
  echo "margin1_mv = $&m1"
  echo "margin0_mv = $&m0"
  let m = m1
  if m0 lt m1
    let m = m0
  end
  echo "margin_mv = $&m"
end
.endc
.end
