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
* the eight pairs: stored value, first node, second node
set ps = ( 1 1 1 1 1 0 0 0 )
set pa = ( 1 1 1 2 3 2 2 3 )
set pb = ( 3 5 6 5 4 4 5 4 )
let nfail = 0
let qmin = 1e9
let qmax = -1e9
foreach i 1 2 3 4 5 6 7 8
  set s = $ps[$i]
  set a = $pa[$i]
  set b = $pb[$i]
  set c = s{$s}_{$a}{$b}
  set name = s{$s}_I{$a}_I{$b}
  let ok = 1
  * all six nodes within 10% of their rails at the end of the window
  foreach j 1 2 3 4 5 6
    let vj = v(x{$c}.i{$j})[e]
    if $odd[$j] = $s
      if vj lt lvh
        let ok = 0
      end
    else
      if vj gt lvl
        let ok = 0
      end
    end
  end
  let rec = 0
  foreach k $a $b
    meas tran qc integ i(vm_{$c}_{$k}) from=0 to=10.6n
    let qfc = qc*1e15
    let qmin = qfc*(qfc lt qmin) + qmin*(qfc ge qmin)
    let qmax = qfc*(qfc gt qmax) + qmax*(qfc le qmax)
    let vn = v(x{$c}.i{$k})
    if $odd[$k] = $s
      let ex = 1000*(vs - vecmin(after*vn + (1 - after)*10))
    else
      let ex = 1000*vecmax(after*vn - (1 - after)*10)
    end
    echo "excursion_{$name}_I{$k}_mv = $&ex"
    if ex lt 500*vs
      let ok = 0
      echo "dnu: {$name}: struck node I{$k} moved less than half the supply (source not on its node?)"
    end
    if ok = 1
      * it left the band after ts and ends in it: its last entry exists
      if $odd[$k] = $s
        meas tran tin when v(x{$c}.i{$k})=$&lvh rise=last
      else
        meas tran tin when v(x{$c}.i{$k})=$&lvl fall=last
      end
      let rk = (tin - ts)*1e9
      let rec = rk*(rk gt rec) + rec*(rk le rec)
    end
  end
  if ok = 1
    echo "recovery_{$name}_ns = $&rec"
  else
    echo "unrecovered: {$name}"
    let nfail = nfail + 1
  end
end
echo "charge_fc = $&qmin"
echo "charge_max_fc = $&qmax"
echo "failed_pairs = $&nfail"
.endc