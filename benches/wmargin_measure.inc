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