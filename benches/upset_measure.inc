.control
* needs upset_hold_ts, upset_read_ts (a list, one strike time a read group) and upset_stop
tran 10p $upset_stop 0 50p
let e = length(time) - 1
let vs = v(vdda)[e]
let lvh = 0.9*vs
let lvl = 0.1*vs
* stored level of each node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
let nfail = 0
let worst = 0
let nfail_hold = 0
let worst_hold = 0
let ncase = 0
let qmin = 1e9
let qmax = -1e9
* hold cases first: one group; then one group a read strike time
set groups = ( hold )
let g = 0
foreach t $upset_read_ts
  let g = g + 1
  set groups = ( $groups r$&g )
end
let gi = 0
foreach grp $groups
  let gi = gi + 1
  if gi = 1
    let ts = $upset_hold_ts
    set phase = hold
  else
    let gr = gi - 1
    let ts = $upset_read_ts[$&gr]
    set phase = read$&gr
  end
  let after = time gt ts
  foreach s 1 0
    foreach k 1 2 3 4 5 6
      set c = {$grp}_s{$s}_{$k}
      set name = s{$s}_I{$k}_{$phase}
      let ncase = ncase + 1
      let ok = 1
      * charge of this case's source
      meas tran qc integ i(vm_{$c}) from=0 to=$upset_stop
      let qfc = qc*1e15
      let qmin = qfc*(qfc lt qmin) + qmin*(qfc ge qmin)
      let qmax = qfc*(qfc gt qmax) + qmax*(qfc le qmax)
      let vn = v(x{$c}.i{$k})
      if $odd[$k] = $s
        * struck node at 1: excursion below VDDA, out of band below 0.9 VDDA
        let ex = 1000*(vs - vecmin(after*vn + (1 - after)*10))
        let inband = vn[e] ge 0.9*vs
      else
        * struck node at 0: excursion above 0, out of band above 0.1 VDDA
        let ex = 1000*vecmax(after*vn - (1 - after)*10)
        let inband = vn[e] le 0.1*vs
      end
      echo "excursion_{$name}_mv = $&ex"
      if ex lt 500*vs
        let ok = 0
        echo "upset: {$name}: struck node moved less than half the supply (source not on its node?)"
      end
      if inband = 0
        let ok = 0
      end
      * all six nodes within 10% of their rails at the end (one expression: every let costs)
      if $s = 1
        let off = (v(x{$c}.i1)[e] lt lvh) + (v(x{$c}.i2)[e] gt lvl) + (v(x{$c}.i3)[e] lt lvh) + (v(x{$c}.i4)[e] gt lvl) + (v(x{$c}.i5)[e] lt lvh) + (v(x{$c}.i6)[e] gt lvl)
      else
        let off = (v(x{$c}.i1)[e] gt lvl) + (v(x{$c}.i2)[e] lt lvh) + (v(x{$c}.i3)[e] gt lvl) + (v(x{$c}.i4)[e] lt lvh) + (v(x{$c}.i5)[e] gt lvl) + (v(x{$c}.i6)[e] lt lvh)
      end
      if off gt 0
        let ok = 0
      end
      if ok = 1
        * it left the band after its strike and ends in it: its last entry exists
        if $odd[$k] = $s
          meas tran tin when v(x{$c}.i{$k})=$&lvh rise=last
        else
          meas tran tin when v(x{$c}.i{$k})=$&lvl fall=last
        end
        let rec = (tin - ts)*1e9
        echo "recovery_{$name}_ns = $&rec"
        let worst = rec*(rec gt worst) + worst*(rec le worst)
        if gi = 1
          let worst_hold = rec*(rec gt worst_hold) + worst_hold*(rec le worst_hold)
        end
      else
        echo "unrecovered: {$name}"
        let nfail = nfail + 1
        if gi = 1
          let nfail_hold = nfail_hold + 1
        end
      end
    end
  end
end
echo "upset_cases = $&ncase"
echo "charge_fc = $&qmin"
echo "charge_max_fc = $&qmax"
if nfail = 0
  echo "recovery_ns = $&worst"
else
  echo "upset_failed_cases = $&nfail"
end
if nfail_hold = 0
  echo "recovery_hold_ns = $&worst_hold"
else
  echo "upset_failed_hold_cases = $&nfail_hold"
end
.endc
