.control
tran 10p 10.6n
let e = length(time) - 1
let vs = v(vdda)[e]
let ts = 0.6n
let after = time gt ts
let lvh = 0.9*vs
let lvl = 0.1*vs
* stored level of each node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
let nfail = 0
let worst = 0
let nfail_hold = 0
let worst_hold = 0
* hold cases come first: the first twelve of the loop
let ncase = 0
let qmin = 1e9
let qmax = -1e9
foreach m hold read
  foreach s 1 0
    foreach k 1 2 3 4 5 6
      set c = {$m}_s{$s}_{$k}
      set name = s{$s}_I{$k}_{$m}
      let ncase = ncase + 1
      let ok = 1
      * charge of this case's source
      meas tran qc integ i(vm_{$c}) from=0 to=10.6n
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
      * all six nodes within 10% of their rails at the end of the window
      foreach j 1 2 3 4 5 6
        let vj = v(x{$c}.i{$j})[e]
        if $odd[$j] = $s
          if vj lt 0.9*vs
            let ok = 0
          end
        else
          if vj gt 0.1*vs
            let ok = 0
          end
        end
      end
      if ok = 1
        * it left the band after ts and ends in it: its last entry exists
        if $odd[$k] = $s
          meas tran tin when v(x{$c}.i{$k})=$&lvh rise=last
        else
          meas tran tin when v(x{$c}.i{$k})=$&lvl fall=last
        end
        let rec = (tin - ts)*1e9
        echo "recovery_{$name}_ns = $&rec"
        let worst = rec*(rec gt worst) + worst*(rec le worst)
        if ncase le 12
          let worst_hold = rec*(rec gt worst_hold) + worst_hold*(rec le worst_hold)
        end
      else
        echo "unrecovered: {$name}"
        let nfail = nfail + 1
        if ncase le 12
          let nfail_hold = nfail_hold + 1
        end
      end
    end
  end
end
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
* a hold strike that recovers and a read strike that flips, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata upset_waves.txt v(xhold_s1_2.i2) v(xhold_s1_2.i1) v(xread_s1_1.i1) v(xread_s1_1.i2)
.endc
