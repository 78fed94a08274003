.control
save v(clk) v(q) v(vdd) v(xcc.wl15) v(xcc.wl15_c15) v(xcc.wlen) v(xcc.sae) v(xcc.bl15) v(xcc.bln15)
run
* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata read_waves.txt v(clk) v(xcc.wl15_c15) v(xcc.sae) v(xcc.bl15) v(xcc.bln15) v(q)
meas tran vsup find v(vdd) at=4n
let half = 0.5*vsup
let bad = 0
* read of a 1 at 5 ns (Q rises), read of a 0 at 25 ns (Q falls)
let a1 = -1
meas tran a1 trig v(xcc.wl15) val=$&half rise=1 td=5n targ v(q) val=$&half rise=1 td=5n
let a0 = -1
meas tran a0 trig v(xcc.wl15) val=$&half rise=1 td=25n targ v(q) val=$&half fall=1 td=25n
let w1 = -1
meas tran w1 trig v(xcc.wlen) val=$&half rise=1 td=5n targ v(xcc.wl15_c15) val=$&half rise=1 td=5n
let w0 = -1
meas tran w0 trig v(xcc.wlen) val=$&half rise=1 td=25n targ v(xcc.wl15_c15) val=$&half rise=1 td=25n
* the later event of each pair within 5 ns of its cycle's CLK rise: the earlier one lies between
let q1t = -1
meas tran q1t when v(q)=$&half rise=1 td=5n
let q0t = -1
meas tran q0t when v(q)=$&half fall=1 td=25n
let f1t = -1
meas tran f1t when v(xcc.wl15_c15)=$&half rise=1 td=5n
let f0t = -1
meas tran f0t when v(xcc.wl15_c15)=$&half rise=1 td=25n
meas tran q1 find v(q) at=14.8n
meas tran q0 find v(q) at=29.8n
foreach m a1 a0 w1 w0
  if ($m le 0) or ($m gt 5n)
    let bad = bad + 1
    echo "read: no event for $m within 5 ns"
  end
end
if (q1t gt 10n) or (f1t gt 10n) or (q0t gt 30n) or (f0t gt 30n)
  let bad = bad + 1
  echo "read: an event lies more than 5 ns after its CLK rise"
end
if (q1 lt 0.8*vsup) or (q0 gt 0.2*vsup)
  let bad = bad + 1
  echo "read: wrong data read (Q after the read of 1: $&q1 V, of 0: $&q0 V)"
end
let access_ns = 1e9*((a1 gt a0)*a1 + (a1 le a0)*a0)
let wlen_to_wl_ns = 1e9*((w1 gt w0)*w1 + (w1 le w0)*w0)
if bad eq 0
  echo "access_ns = $&access_ns"
  echo "wlen_to_wl_ns = $&wlen_to_wl_ns"
end
.endc
