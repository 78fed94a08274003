.control
set noaskquit
* search state in shell variables, which outlive each transient's plot
let vh = vddc / 2
let vcm = vddac - 0.02
set lo = -0.06
set hi = 0.06
set ok = 1
set moved_lo = 0
set moved_hi = 0
* bisection from 0 mV: lo reads 0, hi reads 1; an end of the range that the bisection never
* moved is tried last and must read its side, else no figure
repeat 6
  let mid = ($lo + $hi) / 2
  let vb = vcm + mid / 2
  alter vbls dc = $&vb
  let vb = vcm - mid / 2
  alter vbns dc = $&vb
  tran 50p 3.9n
  meas tran vbl find v(bl) at=3.0n
  meas tran vbn find v(bln) at=3.0n
  meas tran vq find v(dout) at=3.8n
  let d = vbl - vbn
  if vq > vh
    set hi = "$&mid"
    set dhi = "$&d"
    set moved_hi = 1
  else
    set lo = "$&mid"
    set dlo = "$&d"
    set moved_lo = 1
  end
  destroy all
end
if $moved_hi = 0
  let vb = vcm + 0.03
  alter vbls dc = $&vb
  let vb = vcm - 0.03
  alter vbns dc = $&vb
  tran 50p 3.9n
  meas tran vbl find v(bl) at=3.0n
  meas tran vbn find v(bln) at=3.0n
  meas tran vq find v(dout) at=3.8n
  let d = vbl - vbn
  set dhi = "$&d"
  if vq < vh
    set ok = 0
  end
  destroy all
end
if $moved_lo = 0
  let vb = vcm - 0.03
  alter vbls dc = $&vb
  let vb = vcm + 0.03
  alter vbns dc = $&vb
  tran 50p 3.9n
  meas tran vbl find v(bl) at=3.0n
  meas tran vbn find v(bln) at=3.0n
  meas tran vq find v(dout) at=3.8n
  let d = vbl - vbn
  set dlo = "$&d"
  if vq > vh
    set ok = 0
  end
  destroy all
end
if $ok = 1
  let offset_mv = 1000 * ($dlo + $dhi) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "offset: DOUT did not flip between -60 mV and +60 mV of split, no figure"
end
.endc