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
let access_ns = 0
let wlen_to_wl_ns = 0
let wl_level_mv = 0
let split_mv = 1e6
* read of a 1 at 5 ns (Q rises), read of a 0 at 25 ns (Q falls)
foreach r 1 0
  let t0 = 4n + 20n*(1 - $r)
  let tc = -1
  let ts = -1
  let tq = -1
  meas tran tc when v(clk)=$&half rise=1 from=$&t0 to=30n
  if tc gt 0
    meas tran ts when v(xcc.sae)=$&half rise=1 from=$&tc to=30n
    if $r = 1
      meas tran tq when v(q)=$&half rise=1 from=$&tc to=30n
    else
      meas tran tq when v(q)=$&half fall=1 from=$&tc to=30n
    end
  end
  if (tc le 0) or (ts le tc) or (ts gt tc + 5n)
    let bad = bad + 1
    echo "read: no sense enable within 5 ns of the CLK rise (read of $r)"
  else
    * each line's own read level: its highest point from CLK rise to SAE 50%
    let lw = -1
    let lf = -1
    meas tran lw max v(xcc.wl15) from=$&tc to=$&ts
    meas tran lf max v(xcc.wl15_c15) from=$&tc to=$&ts
    if (lw lt 0.1*vsup) or (lf lt 0.1*vsup)
      let bad = bad + 1
      echo "read: word line 15 did not rise before sense enable (read of $r)"
    else
      let hw = 0.5*lw
      let hf = 0.5*lf
      let tw = -1
      let tf = -1
      let te = -1
      meas tran tw when v(xcc.wl15)=$&hw rise=1 from=$&tc to=$&ts
      meas tran tf when v(xcc.wl15_c15)=$&hf rise=1 from=$&tc to=$&ts
      meas tran te when v(xcc.wlen)=$&half rise=1 from=$&tc to=$&ts
      if (tw le 0) or (tf le 0) or (te le 0) or (tf le te) or (tq le tw) or (tq gt tc + 5n)
        let bad = bad + 1
        echo "read: an event is missing, out of order or more than 5 ns after its CLK rise (read of $r)"
      else
        let a = 1e9*(tq - tw)
        let w = 1e9*(tf - te)
        let access_ns = (a gt access_ns)*a + (a le access_ns)*access_ns
        let wlen_to_wl_ns = (w gt wlen_to_wl_ns)*w + (w le wlen_to_wl_ns)*wlen_to_wl_ns
        let wl_level_mv = (1e3*lw gt wl_level_mv)*1e3*lw + (1e3*lw le wl_level_mv)*wl_level_mv
        * the split at SAE 50%, in the direction of the stored value: BL - BLN reading a 1
        let b = -1e3
        let n = -1e3
        meas tran b find v(xcc.bl15) at=$&ts
        meas tran n find v(xcc.bln15) at=$&ts
        if (b lt -1) or (n lt -1)
          let bad = bad + 1
          echo "read: a bitline of column 15 was not found at sense enable (read of $r)"
        else
          let sp = 1e3*(b - n)*(2*$r - 1)
          echo "split_read$r = $&sp mV"
          let split_mv = (sp lt split_mv)*sp + (sp ge split_mv)*split_mv
        end
      end
    end
  end
end
meas tran q1 find v(q) at=14.8n
meas tran q0 find v(q) at=29.8n
if (q1 lt 0.8*vsup) or (q0 gt 0.2*vsup)
  let bad = bad + 1
  echo "read: wrong data read (Q after the read of 1: $&q1 V, of 0: $&q0 V)"
end
if bad eq 0
  echo "access_ns = $&access_ns"
  echo "wlen_to_wl_ns = $&wlen_to_wl_ns"
  echo "wl_level_mv = $&wl_level_mv"
  echo "split_mv = $&split_mv"
end
.endc
