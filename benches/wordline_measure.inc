.control
* needs wl_reads and wl_writes (the CLK rise of each read and each write of word 15), wl_idle
* (from and to: standby, CE low), wl_held (from and to: a read held open) and wl_clamp (the line
* that the held read raises)
save v(vdd) v(ceq) v(wlen) v(wen) v(sae) v(wl15) v(wl15_c15) v($wl_clamp) i(vmbias)
run
let e = length(time) - 1
let vs = v(vdd)[e]
let half = 0.5*vs

* clamp level: the held read's line at its end, settled within 1 mV over its last 2 ns and
* below 90% of VDD (a line at VDD has no clamp to be measured from)
let clamp_ok = 1
let held_end = $wl_held[2] - 0.1n
let held_early = held_end - 2n
let vclamp = -1
let vclamp_early = -1
meas tran vclamp find v($wl_clamp) at=$&held_end
meas tran vclamp_early find v($wl_clamp) at=$&held_early
let settle = abs(vclamp - vclamp_early)
if (vclamp le 0) or (vclamp_early le 0)
  let clamp_ok = 0
  echo "wordline: no long read"
else
  if settle gt 1m
    let clamp_ok = 0
    echo "wordline: long read not settled ($&settle V in its last 2 ns)"
  end
  if vclamp gt 0.9*vs
    let clamp_ok = 0
    echo "wordline: long read at VDD, no clamp level"
  end
end
if clamp_ok = 1
  let clamp_level_mv = 1000*vclamp
  echo "clamp_level_mv = $&clamp_level_mv"
end

* reads: WLEN and SAE rise while CLK is high; the line's 90% after WLEN
let reads_ok = clamp_ok
let worst_level = 0
let worst_rise = 0
let nread = 0
let v90 = 0.9*vclamp
foreach t $wl_reads
  let nread = nread + 1
  let tc = $t
  let tc_ns = 1e9*tc
  let tlim = tc + 5n
  let tw = -1
  let ts = -1
  let t90 = -1
  meas tran tw when v(wlen)=$&half rise=1 from=$&tc to=$&tlim
  meas tran ts when v(sae)=$&half rise=1 from=$&tc to=$&tlim
  if (tw le 0) or (ts le tw)
    let reads_ok = 0
    echo "wordline: read at $&tc_ns ns: no WLEN and SAE rise, in that order, within 5 ns of CLK"
  else
    let vfar = -1e3
    let vnear = -1e3
    if clamp_ok = 1
      meas tran t90 when v(wl15_c15)=$&v90 rise=1 from=$&tw to=$&tlim
    end
    meas tran vfar find v(wl15_c15) at=$&ts
    meas tran vnear find v(wl15) at=$&ts
    if (vfar lt -1e2) or (vnear lt -1e2)
      let reads_ok = 0
      echo "wordline: read at $&tc_ns ns: no word line at SAE"
    end
    let dfar = abs(vfar - vclamp)
    let dnear = abs(vnear - vclamp)
    let dist = dfar*(dfar ge dnear) + dnear*(dfar lt dnear)
    let worst_level = dist*(dist gt worst_level) + worst_level*(dist le worst_level)
    let sae_ns = 1e9*(ts - tc)
    let far_mv = 1000*vfar
    let near_mv = 1000*vnear
    if t90 le tw
      let reads_ok = 0
      if clamp_ok = 1
        echo "wordline: read at $&tc_ns ns: column 15 never reaches 90% of the clamp level"
      end
    else
      let rise = 1e9*(t90 - tw)
      let worst_rise = rise*(rise gt worst_rise) + worst_rise*(rise le worst_rise)
      echo "wordline: read at $&tc_ns ns: SAE $&sae_ns ns after CLK, rise $&rise ns, at SAE $&far_mv mV (column 15), $&near_mv mV (driver)"
    end
  end
end
if nread = 0
  let reads_ok = 0
  echo "wordline: no reads listed"
end
if reads_ok = 1
  let read_level_mv = 1000*worst_level
  echo "read_level_mv = $&read_level_mv"
  echo "rise_ns = $&worst_rise"
end

* writes: both ends of the line at the middle of WEN's pulse
let writes_ok = 1
let lowest = 1e3
let nwrite = 0
foreach t $wl_writes
  let nwrite = nwrite + 1
  let tc = $t
  let tc_ns = 1e9*tc
  let tlim = tc + 5n
  let tnext = tc + 10n
  let tr = -1
  let tf = -1
  meas tran tr when v(wen)=$&half rise=1 from=$&tc to=$&tlim
  if tr gt 0
    meas tran tf when v(wen)=$&half fall=1 from=$&tr to=$&tnext
  end
  if (tr le 0) or (tf le tr)
    let writes_ok = 0
    echo "wordline: write at $&tc_ns ns: no WEN pulse within its cycle"
  else
    let tmid = 0.5*(tr + tf)
    let wfar = -1e3
    let wnear = -1e3
    meas tran wfar find v(wl15_c15) at=$&tmid
    meas tran wnear find v(wl15) at=$&tmid
    if (wfar lt -1e2) or (wnear lt -1e2)
      let writes_ok = 0
      echo "wordline: write at $&tc_ns ns: no word line at the middle of WEN"
    end
    let low = wfar*(wfar le wnear) + wnear*(wfar gt wnear)
    let lowest = low*(low lt lowest) + lowest*(low ge lowest)
    let low_mv = 1000*low
    echo "wordline: write at $&tc_ns ns: $&low_mv mV at the middle of WEN"
  end
end
if nwrite = 0
  let writes_ok = 0
  echo "wordline: no writes listed"
end
if writes_ok = 1
  let write_level_mv = 1000*lowest
  let write_level_pct = 100*lowest/vs
  echo "write_level_mv = $&write_level_mv"
  echo "write_level_pct = $&write_level_pct"
end

* standby: wlbias's own supply current, averaged with CE low
let idle_from = $wl_idle[1]
let idle_to = $wl_idle[2]
let ibias = 1e30
let ceq_max = 1e30
meas tran ibias avg i(vmbias) from=$&idle_from to=$&idle_to
meas tran ceq_max max v(ceq) from=$&idle_from to=$&idle_to
if ibias gt 1e29
  echo "wordline: no standby current"
else
  if ceq_max gt 0.1*vs
    echo "wordline: CEQ not low in the standby window"
  else
    let idd_ua = 1e6*ibias
    echo "idd_ua = $&idd_ua"
  end
end
.endc
