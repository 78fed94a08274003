Voust model reference: read of the critical cell on the extracted critical column
* the read bench's cycles (read 1 at 5 ns, write 0 at 15 ns, read 0 at 25 ns); for each read the
* access time (word line 15 at its driver 50% to Q 50%), the split at the last point before SAE
* moves (SAE at 10% of VDD, the model's own definition) and SAE 50% to Q 50%. The read word line
* stops at its clamp, so its 50% is half of its own level, the line's highest point at the driver
* from CLK rise to SAE 50%
.include benches/critcol_cycles.inc
.option reltol=3e-4 klu
.tran 50p 30n
.control
save v(clk) v(q) v(vdd) v(xcc.wl15) v(xcc.sae) v(xcc.bl15) v(xcc.bln15)
run
meas tran vsup find v(vdd) at=4n
let half = 0.5*vsup
let tenth = 0.1*vsup
let bad = 0
foreach r 1 0
  if $r eq 1
    set td = 5n
    set qedge = rise
    set side = one
  else
    set td = 25n
    set qedge = fall
    set side = zero
  end
  let tclk = -1
  let wl = -1
  let wl_level = -1
  let sae10 = -1
  let sae50 = -1
  let qt = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$td
  meas tran sae10 when v(xcc.sae)=$&tenth rise=1 td=$td
  meas tran sae50 when v(xcc.sae)=$&half rise=1 td=$td
  meas tran qt when v(q)=$&half $qedge=1 td=$td
  let t0 = $td
  if (tclk gt t0) and (sae50 gt tclk)
    meas tran wl_level max v(xcc.wl15) from=$&tclk to=$&sae50
    let wl_half = 0.5*wl_level
    meas tran wl when v(xcc.wl15)=$&wl_half rise=1 td=$td
  end
  * every edge within its own cycle, before the next CLK rise
  if (wl le tclk) or (sae10 le t0) or (sae50 le sae10) or (qt le sae50) or (qt le wl) or (qt gt t0 + 10n)
    let bad = bad + 1
    echo "column: read of $side: an edge is missing or out of order"
  else
    meas tran bl find v(xcc.bl15) at=$&sae10
    meas tran bln find v(xcc.bln15) at=$&sae10
    if $r eq 1
      let split = 1e3*(bl - bln)
    else
      let split = 1e3*(bln - bl)
    end
    let access = 1e9*(qt - wl)
    let decision = 1e9*(qt - sae50)
    let wl_to_sae = 1e9*(sae50 - wl)
    echo "column_access_{$side}_ns = $&access"
    echo "column_split_{$side}_mv = $&split"
    echo "column_decision_{$side}_ns = $&decision"
    echo "column_wl_to_sae_{$side}_ns = $&wl_to_sae"
    echo "column_wl_level_{$side}_v = $&wl_level"
  end
end
if bad eq 0
  echo "column_done = 1"
end
.endc
.end
