Voust read: access time of the critical cell on the critical column
* access_ns: from the critical word line's 50% at its driver's output (rowdec WL15) to DOUT 50%
* (the output latch of column 15, which is the macro's Q15), the worse of reading a 1 and a 0.
* wlen_to_wl_ns: WLEN 50% to word line 15 at column 15 (the far end) 50%, the worse read.
* Every event is looked for after its own cycle's CLK rise and must lie within 5 ns of it;
* a figure whose event is missing is not printed. The read values are checked too.
.include benches/critcol_cycles.inc
.option reltol=3e-4 klu
.tran 50p 30n
.control
save v(clk) v(q) v(vdd) v(xcc.wl15) v(xcc.wl15_c15) v(xcc.wlen) v(xcc.sae)
run
meas tran vsup find v(vdd) at=4n
let half = 0.5*vsup
let bad = 0
let acc_max = 0
let wl_max = 0
* read of a 1 at 5 ns (Q rises), read of a 0 at 25 ns (Q falls)
let a1 = -1
meas tran a1 trig v(xcc.wl15) val=$&half rise=1 td=5n targ v(q) val=$&half rise=1 td=5n
let a0 = -1
meas tran a0 trig v(xcc.wl15) val=$&half rise=1 td=25n targ v(q) val=$&half fall=1 td=25n
let w1 = -1
meas tran w1 trig v(xcc.wlen) val=$&half rise=1 td=5n targ v(xcc.wl15_c15) val=$&half rise=1 td=5n
let w0 = -1
meas tran w0 trig v(xcc.wlen) val=$&half rise=1 td=25n targ v(xcc.wl15_c15) val=$&half rise=1 td=25n
meas tran q1 find v(q) at=14.8n
meas tran q0 find v(q) at=29.8n
foreach m a1 a0 w1 w0
  if ($m le 0) or ($m gt 5n)
    let bad = bad + 1
    echo "read: no event for $m within 5 ns"
  end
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
.end
