.control
save v(vdd) v(xcc.sae) v(xcc.bl15) v(xcc.bln15)
set bad = 0
set splits = ( )
foreach s 1 0
  alterparam sv = $s
  reset
  * stop once SAE is past 0.95 V (above half the supply at every corner): nothing after it is read
  stop when v(xcc.sae) > 0.95
  tran 50p 7n
  delete all
  meas tran vsup find v(vdd) at=1.9n
  let half = 0.5*vsup
  let ts = -1
  meas tran ts when v(xcc.sae)=$&half rise=1 td=2n
  if (ts le 2n) or (ts gt 7n)
    set bad = 1
    echo "split: no sense enable within 5 ns of CLK rise (stored $s)"
  else
    meas tran b find v(xcc.bl15) at=$&ts
    meas tran n find v(xcc.bln15) at=$&ts
    if $s eq 1
      let sp = 1e3*(b - n)
    else
      let sp = 1e3*(n - b)
    end
    echo "split_stored$s = $&sp mV"
    set splits = ( $splits $&sp )
  end
end
if $bad eq 0
  let s1 = $splits[1]
  let s0 = $splits[2]
  let split_mv = (s1 lt s0)*s1 + (s1 ge s0)*s0
  echo "split_mv = $&split_mv"
end
.endc
